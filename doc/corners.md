# Crossings of the ranges

CI signs off five corners: typical, and slow at 1.62 V and fast at 1.98 V, each at -40 and 85 C, with resistors and
capacitors following the process. The ranges of the specification also allow the crossings below, which CI does not
run. `make crossings` runs each block's short benches there through crossings/crossings.toml, which includes
signoff/sorrel.toml, so every row is judged as in CI. Since ota1 was drawn, that means on its extraction, and `make
crossings` first builds it (`make pex`). The whole modulator (bench mod) runs at ff_1v62_85 and ss_1v98_m40, where
ota1's stacks and boost loops have the least room, at each of the three inputs.

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_1v98_m40 | ss | 1.98 V | -40 C | high |
| ff_1v62_85 | ff | 1.62 V | 85 C | low |
| ss_1v62_m40_rclow | ss | 1.62 V | -40 C | low |
| ff_1v98_85_rchigh | ff | 1.98 V | 85 C | high |

## Results

Every figure below comes from one `make crossings CROSSING_JOBS=6` at commit b89f152 (ota1 as drawn at 7cdbdca, 1 pF
output loads and cascodes twice as wide), on the extraction, 13 minutes on 8 cores. The target ended with an error,
as it must while a row is missed.

| Row | Limit | ss_1v98_m40 | ff_1v62_85 | ss_1v62_m40_rclow | ff_1v98_85_rchigh |
|---|---|---|---|---|---|
| bias_startup, bias_startup_zero | at least 2 uA | 7.00 uA | 14.31 uA | 9.72 uA | 9.70 uA |
| clk_gap | at least 1 ns | met, 2.26 to 4.32 ns over the four | | | |
| clk_select_overlap | 0 ns | 0 | 0 | 0 | 0 |
| clk_p2d_lag | at least 0.5 ns | met, 1.82 to 3.47 ns over the four | | | |
| clk_select_gap | at least 0.3 ns | met, 0.52 to 1.07 ns over the four | | | |
| clk_chop_gap | above 0 ns | met, 0.16 to 0.32 ns over the four | | | |
| clk_demod_overlap | above 0 ns | met, 0.61 to 1.05 ns over the four | | | |
| clk_chop_toggles | 0 | 0 | 0 | 0 | 0 |
| quant_decision | at most 10 ns | met, 0.42 to 1.66 ns (worst ss_1v62_m40_rclow) | | | |
| quant_correct | 0 | 0 | 0 | 0 | 0 |
| ota2 gain_db (printed) | | 54.0 dB | 45.8 dB | 51.8 dB | 52.5 dB |
| ota2_pm | at least 60 deg | met, 76.4 to 79.3 deg | | | |
| ota2_cm_ringing, ota2_cm_ringing_cont | at most 1 | 0 | 0 | 0 | 0 |
| ota2_op_cm | at most 10 mV | met, 0.006 to 0.21 mV | | | |
| ota1_gain | at least 72 dB | 88.10 dB | 73.92 dB | 85.74 dB | 79.54 dB |
| ota1_gain_wide | at least 60 dB | 87.60 dB | fails with the common-mode loop acting (60.91 dB with cmfb held at 1 Hz) | 83.64 dB | 78.44 dB |
| ota1_pm (double injection) | at least 60 deg | 71.9 deg | 73.3 deg | 71.4 deg | 74.4 deg |
| fan_pm_phase1, fan_pm_phase2 | at least 60 deg | 78.8, 76.7 deg | 81.4, 79.9 deg | 74.7, 72.7 deg | 82.8, 81.4 deg |
| fap_pm_phase1, fap_pm_phase2 | at least 60 deg | 69.4, 69.4 deg | 71.0, 71.0 deg | 67.8, 67.9 deg | 73.0, 73.0 deg |
| ota1_cm_pm | at least 60 deg | 85.9 deg | 83.5 deg | 78.6 deg | 85.0 deg |
| ota1_op_cm, ota1 CMFB rings | | met | met | met | met |
| int1_settle | at most 60 ns | 44.50 ns | 33.13 ns | 34.61 ns | 48.20 ns |
| short_residual | at most 2% | 0.745% | 0.384% | 0.968% | 0.247% |
| boost_ringing | at most 1 | 1 | 1 | 0 | 0 |
| boost_ringing_chop | at most 1 | 0 | **2, missed** | 0 | 1 |
| int1_cm_ringing | at most 1 | 0 | 1 | **2, missed** | **2, missed** |
| ref_charge_spread (bench with the 40-cycle lead-in, see below) | at most 1% | 0.363% | 0.497% | 0.290% | 0.457% |
| noise_snr (estimate from .noise) | at least 80 dB | 82.02 dB | **79.77 dB, missed** | 81.35 dB | 80.50 dB |

The whole modulator at the three inputs:

| Crossing, vin | Density | DC error | Model density | Match | Power |
|---|---|---|---|---|---|
| ff_1v62_85, -0.3 V | 0.24691 | 0.617% FS | 0.24691 | met, at most 0.124% FS over the six | 1.934 mW |
| ff_1v62_85, 0 V | 0.49969 | 0.062% FS | 0.50000 | | 1.934 mW |
| ff_1v62_85, +0.3 V | 0.75262 | 0.525% FS | 0.75324 | | 1.934 mW |
| ss_1v98_m40, -0.3 V | 0.24645 | 0.710% FS | 0.24599 | | 1.135 mW |
| ss_1v98_m40, 0 V | 0.50000 | 0% FS | 0.50000 | | 1.135 mW |
| ss_1v98_m40, +0.3 V | 0.75401 | 0.803% FS | 0.75386 | | 1.135 mW |

The ref_charge_spread row comes from `signoff sim crossings/crossings.toml refcharge` at the four crossings with
the files of b5c8d71, whose refcharge bench runs 40 cycles before its first window. The run at b89f152, with 24
cycles, read 0.52 to 0.70% while ota1's output common mode was still settling (doc/failures.md).

mod_dc, model_match and mod_select_overlap (0 ns) are met at both crossings. The specification holds power and
mod_dc_typ at tt_1v80_27 alone, but `signoff sim --corner` judges them at whatever corner it is given, so the run
prints power as missed at ff_1v62_85, where the constant-gm bias draws the most current. That is not a miss of the
specification, and the power row is met at tt in the sign-off run.

Of the two cases that the schematic run missed, boost_ringing at ss_1v98_m40 is mended, and the boost outputs
now cross once after p2d. At ff_1v62_85 the PMOS cascode on the high output had left saturation at +0.85 V (0.09 V
across against a Vdsat of 0.32 V on the extraction), and the NMOS cascode on the low output sat at its edge. Both
are now twice as wide, without moving the folding nodes, which every earlier fix had done at a cost in noise
(doc/failures.md). With the wider cascodes the wide-swing gain reads 60.91 dB there with cmfb held at 1 Hz, but
ota1_gain_wide fails at ff_1v62_85 with the common-mode loop acting. The common-mode counts at ss_1v62_m40_rclow
and ff_1v98_85_rchigh come from the same undershoot after the select edge as at ff_1v98_85 (doc/failures.md,
int1_cm_ringing at ff_1v98_85). The two boost crossings at ff_1v62_85 fall in the first phase 1 after the step to
the edge of the swing, where the output common mode is still 15 mV from its final value when p1d rises. ota2's
gain still falls to 45.8 dB at ff_1v62_85, which no row holds; the model takes ota2's transfer at the corner.
