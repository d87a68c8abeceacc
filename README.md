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

RESULTS_TABLE

## Tools

You need ngspice 45 with d_cosim, Verilator, Icarus Verilog, GNU make, tclsh and the IHP SG13G2 kit under `$PDK_ROOT`. The project is signed off with `signoff`, which runs every bench at every corner that the specification names and holds each figure to its limit. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`.

## Commands

Run the main job, the whole converter at the typical corner with the logic in d_cosim:

    make convert

Run the tests, as `.ci/run` does:

    make test

`make test` runs the behavioural logic testbench in Icarus and then `signoff run` on every configuration in `signoff/`. `make cosim` builds the logic's cosimulation library with Verilator, and every bench that needs it calls it.

## CPU time

CPU_TABLE

## Open items

`signoff/pending` lists every figure of the specification not met yet and every part not built yet, each with its reason. `.ci/run` prints it at the end of every run.
