// dlev_loop: the data-level (dLev) loop of the adaptive sampler, after High-Speed Baud-Rate Clock and Data
// Recovery, section 3.1 Data Level Loop: dLev(n+1) = dLev(n) + step * sgn(e(n)) (eq. 3.1), with a pattern
// filter and three digital filters (average, maximum, minimum).
//
// Samples and patterns
//   The word holds 32 data decisions, word[0] the earliest bit. word_a[j] is the adaptive sampler's decision
//   taken with data bit n = 4j of the word, at the adaptive interpolator's phase (pia); 1 = slicer input above
//   the threshold dLev. The sign of the error is sgn(e) = +1 for a = 1 and -1 for a = 0.
//   A sample updates the loop only when the three data bits around it match `pattern`:
//       pattern[2] = b[n-1], pattern[1] = b[n], pattern[0] = b[n+1],
//   so pattern 3'b011 (written as the text "011") is b[n-1] = 0, b[n] = 1, b[n+1] = 1: a rising 0->1 edge
//   before the sampled bit, sampled at bit n; "110" is b[n-1] = 1, b[n] = 1, b[n+1] = 0; "111" three ones.
//   dLev(pattern) is therefore the slicer-input level at the adaptive phase taken with bit n, the middle bit
//   of the pattern. For j = 0, b[n-1] is bit 31 of the previous word (kept in prev31); for j = 7, b[n+1] is
//   word bit 29. All eight samples of a word are used (the filters' sums are a few adders; the word reaches
//   them 1 ns before the clock edge that takes acc, so the range test below needs no sum).
//
// Filters (filt): 0 average (sign-sign, equal up and down steps: converges to the median of the level),
//   1 maximum (MAX_UP on a = 1, MAX_DN on a = 0: converges where P(a = 1) = MAX_DN / (MAX_UP + MAX_DN),
//   3 % from the top with the defaults), 2 minimum (the mirror: MIN_UP small, MIN_DN large), 3 = average.
//
// Gears (gear): the steps above times 1 (gear 0, the fine steps), 4 (gear 1) or 16 (gears 2 and 3), the same
//   ratio of up to down steps in every gear, so that a filter converges to the same point: a measurement
//   starts in a coarse gear to travel to its level in a few tens of samples (1 code a sample in the average at
//   gear 2) and ends in the fine steps over the words that are averaged (adapt).
//
// Accumulator and ranges
//   acc is dLev in units of 2^-FRAC codes, signed, saturated to +-127 codes (+-127 * 2^FRAC), the DAC's
//   range; one code is 2 vdd / 700 of the adaptive DAC's output (2 mV at 0.70 V), and every mV below is the
//   DAC's output.
//   code = floor(acc / 2^FRAC) in -127..127.
//   Outputs: dlev = |code| (0..127), dlev_neg = 1 for a negative code (sign-magnitude, as the DAC takes it).
//   With FRAC = 8: acc in -32512..32512 (17 bits signed); one word moves acc by at most 8 * 128 = 1024 in the
//   fine steps, 8 * 2048 = 16384 in gear x16.
module dlev_loop #(
  // 8 fractional bits: the smallest step (4/256 code, 31 uV) keeps the maximum and minimum filters' quantile
  // near 3 % while the code itself (2 mV) stays put between words.
  parameter int FRAC = 8,
  // average filter: 1/16 code a matching sample; about one matching sample a word for a 3-bit pattern in a
  // PRBS, so 1/16 code a word: 40 codes (80 mV) in about 640 words, with a dither of a small part of a code.
  parameter int AVG_STEP = 16,
  // maximum filter: 1/2 code up on a = 1, 1/64 code down on a = 0 (a ratio of 32: about 3 % from the top);
  // from the average, the top of a 20-code spread is reached in a few hundred matching samples.
  parameter int MAX_UP = 128,
  parameter int MAX_DN = 4,
  // minimum filter: the mirror of the maximum filter.
  parameter int MIN_UP = 4,
  parameter int MIN_DN = 128
) (
  input  logic               clk,        // word clock
  input  logic               rst_n,      // asynchronous reset, active low
  input  logic [31:0]        word,       // data decisions, word[0] the earliest bit
  input  logic [7:0]         word_a,     // adaptive decisions, word_a[j] taken with word[4j]
  input  logic               run,        // 1: update on this word's matching samples; 0: hold
  input  logic [2:0]         pattern,    // {b[n-1], b[n], b[n+1]}
  input  logic [1:0]         filt,       // 0 average, 1 maximum, 2 minimum, 3 average
  input  logic [1:0]         gear,       // steps x1 (0), x4 (1), x16 (2, 3)
  input  logic               load,       // 1: acc <= load_acc this word (takes precedence over run)
  input  logic signed [16:0] load_acc,   // value to load, 2^-FRAC codes (saturated to the range)
  output logic signed [16:0] acc,        // the accumulator, 2^-FRAC codes
  output logic signed [7:0]  code,       // dLev code, -127..127
  output logic [6:0]         dlev,       // |code|
  output logic               dlev_neg,   // 1: code < 0
  output logic [3:0]         nmatch      // samples of this word that match `pattern` (0..8), run or not
);
  localparam int ACC_W = 17;
  localparam logic signed [ACC_W-1:0] ACC_MAX = ACC_W'(127 << FRAC);
  localparam logic signed [ACC_W-1:0] ACC_MIN = -ACC_MAX;

  logic prev31;                       // bit 31 of the previous word (b[n-1] of sample j = 0)
  logic [32:0] bits;                  // bits[k+1] = word[k], bits[0] = prev31
  logic [7:0] match;
  logic [3:0] n_up, n_dn;             // matching samples with a = 1 and with a = 0
  logic signed [12:0] d_avg, d_max, d_min;  // n_up * step_up - n_dn * step_dn of each filter, before the gear
  logic signed [12:0] d_fine;                // that of the filter selected
  logic signed [ACC_W-1:0] delta;            // d_fine in the gear (|delta| <= 16384)
  logic signed [ACC_W-1:0] next_acc;        // acc + delta, taken only inside the range (where it fits ACC_W bits)
  logic signed [ACC_W+1:0] lim_hi, lim_lo1; // ACC_MAX - acc and ACC_MIN - acc - 1, from acc alone
  logic signed [ACC_W+1:0] b_hi, b_lo;       // the two divided by the gear's 2^s, rounded down
  logic sat_hi, sat_lo;                      // acc + delta above ACC_MAX, below ACC_MIN

  function automatic logic signed [12:0] clip13(input logic signed [ACC_W+1:0] x);
    if (x > 19'sd4095)       return 13'sd4095;
    else if (x < -19'sd4096) return -13'sd4096;
    else                     return 13'(x);
  endfunction
  logic signed [ACC_W-1:0] load_sat;

  assign bits = {word, prev31};
  logic p_prev, p_mid, p_next;
  assign p_prev = pattern[2];
  assign p_mid  = pattern[1];
  assign p_next = pattern[0];

  always_comb begin
    n_up = '0;
    n_dn = '0;
    for (int j = 0; j < 8; j++) begin
      // b[n-1] = bits[4j], b[n] = bits[4j+1], b[n+1] = bits[4j+2]
      match[j] = (bits[4*j] == p_prev) && (bits[4*j+1] == p_mid) && (bits[4*j+2] == p_next);
      if (match[j]) begin
        if (word_a[j]) n_up = n_up + 4'd1;
        else           n_dn = n_dn + 4'd1;
      end
    end
  end

  // The words change 1 ns before the clock edge that takes acc, so from the word there are only the counts, a
  // narrow difference of the counts times their steps for each filter (the steps are parameters: each product is
  // wiring for a power of two, or a few adders), the filter's and the gear's selection among them (their selects
  // come from registers), then the sum and the range test side by side. The range test needs no sum: with delta =
  // d_fine * 2^s (s = 0, 2, 4 for the gear), acc + delta > ACC_MAX exactly when d_fine > floor((ACC_MAX - acc) /
  // 2^s), and acc + delta < ACC_MIN exactly when d_fine <= floor((ACC_MIN - acc - 1) / 2^s); both bounds come from
  // acc and the gear alone and are ready at the start of the word clock, and d_fine is compared with them in 13
  // bits (|d_fine| <= 2040, so bounds beyond +-4095 are clipped there without changing either answer).
  always_comb begin
    // at most 8 samples of a step of at most 255: +-2040, inside 13 bits
    d_avg = $signed(13'({9'd0, n_up} * 13'(AVG_STEP))) - $signed(13'({9'd0, n_dn} * 13'(AVG_STEP)));
    d_max = $signed(13'({9'd0, n_up} * 13'(MAX_UP)))   - $signed(13'({9'd0, n_dn} * 13'(MAX_DN)));
    d_min = $signed(13'({9'd0, n_up} * 13'(MIN_UP)))   - $signed(13'({9'd0, n_dn} * 13'(MIN_DN)));
    case (filt)
      2'd1:    d_fine = d_max;
      2'd2:    d_fine = d_min;
      default: d_fine = d_avg;
    endcase
    // in the gear: x1, x4, x16 (at most 8 samples of 2048, MAX_UP in gear x16: 16384, inside the 17-bit delta)
    case (gear)
      2'd0:    begin delta = ACC_W'(d_fine);      b_hi = lim_hi;       b_lo = lim_lo1;       end
      2'd1:    begin delta = ACC_W'(d_fine) <<< 2; b_hi = lim_hi >>> 2; b_lo = lim_lo1 >>> 2; end
      default: begin delta = ACC_W'(d_fine) <<< 4; b_hi = lim_hi >>> 4; b_lo = lim_lo1 >>> 4; end
    endcase
    next_acc = acc + delta;
    sat_hi   = d_fine > clip13(b_hi);
    sat_lo   = d_fine <= clip13(b_lo);
  end
  assign lim_hi  = (ACC_W+2)'(ACC_MAX) - (ACC_W+2)'(acc);
  assign lim_lo1 = (ACC_W+2)'(ACC_MIN) - (ACC_W+2)'(acc) - (ACC_W+2)'(1);

  always_comb begin
    if (load_acc > ACC_MAX)      load_sat = ACC_MAX;
    else if (load_acc < ACC_MIN) load_sat = ACC_MIN;
    else                         load_sat = load_acc;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      acc    <= '0;
      prev31 <= 1'b0;
    end else begin
      prev31 <= word[31];
      if (load) acc <= load_sat;
      else if (run) begin
        if (sat_hi)      acc <= ACC_MAX;
        else if (sat_lo) acc <= ACC_MIN;
        else             acc <= next_acc;
      end
    end
  end

  assign nmatch = n_up + n_dn;

  // floor: the top 8 bits of acc above its FRAC fraction bits (|acc| <= 127 * 2^FRAC keeps them -127..127)
  assign code      = acc[FRAC+7:FRAC];
  assign dlev_neg  = code[7];
  assign dlev      = code[7] ? 7'(-code) : code[6:0];

`ifndef SYNTHESIS
  always @(posedge clk or negedge rst_n) if (rst_n) begin
    a_dlev_acc_range: assert (acc >= ACC_MIN && acc <= ACC_MAX)
      else $error("a_dlev_acc_range: dLev accumulator %0d outside +-127 codes", acc);
    a_dlev_dac_range: assert (code >= -8'sd127 && code <= 8'sd127)
      else $error("a_dlev_dac_range: dLev code %0d outside the DAC's +-127", code);
  end
`endif
endmodule
