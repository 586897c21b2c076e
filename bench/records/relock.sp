relock: dll_top locked, a 1 us reference gap, then a RESETB pulse while locked

.include $ROOT/top/dll_ctrl_cells.spice
.include $ROOT/top/dll_ctrl.spice
.include $ROOT/top/dll_core.spice
.include $ROOT/top/dll_top.spice

* SUPPLY
vdd VDD 0 {vdd}

* REFERENCE, 125 MHz, 50 Ohm, 100 ps edges
* The bench gates the source off from 1.6 to 2.6 us, in the low phase.
vref ref_raw 0 pulse(0 {vdd} 2n 100p 100p 3.9n 8n)
vgate ref_gate 0 pwl(0 1 1599n 1 1599.1n 0 2599n 0 2599.1n 1)
bref ref_src 0 v = v(ref_raw)*v(ref_gate)
rref ref_src REF 50

* RESETB released at 20 ns, then pulsed low for 40 ns at 4.2 us
vresetb resetb_src 0 pwl(0 0 20n 0 20.1n {vdd} 4200n {vdd} 4200.1n 0 4240n 0 4240.1n {vdd})
rresetb resetb_src RESETB 50

* STOP
vstop STOP 0 0

* DEVICE UNDER TEST
xdut REF RESETB STOP TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 LOCK CODE0 CODE1 CODE2 VDD 0 dll_top

* TAP BUSES, EACH A 5 x 5 um MIM: 53 fF AT tt, 61 AT ss, 45 AT ff
xbus1 TAP1 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xbus2 TAP2 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xbus3 TAP3 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xbus4 TAP4 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xbus5 TAP5 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xbus6 TAP6 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xbus7 TAP7 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xbus8 TAP8 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* OUTPUT LOADS, one kit gate input and its wire
xlock_load LOCK 0 0 VDD VDD lock_in sky130_fd_sc_hd__inv_1
xcode0_load CODE0 0 0 VDD VDD code0_in sky130_fd_sc_hd__inv_1
xcode1_load CODE1 0 0 VDD VDD code1_in sky130_fd_sc_hd__inv_1
xcode2_load CODE2 0 0 VDD VDD code2_in sky130_fd_sc_hd__inv_1

.save v(RESETB) v(LOCK) v(xdut.xcore.vctrl) v(xdut.slip)
* xtrtol 2 and KLU as in the lock bench (design notes)
.options klu
.tran 100p 5800n

.control
set xtrtol=2
run
meas tran lock_first when v(LOCK)=0.9 rise=1
meas tran lock_drop_gap when v(LOCK)=0.9 fall=1
meas tran lock_back_gap when v(LOCK)=0.9 rise=2
meas tran lock_drop_reset when v(LOCK)=0.9 fall=2
meas tran lock_back_reset when v(LOCK)=0.9 rise=3
meas tran slip_first when v(xdut.slip)=0.9 rise=1
meas tran vctrl_gap_start find v(xdut.xcore.vctrl) at=1590n
meas tran vctrl_gap_end find v(xdut.xcore.vctrl) at=2598n
meas tran vctrl_before_reset find v(xdut.xcore.vctrl) at=4190n
meas tran vctrl_end find v(xdut.xcore.vctrl) at=5790n
* Each figure prints on its own line, so that a measure that found no
* crossing (its event did not happen) leaves the others printed.
let lock_first_us = lock_first*1e6
print lock_first_us
let lock_drop_gap_us = lock_drop_gap*1e6
print lock_drop_gap_us
let lock_back_gap_us = lock_back_gap*1e6
print lock_back_gap_us
let lock_drop_reset_us = lock_drop_reset*1e6
print lock_drop_reset_us
let lock_back_reset_us = lock_back_reset*1e6
print lock_back_reset_us
let slip_first_us = slip_first*1e6
print slip_first_us
print vctrl_gap_start vctrl_gap_end vctrl_before_reset vctrl_end
.endc
.end
