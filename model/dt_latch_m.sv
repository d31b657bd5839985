// dt_latch_m: the double-tail latch as a comparator. It samples at latch_tsample after its clk's rising
// mid-supply crossing (t_s = t_clk + latch_tsample; while drifting latch_tsample and the offset move linearly
// from their _start to their _end items at the share drift_f) and decides
//     q = 1  where  x(t_s) + v_latch > (refp - refn) + offset
// x the slicer input at t_s (ctle_m, noise included), offset this latch's input offset (latch_offset[IDX]),
// v_latch this latch's own input-referred noise draw for the decision (nz, from rx_slice_m; 0 unless model_pkg's
// latch_noise_on).
// The SR latch holds q for the cycle. Two decisions a ck2 cycle: slot 0 (latch cycle 2m) and slot 1 (2m + 1).
// margin = x + v_latch - (refp - refn) - offset, and margin_clean = x_clean - (refp - refn) - offset (noise-free),
// for the model's measurements.
module dt_latch_m #(parameter int IDX = 0) (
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
  always_comb
    for (int s = 0; s < 2; s++) begin
      t_s[s] = t_clk[s] + tsample_at(drifting, drift_f);
      margin[s] = x[s] + nz[s] - vref - offset_at(IDX, drifting, drift_f);
      margin_clean[s] = x_clean[s] - vref - offset_at(IDX, drifting, drift_f);
      q[s] = margin[s] > 0.0;
    end
endmodule
