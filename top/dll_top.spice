* dll_core with the lock controller and its output buffers
.subckt dll_top REF RESETB STOP TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 LOCK CODE0 CODE1 CODE2 VDD VSS
xcore REF STOP TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 CODE0 CODE1 CODE2
+ clk_ctrl late slip vctrl_rst arm_req VDD VSS dll_core
xctrl clk_ctrl RESETB late slip vctrl_rst arm_req LOCK VDD VSS dll_ctrl

* CONTROLLER CLOCK ROOT
* The d_cosim bridge has no gate load, so the controller's clock-root cell
* and its estimated route stand in on clk_ctrl.
xclkroot clk_ctrl VSS VSS VDD VDD clk_root sky130_fd_sc_hd__clkbuf_4
cw_clk_ctrl clk_ctrl VSS 20f
.ends dll_top
