* Schmitt trigger latch
.subckt schmitt in out reset_b VDD VSS

* Invert the tap
XMN1 out in VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMP1 out in VDD VDD sg13_lv_pmos w=0.3u l=0.13u

* Hold the tap against the tap inverter
* The tap inverter of stage 0 drives in, and it must overcome this feedback to flip the latch, which sets the hysteresis on p0. It stays on while the ring is frozen and the tap inverter is off, so an edge that has begun finishes.
* The long devices sit on the rail side with their gates tied off. On out, their gate charge kept the trigger from following the running ring.
XMN2 in out keep_n VSS sg13_lv_nmos w=0.15u l=0.13u
XMN3 keep_n VDD VSS VSS sg13_lv_nmos w=0.15u l=1.5u $ long, it sets the falling threshold against the doubled tap
XMP2 in out keep_p VDD sg13_lv_pmos w=0.15u l=0.13u
XMP3 keep_p VSS VDD VDD sg13_lv_pmos w=0.15u l=0.3u $ short, the thresholds sit about equally far from mid-rail

* Force the output low with the ring reset
* The reset holds p0 low, so the trigger must be low too, or the first rise of p0 gives no edge of s.
XMP4 in reset_b VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ overrides the 3 um feedback NMOS
.ends
