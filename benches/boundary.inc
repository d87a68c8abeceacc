* Count and phase boundary bench body
.include $ROOT/spice/khogro_core.sp

* Segments of windows, each from a ring reset
* Every segment sets the ring, reads it, and runs three windows from it. The first window of segment s is
* 2 s raw steps longer than that of segment 0, and each later window ends 0.75 raw step further on in the
* period, so the train freezes the ring at every raw step whatever the frozen-ring offset between 0.5 and 1.
* The first run measures the ring period, the read delay and the window offsets in two segments of the
* same timing, and the second sets the train from them.
.param segments = 2
.csparam train_count = {train_segments}
.csparam train_phase = {train_first_phase}
.param first = 3n
.param window = 1n
.param spacing = 10n
.param start = 4n
.param stretch = 4p
.param shift_first = 0
.param shift_rest = {2 * stretch}
.param segment_length = {start + 3 * spacing}
.csparam stretch_first = {stretch}
.csparam spacing_set = {spacing}
.csparam segment_set = {segment_length}
.csparam half = {vdd / 2}

Vdd VDD 0 {vdd}

* Set the ring at the start of every segment
Vrst rst_source 0 pulse(0 {vdd} 0 40p 40p 2n {segment_length} {segments})
Xrst_buffer ring_rst rst_source VDD 0 sg13g2_buf_2

* Start three windows a segment
Vstart0 start_source start_1 pulse(0 {vdd} {start} 40p 40p 1n {segment_length} {segments})
Vstart1 start_1 start_2 pulse(0 {vdd} {start + spacing} 40p 40p 1n {segment_length} {segments})
Vstart2 start_2 0 pulse(0 {vdd} {start + 2 * spacing} 40p 40p 1n {segment_length} {segments})
Xstart_buffer start start_source VDD 0 sg13g2_buf_2

* Stop them, the first from the set state
Vstop0 stop_source stop_1 pulse(0 {vdd} {start + first} 40p 40p 1n {segment_length + shift_first} {segments})
Vstop1 stop_1 stop_2 pulse(0 {vdd} {start + spacing + window} 40p 40p 1n {segment_length + shift_rest} {segments})
Vstop2 stop_2 0 pulse(0 {vdd} {start + 2 * spacing + window + stretch} 40p 40p 1n {segment_length + shift_rest} {segments})
Xstop_buffer stop stop_source VDD 0 sg13g2_buf_2

* Hold the calibration inputs and the reference clock low
Vlow low_source 0 0
Xlow_buffer low low_source VDD 0 sg13g2_buf_2

* analog core, input path selected
Xcore start stop low low low low ring_rst
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14
+ cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 cnt7 sb done tog VDD 0 khogro_core

* Set each counter stage's start state, count 200 with s low
* From zero volts the counter resolved slowly: at tt its stage 2 output stayed near 0.55 V for 3 ns and then
* clocked the stages above it, after the first reading had been taken.
.ic v(xcore.q0)=0 v(xcore.xcnt.qn0)={vdd} v(xcore.xcnt.x0.n1)=0 v(xcore.xcnt.x0.n2)={vdd}
.ic v(xcore.q1)=0 v(xcore.xcnt.qn1)={vdd} v(xcore.xcnt.x1.n1)=0 v(xcore.xcnt.x1.n2)=0
.ic v(xcore.q2)=0 v(xcore.xcnt.qn2)={vdd} v(xcore.xcnt.x2.n1)=0 v(xcore.xcnt.x2.n2)=0
.ic v(xcore.q3)={vdd} v(xcore.xcnt.qn3)=0 v(xcore.xcnt.x3.n1)=0 v(xcore.xcnt.x3.n2)={vdd}
.ic v(xcore.q4)=0 v(xcore.xcnt.qn4)={vdd} v(xcore.xcnt.x4.n1)=0 v(xcore.xcnt.x4.n2)={vdd}
.ic v(xcore.q5)=0 v(xcore.xcnt.qn5)={vdd} v(xcore.xcnt.x5.n1)=0 v(xcore.xcnt.x5.n2)=0
.ic v(xcore.q6)={vdd} v(xcore.xcnt.qn6)=0 v(xcore.xcnt.x6.n1)=0 v(xcore.xcnt.x6.n2)={vdd}
.ic v(xcore.q7)={vdd} v(xcore.xcnt.qn7)=0 v(xcore.xcnt.x7.n1)={vdd} v(xcore.xcnt.x7.n2)={vdd}
* Set the first stage's clock buffer too, or from zero volts its output rises at once and clocks stage 0
.ic v(xcore.xcnt.s_bar)={vdd} v(xcore.xcnt.clock0)=0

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
save v(xcore.p0) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9) v(ph10) v(ph11) v(ph12) v(ph13) v(ph14) v(cnt0) v(cnt1) v(cnt2) v(cnt3) v(cnt4) v(cnt5) v(cnt6) v(cnt7) v(sb) v(done) v(stop)

