# Stabaud

Stabaud is a 16 Gb/s NRZ receiver slice on the ASAP7 7 nm FinFET kit (predictive models, LVT devices) at
0.7 V ±5 %, 0 to 100 °C: from the pads at the end of about 20 cm of FR-4 to a 32-bit word at 500 MHz. A 50 Ω
termination feeds a two-stage CTLE with a 4-bit switched degeneration capacitor; eight double-tail latches
at ±α form a loop-unrolled one-tap DFE that is also a baud-rate phase detector; an adaptive sampler with its
own 7-bit threshold DAC measures data levels; three 6-bit phase interpolators set the data phase and the
adaptive sampler's; a transistor divider and nine 1:2 demux cells give an 8-bit bus at 2 GHz, and the
SystemVerilog logic deserialises it, trains the lane from reset and keeps tracking in the background. The
design follows High-Speed Baud-Rate Clock and Data Recovery (master's thesis, University of Toronto, 2018),
chapters 2 to 4.

Where it stands: every analog block is a transistor schematic (no layout: ASAP7 draws no analog block here); the
logic (`rtl/`) trains a real-number model of the lane (`model/`) on parameters from block runs on transistors at the
same corner, and the whole transistor lane, every device in it nominal (no mismatch), then carries PRBS7 on the codes
that the logic found, at tt, ss, ff and at ss with every wire load doubled; the logic is routed through the stock
OpenROAD flow on asap7. The model's front end is fitted on transistor runs of the front end (its compression, the
products of the bits around each bit and the latches' clocked input load) and its latches take their threshold from
a latch's own runs; the model bench checks both against transistors at the Cs codes the training visits and trains
from eight bench-clock phases across a UI at every corner (section The model against the circuit). Section Results gives the last CI run, `signoff/pending` what is not met, and
`docs/datasheet.md` (generated from a sign-off run) the ports, supplies, register map and every row. `signoff` is a
tool this project needs and does not contain; only a last line of SIGNOFF PASS from `signoff` is signed off.

## Block diagram

```
             channel (bench, len_cm)          rx_slice (transistors)
 TX PRBS7 --[FR-4 ~20 cm, 15 dB @ 8 GHz]--> pad_p/pad_n
                                            |
                                         rx_term (50 ohm a side, common mode 5/7 vdd)
                                            |
                                         ctle = ctle_stage x2 (Rs || Cs, cs0..cs3)
                                            | slp/sln (slicer input)
              +-----------------------------+------------------------------+
              |  phase k = 0..3: dt_latch h (+alpha), dt_latch l (-alpha)  |  dt_latch (adaptive,
              |  dfe_sel k: d = sel ? h : l, e = sel ? l : h, r = d held   |  threshold rdac7 xdacd)
              |  by a latch open while phase k+1's clock is high;          |
              |  sel = r of phase k-1                                       |
              +-----------------------------+------------------------------+
                  ^ refs: rdac7 xdaca (+alpha; -alpha by swapping its outputs)
                  ^ clocks: pi_slice x3 (pii, piq = pii + 16, pia) -> clkbuf -> ck0/90/180/270, cka/ckab
                            from the bench quadrature clocks cki, ckq at gbps/4
              d0..3, e0..3, ad --> demux2 x9 (clocks from div2 of ck0) --> d0..d7, e0..e7, a0 a1, ck2_p/n
                                                                                   |
   stabaud_logic (rtl/, SystemVerilog)                                             v
     deser (ck2 -> 32-bit words at ck2/4) -> pattern_pd (011 / 100 with the +-alpha comparators)
       -> cdr_filter (P + I) -> pii, piq;  dlev_loop (avg / max / min pattern filters) -> dlev, dlev_neg;
       adapt (Cs by line thickness within the DAC's headroom, alpha = Vamp / 2, pia to the 011/110 crossing);
       train_seq (train, background, frozen; a time-out a step); prbs_check (PRBS7 / PRBS31); regs
     codes cs, alpha, dlev, pii, piq, pia --> back to rx_slice

   model/ (real-number SystemVerilog, Verilator): tx_m, channel_m, rx_term_m, ctle_m (pulse responses of
     channel, termination and CTLE at each Cs code from block runs), dt_latch_m, dfe_sel_m, rdac7_m,
     pi_slice_m, clkbuf_m (delay tables from block runs), div2_m, demux2_m, rx_slice_m, model_top around the
     real stabaud_logic
```

## Set up and test

On a machine with the tools that section Run it lists (ngspice, xschem, Icarus Verilog, Verilator, Yosys,
OpenROAD-flow-scripts under `$FLOW_HOME`, the ASAP7 kit under `$PDK_ROOT`, Python 3.11) and `signoff`, from the
project's folder:

    make setup                                     # the .venv, from the PyPI packages in requirements.txt
    rsync -rl --exclude pending ../shared/lock/ .  # with ../shared beside the project: the locked limits
    make lane                                      # the netlists, then the lane bench at tt: block runs, the model
                                                   # trained by the logic, the slice on transistors

The test command (the unit tests of our measurements, bench parts and model, the channel check, the logic's lint,
RTL testbenches and reset test):

    make -j4 test

`make help` lists every target; section Run it gives the other benches and `make signoff`, section Cost of a run
the lane's time.

## Results

From `.ci/run` on a clean clone of commit 071a0ab (2026-12-24, this machine, 8 cores, empty HOME, nothing beside the clone, CI=true; for 19 of its 173 minutes, from minute 124, `make -j4 test` of the working tree ran beside it at nice 5): `make -j4 test` passed beside the sign-off (953 tests), and `signoff run -j 32 signoff/stabaud.toml` ended in **SIGNOFF PASS**: its spec check passed 63 of 63 items (9,638 s) and its faults check 6 of 6 (682 s); signoff/pending is empty. Every figure below is that run's. The commit after it changes only which of a bench's runs take a lower priority (section Cost of a run), and no clean-clone CI run of it ended within this work. With nothing beside the clone its lock check had nothing to compare. Every transistor figure from the schematic netlists (no layout: ASAP7 draws no analog block here), every model figure from the real-number model on parameters from block runs at the same corner. The model's front end and latch threshold and how the model bench checks them against transistors: section The model against the circuit.

| row (bench) | limit | tt | ss | ff | ss, wires 2x | status |
|---|---|---|---|---|---|---|
| PRBS7 errors at 16 Gb/s on the trained codes (lane) | at most 0 | 0 | 0 | 0 | 0 | met |
| bits compared after settling (lane) | at least 254 | 277 | 273 | 272 | 270 | met |
| DFE-conditioned inner eye at the latches' instant, mVppd (lane) | at least 40 at ss | 168.2 | 220.0 | 225.6 | 231.8 | met |
| the model's eye at the same codes and instant, mVppd (lane) | | 162.5 | 213.1 | 216.3 | 218.8 | |
| model against transistors on that eye, % (lane) | at most 20 | 3.4 | 3.1 | 4.1 | 5.6 | met |
| smallest margin to the selected +-alpha threshold, mV (lane) | | 34.4 | 73.4 | 62.0 | 77.7 | |
| e-bus decisions agreeing with point samples at that instant, % (lane, diagnostic) | | 98.6 | 87.9 | 98.9 | 93.3 | |
| energy, pJ/bit (lane) | at most 1.0 at tt; the project's 0.5 at tt | 0.392 | 0.330 | 0.511 | 0.345 | met |
| training from reset, us of link time (model) | at most 1500; the project's 100 | 60.1 | 46.6 | 58.0 | | met |
| training from reset with the bench clocks k ui / 8 later, k = 0 to 7, the longest, us (model, the project's rows) | at most 1500 each | 60.1 | 58.0 | 60.1 | | met |
| training with the transmitter 200 ppm fast and slow, the worse, us (model, the project's row) | at most 1500 | 48.6 | 48.6 | 60.1 | | met |
| the model's slicer input against a transistor PRBS7 run of the front end at the Cs the training visited, rms, the worst, % of the main cursor (model against schematic, the project's row) | at most 5 | 3.68 | 3.59 | 3.51 | | met |
| the same: that Cs's rms / the largest instant at any Cs visited, mV | | 4.14 / 41.1 | 4.77 / 44.9 | 5.50 / 27.4 | | |
| the model's data-latch threshold against a dt_latch's at 8 DAC codes off the block runs' table, both signs, each less the latch's flip at code 0, the largest difference, mV (model against schematic, the project's row) | at most 2 | 0.15 | 0.44 | 0.12 | | met |
| errors during the drift ramps, both directions, every block drifting (model) | at most 0 | 0 | 0 | 0 | | met |
| bits during the drift ramps, the fewer of the two directions (model) | at least 1e7 | 10,000,640 | 10,000,640 | 10,000,640 | | met |
| losses of lock flagged by the logic in the ramps and the frequency-offset runs (model, the project's row) | at most 0 | 0 | 0 | 0 | | met |
| errors / bits through the ramp up with the transmitter 100 ppm fast (model, the project's rows) | 0 in at least 1e7 | 0 / 10,000,640 | 0 / 10,000,640 | 0 / 10,000,640 | | met |
| sinusoidal jitter tolerance, worst of 1 to 40 MHz, UIpp (model, counted by the logic's checker) | at least 0.3 | 0.516 | 0.547 | 0.547 | | met |
| random jitter the estimate assumes, UI rms (model) | at least 0.01 | 0.01 | 0.01 | 0.01 | | met |
| the decision noise beside the front end's: latch noise mV rms / clock jitter ps rms (block runs, no row) | | 0.149 / 0.262 | 0.202 / 0.486 | 0.130 / 0.166 | | |
| logic bench: failed checks and assertions (logic, tt) | at most 0 | 0 | | | | met |
| lossy channel (80 cm) flagged by a time-out (logic, tt) | at least 1 | 1 | | | | met |
| unknown outputs after reset in Icarus (logic, tt) | at most 0 | 0 | | | | met |
| CTLE boost at 8 GHz, lowest code, dB (ctle_ac) | at most 3 | -3.58 | -3.34 | -3.76 | -3.70 | met |
| CTLE boost at 8 GHz, highest code, dB (ctle_ac) | at least 11 | 15.02 | 13.00 | 15.35 | 12.58 | met |
| data-latch offset, worst of 30 fixed seeds, mV (latch_offset) | at most 12 | 11.02 | 11.02 | 11.36 | | met |
| data-latch offset, 1-sigma of the 30 seeds, mV (latch_offset, the project's row) | at most 4 | 3.58 | 3.83 | 3.46 | | met |
| mismatch seeds (latch_offset) | at least 30 | 30 | 30 | 30 | | met |
| data latch's costs (latch_offset, no row): clock to q at +-10 mV, the worst rising / falling output, ps | | 34.5 / 36.1 | 48.4 / 50.4 | 28.8 / 30.0 | | |
| data latch's costs: clock pins clk / clkb, fF; one input at 8 GHz in reset, fF | | 8.95 / 7.00; 6.13 | 8.16 / 6.25; 5.75 | 9.78 / 8.22; 6.49 | | |
| data latch's costs: energy a decision, fJ; threshold over refp - refn at small codes | | 61.7; 1.002 | 55.1; 1.007 | 82.9; 0.998 | | |
| interpolator reversals (pi_lin) | at most 0 | 0 | 0 | 0 | | met |
| interpolator worst step, ps (pi_lin, code decks at a 2 ps largest step) | at most 9 | 4.41 | 4.17 | 6.07 | | met |
| interpolator INL, ps (pi_lin) | at most 10 | 0.33 | 1.43 | 1.13 | | met |
| data interpolator: ck0 / ck180 edges lost or added at 80 code steps, down and up across each quadrant boundary and inside a quadrant, 8 instants each (pi_change, the project's row) | at most 0 | 0 | 0 | 0 | | met |
| the same: periods in which either integrator's register holds a code that is neither the old nor the new one (pi_change, the project's row) | at most 0 | 0 | 0 | 0 | | met |
| the same: the worst period error beyond the code's step, ps (pi_change, no row) | | 1.7 | 6.3 | 0.3 | | |
| data interpolator: ck0 / ck180 edges lost or added at 42 steps 32 <> 31 1 ps apart from -24 to -4 ps of the code sampler's clock with the bits together, at each quadrant boundary down and up 0.25 ps apart across the sampler's window (104 steps at tt, ss and ff, and 8 more where a pair's window reached past the span), and at 44 steps 32 <> 31 in two groups 400 ps apart in both orders 0.5 ps apart across that window and 1 ps beyond it (pi_change, the project's row) | at most 0 | 0 | 0 | 0 | | met |
| the same: periods in which either integrator's register holds a code that is neither the old nor the new one (pi_change, the project's row) | at most 0 | 0 | 0 | 0 | | met |
| the same: the sampler's samples of neither code at the steps of the bits together; the fine span, ps from its clock; the groups' span (pi_change, no row) | | 59; -15 to -12 (48 <> 47 to -11); -16 to -11 | 58; -19 to -16; -20 to -15 | 52; -12 to -9; -13 to -8 | | |
| the same: the worst period error beyond the code's step, ps (pi_change, no row) | | 0.2 | 6.3 | 0.3 | | |
| DFE d and e buses, wrong bits of 292 (dfe_timing, the project's rows) | at most 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | met |
| the logic's route: violations (flow) | at most 0 | 0 | | | | met |
| the logic's worst setup / hold slack at the slow corner, 5 % derate, ns (flow) | at least 0 | 0.101 / 0.046 | | | | met |
| the logic's worst setup / hold slack at the fast corner, 5 % derate, ns (flow) | at least 0 | 0.168 / 0.023 | | | | met |
| the interpolator code outputs' worst setup / hold slack against their 0 to 400 ps bound, slow corner; fast corner, ns (flow, the project's rows) | at least 0 | 0.151 / 0.116; 0.270 / 0.060 | | | | met |
| derate on both corners, % (flow) | at least 5 | 5 | | | | met |
| derate of the SDC the flow is given, read without a flow, % (flow_sdc, the project's row) | at least 5 | 5 | | | | met |
| stretch: PRBS7 errors at 20 Gb/s, tt (lane) | at most 0 | 0 (264 bits, eye 228.5 mV, 0.363 pJ/bit) | | | | met |
| stretch: energy, pJ/bit, tt (lane) | at most 0.7 | 0.392 | | | | met |

The CTLE rows at ss with the wires doubled, the DFE's, the latch offset's 1-sigma, the frequency offset's, the 100 us training row, the loss of lock's, the front end's and the threshold's agreement, the eight phases' training, the 0.5 pJ/bit energy row, the interpolator's four code-change rows and the four rows of its code outputs' bound are the project's own rows. The lane's eye, its margin and the model's eye are taken at the latches' own sampling instant, measured in the block runs with the thresholds at +-alpha (docs/model.md). Trained codes (Cs, alpha, pii, pia, dLev), the logic's on the model in the lane bench at each corner: tt 2, 45, 8, 14, 15; ss 3, 49, 55, 60, 80; ff 5, 47, 61, 1, 73; ss with wires doubled 3, 47, 4, 9, 76; at 20 Gb/s 4, 48, 1, 6, 58. At tt the training ends on other codes than in the run of 893e028 (3, 48, 6, 11, 62), where the model took a code three ck2 cycles after the logic set it (four now), and the tt lane's eye and its smallest margin to +-alpha are smaller (168.2 and 34.4 mV against 213.9 and 57.2); why that training ends there was not looked into. The jitter tolerance at 1, 2, 4, 10, 20, 40 and 100 MHz (UIpp): tt 1.56, 0.80, 0.59, 0.58, 0.52, 0.59, 0.62; ss 1.62, 0.91, 0.64, 0.55, 0.56, 0.55, 0.67; ff 1.66, 0.92, 0.66, 0.61, 0.55, 0.64, 0.73 (`plots/jtol.png`, scripts/plot_jtol.py from the model bench's folders of the CI run named above). Each amplitude passes when the logic's PRBS checker counts no error in its trial (262,752 bits at the amplitudes found) on noisy decisions and the BER reckoned with the whole decision noise is at or under 1e-6: an estimate on the model with 0.01 UI rms of random jitter, the front end's input noise from `.noise` (0.90 to 0.96 mV rms), the latch's kT/C noise over its first stage's gain and the clock path's jitter from block runs (the table's last model row; docs/model.md, section Jitter tolerance). Above about 4 MHz the curve's plateau is the eye's horizontal margin, not tracking: the CDR's proportional path slews at most 0.125 code a word (docs/logic.md, section The CDR loop's bandwidth from the code).

![Jitter tolerance, model estimate](plots/jtol.png)

Each lane run simulates 368 bits of PRBS7 (23 ns at 16 Gb/s) and compares the bits after the first 64 sent
(264 to 277 of them, the latency's bits and the last word's coming off the end): they show that the lane carries
data, and prove no error rate. The model's error rates are estimates:
the BER of a decision is Q(margin / sigma) with the front end's input noise from `.noise` at the corner and 0.01
UI rms of random jitter (docs/model.md, sections Jitter tolerance and Bathtub); the drift runs count
errors over 1e7 bits in each direction with that noise. The model runs about 1.6 million data bits a CPU second in Verilator on one
core (`make model-speed` on the committed tt set, 2026-12-22: a training from reset, 811,200 bits in 0.507 s), under
the 10 million aimed at.

![Slicer-input eye at tt](plots/eye_tt.png) ![Training trace at tt](plots/train_trace.png)

`plots/eye_tt.png` (the slicer input of the tt lane, schematic netlists, folded at the bit period, the four latch
clocks' crossings marked) and `plots/train_trace.png` (the model's training at tt in the same lane bench: every code
and the training state against link time, 60.1 us to done) come from the tt lane bench of the clean-clone CI run
of 7a84a5c (`.ci/run`, 2026-12-23), drawn by `make plots LANE_RUN=<that run's lane folder at tt>`
(scripts/plot_eye.py, scripts/plot_train_trace.py).
`plots/channel_loss.png` comes from no CI run: it is the committed bench channel's loss at 20 cm
(benches/channel.spice, an ngspice `.ac` run of its RLGC ladder between 50 ohm a side), drawn by `make plots`
(scripts/plot_channel.py) and committed with that script in commit 2687db1 (2026-12-18); the ladder's values at 20 cm
have not changed since, and drawn again from the run of 893e028 it came out byte for byte the same.

## The model against the circuit

The logic trains, tracks and is stressed (drift ramps, jitter tolerance, frequency offset) on the model alone, so
the model stands for the circuit at every code the training visits, not only at the codes it ends on. What makes
it so (docs/model.md, section Front end; why each part is there: docs/failures.md, the entries of 2026-12-22):

- The model's front end is fitted on transistor runs of the front end (transmitter, channel, rx_term, the CTLE and
  the nine latches clocked by the bench clocks) at each Cs code that a model run of the bench reaches (the others
  interpolated, and reached by no run whose figure is printed: each bench fits a code that a training's trace shows
  and trains again, and checks every run's trace): one cycle of the de Bruijn sequence of order 7 a
  run (every 7-bit pattern once, 173 bits through the channel's one-way form), its slicer input fitted by least
  squares at each 0.5 ps of the UI on the pulse, the DC part and the 57 odd products of the seven bits around the
  bit at the instant, so that the CTLE's compression is in it, after dividing out the latches' clock-load
  modulation; the modulation is fitted from four runs with the clocks at other instants and applied at each model
  latch's own clocks.
- The model's latch takes its threshold against refp - refn from a table of block runs at 9 codes (0, 16, ..., 112,
  127); the latch's threshold at its input follows its DAC's output to the DAC's end (gain 0.985 to 1.000 over codes
  8 to 120 at tt, ss and ff: section Blocks), so that an alpha or dLev code, 2 mV of the DAC's output at 0.70 V
  (2 vdd / 700), is 1.97 / 1.87 / 2.10 mV at the latch's input at tt / ss / ff (the model benches' threshold
  tables of the CI run of 2b7614f: docs/logic.md, section adapt).
- INIT's reset Cs is 8, below the codes where the phase detector holds a false lock at alpha_init; in background
  alpha moves at once to 2 codes short of Vamp / 2 when more than 4 codes off (docs/logic.md, section adapt).

The model bench checks the model at every corner on transistor runs that it was not fitted on: the front end
with the latches' clocks half a UI from those of the fit runs and PRBS7 from its bit 33, at the Cs of the
training's start and every Cs that its adaptation probed, compared over one PRBS7 period at every 1 ps after the
first 44 UI (fe_agreement, at most 5 % rms of that Cs's main cursor); the latch's threshold at 8 DAC codes off
the table, both signs (latch_threshold_agreement, at most 2 mV); and the training from reset with the bench
clocks 0 to 7 eighths of a UI later (train_time_phase0 to 7, each within the specification's 1.5 ms). From the
model benches of the CI run of 071a0ab (2026-12-24; every figure the same as in that of 7a84a5c, where every Cs code's front end was fitted; model against schematic netlists; CPU on this machine, section Cost of a run):

| check (model bench) | tt | ss | ff |
|---|---|---|---|
| front end at the Cs visited: rms mV (% of the main cursor) / largest mV | Cs 8: 8.88 (3.51) / 41.1; Cs 4: 6.46 (3.59) / 24.5; Cs 2: 4.76 (3.57) / 20.7; Cs 3: 5.60 (3.59) / 21.0; Cs 1: 4.14 (3.68) / 16.8 | Cs 8: 7.57 (3.28) / 44.9; Cs 4: 6.27 (3.57) / 29.7; Cs 2: 4.77 (3.59) / 21.2; Cs 3: 5.55 (3.57) / 25.7 | Cs 8: 7.83 (3.39) / 27.4; Cs 4: 5.50 (3.51) / 19.4; Cs 7: 7.23 (3.39) / 26.4; Cs 6: 6.63 (3.39) / 23.8; Cs 5: 6.05 (3.43) / 21.7 |
| latch threshold at 8 codes off the table, largest difference, mV | 0.15 | 0.44 | 0.12 |
| training from reset at the eight phases, us (Cs, alpha at done) | 46.6 at five (Cs 3, alpha 47 to 49), 60.1 at phases 0, 1 and 6 (Cs 2, alpha 45) | 46.6 at seven (Cs 3, alpha 47 to 49), 58.0 at phase 5 (Cs 2, alpha 44) | 58.0 at seven (Cs 5, alpha 46 to 47), 60.1 at phase 6 (Cs 6, alpha 48) |
| the bench's CPU, s (its block runs included) | 6,011 | 6,009 | 6,942 |

The largest difference of every check lies at 3.044 to 3.058 ns, on one edge of the sequence, not at a latch's
instant: at tt, Cs 8, 41.1 mV at 3.05 ns, where the slicer input rises 12.5 mV/ps, the model's edge about 3 ps
behind the transistors' there. At tt three of the eight phases now end at Cs 2 (the run of 893e028, where the model
took a code three ck2 cycles after the logic set it, ended all eight at Cs 3); why was not looked into. The
check's rms takes every instant of the UI; the lane bench's eye agreement (3.1 to 5.6 % on the trained codes,
section Results) is the check at the latches' instant. The rms error of 3.3 to 3.6 % of the main cursor at every
Cs and corner is what this fit gives; a window wider than seven bits was not tried. Still open: the latch's
kickback onto the slicer input grew with the threshold's fix (-6.0 mV at code 120 against -3.2 at tt,
docs/failures.md), and make_model_params' own check of the threshold at held-out codes repeats the bench's.

## Background tracking

From the model benches of the CI run named above (section Results; the real-number model with the real logic, parameters from
block runs on transistors at each corner; docs/model.md, section Drift ramp). The drift ramp's block runs cover
both ends (0.665 V / 0 °C and 0.735 V / 100 °C) for every item the model takes from block runs: the front end's
fitted terms and noise at every Cs from 0 to one above the trained one, the latch offsets (the same seeds),
sampling instant and window, both DACs' steps and the interpolator tables; the model moves each linearly from one
end to the other. Trained at one end (from the highest Cs that the set holds, 3 at tt, 4 at ss, 6 at ff), then 1e7
bits in background mode to the other end, both ways (up: from the cold end), counted by the logic's PRBS checker:

| figure (model) | tt up | tt down | ss up | ss down | ff up | ff down |
|---|---|---|---|---|---|---|
| errors / bits | 0 / 10,000,640 | 0 / 10,000,640 | 0 / 10,000,640 | 0 / 10,000,640 | 0 / 10,000,640 | 0 / 10,000,640 |
| Cs trained at the ramp's start, us to done | 2, 52.8 | 3, 39.3 | 1, 52.8 | 3, 46.6 | 3, 58.1 | 4, 58.0 |
| excursion of Cs, alpha, dLev, pii, pia over the ramp, codes | 0, 8, 85, 5, 6 | 0, 11, 51, 4, 5 | 0, 9, 79, 5, 6 | 0, 13, 51, 5, 6 | 0, 10, 53, 3, 4 | 0, 9, 50, 3, 4 |
| least margin to the selected threshold, mV | 19.5 | 41.9 | 8.3 | 67.6 | 23.1 | 31.2 |
| losses of lock flagged by the logic | 0 | 0 | 0 | 0 | 0 | 0 |

Each ramp holds its end until the model's own count holds 1e7 decisions (the checker's count 10,000,640). The ramp
up again with the transmitter 100 ppm fast: 0 errors in 10,000,640 bits and no loss of lock at each corner. The
trainings with the transmitter 200 ppm fast and slow took 48.6 / 48.6 us at tt, 48.6 / 48.6 at ss and 60.1 /
60.1 at ff, with no loss of lock. The model bench reads STATUS.lol and the LOL register after every run
(drift_lol, the project's row, sums the ramps' and the offset runs'). The ramps up are thin: trained at the cold
end, the adaptation keeps a low Cs (2 at tt, 1 at ss, 3 at ff), Cs does not move in background mode, and at ss the least margin over the ramp is 8.3 mV (19.5 at tt, 23.1 at ff).
Error-free runs of 1e7 bits prove no error rate. The ramps run along one diagonal of the box only, where a low
supply and a high temperature (both slow on ASAP7 LVT) partly cancel; the other, from 0.665 V, 100 °C to 0.735
V, 0 °C (the box's slowest and fastest points), is not run yet: its ends' block runs and two more ramps took the
model bench at tt from 2,006 to 2,975 CPU s in a run outside sign-off on an earlier model bench.

- Mission traffic: alpha, dLev and the phases track on whatever traffic carries the patterns they use (docs/logic.md,
  section What the loops need of the traffic); the PRBS checker's lock only reports. `make drift CORNER=tt
  DATA=random SEED=20261220` (the committed tt set, a seeded random payload after done, outside sign-off,
  2026-12-20, on the logic before the adaptation's headroom): 0 errors in 9,999,488 bits, counted by the model
  against the bits sent, with alpha moving 7 codes, dLev 35, pii 4 and pia 4 over the ramp (a ramp is now held to
  1e7 bits by the model's count).
- Loss of lock: the logic's lol_mon flags it in every mode after done (the integral at its rail or the phase
  running, the votes one-sided, dLev collapsing, the checker's errors while locked), with STATUS.lol, a counter and
  its causes in the LOL register; in background mode CTRL.lol_retrain (reset 0) starts a new training on it. The
  logic bench flags it in background mode with the bench clocks drifting 3000 ps/us (the frequency cause), and in
  mode 1 (the CDR held) by the votes against the held lane's own share in 16-word sub-windows: with a held phase
  slipping at +100 and -100 ppm on a random payload (model runs at tt outside sign-off, 2026-12-21: flagged 250
  words after the slip began); nothing is flagged after training, the phase step, the drift and PRBS31
  (docs/logic.md, section Loss of lock).
- The registers: CTRL.restart reloads the CDR at its code with the integral at 0 (the logic bench read 12408
  before a restart and 0 two words after it); a time-out written beyond 20 bits saturates at 1,048,575 with
  STATUS.reg_sat; a gain write with ki_shift < kp_shift + 4 (a loop unstable with its latency, docs/logic.md) is
  refused with STATUS.gains_refused.

## The slow corner with the wires doubled

The layout's stand-in: the slow corner with every local and route wire load doubled (`at = {wscale = 2}`; the
lane and model benches take every block run at the doubled wires too). From the same CI run, ss against ss with
the wires doubled, a selection of the table that `make wires-table RUN=<the run's folder>` prints
(scripts/wires_table.py, which names each figure's file; schematic netlists, codes from the logic on the model at
each side):

| figure | ss | ss, wires 2x | delta |
|---|---|---|---|
| eye height at the latches' instant (lane), mVppd | 220.0 | 231.8 | +11.7 (+5.3 %) |
| smallest margin to the +-alpha thresholds (lane), mV | 73.4 | 77.7 | +4.3 |
| horizontal / vertical opening at 1e-12 (model bathtub, lane bench), ps / mV | 44.5 / 175.2 | 44.5 / 183.5 | +0.0 / +8.3 |
| trained codes Cs, alpha, pii, pia, dLev | 3, 49, 55, 60, 80 | 3, 47, 4, 9, 76 | 0, -2, +13, +13, -4 |
| interpolator delay at code 55 (the wires alone), ps | 424.3 | 440.0 | +15.7 (+3.7 %) |
| clock buffer ck0 20-80 % rise / fall at the trained pii, ps | 13.1 / 13.6 | 14.1 / 14.8 | +1.1 / +1.1 (+8 %) |
| interpolator output 20-80 % rise / fall, ps | 16.5 / 7.7 | 20.0 / 9.7 | +3.5 / +2.0 (+22 / +25 %) |
| latch sampling instant after its clock (at +-alpha), ps | 13.6 | 14.1 | +0.5 (+3.6 %) |
| latch decision at 10 mV, clk to q rise / fall, ps | 44.9 / 47.3 | 48.5 / 51.5 | +3.6 / +4.2 (+8 / +9 %) |
| DFE d, e settle after the latch clock, latest, ps | 53.0 | 62.3 | +9.2 (+17.4 %) |
| retiming latch r after its own clock, latest, ps | 29.0 | 40.2 | +11.2 (+38.7 %) |
| setup margin to the demux, phases 0, 2 / 1, 3, ps | 125.8 / 64.3 | 130.3 / 68.1 | +4.5 / +3.8 |
| hold margin after the demux edge, ps | 104.6 | 103.2 | -1.4 |
| CTLE boost at 8 GHz, lowest / highest code, dB | -3.34 / 13.00 | -3.70 / 12.58 | -0.36 / -0.42 |
| CTLE -3 dB bandwidth, lowest / highest code, GHz | 7.24 / 9.55 | 6.62 / 9.17 | -8.5 % / -4.0 % |

The doubled wires cost less than on the first-cut latch and CTLE: the scaled latch's own capacitance and the
clock buffer sized for it make the wire a smaller share of each load (the clock buffer's edges +8 % against +24 %
before, the CTLE's boost at code 15 -0.42 dB against -1.15 dB). The eye at ss with the wires doubled came out
11.7 mV above ss's: the two sides trained to other phases (pii 4 against 55; the wires move the interpolator's
delay 16 ps at the same code) and alpha; the model's eyes at the same codes are 218.8 against 213.1 mV. The
retiming latch's output, a small clocked inverter driving two selectors over two route loads, is still the block
that the wires slow most (+39 %), 40.2 ps against the 62.5 ps between phases. The interpolator alone at ss with
the doubled wires had 4 reversals at its quadrant changes and the wrap on the circuit before its code path's third
copy M (the worst step -1.50 ps; `signoff sim` of pi_lin, 2026-12-23, circuits/pi_slice.sch), not run again on this
one; no row takes it there.

## Margins

Model bathtub at the trained codes (lane bench, the same CI run; BER from the model's statistics with the set's
input noise and 0.01 UI rms of random jitter, Gaussian tails, error propagation of the DFE left out: docs/model.md,
section Bathtub). Openings are estimates on the model, not counts:

| opening (model) | tt | ss | ff | ss, wires 2x |
|---|---|---|---|---|
| horizontal at 1e-6, ps | 37.9 | 47.1 | 48.1 | 47.0 |
| horizontal at 1e-12, ps | 35.5 | 44.5 | 45.7 | 44.5 |
| vertical at 1e-6, mV | 142.7 | 186.5 | 186.2 | 193.6 |
| vertical at 1e-12, mV | 135.9 | 175.2 | 171.6 | 183.5 |

![Bathtub at ss](plots/bathtub_ss.png)

`plots/bathtub_ss.png` (scripts/plot_bathtub.py): the model's bathtub of the ss lane bench of the CI run named above, against the phase and against each latch's threshold, the model's curves alone. The eye monitor's points on transistors that the earlier plot carried are dropped: they came from a scan (`make eye-scan CORNER=ss`, on the latch before it was scaled) whose own check of the monitor failed on the eye's closing edge (3 and 1 of 28 and 27 decisions apart from the slicer input at the monitor's instant: a point sample does not see the latch's 10-90 % window), and the scan has not been run on the present circuits. `make eye-scan` remains a make target, not a gate.

The data latch's untrimmed offset (latch_offset, 30 fixed seeds, delvtrand from sigvt_fin/sqrt(nfin)) is 11.02 / 11.02 / 11.36 mV worst at tt / ss / ff against the 12 mV row, 1-sigma 3.58 / 3.83 / 3.46 mV against the project's 4 mV row (latch_offset_sigma), in the CI run named above. The fourth recorded attempt (docs/attempts/latch_offset_4.md) scaled the latch (288-fin data pair, the tails, their capacitors and the second stage with them, device order kept so every seed keeps its draws), resized the CTLE to drive nine of them and the clock buffer for their clock pins. Its reference pair is a copy of the data pair behind the slicer input's source impedance, each first-stage tail taking one data and one reference device, and the second stage's NIL/NIR and NPA/NPB are sized with it, so that the threshold follows the DAC (docs/failures.md). The first-cut latch measured 289 mV worst at tt and attempt 2's 20.3 mV at ss. Its costs: clock to q at +-10 mV 34.5 / 36.1 ps at tt (35.5 / 37.1 for the first cut), input capacitance 6.1 fF a side in reset and 17.1 fF with the clock high (2.2 / 5.8), clock pins 8.95 / 7.00 fF (2.5 / 3.2), 62 fJ a decision at tt (27). The model's nine latches take offsets measured on nine further fixed seeds at each corner, so its margins, bathtub and jitter tolerance include them.

## Power budget

`python/stabaud/budget.py`, from block runs at the lane's activity at tt on the lane's trained codes (the
interpolators in the interpolator bench's decks, the rest of the slice behind the lane's transmitter and channel
with every instance on a supply source of its own), in the tt lane bench of the CI run named above (schematic
netlists). Its total, 0.3931 pJ/bit, is 0.3 % over the lane's measured 0.3918 pJ/bit, under the project's 0.5
pJ/bit row (energy_design) and the specification's 1.0.

| block | uW | fJ/bit |
|---|---:|---:|
| rx_term | 70.0 | 4.37 |
| CTLE, both stages (ctle) | 2063.8 | 128.99 |
| DFE latches (8 dt_latch) | 1876.5 | 117.28 |
| adaptive sampler (dt_latch) | 236.8 | 14.80 |
| selectors with their retiming latches (4 dfe_sel) | 17.2 | 1.07 |
| alpha DAC (rdac7) | 42.3 | 2.64 |
| adaptive DAC (rdac7) | 40.0 | 2.50 |
| interpolator, data I (pi_slice at pii) | 407.4 | 25.46 |
| interpolator, data Q (pi_slice at piq) | 407.5 | 25.47 |
| interpolator, adaptive (pi_slice at pia) | 395.7 | 24.73 |
| clock buffer to ck0 (clkbuf) | 112.5 | 7.03 |
| clock buffer to ck180 (clkbuf) | 112.5 | 7.03 |
| clock buffer to ck90 (clkbuf) | 110.1 | 6.88 |
| clock buffer to ck270 (clkbuf) | 110.1 | 6.88 |
| clock buffer to cka (clkbuf) | 58.0 | 3.63 |
| clock buffer to ckab (clkbuf) | 54.4 | 3.40 |
| clock buffer to cka2p, demux group A (clkbuf) | 26.0 | 1.62 |
| clock buffer to cka2n, demux group A (clkbuf) | 26.1 | 1.63 |
| clock buffer to ck2_n, demux group B (clkbuf) | 26.0 | 1.63 |
| clock buffer to ck2_p, demux group B (clkbuf) | 26.1 | 1.63 |
| divider (div2) | 23.8 | 1.49 |
| demux cells (9 demux2) | 46.5 | 2.91 |
| **total** | 6289.3 | 393.08 |

The CTLE (33 %, 2.06 mW: both stages sized for their loads) and the nine latches (34 %: 235 uW each on average, the adaptive one 237; 62
fJ a decision in the latch bench) take most of it, the interpolators 19 % (each 396 to 407 uW here: 397 to 405 in
the run of 893e028 before the code path's third copy M, 381 to 391 before their code path, 330 to 340 before their
code registers) and the clock buffers sized for the heavier latch clock pins 11 %; the
slice was 0.20 pJ/bit before the latch was scaled for its offset.

## The logic's layout

`stabaud_logic` through the stock OpenROAD-flow-scripts on asap7 (`flow/`: config.mk, constraint.sdc, a Makefile
of a page; `make flow`): the RTL into Yosys through read_slang, synthesis at the slow corner, the floorplan's and
placement's repairs at the slow and the fast corner (the kit's SS and FF Liberty of its LVT cells; none after the
clock tree, where the flow's session of both corners at once misreads the word clock's paths: docs/design.md), the SDC in ps and fF with the 2 GHz ck2,
the 500 MHz clk_word generated from it (divide by 4, on a buffer cell after deser's counter, the flow's
synthesis only), input delays on the bus from the demux and the register port, output delays on the codes to
the slice (the interpolator codes held to 0 to 400 ps after clk_word: docs/design.md, section Clocks and phases), and a 5 % derate early and late at both corners. The flow bench (`benches/flow.py`) judges the routed
design: violations from the detailed router's report, each corner's slack in an openroad session of its own with
that corner's Liberty alone on 6_final.odb with its OpenRCX parasitics, and the derate read from the SDC that the
flow used (the bench flow_sdc, `benches/flow.py --sdc-only`, reads the same derate from the SDC that the flow is
given, without a flow: the planted derate slip's bench). From the CI run of 893e028 (its flow bench folder; the logic with INIT's reset Cs at 8, alpha's jump in background, the error counter's and dLev loop's sums arranged for the word's 1 ns (docs/logic.md, section deser) and the loss-of-lock monitor's errors cause at 8 words, with the settings of flow/config.mk for the flow's run time: one site of padding between cells in detailed placement, signals on M2 to M5, M2 and M3 derated for the global route, no stage reports, no timing repair after the clock tree or the global route, the detailed router's schedule without its passes 1 and 2 and its first two passes on clips of 14 global-route cells; docs/failures.md):

| figure (flow) | value | row |
|---|---|---|
| route violations (5_route_drc.rpt) | 0 | flow_violations, at most 0: met |
| worst setup / hold slack at the slow corner (SS LVT Liberty), 5 % derate, ns | 0.1011 / 0.0455 | flow_setup_slow, flow_hold_slow, at least 0: met |
| worst setup / hold slack at the fast corner (FF LVT Liberty), 5 % derate, ns | 0.1679 / 0.0231 | flow_setup_fast, flow_hold_fast, at least 0: met |
| derate early and late, read from the SDC the flow used, % | 5 | flow_derate, at least 5: met |
| the interpolator code outputs (pii, piq, pia): worst setup / hold slack against their bound of 0 to 400 ps after clk_word, slow corner; fast corner, ns | 0.1506 / 0.1161; 0.2696 / 0.0596 | flow_pi_codes_setup_slow, _hold_slow, _setup_fast, _hold_fast, at least 0: met |
| derate early and late of the SDC the flow is given, without a flow (flow_sdc) | 5 | flow_derate_sdc, at least 5: met |
| cell area, um^2 (6_report.log) | 1,737 | |
| utilisation, % | 44 | |
| standard cells (fill and tap cells excluded) | 13,684 | |
| die | 67.0 x 67.0 um | |
| power with ck2 at 2 GHz and clk_word at 500 MHz, default activity (report_power), slow / fast corner | 2.17 / 3.19 mW | |
| the flow's wall time in CI, beside every other bench of the spec check, on 8 threads | 44.5 min for the bench, 1,921 s of CPU (37.8 min in the run of 2b7614f, 56.5 in that of ba4f6a4) | |
| the flow alone on 8 threads (`make flow` at 5cdf1d3, 2026-12-21, the unit tests and model runs beside it for about its first ten minutes) | 15.8 min (16.3 for the bench; 13.0 min at d98edfb on the smaller logic, 16.3 on 2026-12-20 and 19.4 before the routing settings) | |

![The routed logic](plots/logic_layout.png)

`plots/logic_layout.png`: the routed block from the flow's 6_final.gds, drawn with KLayout's Python module
(scripts/plot_layout.py on the 6_final.gds of the CI run of 2b7614f; drawn again from that of 893e028 it came out byte for byte
the same; `make layout-plot` draws it from `make flow`'s run). The
logic's layout claims no LVS row: OpenROAD-flow-scripts' `make lvs` does not run as installed here (on asap7 its netlist step stops with `can't read "::env(CDL_FILE)"`, and the platform gives no LVS rule
deck), so the routed block is judged by the detailed router's violation count and its timing alone. The bus's
input delay is an assumption (0.6 of the ck2 period at most, 125 ps at least: the demux's clock to q at ss taken
as under 50 ps, as the retiming latch's 26 to 31 ps, and ck2 reaching the logic in step with the demux clocks),
written with its reasons in flow/constraint.sdc; docs/failures.md tells what the first flow runs missed.

## Planted faults

Each fault is a patch in `tests/faults/` (its first lines say it is a deliberate test bug) that sign-off applies to
a copy of the project and its build; the row named must turn from passing to failing at a corner of the row, and
a crash is no catch. Each is aimed at the shortest bench and the fewest corners that catch it: a fault reruns its
row at every corner of the row, one corner after another, so the interpolator slips and the reset slip have rows
of the project's at one corner (train_time_tt, pi_step_tt, reset_alone: the specification's rows narrowed, on the
same benches, the reset test alone on a bench of its own), and the derate slip a row of the project's on a bench
that reads the flow's SDC without a flow (flow_derate_sdc). From the faults check of the CI run of 071a0ab, which
caught all six (682 s on this machine: the model bench at tt with the fault 11.2 minutes, pi_lin 7.8):

| fault | the slip | caught by | clean (tt) | with the fault |
|---|---|---|---|---|
| `fault_circuit_model` (tests/faults/pi_quadrant_select_inverted.patch) | pi_slice's second quadrant-mux level with its select inverted (k4 and k4b swapped on the sixteen gate pins of both integrators' muxes): the block runs give the model a phase table in the wrong quadrant order | train_time_tt (model), at tt | 60.1 us | 2000 us (the run's limit; ACQ timed out, no done, at the eight phases and the frequency offsets too) |
| `fault_circuit_pi_bits` (tests/faults/pi_code_bits_swapped.patch) | pi_slice's quadrant muxes with their two select bits swapped (k4 and k5 exchanged between the levels of both integrators' muxes): the quadrants in the order 0, 2, 1, 3 | pi_step_tt (pi_lin), at tt | 4.41 ps | 67.08 ps (1 reversal, INL 62.7 ps) |
| `fault_circuit` (tests/faults/ctle_msb_switch_tied_off.patch) | the CTLE's largest Cs switches with their gates tied to vss instead of cs3 | ctle_boost_highest (ctle_ac), at tt, ss, ff | 15.02 dB | 10.59 dB at ff, 10.66 at ss, 11.65 at tt (caught at ss and ff: code 7 of the resized CTLE still boosts 11.65 dB at tt) |
| `fault_logic` (tests/faults/logic_pd_early_late_swapped.patch) | the phase detector's early and late votes swapped | logic_bench (logic) | 0 failures | 14 failures |
| `fault_logic_reset` (tests/faults/logic_scratch_no_reset.patch) | the SCRATCH register left out of the reset branch | reset_alone (reset: the reset test alone) | 0 outputs | 32 outputs unknown |
| `fault_layout` (tests/faults/layout_sdc_derate.patch) | the flow's SDC with its derate a decimal place off (0.995 / 1.005) | flow_derate_sdc (flow_sdc: the SDC that the flow is given, read without a flow) | 5 % | 0.5 % (the flow would still route and meet timing: the run of a6b4406, whose faults check reran the flow, 17.6 minutes) |

The model and logic benches report a lane that does not train as figures (the model bench prints train_us as its
run's 2000 us limit, a lower bound, and drift_bits 0) and failed checks, not as a crash (docs/failures.md). The
swapped select bits were tried first as the interpolator slip of the model's row and set aside when the model
still trained on such a table at 10 of 16 lock phases; the interpolator's linearity bench catches them (at tt:
`signoff sim` of pi_lin on a patched copy, then this faults check), so they are a planted fault of their own.

## Datasheet

`docs/datasheet.md` is written by `scripts/datasheet.py` from one sign-off run's folder (`make datasheet
RUN=<folder> COMMIT=<commit> DATE=<date>`): what the IP is, its features and modes, the key figures min / typ / max
over corners with their limits, ports and supplies, the register map (read from docs/logic.md), the logic's
layout, the trained codes, then the run's whole table (every row at each corner with its limit, source and status)
and what is not met. It formats the run's report and the benches' summaries and judges nothing; a figure missing
from the run is printed as "not in this run". The committed one is written from the folder of the clean-clone CI
run of 071a0ab (`make datasheet RUN=<its build/signoff/stabaud> COMMIT=071a0ab DATE=2026-12-24`), whose verdict was
SIGNOFF PASS. `plots/jtol.png` comes from the same run (jitter tolerance against frequency, scripts/plot_jtol.py,
which reads the model benches' folders); `plots/logic_layout.png` is drawn from the run of 893e028's 6_final.gds
(scripts/plot_layout.py; the logic and its flow are the same since), `plots/bathtub_ss.png` from the ss lane
bench's bathtub.csv of the clean-clone CI run of 7a84a5c (scripts/plot_bathtub.py), and `plots/eye_tt.png` and
`plots/train_trace.png` from its tt lane bench: every figure of the lane and model benches at every corner of the run
of 071a0ab is that run's, line for line. Both runs had nothing beside their clones, so the lock check is not
applicable in the datasheet's verdict line (section Results).

## Cost of a run

The clean-clone CI run of 071a0ab (2026-12-24, 8 cores, empty HOME, nothing beside the clone, CI=true; `make -j4
test` of the working tree at nice 5 beside it for 19 minutes from minute 124) took **10,366 s (173 minutes)** on
this machine: `signoff run -j 32` its spec check 9,638 s for **74,206 core-seconds** (the CTLE decks' CPU not
recorded) and its faults check 682 s for 4,866; `make -j4 test` ran beside the spec check at nice -10 and passed (953
tests). The clean-clone CI run of 7a84a5c had taken 11,947 s (spec check 10,230 s for 78,601 core-seconds, faults
check 1,686 s), and the CI run of 7f2fd4f did not end within CI's 10,800 s. This machine is slower than the one of
the earlier runs: the benches that no change touched took 1.6 to 1.7 times their CPU in the run of 893e028 (the
latch offset bench 178 to 181 s here against 114 to 116 there), so the run is not comparable minute for minute with
those of before 2026-12-23. **Under CI's 10,800 s by 7 minutes, over the 120 minutes the project holds CI to, over
the 60 aimed at by 2 and more than five times the specification's aim of 30 minutes.** From the run's folders
(`make timeline RUN=<its build/signoff/stabaud>`: scripts/costed.py writes each command bench's start, end, wall
and CPU into its folder; the CPU of a bench counts every process under it):

| runs (spec check) | start, min | end, min | wall, min | CPU, s each |
|---|---|---|---|---|
| ctle_ac at tt, ss, ff, ss wires 2x (decks: sign-off runs them, no CPU recorded) | 0 | 0.7 to 2.8 | 0.7 to 2.8 | |
| reset (the reset test alone), flow_sdc (the flow's SDC read) | 0 | 0.2 to 0.4 | 0.2 to 0.4 | 1 to 2 |
| logic | 0 | 14.8 | 14.8 | 165 |
| latch_offset at tt, ss, ff | 0 | 21.6 to 22.2 | 21.6 to 22.2 | 178 to 181 |
| dfe_timing at tt, ss wires 2x, ss, ff | 0 | 51.2 to 56.5 | 51.2 to 56.5 | 430 to 489 |
| pi_lin at ss, tt, ff (2 ps code decks) | 0 | 61.7 to 65.8 | 61.7 to 65.8 | 1,312 to 1,500 |
| flow | 0 | 80.3 | 80.3 | 3,397 |
| lane at tt 20 Gb/s, ss, ss wires 2x, tt, ff | 0 | 129.3 to 151.1 | 129.2 to 151.1 | 4,049 to 5,530 |
| pi_change at ss, tt, ff | 0 | 142.7 to 144.1 | 142.7 to 144.1 | 6,890 to 7,331 |
| model at ss, tt, ff (at nice 5) | 0 | 152.5 to 160.6 | 152.4 to 160.6 | 6,009 to 6,942 |

| runs (faults check) | start, min | end, min | wall, min | CPU, s |
|---|---|---|---|---|
| fault_logic_reset: reset; fault_layout: flow_sdc; fault_circuit: ctle_ac at tt, ss, ff | 160.8 | 160.8 to 161.0 | 0.0 to 0.3 | 1 to 3 |
| fault_logic: logic | 160.8 | 165.6 | 4.9 | |
| fault_circuit_pi_bits: pi_lin at tt | 160.8 | 168.6 | 7.8 | 1,640 |
| fault_circuit_model: model at tt | 160.8 | 172.0 | 11.2 | 2,816 |

- What the run of 7a84a5c cost and what changed (Design failures, section CI past its limit): pi_lin's code decks
  at the block runs' 2 ps (its CPU 1,312 to 1,500 s a corner against 2,259 to 2,357; its figures within 0.033 ps);
  the code-change bench's two-group steps across the sampler's window (278 and 270 changes a corner against 310 to 318);
  the lane and model benches' front end fitted at the Cs codes that their model runs reach (6 to 8 of 16 in the
  lanes, 7, 7 and 10 in the models, every figure the same as where all 16 were); and more processes a bench, those
  beyond its count before at a lower priority, which took the faults check from 28 minutes to 11.
- The spec check is bound by the machine's throughput: every run starts at once (-j 32), and its 74,206
  core-seconds are 154.6 minutes of eight cores against its 160.6 of wall. Its core-seconds fell less than its
  work: the same decks took more CPU each in this run (the code-change bench 6,890 to 7,331 s for 278 changes against
  7,314 to 7,561 for 318), where some 120 processes shared the cores. In this run a run's lower priority held for its
  whole run: the model benches' clock load modulation runs started so at the spec check's start were still running
  two hours in, their corner sets waiting on them (written at 123 to 126 minutes), and the model at ff ended the
  spec check. The commit after it sets such a run back to its bench's priority as soon as a place at it frees, and
  runs pi_lin and the code-change bench at nice 5 beside the lanes, whose block runs and transistor decks are one
  chain each (the decks started 71 to 82 minutes in); no clean-clone CI run of it ended within this work.
- The longest benches' time-outs are 240 minutes (signoff/stabaud.toml); the DFE timing bench's runs and the lane's
  transistor run have guards in seconds of 10,800 and 14,400 s (in the run of 002d073 the DFE bench's 3,600 s
  stopped its runs).
- The interpolator is the largest share that a bench could win back: 798 devices in every interpolator deck
  (pi_lin's 64 codes, every block-run set's, the lanes' three), about 650 of them its code path's registers, and the
  code-change bench's 270 to 278 changes a corner. On a machine of two cores the run would take about four times
  as long.

## Run it

On a machine with ngspice 45, xschem 3.4.7, Icarus Verilog 13, Verilator 5.046, Yosys with read_slang, OpenROAD
with OpenROAD-flow-scripts and its asap7 platform under `$FLOW_HOME`, the ASAP7 kit
under `$PDK_ROOT` (both variables must be set; no default path is assumed), Python 3.11 and `signoff`:

    make -j4 test                  # unit tests, the channel check, the logic's lint, testbenches and reset test
    make lane                      # at tt: block runs, the model trained by the logic, then the transistor lane
    make signoff                   # the whole sign-off (all benches at every corner, the flow, the faults)

`make lane CORNER=ss` runs another corner; `make model-bench`, `make logic-bench`, `make dfe`, `make ctle` and
`make pi` run the other benches; `make train CORNER=tt LENGTH_CM=N` (N from 5 to 80 cm) trains the model on the
committed parameter set taken at that length, or on one made first by block runs at that length into build/, and
prints done with train_us and the codes, or failed with the step that timed out; `make model-params CORNER=tt` makes such a
set from block runs (`tests/cases/model_params_tt.txt` and the lossy `model_params_tt_lossy.txt` are made by it);
`make model-speed` prints the model's speed; `make flow` runs the logic's OpenROAD flow and its bench, `make
layout-plot` draws `plots/logic_layout.png` from it; `make datasheet RUN=build/signoff/stabaud COMMIT=<sha>`
writes `docs/datasheet.md` and `plots/jtol.png` from a sign-off run's folder; `make lint`, `make rtl-test`, `make reset-test` check the logic;
`make plots` draws `plots/channel_loss.png`, and from the run of `make lane` `plots/eye_tt.png` and
`plots/train_trace.png`; `make latch-offset CORNER=ss` runs the latch offset bench; `make budget` the power
budget at tt on given codes; `make ctle-linearity` the CTLE at the pads' swing on long runs, computed at the corner from the bench
transmitter and channel (780.4 mVppd at tt, 836.3 at ss; not a row: 0.94 dB of compression and 5.9 % THD at tt, 1.46 dB
and 8.4 % at ss, the first stage's tails 29.6 / 47.0 mV into triode at the swing's peaks, docs/failures.md); `make eye-scan CORNER=ss`
the eye monitor's scan on transistors and `plots/bathtub_ss.png`; `make wires-table RUN=build/signoff/stabaud`
the table of the slow corner with and without the doubled wires; `make help` lists every target. `make timeline RUN=build/signoff/stabaud` prints a sign-off run's timeline (section Cost of a run). `.ci/run` is
what CI runs: it installs what it uses, builds the netlists, runs `make -j4 test` beside `signoff run -j 32` on
each configuration in `signoff/` (every run of the spec check at once), and prints `signoff/pending`.

`signoff` is a tool this project needs and does not contain: it judges every bench figure against the
specification's rows (`signoff/stabaud.limits.toml`, a locked copy). Only a last line of SIGNOFF PASS is signed
off; SIGNOFF OPEN means that everything that failed is on the pending list.

## Codes: trained by the logic on the model

The lane bench (`benches/lane.py`) runs, in its own folder at each corner: the block runs
(`python/stabaud/blockruns.py`: the front end of transmitter, channel, termination, CTLE and nine clocked latch
loads fitted at each Cs code that the training reaches, the training run again until every Cs in its trace was
fitted, the latches' clocked input load, the interpolators' delay against code through their
clock buffers, the latch's effective sampling instant and its threshold against its DAC, the DAC steps, the front
end's noise; docs/model.md, section Front end), the model with the real logic from reset to done, and then the
corner's whole transistor deck at the codes that the logic found (Cs, α, pii and piq = pii + 16, pia, dLev and
its sign). The model's eye at the same codes and sampling instant is compared with the transistors'
(`eye_error_pct`). The transistor lane runs without device mismatch: its nine latches, like every other device in
it, are nominal. The mismatch is carried by the latch offset bench (30 fixed seeds, a delvtrand on every device of
the latch) and by the model, whose nine latches take offsets measured on nine further fixed seeds at the corner
(section Margins). `tests/cases/lane_codes.toml` and `make sweep-codes` (a sweep of the transistor front end at
tt) remain as a reference only.

## The logic and the model

`docs/logic.md` gives the logic's modules, the training flow with its time-outs, and the register map;
`docs/model.md` gives the model's equations, its parameter file, the harness's modes (train, codes, drift,
jtol, script) and how the jitter tolerance estimate reckons its BER. The logic lints clean in Verilator
`-Wall`, compiles in Icarus, and synthesises in Yosys (read_slang) with no latch (`make lint`); its flow through
OpenROAD is in the section The logic's layout.

## Blocks

The figures below come from the sign-off benches named (schematic netlists); docs/failures.md tells what each
cut missed and docs/design.md gives each block's targets.

| block | devices | figures | in the lane |
|---|---|---|---|
| `rx_term` | 0 (R, C) | 50 ohm a side, common mode 5/7 vdd from a 7 kohm divider, 1 pF (element values) | sets the CTLE's input common mode |
| `ctle_stage` x2 | 13 each | sizes as subcircuit parameters, each instance sized for its load: the first stage x1.5 of the first cut (144-fin pair and tails, 400 ohm loads, 800 ohm Rs, 30 fF Cs unit), the second x3 (288 fins, 200 / 400 ohm, 60 fF); boost at 8 GHz over DC at the lowest and highest code with five of the nine latches held with their clock high (`ctle_ac`, table above); tails in saturation at every corner (least Vds - Vdsat 55.8 mV at ss); 2.97 mA at tt | the logic trains Cs from 8 down by line thickness (docs/logic.md: at Cs 10 and above the phase detector holds a false lock at the start's alpha) |
| `dt_latch` x9 | 33 | double-tail latch with a tail-capacitor first stage, a 288-fin data pair and a reference pair like it behind the slicer input's source (198 ohm, 80 fF), each first-stage tail taking one data and one reference device, so that its threshold follows refp - refn to the DAC's end (gain 0.985 to 1.000 over codes 8 to 120 at tt, ss and ff: circuits/dt_latch.sch); offset and its 1-sigma over 30 seeds (`latch_offset`, table above); sampling instant at +-alpha and 10-90 % window and the threshold table from the block runs | decides 10 mV in 34.5 / 36.1 ps at tt, over the 30 ps target; 6.1 fF a side of input capacitance in reset, 17.1 fF with the clock high; clock pins 8.95 / 7.00 fF; about 62 fJ a decision at tt (the offset bench at tt, 2026-12-22, schematic netlists) |
| `dfe_sel` x4 | 20 | the selector and its retiming latch: wrong bits of d and e 0 at every corner and at ss with the wire loads doubled (`dfe_timing`, table above) | docs/design.md, section The loop-unrolled DFE and its timing |
| `rdac7` x2 | 40 | 2 vdd/700 a code by design; the volts a code measured by the block runs | alpha and the adaptive threshold |
| `pi_slice` x3 | 798 | reversals, worst step and INL (`pi_lin`, table above); no edge lost or added and no register holding a mix of two codes when the code steps (`pi_change`, table above, at eight instants across the period, 1 ps apart across the span where the code sampler samples, 0.25 ps apart across its window at each quadrant boundary, and 0.5 ps apart across it with the bits in two groups 400 ps apart): each of its two integrators takes the code from a register of its own, clocked as that integrator's lag phase rises, and only a code on which three samples of the pins a period apart agree, the newest a period old (circuits/pi_slice.sch) | the data phase from the CDR, the adaptive phase from the adaptation; a jump of several codes down across a quadrant boundary can lose an edge (docs/design.md, section Clocks and phases) |
| `clkbuf` x10 | 4 | 20-80 % edges into five clock pins of the latch scaled for its offset row (`pi_lin` under signoff sim, 2026-12-19): 10.1 / 10.0 ps at tt, 13.7 / 13.1 ps at ss, 8.3 / 8.2 ps at ff, 14.8 / 14.3 ps at ss with the wire loads doubled, against the 15 ps target | |
| `div2` | 24 | master-slave divider of ck0; the lane bench gives it a power-up state | |
| `demux2` x9 | 50 | setup and hold margins of the DFE's d and e (`dfe_timing`'s details) | |

Against "Stabaud blocks and ports", `dfe_sel` has three more ports, `ck ckb r` (its retiming latch), for the
reasons in docs/design.md, section The loop-unrolled DFE and its timing. `div2` has the page's ports, with the
master pair `qq_p qq_n` that moves 125 ps before the slave's, so that the four DFE phases can be demultiplexed on
two 2 GHz pairs.

The lane bench gives the three interpolators' output latches and code paths (each bit at its code), the
divider and two of the selectors' retiming latches a power-up state (an initial condition): with the bench clocks
static at t = 0 the operating point otherwise lands on their metastable points and does not solve.

## Where things are

| path | what |
|---|---|
| `circuits/*.sch` | the nine leaf blocks as xschem schematics, devices wired in their topology; each sheet's text gives its topology and the reason for each size |
| `circuits/ctle.spice`, `circuits/rx_slice.spice` | SPICE written as text (not drawn in xschem) above the leaves, with the route wire loads |
| `xschem/` | the project's xschemrc and ASAP7 device symbols (with junction area and perimeter from the fins) |
| `rtl/` | the logic, one module a file; `tests/rtl/` its testbenches and the Icarus reset test |
| `model/` | the real-number model, one block a file, around the real logic |
| `benches/` | the channel, the CTLE, interpolator linearity and code-change, latch offset, DFE timing, lane, model, logic and flow benches |
| `python/stabaud/` | bench parts (PRBS, transmitter, clocks, codes), the ngspice runner, the interpolator benches' decks and the code-change count, the block runs and their latch and sigma decks, the front end's fit, the latch offset search, the power budget, the model's runner, the lane's deck and measurements, the flow's report readers |
| `scripts/` | the channel fit and plot, the model parameter sets, the lane step comparison, the code sweep, the eye, training and bathtub plots, the eye monitor's scan, the CTLE's linearity, the wires table, the datasheet, the jitter tolerance and layout plots |
| `tests/python/`, `tests/cases/` | unit tests of our own measurements, bench parts and model; our parameter sets and codes |
| `flow/` | the logic's OpenROAD flow: config.mk, constraint.sdc (ps and fF), the tree and timing scripts, a Makefile |
| `tests/faults/` | the planted faults, a patch each |
| `signoff/` | the sign-off configuration, the locked limits, the pending list |
| `docs/datasheet.md` | the datasheet, generated by scripts/datasheet.py from a sign-off run's folder |
| `docs/design.md`, `docs/logic.md`, `docs/model.md`, `docs/failures.md`, `docs/attempts/` | the contract between the blocks; the logic and its registers; the model; each design failure with its cause and fix; the recorded attempts on a row still missed |
