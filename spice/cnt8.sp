* 8-bit ripple counter
.include tspc_tff.sp
.subckt cnt8 s q0 q1 q2 q3 q4 q5 q6 q7 VDD VSS

* Buffer s for the first stage
* The first pulse of s after a ring reset is narrower and lower than the running ones, and stage 0 needs a wide
* pulse to raise qn0. Taking the stage's 2.4 um of clock gates off s lets the trigger's buffer swing s to the rail,
* and the buffer passes the stage a full-swing pulse.
XMB1N s_bar s VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ trips below mid-rail, so a low pulse still passes
XMB1P s_bar s VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ at 0.45 um s_bar rose too slowly for 6.6 GHz at ff
XMB2N clock0 s_bar VSS VSS sg13_lv_nmos w=1.0u l=0.13u $ at 0.6 um the late fall shortened the low phase, and 2.5 GHz failed at ss
XMB2P clock0 s_bar VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ drives the stage's clock gates

* each stage is clocked by the rising qn of the stage below, when its q falls
X0 clock0 q0 qn0 VDD VSS tspc_tff
X1 qn0 q1 qn1 VDD VSS tspc_tff
X2 qn1 q2 qn2 VDD VSS tspc_tff
X3 qn2 q3 qn3 VDD VSS tspc_tff
X4 qn3 q4 qn4 VDD VSS tspc_tff
X5 qn4 q5 qn5 VDD VSS tspc_tff
X6 qn5 q6 qn6 VDD VSS tspc_tff
X7 qn6 q7 qn7 VDD VSS tspc_tff
.ends
