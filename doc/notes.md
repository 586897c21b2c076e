# Design notes

Each note is a failure met while bringing the circuit up, first at typical and then over the corners and on the drawn line, with its cause and the fix that is in the cells now.

## Detector flip-flop lost its master state at the clock edge

- Seen in a block run of dll_pfd at tt: UP never set, so DN stayed high, the slip flip-flop fired and the controller restarted for ever. vctrl sat at VDD.
- Cause: the slave node and the output gate it drives were larger than the master's NAND could charge through the transmission gate. Charge sharing lifted the master output past the weak feedback inverter's trip point and the master flipped.
- Fix: the master NAND is twice as wide (W = 2 um) and the slave's output gate is smaller. The phase latch got the same change in its master inverter.

## Self-timed detector reset ended before UP had cleared

- Seen in the same block run after the first fix: DN cleared on the first reset but UP stayed set for the whole period.
- Cause: the clear acted on the output gate (q = nor(s, clr)), so q fell at once and ended the reset before the slave node of the flip-flop clocked high had flipped.
- Fix: the clear pulls the slave node itself, q is an inverter of it, and the reset is one AOI gate of up, dn and armed_b. The reset now lasts until both flip-flops are cleared, with an overlap of 175 ps at tt (block run, 300 ps input edges).

## Charge-pump tails locked tap 8 348 ps early

- Seen in the lock bench at tt: the line settled at 7.65 ns with vctrl at 0.82 V, the sampler read early every cycle and LOCK never rose.
- Cause: a source-switched current source keeps conducting after its switch opens, until its source node has lost the overdrive. With L = 0.5 um (UP) and 1 um (DN) at alpha = 1/5 the UP source dumped 5.6 fC a cycle for 1.5 fC of pulse charge, so DN had to stay on 350 ps longer to balance it. The tail charge grows as L squared over the overdrive.
- Fix: the switched sources are mirrored from local diodes at L = 0.3 um, which are fed by long-L copies of the line's bias (alpha = 1/2), and the filter grew to 2 pF to keep K. The net charge of equal 200 ps UP and DN pulses fell from 2.1 fC to 0.05 fC at tt (block run). At L = 0.15 um the tails were smaller, but drain-induced barrier lowering moved the UP to DN ratio by up to 60% over the corners.

## Stop edges at the end of each bin

- Seen in the lock bench at tt: every latch clock came 0.92 ns after its tap edge, 80 ps before the next one.
- Cause: the stop times assumed 1.25 ns from REF to tap 0, but S0 sees the sharp edge of the reference buffer and is faster than a tap stage, so REF to tap 0 is about 0.9 ns.
- Fix: the first stop is 1.35 ns after its REF edge.

## Odd and even intervals apart by up to 220 ps

- Seen in line runs at fixed vctrl: even intervals (rising taps) were 143 ps longer than odd ones at ss_cold and 130 ps shorter at ss_hot with a 4 um PMOS switch.
- Cause: at 1.62 V and -20 C the pfet threshold is near 1.1 V, so the PMOS switch conducts the starved current only once its input has fallen below about 0.5 V, while the NMOS switch turns on near 0.65 V. The trip points of rising and falling inputs differ and move with temperature.
- Fix: an 8 um PMOS switch balances the two ss ends (about ±110 ps at lock). This is still above the 30 ps budget line for rise/fall imbalance and is carried into the tap_interval figure.

## Longer starvers ran out of headroom at ss_cold

- Tried in line runs at fixed vctrl: PMOS starvers W = 42 um, L = 1 um with a 10/1 diode and NMOS starvers at L = 2 um bring gm/ID at lock to about 9 (PMOS) and 8 (NMOS) from the gm/ID tables, and balance the ss ends at +117 and -99 ps.
- Failure: at ss_cold the vbp diode needs VSG near 1.36 V, so vbp falls to 0.26 V and the V-to-I nfet, whose source sits 0.22 V up on its resistor, leaves saturation. The bias current then saturates and the delay at vctrl = VDD is 6.7 ns against the 6 ns budget.
- Status: not taken. The cells keep L = 0.5 um PMOS starvers (gm/ID 13 at tt and 14 at ss_cold), which is above the budget's gm/ID of 10. A lower degeneration drop or a wider V-to-I device is needed before the longer starvers fit.

## Phase latches missed falling taps

- Seen in the lock bench at tt: the odd codes read one lower (0, 0, 2, 2, 4, 4, 6, 6 for mid-bin stops of codes 0 to 7).
- Cause: a tap edge takes about 2 ns from rail to rail, so two taps are always mid-swing. The latch input inverter (2/0.3 over 1/0.3) tripped near 0.7 V, and with its setup a falling tap had to cross VDD/2 more than 0.5 ns before the clock to be read low.
- Fix: the input inverter is 4/0.15 over 1/0.15, the same 4:1 as the stage switches, which puts its trip near mid-rail. Block runs with 2 ns ramps now give an aperture after the VDD/2 crossing of 0.1 to 0.2 ns at tt and ff and 0.3 to 0.4 ns at ss_cold, for rising and falling inputs alike. The stop edges of the lock bench moved 0.25 ns later to centre the latch clock in the bin.

## Sampler threshold on the wrong side of alignment

- Seen in a block run of dll_sampler: the sampler read late only when its data came 25 to 50 ps after the clock, so a loop locked with tap 8 slightly early would never raise LOCK.
- Cause: the sense amplifier decides about 40 ps after its clock edge, which ate the whole delay of the two-inverter data buffer.
- Fix: two more inverters at L = 0.32 um ahead of the buffer. At L = 0.35 um the block runs gave thresholds of 110 to 125 ps at tt, 75 to 100 ps at ff and 150 to 160 ps at ss; at L = 0.3 um, 75 to 100, 50 to 75 and 100 to 125 ps.

## Trimming the DN copy the wrong way

- Seen in the whole sign-off run with the DN copy at 7/20: tap 8 locked 45 ps early at tt (34 ps with 8/20), LOCK went high outside the 40 ps window and function_tt failed with 170 LOCK errors.
- Cause: the block run had balanced the DC currents at the typical vctrl, but the static error is set by the UP source's extra tail charge (about 51 ps of pump current at tt, from the two runs). A stronger UP lengthens the DN pulse that must cancel it.
- Fix: the DN copy is back at 8/20, where DN is 10% above UP and the error is 34 ps at tt. Cancelling the tail needs about 27% more DN or matched source-node capacitance, which is left for the corner work.

## A threshold-referenced floor did not fit under vbp at ss_cold

- Tried in operating-point runs of a scratch copy of dll_vcdl through `signoff sim` (2026-12-23, not kept): the floor current today is 12.6 uA into the vbp diode at tt, 9.9 and 9.3 uA at ss_cold and ss_hot, and 16.8 and 15.1 uA at ff_cold and ff_hot, so it is weakest where S0 needs it most. A floor of VGS/R (an nfet whose VGS sits across 110 squares of res_high_po, held there by a follower whose drain is vbp) should rise at ss and fall at ff.
- Failure: it gave 16.7 uA at tt and 20.9 uA at ff_cold but only 12.0 uA at ss_cold, where the follower's gate sat at 1.615 V of 1.62 V and its source at 0.48 V. vbp is only 0.50 V there, one pfet VSG of 1.12 V below VDD, so the follower has no room under it.
- Status: not taken. By the stage's delay of about C VDD / 2I, S0 passes 55% duty only if the floor gives less than about 1.5 ns a stage at the slowest corner, and the loop reaches one period only if it gives more than about 1.25 ns a stage at ff, a corner spread of 1.2 against the present floor's 1.5 (taken as current over VDD, 5.7 uA/V at ss_hot to 8.5 uA/V at ff_cold). A floor that fits needs its own headroom (a folded copy into an NMOS mirror) or a different guard, such as a watchdog on tap 0 clocked from REF.

## Pump and detector set the static error at the corners

- Seen in the CI run of commit 406517f: tap 8 locked 40.5, 46.5 and 51.5 ps early at ss_cold, ff_cold and ff_hot, and the worst of 16 samples was 100 to 148 ps.
- Cause: the reset overlap was 193 ps at tt and 275 to 285 ps at ss, partly because the 0.7 um UP switch needed 60 to 100 ps to turn on. The UP source at L = 0.3 um lost drain voltage as vctrl rose, so UP fell about 17% below DN at ss_cold while the DN trim centred tt only. The pump pairs of 0.3 to 0.6 um^2 gave a random pump error near 18%.
- First try: the old AOI detector with the new pump (below) locked 46 ps early at tt and 136 ps early at ss_cold (locked bench, extracted line). A gate-level search over the detector's driver sizes then ran the pump bench of that time at tt, ss_cold and ff_hot for each candidate.
- Fix: the detector's reset is a static C-element of UP and DN, and both pulses end through one gate (both_b = nand(up_d, dn_d)) that reaches UP through an always-on transmission gate and DN through an inverter, so both see it at the same time. The pump mirrors one copy of vbn for both sources, the DN diode is fed by a replica of the UP source with its switch, each diode sits under an always-on copy of its switch and has a MIM capacitor, and clamps empty each source node as its switch opens. The UP switch is 6 um wide. Without mismatch the locked bench gives a phase error of +13.8 ps at tt, -1.2 at ss_cold, -13.7 at ss_hot, +4.1 at ff_cold and +30.0 at ff_hot (positive is tap 8 late; runs of 2026-12-24 through `signoff sim` on commit c2aba2d). ff_hot is above the 25 ps aimed at, though inside the row's 40 ps.

## The detector's input buffers set the static error's spread

- Seen in the locked bench over 16 samples at tt with the new detector and pump, the first inverter of each input buffer at 6.7/0.15 over 3/0.35: signed sigma 20.7 ps, worst sample 44 ps. At ss_cold the worst was 49.5 ps and some samples did not stay within 40 ps.
- Cause: the tap edges are slow, so a threshold offset in the first inverter of the input buffer becomes a large time offset. Doubling the pump's device areas left the sigma at 18.9 ps, while doubling the input buffers' areas brought it to 9.8 ps (worst 20.4 ps, every sample locked).
- Tried: both inverters of the buffer at twice the area, in two fingers, with the same two-finger inverter drawn as the tap dummy on taps 1 to 7. The heavier taps raised the locked vctrl from about 0.80 to 0.89 V at tt and to 1.19 V at ss_cold, and the power deck at tt read 1.17 mW (line 735 uW, detector 273 uW) against the 0.9 mW limit: more stage current at the higher vctrl, and more crossover current in the dummies and buffers, whose inputs are the slow taps.
- Status: not taken. The buffers stay at the smaller size, and the spread stays as measured in CI. A buffer that resolves a slow edge with less offset and without crossover current (a longer-L first stage with more gain after it) is the next thing to try.
- Measured again at trtol 2 (CI run of commit c34e861, 16 samples each, the buffers at the smaller size): signed sigma 5.3 ps at tt, 5.7 ps at ss_cold and 5.9 ps at ss_hot, worst 18.7 ps, every sample at ss locked by cycle 44. The spreads above were read at trtol 7 (see "The locked loop rang at the default time-step tolerance").

## Floor left the controller without a clock

- Seen in the floor deck with vctrl at 0 and 55% duty: buffered tap 0 stuck high at ss_cold and swung only 0.54 to 1.64 V at ss_hot while tap 0 itself swung 0.28 to 1.57 V.
- Cause: on the floor, tap 0 needs about 4 ns for a full swing and gets 3.6 ns at 55% duty, so it never comes down to the input buffer's trip, which sat at 0.62 V at ss_cold with its PMOS at L = 0.5 um. 2 pF on vbp and vbn changed nothing, so bias kicks were not the cause.
- Tried: a floor current a third larger (180 squares of source resistor) passed S0 at every corner with the old buffer, but the line at vctrl = 0.45 V fell to 8.91 ns at ff_cold, below one period plus the 12% the budget keeps. Not taken.
- Fix: the input buffer's PMOS at L = 0.15 um puts its trip near mid-rail. Buffered tap 0 now toggles rail to rail at every corner with 45% and 55% duty (floor deck, below).

## One wide starver against a narrow diode

- Seen in line runs at fixed vctrl after the 1:6 bias mirror went in as one 18/1 starver against a 3/1 diode: vbn sat 8 mV high at tt and the even intervals grew 40 to 58 ps.
- Cause: the kit bins its models by W, so a wide device and a narrow one of the same L are not a 6:1 copy.
- Fix: each starver is six fingers of the diode's own width, as drawn.

## Low-threshold switches did not balance the ss ends

- Tried in line runs at fixed vctrl: pfet_01v8_lvt switches (two of 4/0.35) and an nfet_01v8_lvt 2/0.15 moved the even-odd difference to -82 ps at ss_cold, -282 ps at ss_hot and -198 ps at tt. The spread between cold and hot stayed at 200 ps.
- Status: not taken.

## Pump benches that did not predict the loop

