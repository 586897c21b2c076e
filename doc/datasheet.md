# moccasin-taps datasheet

moccasin-taps is an eight-phase delay-locked loop for the column-parallel single-slope ADCs of a CMOS image sensor on SKY130. It locks eight current-starved stages to one period of the 125 MHz column counter clock, so the taps lie 1 ns apart, and one column's phase latches turn the comparator's stop edge into three fine bits below the counter.

The Results table comes from the CI run of commit e2e56a4 on a clean clone with an empty HOME, on 2026-12-26, in which the lock controller's clock load and the power row follow the Power section. The plots come from the CI run of commit 926648d (2026-12-25), after the line was redrawn with its mirror column at the right end so that every tap has the same route (layout notes). Unless a line names another run, every other figure below comes from the CI run of commit bd06613 on the line as drawn before, with the mirror column between S4 and S5 ("CI run"). Between the runs of 926648d and bd06613 the static error without mismatch moved by at most 0.3 ps at every corner and the pump's net charge by at most 2.7 ps. Single mismatch samples moved by up to 11 ps and the worst DNL went from 0.225 to 0.250 LSB, while the worst samples stayed close (12.5 against 12.6 ps at tt, 17.0 against 18.9 at ss_cold, 14.3 against 13.7 at ss_hot). That is more than the drawing explains without mismatch, so the samples' draws probably fall on other devices once the extraction lists them in another order; this was not checked. The budget and the other tables below were not remade from either newer run. The run of bd06613 equals the CI run of commit b241deb (2026-12-24) except the lock bench's static error, which is now judged over cycles 100 to 164 (design notes, Lock bench). The line (dll_vcdl) is drawn and every transistor bench simulates its extraction. The other blocks are schematics with junction areas and estimated wire loads. A positive phase error means that tap 8 is late.

## Static phase error budget

The loop stops where the pump's net charge per cycle is zero. We split the static error of tap 8 against tap 0 into three parts:

- Charge pump and detector: the skew between the detector's buffered inputs (fb_buf against ref_buf) at which the pump's net charge is zero (`pump_skew_ps` of the pump bench). It holds the pump's UP and DN mismatch, its tail charge and the detector's reset overlap.
- Input paths and tap loading: the buffered inputs' own delay difference, fb_buf behind tap 8 less ref_buf behind tap 0, with its sign turned (`input_path_ps`). The two input buffers are equal, so this term is set by the edge shapes of tap 8 and tap 0, that is by the stages that drive them and by their loads.
- Loop remainder: what the locked loop adds to the balancing skew, read as the lock bench's static error less the pump bench's `balance_skew_ps`. It holds the ripple of the bias during the pump's pulses and the difference between the pump bench's trimmed line and the locked loop.

### Systematic part, no mismatch

| Term | tt | ss_cold | ss_hot | ff_cold | ff_hot | Bench |
|---|---|---|---|---|---|---|
| Charge pump and detector (`pump_skew_ps`) | -11.6 ps | +0.4 ps | -18.1 ps | -12.4 ps | -16.1 ps | pump |
| Input paths and tap loading (`input_path_ps`, sign turned) | +14.0 ps | +6.8 ps | +17.7 ps | +11.5 ps | +29.6 ps | pump |
| Balancing skew at the taps, the sum (`balance_skew_ps`) | +2.4 ps | +7.2 ps | -0.4 ps | -0.9 ps | +13.5 ps | pump |
| Loop remainder | +1.1 ps | -0.1 ps | +0.6 ps | +1.9 ps | +2.4 ps | lock less pump |
| Static phase error (`phase_error_ps`) | +3.5 ps | +7.1 ps | +0.2 ps | +1.0 ps | +15.9 ps | lock |

