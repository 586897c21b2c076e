inbuf_trip: DC trips of the detector's two input buffers in dll_pfd, one mismatch sample a run

* SUPPLY
vdd VDD 0 {vdd}
vhalf half 0 {vdd/2}

* DETECTOR
* Both taps rise together through mid-rail with the detector disarmed. A buffer's
* trip is where its first inverter's output (n1) crosses mid-rail. Its
* spread, over the slope of a tap edge at mid-rail, is the time offset that
* the buffer adds to the detector's input path.
vin in 0 0
xpfd in in 0 up_b dn slip ref_buf fb_buf clk_ctrl VDD 0 dll_pfd

.control
dc vin 0.5 1.3 0.5m
let vh = v(half)[0]
meas dc ref_trip_v when v(xpfd.xbref.n1)=$&vh fall=1
meas dc fb_trip_v when v(xpfd.xbfb.n1)=$&vh fall=1
let trip_difference_mv = (fb_trip_v - ref_trip_v)*1e3
print trip_difference_mv
.endc
.end
