* khogro supply current bench
.include $ROOT/spice/khogro_core.sp

.param period = 20n
.param interval = 1n
.param first_window = 20n

* core on its own supply, drivers and loads on another
Vcore VCORE 0 {vdd}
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

* analog core
Xcore start stop cal_start_d cal_stop_d cal_sel ref_clk ring_rst
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14
+ cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 cnt7 sb done tog VCORE 0 khogro_core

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
Xload_done nc_done done VDD 0 sg13g2_inv_1
Xload_tog nc_tog tog VDD 0 sg13g2_inv_1

.control
set num_threads=1
save i(Vcore)
* Start from zero volts, because the operating point of the held ring and latches fails to converge when cold
tran 1p 120n 0 5p uic

* average over four whole reference periods after the first two windows
meas tran charge integ i(Vcore) from=40n to=120n
let idd = -charge / 80e-9 * 1e6
echo idd_ua = $&idd
.endc
.end
