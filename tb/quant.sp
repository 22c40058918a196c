quant testbench: decision time and sign at 1 mV and at full swing

.param period=162.76n

* supplies
Vdd vdd 0 {vdd}
Vddq vddq 0 {vdd}

* comparator clock, high in phase 1 as from clkgen
Vck ck_src 0 pulse(0 {vdd} 20n 1n 1n {period/2-1n} {period})
Rck ck_src ck 1k

* differential input, changed while the latch is reset
* Signs alternate every cycle so q toggles on each decision. Cycles 2 and 5 are full swing,
* and each is followed by 1 mV of the opposite sign to show any memory of the last decision.
.param small=0.5m large=150m
Vip inp_src 0 pwl(0 {vdd/2+small}
+ {20n+0.6*period} {vdd/2+small} {20n+0.6*period+1n} {vdd/2-small}
+ {20n+1.6*period} {vdd/2-small} {20n+1.6*period+1n} {vdd/2+large}
+ {20n+2.6*period} {vdd/2+large} {20n+2.6*period+1n} {vdd/2-small}
+ {20n+3.6*period} {vdd/2-small} {20n+3.6*period+1n} {vdd/2+small}
+ {20n+4.6*period} {vdd/2+small} {20n+4.6*period+1n} {vdd/2-large}
+ {20n+5.6*period} {vdd/2-large} {20n+5.6*period+1n} {vdd/2+small}
+ {20n+6.6*period} {vdd/2+small} {20n+6.6*period+1n} {vdd/2-small})
Vin inn_src 0 pwl(0 {vdd/2-small}
+ {20n+0.6*period} {vdd/2-small} {20n+0.6*period+1n} {vdd/2+small}
+ {20n+1.6*period} {vdd/2+small} {20n+1.6*period+1n} {vdd/2-large}
+ {20n+2.6*period} {vdd/2-large} {20n+2.6*period+1n} {vdd/2+small}
+ {20n+3.6*period} {vdd/2+small} {20n+3.6*period+1n} {vdd/2-small}
+ {20n+4.6*period} {vdd/2-small} {20n+4.6*period+1n} {vdd/2+large}
+ {20n+5.6*period} {vdd/2+large} {20n+5.6*period+1n} {vdd/2-small}
+ {20n+6.6*period} {vdd/2-small} {20n+6.6*period+1n} {vdd/2+small})
Rip inp_src inp 1k
Rin inn_src inn 1k

Xdut vddq 0 inp inn ck q qb quant

* select logic and dout on q, wiring on qb
Cq q 0 10f
Cqb qb 0 5f

.control
set num_threads=1
save inp inn ck q qb vddq vddq#branch
tran 0.05n 1.32u

let t = 162.76e-9
meas tran tm_vdd avg v(vddq) from=10n to=19n
let vhalf = tm_vdd/2

* expected q in cycles 0 to 7
let want = vector(8)
let want[0] = 1
let want[1] = 0
let want[2] = 1
let want[3] = 0
let want[4] = 1
let want[5] = 0
let want[6] = 1
let want[7] = 0

let worst = 0
let errors = 0
let k = 0
while k < 8
  let tstart = 20e-9 + k*t - 2e-9
  let tsample = 20e-9 + k*t + 40e-9
  meas tran tm_ck when v(ck)=vhalf rise=1 td=$&tstart
  meas tran tm_q when v(q)=vhalf cross=1 td=$&tstart
  meas tran tm_qb when v(qb)=vhalf cross=1 td=$&tstart
  meas tran tm_qnow find v(q) at=$&tsample
  if k > 0
    let worst = max(worst, max(tm_q, tm_qb) - tm_ck)
  end
  if (tm_qnow gt vhalf) ne want[k]
    let errors = errors + 1
  end
  let k = k + 1
end

let tp0 = 20e-9
let tp1 = 20e-9 + 8*t
meas tran tm_iavg avg vddq#branch from=$&tp0 to=$&tp1

let decision_ns = worst*1e9
let quant_errors = errors
let quant_power_uw = -tm_iavg*tm_vdd*1e6
echo "decision_ns = $&decision_ns"
echo "quant_errors = $&quant_errors"
echo "quant_power_uw = $&quant_power_uw"
.endc
.end
