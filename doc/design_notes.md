# Design notes

Each note records a failure met while the converter was designed, its cause and its fix.

## Logic and cosimulation

**Logic outputs stayed at zero in d_cosim.** The d_cosim code model delays its outputs by 1 ns unless told otherwise, so a measure taken within 1 ns of an input change read the old value. The convert bench sets `delay=10p` on the model, beside the explicit delays of every bridge.

**Port bits arrived in reverse order.** d_cosim gives the first node of an instance's vector to the most significant bit of the Verilog port. The wrapper keeps one input and one output vector, and the bench lists each vector from its top bit down.

**vlnggen built a library with no name.** vlnggen takes the library's name from the first file ending in `.v` and ignores `.sv` files for that. The Makefile copies the wrapper to `khogro_cosim.v` in the build folder before it calls vlnggen.

**Windows across a sampling edge were never read.** With direct sampling, a 2 ns window that straddles every rising edge of `ref_clk` keeps `done` low at each sampling edge, so no code appeared (second review, case S1). The logic now captures the core on the rising edge of `done` into four registers with a Gray pointer, and converts each capture against the one before.

**The convert bench read only the first code.** With one window every reference period, `valid` stays high through back-to-back codes, so a measure on its rising edges found one code. The bench now reads the latched code 5 ns after every rising edge of `ref_clk` while `valid` is high, and prints how many codes it read (row `convert_count`).

**Straddling windows raised overrange.** The first capture-based logic still counted low samples of `done` and flagged overrange after three of them, which a train of straddling windows reaches before its first capture crosses the synchroniser. The count now restarts on every capture, and overrange needs a fourth low sample with no capture since.

## Ring and readout

**A gated two-path stage was 33 ps at tt.** With feed-forward from three nodes back only, the feed-forward inverter lost to the main inverter. A third inverter from five nodes back, with the widths weighted toward the longer paths, brought the stage to 18.9 ps at ss.

**Header and footer switches of 4 um and 2 um made the stage a third slower at ss.** The switches now are 10 um and 5 um, about three times the inverter widths below them.

**Rise and fall differed by 4.5 ps at ss.** The three inverters of a stage fight during a transition, and a small PMOS change reversed the difference. A PMOS to NMOS ratio of 1.75 with the 5 um footer balances them within 0.4 ps.

**Stage delays spread by 4% in a pattern of five.** The Schmitt trigger on p0 carried its output buffer and the dummies on the other nodes did not. The trigger now has a minimum output inverter inside the cell, and every other node carries the trigger's input gates.

**Frozen nodes near mid-rail drew microamperes through the Schmitt trigger.** The trigger is switched off with the ring, and a keeper holds its output while it is off. An always-on keeper had pulled the falling threshold to 0.04 V at ss and -20 C, so the keeper is switched off while the ring runs.

**The operating point failed at -20 C.** A held ring, the counter's dynamic nodes and the bistable readout buffers leave nodes with almost no leakage to define them. The benches that hold the ring or the counter start from zero volts (`uic`) and reset the ring first.

**The first readout buffer was slow (0.6 to 6 ns).** Its long-channel current limiters sat beside the input stage's output and loaded it. The limiters now sit on the rail side, with bypasses that the buffer's own state closes.

**The first rise of p0 after a ring reset gave no edge of s (review finding L7).** In a run of the first-cut osc at tt with strong enable drivers, s was at 1.20 V before a 2 ns ring reset and still at 1.20 V after it, with p0 low. When the ring restarted, p0 rose at 7.15 ns and s gave its first rise only at 7.66 ns, a period late. The reset pulled p0 low while the trigger was switched off, and the trigger's keeper held s high. `ring_rst` now also forces the Schmitt trigger low. In the same run with the new osc, s is at 0 V after the reset and rises 235 ps after the first rise of p0. The schmitt bench checks both (rows `schmitt_reset` and `schmitt_rise_after_reset`).

