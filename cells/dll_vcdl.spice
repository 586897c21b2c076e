* Voltage-controlled delay line: bias mirror, floor current, S0 to S9 and tap dummies
.subckt dll_vcdl clkin vctrl tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 vbp vbn VDD VSS

* CURRENT-STARVED STAGE
* The stage delay tables give 1 ns at a starver current of 68 uA at tt and
* 67 to 80 uA over the corners, with 75 fF on the tap. At 1.1 uA/um the
* gm/ID tables give the PMOS starver 12.9 (tt) and 14.1 (ss_cold) at
* L = 0.5 um, above the budget's 10, and the NMOS starver 10.4 and 12.3.
.subckt dll_vcdl_stage in out vbp vbn VDD VSS
* PMOS starver, 6 fingers of 10/0.5 (W.L = 30 um^2). Drains inside, and the end
* sources shared with rail-tied dummies, as drawn.
xsp1 sp vbp VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29
xsp2 sp vbp VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29
xsp3 sp vbp VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29
xsp4 sp vbp VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29
xsp5 sp vbp VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29
xsp6 sp vbp VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29
* PMOS switch, 2 fingers of 4 um around one shared source on sp
xmp1 out in sp VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=0.58 pd=8.58 ps=4.29
xmp2 out in sp VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=0.58 pd=8.58 ps=4.29
* NMOS switch
xmn  out in sn VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* NMOS starver, 6 fingers of 3/1 (W.L = 18 um^2), the vbn diode's finger
xsn1 sn vbn VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.435 as=0.435 pd=3.29 ps=3.29
xsn2 sn vbn VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.435 as=0.435 pd=3.29 ps=3.29
xsn3 sn vbn VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.435 as=0.435 pd=3.29 ps=3.29
xsn4 sn vbn VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.435 as=0.435 pd=3.29 ps=3.29
xsn5 sn vbn VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.435 as=0.435 pd=3.29 ps=3.29
xsn6 sn vbn VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.435 as=0.435 pd=3.29 ps=3.29
.ends dll_vcdl_stage

* TAP DUMMY LOAD
* The gates of the detector's first input inverter, so every tap sees the
* gate load that taps 0 and 8 see. Drains sit on their own rails: as an
* inverter on the slow tap edges the dummy drew about 14 uW of crossover
* current at tt, seven times over.
.subckt dll_vcdl_dummy in VDD VSS
xp  VDD in VDD VDD sky130_fd_pr__pfet_01v8 w=6.7 l=0.15 ad=1.94 as=1.94 pd=13.98 ps=13.98
xn  VSS in VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends dll_vcdl_dummy

* V-TO-I, SOURCE-DEGENERATED
* I = (vctrl - VGS)/R with R = 60 squares of res_high_po (about 20 kOhm),
* so the loop gain follows R.C and not the MOS corner. R doubled with the
* 1:6 mirror keeps the stage current per volt, and so K.
xmvi1 vbp  vctrl  nvs  VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=0.725 as=1.45 pd=5.29 ps=10.58
xmvi2 vbp  vctrl  nvs  VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=0.725 as=1.45 pd=5.29 ps=10.58
xrdeg nvs  VSS    VSS  sky130_fd_pr__res_high_po w=1 l=60

* FLOOR CURRENT
* About 5 to 8 uA into the vbp diode at vctrl = 0, 30 to 50 uA a stage.
* V(ng) is one pfet VSG, and the nfet follower drops one VGS over 240 squares,
* so the two thresholds cancel to first order.
xrng  VDD  ng     VSS  sky130_fd_pr__res_high_po w=1 l=300
xmpg  VSS  VSS    ng   VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfl  vbp  ng     nfs  VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrfl  nfs  VSS    VSS  sky130_fd_pr__res_high_po w=1 l=240

* PMOS MIRROR TO VBN
* 1:6 to the starvers, each diode one starver finger, so the ratio holds over
* corners and in layout. The 1:3 mirror cost 41 uW more at tt.
xmpd  vbp  vbp    VDD  VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=1.45 pd=20.58 ps=10.29
xmpm  vbn  vbp    VDD  VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=1.45 pd=20.58 ps=10.29
xmnd  vbn  vbn    VSS  VSS sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.435 pd=6.58 ps=3.29

* STAGES
* S0 shapes the reference edge and S9 loads tap 8, so S1 to S8 all see a
* stage-shaped input and a stage input on their output.
xs0 clkin tap0 vbp vbn VDD VSS dll_vcdl_stage
xs1 tap0  tap1 vbp vbn VDD VSS dll_vcdl_stage
xs2 tap1  tap2 vbp vbn VDD VSS dll_vcdl_stage
xs3 tap2  tap3 vbp vbn VDD VSS dll_vcdl_stage
xs4 tap3  tap4 vbp vbn VDD VSS dll_vcdl_stage
xs5 tap4  tap5 vbp vbn VDD VSS dll_vcdl_stage
xs6 tap5  tap6 vbp vbn VDD VSS dll_vcdl_stage
xs7 tap6  tap7 vbp vbn VDD VSS dll_vcdl_stage
xs8 tap7  tap8 vbp vbn VDD VSS dll_vcdl_stage
xs9 tap8  s9   vbp vbn VDD VSS dll_vcdl_stage

* TAP DUMMIES
* Taps 0 and 8 drive the detector's input buffers.
xd1 tap1 VDD VSS dll_vcdl_dummy
xd2 tap2 VDD VSS dll_vcdl_dummy
xd3 tap3 VDD VSS dll_vcdl_dummy
xd4 tap4 VDD VSS dll_vcdl_dummy
xd5 tap5 VDD VSS dll_vcdl_dummy
xd6 tap6 VDD VSS dll_vcdl_dummy
xd7 tap7 VDD VSS dll_vcdl_dummy
xd9 s9   VDD VSS dll_vcdl_dummy
.ends dll_vcdl
