* Gate pulse generator settle flag, toggle, enable skew and window offset

* Switch sizes of one ring stage
.param w_footer=4.2u w_header=7.5u
* estimated wire load of each enable line along the ring
.param c_enable_wire=25f
.csparam half={vdd/2}

* Supply
Vdd VDD 0 {vdd}
Vpg VPG 0 {vdd}

* Drive inputs
Vclear clear_src 0 pwl(0 {vdd} 1n {vdd} 1.04n 0)
Vref ref_src 0 pulse(0 {vdd} 0.5n 40p 40p 9.96n 20n)
* Windows of 2, 1, 5, 0.2, 0.5 and 20 ns, each start 0.7 ns wide, so that no start falls near a stop
Vstart start_src 0 pwl(0 0 3n 0 3.04n {vdd} 3.7n {vdd} 3.74n 0
+ 23n 0 23.04n {vdd} 23.7n {vdd} 23.74n 0 43n 0 43.04n {vdd} 43.7n {vdd} 43.74n 0
+ 63n 0 63.04n {vdd} 63.7n {vdd} 63.74n 0 73n 0 73.04n {vdd} 73.7n {vdd} 73.74n 0
+ 83n 0 83.04n {vdd} 83.7n {vdd} 83.74n 0)
Vstop stop_src 0 pwl(0 0 5n 0 5.04n {vdd} 6n {vdd} 6.04n 0
+ 24n 0 24.04n {vdd} 25n {vdd} 25.04n 0 48n 0 48.04n {vdd} 49n {vdd} 49.04n 0
+ 63.2n 0 63.24n {vdd} 64.2n {vdd} 64.24n 0 73.5n 0 73.54n {vdd} 74.5n {vdd} 74.54n 0
+ 103n 0 103.04n {vdd} 104n {vdd} 104.04n 0)
Vcal_start cal_start_src 0 pwl(0 0 1n 0)
Vcal_stop cal_stop_src 0 pwl(0 0 1n 0)
Vcal_sel cal_sel_src 0 pwl(0 0 1n 0)
Xd1 clear clear_src VDD 0 sg13g2_buf_2
Xd2 ref_clk ref_src VDD 0 sg13g2_buf_2
Xd3 start start_src VDD 0 sg13g2_buf_2
Xd4 stop stop_src VDD 0 sg13g2_buf_2
Xd5 cal_start_d cal_start_src VDD 0 sg13g2_buf_2
Xd6 cal_stop_d cal_stop_src VDD 0 sg13g2_buf_2
Xd7 cal_sel cal_sel_src VDD 0 sg13g2_buf_2

* Device under test
Xdut start stop cal_start_d cal_stop_d cal_sel ref_clk clear en en_b done tog VPG 0 pulse_gen

* Load enables with the ring switch gates
XMfooter 0 en 0 0 sg13_lv_nmos w={w_footer} l=0.13u m=15
XMheader VDD en_b VDD VDD sg13_lv_pmos w={w_header} l=0.13u m=15
* estimated wire load
Cen en 0 {c_enable_wire}
* estimated wire load
Cen_b en_b 0 {c_enable_wire}

* Load flags
Xl1 done_load done VDD 0 sg13g2_inv_1
Xl2 tog_load tog VDD 0 sg13g2_inv_1

.control
set num_threads=1
save start stop en en_b done tog i(Vpg)
tran 1p 109n 0 5p

* Measure settle flag after each window
meas tran en_fall1 when v(en)=$&half fall=1 > /dev/null
meas tran en_fall2 when v(en)=$&half fall=2 > /dev/null
meas tran en_fall3 when v(en)=$&half fall=3 > /dev/null
meas tran done_rise1 when v(done)=$&half rise=1 td=5n > /dev/null
meas tran done_rise2 when v(done)=$&half rise=1 td=24.5n > /dev/null
meas tran done_rise3 when v(done)=$&half rise=1 td=48n > /dev/null
let done_delay1 = (done_rise1 - en_fall1) * 1e9
let done_delay2 = (done_rise2 - en_fall2) * 1e9
let done_delay3 = (done_rise3 - en_fall3) * 1e9
echo "done_delay_ns = $&done_delay1"
echo "done_delay_ns = $&done_delay2"
echo "done_delay_ns = $&done_delay3"

