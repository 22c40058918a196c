* Non-overlapping two-phase clock generator for sorrel-loop
.subckt clkgen vdd vss clk q p1 p1b p1d p1db p2 p2b p2d p2db ps psb ck sp spb sn snb

* clock input
XMclk1n clk_n clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the pin sees only this gate
XMclk1p clk_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS for equal edges
XMclk2n clk_t clk_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMclk2p clk_t clk_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS for equal edges
Cwclk_n clk_n vss 2f
Cwclk_t clk_t vss 2f

* non-overlap latch
* Each phase starts only after the delayed copy of the other has fallen, so p1 never overlaps p2d either.
XMnor1na set1 clk_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, psdrive one small gate
XMnor1nb set1 late2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMnor1pa nor1_stack clk_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series pair, three times the NMOS
XMnor1pb set1 late2 nor1_stack vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series pair
XMnor2na set2 clk_t vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, psdrive one small gate
XMnor2nb set2 late1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMnor2pa nor2_stack clk_t vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series pair, three times the NMOS
XMnor2pb set2 late1 nor2_stack vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series pair
Cwset1 set1 vss 2f
Cwset2 set2 vss 2f
Cwnor1_stack nor1_stack vss 1f
Cwnor2_stack nor2_stack vss 1f

* phase 1 delay chain
* Rising edges go through the long devices and falling edges through the short ones,
* so the delayed phase rises about 5 ns after its phase but falls only 2.5 ns after it.
XMdelay1_1n chain1_1 set1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 1.8 sets the rising-edge delay
XMdelay1_1p chain1_1 set1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.0 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ L 1.0 sets the falling-edge delay and the gap
Cwchain1_1 chain1_1 vss 2f
XMdelay1_2n chain1_2 chain1_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 1.0, falling-edge delay
XMdelay1_2p chain1_2 chain1_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 1.8, rising-edge delay
Cwchain1_2 chain1_2 vss 2f
XMdelay1_3n chain1_3 chain1_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 1.8 sets the rising-edge delay
XMdelay1_3p chain1_3 chain1_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.0 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ L 1.0 sets the falling-edge delay and the gap
Cwchain1_3 chain1_3 vss 2f
XMdelay1_4n late1 chain1_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 1.0, falling-edge delay
XMdelay1_4p late1 chain1_3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 1.8, rising-edge delay
Cwlate1 late1 vss 2f

* phase 2 delay chain
XMdelay2_1n chain2_1 set2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 1.8 sets the rising-edge delay
XMdelay2_1p chain2_1 set2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.0 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ L 1.0 sets the falling-edge delay and the gap
Cwchain2_1 chain2_1 vss 2f
XMdelay2_2n chain2_2 chain2_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 1.0, falling-edge delay
XMdelay2_2p chain2_2 chain2_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 1.8, rising-edge delay
Cwchain2_2 chain2_2 vss 2f
XMdelay2_3n chain2_3 chain2_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 1.8 sets the rising-edge delay
XMdelay2_3p chain2_3 chain2_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.0 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ L 1.0 sets the falling-edge delay and the gap
Cwchain2_3 chain2_3 vss 2f
XMdelay2_4n late2 chain2_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 1.0, falling-edge delay
XMdelay2_4p late2 chain2_3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 1.8, rising-edge delay
Cwlate2 late2 vss 2f

* phase drivers
* The complement is taken one stage earlier than the true phase, so the two cross within a stage delay.
XMdrive1an drive1_a set1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, first step of the taper
XMdrive1ap drive1_a set1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS for equal edges
XMdrive1bn drive1_b drive1_a vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ taper step
XMdrive1bp drive1_b drive1_a vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ twice the NMOS for equal edges
XMdrive1cn drive1_c drive1_b vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ taper step
XMdrive1cp drive1_c drive1_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ twice the NMOS for equal edges
XMdrive1tn p1 drive1_c vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ about ten switch gates, edges under 1 ns at ss_1v62_m40
XMdrive1tp p1 drive1_c vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ twice the NMOS for equal edges
XMdrive1fn p1b drive1_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ about ten switch gates, PMOS halves
XMdrive1fp p1b drive1_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ twice the NMOS for equal edges
Cwdrive1_a drive1_a vss 2f
Cwdrive1_b drive1_b vss 3f
Cwdrive1_c drive1_c vss 3f
XMdrive2an drive2_a set2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, first step of the taper
XMdrive2ap drive2_a set2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS for equal edges
XMdrive2bn drive2_b drive2_a vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ taper step
XMdrive2bp drive2_b drive2_a vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ twice the NMOS for equal edges
XMdrive2cn drive2_c drive2_b vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ taper step
XMdrive2cp drive2_c drive2_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ twice the NMOS for equal edges
XMdrive2tn p2 drive2_c vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ about ten switch gates, edges under 1 ns at ss_1v62_m40
XMdrive2tp p2 drive2_c vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ twice the NMOS for equal edges
XMdrive2fn p2b drive2_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ about ten switch gates, PMOS halves
XMdrive2fp p2b drive2_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ twice the NMOS for equal edges
Cwdrive2_a drive2_a vss 2f
Cwdrive2_b drive2_b vss 3f
Cwdrive2_c drive2_c vss 3f

