Design review
=============

The plan was read by reviewers who had only the specification and the plan, and who worked concrete cases through it.
The first reading's findings were fixed in the plan before design work started. The first cut was then read as
netlists and waveforms, with short runs on copies of its fixtures, and the plan was revised (third table). The second reading's cases were
found by reading alone, nothing simulated, and each is fixed in the design. The last column names the bench figure or run that covers each one.

First reading
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Cs1 was shared by the input and the DAC and connected to a reference straight after the input. Through the
       bench's 1 kOhm and 1 nF the reference then moved with vin squared, about -62 dBc of third harmonic at -6 dBFS.
     - blocks SNDR
     - A fixed charge per cycle from each reference. Superseded: the first cut gave the first integrator its own
       DAC capacitors Cd1 (see S1), and G3 replaced them. Cs1 is shared by input and DAC again, and the
       bottom-plate short, timed to outlast ota1's recovery, moves the input charge before either reference select
       closes, so each reference gives Cs1 x 0.3 V whatever the input.
     - Row ``ref_charge_spread`` (bench ``refcharge``): the charge from each reference per cycle at -0.3, 0 and
       +0.3 V agrees within 1%. The first cut's cover, ``mod.ref_p_ua`` and ``mod.ref_n_ua`` against the input, went
       with its DAC capacitors.
   * - R2
     - The first integrator swings to 0.82 V differential at -6 dBFS and 0.75 V at a +0.3 V input, beyond the
       +-0.4 V over which its gain is held. At 1.62 V the outputs reach 0.38 V and 1.24 V.
     - blocks SNDR
     - Output stacks of ota1 fit within 0.38 V of each rail. The ota1 bench sweeps to +-0.85 V.
     - ``ota1.gain_wide_db`` at every corner; the model takes ota1's transfer out to its swing from its own
       parameter deck (``tb/model_ota1.sp``) at each corner, and ``model.sndr_db`` judges it.
   * - R3
     - Each side of a folded cascode slews with half the tail, and the constant-gm current is lowest at
       ss_1v62_m40. A 60 uA tail slewed for over 30 ns.
     - blocks int1_settle
     - Tail of at least 120 uA at ss_1v62_m40, cascode branches of at least half the tail.
     - ``step.settle_ns`` and ``step.slew_ns`` at every corner. ``slew_ns`` is the time to come within 10% of
       the final value. Settling misses 60 ns at ss_1v62_m40 (signoff/pending).
   * - R4
     - With the clocks frozen the OTA inputs have no DC path, and holding the CMFB node at a fixed level is
       ill-conditioned.
     - blocks gain and phase-margin rows
     - Inputs driven at 0.3 V for gain, a bench servo with a pole far below 1 Hz closes the common-mode loop at DC
       only, and each summing node returns to DC through a large inductor for loop gain.
     - ``ota1.op_cm_error_mv`` and ``ota2.op_cm_error_mv``, which must be under 10 mV.
   * - R5
     - The model's agreement needs the model's density at the same corner and input, and rerunning block benches in
       each mod run would push CI past 45 minutes.
     - blocks model_match
     - mod is a command bench. At each corner and input it runs the transistor deck, then four short parameter
       decks (ota1's and ota2's transfers, one step transient and .noise, about 80 s at ss_1v62_m40) and the
       model at the same input, and prints ``match_pct`` beside the density. Nothing is shared between benches.
       The planted circuit fault of the model (a chop divider that never toggles) aims at the model bench.
     - ``mod.match_pct`` at every corner and input (row ``model_match``): 0.154% FS at worst in the clean-clone CI
       run at eab5eb1, whose ``make test`` took 2386 s against 1161 s before the model. In the full run at
       6c67bf5, under full load, each mod run spent about 2 minutes on its parameter decks and the model's build
       besides 12 minutes on the transistors, the model bench 3 to 4 minutes a corner, the filter's flow about 5
       minutes, and the faults 7 minutes, most of it the model bench at five corners under the chop divider fault.
   * - R6
     - At vin = 0 an exactly balanced StrongARM can leave q = qb, and both selects would then short vrefp to vrefn
       through the DAC capacitors.
     - risk to mod_dc
     - The selects are made from q and from its own inverse, each gated by p2d. The mod bench starts the second
       integrator with a few millivolts of differential state.
     - ``mod.select_overlap_ns`` (must be 0) and ``clkgen.sp_sn_overlap_ns`` (row ``clk_select_overlap``).
   * - R7
     - The specification names two boost amplifiers, and a fully differential cascode has four cascode devices.
     - clarification
     - Two amplifier designs, FAn for the NMOS cascodes and FAp for the PMOS cascodes, each built once per side.
     - Netlist reading of ``ip/ota1.spice``.

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - With Cs1 shared, the bottom-plate short moves the summing nodes, and ota1 has not recovered when the short
       opens. The rest of the recovery is drawn through Cs1 from the references, so the reference charge still
       follows vin and the third harmonic is about -71 dBc at the slow corner.
     - blocks SNDR
     - Superseded by G3. The first fix, separate DAC capacitors Cd1 = Cs1 = 1.5 pF per side reset to vcm in phase
       1, doubled the first stage's kT/C (F4). Cs1 is shared again, and the short is held until the summing nodes
       have recovered to within 2% of their jump (row ``short_residual``), so that no recovery charge is drawn
       from the references.
     - Rows ``short_residual`` (bench ``step``) and ``ref_charge_spread`` (bench ``refcharge``);
       ``model.sndr_db``, whose model draws each corner's measured reference charge through 1 kOhm and 1 nF.
   * - S2
     - A full-scale positive input drives a sinc3 decimator by 128 to exactly +2^21, which wraps to negative full
       scale in a 22-bit output.
     - wrong output at full scale
     - The decimator saturates its output at +2097151 after a 23-bit datapath, and its bench runs all ones and all
       zeros.
     - ``dec.failures`` (row ``dec_bench``): the bench checks every word against the direct sinc3 sum, and words
       made only of all ones must read +2097151. The planted fault tests/faults/dec_unsigned_limit.patch (an
       unsigned saturation compare) fails it.
   * - S3
     - Phase margin measured only in phase 2 misses the faster loop of phase 1, where the summing node has no input
       capacitors.
     - blocks ota1_pm, ota2_pm
     - The loop is broken in each phase with that phase's loads, and ``pm_deg`` is the smaller margin.
     - ``ota1.pm_phase1_deg``, ``ota1.pm_phase2_deg``, and the same for ota2.
   * - S4
     - A common-mode loop that rings within a phase is hidden by sampling the common mode once a cycle.
     - blocks the CMFB ringing rows
     - A second figure freezes the clocks in each phase, steps the common mode and counts crossings on the
       continuous waveform.
     - ``ota1.cm_rings_cont`` and ``ota2.cm_rings_cont``, rows ``ota1_cm_ringing_cont`` and
       ``ota2_cm_ringing_cont``.
   * - S5
     - A 1 us supply ramp can start a beta multiplier through its wire and junction capacitance even with a dead
       start-up circuit.
     - blocks bias_startup
     - The bias bench also starts at full supply from the zero-current state. With the planted start-up fault
       this core stays dead after the 1 us ramp too, so both rows catch it here.
     - ``bias.iref_zero_ua``, row ``bias_startup_zero``; the fault ``tests/faults/bias_startup.patch``.

