Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who read only the specification and the plan. They worked concrete cases by hand and from the kit's tables and models. A second review of the plan followed, with three more cases, and a third review read the first transistor-level landing and ran its core outside CI (findings L1 to L11). Every finding below was fixed in the plan or in the design, or is still open and stands in ``signoff/pending``. No limit of the specification was eased.

The first table holds the findings of the first review. The column "Covered by" names the bench, row or run that shows the fix, and says plainly where that test is not built yet.

.. list-table:: First review
   :header-rows: 1
   :widths: 4 30 7 25 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A gated single-inverter stage is at least 36 ps at ss, so the 30 ps stage-delay row fails and the 2 ns error reaches 2.4 LSB.
     - high
     - Multipath stage with a feed-forward inverter from three nodes back, each stage behind its own header and footer. The error budget is written out in full, with the stage delay held to 19 ps at ss.
     - ``ring`` bench at tt, ss and ff, each at -20, 27 and 85 C (row ``stage_delay``, on the drawn core's extraction) and the osc configuration's ``ring`` bench on the same extraction. ``convert`` bench at ss (row ``convert_2ns``).
   * - R2
     - pulse_gen had no clear, so a gate left open at power-up or by a reset inside a window ran through the reference reading.
     - high
     - ``ring_rst`` is asserted asynchronously with ``rst_n``. It clears the edge gate and sets the ring.
     - ``clear`` bench (own row ``clear_closes_gate``). The behavioural logic testbench resets inside a window.
   * - R3
     - The calibration schedule was miscounted and put ``cal_done`` at 400 to 440 ns.
     - high
     - Edge-by-edge schedule with the reference reading on the releasing edge and ``cal_done`` at 380 ns.
     - ``convert`` bench releases reset 0.3 ns after a rising edge of ``ref_clk`` (row ``calibration_time``).
   * - R4
     - A window closing near a sampling edge was read while the counter still rippled.
     - high
     - Settle flag ``done``, low while ``en`` is high and for at least 1.5 ns after. Readings are taken only with ``done`` high.
     - ``settle`` bench at ss (own row ``settle_margin``) and ``pulse_gen`` bench (``done_delay_ns`` at every corner). The behavioural logic bench converts windows that end near and across a sampling edge.
   * - R5
     - Mismatch can put the p0 buffer threshold outside the Schmitt thresholds, and the old count correction then errs by 30 raw steps.
     - high
     - The count is corrected from the decoded phase and ``sb`` together, within 7 steps each side of the freeze phase ``LAG`` at which the settled count changes (see L2).
     - ``boundary`` bench at tt, ss and ff, which freezes the ring at every raw step of a period through the input path and restarts it from each frozen state, and ``boundary_near`` with 8 mismatch samples at tt, which freezes it at the 16 raw steps around L.
   * - R6
     - A floating TSPC node leaks away at ff and 85 C while an upper bit's clock rests.
     - medium
     - Weak keepers on every floating TSPC node.
     - ``counter_retention`` bench at ff and 85 C (own rows ``counter_retention`` and ``counter_retention_level``) and ``counter_rest`` bench at every corner.
   * - R7
     - Model agreement compared two calibrations on unrelated ring phases and would be flaky.
     - high
     - Both sides convert the same eight windows from ring reset in raw mode, scaled by the model's constants.
     - The model and the ``agree`` bench are not built yet (row ``model_agreement`` in ``signoff/pending``).
   * - R8
     - INL averaged over ring positions one raw step apart kept the quantization staircase.
     - high
     - Start phases spread evenly across one raw step.
     - The model and the ``inl`` bench are not built yet (rows ``inl`` and ``inl_stretch`` in ``signoff/pending``).
   * - R9
     - Calibration edges launched by separately placed logic flip-flops carried their skew into every conversion.
     - medium
     - Matched launch flip-flops on one ``ref_clk`` wire inside pulse_gen, ahead of the matched muxes.
     - ``paths`` bench with eight mismatch samples (own row ``paths_mismatch``). The planted fault ``calibration_skips_gate`` must fail it.
   * - R10
     - Nine whole-circuit runs needed two waves on 8 cores.
     - medium
     - The agree bench is short and planted circuit faults aim at block benches.
     - ``.ci/run`` prints its elapsed time, and the README lists each bench's CPU time.

The second table holds the cases of the second review.

.. list-table:: Second review
   :header-rows: 1
   :widths: 4 30 7 25 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Input windows that straddle a ``ref_clk`` rising edge in every period keep ``done`` low at every sampling edge, so no code ever appears.
     - high
     - The logic captures ``ph``, ``cnt``, ``sb`` and ``tog`` on the rising edge of ``done`` into four registers addressed by a Gray pointer, which reaches ``ref_clk`` through two flip-flops. Calibration keeps direct sampling, so its schedule stands. The overrange count restarts on every capture.
     - The ``convert`` bench places every window across a sampling edge. The behavioural logic bench runs 2 ns and 17 ns windows across the edge at 50 MHz and 20 ns windows at 25 MHz.
   * - S2
     - An idle ring loses its single edge by leakage within microseconds at ff and 85 C, and can restart in a harmonic mode.
     - high
     - Park the ring with a one-period ``ring_rst`` pulse after four idle periods (see L5 and L8).
     - ``idle_ring`` bench at tt, ss and ff, and the logic testbench's idle cases.
   * - S3
     - The logic could not tell a short conversion from an idle period, and leakage drift gave false codes.
     - high
     - pulse_gen toggles ``tog`` each time ``en`` falls. The logic asserts ``valid`` only when ``tog`` has changed, and otherwise only renews its reference reading.
     - ``pulse_gen`` bench (``tog`` toggles once per window) and the ``convert`` bench.

The third table holds the findings of the review of the first transistor-level landing.

.. list-table:: Review of the first landing
   :header-rows: 1
   :widths: 4 30 7 25 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - At ss the idle counter counted by itself. Stage 2's dynamic node rested at mid-rail from the 0 V start, and the next stage oscillated on that level.
     - high
     - A gated keeper on every node that floats in either clock state (``n1``, ``n2`` and ``qn`` of each stage).
     - ``counter_rest`` bench at tt, ss and ff from a 0 V start and from a supply ramp (own rows ``counter_rest`` and ``counter_rest_level``).
   * - L2
     - The count changed 21 raw steps after p0 rose in a free-running ring, outside the correction window, so a band of freeze phases read one period off.
     - high
     - The logic rotates the decoded phase by the constant ``LAG``, the freeze phase at which the settled count changes, and corrects the count within 7 steps each side of it.
     - ``boundary`` bench at tt, ss and ff (own rows ``boundary_reading_errors``, ``boundary_count_errors``, ``boundary_lag`` and ``boundary_coverage``) and ``boundary_near`` with 8 mismatch samples at tt (their mismatch rows). Tests of the bench's merge in ``tests/test_boundary.tcl``. On the extracted core the bench lost a count at each restart from a freeze just after p0 rose, because the latch's feedback undid the half-switched tap during the freeze. Stage 0's tap now sits on the supplies, and in the sign-off run of 2026-12-21 the bench reads no conversion a period off at any corner or sample. Its coverage is short, 22 to 24 of 30 phases in the clean-clone CI run of 208e4b4, because the falling half period reads every second phase only, and stands in ``signoff/pending``.
   * - L3
     - The first cut drew 144.4 uA at tt against 100 uA.
     - high
     - Ring buffers held while the ring runs, smaller switches and enable drivers, a lighter ring. Three attempts are recorded in the design notes.
     - ``current`` bench at tt, which prints each block's current beside ``idd_ua`` (row ``supply_current``, 102.1 uA on the drawn core's extraction in the clean-clone CI run of 208e4b4, not met, listed in ``signoff/pending``).
   * - L4
     - The matched launch flip-flops and muxes were copies, device for device.
     - medium
     - One subcircuit each (``spice/launch_flop.sp`` and ``spice/edge_mux.sp``), instanced twice.
     - ``paths`` bench with 8 mismatch samples (own row ``paths_mismatch``).
   * - L5
     - An idle ring decayed at ff and 85 C and could restart in a harmonic mode.
     - medium
     - After four idle reference periods the logic pulses ``ring_rst`` for one period, and the next settled reading becomes the reference.
     - ``idle_ring`` bench at tt, ss and ff from a three-edge state, from mid-rail nodes and with s high (own rows ``idle_ring_mode``, ``idle_ring_schmitt_set`` and ``idle_ring_s_high``). Logic testbench cases of a long idle gap and of a start during the pulse.
   * - L6
     - The convert run took 31 minutes at tt with a 5 ps maximum step held through the frozen ring.
     - medium
     - The ring bench measured the period error against the step and truncation settings. The default chgtol left the error control blind to the ring's charges. At chgtol 1e-16 with trapezoidal steps, the ring's period is within 0.18% of a 0.5 ps run at every corner at trtol 4, the cheapest setting under 0.2%, and the control takes long steps only while the ring is frozen. The convert and boundary benches use trtol 4 with a 200 ps maximum step, and the ring benches trtol 3. A step clock tried before it took 2.3 times the iterations of the error control in the same stretch of the convert run.
     - Step study in the design notes. ``.ci/run`` prints its elapsed time and the README lists each bench's CPU time.
   * - L7
     - ``ring_rst`` left the Schmitt trigger's output high, so the first rise of p0 after a reset gave no count.
     - high
     - ``ring_rst`` pulls p0 low and forces the Schmitt trigger's input high. Stage 0's tap now sits on the supplies, so the trigger follows p0 down during the reset.
     - ``schmitt`` bench with the ring's reset device on p0 (own rows ``schmitt_reset`` and ``schmitt_rise_after_reset``) and ``idle_ring`` bench started with s high, which reads sb 1.5 ns after each 2 ns set (own row ``idle_ring_schmitt_set``).
   * - L8
     - A park level held high would set the ring again after every later window.
     - high
     - The park is a one-period ``ring_rst`` pulse.
     - Logic testbench cases of a window during the park pulse and a start within 1 ns of it.
   * - L9
     - A counter node set to a rail but without a keeper leaked back to mid-rail within microseconds at ff and 85 C.
     - medium
     - The keepers of L1. A reset sets a start value only.
     - ``counter_retention`` bench at ff and 85 C, 10 us at each clock level (own rows ``counter_retention`` and ``counter_retention_level``).
   * - L10
     - At a given load the ring's current times its stage delay is constant, so cutting the ring's current costs stage delay at ss.
     - medium
     - Budget of 13 fC a raw step with extracted wires, and cuts to the other consumers first.
     - ``current`` bench with each block's current, and the ``ring`` bench at ss, both on the drawn core's extraction (11.5 fC a raw step at tt).
   * - L11
     - A ``cal_req`` waited for a sampling edge with ``done`` high, which a stream of straddling windows never gives.
     - high
     - The request is taken at a settled edge or forced at the next edge, where the logic closes the gate with ``ring_rst`` and drops input windows until ``cal_done``.
     - Logic testbench case of ``cal_req`` during straddling windows (calibration 73 ns after the request). The whole-circuit run with a request among such windows is not built yet.


The fourth table holds faults found in runs after the corners landing.

.. list-table:: Later runs
   :header-rows: 1
   :widths: 4 30 7 25 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - From a held ring reset with q0 high, stage 0 missed the narrow first pulses of s at ss, so a calibration window lost up to two counts.
     - high
     - A buffer clocks stage 0.
     - ``restart_count`` bench; ``convert`` from the operating point, also at ss and -20 C.
   * - F2
     - The documents left out the leakage's freeze phase, recalibration, idle parks, rst_n in simulation and the gate's effect on inl.
     - medium
     - The README and the pending list state them.
     - Documents only, no run.
