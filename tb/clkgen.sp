clkgen testbench: phases, selects and power with switch loads

.include $ROOT/ip/tgate.spice
.include $ROOT/ip/tgate_lvt.spice

.param period=162.76n vh={vdd/2}

* supplies
Vdd vdd 0 {vdd}
Vddc vddc 0 {vdd}
Vmid mid_src 0 {vdd/2}
Rmid mid_src mid 1k

* clock and decision from the pins, 1 kOhm and 1 ns edges
Vclk clk_src 0 pulse(0 {vdd} 20n 1n 1n {period/2-1n} {period})
Rclk clk_src clk 1k
Vq q_src 0 pulse(0 {vdd} {20n+period+8n} 1n 1n {period-1n} {2*period})
Rq q_src q 1k

Xdut vddc 0 clk q p1 p1b p1d p1db p2 p2b p2d p2db ps psb ck sp spb sn snb clkgen

* switch loads: first and second integrator, and the CMFB of both OTAs
Xl1_1 0 0 p1 p1b vdd 0 tgate
Xl1_2 0 0 p1 p1b vdd 0 tgate
Xl1_3 0 0 p1 p1b vdd 0 tgate
Xl1_4 0 0 p1 p1b vdd 0 tgate
Xl1_5 0 0 p1 p1b vdd 0 tgate wn=2 wp=2
Xl1_6 0 0 p1 p1b vdd 0 tgate wn=2 wp=2
Xl1_7 0 0 p1 p1b vdd 0 tgate wn=2 wp=2
Xl1_8 0 0 p1 p1b vdd 0 tgate wn=2 wp=2
Xl1_9 0 0 p1 p1b vdd 0 tgate wn=2 wp=2
Xl1_10 0 0 p1 p1b vdd 0 tgate wn=2 wp=2

Xl2_1 0 0 p2 p2b vdd 0 tgate
Xl2_2 0 0 p2 p2b vdd 0 tgate
Xl2_3 0 0 p2 p2b vdd 0 tgate
Xl2_4 0 0 p2 p2b vdd 0 tgate
Xl2_5 0 0 p2 p2b vdd 0 tgate wn=2 wp=2
Xl2_6 0 0 p2 p2b vdd 0 tgate wn=2 wp=2
Xl2_7 0 0 p2 p2b vdd 0 tgate wn=2 wp=2
Xl2_8 0 0 p2 p2b vdd 0 tgate wn=2 wp=2
Xl2_9 0 0 p2 p2b vdd 0 tgate wn=2 wp=2
Xl2_10 0 0 p2 p2b vdd 0 tgate wn=2 wp=2

Xl1d_1 0 0 p1d p1db vdd 0 tgate
Xl1d_2 0 0 p1d p1db vdd 0 tgate
Xl1d_3 0 0 p1d p1db vdd 0 tgate
Xl1d_4 0 0 p1d p1db vdd 0 tgate
Xl1d_5 0 0 p1d p1db vdd 0 tgate
Xl1d_6 0 0 p1d p1db vdd 0 tgate
Xl1d_7 mid mid p1d p1db vdd 0 tgate_lvt
Xl1d_8 mid mid p1d p1db vdd 0 tgate_lvt

Xl2d_1 0 0 p2d p2db vdd 0 tgate
Xl2d_2 0 0 p2d p2db vdd 0 tgate
Xl2d_3 0 0 p2d p2db vdd 0 tgate
Xl2d_4 0 0 p2d p2db vdd 0 tgate
Xl2d_5 0 0 p2d p2db vdd 0 tgate
Xl2d_6 0 0 p2d p2db vdd 0 tgate
Xl2d_7 mid mid p2d p2db vdd 0 tgate_lvt
Xl2d_8 mid mid p2d p2db vdd 0 tgate_lvt

Xls_1 0 0 ps psb vdd 0 tgate
Xls_2 mid mid ps psb vdd 0 tgate_lvt

