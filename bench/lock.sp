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
* falls 1.4 ns after REF edge 243 (cycle 240 after reset). The latch clock
* then comes about 0.55 ns after its tap's crossing at tt and about 0.15 ns
* later at ss, where the stop buffer is slower. That keeps it past the
* latch's aperture (0.15 to 0.4 ns) and clear of the next tap edge when the
* odd and even intervals differ by 200 ps.
vstop stop_src 0 pwl(0 0 1947.40n 0 1947.50n {vdd} 1949.50n {vdd} 1949.60n 0 1956.40n 0
+ 1956.50n {vdd} 1958.50n {vdd} 1958.60n 0 1965.40n 0 1965.50n {vdd} 1967.50n {vdd}
+ 1967.60n 0 1974.40n 0 1974.50n {vdd} 1976.50n {vdd} 1976.60n 0 1983.40n 0
+ 1983.50n {vdd} 1985.50n {vdd} 1985.60n 0 1992.40n 0 1992.50n {vdd} 1994.50n {vdd}
+ 1994.60n 0 2001.40n 0 2001.50n {vdd} 2003.50n {vdd} 2003.60n 0 2010.40n 0
+ 2010.50n {vdd} 2012.50n {vdd} 2012.60n 0 2019.40n 0 2019.50n {vdd} 2021.50n {vdd}
+ 2021.60n 0 2028.40n 0 2028.50n {vdd} 2030.50n {vdd} 2030.60n 0 2037.40n 0
+ 2037.50n {vdd} 2039.50n {vdd} 2039.60n 0 2046.40n 0 2046.50n {vdd} 2048.50n {vdd}
+ 2048.60n 0 2055.40n 0 2055.50n {vdd} 2057.50n {vdd} 2057.60n 0 2064.40n 0
+ 2064.50n {vdd} 2066.50n {vdd} 2066.60n 0 2073.40n 0 2073.50n {vdd} 2075.50n {vdd}
+ 2075.60n 0 2082.40n 0 2082.50n {vdd} 2084.50n {vdd} 2084.60n 0)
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
.tran 100p 2160n

.control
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
