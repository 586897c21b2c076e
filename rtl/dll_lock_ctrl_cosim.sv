// Lock controller packed into one input and one output vector for ngspice d_cosim.

`timescale 1ps / 1ps

module dll_lock_ctrl_cosim (
  input  logic [3:0] din,   // {slip, late, resetb, clk}
  output logic [2:0] dout   // {lock, arm_req, vctrl_rst}
);

  // INPUT KEEPER
  // The adc_bridge drives x while an input lies between its thresholds.
  // Each bit keeps its last valid level instead, because a clock passing
  // through x would give two rising edges, and the window then acts as
  // hysteresis. The time-zero pass of always_latch also applies the
  // initial RESETB level after the flip-flops wait for it.
  logic [3:0] din_valid;

  always_latch
    for (int i = 0; i < 4; i++)
      if (din[i] === 1'b0 || din[i] === 1'b1)
        din_valid[i] = din[i];

  // CONTROLLER
  dll_lock_ctrl ctrl (
    .clk       (din_valid[0]),
    .resetb    (din_valid[1]),
    .late      (din_valid[2]),
    .slip      (din_valid[3]),
    .vctrl_rst (dout[0]),
    .arm_req   (dout[1]),
    .lock      (dout[2])
  );

endmodule
