// adapt: the adaptation engine of High-Speed Baud-Rate Clock and Data Recovery, section 3.3 Adaptation Flow
// (its flow diagram, figure 3.8), section 3.4 Part 1: CTLE Adaptation and section 3.5 Part 2: Comparator Level
// Adaptation, on the one data-level loop (dlev_loop), which it time-shares between the measurements.
//
// Flow (start):
//   1. Cs = cs_init (the register INIT, 12 out of reset: the thesis starts at 15, the highest Cs, which
//      over-equalises the 20 cm board on this CTLE: docs/logic.md), alpha = alpha_init (38 codes = 0.3 of the
//      alpha DAC's full scale of 127 codes), adaptive phase offset 0.
//   2. For each Cs: wait SETTLE_WORDS for the CDR to settle at the new codes; then rotate the adaptive
//      interpolator (pia = pii + off) to the crossing of dLev(011)avg and dLev(110)avg: at each offset measure
//      both averages, diff = dLev(011)avg - dLev(110)avg; diff < 0 (011 still rising) moves off one code later,
//      diff > 0 one code earlier; the first change of sign ends the search at the offset of the two with the
//      smaller |diff|, except that the last Cs's offset is kept while the crossing lies within one code of it
//      (so that a change of thickness between two Cs is not a change of the measuring phase); an offset at
//      +-OFF_MAX ends it there (xing_edge is set).
//   3. At the crossing measure dLev(011)max and dLev(011)min; line thickness = max - min (eq. 3.9).
//   4. A measurement at the DAC's end: when the dLev loop's accumulator reached +-127 codes (the adaptive DAC's
//      range) during the maximum or minimum measurement of this Cs, the level lies beyond the DAC and the
//      thickness is the DAC's end, not the line's: this Cs is out of range (sat_mask bit Cs). Its thickness is no
//      valid comparison and its Vamp is clipped: the flow neither keeps it nor stops or reverts on it, alpha
//      stays as it is, and Cs goes one lower (to 2). A Cs in range: if no Cs in range was evaluated yet or its
//      thickness is below the best so far (the thickness falls): alpha = Vamp / 2 with Vamp = dLev(011)max at the
//      crossing (eq. 3.12; alpha code = dLev code / 2, both 2 mV a code), this Cs is the best; lower Cs by one
//      and go to 2. Otherwise (the thickness rose) revert to the best Cs (its alpha was not changed since:
//      "without updating the alpha level") and end. At Cs = 0 the flow ends at the best Cs in range; when no Cs
//      was in range it ends with range_fail = 1 and the start codes (the sequencer fails ADAPT on it), so no
//      training goes on with codes from clipped figures.
//   dLev(pattern) is the level at the adaptive phase taken with bit n, pattern = b[n-1] b[n] b[n+1] (dlev_loop).
// Background (track = 1 after the flow): Cs held; repeat: both averages at off, off moves one code toward the
//   crossing, dLev(011)max at the new off, alpha moves one code toward Vamp / 2. Tracking is decision-directed
//   and runs on any traffic: what gates a step is the measurement itself, never a test pattern. A measurement
//   counts only when the dLev loop saw enough samples of its pattern (at least one every two words over the
//   measurement: dl_nmatch summed); the offset steps only after two averages (011, 110) that count, alpha only
//   after a maximum that counts and that never reached the DAC's end. A measurement that does not count leaves
//   its code where it is for that cycle.
// hold = 1 holds every code and the measurement where it is (frozen mode).
//
// Units: every dLev figure here is in 2^-8 codes of the adaptive threshold DAC (dlev_loop's acc, FRAC = 8).
module adapt #(
  // CDR settle after a change of Cs or alpha: 2048 words (4.1 us). The data phase moves when either changes
  // (the phase detector's lock point is the alpha crossing of the 011 edge); the CDR filter's integral path
  // settles in a few hundred words at its reset gains, and this leaves margin for that.
  parameter int SETTLE_WORDS = 2048,
  // after a change of pia: the interpolator code reaches the adaptive latch within a word, and its decisions
  // come back through the demux and deser in about 3 words; 16 words leave margin.
  parameter int PIA_SETTLE = 16,
  // average measurement: 2048 words; at 1/16 code a word (dlev_loop AVG_STEP) the loop moves 128 codes in the
  // first 1536, and the last 512 words (2^9) are averaged.
  parameter int MEAS_AVG = 2048,
  parameter int LOG_WIN_AVG = 9,
  // maximum and minimum measurement: 4096 words, from the average of the same pattern; the last 2048 (2^11)
  // are averaged: the thickness decides Cs, and its noise is what section 3.4 says to filter heavily.
  parameter int MEAS_EXT = 4096,
  parameter int LOG_WIN_EXT = 11,
  // adaptive phase search range: +-12 codes (+-0.75 UI of 16 codes) around pii, inside the +-29 codes over which
  // the adaptive sampler's demux is sampled cleanly; the 011/110 crossing lies within +-0.5 UI.
  parameter int OFF_MAX = 12,
  // a Cs step is kept only when the thickness falls by more than THICK_HYST (2^-8 codes); 0 = strictly less.
  parameter int THICK_HYST = 0
) (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               init,        // load cs_init, alpha_init, off = 0; go idle, done = 0
  input  logic               start,       // start the flow (train step "adaptation")
  input  logic               track,       // background tracking allowed (after the flow)
  input  logic               hold,        // hold everything (frozen)
  input  logic [3:0]         cs_init,
  input  logic [6:0]         alpha_init,
  // the dLev loop
  output logic               dl_run,
  output logic               dl_load,
  output logic [2:0]         dl_pattern,
  output logic [1:0]         dl_filt,
  output logic signed [16:0] dl_load_acc,
  input  logic signed [16:0] dl_acc,
  input  logic [3:0]         dl_nmatch,   // the dLev loop's samples that matched its pattern this word (0..8)
  // codes
  output logic [3:0]         cs,
  output logic [6:0]         alpha,
  output logic signed [5:0]  pia_off,     // pia = pii + pia_off (mod 64)
  // status
  output logic               done,        // the flow has ended since the last init
  output logic               busy,        // the flow is running
  output logic               xing_edge,   // a crossing search ended at +-OFF_MAX (sticky until init)
  output logic [3:0]         state_o,
  output logic signed [17:0] thick_best,  // line thickness at the best Cs
  output logic signed [16:0] vamp,        // the last dLev(011)max
  output logic [15:0]        track_cycles,// background cycles run (wraps)
  output logic               vamp_new,    // tracking: a maximum measurement that counts just ended (vamp valid)
  output logic [15:0]        sat_mask,    // bit k: Cs k's measurement reached the DAC's end (since the last init)
  output logic               range_fail   // the flow ended with no Cs in range (sticky until init)
);
  typedef enum logic [3:0] {
    S_IDLE   = 4'd0,
    S_SETTLE = 4'd1,   // CDR settle after a code change
    S_PWAIT  = 4'd2,   // pia settle before a measurement
    S_MLOAD  = 4'd3,   // load the dLev loop with the start value
    S_MRUN   = 4'd4,   // run the dLev loop, average the last words
    S_XDEC   = 4'd5,   // crossing decision
    S_EVAL   = 4'd6,   // thickness: keep or revert
    S_TDEC   = 4'd7,   // background: offset step
    S_TUPD   = 4'd8    // background: alpha step
  } state_t;

  typedef enum logic [1:0] { M_A011 = 2'd0, M_A110 = 2'd1, M_MAX = 2'd2, M_MIN = 2'd3 } meas_t;

  localparam logic [2:0] P011 = 3'b011;
  localparam logic [2:0] P110 = 3'b110;
  localparam logic signed [5:0] OFF_HI = 6'(OFF_MAX);
  localparam logic signed [5:0] OFF_LO = -6'(OFF_MAX);

  state_t st;
  meas_t  mk;                          // the measurement running or last run
  logic   tracking;                    // the current cycle is a background cycle
  logic   first;                       // no Cs evaluated yet
  logic   have_prev;                   // the crossing search has a previous offset
  logic   first_step;                  // the search has moved once from its start
  logic [11:0] cnt;                    // words in the current wait or measurement
  logic signed [LOG_WIN_EXT+16:0] sum; // sum of dl_acc over the averaging window (the longer window fits)
  logic signed [16:0] a011, a110;      // last averages (start values of the next ones)
  logic signed [16:0] xa011;           // dLev(011)avg at the chosen crossing
  logic signed [16:0] vmin;
  logic signed [17:0] diff, prev_diff;
  logic signed [16:0] prev_a011;
  logic signed [5:0]  prev_off;
  logic [3:0]  best_cs;
  logic [6:0]  best_alpha;
  logic signed [5:0] best_off;
  logic [15:0] m_pat;                  // matching samples in this measurement so far, at most 8 * 4096
  logic        a011_ok, a110_ok, vmax_ok;  // the last measurement of each saw enough samples of its pattern
  logic        m_sat;                  // the dLev loop reached +-127 codes in this Cs's maximum or minimum
  logic        have_best;              // a Cs in range has been evaluated (best_* hold it)

  // measurement result: the window average
  logic [11:0] m_len;
  logic [3:0]  m_log;
  logic signed [16:0] m_res;
  logic signed [16:0] m_start;
  // the window average = sum / 2^log; |average| <= 127 codes fits 17 bits, so the bits above are its sign
  assign m_res = (mk == M_A011 || mk == M_A110) ? sum[LOG_WIN_AVG+16:LOG_WIN_AVG] : sum[LOG_WIN_EXT+16:LOG_WIN_EXT];
  always_comb begin
    if (mk == M_A011 || mk == M_A110) begin m_len = 12'(MEAS_AVG - 1); m_log = 4'(LOG_WIN_AVG); end
    else                              begin m_len = 12'(MEAS_EXT - 1); m_log = 4'(LOG_WIN_EXT); end
    case (mk)
      M_A011:  m_start = a011;
      M_A110:  m_start = a110;
      default: m_start = xa011;        // the extremes start from the average at the crossing
    endcase
  end
  // a measurement counts with at least one matching sample every two words (a 3-bit pattern in random data
  // gives about one a word): fewer, and the sign-sign loop (1/16 code a sample in the average) may not have
  // travelled from its start value
  logic [15:0] m_pat_now;
  logic        pat_ok;
  assign m_pat_now = m_pat + {12'd0, dl_nmatch};
  assign pat_ok    = m_pat_now >= ({4'd0, m_len} + 16'd1) >> 1;
  logic in_window;
  assign in_window = ({1'b0, cnt} + 13'd1) > ({1'b0, m_len} + 13'd1 - (13'd1 << m_log));

  // alpha = Vamp / 2: Vamp in 2^-8 codes, alpha in codes: round(vmax / 512), limited to 0..127
  function automatic logic [6:0] half_code(input logic signed [16:0] v);
    logic signed [17:0] r;
    r = ($signed({v[16], v}) + 18'sd256) >>> 9;
    if (r < 0)        return 7'd0;
    else if (r > 127) return 7'd127;
    else              return r[6:0];
  endfunction

  function automatic logic signed [17:0] absd(input logic signed [17:0] v);
    return v[17] ? -v : v;
  endfunction

  logic signed [17:0] thick_now;
  assign thick_now = $signed({vamp[16], vamp}) - $signed({vmin[16], vmin});
  assign diff      = $signed({a011[16], a011}) - $signed({a110[16], a110});

  assign state_o     = st;
  assign dl_pattern  = (mk == M_A110) ? P110 : P011;
  assign dl_filt     = (mk == M_MAX) ? 2'd1 : (mk == M_MIN) ? 2'd2 : 2'd0;
  assign dl_load     = !hold && (st == S_MLOAD);
  assign dl_load_acc = m_start;
  assign dl_run      = !hold && (st == S_MRUN);
  assign busy        = (st != S_IDLE) && !tracking;
  assign vamp_new    = !hold && tracking && (st == S_TUPD) && vmax_ok;

  logic [6:0] alpha_target;
  assign alpha_target = half_code(vamp);

  // the loop's accumulator at the DAC's end: it saturates at exactly +-127 codes (dlev_loop)
  localparam logic signed [16:0] ACC_END = 17'sd32512;   // 127 * 2^8
  logic at_end;
  assign at_end = (dl_acc >= ACC_END) || (dl_acc <= -ACC_END);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      st <= S_IDLE; mk <= M_A011; tracking <= 1'b0; first <= 1'b1; have_prev <= 1'b0; first_step <= 1'b0;
      cnt <= '0; sum <= '0; a011 <= '0; a110 <= '0; xa011 <= '0; vmin <= '0; vamp <= '0;
      prev_diff <= '0; prev_a011 <= '0; prev_off <= '0;
      cs <= 4'd15; alpha <= 7'd38; pia_off <= '0;
      best_cs <= 4'd15; best_alpha <= 7'd38; best_off <= '0; thick_best <= '0;
      done <= 1'b0; xing_edge <= 1'b0; track_cycles <= '0;
      m_pat <= '0; a011_ok <= 1'b0; a110_ok <= 1'b0; vmax_ok <= 1'b0;
      m_sat <= 1'b0; have_best <= 1'b0; sat_mask <= '0; range_fail <= 1'b0;
    end else if (init) begin
      st <= S_IDLE; mk <= M_A011; tracking <= 1'b0; first <= 1'b1; have_prev <= 1'b0;
      cnt <= '0; sum <= '0; a011 <= '0; a110 <= '0; xa011 <= '0; vmin <= '0; vamp <= '0;
      cs <= cs_init; alpha <= alpha_init; pia_off <= '0;
      best_cs <= cs_init; best_alpha <= alpha_init; best_off <= '0; thick_best <= '0;
      done <= 1'b0; xing_edge <= 1'b0;
      m_pat <= '0; a011_ok <= 1'b0; a110_ok <= 1'b0; vmax_ok <= 1'b0;
      m_sat <= 1'b0; have_best <= 1'b0; sat_mask <= '0; range_fail <= 1'b0;
    end else if (!hold) begin
      case (st)
        S_IDLE: begin
          cnt <= '0;
          if (start) begin
            st <= S_SETTLE; tracking <= 1'b0; first <= 1'b1; have_prev <= 1'b0; done <= 1'b0;
            have_best <= 1'b0; sat_mask <= '0; range_fail <= 1'b0;
          end else if (track && done) begin
            st <= S_PWAIT; tracking <= 1'b1; mk <= M_A011;
          end
        end
        S_SETTLE: begin
          if (cnt == 12'(SETTLE_WORDS - 1)) begin
            cnt <= '0; st <= S_PWAIT; mk <= M_A011; have_prev <= 1'b0; m_sat <= 1'b0;
          end else cnt <= cnt + 12'd1;
        end
        S_PWAIT: begin
          if (tracking && !track) begin st <= S_IDLE; tracking <= 1'b0; end
          else if (cnt == 12'(PIA_SETTLE - 1)) begin cnt <= '0; st <= S_MLOAD; end
          else cnt <= cnt + 12'd1;
        end
        S_MLOAD: begin
          sum <= '0; cnt <= '0; m_pat <= '0; st <= S_MRUN;
          if (mk == M_MAX) m_sat <= 1'b0;    // a new maximum (and the minimum after it) at this Cs
        end
        S_MRUN: begin
          if (in_window) sum <= sum + (LOG_WIN_EXT+17)'(dl_acc);
          m_pat <= m_pat_now;
          if ((mk == M_MAX || mk == M_MIN) && at_end) m_sat <= 1'b1;
          if (cnt == m_len) begin
            cnt <= '0;
            case (mk)
              M_A011: begin a011 <= m_res; a011_ok <= pat_ok; mk <= M_A110; st <= S_MLOAD; end
              M_A110: begin
                a110 <= m_res; a110_ok <= pat_ok;
                if (tracking) st <= S_TDEC;
                else          st <= S_XDEC;
              end
              M_MAX: begin
                vamp <= m_res; vmax_ok <= pat_ok;
                if (tracking) st <= S_TUPD;
                else begin mk <= M_MIN; st <= S_MLOAD; end
              end
              M_MIN: begin vmin <= m_res; st <= S_EVAL; end
            endcase
          end else cnt <= cnt + 12'd1;
        end
        S_XDEC: begin
          // the sign of diff says which way the crossing lies
          if (diff == 0 || (have_prev && (diff[17] != prev_diff[17]))) begin
            // the crossing lies between prev_off and pia_off: take the one with the smaller |diff|; but when
            // it still lies within one code of the last Cs's offset (the search's start, one step back), keep
            // that offset, so that a change of thickness between two Cs is not a change of measuring phase
            if (diff != 0 && have_prev && ((!first && first_step) || (absd(prev_diff) < absd(diff)))) begin
              pia_off <= prev_off; xa011 <= prev_a011;
            end else xa011 <= a011;
            mk <= M_MAX; st <= S_PWAIT;
          end else if ((!diff[17] && pia_off == OFF_LO) || (diff[17] && pia_off == OFF_HI)) begin
            xing_edge <= 1'b1; xa011 <= a011; mk <= M_MAX; st <= S_PWAIT;
          end else begin
            first_step <= !have_prev;
            have_prev <= 1'b1; prev_diff <= diff; prev_off <= pia_off; prev_a011 <= a011;
            pia_off <= diff[17] ? pia_off + 6'sd1 : pia_off - 6'sd1;
            mk <= M_A011; st <= S_PWAIT;
          end
        end
        S_EVAL: begin
          first <= 1'b0;
          if (m_sat) begin
            // out of range: no comparison, no alpha from a clipped Vamp; on to the next lower Cs
            sat_mask[cs] <= 1'b1;
            if (cs != 4'd0) begin cs <= cs - 4'd1; st <= S_SETTLE; end
            else begin
              // Cs 0 ends the flow: at the best Cs in range, or with range_fail and the start codes
              cs <= best_cs; alpha <= best_alpha; pia_off <= best_off;
              range_fail <= !have_best; st <= S_IDLE; done <= 1'b1;
            end
          end else if (!have_best || (thick_now < thick_best - $signed(18'(THICK_HYST)))) begin
            have_best <= 1'b1; thick_best <= thick_now; best_cs <= cs; best_off <= pia_off;
            alpha <= alpha_target; best_alpha <= alpha_target;
            if (cs == 4'd0) begin st <= S_IDLE; done <= 1'b1; end
            else begin cs <= cs - 4'd1; st <= S_SETTLE; end
          end else begin
            cs <= best_cs; alpha <= best_alpha; pia_off <= best_off;
            st <= S_IDLE; done <= 1'b1;
          end
        end
        S_TDEC: begin
          // only after two averages that count: the crossing is judged on the data's own 011 and 110 samples
          if (a011_ok && a110_ok) begin
            xa011 <= a011;
            if (diff[17] && pia_off != OFF_HI)                    pia_off <= pia_off + 6'sd1;
            else if (!diff[17] && diff != 0 && pia_off != OFF_LO) pia_off <= pia_off - 6'sd1;
          end
          mk <= M_MAX; st <= S_PWAIT;
        end
        S_TUPD: begin
          if (vmax_ok && !m_sat) begin
            if (alpha_target > alpha)      alpha <= alpha + 7'd1;
            else if (alpha_target < alpha) alpha <= alpha - 7'd1;
          end
          track_cycles <= track_cycles + 16'd1;
          mk <= M_A011; st <= S_PWAIT;
        end
        default: st <= S_IDLE;
      endcase
    end
  end

`ifndef SYNTHESIS
  logic [3:0] cs_start;
  logic [6:0] alpha_start;
  always @(posedge clk or negedge rst_n) begin
    if (!rst_n)    begin cs_start <= 4'd15;   alpha_start <= 7'd38;      end
    else if (init) begin cs_start <= cs_init; alpha_start <= alpha_init; end
  end
  always @(posedge clk or negedge rst_n) if (rst_n) begin
    a_adapt_state: assert (st <= S_TUPD)
      else $error("a_adapt_state: adaptation engine in no state of its own (%0d)", st);
    a_adapt_off_range: assert (pia_off >= OFF_LO && pia_off <= OFF_HI)
      else $error("a_adapt_off_range: adaptive phase offset %0d outside +-%0d", pia_off, OFF_MAX);
    // alpha is the start value or Vamp / 2 (at most round(127 / 2) = 64) or one code from either; Cs only falls
    // from its start value
    a_adapt_alpha_range: assert (!$isunknown(alpha) && (alpha <= alpha_start || alpha <= 7'd64))
      else $error("a_adapt_alpha_range: alpha %0d above both its start %0d and 64 (127 / 2)", alpha, alpha_start);
    a_adapt_cs_range: assert (!$isunknown(cs) && cs <= cs_start)
      else $error("a_adapt_cs_range: Cs %0d above its start %0d", cs, cs_start);
  end
`endif
endmodule
