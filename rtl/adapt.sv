// adapt: the adaptation engine of High-Speed Baud-Rate Clock and Data Recovery, section 3.3 Adaptation Flow
// (its flow diagram, figure 3.8), section 3.4 Part 1: CTLE Adaptation and section 3.5 Part 2: Comparator Level
// Adaptation, on the one data-level loop (dlev_loop), which it time-shares between the measurements.
//
// The thesis steps Cs down from the highest code one evaluation at a time while the line thickness falls. Here
// the same measurements are taken, but only where they can decide something (docs/logic.md, section adapt):
//
// A Cs evaluation ("probe") at one Cs:
//   1. wait SETTLE_WORDS for the CDR at the new Cs;
//   2. find the crossing of dLev(011)avg and dLev(110)avg with the adaptive interpolator (pia = pii + off):
//      diff = dLev(011)avg - dLev(110)avg, diff < 0 (011 still rising) means the crossing lies later. From the
//      last offset the search steps 1, 2, 4, 8 codes toward the crossing until diff changes sign, then halves
//      the bracket until its ends are one code apart, and takes the end with the smaller |diff|; but when one
//      end is the search's start (the last Cs's offset) and a crossing was found before in this flow, it keeps
//      the start, so that a change of thickness between two Cs is not a change of the measuring phase. An
//      offset at +-OFF_MAX with diff still on the start's side ends it there (xing_edge);
//   3. at the crossing measure dLev(011)max (Vamp). The Cs is out of range (hot) when Vamp lies above VAMP_HEAD
//      codes or the dLev loop reached the DAC's end (+-127 codes) in the measurement: its level has too little
//      headroom in the adaptive DAC for the loops to follow the supply and temperature drift (the drift ramp moves
//      the level in DAC codes by up to about 22 %: the front end's gain and the DAC's step move opposite ways).
//      A hot Cs needs no minimum: it can't be kept, whatever its thickness;
//   4. in range: dLev(011)min there, line thickness = max - min (eq. 3.9); a Cs whose thickness is below the
//      best so far (or the first in range) becomes the best, with alpha = Vamp / 2 (eq. 3.12; alpha code =
//      dLev code / 2, both 2 mV a code of the DAC's output).
// Which Cs is probed:
//   a. range: the 011 level grows with Cs (more boost, a taller main cursor), so a Cs above a hot Cs is hot too
//      and a Cs below one in range is in range. A bisection between lo (the highest Cs known in range, -1 at the
//      start) and hi (the lowest known hot, cs_init + 1 at the start) probes ceil((lo + hi) / 2) until
//      hi = lo + 1: cs_hi = lo is the highest Cs in range (about 4 probes instead of one per code above it).
//      lo = -1 at the end (Cs 0 hot) ends the flow with range_fail = 1 and the start codes (the sequencer fails
//      ADAPT on it). sat_mask marks every Cs from a hot one up to cs_init;
//   b. thickness: the thickness falls with Cs down to its minimum and rises below it (unimodal). With b the best
//      so far, the minimum is at b once b - 1 (or b = 0) and b + 1 (or b = cs_hi) are evaluated; until then the
//      flow probes b - 1, else b + 1 (the thesis's step down, from the top of the range). The probes of the
//      bisection in range count as evaluations. The flow ends at the best Cs, its alpha and offset.
//   dLev(pattern) is the level at the adaptive phase taken with bit n, pattern = b[n-1] b[n] b[n+1] (dlev_loop).
// Background (track = 1 after the flow): Cs held; repeat: both averages at off, off moves one code toward the
//   crossing, dLev(011)max at the new off, alpha moves one code toward Vamp / 2 (to ALPHA_JUMP / 2 codes short of
//   it at once where it lies more than ALPHA_JUMP codes off). Tracking is decision-directed
//   and runs on any traffic: what gates a step is the measurement itself, never a test pattern. A measurement
//   counts only when the dLev loop saw enough samples of its pattern (at least one every two words over the
//   measurement: dl_nmatch summed); the offset steps only after two averages (011, 110) that count, alpha only
//   after a maximum that counts. A maximum at the DAC's end counts too: the level is at least the DAC's end, so
//   Vamp / 2 is at least 64 and alpha steps up toward it (a saturated reading is information, not a skipped
//   sample). A measurement that does not count leaves its code where it is for that cycle.
// Measurements: the dLev loop starts each at the last value of its kind and runs in gears (dlev_loop, gear):
//   steps x16 and then x4 at the start of an average, x4 at the start of a maximum or minimum, so that it
//   travels to the level in a few hundred words, and in its fine steps over the window that is averaged.
// hold = 1 holds every code and the measurement where it is (frozen mode).
//
// Units: every dLev figure here is in 2^-8 codes of the adaptive threshold DAC (dlev_loop's acc, FRAC = 8).
module adapt #(
  // CDR settle after a change of Cs: 512 words (1 us). A Cs change moves the data phase (the phase detector's
  // lock point is where the 011 edge crosses alpha) by a few codes: the proportional path slews 0.125 code a
  // word (8 codes in 64 words) and the integral path settles in a few hundred words at the reset gains.
  parameter int SETTLE_WORDS = 512,
  // after a change of pia: the interpolator code reaches the adaptive latch within a word, and its decisions
  // come back through the demux and deser in about 3 words; 16 words leave margin.
  parameter int PIA_SETTLE = 16,
  // average measurement: 512 words, the last 256 (2^8) averaged. The loop runs 1 code a sample (gear x16) for
  // the first GEAR2_AVG = 128 words (about one matching sample a word: up to 128 codes of travel, the whole
  // DAC), 1/4 code (x4) for GEAR1_AVG = 64 more, then its fine 1/16 code: 64 words to settle before the window.
  // In its fine steps the sign-sign loop dithers about half a code around the median with a correlation of about
  // 120 samples on a level spread of 15 codes, so 256 words average it to about 0.3 code; the crossing search
  // needs the sign of a difference that moves about 10 codes an offset code.
  parameter int MEAS_AVG = 512,
  parameter int LOG_WIN_AVG = 8,
  parameter int GEAR2_AVG = 128,
  parameter int GEAR1_AVG = 64,
  // maximum and minimum measurement: 1024 words from the average of the same pattern, x4 for the first
  // GEAR1_EXT = 64 words (2 codes up a sample above the level: the top of a 25-code spread in about 30 samples,
  // with at most a 2-code overshoot that the fine 1/64-code descent takes back in about 128 words), the last
  // 512 (2^9) averaged: the quantile loop's dither (about 0.6 code, 100 samples of correlation) averages to
  // about 0.3 code, against thickness steps of several codes between neighbouring Cs.
  parameter int MEAS_EXT = 1024,
  parameter int LOG_WIN_EXT = 9,
  parameter int GEAR1_EXT = 64,
  // adaptive phase search range: +-12 codes (+-0.75 UI of 16 codes) around pii, inside the +-29 codes over which
  // the adaptive sampler's demux is sampled cleanly; the 011/110 crossing lies within +-0.5 UI.
  parameter int OFF_MAX = 12,
  // headroom: a Cs is in range when its Vamp (dLev(011)max) lies at or below VAMP_HEAD codes, 100 of the DAC's
  // 127 (200 mV of 254). Over the drift ramp the level in DAC codes moves by up to about 22 % (the model's tt
  // set at Cs 4: 75 codes at 0.735 V / 100 C, 90 at 0.665 V / 0 C; docs/logic.md), so a Vamp of 100 codes at
  // either end stays at or below about 122 codes at the other.
  parameter int VAMP_HEAD = 100,
  // a Cs is kept only when the thickness falls by more than THICK_HYST (2^-8 codes); 0 = strictly less.
  parameter int THICK_HYST = 0,
  // background: alpha steps a code a cycle toward Vamp / 2; where it lies more than ALPHA_JUMP codes off, it moves
  // to ALPHA_JUMP / 2 codes short of it at once
  parameter int ALPHA_JUMP = 4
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
  output logic [1:0]         dl_gear,     // the loop's step gear: 0 fine, 1 x4, 2 x16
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
  output logic [15:0]        sat_mask,    // bit k: Cs k out of range (hot, or above a hot Cs), since the last start
  output logic               range_fail   // the flow ended with no Cs in range (sticky until init)
);
  typedef enum logic [3:0] {
    S_IDLE   = 4'd0,
    S_SETTLE = 4'd1,   // CDR settle after a code change
    S_PWAIT  = 4'd2,   // pia settle before a measurement
    S_MLOAD  = 4'd3,   // load the dLev loop with the start value
    S_MRUN   = 4'd4,   // run the dLev loop, average the last words
    S_XDEC   = 4'd5,   // crossing decision
    S_EVAL   = 4'd6,   // a probe's result: range, thickness, the next Cs or the end
    S_TDEC   = 4'd7,   // background: offset step
    S_TUPD   = 4'd8    // background: alpha step
  } state_t;

  typedef enum logic [1:0] { M_A011 = 2'd0, M_A110 = 2'd1, M_MAX = 2'd2, M_MIN = 2'd3 } meas_t;

  localparam logic [2:0] P011 = 3'b011;
  localparam logic [2:0] P110 = 3'b110;
  localparam logic signed [6:0] OFF_HI = 7'(OFF_MAX);
  localparam logic signed [6:0] OFF_LO = -7'(OFF_MAX);
  localparam logic signed [16:0] HEAD_ACC = 17'(VAMP_HEAD * 256);

  state_t st;
  meas_t  mk;                          // the measurement running or last run
  logic   tracking;                    // the current cycle is a background cycle
  logic [11:0] cnt;                    // words in the current wait or measurement
  logic signed [LOG_WIN_EXT+16:0] sum; // sum of dl_acc over the averaging window (the longer window fits)
  logic signed [16:0] a011, a110;      // last averages (start values of the next ones)
  logic signed [16:0] xa011;           // dLev(011)avg at the chosen crossing
  logic signed [16:0] vmin;
  logic signed [17:0] diff;
  logic [15:0] m_pat;                  // matching samples in this measurement so far, at most 8 * 4096
  logic        a011_ok, a110_ok, vmax_ok;  // the last measurement of each saw enough samples of its pattern
  logic        m_sat;                  // the dLev loop reached +-127 codes in this Cs's maximum or minimum
  logic        m_hot;                  // this probe is out of range (Vamp above the headroom, or m_sat)
  // the Cs search
  logic signed [5:0] lo;               // highest Cs known in range (-1: none yet)
  logic signed [5:0] hi;               // lowest Cs known hot (cs_init + 1: none yet)
  logic [15:0] ev_mask;                // Cs evaluated in range (thickness known)
  logic        have_best;              // a Cs in range has been evaluated (best_* hold it)
  logic [3:0]  best_cs;
  logic [6:0]  best_alpha;
  logic signed [5:0] best_off;
  logic [3:0]  cs_start;               // cs_init at the last init (the flow's top, and its codes on a range failure)
  logic [6:0]  alpha_start;
  // the crossing search
  logic        xs_on;                  // a search has measured its first offset
  logic        xs_found;               // a crossing was found before in this flow
  logic        xs_neg;                 // the sign of diff at the search's start (1: the crossing lies later)
  logic        xs_br;                  // the bracket has its far end (b)
  logic [3:0]  xs_step;                // the next expansion step, codes
  logic signed [5:0]  xs_p0;           // the search's start offset
  logic signed [5:0]  xa_off, xb_off;  // bracket ends: a on the start's side of the crossing, b beyond it
  logic signed [17:0] xa_diff, xb_diff;
  logic signed [16:0] xa_a011, xb_a011;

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
  // gives about one a word): fewer, and the sign-sign loop may not have travelled from its start value
  logic [15:0] m_pat_now;
  logic        pat_ok;
  assign m_pat_now = m_pat + {12'd0, dl_nmatch};
  assign pat_ok    = m_pat_now >= ({4'd0, m_len} + 16'd1) >> 1;
  logic in_window;
  assign in_window = ({1'b0, cnt} + 13'd1) > ({1'b0, m_len} + 13'd1 - (13'd1 << m_log));

  // the gear of the dLev loop's steps over a measurement
  always_comb begin
    dl_gear = 2'd0;
    if (st == S_MRUN) begin
      if (mk == M_A011 || mk == M_A110) begin
        if ({20'd0, cnt} < 32'(GEAR2_AVG))                  dl_gear = 2'd2;
        else if ({20'd0, cnt} < 32'(GEAR2_AVG + GEAR1_AVG)) dl_gear = 2'd1;
      end else if ({20'd0, cnt} < 32'(GEAR1_EXT))           dl_gear = 2'd1;
    end
  end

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
  logic diff_neg;                      // diff < 0: the crossing lies later
  assign diff_neg  = diff[17];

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
  logic at_end, sat_now;
  assign at_end  = (dl_acc >= ACC_END) || (dl_acc <= -ACC_END);
  assign sat_now = m_sat || ((mk == M_MAX || mk == M_MIN) && at_end);

  // ---- the crossing search's next step (S_XDEC), from this offset's diff
  logic signed [6:0] here7, na7, nb7, nxt7, span7;
  logic        x_same, x_edge, x_done, x_pick_b;
  logic signed [5:0] x_off;            // the chosen offset when x_done
  logic signed [16:0] x_a011;
  logic signed [5:0]  mid6;            // the bracket's middle (inside +-12, so 6 bits hold it)
  logic signed [17:0] x_da, x_db;      // diff at the bracket's ends, a and b
  logic signed [16:0] x_aa, x_ab;      // their dLev(011)avg
  logic               x_b_nearer;      // |diff| at b below |diff| at a
  assign x_b_nearer = absd(x_db) < absd(x_da);
  assign x_da = (diff_neg == xs_neg) ? diff : xa_diff;
  assign x_db = (diff_neg == xs_neg) ? xb_diff : diff;
  always_comb begin
    here7 = 7'(pia_off);
    x_same = (diff_neg == xs_neg);
    // the bracket after this measurement (a: the start's side)
    na7 = 7'(xa_off); nb7 = 7'(xb_off);
    if (!xs_on || x_same) na7 = here7;
    else                  nb7 = here7;
    // the expansion's next offset (before a bracket exists), toward the crossing, clamped to the range
    nxt7 = (xs_on ? !x_same : 1'b0) ? here7 : (diff_neg ? here7 + 7'(xs_step) : here7 - 7'(xs_step));
    if (nxt7 > OFF_HI) nxt7 = OFF_HI;
    if (nxt7 < OFF_LO) nxt7 = OFF_LO;
    mid6  = 6'((na7 + nb7) >>> 1);
    span7 = (na7 > nb7) ? na7 - nb7 : nb7 - na7;
    x_edge = 1'b0; x_done = 1'b0; x_pick_b = 1'b0; x_off = pia_off; x_a011 = a011;
    x_aa = x_same ? a011 : xa_a011;
    x_ab = x_same ? xb_a011 : a011;
    if (diff == 0) begin
      x_done = 1'b1;                                   // on the crossing
    end else if ((xs_on ? (x_same && !xs_br) : 1'b1) &&
                 ((diff_neg && here7 == OFF_HI) || (!diff_neg && here7 == OFF_LO))) begin
      x_done = 1'b1; x_edge = 1'b1;                    // still on the start's side at the range's end
    end else if ((xs_on && (xs_br || !x_same)) && span7 == 7'sd1) begin
      // the bracket's ends are one code apart: the start's offset when it is one of them (after the flow's
      // first crossing), else the end with the smaller |diff|
      x_done = 1'b1;
      if (xs_found && 6'(nb7) == xs_p0)      x_pick_b = 1'b1;
      else if (xs_found && 6'(na7) == xs_p0) x_pick_b = 1'b0;
      else                                   x_pick_b = x_b_nearer;
      x_off  = x_pick_b ? 6'(nb7) : 6'(na7);
      x_a011 = x_pick_b ? x_ab : x_aa;
    end
  end

  // ---- the Cs search's next step (S_EVAL), from this probe's result
  logic signed [5:0] lo_n, hi_n;
  logic [15:0] ev_n, sat_n, top_mask;
  logic        bis_now;                // the range's bisection was still open before this probe
  logic        best_here;              // this probe becomes the best
  logic [3:0]  b_n;                    // the best Cs after this probe
  logic        e_end, e_fail;
  logic [3:0]  e_next;
  logic [3:0]  mid_n;                  // ceil((lo_n + hi_n) / 2), the bisection's next probe
  always_comb begin
    lo_n = lo; hi_n = hi; ev_n = ev_mask; sat_n = sat_mask;
    top_mask = 16'((17'd2 << cs_start) - 17'd1);     // Cs 0 .. cs_init
    best_here = 1'b0;
    bis_now = (hi - lo > 6'sd1);
    if (m_hot) begin
      // in the bisection every Cs from this one up is out of range; a hot probe below the range's top
      // afterwards (a level that does not grow with Cs) marks itself alone
      if ($signed({2'b0, cs}) < hi) hi_n = $signed({2'b0, cs});
      sat_n = sat_mask | (bis_now ? ((16'hFFFF << cs) & top_mask) : (16'd1 << cs));
    end else begin
      if ($signed({2'b0, cs}) > lo) lo_n = $signed({2'b0, cs});
      ev_n[cs] = 1'b1;
      best_here = !have_best || (thick_now < thick_best - $signed(18'(THICK_HYST)));
    end
    b_n = best_here ? cs : best_cs;
  end
  assign mid_n = 4'((7'(lo_n) + 7'(hi_n) + 7'sd1) >>> 1);
  always_comb begin
    e_end = 1'b0; e_fail = 1'b0; e_next = cs;
    if (hi_n - lo_n > 6'sd1) begin
      e_next = mid_n;                                  // the range's bisection goes on
    end else if (lo_n < 0) begin
      e_end = 1'b1; e_fail = 1'b1;                     // Cs 0 is hot: no Cs in range
    end else if (b_n != 4'd0 && !ev_n[b_n - 4'd1] && !sat_n[b_n - 4'd1]) begin
      e_next = b_n - 4'd1;                             // the thickness below the best is not known yet
    end else if ($signed({2'b0, b_n}) < lo_n && !ev_n[b_n + 4'd1] && !sat_n[b_n + 4'd1]) begin
      e_next = b_n + 4'd1;                             // nor above it, inside the range
    end else begin
      e_end = 1'b1;                                    // the minimum of the Cs in range: the best
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      st <= S_IDLE; mk <= M_A011; tracking <= 1'b0;
      cnt <= '0; sum <= '0; a011 <= '0; a110 <= '0; xa011 <= '0; vmin <= '0; vamp <= '0;
      cs <= 4'd15; alpha <= 7'd38; pia_off <= '0;
      best_cs <= 4'd15; best_alpha <= 7'd38; best_off <= '0; thick_best <= '0;
      cs_start <= 4'd15; alpha_start <= 7'd38;
      done <= 1'b0; xing_edge <= 1'b0; track_cycles <= '0;
      m_pat <= '0; a011_ok <= 1'b0; a110_ok <= 1'b0; vmax_ok <= 1'b0;
      m_sat <= 1'b0; m_hot <= 1'b0; have_best <= 1'b0; sat_mask <= '0; range_fail <= 1'b0;
      lo <= -6'sd1; hi <= 6'sd16; ev_mask <= '0;
      xs_on <= 1'b0; xs_found <= 1'b0; xs_neg <= 1'b0; xs_br <= 1'b0; xs_step <= 4'd1; xs_p0 <= '0;
      xa_off <= '0; xb_off <= '0; xa_diff <= '0; xb_diff <= '0; xa_a011 <= '0; xb_a011 <= '0;
    end else if (init) begin
      st <= S_IDLE; mk <= M_A011; tracking <= 1'b0;
      cnt <= '0; sum <= '0; a011 <= '0; a110 <= '0; xa011 <= '0; vmin <= '0; vamp <= '0;
      cs <= cs_init; alpha <= alpha_init; pia_off <= '0;
      best_cs <= cs_init; best_alpha <= alpha_init; best_off <= '0; thick_best <= '0;
      cs_start <= cs_init; alpha_start <= alpha_init;
      done <= 1'b0; xing_edge <= 1'b0;
      m_pat <= '0; a011_ok <= 1'b0; a110_ok <= 1'b0; vmax_ok <= 1'b0;
      m_sat <= 1'b0; m_hot <= 1'b0; have_best <= 1'b0; sat_mask <= '0; range_fail <= 1'b0;
      lo <= -6'sd1; hi <= 6'(cs_init) + 6'sd1; ev_mask <= '0;
      xs_on <= 1'b0; xs_found <= 1'b0; xs_br <= 1'b0; xs_step <= 4'd1;
    end else if (!hold) begin
      case (st)
        S_IDLE: begin
          cnt <= '0;
          if (start) begin
            // the first probe: the middle of 0 .. cs_start (the bisection from lo = -1, hi = cs_start + 1)
            st <= S_SETTLE; tracking <= 1'b0; done <= 1'b0;
            have_best <= 1'b0; sat_mask <= '0; range_fail <= 1'b0; ev_mask <= '0;
            lo <= -6'sd1; hi <= 6'(cs_start) + 6'sd1; xs_found <= 1'b0; xs_on <= 1'b0;
            cs <= 4'((5'(cs_start) + 5'd1) >> 1);
          end else if (track && done) begin
            st <= S_PWAIT; tracking <= 1'b1; mk <= M_A011;
          end
        end
        S_SETTLE: begin
          if (cnt == 12'(SETTLE_WORDS - 1)) begin
            cnt <= '0; st <= S_PWAIT; mk <= M_A011; m_sat <= 1'b0; m_hot <= 1'b0;
            xs_on <= 1'b0; xs_br <= 1'b0; xs_step <= 4'd1;
          end else cnt <= cnt + 12'd1;
        end
        S_PWAIT: begin
          if (tracking && !track) begin st <= S_IDLE; tracking <= 1'b0; end
          else if (cnt == 12'(PIA_SETTLE - 1)) begin cnt <= '0; st <= S_MLOAD; end
          else cnt <= cnt + 12'd1;
        end
        S_MLOAD: begin
          sum <= '0; cnt <= '0; m_pat <= '0; st <= S_MRUN;
          if (mk == M_MAX) begin m_sat <= 1'b0; m_hot <= 1'b0; end  // a new maximum (and a minimum after it)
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
                else if (sat_now || m_res > HEAD_ACC) begin m_hot <= 1'b1; st <= S_EVAL; end  // no minimum
                else begin mk <= M_MIN; st <= S_MLOAD; end
              end
              M_MIN: begin vmin <= m_res; m_hot <= sat_now; st <= S_EVAL; end
            endcase
          end else cnt <= cnt + 12'd1;
        end
        S_XDEC: begin
          if (x_done) begin
            pia_off <= x_off; xa011 <= x_a011;
            if (x_edge) xing_edge <= 1'b1;
            xs_on <= 1'b0; xs_br <= 1'b0; xs_found <= 1'b1;
            mk <= M_MAX; st <= S_PWAIT;
          end else begin
            if (!xs_on) begin xs_on <= 1'b1; xs_neg <= diff[17]; xs_p0 <= pia_off; end
            if (!xs_on || x_same) begin xa_off <= pia_off; xa_diff <= diff; xa_a011 <= a011; end
            else begin xb_off <= pia_off; xb_diff <= diff; xb_a011 <= a011; end
            if (xs_br || (xs_on && !x_same)) begin
              xs_br <= 1'b1;
              pia_off <= mid6;                     // halve the bracket
            end else begin
              pia_off <= 6'(nxt7);                     // expand toward the crossing
              if (xs_step != 4'd8) xs_step <= xs_step << 1;
            end
            mk <= M_A011; st <= S_PWAIT;
          end
        end
        S_EVAL: begin
          lo <= lo_n; hi <= hi_n; ev_mask <= ev_n; sat_mask <= sat_n;
          if (best_here) begin
            have_best <= 1'b1; thick_best <= thick_now; best_cs <= cs; best_off <= pia_off;
            alpha <= alpha_target; best_alpha <= alpha_target;
          end
          if (e_end) begin
            st <= S_IDLE; done <= 1'b1; range_fail <= e_fail;
            if (e_fail) begin cs <= cs_start; alpha <= alpha_start; pia_off <= '0; end
            else if (!best_here) begin cs <= best_cs; alpha <= best_alpha; pia_off <= best_off; end
          end else begin
            cs <= e_next; st <= S_SETTLE;
          end
        end
        S_TDEC: begin
          // only after two averages that count: the crossing is judged on the data's own 011 and 110 samples
          if (a011_ok && a110_ok) begin
            xa011 <= a011;
            if (diff[17] && 7'(pia_off) != OFF_HI)                    pia_off <= pia_off + 6'sd1;
            else if (!diff[17] && diff != 0 && 7'(pia_off) != OFF_LO) pia_off <= pia_off - 6'sd1;
          end
          mk <= M_MAX; st <= S_PWAIT;
        end
        S_TUPD: begin
          // a maximum at the DAC's end counts as well: Vamp is at least the end, alpha steps up toward 64
          if (vmax_ok) begin
            // the distance compared in 8 bits, so that alpha + ALPHA_JUMP does not wrap at the DAC's end
            if ({1'b0, alpha_target} > {1'b0, alpha} + 8'(ALPHA_JUMP))      alpha <= alpha_target - 7'(ALPHA_JUMP / 2);
            else if ({1'b0, alpha_target} + 8'(ALPHA_JUMP) < {1'b0, alpha}) alpha <= alpha_target + 7'(ALPHA_JUMP / 2);
            else if (alpha_target > alpha)                  alpha <= alpha + 7'd1;
            else if (alpha_target < alpha)                  alpha <= alpha - 7'd1;
          end
          track_cycles <= track_cycles + 16'd1;
          mk <= M_A011; st <= S_PWAIT;
        end
        default: st <= S_IDLE;
      endcase
    end
  end

`ifndef SYNTHESIS
  always @(posedge clk or negedge rst_n) if (rst_n) begin
    a_adapt_state: assert (st <= S_TUPD)
      else $error("a_adapt_state: adaptation engine in no state of its own (%0d)", st);
    a_adapt_off_range: assert (7'(pia_off) >= OFF_LO && 7'(pia_off) <= OFF_HI)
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
