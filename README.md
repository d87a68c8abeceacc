# khogro

khogro is a self-calibrating gated-ring-oscillator time-to-digital converter for the all-digital PLL of a wearable radio. It is built on IHP SG13G2 with sg13_lv devices at 1.2 V and converts the interval between a start edge and a stop edge into a code with a fixed 30 ps LSB. A 15-stage multipath ring runs only while a gate pulse is high, and its header and footer switches freeze its phase between windows. A gain and offset calibration against the 50 MHz reference runs after reset and on request.

The calibration edges are launched inside the analog core and pass through the same multiplexers and the same edge gate as the input edges. The offset that the calibration measures is therefore the offset of the input path.

```
 start, stop ──────────►┌────────────┐ en, en_b ┌──────────────┐ p0..p14 ┌────────────┐ ph, cnt, sb,
 cal_start_d, cal_stop_d►│ pulse_gen  ├─────────►│ osc          ├────────►│ rdbuf x26  ├─ done, tog ──┐
 cal_sel, ref_clk ──────►│ launch,    │          │ 15 gated     ├─ s ─┬──►│            │              │
 ring_rst ──────────────►│ mux, gate  ├─ done ──►│ stages,      │     └──►│ cnt8       │              ▼
                         └────────────┘   tog    │ Schmitt on p0│         └────────────┘   khogro_logic
 ref_clk, rst_n, cal_req, raw_mode ──────────────────────────────────────────────────────► (SystemVerilog)
                                  code[14:0], valid, cal_done, overrange ◄──────────────────────┘
```

## Blocks

| Block | File | Function |
|---|---|---|
| pulse_gen | `spice/pulse_gen.sp` with `spice/launch_flop.sp` and `spice/edge_mux.sp` | Matched launch flip-flops on the falling edge of `ref_clk`, matched multiplexers, the edge gate with its clear, the settle flag `done` and the window toggle `tog`. |
| osc | `spice/osc.sp` with `spice/gro_stage.sp` and `spice/schmitt.sp`, drawn by `layout/osc.tcl` | 15 stages, each driven from one, three and five nodes back behind its own header and footer, a tap inverter on every stage, the ring reset and the Schmitt trigger on stage 0's tap. Every bench simulates the drawn core's extraction. |
| cnt8 | `spice/cnt8.sp` with `spice/tspc_tff.sp` | 8-bit TSPC ripple counter on the rising edges of `s`. |
| rdbuf | `spice/rdbuf.sp` | Readout buffer with a full-level output for any frozen input, held while the ring runs and set to one state so that each reading resolves afresh. |
| khogro_core | `spice/khogro_core.sp` | Instantiates the four blocks and 26 readout buffers. |
| khogro_logic | `rtl/khogro_logic.sv` with `rtl/khogro_reading.sv` | Phase decode, merge of count and phase, capture on `done`, calibration, idle park, scaling and raw mode. |
| khogro_cosim | `rtl/khogro_cosim.sv` | One input and one output vector around the logic for d_cosim. |

## Results

Every bench of `signoff/khogro.toml` simulates the drawn osc core from its extraction, with the tap inverters at 0.6 um and 0.3 um. The last column names the run of each figure. "trtol 4" is a single-bench `signoff sim` run of 2026-12-21 at the committed step settings. "CI run, trtol 3" is the clean-clone `.ci/run` of commit ee9f910 on 2026-12-21, one setting before the committed one. "trtol 2" is a `signoff sim` run of the same day at trtol 2 and a 50 ps maximum step. "CI run of cc8e9cf" is a bench that had finished in the clean-clone run of that commit. "Schematic, estimated loads" is the last whole `signoff run signoff/khogro.toml` of 2026-12-20, on the schematic ring with 7 fF a node, for rows that have not run on the extraction yet. The model is not built yet. Rows that are not met stand in `signoff/pending`.

