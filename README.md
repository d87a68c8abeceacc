# khogro

khogro is a self-calibrating gated-ring-oscillator time-to-digital converter for the all-digital PLL of a wearable radio. It is built on IHP SG13G2 with sg13_lv devices at 1.2 V and converts the interval between a start edge and a stop edge into a code with a fixed 30 ps LSB. A 15-stage multipath ring runs only while a gate pulse is high, and its header and footer switches freeze its phase between windows. A gain and offset calibration against the 50 MHz reference runs after reset and on request. The calibration holds the LSB at the supply and temperature at which it ran and does not track them. Raise cal_req whenever either has moved since the last calibration.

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
| osc | `spice/osc.sp` with `spice/gro_stage.sp`, `spice/gro_stage_read.sp` and `spice/schmitt.sp`, drawn by `layout/osc.tcl` | 15 stages, each driven from one, three and five nodes back behind its own header and footer, a tap inverter on every stage, the ring reset and the Schmitt trigger on stage 0's tap, which alone sits on the supplies. Every bench simulates the drawn core's extraction. |
| cnt8 | `spice/cnt8.sp` with `spice/tspc_tff.sp` | 8-bit TSPC ripple counter on the rising edges of `s`, whose first stage is clocked through a two-inverter buffer, so that the narrow first pulse of `s` after a ring reset toggles it. |
| rdbuf | `spice/rdbuf.sp` | Readout buffer with a full-level output for any frozen input, held while the ring runs and set to one state so that each reading resolves afresh. |
| khogro_core | `spice/khogro_core.sp` | Instantiates the four blocks and 26 readout buffers. |
| khogro_logic | `rtl/khogro_logic.sv` with `rtl/khogro_reading.sv` | Phase decode, merge of count and phase, capture on `done`, calibration, idle park, scaling and raw mode. |
| khogro_cosim | `rtl/khogro_cosim.sv` | One input and one output vector around the logic for d_cosim. |

### Using the logic

After four reference periods with no window, khogro_logic parks the ring for one period, and it repeats the park while the converter stays idle. A window that arrives shortly before or during an idle park gives no code, and valid stays low for it. In a logic simulation, drive rst_n high or unknown at time zero and then low, because the capture pointer resets on the falling edge of rst_n.

## Results

Every bench of `signoff/khogro.toml` simulates the drawn osc core from its extraction, with stage 0's tap inverter on the supplies. "Sign-off run" is the `signoff run signoff/khogro.toml` inside the clean-clone `.ci/run` of commit 208e4b4 on 2026-12-22, whose circuits and benches this commit keeps. Its rows took 2390 s and its planted faults 335 s on 8 cores, and the whole `.ci/run` took 3290 s. "osc run" is the `signoff run signoff/osc.toml` of the same `.ci/run`, which passed DRC, LVS, its rows and its planted fault. The pulse_gen, paths, clear and settle benches simulate pulse_gen from its schematic. The model is not built yet. Rows that are not met stand in `signoff/pending`.

