* Start stop gate pulse generator
.subckt pulse_gen start stop cal_start_d cal_stop_d cal_sel ref_clk clear en en_b done tog VDD VSS
.include launch_flop.sp
.include edge_mux.sp

* Buffer clear
XMC1 clear_b clear VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ small, static most of the time
XMC2 clear_b clear VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ small, static most of the time
XMC3 clear_i clear_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ small, static most of the time
XMC4 clear_i clear_b VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ small, static most of the time

* Buffer select
XMS1 sel_b cal_sel VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ small, static during a conversion
XMS2 sel_b cal_sel VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ small, static during a conversion
XMS3 sel sel_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ small, static during a conversion
XMS4 sel sel_b VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ small, static during a conversion

* Gate launch clock
* The launch clock runs only while cal_sel is high, so its large matched devices cost no
* current during input conversions.
XMK1 launch_gate_b ref_clk launch_gate_n VSS sg13_lv_nmos w=4u l=0.13u $ shared, fast edge
XMK2 launch_gate_n sel VSS VSS sg13_lv_nmos w=4u l=0.13u $ shared, fast edge
XMK3 launch_gate_b ref_clk VDD VDD sg13_lv_pmos w=8u l=0.13u $ shared, drives both flip-flops' 4u clock inverters
XMK4 launch_gate_b sel VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ static

* Launch start and stop on the ref_clk falling edge
Xlaunch_start cal_start_d launch_gate_b clear_b clear_i cal_start VDD VSS launch_flop
Xlaunch_stop cal_stop_d launch_gate_b clear_b clear_i cal_stop VDD VSS launch_flop

* Select the input or the calibration edges
Xselect_start start cal_start sel sel_b start_sel VDD VSS edge_mux
Xselect_stop stop cal_stop sel sel_b stop_sel VDD VSS edge_mux

* Set open on the selected start
XMGA1 open_clock_b start_sel VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ local clock, edge sets en
XMGA2 open_clock_b start_sel VDD VDD sg13_lv_pmos w=0.8u l=0.13u $ local clock, edge sets en
XMGA3 open_clock open_clock_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ local clock, edge sets en
XMGA4 open_clock open_clock_b VDD VDD sg13_lv_pmos w=0.8u l=0.13u $ local clock, edge sets en
XMGA5 VDD open_clock_b open_m1 VSS sg13_lv_nmos w=0.3u l=0.13u $ master input, not timed
XMGA6 VDD open_clock open_m1 VDD sg13_lv_pmos w=0.3u l=0.13u $ master input, not timed
XMGA7 open_m2 open_m1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ master state only
XMGA8 open_m2 rearm_b VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ master state only
XMGA9 open_m2 open_m1 open_ma VSS sg13_lv_nmos w=0.6u l=0.13u $ drives the set edge
XMGA10 open_ma rearm_b VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ drives the set edge
XMGA11 open_m1 open_m2 open_mp VDD sg13_lv_pmos w=0.15u l=0.13u $ weak keeper
XMGA12 open_mp open_clock_b VDD VDD sg13_lv_pmos w=0.15u l=0.13u $ weak keeper
XMGA13 open_m1 open_m2 open_mn VSS sg13_lv_nmos w=0.15u l=0.13u $ weak keeper
XMGA14 open_mn open_clock VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ weak keeper
XMGA15 open_m2 open_clock open_s1 VSS sg13_lv_nmos w=0.6u l=0.13u $ passes the set edge
XMGA16 open_m2 open_clock_b open_s1 VDD sg13_lv_pmos w=0.6u l=0.13u $ passes the set edge
XMGA17 open open_s1 open_sp VDD sg13_lv_pmos w=0.6u l=0.13u $ drives the stop flip-flop input
XMGA18 open_sp rearm VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ drives the stop flip-flop input
XMGA19 open open_s1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ returns low at rearm only
XMGA20 open rearm VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ rearm
XMGA21 open_s1 open open_sq VDD sg13_lv_pmos w=0.15u l=0.13u $ weak keeper
XMGA22 open_sq open_clock VDD VDD sg13_lv_pmos w=0.15u l=0.13u $ weak keeper
XMGA23 open_s1 open open_sn VSS sg13_lv_nmos w=0.15u l=0.13u $ weak keeper
XMGA24 open_sn open_clock_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ weak keeper
XMGA25 open_s1 rearm_b VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ fast rearm

