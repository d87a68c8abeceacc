* khogro convert bench
.include $ROOT/spice/khogro_core.sp

.param period = 20n
.param first_edge = 10n
.param release = 10.3n
.param interval = 2.000n
.csparam interval_ps = {interval * 1e12}
.param input_delay = 19n
.param first_conversion = 390n

* supply
Vdd VDD 0 {vdd}

* reference clock, 40 ps edges, rising at first_edge + k * period
Vref ref_source 0 pulse(0 {vdd} {first_edge} 40p 40p {period / 2 - 40p} {period})
Xref_buffer ref_clk ref_source VDD 0 sg13g2_buf_2

* reset released just after a rising edge of ref_clk
Vrst rst_source 0 pwl(0 0 {release} 0 {release + 40p} {vdd})
Vreq req_source 0 0
Vraw raw_source 0 0

* input intervals across a sampling edge, one each reference period; the first is the reference reading
Vstart start_source 0 pulse(0 {vdd} {first_conversion + input_delay} 40p 40p 5n {period})
Vstop stop_source 0 pulse(0 {vdd} {first_conversion + input_delay + interval} 40p 40p 5n {period})
Xstart_buffer start start_source VDD 0 sg13g2_buf_2
Xstop_buffer stop stop_source VDD 0 sg13g2_buf_2

* analog core
Xcore start stop cal_start_d cal_stop_d cal_sel ref_clk ring_rst
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14
+ cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 cnt7 sb done tog VDD 0 khogro_core

* Start the counter at 255, with q0 high
* The first calibration window then comes after the ring reset that rst_n holds from power-up.
.include $ROOT/benches/core_count_full.inc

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

* bridges to the logic, every delay set
* d_cosim takes the first node of a vector as its most significant bit, so each list runs from the top bit down
Aread [tog done sb cnt7 cnt6 cnt5 cnt4 cnt3 cnt2 cnt1 cnt0 ph14 ph13 ph12 ph11 ph10 ph9 ph8 ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0 raw_source req_source rst_source ref_clk]
+ [d_tog d_done d_sb d_cnt7 d_cnt6 d_cnt5 d_cnt4 d_cnt3 d_cnt2 d_cnt1 d_cnt0 d_ph14 d_ph13 d_ph12 d_ph11 d_ph10 d_ph9 d_ph8 d_ph7 d_ph6 d_ph5 d_ph4 d_ph3 d_ph2 d_ph1 d_ph0 d_raw d_req d_rst d_ref] to_logic
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* logic, Verilator through d_cosim
Alogic [d_tog d_done d_sb d_cnt7 d_cnt6 d_cnt5 d_cnt4 d_cnt3 d_cnt2 d_cnt1 d_cnt0 d_ph14 d_ph13 d_ph12 d_ph11 d_ph10 d_ph9 d_ph8 d_ph7 d_ph6 d_ph5 d_ph4 d_ph3 d_ph2 d_ph1 d_ph0 d_raw d_req d_rst d_ref]
+ [d_overrange d_cal_done d_valid d_code14 d_code13 d_code12 d_code11 d_code10 d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_cal_stop_d d_cal_start_d d_cal_sel d_ring_rst] null logic
.model logic d_cosim simulation="$ROOT/build/cosim/khogro_cosim.so" delay=10p

* bridges from the logic into kit buffers
Awrite [d_overrange d_cal_done d_valid d_code14 d_code13 d_code12 d_code11 d_code10 d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_cal_stop_d d_cal_start_d d_cal_sel d_ring_rst]
+ [overrange cal_done valid code14 code13 code12 code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 cal_stop_logic cal_start_logic cal_sel_logic ring_rst_logic] from_logic
.model from_logic dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=40p t_fall=40p)
Xring_rst_buffer ring_rst ring_rst_logic VDD 0 sg13g2_buf_2
Xcal_sel_buffer cal_sel cal_sel_logic VDD 0 sg13g2_buf_2
Xcal_start_buffer cal_start_d cal_start_logic VDD 0 sg13g2_buf_2
Xcal_stop_buffer cal_stop_d cal_stop_logic VDD 0 sg13g2_buf_2

* Hold the logic's outputs at their reset levels in the operating point
* The bridges give mid-rail before the logic's first step, and the operating point then failed and fell back to
* a transient one.
.ic v(ring_rst)={vdd} v(cal_sel)={vdd} v(cal_start_d)=0 v(cal_stop_d)=0

.control
set num_threads=1
save v(VDD) v(xcore.en) v(valid) v(cal_done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10) v(code11) v(code12) v(code13) v(code14)
* Start from the operating point with rst_n low, as a chip does after a power-up that holds it
* Let the truncation error set the steps, with chgtol at 1e-16 C
* The default chgtol of 1e-14 C is larger than any charge on a ring node, so the error control saw nothing and
* left the running ring at 33 ps steps. At 1e-16 C with the trapezoidal rule and trtol 4, the ring's period is
* within 0.18% of a 0.5 ps run at every corner, the cheapest setting tried that keeps it under 0.2%.
* Set xtrtol as well, because ngspice lowers trtol to 1 in a circuit with XSPICE devices.
set xtrtol=4
option reltol=1e-3 chgtol=1e-16 trtol=4 method=trap
* Allow 200 ps steps while the ring is frozen, because the error control shortens them wherever a node moves
tran 1p 645n 0 200p

* calibration time from reset release
let vhalf = v(VDD)[0] / 2
meas tran done_at when v(cal_done)=$&vhalf rise=1
let cal_time = (done_at - 10.3e-9) * 1e9
echo cal_time_ns = $&cal_time

* Sample valid and the code in each reference period, 5 ns after the rising edge
* valid stays high through back-to-back codes, so each period is sampled on its own. The post script decodes them.
let vsupply = v(VDD)[0]
echo code_setup vdd $&vsupply interval_ps $&interval_ps

* Report the largest time step while en is high, so that a run whose error control saw nothing fails in the post script
let points = length(time)
let running = v(xcore.en)[0,points-2] gt vhalf
let ring_step = vecmax((time[1,points-1] - time[0,points-2]) * running) * 1e12
echo code_step max_ps $&ring_step

meas tran first_valid when v(valid)=$&vhalf rise=1
let tread = first_valid + 5e-9
let k = 0
while (k lt 8) and (tread lt 640e-9)
  meas tran valid_level find v(valid) at=$&tread
  meas tran bit0 find v(code0) at=$&tread
  meas tran bit1 find v(code1) at=$&tread
  meas tran bit2 find v(code2) at=$&tread
  meas tran bit3 find v(code3) at=$&tread
  meas tran bit4 find v(code4) at=$&tread
  meas tran bit5 find v(code5) at=$&tread
  meas tran bit6 find v(code6) at=$&tread
  meas tran bit7 find v(code7) at=$&tread
  meas tran bit8 find v(code8) at=$&tread
  meas tran bit9 find v(code9) at=$&tread
  meas tran bit10 find v(code10) at=$&tread
  meas tran bit11 find v(code11) at=$&tread
  meas tran bit12 find v(code12) at=$&tread
  meas tran bit13 find v(code13) at=$&tread
  meas tran bit14 find v(code14) at=$&tread
  echo code_sample $&tread $&valid_level $&bit0 $&bit1 $&bit2 $&bit3 $&bit4 $&bit5 $&bit6 $&bit7 $&bit8 $&bit9 $&bit10 $&bit11 $&bit12 $&bit13 $&bit14
  if valid_level gt vhalf
    let k = k + 1
  end
  let tread = tread + 20e-9
end
.endc
.end
