* TSPC toggle flip-flop
.subckt tspc_tff clk q qn VDD VSS
* input stage, n1 follows the inverse of qn while clk is low
XMP1 a qn VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ light load on qn
XMP2 n1 clk a VDD sg13_lv_pmos w=0.5u l=0.13u $ its gate charge lifts n1 on the rising clk, which speeds XMN2
XMN1 n1 qn VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ light load on qn
* precharge stage, n2 falls on the rising clk when n1 is high
XMP3 n2 clk VDD VDD sg13_lv_pmos w=0.15u l=0.13u $ weak, so it fights the rising clk edge little
XMN2 n2 n1 b VSS sg13_lv_nmos w=0.5u l=0.13u
XMN3 b clk VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* output stage, qn follows the inverse of n2 while clk is high
XMP4 qn n2 VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ rising qn is the next stage's clock, on the ripple path
XMN4 qn clk c VSS sg13_lv_nmos w=0.4u l=0.13u $ falling qn must finish within a 100 ps clock pulse at 4.8 GHz
XMN5 c n2 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
* count output
XMN6 q qn VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ drives one readout buffer
XMP6 q qn VDD VDD sg13_lv_pmos w=0.3u l=0.13u
* keep qn while clk is low
* The keeper also gives the operating point a defined qn, which failed to converge at -20 C without it.
XMK1 qn q VSS VSS sg13_lv_nmos w=0.15u l=2u $ weak, loses to the output stage
XMK2 qn q VDD VDD sg13_lv_pmos w=0.15u l=2u $ weak, loses to the output stage
.ends
