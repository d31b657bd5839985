// Self-checking testbench of pattern_pd: hand-made words with known early and late votes of both patterns and
// both signs and unequal counts, patterns across the word boundary, words that must not vote, the largest vote
// (+16 and -16), en = 0, the 4-bit pattern option (PAT4 = 1), a random comparison with a reference model, and a
// sampled waveform through a loop-unrolled DFE at +-alpha that must vote early before the lock point and late
// after it. Ends with "N passed, M failed"; $fatal (non-zero exit) on any failure.
`timescale 1ps/1ps
`default_nettype none

module tb_pattern_pd;
  localparam int TW = 2000;   // ps, 500 MHz word clock

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        en = 1'b1;
  logic [31:0] word_d = '0, word_e = '0;
  wire  [4:0]  early3, late3, early4, late4;
  wire  signed [5:0] vote3, vote4;

  pattern_pd #(.PAT4(1'b0)) dut3 (.clk(clk), .rst_n(rst_n), .en(en), .word_d(word_d), .word_e(word_e),
                                  .early(early3), .late(late3), .vote(vote3));
  pattern_pd #(.PAT4(1'b1)) dut4 (.clk(clk), .rst_n(rst_n), .en(en), .word_d(word_d), .word_e(word_e),
                                  .early(early4), .late(late4), .vote(vote4));

  function automatic bit known(input logic [255:0] v);
    return (^v) !== 1'bx;
  endfunction

  int n_pass = 0, n_fail = 0;
  task automatic check(input bit ok, input string what);
    if (ok) n_pass++;
    else begin
      n_fail++;
      if (n_fail < 30) $display("FAIL: %s", what);
    end
  endtask

  // word from a string of '0'/'1', character i = bit i (bit 0 the earliest); '_' is ignored
  function automatic logic [31:0] w(input string s);
    int j;
    w = '0;
    j = 0;
    for (int i = 0; i < s.len(); i++) begin
      if (s[i] == "1") begin w[j] = 1'b1; j++; end
      else if (s[i] == "0") begin j++; end
    end
    if (j != 32) $fatal(1, "word string '%s' has %0d bits", s, j);
  endfunction

  // reference model over the whole stream: bits sd[n], se[n], n = 0 .. 32*nw - 1
  logic sd [0:32*700-1];
  logic se [0:32*700-1];
  // votes that the word presented m-th (m = 0 first) yields: centres 32m - 1 .. 32m + 30
  task automatic ref_votes(input int m, input bit pat4, output int ea, output int la);
    ea = 0; la = 0;
    for (int n = 32 * m - 1; n <= 32 * m + 30; n++) begin
      logic p2, p1, p0, q1;
      p2 = (n >= 2) ? sd[n-2] : 1'b0;
      p1 = (n >= 1) ? sd[n-1] : 1'b0;
      if (n < 0) continue;
      p0 = sd[n];
      q1 = sd[n+1];
      if (p1 != p0 && q1 == p0 && (!pat4 || p2 == p1)) begin
        if (se[n] == p0) la++; else ea++;
      end
    end
  endtask

  int m_word = 0;     // words presented since reset
  // present a word, clock it, and return the votes it produced (registered: visible after the edge)
  task automatic present(input logic [31:0] dw, input logic [31:0] ew);
    word_d = dw;
    word_e = ew;
    for (int k = 0; k < 32; k++) begin sd[32*m_word + k] = dw[k]; se[32*m_word + k] = ew[k]; end
    #(TW/2) clk = 1'b1;
    #1;
    m_word++;
    #(TW/2 - 1) clk = 1'b0;
  endtask

  task automatic expect3(input int ea, input int la, input string what);
    check(early3 == 5'(ea) && late3 == 5'(la) && vote3 == 6'(ea - la),
          $sformatf("%s: PAT4=0 early %0d late %0d vote %0d, expected %0d %0d %0d", what, early3, late3, vote3,
                    ea, la, ea - la));
  endtask
  task automatic expect4(input int ea, input int la, input string what);
    check(early4 == 5'(ea) && late4 == 5'(la) && vote4 == 6'(ea - la),
          $sformatf("%s: PAT4=1 early %0d late %0d vote %0d, expected %0d %0d %0d", what, early4, late4, vote4,
                    ea, la, ea - la));
  endtask
  // both detectors against the reference model for the word just presented
  task automatic expect_ref(input string what);
    int ea, la;
    ref_votes(m_word - 1, 1'b0, ea, la);
    expect3(en ? ea : 0, en ? la : 0, what);
    ref_votes(m_word - 1, 1'b1, ea, la);
    expect4(en ? ea : 0, en ? la : 0, what);
  endtask

  // waveform through a loop-unrolled DFE: bit centres at n*T with x(n) = b(n) + H1 b(n-1) (b = +-1), linear
  // between centres; sampled at n*T + tau; comparators h = x > +ALPHA, l = x > -ALPHA; d = prev ? h : l,
  // e = prev ? l : h. Returns the sums of early and late votes over the words.
  localparam real H1 = 0.25, ALPHA = 0.4;
  task automatic waveform_votes(input real tau, input int nw, output int se_sum, output int sl_sum);
    logic b [0:32*64+2];
    real  xc [0:32*64+2];
    logic dec_prev;
    se_sum = 0; sl_sum = 0;
    for (int n = 0; n < 32 * nw + 2; n++) b[n] = 1'($urandom);
    for (int n = 0; n < 32 * nw + 2; n++)
      xc[n] = (b[n] ? 1.0 : -1.0) + H1 * ((n > 0) ? (b[n-1] ? 1.0 : -1.0) : -1.0);
    dec_prev = 1'b0;
    for (int m = 0; m < nw; m++) begin
      logic [31:0] dw, ew;
      for (int k = 0; k < 32; k++) begin
        int  n;
        real x;
        logic h, l;
        n = 32 * m + k + 1;
        if (tau < 0.0) x = xc[n] + tau * (xc[n] - xc[n-1]);
        else           x = xc[n] + tau * (xc[n+1] - xc[n]);
        h = (x > ALPHA);
        l = (x > -ALPHA);
        dw[k] = dec_prev ? h : l;
        ew[k] = dec_prev ? l : h;
        dec_prev = dw[k];
      end
      present(dw, ew);
      if (m > 0) begin se_sum += int'(early3); sl_sum += int'(late3); end
    end
  endtask

  initial begin
    #1 rst_n = 1'b0;
    #10;
    check(known(256'({early3, late3, vote3, early4, late4, vote4})), "outputs unknown during reset");
    check({early3, late3, vote3, early4, late4, vote4} == '0, "outputs not zero during reset");
    #10 rst_n = 1'b1;
    #(TW - 21);

    // 1. all zero: no pattern
    present(32'h0, 32'h0);
    expect3(0, 0, "all zero"); expect4(0, 0, "all zero");
    // 2. known EARLY from 011 (+alpha comparator e = 0): 0 -> 1 at bit 10, e[10] = 0, every other e = 1
    present(w("0000000000_1111111111111111111111"), ~(32'h1 << 10));
    expect3(1, 0, "011 e=0 (early)"); expect4(1, 0, "011 e=0 (early)");
    // 3. known LATE from 011 (e = 1): after the run of ones, 0 at bits 0..14 and 1 from 15; e[15] = 1, other
    //    e = 0: the 011 at bit 15 is late, and so is the 100 at bit 0 (previous bit 1, e[0] = 0)
    present(w("000000000000000_11111111111111111"), 32'h1 << 15);
    expect3(0, 2, "011 e=1 (late), 100 e=0 (late)"); expect4(0, 2, "011 e=1 (late), 100 e=0 (late)");
    // 4. known LATE from 100 (-alpha comparator e = 0): 1 -> 0 at bit 20, e[20] = 0, other e = 1
    present(w("11111111111111111111_000000000000"), ~(32'h1 << 20));
    expect3(0, 1, "100 e=0 (late)"); expect4(0, 1, "100 e=0 (late)");
    // 5. known EARLY from 100 (e = 1): 1 at bits 0..6 (after zeros: 011 at bit 0 with e[0] = 1 is late),
    //    0 from bit 7 with e[7] = 1 (early)
    present(w("1111111_0000000000000000000000000"), (32'h1 << 7) | 32'h1);
    expect3(1, 1, "011 late at bit 0, 100 early at bit 7"); expect4(1, 1, "011 late at bit 0, 100 early at bit 7");
    // 6. unequal counts, early wins: 0011 0011 0011 0000...; 011 at 2, 6, 10 and 100 at 4, 8, 12
    //    e: 2 -> 0 (early), 6 -> 1 (late), 10 -> 0 (early), 4 -> 1 (early), 8 -> 1 (early), 12 -> 0 (late)
    begin
      logic [31:0] ew;
      ew = 32'hFFFF_FFFF;
      ew[2] = 1'b0; ew[6] = 1'b1; ew[10] = 1'b0; ew[4] = 1'b1; ew[8] = 1'b1; ew[12] = 1'b0;
      present(w("0011_0011_0011_0000_0000_0000_0000_0000"), ew);
      expect3(4, 2, "4 early 2 late"); expect4(4, 2, "4 early 2 late");
      // 7. unequal counts, late wins: the same data; 2 -> 1, 6 -> 1, 10 -> 0, 4 -> 0, 8 -> 0, 12 -> 1
      //    (late, late, early, late, late, early)... and bit 2's previous bit is this word's bit -1 = 0
      ew = 32'h0;
      ew[2] = 1'b1; ew[6] = 1'b1; ew[10] = 1'b0; ew[4] = 1'b0; ew[8] = 1'b0; ew[12] = 1'b1;
      present(w("0011_0011_0011_0000_0000_0000_0000_0000"), ew);
      expect3(2, 4, "2 early 4 late"); expect4(2, 4, "2 early 4 late");
    end
    // 8. across the boundary: this word ends ...01 with e[31] = 0; it must not vote for its bit 31 itself
    present(w("0000000000000000000000000000000_1"), 32'h7FFF_FFFF);
    expect3(0, 0, "centre at bit 31 waits for the next word"); expect4(0, 0, "centre at bit 31 waits");
    //    next word all ones, e all ones: the 011 centred on the previous bit 31 reads the previous e[31] = 0: early
    present(32'hFFFF_FFFF, 32'hFFFF_FFFF);
    expect3(1, 0, "011 across the boundary, previous e[31]"); expect4(1, 0, "011 across the boundary");
    //    100 centred on bit 0 (previous bit 31 = 1), e[0] = 0: late; the rest zeros
    present(32'h0, 32'hFFFF_FFFE);
    expect3(0, 1, "100 centred on bit 0"); expect4(0, 1, "100 centred on bit 0");
    // 9. one-UI pulses and single transitions followed by a change vote nothing: 0101... and 0110 0110 ...
    present(32'h5555_5555, 32'h0);
    expect3(0, 0, "0101 pulses, e = 0"); expect4(0, 0, "0101 pulses, e = 0");
    present(32'h5555_5555, 32'hFFFF_FFFF);
    expect3(0, 0, "0101 pulses, e = 1"); expect4(0, 0, "0101 pulses, e = 1");
    // 10. largest votes: 0011 repeated after a word ending in 11: 16 patterns a word (centres 0, 2, .., 30)
    present(32'hFFFF_FFFF, 32'h0);
    //    0011 0011 ...: bit 0 is a 100 centre (previous 1), 011 at 2, 6, .., 30, 100 at 4, 8, .., 28
    //    all early: 011 centres e = 0, 100 centres e = 1
    begin
      logic [31:0] dw, ew;
      dw = w("0011_0011_0011_0011_0011_0011_0011_0011");
      ew = '0;
      for (int c = 0; c < 32; c += 4) ew[c] = 1'b1;   // 100 centres 0, 4, .., 28
      // word ends in 11 and 0 follows in the next word: centre 31 is not a pattern (S[30] = 1)
      present(dw, ew);
      expect3(16, 0, "16 early"); expect4(16, 0, "16 early");
      present(dw, ~ew);
      expect3(0, 16, "16 late"); expect4(0, 16, "16 late");
    end
    // 11. patterns after a 1 UI pulse (1011, 0100): PAT4 = 0 counts them, PAT4 = 1 does not
    //     previous word ends 11; 0101 1111 ...: bit 0 no (S[1] = 1), bit 1: (0,1,0) no, bit 2: S[1]=1,S[2]=0,S[3]=1 no,
    //     bit 3: (0,1,1) 011 with S[1] = 1 != S[2]: PAT4 = 1 rejects; e[3] = 0 -> early
    present(w("0101_1111_1111_1111_1111_1111_1111_1111"), 32'h0);
    expect3(1, 0, "1011: counted with 3-bit patterns"); expect4(0, 0, "1011: not counted with PAT4");
    //     1111 1010 0000 ...: bit 5 (0,1,0) no... bit 6: S[5]=0,S[6]=1,S[7]=0 no; bit 7: (1,0,0) 100 with S[5] = 0
    //     != S[6] = 1: PAT4 rejects; e[7] = 0 -> late
    present(w("1111_1010_0000_0000_0000_0000_0000_0000"), 32'h0);
    expect3(0, 1, "0100: counted with 3-bit patterns"); expect4(0, 0, "0100: not counted with PAT4");
    // 12. en = 0: no votes on the 16-vote word
    en = 1'b0;
    present(32'hFFFF_FFFF, 32'h0);
    present(w("0011_0011_0011_0011_0011_0011_0011_0011"), 32'h1111_1111);
    expect3(0, 0, "en = 0"); expect4(0, 0, "en = 0");
    en = 1'b1;
    // 13. random words against the reference model (both detectors), en toggling now and then
    for (int i = 0; i < 400; i++) begin
      en = ($urandom % 8) != 0;
      present($urandom, $urandom);
      expect_ref($sformatf("random word %0d", i));
    end
    en = 1'b1;
    // 14. sampled waveform through the DFE: early before the lock point, late after it (votes > 0: early)
    begin
      int se_s, sl_s;
      real taus [0:4];
      taus[0] = -0.45; taus[1] = -0.35; taus[2] = -0.05; taus[3] = 0.1; taus[4] = 0.3;
      // near the lock point: the 011 waveform crosses +alpha at -0.175 UI after 00 and -0.233 UI after 10
      // (and the 100 waveform -alpha likewise), so at -0.2 UI both votes come in numbers
      waveform_votes(-0.2, 60, se_s, sl_s);
      $display("tb_pattern_pd: waveform tau = -0.20 UI: early %0d, late %0d over 59 words", se_s, sl_s);
      check(se_s > 100 && sl_s > 100, $sformatf("tau -0.20: early %0d late %0d, expected both", se_s, sl_s));
      for (int t = 0; t < 5; t++) begin
        waveform_votes(taus[t], 60, se_s, sl_s);
        $display("tb_pattern_pd: waveform tau = %5.2f UI: early %0d, late %0d over 59 words", taus[t], se_s, sl_s);
        if (taus[t] < -0.3)
          check(se_s > 300 && sl_s < se_s / 20, $sformatf("tau %0.2f: early %0d late %0d, expected early", taus[t],
                se_s, sl_s));
        else
          check(sl_s > 300 && se_s < sl_s / 20, $sformatf("tau %0.2f: early %0d late %0d, expected late", taus[t],
                se_s, sl_s));
      end
    end
    // asynchronous reset clears the votes
    #100 rst_n = 1'b0;
    #1 check({early3, late3, vote3, early4, late4, vote4} === '0, "asynchronous reset did not clear the votes");
    $display("%0d passed, %0d failed", n_pass, n_fail);
    if (n_fail != 0) $fatal(1, "tb_pattern_pd failed");
    $finish;
  end
endmodule

`default_nettype wire
