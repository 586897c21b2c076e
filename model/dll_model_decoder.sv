// Fine-code decoder: rising front of the eight latched taps, encoded to three bits.

`timescale 1ns / 1fs

module dll_model_decoder (
  input  logic [8:1] s,      // latched taps, odd ones from QB so that each reads 1 after its front
  output logic [2:0] code
);

  // RISING FRONT
  // front[k] marks tap k past its front and tap k + 1 not yet. The front
  // between tap 8 and tap 1 of the next period is code 0 and is not encoded.
  logic [7:1] front;

  assign front = s[7:1] & ~s[8:2];

  // ENCODER
  assign code[0] = front[1] | front[3] | front[5] | front[7];
  assign code[1] = front[2] | front[3] | front[6] | front[7];
  assign code[2] = front[4] | front[5] | front[6] | front[7];

endmodule
