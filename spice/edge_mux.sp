* Input and calibration edge multiplexer
.subckt edge_mux input calibration sel sel_b out VDD VSS

* Gate each source
* Each data input sits at the same place in its first NAND, so both paths see the same gates.
XMA1 input_b input VDD VDD sg13_lv_pmos w=1u l=0.13u $ returns low, not timed
XMA2 input_b sel_b VDD VDD sg13_lv_pmos w=1u l=0.13u $ returns low, not timed
XMA3 input_b input input_stack VSS sg13_lv_nmos w=3u l=0.26u $ timed edge, long for matching
XMA4 input_stack sel_b VSS VSS sg13_lv_nmos w=3u l=0.26u $ in series with the timed edge, long for matching
XMB1 calibration_b calibration VDD VDD sg13_lv_pmos w=1u l=0.13u $ returns low, not timed
XMB2 calibration_b sel VDD VDD sg13_lv_pmos w=1u l=0.13u $ returns low, not timed
XMB3 calibration_b calibration calibration_stack VSS sg13_lv_nmos w=3u l=0.26u $ timed edge, long for matching
XMB4 calibration_stack sel VSS VSS sg13_lv_nmos w=3u l=0.26u $ in series with the timed edge, long for matching

* Merge the two
* The output NAND has two half stacks in swapped order, so both paths see the same gates.
XMO1 out input_b VDD VDD sg13_lv_pmos w=3u l=0.26u $ timed edge, long for matching
XMO2 out calibration_b VDD VDD sg13_lv_pmos w=3u l=0.26u $ timed edge, long for matching
XMO3 out input_b stack_a VSS sg13_lv_nmos w=0.5u l=0.13u $ half stack, returns low
XMO4 stack_a calibration_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ half stack, returns low
XMO5 out calibration_b stack_b VSS sg13_lv_nmos w=0.5u l=0.13u $ half stack, returns low
XMO6 stack_b input_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ half stack, returns low
.ends
