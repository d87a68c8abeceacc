* Input and calibration edge multiplexer
.subckt edge_mux input calibration sel sel_b out VDD VSS

* Select one source
* Each source has one timed stack, and everything after merged_b is shared by both
* sources, so only the stacks differ between the input and calibration edges.
XMA1 merged_b input input_stack VSS sg13_lv_nmos w=4u l=0.26u $ timed edge, wide for matching
XMA2 input_stack sel_b VSS VSS sg13_lv_nmos w=4u l=0.26u $ in series with the timed edge, wide for matching
XMB1 merged_b calibration calibration_stack VSS sg13_lv_nmos w=4u l=0.26u $ timed edge, wide for matching
XMB2 calibration_stack sel VSS VSS sg13_lv_nmos w=4u l=0.26u $ in series with the timed edge, wide for matching

* Return high
* The pull-up is split into two half networks in swapped order, so both sources see the
* same devices. It only returns merged_b high, so it is kept weak, which also keeps it
* from fighting the timed fall.
XMC1 merged_b input pull_a VDD sg13_lv_pmos w=0.5u l=0.26u $ return only, weak
XMC2 merged_b sel_b pull_a VDD sg13_lv_pmos w=0.5u l=0.26u $ return only, weak
XMC3 pull_a calibration VDD VDD sg13_lv_pmos w=0.5u l=0.26u $ return only, weak
XMC4 pull_a sel VDD VDD sg13_lv_pmos w=0.5u l=0.26u $ return only, weak
XMC5 merged_b calibration pull_b VDD sg13_lv_pmos w=0.5u l=0.26u $ return only, weak
XMC6 merged_b sel pull_b VDD sg13_lv_pmos w=0.5u l=0.26u $ return only, weak
XMC7 pull_b input VDD VDD sg13_lv_pmos w=0.5u l=0.26u $ return only, weak
XMC8 pull_b sel_b VDD VDD sg13_lv_pmos w=0.5u l=0.26u $ return only, weak

* Drive the edge gate
XMO1 out merged_b VDD VDD sg13_lv_pmos w=2u l=0.13u $ timed edge, shared by both sources, so its mismatch cancels
XMO2 out merged_b VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ returns low
.ends
