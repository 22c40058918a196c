* ota1 testbench: gain, loop gain in both phases and both chop states, common-mode feedback in transient

.include $ROOT/ip/tgate.spice
.include $ROOT/ip/tgate_lvt.spice

* The DC servo reaches the CMFB control node of the cell through this global name.
.global cmfb

.param period=162.76n

* supply, bias and common mode
Vdd vdd 0 {vdd}
Xbias vdd 0 ibias ib2 vocm bias
Vib2 vdd ib2 0
Vcm vcmpin 0 0.3
Rcm vcmpin vcm 1k
Ccm vcm 0 1n

* clocks, non-overlapping, each through 1 kOhm with 1 ns edges
Vc1 c1 0 pulse(0 1 0 1n 1n 76n {period})
Vc2 c2 0 pulse(0 1 80.4n 1n 1n 77.36n {period})
* Freeze windows: phase 2 up to 120 ns and from 3519 to 4006 ns, phase 1 from 4252 ns. Each
* begins and ends while its own phase is high, and Vsel holds phase 1 for the second loop run.
Vf2 f2 0 pwl(0 1 120n 1 121n 0 3517.96n 0 3518.96n 1 4006.24n 1 4007.24n 0)
Vf1 f1 0 pwl(0 0 4251.76n 0 4252.76n 1)
Vsel sel 0 dc 0
Bp1 p1s 0 V = vdd * max(min(v(c1), 1 - v(f2)), max(v(f1), v(sel)))
Bp2 p2s 0 V = vdd * min(max(v(c2), v(f2)), min(1 - v(f1), 1 - v(sel)))
Bp1b p1bs 0 V = vdd - v(p1s)
Bp2b p2bs 0 V = vdd - v(p2s)
Rp1 p1s p1 1k
Rp1b p1bs p1b 1k
Rp2 p2s p2 1k
Rp2b p2bs p2b 1k

* chop pins, static: Vchop at 0 gives the straight state (pc = pd = high), at 1 the crossed one
Vchop chop 0 dc 0
Bpc pcs 0 V = vdd * (1 - v(chop))
Bpcb pcbs 0 V = vdd * v(chop)
Rpc pcs pc 1k
Rpcb pcbs pcb 1k
Rpd pcs pd 1k
Rpdb pcbs pdb 1k

* device under test
* Cf1's top plates come out of the cell as sump and sumn, so they join the summing nodes on the far
* side of the injection sources and the loop runs see Cf1 in the loop.
Xdut vdd 0 inp inn outp outn ibias vocm p1 p1b p2 p2b pc pcb pd pdb sum_p sum_n ota1

* Cs1, shared by input and DAC, with its top-plate switches; bottom plates at vcm
XCsp cap_p vcm sky130_fd_pr__cap_mim_m3_1 w=29.58 l=29.58
XCsn cap_n vcm sky130_fd_pr__cap_mim_m3_1 w=29.58 l=29.58
Xtvp cap_p vcm p1 p1b vdd 0 tgate
Xtvn cap_n vcm p1 p1b vdd 0 tgate
Xtsp cap_p sum_p p2 p2b vdd 0 tgate
Xtsn cap_n sum_n p2 p2b vdd 0 tgate

* DC return of the summing nodes
Lrp sum_p vcm 1e9
Lrn sum_n vcm 1e9

* Loop-gain injection between each summing node and the OTA input, voltage in series (Binp, Binn) and
* current into the junction (Izp, Izn), with Vbp and Vap reading the currents toward the summing node
* and toward the gate. The summing node is not a low impedance in phase 1, so voltage injection alone
* would overstate the margin. Vdiff also gives the differential input for the gain readings.
Vdiff dif 0 dc 0 ac 1
Vbp jp sum_p dc 0
Vbn jn sum_n dc 0
Izp 0 jp dc 0 ac 0
Izn 0 jn dc 0 ac 0 180
Vap jp gp dc 0
Van jn gn dc 0
Binp inp gp V = 0.5 * (v(dif) + v(offn))
Binn inn gn V = -0.5 * (v(dif) + v(offn))

