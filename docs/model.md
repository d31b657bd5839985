# Stabaud real-number model

A real-number SystemVerilog model of the lane: the bench transmitter, the channel and every block of `rx_slice`,
one block a file in `model/`, around the real logic (`rtl/stabaud_logic.sv`, not a copy). It takes its
parameters at run time from a model parameter file made by block runs on transistors at one corner
(`python/stabaud/blockruns.py`), and runs training, the supply and temperature drift ramp and the jitter
tolerance search (Stabaud specification, sections Models and budget and Binding rows). Verilator 5.046 builds it
(`make model-build`); `python/stabaud/model_run.py` runs it and reads its figures.

## Blocks and their equations

| file | block | what it computes |
|---|---|---|
| `model_pkg.sv` | (shared) | the parameter set, read at run time; the transmitter's bit history; the front end's sums (fe_v, fe_volterra), the clock load's factor (clk_factor) and the latch threshold (thr_at); seeded random numbers; Q(x) |
| `tx_m.sv` | bench transmitter | PRBS7 or PRBS31 (register all ones before the first bit, as `python/stabaud/prbs.py`), or from the first done on a seeded random payload, or mode frontend's bit file (its last bit held); bit n launched at t_n = n tx_ui + A_sj sin(phi_n) + rj g_n, tx_ui = ui / (1 + ppm 1e-6) |
| `channel_m.sv` | FR-4 channel with its pads | no response of its own (it is inside the pulse responses); the bits in flight are the bit history's, which `ctle_m` reads; checks the set's `len_cm` against the run's |
| `rx_term_m.sv` | 50 ohm termination | passes the differential path (its effect is inside the pulse responses); the pads' common mode 5/7 vdd |
| `ctle_m.sv` | two-stage CTLE with the nine latches' input load | x(t) = V(t) (1 + sum_l mu((t - t_clk,l) mod 4 ui)) + v_noise at the latches' sampling instants, V the pulses' sum and the window products (section Front end) |
| `dt_latch_m.sv` | double-tail latch | samples at t_clk + latch_tsample (searched at +-alpha); q = 1 where x > T(refp - refn) - T(0) + offset (section Latches, selectors, bus) |
| `rdac7_m.sv` | 7-bit DAC | outp - outn = (neg ? -1 : +1) code step (dac_step for +-alpha, dlev_step for the adaptive level) |
| `dfe_sel_m.sv` | speculative selector with its retiming latch | d = sel ? h : l, e = sel ? l : h, r = d |
| `pi_slice_m.sv` | phase interpolator | t_p = t_cki + pi_delay_p(U), t_n = t_cki + pi_delay_n(U), U the code unwrapped |
| `clkbuf_m.sv` | clock buffer | passes the crossings (its delay is inside the interpolator tables, measured at its output) |
| `div2_m.sv` | divider | master-slave divide by two of the bench clock's cycle; ck2_p = slave pair inverted |
| `demux2_m.sv` | 1:2 demux | q0 the decision of latch cycle 2m, q1 of 2m + 1, both at the rising edge of ck2 |
| `rx_slice_m.sv` | the slice | wires the blocks as `circuits/rx_slice.spice` does |
| `model_top.sv` | the lane | transmitter, slice, the real logic, the run's control, measurements and assertions |

### Front end

The parameter file gives, for each Cs code, the pulse response p_cs of transmitter, channel, termination and
CTLE together at the slicer input, v(slp) - v(sln), on a 1 ps grid from the bit's launch, and the DC part
xdc_cs, the weights g_cs,j of products of the bits around the bit at the sampling instant (fe_win, vt_masks,
vt_nu, vt_t0_cs, vt_cs<k>) and the nine latches' load modulation by their clocks (clk_mod). The slicer input as
the latches see it, at an instant t, is

    V(t) = xdc_cs + sum_n b_n p_cs(t - t_n) + sum_j g_cs,j(u) prod_{i in mask_j} b_(n* + i - W)
    x(t) = V(t) (1 + sum_l mu((t - t_clk,l) mod 4 ui)) + v_noise,     b_n = +1 for a 1, -1 for a 0

- t_n the (jittered) launch instant of bit n, p_cs linear between its samples, zero before launch and from its
  second-last sample on (each segment reads the sample after it; on the committed tt set the pulses still held
  0.147 mV at their last sample, 2.7 ns after launch, at Cs 4). The sum takes each pulse from its first to its
  last sample whose magnitude is at least 1e-6 of its main cursor (model_pkg, PULSE_FLOOR); what it leaves out
  is under 1e-6 of the cursor a sample (about 2 uV summed over the bits in flight on the synthetic set). The
  span's ends (in s and in whole UIs) and each segment's rise p_cs[i + 1] - p_cs[i] are derived with the pulse
  (model_pkg derive_pulse, again at each front-end step of the drift ramp), not at each instant.
