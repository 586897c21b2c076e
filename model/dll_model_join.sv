// Code join: the column count and its half-period copy, each used on the codes centred in its window.

`timescale 1ns / 1fs

module dll_model_join #(
  parameter int WIDTH = 24
) (
  input  logic [WIDTH-1:0] count,   // sampled at STOP, steps after REF's rising edge
  input  logic [WIDTH-1:0] copy,    // sampled at STOP, the count taken on REF's falling edge
  input  logic [2:0]       code,
  output logic [WIDTH+2:0] value
);

  // Codes 1 to 4 take the count. Codes 5, 6, 7 and 0 take the copy, and
  // code 0 is read as 8 because its front is tap 8, one period after tap 0.
  logic             take_count;
  logic [WIDTH-1:0] copy_for_code;

  assign take_count = code[2] ^ (code[1] | code[0]);
  assign copy_for_code = (code == 3'd0) ? copy + 1'b1 : copy;
  assign value = take_count ? {count, code} : {copy_for_code, code};

endmodule
