pump: detector reset overlap, net charge of aligned taps, pump currents and arming

* SUPPLY
vdd VDD 0 {vdd}
vhalf half 0 {vdd/2}

* HELD VCTRL
* The control block trims dv until tap 8 of line A lands one period after
* tap 0, which is the locked state. The start is vctrl at the end of the
* locked bench at each corner: 0.80 V at tt, 1.05 and 0.93 V at ss_cold and
* ss_hot, 0.71 V at both ff corners.
.param dv = 0
bvc vc 0 v = ({vdd} < 1.7 ? (temper < 30 ? 1.05 : 0.93) : ({vdd} < 1.9 ? 0.80 : 0.71)) + dv

* LINE WITH ITS TAP LOADS
* The reference buffer and the line as in dll_core, every tap loaded with a
* latch input, 50 fF of bus and its route.
.subckt pump_line ref vc tap0 tap4 tap8 vbp vbn VDD VSS
xrefbuf ref clkin VDD VSS dll_refbuf
cw_clkin clkin VSS 4f
xline clkin vc tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 vbp vbn VDD VSS dll_vcdl
xlatch0 tap0 VSS q0 qb0 VDD VSS dll_latch
xbus0 tap0 VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
cw_tap0 tap0 VSS 6f
xlatch1 tap1 VSS q1 qb1 VDD VSS dll_latch
xbus1 tap1 VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
cw_tap1 tap1 VSS 6f
xlatch2 tap2 VSS q2 qb2 VDD VSS dll_latch
xbus2 tap2 VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
cw_tap2 tap2 VSS 6f
xlatch3 tap3 VSS q3 qb3 VDD VSS dll_latch
xbus3 tap3 VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
cw_tap3 tap3 VSS 6f
xlatch4 tap4 VSS q4 qb4 VDD VSS dll_latch
xbus4 tap4 VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
cw_tap4 tap4 VSS 6f
xlatch5 tap5 VSS q5 qb5 VDD VSS dll_latch
xbus5 tap5 VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
cw_tap5 tap5 VSS 6f
xlatch6 tap6 VSS q6 qb6 VDD VSS dll_latch
xbus6 tap6 VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
cw_tap6 tap6 VSS 6f
xlatch7 tap7 VSS q7 qb7 VDD VSS dll_latch
xbus7 tap7 VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
cw_tap7 tap7 VSS 6f
xlatch8 tap8 VSS q8 qb8 VDD VSS dll_latch
xbus8 tap8 VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
cw_tap8 tap8 VSS 6f
.ends pump_line

* DETECTOR AND PUMP
* Loaded as in dll_core: the sampler and its gate dummies on the buffered
* taps, the controller's clock root on clk_ctrl, and the routes.
.subckt pump_detector tap0 tap8 arm_src up_b dn vbp vbn vctrl VDD VSS
xarmbuf arm_src VSS VSS VDD VDD arm_req sky130_fd_sc_hd__buf_2
xpfd tap0 tap8 arm_req up_b dn slip ref_buf fb_buf clk_ctrl VDD VSS dll_pfd
xcp up_b dn vbp vbn vctrl VDD VSS dll_cp
xsampler fb_buf ref_buf late VDD VSS dll_sampler
xdumd_p VDD ref_buf VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.32 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdumd_n VSS ref_buf VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.32 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdumc_n VSS fb_buf  VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdumc_p VDD fb_buf  VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xclkroot clk_ctrl VSS VSS VDD VDD clk_root sky130_fd_sc_hd__clkbuf_4
cw_clk_ctrl clk_ctrl VSS 20f
xlate_load late VSS VSS VDD VDD late_in sky130_fd_sc_hd__inv_1
xslip_load slip VSS VSS VDD VDD slip_in sky130_fd_sc_hd__inv_1
cw_up_b up_b VSS 3f
cw_dn dn VSS 3f
cw_ref_buf ref_buf VSS 6f
cw_fb_buf fb_buf VSS 6f
.ends pump_detector

* LOCKED TAPS
* The line on REF gives tap 0 and tap 8, each with the detector's buffer,
* as in dll_core.
vref ref_src 0 pulse(0 {vdd} 2.5n 100p 100p 3.9n 8n)
rref ref_src ref 50
xline ref vc tap0 tap4 tap8 vbp vbn VDD 0 pump_line
varm arm_src 0 pwl(0 0 4.5n 0 4.6n {vdd})
xaligned tap0 tap8 arm_src up_b dn vbp vbn vq VDD 0 pump_detector

* CHARGE METER
* The pump works into an ideal 0.2 pF held at vctrl until 79.5 ns, then
* left to integrate four whole cycles. Integrating the probe current instead
* depended on the time step by up to 30 ps, because the switch edges put
* large currents of both signs through it.
cmeter vq 0 0.2p
smeter vq vc hold 0 meter
.model meter sw vt=0.5 vh=0.1 ron=1 roff=1e15
vhold hold 0 pwl(0 1 79.45n 1 79.5n 0)

* PUMP CURRENTS
* One source of each pump is switched on for good, at the same vctrl and bias.
xcp_up 0 0 vbp vbn vc_up VDD 0 dll_cp
vup vc_up vc 0
xcp_dn VDD VDD vbp vbn vc_dn VDD 0 dll_cp
vdn vc_dn vc 0

