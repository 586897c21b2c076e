supply_step: locked dll_core with a 50 mV supply drop of 1 ns edges

.include $ROOT/top/dll_ctrl_cells.spice
.include $ROOT/top/dll_core.spice

* SUPPLY
* The drop comes at 480 ns (cycle 60), once the loop has locked from the
* precharged filter and held still for ten cycles at every corner.
vdd VDD 0 pwl(0 {vdd} 480n {vdd} 481n {vdd-0.05})

* REFERENCE, 125 MHz, 50 Ohm, 100 ps edges
vref ref_src 0 pulse(0 {vdd} 2n 100p 100p 3.9n 8n)
rref ref_src REF 50

* CONTROL
* vctrl_rst stays low and the filter starts at the typical locked voltage.
* arm_req rises through a kit buffer after the second tap-0 edge, so the
* detector starts disarmed in every sample.
vrst vctrl_rst 0 0
varm arm_src 0 pwl(0 0 14n 0 14.1n {vdd})
xarmbuf arm_src 0 0 VDD VDD arm_req sky130_fd_sc_hd__buf_2
.ic v(xdut.vctrl)=0.75

* DEVICE UNDER TEST
vstop STOP 0 0
xdut REF STOP TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 CODE0 CODE1 CODE2
+ clk_ctrl late slip vctrl_rst arm_req VDD 0 dll_core

* CONTROLLER CLOCK PINS AND ROUTE
xclkload clk_ctrl 0 dll_ctrl_clock_load
xlate_load late 0 0 VDD VDD late_in sky130_fd_sc_hd__inv_1
xslip_load slip 0 0 VDD VDD slip_in sky130_fd_sc_hd__inv_1

* TAP BUSES, EACH A 5 x 5 um MIM: 53 fF AT tt, 61 AT ss, 45 AT ff
xbus1 TAP1 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xbus2 TAP2 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xbus3 TAP3 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xbus4 TAP4 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xbus5 TAP5 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xbus6 TAP6 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xbus7 TAP7 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xbus8 TAP8 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5

.save v(REF) v(xdut.tap0) v(TAP1) v(TAP2) v(TAP3) v(TAP4) v(TAP5) v(TAP6) v(TAP7) v(TAP8) v(xdut.vctrl)
* TIME STEP
* trtol 2 as in the locked bench, whose loop rang at the default of 7
* (design notes). The run ends 15 cycles after the step, well past the
* largest movement of tap 8.
.options trtol=2 klu
.tran 100p 600n

.control
run
let tap0 = v(xdut.tap0)
let vctrl = v(xdut.vctrl)
set wr_singlescale
set wr_vecnames
wrdata waves.txt REF tap0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 vctrl
.endc
.end
