* Phase latch, static master-slave flip-flop sampling one tap on the stop edge
.subckt dll_latch d clk q qb VDD VSS

* INPUT INVERTER
* The tap sees this gate only, so its load does not depend on the latch state.
* The trip sits near mid-rail, because a tap takes about 2 ns from rail to
* rail. That slow edge makes the inverter conduct through for about a
* nanosecond each way, so it is kept narrow: at 4/0.15 over 1/0.15 the nine
* latches drew 98 uW at tt. The nfet at 0.5/0.15 gave the trip a sigma of
* 21 mV and set the sampling offsets of the rising fronts; at 1/0.2 it is
* 7 mV, with the pfet widened to hold the trip near the old one (DC runs of
* 60 copies: 0.907, 0.766, 0.839 and 1.060 V at tt, ss_cold, ss_hot and
* ff_hot against 0.918, 0.787, 0.863 and 1.059 V).
xpi di  d   VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xni di  d   VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* LOCAL CLOCK INVERTER
xpc clkb clk VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98
xnc clkb clk VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78

* MASTER, TRANSPARENT WHILE CLK IS LOW
xpm1 m   clk  di  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnm1 m   clkb di  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
* twice the slave's input, so charge sharing at the clock edge cannot flip the master
xpm2 mb  m    VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnm2 mb  m    VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* weak feedback inverter, closed through its own gate while CLK is high
xpm3 mf  mb   VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnm3 mf  mb   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpm4 m   clkb mf  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnm4 m   clk  mf  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* SLAVE, TRANSPARENT WHILE CLK IS HIGH
xps1 s   clkb mb  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xns1 s   clk  mb  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xps2 qb   s    VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xns2 qb   s    VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xps3 sf  qb    VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xns3 sf  qb    VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xps4 s   clk  sf  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xns4 s   clkb sf  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* OUTPUTS
* Four inversions from d to q, so q follows d.
xpq2 q  qb    VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnq2 q  qb    VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
.ends dll_latch
