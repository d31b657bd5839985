// tb_reset: the reset test of stabaud_logic in Icarus. The bench sets no initial value inside the logic: every
// flip-flop starts unknown. It drives the inputs, holds rst_n low for 20 ck2 cycles, releases it, and reads
// every output bit (clk_word, reg_rdata at every register address, and the codes and flags) during reset, at
// each of the 200 ck2 cycles (50 word clocks) after its release, and once 200 word clocks after those. It prints
// reset_unknowns = N: the output bits that were X or Z at any of those reads (0 passes). A second reset in
// mid-run is read during it, after 8 ck2 cycles of it, and 400 ck2 cycles (100 word clocks) after its release.
`timescale 1ps/1ps
module tb_reset;
  logic ck2;
  logic rst_n;
  logic [7:0] d, e;
  logic [1:0] a;
  logic clk_word;
  logic reg_we;
  logic [5:0] reg_addr;
  logic [31:0] reg_wdata, reg_rdata;
  logic [3:0] cs;
  logic [6:0] alpha, dlev;
  logic dlev_neg;
  logic [5:0] pii, piq, pia;
  logic done, failed;
  logic [3:0] fail_step;

  stabaud_logic dut (.*);

  initial begin ck2 = 1'b0; forever #250 ck2 = ~ck2; end   // 2 GHz

  // the data: a PRBS7 on d, its complement on e, a copy of d0/d4 on a (the values do not matter here)
  logic [6:0] lfsr;
  always @(posedge ck2) begin
    logic [7:0] v;
    for (int k = 0; k < 8; k++) begin v[k] = lfsr[6] ^ lfsr[5]; lfsr = {lfsr[5:0], v[k]}; end
    #10 d <= v; e <= ~v; a <= {v[4], v[0]};
  end

  logic [43:0] unknown;   // one flag per output bit but reg_rdata: 1 + 4 + 7 + 7 + 1 + 6 + 6 + 6 + 1 + 1 + 4 = 44
  logic [31:0] unknown_rd;
  int reads = 0;
  task automatic sample();
    logic [43:0] o;
    o = {clk_word, cs, alpha, dlev, dlev_neg, pii, piq, pia, done, failed, fail_step};
    for (int i = 0; i < 44; i++) if (o[i] === 1'bx || o[i] === 1'bz) unknown[i] = 1'b1;
    for (int ad = 0; ad < 64; ad++) begin
      reg_addr = 6'(ad); #1;
      for (int i = 0; i < 32; i++) if (reg_rdata[i] === 1'bx || reg_rdata[i] === 1'bz) unknown_rd[i] = 1'b1;
    end
    reads++;
  endtask

  function automatic int count_ones(input logic [75:0] v);
    int n;
    n = 0;
    for (int i = 0; i < 76; i++) if (v[i] === 1'b1) n++;
    return n;
  endfunction

  initial begin
    unknown = '0; unknown_rd = '0;
    lfsr = 7'h55;
    #100;
    rst_n = 1'b0; reg_we = 1'b0; reg_addr = 6'd0; reg_wdata = 32'd0; d = 8'd0; e = 8'd0; a = 2'd0;
    repeat (20) @(posedge ck2);
    #100 sample();
    rst_n = 1'b1;
    repeat (200) begin @(posedge ck2); #100 sample(); end
    repeat (4 * 200) @(posedge ck2);
    #100 sample();
    // a reset in mid-run
    #37 rst_n = 1'b0;
    #13 sample();
    repeat (8) @(posedge ck2);
    #100 sample();
    rst_n = 1'b1;
    repeat (400) @(posedge ck2);
    #100 sample();
    $display("reset reads: %0d (every output bit and every register address each)", reads);
    $display("reset_unknowns = %0d", count_ones({unknown, unknown_rd}));
    $finish;
  end
endmodule
