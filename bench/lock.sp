lock: dll_top from reset, lock, locked power and 16 mid-bin stop edges

.include $ROOT/top/dll_ctrl_cells.spice
.include $ROOT/top/dll_ctrl.spice
.include $ROOT/top/dll_core.spice
.include $ROOT/top/dll_top.spice

* SUPPLY
vdd VDD 0 {vdd}

* REFERENCE, 125 MHz, 50 Ohm, 100 ps edges
vref ref_src 0 pulse(0 {vdd} 2n 100p 100p 3.9n 8n)
rref ref_src REF 50

* RESETB released at 20 ns
vresetb resetb_src 0 pwl(0 0 20n 0 20.1n {vdd})
rresetb resetb_src RESETB 50

* STOP
* Sixteen edges 9 ns apart step through the eight bins twice. The first one
* falls 1.4 ns after REF edge 143 (cycle 140 after reset), once the power
* window has closed. The latch clock then comes about 0.55 ns after its tap's
* crossing at tt and about 0.15 ns later at ss, where the stop buffer is
* slower. That keeps it past the latch's aperture (0.15 to 0.4 ns) and clear
* of the next tap edge when the odd and even intervals differ by 200 ps.
vstop stop_src 0 pwl(0 0 1147.40n 0 1147.50n {vdd} 1149.50n {vdd} 1149.60n 0 1156.40n 0
+ 1156.50n {vdd} 1158.50n {vdd} 1158.60n 0 1165.40n 0 1165.50n {vdd} 1167.50n {vdd}
+ 1167.60n 0 1174.40n 0 1174.50n {vdd} 1176.50n {vdd} 1176.60n 0 1183.40n 0
+ 1183.50n {vdd} 1185.50n {vdd} 1185.60n 0 1192.40n 0 1192.50n {vdd} 1194.50n {vdd}
+ 1194.60n 0 1201.40n 0 1201.50n {vdd} 1203.50n {vdd} 1203.60n 0 1210.40n 0
+ 1210.50n {vdd} 1212.50n {vdd} 1212.60n 0 1219.40n 0 1219.50n {vdd} 1221.50n {vdd}
+ 1221.60n 0 1228.40n 0 1228.50n {vdd} 1230.50n {vdd} 1230.60n 0 1237.40n 0
+ 1237.50n {vdd} 1239.50n {vdd} 1239.60n 0 1246.40n 0 1246.50n {vdd} 1248.50n {vdd}
+ 1248.60n 0 1255.40n 0 1255.50n {vdd} 1257.50n {vdd} 1257.60n 0 1264.40n 0
+ 1264.50n {vdd} 1266.50n {vdd} 1266.60n 0 1273.40n 0 1273.50n {vdd} 1275.50n {vdd}
+ 1275.60n 0 1282.40n 0 1282.50n {vdd} 1284.50n {vdd} 1284.60n 0)
rstop stop_src STOP 50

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

.save v(REF) v(RESETB) v(STOP) v(xdut.xcore.tap0) v(TAP1) v(TAP2) v(TAP3) v(TAP4) v(TAP5)
+ v(TAP6) v(TAP7) v(TAP8) v(LOCK) v(CODE0) v(CODE1) v(CODE2) v(xdut.xcore.vctrl)
+ v(xdut.xcore.stopclk) v(xdut.clk_ctrl) v(xdut.late) v(xdut.slip) i(vdd)

* TIME STEP
* ngspice drops trtol from 7 to 1 in any deck with an XSPICE instance, and
* only xtrtol sets it. At 2, as in the benches without the controller, the
* static phase error stayed within 0.5 ps of trtol 1 at tt and ss_cold, the
* lock cycle did not move, power moved by 1 uW, K moved from 0.179 to 0.191
* at tt and not at ss_cold, and the run took a quarter less time (design
* notes). KLU gives the same figures as Sparse in less time.
* RUN LENGTH
* The loop holds within a few ps of its static error from about cycle 72 at
* every corner (design notes, lock bench). The phase error and codes are
* judged over cycles 100 to 164, power over 104 to 136 before any stop, and
* LOCK, which rises near cycle 95, must be high by cycle 150: earlier than
* the 200 cycles of the lock_time row.
.options klu
.tran 100p 1360n

.control
set xtrtol=2
run
let tap0 = v(xdut.xcore.tap0)
let vctrl = v(xdut.xcore.vctrl)
let stopclk = v(xdut.xcore.stopclk)
let ivdd = i(vdd)
let clk_ctrl = v(xdut.clk_ctrl)
let late = v(xdut.late)
let slip = v(xdut.slip)
set wr_singlescale
set wr_vecnames
wrdata waves.txt REF RESETB STOP tap0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 LOCK CODE0 CODE1 CODE2 vctrl stopclk ivdd clk_ctrl late slip
.endc
.end
