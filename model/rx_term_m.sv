// rx_term_m: the 50 ohm termination (a side) to a common-mode node at 5/7 vdd. Its differential effect is
// inside the pulse responses of the parameter file (transmitter, channel, termination and CTLE taken together
// by the block runs), so the differential path passes through unchanged here: the instants in are the
// instants out. It gives the pads' common mode, which the CTLE's first stage sits on.
module rx_term_m #(parameter int N = 10) (
  input  real t_in  [N],
  output real t_out [N],
  output real vcm_pad              // V, 5/7 vdd
);
  import model_pkg::*;
  always_comb begin
    for (int i = 0; i < N; i++) t_out[i] = t_in[i];
    vcm_pad = vdd * 5.0 / 7.0;
  end
endmodule
