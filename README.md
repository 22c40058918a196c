# sorrel-loop

sorrel-loop is a second-order, single-loop, fully differential switched-capacitor delta-sigma modulator for the
microphone channel of a Bluetooth audio chip, on SKY130 with 1.8 V devices, MIM capacitors and high-resistance
poly. It samples at 6.144 MHz with an oversampling ratio of 128 over a 24 kHz band and aims at 78 dB SNDR at
-6 dBFS from 1.62 to 1.98 V. The first integrator uses a gain-boosted folded cascode, because a plain folded
cascode loses gain and cascode headroom at 1.62 V, most of all near the edges of its output swing.

Both integrators delay and have a gain of 0.5 on the input and on the feedback (the Boser-Wooley arrangement, as
in *Design of a 1.5 V, 2 mW, 96 dB Peak SNDR Sigma-Delta Modulator for Audio Applications*, section II). With
signals normalized to the 0.6 V differential reference:

    y1[n+1] = y1[n] + 0.5 (x[n] - v[n])
    y2[n+1] = y2[n] + 0.5 (y1[n] - v[n])
    v[n]    = sign(y2[n])

    clk ----> clkgen ----> p1 p1d p2 p2d ps and complements, to every switch
                 ^    \---> sp spb sn snb: p2d gated by q and by its own inverse
                 |
    vinp vinn -> stage1 (Cs1, Cd1, ota1 with Cf1) -> stage2 (Cs2, Cd2, ota2 with Cf2) -> quant -> q, dout
    vrefp vrefn vcm -> stage1 and stage2
    bias -> ib1 to ota1, ib2 to ota2, vocm to both

## Blocks

Each block is a hand-written SPICE subcircuit in its own file under `ip/`.

| Block | File | Contents |
|---|---|---|
| ota1 | `ip/ota1.spice` | PMOS LVT input pair, folded cascode, FAn and FAp boost amplifiers with level shifters (once per side), switched-capacitor CMFB, Cf1 = 3 pF per side |
| ota2 | `ip/ota2.spice` | the same folded cascode without boosting, its own CMFB, Cf2 = 0.5 pF per side |
| quant | `ip/quant.spice` | StrongARM latch with NMOS input, buffers and an SR latch |
| bias | `ip/bias.spice` | constant-gm beta multiplier with a self-disabling start-up, 10 uA into each OTA, vocm = vdd/2 from a poly divider |
| clkgen | `ip/clkgen.spice` | non-overlapping phases, delayed phases, the short drive, the comparator clock and the reference selects |
| tgate | `ip/tgate.spice`, `ip/tgate_lvt.spice` | transmission gates, standard and LVT |
| stage1 | `ip/stage1.spice` | Cs1 = Cd1 = 1.5 pF per side, bottom-plate sampling and short, ota1 |
| stage2 | `ip/stage2.spice` | Cs2 = Cd2 = 0.25 pF per side, ota2 |
| sorrel | `ip/sorrel.spice` | the top level (vdd vss vinp vinn vrefp vrefn vcm clk dout) |

The first integrator has DAC capacitors of its own, reset to vcm in phase 1, so each reference gives the same
charge every cycle whatever the input. A capacitor shared by the input and the DAC draws a charge that follows
vin when ota1 has not settled at the end of the bottom-plate short, and the bench's 1 kOhm and 1 nF turn that
into third-harmonic distortion (doc/design_review.rst, S1).

## Pins and levels

| Pin | Level | Source in the benches |
|---|---|---|
| vdd | 1.8 V, 1.62 to 1.98 V | supply |
| vss | 0 V | |
| vinp, vinn | 0.3 V +- vin/2, full scale +-0.6 V differential | 1 kOhm each |
| vrefp, vrefn | 0.6 V and 0 V | 1 kOhm, 1 nF to vss at each pin |
| vcm | 0.3 V | 1 kOhm |
| clk | 6.144 MHz square, 1 ns edges | 1 kOhm |
| dout | the bit, steady through phase 2 | 20 fF load |

## Results

RESULTS_TABLE

## Using it

Two commands cover the normal work:

    make typ     # the whole modulator at typical, bit density for DC inputs of -0.3, 0 and +0.3 V
    make test    # the pytest tests, then signoff run on every configuration in signoff/

`make corners` repeats `make typ` at the four extreme corners, and `make mc SEED=7` runs the ota1 bench with 30
mismatch samples at both slow corners. `make layout`, `make pex`, `make sndr` and `make datasheet` stop with an
error until their parts are built (signoff/pending).

The project needs `signoff`, the sign-off command installed on the machine, with ngspice and the SKY130 PDK under
`$PDK_ROOT`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item is listed in `signoff/pending`, with its measured figure and reason. Python 3 with NumPy and pytest
runs the measurement code in `sorrel/` (`requirements.txt`). `.ci/run` installs these and runs `make test`.

## Repository

| Folder | Contents |
|---|---|
| `ip/` | the blocks |
| `tb/` | the ngspice testbenches, one for each bench of `signoff/sorrel.toml` |
| `signoff/` | the configuration, the copy of the locked limits (`sorrel.limits.toml`, never edited here) and `pending` |
| `sorrel/` | measurement code that the benches' post scripts run |
| `tests/` | pytest tests, planted faults in `tests/faults/` |
| `doc/` | the design review table and the design failure notes |