* Arm the stop once a start is seen
* The stop flip-flop samples the selected start's level as well as open, because open comes several gates after
* the start edge and a stop 0.3 ns behind its start then found the gate not yet open at tt.
XMGC1 armed_b start_sel armed_p VDD sg13_lv_pmos w=0.6u l=0.13u $ series pull-up, returns low at rearm only
XMGC2 armed_p open VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ series pull-up, returns low at rearm only
XMGC3 armed_b start_sel VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ arms on the start edge
XMGC4 armed_b open VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ holds the arm through a long window
XMGC5 armed armed_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ stop flip-flop input
XMGC6 armed armed_b VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ stop flip-flop input
XMGC7 VSS stop_sel VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ dummy, matches the arming load on start_sel
XMGC8 VDD stop_sel VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ dummy, matches the arming load on start_sel

* Set closed on the selected stop once armed
XMGB1 close_clock_b stop_sel VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ local clock, edge clears en
XMGB2 close_clock_b stop_sel VDD VDD sg13_lv_pmos w=0.8u l=0.13u $ local clock, edge clears en
XMGB3 close_clock close_clock_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ local clock, edge clears en
XMGB4 close_clock close_clock_b VDD VDD sg13_lv_pmos w=0.8u l=0.13u $ local clock, edge clears en
XMGB5 armed close_clock_b close_m1 VSS sg13_lv_nmos w=0.3u l=0.13u $ master input, not timed
XMGB6 armed close_clock close_m1 VDD sg13_lv_pmos w=0.3u l=0.13u $ master input, not timed
XMGB7 close_m2 close_m1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ master state only
XMGB8 close_m2 rearm_b VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ master state only
XMGB9 close_m2 close_m1 close_ma VSS sg13_lv_nmos w=0.6u l=0.13u $ drives the clear edge
XMGB10 close_ma rearm_b VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ drives the clear edge
XMGB11 close_m1 close_m2 close_mp VDD sg13_lv_pmos w=0.15u l=0.13u $ weak keeper
XMGB12 close_mp close_clock_b VDD VDD sg13_lv_pmos w=0.15u l=0.13u $ weak keeper
XMGB13 close_m1 close_m2 close_mn VSS sg13_lv_nmos w=0.15u l=0.13u $ weak keeper
XMGB14 close_mn close_clock VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ weak keeper
XMGB15 close_m2 close_clock close_s1 VSS sg13_lv_nmos w=0.6u l=0.13u $ passes the clear edge
XMGB16 close_m2 close_clock_b close_s1 VDD sg13_lv_pmos w=0.6u l=0.13u $ passes the clear edge
XMGB17 closed close_s1 close_sp VDD sg13_lv_pmos w=0.6u l=0.13u $ drives the clear edge
XMGB18 close_sp rearm VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ drives the clear edge
XMGB19 closed close_s1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ returns low at rearm only
XMGB20 closed rearm VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ rearm
XMGB21 close_s1 closed close_sq VDD sg13_lv_pmos w=0.15u l=0.13u $ weak keeper
XMGB22 close_sq close_clock VDD VDD sg13_lv_pmos w=0.15u l=0.13u $ weak keeper
XMGB23 close_s1 closed close_sn VSS sg13_lv_nmos w=0.15u l=0.13u $ weak keeper
XMGB24 close_sn close_clock_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ weak keeper
XMGB25 close_s1 rearm_b VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ fast rearm

* Combine open and not closed
* rearm holds the window low while both flip-flops reset, so their order cannot glitch en.
XMW1 window open_s1 window_p VDD sg13_lv_pmos w=3u l=0.13u $ series pull-up, sets en
XMW2 window_p closed window_q VDD sg13_lv_pmos w=3u l=0.13u $ series pull-up, sets en
XMW3 window_q rearm VDD VDD sg13_lv_pmos w=3u l=0.13u $ series pull-up, sets en
XMW4 window open_s1 VSS VSS sg13_lv_nmos w=0.8u l=0.13u $ holds en low while idle
XMW5 window closed VSS VSS sg13_lv_nmos w=0.8u l=0.13u $ clears en
XMW6 window rearm VSS VSS sg13_lv_nmos w=0.8u l=0.13u $ clears en at clear

