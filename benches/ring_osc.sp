* Drawn ring stage delay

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

* Load every node with a kit cell in place of its readout buffer
* Use the delay gate, whose 0.42 um input pair is the lightest kit input and still heavier than the readout buffer's.
Xload_p0 load_p0 p0 vdd 0 sg13g2_dlygate4sd1_1
Xload_p1 load_p1 p1 vdd 0 sg13g2_dlygate4sd1_1
Xload_p2 load_p2 p2 vdd 0 sg13g2_dlygate4sd1_1
Xload_p3 load_p3 p3 vdd 0 sg13g2_dlygate4sd1_1
Xload_p4 load_p4 p4 vdd 0 sg13g2_dlygate4sd1_1
Xload_p5 load_p5 p5 vdd 0 sg13g2_dlygate4sd1_1
Xload_p6 load_p6 p6 vdd 0 sg13g2_dlygate4sd1_1
Xload_p7 load_p7 p7 vdd 0 sg13g2_dlygate4sd1_1
Xload_p8 load_p8 p8 vdd 0 sg13g2_dlygate4sd1_1
Xload_p9 load_p9 p9 vdd 0 sg13g2_dlygate4sd1_1
Xload_p10 load_p10 p10 vdd 0 sg13g2_dlygate4sd1_1
Xload_p11 load_p11 p11 vdd 0 sg13g2_dlygate4sd1_1
Xload_p12 load_p12 p12 vdd 0 sg13g2_dlygate4sd1_1
Xload_p13 load_p13 p13 vdd 0 sg13g2_dlygate4sd1_1
Xload_p14 load_p14 p14 vdd 0 sg13g2_dlygate4sd1_1

* Load s with a counter clock input and a readout input
Xload_clock load_clock s vdd 0 sg13g2_inv_1
Xload_s load_s s vdd 0 sg13g2_dlygate4sd1_1

.control
set num_threads=1
save v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(p8) v(p9) v(p10) v(p11) v(p12) v(p13) v(p14) v(s) i(vosc)
* Start from zero volts, because the operating point of the held ring fails to converge when cold
* Run 36 ns, so that a ring of 50 ps stages still gives ten settling periods and ten measured ones
* Let the truncation error set the steps, with chgtol at 1e-16 C so that it sees the ring's charges
* With the trapezoidal rule and trtol 3 the period is within 0.15% of a 0.5 ps run at tt, ss and ff, in 40%
* of the time points of 2 ps steps.
option reltol=1e-3 chgtol=1e-16 trtol=3 method=trap
tran 1p 36n 0 50p uic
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

* Take the worst mean delay, rise or fall, and the spread of the stage delays
let worst = 0
let best = 1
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
  if rise$n < best
    let best = rise$n
  end
  if fall$n < best
    let best = fall$n
  end
end

* Report delay, spread, period, edge count and running current
let period = (t_last - t_begin) / 5
meas tran supply avg i(vosc) from=$&t_begin to=$&t_last
let stage_delay_ps = worst * 1e12
let delay_spread_ps = (worst - best) * 1e12
let period_ps = period * 1e12
let ring_edges = total / period
let ring_current_ua = -supply * 1e6

* Measure the Schmitt trigger's swing over the measured periods
* s must toggle once a period for the counter, so a trigger that cannot follow the ring shows as a small swing.
meas tran s_high max v(s) from=$&t_begin to=$&t_last
meas tran s_low min v(s) from=$&t_begin to=$&t_last
let trigger_swing_v = s_high - s_low
echo stage_delay_ps = $&stage_delay_ps
echo delay_spread_ps = $&delay_spread_ps
echo period_ps = $&period_ps
echo ring_edges = $&ring_edges
echo ring_current_ua = $&ring_current_ua
echo trigger_swing_v = $&trigger_swing_v
.endc

.end
