sorrel modulator from power-up, DC input as bit density
.include $ROOT/ip/stage1.spice
.include $ROOT/ip/stage2.spice
.include $ROOT/ip/sorrel.spice

.param vin=0
.param tclk={1/6.144e6}

* supply ramp, then the chip's pins through their source impedances
Vdd vdd 0 PWL(0 0 1u {vdd})
Vinp sinp 0 {0.3+vin/2}
Vinn sinn 0 {0.3-vin/2}
Rinp sinp vinp 1k
Rinn sinn vinn 1k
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

Xdut vdd 0 vinp vinn vrefp vrefn vcm clk dout sorrel
Cdout dout 0 20f

* references start charged; a few mV on the second integrator so no decision starts balanced
.ic v(vrefp)=0.6 v(vrefn)=0 v(xdut.y2p)=0.003 v(xdut.y2n)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(dout) v(xdut.p2) v(xdut.sp) v(xdut.sn) i(vdd) i(vrefp) i(vrefn)
tran 0.5n 34u uic
wrdata mod.txt v(dout) v(xdut.p2) v(xdut.sp) v(xdut.sn) i(vdd) i(vrefp) i(vrefn)
.endc
.end
