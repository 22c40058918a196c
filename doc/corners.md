# Crossings of the ranges

CI signs off five corners: typical, and slow at 1.62 V and fast at 1.98 V, each at -40 and 85 C, with resistors and
capacitors following the process. The ranges of the specification also allow the crossings below, which CI does not
run. `make crossings` runs each block's short benches there through crossings/crossings.toml, which includes
signoff/sorrel.toml, so every row is judged as in CI.

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_1v98_m40 | ss | 1.98 V | -40 C | high |
| ff_1v62_85 | ff | 1.62 V | 85 C | low |
| ss_1v62_m40_rclow | ss | 1.62 V | -40 C | low |
| ff_1v98_85_rchigh | ff | 1.98 V | 85 C | high |

## Results

From one `make crossings` at commit f5f931d (schematic). The run was stopped during the ota1 bench, because the
crossing configuration also takes ota1's 30-sample mismatch rows at each crossing, so the ota1, noise, refcharge
and step benches were not run at the crossings (signoff/pending, corners). Every row of the benches that ran is met.

| Row | Limit | ss_1v98_m40 | ff_1v62_85 | ss_1v62_m40_rclow | ff_1v98_85_rchigh |
|---|---|---|---|---|---|
| bias_startup, bias_startup_zero | at least 2 uA | 7.00 uA | 14.31 uA | 9.72 uA | 9.70 uA |
| clk_gap | at least 1 ns | met, 2.26 to 4.32 ns over the four | | | |
| clk_select_overlap | 0 ns | 0 | 0 | 0 | 0 |
| clk_p2d_lag | at least 0.5 ns | met, 1.82 to 3.47 ns over the four | | | |
| clk_select_gap | at least 0.3 ns | met, 0.52 to 1.10 ns over the four | | | |
| clk_chop_gap | above 0 ns | met, 0.16 to 0.32 ns over the four | | | |
| clk_demod_overlap | above 0 ns | met, 0.61 to 1.05 ns over the four | | | |
| clk_chop_toggles | 0 | 0 | 0 | 0 | 0 |
| quant_decision | at most 10 ns | met, 0.42 to 1.66 ns (worst ss_1v62_m40_rclow) | | | |
| quant_correct | 0 | 0 | 0 | 0 | 0 |
| ota2 gain_db (printed) | | 54.0 dB | 45.8 dB | 51.8 dB | 52.5 dB |
| ota2_pm | at least 60 deg | met, 76.4 to 79.3 deg | | | |
| ota2_cm_ringing, ota2_cm_ringing_cont | at most 1 | 0 | 0 | 0 | 0 |
| ota2_op_cm | at most 10 mV | met, 0.006 to 0.21 mV | | | |

Note that ota2's gain falls to 45.8 dB at ff_1v62_85, below the 50 dB of the plan. No row holds ota2's gain, and its
error is shaped by the first integrator, but the model will have to take it into account.
