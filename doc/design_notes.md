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

**The operating point failed at -20 C.** A held ring, the counter's dynamic nodes and the bistable readout buffers leave nodes with almost no leakage to define them. The boundary, idle-ring, current and settle benches start from zero volts (`uic`) and reset the ring first. The restart and convert benches start from the operating point with the ring reset held and the counter set, because a start from zero volts hides the narrow first pulse of s (see "The first pulse of s after a held ring reset lost counts at ss"). Their operating points converge at tt, ss and ff and at ss and -20 C. The convert bench holds the logic's outputs at their reset levels in the operating point, because its bridges give mid-rail before the logic's first step, and the operating point then failed and fell back to a transient one.

**The first readout buffer was slow (0.6 to 6 ns).** Its long-channel current limiters sat beside the input stage's output and loaded it. The limiters now sit on the rail side, with bypasses that the buffer's own state closes.

**The first rise of p0 after a ring reset gave no edge of s (review finding L7).** In a run of the first-cut osc at tt with strong enable drivers, s was at 1.20 V before a 2 ns ring reset and still at 1.20 V after it, with p0 low. When the ring restarted, p0 rose at 7.15 ns and s gave its first rise only at 7.66 ns, a period late. The reset pulled p0 low while the trigger was switched off, and the trigger's keeper held s high. `ring_rst` now also forces the Schmitt trigger low. In the same run with the new osc, s is at 0 V after the reset and rises 235 ps after the first rise of p0. The schmitt bench checks both (rows `schmitt_reset` and `schmitt_rise_after_reset`).

**Stage delays around p0 spread from 14.9 to 18.9 ps at ss and -20 C.** The mean was 17.0 ps, and the worst stage set the stage delay figure. With the trigger on p0 replaced by the dummy gates of the other nodes, every node came out at 16.5 ps rising and 17.6 ps falling, equal within 0.01 ps, so the trigger's input loaded p0 unlike the dummies. Its input gates see stack nodes that move with the trigger's state, while the dummies' channels are tied to the rails. Every stage now carries a minimum tap inverter on its own gated rails, and stage 0's tap is the input of the Schmitt trigger, so every node sees the same load. The tap inverter is also lighter than the old dummy gates, which made the ring faster for the same current.

**The Schmitt trigger latch did not follow the running ring.** The first latch on the tap node had its long-channel feedback gates on its output, about 6 fF. At tt the output peaked at 0.87 V within a half period, and s did not toggle at all while the ring ran, although the slow threshold sweep showed 270 mV of hysteresis. The long devices now sit on the rail side with their gates tied off. s then rises 171 ps after p0 at tt (15.3 raw steps), 112 ps at ff and -20 C and 285 ps at ss and -20 C.

**Five codes at ff were one ring period high (review finding L2).** In a free-running first-cut ring with its counter, s rose 229.8 ps after p0 at tt (21.1 raw steps) and 155.7 ps at ff and -20 C (21.0 raw steps), from the waveforms of p0 and s in exploration runs of the first-cut osc. The count correction added or removed a period only within 8 steps of p0's rise, so a reading frozen between that window and the point where the frozen trigger flips carried a count one period off. The logic now rotates the decoded phase by the constant LAG, the freeze phase at which the settled count changes, and corrects the count from sb only within 7 steps each side of it (rtl/khogro_reading.sv). The boundary bench at tt found that phase at 2 raw steps, not near the free-running 15, because the tap inverter and the latch decide within about two steps of p0's rise and only the buffers and the counter run on. With LAG at its first estimate of 10 the bench read 5 of 35 readings a period off, and with LAG at 2 it read none.

**Held readout buffers read a frozen node between their thresholds as its state from before the window.** A held buffer kept its input stage's node x from before the window, and its Schmitt action then read a ring node frozen between the thresholds (0.50 V and 0.66 V at tt) as that old state. The boundary bench showed it as readings that moved back and forth with the freeze phase, and visited only 18 of 30 phases at tt. In a run of two held buffers at tt whose input moved from 1.2 V and from 0 V to 0.58 V during the hold, the buffer read 1.2 V and 0 V after release. x is now set while the buffer is held, so every reading resolves from the same state, and both buffers of that run read 1.2 V.

**Buffers cleared alike left every odd phase unread.** With every ring buffer cleared to read high, a node frozen mid-edge read high below mid-rail on a rising edge and above it on a falling one. Alternate nodes move in opposite directions, so the code boundaries fell alternately early and late. In the boundary bench at tt the readings skipped 6 of the 30 phases and read up to 4 raw steps off around p0 with the counting decode, and with a nearest-state decode they came out on even phases only (boundary bench, tt, with the readings of that run merged again). Odd ring buffers are now set to read low and even ones to read high, so a node frozen mid-edge reads on the same side of its edge on every node. With that, the readings of the boundary bench at tt still held bubbles where the feed-forward inputs had moved a node ahead of the one before it, and a count of the ones placed those correctly, while a nearest-state decode rounded them to even phases. The logic now counts the ones and takes the half period whose frozen state lies nearer to the reading, in place of the half that p0 alone gave. Merged again with this decode, the readings of the tt, ss and ff boundary runs on the schematic came within 2, 3 and 1 raw steps of their trend. The buffer resolves 231 ps after release at tt, 447 ps at ss and 136 ps at ff from the low-reading set state, and 201, 421 and 119 ps from the other (rdbuf bench, `release_ps` and `release_high_ps`), inside the 1.5 ns of the settle flag.

**The supply current was 144 uA at tt against 100 uA.** The current bench gives each block its own supply. The frozen ring leaves four to six nodes between 0.2 V and 1.0 V, and each draws about 1 uA through its readout buffer's starved input stage, so the buffer current varies by about 1.5 uA with the freeze phases of the run. Switches shared by several stages were not tried further, because a stage whose inputs disagree at a freeze would drain a shared rail and pull down every high node on it.

| Attempt | Change | idd_ua (pulse_gen, osc, cnt8, rdbuf) | Worst stage delay at ss |
|---|---|---|---|
| First cut | none | 144.4 (44.4, 67.5, 3.2, 29.3) | 18.9 ps |
| 1 | Ring buffers held while `en` is high, tap inverters in place of the trigger dummies, ring inverters at 0.6 of the first cut with 15% wider NMOS, switches of 7.5 um and 4.2 um, enable drivers scaled to the switch load | 101.6 (38.7, 48.9, 7.2, 6.7) | 18.41 ps |
| 2 | Enable drivers about 12% narrower, skew retuned | 101.8 (37.9, 49.0, 7.2, 7.7) | 18.41 ps |
| 3 | Ring inverters from three and five nodes back 8% narrower | 96.1 (37.9, 46.1, 6.3, 5.7) | 18.73 ps |

