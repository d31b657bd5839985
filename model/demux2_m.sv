// demux2_m: the 1:2 demux. q0 takes the earlier of the two decisions of a ck2 cycle (latch cycle 2m), q1 the
// later (2m + 1); both change together at the rising edge of ck_p. In the cycle-based model both demux groups
// (A on the master pair, B on the slave pair) hand over at the same ck2 edge: what the design's two groups
// ensure, each stream sampled inside its valid window, is taken as met (docs/model.md).
module demux2_m (
  input  logic       ck_p,
  input  logic [1:0] din,          // [0] latch cycle 2m, [1] latch cycle 2m + 1
  output logic       q0,
  output logic       q1
);
  always @(posedge ck_p) begin
    q0 <= din[0];
    q1 <= din[1];
  end
endmodule