Review of the first cut
-----------------------

F1 to F5 come from reading the first cut's netlists and waveforms and rerunning its gain sweeps. G1 to G4 come
from an independent reading with short .op, .dc and .noise runs on copies of the ota1 fixture, and H1 to H5 from
a reading of the revised plan (shared Cs1 with a long short, chopped ota1). The revision answers R1 and S1 again:
Cs1 is shared by the input and the DAC once more, and the bottom-plate short now moves the input charge before
either reference is connected, which ``ref_charge_spread`` gates.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - At ss_1v62_m40 ota1 clipped at +-0.83 V differential, with 59 dB at +-0.7 V and 40 dB at the edge, while y1
       peaks at 0.82 V at -6 dBFS. The ideal loop with that curve gives 66.7 dB SNDR.
     - blocks SNDR at ss_1v62_m40
     - Output stacks within 0.33 V of each rail and boost set points from same-type replicas (G2).
     - Row ``ota1_gain_wide`` (``ota1.gain_wide_db`` at least 60 dB at every corner); the loop estimates in the
       README.
   * - F2
     - int1_settle was 65.2 ns at ss_1v62_m40, where the constant-gm tail is lowest.
     - blocks int1_settle
     - Tail of at least 150 uA at ss_1v62_m40, and the short counted in the timeline.
     - Row ``int1_settle`` at every corner; ``step.slew_ns`` printed beside it.
   * - F3
     - The step bench kept y1 within +-0.25 V, while in the modulator y1 works out to 0.8 V, where the cascodes
       lose gain.
     - hid slow settling near the edge
     - A second step, 0.3 to 0.8 V differential, in both chop states.
     - ``step.settle_edge_ns``, printed for the model.
   * - F4
     - Separate DAC capacitors doubled the first stage's kT/C, and the budget had no line for the folding sinks.
     - blocks SNDR
     - Cs1 shared again (G3), and a noise bench with a line for each source.
     - The noise bench, row ``noise_snr``.
   * - F5
     - The bias block drew res_high_po at w = 1 um, which the PDK cannot draw.
     - blocks drawing the bias
     - Drawable widths: 1.41 um for the beta multiplier resistor, 0.69 um for the vocm divider, 0.69 um for the
       short timer in clkgen.
     - Netlist reading of ``ip/bias.spice`` and ``ip/clkgen.spice``; the bias bench at every corner.
   * - G1
     - ota1's input-referred flicker noise was 0.96 uV/rtHz at 1 kHz, nearly all from the NMOS folding sinks,
       which alone would hold SNDR near 63 dB.
     - blocks SNDR
     - ota1 chopped at half the sampling rate: a modulator at the pair's gates, a demodulator at the folding nodes
       after the sinks.
     - The noise bench's ``chopped_flicker_v2`` line (the chopped devices' flicker at the chop frequency).
   * - G2
     - The boost level shifters each subtracted the Vgs of two opposite device types, so the set points drifted
       by 0.17 V between the slow corners.
     - blocks F1
     - Each shifter is of the type of the node it holds, with its bias from a replica of its own type.
     - ``ota1.gain_wide_db`` at every corner; the crossings (doc/corners.md).
   * - G3
     - ota1's sampled thermal noise was about 8.8e-10 V2 in band with separate DAC capacitors, 30 times its budget
       line.
     - blocks SNDR
     - Cs1 shared by input and DAC, with the short held until the summing nodes recover, Cs1 = 1.75 pF.
     - The noise bench's ``ota1_thermal_v2`` line; row ``ref_charge_spread``.
   * - G4
     - The settling budget left out the 8.2 ns that p2d lagged p2, and took too short a slew.
     - blocks int1_settle
     - The timeline counts the short, the reference step and linear settling, all from p2.
     - Row ``int1_settle``, measured from p2.
   * - H1
     - The first cut's step at ss_1v62_m40 carried a slow component of about 2% with a 17 to 20 ns time constant.
     - blocks int1_settle
     - The CMFB switches on the cmfb side were nearly off at ss_1v62_m40 and kept the refresh charge moving for
       tens of nanoseconds (doc/failures.md). They are LVT switches now.
     - Row ``int1_settle`` in both chop states.
   * - H2
     - With FAn sensing the sink side of the demodulator, the two boost amplifiers form a positive loop in the
       crossed chop state and latch a cascode off.
     - blocks every ota1 row in one chop state
     - FAn senses the cascode-source side of the demodulator.
     - Gain, phase margin and boost ringing in both chop states (``ota1`` and ``step`` benches).
   * - H3
     - Noise that enters after the demodulator is not chopped (top sources, PMOS cascodes, level-shifter bias).
     - blocks SNDR
     - Those devices are long and low in gm.
     - The noise bench's ``unchopped_flicker_v2`` line, integrated over the band as it is.
   * - H4
     - With one chop phase and its complement, the demodulator's NMOS switches are both open for about 0.4 ns at
       each toggle at ss_1v62_m40, and the sinks fall into triode.
     - blocks the ringing rows
     - The demodulator has its own overlapping phases pd and pdb, and the gate modulator stays break-before-make
       on pc and pcb.
     - Rows ``clk_demod_overlap`` and ``clk_chop_gap``; ``step.boost_rings`` and ``step.cm_rings`` also count after
       the chop edge.
   * - H5
     - A noise factor below about 3.9 cannot be reached with 200 uA sinks at a 0.2 V folding node, so the noise and
       DC margins both depend on Cs1.
     - thin margin on SNDR or mod_dc
     - Cs1 chosen from the noise and mod benches, 1.75 pF: at 2 pF (Cf1 4 pF) the noise estimate gained 0.3 dB
       (78.79 dB at ff_1v98_85, doc/noise.md) for 14% more reference droop against mod_dc's 1%.
     - Rows ``noise_snr`` and ``mod_dc`` at every corner.

