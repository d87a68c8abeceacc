* Input path against calibration path offset

* Switch sizes of one ring stage
.param w_footer=4.2u w_header=7.5u
* estimated wire load of each enable line along the ring
.param c_enable_wire=25f
.csparam half={vdd/2}

* Supply
Vdd VDD 0 {vdd}

* Drive inputs
Vclear clear_src 0 pwl(0 {vdd} 1n {vdd} 1.04n 0)
Vref ref_src 0 pulse(0 {vdd} 0.5n 40p 40p 9.96n 20n)
Vstart start_src 0 pwl(0 0 2n 0 2.04n {vdd} 3n {vdd} 3.04n 0 10n 0 10.04n {vdd} 11n {vdd} 11.04n 0)
Vstop stop_src 0 pwl(0 0 4n 0 4.04n {vdd} 5n {vdd} 5.04n 0 30n 0 30.04n {vdd} 31n {vdd} 31.04n 0)
Vcal_sel cal_sel_src 0 pwl(0 0 34.5n 0 34.54n {vdd})
Vcal_start cal_start_src 0 pwl(0 0 41n 0 41.04n {vdd})
Vcal_stop cal_stop_src 0 pwl(0 0 61n 0 61.04n {vdd})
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
save start stop ref_clk en
tran 1p 72.5n 0 5p

* Measure input windows of 2 ns and 20 ns
meas tran start1 when v(start)=$&half rise=1 > /dev/null
meas tran stop1 when v(stop)=$&half rise=1 > /dev/null
meas tran start2 when v(start)=$&half rise=2 > /dev/null
meas tran stop2 when v(stop)=$&half rise=2 > /dev/null
meas tran open1 when v(en)=$&half rise=1 > /dev/null
meas tran close1 when v(en)=$&half fall=1 > /dev/null
meas tran open2 when v(en)=$&half rise=2 > /dev/null
meas tran close2 when v(en)=$&half fall=2 > /dev/null
let offset_input_2ns = (close1 - open1) - (stop1 - start1)
let offset_input_20ns = (close2 - open2) - (stop2 - start2)

* Measure the calibration window between two ref_clk falling edges
meas tran launch_start when v(ref_clk)=$&half fall=1 td=45n > /dev/null
meas tran launch_stop when v(ref_clk)=$&half fall=1 td=65n > /dev/null
meas tran open3 when v(en)=$&half rise=3 > /dev/null
meas tran close3 when v(en)=$&half fall=3 > /dev/null
let offset_calibration = (close3 - open3) - (launch_stop - launch_start)

* Report input offset minus calibration offset
let mismatch_2ns = (offset_input_2ns - offset_calibration) * 1e12
let mismatch_20ns = (offset_input_20ns - offset_calibration) * 1e12
let offset_ps = offset_calibration * 1e12
echo "Calibration path offset $&offset_ps ps"
echo "mismatch_ps = $&mismatch_2ns"
echo "mismatch_ps = $&mismatch_20ns"
.endc
.end
