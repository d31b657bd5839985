// dt_latch_m: the double-tail latch as a comparator. It samples at latch_tsample after its clk's rising
// mid-supply crossing (t_s = t_clk + latch_tsample; while drifting latch_tsample and the offset move linearly
// from their _start to their _end items at the share drift_f) and decides
//     q = 1  where  x(t_s) + v_latch > T(refp - refn) - T(0) + offset
// x the slicer input at t_s (ctle_m, noise included), T the latch's input flip point against its reference
// difference (model_pkg thr_at: the parameter file's threshold table, linear between its points, its last segment
// extended, odd in refp - refn; while drifting the table's points at the share drift_f), offset this latch's input
// offset (latch_offset[IDX]), v_latch this latch's own input-referred noise draw for the decision (nz, from
// rx_slice_m; 0 unless model_pkg's latch_noise_on).
// The threshold is reckoned once a ck2 cycle, at its falling edge. The SR latch holds q for the cycle. Two
// decisions a ck2 cycle: slot 0 (latch cycle 2m) and slot 1 (2m + 1).
// margin = x + v_latch - threshold - offset, and margin_clean = x_clean - threshold - offset (noise-free), for
// the model's measurements.
module dt_latch_m #(parameter int IDX = 0) (
  input  logic ck2,                // the slice's ck2: the threshold taken at its falling edge, with the instants' x
  input  real  t_clk [2],          // s, clk rising crossings
  input  logic drifting,
  input  real  drift_f,
  input  real  x [2],              // V, slicer input at t_s
  input  real  x_clean [2],        // V, the same without the noise
  input  real  vref,               // V, refp - refn
  input  real  nz [2],             // V, this latch's input-referred noise draw for each decision
  output real  t_s [2],            // s, sampling instants
  output logic [1:0] q,
  output real  margin [2],
  output real  margin_clean [2]
);
  import model_pkg::*;
  // V, the threshold at the latch's input, T(vref) - T(0): taken at ck2's falling edge, where ctle_m takes the
  // cycle's x (the codes and the ramp's share change at the rising edge only), so that it is reckoned once a cycle
  real thr = 0.0;
  always @(negedge ck2) thr = thr_at(vref, drifting, drift_f);
  always_comb
    for (int s = 0; s < 2; s++) begin
      t_s[s] = t_clk[s] + tsample_at(drifting, drift_f);
      margin[s] = x[s] + nz[s] - thr - offset_at(IDX, drifting, drift_f);
      margin_clean[s] = x_clean[s] - thr - offset_at(IDX, drifting, drift_f);
      q[s] = margin[s] > 0.0;
    end
endmodule