* Run two segments of a 3 ns window and two of about 1 ns
* The 1 ns windows are each 4 ps longer than the one before, so that the mean of their offsets is finer
* than one reading's raw step. The segments have the train's timing, so that the offsets are measured
* under the train's own conditions.
* Start from zero volts, because the operating point of the held ring and latches fails to converge when cold
* Let the truncation error set the steps, with chgtol at 1e-16 C
* The default chgtol of 1e-14 C is larger than any charge on a ring node, so the error control saw nothing and
* left the running ring at about 20 ps steps, with periods 2 to 4% long and up to 1.7% apart. At 1e-16 C with
* the trapezoidal rule and trtol 4, the ring's period is within 0.18% of a 0.5 ps run at every corner, the
* cheapest setting tried that keeps it under 0.2%.
option reltol=1e-3 chgtol=1e-16 trtol=4 method=trap
* Allow 200 ps steps while the ring is frozen, because the error control shortens them wherever a node moves
let stop_first = 2 * segment_set
tran 1p $&stop_first 0 200p uic
meas tran p0_first when v(xcore.p0)=$&half rise=1 td=4.3n
meas tran p0_last when v(xcore.p0)=$&half rise=3 td=4.3n
meas tran stop_edge when v(stop)=$&half rise=1 td=3n
meas tran done_edge when v(done)=$&half rise=1 td=7n
let ring_period = (p0_last - p0_first) / 2
let read_delay = done_edge - stop_edge
let step = ring_period / 30

* Read the set state and each window of both segments
let times = vector(8)
let r = 0
let s = 0
while s < 2
  let t_segment = s * segment_set
  let times[r] = t_segment + 3e-9
  let r = r + 1
  let j = 0
  while j < 3
    let t_stop = t_segment + 4e-9 + j * spacing_set + 3e-9
    if j > 0
      let t_stop = t_segment + 4e-9 + j * spacing_set + 1e-9
    end
    meas tran t_read when v(done)=$&half rise=1 td=$&t_stop
    let times[r] = t_read
    let r = r + 1
    let j = j + 1
  end
  let s = s + 1
end

* Decode each reading as the logic does, without its count correction
* The count of ones places the edge, and the half period is the one whose frozen state lies nearer.
let position = vector(8)
let thermometer = vector(15)
let r = 0
while r < 8
  let t_read = times[r]
  let ones = 0
  foreach n 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
    meas tran level find v(ph$n) at=$&t_read
    let odd = $n - 2 * floor($n / 2)
    let thermometer[$n] = abs((level gt half) - odd)
    let ones = ones + thermometer[$n]
  end
  let count = 0
  foreach n 7 6 5 4 3 2 1 0
    meas tran level find v(cnt$n) at=$&t_read
    let count = count * 2 + (level gt half)
  end
  let rising = ones - 1
  if ones = 0
    let rising = 0
  end
  let falling = 29 - ones
  if ones = 15
    let falling = 14
  end
  let distance_rising = 0
  let distance_falling = 0
  let n = 0
  while n < 15
    let distance_rising = distance_rising + abs(thermometer[n] - (n le rising))
    let distance_falling = distance_falling + abs(thermometer[n] - (n ge falling - 14))
    let n = n + 1
  end
  let phase = falling
  if distance_rising le distance_falling
    let phase = rising
  end
  if ones = 0
    let phase = 29
  end
  let position[r] = 30 * count + phase
  let r = r + 1
end

* Take the window offsets in raw steps, modulo one period
* Readings 0 and 4 are the set states, 1 and 5 the 3 ns windows, and the rest the 1 ns windows.
let offset_sets = vector(2)
let offset_frozen = 0
let offset_first = 0
let m = 0
let s = 0
while s < 2
  let base = 4 * s
  let offset_window = position[base + 1] - position[base] - 3e-9 / step
  let offset_window = offset_window - 30 * floor((offset_window + 15) / 30)
  let offset_sets[s] = offset_window
  let j = 2
  while j < 4
    let offset_window = position[base + j] - position[base + j - 1] - (1e-9 + m * stretch_first) / step
    if m = 0
      let offset_first = offset_window - 30 * floor((offset_window + 15) / 30)
    end
    let offset_frozen = offset_frozen + (offset_window - 30 * floor((offset_window - offset_first + 15) / 30)) / 4
    let m = m + 1
    let j = j + 1
  end
  let s = s + 1
end

