# moccasin-taps

moccasin-taps is an eight-phase analog delay-locked loop on SKY130 for the column-parallel single-slope ADCs of a CMOS image sensor. It locks eight current-starved inverter stages to one period of the 125 MHz column counter clock, so the taps lie 1 ns apart, and one column's phase latches turn the comparator's stop edge into three fine bits below the counter.

Its main figure is the tap spacing under mismatch at 1.62 V and the slow corner.

## Block diagram

```
            +----------+  clkin  +-----------------------------------------+
 REF ------>| refbuf   |-------->| S0 | S1 | S2 | ... | S8 | S9 (load)      | dll_vcdl
 (50 Ohm)   | 3 inv    |         +--+---+----+----------+----+-------------+
            +----------+          tap0 TAP1 TAP2 ...   TAP8      ^ vbp vbn
                                   |                    |        |
                             +-----v--------------------v--+   +-+------+   +-----------+
                             | dll_pfd: input buffers,     |-->| dll_cp |-->| dll_filter|--> vctrl
                             | reset flip-flops, arming,   |   +--------+   | 0.9 pF MIM|
                             | slip                        |                +-----------+
                             +--+-----------+--------------+                     ^ vctrl_rst
                        ref_buf |    fb_buf |     slip, clk_ctrl                  |
                             +--v-----------v--+      |              +-----------+--------+
                             | dll_sampler     |-late-+------------->| lock controller    |--> LOCK
                             +-----------------+                     | (RTL, d_cosim)     |--> arm_req
 STOP --> dll_stopbuf --> eight dll_latch on TAP1..TAP8 --> dll_decoder --> CODE0..CODE2
```

The reference buffer's three inversions and the inverting S0 keep tap 0 in phase with REF. The odd taps are inverted, so the decoder uses QB of the odd latches. The bias mirror is a source-degenerated NMOS on res_high_po, and the pump's sources are copies of the line's own bias at a fixed fraction alpha, so the loop gain per cycle is set by R and C rather than by the MOS corner. A floor current biases the mirror and the pump at vctrl = 0. On the floor alone tap 0 swings only part of the rail at ss, and the detector's input buffer, whose short-L PMOS puts its trip near mid-rail, still gives the controller a full clock at 45% and 55% duty at every corner.

## Results

The figures come from the CI run of commit e2e56a4 on a clean clone with an empty HOME, on 2026-12-26 ("CI run" below). Every transient bench runs at trtol 2 with KLU (design notes). The line, dll_vcdl, is drawn and every bench simulates its extraction; the other blocks are schematics with junction areas and estimated routes. `doc/datasheet.md` opens with the static phase error budget and gives the ports, the model's agreement, the power by block, the code join and the plots.

Every figure was measured with each tap's bus drawn as a 5 x 5 um cap_mim_m3_1, which is 53 fF at tt, 61 fF at ss and 45 fF at ff, following the MIM corner. A bus that does not follow it, such as a fixed 50 fF, loads tap 0 more than the other taps at ss and less at ff, so there tap 8 settles later at ss and earlier at ff than these figures.

