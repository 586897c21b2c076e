// Charge pump as a charge per cycle against the skew of tap 8 on tap 0.

`timescale 1ns / 1fs

module dll_model_pump (
  input  logic up,
  input  logic dn,
  input  real  bias_n,       // the sources copy vbn
  input  real  vctrl,        // and drive vctrl
  output real  current,      // A into vctrl while the pulses are on
  output real  correction    // C, running sum of the charge added at each cycle's end
);

  import dll_model_tables::*;

  // The pulses carry I_up and I_dn, which follow vbn and the output. When
  // both have ended, the charge still missing to the table's value for that
  // cycle's skew is added at once. Far from alignment that is the tail
  // charge, and near it the table's whole shape.
  logic up_was = 0;
  logic dn_was = 0;
  bit   active = 0;
  bit   seen_up = 0;
  bit   seen_dn = 0;
  real  up_time;
  real  dn_time;
  real  integrated = 0;
  real  last_time = 0;

  initial begin
    load();
    current = 0;
    correction = 0;
  end

  always @(up or dn or bias_n or vctrl) begin
    real now;
    real wanted;
    real ratio;
    now = $realtime * 1e-9;
    integrated = integrated + current * (now - last_time);
    last_time = now;

    if (up && !up_was) begin
      up_time = now;
      seen_up = 1;
      active = 1;
    end
    if (dn && !dn_was) begin
      dn_time = now;
      seen_dn = 1;
      active = 1;
    end
    up_was = up;
    dn_was = dn;

    current = (up ? pump_current(1, bias_n, vctrl) : 0.0) - (dn ? pump_current(0, bias_n, vctrl) : 0.0);

    if (active && !up && !dn) begin
      if (seen_up && seen_dn) begin
        ratio = (pump_current(0, bias_n, vctrl) > 0)
                ? pump_current(1, bias_n, vctrl) / pump_current(0, bias_n, vctrl) : 1.0;
        wanted = pump_current(0, bias_n, vctrl) * pump_charge(dn_time - up_time, ratio);
        correction = correction + wanted - integrated;
      end
      active = 0;
      seen_up = 0;
      seen_dn = 0;
      integrated = 0;
    end
  end

endmodule
