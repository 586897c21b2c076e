* What each tap drives outside dll_vcdl in dll_core: one phase latch with
* its clock tied low, the tap bus (cap_mim_m3_1, 5 x 5 um: 53 fF at tt, 61 at ss, 45 at ff) and the
* estimated 6 fF route to them. Included by the pump and line benches.
.subckt tap_load tap VDD VSS
xlatch tap VSS q qb VDD VSS dll_latch
xbus   tap VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
cwire  tap VSS 6f
.ends tap_load
