sampler: threshold of dll_sampler, data edges placed ahead of the clock edge

* SUPPLY
vdd VDD 0 {vdd}

* EDGES
* Every instance gets the clock at 10 ns and its data edge the given time
* earlier, both with 60 ps edges as from the detector's input buffers. The
* threshold lies between the earliest data edge still read late and the
* next earlier one. Each late_v figure is the late output in volts.
vclk175 clk175 0 pwl(0 0 10n 0 10.06n {vdd} 14n {vdd} 14.06n 0)
vd175 d175 0 pwl(0 0 9.825n 0 9.885n {vdd})
xs175 d175 clk175 late175 VDD 0 dll_sampler
xl175 late175 0 0 VDD VDD load175 sky130_fd_sc_hd__inv_1
vclk160 clk160 0 pwl(0 0 10n 0 10.06n {vdd} 14n {vdd} 14.06n 0)
vd160 d160 0 pwl(0 0 9.840n 0 9.900n {vdd})
xs160 d160 clk160 late160 VDD 0 dll_sampler
xl160 late160 0 0 VDD VDD load160 sky130_fd_sc_hd__inv_1
vclk150 clk150 0 pwl(0 0 10n 0 10.06n {vdd} 14n {vdd} 14.06n 0)
vd150 d150 0 pwl(0 0 9.850n 0 9.910n {vdd})
xs150 d150 clk150 late150 VDD 0 dll_sampler
xl150 late150 0 0 VDD VDD load150 sky130_fd_sc_hd__inv_1
vclk140 clk140 0 pwl(0 0 10n 0 10.06n {vdd} 14n {vdd} 14.06n 0)
vd140 d140 0 pwl(0 0 9.860n 0 9.920n {vdd})
xs140 d140 clk140 late140 VDD 0 dll_sampler
xl140 late140 0 0 VDD VDD load140 sky130_fd_sc_hd__inv_1
vclk125 clk125 0 pwl(0 0 10n 0 10.06n {vdd} 14n {vdd} 14.06n 0)
vd125 d125 0 pwl(0 0 9.875n 0 9.935n {vdd})
xs125 d125 clk125 late125 VDD 0 dll_sampler
xl125 late125 0 0 VDD VDD load125 sky130_fd_sc_hd__inv_1
vclk110 clk110 0 pwl(0 0 10n 0 10.06n {vdd} 14n {vdd} 14.06n 0)
vd110 d110 0 pwl(0 0 9.890n 0 9.950n {vdd})
xs110 d110 clk110 late110 VDD 0 dll_sampler
xl110 late110 0 0 VDD VDD load110 sky130_fd_sc_hd__inv_1
vclk100 clk100 0 pwl(0 0 10n 0 10.06n {vdd} 14n {vdd} 14.06n 0)
vd100 d100 0 pwl(0 0 9.900n 0 9.960n {vdd})
xs100 d100 clk100 late100 VDD 0 dll_sampler
xl100 late100 0 0 VDD VDD load100 sky130_fd_sc_hd__inv_1
vclk90 clk90 0 pwl(0 0 10n 0 10.06n {vdd} 14n {vdd} 14.06n 0)
vd90 d90 0 pwl(0 0 9.910n 0 9.970n {vdd})
xs90 d90 clk90 late90 VDD 0 dll_sampler
xl90 late90 0 0 VDD VDD load90 sky130_fd_sc_hd__inv_1
vclk75 clk75 0 pwl(0 0 10n 0 10.06n {vdd} 14n {vdd} 14.06n 0)
vd75 d75 0 pwl(0 0 9.925n 0 9.985n {vdd})
xs75 d75 clk75 late75 VDD 0 dll_sampler
xl75 late75 0 0 VDD VDD load75 sky130_fd_sc_hd__inv_1
vclk60 clk60 0 pwl(0 0 10n 0 10.06n {vdd} 14n {vdd} 14.06n 0)
vd60 d60 0 pwl(0 0 9.940n 0 10.000n {vdd})
xs60 d60 clk60 late60 VDD 0 dll_sampler
xl60 late60 0 0 VDD VDD load60 sky130_fd_sc_hd__inv_1
vclk50 clk50 0 pwl(0 0 10n 0 10.06n {vdd} 14n {vdd} 14.06n 0)
vd50 d50 0 pwl(0 0 9.950n 0 10.010n {vdd})
xs50 d50 clk50 late50 VDD 0 dll_sampler
xl50 late50 0 0 VDD VDD load50 sky130_fd_sc_hd__inv_1

.tran 5p 13n

.control
run
meas tran late_v_early_175ps find v(late175) at=12.5n
meas tran late_v_early_160ps find v(late160) at=12.5n
meas tran late_v_early_150ps find v(late150) at=12.5n
meas tran late_v_early_140ps find v(late140) at=12.5n
meas tran late_v_early_125ps find v(late125) at=12.5n
meas tran late_v_early_110ps find v(late110) at=12.5n
meas tran late_v_early_100ps find v(late100) at=12.5n
meas tran late_v_early_90ps find v(late90) at=12.5n
meas tran late_v_early_75ps find v(late75) at=12.5n
meas tran late_v_early_60ps find v(late60) at=12.5n
meas tran late_v_early_50ps find v(late50) at=12.5n
.endc
.end