Each figure comes from `signoff sim signoff/khogro.toml current --corner tt` and `signoff sim signoff/khogro.toml ring --corner ss` on the schematic with estimated wire loads. The counter's keepers, added between the first cut and attempt 1, raised cnt8 from 3.2 uA to about 7 uA. At 1 ns windows the gate holds `en` high 143 ps longer than the input window (paths bench, tt), so the ring runs 13% longer than the interval, which costs about 6 uA.

On the extracted core the same bench gives 104.5 uA (pulse_gen 39.8, osc 47.7, cnt8 7.4, rdbuf 9.7), from `signoff sim signoff/khogro.toml current --corner tt`. The extracted ring runs faster at tt than the schematic with estimated loads (a period of 414.6 ps against 481 ps, ring bench at tt and 27 C), so each 1 ns window holds more raw steps and more counter edges, while its charge per raw step fell from about 12.5 fC to 11.5 fC. A copy of the bench with a separate supply for each part of pulse_gen splits its 39.8 uA as follows. The en and en_b drivers take 20.0 uA, the split stage ahead of them 7.3 uA, the two multiplexers 3.3 uA, and the rest of the edge gate, the settle delay, the rearm and the toggle 9.2 uA together. The en and en_b lines carry 63 um of footer gates, 112 um of header gates and 75 fF of extracted wiring, so the drivers' current is almost all the charge of that load.

**Restarts from a high trigger lost counts on the extracted core.** In the convert bench at ss, with the old step clock, two of the eight 2.000 ns codes came out a whole ring period low (-22.54 LSB). A copy of the deck with 5 ps steps lost two counts in 4 of its 9 windows, each one restarted with p0 and s high, and none in the windows restarted with s low. A restart bench of the extracted osc with its readout and counter (six 2.2 ns windows, 5 ps steps) lost counts on all 4 restarts from s high and on none of 2 from s low. At ss the trigger chain takes about as long to swing as p0 stays low, so in the running ring no node of the chain reaches its rail, and each pulse starts from the partial swing of the one before. At a fall of p0 in the running ring the trigger stood at 0.887 V and still rising, and the next inverter at 0.925 V and still falling. After a rest with s high every node starts at its rail instead, with the trigger settled at 1.078 V, and the rising tap pushed it to 1.168 V. The trigger then crossed mid-rail 327 to 329 ps after the fall of p0 instead of 272 to 300 ps, p0 rose again at 337 ps and pulled it back at 0.17 V, the next inverter peaked at 0.64 to 0.66 V, and s stayed at or above 0.84 V. Stage 0's gated rails were back at their levels within 100 ps of the restart, so they were not the cause. The tap inverter is now 0.6 um and 0.3 um wide in every stage, so that every node keeps the same load, and the trigger's long keeper NMOS is 1.5 um long instead of 3 um, which keeps the hysteresis above 160 mV at ff. In the restart bench on a copy of the extraction with these sizes, no count was lost at ss (19 rises), every first pulse reached the rails at tt and ss, and the ring's period at ss grew by 3.7% (673 to 698 ps). A narrow own supply for stage 0's tap lost 19 of 20 counts at ss, and a larger inverter after the trigger loaded the tap and lost 17 of 19, so neither was kept.

**A restart from a freeze just after p0 rises lost a count.** On the extracted core with the doubled taps, the convert bench lost one count in eight conversions at tt and at ss, and the boundary bench two at each corner, every one at a restart from a freeze at phase 3 or 4 with sb low. In a rerun of the convert deck at ss that saved the trigger's nodes, the window that closed at 432.066 ns froze p0 at 0.99 V while stage 0's tap was falling through 0.82 V, with the trigger still low. During the 17.8 ns freeze the latch's feedback pulled the tap back to 1.08 V, because the tap inverter had lost its gated rails. When the next window opened at 449.851 ns, the tap fell again and the trigger rose to 0.54 V at 450.128 ns, but p0 was already falling (0.70 V), so the tap rose again by 450.318 ns and the trigger fell back after peaking at 0.94 V. s never rose above 0.06 V, and the counter missed the edge. Stage 0 is now a reading copy of the stage (spice/gro_stage_read.sp) whose tap inverter sits on VSS and VDD, so the tap follows p0 while the ring is frozen and a begun edge finishes in the trigger. The switches, drivers and tap gate are those of every stage, so p0's load is unchanged. A restart deck of the extracted osc with its readout buffers, counter and enable drivers, outside CI, ran 45 windows, each a 45th of a period longer than a whole number of periods, so that the freezes walk through one period in 45 steps, with 2.5 ns freezes. It counted the rises of p0 and of s. With the tap on the gated rails s missed 3 of 43 rises at ss and 2 of 89 at tt, and at ss a window that froze p0 at 0.93 V with the tap at 0.83 V left the tap at 1.03 V and the trigger low 1.5 ns later. With the tap on the supplies s missed none at ss, tt or ff, and a window that froze p0 at 0.99 V with the tap at 0.66 V left the tap at 0.00 V and the trigger at 1.08 V. The supply current while frozen rose only where p0 froze near mid-rail, to at most 20.7 uA against 12.5 uA at tt, with the median 2.8 uA. The schmitt bench now resets p0 with the ring's reset device, because the trigger clears only once p0 has fallen.

**The first pulse of s after a held ring reset lost counts at ss.** After a ring reset held with q0 high, the first 20 ns calibration window at ss counted 27 of its 29 rises of s at 85 C and 28 at -20 C, which leaves the calibration's 20 ns sum short by one or two ring periods (copies of the convert deck from its operating point, run to the end of that window outside CI). The restart bench shows it on the extracted core from its operating point (`signoff sim signoff/khogro.toml restart_count --corner ss` on the previous counter: 27 of 29). In a copy of that deck at ss and 85 C that saved stage 0's nodes, the first pulse of s stayed above half supply for 189 ps and peaked at 0.99 V, where the next ones lasted 241 to 247 ps and peaked at 1.11 to 1.17 V. Stage 0 raises qn0 in two steps, n2 falling through the clock and n1 devices and then qn0 rising through its pull-up. The node between those two devices rests at 0.91 V (replay deck below), so n2 began to fall only about 50 ps after s crossed half supply. It reached 0.18 V, and qn0 peaked at 0.70 V before s fell and precharged n2, which left the stage half toggled. The stage's 2.4 um of clock gates also loaded s, which held the pulse's peak under the rail. A two-inverter buffer in cnt8 now clocks stage 0, so s carries 1.2 um of gates. With it the first pulse peaks at 1.05 V, and the restart bench counts every rise at tt, ss and ff and at ss and -20 C. From a start at zero volts (`uic`) the first pulse came out 11 ps wider and the previous counter counted it, so the restart and convert benches start from the operating point.

