* Gated multipath ring oscillator core
.subckt osc_ring en en_b ring_rst p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 s VDD VSS
.include gro_drive.sp
.include gro_stage.sp
.include gro_stage_read.sp
.include schmitt.sp

* Ring stages, each node driven from one, three and five nodes back
Xstage0 p14 p12 p10 p0 tap0 en en_b VDD VSS gro_stage_read
Xstage1 p0 p13 p11 p1 tap1 en en_b VDD VSS gro_stage
Xstage2 p1 p14 p12 p2 tap2 en en_b VDD VSS gro_stage
Xstage3 p2 p0 p13 p3 tap3 en en_b VDD VSS gro_stage
Xstage4 p3 p1 p14 p4 tap4 en en_b VDD VSS gro_stage
Xstage5 p4 p2 p0 p5 tap5 en en_b VDD VSS gro_stage
Xstage6 p5 p3 p1 p6 tap6 en en_b VDD VSS gro_stage
Xstage7 p6 p4 p2 p7 tap7 en en_b VDD VSS gro_stage
Xstage8 p7 p5 p3 p8 tap8 en en_b VDD VSS gro_stage
Xstage9 p8 p6 p4 p9 tap9 en en_b VDD VSS gro_stage
Xstage10 p9 p7 p5 p10 tap10 en en_b VDD VSS gro_stage
Xstage11 p10 p8 p6 p11 tap11 en en_b VDD VSS gro_stage
Xstage12 p11 p9 p7 p12 tap12 en en_b VDD VSS gro_stage
Xstage13 p12 p10 p8 p13 tap13 en en_b VDD VSS gro_stage
Xstage14 p13 p11 p9 p14 tap14 en en_b VDD VSS gro_stage

* Invert ring reset
XMRN ring_rst_b ring_rst VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMRP ring_rst_b ring_rst VDD VDD sg13_lv_pmos w=0.6u l=0.13u

* Reset even nodes low and odd nodes high
* Give every node one NMOS and one PMOS, the unused one held off, so that all nodes see the same load.
XMRN0 p0 ring_rst VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum, the gated ring does not fight it
XMRP0 p0 VDD VDD VDD sg13_lv_pmos w=0.15u l=0.13u $ dummy
XMRN1 p1 VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ dummy
XMRP1 p1 ring_rst_b VDD VDD sg13_lv_pmos w=0.15u l=0.13u $ minimum, the gated ring does not fight it
XMRN2 p2 ring_rst VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum, the gated ring does not fight it
XMRP2 p2 VDD VDD VDD sg13_lv_pmos w=0.15u l=0.13u $ dummy
XMRN3 p3 VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ dummy
XMRP3 p3 ring_rst_b VDD VDD sg13_lv_pmos w=0.15u l=0.13u $ minimum, the gated ring does not fight it
XMRN4 p4 ring_rst VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum, the gated ring does not fight it
XMRP4 p4 VDD VDD VDD sg13_lv_pmos w=0.15u l=0.13u $ dummy
XMRN5 p5 VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ dummy
XMRP5 p5 ring_rst_b VDD VDD sg13_lv_pmos w=0.15u l=0.13u $ minimum, the gated ring does not fight it
XMRN6 p6 ring_rst VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum, the gated ring does not fight it
XMRP6 p6 VDD VDD VDD sg13_lv_pmos w=0.15u l=0.13u $ dummy
XMRN7 p7 VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ dummy
XMRP7 p7 ring_rst_b VDD VDD sg13_lv_pmos w=0.15u l=0.13u $ minimum, the gated ring does not fight it
XMRN8 p8 ring_rst VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum, the gated ring does not fight it
XMRP8 p8 VDD VDD VDD sg13_lv_pmos w=0.15u l=0.13u $ dummy
XMRN9 p9 VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ dummy
XMRP9 p9 ring_rst_b VDD VDD sg13_lv_pmos w=0.15u l=0.13u $ minimum, the gated ring does not fight it
XMRN10 p10 ring_rst VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum, the gated ring does not fight it
XMRP10 p10 VDD VDD VDD sg13_lv_pmos w=0.15u l=0.13u $ dummy
XMRN11 p11 VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ dummy
XMRP11 p11 ring_rst_b VDD VDD sg13_lv_pmos w=0.15u l=0.13u $ minimum, the gated ring does not fight it
XMRN12 p12 ring_rst VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum, the gated ring does not fight it
XMRP12 p12 VDD VDD VDD sg13_lv_pmos w=0.15u l=0.13u $ dummy
XMRN13 p13 VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ dummy
XMRP13 p13 ring_rst_b VDD VDD sg13_lv_pmos w=0.15u l=0.13u $ minimum, the gated ring does not fight it
XMRN14 p14 ring_rst VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum, the gated ring does not fight it
XMRP14 p14 VDD VDD VDD sg13_lv_pmos w=0.15u l=0.13u $ dummy

* Read p0
* The tap inverter of stage 0 and this latch make the Schmitt trigger. The tap inverter sits on the supplies and follows p0 while the ring is frozen, and the latch, the buffers below and the counter run on, so the count settles to agree with p0.
Xtrigger tap0 trigger ring_rst_b VDD VSS schmitt

* Buffer the trigger output
XMBN1 trigger_b trigger VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMBP1 trigger_b trigger VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMBN2 s trigger_b VSS VSS sg13_lv_nmos w=0.8u l=0.13u $ drives the counter clock and one readout buffer
XMBP2 s trigger_b VDD VDD sg13_lv_pmos w=1.6u l=0.13u
.ends