- The window products: W = fe_win (1 to 3; the block runs write 3), n* the last bit launched at or before
  t - s + ui/2 (s = vt_t0_cs at the Cs code, the window's centre after a bit's launch), u = t - t_(n*) - s, in
  [-ui/2, ui/2) without jitter. Bit i of mask_j (i = 0 .. 2W) is the window's bit n* + i - W; each mask has an odd
  count of at least 3 bits. g_cs,j is linear between its samples at u_k = -ui/2 + k pulse_dt (k = 0 .. vt_nu - 1)
  and held at its first and last sample outside them. A bit before bit 0 does not exist and counts as 0 in a
  product (the product is then 0); before the first bit n* and t_(n*) continue the launch schedule (n tx_ui).
  The sum is taken once for each of the window's 2^(2W + 1) sign patterns when the set is read (a Walsh-Hadamard
  transform of the weights put at their masks, model_pkg vt_pattern_sums), and the pattern of each bit's window
  is kept as its last bit is launched (model_pkg hist_put), so an instant costs one search for n*, one pattern and
  one interpolation in a table; where the window holds bits before bit 0 (a run's first bits only) the term is the
  mean over both values of each such bit, which is the sum with those products 0 (model_pkg fe_volterra).
- The clock load: l runs over the nine latches, the h and l latch of each data phase k on that phase's clock and
  the adaptive latch on cka (section Clocks and sampling instants), t_clk,l the latch clock's rising crossing
  nearest before t, mu (clk_mod, one latch's share, dimensionless) linear between its samples at k pulse_dt after
  the crossing, periodic over 4 ui (its sample after the last is the first). ctle_m takes the crossings of each
  ck2 cycle's two latch cycles and the clock taken as periodic before and after them (model_pkg clk_factor: five
  table lookups an instant, the h and l latches of a phase sharing theirs). The clock load is the corner's
  through the drift ramp.
- v_noise is the front end's input-referred noise at the slicer input, added after the factor: Gaussian,
  noise_rms_cs rms, one seeded draw for each sampling instant; the h and l latches of a phase, which sample the
  same node at the same instant, see the same draw.
- x_clean is x without the noise and without the receive clock's jitter; its slope for the jitter estimate is
  dx/dt = (1 + sum_l mu) dV/dt, dV/dt the pulses' segments' slopes and the window products' slope in u (the
  factor's own slope left out). The eye scan's instants (t + scan_off) and, in mode jtol, the instant moved by
  the receive clock's jitter take V there and the factor of the unmoved instant: the clocks move with the
  instant, and the load with them.

The 20 ps edges and 800 mVppd of the transmitter are inside the pulse responses and the products, which were
taken from the bench transmitter. How the block runs make the front end's items (python/stabaud/blockruns.py,
fit_plan and _fronts_of, and python/stabaud/front_end_fit.py): one transient of the front-end deck (transmitter,
channel, rx_term, ctle and the nine clocked latch loads) a Cs code, through the bench channel's one-way form
(benches/channel.spice, channel_one_way: the receiver sees the channel 1 ns sooner, and no wave sent back from the
receiver returns, so the run holds no echo, as the pulses leave it out), sending one cycle of the de Bruijn
sequence of order 7 (128 bits, every 7-bit pattern once) after its last 43 bits, 173 bits in all at 20 cm. Its
slicer input, divided by the run's own clock load modulation 1 + m(t - cross), is fitted by least squares at each
sampling phase 0.5 ps apart over the cycle's 128 rows: one dc (xdc_cs) shared by every phase, the taps from the
line delay less 2 UI (nothing arrives before) to the written window's end (44 whole UI at 20 cm), and the 57 odd
products of the window's bits with their g (vt_cs<k>), a ridge of 1e-9 of each column's squared norm. The lane
and model benches fit the Cs codes that their model runs reach (blockruns.corner_set: 0, 4, 8 and 15 first; then
each code that a training's or the jtol run's trace shows, and the drift set's codes, and the runs again, until no
code is added) and write the others' items interpolated linearly between the fitted codes around them; a run whose
trace holds only fitted codes reads no other code's front end, so it gives what a set with every code fitted gives,
and each bench checks every run's trace for it (the lane bench at tt, 2026-12-24: Cs 0 to 4, 8 and 15 fitted, the
codes and the model's eye those of the clean-clone CI run of 7a84a5c, where every code was). In an
m-sequence every odd product of its bits is another shift of it, which the fit could not tell from a tap; in a de
Bruijn sequence none is. vt_t0_cs is the fitted pulse's largest sample (a fit without the products finds a first
centre, a fit centred on it the peak, the written fit is centred on that). The fitted taps' last UIs hold the fit's
error (0.2 to 1.2 % of the main cursor in the last UI at tt), so the window's length is checked on an isolated
bit's pulse at Cs 0, the code with the longest tail (its last sample above 0.5 % of the main cursor at 2,287 ps
at tt, the window 2,749 ps). clk_mod is one latch's share of the deck's load modulation m, fitted from Cs 8's fit
run and three more runs of the same bits with the bench clocks 29, 63 and 74 ps later (every harmonic of the clock
to the 40th seen at several phases), m a Fourier series to harmonic 40 at each run's measured latch clock
crossing, divided harmonic by harmonic by the deck's latches a phase (3 2 2 2: 9 at the multiples of 4, 1
elsewhere). The latch threshold table (latch_thr_ref, latch_thr) is a plain dt_latch's input flip with refp and
refn at the alpha DAC's two outputs at codes 0, 16, ..., 112, 127 (its operating point at its eight latch loads),
searched as the latch offsets are. The drift ramp's ends take the same fit at each end's supply and temperature,
divided by the corner's clk_mod at each run's crossings, and each end's own DAC outputs and threshold searches.
(make_model_params --corner tt, 2026-12-22, schematic netlists: the fit's residual 1.10 mV rms at Cs 0 to 4.74 mV at
Cs 15; a PRBS7 run through the channel itself at Cs 12 with the clocks 31.25 ps later, against this front end with
clk_mod, 7.95 mV rms, 39.5 mV max; the set's ngspice CPU 921 s, of which the sixteen fit runs about 530 s.)

### Clocks and sampling instants

As docs/design.md, section Clocks and phases: phase 0 is ck0 = data I `out_p` at pii, phase 1 ck90 = data Q
`out_p` at piq, phase 2 ck180 = data I `out_n`, phase 3 ck270 = data Q `out_n`, the adaptive sampler cka = the
adaptive interpolator's `out_p` at pia. For latch cycle j the bench clock's cki_p rising crossing is

    t_cki(j) = clock_delay + cki_cross + extra + 4 j ui

(`extra` is the run's phase step or drift of the bench clocks, zero otherwise), a latch's clock crosses
mid-supply rising (its clkbuf output, where the interpolator tables are measured) at

    t_clk = t_cki(j) + pi_delay(U),     pi_delay(U) = pi_delay[U mod 64] + floor(U / 64) 4 ui

and the latch samples at t_s = t_clk + latch_tsample, with pi_delay_p for phases 0, 1 and the adaptive sampler and
pi_delay_n for phases 2 and 3. The clock load's factor of the front end (section Front end) takes for each of the
nine latches the last of its clock's crossings of the ck2 cycle's two latch cycles at or before the instant (the
h and l latch of a phase share their clock; the adaptive latch takes cka's), the clock taken as periodic over
4 ui before the first and after the second. In mode frontend the latches are clocked by the bench clocks
themselves, as in the front-end deck of the block runs (python/stabaud/lane_deck.py front_end_deck): phase k's
clock crosses at fe_delay + cki_cross + k ui + 4 j ui, the adaptive latch on phase 0's clock. latch_tsample is the
dt_latch's effective sampling instant after its clk crossing as the block runs search it (python/stabaud/blockruns.py:
the flip of the decision for a 20 mV input step centred on the latch's threshold) with the thresholds at +-alpha,
as the DFE's latches run: refp - refn = +alpha and -alpha on alternate latches of the search deck, alpha the
representative code blockruns.LATCH_ALPHA_CODE (40) times the alpha DAC's measured step, as the trained code is
not known before the model trains on the file. Every model latch (h, l and the adaptive one) samples at that one
instant, and the lane bench takes its eye, its margins to +-alpha, its e-bus agreement and its adaptive-sampler
check at each latch clock's crossing plus the same latch_tsample, so that the model's eye and the lane's are
taken at the same instant. (A latch's instant depends on its threshold: before, latch_tsample was searched with
refp = refn, and a tt lane's +-alpha latches decided like point samples taken well before that instant, a count
made by a script that was not kept, so no figure of it is given here; the lane bench's e_bus_agreement_pct and its
scan of the instant give that comparison now. The block runs' details still give the zero-threshold instant beside
the +-alpha one.) The +-alpha latches of the slice
take one instant; the adaptive latch at its dlev threshold takes the same one (not searched at its own). U is the code
unwrapped: the data I interpolator follows its own code one change at a time (a change from 63 to 0 moves the
phase one step later, not a period back); the Q interpolator and the adaptive one take the code nearest the I
code (Q at +16; the adaptive sampler within -32..+31 codes of the data phase). The model's interpolators move to a
new code four ck2 cycles after the logic sets it (pi_slice_m.sv, TAKE), all three in the same cycle: in the
circuit the code outputs reach the pins 0.31 to 0.78 ns after ck2 (the routed logic's timing at its fast and slow
corners), and each interpolator passes a code on to its first integrator only once three samples of its pins, a
period apart and the newest a period old, agree, 4 to 5 periods later, and to its second half a period after that
(docs/design.md, section Clocks and phases): 1.3 to 2.2 ns in all, of which four cycles (2.0 ns) is the nearer to
the slow end. The model follows neither the half period between the two integrators
nor the edge that a jump of several codes down can lose there; a step of one code, which is all that the data
interpolators make in operation, loses none.

### Latches, selectors, bus

Each latch decides q = 1 where x(t_s) > T(v_ref) - T(0) + offset, v_ref its DAC's output difference refp - refn:
+alpha dac_step for latch h of phase k, -alpha dac_step for latch l, (dlev_neg ? -1 : +1) dlev dlev_step for the
adaptive latch. T is the plain dt_latch's input flip point (inp - inn) against v_ref: latch_thr at the points
latch_thr_ref (the DAC's output difference at the codes 0, 16, .., 112, 127, the first 0, strictly rising), linear
between them, its last segment extended beyond the last point, and odd about 0: T(-v) - T(0) = -(T(v) - T(0))
(model_pkg thr_at). A table equal to its points gives T(v) - T(0) = v, the threshold as it was before the table.
dt_latch_m takes the threshold once a ck2 cycle, at its falling edge, with the cycle's x (the codes and the ramp's
share change at the rising edge); while drifting the table's points and values are each linear between their ends
at the cycle's share. Every figure that reckons a margin to a threshold takes it: the margins of mode codes and
drift_margin_min_mv (each latch's own margin), ber_est, the jitter tolerance's estimate and the bathtub (the
threshold of the latch that a right previous decision selects); modes codes and bathtub print alpha_thr_mv, the
threshold at the latch input for +alpha, beside alpha_mv, the DAC's output. Each latch adds its own input offset
(latch_offset: h0 l0 h1 l1 h2 l2 h3 l3 adaptive) to the threshold; the block runs measure each offset on a dt_latch with the mismatch of a fixed seed
(seeds 101 to 109 in that order, python/stabaud/latch_offset.py, the same search as the latch offset bench), so the
model's margins, bathtub and jitter tolerance include them. dfe_sel_m of phase k takes sel = r of the bit before, r being d captured by the
selector's retiming latch (circuits/rx_slice.spice: transparent while the next phase's clock is high; the model
takes its timing as met, r = d), so sel is the decision of the bit before (bit 0 of a ck2 cycle takes bit 7 of
the cycle before). The bus at each ck2 cycle holds 8 consecutive bits, d[0] the earliest: d[k] and
e[k] are phase k mod 4 of latch cycle 2m + k / 4; a[0] is taken with d[0], a[1] with d[4].

### Cycle-based evaluation

The model runs one step a ck2 cycle, not at picosecond resolution: the bench clock cki ticks once a latch
cycle (4 ui), div2_m makes ck2, the front end computes the cycle's ten instants (eight data bits and the
adaptive sampler's two) at the falling edge of ck2, and the demux hands the bus to the logic at the rising edge.
The transmitter launches its bits ahead of need at each cki edge. Link time is 8 ui a ck2 cycle, counted from
the release of reset.

What the model takes as met rather than computing: the demux groups' timing windows (docs/design.md, section
The loop-unrolled DFE and its timing; the dfe timing bench checks them on transistors), the latch's regeneration
(a decision is made whatever the input's size: no metastability), the selectors' retiming latches, and the
DAC's settling. latch_aperture is
read and printed, not used: each latch samples at one instant.

### Drift ramp

The drift ramp runs from 0.665 V, 0 C (its start, share f = 0) to 0.735 V, 100 C (its end, f = 1)
(blockruns.RAMP; the set's drift_vdd and drift_temp). A set with ramp ends (blockruns.write_drift_params) holds,
for each end, every item that the model takes from block runs but the clock load and the window's layout: the
front end's pulse, xdc, noise, window products and window centre at the Cs codes of its drift_cs, the
interpolator tables, the latch's instant and window, the nine latch offsets (the same seeds), the latch threshold
table and both DAC steps. clk_mod, fe_win, vt_masks and vt_nu are the corner's only: the model takes the corner's
clock load modulation through the whole ramp. While drifting (mode drift, or mode codes at `+drift_share`) the model takes each of
them linear between its two ends at the share f, and the corner's own items are not used:

    item(f) = item_start + f (item_end - item_start)

- the clocks (pi_delay_p, pi_delay_n), the latch's instant (latch_tsample), offsets (latch_offset) and threshold
  table (latch_thr_ref, latch_thr: each point and value) and the DAC steps (dac_step, dlev_step) at every cycle's f
  (pi_slice_m, dt_latch_m, rdac7_m);
- the front end (ctle_m, model_pkg drift_front_end) in steps of 1/1024 of the ramp: at each step every code of
  drift_cs gets its pulse, xdc, noise, window centre (vt_t0_cs) and window products (vt_cs<k>: the sums at each
  sign pattern of the window, which are linear in the weights, so the ends' sums interpolated are the sums of the
  interpolated weights) at the step's f written over the corner's, and its main cursor (instant
  t_cursor and height), its span (p_first, p_last) derived again, so that the sum, the bit mapping of the
  measurements (map_bit: t - t_cursor), the sampling phase and the margins follow the moving pulse. A step
  changes a sample by 1/1024 of its change from end to end: on the tt set (tests/cases/model_params_tt.txt) at
  most 43.7 mV end to end (Cs 15), 43 uV a step, against the front end's 1 mV of rms noise, so the steps are
  linear in effect; a recompute costs one pass over the codes' samples (16 x 2,700 at tt) and their window
  products' sums (16 x 128 x 63 for W = 3 at 1 ps), 1,024 of them a ramp.

Mode drift trains at one end and ramps to the other over `bits` bits (1e7 by default) of link time from the
checker's clear after done, and then holds the end until the model's own count holds `bits` decisions (the bit
mapping's first 512 are not counted, nor those of a realignment after a slip), so that every ramp counts at least
`bits` bits whatever its payload: `+drift_dir=up` (the default) trains at the start and ends at f = 1, `down`
trains at the end and ends at f = 0. The training starts from INIT's cs_init (8) where that code has ends; otherwise from
the highest code with ends below it (the lowest above it where none is below), which the harness writes to INIT
before a restart, so that a set made with every code from 0 to one above the corner's trained code (the model bench's) trains among them.
From then on a Cs without ends stops the run with a $fatal that names it and the set's drift_cs (before, in the
warm-up and the few words before that restart, whose decisions are not kept, such a code takes the nearest code
with ends). `+drift_share` in mode codes needs ends at its Cs and stops otherwise, naming it.

Each drift run prints `drift_errors drift_bits` (prbs_check's counters), `drift_model_errors drift_model_bits`
(the model's own count), `drift_share_end` (1 going up, 0 going down) and `drift_done = 1` when the ramp was run
to its end, the codes at the end prefixed `end_`, and the ramp's excursions, each the highest less the lowest
value seen at the word clocks of the ramp: `drift_span_cs`, `drift_span_alpha`, `drift_span_dlev` (the signed
level, dlev_neg giving the sign), `drift_span_pii` and `drift_span_pia` (each code unwrapped: every new code
taken as the nearest step from the one before, -32..+31, so that the span is the phase's travel in codes across
the code's wrap; model_pkg span_t), and `drift_margin_min_mv`, the smallest noise-free margin of a data decision
to the threshold of the latch the DFE selected (its DAC's threshold and its offset at that instant) over the
ramp's decisions after the bit mapping's first 512, and `drift_start_us`, the link time at the ramp's start. Like
every run it ends with the loss of lock read through the registers (section Modes and printed figures), so that a
loss of lock that the logic flags during a ramp without an error is seen.

#### The loss of lock and the bits by decisions at tt (2026-12-21)

The model bench at tt (`signoff sim signoff/stabaud.toml model --corner tt` on the tree of this change,
2026-12-21, pinned to three cores: two ngspice processes, one model run at a time; block runs on the schematic
netlists; model figures, seed 1, PRBS7, 1e7 bits a ramp) trained the corner at Cs 4 in 447.81 us and ran the
ramp's ends for Cs 2 to 5. Both ramps trained at Cs 4 (from Cs 5, the set's highest):

| run | trained (us; Cs, alpha, pii, pia, dLev) | errors / bits (checker) | the model's count | spans Cs, alpha, dLev, pii, pia | least margin, mV | losses of lock |
|---|---|---|---|---|---|---|
| drift up | 197.2; 4, 47, 3, 8, 65 | 0 / 10,000,640 | 0 / 10,000,000 | 0, 8, 35, 3, 4 | 60.805 | 0 |
| drift down | 180.8; 4, 40, 5, 11, 53 | 0 / 10,000,640 | 0 / 10,000,000 | 0, 8, 45, 3, 4 | 62.865 | 0 |
| drift up, transmitter +100 ppm | 197.2; 4, 47, 11, 16, 65 | 0 / 10,000,640 | | | 61.556 | 0 |

So drift_errors 0, drift_bits 10,000,640 and drift_lol 0 (the trainings at +-200 ppm, done in 441.63 and
449.86 us, none either). The jitter search flagged one loss of lock (causes votes and checker errors, 80.4 us after
its done, in a trial past the tolerance), noted in the details and not counted in drift_lol. The bench's ramps train
among the set's codes only: on the committed tt set, whose ends hold every code, the ramp down trains at Cs 7 and
flags a loss of lock, cause dLev, 107.4 us into the ramp with no error (Design failures, section The drift ramps:
a loss of lock nobody read), which the bench's ramp down at Cs 4 does not meet.

The cost at tt in that run: the bench 2,018 CPU s in all (scripts/costed.py; 1,045 s of wall), of which the
corner's block runs 1,181 s of ngspice CPU, the drift ramp's block runs 686 s for its two ends and the model runs
147.4 s by their own counts (train 8.5, at +-200 ppm 7.7 and 9.0, jtol 70.7, codes 0.3, the drift up 16.2, down
18.8, up at +100 ppm 16.2); the same bench on the commit before this change took 2,006 CPU s pinned the same way.
Holding each ramp's end until the model's own count holds 1e7 decisions adds the bit mapping's 512 decisions,
0.005 % of a ramp (the checker's count went from 10,000,128 to 10,000,640, the model's from 9,999,488 to
10,000,000). The loss-of-lock reads, four words a run and each jitter trial's two inside its settling, cost nothing
measurable, and the jtol run gives the same figures as the model of the commit before them (1.7188, 0.9062, 0.625,
0.625, 0.5469, 0.6719 and 0.625 UIpp at 1 to 100 MHz: jtol_uipp 0.5469).

The box's steep diagonal, from its slowest point (0.665 V, 100 C) to its fastest (0.735 V, 0 C), is not run yet:
its two ramps with their ends' block runs took the model bench at tt from 2,006 to 2,975 CPU s (two runs outside
sign-off pinned the same way, 2026-12-21), 763 s of it the steep ends' block runs, more than the CI run can take
until its cost comes down.

#### Runs at tt (2026-12-20)

Block runs (transistors; the schematic netlists in build/netlist/, ngspice at 3 at once, outside sign-off):
`scripts/make_model_params.py --corner tt --jobs 3` made `tests/cases/model_params_tt.txt`, the corner's set
(ngspice CPU 1,284 s, wall 487 s) and then write_drift_params for all 16 Cs codes (ngspice CPU 2,172 s, wall
742 s; of the runs' walls summed, pulses 1,635 s, latch 340 s, interpolator 130 s, noise 46 s, DACs 25 s).
write_drift_params on the same corner's set for Cs 3, 4 and 5 (the corner's trained Cs 4 and its neighbours):
ngspice CPU 953 s, wall 345 s (latch 395 s, pulses 366 s, interpolator 152 s, DACs 32 s, noise 12 s).

From the ramp's start to its end on that set: ck0 -8.47 ps on average over the 64 codes (-9.12 to -7.92 ps);
the latch's instant at +-alpha 10.882 to 10.407 ps (-0.475 ps; the corner's 10.337 ps), its 10-90 % window
11.506 to 11.349 ps; at Cs 4 the main cursor 176.0 to 158.7 mV (-9.9 %; 176.9 mV at the corner), at 1390 ps
at both ends and at the corner, the input noise 0.903 to 1.033 mV rms; at Cs 7 233.0 to 212.2 mV and 1.038 to
1.178 mV rms; the nine latch offsets by at most 0.69 mV (h0 +2.066 to +1.377 mV, l0 -3.098 to -2.410 mV,
h1 +5.853 to +6.541 mV; the start's are the corner's to the search's resolution); the alpha DAC's step 1.900 to
2.099 mV a code and the adaptive DAC's 1.900 to 2.099 mV (both +10.5 %, with the supply).

Mode drift on that set, both ways (model figures: `model_run.run_model(tests/cases/model_params_tt.txt, folder,
"drift", drift_dir=...)` on a build of this model, seed 1, PRBS7, the set's input noise, no random jitter,
1e7 bits on the ramp):

| drift_dir | trained at | trained Cs, alpha, pii, pia, dLev | at the ramp's end | drift_errors / drift_bits | the model's count | span alpha, dlev, pii, pia | drift_margin_min_mv |
|---|---|---|---|---|---|---|---|
| up | start (0.665 V, 0 C), 447.8 us | 4, 48, 3, 8, 65 | 4, 40, 6, 11, 81 | 0 / 10,000,128 | 0 / 9,999,488 | 8, 34, 3, 4 | 60.774 |
| down | end (0.735 V, 100 C), 347.2 us | 7, 63, 54, 59, 73 | 7, 60, 51, 54, 126 | 0 / 10,000,128 | 0 / 9,999,488 | 4, 54, 5, 7 | 38.411 |

drift_span_cs is 0 in both (Cs is held in background). Going up the signal shrinks and the DAC's step grows, and
alpha follows by 8 codes; going down dLev ends at 126, one code under its DAC's full scale (both runs note dLev
at 127 for about 53,000 to 56,000 words, their trainings included), and alpha moves 4 codes. A run without an
error in 1e7 bits proves no low error rate. The runs took 29.2 and 28.6 CPU seconds (17.2 and 15.6 million bits
simulated, training included; two runs at once on the shared machine). Run again alone, the up run took 27.1 CPU
seconds (0.63 million bits a CPU second), against 26.0 s for 17.3 million bits (0.67 million) of the model before
it drifted every block (its ramp moved the clocks only) on the tt set of then, the same hour on the same shared
machine: the interpolation costs about 5 %.

## Harness

### model_top ports

model_top is the simulation top and has no ports: the run is set by plusargs. Inside it the lane is
`tx_m xtx`, `rx_slice_m xdut` and `stabaud_logic u_logic` (ports of interface A), driven through the logic's
register port (`reg_we`, `reg_addr`, `reg_wdata`, `reg_rdata`, synchronous to `clk_word`), which the harness
changes at clk_word's falling edges. Between reads and writes `reg_addr` rests on the status register, which the
harness reads every word for the state of the training sequencer.

rx_slice_m's ports are rx_slice's (cki for the bench clocks, the codes `cs alpha dlev dlev_neg pii piq pia`, the
bus `d e a`, `ck2_p ck2_n`) and the model's own: `t_cki` (the bench clock's crossings of the cycle's two latch
cycles), `drifting drift_f` (the drift ramp), `noise_en seed`, `len_cm_want`, `scan_en scan_off` (the eye
scan) and the probes `t_s x x_clean x_scan fmod m_sel m_ad d_now u_i` that the measurements read (fmod: the clock load's factor at each instant).

### Options

`run_model(params_path, folder, mode, **options)` (python/stabaud/model_run.py) turns these into plusargs of
the binary (`+name=value`); `python -m stabaud.model_run run PARAMS MODE name=value ...` does the same from a
shell. `train_and_eye(params_path, folder, bits, **options)` trains, then runs mode codes at the trained codes:
the codes that the logic found on the model and the model's eye at them, for a bench that compares the lane.

| option | plusarg | default | meaning |
|---|---|---|---|
| (params_path) | `+params=FILE` | required | the model parameter file |
| (mode) | `+mode=` | required | train, codes, drift, jtol, script, bathtub, frontend |
| seed | `+seed=N` | 1 | seeds the noise (ctle_m) and the random jitter (tx_m) |
| prbs | `+prbs=7\|31` | 7 | the transmitter's pattern and the checker's (CTRL bit 2, which resets to PRBS7: written after the reset in modes train, codes, drift, jtol) |
| data, payload_seed | `+data=prbs\|random +payload_seed=S` | prbs, 1 | traffic: with random the transmitter sends the PRBS until the logic's first done, then a random payload seeded by S (model_pkg's xorshift64*, the top bit of each output), for good (from the start in mode codes, which trains not); refused in modes jtol and bathtub (their errors are the checker's, their bits the PRBS's); payload_seed only with random |
| ppm | `+ppm=P` | 0 | the transmitter's frequency offset: its bit period tx_ui = ui / (1 + P 1e-6) against the receive clocks' ui, so a positive P is a transmitter faster and the CDR must move the sampling phase earlier, P 1e-6 UI a bit (16 codes a UI); -1000 .. 1000; refused in mode bathtub. (The logic acquires up to about 8 ppm until its offset fix: ACQ's window asks pii within 4 codes over 1024 words) |
| done_words | `+done_words=N` | 2048 | mode train: words held in DONE after done, measured, so that DONE's assertions run |
| bits | `+bits=N` | 20000 (codes), 1e7 (drift) | bits measured (codes) or run on the ramp (drift) |
| noise | `+noise=0\|1` | 1 | the front end's noise in the decisions (in every mode; jtol's estimate takes it whatever this says) |
| rj_ui | `+rj_ui=X` | 0 | random jitter of each launch instant, UI rms |
| len_cm | `+len_cm=X` | any | the channel length the set must have been taken on (a mismatch stops the run) |
| timeout_us | `+timeout_us=X` | 2000 | the harness's limit on a training, link time |
| codes | `+cs= +alpha= +pii= +pia= +dlev= +dlev_neg=` | | mode codes: the codes held (pia = pii unless given) |
| step_ps, step_bit | `+step_ps= +step_bit=` | 0, 0 | a phase step: the bench clocks (so every sampling instant) step_ps later from bit step_bit on; the CDR answers with a lower pii |
| pdrift_ps_us, pdrift_bit | `+pdrift_ps_us= +pdrift_bit=` | 0, 0 | a slow phase drift of the bench clocks, ps later a us of link time, from bit pdrift_bit (integrated cycle by cycle) |
| reset_bit, reset_words | `+reset_bit= +reset_words=` | none, 16 | mode train: after done, reset at bit reset_bit for reset_words words; then the time to done again |
| sj_uipp, sj_mhz | `+sj_uipp= +sj_mhz=` | 0 | sinusoidal jitter of the transmitter from the start |
| jtol_mhz | `+jtol_mhz=a,b,..` | 1,2,4,10,20,40,100 | the jitter tolerance frequencies, MHz (jtol_uipp is the worst of those from 1 to 40 MHz) |
| jtol_cap, jtol_steps, jtol_ber | `+jtol_cap= +jtol_steps= +jtol_ber=` | 4 UIpp, 5, 1e-6 | the search's top, its halvings, the error rate it holds |
| drift_share | `+drift_share=X` | none | mode codes: every item from block runs held at the drift ramp's share X (0..1; ends needed at the held Cs) |
| drift_dir | `+drift_dir=up\|down` | up | mode drift: train at the ramp's start and ramp to its end (up), or from its end to its start (down) |
| script | `+script=FILE` | | mode script: the command file (below) |
| fe_cs, fe_start_ps, fe_stop_ps | `+fe_cs= +fe_start_ps= +fe_stop_ps=` | required in mode frontend | its Cs code and the first and last instant written (0 <= start < stop) |
| fe_dt_ps, fe_delay_ps | `+fe_dt_ps= +fe_delay_ps=` | pulse_dt, clock_delay | mode frontend: the step between instants; the bench clocks' delay (phase 0's clock starts its rise there) |
| tx_bits | `+tx_bits=FILE` | the PRBS (prbs) | mode frontend: the bits sent, bit n launched at n ui, its last bit held after them (a list of 0 and 1, which run_model writes to model_frontend_bits.txt in the run folder, or a file of 0 and 1 characters; at most 8,192 bits) |

Bits are counted from the release of reset. A lossier channel is another parameter file (block runs at
another length, with len_cm to check it).

### Modes and printed figures

Every run prints `name = value` lines (read by run_model; a line of that form that holds no number, or a figure
that the mode must print and does not, raises) and `note:` lines. Every mode but frontend ends with `ppm`, `payload_random`
(and `payload_seed` where it is 1), `model_slips` (the slips the bit alignment found in the run's last
measurement), `link_us` (link time at the end), `bits_simulated` and `assert_failures`, and the loss of lock
read through the register port at the run's end: `lol` (STATUS.lol, bit 22: a loss of lock since this training's
done), `lol_count` and `lol_causes` (the LOL register: its count, bits 15:0, and its cause bits 19:16 as a number,
1 frequency, 2 votes, 4 dLev, 8 checker errors; Stabaud logic, section Loss of lock) and `lol_first_us` (the link
time at which the harness, reading STATUS every word, first saw STATUS.lol set; -1 when it never did). Each rise
of STATUS.lol is noted when seen, and a run that counted one notes its causes in words. run_model refuses a
missing LOL line, one that is not a whole number in its range (lol 0 or 1, lol_count 0..65535, lol_causes 0..15,
lol_first_us -1 or a time), a count without a cause or a cause without a count, and (outside mode script, whose
commands may clear the flags) STATUS.lol set with no count (model_run check_lol; model_run.lol_text names the
causes). Mode jtol notes the same after each trial (`jtol: after the trial at F MHz A UIpp: ...`), read at the
next trial's start inside its settling, whose length counts from before the read, and after the last trial at
the search's end, so that no trial moves.

- `train`: reset, then the logic trains in mode 0 (train, then background) until done or failed (or the
  harness's limit). Prints `done failed fail_step`, the codes `cs alpha pii piq pia dlev dlev_neg`, and
  `train_us` (link time from the release of reset to done) when done. With reset_bit, also `retrain_done
  retrain_failed retrain_us` and the codes prefixed `retrain_`. After done it holds done_words words in DONE
  with the bits measured (a note gives the model's count), so that DONE's assertions run. It writes the trace
  (below).
- `codes`: the codes written to the override registers and held in frozen mode (mode 2); after 64 words the
  run checks that the logic took them, then measures `bits` decisions: `eye_mv` (the DFE-conditioned inner eye
  at the latches' sampling instants: for each previous bit c, min(x | bit 1, previous c) - max(x | bit 0,
  previous c), the smaller of the two, noise off), `eye_after0_mv eye_after1_mv`, `eye_phase0_mv ..
  eye_phase3_mv` (the same for each phase alone), `margin_mv` (the smallest of the four margins to the
  thresholds: ones after a 1 above +alpha, zeros after a 1 below +alpha, ones after a 0 above -alpha, zeros
  after a 0 below -alpha; each the least margin of the latch that the DFE selected, x - its threshold at its
  input (T(v_ref) - T(0), section Latches, selectors, bus) - its offset, noise off; printed as
  `margin_one_after1_mv` ...), `alpha_mv` (the alpha DAC's output), `alpha_thr_mv` (the threshold at the latch
  input for +alpha, T(alpha_v) - T(0)), `sample_phase_ps` (mean sampling instant against the main cursor of its bit), the eye scan
  `eye_scan_m10_mv .. eye_scan_p10_mv` (the same eye with every instant moved -10 .. +10 ps, 1 ps apart; each
  offset takes every 21st cycle) and `eye_scan_open_ps` (offsets with an open eye), `errors bits` (the model's
  own comparison of d with the bits sent, noise on unless noise=0, section Bit alignment), `ones` (the ones among
  those bits: 64 of every 127 on PRBS7), `map_shift`, `ber_est` (the statistical
  error-rate estimate of section Jitter tolerance over these decisions), `drift_share` (-1 unless
  drift_share is given), and `prbs_bits prbs_errors` (the logic's checker's counters, from its snapshot
  registers).
- `drift`: training at one end of the ramp (drift_dir), then the checker's counters cleared and `bits` bits in
  background mode (0) on the ramp to the other end, held there until the model's own count holds `bits`
  decisions. `drift_errors drift_bits` are the logic's prbs_check counters (snapshot registers);
  `drift_model_errors drift_model_bits` are the model's own comparison of d with the bits sent, as a cross-check;
  `drift_share_end` the ramp's share reached, `drift_done`, the excursions `drift_span_*`, `drift_margin_min_mv`
  and `drift_start_us` (section Drift ramp); the codes at the end prefixed `end_`.
- `jtol`: training (mode 0, background), then at each frequency the largest sinusoidal jitter amplitude whose
  trial passes (section Jitter tolerance), on noisy decisions; it needs the set's `latch_noise` and
  `clock_jitter` (a set without them stops the run naming them). Prints `jtol_<f>mhz_uipp` and
  `jtol_<f>mhz_bits` (the bits of the last passing trial, 0 where none passed) for each frequency (`1p5` for
  1.5), `jtol_uipp` (the worst from 1 to 40 MHz, the specification's range), `jtol_cap_uipp jtol_ber rj_ui
  noise_rms_mv latch_noise_mv clock_jitter_ps_rms`.
- `script`: a command file of lines `<word> <op> [args]` (decimal numbers), word = link time since the
  release of reset in word clocks (4 ck2 cycles, 2 ns at 16 Gb/s; reset periods included), in order:
  `write ADDR DATA`, `read ADDR` (prints `read_a<ADDR>_n<K> = value`, K the reads of the run in order, so an
  address may be read more than once a run),
  `reset WORDS` (rst_n low for WORDS word clocks of link time), `phase_step PS` (adds PS to the bench clocks'
  step, from now), `phase_drift PS_PER_US` (the drift's new rate; the phase reached is kept), `sj UIPP MHZ`,
  `prbs 7|31` (the transmitter's pattern; the checker's is CTRL bit 2), `noise 0|1`, `counters` (writes
  back the CTRL fields that the harness last wrote, with the snapshot bit, so the mode is kept, checked by the
  assertion `a_model_ctrl_kept`; reads the snapshot: prints `counters_at_<word>: bits B errors E`),
  `status` (prints `status_at_<word>: state S done D failed F fail_step P cs .. alpha .. pii .. pia .. dlev ..
  dlev_neg ..`), `end`. The logic starts in its reset mode (0: train, then background). It prints `done failed
  fail_step` and the codes at the end.
- `frontend`: the slicer input as the nine latches see it, for the front-end deck of the block runs
  (python/stabaud/lane_deck.py front_end_deck), to be compared with a transistor transient of that deck: Cs
  fe_cs, the transmitter (tx_m) sending the PRBS (prbs) or the bits of tx_bits, bit n launched at n ui from
  t = 0 (as python/stabaud/sources.py transmitter: bit k's edge begins at k ui; before bit 0 no bit, the source
  at 0 V), its last bit held after the file; the latches on the bench clocks at fe_delay (section Clocks and
  sampling instants); no noise, no jitter, no frequency offset, no drift (run_model refuses other options but
  prbs, len_cm, binary and wall_s). The logic is held in reset and no register is read. It writes x (V, the
  section Front end's x without v_noise) at fe_start + k fe_dt from fe_start to fe_stop into
  `model_frontend.txt` in the run folder: a `# model frontend: t x (s, V): ...` header line, then `t x` lines
  (13 digits each); run_model reads it back (model_run.read_frontend: a missing header, a garbled line, no point
  or instants that do not rise raise) and checks its count. Prints `fe_cs fe_points fe_start_ps fe_stop_ps
  fe_dt_ps fe_delay_ps fe_tx_bits` (the bits from the file, 0 for the PRBS), `fe_prbs` (7 or 31, 0 with a file)
  and `assert_failures`. The bits that reach fe_stop are launched at once, so fe_stop is at most about 500 ns
  (the bit history's 8,192 bits). On the committed tt set made neutral (below), 30,001 points from 0 to 30 ns at
  Cs 4 took 0.11 CPU s.

### Bit alignment

The model's own count (modes codes and drift, jtol's notes, train's hold in DONE) takes the decisions as the
logic's checker does: a stream, one decision a bit, in order (the eight of a ck2 cycle, then the next cycle's).
At a measurement's start the first decision is matched to the bit launched nearest its instant less the main
cursor's delay (map_phase, the sampling phase then), and the match is shifted by the one of -2..+2 bits that
agrees best with the bits sent over the first 512 decisions (not counted: `map_shift`). From then on decision
j of the stream is bit j + that shift, whatever the instants do, so the match follows the CDR through a
frequency offset, jitter or a drift, and moves only at a slip. A slip is found as prbs_check finds one: 4
blocks of 32 decisions in a row with at least 8 errors each; those errors stay counted, and the shift is found
again within +-4 bits of the last over the next 512 decisions (not counted; a note says when). So a slip is
counted once, about as the checker counts it (a bench clock step of one UI with frozen codes on the synthetic
set: 68 errors counted by the model, 60 by the checker, `map_shift` 1, none after it), never for ever. Before,
each decision was matched to the bit nearest a fixed offset from its instant, so untracked jitter near 0.5 UIpp
put decisions onto the neighbouring bit and the model counted errors that the checker did not. Mode bathtub,
with frozen codes and no offset, keeps the time-based match, which is the same there.

### Trace

Modes train, drift, jtol and script write `model_<mode>_trace.txt` in the run folder: a `#` header, then a line
at every change of a code or of the training state, and every 256 words: link time in us, cs, alpha, pii, piq,
pia, dlev, dlev_neg, the training state (0 idle, 1 acquisition, 2 adaptation, 3 settle, 4 verify, 5 done,
6 failed, 7 frozen), done, failed, fail_step. `scripts/plot_train_trace.py` draws `plots/train_trace.png` from
a training run at tt.

### Jitter tolerance

A trial runs the sinusoidal jitter for 2 periods (at least 16,384 bits), clears the logic's PRBS checker, then
measures a window of 4 periods (at least 262,144 bits, 8,192 words), and reads the checker's counters through
the snapshot registers (as mode drift reads them). It passes when

- the checker counted no error over the window and counted all its bits (it held lock), and
- the statistical estimate with the whole sigma is at or under jtol_ber (1e-6): the mean over the window's
  decisions of Q(s / sigma), s the noise-free slicer input's margin to the threshold of the latch that a right
  previous decision selects (+alpha after a 1, -alpha after a 0: the threshold at the latch input for its DAC
  output, T(v_ref) - T(0), with the latch's offset), s > 0 right, and

      sigma^2 = noise_rms_cs^2 + latch_noise^2 + clock_jitter^2 (dx/dt)^2

  dx/dt = (1 + sum_l mu) dV/dt the slope of the noise-free input at the instant (section Front end: the pulses'
  slopes and the window products' slope in u, times the clock load's factor).

The decisions are noisy, so that the phase detector, the DFE's selection and the checker see what a lane
would: the front end's noise (noise_rms_cs at the trained Cs, one draw an instant, shared by the h and l
latches, which sample the same node), each latch's own input-referred noise (latch_noise, its own draw for each
of the nine latches and each decision) and the receive clocks' jitter (clock_jitter, one draw an instant, the
instant moved before the slicer input is taken there; the h and l latches of a phase share it as they share the
clock). The random jitter of each launch (rj_ui, 0.01 UI rms from the bench) is drawn at the transmitter, so it
is in the decisions and in the noise-free margins, and not in sigma. latch_noise and clock_jitter are two items
of the parameter file from block runs (V rms at the latch's input, s rms at the latch's clock); they come both
or neither, and mode jtol refuses a set without them. The noise is on in the training too.

At each frequency (1, 2, 4, 10, 20, 40 and 100 MHz in the bench) the amplitude doubles from 0.125 UIpp until a
trial fails (at most the cap, jtol_cap), then jtol_steps halvings of the last interval. A failed trial is
followed by one without jitter; when that fails too, CTRL.restart starts the training again (the logic's
restart clears the CDR's integral, which a lost lock may have wound up) and the run waits for done.
`jtol_<f>mhz_bits` gives the bits of the passing trial: a count of 0 errors in 262,144 bits says little below
about 1e-5 on its own, and the estimate says the rest. jtol_uipp, the worst from 1 to 40 MHz, is the figure of
the specification's row; 100 MHz is printed beside it.

The clean-clone CI run of a8e04ab (2026-12-20; the model bench at each corner, its parameter set from block runs
at that corner, seed 1, PRBS7, rj_ui 0.01; model, not transistors), in UIpp at 1, 2, 4, 10, 20, 40 and 100 MHz:

| corner | 1 | 2 | 4 | 10 | 20 | 40 | 100 | jtol_uipp | front end / latch noise, mV rms | clock jitter, ps rms |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.72 | 0.91 | 0.64 | 0.63 | 0.55 | 0.67 | 0.63 | 0.547 | 0.950 (Cs 4) / 0.134 | 0.268 |
| ss | 1.69 | 0.92 | 0.67 | 0.69 | 0.63 | 0.69 | 0.67 | 0.625 | 0.939 (Cs 3) / 0.183 | 0.474 |
| ff | 1.72 | 0.92 | 0.66 | 0.58 | 0.56 | 0.58 | 0.61 | 0.563 | 0.999 (Cs 6) / 0.114 | 0.163 |

Each passing trial counted 262,752 bits with no checker error. The latch noise and the clock jitter add little
to the front end's noise here (at tt 0.134 mV against its 0.950 mV, and 0.268 ps times the input's slope): the estimate's sigma is
still mostly the front end's. An earlier run outside sign-off on the committed tt set with the two items set by
hand at 0.6 mV and 0.25 ps gave 0.5625 UIpp (at 20 MHz); the block runs' figures replace those values. A model
estimate with the noise and jitter above, not a measured rate.

What it assumes and leaves out: Gaussian noise and jitter, each draw on its own (no correlation between
instants, no supply noise, no duty-cycle error beyond the interpolator tables); the clock jitter taken to first
order in the estimate (0.25 ps rms against 62.5 ps UIs); the decisions' regeneration as the model takes it
(no metastability); the latch noise and clock jitter as the block runs give them at one corner. The estimate
takes the threshold of the right previous bit, so a wrong decision's effect on the next (error propagation in
the loop-unrolled DFE) is only in the count. The search takes the pass to hold below the amplitude found.

