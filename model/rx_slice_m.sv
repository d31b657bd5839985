// rx_slice_m: the receiver slice as circuits/rx_slice.spice wires it, cycle-based: at each ck2 cycle it
// takes the two latch cycles 2m and 2m + 1 and gives the bus of eight consecutive bits.
//
//   front end   channel_m -> rx_term_m -> ctle_m: the slicer input x at each latch's sampling instant
//   DACs        rdac7_m xdaca (+alpha; the -alpha latches take it negated), rdac7_m xdacd (dlev, dlev_neg)
//   clocks      pi_slice_m xpii (pii), xpiq (piq), xpia (pia) -> clkbuf_m: ck0 = I out_p, ck180 = I out_n,
//               ck90 = Q out_p, ck270 = Q out_n, cka = adaptive out_p
//   latches     phase k: h (+alpha) and l (-alpha) clocked by ck0, ck90, ck180, ck270; the adaptive latch by
//               cka; each samples at its clock's rising crossing + latch_tsample, its threshold at its input
//               T(refp - refn) - T(0) (dt_latch_m); the nine latches' input load, modulated by their clocks, is
//               the front end's factor (ctle_m, from the crossings of the five clocks)
//   selectors   dfe_sel_m phase k: d = sel ? h : l, e = sel ? l : h, r = d retimed; sel = r of the bit before
//   divider     div2_m from the bench clock cycle; ck2_p = the slave pair inverted
//   drift       drifting, drift_f: every block's items at the drift ramp's share drift_f (model_pkg)
//   demux       demux2_m: phase k gives d[k] (latch cycle 2m) and d[k+4] (2m + 1), likewise e; the adaptive
//               sampler a[0] (with d[0]) and a[1] (with d[4])
//
// Sampling instants (absolute, s; t_cki = clock_delay + cki_cross + extra + j 4 ui for latch cycle j):
//   bit k of the bus (phase k mod 4, latch cycle 2m + k/4) at t_cki + pi_delay(phase's code) + latch_tsample;
//   instants 8 and 9 are the adaptive sampler's with d[0] and d[4].
// Latch noise: where model_pkg's latch_noise_on is set (mode jtol), each of the nine latches takes its own seeded
// Gaussian draw of latch_noise rms (its input-referred noise) for each decision, drawn at the falling edge of ck2.
// The model's own probes (t_s, x, x_clean, dxdt, x_scan, fmod, m_sel, m_sel_clean, m_ad, alpha_v, d_now, u_i) are
// for model_top's measurements only.
module rx_slice_m (
  input  logic            cki,        // bench clock, one rising edge a latch cycle
  input  real             t_cki [2],  // s, its rising mid-supply crossings for latch cycles 2m and 2m + 1
  input  logic [3:0]      cs,
  input  logic [6:0]      alpha,
  input  logic [6:0]      dlev,
  input  logic            dlev_neg,
  input  logic [5:0]      pii,
  input  logic [5:0]      piq,
  input  logic [5:0]      pia,
  output logic [7:0]      d,
  output logic [7:0]      e,
  output logic [1:0]      a,
  output logic            ck2_p,
  output logic            ck2_n,
  // model controls
  input  logic            drifting,
  input  real             drift_f,
  input  logic            noise_en,
  input  longint unsigned seed,
  input  real             len_cm_want,
  input  logic            scan_en,
  input  real             scan_off,
  // model probes
  output real             t_s [10],
  output real             x [10],
  output real             x_clean [10],
  output real             dxdt [10],   // V/s, the noise-free slicer input's slope at each instant
  output real             x_scan [8],
  output real             fmod [10],   // the clock load's factor at each instant (ctle_m)
  output real             m_sel [8],   // selected latch's margin of each bit: x - threshold - offset
  output real             m_sel_clean [8], // the same from the noise-free x
  output real             m_ad [2],
  output real             alpha_v,     // V, the +-alpha DAC's output (refp - refn of the h latches)
  output logic [7:0]      d_now,       // the selectors' d of this cycle (before the demux)
  output int              u_i          // the data I interpolator's unwrapped code
);
  import model_pkg::*;

  // ---- clocks: divider, interpolators, buffers
  logic s2p, s2n, m2p, m2n;
  div2_m xdiv (.ck_p(cki), .q_p(s2p), .q_n(s2n), .qq_p(m2p), .qq_n(m2n));
  assign ck2_p = s2n;
  assign ck2_n = s2p;

  int  u_q, u_a;
  real pi_ip [2], pi_in [2], pi_qp [2], pi_qn [2], pi_ap [2], pi_an [2];
  real ck0 [2], ck180 [2], ck90 [2], ck270 [2], cka [2];
  pi_slice_m #(.FOLLOW(0)) xpii (.ck2(ck2_p), .code(pii), .u_ref(0), .t_cki(t_cki), .drifting(drifting),
                                 .drift_f(drift_f), .u(u_i), .t_p(pi_ip), .t_n(pi_in));
  pi_slice_m #(.FOLLOW(1)) xpiq (.ck2(ck2_p), .code(piq), .u_ref(u_i), .t_cki(t_cki), .drifting(drifting),
                                 .drift_f(drift_f), .u(u_q), .t_p(pi_qp), .t_n(pi_qn));
  pi_slice_m #(.FOLLOW(1)) xpia (.ck2(ck2_p), .code(pia), .u_ref(u_i), .t_cki(t_cki), .drifting(drifting),
                                 .drift_f(drift_f), .u(u_a), .t_p(pi_ap), .t_n(pi_an));
  clkbuf_m xcb0   (.t_in(pi_ip), .t_out(ck0));
  clkbuf_m xcb180 (.t_in(pi_in), .t_out(ck180));
  clkbuf_m xcb90  (.t_in(pi_qp), .t_out(ck90));
  clkbuf_m xcb270 (.t_in(pi_qn), .t_out(ck270));
  clkbuf_m xcba   (.t_in(pi_ap), .t_out(cka));

  // ---- DACs
  real dlev_v;
  rdac7_m #(.DLEV(0)) xdaca (.c(alpha), .neg(1'b0), .drifting(drifting), .drift_f(drift_f), .v(alpha_v));
  rdac7_m #(.DLEV(1)) xdacd (.c(dlev), .neg(dlev_neg), .drifting(drifting), .drift_f(drift_f), .v(dlev_v));
  real alpha_neg_v;
  assign alpha_neg_v = -alpha_v;

  // ---- latches: phase k's clock, its two decisions a cycle
  real clk_of [4][2];
  always_comb
    for (int s = 0; s < 2; s++) begin
      clk_of[0][s] = ck0[s];
      clk_of[1][s] = ck90[s];
      clk_of[2][s] = ck180[s];
      clk_of[3][s] = ck270[s];
    end

  real ts_h [4][2], ts_l [4][2], ts_a [2];
  real xin [4][2], xin_a [2], xcl [4][2], xcl_a [2];
  real mh [4][2], ml [4][2], mhc [4][2], mlc [4][2], m_adc [2];
  logic [1:0] qh [4], ql [4];
  logic [1:0] qa;
  // each latch's own noise draws (h0 l0 h1 l1 h2 l2 h3 l3 adaptive), one a decision
  real lnz [9][2];
  longint unsigned rng_l;
  bit  l_seeded = 0;
  always @(negedge ck2_p) begin
    if (!l_seeded) begin rng_l = rng_seed(seed, 4000); l_seeded = 1; end
    for (int l = 0; l < 9; l++)
      for (int s = 0; s < 2; s++) lnz[l][s] = latch_noise_on ? latch_noise * gauss(rng_l) : 0.0;
  end
  for (genvar k = 0; k < 4; k++) begin : g_phase
    dt_latch_m #(.IDX(2 * k)) xlh (.ck2(ck2_p), .t_clk(clk_of[k]), .drifting(drifting), .drift_f(drift_f),
                                   .x(xin[k]), .x_clean(xcl[k]), .vref(alpha_v), .nz(lnz[2 * k]), .t_s(ts_h[k]),
                                   .q(qh[k]), .margin(mh[k]), .margin_clean(mhc[k]));
    dt_latch_m #(.IDX(2 * k + 1)) xll (.ck2(ck2_p), .t_clk(clk_of[k]), .drifting(drifting), .drift_f(drift_f),
                                       .x(xin[k]), .x_clean(xcl[k]), .vref(alpha_neg_v), .nz(lnz[2 * k + 1]),
                                       .t_s(ts_l[k]), .q(ql[k]), .margin(ml[k]), .margin_clean(mlc[k]));
  end
  dt_latch_m #(.IDX(8)) xlad (.ck2(ck2_p), .t_clk(cka), .drifting(drifting), .drift_f(drift_f), .x(xin_a),
                              .x_clean(xcl_a), .vref(dlev_v), .nz(lnz[8]), .t_s(ts_a), .q(qa), .margin(m_ad),
                              .margin_clean(m_adc));

  // ---- front end at the ten instants: bus bit k = phase k mod 4, slot k / 4; 8, 9 the adaptive sampler
  real t_pad [10], t_term [10];
  real vcm_pad;
  always_comb begin
    for (int k = 0; k < 8; k++) t_pad[k] = ts_h[k % 4][k / 4];
    t_pad[8] = ts_a[0];
    t_pad[9] = ts_a[1];
  end
  assign t_s = t_pad;
  channel_m xch (.ck2(ck2_p), .len_cm_want(len_cm_want));
  rx_term_m #(.N(10)) xterm (.t_in(t_pad), .t_out(t_term), .vcm_pad(vcm_pad));
  // the latch clocks' rising crossings that the load modulation takes: phase k's [2k + s], cka's [8 + s]
  real t_ck [10];
  always_comb
    for (int s = 0; s < 2; s++) begin
      for (int k = 0; k < 4; k++) t_ck[2 * k + s] = clk_of[k][s];
      t_ck[8 + s] = cka[s];
    end
  ctle_m #(.N(10), .NS(8)) xctle (.ck2(ck2_p), .cs(cs), .drifting(drifting), .drift_f(drift_f), .t(t_term),
                                  .t_ck(t_ck), .noise_en(noise_en),
                                  .seed(seed), .scan_en(scan_en), .scan_off(scan_off), .x(x),
                                  .x_clean(x_clean), .dxdt(dxdt), .x_scan(x_scan), .fmod(fmod));
  always_comb begin
    for (int k = 0; k < 8; k++) begin
      xin[k % 4][k / 4] = x[k];
      xcl[k % 4][k / 4] = x_clean[k];
    end
    xin_a[0] = x[8];
    xin_a[1] = x[9];
    xcl_a[0] = x_clean[8];
    xcl_a[1] = x_clean[9];
  end

  // ---- speculative selectors: bit k's sel is r (d retimed) of bit k - 1; bit 0's is bit 7 of the cycle before
  logic [7:0] hq, lq, dq, eq, rq /* verilator split_var */, sel;
  logic r7_prev = 1'b0;
  always_comb
    for (int k = 0; k < 8; k++) begin
      hq[k] = qh[k % 4][k / 4];
      lq[k] = ql[k % 4][k / 4];
    end
  assign sel[0] = r7_prev;
  assign sel[7:1] = rq[6:0];
  for (genvar k = 0; k < 4; k++) begin : g_sel
    dfe_sel_m xsel (.h({hq[k + 4], hq[k]}), .l({lq[k + 4], lq[k]}), .sel({sel[k + 4], sel[k]}),
                    .d({dq[k + 4], dq[k]}), .e({eq[k + 4], eq[k]}), .r({rq[k + 4], rq[k]}));
  end
  always @(posedge ck2_p) r7_prev <= rq[7];
  assign d_now = dq;
  always_comb
    for (int k = 0; k < 8; k++) begin
      m_sel[k] = sel[k] ? mh[k % 4][k / 4] : ml[k % 4][k / 4];
      m_sel_clean[k] = sel[k] ? mhc[k % 4][k / 4] : mlc[k % 4][k / 4];
    end

  // ---- demux: phase k's d and e cells, the adaptive cell
  for (genvar k = 0; k < 4; k++) begin : g_dmx
    demux2_m xdm (.ck_p(ck2_p), .din({dq[k + 4], dq[k]}), .q0(d[k]), .q1(d[k + 4]));
    demux2_m xem (.ck_p(ck2_p), .din({eq[k + 4], eq[k]}), .q0(e[k]), .q1(e[k + 4]));
  end
  demux2_m xdma (.ck_p(ck2_p), .din(qa), .q0(a[0]), .q1(a[1]));
endmodule
