* ota1: gain-boosted folded cascode with switched-capacitor CMFB
.include tgate.spice
.include tgate_lvt.spice
.subckt ota1 vdd vss inp inn outp outn ibias vocm p1 p1b p2 p2b

* bias
Xpdio ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=2.32 pd=20.6 ps=20.6
Xpbn vbn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=2.32 pd=20.6 ps=20.6
Xnbn vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.5 ad=1.02 as=1.02 pd=7.58 ps=7.58

* input pair
Xptail tail ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=320 l=1 nf=16 ad=46.4 as=46.4 pd=380 ps=380
Xpinp foldn inp tail tail sky130_fd_pr__pfet_01v8_lvt w=50 l=1 nf=5 ad=7.25 as=7.25 pd=62 ps=62
Xpinn foldp inn tail tail sky130_fd_pr__pfet_01v8_lvt w=50 l=1 nf=5 ad=7.25 as=7.25 pd=62 ps=62

* folding sinks
Xnsfp foldp vbn vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=3 ad=4.35 as=4.35 pd=36 ps=36
Xnscp foldp cmfb vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=3 ad=4.35 as=4.35 pd=36 ps=36
Xnsfn foldn vbn vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=3 ad=4.35 as=4.35 pd=36 ps=36
Xnscn foldn cmfb vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=3 ad=4.35 as=4.35 pd=36 ps=36

* cascodes
Xncp outp nboost_p foldp vss sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=5 ad=7.25 as=7.25 pd=62 ps=62
Xncn outn nboost_n foldn vss sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=5 ad=7.25 as=7.25 pd=62 ps=62
Xpcp outp pboost_p topp vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=5.8 pd=48 ps=48
Xpcn outn pboost_n topn vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=5.8 pd=48 ps=48
Xptp topp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=1 nf=8 ad=23.2 as=23.2 pd=190 ps=190
Xptn topn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=1 nf=8 ad=23.2 as=23.2 pd=190 ps=190

* FAn boost, NMOS cascode gates
Xplsnp lsnp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpfsnp vss foldp lsnp lsnp sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xpldnp nboost_p ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=2.32 pd=20.6 ps=20.6
Xnanp nboost_p lsnp vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xplsnn lsnn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpfsnn vss foldn lsnn lsnn sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xpldnn nboost_n ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=2.32 pd=20.6 ps=20.6
Xnann nboost_n lsnn vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* FAp boost, PMOS cascode gates
Xnlspp lspp vbn vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.5 ad=0.22 as=0.22 pd=2.08 ps=2.08
Xnfspp vdd topp lspp vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnldpp pboost_p vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xpapp pboost_p lspp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xnlspn lspn vbn vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.5 ad=0.22 as=0.22 pd=2.08 ps=2.08
Xnfspn vdd topn lspn vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnldpn pboost_n vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xpapn pboost_n lspn vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* feedback capacitors
Xcfp outp inn sky130_fd_pr__cap_mim_m3_1 w=38.73 l=38.73
Xcfn outn inp sky130_fd_pr__cap_mim_m3_1 w=38.73 l=38.73

* switched-capacitor CMFB
Xccp outp cmfb sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xccn outn cmfb sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xcsp cmtp cmbp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xcsn cmtn cmbn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xsrtp cmtp vocm p1 p1b vdd vss tgate_lvt wn=1 wp=2
Xsrtn cmtn vocm p1 p1b vdd vss tgate_lvt wn=1 wp=2
Xsrbp cmbp vbn p1 p1b vdd vss tgate wn=1 wp=1
Xsrbn cmbn vbn p1 p1b vdd vss tgate wn=1 wp=1
Xsotp cmtp outp p2 p2b vdd vss tgate_lvt wn=1 wp=2
Xsotn cmtn outn p2 p2b vdd vss tgate_lvt wn=1 wp=2
Xsobp cmbp cmfb p2 p2b vdd vss tgate wn=1 wp=1
Xsobn cmbn cmfb p2 p2b vdd vss tgate wn=1 wp=1

* wire loads
Cwvbn vbn vss 10f
Cwtail tail vss 20f
Cwfoldp foldp vss 15f
Cwfoldn foldn vss 15f
Cwtopp topp vss 10f
Cwtopn topn vss 10f
Cwnboost_p nboost_p vss 5f
Cwnboost_n nboost_n vss 5f
Cwpboost_p pboost_p vss 5f
Cwpboost_n pboost_n vss 5f
Cwlsnp lsnp vss 2f
Cwlsnn lsnn vss 2f
Cwlspp lspp vss 2f
Cwlspn lspn vss 2f
Cwcmfb cmfb vss 10f
Cwcmtp cmtp vss 2f
Cwcmtn cmtn vss 2f
Cwcmbp cmbp vss 2f
Cwcmbn cmbn vss 2f
.ends ota1
