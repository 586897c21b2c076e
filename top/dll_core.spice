* Loop, phase latches, decoder and tap-0 dummies
.subckt dll_core REF STOP TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 CODE0 CODE1 CODE2
+ clk_ctrl late slip vctrl_rst arm_req VDD VSS

* LOOP
xrefbuf REF clkin VDD VSS dll_refbuf
xline   clkin vctrl tap0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 vbp vbn VDD VSS dll_vcdl
xpfd    tap0 TAP8 arm_req up_b dn slip ref_buf fb_buf clk_ctrl VDD VSS dll_pfd
xcp     up_b dn vbp vbn vctrl VDD VSS dll_cp
xfilter vctrl vctrl_rst VDD VSS dll_filter

* LOCK SAMPLER
* The sampler loads fb_buf with its data buffer and ref_buf with its clock
* devices. The gate-only dummies repeat each load on the other net.
xsampler fb_buf ref_buf late VDD VSS dll_sampler
xdumd_p VDD ref_buf VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.32 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdumd_n VSS ref_buf VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.32 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdumc_n VSS fb_buf  VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdumc_p VDD fb_buf  VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* PHASE LATCHES
xstopbuf STOP stopclk VDD VSS dll_stopbuf
xlatch1 TAP1 stopclk q1 qb1 VDD VSS dll_latch
xlatch2 TAP2 stopclk q2 qb2 VDD VSS dll_latch
xlatch3 TAP3 stopclk q3 qb3 VDD VSS dll_latch
xlatch4 TAP4 stopclk q4 qb4 VDD VSS dll_latch
xlatch5 TAP5 stopclk q5 qb5 VDD VSS dll_latch
xlatch6 TAP6 stopclk q6 qb6 VDD VSS dll_latch
xlatch7 TAP7 stopclk q7 qb7 VDD VSS dll_latch
xlatch8 TAP8 stopclk q8 qb8 VDD VSS dll_latch

* DECODER
* Odd taps are inverted, so their latches' qb is used.
xdecoder qb1 q2 qb3 q4 qb5 q6 qb7 q8 CODE0 CODE1 CODE2 VDD VSS dll_decoder

* TAP-0 DUMMIES
* Tap 0 sees the latch input and the bus that taps 1 to 8 see outside, drawn
* here as a 5 x 5 um MIM (53 fF at tt); the outside bus must follow the MIM
* corner too, or tap 0 is loaded unlike the other taps at ss and ff.
* The dummy latch's clock is tied low, so it never toggles.
xlatch0 tap0 VSS q0 qb0 VDD VSS dll_latch
xcbus0  tap0 VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* WIRE LOADS
.include dll_wires.spice
.ends dll_core
