* first integrator: sampling and DAC capacitors around ota1
.include tgate.spice
.subckt stage1 vdd vss vinp vinn vrefp vrefn vcm ibias vocm p1 p1b p1d p1db p2 p2b ps psb sp spb sn snb
+ outp outn

* input capacitors, bottom-plate sampled
XCsp topp botp sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 $ Cs1 1.5 pF: kT/C at 85 C
XCsn topn botn sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 $ Cs1 1.5 pF
Xsinp vinp botp p1d p1db vdd vss tgate
Xsinn vinn botn p1d p1db vdd vss tgate
Xshort botp botn ps psb vdd vss tgate

* DAC capacitors, reset to vcm in phase 1 so each reference gives a fixed charge
XCdp topp dacp sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 $ Cd1 = Cs1 for a gain of 0.5 on the feedback
XCdn topn dacn sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 $ Cd1
Xrstp dacp vcm p1d p1db vdd vss tgate
Xrstn dacn vcm p1d p1db vdd vss tgate
Xselpp dacp vrefp sp spb vdd vss tgate
Xselnn dacn vrefn sp spb vdd vss tgate
Xselpn dacp vrefn sn snb vdd vss tgate
Xselnp dacn vrefp sn snb vdd vss tgate

* top plates
Xtopvp topp vcm p1 p1b vdd vss tgate
Xtopvn topn vcm p1 p1b vdd vss tgate
Xtopsp topp sumn p2 p2b vdd vss tgate
Xtopsn topn sump p2 p2b vdd vss tgate

Xota vdd vss sump sumn outp outn ibias vocm p1 p1b p2 p2b ota1

* wire and bottom-plate loads until drawn
Cwbotp botp vss 25f
Cwbotn botn vss 25f
Cwdacp dacp vss 25f
Cwdacn dacn vss 25f
Cwtopp topp vss 10f
Cwtopn topn vss 10f
Cwsump sump vss 5f
Cwsumn sumn vss 5f
.ends stage1
