// model_pkg: what the real-number model of the Stabaud slice shares between its blocks.
//
//  - the parameter set of one corner, read at run time from the model parameter file (read_params: one item a
//    line, `<name> <count> <v0> ... <v(count-1)>`, SI units, `#` comment lines at the top only); a missing,
//    repeated or garbled item, or a wrong count, stops the run with $fatal naming the item; the six items of the
//    drift ramp's ends (pi_delay_{p,n}_{start,end}, latch_tsample_{start,end}) come all or none: a set without
//    them reads (has_drift_ends = 0) and the modes that use them refuse it, a set with some of them stops; the
//    latch's input-referred noise and the latch clock's jitter (latch_noise, clock_jitter), the decision
//    noise, come both or neither (has_decision_noise), a set with one of them stops;
//  - the bit history of the transmitter (each bit and its launch instant), written by tx_m ahead of need and
//    read by ctle_m, which sums the pulse responses of the bits in flight;
//  - seeded random numbers (xorshift64*, Gaussian by Box-Muller) and the Gaussian tail Q(x) for the
//    statistical error-rate estimate;
//  - the transmitter's bit period tx_ui (ui unless the run sets a frequency offset) and the switches of the
//    decision noise that mode jtol turns on (latch noise into each latch's decision, clock jitter into each
//    sampling instant).
//
// Times are seconds, levels volts, unless a name ends in _ps or _mv.
package model_pkg;

  localparam int NCS = 16;            // Cs codes
  localparam int NPI = 64;            // interpolator codes
  localparam int PMAX = 16384;        // most samples in one pulse response
  localparam int HBITS = 8192;        // bits held in the history ring (power of 2)
  localparam int HMASK = HBITS - 1;

  // ---- the parameter set (model parameter file)
  real ui, vdd, len_cm, pulse_dt;
  int  pulse_n;
  real pulse [NCS][PMAX];
  real xdc_cs [NCS];
  real noise_rms_cs [NCS];
  real latch_noise, clock_jitter;     // V rms at the latch input, s rms at a latch clock (block runs' sigma runs)
  real clock_delay, cki_cross;
  real pi_delay_p [NPI], pi_delay_n [NPI];
  real pi_delay_p_start [NPI], pi_delay_n_start [NPI];
  real pi_delay_p_end [NPI], pi_delay_n_end [NPI];
  real latch_tsample, latch_tsample_start, latch_tsample_end, latch_aperture;
  real latch_offset [9];              // h0 l0 h1 l1 h2 l2 h3 l3 adaptive
  real dac_step, dlev_step;
  string params_path;
  bit  has_drift_ends;                // the set holds the drift ramp's end items (all six), else none of them
  bit  has_decision_noise;            // the set holds latch_noise and clock_jitter (both), else neither

  // ---- the run's transmitter and decision noise (set by model_top after read_params)
  real tx_ui;                         // s, the transmitter's bit period: ui / (1 + ppm 1e-6), positive ppm faster
  bit  latch_noise_on = 0;            // each latch's decision takes its own draw of latch_noise
  bit  clock_jitter_on = 0;           // each sampling instant takes a draw of clock_jitter

  // derived: instant of each pulse's main cursor (its largest sample) after launch, and its height
  real t_cursor [NCS];
  real cursor_v [NCS];
  // the span of each pulse that the sum takes: from its first to its last sample whose magnitude is at least
  // PULSE_FLOOR of the main cursor (outside it, at most pulse_n samples of under 1e-6 of the cursor each)
  localparam real PULSE_FLOOR = 1e-6;
  int  p_first [NCS], p_last [NCS];
  real inv_dt;

  // ---- the bit history: bit n launched at hist_t[n & HMASK]; hist_b is +1 or -1, 0 before the first bit
  real hist_t [HBITS];
  int  hist_b [HBITS];
  longint hist_top = -1;              // the last bit index written

  // ---- parameter file reader
  localparam int NITEMS = 24;         // the items besides pulse_cs0 .. pulse_cs15, in the file's order
  string item_names [NITEMS] = '{
    "ui", "vdd", "len_cm", "pulse_dt", "pulse_n", "xdc_cs", "noise_rms_cs", "latch_noise", "clock_jitter",
    "clock_delay", "cki_cross",
    "pi_delay_p", "pi_delay_n", "pi_delay_p_start", "pi_delay_n_start", "pi_delay_p_end", "pi_delay_n_end",
    "latch_tsample", "latch_tsample_start", "latch_tsample_end", "latch_aperture", "latch_offset",
    "dac_step", "dlev_step"};
  localparam int NDRIFT_ENDS = 6;     // the drift ramp's end items: all present or none
  string drift_end_names [NDRIFT_ENDS] = '{
    "pi_delay_p_start", "pi_delay_n_start", "pi_delay_p_end", "pi_delay_n_end",
    "latch_tsample_start", "latch_tsample_end"};

  function automatic bit is_drift_end(string name);
    for (int i = 0; i < NDRIFT_ENDS; i++) if (name == drift_end_names[i]) return 1;
    return 0;
  endfunction

  localparam int NSIGMA = 2;          // latch_noise and clock_jitter: both present or neither
  string sigma_names [NSIGMA] = '{"latch_noise", "clock_jitter"};

  function automatic bit is_sigma(string name);
    for (int i = 0; i < NSIGMA; i++) if (name == sigma_names[i]) return 1;
    return 0;
  endfunction

  function automatic string drift_end_list();
    string s = "";
    for (int i = 0; i < NDRIFT_ENDS; i++) s = (i == 0) ? drift_end_names[i] : {s, ", ", drift_end_names[i]};
    return s;
  endfunction

  function automatic int expected_count(string name);
    case (name)
      "ui", "vdd", "len_cm", "pulse_dt", "pulse_n", "clock_delay", "cki_cross", "latch_tsample",
      "latch_tsample_start", "latch_tsample_end", "latch_aperture", "dac_step", "dlev_step", "latch_noise",
      "clock_jitter": return 1;
      "xdc_cs", "noise_rms_cs": return NCS;
      "pi_delay_p", "pi_delay_n", "pi_delay_p_start", "pi_delay_n_start", "pi_delay_p_end", "pi_delay_n_end":
        return NPI;
      "latch_offset": return 9;
      default: return -1;
    endcase
  endfunction

  function automatic int pulse_code(string name);   // 0..15 for pulse_csN, -1 otherwise
    for (int k = 0; k < NCS; k++) if (name == $sformatf("pulse_cs%0d", k)) return k;
    return -1;
  endfunction

  // a whole token that is a decimal number: [+-] digits [. digits] [(e|E) [+-] digits], a digit in the mantissa
  function automatic bit is_number(string tok, bit integer_only);
    int i = 0, n = tok.len(), digits = 0;
    if (n == 0) return 0;
    if (tok[i] == "+" || tok[i] == "-") i++;
    while (i < n && tok[i] >= "0" && tok[i] <= "9") begin i++; digits++; end
    if (i < n && tok[i] == ".") begin
      if (integer_only) return 0;
      i++;
      while (i < n && tok[i] >= "0" && tok[i] <= "9") begin i++; digits++; end
    end
    if (digits == 0) return 0;
    if (i < n && (tok[i] == "e" || tok[i] == "E")) begin
      int ed = 0;
      if (integer_only) return 0;
      i++;
      if (i < n && (tok[i] == "+" || tok[i] == "-")) i++;
      while (i < n && tok[i] >= "0" && tok[i] <= "9") begin i++; ed++; end
      if (ed == 0) return 0;
    end
    return i == n;
  endfunction

  task automatic read_params(string path);
    int fd, r, c, count, want, pc;
    string name, line, tok;
    real v;
    real vals [$];
    bit seen [string];
    params_path = path;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "model params: can't open the parameter file '%s'", path);
    // comment lines at the top only
    forever begin
      c = $fgetc(fd);
      if (c == "#") begin
        r = $fgets(line, fd);
      end else if (c == "\n" || c == " " || c == "\t" || c == "\r") begin
        continue;
      end else begin
        if (c != -1) r = $ungetc(c, fd);
        break;
      end
    end
    forever begin
      r = $fscanf(fd, "%s", name);
      if (r != 1 || name == "") break;
      if (name.substr(0, 0) == "#")
        $fatal(1, "model params %s: a comment line after the first item (comments only at the top)", path);
      if (seen.exists(name)) $fatal(1, "model params %s: item %s given twice", path, name);
      seen[name] = 1;
      r = $fscanf(fd, "%s", tok);
      if (r != 1 || !is_number(tok, 1))
        $fatal(1, "model params %s: item %s: its count can't be read ('%s')", path, name, tok);
      count = tok.atoi();
      pc = pulse_code(name);
      if (pc >= 0) begin
        if (!seen.exists("pulse_n"))
          $fatal(1, "model params %s: item %s comes before pulse_n", path, name);
        want = pulse_n;
      end else begin
        want = expected_count(name);
      end
      if (want < 0) begin
        $display("model params: note: item %s (%0d values) is not one the model reads; skipped", name, count);
        want = count;
      end
      if (count != want)
        $fatal(1, "model params %s: item %s has count %0d, expected %0d", path, name, count, want);
      vals.delete();
      for (int i = 0; i < count; i++) begin
        r = $fscanf(fd, "%s", tok);
        if (r != 1 || !is_number(tok, 0))
          $fatal(1, "model params %s: item %s: value %0d of %0d can't be read ('%s')", path, name, i, count, tok);
        v = tok.atoreal();
        if (v != v || v > 1e30 || v < -1e30)
          $fatal(1, "model params %s: item %s: value %0d is not a finite number", path, name, i);
        vals.push_back(v);
      end
      if (pc >= 0) begin
        for (int i = 0; i < count; i++) pulse[pc][i] = vals[i];
      end else begin
        case (name)
          "ui": ui = vals[0];
          "vdd": vdd = vals[0];
          "len_cm": len_cm = vals[0];
          "pulse_dt": pulse_dt = vals[0];
          "pulse_n": begin
            pulse_n = int'(vals[0]);
            if (real'(pulse_n) != vals[0] || pulse_n < 2 || pulse_n > PMAX)
              $fatal(1, "model params %s: item pulse_n = %g, expected an integer 2..%0d", path, vals[0], PMAX);
          end
          "xdc_cs": for (int i = 0; i < NCS; i++) xdc_cs[i] = vals[i];
          "noise_rms_cs": for (int i = 0; i < NCS; i++) noise_rms_cs[i] = vals[i];
          "latch_noise": latch_noise = vals[0];
          "clock_jitter": clock_jitter = vals[0];
          "clock_delay": clock_delay = vals[0];
          "cki_cross": cki_cross = vals[0];
          "pi_delay_p": for (int i = 0; i < NPI; i++) pi_delay_p[i] = vals[i];
          "pi_delay_n": for (int i = 0; i < NPI; i++) pi_delay_n[i] = vals[i];
          "pi_delay_p_start": for (int i = 0; i < NPI; i++) pi_delay_p_start[i] = vals[i];
          "pi_delay_n_start": for (int i = 0; i < NPI; i++) pi_delay_n_start[i] = vals[i];
          "pi_delay_p_end": for (int i = 0; i < NPI; i++) pi_delay_p_end[i] = vals[i];
          "pi_delay_n_end": for (int i = 0; i < NPI; i++) pi_delay_n_end[i] = vals[i];
          "latch_tsample": latch_tsample = vals[0];
          "latch_tsample_start": latch_tsample_start = vals[0];
          "latch_tsample_end": latch_tsample_end = vals[0];
          "latch_aperture": latch_aperture = vals[0];
          "latch_offset": for (int i = 0; i < 9; i++) latch_offset[i] = vals[i];
          "dac_step": dac_step = vals[0];
          "dlev_step": dlev_step = vals[0];
          default: ;
        endcase
      end
    end
    if (!$feof(fd)) begin
      r = $fgets(line, fd);
      $fatal(1, "model params %s: after item %s a line can't be read: '%s'", path, name, line);
    end
    $fclose(fd);
    // every item present; the drift ramp's end items all or none
    for (int i = 0; i < NITEMS; i++)
      if (!is_drift_end(item_names[i]) && !is_sigma(item_names[i]) && !seen.exists(item_names[i]))
        $fatal(1, "model params %s: item %s is missing", path, item_names[i]);
    begin
      int nmiss = 0;
      string miss = "";
      for (int i = 0; i < NDRIFT_ENDS; i++)
        if (!seen.exists(drift_end_names[i])) begin
          miss = (nmiss == 0) ? drift_end_names[i] : {miss, ", ", drift_end_names[i]};
          nmiss++;
        end
      if (nmiss == 1)
        $fatal(1, "model params %s: item %s is missing (the drift ramp's end items come all six or none)", path,
               miss);
      if (nmiss > 1 && nmiss < NDRIFT_ENDS)
        $fatal(1, "model params %s: items %s are missing (the drift ramp's end items come all six or none)", path,
               miss);
      has_drift_ends = (nmiss == 0);
    end
    for (int i = 0; i < NSIGMA; i++)
      if (!seen.exists(sigma_names[i]) && seen.exists(sigma_names[NSIGMA - 1 - i]))
        $fatal(1, "model params %s: item %s is missing (latch_noise and clock_jitter come both or neither)", path,
               sigma_names[i]);
    has_decision_noise = seen.exists("latch_noise");
    if (has_decision_noise && !(latch_noise >= 0.0 && latch_noise < 0.1))
      $fatal(1, "model params %s: item latch_noise = %g V rms is not a noise", path, latch_noise);
    if (has_decision_noise && !(clock_jitter >= 0.0 && clock_jitter < ui))
      $fatal(1, "model params %s: item clock_jitter = %g s rms is not a jitter under a UI", path, clock_jitter);
    tx_ui = ui;
    for (int k = 0; k < NCS; k++)
      if (!seen.exists($sformatf("pulse_cs%0d", k)))
        $fatal(1, "model params %s: item pulse_cs%0d is missing", path, k);
    // sanity of the values the model divides by or steps with
    if (!(ui > 0.0 && ui < 1e-9)) $fatal(1, "model params %s: item ui = %g s is not a bit period", path, ui);
    if (!(pulse_dt > 0.0 && pulse_dt <= ui / 4))
      $fatal(1, "model params %s: item pulse_dt = %g s is not a step under ui/4", path, pulse_dt);
    if (!(dac_step > 0.0 && dac_step < 0.1)) $fatal(1, "model params %s: item dac_step = %g V", path, dac_step);
    if (!(dlev_step > 0.0 && dlev_step < 0.1)) $fatal(1, "model params %s: item dlev_step = %g V", path, dlev_step);
    for (int k = 0; k < NCS; k++)
      if (noise_rms_cs[k] < 0.0) $fatal(1, "model params %s: item noise_rms_cs[%0d] < 0", path, k);
    for (int i = 1; i < NPI; i++)
      if (!(pi_delay_p[i] > pi_delay_p[i - 1]) || !(pi_delay_n[i] > pi_delay_n[i - 1]))
        $display("model params: note: pi_delay_p or pi_delay_n not increasing at code %0d", i);
    // main cursors
    for (int k = 0; k < NCS; k++) begin
      int ib = 0;
      for (int i = 1; i < pulse_n; i++) if (pulse[k][i] > pulse[k][ib]) ib = i;
      if (!(pulse[k][ib] > 0.0)) $fatal(1, "model params %s: item pulse_cs%0d has no positive sample", path, k);
      t_cursor[k] = ib * pulse_dt;
      cursor_v[k] = pulse[k][ib];
      p_first[k] = 0;
      while (p_first[k] < ib && (pulse[k][p_first[k]] < PULSE_FLOOR * cursor_v[k]) &&
             (-pulse[k][p_first[k]] < PULSE_FLOOR * cursor_v[k])) p_first[k]++;
      p_last[k] = pulse_n - 1;
      while (p_last[k] > ib && (pulse[k][p_last[k]] < PULSE_FLOOR * cursor_v[k]) &&
             (-pulse[k][p_last[k]] < PULSE_FLOOR * cursor_v[k])) p_last[k]--;
      if (p_last[k] > pulse_n - 2) p_last[k] = pulse_n - 2;   // interpolation reads sample i + 1
    end
    inv_dt = 1.0 / pulse_dt;
  endtask

  // ---- drift: the timing items at a share f (0..1) of the ramp from the _start to the _end items
  function automatic real pi_delay_at(bit out_n, int code, bit drifting, real f);
    if (!drifting) return out_n ? pi_delay_n[code] : pi_delay_p[code];
    if (out_n) return pi_delay_n_start[code] + f * (pi_delay_n_end[code] - pi_delay_n_start[code]);
    return pi_delay_p_start[code] + f * (pi_delay_p_end[code] - pi_delay_p_start[code]);
  endfunction

  function automatic real tsample_at(bit drifting, real f);
    if (!drifting) return latch_tsample;
    return latch_tsample_start + f * (latch_tsample_end - latch_tsample_start);
  endfunction

  // ---- seeded random numbers: xorshift64* (one state per user), uniform in (0, 1), Gaussian N(0, 1)
  function automatic longint unsigned rng_seed(longint unsigned seed, int stream);
    longint unsigned z = seed + 64'h9E3779B97F4A7C15 * longint'(stream + 1);
    z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
    z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
    z = z ^ (z >> 31);
    return (z == 0) ? 64'h1 : z;
  endfunction

  function automatic real uniform(inout longint unsigned s);
    longint unsigned r;
    s = s ^ (s >> 12);
    s = s ^ (s << 25);
    s = s ^ (s >> 27);
    r = s * 64'h2545F4914F6CDD1D;
    return (real'(r >> 11) + 0.5) / 9007199254740992.0;   // (k + 0.5) / 2^53
  endfunction

  function automatic real gauss(inout longint unsigned s);
    real u1 = uniform(s);
    real u2 = uniform(s);
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

  // Q(x) = P(N(0,1) > x) = erfc(x / sqrt 2) / 2, erfc by the Chebyshev fit of Numerical Recipes
  // (section 6.2, erfcc: fractional error under 1.2e-7 everywhere)
  function automatic real erfc_approx(real x);
    real z = (x < 0.0) ? -x : x;
    real t = 1.0 / (1.0 + 0.5 * z);
    real ans = t * $exp(-z * z - 1.26551223 + t * (1.00002368 + t * (0.37409196 + t * (0.09678418 +
               t * (-0.18628806 + t * (0.27886807 + t * (-1.13520398 + t * (1.48851587 +
               t * (-0.82215223 + t * 0.17087277)))))))));
    return (x >= 0.0) ? ans : 2.0 - ans;
  endfunction

  function automatic real qfunc(real x);
    return 0.5 * erfc_approx(x * 0.7071067811865476);
  endfunction

  // ---- the bit history
  function automatic void hist_put(longint n, int b, real t);
    hist_b[int'(n & HMASK)] = b;
    hist_t[int'(n & HMASK)] = t;
    hist_top = n;
  endfunction

  // The index of the last bit launched at or before t (the history must reach past t); -1 before the first.
  function automatic longint hist_last_before(real t);
    longint g;
    if (hist_top < 0) return -1;
    g = longint'($floor(t / tx_ui));
    if (g > hist_top) g = hist_top;
    if (g < hist_top - HBITS + 2) g = hist_top - HBITS + 2;
    if (g < 0) g = 0;
    while (g < hist_top && hist_t[int'((g + 1) & HMASK)] <= t) g++;
    while (g >= 0 && hist_t[int'(g & HMASK)] > t) g--;
    return g;
  endfunction

  // The bit whose main cursor at Cs code cs lies nearest t: the bit that a decision at t belongs to.
  function automatic longint cursor_bit(int cs, real t);
    longint n = hist_last_before(t - t_cursor[cs] + ui / 2);
    return n;
  endfunction

  function automatic int hist_bit(longint n);     // +1, -1 (0 before the first bit or out of the ring)
    if (n < 0 || n > hist_top || n <= hist_top - HBITS) return 0;
    return hist_b[int'(n & HMASK)];
  endfunction

endpackage