What it shows: the CDR's proportional path slews at most 0.125 code a word (0.49 ps in 2 ns: 3.9e6 UI/s, or
244 ppm), so it follows sinusoidal jitter of amplitude A UIpp in full only while pi f A <= 3.9e6 UI/s (0.3 UIpp
up to about 4 MHz). Above about 3 to 5 MHz the plateau of the curve is the eye's horizontal margin, which the
untracked jitter eats, not the loop's tracking. The figure is a model result with the noise and jitter it
states, not a measured rate.

### Latch noise and clock jitter (block runs)

The block runs (python/stabaud/sigma_runs.py, called by blockruns.write_params at the corner) give the two items
of the decision noise that the jitter tolerance above draws into the decisions and adds to sigma, both or
neither: `latch_noise` (V rms at the data latch's input) and `clock_jitter` (s rms at a latch clock). model_pkg
reads them (`has_decision_noise`); mode jtol needs them.

Both come from one transient of the interpolator linearity bench's check deck at code 0 (pi_slice, a clkbuf on
each output, five real dt_latch on the buffers as in the slice), the latches on ck0 at inputs of +2 mV and -2 mV:

- latch_noise = sqrt(kT/C_xa + kT/C_xb) / A: the kT/C of the first stage's two nodes xa and xb over that stage's
  differential gain A, (xa - xb) per volt of inp - inn, read between the two latches at the instant the second
  stage fires (where its differential output, outp - outn between the two latches, has grown to its input
  xa - xb). C_xa and C_xb come from an AC run of one dt_latch with every node held by a source at its transient
  voltage at that instant: an AC volt on the source of xa (of xb) gives that node's capacitance to everything
  else (the three readings from 1 to 10 GHz agree within 5 %, or the run fails). T is the corner's temperature.
  What it leaves out: the input and reference pairs' drain-current noise integrated over the first stage's
  integration time, which a textbook integrating stage of gain A puts at about sqrt(2 gamma A) times the kT/C
  term (gamma the devices' noise factor; an estimate, not run here): this figure is a lower bound of the
  latch's own noise.
- clock_jitter: the root sum of squares, along the path of ck0's rising edge (the interpolation node xa, its
  inverter ka, the pulse gate pla, the output latch's out_p, the clock buffer's two inverters), of each node's
  noise at its own mid-supply crossing over its slope there. For each node the circuit is held at the instant
  of its crossing (every node that no source sets tied through a 1e6 H inductor to a source at its transient
  voltage: a DC short that makes the operating point the transient's, open over the band; the bench clocks and
  supplies at their values then; the bench's own resistors noise-free), and `.noise` at the node (Sparse solver)
  is integrated from f_lo = 1 / (2 pi^2 tau), tau = vdd / slope, to 3 x the baud rate (48 GHz). Current noise on
  a node's capacitance integrated from f_lo up gives S tau / (2 C^2), the variance it gathers while its edge
  lasts; from 1 MHz the held point's trip-point gain would gather noise for longer than the edge does (the
  details give both). The stages are taken as independent. Taken at ck0's crossing alone, as one crossing, the
  earlier stages have settled and are not seen: 0.78 mV rms from 1 MHz over 44.0 mV/ps, 17.7 fs at tt.

