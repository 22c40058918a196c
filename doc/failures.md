# Design failures

Each note gives what failed, its cause and the fix. The first group was met while the first cut was built, the
second while the first integrator was redesigned around a shared Cs1 and a chopped ota1, and the third while ota1
was drawn and its extraction put into the benches.

# First cut

## quant: decisions followed the previous one

The first quantizer made 3 wrong decisions out of 8 at a 1 mV input, each one repeating the decision before. The
StrongARM latch nodes drove the NAND output latch directly, and that latch's input load depends on its state, which
gave more than 1 mV of hysteresis. Two identical buffer inverters per side now sit between the latch nodes and the
output latch.

## clkgen: gap and delayed-phase lag too short

The first delay chain (L of 0.5 and 1.0 um) gave a 1.1 ns gap and a 2.3 ns rise lag of p2d at tt. The chain is now
asymmetric, with L of 1.0 um on the falling and 1.8 um on the rising edges, which gives at least 1.85 ns of gap and
3.5 ns of p2d rise lag at ff_1v98_m40.

## clkgen bench: 38 s a run

A 20 ps transient step capped ngspice's internal step, and a control-language loop walked every time point. The bench
now uses a 0.1 ns step and one `meas integ` a cycle, and runs in about 9 s.

## bias: start-up pull-up outside the model's range

The start-up pull-up was one PMOS of W 0.42 and L 20 um. At the ss corners the kit's model for that size has a
negative Pclm, which plain ngspice refuses. The pull-up is now two PMOS of L 10 um in series, with about the same
current.

## ota2 fixture: gain of 0.6 V/V

The frozen clocks drove p1b low together with p1, so half of every transmission gate conducted. The frozen levels
are now complementary.

## ota2 fixture: servo open at the operating point

The servo's enable was a local node of a bench subcircuit, so its switch stayed open and the output common mode was
781 mV off. The enable is now a port.

## OTA fixtures: transient stopped at its first step

A 1e20 H DC-return inductor is numerically hostile in a transient. The benches use 1e6 H with a switch that opens
the servo at 2 ns, and raise the inductors to 1e20 H only for the loop gain.

## OTA fixtures: slow DC sweeps

signoff runs ngspice with `ngbehavior=hsa`, under which every point of a .dc sweep needs gmin stepping, and a
1601-point sweep took 170 s. The benches now sweep a coarse grid of about 200 points and a fine one of about 150,
with the limits of the fine one taken from the coarse one. A fixed sweep target of +-0.9 V also failed at
ss_1v62_m40, where the output cannot reach it.

## ota2: folding node at 0.14 V

The cascode bias replica was too strong and put the sinks in triode. Narrow stacked replicas now place the folding
node at 0.28 V and the PMOS sources 0.28 V below vdd.

## ota1: boost levels drifted with the corner

The first sizing put the folding node at 0.05 V at ss_1v62_m40 and left 0.1 V across the top PMOS sources at
ff_1v98_85. Resized followers and amplifiers centre them at 0.27 V and 0.30 V at tt. Part of the drift remains,
because each boost amplifier's level shifter and amplifier are opposite device types (see signoff/pending).

## ota1: output common mode 25 mV low

The sinks carried more at vbn than the PMOS side supplies, and the switched-capacitor CMFB held the common mode
25 mV low at tt. Widening the vbn diode from 3 to 3.5 um brought the error to 3 to 10 mV.

## ota1: gain of 71.8 dB at ss_1v62_85

Boost amplifiers of L 0.5 um gave 79 dB at tt and 71.8 dB at ss_1v62_85. At L 1 um they give 88.5 and 83.3 dB.

## ota1: phase-2 crossover too slow

The phase-2 loop crossed at 30 MHz at tt and 24 MHz at ss_1v62_85. The input pair went from W/L 50 to 100 at the
same area and the CMFB capacitors were halved, which gives 42.6 and 33 MHz.

## ota1: common-mode loop rang in phase 1

The continuous common-mode loop made 2 crossings in frozen phase 1 at ss_1v62_m40. A 0.6 pF MIM from the CMFB node
to vss lowers its high-frequency gain.

## ota1: PMOS cascode gates rang after a step

The step bench counted 6 crossings on the boost outputs at tt, with the PMOS cascode gates ringing at about
100 MHz for 25 ns. The followers of both level shifters ran at 2 to 2.5 uA, which left their poles close to the
boost loops' crossover. They now run at 8 to 10 uA with widths scaled to keep the same shift, for about 50 uW more.

## step bench: the final value taken at the phase edge

The first settling figure took the final value at the falling edge of p2, where the top-plate switches already
inject charge, and read 78.6 ns (the whole phase). The window now ends 1 ns before that edge.

## ota1 fixture: servo stayed open at ss_1v62_85

A hysteretic ideal switch that released the servo stayed open in the operating point, the outputs sat at the rail
and op_cm_error_mv read 796. A B-source conductance replaces the switch.

## ota1 fixture: lost vectors

ngspice drops the vectors of one analysis when the next runs, so some prints and `alter` values came out empty.
Values now go through `set` variables and are printed at once.

## clkgen: reference selects overlapped at ff_1v98_85

In the whole modulator, sp and sn were both above vdd/2 for 15 to 23 ps at ff_1v98_85, although the clkgen bench
(with q from the bench) showed none. The comparator clock was taken from the p1 driver, so it could rise while the
p2d gate of the selects was still falling, and the fast quantizer changed q inside that window. The comparator clock
now follows p1d, and the overlap is 0 at every corner.

# First integrator redesign

## noise bench: .noise stopped at once

ngspice refuses a .noise whose input source has no AC value. Vrefp now carries `ac 1`, which only names the
input, since the bench reads the output spectrum alone.

## noise tests: a band edge off by a decade passed

The first tests compared integrals with `pytest.approx`, whose absolute tolerance of 1e-12 is larger than the
in-band lines themselves (1e-11 to 1e-10 V2). They now use `abs=0`, and fail when a band edge moves by a decade.

## noise script: 0.1% error on white noise

Trapezoids in ln f put a 0.1% error on a white spectrum. Each step of the grid is now integrated as a power law
between its two points, which is exact for white and 1/f noise.

## clkgen: gap and p2d lag lost with the timer

The first RC-timed version gave a 0.77 ns gap and only 0.53 ns of p2d lag at tt. The delayed phase now ended as
soon as the timer capacitor was emptied, whereas the first cut's slow delay chain had set that lag. Two L 1.8 um
stages on the end-of-phase edge alone bring the gap back to at least 1.87 ns.

## clkgen: slow comparator at ss_1v62_85

A minimum inverter loaded by an L 1.8 um gate took 3.3 ns to decide, because the timer node crosses vdd/2 at only
about 26 mV/ns there, and the short was 25.4 ns against 16.8 ns at tt. The comparator is now twice the minimum
with a minimum inverter as its only load, the slow stages sit further down the chain, and a small PMOS snaps the
timer node to vdd once it has tripped. The short is 22.4 ns at ss_1v62_85.

