* Schmitt trigger thresholds on p0
.include $ROOT/spice/gro_drive.sp
.include $ROOT/spice/gro_stage_read.sp
.include $ROOT/spice/schmitt.sp

.csparam half = {vdd / 2}

Vdd VDD 0 {vdd}

* Run the stage, then freeze it with the trigger high and reset the ring
Venable enable_source 0 pwl(0 {vdd} 840n {vdd} 840.04n 0 860n 0 860.04n {vdd})
Venable_b enable_b_source 0 pwl(0 0 840n 0 840.04n {vdd} 860n {vdd} 860.04n 0)
Xen_buffer en enable_source VDD 0 sg13g2_buf_2
Xen_b_buffer en_b enable_b_source VDD 0 sg13g2_buf_2
Vreset reset_source 0 pwl(0 0 1n 0 1.04n {vdd} 850n {vdd} 850.04n 0 852n 0 852.04n {vdd})
Xreset_buffer reset_b reset_source VDD 0 sg13g2_buf_2
Vring_reset ring_reset_source 0 pwl(0 {vdd} 1n {vdd} 1.04n 0 850n 0 850.04n {vdd} 852n {vdd} 852.04n 0)
Xring_reset_buffer ring_rst ring_reset_source VDD 0 sg13g2_buf_2

* Sweep p0 slowly up and down through stage 0 itself
* The stage inverts a slow ramp on its three inputs, so p0 crosses mid-rail in about 40 ns each way.
* After the sweeps p0 rises, the stage is frozen, and p0 rises again after the reset.
Vsweep sweep 0 pwl(0 {vdd} 10n {vdd} 410n 0 420n 0 820n {vdd} 830n {vdd} 832n 0 845n 0 847n {vdd} 865n {vdd} 867n 0)
Rsweep sweep stage_in 10k
Xstage stage_in stage_in stage_in p0 tap0 en en_b VDD 0 gro_stage_read
Cwire_p0 p0 0 2f $ estimated wire load, as in the ring

* Reset p0 as the ring does
* The tap follows p0 on the supplies, so the trigger clears only once the reset has pulled p0 low.
XMreset_p0 p0 ring_rst 0 0 sg13_lv_nmos w=0.15u l=0.13u $ the ring's reset device on p0

* Schmitt trigger latch on the tap, loaded like the first buffer of s
Xtrigger tap0 trigger reset_b VDD 0 schmitt
Xload trigger_load trigger VDD 0 sg13g2_inv_1

.control
set num_threads=1
save v(p0) v(trigger)
tran 10p 880n 0 20p

* Read p0 where the trigger output crosses mid-rail each way
meas tran rise_at when v(trigger)=$&half rise=1
meas tran fall_at when v(trigger)=$&half fall=1 td=$&rise_at
meas tran rise_v find v(p0) at=$&rise_at
meas tran fall_v find v(p0) at=$&fall_at
let hysteresis_v = rise_v - fall_v
echo rise_v = $&rise_v
echo fall_v = $&fall_v
echo hysteresis_v = $&hysteresis_v

* Check that the ring reset clears a high trigger, and that the next rise of p0 sets it again
meas tran before_reset find v(trigger) at=849n
meas tran after_reset find v(trigger) at=858n
meas tran set_again when v(trigger)=$&half rise=1 td=861n
let reset_clears = (before_reset gt half) and (after_reset lt 0.1 * half)
let rises_after_reset = set_again gt 861e-9
echo reset_clears = $&reset_clears
echo rises_after_reset = $&rises_after_reset
.endc
.end
