lock: dll_top from reset, lock, locked power and 16 mid-bin stop edges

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
* falls 1.4 ns after REF edge 203 (cycle 200 after reset), once the power
* window has closed. The latch clock then comes about 0.55 ns after its tap's
* crossing at tt and about 0.15 ns later at ss, where the stop buffer is
* slower. That keeps it past the latch's aperture (0.15 to 0.4 ns) and clear
* of the next tap edge when the odd and even intervals differ by 200 ps.
vstop stop_src 0 pwl(0 0 1627.40n 0 1627.50n {vdd} 1629.50n {vdd} 1629.60n 0 1636.40n 0
+ 1636.50n {vdd} 1638.50n {vdd} 1638.60n 0 1645.40n 0 1645.50n {vdd} 1647.50n {vdd}
+ 1647.60n 0 1654.40n 0 1654.50n {vdd} 1656.50n {vdd} 1656.60n 0 1663.40n 0
+ 1663.50n {vdd} 1665.50n {vdd} 1665.60n 0 1672.40n 0 1672.50n {vdd} 1674.50n {vdd}
+ 1674.60n 0 1681.40n 0 1681.50n {vdd} 1683.50n {vdd} 1683.60n 0 1690.40n 0
+ 1690.50n {vdd} 1692.50n {vdd} 1692.60n 0 1699.40n 0 1699.50n {vdd} 1701.50n {vdd}
+ 1701.60n 0 1708.40n 0 1708.50n {vdd} 1710.50n {vdd} 1710.60n 0 1717.40n 0
+ 1717.50n {vdd} 1719.50n {vdd} 1719.60n 0 1726.40n 0 1726.50n {vdd} 1728.50n {vdd}
+ 1728.60n 0 1735.40n 0 1735.50n {vdd} 1737.50n {vdd} 1737.60n 0 1744.40n 0
+ 1744.50n {vdd} 1746.50n {vdd} 1746.60n 0 1753.40n 0 1753.50n {vdd} 1755.50n {vdd}
+ 1755.60n 0 1762.40n 0 1762.50n {vdd} 1764.50n {vdd} 1764.60n 0)
rstop stop_src STOP 50

* DEVICE UNDER TEST
xdut REF RESETB STOP TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 LOCK CODE0 CODE1 CODE2 VDD 0 dll_top

* TAP BUSES, 50 fF EACH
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
+ v(xdut.xcore.stopclk) i(vdd)

* TIME STEP
* ngspice drops trtol from 7 to 1 in any deck with an XSPICE instance, and
* only xtrtol sets it. At 2, as in the benches without the controller, the
* static phase error stayed within 0.5 ps of trtol 1 at tt and ss_cold, the
* lock cycle did not move, power moved by 1 uW, K moved from 0.179 to 0.191
* at tt and not at ss_cold, and the run took a quarter less time (design
* notes). KLU gives the same figures as Sparse in less time.
.options klu
.tran 100p 1840n

.control
set xtrtol=2
run
let tap0 = v(xdut.xcore.tap0)
let vctrl = v(xdut.xcore.vctrl)
let stopclk = v(xdut.xcore.stopclk)
let ivdd = i(vdd)
set wr_singlescale
set wr_vecnames
wrdata waves.txt REF RESETB STOP tap0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 LOCK CODE0 CODE1 CODE2 vctrl stopclk ivdd
.endc
.end
