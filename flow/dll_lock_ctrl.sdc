# CLOCK
# clk is buffered tap 0 at 125 MHz. Its duty follows REF's, 45 to 55%.
create_clock -name clk_ctrl -period 8.0 [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkinv_4 -pin Y [get_ports clk]

# DUTY
# The waveform is drawn at 50%. A duty of 45 or 55% shortens one half of
# the period by 0.4 ns, so every half-cycle path between the two edges is
# charged 0.4 ns, in setup and in hold.
set_clock_uncertainty -rise_from [get_clocks clk_ctrl] -fall_to [get_clocks clk_ctrl] 0.4
set_clock_uncertainty -fall_from [get_clocks clk_ctrl] -rise_to [get_clocks clk_ctrl] 0.4

# DERATE
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# LATE AND SLIP
# Both are launched by the same ref_buf edge as clk. In the ctrl_inputs runs
# of 2026-12-24 at tt, ss_cold, ss_hot, ff_cold and ff_hot (flow/ctrl_inputs.sp,
# 50% duty, schematic detector and sampler) late crossed mid-rail 0.060 to
# 0.183 ns after clk did at this port, and slip 0.044 to 0.092 ns after it.
# The bounds are rounded outward to 10 ps. Closer to its threshold the sense
# amplifier resolves later, which the falling-edge capture leaves half a
# period for. A slip launched from fb_buf has no relation to clk and is
# taken by the synchroniser.
set_input_delay -clock clk_ctrl -min 0.05 [get_ports late]
set_input_delay -clock clk_ctrl -max 0.19 [get_ports late]
set_input_delay -clock clk_ctrl -min 0.04 [get_ports slip]
set_input_delay -clock clk_ctrl -max 0.10 [get_ports slip]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports late]
set_driving_cell -lib_cell sky130_fd_sc_hd__nand2_1 -pin Y [get_ports slip]

# RESETB
# Asynchronous at the pin and released through the reset synchroniser, so
# it keeps a bound on its route and no hold check.
set_input_delay -clock clk_ctrl 0.0 [get_ports resetb]
set_max_delay 4.0 -ignore_clock_latency -from [get_ports resetb]
set_false_path -hold -from [get_ports resetb]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports resetb]

# OUTPUTS
# The detector's arming flip-flop samples arm_req on ref_buf, which led clk
# at this port by 0.070 to 0.140 ns in the same runs. 0.5 ns is budgeted
# for its setup and the route, and LOCK and vctrl_rst get the same bound.
set_output_delay -clock clk_ctrl -max 0.65 [all_outputs]
set_output_delay -clock clk_ctrl -min 0.0 [all_outputs]
set_load 0.01 [all_outputs]
