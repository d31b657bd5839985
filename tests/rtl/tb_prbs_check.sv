// Self-checking testbench of prbs_check: PRBS7 and PRBS31 streams (Fibonacci shift registers of the testbench,
// word[k] = b(32m + k)) lock within the stated words and count no error; 1 and then 3 planted wrong bits are
// counted exactly (3 in one word and across words); bit_count counts 32 a locked word; clear zeroes both
// counters and keeps lock; a bit-order swap within the word, the other polynomial, the inverted stream and an
// all-zero stream never lock; loss of lock on random data and relock with the counters kept; a change of sel31
// drops lock and zeroes the counters; both counters saturate. Ends with "N passed, M failed"; $fatal (non-zero exit) on any failure.
`timescale 1ps/1ps
`default_nettype none

module tb_prbs_check;
  localparam int TW = 2000;   // ps, 500 MHz word clock

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic [31:0] word = '0;
  logic        sel31 = 1'b0;
  logic        clear = 1'b0;
  wire         locked;
  wire  [47:0] bit_count;
  wire  [31:0] err_count;

  prbs_check dut (.clk(clk), .rst_n(rst_n), .word(word), .sel31(sel31), .clear(clear), .locked(locked),
                  .bit_count(bit_count), .err_count(err_count));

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

  // the transmitter: Fibonacci shift register, sr[0] the newest bit; PRBS7 b(n) = b(n-6) ^ b(n-7),
  // PRBS31 b(n) = b(n-28) ^ b(n-31); output the new bit (not inverted)
  logic [30:0] sr;
  bit          tx31;
  function automatic logic tx_bit();
    logic b;
    b = tx31 ? (sr[27] ^ sr[30]) : (sr[5] ^ sr[6]);
    sr = {sr[29:0], b};
    return b;
  endfunction
  task automatic tx_start(input bit is31, input logic [30:0] seed);
    tx31 = is31;
    sr = seed;
  endtask
  function automatic logic [31:0] tx_word();
    for (int k = 0; k < 32; k++) tx_word[k] = tx_bit();
  endfunction

  task automatic tick(input logic [31:0] wv);
    word = wv;
    #(TW/2) clk = 1'b1;
    #1;
    #(TW/2 - 1) clk = 1'b0;
  endtask

  // send words until locked (at most limit); returns the words sent
  task automatic until_lock(input int limit, output int nsent);
    nsent = 0;
    while (!locked && nsent < limit) begin
      tick(tx_word());
      nsent++;
    end
  endtask

  // send n clean words
  task automatic send(input int n);
    repeat (n) tick(tx_word());
  endtask

  // a known answer for the transmitter: PRBS7 has period 127 with 64 ones in a period
  task automatic check_tx7();
    logic [126:0] first;
    int ones;
    bit same;
    tx_start(1'b0, 31'h7F);
    ones = 0;
    for (int i = 0; i < 127; i++) begin first[i] = tx_bit(); ones += first[i]; end
    same = 1'b1;
    for (int i = 0; i < 127; i++) same &= (tx_bit() == first[i]);
    check(same && ones == 64, $sformatf("testbench PRBS7: period 127 %0d, ones %0d", same, ones));
  endtask

  // the full clean-stream and planted-error sequence for one polynomial
  task automatic run_poly(input bit is31, input logic [30:0] seed, input string name);
    int nsent, nb;
    logic [31:0] wv;
    sel31 = is31;
    tick(32'h0);   // sel31 change settles (drops lock)
    tx_start(is31, seed);
    until_lock(20, nsent);
    check(locked, $sformatf("%s: no lock after %0d words", name, nsent));
    // the checker needs 4 good words; the first word after the change of pattern is seeded from a stale state
    check(nsent >= 4 && nsent <= 6, $sformatf("%s: locked after %0d words", name, nsent));
    check(bit_count == 0 && err_count == 0, $sformatf("%s: counters at lock %0d %0d", name, bit_count, err_count));
    send(100);
    check(bit_count == 48'd3200 && err_count == 0,
          $sformatf("%s clean: %0d bits %0d errors, expected 3200 0", name, bit_count, err_count));
    // one planted wrong bit
    wv = tx_word(); wv[13] = ~wv[13];
    tick(wv);
    send(20);
    check(err_count == 1 && bit_count == 48'd3872 && locked,
          $sformatf("%s 1 planted: %0d errors %0d bits, expected 1 3872", name, err_count, bit_count));
    // clear: counters zero, lock kept
    clear = 1'b1;
    tick(tx_word());
    clear = 1'b0;
    check(locked && bit_count == 0 && err_count == 0, $sformatf("%s clear: locked %0d %0d %0d", name, locked,
          bit_count, err_count));
    // three planted wrong bits: two adjacent in one word (0 and 31 would also be fine), one three words later
    wv = tx_word(); wv[0] = ~wv[0]; wv[1] = ~wv[1];
    tick(wv);
    send(2);
    wv = tx_word(); wv[31] = ~wv[31];
    tick(wv);
    send(10);
    nb = 32 * 14;
    check(err_count == 3 && bit_count == 48'(nb) && locked,
          $sformatf("%s 3 planted: %0d errors %0d bits, expected 3 %0d", name, err_count, bit_count, nb));
  endtask

  // a stream that must not lock within n words
  task automatic no_lock(input bit is31, input bit sel, input int mode, input int n, input string name);
    int locked_words;
    sel31 = sel;
    tick(32'h0);
    tx_start(is31, 31'h1234_5678);
    locked_words = 0;
    for (int i = 0; i < n; i++) begin
      logic [31:0] wv, wv0;
      wv = tx_word();
      wv0 = wv;
      if (mode == 1) for (int k = 0; k < 32; k++) wv[k] = wv0[31 - k];   // bit order swapped within the word
      if (mode == 2) wv = ~wv;                // inverted
      if (mode == 3) wv = '0;                 // all zero
      if (mode == 4) wv = {wv[15:0], wv[31:16]}; // halves swapped
      tick(wv);
      locked_words += locked;
    end
    check(locked_words == 0 && bit_count == 0 && err_count == 0,
          $sformatf("%s: locked for %0d of %0d words", name, locked_words, n));
  endtask

  initial begin
    #1 rst_n = 1'b0;
    #10;
    check(known(256'({locked, bit_count, err_count})), "outputs unknown during reset");
    check({locked, bit_count, err_count} == '0, "outputs not zero during reset");
    #10 rst_n = 1'b1;
    #(TW - 21);
    check_tx7();

    // 1. PRBS7 and PRBS31: lock, clean, 1 and 3 planted errors, clear
    run_poly(1'b0, 31'h0000_005A, "PRBS7");
    run_poly(1'b1, 31'h2BCD_1357, "PRBS31");
    // 2. streams that must not lock: bit order swapped, halves swapped, the other polynomial, inverted, all zero
    //    (each starts from reset so no old lock carries over)
    rst_n = 1'b0; #10 rst_n = 1'b1;
    no_lock(1'b0, 1'b0, 1, 300, "PRBS7 bit-order swapped");
    no_lock(1'b1, 1'b1, 1, 300, "PRBS31 bit-order swapped");
    no_lock(1'b1, 1'b1, 4, 300, "PRBS31 halves swapped");
    no_lock(1'b0, 1'b1, 0, 300, "PRBS7 checked as PRBS31");
    no_lock(1'b1, 1'b0, 0, 300, "PRBS31 checked as PRBS7");
    no_lock(1'b0, 1'b0, 2, 300, "PRBS7 inverted");
    no_lock(1'b1, 1'b1, 2, 300, "PRBS31 inverted");
    no_lock(1'b0, 1'b0, 3, 50, "all zero as PRBS7");
    no_lock(1'b1, 1'b1, 3, 50, "all zero as PRBS31");
    // 3. loss of lock on random data, counters kept, relock on PRBS7
    begin
      int nsent, e0;
      logic [47:0] b0;
      sel31 = 1'b0;
      tick(32'h0);
      tx_start(1'b0, 31'h11);
      until_lock(20, nsent);
      check(locked, "PRBS7 relock test: no lock");
      send(10);
      for (int i = 0; i < 4; i++) tick($urandom);
      check(!locked, "random data: lock kept after 4 bad words");
      b0 = bit_count; e0 = err_count;
      check(b0 == 48'(32 * 14) && e0 >= 4 * 8, $sformatf("random data: %0d bits %0d errors", b0, e0));
      repeat (3) tick($urandom);
      check(bit_count == b0 && err_count == e0, "unlocked: counters moved");
      until_lock(20, nsent);
      check(locked && nsent <= 6, $sformatf("relock after %0d words", nsent));
      send(5);
      check(bit_count == b0 + 48'd160 && err_count == e0, "after relock: counters not continued");
      // 4. a change of sel31 drops lock
      sel31 = 1'b1;
      tick(tx_word());
      check(!locked && bit_count == 0 && err_count == 0, "sel31 change kept lock or counters");
      sel31 = 1'b0;
      tick(32'h0);
    end
    // 5. saturation of both counters (state forced near the top)
    begin
      int nsent;
      tx_start(1'b0, 31'h3C);
      until_lock(20, nsent);
      check(locked && nsent <= 6, $sformatf("saturation test: lock after %0d words", nsent));
`ifdef VERILATOR
      check(1'b0, "saturation test needs force of the counter flip-flops: run this testbench in Icarus");
`else
      force dut.errs_q = 32'hFFFF_FFF0;
      force dut.bits_q = 48'hFFFF_FFFF_FFC0;
      #1 release dut.errs_q;
      release dut.bits_q;
`endif
      tick(tx_word() ^ 32'h0000_FFFF);     // 16 errors
      check(err_count == 32'hFFFF_FFFF && bit_count == 48'hFFFF_FFFF_FFE0,
            $sformatf("saturation step 1: %h %h", err_count, bit_count));
      tick(tx_word() ^ 32'h0000_0003);
      tick(tx_word());
      check(err_count == 32'hFFFF_FFFF && bit_count == 48'hFFFF_FFFF_FFFF,
            $sformatf("saturation: %h %h", err_count, bit_count));
    end
    // asynchronous reset
    #100 rst_n = 1'b0;
    #1 check({locked, bit_count, err_count} === '0, "asynchronous reset");
    $display("%0d passed, %0d failed", n_pass, n_fail);
    if (n_fail != 0) $fatal(1, "tb_prbs_check failed");
    $finish;
  end
endmodule

`default_nettype wire
