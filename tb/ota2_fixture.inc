* ota2 fixtures: bias with the ota1 diode, and the quantizer load with a DC common-mode servo

* bias cell with the ota1 diode on ib1
.subckt biasload vdd ib2 vocm
Xbias vdd 0 ib1 ib2 vocm bias
Xload ib1 ib1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=2 ad=5.22 as=5.22 pd=36.87 ps=36.87 $ ota1 bias diode
.ends biasload

* quantizer input gates and the common-mode servo, whose inductor closes it at DC only
.subckt outload outp outn vocm cmfb vbn servo_on
Xqp outp 0 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16 $ 20 fF, StrongARM input gate
Xqn outn 0 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16 $ 20 fF
Eservo servo 0 vol='v(vbn) + 100*((v(outp)+v(outn))/2 - v(vocm))'
Sservo servo held servo_on 0 servoswitch on
Lservo held cmfb {lbig}
.model servoswitch sw vt=0.5 vh=0 ron=1 roff=1e15
.ends outload
