* Calibration launch flip-flop
.subckt launch_flop d clock_gate_b clear_b clear_i q VDD VSS

* Buffer the launch clock
* Each flip-flop has its own clock inverters. A shared pair would see the idle flip-flop's
* pass gates, whose gate charge depends on its state, and the two launches would differ by
* several picoseconds.
XMK1 clock_b clock_gate_b VSS VSS sg13_lv_nmos w=4u l=0.26u $ launch edge, long and wide for matching
XMK2 clock_b clock_gate_b VDD VDD sg13_lv_pmos w=4u l=0.26u $ releases the launch edge, long for matching
XMK3 clock clock_b VSS VSS sg13_lv_nmos w=3u l=0.26u $ releases the launch edge, long for matching
XMK4 clock clock_b VDD VDD sg13_lv_pmos w=12u l=0.26u $ launch edge, drives the 6u pass gates

* Master latch, open while the clock gate is low
XMM1 d clock_b m1 VSS sg13_lv_nmos w=0.3u l=0.13u $ master input, not timed
XMM2 d clock m1 VDD sg13_lv_pmos w=0.3u l=0.13u $ master input, not timed
XMM3 m2 m1 VDD VDD sg13_lv_pmos w=1u l=0.26u $ holds the idle level, long like its pair
XMM4 m2 clear_b VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ reset only
XMM5 m2 m1 ma VSS sg13_lv_nmos w=6u l=0.26u $ drives the launch edge, long and wide for matching
XMM6 ma clear_b VSS VSS sg13_lv_nmos w=6u l=0.26u $ in series with the launch edge, long and wide for matching
XMM7 m1 m2 mp VDD sg13_lv_pmos w=0.15u l=0.13u $ weak keeper
XMM8 mp clock_b VDD VDD sg13_lv_pmos w=0.15u l=0.13u $ weak keeper
XMM9 m1 m2 mn VSS sg13_lv_nmos w=0.15u l=0.13u $ weak keeper
XMM10 mn clock VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ weak keeper

* Slave latch, passes the launch edge
XMS1 m2 clock s1 VSS sg13_lv_nmos w=6u l=0.26u $ passes the launch edge, long and wide for matching
XMS2 m2 clock_b s1 VDD sg13_lv_pmos w=6u l=0.26u $ passes the launch edge, long and wide for matching
XMS3 s2 s1 sp VDD sg13_lv_pmos w=0.3u l=0.13u $ state only
XMS4 sp clear_i VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ state only
XMS5 s2 s1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ state only
XMS6 s2 clear_i VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ state only
XMS7 s1 s2 sq VDD sg13_lv_pmos w=0.15u l=0.26u $ weak keeper, long for matching
XMS8 sq clock VDD VDD sg13_lv_pmos w=0.15u l=0.26u $ weak keeper, long for matching
XMS9 s1 s2 sn VSS sg13_lv_nmos w=0.15u l=0.26u $ weak keeper, long for matching
XMS10 sn clock_b VSS VSS sg13_lv_nmos w=0.15u l=0.26u $ weak keeper, long for matching

* Drive the launch edge
XMD1 q s1 VSS VSS sg13_lv_nmos w=0.5u l=0.5u $ returns low only, weak so it barely fights the launch edge
XMD2 q s1 VDD VDD sg13_lv_pmos w=8u l=0.26u $ launch edge driver, long and wide for matching
.ends
