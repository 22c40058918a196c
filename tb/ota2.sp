sorrel second OTA: gain, loop phase margin and common-mode loop
.include $ROOT/ip/tgate.spice
.include $ROOT/ip/tgate_lvt.spice

.param tclk={1/6.144e6}
.param tstep={12*tclk+20n}
.param lbig=1e6

Vdd vdd 0 {vdd}

* The servo holds the operating point, then lets go at the start of the transient. A 1e20 H inductor
* stops the transient at its first step, so the inductors are raised only for the loop gain.
Vservo servo_on 0 PWL(0 1 1n 1 2n 0)

* clocks: frozen levels, and running phases with 1 ns edges and 2 ns gaps
Vhigh shigh 0 {vdd}
Rhigh shigh high 1k
Rlow low 0 1k
Vp1 sp1 0 PULSE({vdd} 0 {tclk/2-4n} 1n 1n {tclk/2+2n} {tclk})
Vp1b sp1b 0 PULSE(0 {vdd} {tclk/2-4n} 1n 1n {tclk/2+2n} {tclk})
Vp2 sp2 0 PULSE(0 {vdd} {tclk/2-1n} 1n 1n {tclk/2-4n} {tclk})
Vp2b sp2b 0 PULSE({vdd} 0 {tclk/2-1n} 1n 1n {tclk/2-4n} {tclk})
Rp1 sp1 p1 1k
Rp1b sp1b p1b 1k
Rp2 sp2 p2 1k
Rp2b sp2b p2b 1k

* inputs at 0.3 V: differential sweep for gain, common-mode step for the CMFB
Vid vid 0 0
Vcmstep cmstep 0 PWL(0 0 {tstep} 0 {tstep+1n} 0.05)
Einp sinp 0 vol='0.3 + v(vid)/2 + v(cmstep)'
Einn sinn 0 vol='0.3 - v(vid)/2 + v(cmstep)'
Vcm scm 0 0.3
Rcm scm vcm 1k
Ccm vcm 0 1n

.include $ROOT/tb/ota2_fixture.inc

* summing-node network of stage2, one side: top-plate switches, Cs2 + Cd2 and their bottom plates
.subckt sumnet x vcm on onb vdd
Xtop x top on onb vdd 0 tgate
Xvcm top vcm onb on vdd 0 tgate
Xcs top bot sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 $ Cs2 + Cd2 = 0.5 pF
Xbot bot vcm vdd 0 vdd 0 tgate
.ends sumnet

* A: inputs driven, frozen in phase 2 (operating point, gain, continuous common mode)
Xba vdd ib_a vocm_a biasload
Ripa sinp inp_a 1k
Rina sinn inn_a 1k
Xa vdd 0 inp_a inn_a outp_a outn_a ib_a vocm_a low high high low ota2
Xla outp_a outn_a vocm_a xa.cmfb xa.vbn servo_on outload

* B: inputs driven, frozen in phase 1 (continuous common mode)
Xbb vdd ib_b vocm_b biasload
Ripb sinp inp_b 1k
Rinb sinn inn_b 1k
Xb vdd 0 inp_b inn_b outp_b outn_b ib_b vocm_b high low low high ota2
Xlb outp_b outn_b vocm_b xb.cmfb xb.vbn servo_on outload

* C: inputs driven, CMFB clocked
Xbc vdd ib_c vocm_c biasload
Ripc sinp inp_c 1k
Rinc sinn inn_c 1k
Xc vdd 0 inp_c inn_c outp_c outn_c ib_c vocm_c p1 p1b p2 p2b ota2
Xlc outp_c outn_c vocm_c xc.cmfb xc.vbn servo_on outload

* loop gain, phase 2 (L2) and phase 1 (L1) loading. Each summing node returns to 0.3 V for DC through
* a large inductor. The control section moves Cf2 out to the bench copies below, so that the loop can
* be broken between Cf2 and the summing node.
Xb2 vdd ib_2 vocm_2 biasload
Xl2 vdd 0 x2p x2n outp_2 outn_2 ib_2 vocm_2 low high high low ota2
Xo2 outp_2 outn_2 vocm_2 xl2.cmfb xl2.vbn servo_on outload
Xs2p x2p vcm high low vdd sumnet
Xs2n x2n vcm high low vdd sumnet
L2p x2p vcm {lbig}
L2n x2n vcm {lbig}
Xf2p outn_2 y2p sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 $ Cf2
Xf2n outp_2 y2n sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 $ Cf2
Vt2p x2p y2p dc 0 ac 0.5
Vt2n x2n y2n dc 0 ac 0.5 180
It2p 0 x2p dc 0 ac 0
It2n 0 x2n dc 0 ac 0 180

