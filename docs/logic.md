# Stabaud logic

The SystemVerilog logic of the slice (`rtl/`, one module a file): the top `stabaud_logic` (its ports are listed at the top of
`rtl/stabaud_logic.sv`), the data path (section "Data path" below) and
the control half: `dlev_loop`, `adapt`, `train_seq`, `lol_mon`, `regs`. `deser` runs on ck2 (2 GHz); everything else on
`clk_word` = ck2 / 4 (500 MHz), which `deser` makes. The design follows High-Speed Baud-Rate Clock and Data
Recovery, section 3.1 Data Level Loop, section 3.3 Adaptation Flow, section 3.4 Part 1: CTLE Adaptation,
section 3.5 Part 2: Comparator Level Adaptation and section 4.2 Digital Design.

## Control

### Patterns and samples

`word_a[j]` is the adaptive sampler's decision taken with data bit n = 4j of the word, at the adaptive
interpolator's phase `pia` (1 = slicer input above the threshold dLev). A pattern is written b[n-1] b[n] b[n+1]:
"011" is b[n-1] = 0, b[n] = 1, b[n+1] = 1 (a rising edge into the sampled bit), "110" is 1, 1, 0. dLev(pattern)
is the slicer-input level at the adaptive phase taken with bit n, the middle bit of the pattern; b[n-1] of j = 0
is bit 31 of the previous word. All eight samples of a word are used.

### `dlev_loop`

