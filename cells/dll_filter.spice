* Loop filter on cap_mim_m3_1 with the PMOS reset switch to VDD
.subckt dll_filter vctrl vctrl_rst VDD VSS

* FILTER CAPACITOR
* 2 x (15 um)^2 at 2 fF/um^2, about 0.9 pF. With R of 10 kOhm and alpha of 1/2
* this puts K near 0.15 at tt. At 2 pF the lock transient gave K = 0.07.
xc1 vctrl VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xc2 vctrl VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* RESET SWITCH
* vctrl_rst high pulls vctrl to VDD for minimum delay. L = 0.5 keeps its
* leakage far below the pump current at ff_hot.
xpinv rstb vctrl_rst VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xninv rstb vctrl_rst VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpsw  vctrl rstb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends dll_filter
