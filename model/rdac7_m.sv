// rdac7_m: the 7-bit resistor-ladder DAC, outp - outn = (neg ? -1 : +1) code step, step = dac_step (the
// +-alpha DAC, DLEV = 0) or dlev_step (the adaptive threshold DAC, DLEV = 1) from the parameter file; while
// drifting, the step moves linearly from its _start to its _end item at the share drift_f.
module rdac7_m #(parameter bit DLEV = 0) (
  input  logic [6:0] c,
  input  logic       neg,
  input  logic       drifting,
  input  real        drift_f,
  output real        v             // V, outp - outn
);
  import model_pkg::*;
  always_comb v = (neg ? -1.0 : 1.0) * real'(c) * dac_step_at(DLEV, drifting, drift_f);
endmodule
