Design review table
===================

The plan was reviewed before the first circuit was drawn, and a second reading of the plan added five cases. A review of the first circuit added findings 11 to 17, and a review of the drawn line findings 18 to 27. Finding 28 came from reading the power row against the IP it names, and finding 29 from reading the datasheet against the benches behind it. Each row gives the failing case, its severity, the fix or the reason for none, and the bench or run that covers it now. "Later" names the part that will cover it once it is built.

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
     - The lock bench started with both slip flip-flops set (``make records``), which locked at cycle 45 with no function error at tt. ctrl_bench in CI starts the controller with ``slip`` held high until the first arming.
   * - 3
     - The fine code wraps about 1 ns after the counter increments, giving 8 LSB errors at the join.
     - high
     - Joining rule: the column samples the count and a copy taken on REF's falling edge at STOP. The count serves codes 1 to 4 and the copy codes 5, 6, 7 and 0 (code 0 read as 8), selected by CODE2 xor (CODE1 or CODE0), as finding 25 centres it.
     - code_join in CI (linearity bench, every corner and sample: a 10 ps sweep of one period at 45% and 55% duty with count and copy delays of 0 and 1 ns), and dnl and inl, which the bench computes on the joined value over four periods.
   * - 4
     - Latch sampling offsets differ for rising (even) and falling (odd) taps, which the DNL budget omits.
     - medium
     - The linearity bench simulates each of the eight latch instances with the traced rising and falling tap edges at every corner and sample, and the model samples each tap at its own offset.
     - dnl and inl in CI over 16 samples at every corner, and the planted latch fault (dnl_tt).
   * - 5
     - The controller's clock load on buffered tap 0 is missing from every phase-error bench.
     - medium
     - ``clk_ctrl`` has its own buffer in dll_pfd with an identical dummy on buffered tap 8. Every transistor bench loads ``clk_ctrl`` with the routed controller's clk wire and clock-pin capacitance (``top/dll_ctrl_cells.spice``).
     - phase_error and phase_error_mismatch in CI.

