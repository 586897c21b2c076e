* Sampling flip-flop: data-path buffer, StrongARM sense amplifier and SR latch
.subckt dll_sampler d clk late VDD VSS

* DATA-PATH BUFFER
* The buffer's delay places the threshold early of alignment, so a locked
* loop reads late. The sense amplifier decides about 40 ps after its clock
* edge, so two delay inverters at L = 0.32 um come first, for a threshold of
* about 70 ps at ff to 140 ps at ss. Two more inversions give the true input
* and one the complement.
xpd1 dd1 d   VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.32 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd1 dd1 d   VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.32 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd2 dd2 dd1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.32 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd2 dd2 dd1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.32 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb1 db  dd2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb1 db  dd2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb2 dt  db  VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb2 dt  db  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SENSE AMPLIFIER
* Evaluates on the rising clock. Input pair W.L = 1 um^2 for an offset of
* a few mV, which is far below the 1 V/ns tap slope's worth.
xnt  tail clk  VSS  VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xni1 x1   dt   tail VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xni2 x2   db   tail VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnx1 outm outp x1   VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnx2 outp outm x2   VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpx1 outm outp VDD  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpx2 outp outm VDD  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PRECHARGE
xpr1 outm clk  VDD  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpr2 outp clk  VDD  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpr3 x1   clk  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xpr4 x2   clk  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* SR LATCH
* outm falls when d was high at the clock edge, which sets sample.
xps1 sample outm VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xps2 sample sampb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xns1 sample outm ns1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xns2 ns1  sampb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpr5 sampb outp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpr6 sampb sample VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnr1 sampb outp nr1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnr2 nr1  sample VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT
xpo late sample VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xno late sample VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends dll_sampler
