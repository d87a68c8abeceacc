* khogro held phase window

* ring reset, a first window, a gated-off gap, and the second window under search
* gap and second_window come from the hold command.
.param reset_end = 2n
.param first_start = 3n
.param first_window = 1n
.param pulse = 0.5n
.param settle = 2.5n
.param second_start = {first_start + first_window + gap}
.param stop_time = {second_start + second_window + settle}
.csparam stop_time = {stop_time}

Vdd VDD 0 {vdd}

* drive every input through a kit buffer
Vrst rst_source 0 pwl(0 {vdd} {reset_end} {vdd} {reset_end + 40p} 0)
Vstart start_source 0 pwl(0 0 {first_start} 0 {first_start + 40p} {vdd} {first_start + pulse} {vdd} {first_start + pulse + 40p} 0
+ {second_start} 0 {second_start + 40p} {vdd})
Vstop stop_source 0 pwl(0 0 {first_start + first_window} 0 {first_start + first_window + 40p} {vdd}
+ {first_start + first_window + pulse} {vdd} {first_start + first_window + pulse + 40p} 0
+ {second_start + second_window} 0 {second_start + second_window + 40p} {vdd})
Vlow low_source 0 0
Xrst_buffer ring_rst rst_source VDD 0 sg13g2_buf_2
Xstart_buffer start start_source VDD 0 sg13g2_buf_2
Xstop_buffer stop stop_source VDD 0 sg13g2_buf_2
Xlow_buffer low low_source VDD 0 sg13g2_buf_2

* gate pulse and ring, calibration inputs held low
Xpulse start stop low low low low ring_rst en en_b done tog VDD 0 pulse_gen
Xosc en en_b ring_rst p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 s VDD 0 osc
Xread_s s sb en en_b en VDD VDD 0 rdbuf
Xload_sb nc_sb sb VDD 0 sg13g2_inv_1
Xload_done nc_done done VDD 0 sg13g2_inv_1
Xload_tog nc_tog tog VDD 0 sg13g2_inv_1

* read every node through a readout buffer into a kit inverter
Xread_p0 p0 ph0 en en_b en VDD VDD 0 rdbuf
Xload_ph0 nc_ph0 ph0 VDD 0 sg13g2_inv_1
Xread_p1 p1 ph1 en en_b 0 en_b VDD 0 rdbuf
Xload_ph1 nc_ph1 ph1 VDD 0 sg13g2_inv_1
Xread_p2 p2 ph2 en en_b en VDD VDD 0 rdbuf
Xload_ph2 nc_ph2 ph2 VDD 0 sg13g2_inv_1
Xread_p3 p3 ph3 en en_b 0 en_b VDD 0 rdbuf
Xload_ph3 nc_ph3 ph3 VDD 0 sg13g2_inv_1
Xread_p4 p4 ph4 en en_b en VDD VDD 0 rdbuf
Xload_ph4 nc_ph4 ph4 VDD 0 sg13g2_inv_1
Xread_p5 p5 ph5 en en_b 0 en_b VDD 0 rdbuf
Xload_ph5 nc_ph5 ph5 VDD 0 sg13g2_inv_1
Xread_p6 p6 ph6 en en_b en VDD VDD 0 rdbuf
Xload_ph6 nc_ph6 ph6 VDD 0 sg13g2_inv_1
Xread_p7 p7 ph7 en en_b 0 en_b VDD 0 rdbuf
Xload_ph7 nc_ph7 ph7 VDD 0 sg13g2_inv_1
Xread_p8 p8 ph8 en en_b en VDD VDD 0 rdbuf
Xload_ph8 nc_ph8 ph8 VDD 0 sg13g2_inv_1
Xread_p9 p9 ph9 en en_b 0 en_b VDD 0 rdbuf
Xload_ph9 nc_ph9 ph9 VDD 0 sg13g2_inv_1
Xread_p10 p10 ph10 en en_b en VDD VDD 0 rdbuf
Xload_ph10 nc_ph10 ph10 VDD 0 sg13g2_inv_1
Xread_p11 p11 ph11 en en_b 0 en_b VDD 0 rdbuf
Xload_ph11 nc_ph11 ph11 VDD 0 sg13g2_inv_1
Xread_p12 p12 ph12 en en_b en VDD VDD 0 rdbuf
Xload_ph12 nc_ph12 ph12 VDD 0 sg13g2_inv_1
Xread_p13 p13 ph13 en en_b 0 en_b VDD 0 rdbuf
Xload_ph13 nc_ph13 ph13 VDD 0 sg13g2_inv_1
Xread_p14 p14 ph14 en en_b en VDD VDD 0 rdbuf
Xload_ph14 nc_ph14 ph14 VDD 0 sg13g2_inv_1

.control
set num_threads=1
save v(VDD) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9) v(ph10) v(ph11) v(ph12) v(ph13) v(ph14)

* Start from zero volts, because the operating point of the held ring and latches fails to converge when cold
tran 10p $&stop_time 0 5p uic
linearize

* Print the supply and every buffered node 1 ns before the end and at the end
let final = length(time) - 1
let early = final - 100
let supply = v(VDD)[final]
echo "supply $&supply"
let i = 0
while i < 15
  set node = "$&i"
  let level = v(ph$node)[early]
  echo "level early $node $&level"
  let level = v(ph$node)[final]
  echo "level final $node $&level"
  let i = i + 1
end
.endc
.end
