// Prints lookups of the loop tables named by +loop_tables.

`timescale 1ns / 1fs

module model_tables_tb;

  import dll_model_tables::*;

  initial begin
    load();
    $display("vdd_v = %.6f", vdd_v);
    $display("filter_pf = %.6f", filter_pf);
    $display("overlap_ps = %.6f", overlap_ps);
    $display("s0_rise_0v8 = %.6f", line_delay(0, 1, 0.8));
    $display("s1_fall_0v8 = %.6f", line_delay(1, 0, 0.8));
    $display("s8_rise_0v75 = %.6f", line_delay(8, 1, 0.75));
    $display("up_0v85_0v85_ua = %.6f", 1e6 * pump_current(1, 0.85, 0.85));
    $display("dn_0v85_1v2_ua = %.6f", 1e6 * pump_current(0, 0.85, 1.2));
    $display("charge_20ps = %.6f", 1e12 * pump_charge(20e-12, 1.0));
    $display("charge_far_ps = %.6f", 1e12 * pump_charge(1.5e-9, 1.2));
    $display("charge_far_low_ps = %.6f", 1e12 * pump_charge(-1.5e-9, 1.2));
    $finish;
  end

endmodule