Xlsp_1 0 0 sp spb vdd 0 tgate
Xlsp_2 0 0 sp spb vdd 0 tgate
Xlsp_3 0 0 sp spb vdd 0 tgate
Xlsp_4 0 0 sp spb vdd 0 tgate
Xlsn_1 0 0 sn snb vdd 0 tgate
Xlsn_2 0 0 sn snb vdd 0 tgate
Xlsn_3 0 0 sn snb vdd 0 tgate
Xlsn_4 0 0 sn snb vdd 0 tgate

* quantizer clock input
Cck ck 0 15f

.control
set num_threads=1
save p1 p1b p2 p2b p1d p1db p2d p2db ps psb sp spb sn snb ck vddc vddc#branch
tran 0.1n 700n

* cycles 1 to 3, after the start-up cycle
let t = 162.76e-9
meas tran tm_vdd avg v(vddc) from=10n to=20n
let vhalf = tm_vdd/2
let gapmin = 1
let lag1 = 1
let lag2 = 1
let rise2 = 1
let phase = 1
let k = 1
while k < 4
  let tc = 20e-9 + k*t
  let tfall = tc + t/2
  meas tran tm_p2f when v(p2)=vhalf fall=1 td=$&tc
  meas tran tm_p1r when v(p1)=vhalf rise=1 td=$&tc
  meas tran tm_p1f when v(p1)=vhalf fall=1 td=$&tfall
  meas tran tm_p2r when v(p2)=vhalf rise=1 td=$&tfall
  meas tran tm_p1df when v(p1d)=vhalf fall=1 td=$&tfall
  meas tran tm_p2df when v(p2d)=vhalf fall=1 td=$&tc
  meas tran tm_p2dr when v(p2d)=vhalf rise=1 td=$&tfall
  let tnext = tc + t
  meas tran tm_p2fn when v(p2)=vhalf fall=1 td=$&tnext
  let gapmin = min(gapmin, min(tm_p1r - tm_p2f, tm_p2r - tm_p1f))
  let lag1 = min(lag1, tm_p1df - tm_p1f)
  let lag2 = min(lag2, tm_p2df - tm_p2f)
  let rise2 = min(rise2, tm_p2dr - tm_p2r)
  let phase = min(phase, tm_p2fn - tm_p2r)
  let k = k + 1
end

* longest time both selects are on, one window a cycle
let both = (v(sp) gt vhalf) * (v(sn) gt vhalf)
let longest = 0
let k = 1
while k < 4
  let tc = 20e-9 + k*t
  let tnext = tc + t
  meas tran tm_both integ both from=$&tc to=$&tnext
  let longest = max(longest, tm_both)
  let k = k + 1
end

* slowest 10-90% edge of any switch line in cycle 1
let lo = 0.1*tm_vdd
let hi = 0.9*tm_vdd
let t0 = 20e-9 + t - 5e-9
let slowest = 0
foreach line p1 p1b p2 p2b p1d p1db p2d p2db ps psb sp spb
  meas tran tm_up trig v($line) val=$&lo rise=1 td=$&t0 targ v($line) val=$&hi rise=1 td=$&t0
  meas tran tm_down trig v($line) val=$&hi fall=1 td=$&t0 targ v($line) val=$&lo fall=1 td=$&t0
  let slowest = max(slowest, max(tm_up, tm_down))
end

let tp0 = 20e-9 + t
let tp1 = 20e-9 + 3*t
meas tran tm_iavg avg vddc#branch from=$&tp0 to=$&tp1

let gap_ns = gapmin*1e9
let p1d_lag_ns = lag1*1e9
let p2d_lag_ns = lag2*1e9
let p2d_rise_lag_ns = rise2*1e9
let sp_sn_overlap_ns = longest*1e9
let phase_ns = phase*1e9
let clk_power_uw = -tm_iavg*tm_vdd*1e6
echo "gap_ns = $&gap_ns"
echo "p1d_lag_ns = $&p1d_lag_ns"
echo "p2d_lag_ns = $&p2d_lag_ns"
echo "p2d_rise_lag_ns = $&p2d_rise_lag_ns"
echo "sp_sn_overlap_ns = $&sp_sn_overlap_ns"
echo "phase_ns = $&phase_ns"
let edge_ns = slowest*1e9
echo "edge_ns = $&edge_ns"
echo "clk_power_uw = $&clk_power_uw"
.endc
.end