The attempts were compared outside CI in a deck that replays the recorded first pulse of the trigger's buffer node at ss and 85 C, time-scaled about its centre, through the osc's output inverter and the extracted wiring of s into cnt8 and its readout buffers. The figure is the smallest scale of the recorded pulse that stage 0 still counts from q0 high, so a figure above 1 loses the measured pulse. The counter bench's deck ran the burst of row `counter_count` (5.9 GHz at ff, 2.5 GHz at ss) and faster bursts for margin.

| Attempt | Change | Smallest scale counted, ss and 85 C | Counter bench |
|---|---|---|---|
| start | none | 1.06 | met, and at 2.8 GHz at ss |
| 1 | stage 0's n2 pull-down devices 1.0 um, its qn0 pull-up 2.0 um | 1.08 | not run |
| 2 | clock device moved to the top of n2's stack | 0.89 | with a buffer, 129 counts off at 5.9 GHz at ff |
| 3 | n2 latched by its own inverter once it falls, precharge held until n1 falls | 0.85 | counted right in a running ring at six corners, but a variant with a 0.3 um precharge stack gained 4 counts at tt |
| 4 | buffer, first inverter 0.6 um and 0.3 um wide, second 0.4 um and 1.2 um | 0.63 | 125 counts off at 5.9 GHz at ff |
| 5 | buffer, first inverter 0.6 um and 0.6 um, second 0.6 um and 1.2 um | 0.78 | 18 counts off at 2.5 GHz at ss |
| 6 | as 5 with the second inverter's NMOS 1.0 um | 0.83, and 0.88 at -20 C | met at 5.9 and 6.6 GHz at ff and at 2.5 GHz at ss |

Attempt 6 is built, and the flip-flop cell is unchanged. The same deck gives 0.65 at tt and 0.6 at ff. A buffer that rises faster than it falls widens the pulse that stage 0 sees, but it shortens the low phase, in which stage 0 precharges n2, and the fast bursts then failed. Attempt 6 costs the counter speed at ss, where a 2.65 GHz burst lost 114 counts and the previous counter counted 2.8 GHz. The row's 2.5 GHz is still 1.7 times the extracted ring's frequency at ss (a period of about 700 ps).

**The idle_ring bench read sb high after a set at ss.** In the CI run of ee9f910, three of the five sets at ss that began with s high left sb at 1.08 V, against at most 0.1 V. In a rerun of the deck at ss on the core with stage 0's tap on the supplies, with the trigger's nodes saved, the set that began at 9.84 ns pulled p0 from 1.16 V to 0.02 V by 10.8 ns, and the trigger and s followed p0 down to 0.04 V and 0 V by 11.3 ns. The readout buffer of s, which follows s while the ring is frozen, still had its input stage's node at 0.62 V at 11.3 ns, when the bench read sb 0.4 ns after s fell, and sb read 1.08 V. The buffer's starved input stage takes about a nanosecond there, and the 1 ns sets were far shorter than the logic's, which last a reference period. What the ring needs is s low before it restarts. The bench now holds each set for 2 ns and reads sb 1.5 ns after it, half a nanosecond before the next run, and `signoff sim signoff/khogro.toml idle_ring --corner ss` reads 0.08 uV after every set. The sets on the earlier core, whose reset pulled the tap high directly, were not traced.

**The boundary bench reads no odd phase in the falling half period.** In the sign-off run of 2026-12-21 with stage 0's tap on the supplies, the window readings at ss visited 20 of the 30 phases. From phase 15 on they read only even phases (16, 18 and so on to 28), and the thermometer code changed by two nodes at a time, so two windows that ended 0.75 raw step apart read the same phase. In an osc-level deck at ss outside CI, with the extracted osc, its readout buffers and counter, the ring was frozen from a reset after windows one raw step apart. Five to seven nodes stood between 0.15 V and 0.95 V at every freeze, and they kept moving by up to 0.13 V in the 2.5 ns after it. Between two windows one raw step apart, p3 (rising, read by an odd buffer) moved from 0.52 V to 0.60 V at the reading and p4 (falling, read by an even buffer) from 0.65 V to 0.43 V, so both passed their buffers' thresholds within the same step and phase 18 was not read. Of the nine falling-half phases that the deck swept, 18 and 20 were not read, and of the fifteen rising-half phases only phase 3. The cause is not traced yet. The buffers' two thresholds stand at different distances from mid-rail (0.50 V and 0.66 V at tt), and rising and falling edges of the frozen ring have different slopes, which would move odd and even readings apart by different amounts in the two halves, but no run has shown that this is the mechanism. Until it is, the falling half reads with two raw steps of resolution.

**The hold search found no step at the wrap between the half periods.** At ff and 85 C on the extracted core, a map of the hold bench with a 5 ns gap read phase 14 for every second window from 0.970 to 0.994 ns. That is about 28 ps, or 2.6 raw steps of 10.6 ps, so the search's first interval of 16 ps could miss every step. The frozen edge spreads over about five nodes, and each node's level at the reading changes by only 8 to 16 mV for each picosecond of window. Even buffers read a node as changed above about 0.47 V, and odd buffers read it as changed below about 0.78 V. At the wrap, phase 14 therefore begins when p14 rises past 0.47 V at 0.968 ns and ends only when p0 falls below it at 0.996 ns, although p0 passes mid-rail 11 ps before p14 does. The hold bench now moves its first interval down or up, doubling the move each time and at most a fixed number of times, until the phase steps, and only then halves it. It reads every run at its end, because frozen nodes keep moving, and it tries windows beside a reading that is still between the rails. It also decodes the phase as the logic does, by the count of ones and the nearer half period, where it had taken the half from p0 alone. With these changes `signoff sim signoff/khogro.toml hold --corner ff --at temp=85` finds the step at 1.0105 ns after both gaps and gives a drift of 0.000 LSB, within its resolution of 0.033 LSB, in 8 transients.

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

