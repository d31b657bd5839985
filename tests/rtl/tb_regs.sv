// tb_regs: self-checking bench of the register block against the register map of docs/logic.md: reset
// values, write and read-back of every read-write field (two patterns, so a stuck or swapped bit shows), the
// write-one pulses, read-only registers ignoring writes, the status and read-back fields in their bit places,
// the counter snapshot and unmapped addresses reading 0; a time-out or VERIFY_WORDS beyond its 20 bits saturates and
// sets STATUS.reg_sat (never truncated); a CDR_GAINS write with ki_shift < kp_shift + 4 is refused with
// STATUS.gains_refused (at the bound accepted, one below it refused, at both ends of kp_shift's range);
// CTRL.flags_clear clears both; the loss-of-lock fields in STATUS and LOL.
`timescale 1ns/1ps
module tb_regs;
  logic clk = 1'b0, rst_n = 1'b0;
  logic reg_we = 1'b0;
  logic [5:0] reg_addr = '0;
  logic [31:0] reg_wdata = '0, reg_rdata;
  logic [1:0] mode;
  logic prbs_sel31, lol_retrain, restart, prbs_clear, flags_clear;
  logic [3:0] ovr_cs, cs_init, kp_shift, ki_shift;
  logic [6:0] ovr_alpha, ovr_dlev, alpha_init;
  logic ovr_dlev_neg;
  logic [5:0] ovr_pii, ovr_pia;
  logic [19:0] verify_words, to_acq, to_adapt, to_settle, to_verify;
  // status inputs
  logic done = 0, failed = 0, prbs_locked = 0, adapt_busy = 0, adapt_done = 0, xing_edge = 0, dlev_neg = 0;
  logic dlev_sat = 0, range_fail = 0;
  logic [15:0] sat_mask = 0;
  logic lol = 0;
  logic [15:0] lol_count = 0;
  logic [3:0] lol_causes = 0;
  logic [3:0] fail_step = 0, train_state = 0, adapt_state = 0, cs = 0;
  logic [6:0] alpha = 0, dlev = 0;
  logic [5:0] pii = 0, piq = 0, pia = 0;
  logic signed [5:0] pia_off = 0;
  logic [19:0] step_count = 0;
  logic [47:0] bit_count = 0;
  logic [31:0] err_count = 0;
  logic signed [17:0] thick_best = 0;
  logic signed [16:0] vamp = 0, cdr_integ = 0;
  logic [15:0] track_cycles = 0;
  logic [4:0] pd_early = 0, pd_late = 0;
  logic [20:0] cdr_phase = 0;

  regs dut (.*);

  always #1 clk = ~clk;

  int passed = 0, nfail = 0;
  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin nfail++; $display("FAIL: %s", what); end
  endtask

  task automatic wr(input logic [5:0] ad, input logic [31:0] v);
    @(negedge clk); reg_we = 1'b1; reg_addr = ad; reg_wdata = v;
    @(negedge clk); reg_we = 1'b0;
  endtask
  task automatic rd(input logic [5:0] ad, output logic [31:0] v);
    @(negedge clk); reg_addr = ad; #0.1; v = reg_rdata;
  endtask

  // read-write registers: address, mask of the defined bits, reset value
  logic [5:0]  rw_ad [14];
  logic [31:0] rw_mask [14];
  logic [31:0] rw_rst [14];
  string       rw_name [14];
  task automatic set_rw(input int i, input logic [5:0] ad, input logic [31:0] m, input logic [31:0] r,
                        input string n);
    rw_ad[i] = ad; rw_mask[i] = m; rw_rst[i] = r; rw_name[i] = n;
  endtask
  logic [31:0] v;
  initial begin
    set_rw(0, 6'h00, 32'h0000_000F, 32'h0000_0000, "CTRL (mode, prbs_sel31, lol_retrain)");
    set_rw(1, 6'h08, 32'h0000_000F, 32'd15, "OVR_CS");
    set_rw(2, 6'h09, 32'h0000_007F, 32'd38, "OVR_ALPHA");
    set_rw(3, 6'h0A, 32'h0000_00FF, 32'd0, "OVR_DLEV");
    set_rw(4, 6'h0B, 32'h0000_003F, 32'd0, "OVR_PII");
    set_rw(5, 6'h0C, 32'h0000_003F, 32'd0, "OVR_PIA");
    set_rw(6, 6'h0D, 32'h0000_7F0F, 32'h0000_2608, "INIT");
    set_rw(7, 6'h0E, 32'h0000_00FF, 32'h0000_00D6, "CDR_GAINS");
    set_rw(8, 6'h0F, 32'h000F_FFFF, 32'd4096, "VERIFY_WORDS");
    set_rw(9, 6'h10, 32'h000F_FFFF, 32'd100000, "TO_ACQ");
    set_rw(10, 6'h11, 32'h000F_FFFF, 32'd400000, "TO_ADAPT");
    set_rw(11, 6'h12, 32'h000F_FFFF, 32'd50000, "TO_SETTLE");
    set_rw(12, 6'h13, 32'h000F_FFFF, 32'd200000, "TO_VERIFY");
    set_rw(13, 6'h1C, 32'hFFFF_FFFF, 32'd0, "SCRATCH");
    #3 rst_n = 1'b1;
    // reset values
    for (int i = 0; i < 14; i++) begin
      rd(rw_ad[i], v);
      check(v == rw_rst[i], $sformatf("reset value of %s: %h, expected %h", rw_name[i], v, rw_rst[i]));
    end
    check(mode == 0 && !prbs_sel31 && !lol_retrain && ovr_cs == 15 && ovr_alpha == 38 && cs_init == 8 &&
          alpha_init == 38 && kp_shift == 6 && ki_shift == 13 && to_acq == 100000 && to_adapt == 400000 &&
          to_settle == 50000 && to_verify == 200000 && verify_words == 4096, "reset values at the outputs");
    check(to_acq + to_adapt + to_settle + to_verify <= 750000, "time-outs fit 1.5 ms (750,000 words) in all");
    rd(6'h1F, v); check(v == 32'h5AB0_0002, $sformatf("ID reads %h", v));
    // write and read back two patterns (inside each register's bits: the 20-bit registers' patterns are masked,
    // a wider write saturates, below; CDR_GAINS's second pattern has ki_shift 5 < kp_shift 10 + 4, refused, and
    // its own second value is 0xFA, kp_shift 10 and ki_shift 15, so that every bit of kp_shift reads 0 and 1)
    // (CTRL without its write-one bits 11:8)
    for (int i = 0; i < 14; i++) begin
      logic [31:0] w1p;
      w1p = (i == 0) ? ~32'h0000_0F00 : 32'hFFFF_FFFF;
      wr(rw_ad[i], 32'hA5A5_A5A5 & w1p & rw_mask[i]); rd(rw_ad[i], v);
      check(v == (32'hA5A5_A5A5 & w1p & rw_mask[i]), $sformatf("%s read back %h", rw_name[i], v));
      if (i == 7) begin
        wr(rw_ad[i], 32'h0000_005A); rd(rw_ad[i], v);
        check(v == 32'hA5, $sformatf("CDR_GAINS: ki 5 < kp 10 + 4 refused, %h kept (%h)", 32'hA5, v));
        wr(rw_ad[i], 32'h0000_00FA); rd(rw_ad[i], v);
        check(v == 32'hFA, $sformatf("CDR_GAINS read back %h", v));
      end else begin
        wr(rw_ad[i], 32'h5A5A_5A5A & w1p & rw_mask[i]); rd(rw_ad[i], v);
        check(v == (32'h5A5A_5A5A & w1p & rw_mask[i]), $sformatf("%s read back %h", rw_name[i], v));
      end
    end
    rd(6'h01, v); check(v[24] && !v[23], $sformatf("STATUS.gains_refused after the refused write, reg_sat clear (%h)", v));
    wr(6'h00, 32'h0000_0800); rd(6'h01, v); check(!v[24] && !v[23], $sformatf("flags_clear clears gains_refused (%h)", v));
    // 20-bit registers: the largest value fits, a wider write saturates there and is flagged
    wr(6'h10, 32'h000F_FFFF); rd(6'h10, v); rd(6'h01, reg_wdata);
    check(v == 32'hF_FFFF && !reg_wdata[23], $sformatf("TO_ACQ holds 1,048,575 unflagged (%h)", v));
    wr(6'h10, 32'd1048576); rd(6'h10, v);
    check(v == 32'hF_FFFF, $sformatf("TO_ACQ: 1,048,576 saturates to 1,048,575, not truncated to 0 (%h)", v));
    rd(6'h01, v); check(v[23] && !v[24], $sformatf("STATUS.reg_sat after the saturated write (%h)", v));
    wr(6'h00, 32'h0000_0800); rd(6'h01, v); check(!v[23], "flags_clear clears reg_sat");
    for (int a = 6'h0F; a <= 6'h13; a++) begin
      wr(6'(a), 32'hFFFF_FFFF); rd(6'(a), v); rd(6'h01, reg_wdata);
      check(v == 32'hF_FFFF && reg_wdata[23], $sformatf("register %h: 0xFFFFFFFF saturates (%h), flagged", a, v));
      wr(6'h00, 32'h0000_0800);
      wr(6'(a), 32'h0010_0005); rd(6'(a), v);
      check(v == 32'hF_FFFF, $sformatf("register %h: 0x100005 saturates, not truncated to 5 (%h)", a, v));
      wr(6'h00, 32'h0000_0800);
    end
    check(to_acq == 20'hFFFFF && to_verify == 20'hFFFFF && verify_words == 20'hFFFFF, "saturated values at the outputs");
    // CDR gains: ki_shift = kp_shift + 4 (the bound) accepted, kp_shift + 3 refused with the gains kept at the
    // outputs and STATUS.gains_refused set, at kp_shift 7, at the lowest (0) and at the highest that the bound
    // lets ki_shift reach (11); kp = ki (an unstable loop) refused
    begin
      logic [7:0] acc_g [4] = '{8'hB7, 8'h40, 8'hFB, 8'hD9};   // ki, kp: 11, 7; 4, 0; 15, 11; 13, 9
      logic [7:0] ref_g [4] = '{8'hA7, 8'h30, 8'hEB, 8'hC9};   // ki one below each: 10, 7; 3, 0; 14, 11; 12, 9
      for (int k = 0; k < 4; k++) begin
        wr(6'h00, 32'h0000_0800);
        wr(6'h0E, 32'(acc_g[k])); rd(6'h01, v);
        check(kp_shift == acc_g[k][3:0] && ki_shift == acc_g[k][7:4] && !v[24],
              $sformatf("CDR_GAINS ki %0d = kp %0d + 4 accepted (kp %0d ki %0d, STATUS %h)", acc_g[k][7:4], acc_g[k][3:0], kp_shift, ki_shift, v));
        wr(6'h0E, 32'(ref_g[k])); rd(6'h01, v);
        check(kp_shift == acc_g[k][3:0] && ki_shift == acc_g[k][7:4] && v[24],
              $sformatf("CDR_GAINS ki %0d = kp %0d + 3 refused, %h kept (kp %0d ki %0d, STATUS %h)", ref_g[k][7:4], ref_g[k][3:0], acc_g[k], kp_shift, ki_shift, v));
        rd(6'h0E, v); check(v == 32'(acc_g[k]), $sformatf("CDR_GAINS reads %h after the refused write", v));
      end
      wr(6'h00, 32'h0000_0800);
      wr(6'h0E, 32'h0000_00CC); rd(6'h01, v);
      check(kp_shift == 9 && ki_shift == 13 && v[24], $sformatf("CDR_GAINS kp = ki = 12 refused (kp %0d ki %0d)", kp_shift, ki_shift));
      wr(6'h0E, 32'h0000_00FC); rd(6'h01, v);
      check(kp_shift == 9 && ki_shift == 13 && v[24], "CDR_GAINS kp 12 refused: no ki_shift reaches 16");
    end
    wr(6'h0E, 32'h0000_0FD6); check(kp_shift == 6 && ki_shift == 13, "CDR_GAINS reset values written again");
    wr(6'h00, 32'h0000_0800);
    // flags_clear: a pulse
    begin
      int n_fc;
      n_fc = 0;
      fork
        begin repeat (6) begin @(posedge clk); #0.1; n_fc += flags_clear; end end
        wr(6'h00, 32'h0000_0800);
      join
      check(n_fc == 1, $sformatf("flags_clear pulses once (%0d)", n_fc));
    end
    // loss of lock: STATUS.lol in bit 22, LOL = causes 19:16 and count 15:0, read-only
    lol = 1'b1; lol_count = 16'h1234; lol_causes = 4'hA;
    rd(6'h01, v); check(v[22] && !v[23] && !v[24], $sformatf("STATUS.lol in bit 22 (%h)", v));
    wr(6'h21, 32'hFFFF_FFFF); rd(6'h21, v); check(v == 32'h000A_1234, $sformatf("LOL read-back, read-only (%h)", v));
    lol = 1'b0; lol_count = 16'd0; lol_causes = 4'h0;
    // fields reach their outputs in place
    wr(6'h00, 32'h0000_0006); check(mode == 2 && prbs_sel31 && !lol_retrain, "CTRL fields at the outputs");
    wr(6'h00, 32'h0000_0009); check(mode == 1 && !prbs_sel31 && lol_retrain, "CTRL.lol_retrain at its output");
    wr(6'h0A, 32'h0000_00D5); check(ovr_dlev == 7'h55 && ovr_dlev_neg, "OVR_DLEV magnitude and sign");
    wr(6'h0D, 32'h0000_2A07); check(cs_init == 7 && alpha_init == 7'h2A, "INIT fields");
    wr(6'h0E, 32'h0000_00B3); check(kp_shift == 3 && ki_shift == 11, "CDR gain fields");
    wr(6'h10, 32'h0001_2345); check(to_acq == 20'h12345, "TO_ACQ field");
    // write-one pulses: one word clock, read 0
    begin
      int n_restart, n_clear;
      n_restart = 0; n_clear = 0;
      fork
        begin repeat (6) begin @(posedge clk); #0.1; n_restart += restart; n_clear += prbs_clear; end end
        wr(6'h00, 32'h0000_0306);
      join
      check(n_restart == 1 && n_clear == 1, $sformatf("restart and clear pulse once (%0d, %0d)", n_restart, n_clear));
      rd(6'h00, v); check(v == 32'h6, $sformatf("write-one bits read 0 (%h)", v));
      check(mode == 2, "a pulse write keeps the other CTRL fields as written");
    end
    // read-only registers ignore writes and show their inputs
    cs = 4'd9; alpha = 7'd33; dlev = 7'd70; dlev_neg = 1'b1; pii = 6'd40; piq = 6'd56; pia = 6'd45;
    pia_off = -6'sd3; step_count = 20'd777; done = 1'b1; fail_step = 4'd0; train_state = 4'd5;
    prbs_locked = 1'b1; adapt_done = 1'b1; adapt_state = 4'd8; xing_edge = 1'b1;
    thick_best = -18'sd5; vamp = 17'sd12345; cdr_integ = -17'sd7; track_cycles = 16'd99;
    pd_early = 5'd7; pd_late = 5'd3; cdr_phase = 21'h1ABCDE;
    wr(6'h02, 32'hFFFF_FFFF); rd(6'h02, v); check(v == 9, $sformatf("CS read-back %h", v));
    rd(6'h03, v); check(v == 33, "ALPHA read-back");
    rd(6'h04, v); check(v == 32'hC6, $sformatf("DLEV read-back %h", v));
    rd(6'h05, v); check(v == {18'd0, 6'd56, 2'd0, 6'd40}, $sformatf("PII/PIQ read-back %h", v));
    rd(6'h06, v); check(v == {18'd0, 6'b111101, 2'd0, 6'd45}, $sformatf("PIA read-back %h", v));
    rd(6'h07, v); check(v == 777, "STEP_COUNT read-back");
    rd(6'h01, v);
    check(v == {12'd0, 4'd8, 1'b1, 1'b1, 1'b0, 1'b1, 4'd5, 4'd0, 2'd0, 1'b0, 1'b1}, $sformatf("STATUS %h", v));
    dlev_sat = 1'b1;
    rd(6'h01, v); check(v[20] && v[19:16] == 8, $sformatf("STATUS dlev_sat in bit 20 (%h)", v));
    dlev_sat = 1'b0;
    range_fail = 1'b1;
    rd(6'h01, v); check(v[21] && !v[20] && v[19:16] == 8, $sformatf("STATUS adapt_range_fail in bit 21 (%h)", v));
    range_fail = 1'b0;
    sat_mask = 16'hC001;
    wr(6'h20, 32'hFFFF_FFFF); rd(6'h20, v); check(v == 32'h0000_C001, $sformatf("SAT_CS read-back, read-only (%h)", v));
    sat_mask = 16'h0300;
    rd(6'h20, v); check(v == 32'h0000_0300, $sformatf("SAT_CS follows its input (%h)", v));
    done = 1'b0; failed = 1'b1; fail_step = 4'd3; train_state = 4'd6;
    rd(6'h01, v); check(v[1] && !v[0] && v[7:4] == 3 && v[11:8] == 6, $sformatf("STATUS failed %h", v));
    rd(6'h18, v); check(v == 32'hFFFF_FFFB, "THICK sign-extended");
    rd(6'h19, v); check(v == 12345, "VAMP");
    rd(6'h1A, v); check(v == 32'hFFFF_FFF9, "CDR_INTEG sign-extended");
    rd(6'h1B, v); check(v == 99, "TRACK");
    rd(6'h1D, v); check(v == {19'd0, 5'd3, 3'd0, 5'd7}, "PD votes");
    rd(6'h1E, v); check(v == 32'h001ABCDE, "CDR phase");
    // counters: snapshot on CTRL.snap, live error count
    bit_count = 48'h1234_5678_9ABC; err_count = 32'd42;
    rd(6'h14, v); check(v == 0, "bit count snapshot 0 before a snap");
    rd(6'h17, v); check(v == 42, "live error count");
    wr(6'h00, 32'h0000_0402); @(negedge clk);
    bit_count = 48'hFFFF_FFFF_FFFF; err_count = 32'd43;
    rd(6'h14, v); check(v == 32'h5678_9ABC, $sformatf("BITS_LO snapshot %h", v));
    rd(6'h15, v); check(v == 32'h0000_1234, $sformatf("BITS_HI snapshot %h", v));
    rd(6'h16, v); check(v == 42, "ERRS snapshot");
    // unmapped addresses read 0 and ignore writes
    wr(6'h30, 32'hFFFF_FFFF); rd(6'h30, v); check(v == 0, "unmapped 0x30 reads 0");
    rd(6'h22, v); check(v == 0, "unmapped 0x22 reads 0");
    // reset in mid-run restores the reset values
    rst_n = 1'b0; #2 rst_n = 1'b1;
    rd(6'h1C, v); check(v == 0, "reset clears SCRATCH");
    rd(6'h00, v); check(v == 32'h0, "reset restores CTRL");
    rd(6'h10, v); check(v == 100000, "reset restores TO_ACQ");
    $display("%0d passed, %0d failed", passed, nfail);
    $finish;
  end
endmodule
