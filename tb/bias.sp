* bias start-up and operating levels

* supply ramp from zero
Vramp supply_ramp 0 pwl(0 0 1u {vdd})
Rramp supply_ramp vdd_ramp 10
Cramp vdd_ramp 0 1n
Xramp vdd_ramp 0 ib1_ramp ib2_ramp vocm_ramp bias

* ota1 and ota2 input diodes
Vsense1 vdd_ramp load1 0
Xload1 ib1_ramp ib1_ramp load1 load1 sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=2 ad=5.22 as=5.22 pd=36.87 ps=36.87 $ bias diode of ota1
Xload2 ib2_ramp ib2_ramp vdd_ramp vdd_ramp sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=2.32 pd=20.6 ps=20.6 $ bias diode of ota2

* full supply from the zero-current state
Vfull supply_full 0 {vdd}
Rfull supply_full vdd_full 10
Cfull vdd_full 0 1n
Xfull vdd_full 0 ib1_full ib2_full vocm_full bias

Vsense2 vdd_full load3 0
Xload3 ib1_full ib1_full load3 load3 sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=2 ad=5.22 as=5.22 pd=36.87 ps=36.87 $ bias diode of ota1
Xload4 ib2_full ib2_full vdd_full vdd_full sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=2.32 pd=20.6 ps=20.6 $ bias diode of ota2

* Every node of the second copy starts where a dead core would rest, so nothing but the start-up
* circuit can move it; the supply is already up and gives no edge to couple through.
.ic v(supply_full)={vdd} v(vdd_full)={vdd} v(load3)={vdd}
.ic v(xfull.pgate)={vdd} v(xfull.nbias)=0 v(xfull.nsrc)=0 v(xfull.st)={vdd}
.ic v(ib1_full)={vdd} v(ib2_full)={vdd} v(vocm_full)={vdd/2}

.control
set num_threads=1
save i(vsense1) i(vsense2) vocm_ramp i(vramp)
tran 5n 10u uic
meas tran iref_avg avg i(vsense1) from=8u to=10u
meas tran iref_zero_avg avg i(vsense2) from=8u to=10u
meas tran vocm_end find v(vocm_ramp) at=10u
meas tran idd_avg avg i(vramp) from=8u to=10u
let iref_ua = 1e6 * iref_avg
let iref_zero_ua = 1e6 * iref_zero_avg
let idd_ua = -1e6 * idd_avg
echo "iref_ua = $&iref_ua"
echo "iref_zero_ua = $&iref_zero_ua"
echo "vocm_v = $&vocm_end"
echo "idd_ua = $&idd_ua"
.endc

.end
