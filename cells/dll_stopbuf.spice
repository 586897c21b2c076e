* Stop buffer, two inverters from the comparator edge to eight latch clocks
.subckt dll_stopbuf in out VDD VSS

* INPUT INVERTER
xp1 n1  in  VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn1 n1  in  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CLOCK DRIVER
* Eight latch clock pins (about 3 fF each) and the clock wire, 100 ps edges at ss.
xp2 out n1  VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xn2 out n1  VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends dll_stopbuf
