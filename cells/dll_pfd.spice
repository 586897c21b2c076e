* Phase-frequency detector: input buffers, two reset flip-flops, arming and slip flip-flops
.subckt dll_pfd tap0 tap8 arm_req up_b dn slip ref_buf fb_buf clk_ctrl VDD VSS

* STATIC FLIP-FLOP WITH ASYNCHRONOUS CLEAR
* Master loads d while clk is low. clrb low pulls the slave node high and
* forces the master's output high, so the flip-flop stores 0, and the master
* keeps 0 until clk falls. A clear released just after a clock edge therefore
* waits for the following edge. q falls only once the slave node has flipped,
* so the detector's self-timed reset always lasts until both are cleared.
.subckt dll_pfd_dff d clk clrb q qb VDD VSS
xpc  clkb clk  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnc  clkb clk  VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xpt1 m    clk  d   VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnt1 m    clkb d   VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
* mb = nand(m, clrb), strong enough to charge the slave node through the
* transmission gate without flipping the master's own feedback
xpa1 mb   m    VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpa2 mb   clrb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xna1 mb   m    na  VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xna2 na   clrb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpf1 mf   mb   VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnf1 mf   mb   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpt2 m    clkb mf  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnt2 m    clk  mf  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpt3 s    clkb mb  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnt3 s    clk  mb  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
* slave clear, stronger than the slave's feedback
xpcl s    clrb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpq  q    s    VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnq  q    s    VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xpf2 sf   q    VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnf2 sf   q    VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpt4 s    clk  sf  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnt4 s    clkb sf  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpqb qb   q    VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnqb qb   q    VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
.ends dll_pfd_dff

.subckt dll_pfd_inv a y VDD VSS
xp y a VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn y a VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
.ends dll_pfd_inv

.subckt dll_pfd_nand2 a b y VDD VSS
xpa y  a VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb y  b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xna y  a n   VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb n  b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends dll_pfd_nand2

* INPUT BUFFER
* Devices of W.L >= 1 um^2 keep the random skew between the two paths near
* 3 ps. Taps 1 to 7 carry an equal dummy of the first inverter in dll_vcdl.
.subckt dll_pfd_inbuf a y VDD VSS
xp1 n1 a  VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn1 n1 a  VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 y  n1 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn2 y  n1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends dll_pfd_inbuf

* CONTROLLER CLOCK BUFFER
* clk_ctrl gets its own buffer so that the controller's clock root does not
* load ref_buf. fb_buf carries an identical dummy.
.subckt dll_pfd_clkbuf a y VDD VSS
xp1 n1 a  VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1 n1 a  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 y  n1 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xn2 y  n1 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends dll_pfd_clkbuf

xbref tap0 ref_buf VDD VSS dll_pfd_inbuf
xbfb  tap8 fb_buf  VDD VSS dll_pfd_inbuf
xbclk ref_buf clk_ctrl VDD VSS dll_pfd_clkbuf
xbdum fb_buf  clk_dummy VDD VSS dll_pfd_clkbuf

* ARMING
* arm_req low clears the arming flip-flop at once, so the detector always
* starts disarmed. It arms just after a tap-0 edge.
xfarm arm_req ref_buf arm_req armed armed_b VDD VSS dll_pfd_dff
* the arming flip-flop's clock load, repeated on fb_buf
xfdum VSS fb_buf VSS dum_q dum_qb VDD VSS dll_pfd_dff

* DETECTOR FLIP-FLOPS
xfup VDD ref_buf det_clrb up up_n VDD VSS dll_pfd_dff
xfdn VDD fb_buf  det_clrb dnq dn_n VDD VSS dll_pfd_dff

* RESET PATH
* det_clrb = not((up and dn) or not armed) in one gate, to keep the overlap
* near 100 ps at tt and over 80 ps at ff, where a dead zone would start.
xpr1 pr1      up      VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpr2 pr1      dnq     VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpr3 det_clrb armed_b pr1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnr1 det_clrb up      nr1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnr2 nr1      dnq     VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnr3 det_clrb armed_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PUMP DRIVERS
* up_b is one inverter after up. dn passes an always-on transmission gate
* in place of that inverter, so the two pulses see equal delays.
xiup  up    up_b  VDD VSS dll_pfd_inv
xpdn  dn    VSS   dnq  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xndn  dn    VDD   dnq  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* SLIP
* A second tap-8 edge while DN is set, or a second tap-0 edge while UP is set.
* Cleared at once while arm_req is low, so a restart never sees an old slip.
xfsfb dnq fb_buf  arm_req slip_fb slip_fb_b VDD VSS dll_pfd_dff
xfsrf up  ref_buf arm_req slip_rf slip_rf_b VDD VSS dll_pfd_dff
xnslip slip_fb_b slip_rf_b slip VDD VSS dll_pfd_nand2
.ends dll_pfd
