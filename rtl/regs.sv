// regs: the register block on the word clock. The map (address, field, bits, reset value, access, meaning) is
// the table "Register map" of docs/logic.md; this file follows it. Writes take effect at the clk_word rising
// edge with reg_we = 1; reads are combinational: reg_rdata shows the register at reg_addr in the same word
// clock. Bits that a register does not define read 0; writes to read-only registers are ignored.
// W1P fields: writing 1 gives a pulse of one word clock; they read 0.
// Writes that the registers can't hold are never truncated: a time-out or VERIFY_WORDS above its 20-bit counter's
// largest value (1,048,575 words) saturates there and sets STATUS.reg_sat; a CDR_GAINS write with
// ki_shift < kp_shift + 4 (GAIN_GAP) is refused, the gains keep their values and STATUS.gains_refused is set.
// Both flags stay until CTRL.flags_clear or reset.
// The CDR gains' bound, ki_shift >= kp_shift + 4: the integral gain at most 1/16 of the proportional gain a
// vote. The loop (cdr_filter's header: K = 3.2 to 6.4 votes a code, one update a word, the phase accumulator
// behind the filter) with D words of latency from the sampling phase to the votes has the characteristic
// polynomial (z - 1)^2 z^D + K (2^-kp (z - 1) + 2^-ki z). Its roots at K = 3.2 and 6.4 and D = 4 (the header's
// loop latency; D = 3 and 5 worked too; tests/python/test_cdr_gain_bound.py): ki = kp + 2 is unstable (a root
// outside the unit circle) at every kp from 5 to 9 at D = 4 and 5; kp + 3 is the edge, stable at D = 4 from kp 5
// on, unstable at D = 5 and kp 5; kp + 4 is stable at every kp from 5 to 11 at D = 3, 4 and 5, one shift (a
// factor of 2 of integral gain) inside the edge. The reset gains (6, 13) sit at kp + 7. Not the damping bound of
// the continuous-time estimate, sqrt(K) / 2 * 2^((ki - 2 kp) / 2) >= about 1 (ki >= 2 kp): it ignores the
// latency, so it accepts pairs the latency makes unstable (kp 3, ki 6) and refuses every kp above 7 (kp_shift's
// top bit), whose loops are stable, only slower and less damped. Not enforced: the proportional gain's own limit
// (in the same roots kp 4 is unstable at D = 4 for every ki): a bang-bang loop's proportional step is clamped to a
// code a word, so too high a gain dithers more and does not run away.
module regs (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               reg_we,
  input  logic [5:0]         reg_addr,
  input  logic [31:0]        reg_wdata,
  output logic [31:0]        reg_rdata,
  // control
  output logic [1:0]         mode,
  output logic               prbs_sel31,
  output logic               lol_retrain,   // background mode retrains on a loss of lock
  output logic               restart,       // W1P
  output logic               prbs_clear,    // W1P
  output logic               flags_clear,   // W1P: loss-of-lock counter and causes, register flags
  output logic [3:0]         ovr_cs,
  output logic [6:0]         ovr_alpha,
  output logic [6:0]         ovr_dlev,
  output logic               ovr_dlev_neg,
  output logic [5:0]         ovr_pii,
  output logic [5:0]         ovr_pia,
  output logic [3:0]         cs_init,
  output logic [6:0]         alpha_init,
  output logic [3:0]         kp_shift,
  output logic [3:0]         ki_shift,
  output logic [19:0]        verify_words,
  output logic [19:0]        to_acq,
  output logic [19:0]        to_adapt,
  output logic [19:0]        to_settle,
  output logic [19:0]        to_verify,
  // status and read-back
  input  logic               done,
  input  logic               failed,
  input  logic [3:0]         fail_step,
  input  logic [3:0]         train_state,
  input  logic               prbs_locked,
  input  logic               adapt_busy,
  input  logic               adapt_done,
  input  logic               xing_edge,
  input  logic [3:0]         adapt_state,
  input  logic               dlev_sat,
  input  logic               range_fail,
  input  logic [15:0]        sat_mask,
  input  logic               lol,           // a loss of lock since this training's done
  input  logic [15:0]        lol_count,     // windows with a loss of lock, since reset or flags_clear
  input  logic [3:0]         lol_causes,    // the causes seen, since reset or flags_clear
  input  logic [3:0]         cs,
  input  logic [6:0]         alpha,
  input  logic [6:0]         dlev,
  input  logic               dlev_neg,
  input  logic [5:0]         pii,
  input  logic [5:0]         piq,
  input  logic [5:0]         pia,
  input  logic signed [5:0]  pia_off,
  input  logic [19:0]        step_count,
  input  logic [47:0]        bit_count,
  input  logic [31:0]        err_count,
  input  logic signed [17:0] thick_best,
  input  logic signed [16:0] vamp,
  input  logic signed [16:0] cdr_integ,
  input  logic [15:0]        track_cycles,
  input  logic [4:0]         pd_early,
  input  logic [4:0]         pd_late,
  input  logic [20:0]        cdr_phase
);
  localparam logic [5:0] A_CTRL     = 6'h00, A_STATUS   = 6'h01, A_CS       = 6'h02, A_ALPHA    = 6'h03,
                         A_DLEV     = 6'h04, A_PII      = 6'h05, A_PIA      = 6'h06, A_STEPCNT  = 6'h07,
                         A_OVR_CS   = 6'h08, A_OVR_AL   = 6'h09, A_OVR_DLEV = 6'h0A, A_OVR_PII  = 6'h0B,
                         A_OVR_PIA  = 6'h0C, A_INIT     = 6'h0D, A_CDR      = 6'h0E, A_VERIFY   = 6'h0F,
                         A_TO_ACQ   = 6'h10, A_TO_ADAPT = 6'h11, A_TO_SETL  = 6'h12, A_TO_VER   = 6'h13,
                         A_BITS_LO  = 6'h14, A_BITS_HI  = 6'h15, A_ERRS     = 6'h16, A_ERRS_NOW = 6'h17,
                         A_THICK    = 6'h18, A_VAMP     = 6'h19, A_INTEG    = 6'h1A, A_TRACK    = 6'h1B,
                         A_SCRATCH  = 6'h1C, A_PD       = 6'h1D, A_PHASE    = 6'h1E, A_ID       = 6'h1F,
                         A_SAT_CS   = 6'h20, A_LOL      = 6'h21;
  localparam logic [31:0] ID_VALUE = 32'h5AB0_0002;

  logic [31:0] bits_snap_lo;
  logic [15:0] bits_snap_hi;
  logic [31:0] errs_snap;
  logic [31:0] scratch;
  logic        snap;
  logic        reg_sat;       // a write saturated (STATUS.reg_sat)
  logic        gains_refused; // a CDR_GAINS write refused (STATUS.gains_refused)

  // a 20-bit counter's register: the written value, or the counter's largest value when it does not fit
  localparam logic [31:0] W20_MAX = 32'h000F_FFFF;
  function automatic logic [19:0] sat20(input logic [31:0] v);
    return (v > W20_MAX) ? 20'hFFFFF : v[19:0];
  endfunction
  logic wr_big;              // this write is to a 20-bit register and does not fit
  assign wr_big = reg_we && (reg_wdata > W20_MAX) &&
                  (reg_addr == A_VERIFY || reg_addr == A_TO_ACQ || reg_addr == A_TO_ADAPT ||
                   reg_addr == A_TO_SETL || reg_addr == A_TO_VER);
  localparam logic [4:0] GAIN_GAP = 5'd4;   // ki_shift >= kp_shift + GAIN_GAP (header)
  logic wr_gains_bad;        // a CDR_GAINS write with ki_shift < kp_shift + 4
  assign wr_gains_bad = reg_we && (reg_addr == A_CDR) && ({1'b0, reg_wdata[7:4]} < {1'b0, reg_wdata[3:0]} + GAIN_GAP);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      mode <= 2'd0; prbs_sel31 <= 1'b0; lol_retrain <= 1'b0; restart <= 1'b0; prbs_clear <= 1'b0; snap <= 1'b0;
      flags_clear <= 1'b0; reg_sat <= 1'b0; gains_refused <= 1'b0;
      ovr_cs <= 4'd15; ovr_alpha <= 7'd38; ovr_dlev <= 7'd0; ovr_dlev_neg <= 1'b0;
      ovr_pii <= 6'd0; ovr_pia <= 6'd0; cs_init <= 4'd8; alpha_init <= 7'd38;  // Cs 8: docs/logic.md, adapt
      kp_shift <= 4'd6; ki_shift <= 4'd13; verify_words <= 20'd4096;   // VERIFY_WORDS: docs/logic.md, train_seq
      to_acq <= 20'd100000; to_adapt <= 20'd400000; to_settle <= 20'd50000; to_verify <= 20'd200000;
      scratch <= '0; bits_snap_lo <= '0; bits_snap_hi <= '0; errs_snap <= '0;
    end else begin
      restart <= 1'b0; prbs_clear <= 1'b0; snap <= 1'b0; flags_clear <= 1'b0;
      if (flags_clear) begin reg_sat <= 1'b0; gains_refused <= 1'b0; end
      if (wr_big)       reg_sat <= 1'b1;
      if (wr_gains_bad) gains_refused <= 1'b1;
      if (snap) begin bits_snap_lo <= bit_count[31:0]; bits_snap_hi <= bit_count[47:32]; errs_snap <= err_count; end
      if (reg_we) begin
        case (reg_addr)
          A_CTRL: begin
            mode <= reg_wdata[1:0]; prbs_sel31 <= reg_wdata[2]; lol_retrain <= reg_wdata[3];
            restart <= reg_wdata[8]; prbs_clear <= reg_wdata[9]; snap <= reg_wdata[10]; flags_clear <= reg_wdata[11];
          end
          A_OVR_CS:   ovr_cs <= reg_wdata[3:0];
          A_OVR_AL:   ovr_alpha <= reg_wdata[6:0];
          A_OVR_DLEV: begin ovr_dlev <= reg_wdata[6:0]; ovr_dlev_neg <= reg_wdata[7]; end
          A_OVR_PII:  ovr_pii <= reg_wdata[5:0];
          A_OVR_PIA:  ovr_pia <= reg_wdata[5:0];
          A_INIT:     begin cs_init <= reg_wdata[3:0]; alpha_init <= reg_wdata[14:8]; end
          A_CDR:      if (!wr_gains_bad) begin kp_shift <= reg_wdata[3:0]; ki_shift <= reg_wdata[7:4]; end
          A_VERIFY:   verify_words <= sat20(reg_wdata);
          A_TO_ACQ:   to_acq <= sat20(reg_wdata);
          A_TO_ADAPT: to_adapt <= sat20(reg_wdata);
          A_TO_SETL:  to_settle <= sat20(reg_wdata);
          A_TO_VER:   to_verify <= sat20(reg_wdata);
          A_SCRATCH:  scratch <= reg_wdata;
          default: ;
        endcase
      end
    end
  end

  always_comb begin
    case (reg_addr)
      A_CTRL:     reg_rdata = {28'd0, lol_retrain, prbs_sel31, mode};
      A_STATUS:   reg_rdata = {7'd0, gains_refused, reg_sat, lol, range_fail, dlev_sat, adapt_state, xing_edge, adapt_done, adapt_busy,
                               prbs_locked, train_state, fail_step, 2'd0, failed, done};
      A_CS:       reg_rdata = {28'd0, cs};
      A_ALPHA:    reg_rdata = {25'd0, alpha};
      A_DLEV:     reg_rdata = {24'd0, dlev_neg, dlev};
      A_PII:      reg_rdata = {18'd0, piq, 2'd0, pii};
      A_PIA:      reg_rdata = {18'd0, pia_off, 2'd0, pia};
      A_STEPCNT:  reg_rdata = {12'd0, step_count};
      A_OVR_CS:   reg_rdata = {28'd0, ovr_cs};
      A_OVR_AL:   reg_rdata = {25'd0, ovr_alpha};
      A_OVR_DLEV: reg_rdata = {24'd0, ovr_dlev_neg, ovr_dlev};
      A_OVR_PII:  reg_rdata = {26'd0, ovr_pii};
      A_OVR_PIA:  reg_rdata = {26'd0, ovr_pia};
      A_INIT:     reg_rdata = {17'd0, alpha_init, 4'd0, cs_init};
      A_CDR:      reg_rdata = {24'd0, ki_shift, kp_shift};
      A_VERIFY:   reg_rdata = {12'd0, verify_words};
      A_TO_ACQ:   reg_rdata = {12'd0, to_acq};
      A_TO_ADAPT: reg_rdata = {12'd0, to_adapt};
      A_TO_SETL:  reg_rdata = {12'd0, to_settle};
      A_TO_VER:   reg_rdata = {12'd0, to_verify};
      A_BITS_LO:  reg_rdata = bits_snap_lo;
      A_BITS_HI:  reg_rdata = {16'd0, bits_snap_hi};
      A_ERRS:     reg_rdata = errs_snap;
      A_ERRS_NOW: reg_rdata = err_count;
      A_THICK:    reg_rdata = 32'(thick_best);
      A_VAMP:     reg_rdata = 32'(vamp);
      A_INTEG:    reg_rdata = 32'(cdr_integ);
      A_TRACK:    reg_rdata = {16'd0, track_cycles};
      A_SCRATCH:  reg_rdata = scratch;
      A_PD:       reg_rdata = {19'd0, pd_late, 3'd0, pd_early};
      A_PHASE:    reg_rdata = {11'd0, cdr_phase};
      A_ID:       reg_rdata = ID_VALUE;
      A_SAT_CS:   reg_rdata = {16'd0, sat_mask};
      A_LOL:      reg_rdata = {12'd0, lol_causes, lol_count};
      default:    reg_rdata = 32'd0;
    endcase
  end
endmodule
