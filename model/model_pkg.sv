// model_pkg: what the real-number model of the Stabaud slice shares between its blocks.
//
//  - the parameter set of one corner, read at run time from the model parameter file (read_params: one item a
//    line, `<name> <count> <v0> ... <v(count-1)>`, SI units, `#` comment lines at the top only); a missing,
//    repeated or garbled item, or a wrong count, stops the run with $fatal naming the item; the drift ramp's
//    ends (write_drift_params) come as drift_cs (the Cs codes with ends), drift_vdd, drift_temp and each end's
//    <item>_start and <item>_end items, every one of them for every listed code: a set without drift_cs reads
//    (has_drift_ends = 0) and the modes that use the ends refuse it, an end item without drift_cs or for a code
//    it does not list stops;
//  - the drift ramp: every item from block runs interpolated linearly between its ends at the ramp's share f
//    (drift_front_end for the front end, in steps of 1 / DRIFT_FE_STEPS; the *_at functions for the rest);
//  - the excursion of a code during the ramp (span_t), an interpolator code unwrapped;
//  - the decision noise's pair, the latch's input-referred noise and the latch clock's jitter (latch_noise,
//    clock_jitter), comes both or neither (has_decision_noise), a set with one of them stops;
//  - the front end's slicer input as the latches see it (docs/model.md, section Front end):
//        V(t) = xdc_cs + sum_n b_n p_cs(t - t_n) + sum_j g_cs,j(u) prod_{i in mask_j} b_(n* + i - W)
//        x(t) = V(t) (1 + sum_l mu((t - t_clk,l) mod 4 ui)) + noise
//    the linear sum (fe_v, fe_v_slope), the window's products (fe_volterra: the terms summed once for each of
//    the window's 2^(2W + 1) sign patterns at read time, vt_tab, so that an instant costs one lookup) and the
//    latches' clock load modulation (clk_factor, from the nine latches' clock crossings);
//  - the latch threshold at the latch input for a DAC output v, T(v) - T(0), odd in v (thr_at);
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
  localparam int WMAX = 3;            // the Volterra window's largest half width (bits each side of n*)
  localparam int NPAT = 1 << (2 * WMAX + 1);   // sign patterns of the widest window
  localparam int KMAX = 57;           // products: every odd subset of at least 3 of the 7 bits of WMAX's window
  localparam int NUMAX = 128;         // samples of each product's g over u (ui / pulse_dt + 1)
  localparam int NMMAX = 4095;        // samples of the clock load modulation mu (4 ui / pulse_dt), with the wrap's
                                      // a power of 2 (no bound check on its index)
  localparam int NTMAX = 64;          // points of the latch threshold table

  // ---- the parameter set (model parameter file)
  real ui, vdd, len_cm, pulse_dt;
  int  pulse_n;
  real pulse [NCS][PMAX];
  real xdc_cs [NCS];
  real noise_rms_cs [NCS];
  real latch_noise, clock_jitter;     // V rms at the latch input, s rms at a latch clock (block runs' sigma runs)
  real clock_delay, cki_cross;
  real pi_delay_p [NPI], pi_delay_n [NPI];
  real latch_tsample, latch_aperture;
  real latch_offset [9];              // h0 l0 h1 l1 h2 l2 h3 l3 adaptive
  real dac_step, dlev_step;
  string params_path;
  // the front end's window products (fe_win .. vt_cs15): W, the 2W + 1 window bits, their sign patterns, the
  // masks, the samples over u; vt_tab[c][p][i] = sum_j g_c,j(u_i) prod_j at the window's sign pattern p (bit k of
  // p set where the window's bit k, bit n* + k - W, is -1; prod_j = -1 where mask_j & p has an odd count of bits)
  int  fe_win = 0, fe_nbits = 0, fe_npat = 0, vt_k = 0, vt_nu = 0;
  int  vt_mask [KMAX];
  real vt_t0 [NCS];                   // s, each Cs code's window centre after a bit's launch (vt_t0_cs)
  longint vt_nsh [NCS];               // the same in whole UIs (rounded): where the search for n* starts
  real vt_tab [NCS][NPAT][NUMAX];
  // the latches' clock load modulation: mu at k pulse_dt after a latch clock's rising crossing, k < clk_n,
  // periodic over clk_per = 4 ui (clk_mod[clk_n] = clk_mod[0]; the last segment clk_seg long)
  int  clk_n = 0;
  real clk_mod [NMMAX + 1];
  real clk_per, inv_per, clk_seg;
  real half_ui;                       // ui / 2
  // the latch threshold table: T at thr_n DAC output points thr_ref (the first 0), each segment's slope thr_k
  int  thr_n = 0;
  real thr_ref [NTMAX], thr_v [NTMAX], thr_k [NTMAX];

  // ---- the drift ramp's ends: [0] the start, [1] the end (drift_vdd, drift_temp); the front end's at the Cs
  // codes of drift_cs only (drift_has)
  bit  has_drift_ends;                // the set holds drift_cs and every end item for its codes
  int  n_drift_cs = 0;
  int  drift_cs_list [NCS];
  bit  drift_has [NCS];
  real drift_vdd [2], drift_temp [2];
  real pulse_e [2][NCS][PMAX];
  real xdc_e [2][NCS], noise_e [2][NCS];
  real pi_p_e [2][NPI], pi_n_e [2][NPI];
  real tsample_e [2], aperture_e [2], offset_e [2][9], dac_e [2], dlev_e [2];
  real vt_t0_e [2][NCS];
  real vt_tab_e [2][NCS][NPAT][NUMAX];
  real thr_ref_e [2][NTMAX], thr_v_e [2][NTMAX];
  localparam int NEND = 12;           // the end items besides the pulses and the window products, in the file's order
  string end_names [NEND] = '{"xdc_cs", "noise_rms_cs", "pi_delay_p", "pi_delay_n", "latch_tsample",
                               "latch_aperture", "latch_offset", "dac_step", "dlev_step", "vt_t0_cs",
                               "latch_thr_ref", "latch_thr"};
  string tag_names [2] = '{"start", "end"};
  // The front end (pulses with their cursor instant and span, xdc, noise) is recomputed at f in steps of
  // 1 / DRIFT_FE_STEPS of the ramp, so that a step moves a sample by under 1e-3 of its change from end to end
  // (docs/model.md, section Drift ramp, gives the largest change on the tt set): far under the front end's
  // noise and the margins' resolution. The clocks, the latch's instant and offsets and the DAC steps follow f
  // at every cycle.
  localparam int DRIFT_FE_STEPS = 1024;
  int  drift_fe_step = -1;            // the step of the front end's last recompute (-1: none yet)
  // set by the harness once the training that the run keeps has started: from then on a Cs without ends stops
  // the run; before (warm-up, reset, the words before a restart) it takes the nearest code with ends
  bit  drift_strict = 0;
  bit  has_decision_noise;            // the set holds latch_noise and clock_jitter (both), else neither

  // ---- the run's transmitter and decision noise (set by model_top after read_params)
  real tx_ui;                         // s, the transmitter's bit period: ui / (1 + ppm 1e-6), positive ppm faster
  bit  latch_noise_on = 0;            // each latch's decision takes its own draw of latch_noise
  // mode frontend's bits from a file: bit n the file's n-th, those after its last repeat it (the bench
  // transmitter's level holds after its last bit); tx_file_n = 0: the PRBS
  int  tx_file_n = 0;
  bit  tx_file [HBITS];
  bit  clock_jitter_on = 0;           // each sampling instant takes a draw of clock_jitter

  // derived: instant of each pulse's main cursor (its largest sample) after launch, and its height
  real t_cursor [NCS];
  real cursor_v [NCS];
  // the span of each pulse that the sum takes: from its first to its last sample whose magnitude is at least
  // PULSE_FLOOR of the main cursor (outside it, at most pulse_n samples of under 1e-6 of the cursor each)
  localparam real PULSE_FLOOR = 1e-6;
  int  p_first [NCS], p_last [NCS];
  real inv_dt;
  // what ctle_m's sum takes of each pulse, derived with its span (derive_pulse) wherever the pulse is written, so
  // that the sum does not reckon it again at every instant: the span's ends as instants after launch,
  // p_t_lo = p_first pulse_dt and p_t_hi = p_last pulse_dt, the same ends in whole UIs (rounded, as the sum
  // rounded them), and each segment's rise pulse_d[i] = pulse[i + 1] - pulse[i] (the same subtraction the sum made
  // of the same two samples, so each is the value it computed)
  real p_t_lo [NCS], p_t_hi [NCS];
  longint p_n_lo [NCS], p_n_hi [NCS];
  real pulse_d [NCS][PMAX];

  // ---- the bit history: bit n launched at hist_t[n & HMASK]; hist_b is +1 or -1, 0 before the first bit
  real hist_t [HBITS];
  int  hist_b [HBITS];
  real hist_v [HBITS];                // the same b_n as a real, real'(hist_b): ctle_m's sums multiply by it
  // the sign pattern of the window around bit n (bit k set where bit n + k - fe_win is -1), written as bit
  // n + fe_win is launched (hist_wp: the last 2 fe_win + 1 bits' pattern)
  int  hist_w [HBITS];
  int  hist_wp = 0;
  longint hist_top = -1;              // the last bit index written

  // ---- parameter file reader
  // the corner's items besides pulse_cs0 .. pulse_cs15 and vt_cs0 .. vt_cs15, in the file's order
  localparam int NITEMS = 25;
  string item_names [NITEMS] = '{
    "ui", "vdd", "len_cm", "pulse_dt", "pulse_n", "xdc_cs", "noise_rms_cs", "latch_noise", "clock_jitter",
    "clock_delay", "cki_cross",
    "pi_delay_p", "pi_delay_n", "latch_tsample", "latch_aperture", "latch_offset", "dac_step", "dlev_step",
    "fe_win", "vt_masks", "vt_nu", "vt_t0_cs", "clk_mod", "latch_thr_ref", "latch_thr"};

  localparam int NSIGMA = 2;          // latch_noise and clock_jitter: both present or neither
  string sigma_names [NSIGMA] = '{"latch_noise", "clock_jitter"};

  function automatic bit is_sigma(string name);
    for (int i = 0; i < NSIGMA; i++) if (name == sigma_names[i]) return 1;
    return 0;
  endfunction

  function automatic int expected_count(string name);
    case (name)
      "ui", "vdd", "len_cm", "pulse_dt", "pulse_n", "clock_delay", "cki_cross", "latch_tsample",
      "latch_aperture", "dac_step", "dlev_step", "latch_noise", "clock_jitter", "fe_win", "vt_nu": return 1;
      "xdc_cs", "noise_rms_cs", "vt_t0_cs": return NCS;
      "pi_delay_p", "pi_delay_n": return NPI;
      "latch_offset": return 9;
      "drift_vdd", "drift_temp": return 2;
      default: return -1;
    endcase
  endfunction

  function automatic int pulse_code(string name);   // 0..15 for pulse_csN, -1 otherwise
    for (int k = 0; k < NCS; k++) if (name == $sformatf("pulse_cs%0d", k)) return k;
    return -1;
  endfunction

  function automatic int vt_code(string name);     // 0..15 for vt_csN, -1 otherwise
    for (int k = 0; k < NCS; k++) if (name == $sformatf("vt_cs%0d", k)) return k;
    return -1;
  endfunction

  // 0 for a name ending in _start, 1 for _end, -1 otherwise; base: the name without it
  function automatic int end_tag(string name, output string base);
    int n = name.len();
    base = name;
    if (n > 6 && name.substr(n - 6, n - 1) == "_start") begin base = name.substr(0, n - 7); return 0; end
    if (n > 4 && name.substr(n - 4, n - 1) == "_end") begin base = name.substr(0, n - 5); return 1; end
    return -1;
  endfunction

  function automatic bit is_end_base(string base);
    if (pulse_code(base) >= 0 || vt_code(base) >= 0) return 1;
    for (int i = 0; i < NEND; i++) if (base == end_names[i]) return 1;
    return 0;
  endfunction

  function automatic string drift_cs_text();
    string s = "";
    for (int i = 0; i < n_drift_cs; i++) s = (i == 0) ? $sformatf("%0d", drift_cs_list[i]) :
                                              $sformatf("%s %0d", s, drift_cs_list[i]);
    return (n_drift_cs == 0) ? "none" : s;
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

  real vt_buf [KMAX * NUMAX];         // a window products item's values while they are summed into vt_tab
  real vt_wht [NPAT];

  // vt_wht[p] = sum_j g_j(u_i) prod_j at each sign pattern p of the window, prod_j = -1 where mask_j holds an odd
  // count of p's bits, from the samples at u_i in vt_buf (term-major): the products' weights put at their masks,
  // then the Walsh-Hadamard transform over the window's 2W + 1 bits (each pattern's sum of +-g_j)
  function automatic void vt_pattern_sums(int i);
    for (int p = 0; p < fe_npat; p++) vt_wht[p] = 0.0;
    for (int j = 0; j < vt_k; j++) vt_wht[vt_mask[j]] = vt_buf[j * vt_nu + i];
    for (int len = 1; len < fe_npat; len = len * 2)
      for (int a = 0; a < fe_npat; a += 2 * len)
        for (int b = a; b < a + len; b++) begin
          automatic real x0 = vt_wht[b], x1 = vt_wht[b + len];
          vt_wht[b] = x0 + x1;
          vt_wht[b + len] = x0 - x1;
        end
  endfunction

  // a window centre (vt_t0_cs or an end's): an instant on the pulse's grid after its launch
  function automatic void check_t0(string path, string name, int i, real v);
    if (!(v >= 0.0 && v <= real'(pulse_n - 1) * pulse_dt))
      $fatal(1, "model params %s: item %s: value %0d (%g s) is not an instant of the pulse (0 .. %g s)", path, name, i,
             v, real'(pulse_n - 1) * pulse_dt);
  endfunction

  // a threshold table's reference points (latch_thr_ref or an end's): the first 0, then strictly increasing
  function automatic void check_thr_ref(string path, string name, int count, real vals [$]);
    if (vals[0] != 0.0) $fatal(1, "model params %s: item %s: value 0 is %g, not 0", path, name, vals[0]);
    for (int i = 1; i < count; i++)
      if (!(vals[i] > vals[i - 1]))
        $fatal(1, "model params %s: item %s: value %0d (%g) is not above the one before (%g): the points must rise strictly from 0",
               path, name, i, vals[i], vals[i - 1]);
  endfunction

  task automatic read_params(string path);
    int fd, r, c, count, want, pc, tag, vc;
    string name, line, tok, base, bn;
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
      tag = end_tag(name, base);
      if (tag >= 0 && !is_end_base(base)) tag = -1;      // not an end item: an unknown one
      bn = (tag >= 0) ? base : name;
      pc = pulse_code(bn);
      vc = vt_code(bn);
      if (tag >= 0 && !seen.exists("drift_cs"))
        $fatal(1, "model params %s: item %s, a drift ramp end item, comes before drift_cs (or drift_cs is missing)",
               path, name);
      if (pc >= 0) begin
        if (!seen.exists("pulse_n"))
          $fatal(1, "model params %s: item %s comes before pulse_n", path, name);
        if (tag >= 0 && !drift_has[pc])
          $fatal(1, "model params %s: item %s: Cs %0d is not among drift_cs (%s)", path, name, pc, drift_cs_text());
        want = pulse_n;
      end else if (name == "drift_cs") begin
        if (count < 1 || count > NCS)
          $fatal(1, "model params %s: item drift_cs has count %0d, expected 1..%0d", path, count, NCS);
        want = count;
      end else if (vc >= 0) begin
        if (!seen.exists("vt_masks"))
          $fatal(1, "model params %s: item %s comes before vt_masks (or vt_masks is missing)", path, name);
        if (!seen.exists("vt_nu"))
          $fatal(1, "model params %s: item %s comes before vt_nu (or vt_nu is missing)", path, name);
        if (tag >= 0 && !drift_has[vc])
          $fatal(1, "model params %s: item %s: Cs %0d is not among drift_cs (%s)", path, name, vc, drift_cs_text());
        want = vt_k * vt_nu;
      end else if (tag >= 0 && (base == "xdc_cs" || base == "noise_rms_cs" || base == "vt_t0_cs")) begin
        want = n_drift_cs;
      end else if (name == "vt_masks") begin
        if (!seen.exists("fe_win"))
          $fatal(1, "model params %s: item vt_masks comes before fe_win (or fe_win is missing)", path);
        if (count < 1 || count > KMAX)
          $fatal(1, "model params %s: item vt_masks has count %0d, expected 1..%0d", path, count, KMAX);
        want = count;
      end else if (name == "clk_mod") begin
        // round(4 ui / pulse_dt) samples; where that quotient sits on a half, either neighbour
        real q;
        if (!seen.exists("ui") || !seen.exists("pulse_dt"))
          $fatal(1, "model params %s: item clk_mod comes before ui and pulse_dt", path);
        q = 4.0 * ui / pulse_dt;
        want = int'($floor(q + 0.5));
        if (real'(count) - q <= 0.5 + 1e-6 && q - real'(count) <= 0.5 + 1e-6) want = count;
        if (want < 2 || want > NMMAX)
          $fatal(1, "model params %s: item clk_mod: 4 ui / pulse_dt = %g samples, the model takes 2..%0d", path, q,
                 NMMAX);
      end else if (name == "latch_thr_ref") begin
        if (count < 2 || count > NTMAX)
          $fatal(1, "model params %s: item latch_thr_ref has count %0d, expected 2..%0d", path, count, NTMAX);
        want = count;
      end else if (bn == "latch_thr" || bn == "latch_thr_ref") begin
        if (!seen.exists("latch_thr_ref"))
          $fatal(1, "model params %s: item %s comes before latch_thr_ref (or latch_thr_ref is missing)", path, name);
        want = thr_n;
      end else begin
        want = expected_count((tag >= 0) ? base : name);
        if (bn == "vt_t0_cs" && !seen.exists("pulse_n"))
          $fatal(1, "model params %s: item %s comes before pulse_n", path, name);
        if ((name == "drift_vdd" || name == "drift_temp") && !seen.exists("drift_cs"))
          $fatal(1, "model params %s: item %s comes before drift_cs (or drift_cs is missing)", path, name);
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
      if (pc >= 0 && tag >= 0) begin
        for (int i = 0; i < count; i++) pulse_e[tag][pc][i] = vals[i];
      end else if (vc >= 0) begin
        // the products' samples (term-major) summed once for each sign pattern of the window (vt_pattern_sums)
        for (int i = 0; i < count; i++) vt_buf[i] = vals[i];
        for (int i = 0; i < vt_nu; i++) begin
          vt_pattern_sums(i);
          for (int p = 0; p < fe_npat; p++)
            if (tag >= 0) vt_tab_e[tag][vc][p][i] = vt_wht[p];
            else vt_tab[vc][p][i] = vt_wht[p];
        end
      end else if (pc >= 0) begin
        for (int i = 0; i < count; i++) pulse[pc][i] = vals[i];
      end else if (tag >= 0) begin
        case (base)
          "xdc_cs": for (int i = 0; i < count; i++) xdc_e[tag][drift_cs_list[i]] = vals[i];
          "noise_rms_cs": for (int i = 0; i < count; i++) noise_e[tag][drift_cs_list[i]] = vals[i];
          "pi_delay_p": for (int i = 0; i < NPI; i++) pi_p_e[tag][i] = vals[i];
          "pi_delay_n": for (int i = 0; i < NPI; i++) pi_n_e[tag][i] = vals[i];
          "latch_tsample": tsample_e[tag] = vals[0];
          "latch_aperture": aperture_e[tag] = vals[0];
          "latch_offset": for (int i = 0; i < 9; i++) offset_e[tag][i] = vals[i];
          "dac_step": dac_e[tag] = vals[0];
          "dlev_step": dlev_e[tag] = vals[0];
          "vt_t0_cs": for (int i = 0; i < count; i++) begin
            check_t0(path, name, i, vals[i]);
            vt_t0_e[tag][drift_cs_list[i]] = vals[i];
          end
          "latch_thr_ref": begin
            check_thr_ref(path, name, count, vals);
            for (int i = 0; i < count; i++) thr_ref_e[tag][i] = vals[i];
          end
          "latch_thr": for (int i = 0; i < count; i++) thr_v_e[tag][i] = vals[i];
          default: ;
        endcase
      end else if (name == "drift_cs") begin
        for (int i = 0; i < count; i++) begin
          if (vals[i] != $floor(vals[i]) || vals[i] < 0.0 || vals[i] > real'(NCS - 1) ||
              (i > 0 && !(vals[i] > vals[i - 1])))
            $fatal(1, "model params %s: item drift_cs: value %0d (%g) is not a Cs code 0..%0d above the one before",
                   path, i, vals[i], NCS - 1);
          drift_cs_list[i] = int'(vals[i]);
          drift_has[int'(vals[i])] = 1;
        end
        n_drift_cs = count;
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
          "latch_tsample": latch_tsample = vals[0];
          "drift_vdd": for (int i = 0; i < 2; i++) drift_vdd[i] = vals[i];
          "drift_temp": for (int i = 0; i < 2; i++) drift_temp[i] = vals[i];
          "latch_aperture": latch_aperture = vals[0];
          "latch_offset": for (int i = 0; i < 9; i++) latch_offset[i] = vals[i];
          "dac_step": dac_step = vals[0];
          "dlev_step": dlev_step = vals[0];
          "fe_win": begin
            if (vals[0] != $floor(vals[0]) || vals[0] < 1.0 || vals[0] > real'(WMAX))
              $fatal(1, "model params %s: item fe_win = %g: the model takes a window of 1..%0d bits each side", path,
                     vals[0], WMAX);
            fe_win = int'(vals[0]);
            fe_nbits = 2 * fe_win + 1;
            fe_npat = 1 << fe_nbits;
          end
          "vt_masks": begin
            for (int i = 0; i < count; i++) begin
              automatic int mk;
              if (vals[i] != $floor(vals[i]) || vals[i] < 1.0)
                $fatal(1, "model params %s: item vt_masks: value %0d (%g) is not a bitmask", path, i, vals[i]);
              if (vals[i] >= real'(fe_npat))
                $fatal(1, "model params %s: item vt_masks: value %0d (%g) has bits beyond the window's %0d (fe_win %0d)",
                       path, i, vals[i], fe_nbits, fe_win);
              mk = int'(vals[i]);
              if ($countones(mk) < 3)
                $fatal(1, "model params %s: item vt_masks: value %0d (%0d) has fewer than 3 bits", path, i, mk);
              if ($countones(mk) % 2 == 0)
                $fatal(1, "model params %s: item vt_masks: value %0d (%0d) has an even count of bits (%0d)", path, i,
                       mk, $countones(mk));
              for (int j = 0; j < i; j++)
                if (vt_mask[j] == mk)
                  $fatal(1, "model params %s: item vt_masks: value %0d (%0d) repeats value %0d", path, i, mk, j);
              vt_mask[i] = mk;
            end
            vt_k = count;
          end
          "vt_nu": begin
            // floor(ui / pulse_dt) + 1 samples; where the quotient sits on a whole number, either side of it
            automatic real q = ui / pulse_dt;
            if (!seen.exists("ui") || !seen.exists("pulse_dt"))
              $fatal(1, "model params %s: item vt_nu comes before ui and pulse_dt", path);
            if (vals[0] != $floor(vals[0]) || vals[0] < $floor(q - 1e-6) + 1.0 || vals[0] > $floor(q + 1e-6) + 1.0)
              $fatal(1, "model params %s: item vt_nu = %g, expected floor(ui / pulse_dt) + 1 = %0d", path, vals[0],
                     int'($floor(q)) + 1);
            if (vals[0] > real'(NUMAX))
              $fatal(1, "model params %s: item vt_nu = %g: the model takes at most %0d samples", path, vals[0], NUMAX);
            vt_nu = int'(vals[0]);
          end
          "vt_t0_cs": for (int i = 0; i < NCS; i++) begin
            check_t0(path, name, i, vals[i]);
            vt_t0[i] = vals[i];
          end
          "clk_mod": begin
            for (int i = 0; i < count; i++) begin
              if (!(vals[i] > -0.1 && vals[i] < 0.1))
                $fatal(1, "model params %s: item clk_mod: value %0d (%g) is not one latch's share of a load modulation (|mu| < 0.1)",
                       path, i, vals[i]);
              clk_mod[i] = vals[i];
            end
            clk_n = count;
          end
          "latch_thr_ref": begin
            check_thr_ref(path, name, count, vals);
            for (int i = 0; i < count; i++) thr_ref[i] = vals[i];
            thr_n = count;
          end
          "latch_thr": for (int i = 0; i < count; i++) thr_v[i] = vals[i];
          default: ;
        endcase
      end
    end
    if (!$feof(fd)) begin
      r = $fgets(line, fd);
      $fatal(1, "model params %s: after item %s a line can't be read: '%s'", path, name, line);
    end
    $fclose(fd);
    // every item present; with drift_cs every end item of its codes
    for (int i = 0; i < NITEMS; i++)
      if (!is_sigma(item_names[i]) && !seen.exists(item_names[i]))
        $fatal(1, "model params %s: item %s is missing", path, item_names[i]);
    has_drift_ends = seen.exists("drift_cs");
    if (has_drift_ends) begin
      if (!seen.exists("drift_vdd")) $fatal(1, "model params %s: item drift_vdd is missing", path);
      if (!seen.exists("drift_temp")) $fatal(1, "model params %s: item drift_temp is missing", path);
      for (int t = 0; t < 2; t++) begin
        for (int i = 0; i < n_drift_cs; i++) begin
          if (!seen.exists($sformatf("pulse_cs%0d_%s", drift_cs_list[i], tag_names[t])))
            $fatal(1, "model params %s: item pulse_cs%0d_%s is missing (Cs %0d is in drift_cs)", path,
                   drift_cs_list[i], tag_names[t], drift_cs_list[i]);
          if (!seen.exists($sformatf("vt_cs%0d_%s", drift_cs_list[i], tag_names[t])))
            $fatal(1, "model params %s: item vt_cs%0d_%s is missing (Cs %0d is in drift_cs)", path,
                   drift_cs_list[i], tag_names[t], drift_cs_list[i]);
        end
        for (int i = 0; i < NEND; i++)
          if (!seen.exists({end_names[i], "_", tag_names[t]}))
            $fatal(1, "model params %s: item %s_%s is missing (the set has drift_cs)", path, end_names[i],
                   tag_names[t]);
      end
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
    for (int k = 0; k < NCS; k++)
      if (!seen.exists($sformatf("vt_cs%0d", k)))
        $fatal(1, "model params %s: item vt_cs%0d is missing", path, k);
    // the clock load modulation over one period, its sample after the last the first; each threshold segment's slope
    clk_per = 4.0 * ui;
    inv_per = 1.0 / clk_per;
    half_ui = ui / 2.0;
    clk_mod[clk_n] = clk_mod[0];
    clk_seg = clk_per - real'(clk_n - 1) * pulse_dt;
    for (int i = 0; i < thr_n - 1; i++) thr_k[i] = (thr_v[i + 1] - thr_v[i]) / (thr_ref[i + 1] - thr_ref[i]);
    for (int k = 0; k < NCS; k++) vt_nsh[k] = longint'(vt_t0[k] / ui);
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
      if (!derive_pulse(k)) $fatal(1, "model params %s: item pulse_cs%0d has no positive sample", path, k);
      for (int t = 0; t < 2; t++)
        if (drift_has[k]) begin
          bit pos = 0;
          for (int i = 0; i < pulse_n; i++) if (pulse_e[t][k][i] > 0.0) pos = 1;
          if (!pos) $fatal(1, "model params %s: item pulse_cs%0d_%s has no positive sample", path, k, tag_names[t]);
        end
    end
    inv_dt = 1.0 / pulse_dt;
  endtask

  // the main cursor (the largest sample: its instant and height) and the span that the sum takes of the pulse
  // now in pulse[k], with the span's instants and UIs and the segments' rises (p_t_lo, p_t_hi, p_n_lo, p_n_hi,
  // pulse_d); 0 where it has no positive sample
  function automatic bit derive_pulse(int k);
    int ib = 0;
    for (int i = 1; i < pulse_n; i++) if (pulse[k][i] > pulse[k][ib]) ib = i;
    if (!(pulse[k][ib] > 0.0)) return 0;
    t_cursor[k] = ib * pulse_dt;
    cursor_v[k] = pulse[k][ib];
    p_first[k] = 0;
    while (p_first[k] < ib && (pulse[k][p_first[k]] < PULSE_FLOOR * cursor_v[k]) &&
           (-pulse[k][p_first[k]] < PULSE_FLOOR * cursor_v[k])) p_first[k]++;
    p_last[k] = pulse_n - 1;
    while (p_last[k] > ib && (pulse[k][p_last[k]] < PULSE_FLOOR * cursor_v[k]) &&
           (-pulse[k][p_last[k]] < PULSE_FLOOR * cursor_v[k])) p_last[k]--;
    if (p_last[k] > pulse_n - 2) p_last[k] = pulse_n - 2;   // interpolation reads sample i + 1
    p_t_lo[k] = real'(p_first[k]) * pulse_dt;
    p_t_hi[k] = real'(p_last[k]) * pulse_dt;
    p_n_lo[k] = longint'(p_t_lo[k] / ui);
    p_n_hi[k] = longint'(p_t_hi[k] / ui);
    for (int i = 0; i < pulse_n - 1; i++) pulse_d[k][i] = pulse[k][i + 1] - pulse[k][i];
    return 1;
  endfunction

  // ---- the front end at an instant (docs/model.md, section Front end)

  // the newest bit that can reach tt (its launch at or before tt - t_lo: jitter, so a bit later and skip), from
  // nl, the last bit launched at or before tt; stops the run where the history does not hold the instant's bits
  function automatic longint first_bit(int code, real tt, longint nl);
    longint n0;
    if (nl >= hist_top && hist_top >= 0)
      $fatal(1, "model: the bit history ends before the instant %g s (the transmitter is behind)", tt);
    n0 = nl - p_n_lo[code] + 2;
    if (n0 > nl) n0 = nl;
    // the oldest bit that can reach tt must still be in the history (a phase rotated far from the data's)
    if (n0 - p_n_hi[code] - 4 <= hist_top - HBITS && n0 > p_n_hi[code] + 4)
      $fatal(1, "model: the instant %g s lies %0d bits behind the transmitter: outside the bit history",
             tt, hist_top - nl);
    return n0;
  endfunction

  // the oldest bit index the sum may take, less one: the loop's bound n >= 0 and n > hist_top - HBITS (the ring
  // holds the last HBITS bits) taken as the one bound n > the larger of -1 and hist_top - HBITS
  function automatic longint bit_floor();
    return (hist_top - HBITS > -1) ? hist_top - HBITS : -1;
  endfunction

  // The window products' term at tt for Cs code c: sum_j g_c,j(u) prod_j, with its slope in u into dv (V/s).
  // n* is the last bit launched at or before tt - vt_t0 + ui/2 (before the first bit, n* and its instant continue
  // the launch schedule, n tx_ui), u = tt - t_(n*) - vt_t0; g linear between its samples u_i = -ui/2 + i pulse_dt,
  // held at the first and last outside them; the window's bits n* - W .. n* + W give the sign pattern whose sum
  // vt_tab holds. A bit before bit 0 does not exist: a product that takes it is 0, which is the mean of the sums
  // over both values of each such bit (so only the first bits of a run take more than one lookup).
  function automatic real fe_volterra(int c, real tt, longint nl, output real dv);
    real tc = tt - vt_t0[c] + half_ui;              // n* is the last bit launched at or before tc
    longint ns = hist_last_near(tc, nl - vt_nsh[c]);
    real tn, xu, v = 0.0, d = 0.0;
    int p = 0, miss = 0, i, npm = 0, q;
    bit last;
    dv = 0.0;
    if (ns >= longint'(fe_win)) begin
      // every bit of the window launched: its sign pattern, one lookup
      if (ns + longint'(fe_win) > hist_top)
        $fatal(1, "model: the bit history ends before the window of the instant %g s (the transmitter is behind)", tt);
      p = hist_w[int'(ns & HMASK)];
      xu = (tc - hist_t[int'(ns & HMASK)]) * inv_dt;   // u on the grid of g, in samples from u_0 = -ui/2
      if (xu <= 0.0) return vt_tab[c][p][0];
      i = $rtoi(xu);
      if (i >= vt_nu - 1) return vt_tab[c][p][vt_nu - 1];
      d = vt_tab[c][p][i + 1] - vt_tab[c][p][i];
      dv = d * inv_dt;
      return vt_tab[c][p][i] + (xu - real'(i)) * d;
    end
    // the first bits of a run: the window's bits before bit 0 do not exist
    if (ns + longint'(fe_win) > hist_top)
      $fatal(1, "model: the bit history ends before the window of the instant %g s (the transmitter is behind)", tt);
    if (ns < 0) begin
      ns = longint'($floor(tc / tx_ui));
      tn = real'(ns) * tx_ui;
    end else begin
      tn = hist_t[int'(ns & HMASK)];
    end
    for (int k = 0; k < fe_nbits; k++) begin
      automatic longint n = ns + k - fe_win;
      if (n < 0) miss |= 1 << k;
      else if (hist_b[int'(n & HMASK)] < 0) p |= 1 << k;
    end
    if (miss == fe_npat - 1) return 0.0;          // no bit of the window launched yet
    xu = (tc - tn) * inv_dt;
    i = (xu <= 0.0) ? -1 : $rtoi(xu);
    q = miss;
    do begin                                        // each value of the bits that do not exist (none: q = 0 once)
      automatic int pq = p | q;
      if (i < 0) v += vt_tab[c][pq][0];
      else if (i >= vt_nu - 1) v += vt_tab[c][pq][vt_nu - 1];
      else begin
        automatic real s = vt_tab[c][pq][i + 1] - vt_tab[c][pq][i];
        v += vt_tab[c][pq][i] + (xu - real'(i)) * s;
        d += s;
      end
      npm++;
      last = (q == 0);
      q = (q - 1) & miss;
    end while (!last);
    v = v / real'(npm);
    dv = d / real'(npm) * inv_dt;
    return v;
  endfunction

  // V(tt) = xdc_cs + sum_n b_n p_cs(tt - t_n) + the window products' term, over the bits from first_bit back to the
  // last whose pulse span [t_lo, t_hi] (p_t_lo, p_t_hi) still reaches tt, each pulse linear between its samples
  // (pulse_d: the segment's rise), and its slope sum_n b_n p'_cs(tt - t_n) + the products' slope in u into sl (V/s)
  function automatic real fe_v_slope(int code, real tt, longint nl, output real sl);
    real acc = xdc_cs[code];
    real sa = 0.0, vt, dv;
    real t_lo = p_t_lo[code];
    real t_hi = p_t_hi[code];
    longint n_end = bit_floor();
    for (longint n = first_bit(code, tt, nl); n > n_end; n--) begin
      real tau = tt - hist_t[int'(n & HMASK)];
      real u;
      int i;
      if (tau > t_hi) break;
      if (tau < t_lo) continue;
      u = tau * inv_dt;
      i = $rtoi(u);                                    // truncation: the floor, as u >= 0
      acc += hist_v[int'(n & HMASK)] * (pulse[code][i] + (u - real'(i)) * pulse_d[code][i]);
      sa += hist_v[int'(n & HMASK)] * pulse_d[code][i];
    end
    vt = fe_volterra(code, tt, nl, dv);
    sl = sa * inv_dt + dv;
    return acc + vt;
  endfunction

  // the same V without the slope, for the instants whose slope nothing reads (the jittered instant, the scan)
  function automatic real fe_v(int code, real tt, longint nl);
    real acc = xdc_cs[code];
    real dv, vt;
    real t_lo = p_t_lo[code];
    real t_hi = p_t_hi[code];
    longint n_end = bit_floor();
    for (longint n = first_bit(code, tt, nl); n > n_end; n--) begin
      real tau = tt - hist_t[int'(n & HMASK)];
      real u;
      int i;
      if (tau > t_hi) break;
      if (tau < t_lo) continue;
      u = tau * inv_dt;
      i = $rtoi(u);
      acc += hist_v[int'(n & HMASK)] * (pulse[code][i] + (u - real'(i)) * pulse_d[code][i]);
    end
    vt = fe_volterra(code, tt, nl, dv);
    return acc + vt;
  endfunction

  // one latch's share mu of the load modulation at tau (0 <= tau < 4 ui) after its clock's rising crossing:
  // linear between its samples at k pulse_dt, the sample after the last the first (the period's)
  function automatic real clk_mu(real tau);
    real xi = tau * inv_dt;
    int i = $rtoi(xi);
    if (i >= clk_n - 1) return clk_mod[clk_n - 1] + (tau - real'(clk_n - 1) * pulse_dt) / clk_seg *
                               (clk_mod[clk_n] - clk_mod[clk_n - 1]);
    return clk_mod[i] + (xi - real'(i)) * (clk_mod[i + 1] - clk_mod[i]);
  endfunction

  // the time from the last of a latch clock's crossings c0 < c1 (two latch cycles) at or before tt, modulo 4 ui
  // (before c0 or a period after c1: the clock taken as periodic)
  function automatic real clk_tau(real tt, real c0, real c1);
    real tau = tt - ((tt >= c1) ? c1 : c0);
    if (tau < -4.0 * clk_per || tau >= 4.0 * clk_per) return tau - clk_per * $floor(tau * inv_per);
    while (tau < 0.0) tau += clk_per;
    while (tau >= clk_per) tau -= clk_per;
    return tau;
  endfunction

  // the load modulation's factor at tt, 1 + sum over the nine latches of mu: ck[2k + s] the rising crossings of
  // data phase k's clock in latch cycles 2m and 2m + 1 (its h and l latch), ck[8 + s] the adaptive latch's
  function automatic real clk_factor(real tt, real ck [10]);
    real msum = 0.0, tau, mu;
    for (int k = 0; k < 4; k++) begin
      tau = clk_tau(tt, ck[2 * k], ck[2 * k + 1]);
      mu = clk_mu(tau);
      msum += mu + mu;
    end
    tau = clk_tau(tt, ck[8], ck[9]);
    mu = clk_mu(tau);
    msum += mu;
    return 1.0 + msum;
  endfunction

  // the latch's threshold at its input for a DAC output v (refp - refn): T(v) - T(0), T linear between the
  // threshold table's points (latch_thr at latch_thr_ref), its last segment extended, odd in v; while drifting the
  // table at the share f (each point linear between its ends)
  function automatic real thr_at(real v, bit drifting, real f);
    real a = (v < 0.0) ? -v : v;
    real r;
    int i = 0;
    if (!drifting) begin
      while (i < thr_n - 2 && a >= thr_ref[i + 1]) i++;
      r = thr_v[i] + (a - thr_ref[i]) * thr_k[i] - thr_v[0];
    end else begin
      real r0, r1, v0, v1;
      r1 = lerp(thr_ref_e[0][1], thr_ref_e[1][1], f);
      while (i < thr_n - 2 && a >= r1) begin i++; r1 = lerp(thr_ref_e[0][i + 1], thr_ref_e[1][i + 1], f); end
      r0 = lerp(thr_ref_e[0][i], thr_ref_e[1][i], f);
      v0 = lerp(thr_v_e[0][i], thr_v_e[1][i], f);
      v1 = lerp(thr_v_e[0][i + 1], thr_v_e[1][i + 1], f);
      r = v0 + (a - r0) * ((v1 - v0) / (r1 - r0)) - lerp(thr_v_e[0][0], thr_v_e[1][0], f);
    end
    return (v < 0.0) ? -r : r;
  endfunction

  // ---- drift: every item from block runs at a share f (0..1) of the ramp, linear from its _start to its _end
  // item; the corner's own items are not used while drifting
  function automatic real lerp(real a, real b, real f);
    return a + f * (b - a);
  endfunction

  function automatic real pi_delay_at(bit out_n, int code, bit drifting, real f);
    if (!drifting) return out_n ? pi_delay_n[code] : pi_delay_p[code];
    return out_n ? lerp(pi_n_e[0][code], pi_n_e[1][code], f) : lerp(pi_p_e[0][code], pi_p_e[1][code], f);
  endfunction

  function automatic real tsample_at(bit drifting, real f);
    return drifting ? lerp(tsample_e[0], tsample_e[1], f) : latch_tsample;
  endfunction

  function automatic real aperture_at(bit drifting, real f);
    return drifting ? lerp(aperture_e[0], aperture_e[1], f) : latch_aperture;
  endfunction

  function automatic real offset_at(int idx, bit drifting, real f);
    return drifting ? lerp(offset_e[0][idx], offset_e[1][idx], f) : latch_offset[idx];
  endfunction

  function automatic real dac_step_at(bit is_dlev, bit drifting, real f);
    if (!drifting) return is_dlev ? dlev_step : dac_step;
    return is_dlev ? lerp(dlev_e[0], dlev_e[1], f) : lerp(dac_e[0], dac_e[1], f);
  endfunction

  // The front end at share f, in steps of 1 / DRIFT_FE_STEPS: each code of drift_cs's pulse, xdc, noise, window
  // centre and window products written over the corner's (the products' sums at each sign pattern are linear in
  // the products' samples, so the ends' sums interpolated are the interpolated samples' sums), and its cursor
  // instant, height and span derived again (t_cursor, cursor_v, p_first, p_last: the sum, the bit mapping and
  // the measurements follow). The clock load modulation is the corner's through the ramp. Returns 1 where it
  // recomputed.
  function automatic bit drift_front_end(real f);
    int k = int'($floor(f * real'(DRIFT_FE_STEPS) + 0.5));
    real fq;
    if (k < 0) k = 0;
    if (k > DRIFT_FE_STEPS) k = DRIFT_FE_STEPS;
    if (k == drift_fe_step) return 0;
    drift_fe_step = k;
    fq = real'(k) / real'(DRIFT_FE_STEPS);
    for (int j = 0; j < n_drift_cs; j++) begin
      automatic int c = drift_cs_list[j];
      for (int i = 0; i < pulse_n; i++) pulse[c][i] = lerp(pulse_e[0][c][i], pulse_e[1][c][i], fq);
      xdc_cs[c] = lerp(xdc_e[0][c], xdc_e[1][c], fq);
      noise_rms_cs[c] = lerp(noise_e[0][c], noise_e[1][c], fq);
      vt_t0[c] = lerp(vt_t0_e[0][c], vt_t0_e[1][c], fq);
      vt_nsh[c] = longint'(vt_t0[c] / ui);
      for (int p = 0; p < fe_npat; p++)
        for (int i = 0; i < vt_nu; i++) vt_tab[c][p][i] = lerp(vt_tab_e[0][c][p][i], vt_tab_e[1][c][p][i], fq);
      if (!derive_pulse(c)) $fatal(1, "model: drift: the pulse of Cs %0d at share %g has no positive sample", c, fq);
    end
    return 1;
  endfunction

  // The Cs code whose front end a drifting lane takes for code cs: cs itself where it has ends; otherwise the
  // run stops (drift_strict), or, before the training that the run keeps, the nearest code with ends.
  function automatic int drift_code(int cs);
    int best = -1, bd = 0;
    if (drift_has[cs]) return cs;
    if (drift_strict)
      $fatal(1, "model: drift at Cs %0d, which has no drift ramp ends in the parameter set %s (its drift_cs: %s)",
             cs, params_path, drift_cs_text());
    for (int i = 0; i < n_drift_cs; i++) begin
      automatic int d = (drift_cs_list[i] > cs) ? drift_cs_list[i] - cs : cs - drift_cs_list[i];
      if (best < 0 || d < bd) begin best = drift_cs_list[i]; bd = d; end
    end
    return best;
  endfunction

  // ---- the excursion of a code during the ramp: lowest, highest, and where it is now; a 6-bit interpolator
  // code is unwrapped (each new code taken as the nearest step from the last, -32..+31 codes), so that its span
  // is the phase's travel in codes across the wrap
  typedef struct packed { int lo; int hi; int now; } span_t;

  function automatic span_t span_first(int v);
    span_t s;
    s.lo = v; s.hi = v; s.now = v;
    return s;
  endfunction

  function automatic span_t span_next(span_t s, int v);
    s.now = v;
    if (v < s.lo) s.lo = v;
    if (v > s.hi) s.hi = v;
    return s;
  endfunction

  function automatic span_t span_next_wrap(span_t s, int code);
    int dlt = (code - (s.now & 63)) & 63;
    return span_next(s, s.now + ((dlt >= 32) ? dlt - 64 : dlt));
  endfunction

  function automatic int span_of(span_t s);
    return s.hi - s.lo;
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
    hist_v[int'(n & HMASK)] = real'(b);
    hist_t[int'(n & HMASK)] = t;
    hist_top = n;
    hist_wp = (hist_wp >> 1) | ((b < 0) ? (1 << (fe_nbits - 1)) : 0);
    if (n >= longint'(fe_win)) hist_w[int'((n - longint'(fe_win)) & HMASK)] = hist_wp;
  endfunction

  // The index of the last bit launched at or before t (the history must reach past t); -1 before the first.
  function automatic longint hist_last_before(real t);
    return hist_last_near(t, longint'($floor(t / tx_ui)));
  endfunction

  // the same, its search started at bit g
  function automatic longint hist_last_near(real t, longint g);
    if (hist_top < 0) return -1;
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