Runs of 2026-12-20: run_sigma at tt, ss and ff from a script in the untracked build/ folder, on the schematic
netlists of the circuits of commit 041b472 (build/netlist/) with the header that scripts/make_model_params.py
writes; transistor figures, one ngspice thread, the ngspice CPU time of the eight runs of a corner:

| corner | A | C_xa, C_xb fF | latch_noise uV | path jitter fs (xa, ka, pla, out_p, mid, ck0) | clock_jitter fs | CPU s |
|---|---|---|---|---|---|---|
| tt (0.7 V, 25 C) | 3.49 (16.6 ps after ck0) | 37.33, 37.39 | 134.4 | 92.5, 214.7, 94.5, 87.2, 25.8, 14.6 | 268.4 | 13.3 |
| ss (0.665 V, 100 C) | 2.92 (23.8 ps) | 36.19, 36.19 | 182.5 | 132.6, 394.4, 166.9, 144.1, 44.2, 23.5 | 473.6 | 13.7 |
| ff (0.735 V, 0 C) | 3.86 (13.6 ps) | 38.92, 39.01 | 113.9 | 53.6, 125.9, 61.9, 59.2, 17.0, 10.2 | 162.6 | 14.5 |

At tt the parts are: ka 6.06 mV rms from 2.04 GHz over 28.2 mV/ps; xa 0.545 mV from 0.43 GHz over 5.89 mV/ps;
ck0 0.643 mV from 3.18 GHz over 44.0 mV/ps (blockruns_details.txt of a block run gives every part). Against
noise_rms_cs (1.22 mV at Cs 8 at tt) the latch's kT/C figure adds 0.6 % in quadrature; 268 fs is 0.0043 UI.
The model benches of the clean-clone CI run of a8e04ab (2026-12-20), whose block runs ran run_sigma at each
corner in sign-off, printed the same figures (latch_noise_mv 0.1344, 0.1825, 0.1139 and clock_jitter_ps_rms
0.2684, 0.4736, 0.1626 at tt, ss, ff).

