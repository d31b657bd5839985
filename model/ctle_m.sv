// ctle_m: the two-stage CTLE at Cs code cs, as its slicer-input voltage at given instants:
//     x(t) = xdc_cs + sum_n b_n p_cs(t - t_n) + v_noise
// b_n = +-1 the bits launched at t_n (model_pkg bit history, n from channel_m's n_last back over the pulse's
// span), p_cs the pulse response of transmitter, channel, termination and CTLE at code cs (parameter file,
// pulse_dt steps, linear between samples, 0 before launch and after pulse_n samples), xdc_cs its DC part,
// v_noise the front end's input-referred noise at the slicer input: Gaussian, noise_rms_cs rms, one seeded
// draw for each instant (the h and l latches of a phase see the same draw). Where model_pkg's clock_jitter_on
// is set (mode jtol), x is taken at the instant moved by a seeded Gaussian draw of clock_jitter rms (the
// receive clock's jitter at the latch clock: one draw an instant, which the h and l latches of a phase share,
// as they share the clock). Evaluated at the falling edge of ck2 for the cycle's instants; x_clean is x
// without the noise and the clock jitter, dxdt its slope at the instant (sum_n b_n p'_cs(t - t_n), V/s, the
// segment of each pulse between its samples), x_scan the noise-free x at t + scan_off (the eye scan),
// computed only where scan_en is set. While drifting (the drift ramp, or mode codes at a share)
// p_cs, xdc_cs and noise_rms_cs are the ends' at the share drift_f (model_pkg drift_front_end: recomputed in
// steps of 1 / DRIFT_FE_STEPS, with the cursor instant and span of each pulse), and a Cs code without ends
// stops the run once the kept training has started (model_pkg drift_code).
module ctle_m #(parameter int N = 10, parameter int NS = 8) (
  input  logic            ck2,
  input  logic [3:0]      cs,
  input  logic            drifting,
  input  real             drift_f,
  input  real             t [N],
  input  longint          n_last [N],
  input  logic            noise_en,
  input  longint unsigned seed,
  input  logic            scan_en,
  input  real             scan_off,   // s
  output real             x [N],
  output real             x_clean [N],
  output real             dxdt [N],
  output real             x_scan [NS]
);
  import model_pkg::*;
  longint unsigned rng, rng_j;
  bit seeded = 0;
  real slope;                           // dx/dt of the last slicer_x call

  function automatic real slicer_x(int code, real tt, longint nl);
    real acc = xdc_cs[code];
    real sl = 0.0;
    real t_lo = real'(p_first[code]) * pulse_dt;     // the pulse's span that the sum takes (model_pkg)
    real t_hi = real'(p_last[code]) * pulse_dt;
    longint n0;
    if (nl >= hist_top && hist_top >= 0)
      $fatal(1, "ctle_m: the bit history ends before the instant %g s (the transmitter is behind)", tt);
    // the newest bit that can reach tt: launched at or before tt - t_lo (jitter: start a bit later and skip)
    n0 = nl - longint'(t_lo / ui) + 2;
    if (n0 > nl) n0 = nl;
    // the oldest bit that can reach tt must still be in the history (a phase rotated far from the data's)
    if (n0 - longint'(t_hi / ui) - 4 <= hist_top - HBITS && n0 > longint'(t_hi / ui) + 4)
      $fatal(1, "ctle_m: the instant %g s lies %0d bits behind the transmitter: outside the bit history",
             tt, hist_top - nl);
    for (longint n = n0; n >= 0 && n > hist_top - HBITS; n--) begin
      real tau = tt - hist_t[int'(n & HMASK)];
      real u;
      int i;
      if (tau > t_hi) break;
      if (tau < t_lo) continue;
      u = tau * inv_dt;
      i = $rtoi(u);                                    // truncation: the floor, as u >= 0
      acc += real'(hist_b[int'(n & HMASK)]) *
             (pulse[code][i] + (u - real'(i)) * (pulse[code][i + 1] - pulse[code][i]));
      sl += real'(hist_b[int'(n & HMASK)]) * (pulse[code][i + 1] - pulse[code][i]);
    end
    slope = sl * inv_dt;
    return acc;
  endfunction

  always @(negedge ck2) begin
    automatic int code = int'(cs);
    if (!seeded) begin rng = rng_seed(seed, 2000); rng_j = rng_seed(seed, 2500); seeded = 1; end
    if (drifting) begin
      void'(drift_front_end(drift_f));
      code = drift_code(code);
    end
    for (int i = 0; i < N; i++) begin
      x_clean[i] = slicer_x(code, t[i], n_last[i]);
      dxdt[i] = slope;
      if (clock_jitter_on) begin
        automatic real tj = t[i] + clock_jitter * gauss(rng_j);
        x[i] = slicer_x(code, tj, hist_last_before(tj));
      end else begin
        x[i] = x_clean[i];
      end
      if (noise_en) x[i] = x[i] + noise_rms_cs[code] * gauss(rng);
    end
    if (scan_en)
      for (int i = 0; i < NS; i++)
        x_scan[i] = slicer_x(code, t[i] + scan_off, hist_last_before(t[i] + scan_off));
  end
endmodule
