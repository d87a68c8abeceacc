* Ring oscillator stage delay

.csparam vdd_c={vdd}

* Supply the ring on its own source
Vdd vdd 0 {vdd}
Vosc vdd_osc 0 {vdd}

* Reset the ring, then start it
Vrst rst_src 0 PWL(0 {vdd} 2n {vdd} 2.04n 0)
Ven en_src 0 PWL(0 0 2.5n 0 2.54n {vdd})
Venb en_b_src 0 PWL(0 {vdd} 2.5n {vdd} 2.54n 0)
Xdrive_rst ring_rst rst_src vdd 0 sg13g2_buf_2
Xdrive_en en en_src vdd 0 sg13g2_buf_2
Xdrive_en_b en_b en_b_src vdd 0 sg13g2_buf_2

Xosc en en_b ring_rst p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 s vdd_osc 0 osc

* Read every node and the trigger output
Xread_p0 p0 read_p0 en en_b en vdd vdd 0 rdbuf
Xload_p0 load_p0 read_p0 vdd 0 sg13g2_inv_1
Xread_p1 p1 read_p1 en en_b 0 en_b vdd 0 rdbuf
Xload_p1 load_p1 read_p1 vdd 0 sg13g2_inv_1
Xread_p2 p2 read_p2 en en_b en vdd vdd 0 rdbuf
Xload_p2 load_p2 read_p2 vdd 0 sg13g2_inv_1
Xread_p3 p3 read_p3 en en_b 0 en_b vdd 0 rdbuf
Xload_p3 load_p3 read_p3 vdd 0 sg13g2_inv_1
Xread_p4 p4 read_p4 en en_b en vdd vdd 0 rdbuf
Xload_p4 load_p4 read_p4 vdd 0 sg13g2_inv_1
Xread_p5 p5 read_p5 en en_b 0 en_b vdd 0 rdbuf
Xload_p5 load_p5 read_p5 vdd 0 sg13g2_inv_1
Xread_p6 p6 read_p6 en en_b en vdd vdd 0 rdbuf
Xload_p6 load_p6 read_p6 vdd 0 sg13g2_inv_1
Xread_p7 p7 read_p7 en en_b 0 en_b vdd 0 rdbuf
Xload_p7 load_p7 read_p7 vdd 0 sg13g2_inv_1
Xread_p8 p8 read_p8 en en_b en vdd vdd 0 rdbuf
Xload_p8 load_p8 read_p8 vdd 0 sg13g2_inv_1
Xread_p9 p9 read_p9 en en_b 0 en_b vdd 0 rdbuf
Xload_p9 load_p9 read_p9 vdd 0 sg13g2_inv_1
Xread_p10 p10 read_p10 en en_b en vdd vdd 0 rdbuf
Xload_p10 load_p10 read_p10 vdd 0 sg13g2_inv_1
Xread_p11 p11 read_p11 en en_b 0 en_b vdd 0 rdbuf
Xload_p11 load_p11 read_p11 vdd 0 sg13g2_inv_1
Xread_p12 p12 read_p12 en en_b en vdd vdd 0 rdbuf
Xload_p12 load_p12 read_p12 vdd 0 sg13g2_inv_1
Xread_p13 p13 read_p13 en en_b 0 en_b vdd 0 rdbuf
Xload_p13 load_p13 read_p13 vdd 0 sg13g2_inv_1
Xread_p14 p14 read_p14 en en_b en vdd vdd 0 rdbuf
Xload_p14 load_p14 read_p14 vdd 0 sg13g2_inv_1
Xread_s s read_s en en_b en vdd vdd 0 rdbuf
Xload_s load_s read_s vdd 0 sg13g2_inv_1

* Load s with the counter
Xcount s q0 q1 q2 q3 q4 q5 q6 q7 vdd 0 cnt8

.control
set num_threads=1
save v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(p8) v(p9) v(p10) v(p11) v(p12) v(p13) v(p14) i(vosc)
* Start from zero volts, because the operating point of the held ring and latches fails to converge when cold
* Let the truncation error set the steps, with chgtol at 1e-16 C so that it sees the ring's charges
* With the trapezoidal rule and trtol 3 the period is within 0.15% of a 0.5 ps run at tt, ss and ff, in 40%
* of the time points of 2 ps steps.
option reltol=1e-3 chgtol=1e-16 trtol=3 method=trap
tran 1p 16n 0 50p uic
let vh = vdd_c / 2

* Skip ten periods after the start
meas tran t_begin when v(p0)=$&vh rise=10 td=2.5n

* Step the edge around the ring ten times, each crossing found after the one before it
foreach n 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let rise$n = 0
  let fall$n = 0
end
let t_last = t_begin
let rising = 1
foreach pass 1 2 3 4 5 6 7 8 9 10
  foreach n 1 2 3 4 5 6 7 8 9 10 11 12 13 14 0
    let rising = 1 - rising
    meas tran t_next when v(p$n)=$&vh cross=1 td=$&t_last
    if rising = 1
      let rise$n = rise$n + (t_next - t_last) / 5
    else
      let fall$n = fall$n + (t_next - t_last) / 5
    end
    let t_last = t_next
  end
end

* Take the worst mean delay, rise or fall
let worst = 0
let total = 0
foreach n 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let total = total + rise$n + fall$n
  let rise_ps = rise$n * 1e12
  let fall_ps = fall$n * 1e12
  echo node p$n rise $&rise_ps ps, fall $&fall_ps ps
  if rise$n > worst
    let worst = rise$n
  end
  if fall$n > worst
    let worst = fall$n
  end
end

* Report delay, period, edge count and running current
let period = (t_last - t_begin) / 5
meas tran supply avg i(vosc) from=$&t_begin to=$&t_last
let stage_delay_ps = worst * 1e12
let period_ps = period * 1e12
let ring_edges = total / period
let ring_current_ua = -supply * 1e6
echo stage_delay_ps = $&stage_delay_ps
echo period_ps = $&period_ps
echo ring_edges = $&ring_edges
echo ring_current_ua = $&ring_current_ua
.endc

.end