- Seen twice. The first pump bench drove tap 0 and tap 8 from copies of one stage on the reference buffer's sharp edge, and its net charge was about twice the loop's static error. The second took tap 8 from a second line moved in time and integrated the current through a 0 V probe at the pump's output. Its net charge at tt read 44.7 ps with a 20 ps step limit and 14.4 ps with the default step.
- Cause: the tap 8 edge comes from tap 7 with its own slope, which a stage on the reference buffer does not give, and the switch edges put large currents of both signs through the probe, so its integral followed the time steps. The line's bias also settles from its still start over about two periods, so the first edges are not yet periodic.
- Fix: the bench now takes tap 0 and tap 8 from one line with the tap loads of dll_core, trims vctrl until the line spans one period, waits eleven periods, and reads the charge as the voltage change of an ideal 0.2 pF meter over four cycles. That read 14.3 ps with the 20 ps step limit and 17.8 ps with the default step.
- Seen a third time in the CI run of commit b8ea294: that bench's net charge (-3.9 ps at tt, -17.0 at ss_cold, +13.9 at ff_cold, -27.5 at ff_hot) did not follow the loop's static error (+3.9, +7.6, +1.2 and +17.8 ps), and its spread over 16 samples at tt (sigma 27.7 ps) was larger than the loop's.
- Cause: the bench took off the residual skew at 1 ps of charge a ps, as if only one pulse's width moved. A second run with tap 8 about 10 ps later (runs of 2026-12-24 through `signoff sim`, trtol 2) moved the charge by 3.5 ps a ps at tt and 3.3 at ss_cold: at tt the UP pulse grew by 4.3 ps and the short DN pulse shrank by 17.6 ps (75 to 57 ps at VDD/2) for 10.9 ps of skew, so the widths alone moved by 2 ps a ps; the rest is taken to come from the short DN pulse's shape, which was not measured. The loop cancels the charge of aligned taps with a skew 2 to 3.5 times smaller than the charge itself. trtol 7 added 5 to 9 ps more.
- Fix: the bench runs at trtol 2, takes the residual skew as the mean over the four metered cycles (at tt the line still drifts by about 6 ps a cycle there), and measures the slope from the second run. It prints the net charge of aligned taps along that slope and the skew at which the charge is zero (`balance_skew_ps`). That skew was +2.7 ps at tt, +6.7 at ss_cold and +14.0 at ff_hot, against the lock bench's +3.9, +7.6 and +17.8 ps.

## Latch input inverter drew a tenth of the power

- Seen in the power deck at tt: the nine latches drew 98 uW with their 4/0.15 over 1/0.15 input inverters.
- Fix: 2/0.15 over 0.5/0.15, the same ratio. The latches draw 73.5 uW and the line 478 uW instead of 491 uW (power deck, before the detector and pump changes).

## The locked loop rang at the default time-step tolerance

- Seen in the CI run of commit b8ea294: over 16 mismatch samples the locked bench's static error had a mean of -20.4 ps at ss_cold and -9.5 ps at ss_hot, and five samples at ss never stayed within 40 ps, while the lock bench without mismatch gave +7.6 and +3.2 ps. Without mismatch the locked bench itself read +22.1 ps at tt against the lock bench's +3.9 ps, and at ss_cold its tap 8 swung between -20.9 and +16.5 ps with a period of about 11 cycles, where the lock bench held within 1.5 ps.
- Cause: the locked, pump and supply_step decks have no XSPICE instance, so they ran at ngspice's default trtol of 7, while the lock and startup benches ran at 1. At 7 the time steps are too coarse for the detector's short reset pulses, and the charge that they deliver comes out wrong from cycle to cycle. The earlier check of trtol (below, under CPU time) was made on the first detector and pump, which have no such pulses.
- Fix: `.options trtol=2 klu` in every transient bench without the controller, and `set xtrtol=2` with KLU in the lock and startup benches. The figures of the locked bench without mismatch (810 ns, runs of 2026-12-24 through `signoff sim` on commit e5d7ae2 with the options set in a scratch copy of the deck) are below; "cycles 60 to 100" is the range of tap 8's error cycle by cycle.

| Locked bench, no mismatch | tt | tt, cycles 60 to 100 | ss_cold | ss_cold, cycles 60 to 100 | Time at tt |
|---|---|---|---|---|---|
| trtol 7 (as CI ran it) | +22.1 ps | +22.1 to +22.1 ps | -2.0 ps | -20.9 to +16.5 ps | |
| trtol 3 | +2.5 ps | +1.0 to +5.3 ps | +5.8 ps | +0.2 to +10.0 ps | 295 s |
| trtol 2 | +4.3 ps | +3.0 to +5.7 ps | +7.2 ps | +5.2 to +8.4 ps | 364 s |
| trtol 2, KLU | +4.2 ps | +2.1 to +5.5 ps | | | 314 s |
| trtol 1 | +3.8 ps | +2.9 to +4.7 ps | +7.5 ps | +6.2 to +9.3 ps | 405 s |
| trtol 7, gear | +4.6 ps | -1.6 to +10.1 ps | +5.1 ps | +1.1 to +9.2 ps | 298 s |
| trtol 7, max step 50 ps | +0.7 ps | -8.9 to +6.3 ps | +9.6 ps | -3.5 to +22.4 ps | 282 s |
| trtol 1, `bypass=1` | +3.6 ps | -4.9 to +12.7 ps | | | 327 s |

- At trtol 1 the locked bench also gave +3.4 ps at ss_hot and +17.6 ps at ff_hot, and at trtol 2 +17.0 ps at ff_hot, against the lock bench's +3.2 and +17.8 ps (CI run of commit b8ea294). The times are wall-clock with four to eight runs sharing the machine; the trtol 2 runs with and without KLU ran side by side.
- In the CI run of commit c34e861 the 16 samples' static errors had a mean of +1.1 ps at tt, +3.4 ps at ss_cold and -3.1 ps at ss_hot, with signed sigmas of 5.3 to 5.9 ps and a worst of 18.7 ps, and every sample at ss locked by cycle 44, so tap_lock is met.
- Every figure above this note that comes from the locked bench, the pump bench or the supply_step bench was read at trtol 7 and carries this error, the spreads of the detector and input-buffer notes among them.

## The line trim measured an unsettled line

- Seen while building the linearity bench: the line trim of `signoff/vcdl.toml` settled at 0.730 V at tt, while the lock bench locks at 0.800 V. From its operating point the line took REF's second edge through a bias that had not settled. Each stage's first edges kick vbp and vbn by 10 to 20 mV, which the bias diodes take some 25 ns to recover, and at 0.73 V that traversal read 8.00 ns against 9.03 ns after 120 ns. Normalised tap intervals were up to 56 ps off.
- Fix: the trim (bench/line.py, shared by the line and linearity benches) holds vbp and vbn at their operating point while every stage makes its first two edges, then through 4 kOhm for one more period, lets go, and times REF's fourth traversal, in secant steps. A 120 ns check run put those intervals within 2.2 ps of the settled line's. The trim now lands at 0.801 V at tt, and line_tap_interval over 16 samples reads 0.928 to 1.075 ns at ss_cold and 0.873 to 1.134 ns at ss_hot (runs of 2026-12-24 through `signoff sim`), against 0.890 to 1.124 ns on the unsettled line in the CI run of commit c34e861.

## Latch offsets set the fine code's spread

- Seen in the linearity bench over 16 samples at ss_cold: worst DNL +0.281 LSB against the specification's 0.3. The sampling offsets of the four rising-front latches spread from 0.25 to 0.46 ns in one sample, while the falling fronts stayed within 0.51 to 0.55 ns.
- Cause: the input inverter's nfet at 0.5/0.15. In DC runs of 60 copies with mismatch its trip spreads with a sigma of 21 mV at tt, ss_cold and ff_hot, and the taps' slow edges turn that into tens of ps. At L = 0.15 um the kit's mismatch is far above the 1/sqrt(WL) scaling: 1/0.15 still gives 10 mV, 1/0.2 gives 7 mV.
- First try: the review's 2/0.3 over 0.5/0.3 put the trip 120 to 165 mV low (DC runs of 60 copies at tt, ss_cold and ff_hot), the odd and even codes parted, and DNL reached -0.50 to +0.48 LSB over 4 samples at ss_cold.
- Second try: 2.5/0.15 over 1/0.3 cut the random spread (even offsets 0.30 to 0.37 ns) but lowered the trip by 32 mV at ss_cold, so the rising and falling fronts parted by a systematic 170 ps and the nominal DNL at ss_cold doubled to +-0.16 LSB. Worst of 16 samples 0.227 LSB.
- Fix: 3/0.15 over 1/0.2 holds the trip within 12, 21, 24 and 1 mV of the old one at tt, ss_cold, ss_hot and ff_hot, with a sigma of 7 mV. Worst DNL of 16 samples 0.225 LSB at ss_cold and 0.117 LSB at ff_hot (runs of 2026-12-24 through `signoff sim` on a scratch copy). The old trip tracked the line's own odd and even imbalance over the corners, which a wide nfet at short length does not, so a systematic +-0.14 LSB remains at ss_cold.
- Cost: the power deck at tt reads 874.7 uW for the core against 849.3 uW with the old inverter (nine latches 89.4 against 74.1 uW, line 470.3 against 461.0 uW). A narrower pair, 1.5/0.15 over 0.5/0.2 (DC trip sigma 14 mV), drew 846.0 uW but missed the row, with a worst DNL of 0.302 LSB over 16 samples at ss_cold (runs of 2026-12-24 through `signoff sim` on scratch copies).

## Code density missed a wrong join

- Seen in the linearity bench's tests: with the old split (count for codes 0 to 3) DNL from a code histogram stayed small. The join error repeats every period, so each joined bin gains exactly what its neighbour loses.
- Fix: DNL and INL come from the transitions. The stops are taken in time order, each transition lies halfway between the last stop below a value and the first at or above it, and DNL is the spacing of successive transitions less 1 LSB. With transitions the old split reads +-0.45 LSB at 55% duty and 1 ns of count delay. At 50% duty and 1 ns the old split still joins right at the corners without mismatch, so the 10 ps sweep at 45% and 55% duty (code_join) is what catches it there.

## Replayed taps made every point a time step

- Seen in the latch runs: PWL sources replaying the traced taps cost 4,200 time points per 15 ns run, because every traced point is a breakpoint.
- Fix: behavioural tables of the traced edges, shifted by DC sources between runs of one ngspice session, at a 50 ps step limit: 740 points, with offsets within 2 ps of those at a 10 ps step. Each latch is also clocked to its tap's old level before each test, because the level that the slave held moved the back-edge offsets by about 10 ps at tt.

## A static delay table missed the lock cycle

- Seen in the model's first lock runs: the model converged without overshoot, while the transistor loop overshoots by about 250 ps at tt and 900 ps at ff on its way in, and that overshoot sets the lock cycle.
- Cause: the line's bias lags vctrl. A 20 mV vctrl step at tt settles vbp with about 14.5 ns and vbn with about 12 ns.
- Fix: the model carries both lags, from the small-signal poles of a bias deck, scaled by one factor so that a held and a falling line ramp agree. Rising stage edges and S0 follow vbp, falling edges and the pump follow vbn. A quick up-ramp after the line had lost pulses left the table 2 to 3% short near lock, so the ramp runs down with holds, drops samples once a pulse at any tap is narrower than 3 ns, and is anchored at the locking vctrl by the pump's first run (it was 150 to 400 ps off there before).

## Falling-edge capture of late left 0.14 ns at the slow corner

- Seen in the stock flow (ss at 1.60 V and 100 C, 5% derate, 0.4 ns charged to each half-cycle path for 45 to 55% duty): worst setup slack 0.140 ns with late taken on the falling edge straight into the counters.
- Cause: the path from the capture flip-flop through the run counter's next-state logic had half a period.
- Fix: a rising-edge stage after the capture. Worst setup slack 1.794 ns at ss, worst hold slack 0.210 ns at ff. Decisions act one cycle later: in the lock bench at tt LOCK rose at 636.2 ns against 628.2 ns, every other figure unchanged.

## A ramp into S0 matched the input paths but moved tap 0 past a quarter period