* Split into true and complement
* The pass gate stands in for an inverter's delay, so en and en_b start from one node.
XMT1 window_b window VSS VSS sg13_lv_nmos w=2u l=0.13u $ split point, drives both branches
XMT2 window_b window VDD VDD sg13_lv_pmos w=4u l=0.13u $ split point, drives both branches
XMT3 gate_en_b window_b VSS VSS sg13_lv_nmos w=2.85u l=0.13u $ drives the larger en_b driver gate
XMT4 gate_en_b window_b VDD VDD sg13_lv_pmos w=5.1u l=0.13u $ drives the larger en_b driver gate
XMT5 window_b VDD gate_en VSS sg13_lv_nmos w=2.4u l=0.13u $ pass gate, matched to XMT3 and XMT4
XMT6 window_b VSS gate_en VDD sg13_lv_pmos w=3.55u l=0.13u $ pass gate, matched to XMT3 and XMT4
XMT7 gate_en gate_en_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ weak, aligns the two edges
XMT8 gate_en gate_en_b VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ weak, aligns the two edges
XMT9 gate_en_b gate_en VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ weak, aligns the two edges
XMT10 gate_en_b gate_en VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ weak, aligns the two edges

* Drive en and en_b
XMD1 en gate_en VSS VSS sg13_lv_nmos w=4.25u l=0.13u $ matched to XMD4 on 15 footer gates of 4.2u
XMD2 en gate_en VDD VDD sg13_lv_pmos w=8.5u l=0.13u $ matched to XMD3 on 15 footer gates of 4.2u
XMD3 en_b gate_en_b VSS VSS sg13_lv_nmos w=8.1u l=0.13u $ matched to XMD2 on 15 header gates of 7.5u
XMD4 en_b gate_en_b VDD VDD sg13_lv_pmos w=11.4u l=0.13u $ matched to XMD1 on 15 header gates of 7.5u

* Delay rearm
* Stages alternate a long pull-up and a long pull-down, so the closing edge ripples
* slowly and the release after rearm ripples fast. A single long device tracks the
* corners better than a stack or a starved stage.
XMR1 delay1 close_s1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ fast release
XMR2 delay1 close_s1 VDD VDD sg13_lv_pmos w=0.15u l=0.5u $ slow rise, sets the delay
XMR3 delay2 delay1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u $ fast release
XMR4 delay2 delay1 VSS VSS sg13_lv_nmos w=0.15u l=1u $ slow fall, sets the delay
XMR5 delay3 delay2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ fast release
XMR6 delay3 delay2 VDD VDD sg13_lv_pmos w=0.15u l=0.5u $ slow rise, sets the delay
XMR7 delay4 delay3 VDD VDD sg13_lv_pmos w=0.15u l=0.13u $ fast release
XMR8 delay4 delay3 VSS VSS sg13_lv_nmos w=0.15u l=1u $ slow fall, sets the delay
XMR9 delay5 delay4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ fast release
XMR10 delay5 delay4 VDD VDD sg13_lv_pmos w=0.15u l=0.5u $ slow rise, sets the delay
XMR11 delay6 delay5 VDD VDD sg13_lv_pmos w=0.15u l=0.13u $ fast release
XMR12 delay6 delay5 VSS VSS sg13_lv_nmos w=0.15u l=1u $ slow fall, sets the delay
XMR13 delay7 delay6 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ fast release
XMR14 delay7 delay6 VDD VDD sg13_lv_pmos w=0.15u l=0.5u $ slow rise, sets the delay
XMR15 delay8 delay7 VDD VDD sg13_lv_pmos w=0.15u l=0.13u $ fast release
XMR16 delay8 delay7 VSS VSS sg13_lv_nmos w=0.15u l=1u $ slow fall, sets the delay
XMR17 delay9 delay8 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ fast release
XMR18 delay9 delay8 VDD VDD sg13_lv_pmos w=0.15u l=0.5u $ slow rise, sets the delay
XMR19 delay10 delay9 VDD VDD sg13_lv_pmos w=0.15u l=0.13u $ fast release
XMR20 delay10 delay9 VSS VSS sg13_lv_nmos w=0.15u l=1u $ slow fall, sets the delay
XMR21 delay11 delay10 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ fast release
XMR22 delay11 delay10 VDD VDD sg13_lv_pmos w=0.15u l=0.5u $ slow rise, sets the delay
XMR23 delay12 delay11 VDD VDD sg13_lv_pmos w=0.15u l=0.13u $ fast release
XMR24 delay12 delay11 VSS VSS sg13_lv_nmos w=0.15u l=1u $ slow fall, sets the delay
XMR25 settled delay12 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ fast release
XMR26 settled delay12 VDD VDD sg13_lv_pmos w=0.15u l=0.5u $ slow rise, sets the delay

