// Loop model from reset to lock, driven as the lock controller drives the core.

`timescale 1ns / 1fs

module model_lock_tb;

  // REF crosses mid-rail at ref_start_ns and every period after it, and
  // vctrl_rst falls as arm_req rises at arm_ns.
  real period_ns;
  real ref_start_ns;
  real arm_ns;
  real stop_ns;
  string edges_path;
  int edges;

  logic       ref_clk = 0;
  logic       vctrl_rst = 1;
  logic       arm_req = 0;
  logic [8:0] tap;
  logic       clk_ctrl;
  logic       late;
  logic       slip;
  real        vctrl;

  dll_model_loop dut (
    .ref_clk   (ref_clk),
    .vctrl_rst (vctrl_rst),
    .arm_req   (arm_req),
    .tap       (tap),
    .clk_ctrl  (clk_ctrl),
    .late      (late),
    .slip      (slip),
    .vctrl     (vctrl)
  );

  initial begin
    if (!$value$plusargs("period_ns=%f", period_ns) || !$value$plusargs("ref_start_ns=%f", ref_start_ns)
        || !$value$plusargs("arm_ns=%f", arm_ns) || !$value$plusargs("stop_ns=%f", stop_ns)
        || !$value$plusargs("edges=%s", edges_path))
      $fatal(1, "model_lock_tb: needs +period_ns +ref_start_ns +arm_ns +stop_ns +edges");
    edges = $fopen(edges_path, "w");
    if (edges == 0)
      $fatal(1, "model_lock_tb: cannot write '%s'", edges_path);
  end

  // REFERENCE, 50% DUTY
  initial begin
    #(ref_start_ns);
    forever begin
      ref_clk = 1;
      #(period_ns / 2);
      ref_clk = 0;
      #(period_ns / 2);
    end
  end

  // CONTROL
  initial begin
    #(arm_ns);
    vctrl_rst = 0;
    arm_req = 1;
  end

  // EDGE RECORD
  // Values at time zero are the start, not edges.
  for (genvar k = 0; k < 9; k++) begin : record
    always @(tap[k])
      if ($realtime > 0)
        $fdisplay(edges, "tap%0d %0d %.6f", k, tap[k], $realtime);
  end

  always @(slip)
    if ($realtime > 0)
      $fdisplay(edges, "slip %0d %.6f", slip, $realtime);

  initial begin
    #(stop_ns);
    $fdisplay(edges, "vctrl %.6f %.6f", vctrl, $realtime);
    $fclose(edges);
    $finish;
  end

endmodule