## clkgen: demodulator overlap too short

With the cross-coupled NANDs sensing the pd and pdb pins directly, the overlap was 0.24 ns at tt. Two L 0.7 um
inverters in each sense path give 0.51 to 1.10 ns over the corners.

## clkgen: p2 closed 0.09 ns after p1d opened

Inherited from the first cut. At ff_1v98_m40, p2 (and now ps) rose only 0.09 ns after p1d fell through vdd/2,
because the non-overlap latch sensed a node ahead of the p1d driver. The latch now senses the p1d and p2d pins,
which leaves at least 0.33 and 0.42 ns.

## clkgen bench: 14.5 s a run

The chop phases and 36 separate load switches at a 0.1 ns step over 1 us took 14.5 s. Switches on the same phase
are now lumped into one device of the same gate area and the run is 720 ns, about 10.5 s. A 0.2 ns step was
tried and dropped, since it moved the edge time from 0.36 to 0.43 ns.

## ota1: slow tail in the first cut's step

At ss_1v62_m40 the first cut's step took 64.4 ns to settle to 0.1%, with the error falling at 5.3 to 6 ns down to
2.5% at 30 ns and then at 19 to 20 ns (0.54% at 40 ns, 0.22% at 50 ns). Ideal level shifters, fixed cascode
gates, a higher folding node, stiff bias gates and a lower vocm each left the tail in place (64 to 66 ns on scratch
copies of the step bench). An ideal continuous CMFB removed it (42 ns), and so did LVT CMFB switches on the cmfb
side alone (48.5 ns, 5.4 to 6 ns throughout). The cause was those four switches: standard devices of 1 um at 0.75
to 0.91 V, nearly off at ss_1v62_m40, so the refresh capacitors kept sharing charge with the outputs for tens of
nanoseconds after each step (159 mV across a switch at 25 ns, 73 mV at 50 ns), and ota1 held a differential input
error of 1.5 to 0.4 mV to supply that load. The redesign uses LVT switches of W 2 and 4 um there.

## ota1: cascodes cut off while slewing

With the top sources at 12.5 times ibias, the cascodes turned off whenever the pair steered the whole tail, the
boost amplifiers saturated and recovered slowly, and settling in a scratch harness was 56 to 66 ns. The top sources
now run at 15 times ibias and each sink half at 13.75 times.

## ota1: boost outputs rang

Both boost amplifiers rang 2 to 4 times after the reference-select edge, with about 45 degrees of margin, and
capacitance alone pushed their crossover below 60 MHz. A series RC on each boost output (res_high_po and MIM)
places a zero near 180 MHz, so that FAn crosses at 68 MHz with 78 degrees and FAp at 74 MHz with 58 degrees at
ss_1v62_m40.

## ota1: FAp margin lost to its gate load

At L 2 um the FAp amplifier's gate load on the level shifter limited the loop's margin. It is L 1 um now.

## step bench: a short residual of 97%

The first residual figure took every step of the run, and the steps with a zero input give the short no jump to
read, so switch noise was divided by nearly nothing. The residual is now read on the four main steps alone, whose
input moves by 0.4 V.

## step bench: crossings counted across the next edges

After the chop edge the count ran to the next phase 2, and the p1d and p1 edges inside that window were counted as
ringing (5 to 7 crossings at tt). The count now starts after p1d rises and ends before p1 falls, so it reads how
the boost nodes and the output common mode settle from the chop edge and the sampling edges together.

## refcharge bench: charge still settling

With the first input measured from cycle 12, the charge from vrefp still fell from 0.65 to 0.555 pC a cycle over
cycles 7 to 19 while ota1's output common mode settled, which read as a 3.5% spread. The bench now runs 24 cycles at
0 V before its first window.

## crossings: the ota1 bench ran 30 samples at each crossing

The crossing configuration includes signoff/sorrel.toml, so `signoff sim` also took ota1's mismatch rows and ran
30 samples of the ota1 bench at each crossing, about 240 CPU minutes. `make crossings` now passes `--samples 0`;
mismatch is judged at the slow sign-off corners, as the specification states it.

## ota1: a wider pair made the boost outputs ring

The noise bench showed the four folding sinks giving about half of ota1's sampled thermal noise, and a single sink
device under .noise gave 2.0 to 2.2 times 4kT gm, so the second attempt on noise_snr referred the sinks to more gm:
the pair went from W/L 70/0.7 to 140/0.5, 200/0.5, 280/0.5, 400/0.5, 560/0.5 and 800/0.5, and the gate chopper from
4 to 10 um. At ff_1v98_85 the estimate rose from 77.52 dB (chopper alone) to 79.14 (W 280) and 79.80 (W 800). The
wider pairs also sped the main loop past the boost loops, and the step bench at ss_1v62_m40 then counted 2 to 3
boost crossings after p2d (row boost_ringing, at most 1); with W 280 and FAn's compensation capacitor halved, the
edge step overshot by 98 mV and the count was 3. The pair is W/L 140/0.5 (78.50 dB at ff_1v98_85 on the noise
bench), where no step row at tt_1v80_27, ss_1v62_m40 and ss_1v62_85 got worse. At the crossing ss_1v98_m40, which CI
does not run, even this pair counts 2 boost crossings after p2d (0 to 1 with the first pair, doc/corners.md).

## ota1: the FAn set point moved with the sinks' length

Trying longer sinks, with Xnbn lengthened to match but Xnbl left at 0.5 um, raised the folding nodes from 0.26 to
0.41 V at ff_1v98_85: Xnbl then copied a different current into the FAn shifters and amplifiers, whose gate-source
difference sets the folding node. Xnbl must keep Xnbn's length. With both mirrors matched and the sinks at W/L
40/0.75, the sinks sat 20 mV above their Vdsat at ss_1v62_85 (0.18 V across, 0.16 V Vdsat) and the estimate at
ff_1v98_85 was 79.47 dB against 79.40 dB at W/L 55/0.5 with the same W 400 pair, so the sinks stay at 55/0.5.

## ota1: longer sinks let FAn's noise through

The sinks at W/L 40/0.75 gained only 0.07 dB because FAn's noise grew by almost what the sinks lost. At ff_1v98_85
on the schematic their own thermal noise fell from 1.65e-10 to 1.25e-10 V2 and their chopped flicker from 3.4e-11 to
1.8e-11 V2, but at the unchanged folding node their Vdsat of 0.18 to 0.20 V left them 33 to 56 mV from triode (0.235
V across), and the output conductance of the CMFB half rose from 1.0e-4 to 1.8e-4 S. FAn holds the folding node at
its own set point, so its input noise becomes a voltage there and reaches the outputs through that conductance: the
unchopped flicker went from 6.0e-11 to 9.5e-11 V2, and the estimate from 78.56 to 78.63 dB. Longer sinks therefore
need a higher folding node. With the sinks at 40/1 and Xnanp and Xnann at L 3 (about 0.07 V higher at ff_1v98_85)
the estimate was 79.21 dB, and with 30/1.5 and L 4 it was 79.50 dB, but the low output swing went with the headroom:
gain_wide at the crossing ff_1v62_85 fell from 54.3 to 47.1 and 45.0 dB, and at ss_1v62_85 from 73.5 to 68.0 and
61.1 dB. The sinks stay at W/L 55/0.5.