**Windows of 200 ps or less stayed open.** The closing flip-flop took `open` as its data, and `open` comes four gates after the selected start. In the window bench at tt with a 200 ps input, `open` crosses half supply 381 ps after the start, only 53 ps before the closing clock, while the closing master latch needs 73 ps to pass its input (from `armed` to `close_m2`). The stop was therefore taken as one that leads its start, and en stayed high. The closing flip-flop now samples `armed`, which rises on the selected start itself or on `open`, so it is ready 235 ps after the start at tt. A stop that leads its start still opens no window (clear bench, `early_stop_error_ps`).

**The input and calibration paths differed by up to 4.5 ps.** The paths bench at tt with 8 mismatch samples gave -2.72 to +4.62 ps against the limit of ±3 ps. A copy of the bench that times every stage of the unshared parts found no dominant device: the two flip-flops' clock inverters, pass gates and drivers and each of the multiplexers' two gates added about 0.4 to 0.6 ps (one sigma) each to the difference. The multiplexer is now one AND-OR-invert stage with one timed stack for each source, followed by an inverter that both sources share, so its mismatch cancels between the two paths. The launch flip-flops' timed devices are two to three times wider, the shared launch clock gate twice, and each output's pull-down is weak, so that it barely fights the launch edge. The flip-flops switch only during calibration, so they cost no current during conversions. The same bench then gave -0.73 to +2.33 ps. About +0.55 ps of that is systematic and comes from the edge gate itself, whose offset differs by that much between the two modes without mismatch. The pulse_gen bench's supply current went from 42.36 uA to 41.86 uA at tt.

| Attempt | Change | paths_mismatch, tt, 8 samples | pulse_gen bench current, tt |
|---|---|---|---|
| Before | two-gate multiplexers, flip-flops of the first cut | -2.72 to +4.62 ps | 42.36 uA |
| 1 | flip-flops twice as wide, weak return devices in both multiplexer gates | -2.49 to +4.42 ps | not run |
| 2 | AND-OR-invert multiplexer, flip-flops two to three times as wide | -0.73 to +2.33 ps | 41.86 uA |

**Short windows came out short.** en's window minus the input interval is flat within 5.0 ps from 0.5 to 20 ns at ss (0.71 ps at tt), but at 0.2 ns it is 60.9 ps below that mean at ss and 14.4 ps at tt (pulse_gen bench, rows `window_linearity` and `short_window_linearity`). In the waveforms of a 0.2 ns window at ss, the closing edge reaches `window` 365 ps after the opening edge. By then `window` has only reached 1.006 V of 1.08 V, `closed` rises 15 ps faster than in a long window, pushed by `window` rising under the gate of its pull-down, and en peaks at 1.007 V before it falls. Every stage from `closed` to en loses part of the pulse: 12 ps at `closed`, 21 ps at `window`, 9 ps at `window_b` and 17 ps at en. A window is lost in the same way wherever an edge has not finished before the next arrives, so the fixes tried make the edges faster or the pulse wider.

| Attempt | Change | 0.2 ns error at ss | Offset at ss | pulse_gen bench current, tt |
|---|---|---|---|---|
| Before | as above | 60.9 ps | 224 ps | 41.86 uA |
| 1 | `window` pull-up stack and `closed` pull-up 2 to 2.5 times wider, and the edge gate's master drivers and slave pass gates doubled | 34 ps | 187 ps | 44.61 uA |
| 2 | only the `window` pull-up stack and `closed` pull-up wider | 89 ps | 143 ps | 43.73 uA |
| 3 | attempt 1, with the split and the en and en_b drivers 1.5 times wider | 28.9 ps | 173 ps | 49.38 uA |

Attempt 2 closes faster than it opens, so the pulse inside the gate is narrower and loses more. Attempt 1 halves the error but costs 2.7 uA and still misses a quarter LSB. Attempt 3 gains only 5 ps more for 7.5 uA, and its en to en_b skew grew to 11.3 ps at ss, so none was kept. A fix needs en edges that finish within about 150 ps at ss, or a constant widening of about 300 ps, which would run the ring longer in every conversion. Attempt 1 also made a 1 ns window 3 ps short when its start fell at the same moment as its stop rose, because the larger slave pass gate kicked `open_s1`; the bench therefore keeps every start 0.7 ns wide. Figures come from the schematic, in window benches outside CI and in the pulse_gen bench.

## Crossed corners

Each block's shortest bench was run once outside CI at the crossings that the specification's ranges allow, with `signoff sim signoff/khogro.toml BENCH --corner C --at temp=T` (and `--at vdd=1.08` for the last column). The counter ran on the schematic with its keepers, the ring on the extracted core, the others on the schematic.

| Bench | Row | ss, 1.08 V, -20 C | ff, 1.32 V, 85 C | ff, 1.08 V, 85 C |
|---|---|---|---|---|
| counter | counter_count, counter_carry | met, ripple 1.81 ns | met, ripple 0.74 ns | met, ripple 1.09 ns |
| rdbuf | readout_level | 0.504 V, missed | met | met |
| schmitt | schmitt_hysteresis | 0.455 V | 0.148 V | 0.158 V |
| schmitt, stage 0's tap on the supplies | schmitt_hysteresis, worst of 8 samples | 0.379 V, 0.354 V | 0.109 V, 0.104 V | 0.126 V, 0.117 V |
| pulse_gen | enable_skew | 5.14 ps, missed | 0.42 ps | 1.00 ps |
| pulse_gen | short_window_linearity | 60.8 ps, missed | 4.2 ps | 14.9 ps, missed |
| pulse_gen | settle_delay, window_linearity | met | met | met |
| ring | stage_delay | 25.7 ps | 11.6 ps | 16.5 ps |

With stage 0's tap on the supplies, the tap overcomes the trigger's feedback sooner, so the hysteresis is lower and at ff, 1.32 V and 85 C it stands only 4 mV above its 100 mV limit in the worst of the 8 mismatch samples (`signoff sim signoff/khogro.toml schmitt --corner ff --at vdd=1.32 --at temp=85`). The readout buffer's miss is listed under "Open" with its cause. The enable skew at ss and -20 C is 0.14 ps over its limit, and the short-window error is the one listed under "Gate pulse". Both stand in `signoff/pending`.

