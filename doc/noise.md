# Noise of the first integrator

At audio frequencies the first integrator's noise sets the SNDR. ngspice's devices are silent in transient, so
every figure here is an estimate from .noise, taken by the noise bench (tb/noise.sp) with the clocks frozen in
phase 2 and in each chop state. The bench reads the differential voltage on the Cs1 top plates, behind the p2
switch, because Cs1 carries that voltage's charge away when the switch opens. Flicker and thermal noise are both
counted.

## How the lines are taken

| Line | Taken as |
|---|---|
| kT/C | 4kT/(Cs1 OSR), with Cs1 as simulated at the corner and the corner's temperature |
| ota1 thermal | the thermal noise of ota1's devices at the top plates, integrated from 1 Hz to 10 GHz, divided by OSR, since the sample aliases to white noise over half the sampling rate |
| chopped flicker | the flicker of the input pair, the sinks and the gate chopper, held flat below 3.072 MHz at its level there, integrated and divided by OSR |
| unchopped flicker | the flicker of every other device of ota1, integrated from 20 Hz to 24 kHz as it is |

The switches and resistors around ota1 make the kT/C line and are not counted again. The SNR adds the ideal loop's
quantization noise, 1.03e-10 V2, to the sum of the lines and compares it with the 0.045 V2 of a -6 dBFS tone. Note
that the kit's combined models, which signoff loads, give res_high_po its thermal noise, so the bias resistors are
not silent here.

## Budget and estimate

Estimates from `signoff run signoff/sorrel.toml` at commit 37fb7c1 (schematic, Cs1 of 1.75 pF, input pair W/L
140/0.5, gate chopper of 10 um), in V2 in band, against the budget of the plan for Cs1 between 1.5 and 2 pF. The two
chop states give the same figures without mismatch.

| Line | Budget | tt_1v80_27 | ss_1v62_m40 | ss_1v62_85 | ff_1v98_m40 | ff_1v98_85 |
|---|---|---|---|---|---|---|
| kT/C | 1.0e-10 to 0.8e-10 | 7.40e-11 | 5.12e-11 | 7.87e-11 | 6.50e-11 | 9.99e-11 |
| ota1 thermal | 2.3e-10 to 1.7e-10 | 2.35e-10 | 1.69e-10 | 2.94e-10 | 1.80e-10 | 3.33e-10 |
| chopped flicker | 2e-11 (all flicker) | 2.53e-11 | 2.00e-11 | 2.24e-11 | 2.69e-11 | 3.25e-11 |
| unchopped flicker | | 5.45e-11 | 4.72e-11 | 6.20e-11 | 4.33e-11 | 6.78e-11 |
| total | 5.3e-10 to 4.5e-10 | 3.89e-10 | 2.88e-10 | 4.57e-10 | 3.15e-10 | 5.33e-10 |
| SNR with quantization | at least 80 dB (row noise_snr) | 79.62 dB | 80.62 dB | 79.05 dB | 80.32 dB | 78.50 dB |

The row is met at ss_1v62_m40 and ff_1v98_m40 and missed at the other three corners. The four NMOS folding sinks
still give 43 to 49% of the thermal line and nearly all of the chopped flicker, and the FAn amplifiers (Xnanp,
Xnann) about 70% of the unchopped flicker, since their noise reaches the folding nodes after the demodulator. More
than half of the thermal line lies above 100 MHz.

## On the drawn core

Estimates from `signoff run signoff/sorrel.toml` at commit be42552, with ota1 simulated from its extraction (fingers
merged), in V2 in band. The chopped devices are found by their nets in the extracted netlist (gatep, gaten, sinkp
and sinkn, and nothing after the demodulator), which picks the same devices as on the schematic.

| Line | tt_1v80_27 | ss_1v62_m40 | ss_1v62_85 | ff_1v98_m40 | ff_1v98_85 |
|---|---|---|---|---|---|
| kT/C | 7.40e-11 | 5.12e-11 | 7.87e-11 | 6.50e-11 | 9.99e-11 |
| ota1 thermal | 2.18e-10 | 1.55e-10 | 2.60e-10 | 1.72e-10 | 3.07e-10 |
| chopped flicker | 2.71e-11 | 2.21e-11 | 2.34e-11 | 2.98e-11 | 3.46e-11 |
| unchopped flicker | 5.00e-11 | 4.52e-11 | 5.76e-11 | 3.96e-11 | 6.89e-11 |
| total | 3.69e-10 | 2.74e-10 | 4.20e-10 | 3.07e-10 | 5.10e-10 |
| SNR with quantization | 79.79 dB | 80.77 dB | 79.35 dB | 80.41 dB | 78.66 dB |