* Differential servo: at DC it holds the output at the level of Vtarget, and its pole near 1e-10 Hz
* leaves the loop open at 1 Hz and above. The clamp keeps the operating point off a false solution
* with both outputs at the rail.
Vtarget target 0 dc 0
Berr err 0 V = v(outp) - v(outn) - v(target)
Rerr err errslow 1
Cerr errslow 0 1e9
Bnull offn 0 V = max(-30m, min(30m, -30 * v(errslow)))

* second-integrator sampling load
Xtop outp cs2_p p1 p1b vdd 0 tgate_lvt
Xton outn cs2_n p1 p1b vdd 0 tgate_lvt
XCs2p cs2_p vcm sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
XCs2n cs2_n vcm sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18

* Common-mode servo for the fixtures: proportional at DC, its pole near 1e-10 Hz, released
* at 2 ns in the transient so that the switched-capacitor CMFB alone holds the common mode.
* It also holds cmfb at the 1 Hz reading, so the common-mode loop is open there and the gain
* near the ends of the swing reads high.
Bcmerr cmerr 0 V = (v(outp) + v(outn))/2 - v(vocm)
Rint cmerr cmslow 1
Cint cmslow 0 1e9
Bserv serv 0 V = max(0, min(vdd, 0.7 + 30 * v(cmslow)))
Vhold hold 0 dc 1 pwl(0 1 1n 1 2n 0)
Bhold cmfb 0 I = v(hold) * (v(cmfb) - v(serv))

* Common-mode kicks. The first lands on the CMFB control node in phase 1 and shifts the charge
* that the switched capacitors must restore, so the step is seen cycle by cycle. The others,
* 100 fC into each output with the clocks frozen, exercise the continuous loop of each phase.
Ikc 0 cmfb pwl(0 0 986.56n 0 987.56n 2u 992.56n 2u 993.56n 0)
Ikp 0 outp pwl(0 0 3540n 0 3541n 20u 3546n 20u 3547n 0 4280n 0 4281n 20u 4286n 20u 4287n 0)
Ikn 0 outn pwl(0 0 3540n 0 3541n 20u 3546n 20u 3547n 0 4280n 0 4281n 20u 4286n 20u 4287n 0)

.control
set num_threads=1
save outp outn vocm inp inn sum_p sum_n offn dif vbp#branch vbn#branch vap#branch van#branch
let op_cm_error_mv = 0
let gain_db = 1e3
let gain_wide_db = 1e3
let least_gain = 1e12
let least_wide = 1e12
let pm_phase1_deg = 1e3
let pm_phase2_deg = 1e3

