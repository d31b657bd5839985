// train_seq: the training sequencer, with a time-out on every step, and the three modes.
//
// Modes (mode, from the register block):
//   0 train, then background: reset -> every step -> done; after done every loop keeps running on live data
//     (the CDR, the dLev loop and alpha tracking; Cs held), decision-directed on any traffic (adapt); a loss of
//     lock (lol_mon) starts a new training when CTRL.lol_retrain is set (the top drives restart).
//   1 train, then hold: as 0 up to done; after done every code is held (the CDR too).
//   2 frozen: every code held at the register overrides (cs, alpha, dlev, pii, pia); no loop runs. Leaving
//     frozen starts a new training.
//   3 as 1.
// Steps (fail_step names the step that timed out; 0 = none):
//   1 ACQ     CDR acquisition at the initial codes (cs_init, alpha_init): at least MIN_WORDS words, then the
//             CDR in lock (the last full LOCK_WIN-word window had at least LOCK_WIN votes, early and late
//             balanced within a sixteenth of them, and the integral never at its rail) and the PRBS checker locked.
//             The integral moves 2^(15 - ki_shift) a net vote, so the balance also bounds the integral's change over
//             the window: a frequency still being pulled in (one net vote in two words and more) is not lock.
//             A frequency offset does not break this test: in lock the integral carries the offset and the
//             votes balance, while pii keeps moving (200 ppm moves it 0.1 code a word).
//   2 ADAPT   the adaptation flow (adapt: Cs and alpha) until it ends; it fails at once (fail_step 2) when the
//             flow ends with adapt_fail (no Cs whose measurement stayed inside the adaptive DAC's range).
//   3 SETTLE  final CDR settle at the adapted codes: as ACQ.
//   4 VERIFY  the PRBS checker locked with zero errors over verify_words consecutive words on the training
//             PRBS; an error or a loss of lock starts the window again.
// Each step counts its words (step_count); reaching the step's time-out (to_acq, ...) ends training in FAILED
// with failed = 1 and fail_step = the step. done is raised only from VERIFY, so a channel that the largest Cs
// and alpha can't equalise ends in a time-out, never in done. restart (a pulse) starts training again from ACQ.
// A time-out lowered below the step's count (a legal write) ends the step as a time-out at the next word.
module train_seq #(
  // a step's shortest time before it may end: 1024 words (2 us), a few CDR time constants at the reset gains
  parameter int MIN_WORDS = 1024,
  // lock window: 1024 words (2 us, several integral time constants at the reset gains: the integral reaches a
  // 300 ppm offset in about 160 words); random data gives about 8 votes a word, 8192 a window, and the test
  // needs at least one a word; balanced: |early - late| <= (early + late) / 16 (at most 17 of 32 votes one way;
  // in lock the integral holds the offset and the net vote averages 0, its spread over 8192 votes is a few tens)
  parameter int LOCK_WIN  = 1024
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [1:0]  mode,
  input  logic        restart,
  input  logic [19:0] to_acq,
  input  logic [19:0] to_adapt,
  input  logic [19:0] to_settle,
  input  logic [19:0] to_verify,
  input  logic [19:0] verify_words,
  input  logic [4:0]  early,          // the phase detector's votes of the last word
  input  logic [4:0]  late,
  input  logic        integ_rail,     // the CDR's integral at its rail
  input  logic        prbs_locked,
  input  logic        err_inc,        // the checker counted an error this word
  input  logic        adapt_done,
  input  logic        adapt_fail,     // the flow ended with no Cs in range (with adapt_done)
  output logic        adapt_init,     // pulse: initial codes into adapt
  output logic        adapt_start,    // pulse: start the adaptation flow
  output logic        adapt_track,    // background tracking
  output logic        adapt_hold,
  output logic        cdr_hold,
  output logic        cdr_load,       // frozen: pii follows its override
  output logic        pd_en,
  output logic        prbs_clear,     // pulse: zero the checker's counters (start of VERIFY)
  output logic        frozen,
  output logic        done,
  output logic        failed,
  output logic [3:0]  fail_step,
  output logic [3:0]  state,
  output logic [19:0] step_count
);
  typedef enum logic [3:0] {
    ST_IDLE   = 4'd0,
    ST_ACQ    = 4'd1,
    ST_ADAPT  = 4'd2,
    ST_SETTLE = 4'd3,
    ST_VERIFY = 4'd4,
    ST_DONE   = 4'd5,
    ST_FAILED = 4'd6,
    ST_FROZEN = 4'd7
  } st_t;

  st_t st;
  logic [19:0] cnt;          // words in the step
  logic [19:0] vcnt;         // error-free locked words in VERIFY
  localparam int WB = $clog2(LOCK_WIN + 1);
  localparam int VB = $clog2(16 * LOCK_WIN + 1);
  logic [WB-1:0] wcnt;       // words in the lock window
  logic [VB-1:0] sum_e, sum_l;// votes in the window so far
  logic          rail_seen;  // the integral at its rail in this window
  logic          stable;     // the last full window passed the lock test
  logic [19:0]   timeout;
  logic          in_step;

  logic [VB-1:0] e_now, l_now, tot, dif;
  assign e_now = sum_e + VB'(early);
  assign l_now = sum_l + VB'(late);
  assign tot   = e_now + l_now;
  assign dif   = (e_now > l_now) ? e_now - l_now : l_now - e_now;
  logic win_lock;            // this window passes: enough votes, balanced, integral off its rail
  assign win_lock = (tot >= VB'(LOCK_WIN)) && ({2'b0, dif} * 16 <= {2'b0, tot}) && !rail_seen && !integ_rail;

  always_comb begin
    case (st)
      ST_ACQ:    timeout = to_acq;
      ST_ADAPT:  timeout = to_adapt;
      ST_SETTLE: timeout = to_settle;
      ST_VERIFY: timeout = to_verify;
      default:   timeout = 20'hFFFFF;
    endcase
  end
  assign in_step = (st == ST_ACQ) || (st == ST_ADAPT) || (st == ST_SETTLE) || (st == ST_VERIFY);

  logic frz_req;
  assign frz_req = (mode == 2'd2);

  logic ready;               // ACQ / SETTLE may end
  assign ready = (cnt >= 20'(MIN_WORDS)) && stable && prbs_locked;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      st <= ST_IDLE; cnt <= '0; vcnt <= '0; wcnt <= '0; sum_e <= '0; sum_l <= '0; rail_seen <= 1'b0;
      stable <= 1'b0;
      fail_step <= '0; adapt_init <= 1'b0; adapt_start <= 1'b0; prbs_clear <= 1'b0;
    end else begin
      adapt_init  <= 1'b0;
      adapt_start <= 1'b0;
      prbs_clear  <= 1'b0;
      // lock window (restarted with every step)
      if (wcnt == WB'(LOCK_WIN - 1)) begin
        wcnt <= '0; sum_e <= '0; sum_l <= '0; rail_seen <= 1'b0;
        stable <= win_lock;
      end else begin
        wcnt <= wcnt + WB'(1); sum_e <= e_now; sum_l <= l_now;
        if (integ_rail) rail_seen <= 1'b1;
      end

      if (frz_req && st != ST_FROZEN) begin
        st <= ST_FROZEN; cnt <= '0;
      end else if ((restart && st != ST_FROZEN) || st == ST_IDLE || (st == ST_FROZEN && !frz_req)) begin
        st <= ST_ACQ; cnt <= '0; fail_step <= '0; adapt_init <= 1'b1;
        wcnt <= '0; sum_e <= '0; sum_l <= '0; rail_seen <= 1'b0; stable <= 1'b0;
      end else if (in_step && cnt >= timeout) begin
        fail_step <= st; st <= ST_FAILED; cnt <= '0;
      end else begin
        if (in_step) cnt <= cnt + 20'd1;
        case (st)
          ST_ACQ: if (ready) begin st <= ST_ADAPT; cnt <= '0; adapt_start <= 1'b1; end
          ST_ADAPT: if (adapt_done && !adapt_start) begin
            if (adapt_fail) begin fail_step <= st; st <= ST_FAILED; cnt <= '0; end
            else begin
              st <= ST_SETTLE; cnt <= '0;
              wcnt <= '0; sum_e <= '0; sum_l <= '0; rail_seen <= 1'b0; stable <= 1'b0;
            end
          end
          ST_SETTLE: if (ready) begin st <= ST_VERIFY; cnt <= '0; vcnt <= '0; prbs_clear <= 1'b1; end
          ST_VERIFY: begin
            if (!prbs_locked || err_inc || prbs_clear) vcnt <= '0;
            else if (vcnt + 20'd1 >= verify_words) begin st <= ST_DONE; cnt <= '0; end
            else vcnt <= vcnt + 20'd1;
          end
          default: ;
        endcase
      end
    end
  end

  assign state       = st;
  assign step_count  = cnt;
  assign done        = (st == ST_DONE);
  assign failed      = (st == ST_FAILED);
  assign frozen      = (st == ST_FROZEN);
  assign adapt_track = (st == ST_DONE) && (mode == 2'd0);
  assign adapt_hold  = (st == ST_FROZEN) || (st == ST_FAILED) || ((st == ST_DONE) && (mode != 2'd0));
  assign cdr_hold    = (st == ST_DONE) && (mode != 2'd0);
  assign cdr_load    = (st == ST_FROZEN);
  assign pd_en       = (st != ST_FROZEN);

`ifndef SYNTHESIS
  // a_seq_timeout: a step never counts a word past its time-out, and a step at or past its time-out (reached by
  // counting, or by a write that lowered the time-out below the count) is FAILED at the next word unless a
  // restart or frozen mode came first
  logic        past_ok, to_hit_q;
  logic [3:0]  st_q;
  logic [19:0] cnt_q, timeout_q;
  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin past_ok <= 1'b0; to_hit_q <= 1'b0; st_q <= ST_IDLE; cnt_q <= '0; timeout_q <= '0; end
    else begin
      past_ok   <= 1'b1;
      to_hit_q  <= in_step && cnt >= timeout && !frz_req && !restart;
      st_q      <= st;
      cnt_q     <= cnt;
      timeout_q <= timeout;
    end
  end
  always @(posedge clk or negedge rst_n) if (rst_n) begin
    a_seq_state: assert (st <= ST_FROZEN)
      else $error("a_seq_state: training sequencer in no state of its own (%0d)", st);
    a_seq_timeout: assert (!past_ok || ((!to_hit_q || st == ST_FAILED) &&
                                        !(in_step && st == st_q && cnt != cnt_q && cnt_q >= timeout_q)))
      else $error("a_seq_timeout: step %0d at %0d words against its time-out of %0d: counted past it or not failed",
                  st, cnt, timeout);
    a_seq_flags: assert (!(done && failed))
      else $error("a_seq_flags: done and failed together");
  end
`endif
endmodule