The detector's input buffer on tap 0 answers 7 to 30 ps later than the one on tap 8, and the pump balances with fb_buf 12 to 18 ps early at four corners. The two largely cancel. At ff_hot the input paths part by 30 ps and leave tap 8 13.5 ps late, and at ss_cold the pump alone is balanced near zero skew while the input paths leave 7 ps. The pump's net charge of aligned taps, over the DN current, is -8.4 ps at tt, -27.1 at ss_cold, +1.5 at ss_hot, +2.4 at ff_cold and -29.0 at ff_hot, against the ±10 ps of the project's own row pump_charge, which is missed at ss_cold and ff_hot (pending). In the CI run of commit e2e56a4 it also reads -11.1 ps at tt, where the bench scatters by about 3 ps (design notes, The power row read the core alone). Near alignment the charge moves by 2.2 to 4.1 ps for each ps of skew, so the loop cancels it with a skew that is 2 to 4 times smaller. The two input buffers are equal, and the share of the taps' loads in the input-path term is not separated from that of the stages that drive them.

### Random part, 1 sigma

The locked loop's spread comes from the locked bench over 64 mismatch samples at tt and ss_cold (`make spread`, runs of 2026-12-25 through `signoff sim` on the cells of commit a3d7234; the first 16 samples are CI's). The parts come from the pump bench's 16 samples at tt (CI run) and from DC trips of the detector's input buffers over 60 samples (`make records`, runs of 2026-12-25). For 64 samples the 90% confidence interval of a sigma spans 0.87 to 1.17 times the figure, for 16 samples 0.78 to 1.44, and for 60 samples 0.87 to 1.18.

| Term | Sigma | 90% interval | Bench |
|---|---|---|---|
| Static phase error of the locked loop, signed | 7.1 ps at tt, 7.9 ps at ss_cold | 6.2 to 8.3 ps, 6.9 to 9.2 ps | locked, 64 samples (`make spread`) |
| The same over CI's 16 samples | 5.1 ps at tt, 5.8 at ss_cold, 6.6 at ss_hot | 4.0 to 7.3 ps at tt | locked, 16 samples (CI run) |
| Detector input buffers' offset on slow tap edges (estimate) | 6.6 ps at tt, 5.6 ps at ss_cold | | inbuf_trip, 60 samples, over the taps' slopes |
| Input paths, with the stage mismatch that shapes tap 8's and tap 0's edges (`input_path_ps`) | 9.0 ps | 7.0 to 12.9 ps | pump, 16 samples at tt |
| Charge pump and detector (`pump_skew_ps`) | 4.9 ps | 3.8 to 7.0 ps | pump, 16 samples at tt |
| Balancing skew at the taps (`balance_skew_ps`) | 12.0 ps | 9.3 to 17.2 ps | pump, 16 samples at tt |

The buffers' line is an estimate: each buffer's first inverter trips with a sigma of 3.5 mV (tap 0's buffer) and 3.8 mV (tap 8's) at tt and 3.6 and 3.9 mV at ss_cold, independently, and a rising tap crosses mid-rail at 0.73 mV/ps (tap 0) and 0.84 mV/ps (tap 8) at tt and 0.92 and 0.98 mV/ps at ss_cold (lock bench, runs of 2026-12-25). Each trip over its tap's slope, taken in root sum square, gives the sigma of the time offset between the two input paths. It accounts for about half the variance of the input paths' 9.0 ps; the rest is the stage mismatch that shapes the two taps' edges.

The 64-sample record puts the locked loop's sigma at 7.1 ps at tt and 7.9 ps at ss_cold, with a mean of +2.2 and +5.5 ps and a worst sample of 17.1 and 25.3 ps. CI's first 16 samples read 5.1 and 5.8 ps and lie at the low end of those intervals. The budget takes the 64-sample figures: at ss_cold the mean and three sigma come to about 29 ps, against the specification's 60 ps. The pump bench's balancing skew spreads with 12.0 ps over its 16 samples at tt, above the locked loop's 64-sample interval at tt (6.2 to 8.3 ps); the cause of the difference between the two benches was not traced. The spread of the net charge itself is 25.9 ps against the 15 ps of the project's own row pump_charge_sigma (pending). The worst locked sample in CI's draw is 12.6 ps at tt, 18.9 ps at ss_cold and 13.7 ps at ss_hot.

