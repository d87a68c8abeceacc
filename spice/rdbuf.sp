* Readout buffer
.subckt rdbuf in out hold hold_b clear clear_b VDD VSS

* Hold the input stage off while hold is high
* The ring's buffers take hold from en, so they stay still while the ring runs at 3 GHz and resolve once it is frozen, long before done rises. Tie hold low and hold_b high for a buffer that always follows.
XMNE x hold_b xn VSS sg13_lv_nmos w=0.3u l=0.13u $ between x and the input, so the running input does not couple into x
XMPE x hold xp VDD sg13_lv_pmos w=0.3u l=0.13u

* Set x while held
* A held x kept the state from before the window, so a ring node frozen between the thresholds read as that stale state.
* Setting x makes every reading resolve from one state. clear sets x low, so the node reads high unless it is below the
* lower threshold, and clear_b sets x high, so it reads low unless it is above the upper one. Alternate ring nodes take
* opposite settings, because alternate nodes move in opposite directions, and a node frozen mid-edge then reads the same
* side of its edge on every node. Tie clear low and clear_b high in a buffer that is never held.
XMNR x clear VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum, x has under 1 fF
XMPR x clear_b VDD VDD sg13_lv_pmos w=0.15u l=0.13u $ minimum, the same load on x in every buffer

* starved input stage with state bypass, a Schmitt trigger on x
XMN1 xn in ns VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum gate, input under 1 fF
XMNS ns VDD VSS VSS sg13_lv_nmos w=0.15u l=4u $ starves the pull-down, about 1 uA with a mid-rail input
XMNF ns y VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ bypass closes once x is low, holding it there
XMP1 xp in ps VDD sg13_lv_pmos w=0.15u l=0.13u $ minimum gate, input under 1 fF
XMPS ps VSS VDD VDD sg13_lv_pmos w=0.3u l=2u $ starves the pull-up, its channel charge matches the pull-down side
XMPF ps y VDD VDD sg13_lv_pmos w=0.15u l=0.13u $ bypass closes once x is high, holding it there
XMN2 y x VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ feedback inverter, light load on x
XMP2 y x VDD VDD sg13_lv_pmos w=0.15u l=0.13u

* output driver for one kit cell input
XMN4 z y VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMP4 z y VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XMN5 out z VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMP5 out z VDD VDD sg13_lv_pmos w=0.3u l=0.13u
.ends