## Simulation

**The 5 ps maximum step made the ring 0.4% slow at tt and 0.7% at ff.** Against a 1 ps run at reltol 1e-4, the ring bench's period at 27 C came out as follows. Each run is the ring bench's deck with the step and reltol changed, run by hand.

| Maximum step, reltol | Period at tt | Error | Period at ff | Error | CPU time at ff |
|---|---|---|---|---|---|
| 1 ps, 1e-4 | 333.283 ps | | 233.241 ps | | 382 s |
| 2 ps, 1e-3 | 333.444 ps | +0.05% | 233.473 ps | +0.10% | 228 s |
| 3 ps, 1e-3 | 333.708 ps | +0.13% | 233.846 ps | +0.26% | 170 s |
| 5 ps, 1e-4 | 334.515 ps | +0.37% | 234.950 ps | +0.73% | |

A 5 ps step at reltol 1e-3 gave the same period as at 1e-4 in half the time, and a 100 ps maximum step at reltol 1e-3 left to the truncation error control (trtol 0.5 and 1) broke the ring, whose period came out as 678 and 826 ps at tt. The ring bench then took 2 ps steps at reltol 1e-3. Both broken runs were at the default chgtol, where the error control is blind to the ring, as the note after next shows.

**The step clock of the convert and boundary benches forced no step.** In the convert and boundary benches the ring runs for a small part of the run, so an XSPICE oscillator was meant to force 2 ps steps while `done` was low and let the step grow to 50 ps while the ring is frozen. An oscillator that drives nothing puts no analog breakpoint. In a copy of the convert deck at ss on the extracted core that saved every time point, the running ring took steps of 33 ps median and up to 50 ps over 6263 steps, and p0's period came out at 695.9 ps against 670.8 ps with 2 ps steps. In 8 ns of the boundary bench at tt the ring took about 19 ps steps, and its periods came out at 422.8 to 430.0 ps against 414.4 to 414.6 ps, so the advance of each window moved from window to window. Both benches now drive a resistor through a DAC bridge from an oscillator gated by en and held for 0.1 ns after en falls. Each edge of the bridge puts a breakpoint, so the steps are at most 3 ps while the ring runs. With edges 3 ps apart the boundary bench's window gave periods of 414.2 to 414.5 ps. The convert deck prints its largest step while en is high, and its post script refuses a step above 3.5 ps. An analog square source with 5 ps edges, tried first in the convert deck, stopped the ss run at 460.6 ns with a time step too small. The error control of the note after next has replaced the step clock.

**Forced 3 ps steps made the whole-circuit benches slow.** With the step clock above, a convert run at tt on the extracted core had not finished after 90 minutes (`signoff sim signoff/khogro.toml convert --corner tt`, with seven other runs beside it), against 26 minutes with the oscillator that forced nothing, and a boundary run at tt took 58 minutes. The calibration alone runs the ring for 160 ns. In the first 85 ns of the convert deck at tt, which hold one 20 ns window, the breakpoints 3 ps apart gave 17030 time points and 50082 iterations in 920 s. ngspice restarts at first order after every breakpoint, with a step of a tenth of the breakpoint spacing. Nearly all of the time (836 of 920 s) went into loading its devices, about 1200 PSP transistors, so the cost follows the iterations.

**The truncation error control saw nothing at the default chgtol.** The error control takes the larger of a charge tolerance and a current tolerance, and the default chgtol of 1e-14 C is larger than the charge on any ring node, so a run left to it took 370 points in 16 ns of ring and came out 9.4% slow. With chgtol at 1e-16 C the control follows the ring. Copies of the ring bench's deck on the extraction, 16 ns at tt and ff and 20 ns at ss, each with a 50 ps maximum step where not given, compare as follows.

| Step control | Period at tt | Points | Iterations | Period at ss | Period at ff |
|---|---|---|---|---|---|
| 0.5 ps maximum, reltol 1e-4 | 430.213 ps | 32043 | 93675 | 697.486 ps | 281.904 ps |
| 2 ps maximum, reltol 1e-3 | +0.04% | 8035 | 23522 | +0.01% | |
| default chgtol, gear, trtol 7 | +9.4% | 370 | 2502 | | |
| chgtol 1e-16, gear, trtol 7 | +0.46% | 3102 | 11422 | | |
| chgtol 1e-16, gear, trtol 1 | +0.10% | 6880 | 21698 | | |
| chgtol 1e-16, gear, trtol 2 | +0.16% | 5382 | 17985 | | |
| chgtol 1e-16, trapezoidal, trtol 1 | +0.05% | 4722 | 15769 | | |
| chgtol 1e-16, trapezoidal, trtol 2 | +0.09% | 3565 | 12420 | +0.08% | +0.10% |
| chgtol 1e-16, trapezoidal, trtol 3 | +0.13% | 3019 | 10851 | +0.12% | +0.14% |
| chgtol 1e-16, trapezoidal, trtol 4 | +0.17% | 2590 | 9575 | +0.16% | +0.18% |
| chgtol 1e-16, trapezoidal, trtol 2, reltol 2e-3 | +0.17% | 2568 | 9327 | | +0.18% |

The convert and boundary benches now run at reltol 1e-3, chgtol 1e-16, trtol 4 and the trapezoidal rule, with no step clock, the cheapest setting tried that holds the period within 0.2%. A looser reltol gave nothing more, since reltol 2e-3 at trtol 2 cost the same as trtol 4. The ring benches run at trtol 3, which keeps more margin on the stage delay. The convert and boundary benches allow 200 ps steps, which the error control takes only while the ring is frozen and the rest of the core has settled. ngspice lowers trtol to 1 in any circuit with XSPICE devices, so the decks also set `xtrtol`. In the first 85 ns of the convert deck at tt, trtol 3 took 6636 points and 21904 iterations in 321 s, against 7710 points and 24867 iterations in 380 s at trtol 2, and its largest step while en was high was 10.7 ps. The convert post script refuses a largest step above 25 ps, which a run left blind would exceed.

**Each boundary reading costs about 700 time points, mostly after the freeze.** The first 68 ns of the boundary bench at tt (two segments and eight readings, trtol 2, 50 ps maximum step) took 5807 points. The 11 ns with the ring running took 2048 points and the 57 ns with it frozen 3758, most of them at 5 to 10 ps in the 3 to 4 ns after each freeze, until done rises 3.3 ns after the stop. With trtol 3 and a 200 ps maximum step the same run took 4518 points in 334 s against 5807 in 386 s. The whole bench took 46 to 59 minutes at ss, tt and ff with six runs beside it, so its eight mismatch samples now run a train of 8 segments around L (`benches/boundary_near.sp`) instead of 15.

