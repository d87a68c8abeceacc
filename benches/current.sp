* khogro supply current bench

.param period = 20n
.param interval = 1n
.param first_window = 20n

* Supply each block of the core on its own source, drivers and loads on another
* The core's wiring is copied from its subcircuit so that each block has its own supply. Keep the two equal.
Vpulse VPULSE 0 {vdd}
Vring VRING 0 {vdd}
Vcount VCOUNT 0 {vdd}
Vread VREAD 0 {vdd}
Vdd VDD 0 {vdd}

* reference clock at 50 MHz
Vref ref_source 0 pulse(0 {vdd} 10n 40p 40p {period / 2 - 40p} {period})
Xref_buffer ref_clk ref_source VDD 0 sg13g2_buf_2

* ring reset for the first 8 ns, calibration inputs held low
Vrst rst_source 0 pwl(0 {vdd} 8n {vdd} 8.04n 0)
Xrst_buffer ring_rst rst_source VDD 0 sg13g2_buf_2
Vcal cal_source 0 0
Xsel_buffer cal_sel cal_source VDD 0 sg13g2_buf_2
Xstart_d_buffer cal_start_d cal_source VDD 0 sg13g2_buf_2
Xstop_d_buffer cal_stop_d cal_source VDD 0 sg13g2_buf_2

* 1 ns intervals, one each reference period
Vstart start_source 0 pulse(0 {vdd} {first_window} 40p 40p 5n {period})
Vstop stop_source 0 pulse(0 {vdd} {first_window + interval} 40p 40p 5n {period})
Xstart_buffer start start_source VDD 0 sg13g2_buf_2
Xstop_buffer stop stop_source VDD 0 sg13g2_buf_2

* gate pulse
Xpulse start stop cal_start_d cal_stop_d cal_sel ref_clk ring_rst en en_b done tog VPULSE 0 pulse_gen

* ring and counter
Xosc en en_b ring_rst p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 s VRING 0 osc
Xcnt s q0 q1 q2 q3 q4 q5 q6 q7 VCOUNT 0 cnt8

* readout buffers
Xread_p0 p0 ph0 en en_b en VREAD VREAD 0 rdbuf
Xread_p1 p1 ph1 en en_b 0 en_b VREAD 0 rdbuf
Xread_p2 p2 ph2 en en_b en VREAD VREAD 0 rdbuf
Xread_p3 p3 ph3 en en_b 0 en_b VREAD 0 rdbuf
Xread_p4 p4 ph4 en en_b en VREAD VREAD 0 rdbuf
Xread_p5 p5 ph5 en en_b 0 en_b VREAD 0 rdbuf
Xread_p6 p6 ph6 en en_b en VREAD VREAD 0 rdbuf
Xread_p7 p7 ph7 en en_b 0 en_b VREAD 0 rdbuf
Xread_p8 p8 ph8 en en_b en VREAD VREAD 0 rdbuf
Xread_p9 p9 ph9 en en_b 0 en_b VREAD 0 rdbuf
Xread_p10 p10 ph10 en en_b en VREAD VREAD 0 rdbuf
Xread_p11 p11 ph11 en en_b 0 en_b VREAD 0 rdbuf
Xread_p12 p12 ph12 en en_b en VREAD VREAD 0 rdbuf
Xread_p13 p13 ph13 en en_b 0 en_b VREAD 0 rdbuf
Xread_p14 p14 ph14 en en_b en VREAD VREAD 0 rdbuf
Xread_q0 q0 cnt0 en en_b en VREAD VREAD 0 rdbuf
Xread_q1 q1 cnt1 en en_b en VREAD VREAD 0 rdbuf
Xread_q2 q2 cnt2 en en_b en VREAD VREAD 0 rdbuf
Xread_q3 q3 cnt3 en en_b en VREAD VREAD 0 rdbuf
Xread_q4 q4 cnt4 en en_b en VREAD VREAD 0 rdbuf
Xread_q5 q5 cnt5 en en_b en VREAD VREAD 0 rdbuf
Xread_q6 q6 cnt6 en en_b en VREAD VREAD 0 rdbuf
Xread_q7 q7 cnt7 en en_b en VREAD VREAD 0 rdbuf
Xread_s s sb en en_b en VREAD VREAD 0 rdbuf
Xread_done done done_out 0 VREAD 0 VREAD VREAD 0 rdbuf
Xread_tog tog tog_out 0 VREAD 0 VREAD VREAD 0 rdbuf