Xb1 vdd ib_1 vocm_1 biasload
Xl1 vdd 0 x1p x1n outp_1 outn_1 ib_1 vocm_1 high low low high ota2
Xo1 outp_1 outn_1 vocm_1 xl1.cmfb xl1.vbn servo_on outload
Xs1p x1p vcm low high vdd sumnet
Xs1n x1n vcm low high vdd sumnet
L1p x1p vcm {lbig}
L1n x1n vcm {lbig}
Xf1p outn_1 y1p sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 $ Cf2
Xf1n outp_1 y1n sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 $ Cf2
Vt1p x1p y1p dc 0 ac 0.5
Vt1n x1n y1n dc 0 ac 0.5 180
It1p 0 x1p dc 0 ac 0
It1n 0 x1n dc 0 ac 0 180

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* output common mode of the operating point
save outp_a outn_a vocm_a
op
let op_cm_error_mv = 1000 * abs((v(outp_a) + v(outn_a))/2 - v(vocm_a))
echo "op_cm_error_mv = $&op_cm_error_mv"

* gain, least over +-0.4 V differential output
dc vid -4m 4m 0.1m
let vod = v(outp_a) - v(outn_a)
let slope = abs(deriv(vod))
let inside = abs(vod) le 0.4
let masked = slope * inside + 1e9 * (1 - inside)
let gain_db = db(vecmin(masked))
echo "gain_db = $&gain_db"

* common mode after a 50 mV input step: clocked, and frozen in either phase
save outp_a outn_a outp_b outn_b outp_c outn_c vocm_c
tran 0.5n 4.882813u
let cmclk = (v(outp_c) + v(outn_c))/2
let cmp2 = (v(outp_a) + v(outn_a))/2
let cmp1 = (v(outp_b) + v(outn_b))/2
meas tran tmp_cm_end find cmclk at=4.877813u
meas tran tmp_vocm_end find v(vocm_c) at=4.877813u
let cm_error_mv = 1000 * abs(tmp_cm_end - tmp_vocm_end)
echo "cm_error_mv = $&cm_error_mv"
wrdata ota2_cm.txt cmclk cmp1 cmp2

* loop gain by voltage and current injection at the break
alterparam lbig=1e20
reset
alter @c.xl2.xcfp.c1[capacitance]=1e-21
alter @c.xl2.xcfn.c1[capacitance]=1e-21
alter @c.xl1.xcfp.c1[capacitance]=1e-21
alter @c.xl1.xcfn.c1[capacitance]=1e-21
save x2p x2n y2p y2n x1p x1n y1p y1n vt2p#branch vt2n#branch vt1p#branch vt1n#branch
ac dec 40 1k 10g
let tv2 = -(v(y2p) - v(y2n))/(v(x2p) - v(x2n))
let tv1 = -(v(y1p) - v(y1n))/(v(x1p) - v(x1n))
alter @vt2p[acmag]=0
alter @vt2n[acmag]=0
alter @vt1p[acmag]=0
alter @vt1n[acmag]=0
alter @it2p[acmag]=0.5
alter @it2n[acmag]=0.5
alter @it1p[acmag]=0.5
alter @it1n[acmag]=0.5
ac dec 40 1k 10g
let iy2 = i(vt2p) - i(vt2n)
let iy1 = i(vt1p) - i(vt1n)
let ti2 = -iy2/(1 - iy2)
let ti1 = -iy1/(1 - iy1)
let a2 = (ac1.tv2 + 1)/(1 - ti2)
let a1 = (ac1.tv1 + 1)/(1 - ti1)
let loop2 = (ac1.tv2 - a2)/(1 + a2)
let loop1 = (ac1.tv1 - a1)/(1 + a1)
let mag2 = db(loop2)
let mag1 = db(loop1)
let phase2 = 180/pi * cph(loop2)
let phase1 = 180/pi * cph(loop1)
meas ac tmp_fc2 when mag2=0 fall=last
meas ac tmp_fc1 when mag1=0 fall=last
meas ac tmp_ph2 find phase2 when mag2=0 fall=last
meas ac tmp_ph1 find phase1 when mag1=0 fall=last
let pm_phase2_deg = 180 + tmp_ph2
let pm_phase1_deg = 180 + tmp_ph1
let pm_deg = min(pm_phase1_deg, pm_phase2_deg)
echo "pm_phase1_deg = $&pm_phase1_deg"
echo "pm_phase2_deg = $&pm_phase2_deg"
echo "pm_deg = $&pm_deg"
.endc

.end
