ctrl_inputs: late and slip against the controller's clock, for the flow's input delays

* SUPPLY
vdd VDD 0 {vdd}
vhalf half 0 {vdd/2}

* HELD VCTRL
* The pump's bias comes from a still copy of the line at the corner's locked
* vctrl, as in the pump and arming benches.
bvc vc 0 v = ({vdd} < 1.7 ? (temper < 30 ? 1.05 : 0.93) : ({vdd} < 1.9 ? 0.80 : 0.71))

.include $ROOT/bench/tap_load.spice
.include $ROOT/bench/pump_blocks.spice

* TAP 0
* REF every 8 ns through a reference buffer, whose three inversions put tap
* 0's rising edge at REF's falling edge.
vref ref_src 0 pulse(0 {vdd} 2.5n 100p 100p 3.9n 8n)
rref ref_src ref 50
xbuf0 ref det_tap0 VDD 0 dll_refbuf
cw_tap0 det_tap0 0 6f

* TAP 8
* Through the same buffer. For ten cycles tap 8 comes 0.4 ns before and
* after tap 0 in turn, so the sampler's decision changes every cycle. It
* then stays low, and each of the three armings that follow sets UP and
* then slip on the next tap-0 edge.
vfb fb_src 0 pwl(0 0 10.10n 0 10.20n {vdd} 14.10n {vdd} 14.20n 0 18.90n 0
+ 19.00n {vdd} 22.90n {vdd} 23.00n 0 26.10n 0 26.20n {vdd} 30.10n {vdd} 30.20n 0
+ 34.90n 0 35.00n {vdd} 38.90n {vdd} 39.00n 0 42.10n 0 42.20n {vdd} 46.10n {vdd}
+ 46.20n 0 50.90n 0 51.00n {vdd} 54.90n {vdd} 55.00n 0 58.10n 0 58.20n {vdd}
+ 62.10n {vdd} 62.20n 0 66.90n 0 67.00n {vdd} 70.90n {vdd} 71.00n 0 74.10n 0
+ 74.20n {vdd} 78.10n {vdd} 78.20n 0 82.90n 0 83.00n {vdd} 86.90n {vdd} 87.00n 0)
rfb fb_src fb 50
xbuf8 fb det_tap8 VDD 0 dll_refbuf
cw_tap8 det_tap8 0 6f

* ARMING
* arm_req rises 2 ns before a tap-0 edge and falls about 7 ns after slip
* has set.
varm arm_src 0 pwl(0 0 92.5n 0 92.6n {vdd} 117.5n {vdd} 117.6n 0 124.5n 0 124.6n {vdd}
+ 149.5n {vdd} 149.6n 0 156.5n 0 156.6n {vdd} 181.5n {vdd} 181.6n 0)

* DETECTOR, SAMPLER, PUMP AND BIAS
vclk_still clk_still 0 0
xbias clk_still vc c0 c1 c2 c3 c4 c5 c6 c7 c8 vbp vbn VDD 0 dll_vcdl
xdet det_tap0 det_tap8 arm_src up_b dn vbp vbn vq VDD 0 pump_detector
vq vq vc 0

.save v(half) v(xdet.ref_buf) v(xdet.clk_ctrl) v(xdet.late) v(xdet.slip)
.options trtol=2 klu
.tran 100p 184n

.control
set num_threads=1
run
let vh = v(half)[0]

* DELAYS FROM EACH EDGE'S OWN REF_BUF AND CLK_CTRL EDGE
* Both rising edges lie less than 2 ns before the output's crossing.
let late_edges = 0
let slip_edges = 0
let late_after_ref_min = 1
let late_after_ref_max = -1
let late_after_clk_min = 1
let late_after_clk_max = -1
let slip_after_ref_min = 1
let slip_after_ref_max = -1
let slip_after_clk_min = 1
let slip_after_clk_max = -1
let clk_after_ref_min = 1
let clk_after_ref_max = -1

let k = 1
while k <= 12
  let t_out = -1
  meas tran t_out when v(xdet.late)=$&vh cross=$&k
  if t_out gt 0
    let t_from = t_out - 2n
    let t_ref = -1
    let t_clk = -1
    meas tran t_ref when v(xdet.ref_buf)=$&vh rise=1 td=$&t_from
    meas tran t_clk when v(xdet.clk_ctrl)=$&vh rise=1 td=$&t_from
    if t_ref gt 0 and t_clk gt 0
      let late_edges = late_edges + 1
      let late_after_ref_min = min(late_after_ref_min, t_out - t_ref)
      let late_after_ref_max = max(late_after_ref_max, t_out - t_ref)
      let late_after_clk_min = min(late_after_clk_min, t_out - t_clk)
      let late_after_clk_max = max(late_after_clk_max, t_out - t_clk)
      let clk_after_ref_min = min(clk_after_ref_min, t_clk - t_ref)
      let clk_after_ref_max = max(clk_after_ref_max, t_clk - t_ref)
    end
  end
  let k = k + 1
end

let k = 1
while k <= 3
  let t_out = -1
  meas tran t_out when v(xdet.slip)=$&vh rise=$&k
  if t_out gt 0
    let t_from = t_out - 2n
    let t_ref = -1
    let t_clk = -1
    meas tran t_ref when v(xdet.ref_buf)=$&vh rise=1 td=$&t_from
    meas tran t_clk when v(xdet.clk_ctrl)=$&vh rise=1 td=$&t_from
    if t_ref gt 0 and t_clk gt 0
      let slip_edges = slip_edges + 1
      let slip_after_ref_min = min(slip_after_ref_min, t_out - t_ref)
      let slip_after_ref_max = max(slip_after_ref_max, t_out - t_ref)
      let slip_after_clk_min = min(slip_after_clk_min, t_out - t_clk)
      let slip_after_clk_max = max(slip_after_clk_max, t_out - t_clk)
      let clk_after_ref_min = min(clk_after_ref_min, t_clk - t_ref)
      let clk_after_ref_max = max(clk_after_ref_max, t_clk - t_ref)
    end
  end
  let k = k + 1
end

let late_after_ref_min_ns = late_after_ref_min * 1e9
let late_after_ref_max_ns = late_after_ref_max * 1e9
let late_after_clk_min_ns = late_after_clk_min * 1e9
let late_after_clk_max_ns = late_after_clk_max * 1e9
let slip_after_ref_min_ns = slip_after_ref_min * 1e9
let slip_after_ref_max_ns = slip_after_ref_max * 1e9
let slip_after_clk_min_ns = slip_after_clk_min * 1e9
let slip_after_clk_max_ns = slip_after_clk_max * 1e9
let clk_after_ref_min_ns = clk_after_ref_min * 1e9
let clk_after_ref_max_ns = clk_after_ref_max * 1e9
print late_edges slip_edges
print late_after_ref_min_ns late_after_ref_max_ns late_after_clk_min_ns late_after_clk_max_ns
print slip_after_ref_min_ns slip_after_ref_max_ns slip_after_clk_min_ns slip_after_clk_max_ns
print clk_after_ref_min_ns clk_after_ref_max_ns
.endc
.end