* Each chop state in turn: operating point, gain against differential output, loop gain in phase 2
* and phase 1.
foreach crossed 0 1
  alter vchop dc = $crossed
  if $crossed = 1
    set state = crossed
    set curve = ota1_gain_crossed.txt
  else
    set state = straight
    set curve = ota1_gain_straight.txt
  end
  alter vsel dc = 0
  alter vtarget dc = 0

  op
  let tmp_cm = 1000 * abs((v(outp) + v(outn))/2 - v(vocm))
  echo "op_cm_error_mv_$state = $&tmp_cm"
  if tmp_cm gt op_cm_error_mv
    let op_cm_error_mv = tmp_cm
  end

  * Gain read at 1 Hz at output levels 0.1 V apart and at the ends, each level reached from its
  * neighbour. The gain falls smoothly toward the ends, where the least value lies. The
  * summing nodes' returns are made small meanwhile, so that Cf1 does not close the loop at 1 Hz.
  alter lrp = 1e-6
  alter lrn = 1e-6
  echo "vod gain" > $curve
  let least_gain = 1e12
  let least_wide = 1e12
  foreach level 0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.85 0 -0.1 -0.2 -0.3 -0.4 -0.5 -0.6 -0.7 -0.8 -0.85
    alter vtarget dc = $level
    ac lin 1 1 1
    let tmp_level = abs(v(outp) - v(outn))
    echo "$level $&tmp_level" >> $curve
    if tmp_level lt least_wide
      let least_wide = tmp_level
    end
    if abs($level) le 0.4
      if tmp_level lt least_gain
        let least_gain = tmp_level
      end
    end
  end
  alter vtarget dc = 0
  alter lrp = 1e9
  alter lrn = 1e9
  let tmp_gain = db(least_gain)
  let tmp_wide = db(least_wide)
  echo "gain_db_$state = $&tmp_gain"
  echo "gain_wide_db_$state = $&tmp_wide"
  if tmp_gain lt gain_db
    let gain_db = tmp_gain
  end
  if tmp_wide lt gain_wide_db
    let gain_wide_db = tmp_wide
  end

  * Loop gain in phase 2, then phase 1, by double injection at the OTA inputs:
  *   T = (Tv Ti - 1) / (Tv + Ti + 2), Tv = -v(sum)/v(in) with Vdiff, Ti = i(Vb)/i(Va) with Izp and Izn.
  foreach phase 2 1
    if $phase = 1
      alter vsel dc = 1
    end
    ac dec 40 1k 10g
    let tv = -(v(sum_p) - v(sum_n)) / (v(inp) - v(inn))
    set voltage_plot = $curplot
    alter @vdiff[acmag] = 0
    alter @izp[acmag] = 1
    alter @izn[acmag] = 1
    ac dec 40 1k 10g
    alter @vdiff[acmag] = 1
    alter @izp[acmag] = 0
    alter @izn[acmag] = 0
    let ti = (i(vbp) - i(vbn)) / (i(vap) - i(van))
    let tvi = {$voltage_plot}.tv
    let loop = (tvi * ti - 1) / (tvi + ti + 2)
    let loopdb = db(loop)
    let loopph = 180 / pi * cph(loop)
    meas ac tmp_fc when loopdb=0 fall=last
    meas ac tmp_ph find loopph at=tmp_fc
    let tmp_pm = 180 + tmp_ph
    let tmp_mhz = tmp_fc / 1e6
    echo "pm_phase{$phase}_deg_$state = $&tmp_pm"
    echo "fc_phase{$phase}_mhz_$state = $&tmp_mhz"
    if $phase = 1
      if tmp_pm lt pm_phase1_deg
        let pm_phase1_deg = tmp_pm
      end
    else
      if tmp_pm lt pm_phase2_deg
        let pm_phase2_deg = tmp_pm
      end
    end
  end
end

echo "op_cm_error_mv = $&op_cm_error_mv"
echo "gain_db = $&gain_db"
echo "gain_wide_db = $&gain_wide_db"
echo "pm_phase1_deg = $&pm_phase1_deg"
echo "pm_phase2_deg = $&pm_phase2_deg"
let pm_deg = pm_phase1_deg
if pm_phase2_deg lt pm_deg
  let pm_deg = pm_phase2_deg
end
echo "pm_deg = $&pm_deg"

* clocked common-mode feedback, straight chop state
alter vchop dc = 0
alter vsel dc = 0
tran 0.5n 4750n
let cm = (v(outp) + v(outn)) / 2
meas tran tmp_cm_end find cm at=3330.2n
meas tran tmp_vocm_end find v(vocm) at=3330.2n
let cm_error_mv = 1000 * abs(tmp_cm_end - tmp_vocm_end)
echo "cm_error_mv = $&cm_error_mv"

* Each window holds its last value afterwards, so the ring count after its kick ends with it.
meas tran tmp_cm_frozen2 find cm at=4000n
let clocked = cm * (time le 3330.2n) + tmp_cm_end * (time gt 3330.2n)
let frozen2 = cm * (time le 4000n) + tmp_cm_frozen2 * (time gt 4000n)
let frozen1 = cm
set wr_singlescale
set wr_vecnames
wrdata ota1_cm.txt clocked frozen2 frozen1
.endc
.end