| Row | Limit | Corner | Result | Source |
|---|---|---|---|---|
| stage_delay, worst stage and edge, drawn core alone | at most 30 ps | ss -20 C, tt 27 C, ff 85 C | 29.7 ps, 18.1 ps, 12.8 ps | ring bench of `signoff/osc.toml`, extracted, 2 ps steps, and 29.66 ps at ss -20 C at trtol 3 |
| trigger_swing of the drawn core | at least 1.0 V | ss -20 C, tt 27 C, ff 85 C | 1.22 V, 1.28 V, 1.38 V | ring bench of `signoff/osc.toml`, extracted, 2 ps steps |
| stage_delay, worst stage and edge | at most 30 ps | tt, ss, ff at -20, 27, 85 C | 17.5 ps, 26.7 ps, 12.0 ps | ring bench, extracted, CI run of cc8e9cf |
| convert_2ns_tt, convert_2ns | within ±1.5 LSB | tt | -0.92 to +1.46 LSB | convert bench, extracted, trtol 4 |
| convert_2ns_tt, convert_2ns | within ±1.5 LSB | tt | every code 6.8 to 9.7 LSB low, one 22.8 LSB low, not met | convert bench, extracted, CI run, trtol 3 |
| convert_2ns_tt, convert_2ns | within ±1.5 LSB | tt | one code -14.92 LSB, a count lost, the other seven -0.67 to -0.17 LSB, not met | convert bench, extracted, trtol 2 |
| convert_2ns | within ±1.5 LSB | ss | every code 8.5 to 12.5 LSB low, one 34.7 LSB low, not met | convert bench, extracted, trtol 4 |
| convert_2ns | within ±1.5 LSB | ss | -1.04 to +0.58 LSB | convert bench, extracted, CI run, trtol 3 |
| convert_2ns | within ±1.5 LSB | ss | one code -23.67 LSB, a count lost, the other seven -1.17 to +0.46 LSB, not met | convert bench, extracted, trtol 2 |
| convert_2ns | within ±1.5 LSB | ff | one code -10.04 LSB, a count lost, the other seven -0.67 to +0.58 LSB, not met | convert bench, extracted, CI run, trtol 3 |
| convert_2ns | within ±1.5 LSB | ff | +0.08 to +1.33 LSB | convert bench, extracted, trtol 2 |
| calibration_time | at most 400 ns | tt, ss, ff | 379.8 ns, 379.9 ns, 379.8 ns | convert bench, extracted, trtol 2, and 379.9 ns at ss at trtol 3 and 4 |
| supply_current, 50 MHz conversions of 1 ns | at most 100 uA | tt | 104.7 uA (pulse_gen 39.8, osc 48.3, cnt8 5.7, readout 11.0), not met | current bench, extracted, CI run of cc8e9cf |
| hold_drift, 20 ns more of gated-off gap | within ±0.5 LSB | ff, 85 C | -0.033 LSB, one step of the search's 1 ps resolution | hold bench, extracted, CI run of cc8e9cf |
| schmitt_hysteresis | at least 100 mV | tt, ss, ff and 8 samples at tt | 201, 257 and 164 mV, 169 mV worst sample | schmitt bench, extracted, signoff sim |
| boundary_reading_errors, boundary_lag | 0, within ±7 raw steps | tt, ss, ff | 0 readings off at each, lag offsets 3, 4 and 3 | boundary bench, extracted, CI run, trtol 3 |
| boundary_count_errors | 0 | tt, ss, ff | 2, 2 and 1 counts lost, not met | boundary bench, extracted, CI run, trtol 3 |
| boundary_coverage, phases frozen | at least 30 | tt, ss, ff | 24, 20 and 21, not met | boundary bench, extracted, CI run, trtol 3 |
| boundary mismatch rows, 16 raw steps around L | 0, 0, within ±7 raw steps | tt, 8 samples | 0 readings off in every sample; count errors 2, 2, 0, 2, 1, 3, 4 (2 lost, 2 gained) and 3, not met; lag offsets 2 to 4 | boundary_near bench, extracted, CI run, trtol 3 |
| idle_ring_schmitt_set, review finding L7 | at most 0.1 V | tt, ss, ff | 0.0 V at tt and ff, 1.08 V at ss, not met | idle_ring bench, extracted, CI run of ee9f910 |
| ring_leakage (stretch) | at most 20 nA | tt, 85 C | 57.9 nA, not met | leakage bench, extracted, CI run of ee9f910 |
| paths_mismatch, review finding R9 | within ±3 ps | tt, 8 mismatch samples | -0.73 to +2.33 ps | paths bench, schematic, estimated loads |
| short_window_linearity, 0.2 ns window against 0.5 to 20 ns | at most 7.5 ps | tt, ss, ff | 14.4 ps, 60.9 ps, 2.9 ps, not met at tt and ss | pulse_gen bench, schematic |