* Rearm on settled or clear
XMA1 rearm_b settled rearm_p VDD sg13_lv_pmos w=0.3u l=0.13u $ small, one edge a window
XMA2 rearm_p clear VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ small, one edge a window
XMA3 rearm_b settled VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ small, one edge a window
XMA4 rearm_b clear VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ small, one edge a window
XMA5 rearm rearm_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ drives seven reset gates
XMA6 rearm rearm_b VDD VDD sg13_lv_pmos w=0.8u l=0.13u $ drives seven reset gates

* Flag done when idle and settled
XMF1 done open done_p VDD sg13_lv_pmos w=0.6u l=0.13u $ series pull-up, drives the readout buffer
XMF2 done_p settled VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ series pull-up, drives the readout buffer
XMF3 done open VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ drives the readout buffer
XMF4 done settled VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ drives the readout buffer

* Toggle on each closed window
XMQ1 toggle_clock close_s1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ small, one edge a window
XMQ2 toggle_clock close_s1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ small, one edge a window
XMQ3 toggle_clock_b toggle_clock VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ small, one edge a window
XMQ4 toggle_clock_b toggle_clock VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ small, one edge a window
XMQ5 toggle_s1 toggle_clock_b toggle_m1 VSS sg13_lv_nmos w=0.3u l=0.13u $ state only
XMQ6 toggle_s1 toggle_clock toggle_m1 VDD sg13_lv_pmos w=0.3u l=0.13u $ state only
XMQ7 toggle_m2 toggle_m1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ state only
XMQ8 toggle_m2 clear_b VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ state only
XMQ9 toggle_m2 toggle_m1 toggle_ma VSS sg13_lv_nmos w=0.3u l=0.13u $ state only
XMQ10 toggle_ma clear_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ state only
XMQ11 toggle_m1 toggle_m2 toggle_mp VDD sg13_lv_pmos w=0.15u l=0.13u $ weak keeper
XMQ12 toggle_mp toggle_clock_b VDD VDD sg13_lv_pmos w=0.15u l=0.13u $ weak keeper
XMQ13 toggle_m1 toggle_m2 toggle_mn VSS sg13_lv_nmos w=0.15u l=0.13u $ weak keeper
XMQ14 toggle_mn toggle_clock VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ weak keeper
XMQ15 toggle_m2 toggle_clock toggle_s1 VSS sg13_lv_nmos w=0.3u l=0.13u $ state only
XMQ16 toggle_m2 toggle_clock_b toggle_s1 VDD sg13_lv_pmos w=0.3u l=0.13u $ state only
XMQ17 toggle_s2 toggle_s1 toggle_sp VDD sg13_lv_pmos w=0.3u l=0.13u $ state only
XMQ18 toggle_sp clear_i VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ state only
XMQ19 toggle_s2 toggle_s1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ state only
XMQ20 toggle_s2 clear_i VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ state only
XMQ21 toggle_s1 toggle_s2 toggle_sq VDD sg13_lv_pmos w=0.15u l=0.13u $ weak keeper
XMQ22 toggle_sq toggle_clock VDD VDD sg13_lv_pmos w=0.15u l=0.13u $ weak keeper
XMQ23 toggle_s1 toggle_s2 toggle_sn VSS sg13_lv_nmos w=0.15u l=0.13u $ weak keeper
XMQ24 toggle_sn toggle_clock_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ weak keeper
XMQ25 tog toggle_s1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ drives the readout buffer
XMQ26 tog toggle_s1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ drives the readout buffer
.ends
