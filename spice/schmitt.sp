* Schmitt trigger
.subckt schmitt in out en en_b VDD VSS

* Gate the trigger with the ring
* Switch the trigger off with the ring, because a frozen node near mid-rail would draw microamperes through it.
XMH rail_p en_b VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XMF rail_n en VSS VSS sg13_lv_nmos w=0.4u l=0.13u

* Pull down
XMN1 stack_n in rail_n VSS sg13_lv_nmos w=0.2u l=0.13u $ small, every ring node carries a copy
XMN2 out_b in stack_n VSS sg13_lv_nmos w=0.2u l=0.13u
XMN3 stack_n out_b rail_p VSS sg13_lv_nmos w=0.15u l=0.5u $ feedback sets the rising threshold

* Pull up
XMP1 stack_p in rail_p VDD sg13_lv_pmos w=0.4u l=0.13u
XMP2 out_b in stack_p VDD sg13_lv_pmos w=0.4u l=0.13u
XMP3 stack_p out_b rail_n VDD sg13_lv_pmos w=0.15u l=0.5u $ feedback sets the falling threshold

* Invert the output
* Keep this inverter minimum, so that out_b carries the same load in the trigger and in its dummies.
XMN4 out out_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMP4 out out_b VDD VDD sg13_lv_pmos w=0.3u l=0.13u

* Hold out_b while the trigger is off
* Switch the keeper off while the trigger runs, so that it leaves the thresholds alone.
XMN5 out_b out keep_n VSS sg13_lv_nmos w=0.15u l=0.13u
XMN6 keep_n en_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMP5 out_b out keep_p VDD sg13_lv_pmos w=0.15u l=0.13u
XMP6 keep_p en VDD VDD sg13_lv_pmos w=0.15u l=0.13u
.ends
