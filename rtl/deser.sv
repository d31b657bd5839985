// deser: ports ck2, rst_n, d[7:0], e[7:0], a[1:0] in (ck2 domain); clk_word, word_d[31:0], word_e[31:0],
//        word_a[7:0] out (words change at the clk_word falling edge, taken at its rising edge).
//
// Deserialiser of the slice's 2 GHz bus into 32-bit words at the 500 MHz word clock.
//
// - Every ck2 rising edge registers d[7:0], e[7:0] and a[1:0] (input register).
// - Four consecutive ck2 cycles c = 0..3 (c = 0 the earliest) form one word:
//     word_d[8c+k] = d[k] of cycle c,  word_e[8c+k] = e[k] of cycle c,
//     word_a[2c]   = a[0] of cycle c (taken with d[0], i.e. word bit 8c),
//     word_a[2c+1] = a[1] of cycle c (taken with d[4], i.e. word bit 8c+4),
//   so word_a[j] is the adaptive decision taken with data bit 4j, and word[0] is the earliest bit.
// - clk_word = ck2 / 4 is bit 1 of a 2-bit counter held in flip-flops (cnt_q), so it is glitch-free with a
//   50 % duty cycle. It is low while cnt_q = 0, 1 and high while cnt_q = 2, 3.
// - The output words are registered in the ck2 domain and change at the ck2 edge where cnt_q goes 3 -> 0, which
//   is the clk_word falling edge. The clk_word rising edge that takes a word comes two ck2 cycles (1 ns) after it
//   changed and two ck2 cycles before it changes again: 1 ns of setup and 1 ns of hold for the word-clock logic,
//   minus the clk_word insertion delay.
//
// Latency (checked by the testbench): a bus value registered at ck2 edge n is the value present at that edge.
//   Cycle 3 of a word (its latest byte) is registered at edge n, lands in the word register at edge n+1 and is taken
//   by the word-clock logic at the clk_word rising edge at edge n+3: 3 ck2 cycles = 1.5 ns = 24 bits.
//   Cycle 0 (the earliest byte) is registered 3 edges sooner: 6 ck2 cycles = 3 ns = 48 bits.
//   In word clocks: a word is taken at the first clk_word rising edge after its last byte is registered
//   (0.75 word clock after that byte), and 1.5 word clocks after its first byte.
//
// Asynchronous active-low reset rst_n on every flip-flop; after reset every output is 0.
`default_nettype none

module deser (
  input  logic        ck2,     // 2 GHz bus clock; every flip-flop here is on its rising edge
  input  logic        rst_n,   // asynchronous reset, active low
  input  logic [7:0]  d,       // data bus, d[0] the earliest bit of the cycle
  input  logic [7:0]  e,       // e[k]: the comparator of bit k that its previous bit did not select
  input  logic [1:0]  a,       // adaptive sampler: a[0] taken with d[0], a[1] with d[4]
  output logic        clk_word,// 500 MHz word clock = ck2 / 4, a flip-flop output, 50 % duty
  output logic [31:0] word_d,  // word_d[8c+k] = d[k] of cycle c, bit 0 the earliest
  output logic [31:0] word_e,  // word_e[8c+k] = e[k] of cycle c
  output logic [7:0]  word_a   // word_a[2c] = a[0], word_a[2c+1] = a[1] of cycle c (bit j taken with data bit 4j)
);

  // input register (ck2)
  logic [7:0]  din_d_q, din_e_q;
  logic [1:0]  din_a_q;
  // cycle counter, 0..3; clk_word = cnt_q[1]
  logic [1:0]  cnt_q, cnt_d;
  // collected cycles 0..2 of the word being formed: slot c holds cycle c
  logic [23:0] col_d_q, col_e_q, col_d_d, col_e_d;
  logic [5:0]  col_a_q, col_a_d;
  // output words
  logic [31:0] wd_q, we_q, wd_d, we_d;
  logic [7:0]  wa_q, wa_d;

  always_comb begin
    cnt_d   = cnt_q + 2'd1;
    col_d_d = col_d_q;
    col_e_d = col_e_q;
    col_a_d = col_a_q;
    wd_d    = wd_q;
    we_d    = we_q;
    wa_d    = wa_q;
    case (cnt_q)
      2'd0: begin col_d_d[7:0]   = din_d_q; col_e_d[7:0]   = din_e_q; col_a_d[1:0] = din_a_q; end
      2'd1: begin col_d_d[15:8]  = din_d_q; col_e_d[15:8]  = din_e_q; col_a_d[3:2] = din_a_q; end
      2'd2: begin col_d_d[23:16] = din_d_q; col_e_d[23:16] = din_e_q; col_a_d[5:4] = din_a_q; end
      default: begin
        wd_d = {din_d_q, col_d_q};
        we_d = {din_e_q, col_e_q};
        wa_d = {din_a_q, col_a_q};
      end
    endcase
  end

  always_ff @(posedge ck2 or negedge rst_n) begin
    if (!rst_n) begin
      din_d_q <= '0;
      din_e_q <= '0;
      din_a_q <= '0;
      cnt_q   <= '0;
      col_d_q <= '0;
      col_e_q <= '0;
      col_a_q <= '0;
      wd_q    <= '0;
      we_q    <= '0;
      wa_q    <= '0;
    end else begin
      din_d_q <= d;
      din_e_q <= e;
      din_a_q <= a;
      cnt_q   <= cnt_d;
      col_d_q <= col_d_d;
      col_e_q <= col_e_d;
      col_a_q <= col_a_d;
      wd_q    <= wd_d;
      we_q    <= we_d;
      wa_q    <= wa_d;
    end
  end

`ifdef STABAUD_FLOW_ASAP7
  // Only in the logic's OpenROAD flow (flow/config.mk defines the macro): clk_word leaves the counter through one
  // ASAP7 buffer cell (LVT, as the flow's cells), and the flow's constraints create clk_word (ck2 / 4) on this
  // cell's output pin: OpenROAD's clock tree builder is known to crash on a generated clock created on the
  // divider register's own output (sign-off's notes on closing a flow; not tried here), and a plain assignment
  // leaves no named pin after the register. Simulation, lint and the lint's generic synthesis take the
  // assignment below, which is the same logic.
  BUFx4_ASAP7_75t_L u_clk_word_buf (.A(cnt_q[1]), .Y(clk_word));
`else
  assign clk_word = cnt_q[1];
`endif
  assign word_d   = wd_q;
  assign word_e   = we_q;
  assign word_a   = wa_q;

endmodule

`default_nettype wire
