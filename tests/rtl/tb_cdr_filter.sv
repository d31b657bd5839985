// Self-checking testbench of cdr_filter: reset values, step responses of both signs against closed forms, a
// constant-vote ramp limited to one code a word with the wrap 63 -> 0 and 0 -> 63, integral saturation, hold,
// load (and load over hold), piq = pii + 16, random inputs against a reference model with the one-code step
// checked every word, and closed loops at the suggested gains (kp_shift 6, ki_shift 13) with a bang-bang
// detector model: frequency offsets of +300 and -450 ppm followed by the integral, and 0.3 UIpp sinusoidal
// jitter at 2 MHz tracked. Ends with "N passed, M failed"; $fatal (non-zero exit) on any failure.
`timescale 1ps/1ps
`default_nettype none

module tb_cdr_filter;
  localparam int TW = 2000;                 // ps, 500 MHz word clock
  localparam real CODE_PS = 250.0 / 64.0;   // ps a code
  localparam real UI_PS = 62.5;

  logic              clk = 1'b0;
  logic              rst_n = 1'b1;
  logic signed [5:0] vote = '0;
  logic [3:0]        kp_shift = 4'd6, ki_shift = 4'd13;
  logic              hold = 1'b0, load = 1'b0;
  logic [5:0]        load_code = '0;
  wire  [5:0]        pii, piq;
  wire  signed [16:0] integ;
  wire  [20:0]       phase;

  cdr_filter dut (.clk(clk), .rst_n(rst_n), .vote(vote), .kp_shift(kp_shift), .ki_shift(ki_shift), .hold(hold),
                  .load(load), .load_code(load_code), .pii(pii), .piq(piq), .integ(integ), .phase(phase));

  function automatic bit known(input logic [255:0] v);
    return (^v) !== 1'bx;
  endfunction

  int n_pass = 0, n_fail = 0;
  task automatic check(input bit ok, input string what);
    if (ok) n_pass++;
    else begin
      n_fail++;
      if (n_fail < 30) $display("FAIL: %s", what);
    end
  endtask

  // every word: piq = pii + 16, and pii moves by at most one code unless the previous word loaded
  logic [5:0] pii_prev;
  logic       load_prev = 1'b1;
  int n_steps_checked = 0;
  task automatic tick();
    pii_prev  = pii;
    load_prev = load;
    #(TW/2) clk = 1'b1;
    #1;
    check(piq == pii + 6'd16, $sformatf("piq %0d with pii %0d", piq, pii));
    if (!load_prev) begin
      n_steps_checked++;
      check(pii == pii_prev || pii == pii_prev + 6'd1 || pii == pii_prev - 6'd1,
            $sformatf("pii moved from %0d to %0d", pii_prev, pii));
    end
    #(TW/2 - 1) clk = 1'b0;
  endtask

  task automatic do_load(input logic [5:0] code);
    load = 1'b1; load_code = code;
    tick();
    load = 1'b0;
  endtask

  // reference model (integers)
  longint m_ph, m_ig;
  task automatic model(input int v, input int kp, input int ki, input bit h, input bit ld, input logic [5:0] code);
    longint s;
    if (ld) begin
      m_ph = longint'(code) * 32768 + 16384;
      m_ig = 0;
    end else if (!h) begin
      m_ig = m_ig + longint'(v) * (longint'(1) << (15 - ki));
      if (m_ig > 32767) m_ig = 32767;
      if (m_ig < -32767) m_ig = -32767;
      s = longint'(v) * (longint'(1) << (15 - kp)) + m_ig;
      if (s > 32768) s = 32768;
      if (s < -32768) s = -32768;
      m_ph = (m_ph + s) % (longint'(1) << 21);
      if (m_ph < 0) m_ph += (longint'(1) << 21);
    end
  endtask

  // bang-bang closed loop: input phase theta (codes, unwrapped), detector latency LAT words, 8 patterns a word,
  // each voting sign(theta - code + noise), noise sigma 1 code. Returns figures over the last half.
  localparam int LAT = 3;
  // the seed of $dist_normal (read and written by it)
  /* verilator lint_off UNUSEDSIGNAL */
  int seed = 12345;
  /* verilator lint_on UNUSEDSIGNAL */
  task automatic closed_loop(input real ppm, input real sj_uipp, input real sj_mhz, input int nw,
                             output real ig_mean, output real err_rms, output real err_max);
    real theta, code_unw, err, acc_ig, acc_e2;
    int  vq [0:LAT-1];
    int  cnt;
    logic [5:0] p0;
    do_load(32);
    code_unw = 32.0;
    for (int i = 0; i < LAT; i++) vq[i] = 0;
    acc_ig = 0.0; acc_e2 = 0.0; err_max = 0.0; cnt = 0;
    for (int k = 0; k < nw; k++) begin
      int v;
      theta = 32.0 + 0.5 + ppm * 1e-6 * k * TW / CODE_PS
              + (sj_uipp / 2.0) * (UI_PS / CODE_PS) * $sin(2.0 * 3.141592653589793 * sj_mhz * 1e6 * k * TW * 1e-12);
      err = theta - (code_unw + 0.5);
      v = 0;
      for (int j = 0; j < 8; j++) begin
        real n;
        n = $dist_normal(seed, 0, 1000) / 1000.0;
        if (err + n > 0.0) v++; else v--;
      end
      vote = 6'(vq[0]);
      for (int i = 0; i < LAT - 1; i++) vq[i] = vq[i+1];
      vq[LAT-1] = v;
      p0 = pii;
      tick();
      code_unw += real'($signed(6'(pii - p0)));
      if (k >= nw / 2) begin
        acc_ig += real'(integ);
        acc_e2 += err * err;
        if (err > err_max) err_max = err;
        if (-err > err_max) err_max = -err;
        cnt++;
      end
    end
    vote = '0;
    ig_mean = acc_ig / cnt;
    err_rms = $sqrt(acc_e2 / cnt);
  endtask

  // jitter transfer |code / theta| at f_mhz for small sinusoidal jitter (amp_codes peak), noise sigma 1 code
  task automatic transfer(input real amp_codes, input real f_mhz, input int nw, output real gain);
    real theta, code_unw, err, sc, cc, w;
    int  vq [0:LAT-1];
    logic [5:0] p0;
    do_load(32);
    code_unw = 32.0;
    for (int i = 0; i < LAT; i++) vq[i] = 0;
    sc = 0.0; cc = 0.0;
    for (int k = 0; k < nw; k++) begin
      int v;
      w = 2.0 * 3.141592653589793 * f_mhz * 1e6 * k * TW * 1e-12;
      theta = 32.0 + 0.5 + amp_codes * $sin(w);
      err = theta - (code_unw + 0.5);
      v = 0;
      for (int j = 0; j < 8; j++) begin
        real n;
        n = $dist_normal(seed, 0, 1000) / 1000.0;
        if (err + n > 0.0) v++; else v--;
      end
      vote = 6'(vq[0]);
      for (int i = 0; i < LAT - 1; i++) vq[i] = vq[i+1];
      vq[LAT-1] = v;
      p0 = pii;
      tick();
      code_unw += real'($signed(6'(pii - p0)));
      if (k >= nw / 4) begin
        sc += (code_unw - 32.0) * $sin(w);
        cc += (code_unw - 32.0) * $cos(w);
      end
    end
    vote = '0;
    gain = 2.0 * $sqrt(sc * sc + cc * cc) / (nw - nw / 4) / amp_codes;
  endtask

  initial begin
    #1 rst_n = 1'b0;
    #10;
    check(known(256'({pii, piq, integ, phase})), "outputs unknown during reset");
    check(pii == 6'd0 && piq == 6'd16 && integ == 17'sd0 && phase == 21'd16384, "reset values");
    #10 rst_n = 1'b1;
    #(TW - 21);

    // 1. step response, positive: load 10, vote +8, kp 6 (4096 a word), ki 13 (32 a word a word)
    //    integ_N = 32 N, phase_N = 10 * 32768 + 16384 + 4096 N + 16 N (N + 1)
    kp_shift = 4'd6; ki_shift = 4'd13;
    do_load(10);
    check(pii == 6'd10 && piq == 6'd26 && integ == 0 && phase == 21'(10 * 32768 + 16384), "load 10");
    vote = 6'sd8;
    for (int n = 1; n <= 20; n++) begin
      longint ph;
      tick();
      ph = 10 * 32768 + 16384 + 4096 * longint'(n) + 16 * longint'(n) * (longint'(n) + 1);
      check(integ == 17'(32 * n) && phase == 21'(ph),
            $sformatf("step +8 word %0d: integ %0d phase %0d, expected %0d %0d", n, integ, phase, 32 * n, ph));
    end
    check(pii == 6'd13, $sformatf("step +8: pii %0d after 20 words, expected 13", pii));
    // 2. step response, negative: load 40, vote -5, kp 4 (-10240 a word), ki 12 (-40 a word a word)
    //    integ_N = -40 N, phase_N = 40 * 32768 + 16384 - 10240 N - 20 N (N + 1); N = 25: 1058104, code 32
    kp_shift = 4'd4; ki_shift = 4'd12;
    vote = '0;
    do_load(40);
    vote = -6'sd5;
    for (int n = 1; n <= 25; n++) begin
      longint ph;
      tick();
      ph = 40 * 32768 + 16384 - 10240 * longint'(n) - 20 * longint'(n) * (longint'(n) + 1);
      check(integ == -17'(40 * n) && phase == 21'(ph),
            $sformatf("step -5 word %0d: integ %0d phase %0d, expected %0d %0d", n, integ, phase, -40 * n, ph));
    end
    check(pii == 6'd32, $sformatf("step -5: pii %0d after 25 words, expected 32", pii));
    // 3. constant-vote ramp at the one-code limit, up through 63 -> 0
    kp_shift = 4'd0; ki_shift = 4'd15;
    vote = '0;
    do_load(60);
    vote = 6'sd16;
    for (int n = 1; n <= 8; n++) begin
      tick();
      check(pii == 6'((60 + n) % 64) && piq == 6'((60 + n + 16) % 64),
            $sformatf("ramp up word %0d: pii %0d piq %0d, expected %0d", n, pii, piq, (60 + n) % 64));
    end
    //    and down through 0 -> 63
    vote = '0;
    do_load(2);
    vote = -6'sd16;
    for (int n = 1; n <= 6; n++) begin
      tick();
      check(pii == 6'((66 - n) % 64), $sformatf("ramp down word %0d: pii %0d, expected %0d", n, pii, (66 - n) % 64));
    end
    //    a smaller constant vote: +3 with kp 3 (3 * 4096 = 12288 a word), integral off (ki 15: 3 a word a word)
    vote = '0;
    kp_shift = 4'd3;
    do_load(5);
    vote = 6'sd3;
    for (int n = 1; n <= 16; n++) tick();
    //    phase_16 = 5 * 32768 + 16384 + 12288 * 16 + 1.5 * 16 * 17 = 376832 + 408 -> code 11
    check(phase == 21'(5 * 32768 + 16384 + 12288 * 16 + 3 * 16 * 17 / 2) && pii == 6'd11,
          $sformatf("ramp +3: phase %0d pii %0d", phase, pii));
    // 4. integral saturation at +-(2^15 - 1)
    kp_shift = 4'd15; ki_shift = 4'd0;
    vote = '0;
    do_load(0);
    vote = 6'sd16;
    tick(); tick();
    check(integ == 17'sd32767, $sformatf("integral high limit %0d", integ));
    vote = -6'sd16;
    tick(); tick(); tick();
    check(integ == -17'sd32767, $sformatf("integral low limit %0d", integ));
    // 5. hold: codes, phase and integral frozen under votes; then motion resumes
    kp_shift = 4'd6; ki_shift = 4'd13;
    vote = '0;
    do_load(20);
    vote = 6'sd7;
    repeat (5) tick();
    begin
      logic [20:0] ph0;
      logic signed [16:0] ig0;
      logic [5:0] c0;
      ph0 = phase; ig0 = integ; c0 = pii;
      hold = 1'b1;
      vote = 6'sd16;
      repeat (10) tick();
      check(phase == ph0 && integ == ig0 && pii == c0, "hold did not freeze phase, integral and code");
      vote = -6'sd16;
      repeat (10) tick();
      check(phase == ph0 && integ == ig0 && pii == c0, "hold did not freeze under negative votes");
      hold = 1'b0;
      vote = 6'sd7;
      tick();
      check(integ == ig0 + 17'sd28, $sformatf("after hold: integ %0d, expected %0d", integ, ig0 + 28));
    end
    // 6. load over hold: code 33 at once, integral zero
    hold = 1'b1;
    do_load(33);
    check(pii == 6'd33 && piq == 6'd49 && integ == 0, $sformatf("load over hold: pii %0d integ %0d", pii, integ));
    //    held load stays: load high for several words
    load = 1'b1; load_code = 6'd47;
    vote = 6'sd16;
    tick(); tick(); tick();
    check(pii == 6'd47 && piq == 6'd63 && integ == 0, "load held high");
    load = 1'b0; hold = 1'b0; vote = '0;
    // 7. random inputs against the reference model
    do_load(0);
    m_ph = 16384; m_ig = 0;
    for (int i = 0; i < 3000; i++) begin
      int v, kp, ki;
      logic [5:0] code;
      bit h, ld;
      v  = int'($urandom % 33) - 16;
      kp = (i % 200 < 100) ? 6 : int'($urandom % 16);
      ki = (i % 200 < 100) ? 13 : int'($urandom % 16);
      h  = ($urandom % 16) == 0;
      ld = ($urandom % 64) == 0;
      code = 6'($urandom);
      vote = 6'(v); kp_shift = 4'(kp); ki_shift = 4'(ki); hold = h; load = ld; load_code = code;
      model(v, kp, ki, h, ld, code);
      tick();
      check(phase == 21'(m_ph) && integ == 17'(m_ig),
            $sformatf("random %0d: phase %0d integ %0d, model %0d %0d", i, phase, integ, m_ph, m_ig));
    end
    load = 1'b0; hold = 1'b0; vote = '0;
    // 8. closed loops at the suggested gains
    kp_shift = 4'd6; ki_shift = 4'd13;
    begin
      real igm, erms, emax, ig_exp;
      closed_loop(300.0, 0.0, 1.0, 6000, igm, erms, emax);
      ig_exp = 300e-6 * TW / CODE_PS * 32768.0;
      $display("tb_cdr_filter: +300 ppm: integral mean %0.0f (expected %0.0f), error rms %0.2f max %0.2f codes",
               igm, ig_exp, erms, emax);
      check(igm > 0.9 * ig_exp && igm < 1.1 * ig_exp && erms < 1.0 && emax < 2.5, "+300 ppm not followed");
      closed_loop(-450.0, 0.0, 1.0, 6000, igm, erms, emax);
      ig_exp = -450e-6 * TW / CODE_PS * 32768.0;
      $display("tb_cdr_filter: -450 ppm: integral mean %0.0f (expected %0.0f), error rms %0.2f max %0.2f codes",
               igm, ig_exp, erms, emax);
      check(igm < 0.9 * ig_exp && igm > 1.1 * ig_exp && erms < 1.0 && emax < 2.5, "-450 ppm not followed");
      closed_loop(0.0, 0.3, 2.0, 4000, igm, erms, emax);
      $display("tb_cdr_filter: 0.3 UIpp at 2 MHz (4.8 codes pp): error rms %0.2f max %0.2f codes", erms, emax);
      check(erms < 0.9 && emax < 1.8, "0.3 UIpp at 2 MHz not tracked (rms 0.9, peak 1.8 codes)");
      closed_loop(0.0, 0.3, 40.0, 4000, igm, erms, emax);
      $display("tb_cdr_filter: 0.3 UIpp at 40 MHz (4.8 codes pp): error rms %0.2f max %0.2f codes (untracked)",
               erms, emax);
    end
    // 9. jitter transfer of small jitter (0.4 code peak, 0.05 UIpp) at the suggested gains: the tracking
    //    bandwidth lies between 2 and 16 MHz (a few MHz)
    begin
      real g;
      real fs [0:4];
      real gs [0:4];
      fs[0] = 0.5; fs[1] = 2.0; fs[2] = 4.0; fs[3] = 8.0; fs[4] = 16.0;
      for (int i = 0; i < 5; i++) begin
        transfer(0.4, fs[i], 8000, g);
        gs[i] = g;
        $display("tb_cdr_filter: jitter transfer at %0.1f MHz: %0.2f", fs[i], g);
      end
      check(gs[0] > 0.8 && gs[0] < 1.4, $sformatf("transfer at 0.5 MHz %0.2f, expected about 1", gs[0]));
      check(gs[1] > 0.707, $sformatf("transfer at 2 MHz %0.2f: bandwidth below 2 MHz", gs[1]));
      check(gs[4] < 0.707, $sformatf("transfer at 16 MHz %0.2f: bandwidth above 16 MHz", gs[4]));
    end
    check(n_steps_checked > 3000, $sformatf("only %0d one-code steps checked", n_steps_checked));
    // asynchronous reset
    #100 rst_n = 1'b0;
    #1 check(pii == 6'd0 && piq == 6'd16 && integ == 0, "asynchronous reset");
    $display("%0d passed, %0d failed", n_pass, n_fail);
    if (n_fail != 0) $fatal(1, "tb_cdr_filter failed");
    $finish;
  end
endmodule

`default_nettype wire
