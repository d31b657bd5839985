// dfe_sel_m: the speculative selector with its retiming latch, for the two decisions of a cycle:
//     d = sel ? h : l,   e = sel ? l : h,   r = d
// r is d captured by a latch transparent while the next phase's clock is high (circuits/rx_slice.spice); sel
// of phase k is r of phase k-1 (rx_slice_m wires it), so that sel is the decision of the bit before. In the
// cycle-based model the latch's timing (it takes d before its clock falls) is taken as met: r is d.
module dfe_sel_m (
  input  logic [1:0] h,
  input  logic [1:0] l,
  input  logic [1:0] sel,
  output logic [1:0] d,
  output logic [1:0] e,
  output logic [1:0] r
);
  always_comb
    for (int s = 0; s < 2; s++) begin
      d[s] = sel[s] ? h[s] : l[s];
      e[s] = sel[s] ? l[s] : h[s];
      r[s] = d[s];
    end
endmodule
