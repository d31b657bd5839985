// channel_m: the FR-4 channel with its pads, between tx_m and rx_term_m. The parameter file gives the pulse
// response of transmitter, channel, termination and CTLE together (taken at len_cm), so this block carries no
// response of its own: it holds the bits in flight. For each instant it gives the last bit launched at or
// before it (n_last) from the bit history; the bits whose pulses still reach that instant are n_last back to
// n_last - span (span = pulse_n pulse_dt / ui, the response's length). At its first clock it checks that the
// parameter set was taken at the requested channel length (len_cm_want; a negative value takes any).
module channel_m #(parameter int N = 10) (
  input  logic   ck2,
  input  real    t [N],            // s, instants at the slicer input
  input  real    len_cm_want,
  output longint n_last [N]
);
  import model_pkg::*;
  bit checked = 0;
  always @(posedge ck2)
    if (!checked) begin
      checked = 1;
      if (len_cm_want >= 0.0 && (len_cm - len_cm_want > 0.05 || len_cm_want - len_cm > 0.05))
        $fatal(1, "channel_m: the parameter set %s was taken on %g cm, the run asks for %g cm",
               params_path, len_cm, len_cm_want);
    end
  always_comb
    for (int i = 0; i < N; i++) n_last[i] = hist_last_before(t[i]);
endmodule