* Check toggle after clear and after each window
meas tran tog0 find v(tog) at=2.5n > /dev/null
meas tran tog1 find v(tog) at=22n > /dev/null
meas tran tog2 find v(tog) at=42n > /dev/null
meas tran tog3 find v(tog) at=61.5n > /dev/null
let high = 0.8 * $&half * 2
let low = 0.2 * $&half * 2
let tog_ok = (tog0 lt low) and (tog1 gt high) and (tog2 lt low) and (tog3 gt high)
echo "tog_ok = $&tog_ok"

* Measure skew between en and en_b at the far gates
meas tran en_rise1 when v(en)=$&half rise=1 > /dev/null
meas tran en_rise2 when v(en)=$&half rise=2 > /dev/null
meas tran en_rise3 when v(en)=$&half rise=3 > /dev/null
meas tran en_b_fall1 when v(en_b)=$&half fall=1 > /dev/null
meas tran en_b_fall2 when v(en_b)=$&half fall=2 > /dev/null
meas tran en_b_fall3 when v(en_b)=$&half fall=3 > /dev/null
meas tran en_b_rise1 when v(en_b)=$&half rise=1 > /dev/null
meas tran en_b_rise2 when v(en_b)=$&half rise=2 > /dev/null
meas tran en_b_rise3 when v(en_b)=$&half rise=3 > /dev/null
let skew_open = vector(3)
let skew_close = vector(3)
let skew_open[0] = abs(en_rise1 - en_b_fall1) * 1e12
let skew_open[1] = abs(en_rise2 - en_b_fall2) * 1e12
let skew_open[2] = abs(en_rise3 - en_b_fall3) * 1e12
let skew_close[0] = abs(en_fall1 - en_b_rise1) * 1e12
let skew_close[1] = abs(en_fall2 - en_b_rise2) * 1e12
let skew_close[2] = abs(en_fall3 - en_b_rise3) * 1e12
let skew_open_max = vecmax(skew_open)
let skew_close_max = vecmax(skew_close)
let skew_open_signed = (en_rise1 - en_b_fall1) * 1e12
let skew_close_signed = (en_fall1 - en_b_rise1) * 1e12
echo "Skew of en after en_b, first window, $&skew_open_signed ps opening and $&skew_close_signed ps closing"
echo "skew_ps = $&skew_open_max"
echo "skew_ps = $&skew_close_max"

* Report supply current over three 50 MHz periods
meas tran charge integ i(Vpg) from=2n to=62n > /dev/null
let supply_ua = -charge / 60e-9 * 1e6
echo "Supply current of pulse_gen with en drive at 50 MHz windows: $&supply_ua uA"

* Measure each window at the switch gates against its input interval
foreach k 1 2 3 4 5 6
  meas tran window_start$k when v(start)=$&half rise=$k > /dev/null
  meas tran window_stop$k when v(stop)=$&half rise=$k > /dev/null
  meas tran window_open$k when v(en)=$&half rise=$k > /dev/null
  meas tran window_close$k when v(en)=$&half fall=$k > /dev/null
  let interval$k = (window_stop$k - window_start$k) * 1e9
  let offset$k = ((window_close$k - window_open$k) - (window_stop$k - window_start$k)) * 1e12
  let this_interval = interval$k
  let this_offset = offset$k
  echo "Window of $&this_interval ns is longer by $&this_offset ps"
end

* Report the offset spread from 0.5 to 20 ns and the 0.2 ns window against them
let long_windows = vector(5)
let long_windows[0] = offset1
let long_windows[1] = offset2
let long_windows[2] = offset3
let long_windows[3] = offset5
let long_windows[4] = offset6
let window_spread = vecmax(long_windows) - vecmin(long_windows)
let short_window_error = abs(offset4 - mean(long_windows))
echo "window_spread_ps = $&window_spread"
echo "short_window_error_ps = $&short_window_error"
.endc
.end
