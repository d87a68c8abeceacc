* Counter restart bench
.include $ROOT/spice/khogro_core.sp

.param hold = 25n
.param window = 20n
.param park = 20n
.param gap = 5n
.param settle = 6n
.param start1 = {hold}
.param stop1 = {start1 + window}
.param park_start = {stop1 + settle}
.param park_end = {park_start + park}
.param start2 = {park_end + gap}
.param stop2 = {start2 + window}
.param finish = {stop2 + settle}
.csparam half = {vdd / 2}
.csparam read0_at = {hold - 1n}
.csparam start1_at = {start1}
.csparam read1_at = {park_start - 0.5n}
.csparam start2_at = {start2}
.csparam read2_at = {finish - 0.5n}
.csparam finish_at = {finish}

Vdd VDD 0 {vdd}

* Hold the ring reset from the start, then set the ring again between the windows as a park does
Vrst rst_source 0 pwl(0 {vdd} {hold - 5n} {vdd} {hold - 5n + 50p} 0
+ {park_start} 0 {park_start + 50p} {vdd} {park_end} {vdd} {park_end + 50p} 0)
Xrst_buffer ring_rst rst_source VDD 0 sg13g2_buf_2

* Open two 20 ns windows, one after the held reset and one after the park
Vstart start_source 0 pwl(0 0 {start1} 0 {start1 + 50p} {vdd} {start1 + 5n} {vdd} {start1 + 5n + 50p} 0
+ {start2} 0 {start2 + 50p} {vdd} {start2 + 5n} {vdd} {start2 + 5n + 50p} 0)
Xstart_buffer start start_source VDD 0 sg13g2_buf_2
Vstop stop_source 0 pwl(0 0 {stop1} 0 {stop1 + 50p} {vdd} {stop1 + 4n} {vdd} {stop1 + 4n + 50p} 0
+ {stop2} 0 {stop2 + 50p} {vdd} {stop2 + 4n} {vdd} {stop2 + 4n + 50p} 0)
Xstop_buffer stop stop_source VDD 0 sg13g2_buf_2

* Hold the calibration inputs and the reference clock low
Vlow low_source 0 0
Xlow_buffer low low_source VDD 0 sg13g2_buf_2

* analog core, input path selected
Xcore start stop low low low low ring_rst
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14
+ cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 cnt7 sb done tog VDD 0 khogro_core

* Start the counter at 255, with q0 high
* The operating point holds these nodes and then lets them go.
.include $ROOT/benches/core_count_full.inc

* readout loads, one kit cell input each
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

.control
set num_threads=1
save v(VDD) v(xcore.s) v(cnt0) v(cnt1) v(cnt2) v(cnt3) v(cnt4) v(cnt5) v(cnt6) v(cnt7)

* Start from the operating point with the ring reset held, as a chip does after a power-up with rst_n low
* From zero volts with uic the gated rails and the trigger started elsewhere, and the first pulse of s came out
* 11 ps wider at ss and 85 C, enough to hide the lost count.
* Let the truncation error set the steps, with chgtol at 1e-16 C and trtol 4, as in the convert bench
option reltol=1e-3 chgtol=1e-16 trtol=4 method=trap
tran 1p $&finish_at 0 200p

* Echo the counter's buffered bits before and after each window, bit 0 first
* The post script turns them into counts and refuses a bit between the rails.
let vsupply = v(VDD)[0]
echo restart_setup vdd $&vsupply
compose read_at values $&read0_at $&read1_at $&read2_at
let r = 0
while r < 3
  let t_read = read_at[r]
  meas tran bit0 find v(cnt0) at=$&t_read
  meas tran bit1 find v(cnt1) at=$&t_read
  meas tran bit2 find v(cnt2) at=$&t_read
  meas tran bit3 find v(cnt3) at=$&t_read
  meas tran bit4 find v(cnt4) at=$&t_read
  meas tran bit5 find v(cnt5) at=$&t_read
  meas tran bit6 find v(cnt6) at=$&t_read
  meas tran bit7 find v(cnt7) at=$&t_read
  echo restart_reading $&r $&bit0 $&bit1 $&bit2 $&bit3 $&bit4 $&bit5 $&bit6 $&bit7
  let r = r + 1
end

* Count the rising edges of s in each window from the saved vector
* A measure that finds no crossing keeps its old value, so the edges are counted from the vector itself.
let points = length(time)
let high = v(xcore.s) gt half
let rises = (high[1,points-1] - high[0,points-2]) gt 0.5
let edge_time = time[1,points-1]
compose window_from values $&start1_at $&start2_at
compose window_to values $&read1_at $&read2_at
let w = 0
while w < 2
  let from_time = window_from[w]
  let to_time = window_to[w]
  let inside = (edge_time gt from_time) * (edge_time lt to_time)
  let edges = floor(mean(rises * inside) * (points - 1) + 0.5)
  echo restart_rises $&w $&edges
  let w = w + 1
end
.endc
.end
