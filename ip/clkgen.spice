* sorrel-loop clock generator: non-overlapping phases, timed short, reference selects and chop phases
.subckt clkgen vdd vss clk q p1 p1b p1d p1db p2 p2b p2d p2db ps psb pc pcb pd pdb ck sp spb sn snb

* clock input
XMclk1n clk_n clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the pin sees only this gate
XMclk1p clk_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS for equal edges
XMclk2n clk_t clk_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMclk2p clk_t clk_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS for equal edges
Cwclk_n clk_n vss 2f
Cwclk_t clk_t vss 2f

* non-overlap latch
* Each phase starts only once the other's delayed phase has fallen at its pin, so p2 and ps never close
* while p1d is still on, whatever the p1d load, and p1 never overlaps p2d.
XMnor1na set1 clk_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMnor1nb set1 p2d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, senses the p2d pin
XMnor1pa nor1_stack clk_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series pair, three times the NMOS
XMnor1pb set1 p2d nor1_stack vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series pair
XMnor2na set2 clk_t vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMnor2nb set2 p1d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, senses the p1d pin
XMnor2pa nor2_stack clk_t vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series pair, three times the NMOS
XMnor2pb set2 p1d nor2_stack vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series pair
Cwset1 set1 vss 3f
Cwset2 set2 vss 4f
Cwnor1_stack nor1_stack vss 1f
Cwnor2_stack nor2_stack vss 1f

* phase 1 delay chain
* Rising edges go through the long devices and falling edges through the short ones,
* so p1d rises about 5 ns after p1 but falls only 2.5 ns after it.
XMdelay1_1n chain1_1 set1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 1.8 sets the rising-edge delay
XMdelay1_1p chain1_1 set1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ L 1.0 sets the falling-edge delay and the gap
Cwchain1_1 chain1_1 vss 2f
XMdelay1_2n chain1_2 chain1_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 1.0, falling-edge delay
XMdelay1_2p chain1_2 chain1_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 1.8, rising-edge delay
Cwchain1_2 chain1_2 vss 2f
XMdelay1_3n chain1_3 chain1_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 1.8 sets the rising-edge delay
XMdelay1_3p chain1_3 chain1_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ L 1.0 sets the falling-edge delay and the gap
Cwchain1_3 chain1_3 vss 2f
XMdelay1_4n late1 chain1_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 1.0, falling-edge delay
XMdelay1_4p late1 chain1_3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 1.8, rising-edge delay
Cwlate1 late1 vss 2f

* short timer
* The short's length is set by Rtimer and Ctimer, a high-resistance poly resistor and a MIM capacitor like
* ota1's bias resistor and loads, so it follows ota1's settling time constant over the corners rather than
* the MOS speed. The timer node charges from vdd through Rtimer and is compared at about vdd/2 by an
* inverter, so the supply drops out. Each micron of Rtimer's length adds about 0.075 ns to the short at tt.
XMstartn start_n set2 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ drives the two timer switches
XMstartp start_n set2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ twice the NMOS for equal edges
XMchargep charge start_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 1 kOhm on, 1% of Rtimer
XRtimer charge timer vss sky130_fd_pr__res_high_po w=0.69 l=207 $ about 98 kOhm, 16 ns of short at tt
XCtimer timer vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ about 210 fF
XMresetn timer start_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pulls the timer below the threshold within 0.4 ns at the slow corners
XMsense1n timed_n timer vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum L and Wp/Wn 2.6 keep the threshold within 0.03 vdd of vdd/2 at every corner
XMsense1p timed_n timer vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ sets the threshold with the NMOS; twice the minimum for a quick decision
XMsnapp timer timed_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, a tenth of resetn; pulls the timer to vdd once tripped, ending the slow crossing
XMsense2n timed timed_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the comparator's only load
XMsense2p timed timed_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS for equal edges
XMsense3n hold_n timed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum L, the timer's own edge stays fast
XMsense3p hold_n timed vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 1.8 delays the end of p2d, so p2d falls after p2
XMsense4n hold hold_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 1.8 delays the end of p2d
XMsense4p hold hold_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum L, the timer's own edge stays fast
XMsense5n done_n hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMsense5p done_n hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS for equal edges
Cwstart_n start_n vss 2f
Cwcharge charge vss 2f
Cwtimer timer vss 3f
Cwtimed_n timed_n vss 1f
Cwtimed timed vss 1f
Cwhold_n hold_n vss 1f
Cwhold hold vss 1f
Cwdone_n done_n vss 2f

