# Crossings of the ranges

CI signs off five corners: typical, and slow at 1.62 V and fast at 1.98 V, each at -40 and 85 C, with resistors and
capacitors following the process. The ranges of the specification also allow the crossings below, which CI does not
run. `make crossings` runs each block's short benches there through crossings/crossings.toml, which includes
signoff/sorrel.toml, so every row is judged as in CI. Since ota1 was drawn, that means on its extraction, and `make
crossings` first builds it (`make pex`). The figures below were taken on the schematic before the layout, and the
crossings have not been run on the extraction yet.

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_1v98_m40 | ss | 1.98 V | -40 C | high |
| ff_1v62_85 | ff | 1.62 V | 85 C | low |
| ss_1v62_m40_rclow | ss | 1.62 V | -40 C | low |
| ff_1v98_85_rchigh | ff | 1.98 V | 85 C | high |

## Results

The bias, clkgen, quant and ota2 rows come from one `make crossings` at commit f5f931d (schematic). That run was
stopped during the ota1 bench, because the crossing configuration also took ota1's 30-sample mismatch rows at each
crossing, so `make crossings` now passes `--samples 0`. Those four blocks have not changed since. The ota1, noise,
refcharge and step rows come from `make crossings CROSSING_BENCHES="ota1 noise refcharge step"` at commit 37fb7c1
(input pair W/L 140/0.5), 5 minutes 52 seconds. The mod bench is not run at the crossings.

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

| Row | Limit | ss_1v98_m40 | ff_1v62_85 | ss_1v62_m40_rclow | ff_1v98_85_rchigh |
|---|---|---|---|---|---|
| ota1_gain | at least 72 dB | 87.43 dB | 74.50 dB | 84.97 dB | 82.97 dB |
| ota1_gain_wide | at least 60 dB | 86.70 dB | **56.50 dB, missed** | 81.46 dB | 80.78 dB |
| ota1_pm | at least 60 deg | met, 79.7 to 91.5 deg | | | |
| ota1_op_cm, ota1 CMFB rings | | met | met | met | met |
| int1_settle | at most 60 ns | 41.24 ns | 25.34 ns | 28.12 ns | 34.60 ns |
| short_residual | at most 2% | met, 0.027 to 0.073% | | | |
| boost_ringing | at most 1 | **2, missed** | 1 | 1 | 0 |
| boost_ringing_chop | at most 1 | 2 | 2 | 2 | 2 |
| int1_cm_ringing | at most 1 | 3 | 3 | 2 | 3 |
| ref_charge_spread | at most 1% | met, 0.43 to 0.76% (worst ss_1v62_m40_rclow) | | | |
| noise_snr (estimate from .noise) | at least 80 dB | 81.05 dB | 78.29 dB | 79.93 dB | 79.25 dB |

ff_1v62_85 is the crossing that matters most for ota1: fast devices at the low supply and hot leave its output
stacks the least room, and the wide-swing gain falls to 56.5 dB (54.0 dB with the first pair of W/L 70/0.7), under
the 60 dB that the swing of y1 at -6 dBFS needs. At ss_1v98_m40 the boost outputs cross 1 mV twice after p2d in
the steps that reach the edge of the swing: the output overshoots by about 80 mV differential after slewing, with
the common mode 86 mV high, and the boost nodes cross back by 1.0 to 1.1 mV. Both are listed in signoff/pending
(corners) and must be mended before the corners count as closed. The other ringing and noise misses are those of
the five sign-off corners.

Note that ota2's gain falls to 45.8 dB at ff_1v62_85, below the 50 dB of the plan. No row holds ota2's gain, and its
error is shaped by the first integrator, but the model will have to take it into account.
