// Lock controller of the delay line: reset sequencing, lock detection and restart.

`timescale 1ns / 1ps

module dll_lock_ctrl (
  input  logic clk,
  input  logic resetb,
  input  logic late,
  input  logic slip,
  output logic vctrl_rst,
  output logic arm_req,
  output logic lock
);

  localparam int HOLD_CYCLES    = 8;    // vctrl_rst pulse after reset or restart
  localparam int LOCK_LATES     = 48;   // consecutive lates after an early
  localparam int UNLOCK_EARLIES = 4;    // consecutive earlies while locked
  localparam int TIMEOUT_CYCLES = 512;  // armed and unlocked

  localparam int TIMER_W = $clog2(TIMEOUT_CYCLES > HOLD_CYCLES ? TIMEOUT_CYCLES : HOLD_CYCLES);
  localparam int RUN_W   = $clog2(LOCK_LATES + 1);
  localparam int EARLY_W = $clog2(UNLOCK_EARLIES);

  // RESET SYNCHRONISER
  logic [1:0] reset_sync;
  logic       rst_n;

  always_ff @(posedge clk or negedge resetb)
    if (!resetb)
      reset_sync <= 2'b00;
    else
      reset_sync <= {reset_sync[0], 1'b1};

  assign rst_n = reset_sync[1];

  // DECISION COUNTERS
  // The hold interval and the acquisition timeout never overlap, so they
  // share one timer. The run counter is zero until an early decision has
  // been seen, and one plus the number of lates since the last early after.
  logic [TIMER_W-1:0] timer;
  logic [RUN_W-1:0]   run;
  logic [EARLY_W-1:0] earlies;
  logic               hold_done;
  logic               timed_out;
  logic               lock_seen;
  logic               unlock_seen;

  always_comb begin
    hold_done   = timer == TIMER_W'(HOLD_CYCLES - 1);
    timed_out   = timer == TIMER_W'(TIMEOUT_CYCLES - 1);
    lock_seen   = late && run == RUN_W'(LOCK_LATES);
    unlock_seen = !late && earlies == EARLY_W'(UNLOCK_EARLIES - 1);
  end

  // SEQUENCER
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      vctrl_rst <= 1'b1;
      arm_req   <= 1'b0;
      lock      <= 1'b0;
      timer     <= '0;
      run       <= '0;
      earlies   <= '0;
    end else if (!arm_req) begin
      // hold vctrl at minimum delay
      if (hold_done) begin
        vctrl_rst <= 1'b0;
        arm_req   <= 1'b1;
        timer     <= '0;
      end else begin
        timer <= timer + 1'b1;
      end
    end else if (slip || (!lock && timed_out && !lock_seen)) begin
      // restart
      vctrl_rst <= 1'b1;
      arm_req   <= 1'b0;
      lock      <= 1'b0;
      timer     <= '0;
      run       <= '0;
      earlies   <= '0;
    end else if (lock) begin
      // tracking
      if (late) begin
        earlies <= '0;
      end else if (unlock_seen) begin
        lock    <= 1'b0;
        earlies <= '0;
        run     <= RUN_W'(1);  // this early opens the next run
      end else begin
        earlies <= earlies + 1'b1;
      end
    end else begin
      // acquisition
      timer <= timer + 1'b1;
      if (!late) begin
        run <= RUN_W'(1);
      end else if (lock_seen) begin
        lock  <= 1'b1;
        timer <= '0;
      end else if (run != '0) begin
        run <= run + 1'b1;
      end
    end
  end

endmodule
