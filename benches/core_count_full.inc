* Core counter at 255
* Start with q0 high, because then stage 0's first toggle is the rising qn0, which needs the longer pulse of s.
.ic v(xcore.q0)={vdd} v(xcore.xcnt.qn0)=0 v(xcore.xcnt.x0.n1)={vdd} v(xcore.xcnt.x0.n2)={vdd}
.ic v(xcore.q1)={vdd} v(xcore.xcnt.qn1)=0 v(xcore.xcnt.x1.n1)={vdd} v(xcore.xcnt.x1.n2)={vdd}
.ic v(xcore.q2)={vdd} v(xcore.xcnt.qn2)=0 v(xcore.xcnt.x2.n1)={vdd} v(xcore.xcnt.x2.n2)={vdd}
.ic v(xcore.q3)={vdd} v(xcore.xcnt.qn3)=0 v(xcore.xcnt.x3.n1)={vdd} v(xcore.xcnt.x3.n2)={vdd}
.ic v(xcore.q4)={vdd} v(xcore.xcnt.qn4)=0 v(xcore.xcnt.x4.n1)={vdd} v(xcore.xcnt.x4.n2)={vdd}
.ic v(xcore.q5)={vdd} v(xcore.xcnt.qn5)=0 v(xcore.xcnt.x5.n1)={vdd} v(xcore.xcnt.x5.n2)={vdd}
.ic v(xcore.q6)={vdd} v(xcore.xcnt.qn6)=0 v(xcore.xcnt.x6.n1)={vdd} v(xcore.xcnt.x6.n2)={vdd}
.ic v(xcore.q7)={vdd} v(xcore.xcnt.qn7)=0 v(xcore.xcnt.x7.n1)={vdd} v(xcore.xcnt.x7.n2)={vdd}
