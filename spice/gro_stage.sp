* Gated multipath ring stage
.subckt gro_stage in1 in3 in5 out en en_b VDD VSS

* Gate the stage
* Size both switches at about three times the inverter widths below them. At w=4u and 2u the stage was a third slower at ss.
XMH rail_p en_b VDD VDD sg13_lv_pmos w=10u l=0.13u ng=4 $ header, three PMOS in parallel below it
XMF rail_n en VSS VSS sg13_lv_nmos w=5u l=0.13u ng=2 $ footer, three NMOS in parallel above it

* Drive from the previous node
XMP1 out in1 rail_p VDD sg13_lv_pmos w=0.35u l=0.13u $ weak, it keeps the ring in its fundamental mode
XMN1 out in1 rail_n VSS sg13_lv_nmos w=0.2u l=0.13u

* Drive from three nodes back
XMP3 out in3 rail_p VDD sg13_lv_pmos w=0.9u l=0.13u
XMN3 out in3 rail_n VSS sg13_lv_nmos w=0.5u l=0.13u

* Drive from five nodes back
XMP5 out in5 rail_p VDD sg13_lv_pmos w=1.75u l=0.13u $ strongest path, it sets the speed
XMN5 out in5 rail_n VSS sg13_lv_nmos w=1u l=0.13u
.ends