### Tap intervals

The tap intervals carry the stage mismatch. The line bench trims the extracted line alone to one period with the tap loads of dll_core, and the locked bench reads the intervals of the whole loop.

| Term | Figure | Bench |
|---|---|---|
| Odd less even intervals, mean of 16 samples, trimmed line | +96 ps at tt, -69 at ss_cold, +176 at ss_hot, +5 at ff_cold, +287 at ff_hot | linearity |
| Sigma of one interval over 16 samples, trimmed line | 19 ps at tt, 14 at ss_cold, 15 at ss_hot, 25 at ff_cold, 21 at ff_hot (mean of the eight) | linearity |
| Every interval, trimmed line, 16 samples at ss_cold and ss_hot | 0.876 to 1.124 ns | line (`signoff/vcdl.toml`) |
| Every interval, locked loop, 16 samples | 0.896 to 1.115 ns at tt, 0.916 to 1.071 at ss_cold, 0.870 to 1.138 at ss_hot | locked |
| Every interval, trimmed line, 16 samples at ff_hot | 0.804 to 1.217 ns | linearity |

The rising and falling stage delays part with the corner. That imbalance moves every odd interval one way and every even one the other by half the figure in the first line, and it is the largest term of every interval: the architecture budgets 30 ps for it. The random part stays within the 35 ps budgeted for stage mismatch. The specification's interval row holds at ss at both temperature ends. Every tap has the same route inside the line.

## Ports

| Port | Direction | Description |
|---|---|---|
| REF | in | 125 MHz reference, 100 ps edges, 45 to 55% duty, through 50 Ohm |
| RESETB | in | asynchronous reset, active low. Hold it low while VDD ramps and release it once VDD is within range, because the controller has no power-on reset. |
| STOP | in | column comparator stop edge, rising |
| TAP1 to TAP8 | out | taps 1 ns apart, each loaded by one column latch and the specification's 50 fF bus, drawn in every bench as a 5 x 5 um cap_mim_m3_1 (53 fF at tt) like the tap-0 dummy, so the bus follows the MIM corner; odd taps inverted |
| LOCK | out | high while the controller sees lock |
| CODE0 to CODE2 | out | fine code of the last STOP edge, valid 2 ns after it |
| VDD, VSS | supply | 1.62 to 1.98 V, -20 to 85 C |

Code k means that the stop edge fell after tap k and before tap k+1 of the same REF cycle, with tap 8 standing for tap 0 of the next cycle.

## Results

Every figure was measured with each tap's bus drawn as a 5 x 5 um cap_mim_m3_1, which is 53 fF at tt, 61 fF at ss and 45 fF at ff, following the MIM corner. A bus that does not follow it, such as a fixed 50 fF, loads tap 0 more than the other taps at ss and less at ff, so there tap 8 settles later at ss and earlier at ff than these figures.

Each row is the specification's, with the worst figure over the corners that it runs at. "Extracted" means the whole circuit on transistors with the line from its extraction, and "model" means the real-number model with its tables from block simulations of the extracted line at the same corner and sample.