## ota1: larger FAn devices raised the thermal line

With FAn's input devices at W/L 8.5/4 and its NMOS shifters at 40/2, four times the gate area at the same W/L, the
unchopped flicker at ff_1v98_85 fell from 6.0e-11 to 2.0e-11 V2, but the thermal line rose from 3.30e-10 to 3.87e-10
V2. FAn's own thermal noise grew from 8e-12 to 2.1e-11 V2 a side and the cascodes' by about a third, as a slower
boost loop behind the larger gates would do (the loop's crossover was not measured). The shifters at L 2 also
lowered their gate-source voltage and lifted the folding node by 33 mV, which cost 3 dB of gain_wide at ff_1v62_85.
With the outputs carrying 1 pF more, the same devices gained 0.09 dB, and Xnanp and Xnann at W/L 6/2.8 (twice the
area, shifters unchanged) gained 0.10 dB and 1.4 dB of gain_wide at ff_1v62_85, so that size is kept. Xplsnp and
Xplsnn were left at their size, since they give 0.1% of the unchopped flicker and must keep Xpbl's length.

## ota1: output loads without more current

With 1 pF more on each output and no other change, the step bench on the schematic counted 2 boost crossings after
the chop edge at tt (1 before) and settled in 52.6 ns at ss_1v62_m40 (43.9 ns before). Raising the tail, the top
sources and the sinks by 15% brought the count at tt back to 1 and settling to 49.4 ns, but left the estimate at
ff_1v98_85 at 79.61 dB against 79.72 dB, since the sinks' noise grows with their current about as fast as the pair's
gm does. The cascodes, still at their old size, then ran at a larger Vdsat, and gain_wide at the crossing ff_1v62_85
fell from 54.3 to 51.9 dB. They are now 15% wider as well (53.7 dB), and with FAn's input devices at W/L 6/2.8 the
crossing gives 55.0 dB.

## step bench: phase-1 crossings after the p1d kick

When p1d closes stage2's input switches, y1 takes a kick of 12 to 30 mV differential and 4 to 11 mV in common mode.
The first integrator recovers within about 1 ns, undershoots by 1.2 to 1.7 mV, and the common mode then returns over
5 to 10 ns with a tail of 1.0 to 1.4 mV before it settles (step bench at ss_1v62_85 on a scratch copy with the
circuit of 37fb7c1, 2375 to 2394 ns, and at tt_1v80_27 at cba6f0d, 4160 to 4164 ns); the boost nodes follow the
output through the cascodes' gate capacitance. Each passage beyond 1 mV is a crossing, so the counts are 2 where the
tail exceeds 1 mV. Tried on scratch copies with the W/L 140/0.5 pair:
- a p1d driver of a third of the width (0.5 and 1 um), for a slower edge: 2 boost and 2 common-mode crossings at
  ss_1v62_m40, as before;
- the CMFB ground capacitor Xcmg at 0.3 pF instead of 0.6 pF, for a faster common-mode loop in phase 1: 1
  common-mode crossing at ss_1v62_85, but 2 in every phase 2 window at ss_1v62_m40, so it was not kept;
- with the W/L 280/0.5 pair, the boost compensation capacitors halved (FAn alone, or both): 2 boost crossings in
  phase 1 and 3 after p2d at ss_1v62_m40;
- the CMFB ground capacitor at 0.45 pF: 2 boost and 2 common-mode crossings at ss_1v62_m40 and 2 and 4 at
  ff_1v98_m40, as with 0.6 pF.
At ff_1v98_m40 the count of 4 comes from the steps that slew: the output common mode rises by about 28 mV while the
output slews (step bench at ff_1v98_m40 in the run at 37fb7c1, 2456 to 2461 ns), and the common-mode loop then
undershoots by 1.8 mV (about 6%) with a tail of some 10 ns, so a common-mode loop with less overshoot, or slewing
that moves the common mode less, is what the row needs. The rows boost_ringing_chop and int1_cm_ringing stay in
signoff/pending.

# ota1 layout and extraction

## Cf1 too large for one MIM

The kit's MIM generator refuses a side over 30 um, and Cf1 of 3.5 pF needs 41.8 um. Each Cf1 is now four units in a
column, joined on metal4 (top plates) and metal3 (bottom plates), and the schematic lists the same four units.

## Cf1 5% high when extracted

The first extraction gave 157 fF between the top and bottom plates of each Cf1 array beyond the MIM devices, from
the top plates' edges and the joining metal4 over the bottom plates, so Cf1 came out at 3.69 pF against 2 Cs1 =
3.51 pF. The units were trimmed from 20.82 to 20.29 um, which gives 3.36 pF of MIM and 3.51 pF with the extracted
coupling. Schematic-only runs now see Cf1 4% low.

## MIM spacing to other metal3

Magic's capm.11 wants 1.34 um from a MIM to any metal3 that is not its own plate. The CMFB capacitors first sat
1.07 um apart and their via3 landings 0.7 um from the MIM; the boost compensation landing was 0.7 um away too. The
capacitors are now 1.5 um apart and every landing at least 1.65 um from its MIM.

## Resistors extracted as generic poly

In the boost regions the GDS was first written after `drc style drc(full)`, and in that style Magic's GDS output drops
the resistors' RPM layer, so LVS saw res_generic_po. The build writes the GDS before any change of DRC style.

## via1 enclosure on the generator's strips

A 0.26 um via1 on the generator's 0.23 um source and drain strips lacked the extra 0.03 um of metal1 in one
direction (584 via.5a errors in the first nbot cut). Each via1 now gets a 0.26 x 0.32 um metal1 pad. In the pair
region a 0.395 um gate bar was too narrow for a via1 (via1 width under 0.26 um), and is now 0.405 um.

## Implant beyond the cell edge

The GDS writer grows p+ implant by 0.125 um around a p-tap at the edge of a region, so the GDS box of the pair and
nbot regions was larger than Magic's and the regions would have overlapped their neighbours' spacing. The tap
diffusion was moved in by 0.15 um, with its metal1 left at the edge.

## Gate coupling of the pair one-sided

The first pair cut ran the sink risers 0.8 um beside the chopper's gaten strips only, so gaten coupled 0.36 fF more
than gatep to each sink node. The risers now run over the pair well's side taps, and the extracted gate-to-drain
couplings agree within 0.4% (gaten to sinkp 6.86 fF, gatep to sinkn 6.89 fF).

## Guard rings of different heights

Generator guard rings shared between devices of different heights gave Magic's "can't abut or partially overlap
between subcells". Neighbours of different heights are now 0.5 um apart, with an li bridge that keeps both rings on
vss.

## LVS refused the schematic's wire loads

The schematic's estimated wire capacitors are ideal elements that LVS can't match. They were removed once the layout
existed, since every bench now simulates the extraction.

## ota1 bench: Cf1 could not be moved out of the cell

The loop-gain runs moved Cf1 out of the cell by altering the cell's own capacitors, which the extraction renumbers.
Cf1's top plates are now the pins sump and sumn, joined to inp and inn one level up in stage1, and the benches join
them to the summing nodes behind the injection sources.

## noise bench: chopped devices found by name

The noise script picked the chopped devices by instance name, and the extraction renames every device. It now reads
the OTA's subcircuit from the run's cells and takes as chopped every device on gatep, gaten, sinkp or sinkn that does
not touch foldp or foldn. On the schematic this picks the same devices as the names did (79.616 dB at tt either
way).

## gain sweeps took 8 minutes a corner

Every point of the DC gain sweeps needed gmin stepping, and on the extraction one ota1 run spent over 5 minutes in
them. The gain is now read by a 1 Hz AC run at fixed output levels, held by a slow differential servo. Unclamped,
that servo let the operating point at +-0.2 V land on a false solution with both outputs at the rail and the CMFB
node at -9 V, so both servos are clamped and each level starts from its neighbour. On the schematic the core bench
gives 84.543 dB at tt where the sweep gave 84.541 dB. The first clamp, at 1 mV of input, was narrower than the
offsets of the mismatch samples, so 53 of the 60 samples read gains down to 16 dB with the outputs held at a rail;
the clamp is now 30 mV.


## ota1: output common mode 31 mV low in the drawn core

On the extraction the clocked CMFB left the output common mode 30.7 mV below vocm at tt (9.5 mV on the schematic),
and the mismatch row ota1_cm_mc reached 57.5 mV against its 50 mV. The switched-capacitor CMFB holds the output
common mode at vocm plus the difference between cmfb and vbn, and at the operating point cmfb sat 25.9 mV below vbn
(10.7 mV on the schematic). The wiring was not the cause: with every wiring capacitor removed the error was still
24.3 mV. The drawn fingers are narrower than the schematic's (the sinks 6.88 um against 11 um, the top sources 15
um against 20 um), which moves the current balance between the PMOS sources and the NMOS sinks. Xnbn was widened
from 4 to 4.9 um and Xnbl with it to 3.92 um, so vbn drops by about 13 mV and cmfb sits on it: the common-mode
error is 4.6 mV at tt and at most 33.6 mV over the 60 mismatch samples.

