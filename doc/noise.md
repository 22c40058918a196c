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

Estimates from `signoff sim signoff/sorrel.toml noise` at all five corners at commit f5f931d (schematic, Cs1 of
1.75 pF), in V2 in band, against the budget of the plan for Cs1 between 1.5 and 2 pF. The two chop states give the
same figures without mismatch.

| Line | Budget | tt_1v80_27 | ss_1v62_m40 | ss_1v62_85 | ff_1v98_m40 | ff_1v98_85 |
|---|---|---|---|---|---|---|
| kT/C | 1.0e-10 to 0.8e-10 | 7.40e-11 | 5.12e-11 | 7.87e-11 | 6.50e-11 | 9.99e-11 |
| ota1 thermal | 2.3e-10 to 1.7e-10 | 3.16e-10 | 2.14e-10 | 3.90e-10 | 2.46e-10 | 4.64e-10 |
| chopped flicker | 2e-11 (all flicker) | 4.35e-11 | 3.03e-11 | 3.80e-11 | 4.84e-11 | 6.00e-11 |
| unchopped flicker | | 7.67e-11 | 6.18e-11 | 8.79e-11 | 6.32e-11 | 9.44e-11 |
| total | 5.3e-10 to 4.5e-10 | 5.10e-10 | 3.57e-10 | 5.95e-10 | 4.23e-10 | 7.18e-10 |
| SNR with quantization | at least 80 dB (row noise_snr) | 78.66 dB | 79.91 dB | 78.09 dB | 79.32 dB | 77.39 dB |

The row misses at every corner. The four NMOS folding sinks give about 54% of the thermal line and nearly all of the
chopped flicker, and the FAn amplifiers (Xnanp, Xnann) about 69% of the unchopped flicker, since their noise reaches
the folding nodes after the demodulator. The thermal line is the one to attack: the sinks' gm at 0.2 V of headroom
keeps ota1's noise factor high, and more than 40% of the line lies above 100 MHz, so a lower bandwidth at the
sampled node (a wider p2 switch is the wrong way) or degenerated sinks are the next steps to try.