Findings on the first circuit
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - Pump and detector set the static error and its spread. Tap 8 locked 40.5 to 51.5 ps early at ss_cold and ff, and the worst of 16 samples was 100 to 148 ps. The reset overlap was 193 ps at tt and 275 to 285 ps at ss, UP lost about 17% against DN at ss_cold, and the pump pairs of 0.3 to 0.6 um^2 gave sigma(ΔI/I) near 18%.
     - high
     - A C-element reset and one pulse gate that ends UP and DN at the same time, a 6 um UP switch, clamps that empty each source node as its switch opens, and a pump whose DN diode is fed by a replica of the UP source, all at L = 0.5 um and 1 to 2 um^2 a device. No amplifier was needed, so there is no stability bench. A 16-sample run then showed the detector's input buffers, not the pump, setting most of the spread, and their first inverter doubled in area.
     - phase_error and lock_time at every corner (lock bench), phase_error_mismatch and tap_lock (locked bench, 16 samples) in CI, with the pump rows of finding 12.
   * - 12
     - The pump record read DC currents with the switches held on, so it saw no tail and no turn-on, and read the overlap at a fixed 0.9 V.
     - medium
     - The pump bench in CI takes tap 0 and tap 8 from one line with the tap loads of dll_core, trims vctrl until the line spans one period at the corner, and drives the detector through its real buffers. It prints the overlap at VDD/2, the net charge a cycle over I_dn (read on a 0.2 pF meter), the pump currents, and from a second run with tap 8 about 10 ps later the charge's slope and the skew that balances it. The charge moves by 2 to 3.5 ps for each ps of skew near alignment, so the balancing skew, not the net charge, is the loop's static error. A short arming bench checks the pairing order at minimum delay.
     - Rows pump_overlap and pump_charge at every corner, pump_charge_sigma over 16 samples at tt, arming at every corner (arming bench), and the planted arming fault. pump_charge and pump_charge_sigma are not met (``signoff/pending``).
   * - 13
     - The floor leaves the controller without a clock: buffered tap 0 stuck high at ss_cold with 55% duty and vctrl at 0.
     - high
     - Cause found in the floor deck: tap 0 on the floor needs about 4 ns for a full swing and gets 3.6 ns at 55% duty, and the input buffer's first inverter, with its PMOS at L = 0.5 um, tripped at 0.62 V. Its PMOS (and the tap dummies') is now at L = 0.15 um. A third more floor current also worked but took the line below its delay budget at ff_cold.
     - Floor deck at every corner with 45% and 55% duty, and the relock deck over 4 samples at ss_cold (``make records``).
   * - 14
     - Extraction moves the odd/even balance: the schematic's PMOS starver junctions described one 60 um stripe.
     - high
     - The finger plan came first (six starver fingers of the diode's own width, per-finger junctions in the schematic), and the line was rebalanced on it before drawing.
     - line_tap_interval on the extracted line in ``signoff/vcdl.toml``, and every row of ``signoff/dll.toml`` runs on the extracted line.
   * - 15
     - Power had 42 uW of margin at tt before extraction.
     - medium
     - A 1:6 bias mirror with the copies re-ratioed, and latch input inverters at half their width.
     - power at tt in CI (lock bench), and the power deck's breakdown by block (``make records``).
   * - 16
     - CI took 42 minutes on an idle machine, and the planted fault reran the 11-minute lock bench alone.
     - high
     - The controller's runs cost more because ngspice drops trtol to 1 in any deck with an XSPICE instance. At the default of 7 the other benches made the present loop ring, so every transient bench now runs at trtol 2 with KLU. The lock bench runs 1840 ns, the locked bench 85 cycles, the startup bench 110 cycles after RESETB, and the planted fault is aimed at a 76 ns arming bench.
     - The CI time recorded in the design notes.
   * - 17
     - supply_step measured the line (tap 8 less tap 0), not tap 8.
     - low
     - tap8_shift_ps is tap 8 against the REF edge that launched it, so the reference buffer and S0 count.
     - supply_step at every corner (stretch row) in CI, with the measure's tests.

Findings on the drawn line
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - Fast, hot and 1.62 V: the pump balances tap 8 about 34 ps late and 16 samples there gave a worst static error of 55.7 ps.
     - high
     - Open. Two tries on cells that did not land (design notes, A ramp into S0 matched the input paths but moved tap 0 past a quarter period, and DN's nor gave runt pulses once the input paths matched). A resistor ramp into S0 brought the input paths to -2.4 to -4.4 ps at the five corners, and with DN built like UP the pump bench balanced at -7.4 to +3.7 ps (net charge -10.1 to +10.6 ps, sigma 11.4 ps over 15 samples at tt), but tap 0 then followed REF by 1.46 to 2.07 ns, past a quarter period at ss_cold, so the lock bench's function row and the join failed. ``make crossings`` (runs of 2026-12-25, design notes) reads +31.6 ps at ff_hot_1v62 without mismatch and a worst sample of 47.3 ps over 16. The pump bench there balances at +32.0 ps, of which the detector's input paths take +42.0 ps and the pump -10.0 ps, because S0 is driven by the reference buffer and S8 by a starved stage. The pump bench's first run now also times the line on REF's first edge, so its trim starts right where the supply alone chose a vctrl far too low, and it gives a figure at every crossing: net charge -53.9 ps at ff_hot_1v62, -31.9 at ss_cold_rc_low, -25.2 at ff_hot_rc_high and +4.8 at ss_cold_1v98.
     - pump_charge (pending) at the locked corners; ``make crossings`` with the lock bench at the four crossings and the locked bench over 16 samples at two (pending crossings).
   * - 19
     - Rising and falling stage delays part with the corner: odd against even about -70 ps at ss_cold, +190 ps at ss_hot and +370 ps at ff, 85 C and 1.62 V.
     - high
     - Open. The phase latches' sampling offsets cancel part of it in the fine code (linearity bench), but the line is unchanged. A slow second loop that set the NMOS starvers' current from the mean voltage of a replica pair on tap 0 was tried on the schematic line and not taken: odd less even read -116 ps at ss_cold and +194 ps at ff_hot_1v62, because a mean voltage is not a mid-rail crossing and the replica's narrow switches do not follow the line (design notes, A balance loop on a replica's mean duty missed at the hot corners). Over 16 samples at ff_hot_1v62 the odd intervals are 320 to 420 ps longer than the even ones and one interval reaches 1.260 ns (``make crossings``, 2026-12-25).
     - tap_interval and line_tap_interval in CI; the locked bench of ``make crossings`` (pending crossings); the balance itself has no row yet.
   * - 20
     - CI's 16 seeds understate the static error's spread. Locked runs of commit cdbb406 outside CI with another draw of 16 samples gave a signed sigma of 11.0 ps at ss_cold and 12.3 ps at ss_hot against CI's 5.7 and 5.9 ps, and a worst sample of 25.1 and 26.4 ps.
     - medium
     - ``make spread`` records the locked bench over 64 samples at tt and ss_cold, the first 16 being CI's, and prints the signed error's sigma with its 90% interval: 7.1 ps at tt (6.2 to 8.3) and 7.9 ps at ss_cold (6.9 to 9.2), worst samples 17.1 and 25.3 ps, against 5.1 and 5.8 ps over CI's 16 (runs of 2026-12-25). The datasheet's budget takes its random part from that record, with a line of its own for the input buffers' offset on slow tap edges (DC trips over 60 samples in ``make records``, over the taps' slopes: 6.6 ps at tt). The row of the project's own phase_error_mismatch_ss holds the 60 ps limit in every sample at ss_cold and ss_hot.
     - phase_error_mismatch_ss in CI; ``make spread`` and ``make records``, recorded in the design notes and the datasheet.
   * - 21
     - The detector and pump gain near alignment is 2 to 3.5 times the large-signal gain, so a model with charge = I times skew gets the last cycles of lock wrong.
     - medium
     - The model's charge is a table over skew with fine steps near zero, from a metered pump run at the corner's locking vctrl in the same model_lock run.
     - model_lock_time in CI at every corner, which also prints the model's and the transistors' static errors.
   * - 22
     - Power margin 47 uW at tt, the detector a quarter of the core.
     - medium
     - Open. The phase latch's wider input inverter (finding 27) took 25 uW more, and the lock bench reads 0.879 mW (CI run of commit b241deb). The power deck now splits the detector's input buffers: 80.5 uW of its 231.8 uW, of which the first inverters on the slow taps draw 36.9 uW and pass 14.5 uW straight through as crossover current (run of 2026-12-25, design notes). A first cut on the schematic line with the input buffers' first inverters and the tap dummies at half their area read 807.3 uW against 854.2 uW at tt, with the static error 6.7 ps later and the buffers' trip sigma up by half; not taken (design notes, Smaller input buffers and tap dummies).
     - power in CI; power deck by block with the input buffers inverter by inverter (``make records``).
   * - 23
     - Tap 4's route crosses the mirror column (2.8 fF against 2.0 fF).
     - low
     - The mirror column stands at the right end of the line, beside the end dummies, so every tap line has the same route: Magic gives taps 1 to 7 4.09 fF of wiring each, 2.14 to 2.16 fF of it to the rails. Interval 3 to 4 lost 12 to 14 ps of its excess over the other even intervals (line bench, 16 samples at ss_cold and ss_hot). Interval 4 to 5 stays about 40 ps short, because S0 kicks the shared bias on REF's falling edge while S5 is mid-edge (design notes, S0 kicks the shared bias).
     - line_tap_interval in CI.
   * - 24
     - ``make lock`` stopped on a fresh clone, because the lock and signoff targets did not build the layout that the configuration names.
     - high
     - Every target that runs signoff depends on the GDS.
     - tests/test_make_targets.py in CI reads the prerequisites of ``make lock``, ``make signoff`` and ``make test`` as for a fresh clone.
   * - 25
     - The count join left 0.6 ns where it needs the most.
     - high
     - The centred split (count for codes 1 to 4, copy for 5, 6, 7 and 0, selected by CODE2 xor (CODE1 or CODE0)), with the count and copy allowed 1.0 ns after their REF edges.
     - code_join in CI at every corner and sample; the bench prints the delay windows that the join tolerates.
   * - 26
     - ``late`` and ``slip`` reach the controller's flip-flops unsynchronised.
     - medium-high
     - ``late`` is taken on the falling edge and then on the rising edge, ``slip`` passes two flip-flops cleared while disarmed, and ``vctrl_rst`` is the complement of ``arm_req``. The flow's SDC bounds both inputs from their measured delays.
     - ctrl_bench, ctrl_reset and the flow's slack rows in CI; ctrl_inputs and the relock deck at tt and ss_cold (``make records``).
   * - 27
     - The latch's input inverter is over its aperture budget at ss_cold.
     - low
     - The nfet at 1/0.2 and the pfet at 3/0.15: DC trip sigma 7 mV against 21 mV, trip held near the old one. The review's 2/0.3 over 0.5/0.3 moved the trip 120 to 165 mV lower and was not taken.
     - dnl and inl in CI over 16 samples at every corner.
   * - 28
     - The power row left out the controller, RTL in the benches. On the kit's cells it added 0.114 mW.
     - high
     - A clock gate while locked. The lock bench adds the routed cells' supply at tt.
     - power in CI.
   * - 29
     - The datasheet gave each tap a plain 50 fF bus and the startup row no RESETB condition.
     - medium
     - Ports, Results and join table name the MIM bus, which follows its corner; RESETB held low while VDD ramps.
     - Documents only.
