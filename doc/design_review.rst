Design review table
===================

The plan was reviewed before the first circuit was drawn, and a second reading of the plan added five cases. A review of the first circuit added findings 11 to 17. Each row gives the failing case, its severity, the fix or the reason for none, and the bench or run that covers it now. "Later" names the part that will cover it once it is built.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Controller outputs through inverters, so ``arm_req`` is high during reset and low after it. The loop never arms and LOCK reads inverted.
     - high
     - Non-inverting kit buffers (sky130_fd_sc_hd__buf_2) on every controller output in dll_ctrl.
     - lock bench at tt (function_tt, lock_time) in CI.
   * - 2
     - Tap 0 the inverse of REF. Mid-bin stops decode four codes off and the code moves with duty.
     - high
     - Three inverters in dll_refbuf, so with the inverting S0 tap 0 is in phase with REF.
     - Code check and ``tap0_phase_errors`` of the lock bench in CI. The lock bench at 45% and 55% duty at tt (``make records``), recorded in the design notes.
   * - 3
     - Arming flip-flop undefined at the start of the precharged bench. A sample that starts released pairs tap 8 with its own tap-0 edge.
     - medium
     - ``arm_req`` low clears the arming flip-flop at once. The locked bench holds ``arm_req`` low for two tap-0 edges and raises it through a kit buffer.
     - locked bench over 16 samples (tap_lock, phase_error_mismatch) in CI.
   * - 4
     - LOCK high while tap 8 is still more than 40 ps early, from a slow static sampler at ss.
     - high
     - StrongARM sampler behind a two-inverter data buffer, and LOCK after one early and 48 consecutive late decisions.
     - LOCK errors in ``function`` at every corner in CI. Sampler threshold at tt and ss_cold from ``make records``, recorded in the design notes.
   * - 5
     - Static phase error too large for tap_lock at ss, from the detector's overlap and pump mismatch.
     - high
     - Overlap set by one AOI reset gate. Pump sources mirrored at L = 0.3 um from long-L copies of the line's bias, with the DN copy trimmed by size.
     - phase_error at every corner in CI. Overlap and pump mismatch per corner from ``make records``, recorded in the design notes.
   * - 6
     - Loop gain too low at ss and the loop order misstated.
     - high
     - First-order loop, K = alpha D gm_eff / C with alpha = 1/2 and C = 0.9 pF.
     - lock_time and tap_lock in CI. K at tt and ss_hot from the lock transients, recorded in the design notes.
   * - 7
     - CI time far over its aim.
     - high
     - Linearity through the model, benches save only the nodes that they measure.
     - CPU time per simulated microsecond of one lock and one locked run, and CI's total, in the design notes.
   * - 8
     - Reference gap walks the loop to two periods with LOCK high.
     - medium-high
     - Slip flag from a second tap-8 edge while DN is set or a second tap-0 edge while UP is set. The controller drops LOCK and restarts on it.
     - relock deck (``make records``: 1 us reference gap, then a RESETB pulse while locked) at every corner, and at 55% duty at ss_cold and ss_hot, recorded in the design notes. Slip dropped LOCK within four cycles of REF's return and the loop locked again in every run.
   * - 9
     - PMOS starver mismatch under-budgeted.
     - medium
     - PMOS starvers of W.L = 30 um^2. Their gm/ID at lock is 13 at tt and 14 at ss_cold (gm/ID tables, L = 0.5 um), above the budget's 10, so the stage sigma is larger than budgeted.
     - tap_interval at ss_cold and ss_hot over 16 samples in CI. Still open: the starvers need L = 1 um or more to reach gm/ID 10.
   * - 10
     - Jitter estimate meaningless at a DC operating point.
     - medium
     - Each stage biased at its switching point with the chain broken, noise over slope summed in squares, plus vctrl noise times the line's gain.
     - jitter bench at every corner (stretch row) in CI.

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A reference gap starves S0 with DN held set, so the controller's own clock stops and the loop hangs with LOCK high.
     - high
     - Rule: the floor current must let S0 pass 125 MHz at 45% and 55% duty with vctrl = 0 at every corner. The floor alone could not meet it (it spreads 1.5 over the corners against a window of about 1.2). The detector's input buffer now has a short-L PMOS, which puts its trip near mid-rail, so buffered tap 0 toggles even where S0 on the floor swings only part of the rail (finding 13 below).
     - Floor deck (``make records``) at every corner with 45% and 55% duty: buffered tap 0 toggles rail to rail in all ten runs. Relock deck at ss_cold over 4 mismatch samples and at every corner without mismatch (``make records``).
   * - 2
     - ``slip`` held until arming, so the controller sees it again after each restart and never locks.
     - high
     - The slip flip-flops are cleared at once while ``arm_req`` is low, and the controller ignores ``slip`` while ``arm_req`` is low.
     - The lock bench started with both slip flip-flops set (``make records``), which locked at cycle 45 with no function error at tt. A controller test starting with ``slip`` set comes with the controller's own bench (later).
   * - 3
     - The fine code wraps about 1 ns after the counter increments, giving 8 LSB errors at the join.
     - high
     - Joining rule: the column samples the count and a copy delayed by half a period at STOP, and CODE2 selects between them. The lock bench prints ``ref_to_tap0_ns``.
     - Later: the joined-value check in the linearity bench.
   * - 4
     - Latch sampling offsets differ for rising (even) and falling (odd) taps, which the DNL budget omits.
     - medium
     - Rule for the linearity bench: dll_latch is simulated with real tap edges, rising and falling, per corner and sample, and its offsets enter the model.
     - Later: the linearity bench.
   * - 5
     - The controller's clock load on buffered tap 0 is missing from every phase-error bench.
     - medium
     - ``clk_ctrl`` has its own buffer in dll_pfd with an identical dummy on buffered tap 8. Every transistor bench loads ``clk_ctrl`` with a sky130_fd_sc_hd__clkbuf_4 input and 20 fF of route.
     - phase_error and phase_error_mismatch in CI.