**Stage delays around p0 spread from 14.9 to 18.9 ps at ss and -20 C.** The mean was 17.0 ps, and the worst stage set the stage delay figure. With the trigger on p0 replaced by the dummy gates of the other nodes, every node came out at 16.5 ps rising and 17.6 ps falling, equal within 0.01 ps, so the trigger's input loaded p0 unlike the dummies. Its input gates see stack nodes that move with the trigger's state, while the dummies' channels are tied to the rails. Every stage now carries a minimum tap inverter on its own gated rails, and stage 0's tap is the input of the Schmitt trigger, so every node sees the same load. The tap inverter is also lighter than the old dummy gates, which made the ring faster for the same current.

**The Schmitt trigger latch did not follow the running ring.** The first latch on the tap node had its long-channel feedback gates on its output, about 6 fF. At tt the output peaked at 0.87 V within a half period, and s did not toggle at all while the ring ran, although the slow threshold sweep showed 270 mV of hysteresis. The long devices now sit on the rail side with their gates tied off. s then rises 171 ps after p0 at tt (15.3 raw steps), 112 ps at ff and -20 C and 285 ps at ss and -20 C.

**Five codes at ff were one ring period high (review finding L2).** In a free-running first-cut ring with its counter, s rose 229.8 ps after p0 at tt (21.1 raw steps) and 155.7 ps at ff and -20 C (21.0 raw steps), from the waveforms of p0 and s in exploration runs of the first-cut osc. The count correction added or removed a period only within 8 steps of p0's rise, so a reading frozen between that window and the point where the frozen trigger flips carried a count one period off. The logic now rotates the decoded phase by the constant LAG, the freeze phase at which the settled count changes, and corrects the count from sb only within 7 steps each side of it (rtl/khogro_reading.sv). The boundary bench at tt found that phase at 2 raw steps, not near the free-running 15, because the tap inverter and the latch decide within about two steps of p0's rise and only the buffers and the counter run on. With LAG at its first estimate of 10 the bench read 5 of 35 readings a period off, and with LAG at 2 it read none.

**The supply current was 144 uA at tt against 100 uA.** The current bench gives each block its own supply. The frozen ring leaves four to six nodes between 0.2 V and 1.0 V, and each draws about 1 uA through its readout buffer's starved input stage, so the buffer current varies by about 1.5 uA with the freeze phases of the run. Switches shared by several stages were not tried further, because a stage whose inputs disagree at a freeze would drain a shared rail and pull down every high node on it.

| Attempt | Change | idd_ua (pulse_gen, osc, cnt8, rdbuf) | Worst stage delay at ss |
|---|---|---|---|
| First cut | none | 144.4 (44.4, 67.5, 3.2, 29.3) | 18.9 ps |
| 1 | Ring buffers held while `en` is high, tap inverters in place of the trigger dummies, ring inverters at 0.6 of the first cut with 15% wider NMOS, switches of 7.5 um and 4.2 um, enable drivers scaled to the switch load | 101.6 (38.7, 48.9, 7.2, 6.7) | 18.41 ps |
| 2 | Enable drivers about 12% narrower, skew retuned | 101.8 (37.9, 49.0, 7.2, 7.7) | 18.41 ps |
| 3 | Ring inverters from three and five nodes back 8% narrower | 96.1 (37.9, 46.1, 6.3, 5.7) | 18.73 ps |

Each figure comes from `signoff sim signoff/khogro.toml current --corner tt` and `signoff sim signoff/khogro.toml ring --corner ss` on the schematic with estimated wire loads. The counter's keepers, added between the first cut and attempt 1, raised cnt8 from 3.2 uA to about 7 uA. At 1 ns windows the gate holds `en` high 143 ps longer than the input window (paths bench, tt), so the ring runs 13% longer than the interval, which costs about 6 uA.

## Counter

