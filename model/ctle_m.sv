// ctle_m: the two-stage CTLE at Cs code cs, as its slicer-input voltage at given instants, the latches' input
// load included (docs/model.md, section Front end):
//     V(t) = xdc_cs + sum_n b_n p_cs(t - t_n) + sum_j g_cs,j(u) prod_{i in mask_j} b_(n* + i - W)
//     x(t) = V(t) (1 + sum_l mu((t - t_clk,l) mod 4 ui)) + v_noise
// b_n = +-1 the bits launched at t_n (model_pkg bit history, n from the last bit launched at or before t back
// over the pulse's span: the bits in flight, found at each evaluation), p_cs the pulse response of transmitter,
// channel, termination and CTLE at code cs (parameter file, pulse_dt steps, linear between samples, 0 before
// launch and after pulse_n samples), xdc_cs its DC part, the products of the window's bits around n* (the last
// bit launched at or before t - vt_t0_cs + ui/2) with their weights g over u = t - t_(n*) - vt_t0_cs (model_pkg
// fe_volterra), and the factor of the nine latches' clock load (model_pkg clk_factor: each latch's share mu at
// the time since its clock's last rising crossing, t_ck from rx_slice_m), given out as fmod for each instant.
// v_noise is the front end's input-referred noise at the slicer input, added after the factor: Gaussian,
// noise_rms_cs rms, one seeded draw for each instant (the h and l latches of a phase see the same draw). Where
// model_pkg's clock_jitter_on is set (mode jtol), V is taken at the instant moved by a seeded Gaussian draw of
// clock_jitter rms (the receive clock's jitter at the latch clock: one draw an instant, which the h and l
// latches of a phase share, as they share the clock), with the factor of the unmoved instant (the latches'
// clocks move with it). Evaluated at the falling edge of ck2 for the cycle's instants; x_clean is x without the
// noise and the clock jitter, dxdt its slope at the instant (the factor times dV/dt: sum_n b_n p'_cs(t - t_n), the
// segment of each pulse between its samples, and the products' slope in u; V/s), x_scan the noise-free
// V(t + scan_off) times the factor of the unmoved instant t (the eye scan moves the clocks, and the load with
// them), computed only where scan_en is set; the slope is summed only where it is read (x_clean's instant). What
// the sum takes of each pulse (its span's ends, in s and in UIs, and each segment's rise) is derived with the
// pulse (model_pkg derive_pulse), not at each instant. While drifting (the drift ramp, or mode codes at a share)
// p_cs, xdc_cs, noise_rms_cs, vt_t0_cs and the products' weights are the ends' at the share drift_f (model_pkg
// drift_front_end: recomputed in steps of 1 / DRIFT_FE_STEPS, with the cursor instant and span of each pulse),
// and a Cs code without ends stops the run once the kept training has started (model_pkg drift_code).
module ctle_m #(parameter int N = 10, parameter int NS = 8) (
  input  logic            ck2,
  input  logic [3:0]      cs,
  input  logic            drifting,
  input  real             drift_f,
  input  real             t [N],
  input  real             t_ck [10],  // s, the latch clocks' rising crossings (model_pkg clk_factor)
  input  logic            noise_en,
  input  longint unsigned seed,
  input  logic            scan_en,
  input  real             scan_off,   // s
  output real             x [N],
  output real             x_clean [N],
  output real             dxdt [N],
  output real             x_scan [NS],
  output real             fmod [N]    // the clock load's factor at each instant
);
  import model_pkg::*;
  longint unsigned rng, rng_j;
  bit seeded = 0;
  int n_inst = N;

  always @(negedge ck2) begin
    automatic int code = int'(cs);
    if (!seeded) begin rng = rng_seed(seed, 2000); rng_j = rng_seed(seed, 2500); seeded = 1; end
    if (drifting) begin
      void'(drift_front_end(drift_f));
      code = drift_code(code);
    end
    // each call its own statement, so that Verilator inlines it as statements with its own locals; the loop's
    // bound a variable, so that it is not unrolled into ten copies (which Verilator splits over C++ functions,
    // where the sums' locals become members)
    for (int i = 0; i < n_inst; i++) begin
      automatic real sl, fm, v, tj;
      automatic longint nl;
      fm = clk_factor(t[i], t_ck);
      fmod[i] = fm;
      // the bits in flight at the instant: back from the last one launched at or before it (model_pkg bit history)
      nl = hist_last_before(t[i]);
      v = fe_v_slope(code, t[i], nl, sl);
      x_clean[i] = v * fm;
      dxdt[i] = sl * fm;
      if (clock_jitter_on) begin
        tj = t[i] + clock_jitter * gauss(rng_j);
        nl = hist_last_before(tj);
        v = fe_v(code, tj, nl);
        x[i] = v * fm;
      end else begin
        x[i] = x_clean[i];
      end
      if (noise_en) x[i] = x[i] + noise_rms_cs[code] * gauss(rng);
    end
    if (scan_en)
      for (int i = 0; i < NS; i++) begin
        automatic real ts = t[i] + scan_off, v;
        automatic longint nl;
        nl = hist_last_before(ts);
        v = fe_v(code, ts, nl);
        x_scan[i] = v * fmod[i];
      end
  end
endmodule