| Row | Limit | Figure | Netlist |
|---|---|---|---|
| function_tt | 0 errors at tt | 0 (16 codes, LOCK, tap-0 phase) | extracted |
| function | 0 errors at every corner | 0 at every corner | extracted |
| phase_error | at most 40 ps | 3.6 ps at tt, 7.0 at ss_cold, 0.1 at ss_hot, 0.8 at ff_cold, 16.6 at ff_hot | extracted |
| phase_error_mismatch | at most 60 ps in the worst sample | 12.3 ps at tt, 17.0 at ss_cold, 14.4 at ss_hot (16 samples each) | extracted |
| lock_time | at most 200 cycles | 37 to 50 | extracted |
| startup | at most 200 cycles from a supply ramp with RESETB held low until 100 ns after it | 37 to 51 | extracted |
| tap_interval | 0.75 to 1.25 ns | 0.874 to 1.139 ns, 16 samples at ss_cold and ss_hot | extracted |
| tap_lock | at most 60 cycles | 20 to 32 at ss_cold, 28 to 42 at ss_hot | extracted |
| line_tap_interval (`signoff/vcdl.toml`) | 0.75 to 1.25 ns | 0.876 to 1.124 ns, 16 samples at ss_cold and ss_hot | extracted line alone |
| vctrl_low, vctrl_high | 0.35 V to VDD - 0.35 V | 0.711 to 1.054 V (headroom to VDD at least 0.566 V) | extracted |
| power | at most 0.9 mW at tt | 0.878 mW, the whole IP with the lock controller | extracted, controller on the kit's cells |
| dnl | within ±0.3 LSB | -0.217 to +0.250 LSB, 16 samples at every corner | model |
| inl | within ±0.5 LSB | -0.137 to +0.113 LSB, 16 samples at every corner | model |
| model_lock_time | within 20% | 2.0% to 14.6% | model against extracted |
| ctrl_bench | 0 failures | 0 | RTL around the model |
| ctrl_reset | 0 unknown outputs | 0 | RTL |
| ctrl_route | 0 violations | 0 | routed netlist |
| ctrl_setup_slack | at least 0 | 0.426 ns (slow) | routed netlist |
| ctrl_hold_slack | at least 0 | 0.190 ns (fast) | routed netlist |
| supply_step (stretch) | at most 300 ps | 46.2 ps at tt, 340.4 at ss_cold, 128.9 at ss_hot, 100.4 at ff_cold, 181.2 at ff_hot | extracted |
| jitter (stretch, estimate from .noise) | at most 5 ps | 5.2 to 6.8 ps | extracted |

The stretch rows are missed at ss_cold (supply_step) and at every corner (jitter). The rows of the project's own are in the README. Two of them are missed and stand in `signoff/pending` with their reasons: pump_charge at tt, ss_cold and ff_hot, and pump_charge_sigma.

## Model agreement

The model_lock bench runs, at each corner, the block simulations that give the model its tables (the line's delay against `vctrl` for rising and falling edges, the bias lag, the pump's charge against skew near alignment, the arming), the model from reset to lock, and dll_core on transistors from reset to lock with the controller's sequence. Lock is tap 8 within 40 ps for 20 cycles.

| Corner | Model lock cycle | Transistor lock cycle | Error |
|---|---|---|---|
| tt | 40 | 39 | 2.6% |
| ss_cold | 56 | 48 | 16.7% |
| ss_hot | 41 | 37 | 10.8% |
| ff_cold | 47 | 43 | 9.3% |
| ff_hot | 52 | 50 | 4.0% |

The model's static error is within 5 ps of the transistors' at every corner (4.1 against 4.2 ps at tt, 5.6 against 7.1 at ss_cold, 15.5 against 16.1 at ff_hot), and its locked `vctrl` within 6 mV. The specification's 20% holds at every corner. The 10% that we aim at is missed at ss_cold and ss_hot. At ss_cold the model converges about 30% slower than the transistors while tap 8's error lies between -1 ns and -300 ps, and the cause has not been found.

## Power

The power row is the whole IP at tt, locked, with the lock controller on transistors. The lock bench (`bench/lock.py`) runs the loop with the controller as RTL and reads dll_top's supply current over 32 locked cycles. At tt it then runs the routed controller on the kit's cell netlists, with each net's wire capacitance from the stock flow's SPEF, on the loop run's own controller clock, RESETB, `late` and `slip`, and adds its supply current over the same 32 cycles. In the loop run the controller's clock driver carries the routed controller's clk wire and clock-pin capacitance, so the driver's share is in dll_top's figure. The power deck (`make records`) locks dll_core at tt with the same clock load and reads each block's supply apart.