**The boundary bench froze the ring at 24 of 30 phases.** Its train advanced 2 raw steps a window instead of 0.9, because the window offset that sets the train came from one reading, which is whole raw steps (10.84 and 11.84 from two windows of the same length, against 11.94 in the train). The bench then took the mean offset of four windows, each 4 ps longer than the one before. With it, the last sign-off run on the schematic froze the ring at 19, 17 and 8 of the 30 phases at tt, ss and ff. One chain of 35 windows reaches every phase only if its true advance lies within about 0.02 raw step below and 0.1 above its target of 0.9, and the offset that set it came from windows with a different spacing, decoded with the half period taken from p0 alone, on a ring whose steps were not forced. The bench now runs 15 segments, each from a ring reset, with a reading of the set state and three windows. The first window of segment s is 2 s raw steps longer than that of segment 0, and each later window ends 0.75 raw step further on, so every phase is frozen for any true advance from 0.5 to 1 raw step. A first run measures the offsets in two segments with the train's own spacing and decodes them with the logic's rule. On the extracted core this froze the ring at 28 phases at tt and 18 at ss, in trains run by hand in three parts with the deck's own code. At tt it missed phases 27 and 29, where single readings moved on by 2 and 3 raw steps. At ss the frozen windows of each segment did not advance, because the first run's frozen offset (8.85 raw steps) lay about 0.75 step above the train's own, and the readings fell almost only on even phases.

**The first window of the boundary train gained 4 counts at tt, 16 at tt sample 6 and 34 at ss.** The bench started the counter from zero volts and took its reference reading 1 ns after the ring reset. In a rerun of the tt train on the schematic with 2 ps steps, stage 2 of the counter sat with q2 at 0.41 to 0.45 V and qn2 at 0.58 to 0.60 V from 1 ns until its clock first rose at 5.5 ns. With the bench's own steps it flipped high between 3.0 and 4.0 ns, after the reference at 3 ns had read it as low. The reference therefore read 138 where the counter settled at 142, and the first conversion came out 4 counts high, although the counter counted its window correctly (142 to 144). The other gains are the weights of single bits (16 for bit 4, and 2 and 32 for bits 1 and 5 at ss). The bench now sets the start state of every counter stage, as the counter benches do.

## Layout

The drawn core folds the ring into two rows of slices about a shared VSS rail, stages 0 to 7 on top and 14 to 8 below, with dummy slices at the row ends and the Schmitt trigger to the left. Stage 0's slice is the reading cell, gro_stage_read, which differs from the others only in taking its tap's sources on Metal2 to the first strips of the footer and header, which rise to VSS and VDD. The 15 node tracks run over both rows in a band of levels 0.6 um apart, Metal4 and Metal5 in turn, and every pin drops to its track on Metal3. A slice is 4.77 um wide and 7.46 um tall, and the core was 69.5 by 17.7 um (1229 um²). With the tap inverters doubled and the trigger's keeper shortened (see "Ring and readout"), it is 67.6 by 17.7 um (1195 um²), and `signoff run signoff/osc.toml --only drc,lvs` passes DRC and LVS. The ring bench on that extraction (`signoff sim signoff/osc.toml ring`) gives a worst stage of 29.7 ps at ss and -20 C, 18.1 ps at tt and 27 C and 12.8 ps at ff and 85 C, with trigger swings of 1.22, 1.28 and 1.38 V. The tables below were measured on the core before that change. layout/osc.tcl draws it in Magic from the kit's device generators, and `make layout` writes build/layout/osc.gds.

The osc configuration (`signoff run signoff/osc.toml -j 2`) passes on this layout: DRC finds no violation, LVS matches 193 devices and 21 ports against the schematic without wire loads, and LVS refuses the planted layout fault. The extraction carries 5.8 to 7.7 fF on each ring node (229 fF of wiring in all). The ring bench on the extracted ring gives these stage delays, the worst stage and edge and the mean (period over 30), without mismatch.

| Corner | -20 C worst / mean (ps) | 27 C worst / mean (ps) | 85 C worst / mean (ps) |
|---|---|---|---|
| ss, 1.08 V | 28.9 / 24.6 | 27.9 / 24.7 | 27.5 / 24.6 |
| tt, 1.2 V | 16.7 / 14.9 | 17.6 / 15.2 | 18.0 / 15.5 |
| ff, 1.32 V | 11.7 / 10.0 | 12.3 / 10.3 | 12.5 / 10.6 |

The track order and padding were balanced for the worst stage at ss and -20 C, not for equal stages. The 30 rise and fall delays of one run spread by 8.0 to 10.0 ps at ss and 4.3 to 6.3 ps at tt and ff, with a standard deviation of 11.0% of their mean at ss and -20 C, 8.5% at ss and 85 C, 8.8% at tt and 27 C and 9.6% at ff and -20 C. This is far outside the architecture's budget of 2% for the stage delay spread, and it is systematic, not mismatch.

**Full-length node tracks would have carried 20 to 50 fF a node.** A ring node on its own track across all 17 stage slots, as first planned, is about 150 um of Metal4 in a bundle. Magic's extraction of a test bundle gave 0.13 fF/um for each track at 1.0 um pitch and 0.33 fF/um at 0.5 um, so each node would have carried 20 to 50 fF. The schematic ring of the first stage sizes slowed by about 0.95 ps for each femtofarad added on every node (ring bench on the schematic at ss and 85 C with 0, 6 and 12 fF added: 20.3, 26.0 and 31.6 ps). The first drawn core therefore folded the ring into two rows facing a channel of lanes, so that no node reached past five slices.

**Lane neighbours made the stage delays differ by a factor of four.** The first fold stacked the lanes in the order of their left ends, so every node ran beside two different ring nodes. Its extracted nodes carried 21.8 to 23.5 fF, of which 15 fF was coupling to other nodes, and the ring on that extraction at ss and 85 C gave stage delays from 12.6 to 51.5 ps (stage sizes of the first schematic). A neighbour that switches against a node at the same moment slows it, and one that switches with it speeds it up. Stacking the lanes in steps of seven nodes, so that every lane lay between the lanes of nodes that switch about half a period away, brought the stage delays to between 31.4 and 41.1 ps at that corner, with 22.9 to 23.3 fF on each node.