### Bathtub

Mode `bathtub` (`run_model(..., "bathtub", codes=...)`) holds the codes as mode codes does (written to the
override registers, frozen mode, checked after 64 words) and reckons the error rate against the sampling phase
and against the latches' thresholds statistically, so that it reads far below 1e-12; no error is counted. Its
options: `codes` (as mode codes), `bits` (the decisions at each phase offset, default 1016: each of PRBS7's 127
ck2-cycle positions once, eight decisions each), `rj_ui` (the random jitter it reckons, default 0.01 UI rms, the
jitter tolerance estimate's; none is drawn at the transmitter in this mode) and `noise` (0: the input noise
left out).

For each data decision (bit b after bit c, both known from the bits sent) the model takes the noise-free slicer
input x at the instant and the margin s to the threshold of the latch that a right previous decision selects
(+alpha after a 1, -alpha after a 0: the threshold at the latch input for its DAC output, T(v_ref) - T(0), with
the latch's own offset), s > 0 for a right decision, and adds

    Q(s / sigma),     sigma^2 = noise_rms_cs^2 + rj^2 F^2 sum_n p'(t - t_n)^2

to its sum: noise_rms_cs at the held Cs is the front end's input noise (Gaussian); rj = rj_ui ui is the random
jitter of each launch instant (Gaussian, each bit on its own, as tx_m draws it in the other modes), taken to
first order through the slope p' of each bit's pulse at the instant (the segment of the pulse between its 1 ps
samples) times F, the clock load's factor at the instant, so that the launch jitter moves x by a Gaussian of that
variance (the window products' own change with the launch instants is left out). x at an instant moved by the
phase scan takes the factor of the unmoved instant (the scan moves the clocks, and their load with them). The BER at an offset is the mean of
Q over the decisions. What it assumes: Gaussian tails of both, no other jitter (the decisions hold the pulse
responses' ISI and the interpolators' and latches' timing from the block runs, and nothing else: no sinusoidal
jitter, no supply noise, no duty-cycle error beyond the tables), the jitter's effect linear over its spread
(0.01 UI rms at 16 Gb/s is 0.625 ps, 4.4 ps at 7 sigma), and the threshold chosen by the right previous bit: a
wrong decision's effect on the next one (error propagation in the loop-unrolled DFE) is left out, which is
second order where the rate is low and not where it is high.

- Phase: every data instant moved by -64 .. +64 ps, 1 ps apart (more than a UI each side, so that both
  crossings lie in the scan wherever the trained instant sits in the eye; 129 offsets, prime to PRBS7's 127,
  taken in turn one a ck2 cycle, so that each offset meets every bit of the pattern), the thresholds at the held
  codes. Printed: `bt_ph_m64 .. bt_ph_p64` (every decision) and `bt_ph1_m64 .. bt_ph1_p64` (the decisions after
  a 1, against the +alpha latches: what the adaptive sampler at +alpha measures, below).
- Threshold: at the trained instant, in the cycles of offset 0, the decisions after a 1 against the +alpha
  latch's threshold moved by v and those after a 0 against the -alpha latch's moved by v, v = -400 .. +400 mV,
  2 mV apart (each latch's threshold moved on its own, as its own offset would move it). Printed:
  `bt_th1_m400 .. bt_th1_p400` and `bt_th0_m400 .. bt_th0_p400`.
- Also `bt_noise_mv bt_rj_ui bt_decisions_phase bt_decisions_thr_after0 bt_decisions_thr_after1`, `alpha_mv`,
  `map_shift`, `errors bits` (the held decisions against the bits sent, noise-free) and the codes. The run stops
  with $fatal when its own sum of the pulses at the trained instant differs from ctle_m's by more than 1 nV, or
  an offset saw decisions after one bit value only.

`model_run.bathtub_openings(figures, ui_s)` gives the openings: the widest contiguous range of the grid with
BER <= 1e-6 and <= 1e-12, each edge where log10(BER) crosses the level between the last point inside and the
first outside (linear in log10). `hopen_1e6_ps`, `hopen_1e12_ps` (and `_ui`) from every decision's phase curve;
`vopen_1e6_mv`, `vopen_1e12_mv` the smaller of the two threshold ranges (after a 1, after a 0), as the
DFE-conditioned eye is the smaller of its two halves, each half under `vopen_<t>_after1_mv`, `_after0_mv`. A
range that reaches the end of its scan is refused (the scan would not hold the opening).
`write_bathtub_csv` and `read_bathtub_csv` keep the curves in a file (`#` title and items, then rows `kind,
offset, ber, ber_after1, ber_after0`).

The lane bench runs it after the training at the trained codes, prints `hopen_1e6_ps hopen_1e12_ps vopen_1e6_mv
vopen_1e12_mv` (diagnostics: no row names them) and writes `bathtub.csv` and `bathtub_openings.txt` in its
folder. `scripts/plot_bathtub.py` draws a bathtub file (`plots/bathtub_ss.png`).

#### Runs (2026-12-19)

The runs below were made on the first-cut data latch (zero offsets) and the earlier CTLE; the lane bench's
openings on the current circuits, from the clean-clone CI run of 8bf4797, are in the README's section Margins.
Mode bathtub, run outside sign-off, at the codes of a fresh training, seed 1, PRBS7, 1016 decisions at each phase offset,
rj_ui 0.01, the set's input noise; the openings by bathtub_openings (model figures, not transistors):

| set | codes (Cs, alpha, pii, pia, dLev) | noise, mV rms | hopen 1e-6, ps (UI) | hopen 1e-12, ps (UI) | vopen 1e-6, mV | vopen 1e-12, mV |
|---|---|---|---|---|---|---|
| tt: `tests/cases/model_params_tt.txt` | 7, 48, 5, 8, 81 | 1.963 | 54.3 (0.869) | 51.4 (0.823) | 222.1 | 203.1 |
| ss: block runs at ss (lane bench settings, one ngspice at a time, the committed schematic netlists) | 9, 62, 55, 60, 78 | 1.972 | 45.1 (0.722) | 30.1 (0.482) | 197.1 | 176.9 |

The phase ranges, from the trained instant: tt -19.5 to +34.8 ps at 1e-6 and -18.1 to +33.3 ps at 1e-12; ss
-18.5 to +26.6 ps and -5.6 to +24.6 ps. The trained instant sits 18 ps before the main cursor (the baud-rate
detector's lock point), so the eye lies mostly after it. At ss the 1e-12 range's left edge is set by a shoulder
near 1e-10 from -17 to -5 ps, from the decisions after a 0: their zeros lie 31.9 mV below -alpha at the trained
instant (mode codes, noise-free), and the launch jitter, taken through the pulses' slopes on the main cursor's
rising edge, widens sigma there to about 3.7 mV. Without the random jitter (rj_ui 0) the ss set gives 44.4 ps
and 203.3 mV at 1e-12; the same run's rate at the trained instant, 1.309e-61, is mode codes' ber_est on
noise-free decisions (1.309e-61). ff was not run.

#### The eye monitor on transistors

(The measured points of this section come from a run of scripts/eye_monitor_scan.py outside sign-off on the first-cut latch and the earlier CTLE; the
README's section Margins gives the points of a scan on the current circuits at the codes of the CI run of
8bf4797, where the scan's own check of the monitor found 3 and 1 disagreements at two steps on the eye's edge.)

The adaptive sampler is the eye monitor: `scripts/eye_monitor_scan.py` (`make eye-scan CORNER=ss`, not a gate)
runs the lane deck on transistors at the trained codes with the adaptive interpolator's six code pins driven by
PWL levels that step pia through pii + a few codes during one run (the logic would step it through the same
pins), and the adaptive threshold at +alpha in volts (dlev = alpha dac_step / dlev_step, rounded; the DAC's
10 pF outputs settle far too slowly to step the threshold in one run). Each adaptive decision (a0 with d0, a1 with
d4) is paired with the data decision of the same bit; the point of a step is the share of the bits after a 1
(where +alpha is the DFE's threshold) that the adaptive sampler decides apart from the data, at the step's
measured offset cka - ck0. The transient has no noise: the points are shares of wrong noise-free decisions, and
the model's like-for-like curve is mode bathtub with noise=0 and rj_ui=0 at the same codes (bt_ph1_*), which the
script runs too.

One run at ss (2026-12-19, 49.5 ns, 1,296 s of wall time with KLU at a 2 ps largest step; the committed schematic
netlists, the ss codes above, adaptive threshold dlev 62 = +alpha; pia 48, 49, 50, 55, 62, 63, 1 for 6.5 ns each
after the first 4 ns, each step's first 1 ns left out). The data bus had no error in 697 bits and the monitor's
own check no mismatch. Measured points, transistors (offset cka - ck0, the share of the bits after a 1 that
the adaptive sampler decided apart from the data), with the model's noise-free share after a 1 at the
nearest whole ps:

| pia | offset, ps | after a 1, apart | model, noise-free |
|---|---|---|---|
| 48 | -36.2 | 4 of 10 | 0.50 |
| 49 | -32.3 | 6 of 14 | 0.47 |
| 50 | -28.3 | 6 of 12 | 0.38 |
| 55 | -7.9 | 0 of 7 | 0 |
| 62 | +20.6 | 0 of 12 | 0 |
| 63 | +24.7 | 0 of 11 | 0 |
| 1 | +30.0 | 1 of 12 | 0.02 |

At the same code the adaptive clock crosses 7.9 ps before ck0 on transistors (pia 55 = pii), while the model
takes the adaptive interpolator at the data I interpolator's delay table (offset 0); every step's offset sat
7.9 to 8.0 ps below the table's. So the three left-hand points fell in the closed part, past the model's edge
at -21 ps, and none lies on the edge itself; the right-hand edge shows in the last point only. The code took
effect within two clock cycles (0.45 ns) of each change: from the second cka edge on, each offset stayed
within 0.25 ps of its step's mean. `plots/bathtub_ss.png` (scripts/plot_bathtub.py) draws these points over
the model's curves. The scan's default steps are now -5, -4, -3, 0, 9, 10, 11: by the table less 7.9 ps,
-28, -24, -20, -8, +26, +30 and +34 ps at ss, across both of the model's edges; they have not been run.

### Assertions

model_top checks the logic's outputs every word (from the release of reset plus 64 bits): `a_model_piq` (piq =
pii + 16), `a_model_pii_step` (pii moves at most one code a word,
except in frozen mode, after a reset and in the two words after a change of the training state); dLev inside
the DAC's range is the logic's `a_top_dlev_range` (its loop's code within +-127: the 7-bit port can't leave
0..127), and the model counts the words with dlev at full scale (127) in a note; `a_model_seq_state` (the training state one
of the sequencer's eight), `a_model_seq_timeout` (no training step longer than its time-out, read from the
time-out registers at the start), `a_model_done_failed`, `a_model_ctrl_kept` (the counters' snapshot keeps
CTRL's lasting fields).

Loop states in DONE, in modes train (its hold of done_words) and drift, from 8 words after DONE's start:

- `a_model_done_locked`: on PRBS traffic the checker stays locked (STATUS.prbs_locked); a loss is a slip of the
  CDR or a burst of errors. Not on the random payload, which the checker can't follow.
- `a_model_done_cs_held`: in background mode (0) Cs stays at its value at DONE's start (the logic holds Cs
  after training).
- `a_model_done_no_lol`: no loss of lock flagged (STATUS.lol, read with the status every word), once a DONE: these
  modes keep the lane in lock, so a flag is a false loss of lock.
- `a_model_done_phase`: the mean sampling phase against the main cursor of the bit decided, over each 256
  words, stays within UI/4 (15.6 ps) of its first such mean in DONE: the CDR holds its lock point against the
  bits sent, which only the model knows. Not where the run moves the phase on purpose (sinusoidal jitter, a
  phase step or drift of the bench clocks).

No check of unknown codes: Verilator simulates two states, so no code is ever unknown in the model and such a
check could never fire (the model had one, `a_model_codes_known`, taken out for that); the logic's
`a_top_codes_known` and the reset test check unknown outputs in Icarus.

Negative tests (tests/python/test_model_assertions.py, part of `make pytest`): the model built once from a copy
with tests/model/neg_assertions.patch applied (its first lines say it is a deliberate test bug), mode train on the
synthetic set with `+neg`: in ACQ the model's record of the ACQ time-out is lowered below the step's age
(`a_model_seq_timeout`); in DONE, one case after another, STATUS read as not locked (`a_model_done_locked`), as
STATUS.lol (`a_model_done_no_lol`) and as state 15 (`a_model_seq_state`), Cs moved by one code
(`a_model_done_cs_held`), failed with done (`a_model_done_failed`), the harness's record of CTRL.lol_retrain
wrong at a counters op (`a_model_ctrl_kept`), piq forced to pii (`a_model_piq`), pii moved 5 codes for a word
(`a_model_pii_step`), the model's record of the sampling phase against the main cursors half a UI late for 1200
words (`a_model_done_phase`). Every failure is printed there (the model prints the first 20 alone). Each must fire between its case's
begin and end lines, and nothing (the logic's assertions included) outside them; the names come from
model_top.sv, so an assertion without a case fails.
Run here (2026-12-21, the synthetic set, seed 1): the 10 assertions fired in their cases and nothing outside
them; about 115 s of CPU (the copy's build, about 90, and the run) beside one other job.

The logic's own DONE assertions (its integral off its rail, dLev in its window, codes off their ends, the net
votes, alpha tracking Vamp / 2, no reload of the CDR) are in rtl/ (Stabaud logic, section Assertions). A failure prints `ASSERTION <name> failed at <us>: ...` and counts in `assert_failures`; the logic's own
assertions (`a_top_*`, `a_seq_*`, `a_pii_step`, ...) print Verilator `%Error` lines, which run_model counts in
`assert_failures` too. The benches take any assertion failure as a failure.

## Parameter file

Interface C of the model's contract (items, counts and units as blockruns.py writes them). model_pkg reads it
with $fscanf at time 0: `#` lines at the top only, then one item a line; a missing item, an item given twice, a
count that differs from the expected one, a value that can't be read or is not finite, an item before the item
that gives its count (pulse_n, fe_win, vt_masks, vt_nu, ui and pulse_dt, latch_thr_ref: the message names the one
it needs, which may be missing), or a comment after the first item stops the run with $fatal naming the item. An
item that the model does not know is skipped with a note.

The corner's items, in order: `ui vdd len_cm pulse_dt pulse_n` (one value each), `pulse_cs0 .. pulse_cs15`
(pulse_n samples each), `xdc_cs noise_rms_cs` (16 each), `latch_noise clock_jitter` (1 each: the decision noise, V rms at the latch's input and s rms at the latch clock; both or neither, one alone stops the run naming the other; mode jtol needs them, the other modes run without them), `clock_delay cki_cross` (1), `pi_delay_p pi_delay_n` (64),
`latch_tsample latch_aperture` (1), `latch_offset` (9), `dac_step dlev_step` (1), and the front end's and the
latch threshold's items (section Front end; section Latches, selectors, bus), every one required:

| item | count | meaning, and what the model refuses |
|---|---|---|
| `fe_win` | 1 | W, the window's half width in bits: a whole number 1..3 |
| `vt_masks` | K, 1..57 | the products' bitmasks over the window's 2W + 1 bits (bit i the bit n* + i - W): each a whole number with an odd count of at least 3 set bits, none beyond bit 2W, none given twice; the block runs write all 57 of W = 3, the 3-subsets, then 5, then 7, each in itertools.combinations order of the offsets -W..W |
| `vt_nu` | 1 | N_U, the samples of each g over u: floor(ui / pulse_dt) + 1 (63 at 16 Gb/s and 1 ps; either whole number where ui / pulse_dt is one within 1e-6), at most 128 |
| `vt_t0_cs` | 16 | s, each code's window centre after a bit's launch, on the pulse's span (0 .. (pulse_n - 1) pulse_dt) |
| `vt_cs0 .. vt_cs15` | K N_U | V, g_k,j(u_i), term-major (the N_U samples of term 0, then of term 1, ...) |
| `clk_mod` | round(4 ui / pulse_dt) (250 at 1 ps; either neighbour where the quotient is a half, 62.5 at 4 ps) | mu(k pulse_dt), one latch's share of the load modulation after its clock's rising mid-supply crossing: each within +-0.1 |
| `latch_thr_ref` | N_T, 2..64 | V, the DAC's output difference at the threshold table's points (the codes 0, 16, .., 112, 127): the first 0, then strictly rising |
| `latch_thr` | N_T | V, the plain dt_latch's input flip point (inp - inn) at those points |

A set without ramp ends (the corner's set: blockruns.write_params with drift_ends=False, whose first comment line
says so) ends there; the model's train, codes, jtol, script, bathtub and frontend modes take it, and mode drift and
`+drift_share` refuse it.

A set with ramp ends (write_drift_params, or write_params with drift_ends, which makes the corner's set and then
calls it for every code) goes on with `drift_cs` (K values: the Cs codes whose front end was run at the ends,
rising, each once, 0..15), `drift_vdd drift_temp` (2 each: V and C of the start and the end), then for the start
and then for the end (suffix `_start`, `_end`): `pulse_cs<c>_<end>` for each c of drift_cs (pulse_n samples),
`xdc_cs_<end> noise_rms_cs_<end>` (K values, in drift_cs's order), `pi_delay_p_<end> pi_delay_n_<end>` (64),
`latch_tsample_<end> latch_aperture_<end>` (1), `latch_offset_<end>` (9), `dac_step_<end> dlev_step_<end>` (1),
`vt_cs<c>_<end>` for each c of drift_cs (K N_U), `vt_t0_cs_<end>` (K values, in drift_cs's order),
`latch_thr_ref_<end> latch_thr_<end>` (N_T each, the ends' points checked as the corner's); `clk_mod`, `fe_win`,
`vt_masks` and `vt_nu` have no ends. An end item before drift_cs or without it, a pulse or window products end
item for a code that drift_cs does not list, or any end item missing for a listed code stops the run naming it
(blockruns.read_params refuses the same files; until its item list holds the front end's items it refuses a set
that has them, as holding an unknown item);
blockruns.drift_codes gives a set's codes with ends. The latch's instant at an end is searched at +-alpha
code 40 times that end's own alpha DAC step.

The committed sets: `tests/cases/model_params_tt.txt` (tt, 20 cm, ramp ends at every Cs code:
`make model-params`), `model_params_tt_lossy.txt` (80 cm, the corner's set alone: the lossy channel's set
trains only). The model's own tests take a synthetic set (not from any simulation; its ends unequal in every item,
at every code) that `model/synth_params.py` writes when a test session starts, into a folder of the session's
own that goes with it (tests/python/model_helpers.py, synth_set): 3.2 MB of text that its generator makes in
under a second is not committed. Its front end's items are made up (model/synth_params.py gives each): window
products of 4.2 mV (Cs 0) to 8.4 mV (Cs 15) at most summed at a window's sign pattern, a clock load of one latch's
-0.6 % 20 ps after its clock's rise and +0.3 % 35 ps after its fall, and a threshold table compressed by 5 % at
full scale with T(0) = 0.3 mV; each end unequal (products 0.8 and 1.3 times, the tables at the ends' DAC steps,
compressed by 4 and 6 %).

The committed sets were made before the front end's items existed and do not hold them: until they are made
again from the block runs, every run on them stops (`item fe_win is missing` or, where an item that needs it comes
first, its name), and so do the tests and targets that run the model on them: the logic bench (benches/logic.py,
on both sets), `make train` and `make drift` on the committed sets (scripts/train_length.py and
tests/python/test_train_length.py), `make model-speed` on its default set, and tests/python/test_sigma_runs.py's
model runs on the tt set. The model bench and the lane bench make their sets by block runs, which must write the
items (python/stabaud/blockruns.py, its writer and its reader: tests/python/test_model_params.py reads two cut
synthetic sets through it). A copy of the committed tt set with neutral
items added (no window products, no clock load, a threshold table equal to its points), made by a script outside
the repository, gave every printed line and the trace of the model before these items, seed 1 (2026-12-22, model
figures): train (done at 58.04 us; Cs 4, alpha 47, pii 53, pia 60, dLev 83), codes at those codes (100,000 bits;
and 20,000 noise-free at drift_share 0.37), bathtub, drift up (400,000 bits) and a jtol at 4 to 100 MHz with a
cap of 0.25 UIpp and one halving, compared line by line with the runs of the model of 2ac02a0 on the committed
set; modes codes and bathtub print alpha_thr_mv beside them (equal to alpha_mv there).

## Build and speed

`make model-build` verilates `model/*.sv` and `rtl/*.sv` into `build/model/build/Vmodel_top` (`--binary
--timing --assert`, -O3, C++ at -O2, `-j 2`), about 45 s of wall here. Every build starts from nothing, and
no run takes another's build: each bench (model, lane, logic), script and make target that runs the model
builds it into its own run folder (`model_build` there), and a test session builds it once into its own
temporary folder. `make model-speed` runs a training at tt and prints `model_mbps`, the bits
simulated a CPU second in millions (a training: 0.97 on the tt set, 1.4 to 2.0 on the synthetic set, one core
here). It takes tests/cases/model_params_tt.txt (`MODEL_SPEED_PARAMS=FILE` another set).

The front end's window products, the clock load and the latch threshold table (2026-12-22, model runs on this
machine beside other work, seed 1): a training on the committed tt set made neutral (section Parameter file) took
5,124 million instructions (callgrind) against 4,198 million for the model before them on the committed set, the
same figures: the initial block (the set's reading and the run's control) 648 million against 354 (the set's
172,368 values more, 16 codes and two ends of 57 x 63, and the tables' sums: about 0.1 s a run), the rest 4,501
instructions a simulated bit against 3,866 (+16 %), of which the clock load's factor (five lookups an instant) is
about 270 instructions an instant and the window products (one search for n* and one table lookup an instant)
most of the rest. `make model-speed` with `MODEL_SPEED_PARAMS` on the neutral copy: 994,432 bits in 0.622 CPU s
(model_mbps 1.598), against 0.670 s (1.485) before on the committed set at the start of the work; three trainings
of each in turn: 0.517, 0.584 and 0.496 s before, 0.733, 0.747 and 0.600 s after. On the synthetic set (3.2 MB) a
training of 993,296 bits took 0.62 to 1.07 s and reading the set 0.15 s of CPU (0.06 s for its 1.1 MB before). What
was tried and not kept: the threshold in dt_latch_m as combinational logic (Verilator merged it with the
interpolators' and evaluated it at each of their changes, and its nonblocking form at ck2's falling edge
re-evaluated the latches' margins a second time a cycle), a wait on the bench clock cki in mode frontend (the main
process's wait on cki made Verilator re-evaluate the slice's combinational logic at each cki edge: about 790
million instructions more a training), the window products' sums summed term by term at the set's reading
(640 million; a Walsh-Hadamard transform now), and the sums as package functions called inside expressions with
the ten instants' loop unrolled (their locals became members of the model's class: about 390 million more):
ctle_m calls each sum as its own statement and its loop bound is a variable.

`make train CORNER=tt LENGTH_CM=N PPM=P` (scripts/train_length.py; N a number of cm from 5 to 80, P the
transmitter's offset in ppm from -1000 to 1000, positive faster, default 0, anything else an error) trains on the committed parameter file of that corner taken at N (`tests/cases/model_params_<corner>.txt`
at 20 cm, `model_params_<corner>_lossy.txt` at its own length), else on a set made first by the block runs at that
length and corner (scripts/make_model_params.py --no-drift-ends --no-linearity into `build/model_params/`, made
again at every call; `PARAMS=FILE` trains on a set already made). It prints `ppm = P`, and its last line is `done:
train_us T, cs .., alpha .., ...` (exit 0) or `failed: step K (NAME) timed out at T us of link time` (exit 1).
`make drift CORNER=tt DATA=random SEED=S` (the same script, `--drift`; DATA prbs or random, SEED a whole
number 0 .. 2^63 - 1, given only with random; PPM as for train) runs mode drift, 1e7 bits, on the committed
set of the corner at 20 cm, else on one made first by block runs with the ramp's ends, and prints
`payload_seed`, `drift_errors drift_bits` (on the random payload the model's count, as the checker can't check
it; on the PRBS the checker's; the next line says which), `drift_share_end` and the codes' excursions over the
ramp from its trace, `span_cs span_alpha span_dlev span_pii span_pia` (pii and pia unwrapped), then the done
line. Runs of 2026-12-20 on the committed tt set (model figures, the model of commit 6124e1f): `make train
PPM=200` and `PPM=-200` both failed ACQ at 200.0 us of link time, as the logic acquires up to about 8 ppm until
its offset fix; `make drift DATA=random SEED=5` trained in 456.0 us (Cs 4, alpha 46, pii 3, pia 8, dLev 61) and
counted 0 errors in 9,999,488 bits of the payload on the ramp (the model's count; the checker counted 160 bits
before it lost lock on the payload), excursions Cs 0, alpha 0, dLev 35, pii 3, pia 4 codes. Alpha did not move
on the payload: the background alpha step waits for the checker's lock with no error (CTRL.bg_gate), which a
random payload never gives. `make train CORNER=tt
LENGTH_CM=30` on 2026-12-19 (schematic netlists of 84aaf20 with the dt_latch of 25b06e4; model figures): the
block runs took 20 minutes of wall time with two ngspice processes beside other runs (2,118 s of ngspice CPU),
and the model trained to done in 143.8 us of link time at Cs 15, alpha 29, pii 0, pia 2, dLev 41. Above 20 cm the block runs write every second sample of the 1 ps pulses (pulse_dt 2 ps), and above 60 cm every fourth (4 ps), so a long set stays under 1 MB: the committed lossy set, `model_params_tt_lossy.txt`, is taken at 80 cm (`make model-params-lossy`, LOSSY_CM 80: on the resized CTLE the one-tap DFE eye at 60 cm opens at Cs 10 to 15) and holds 545 kB at 4 ps, its eye closed at every Cs code (-59.3 mV at best).

### The cost of a run (2026-12-21)

In the clean-clone CI run of 0c18ca1 the model bench's details gave the jtol run 502, 543 and 462 CPU s at tt,
ss and ff (about 15 us a simulated bit). The same runs' own closing lines (Verilator's) give 72.7, 80.6 and
71.4 s for 33.9, 35.1 and 32.5 million bits: 2.1 to 2.3 us a bit, against 1.3 to 1.5 us for the trainings (10.6 s
for 7.2 million bits at tt) and 1.3 to 2.0 us for the drift runs. The bench's figure was the difference of
RUSAGE_CHILDREN around the run, and that holds every child of the bench reaped meanwhile: the bench runs its
model runs and the drift set's block runs side by side from threads, so the jtol run, the longest, held the
drift set's ngspice runs and the other model runs (drift up at tt: 63.2 s, its own 24.5 plus drift down's 17.5
and drift up at +100 ppm's 21.2). model_run now takes each run's own CPU from os.wait4 (run_counted).

A jtol run costs more a bit than a training because each ck2 cycle sums the pulses at twenty instants, not ten
(the ten sampling instants and the ten moved by the clock jitter), and draws 46 Gaussians, not 10 (the clock
jitter's 10, the front end's 10, the latches' 18, the launches' 8). A profile of the build of e946c23 (perf, mode
jtol at tt with the 40 MHz search alone) put 45 % of the time in ctle_m's evaluation at the falling edge of ck2
(the sums and the draws), 6 % in channel_m's combinational n_last (the last bit at or before each instant, found
again at each of the four or five changes of its inputs a cycle), about 12 % in the slice's other combinational
blocks, about 10 % in Verilator's scheduling and 5 % in the draws' logarithm. Changed, each giving the values it
gave before, so that no figure moves:

- what the sum takes of each pulse is derived with the pulse (model_pkg derive_pulse, section Front end): the
  span's ends in s and in whole UIs (at each instant before: two products and three divisions and roundings) and
  each segment's rise; b_n is held as a real beside the integer (hist_v);
- the last bit at or before an instant is found once a cycle, by ctle_m as it sums;
- the slope is summed only at the instant whose slope is read (x_clean's, for dxdt), not at the jittered
  instant or the eye scan's;
- the measurements' two Q(x) sums are taken only in the mode that prints each (ber_sum in codes, est_sum in jtol).

Runs of 2026-12-21 (model figures; builds of e946c23 and 64f3437 with model_run's flags, on this machine):

- Every printed line and the trace of jtol at tt, ss and ff (3,348, 4,089 and 3,004 lines; traces of 191,570,
  211,376 and 198,256 lines), of train at tt, ss and ff, and of drift up, drift down, drift up at +100 ppm and
  codes at tt, run again with the CI run's command lines and parameter files, are those of that run; a bathtub
  at tt gives the same lines as the build of e946c23.
- Instructions (callgrind), mode jtol at tt, its first 20 us of training (320,144 bits): 2,272 million before,
  1,903 million after (-16 %); at ff 2,265 and 1,899 million. A training to done with one trial after it (40 MHz,
  +jtol_cap=0.125): 6,810 instructions a bit before and 5,650 after over the training's 6,900,944 bits, 7,350 and
  6,040 a bit over the trial's 280,240 (-18 %).
- CPU, user seconds of the whole jtol run of the bench, the two builds side by side, three times at each corner
  on a machine shared with other runs (before / after): tt 90.2 / 75.7, 68.2 / 64.3, 57.3 / 47.7; ss 91.8 /
  80.8, 54.1 / 47.3, 66.9 / 54.0; ff 48.2 / 42.1, 52.6 / 50.9, 61.5 / 59.3. The load moves a pair as much as the
  change; the instruction counts are the steadier measure.

Where the rest goes: ctle_m's evaluation is still about half the instructions, its twenty sums of about 25 bits
each and its 38 draws. Of a sum's 38 instructions a bit, 11 truncate the sample index ($rtoi, which Verilator
writes as std::trunc and C++ for x86-64 without SSE4.1 does in a sequence); C++ at -msse4.1 takes 10 % fewer
instructions in all, not taken, as it binds the build to that instruction set. What was tried and not kept is in
Design failures, section The model bench's CPU of each run.

## Runs at tt (2026-12-20)

The model bench at tt in the clean-clone CI run of commit a8e04ab (`.ci/run`; its block runs at tt, 20 cm, on the
schematic netlists; seed 1, PRBS7; model figures):

- train: done at 447.8 us of link time (the specification's limit is 1.5 ms), from Cs 12 (INIT's reset value,
  docs/logic.md) down; codes Cs 4, alpha 46, pii 53, pia 59, dlev 61; no assertion failed. With the transmitter
  200 ppm fast and slow: 449.9 us both.
- drift (every block drifting, the ramp's ends at Cs 2 to 5): up 0 errors in 10,000,128 bits, down 0 in
  10,000,128 (prbs_check's counters; the model's own count 0 in 9,999,488 each way); up with the transmitter 100 ppm
  fast 0 in 10,000,128.
- jtol (rj_ui 0.01; front end 0.95 mV, latch 0.134 mV rms, clock jitter 0.268 ps rms): 1.72, 0.91, 0.64, 0.63,
  0.55, 0.67 and 0.63 UIpp at 1, 2, 4, 10, 20, 40 and 100 MHz; jtol_uipp = 0.5469, counted by the checker (section
  Jitter tolerance).
- Speed: `make model-speed` was last run on an earlier parameter set (2,300,240 bits in 2.37 CPU seconds,
  model_mbps = 0.971, under the 10 aimed at); not run on this one. A drift run took 27.1 CPU s for 1e7 bits in a
  run outside sign-off (section Drift ramp).

The sign-off run's figures at tt, ss and ff are in the README's results table.

## Sign-off bench

`benches/model.py` (bench `model`, one corner a run) runs the block runs at the corner (blockruns.write_params
with drift_ends=False: the corner's set; three quarters of the machine's cores as ngspice processes, 6 of 8),
builds the model into its run folder in a thread beside them (a failed build fails the bench with its reason)
and trains (`train_us`). Then, side by side with at most half the machine's cores as model runs at once (4 of 8): when that training ended in done, the drift ramp's block runs
(blockruns.write_drift_params for every Cs from 0 to one code above the trained one, clipped to 15, giving a set with the
corner's items and the ends'); on the corner's set, the trainings with the transmitter 200 ppm faster and
200 ppm slower (`train_us_ppm`, the worse of the two; each in model_details.txt), the jitter tolerance
(`jtol_uipp rj_ui latch_noise_mv clock_jitter_ps_rms`, rj_ui = 0.01 UI rms; sigma's parts in the details) and
the eye at the trained codes (details only). Then on the drift set, side by side: the drift up (trained at the
ramp's start, 0.665 V / 0 C, then the ramp to 0.735 V / 100 C), the drift down (the reverse), and the drift up
with the transmitter 100 ppm faster (`drift_errors_ppm drift_bits_ppm`, 0 errors wanted). `drift_errors` is
the sum of both directions' checker errors, `drift_bits` the fewer of their bits, and each direction's figures
and excursions are printed with its prefix: `drift_up_errors drift_up_bits drift_up_model_errors
drift_up_model_bits drift_up_share_end drift_up_span_cs drift_up_span_alpha drift_up_span_dlev
drift_up_span_pii drift_up_span_pia drift_up_margin_min_mv drift_up_lol` and the same with `drift_down_`.

Beside them, on the corner's set: the trainings from reset with the bench clocks k ui / 8 later (k = 1 .. 7, the
run's step_ps from bit 0; phase 0 is the first training): `train_us_phase0` .. `train_us_phase7`, each the link time
to done or the run's 2000 us limit (rows train_time_phase0 .. 7, at most 1500 us); and two checks against transistors
(not with --params, which runs no block runs). The front end's (`fe_err_pct fe_err_rms_mv fe_err_max_mv`, row
fe_agreement, at most 5 %): at the Cs codes the training visited (the Cs at ACQ's end, then each Cs its adaptation
probed, from its trace), a transistor run of the front-end deck through the channel itself (its echo included), the
bench clocks half a UI later than the fit runs', sending PRBS7 from its bit 33 (so that its bits meet the latch phases
otherwise than from the sequence's start), against the model's mode frontend on the same bits and the run's measured
clock crossing, over one PRBS7 period from 44 UI (every bit that reaches the slicer input has been sent): fe_err_pct
the largest rms difference in % of that code's main cursor, fe_err_rms_mv that code's rms, fe_err_max_mv the largest
difference of any code (measure.waveform_error). And the latch threshold's (`latch_thr_err_mv`, row
latch_threshold_agreement, at most 2 mV): a plain dt_latch's input flip at the signed DAC codes 8, -24, 40, -56, 72,
-88, 104, -116 (between the table's points, a negative code with the DAC's outputs swapped) and at code 0
(blockruns.threshold_flips, its own DAC operating point and threshold searches in the bench's folder), each less its
flip at code 0, against the model's threshold at the same DAC output, code x dac_step (front_end_fit.latch_threshold,
the rule of model/dt_latch_m.sv): the largest difference.

`drift_lol` is the losses of lock that the logic flagged (its LOL register's count, read at each run's end) in the
drift up and down, the drift up with the offset and the two trainings at +-200 ppm (0 wanted: row drift_lol);
`drift_lol_ppm` and `train_lol_ppm` are the offset runs' own. A run that flags a loss of lock says so on stderr and
in the details: its count, its causes (frequency, votes, dLev, checker errors) and the link time at which
STATUS.lol was first seen set, with the time since the ramp's start (or since done); a loss of lock in the jitter
search is noted in the details only (a trial past the tolerance may lose lock). The details close with each model
run's own CPU seconds (model_run's counts) and their sum. It prints only those figure lines; the rest goes to
`model_details.txt` in SIGNOFF_DIR, and `model_summary.json` holds the jitter tolerance's row frequencies (table
`jtol`), those above 40 MHz (`jtol_beyond_row`) and each one's bits, and every drift figure.

A training that does not end in done is a result: the bench says so on stderr, prints train_us as the run's
2000 us limit (a lower bound; FAILED holds until a new training; a training at +-200 ppm counts so in
train_us_ppm). When the corner's training does not end in done no ramp ends and no drift are run: it prints
drift_bits 0 and no drift_errors or drift_lol, drift_bits_ppm 0 and no drift_errors_ppm, and the details say why
(a planted fault that stops training stays cheap); a drift run whose own training does not end in done does the
same for the figures it feeds (drift_bits 0, no drift_errors or drift_lol; the drift with the offset:
drift_bits_ppm 0, no drift_errors_ppm or drift_lol); a jtol that does not train prints none of its figures. It
exits 0 then; it exits non-zero when a run fails, a figure is missing, an assertion fails or a drift ramp stops
short. Outside sign-off, `--params FILE` takes a corner's set and `--drift-params FILE` the drift set (default the
--params file). The bench's tests fake the model runs and the block runs (tests/python/test_model_bench.py).

## Tests

`tests/python/test_model_*.py`: the eye, margins and scan of mode codes against an independent numpy
computation from the same parameter file (known answer, tight enough for a factor of 2 or a swapped sign or
edge), the statistical error-rate estimate, the parser (a missing or garbled figure raises; the loss-of-lock
lines missing, garbled, out of range or disagreeing raise), a loss of lock flagged by the logic (the bench clocks
drifting 3000 ps a us in background mode: one, cause frequency, within 10 us) read with its cause and time, the
drift ramp's bits counted by decisions on two payload seeds, the model bench's drift_lol with the message of a
run that flags one (fake runs), the parameter
file reader (a missing, garbled or short item stops the run; the front end's items missing, repeated, garbled,
miscounted, out of order, masks with an even count of bits, fewer than 3, bits beyond the window or repeated, a
threshold table not rising from 0, each named), and a run's CPU seconds (test_model_cpu.py: a
stand-in model that prints its own CPU count, the known answer, run beside another child of fifteen times its
work, which the old count added; the wall guard killing and failing a hung run). The front end as the latches
see it (test_model_frontend.py: mode frontend from t = 0, PRBS7 and a bit file whose last bit is held, at the
set's clock delay and 31.25 ps later, every point against model_helpers' reckoning and a few hundred against
interface C's equations evaluated one instant and one term at a time in the test, within 5 uV, each term
millivolts; a garbled option or file fails), the threshold reckoned in the test in three segments of the synthetic table, and
the front end's and the threshold's ramp ends at a share (test_model_eye.py). model_helpers reckons the slicer
input with the window products and the clock load's factor and each latch's threshold at its input, so the eye,
margin, scan, error-rate and bathtub tests hold the new terms too.

## The training's share of a run (2026-12-21)

Every run of the model that trains first (train, the drift ramps, jtol and its retrains, the lane bench's
train_and_eye, the logic bench) now trains in about 60 us of link time instead of 350 to 460 (docs/logic.md,
section train_seq). Each run's own CPU (model_run, os.wait4), on the committed tt set, seed 1, on the logic of
febc906 and after, one run each outside sign-off, with one to three other processes of this work beside it and
other runs on the shared machine:

| run | before: CPU s (bits simulated) | after: CPU s (bits simulated) |
|---|---|---|
| train | 9.55 (7,230,640) | 1.48 (994,320) |
| train, transmitter +200 ppm | 8.58 (7,263,408) | 1.41 (1,027,088) |
| drift down, 1e7 bits | 22.1 (15,785,696) | 19.6 (11,044,608) |
| drift up, 1e7 bits | 22.4 (17,297,280) | 17.0 (11,062,784) |
| jtol | 67.1 (33,882,656) | 73.5 (31,204,384) |
| the logic bench (`signoff sim ... logic --corner tt`, the model's builds included) | 211.4 | 147.5 |

The trainings save about 8 CPU s each and the drift runs 3 to 5; the jtol run simulated 8 % fewer bits, but its
CPU came out higher, within what the load beside it moves (it ran beside two ngspice block runs). The model bench
itself (three trainings, three drift runs, jtol) was not run here; from these runs it saves about 35 CPU s a
corner, the lane bench's training about 8 s a corner and the logic bench about 64 s.