* delayed phase 2
* late2 rises only once ps is below the NOR's threshold, so the short is open before a select closes.
XMlate2na late2 done_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMlate2nb late2 ps vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMlate2pa late2_stack done_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.5 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series pair, L 0.5 holds p2d back from the short's end
XMlate2pb late2 ps late2_stack vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.5 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series pair
Cwlate2 late2 vss 2f
Cwlate2_stack late2_stack vss 1f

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
XMdrive2tn p2 drive2_c vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ about eleven switch gates, edges under 1 ns at ss_1v62_m40
XMdrive2tp p2 drive2_c vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ twice the NMOS for equal edges
XMdrive2fn p2b drive2_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ about eleven switch gates, PMOS halves
XMdrive2fp p2b drive2_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ twice the NMOS for equal edges
Cwdrive2_a drive2_a vss 2f
Cwdrive2_b drive2_b vss 3f
Cwdrive2_c drive2_c vss 3f

* short drive
* ps rises with p2 and falls when the timer trips.
XMpsdrivena psdrive_a set2 psdrive_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, twice the minimum
XMpsdrivenb psdrive_stack done_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair
XMpsdrivepa psdrive_a set2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel, one PMOS pulls up alone
XMpsdrivepb psdrive_a done_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel
XMpsdrivebn psdrive_b psdrive_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ taper step
XMpsdrivebp psdrive_b psdrive_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS for equal edges
XMpsdrivecn psdrive_c psdrive_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ taper step
XMpsdrivecp psdrive_c psdrive_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS for equal edges
XMpsdrivetn ps psdrive_c vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one switch gate, edges under 1 ns at ss_1v62_m40
XMpsdrivetp ps psdrive_c vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the NMOS for equal edges
XMpsdrivefn psb psdrive_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one switch gate, PMOS half
XMpsdrivefp psb psdrive_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the NMOS for equal edges
Cwpsdrive_a psdrive_a vss 2f
Cwpsdrive_b psdrive_b vss 3f
Cwpsdrive_c psdrive_c vss 3f
Cwpsdrive_stack psdrive_stack vss 1f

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
XMdrive1dtn p1d drive1d_c vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ six switch gates, edges under 1 ns at ss_1v62_m40
XMdrive1dtp p1d drive1d_c vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ twice the NMOS for equal edges
XMdrive1dfn p1db drive1d_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ six switch gates, PMOS halves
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
XMdrive2dtn p2d drive2d_c vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ kept at the p1d size, edges under 1 ns at ss_1v62_m40
XMdrive2dtp p2d drive2d_c vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ twice the NMOS for equal edges
XMdrive2dfn p2db drive2d_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ kept at the p1d size, PMOS halves
XMdrive2dfp p2db drive2d_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ twice the NMOS for equal edges
Cwdrive2d_a drive2d_a vss 2f
Cwdrive2d_b drive2d_b vss 4f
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

* chop divider
* A master-slave toggle clocked by the p2 pin itself, so the chop state changes only after p2 has fallen.
* All-zero is a stable state of both latches, so the divider starts from a supply ramp without a reset.
XMdivclkan divclk_n p2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, senses the p2 pin
XMdivclkap divclk_n p2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS for equal edges
XMdivclkbn divclk_t divclk_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMdivclkbp divclk_t divclk_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS for equal edges
XMmastern master divclk_t chop_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, transparent while p2 is high
XMmasterp master divclk_n chop_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMmasterinvn master_n master vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMmasterinvp master_n master vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS for equal edges
XMmasterfbn master_fb master_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds the master
XMmasterfbp master_fb master_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS
XMmasterholdn master divclk_n master_fb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, closes the master loop while p2 is low
XMmasterholdp master divclk_t master_fb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMslaven slave divclk_n master_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, transparent while p2 is low
XMslavep slave divclk_t master_n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMslaveinvn slave_n slave vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMslaveinvp slave_n slave vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS for equal edges
XMslavefbn slave_fb slave_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds the slave
XMslavefbp slave_fb slave_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS
XMslaveholdn slave divclk_t slave_fb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, closes the slave loop while p2 is high
XMslaveholdp slave divclk_n slave_fb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMchopan chop slave vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeps the gate loads off the latch
XMchopap chop slave vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS for equal edges
XMchopbn chop_b slave_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMchopbp chop_b slave_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS for equal edges
Cwdivclk_n divclk_n vss 2f
Cwdivclk_t divclk_t vss 3f
Cwmaster master vss 1f
Cwmaster_n master_n vss 2f
Cwmaster_fb master_fb vss 1f
Cwslave slave vss 2f
Cwslave_n slave_n vss 2f
Cwslave_fb slave_fb vss 1f
Cwchop chop vss 3f
Cwchop_b chop_b vss 4f

