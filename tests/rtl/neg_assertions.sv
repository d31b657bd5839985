// neg_assertions: the negative tests of the logic's assertions (rtl/*.sv, `ifndef SYNTHESIS): for each
// assertion a case that forces the logic's signals into the state the assertion forbids, so that it must fire.
// Each case prints `neg_case NAME begin`, forces, runs a few word clocks, holds the logic in reset, prints
// `neg_case NAME end` and releases; NAME is the assertion the case must fire (others may fire with it inside the
// case). Outside the cases nothing may fire. This bench makes assertions fire on purpose, so it is not one of
// the RTL testbenches (tests/rtl/tb_*.sv, whose logs must hold no assertion): tests/python/test_rtl_assertions.py
// compiles and runs it in Icarus and reads its log. Cases that need a state that no force can reach (an
// enumerated state register out of its states, a step counted past its time-out) are planted bugs in a copy of
// the logic there (tests/rtl/neg/*.patch), each run with this bench's case of the same name (+case=NAME).
`timescale 1ps/1ps
module neg_assertions;
  logic ck2 = 1'b0, rst_n = 1'b0;
  logic [7:0] d = '0, e = '0;
  logic [1:0] a = '0;
  logic clk_word;
  logic reg_we = 1'b0;
  logic [5:0] reg_addr = 6'h01;
  logic [31:0] reg_wdata = '0, reg_rdata;
  logic [3:0] cs;
  logic [6:0] alpha, dlev;
  logic dlev_neg;
  logic [5:0] pii, piq, pia;
  logic done, failed;
  logic [3:0] fail_step;

  stabaud_logic dut (.*);

  always #250 ck2 = ~ck2;   // 2 GHz

  // a little traffic (a fixed pattern with transitions), so that the phase detector votes now and then
  logic [7:0] pat = 8'b0011_0110;
  always @(posedge ck2) begin
    pat <= {pat[6:0], pat[7]};
    d <= pat; e <= ~pat; a <= pat[1:0];
  end

  task automatic words(input int n);
    repeat (n) @(posedge clk_word);
  endtask
  task automatic wr(input logic [5:0] ad, input logic [31:0] v);
    @(negedge clk_word); reg_we = 1'b1; reg_addr = ad; reg_wdata = v;
    @(negedge clk_word); reg_we = 1'b0; reg_addr = 6'h01;
  endtask

  string only = "";          // +case=NAME: run that case alone (a planted bug's run)
  int clean_words = 3000;    // +clean=N: the clean stretch's words
  function automatic bit want(input string name);
    return only == "" || only == name;
  endfunction
  int n_cases = 0;
  task automatic start(input string name);
    $display("neg_case %s begin", name);
    n_cases++;
  endtask
  // the end of a case: the logic held in reset while the forces still hold, then released
  task automatic stop(input string name);
    #1000 rst_n = 1'b0;
    #4000 $display("neg_case %s end", name);
  endtask
  task automatic restart();
    #1000 rst_n = 1'b1;
    words(40);
  endtask

  initial begin
    void'($value$plusargs("case=%s", only));
    void'($value$plusargs("clean=%d", clean_words));
    #2000 rst_n = 1'b1;
    words(40);
    // a clean stretch: nothing may fire
    $display("neg_clean begin");
    words(clean_words);
    $display("neg_clean end");

    // ---- cdr_filter
    if (want("a_pii_step")) begin
      start("a_pii_step");
      force dut.u_cdr.phase_q = {6'd20, 15'h4000};   // the code jumps 20 codes with no load
      words(2); release dut.u_cdr.phase_q; words(4);
      stop("a_pii_step"); restart();
    end
    // ---- dlev_loop
    if (want("a_dlev_acc_range")) begin
      start("a_dlev_acc_range");
      force dut.u_dlev.acc = 17'sd40000;             // beyond +127 codes (32512)
      words(4); stop("a_dlev_acc_range"); release dut.u_dlev.acc; restart();
    end
    if (want("a_dlev_dac_range")) begin
      start("a_dlev_dac_range");
      force dut.u_dlev.code = -8'sd128;
      words(4); stop("a_dlev_dac_range"); release dut.u_dlev.code; restart();
    end
    // ---- adapt
    if (want("a_adapt_off_range")) begin
      start("a_adapt_off_range");
      force dut.u_adapt.pia_off = 6'sd20;
      words(4); stop("a_adapt_off_range"); release dut.u_adapt.pia_off; restart();
    end
    if (want("a_adapt_alpha_range")) begin
      start("a_adapt_alpha_range");
      force dut.u_adapt.alpha = 7'd100;              // above its start (38) and 64
      words(4); stop("a_adapt_alpha_range"); release dut.u_adapt.alpha; restart();
    end
    if (want("a_adapt_cs_range")) begin
      start("a_adapt_cs_range");
      force dut.u_adapt.cs = 4'd15;                  // above its start (8)
      words(4); stop("a_adapt_cs_range"); release dut.u_adapt.cs; restart();
    end
    // a_adapt_state: a planted bug (an enumerated state out of its states)
    if (only == "a_adapt_state") begin
      start("a_adapt_state");
      words(200); stop("a_adapt_state"); restart();
    end
    // ---- train_seq
    if (want("a_seq_flags")) begin
      start("a_seq_flags");
      force dut.u_seq.done = 1'b1; force dut.u_seq.failed = 1'b1;
      words(4); stop("a_seq_flags"); release dut.u_seq.done; release dut.u_seq.failed; restart();
    end
    // a_seq_state: a planted bug; a_seq_timeout: a planted bug (the step fails late), its time-out shortened here
    if (only == "a_seq_state") begin
      start("a_seq_state");
      words(200); stop("a_seq_state"); restart();
    end
    if (only == "a_seq_timeout") begin
      start("a_seq_timeout");
      wr(6'h00, 32'h0000_0100);                      // restart: ACQ from its first word
      wr(6'h10, 32'd300);                            // TO_ACQ 300 words
      words(600); stop("a_seq_timeout"); restart();
    end
    // ---- the top
    if (want("a_top_pii_step")) begin
      start("a_top_pii_step");
      force dut.pii = 6'd40;
      words(4); stop("a_top_pii_step"); release dut.pii; restart();
    end
    if (want("a_top_piq")) begin
      start("a_top_piq");
      force dut.piq = 6'd0;
      words(4); stop("a_top_piq"); release dut.piq; restart();
    end
    if (want("a_top_dlev_range")) begin
      start("a_top_dlev_range");
      force dut.dlev = 7'd99;
      words(4); stop("a_top_dlev_range"); release dut.dlev; restart();
    end
    if (want("a_top_codes_known")) begin
      start("a_top_codes_known");
      force dut.cs = 4'bxxxx;
      words(4); stop("a_top_codes_known"); release dut.cs; restart();
    end
    if (want("a_top_fail_step")) begin
      start("a_top_fail_step");
      force dut.fail_step = 4'd9;
      words(4); stop("a_top_fail_step"); release dut.fail_step; restart();
    end
    if (want("a_top_pia_window")) begin
      start("a_top_pia_window");
      force dut.pia = dut.pii + 6'd32;                // 32 codes from pii
      words(4); stop("a_top_pia_window"); release dut.pia; restart();
    end
    // ---- DONE's loop states: DONE forced, then the state; lol (the monitor's flag) is 0 before it
    if (want("a_done_integ_off_rail")) begin
      start("a_done_integ_off_rail");
      force dut.seq_done = 1'b1; words(8);
      force dut.cdr_integ = 17'sd32767;
      words(4); stop("a_done_integ_off_rail"); release dut.seq_done; release dut.cdr_integ; restart();
    end
    if (want("a_done_dlev_window")) begin
      start("a_done_dlev_window");
      force dut.seq_done = 1'b1; force dut.adapt_track = 1'b1; words(8);
      force dut.dl_code = 8'sd127;
      words(4); stop("a_done_dlev_window");
      release dut.seq_done; release dut.adapt_track; release dut.dl_code; restart();
    end
    if (want("a_done_alpha_not_end")) begin
      start("a_done_alpha_not_end");
      force dut.seq_done = 1'b1; words(8);
      force dut.ad_alpha = 7'd0;
      words(4); stop("a_done_alpha_not_end"); release dut.seq_done; release dut.ad_alpha; restart();
    end
    if (want("a_done_pia_off_not_end")) begin
      start("a_done_pia_off_not_end");
      force dut.seq_done = 1'b1; words(8);
      force dut.pia_off = 6'sd12;
      words(4); stop("a_done_pia_off_not_end"); release dut.seq_done; release dut.pia_off; restart();
    end
    if (want("a_done_votes_bounded")) begin
      // one-sided votes for a whole span with a monitor that misses them (its flag held at 0)
      start("a_done_votes_bounded");
      force dut.lol = 1'b0;
      force dut.seq_done = 1'b1; force dut.adapt_track = 1'b1;
      force dut.pd_early = 5'd12; force dut.pd_late = 5'd1;
      words(1100); stop("a_done_votes_bounded");
      release dut.lol; release dut.seq_done; release dut.adapt_track; release dut.pd_early; release dut.pd_late;
      restart();
    end
    if (want("a_done_alpha_tracks")) begin
      // tracking maxima of Vamp / 2 = 39 codes while alpha stays at 20: from the fifth one on
      start("a_done_alpha_tracks");
      force dut.seq_done = 1'b1; force dut.adapt_track = 1'b1; force dut.ad_alpha = 7'd20;
      force dut.vamp = 17'sd20000; words(8);
      force dut.adapt_vamp_new = 1'b1;
      words(8); stop("a_done_alpha_tracks");
      release dut.seq_done; release dut.adapt_track; release dut.ad_alpha; release dut.vamp;
      release dut.adapt_vamp_new; restart();
    end
    if (want("a_done_no_reload")) begin
      start("a_done_no_reload");
      force dut.seq_done = 1'b1; words(8);
      force dut.fa_fast = 1'b1;
      words(4); stop("a_done_no_reload"); release dut.seq_done; release dut.fa_fast; restart();
    end
    $display("neg_cases = %0d", n_cases);
    $finish;
  end
endmodule
