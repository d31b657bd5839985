// prbs_check: ports clk, rst_n, word[31:0], sel31, clear in; locked, bit_count[47:0], err_count[31:0] out
//             (the ports of "Stabaud blocks and ports", section "prbs_check ports").
//
// PRBS7 (x^7 + x^6 + 1: b(n) = b(n-6) ^ b(n-7)) and PRBS31 (x^31 + x^28 + 1: b(n) = b(n-28) ^ b(n-31)) checker,
// neither inverted, for words word[k] = b(32m + k) (word[0] the earliest bit).
//
// Unlocked: the generator is seeded from the received bits. Each bit of a word is predicted from the received
//   bits before it (the previous word and the earlier bits of this word); a word with no mismatch whose bits are
//   not all zero (the recurrence also holds for an all-zero stream) counts as good. LOCK_WORDS good words in a
//   row lock the checker; at lock the state is the last 31 received bits.
// Locked: the generator runs free from its own state, so a wrong received bit counts one error and does not
//   propagate. Every locked word adds 32 to bit_count and the number of mismatching bits to err_count.
//   Both counters saturate (bit_count at 2^48 - 1, err_count at 2^32 - 1). Lock is lost after LOSS_WORDS words
//   in a row with at least LOSS_ERRS errors each (a slip or a different pattern: random data gives 16 a word);
//   the checker then seeds again and relocks, and the counters keep their values, so the errors of a slip stay
//   counted (an automatic relock never hides them).
// Counters count only while locked. Reset, clear and a change of sel31 zero them, so they hold the bits and
// errors since the first lock after the last of these ("since lock or clear").
// clear: zeroes both counters for the word it is high (that word is not counted); lock is kept.
// A change of sel31 also drops lock and seeds again.
// Latency: locked, bit_count and err_count include a word one word clock after it is presented.
`default_nettype none

module prbs_check #(
  parameter int unsigned LOCK_WORDS = 4,   // good words in a row to lock, 1..15
  parameter int unsigned LOSS_WORDS = 4,   // bad words in a row to lose lock, 1..15
  parameter int unsigned LOSS_ERRS  = 8    // errors in a word that make it bad, 1..32
) (
  input  logic        clk,        // word clock
  input  logic        rst_n,      // asynchronous reset, active low
  input  logic [31:0] word,       // received bits, word[0] the earliest
  input  logic        sel31,      // 0: PRBS7, x^7 + x^6 + 1; 1: PRBS31, x^31 + x^28 + 1; neither inverted
  input  logic        clear,      // zeroes both counters (lock is kept)
  output logic        locked,     // the checker's generator has synchronised to the received bits
  output logic [47:0] bit_count,  // bits compared since lock or clear, 0..2^48-1 (saturating)
  output logic [31:0] err_count   // bit errors among them, each counted once, 0..2^32-1 (saturating)
);

  logic [30:0] state_q, state_d;   // last 31 bits: state_q[30] the latest, state_q[30-j] = b(n-1-j)
  logic        locked_q, locked_d;
  logic [3:0]  run_q, run_d;       // good (unlocked) or bad (locked) words in a row, 0..15
  logic        sel_q;              // sel31 of the previous word
  logic [47:0] bits_q, bits_d;
  logic [31:0] errs_q, errs_d;

  // history then word: hr[0..30] = state (b(32m-31) .. b(32m-1)), hr[31..56] = word bits 0..25
  logic [56:0] hr;                 // received: state then word bits 0..25 (the predictions reach bit 25)
  logic [30:0] state_n;            // last 31 bits after this word
  logic [31:0] pred_r;             // prediction of each bit from received bits
  logic [31:0] gen;                // free-running generator output
  logic [31:0] mism;               // mismatches counted this word
  logic [5:0]  nerr;               // popcount of mism, 0..32
  logic        good, bad;
  logic [47:0] bits_inc;           // bits_q + 32
  logic        bits_cy;            // carry out of bits_q + 32
  logic [31:0] errs_inc;           // errs_q + nerr
  logic        errs_cy;            // carry out of errs_q + nerr
  logic [6:0]  errs_lo;            // errs_q[5:0] + nerr, 0..95: bit 6 is the carry into errs_q[31:6]
  logic [25:0] errs_hi1;           // errs_q[31:6] + 1
  logic        errs_top;           // errs_q[31:6] all ones

  // next 32 bits of the generator from the last 31 bits s (s[30] the latest)
  function automatic logic [31:0] prbs_next(input logic [30:0] s, input logic sel);
    logic [62:0] h;
    h = {32'd0, s};
    for (int k = 0; k < 32; k++) begin
      h[31 + k] = sel ? (h[3 + k] ^ h[k]) : (h[25 + k] ^ h[24 + k]);
    end
    return h[62:31];
  endfunction

  assign hr = {word[25:0], state_q};
  for (genvar k = 0; k < 32; k++) begin : g_pred
    // b(n-28) ^ b(n-31) or b(n-6) ^ b(n-7), from received bits
    assign pred_r[k] = sel31 ? (hr[3 + k] ^ hr[k]) : (hr[25 + k] ^ hr[24 + k]);
  end
  assign gen = prbs_next(state_q, sel31);
  assign state_n = locked_q ? gen[31:1] : word[31:1];

  assign mism = locked_q ? (gen ^ word) : (pred_r ^ word);

  // popcount of mism as a balanced tree of sums (pairs, then fours, ...): five adder levels from the word
  logic [1:0] s2 [16];             // the popcount's partial sums
  logic [2:0] s4 [8];
  logic [3:0] s8 [4];
  logic [4:0] s16 [2];
  always_comb begin
    for (int k = 0; k < 16; k++) s2[k]  = {1'b0, mism[2*k]} + {1'b0, mism[2*k+1]};
    for (int k = 0; k < 8; k++)  s4[k]  = {1'b0, s2[2*k]} + {1'b0, s2[2*k+1]};
    for (int k = 0; k < 4; k++)  s8[k]  = {1'b0, s4[2*k]} + {1'b0, s4[2*k+1]};
    for (int k = 0; k < 2; k++)  s16[k] = {1'b0, s8[2*k]} + {1'b0, s8[2*k+1]};
    nerr = {1'b0, s16[0]} + {1'b0, s16[1]};
  end

  // unlocked: good word = no mismatch and a non-zero state after it
  assign good = (nerr == 6'd0) && (state_n != 31'd0);
  // locked: bad word = at least LOSS_ERRS errors
  assign bad  = (nerr >= 6'(LOSS_ERRS));

  assign {bits_cy, bits_inc} = {1'b0, bits_q} + 49'd32;
  // errs_q + nerr with the word's count added to the low 6 bits only: the carry into the high 26 bits selects
  // errs_q[31:6] + 1, and with them all ones it is the carry out (saturation). Both come from errs_q alone, so they
  // are ready at the start of the word clock; the received word, which changes 1 ns before the clock edge that
  // takes the counts, goes through the popcount and a 6-bit sum only.
  assign errs_lo  = {1'b0, errs_q[5:0]} + {1'b0, nerr};
  assign errs_hi1 = errs_q[31:6] + 26'd1;
  assign errs_top = &errs_q[31:6];
  assign errs_cy  = errs_lo[6] && errs_top;
  assign errs_inc = {errs_lo[6] ? errs_hi1 : errs_q[31:6], errs_lo[5:0]};

  always_comb begin
    locked_d = locked_q;
    run_d    = run_q;
    bits_d   = bits_q;
    errs_d   = errs_q;
    state_d  = state_n;
    if (sel31 != sel_q) begin
      locked_d = 1'b0;
      run_d    = '0;
      bits_d   = '0;
      errs_d   = '0;
    end else if (!locked_q) begin
      if (!good) begin
        run_d = '0;
      end else if (run_q == 4'(LOCK_WORDS - 1)) begin
        locked_d = 1'b1;
        run_d    = '0;
      end else begin
        run_d = run_q + 4'd1;
      end
    end else begin
      bits_d = bits_cy ? '1 : bits_inc;
      errs_d = errs_cy ? '1 : errs_inc;
      if (!bad) begin
        run_d = '0;
      end else if (run_q == 4'(LOSS_WORDS - 1)) begin
        locked_d = 1'b0;
        run_d    = '0;
      end else begin
        run_d = run_q + 4'd1;
      end
    end
    if (clear) begin
      bits_d = '0;
      errs_d = '0;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state_q  <= '0;
      locked_q <= 1'b0;
      run_q    <= '0;
      sel_q    <= 1'b0;
      bits_q   <= '0;
      errs_q   <= '0;
    end else begin
      state_q  <= state_d;
      locked_q <= locked_d;
      run_q    <= run_d;
      sel_q    <= sel31;
      bits_q   <= bits_d;
      errs_q   <= errs_d;
    end
  end

  assign locked    = locked_q;
  assign bit_count = bits_q;
  assign err_count = errs_q;

endmodule

`default_nettype wire