**Drops 0.575 um apart coupled the nodes through Metal3.** With the top row shifted by half the pin pitch, the drops of the two rows interleaved 0.575 um apart, and the extracted nodes carried 26.9 to 33.6 fF. The bottom row was then mirrored, so that the two rows' drops share columns and never run side by side.

**A two-finger device without gate contacts came out broken.** The kit's Magic generator, asked for nf=2 with neither top nor bottom gate contacts, drew two 0.065 um gates at a 0.255 um finger pitch (read back from the generated cell). Every multi-finger device in the script keeps one row of gate contacts. Single-finger inverter devices, which the generator draws correctly without contacts, are joined by poly instead.

**The channel's wiring put the stage delay above 30 ps at ss and tt.** The channel core gave a worst stage of 55.5, 53.6 and 52.9 ps at ss and -20, 27 and 85 C on the extracted ring, 32.4 to 35.0 ps at tt and 22.6 to 24.1 ps at ff (first stage sizes). The same ring bench on the schematic with its 2 fF estimates gives 19.6 ps at ss and 85 C and 12.8 ps at tt and 27 C. Of the 23 fF on each drawn node, about 7.6 fF lies inside the slice (4.5 fF on the output risers, bar, reset drains and tap gate, 0.9 to 1.2 fF on each of the three input gate lines, measured by extracting the layout without its channel) and about 15.5 fF is the lane and its four drops. The lane pitch does not help (25.6, 24.0, 24.0 and 25.2 fF at 0.6, 0.8, 1.0 and 1.3 um, with the first stage), because a wider channel lengthens the drops as much as it relieves the lanes. Alternating the lanes between Metal4 and Metal5 lowered the mean to 21 fF but spread the nodes by 17 to 35%. At ss and 85 C the 21 fF between the estimate and the drawn wire cost 33 ps, about 1.6 ps a femtofarad. The present core drops the channel and runs the tracks over the rows, which leaves 5.8 to 7.7 fF on each node.

**A femtofarad between two nodes moved the stage delays by up to 10 ps.** With the tracks over the rows and padded to equal capacitance (7.85 to 7.91 fF a node), the ring still gave 41.6 ps at ss and -20 C, with stage delays 30.1 ps apart. The cause was measured on the schematic ring with every node loaded by 6 fF, at ss and -20 C, where the stage delays lie within 2.1 ps of each other. Moving 2 fF of one node's load onto a coupling to the node k places on spread the stage delays by 20.1, 19.1, 22.3, 14.9, 17.3, 9.7 and 6.9 ps for k from 1 to 7, and 2 fF more on one node alone spread them by 16.4 ps. The feed-forward paths carry each disturbance around the whole ring, so the disturbances of all the couplings add up node by node, and equal capacitance is not enough. Superposing these measured responses predicted the pattern of the stage delays of two extracted cores from their capacitances alone (correlation 0.99), with the mean 2.5 ps high. The track order and the padding of each track were chosen with this prediction, so that the pulls of the couplings cancel.

**Coupling to the gated rails and the taps splits rise from fall.** On the first balanced core the mean stage delay of every node came within 1.7 ps of the others, but each node's fall exceeded its rise by 0.5 to 6.6 ps, and the worst fall set the figure. The gap follows each node's coupling to the other stages' gated rails and taps, which the schematic experiment does not contain. A fit to four extracted cores reproduces it within 0.3 ps rms. The final padding minimises the worst predicted rise or fall, with each step checked by extracting the core again.

**Grounded shields on both metals cost more than they removed.** Shielding every track with grounded lines beside it and over or under it cut the coupling between nodes to at most 0.77 fF, but raised the wiring to 8.7 to 11.8 fF a node, and the stage delays still spread by 26 ps with the worst at 41.8 ps, because the wiring then differed by 3 fF from node to node.

**The compact core failed DRC in its slices and at its ends.** The narrower in3 and in5 devices lowered the N row by 0.05 um, so an odd node's off-device gate link sat 0.14 um from the ring_rst line. The tap's via on stage 0 came within 0.17 um of the first dummy, the dummy's VSS link under stage 0 sat 0.09 um from the node's own link, the two Via2 cuts of the tap's jog lay 0.08 um apart, and two tracks fell level with the pins, leaving drops under the Metal3 minimum area. Each wide dummy switch, shorted by one block of Metal1, needed the wide-metal spacing from the en and en_b lines. The row height now counts the gate pads, the first dummy stands 0.1 um off stage 0 with its rails bridged, the dummy's link sits on the node's, the tap then joined the trigger on Metal2, short drops are lengthened past their pins, and the dummy switches are shorted by a riser on each strip and a block over their pads.

The attempts on the band over the rows are listed below. Each figure comes from the ring bench on the extracted ring at ss, 1.08 V and -20 C (`signoff sim` on a scratch configuration with the schematic without wire loads, `--corner ss --at temp=-20`). Wiring is the extracted capacitance on each node, delays are the worst and the mean stage delay and the spread between the fastest and the slowest rise or fall.

| Attempt | Change | Wiring (fF) | Worst (ps) | Mean (ps) | Spread (ps) |
|---|---|---|---|---|---|
| start | tracks padded to equal capacitance | 7.85 to 7.91 | 41.6 | 26.6 | 30.1 |
| 1 | grounded shields on both metals, no padding | 8.74 to 11.81 | 41.8 | 30.8 | 26.0 |
| 2 | new order, padding for equal predicted mean delays | 6.58 to 10.19 | 30.8 | 26.8 | 7.6 |
| 3 | padding corrected by the measured rise and fall gaps | 6.70 to 10.27 | 30.2 | 26.5 | 7.6 |
| 4 | padding for the least predicted worst rise or fall | 6.75 to 10.26 | 29.6 | 26.5 | 6.7 |
| 5 | faster order, padding found as in 4 | 5.78 to 7.66 | 29.3 | 24.7 | 10.0 |

Attempt 5 is drawn, with the DRC repairs above, which moved the predicted worst stage by under 0.2 ps. One ring run on the extracted core takes 2.5 to 3.6 minutes of CPU time.

