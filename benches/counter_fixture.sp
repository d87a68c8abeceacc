* khogro counter fixture

* counter with its clock driver, following readout buffers and kit loads
.subckt counter_fixture clock_source supply
Xclock_buffer clock clock_source supply 0 sg13g2_buf_4
Xcount clock q0 q1 q2 q3 q4 q5 q6 q7 supply 0 cnt8
Xread0 q0 b0 0 supply 0 supply supply 0 rdbuf
Xread1 q1 b1 0 supply 0 supply supply 0 rdbuf
Xread2 q2 b2 0 supply 0 supply supply 0 rdbuf
Xread3 q3 b3 0 supply 0 supply supply 0 rdbuf
Xread4 q4 b4 0 supply 0 supply supply 0 rdbuf
Xread5 q5 b5 0 supply 0 supply supply 0 rdbuf
Xread6 q6 b6 0 supply 0 supply supply 0 rdbuf
Xread7 q7 b7 0 supply 0 supply supply 0 rdbuf
Xload0 l0 b0 supply 0 sg13g2_inv_1
Xload1 l1 b1 supply 0 sg13g2_inv_1
Xload2 l2 b2 supply 0 sg13g2_inv_1
Xload3 l3 b3 supply 0 sg13g2_inv_1
Xload4 l4 b4 supply 0 sg13g2_inv_1
Xload5 l5 b5 supply 0 sg13g2_inv_1
Xload6 l6 b6 supply 0 sg13g2_inv_1
Xload7 l7 b7 supply 0 sg13g2_inv_1
.ends
