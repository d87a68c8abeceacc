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
XMN4 qn clk c VSS sg13_lv_nmos w=0.8u l=0.13u $ at 0.4 um qn fell too slowly at ss and rested at 0.2 to 0.4 V
XMN5 c n2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ narrower than XMN4, since it loads n2
* count output
XMN6 q qn VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ drives one readout buffer
XMP6 q qn VDD VDD sg13_lv_pmos w=0.3u l=0.13u

* keep qn while clk is low
* The keeper also gives the operating point a defined qn, which failed to converge at -20 C without it.
XMK1 qn q VSS VSS sg13_lv_nmos w=0.15u l=2u $ weak, loses to the output stage
XMK2 qn q VDD VDD sg13_lv_pmos w=0.15u l=2u $ weak, loses to the output stage

* delay clk for the pull-down keepers
XMD1P clkd1 clk VDD VDD sg13_lv_pmos w=0.15u l=0.13u $ minimum load on clk
XMD1N clkd1 clk VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMD2P clkd2 clkd1 VDD VDD sg13_lv_pmos w=0.15u l=1u $ long, so the keepers wait until n2 has evaluated
XMD2N clkd2 clkd1 VSS VSS sg13_lv_nmos w=0.15u l=1u

* enable the pull-down keepers while clk is high, after the delay
XMKA kn clk ke VSS sg13_lv_nmos w=0.15u l=0.13u $ lets go at once when clk falls, so nothing fights the precharge
XMKB ke clkd2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* keep n1 and n2 while clk is high
* Each keeper is gated so that it never fights an edge, and all are minimum size.
* With clk high n1 rests low, and XMK5 holds it there once n2 has had time to fall.
* c is high only when n2 is low and qn high, and stays low while qn falls, so XMK4 holds a low n2 without a race.
* The pull-up stack conducts only with qn and n1 both low, which never happens while n2 evaluates.
XMK5 n1 q kn VSS sg13_lv_nmos w=0.15u l=0.13u
XMK4 n2 c kn VSS sg13_lv_nmos w=0.15u l=0.13u
XMK3 k3 qn VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XMK6 n2 n1 k3 VDD sg13_lv_pmos w=0.15u l=0.13u
.ends