**The counter's qn floated with its clock low.** Besides the retention hazard of review finding R6, it also made the operating point fail. A weak keeper of 2 um length now holds qn. A 1 um keeper slowed the first stage below 4.8 GHz at tt.

**The first counter rippled 1.36 ns at ss.** The precharge PMOS fought slow clock edges and qn carried a heavy load. A 0.15 um precharge PMOS and a 1.2 um output PMOS brought the ripple down. With the keeper it is 1.55 ns at ss, 2.3 ns inside the settle flag.

**The counter counted by itself at ss.** The counter rest bench at ss, run on the first counter, started from 0 V with s held high. Stage 0's n2 rested at 0.59 V, because its precharge PMOS was off with s high and its evaluate path was off with n1 low, and nothing else drove it. Its qn sat at 0.74 V. Stage 1, clocked by that level, drifted slowly (its qn went from 0.02 V to 1.02 V and back over tens of nanoseconds) and clocked the stages above, so the count went from 180 to 196 in 100 ns. In the counter that started with s low, stage 2's n2 rested at 0.54 V. The mid-rail level comes from charge sharing at the start, not from leakage. Leakage then does the same over microseconds. In the retention bench at ff and 85 C the first counter lost both preset counts within 10 us (0x33 and 0xcc read 0), with stage 0's n2 0.60 V from a rail. Every node that floats in either clock state now has a keeper. qn keeps its keeper for clk low, and n1 and n2 have keepers for clk high. On the schematic the rest bench reads no change at tt, ss and ff, with every stored node within 69 uV of a rail. The retention bench at ff and 85 C reads both counts unchanged, within 0.9 mV of a rail.

**Feedback keepers on n1 and n2 stopped the counter.** A plain keeper on n2 gated by qn pulled the precharged n2 down at every rising clk with qn high, before qn could fall. Keepers made weak by a long-channel limiter in series were slower still. The limiter's node followed n2 as it precharged, so the weak precharge PMOS charged the limiter's channel too, and stage 1 missed edges at 1.25 GHz at ss. Each keeper is now gated so that it never meets an edge, so all are minimum size. The n2 pull-down is gated by c, which is high only with n2 low and qn high and stays low while qn falls. The n2 pull-up is a stack gated by qn and n1, which are never both low while n2 evaluates. The n1 pull-down waits for a copy of clk delayed by two inverters, and lets go as soon as clk falls.

**qn rested at 0.2 to 0.4 V at ss.** With the 0.4 um output NMOS pair, qn fell over more than 100 ps at ss and did not reach ground within the clock pulse. The next stage then saw a clock low level that half-enabled its keepers while it precharged. The pair is now 0.8 um and 0.6 um. The load on s rose from 2.4 fF to 3.4 fF, and the ripple at ss is 1.66 ns in the settle bench, 2.19 ns inside the settle flag. The counter bench now tests 1.3 times the ring frequency at each corner: 2.5 GHz at ss, 4.0 GHz at tt and 5.9 GHz at ff. In a chain of three stages swept by hand outside the benches, the first stage toggles at up to 2.8 GHz at ss, 4.4 GHz at tt and 6.5 GHz at ff.

## Gate pulse

**The launch flip-flops differed by 6.6 ps.** The idle flip-flop's pass gates loaded the shared clock differently with its state. Each flip-flop now has its own clock inverters behind one shared gate of `ref_clk` and `cal_sel`.

**The first enable drivers left 11 to 33 ps of skew.** They had been sized for switches of 4 um and 2 um a stage, and the ring's switches grew to 10 um and 5 um. The drivers were scaled by 2.5, and the inverter ahead of the `en_b` driver was tuned to 3.8 um and 6.8 um, which leaves under 2.6 ps of skew at every corner.

**The first planted calibration fault went unseen.** A calibration window made by a symmetric gate has about the same delay asymmetry as the input path's edge gate, so the paths bench saw under 1 ps of mismatch. The planted fault now latches the calibration window in its own set-reset latch, which sets through two gates and clears through one, as such a slip would.

