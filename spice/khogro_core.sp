* khogro analog core
.subckt khogro_core start stop cal_start_d cal_stop_d cal_sel ref_clk ring_rst
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 
+ cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 cnt7 sb done_out tog_out VDD VSS

* gate pulse
Xpulse start stop cal_start_d cal_stop_d cal_sel ref_clk ring_rst en en_b done tog VDD VSS pulse_gen

* ring and counter
Xosc en en_b ring_rst p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 s VDD VSS osc
Xcnt s q0 q1 q2 q3 q4 q5 q6 q7 VDD VSS cnt8

* readout buffers
* Hold the ring, Schmitt and counter buffers while the ring runs. done and tog always follow.
Xread_p0 p0 ph0 en en_b en VDD VDD VSS rdbuf
Xread_p1 p1 ph1 en en_b VSS en_b VDD VSS rdbuf
Xread_p2 p2 ph2 en en_b en VDD VDD VSS rdbuf
Xread_p3 p3 ph3 en en_b VSS en_b VDD VSS rdbuf
Xread_p4 p4 ph4 en en_b en VDD VDD VSS rdbuf
Xread_p5 p5 ph5 en en_b VSS en_b VDD VSS rdbuf
Xread_p6 p6 ph6 en en_b en VDD VDD VSS rdbuf
Xread_p7 p7 ph7 en en_b VSS en_b VDD VSS rdbuf
Xread_p8 p8 ph8 en en_b en VDD VDD VSS rdbuf
Xread_p9 p9 ph9 en en_b VSS en_b VDD VSS rdbuf
Xread_p10 p10 ph10 en en_b en VDD VDD VSS rdbuf
Xread_p11 p11 ph11 en en_b VSS en_b VDD VSS rdbuf
Xread_p12 p12 ph12 en en_b en VDD VDD VSS rdbuf
Xread_p13 p13 ph13 en en_b VSS en_b VDD VSS rdbuf
Xread_p14 p14 ph14 en en_b en VDD VDD VSS rdbuf
Xread_q0 q0 cnt0 en en_b en VDD VDD VSS rdbuf
Xread_q1 q1 cnt1 en en_b en VDD VDD VSS rdbuf
Xread_q2 q2 cnt2 en en_b en VDD VDD VSS rdbuf
Xread_q3 q3 cnt3 en en_b en VDD VDD VSS rdbuf
Xread_q4 q4 cnt4 en en_b en VDD VDD VSS rdbuf
Xread_q5 q5 cnt5 en en_b en VDD VDD VSS rdbuf
Xread_q6 q6 cnt6 en en_b en VDD VDD VSS rdbuf
Xread_q7 q7 cnt7 en en_b en VDD VDD VSS rdbuf
Xread_s s sb en en_b en VDD VDD VSS rdbuf
Xread_done done done_out VSS VDD VSS VDD VDD VSS rdbuf
Xread_tog tog tog_out VSS VDD VSS VDD VDD VSS rdbuf
.ends