## crossings: wide-swing gain of 54.3 dB at ff_1v62_85

On the extraction, ota1_gain_wide read 54.35 dB at ff_1v62_85, and ota1_gain only 72.15 dB (54.28 and 73.05 dB
on the schematic). The gain falls evenly from 0.4 V out to the ends of the swing. An operating point of the
extraction at +0.85 V (outp 1.235 V, outn 0.385 V) shows the cause. The PMOS cascode on the high output has 0.092 V
across it against a Vdsat of 0.323 V, with gm/gds 0.5 against 18 at zero output, because FAp holds the top
sources' drains 0.296 V below vdd and two PMOS devices need about 0.39 V of the 0.385 V left. The NMOS cascode on
the low output sits at its Vdsat (0.130 V against 0.133 V), and even at zero output the FAn load Xpldnp is 12 mV
short of saturation, since the FAn output must reach 0.98 V at this corner.

Fixes tried on the schematic, with the gain at +0.85 V from scratch operating-point decks built on the ota1 bench:
- Xplspp and Xplspn at W 20 and 10 um, so the top drains sit 48 and 108 mV higher: 55.0 and 54.8 dB against 53.5
  dB, with the gain at zero output down from 74.5 to 72.3 and 66.7 dB, since the top sources then leave saturation.
- Xnlsnp and Xnlsnn at W 10 um instead of 20 um, which lowers the folding nodes by about 35 mV and takes Xpldnp back
  into saturation: 58.41 dB on the ota1 bench, ota1_gain 73.17 dB. The sinks keep at least 40 mV above Vdsat at the
  five sign-off corners, the ota1 rows there hold without the mismatch samples (gain_wide at least 73.9 dB), and
  the step bench gives 42.6 ns and 1 boost crossing at ss_1v62_m40. It costs noise_snr, though, from 78.56 to
  78.25 dB at ff_1v98_85 and from 79.70 to 79.26 dB at tt_1v80_27. At W 5 um the CMFB half of the sinks leaves
  saturation.
- Xpcp and Xpcn at W 150 and 200 um on top of the FAn shifter at W 10 um: 58.7 and 59.3 dB on the scratch deck.
- Xpcp and Xpcn at W 200 um (nf 20) with the FAn shifter at W 8 um: 60.52 dB on the ota1 bench, ota1_gain 73.19 dB.
  The ota1 rows at the five sign-off corners hold without the mismatch samples (ota1_gain_stretch 80.41 dB at
  ff_1v98_85), and the step bench gives 41.5 ns and 1 boost crossing at ss_1v62_m40, 30.5 ns at tt_1v80_27 and still
  2 boost crossings at ss_1v98_m40. FAp crosses at 52 MHz with 67 degrees at ss_1v62_m40 instead of 76 MHz with 63
  degrees, since its gate load doubles. noise_snr falls from 78.56 to 78.06 dB at ff_1v98_85 and from 79.70 to 78.97
  dB at tt_1v80_27, mostly as unchopped flicker, which rises from 6.0e-11 to 1.5e-10 V2. With the shifter at W/L
  12/2 instead, the noise cost is 0.24 and 0.33 dB and the scratch deck gives 59.9 dB.
The PMOS half of the stack needs lower Vdsat devices or more headroom than 1.62 V leaves with the output common mode
at vocm, and every change that lowers the folding nodes has cost noise_snr so far. None of these changes is in
ip/ota1.spice, because the drawn core must change with them before LVS passes.

## crossings: boost crossings after p2d at ss_1v98_m40

On the schematic, the step bench counted 2 boost crossings after p2d at ss_1v98_m40, and on the extraction 1. The
boost loops are not the cause. Broken at the cascode gates by double injection in phase 2, FAn crosses at 129 MHz
with 63 degrees and FAp at 88 MHz with 63.5 degrees, at 0 and +-0.5 V of output (108 MHz with 62 degrees and 62 MHz
with 65 degrees on the extraction). The operating point shows the cause. FAp holds the top drains only 0.164 V below
vdd at this corner, so the top sources carry 86.9 uA instead of 15 times the 7.5 uA reference (112 uA), and the CMFB
lowers the sinks to match. When the pair steers the whole tail of 187.6 uA into one folding node, that side's
cascode gets the top current less half the tail, 86.9 less 93.8 uA. The cascode then shuts off (the step bench saves
no currents, so this follows from the operating point), its FAn output falls by 0.37 to 0.50 V, and on recovery the
output overshoots by about 0.1 V differential with the common mode 0.1 V high. The other side's FAn output follows
and crosses back by up to 1.4 mV, which is the second crossing.

