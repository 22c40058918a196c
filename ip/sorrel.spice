* sorrel-loop modulator top level
.subckt sorrel vdd vss vinp vinn vrefp vrefn vcm clk dout

Xbias vdd vss ib1 ib2 vocm bias
Xclk vdd vss clk q p1 p1b p1d p1db p2 p2b p2d p2db ps psb pc pcb pd pdb ck sp spb sn snb clkgen

Xint1 vdd vss vinp vinn vrefp vrefn vcm ib1 vocm p1 p1b p1d p1db p2 p2b ps psb sp spb sn snb pc pcb pd pdb
+ y1p y1n stage1
Xint2 vdd vss y1p y1n vrefp vrefn vcm ib2 vocm p1 p1b p1d p1db p2 p2b sp spb sn snb y2p y2n stage2
Xquant vdd vss y2p y2n ck q qb quant

* output buffer, so that the pin load stays off the latch
Xbufa qbuf q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
Xbufb qbuf q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice n for mobility
Xoutn dout qbuf vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ 3x, drives the pin
Xoutp dout qbuf vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62 $ 3x p

* wire loads of the top-level nets
Cwy1p y1p vss 10f
Cwy1n y1n vss 10f
Cwy2p y2p vss 10f
Cwy2n y2n vss 10f
Cwq q vss 5f
Cwqbuf qbuf vss 2f
Cwvocm vocm vss 20f
Cwib1 ib1 vss 10f
Cwib2 ib2 vss 10f
.ends sorrel