| Row | Limit | Corner | Result | Source |
|---|---|---|---|---|
| stage_delay, drawn core alone | at most 30 ps | ss, tt, ff at -20, 27, 85 C | 29.49 ps worst, at ss and -20 C | ring bench of the osc run, extracted |
| trigger_swing, drawn core alone | at least 1.0 V | ss, tt, ff at -20, 27, 85 C | 1.17 V worst | ring bench of the osc run, extracted |
| stage_delay, worst stage and edge | at most 30 ps | tt, ss, ff at -20, 27, 85 C | 17.4 ps, 26.5 ps, 12.0 ps | ring bench, extracted, sign-off run |
| convert_2ns_tt, convert_2ns | within ±1.5 LSB | tt, ss, ff | +0.08 to +0.58 LSB, +0.46 LSB, -0.29 to +0.33 LSB | convert bench from the operating point with the counter at 255, extracted, sign-off run |
| calibration_time | at most 400 ns | tt, ss, ff | 379.9 ns worst | convert bench, extracted, sign-off run |
| supply_current, 50 MHz conversions of 1 ns | at most 100 uA | tt | 102.1 uA (pulse_gen 39.8, osc 47.9, cnt8 6.1, readout 8.3), not met | current bench, extracted, sign-off run |
| hold_drift, 20 ns more of gated-off gap | within ±0.5 LSB | ff, 85 C | -0.033 LSB, one step of the search's 1 ps resolution | hold bench, extracted, sign-off run |
| ring_leakage (stretch) | at most 20 nA | tt, 85 C | 34.6 nA with the ring frozen at the leakage bench's one phase, not met. The leakage depends on the phase at which the ring froze, and is far higher where p0 freezes near mid-rail, because stage 0's tap sits on the supplies. | leakage bench, extracted, sign-off run |
| schmitt_hysteresis | at least 100 mV | tt, ss, ff and 8 samples at tt | 149 mV worst corner (ff), 173 mV worst sample | schmitt bench, schematic of stage 0 and the trigger, sign-off run |
| boundary_reading_errors, boundary_count_errors, boundary_lag | 0, 0, within ±7 raw steps | tt, ss, ff | 0, 0 and 0 at every corner | boundary bench, extracted, sign-off run |
| boundary_coverage, phases frozen | at least 30 | tt, ss, ff | 22, 22 and 24, not met | boundary bench, extracted, sign-off run |
| boundary mismatch rows, 16 raw steps around L | 0, 0, within ±7 raw steps | tt, 8 samples | 0 readings off and 0 counts lost or gained in every sample, lag offsets -1 to 0 | boundary_near bench, extracted, sign-off run |
| idle_ring_mode, idle_ring_schmitt_set, idle_ring_s_high | 0.9 to 1.1, at most 0.1 V, at least 1 | tt, ss, ff | met at every corner, sb at most 0.22 uV after a set | idle_ring bench, extracted, sign-off run |
| paths_mismatch, review finding R9 | within ±3 ps | tt, 8 mismatch samples | 2.33 ps worst | paths bench, schematic pulse_gen, sign-off run |
| enable_skew | at most 5 ps | tt, ss, ff | 0.81 ps worst | pulse_gen bench, schematic, sign-off run |
| short_window_linearity, 0.2 ns window against 0.5 to 20 ns | at most 7.5 ps | tt, ss, ff | 14.4 ps, 60.9 ps, 2.9 ps, not met at tt and ss | pulse_gen bench, schematic, sign-off run |
| counter, counter_rest, counter_retention rows | as listed in `signoff/khogro.toml` | their corners | met | counter benches, schematic cnt8, sign-off run |
| restart_count, restart_count_cold, counts lost or gained after a held ring reset with q0 high | 0 | tt, ss, ff, and ss at -20 C | 0 at every corner | restart_count bench, extracted, sign-off run |
| convert_2ns_cold, convert_count_cold, 2.000 ns after a start-up from a held ring reset with q0 high | within ±1.5 LSB, 8 codes | ss at -20 C | +0.08 to +0.83 LSB, 8 codes | convert bench, extracted, sign-off run |

With stage 0's tap on the supplies, the boundary bench loses no count at any corner or sample, where it lost one or two at each restart from a freeze just after p0 rose (design notes, Ring and readout). At tt the readings take every second phase only from phase 14 on, in the falling half period, and at ss and ff they miss phases in both halves, which is why coverage is short (design notes, same section).

## Tools

You need ngspice 45 with d_cosim, Verilator, Icarus Verilog, GNU make, tclsh and the IHP SG13G2 kit under `$PDK_ROOT`. The project is signed off with `signoff`, which runs every bench at every corner that the specification names and holds each figure to its limit. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`.

## Commands

Run the main job, the whole converter at the typical corner with the logic in d_cosim:

    make convert

Run the tests, as `.ci/run` does:

    make test

`make test` runs the behavioural logic testbench in Icarus, the tests of the benches' own measurements (`tests/test_*.tcl`), and then `signoff run` on every configuration in `signoff/`. `make cosim` builds the logic's cosimulation library with Verilator, and `make layout` draws the osc core in Magic into `build/layout/osc.gds`. Both run before the tests.

## CPU time

Each bench runs ngspice on one thread. The times below are wall times of single runs in the sign-off run, with up to eight runs side by side on 8 cores.

| Bench | Runs | Time of one run |
|---|---|---|
| convert | tt, ss, ff, and ss at -20 C | 21, 16, 28 and 17 min |
| boundary | tt, ss, ff | 18, 16 and 19 min |
| boundary_near | 8 samples at tt | 10 to 12 min a sample |
| hold | ff at 85 C, a search of several transients | 10 min for 10 transients |
| restart_count | tt, ss, ff, and ss at -20 C | 4, 3, 6 and 3 min |
| idle_ring | tt, ss, ff | 5 min |
| current | tt | 5 min |
| counter | tt, ss, ff | 3, 4 and 2 min |
| leakage | tt at 85 C | 2 min |
| ring | 3 corners at -20, 27 and 85 C | 1 min |
| pulse_gen, rdbuf, counter_rest | their corners | 1 min |
| paths | tt, 8 mismatch samples | under a minute a sample |
| settle, clear, schmitt, counter_retention | every row's corners | under a minute |
| planted faults | restart_count at three corners, paths at 8 samples | 335 s in all |

The convert, boundary and ring benches let the truncation error control set the steps, at chgtol 1e-16 and the trapezoidal rule, with trtol 4 in the convert and boundary benches and 3 in the ring benches. That holds the ring's period within 0.18% and 0.15% of a 0.5 ps run at every corner, where the default chgtol left the control blind and the ring 9% slow. The convert and boundary benches allow 200 ps steps while the ring is frozen. `.ci/run` prints its own elapsed time at the end.

## Open items

`signoff/pending` lists every figure of the specification not met yet and every part not built yet, each with its reason. `.ci/run` prints it at the end of every run.