| Block | Power at tt |
|---|---|
| Reference buffer | 22.0 uW |
| Line with its bias and tap dummies | 469.7 uW |
| Detector with its input buffers | 228.8 uW |
| of which the two input buffers | 80.6 uW |
| of which their first inverters, on the taps | 36.9 uW, 14.5 uW of it crossover current |
| Charge pump | 38.1 uW |
| Sampler | 23.2 uW |
| Nine phase latches | 89.4 uW |
| Core, power deck | 871.1 uW |
| dll_top with the controller as RTL, lock bench | 871.1 uW |
| Lock controller, routed cells on transistors, lock bench | 7.1 uW |
| Whole IP, lock bench (row power) | 878.2 uW |

The block figures come from the power deck (run of 2026-12-26 through `signoff sim` on commit e2e56a4, extracted line) and the last three from the lock bench in the CI run of that commit. The controller's clock load in both is one capacitor of 14.5 fF, its routed clk wire and the input capacitance of the three cell pins on it from the kit's typical Liberty. The crossover current is the smaller of each first inverter's PMOS and NMOS currents at each time point. While the loop is locked the controller's clock gate stays shut, so only the gate itself, the falling-edge capture of `late` and the first slip stage see the clock. The same routed controller without the gate drew 113.7 uW and put the IP at 0.982 mW (design notes).

## Fine code

Eight phase latches sample the taps on STOP, and the decoder finds the rising front of the sampled line. The specification's DNL and INL rows are met by the linearity bench, which trims the extracted line to one period with its real tap loads, simulates dll_latch on the traced rising and falling tap edges for each tap's sampling offset, and then draws 65,536 stop times with a fixed seed through the model's latches, decoder and code join. DNL and INL are taken from the transitions of the joined value, in LSB of 1 ns.

| Corner | DNL over 16 samples | INL over 16 samples | Nominal DNL |
|---|---|---|---|
| tt | -0.128 to +0.145 LSB | -0.079 to +0.090 LSB | -0.068 to +0.065 LSB |
| ss_cold | -0.225 to +0.225 LSB | -0.134 to +0.116 LSB | |
| ss_hot | -0.137 to +0.144 LSB | -0.094 to +0.077 LSB | |
| ff_cold | -0.096 to +0.114 LSB | -0.070 to +0.086 LSB | |
| ff_hot | -0.117 to +0.110 LSB | -0.073 to +0.075 LSB | |

Each latch's sampling offset after its tap's mid-rail crossing differs between rising and falling taps, and that difference tracks part of the line's own odd and even imbalance, so the fine code is more even than the intervals. The planted latch fault (the input inverter's devices swapped in size) moves the nominal DNL at tt to -0.52 to +0.53 LSB (CI run).

### Joining the count and the fine code

The column counter steps on REF's rising edge, while code 0 starts at tap 0 about 0.9 ns later. The column therefore keeps two counts, both sampled at STOP:

- the count, which steps on REF's rising edge;
- a copy, which takes the count on REF's falling edge.

Codes 1 to 4 take the count. Codes 5, 6, 7 and 0 take the copy, and code 0 reads as 8 on the copy, because its front is tap 8, one period after tap 0. The selection is CODE2 xor (CODE1 or CODE0). The joined value is the selected count times 8 plus the code.

Both the count and the copy must be valid at most 1.0 ns after their REF edges. The join then holds for a REF-to-tap-0 offset within the window below, over 45 to 55% REF duty. The linearity bench sweeps STOP over a whole period in 10 ps steps at 45% and 55% duty with both delays at 0 and at 1.0 ns, and counts wrong joined values (row code_join, 0 at every corner and sample).

| Corner | REF to tap 0 | Offset window for the join | Count delay tolerated | Copy delay tolerated |
|---|---|---|---|---|
| tt | 0.871 to 0.944 ns | 0.303 to 2.394 ns | -1.896 to +2.015 ns | -1.505 to +1.610 ns |
| ss_cold | 0.801 to 0.866 ns | 0.151 to 2.262 ns | -1.802 to +2.093 ns | -1.435 to +1.702 ns |
| ss_hot | 0.843 to 0.897 ns | 0.224 to 2.337 ns | -1.847 to +2.067 ns | -1.469 to +1.665 ns |
| ff_cold | 0.856 to 0.936 ns | 0.408 to 2.464 ns | -1.998 to +1.889 ns | -1.599 to +1.482 ns |
| ff_hot | 0.789 to 0.839 ns | 0.355 to 2.442 ns | -2.037 to +1.850 ns | -1.642 to +1.449 ns |