Drawn core and mismatch
-----------------------

The mismatch rows (``ota1_gain_mc`` and ``ota1_cm_mc``, 30 samples at both slow corners) draw the kit's random
mismatch for each device of the netlist they simulate, which is now the extraction of the drawn core. They do not
see gradients across the die, so the layout's part is to keep gradients and wiring from adding an offset that the
samples cannot show. Each matched group is placed so that its members share one centroid:

.. list-table::
   :header-rows: 1
   :widths: 25 45 30

   * - Group
     - Arrangement
     - Why it matters
   * - Input pair Xpinp, Xpinn
     - Four units each of ten 3.5 um fingers, two rows ABBA over BAAB, a two-finger dummy at each row end, in
       its own well tied to tail.
     - The pair's offset is chopped, but its mismatch sets the charge injected at each chop edge and the residual
       that ringing leaves.
   * - Folding sinks Xnsfp, Xnscp, Xnsfn, Xnscn
     - Sixteen two-finger units, ABCDDCBA over CDABBADC, dummies at the ends, Xnbn beside them in the same
       orientation.
     - The sinks' mismatch is the largest input-referred offset before the chopper removes it, and sets the
       common-mode error that ``ota1_cm_mc`` judges.
   * - Top sources Xptp, Xptn with the bias mirrors
     - Two rows of twelve two-finger units, ABBAABBAABBA over its complement, the mirrors Xpdio, Xpbn and Xpbd at
       the row ends with dummies.
     - These come after the demodulator, so their mismatch is not chopped and adds directly to offset and to the
       common-mode error.
   * - Cascodes Xncp, Xncn and Xpcp, Xpcn
     - Interdigitated ABBA rows with dummies.
     - Their mismatch moves the gain of each side, which ``ota1_gain_mc`` judges.
   * - Cf1 arrays
     - Four units in a column per side, the two columns mirrored about the core's axis, top plates on the summing
       nodes.
     - A Cf1 mismatch between the sides is a gain error of the first integrator that the loop tolerates; the
       mirrored arrays keep its gradient part equal.

