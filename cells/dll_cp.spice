* Charge pump, source-switched current sources gated from the line's bias mirror
.subckt dll_cp up_b dn vbp vbn vctrl VDD VSS
* vbp is not used: UP and DN both come from one copy of vbn, so their ratio
* does not follow the two mirrors' corners. The port stays for the core.

* CURRENT COPY
* 2.1/3 of the line's vbn diode at its own L: about 9 uA at tt, which sets
* the loop gain K with the filter capacitor.
xncopy pdiode vbn  VSS VSS sky130_fd_pr__nfet_01v8 w=2.1 l=1 ad=0.61 as=0.61 pd=4.78 ps=4.78

* UP SOURCE
* The diode sits under an always-on copy of the UP switch, so diode and
* source see the same drop above them. Twice these areas left the static
* error's spread unchanged (locked bench, 16 samples at tt), but that bench
* then ran at trtol 7, which made the loop ring, and it was not rerun at
* trtol 2. L = 0.5 um keeps the tail charge small against the pulse. The MIM pair holds pdiode against the kick of each switch edge.
xpdsw  pds    VSS    VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpdio  pdiode pdiode pds VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpd1  pdiode VDD sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcpd2  pdiode VDD sky130_fd_pr__cap_mim_m3_1 w=11 l=11
* a wide switch turns the source on in tens of ps
xpsw   pu     up_b   VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpsrc  vctrl  pdiode pu  VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* the clamp empties pu to VSS as the switch opens, so the source stops at
* once instead of draining its source node into vctrl
xpcl   pu     up_b   VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* DN REFERENCE
* A replica of the UP source, switch included, feeds the DN diode, so DN
* copies UP itself: the two differ by less than 5% at every corner's locked
* vctrl (pump bench, mismatch_pct).
xpysw  pys    VSS    VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpy    ndiode pdiode pys VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* DN SOURCE
* The same plan in n: diode under an always-on copy of the DN switch, W.L of
* 1 um^2 at L = 0.5 um, a MIM on the diode, a clamp that lifts nd to VDD.
xndio  ndiode ndiode nds VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xndsw  nds    VDD    VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.43 as=0.43 pd=3.58 ps=3.58
xcnd1  ndiode VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xnsrc  vctrl  ndiode nd  VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnsw   nd     dn     VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.43 as=0.43 pd=3.58 ps=3.58
xncl   nd     dn     VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends dll_cp
