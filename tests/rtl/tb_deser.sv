// Self-checking testbench of deser: bit mapping of word_d, word_e and word_a (walking ones at every position and
// random buses), the latency from bus to word clock, the word's stability across the clk_word rising edge, the
// clk_word period and duty cycle, and outputs known (no X) during and after reset.
// Ends with "N passed, M failed"; $fatal (non-zero exit) on any failure.
`timescale 1ps/1ps
`default_nettype none

module tb_deser;
  localparam int NEDGES = 1200;
  localparam int TCK2   = 500;     // ps, 2 GHz

  logic        ck2 = 1'b0;
  logic        rst_n = 1'b1;    // 1 -> 0 at 1 ps: an edge for the asynchronous reset
  logic [7:0]  d = '0, e = '0;
  logic [1:0]  a = '0;
  wire         clk_word;
  wire  [31:0] word_d, word_e;
  wire  [7:0]  word_a;

  deser dut (.ck2(ck2), .rst_n(rst_n), .d(d), .e(e), .a(a), .clk_word(clk_word),
             .word_d(word_d), .word_e(word_e), .word_a(word_a));

  // no x or z in v ($isunknown of a wide concatenation of nets misreads in Icarus 13)
  function automatic bit known(input logic [255:0] v);
    return (^v) !== 1'bx;
  endfunction

  int n_pass = 0, n_fail = 0;
  task automatic check(input bit ok, input string what);
    if (ok) n_pass++;
    else begin
      n_fail++;
      if (n_fail < 20) $display("FAIL: %s", what);
    end
  endtask

  // bus registered at edge n (n = 1 the first rising edge after reset release)
  logic [7:0] hd [0:NEDGES+8];
  logic [7:0] he [0:NEDGES+8];
  logic [1:0] ha [0:NEDGES+8];

  // clk_word may change only just after a ck2 rising edge (it is a flip-flop output)
  int  n_cw_changes;
  time t_ck2_rise;
  bit  watch_cw;       // set by the main process after the reset release
  initial begin n_cw_changes = 0; t_ck2_rise = 0; watch_cw = 1'b0; end
  // a time stamp read by the clk_word watcher in the same time step: blocking on purpose
  /* verilator lint_off BLKSEQ */
  always @(posedge ck2) t_ck2_rise = $time;
  /* verilator lint_on BLKSEQ */
  always @(clk_word) begin
    if (watch_cw) begin
      n_cw_changes++;
      check($time == t_ck2_rise, $sformatf("clk_word changed at %0t, not at a ck2 rising edge", $time));
    end
  end

  // The word taken at the clk_word rising edge at ck2 edge n holds the bytes registered at edges n-6 .. n-3
  function automatic logic [31:0] exp_d(input int n);
    for (int c = 0; c < 4; c++) exp_d[8*c +: 8] = hd[n - 6 + c];
  endfunction
  function automatic logic [31:0] exp_e(input int n);
    for (int c = 0; c < 4; c++) exp_e[8*c +: 8] = he[n - 6 + c];
  endfunction
  function automatic logic [7:0] exp_a(input int n);
    for (int c = 0; c < 4; c++) begin
      exp_a[2*c]     = ha[n - 6 + c][0];
      exp_a[2*c + 1] = ha[n - 6 + c][1];
    end
  endfunction

  int n_words = 0, n_rise = 0, n_high = 0, n_low = 0, last_rise = -1;
  int walk_words = 0;
  logic        cw_prev;
  logic [31:0] wd_prev, we_prev;
  logic [7:0]  wa_prev;

  initial begin
    // reset with the inputs unknown: the outputs must be known and zero
    d = 'x; e = 'x; a = 'x;
    #1 rst_n = 1'b0;
    #99;
    check(known(256'({clk_word, word_d, word_e, word_a})), $sformatf("outputs unknown during reset: %b %h %h %h", clk_word, word_d, word_e, word_a));
    check({clk_word, word_d, word_e, word_a} == '0, "outputs not zero during reset");
    // clock during reset: nothing moves
    repeat (3) begin #(TCK2/2) ck2 = 1; #(TCK2/2) ck2 = 0; end
    check(known(256'({clk_word, word_d, word_e, word_a})) && {clk_word, word_d, word_e, word_a} == '0,
          "outputs moved during reset");
    d = '0; e = '0; a = '0;
    #100 rst_n = 1'b1;
    watch_cw = 1'b1;
    #(TCK2/2 - 100);
    for (int n = 0; n < 7; n++) begin hd[n] = '0; he[n] = '0; ha[n] = '0; end
    cw_prev = clk_word; wd_prev = word_d; we_prev = word_e; wa_prev = word_a;
    for (int n = 1; n <= NEDGES; n++) begin
      // bus for edge n; the words taken at rising clk_word edges n = 4q + 2 hold edges 4q - 4 .. 4q - 1
      if (n >= 40 && n < 40 + 4 * 32) begin
        // walking ones: word w (w = 0..31) has d bit w, e bit 31 - w and a bit w % 8 set, nothing else
        int w, c;
        w = (n - 40) / 4;
        c = (n - 40) % 4;
        d = (w / 8 == c) ? (8'h01 << (w % 8)) : 8'h00;
        e = ((31 - w) / 8 == c) ? (8'h01 << ((31 - w) % 8)) : 8'h00;
        a = ((w % 8) / 2 == c) ? (2'b01 << ((w % 8) % 2)) : 2'b00;
      end else begin
        d = 8'($urandom);
        e = 8'($urandom);
        a = 2'($urandom);
      end
      hd[n] = d; he[n] = e; ha[n] = a;
      #(TCK2/2) ck2 = 1'b1;
      #1;
      // after edge n
      if (clk_word) n_high++; else n_low++;
      if (clk_word && !cw_prev) begin
        n_rise++;
        if (last_rise >= 0) check(n - last_rise == 4, $sformatf("clk_word period %0d ck2 cycles", n - last_rise));
        last_rise = n;
        if (n >= 8) begin
          n_words++;
          check(word_d === exp_d(n), $sformatf("edge %0d word_d %h expected %h", n, word_d, exp_d(n)));
          check(word_e === exp_e(n), $sformatf("edge %0d word_e %h expected %h", n, word_e, exp_e(n)));
          check(word_a === exp_a(n), $sformatf("edge %0d word_a %h expected %h", n, word_a, exp_a(n)));
        end
        // walking-one words, as known answers: taken at edges 46 + 4w
        if (n >= 46 && n < 46 + 4 * 32 && ((n - 46) % 4 == 0)) begin
          int w;
          w = (n - 46) / 4;
          walk_words++;
          check(word_d === (32'h1 << w), $sformatf("walk %0d word_d %h", w, word_d));
          check(word_e === (32'h1 << (31 - w)), $sformatf("walk %0d word_e %h", w, word_e));
          check(word_a === (8'h1 << (w % 8)), $sformatf("walk %0d word_a %h", w, word_a));
        end
      end
      // the words change only at the clk_word falling edge, so they are stable across the rising edge
      if ({word_d, word_e, word_a} !== {wd_prev, we_prev, wa_prev})
        check(cw_prev && !clk_word, $sformatf("words changed at edge %0d, not at a clk_word falling edge", n));
      if (clk_word && !cw_prev)
        check({word_d, word_e, word_a} === {wd_prev, we_prev, wa_prev},
              $sformatf("words changed at the clk_word rising edge %0d", n));
      cw_prev = clk_word; wd_prev = word_d; we_prev = word_e; wa_prev = word_a;
      #(TCK2/2 - 1) ck2 = 1'b0;
    end
    check(n_words >= 290, $sformatf("only %0d words checked", n_words));
    check(walk_words == 32, $sformatf("%0d walking-one words checked", walk_words));
    check(n_high == n_low, $sformatf("clk_word duty: high after %0d edges, low after %0d", n_high, n_low));
    check(n_cw_changes == 2 * n_rise || n_cw_changes == 2 * n_rise - 1,
          $sformatf("clk_word changed %0d times for %0d rising edges", n_cw_changes, n_rise));
    // asynchronous reset: outputs go to zero at once, without a clock edge
    watch_cw = 1'b0;
    #100 rst_n = 1'b0;
    #1;
    check({clk_word, word_d, word_e, word_a} === '0, "asynchronous reset did not clear the outputs");
    $display("tb_deser: %0d words, %0d clk_word rising edges", n_words, n_rise);
    $display("%0d passed, %0d failed", n_pass, n_fail);
    if (n_fail != 0) $fatal(1, "tb_deser failed");
    $finish;
  end
endmodule

`default_nettype wire
