// Phase latch that reads its tap as the tap stood one sampling offset before the stop clock.

`timescale 1ns / 1fs

module dll_model_latch (
  input  real  rise_time,     // latest rising crossing of the tap at mid-rail
  input  real  fall_time,     // latest falling crossing
  input  real  rise_offset,   // least time from a rising crossing to a clock that reads it high
  input  real  fall_offset,   // least time from a falling crossing to a clock that reads it low
  input  logic clk,
  output logic q,
  output logic qb
);

  // An edge counts once the clock comes more than its offset after it. Of
  // two counted edges the later one holds, and with neither counted the tap
  // still holds the level from before the earlier one.
  function automatic logic level(input real now);
    logic rise_seen, fall_seen;
    rise_seen = now > rise_time + rise_offset;
    fall_seen = now > fall_time + fall_offset;
    if (rise_seen && fall_seen)
      return rise_time > fall_time;
    if (rise_seen || fall_seen)
      return rise_seen;
    return rise_time > fall_time;
  endfunction

  initial begin
    q  = 0;
    qb = 1;
  end

  always @(posedge clk) begin
    q  = level($realtime);
    qb = !q;
  end

endmodule
