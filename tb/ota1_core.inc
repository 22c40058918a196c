* ota1 alone, frozen in phase 2, with DC servos for the output level and common mode

* supply, bias and common mode
Vdd vdd 0 {vdd}
Xbias vdd 0 ibias ib2 vocm bias
Vib2 vdd ib2 0

* phase 2 held, chop pins static: Vchop at 0 gives the straight state, at 1 the crossed one
Vp1 p1 0 0
Vp1b p1b 0 {vdd}
Vp2 p2 0 {vdd}
Vp2b p2b 0 0
Vchop chop 0 dc 0
Bpc pc 0 V = vdd * (1 - v(chop))
Bpcb pcb 0 V = vdd * v(chop)
Bpd pd 0 V = vdd * (1 - v(chop))
Bpdb pdb 0 V = vdd * v(chop)

Xdut vdd 0 inp inn outp outn ibias vocm p1 p1b p2 p2b pc pcb pd pdb sum_p sum_n ota1

* summing nodes held at vocm, open loop at DC
Lrp sum_p vcm 1e9
Lrn sum_n vcm 1e9
Rcm vocm vcm 1k

* Differential servo: it sets the output to the level of Vtarget at DC, and its pole near 1e-10 Hz
* leaves the loop open at 1 Hz, where the gain is read. Both servos are clamped, since the operating
* point otherwise finds a false solution with the outputs at the rail.
Vtarget target 0 dc 0
Vdiff dif 0 dc 0 ac 1
Binp inp vcm V = 0.5 * (v(dif) + v(offn))
Binn inn vcm V = -0.5 * (v(dif) + v(offn))
Berr err 0 V = v(outp) - v(outn) - v(target)
Rerr err errslow 1
Cerr errslow 0 1e9
Bnull offn 0 V = max(-30m, min(30m, -30 * v(errslow)))

* Common-mode servo on the CMFB node in place of the clocked loop, which needs the clocks.
* Its pole is near 1e-10 Hz, so it holds the DC point. It also holds cmfb at the 1 Hz reading,
* so the common-mode loop is open there and the gain near the ends of the swing reads high.
.global cmfb
Bcmerr cmerr 0 V = (v(outp) + v(outn))/2 - v(vocm)
Rint cmerr cmslow 1
Cint cmslow 0 1e9
Bserv serv 0 V = max(0, min(vdd, 0.7 + 30 * v(cmslow)))
Bhold cmfb 0 I = v(cmfb) - v(serv)
