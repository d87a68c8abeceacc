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
| osc | `spice/osc.sp` with `spice/gro_stage.sp` and `spice/schmitt.sp`, drawn by `layout/osc.tcl` | 15 stages, each driven from one, three and five nodes back behind its own header and footer, a tap inverter on every stage, the ring reset and the Schmitt trigger on stage 0's tap. The osc configuration simulates the drawn core's extraction, and the whole-circuit benches simulate `spice/osc_estimated.sp`, the schematic ring with wire loads estimated from it. |
| cnt8 | `spice/cnt8.sp` with `spice/tspc_tff.sp` | 8-bit TSPC ripple counter on the rising edges of `s`. |
| rdbuf | `spice/rdbuf.sp` | Readout buffer with a full-level output for any frozen input, held while the ring runs and set to one state so that each reading resolves afresh. |
| khogro_core | `spice/khogro_core.sp` | Instantiates the four blocks and 26 readout buffers. |
| khogro_logic | `rtl/khogro_logic.sv` with `rtl/khogro_reading.sv` | Phase decode, merge of count and phase, capture on `done`, calibration, idle park, scaling and raw mode. |
| khogro_cosim | `rtl/khogro_cosim.sv` | One input and one output vector around the logic for d_cosim. |

## Results

Every figure below comes from one `signoff run signoff/khogro.toml` on this machine on 2026-12-20 (70 minutes on 8 cores), on the schematics of every block, with the osc ring's wire loads estimated from the extraction of the drawn core (7 fF a node, `spice/osc_estimated.sp`). The drawn core itself is judged by `signoff run signoff/osc.toml` on its extraction, in the last rows. The model is not built yet. Rows that are not met stand in `signoff/pending`.

| Row | Limit | Corner | Result | Source |
|---|---|---|---|---|
| convert_2ns_tt, 2.000 ns conversions after calibration | within ±1.5 LSB | tt | -0.79 to +1.46 LSB over eight codes | convert bench, schematic |
| convert_2ns | within ±1.5 LSB | ss | -2.04 to +2.33 LSB, not met | convert bench, schematic |
| convert_2ns | within ±1.5 LSB | ff | -0.67 to +0.08 LSB | convert bench, schematic |
| calibration_time | at most 400 ns | tt, ss, ff | 379.8 ns, 379.9 ns, 379.8 ns | convert bench, schematic |
| stage_delay, worst stage and edge | at most 30 ps | tt, ss, ff at -20, 27, 85 C | 17.9 ps, 26.8 ps, 12.5 ps | ring bench, schematic |
| supply_current, 50 MHz conversions of 1 ns | at most 100 uA | tt | 97.0 uA (pulse_gen 38.4, osc 44.4, cnt8 4.9, readout 9.4) | current bench, schematic |
| hold_drift, 20 ns more of gated-off gap | within ±0.5 LSB | ff, 85 C | no figure, the search found no step of the reading in its 16 ps interval, not met | hold bench, schematic |
| ring_leakage (stretch) | at most 20 nA | tt, 85 C | 12.0 nA | leakage bench, schematic |
| paths_mismatch, review finding R9 | within ±3 ps | tt, 8 mismatch samples | -0.73 to +2.33 ps | paths bench, schematic |
| boundary_reading_errors, review findings R5 and L2 | 0 | tt, ss, ff and 8 samples at tt | 0 at every corner and sample | boundary bench, schematic |
| boundary_count_errors | 0 | tt, ss, ff and 8 samples at tt | 4 at tt, 34 at ss, 0 at ff, 16 at one sample, all in the train's first window, not met | boundary bench, schematic |
| boundary_coverage, phases frozen | at least 30 | tt, ss, ff | 19, 17 and 8, not met | boundary bench, schematic |
| short_window_linearity, 0.2 ns window against 0.5 to 20 ns | at most 7.5 ps | tt, ss, ff | 14.4 ps, 60.9 ps, 2.9 ps, not met at tt and ss | pulse_gen bench, schematic |
| boundary_lag | within ±7 raw steps | tt, ss, ff and 8 samples at tt | 0 at tt, -6 at ss, 0 at ff, 0 or +1 over the samples | boundary bench, schematic |
| stage_delay of the drawn core alone | at most 30 ps | tt, ss, ff at -20, 27, 85 C | 17.9 ps, 28.9 ps, 12.4 ps | ring bench, extracted layout |
| trigger_swing of the drawn core | at least 1.0 V | tt, ss, ff at -20, 27, 85 C | 1.27 to 1.29 V, 1.17 to 1.21 V, 1.38 to 1.39 V | ring bench, extracted layout |

With the estimated loads the ring runs at 16.0 ps a raw step at tt, 25.7 ps at ss and 10.9 ps at ff, all at 27 C, from the ring bench's periods. The drawn core is 69.5 by 17.7 um and carries 5.8 to 7.7 fF of wiring on each ring node.

## Tools

You need ngspice 45 with d_cosim, Verilator, Icarus Verilog, GNU make, tclsh and the IHP SG13G2 kit under `$PDK_ROOT`. The project is signed off with `signoff`, which runs every bench at every corner that the specification names and holds each figure to its limit. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`.

## Commands

Run the main job, the whole converter at the typical corner with the logic in d_cosim:

    make convert

Run the tests, as `.ci/run` does:

    make test

`make test` runs the behavioural logic testbench in Icarus, the tests of the benches' own measurements (`tests/test_*.tcl`), and then `signoff run` on every configuration in `signoff/`. `make cosim` builds the logic's cosimulation library with Verilator, and `make layout` draws the osc core in Magic into `build/layout/osc.gds`. Both run before the tests.

## CPU time

Each bench runs ngspice on one thread. The times below are the wall times of each run in that sign-off run, with eight runs side by side on 8 cores, so one run alone takes about two thirds of them.

| Bench | Runs | Time of one run |
|---|---|---|
| convert | tt, ss, ff | 32 to 46 min |
| boundary | tt, ss, ff and 8 samples at tt | about 21 min |
| hold | ff at 85 C, a search of several transients | 13 min when it stops after 7 transients |
| current | tt | 13 min |
| ring | 3 corners at -20, 27 and 85 C | 4 to 6 min |
| counter, counter_rest | tt, ss, ff | 3 to 11 min |
| leakage | tt at 85 C | 4 min |
| paths | tt, 8 mismatch samples | about 3 min a sample |
| pulse_gen, rdbuf, clear, settle, schmitt | every row's corners | 0.5 to 4 min |
| ring of the drawn core | 3 corners at -20, 27 and 85 C | 6 to 9 min, with two runs side by side |

The ring runs take 2 ps steps at reltol 1e-3, within 0.1% of a 1 ps run at tt and ff. The convert and boundary benches force those steps only while `done` is low, through an XSPICE oscillator that drives nothing, and let the step grow to 50 ps while the ring is frozen, which cut the convert run from about 80 to 26 minutes of one core at tt. It is still over its budget of 20 minutes. `.ci/run` prints its elapsed time at the end.

## Open items

`signoff/pending` lists every figure of the specification not met yet and every part not built yet, each with its reason. `.ci/run` prints it at the end of every run.
