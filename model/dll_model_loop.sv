// Real-number model of the delay-locked loop, with its tables read from +loop_tables=PATH.

`timescale 1ns / 1fs

module dll_model_loop (
  input  logic       ref_clk,    // REF at the IP pin
  input  logic       vctrl_rst,  // from the controller
  input  logic       arm_req,    // from the controller
  output logic [8:0] tap,        // tap 0 to tap 8, odd taps inverted
  output logic       clk_ctrl,   // buffered tap 0, the controller's clock
  output logic       late,
  output logic       slip,
  output real        vctrl
);

  import dll_model_tables::*;

  logic up;
  logic dn;
  logic ref_buf;
  logic fb_buf;
  real  bias_p;
  real  bias_n;
  real  current;
  real  correction;

  // A missing or garbled table file stops the run here, at time zero.
  initial load();

  dll_model_bias bias (
    .vctrl  (vctrl),
    .bias_p (bias_p),
    .bias_n (bias_n)
  );

  dll_model_line line (
    .ref_clk (ref_clk),
    .bias_p  (bias_p),
    .bias_n  (bias_n),
    .tap     (tap)
  );

  dll_model_detector detector (
    .tap0     (tap[0]),
    .tap8     (tap[8]),
    .arm_req  (arm_req),
    .up       (up),
    .dn       (dn),
    .slip     (slip),
    .ref_buf  (ref_buf),
    .fb_buf   (fb_buf),
    .clk_ctrl (clk_ctrl)
  );

  dll_model_pump pump (
    .up         (up),
    .dn         (dn),
    .bias_n     (bias_n),
    .vctrl      (vctrl),
    .current    (current),
    .correction (correction)
  );

  dll_model_filter filter (
    .vctrl_rst  (vctrl_rst),
    .current    (current),
    .correction (correction),
    .vctrl      (vctrl)
  );

  dll_model_sampler sampler (
    .data  (fb_buf),
    .clock (ref_buf),
    .late  (late)
  );

endmodule
