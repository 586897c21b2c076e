* Charge pump, source-switched current sources gated from the line's bias mirror
.subckt dll_cp up_b dn vbp vbn vctrl VDD VSS

* CURRENT COPIES
* Long-L copies of the line's bias set alpha = 1/2 over every corner: 3/6
* of the vbn diode and 8/20 of the vbp diode at the diodes' own L. The DN
* copy is 20% short of 1/2, which leaves DN 10% above UP at the typical
* locked vctrl (0.8 V). The excess offsets part of the UP source's larger
* tail charge, so tap 8 locks 34 ps early at tt rather than 45 ps.
xncopy pdiode vbn  VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpcopy ndiode vbp  VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* SHORT-L PUMP MIRRORS
* A source-switched device keeps conducting after its switch opens, until
* its source node has lost the overdrive. That tail charge grows as L^2, so
* the switched sources and their local diodes are at minimum L, where the
* tail is a tenth of the pulse charge.
xpdio  pdiode pdiode VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xndio  ndiode ndiode VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58

* UP SOURCE
xpsw  pu    up_b   VDD VDD sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.2 as=0.2 pd=1.98 ps=1.98
xpsrc vctrl pdiode pu  VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* DN SOURCE
xnsrc vctrl ndiode nd  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnsw  nd    dn     VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
.ends dll_cp
