// Sampling flip-flop that reads buffered tap 8 on buffered tap 0.

`timescale 1ns / 1fs

module dll_model_sampler (
  input  logic data,    // fb_buf
  input  logic clock,   // ref_buf
  output logic late
);

  import dll_model_tables::*;

  // The data-path buffer delays data by the threshold, so late is read
  // when fb_buf rose less than the threshold before ref_buf.
  logic delayed = 0;

  initial begin
    load();
    late = 0;
  end

  always @(data)
    delayed <= #(sampler_threshold_ps / 1000) data;

  always @(posedge clock)
    late <= #(sampler_ps / 1000) !delayed;

endmodule
