* ota2 for the model: static transfer out to the clip, frozen in phase 2
.include $ROOT/ip/tgate.spice

.param lbig=1e6
.include $ROOT/tb/ota2_fixture.inc

Vdd vdd 0 {vdd}
Vservo servo_on 0 1
Vhigh high 0 {vdd}
Vlow low 0 0

* inputs at 0.3 V through the source impedance, differential sweep
Vid vid 0 0
Einp sinp 0 vol='0.3 + v(vid)/2'
Einn sinn 0 vol='0.3 - v(vid)/2'
Rip sinp inp 1k
Rin sinn inn 1k
Vcm scm 0 0.3
Rcm scm vcm 1k

Xba vdd ib vocm biasload
Xa vdd 0 inp inn outp outn ib vocm low high high low ota2
Xla outp outn vocm xa.cmfb xa.vbn servo_on outload

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp outn
dc vid -30m 30m 0.1m
let level = v(outp) - v(outn)
wrdata model_ota2.txt level
let tmp_high = vecmax(level)
let tmp_low = vecmin(level)
echo "ota2_high_v = $&tmp_high"
echo "ota2_low_v = $&tmp_low"
.endc
.end
