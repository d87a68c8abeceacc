* Count and phase boundary bench
.include $ROOT/spice/khogro_core.sp

* Window train, each window ending 0.9 raw step later in the ring period than the one before
* The first run measures the ring period, the window offsets and the read delay, and the second
* sets the train from them, so that 35 windows freeze the ring at every raw step of one period.
.param first = 3n
.param window = 1n
.param spacing = 8n
.param windows = 35
.param start = 4n
.param stretch = 4p
.csparam stretch_first = {stretch}
.csparam half = {vdd / 2}

Vdd VDD 0 {vdd}

* Set the ring, then start the train from the set state
Vrst rst_source 0 pwl(0 {vdd} 2n {vdd} 2.04n 0)
Xrst_buffer ring_rst rst_source VDD 0 sg13g2_buf_2
Vstart start_source 0 pulse(0 {vdd} {start} 40p 40p 1n {spacing} {windows})
Xstart_buffer start start_source VDD 0 sg13g2_buf_2
Vstop_first stop_source stop_rest pulse(0 {vdd} {start + first} 40p 40p 1n {spacing} 1)
Vstop_rest stop_rest 0 pulse(0 {vdd} {start + spacing + window} 40p 40p 1n {spacing + stretch} {windows - 1})
Xstop_buffer stop stop_source VDD 0 sg13g2_buf_2

* Hold the calibration inputs and the reference clock low
Vlow low_source 0 0
Xlow_buffer low low_source VDD 0 sg13g2_buf_2

* analog core, input path selected
Xcore start stop low low low low ring_rst
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14
+ cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 cnt7 sb done tog VDD 0 khogro_core

* time step clock
* An event every 2 ps while done is low forces the ring's time step while it runs and the counter settles, and lets the step grow to 50 ps while it is frozen. Its output drives nothing.
Astep_clock xcore.done step_clock step_clock_model
.model step_clock_model d_osc(cntl_array=[0 0.4 0.8 2] freq_array=[2.5e11 2.5e11 1e8 1e8]
+ duty_cycle=0.5 init_phase=0 rise_delay=1e-15 fall_delay=1e-15)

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

* Run a 3 ns window from the set state and four windows of about 1 ns from a frozen ring first
* The 1 ns windows are about as long as the train's, whose offset they give. Each is 4 ps longer
* than the one before, so that the mean of their offsets is finer than one reading's raw step.
* Start from zero volts, because the operating point of the held ring and latches fails to converge when cold
* Relax reltol to 1e-3, because with 2 ps steps it holds the ring's period within 0.1% of a 1 ps run at reltol 1e-4 (ring bench at tt and ff) and each step then takes fewer iterations.
option reltol=1e-3
tran 1p 44n 0 50p uic
meas tran p0_first when v(xcore.p0)=$&half rise=1 td=4.3n
meas tran p0_last when v(xcore.p0)=$&half rise=5 td=4.3n
meas tran stop_edge when v(stop)=$&half rise=1 td=3n
meas tran done_first when v(done)=$&half rise=1 td=7n
meas tran done_second when v(done)=$&half rise=1 td=13n
meas tran done_third when v(done)=$&half rise=1 td=21n
meas tran done_fourth when v(done)=$&half rise=1 td=29n
meas tran done_fifth when v(done)=$&half rise=1 td=37n
let ring_period = (p0_last - p0_first) / 4
let read_delay = done_first - stop_edge

* Decode the set state and every window as the logic does, without its count correction
let position = vector(6)
let times = vector(6)
let times[0] = 3e-9
let times[1] = done_first
let times[2] = done_second
let times[3] = done_third
let times[4] = done_fourth
let times[5] = done_fifth
let r = 0
while r < 6
  let t_read = times[r]
  let ones = 0
  let count = 0
  let first_node = 0
  foreach n 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
    meas tran level find v(ph$n) at=$&t_read
    let bit = level gt half
    let odd = $n - 2 * floor($n / 2)
    let ones = ones + abs(bit - odd)
    if $n = 0
      let first_node = bit
    end
  end
  foreach n 7 6 5 4 3 2 1 0
    meas tran level find v(cnt$n) at=$&t_read
    let count = count * 2 + (level gt half)
  end
  let phase = first_node * (ones - 1) + (1 - first_node) * (29 - ones)
  let position[r] = 30 * count + phase
  let r = r + 1
