startup: dll_top from a 1 us supply ramp, RESETB released 100 ns after it

.include $ROOT/top/dll_ctrl_cells.spice
.include $ROOT/top/dll_ctrl.spice
.include $ROOT/top/dll_core.spice
.include $ROOT/top/dll_top.spice

* SUPPLY
vdd VDD 0 pwl(0 0 1u {vdd})

* REFERENCE, 125 MHz, 50 Ohm, 100 ps edges
vref ref_src 0 pulse(0 {vdd} 2n 100p 100p 3.9n 8n)
rref ref_src REF 50

* RESETB released 100 ns after the ramp
vresetb resetb_src 0 pwl(0 0 1.1u 0 1.1001u {vdd})
rresetb resetb_src RESETB 50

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

.save v(RESETB) v(xdut.xcore.tap0) v(TAP1) v(TAP2) v(TAP3) v(TAP4) v(TAP5)
+ v(TAP6) v(TAP7) v(TAP8) v(LOCK) v(xdut.xcore.vctrl)

* TIME STEP
* xtrtol 2 and KLU as in the lock bench (design notes).
* 110 cycles after RESETB: a lock by about cycle 90 and its 20 cycles fit.
* That is less than the row's 200 cycles, so a later lock reads as no
* value and fails here.
.options klu
.tran 100p 1990n

.control
set xtrtol=2
run
let tap0 = v(xdut.xcore.tap0)
let vctrl = v(xdut.xcore.vctrl)
set wr_singlescale
set wr_vecnames
wrdata waves.txt RESETB tap0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 LOCK vctrl
.endc
.end
