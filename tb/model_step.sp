* first and second integrator for the model: settling, slew, chop sequence and reference charge
.include $ROOT/ip/stage1.spice
.include $ROOT/ip/stage2.spice

.param tclk={1/6.144e6}

* supply ramp and pins through their source impedances; Vmeasp and Vmeasn read the charge that the
* integrators draw, before the pins' 1 nF supplies it
Vdd vdd 0 PWL(0 0 0.5u {vdd})
Vrefp srefp 0 0.6
Vrefn srefn 0 0
Rrefp srefp vrefp 1k
Rrefn srefn vrefn 1k
Crefp vrefp 0 1n
Crefn vrefn 0 1n
Vmeasp vrefp refp 0
Vmeasn vrefn refn 0
Vcm scm 0 0.3
Rcm scm vcm 1k
Vclk sclk 0 PULSE(0 {vdd} {tclk/2} 1n 1n {tclk/2-1n} {tclk})
Rclk sclk clk 1k
Vinp sinp 0 0.3
Vinn sinn 0 0.3
Rinp sinp vinp 1k
Rinn sinn vinn 1k

* Decisions two up, two down, so that y1 steps by 0.3 V every cycle. The common mode takes about
* 1.6 us to settle after the ramp at ss_1v62_m40, so only the steps after that are read.
Vq sq 0 PULSE(0 {vdd} 284.83n 1n 1n {2*tclk-1n} {4*tclk})
Rq sq q 1k

Xbias vdd 0 ib1 ib2 vocm bias
Xclk vdd 0 clk q p1 p1b p1d p1db p2 p2b p2d p2db ps psb pc pcb pd pdb ck sp spb sn snb clkgen
Xint1 vdd 0 vinp vinn refp refn vcm ib1 vocm p1 p1b p1d p1db p2 p2b ps psb sp spb sn snb pc pcb pd pdb
+ y1p y1n stage1
Xint2 vdd 0 y1p y1n refp refn vcm ib2 vocm p1 p1b p1d p1db p2 p2b sp spb sn snb y2p y2n stage2
Xquant vdd 0 y2p y2n ck qload qbload quant

.ic v(vrefp)=0.6 v(vrefn)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(y1p) v(y1n) v(y2p) v(y2n) v(p2) v(p2d) v(pc) i(vmeasp) i(vmeasn)
tran 0.2n 2.45u uic
wrdata model_step.txt v(y1p) v(y1n) v(y2p) v(y2n) v(p2) v(p2d) v(pc) i(vmeasp) i(vmeasn)
.endc
.end
