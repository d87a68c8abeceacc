* Gated multipath ring oscillator
.subckt osc en en_b ring_rst p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 s VDD VSS
.include osc_ring.sp
Xring en en_b ring_rst p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 s VDD VSS osc_ring
.ends