**The Schmitt trigger did not follow the running ring, because its input and output carried about 10 fF of wiring each.** In a 6 ns run of the extracted core at tt, p0 swung from rail to rail while s stayed between -1 and +2 mV, stage 0's tap swung only from 0.30 to 1.04 V, and the trigger's output peaked at 0.24 V. The extraction put 10.3 fF of wiring on stage 0's tap, against 0.45 fF on every other tap, and 9.4 fF on the trigger's output, 4.7 fF of it between the two. Each of the trigger's 13 devices had its own column and each net one Metal2 line 0.45 um from the next, so the tap and the output ran side by side across most of the block, and the tap then crossed a 3.9 um gap and the dummy slice. The schematic trigger alone follows the ring with little margin (s rises 171 ps after p0 at tt). The block is now drawn as follows.

- The devices on the tap sit near the block's right end, next to stage 0, followed only by the reset inverter, and s leaves at the left edge, so that the tap's line spans the last four columns and ring_rst and ring_rst_b cross no other device.
- Each P device shares the column of the N device before it wherever their drops cannot meet, which leaves 8 columns for 13 devices, and sits just above the highest line that crosses its column.
- The trigger's line is the lowest and the tap's lies 1.6 um higher, with only quiet lines or none between them, and each riser in a column that carries the tap or the trigger keeps 0.6 um from the gate's drop.
- The block sits 0.47 um lower, so that its tap line is level with stage 0's and runs straight into it, on Metal3 over the dummy. ring_rst and ring_rst_b turn on Metal2 beside the block, which closes the gap to the dummy to 1.3 um. The block is 16.0 um wide instead of 19.9 um.

The wiring of each redraw, from the extraction of `signoff run signoff/osc.toml --only drc,lvs,pex`:

| Redraw | Change | Tap (fF) | Trigger output (fF) | Between them (fF) |
|---|---|---|---|---|
| start | a column a device, lines 0.45 um apart | 10.30 | 9.39 | 4.74 |
| 1 | the tap's devices at the right end, quiet lines beside the tap and the output | 5.60 | 5.46 | 1.25 |
| 2 | P devices lowered to the lines that cross their columns | 4.91 | 4.82 | 1.16 |
| 3 | N and P devices paired in columns, wider risers, the tap straight into stage 0 | 3.20 | 2.79 | 0.60 |

Redraw 2 also left the tap's Metal2 0.18 um from the Metal2 pad of the ring_rst_b jog, which redraw 3 removed. Redraw 3 is drawn: DRC finds no violation, LVS matches, and the ring nodes keep their wiring (p0 6.61 fF against 6.58 fF). The ring bench on its extraction (`signoff sim signoff/osc.toml ring --corner C --at temp=T`) gives the following.

| Corner | trigger_swing_v (V) | stage_delay (ps) |
|---|---|---|
| tt, 27 C | 1.28 | 17.4 |
| ss, -20 C | 1.21 | 28.9 |
| ff, 85 C | 1.38 | 12.4 |

The picture doc/osc_layout.png is drawn from build/layout/osc.gds by `klayout -zz -r layout/picture.py`.

## Open

**p0 moves after the freeze, because the Schmitt trigger's latch drains stage 0's gated rails through the tap inverter.** In a hold run at ff and 85 C with a 25 ns gap and a 0.990 ns window, p0 shared its charge with stage 0's gated low rail, which rose from 0.08 V to 0.64 V within 0.2 ns, and p0 then fell 70 mV in the last nanosecond while every other node moved 24 mV or less. The latch held the tap at 0.15 V with p0 0.40 V above it, and stage 0's gated high rail fell from 1.37 V to 0.93 V. During the gap, with the tap held high, p0 rose 368 mV between 5 and 24.5 ns, against at most 52 mV on any other node. In a copy of the extraction with stage 0's tap on gated rails of its own (a 0.6 um header on en_b and a 0.3 um footer on en), p0 moved 39 mV during the gap and 20 mV in the last nanosecond after the freeze, and the hold search gave -0.033 LSB. The drift row is met without that change. In the restart bench the same own supply lost edges that began 13 to 67 ps before a freeze, because its small rails collapse at once, so the tap stays on stage 0's rails. With the doubled taps, the restart bench at ff still counted 1 or 2 extra periods, from p0 drifting by up to 0.78 V in a 10 ns freeze, and one low p0 drifted above the trigger's rising threshold. Turning the latch's feedback off while the ring is frozen held p0 within 0.08 V, but let the trigger fall from high during a 10 ns freeze in the Schmitt bench at ff. The drift while frozen needs a way to keep the trigger regenerative without holding stage 0's rails, which is not found yet. Stage 0's tap now sits on the supplies (see "A restart from a freeze just after p0 rises lost a count"), so the latch no longer reaches stage 0's gated rails. In the sign-off run of 2026-12-21 the hold search gives -0.033 LSB and the boundary bench gains no count at ff. The hold run with a 25 ns gap that measured p0's movement has not been repeated on this core.

**The readout buffer resolves slowly at its threshold at ss and -20 C.** In the rdbuf bench at ss and -20 C, a frozen input at the upper threshold (0.567 V) flipped the output 1.9 ns after the level was applied, so the sample at the end of the 2 ns step read 0.50 V from a rail against the 0.1 V of row `readout_level`. At ff and 85 C, at 1.32 V and at 1.08 V, the row is met. A ring node frozen that close to the threshold is read late in the settle window, and the decode then sees a bubble.


**A start 5 ns after the previous stop opens late at ss.** In a window bench at ss, a start that came 5 ns after the previous stop opened en 900 ps after it instead of 790 ps, because the gate re-arms only when `done` rises, 3.9 ns after en falls at ss (pulse_gen bench). At 50 MHz a 15 ns interval leaves 5 ns until the next start, so intervals from about 15 ns up, which the plan converts at full rate up to 17 ns, open late at ss. The settle delay would have to be at most about 1.9 ns at ss and at least 1.5 ns at ff, which the present delay chain cannot give, because its delay changes by a factor of 2.4 from ff (1.66 ns) to ss (3.92 ns). An RC stage of a 64 um poly resistor (rppd) and a 7 by 7 um MIM capacitor in place of the chain, tried in copies of the pulse_gen bench, gave 1.75 ns at ff, 2.41 ns at tt and 3.63 ns at ss. The resistor and capacitor corners alone move by 1.5 times, and the gates of the rearm loop add the rest. Charging the capacitor once a window also raised the pulse_gen bench's current by 1.9 uA at tt, so the chain was kept.
