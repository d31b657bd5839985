// lol_mon: the loss-of-lock monitor, on the word clock. It watches the loops after training (active = the
// sequencer in DONE) and flags a loss of lock on any of four causes, each a measure of the lane itself:
//   0 freq    the CDR's integral at its rail (+-32767: the frequency word can't follow; a lane in lock at
//             +-200 ppm holds it near +-3277), at once; or the data phase moving more than FREQ_CODES codes over a
//             window (pii's word-to-word steps summed), a frequency beyond twice the specification's 200 ppm: an
//             offset beyond the loop's 1953 ppm slips cycles, the votes then average out and the integral
//             wanders below its rail, but the phase runs on at up to a code a word
//   1 votes   the phase detector's votes one-sided over a window of WIN words: at least MIN_VOTES votes and
//             |early - late| >= 3/4 (early + late), that is 7 of 8 votes one way (the sampling phase is more than
//             about 1.2 timing-spread sigma from the lock point, and the loop is not pulling it back)
//   2 dlev    the dLev loop collapsing (background tracking only, where the loop measures): its code at the
//             adaptive DAC's end (+-127) while it measures, at once; or a tracking maximum measurement with
//             enough 011 samples whose dLev(011)max (Vamp) fell below alpha_ref, the alpha of done (Vamp / 2 of the
//             trained lane): an eye that lost half its height since training. (Not the tracked alpha: the phase
//             detector locks where the 011 edge crosses alpha, so Vamp at the crossing stays above the current
//             alpha as long as the CDR holds any lock.)
//   3 errors  the PRBS checker, while locked, counted errors in at least ERR_WORDS words of a window (16 words
//             in 8192 bits: a bit error rate of at least 2e-3, far above any error rate a locked lane has)
// In mode 1 (every code held) the integral and the dLev loop are held too, so only the votes and the checker's
// errors can show a loss of lock there; background mode (0) sees all four.
// lol (STATUS.lol) is set on the first cause after done and stays until the next training starts (train_start)
// or reset; evt is a pulse on that first cause (the sequencer may retrain on it). count counts these losses of
// lock (one a DONE: a retrain and a new loss count again), saturating at 65535; causes are sticky bits of every
// cause seen in DONE. count and causes stay through trainings and clear on clear (CTRL.flags_clear) or reset.
module lol_mon #(
  // window: 256 words = 8192 bits = 0.512 us: long enough for a few hundred votes on random data (about 8 a
  // word), short enough to flag within 10 us
  parameter int WIN       = 256,
  // at least one vote a word on average (an eighth of what random data gives) for the vote test to judge
  parameter int MIN_VOTES = 256,
  // words with a checker error in a window that mean a loss of lock
  parameter int ERR_WORDS = 16,
  // 400 ppm (twice the specification's offset) moves the phase 0.2 code a word: 51 codes in 256 words
  parameter int FREQ_CODES = 52
) (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               active,      // the sequencer in DONE
  input  logic               track,       // background tracking (mode 0 in DONE): the dLev loop measures
  input  logic               train_start, // a new training starts: lol clears
  input  logic               clear,       // CTRL.flags_clear: count and causes clear
  input  logic [4:0]         early,
  input  logic [4:0]         late,
  input  logic signed [16:0] integ,
  input  logic [5:0]         pii,         // the data interpolator code (moves at most one code a word)
  input  logic               err_word,    // the checker counted an error this word (it counts only while locked)
  input  logic               dl_run,      // the dLev loop measures this word
  input  logic signed [7:0]  dl_code,
  input  logic               vamp_new,    // a tracking maximum measurement with enough 011 samples just ended
  input  logic signed [16:0] vamp,        // its dLev(011)max, 2^-8 code
  input  logic [6:0]         alpha,
  output logic               lol,
  output logic               evt,
  output logic [15:0]        count,
  output logic [3:0]         causes,
  output logic [3:0]         now,         // the causes of this word (window causes at the window's end)
  output logic [6:0]         alpha_ref_o  // alpha_ref (for the top's assertions)
);
  localparam logic signed [16:0] IRAIL = 17'sd32767;     // cdr_filter's integral limit
  localparam int WB = $clog2(WIN + 1);
  localparam int VB = $clog2(16 * WIN + 1);

  logic [WB-1:0] wcnt;        // words in the window
  logic [VB-1:0] sum_e, sum_l;// votes in the window
  logic [WB-1:0] errw;        // words with an error in the window
  logic [5:0]    pii_q;       // pii of the last word
  logic [6:0]    alpha_ref;   // alpha when DONE began (follows alpha outside DONE)
  logic signed [WB:0] slew;   // pii's steps summed over the window so far, codes
  logic [5:0]    dp;
  logic signed [WB:0] slew_now, slew_abs;
  assign dp       = pii - pii_q;                          // -1, 0 or +1 (mod 64) outside a load
  assign slew_now = slew + ((dp == 6'd1) ? (WB+1)'(1) : (dp == 6'd63) ? -(WB+1)'(1) : '0);
  assign slew_abs = slew_now[WB] ? -slew_now : slew_now;
  logic          win_end;

  assign win_end = active && (wcnt == WB'(WIN - 1));

  // this word's window sums, the last word included
  logic [VB-1:0] e_now, l_now, tot, dif;
  logic [WB-1:0] errw_now;
  assign e_now    = sum_e + VB'(early);
  assign l_now    = sum_l + VB'(late);
  assign tot      = e_now + l_now;
  assign dif      = (e_now > l_now) ? e_now - l_now : l_now - e_now;
  assign errw_now = errw + WB'(err_word);

  logic c_rail, c_votes, c_dlev, c_errs;
  assign c_rail  = active && ((integ >= IRAIL || integ <= -IRAIL) || (win_end && slew_abs >= (WB+1)'(FREQ_CODES)));
  assign c_votes = win_end && (tot >= VB'(MIN_VOTES)) && ({2'b0, dif} * 4 >= {2'b0, tot} * 3);
  assign c_dlev  = active && track && ((dl_run && (dl_code >= 8'sd127 || dl_code <= -8'sd127)) ||
                                       (vamp_new && (vamp < $signed({2'b0, alpha_ref, 8'd0}))));
  assign c_errs  = win_end && (errw_now >= WB'(ERR_WORDS));
  assign now     = {c_errs, c_dlev, c_votes, c_rail};

  assign alpha_ref_o = alpha_ref;
  logic any;
  assign any = |now;
  assign evt = any && !lol;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      wcnt <= '0; sum_e <= '0; sum_l <= '0; errw <= '0; slew <= '0; pii_q <= '0; alpha_ref <= '0;
      lol <= 1'b0; count <= '0; causes <= '0;
    end else begin
      if (!active || win_end) begin
        wcnt <= '0; sum_e <= '0; sum_l <= '0; errw <= '0; slew <= '0;
      end else begin
        wcnt <= wcnt + WB'(1); sum_e <= e_now; sum_l <= l_now; errw <= errw_now; slew <= slew_now;
      end
      pii_q <= pii;
      if (!active) alpha_ref <= alpha;
      if (train_start) lol <= 1'b0;
      else if (any)    lol <= 1'b1;
      if (clear) begin
        count <= '0; causes <= '0;
      end else begin
        causes <= causes | now;
        if (evt && count != 16'hFFFF) count <= count + 16'd1;
      end
    end
  end
endmodule
