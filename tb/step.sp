sorrel first integrator, 0.5 V differential step up and down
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

* input +-0.4 V and the opposite decision on alternate cycles: y1 steps by +-0.5 V
Vinp sinp 0 PULSE(0.1 0.5 {tclk/4} 1n 1n {tclk-1n} {2*tclk})
Vinn sinn 0 PULSE(0.5 0.1 {tclk/4} 1n 1n {tclk-1n} {2*tclk})
Rinp sinp vinp 1k
Rinn sinn vinn 1k
Vq sq 0 PULSE({vdd} 0 {3*tclk/4} 1n 1n {tclk-1n} {2*tclk})
Rq sq q 1k

Xbias vdd 0 ib1 ib2 vocm bias
Xclk vdd 0 clk q p1 p1b p1d p1db p2 p2b p2d p2db ps psb ck sp spb sn snb clkgen
Xint1 vdd 0 vinp vinn vrefp vrefn vcm ib1 vocm p1 p1b p1d p1db p2 p2b ps psb sp spb sn snb y1p y1n stage1
Xint2 vdd 0 y1p y1n vrefp vrefn vcm ib2 vocm p1 p1b p1d p1db p2 p2b ps psb sp spb sn snb y2p y2n stage2
Xquant vdd 0 y2p y2n ck qload qbload quant

.ic v(vrefp)=0.6 v(vrefn)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(y1p) v(y1n) v(p2) v(p2d) v(xint1.xota.nboost_p) v(xint1.xota.nboost_n) v(xint1.xota.pboost_p) v(xint1.xota.pboost_n)
tran 0.1n 2.6u uic
wrdata step.txt v(y1p) v(y1n) v(p2) v(p2d) v(xint1.xota.nboost_p) v(xint1.xota.nboost_n) v(xint1.xota.pboost_p) v(xint1.xota.pboost_n)
.endc
.end
