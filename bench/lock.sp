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
* falls 1.6 ns after REF edge 243 (cycle 240 after reset). The latch clock
* then comes about 0.75 ns after its tap's crossing, which centres it in the
* bin once the latch's own aperture of 0.15 to 0.4 ns is taken off.
vstop stop_src 0 pwl(0 0 1947.60n 0 1947.70n {vdd} 1949.70n {vdd} 1949.80n 0 1956.60n 0
+ 1956.70n {vdd} 1958.70n {vdd} 1958.80n 0 1965.60n 0 1965.70n {vdd} 1967.70n {vdd}
+ 1967.80n 0 1974.60n 0 1974.70n {vdd} 1976.70n {vdd} 1976.80n 0 1983.60n 0
+ 1983.70n {vdd} 1985.70n {vdd} 1985.80n 0 1992.60n 0 1992.70n {vdd} 1994.70n {vdd}
+ 1994.80n 0 2001.60n 0 2001.70n {vdd} 2003.70n {vdd} 2003.80n 0 2010.60n 0
+ 2010.70n {vdd} 2012.70n {vdd} 2012.80n 0 2019.60n 0 2019.70n {vdd} 2021.70n {vdd}
+ 2021.80n 0 2028.60n 0 2028.70n {vdd} 2030.70n {vdd} 2030.80n 0 2037.60n 0
+ 2037.70n {vdd} 2039.70n {vdd} 2039.80n 0 2046.60n 0 2046.70n {vdd} 2048.70n {vdd}
+ 2048.80n 0 2055.60n 0 2055.70n {vdd} 2057.70n {vdd} 2057.80n 0 2064.60n 0
+ 2064.70n {vdd} 2066.70n {vdd} 2066.80n 0 2073.60n 0 2073.70n {vdd} 2075.70n {vdd}
+ 2075.80n 0 2082.60n 0 2082.70n {vdd} 2084.70n {vdd} 2084.80n 0)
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