end

* Take each window offset in raw steps, modulo one period, and set the train
* Each window lasts whole ring periods and 0.9 raw step, at least 0.75 ns, because the gate does not
* close a window whose stop comes before it has opened. The gate takes a new start only some time after
* done rises, so the spacing adds a fifth of the read delay.
let step = ring_period / 30
let offset_set = position[1] - position[0] - 3e-9 / step
let offset_set = offset_set - 30 * floor((offset_set + 15) / 30)
let offset_first = position[2] - position[1] - 1e-9 / step
let offset_first = offset_first - 30 * floor((offset_first + 15) / 30)
let offset_sum = 0
let j = 1
while j < 5
  let offset_window = position[j + 1] - position[j] - (1e-9 + (j - 1) * stretch_first) / step
  let offset_sum = offset_sum + offset_window - 30 * floor((offset_window - offset_first + 15) / 30)
  let j = j + 1
end
let offset_frozen = offset_sum / 4
let periods = ceil((0.75e-9 - 0.9 * step + offset_frozen * step) / ring_period)
let first_new = step * (30 * periods + 0.8 - offset_set)
let window_new = step * (30 * periods + 0.9 - offset_frozen)
let spacing_new = ceil((max(first_new, window_new) + 1.2 * read_delay) * 1e11) / 1e11
let period_ps = ring_period * 1e12
let read_delay_ns = read_delay * 1e9
let spacing_ns = spacing_new * 1e9
echo boundary: ring period $&period_ps ps, read delay $&read_delay_ns ns, window spacing $&spacing_ns ns
echo boundary: window offset $&offset_set raw steps from the set state, $&offset_frozen from a frozen ring as the mean of four, windows of $&periods periods
set period_s = "$&ring_period"
set first_s = "$&first_new"
set window_s = "$&window_new"
set spacing_s = "$&spacing_new"

* Run the train
let stop_new = 4e-9 + 35 * spacing_new
alterparam first = $first_s
alterparam window = $window_s
alterparam spacing = $spacing_s
alterparam stretch = 0
reset
option reltol=1e-3
tran 1p $&stop_new 0 50p uic

* Read the core in the set state and where done rises after each stop
* A reading whose done edge is missing is written as missing, and the merge then fails.
let ring_period = $period_s
let step = ring_period / 30
let first_new = $first_s
let window_new = $window_s
let spacing_new = $spacing_s
let period_ps = ring_period * 1e12
echo "boundary readings 1" > boundary.txt
echo "period_ps $&period_ps" >> boundary.txt
let t_done = 0
let k = -1
while k < 35
  let t_read = 3e-9
  if k ge 0
    let length = window_new
    if k = 0
      let length = first_new
    end
    let t_stop = 4e-9 + k * spacing_new + length
    let steps = length / step
    let t_read = -1
    meas tran t_done when v(done)=$&half rise=1 td=$&t_stop
    if t_done gt t_stop
      if t_done lt t_stop + spacing_new - length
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
      echo "reference 0 $&k $&t_read_ns 0 $&b_ph14 $&b_ph13 $&b_ph12 $&b_ph11 $&b_ph10 $&b_ph9 $&b_ph8 $&b_ph7 $&b_ph6 $&b_ph5 $&b_ph4 $&b_ph3 $&b_ph2 $&b_ph1 $&b_ph0 $&b_cnt7 $&b_cnt6 $&b_cnt5 $&b_cnt4 $&b_cnt3 $&b_cnt2 $&b_cnt1 $&b_cnt0 $&b_sb" >> boundary.txt
    else
      echo "window 0 $&k $&t_read_ns $&steps $&b_ph14 $&b_ph13 $&b_ph12 $&b_ph11 $&b_ph10 $&b_ph9 $&b_ph8 $&b_ph7 $&b_ph6 $&b_ph5 $&b_ph4 $&b_ph3 $&b_ph2 $&b_ph1 $&b_ph0 $&b_cnt7 $&b_cnt6 $&b_cnt5 $&b_cnt4 $&b_cnt3 $&b_cnt2 $&b_cnt1 $&b_cnt0 $&b_sb" >> boundary.txt
    end
  else
    echo "missing 0 $&k" >> boundary.txt
  end
  let k = k + 1
end
echo "end" >> boundary.txt
echo boundary: readings written
.endc
.end
