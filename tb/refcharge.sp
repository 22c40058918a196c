sorrel first integrator, charge from each reference per cycle at DC inputs of -0.3, 0 and +0.3 V
.include $ROOT/ip/tgate_lvt.spice
.include $ROOT/ip/stage1.spice

.param tclk={1/6.144e6}

* supply ramp and pins through their source impedances
Vdd vdd 0 PWL(0 0 0.5u {vdd})
Vrefp srefp 0 0.6
Vrefn srefn 0 0
Rrefp srefp vrefp 1k
Rrefn srefn vrefn 1k
Crefp vrefp 0 1n
Crefn vrefn 0 1n
Vsensep vrefp refp_pin 0
Vsensen vrefn refn_pin 0
Vcm scm 0 0.3
Rcm scm vcm 1k
Vclk sclk 0 PULSE(0 {vdd} {tclk/2} 1n 1n {tclk/2-1n} {tclk})
Rclk sclk clk 1k

* 48 cycles at 0 V, then 12 at -0.3 V and 12 at +0.3 V, each with decisions of the same density
.include $ROOT/tb/refcharge_stimulus.inc
Rinp sinp vinp 1k
Rinn sinn vinn 1k
Rq sq q 1k

Xbias vdd 0 ib1 ib2 vocm bias
Xclk vdd 0 clk q p1 p1b p1d p1db p2 p2b p2d p2db ps psb pc pcb pd pdb ck sp spb sn snb clkgen
Xint1 vdd 0 vinp vinn refp_pin refn_pin vcm ib1 vocm p1 p1b p1d p1db p2 p2b ps psb sp spb sn snb pc pcb pd pdb
+ y1p y1n stage1

* second-integrator sampling load
Xtop y1p cs2_p p1 p1b vdd 0 tgate_lvt
Xton y1n cs2_n p1 p1b vdd 0 tgate_lvt
XCs2p cs2_p vcm sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCs2n cs2_n vcm sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

.ic v(vrefp)=0.6 v(vrefn)=0

.control
set num_threads=1
save i(vsensep) i(vsensen) v(y1p) v(y1n)
tran 0.2n $&stop uic

* charge over the last eight cycles at each input, from the middle of phase 1
meas tran tmp_qp_m03 integ i(vsensep) from=$&window_m03_start to=$&window_m03_end
meas tran tmp_qp_0 integ i(vsensep) from=$&window_0_start to=$&window_0_end
meas tran tmp_qp_p03 integ i(vsensep) from=$&window_p03_start to=$&window_p03_end
meas tran tmp_qn_m03 integ i(vsensen) from=$&window_m03_start to=$&window_m03_end
meas tran tmp_qn_0 integ i(vsensen) from=$&window_0_start to=$&window_0_end
meas tran tmp_qn_p03 integ i(vsensen) from=$&window_p03_start to=$&window_p03_end
let qrefp_m03_pc = 1e12 * tmp_qp_m03 / window_cycles
echo "qrefp_m03_pc = $&qrefp_m03_pc"
let qrefp_0_pc = 1e12 * tmp_qp_0 / window_cycles
echo "qrefp_0_pc = $&qrefp_0_pc"
let qrefp_p03_pc = 1e12 * tmp_qp_p03 / window_cycles
echo "qrefp_p03_pc = $&qrefp_p03_pc"
let qrefn_m03_pc = -1e12 * tmp_qn_m03 / window_cycles
echo "qrefn_m03_pc = $&qrefn_m03_pc"
let qrefn_0_pc = -1e12 * tmp_qn_0 / window_cycles
echo "qrefn_0_pc = $&qrefn_0_pc"
let qrefn_p03_pc = -1e12 * tmp_qn_p03 / window_cycles
echo "qrefn_p03_pc = $&qrefn_p03_pc"
let qp = vector(3)
let qn = vector(3)
let qp[0] = qrefp_m03_pc
let qp[1] = qrefp_0_pc
let qp[2] = qrefp_p03_pc
let qn[0] = qrefn_m03_pc
let qn[1] = qrefn_0_pc
let qn[2] = qrefn_p03_pc
let spreadp = 100 * (vecmax(qp) - vecmin(qp)) / mean(qp)
let spreadn = 100 * (vecmax(qn) - vecmin(qn)) / mean(qn)
let ref_charge_spread_pct = spreadp
if spreadn gt spreadp
  let ref_charge_spread_pct = spreadn
end
echo "ref_charge_spread_pct = $&ref_charge_spread_pct"
.endc
.end