With the top sources at W 420 um (17.5 times the reference) on top of the narrower FAn shifter, the excursion fell
to 0.12 to 0.14 V, and the count at ss_1v98_m40 to 1 with settling from 42.4 to 33.5 ns. The extra stack current
raises the cascodes' Vdsat, however. ota1_gain fell to 70.73 dB at ff_1v62_85 (the wide gain to 54.73 dB) and the
stretch gain to 79.60 dB at ss_1v62_85, so it was not kept, although the step bench held at ss_1v62_m40 (42.7 ns, 1
crossing) and tt_1v80_27. The two crossings pull the stack current and headroom in opposite directions.

# Loop margins, output loads and the crossings

## ota1 bench: phase-1 margin overstated

The ota1 bench injected a voltage between each summing node and the OTA input and took -v(sum)/v(in) as the loop
gain. That is exact only when the side that drives the break is a low impedance. In phase 1 the summing node holds
only Cf1 and wiring, so the reading gave 82 to 89 degrees where double injection at the same place (voltage and
current, Middlebrook's general feedback theorem) gives 58.4 to 64.9 degrees, 58.4 at ff_1v98_m40 with a crossover of
268 MHz (commit 18a6142, on the extraction before the output loads). The bench now breaks the loop by double
injection in both phases, and prints each crossover.

## ota1: phase-1 overshoot after the p1d kick

The boost loops were not the cause of the crossings after the chop edge. Broken at the boost outputs in AC (bench
ota1_loops), FAn had 76 to 84 degrees and FAp 62 to 66 degrees at the five corners in both phases, with crossovers of
58 to 118 MHz. The main loop in phase 1, with a feedback factor near 0.9 and Cs2 as its only load, crossed at 167 to
268 MHz with 58 to 65 degrees, and after p1d the differential output overshot by about 36% of its 20 mV kick (step
bench at tt_1v80_27, 2369 ns and 3509 ns). The boost nodes follow the output through the cascodes, and their third
swing passed 1 mV. An external 1 pF on each output on a scratch copy of the step bench brought the phase-1 margin to
74 degrees at 104 MHz and the count to 1 at tt_1v80_27 and ss_1v62_m40. The load is now in ota1 (Xclp, Xcln), drawn
below Cf1.

## ota1: a 1.5 pF load needed more current than the swing allows

With 1.5 pF on each output (commit add354b) noise_snr reached 79.98 dB at ff_1v98_85, and every ringing count fell
to 0 or 1, but settling at ss_1v62_m40 took 60.06 ns and the short left 2.45% of the summing-node jump (rows at 60 ns
and 2%). With ota1's bias 20% higher (Xmo1 at W 9.6 um, commit 7e08cb6) settling took 55.2 ns and the residual
1.30%, but at the crossing ff_1v62_85, where the constant-gm bias gives the most current, ota1_gain fell to 67.9 dB
and ota1_gain_wide to 44.7 dB. Wider cascodes with the bias 10% up gave 56.9 dB there on the schematic. The bias
stays at 10 uA, the load is 1 pF, and the cascodes are twice as wide (Xpcp, Xpcn W 200 um, Xncp, Xncn W 128 um),
which gave 61.1 dB at ff_1v62_85 on the schematic and 55.1 ns with 1.18% at ss_1v62_m40 on the extraction. The
wider PMOS cascodes double FAp's gate load, and FAp still has 69 degrees at ss_1v62_m40.

## int1_cm_ringing at ff_1v98_85

With the output loads and the new selects, the common mode crossed 1 mV at most once at four corners, and twice at
ff_1v98_85 in the windows after p2d of cycles 10 to 25 (step bench on the extraction at 7cdbdca). There the select
edge now lifts the common mode by about 9 mV, the loop returns it with an undershoot of 1.1 to 1.5 mV, which is the
first crossing, and the slewing bump of about 4 mV that follows is the second. The vrefn selects at 6.5 um left the
count at 2; at 7 um the lift fell to about 5 mV and the undershoot to 1.0 mV, still 2, while tt_1v80_27 and
ss_1v62_m40 stayed at 0 (scratch copies of the step bench with stage1's selects changed). The common-mode loop has
81 to 85 degrees at every corner (row ota1_cm_pm). The selects stay at 6 um, and the row carries out_of_reach.

## ref_charge_spread at ss_1v62_m40 with the output loads

The clean-clone CI runs at 9880ea0 and 5b3b17e read ref_charge_spread at 1.034% at ss_1v62_m40 (at most 1%),
against 0.59% with the new selects before the loads. The short was the first suspect, since the loads leave 1.18% of
the summing-node jump when it opens. Rtimer at 240, 195 and 185 um (207 um kept), a short 16% longer, 6% shorter and
11% shorter, gave a spread of 1.62%, 1.02% and 1.12% at ss_1v62_m40, with short_residual at 0.57%, 1.55% and
1.87% (`signoff sim signoff/sorrel.toml step refcharge clkgen` on scratch copies of 48594d8). The short was not the
cause.

A copy of the refcharge deck at ss_1v62_m40 that wrote the bottom plates, summing nodes and outputs each cycle
showed the cause. Over the 0 V window (cycles 24 to 32) the bottom plates' common mode at the select edge was 0.2947
V on average against 0.2985 and 0.2995 V over the -0.3 and +0.3 V windows, because the summing nodes' common mode
was still rising after the start-up overshoot of ota1's output common mode (1.55 V near 1.1 us, then falling with a
time constant of about 0.7 us). The 4 mV is Cs1 x 4 mV, about 1.2% of the charge a cycle, more from vrefp and less
into vrefn. The bench now runs 40 cycles at 0 V before its first window (tb/stimulus.py), where the common mode at
the select edge is within 1 mV of its end value. With it the row reads 0.16 to 0.48% over the five corners (worst
ff_1v98_85) in the clean-clone CI run at f57e4de, and 0.29 to 0.50% at the four crossings (worst ff_1v62_85) from
`signoff sim` on the refcharge bench with the files of b5c8d71. No part of the circuit was changed.

## model parameters: an operating point 0.2 mV off

The same run stopped every mod and model run at tt_1v80_27: ota1's transfer from the gain deck was not monotonic,
because the operating point at +0.3 V read an input of -0.226 mV where its neighbours gave -0.011 and +0.038 mV, with
signoff's ngspice settings (ngbehavior hsa). The model now takes the input at each level as the integral of one over
the small-signal gain from zero output, with 1/gain taken to change exponentially between levels. On that run's
table the integral agrees with the operating points within 1 uV up to 1.1 V, and lies 10 to 25% under them near the
clip.

# Model and decimation filter

## model: noise 30 dB too small

The first model drew its Gaussian samples with `$dist_normal`, and a white input noise of 1e-5 V2 a sample, which
should give 57.6 dB at -6 dBFS, gave 84.3 dB. Under Verilator 5.046 `$dist_normal` did not write its seed back
(the seed read 7 after three calls), so the samples did not follow the sequence the code was written for. The model
now draws from its own 64-bit linear congruential generator through the Box-Muller transform, and
tests/test_model.py holds the model to 57.6 and 54.6 dB for 1e-5 and 2e-5 V2 a sample.

## model parameters: the offset counted twice

ota1's gain deck reads the input that each output level needs, and at zero output that input is the straight chop
state's offset. The model adds the chopped and unchopped offsets apart, so the transfer is now shifted to pass
through zero before it goes to the model.

## model parameters: steps read while the common mode settled

The parameter step deck first stopped at 1.32 us and read its steps from 0.8 us. At ss_1v62_m40 the first
integrator's output common mode was still 1.0 to 1.4 V there (vocm is 0.81 V), and one step was only 17 mV. The deck
now ramps the supply over 0.5 us, runs to 2.45 us and reads the steps after 1.6 us, where every step is between
0.29 and 0.30 V. The common mode is still settling there at ss_1v62_m40 (0.96 V at 1.63 us, 0.84 V at 2.12 us), so
that corner's settling figures are read about 0.1 V above vocm. The second integrator's steps follow y1, so steps under 0.1 V are passed
over. The reference charge is taken over four cycles, the period of the deck's decisions, since over three it came
out 25% apart between the two pins.

## model: a new noise sample at each iteration

The first integrator's implicit charge equation is solved by four fixed-point iterations, and the first model drew
a fresh thermal and kT/C sample inside the loop, so each cycle used four draws and kept the last. The variance was
right, but the draws no longer matched the equations. The sample is now drawn once a cycle before the iterations,
which moved the model's SNDR at tt from 79.888 to 79.875 dB and at the other corners by up to 1.1 dB (ff_1v98_m40
from 79.91 to 81.02 dB), the scatter of one seeded record a corner.

