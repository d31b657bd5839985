// div2_m: the master-slave divide by two of ck0. The slave pair q moves at ck0's rising edge, the master pair
// qq at its falling edge (125 ps earlier than the slave's next move). Power-up state as the lane's: slave
// low, master high. In the cycle-based model ck_p is the bench clock's cycle (one rising edge a latch cycle);
// the ck2 clock that the deserialiser runs on is the slave pair inverted (ck2_p = q_n).
module div2_m (
  input  logic ck_p,
  output logic q_p,
  output logic q_n,
  output logic qq_p,
  output logic qq_n
);
  logic s = 1'b0, mq = 1'b1;
  always @(negedge ck_p) mq <= ~s;
  always @(posedge ck_p) s <= mq;
  assign q_p = s;
  assign q_n = ~s;
  assign qq_p = mq;
  assign qq_n = ~mq;
endmodule
