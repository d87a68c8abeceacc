* Gated ring with estimated wire loads
.subckt osc en en_b ring_rst p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 s VDD VSS
.include osc_ring.sp
Xring en en_b ring_rst p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 s VDD VSS osc_ring

* Add estimated wire loads
* The drawn core's extraction gives 5.8 to 7.7 fF on each ring node. The whole-circuit benches simulate this schematic until they are rerun on the extraction.
Cwire_p0 p0 VSS 7f
Cwire_p1 p1 VSS 7f
Cwire_p2 p2 VSS 7f
Cwire_p3 p3 VSS 7f
Cwire_p4 p4 VSS 7f
Cwire_p5 p5 VSS 7f
Cwire_p6 p6 VSS 7f
Cwire_p7 p7 VSS 7f
Cwire_p8 p8 VSS 7f
Cwire_p9 p9 VSS 7f
Cwire_p10 p10 VSS 7f
Cwire_p11 p11 VSS 7f
Cwire_p12 p12 VSS 7f
Cwire_p13 p13 VSS 7f
Cwire_p14 p14 VSS 7f
.ends
