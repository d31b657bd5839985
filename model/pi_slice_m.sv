// pi_slice_m: the 6-bit phase interpolator with its clock buffer's and latch clock pins' load, as the rising
// mid-supply crossings of the clkbuf outputs that out_p and out_n feed:
//     t_p = t_cki + pi_delay_p(U),   t_n = t_cki + pi_delay_n(U),
//     pi_delay(U) = pi_delay[U mod 64] + floor(U / 64) T,   T = 4 ui (one bench clock period)
// t_cki the bench cki_p rising crossing of the latch cycle, pi_delay_p/pi_delay_n the parameter file's
// tables (while drifting: linear between the _start and _end tables at the ramp's share drift_f).
// U is the code unwrapped, so that the phase moves on by one step, not back by a period, where the code
// wraps (63 -> 0): the data I interpolator (FOLLOW = 0) follows its own code one change at a time,
// U += ((code - U + 32) mod 64) - 32 at each rising edge of ck2; the Q and adaptive interpolators
// (FOLLOW = 1) take the code nearest the I one, U = U_ref + ((code - U_ref + 32) mod 64) - 32
// (Q at +16; the adaptive sampler within -32..+31 codes of the data phase, as its demux takes it).
// A code takes effect TAKE ck2 cycles (of 500 ps) after the logic sets it: the logic's clock to its pins (0.31
// to 0.43 ns after ck2 at the fast corner, 0.55 to 0.78 ns at the slow, in the flow's timing of the routed logic)
// and the interpolator's code path, which passes a code on to its integrators only once three samples of the
// pins, a period apart and the newest a period old, agree (4 to 5 periods of 250 ps, half a period more for the
// second integrator; circuits/pi_slice.sch): 1.3 to 2.2 ns in all, four ck2 cycles at the slow end. Each instance
// delays the code it is given by the same TAKE cycles, so that Q and the adaptive sampler move in the same cycle
// as I.
module pi_slice_m #(parameter bit FOLLOW = 0, parameter int TAKE = 4) (
  input  logic       ck2,
  input  logic [5:0] code,
  input  int         u_ref,
  input  real        t_cki [2],
  input  logic       drifting,
  input  real        drift_f,
  output int         u,
  output real        t_p [2],
  output real        t_n [2]
);
  import model_pkg::*;
  int u_own = -1000000;

  // the code as the integrators take it: TAKE ck2 cycles after it is set (I's own update below adds one edge)
  localparam int STAGES = FOLLOW ? TAKE : TAKE - 1;
  logic [5:0] pipe [STAGES];
  bit         filled = 1'b0;
  logic [5:0] code_d;
  always @(posedge ck2) begin
    pipe[0] <= code;
    for (int i = 1; i < STAGES; i++) pipe[i] <= filled ? pipe[i - 1] : code;
    filled <= 1'b1;
  end
  assign code_d = filled ? pipe[STAGES - 1] : code;

  function automatic int wrap_step(int from_u, logic [5:0] to_code);
    int dlt = (int'(to_code) - (from_u & 63)) & 63;
    return (dlt >= 32) ? dlt - 64 : dlt;
  endfunction

  if (FOLLOW == 0) begin : g_own
    always @(posedge ck2)
      if (u_own == -1000000) u_own <= int'(code_d);
      else u_own <= u_own + wrap_step(u_own, code_d);
    assign u = (u_own == -1000000) ? int'(code_d) : u_own;
  end else begin : g_follow
    assign u = u_ref + wrap_step(u_ref, code_d);
  end

  always_comb begin
    automatic int c = u & 63;
    automatic real turns = real'((u - c) / 64);
    for (int s = 0; s < 2; s++) begin
      t_p[s] = t_cki[s] + pi_delay_at(0, c, drifting, drift_f) + turns * 4.0 * ui;
      t_n[s] = t_cki[s] + pi_delay_at(1, c, drifting, drift_f) + turns * 4.0 * ui;
    end
  end
endmodule
