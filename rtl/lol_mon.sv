// lol_mon: the loss-of-lock monitor, on the word clock. It watches the loops after training (active = the
// sequencer in DONE) and flags a loss of lock on any of four causes, each a measure of the lane itself:
//   0 freq    the CDR's integral at its rail (+-32767: the frequency word can't follow; a lane in lock at
//             +-200 ppm holds it near +-3277), at once; or the data phase moving more than FREQ_CODES codes over a
//             window (pii's word-to-word steps summed), a frequency beyond twice the specification's 200 ppm: an
//             offset beyond the loop's 1953 ppm slips cycles, the votes then average out and the integral
//             wanders below its rail, but the phase runs on at up to a code a word
//   1 votes   with the CDR running (mode 0): the phase detector's votes one-sided over a window of WIN words: at
//             least MIN_VOTES votes and |early - late| >= 3/4 (early + late), that is 7 of 8 votes one way (the
//             sampling phase is more than about 1.2 timing-spread sigma from the lock point, and the loop is not
//             pulling it back). With the CDR held (mode 1) the held phase moving against the data: the votes' late
//             share in eighths over the first window after the hold began is the reference, and a window with at
//             least SLIP_SUBS of its WIN / SUB sub-windows of SUB words (each with at least SUB votes) whose late
//             share lies 4 eighths or more from it flags. Not the window test there: a held phase sits where the
//             hold caught the loop's dither, up to about half a code off the lock point, and where the timing
//             spread is small (the real-number model on PRBS7) all its votes go one way although it samples the
//             eye's middle; what a held phase in lock keeps is its share, whatever it is. A phase slipping at
//             100 ppm sweeps a UI (16 codes) in 312 words, its share running from 0 to 1 through the UI, while a
//             window of 256 words (0.82 UI) averages that out and each sub-window of 16 words (0.05 UI) sees it.
//   2 dlev    the dLev loop collapsing (background tracking only, where the loop measures): its code at the
//             adaptive DAC's end (+-127) while it measures, at once; or a tracking maximum measurement with
//             enough 011 samples whose dLev(011)max (Vamp) fell below alpha_ref, the alpha of done (Vamp / 2 of the
//             trained lane): an eye that lost half its height since training. (Not the tracked alpha: the phase
//             detector locks where the 011 edge crosses alpha, so Vamp at the crossing stays above the current
//             alpha as long as the CDR holds any lock.)
//   3 errors  the PRBS checker, while locked, counted errors in at least ERR_WORDS words of a window (8 words
//             in 8192 bits: a bit error rate of at least 1e-3, far above any error rate a locked lane has)
// In mode 1 (every code held) the integral and the dLev loop are held too, so only the votes and the checker's
// errors can show a loss of lock there; background mode (0) sees all four.
// lol (STATUS.lol) is set on the first cause after done and stays until the next training starts (train_start)
// or reset; evt is a pulse on that first cause (the sequencer may retrain on it). count counts losses of lock:
// the first cause after done, and the first cause after each clear (CTRL.flags_clear) while still in DONE, so
// that a clear while lol = 1 leaves no later loss uncounted (one a DONE, and one more a clear; a retrain and a new
// loss count again), saturating at 65535; causes are sticky bits of every cause seen in DONE. count and causes
// stay through trainings and clear on clear or reset.
module lol_mon #(
  // window: 256 words = 8192 bits = 0.512 us: long enough for a few hundred votes on random data (about 8 a
  // word), short enough to flag within 10 us
  parameter int WIN       = 256,
  // at least one vote a word on average (an eighth of what random data gives) for the vote test to judge
  parameter int MIN_VOTES = 256,
  // words with a checker error in a window that mean a loss of lock: 8 (1e-3). At 16 (2e-3) a lane that made 239
  // errors in 262,752 bits through a jitter trial beyond its tolerance was not flagged, and the loop checks of
  // DONE went on judging its loops as if in lock (the model's jitter search at ss, 2026-12-22). At 4 the top
  // testbench (tests/rtl/tb_stabaud_logic.sv) had a loss of lock flagged where its data went back from random
  // data to PRBS7 and the checker locked again
  parameter int ERR_WORDS = 8,
  // 400 ppm (twice the specification's offset) moves the phase 0.2 code a word: 51 codes in 256 words
  parameter int FREQ_CODES = 52,
  // sub-window of the held-phase test: 16 words, about 128 votes on random data; a held phase slipping at 100 ppm
  // moves 0.8 code (0.05 UI) in it, at 200 ppm 1.6 codes; up to about 500 ppm (a UI in 64 words) each sub-window
  // still sees a part of the UI
  parameter int SUB       = 16,
  // sub-windows off the reference in a window that mean the held phase moved: 4 of 16 (a quarter of the window).
  // A held phase in lock shows none: 4 eighths off is 3 eighths off or more before the shares' rounding, about 8
  // sigma of a share over 128 votes (at most 0.044)
  parameter int SLIP_SUBS = 4
) (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               active,      // the sequencer in DONE
  input  logic               track,       // background tracking (mode 0 in DONE): the dLev loop measures
  input  logic               held,        // the CDR held in DONE (mode 1): the held-phase test in place of the window test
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
  output logic [6:0]         alpha_ref_o  // alpha_ref (for the top's assertions)
);
  localparam logic signed [16:0] IRAIL = 17'sd32767;     // cdr_filter's integral limit
  localparam int WB = $clog2(WIN + 1);
  localparam int VB = $clog2(16 * WIN + 1);

  localparam int NSUB = WIN / SUB;                      // sub-windows a window (WIN a multiple of SUB)
  localparam int SB = $clog2(NSUB + 1);
  localparam int UB = $clog2(16 * SUB + 1);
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

  // the held-phase test: the late share in eighths, floor(8 late / (early + late)), of this sub-window (the last
  // word included) against the reference's, taken over the first window after the hold began
  function automatic logic [3:0] share8(input logic [VB-1:0] l, input logic [VB-1:0] t);
    logic [3:0] n;
    n = 4'd0;
    for (int k = 1; k < 8; k++) if ({4'b0, l} * 8 >= {4'b0, t} * k) n = n + 4'd1;
    if (l == t) n = 4'd8;
    return n;
  endfunction
  logic [UB-1:0] se_now, sl_now, stot;
  logic [UB-1:0] sub_e, sub_l;
  logic [SB-1:0] nsub, nsub_now;
  logic          sub_end, sub_dev, held_q, active_q, restart_win;
  logic          ref_ok;      // the reference share is taken (held, after the first window)
  logic [3:0]    ref_s, sub_s;
  assign se_now   = sub_e + UB'(early);
  assign sl_now   = sub_l + UB'(late);
  assign stot     = se_now + sl_now;
  assign sub_s    = share8(VB'(sl_now), VB'(stot));
  assign sub_end  = active && (wcnt[$clog2(SUB)-1:0] == ($clog2(SUB))'(SUB - 1));
  assign sub_dev  = sub_end && held && ref_ok && (stot >= UB'(SUB)) &&
                    ((sub_s >= ref_s + 4'd4) || (ref_s >= sub_s + 4'd4));
  assign nsub_now = nsub + SB'(sub_dev);
  // a change of the hold starts the windows again, so that the reference window is all held
  assign restart_win = active_q && (held != held_q);

  logic c_rail, c_votes, c_dlev, c_errs;
  logic [3:0] now;            // the causes of this word (window causes at the window's end)
  assign c_rail  = active && ((integ >= IRAIL || integ <= -IRAIL) || (win_end && slew_abs >= (WB+1)'(FREQ_CODES)));
  assign c_votes = win_end && ((!held && (tot >= VB'(MIN_VOTES)) && ({2'b0, dif} * 4 >= {2'b0, tot} * 3)) ||
                               (held && nsub_now >= SB'(SLIP_SUBS)));
  assign c_dlev  = active && track && ((dl_run && (dl_code >= 8'sd127 || dl_code <= -8'sd127)) ||
                                       (vamp_new && (vamp < $signed({2'b0, alpha_ref, 8'd0}))));
  assign c_errs  = win_end && (errw_now >= WB'(ERR_WORDS));
  assign now     = {c_errs, c_dlev, c_votes, c_rail};

  assign alpha_ref_o = alpha_ref;
  logic any;
  assign any = |now;
  assign evt = any && !lol;

  // counted: this DONE's loss of lock is in count (cleared by a new training and by clear, so that the first
  // cause after a clear counts again)
  logic counted;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      wcnt <= '0; sum_e <= '0; sum_l <= '0; errw <= '0; slew <= '0; pii_q <= '0; alpha_ref <= '0;
      sub_e <= '0; sub_l <= '0; nsub <= '0; held_q <= 1'b0; active_q <= 1'b0; ref_ok <= 1'b0; ref_s <= '0;
      lol <= 1'b0; count <= '0; causes <= '0; counted <= 1'b0;
    end else begin
      held_q <= held; active_q <= active;
      if (!active || win_end || restart_win) begin
        wcnt <= '0; sum_e <= '0; sum_l <= '0; errw <= '0; slew <= '0; nsub <= '0;
      end else begin
        wcnt <= wcnt + WB'(1); sum_e <= e_now; sum_l <= l_now; errw <= errw_now; slew <= slew_now;
        nsub <= nsub_now;
      end
      if (!active || sub_end || restart_win) begin
        sub_e <= '0; sub_l <= '0;
      end else begin
        sub_e <= se_now; sub_l <= sl_now;
      end
      // the reference share: the first full window with enough votes after the hold began
      if (!active || !held || restart_win) ref_ok <= 1'b0;
      else if (win_end && !ref_ok && tot >= VB'(MIN_VOTES)) begin
        ref_ok <= 1'b1; ref_s <= share8(l_now, tot);
      end
      pii_q <= pii;
      if (!active) alpha_ref <= alpha;
      if (train_start) lol <= 1'b0;
      else if (any)    lol <= 1'b1;
      if (clear) begin
        count <= '0; causes <= '0; counted <= 1'b0;
      end else begin
        causes <= causes | now;
        if (train_start) counted <= 1'b0;
        else if (any) begin
          counted <= 1'b1;
          if (!counted && count != 16'hFFFF) count <= count + 16'd1;
        end
      end
    end
  end
endmodule