## Layout

**Full-length node tracks would have carried 20 to 50 fF a node.** A ring node on its own track across all 17 stage slots, as first planned, is about 150 um of Metal4 in a bundle. Magic's extraction of a test bundle gave 0.13 fF/um for each track at 1.0 um pitch and 0.33 fF/um at 0.5 um, so each node would have carried 20 to 50 fF. The schematic ring of the first stage sizes slowed by about 0.95 ps for each femtofarad added on every node (ring bench on the schematic at ss and 85 C with 0, 6 and 12 fF added: 20.3, 26.0 and 31.6 ps). The drawn core therefore folds the ring into two rows, stages 0 to 7 on top and 14 to 8 below, facing a channel of lanes, so that no node reaches past five slices. Each lane is padded to the same length and each pin drops across the whole channel.

**Lane neighbours made the stage delays differ by a factor of four.** The first fold stacked the lanes in the order of their left ends, so every node ran beside two different ring nodes. Its extracted nodes carried 21.8 to 23.5 fF, of which 15 fF was coupling to other nodes, and the ring on that extraction at ss and 85 C gave stage delays from 12.6 to 51.5 ps (stage sizes of the first schematic). A neighbour that switches against a node at the same moment slows it, and one that switches with it speeds it up. The lanes are now stacked in steps of seven nodes, so that every lane lies between the lanes of nodes that switch about half a period away, and the rest of each lane is filled with grounded metal out to the channel ends. With the same stage, the stage delays then lay between 31.4 and 41.1 ps at that corner, and the extracted nodes of the present core carry 22.9 to 23.3 fF.

**Drops 0.575 um apart coupled the nodes through Metal3.** With the top row shifted by half the pin pitch, the drops of the two rows interleaved 0.575 um apart, and the extracted nodes carried 26.9 to 33.6 fF. The bottom row is now mirrored and the top row shifted, so that the two rows' drops fall in separate parts of a slice, 1.15 um apart within each group of four.

**A two-finger device without gate contacts came out broken.** The kit's Magic generator, asked for nf=2 with neither top nor bottom gate contacts, drew two 0.065 um gates at a 0.255 um finger pitch (read back from the generated cell). Every multi-finger device in the script keeps one row of gate contacts. Single-finger inverter devices, which the generator draws correctly without contacts, are joined by poly instead.

**The stage delay is above 30 ps at ss and tt.** The osc configuration, run against the schematic without its estimated wire loads, gives a worst stage of 55.5, 53.6 and 52.9 ps at ss and -20, 27 and 85 C on the extracted ring, 32.4 to 35.0 ps at tt and 22.6 to 24.1 ps at ff. The same ring bench on the schematic with its 2 fF estimates gives 19.6 ps at ss and 85 C and 12.8 ps at tt and 27 C. Of the 23 fF on each drawn node, about 7.6 fF lies inside the slice (4.5 fF on the output risers, bar, reset drains and tap gate, 0.9 to 1.2 fF on each of the three input gate lines, measured by extracting the layout without its channel) and about 15.5 fF is the lane and its four drops. The lane pitch does not help (25.6, 24.0, 24.0 and 25.2 fF at 0.6, 0.8, 1.0 and 1.3 um, with the first stage), because a wider channel lengthens the drops as much as it relieves the lanes. Alternating the lanes between Metal4 and Metal5 lowered the mean to 21 fF but spread the nodes by 17 to 35%. At ss and 85 C the 21 fF between the estimate and the drawn wire cost 33 ps, about 1.6 ps a femtofarad, so 30 ps needs the wire load cut to about 9 fF, or a stronger stage.

The picture doc/osc_layout.png is drawn from build/layout/osc.gds by `klayout -zz -r layout/picture.py`.

## Open