Eq. 3.1, dLev(n+1) = dLev(n) + step * sgn(e(n)), on the samples whose pattern matches: average (equal steps of
1/16 code: the median), maximum (+1/2 code on a = 1, -1/64 code on a = 0: 3 % from the top), minimum (the
mirror). The accumulator has 8 fractional bits and saturates at +-127 codes (the DAC's range); the code is
`floor(acc / 256)`, given as sign and magnitude (`dlev_neg`, `dlev`), 2 mV a code of the DAC's output (at the
latch's input: section adapt). Gears (`gear`, from adapt): every step times 1, 4 or 16, the ratio of up to down
steps kept, so that a measurement travels to its level in coarse steps and is averaged in the fine ones.

### `adapt`

Figure 3.8 of High-Speed Baud-Rate Clock and Data Recovery (section 3.3 Adaptation Flow) starts at Cs = 15 (the
highest, most equalisation) and alpha = 38 codes (0.3 of the DAC's 127); here the start is INIT's cs_init, 8 out of
reset, and alpha_init, 38. Why 8, not 15 or 12: ACQ locks the baud-rate phase detector at the start codes, and on
the model that takes the transistor front end (docs/model.md, section Front end) Cs 10 and above, at alpha near 38
codes, hold a second stable lock beside the good one, where ACQ hunts: from Cs 12 ACQ timed out at all eight
bench-clock phases across a UI at tt, from Cs 8 every phase trained at tt, ss and ff (the model bench's trainings
train_us_phase0 to 7, schematic netlists, 2026-12-22). Cs 12 to 15 also over-equalise the 20 cm board. The
adaptation probes only codes at or below the start (the bisection's top is cs_init + 1), and a 20 cm board trains at
Cs 2 to 5; a longer board that needs more boost sets INIT before training, where ACQ at that Cs is to be checked.

The thesis steps Cs down one code at a time from the top while the line thickness falls. The measurements are the
same here, taken only where they can decide something:

- A probe at one Cs: wait 512 words for the CDR; find the crossing of dLev(011)avg and dLev(110)avg with pia =
  pii + offset (offset within +-12 codes): from the last offset the search steps 1, 2, 4, 8 codes toward the
  crossing until the sign of their difference changes, then halves the bracket until its ends are one code apart
  and takes the end with the smaller difference (the last Cs's offset is kept while the crossing lies within one
  code of it, after the flow's first crossing); measure dLev(011)max there (Vamp). The Cs is out of range when
  Vamp lies above 100 codes (200 mV of the DAC's output) or the dLev loop reached the adaptive DAC's end (+-127
  codes, 254 mV of the DAC's output) in its maximum or minimum: its level leaves too little of the DAC for the
  loops to follow the drift, and a hot Cs gets no minimum measurement, since it can't be kept. In range:
  dLev(011)min, line thickness = max - min (eq. 3.9); a thickness below the best so far (or the first in range)
  makes it the best, with alpha = Vamp / 2 = dLev(011)max / 2 (eq. 3.12; alpha code = dLev code / 2, both 2 mV a
  code of the DAC's output).
- A code at the latch's input: a DAC's code is 2 vdd / 700 of its output (the alpha DAC's step 2.000 mV at tt,
  1.897 at ss, 2.101 at ff), and a dt_latch's threshold at its input follows that output at 0.987 to 0.988 of it
  at tt over codes 16 to 127 (1.973 to 1.975 mV a code; 250.6 mV at code 127), 0.983 to 0.984 at ss (1.866 to
  1.877 mV a code; 237.1 mV) and 1.000 at ff (2.096 to 2.100 mV a code; 266.7 mV): the latch threshold tables of
  the model bench's block runs in the clean-clone CI run of 2b7614f (2026-12-22, schematic netlists; a plain
  dt_latch, refp and refn at the alpha DAC's outputs with its eight latch loads; the adaptive DAC's step lies
  within 0.03 % of the alpha DAC's at each corner). An alpha or dLev code read as a level at the slicer input is
  so within 1.8 % of its figure at the DAC's output at the same supply.
- The headroom: over the drift ramp the level moves in DAC codes by up to about 22 %, because the front end's gain
  and the adaptive DAC's step move opposite ways with the supply (the model's tt set, the 011 maximum at its
  crossing reckoned noise-free from the set's pulse responses over PRBS7, at Cs 4: 90 codes at 0.665 V / 0 C, 88 at the corner, 75 at 0.735 V / 100 C, the DAC's step 1.900,
  2.000 and 2.099 mV; Cs 5: 111, 108, 92). A Vamp of at most 100 codes where the lane trains stays at or below
  about 122 at the other end of the ramp.
- Which Cs: the 011 level grows with Cs (the main cursor at tt rises from 81 mV at Cs 0 to 283 mV at Cs 12), so
  a Cs above one out of range is out of range and a Cs below one in range is in range. A bisection between lo
  (the highest Cs known in range, -1 at the start) and hi (the lowest known out of range, cs_init + 1) probes
  ceil((lo + hi) / 2) until hi = lo + 1: the range's top, cs_hi = lo, in about four probes (from 8: 4, 2 or 6,
  ...), where the stepping evaluated every Cs above it (at tt Cs 12 to 6 lay at the DAC's end: seven evaluations,
  about 300 us, that decided nothing). The thickness falls with Cs to its minimum and rises below it: with b the
  best so far, the flow probes b - 1, else b + 1 (inside the range), until both of b's neighbours are known (or
  b is 0 or cs_hi); the bisection's probes in range count. It ends at the best Cs with its alpha and offset. When
  Cs 0 is out of range it ends with STATUS.adapt_range_fail and the start codes, and the sequencer fails ADAPT
  (fail_step 2). SAT_CS marks every Cs from one found out of range up to cs_init.
- The windows (each constant a parameter of `rtl/adapt.sv` with its reason): an average runs 512 words and
  averages the last 256; the dLev loop starts it in gears (dlev_loop), 1 code a sample for 128 words (up to the
  whole DAC of travel at about one matching sample a word) and 1/4 code for 64, then its fine 1/16 code: 64 words
  to settle, then the window, where the sign-sign loop's dither (about half a code, some 120 samples of
  correlation on a level spread of 15 codes) averages to about 0.3 code, against a difference that moves about ten
  codes an offset code. A maximum or minimum runs 1024 words from the average at the crossing, in steps of four
  times its fine ones for the first 64, and averages the last 512: the quantile loop's dither (about 0.6
  code) to about 0.3 code, against thickness steps of several codes between neighbouring Cs (the model's tt set:
  31, 18 and 28 mV at Cs 3, 4 and 5). The coarse gears end before the window: the x4 maximum's sawtooth averages
  up to a code above the fine steps' quantile (tb_dlev_loop).
- At tt on the committed set (the model that takes the transistor front end, seed 1, 2026-12-22): from Cs 8, probes
  at Cs 4, 2, 3; kept Cs 3, alpha 50, pii 7, pia 13, dLev 72; ADAPT 34.2 us.

In background the Cs is held, the offset follows the crossing by one code a cycle and alpha moves one code a
cycle toward dLev(011)max / 2, a cycle of about 2,100 words (both averages and a maximum); where alpha lies more
than ALPHA_JUMP (4) codes from it, it moves to 2 codes short of it at once. Why: a change of the eye faster than a
code a cycle left alpha behind, and the assertion a_done_alpha_tracks fired: in the jitter tolerance search at ss
(model, 2026-12-22) the maximum under each trial's sinusoidal jitter moved Vamp / 2 from 53 to 47 and back to 55
within ten cycles, and alpha, a code a cycle, lay 6 codes off at two maxima in a row; with the jump the same search
fired none (jitter tolerance 0.500 UIpp both ways). Tracking is
decision-directed and runs on any traffic: the PRBS checker only reports. What gates a step is the measurement
itself: a measurement counts only when the dLev loop saw at least one sample of its pattern every two words over
the measurement (the sum of dlev_loop's `nmatch`); the offset steps only after two averages (011 and 110) that
count, alpha only after a maximum that counts. A maximum at the DAC's end counts too: the level is at least the
DAC's end, so Vamp / 2 is at least 63 and alpha steps up toward it; a saturated reading is information, not a
skipped sample (before, alpha stayed where it was on every such maximum: docs/failures.md).

### `train_seq`

| step | `fail_step` | ends when | time-out register (reset) |
|---|---|---|---|
| ACQ: CDR acquisition at the initial codes | 1 | at least 1024 words, the CDR in lock (the lock test below) over the last 1024-word window, checker locked | TO_ACQ (100,000 words, 200 us) |
| ADAPT: Cs and alpha (adapt) | 2 | the flow ends (it fails at once when the flow ends with no Cs in the DAC's range) | TO_ADAPT (400,000 words, 800 us) |
| SETTLE: final CDR settle | 3 | as ACQ | TO_SETTLE (50,000 words, 100 us) |
| VERIFY: error-free check on the training PRBS | 4 | checker locked with no error for VERIFY_WORDS words in a row (an error or loss of lock restarts the window) | TO_VERIFY (200,000 words, 400 us) |

Training time (the project's row train_time_design: at most 100 us from reset at every corner, in the model bench;
the specification's 1.5 ms stays): ACQ and SETTLE take at least MIN_WORDS (1024 words, 2.0 us) and end on the
first lock window that passes (1024 words); ADAPT probes only the Cs that can decide something (section adapt);
VERIFY needs VERIFY_WORDS = 4096 error-free words (131,072 bits, 8.2 us) out of reset. Why 4096: VERIFY catches a
lane that trained wrong, not a low error rate. A lane at a BER of 1e-4 passes it with a probability of
exp(-13.1) = 2e-6, one at 3e-5 with 0.02, and zero errors in 131,072 bits bound the BER under 2.3e-5 at 95 %
confidence; the 1e-6 of the jitter tolerance would need 3e6 error-free bits (188 us) for the same confidence,
beyond the row, and the drift ramps count 1e7 bits each. (16384 words before, 32.8 us, bounded 5.7e-6 for four
times the time.) From the model benches of the clean-clone CI run of 2b7614f (2026-12-22; seed 1, PRBS7; the model
on block runs at each corner, not transistors; README, section Results):

| run (model bench) | train_us | ACQ, ADAPT, SETTLE, VERIFY, us | Cs probed | Cs, alpha, pii, pia, dLev |
|---|---|---|---|---|
| train at tt | 46.6 | 2.1, 34.3, 2.0, 8.2 | 8, 4, 2, 3 | 3, 50, 6, 12, 73 |
| the eight bench-clock phases at tt (k ui / 8 later) | 46.6 at all eight | ADAPT 34.3 at all | 8, 4, 2, 3 at all | 3, alpha 47 to 50 |
| transmitter +200 / -200 ppm at tt | 48.6 / 48.6 | 4.1, 34.3, 2.0, 8.2 (both) | 8, 4, 2, 3 | 3, 48 / 3, 48 |
| drift down at tt, trained at 0.735 V / 100 C | 48.7 | 2.1, 36.3, 2.0, 8.2 | 4, 2, 3 | 4, 45, 6, 11, 62 |
| drift up at tt, trained at 0.665 V / 0 C | 55.9 | 2.1, 41.6, 4.1, 8.2 | 4, 2, 3, 1 | 2, 46, 21, 27, 1 |
| train at ss | 46.6 | 2.1, 34.3, 2.0, 8.2 | 8, 4, 2, 3 | 3, 49, 55, 60, 77 |
| the eight phases at ss | 46.6 at all eight | | 8, 4, 2, 3 at all | 3, alpha 46 to 49 |
| drift down / up at ss | 46.6 / 52.8 | | 4, 2, 3 / 4, 2, 1, 0 | 3, 45, 60, 1, 71 / 1, 45, 12, 18, 13 |
| train at ff | 58.0 | 2.1, 45.7, 2.0, 8.2 | 8, 4, 7, 6, 5 | 5, 47, 61, 1, 72 |
| the eight phases at ff | 58.0 at five, 60.1 at k = 6, 62.2 at k = 4, 7 | | 8, 4, 7, 6, 5 at all | 5 (6 at k = 6), alpha 46 to 48 |
| drift down / up at ff | 48.7 / 58.1 | | 6, 3, 5 / 6, 3, 5, 4, 2 | 6, 47, 61, 0, 69 / 3, 46, 61, 3, 39 |

The drift runs start from the highest Cs whose ramp ends the drift set holds (4 at tt and ss, 6 at ff: the set
holds Cs 0 to one above the corner's trained code), as INIT's 8 has none there (model_top). Through the ramps (1e7
bits each, the logic's PRBS checker): 0 errors and the LOL register 0 after each at every corner; the least margin
to the selected threshold 21.0 / 51.1 mV at tt (up / down), 8.3 / 67.6 at ss, 22.8 / 37.4 at ff. The ramps up,
trained at the cold end to Cs 2, 1 and 3, are the thin ones: Cs does not move in background mode (README, section
Background tracking).

The trained codes against the lane bench's of the same run: the lane bench's model training at each corner gives
the same codes as the model bench's first training (both train on a corner set of their own block runs, made
alike), and the transistor lane then carries them with 0 errors at tt, ss, ff and ss with the wires doubled.

The reset time-outs add up to 750,000 words = 1.5 ms of link time. A step that reaches its time-out ends
training in FAILED (`failed` = 1, `fail_step` = the step); `done` comes only from VERIFY, so a channel that the
largest Cs and alpha can't equalise ends in a time-out, never in done. States (STATUS.train_state): 0 IDLE
(one word after reset), 1 ACQ, 2 ADAPT, 3 SETTLE, 4 VERIFY, 5 DONE, 6 FAILED, 7 FROZEN. Modes (CTRL.mode): 0 train,
then background (the CDR, the dLev loop and alpha tracking keep running, Cs held); 1 train, then every code held;
2 frozen (every code from its override register, no loop runs; leaving frozen starts a new training); 3 as 1.
CTRL.restart starts a new training from ACQ (not in frozen). A time-out lowered below the step's count (a legal
write) ends the step as a time-out at the next word.

Every start of a training (reset, CTRL.restart, leaving frozen, a retrain on a loss of lock) loads cdr_filter with
its current code: the integral to 0 and the phase accumulator's fraction to the code's midpoint, the code kept.
The current code rather than a start code: the data phase does not jump, so ACQ starts where the lane was sampling,
while a wound-up integral (+32767 after a time-out with one-sided votes, about 2000 words to unwind) is gone.

### Lock test (ACQ and SETTLE)

Over each 1024-word window (LOCK_WIN, restarted with the step): at least 1024 votes (one a word; random data gives
about 8), |early - late| at most a sixteenth of early + late (17 of 32 votes one way at most), and the CDR integral
never at its rail (+-32767). The integral moves 2^(15 - ki_shift) a net vote, so the balance also bounds the
integral's change over the window (2048, 125 ppm, at the reset gains): a frequency still being pulled in is not lock. A frequency offset does not break it: in lock the integral carries the offset and
the votes balance, while pii keeps moving (200 ppm moves it 0.1 code a word, 105 codes a window, which failed the
old test of pii within +-4 codes). The checker's lock is still needed (the training PRBS).

Frequency aid: a bang-bang second-order loop whose integral wound up past the offset in the pull-in can slip
cycles for good (the votes average out, the integral does not unwind). In ACQ and SETTLE, when pii's word-to-word
steps summed over a 256-word window exceed 52 codes (400 ppm, twice the specification's offset) the CDR is
loaded with its current code (integral 0) and pulls in again. Seen on the model at tt (tests/cases/model_params_tt.txt,
mode train, 2026-12-20) before the aid: with the bench clocks drifting -200 and -100 ps/us pii ran at about 0.6
code a word through the whole of ACQ, which timed out (fail_step 1); with the aid both trained.

Training at a frequency offset (the model at tt, tests/cases/model_params_tt.txt, mode train, seed 1, the bench
clocks drifting X ps/us from bit 0 (`+pdrift_ps_us=X +pdrift_bit=0`, 1 ps/us = 1 ppm), 2026-12-20; model, not
transistors):

| offset, ppm | done | train_us | cs | alpha | assertions failed |
|---|---|---|---|---|---|
| -200 | 1 | 441.6 | 4 | 46 | 0 |
| -100 | 1 | 449.9 | 4 | 46 | 0 |
| 0 | 1 | 447.8 | 4 | 46 | 0 |
| +100 | 1 | 439.6 | 4 | 46 | 0 |
| +200 | 1 | 449.9 | 4 | 46 | 0 |

All within the specification's 1500 us. The model's drift run at tt (mode drift, 10,000,128 bits after a training
of 456.0 us, the same day) counted 0 checker errors and 0 assertion failures; that mode prints no loss-of-lock
figure, so its flag was not read there (the logic bench reads it after its own step and drift). A model run in
script mode at tt (20 us in mode 1 after done, no drift, LOL read every 1 us) read no loss of lock. Only tt and one seed were run; the other corners were not. The
transmitter's own frequency offset (`+ppm=P`) was not in the model when these ran. tb_stabaud_logic trains its
stand-in at +200 and -200 ppm and reads the integral there (within 2000..4500 in magnitude; 200 ppm is 3355).
The table is the stepping flow's; on the flow of the next day (section train_seq's training time) the model at tt
with the transmitter 200 ppm fast and slow (`+ppm`) trained in 60.1 us both, Cs 4 and alpha 46, no assertion
failed.

### Loss of lock (`lol_mon`, after done, every mode)

In DONE the monitor flags a loss of lock on any of four causes, each a measure of the lane:

| cause (LOL bit) | test | modes |
|---|---|---|
| frequency (16) | the CDR integral at its rail (at once), or pii's steps over a 256-word window summed beyond 52 codes (400 ppm: an offset beyond the loop's 1953 ppm slips cycles, the votes average out and the integral wanders below its rail) | 0 |
| votes (17) | mode 0: over a 256-word window at least 256 votes and \|early - late\| >= 3/4 (early + late), 7 of 8 one way: the sampling phase about 1.2 timing-spread sigma or more off the lock point and not pulled back. Mode 1 (the CDR held): the held phase moving against the data: at least 4 of a window's 16 sub-windows of 16 words (each with 16 votes or more) whose late share, in eighths, lies 4 eighths or more from the share of the first window after the hold began | 0, 1 |
| dLev (18) | background tracking only: the dLev loop at the DAC's end (+-127) while it measures (at once), or a tracking dLev(011)max that counts below the alpha of done (half the trained Vamp) | 0 |
| errors (19) | the PRBS checker, while locked, counted errors in at least 8 words of a 256-word window (a bit error rate of at least 1e-3) | 0, 1 |

In mode 1 the CDR and the dLev loop are held, so only the votes and the checker's errors can show it, and the votes
are judged against the held lane's own: the late share (late / (early + late), floored to eighths) over the first
window after the hold began (DONE in mode 1, or a change to mode 1 in DONE, which starts the windows again) is the
reference, and each 16-word sub-window's share is compared with it. Why not the window test as in mode 0: a held
phase sits where the hold caught the loop's dither, up to about half a code off the lock point, and where the
timing spread at the crossing is small all its votes go one way although it samples the eye's middle. On the
model at tt (tests/cases/model_params_tt.txt, the logic bench's run `lol`, PRBS7, 2026-12-21) a lane trained in
mode 0 and then held gave 0 early and 128 late votes in every sub-window (2062 to 2067 late, 0 early, every window)
with no checker error for 13,000 words: the window test flagged it at its first window, a false loss of lock that
the old check of LOL 4 words after the clear could not see. What a held lane in lock keeps is its share, whatever it
is. A held phase that slips through the UI (a frequency offset: 100 ppm sweeps a UI, 16 codes, in 312 words) runs
its share from 0 to 1 through each UI; a 256-word window (0.82 UI at 100 ppm) averages that out, but each 16-word
sub-window (0.05 UI, about 128 votes) sees it, so a window with 4 or more of its 16 sub-windows 4 eighths or more
from the reference flags. A held phase in lock shows none: 4 eighths off after the floors is 3 eighths or more of
share, about 8 sigma of a share over 128 votes (at most 0.044). A step or a drift of the held phase shows once its
share has moved that far: from the lock point (share 1/2) about 1.2 sigma of the timing spread; from a share of 0
or 1 (a small timing spread) only once it reaches the lock point or the eye's edge, where the share falls to 1/2.
The test is for mode 1 only: with the CDR running (mode 0) the window test applies, as the loop keeps the share
near 1/2. Up to about 500 ppm (a UI in 64 words) a sub-window still sees a part of the UI; a held phase swept faster
shows in the checker's errors on the training PRBS, not on mission traffic. The dLev test is against
the alpha of done, not the tracked alpha: the phase detector locks where the 011 edge crosses alpha, so Vamp at the
crossing stays above the current alpha as long as the CDR holds any lock. STATUS.lol is set on the first cause
(within a window, 0.5 us, of it) and stays until the next training; LOL counts losses of lock, the first cause after
done and the first after each CTRL.flags_clear while still in DONE (a clear while STATUS.lol = 1 leaves the next
loss counted), and keeps sticky cause bits, both until CTRL.flags_clear or reset. In background mode a loss of lock starts a new training when
CTRL.lol_retrain is 1 (reset 0: a retrain needs the training PRBS from the far end; on mission traffic it would time
out in ACQ at the start codes and lose trained codes that the background loops might still hold; the host sets it
when the far end sends the training PRBS). Mode 1 reports only. No flag in the clean runs: tb_stabaud_logic's
training, phase step, PRBS31, random data and trainings at +-200 ppm; the logic bench's training, step, drift and
PRBS31 (its checks `lol_clean_*`), and mode 1 over four windows after a clear, on PRBS7 after a new training
(`lol_mode1_clean_after_training`) and on the random payload (`lol_random_*_clean`); and the model's training and
drift ramp at tt, on PRBS7 and on the random payload (its `a_model_done_no_lol`; runs below).

Runs of 2026-12-21 (the model at tt on tests/cases/model_params_tt.txt, seed 1; model figures, not transistors):
the logic bench (`make logic-bench`) passed its 40 checks with no assertion failure: the held phase slipping at
+100 and -100 ppm on the random payload was flagged with the votes cause at its first read, 250 words (0.5 us) after
the drift began, with nothing flagged over the four windows before it; on PRBS7 in mode 1 the drift of 1 ps a us
was flagged 13,500 words after it began, before the checker's first error (counted by 15,005 words); nothing in the
mode-1 clean reads. `make train CORNER=tt` trained in 447.8 us to the same codes as before (Cs 4, alpha 46, pii 53,
pia 59, dLev 61) with no assertion failure; `make drift CORNER=tt` counted 0 errors in 10,000,128 bits (the
checker) and `make drift CORNER=tt DATA=random SEED=1` 0 in 9,999,488 (the model's count), both with no assertion
failure, so no loss of lock was flagged in DONE over either ramp. The jitter tolerance at tt (mode jtol, the same
set with its decision noise, 0.01 UI rms, 1 to 100 MHz) gave the figures of the CI run in Stabaud, section Results:
1.72, 0.91, 0.64, 0.63, 0.55, 0.67 and 0.63 UIpp (worst 0.547), with no assertion failure: its trials past
the tolerance fire none of the DONE assertions. Not run: the other corners, other seeds, the transmitter's own
offset (`PPM`) in mode 1.

### What the loops need of the traffic

- CDR (pattern_pd): 011 and 100 patterns (a transition then a repeat): about 8 a word on random data; the lock test
  needs one a word on average, the vote test of the monitor one a word. A run of identical bits gives no vote, and
  the phase then holds (the integral carries the frequency); long runs slow the loop in proportion.
- dLev averages (crossing search and tracking of the offset): 011 and 110 samples at the adaptive sampler (bits
  4j of a word): at least one every two words over a measurement (512 words), else it does not count.
- dLev maximum (alpha): 011 samples, the same density over 1024 words.
- PRBS checker: only training needs it (ACQ, SETTLE and VERIFY); after done it reports, and its errors are one
  cause of a loss of lock while it is locked.

### Assertions (`ifndef SYNTHESIS`, each `$error`s with its name)

`a_dlev_acc_range`, `a_dlev_dac_range` (dLev inside +-127 codes), `a_adapt_state`, `a_adapt_off_range`,
`a_adapt_alpha_range` (alpha at most its start value or 64 = 127 / 2), `a_adapt_cs_range` (Cs never above its start), `a_seq_state` (the sequencer only in its states), `a_seq_timeout` (a step never
counts a word past its time-out, and a step at or past it, by counting or because a write lowered the time-out
below the count, is FAILED at the next word unless a restart or frozen mode came first), `a_seq_flags`, and in the
top `a_top_pii_step` (pii moves at most one code a word unless loaded, as
cdr_filter's `a_pii_step`), `a_top_piq`, `a_top_dlev_range`, `a_top_codes_known`, `a_top_fail_step`,
`a_top_pia_window` (pia within +-29 codes of pii).

Loop states in DONE (rtl/stabaud_logic.sv), each word in DONE while no loss of lock was flagged in an earlier word
(STATUS.lol, which the monitor sets the word after a cause): the flag of an earlier word stops them, the same
word's cause does not. So each fires on a loss of lock whose first sign it is, or one that the monitor missed or saw
late; where the monitor tests the same state, the bound here lies beyond the monitor's, so that a loss the monitor
sees first stops the check before the bound is reached (the deliberate losses of tb_stabaud_logic and the logic
bench fire none of them):

| assertion | holds | modes |
|---|---|---|
| `a_done_integ_off_rail` | the CDR integral off +-32767 (1953 ppm; a lane at 200 ppm holds about 3277): the frequency test (the phase moving more than 400 ppm over a window) flags a frequency running away first | all |
| `a_done_dlev_window` | the dLev loop's code inside the DAC (never at +-127), and each tracking dLev(011)max at or above half the alpha of done (a quarter of the trained Vamp; the monitor flags half of it, so an eye that closes gradually is flagged first) | 0 |
| `a_done_alpha_not_end` | alpha in 1..64: Vamp / 2 of a measurement inside the DAC; 0 is no eye | all |
| `a_done_pia_off_not_end` | the adaptive offset inside +-11: the 011/110 crossing lies within 0.5 UI, 8 codes, of the data phase; +-12 is the search's end | all |
| `a_done_votes_bounded` | the net votes bounded in lock: over each span of four of the monitor's windows (1024 words from DONE's start) whose windows each hold 256 votes or more, \|early - late\| under 3/4 (early + late). A window one-sided by 7 of 8 is the monitor's votes cause, and four windows each under it sum under it: it fires only on a monitor that missed one-sided votes | 0 |
| `a_done_alpha_tracks` | alpha converging on Vamp / 2: at each tracking maximum that counts, from the fifth in DONE on (four cycles of settling, about 33 us at the product's measurement lengths), alpha within 4 codes (8 mV of the DAC's output) of Vamp / 2, or closer to it than at the last such measurement. Alpha steps a code a cycle toward Vamp / 2 and moves to 2 codes short of it at once from more than 4 codes off (section adapt), so a gap that a sudden change of the eye opened closes within a cycle or two, and a slow drift of the eye keeps it within a code or two: it fires on alpha more than 4 codes off at two measurements in a row and no closer at the second | 0 |
| `a_done_no_reload` | the CDR never loaded in DONE: no frequency-aid reload (the aid acts in ACQ and SETTLE only), no frozen or restart load (both leave DONE first); checked whatever the monitor flagged | all |

Not checked, because a legitimate lane can end there: Cs 0 (a short channel; the flow ends there when the thickness
keeps falling), any pii (it wraps), any dLev code in mode 1 (the loop is held at its last measurement, which the data
path does not use).

Negative tests: every assertion above fires in a case of its own of tests/rtl/neg_assertions.sv (Icarus, run by
tests/python/test_rtl_assertions.py, part of `make pytest`), which forces the logic into the state the assertion
forbids; outside the cases, and over a clean stretch of 3000 words first, nothing may fire. The list of assertions is
read from rtl/*.sv, so an assertion without a case fails the test. The case of each:

| assertion | its negative test |
|---|---|
| `a_pii_step` | cdr_filter's phase register forced 20 codes away for two words (no load) |
| `a_dlev_acc_range`, `a_dlev_dac_range` | dlev_loop's accumulator forced to 40000 (beyond 127 codes); its code forced to -128 |
| `a_adapt_off_range`, `a_adapt_alpha_range`, `a_adapt_cs_range` | adapt's offset forced to +20; alpha to 100 (above its start 38 and 64); Cs to 15 (above its start 8) |
| `a_adapt_state` | planted bug (tests/rtl/neg/a_adapt_state.patch on a copy): the idle state encoded as 12, beyond the last state |
| `a_seq_state` | planted bug (a_seq_state.patch): ACQ encoded as 9, beyond FROZEN (7) |
| `a_seq_timeout` | planted bug (a_seq_timeout.patch): a step fails 16 words after its time-out; the case writes TO_ACQ = 300 |
| `a_seq_flags` | the sequencer's done and failed forced together |
| `a_top_pii_step`, `a_top_piq`, `a_top_dlev_range`, `a_top_codes_known`, `a_top_fail_step`, `a_top_pia_window` | pii forced 40 codes away; piq forced to pii; dlev forced to 99 against the loop's 0; Cs forced unknown; fail_step forced to 9; pia forced 32 codes from pii |
| `a_done_integ_off_rail`, `a_done_dlev_window`, `a_done_alpha_not_end`, `a_done_pia_off_not_end`, `a_done_no_reload` | DONE forced (background tracking for the dLev window) for 8 words, then the integral forced to +32767; the dLev code to +127; alpha to 0; the offset to 12; the frequency aid's reload on |
| `a_done_votes_bounded` | DONE and background forced, 12 early and 1 late votes a word for 1100 words, and the monitor's flag forced to 0 (a monitor that misses them) |
| `a_done_alpha_tracks` | DONE and background forced, alpha held at 20 while tracking maxima of Vamp / 2 = 39 codes come every word: 19 codes off twice in a row, no closer, it fires at the fifth |

The states that no force reaches (an enumerated state register out of its states, a step that counts past its
time-out) are planted bugs in a copy of the logic, each a patch whose first lines say it is a deliberate test bug.
Run here (2026-12-21, Icarus 13, the test alone beside one model run): all 23 assertions fired in their cases (20
by forces, 3 by planted bugs) and none outside them; 14 s of CPU for the test's four compiles and runs.

## Register map

Word addresses on `reg_addr[5:0]`, 32-bit data. Writes take effect at the `clk_word` rising edge with `reg_we` = 1;
reads are combinational (`reg_rdata` shows the register at `reg_addr` in the same word clock). Undefined bits read
0; writes to read-only (RO) registers and to unlisted addresses are ignored, which read 0. W1P: write 1 for a
pulse of one word clock; reads 0. Codes are in DAC or interpolator codes; dLev figures in 1/256 code.

| address | register | field | bits | reset | access | meaning |
|---|---|---|---|---|---|---|
| 0x00 | CTRL | mode | 1:0 | 0 | RW | 0 train then background, 1 train then hold, 2 frozen, 3 as 1 |
| 0x00 | CTRL | prbs_sel31 | 2 | 0 | RW | checker pattern: 0 PRBS7, 1 PRBS31 |
| 0x00 | CTRL | lol_retrain | 3 | 0 | RW | background mode (0) trains again on a loss of lock (reset 0: a retrain needs the training PRBS from the far end) |
| 0x00 | CTRL | restart | 8 | 0 | W1P | start training again from ACQ |
| 0x00 | CTRL | prbs_clear | 9 | 0 | W1P | zero the checker's bit and error counters |
| 0x00 | CTRL | snap | 10 | 0 | W1P | copy bit_count and err_count into BITS_LO, BITS_HI, ERRS |
| 0x00 | CTRL | flags_clear | 11 | 0 | W1P | zero LOL (count and causes), STATUS.reg_sat and STATUS.gains_refused |
| 0x01 | STATUS | done | 0 | 0 | RO | training finished (state DONE) |
| 0x01 | STATUS | failed | 1 | 0 | RO | a step timed out (state FAILED) |
| 0x01 | STATUS | fail_step | 7:4 | 0 | RO | 0 none, 1 ACQ, 2 ADAPT, 3 SETTLE, 4 VERIFY (kept until a new training) |
| 0x01 | STATUS | train_state | 11:8 | 0 | RO | 0 IDLE, 1 ACQ, 2 ADAPT, 3 SETTLE, 4 VERIFY, 5 DONE, 6 FAILED, 7 FROZEN |
| 0x01 | STATUS | prbs_locked | 12 | 0 | RO | the checker is locked |
| 0x01 | STATUS | adapt_busy | 13 | 0 | RO | the adaptation flow is running |
| 0x01 | STATUS | adapt_done | 14 | 0 | RO | the adaptation flow has ended |
| 0x01 | STATUS | xing_edge | 15 | 0 | RO | a crossing search ended at +-12 codes |
| 0x01 | STATUS | adapt_state | 19:16 | 0 | RO | adapt's state (0 idle, 1 settle, 2 pia wait, 3 load, 4 measure, 5 crossing, 6 thickness, 7 track offset, 8 track alpha) |
| 0x01 | STATUS | dlev_sat | 20 | 0 | RO | the dLev loop reached +-127 codes while it measured since the training started: a level beyond the DAC's range (a Vamp or thickness read there is the DAC's end) |
| 0x01 | STATUS | adapt_range_fail | 21 | 0 | RO | the adaptation flow ended with no Cs whose measurement stayed inside the DAC's range (ADAPT failed on it; kept until a new training) |
| 0x01 | STATUS | lol | 22 | 0 | RO | a loss of lock since this training's done (kept until a new training) |
| 0x01 | STATUS | reg_sat | 23 | 0 | RO | a time-out or VERIFY_WORDS write above 1,048,575 saturated there (until flags_clear or reset) |
| 0x01 | STATUS | gains_refused | 24 | 0 | RO | a CDR_GAINS write with ki_shift < kp_shift + 4 was refused (until flags_clear or reset) |
| 0x02 | CS | cs | 3:0 | 15 | RO | the Cs code at the output |
| 0x03 | ALPHA | alpha | 6:0 | 38 | RO | the alpha code at the output |
| 0x04 | DLEV | dlev, dlev_neg | 6:0, 7 | 0 | RO | the adaptive threshold at the output (magnitude, sign) |
| 0x05 | PII | pii, piq | 5:0, 13:8 | 0, 16 | RO | the data interpolator codes |
| 0x06 | PIA | pia, pia_off | 5:0, 13:8 | 0, 0 | RO | the adaptive interpolator code, and its offset from pii (signed) |
| 0x07 | STEP_COUNT | step_count | 19:0 | 0 | RO | words in the current training step |
| 0x08 | OVR_CS | ovr_cs | 3:0 | 15 | RW | Cs in frozen mode |
| 0x09 | OVR_ALPHA | ovr_alpha | 6:0 | 38 | RW | alpha in frozen mode |
| 0x0A | OVR_DLEV | ovr_dlev, ovr_dlev_neg | 6:0, 7 | 0 | RW | adaptive threshold in frozen mode |
| 0x0B | OVR_PII | ovr_pii | 5:0 | 0 | RW | pii in frozen mode (loaded into cdr_filter every word) |
| 0x0C | OVR_PIA | ovr_pia | 5:0 | 0 | RW | pia in frozen mode (absolute code) |
| 0x0D | INIT | cs_init, alpha_init | 3:0, 14:8 | 8, 38 | RW | the codes a training starts from |
| 0x0E | CDR_GAINS | kp_shift, ki_shift | 3:0, 7:4 | 6, 13 | RW | cdr_filter gains: 2^-kp code a vote, 2^-ki code a word a vote; a write with ki_shift < kp_shift + 4 (an unstable or nearly unstable loop: section The CDR gains' bound) is refused, STATUS.gains_refused |
| 0x0F | VERIFY_WORDS | verify_words | 19:0 | 4096 | RW | error-free words that VERIFY needs (4096 words = 131,072 bits: section train_seq); a write above 1,048,575 saturates (STATUS.reg_sat) |
| 0x10 | TO_ACQ | to_acq | 19:0 | 100000 | RW | time-out of ACQ, words; saturates as VERIFY_WORDS |
| 0x11 | TO_ADAPT | to_adapt | 19:0 | 400000 | RW | time-out of ADAPT, words; saturates as VERIFY_WORDS |
| 0x12 | TO_SETTLE | to_settle | 19:0 | 50000 | RW | time-out of SETTLE, words; saturates as VERIFY_WORDS |
| 0x13 | TO_VERIFY | to_verify | 19:0 | 200000 | RW | time-out of VERIFY, words; saturates as VERIFY_WORDS |
| 0x14 | BITS_LO | bit_count[31:0] | 31:0 | 0 | RO | checker bit count, at the last CTRL.snap |
| 0x15 | BITS_HI | bit_count[47:32] | 15:0 | 0 | RO | the same, high bits |
| 0x16 | ERRS | err_count | 31:0 | 0 | RO | checker error count, at the last CTRL.snap |
| 0x17 | ERRS_NOW | err_count | 31:0 | 0 | RO | checker error count, live |
| 0x18 | THICK | thick_best | 17:0 (sign-extended) | 0 | RO | line thickness at the best Cs, 1/256 code |
| 0x19 | VAMP | vamp | 16:0 (sign-extended) | 0 | RO | the last dLev(011)max, 1/256 code |
| 0x1A | CDR_INTEG | integ | 16:0 (sign-extended) | 0 | RO | cdr_filter's integral state, 2^-15 code a word |
| 0x1B | TRACK | track_cycles | 15:0 | 0 | RO | background cycles run (wraps) |
| 0x1C | SCRATCH | scratch | 31:0 | 0 | RW | no function (register-port tests) |
| 0x1D | PD | early, late | 4:0, 12:8 | 0 | RO | the phase detector's votes of the last word |
| 0x1E | PHASE | phase | 20:0 | 16384 | RO | cdr_filter's phase accumulator (pii = bits 20:15) |
| 0x1F | ID | id | 31:0 | 0x5AB00002 | RO | identifies this register map |
| 0x20 | SAT_CS | sat_mask | 15:0 | 0 | RO | bit k: Cs k out of range (its Vamp above the headroom of 100 codes or at the DAC's end, or a lower Cs's in the range's bisection), so never kept (since the training started) |
| 0x21 | LOL | count, causes | 15:0, 19:16 | 0, 0 | RO | losses of lock (one a DONE, and one more after each flags_clear in it, saturating at 65535) and the causes seen (16 frequency, 17 votes, 18 dLev, 19 checker errors), since reset or CTRL.flags_clear |

The ID still reads 0x5AB00002 although the map gained fields (lol_retrain in place of the old alpha gate, flags_clear,
STATUS bits 22 to 24, LOL): the datasheet's tests name that value, so it was not changed with these fields.

## Tests and lint (`make lint`, `make rtl-test`, `make reset-test`)

- `lint`: Icarus `-g2012` compile of `rtl/*.sv`, `verilator --lint-only -Wall` (top `stabaud_logic`), Yosys
  `read_slang` of `rtl/*.sv` and `synth -top stabaud_logic`; a latch, a warning or an error fails it.
- `rtl-test`: every `tests/rtl/tb_*.sv`, one make target each (`rtl-test-tb_NAME`), so `make -j4 rtl-test` runs
  them side by side: `tb_adapt` and `tb_stabaud_logic` in Verilator (`verilator --binary --timing --assert`, the
  same testbenches and checks; in Icarus tb_adapt took 7.4 minutes and tb_stabaud_logic 4.6 before its case 9,
  in Verilator they run in 3 and 2 seconds after a build of about 10 seconds each), the others and `tb_reset` in
  Icarus (`make -j2 rtl-test` took 30 s of wall time here, 53 s of CPU). Each must print `N passed, 0 failed`
  (tb_reset: `reset_unknowns = 0`) and no `ERROR`, `FAIL`, `%Error` or assertion line. The two Verilator benches
  draw their data and noise from their own seeded generator (xorshift32 and Box-Muller), so Icarus and Verilator
  run them on the same numbers: tb_adapt's output was the same line for line in both; tb_stabaud_logic passed
  its 28 checks in both, with codes along the way a code or two apart (its stand-in reads the logic's codes at the
  ck2 edge that also clocks the logic, and the two simulators order those events differently).
- `reset-test`: `tests/rtl/tb_reset.sv`: the unknown output bits of stabaud_logic during and after reset, with no
  initial value set inside the logic.
- `tb_lol_mon` (Icarus, one of `rtl-test`'s): the loss-of-lock monitor alone on a stand-in phase detector (section
  Loss of lock): nothing flagged in lock, held at the lock point, 0.5 and 3 codes off it, or with the loop running;
  a held phase slipping at +-100 and +-200 ppm flagged as the votes cause within 5000 words (10 us), from the lock
  point and from 3 codes off; the same slips with the loop running not flagged by the window test alone; the
  held-phase test's bounds at and one below each; the count after a clear. 39 checks.
- The negative tests of the assertions are not RTL testbenches (their logs must hold assertions): section
  Assertions, tests/python/test_rtl_assertions.py, in `make pytest`.

`make -j2 rtl-test` on the commit of these lines (2026-12-21): 11 testbenches passed (tb_stabaud_logic 68 checks,
tb_regs 118, tb_lol_mon 39), 144 s of CPU; `make lint` clean, Yosys 9,407 cells for
stabaud_logic (8,554 before the held-phase test and the gains' bound: the share comparators; the flow was not
run on it).

## Logic bench (`benches/logic.py`, sign-off bench `logic`)

A command bench with no corner: the real logic closed around the real-number model (`model/`, run by
`python/stabaud/model_run.py`) on the committed parameter sets `tests/cases/model_params_tt.txt` and, for the
lossy channel, `tests/cases/model_params_tt_lossy.txt`, plus the Icarus reset test. It prints three figures:
`failures` (every failed check plus every assertion that failed in a model run), `lossy_flagged` (1 when the
lossy channel ends in failed with a fail_step and never in done) and `reset_unknowns`. Checks: training
converges within 1.5 ms and trains again after a reset right after done; after training PRBS7 is error-free;
background mode follows a 15 ps phase step of the bench clocks (pii about 4 codes earlier) and a drift of 1 ps
a us for 100 us (pii about 26 codes earlier) with no error; PRBS31 is error-free after the switch; frozen mode
puts the override codes on the outputs and holds them over 20,000 words; the model's counters op (a snapshot
through CTRL) keeps the mode (CTRL read back after it in background mode, on PRBS31 and in frozen mode); every
read-write register reads back two patterns (one run; CDR_GAINS its own two values, 0xA5 and 0xFA, with
ki_shift >= kp_shift + 4); a reset in mid-run clears the registers and is followed by a training to done within 1.5 ms; no loss of lock flagged
after the step, the drift and PRBS31; a CDR_GAINS write with ki_shift < kp_shift + 4 is refused and a time-out of 2^20
saturates (with their STATUS bits); loss of lock: none after training, a 3000 ps/us drift in background mode flagged
with the frequency cause within 10 us, CTRL.restart clears the integral it wound up, and after a new training in
mode 1 nothing is flagged over four of the monitor's windows (1024 words) after CTRL.flags_clear (LOL read then, not
in the words right after the clear, when no window has ended yet) and a drift of 1 ps/us is then flagged no later
than 10 us after the checker's first error; on the random payload (runs lol_random_p100 and lol_random_m100, the
training on PRBS7, the payload from done on), in mode 1 nothing is flagged over four windows after a clear, and a
held phase slipping at +100 and at -100 ppm (the bench clocks drifting -100 and +100 ps a us) is flagged with the
votes cause, count 1, within 10 us; the lossy channel times out within the time-outs. Each check prints a `check NAME: ok|FAIL (...)` line, the details
go to `logic_details.txt` in the run folder, and the bench exits non-zero when it can't run (a missing tool,
parameter set or output line, a model run that fails). Its parsing is tested in `tests/python/test_logic_bench.py`.

## Data path

Four modules, one a file in `rtl/`, each with a self-checking testbench `tests/rtl/tb_<module>.sv`. Every
flip-flop has the asynchronous active-low reset `rst_n`; after reset every output is the reset value given here.
Words: bit 0 is the earliest bit. Ports below are fixed.

### `deser` (ck2 domain, 2 GHz)

    module deser (
      input  logic        ck2,      // 2 GHz bus clock, every flip-flop on its rising edge
      input  logic        rst_n,
      input  logic [7:0]  d,        // data bus, d[0] the earliest
      input  logic [7:0]  e,        // e[k]: comparator of bit k that its previous bit did not select
      input  logic [1:0]  a,        // adaptive sampler: a[0] with d[0], a[1] with d[4]
      output logic        clk_word, // 500 MHz word clock = ck2 / 4, a flip-flop output, 50 % duty
      output logic [31:0] word_d,   // word_d[8c+k] = d[k] of cycle c (c = 0..3, 0 the earliest)
      output logic [31:0] word_e,   // word_e[8c+k] = e[k] of cycle c
      output logic [7:0]  word_a    // word_a[2c] = a[0], word_a[2c+1] = a[1] of cycle c: word_a[j] taken with bit 4j
    );

- Registers d, e, a at every ck2 rising edge; four cycles make a word. clk_word is bit 1 of a 2-bit counter
  (low for counts 0 and 1, high for 2 and 3). The words change at the clk_word falling edge and are taken by the
  word-clock logic at its rising edge, 1 ns (two ck2 cycles) later, 1 ns before they change again.
- Latency: the last byte of a word is taken 3 ck2 cycles (1.5 ns, 24 bits) after the ck2 edge that registered
  it, the first byte 6 ck2 cycles (3 ns, 48 bits) after.
- Reset: clk_word low, words 0. Every word-clock module is clocked by `clk_word`.
- Timing: the words from deser are launched by ck2 at the clk_word falling edge and taken at its rising edge,
  1 ns later; the flow's constraints (flow/constraint.sdc) create clk_word as a clock generated from ck2
  (divide by 4) on the output of one ASAP7 buffer cell after deser's counter flip-flop, `u_deser.u_clk_word_buf`,
  which only the flow's synthesis has (rtl/deser.sv under STABAUD_FLOW_ASAP7; OpenROAD's clock tree builder
  crashes on a generated clock on the divider register's own output). Setup from ck2 to clk_word is checked two
  ck2 periods before the capturing edge, hold against the next word change. In that 1 ns the word goes through
  as little logic as each module can give it: prbs_check adds a word's count to its counter's low 6 bits only
  (the high bits plus one and their saturation come from the counter), dlev_loop tests its range on the counts'
  difference against bounds made from acc (comments in both files).

### `pattern_pd` (word clock)

    module pattern_pd #(parameter bit PAT4 = 1'b0) (
      input  logic              clk,     // clk_word
      input  logic              rst_n,
      input  logic              en,      // 0: votes are zero
      input  logic [31:0]       word_d,
      input  logic [31:0]       word_e,
      output logic [4:0]        early,   // early votes, 0..16
      output logic [4:0]        late,    // late votes, 0..16 (early + late <= 16)
      output logic signed [5:0] vote     // early - late, -16..+16; > 0: clock early -> move the code later
    );

- Pattern-based baud-rate detector (High-Speed Baud-Rate Clock and Data Recovery, section 2.2 Pattern-based
  Baud-Rate Scheme): decisions (S[n-1], S[n], S[n+1]) = 011 read the +alpha comparator at n (e[n], as S[n-1] = 0),
  100 read the -alpha comparator at n (e[n], as S[n-1] = 1). 011: e[n] = 0 early, 1 late; 100: e[n] = 1 early,
  0 late; that is, late when e[n] = d[n], early when they differ. Lock point: the comparator the pattern names
  reads 0 and 1 equally often (the rising 011 waveform crosses +alpha, the falling 100 waveform crosses -alpha, at
  the sampling instant). PAT4 = 1 also requires S[n-2] = S[n-1] (0011 and 1100).
- 32 decision centres a word: the previous word's bit 31 and this word's bits 0..30 (the previous word's last
  bits are kept, so patterns across word boundaries count). About 8 patterns a word on random data.
- Outputs are registered: the votes of the word taken at a clk_word edge appear after that edge. Reset: 0.

### `cdr_filter` (word clock)

    module cdr_filter (
      input  logic               clk,       // clk_word
      input  logic               rst_n,
      input  logic signed [5:0]  vote,      // from pattern_pd; > 0 moves the code later
      input  logic [3:0]         kp_shift,  // proportional gain 2^-kp_shift code a vote (suggested reset value 6)
      input  logic [3:0]         ki_shift,  // integral gain 2^-ki_shift code a word a vote (suggested reset value 13)
      input  logic               hold,      // 1: phase, integral and codes frozen
      input  logic               load,      // 1: phase = load_code + 1/2 code, integral = 0 (priority over hold)
      input  logic [5:0]         load_code,
      output logic [5:0]         pii,       // data interpolator code, higher = later, wraps mod 64
      output logic [5:0]         piq,       // pii + 16 mod 64
      output logic signed [16:0] integ,     // integral state, Q2.15 code a word, -32767..+32767 (+-1953 ppm)
      output logic [20:0]        phase      // phase accumulator, Q6.15 code (pii = phase[20:15])
    );

- Each word: integ += vote * 2^(15 - ki_shift) (saturating at +-(2^15 - 1)); phase += clamp(vote *
  2^(15 - kp_shift) + integ, +-2^15). pii moves by at most one code a word (assertion `a_pii_step`), except on
  load. Votes > 0 (clock early) raise pii (later). Reset: pii 0, piq 16, integ 0 (phase 0 + 1/2 code).
- Frozen mode / override: hold the filter and pulse load with the override code (or hold load high). Restart:
  pulse load with the start code. load wins over hold; with load high the code is load_code from the next word.
- Gains: kp_shift = 6 and ki_shift = 13 give a tracking bandwidth of about 4 to 8 MHz at 16 Gb/s by the
  arithmetic in the file's header (0.3 UIpp sinusoidal jitter tracked in full up to about 4 MHz) and follow a
  frequency offset of a few hundred ppm through the integral (the proportional path alone slews at most 244 ppm).
  The testbench's closed loop (bang-bang detector model, 8 votes a word, 1 code r.m.s. timing noise, 3 words of
  latency) gives a small-jitter transfer of 0.88 at 4 MHz and 0.48 at 8 MHz, and follows +300 and -450 ppm with
  0.3 code r.m.s. phase error.

### The CDR loop's bandwidth from the code

Arithmetic from rtl/cdr_filter.sv (its header) at the reset gains, with what was measured beside it below the
table:

| item | value | from |
|---|---|---|
| update rate | 500 MHz (one update a 32-UI word, 2 ns) | clk_word = ck2 / 4 |
| phase step | 1 code = 1/16 UI = 3.9 ps; the phase accumulator has 15 fractional bits | Q6.15 phase |
| proportional gain | 2^-6 code a vote (kp_shift 6) | CDR_GAINS |
| integral gain | 2^-13 code a word a vote (ki_shift 13); the integral saturates at +-(2^15 - 1) = +-1 code a word, +-1953 ppm | CDR_GAINS |
| votes | about 8 a word on random data (011 / 100 at a quarter of the centres) | pattern_pd |
| slew limit | proportional alone: 8 one-sided votes = 0.125 code a word = 244 ppm; a step is clamped to 1 code a word (1953 ppm) | header |
| linear loop gain | 3.2 to 6.4 votes a code (timing spread 1 to 2 codes r.m.s.): G = 0.05 to 0.1 a word | header |
| tracking bandwidth | G * 500 MHz / (2 pi) = 4 to 8 MHz | header |
| integral path | natural frequency 1.6 to 2.2 MHz, damping 1.3 to 1.8 (overdamped) | header |
| frequency offset | 200 ppm = 0.1 code a word, an integral of 3277; reached in about 160 words of one-sided votes at 300 ppm | header |
| bang-bang dither | about 4 words of latency times 0.125 code = 0.5 code (2 ps) | header |

tb_cdr_filter's closed loop (a bang-bang detector model, 8 votes a word, 1 code r.m.s. timing noise, 3 words of
latency) gave a small-jitter transfer of 0.88 at 4 MHz and 0.48 at 8 MHz (about 5 MHz at -3 dB) and followed
+300 and -450 ppm; tb_stabaud_logic follows +-200 ppm with the integral within 2000..4500 in magnitude.
On the model (the jitter tolerance of the model benches of the clean-clone CI run of a8e04ab, 2026-12-20, counted
by the checker on noisy decisions; docs/model.md, section Jitter tolerance) the tolerance falls as 1/f from 1.72
UIpp at 1 MHz to 0.91 at 2 MHz and 0.64 at 4 MHz at tt, then stays between 0.55 and 0.67 UIpp up to 100 MHz: the
loop follows in full below about 3 to 4 MHz, where pi f A meets the proportional path's slew of 3.9e6 UI/s for A
of about 0.3 to 0.4 UIpp, and the plateau above is the eye's horizontal margin. That corner, like the testbench's
-3 dB at about 5 MHz, sits at or under the 4 to 8 MHz of the linear estimate: the bang-bang loop is slew-limited
at these amplitudes.

### The CDR gains' bound

CDR_GAINS refuses a write with ki_shift < kp_shift + 4 (STATUS.gains_refused; the gains keep their values): the
integral gain at most a sixteenth of the proportional gain a vote. Why this bound and not the damping of the
continuous-time estimate in cdr_filter's header, sqrt(K) / 2 * 2^((ki - 2 kp) / 2) with K the votes a code: that
estimate leaves out the loop's latency, so a damping bound (ki >= 2 kp for a damping of about 1) accepts pairs that
the latency makes unstable (kp 3, ki 6) and refuses every kp above 7, whose loops are stable, only slower. The bound
taken comes from the loop's linear model with its latency: one update a word, D words from the sampling phase to the
votes, the phase accumulator behind the filter, characteristic polynomial (z - 1)^2 z^D + K (2^-kp (z - 1) + 2^-ki z).
Its roots (arithmetic, numpy; tests/python/test_cdr_gain_bound.py checks these against regs.sv's bound) at K = 3.2
and 6.4 votes a code:

| ki_shift | D = 3 | D = 4 (the header's latency) | D = 5 |
|---|---|---|---|
| kp + 2 | unstable at kp 4 and 5 | unstable at every kp from 5 to 9 | unstable at every kp from 5 to 9 |
| kp + 3 | stable from kp 5 | stable from kp 5 (the edge) | unstable at kp 5, stable from 6 |
| kp + 4 (the bound) | stable, kp 5 to 11 | stable, kp 5 to 11 | stable, kp 5 to 11 |

kp + 4 is one shift (a factor of 2 of integral gain) inside the edge. The reset gains (6, 13) sit at kp + 7; the
logic bench's own values 0xA5 (kp 5, ki 10) and 0xFA (kp 10, ki 15) are accepted. Not enforced: the proportional
gain's own limit (kp 4 is unstable at D = 4 for every ki in the same roots), as a bang-bang loop's proportional step
is clamped to a code a word, so that too high a gain dithers more and does not run away; and kp 12 to 15, which no
ki_shift can follow by 4, are refused with every ki.

### `prbs_check` (word clock)

    module prbs_check #(parameter int unsigned LOCK_WORDS = 4, LOSS_WORDS = 4, LOSS_ERRS = 8) (
      input  logic        clk,        // clk_word
      input  logic        rst_n,
      input  logic [31:0] word,       // received bits, word[0] the earliest
      input  logic        sel31,      // 0: PRBS7 x^7 + x^6 + 1; 1: PRBS31 x^31 + x^28 + 1; neither inverted
      input  logic        clear,      // zeroes both counters (lock is kept)
      output logic        locked,
      output logic [47:0] bit_count,  // bits compared since lock or clear, saturating
      output logic [31:0] err_count   // bit errors among them, each counted once, saturating
    );

- Ports as "Stabaud blocks and ports", section "prbs_check ports". Unlocked, each bit is predicted from the
  received bits; 4 words in a row with no mismatch (and a non-zero state: an all-zero stream never locks) lock it. Locked, its generator
  runs free: each wrong bit counts one error, each word adds 32 bits. Lock is lost after 4 words in a row with at
  least 8 errors each (a slip or another pattern); the checker seeds again and relocks, and the counters keep
  their values, so the errors of a slip stay counted. A change of sel31 drops lock and zeroes the counters. The
  counters count only while locked; reset, clear and a change of sel31 zero them ("since lock or clear" is
  since the first lock after the last of these). clear wins over counting for the word it is high. Outputs
  include a word one clk_word edge after it is taken. Reset: 0.