- Seen in the pump bench (CI run of commit bd06613, no mismatch): the detector's input paths (`input_path_ps`, fb_buf behind tap 8 less ref_buf behind tap 0) read -14.0 ps at tt, -6.8 at ss_cold, -17.7 at ss_hot, -11.5 at ff_cold and -29.6 at ff_hot, and -42 ps at ff_hot_1v62.
- Cause: S0 was driven by the reference buffer's sharp edge and S8 by tap 7, a starved ramp of about 2 ns. The two taps then left their stages with different shapes, and the two equal input buffers answered them with different delays.
- Tried: a driver starved from vbp and vbn with one finger of each of the stage's starvers (10/0.5 pfet, 3/1 nfet). clkin then rose at 0.45 to 0.77 V/ns at mid-rail against tap 7's 0.79 to 0.90 V/ns, and the input paths read +0.7 ps at tt, +3.1 at ss_cold, +2.5 at ss_hot and +9.1 at ff_hot (pump bench). REF to tap 0 grew to 2.1 to 2.6 ns, and at ff_cold tap 0's twelfth edge came after the pump bench's 93 ns first run, so the bench gave no figure. On the floor current buffered tap 0 stood still at tt, ss_cold and ss_hot at both duties, because clkin no longer swung within a half period (floor deck). With two fingers of each, clkin was faster than tap 7 and the input paths read -3.4 to -25.5 ps over the corners (line runs at each corner's locked vctrl, the worst at ff_hot). Not taken.
- Tried: the reference buffer's third inverter driving S0 through 130 squares of res_high_po (about 43 kOhm). clkin rose at 0.6 to 1.1 V/ns at mid-rail against tap 7's 0.78 to 0.90 V/ns, and the input paths read -2.4 to -4.4 ps at the five corners (pump bench). The ramp does not follow the line's bias, so on the floor current buffered tap 0 still toggled rail to rail at every corner with 45% and 55% duty (floor deck).
- Cost: REF to tap 0 was 1.46 ns at ff_hot and 1.70 ns at tt in the lock bench (0.84 and 0.94 ns before), and 1.47 to 2.09 ns over the corners at the locked vctrl (line runs). The lock bench's stops no longer landed mid-bin at ff_hot, and the linearity bench's join and line runs no longer passed (Recorded runs, Matched input paths and the nand pulse gates). The reference buffer drew 26.7 uW at tt instead of 22.0 uW (power deck).
- Status: not taken. At ss_cold tap 0 then followed REF by 2.07 ns, past the quarter period within which the lock bench holds tap 0 in phase with REF, so the function row fails there. At 45% duty that puts tap 0 nearer REF's falling edge than its rising one, so the later tap 0 is a fault of the product and not of the bench. The stop placement of the lock bench and the join of the count and the fine code were also set for a REF-to-tap-0 delay of about 0.9 ns. A shape that matches tap 7's needs most of a stage's delay ahead of S0, so the match and a tap 0 well inside a quarter period of REF need S0 itself, or the REF-to-tap-0 budget, to change. The cells stay as they were.

## DN's nor gave runt pulses once the input paths matched

- Seen in the pump bench once the input paths matched: the pump's own term (`pump_skew_ps`) read -14.7 ps at tt, +0.3 at ss_cold, -40.2 at ss_hot, -21.4 at ff_cold and -21.5 at ff_hot, and the net charge of aligned taps +29.4, -11.8, +69.5, +30.0 and +29.4 ps. The present input paths hide part of this, since ref_buf's sharper edge shifted the UP flip-flop by a different amount at each corner.
- Cause: DN was shaped by a nor whose output rose through two series pfets. With aligned taps the clear raced the set, and dn peaked at 1.18 V at ss_hot and 1.24 V at ff_hot (1.62 and 1.98 V supply). At ss_hot DN then delivered 0.12 fC against UP's 0.79 fC (single runs at the trimmed vctrl, charge of each source over one cycle).
- Tried, each in single runs at the trimmed vctrl at ff_hot, ss_cold, ss_hot and tt (net charge of aligned taps over the DN current of the old cells): the nor's pfets at 16 um with a 2 um nfet in its input inverter gave full DN pulses but -10, -95, -53 and -47 ps, because the heavier gate delayed DN's clear. A stronger inverter for the clear as well gave 0, -48, -20 and -23 ps with a reset overlap of 132 ps at ss_cold, above the 120 ps of the row pump_overlap. Wider transmission gates on UP's side moved ss_cold by 5 ps only.
- Tried: DN through a nand with its own enable gate and an inverter, as UP goes through its nand. The net charge then read -14 to -26 ps at the four corners with a 148 ps overlap at ss_cold, because both_b now drove two enable gates. A stronger both_b gate brought the overlap to 104 to 125 ps, but UP's source then delivered as little as a fifth of its pulse width at ss_cold.
- Tried: the nand structure with the UP switch at 10 um, its nand at 6 um, both_b's gate at 14/3.5 um, the enable gates at 4.5/2.25 um and the DN replica at 3.3/0.5 (DN 10 to 15% under UP). The pump bench read +3.4, -4.1, +6.7, +2.4 and +0.5 ps at tt, ss_cold, ss_hot, ff_cold and ff_hot with an overlap of 57 to 114 ps, but the detector drew 263.9 uW instead of 230.6 uW and the core 911.0 uW (power deck at tt), above the specification's 0.9 mW. Not taken.
- Tried: clamping pu to pdiode instead of VSS. UP's charge grew three- to fourfold from its tail. Not taken.
- Best: DN through a nand and an inverter with its own enable gate, both_b's gate at 6.5/1.6 um, the UP clamp at 1 um (at 2 um it fought the switch while up_b fell) and the DN clamp at 6 um, with the ramp into S0. The DN clamp is a pfet and weakest at ss_cold, where at 2 to 4 um DN delivered more charge than its pulse width times its current. The pump bench read +3.6, -10.1, +9.7, +0.1 and +10.6 ps at the five corners, with the balancing skew between -7.4 and +3.7 ps and the overlap 53.5 to 119.1 ps.
- Status: not taken, since it leans on the ramp into S0 (above). The net charge still missed ±10 ps at ss_cold and ff_hot, by 0.1 and 0.6 ps. Every variant of the nand structure that was tried left ss_cold and ff_hot (or ss_hot) about 20 ps apart: a pfet DN clamp strong enough to end DN's tail at ss_cold fights the DN switch at ff_hot, and a wider DN switch that wins at ff_hot lengthens DN at ss_cold. A clamp whose strength tracks the switch's (an nfet pulling nd up from dn_b, which the pump does not have as a port) is the next thing to try.

## A balance loop on a replica's mean duty missed at the hot corners

- Tried on the schematic line (a cell dll_balance with a bench of its own, neither landed): a slow second loop that sets the NMOS starvers' current against the PMOS ones. Two replica stages of one sixth (one finger of each starver) hang on tap 0, the first loaded as a tap in small so that the second sees a tap's edge. Their outputs go through 500 kOhm each to a node that sits at VDD/2 when the second replica's rising and falling delays are equal, whatever the reference duty. A five-transistor OTA compares it with a resistive VDD/2 and integrates on 1 pF. Its output ctl opens a second diode (one starver finger with a series switch) beside the vbn diode, which was lengthened from 3/1 to 3/3 so that the loop can move the N/P ratio both ways. Reset pulls ctl to VSS.
- The range is enough: with ctl held at VSS the line read -128 ps at ff_hot_1v62, and fully open +11 ps at ss_cold (line trims at a held ctl), so the ratio covers both ends of the corners.
- The bench precharges the loop filter to the line's trim, arms the detector, resets the balance loop and runs 3 us, then takes 0.5 uA from vbn for 1 us more. The free figures are the mean of four traversals just before that step, with the detector and pump holding the line. The trimmed figures come from the line trim with ctl held where it settled. Runs of 2026-12-25 through `signoff sim ... balance --schematic`, no mismatch:

| Corner | Odd less even, line as it was (line bench) | Odd less even with the balance, trimmed | Intervals, trimmed | Odd less even with the balance, free | Line's tap mean, as a time | ctl settled | ctl within 10 mV from |
|---|---|---|---|---|---|---|---|
| tt | +74.2 ps | +28.5 ps | 0.973 to 1.036 ns | +31.5 ps | -70.6 ps | 0.748 V | 0.98 us |
| ss_cold | -79.0 ps | -115.8 ps | 0.922 to 1.068 ns | -114.7 ps | -161.0 ps | 0.789 V | 2.32 us |
| ss_hot | +162.7 ps | +31.1 ps | 0.968 to 1.024 ns | +35.1 ps | -145.6 ps | 0.682 V | 2.11 us |
| ff_cold | -24.4 ps | +13.3 ps | 0.948 to 1.045 ns | +15.1 ps | -37.9 ps | 0.796 V | 0.89 us |
| ff_hot | +257.1 ps | +153.4 ps | 0.908 to 1.119 ns | +155.9 ps | -18.2 ps | 0.689 V | 0.35 us |
| ff_hot_1v62 | +336.4 ps | +193.8 ps | 0.885 to 1.122 ns | +203.2 ps | -2.6 ps | 0.645 V | 0.82 us |
| ss_cold_1v98 | -75.7 ps | -73.7 ps | 0.926 to 1.049 ns | -70.5 ps | -120.0 ps | 0.837 V | 1.83 us |
| ss_cold_rc_low | -78.1 ps | -107.1 ps | 0.920 to 1.065 ns | -104.7 ps | -159.6 ps | 0.779 V | 2.02 us |
| ff_hot_rc_high | +242.7 ps | +124.6 ps | 0.924 to 1.099 ns | +132.4 ps | -16.2 ps | 0.700 V | 0.83 us |

- Odd less even is the mean of the four odd intervals less the mean of the four even ones. The tap mean is what a duty sense would read on the line itself: the mean voltage of taps 1 to 8, turned into the same time.
- Cause: a mean voltage is not a VDD/2 crossing. The starved edges are not point-symmetric about their mid-rail crossing (a slow start while both switches conduct, then a ramp and a tail), and the difference between the rising and the falling shape is worth 45 to 55 ps at ss_cold, ss_cold_1v98, ss_cold_rc_low and ff_cold, 100 ps at tt and 150 to 210 ps at ss_hot, ff_hot, ff_hot_1v62 and ff_hot_rc_high. On top of that the replica does not follow the line: with the replica's mean balanced, the line's tap mean reads 0 to -160 ps. At ss_cold and ss_cold_rc_low the two add up to -116 and -107 ps, worse than the line alone. Over the last microsecond the sense node also sat 3 to 8 mV below its reference (8 mV at ss_cold), which alone is 30 to 80 ps of the replica's imbalance.
- To split the two causes, a scratch copy of the cell put ideal comparators at VDD/2 between the replica outputs and the sense resistors (bench-only behavioural sources, 8.7 fF on each replica output in place of the resistor). The line then read -9.5 ps trimmed and -5.8 ps free at ff_hot_1v62, so there the replica follows the line once crossings are compared. At ss_cold it read -290.9 ps (ctl 0.540 V): there each stage's balance is set by its switches' thresholds, and the replica's 0.42 um NMOS switch falls in another of the kit's width bins than the line's 2 um one. That cause was not checked further.
- Loop: from reset ctl rises to within 10 mV in 0.35 to 2.3 us with at most 13 mV of overshoot (4 mV but at ff_hot_rc_high), against the main loop's time constant of 5 to 8 periods, so the start is well damped at every corner run. At ss it takes 2.1 to 2.3 us, which leaves under 1 us of the bench's 3 us. Once settled, ctl dips 4 to 16 mV for a few periods whenever the detector and pump correct vctrl, and those dips hide the 9 to 19 mV answer to the 0.5 uA step, so no phase margin was read from the runs above. In the ideal-comparator run at ss_cold the step moved ctl by 62 mV, well above the dips, with 5% overshoot, settling within 10% in 0.86 us. No loop gain or phase margin was computed.
- Cost: the power deck at tt on the schematic line reads 873.3 uW for the core with the balance cell started at ctl = 0.75 V, of which the cell draws 18.0 uW, against 854.2 uW without it (line 451.6 against 452.2 uW, pump 38.0 against 37.0 uW). On the drawn line's 874.7 uW that would leave about 6 uW under the specification's 0.9 mW, and nothing of the 0.80 mW aimed at.
- Status: not taken. A sense that fits must compare crossings at VDD/2 and not mean voltages, for example comparators at VDD/2 on the replica outputs ahead of the averaging. Its threshold is worth 4.4 ps/mV on a tap edge (two edges a tap, two taps, at about 0.9 V/ns), its own rising and falling delays must match, and the replica's switches must be the line's own devices (the same W and bin), or the comparators must sit on the line's taps, every tap carrying the same input.

## S0 kicks the shared bias

- Seen in the line bench on the drawn line without mismatch (runs of 2026-12-25 through `signoff sim`): interval 4 to 5 is 47.6 ps shorter than the other intervals that end on a falling tap at ss_hot, and 7 to 8 is 26.5 ps shorter than the other intervals that end on a rising tap. The schematic gives 49.2 and 23.3 ps at ss_hot and 41.7 and 24.0 ps at ss_cold, and the locked bench at ss_hot the same 47.5 and 26.5 ps, so the detector and pump add nothing visible. With REF high for 2.9 ns instead of 4 ns the short falling interval moves to 2 to 3; 7 to 8 does not move with the duty.
- Cause: S0 takes the reference buffer's sharp edge, so its switches open hard and its internal nodes swing further than a mid-line stage's (sn to 583 mV against 455 mV in S5 at ss_hot). On REF's falling edge S0's NMOS switch lifts vbn by 10 to 11 mV within 50 ps, and vbn stays about 8 mV high while S5 pulls tap 5 down. On REF's rising edge S0's PMOS switch pulls vbp down by 7 mV while S8 pulls tap 8 up, and at lock that edge always falls in interval 7 to 8. Each edge moves 12 to 13 fC, against about 1.2 pF (vbn) and 1.7 pF (vbp) of starver gates. The mid-line stages kick the bias too, but one is always mid-edge, so their kicks fall on every interval alike.
- Shown by scratch copies of the line with `--schematic` at the bench's trimmed vctrl: every stage on a buffered copy of the bias (ideal buffers, a diagnostic only) takes both intervals to within 3 ps, and S0 alone on such a copy leaves 6 to 11 ps, so S0 is about 80% of it. A kit MIM of 1.08 pF on vbp alone cuts 7 to 8 to 11.7 ps, on vbn alone 4 to 5 to 31.5 ps.
- Tried: decoupling. 1.08 pF on each node takes 4 to 5 to 28.7 ps and 7 to 8 to 13.8 ps at ss_hot, but the bias poles fall from 12.4 and 8.7 MHz to 7.9 and 5.2 MHz, and the locked loop at ss_hot overshoots by 309 ps instead of 33 ps and locks at cycle 46 instead of 38. With 4.3 pF (poles 3.8 and 2.3 MHz, at the loop's bandwidth of about 2.4 to 4.8 MHz) the locked loop rings from +1 ns to -230 ps and does not lock in 85 cycles. Not taken.
- Tried: S0 on a mirror branch of its own (a 10/0.5 pfet from vbp into its own 3/1 diode, a 3/1 nfet from vbn into its own 10/0.5 diode, 1.08 pF on each of its nodes). The locked bench at ss_hot gives 10.2 ps for 4 to 5 with intervals 0.918 to 1.081 ns (0.901 to 1.098 ns before) and lock at cycle 38, and at ss_cold 6.5 ps with 0.957 to 1.040 ns (0.933 to 1.049 ns). The branch draws 28 to 31 uA more at ss, about 50 uW, against the 21 uW left under the specification's 0.9 mW at tt. At a quarter of that current interval 0 to 1 grew by 120 to 170 ps. Not taken.
- Status: open. Once the kicks are gone, interval 0 to 1 is 13 to 26 ps long at ss, which they now hide; its cause was not traced. The same sharp edge into S0 also parts the detector's input paths (A ramp into S0 matched the input paths but moved tap 0 past a quarter period), so a shaped input to S0 that keeps tap 0 well inside a quarter period of REF would serve both.

## The power row read the core alone

- Seen: the lock bench ran the controller as RTL under d_cosim, which draws no supply current, so the power row read 0.878 mW (CI run of commit 926648d) for dll_core and the controller's output buffers alone. Run on the kit's cell netlists with the routed wire capacitance, clocked and decided as in the lock bench at tt, the routed controller drew 113.7 uW while locked, and the whole IP 0.982 mW against the specification's 0.9 mW (lock bench at tt through `signoff sim` on commit 647544e, core 0.869 mW).
- Cause: the controller's 25 flip-flops and its clock tree of three clkbuf_8 switched on every cycle while locked, although no register changes then.
- Fix: a clock gate, the kit's integrated clock-gating cell, stops the clock of every register but the falling-edge capture of `late` and the first slip stage while LOCK is high, `late` reads late and no slip is held. The flow builds its clock tree on the gated clock alone, of clkbuf_2. The routed controller draws 7.1 uW locked, and the lock bench reads 0.878 mW at tt, 0.871 mW of it for the core (CI run of commit e2e56a4, with the clock load below; 0.877 mW with the first cut of it on commit 3922a48).
- Tried: the flow's stock clock-tree settings balanced the two free flip-flops against the gated branch with three clkbuf_8 delay buffers and a dummy load. The falling-edge path to the gate then missed setup by 0.378 ns at the slow corner. With clkbuf_2, no delay buffers and no dummy loads, a two-level tree still hung on the free clock, and the controller drew 20.1 uW locked (a scratch deck of the routed controller alone at tt, its clock from a copy of the detector's clock buffer, trtol 2, not kept). The same deck read 20.1 uW at trtol 7, so the time step does not move the figure.
- Tried: the routed cells in place of the RTL inside the lock bench's own run. At tt that run had not finished after 30 minutes, against about 9 minutes with the RTL, so the controller now runs in a deck of its own on the loop run's clock, RESETB, `late` and `slip`, replayed as clean edges with their measured rates. Its LOCK rises in the cycle that the RTL's does (cycle 77 at tt), and the bench fails unless it holds LOCK and `arm_req` through the power window. That deck runs at tt alone, where the row is, and takes about 8 minutes.
- The RTL view of the controller had a clkbuf_4 input and 20 fF standing in for its clock load. Every transistor bench now hangs one capacitor on `clk_ctrl`: the routed clk wire and the input capacitance of the three cell pins on it from the kit's typical Liberty, 14.5 fF in all. The first cut hung the pins' cells themselves, fed from an ideal copy of VDD, and made the locked bench 9% and the pump bench 22% slower (single runs at tt through `signoff sim` on commit a9e75f9 against 24f34ed, side by side: 283 against 260 s and 150 against 123 s). With that first cut the core's figure at tt fell from 0.878 to 0.870 mW.
- Checked outside CI: the old and the new RTL gave the same outputs in every cycle of a random Icarus run of 400,000 cycles, 193,719 of them locked, with random decisions, slips and resets (not kept). ctrl_bench, ctrl_reset and the stock flow pass (worst slack 0.426 ns setup at the slow corner, on the half-cycle path from the falling-edge capture to the gate, and 0.190 ns hold at the fast one).
- The pump bench's net charge at tt moved from -8.3 ps (CI run of commit 926648d) to -11.1 ps (CI run of commit e2e56a4), past the ±10 ps of the project's own row pump_charge, which was met there. Single runs at tt on commit e2e56a4 with the clock load on `clk_ctrl` in the pump bench at 0, 14.5, 22 and 45 fF read -8.2, -11.1, -6.3 and -9.8 ps, with the old clkbuf_4 and 20 fF -8.3 ps (runs of 2026-12-26 through `signoff sim`, scratch copies of pump_blocks.spice, not kept). The figure does not move in step with the load, so the bench scatters by about 3 ps with changes that small, on top of its own trtol sensitivity (Pump benches that did not predict the loop). The load stays at the routed 14.5 fF, and the row stays pending.

## The datasheet promised more than its benches showed

- Seen on reading the datasheet against the decks: the Ports table gave each TAP "50 fF of bus", while every transistor bench hangs a 5 x 5 um cap_mim_m3_1 on TAP1 to TAP8, the device of the tap-0 dummy inside dll_core. That bus follows the MIM corner: the kit's model gives the 5 x 5 um device 53.0 fF at tt, 61.3 fF with ss_cold's cap_high and 45.5 fF with ff_hot's cap_low (ac at 1 MHz and 0.9 V on the corner files that signoff writes, runs of 2026-12-26, not kept). With a fixed 50 fF, tap 0 keeps its MIM dummy and is loaded more than the other taps at ss and less at ff, so tap 8 settles later at ss and earlier at ff than the tables give, and the ss margins shown are not a user's. No run with a fixed bus was made here. The startup row read "from a supply ramp", while the startup bench holds RESETB low until 100 ns after the ramp, and the controller has no power-on reset.
- Cause: the documents named the bus's value at tt and the startup row's event, not the conditions of the benches behind them.
- Fix: the Ports table names the bus as drawn and says that it follows the MIM corner, and says that RESETB must be held low while VDD ramps. The Results of the datasheet and the README open with the bus condition, the join table's REF-to-tap-0 offsets carry it too, and both startup rows give RESETB's hold. The circuit and the benches are unchanged.

# Recorded runs

These runs stand outside CI. `make records` runs them through `signoff sim` on the configuration `bench/records/records.toml`, which adds their benches to the project's own, and `make crossings` runs the blocks' shortest benches at the crossing corners of `bench/records/crossings.toml`. Each section names its runs and the cells they used. The decks with the controller (the duty, slip-set and relock decks) now run at xtrtol 2 with KLU like the lock bench, but the figures below from them were read at trtol 1 unless a section says otherwise. The floor, sampler and power decks, which have no loop, still run at trtol 7.

## Sampler threshold

The sampler bench places the data edge a set time ahead of the clock edge, both with 60 ps edges. The threshold lies between the earliest data edge still read late and the next earlier one.

| Corner | Read late up to | Read early from | Target |
|---|---|---|---|
| tt | 90 ps early | 100 ps early | 60 to 150 ps |
| ss_cold | 110 ps early | 125 ps early | 60 to 150 ps |
| ff_cold | 60 ps early | 75 ps early | 60 to 150 ps |

## Pump bench

The pump bench in CI takes tap 0 and tap 8 from one extracted line with the tap loads of dll_core, trims vctrl by secant steps until the line spans one period, and after eleven periods reads the detector's UP pulse width at VDD/2 (the reset overlap), the net charge of four cycles on a 0.2 pF meter over the DN current, and the pump currents. A second run with tap 8 about 10 ps later gives the charge's slope against skew, and from it the net charge of aligned taps and the skew that balances the charge (`balance_skew_ps`), which is what the loop's static error should be. The arming order has a bench of its own (0 pairing errors at every corner). Runs of 2026-12-24 through `signoff sim` on the benches at trtol 2, no mismatch:

| Corner | vctrl | Overlap | UP against DN | Slope | Net charge | Balancing skew | Lock bench's static error |
|---|---|---|---|---|---|---|---|
| tt | 0.790 V | 76.5 ps | -0.7% | 3.5 | -9.3 ps | +2.7 ps | +3.9 ps |
| ss_cold | 1.041 V | 116.3 ps | -4.5% | 3.3 | -21.8 ps | +6.7 ps | +7.6 ps |
| ss_hot | 0.915 V | 108.4 ps | -2.8% | 3.7 | -4.5 ps | +1.2 ps | +3.2 ps |
| ff_cold | 0.701 V | 55.1 ps | +1.1% | 2.5 | +3.3 ps | -1.3 ps | +1.2 ps |
| ff_hot | 0.700 V | 52.8 ps | +0.4% | 2.1 | -29.0 ps | +14.0 ps | +17.8 ps |

The static errors in the last column come from the CI run of commit b8ea294 (lock bench, trtol 1). The balancing skew falls 1 to 4 ps short of the loop's static error at every corner. Over 16 mismatch samples at tt the net charge spread with a sigma of 25.5 ps (row pump_charge_sigma, at most 15 ps, not met), the slope ranged from 1.7 to 3.9, and the balancing skew spread with a sigma of 11.5 ps (worst 26.0 ps). The net charge misses ±10 ps at ss_cold and ff_hot, and the pump has not been rebalanced for it.

## Matched input paths and the nand pulse gates

Runs of 2026-12-25 through `signoff sim`, no mismatch, extracted line, on three sets of cells: the landed ones (figures from the CI run of commit bd06613), the reference buffer with its ramp resistor alone, and the ramp resistor with the nand pulse gates and the new clamps ("ramp and nand"). The last two were tried and not landed (design notes, A ramp into S0 matched the input paths but moved tap 0 past a quarter period). Pump bench:

| Corner | Cells | Net charge | Slope | Balancing skew | Input paths | Pump and detector | Overlap |
|---|---|---|---|---|---|---|---|
| tt | landed | -8.4 ps | 3.49 | +2.4 ps | -14.0 ps | -11.6 ps | 76.3 ps |
| tt | ramp only | +29.4 ps | 2.84 | -10.3 ps | -4.4 ps | -14.7 ps | 80.1 ps |
| tt | ramp and nand | +3.6 ps | 1.93 | -1.8 ps | -4.3 ps | -6.1 ps | 81.7 ps |
| ss_cold | landed | -27.1 ps | 3.77 | +7.2 ps | -6.8 ps | +0.4 ps | 116.4 ps |
| ss_cold | ramp only | -11.8 ps | 4.07 | +2.9 ps | -2.6 ps | +0.3 ps | 118.7 ps |
| ss_cold | ramp and nand | -10.1 ps | 2.71 | +3.7 ps | -2.7 ps | +1.1 ps | 119.1 ps |
| ss_hot | landed | +1.5 ps | 4.09 | -0.4 ps | -17.7 ps | -18.1 ps | 109.3 ps |
| ss_hot | ramp only | +69.5 ps | 1.84 | -37.8 ps | -2.4 ps | -40.2 ps | 116.9 ps |
| ss_hot | ramp and nand | +9.7 ps | 2.12 | -4.6 ps | -2.4 ps | -7.0 ps | 118.7 ps |
| ff_cold | landed | +2.4 ps | 2.67 | -0.9 ps | -11.5 ps | -12.4 ps | 55.7 ps |
| ff_cold | ramp only | +30.0 ps | 1.69 | -17.7 ps | -3.6 ps | -21.4 ps | 60.4 ps |
| ff_cold | ramp and nand | +0.1 ps | 1.99 | -0.1 ps | -3.4 ps | -3.5 ps | 53.5 ps |
| ff_hot | landed | -29.0 ps | 2.15 | +13.5 ps | -29.6 ps | -16.1 ps | 53.6 ps |
| ff_hot | ramp only | +29.4 ps | 1.54 | -19.1 ps | -2.4 ps | -21.5 ps | 63.8 ps |
| ff_hot | ramp and nand | +10.6 ps | 1.44 | -7.4 ps | -2.4 ps | -9.7 ps | 66.7 ps |

UP and DN differ by -4.7 to +0.9% in DC (mismatch_pct), as before. The other benches on the ramp and nand cells:

| Bench | Corner | Figure |
|---|---|---|
| lock | tt | static error -1.8 ps (+3.5 landed), lock cycle 39, function_errors 0, K 0.21, power 0.888 mW, REF to tap 0 1.703 ns |
| lock | ff_hot | static error -6.6 ps (+15.9 landed), lock cycle 44, lock_errors 0, K 0.117, REF to tap 0 1.459 ns; the fine codes are not judged (below) |
| lock | ss_cold | static error +4.0 ps, lock cycle 49, code_errors 0, lock_errors 0, but function_errors 165, all tap-0 phase errors: REF to tap 0 is 2.072 ns, past the bench's quarter period of 2 ns |
| lock | ss_hot | static error -5.0 ps, lock cycle 37, function_errors 0, REF to tap 0 1.880 ns |
| lock | ff_cold | static error +0.5 ps, lock cycle 43, lock_errors 0, REF to tap 0 1.553 ns; the fine codes are not judged, as at ff_hot |
| lock, ramp only | tt | static error -7.0 ps, lock cycle 45, function_errors 0, power 0.883 mW, REF to tap 0 1.703 ns |
| lock, ramp only | ff_hot | static error -12.6 ps, lock cycle 43, REF to tap 0 1.458 ns, fine codes not judged |
| power deck | tt | core 884.2 uW (874.7 landed): reference buffer 26.7, line 471.3, detector 235.1, pump 38.7, sampler 23.1, latches 89.3 uW |
| floor | all five | buffered tap 0 rail to rail at 45% and 55% duty; tap 0 itself swings 0.00 to 1.03 V at ss_cold with 45% (0.01 to 1.24 V landed) and 0.54 to 1.61 V with 55% |
| arming | all five | 0 pairing errors |
| ctrl_inputs | tt, ff_hot | late 0.081 to 0.114 ns and 0.061 to 0.084 ns after the controller's clock, slip 0.059 and 0.043 ns, the clock 0.101 to 0.103 and 0.082 to 0.084 ns after ref_buf, inside the flow's bounds |
| pump, crossings | ff_hot_1v62 | net charge +8.0 ps, balancing skew -4.6 ps (+32.0 landed), input paths -8.3 ps, overlap 87.4 ps |
| pump, crossings | ss_cold_rc_low | net charge -5.6 ps, balancing skew +1.8 ps (+8.5 landed), overlap 119.2 ps |
| pump, crossings | ff_hot_rc_high | net charge +20.8 ps, balancing skew -17.1 ps (+10.0 landed), input paths +5.0 ps |
| pump, crossings | ss_cold_1v98 | no figure: the trim's first step left tap 8's eleventh edge outside the run |
| pump, 16 samples | tt | sample 10 gave no figure (its trim lost tap 8's eleventh edge in one run and the secant step divided by zero), so the row pump_charge_sigma is not measured. Over the other 15: net charge sigma 11.4 ps (mean +7.8, -12.1 to +25.2), balancing skew sigma 6.0 ps, input paths 5.0 ps, pump and detector 4.6 ps, overlap 77.3 to 89.9 ps. The CI run of commit bd06613 read 25.9, 12.0, 9.0 and 4.9 ps over 16 |
| linearity | tt | join_errors 64 (0 landed), DNL -0.06 to +0.07 LSB, join margin 0.767 ns, REF to tap 0 1.701 ns |
| linearity | ss_cold | join_errors 64, DNL -1.00 to +1.06 LSB, INL -1.09 to +0.10 LSB, join margin 0.241 ns, REF to tap 0 2.071 ns |
| linearity | ff_cold | join_errors 64, DNL -0.06 to +0.04 LSB, join margin 1.016 ns, REF to tap 0 1.551 ns |
| linearity | ss_hot, ff_hot | no figure: the line run ends before tap 8's back edge has settled |

- The lock bench at ss_cold counts every locked cycle as a function error, because tap 0 follows REF by 2.07 ns and the bench judges tap 0 in phase with REF only within a quarter period (2 ns). The loop itself locks there (+4.0 ps, cycle 49). With 100 squares instead of 130, line runs at each corner's locked vctrl put REF to tap 0 at 1.30 to 1.75 ns, but the input paths at ff_hot then part by -17 ps against -5 ps with 130 squares (-0.2 to -6.4 ps at the other corners), and the pump bench was not run on it.
- The lock bench at ff_hot and ff_cold leaves the fine codes unjudged: a stop lands 42.6 ps from a tap edge, inside the bench's 150 ps margin, so function_errors reads nan there. The bench places its first stop 1.35 ns after REF, for a REF-to-tap-0 delay of about 0.9 ns. With the ramp on S0 that delay is 1.46 to 2.09 ns over the corners, so the stops lie about 0.35 ns before the tap edges at tt, where every code reads right, and closer still at ff_hot. The bench was not retuned.
- The core draws 9.5 uW more at tt: 4.7 uW in the reference buffer, 3.3 uW in the detector, 1.0 uW in the line and 0.6 uW in the pump. Why the reference buffer draws more with the resistor was not traced. The lock bench's power row reads 0.888 mW against the specification's 0.9 mW.
- The pump bench at ss_cold_1v98 ran out of its trim there. Its first run timed the line at 27.3 ns (19.1 ns on the old cells), and the 1/delay step left tap 8 short of its eleventh edge. Nothing in the bench was changed.
- The linearity bench reads 64 wrong joins at tt, ss_cold and ff_cold, where it read none, and at ss_hot and ff_hot its line run ends before tap 8's back edge has settled. Both follow the later tap 0 (REF to tap 0 1.55 to 2.07 ns in these runs against 0.79 to 0.94 ns before). Every wrong join is a stop in the first 0.15 ns of the sweep after REF's edge, 16 in each of the four duty and delay runs. There the model reads -1 (code 7 of the period before), while the tap fronts now put code 6 (tt, ff_cold) or code 5 (ss_cold) of that period there. With tap 0 about 0.9 ns after REF, code 7 of the period before still covered those stops, so the same reading was right. This points at the model's first stops rather than at the join, whose margin the bench prints as 0.77 ns at tt, 0.24 ns at ss_cold and 1.02 ns at ff_cold, but it was not traced further. The DNL of ±1 LSB at ss_cold was not traced either. Nothing in the bench or the join was changed.
- The arming and ctrl_inputs decks keep dll_refbuf for their taps. It needs no bias, and its ramp gives the detector's inputs a tap's edge instead of a sharp one, as in dll_core. Their figures stay within what the decks and the flow assume (above).

## Power by block

The power deck (`power`) locks dll_core at tt from the typical locked voltage and reads each block's supply current over 32 locked cycles. Runs of 2026-12-24 through `signoff sim` at trtol 2 with KLU, extracted line, before and after the phase latch's input inverter went to 3/0.15 over 1/0.2:

| Block | Latch inverter 2/0.15 over 0.5/0.15 | 3/0.15 over 1/0.2 (present) |
|---|---|---|
| Reference buffer | 22.0 uW | 22.0 uW |
| Line with its bias and tap dummies | 461.0 uW | 470.3 uW |
| Detector with its input buffers | 231.8 uW | 231.8 uW |
| Charge pump | 37.3 uW | 38.1 uW |
| Sampler | 23.2 uW | 23.2 uW |
| Nine phase latches | 74.1 uW | 89.4 uW |
| Core | 849.3 uW | 874.7 uW |

The bench's own loads drew 4.0 uW more. The same deck at trtol 7 on commit 870f822 read 847.1 uW. With the tap dummies as inverters (commit c2aba2d) it read 954.4 uW, the line alone 564.2 uW, and with the input buffers and dummies at twice that area 1171.2 uW. The detector drew 140 uW in its first design (AOI reset, input buffers at L = 0.5 um) and draws about 90 uW more now. Its flip-flop outputs and pulse drivers are larger and its input buffers have a short-L PMOS; the share of each was not measured.

The deck now also reads the detector's two input buffers inverter by inverter, from each PMOS's drain current, and the crossover current of each first inverter as the smaller of its PMOS and NMOS currents at each time point (run of 2026-12-25 through `signoff sim`, cells of commit a3d7234; every block figure above came out the same):

| Input buffer | First inverter, on the tap | of which crossover | Second inverter |
|---|---|---|---|
| On tap 0 (ref_buf) | 18.9 uW | 7.7 uW | 22.0 uW |
| On tap 8 (fb_buf) | 18.0 uW | 6.8 uW | 21.6 uW |

The two buffers draw 80.5 uW, a third of the detector. Their first inverters take the slow tap edges, and 14.5 uW of their 36.9 uW flows straight through while the tap passes mid-rail; the rest charges the second inverter's wide gates. The second inverters drive ref_buf and fb_buf: the detector's flip-flops, the sampler, and the controller's clock buffer or its dummy.

With the routed controller's clk wire and clock-pin capacitance on `clk_ctrl`, one capacitor of 14.5 fF, in place of the clkbuf_4 input and 20 fF (run of 2026-12-26 through `signoff sim` on commit e2e56a4), the detector draws 228.8 uW instead of 231.8 uW, the core 871.1 uW, and every other block within 0.6 uW of the figures above. With the pins' cells themselves in the first cut (commit 3922a48) the detector drew 227.6 uW and the core 869.7 uW.

## Smaller input buffers and tap dummies

We shrank the first inverter of both input buffers, and with it the dummy on taps 1 to 7 and s9, to two thirds and to half the gate area. W was scaled and L kept (pfet at L = 0.15 um, nfet at L = 0.35 um), so the pfet-to-nfet ratio and the trip near mid-rail stay. The second inverter kept its size. Runs of 2026-12-25 through `signoff sim` with `--schematic` on scratch copies of the landed cells, not kept. Every figure below is the schematic line's, so the present sizes read about 20 uW lower than the drawn line in "Power by block".

| | 6.7/0.15 over 3/0.35 (present) | 4.47/0.15 over 2/0.35 | 3.35/0.15 over 1.5/0.35 |
|---|---|---|---|
| Power deck at tt, core | 854.2 uW | 821.9 uW | 807.3 uW |
| Reference buffer | 21.1 uW | 21.1 uW | 21.1 uW |
| Line with its bias and tap dummies | 452.2 uW | 429.9 uW | 418.7 uW |
| Detector with its input buffers | 231.3 uW | 223.4 uW | 220.8 uW |
| The two input buffers | 80.9 uW | 71.1 uW | 68.0 uW |
| Their first inverters | 37.0 uW | 27.5 uW | 23.8 uW |
| of which crossover | 14.6 uW | 8.3 uW | 6.1 uW |
| Charge pump | 37.0 uW | 35.1 uW | 34.2 uW |
| Sampler | 23.3 uW | 23.1 uW | 23.1 uW |
| Nine phase latches | 89.3 uW | 89.3 uW | 89.4 uW |
| Lock bench at tt, phase_error_ps (signed) | +1.89 | +5.21 | +8.61 |
| lock_cycles | 39 | 40 | 40 |
| vctrl | 0.784 V | 0.756 V | 0.742 V |
| loop_gain | 0.226 | 0.187 | 0.171 |
| function_errors | 0 | 0 | 0 |
| power | 0.858 mW | 0.826 mW | 0.811 mW |
| Lock bench at ff_cold, phase_error_ps (signed) | -0.79 | +0.82 | +3.52 |
| lock_cycles | 43 | 44 | 45 |
| vctrl | 0.696 V | 0.669 V | 0.654 V |
| function_errors | 0 | 0 | 0 |
| Lock bench at ff_hot, phase_error_ps (signed), lock_cycles, vctrl | +8.18, 48, 0.696 V | not run | +9.14, 51, 0.655 V |
| Lock bench at ss_cold, phase_error_ps (signed), lock_cycles, vctrl | not run | not run | +4.99, 43, 0.981 V |
| Floor deck at ss_cold, buffered tap 0 at 45% duty | -0.02 to 1.68 V | -0.01 to 1.66 V | -0.03 to 1.67 V |
| at 55% duty | -0.03 to 1.65 V | -0.02 to 1.65 V | -0.02 to 1.66 V |
| tap 0 itself at 55% duty | 0.35 to 1.60 V | 0.29 to 1.61 V | 0.27 to 1.61 V |
| Input buffer trip at tt, sigma on tap 0 and on tap 8 (35 samples) | 3.70 and 3.61 mV | 4.66 and 4.57 mV | 5.54 and 5.45 mV |
| their difference, sigma (worst sample) | 5.38 mV (+16.1) | 6.79 mV (+20.2) | 8.10 mV (+24.0) |
| time offset between the input paths, sigma, at the present taps' slopes | 6.6 ps | 8.4 ps | 10.0 ps |

- The line's current falls with the lighter taps and the lower locked vctrl, and the first inverters lose most of their crossover. The second inverters and the rest of the detector moved by 2 uW at most, so half the area gains 47 uW and still leaves the core above the 0.80 mW aimed at.
- The nominal static error moved by +3.3 and +6.7 ps at tt, by +1.6 and +4.3 ps at ff_cold, and by +1.0 ps at ff_hot at half the area. The two input paths are no longer matched with the smaller first inverter. The cause was not measured.
- The locked vctrl at ff_cold stays far above the specification's 0.35 V, and buffered tap 0 toggles rail to rail on the floor at ss_cold at both duties.
- The lock bench's power at ff_cold (1.168, 1.112 and 1.088 mW) is printed only, because the power row is held at tt alone.
- The trips come from `inbuf_trip` over its first 35 samples at tt, stopped there for time. The trip's sigma grows as one over the root of the area, as expected. The time offset takes the rising taps' slopes at mid-rail of "Spread of the static error over 64 samples" (0.73 and 0.84 mV/ps). The lighter taps are faster, so it is an upper estimate for the smaller sizes.
- Not run: the locked bench over 16 samples at tt at any of the three sizes, the lock bench at ss_hot, at ss_cold on the present sizes and at ff_hot on two thirds, and the drawn line.
- Status: not taken. The cells keep the present sizes. The locked bench over 16 samples at tt and ss_cold on the same seeds, and the input paths' match at the smaller size, are needed before either cut.

## Loop gain

K comes from the lock bench's acquisition transient, as one less the median ratio of successive phase errors between 60 ps and 1.5 ns (the figure loop_gain). In the CI run of commit b8ea294 K is 0.176 at tt, 0.112 at ss_cold, 0.198 at ss_hot, 0.127 at ff_cold and 0.156 at ff_hot, inside the 0.12 to 0.24 aimed at except at ss_cold. The 45% and 55% duty runs at ss_cold read 0.075 and 0.030 from the same transient measure while locking in 47 and 49 cycles. The readings at ss_cold differ by more than duty alone seems to explain, so the measure may be coarse there; that was not checked. With the first detector and pump K was 0.19 at tt, 0.09 to 0.11 at ss and 0.36 to 0.40 at ff.

The lock bench at ss_cold on the cells of commit a3d7234 (run of 2026-12-25 through `signoff sim`, the bench of the next landing) shows why the figure reads 0.030 there: the loop does not correct a fixed fraction of its error. From -1.47 ns after reset the error falls by 1 to 2% a cycle for 25 cycles, by 10% at -600 ps, by 20% at -200 ps and by 40 to 60% in the last cycles before it enters the 40 ps window, so most ratios between 60 ps and 1.5 ns come from the slow start, where the line's delay moves little with vctrl. Near lock the loop at ss_cold corrects faster than at tt: it enters the window at cycle 48, overshoots to +25 ps and holds between +5 and +10 ps from cycle 64, while at tt the error overshoots to +233 ps after its first crossing of zero and turns back to within 30 ps by cycle 40. The loop_gain figure is therefore a large-signal figure at ss_cold, and the aim of 0.12 to 0.24 stays open (pending loop_gain).

## Floor current at vctrl = 0

The floor bench runs the line on the floor current alone, with the detector on tap 0, at 45% and 55% REF duty. Runs of 2026-12-24 through `signoff sim` on commit c2aba2d:

| Corner | Tap 0, 45% | Buffered tap 0, 45% | Tap 0, 55% | Buffered tap 0, 55% |
|---|---|---|---|---|
| tt | -0.01 to 1.61 V | -0.06 to 1.85 V | 0.15 to 1.83 V | -0.03 to 1.84 V |
| ss_cold | 0.01 to 1.24 V | -0.02 to 1.66 V | 0.37 to 1.60 V | -0.02 to 1.66 V |
| ss_hot | 0.02 to 1.25 V | -0.03 to 1.65 V | 0.38 to 1.61 V | -0.03 to 1.64 V |
| ff_cold | -0.02 to 2.00 V | -0.09 to 2.02 V | -0.00 to 2.03 V | -0.07 to 2.00 V |
| ff_hot | -0.01 to 1.92 V | -0.01 to 1.99 V | 0.05 to 2.02 V | -0.02 to 2.04 V |

Buffered tap 0, the controller's clock, swings rail to rail at every corner and both duties, although tap 0 on the floor swings only part of the rail at ss. Tap 8 stands still except at ff_cold with 45% duty, where the floor alone carries the edges through the line. Before the input buffer's PMOS went to L = 0.15 um, buffered tap 0 stayed high at ss_cold with 55% duty.

## Slip set at the start

The lock bench with both slip flip-flops started set (`lock_slip_set`, a generated variant of the lock bench) locked at cycle 45 at tt with no function error, phase error -28.2 ps. The flip-flops cleared while ``arm_req`` was low during reset, as the detector's clear intends.

## Duty

The lock bench at 45% and 55% REF duty (`lock_duty45`, `lock_duty55`, generated variants of the lock bench) at tt, run on 2026-12-23 on the cells of commit 3a0178d, which are those of the CI run:

| Duty | Function errors | Phase error | Lock cycle | K | vctrl | REF to tap 0 |
|---|---|---|---|---|---|---|
| 45% | 0 | -29.7 ps | 46 | 0.18 | 0.80 V | 0.93 ns |
| 55% | 0 | -26.6 ps | 49 | 0.16 | 0.79 V | 0.94 ns |

Every one of the 16 codes read right at both duties, and no tap-0 edge was out of phase with REF. At 50% duty (the CI run) the phase error was -28.1 ps, so duty moves it by about 1.5 ps either way.

The same two variants at ss_cold, run on 2026-12-24 through `signoff sim` on commit c2aba2d:

| Duty | Function errors | Phase error | Lock cycle | K | vctrl | Power | REF to tap 0 |
|---|---|---|---|---|---|---|---|
| 45% | 0 | +7.4 ps | 47 | 0.075 | 1.05 V | 0.693 mW | 0.84 ns |
| 55% | 0 | +8.1 ps | 49 | 0.030 | 1.04 V | 0.690 mW | 0.84 ns |

Every code read right and no tap-0 edge was out of phase with REF at either duty. K is below the 0.12 to 0.24 aimed at; see Loop gain.

## Relock

The relock deck (`relock`) locks dll_top from reset, gates REF off from 1.6 to 2.6 us in its low phase, and pulls RESETB low for 40 ns at 4.2 us. REF's first edge after the gap is at 2.602 us and RESETB rises again at 4.240 us. `relock_duty55`, a generated variant, runs the same deck at 55% REF duty. Runs of 2026-12-23 on the cells of commit 3a0178d:

| Corner | Duty | First LOCK | vctrl before the gap | vctrl at the gap's end | Slip after REF returns | LOCK low after REF returns | Cycles to LOCK after REF returns | Cycles to LOCK after RESETB |
|---|---|---|---|---|---|---|---|---|
| tt | 50% | 0.73 us | 0.80 V | 0.9 uV | 18 ns | 27 ns | 90 | 89 |
| ss_cold | 50% | 0.90 us | 1.03 V | 0.9 uV | 19 ns | 28 ns | 110 | 109 |
| ss_hot | 50% | 0.83 us | 0.92 V | 2.9 uV | 19 ns | 28 ns | 102 | 101 |
| ss_cold | 55% | 0.92 us | 1.02 V | 0.9 uV | 19 ns | 27 ns | 115 | 112 |
| ss_hot | 55% | 0.84 us | 0.91 V | 2.9 uV | 18 ns | 27 ns | 103 | 102 |
| ff_cold | 50% | 0.65 us | 0.72 V | 0.6 uV | 18 ns | 27 ns | 80 | 79 |
| ff_hot | 50% | 0.64 us | 0.73 V | 27.3 uV | 18 ns | 27 ns | 78 | 77 |

In every run LOCK stayed high through the gap, since the controller's clock (buffered tap 0) stops with REF, and DN, set by the last tap-8 edge, drained `vctrl` to 0 V. After the gap the slip flip-flop set 18 to 19 ns after REF's first edge, which fits the third tap-0 edge after the gap: the first meets the held DN and resets both flip-flops, the second sets UP with no tap-8 edge behind it, and the third finds UP still set. The controller then dropped LOCK, reset `vctrl` to VDD and locked again, and `vctrl` came back to its value before the gap within 1 mV. Only the figures in the table were measured; the deck saves no tap waveform.

The floor deck, where `vctrl` is held at 0 with REF running and the taps are measured from 100 to 200 ns, found buffered tap 0 stuck high at ss_cold with 55% duty, yet the loop here recovered at that corner and duty. Why was not traced; the difference is that here the line has settled through the gap and the pump acts from the first edges on. The rule that S0 pass REF at `vctrl` = 0 in the steady state is still not met at ss_cold (see `floor_s0` in the pending list). The relock runs had no mismatch.

These runs used the first detector and pump. On the present cells, the relock deck at xtrtol 2 over 4 mismatch samples at ss_cold (`signoff sim bench/records/records.toml relock --corner ss_cold --samples 4`, 2026-12-24):

| Sample | First LOCK | vctrl before the gap | vctrl at the gap's end | Slip after REF returns | LOCK low after REF returns | Cycles to LOCK after REF returns | Cycles to LOCK after RESETB | vctrl at the end |
|---|---|---|---|---|---|---|---|---|
| 1 | 0.72 us | 0.998 V | 48 nV | 19 ns | 28 ns | 89 | 88 | 0.998 V |
| 2 | 0.79 us | 1.033 V | 59 nV | 19 ns | 27 ns | 97 | 96 | 1.033 V |
| 3 | 0.72 us | 1.035 V | 47 nV | 19 ns | 27 ns | 89 | 88 | 1.034 V |
| 4 | 0.80 us | 1.049 V | 60 nV | 19 ns | 28 ns | 98 | 97 | 1.049 V |

Every sample drops LOCK after the gap, resets, and locks again, and `vctrl` comes back within 1 mV both times.

The controller now takes `late` on its clock's falling edge and `slip` through two flip-flops, and derives `vctrl_rst` from `arm_req`. The relock deck on that controller without mismatch (`signoff sim bench/records/records.toml relock --corner C --samples 0`, 2026-12-24, on the cells of commit a4c8725, with the present controller and before the present phase latch):

| Corner | First LOCK | vctrl before the gap | vctrl at the gap's end | Slip after REF returns | LOCK low after REF returns | Cycles to LOCK after REF returns | Cycles to LOCK after RESETB | vctrl at the end |
|---|---|---|---|---|---|---|---|---|
| tt | 0.64 us | 0.790 V | 0.3 uV | 18 ns | 43 ns | 80 | 77 | 0.790 V |
| ss_cold | 0.78 us | 1.040 V | 55 nV | 19 ns | 44 ns | 98 | 95 | 1.040 V |

Both runs drop LOCK after the gap, reset and lock again, and do the same after the RESETB pulse. LOCK now falls about 16 ns later after the slip, the two cycles of the synchroniser.

The same deck with the present phase latch (runs of 2026-12-25 through `signoff sim` on commit 9c03ec9, no mismatch):

| Corner | First LOCK | vctrl before the gap | vctrl at the gap's end | Slip after REF returns | LOCK low after REF returns | Cycles to LOCK after REF returns | Cycles to LOCK after RESETB | vctrl at the end |
|---|---|---|---|---|---|---|---|---|
| tt | 0.64 us | 0.802 V | 0.3 uV | 18 ns | 43 ns | 80 | 77 | 0.802 V |
| ss_cold | 0.79 us | 1.055 V | 55 nV | 19 ns | 44 ns | 99 | 96 | 1.055 V |

With the controller's clock gate (runs of 2026-12-26 through `signoff sim` on the cells and RTL of commit 3922a48, no mismatch), the deck gives the figures below. The cycles are counted here in REF periods from REF's first edge after the gap (2.602 us) and after RESETB rises (4.242 us) to LOCK's rise, rounded down.

| Corner | First LOCK | vctrl before the gap | vctrl at the gap's end | Slip after REF returns | LOCK low after REF returns | LOCK again after REF returns | LOCK again after RESETB | vctrl at the end |
|---|---|---|---|---|---|---|---|---|
| tt | 0.636 us | 0.801 V | 0.3 uV | 18 ns | 43 ns | 3.244 us, 80 cycles | 4.852 us, 76 cycles | 0.801 V |
| ss_cold | 0.780 us | 1.054 V | 55 nV | 19 ns | 44 ns | 3.396 us, 99 cycles | 4.996 us, 94 cycles | 1.054 V |

Both runs drop LOCK after the gap, reset and lock again, and do the same after the RESETB pulse, as without the gate.

## Controller inputs

The ctrl_inputs deck (`flow/ctrl_inputs.sp`, `make records`) times `late`, `slip` and `ref_buf` against the controller's clock at its port, with 50% duty and the schematic detector and sampler. Runs of 2026-12-24 through `signoff sim`:

| Corner | late after clk | slip after clk | clk after ref_buf |
|---|---|---|---|
| tt | 0.086 to 0.116 ns | 0.059 ns | 0.096 to 0.097 ns |
| ss_cold | 0.122 to 0.163 ns | 0.090 to 0.091 ns | 0.137 to 0.140 ns |
| ss_hot | 0.136 to 0.183 ns | 0.092 ns | 0.137 to 0.139 ns |
| ff_cold | 0.060 to 0.080 ns | 0.044 ns | 0.070 to 0.071 ns |
| ff_hot | 0.069 to 0.091 ns | 0.045 ns | 0.076 ns |

The flow's clock tree adds about 0.5 ns at ss, so both inputs change just before their clock at the flip-flops. The flow's SDC bounds them at these figures rounded outward to 10 ps (late 0.05 to 0.19 ns, slip 0.04 to 0.10 ns).

## Spread of the static error over 64 samples

`make spread` runs the locked bench over 64 mismatch samples at tt and ss_cold, whose first 16 are CI's, and `bench/records/spread.py` prints the signed static error's sigma with its 90% interval. Runs of 2026-12-25 through `signoff sim` on the cells of commit a3d7234; the tt samples and the ss_cold samples ran as two invocations (`--corner tt` within the target's run, then `--corner ss_cold`), with the same seeds as the target's one invocation:

| Corner | Samples | Mean | Sigma (90% interval) | Worst sample | Intervals | lock_cycles |
|---|---|---|---|---|---|---|
| tt | 64 | +2.17 ps | 7.08 ps (6.18 to 8.31) | +17.1 ps | 0.896 to 1.115 ns | 17 to 27 |
| tt, CI's 16 | 16 | +0.77 ps | 5.10 ps (3.95 to 7.33) | +12.6 ps | | |
| ss_cold | 64 | +5.51 ps | 7.86 ps (6.87 to 9.23) | +25.3 ps | 0.916 to 1.075 ns | 19 to 35 |
| ss_cold, CI's 16 | 16 | +3.09 ps | 5.81 ps (4.50 to 8.34) | +18.9 ps | | |

CI's draw lies at the low end of the larger record's intervals, as the review found. Every sample holds the specification's limits with room: 25.3 ps against 60, intervals within 0.12 ns of 1 ns, lock by cycle 35 against 60.

The detector's input buffers were tripped in DC over 60 mismatch samples (`inbuf_trip` in `make records`, same day and cells), both taps rising together through mid-rail with the detector disarmed: the first inverter's trip has a sigma of 3.49 mV on tap 0's buffer and 3.80 mV on tap 8's at tt, 3.58 and 3.90 mV at ss_cold, and their difference 5.16 and 5.30 mV, so the two are independent. Over the rising taps' slopes at mid-rail in the lock bench (0.73 and 0.84 mV/ps at tt, 0.92 and 0.98 mV/ps at ss_cold) that is a time offset between the two input paths with a sigma of 6.6 ps at tt and 5.6 ps at ss_cold. The datasheet had quoted 2.6 and 2.8 mV for the trip sigma without a run in these notes behind it; the figures above replace them.

## Crossings

`make crossings` runs the line trim, sampler, floor, pump and lock benches without mismatch at the four corners of `bench/records/crossings.toml` (slow devices at 1.98 V, fast devices at 1.62 V, and each with the passives of the other end), and the locked bench over 16 samples at ff_hot_1v62 and ss_cold_1v98. Runs of 2026-12-25 through `signoff sim` with the crossing configuration, as the target runs them, on the cells of commit a3d7234 with the lock bench of the next landing (judged over cycles 100 to 164):

| Corner | Line vctrl at one period | Line intervals | Sampler reads late up to | Sampler reads early from | Buffered tap 0 on the floor, 45% and 55% duty | Pump overlap | Pump balancing skew |
|---|---|---|---|---|---|---|---|
| ss_cold_1v98 | 0.964 V | 0.927 to 1.049 ns | 75 ps early | 90 ps early | rail to rail | 71.0 ps | -2.7 ps (net charge +4.8 ps; input paths +1.9, pump -4.6) |
| ff_hot_1v62 | 0.654 V | 0.802 to 1.206 ns | 100 ps early | 110 ps early | rail to rail | 71.4 ps | +32.0 ps (net charge -53.9 ps; input paths +42.0, pump -10.0) |
| ss_cold_rc_low | 0.839 V | 0.936 to 1.051 ns | 110 ps early | 125 ps early | rail to rail | 114.3 ps | +8.5 ps (net charge -31.9 ps; input paths +10.1, pump -1.5) |
| ff_hot_rc_high | 0.920 V | 0.844 to 1.174 ns | 75 ps early | 90 ps early | rail to rail | 56.5 ps | +10.0 ps (net charge -25.2 ps; input paths +24.5, pump -14.6) |

| Corner | Lock bench: static error | lock_cycles | function_errors | vctrl | K |
|---|---|---|---|---|---|
| ss_cold_1v98 | -6.6 ps | 33 | 0 | 0.966 V | 0.28 |
| ff_hot_1v62 | +31.6 ps | 57 | 0 | 0.655 V | 0.12 |
| ss_cold_rc_low | +9.5 ps | 37 | 0 | 0.840 V | 0.27 |
| ff_hot_rc_high | +11.3 ps | 39 | 0 | 0.923 V | 0.17 |

| Locked bench, 16 samples | Static error, signed | Sigma (90% interval) | Worst sample | Intervals | Odd less even, mean of four each | lock_cycles |
|---|---|---|---|---|---|---|
| ff_hot_1v62 | +20.1 to +47.3 ps, mean +27.7 | 6.6 ps (5.1 to 9.5) | 47.3 ps | 0.767 to 1.260 ns | +319 to +424 ps | 24 to 45, and sample 6 never held within 40 ps |
| ss_cold_1v98 | -16.7 to -2.7 ps, mean -9.1 | 4.4 ps (3.4 to 6.3) | 16.7 ps | 0.897 to 1.081 ns | -100 to +4 ps | 29 to 35 |

- Against the specification's limits: static error at most 40 ps holds at the four crossings without mismatch (+31.6 ps at ff_hot_1v62, the nearest), and the worst sample at most 60 ps holds at both mismatch crossings (47.3 ps). Two limits are missed at ff_hot_1v62: sample 11's interval of 1.260 ns is 10 ps over 1.25 ns, and sample 6, whose static error is 47.3 ps, never holds within the 40 ps of a lock, so it has no lock cycle. The margins aimed at (25 ps, 45 ps, intervals within 150 ps) are missed at ff_hot_1v62 throughout. These stand in `signoff/pending` as crossings.
- Both misses come from the two open findings on the drawn line. The odd intervals there are 320 to 420 ps longer than the even ones (the stages' rising and falling delays part, finding 19), so each lies 160 to 210 ps from 1 ns before any random term, and the longest reaches 1.26 ns. And the balancing skew of +32 ps is the detector's input paths (+42 ps) more than the pump (-10 ps): the tap-0 buffer answers a sharper edge than the tap-8 one, because S0 is driven by the reference buffer and S8 by a starved stage (finding 18).
- Failure and fix: the pump bench first gave no figure at ss_cold_1v98 and ff_hot_rc_high. Its starting vctrl is chosen by the supply alone (0.71 V at 1.98 V), but these corners lock near 0.96 and 0.92 V, so tap 8's eleventh edge had not come by the end of either 93 or 124 ns, and the secant step divided by zero. The first run now also times the line on REF's first edge (19.1 and 10.4 ns there), and where that is over 9 ns vctrl steps along a straight 1/delay through 0.33 V before the usual steps, with one run more. The figures in the table come from that deck. At ss_cold_1v98 the five runs left the taps 24.8 ps apart, and the charge is read along the slope measured there, as at every corner. At tt and ss_cold the first edges take 7.3 and 7.6 ns, so the steps and figures of the locked corners are unchanged (net charge -8.38 and -27.14 ps, as in the CI run of commit b241deb).
- The first runs at the crossings (2026-12-24, on the cells of commit c34e861 and a line trim that timed an unsettled line) read the line's locking vctrl 0.05 to 0.09 V lower; the sampler and floor figures are the same.

# CPU time

## CI time

Cuts tried against the 45 minutes on 2026-12-25, each a single run through `signoff sim` or through ngspice on the deck that signoff wrote (same start-up file), on the cells of commit a3d7234, with four to eight runs sharing the machine:

| Cut | Time saved | Figures | Taken |
|---|---|---|---|
| Lock bench judged over cycles 100 to 164, run of 1360 ns instead of 1840 ns (Lock bench, below) | a quarter of each lock run, about 900 CPU-seconds of CI's 25,500 | static error within 0.2 ps at the five corners, the rest unchanged | yes |
| `.options bypass=1`, locked bench at tt, sample 1 | 19% of the analysis time (133 s against 165 s) | the acquisition moved: tap 8's error in cycle 2 went from +23 to -36 ps and its peak from 453 to 373 ps, lock_cycles from 23 to 17, the static error from 3.27 to 2.64 ps and an interval by 2.3 ps | no |
| `.options itl4=40`, same run | none: the same 91,484 iterations and 5,198 rejected points, so the rejections are truncation-error ones | none | no |
| STOP held high in the locked bench, so that the latch masters hold instead of following the taps | 12% | static error from 3.27 to 1.54 ps: the latch state changes the taps' load | no |
| supply_step from a filter precharged by supply (1.00 V at 1.62 V, 0.80 V at 1.8 V, 0.71 V at 1.98 V), step at 320 ns, run of 440 ns (tt, ss_cold, ff_hot) | about a quarter | the loop still rang into the step: tap 8's error moved by 26 ps at ff_hot over the ten cycles before it | no |

In the locked run at tt the phase latches and the decoder take 30% of the time (124 s against 178 s with them left out, a check only), and ngspice's model files load in 0.3 s, so what is left is device evaluation at about 4.3 Newton iterations a time point. With the lock bench's cut the spec group's work comes to about 24,600 CPU-seconds at the speeds of the run of commit b241deb, 51 minutes on eight cores, and no further cut was found that leaves every row's bench as strict and its figures where they are.

The clean-clone CI run of commit 60e6387, whose changes to e2e56a4's circuit and benches are none, was green in 4816 s (80 minutes) on 2026-12-26 with an empty HOME and nothing else of ours on the 8-core machine: 4641 s for the spec group of `signoff/dll.toml` and 63 s for its planted faults, 475 s for the spec group of `signoff/vcdl.toml` beside it, with every figure as in the run of e2e56a4 (power 0.878 mW). The landing run of commit f1cd2f3 took 5574 s, on a machine whose load was not recorded. A second clean-clone run, of commit a020d1e, which adds to it only the record of that run in these notes and in the pending ci_time row, was green in 3265 s (54 minutes) the same day under the same conditions, with the same figure in every row of values.csv: 3140 s for the spec group of the loop and 285 s for that of the line. A third, of commit da5f581, which changes only comments and documents, was green in 3188 s (53 minutes) the same day under the same conditions, again with the same figure in every row: 3064 s for the spec group of the loop, 50 s for its planted faults and 239 s for the line's spec group. The same benches thus took 3188 to 4816 s on this machine, so its speed from run to run, not measured further, moves CI's time by up to half.

The clean-clone CI run of commit e2e56a4 (2026-12-26, empty HOME, nothing else of ours on the 8-core machine) was green in 4347 s (72 minutes): 4198 s for the spec group of `signoff/dll.toml` and 62 s for its planted faults, with `signoff/vcdl.toml` (321 s for its spec group) beside it. SIGNOFF OPEN for the loop (only the pending pump_charge and pump_charge_sigma fail) and SIGNOFF PASS for the drawn line. The single-thread runs, read from the run folders as the time from each run's command file to its last write:

| Bench | Runs | Each | Sum |
|---|---|---|---|
| locked (690 ns) | 48 | 180 to 301 s | 12,005 s |
| linearity | 81 | 34 to 100 s | 4,500 s |
| lock (1360 ns, and at tt the routed controller's run) | 5 | 670 to 1221 s | 4,094 s |
| pump | 21 | 97 to 256 s | 3,640 s |
| startup | 5 | 622 to 715 s | 3,329 s |
| model_lock | 5 | 528 to 895 s | 3,271 s |
| supply_step | 5 | 238 to 397 s | 1,477 s |
| jitter, arming, ctrl_flow, ctrl_bench, ctrl_reset | 13 | | 561 s |

At tt the lock bench took 1221 s, of which 509 s went to the routed controller's run. The sum is 32,876 s, against 22,137 s of decks in the run of 926648d, which had no linearity and model_lock in that sum. The CI run of commit a9e75f9 the same day, whose benches hung the clock pins' cells on `clk_ctrl`, took 4935 s (locked 15,382 s, lock 5,540 s, startup 4,488 s). Single runs side by side on the idle machine put the pump bench at tt at 96 to 181 s over clock loads that change no other figure, and the locked bench at 260 s on commit 24f34ed against 283 s with the cells, so the benches' own scatter and the machine's speed take most of the difference to the run of 926648d; neither was measured further. The 45 minutes are missed again, and at twice the time on a busy machine the run would come to about 145 minutes, over CI's hard limit of 120.

The clean-clone CI run of commit 926648d (2026-12-25, empty HOME, nothing else of ours on the 8-core machine), whose only change to what CI simulates is the redrawn line (mirror column at the end), was green in 3711 s (62 minutes): 3543 s for the spec group of `signoff/dll.toml` and 51 s for its planted faults. The loop's decks took about a third longer than in the run of bd06613, summed from each run folder's deck to its log: locked 11,118 s against 8,378 s, lock 4,079 against 2,918, startup 3,595 against 2,642, supply_step 908 against 757, while the pump bench took 2,107 s against 2,207 (22,137 s over all decks against about 17,190). The line's extraction changed little (its wiring capacitance by under 1.2 fF a tap), so we take most of the difference to be the machine's own speed, as between the runs of b241deb and bd06613; it was not measured. The 45 minutes are missed again.

The clean-clone CI run of commit 8681bdb (2026-12-25, empty HOME, nothing else of ours on the 8-core machine), which adds only documentation and the remade plots to bd06613, was green in 2855 s (48 minutes): 2749 s for the spec group of `signoff/dll.toml`, 31 s for its planted faults and 240 s for the spec group of `signoff/vcdl.toml` beside it, with every value in values.csv equal to that of the run of bd06613 below. This commit, which adds this paragraph alone, has had no CI run of its own.

The clean-clone CI run of commit bd06613 (2026-12-25, empty HOME, nothing else of ours on the 8-core machine) was green in 2947 s (49 minutes): 2835 s for the spec group of `signoff/dll.toml` and 33 s for its planted faults, with `signoff/vcdl.toml` (236 s for its spec group) beside it. SIGNOFF OPEN for the loop (only pump_charge and pump_charge_sigma fail, both pending) and SIGNOFF PASS for the drawn line. Every figure equals that of the run of commit b241deb except the lock bench's static error (+3.49, +7.08, +0.18, +0.99 and +15.91 ps), and the new row phase_error_mismatch_ss reads 18.9 ps at ss_cold and 13.7 ps at ss_hot. The single-thread runs, read from the run folders as the time from each run's command file to its log's last write:

| Bench | Runs | Each | Sum |
|---|---|---|---|
| locked (690 ns) | 48 | 142 to 231 s | 8378 s |
| linearity | 81 | 27 to 82 s | 3269 s |
| lock (1360 ns, xtrtol 2) | 5 | 511 to 667 s | 2918 s |
| startup (1990 ns, xtrtol 2) | 5 | 438 to 573 s | 2642 s |
| pump | 21 | 60 to 142 s | 2207 s |
| model_lock | 5 | 279 to 515 s | 1787 s |
| supply_step (600 ns) | 5 | 130 to 202 s | 757 s |
| jitter | 5 | 40 to 57 s | 246 s |
| ctrl_flow, arming, ctrl_bench, ctrl_reset | 8 | | 131 s |

The sum is 22,334 s, 2792 s on eight cores. The lock bench took 18% less than in the run of commit b241deb (3538 s), and the benches that did not change took 4 to 27% less (locked 8378 s against 8760 s, model_lock 1787 s against 2449 s), so most of the 7 to 10 minutes gained against the last three runs is the machine's own speed, which moved by that much between runs before (below). At the speeds of the run of commit b241deb the same work would take about 53 minutes. Either way it is above the 45 minutes aimed at, and at twice the time on a busy machine it would take 98 to 106 minutes, within CI's hard limit of 120.

The clean-clone CI run of commit 2f1550e (2026-12-25, empty HOME, nothing else of ours on the 8-core machine) was green in 3535 s (59 minutes): 3389 s for the spec group of `signoff/dll.toml` and 47 s for its planted faults, with SIGNOFF OPEN for the loop (only pump_charge and pump_charge_sigma fail, both pending), SIGNOFF PASS for the drawn line, and every figure equal to those of the runs of e619ff3 and b241deb below. That commit differs from e619ff3 only in documentation and in the text of `signoff/pending`.

The clean-clone CI run of commit e619ff3 (2026-12-24, empty HOME, nothing else of ours on the 8-core machine) was green in 3755 s (63 minutes), with SIGNOFF OPEN for the loop (only the pending rows pump_charge and pump_charge_sigma fail) and SIGNOFF PASS for the drawn line. Its spec group took 3630 s and its planted faults 46 s. Every figure in both configurations' values.csv equals that of the run of commit b241deb below, and the controller's flow printed 204.18 uW at typical. Its runs took 10 to 20% longer than the same runs of b241deb (locked 10,038 s in sum against 8,760 s, lock 4,208 s against 3,538 s), with the same decks, so the machine's own speed moved by that much between the two runs. This is 18 minutes above the 45 aimed at and, at twice the time on a busy machine, within CI's hard limit of 120 minutes by only a few minutes.

The clean-clone CI run of commit b241deb (2026-12-24, empty HOME, 8 cores; a two-minute run of the controller's flow on two cores shared its first quarter hour) took 3382 s (56 minutes): 78 s for tools, `make rtl tables layout` and `make test`, 3261 s for the spec group of `signoff/dll.toml` and 44 s for its three planted faults. `signoff/vcdl.toml` (232 s for its spec group) ran beside it. That is 11 minutes above the 45 aimed at, and at twice the time on a busy machine it would come to within 8 minutes of CI's hard limit. The spec group kept all eight cores busy from start to end, so its time is its work divided by eight. The single-thread runs, read from the run folders (wall-clock, eight at once, the first quarter hour shared with the line's own sign-off):

| Bench | Runs | Each | Sum |
|---|---|---|---|
| locked (690 ns) | 48 | 152 to 220 s | 8760 s |
| linearity (line trim, latch runs, model) | 81 | 31 to 81 s | 3904 s |
| lock (1840 ns, xtrtol 2) | 5 | 632 to 845 s | 3538 s |
| startup (1990 ns, xtrtol 2) | 5 | 487 to 596 s | 2662 s |
| pump (three to five runs of up to 124 ns) | 21 | 77 to 164 s | 2631 s |
| model_lock (block runs, model, dll_core from reset) | 5 | 383 to 697 s | 2449 s |
| supply_step (600 ns) | 5 | 182 to 279 s | 1104 s |
| jitter | 5 | 53 to 83 s | 333 s |
| ctrl_flow | 1 | 81 s | 81 s |
| arming (76 ns) | 5 | 10 to 13 s | 58 s |

The linearity and model_lock benches added about 6,350 CPU-seconds, 13 minutes on eight cores. At tt the model_lock run spent 243 s on dll_core from reset, 80 s on the line's ramp, 75 s on the pump's charge table, 32 s on the pump's delay and 18 s on the bias deck. The lock and startup runs took 20 to 35% longer than in the run of commit c34e861 while the line's sign-off and the flow run shared the cores with them. No cut was found that leaves every row's bench as strict as it is.

The clean-clone CI run of commit 7be8b0f (2026-12-24, empty HOME, no other work of ours on the 8-core machine) took 2904 s (48 minutes): spec group 2609 s, planted fault 17 s, vcdl spec group 206 s, with the same figures as the runs before it. Its runs took longer than the same benches did in the run of commit e45bff4 (2004 s, 33 minutes), which differs only in comments and in the tap-load include; the cause was not traced and may be other load on the machine. The clean-clone CI run of commit c34e861 (2026-12-24, empty HOME, an otherwise idle 8-core machine) took 2241 s (37 minutes) in all: 2002 s for the spec group of `signoff/dll.toml`, 10 s for its planted fault (the arming bench at five corners), 142 s for the spec group of `signoff/vcdl.toml`, and the rest for tools, `make rtl tables layout`, `make test`, DRC, extraction and LVS. That is 2 minutes above the 35 aimed at. The single-thread runs of the spec group, read from the run folders (wall-clock, eight at once):

| Bench | Runs | Each | Sum |
|---|---|---|---|
| lock (1840 ns, xtrtol 2) | 5 | 465 to 690 s | 2623 s |
| startup (1990 ns, xtrtol 2) | 5 | 355 to 484 s | 2034 s |
| locked (690 ns, trtol 2) | 48 | 133 to 231 s | 8241 s |
| pump (three to five runs of up to 124 ns) | 21 | 57 to 106 s | 1775 s |
| supply_step (600 ns) | 5 | 118 to 179 s | 698 s |
| jitter | 5 | 36 to 53 s | 230 s |
| arming (76 ns) | 5 | 8 to 9 s | 41 s |

The locked runs are half of it. The CI run of commit b8ea294 took 4047 s (67 minutes): the benches then ran at trtol 7 or 1 with Sparse, the locked bench ran 100 cycles and the startup bench 220, the pump bench held the step to 20 ps and checked the arming in every sample, and the planted fault reran the pump bench (278 s).

The first times below are wall-clock times of single-thread ngspice runs in the sign-off run of commit 6285ada on a clean clone (2026-12-23), with eight runs at once on eight cores, read from the run folders.

| Run | Simulated | Time | Per simulated microsecond |
|---|---|---|---|
| lock bench, tt (dll_top with the controller under d_cosim) | 2.16 us | 826 s | 6.4 CPU-minutes |
| locked bench, tt, one sample (dll_core) | 0.81 us | 114 s | 2.3 CPU-minutes |
| startup bench, tt | 2.88 us | 882 s | 5.1 CPU-minutes |

The architecture (Budgets) allows about 3 CPU-minutes per simulated microsecond. On an idle machine the spec group of `signoff run` took 1704 s and the planted fault, which reruns the lock bench at tt alone, took 749 s. The whole CI run took 42 minutes, against an aim of 35.

The runs below were made on 2026-12-23 through `signoff sim`, one bench at one corner, on the cells of commit 90a09ff. Other work shared the machine, so the accepted time points are the firmer measure of cost and the seconds are given as read from ngspice's `rusage`.

## The controller's benches run at trtol 1

ngspice lowers trtol from its default of 7 to 1 in every deck that holds an XSPICE instance, and says so in the run log ("Reducing trtol to 1 for xspice 'A' devices"). Only `set xtrtol=N` in the control section overrides it, and a `.options trtol` line is overruled. The lock and startup benches carry the controller's bridges and d_cosim, so they run at trtol 1, while the locked and supply_step benches run at 7. That accounts for the whole difference in cost. We cut the lock bench to its first 400 ns at tt (reset, arming and most of the acquisition) and varied what stands in for the controller.

| First 400 ns of the lock bench at tt | trtol | Accepted | Rejected | Time |
|---|---|---|---|---|
| as it is, controller under d_cosim | 1 | 13,665 | 5,629 | 122 s |
| controller replaced by PWL sources into the same kit buffers, no XSPICE | 7 | 5,838 | 833 | 50 s |
| the same, plus one adc_bridge on VDD | 1 | 13,655 | 5,633 | 141 s |
| the same, plus one analog gain code model, no event node | 1 | 13,645 | 5,680 | 231 s |
| no XSPICE, `.options trtol=1` | 1 | 13,664 | 5,641 | 152 s |
| as it is, `.options trtol=7` | 1 | 13,665 | 5,629 | 187 s |
| no XSPICE, `.options maxord=1` | 7 | 27,903 | 19,591 | 391 s |

A code model with no event at all costs the same as the controller, and a plain deck at trtol 1 gives the same count within 0.1%. The bridges' breakpoints, delays and rise times, the dac_bridge's ramp into the kit buffers, the d_cosim step and the 100 ps `.tran` step therefore play no part. The time points are smaller everywhere, not only near events (median step 24 ps against 84 ps), and rejections rise from 12% to 29% of the steps.

## trtol on the first detector and pump

This study was made on the first detector and pump (cells of commit 90a09ff); on the present ones trtol 7 makes the loop ring, and every transient bench now runs at trtol 2 (see "The locked loop rang at the default time-step tolerance" among the design failures). The static phase error is sensitive to trtol and is not monotonic in it. We ran the locked bench at tt without mismatch at several values, the lock bench at tt and ss_cold with `set xtrtol`, and took trtol 0.3 as the reference.

| Locked bench, tt, no mismatch | Phase error | Tap intervals | lock_cycles | Accepted |
|---|---|---|---|---|
| trtol 0.3 | -28.43 ps | 0.9500 to 1.0188 ns | 18 | 40,655 |
| trtol 1 | -28.21 ps | 0.9497 to 1.0184 ns | 17 | 24,109 |
| trtol 2 | -28.11 ps | 0.9500 to 1.0192 ns | 17 | 17,987 |
| trtol 3 | -32.86 ps | 0.9497 to 1.0186 ns | 18 | 15,327 |
| trtol 7 (as the bench runs) | -26.19 ps | 0.9510 to 1.0194 ns | 18 | 11,427 |
| trtol 7, max step 200 ps | -30.22 ps | 0.9518 to 1.0212 ns | 17 | 8,376 |
| trtol 7, gear | -27.21 ps | 0.9490 to 1.0192 ns | 17 | 15,607 |
| trtol 7, reltol 2e-3 | -41.25 ps | 0.9486 to 1.0170 ns | none | 10,269 |
| trtol 1, chgtol 1e-13 | -37.76 ps | 0.9492 to 1.0175 ns | 18 | 11,545 |

| Lock bench, 1840 ns | Phase error | lock_cycles | K | vctrl | Power | Accepted |
|---|---|---|---|---|---|---|
| tt, trtol 1 | -28.18 ps | 44 | 0.193 | 0.8000 V | 0.8583 mW | 56,917 |
| tt, xtrtol 2 | -28.14 ps | 45 | 0.199 | 0.8002 V | 0.8598 mW | 42,213 |
| tt, xtrtol 3 | -32.23 ps | 44 | 0.192 | 0.8005 V | 0.8610 mW | 35,780 |
| ss_cold, trtol 1 | -40.56 ps | none | 0.089 | 1.0327 V | | 55,431 |
| ss_cold, xtrtol 2 | -39.53 ps | none | 0.096 | 1.0328 V | | 40,202 |

At 2160 ns and tt, xtrtol 7 gave -26.58 ps against -28.12 ps, lock at cycle 43 against 44, K 0.205 against 0.193 and 0.8635 mW against 0.8583 mW, with 30,904 accepted points against 66,352. At trtol 7 the stop edges also made the per-cycle phase error swing by about 4 ps, while at trtol 1 the stop cycles differ from the quiet ones by 0.04 ps.

- trtol 1 is within 0.3 ps of the reference at tt. Values of 3 and 7 are 2 to 4.6 ps off, and 2 moved the phase error by 1.0 ps and K by 9% at ss_cold. The lock and startup benches therefore stay at trtol 1, and no setting of the tolerances was found that saves time and leaves the figures where they are.
- The locked and supply_step benches run at trtol 7, so their phase error at tt is about 2.2 ps from the reference and a tap interval up to 1.7 ps. Running them at trtol 1 would double their cost (24,109 against 11,427 points) and move those figures by that much, so it is left open.

## Lock bench

The judged window, the power window and the stops now lie 60 cycles earlier again, and the run ends at 1360 ns instead of 1840 ns. In the lock runs at ss_cold and ff_hot of the 1840 ns bench (2026-12-25, through `signoff sim`, cells of commit a3d7234) tap 8 held within a few ps of its static error from about cycle 72 at both corners (at ss_cold +5 to +10 ps cycle by cycle from cycle 64), LOCK rose at cycles 96 and 93, and the mean error over cycles 100 to 164 was +7.17 and +15.83 ps against +7.18 and +15.91 ps over the judged window of cycles 160 to 224. The phase error and codes are now judged over cycles 100 to 164, power over 104 to 136, the sixteen stops start 1.4 ns after REF edge 143 (cycle 140), and LOCK must be high by cycle 150, earlier than the lock_time row's 200 cycles. The shorter bench at the five corners (same day, same cells):

| Lock bench | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| phase_error_ps, 1840 ns (CI run of commit b241deb) | +3.4 | +7.2 | 0.0 | +0.8 | +15.9 |
| phase_error_ps, 1360 ns | +3.49 | +7.08 | +0.18 | +0.99 | +15.91 |
| lock_cycles, both | 39 | 48 | 37 | 43 | 50 |
| function_errors, 1360 ns | 0 | 0 | 0 | 0 | 0 |

Power at tt was 0.8785 mW (0.879 before), K and vctrl did not move, and 16 codes were checked at every corner. The variants of `make records` take the same timing from the deck.

Before that change:

The judged window, the power window and the stops lie 40 cycles earlier than before, and the run ends at 1840 ns instead of 2160 ns. LOCK is still judged at cycle 200. Power is averaged over cycles 164 to 196, before any stop edge. The sixteen stops start 1.4 ns after REF edge 203 (cycle 200), at the same phase of REF as before, so each stays mid-bin. The judged window (cycles 160 to 224) holds 40 quiet cycles and the 24 cycles with stops, as the old window (200 to 264) did.

| Lock bench at tt | Before (2160 ns) | After (1840 ns) |
|---|---|---|
| function_errors (codes, LOCK, tap 0) | 0 (0, 0, 0) | 0 (0, 0, 0) |
| phase_error_ps | 28.115 | 28.182 |
| lock_cycles | 44 | 44 |
| loop_gain | 0.193 | 0.193 |
| vctrl_v | 0.79999 | 0.80000 |
| power_mw | 0.85829 | 0.85829 |
| ref_to_tap0_ns | 0.93924 | 0.93920 |
| accepted points | 66,352 | 56,917 |
| time | 876 s | 584 s |

At ss_cold the shorter bench gave a phase error of -40.56 ps (CI run of commit cd88acb: -40.5 ps), no lock cycle and every code right. Its 89 LOCK errors are fewer than the 126 of the CI run only because LOCK is high outside the 40 ps window in 40 fewer cycles. The planted fault still fails function_tt on the shorter bench (7 function errors, 6 of them codes).

## Supply step

The supply_step figure is now tap 8 against the REF edge that launched it, so the reference buffer and S0 count with the line. The line alone (tap 8 less tap 0) is still printed as `line_shift_ps`.

| Corner | tap8_shift_ps | line_shift_ps (the old figure) |
|---|---|---|
| tt | 44.2 | 44.2 |
| ss_cold | 346.6 | 298.3 |

At tt the largest movement comes in the cycle in flight at the step, whose tap-0 edge left before the supply fell, so both figures agree. At ss_cold the reference path adds 42 to 48 ps from the next cycle on, and the stretch row (at most 300 ps) is now missed there.

## Locked and startup benches

On the first detector the locked bench was kept at 100 cycles, because at trtol 7 some samples at ss_cold still moved at cycle 100. At trtol 2 the loop holds still once locked, and the bench runs 85 cycles (690 ns): a sample that locks at cycle 60, the latest that tap_lock allows, still shows its 20 locked cycles, and the phase error and tap intervals are read over the last 20.

The startup bench ran 220 cycles after RESETB so that a lock at cycle 200 could be seen. It now runs 110 cycles after RESETB (1990 ns in all) and its post script asks for those 110, so a lock later than about cycle 90 reads as no value and fails: the bench is stricter than the row's 200 cycles. The loop locks at cycles 37 to 51 from reset at the five corners (CI run of commit b8ea294), and at cycle 47 at ss_cold on the shorter bench (run of 2026-12-24 through `signoff sim`).

The supply_step bench drops the supply at 480 ns instead of 560 ns and ends at 600 ns. Every corner locks from the precharged filter by about 380 ns, and in the CI run of commit e45bff4 tap 8's error moved by at most 6 ps over the ten cycles before the step, against shifts of 45 to 327 ps after it; at trtol 2 it gave 44.6 ps at tt and 327.5 ps at ss_cold (stretch limit 300 ps), against 45.8 and 319.8 ps at trtol 7 in the CI run of commit b8ea294.

## Estimate for CI on the first circuit

On eight cores the spec group's CPU time is about 5 lock runs of 710 s (826 s before), 5 startup runs of 882 s, 80 locked runs of 114 s, 5 supply_step runs of about 105 s and 5 jitter runs of about 40 s, at the rates of the first table. That is 17,800 CPU-seconds against 18,390 before. Scaled by the idle run (1704 s for the old sum), the spec group takes about 1650 s. The planted fault's single run drops from 749 s to about 640 s, because the faulty loop runs at minimum delay all through and its cost follows the run length (69,711 accepted points in 1840 ns). Tools, `make rtl tables` and `make test` (4 s) took about 1 minute of the old 42. CI then takes about 39 minutes on an idle machine, still above the aim of 35.

- Locked runs are half the spec group's CPU time and the fault is 11 minutes on one core while seven wait. A fault aimed at a shorter bench, or run beside the spec group, would save most of those minutes.
- Restoring trtol 7 in the controller's benches would save about 12 more minutes (7 in the spec group, 5 in the fault) but moves the static phase error by 1.5 to 2 ps.
