// tb_adapt: self-checking bench of the adaptation engine with the real dLev loop, closed around a word-level
// stand-in of the adaptive sampler: the slicer input is piecewise linear between the cursor samples
// x(m) = sum_i c_i b(m - i) (c_-1 = 5, c_0 = 60, c_1 = 20 codes of 2 mV, and a residual tail c_2..c_5 =
// r * (1, 1/2, -1/3, 1/4) with r = kr * (Cs - CS_OPT), kr = 2 codes but 1.2 in flow 2a), plus Gaussian noise
// of 2 codes r.m.s.; the adaptive sample of bit n lies at n + (phi0 + off) / 16 UI (16 interpolator codes a UI)
// and its decision reaches the logic 3 words later. Data and noise come from the bench's own seeded generator
// (the same numbers in Icarus and Verilator). The engine runs its product parameters.
// Known answers: the line thickness falls with |Cs - CS_OPT|; the 011/110 crossing at CS_OPT lies where
// 45 + 35 f = 75 - 115 f, f = 0.2 UI, i.e. off = 3.2 - phi0 codes; alpha = round(Vamp / 2) with Vamp the
// dLev(011)max measured at the Cs kept. The Cs probed, in order: the range's bisection between lo = -1 and
// hi = cs_init + 1 (ceil of the middle) until hi = lo + 1, then the thickness's neighbours of the best (below
// first) until both are known. Flows 1, 5 and 6 add C_HI codes to the main cursor above Cs SAT_ABOVE, so that
// the 011 level lies above the headroom of 100 codes (flow 1) or beyond the adaptive DAC's +-127 codes (flows 5
// and 6) there: those Cs are out of range (no minimum measured, never kept, alpha unchanged, marked in sat_mask
// with every Cs above them), and a flow where every Cs is out of range ends with range_fail and the start codes.
// The data are the generator's random words, no test pattern: background tracking is decision-directed. On data
// with no 011 or 110 (1010...) no measurement counts, and neither alpha nor the offset steps. In background a
// maximum at the DAC's end counts: alpha steps up toward 64.
`timescale 1ns/1ps
module tb_adapt;
  logic clk = 1'b0, rst_n = 1'b0;
  logic init = 0, start = 0, track = 0, hold = 0;
  bit   no_pat = 0;          // data 1010...: no 011 and no 110 pattern
  logic [3:0] cs_init = 4'd15;
  logic [6:0] alpha_init = 7'd38;
  logic dl_run, dl_load;
  logic [2:0] dl_pattern;
  logic [1:0] dl_filt, dl_gear;
  logic signed [16:0] dl_load_acc, dl_acc;
  logic [3:0] cs;
  logic [6:0] alpha;
  logic signed [5:0] pia_off;
  logic done, busy, xing_edge;
  logic [3:0] state_o;
  logic signed [17:0] thick_best;
  logic signed [16:0] vamp;
  logic [15:0] track_cycles;
  logic [15:0] sat_mask;
  logic range_fail, vamp_new;
  logic [3:0] nmatch;
  logic [31:0] word = '0;
  logic [7:0] word_a = '0;
  logic signed [7:0] code;
  logic [6:0] dlev;
  logic dlev_neg;

  adapt u_adapt (.clk, .rst_n, .init, .start, .track, .hold, .cs_init, .alpha_init, .dl_nmatch(nmatch), .vamp_new,
                 .dl_run, .dl_load, .dl_pattern, .dl_filt, .dl_gear, .dl_load_acc, .dl_acc, .cs, .alpha, .pia_off,
                 .done, .busy, .xing_edge, .state_o, .thick_best, .vamp, .track_cycles, .sat_mask, .range_fail);
  dlev_loop u_dl (.clk, .rst_n, .word, .word_a, .run(dl_run), .pattern(dl_pattern), .filt(dl_filt), .gear(dl_gear),
                  .load(dl_load), .load_acc(dl_load_acc), .acc(dl_acc), .code, .dlev, .dlev_neg, .nmatch);

  always #1 clk = ~clk;

  int passed = 0, nfail = 0;
  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin nfail++; $display("FAIL: %s", what); end
  endtask

  // channel stand-in
  int  cs_opt = 6;
  real kr = 2.0;             // residual tail per Cs code, codes
  real c0 = 60.0;
  real phi0 = 0.0;           // data phase of the adaptive sample at off = 0, codes
  real noise = 2.0;
  real c_hi = 0.0;           // added to the main cursor above Cs sat_above
  int  sat_above = 16;
  // the bench's own seeded generator (xorshift32, Box-Muller), so that Icarus and Verilator draw the same numbers
  int unsigned rng_s = 32'h0000_0007;
  function automatic int unsigned rng32();
    rng_s = rng_s ^ (rng_s << 13);
    rng_s = rng_s ^ (rng_s >> 17);
    rng_s = rng_s ^ (rng_s << 5);
    return rng_s;
  endfunction
  function automatic real rng_gauss();   // standard normal
    real u1, u2;
    u1 = (real'(rng32() >> 8) + 1.0) / 16777216.0;   // (0, 1]
    u2 = real'(rng32() >> 8) / 16777216.0;
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction
  logic [31:0] prev_word = '0;
  logic signed [7:0] code_d [3];   // the threshold reaches the samples 3 words later

  function automatic real xb(input logic [63:0] w, input int m);   // x at integer bit m of the 64-bit window
    real r, v;
    int csi;
    csi = {28'd0, cs};
    r = kr * (csi - cs_opt);
    v = 0.0;
    v += 5.0  * (w[m+1] ? 1.0 : -1.0);
    v += (c0 + ((csi > sat_above) ? c_hi : 0.0)) * (w[m] ? 1.0 : -1.0);
    v += 20.0 * (w[m-1] ? 1.0 : -1.0);
    v += r         * (w[m-2] ? 1.0 : -1.0);
    v += r / 2.0   * (w[m-3] ? 1.0 : -1.0);
    v -= r / 3.0   * (w[m-4] ? 1.0 : -1.0);
    v += r / 4.0   * (w[m-5] ? 1.0 : -1.0);
    return v;
  endfunction

  always @(posedge clk) begin
    logic [63:0] w;
    logic [31:0] nw;
    real tau, x;
    nw = no_pat ? 32'h5555_5555 : rng32();
    w = {nw, prev_word};
    for (int j = 0; j < 8; j++) begin
      int n;
      n = 32 + 4 * j;   // bits n-6 .. n+2 of the 64-bit window are all defined
      tau = (phi0 + real'(pia_off)) / 16.0;
      if (tau >= 0.0) x = (1.0 - tau) * xb(w, n) + tau * xb(w, n + 1);
      else            x = (1.0 + tau) * xb(w, n) - tau * xb(w, n - 1);
      x += noise * rng_gauss();
      word_a[j] <= (x > real'(code_d[2]));
    end
    word <= nw;
    prev_word <= nw;
    code_d[0] <= code; code_d[1] <= code_d[0]; code_d[2] <= code_d[1];
  end

  // evaluations of the flow, seen at its EVAL state
  int n_eval;
  int ev_cs [16];
  int ev_thick [16];
  int ev_vamp [16];
  int ev_alpha_after [16];
  int ev_off [16];
  int ev_alpha [16];
  bit ev_min [16];           // a minimum was measured for this evaluation
  bit min_seen = 0;
  always @(negedge clk) if (rst_n && state_o == 4'd4 && u_adapt.mk == 2'd3) min_seen = 1;
  always @(negedge clk) if (rst_n && state_o == 4'd6 && !hold) begin
    ev_min[n_eval] = min_seen;
    min_seen = 0;
    ev_cs[n_eval] = cs;
    ev_alpha[n_eval] = alpha;
    ev_thick[n_eval] = u_adapt.thick_now;
    ev_vamp[n_eval] = vamp;
    ev_off[n_eval] = pia_off;
    n_eval++;
  end

  function automatic int half(input int v);   // round(v / 512), limited to 0..127
    int r;
    r = (v + 256) >>> 9;
    return r < 0 ? 0 : (r > 127 ? 127 : r);
  endfunction

  task automatic pulse_init();
    @(negedge clk); init = 1; @(negedge clk); init = 0;
  endtask
  task automatic pulse_start();
    @(negedge clk); start = 1; @(negedge clk); start = 0;
  endtask
  task automatic wait_done(input int limit, output int words);
    words = 0;
    while (!(done && state_o == 0) && words < limit) begin @(posedge clk); #0.1; words++; end
    for (int i = 0; i < n_eval; i++)
      $display("  Cs %2d: thickness %6.2f codes, Vamp %6.2f codes, offset %0d%s", ev_cs[i], ev_thick[i] / 256.0,
               ev_vamp[i] / 256.0, ev_off[i], ev_min[i] ? "" : " (no minimum: out of range)");
    $display("  end: Cs %0d alpha %0d offset %0d after %0d words", cs, alpha, pia_off, words);
  endtask

  int words, k_opt;
  localparam int FLOW1_WORDS = 60000;
  initial begin
    #3 rst_n = 1'b1;
    @(negedge clk);
    check(cs == 15 && alpha == 38 && pia_off == 0 && !done, "reset codes: Cs 15, alpha 38 (0.3 of 127), off 0");
    // ---- 1: optimum inside the range; the main cursor 40 codes taller above Cs 9 (Vamp about 110 codes there:
    // above the headroom, inside the DAC)
    cs_opt = 6; c_hi = 40.0; sat_above = 9; n_eval = 0;
    pulse_init(); pulse_start();
    wait_done(700000, words);
    check(done && !range_fail, $sformatf("flow 1 ends (%0d words)", words));
    check(cs == 6, $sformatf("flow 1: Cs %0d, expected 6 (minimum thickness)", cs));
    check(n_eval == 7, $sformatf("flow 1: %0d Cs evaluated, expected 7 (8 12 10 9, then 7 6 5)", n_eval));
    begin
      int exp1 [7] = '{8, 12, 10, 9, 7, 6, 5};
      for (int i = 0; i < 7 && i < n_eval; i++)
        check(ev_cs[i] == exp1[i], $sformatf("flow 1: evaluation %0d at Cs %0d, expected %0d", i, ev_cs[i], exp1[i]));
    end
    check(!ev_min[1] && !ev_min[2] && ev_min[0] && ev_min[3] && ev_min[4] && ev_min[5] && ev_min[6],
          "flow 1: no minimum measured at the Cs out of range (12, 10), one at every other");
    check(ev_vamp[2] > 100 * 256 && ev_vamp[2] < 126 * 256,
          $sformatf("flow 1: Cs 10 out of range by the headroom alone (Vamp %0.2f codes, inside the DAC)", ev_vamp[2] / 256.0));
    check(sat_mask == 16'hFC00, $sformatf("flow 1: sat_mask %h, expected Cs 10..15 (fc00)", sat_mask));
    check(ev_alpha[2] == ev_alpha[1] && ev_alpha[3] == ev_alpha[1],
          "flow 1: alpha not taken from a Cs out of range");
    k_opt = 5;   // the evaluation at Cs 6
    check(alpha == half(ev_vamp[k_opt]), $sformatf("alpha %0d = Vamp/2 at Cs 6 (Vamp %0d/256 codes)", alpha, ev_vamp[k_opt]));
    check(alpha >= 26 && alpha <= 33, $sformatf("alpha %0d near (52 + 2.5 sigma)/2 = 29 codes", alpha));
    check(pia_off >= 2 && pia_off <= 4, $sformatf("crossing offset %0d, expected 3.2 codes", pia_off));
    check(thick_best == ev_thick[k_opt], "thick_best is the thickness at the kept Cs");
    check(ev_thick[4] > ev_thick[5] && ev_thick[6] > ev_thick[5] && ev_thick[0] > ev_thick[4],
          "flow 1: thickness 8 > 7 > 6 < 5");
    check(thick_best > 256 * 8 && thick_best < 256 * 16, $sformatf("thickness at the optimum %0d/256 codes (2 codes of noise: about 12)", thick_best));
    check(!xing_edge, "flow 1: crossing found inside the range");
    check(words < FLOW1_WORDS, $sformatf("flow 1 within %0d words (%0d)", FLOW1_WORDS, words));
    c_hi = 0.0; sat_above = 16;

    // ---- 2: thickness falls all the way: ends at Cs 0 (start at cs_init = 6 by the INIT input); a later data
    // phase moves the crossing
    cs_opt = -2; kr = 2.0; phi0 = -3.0; n_eval = 0; cs_init = 4'd6;
    pulse_init(); pulse_start();
    wait_done(900000, words);
    check(done && cs == 0 && n_eval == 6, $sformatf("flow 2: Cs 3 5 6, then 2 1 0 (cs %0d, %0d evaluations)", cs, n_eval));
    check(ev_cs[0] == 3 && ev_cs[1] == 5 && ev_cs[2] == 6 && ev_cs[3] == 2 && ev_cs[5] == 0,
          "flow 2: the bisection from cs_init 6, then the descent");
    check(alpha == half(ev_vamp[5]), "flow 2: alpha from the Vamp at Cs 0");
    check(pia_off >= 5 && pia_off <= 7, $sformatf("flow 2: crossing offset %0d, expected about 6 (3.2 + 3)", pia_off));
    cs_init = 4'd15;
    // ---- 2a: a residual that falls only about 3 codes of thickness a Cs step (kr = 1.2), near the thickness
    // change of a one-code move of the measuring phase: the flow must still go down to Cs 0 (it stopped at Cs 15
    // before the search kept the last offset while the crossing lies within a code of it)
    cs_opt = 0; kr = 1.2; phi0 = -3.0; n_eval = 0;
    pulse_init(); pulse_start();
    wait_done(900000, words);
    check(done && cs == 0 && n_eval == 12, $sformatf("flow 2a: kr 1.2 ends at Cs 0 (cs %0d, %0d evaluations: 8 12 14 15, 7 .. 0)", cs, n_eval));

    // ---- 3: the highest Cs is the best: the bisection's last probe, 15, is kept; crossing outside the range
    cs_opt = 17; kr = 2.0; phi0 = -20.0; n_eval = 0;
    pulse_init(); pulse_start();
    wait_done(700000, words);
    check(done && cs == 15 && n_eval == 4, $sformatf("flow 3: ends at Cs 15 after 8 12 14 15 (cs %0d, %0d evaluations)", cs, n_eval));
    check(xing_edge && pia_off == 12, $sformatf("flow 3: crossing beyond +12 codes ends at the edge (off %0d)", pia_off));
    check(alpha == half(ev_vamp[3]), "flow 3: alpha of Cs 15");

    // ---- 4: background tracking: the main cursor grows by 8 codes, alpha follows by single steps
    cs_opt = 6; phi0 = 0.0; n_eval = 0;
    pulse_init(); pulse_start();
    wait_done(700000, words);
    begin
      int a0, amax, steps_bad, aprev;
      a0 = alpha; c0 = 68.0; track = 1; aprev = alpha; steps_bad = 0;
      repeat (120000) begin
        @(posedge clk); #0.1;
        if (alpha > aprev + 1 || alpha + 1 < aprev) steps_bad++;
        aprev = alpha;
      end
      check(steps_bad == 0, "background: alpha moves one code at a time");
      $display("  background: alpha %0d -> %0d, Vamp %0.2f codes, offset %0d, %0d cycles", a0, alpha, vamp / 256.0,
               pia_off, track_cycles);
      // main cursor 68: the crossing moves to f = 30 / (2 * 68 + 30) = 0.18 UI (off 3), where the mean 011 level
      // is 0.81 * 53 + 0.19 * 88 = 59.6 codes; the maximum about 2 codes above: alpha about 31 (from 29)
      check(alpha >= a0 + 1 && alpha >= 30 && alpha <= 32 && (alpha == half(vamp) || alpha == half(vamp) + 1 ||
            alpha + 1 == half(vamp)), $sformatf("background: alpha %0d -> %0d follows a main cursor 60 -> 68 to Vamp/2", a0, alpha));
      check(cs == 6, "background: Cs held");
      check(track_cycles > 10, $sformatf("background cycles %0d", track_cycles));
      // the gate is the data itself: on 1010... (no 011, no 110) no measurement counts, no step is taken
      begin
        int o0, nv;
        no_pat = 1; c0 = 50.0; a0 = alpha; o0 = pia_off; nv = 0;
        repeat (50000) begin @(posedge clk); nv += vamp_new; end
        check(alpha == a0 && pia_off == o0 && nv == 0,
              $sformatf("background on 1010...: no alpha or offset step (alpha %0d -> %0d, off %0d -> %0d, %0d maxima counted)",
                        a0, alpha, o0, pia_off, nv));
        no_pat = 0;
        repeat (50000) begin @(posedge clk); nv += vamp_new; end
        check(alpha < a0 && nv > 0, $sformatf("background: alpha follows again on random data (%0d -> %0d)", a0, alpha));
      end
      // hold freezes everything
      hold = 1; a0 = alpha; c0 = 70.0;
      begin
        int s0, o0;
        s0 = state_o; o0 = pia_off;
        repeat (20000) @(posedge clk);
        check(alpha == a0 && state_o == s0 && pia_off == o0 && !dl_run && !dl_load, "hold freezes codes and the engine");
      end
      hold = 0;
      // a level beyond the DAC in background (main cursor 160 codes): every maximum reaches the DAC's end and
      // counts: alpha, more than ALPHA_JUMP (4) codes under Vamp / 2 of the DAC's end (the window's average of a
      // loop that dithers under its end: 126.5 to 127 codes, alpha 63 or 64), moves to 2 codes short of it at once,
      // then a code a cycle to it; every other step is a code, and it never stays put
      begin
        int nv, steps_bad, jumps, aprev;
        c0 = 160.0; a0 = alpha; nv = 0; steps_bad = 0; jumps = 0; aprev = alpha;
        repeat (120000) begin
          @(posedge clk); #0.1; nv += vamp_new;
          if (alpha > aprev + 1 || alpha + 1 < aprev) begin
            if (alpha == half(vamp) - 2 && half(vamp) > aprev + 4) jumps++;
            else steps_bad++;
          end
          aprev = alpha;
        end
        check(nv > 20 && alpha >= 63 && alpha == half(vamp) && steps_bad == 0 && jumps == 1 && vamp >= 126 * 256,
              $sformatf("background beyond the DAC: alpha %0d -> %0d (Vamp / 2 of the DAC's end, 63 or 64), %0d maxima at %0.2f codes, %0d jumps, %0d other steps over a code",
                        a0, alpha, nv, vamp / 256.0, jumps, steps_bad));
      end
      track = 0;
    end
    // ---- 5: the 011 level beyond the DAC's range above Cs 11 (main cursor 160 codes there): the bisection's probe
    // at 12 reaches the DAC's end (out of range, with 13 .. 15), the flow goes on and ends at the thickness minimum
    // of the Cs in range, 6
    cs_opt = 6; kr = 2.0; phi0 = 0.0; c0 = 60.0; c_hi = 100.0; sat_above = 11; n_eval = 0; cs_init = 4'd15;
    pulse_init(); pulse_start();
    wait_done(900000, words);
    check(done && !range_fail && cs == 6 && n_eval == 7,
          $sformatf("flow 5: Cs 12 .. 15 out of range, ends at Cs 6 (cs %0d, %0d evaluations, range_fail %0d)",
                    cs, n_eval, range_fail));
    check(ev_cs[0] == 8 && ev_cs[1] == 12 && ev_cs[2] == 10 && ev_cs[3] == 11 && ev_cs[4] == 7 && ev_cs[5] == 6 &&
          ev_cs[6] == 5, "flow 5: evaluations 8 12 10 11 7 6 5");
    check(sat_mask == 16'hF000, $sformatf("flow 5: sat_mask %h, expected Cs 15..12 (f000)", sat_mask));
    check(ev_vamp[1] >= 127 * 256 - 256, $sformatf("flow 5: Cs 12's maximum at the DAC's end (%0d)", ev_vamp[1]));
    check(!ev_min[1] && ev_alpha[2] == ev_alpha[1], "flow 5: no minimum and no alpha from Cs 12");
    check(ev_vamp[3] < 100 * 256, $sformatf("flow 5: Cs 11 in range (Vamp %0d)", ev_vamp[3]));
    check(alpha == half(ev_vamp[5]) && ev_cs[5] == 6, $sformatf("flow 5: alpha %0d = Vamp/2 at Cs 6", alpha));
    // ---- 6: every Cs beyond the DAC (from Cs 3): the bisection probes 2, 1, 0; the flow ends with range_fail and
    // the start codes
    sat_above = -1; n_eval = 0; cs_init = 4'd3;
    pulse_init(); pulse_start();
    wait_done(900000, words);
    check(done && range_fail && n_eval == 3 && cs == 3 && alpha == 38 && pia_off == 0 && sat_mask == 16'h000F,
          $sformatf("flow 6: all out of range: range_fail %0d, cs %0d alpha %0d off %0d, %0d evaluations, sat_mask %h",
                    range_fail, cs, alpha, pia_off, n_eval, sat_mask));
    check(ev_cs[0] == 2 && ev_cs[1] == 1 && ev_cs[2] == 0, "flow 6: probes 2, 1, 0");
    pulse_init(); #0.1;
    check(!range_fail && sat_mask == 0, "init clears range_fail and sat_mask");
    c_hi = 0.0; sat_above = 16; cs_init = 4'd15;
    // reset in mid-flow
    pulse_init(); pulse_start();
    repeat (5000) @(posedge clk);
    rst_n = 0; #2;
    check(cs == 15 && alpha == 38 && pia_off == 0 && !done && state_o == 0, "reset in mid-flow: reset codes, idle");
    rst_n = 1;
    $display("%0d passed, %0d failed", passed, nfail);
    $finish;
  end
endmodule
