* Gated multipath ring stage drive
.subckt gro_drive in1 in3 in5 out rail_p rail_n en en_b VDD VSS

* Gate the stage
* Size both switches at about two and a half times the inverter widths below them. Every window charges all 30 switch gates once, so wider switches cost enable drive current, and narrower ones slow the stage at ss.
XMH rail_p en_b VDD VDD sg13_lv_pmos w=7.5u l=0.13u ng=4 $ header, three PMOS in parallel below it
XMF rail_n en VSS VSS sg13_lv_nmos w=4.2u l=0.13u ng=2 $ footer, three NMOS in parallel above it

* Drive from the previous node
XMP1 out in1 rail_p VDD sg13_lv_pmos w=0.2u l=0.13u $ weak, it keeps the ring in its fundamental mode
XMN1 out in1 rail_n VSS sg13_lv_nmos w=0.15u l=0.13u

* Drive from three nodes back
XMP3 out in3 rail_p VDD sg13_lv_pmos w=0.5u l=0.13u
XMN3 out in3 rail_n VSS sg13_lv_nmos w=0.31u l=0.13u

* Drive from five nodes back
* The NMOS widths balance rise and fall at ss between -20 C and 85 C, where the stage delay is tightest.
XMP5 out in5 rail_p VDD sg13_lv_pmos w=0.97u l=0.13u $ strongest path, it sets the speed
XMN5 out in5 rail_n VSS sg13_lv_nmos w=0.63u l=0.13u
.ends