* short drive
XMpsdrivean psdrive_a set2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, first step of the taper
XMpsdriveap psdrive_a set2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS for equal edges
XMpsdrivebn psdrive_b psdrive_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ taper step
XMpsdrivebp psdrive_b psdrive_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS for equal edges
XMpsdrivecn psdrive_c psdrive_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ taper step
XMpsdrivecp psdrive_c psdrive_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS for equal edges
XMpsdrivetn ps psdrive_c vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two switch gates, edges under 1 ns at ss_1v62_m40
XMpsdrivetp ps psdrive_c vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the NMOS for equal edges
XMpsdrivefn psb psdrive_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two switch gates, PMOS halves
XMpsdrivefp psb psdrive_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the NMOS for equal edges
Cwpsdrive_a psdrive_a vss 2f
Cwpsdrive_b psdrive_b vss 3f
Cwpsdrive_c psdrive_c vss 3f

* comparator clock
* ck follows p1d, not p1, so q changes only after the selects' p2d gate has fallen. Taken from p1 it
* rose while p2d was still high at ff_1v98_85, and sp and sn overlapped for 20 ps.
XMckan ck_n drive1d_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMckap ck_n drive1d_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS for equal edges
XMckbn ck ck_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ quantizer clock input, about 10 fF
XMckbp ck ck_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the NMOS for equal edges
Cwck_n ck_n vss 2f

* delayed phase drivers
XMdrive1dan drive1d_a late1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, first step of the taper
XMdrive1dap drive1d_a late1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS for equal edges
XMdrive1dbn drive1d_b drive1d_a vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ taper step
XMdrive1dbp drive1d_b drive1d_a vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ twice the NMOS for equal edges
XMdrive1dcn drive1d_c drive1d_b vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ taper step
XMdrive1dcp drive1d_c drive1d_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ twice the NMOS for equal edges
XMdrive1dtn p1d drive1d_c vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ about eight switch gates, edges under 1 ns at ss_1v62_m40
XMdrive1dtp p1d drive1d_c vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ twice the NMOS for equal edges
XMdrive1dfn p1db drive1d_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ about eight switch gates, PMOS halves
XMdrive1dfp p1db drive1d_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ twice the NMOS for equal edges
Cwdrive1d_a drive1d_a vss 2f
Cwdrive1d_b drive1d_b vss 3f
Cwdrive1d_c drive1d_c vss 3f
XMdrive2dan drive2d_a late2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, first step of the taper
XMdrive2dap drive2d_a late2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS for equal edges
XMdrive2dbn drive2d_b drive2d_a vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ taper step
XMdrive2dbp drive2d_b drive2d_a vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ twice the NMOS for equal edges
XMdrive2dcn drive2d_c drive2d_b vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ taper step
XMdrive2dcp drive2d_c drive2d_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ twice the NMOS for equal edges
XMdrive2dtn p2d drive2d_c vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ about eight switch gates, edges under 1 ns at ss_1v62_m40
XMdrive2dtp p2d drive2d_c vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ twice the NMOS for equal edges
XMdrive2dfn p2db drive2d_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ about eight switch gates, PMOS halves
XMdrive2dfp p2db drive2d_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ twice the NMOS for equal edges
Cwdrive2d_a drive2d_a vss 2f
Cwdrive2d_b drive2d_b vss 3f
Cwdrive2d_c drive2d_c vss 3f

* reference selects
* sn is gated by an inverse of q made here rather than by qb, so sp and sn are never high together.
XMqan q_n q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the pin sees only this gate
XMqap q_n q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS for equal edges
XMqbn q_t q_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMqbp q_t q_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS for equal edges
Cwq_n q_n vss 2f
Cwq_t q_t vss 2f
XMselectpna selectp_n q_t selectp_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, twice the minimum
XMselectpnb selectp_stack drive2d_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair
XMselectppa selectp_n q_t vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel, one PMOS pulls up alone
XMselectppb selectp_n drive2d_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel
XMselectnna selectn_n q_n selectn_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, twice the minimum
XMselectnnb selectn_stack drive2d_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair
XMselectnpa selectn_n q_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel, one PMOS pulls up alone
XMselectnpb selectn_n drive2d_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel
Cwselectp_n selectp_n vss 2f
Cwselectn_n selectn_n vss 2f
Cwselectp_stack selectp_stack vss 1f
Cwselectn_stack selectn_stack vss 1f
XMspdrivean spdrive_a selectp_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMspdriveap spdrive_a selectp_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS for equal edges
XMspdrivetn sp selectp_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ four switch gates, edges under 1 ns at ss_1v62_m40
XMspdrivetp sp selectp_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS for equal edges
XMspdrivefn spb spdrive_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ four switch gates, PMOS halves
XMspdrivefp spb spdrive_a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS for equal edges
Cwspdrive_a spdrive_a vss 2f
XMsndrivean sndrive_a selectn_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMsndriveap sndrive_a selectn_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS for equal edges
XMsndrivetn sn selectn_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ four switch gates, edges under 1 ns at ss_1v62_m40
XMsndrivetp sn selectn_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS for equal edges
XMsndrivefn snb sndrive_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ four switch gates, PMOS halves
XMsndrivefp snb sndrive_a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS for equal edges
Cwsndrive_a sndrive_a vss 2f
.ends clkgen