* Average the two set-state offsets
let offset_second = offset_sets[1] - 30 * floor((offset_sets[1] - offset_sets[0] + 15) / 30)
let offset_set = (offset_sets[0] + offset_second) / 2

* Set the train
* Each window lasts whole ring periods and a fraction, at least 0.5 ns, so that its stop never comes before
* the gate has opened.
let periods_first = ceil((0.5e-9 - 0.5 * step + offset_set * step) / ring_period)
let periods = ceil((0.5e-9 - 0.75 * step + offset_frozen * step) / ring_period)
let first_new = step * (30 * periods_first + 0.5 - offset_set + train_phase)
let window_new = step * (30 * periods + 0.75 - offset_frozen)
let shift_new = 2 * step
let longest = 3e-9
if first_new + (train_count - 1) * shift_new gt longest
  let longest = first_new + (train_count - 1) * shift_new
end
if window_new gt longest
  let longest = window_new
end
let room = spacing_set - longest - 1.2 * read_delay
let period_ps = ring_period * 1e12
let read_delay_ns = read_delay * 1e9
echo boundary: ring period $&period_ps ps, read delay $&read_delay_ns ns
echo boundary: window offset $&offset_set raw steps from the set state, $&offset_frozen from a frozen ring as the mean of four
set period_s = "$&ring_period"
set first_s = "$&first_new"
set window_s = "$&window_new"
set shift_s = "$&shift_new"
set room_s = "$&room"

* Run the train
alterparam segments = $&train_count
alterparam first = $first_s
alterparam window = $window_s
alterparam shift_first = $shift_s
alterparam shift_rest = 0
alterparam stretch = 0
reset
option reltol=1e-3 chgtol=1e-16 trtol=4 method=trap
let stop_train = train_count * segment_set
tran 1p $&stop_train 0 200p uic

* Read the core in each set state and where done rises after each stop
* A reading whose done edge is missing is written as missing, and the merge then fails. So is a train whose
* windows and read delay do not fit in the spacing.
let ring_period = $period_s
let step = ring_period / 30
let first_new = $first_s
let window_new = $window_s
let shift_new = $shift_s
let room = $room_s
let period_ps = ring_period * 1e12
echo "boundary readings 1" > boundary.txt
echo "period_ps $&period_ps" >> boundary.txt
if room lt 0
  echo "spacing too short for the windows and the read delay" >> boundary.txt
end
let s = 0
while s < train_count
  let t_segment = s * segment_set
  let k = -1
  while k < 3
    let t_read = t_segment + 3e-9
    if k ge 0
      let length = window_new
      if k = 0
        let length = first_new + s * shift_new
      end
      let t_stop = t_segment + 4e-9 + k * spacing_set + length
      let steps = length / step
      let t_read = -1
      meas tran t_done when v(done)=$&half rise=1 td=$&t_stop
      if t_done gt t_stop
        if t_done lt t_stop + spacing_set - length
          let t_read = t_done
        end
      end
    end
    if t_read gt 0
      foreach node ph14 ph13 ph12 ph11 ph10 ph9 ph8 ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0 cnt7 cnt6 cnt5 cnt4 cnt3 cnt2 cnt1 cnt0 sb
        meas tran level find v($node) at=$&t_read
        let b_$node = level gt half
      end
      let t_read_ns = t_read * 1e9
      if k lt 0
        echo "reference $&s $&k $&t_read_ns 0 $&b_ph14 $&b_ph13 $&b_ph12 $&b_ph11 $&b_ph10 $&b_ph9 $&b_ph8 $&b_ph7 $&b_ph6 $&b_ph5 $&b_ph4 $&b_ph3 $&b_ph2 $&b_ph1 $&b_ph0 $&b_cnt7 $&b_cnt6 $&b_cnt5 $&b_cnt4 $&b_cnt3 $&b_cnt2 $&b_cnt1 $&b_cnt0 $&b_sb" >> boundary.txt
      else
        echo "window $&s $&k $&t_read_ns $&steps $&b_ph14 $&b_ph13 $&b_ph12 $&b_ph11 $&b_ph10 $&b_ph9 $&b_ph8 $&b_ph7 $&b_ph6 $&b_ph5 $&b_ph4 $&b_ph3 $&b_ph2 $&b_ph1 $&b_ph0 $&b_cnt7 $&b_cnt6 $&b_cnt5 $&b_cnt4 $&b_cnt3 $&b_cnt2 $&b_cnt1 $&b_cnt0 $&b_sb" >> boundary.txt
      end
    else
      echo "missing $&s $&k" >> boundary.txt
    end
    let k = k + 1
  end
  let s = s + 1
end
echo "end" >> boundary.txt
echo boundary: readings written
.endc
