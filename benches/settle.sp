* khogro settle flag against counter ripple
.include $ROOT/spice/khogro_core.sp

Vdd VDD 0 {vdd}

* ring reset, then one 1 ns window through the input path
Vrst rst_source 0 pwl(0 {vdd} 2n {vdd} 2.04n 0)
Vstart start_source 0 pwl(0 0 4n 0 4.04n {vdd})
Vstop stop_source 0 pwl(0 0 5n 0 5.04n {vdd})
Vlow low_source 0 0
Xrst_buffer ring_rst rst_source VDD 0 sg13g2_buf_2
Xstart_buffer start start_source VDD 0 sg13g2_buf_2
Xstop_buffer stop stop_source VDD 0 sg13g2_buf_2
Xlow_buffer low low_source VDD 0 sg13g2_buf_2

* gate pulse driving the ring
Xpulse start stop low low low low ring_rst en en_b done tog VDD 0 pulse_gen
Xosc en en_b ring_rst p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 s VDD 0 osc
Xread_s s sb en en_b en VDD VDD 0 rdbuf
Xload_sb nc_sb sb VDD 0 sg13g2_inv_1
Xload_done nc_done done VDD 0 sg13g2_inv_1
Xload_tog nc_tog tog VDD 0 sg13g2_inv_1

* counter at 0xff, carried to 0x00 by one clock edge
Vclock clock_source 0 pwl(0 0 3n 0 3.03n {vdd})
Xclock_buffer clock clock_source VDD 0 sg13g2_buf_4
Xcount clock q0 q1 q2 q3 q4 q5 q6 q7 VDD 0 cnt8
Xread_q7 q7 cnt7 en en_b en VDD VDD 0 rdbuf
Xload_q7 nc_q7 cnt7 VDD 0 sg13g2_inv_1
.ic v(q0)={vdd} v(xcount.qn0)=0 v(xcount.x0.n1)={vdd} v(xcount.x0.n2)={vdd}
.ic v(q1)={vdd} v(xcount.qn1)=0 v(xcount.x1.n1)={vdd} v(xcount.x1.n2)={vdd}
.ic v(q2)={vdd} v(xcount.qn2)=0 v(xcount.x2.n1)={vdd} v(xcount.x2.n2)={vdd}
.ic v(q3)={vdd} v(xcount.qn3)=0 v(xcount.x3.n1)={vdd} v(xcount.x3.n2)={vdd}
.ic v(q4)={vdd} v(xcount.qn4)=0 v(xcount.x4.n1)={vdd} v(xcount.x4.n2)={vdd}
.ic v(q5)={vdd} v(xcount.qn5)=0 v(xcount.x5.n1)={vdd} v(xcount.x5.n2)={vdd}
.ic v(q6)={vdd} v(xcount.qn6)=0 v(xcount.x6.n1)={vdd} v(xcount.x6.n2)={vdd}
.ic v(q7)={vdd} v(xcount.qn7)=0 v(xcount.x7.n1)={vdd} v(xcount.x7.n2)={vdd}
* Set the first stage's clock buffer too, or from zero volts its output rises at once and clocks stage 0
.ic v(xcount.s_bar)={vdd} v(xcount.clock0)=0

.control
set num_threads=1
save v(VDD) v(en) v(done) v(clock) v(q7)
* Start from zero volts, because the operating point of the held ring and latches fails to converge when cold
tran 1p 12n 0 5p uic
let half = v(VDD)[0] / 2
let low = 0.1 * v(VDD)[0]

* Measure the counter's whole carry and the settle flag's delay
meas tran clock_at when v(clock)=$&half rise=1
meas tran carried_at when v(q7)=$&low fall=1 td=$&clock_at
meas tran closed_at when v(en)=$&half fall=1
meas tran settled_at when v(done)=$&half rise=1 td=4n
let ripple = (carried_at - clock_at) * 1e9
let settle = (settled_at - closed_at) * 1e9
let margin = settle - ripple
echo ripple_ns = $&ripple
echo settle_ns = $&settle
echo margin_ns = $&margin
.endc
.end