# First integrator common-mode disturbances

The step bench's row int1_cm_ringing counts, in each window, the crossings of the window's final value beyond
1 mV by y1's common mode, starting from the largest excursion in the window. On the extraction at 82cc4c1 it read
3 at tt_1v80_27, 4 at ff_1v98_m40 and 3 at ss_1v62_m40. Each run has 28 windows (14 after p2d rises, 14 in phase 1
after p1d rises), and the tables below also give how many of them count more than 1. Every figure comes from
`signoff sim signoff/sorrel.toml step --corner tt_1v80_27,ff_1v98_m40` and `--corner ss_1v62_m40` on the
extraction, at the commit named. The waveforms behind the causes come from scratch copies of the step deck with
more nets saved (tt, ff_1v98_m40 and ss_1v62_m40, run to 2.45 to 3.55 us).

## Where the disturbances come from

After p2d rises, the output common mode follows the common mode of Cs1's bottom plates almost one for one,
because in phase 2 the summing nodes float in common mode and Cf1 carries the step to the outputs. Three things
move it:
- When ps falls, the short's NMOS leaves its channel on the plates (its PMOS is off at 0 to 0.6 V). The plates'
  common mode fell by 18 mV at tt and 23 mV at ff_1v98_m40, and y1's by 13 and 16 mV, just before p2d.
- When the selects close, the plate going to vrefn moves first. That switch's source is at 0 V, while the switch
  to vrefp conducts through its NMOS alone with its source on the rising plate, so it starts later on the gate
  edge and has about half the overdrive near 0.6 V. The plates' common mode dipped by 47 mV at tt (0.282 to
  0.235 V) and came back within 0.8 ns. With the short's step this was the window's largest excursion, 22 to 58
  mV below the final value.
- While the output slews, both folding sink nodes fall (0.188 to 0.128 and 0.136 V at tt) and the tail node falls
  by 85 mV. We read this as the sinks carrying less and the tail more through their output conductance, and the
  net common-mode current raises y1 by 11 to 17 mV at
  tt, 20 to 35 mV at ff_1v98_m40 and 22 to 44 mV at ss_1v62_m40, peaking 5 to 11 ns after p2d. The common-mode
  loop then undershoots by 1 to 4 mV (5 to 10%). At ff_1v98_m40 (circuit of attempt 3) the folding nodes' common
  mode also rose from 0.18 to 0.25 V within 0.5 ns of the select edge and fell to 0.15 V during the slew. In the
  larger steps y1 then dips by 1 to 10 mV about 2 ns after p2d, ahead of the bump.

Because the count starts at the largest excursion, a window whose select step is smaller than the slewing bump
counts only the bump's undershoot, which is 1 crossing.

In phase 1, p1db falls one stage before p1d rises, so stage2's input switches conduct through their PMOS first
and Cs2's plate on the high side of y1 fills before the other. At tt y1's common mode went 15 mV down, 12 mV up
and 3 mV down within 1.5 ns of p1d, and at ff_1v98_m40 up to 27 mV, 13 mV and 9 mV.

## Attempt 1: select switches sized for the references (9c2d152)

The switches to vrefp went from 12 to 18 um and those to vrefn from 12 to 8 um. The largest excursion after p2d
at ff_1v98_m40 fell from 44 to 58 mV to 26 to 36 mV, still larger than the slewing bump, so the p2d windows there
still counted 2 to 4. At ss_1v62_m40 one window counted 4, with lobes of 1.3 and 1.4 mV between the dip and the
bump.

## Attempt 2: a resistor in series with stage2's inputs (41445b9)

With attempt 1, each of stage2's input switches got 5 kOhm of res_high_po (W 0.35, L 4.1 um) in series on the
Cs2 side, so that both plates of Cs2 fill with one time constant (about 1.3 ns) whichever device of the switch
conducts first. The phase-1 windows over 1 crossing fell from 10 to 0 at ff_1v98_m40, and boost_rings_chop went
from 2 to 1 at tt. At tt y1's common mode still dipped by 3 to 8 mV at p1d, which we read as the switch channel's
own charge, PMOS first, taken from y1, and lobes of 1.3 to 2 mV followed, so 4 phase-1 windows counted 2. The p2d windows were as in attempt 1.

## Attempt 3: short with dummies, resistor on the y1 side (609307c)