Each window is the narrowest over the 16 samples of its corner. The REF-to-tap-0 offsets were measured with each tap's bus as a 5 x 5 um cap_mim_m3_1, as in the Results, and hold only for a bus that follows the MIM corner. A negative delay means that the step may come that much before its REF edge. The tightest is the copy's at ff_hot, 1.45 ns, against the 1.0 ns allowed.

## Lock controller

The controller is synthesisable SystemVerilog, clocked by buffered tap 0. RESETB clears it at once and is released through two flip-flops. It holds `vctrl_rst` high for eight cycles, then lowers it and raises `arm_req`. LOCK rises after one early decision followed by 48 consecutive late ones and falls after four consecutive early ones. A slip, or no LOCK 512 cycles after arming, drops LOCK and repeats the reset sequence. `late` is taken on the falling edge and handed on at the next rising edge, `slip` passes two flip-flops that are held clear while `arm_req` is low, and `vctrl_rst` is the complement of `arm_req`. While LOCK is high, `late` reads late and no slip is held, no register but the falling-edge capture and the first slip stage can change, so a clock gate (sky130_fd_sc_hd__dlclkp_1) stops the clock of all the others. Its enable is latched while the clock is low, after the falling-edge capture has moved, so the first early decision opens the gate for the next rising edge.

| Check | Figure |
|---|---|
| ctrl_bench, around the model with its design tables | 0 failures in 1933 cycles, with 7 locks, 4 losses of lock, 1 restart by slip and 2 by the timeout, RESETB while locked and a start with slip set |
| ctrl_reset, Icarus | 0 unknown outputs over 1944 checks with `late` and `slip` held at x, 0 and 1 |
| Stock flow, sky130hd | 117 cells after synthesis, 0 route violations |
| Setup slack, slow (ss, 1.60 V, 100 C) and fast (ff, 1.95 V, -40 C) | 0.426 ns and 2.732 ns |
| Hold slack, slow and fast | 0.365 ns and 0.190 ns |

The flow runs with a 5% derate and charges 0.4 ns to every path between the clock's two edges for 45 to 55% duty. The worst setup path is that half-cycle path, from the falling-edge capture of `late` to the gate's enable. The clock tree is built on the gated clock alone, of clkbuf_2, so that the free clock reaches only the gate and the two free flip-flops. The flow's figures come from the CI run of commit e2e56a4. Its constraints bound `late` at 0.05 to 0.19 ns and `slip` at 0.04 to 0.10 ns after the clock at the port, from the ctrl_inputs deck at the five corners (design notes). The planted logic fault (LOCK one late decision early) gives 1469 failures in ctrl_bench.

## Relock

The relock deck (`make records`) locks dll_top from reset, stops REF for 1 us, and later pulls RESETB low for 40 ns. Without mismatch, LOCK falls 43 to 44 ns after REF returns. Counted in REF periods from REF's first edge after each event, the loop locks again 80 cycles after REF returns and 76 cycles after RESETB rises at tt, and 99 and 94 cycles at ss_cold, and `vctrl` comes back within 1 mV (runs of 2026-12-26 through `signoff sim` on commit 3922a48, with the controller's clock gate). While REF is stopped LOCK stays high, because the controller's clock stops with it.

## Plots

`doc/plots.py` makes the first three plots from the folders of the CI run of commit 926648d (`python3 doc/plots.py build/signoff/dll/spec --source "CI run of commit 926648d"`), and `layout/plot.py` renders the layout picture from the GDS that `make layout` draws.

![Lock transient at the five corners](lock_transient.png)

![Tap intervals over corners and samples](tap_intervals.png)

![DNL and INL over corners and samples](dnl_inl.png)

![dll_vcdl layout](dll_vcdl_layout.png)
