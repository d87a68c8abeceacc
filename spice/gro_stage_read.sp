* Gated multipath ring stage that reads p0
.subckt gro_stage_read in1 in3 in5 out tap en en_b VDD VSS
Xdrive in1 in3 in5 out rail_p rail_n en en_b VDD VSS gro_drive

* Tap the output on the supplies
* The tap follows p0 while the ring is frozen, so an edge of p0 that has begun at a freeze finishes in the trigger, and the count always agrees with p0. On the gated rails the trigger's feedback undid a half-switched tap during the freeze, and the restart then lost a count. The price is this inverter's current while p0 is frozen mid-rail.
XMPT tap out VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ the gate of every stage's tap, so that p0 sees the load of every node
XMNT tap out VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ as the PMOS
.ends