The extraction gains 0.15 to 0.3 dB over the schematic, mostly in the thermal line, since the schematic's
estimated wire loads are gone and Cf1 is now 3.51 pF with its plate-edge coupling. The row was missed at tt,
ss_1v62_85 and ff_1v98_85.

## With the output loads

ota1 now carries 1 pF from each output to vss, and its cascodes are twice as wide (attempt 9 below). The load
narrows the band of ota1's noise at the top plates in phase 2, so the thermal line falls by about 45%. Estimates
from `signoff sim signoff/sorrel.toml noise` on the extraction at commit 7cdbdca, in V2 in band:

| Line | tt_1v80_27 | ss_1v62_m40 | ss_1v62_85 | ff_1v98_m40 | ff_1v98_85 |
|---|---|---|---|---|---|
| kT/C | 7.40e-11 | 5.12e-11 | 7.87e-11 | 6.50e-11 | 9.99e-11 |
| ota1 thermal | 1.17e-10 | 7.48e-11 | 1.30e-10 | 9.42e-11 | 1.71e-10 |
| chopped flicker | 2.31e-11 | 1.86e-11 | 1.99e-11 | 2.54e-11 | 2.96e-11 |
| unchopped flicker | 4.95e-11 | 4.48e-11 | 5.71e-11 | 3.92e-11 | 6.84e-11 |
| total | 2.63e-10 | 1.89e-10 | 2.85e-10 | 2.24e-10 | 3.68e-10 |
| SNR with quantization | 80.89 dB | 81.87 dB | 80.64 dB | 81.39 dB | 79.80 dB |

The row is met at four corners and missed by 0.2 dB at ff_1v98_85, where kT/C alone is 27% of the noise and the
unchopped flicker, mostly FAn's input devices, another 19%.

## In the model

The model bench (README, Model) takes four of these lines at each corner from the same noise deck: kT/C and ota1's
thermal line become white samples of OSR times their in-band power, and the chopped and unchopped flicker become
K/f processes with K from each group's flicker over the band. The chopped process and ota1's offset are multiplied
by the chop sign that clkgen makes in the model's step deck. The model's SNDR at -6 dBFS in the clean-clone CI run
at 5b3b17e, with the kept circuit of attempt 9, was 80.83 dB at tt, 81.90 dB at ss_1v62_m40, 80.53 dB at ss_1v62_85,
80.92 dB at ff_1v98_m40 and 80.39 dB at ff_1v98_85, within about 1 dB of noise_snr in the same run (80.89, 81.87,
80.64, 81.39 and 79.80 dB), and these are estimates too. The least, 80.39 dB at ff_1v98_85, is 2.4 dB over the 78
dB of the specification; since one seeded record a corner scatters by about 1 dB between noise draws (78.49 dB at
ff_1v98_85 in the run at 6c67bf5, before the loads), the margin is about 2 dB. The clean-clone run at eab5eb1, before
the loads and the wider cascodes, gave 79.23 to 81.02 dB. With the chop divider held (the planted fault
tests/faults/chop_divider_stuck.patch) the chopped flicker stays in the band and the model gives 74.9 to 76.8 dB over
the corners in the run at 5b3b17e.

## Attempts on noise_snr

Each figure is the estimate at ff_1v98_85, the worst corner, from `signoff sim signoff/sorrel.toml noise` on a
scratch copy, except where a commit is named. Attempts 4 to 7 are on the schematic, from `signoff sim
signoff/sorrel.toml noise --schematic` at the commit named, where the unchanged circuit (commit 82cc4c1) gives
78.56 dB at ff_1v98_85, 79.12 dB at ss_1v62_85 and 79.70 dB at tt.