With attempt 1, the short became an NMOS of 12 um with an NMOS dummy of 6 um on each plate, turned on by psb,
and stage2's resistors moved to the y1 side of the switches, so that the switch channel's charge is drawn from
Cs2 and reaches y1 through the resistor. The plates' common mode no longer moves when ps falls (0.2901 to 0.2898 V at tt on a scratch copy). The p2d
windows at ff_1v98_m40 now count 1 each, and the phase-1 windows at tt count 0 or 1. At tt one window still
counted 3 (a select dip of 18 mV, lobes of 1.4 mV, then the bump of 12.8 mV), and at ss_1v62_m40 the select dip
(25 to 42 mV) was still larger than the bump in 5 windows. The 2 at ff_1v98_m40 comes from two phase-1 windows
with lobes of 1.1 to 1.8 mV.

On a scratch copy, stage1's input switches were also made NMOS with half-width dummies on p1db. The plates'
common mode before p2d did not move toward 0.3 V (0.268 V against 0.273 V at ff_1v98_m40), so that change was
not kept.

## Attempt 4: narrower switches to vrefn (0072870)

With attempt 3, the switches to vrefn went to 5 um. The select step then overshoots upward by 12 to 39 mV
instead of dipping, on the same side as the slewing bump, so every p2d window at tt and ss_1v62_m40 counted 0 or
1. At ff_1v98_m40 the overshoot was larger than the bump, and two windows counted 3 with the dip at 2 ns between
them. The 2 at ss_1v62_m40 comes from one phase-1 window (lobes of 2.9, 2.2 and 1.8 mV).

## Attempt 5: switches to vrefn at 6 um (ff5c6f4)

With attempt 3, the switches to vrefn went to 6 um, between the 8 um that still dipped at tt and ss_1v62_m40 and
the 5 um that overshot at ff_1v98_m40. Every p2d window now counts 0 or 1 at the three corners, and the row reads
1 at tt, 2 at ff_1v98_m40 and 2 at ss_1v62_m40. Each 2 comes from phase-1 windows that open with y1's common
mode 3 to 5 mV from its final value and then show lobes of 1.1 to 2.2 mV within 4 ns of p1d (two windows at
ff_1v98_m40, one at ss_1v62_m40). This is the state we keep. The row is still missed, and these phase-1 lobes
and the slewing bump in ota1 are what is left.

With the 6 um and 18 um selects, the sp and sn lines carry the same gate width as before (the clkgen bench's
lumped load of 30 um a line still holds), and psb drives the two 6 um dummies in place of the short's 12 um PMOS.

## Left for ota1

No change inside ota1 was run. The slewing bump, and at ff_1v98_m40 the dip before it, follow the folding
nodes' and the tail node's common mode, so the candidates are ota1's own: sinks with a higher output resistance
(Xnsfp, Xnscp, Xnsfn, Xnscn, which are also the noise devices), a tail with a higher output resistance (Xptail),
or boost loops that hold the folding nodes' common mode during the slew (FAn). None was tried here.

## Guards

At ff5c6f4, `signoff sim signoff/sorrel.toml refcharge` gave ref_charge_spread 0.295% at tt_1v80_27 and 0.593% at
ss_1v62_m40 (limit 1%). At 609307c, with the 8 um selects, it was 0.224% and 0.973%, and at 0072870 (5 um) 0.152%
and 0.590%, so the spread at ss_1v62_m40 moves with the width of the switches to vrefn. A scratch copy of the
refcharge deck at ss_1v62_m40 gave 0.798% with the stage1 of 82cc4c1 and 0.701% with only the short changed.
The clkgen rows (clk_gap, clk_select_overlap, clk_p2d_lag, clk_select_gap, clk_chop_gap, clk_demod_overlap,
clk_chop_toggles) were met at the five sign-off corners. Clkgen is unchanged and its bench drives fixed lumped
loads, so these figures do not depend on the stage changes. short_residual and int1_settle are in the table
below. The step bench was not run at ss_1v62_85 and ff_1v98_85, nor at the crossings, nor the mod bench. The noise
bench draws stage1's switches itself with the old sizes, so it was not run either.

## Figures

| Commit | Corner | cm_rings | windows over 1 | boost_rings | boost_rings_chop | settle_ns | short_residual_pct |
|---|---|---|---|---|---|---|---|
| 82cc4c1 | tt_1v80_27 | 3 | 4 | 1 | 2 | 31.995 | 0.025 |
| 82cc4c1 | ff_1v98_m40 | 4 | 24 | 1 | 1 | 22.941 | 0.131 |
| 82cc4c1 | ss_1v62_m40 | 3 | 14 | 1 | 2 | 46.160 | 0.086 |
| 9c2d152 | tt_1v80_27 | 2 | 2 | 1 | 2 | 31.629 | 0.029 |
| 9c2d152 | ff_1v98_m40 | 4 | 24 | 1 | 1 | 22.506 | 0.138 |
| 9c2d152 | ss_1v62_m40 | 4 | 10 | 1 | 2 | 45.763 | 0.079 |
| 41445b9 | tt_1v80_27 | 3 | 6 | 1 | 1 | 31.622 | 0.032 |
| 41445b9 | ff_1v98_m40 | 4 | 14 | 1 | 1 | 22.492 | 0.105 |
| 41445b9 | ss_1v62_m40 | 4 | 11 | 1 | 2 | 45.644 | 0.073 |
| 609307c | tt_1v80_27 | 3 | 2 | 0 | 1 | 31.728 | 0.041 |
| 609307c | ff_1v98_m40 | 2 | 2 | 1 | 1 | 22.579 | 0.037 |
| 609307c | ss_1v62_m40 | 2 | 6 | 1 | 1 | 45.787 | 0.095 |
| 0072870 | tt_1v80_27 | 1 | 0 | 0 | 1 | 31.934 | 0.040 |
| 0072870 | ff_1v98_m40 | 3 | 4 | 1 | 1 | 22.396 | 0.034 |
| 0072870 | ss_1v62_m40 | 2 | 1 | 1 | 1 | 45.875 | 0.096 |
| ff5c6f4 | tt_1v80_27 | 1 | 0 | 0 | 1 | 31.821 | 0.041 |
| ff5c6f4 | ff_1v98_m40 | 2 | 2 | 1 | 1 | 22.484 | 0.035 |
| ff5c6f4 | ss_1v62_m40 | 2 | 1 | 1 | 1 | 45.776 | 0.091 |

# Decimation chain and CI time

## sinc3 words missed the SNDR by 16 dB

The first decimation filter was a sinc3 that decimated by 128 straight to 48 kS/s. It drooped 7.9 dB at 20 kHz and
let the shaped noise near 28 kHz fold onto 20 kHz only 17 dB down, so a model record of 79.9 dB as bits read
61.5 dB in its words. It was replaced by the four-stage chain of the README (Decimation filter), and the model bench
now judges the words in pcm_sndr and pcm_loss.

## mod bench: step cap

