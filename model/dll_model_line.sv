// Reference buffer and delay line S0 to S8 as delays against the line's bias.

`timescale 1ns / 1fs

module dll_model_line (
  input  logic       ref_clk,
  input  real        bias_p,    // sets the rising edges
  input  real        bias_n,    // sets the falling edges
  output logic [8:0] tap
);

  import dll_model_tables::*;

  real last_output[9];

  // REF low: tap 0 low and the odd taps, which invert, high.
  initial begin
    tap = 9'b010101010;
    foreach (last_output[k])
      last_output[k] = 0;
  end

  // Each edge reads the bias halfway through the stage's own delay, where
  // its transition is.
  task automatic flight(input int stage, input logic target);
    real start;
    real first;
    real total;
    real arrival;
    start = $realtime;
    first = line_delay(stage, target, target ? bias_p : bias_n);
    #(first / 2);
    total = line_delay(stage, target, target ? bias_p : bias_n);
    arrival = start + total;
    // edges of one stage never pass each other
    if (arrival < last_output[stage])
      arrival = last_output[stage];
    last_output[stage] = arrival;
    #(arrival - $realtime);
    tap[stage] <= target;
  endtask

  // The line starts settled, so nothing at time zero is an edge.
  always @(ref_clk)
    if ($realtime > 0)
      fork
        flight(0, ref_clk);
      join_none

  for (genvar k = 1; k < 9; k++) begin : stage
    always @(tap[k - 1])
      if ($realtime > 0)
        fork
          flight(k, !tap[k - 1]);
        join_none
  end

endmodule
