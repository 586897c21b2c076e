* Estimated routes between the blocks of dll_core, one line a net. The wiring
* inside the drawn line comes from its extraction, so only the routes from
* the line to the other blocks stand here.
cw_clkin    clkin    VSS 4f
cw_tap0     tap0     VSS 6f
cw_tap1     TAP1     VSS 6f
cw_tap2     TAP2     VSS 6f
cw_tap3     TAP3     VSS 6f
cw_tap4     TAP4     VSS 6f
cw_tap5     TAP5     VSS 6f
cw_tap6     TAP6     VSS 6f
cw_tap7     TAP7     VSS 6f
cw_tap8     TAP8     VSS 6f
cw_vctrl    vctrl    VSS 10f
cw_vbp      vbp      VSS 5f
cw_vbn      vbn      VSS 5f
cw_up_b     up_b     VSS 3f
cw_dn       dn       VSS 3f
cw_ref_buf  ref_buf  VSS 6f
cw_fb_buf   fb_buf   VSS 6f
cw_stopclk  stopclk  VSS 20f
cw_late     late     VSS 3f
cw_slip     slip     VSS 3f
