* khogro held phase drift bench
.include $ROOT/spice/khogro_core.sp

.param reset_end = 4n
.param first_start = 6n
.param first_window = 2n
.param gap = 5n
.param second_window = 2n
.param settle = 5n

Vdd VDD 0 {vdd}

* ring reset, then two windows through the input path
Vrst rst_source 0 pwl(0 {vdd} {reset_end} {vdd} {reset_end + 40p} 0)
Vstart start_source 0 pwl(0 0 {first_start} 0 {first_start + 40p} {vdd} {first_start + 1n} {vdd} {first_start + 1n + 40p} 0
+ {first_start + first_window + gap} 0 {first_start + first_window + gap + 40p} {vdd})
Vstop stop_source 0 pwl(0 0 {first_start + first_window} 0 {first_start + first_window + 40p} {vdd}
+ {first_start + first_window + 1n} {vdd} {first_start + first_window + 1n + 40p} 0
+ {first_start + 2 * first_window + gap + second_window - first_window} 0
+ {first_start + 2 * first_window + gap + second_window - first_window + 40p} {vdd})
Vlow low_source 0 0
Xrst_buffer ring_rst rst_source VDD 0 sg13g2_buf_2
Xstart_buffer start start_source VDD 0 sg13g2_buf_2
Xstop_buffer stop stop_source VDD 0 sg13g2_buf_2
Xlow_buffer low low_source VDD 0 sg13g2_buf_2

* gate pulse and ring, calibration inputs held low
Xpulse start stop low low low low ring_rst en en_b done tog VDD 0 pulse_gen
Xosc en en_b ring_rst p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 s VDD 0 osc
Xread_s s sb VDD 0 rdbuf
Xload_sb nc_sb sb VDD 0 sg13g2_inv_1
Xload_done nc_done done VDD 0 sg13g2_inv_1
Xload_tog nc_tog tog VDD 0 sg13g2_inv_1

* readout
Xread_p0 p0 ph0 VDD 0 rdbuf
Xload_ph0 nc_ph0 ph0 VDD 0 sg13g2_inv_1
Xread_p1 p1 ph1 VDD 0 rdbuf
Xload_ph1 nc_ph1 ph1 VDD 0 sg13g2_inv_1
Xread_p2 p2 ph2 VDD 0 rdbuf
Xload_ph2 nc_ph2 ph2 VDD 0 sg13g2_inv_1
Xread_p3 p3 ph3 VDD 0 rdbuf
Xload_ph3 nc_ph3 ph3 VDD 0 sg13g2_inv_1
Xread_p4 p4 ph4 VDD 0 rdbuf
Xload_ph4 nc_ph4 ph4 VDD 0 sg13g2_inv_1
Xread_p5 p5 ph5 VDD 0 rdbuf
Xload_ph5 nc_ph5 ph5 VDD 0 sg13g2_inv_1
Xread_p6 p6 ph6 VDD 0 rdbuf
Xload_ph6 nc_ph6 ph6 VDD 0 sg13g2_inv_1
Xread_p7 p7 ph7 VDD 0 rdbuf
Xload_ph7 nc_ph7 ph7 VDD 0 sg13g2_inv_1
Xread_p8 p8 ph8 VDD 0 rdbuf
Xload_ph8 nc_ph8 ph8 VDD 0 sg13g2_inv_1
Xread_p9 p9 ph9 VDD 0 rdbuf
Xload_ph9 nc_ph9 ph9 VDD 0 sg13g2_inv_1
Xread_p10 p10 ph10 VDD 0 rdbuf
Xload_ph10 nc_ph10 ph10 VDD 0 sg13g2_inv_1
Xread_p11 p11 ph11 VDD 0 rdbuf
Xload_ph11 nc_ph11 ph11 VDD 0 sg13g2_inv_1
Xread_p12 p12 ph12 VDD 0 rdbuf
Xload_ph12 nc_ph12 ph12 VDD 0 sg13g2_inv_1
Xread_p13 p13 ph13 VDD 0 rdbuf
Xload_ph13 nc_ph13 ph13 VDD 0 sg13g2_inv_1
Xread_p14 p14 ph14 VDD 0 rdbuf
Xload_ph14 nc_ph14 ph14 VDD 0 sg13g2_inv_1

.control
set num_threads=1
save v(VDD) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9) v(ph10) v(ph11) v(ph12) v(ph13) v(ph14)

* Search the second window length at which the held phase steps, after a short and a long gap
let gaps = vector(2)
let gaps[0] = 5e-9
let gaps[1] = 25e-9
let threshold = vector(2)
let target = -1
let g = 0
while g < 2
  let gap_now = gaps[g]
  alterparam gap = $&gap_now
  let lower = 1.97e-9
  let upper = 2.05e-9
  let w = lower
  let i = 0
  while i < 8
    alterparam second_window = $&w
    reset
    let stop_time = 6e-9 + 4e-9 + gap_now + w + 5e-9
    * Start from zero volts, because the operating point of the held ring and latches fails to converge when cold
    tran 1p $&stop_time 0 5p uic
    let last = length(time) - 1
    let vhalf = v(VDD)[0] / 2
  let q0 = abs((v(ph0)[last] gt vhalf) - 0)
  let q1 = abs((v(ph1)[last] gt vhalf) - 1)
  let q2 = abs((v(ph2)[last] gt vhalf) - 0)
  let q3 = abs((v(ph3)[last] gt vhalf) - 1)
  let q4 = abs((v(ph4)[last] gt vhalf) - 0)
  let q5 = abs((v(ph5)[last] gt vhalf) - 1)
  let q6 = abs((v(ph6)[last] gt vhalf) - 0)
  let q7 = abs((v(ph7)[last] gt vhalf) - 1)
  let q8 = abs((v(ph8)[last] gt vhalf) - 0)
  let q9 = abs((v(ph9)[last] gt vhalf) - 1)
  let q10 = abs((v(ph10)[last] gt vhalf) - 0)
  let q11 = abs((v(ph11)[last] gt vhalf) - 1)
  let q12 = abs((v(ph12)[last] gt vhalf) - 0)
  let q13 = abs((v(ph13)[last] gt vhalf) - 1)
  let q14 = abs((v(ph14)[last] gt vhalf) - 0)
    let ones = q0 + q1 + q2 + q3 + q4 + q5 + q6 + q7 + q8 + q9 + q10 + q11 + q12 + q13 + q14
    let phase = q0 * (ones - 1) + (1 - q0) * (29 - ones)
    if target lt 0
      let target = phase
    end
    let advance = phase - target
    if advance lt 0
      let advance = advance + 30
    end
    echo gap $&gap_now window $&w phase $&phase
    if i gt 0
      if (advance ge 1) and (advance lt 15)
        let upper = w
      else
        let lower = w
      end
    end
    let w = (lower + upper) / 2
    let i = i + 1
  end
  let threshold[g] = w
  let g = g + 1
end

* Report the phase moved by 20 ns more of gap, in 30 ps LSB
let drift = (threshold[0] - threshold[1]) / 30e-12
echo drift_lsb = $&drift
.endc
.end