| Row | Limit | Figure | Netlist | Run |
|---|---|---|---|---|
| function_tt | 0 errors | 0 (16 codes, LOCK, tap-0 phase) at tt | extracted line | CI run |
| function | 0 errors at every corner | 0 at every corner | extracted line | CI run |
| phase_error | at most 40 ps | 3.6 ps at tt, 7.0 at ss_cold, 0.1 at ss_hot, 0.8 at ff_cold, 16.6 at ff_hot | extracted line | CI run |
| lock_time | at most 200 cycles | 37 to 50 over the corners | extracted line | CI run |
| vctrl_low, vctrl_high | 0.35 V to VDD - 0.35 V | 0.71 to 1.05 V over the corners | extracted line | CI run |
| power | at most 0.9 mW | 0.878 mW at tt, the whole IP locked: 0.871 mW for dll_core and the controller's output buffers, 0.007 mW for the routed controller's cells | extracted line, controller on the kit's cells | CI run |
| startup | at most 200 cycles from a supply ramp with RESETB held low until 100 ns after it (the bench sees a lock up to about cycle 90) | 39 at tt, 48 at ss_cold, 37 at ss_hot, 43 at ff_cold, 51 at ff_hot | extracted line | CI run |
| phase_error_mismatch | at most 60 ps | worst of 16 samples 12.3 ps at tt (signed sigma 5.8), 17.0 at ss_cold (6.6), 14.4 at ss_hot (7.5) | extracted line | CI run |
| tap_interval | 0.75 to 1.25 ns | 0.874 to 1.139 ns over 16 samples at ss_cold and ss_hot | extracted line | CI run |
| tap_lock | at most 60 cycles | 20 to 32 cycles over 16 samples at ss_cold, 28 to 42 at ss_hot | extracted line | CI run |
| line_tap_interval | 0.75 to 1.25 ns | 0.876 to 1.124 ns over 16 samples at ss_cold and ss_hot (`signoff/vcdl.toml`, SIGNOFF PASS) | extracted line | CI run |
| dnl | within 0.3 LSB | -0.217 to +0.250 LSB over 16 samples at every corner | model | CI run |
| inl | within 0.5 LSB | -0.137 to +0.113 LSB over 16 samples at every corner | model | CI run |
| model_lock_time | within 20% | 2.6% at tt, 14.6% at ss_cold, 10.8% at ss_hot, 9.3% at ff_cold, 2.0% at ff_hot | model against extracted line | CI run |
| ctrl_bench | 0 failures | 0 | RTL around the model | CI run |
| ctrl_reset | 0 unknown outputs | 0 | RTL | CI run |
| ctrl_route | 0 violations | 0 | stock flow, sky130hd | CI run |
| ctrl_setup_slack, ctrl_hold_slack | at least 0 | setup 0.426 ns (slow), hold 0.190 ns (fast), 5% derate | stock flow, sky130hd | CI run |
| code_join (own row) | 0 wrong joins | 0 at every corner and sample | model | CI run |
| dnl_tt (own row) | within 0.3 LSB | -0.067 to +0.068 LSB at tt without mismatch | model | CI run |
| ctrl_reset_state, ctrl_reset_fills (own rows) | 0 | 0 and 0 | RTL | CI run |
| phase_error_mismatch_ss (own row) | at most 60 ps in every sample at ss_cold and ss_hot | worst of 16 samples 17.0 ps at ss_cold, 14.4 at ss_hot | extracted line | CI run |
| pump_overlap (own row) | 40 to 120 ps | 77.1 ps at tt, 117.0 at ss_cold, 109.4 at ss_hot, 55.6 at ff_cold, 53.4 at ff_hot | extracted line | CI run |
| pump_charge (own row) | within 10 ps | -1.3 ps at ss_hot, +0.2 at ff_cold; -11.1 at tt, -24.3 at ss_cold, -28.0 at ff_hot (the loop cancels these with +3.0, +6.6 and +13.7 ps of skew, datasheet) | extracted line | CI run |
| pump_charge_sigma (own row) | sigma at most 15 ps | 24.4 ps over 16 samples at tt | extracted line | CI run |
| arming (own row) | 0 pairing errors | 0 at every corner (arming bench) | extracted line | CI run |
| supply_step (stretch) | at most 300 ps | 46.2 ps at tt, 340.4 at ss_cold, 128.9 at ss_hot, 100.4 at ff_cold, 181.2 at ff_hot (tap 8 against its REF edge) | extracted line | CI run |
| jitter (stretch, estimate from .noise) | at most 5 ps | 5.2 to 6.8 ps over the corners | extracted line | CI run |
| loop gain K (aimed at 0.12 to 0.24) | | 0.21 at tt, 0.03 at ss_cold, 0.20 at ss_hot, 0.15 at ff_cold, 0.18 at ff_hot | extracted line | CI run, lock bench |

Rows not met stand in `signoff/pending` with their reasons. Four planted faults are caught: the arming on tap 8 (arming), the open vbp diode in the drawn line (LVS of `signoff/vcdl.toml`), the latch's input inverter swapped in size (dnl_tt) and LOCK one late decision early (ctrl_bench).

## Tools

The project needs `signoff`, the sign-off command installed on this machine. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in `signoff/pending`.

It also uses ngspice 45 with XSPICE d_cosim, Icarus Verilog 13 (the controller under d_cosim, the real-number model and the controller's benches), the stock OpenROAD flow on sky130hd in `$FLOW_HOME` with OpenROAD and Yosys (the controller's flow), Magic and netgen (run by `signoff` for DRC, extraction and LVS), KLayout for the layout picture, Python 3 with numpy, scipy, pytest, matplotlib and gdstk, and the SKY130 PDK under `$PDK_ROOT`.

## Use

Two commands set up a fresh machine and run the work. Each installs the Python packages that it needs and builds the RTL for d_cosim. The main job, the lock bench at typical, printing its figures:

    make lock

The tests (the command that `.ci/run` calls):

    make test

`make layout` draws dll_vcdl into `build/layout/`, `make ctrl_cells` runs the controller's stock flow and writes its routed netlist on the kit's cells into `top/dll_ctrl_cells.spice`, `make signoff` runs the whole sign-off, `make records`, `make crossings` and `make spread` (the locked bench over 64 samples at tt and ss_cold, with the spread's 90% interval) run the recorded benches outside CI (their results are in `doc/notes.md`), `make tables` rebuilds the gm/ID and stage delay tables in `sizing/tables/` from ngspice sweeps, and `make pending` prints what is not met yet.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | the nine leaf blocks, one SPICE subcircuit each |
| top/ | dll_core, dll_top, the controller's d_cosim wrapper, the routed controller on the kit's cells (generated by `flow/netlist.py`) and the estimated wire loads |
| rtl/ | the lock controller in SystemVerilog, and its self-checking bench and reset test in rtl/bench/ |
| model/ | the real-number SystemVerilog model of the loop, the phase latches, the decoder and the code join |
| flow/ | the controller's stock OpenROAD flow: configuration, SDC, the script that runs it and reads its slack and its power estimate at typical, and the script that turns its routed netlist and SPEF into SPICE |
| bench/ | ngspice testbenches |
| measure/ | post scripts that trace the taps and print the figures |
| sizing/ | table generators and their tables |
| layout/ | the gdstk script that draws dll_vcdl, and the script of its picture |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| tests/ | pytest tests, their cases and the planted faults |
| doc/ | datasheet, design review table, design notes, and the script of the datasheet's plots |
