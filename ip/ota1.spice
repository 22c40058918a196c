* ota1: gain-boosted folded cascode with switched-capacitor CMFB
.include tgate.spice
.include tgate_lvt.spice
.subckt ota1 vdd vss inp inn outp outn ibias vocm p1 p1b p2 p2b

* bias mirrors
Xpdio ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=2.32 pd=20.6 ps=20.6 $ takes the 10 uA from the bias block; W/L 16 keeps the mirrored PMOS Vdsat near 0.15 V
Xpbn vbn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=2.32 pd=20.6 ps=20.6 $ copy of Xpdio, 10 uA into the NMOS reference
Xnbn vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.5 ad=1.02 as=1.02 pd=7.58 ps=7.58 $ 3.5/0.5 puts vbn where the sinks carry what the PMOS side gives at tt, so the CMFB settles near its reference

* input pair
Xptail tail ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=320 l=1 nf=16 ad=46.4 as=46.4 pd=380 ps=380 $ 20 x Xpdio, 200 uA tail, Vsd above 0.25 V at ss_1v62_m40
Xpinp foldn inp tail tail sky130_fd_pr__pfet_01v8_lvt w=70 l=0.7 nf=7 ad=10.15 as=10.15 pd=84 ps=84 $ W/L 100 in weak inversion, about 1 mS at 100 uA; 98 um2 for the pair, for flicker noise
Xpinn foldp inn tail tail sky130_fd_pr__pfet_01v8_lvt w=70 l=0.7 nf=7 ad=10.15 as=10.15 pd=84 ps=84 $ same as Xpinp

* folding sinks
Xnsfp foldp vbn vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=3 ad=4.35 as=4.35 pd=36 ps=36 $ fixed half of the 200 uA sink; Vdsat about 0.11 V, under the 0.27 V folding node
Xnscp foldp cmfb vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=3 ad=4.35 as=4.35 pd=36 ps=36 $ CMFB half of the sink, same size so that cmfb sits at vbn
Xnsfn foldn vbn vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=3 ad=4.35 as=4.35 pd=36 ps=36 $ same as Xnsfp
Xnscn foldn cmfb vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=3 ad=4.35 as=4.35 pd=36 ps=36 $ same as Xnscp

* cascodes
Xncp outp nboost_p foldp vss sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=5 ad=7.25 as=7.25 pd=62 ps=62 $ W/L 100 at 100 uA, Vdsat about 0.09 V for the 0.38 V output low
Xncn outn nboost_n foldn vss sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=5 ad=7.25 as=7.25 pd=62 ps=62 $ same as Xncp
Xpcp outp pboost_p topp vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=5.8 pd=48 ps=48 $ LVT W/L 80 at 100 uA, Vdsat about 0.19 V at tt
Xpcn outn pboost_n topn vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=5.8 pd=48 ps=48 $ same as Xpcp
Xptp topp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=1 nf=8 ad=23.2 as=23.2 pd=190 ps=190 $ 10 x Xpdio, 100 uA per cascode branch, half the tail
Xptn topn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=1 nf=8 ad=23.2 as=23.2 pd=190 ps=190 $ same as Xptp

* FAn boost amplifiers (NMOS cascode gates)
Xplsnp lsnp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=2.32 pd=20.6 ps=20.6 $ 10 uA follower bias keeps the shifter pole far above the boost loop crossover; 2.5 uA rang
Xpfsnp vss foldp lsnp lsnp sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=8 ad=11.6 as=11.6 pd=96 ps=96 $ LVT follower in its own well lifts the folding node about 0.4 V; W scaled with its current to keep that shift
Xpldnp nboost_p ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=2.32 pd=20.6 ps=20.6 $ 10 uA amplifier load, L 1 for output resistance
Xnanp nboost_p lsnp vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ W/L 10 at 10 uA sets the folding node near 0.27 V at tt; L 1 for boost gain
Xplsnn lsnn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=2.32 pd=20.6 ps=20.6 $ same as Xplsnp
Xpfsnn vss foldn lsnn lsnn sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=8 ad=11.6 as=11.6 pd=96 ps=96 $ same as Xpfsnp
Xpldnn nboost_n ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=2.32 pd=20.6 ps=20.6 $ same as Xpldnp
Xnann nboost_n lsnn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same as Xnanp

* FAp boost amplifiers (PMOS cascode gates)
Xnlspp lspp vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ about 8 uA follower bias from vbn; 2 uA left a slow shifter pole and the PMOS cascode gates rang
Xnfspp vdd topp lspp vss sky130_fd_pr__nfet_01v8 w=4 l=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long follower drops the cascode source about 0.8 V to the amplifier gate; W scaled with its current
Xnldpp pboost_p vbn vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=1 ad=1.02 as=1.02 pd=7.58 ps=7.58 $ about 10 uA amplifier load from vbn, L 1 for output resistance
Xpapp pboost_p lspp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ standard PMOS, its Vsg less the follower Vgs leaves about 0.3 V across Xptp at tt
Xnlspn lspn vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as Xnlspp
Xnfspn vdd topn lspn vss sky130_fd_pr__nfet_01v8 w=4 l=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as Xnfspp
Xnldpn pboost_n vbn vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=1 ad=1.02 as=1.02 pd=7.58 ps=7.58 $ same as Xnldpp
Xpapn pboost_n lspn vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same as Xpapp

* feedback capacitors
Xcfp outp inn sky130_fd_pr__cap_mim_m3_1 w=38.73 l=38.73 $ Cf1, 3 pF
Xcfn outn inp sky130_fd_pr__cap_mim_m3_1 w=38.73 l=38.73 $ Cf1, 3 pF

* switched-capacitor CMFB
* Refreshed on p1 to vocm - vbn and shared with the sense pair on p2, so the output common mode
* settles at vocm plus the offset of cmfb from vbn.
Xccp outp cmfb sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ 0.1 pF sense capacitor
Xccn outn cmfb sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ 0.1 pF sense capacitor
Xcmg cmfb vss sky130_fd_pr__cap_mim_m3_1 w=17.32 l=17.32 $ 0.6 pF lowers the CM loop gain at high frequency; without it the phase-1 CM loop rang at ss_1v62_m40
Xcsp cmtp cmbp sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ 0.1 pF refresh capacitor, equal to the sense one
Xcsn cmtn cmbn sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ same as Xcsp
Xsrtp cmtp vocm p1 p1b vdd vss tgate_lvt wn=1 wp=2 $ small switches for 0.1 pF; LVT on the output side, which sits mid-rail at 1.62 V
Xsrtn cmtn vocm p1 p1b vdd vss tgate_lvt wn=1 wp=2 $ same as Xsrtp
Xsrbp cmbp vbn p1 p1b vdd vss tgate wn=1 wp=1 $ small switch for 0.1 pF near 0.7 V
Xsrbn cmbn vbn p1 p1b vdd vss tgate wn=1 wp=1 $ same as Xsrbp
Xsotp cmtp outp p2 p2b vdd vss tgate_lvt wn=1 wp=2 $ same as Xsrtp
Xsotn cmtn outn p2 p2b vdd vss tgate_lvt wn=1 wp=2 $ same as Xsrtp
Xsobp cmbp cmfb p2 p2b vdd vss tgate wn=1 wp=1 $ same as Xsrbp
Xsobn cmbn cmfb p2 p2b vdd vss tgate wn=1 wp=1 $ same as Xsrbp

* wire loads until drawn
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
