// model_top: the Stabaud lane in the real-number model: bench transmitter (tx_m), the slice (rx_slice_m) and
// the real logic (rtl/stabaud_logic), with the run's control and measurements. Simulation top; it has no
// ports. Everything is set by plusargs (docs/model.md lists them):
//
//   +params=FILE         model parameter file (required)
//   +mode=train|codes|drift|jtol|script|bathtub|frontend
//   +seed=N +prbs=7|31 +bits=N +noise=0|1 +rj_ui=X +len_cm=X +trace=FILE +script=FILE +timeout_us=X
//   +data=prbs|random +payload_seed=S               (traffic: the random payload from the first done on)
//   +ppm=P                                          (the transmitter's frequency offset, positive = faster)
//   +cs= +alpha= +pii= +pia= +dlev= +dlev_neg=      (codes mode: the codes held through the register port)
//   +step_ps=X +step_bit=N                          (a phase step of the bench clocks from bit N)
//   +pdrift_ps_us=X +pdrift_bit=N                   (a slow phase drift of the bench clocks from bit N)
//   +reset_bit=N +reset_words=N                     (a mid-run reset)
//   +sj_uipp=X +sj_mhz=X                            (sinusoidal jitter from the start, any mode)
//   +jtol_mhz=a,b,...  +jtol_cap=X +jtol_steps=N +jtol_ber=X
//   +drift_share=X                                  (codes mode: every block at the drift ramp's share X)
//   +drift_dir=up|down                              (drift mode: train at the ramp's start and ramp to its end, or
//                                                    the other way; default up)
//   bathtub: the codes as in mode codes; +bits = decisions at each phase offset (default 1016), +rj_ui the
//   random jitter it reckons statistically (default 0.01; none is drawn), +noise=0 leaves the input noise out
//   mode drift and +drift_share need the set's drift ramp ends (model_pkg, has_drift_ends, drift_cs); the other
//   modes not
//   frontend: +fe_cs=N +fe_start_ps=X +fe_stop_ps=X (required) +fe_dt_ps=X (default pulse_dt) +fe_delay_ps=X (the
//   bench clocks' delay, default the set's clock_delay) +fe_out=FILE +tx_bits=FILE (0 and 1 characters; default
//   the PRBS): the slicer input as the nine latches on the bench clocks see it, written at every step from the
//   start to the stop instant (do_frontend); the logic is held in reset
//
// Clocking (cycle-based): cki is the bench clock, one rising edge a latch cycle (4 ui); div2_m in the slice
// makes ck2 from it; ck2 cycle m holds latch cycles 2m and 2m + 1 (eight bits). The slice's front end is
// evaluated at the falling edge of ck2, the bus registered at the rising edge. Link time = 8 ui a ck2 cycle,
// counted from the release of reset.
//
// Printed figures are `name = value` lines; notes start with `note:`; an assertion that fails prints a line
// starting `ASSERTION` and counts in assert_failures. Every run ends with the loss of lock read through the
// registers (STATUS.lol and LOL: lol, lol_count, lol_causes, lol_first_us).
module model_top;
  import model_pkg::*;

  // ---------------------------------------------------------------- register map (docs/logic.md, regs.sv)
  localparam logic [5:0] A_CTRL = 6'h00, A_STATUS = 6'h01, A_CS = 6'h02, A_ALPHA = 6'h03, A_DLEV = 6'h04,
                         A_PII = 6'h05, A_PIA = 6'h06, A_OVR_CS = 6'h08, A_OVR_AL = 6'h09,
                         A_OVR_DLEV = 6'h0A, A_OVR_PII = 6'h0B, A_OVR_PIA = 6'h0C,
                         A_TO_ACQ = 6'h10, A_TO_ADAPT = 6'h11, A_TO_SETL = 6'h12, A_TO_VER = 6'h13,
                         A_BITS_LO = 6'h14, A_BITS_HI = 6'h15, A_ERRS = 6'h16, A_ID = 6'h1F, A_LOL = 6'h21;
  localparam int CTRL_RESTART = 8, CTRL_CLEAR = 9, CTRL_SNAP = 10;
  localparam int ST_IDLE = 0, ST_ACQ = 1, ST_ADAPT = 2, ST_SETTLE = 3, ST_VERIFY = 4, ST_DONE = 5,
                 ST_FAILED = 6, ST_FROZEN = 7;

  // ---------------------------------------------------------------- options
  string  params_file, mode_s, trace_file, script_file, jtol_list;
  longint unsigned seed = 1;
  int     prbs_order = 7;
  longint nbits = 0;
  bit     noise_on = 1;
  real    rj_ui = 0.0, len_cm_opt = -1.0, timeout_us = 0.0;
  int     o_cs = 15, o_alpha = 0, o_pii = 63, o_pia = -1, o_dlev = 0, o_dlev_neg = 0;
  real    step_ps = 0.0, pdrift_ps_us = 0.0, sj_uipp_opt = 0.0, sj_mhz_opt = 0.0;
  longint step_bit = 0, pdrift_bit = 0, reset_bit = -1;
  int     reset_words = 16;
  real    jtol_cap = 4.0, jtol_ber = 1e-6;
  real    drift_share_opt = -1.0;
  int     jtol_steps = 5;
  string  data_s = "prbs";
  bit     payload_random = 0;
  longint unsigned payload_seed = 1;
  real    ppm = 0.0;
  longint done_words = 2048;
  bit     fe_mode = 0;                // mode frontend
  int     fe_cs = -1;
  real    fe_start = -1.0, fe_stop = -1.0, fe_dt = 0.0, fe_delay = 0.0;   // s
  string  fe_out = "model_frontend.txt", tx_bits_file = "";

  // ---------------------------------------------------------------- the lane
  logic cki = 1'b0;
  real  half_ps;
  real  t_cki [2];
  logic [3:0] cs;
  logic [6:0] alpha, dlev;
  logic dlev_neg;
  logic [5:0] pii, piq, pia;
  logic [7:0] d, e;
  logic [1:0] a;
  logic ck2, ck2_n;
  logic drifting = 1'b0;
  real  drift_f = 0.0;
  bit   drift_down = 0;       // mode drift, +drift_dir=down: the ramp from its end to its start
  logic scan_en = 1'b0;
  real  scan_off;
  real  t_s [10], x [10], x_clean [10], dxdt [10], x_scan [8], fmod [10], m_sel [8], m_sel_clean [8], m_ad [2];
  real  alpha_v;
  logic [7:0] d_now;
  int   u_i;
  real  t_need = 20e-9, sj_amp = 0.0, sj_freq = 0.0, rj_rms = 0.0;
  logic sel31 = 1'b0;
  logic payload_on = 1'b0;
  logic noise_en = 1'b1;
  logic rst_n = 1'b1;
  logic clk_word;
  logic reg_we = 1'b0;
  logic [5:0] reg_addr = A_STATUS;
  logic [31:0] reg_wdata = '0, reg_rdata;
  logic done, failed;
  logic [3:0] fail_step;

  tx_m xtx (.cki(cki), .sel31(sel31), .seed(seed), .payload_on(payload_on), .payload_seed(payload_seed),
            .t_need(t_need), .sj_amp(sj_amp), .sj_freq(sj_freq), .rj_rms(rj_rms));

  rx_slice_m xdut (.cki(cki), .t_cki(t_cki), .cs(cs), .alpha(alpha), .dlev(dlev), .dlev_neg(dlev_neg),
                   .pii(pii), .piq(piq), .pia(pia), .d(d), .e(e), .a(a), .ck2_p(ck2), .ck2_n(ck2_n),
                   .drifting(drifting), .drift_f(drift_f), .noise_en(noise_en), .seed(seed),
                   .len_cm_want(len_cm_opt), .scan_en(scan_en), .scan_off(scan_off), .t_s(t_s), .x(x),
                   .x_clean(x_clean), .dxdt(dxdt), .x_scan(x_scan), .fmod(fmod), .m_sel(m_sel),
                   .m_sel_clean(m_sel_clean),
                   .m_ad(m_ad), .alpha_v(alpha_v), .d_now(d_now), .u_i(u_i));

  stabaud_logic u_logic (.ck2(ck2), .rst_n(rst_n), .d(d), .e(e), .a(a), .clk_word(clk_word), .reg_we(reg_we),
                         .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata), .cs(cs),
                         .alpha(alpha), .dlev(dlev), .dlev_neg(dlev_neg), .pii(pii), .piq(piq), .pia(pia),
                         .done(done), .failed(failed), .fail_step(fail_step));

  // ---------------------------------------------------------------- bench clock and cycle count
  longint m = 0;              // ck2 cycles since the start
  longint m_rel = -1;         // the cycle of the release of reset (-1: in reset)
  real    extra = 0.0;        // s, extra delay of the bench clocks (phase step and drift)
  real    pdrift_acc = 0.0;   // s, the phase drift accumulated so far
  longint drift_m0 = -1;      // first cycle of the drift ramp
  longint drift_cycles = 1;

  initial begin
    #1 rst_n = 1'b0;                  // a reset edge at the start, held until the warm-up ends
  end

  // traffic: a random payload follows the training PRBS from the first done on (and stays on)
  always @(posedge clk_word) if (payload_random && done) payload_on <= 1'b1;

  initial begin
    #2;                               // after the parameter file is read (time 0) and the reset edge
    forever begin
      #(half_ps) cki = ~cki;
    end
  end

  function automatic longint bit_now();     // the first bit of this cycle, counted from the release of reset
    return (m_rel < 0) ? -1 : 8 * (m - m_rel);
  endfunction

  function automatic longint words_now();   // word clocks of link time (4 ck2 cycles) since the release of reset
    return (m_rel < 0) ? -1 : (m - m_rel) / 4;
  endfunction

  function automatic real link_us();
    return (m_rel < 0) ? 0.0 : real'(m - m_rel) * 8.0 * ui * 1e6;
  endfunction

  always_comb begin
    for (int s = 0; s < 2; s++) t_cki[s] = clock_delay + cki_cross + extra + real'(2 * m + s) * 4.0 * ui;
    scan_off = real'(int'(m % 21) - 10) * 1e-12;
  end

  always @(posedge ck2) begin
    automatic real tmax = t_s[0];
    automatic longint b = bit_now();
    for (int i = 1; i < 10; i++) if (t_s[i] > tmax) tmax = t_s[i];
    if (!fe_mode) t_need <= tmax + 32.0 * ui + 1e-9 + sj_amp + 8.0 * rj_rms;   // mode frontend sets its own
    m <= m + 1;
    // bench clock extra delay: phase step and slow drift
    // (the drift integrates its rate cycle by cycle, so that a change of the rate keeps the phase reached)
    if (b >= 0) begin
      automatic real ex = 0.0;
      if (pdrift_ps_us != 0.0 && b >= pdrift_bit) pdrift_acc = pdrift_acc + pdrift_ps_us * 1e-12 * 8.0 * ui * 1e6;
      if (step_ps != 0.0 && b >= step_bit) ex += step_ps * 1e-12;
      extra <= ex + pdrift_acc;
    end
    if (drift_m0 >= 0) begin                  // the ramp's share: up from 0 to 1, down from 1 to 0
      automatic real f = real'(m - drift_m0) / real'(drift_cycles);
      if (f > 1.0) f = 1.0;
      drift_f <= drift_down ? 1.0 - f : f;
    end
  end

  // ---------------------------------------------------------------- measurements on the data decisions
  // Bit alignment (docs/model.md, section Bit alignment). The decisions are a stream, one a bit in order (the
  // eight of a ck2 cycle, then the next cycle's), as the logic's checker takes them: decision k of a cycle is
  // matched to bit seq_next + k + map_shift of the transmitter, and seq_next moves on by 8 a cycle, so the
  // match follows the CDR wherever it moves the sampling instants (a frequency offset, jitter, a drift) and
  // moves only at a slip. At the start seq_next is the bit launched nearest t_s[0] - t_cursor - map_phase
  // (map_phase: the sampling phase against the main cursor then), and map_shift the shift of -2..+2 bits that
  // agrees best with the bits sent over the first MAP_BITS decisions (not counted). A slip is found as the
  // checker finds one: SLIP_BLOCKS blocks of SLIP_BLOCK decisions in a row, each with at least SLIP_ERRS errors
  // (prbs_check's LOSS_WORDS, its 32-bit word and LOSS_ERRS); their errors stay counted, and the shift is found
  // again within +-SLIP_SPAN bits of the last over the next MAP_BITS decisions, which are not counted. So a
  // slip is counted once, never for ever.
  localparam int MAP_BITS = 512;
  localparam int SLIP_BLOCK = 32, SLIP_ERRS = 8, SLIP_BLOCKS = 4, SLIP_SPAN = 4;
  localparam int NSHIFT = 2 * SLIP_SPAN + 1;
  bit     meas_on = 0;
  bit     meas_map_ok = 0;                    // the first alignment is made
  bit     realign = 0;                        // a slip was found: the shift is being found again
  real    map_phase = 0.0;
  int     map_shift = 0;
  int     map_base = 0;                       // the shift around which the search runs
  int     map_agree [NSHIFT];
  longint map_count = 0;
  longint seq_next = 0;                       // the bit of this cycle's decision 0, before map_shift
  int     blk_n = 0, blk_err = 0, bad_blocks = 0;
  longint meas_slips = 0;
  longint meas_bits = 0, meas_errs = 0, meas_ones = 0;
  real    ber_sum = 0.0;                      // Q(selected latch's margin / noise_rms_cs) (mode codes' ber_est)
  real    est_sum = 0.0;                      // Q(s / sigma) with the whole sigma (mode jtol; est_sigma)
  // each of the two sums only in the mode that prints it (ber_sum in codes, est_sum in jtol): a Q(x) a decision
  // that no other mode reads (mode drift measures 1e7 decisions)
  bit     sum_ber = 0, sum_est = 0;
  real    cls_min [2][2], cls_max [2][2];     // [prev][bit]: min and max of x_clean
  real    ph_min [4][2][2], ph_max [4][2][2]; // the same for each phase
  real    mg_min [2][2];                      // [prev][bit]: least margin to the selected latch's threshold
  real    scan_min [21][2][2], scan_max [21][2][2];
  real    phase_sum = 0.0;
  real    dec_phase_sum = 0.0;                // sampling phase against the main cursor of the bit decided
  longint dec_phase_n = 0;

  task automatic meas_reset();
    meas_bits = 0; meas_errs = 0; meas_ones = 0; ber_sum = 0.0; est_sum = 0.0; phase_sum = 0.0; meas_slips = 0;
    for (int p = 0; p < 2; p++) for (int b = 0; b < 2; b++) begin
      cls_min[p][b] = 1e9; cls_max[p][b] = -1e9; mg_min[p][b] = 1e9;
      for (int k = 0; k < 4; k++) begin ph_min[k][p][b] = 1e9; ph_max[k][p][b] = -1e9; end
      for (int k = 0; k < 21; k++) begin scan_min[k][p][b] = 1e9; scan_max[k][p][b] = -1e9; end
    end
  endtask

  // a new alignment from the start (the measurement tasks call it before meas_on)
  task automatic align_start();
    meas_map_ok = 0; realign = 0; map_count = 0; map_shift = 0; map_base = 0;
    blk_n = 0; blk_err = 0; bad_blocks = 0;
  endtask

  // the time-based match of a decision at t (mode bathtub, frozen codes and no frequency offset, where it is the
  // stream's match)
  function automatic longint map_bit(real t);
    return hist_last_before(t - t_cursor[cs] - map_phase + ui / 2) + map_shift;
  endfunction

  // the whole sigma of a decision (mode jtol's estimate): the front end's noise, the latch's and the receive
  // clock's jitter through the slope of the slicer input at the instant
  function automatic real est_sigma(int k);
    real v = noise_rms_cs[cs] * noise_rms_cs[cs];
    if (latch_noise_on) v += latch_noise * latch_noise;
    if (clock_jitter_on) v += clock_jitter * clock_jitter * dxdt[k] * dxdt[k];
    return $sqrt(v);
  endfunction

  always @(posedge ck2) if (meas_on) begin
    if (!meas_map_ok || realign) begin
      if (map_count == 0) begin
        if (!meas_map_ok) begin
          // the sampling phase once, and the stream's first bit the one launched nearest it
          automatic longint n0 = hist_last_before(t_s[0] - t_cursor[cs] + ui / 2);
          map_phase = t_s[0] - hist_t[int'(n0 & HMASK)] - t_cursor[cs];
          seq_next = n0;
          map_base = 0;
        end else begin
          map_base = map_shift;
        end
        for (int j = 0; j < NSHIFT; j++) map_agree[j] = 0;
      end
      for (int k = 0; k < 8; k++)
        for (int j = 0; j < NSHIFT; j++)
          if ((hist_bit(seq_next + k + map_base + j - SLIP_SPAN) > 0) == d_now[k]) map_agree[j]++;
      map_count += 8;
      if (map_count >= MAP_BITS) begin
        // first alignment: -2..+2 bits; after a slip: -SLIP_SPAN..+SLIP_SPAN around the last shift
        automatic int lo = meas_map_ok ? 0 : SLIP_SPAN - 2;
        automatic int hi = meas_map_ok ? NSHIFT - 1 : SLIP_SPAN + 2;
        automatic int best = lo;
        for (int j = lo + 1; j <= hi; j++) if (map_agree[j] > map_agree[best]) best = j;
        map_shift = map_base + best - SLIP_SPAN;
        meas_map_ok = 1;
        realign = 0;
        map_count = 0;
        blk_n = 0; blk_err = 0; bad_blocks = 0;
      end
    end else begin
      automatic int ks = int'(m % 21);
      automatic real sig = noise_rms_cs[cs];
      for (int k = 0; k < 8; k++) begin
        automatic longint n = seq_next + k + map_shift;
        automatic int bb = hist_bit(n), pb = hist_bit(n - 1);
        automatic int bi = (bb > 0) ? 1 : 0, pi = (pb > 0) ? 1 : 0;
        automatic real s_m = (bb > 0) ? m_sel[k] : -m_sel[k];
        automatic bit wrong;
        if (bb == 0 || pb == 0) continue;
        wrong = (d_now[k] != bi[0]);
        meas_bits++;
        if (bb > 0) meas_ones++;
        if (wrong) meas_errs++;
        if (sum_ber) begin
          if (sig > 0.0) ber_sum += qfunc(s_m / sig);
          else if (s_m <= 0.0) ber_sum += 1.0;
        end
        if (sum_est) begin
          // the estimate with the whole sigma: the noise-free input against the threshold of the latch that a
          // right previous decision selects (+alpha after a 1, -alpha after a 0: the threshold at the latch's
          // input for its DAC output, model_pkg thr_at, with the latch's offset)
          automatic int ph = k % 4;
          automatic real ta = thr_at(alpha_v, drifting, drift_f);
          automatic real thr = (pb > 0) ? (ta + offset_at(2 * ph, drifting, drift_f)) :
                                          (-ta + offset_at(2 * ph + 1, drifting, drift_f));
          automatic real s_e = (bb > 0) ? (x_clean[k] - thr) : (thr - x_clean[k]);
          automatic real sg = est_sigma(k);
          est_sum += (sg > 0.0) ? qfunc(s_e / sg) : ((s_e > 0.0) ? 0.0 : 1.0);
        end
        if (x_clean[k] < cls_min[pi][bi]) cls_min[pi][bi] = x_clean[k];
        if (x_clean[k] > cls_max[pi][bi]) cls_max[pi][bi] = x_clean[k];
        if (x_clean[k] < ph_min[k % 4][pi][bi]) ph_min[k % 4][pi][bi] = x_clean[k];
        if (x_clean[k] > ph_max[k % 4][pi][bi]) ph_max[k % 4][pi][bi] = x_clean[k];
        begin
          automatic real mc = (bb > 0) ? m_sel_clean[k] : -m_sel_clean[k];
          if (mc < mg_min[pi][bi]) mg_min[pi][bi] = mc;
        end
        phase_sum += t_s[k] - hist_t[int'((n - map_shift) & HMASK)] - t_cursor[cs];
        dec_phase_sum += t_s[k] - hist_t[int'(n & HMASK)] - t_cursor[cs];
        dec_phase_n++;
        if (scan_en) begin
          if (x_scan[k] < scan_min[ks][pi][bi]) scan_min[ks][pi][bi] = x_scan[k];
          if (x_scan[k] > scan_max[ks][pi][bi]) scan_max[ks][pi][bi] = x_scan[k];
        end
        // slips: blocks of SLIP_BLOCK decisions
        blk_n++;
        if (wrong) blk_err++;
        if (blk_n == SLIP_BLOCK) begin
          bad_blocks = (blk_err >= SLIP_ERRS) ? bad_blocks + 1 : 0;
          blk_n = 0; blk_err = 0;
          if (bad_blocks == SLIP_BLOCKS) begin
            meas_slips++;
            realign = 1;
            map_count = 0;
            $display("note: bit alignment: a slip at %0.3f us (%0d blocks of %0d decisions with %0d or more errors each): the shift is found again",
                     link_us(), SLIP_BLOCKS, SLIP_BLOCK, SLIP_ERRS);
            break;
          end
        end
      end
    end
    seq_next += 8;
  end

  // ---------------------------------------------------------------- status, assertions, trace
  logic [31:0] status_q = '0;
  bit   status_valid = 0;
  int   assert_failures = 0;
  int   dlev_full_words = 0;
  longint words_rel = 0;
  logic [5:0] pii_prev;
  int   st_prev = -1, st_age = 0;
  int   step_words = 0;
  int   to_words [5] = '{0, 100000, 400000, 50000, 200000};
  int   trace_fd = 0;
  // DONE's loop-state assertions: modes train and drift; the phase's only where the run moves no phase on
  // purpose (no sinusoidal jitter, phase step or drift of the bench clocks)
  localparam int DONE_GRACE_WORDS = 8;     // words after DONE's start before its checks (the status's latency)
  localparam int PHASE_WORDS = 256;        // words of each phase mean (8192 bits)
  bit   watch_done = 0, watch_phase = 0;
  bit   lol_seen = 0;                      // a_model_done_no_lol reported in this DONE
  int   cs_at_done = -1;
  real  phase_ref = 0.0;
  bit   phase_ref_ok = 0;
  logic [31:0] trace_last = '1;
  logic [5:0]  trace_last_pi = '1;

  task automatic assert_fail(string name, string what);
    assert_failures++;
    if (assert_failures <= 20) $display("ASSERTION %s failed at %0.3f us: %s", name, link_us(), what);
  endtask

  // a reset restarts the checks: the codes jump to their reset values, the state to idle
  always @(negedge rst_n) begin
    status_valid = 0;
    st_age = 0;
    st_prev = -1;
  end

  always @(posedge clk_word) if (m_rel >= 0 && rst_n && bit_now() > 64) begin
    int st;
    words_rel++;
    if (reg_addr == A_STATUS && !reg_we) begin status_q = reg_rdata; status_valid = 1; end
    st = int'(status_q[11:8]);
    // codes in range: piq = pii + 16; cs, alpha, dlev, pia can't leave their DACs' codes (their ports' widths).
    // No check of unknown codes here: Verilator simulates two states, so no code is ever unknown in the model
    // (a check of it could never fire); the logic's a_top_codes_known and the reset test check them in Icarus.
    if (piq != pii + 6'd16) assert_fail("a_model_piq", $sformatf("piq %0d is not pii %0d + 16", piq, pii));
    // pii moves at most one code a word outside frozen mode and the word after a change of state
    if (words_rel > 2 && status_valid && st != ST_FROZEN && st_age > 2) begin
      automatic logic [5:0] dp = pii - pii_prev;
      if (!(dp == 6'd0 || dp == 6'd1 || dp == 6'd63))
        assert_fail("a_model_pii_step", $sformatf("pii moved from %0d to %0d in one word", pii_prev, pii));
    end
    pii_prev <= pii;
    // dLev inside the DAC's range: the 7-bit port can't leave 0..127 (a_model_codes_known checks it is known;
    // the logic's a_top_dlev_range checks its loop's code within +-127); the words at full scale are counted
    if (dlev == 7'd127) dlev_full_words++;
    // the sequencer in its own states, and in no training step past that step's time-out
    if (status_valid) begin
      if (st > ST_FROZEN) assert_fail("a_model_seq_state", $sformatf("training state %0d", st));
      if (st == st_prev) st_age++; else begin st_age = 0; st_prev = st; end
      if (st >= ST_ACQ && st <= ST_VERIFY && st_age > to_words[st] + 2)
        assert_fail("a_model_seq_timeout", $sformatf("state %0d for %0d words, past its time-out %0d",
                                                       st, st_age, to_words[st]));
      if (done && failed) assert_fail("a_model_done_failed", "done and failed together");
      // loop states in DONE (modes train and drift, watch_done): the checker stays locked on PRBS traffic,
      // Cs holds in background mode, no loss of lock is flagged (STATUS.lol: these runs keep the lane in lock,
      // so a flag is a false loss of lock), and the sampling phase against the bits' main cursors stays near
      // its lock point (the model's knowledge of the bits sent: the logic can't see it)
      if (watch_done && st == ST_DONE && st_age > DONE_GRACE_WORDS) begin
        if (!payload_on && !status_q[12])
          assert_fail("a_model_done_locked", "in DONE on PRBS traffic the checker lost lock (a slip)");
        if (status_q[22] && !lol_seen) begin   // once a DONE (STATUS.lol stays until the next training)
          lol_seen = 1;
          assert_fail("a_model_done_no_lol", "in DONE the logic flagged a loss of lock (STATUS.lol) on a lane kept in lock");
        end
        if (ctrl_kept[1:0] == 2'd0 && cs_at_done >= 0 && int'(cs) != cs_at_done)
          assert_fail("a_model_done_cs_held", $sformatf("in DONE (background) Cs moved from %0d to %0d",
                                                         cs_at_done, cs));
      end
      if (st == ST_DONE && st_age == DONE_GRACE_WORDS) cs_at_done = int'(cs);
      if (st != ST_DONE) begin cs_at_done = -1; phase_ref_ok = 0; lol_seen = 0; end
    end
    // the sampling phase against the main cursor of the bit decided, each PHASE_WORDS words of a measurement
    if (words_rel % PHASE_WORDS == 0) begin
      if (watch_done && watch_phase && status_valid && st == ST_DONE && st_age > DONE_GRACE_WORDS &&
          dec_phase_n >= PHASE_WORDS * 16) begin
        automatic real mean = dec_phase_sum / real'(dec_phase_n);
        if (!phase_ref_ok) begin phase_ref = mean; phase_ref_ok = 1; end
        else if (mean - phase_ref > ui / 4.0 || phase_ref - mean > ui / 4.0)
          assert_fail("a_model_done_phase", $sformatf("in DONE the sampling phase moved from %0.2f to %0.2f ps against the bits' main cursors (more than UI/4)",
                                                       1e12 * phase_ref, 1e12 * mean));
      end
      dec_phase_sum = 0.0;
      dec_phase_n = 0;
    end
    // trace: a line at every change of a code or the state, and every 256 words
    if (trace_fd != 0) begin
      automatic logic [31:0] now = {status_q[11:8], cs, alpha, dlev_neg, dlev, done, failed, 6'd0};
      if (now != trace_last || pii != trace_last_pi || (words_rel % 256) == 0) begin
        trace_line();
        trace_last = now;
        trace_last_pi = pii;
      end
    end
  end

  // the state from the status register; done and failed (the logic's outputs for states 5 and 6) are
  // current where the register's last read is a word old
  task automatic trace_line();
    int st = done ? ST_DONE : failed ? ST_FAILED : int'(status_q[11:8]);
    $fdisplay(trace_fd, "%0.4f %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d", link_us(), cs, alpha,
              pii, piq, pia, dlev, dlev_neg, st, done, failed, fail_step);
  endtask

  // ---------------------------------------------------------------- register port
  // The port changes at the falling edge of clk_word, so that the logic takes it at the rising edge between
  // and the status sampling at the rising edges sees it steady.
  // ctrl_kept: CTRL's lasting fields (mode, PRBS select, lol_retrain: bits 3:0) as the harness last wrote them,
  // or their reset value (mode 0, lol_retrain 0) after a reset; the counters op writes them back with the
  // snapshot bit, so it keeps the current mode whatever a register read returns
  logic [31:0] ctrl_kept = 32'h0000_0000;
  always @(negedge rst_n) ctrl_kept = 32'h0000_0000;

  task automatic reg_write(logic [5:0] addr, logic [31:0] data);
    if (addr == A_CTRL) ctrl_kept = data & 32'h0000_000F;
    @(negedge clk_word);
    reg_we = 1'b1; reg_addr = addr; reg_wdata = data;
    @(negedge clk_word);
    reg_we = 1'b0; reg_addr = A_STATUS;
  endtask

  task automatic reg_read(logic [5:0] addr, output logic [31:0] data);
    @(negedge clk_word);
    reg_addr = addr;
    @(negedge clk_word);
    data = reg_rdata;
    reg_addr = A_STATUS;
  endtask

  task automatic wait_words(longint n);
    repeat (n) @(posedge clk_word);
  endtask

  task automatic wait_bits(longint n);
    longint b0 = bit_now();
    while (bit_now() - b0 < n) @(posedge ck2);
  endtask

  // the CTRL word with mode md, the PRBS select and lol_retrain as the harness last wrote it, a pulse field set
  function automatic logic [31:0] ctrl_word(int md, int pulse_bit);
    logic [31:0] w = '0;
    w[1:0] = md[1:0];
    w[2] = sel31;
    w[3] = ctrl_kept[3];
    if (pulse_bit >= 0) w[pulse_bit] = 1'b1;
    return w;
  endfunction

  // the checker's counters through its snapshot: CTRL read and compared with the lasting fields the harness
  // wrote (a_model_ctrl_kept), then those fields written back with the snapshot bit (mode, PRBS select and
  // alpha gate kept as they were), then the three snapshot registers read
  task automatic read_counters(output longint bits, output longint errs);
    logic [31:0] c, lo, hi, er;
    reg_read(A_CTRL, c);
    if (c[3:0] !== ctrl_kept[3:0])
      assert_fail("a_model_ctrl_kept", $sformatf("CTRL reads %h, the harness wrote %h", c[3:0], ctrl_kept[3:0]));
    c = ctrl_kept;
    c[CTRL_SNAP] = 1'b1;
    reg_write(A_CTRL, c);
    wait_words(2);
    reg_read(A_BITS_LO, lo);
    reg_read(A_BITS_HI, hi);
    reg_read(A_ERRS, er);
    bits = {hi[15:0], lo};
    errs = er;
  endtask

  task automatic read_timeouts();
    logic [31:0] v;
    reg_read(A_TO_ACQ, v);   to_words[1] = int'(v);
    reg_read(A_TO_ADAPT, v); to_words[2] = int'(v);
    reg_read(A_TO_SETL, v);  to_words[3] = int'(v);
    reg_read(A_TO_VER, v);   to_words[4] = int'(v);
  endtask

  // ---------------------------------------------------------------- printing
  task automatic print_codes(string pre);
    $display("%scs = %0d", pre, cs);
    $display("%salpha = %0d", pre, alpha);
    $display("%spii = %0d", pre, pii);
    $display("%spiq = %0d", pre, piq);
    $display("%spia = %0d", pre, pia);
    $display("%sdlev = %0d", pre, dlev);
    $display("%sdlev_neg = %0d", pre, dlev_neg);
  endtask

  function automatic string scan_name(int k);
    int off = k - 10;
    return (off < 0) ? $sformatf("eye_scan_m%02d_mv", -off) : $sformatf("eye_scan_p%02d_mv", off);
  endfunction

  // the margins are those of the latches that the DFE selected (their thresholds from the DAC, their offsets),
  // from the noise-free slicer input
  task automatic print_eye(bit with_scan);
    real e0 = cls_min[0][1] - cls_max[0][0];
    real e1 = cls_min[1][1] - cls_max[1][0];
    real av = alpha_v;
    real mg [4];
    real mmin;
    int  wid = 0;
    mg[0] = mg_min[1][1];              // after a 1 (threshold +alpha): ones above it
    mg[1] = mg_min[1][0];              //                              zeros below it
    mg[2] = mg_min[0][1];              // after a 0 (threshold -alpha): ones above it
    mg[3] = mg_min[0][0];              //                              zeros below it
    mmin = mg[0];
    for (int i = 1; i < 4; i++) if (mg[i] < mmin) mmin = mg[i];
    for (int k = 0; k < 4; k++) begin
      real f0 = ph_min[k][0][1] - ph_max[k][0][0];
      real f1 = ph_min[k][1][1] - ph_max[k][1][0];
      $display("eye_phase%0d_mv = %0.3f", k, 1e3 * ((f0 < f1) ? f0 : f1));
    end
    $display("eye_mv = %0.3f", 1e3 * ((e0 < e1) ? e0 : e1));
    $display("eye_after0_mv = %0.3f", 1e3 * e0);
    $display("eye_after1_mv = %0.3f", 1e3 * e1);
    $display("margin_mv = %0.3f", 1e3 * mmin);
    $display("margin_one_after1_mv = %0.3f", 1e3 * mg[0]);
    $display("margin_zero_after1_mv = %0.3f", 1e3 * mg[1]);
    $display("margin_one_after0_mv = %0.3f", 1e3 * mg[2]);
    $display("margin_zero_after0_mv = %0.3f", 1e3 * mg[3]);
    $display("alpha_mv = %0.3f", 1e3 * av);
    $display("alpha_thr_mv = %0.3f", 1e3 * thr_at(av, drifting, drift_f));
    $display("sample_phase_ps = %0.3f", 1e12 * phase_sum / real'((meas_bits > 0) ? meas_bits : 1));
    if (with_scan) begin
      for (int k = 0; k < 21; k++) begin
        real s0 = scan_min[k][0][1] - scan_max[k][0][0];
        real s1 = scan_min[k][1][1] - scan_max[k][1][0];
        real se = (s0 < s1) ? s0 : s1;
        if (scan_min[k][0][1] > 1e8 || scan_max[k][0][0] < -1e8 || scan_min[k][1][1] > 1e8 ||
            scan_max[k][1][0] < -1e8)
          $fatal(1, "model_top: eye scan offset %0d ps saw no sample of a class", k - 10);
        $display("%s = %0.3f", scan_name(k), 1e3 * se);
        if (se > 0.0) wid++;
      end
      $display("eye_scan_open_ps = %0d", wid);
    end
  endtask

  // ---------------------------------------------------------------- a run
  real    t_start_cpu;
  longint bits_simulated_at_end;

  task automatic warm_up_and_release();
    int warm;
    real span = real'(pulse_n) * pulse_dt;
    real tmax_cursor = 0.0;
    for (int k = 0; k < NCS; k++) if (t_cursor[k] > tmax_cursor) tmax_cursor = t_cursor[k];
    warm = int'((clock_delay + cki_cross + pi_delay_p[63] + pi_delay_n[63] + span + tmax_cursor) /
                (8.0 * ui)) + 8;
    repeat (warm) @(posedge ck2);
    @(posedge ck2);
    rst_n <= 1'b1;
    m_rel = m;
  endtask

  task automatic wait_training(real limit_us, output bit ok, output real at_us);
    ok = 0;
    at_us = 0.0;
    while (link_us() < limit_us) begin
      @(posedge clk_word);
      if (done || failed) begin ok = done; at_us = link_us(); return; end
    end
    at_us = link_us();
  endtask

  task automatic report_training(bit ok, real at_us, string pre);
    $display("%sdone = %0d", pre, done);
    $display("%sfailed = %0d", pre, failed);
    $display("%sfail_step = %0d", pre, fail_step);
    print_codes(pre);
    if (done) $display("%strain_us = %0.3f", pre, at_us);
    else if (failed) $display("note: training failed: step %0d timed out at %0.3f us", fail_step, at_us);
    else $display("note: training did not end in done within the run's limit (%0.1f us)", timeout_us);
  endtask

  task automatic do_train();
    bit ok; real at;
    wait_training(timeout_us, ok, at);
    report_training(ok, at, "");
    if (ok && reset_bit >= 0) begin
      real t0;
      while (bit_now() < reset_bit) @(posedge ck2);
      rst_n <= 1'b0;
      repeat (reset_words * 4) @(posedge ck2);
      rst_n <= 1'b1;
      t0 = link_us();
      wait_training(t0 + timeout_us, ok, at);
      $display("retrain_done = %0d", done);
      $display("retrain_failed = %0d", failed);
      if (done) $display("retrain_us = %0.3f", at - t0);
      print_codes("retrain_");
    end
    // done_words words in DONE with the bits measured, so that DONE's loop-state assertions run
    if (done && done_words > 0) begin
      meas_reset();
      align_start();
      meas_on = 1;
      wait_words(done_words);
      meas_on = 0;
      $display("note: train: %0d words held in DONE after done: %0d errors in %0d bits (the model's count)",
               done_words, meas_errs, meas_bits);
    end
  endtask

  task automatic measure_bits(longint n, bit with_scan);
    meas_reset();
    align_start();
    scan_en = with_scan;
    meas_on = 1;
    while (!meas_map_ok) @(posedge ck2);
    meas_reset();
    while (meas_bits < n) @(posedge ck2);
    meas_on = 0;
    scan_en = 0;
  endtask

  task automatic do_codes();
    longint pb, pe;
    int pia_c = (o_pia < 0) ? o_pii : o_pia;
    reg_write(A_OVR_CS, 32'(o_cs));
    reg_write(A_OVR_AL, 32'(o_alpha));
    reg_write(A_OVR_DLEV, 32'(o_dlev) | (32'(o_dlev_neg) << 7));
    reg_write(A_OVR_PII, 32'(o_pii));
    reg_write(A_OVR_PIA, 32'(pia_c));
    reg_write(A_CTRL, ctrl_word(2, -1));
    wait_words(64);
    if (cs != 4'(o_cs) || alpha != 7'(o_alpha) || pii != 6'(o_pii) || pia != 6'(pia_c) || dlev != 7'(o_dlev))
      $fatal(1, "model_top: frozen codes not taken by the logic (cs %0d alpha %0d pii %0d pia %0d dlev %0d)",
             cs, alpha, pii, pia, dlev);
    if (drift_share_opt >= 0.0) begin         // every item from block runs at a fixed share of the drift ramp
      drift_strict = 1;
      drifting = 1'b1;
      drift_f = drift_share_opt;
    end
    reg_write(A_CTRL, ctrl_word(2, CTRL_CLEAR));
    measure_bits(nbits, 1);
    print_codes("");
    print_eye(1);
    $display("errors = %0d", meas_errs);
    $display("bits = %0d", meas_bits);
    $display("ones = %0d", meas_ones);
    $display("map_shift = %0d", map_shift);
    $display("ber_est = %g", ber_sum / real'(meas_bits));
    $display("drift_share = %0.4f", drifting ? drift_f : -1.0);
    read_counters(pb, pe);
    $display("prbs_bits = %0d", pb);
    $display("prbs_errors = %0d", pe);
  endtask

  // ---------------------------------------------------------------- bathtub: BER against phase and threshold
  // Mode bathtub holds the codes (as mode codes), makes its decisions noise-free and without random jitter at
  // the transmitter, and reckons the error rate statistically, so that it reads far below what a count could:
  // for each data decision, the slicer input x at the instant and the margin s to the threshold of the latch
  // that a right previous decision selects (+alpha after a 1, -alpha after a 0: the threshold at its input for
  // its DAC output, model_pkg thr_at, with that latch's offset), s > 0 a right decision; the decision's error
  // probability is Q(s / sigma) with
  //     sigma^2 = noise_rms_cs^2 + rj^2 F^2 sum_n p'(t - t_n)^2
  // the front end's Gaussian input noise and the random jitter of each launch instant (rj_ui rms, Gaussian,
  // each bit on its own, as tx_m draws it), taken through the slope p' of each bit's pulse at that instant (the
  // first-order change of x; F the clock load's factor; the window products' own change with the launch
  // instants left out). BER(offset) is the mean over the decisions. Phase: every instant moved by
  // BT_PH_LO..BT_PH_HI ps (1 ps apart, over a UI each side, so that both crossings lie inside wherever the trained
  // instant sits in the eye), one offset a ck2 cycle in turn, the thresholds at the trained codes; the mean
  // over every decision and over the decisions after a 1 (the +alpha latches'). Threshold: at the trained
  // instant, over the decisions of the offset-0 cycles, each conditioned class against its own latch's threshold moved by
  // BT_TH_LO..BT_TH_HI mV (BT_TH_STEP apart): the decisions after a 1 against +alpha + v, those after a 0
  // against -alpha + v (each latch's threshold moved on its own, as its own offset would move it).
  // 129 offsets, prime to PRBS7's 127 bits (and to PRBS31's period), so that the offsets taken in turn each meet
  // every bit of the pattern (nbits = 1016 at each offset: each of the 127 cycle positions, eight decisions)
  localparam int BT_PH_LO = -64, BT_PH_HI = 64, BT_NPH = BT_PH_HI - BT_PH_LO + 1;
  localparam int BT_TH_LO = -400, BT_TH_HI = 400, BT_TH_STEP = 2, BT_NTH = (BT_TH_HI - BT_TH_LO) / BT_TH_STEP + 1;
  bit     bt_on = 0;
  longint bt_cycle = 0;
  real    bt_sig_n = 0.0;               // V rms, the input noise the reckoning takes
  real    bt_rj = 0.0;                  // s rms, the launch jitter it takes
  real    bt_ph_sum [BT_NPH], bt_ph1_sum [BT_NPH];
  longint bt_ph_n [BT_NPH], bt_ph1_n [BT_NPH];
  real    bt_th_sum [2][BT_NTH];        // [previous bit][offset]
  longint bt_th_n [2];
  real    bt_x_err = 0.0;               // largest |x - x_clean| at the trained instant (a check of bt_pulse_sum)

  // x(t) without noise, as ctle_m sums it (the pulses, then the window products' term of model_pkg fe_volterra),
  // times fm, the clock load's factor, and g2 = fm^2 sum_n p'(t - t_n)^2 (V^2/s^2) over the same bits (the
  // window products' own change with the launch instants left out)
  function automatic void bt_pulse_sum(int code, real tt, real fm, output real xo, output real g2);
    real acc = xdc_cs[code];
    real t_lo = real'(p_first[code]) * pulse_dt;
    real t_hi = real'(p_last[code]) * pulse_dt;
    longint nl = hist_last_before(tt);
    longint n0 = nl - longint'(t_lo / ui) + 2;
    g2 = 0.0;
    if (n0 > nl) n0 = nl;
    for (longint n = n0; n >= 0 && n > hist_top - HBITS; n--) begin
      real tau = tt - hist_t[int'(n & HMASK)];
      real u, sl;
      int i;
      if (tau > t_hi) break;
      if (tau < t_lo) continue;
      u = tau * inv_dt;
      i = $rtoi(u);
      sl = pulse[code][i + 1] - pulse[code][i];
      acc += real'(hist_b[int'(n & HMASK)]) * (pulse[code][i] + (u - real'(i)) * sl);
      g2 += (sl * inv_dt) * (sl * inv_dt);
    end
    begin
      automatic real dv;
      xo = (acc + fe_volterra(code, tt, nl, dv)) * fm;
    end
    g2 = g2 * fm * fm;
  endfunction

  function automatic real bt_q(real s, real sig);
    if (sig > 0.0) return qfunc(s / sig);
    return (s > 0.0) ? 0.0 : 1.0;
  endfunction

  always @(posedge ck2) if (bt_on && meas_map_ok) begin
    automatic int ko = int'(bt_cycle % BT_NPH);
    automatic real off = real'(ko + BT_PH_LO) * 1e-12;
    for (int k = 0; k < 8; k++) begin
      automatic longint n = map_bit(t_s[k]);
      automatic int bb = hist_bit(n), pb = hist_bit(n - 1);
      automatic int ph = k % 4;
      automatic real thr, x0, g0, xo, go, sig, s;
      if (bb == 0 || pb == 0) continue;
      // the latch that a right previous decision selects: h (+alpha) after a 1, l (-alpha) after a 0, its
      // threshold at its input for the DAC's output (model_pkg thr_at) with its offset
      thr = (pb > 0) ? (thr_at(alpha_v, 1'b0, 0.0) + latch_offset[2 * ph]) :
                       (-thr_at(alpha_v, 1'b0, 0.0) + latch_offset[2 * ph + 1]);
      bt_pulse_sum(int'(cs), t_s[k], fmod[k], x0, g0);
      if ((x0 - x_clean[k]) > bt_x_err) bt_x_err = x0 - x_clean[k];
      if ((x_clean[k] - x0) > bt_x_err) bt_x_err = x_clean[k] - x0;
      // the threshold scan in the cycles of offset 0 (the same decisions, as many as at each phase offset)
      if (ko == -BT_PH_LO) begin
        sig = $sqrt(bt_sig_n * bt_sig_n + bt_rj * bt_rj * g0);
        for (int j = 0; j < BT_NTH; j++) begin
          automatic real v = real'(BT_TH_LO + j * BT_TH_STEP) * 1e-3;
          s = (bb > 0) ? (x0 - thr - v) : (thr + v - x0);
          bt_th_sum[(pb > 0) ? 1 : 0][j] += bt_q(s, sig);
        end
        bt_th_n[(pb > 0) ? 1 : 0]++;
      end
      // the instant moved with the clocks: the load's factor of the unmoved one
      bt_pulse_sum(int'(cs), t_s[k] + off, fmod[k], xo, go);
      sig = $sqrt(bt_sig_n * bt_sig_n + bt_rj * bt_rj * go);
      s = (bb > 0) ? (xo - thr) : (thr - xo);
      bt_ph_sum[ko] += bt_q(s, sig);
      bt_ph_n[ko]++;
      if (pb > 0) begin
        bt_ph1_sum[ko] += bt_q(s, sig);
        bt_ph1_n[ko]++;
      end
    end
    bt_cycle++;
  end

  function automatic string bt_name(string pre, int v, int digits);
    string a = (v < 0) ? "m" : "p";
    int mag = (v < 0) ? -v : v;
    return (digits == 3) ? $sformatf("%s%s%03d", pre, a, mag) : $sformatf("%s%s%02d", pre, a, mag);
  endfunction

  task automatic do_bathtub();
    int pia_c = (o_pia < 0) ? o_pii : o_pia;
    longint least;
    reg_write(A_OVR_CS, 32'(o_cs));
    reg_write(A_OVR_AL, 32'(o_alpha));
    reg_write(A_OVR_DLEV, 32'(o_dlev) | (32'(o_dlev_neg) << 7));
    reg_write(A_OVR_PII, 32'(o_pii));
    reg_write(A_OVR_PIA, 32'(pia_c));
    reg_write(A_CTRL, ctrl_word(2, -1));
    wait_words(64);
    if (cs != 4'(o_cs) || alpha != 7'(o_alpha) || pii != 6'(o_pii) || pia != 6'(pia_c) || dlev != 7'(o_dlev))
      $fatal(1, "model_top: frozen codes not taken by the logic (cs %0d alpha %0d pii %0d pia %0d dlev %0d)",
             cs, alpha, pii, pia, dlev);
    bt_sig_n = noise_on ? noise_rms_cs[cs] : 0.0;
    bt_rj = rj_ui * ui;
    $display("note: bathtub: BER = mean over the decisions of Q(s/sigma), sigma^2 = noise^2 + rj^2 F^2 sum_n p'(t - t_n)^2; noise %0.4f mV rms (Gaussian), random jitter %0.4f UI rms of each launch (Gaussian, first order through each pulse's slope); decisions noise-free, thresholds selected by the right previous bit (no error propagation), no jitter beyond that",
             1e3 * bt_sig_n, rj_ui);
    for (int j = 0; j < BT_NPH; j++) begin bt_ph_sum[j] = 0.0; bt_ph1_sum[j] = 0.0; bt_ph_n[j] = 0; bt_ph1_n[j] = 0; end
    for (int j = 0; j < BT_NTH; j++) begin bt_th_sum[0][j] = 0.0; bt_th_sum[1][j] = 0.0; end
    bt_th_n[0] = 0; bt_th_n[1] = 0; bt_x_err = 0.0; bt_cycle = 0;
    // the bit mapping of the measurements (map_bit), then the bathtub's sums until every offset holds nbits
    meas_reset();
    align_start();
    meas_on = 1;
    while (!meas_map_ok) @(posedge ck2);
    meas_reset();
    bt_on = 1;
    forever begin
      @(posedge ck2);
      least = bt_ph_n[0];
      for (int j = 1; j < BT_NPH; j++) if (bt_ph_n[j] < least) least = bt_ph_n[j];
      if (least >= nbits) break;
    end
    bt_on = 0;
    meas_on = 0;
    if (bt_x_err > 1e-9)
      $fatal(1, "model_top: bathtub: its slicer input differs from ctle_m's by %g V at the trained instant", bt_x_err);
    if (bt_th_n[0] == 0 || bt_th_n[1] == 0)
      $fatal(1, "model_top: bathtub: no decision after a %0d", (bt_th_n[0] == 0) ? 0 : 1);
    for (int j = 0; j < BT_NPH; j++)
      if (bt_ph1_n[j] == 0 || bt_ph1_n[j] == bt_ph_n[j])
        $fatal(1, "model_top: bathtub: phase offset %0d ps saw decisions after one bit value only", j + BT_PH_LO);
    print_codes("");
    $display("alpha_mv = %0.3f", 1e3 * alpha_v);
    $display("alpha_thr_mv = %0.3f", 1e3 * thr_at(alpha_v, 1'b0, 0.0));
    $display("map_shift = %0d", map_shift);
    $display("bt_noise_mv = %0.4f", 1e3 * bt_sig_n);
    $display("bt_rj_ui = %0.4f", rj_ui);
    $display("bt_decisions_phase = %0d", least);
    $display("bt_decisions_thr_after0 = %0d", bt_th_n[0]);
    $display("bt_decisions_thr_after1 = %0d", bt_th_n[1]);
    $display("errors = %0d", meas_errs);
    $display("bits = %0d", meas_bits);
    for (int j = 0; j < BT_NPH; j++)
      $display("%s = %g", bt_name("bt_ph_", j + BT_PH_LO, 2), bt_ph_sum[j] / real'(bt_ph_n[j]));
    for (int j = 0; j < BT_NPH; j++)
      $display("%s = %g", bt_name("bt_ph1_", j + BT_PH_LO, 2), bt_ph1_sum[j] / real'(bt_ph1_n[j]));
    for (int c = 0; c < 2; c++)
      for (int j = 0; j < BT_NTH; j++)
        $display("%s = %g", bt_name((c == 1) ? "bt_th1_" : "bt_th0_", BT_TH_LO + j * BT_TH_STEP, 3),
                 bt_th_sum[c][j] / real'(bt_th_n[c]));
  endtask

  // ---------------------------------------------------------------- drift ramp
  // Mode drift trains at one end of the ramp and ramps to the other over `bits` bits, every item from block
  // runs at the ramp's share f (model_pkg: the ends interpolated linearly; the corner's items not used):
  // +drift_dir=up trains at the start (f = 0: drift_vdd[0], drift_temp[0]) and ramps to the end, down trains at
  // the end (f = 1) and ramps to the start. The training starts from INIT's cs_init where that code has ends;
  // otherwise from the highest code with ends below it (the lowest above it where none is below), written to
  // INIT with a restart: a set made for the codes near the corner's trained one (write_drift_params with
  // cs_codes) then trains among them, and a Cs without ends that the training or the ramp reaches stops the run
  // naming it (model_pkg drift_code). During the ramp the harness follows each code's excursion every word
  // (model_pkg span_t; pii and pia unwrapped) and the smallest noise-free margin of the data decisions.
  localparam logic [5:0] A_INIT = 6'h0D;     // INIT: cs_init 3:0, alpha_init 14:8 (docs/logic.md)
  string drift_dir_s = "up";
  bit    drift_track = 0;
  span_t sp_cs, sp_alpha, sp_dlev, sp_pii, sp_pia;

  function automatic int dlev_signed();
    return dlev_neg ? -int'(dlev) : int'(dlev);
  endfunction

  always @(posedge clk_word) if (drift_track) begin
    sp_cs = span_next(sp_cs, int'(cs));
    sp_alpha = span_next(sp_alpha, int'(alpha));
    sp_dlev = span_next(sp_dlev, dlev_signed());
    sp_pii = span_next_wrap(sp_pii, int'(pii));
    sp_pia = span_next_wrap(sp_pia, int'(pia));
  end

  // before the warm-up: the lane at the end that it trains at
  task automatic drift_begin();
    drift_down = (drift_dir_s == "down");
    drifting = 1'b1;
    drift_f = drift_down ? 1.0 : 0.0;
  endtask

  // the training's first Cs: INIT's where it has ends, else the nearest code with ends below (above) it, with a
  // restart; then a Cs without ends stops the run
  task automatic drift_train_start();
    logic [31:0] v;
    int c0, top = -1;
    reg_read(A_INIT, v);
    c0 = int'(v[3:0]);
    if (!drift_has[c0]) begin
      for (int k = 0; k <= c0; k++) if (drift_has[k]) top = k;
      if (top < 0) for (int k = NCS - 1; k > c0; k--) if (drift_has[k]) top = k;
      $display("note: drift: Cs %0d (INIT's cs_init) has no ramp ends in the set (drift_cs: %s): the training starts again from Cs %0d",
               c0, drift_cs_text(), top);
      v[3:0] = 4'(top);
      reg_write(A_INIT, v);
      reg_write(A_CTRL, ctrl_word(0, CTRL_RESTART));
      wait_words(8);                  // the restart's Cs taken (train_seq, adapt: two words)
    end
    drift_strict = 1;
  endtask

  task automatic do_drift();
    bit ok; real at;
    longint pb, pe;
    real mmin, t_ramp;
    drift_train_start();
    wait_training(timeout_us, ok, at);
    report_training(ok, at, "");
    if (!ok) begin
      $display("note: drift not run: training did not end in done");
      return;
    end
    reg_write(A_CTRL, ctrl_word(0, CTRL_CLEAR));
    wait_words(2);
    $display("note: drift %s: trained at share %0.0f (%g V, %g C); over %0d bits every item from block runs moves linearly to share %0.0f (%g V, %g C), in bit count (the front end in steps of 1/%0d of the ramp)",
             drift_dir_s, drift_f, drift_vdd[drift_down], drift_temp[drift_down], nbits, drift_down ? 0.0 : 1.0,
             drift_vdd[!drift_down], drift_temp[!drift_down], DRIFT_FE_STEPS);
    drift_cycles = (nbits + 7) / 8;
    drift_m0 = m;
    t_ramp = link_us();
    sp_cs = span_first(int'(cs));
    sp_alpha = span_first(int'(alpha));
    sp_dlev = span_first(dlev_signed());
    sp_pii = span_first(int'(pii));
    sp_pia = span_first(int'(pia));
    drift_track = 1;
    meas_reset();
    meas_map_ok = 0; map_count = 0; map_shift = 0;
    meas_on = 1;
    wait_bits(nbits);
    // the share is at the ramp's end; held there until the model's own count holds nbits decisions (the bit
    // mapping's first 512 and any realignment's are not counted): every ramp at least nbits bits whatever its
    // payload, by the count of decisions compared, not by link time
    while (meas_bits < nbits) @(posedge ck2);
    meas_on = 0;
    drift_track = 0;
    print_codes("end_");            // the codes the ramp ended on, before the register reads take words
    mmin = mg_min[0][0];
    for (int p = 0; p < 2; p++) for (int b = 0; b < 2; b++) if (mg_min[p][b] < mmin) mmin = mg_min[p][b];
    read_counters(pb, pe);
    $display("drift_errors = %0d", pe);
    $display("drift_bits = %0d", pb);
    $display("drift_model_errors = %0d", meas_errs);
    $display("drift_model_bits = %0d", meas_bits);
    $display("drift_share_end = %0.4f", drift_f);
    $display("drift_done = 1");
    $display("drift_span_cs = %0d", span_of(sp_cs));
    $display("drift_span_alpha = %0d", span_of(sp_alpha));
    $display("drift_span_dlev = %0d", span_of(sp_dlev));
    $display("drift_span_pii = %0d", span_of(sp_pii));
    $display("drift_span_pia = %0d", span_of(sp_pia));
    $display("drift_margin_min_mv = %0.3f", 1e3 * mmin);
    $display("drift_start_us = %0.3f", t_ramp);
  endtask

  // jitter tolerance: at each frequency, a search of the sinusoidal jitter amplitude for the largest whose trial
  // passes. The decisions are noisy, so that the phase detector and the checker see what a lane would: the
  // front end's noise (noise_rms_cs, one draw an instant), each latch's own input-referred noise (latch_noise)
  // and the receive clocks' jitter at each sampling instant (clock_jitter), with the random jitter rj_ui drawn
  // at each launch (tx_m). A trial passes when the logic's PRBS checker counts no error over the trial's
  // window (its counters cleared at the window's start and read through the snapshot at its end; the window's
  // bits all counted, so the checker held lock) and the statistical estimate with the whole sigma (est_sum:
  // the mean over the window's decisions of Q(s / sigma), s the noise-free margin to the latch that a right
  // previous decision selects, sigma^2 = noise_rms_cs^2 + latch_noise^2 + clock_jitter^2 (dx/dt)^2) is at or
  // under jtol_ber.
  real jtol_f [16];
  int  jtol_nf = 0;
  // the trial's lengths: the jitter runs 2 periods (at least JT_SETTLE_MIN bits) before the window, and the
  // window holds 4 periods (at least JT_WINDOW_MIN bits, 8192 words: a count of 0 errors in it says the rate is
  // under about 1e-5 where the estimate says the rest)
  localparam longint JT_SETTLE_MIN = 16384, JT_WINDOW_MIN = 262144;

  // the trial before, whose loss of lock (STATUS.lol and LOL) is read at the next trial's start, inside its settling
  // (counted from before the read), or at the search's end after the last trial (jtol_lol_after): the trials' timing
  // and so every figure the same as without the reads
  bit  jt_last = 0;
  real jt_last_f = 0.0, jt_last_amp = 0.0;

  task automatic jtol_lol_after();
    logic lol_now;
    logic [15:0] lol_n;
    logic [3:0] lol_c;
    if (!jt_last) return;
    read_lol(lol_now, lol_n, lol_c);
    $display("note: jtol: after the trial at %0.2f MHz %0.4f UIpp: loss of lock: STATUS.lol %0d, LOL count %0d, causes %s",
             jt_last_f / 1e6, jt_last_amp, lol_now, lol_n, lol_cause_names(lol_c));
    jt_last = 0;
  endtask

  task automatic jtol_trial(real f_hz, real uipp, output bit pass, output real ber, output longint cbits,
                            output longint cerrs);
    real per_bits = 1.0 / (f_hz * ui);
    string verdict;
    longint b0;
    longint settle = longint'(2.0 * per_bits);
    longint window = longint'(4.0 * per_bits);
    if (settle < JT_SETTLE_MIN) settle = JT_SETTLE_MIN;
    if (window < JT_WINDOW_MIN) window = JT_WINDOW_MIN;
    sj_freq = f_hz;
    sj_amp = uipp * ui / 2.0;
    b0 = bit_now();
    jtol_lol_after();                 // the trial before's, within this one's settling
    while (bit_now() - b0 < settle) @(posedge ck2);
    reg_write(A_CTRL, ctrl_word(0, CTRL_CLEAR));
    measure_bits(window, 0);
    read_counters(cbits, cerrs);
    ber = est_sum / real'(meas_bits);
    pass = (cerrs == 0) && (cbits >= window) && (ber <= jtol_ber);
    if (pass) verdict = "passes"; else verdict = "fails";
    $display("note: jtol %0.2f MHz %0.4f UIpp: %s; checker %0d errors in %0d bits, estimate %g; the model's count %0d errors in %0d bits, %0d slips",
             f_hz / 1e6, uipp, verdict, cerrs, cbits, ber, meas_errs, meas_bits, meas_slips);
    jt_last = 1;
    jt_last_f = f_hz;
    jt_last_amp = uipp;
  endtask

  function automatic string mhz_name(real f_hz);
    string t = $sformatf("%0g", f_hz / 1e6);
    foreach (t[i]) if (t[i] == ".") t[i] = "p";
    return t;
  endfunction

  // after a trial that failed: no jitter for a while; if the link does not come back error-free, a restart of
  // the training (CTRL.restart: the logic's restart clears the CDR's integral, which a lost lock may have
  // wound up) and a wait for done
  task automatic jtol_recover(real f_hz);
    real ber0, at, t0;
    longint cb, ce;
    bit ok, pass;
    sj_amp = 0.0;
    jtol_trial(f_hz, 0.0, pass, ber0, cb, ce);
    if (!pass) begin
      $display("note: jtol: after a failed trial at %0.2f MHz the link without jitter fails too (checker %0d errors, estimate %g): restart and training again",
               f_hz / 1e6, ce, ber0);
      reg_write(A_CTRL, ctrl_word(0, CTRL_RESTART));
      wait_words(4);
      t0 = link_us();
      wait_training(t0 + timeout_us, ok, at);
      if (!ok) $fatal(1, "model_top: jtol: training again after a failed trial did not end in done (failed %0d, fail_step %0d)",
                      failed, fail_step);
      $display("note: jtol: trained again in %0.1f us: cs %0d alpha %0d pii %0d pia %0d", at - t0, cs, alpha, pii, pia);
    end
  endtask

  task automatic do_jtol();
    bit ok; real at;
    real worst = 1e9;
    // the decision noise from the set, in the training and the trials
    latch_noise_on = 1;
    clock_jitter_on = 1;
    wait_training(timeout_us, ok, at);
    report_training(ok, at, "");
    if (!ok) begin
      $display("note: jitter tolerance not run: training did not end in done");
      return;
    end
    $display("note: jtol: decisions with the front end's noise %0.4f mV rms, latch noise %0.4f mV rms and clock jitter %0.4f ps rms, random jitter %0.4f UI rms drawn at each launch; a trial passes with no error counted by the logic's PRBS checker over its window and the estimate with the whole sigma at or under %g",
             1e3 * noise_rms_cs[cs], 1e3 * latch_noise, 1e12 * clock_jitter, rj_ui, jtol_ber);
    $display("note: jtol: at each frequency the amplitude doubles from 0.125 UIpp until a trial fails (or reaches the cap of %0.2f UIpp), then %0d halvings",
             jtol_cap, jtol_steps);
    for (int i = 0; i < jtol_nf; i++) begin
      real lo = 0.0, hi, amp = 0.125, ber;
      longint cb, ce, lo_bits = 0;
      bit capped = 0, pass;
      // upward: double until a trial fails
      forever begin
        if (amp >= jtol_cap) begin amp = jtol_cap; capped = 1; end
        jtol_trial(jtol_f[i], amp, pass, ber, cb, ce);
        if (!pass) break;
        lo = amp; lo_bits = cb;
        if (capped) break;
        amp = 2.0 * amp;
      end
      if (!pass) begin
        hi = amp;
        jtol_recover(jtol_f[i]);
        for (int s = 0; s < jtol_steps; s++) begin
          real mid = (lo + hi) / 2.0;
          jtol_trial(jtol_f[i], mid, pass, ber, cb, ce);
          if (pass) begin lo = mid; lo_bits = cb; end
          else begin hi = mid; jtol_recover(jtol_f[i]); end
        end
      end else begin
        $display("note: jtol %0.2f MHz passes at the cap of %0.2f UIpp: the tolerance is at least the cap",
                 jtol_f[i] / 1e6, jtol_cap);
      end
      sj_amp = 0.0;
      $display("jtol_%smhz_uipp = %0.4f", mhz_name(jtol_f[i]), lo);
      $display("jtol_%smhz_bits = %0d", mhz_name(jtol_f[i]), lo_bits);
      // the worst over the frequencies of the specification's range, 1 to 40 MHz
      if (jtol_f[i] >= 1e6 - 1.0 && jtol_f[i] <= 40e6 + 1.0 && lo < worst) worst = lo;
    end
    jtol_lol_after();                 // the last trial's
    if (worst > 1e8) $fatal(1, "model_top: jtol: no frequency from 1 to 40 MHz in +jtol_mhz");
    $display("jtol_uipp = %0.4f", worst);
    $display("jtol_cap_uipp = %0.4f", jtol_cap);
    $display("jtol_ber = %g", jtol_ber);
    $display("rj_ui = %0.4f", rj_ui);
    $display("noise_rms_mv = %0.4f", 1e3 * noise_rms_cs[cs]);
    $display("latch_noise_mv = %0.4f", 1e3 * latch_noise);
    $display("clock_jitter_ps_rms = %0.4f", 1e12 * clock_jitter);
    print_codes("end_");
  endtask

  // script: lines `<word> <op> [args]`, word = link time since the release of reset in word clocks (4 ck2
  // cycles, reset periods included), in order:
  //   write ADDR DATA | read ADDR (prints read_a<ADDR>_n<K> = value, K = 1, 2, .. the reads in order) | reset WORDS | phase_step PS | phase_drift PS_PER_US | sj UIPP MHZ |
  //   prbs 7|31 | noise 0|1 | counters | status | end
  task automatic do_script();
    int fd, r;
    string line, op;
    longint at;
    longint a1;
    real r1, r2;
    logic [31:0] v;
    longint pb, pe;
    int n_reads = 0;       // reads so far: each read's figure is named by its address and this number
    fd = $fopen(script_file, "r");
    if (fd == 0) $fatal(1, "model_top: can't open the script '%s'", script_file);
    while (!$feof(fd)) begin
      line = "";
      r = $fgets(line, fd);
      if (r <= 0) break;
      if (line.len() < 2 || line.substr(0, 0) == "#") continue;
      r = $sscanf(line, "%d %s", at, op);
      if (r != 2) $fatal(1, "model_top: script line can't be read: %s", line);
      while (words_now() < at) @(posedge ck2);
      case (op)
        "write": begin
          r = $sscanf(line, "%d %s %d %d", at, op, a1, pb);
          if (r != 4) $fatal(1, "model_top: script write needs ADDR DATA: %s", line);
          reg_write(6'(a1), 32'(pb));
          // a new time-out: the time-out assertion follows it (the register saturates at 2^20 - 1; a time-out
          // lowered below the current step's age ends that step at the next word)
          if (a1 >= longint'(A_TO_ACQ) && a1 <= longint'(A_TO_VER)) begin
            automatic int k = int'(a1) - int'(A_TO_ACQ) + 1;
            automatic int t = (pb > 64'hFFFFF) ? 32'hFFFFF : int'(pb);
            to_words[k] = (int'(status_q[11:8]) == k && t < st_age) ? st_age : t;
          end
        end
        "read": begin
          r = $sscanf(line, "%d %s %d", at, op, a1);
          if (r != 3) $fatal(1, "model_top: script read needs ADDR: %s", line);
          reg_read(6'(a1), v);
          n_reads++;
          $display("read_a%0d_n%0d = %0d", a1, n_reads, v);
        end
        "reset": begin
          r = $sscanf(line, "%d %s %d", at, op, a1);
          if (r != 3) $fatal(1, "model_top: script reset needs WORDS: %s", line);
          rst_n <= 1'b0;
          repeat (a1 * 4) @(posedge ck2);
          rst_n <= 1'b1;
        end
        "phase_step": begin
          r = $sscanf(line, "%d %s %f", at, op, r1);
          if (r != 3) $fatal(1, "model_top: script phase_step needs PS: %s", line);
          step_ps = step_ps + r1; step_bit = 0;
        end
        "phase_drift": begin
          r = $sscanf(line, "%d %s %f", at, op, r1);
          if (r != 3) $fatal(1, "model_top: script phase_drift needs PS_PER_US: %s", line);
          pdrift_ps_us = r1; pdrift_bit = bit_now();
        end
        "sj": begin
          r = $sscanf(line, "%d %s %f %f", at, op, r1, r2);
          if (r != 4) $fatal(1, "model_top: script sj needs UIPP MHZ: %s", line);
          sj_amp = r1 * ui / 2.0; sj_freq = r2 * 1e6;
        end
        "prbs": begin
          r = $sscanf(line, "%d %s %d", at, op, a1);
          if (r != 3 || (a1 != 7 && a1 != 31)) $fatal(1, "model_top: script prbs needs 7 or 31: %s", line);
          sel31 = (a1 == 31);
        end
        "noise": begin
          r = $sscanf(line, "%d %s %d", at, op, a1);
          if (r != 3) $fatal(1, "model_top: script noise needs 0 or 1: %s", line);
          noise_en = (a1 != 0);
        end
        "counters": begin
          read_counters(pb, pe);
          $display("counters_at_%0d: bits %0d errors %0d", at, pb, pe);
        end
        "status": begin
          $display("status_at_%0d: state %0d done %0d failed %0d fail_step %0d cs %0d alpha %0d pii %0d pia %0d dlev %0d dlev_neg %0d",
                   at, status_q[11:8], done, failed, fail_step, cs, alpha, pii, pia, dlev, dlev_neg);
        end
        "end": break;
        default: $fatal(1, "model_top: script op '%s' unknown", op);
      endcase
    end
    $fclose(fd);
    $display("done = %0d", done);
    $display("failed = %0d", failed);
    $display("fail_step = %0d", fail_step);
    print_codes("");
  endtask

  // ---------------------------------------------------------------- frontend: the slicer input alone
  // Mode frontend writes the slicer input x = V (1 + sum_l mu) (model_pkg fe_v and clk_factor) as the front-end
  // deck of the block runs sees it (python/stabaud/lane_deck.py front_end_deck): Cs fe_cs, the transmitter (tx_m)
  // sending the PRBS or the bits of tx_bits (bit n launched at n ui), the nine latches clocked by the bench clocks
  // at the delay fe_delay (phase k's clock crossing at fe_delay + cki_cross + k ui + j 4 ui, the adaptive latch on
  // phase 0's), no noise, no jitter, the logic held in reset. x at fe_start + k fe_dt up to fe_stop, into fe_out:
  // a `#` header line, then `t x` lines (s, V).

  // mode frontend's bits: the 0 and 1 characters of a file (white space between them ignored), at most HBITS
  task automatic read_tx_bits(string path);
    int fd, c;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "model_top: can't open the bit file '%s'", path);
    forever begin
      c = $fgetc(fd);
      if (c == -1) break;
      if (c == "0" || c == "1") begin
        if (tx_file_n >= HBITS) $fatal(1, "model_top: the bit file '%s' holds more than %0d bits", path, HBITS);
        tx_file[tx_file_n] = (c == "1");
        tx_file_n++;
      end else if (!(c == " " || c == "\n" || c == "\t" || c == "\r")) begin
        $fatal(1, "model_top: the bit file '%s' holds a character that is not 0, 1 or white space (code %0d) after %0d bits",
               path, c, tx_file_n);
      end
    end
    $fclose(fd);
    if (tx_file_n == 0) $fatal(1, "model_top: the bit file '%s' holds no bit", path);
  endtask

  task automatic do_frontend();
    int fd;
    longint npts, n_need;
    real ck [10];
    real base = fe_delay + cki_cross;
    for (int k = 0; k < 4; k++) begin
      ck[2 * k] = base + real'(k) * ui;
      ck[2 * k + 1] = ck[2 * k] + 4.0 * ui;
    end
    ck[8] = ck[0];
    ck[9] = ck[1];
    npts = longint'($floor((fe_stop - fe_start) / fe_dt + 1e-6)) + 1;
    // every bit that reaches the stop instant, with the window's bits after it, in the history at once
    n_need = longint'($floor(fe_stop / ui)) + longint'(fe_win) + 8;
    if (n_need >= HBITS - 8)
      $fatal(1, "model_top: frontend: the stop instant %g s needs %0d bits, more than the bit history's %0d", fe_stop,
             n_need, HBITS - 8);
    t_need = real'(n_need) * ui;
    while (hist_top < n_need) @(posedge ck2);   // tx_m launches them at the bench clock's edge
    fd = $fopen(fe_out, "w");
    if (fd == 0) $fatal(1, "model_top: frontend: can't write '%s'", fe_out);
    $fdisplay(fd, "# model frontend: t x (s, V): the slicer input v(slp) - v(sln) as the nine latches see it, Cs %0d, bench clocks at %g s (phase k's rising crossing at %g s + k ui + j 4 ui, the adaptive latch on phase 0's), %s, no noise, no jitter; parameters %s",
              fe_cs, fe_delay, base, (tx_file_n > 0) ? $sformatf("%0d bits from %s (the last held)", tx_file_n,
              tx_bits_file) : $sformatf("PRBS%0d", prbs_order), params_file);
    for (longint k = 0; k < npts; k++) begin
      automatic real tt = fe_start + real'(k) * fe_dt;
      $fdisplay(fd, "%.12e %.12e", tt, fe_v(fe_cs, tt, hist_last_before(tt)) * clk_factor(tt, ck));
    end
    $fclose(fd);
    $display("fe_cs = %0d", fe_cs);
    $display("fe_points = %0d", npts);
    $display("fe_start_ps = %0.3f", 1e12 * fe_start);
    $display("fe_stop_ps = %0.3f", 1e12 * (fe_start + real'(npts - 1) * fe_dt));
    $display("fe_dt_ps = %0.4f", 1e12 * fe_dt);
    $display("fe_delay_ps = %0.4f", 1e12 * fe_delay);
    $display("fe_tx_bits = %0d", tx_file_n);
    $display("fe_prbs = %0d", (tx_file_n > 0) ? 0 : prbs_order);
    $display("assert_failures = %0d", assert_failures);
  endtask

  // ---------------------------------------------------------------- loss of lock (lol_mon, through the registers)
  // STATUS.lol (bit 22) as the harness reads the status every word: lol_first_us is the link time at which it was
  // first seen set in the run (-1: never), and each rise is noted. read_lol reads STATUS and LOL (count 15:0,
  // causes 19:16: frequency, votes, dLev, checker errors) through the port; every run ends with them printed
  // (print_lol: lol, lol_count, lol_causes as the four bits' number, lol_first_us), and a note gives them after each
  // jitter trial (jtol_lol_after).
  localparam int ST_LOL = 22;
  real lol_first_us = -1.0;
  bit  lol_was = 0;

  always @(posedge clk_word) if (status_valid) begin
    if (status_q[ST_LOL] && !lol_was) begin
      if (lol_first_us < 0.0) lol_first_us = link_us();
      $display("note: loss of lock: STATUS.lol seen set at %0.3f us", link_us());
    end
    lol_was = status_q[ST_LOL];
  end

  function automatic string lol_cause_names(logic [3:0] c);
    string s = "";
    for (int i = 0; i < 4; i++)
      if (c[i]) begin
        automatic string n = (i == 0) ? "frequency" : (i == 1) ? "votes" : (i == 2) ? "dLev" : "checker errors";
        s = (s == "") ? n : {s, ", ", n};
      end
    return (s == "") ? "none" : s;
  endfunction

  task automatic read_lol(output logic lol_now, output logic [15:0] count, output logic [3:0] causes);
    logic [31:0] st, v;
    reg_read(A_STATUS, st);
    reg_read(A_LOL, v);
    lol_now = st[ST_LOL];
    count = v[15:0];
    causes = v[19:16];
    if (lol_now && lol_first_us < 0.0) lol_first_us = link_us();
  endtask

  task automatic print_lol();
    logic l;
    logic [15:0] n;
    logic [3:0] c;
    read_lol(l, n, c);
    if (n != 0)
      $display("note: loss of lock: %0d flagged in the run (LOL count), first seen at %0.3f us, causes %s", n,
               lol_first_us, lol_cause_names(c));
    $display("lol = %0d", l);
    $display("lol_count = %0d", n);
    $display("lol_causes = %0d", c);
    $display("lol_first_us = %0.3f", lol_first_us);
  endtask

  // ---------------------------------------------------------------- main
  function automatic void parse_jtol_list(string s);
    int start = 0;
    jtol_nf = 0;
    for (int i = 0; i <= s.len(); i++)
      if (i == s.len() || s.substr(i, i) == ",") begin
        real v;
        if (i > start) begin
          v = s.substr(start, i - 1).atoreal();
          if (!(v > 0.0)) $fatal(1, "model_top: +jtol_mhz item '%s' is not a frequency", s.substr(start, i - 1));
          if (jtol_nf >= 16) $fatal(1, "model_top: +jtol_mhz lists more than 16 frequencies");
          jtol_f[jtol_nf++] = v * 1e6;
        end
        start = i + 1;
      end
  endfunction

  initial begin
    real cpu0;
    if (!$value$plusargs("params=%s", params_file)) $fatal(1, "model_top: +params=FILE is required");
    if (!$value$plusargs("mode=%s", mode_s))
      $fatal(1, "model_top: +mode=train|codes|drift|jtol|script|bathtub|frontend is required");
    fe_mode = (mode_s == "frontend");
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("prbs=%d", prbs_order));
    if (prbs_order != 7 && prbs_order != 31) $fatal(1, "model_top: +prbs=%0d: 7 or 31", prbs_order);
    sel31 = (prbs_order == 31);
    if (!$value$plusargs("bits=%d", nbits))
      nbits = (mode_s == "drift") ? 10000000 : (mode_s == "bathtub") ? 1016 : 20000;
    begin automatic int nz = 1; void'($value$plusargs("noise=%d", nz)); noise_on = (nz != 0); end
    void'($value$plusargs("rj_ui=%f", rj_ui));
    if (mode_s == "bathtub" && !$test$plusargs("rj_ui=")) rj_ui = 0.01;   // the statistical RJ the bathtub assumes
    void'($value$plusargs("len_cm=%f", len_cm_opt));
    if (!$value$plusargs("timeout_us=%f", timeout_us)) timeout_us = 2000.0;
    void'($value$plusargs("cs=%d", o_cs));
    void'($value$plusargs("alpha=%d", o_alpha));
    void'($value$plusargs("pii=%d", o_pii));
    void'($value$plusargs("pia=%d", o_pia));
    void'($value$plusargs("dlev=%d", o_dlev));
    void'($value$plusargs("dlev_neg=%d", o_dlev_neg));
    void'($value$plusargs("step_ps=%f", step_ps));
    void'($value$plusargs("step_bit=%d", step_bit));
    void'($value$plusargs("pdrift_ps_us=%f", pdrift_ps_us));
    void'($value$plusargs("pdrift_bit=%d", pdrift_bit));
    void'($value$plusargs("reset_bit=%d", reset_bit));
    void'($value$plusargs("reset_words=%d", reset_words));
    void'($value$plusargs("sj_uipp=%f", sj_uipp_opt));
    void'($value$plusargs("sj_mhz=%f", sj_mhz_opt));
    void'($value$plusargs("jtol_cap=%f", jtol_cap));
    void'($value$plusargs("drift_share=%f", drift_share_opt));
    if (drift_share_opt > 1.0) $fatal(1, "model_top: +drift_share=%g: 0..1", drift_share_opt);
    void'($value$plusargs("jtol_steps=%d", jtol_steps));
    void'($value$plusargs("jtol_ber=%f", jtol_ber));
    void'($value$plusargs("data=%s", data_s));
    if (data_s != "prbs" && data_s != "random") $fatal(1, "model_top: +data=%s: prbs or random", data_s);
    payload_random = (data_s == "random");
    if ($test$plusargs("payload_seed=") && !payload_random)
      $fatal(1, "model_top: +payload_seed is for +data=random");
    void'($value$plusargs("payload_seed=%d", payload_seed));
    void'($value$plusargs("ppm=%f", ppm));
    // the CDR's integral covers +-1953 ppm (cdr_filter); a run asks for far less
    if (!(ppm >= -1000.0 && ppm <= 1000.0)) $fatal(1, "model_top: +ppm=%g: -1000 .. 1000", ppm);
    void'($value$plusargs("done_words=%d", done_words));
    if (done_words < 0) $fatal(1, "model_top: +done_words=%0d: 0 or more", done_words);
    if (payload_random && (mode_s == "jtol" || mode_s == "bathtub"))
      $fatal(1, "model_top: +data=random with mode %s: its errors are the PRBS checker's (jtol) or its bits the PRBS (bathtub)",
             mode_s);
    if (ppm != 0.0 && mode_s == "bathtub")
      $fatal(1, "model_top: +ppm with mode bathtub: its codes are frozen, so the phase would slide through the eye");
    if (!$value$plusargs("jtol_mhz=%s", jtol_list)) jtol_list = "1,2,4,10,20,40,100";
    parse_jtol_list(jtol_list);
    if (o_cs < 0 || o_cs > 15 || o_alpha < 0 || o_alpha > 127 || o_pii < 0 || o_pii > 63 || o_pia > 63 ||
        o_dlev < 0 || o_dlev > 127 || o_dlev_neg < 0 || o_dlev_neg > 1)
      $fatal(1, "model_top: a code option is out of range");
    if (!(mode_s == "train" || mode_s == "codes" || mode_s == "drift" || mode_s == "jtol" || mode_s == "script" ||
          mode_s == "bathtub" || mode_s == "frontend"))
      $fatal(1, "model_top: +mode=%s unknown", mode_s);
    if (mode_s == "script" && !$value$plusargs("script=%s", script_file))
      $fatal(1, "model_top: +mode=script needs +script=FILE");
    // mode frontend's options, and no other mode takes them; the frontend has no noise, jitter, offset or drift
    if (fe_mode) begin
      real v;
      if (!$value$plusargs("fe_cs=%d", fe_cs) || fe_cs < 0 || fe_cs > 15)
        $fatal(1, "model_top: mode frontend needs +fe_cs=0..15");
      if (!$value$plusargs("fe_start_ps=%f", v) || !(v >= 0.0))
        $fatal(1, "model_top: mode frontend needs +fe_start_ps >= 0");
      fe_start = v * 1e-12;
      if (!$value$plusargs("fe_stop_ps=%f", v) || !(v * 1e-12 > fe_start))
        $fatal(1, "model_top: mode frontend needs +fe_stop_ps after +fe_start_ps");
      fe_stop = v * 1e-12;
      if ($value$plusargs("fe_dt_ps=%f", v)) begin
        if (!(v > 0.0)) $fatal(1, "model_top: +fe_dt_ps=%g: a step above 0", v);
        fe_dt = v * 1e-12;
      end
      if ($value$plusargs("fe_delay_ps=%f", v)) fe_delay = v * 1e-12;
      void'($value$plusargs("fe_out=%s", fe_out));
      if ($value$plusargs("tx_bits=%s", tx_bits_file)) read_tx_bits(tx_bits_file);
      if (rj_ui != 0.0 || sj_uipp_opt != 0.0 || ppm != 0.0 || payload_random || drift_share_opt >= 0.0 ||
          step_ps != 0.0 || pdrift_ps_us != 0.0)
        $fatal(1, "model_top: mode frontend takes no jitter, frequency offset, payload, drift or phase step");
    end else if ($test$plusargs("fe_") || $test$plusargs("tx_bits=")) begin
      $fatal(1, "model_top: the +fe_ options and +tx_bits are for mode frontend");
    end
    read_params(params_file);
    if (fe_mode && fe_dt == 0.0) fe_dt = pulse_dt;
    if (fe_mode && !$test$plusargs("fe_delay_ps=")) fe_delay = clock_delay;
    // the drift ramp comes from the set's ends (drift_cs and its _start and _end items): a set without them
    // runs every mode but drift (and codes at a +drift_share); codes at a share needs ends at its Cs
    if (!has_drift_ends && mode_s == "drift")
      $fatal(1, "model_top: mode drift needs the drift ramp's ends; the parameter set %s has none (no drift_cs)",
             params_file);
    if (!has_drift_ends && drift_share_opt >= 0.0)
      $fatal(1, "model_top: +drift_share needs the drift ramp's ends; the parameter set %s has none (no drift_cs)",
             params_file);
    if (mode_s == "codes" && drift_share_opt >= 0.0 && !drift_has[o_cs])
      $fatal(1, "model_top: +drift_share at Cs %0d, which has no drift ramp ends in the parameter set %s (its drift_cs: %s)",
             o_cs, params_file, drift_cs_text());
    if (!has_decision_noise && mode_s == "jtol")
      $fatal(1, "model_top: mode jtol needs the decision noise's items latch_noise and clock_jitter; the parameter set %s has neither",
             params_file);
    if (!has_drift_ends)
      $display("note: the parameter set has no drift ramp ends (no drift_cs): mode drift and +drift_share are refused");
    if ($value$plusargs("drift_dir=%s", drift_dir_s) && mode_s != "drift")
      $fatal(1, "model_top: +drift_dir is for mode drift");
    if (drift_dir_s != "up" && drift_dir_s != "down") $fatal(1, "model_top: +drift_dir=%s: up or down", drift_dir_s);
    if (mode_s == "drift") drift_begin();
    half_ps = 2.0 * ui * 1e12;          // cki: 4 ui a period
    tx_ui = ui / (1.0 + ppm * 1e-6);    // the transmitter's bit period: positive ppm = faster
    if (mode_s == "codes" && payload_random) payload_on = 1'b1;   // no training: the payload from the start
    rj_rms = (mode_s == "bathtub") ? 0.0 : rj_ui * ui;   // bathtub: none drawn, reckoned statistically
    noise_en = (mode_s == "bathtub") ? 1'b0 : noise_on;   // bathtub: decisions noise-free, noise reckoned
    if (mode_s == "jtol" && rj_ui < 0.01)
      $display("note: jtol with rj_ui = %g, under the 0.01 UI rms the specification asks it to assume", rj_ui);
    sj_amp = sj_uipp_opt * ui / 2.0;
    sj_freq = sj_mhz_opt * 1e6;
    if ($value$plusargs("trace=%s", trace_file)) begin
      trace_fd = $fopen(trace_file, "w");
      if (trace_fd == 0) $fatal(1, "model_top: can't write the trace '%s'", trace_file);
      $fdisplay(trace_fd, "# model trace: link_us cs alpha pii piq pia dlev dlev_neg state done failed fail_step");
    end
    $display("note: model of the Stabaud lane, parameters %s (ui %g s, len_cm %g, vdd %g V), mode %s, seed %0d, PRBS%0d",
             params_file, ui, len_cm, vdd, mode_s, seed, prbs_order);
    if (payload_random && mode_s == "codes")
      $display("note: traffic: a random payload (seed %0d) from the start", payload_seed);
    else if (payload_random)
      $display("note: traffic: the PRBS%0d until the first done, then a random payload (seed %0d)", prbs_order,
               payload_seed);
    if (ppm != 0.0)
      $display("note: the transmitter's bit period is %0.6f ps against the receive clocks' %0.6f ps (%g ppm, %s)",
               1e12 * tx_ui, 1e12 * ui, ppm, (ppm > 0.0) ? "faster" : "slower");
    if (fe_mode) begin
      do_frontend();
      $finish;
    end
    warm_up_and_release();
    // the checker's pattern (CTRL bit 2, PRBS7 at reset) set to the transmitter's, mode 0 kept
    if (sel31 && mode_s != "script") reg_write(A_CTRL, ctrl_word(0, -1));
    if (mode_s != "codes" && mode_s != "bathtub") read_timeouts();
    watch_done = (mode_s == "train" || mode_s == "drift");
    watch_phase = (sj_amp == 0.0 && step_ps == 0.0 && pdrift_ps_us == 0.0);
    sum_ber = (mode_s == "codes");
    sum_est = (mode_s == "jtol");
    case (mode_s)
      "train": do_train();
      "codes": do_codes();
      "drift": do_drift();
      "jtol": do_jtol();
      "script": do_script();
      "bathtub": do_bathtub();
      default: ;
    endcase
    print_lol();
    if (dlev_full_words > 0) $display("note: dlev sat at full scale (127) for %0d words", dlev_full_words);
    $display("ppm = %g", ppm);
    $display("payload_random = %0d", payload_random);
    if (payload_random) $display("payload_seed = %0d", payload_seed);
    $display("model_slips = %0d", meas_slips);
    $display("link_us = %0.3f", link_us());
    $display("bits_simulated = %0d", 8 * m);
    $display("assert_failures = %0d", assert_failures);
    if (trace_fd != 0) begin
      trace_line();                     // the state at the end of the run
      $fclose(trace_fd);
    end
    $finish;
  end
endmodule