| Attempt | Change | ff_1v98_85 | Outcome |
|---|---|---|---|
| 1 | the redesign, pair W/L 70/0.7, chopper 4 um (commit f5f931d) | 77.39 dB | first recorded figure |
| 2 | pair W/L 140/0.5 to 800/0.5, chopper 4 to 10 um | 78.50 dB at 140/0.5, 79.14 at 280/0.5, 79.40 at 400/0.5, 79.80 at 800/0.5 | 140/0.5 with 10 um kept (commit 37fb7c1); the wider pairs made the boost outputs ring at ss_1v62_m40 (doc/failures.md) |
| 3 | Cs1 2 pF and Cf1 4 pF, with the pair of attempt 2 | 78.79 dB (79.89 at tt, 79.29 at ss_1v62_85) | not kept: 0.3 dB for 14% more reference droop against the 1% DC limit (mod_dc 0.80% now) |
| 4 | sinks W/L 40/1 with Xnbn and Xnbl at L 1, Xnanp and Xnann at L 3 to lift the folding node (commit 7402f05) | 79.21 dB (79.63 at ss_1v62_85) | not kept: gain_wide at the crossing ff_1v62_85 fell from 54.3 to 47.1 dB; without the lift, longer sinks let FAn's noise through (doc/failures.md) |
| 5 | FAn's input devices at W/L 8.5/4 and its NMOS shifters at 40/2, four times the gate area (commit b203896) | 78.44 dB (79.10 at ss_1v62_85) | not kept: the unchopped flicker fell by 4.0e-11 V2 and the thermal line rose by 5.7e-11 V2 |
| 6 | 1 pF from each output to vss (commit 20fde74) | 79.72 dB (80.52 at ss_1v62_85, 80.81 at tt) | kept with attempt 7: alone it raised boost_rings_chop at tt from 1 to 2 |
| 7 | attempt 6 with the tail, top sources, sinks and cascodes 15% up, Xnanp and Xnann at W/L 6/2.8 (commit 28f2362) | 79.74 dB (80.49 at ss_1v62_85, 80.81 at tt) | not kept: the drawn core took attempt 9 |
| 8 | 1.5 pF from each output to vss, drawn, then with ota1's bias 20% up (commits add354b and 7e08cb6, on the extraction) | 79.98 dB, 79.91 dB with the bias (80.81 at ss_1v62_85) | not kept: without the bias, settling took 60.06 ns and the short left 2.45% at ss_1v62_m40; with it, ota1_gain fell to 67.9 dB at ff_1v62_85 (doc/failures.md) |
| 9 | 1 pF from each output to vss and cascodes twice as wide, bias as before (commit 7cdbdca, on the extraction) | 79.80 dB (80.64 at ss_1v62_85, 80.89 at tt) | kept; 1.2 pF gave 79.96 dB on the schematic against 79.83 dB, too little for the settling it costs |

Why the row is out of reach with this topology: the sampled thermal noise of a single-stage OTA in the integrator
goes as its noise factor times kT over its load capacitance, not as its gm, since a larger gm lowers the density and
widens the band by the same factor. At tt_1v80_27 the flat density at the top plates fell from 3.05e-16 to 1.04e-16
V2/Hz from attempt 1 to a 560/0.5 pair, while the band grew from about 70 to about 150 MHz. The kit's NMOS is noisy
for its gm: a single device under .noise at ff, 85 C and 220 uA gave 2.0 to 2.2 times 4kT gm for W/L 27.5/0.5 to
110/1 and for Vds from 0.15 to 0.9 V. The sinks must carry the tail and the cascode current, so they keep 43 to 49%
of the thermal line within the headroom of 1.62 V. At ff_1v98_85 the kT/C line alone is 29% of the 3.47e-10 V2 that
80 dB allows. What would reach the row is more capacitance with proportionally more current (Cs1 and Cf1 up, the
tail and sinks up, within the 1.7 mW power limit) together with references that droop less, or a topology whose
sinks add transconductance (a recycling folded cascode); neither is built here.

Attempts 6, 8 and 9 bear out the load argument. With 1 pF more on each output and no more current, the thermal
line at ff_1v98_85 fell from 3.30e-10 to 1.88e-10 V2 on the schematic, because the band of ota1's noise at the top
plates narrows with the load. More current adds no noise margin, since the sinks' noise grows with their current
about as fast as the pair's gm does (attempt 7). What limits the load is settling at ss_1v62_m40, where the
constant-gm bias gives the least current, against the swing at ff_1v62_85, where it gives the most: 1.5 pF needed
20% more bias to settle and hold the short's residual, and the extra current took the cascodes out of saturation at
ff_1v62_85. The drawn core has 1 pF and cascodes twice as wide, which settles in 55.1 ns with 1.18% left by the
short at ss_1v62_m40 and keeps 60 dB of wide-swing gain at ff_1v62_85 (doc/corners.md).
