# Design failures

Each note gives what failed, its cause and the fix.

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
