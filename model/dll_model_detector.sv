// Phase-frequency detector with its input buffers, arming and slip flip-flops.

`timescale 1ns / 1fs

module dll_model_detector (
  input  logic tap0,
  input  logic tap8,
  input  logic arm_req,
  output logic up,        // pump pulse
  output logic dn,        // pump pulse
  output logic slip,
  output logic ref_buf,
  output logic fb_buf,
  output logic clk_ctrl
);

  import dll_model_tables::*;

  logic armed = 0;
  logic up_q = 0;
  logic dn_q = 0;
  logic slip_fb = 0;
  logic slip_rf = 0;
  logic clearing = 0;

  initial begin
    load();
    ref_buf = 0;
    fb_buf = 0;
    clk_ctrl = 0;
    up = 0;
    dn = 0;
  end

  // INPUT AND CLOCK BUFFERS
  always @(tap0)
    ref_buf <= #((tap0 ? buffer_rise_ps : buffer_fall_ps) / 1000) tap0;

  always @(tap8)
    fb_buf <= #((tap8 ? buffer_rise_ps : buffer_fall_ps) / 1000) tap8;

  always @(ref_buf)
    clk_ctrl <= #(clock_buffer_ps / 1000) ref_buf;

  // ARMING
  // arm_req low clears the arming flip-flop at once, and a release takes
  // effect from the following tap-0 edge.
  task automatic arm_after_edge();
    #(flipflop_ps / 1000);
    if (arm_req)
      armed = 1;
  endtask

  always @(posedge ref_buf)
    if (arm_req)
      fork
        arm_after_edge();
      join_none

  always @(arm_req)
    if (!arm_req)
      armed = 0;

  // DETECTOR FLIP-FLOPS
  // A flip-flop sets only on an edge that finds it released.
  task automatic set_after_edge(input bit is_up);
    #(flipflop_ps / 1000);
    if (armed && !clearing) begin
      if (is_up) begin
        if (!up_q)
          up = 1;
        up_q = 1;
      end else begin
        if (!dn_q)
          dn = 1;
        dn_q = 1;
      end
    end
  endtask

  always @(posedge ref_buf)
    if (armed && !clearing)
      fork
        set_after_edge(1);
      join_none

  always @(posedge fb_buf)
    if (armed && !clearing)
      fork
        set_after_edge(0);
      join_none

  // RESET
  // Both set: the pulse gate ends both pump pulses after the overlap, and
  // the C-element clears the flip-flops after the reset delay.
  task automatic reset_pair();
    real overlap;
    real clear;
    overlap = overlap_ps / 1000;
    clear = ((reset_ps > overlap_ps) ? reset_ps : overlap_ps) / 1000;
    clearing = 1;
    #(overlap);
    up = 0;
    dn = 0;
    #(clear - overlap);
    up_q = 0;
    dn_q = 0;
    clearing = 0;
  endtask

  always @(posedge up_q or posedge dn_q)
    if (up_q && dn_q && !clearing)
      fork
        reset_pair();
      join_none

  // A disarmed detector holds both flip-flops and pulses clear.
  always @(armed)
    if (!armed) begin
      up_q = 0;
      dn_q = 0;
      up = 0;
      dn = 0;
    end

  // SLIP
  // A second tap-8 edge while DN is set, or a second tap-0 edge while UP is
  // set. Each flip-flop samples the other's state as it was at the edge.
  task automatic slip_after_edge(input bit from_feedback, input logic sampled);
    #(flipflop_ps / 1000);
    if (arm_req) begin
      if (from_feedback)
        slip_fb = sampled;
      else
        slip_rf = sampled;
    end
  endtask

  always @(posedge fb_buf)
    fork
      slip_after_edge(1, dn_q);
    join_none

  always @(posedge ref_buf)
    fork
      slip_after_edge(0, up_q);
    join_none

  always @(arm_req)
    if (!arm_req) begin
      slip_fb = 0;
      slip_rf = 0;
    end

  assign slip = slip_fb | slip_rf;

endmodule
