pump: detector reset overlap and pump UP/DN currents against vctrl

* SUPPLY
vdd VDD 0 {vdd}

* DETECTOR, ALIGNED INPUTS
* Both inputs rise together with tap-like 1 ns edges, so UP and DN are both
* set only for the reset overlap.
vtap0 tap0 0 pulse(0 {vdd} 2n 1n 1n 3n 8n)
vtap8 tap8 0 pulse(0 {vdd} 2n 1n 1n 3n 8n)
varm arm_src 0 pwl(0 0 7n 0 7.1n {vdd})
xarmbuf arm_src 0 0 VDD VDD arm_req sky130_fd_sc_hd__buf_2
xpfd tap0 tap8 arm_req up_b dn slip ref_buf fb_buf clk_ctrl VDD 0 dll_pfd
xclkroot clk_ctrl 0 0 VDD VDD clk_root sky130_fd_sc_hd__clkbuf_4
xpump up_b dn vbp0 vbn0 vc0 VDD 0 dll_cp
vc0 vc0 0 0.8
vclk0 clkin0 0 0
xline0 clkin0 vc0 t00 t01 t02 t03 t04 t05 t06 t07 t08 vbp0 vbn0 VDD 0 dll_vcdl

* PUMP CURRENTS
* Each pump has one source switched on for good. Its line instance sets
* vbp and vbn from the same vctrl that the pump drives.
vcu60 cu60 0 0.6
vclku60 clku60 0 0
xlu60 clku60 cu60 tu600 tu601 tu602 tu603 tu604 tu605 tu606 tu607 tu608 vbpu60 vbnu60 VDD 0 dll_vcdl
vou60 ou60 0 0.6
xpu60 0 0 vbpu60 vbnu60 ou60 VDD 0 dll_cp
vod60 od60 0 0.6
xpd60 VDD VDD vbpu60 vbnu60 od60 VDD 0 dll_cp
vcu70 cu70 0 0.7
vclku70 clku70 0 0
xlu70 clku70 cu70 tu700 tu701 tu702 tu703 tu704 tu705 tu706 tu707 tu708 vbpu70 vbnu70 VDD 0 dll_vcdl
vou70 ou70 0 0.7
xpu70 0 0 vbpu70 vbnu70 ou70 VDD 0 dll_cp
vod70 od70 0 0.7
xpd70 VDD VDD vbpu70 vbnu70 od70 VDD 0 dll_cp
vcu80 cu80 0 0.8
vclku80 clku80 0 0
xlu80 clku80 cu80 tu800 tu801 tu802 tu803 tu804 tu805 tu806 tu807 tu808 vbpu80 vbnu80 VDD 0 dll_vcdl
vou80 ou80 0 0.8
xpu80 0 0 vbpu80 vbnu80 ou80 VDD 0 dll_cp
vod80 od80 0 0.8
xpd80 VDD VDD vbpu80 vbnu80 od80 VDD 0 dll_cp
vcu90 cu90 0 0.9
vclku90 clku90 0 0
xlu90 clku90 cu90 tu900 tu901 tu902 tu903 tu904 tu905 tu906 tu907 tu908 vbpu90 vbnu90 VDD 0 dll_vcdl
vou90 ou90 0 0.9
xpu90 0 0 vbpu90 vbnu90 ou90 VDD 0 dll_cp
vod90 od90 0 0.9
xpd90 VDD VDD vbpu90 vbnu90 od90 VDD 0 dll_cp
vcu100 cu100 0 1.0
vclku100 clku100 0 0
xlu100 clku100 cu100 tu1000 tu1001 tu1002 tu1003 tu1004 tu1005 tu1006 tu1007 tu1008 vbpu100 vbnu100 VDD 0 dll_vcdl
vou100 ou100 0 1.0
xpu100 0 0 vbpu100 vbnu100 ou100 VDD 0 dll_cp
vod100 od100 0 1.0
xpd100 VDD VDD vbpu100 vbnu100 od100 VDD 0 dll_cp
vcu110 cu110 0 1.1
vclku110 clku110 0 0
xlu110 clku110 cu110 tu1100 tu1101 tu1102 tu1103 tu1104 tu1105 tu1106 tu1107 tu1108 vbpu110 vbnu110 VDD 0 dll_vcdl
vou110 ou110 0 1.1
xpu110 0 0 vbpu110 vbnu110 ou110 VDD 0 dll_cp
vod110 od110 0 1.1
xpd110 VDD VDD vbpu110 vbnu110 od110 VDD 0 dll_cp

.tran 10p 42n

.control
run
meas tran up_on  when v(up_b)=0.9 fall=3
meas tran up_off when v(up_b)=0.9 rise=3
let overlap_ps = (up_off - up_on)*1e12
print overlap_ps
meas tran iu60 avg i(vou60) from=30n to=40n
meas tran id60 avg i(vod60) from=30n to=40n
let pump_up_ua_60 = iu60*1e6
let pump_dn_ua_60 = -id60*1e6
let pump_mismatch_pct_60 = 200*(iu60 + id60)/(iu60 - id60)
print pump_up_ua_60 pump_dn_ua_60 pump_mismatch_pct_60
meas tran iu70 avg i(vou70) from=30n to=40n
meas tran id70 avg i(vod70) from=30n to=40n
let pump_up_ua_70 = iu70*1e6
let pump_dn_ua_70 = -id70*1e6
let pump_mismatch_pct_70 = 200*(iu70 + id70)/(iu70 - id70)
print pump_up_ua_70 pump_dn_ua_70 pump_mismatch_pct_70
meas tran iu80 avg i(vou80) from=30n to=40n
meas tran id80 avg i(vod80) from=30n to=40n
let pump_up_ua_80 = iu80*1e6
let pump_dn_ua_80 = -id80*1e6
let pump_mismatch_pct_80 = 200*(iu80 + id80)/(iu80 - id80)
print pump_up_ua_80 pump_dn_ua_80 pump_mismatch_pct_80
meas tran iu90 avg i(vou90) from=30n to=40n
meas tran id90 avg i(vod90) from=30n to=40n
let pump_up_ua_90 = iu90*1e6
let pump_dn_ua_90 = -id90*1e6
let pump_mismatch_pct_90 = 200*(iu90 + id90)/(iu90 - id90)
print pump_up_ua_90 pump_dn_ua_90 pump_mismatch_pct_90
meas tran iu100 avg i(vou100) from=30n to=40n
meas tran id100 avg i(vod100) from=30n to=40n
let pump_up_ua_100 = iu100*1e6
let pump_dn_ua_100 = -id100*1e6
let pump_mismatch_pct_100 = 200*(iu100 + id100)/(iu100 - id100)
print pump_up_ua_100 pump_dn_ua_100 pump_mismatch_pct_100
meas tran iu110 avg i(vou110) from=30n to=40n
meas tran id110 avg i(vod110) from=30n to=40n
let pump_up_ua_110 = iu110*1e6
let pump_dn_ua_110 = -id110*1e6
let pump_mismatch_pct_110 = 200*(iu110 + id110)/(iu110 - id110)
print pump_up_ua_110 pump_dn_ua_110 pump_mismatch_pct_110
.endc
.end
