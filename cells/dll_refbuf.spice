* Reference buffer, three inversions so that with S0 tap 0 is in phase with REF
.subckt dll_refbuf in out VDD VSS

* INPUT INVERTER
* Small gate load on the 50 Ohm source. The pfet is 3x the nfet to put the
* trip point near mid-rail against the weak kit pfet.
xp1 n1  in  VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn1 n1  in  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SECOND INVERTER
xp2 n2  n1  VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xn2 n2  n1  VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* DRIVER INTO S0
* S0's switches are about 15 fF. Edges of 60 to 100 ps, so S0 sees the same
* steep input at every corner and shapes it like a tap.
xp3 out n2  VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xn3 out n2  VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends dll_refbuf
