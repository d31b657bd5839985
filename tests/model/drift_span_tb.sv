// drift_span_tb: the drift ramp's excursion figures (model_pkg span_t) on known sequences of codes, printed as
// `name = value` lines for tests/python/test_model_drift_span.py. Not part of the model.
module drift_span_tb;
  import model_pkg::*;
  // pii up across the wrap (63 -> 0) and back: unwrapped 60 .. 67, a span of 7 (the wrapped codes span 63)
  int up [12] = '{60, 61, 62, 63, 0, 1, 2, 1, 0, 63, 0, 3};
  // pia down across the wrap: 2, 1, 0, 63, 62, 61 unwrapped 2 .. -3, then back to 0: a span of 5
  int down [8] = '{2, 1, 0, 63, 62, 61, 62, 0};
  // a signed level (dlev_neg giving the sign): -3 .. 12
  int lev [6] = '{4, -3, 0, 12, 7, 7};
  // a step of 32 codes is taken as -32 (the nearest step is -32..+31)
  int half [3] = '{10, 42, 43};
  initial begin
    span_t s;
    s = span_first(up[0]);
    for (int i = 1; i < 12; i++) s = span_next_wrap(s, up[i]);
    $display("up_span = %0d", span_of(s));
    $display("up_lo = %0d", s.lo);
    $display("up_hi = %0d", s.hi);
    $display("up_now = %0d", s.now);
    s = span_first(down[0]);
    for (int i = 1; i < 8; i++) s = span_next_wrap(s, down[i]);
    $display("down_span = %0d", span_of(s));
    $display("down_lo = %0d", s.lo);
    $display("down_now = %0d", s.now);
    s = span_first(lev[0]);
    for (int i = 1; i < 6; i++) s = span_next(s, lev[i]);
    $display("lev_span = %0d", span_of(s));
    $display("lev_lo = %0d", s.lo);
    s = span_first(half[0]);
    for (int i = 1; i < 3; i++) s = span_next_wrap(s, half[i]);
    $display("half_lo = %0d", s.lo);
    $display("half_span = %0d", span_of(s));
    $finish;
  end
endmodule
