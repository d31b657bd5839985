// tx_m: the bench transmitter. Its bits: PRBS7 (x^7 + x^6 + 1) or PRBS31 (x^31 + x^28 + 1), neither inverted,
// register all ones before the first bit (as python/stabaud/prbs.py), or mode frontend's bits from a file
// (model_pkg tx_file, its last bit held after it), or, from the bit launched after
// payload_on rises, a seeded random payload (model_pkg's xorshift64* seeded by payload_seed, its step written
// out here, the top bit of each output: a link trains on the PRBS, then carries traffic). Bit n is launched at
//     t_n = n tx_ui + A_sj sin(phi_n) + rj g_n,   phi_(n+1) = phi_n + 2 pi f_sj tx_ui,   g_n ~ N(0, 1) seeded
// tx_ui = ui / (1 + ppm 1e-6) (model_pkg, set by model_top): a positive ppm is a transmitter faster than the
// receive clocks (a shorter bit period), so the receiver's sampling phase must move earlier, ppm 1e-6 UI a bit.
// Each bit is written to the bit history (model_pkg) as b_n = +1 for a 1, -1 for a 0. Its 800 mVppd, 20 ps
// edges and 50 ohm are inside the pulse responses of the parameter file, which were taken from this
// transmitter. At each rising edge of the bench clock cki (one a latch cycle, ahead of the slice's ck2 edges at
// the same instant) it launches bits until the history reaches t_need (the latest instant that the slice will
// sample in the next cycle, plus a margin).
module tx_m (
  input  logic            cki,
  input  logic            sel31,        // 0: PRBS7, 1: PRBS31 (takes effect at the next bit)
  input  longint unsigned seed,         // seeds the random jitter
  input  logic            payload_on,   // 1: the random payload from the next bit launched, 0: the PRBS
  input  longint unsigned payload_seed, // seeds the random payload
  input  real             t_need,       // s: launch bits up to at least this instant
  input  real             sj_amp,       // s, sinusoidal jitter amplitude (peak; UIpp = 2 sj_amp / ui)
  input  real             sj_freq,      // Hz
  input  real             rj_rms        // s rms, random jitter of each launch instant
);
  import model_pkg::*;
  longint unsigned rng, rng_pay, pay_r;
  longint n_next = 0;
  logic [30:0] lfsr7 = 31'h7F, lfsr31 = 31'h7FFFFFFF;
  real phi = 0.0;
  bit seeded = 0;

  function automatic int next_bit(bit use31);
    int b;
    if (use31) begin
      b = lfsr31[30] ^ lfsr31[27];
      lfsr31 = {lfsr31[29:0], b[0]};
    end else begin
      b = lfsr7[6] ^ lfsr7[5];
      lfsr7 = {24'b0, lfsr7[5:0], b[0]};
    end
    return b;
  endfunction

  always @(posedge cki) begin
    if (!seeded) begin
      rng = rng_seed(seed, 1000);
      rng_pay = rng_seed(payload_seed, 3000);
      seeded = 1;
    end
    while (real'(n_next) * tx_ui <= t_need) begin
      automatic int b;
      automatic real t = real'(n_next) * tx_ui + sj_amp * $sin(phi);
      if (payload_on) begin
        // model_pkg's xorshift64* step, written out here: the top bit of its output
        rng_pay = rng_pay ^ (rng_pay >> 12);
        rng_pay = rng_pay ^ (rng_pay << 25);
        rng_pay = rng_pay ^ (rng_pay >> 27);
        pay_r = rng_pay * 64'h2545F4914F6CDD1D;
        b = pay_r[63] ? 1 : 0;
      end else if (tx_file_n > 0) begin
        // mode frontend's bit file (model_pkg tx_file): after its last bit that bit again
        b = tx_file[(n_next < longint'(tx_file_n)) ? int'(n_next) : tx_file_n - 1] ? 1 : 0;
      end else begin
        b = next_bit(sel31);
      end
      if (rj_rms > 0.0) t = t + rj_rms * gauss(rng);
      hist_put(n_next, b ? 1 : -1, t);
      phi = phi + 6.283185307179586 * sj_freq * tx_ui;
      if (phi > 6.283185307179586) phi = phi - 6.283185307179586;
      n_next++;
    end
  end
endmodule
