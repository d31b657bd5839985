// clkbuf_m: the local clock buffer (non-inverting). The interpolator tables of the parameter file are measured
// at the clkbuf outputs with the latch clock pins as load, so its delay is already inside them: the rising
// crossings in are the rising crossings out.
module clkbuf_m (
  input  real t_in  [2],
  output real t_out [2]
);
  always_comb for (int s = 0; s < 2; s++) t_out[s] = t_in[s];
endmodule
