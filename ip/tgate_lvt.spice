* CMOS transmission gate, LVT devices for signals near mid-rail
.subckt tgate_lvt a b on onb vdd vss wn=4 wp=8
XN a on b vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ 2.6 kohm in parallel with the PMOS at 0.81 V, ss_1v62_m40, so 0.25 pF settles to 0.1% in 4.5 ns
XP a onb b vdd sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ twice the NMOS width for its lower mobility; 0.35 um is the LVT PMOS minimum
.ends tgate_lvt
