* Gated multipath ring stage
.subckt gro_stage in1 in3 in5 out tap en en_b VDD VSS
Xdrive in1 in3 in5 out rail_p rail_n en en_b VDD VSS gro_drive

* Tap the output
* Every stage carries this inverter, so every node sees the same load. Here it drives nothing, and on the gated rails it draws nothing from a frozen node at mid-rail. Stage 0 is the reading stage, whose tap drives the Schmitt trigger from the supplies.
XMPT tap out rail_p VDD sg13_lv_pmos w=0.6u l=0.13u $ twice minimum, as the reading stage's tap, which must swing the trigger within the low half period at ss
XMNT tap out rail_n VSS sg13_lv_nmos w=0.3u l=0.13u $ twice minimum, as the PMOS
.ends