The convert figures change from one step setting to the next because each setting moves the phases at which the windows freeze, and a freeze just after p0 rises loses a count at the restart (design notes, Open). A code a whole ring period low is such a loss in a conversion. The runs with every code 7 to 12 LSB low have not been traced yet. A count lost in one of the calibration's windows would move every later code by about that much.

With the doubled taps the ring runs at 14.3 ps a raw step at tt, 23.3 ps at ss and 9.4 ps at ff, from the ring periods that the boundary bench measured (430.5, 697.8 and 282.1 ps). The drawn core is 67.6 by 17.7 um.

## Tools

You need ngspice 45 with d_cosim, Verilator, Icarus Verilog, GNU make, tclsh and the IHP SG13G2 kit under `$PDK_ROOT`. The project is signed off with `signoff`, which runs every bench at every corner that the specification names and holds each figure to its limit. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`.

## Commands

Run the main job, the whole converter at the typical corner with the logic in d_cosim:

    make convert

Run the tests, as `.ci/run` does:

    make test

`make test` runs the behavioural logic testbench in Icarus, the tests of the benches' own measurements (`tests/test_*.tcl`), and then `signoff run` on every configuration in `signoff/`. `make cosim` builds the logic's cosimulation library with Verilator, and `make layout` draws the osc core in Magic into `build/layout/osc.gds`. Both run before the tests.

## CPU time

Each bench runs ngspice on one thread. The times below are wall times of single runs with eight to ten runs side by side on 8 cores, from the clean-clone CI runs of 2026-12-21 (commits cc8e9cf and ee9f910) and from `signoff sim` runs of the same day, or, where it says so, from the last whole sign-off run on the schematic. The committed settings, trtol 4 in the convert and boundary benches, have not been timed in a whole run yet.

| Bench | Runs | Time of one run |
|---|---|---|
| convert | tt, ss, ff | 62, 45 and 79 min at tt, ss and ff in the CI run of ee9f910 at trtol 3, and 63, 45 and 81 min at trtol 2 |
| boundary | tt, ss, ff | 49, 44 and 54 min in the CI run of ee9f910 at trtol 3 with a 200 ps maximum step, and 54, 46 and 59 min at trtol 2 with 50 ps |
| boundary_near | 8 samples at tt | 28 to 31 min a sample in the CI run of ee9f910 at trtol 3 |
| current | tt | 13 min |
| counter | tt, ss, ff | 9, 12 and 7 min |
| ring | 3 corners at -20, 27 and 85 C | 5 min at 2 ps steps, 1 min at ss with the error control |
| hold | ff at 85 C, a search of several transients | 16 min for 8 transients |
| leakage | tt at 85 C | 4 min |
| counter_rest, pulse_gen, rdbuf | tt, ss, ff | 2 to 3 min |
| paths | tt, 8 mismatch samples | about 2 min a sample |
| clear, settle, schmitt, idle_ring | every row's corners | 0.5 to 4 min, on the schematic |

The convert, boundary and ring benches let the truncation error control set the steps, at chgtol 1e-16 and the trapezoidal rule, with trtol 4 in the convert and boundary benches and 3 in the ring benches. That holds the ring's period within 0.18% and 0.15% of a 0.5 ps run at every corner, where the default chgtol left the control blind and the ring 9% slow. The convert and boundary benches allow 200 ps steps, which the control takes only while the ring is frozen. `.ci/run` prints the number of cores and its elapsed time at the end. The clean-clone run of ee9f910 took 7300 s on 8 cores, with two other convert runs beside it for most of an hour, which is over the 120-minute limit.

## Open items

`signoff/pending` lists every figure of the specification not met yet and every part not built yet, each with its reason. `.ci/run` prints it at the end of every run.
