// cdr_filter: ports clk, rst_n, vote[5:0] (signed), kp_shift[3:0], ki_shift[3:0], hold, load, load_code[5:0] in;
//             pii[5:0], piq[5:0], integ[16:0] (signed), phase[20:0] out (all registered).
//
// Second-order (proportional + integral) digital loop filter of the baud-rate CDR, with a phase accumulator that
// drives the data interpolator code.
//
// Fixed point (Q6.15): phase = code + fraction, in units of 2^-15 code; pii = phase[20:15] wraps mod 64.
//   p   = vote * 2^(15 - kp_shift)                 proportional step, 2^-kp_shift code a vote
//   i   = vote * 2^(15 - ki_shift)                 integral step,     2^-ki_shift code a word a vote
//   integ_d = sat(integ_q + i, +-(2^15 - 1))       frequency word, +-1 code a word (+-1953 ppm of 16 Gb/s)
//   step    = sat(p + integ_d, +-2^15)             at most one code a word
//   phase_d = phase_q + step  (mod 2^21)
// Direction: a positive vote (pattern_pd: clock early) raises the phase, i.e. moves pii LATER (higher code =
// later phase); a negative vote (clock late) moves it earlier.
// The interpolator code moves by at most one code per update (mod 64): |step| <= 2^15 = one code. The assertion
// a_pii_step below checks it in simulation. A load may jump to any code.
// hold = 1: phase, integral and codes are frozen (votes ignored). load = 1 (over hold): phase = load_code + 1/2
// code (the fraction at its midpoint), integral = 0; pii = load_code from the next word clock on. Use load for
// frozen-mode overrides and for a restart.
// piq = pii + 16 mod 64 (90 degrees later), registered like pii.
//
// Gains (reset values for the registers, chosen here): kp_shift = 6, ki_shift = 13. Arithmetic at 16 Gb/s
// (UI 62.5 ps), one update a 500 MHz word (32 UI, 2 ns), one code = 250 ps / 64 = 3.9 ps = 1/16 UI:
//   - Votes on random data: a decision centre holds a 011 or 100 pattern with probability 1/4, about 8 votes a
//     word (pattern_pd with PAT4 = 0).
//   - Proportional, kp_shift = 6 (1/64 code a vote): all 8 votes one-sided move 0.125 code = 0.49 ps a word, a
//     slew of 0.49 ps / 2 ns = 244 ppm = 3.9e6 UI/s. Sinusoidal jitter of 0.3 UIpp is followed in full while
//     pi * f * 0.3 UI <= 3.9e6 UI/s, i.e. up to 4.1 MHz. Linearised with an r.m.s. timing spread sigma at the
//     crossing of 1 to 2 codes, the detector gives 8 * 0.8 / sigma = 3.2 to 6.4 votes a code, a loop gain of
//     0.05 to 0.1 a word and a tracking bandwidth G * 500 MHz / (2 pi) = 4 to 8 MHz: a few MHz. Jitter above
//     that (to 40 MHz) is left to the eye's timing margin. The bang-bang dither is about loop latency (about 4
//     words) times 0.125 code = 0.5 code = 2 ps.
//   - Integral, ki_shift = 13 (2^-13 code a word a vote): a frequency offset of 300 ppm needs 0.6 ps = 0.154 code
//     a word, more than the proportional path's largest slew (244 ppm), so the integral must carry it; with 8
//     one-sided votes the integral rises by
//     8 / 8192 code a word a word and reaches 0.154 code a word after about 160 words (0.3 us). Linearised
//     (3.2 to 6.4 votes a code): natural frequency sqrt(K * 2^-13) * 500 MHz / (2 pi) = 1.6 to 2.2 MHz and damping
//     G / (2 sqrt(K * 2^-13)) = 1.3 to 1.8, so the loop is overdamped. The integral range covers +-1953 ppm.
//   - Run (tb_cdr_filter, closed loop with a bang-bang detector model: 8 votes a word, 1 code r.m.s. timing noise,
//     3 words of latency): small-jitter transfer 1.09 at 2 MHz, 0.88 at 4 MHz, 0.48 at 8 MHz, 0.24 at 16 MHz
//     (about 5 MHz at -3 dB); +300 and -450 ppm followed with the integral's mean at 5033 and -7550 (the offsets
//     give 5033 and -7550) and 0.31 / 0.32 code r.m.s. phase error; 0.3 UIpp at 2 MHz tracked within 1.52 codes
//     peak; 0.3 UIpp at 40 MHz is not tracked (3.4 codes peak error).
`default_nettype none

module cdr_filter (
  input  logic               clk,        // word clock
  input  logic               rst_n,      // asynchronous reset, active low
  input  logic signed [5:0]  vote,       // pattern_pd vote, -16..+16; > 0: clock early -> code later
  input  logic [3:0]         kp_shift,   // proportional gain 2^-kp_shift code a vote, 0..15
  input  logic [3:0]         ki_shift,   // integral gain 2^-ki_shift code a word a vote, 0..15
  input  logic               hold,       // 1: codes, phase and integral frozen
  input  logic               load,       // 1: phase = load_code + 1/2, integral = 0 (has priority over hold)
  input  logic [5:0]         load_code,  // code to load
  output logic [5:0]         pii,        // data interpolator I code (64 codes a 250 ps turn, higher = later)
  output logic [5:0]         piq,        // pii + 16 mod 64
  output logic signed [16:0] integ,      // integral (frequency) state, Q2.15 code a word, -32767..+32767
  output logic [20:0]        phase       // phase accumulator, Q6.15 code, 0..2^21-1 (wraps)
);

  localparam int F = 15;                                  // fractional bits of the phase
  localparam logic signed [23:0] IMAX = (24'sd1 <<< F) - 24'sd1; // integral limit, Q.15
  localparam logic signed [23:0] SMAX = (24'sd1 <<< F);   // step limit: one code, Q.15

  logic [20:0]        phase_q, phase_d;                    // Q6.15 code
  logic signed [16:0] integ_q, integ_d;                    // Q2.15 code a word, |.| <= 2^15 - 1
  logic [5:0]         piq_q, piq_d;                        // pii + 16
  logic signed [23:0] vote_x;                              // vote, sign-extended, -16..16
  logic signed [23:0] integ_x;                             // integ_q sign-extended, Q.15
  logic signed [23:0] p_inc, i_inc;                        // Q.15, |.| <= 16 * 2^15 = 2^19
  logic signed [23:0] i_sum;                               // Q.15, |.| <= 2^19 + 2^15
  logic signed [16:0] integ_u;                             // updated integral before hold/load, |.| <= 2^15 - 1
  logic signed [23:0] s_sum;                               // Q.15, |.| <= 2^19 + 2^15
  logic signed [16:0] step;                                // Q.15, |.| <= 2^15 (one code)
  logic [20:0]        phase_u;                             // Q6.15, phase after the step (mod 2^21)

  assign vote_x  = {{18{vote[5]}}, vote};
  assign integ_x = {{7{integ_q[16]}}, integ_q};
  assign p_inc   = vote_x <<< (5'd15 - {1'b0, kp_shift});
  assign i_inc   = vote_x <<< (5'd15 - {1'b0, ki_shift});
  assign i_sum   = integ_x + i_inc;
  assign integ_u = (i_sum > IMAX) ? 17'sd32767 : (i_sum < -IMAX) ? -17'sd32767 : i_sum[16:0];
  assign s_sum   = p_inc + {{7{integ_u[16]}}, integ_u};
  assign step    = (s_sum > SMAX) ? 17'sd32768 : (s_sum < -SMAX) ? -17'sd32768 : s_sum[16:0];
  assign phase_u = phase_q + {{4{step[16]}}, step};

  always_comb begin
    if (load) begin
      phase_d = {load_code, 1'b1, {(F-1){1'b0}}};
      integ_d = '0;
    end else if (hold) begin
      phase_d = phase_q;
      integ_d = integ_q;
    end else begin
      phase_d = phase_u;
      integ_d = integ_u;
    end
  end

  assign piq_d = phase_d[20:15] + 6'd16;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase_q <= {6'd0, 1'b1, {(F-1){1'b0}}};
      integ_q <= '0;
      piq_q   <= 6'd16;
    end else begin
      phase_q <= phase_d;
      integ_q <= integ_d;
      piq_q   <= piq_d;
    end
  end

  assign pii   = phase_q[20:15];
  assign piq   = piq_q;
  assign integ = integ_q;
  assign phase = phase_q;

`ifndef SYNTHESIS
  // The data interpolator code moves by at most one code per update unless it is loaded.
  logic       load_q1;
  logic [5:0] pii_q1;
  logic       past_ok;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      load_q1 <= 1'b1;
      pii_q1  <= '0;
      past_ok <= 1'b0;
    end else begin
      load_q1 <= load;
      pii_q1  <= pii;
      past_ok <= 1'b1;
    end
  end
  always @(posedge clk) begin
    if (past_ok && !load_q1) begin
      a_pii_step: assert ((pii == pii_q1) || (pii == pii_q1 + 6'd1) || (pii == pii_q1 - 6'd1))
        else $error("cdr_filter a_pii_step: pii moved from %0d to %0d in one update", pii_q1, pii);
    end
  end
`endif

endmodule

`default_nettype wire
