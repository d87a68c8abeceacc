Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who read only the specification and the plan. They worked concrete cases by hand and from the kit's tables and models. A second review of the plan followed, with three more cases. Every finding below was fixed in the plan or in the design, or is still open and stands in ``signoff/pending``. No limit of the specification was eased.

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
     - ``ring`` bench at tt, ss and ff, each at -20, 27 and 85 C (row ``stage_delay``, schematic until the ring is drawn). ``convert`` bench at ss (row ``convert_2ns``).
   * - R2
     - pulse_gen had no clear, so a gate left open at power-up or by a reset inside a window ran through the reference reading.
     - high
     - ``ring_rst`` is asserted asynchronously with ``rst_n``. It clears the edge gate and sets the ring.
     - ``clear`` bench (own row ``clear_closes_gate``). The logic bench case with a reset inside a window is not built yet.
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
     - The count is corrected from the decoded phase and ``sb`` together, within eight steps of the rise of p0.
     - The boundary bench is not built yet and stands in ``signoff/pending``.
   * - R6
     - A floating TSPC node leaks away at ff and 85 C while an upper bit's clock rests.
     - medium
     - Weak keepers on every floating TSPC node.
     - The keeper on ``qn``, which floats while a stage's clock rests low, is built. The keepers on ``n1`` and ``n2`` and the retention bench are not built yet and stand in ``signoff/pending``.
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
     - Park the ring in its reset state after a few idle periods through a control that ``en`` overrides.
     - Still open and listed in ``signoff/pending``.
   * - S3
     - The logic could not tell a short conversion from an idle period, and leakage drift gave false codes.
     - high
     - pulse_gen toggles ``tog`` each time ``en`` falls. The logic asserts ``valid`` only when ``tog`` has changed, and otherwise only renews its reference reading.
     - ``pulse_gen`` bench (``tog`` toggles once per window) and the ``convert`` bench.