Each mod run caps the transient step at 0.5 ns, and CI spends most of its time in the fifteen mod runs, so larger
caps were tried. A cap was to be kept only if every density stayed within 0.01% of full scale of the 0.5 ns run at
the three inputs at tt_1v80_27 and ff_1v98_m40. The runs below are the transistor deck alone (`tb/mod.sp` with only
its tran line changed, through `signoff sim` on a scratch configuration in build/) on the circuit of f57e4de, with
six to eight simulations at a time on the 8 cores. The difference is |2 (d - d0.5)| of full scale.

| Cap | Corner | Densities at -0.3, 0, +0.3 V | Largest difference | Time points | ngspice time a run |
|---|---|---|---|---|---|
| 0.25 ns | tt_1v80_27 | 0.24645, 0.49969, 0.75324 | 0.032% | 152,000 to 153,000 | 431 to 442 s |
| 0.5 ns | tt_1v80_27 | 0.24660, 0.49985, 0.75340 | | 87,000 | 289 to 300 s |
| 1 ns | tt_1v80_27 | 0.24660, 0.49985, 0.75355 | 0.030% | 56,000 to 57,000 | 203 to 216 s |
| 2 ns | tt_1v80_27 | 0.24630, 0.49985, 0.75278 | 0.124% | 42,000 to 43,000 | 192 to 201 s |
| 0.5 ns | ff_1v98_m40 | 0.24722, 0.50000, 0.75201 | | 105,000 | 527 to 545 s |
| 1 ns | ff_1v98_m40 | 0.24691, 0.50000, 0.75278 | 0.154% | 79,000 | 635 to 655 s |
| 2 ns | ff_1v98_m40 | 0.24707, 0.50000, 0.75278 | 0.154% | 66,000 to 67,000 | 571 to 597 s |

No larger cap keeps the densities within 0.01%, so the cap stays at 0.5 ns. At every change of step, the finer one
too, the bits part within the first ten cycles after 2 us and 43 to 105 of the 192 bits from there differ, because
a one-bit loop carries any small difference in a near-balanced decision on into every later one. Halving the step to 0.25 ns moves the
densities by 0.03% as well, so the 0.5 ns run is itself settled only to about 0.03% of full scale. That is far below
the 1% of mod_dc, but above the 0.01% that the choice asked for. Power moved by at most 0.003 mW (0.2%).

A larger cap would not shorten CI either. At ff_1v98_m40, which ends CI's spec check, 1 and 2 ns took longer than
0.5 ns, since fewer, longer steps across the fast edges need more Newton iterations and more of them are rejected.
The deck already saves only the seven vectors that its figures need.

## Decimation chain: parallel constant multipliers

The first chain computed each half-band output in one clock, with every symmetric pair of hb1, hb2 and the droop
FIR on its own constant multiplier. Synthesis gave 18,829 cells (0.233 mm2), of them 2,906 full and 3,440 half
adders, and the single-thread flow was still in detailed routing after 28 minutes, which would have ended CI's spec
check long after the mod runs. hb1 has 32 clocks for each output word and hb2 64, so each now steps through its
pairs on one shared multiplier as hb3 does, with the same sums and rounding: 12,945 cells (0.162 mm2), 1,423 full
and 1,082 half adders. The words are unchanged, and each arrives 14 clocks later.

## flow: placement stopped at a marked clock gate

The clock gates were marked dont_touch from the floorplan on. With the serial chain, timing-driven global placement
stopped with RSZ-3006, because it tried to buffer the enable of hb2's even-line gate and the gate's pin was
untouchable. The mark was dropped. The resizer may size a gate but never removes one, and run.py fails unless the
routed netlist holds as many gates as synthesis made.

## flow: the thread count fell to one under signoff

With NUM_CORES left to the flow, a run under `signoff sim` routed on one thread. The flow takes nproc, and nproc
follows the OMP_NUM_THREADS=1 that signoff sets for its benches. NUM_CORES is now set to 8 in flow/config.mk.

## mod bench: the runs at ff_1v98_m40 came close to their time limit

The mod bench stopped a run after 20 minutes. In a clean-clone `signoff run signoff/sorrel.toml` at 2d93298 on
this machine's eight cores, the three runs at ff_1v98_m40 took 1004 to 1039 s, of which 862 to 880 s were the
transistor transient, and the twelve runs at the other corners took 456 to 562 s. The ff_1v98_m40 runs are the
last mod runs to start, and their final 430 to 480 s ran beside the flow's eight routing threads, which signoff
counts as one bench. On four cores (`taskset -c 0-3`, same commit) the flow started after them, and they took
695 s. CI's run of the same commit took 3783 s, against 2481 s for the clean-clone `.ci/run` here, and ended with
the spec check failed. The lines kept from that run do not name the failed item, so a run at ff_1v98_m40 past
its 20 minutes is the cause that fits those times, not one that was read. The limit is now 60 minutes, about
3.5 times the longest of those runs, so it is meant to stop a run that hangs rather than one that is slow.

## dec_power: the chain's power at tt

The routed chain's power, from OpenSTA at tt_025C_1v80 with the activity of the gate-level run on the model's
-6 dBFS bits, was over the 0.2 mW of dec_power in the first runs. Each figure is from a run of `signoff sim
signoff/sorrel.toml dec_flow` (the first from run.py's steps after the flow, on the same routed block) on the
commit named with the change that the run added.

| Attempt | Run | power_mw | Largest parts |
|---|---|---|---|
| 1 | 321cdd7 with 30% utilization and a placement density of 0.45 | 0.325 | 50 uW in 36 clkbuf_16 delay buffers on the 6.144 MHz clock, 44 uW in the main tree, 43 uW in 676 placement buffers, 29 uW in the CIC's registers |
| 2 | the same with the CIC's combs isolated between words, `-delay_buffer_derate 0` and no dummy loads for CTS | 0.293 | 47 uW in 33 delay buffers, which the derate did not remove, 39 uW in the main tree |
| 3 | 54f4a12 with eight threads: clock buffers limited to clkbuf_2 and clkbuf_4, met1 and met2 kept for pin access | 0.253 | clock 64 uW, combinational 139 uW, registers 50 uW |

The row stays in signoff/pending with 0.253 mW. What is left is spread out. The combinational part is the three
half-bands' multipliers and read muxes, each stepping about a million products a second, the CIC's integrator
adders at 6.144 MHz, and some 660 placement buffers (43 uW) on their select and data nets. The registers' part is
mostly the 81 registers on the ungated clock. A further cut would need fewer products a second or fewer buffered
select nets, for example hb1 and hb2 on one multiplier, and was not tried here.

## flow: partly annotated nets through antenna diodes

The first routed chains stopped run.py at its parasitics check: OpenSTA reported one to eight drivers, the clock
port among them, as partly annotated. The router had run those nets on through the pin of an antenna diode, which
the final Verilog leaves out, so OpenSTA could not follow the SPEF past that pin although the wires are there. run.py
now accepts such a driver only where the resistors of its net in the SPEF reach every load that OpenSTA lists, with
names compared unescaped and ports looked up by their *P line, and prints each one. Any other partly annotated
driver still fails the run.