* gate chopper phases
* Each NOR waits for the other phase to fall, so pc and pcb are never high together.
XMpcnora pc_a chop_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMpcnorb pc_a pcb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, senses the pcb pin
XMpcnorpa pc_stack chop_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series pair, three times the NMOS
XMpcnorpb pc_a pcb pc_stack vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series pair
XMpcbufn pc_b pc_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMpcbufp pc_b pc_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS for equal edges
XMpcdriven pc pc_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ four gates of W 2 um, about 30 fF
XMpcdrivep pc pc_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the NMOS for equal edges
XMpcbnora pcb_a chop vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMpcbnorb pcb_a pc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, senses the pc pin
XMpcbnorpa pcb_stack chop vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series pair, three times the NMOS
XMpcbnorpb pcb_a pc pcb_stack vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series pair
XMpcbbufn pcb_b pcb_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMpcbbufp pcb_b pcb_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS for equal edges
XMpcbdriven pcb pcb_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ four gates of W 2 um, about 30 fF
XMpcbdrivep pcb pcb_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the NMOS for equal edges
Cwpc_a pc_a vss 1f
Cwpc_b pc_b vss 2f
Cwpc_stack pc_stack vss 1f
Cwpcb_a pcb_a vss 1f
Cwpcb_b pcb_b vss 2f
Cwpcb_stack pcb_stack vss 1f

* demodulator phases
* Each NAND waits for the other phase to rise, so pd and pdb are both high for a moment at each toggle.
* The pins are sensed through two slow inverters that set the overlap.
XMpdsensean pd_sense pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 0.7, with the next stage most of the overlap
XMpdsenseap pd_sense pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.7 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS for equal edges
XMpdsensebn pd_late pd_sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 0.7
XMpdsensebp pd_late pd_sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.7 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS for equal edges
XMpdbsensean pdb_sense pdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 0.7, as for pd
XMpdbsenseap pdb_sense pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.7 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS for equal edges
XMpdbsensebn pdb_late pdb_sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 0.7
XMpdbsensebp pdb_late pdb_sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.7 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS for equal edges
XMpdnanda pd_a chop_b pd_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, twice the minimum
XMpdnandb pd_stack pdb_late vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair
XMpdnandpa pd_a chop_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel, one PMOS pulls up alone
XMpdnandpb pd_a pdb_late vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel
XMpdbufn pd_b pd_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a third of the output stage
XMpdbufp pd_b pd_a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS for equal edges
XMpddriven pd pd_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ four gates of W 20 um, about 150 fF, edges near 0.5 ns at ss_1v62_m40
XMpddrivep pd pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ twice the NMOS for equal edges
XMpdbnanda pdb_a chop pdb_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, twice the minimum
XMpdbnandb pdb_stack pd_late vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair
XMpdbnandpa pdb_a chop vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel, one PMOS pulls up alone
XMpdbnandpb pdb_a pd_late vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel
XMpdbbufn pdb_b pdb_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a third of the output stage
XMpdbbufp pdb_b pdb_a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS for equal edges
XMpdbdriven pdb pdb_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ four gates of W 20 um, about 150 fF, edges near 0.5 ns at ss_1v62_m40
XMpdbdrivep pdb pdb_b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ twice the NMOS for equal edges
Cwpd_a pd_a vss 1f
Cwpd_b pd_b vss 3f
Cwpd_stack pd_stack vss 1f
Cwpdb_a pdb_a vss 1f
Cwpdb_b pdb_b vss 3f
Cwpdb_stack pdb_stack vss 1f
Cwpd_sense pd_sense vss 1f
Cwpd_late pd_late vss 1f
Cwpdb_sense pdb_sense vss 1f
Cwpdb_late pdb_late vss 1f
.ends clkgen
