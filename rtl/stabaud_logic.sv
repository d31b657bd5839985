// stabaud_logic: the top of the Stabaud logic; its ports are the slice's logic port list below (docs/logic.md).
//
// deser is on ck2 (2 GHz) and makes clk_word = ck2 / 4 (500 MHz); every other module runs on clk_word:
//   deser -> word_d, word_e, word_a
//   pattern_pd (word_d, word_e) -> vote -> cdr_filter -> pii, piq (= pii + 16)
//   prbs_check (word_d) -> locked, bit_count, err_count
//   dlev_loop (word_d, word_a) <- adapt (pattern, filter, load) ; adapt -> cs, alpha, pia offset
//   train_seq: steps, time-outs, modes; lol_mon: loss of lock after done; regs: the register map of docs/logic.md
// CTRL.restart, a retrain on a loss of lock and every other start of a training (adapt_init) also load
// cdr_filter with its current code: the integral to 0 and the phase's fraction to the code's midpoint, the code
// kept. Why the current code and not a start code: the data phase does not jump, so ACQ starts from where the
// lane was sampling (a restart on a lane that still sees the eye keeps it), while a wound-up integral (at its
// rail after a time-out with one-sided votes, about 2000 words to unwind) is gone.
// Outputs cs, alpha, dlev, dlev_neg and pia are registered here (one word clock after the value that sets
// them); pii and piq are cdr_filter's registers. In frozen mode every code comes from its override register
// (pii through cdr_filter's load). Otherwise pia = pii + pia_off (mod 64).
// Reset: rst_n clears every flip-flop at once (through the ck2 synchronisers, at the latest at the first ck2
// edge), so every output is known while rst_n is low; its release is synchronised to ck2 (below).
module stabaud_logic #(
  // measurement lengths of the adaptation engine and the sequencer's windows: the product values are these
  // defaults (reasons in adapt.sv and train_seq.sv); a testbench may shorten them to run faster
  parameter int SETTLE_WORDS = 512,
  parameter int MEAS_AVG     = 512,
  parameter int LOG_WIN_AVG  = 8,
  parameter int MEAS_EXT     = 1024,
  parameter int LOG_WIN_EXT  = 9,
  parameter int MIN_WORDS    = 1024,
  parameter int LOCK_WIN     = 1024
) (
  input  logic        ck2,        // 2 GHz clock from the slice (ck2_p); the bus is registered at its rising edge
  input  logic        rst_n,      // asynchronous reset, active low
  input  logic [7:0]  d,          // data bus, d[0] the earliest of 8 consecutive bits
  input  logic [7:0]  e,          // e[k]: the comparator of bit k that its previous bit did NOT select
  input  logic [1:0]  a,          // adaptive sampler: a[0] taken with d[0], a[1] with d[4]; 1 = above threshold
  output logic        clk_word,   // 500 MHz word clock = ck2 / 4 (made in deser), for the register port
  input  logic        reg_we,     // register port, synchronous to clk_word
  input  logic [5:0]  reg_addr,
  input  logic [31:0] reg_wdata,
  output logic [31:0] reg_rdata,
  output logic [3:0]  cs,         // CTLE Cs code
  output logic [6:0]  alpha,      // +-alpha DAC code (2 mV a step of the DAC's output)
  output logic [6:0]  dlev,       // adaptive threshold magnitude code (2 mV a step of the DAC's output)
  output logic        dlev_neg,   // adaptive threshold sign: 1 = negative
  output logic [5:0]  pii,        // data interpolator I code (64 codes a 250 ps turn, higher = later)
  output logic [5:0]  piq,        // = pii + 16 mod 64
  output logic [5:0]  pia,        // adaptive interpolator code
  output logic        done,       // training finished
  output logic        failed,     // a training step timed out
  output logic [3:0]  fail_step   // which step (0 = none), named in the register map
);
  // ---- reset release synchronisers
  // Both are clocked by ck2, which runs during reset (clk_word stops low while deser is in reset). rst2_n
  // releases deser two ck2 cycles after rst_n rises. rstw_n, the word-domain reset, releases at the ck2 edge
  // where deser's counter goes from 3 to 0 (clk_word falling: clk_word was high at this edge and the one
  // before), so the next clk_word rising edge comes two ck2 cycles (1 ns) later.
  logic [1:0] rs2;
  logic       rst2_n, cw_q, rstw_q, rstw_n;
  always_ff @(posedge ck2 or negedge rst_n) begin
    if (!rst_n) begin
      rs2 <= 2'b00; cw_q <= 1'b0; rstw_q <= 1'b0;
    end else begin
      rs2  <= {rs2[0], 1'b1};
      cw_q <= clk_word;
      if (rs2[1] && clk_word && cw_q) rstw_q <= 1'b1;
    end
  end
  assign rst2_n = rs2[1];
  assign rstw_n = rstw_q;

  // ---- deserialiser
  logic [31:0] word_d, word_e;
  logic [7:0]  word_a;
  deser u_deser (
    .ck2(ck2), .rst_n(rst2_n), .d(d), .e(e), .a(a),
    .clk_word(clk_word), .word_d(word_d), .word_e(word_e), .word_a(word_a)
  );

  // ---- register block
  logic [1:0]  mode;
  logic        prbs_sel31, lol_retrain, reg_restart, reg_prbs_clear, flags_clear;
  logic [3:0]  ovr_cs, cs_init, kp_shift, ki_shift;
  logic [6:0]  ovr_alpha, ovr_dlev, alpha_init;
  logic        ovr_dlev_neg;
  logic [5:0]  ovr_pii, ovr_pia;
  logic [19:0] verify_words, to_acq, to_adapt, to_settle, to_verify;

  // ---- status
  logic        seq_done, seq_failed, seq_frozen;
  logic [3:0]  seq_fail_step, seq_state;
  logic [19:0] step_count;
  logic        prbs_locked;
  logic [47:0] bit_count;
  logic [31:0] err_count;
  logic        adapt_busy, adapt_done, xing_edge;
  logic [3:0]  adapt_state;
  logic signed [17:0] thick_best;
  logic signed [16:0] vamp;
  logic signed [16:0] cdr_integ;
  logic [15:0] track_cycles;
  logic [4:0]  pd_early, pd_late;
  logic [20:0] cdr_phase;
  logic        dlev_sat;
  logic        adapt_range_fail;
  logic [15:0] adapt_sat_mask;
  logic        lol, lol_evt, adapt_vamp_new;
  logic [15:0] lol_count;
  logic [3:0]  lol_causes;
  logic [6:0]  lol_alpha_ref;
  logic [3:0]  ad_cs;
  logic [6:0]  ad_alpha;
  logic signed [5:0] pia_off;

  regs u_regs (
    .clk(clk_word), .rst_n(rstw_n),
    .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
    .mode(mode), .prbs_sel31(prbs_sel31), .lol_retrain(lol_retrain), .restart(reg_restart), .prbs_clear(reg_prbs_clear),
    .flags_clear(flags_clear),
    .ovr_cs(ovr_cs), .ovr_alpha(ovr_alpha), .ovr_dlev(ovr_dlev), .ovr_dlev_neg(ovr_dlev_neg),
    .ovr_pii(ovr_pii), .ovr_pia(ovr_pia), .cs_init(cs_init), .alpha_init(alpha_init),
    .kp_shift(kp_shift), .ki_shift(ki_shift), .verify_words(verify_words),
    .to_acq(to_acq), .to_adapt(to_adapt), .to_settle(to_settle), .to_verify(to_verify),
    .done(seq_done), .failed(seq_failed), .fail_step(seq_fail_step), .train_state(seq_state),
    .prbs_locked(prbs_locked), .adapt_busy(adapt_busy), .adapt_done(adapt_done), .xing_edge(xing_edge),
    .adapt_state(adapt_state), .dlev_sat(dlev_sat), .range_fail(adapt_range_fail), .sat_mask(adapt_sat_mask),
    .lol(lol), .lol_count(lol_count), .lol_causes(lol_causes),
    .cs(cs), .alpha(alpha), .dlev(dlev), .dlev_neg(dlev_neg),
    .pii(pii), .piq(piq), .pia(pia), .pia_off(pia_off), .step_count(step_count),
    .bit_count(bit_count), .err_count(err_count), .thick_best(thick_best), .vamp(vamp),
    .cdr_integ(cdr_integ), .track_cycles(track_cycles),
    .pd_early(pd_early), .pd_late(pd_late), .cdr_phase(cdr_phase)
  );

  // ---- PRBS checker
  logic seq_prbs_clear;
  prbs_check u_prbs (
    .clk(clk_word), .rst_n(rstw_n), .word(word_d), .sel31(prbs_sel31),
    .clear(seq_prbs_clear | reg_prbs_clear),
    .locked(prbs_locked), .bit_count(bit_count), .err_count(err_count)
  );

  // an error counted this word (the counter only grows, but for a clear or saturation)
  logic [31:0] err_prev;
  logic        err_inc;
  always_ff @(posedge clk_word or negedge rstw_n) begin
    if (!rstw_n) err_prev <= '0;
    else         err_prev <= err_count;
  end
  assign err_inc = err_count > err_prev;

  // ---- sequencer
  logic adapt_init, adapt_start, adapt_track, adapt_hold, cdr_hold, cdr_load, pd_en;
  logic integ_rail, seq_restart;
  logic signed [5:0] vote;
  // the integral at its rail (cdr_filter saturates it at +-32767)
  assign integ_rail  = (cdr_integ >= 17'sd32767) || (cdr_integ <= -17'sd32767);
  // a training starts again on CTRL.restart, or in background mode (0) on a loss of lock when CTRL.lol_retrain
  assign seq_restart = reg_restart || (lol_evt && lol_retrain && mode == 2'd0);
  // Frequency aid in ACQ and SETTLE: a second-order bang-bang loop whose integral wound up past the offset in
  // the pull-in (one-sided votes) can slip cycles for good: the votes then average out and the integral does
  // not unwind (seen on the model at tt with the bench clocks drifting -200 ps a us: pii ran at 0.6 code a word
  // for the whole ACQ). The data phase's net movement over each 256-word window (pii's steps summed) beyond
  // 52 codes, a frequency beyond 400 ppm (twice the specification's offset), reloads the CDR there: the integral
  // to 0, the code kept, and the pull-in starts again.
  logic [5:0] fa_pii_q, fa_dp;
  logic [7:0] fa_cnt;
  logic signed [9:0] fa_slew, fa_slew_now;
  logic fa_fast;
  assign fa_dp       = pii - fa_pii_q;
  assign fa_slew_now = fa_slew + ((fa_dp == 6'd1) ? 10'sd1 : (fa_dp == 6'd63) ? -10'sd1 : 10'sd0);
  assign fa_fast     = (fa_cnt == 8'd255) && (fa_slew_now >= 10'sd52 || fa_slew_now <= -10'sd52) &&
                       (seq_state == 4'd1 || seq_state == 4'd3);
  always_ff @(posedge clk_word or negedge rstw_n) begin
    if (!rstw_n) begin fa_pii_q <= '0; fa_cnt <= '0; fa_slew <= '0; end
    else begin
      fa_pii_q <= pii;
      fa_cnt   <= fa_cnt + 8'd1;
      fa_slew  <= (fa_cnt == 8'd255 || cdr_load || adapt_init) ? 10'sd0 : fa_slew_now;
    end
  end

  train_seq #(.MIN_WORDS(MIN_WORDS), .LOCK_WIN(LOCK_WIN)) u_seq (
    .clk(clk_word), .rst_n(rstw_n), .mode(mode), .restart(seq_restart),
    .to_acq(to_acq), .to_adapt(to_adapt), .to_settle(to_settle), .to_verify(to_verify),
    .verify_words(verify_words), .early(pd_early), .late(pd_late), .integ_rail(integ_rail),
    .prbs_locked(prbs_locked), .err_inc(err_inc),
    .adapt_done(adapt_done), .adapt_fail(adapt_range_fail),
    .adapt_init(adapt_init), .adapt_start(adapt_start), .adapt_track(adapt_track), .adapt_hold(adapt_hold),
    .cdr_hold(cdr_hold), .cdr_load(cdr_load), .pd_en(pd_en), .prbs_clear(seq_prbs_clear),
    .frozen(seq_frozen), .done(seq_done), .failed(seq_failed), .fail_step(seq_fail_step),
    .state(seq_state), .step_count(step_count)
  );

  // ---- CDR: phase detector and loop filter
  pattern_pd u_pd (
    .clk(clk_word), .rst_n(rstw_n), .en(pd_en), .word_d(word_d), .word_e(word_e),
    .early(pd_early), .late(pd_late), .vote(vote)
  );

  cdr_filter u_cdr (
    .clk(clk_word), .rst_n(rstw_n), .vote(vote), .kp_shift(kp_shift), .ki_shift(ki_shift),
    .hold(cdr_hold), .load(cdr_load || adapt_init || fa_fast), .load_code(seq_frozen ? ovr_pii : pii),
    .pii(pii), .piq(piq), .integ(cdr_integ), .phase(cdr_phase)
  );

  // ---- data-level loop and adaptation
  logic               dl_run, dl_load;
  logic [2:0]         dl_pattern;
  logic [1:0]         dl_filt, dl_gear;
  logic signed [16:0] dl_load_acc, dl_acc;
  logic signed [7:0]  dl_code;
  logic [6:0]         dl_dlev;
  logic               dl_neg;
  logic [3:0]         dl_nmatch;
  dlev_loop u_dlev (
    .clk(clk_word), .rst_n(rstw_n), .word(word_d), .word_a(word_a),
    .run(dl_run), .pattern(dl_pattern), .filt(dl_filt), .gear(dl_gear), .load(dl_load), .load_acc(dl_load_acc),
    .acc(dl_acc), .code(dl_code), .dlev(dl_dlev), .dlev_neg(dl_neg), .nmatch(dl_nmatch)
  );

  // dlev_sat: the dLev loop reached the DAC's end (+-127 codes) while it measured, since the last training start:
  // a level beyond the DAC's range, so a maximum (Vamp) or minimum read there is the DAC's end, not the level
  always_ff @(posedge clk_word or negedge rstw_n) begin
    if (!rstw_n)                                         dlev_sat <= 1'b0;
    else if (adapt_init)                                 dlev_sat <= 1'b0;
    else if (dl_run && (dl_code == 8'sd127 || dl_code == -8'sd127)) dlev_sat <= 1'b1;
  end
  adapt #(.SETTLE_WORDS(SETTLE_WORDS), .MEAS_AVG(MEAS_AVG), .LOG_WIN_AVG(LOG_WIN_AVG), .MEAS_EXT(MEAS_EXT),
          .LOG_WIN_EXT(LOG_WIN_EXT)) u_adapt (
    .clk(clk_word), .rst_n(rstw_n), .init(adapt_init), .start(adapt_start), .track(adapt_track),
    .hold(adapt_hold), .cs_init(cs_init), .alpha_init(alpha_init),
    .dl_run(dl_run), .dl_load(dl_load), .dl_pattern(dl_pattern), .dl_filt(dl_filt), .dl_gear(dl_gear),
    .dl_load_acc(dl_load_acc), .dl_acc(dl_acc), .dl_nmatch(dl_nmatch),
    .cs(ad_cs), .alpha(ad_alpha), .pia_off(pia_off),
    .done(adapt_done), .busy(adapt_busy), .xing_edge(xing_edge), .state_o(adapt_state),
    .thick_best(thick_best), .vamp(vamp), .track_cycles(track_cycles), .vamp_new(adapt_vamp_new),
    .sat_mask(adapt_sat_mask), .range_fail(adapt_range_fail)
  );

  // ---- loss of lock after done
  lol_mon u_lol (
    .clk(clk_word), .rst_n(rstw_n), .active(seq_done), .track(adapt_track), .held(cdr_hold),
    .train_start(adapt_init),
    .clear(flags_clear), .early(pd_early), .late(pd_late), .integ(cdr_integ), .pii(pii), .err_word(err_inc),
    .dl_run(dl_run), .dl_code(dl_code), .vamp_new(adapt_vamp_new), .vamp(vamp), .alpha(ad_alpha),
    .lol(lol), .evt(lol_evt), .count(lol_count), .causes(lol_causes),
    .alpha_ref_o(lol_alpha_ref)
  );

  // ---- output codes (registered)
  always_ff @(posedge clk_word or negedge rstw_n) begin
    if (!rstw_n) begin
      cs <= 4'd15; alpha <= 7'd38; dlev <= 7'd0; dlev_neg <= 1'b0; pia <= 6'd0;
    end else if (seq_frozen) begin
      cs <= ovr_cs; alpha <= ovr_alpha; dlev <= ovr_dlev; dlev_neg <= ovr_dlev_neg; pia <= ovr_pia;
    end else begin
      cs <= ad_cs; alpha <= ad_alpha; dlev <= dl_dlev; dlev_neg <= dl_neg; pia <= pii + 6'(pia_off);
    end
  end

  assign done      = seq_done;
  assign failed    = seq_failed;
  assign fail_step = seq_fail_step;

`ifndef SYNTHESIS
  // the data interpolator moves by at most one code (the CDR filter's largest step) per word unless loaded
  logic [5:0] pii_q;
  logic       load_q, pii_q_ok, frz_q;
  logic signed [7:0] dl_code_q;
  logic [5:0] pia_rel;
  assign pia_rel = pia - pii;
  always @(posedge clk_word or negedge rstw_n) begin
    if (!rstw_n) begin pii_q <= '0; load_q <= 1'b1; pii_q_ok <= 1'b0; frz_q <= 1'b1; dl_code_q <= '0; end
    else begin pii_q <= pii; load_q <= cdr_load; pii_q_ok <= 1'b1; frz_q <= seq_frozen; dl_code_q <= dl_code; end
  end
  always @(posedge clk_word or negedge rstw_n) if (rstw_n) begin
    a_top_pii_step: assert (!pii_q_ok || load_q || pii == pii_q || pii == pii_q + 6'd1 || pii == pii_q - 6'd1)
      else $error("a_top_pii_step: pii moved from %0d to %0d in one word", pii_q, pii);
    a_top_piq: assert (piq == pii + 6'd16)
      else $error("a_top_piq: piq %0d is not pii %0d + 16", piq, pii);
    a_top_dlev_range: assert (frz_q || ({dlev_neg, dlev} == (dl_code_q[7] ? {1'b1, 7'(-dl_code_q)} : {1'b0, dl_code_q[6:0]})
                                         && dl_code_q >= -8'sd127))
      else $error("a_top_dlev_range: dlev %0d neg %0d is not the loop's code %0d inside +-127", dlev, dlev_neg, dl_code_q);
    a_top_codes_known: assert (^{cs, alpha, dlev, dlev_neg, pii, piq, pia, done, failed, fail_step} !== 1'bx)
      else $error("a_top_codes_known: an output code is unknown");
    a_top_fail_step: assert (fail_step <= 4'd4 && (!failed || fail_step != 4'd0))
      else $error("a_top_fail_step: fail_step %0d with failed %0d", fail_step, failed);
  end
  // Loop states in DONE. Each is checked every word in DONE while no loss of lock was flagged in
  // an earlier word (STATUS.lol, which lol_mon sets the word after a cause): the flag of an earlier word stops
  // them, this word's cause does not. So each fires on a loss of lock whose first sign it is, or one the monitor
  // missed; where the monitor has a test of the same state, the bound here lies beyond the monitor's, so that a
  // loss that the monitor sees first (its flag in an earlier word) stops the check before the bound is reached.
  //   a_done_integ_off_rail   the CDR integral off its rail (+-32767 is 1953 ppm; the lane's offset is at most
  //                           200 ppm, about 3277). The monitor's frequency test (the phase moving more than
  //                           400 ppm over a window) sees a frequency running away before the integral gets there.
  //   a_done_dlev_window      in background mode, the dLev loop's code inside the DAC (never at +-127) and each
  //                           tracking dLev(011)max at or above half the alpha of done (a quarter of the trained
  //                           Vamp; the monitor flags half of it, so an eye that closes gradually is flagged
  //                           first)
  //   a_done_alpha_not_end    alpha inside 1..64: it is Vamp / 2 of a measurement inside the DAC (at most
  //                           127 / 2); 0 would be no eye
  //   a_done_pia_off_not_end  the adaptive phase offset inside +-11: the 011/110 crossing lies within +-0.5 UI
  //                           (8 codes) of the data phase; +-12 is the search's end
  //   a_done_votes_bounded    in background mode, over each span of four of the monitor's windows (1024 words,
  //                           aligned with them from DONE's start) whose windows each hold at least 256 votes,
  //                           |early - late| below 3/4 (early + late): the net votes bounded in lock. Each window
  //                           one-sided by 7 of 8 or more is the monitor's votes cause, and four windows each under
  //                           it sum under it, so this fires only on a monitor that missed one-sided votes.
  //   a_done_alpha_tracks     in background mode, alpha converging on Vamp / 2: at each tracking maximum that
  //                           counts (the measurement alpha steps on), from the fifth in DONE on, alpha within
  //                           ALPHA_TOL (4) codes of Vamp / 2, or closer to it than at the last such measurement.
  //                           Alpha steps a code a cycle toward Vamp / 2, and moves to 2 codes short of it at once
  //                           from more than 4 codes off (adapt's ALPHA_JUMP), so a gap that a sudden change of the
  //                           eye opened closes within a cycle or two, and an eye that drifts slowly keeps it
  //                           within a code or two; it
  //                           fires on alpha more than 4 codes off at two measurements in a row and no closer at
  //                           the second. Alpha starts DONE at the trained Vamp / 2; four cycles of settling first.
  // And in DONE in every mode, whatever the monitor flagged:
  //   a_done_no_reload        the CDR is never loaded in DONE (no frequency-aid reload: the aid acts only in ACQ
  //                           and SETTLE; no frozen or restart load: both leave DONE first)
  // Codes that a legitimate lane can end at are not checked: Cs 0 (a short channel needs the least boost; the
  // flow ends there when the thickness keeps falling), any pii (it wraps), any dLev code in mode 1 (the loop is
  // held at its last measurement, which the data path does not use).
  localparam int ALPHA_TOL = 4, ALPHA_SETTLE = 4, WIN_VOTES = 256;
  logic [9:0] sp_cnt;                      // words in the span (four windows of 256)
  logic [14:0] sp_e, sp_l, sp_we, sp_wl;   // votes in the span; votes in its current window
  logic       sp_thin;                     // a window of the span held fewer than WIN_VOTES votes
  logic [3:0] vamp_seen;                   // tracking maxima that count in this DONE (saturating)
  logic [6:0] al_gap, al_gap_q;            // |alpha - Vamp / 2| at this tracking maximum; at the last one
  logic [14:0] sp_e_now, sp_l_now, sp_we_now, sp_wl_now, sp_dif;
  logic       sp_win_end, sp_end, sp_thin_now;
  assign sp_e_now    = sp_e + 15'(pd_early);
  assign sp_l_now    = sp_l + 15'(pd_late);
  assign sp_we_now   = sp_we + 15'(pd_early);
  assign sp_wl_now   = sp_wl + 15'(pd_late);
  assign sp_win_end  = (sp_cnt[7:0] == 8'd255);
  assign sp_end      = (sp_cnt == 10'd1023);
  assign sp_thin_now = sp_thin || (sp_win_end && (sp_we_now + sp_wl_now < 15'(WIN_VOTES)));
  assign sp_dif      = (sp_e_now > sp_l_now) ? sp_e_now - sp_l_now : sp_l_now - sp_e_now;
  logic [6:0] alpha_half;                  // Vamp / 2 in codes, rounded and limited to 0..127 as adapt does
  logic signed [17:0] alpha_half_r;
  assign alpha_half_r = ($signed({vamp[16], vamp}) + 18'sd256) >>> 9;
  assign alpha_half   = (alpha_half_r < 0) ? 7'd0 : (alpha_half_r > 18'sd127) ? 7'd127 : alpha_half_r[6:0];
  assign al_gap       = (ad_alpha > alpha_half) ? ad_alpha - alpha_half : alpha_half - ad_alpha;
  always @(posedge clk_word or negedge rstw_n) begin
    if (!rstw_n) begin
      sp_cnt <= '0; sp_e <= '0; sp_l <= '0; sp_we <= '0; sp_wl <= '0; sp_thin <= 1'b0;
      vamp_seen <= '0; al_gap_q <= '0;
    end else begin
      if (!seq_done || sp_end) begin
        sp_cnt <= '0; sp_e <= '0; sp_l <= '0; sp_we <= '0; sp_wl <= '0; sp_thin <= 1'b0;
      end else begin
        sp_cnt <= sp_cnt + 10'd1; sp_e <= sp_e_now; sp_l <= sp_l_now; sp_thin <= sp_thin_now;
        if (sp_win_end) begin sp_we <= '0; sp_wl <= '0; end
        else begin sp_we <= sp_we_now; sp_wl <= sp_wl_now; end
      end
      if (!seq_done) begin vamp_seen <= '0; al_gap_q <= '0; end
      else if (adapt_vamp_new) begin
        if (vamp_seen != 4'hF) vamp_seen <= vamp_seen + 4'd1;
        al_gap_q <= al_gap;
      end
    end
  end
  always @(posedge clk_word or negedge rstw_n) if (rstw_n && seq_done && !lol) begin
    a_done_integ_off_rail: assert (!integ_rail)
      else $error("a_done_integ_off_rail: CDR integral %0d at its rail in DONE, no loss of lock flagged before", cdr_integ);
    a_done_dlev_window: assert (!adapt_track || ((dl_code > -8'sd127 && dl_code < 8'sd127) &&
                                                 (!adapt_vamp_new || vamp >= $signed({3'b0, lol_alpha_ref, 7'd0}))))
      else $error("a_done_dlev_window: dLev code %0d, Vamp %0d against half the alpha of done %0d", dl_code, vamp, lol_alpha_ref);
    a_done_alpha_not_end: assert (ad_alpha >= 7'd1 && ad_alpha <= 7'd64)
      else $error("a_done_alpha_not_end: alpha %0d in DONE", ad_alpha);
    a_done_pia_off_not_end: assert (pia_off > -6'sd12 && pia_off < 6'sd12)
      else $error("a_done_pia_off_not_end: adaptive phase offset %0d in DONE", pia_off);
    a_done_votes_bounded: assert (!adapt_track || !sp_end || sp_thin_now ||
                                  ({3'b0, sp_dif} * 4 < {3'b0, sp_e_now + sp_l_now} * 3))
      else $error("a_done_votes_bounded: %0d early and %0d late votes over 1024 words in DONE, no loss of lock flagged", sp_e_now, sp_l_now);
    a_done_alpha_tracks: assert (!adapt_track || !adapt_vamp_new || vamp_seen < 4'(ALPHA_SETTLE) ||
                                 al_gap <= 7'(ALPHA_TOL) || al_gap_q <= 7'(ALPHA_TOL) || al_gap < al_gap_q)
      else $error("a_done_alpha_tracks: alpha %0d against Vamp / 2 = %0d at tracking maximum %0d of DONE: %0d codes off, %0d at the last (tolerance %0d)",
                  ad_alpha, alpha_half, vamp_seen + 4'd1, al_gap, al_gap_q, ALPHA_TOL);
  end
  always @(posedge clk_word or negedge rstw_n) if (rstw_n && seq_done) begin
    a_done_no_reload: assert (!(cdr_load || adapt_init || fa_fast))
      else $error("a_done_no_reload: the CDR loaded in DONE (frozen load %0d, restart %0d, frequency aid %0d)", cdr_load, adapt_init, fa_fast);
  end
  // pia stays within +-29 codes of pii (the adaptive demux's clean window), one word after pii moved
  always @(posedge clk_word or negedge rstw_n) if (rstw_n && !seq_frozen && !frz_q) begin
    a_top_pia_window: assert ((pia_rel <= 6'd29) || (pia_rel >= 6'd35))
      else $error("a_top_pia_window: pia %0d is %0d codes from pii %0d", pia, pia_rel, pii);
  end
`endif
endmodule
