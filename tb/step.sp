sorrel first integrator, 0.5 V differential steps in both chop states and a step to the edge of the swing
.include $ROOT/ip/stage1.spice
.include $ROOT/ip/stage2.spice

.param tclk={1/6.144e6}

* supply ramp and pins through their source impedances
Vdd vdd 0 PWL(0 0 0.5u {vdd})
Vrefp srefp 0 0.6
Vrefn srefn 0 0
Rrefp srefp vrefp 1k
Rrefn srefn vrefn 1k
Crefp vrefp 0 1n
Crefn vrefn 0 1n
Vcm scm 0 0.3
Rcm scm vcm 1k
Vclk sclk 0 PULSE(0 {vdd} {tclk/2} 1n 1n {tclk/2-1n} {tclk})
Rclk sclk clk 1k

* Cycles 0-15 step y1 up, down, down and up by 0.5 V, so that each direction comes in both chop states.
* Cycles 16-25 take y1 to 0.3 V, step it to 0.8 V and back, twice with a hold between so that the step
* to the edge also comes in both chop states.
.include $ROOT/tb/step_stimulus.inc
Vcorp cinp sinp dc 0
Vcorn cinn sinn dc 0
Rinp cinp vinp 1k
Rinn cinn vinn 1k
Rq sq q 1k

Xbias vdd 0 ib1 ib2 vocm bias
Xclk vdd 0 clk q p1 p1b p1d p1db p2 p2b p2d p2db ps psb pc pcb pd pdb ck sp spb sn snb clkgen
Xint1 vdd 0 vinp vinn vrefp vrefn vcm ib1 vocm p1 p1b p1d p1db p2 p2b ps psb sp spb sn snb pc pcb pd pdb
+ y1p y1n stage1
Xint2 vdd 0 y1p y1n vrefp vrefn vcm ib2 vocm p1 p1b p1d p1db p2 p2b sp spb sn snb y2p y2n stage2
Xquant vdd 0 y2p y2n ck qload qbload quant

.ic v(vrefp)=0.6 v(vrefn)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(y1p) v(y1n) v(xint1.sump) v(xint1.sumn) v(p1) v(p1d) v(p2) v(p2d) v(ps) v(pc) v(xint1.xota.nboost_p)
+ v(xint1.xota.nboost_n) v(xint1.xota.pboost_p) v(xint1.xota.pboost_n)
* Start-up leaves y1 off centre by an amount that differs by corner, so the run stops after cycle 9, where
* the pattern puts y1 at 0, and moves the inputs of cycles 10 and 11 to take the offset out.
stop when time = 1.70410u
stop when time = 2.02962u
tran 0.1n 4.45u uic
meas tran tmp_startp find v(y1p) at=1.70247u
meas tran tmp_startn find v(y1n) at=1.70247u
let tmp_start = tmp_startp - tmp_startn
let tmp_half = -tmp_start / 2
let tmp_minus = -tmp_half
alter vcorp dc = $&tmp_half
alter vcorn dc = $&tmp_minus
echo "start_offset_v = $&tmp_start"
resume
alter vcorp dc = 0
alter vcorn dc = 0
resume
wrdata step.txt v(y1p) v(y1n) v(xint1.sump) v(xint1.sumn) v(p1) v(p1d) v(p2) v(p2d) v(ps) v(pc) v(xint1.xota.nboost_p)
+ v(xint1.xota.nboost_n) v(xint1.xota.pboost_p) v(xint1.xota.pboost_n)
.endc
.end