In the extraction the wiring of the matched nets is symmetric: the pair's gate-to-drain couplings agree within 0.4% (gaten to
sinkp 6.86 fF, gatep to sinkn 6.89 fF), the total wiring capacitance of sinkp and sinkn within 0.1% (86.92 and
86.95 fF), and that of gatep and gaten within 0.5% (35.89 and 35.72 fF), read from ``make pex``'s netlist of the
committed layout. The folding nodes differ by 3.5% (53.3 and 51.4 fF) and the top-source drains by 1.6%, which the
loop sees as a small difference in the two sides' poles, not as offset. The figures of the mismatch rows on the
extracted core are in the README.

Review of the drawn core
------------------------

J1 to J4 come from a reading of the drawn core at commit 4f4cf87: the step bench on the extraction at tt_1v80_27 and
ff_1v98_m40 with the boost, summing and common-mode nodes, the noise bench at ff_1v98_85 with its per-device
contributions, and the input pair's region of the layout.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - J1
     - At ff_1v98_85 the first integrator's noise was 5.10e-10 V2 in band (noise_snr 78.66 dB), with the four
       folding sinks half of ota1's thermal line and FAn's input devices 72% of the unchopped flicker. The ideal
       loop with that noise gives about 78.5 dB at -6 dBFS, half a dB over the sndr row.
     - thin margin on sndr
     - 1 pF from each output of ota1 to vss, which narrows the band of ota1's sampled thermal noise in phase 2
       (ota1 thermal 3.07e-10 to 1.71e-10 V2 at ff_1v98_85). Longer sinks, larger FAn devices, more current and a
       1.5 pF load were tried and not kept (doc/noise.md, attempts 4 to 9). In the clean-clone CI run at 5b3b17e
       noise_snr is 79.80 dB at ff_1v98_85 and met at the other four corners, and the model's sndr is 80.39 dB
       at worst; noise_snr stays in signoff/pending.
     - Row ``noise_snr`` at every corner; the model's ``sndr`` and its margin at every corner (README).
   * - J2
     - After p1d the boost outputs rang at about 330 MHz at tt_1v80_27. No bench measured a boost loop's own
       margin, and the ota1 bench's phase-1 margin came from voltage injection at a summing node that is not a low
       impedance in phase 1.
     - the ringing row after the chop edge
     - Bench ``ota1_loops`` breaks FAn and FAp at their boost outputs and the common-mode loop at cmfb, in a split
       copy of the cell, by double injection with the phase-1 and phase-2 loads. The boost loops had 62 degrees or
       more; the ringing came from the main loop in phase 1 (58 to 65 degrees by double injection, now the ota1
       bench's method). The 1 pF output loads bring that margin above 70 degrees.
     - Rows ``fan_pm_phase1``, ``fan_pm_phase2``, ``fap_pm_phase1``, ``fap_pm_phase2`` and ``ota1_cm_pm``; rows
       ``ota1_pm`` and ``boost_ringing_chop`` at every corner and at the crossings (doc/corners.md).
   * - J3
     - The common-mode crossings after the select edge were mostly disturbances: the select's kick, a bump while
       the output slews, and a small undershoot.
     - the common-mode ringing row
     - Selects sized so that both bottom plates reach their references together (vrefp 18 um, vrefn 6 um), the
       short as an NMOS with half-width dummies, 5 kOhm before stage2's input switches, and the output loads. The
       common-mode loop has at least 80 degrees. Two crossings are left at ff_1v98_85, where the row carries
       out_of_reach with three further attempts (doc/failures.md).
     - Rows ``int1_cm_ringing`` and ``ota1_cm_pm`` at every corner.
   * - J4
     - The crossings ran on the schematic only, with ota1_gain_wide at 56.5 dB at ff_1v62_85 and 2 boost
       crossings at ss_1v98_m40, and the mod bench never ran at a crossing.
     - a locked row missed inside the ranges
     - The cascodes are twice as wide, so both output stacks stay in saturation at +-0.85 V at ff_1v62_85 with
       ota1's bias unchanged. `make crossings` runs on the extraction and includes the mod bench at ff_1v62_85 and
       ss_1v98_m40 at the three inputs. In its run at b89f152 ota1_gain_wide read 60.91 dB at ff_1v62_85 with
       cmfb held at 1 Hz and fails there with the common-mode loop acting, and boost_ringing gave 1 crossing at
       ss_1v98_m40; the crossings still missed are listed in signoff/pending.
     - `make crossings`; doc/corners.md gives every figure of its run.

Review of the specification as built
------------------------------------

L1 to L3 come from a reading of the built specification at commit 24438f2: its clean-clone CI run, the step bench's
waveforms at ff_1v98_85 and the model run from an ideal parameter file with white noise of a known power. M1, M2
and M5 come from a reading of the extended plan for the decimation chain, with the sinc responses and the Liberty
leakage evaluated numerically and no simulation. The sleep half of M2 belongs with the modes and is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The decimation filter was a sinc3 that decimated by 128 straight to 48 kS/s. It drooped 7.9 dB at 20 kHz
       and rejected 28 kHz, which folds onto 20 kHz, by 16.7 dB. A -6 dBFS record of the model that reads 79.9 dB
       as a bit stream read 61.5 dB in its 512 sinc3 words, so the PCM output missed 78 dB by 16 dB.
     - the IP's output
     - A four-stage chain (sinc4 by 16, then three half-bands by 2) with a short FIR after hb2 that corrects the
       sinc4's droop, 24-bit words that saturate, coefficients written into the RTL by a script.
     - Rows ``pcm_sndr`` and ``pcm_loss`` at every corner through the RTL; ``dec_ripple`` and ``dec_stopband`` on
       the RTL's own words.
   * - L2
     - Each mod run capped the transient step at 0.5 ns, about 68,000 points before edge refinement, and took 9 to
       19 minutes. The fifteen runs made CI 33 to 42 minutes against the aim of 30, before the modes add runs
       three times as long.
     - CI time
     - None kept. Caps of 1 and 2 ns moved the densities by up to 0.15% of full scale from the 0.5 ns run, against
       the 0.01% asked, and a 0.25 ns run moved them by 0.03%, so the 0.5 ns figures are themselves settled only to
       that. At ff_1v98_m40, which ends the spec check, the larger caps ran longer. The cap stays at 0.5 ns, and
       the deck already saves only the seven vectors that its figures need.
     - The comparison in doc/failures.md (mod bench: step cap); CI time in the README.
   * - L3
     - The flow took setup slack at the slow corner and hold slack at the fast corner only, while the
       specification asks for no negative slack at both.
     - the locked slack rows
     - ``flow/run.py`` times setup and hold with each Liberty corner loaded and prints the worst of each.
     - Rows ``dec_setup_slack`` and ``dec_hold_slack``.
   * - M1
     - A sinc3 by 16 leaves 363 kHz, which lands on 21 kHz after the first stage and passes all three half-bands,
       only 74.2 dB down. dec_stopband would fail on the RTL's words at every corner while the SNDR rows stayed
       met, since that band adds about 0.02 dB of noise.
     - a row missed everywhere
     - The first stage is a sinc4 by 16, 99 dB down over 384 kHz +- 21 kHz, and its 0.17 dB droop at 21 kHz is
       corrected after hb2.
     - Row ``dec_stopband`` on the RTL's own words.
   * - M2
     - Clocked at 6.144 MHz, each flop of the chain costs about 0.046 pJ a clock at tt, so hb3's delay line alone
       would take more power than voice mode saves. No ngspice row sees the chain.
     - a budget busted unseen
     - Each stage's registers are clocked through the kit's clock gate (sky130_fd_sc_hd__dlclkp) at the stage's own
       rate, so only the cic's integrators and hb3's multiplier and accumulator run at the full clock. The chain's
       leakage at tt and ff is given in the datasheet, since it sits in the SoC's digital domain. The routed chain
       still takes 0.253 mW at tt, over the 0.2 mW of dec_power, which stays in signoff/pending with three
       recorded attempts (doc/failures.md).
     - Row ``dec_power`` from the flow's power report at tt. The sleep case (no register clocks with sleep high)
       comes with the modes.
   * - M5
     - hb3 spans about 0.95 ms and the chain about 1.2 ms, some 58 words at 48 kS/s. Taken from the start of the
       model's 65,536-bit record, about 42 of 512 words would be fill, and the group delay moves the last words
       past the last bit. Under a Hann window the fill holds the PCM SNDR near 40 dB.
     - rows failing with a sound chain
     - The chain is fed from the first cycle of the model's record, which runs 8,192 cycles longer. 512 words are
       taken after the fill and compared with the SNDR of the bits that they cover, shifted by the measured group
       delay.
     - Rows ``pcm_sndr`` and ``pcm_loss`` at every corner.
