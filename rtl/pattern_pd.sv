// pattern_pd: ports clk, rst_n, en, word_d[31:0], word_e[31:0] in; early[4:0], late[4:0], vote[5:0] (signed) out,
//             registered (one word clock of latency). Parameter PAT4 (0: 3-bit patterns, 1: 4-bit patterns).
//
// Pattern-based baud-rate phase detector (High-Speed Baud-Rate Clock and Data Recovery, section 2.2 Pattern-based
// Baud-Rate Scheme, 2.2.1 Pattern Detection and 2.2.2 Optimal Sampling Point).
//
// The detector looks at three consecutive data decisions (S[n-1], S[n], S[n+1]) (section 2.2.1) and takes its
// timing decision at sample n from the comparator that the DFE did not use for S[n]:
//   - 011 (rising waveform): S[n-1] = 0, so the loop-unrolled DFE took d[n] from the -alpha latch and e[n] is the
//     +alpha comparator (DH). The waveform rises through sample n; the lock point is where it crosses +alpha.
//     e[n] = 0 (still below +alpha): the clock samples before the lock point -> EARLY.
//     e[n] = 1 (already above +alpha): the clock samples after it             -> LATE.
//   - 100 (falling waveform): S[n-1] = 1, d[n] came from the +alpha latch and e[n] is the -alpha comparator (DL).
//     The waveform falls through sample n; the lock point is where it crosses -alpha.
//     e[n] = 1 (still above -alpha) -> EARLY;  e[n] = 0 (already below -alpha) -> LATE.
//   In both cases: LATE when e[n] == d[n] (the waveform has passed both thresholds), EARLY when e[n] != d[n].
//   S[n+1] = S[n] makes the pattern a slow (2 UI) transition rather than a 1 UI pulse. The section notes that a
//   valid 011 is in effect 0011 and 100 in effect 1100; with PAT4 = 1 the detector also requires S[n-2] = S[n-1]
//   (patterns 0011 and 1100) for the same decision; PAT4 = 0 (default) uses the three-sample patterns.
// Lock point: the sampling phase at which the comparator the pattern names reads 0 and 1 with equal probability,
//   i.e. the 011 rising waveform crosses +alpha and the 100 falling waveform crosses -alpha at the sampling
//   instant (section 2.2.2); with alpha at the optimal PD level Vamp/2 this is the centre of the DFE eye
//   (section 3.5 Part 2: Comparator Level Adaptation).
//
// Sign convention: vote = early - late; a positive vote means the clock is early and the data interpolator code
// must move LATER (higher pii); cdr_filter adds the vote to its phase.
//
// Words: bit 0 the earliest. Each word gives 32 decisions, at the centres n = previous word bit 31 and current
// word bits 0..30; the neighbours come from the previous word's last bits, so patterns across word boundaries
// count and no centre is counted twice. A centre can hold a pattern only if S[n-1] != S[n] = S[n+1], so two
// patterns are at least 2 bits apart and at most 16 lie in one word.
// en = 0 forces zero votes (the history register still follows the data).
`default_nettype none

module pattern_pd #(
  parameter bit PAT4 = 1'b0        // 1: require S[n-2] = S[n-1] (0011 / 1100 patterns)
) (
  input  logic              clk,     // word clock
  input  logic              rst_n,   // asynchronous reset, active low
  input  logic              en,      // 0: votes are zero
  input  logic [31:0]       word_d,  // data decisions, bit 0 the earliest
  input  logic [31:0]       word_e,  // e[k]: comparator of bit k that its previous bit did not select
  output logic [4:0]        early,   // early votes of the previous word, 0..16
  output logic [4:0]        late,    // late votes of the previous word, 0..16 (early + late <= 16)
  output logic signed [5:0] vote     // early - late, -16..+16; > 0: clock early, move the code later
);

  // history of the previous word: data bits 29..31 and e bit 31
  logic [2:0] hd_q;
  logic       he_q;
  logic [4:0] early_q, late_q, early_d, late_d;
  logic signed [5:0] vote_q, vote_d;

  // window: wd[0..2] = previous word bits 29..31, wd[3..34] = current word bits 0..31
  logic [34:0] wd;
  // e of the centres: ce[i] belongs to centre wd[i+2], i = 0..31 (previous bit 31, current bits 0..30)
  logic [31:0] ce;
  logic [31:0] is_early, is_late;

  assign wd = {word_d, hd_q};
  assign ce = {word_e[30:0], he_q};

  always_comb begin
    for (int i = 0; i < 32; i++) begin
      // centre n = wd[i+2], S[n-1] = wd[i+1], S[n+1] = wd[i+3], S[n-2] = wd[i]
      logic pat;
      pat = (wd[i+1] != wd[i+2]) && (wd[i+3] == wd[i+2]) && (!PAT4 || (wd[i] == wd[i+1]));
      is_early[i] = pat && (ce[i] != wd[i+2]);
      is_late[i]  = pat && (ce[i] == wd[i+2]);
    end
    early_d = '0;
    late_d  = '0;
    if (en) begin
      for (int i = 0; i < 32; i++) begin
        early_d = early_d + {4'd0, is_early[i]};
        late_d  = late_d  + {4'd0, is_late[i]};
      end
    end
    vote_d = $signed({1'b0, early_d}) - $signed({1'b0, late_d});
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      hd_q    <= '0;
      he_q    <= 1'b0;
      early_q <= '0;
      late_q  <= '0;
      vote_q  <= '0;
    end else begin
      hd_q    <= word_d[31:29];
      he_q    <= word_e[31];
      early_q <= early_d;
      late_q  <= late_d;
      vote_q  <= vote_d;
    end
  end

  assign early = early_q;
  assign late  = late_q;
  assign vote  = vote_q;

endmodule

`default_nettype wire
