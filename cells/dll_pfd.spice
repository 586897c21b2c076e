* Phase-frequency detector: input buffers, two reset flip-flops, arming and slip flip-flops
.subckt dll_pfd tap0 tap8 arm_req up_b dn slip ref_buf fb_buf clk_ctrl VDD VSS

* STATIC FLIP-FLOP WITH ASYNCHRONOUS CLEAR
* Master loads d while clk is low. clrb low pulls the slave node s high and
* forces the master's output high, so the flip-flop stores 0, and the master
* keeps 0 until clk falls. A clear released just after a clock edge therefore
* waits for the following edge.
.subckt dll_pfd_dff d clk clrb q qb s VDD VSS
xpc  clkb clk  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnc  clkb clk  VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xpt1 m    clk  d   VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnt1 m    clkb d   VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
* mb = nand(m, clrb), strong enough to pull the slave node low through the
* transmission gate without flipping the master's own feedback
xpa1 mb   m    VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpa2 mb   clrb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xna1 mb   m    na  VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xna2 na   clrb VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* long nfet puts the feedback trip high, above the charge-sharing bump on mb
xpf1 mf   mb   VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnf1 mf   mb   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpt2 m    clkb mf  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnt2 m    clk  mf  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpt3 s    clkb mb  VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xnt3 s    clk  mb  VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
* slave clear, stronger than the slave's feedback
xpcl s    clrb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpq  q    s    VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
xnq  q    s    VSS VSS sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.01 as=1.01 pd=7.58 ps=7.58
xpf2 sf   q    VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnf2 sf   q    VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpt4 s    clk  sf  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnt4 s    clkb sf  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpqb qb   q    VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnqb qb   q    VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends dll_pfd_dff

.subckt dll_pfd_nand2 a b y VDD VSS
xpa y  a VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb y  b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xna y  a n   VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb n  b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends dll_pfd_nand2

* INPUT BUFFER
* The short pfet puts the first trip near mid-rail at every corner, so the
* controller's clock toggles even where tap 0 on the floor swings only part
* of the rail. Taps 1 to 7 carry an exact copy of the first inverter in
* dll_vcdl. Twice this area halved the static error's spread but raised the
* locked vctrl by 90 mV and the power at tt past 1.1 mW (design notes).
.subckt dll_pfd_inbuf a y VDD VSS
xp1 n1 a  VDD VDD sky130_fd_pr__pfet_01v8 w=6.7 l=0.15 ad=1.94 as=1.94 pd=13.98 ps=13.98
xn1 n1 a  VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp2 y  n1 VDD VDD sky130_fd_pr__pfet_01v8 w=6.7 l=0.15 ad=1.94 as=1.94 pd=13.98 ps=13.98
xn2 y  n1 VSS VSS sky130_fd_pr__nfet_01v8 w=3.4 l=0.3 ad=0.99 as=0.99 pd=7.38 ps=7.38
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
xfarm arm_req ref_buf arm_req armed armed_b arm_s VDD VSS dll_pfd_dff
* the arming flip-flop's clock load, repeated on fb_buf
xfdum VSS fb_buf VSS dum_q dum_qb dum_s VDD VSS dll_pfd_dff

* DETECTOR FLIP-FLOPS
xfup VDD ref_buf det_clrb up  up_n up_s VDD VSS dll_pfd_dff
xfdn VDD fb_buf  det_clrb dnq dn_n dn_s VDD VSS dll_pfd_dff

* RESET PATH
* rst_b is a static C-element (inverting majority of up, dn and its own
* inverse rst). It falls when up and dn are both set, or while disarmed,
* and rises only once both have cleared, and det_clrb follows it to clear
* the flip-flops.
xnr1 rst_b up nr1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnr2 nr1 dnq VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnr3 rst_b rst nr3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.14 as=0.14 pd=1.58 ps=1.58
xnr4 nr3 up VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.14 as=0.14 pd=1.58 ps=1.58
xnr5 nr3 dnq VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.14 as=0.14 pd=1.58 ps=1.58
xnr6 rst_b armed_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpr0 pr0 armed_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpr1 pr1 up pr0 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpr2 rst_b dnq pr1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpr3 pr3 rst pr0 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.14 as=0.14 pd=1.58 ps=1.58
xpr4 rst_b up pr3 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.14 as=0.14 pd=1.58 ps=1.58
xpr5 rst_b dnq pr3 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.14 as=0.14 pd=1.58 ps=1.58
xpi1 rst rst_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xni1 rst rst_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.14 as=0.14 pd=1.58 ps=1.58
xpc2 det_clrb rst VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnc2 det_clrb rst VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PULSE GATE
* both_b = nand(up_d, dn_d) ends both pulses, so its delay sets the reset
* overlap. UP takes it through an always-on transmission gate and DN
* inverted, so both see it at the same time.
xpg1 both_b up_d VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpg2 both_b dn_d VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xng1 both_b up_d ng1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xng2 ng1 dn_d VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpgi both both_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xngi both both_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpgt en VSS both_b VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xngt en VDD both_b VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PUMP DRIVERS
* up_b = nand(up, en) and dn = nor(dnq_b, both) drive the pump directly, so
* each pulse is shaped in its last gate. Each gate input of UP comes through
* an always-on transmission gate and the matching input of DN through an
* inverter, so the two gates see their inputs at equal times.
xpts up_d VSS up VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnts up_d VDD up VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpua up_b up_d VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpub up_b en VDD VDD sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.17 as=2.17 pd=15.58 ps=15.58
xnua up_b up_d un1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnub un1 en VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpdi dnq_b dnq VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xndi dnq_b dnq VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpda dp1 dnq_b VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpdb dn both dp1 VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnda dn dnq_b VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.43 as=0.43 pd=3.58 ps=3.58
xndb dn both VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.72 as=0.72 pd=5.58 ps=5.58
* the same loads on the other flip-flop's outputs
xpux VDD up VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnux VSS up VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdx dn_d VSS dnq VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xndx dn_d VDD dnq VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdy VDD dn_d VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xndy VSS dn_d VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* SLIP
* A second tap-8 edge while DN is set, or a second tap-0 edge while UP is set.
* Cleared at once while arm_req is low, so a restart never sees an old slip.
xfsfb dnq fb_buf  arm_req slip_fb slip_fb_b slip_fb_s VDD VSS dll_pfd_dff
xfsrf up  ref_buf arm_req slip_rf slip_rf_b slip_rf_s VDD VSS dll_pfd_dff
xnslip slip_fb_b slip_rf_b slip VDD VSS dll_pfd_nand2
.ends dll_pfd
