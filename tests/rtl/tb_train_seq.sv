// tb_train_seq: self-checking bench of the training sequencer with stand-ins for the CDR code, the PRBS checker
// and the adaptation engine. Checks: every step's time-out raises failed with its own fail_step after exactly
// its time-out register's words; the good path reaches done only through the VERIFY step's error-free window; an error
// restarts that window; the lock test (votes balanced over a window, the integral off its rail: one-sided votes, too
// few votes or the integral at its rail keep ACQ and SETTLE from ending); restart; frozen and leaving it; the mode
// outputs; a time-out lowered below the step's count ends the step as a time-out at the next word.
`timescale 1ns/1ps
module tb_train_seq;
  logic clk = 1'b0, rst_n = 1'b0;
  logic [1:0] mode = 2'd0;
  logic restart = 1'b0;
  logic [19:0] to_acq = 20'd5000, to_adapt = 20'd6000, to_settle = 20'd7000, to_verify = 20'd8000;
  logic [19:0] verify_words = 20'd3000;
  // the phase detector's votes of a word and the integral's rail flag: balanced (4 early, 4 late) by default
  logic [4:0] early = 5'd4, late = 5'd4;
  logic integ_rail = 1'b0;
  logic prbs_locked = 1'b0, err_inc = 1'b0, adapt_done = 1'b0, adapt_fail = 1'b0;
  logic adapt_init, adapt_start, adapt_track, adapt_hold, cdr_hold, cdr_load, pd_en, prbs_clear, frozen;
  logic done, failed;
  logic [3:0] fail_step, state;
  logic [19:0] step_count;

  train_seq dut (.*);

  always #1 clk = ~clk;

  int passed = 0, nfail = 0;
  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin nfail++; $display("FAIL: %s", what); end
  endtask

  // adaptation stand-in: done adapt_words after its start, cleared by init
  int adapt_words = 500;
  int adapt_cnt = -1;
  int n_start = 0, n_init = 0, n_clear = 0;
  always @(negedge clk) begin   // sampled between the edges: no race with the registered pulses
    if (adapt_init) begin adapt_done <= 1'b0; adapt_cnt <= -1; n_init++; end
    else if (adapt_start) begin adapt_done <= 1'b0; adapt_cnt <= 0; n_start++; end
    else if (adapt_cnt >= 0) begin
      if (adapt_cnt >= adapt_words) adapt_done <= 1'b1;
      adapt_cnt <= adapt_cnt + 1;
    end
    if (prbs_clear) n_clear++;
  end

  int words;
  task automatic wait_words(input int n);
    repeat (n) @(posedge clk);
    #0.1;
  endtask
  // words until cond (state == s) or limit
  task automatic until_state(input logic [3:0] s, input int limit, output int n);
    n = 0;
    while (state != s && n < limit) begin @(posedge clk); #0.1; n++; end
  endtask

  int n;
  initial begin
    #3 rst_n = 1'b1;
    wait_words(2);
    check(state == 4'd1 && n_init == 1, $sformatf("after reset: ACQ with adapt_init (state %0d)", state));
    // 1. ACQ time-out: the checker never locks
    until_state(4'd6, 20000, n);
    check(failed && !done && fail_step == 4'd1, $sformatf("ACQ time-out: failed %0d fail_step %0d", failed, fail_step));
    check(n >= 4998 && n <= 5001, $sformatf("ACQ times out after its 5000 words (%0d)", n));
    check(adapt_hold && !adapt_track, "failed holds the adaptation");
    wait_words(100);
    check(state == 4'd6 && failed, "failed stays until restart");

    // 2. ADAPT time-out: locked and stable, adaptation never ends
    prbs_locked = 1'b1; adapt_words = 1000000;
    @(negedge clk); restart = 1'b1; @(negedge clk); restart = 1'b0; #0.1;
    check(state == 4'd1 && !failed && fail_step == 0, "restart: back to ACQ, flags cleared");
    until_state(4'd2, 20000, n);
    check(state == 4'd2 && n >= 1024 && n <= 2100, $sformatf("ACQ ends once stable and locked (%0d words)", n));
    until_state(4'd6, 20000, n);
    check(fail_step == 4'd2 && n >= 5998 && n <= 6002, $sformatf("ADAPT time-out: fail_step %0d after %0d", fail_step, n));

    // 2b. the adaptation ends with adapt_fail (no Cs in range): ADAPT fails at once, fail_step 2
    adapt_words = 300; adapt_fail = 1'b1;
    @(negedge clk); restart = 1'b1; @(negedge clk); restart = 1'b0;
    until_state(4'd2, 20000, n);
    until_state(4'd6, 20000, n);
    check(failed && !done && fail_step == 4'd2 && n >= 299 && n <= 305,
          $sformatf("adapt_fail: ADAPT fails when the flow ends (fail_step %0d after %0d words)", fail_step, n));
    adapt_fail = 1'b0;

    // 3. SETTLE time-out: the votes one-sided (7 early, 1 late: 6 of 8 net)
    adapt_words = 300;
    @(negedge clk); restart = 1'b1; @(negedge clk); restart = 1'b0;
    until_state(4'd3, 20000, n);
    check(state == 4'd3, "ADAPT ends when the adaptation is done");
    early = 5'd7; late = 5'd1;
    until_state(4'd6, 20000, n);
    check(fail_step == 4'd3 && n >= 6998 && n <= 7002, $sformatf("SETTLE time-out on one-sided votes: fail_step %0d after %0d", fail_step, n));
    // 3b. ACQ time-out with the integral at its rail (votes balanced) and with too few votes (1 a word of 2)
    early = 5'd4; late = 5'd4; integ_rail = 1'b1;
    @(negedge clk); restart = 1'b1; @(negedge clk); restart = 1'b0;
    until_state(4'd6, 20000, n);
    check(fail_step == 4'd1, $sformatf("ACQ time-out with the integral at its rail: fail_step %0d", fail_step));
    integ_rail = 1'b0;
    fork
      begin : sparse
        forever begin @(negedge clk); early = 5'd1; late = 5'd0; @(negedge clk); early = 5'd0; late = 5'd0;
                      @(negedge clk); early = 5'd0; late = 5'd1; @(negedge clk); early = 5'd0; late = 5'd0; end
      end
      begin
        @(negedge clk); restart = 1'b1; @(negedge clk); restart = 1'b0;
        until_state(4'd6, 20000, n); disable sparse;
      end
    join
    check(fail_step == 4'd1, $sformatf("ACQ time-out with half a vote a word: fail_step %0d", fail_step));
    // 3c. balanced at the limit (9 early, 8 late: 1 of 17 net, within a sixteenth) is in lock; 9 and 7
    // (2 of 16, an eighth) is not
    early = 5'd9; late = 5'd7;
    @(negedge clk); restart = 1'b1; @(negedge clk); restart = 1'b0;
    until_state(4'd6, 20000, n);
    check(fail_step == 4'd1, $sformatf("9 early and 7 late a word is not in lock (fail_step %0d)", fail_step));
    early = 5'd9; late = 5'd8;
    @(negedge clk); restart = 1'b1; @(negedge clk); restart = 1'b0;
    until_state(4'd2, 20000, n);
    check(state == 4'd2 && n >= 1024 && n <= 2100, $sformatf("9 early and 8 late a word is in lock (ACQ ended after %0d)", n));
    early = 5'd4; late = 5'd4;

    // 3d. a time-out lowered below the step's count (ADAPT at about 1000 words, time-out 6000 -> 500): the
    // step ends as a time-out at the next word
    adapt_words = 1000000;
    wait_words(1000);
    check(state == 4'd2 && step_count > 20'd900, $sformatf("ADAPT running (%0d words)", step_count));
    @(negedge clk); to_adapt = 20'd500;
    @(posedge clk); #0.1;
    check(state == 4'd6 && fail_step == 4'd2, $sformatf("time-out lowered below the count: state %0d fail_step %0d", state, fail_step));
    to_adapt = 20'd6000; adapt_words = 300;

    // 4. VERIFY time-out: an error every 1000 words
    @(negedge clk); restart = 1'b1; @(negedge clk); restart = 1'b0;
    until_state(4'd4, 40000, n);
    wait_words(1);
    check(state == 4'd4 && n_clear >= 1, $sformatf("VERIFY entered with a clear of the checker (state %0d, clears %0d, n %0d)", state, n_clear, n));
    fork
      begin : errs
        forever begin repeat (1000) @(negedge clk); err_inc = 1'b1; @(negedge clk); err_inc = 1'b0; end
      end
      begin until_state(4'd6, 20000, n); disable errs; end
    join
    err_inc = 1'b0;
    check(fail_step == 4'd4 && !done && n >= 7998 && n <= 8002,
          $sformatf("VERIFY time-out with errors: fail_step %0d after %0d, done %0d", fail_step, n, done));

    // 5. good path, with one error in the window and a frequency offset's votes (balanced on average, one word
    // in four one-sided: 8 early, then 8 late, then 4 and 4 twice)
    @(negedge clk); restart = 1'b1; @(negedge clk); restart = 1'b0;
    fork
      begin : offset
        forever begin @(negedge clk); early = 5'd8; late = 5'd0; @(negedge clk); early = 5'd4; late = 5'd4;
                      @(negedge clk); early = 5'd0; late = 5'd8; @(negedge clk); early = 5'd4; late = 5'd4; end
      end
      begin until_state(4'd2, 20000, n); disable offset; end
    join
    early = 5'd4; late = 5'd4;
    check(state == 4'd2, $sformatf("votes balanced over the window are in lock (ACQ ended after %0d)", n));
    until_state(4'd4, 40000, n);
    wait_words(1000);
    @(negedge clk); err_inc = 1'b1; @(negedge clk); err_inc = 1'b0;
    until_state(4'd5, 20000, n);
    check(done && !failed && fail_step == 0, "done after the VERIFY window");
    check(n >= 2998 && n <= 3003, $sformatf("an error restarts the verify window: done %0d words after it", n));
    check(adapt_track && !adapt_hold && !cdr_hold && pd_en, "mode 0: background tracking after done");
    mode = 2'd1; #0.1;
    check(!adapt_track && adapt_hold && cdr_hold, "mode 1: every code held after done");
    mode = 2'd0;
    wait_words(10000);
    check(done && state == 4'd5, "done holds (no time-out after done)");

    // 6. frozen and back
    n = n_init;
    mode = 2'd2; wait_words(2);
    check(frozen && cdr_load && !pd_en && adapt_hold && !done && state == 4'd7, "frozen: codes loaded, loops held");
    @(negedge clk); restart = 1'b1; @(negedge clk); restart = 1'b0; wait_words(2);
    check(state == 4'd7, "restart in frozen stays frozen");
    mode = 2'd0; wait_words(2);
    check(state == 4'd1 && n_init == n + 1, "leaving frozen starts a new training");
    // 7. not locked in VERIFY: no done
    prbs_locked = 1'b1;
    until_state(4'd4, 40000, n);
    prbs_locked = 1'b0;
    until_state(4'd6, 20000, n);
    check(fail_step == 4'd4 && !done, "VERIFY without lock ends in a time-out, never in done");
    // 8. reset in mid-step
    @(negedge clk); restart = 1'b1; @(negedge clk); restart = 1'b0; wait_words(50);
    rst_n = 1'b0; #2; check(state == 0 && !failed && !done && fail_step == 0, "reset: IDLE, flags clear");
    rst_n = 1'b1; wait_words(2);
    check(state == 4'd1, "after a reset in mid-run: ACQ again");
    $display("%0d passed, %0d failed", passed, nfail);
    $finish;
  end
endmodule
