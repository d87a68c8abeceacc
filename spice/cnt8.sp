* 8-bit ripple counter
.include tspc_tff.sp
.subckt cnt8 s q0 q1 q2 q3 q4 q5 q6 q7 VDD VSS
* each stage is clocked by the rising qn of the stage below, when its q falls
X0 s q0 qn0 VDD VSS tspc_tff
X1 qn0 q1 qn1 VDD VSS tspc_tff
X2 qn1 q2 qn2 VDD VSS tspc_tff
X3 qn2 q3 qn3 VDD VSS tspc_tff
X4 qn3 q4 qn4 VDD VSS tspc_tff
X5 qn4 q5 qn5 VDD VSS tspc_tff
X6 qn5 q6 qn6 VDD VSS tspc_tff
X7 qn6 q7 qn7 VDD VSS tspc_tff
.ends
