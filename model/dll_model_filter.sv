// Loop filter capacitor with its reset switch to VDD.

`timescale 1ns / 1fs

module dll_model_filter (
  input  logic vctrl_rst,
  input  real  current,       // A into vctrl
  input  real  correction,    // C, running sum
  output real  vctrl
);

  import dll_model_tables::*;

  localparam real TICK = 0.005;        // ns between updates while the pump drives
  localparam real RESET_TICK = 0.05;   // ns between updates while the switch holds vctrl

  real held_current = 0;
  bit  held_reset = 0;
  real applied = 0;
  real last_time = 0;

  initial vctrl = vctrl_start();

  // Exact over an interval of constant current and switch state.
  task automatic advance();
    real now;
    real elapsed;
    real capacitance;
    real settled;
    real next;
    now = $realtime * 1e-9;
    elapsed = now - last_time;
    last_time = now;
    capacitance = filter_pf * 1e-12;
    if (elapsed <= 0)
      return;
    if (held_reset) begin
      settled = vdd_v + held_current * reset_kohm * 1e3;
      next = settled + (vctrl - settled) * $exp(-elapsed / (reset_kohm * 1e3 * capacitance));
    end else begin
      next = vctrl + held_current * elapsed / capacitance;
    end
    vctrl = (next > vdd_v) ? vdd_v : (next < 0) ? 0.0 : next;
  endtask

  always begin
    wait (held_reset || held_current != 0);
    #((held_current != 0) ? TICK : RESET_TICK);
    advance();
  end

  always @(current or vctrl_rst) begin
    advance();
    held_current = current;
    held_reset = vctrl_rst;
  end

  always @(correction) begin
    advance();
    vctrl = vctrl + (correction - applied) / (filter_pf * 1e-12);
    vctrl = (vctrl > vdd_v) ? vdd_v : (vctrl < 0) ? 0.0 : vctrl;
    applied = correction;
  end

endmodule
