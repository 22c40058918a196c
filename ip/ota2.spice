* ota2: folded cascode with switched-capacitor CMFB
.include tgate.spice
.include tgate_lvt.spice
.subckt ota2 vdd vss inp inn outp outn ibias vocm p1 p1b p2 p2b

* bias
Xpdio ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=2.32 pd=20.6 ps=20.6 $ 10 uA reference diode, about 0.6 V below vdd
Xpbn vbn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=2.32 pd=20.6 ps=20.6 $ 1:1 copy, 10 uA into the vbn diode
Xnbn vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reference for the sinks, same L as them
Xpbc vbnc ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ half copy, 5 uA for the NMOS cascode gate
Xnbc1 vbnc vbnc nbc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ cascode L, low W/L for extra gate drive
Xnbc2 nbc vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ puts the folding nodes near 0.3 V
Xnbp vbpc vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half of Xnbn, 5 uA for the PMOS cascode gate
Xpbp1 vbpc vbpc pbp vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ cascode L, low W/L for extra gate drive
Xpbp2 pbp vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ keeps the PMOS sources about 0.3 V from vdd

* input pair
Xptail tail ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=4 ad=9.28 as=9.28 pd=82.3 ps=82.3 $ four times the diode, 40 uA
Xpinp foldn inp tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=2 ad=2.9 as=2.9 pd=24.6 ps=24.6 $ near weak inversion for gm at 20 uA; small input capacitance
Xpinn foldp inn tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=2 ad=2.9 as=2.9 pd=24.6 ps=24.6 $ same as Xpinp

* folding sinks
Xnsfp foldp vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fixed half, 20 uA
Xnscp foldp cmfb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ CMFB half, 20 uA with cmfb at vbn
Xnsfn foldn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as Xnsfp
Xnscn foldn cmfb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as Xnscp

* cascodes and sources
Xncp outp vbnc foldp vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 20 uA, short for a fast folding node
Xncn outn vbnc foldn vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as Xncp
Xpcp outp vbpc topp vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 20 uA, low overdrive for output headroom
Xpcn outn vbpc topn vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ same as Xpcp
Xptp topp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=2 ad=4.64 as=4.64 pd=36.6 ps=36.6 $ twice the diode, 20 uA
Xptn topn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=2 ad=4.64 as=4.64 pd=36.6 ps=36.6 $ same as Xptp

* feedback capacitors
Xcfp outp inn sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 $ Cf2 = 0.5 pF
Xcfn outn inp sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 $ Cf2 = 0.5 pF

* switched-capacitor CMFB
Xccp outp cmfb sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5 $ 60 fF, about the sink gate load
Xccn outn cmfb sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5 $ same as Xccp
Xcsp cmtp cmbp sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9 $ 30 fF, each cycle moves a third of the error
Xcsn cmtn cmbn sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9 $ same as Xcsp
Xsrtp cmtp vocm p1 p1b vdd vss tgate_lvt wn=1 wp=2 $ LVT for the mid-rail level at 1.62 V; small for little injection into 30 fF
Xsrtn cmtn vocm p1 p1b vdd vss tgate_lvt wn=1 wp=2 $ same as Xsrtp
Xsrbp cmbp vbn p1 p1b vdd vss tgate wn=1 wp=1 $ vbn sits low enough for the NMOS half; small for little injection
Xsrbn cmbn vbn p1 p1b vdd vss tgate wn=1 wp=1 $ same as Xsrbp
Xsotp cmtp outp p2 p2b vdd vss tgate_lvt wn=1 wp=2 $ same as Xsrtp
Xsotn cmtn outn p2 p2b vdd vss tgate_lvt wn=1 wp=2 $ same as Xsrtp
Xsobp cmbp cmfb p2 p2b vdd vss tgate wn=1 wp=1 $ same as Xsrbp
Xsobn cmbn cmfb p2 p2b vdd vss tgate wn=1 wp=1 $ same as Xsrbp

* wire loads
Cwvbn vbn vss 5f
Cwvbnc vbnc vss 3f
Cwvbpc vbpc vss 3f
Cwnbc nbc vss 1f
Cwpbp pbp vss 1f
Cwtail tail vss 8f
Cwfoldp foldp vss 6f
Cwfoldn foldn vss 6f
Cwtopp topp vss 4f
Cwtopn topn vss 4f
Cwcmfb cmfb vss 5f
Cwcmtp cmtp vss 2f
Cwcmtn cmtn vss 2f
Cwcmbp cmbp vss 2f
Cwcmbn cmbn vss 2f
.ends ota2