* ARMING AT MINIMUM DELAY
* A second detector sees REF through a reference buffer as its tap 0 and
* REF 4 ns later as its tap 8. arm_req rises about 2 ns after a tap-0
* edge, so tap 8's edge k must pair with tap 0's edge k + 1 and every cycle
* gives DN for about 4 ns before UP sets. Its pump has a bias of its own,
* so its kicks stay off the measured one.
vref_late ref_late_src 0 pulse(0 {vdd} 6.5n 100p 100p 3.9n 8n)
rref_late ref_late_src ref_late 50
xarm0 ref arm_tap0 VDD 0 dll_refbuf
xarm8 ref_late arm_tap8 VDD 0 dll_refbuf
cw_arm0 arm_tap0 0 6f
cw_arm8 arm_tap8 0 6f
vclk_still clk_still 0 0
xbias_arm clk_still vc c0 c1 c2 c3 c4 c5 c6 c7 c8 vbp_arm vbn_arm VDD 0 dll_vcdl
xarming arm_tap0 arm_tap8 arm_src up_b_arm dn_arm vbp_arm vbn_arm vc_arm VDD 0 pump_detector
varmed vc_arm vc 0

.save v(vq) v(vc) v(half) v(tap0) v(tap8) v(up_b) v(dn) i(vup) i(vdn) v(up_b_arm) v(dn_arm)
* The line's bias settles from its still start with a time constant of about
* two periods, so the measures start at tap 0's twelfth edge, 90 ns in.
.tran 20p 124n 0 20p

.control
set num_threads=1

* TRIM VCTRL
* A short run at the starting vctrl, a step at 12 ns/V of line delay, then
* secant steps until tap 8's eleventh edge is within 3 ps of tap 0's
* twelfth, for at most four runs.
let dv_s = 0
let dv_last = 0
let skew_last = 0
let pass = 1
let done = 0
while done eq 0
  alterparam dv = $&dv_s
  reset
  if pass eq 1
    tran 20p 93n 0 20p
  else
    tran 20p 124n 0 20p
  end
  let vh = v(half)[0]
  meas tran t0 when v(tap0)=$&vh rise=12
  meas tran t8 when v(tap8)=$&vh rise=11
  let skew = t8 - t0
  if pass gt 1
    if abs(skew) lt 3e-12
      let done = 1
    end
  end
  if pass ge 4
    let done = 1
  end
  if pass eq 1
    let dv_next = dv_s + skew/12e-9
  else
    let dv_next = dv_s - skew*(dv_s - dv_last)/(skew - skew_last)
  end
  let dv_last = dv_s
  let skew_last = skew
  if done eq 0
    let dv_s = dv_next
  end
  let pass = pass + 1
end
let tap_skew_ps = skew*1e12
let vctrl_v = v(vc)[0]

* OVERLAP OF THE ALIGNED EDGES
let t_from = t0 - 1n
meas tran up_set when v(up_b)=$&vh fall=1 td=$&t_from
meas tran up_clear when v(up_b)=$&vh rise=1 td=$&t_from
meas tran dn_set when v(dn)=$&vh rise=1 td=$&t_from
meas tran dn_clear when v(dn)=$&vh fall=1 td=$&t_from
let overlap_ps = (up_clear - up_set)*1e12
let dn_width_ps = (dn_clear - dn_set)*1e12

* CURRENTS
meas tran iup avg i(vup) from=60n to=120n
meas tran idn avg i(vdn) from=60n to=120n
let up_ua = iup*1e6
let dn_ua = -idn*1e6
let mismatch_pct = 200*(up_ua - dn_ua)/(up_ua + dn_ua)

* NET CHARGE
* Four cycles from mid-cycle, with tap 0's twelfth edge the second in them.
* Positive is UP charge, which the loop cancels with tap 8 early by
* net_charge_ps. The residual skew moves the charge by about 1 ps a ps, so
* it is taken off.
meas tran vq_start find v(vq) at=79.5n
meas tran vq_end find v(vq) at=111.5n
let net_charge_ps = 0.2e-12*(vq_end - vq_start)/4/(-idn)*1e12 - tap_skew_ps

* PAIRING, EIGHT CYCLES FROM THE FIRST UP PULSE
let pairing_errors = 0
let k = 1
while k <= 8
  let t_up = -1
  meas tran t_up when v(up_b_arm)=$&vh fall=$&k
  if t_up lt 0
    let pairing_errors = pairing_errors + 1
  else
    let t_before = t_up - 5n
    let t_during = t_up - 3n
    let t_after = t_up + 1n
    meas tran dn_before find v(dn_arm) at=$&t_before
    meas tran dn_during find v(dn_arm) at=$&t_during
    meas tran up_after find v(up_b_arm) at=$&t_after
    if dn_before gt vh
      let pairing_errors = pairing_errors + 1
    else
      if dn_during lt vh
        let pairing_errors = pairing_errors + 1
      else
        if up_after lt vh
          let pairing_errors = pairing_errors + 1
        end
      end
    end
  end
  let k = k + 1
end

print vctrl_v tap_skew_ps overlap_ps dn_width_ps net_charge_ps up_ua dn_ua mismatch_pct pairing_errors
.endc
.end