* readout loads, one kit cell input each
Xload_ph0 nc_ph0 ph0 VDD 0 sg13g2_inv_1
Xload_ph1 nc_ph1 ph1 VDD 0 sg13g2_inv_1
Xload_ph2 nc_ph2 ph2 VDD 0 sg13g2_inv_1
Xload_ph3 nc_ph3 ph3 VDD 0 sg13g2_inv_1
Xload_ph4 nc_ph4 ph4 VDD 0 sg13g2_inv_1
Xload_ph5 nc_ph5 ph5 VDD 0 sg13g2_inv_1
Xload_ph6 nc_ph6 ph6 VDD 0 sg13g2_inv_1
Xload_ph7 nc_ph7 ph7 VDD 0 sg13g2_inv_1
Xload_ph8 nc_ph8 ph8 VDD 0 sg13g2_inv_1
Xload_ph9 nc_ph9 ph9 VDD 0 sg13g2_inv_1
Xload_ph10 nc_ph10 ph10 VDD 0 sg13g2_inv_1
Xload_ph11 nc_ph11 ph11 VDD 0 sg13g2_inv_1
Xload_ph12 nc_ph12 ph12 VDD 0 sg13g2_inv_1
Xload_ph13 nc_ph13 ph13 VDD 0 sg13g2_inv_1
Xload_ph14 nc_ph14 ph14 VDD 0 sg13g2_inv_1
Xload_cnt0 nc_cnt0 cnt0 VDD 0 sg13g2_inv_1
Xload_cnt1 nc_cnt1 cnt1 VDD 0 sg13g2_inv_1
Xload_cnt2 nc_cnt2 cnt2 VDD 0 sg13g2_inv_1
Xload_cnt3 nc_cnt3 cnt3 VDD 0 sg13g2_inv_1
Xload_cnt4 nc_cnt4 cnt4 VDD 0 sg13g2_inv_1
Xload_cnt5 nc_cnt5 cnt5 VDD 0 sg13g2_inv_1
Xload_cnt6 nc_cnt6 cnt6 VDD 0 sg13g2_inv_1
Xload_cnt7 nc_cnt7 cnt7 VDD 0 sg13g2_inv_1
Xload_sb nc_sb sb VDD 0 sg13g2_inv_1
Xload_done nc_done done_out VDD 0 sg13g2_inv_1
Xload_tog nc_tog tog_out VDD 0 sg13g2_inv_1

.control
set num_threads=1
save i(Vpulse) i(Vring) i(Vcount) i(Vread)
* Start from zero volts, because the operating point of the held ring and latches fails to converge when cold
tran 1p 80n 0 5p uic

* Average over two whole reference periods after the first window
* Each period holds one start edge and one falling and one rising edge of ref_clk.
meas tran pulse_charge integ i(Vpulse) from=39n to=79n
meas tran ring_charge integ i(Vring) from=39n to=79n
meas tran count_charge integ i(Vcount) from=39n to=79n
meas tran read_charge integ i(Vread) from=39n to=79n
let pulse_gen_ua = -pulse_charge / 40e-9 * 1e6
let osc_ua = -ring_charge / 40e-9 * 1e6
let cnt8_ua = -count_charge / 40e-9 * 1e6
let rdbuf_ua = -read_charge / 40e-9 * 1e6
let idd = pulse_gen_ua + osc_ua + cnt8_ua + rdbuf_ua
echo pulse_gen_ua = $&pulse_gen_ua
echo osc_ua = $&osc_ua
echo cnt8_ua = $&cnt8_ua
echo rdbuf_ua = $&rdbuf_ua
echo idd_ua = $&idd
.endc
.end
