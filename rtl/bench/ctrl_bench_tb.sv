// Self-checking bench of the lock controller around the loop model.

`timescale 1ns / 1fs

module ctrl_bench_tb;

  // REFERENCE
  // REF stops in its low phase while ref_on is cleared and starts again
  // with a rising edge.
  real  period_ns = 8.0;
  real  duty = 0.5;
  bit   ref_on = 1'b1;
  logic ref_clk = 1'b0;

  always begin
    wait (ref_on);
    ref_clk = 1'b1;
    #(period_ns * duty);
    ref_clk = 1'b0;
    #(period_ns * (1.0 - duty));
  end

  // LOOP AND CONTROLLER
  // slip_start holds slip high from power-up until the first arming, as
  // detector slip flip-flops that power up set could, and the controller
  // must ignore it while arm_req is low.
  logic       resetb = 1'bx;
  logic       slip_start = 1'b1;
  logic       vctrl_rst, arm_req, lock;
  logic [8:0] tap;
  logic       clk_ctrl, late, loop_slip, slip;
  real        vctrl;

  assign slip = loop_slip | slip_start;

  always @(posedge arm_req)
    slip_start <= 1'b0;

  // LATE AT THE CONTROLLER
  // In the transistor circuit late changes 0.06 to 0.18 ns after the
  // controller's clock (ctrl_inputs runs of 2026-12-24), while the design
  // table's sampler and clock-buffer delays put it before. The bench moves
  // it to 0.1 ns after clk_ctrl, so a capture on the wrong edge takes the
  // previous decision. While forcing is set, the bench gives its own
  // decisions instead.
  localparam real LATE_AFTER_CLOCK_NS = 0.1;

  logic late_moved = 1'b0;
  logic late_ctrl;
  bit   forcing = 1'b0;
  logic forced_late = 1'b1;
  real  late_shift_ns;

  always @(late) begin
    late_shift_ns = (dll_model_tables::clock_buffer_ps - dll_model_tables::sampler_ps) / 1000.0
                    + LATE_AFTER_CLOCK_NS;
    late_moved <= #(late_shift_ns > 0.0 ? late_shift_ns : 0.0) late;
  end

  assign late_ctrl = forcing ? forced_late : late_moved;

  dll_model_loop loop (
    .ref_clk   (ref_clk),
    .vctrl_rst (vctrl_rst),
    .arm_req   (arm_req),
    .tap       (tap),
    .clk_ctrl  (clk_ctrl),
    .late      (late),
    .slip      (loop_slip),
    .vctrl     (vctrl)
  );

  dll_lock_ctrl ctrl (
    .clk       (clk_ctrl),
    .resetb    (resetb),
    .late      (late_ctrl),
    .slip      (slip),
    .vctrl_rst (vctrl_rst),
    .arm_req   (arm_req),
    .lock      (lock)
  );

  // FAILURES
  int    failures = 0;
  int    cycle = 0;
  string phase = "start";

  function automatic void fail(input string check, input string detail);
    failures++;
    if (failures <= 40)
      $display("failure: %s in phase %s at %0.3f ns, cycle %0d: %s", check, phase, $realtime, cycle, detail);
  endfunction

  // EXPECTED BEHAVIOUR
  // The controller's rules, edge by edge. late is taken on the falling edge
  // and slip on the rising edge, and each acts on the second rising edge
  // after it was taken. RESETB is released through two flip-flops, and
  // arm_req rises on the eighth rising edge after that release or after a
  // restart. While armed, LOCK rises on the 48th consecutive late after an
  // early and falls on the fourth consecutive early, and a slip, or 512
  // rising edges without LOCK since arming or since LOCK fell, restarts.
  int expect_release;   // rising edges since RESETB rose, up to 2
  int expect_hold;      // rising edges since the release or the restart
  int expect_unlocked;  // acquisition edges since arming or loss of lock
  int expect_lates;     // consecutive lates after an early, -1 before one
  int expect_earlies;   // consecutive earlies while locked
  bit expect_arm, expect_lock;
  bit late_taken, late_next;
  bit slip_taken, slip_next;

  int armings = 0;
  int restarts_by_slip = 0;
  int restarts_by_timeout = 0;
  int locks = 0;
  int losses = 0;
  int resets_locked = 0;

  task automatic expect_reset();
    expect_release = 0;
    expect_hold = 0;
    expect_unlocked = 0;
    expect_lates = -1;
    expect_earlies = 0;
    expect_arm = 1'b0;
    expect_lock = 1'b0;
    late_taken = 1'b1;
    late_next = 1'b1;
    slip_taken = 1'b0;
    slip_next = 1'b0;
  endtask

  task automatic expect_restart();
    expect_hold = 0;
    expect_unlocked = 0;
    expect_lates = -1;
    expect_earlies = 0;
    expect_arm = 1'b0;
    expect_lock = 1'b0;
  endtask

  initial expect_reset();

  always @(negedge resetb) begin
    if (expect_lock)
      resets_locked++;
    expect_reset();
    #0.1;
    check_outputs("RESETB low");
  end

  always @(negedge clk_ctrl)
    if (resetb === 1'b1)
      late_taken = expect_arm ? late_ctrl : 1'b1;

  always @(posedge clk_ctrl) begin
    bit acting_late;
    bit acting_slip;
    cycle++;
    if (resetb !== 1'b1) begin
      // held in reset
    end else if (expect_release < 2) begin
      expect_release++;
    end else if (!expect_arm) begin
      late_next = late_taken;
      slip_taken = 1'b0;
      slip_next = 1'b0;
      expect_hold++;
      if (expect_hold == 8) begin
        expect_arm = 1'b1;
        armings++;
        expect_unlocked = 0;
      end
    end else begin
      acting_late = late_next;
      acting_slip = slip_next;
      late_next = late_taken;
      slip_next = slip_taken;
      slip_taken = slip;
      if ($isunknown(slip))
        fail("slip_known", "slip is unknown while armed");
      if (acting_slip) begin
        restarts_by_slip++;
        expect_restart();
      end else if (!expect_lock) begin
        expect_unlocked++;
        if (acting_late && expect_lates == 47) begin
          expect_lock = 1'b1;
          locks++;
        end else begin
          if (!acting_late)
            expect_lates = 0;
          else if (expect_lates >= 0)
            expect_lates++;
          if (expect_unlocked == 512) begin
            restarts_by_timeout++;
            expect_restart();
          end
        end
      end else if (acting_late) begin
        expect_earlies = 0;
      end else if (expect_earlies == 3) begin
        expect_lock = 1'b0;
        expect_earlies = 0;
        expect_lates = 0;
        expect_unlocked = 0;
        losses++;
      end else begin
        expect_earlies++;
      end
    end
  end

  // CHECKS
  // Outputs are compared with the expected state in the middle of every
  // cycle, on the falling edge, and just after RESETB falls.
  task automatic check_outputs(input string when);
    if (arm_req !== expect_arm)
      fail("arm_req", $sformatf("%s: arm_req is %b, expected %b", when, arm_req, expect_arm));
    if (lock !== expect_lock)
      fail("lock", $sformatf("%s: LOCK is %b, expected %b", when, lock, expect_lock));
    if (vctrl_rst !== !expect_arm)
      fail("vctrl_rst", $sformatf("%s: vctrl_rst is %b, expected %b", when, vctrl_rst, !expect_arm));
  endtask

  always @(negedge clk_ctrl)
    check_outputs("mid-cycle");

  // SEQUENCE
  task automatic after_edges(input int edges);
    repeat (edges) @(posedge clk_ctrl);
  endtask

  task automatic release_reset();
    // away from the clock edges, so the synchroniser's first edge is defined
    @(posedge clk_ctrl);
    #(period_ns / 2);
    resetb = 1'b1;
  endtask

  task automatic decide(input logic decision, input int count);
    repeat (count) begin
      @(posedge clk_ctrl);
      #1;
      forcing = 1'b1;
      forced_late = decision;
    end
  endtask

  typedef enum {ARMINGS, LOCKS, LOSSES, SLIP_RESTARTS, TIMEOUTS} event_t;

  function automatic int count(input event_t kind);
    case (kind)
      ARMINGS:       return armings;
      LOCKS:         return locks;
      LOSSES:        return losses;
      SLIP_RESTARTS: return restarts_by_slip;
      default:       return restarts_by_timeout;
    endcase
  endfunction

  task automatic await(input string what, input int edges, input event_t kind, input int target);
    int waited = 0;
    while (count(kind) < target && waited < edges) begin
      @(posedge clk_ctrl);
      waited++;
    end
    #1;
    if (count(kind) < target)
      fail("coverage", $sformatf("%s did not come within %0d rising edges", what, edges));
  endtask

  // A run of run_length lates and one early repeats, or lates alone for a
  // run_length of 0, until the event has come.
  task automatic force_until(input string what, input int run_length, input event_t kind, input int target,
                             input int edges);
    int waited = 0;
    while (count(kind) < target && waited < edges) begin
      @(posedge clk_ctrl);
      #1;
      forcing = 1'b1;
      forced_late = run_length == 0 || waited % (run_length + 1) != run_length;
      waited++;
    end
    if (count(kind) < target)
      fail("coverage", $sformatf("%s did not come within %0d rising edges", what, edges));
  endtask

  // A loop that stops its clock would otherwise leave the run waiting.
  initial begin
    #200us;
    $fatal(1, "the bench did not finish within 200 us of simulated time, in phase %s", phase);
  end

  initial begin
    int locks_before;

    // START WITH SLIP SET
    phase = "start with slip set";
    #1 resetb = 1'b0;
    #100;
    release_reset();
    await("arming", 12, ARMINGS, 1);
    await("first LOCK", 300, LOCKS, 1);
    if (restarts_by_slip != 0 || restarts_by_timeout != 0)
      fail("coverage", "the controller restarted before its first LOCK");

    // FORCED DECISIONS
    // The bench's own decisions while the loop is locked: three earlies
    // keep LOCK, and the fourth drops it and opens the next run, so LOCK
    // rises again on the 48th late after it. Then 47 lates, an early and 48
    // lates raise it once, on the last of them.
    phase = "forced decisions";
    after_edges(20);
    locks_before = locks;
    decide(1'b0, 3);
    decide(1'b1, 20);
    if (losses != 0)
      fail("coverage", "three earlies dropped LOCK");
    decide(1'b0, 4);
    decide(1'b1, 50);
    if (losses != 1 || locks != locks_before + 1)
      fail("coverage", "four earlies and 48 lates did not drop and raise LOCK once");
    decide(1'b0, 4);
    decide(1'b1, 47);
    decide(1'b0, 1);
    decide(1'b1, 50);
    if (losses != 2 || locks != locks_before + 2)
      fail("coverage", "47 lates, an early and 48 lates did not raise LOCK once");
    forcing = 1'b0;
    after_edges(20);

    // LOSS OF LOCK
    // A longer REF period brings tap 8 early of tap 0, and the loop then
    // relocks at the new period. The duty goes to 45% here and to 55% in
    // the slip phase, which moves the falling edge that takes late.
    phase = "loss of lock";
    after_edges(100);
    duty = 0.45;
    period_ns = 8.6;
    locks_before = locks;
    await("loss of LOCK", 60, LOSSES, 3);
    await("LOCK at 8.6 ns", 400, LOCKS, locks_before + 1);
    period_ns = 8.0;
    after_edges(100);

    // SLIP
    // REF stops for 150 ns in its low phase, during which DN drains vctrl.
    phase = "slip";
    duty = 0.55;
    ref_on = 1'b0;
    #150;
    ref_on = 1'b1;
    await("restart on slip", 60, SLIP_RESTARTS, 1);
    locks_before = locks;
    await("LOCK after the slip", 400, LOCKS, locks_before + 1);
    duty = 0.5;
    after_edges(50);

    // RESETB WHILE LOCKED
    phase = "RESETB while locked";
    #(period_ns * 0.3);
    resetb = 1'b0;
    #40;
    if (resets_locked != 1)
      fail("coverage", "RESETB did not fall while LOCK was expected high");
    release_reset();
    locks_before = locks;
    await("LOCK after RESETB", 400, LOCKS, locks_before + 1);
    after_edges(50);

    // TIMEOUT
    // Forced decisions again. After four earlies a run of 47 lates and an
    // early repeats, which must never raise LOCK, so 512 rising edges after
    // the loss of LOCK end in a restart. After the arming that follows only
    // lates come, which count for nothing before an early, so 512 rising
    // edges after the arming end in the next restart.
    phase = "timeout";
    decide(1'b0, 4);
    await("loss of LOCK on the fourth early", 3, LOSSES, 4);
    force_until("timeout after the loss of LOCK", 47, TIMEOUTS, 1, 530);
    force_until("timeout after arming", 0, TIMEOUTS, 2, 530);
    forcing = 1'b0;
    locks_before = locks;
    await("LOCK after the timeouts", 400, LOCKS, locks_before + 1);

    phase = "end";
    $display("cycles = %0d", cycle);
    $display("locks = %0d", locks);
    $display("losses = %0d", losses);
    $display("restarts_by_slip = %0d", restarts_by_slip);
    $display("restarts_by_timeout = %0d", restarts_by_timeout);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
