* CMOS transmission gate, standard devices
.subckt tgate a b on onb vdd vss wn=12 wp=12
XN a on b vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ 12 um gives 265 ohm at 0.6 V, ss_1v62_m40, so 1.5 pF settles to 0.1% in 3 ns; minimum L for low injection
XP a onb b vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ matches the NMOS charge so injection partly cancels; carries the upper half at the fast corners
.ends tgate
