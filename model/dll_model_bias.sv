// Bias mirror of the line: vbp and vbn, each as the vctrl that sets it when settled.

`timescale 1ns / 1fs

module dll_model_bias (
  input  real vctrl,
  output real bias_p,    // vbp, behind vctrl
  output real bias_n     // vbn, behind vbp
);

  import dll_model_tables::*;

  localparam real TICK = 0.1;   // ns, far below the lags
  localparam real REREAD = 0.005;  // V of bias between lookups of the lags

  real held;
  real last_time;
  real lag_p;
  real lag_n;
  real read_p = -1;
  real read_n = -1;

  // The filter starts from the same value, settled.
  initial begin
    held = vctrl_start();
    bias_p = held;
    bias_n = held;
    last_time = 0;
  end

  // Each state relaxes towards its input, which is held over the interval.
  // The lags are looked up again only once the bias has moved, since table
  // lookups dominate the run time.
  task automatic advance();
    real elapsed;
    real next_p;
    elapsed = $realtime - last_time;
    last_time = $realtime;
    if (elapsed <= 0)
      return;
    if (bias_p > read_p + REREAD || bias_p < read_p - REREAD) begin
      lag_p = bias_lag(1, bias_p);
      read_p = bias_p;
    end
    if (bias_n > read_n + REREAD || bias_n < read_n - REREAD) begin
      lag_n = bias_lag(0, bias_n);
      read_n = bias_n;
    end
    next_p = held + (bias_p - held) * $exp(-elapsed / lag_p);
    bias_n = bias_p + (bias_n - bias_p) * $exp(-elapsed / lag_n);
    bias_p = next_p;
  endtask

  always begin
    #(TICK);
    advance();
  end

  always @(vctrl)
    if ($realtime > 0) begin
      advance();
      held = vctrl;
    end

endmodule
