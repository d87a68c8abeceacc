# Design notes

Each note records a failure met while the converter was designed, its cause and its fix.

## Logic and cosimulation

**Logic outputs stayed at zero in d_cosim.** The d_cosim code model delays its outputs by 1 ns unless told otherwise, so a measure taken within 1 ns of an input change read the old value. The convert bench sets `delay=10p` on the model, beside the explicit delays of every bridge.

**Port bits arrived in reverse order.** d_cosim gives the first node of an instance's vector to the most significant bit of the Verilog port. The wrapper keeps one input and one output vector, and the bench lists each vector from its top bit down.

**vlnggen built a library with no name.** vlnggen takes the library's name from the first file ending in `.v` and ignores `.sv` files for that. The Makefile copies the wrapper to `khogro_cosim.v` in the build folder before it calls vlnggen.

**Windows across a sampling edge were never read.** With direct sampling, a 2 ns window that straddles every rising edge of `ref_clk` keeps `done` low at each sampling edge, so no code appeared (second review, case S1). The logic now captures the core on the rising edge of `done` into four registers with a Gray pointer, and converts each capture against the one before.

**The convert bench read only the first code.** With one window every reference period, `valid` stays high through back-to-back codes, so a measure on its rising edges found one code. The bench now reads the latched code 5 ns after every rising edge of `ref_clk` while `valid` is high, and prints how many codes it read (row `convert_count`).

**Straddling windows raised overrange.** The first capture-based logic still counted low samples of `done` and flagged overrange after three of them, which a train of straddling windows reaches before its first capture crosses the synchroniser. The count now restarts on every capture, and overrange needs a fourth low sample with no capture since.

## Ring

**A gated two-path stage was 33 ps at tt.** With feed-forward from three nodes back only, the feed-forward inverter lost to the main inverter. A third inverter from five nodes back, with the widths weighted toward the longer paths, brought the stage to 18.9 ps at ss.

**Header and footer switches of 4 um and 2 um made the stage a third slower at ss.** The switches now are 10 um and 5 um, about three times the inverter widths below them.

**Rise and fall differed by 4.5 ps at ss.** The three inverters of a stage fight during a transition, and a small PMOS change reversed the difference. A PMOS to NMOS ratio of 1.75 with the 5 um footer balances them within 0.4 ps.

**Stage delays spread by 4% in a pattern of five.** The Schmitt trigger on p0 carried its output buffer and the dummies on the other nodes did not. The trigger now has a minimum output inverter inside the cell, and every other node carries the trigger's input gates.

**Frozen nodes near mid-rail drew microamperes through the Schmitt trigger.** The trigger is switched off with the ring, and a keeper holds its output while it is off. An always-on keeper had pulled the falling threshold to 0.04 V at ss and -20 C, so the keeper is switched off while the ring runs.

**The operating point failed at -20 C.** A held ring, the counter's dynamic nodes and the bistable readout buffers leave nodes with almost no leakage to define them. The benches that hold the ring or the counter start from zero volts (`uic`) and reset the ring first.

## Counter and readout

**The counter's qn floated with its clock low.** Besides the retention hazard of review finding R6, it also made the operating point fail. A weak keeper of 2 um length now holds qn. A 1 um keeper slowed the first stage below 4.8 GHz at tt.

**The first counter rippled 1.36 ns at ss.** The precharge PMOS fought slow clock edges and qn carried a heavy load. A 0.15 um precharge PMOS and a 1.2 um output PMOS brought the ripple down. With the keeper it is 1.55 ns at ss, 2.3 ns inside the settle flag.

**The first readout buffer was slow (0.6 to 6 ns).** Its long-channel current limiters sat beside the input stage's output and loaded it. The limiters now sit on the rail side, with bypasses that the buffer's own state closes.

## Gate pulse

**The launch flip-flops differed by 6.6 ps.** The idle flip-flop's pass gates loaded the shared clock differently with its state. Each flip-flop now has its own clock inverters behind one shared gate of `ref_clk` and `cal_sel`.

**The first enable drivers left 11 to 33 ps of skew.** They had been sized for switches of 4 um and 2 um a stage, and the ring's switches grew to 10 um and 5 um. The drivers were scaled by 2.5, and the inverter ahead of the `en_b` driver was tuned to 3.8 um and 6.8 um, which leaves under 2.6 ps of skew at every corner.

**The first planted calibration fault went unseen.** A calibration window made by a symmetric gate has about the same delay asymmetry as the input path's edge gate, so the paths bench saw under 1 ps of mismatch. The planted fault now latches the calibration window in its own set-reset latch, which sets through two gates and clears through one, as such a slip would.

## Open

**Every code reads 0 at ss.** The convert bench at ss calibrates within 379.9 ns and reads eight codes, all 0, while tt reads within 0.83 LSB. A run of the logic with its calibration readings printed (a debug build outside the project) showed that the first 20 ns window after the ring reset read 1629 raw steps and the next ones 1150, so the counter gained 16 counts, bit 4 toggling, while the ring was held in reset. The offset estimate then took the 479 extra steps and every scaled code came out negative. The likely cause is review finding R6: at ss and 85 C the counter's n1 and n2, which float while a stage's clock rests high, leak during the 40 ns reset. The fix is the keepers on n1 and n2, with the retention bench, and the row `convert_2ns` stands in `signoff/pending` until then.

**Five codes at ff are one ring period high.** At ff, -20 C, three of the eight 2 ns codes are within 0.42 LSB and five read +6.8 to +7.1 LSB, about 30 raw steps, which is one count of the counter. Either the counter's first stage or the count correction near the rise of p0 (review finding R5) slips at the fast corner. The cause is not found yet; the boundary bench of finding R5 is the test that should show it.
