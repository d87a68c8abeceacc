* Gate pulse generator clear and early stop

* Switch sizes of one ring stage
.param w_footer=4.2u w_header=7.5u
* estimated wire load of each enable line along the ring
.param c_enable_wire=25f
.csparam half={vdd/2}

* Supply
Vdd VDD 0 {vdd}

* Drive inputs
* The gate is opened by a start before any clear, then cleared at 5 ns.
Vclear clear_src 0 pwl(0 0 5n 0 5.04n {vdd} 6n {vdd} 6.04n 0)
Vref ref_src 0 pulse(0 {vdd} 0.5n 40p 40p 9.96n 20n)
Vstart start_src 0 pwl(0 0 2n 0 2.04n {vdd} 3n {vdd} 3.04n 0
+ 9n 0 9.04n {vdd} 10n {vdd} 10.04n 0
+ 19.5n 0 19.54n {vdd} 20.5n {vdd} 20.54n 0
+ 29n 0 29.04n {vdd} 30n {vdd} 30.04n 0)
Vstop stop_src 0 pwl(0 0 11n 0 11.04n {vdd} 12n {vdd} 12.04n 0
+ 19n 0 19.04n {vdd} 19.3n {vdd} 19.34n 0
+ 21.5n 0 21.54n {vdd} 22.5n {vdd} 22.54n 0
+ 31n 0 31.04n {vdd} 32n {vdd} 32.04n 0)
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
Xdut start stop cal_start_d cal_stop_d cal_sel ref_clk clear en en_b done tog VDD 0 pulse_gen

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
save start stop en
tran 1p 33n 0 5p

* Check the gate open before clear and closed after it
meas tran en_before_clear find v(en) at=4.5n > /dev/null
meas tran en_after_clear find v(en) at=7.5n > /dev/null
echo "en_before_clear_v = $&en_before_clear"
echo "en_after_clear_v = $&en_after_clear"

* Check that a stop ahead of its start leaves en low
meas tran early_stop_en max v(en) from=19n to=19.5n > /dev/null
echo "early_stop_en_v = $&early_stop_en"

* Measure the window after clear, after the early stop, and a reference window
meas tran start_a when v(start)=$&half rise=1 td=8n > /dev/null
meas tran stop_a when v(stop)=$&half rise=1 td=8n > /dev/null
meas tran open_a when v(en)=$&half rise=1 td=8n > /dev/null
meas tran close_a when v(en)=$&half fall=1 td=8n > /dev/null
meas tran start_b when v(start)=$&half rise=1 td=19.4n > /dev/null
meas tran stop_b when v(stop)=$&half rise=1 td=20n > /dev/null
meas tran open_b when v(en)=$&half rise=1 td=19.4n > /dev/null
meas tran close_b when v(en)=$&half fall=1 td=19.4n > /dev/null
meas tran start_c when v(start)=$&half rise=1 td=28n > /dev/null
meas tran stop_c when v(stop)=$&half rise=1 td=28n > /dev/null
meas tran open_c when v(en)=$&half rise=1 td=28n > /dev/null
meas tran close_c when v(en)=$&half fall=1 td=28n > /dev/null
let offset_a = (close_a - open_a) - (stop_a - start_a)
let offset_b = (close_b - open_b) - (stop_b - start_b)
let offset_c = (close_c - open_c) - (stop_c - start_c)
let window_error = (offset_a - offset_c) * 1e12
let early_stop_error = (offset_b - offset_c) * 1e12
let offset_ps = offset_c * 1e12
echo "Input path offset $&offset_ps ps"
echo "window_error_ps = $&window_error"
echo "early_stop_error_ps = $&early_stop_error"
.endc
.end
