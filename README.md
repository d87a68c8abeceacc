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
| pulse_gen | `spice/pulse_gen.sp` | Matched launch flip-flops on the falling edge of `ref_clk`, matched multiplexers, the edge gate with its clear, the settle flag `done` and the window toggle `tog`. |
| osc | `spice/osc.sp` with `spice/gro_stage.sp` and `spice/schmitt.sp` | 15 stages, each driven from one, three and five nodes back behind its own header and footer, the ring reset and the Schmitt trigger on p0. |
| cnt8 | `spice/cnt8.sp` with `spice/tspc_tff.sp` | 8-bit TSPC ripple counter on the rising edges of `s`. |
| rdbuf | `spice/rdbuf.sp` | Readout buffer with a full-level output for any frozen input. |
| khogro_core | `spice/khogro_core.sp` | Instantiates the four blocks and 26 readout buffers. |
| khogro_logic | `rtl/khogro_logic.sv` | Phase decode, capture on `done`, calibration, scaling and raw mode. |
| khogro_cosim | `rtl/khogro_cosim.sv` | One input and one output vector around the logic for d_cosim. |

## Results

Every figure below comes from `signoff run signoff/khogro.toml`, run by `.ci/run` on a clean clone in 49 minutes, on the schematic with estimated wire loads. No block is drawn yet, so no figure comes from an extracted layout, and the model is not built yet. The rows that are not met stand in `signoff/pending`.

| Row | Limit | Corner | Result | Source |
|---|---|---|---|---|
| convert_2ns_tt, 2.000 ns conversions after calibration | within ±1.5 LSB | tt | -0.67 to +0.83 LSB over eight codes | convert bench, schematic |
| convert_2ns | within ±1.5 LSB | ss | every code 0, error -66.7 LSB, not met | convert bench, schematic |
| convert_2ns | within ±1.5 LSB | ff | three codes within -0.42 to +0.08 LSB, five at +6.8 to +7.1 LSB, not met | convert bench, schematic |
| calibration_time | at most 400 ns | tt, ss, ff | 379.8 ns, 379.9 ns, 379.8 ns | convert bench, schematic |
| stage_delay, worst stage and edge | at most 30 ps | tt, ss, ff at -20, 27, 85 C | 12.3 ps, 18.9 ps, 9.1 ps | ring bench, schematic |
| supply_current, 50 MHz conversions of 1 ns | at most 100 uA | tt | 144 uA, not met | current bench, schematic |
| hold_drift, 20 ns more of gated-off gap | within ±0.5 LSB | ff, 85 C | 0 LSB, at the search's 0.02 LSB resolution | hold bench, schematic |
| ring_leakage (stretch) | at most 20 nA | tt, 85 C | 3.7 nA | leakage bench, schematic |
| paths_mismatch, review finding R9 | within ±3 ps | tt, 8 mismatch samples | -1.48 to +2.04 ps | paths bench, schematic |
| settle_margin, review finding R4 | at least 0 ns | ss | 2.43 ns (settle 3.84 ns, ripple 1.41 ns) | settle bench, schematic |

The ring runs at 10.9 ps a raw step at tt (period 327 ps), 17.1 ps at ss and 7.4 ps at ff and -20 C, from the ring bench's periods.

## Tools

You need ngspice 45 with d_cosim, Verilator, Icarus Verilog, GNU make, tclsh and the IHP SG13G2 kit under `$PDK_ROOT`. The project is signed off with `signoff`, which runs every bench at every corner that the specification names and holds each figure to its limit. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`.

## Commands

Run the main job, the whole converter at the typical corner with the logic in d_cosim:

    make convert

Run the tests, as `.ci/run` does:

    make test

`make test` runs the behavioural logic testbench in Icarus and then `signoff run` on every configuration in `signoff/`. `make cosim` builds the logic's cosimulation library with Verilator, and every bench that needs it calls it.

## CPU time

Each bench runs ngspice on one thread. The times below were measured on this machine with other runs beside them, so they vary by about a factor of 1.5.

| Bench | Runs | CPU time of one run |
|---|---|---|
| convert | tt, ss, ff | 31 min alone at tt, 45 to 48 min with the three corners in parallel |
| ring | 3 corners at -20, 27 and 85 C | 75 to 100 s |
| hold | ff at 85 C, 16 transients | about 15 min |
| current | tt | 11 min |
| leakage | tt at 85 C | 3 min |
| paths | tt, 8 mismatch samples | about 1 min a sample |
| clear, settle, pulse_gen | every row's corners | 15 to 60 s |
| counter | tt, ss, ff | 1 to 3 min |
| rdbuf | tt, ss, ff | 16 s |

The convert run is over its budget of 20 minutes because the core has about 900 transistors with its kit drivers and loads, twice the plan's estimate, at about 7 ms a time step at a 5 ps maximum step. `.ci/run` prints its elapsed time at the end. Its last clean run took 49 minutes on 8 cores, over the 40 minutes aimed at.

## Open items

`signoff/pending` lists every figure of the specification not met yet and every part not built yet, each with its reason. `.ci/run` prints it at the end of every run.
