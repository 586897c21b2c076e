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

All figures are from the schematic (no block is drawn yet). They come from the CI run of commit cd88acb on a clean clone, on 2026-12-23 ("CI run" below).

| Row | Limit | Figure | Run |
|---|---|---|---|
| function_tt | 0 errors | 0 (16 codes, LOCK, tap-0 phase) at tt | CI run |
| function | 0 errors at every corner | 0 at tt and ss_hot; 126 at ss_cold, 186 and 188 at ff (LOCK errors); codes right everywhere | CI run |
| phase_error | at most 40 ps | -28.1 ps at tt, -18.7 at ss_hot, -40.5 at ss_cold, -46.5 and -51.5 at ff | CI run |
| lock_time | at most 200 cycles | 44 at tt, 62 at ss_hot, none at ss_cold and ff | CI run |
| vctrl_low, vctrl_high | 0.35 V to VDD - 0.35 V | 0.72 to 1.03 V over the corners | CI run |
| power | at most 0.9 mW | 0.858 mW at tt | CI run |
| startup | at most 200 cycles | 45 at tt, 62 at ss_hot, none at ss_cold and ff | CI run |
| phase_error_mismatch | at most 60 ps | 100.2 ps worst of 16 samples at tt, 122.2 at ss_hot | CI run |
| tap_interval | 0.75 to 1.25 ns | 0.897 to 1.086 ns over 16 samples at ss_cold and ss_hot | CI run |
| tap_lock | at most 60 cycles | 13 of 32 samples never lock within 40 ps | CI run |
| supply_step (stretch) | at most 300 ps | 44 ps at tt, 347 ps at ss_cold, tap 8 against REF (the line alone gave 298 ps) | supply_step runs of 2026-12-23 |
| jitter (stretch, estimate from .noise) | at most 5 ps | 4.9 to 6.7 ps over the corners | CI run |
| loop gain K (budget 0.12 to 0.24) | | 0.19 at tt, 0.09 at ss_cold, 0.11 at ss_hot, 0.36 to 0.40 at ff | CI run, lock bench |

Rows not met stand in `signoff/pending` with their reasons. The linearity, model and controller rows have no bench yet.

## Tools

The project needs `signoff`, the sign-off command installed on this machine. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in `signoff/pending`.

It also uses ngspice 45 with XSPICE d_cosim, Icarus Verilog 13, Magic and netgen (run by `signoff` for DRC, extraction and LVS), KLayout for the layout picture, Python 3 with numpy, scipy, pytest, matplotlib and gdstk, and the SKY130 PDK under `$PDK_ROOT`.

## Use

Two commands set up a fresh machine and run the work. Each installs the Python packages that it needs and builds the RTL for d_cosim. The main job, the lock bench at typical, printing its figures:

    make lock

The tests (the command that `.ci/run` calls):

    make test

`make layout` draws dll_vcdl into `build/layout/`, `make signoff` runs the whole sign-off, `make records` and `make crossings` run the recorded benches outside CI (their results are in `doc/notes.md`), `make tables` rebuilds the gm/ID and stage delay tables in `sizing/tables/` from ngspice sweeps, and `make pending` prints what is not met yet.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | the nine leaf blocks, one SPICE subcircuit each |
| top/ | dll_core, dll_top, the controller's d_cosim wrapper and the estimated wire loads |
| rtl/ | the lock controller in SystemVerilog |
| bench/ | ngspice testbenches |
| measure/ | post scripts that trace the taps and print the figures |
| sizing/ | table generators and their tables |
| layout/ | the gdstk script that draws dll_vcdl, and the script of its picture |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| tests/ | pytest tests, their cases and the planted faults |
| doc/ | design review table and design notes |
