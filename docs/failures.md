# Design failures: what failed, its cause, its fix

A dated log of the failures met while designing Stabaud. Figures come from ngspice decks run outside sign-off on the
schematic netlists unless a line says otherwise.

## 2026-12-18: first landing (the whole lane on first-cut transistors)

### Demultiplexing the four DFE phases on one 2 GHz clock
- What failed: a plan with one 2 GHz clock for all nine demux cells. On paper, no sampling instant holds all
  four phases' selector outputs: an ambiguous bit (h = 0, l = 1) makes `d` of phase k follow phase k-1's `d`,
  so `d` holds its bit for only about 187 ps, and the four phases' windows are 62.5 ps apart. A clock and its
  complement have their edges at the same instants modulo 250 ps, so they give one instant.
- Cause: the loop-unrolled selector chain of a quarter-rate DFE shortens each phase's valid window by a UI.
- Fix: `div2` is a master-slave divider with both latches' outputs brought out; the master pair moves 125 ps
  before the slave pair. Phases 0 and 1 and the adaptive sampler are demultiplexed on the master pair, phases 2
  and 3 on the slave pair (docs/design.md, section The loop-unrolled DFE and its timing).

### Channel ladder (bench part)
- What failed: skin loss in the series arms and dielectric loss in the shunt arms alone, with L and C cut 13
  to 40 times: the branch capacitance came out as large as the section's, return loss was -16 dB at 1 GHz
  (-27 dB for the line it stands for) and the loss was about 1 dB off at 4 to 8 GHz.
  Cause: the loss branches of a shortened section no longer matched its impedance.
  Fix: each shunt arm is the exact dual of its series arm (R||L skin pairs against series-RC branches), which
  keeps each section at 50 ohm.
- What failed: with all six loss sections before the lossless T line, the loss rippled by 0.2 dB above 12 GHz.
  Cause: the lossless line sent the receiver pad's reflection back unattenuated.
  Fix: three sections at each end of the T line.

### rdac7
- What failed: a voltage-mode R-2R ladder whose legs switch between divider rails (common mode and 128 mV
  above it): 3.8 LSB INL at 50 uA of divider current and 1.0 LSB at 200 uA, by a linear nodal estimate.
  Cause: the ladder loads the divider taps with a conductance that depends on the code.
  Fix: legs switched by inverters to vdd and vss, with attenuating resistors that set the common mode at 5/7 of
  vdd and 2 mV a step; INL 0.003 LSB at tt and 0.10 LSB at ss (the block's own check decks run outside sign-off, schematic netlist).
- What failed: 50 fF of decoupling on each output gave 114.5 mV pp of ripple under a 10 fF, 0-to-vdd kick at
  4 GHz. Cause: a kick is a charge division, which the output resistance can't reduce. Fix: 10 pF on each
  output (0.7 mV pp under the same kick). The kick is harsher than a latch's reference gates give; the
  capacitor can shrink with a measured kick.
- What failed: long transients with steps over about 5 ps aborted with "timestep too small" at about 10 ns.
  Cause: trapezoidal integration on ASAP7 devices. Fix: the DAC's settling decks use 1 ps steps.

### CTLE
- What failed: the first cut (input pair of 64 fins, Rs 1200 ohm, Cs unit 9 fF) gave 10.85 dB of boost at ss
  and 10.99 dB at ff at code 15, under the 11 dB of the specification's CTLE row.
  Cause: too little degeneration ratio; at ff the smaller Rs·Cs left the zero too high, at ss the output pole
  was low. Fix: input pair of 96 fins, Rs 1400 ohm, Cs unit 10 fF: 15.0 dB at tt, 14.8 dB at ss and ff
  (ctle_ac, schematic netlists).
- What failed: Cs switches of 4 fins a unit cost 1.7 dB of boost at ss. Cause: about 1.3 kohm of on-resistance
  in series with the bank. Fix: 8 fins a unit (660 ohm at tt, a pole at 24 GHz).

### pi_slice and clkbuf
Figures from runs outside sign-off of the interpolator bench's own code decks (benches/pi_lin.py, the latch clock pins as
capacitors), schematic netlists, unless marked.
- What failed: the latch that makes the output never set (tt, first integrator). The set pulse was a NOR of the
  slowly falling integrating node and its triple-inverted copy: it reached only 0.47 V. The 24-fin precharge
  also left the node at 0.53 V. Cause: a pulse made straight from a ramp of about 5 mV/ps is too short and
  too weak. Fix: a comparator inverter first, then a NAND pulse with two 1 fF delay capacitors in its 1-fin
  chain (15 to 40 ps), an SR latch of NANDs, and an 80-fin precharge.
- What failed: steps within a quadrant grew with the code at ss, near a reversal at the boundary (0.37 ps).
  Cause: the node was not refilled within the 62.5 ps reset window at ss (0.627 V after code 0, 0.653 V after
  code 15), so each cycle started where the last crossing left it. Fix: the precharge driver's pull-down
  16 fins and an 80-fin precharge PMOS; steps 3.3 to 4.1 ps at ss.
- What failed: a 96-fin precharge with a slow driver pull-up gave 3.5 ps steps in a quadrant and 9.6 ps at the
  boundary at tt, over the 9 ps of the interpolator row. Cause: the precharge turned off 15 to 25 ps after
  the leading units turned on, and supplied part of their charge, so the leading edge counted as later than
  it is. Tried: the precharge gated by the leading units' own line (the node reached only 0.5 V at ss); a
  feedback pull-down on the node (it fought the precharge); equal dummy loads on both unit lines (worse).
  Fix: an 8-fin pull-up into 80 fins, and no dummy load: the lagging line's one extra NAND input (about 2 ps)
  partly makes up for the overlap. Boundary step 5.5 ps at tt (pi_lin under signoff sim).
- What failed: clkbuf edges of 20.3 / 21.0 ps at ss with a second inverter of 10/7 fins, over the 15 ps target
  of the block budget. Fix: 16/11 fins; 12.6 / 14.0 ps at ss (pi_lin under signoff sim).
- What failed (the lane at tt and ss): the bus did not follow the bits sent (about 47 % wrong at the best
  alignment), though the slicer input was open by more than 190 mV at every ck0 crossing and the same lane
  with an ideal interpolator in its place had carried data. Cause: out_n fell one NAND delay (12 ps at tt,
  18 ps at ss) after out_p rose, so each latch's clkb fell that late after its clk rose; a double-tail latch
  whose second stage starts after both first-stage nodes have run down decides at random. Fix: each set
  pulse also pulls the other output down through an 8-fin NMOS (six devices, 148 in all): skew 0.5 ps and
  duty 50.0 % at tt, steps and INL unchanged (pi_lin under signoff sim).
- What failed (bench): pi_lin stopped with "cells.spice holds no .subckt pi_slice". Cause: the netlist that
  sign-off passes is a file of .include lines, and the bench searched only its own text. Fix: the bench reads
  the included files before it checks the ports.

### dt_latch, dfe_sel, div2, demux2: the block check before the lane
Check decks of each block, run outside sign-off, at tt, ss and ff (ideal clock and data sources), schematic netlists.
- What failed: the four schematics' texts did not describe the circuits (sizes that differed from the
  devices, placeholders, timing figures that a bench did not reproduce, and a claim that the divider starts
  from a definite state with its clock low at DC, which is false: its slave then sits at its metastable
  point, q_p = q_n = 0.34 V at tt, and resolves in 268 ps). Fix: texts rewritten from the netlists and the
  measured figures; no device changed.
- What failed: dfe_sel's sel-to-d delay is 18.1 to 21.1 ps at ss, over its 15 ps target (tt 12.6 to 14.7 ps,
  ff 9.3 to 10.9 ps). Cause: sel is a selector output that drives 24 fins of transmission-gate gates and the
  sel inverter. Tried at ss: gates and inverter 4+4 fins, 20 to 23 ps; 6+6, 17 to 20 ps; 8+8, 16 to 18 ps;
  12+12 with a 6-fin inverter, 15 to 18.5 ps. Fix: none; the sizes stay 6+6 with a 3-fin inverter. The sel
  path sets only the end of a phase's valid window, the h and l path (7.5 ps at ss) its start, so the demux
  timing of docs/design.md holds; a buffered sel is the change if the target has to hold.
- Open: the data latch's input devices of 10 fins (sigvt_fin / sqrt(10) = 8.2 mV each, four of them in the
  threshold) give about 16 mV of 1-sigma offset by arithmetic on the sizes (not simulated), against the 12 mV worst-case row; the latch
  offset bench that will measure it is not built yet.

### The lane
- What failed: the lane's operating point (ngspice: "Transient op failed, timestep too small", every node
  NaN), though the front end alone solved. Bisection by removing blocks (each removed block's outputs held by
  1 Mohm): the point solved without the divider or without the demux cells, not with both. Cause: with its
  clock low at DC the divider sits at its metastable point, and the demux cells it clocks then leave the
  solver no solution. Fix: the lane bench gives the divider a power-up state (`.ic` on its two output pairs,
  slave low and master high, as it holds with its clock low), as a divider with no reset needs.
- What failed (bench speed, not kept): the KLU solver ran the lane 2.4 times faster but stopped at 2.7 ns with a
  singular matrix at the internal drain node of a clkbuf device. A 2 ps largest step ran it 1.8 times faster,
  but changed the errors of a trial run at a badly placed phase from 5 to 8. Fix: the lane keeps ngspice's
  default solver and a 1 ps step (sign-off runs the corners side by side).
- What failed: the lane takes 21 to 26 minutes of one core a corner (the five sign-off runs side by side, 24.5 ns
  at 1 ps steps; 19.6 ns at 20 Gb/s), over the 10 minutes aimed at. Cause: about 1,380 BSIM-CMG devices (nine
  demux cells 450, three interpolators 444, nine latches 279), each evaluated at every step, about 3.4 Newton
  iterations a step. Fix: none yet; the sign-off bench allows 90 minutes. The demux cells are the first place
  to save devices.

### The channel (2026-12-19)
- What failed: the channel's pulse test compared the deck's transient with the inverse FFT of the same deck's
  .ac response, so a wrong channel passed it: a doubled skin resistance and a missing section both did.
  Cause: the test checked the simulator's two analyses against each other, not the channel against the line it
  stands for. Fix: the test compares the deck's transient pulse with the pulse of the distributed RLGC line the
  fit targets (its S21 from the RLGC per metre, the pads and the 50 ohm ends, through an inverse FFT) and with
  that line's |S21| at minimum phase (a causal response with the same loss); a doubled skin resistance and a
  missing section each fail it (tests/python/test_channel.py), and the generator's check of the deck's text
  runs in `make test`. Measured: the target line's own pulse leads the deck's (peak 2.5 % higher and 2 ps
  earlier, largest difference 0.088 of its peak) because its roughness factor scales the conductor's
  impedance without the phase that causality ties to it; the causal response lies within 0.0032 of the
  deck's peak everywhere.
- What failed: scaling every element of the loss sections with the channel's length, L and C included, gave
  32.7 dB at 8 GHz at 40 cm, where the line scaled is 29.7 dB (analytic, scripts/fit_channel.py). Cause: each
  lumped section gets twice the L and C, and its cut-off falls from 57 to about 29 GHz. Fix: len_cm scales the
  sections' loss elements (R0, the skin pairs and their duals) and the whole delay, the sections keep their own
  L and C, and the T line takes the delay that scales: 7.57, 15.00 and 30.54 dB at 8 GHz at 10, 20 and 40 cm
  (ngspice .ac of the deck).

### The lane's measurements (2026-12-19)
- What failed: several known-answer tests of the measurements could not catch a factor of 2: pytest.approx's
  default absolute tolerance of 1e-12 is larger than a value in femtojoules or picoseconds (an energy of 87.5 fJ
  a bit passed with any value under 1 pJ, a doubled pin capacitance passed). Cause: values in SI units compared
  without abs=0. Fix: every such comparison gives its own absolute tolerance; each slip (a doubled pin
  capacitance among them) was applied to a scratch copy and seen to fail a test.

### Logic data path
- 2026-12-19. What failed: tb_deser's reset check reported unknown outputs while every output read 0. Cause:
  Icarus 13's `$isunknown` returns 1 for a 73-bit concatenation of nets that holds no x (a 64-bit one read right).
  Fix: the data-path testbenches test for x and z with a reduction XOR (`(^v) !== 1'bx`) instead.
- 2026-12-19. What failed: tb_prbs_check found PRBS7's bit and error counts still in the counters after a change
  of sel31 and the lock on PRBS31. Cause: the counters were zeroed only by reset and clear. Fix: a change of sel31
  zeroes both counters (and drops lock); an automatic relock after a loss of lock still keeps them, so the errors
  of a slip stay counted.
- 2026-12-19. What failed: two words written into tb_pattern_pd (a late 011, and one-UI pulses) expected one vote
  and none, and the detector gave two and one. Cause: the testbench: each word also held a 100 pattern centred on
  the boundary with the previous word. Fix: the expectations count the boundary pattern (two late votes), and the
  pulse case repeats 0101 words, which make no boundary pattern.

### The real-number model (2026-12-19)
- What failed: the model's first build warned (Verilator IMPLICITSTATIC) on 20 declarations with an initial
  value inside `always` blocks: the largest sampling instant of a cycle and the bench clocks' extra delay,
  among others, would have kept their first cycle's values. Cause: such a variable is static in
  SystemVerilog, so its initialiser runs once at time 0. Fix: every such declaration is `automatic` (before the
  first run).
- What failed: the model's status check read the sequencer in states 10 and 13 right after reset. Cause: the
  harness changed the register port at the rising edge of clk_word, where it also sampled the status register,
  and under Verilator's timing scheduler the sample saw the new address (the time-out register's bits). Fix: the
  harness drives the port at clk_word's falling edges and samples the status at its rising edges.
- What failed: a parameter value written `12x` was read as 12 and the next value reported garbled. Cause:
  `$fscanf("%f")` takes a numeric prefix. Fix: each value is read as a token and checked whole as a decimal
  number before conversion (model_pkg, is_number); the test garbles a value and expects that item named.
- What failed: a script's phase drift, stopped with `phase_drift 0`, snapped the bench clocks back by the whole
  drift. Cause: the extra delay was computed from the rate and the bits since the drift began. Fix: the drift is
  integrated cycle by cycle, so a change of rate keeps the phase reached.

### Block runs for the model's parameters
- 2026-12-19. What failed: the front end's `.noise` run stopped with "Noise input source vtx_p has no AC value"
  and "run simulation(s) aborted", and wrote no spectrum. Cause: ngspice's `.noise` needs an AC value on the
  input source that it names, and the transmitter's source is a PWL with none. Fix: the noise deck gives the
  transmitter's p-side source `AC 1` (the output noise does not depend on it); the run's integral of the
  spectrum is checked against ngspice's own onoise_total (within 0.05 % at tt).
- 2026-12-19. What failed: a front-end run that included build/netlist/{cell}.spice by path stopped with "Could
  not find include file .../rx_term.spice". Cause: build/netlist/ was being rebuilt (`make netlist`) while the
  runs went on. Fix: scripts/make_model_params.py copies the leaf netlists' text into its own run folder (as
  sign-off's cells.spice) before the first run.
- What failed: the known-answer tests of mode codes passed with three slips applied to a scratch copy of the
  model: the alpha DAC's step doubled, the -alpha latches given +alpha, phase 2 clocked from ck0 one half period
  on instead of ck180 (the synthetic set's ck180 is 3 ps later); only the error-rate estimate's test failed.
  Cause: the margins were reckoned from the alpha code and dac_step, not from the latches' own thresholds, and
  the eye, the worst over the four phases, hides a change in a phase that is not the worst. Fix: the margins
  come from the margins of the latches that the DFE selected (the DAC's output, the latch's offset), and mode
  codes prints each phase's eye, which the tests compare too. Each of the three slips and a fourth (the pulse
  read one sample late) now fails four or more of the nine tests of tests/python/test_model_eye.py.

### Logic control: dlev_loop, adapt (2026-12-19)
- What failed (tests/rtl/tb_adapt.sv, a word-level stand-in of the adaptive sampler with a residual tail that
  falls 2 codes a Cs step): the same channel, trained twice, ended once at Cs 6 and once at Cs 15 (the thickness
  at Cs 14 read 49.70 codes against 49.27 at Cs 15). Cause: the maximum and minimum filters (1/4 code up,
  1/128 code down) were not settled after 2048 words started from the average: near the top of the level's
  spread they rise by under 0.01 code a matching sample. Fix: steps of 1/2 and 1/64 code (the same ratio, so the
  same 3 % quantile), 4096 words a measurement with the last 2048 averaged; both runs end at Cs 6.
- What failed (the same bench, a residual falling 1.2 codes a Cs step): the flow stopped at Cs 15 instead of
  Cs 0 (thickness 50.45 codes at Cs 15 at offset 8, 51.71 at Cs 14 at offset 7). Cause: the sign-sign averages
  of 011 and 110 are medians of a lumpy distribution, so the crossing search lands a code either way; a code of
  measuring phase moves the thickness by about 2 codes, as much as one Cs step gains. Fix: the search keeps the
  last Cs's offset while the crossing still lies within one code of it; the flow then ends at Cs 0 (16 Cs
  evaluated), and the first cases are unchanged.
- What failed (tests/rtl/tb_stabaud_logic.sv): Icarus ran the top with its bit-level stand-in at 340 words a
  second, so one training at the product's measurement lengths took over 10 minutes. Fix: the top takes the
  adaptation's lengths as parameters (defaults the product's) and the bench shortens them and starts at Cs 12;
  the product's lengths run in the logic bench on the real-number model.
- Open (the logic bench on tests/cases/model_params_tt.txt): training ends in done at 143.8 us with Cs 15 and
  alpha 63, error-free, but STATUS.dlev_sat is set: the 011 level at the crossing is above the adaptive DAC's
  127 codes (254 mV of its output), so Vamp reads the DAC's end (alpha = 63 codes, the most that Vamp / 2 can
  give) and the maximum side of the thickness is clipped; the flow stopped after Cs 14. A larger dLev step (rdac7 of the
  adaptive sampler) or less swing at the slicer would let the flow measure what High-Speed Baud-Rate Clock and
  Data Recovery, section 3.4 Part 1: CTLE Adaptation, measures.

### dfe_sel, rx_slice: the loop-unrolled DFE's ring of selectors (2026-12-19)
Figures from the DFE timing bench (benches/dfe_timing.py: the slice's eight DFE latches, four selectors, alpha
DAC at code 25, latch clock buffers, divider and its buffers and nine demux cells with their route loads; the
slicer input through 600 ohm a side with a first post-cursor equal to alpha; 292 bits compared, 145 of them
ambiguous), transistors; the circuit before the fix run by the same bench code on its own netlists.
- What failed: with alpha above zero the bus went wrong on runs of ambiguous bits. Before the fix: tt 6 wrong
  bits of d and 8 of e in 292 (phase 0: 4 and 6, phase 2: 2 and 2; phases 1 and 3 none), ff 11 and 11 (phase
  0: 7, phase 2: 4), ss none but with a setup margin of 0.6 ps and a hold margin of 0.3 ps at phase 0's demux.
  Every wrong bit of d was the last of three ambiguous bits in a row (4 of 15 such bits on phase 0 and 2 of 11
  on phase 2 at tt, 7 of 15 and 4 of 11 at ff).
- Cause: sel of phase k was d of phase k-1, so the four selectors formed a ring: a new decision of phase k+1
  re-selected the bits that phases k+2, k+3 and k still held wherever they were ambiguous (h = 0, l = 1), and
  phase k's d flipped about 62.5 ps + latch + selector + 3 sel-to-d after its own clock (133 ps at tt, 165 ps
  at ss on the block sheets' figures), before the demux of phases 0 and 2 took it at 125 ps plus the divider
  and its buffer (162.8 to 163.6 ps at tt). The 187 ps window of docs/design.md had left the ripple out.
- Fix: each dfe_sel holds a retiming latch (10 devices, 24 in the cell): r = d, transparent while the next
  phase's clock is high; sel of phase k is r of phase k-1. The latch of phase k-1 is open only while phase k's
  clock is high, when its d does not move, so no decision passes on to a second phase. dfe_sel's ports are
  now `h l sel ck ckb d e r vdd vss`; rx_slice connects ck/ckb, the r nets and their route loads, and the
  lane deck gives the two latches that hold at power-up (sr0, sr3) a level.
- What failed (the first cut of the retiming latch: input stage 3/2 fins, output inverter 4/3, selb inverter
  3/3): no wrong bit at tt, ss or ff, but at ss with every wire load doubled 1 wrong bit of d and 3 of e in 292,
  r up to 111.6 ps after its clock and d settling up to 120.4 ps (setup margin 21.2 ps). Cause: clock-to-r
  plus sel-to-d over the 62.5 ps between phases, so each transparent latch passed a late d on and the lateness
  grew round the ring. Fix: input stage 5/4, output inverter 10/8, selb inverter 6/5.
- After the fix (tt / ss / ff / ss with doubled wire loads): 0 wrong bits of d and of e in 292 at each; d and e
  settle 34.4 / 48.5 / 26.0 / 63.3 ps after their latch clock and hold to 277 / 289 / 271 / 302 ps; smallest
  setup margin to the demux edge 67.4 / 69.9 / 65.9 / 77.2 ps, smallest hold margin 112.6 / 107.0 / 116.1 /
  98.0 ps (docs/design.md, section The loop-unrolled DFE and its timing).

### adapt: a Cs whose 011 level lies beyond the adaptive DAC (2026-12-19)
Real-number model (model/, Verilator) around the logic, on the tt parameter set tests/cases/model_params_tt.txt.
- What failed: training ended at Cs 15, the most equalisation, which over-equalises this channel (pulse at tt:
  main cursor 265.7 mV, first post-cursor -43.6 mV, second -26.1 mV; at Cs 5: 150.1 and +13.2 mV). The dLev loop
  sat at 127 codes (254 mV of the adaptive DAC's output, its end) for 3679 words; alpha was 63, half the DAC's end.
- Cause: dLev(011)max at Cs 15 and 14 lies beyond the adaptive DAC's +-127 codes, so the maximum measured was the
  DAC's end and the line thickness (max - min) was clipped small; Cs 14's clipped thickness was not below Cs 15's,
  so the flow reverted to Cs 15 and ended (High-Speed Baud-Rate Clock and Data Recovery, section 3.4 Part 1:
  CTLE Adaptation: lower Cs until the thickness rises), with alpha = Vamp / 2 from a clipped Vamp.
- Fix (rtl/adapt.sv): a Cs whose maximum or minimum measurement takes the loop's accumulator to +-127 codes is
  out of range: marked in SAT_CS, never kept, no stop or revert on it, alpha not taken from it; the flow goes on
  to the next lower Cs and ends at the thickness minimum of the Cs in range by the same rule. When no Cs is in
  range the flow ends with STATUS.adapt_range_fail and the sequencer fails ADAPT (fail_step 2). Alpha stays
  Vamp / 2 (section 3.5, eq. 3.12).
- After the fix (train, seed 1): Cs 15, 14, 13 out of range (skipped), Cs 12 .. 7 thickness falling, Cs 6 rose:
  done at 447.8 us with Cs 7, alpha 48, pii 5, pia 8, dlev 81; mode codes there: eye 249.8 mV, margin 59.7 mV to
  +-alpha (96.0 mV), sampling 18.4 ps before the main cursor, 0 errors in 100,000 bits. The logic bench: failures
  0, lossy_flagged 1, reset_unknowns 0.

### jitter tolerance: 0.25 UIpp at 20 MHz (2026-12-19)
Real-number model, mode jtol (rj 0.01 UI rms, BER 1e-6, the parameter set's input noise), tt parameter set.
- What failed: 1.53 / 0.70 / 0.36 / 0.32 / 0.25 / 0.32 UIpp at 1 / 2 / 5 / 10 / 20 / 40 MHz (worst 0.246 UIpp at
  20 MHz, the specification asks 0.3 UIpp from 1 to 40 MHz), trained at Cs 15, alpha 63.
- Cause: the training ended at Cs 15 (entry "adapt: a Cs whose 011 level lies beyond the adaptive DAC" above).
  Over-equalised, the pulse's second post-cursor (-26.1 mV), which the one-tap DFE does not cancel, closes the
  eye's early side: at the trained codes the eye fell from 263.9 mV at the sampling instant to 95.9 mV 10 ps
  earlier (181.7 mV 5 ps earlier), and the lock point lay 22.3 ps before the main cursor, on that side. Above
  the CDR's tracking bandwidth (4 to 8 MHz) the jitter is phase error at the latches, so the early side's slope
  set the tolerance from 10 to 40 MHz.
- Attempt 1 (the adaptation fix above; no change to the CDR gains, alpha rule or pattern filter): jtol trains at
  Cs 8, alpha 54: 1.75 / 0.86 / 0.55 / 0.50 / 0.49 / 0.49 UIpp at 1 / 2 / 5 / 10 / 20 / 40 MHz, jtol_uipp 0.4922
  (seed 1); seed 2: 1.75 / 0.86 / 0.50 / 0.49 / 0.49 / 0.48, jtol_uipp 0.4844. At Cs 7 (the train run's codes)
  the eye 10 ps early is 156.9 mV, 5 ps early 206.0 mV. Above 0.3 UIpp at every frequency; no further attempt.

### The lane bench's time step and solver (2026-12-19)
- What failed: the lane took 21 to 26 minutes of one core a corner at a 1 ps largest step with ngspice's default
  solver (the first landing), and now runs after the block runs and the model's training in the same bench, so
  that the sign-off's five lane runs and three model runs did not fit CI's 45 minutes. Cause: about 1,420
  BSIM-CMG devices evaluated at every step of 24.5 ns. Fix: a 2 ps largest step with the KLU solver, taken after
  a comparison at tt, ss and ff (scripts/compare_lane_step.py with --reference on the lane bench's own 1 ps runs
  at the trained codes, runs of benches/lane.py outside sign-off with the sign-off's corner headers, schematic netlists):
  errors 0 and bits 301 / 297 / 296 the same at each; eye 237.6 / 267.8 / 247.4 mV at 1 ps against 238.4 /
  268.3 / 248.7 mV at 2 ps KLU (+0.8, +0.5, +1.2 mV); energy within 0.05 %; every latch clock crossing within
  0.26 / 0.25 / 0.27 ps; the run 666 to 753 s of wall time against 1,256 to 1,427 s (the 1 ps runs had more
  runs beside them). The e bus differed on one or two bits a phase (the share of bits whose h and l latches
  decided apart moved by 0.013 to 0.027): comparator decisions on samples near the other threshold. Where KLU
  stops (it stopped on a singular matrix in an earlier version of the lane), the bench runs again at 1 ps with
  the default solver and says so in its details. `make lane-step-check CORNER=..` runs both settings on a lane
  run's codes.

### CI's time (2026-12-19)
- What failed: `.ci/run` on a clean clone of 67195bd took 2,892 s (48 minutes) on 8 cores, over the 45 minutes
  aimed at; it passed (SIGNOFF OPEN, every failure on the pending list). Cause: sign-off ran eight benches at a
  time; each of the five lane runs and three model runs makes its own block runs (about 1,350 CPU seconds a
  corner, two ngspice processes each, so the machine ran 16 processes on 8 cores for their first 25 minutes),
  and the four DFE timing runs (11 minutes each) started last, after the model benches, and ran alone for the
  last 10 minutes. The places to save: the interpolator's 64-code sweep and the 32 pulse runs of the block runs
  (two thirds of their time), and the DFE timing bench's order or length.
- Fix: the pulse and linearity runs with KLU (84 % of the time), the block runs' interpolator code decks at 2 ps
  (half), the DFE timing bench at 2 ps with KLU (60 %), the latch offset bench's rounds at 2 ps with KLU (a
  third), each after a comparison (the sections below); the power budget only in the tt lane at 16 Gb/s. The
  clean-clone CI run of 8bf4797 took 2,560 s (43 minutes), with the latch offset bench, the budget, the bathtub
  and the CTLE's rows with the wires doubled added. Seen in it: under the full load of sign-off's eight benches
  (two ngspice processes each during the block runs, up to 16 on 8 cores) a block run took 960 to 1,390 CPU s
  against 721 s at ss in a run outside sign-off beside fewer runs, so the machine's load itself costs about 40 % of CPU; the
  tt and ff lanes began their transistor runs 19 minutes in, and the 20 Gb/s lane, which sign-off starts later,
  ended last. The margin to 45 minutes is 2 minutes: a further bench or a slower lane takes CI over.
- Tried and not kept: the pulse runs at a 3 ps largest step were 17 % faster and differed from 2 ps by up to
  0.83 mV (4 ps: 1.9 mV) on a 220 mV pulse at tt, cs 7 (a run outside sign-off): too little saved for the error.

### The CTLE's tail in triode at ss (2026-12-19)
- What failed: the first stage's tail (28 fins) had Vds 177 mV against Vdsat 183 mV at ss (6 mV into triode), and
  only 15 mV of margin at tt; its current moved -25 % / +35 % from tt to ss / ff (ctle_ac's operating point,
  schematic netlists). Cause: the tail's drain sits at the input common mode (5/7 vdd, 0.475 V at ss) less the
  pair's Vgs (about 0.30 V), and at 8.7 uA a fin its Vdsat was 0.18 V. Fix: tails of 96 fins mirrored 8:1 from
  a 12-fin diode through 9 kohm: Vdsat 118 mV at ss, the least Vds - Vdsat of the four tails 85 / 56 / 112 mV at
  tt / ss / ff; RS from 1400 to 1200 ohm, because the saturated tails shunt the degeneration less and at 1400 ohm
  the DC gain fell about 1.8 dB (a run outside sign-off at tt). The current spread is now -20 % / +30 %, kept on purpose: the
  (vdd - Vgs)/RB law makes the load's drop follow rscale and vdd and holds the output common mode at 0.486 to
  0.524 V, where a constant current would take it past 0.55 V at ff. Boost at 8 GHz after the fix: 15.83 / 14.48 /
  14.93 dB at code 15, -0.18 / -0.34 / -0.09 dB at code 0 (`signoff sim ... ctle_ac`, tt / ss / ff).
- Still open, not a row: at the peaks of a 650 mVppd swing at the pads (`make ctle-linearity`, 100 MHz sine) the
  tails' Vds falls to 85 mV at ss, under their 118 mV Vdsat; compression 0.69 dB and THD 3.7 % at ss (0.48 dB,
  2.8 % at tt). No attempt made on it.

### ctle_ac: 8 GHz was not a swept point (2026-12-19)
- What failed: the deck's comment said the boost was read at a swept point, but with the sweep ending at 32 GHz
  point 200 lay at 8.03 GHz and `find at=8e9` interpolated. Cause: ngspice spreads a decade sweep's points from
  its start to its stop. Fix: the sweep runs to 80 GHz, five whole decades, which puts point 200 on 8 GHz within
  1e-4 Hz; the boost moved by at most 0.002 dB.

### The power budget's slice run (2026-12-19)
- What failed: the budget's run of the slice without its interpolators (979 devices) drove the six interpolator
  outputs from independent PWL sources repeating the interpolator runs' settled waveforms (about 55 corners a
  period): 349 s for 3.5 ns, 11,580 time points at 0.3 ps, about five times the lane's CPU per device and ns.
  Cause: ngspice sets a breakpoint at every corner of an independent source's PWL and cuts its step after each.
  Fix: behavioural sources (`B ... V = pwl(TIME, ...)`) through the same corners, which set no breakpoints: in a
  3 ns test with two clock buffers 1,508 time points against 5,332, the buffers' power within 0.09 %, the driven
  waveform within 7 mV; the 6.5 ns run then took 115 to 130 s.

### The model's bathtub (2026-12-19)
- Phase scan too narrow. What failed: the first phase scan (-31 to +31 ps) did not hold the eye at tt; the BER
  was still 4e-22 at +31 ps. Cause: the trained instant sits about 18 ps before the main cursor, so most of the
  eye lies after it. Fix: -64 to +64 ps, 129 offsets; the count shares no factor with PRBS7's 127, which with
  127 offsets taken in turn would have shown each offset one position of the pattern only.
- Threshold scan mixed the two eyes. What failed: moving both thresholds together over +-150 mV hit the scan's
  end at tt (the after-1 eye's edge lies 177 mV below +alpha), and a common shift mixes the two conditioned eyes.
  Fix: each latch's threshold moved on its own over +-400 mV; the vertical opening is the smaller of the two.
- Adaptive samples paired a cycle off (eye monitor scan). What failed: pairing the adaptive samples with words by
  counting edges before the word's register instant (the lane's method) paired them one cycle off where a step
  moved cka across that instant (caught by the synthetic test). Fix: each adaptive sample is paired with the cka
  edge nearest the ck0 edge of its data bit.
- Still open: the model places the adaptive sampler about 8 ps late at ss. The eye monitor's scan on transistors
  (one 49.5 ns lane at ss, scripts/eye_monitor_scan.py run outside sign-off) found cka crossing 7.9 ps before ck0 at the same code, where the model uses
  the data interpolator's delay table for the adaptive one. The likely cause is load (cka drives one latch and
  two route loads, ck0 four latches, two retiming latches and the divider); not simulated apart. Not mended: the
  block runs would need the adaptive path's own delay table; until then the trained pia samples about 8 ps
  earlier on transistors than on the model at ss.
- Open point, not simulated: rdac7's 10 pF outputs with about 7 to 9 kohm of source resistance (reckoned from the
  ladder's resistors, not simulated) settle with a time constant of about 0.1 us at ss, so a threshold step can't be made within one lane
  run; the model takes the DAC as settled, and a loop that stepped dLev or alpha faster than about 0.5 us would
  see the DAC lag on transistors.

### The interpolator at ss with the wires doubled (2026-12-19)
- What failed: in the block runs at ss with every wire load doubled (a run of scripts/make_model_params.py outside sign-off,
  --corner ss --wscale 2 on the schematic netlists of 50b19ac), the interpolator's 64-code sweep has 3 reversals,
  at the quadrant changes 31 to 32, 47 to 48 and 63 to 0 (-0.48, -0.26, -0.46 ps); its INL grows from 1.27 to
  2.20 ps and its worst step from 4.20 to 5.32 ps. No row of the specification takes the interpolator at wscale
  2 (the pi_lin rows at ss, 0 reversals, hold); the model takes the table as measured. Cause, as far as it was
  looked at: at ss the smallest step already lies at a quadrant change (1.40 ps at code 63), and the doubled
  output load takes what is left of it. Fix: not attempted.
- Also seen: the interpolator bench (benches/pi_lin.py), which the block runs use, loads the ck0 buffer with six
  route loads and five latch clock pins, where in the slice ck0 carries eight route loads (four latch clock pins,
  the divider and two retiming latches). The block runs' interpolator delay and buffer edges therefore come
  from a lighter load than the slice's; not mended.

### demux2 as a dynamic cell of 22 devices, not kept (2026-12-19)
- What was tried, for the lane's cost (the nine demux2 cells hold a third of the slice's devices): an inverter and
  five C2MOS clocked inverters with no keeper, 22 devices against 50. On the cell alone (a block bench run outside sign-off,
  ideal 2 GHz pair, schematic netlist) setup plus hold was 10.6 / 14.9 ps at tt, 16.4 / 23.3 at ss, 7.4 / 10.4
  at ff (q0 / q1), and the held nodes drooped at most 9.3 mV over a 250 ps hold at ff, 100 C. In the DFE
  timing bench at tt: 0 wrong bits of d and e, margins 67.2 / 112.7 ps, 243 s of CPU at 2 ps with KLU.
- What failed: the DFE timing deck's operating point ("Transient op failed", every node NaN); one dynamic cell,
  the adaptive demux of group A with its input static, was enough. An initial condition on the five held nodes
  mended the runs outside sign-off at tt and ff and sign-off's run at tt, not sign-off's run at ff (with KLU nor at 1 ps),
  although the same deck solved with the cells in another order. Cause: with the clock pair static at DC (the
  divider's power-up state) the closed stages' outputs float with leakage alone to set them, and in group A each
  drives an open stage; the slice's deck already solves only through ngspice's gmin stepping, and these nodes
  take it past what it solves. Fix: none kept; demux2 stays the static 50-device cell. What it would need: a
  power-up state for every held node and bistable of the slice given by the benches, or keepers on three of the
  stages (about 40 devices).
- The lane's cost at tt stays at about 1.8 to 2.2 CPU seconds a simulated bit (2.3 to 2.9 a compared bit; a
  run of benches/lane.py --codes at tt outside sign-off, the lane's ngspice run 877 s of wall time for 392 bits beside other
  runs), over the 1 s aimed at. Attempt 1 of the lane's cost: the demux above.

### The DFE timing bench's step and solver (2026-12-19)
- What failed: the bench took 698 s of ngspice CPU at tt and 808 s at ff at 1 ps with the default solver, and
  its four runs came last in CI. Fix: 2 ps with KLU after a comparison at tt and ff (runs outside sign-off, sign-off's corner
  headers, schematic netlists): the same wrong bits (0 and 0 in 292) and counts by phase, every setup and hold
  margin within 0.10 ps at tt and 0.14 ps at ff; 411 s at tt, 453 s at ff, 377 s at ss, 379 s at ss with the
  wires doubled. Where KLU stops, the bench runs again at 1 ps with the default solver in the time left.

### The block runs' interpolator step (2026-12-19)
- The interpolator's 64 code decks in each block run took about a third of the block runs' CPU at pi_lin's 1 ps.
  Fix: the block runs' code decks at a 2 ps largest step, after a comparison of all 64 codes (runs outside sign-off on the
  block runs' own decks): worst step 4.668 / 4.667 ps and INL 0.5795 / 0.5798 ps at tt (2 ps / 1 ps), 4.2015 /
  4.2013 ps and 1.257 / 1.268 ps at ss, 5.335 / 5.317 ps and 2.218 / 2.203 ps at ss with the wires doubled, the
  same reversals (0, 0, 3); every delay later by 0.07 to 0.15 ps, nearly the same at every code; half the CPU.
  The pi_lin bench's rows stay at 1 ps.

### The data latch's offset (2026-12-19)
The latch offset bench (benches/latch_offset.py: 30 fixed seeds, every device's threshold shifted through
delvtrand by a draw from sigvt_fin/sqrt(nfin), the input searched across each latch's flip at the CTLE's output
common mode, references at zero difference) on the schematic netlists, runs outside sign-off with the sign-off's corner headers;
worst / 1-sigma in mV.
- Attempt 0, the first cut (10-fin input and reference pairs, 4-fin clocked tails): 288.8 / 76.9 at tt, 185.6 /
  60.0 at ss; at ff seed 18 lay beyond -320 mV, the edge of the probe range. Cause: the tails emptied xa and xb
  from 0.70 to 0.11 V in 15 ps; when outp and outn were 50 mV apart, xa - xb was 1.1 mV for a 10 mV input (a gain
  of 0.11), so the cross-coupled pair decided from its own mismatch.
- Attempt 1: each first-stage tail runs into a capacitor (32 fF, emptied while clkb is high), so the pairs switch
  off once it has charged and xa, xb stop near 0.3 V with a gain of about 3.2 at tt; input and reference pairs 96
  fins; second stage 32 / 16 / 32 / 4 fins. Result 19.97 / 6.64 (tt), 19.97 / 7.07 (ss), 19.97 / 6.45 (ff), the
  worst always seed 17. Why short: seed 17's four input devices add up to 18.8 mV by arithmetic (a 3.4-sigma
  draw), and the threshold moved 1.10 to 1.15 mV a mV of reference (the data gates take kickback through the
  CTLE's output, the DAC-driven reference gates on 10 pF do not).
- Attempt 2 (committed): the reference side's capacitor 28 fF for a threshold gain near 1 (1.04 / 1.09 / 0.97),
  second stage 48 / 24 / 48 / 6 fins (its own mismatch about 2.0 mV of 1-sigma at tt on 12 seeds), 1 Mohm from
  each tail capacitor's node to vss (without them the DFE timing bench's operating point did not solve: those
  nodes float at DC with clkb low). Result 19.97 / 6.16 (tt), 20.31 / 6.47 (ss; `signoff sim` gave the same),
  19.62 / 5.99 (ff). Why short: the input devices still dominate, and the data pair is capped at about 96 fins
  by the CTLE's load: with nine such latches the CTLE's boost at its highest code at ss with the wires doubled is
  11.13 dB against the row's 11 dB (12.28 dB at ss), where seed 17 would need about 270 fins for 12 mV.
- What the redesign costs (check decks run outside sign-off, schematic netlists): clock to q at +-10 mV 35.5 / 37.1 ps at tt, 48.9 /
  51.1 at ss, 31.2 / 32.3 at ff (31.1 / 32.0, 43.2 / 44.3, 23.6 / 24.3 before); input capacitance 2.15 fF a side
  at 8 GHz at tt (0.36 before), over docs/design.md's 1 fF target; clock pins 2.54 / 3.20 fF (0.80 / 1.04), and
  the clock buffer's edges into five of them 25.5 / 26.1 ps at ss (13.6 / 14.5), over its 15 ps target; 27 fJ
  a decision at tt (7.8); at ss the DFE's d settles 63.0 ps after its clock (48.5 before; 77.0 with the wires
  doubled), still 0 wrong bits in the DFE timing bench with the smallest setup margin 60.3 ps (69.9 before).
- Attempt 3 (not taken; docs/attempts/latch_offset_3.md): the reference pair at 192 fins gave 17.90 mV at tt and
  17.21 mV at ff (the ss run stopped on an undecided probe), at 8 to 11 ps more clock to q and 1 wrong bit in the
  DFE timing bench at ss with the wires doubled. Three attempts recorded; the row stays pending with attempt 2's
  figures on the committed latch (each attempt's record: docs/attempts/latch_offset_1.md to _3.md).
- The block runs' latch search failed at ss with the wires doubled on the redesigned latch ("every probe up to
  30.29 ps decided the later level"): its +8 mV flip lies 32 ps after the clock crossing, beyond the first
  bracket's probes. Fix: the first bracket reaches 80 ps (it ended at 50); the search then gives 21.8 ps for the
  sampling instant and a 10-90 % window of 20.6 ps (about 6 ps on the first-cut latch).

### The eye monitor's scan on the redesigned latch (2026-12-19)
- What failed: `make eye-scan CORNER=ss` on the codes of the ss lane of the CI run of 8bf4797 (one 60 ns
  transistor lane, schematic netlists) ended with an error: its own check of the monitor (the adaptive latch's
  decision against the slicer input at cka plus latch_tsample and its threshold, samples within 2 mV left out)
  found 3 of 28 and 1 of 27 disagreements at the steps pii - 4 and pii - 3, on the eye's closing edge. Cause, as
  far as it was looked at: the redesigned latch integrates its input over a 10-90 % window of 18.5 ps at ss (the
  block runs), so on a steep edge its decision is not the point sample's. Fix: none; the check is kept as it is,
  the points were drawn from the scan's file by scripts/plot_bathtub.py, run from the command line after the
  scan's error, and the README says so.

### The planted faults: benches that crashed on a lane that doesn't train (2026-12-19)
- What failed: the model bench exited non-zero with no figure when a training did not end in done, and the
  logic bench stopped with "train: no figure retrain_done" when its first training failed (the model trains
  again after a reset only after a done). A planted circuit or logic fault that stops training was then a crash,
  which sign-off does not count as a catch. Fix: the model bench reports such a training as figures (train_us as
  the run's 2000 us limit, a lower bound; drift_bits 0; no jtol) with a plain message; the logic bench counts it
  as failed checks (train_done, train_time, retrain_after_reset) and goes on with its script. Both with tests.
- What failed: two interpolator code bits swapped (c4 with c5) in pi_slice's quadrant selection, tried on the
  model with the committed tt parameter set's phase table reordered the same way at 16 lock phases across a UI,
  still trained at 10 of them (pii 48 to 63 keeps the right quadrature; the ff corner trains at pii 61). Fix: the
  planted fault is the second mux level's select inverted (c4 and c4b swapped), which failed ACQ at 200 us at all
  16 phases, in train, drift and jitter modes; on transistors at tt, train_us 382.1 us clean and no done (ACQ
  timed out at 200 us) patched.

### CI's time with the faults: block runs made twice (2026-12-19)
- What failed (an estimate before the run): the lane and the model bench made the same block runs at tt, ss and
  ff (about 1,200 s of wall with two ngspice each under CI's load), and the planted interpolator fault made them
  all again at three corners, though only the interpolator's decks reach pi_slice. Fix: a store of finished
  ngspice runs (python/stabaud/spicememo.py) keyed by the deck's lines, its included files' contents and the
  text of every subcircuit the deck reaches (paths, titles and comments left out): the lane and the model bench
  share the block runs at a corner. In the CI run of 038b82e the model bench took 93, 92 and 116 of its 163 block
  runs at tt, ss and ff from the store, and the sign-off's spec check took 1,929 s against 2,432 s in the run of
  8bf4797.
- Not mended: the key counts the .spiceinit that sign-off gives the run, whose `setcs sourcepath` line names the
  project's folder, and a fault runs in a copy of the project in another folder: in that CI run the interpolator
  fault's model bench took 0 of 163 runs from the store and made them all again (about 6 minutes of two ngspice a
  corner). By the decks alone, 58 of the 163 runs at tt (the pulses, noise, DAC and offset runs) do not reach
  pi_slice and could be taken from the store. The fault phase's length is set by the flow's fault (the whole
  flow again), so CI's time does not depend on it.
- Since taken out: the store is gone (no store of runs, below); this entry is the history.

### The logic's OpenROAD flow (2026-12-19)
- Ripple adders. What failed: synthesised with the asap7 platform's adder map, the CDR filter's chain of adds
  and clamps took 3.8 ns at the slow corner (RVT, after synthesis), against the word clock's 2 ns. Cause: the map
  turns every adder into FAx1/HAxp5 ripple cells before abc, which can't restructure them. Fix: `ADDER_MAP_FILE`
  left empty (abc maps the adders as plain gates); the worst path after synthesis was then 666 ps short, closed
  by the cells below.
- RVT too slow. What failed: with the platform's RVT cells the repair after the clock tree stopped 403 ps short
  at the slow corner on the PRBS checker's error count (the word from deser, a popcount of 32 and a saturating
  32-bit add). Cause: logic depth at SS, 0.63 V, 100 C. Fix: LVT cells (`ASAP7_USE_VT = LVT`), as the lane's
  devices; the routed slow corner's setup slack is +0.124 ns.
- The word clock skipped by the tree builder. What failed: CTS skipped clk_word (CTS-0105), leaving 846 registers
  on one unbuffered net. Cause: port buffering put a buffer between the clock net and the clk_word port, and the
  tree builder took it for an existing clock buffer. Fix: flow/pre_cts.tcl removes that port buffer before the
  tree is built.
- Timing-driven placement crash. What failed: global placement aborted (signal 6, an assertion in
  sta::RequiredCmp::requiredsSave from rsz::Rebuffer::fullyRebuffer, OpenROAD 26Q2). Cause: not looked into.
  Fix: `GPL_TIMING_DRIVEN = 0`; timing is repaired after placement and after the tree.
- Hold from ck2 to clk_word. What failed: a first SDC checked it on the same edge (`-hold -start 1`), and at
  placement, before the tree, the word reset's removal check read -820 ps. Cause: the divider's latency to
  clk_word, against a check one word change early. Fix: `-hold -start 3`, against the next word change (the
  words and the word reset change only at the clk_word falling edge; tb_deser checks it).
- Recorded, no fix needed: the flow's own two-corner session reported reg_rdata hold at -18.8 ps; one corner a
  session, as the bench times it, gives +0.045 / +0.023 ns (a generated clock's latency mixes the corners in one
  session).
- Route time: at 45 % utilisation and 0.60 placement density the detailed router took 10.4 minutes; at 40 % and
  0.50, 8.0 minutes (the flow 15.9 against 18.4), at 6.4 GB of peak memory against 4.1; 40 % and 0.50 are kept.

### The CTLE resized for the heavier latches (2026-12-19)
Runs of benches/ctle_ac.sp (`signoff sim signoff/stabaud.toml ctle_ac --corner C`, schematic netlists), and of
the same deck with the ctle_stage X lines' sizes changed for the trials.
- What failed: with the latch's data pair at 288 fins the first cut's CTLE (two equal stages, 96-fin pairs) gave
  6.85 dB of boost at code 15 at ss with the wires doubled, against the 11 dB row. Cause: nine latch inputs of
  6.16 fF a side (in reset, tt) on a 600 ohm load. Fix: ctle_stage's sizes became subcircuit parameters, each
  instance in circuits/ctle.spice sized for its own load (below).
- What failed: the bench held all nine latches in reset, their lightest input (6.16 fF a side at 8 GHz at tt);
  with the clock held high a latch input takes 17.27 fF (13.60 at ss, 21.23 at ff; the bench's chain c). The
  review trial's sizes (second stage x3, first x1.5, Cs unit 30 / 15 fF) gave 12.15 dB at ss with the wires
  doubled on the reset load, and 10.38 dB (11.77 at tt) with five of the nine latches clocked high, the slice's
  heaviest instant. Fix: the bench holds five latches with the clock high and four in reset, and the Cs units
  doubled (60 / 30 fF): the zero at code 15 moves from 1.77 to 0.88 GHz at tt and the boost is 14.96 / 13.02 /
  15.30 dB at tt / ss / ff, 12.60 dB at ss with the wires doubled, at the trial's current (2.968 mA at tt). On
  the reset load the same design gives 17.20 / 14.77 / 17.91 dB and 14.33 dB.
- Tried and not kept: more current at the trial's Cs units; second stage x4 and first x2 gave 11.66 dB at ss with
  the wires doubled for 3.16 mA at ss (against 2.39 mA), x5 and x2.5 12.45 dB for 3.94 mA.
- Left open, not a row: the clocked load pulls the bandwidth at code 0 to 6.57 to 7.27 GHz (6.65 GHz at ss with
  the wires doubled; it was 9.1 GHz on the reset load) and the peak at code 15 down to 4.08 GHz at ss.
- Checked, the static load against clocked latches: a transient deck written for the check (not kept in the
  project: the bench's chain three times, a 7.5 GHz sine of 20 mV peak from the sources, the nine latches
  clocked by 4 GHz quadrature clocks as in the slice, held five high and four in reset, or all nine in reset;
  the gain at 7.5 GHz from the pads over 2 ns) gave at code 15 12.49 dB clocked, 11.69 dB held five high and
  13.80 dB in reset at tt, and 8.97 / 8.63 / 10.27 dB at ss with the wires doubled (code 0 there -7.74 / -7.74
  / -5.99 dB). The five-high load is the pessimistic side of the clocked one, by 0.3 to 0.8 dB; nine in reset
  was 1.3 dB optimistic.
- The planted fault (the MSB switches tied to vss) now takes code 15 to code 7's boost in both stages: 10.25 dB
  at ss with the wires doubled (a run of the patched netlist); at tt code 7 gives 11.59 dB, above the row, and
  10.68 / 10.53 dB at ss / ff (runs of the deck with cs3 held low), so the row fails at ss and ff only.
- Linearity at the pads' swing on long runs (`make ctle-linearity CORNER=tt` and `CORNER=ss`, 2026-12-19,
  schematic netlists; a 100 MHz sine, not a row): the swing is computed from the bench transmitter and channel
  at DC, 780.4 mVppd at tt and 836.3 at ss (715.7 at ff the same way, an operating point of the same deck).
  At tt compression 0.94 dB and THD 5.89 % (code 15; 0.92 dB, 5.25 % at code 0), 442 mVppd at the output; at
  ss 1.46 dB and 8.40 % (1.46 dB, 7.37 %), 401 mVppd. At 650 mVppd the same CTLE gave 0.49 dB and 3.11 % at
  tt, 0.70 dB and 4.13 % at ss (the script before the swing followed the corner). What fails: at the peaks
  the first stage's tails leave saturation, Vds 73.3 mV against a Vdsat of 102.9 mV at tt (29.6 mV into
  triode) and 70.9 mV against 118.0 mV at ss (47.0 mV); the second stage's tails keep 11.0 mV at tt and go
  2.9 mV into triode at ss. Cause: the first stage's input peaks at 418 mV differential at ss, beyond its
  pair's linear range of about I RS (384 uA a side through 920 ohm: 0.35 V) plus the pair's overdrive, and
  the tail on the low side follows its source down. Tried and not kept (runs of the script's decks with the
  first stage's X line changed, ss): tails of 288 fins at the same current (RB 18 kohm) gave a margin of
  -46.6 mV and 1.38 dB; with a 216-fin pair as well -38.0 mV and 1.57 dB. Open: a wider linear range needs a
  larger I RS in the first stage, which the boost and the common mode share.

### No store of runs (2026-12-19)
- What failed: the store of finished ngspice runs let one bench's block runs stand in for another's, and a model
  build in build/model/ served every bench, script and test that did not give its own folder; both outlived the
  sign-off run or the commit that made them. Fix: the store and its setting are taken out, each bench makes all
  of its block runs in its own run folder, and the model is built afresh (no digest, no reuse of object files)
  into each bench's, script's or make target's own folder, and once a test session into its own temporary folder.
  Cost, not measured yet: the model bench's block runs at each corner again (the CI run of 038b82e took 93, 92
  and 116 of 163 from the store), and a Verilator build (about 45 s of wall, two cores) a bench.

### The data latch's offset, attempt 4 (2026-12-19)
Runs: benches/latch_offset.py under `signoff sim` at the corner named, schematic netlists (docs/attempts/latch_offset_4.md).
- The offset bench's one clock. What failed: the bench drove the clock pins of all 33 latches of a search round
  from one 50 ohm source; with the scaled latch's pins (9.8 fF clk, 7.0 fF clkb at tt) that is about 340 fF, a
  17 ps time constant on 20 ps edges, a slower clock than clkbuf gives a latch. Cause: the bench was written for
  the first cut's 0.8 fF pins. Fix: each latch its own clock pair with 15 ps 20-80 % edges. With it, and the
  CTLE's measured output resistance in place of 600 ohm x rscale, the scaled latch's 1-sigma came to 3.65 / 3.93
  / 3.50 mV at tt / ss / ff (3.42 / 3.73 / 3.39 on the bench before), 0.07 mV under the 4 mV row at ss.
- The scaled latch's threshold gain. What failed: 1.155 / 1.184 / 1.091 at tt / ss / ff with CTB at 116 fF.
  Cause: the reference pair has twice the data pair's fins on nearly the data side's tail capacitor (116 against
  128 fF). Fix: CTB 100 fF, 1.048 / 1.159 / 0.931; 80 fF gave 0.873 / 1.065 / 0.730 (a smaller CTB lowers ff's
  gain fastest), and CTA at 160 fF raised it (1.243 at ss).
- The attempt 3 stop at ss (an undecided probe, 0.45 period after the clock, next to its flip). Fix: an
  undecided probe is left out of the record, and its latch gets a further round of its own when its bracket is
  left wider than the search's resolution.
- A check latch undecided both ways. What failed: with the second stage's PMOS pair NPL/NPR at 96 fins, the
  ss run stopped: the check latch with refp - refn at +100 mV decided both ways over 2.07 mV around +115 mV,
  beyond the 2 mV zone the search accepts. Not looked into further: that variant also raised the 1-sigma at tt
  (3.95 mV against 3.51) and was not kept.
- The DFE timing bench on the scaled latch. What failed: `signoff sim signoff/stabaud.toml dfe_timing --corner ss
  --at wscale=2` with the committed clkbuf stopped: "phase 0's clock ck0 crosses in bits of another phase". Cause
  not looked into here; the latch's clock pins are three to four times heavier (8.8 / 6.3 fF at ss against 2.3 /
  2.9 fF) and clkbuf, sized for the latch before, drives them. Fix: not in this block; clkbuf is being sized for
  the heavier pins, and the bench must be run again with it.

### The latches' sampling instant and the DFE timing bench's stimulus (2026-12-19)
- What failed: the lane took its eye, its margins to +-alpha and the model comparison at each latch clock's
  crossing plus latch_tsample, searched with the latch's threshold at zero (refp = refn); a count of a tt lane
  run's e-bus decisions against point samples of its slicer input (2026-12-19, from a script that the project does
  not keep, so its counts are left out) found the +-alpha latches deciding like samples taken well before that
  instant. Cause: a latch's instant depends on its threshold, and the search did not run the latches as the DFE
  does. Fix: latch_tsample is searched at +-alpha (python/stabaud/blockruns.py, LATCH_ALPHA_CODE 40 times the
  measured DAC step, refp - refn = +-alpha on alternate latches, a differential input); the lane bench makes that
  count itself (benches/lane.py: e_bus_agreement_pct, and in its
  details the agreement with the instant moved -25 to +10 ps) as the diagnostic.
- What failed: the first search at +-alpha, with the zero-threshold search's 10 mV steps and d = 0, +-8 mV, stopped
  the tt block runs ("every probe up to 58.69 ps decided the later level"). Cause: at alpha code 40 (80.0 mV of
  refp - refn) the redesigned latch's own threshold lay between 70 and 78 mV (its decisions on steps from 70 and
  from 78 mV, round 0 of the search), so every step of d = +8 mV started above it. Fix: at +-alpha the search
  takes d = 0 only, with steps of +-20 mV around the DAC's threshold; the window (latch_aperture) stays from the
  zero-threshold search. Not mended: the threshold's gain below 1 at that code, which the model takes as 1.
- What failed: the DFE timing bench placed its bits at a fixed time after the bench clock (T0_FROM_CLOCK), for
  latch clocks 17 to 29 ps after it; they crossed 42.8 to 44.4 ps into their bits at ss and 48.8 to 51.1 ps with the
  wires doubled, so with the sampling delay the latches sampled on the next bit's edge. Fix: a short probe run of
  the same deck (8 bits of a constant input) measures the latch clocks' crossing, and the bits start so that the
  crossing plus SAMPLE_DELAY lands SAMPLE_IN_BIT (40 ps) into each bit; the bench fails where a sampling instant
  leaves 30 to 52.5 ps. Its 1 ps fallback after a KLU failure is limited by a count of time points
  (FALLBACK_POINTS_PER_NS, ngspice's `stop after`), no longer by the seconds left of the bench's time-out.
- What failed (not mended): with the bits placed this way, `signoff sim signoff/stabaud.toml dfe_timing --corner ss
  --at wscale=2` (2026-12-19, schematic netlists, the redesigned data latch of 288 / 576 fins) counted 59 wrong bits
  of d and 35 of e in 292; the latches sampled 36.3 to 46.5 ps into their bits (clock_in_bit 16.3 to 26.5 ps, the
  latch clocks 50.1 ps after the bench clock), and d settled 96.5 to 104.7 ps after its latch clock, r 74.5 to
  80.5 ps after its own: over the 62.5 ps between phases that the retiming loop needs (section The loop-unrolled DFE
  and its timing in docs/design.md). Cause, as far as looked at: the redesigned latch decides later there; the
  sampling delay at ss with the wires doubled was not searched (SAMPLE_DELAY is the tt figure), so a part of the
  count may be the placement. A search of the instant at that point, from a script that the project does not
  keep, stopped on the block runs' own check of the check deck's ck0 crossings (at most 5 ps apart from cycle to
  cycle); its figures are left out.

### clkbuf on the latch scaled for its offset row (2026-12-19)
Figures from pi_lin under signoff sim (schematic netlists). The trials marked "code-0 deck" ran the interpolator bench's code-0 deck
(benches/pi_lin.py's code_deck, the latch clock pins as capacitors) from a script that the project does not keep: their figures are left
out, and each entry rests on pi_lin's figures for the sizes taken.
- What failed: the clock buffer's ck0 edges were 69.7 / 70.5 ps 20-80 % at ss with the wires doubled (reversals 1 there), against
  about 15 ps. Cause: the latch's clock pins grew to 9.85 / 6.99 fF at tt (2.54 / 3.20 before), so each latch group is about 47 fF at
  ss with the wires doubled, on a second inverter of 16/11 fins. Fix: NI1 20/14 and NI2 96/64 fins; 14.79 / 14.30 ps there,
  13.71 / 13.15 at ss, duty 49.1 to 49.7 % at tt, ss, ff and ss with the wires doubled.
- What failed: with clkbuf's first inverter at 20/14 fins the interpolator's out_p rise came out over its 20 ps target at ss (code-0
  deck). Cause: out_p rises through one 4-fin PMOS of the SR NAND, into 34 fins of clkbuf gates. Fix: that PMOS 8 fins; out_p's rise
  16.33 ps at ss.
- What failed: with the 8-fin PMOS alone out_n fell late against out_p's rise at ss (code-0 deck). Cause: out_p now rises faster than
  the 8-fin pull-down takes out_n down. Fix: the pull-downs NSAD/NSBD 16 fins and their pulse inverters 4/4; skew 0.35 / 0.41 / 0.27 ps
  at tt / ss / ff, steps and INL as before (4.66 / 4.19 / 5.57 ps, 0.58 / 1.23 / 0.97 ps).
- Seen, not fixed: at ss with the wires doubled the interpolator has 3 reversals, at its quadrant changes (the worst -0.67 ps); no row
  takes that point. With the former clkbuf it had 1 there.
- What failed (DFE timing bench, on the resized clkbuf and the latch scaled for its offset row): 65 wrong d bits and 39 wrong e
  bits of 292 at ss with the wires doubled, 71 and 48 at tt, 71 and 46 at tt with the wires doubled (dfe_timing under signoff sim,
  2026-12-19, schematic netlists), wrong on every phase, though every setup and hold margin to the demux is large (smallest setup
  60.5 ps, smallest hold 104.2 ps). With the former clkbuf the bench stopped at ss with the wires doubled ("phase 0's clock ck0 crosses
  in bits of another phase"). Cause, as far as it was looked into: the slicer input, 600 ohm a side into eight latches of the scaled
  latch's input capacitance and ten route loads, so the levels the thresholds sort are smeared within a bit (the source's levels are
  0, +-100 and +-200 mV). The waveform reading and the run with a stiffer slicer source that showed it came from a script that the
  project does not keep, so their figures are left out; the bench's own runs with the stiff source that mended it are in the next
  section. Not fixed here: it is the latch's input load against the slicer's source.

### The DFE timing bench on the scaled latch (2026-12-19)
Runs of benches/dfe_timing.py under `signoff sim signoff/stabaud.toml dfe_timing`, schematic netlists.
- What failed: with the slicer input driven through 600 ohm a side, 71 wrong bits of d at tt and 65 at ss with the
  wires doubled; through the CTLE's own output resistance (198 ohm at tt, measured) 1 wrong bit of e at tt, on a
  200 mV transition into a -100 mV bit. Cause: the scaled latches take 17 fF a side with the clock high, so the
  bench's step source behind that resistance (none of the CTLE's peaking) left about a third of the previous bit at
  the sampling instant: the bench's own levels, not the DFE's timing. Fix: a stiff 50 ohm source (R_SLICER); 0
  wrong bits of d and e at tt and at ss with the wires doubled. The lane bench carries the CTLE's real drive.
- What failed: at ss with the wires doubled the KLU run was called short ("the run stopped at 2.086e-08 s of
  2.086e-08 s"), the 1 ps rerun with the default solver was called short again, and the bench ran past its 20
  minutes. Cause: the .tran line wrote the stop time to 6 digits and the bench checked the waveform's end against
  the unrounded value; with the bit start taken from the probe run the two differed by more than the 1e-6 allowed.
  Fix: the stop time rounded to 9 digits once, written and checked as the same number (with a test); the KLU run
  then passes (424 s of ngspice CPU).

### Training from Cs 15 on the resized CTLE (2026-12-19)
- What failed: the logic bench's check reset_mid_run_recovers (`signoff sim signoff/stabaud.toml logic`, on the tt
  set made again on the new circuits): after the script's bench clock phase step and drift, the training from reset
  timed out in ACQ with the CDR steady at pii 53 / 54 and the PRBS checker never locked. The model at tt in script
  mode with the bench clocks stepped 0, 2, .., 14 codes before training from reset (Cs 15, alpha 38): ACQ passed at
  1 of 8 phases, each failing one with the CDR steady (within one code) away from the eye; the tt set made before
  the resize passed all 8. Cause: the resized CTLE (its Cs unit doubled, the zero at code 15 moved from 1.77 to
  0.88 GHz) over-equalises the 20 cm board at the top codes: at Cs 15 the pulse's first to third post-cursors are
  +29, -56 and -38 mV against a 295 mV main cursor, and the baud-rate phase detector, with alpha at 38 codes
  (76 mV), has stable points off the eye there. Fix: training starts from Cs 12 (INIT's cs_init out of reset); at
  Cs 12 (and at Cs 9) all 8 phases trained through ACQ, and the logic bench passed (0 failed checks). A board that
  needs Cs 13 to 15 sets INIT before training (docs/logic.md).

### CI over 90 minutes with every bench making its own block runs (2026-12-20)
- What failed: the landed CI run of 4e858eb passed (SIGNOFF PASS) but took 6,267 s (104 minutes), over the 90
  aimed at. Cause: with the store of runs gone, five lane and three model benches each made their block runs
  with two ngspice processes, and the faults check's two long items ran on a machine that was mostly idle: the
  interpolator fault's model bench (16 minutes at tt with two processes, then ss and ff) and the layout fault's
  whole flow on 4 threads (its detailed router 51 minutes of CPU).
- Fix: the block runs four ngspice processes at once (blockruns.JOBS), the flow on the machine's 8 threads
  (benches/flow.py, NUM_CORES: the detailed router's first iteration took 3.0 minutes of wall time for 21 of
  CPU on 8, alone, against 5.3 for 20 on 4 in the faults check of 7c190de), the tt lane's power budget beside its
  transistor lane (the figures the same: `signoff sim` of the lane at tt, 2026-12-20). The clean-clone CI run of
  f741757 took 4,854 s (81 minutes): spec check 3,240 s, faults check 1,440 s, every figure of the lane, model,
  block and logic benches the same as before. The flow's detailed route on 8 threads is not the route on 4 (2,101
  violations after its first iteration against 1,959), and ends at 0 with 0.1261 / 0.0438 ns setup / hold at slow.
- Not tried: the pulse responses' reference run (x_minus) taken from the same run as the isolated bit, which would
  halve the pulse runs (two fifths of the block runs' time) but moves the pulse's level on the CTLE's range.

### Background tracking that tested less than it claimed (2026-12-20)
- What failed: runs of the model at tt and a reading of the logic and the model found that the drift ramp moved
  the clocks only (ck0 -7.6 ps, the latch instant -0.4 ps over the ramp: about two codes of CDR tracking, none of
  amplitude tracking); that background alpha tracking stopped on any traffic that was not PRBS (an alpha step
  needed the checker locked and error-free, CTRL.bg_gate); that ACQ failed above about 8 ppm of frequency offset
  (20 ppm timed out at 200 us) while the CDR filter follows +300 / -450 ppm in its testbench; that CTRL.restart
  kept a wound-up integral (the model reset the logic instead); that no loss of lock was reported (mode 1 after
  done, the bench clocks drifting 1 ps/us: 10,089 errors in 743k bits left DONE with failed = 0); that a time-out
  written beyond 20 bits was truncated (1,048,576 read back 0); and that the jitter tolerance was the harness's
  limit (decisions matched to bits by a fixed offset, so untracked jitter near 0.5 UIpp was counted as errors that
  the logic's checker did not see, and sigma held the front end's noise alone).
- Cause: each check was built for the case it was first run on: a clocks-only ramp, PRBS traffic, a lock test
  that took a still phase for lock (a CDR locked to an offset moves its phase by design), a time-out counter's
  width taken for the register's.
- Fix: block runs at both ramp ends for every item the model takes from them (blockruns.write_drift_params) and the
  model interpolating each; the drift in both directions with its excursions; decision-directed tracking gated by
  the patterns the loops see; a lock test of balanced votes with the integral off its rail, and a frequency aid in
  ACQ and SETTLE (without it, at -200 and -100 ppm the integral wound up in the pull-in and pii ran at about 0.6
  code a word until ACQ timed out); restart reloading the CDR at its code with the integral at 0; lol_mon with a
  status bit, a counter and a retrain enable; saturating time-outs and refused ki < kp gains; the jitter
  tolerance counted by the logic's checker on noisy decisions, with the latch's kT/C noise and the clock path's
  jitter from block runs (docs/logic.md, docs/model.md).

### The model bench took a drift down for a ramp that stopped short (2026-12-20)
- What failed: the first model benches with the drift both ways failed at tt, ss and ff with "drift down: the
  ramp reached a share of 0.0 only" (`signoff sim` of bench model at the three corners side by side).
- Cause: the bench checked every drift run's share against 1, the end of a drift up; a drift down runs to 0.
- Fix: each direction is checked at its own end, and the model's `drift_done = 1` is needed too (a test fakes a
  ramp at the wrong end in each direction).

### A planted fault's patch that no longer applied (2026-12-20)
- What failed: tests/faults/logic_scratch_no_reset.patch failed `git apply --check`: its context still held
  cs_init's old reset value (15) after INIT's reset became 12.
- Cause: the register block was changed without remaking the patch; sign-off's own way of applying it still
  caught the fault in the CI runs, so nothing flagged it.
- Fix: the patch remade on the present register block (the same slip: SCRATCH left out of the reset branch; the
  reset test reads 32 unknown outputs with it); all five patches pass `git apply --check` on the tree of this
  round's CI run.

### The interpolator slip set aside as uncaught was caught by the linearity bench (2026-12-20)
- What failed: the planted interpolator slip tried first (the quadrant mux's two select bits swapped, c4 and c5
  exchanged between its levels) was set aside as a slip that the sign-off does not catch, since the model with
  the real logic, on the committed tt set with its phase table reordered the same way, still trained at 10 of
  16 lock phases.
- Cause: only the model's training row had been tried on it. The slip puts the code's quadrants in the order
  0, 2, 1, 3, so the interpolator's phase jumps a UI at codes 16 and 48 and two UI back at 32; the linearity
  bench measures every code's delay.
- Fix: the slip is a planted fault again (tests/faults/pi_code_bits_swapped.patch, fault_circuit_pi_bits),
  caught by pi_lin at the typical corner (the project's row pi_step_tt): `signoff sim signoff/stabaud.toml pi_lin
  --corner tt` on a copy of 463f164 with the patch applied gave 1 reversal, a largest step of 67.19 ps (at most
  9; 4.66 clean) and INL 63.02 ps (at most 10; 0.58 clean), all three rows missed.

### Faults that reran the slowest benches (2026-12-20)
- What failed: the faults check took 1,563 to 1,922 s of CI: the interpolator slip reran the model bench at tt,
  ss and ff one after another (each a nested run with one slot, 1,496 s and 4,319 CPU s) though its figure was
  2000 us at every corner, and the reset slip reran the logic bench around the model to read the reset test.
- Cause: a fault reruns its row at every corner of the row, on the row's bench.
- Fix: each fault aimed at the shortest bench and fewest corners that catch it: the project's rows
  train_time_tt (the model bench at tt), pi_step_tt (pi_lin at tt) and reset_alone (the reset test alone,
  benches/logic.py --reset-only); the logic slip stays on the logic bench and the layout fault on the flow.

### The interpolator bench's step (2026-12-20)
- Tried: the interpolator linearity bench's 64 code decks at a 2 ps largest step instead of 1 ps, as the block
  runs sweep them. Run: `signoff sim signoff/stabaud.toml pi_lin --corner C` at tt, ss and ff (schematics), one
  corner a run, on the tree of 950927f as it is (1 ps) and with the bench's code step set to 2 ps, 2026-12-20:

  | corner | step | reversals | step_max_ps | inl_ps | wall |
  |---|---|---|---|---|---|
  | tt | 1 ps | 0 | 4.6638 | 0.5799 | 302 s |
  | tt | 2 ps | 0 | 4.7091 | 0.5907 | 226 s |
  | ss | 1 ps | 0 | 4.1919 | 1.2294 | 300 s |
  | ss | 2 ps | 0 | 4.1957 | 1.2286 | 148 s |
  | ff | 1 ps | 0 | 5.5691 | 0.9698 | 333 s |
  | ff | 2 ps | 0 | 5.5877 | 0.9775 | 128 s |

  The walls are of runs two at a time on a machine shared with other runs (load 11 to 20 on 8 cores), so they
  say little of the cost; the block runs' sweep took half the CPU at 2 ps (section The block runs' interpolator
  step).
- What failed: the worst step and the INL are not the same to the printed digits at any corner (at tt 0.045 ps
  more worst step and 0.011 ps more INL at 2 ps), so the step was not taken: the rows stay at 1 ps. The
  reversals agree. The block runs' sweep at 2 ps, which the model's delay tables take, now differs from the 1 ps
  sweep by the same (its nominal sweep at tt gave 4.709 and 0.591 ps), against 0.001 ps when its step was chosen.

### The block runs' latch searches waited for every interpolator code (2026-12-20)
- What failed: a block-run set's six latch search rounds (three at a zero threshold, then three at +-alpha) need
  the interpolator's code 0 alone, but started only when all 64 codes had ended, one after the other, and behind
  every run asked for before them (the runs took free places in no set order): each set ended with one ngspice
  process at work and the others idle.
- Fix: both searches start as soon as code 0's run is read, side by side, and the runs that other runs wait on
  (the pin deck, code 0, the latch rounds, the DAC, the sigma runs, the latch offsets' rounds) take the next free
  place before the others. Run: `scripts/make_model_params.py --corner tt --no-drift-ends --no-linearity --jobs 4`
  (the model bench's set, at 4 processes) on 66f76f5 and on 950927f, 2026-12-20, schematics: the parameter files
  the same byte for byte (`cmp`), the details the same but for the times; ngspice CPU 1,175 s and 1,105 s, wall
  659 s and 340 s. The machine was shared by other runs (the runs' own walls summed to 2,445 s and 1,352 s), so
  the walls are not comparable as they stand: the four places were busy 92.8 % of the set's wall before and
  99.4 % after, and every chain of runs had ended 78 s into the second set, of 340 s.
- The model bench at tt with these changes (`signoff sim signoff/stabaud.toml model --corner tt` on 381acd9,
  2026-12-20, schematics, alone among this worktree's runs on the shared machine): its set at 6 processes the same
  file again (`cmp`), 1,345 s of ngspice CPU in 469 s; the model built beside it in 144 s; the ramp ends for Cs 2
  to 5, 711 s in 193 s; the bench 686 s. Every figure the same as the README's at tt: train_us 447.810,
  train_us_ppm 449.858, drift 0 errors in 10,000,128 bits each way and at +100 ppm, jtol_uipp 0.5469, rj_ui 0.01,
  latch_noise_mv 0.1344, clock_jitter_ps_rms 0.2684.

### The lane's length and largest step (2026-12-20)
- What failed: CI's sign-off came close to its time limit. The transistor lane runs at five points (tt, ss, ff,
  ss with the wires doubled, tt at 20 Gb/s), and 81 % of its CPU is device evaluation: at 16 Gb/s its deck took
  14,509 time points for 392 bits, 10,583 of them at the 2 ps cap and 3,926 after the 784 source breakpoints, so
  only fewer time points or fewer bits save time.
- Fix 1, fewer bits: 368 bits (benches/lane.py, LATENCY_MARGIN 72 to 48), the fewest whole words that leave at
  least the 254 compared bits of the prbs_bits row after the 64 settling bits. The lane waveforms of the clean-clone CI run of 8a29479
  (2026-12-20, 392 bits, 2 ps, KLU) cut at 368 bits compared 264 to 273 bits at the five points, with no errors and
  the eye and energy within 0.03 % of the whole runs'. Here: the baseline lane runs at tt and tt 20 Gb/s (`make lane
  CORNER=tt` on 8a29479, 392 bits) measured cut at 368 bits with the bench's measure compared 272 and 264 bits, the
  eye and margins unchanged, energy within 0.02 %; at 360 bits they compared 264 and 256, two bits above the row at
  20 Gb/s, so 360 was not taken. The lanes run at 368 bits (`signoff sim signoff/stabaud.toml lane --corner ss
  --at wscale=2`, and `--corner ss` and `--corner ff`, each with `--at gbps=16 --at wscale=1`) compared 270 (ss,
  wires doubled), 273 (ss) and 272 (ff) bits, with no errors.
- Fix 2, a larger largest step: 3 ps with KLU against the bench's 2 ps with KLU, the same deck (only the .tran
  step changed) at the same codes, bits and sampling instant, compared with the lane's measure
  (scripts/compare_lane_step.py --reference on each lane run folder, the 3 ps run made beside the bench's own;
  schematic netlists). Tolerances: errors and bits equal, eye and margins within 2 mV, energy within 0.5 %, every
  latch clock crossing within 0.5 ps. 2 ps | 3 ps:

  | point | bits sent | errors | bits | eye, mV | alpha margin, mV | energy, pJ/bit | crossings | time points | ngspice CPU, s |
  |---|---|---|---|---|---|---|---|---|---|
  | tt | 392 | 0 / 0 | 296 / 296 | 228.60 / 230.04 (+1.44) | 81.63 / 81.72 | 0.39385 / 0.39397 (+0.03 %) | 0.24 ps | 14,509 / 10,589 | 802 / 595 |
  | tt, 20 Gb/s | 392 | 0 / 0 | 288 / 288 | 240.20 / 240.55 (+0.35) | 91.61 / 91.38 | 0.36166 / 0.36175 (+0.02 %) | 0.17 ps | 12,157 / 9,021 | 646 / 527 |
  | ss, wires doubled | 368 | 0 / 0 | 270 / 270 | 214.82 / 215.43 (+0.61) | 100.12 / 100.13 | 0.34518 / 0.34531 (+0.04 %) | 0.20 ps | 13,621 / 9,941 | 711 / 528 |
  | ss | 368 | 0 / 0 | 273 / 273 | 198.18 / 199.05 (+0.87) | 94.69 / 94.74 | 0.33188 / 0.33195 (+0.02 %) | 0.19 ps | 13,621 / 9,941 | 691 / 521 |
  | ff | 368 | 0 / 0 | 272 / 272 | 225.19 / 227.01 (+1.82) | 55.43 / 55.55 | 0.49914 / 0.49949 (+0.07 %) | 0.27 ps | 13,621 / 9,941 | 855 / 724 |

  Away from ff each class's margin (one and zero after a one and after a zero) moved by at most 1.37 mV and the
  eye scan at -10 to +10 ps by at most 1.72 mV (tt, -10 ps); the adaptive sampler's figures did not move; the e bus
  moved by one to four decisions, as at the 2 ps change. At ff the check failed: the eye scan at -10 ps moved by
  +2.22 mV (148.11 to 150.33 mV), the class margins by up to 1.74 mV, the eye by +1.82 mV, and the adaptive
  sampler read 0 mismatches in 65 bits against 1 in 66. The 3 ps runs read the eye higher at every point (+0.35 to
  +1.82 mV), an optimistic bias, largest at ff, where the energy (0.49914 pJ/bit at 2 ps against the 0.5 of the
  energy_design row) also moved toward its limit. The time points do not depend on the corner (the same counts at
  ss, ss with the wires doubled and ff): the step is at its cap but after the breakpoints, so 3 ps saves 27 % of
  the points and 15 to 26 % of ngspice's CPU. The CPU seconds are ngspice's own (the 2 ps
  runs read from the process while the bench ran, to within 5 s), on a machine loaded with other runs.
- Kept: 2 ps with KLU. The 3 ps step was not the same at ff within the check's tolerances (every eye and margin
  figure within 2 mV), so it was not taken at any point. The runs were the ones above, one each, on 2026-12-20:
  tt and tt 20 Gb/s on 8a29479 (392 bits), ss with the wires doubled on 66f76f5 with the 368-bit margin, ss and ff
  on 3260cca. Not tried then: 2.5 ps, since tried at the five points and taken (section The lane's largest step at
  2.5 ps, 2026-12-21).

### The logic's flow: a detailed route of most of 20 minutes (2026-12-20)
Runs of flow/Makefile's steps on 4 threads beside other work (load average 4 to 13 on 8 cores), from the saved
stages of one run of the flow at 5e4e040 (benches/flow.py --cores 4), each setting given on the command line;
flow/config.mk gives the figures of the settings kept.
- What was slow: the flow took 19.4 minutes on 8 threads, the detailed route most of it, for an 11,158-cell block
  whose global route ran uncongested (13 % of the tracks, none on M6 and M7, no overflow).
- Cause, read from the logs: (1) pin access, which the global route step and the detailed router each run over
  every group of abutting cells (7,447 groups, about 5 minutes of CPU each time, 149 s and 113 s of wall time);
  (2) the detailed router's two full passes (0 and 1, every net routed again) at 20 CPU minutes each, after which
  the passes that only mend violations are short. Pass 0 left 2,257 violations, 813 of them M2 end-of-line
  keep-out where the cells' pins are reached: the global route had put 29,000 of its 70,400 tracks of demand on
  M2.
- Fix: one site of padding each side of every cell in the detailed placement, signals on M2 to M5, M2 and M3
  derated to a fifth and two fifths of their tracks for the global route (flow/fastroute.tcl). Pin access then
  took 10 s and 8 s, pass 0 14:02 of CPU (1,589 violations), pass 1 17:45 (75), the route was clean after pass 3,
  and the detailed route step took 2,231 s of CPU. The whole flow with them (make flow at 1e8f283, 8 threads,
  other work beside it at load average 1.4 to 7.4) took 16.3 minutes against 19.4, its detailed route 416 s for
  2,630 s of CPU against 3,060, with 0 violations and every slack met (+0.1174 / +0.0461 ns setup / hold at slow,
  +0.1687 / +0.0233 ns at fast).
- Not reached: the aim of 10 minutes. What is left: the router's passes 0 and 1 (17:02 and 21:25 of CPU, 2:26 and
  2:56 of wall time on 8 threads), the timing repairs after the clock tree and after the global route (43 s and
  47 s, each with a 20 ps margin in both corners), synthesis (51 s in Yosys) and the final report (68 s).
- Tried, not enough alone: M2 and M3 derated with M7 as the top layer and no padding: pass 0 17:18 of CPU for
  1,631 violations, pass 1 21:21 for 103; the M2 end-of-line keep-out violations stayed (507). Cause: they lie
  between the pins of one cell, which no global route moves; padding doesn't remove them either (474 with it).
- Tried, no help: 35 % core utilisation and 0.45 placement density (the die 64.6 um a side against 60.7), with the
  settings above: pass 0 took 16:35 of CPU against 14:02 for 1,505 violations against 1,589. Cause: a full pass
  costs about the same for every part of the die, so a larger die costs more; 40 % and 0.50 are kept.
- Not tried: M3 as the lowest routing layer (every pin reached through stacked vias), a coarser global route grid.

### The logic's flow: ten minutes of CPU in reports and repairs that nothing reads (2026-12-21)
Runs of `make -f flow/Makefile NUM_CORES=6` from synthesis beside other work, and of single steps from the saved
stages of the first (flow/config.mk gives each setting's run and figures).
- What was slow (the run at 8b1bfe8: 23.1 minutes, 3,746 s of CPU on 6 threads, load average 0.6 to 37 on 8
  cores): every step from the floorplan to the final report ran ORFS's stage report (report_metrics: both
  corners timed in one session, path reports, the clock skew, power), about 20 to 70 s of each step; the final
  report's own took about 75 s of one thread (report_power at both corners 22 s, its input-to-register path
  searches 37 s, the minimum period 11 s); the timing repairs after the clock tree (47 s) and after the global
  route (59 s) worked on violations that the flow bench does not see; the detailed router's passes 1 and 2
  rerouted every net of every clip that held a violation.
- Cause of the repairs' work: the flow times both corners in one session, and there the word clock's generated
  clock takes its source path from the other corner: u_deser.word_d[11] to u_dlev.acc[4] at the slow corner read
  -5.12 ps in the flow's session (6_finish.rpt) and +152.84 ps in the bench's slow session on the same routed
  design, with the same arrival (2,779.26 ps) and the capture clock 158 ps later. The reg_rdata hold violations
  that the repairs could not mend are the same mix (entry The logic's OpenROAD flow, 2026-12-19).
- Fix: no stage reports (SKIP_REPORT_METRICS; flow/final_report.tcl writes the power and area the bench reads),
  no repair after the tree and the global route, no IR drop analysis, the router's passes after pass 0 ripping up
  the nets of each violation only (flow/drt_steps.tcl). The bench's figures on the same placement: 0 violations,
  +0.1195 / +0.0458 ns setup / hold at slow, +0.1687 / +0.0232 ns at fast (against +0.1174 / +0.0461 and
  +0.1687 / +0.0233 with the repairs), 1,418 um^2 of cells against 1,435. The whole flow on 6 threads (at
  7ae4a4a, load average 1.0 to 5.8) took 15.1 minutes and 3,495 s of CPU against 23.1 and 3,746: the steps
  other than the detailed route 284 s and 447 s of CPU against 637 and 1,066; the detailed route's CPU moved
  with the machine (below). The flow bench on 8 threads (d98edfb, load 1.7 to 7.1): the flow 13.0 minutes
  (16.3 on 2026-12-20), the bench 3,323 s of CPU, the same six figures. Not reached: 10 minutes on 8 threads;
  the detailed route is 7 of the 13.
- Tried, no help: the final report without its pictures (which ORFS draws whenever openroad has its GUI built in)
  and without the IR drop analysis: 133 s of CPU with them and without (one run each); the pictures stay.
- Tried, no help: OMP_WAIT_POLICY=PASSIVE for the router (idle threads sleep instead of spinning): its pass 0
  took 19:46 of CPU and 3:38 of wall time against 16:48 and 3:03 without, the two runs one after the other on
  the same global route, 6 threads, load average about 5.
- Tried, no help: the router's pass 0 with one maze iteration a clip instead of three: 2,871 violations after
  it against 1,582 for the same CPU (15:41 against 15:39), then the detailed route step 2,371 s of CPU and 7:32
  against 2,252 s and 7:14 (the two runs one after the other on the same global route, 6 threads, load about 5).
- Measured, to read CPU figures with: the router's pass 0 on one design (1,582 violations after it each time)
  took 13:12, 15:39, 16:48 and 19:38 of CPU in four runs on 6 threads (2:35 to 3:38 of wall time): a run's CPU
  depends on the machine's other work by as much as half, so only large differences count.
- Not tried: global placement without its routability passes (they inflated 0.17 % of the cell area), abc's
  area script, the steps from floorplan to placement in one openroad session (each step's start reads the ten
  Liberty files, about 6 s), M3 as the lowest routing layer.

### The logic's flow: the detailed router's clips (2026-12-21)
Runs of single steps of flow/Makefile's flow (ORFS's make with one setting given on the command line) from the
saved stages of one whole run at e946c23 (`make -f flow/Makefile NUM_CORES=3`, 3,082 s of CPU, the detailed
route 2,539 s of it, load average 5 to 14 on 8 cores); each run's figures from benches/flow.py --reuse.
- What was slow: the detailed route, about four fifths of the flow's CPU: its pass 0 and pass 1 took 17 and 19
  minutes of CPU each, and pass 1 cost as much as pass 0 although it reroutes only the nets of each violation.
- Cause: the router works each clip (7 global-route cells of 0.57 um a side, 4 um) over the clip and a halo of
  2 um each side, a fixed size whatever the cells: 4 times the clip's area. Read from the runs: a pass's CPU goes
  with the area it works over, not with the routing in it; a pass costs about the same whatever its violations
  (pass 0 with 1 maze iteration a clip cost as much as with 3: entry The logic's flow: ten minutes of CPU in
  reports and repairs that nothing reads), and after pass 0 (1,582 violations) nearly every clip holds one,
  which makes pass 1 a full pass too.
- Fix: passes 0 and 1 on clips of 14 cells (8 um, worked over 2.25 times their area), pass 1 with 4 maze
  iterations instead of 8; the passes after them as before (flow/drt_steps.tcl). The two schedules side by side
  on 1 thread each from the same global route (load average 35 to 73): the detailed route step 2,429 s of CPU
  with the stock clips (passes 14:11, 20:41, 4:22; 1,582 -> 114 -> 0 violations) and 1,470 s with these (10:14,
  9:48, 2:57, 0:02; 982 -> 93 -> 5 -> 0); 0 violations, setup / hold slack +0.1208 / +0.0459 ns at slow against
  +0.1195 / +0.0458, +0.1687 / +0.0232 ns at fast in both, derate 5 %; peak memory 3.2 GB against 4.2 on 3
  threads.
- Tried, taken as part of the fix (3 threads, one run each, load 2 to 6): clips of 14 in pass 0 alone: 982
  violations after it against 1,582, the step 1,916 s of CPU, but pass 1 on clips of 7 still 16:52; clips of 14
  in passes 0 and 1: the step 1,403 s; pass 1 with 4 maze iterations: 1,542 s, its pass 1 0.75 of its pass 0's
  CPU against 1.05 with 8 (pass 0, the same work in all three, took 9:46 to 12:12: the machine's, not the
  settings'); with clips of 7, 4 maze iterations in pass 1 took 1.01 of pass 0 against 1.11 with 8.
- Tried, not taken: clips of 21 cells in passes 0 and 1: 810 and 66 violations after them, passes 9:39 and 9:12
  of CPU against 9:46 and 10:13 with 14, within the machine's spread; with 36 clips instead of 64 on 8 threads
  the passes' wall time would wait on fewer, longer clips. Pass 0 with 8 maze iterations and the marker cost of
  the passes after it: 464 violations after it, but 13:16 of CPU and pass 1 still a full pass (12:10 for 464
  violations), the step 1,736 s against 1,403.
- Tried, not taken: 35 % core utilisation and 0.45 placement density (die 64.6 um a side against 60.7): 1,003
  violations after pass 0 against 982, passes 13:34 and 13:02, the step 1,904 s against 1,542, setup slack at
  slow +0.1053 ns. 45 % and 0.55 (57.5 um): 1,137 violations after pass 0, passes 13:25 and 11:30, and a pass 4
  of 8:41 of CPU and 5.8 GB for the last 2 violations: the step 2,209 s. 40 % and 0.50 are kept.
- Tried, not taken: M3 at 0.75 of its tracks taken away for the global route instead of 0.6 (flow/fastroute.tcl;
  from the clock tree, 2 threads, load 35 to 60): the global route's M5 demand 8,700 -> 15,100 tracks and M3's
  28,200 -> 21,700, but 1,205 violations after pass 0 against 982, passes 13:21, 12:46 and 2:32.

### CI at 96 minutes: runs waiting for a slot, faults at three corners (2026-12-20)
- What failed: the clean-clone CI run of a8e04ab took 5,754 s (96 minutes) and one of 8a29479 on a loaded machine
  6,524 s, against CI's 120-minute limit and the specification's aim of 30 minutes.
- Cause: sign-off gave the 24 spec-check runs eight slots in the rows' order, so the flow (18th) and the 20 Gb/s
  lane (19th) waited 30 to 39 minutes for one, and the flow ended the spec check; the faults check reran the
  model bench at three corners one after another and the logic's whole bench for the reset test; the flow's
  detailed route spent minutes on pin access and long passes.
- Fix: `signoff run -j 32` starts every run at once, each bench taking its process counts from the machine's
  cores; the tests run beside it at nice -10 and the model benches at nice 5; every bench's minutes a guard far
  above its time in such a run; faults aimed at one corner (train_time_tt, pi_step_tt, reset_alone); the lane at
  368 bits; the flow's routing settings; the block runs' latch searches and the model's build no longer wait.
  The clean-clone CI run of a6b4406 took 4,721 s (78.7 minutes): spec check 3,612 s, faults check 1,063 s. The
  spec check used 27,787 core-seconds, as before: with every run at once it ends when the machine has done the
  work (57.9 minutes of eight cores), so a shorter CI needs fewer core-seconds, half of which are block runs.

### The layout fault reran the whole flow to read one number of the constraints (2026-12-21)
- What failed: the planted derate slip (flow/constraint.sdc's derate a decimal place off) was caught only by the
  flow bench's derate_pct, so the faults check reran the whole flow for it: 17.6 minutes and 3,924 CPU-seconds in
  the clean-clone CI run of a6b4406, the faults check's critical path (its other five faults ended within 5.3
  minutes).
- Cause: the derate is a number of the constraints, which the flow copies unchanged (its 1_2_yosys.sdc) and times
  with; with the slip the flow still routes and meets timing, so nothing between synthesis and the final report
  bears on the catch.
- Fix: `benches/flow.py --sdc-only` (the bench flow_sdc, no corner) reads derate_pct from the SDC that the flow's
  configuration names (its SDC_FILE, as ORFS's make prints it), with the flow bench's own reader; the project's row
  flow_derate_sdc (at least 5 %) judges it, and the fault is aimed at that row. The specification's flow_derate row
  stays on the routed flow. Run: the bench on the tree and on a copy with tests/faults/layout_sdc_derate.patch
  applied (5.0 and 0.5 %, 2026-12-21); in `signoff run --only faults` on this machine (stopped before its verdict:
  that mode reruns the whole spec check first, as the faults' baseline) the fault's run of flow_sdc took 0.9 s and
  printed 0.5 %.

### The interpolator's code decks at the slow corner: one code range not settled (2026-12-21)
- What was seen: the block runs' and the interpolator bench's code decks start with uic and average the delay of
  the third and fourth clock cycles (SETTLE_CYCLES 2, MEASURE_CYCLES 2). Read from the waveforms of the block runs'
  code decks of the clean-clone CI run of a6b4406 (the model bench's sets, 2 ps step): at tt and ff the third
  cycle's delay equals the fourth's within 0.0001 ps at every code; at ss, codes 10 to 15 have their output edge
  1.1 ps earlier in the third cycle than in the fourth and fifth (edges 502.1, 753.2, 1003.2 ps at code 10), so
  their mean delay is about 0.55 ps off the settled one. Starting one cycle later (SETTLE_CYCLES 1) is not enough
  either: the second cycle differs from the third by up to 0.39 ps at tt.
- Not mended here: the pi_lin rows' limits (9 ps worst step, 10 ps INL) lie far above it, and a third settling
  cycle adds a fifth to every code deck's run. A settled measurement (the delay taken where two cycles agree)
  stays to do.

### The pulse runs' largest step (2026-12-21)
- Tried: the block runs' pulse runs (32 a corner set, about 60 % of its CPU) at a 3 and a 4 ps largest step
  instead of 2 ps. Run: the isolated-one and all-minus decks of cs 3 from the tt set of the clean-clone CI run of
  a6b4406, run again with ngspice on this machine four at a time, 2026-12-21: CPU 17.9 / 19.2 s at 2 ps, 16.1 /
  17.2 s at 3 ps, 13.7 / 15.3 s at 4 ps (1,828, 1,336 and 1,091 time points of the isolated run); the pulse
  (x_iso - x_minus) / 2 on the 1 ps grid differed from the 2 ps one by 1.13 mV at 3 ps and 1.83 mV at 4 ps at most,
  against a 152.5 mV main cursor (0.13 mV between 2 ps and 1 ps when the 2 ps step was chosen).
- What failed: the time points fall by 27 and 40 %, the CPU only by 10 and 22 % (more Newton iterations a point,
  at the latches' decisions and the clock edges), for a pulse eight to fourteen times further off. Kept at 2 ps.
- Also read: the all-minus run is not periodic in the pulse window (the step from idle still settles by 0.5 mV
  at its end, and before any signal arrives the latches decide on a zero input), so it can't be shortened to a
  clock period repeated; the isolated run leaves it only at 1,683 ps, 1.3 ns after the bit's launch.

### CI within 60 minutes on an idle machine (2026-12-21)
- What failed: the clean-clone CI run of a6b4406 took 78.7 minutes: a spec check of 27,787 core-seconds (the
  machine's throughput, every run at once) and a faults check whose critical path was the layout fault's whole
  flow (17.6 minutes).
- Fix: the layout fault aimed at the flow's SDC (flow_derate_sdc); the flow's stage reports, IR drop and late
  timing repairs skipped and its router's passes 1 and 2 left out (13.0 minutes alone on 8 threads, 3,323 s of
  CPU against 16.3 minutes and about 4,000). The clean-clone CI run of 0bf8a4c took 3,498 s (58.3 minutes): spec
  check 3,213 s for 24,712 core-seconds, faults check 248 s for 1,711, every figure the same as in the run of
  a6b4406 but the flow's.
- Not mended: of the spec check's 3,075 core-seconds fewer, 2,130 are the same decks taking 8 to 17 % less CPU
  than in the run of a6b4406, nothing that the project changed; with that run's CPU for them the run would have
  taken about 62.7 minutes. A second clean-clone CI run, of 0c18ca1 (documents and the datasheet's number format
  only), took 3,642 s (60.7 minutes), the spec check 24,977 core-seconds: the 60 minutes are met in one run of two.
  The block runs (about half of the spec check) are as costly as before; fewer of their core-seconds are what a
  run clearly under 60 minutes needs.
- Not mended either: after the pulse runs through the channel's one-way form, the lane's 2.5 ps step, the model's
  cheaper sums and the detailed router's larger clips, the clean-clone CI run of febc906 (2026-12-21, nothing else
  running) took 3,899 s (65.0 minutes): spec check 3,550 s for 26,321 core-seconds, faults check 309 s for 2,200,
  SIGNOFF PASS. The same unchanged decks took 20 to 38 % more CPU than in the run of 0bf8a4c (pi_lin 547 to 566 s
  against 406 to 412, latch_offset 249 to 254 against 202 to 204): the machine's pace moves by more than what the
  changes saved. The block-run sets are 13,238 of the 26,321 core-seconds, their pulse runs about half of that
  (each ngspice run's wall summed, from the sets' details); a CI under 60 minutes at every pace of this machine
  needs that cost cut, not a better order of the runs.
  The clean-clone CI run of ba4f6a4 (the logic's training within 100 us, loss of lock read in every model run,
  the negative tests of every assertion; 2026-12-21, nothing else running) took 3,925 s (65.4 minutes): spec check
  3,535 s for 26,479 core-seconds (the flow 3,998 s of CPU on the larger logic, the model benches 2,216 to 2,340),
  faults check 347 s for 2,317, SIGNOFF PASS, at the same slow pace (pi_lin 541 to 562 s).

### The pulse runs' one-way channel (2026-12-21)
- What failed: the block runs' 32 pulse runs (two thirds of a corner set's ngspice time) spent 1,308 of their
  3,077 ps with nothing at the receiver: the bench channel's lossless T line holds 1.275 of its 1.31 ns delay,
  and the latches and the CTLE were simulated at every 2 ps step of it, twice for each Cs code.
- Fix: the pulse runs go through the channel's one-way form (benches/channel.spice, channel_one_way, written by
  scripts/fit_channel.py): the transmitter's half ends in the line's 50 ohm, a source of twice its end's voltage
  behind 50 ohm and 1 uF drives a T line `lead` shorter into the receiver's half. A lossless line's receiver end
  is exactly such a source until a wave sent back from the receiver has come back, 2 TD after the first arrival
  (3.8 ns after the transmitter's first edge at 20 cm, after the run's end), so the receiver sees the same
  waveform lead sooner and the run is lead shorter (python/stabaud/blockruns.py, pulse_lead: the largest whole
  number of clock periods that leaves one period of the line's delay, 1 ns at 16 and at 20 Gb/s; the channel
  itself where a run ends later than 3 TD, e.g. at 10 or 40 cm). 1,236 time points a run instead of 1,828.
  tests/python/test_channel.py runs both forms with both ends mismatched: 16 uV apart (670 mV swing) up to 3 TD,
  53 mV after it, where only the channel carries the wave that came back.
- The lead, from `make pulse-lead-check LANE_DIR=build/signoff/stabaud.sim.lane/spec/lane/tt LEAD_CODES="0 12"
  LEADS="7.5e-10 1.25e-9"` on the tt block runs of `make lane CORNER=tt` (2026-12-21, schematic netlists),
  the pulse's largest difference from the channel's: at 1,000 ps (275 ps of line left) 1.4 uV at cs 0 (81.1 mV
  main cursor) and 3.4 uV at cs 12 (282.5 mV); at 750 ps 1.1 and 2.3 uV; at 1,250 ps (25 ps left, the latches
  clocked for less than a period before the first arrival) 22.4 and 88.2 uV. `make pulse-lead-check` on the lane
  benches' block-run folders of the clean-clone CI run of febc906 (LEAD_CODES=3, LEADS=7.5e-10), cs 3, at the
  folders' own 1,000 ps: 35.2 uV at ss (141.6 mV main cursor; 5.3 uV at 750 ps), 6.9 uV at ff (5.2), 2.7 uV at
  tt (1.9) and 4.8 uV at tt 20 Gb/s; 1,000 ps was taken: its largest move is a quarter of the 0.13 mV by which the
  2 ps step itself moves the pulse from 1 ps. At 20 Gb/s 750 ps is 3.75 clock periods, and the same check gave
  2.6 mV: the clocks kept their time while the waveform came sooner; the script now refuses a lead that is not a
  whole number of clock periods.
- That tt set against the lane bench's tt set of the clean-clone CI run of 0c18ca1: every pulse within 4 uV
  (the parameter file's last digit is 1 uV), every other item the same; its ngspice CPU 1,110 s against 1,346 s
  (other work beside both). The logic trained the model in the same 447.81 us but stopped with the data
  interpolator one code later (pii 54 against 53; the bang-bang CDR dithers by a code), so the transistor lane's
  eye at tt read 252.3 mVppd against 228.6 (errors 0, 272 bits, 0.3937 pJ/bit).

### The lane's largest step at 2.5 ps (2026-12-21)
- Tried: the transistor lane at a 2.5 ps largest step with KLU against the bench's 2 ps with KLU, the step left
  untried when 3 ps failed at ff (section The lane's length and largest step). Run: `scripts/compare_lane_step.py
  FOLDER --reference --step 2.5e-12` (2026-12-21) on each of the five lane run folders of the clean-clone CI run of
  0c18ca1, that run's own lanes (2 ps, KLU, 368 bits) the references; the same decks but the .tran step (the decks
  compared line by line), at each run's codes, bits and sampling instant; schematic netlists. The check's
  tolerances as before: errors and bits equal, eye and margins within 2 mV, energy within 0.5 %, every latch clock
  crossing within 0.5 ps. 2 ps | 2.5 ps:

  | point | bits sent | errors | bits | eye, mV | alpha margin, mV | energy, pJ/bit | crossings | time points | ngspice CPU, s |
  |---|---|---|---|---|---|---|---|---|---|
  | tt | 368 | 0 / 0 | 272 / 272 | 228.60 / 229.20 (+0.60) | 81.63 / 81.69 | 0.39384 / 0.39388 (+0.008 %) | 0.11 ps | 13,621 / 11,415 | - / 686 |
  | tt, 20 Gb/s | 368 | 0 / 0 | 264 / 264 | 240.20 / 240.38 (+0.18) | 91.61 / 91.71 | 0.36158 / 0.36157 (-0.003 %) | 0.09 ps | 11,413 / 9,575 | - / 475 |
  | ss, wires doubled | 368 | 0 / 0 | 270 / 270 | 214.82 / 214.95 (+0.13) | 100.12 / 100.15 | 0.34518 / 0.34524 (+0.016 %) | 0.10 ps | 13,621 / 11,415 | - / 794 |
  | ss | 368 | 0 / 0 | 273 / 273 | 198.18 / 198.57 (+0.39) | 94.69 / 94.73 | 0.33188 / 0.33191 (+0.009 %) | 0.09 ps | 13,621 / 11,415 | - / 792 |
  | ff | 368 | 0 / 0 | 272 / 272 | 225.19 / 226.14 (+0.95) | 55.43 / 55.53 | 0.49914 / 0.49914 (-0.001 %) | 0.13 ps | 13,621 / 11,415 | - / 747 |

- Result: the same within the tolerances at all five points; no figure moved by more than its tolerance. The
  largest move of an eye or margin figure was at ff, the eye scan at -5 ps +1.45 mV (192.89 to 194.34 mV); there
  the eye scan at -10 ps moved by +1.02 mV (148.11 to 149.13, +2.22 at 3 ps), the class margins by at most 0.88 mV
  (zero after a one). Away from ff the eye scan moved by at most 0.76 mV (tt, -10 ps) and the class margins by at
  most 0.54 mV. The adaptive sampler's figures did not move at any point (0 mismatches in 66 bits at tt, 8 in 64
  at tt 20 Gb/s, 6 in 64 at ss with the wires doubled, 5 in 66 at ss, 1 in 66 at ff). The e bus moved by up to
  three decisions (agreement 81.62 to 80.51 % at tt), and the share of bits whose h and l latches decided apart at
  one phase at ss with the wires doubled (-0.029) and at tt 20 Gb/s (-0.015), as at the earlier step changes. The
  eye still reads higher at every point (+0.13 to +0.95 mV), less than at 3 ps (+0.35 to +1.82 mV, runs of earlier
  commits); the energy at ff did not move (0.49914 pJ/bit against the 0.5 of the energy_design row).
- Cost: 16 % fewer time points (13,621 to 11,415 at every 16 Gb/s point, 11,413 to 9,575 at 20 Gb/s), but only
  about 6 % less CPU. The table's 2.5 ps CPU is ngspice's own, two runs at a time beside other work (load average
  4.9 to 20 on 8 cores); the references' CPU was not recorded (the CI run's lanes took 1,440 to 1,631 s of wall
  time among sign-off's other runs). Like for like: the same script without --reference at tt (both decks run
  here one after the other, 2026-12-21, load average about 5 to 6) took 667 s of ngspice CPU at 2 ps and 630 s at
  2.5 ps (-5.5 %), and its 2 ps run gave every figure of the CI run's lane unchanged and its 2.5 ps run every
  figure of the first, so the figures above are not noise of a run. Cause, as for the pulse runs' step: fewer
  points, but more Newton iterations a point where the latches decide and the clocks switch.
- Taken: 2.5 ps with KLU for the lane (benches/lane.py), which passed the check at every point, for a saving of
  about 40 s of CPU a lane run (five a sign-off); the 1 ps default-solver rerun where KLU stops is unchanged. Not
  tried: a step between 2.5 and 3 ps.

### The model bench's CPU of each run (2026-12-21)
- What failed: in the clean-clone CI run of 0c18ca1 the model bench's details gave its jtol run 502, 543 and 462
  CPU s at tt, ss and ff, about 15 us a simulated bit, read as the mode's cost; the same runs' own closing lines
  (Verilator's) give 72.7, 80.6 and 71.4 s, 2.1 to 2.3 us a bit.
- Cause: model_run counted a run's CPU as the difference of RUSAGE_CHILDREN around it, which holds every child of
  the bench reaped in that time, and the bench runs its model runs and the drift set's block runs side by side
  from threads (drift up at tt: 63.2 s, its own 24.5 plus the other two drift runs' 17.5 and 21.2).
- Fix: each run's own CPU from os.wait4 (model_run, run_counted). The block runs' CPU figure (blockruns) is taken
  as the difference too, beside the same model runs; not changed here. The jtol run itself now takes 16 to 18 %
  fewer instructions, every figure the same (Stabaud real-number model, section The cost of a run).
- Tried and not kept (instructions by callgrind, mode jtol at tt, the first 20 us of training, 320,144 bits): one
  pass over the bits for an instant and its jittered instant together, 2,107 million instructions against 1,940
  million for two passes (its flags cost more than the shared loads save); the sum as a function of its own
  (/*verilator no_inline_task*/, its arrays by reference), whose loop keeps its sum in a register, 1,966 million
  against 1,903 and no less CPU over eight short runs; C++ at -O3, 2.3 % fewer; /*verilator unroll_disable*/ on
  the instants' loop, no change (Verilator does not unroll it).

### Loss of lock blind to a held phase slipping and false on a held lane; assertions that could not fire; gains that made an unstable loop (2026-12-21)
- What failed: in mode 1 (every code held) the loss-of-lock monitor did not see the held phase slip through the
  UI at a frequency offset: on the random payload at +100 ppm nothing was flagged over 70 us of held phase (about
  64 UI slipped; a model run of an earlier commit). The logic bench's `lol_mode1_clean_after_training` read LOL 4
  words after CTRL.flags_clear while the monitor's window is 256 words, so it read 0 whatever the lane did; read
  after four windows (the model at tt, the bench's run `lol`, 2026-12-21) it showed the votes cause on a lane held
  after a training in mode 0, with 0 early and 2062 to 2067 late votes every window and no checker error for
  13,000 words: a false loss of lock, and the bench's mode-1 drift check had passed on that flag. A flags_clear
  while STATUS.lol = 1 left every later loss of that DONE uncounted. Two of the logic's DONE assertions
  (`a_done_integ_off_rail`, `a_done_dlev_window`) could not fire, no DONE assertion had a test that made it fire,
  and the model's `a_model_codes_known` could not fire either. CDR_GAINS accepted ki_shift = kp_shift.
- Cause: the monitor's vote test sums a 256-word window, and a phase slipping at 100 ppm crosses 0.82 UI in it,
  early through one half of the UI and late through the other, so its votes average out; on mission traffic the
  checker, the only other test in mode 1, is not locked. The same test on a held phase: the hold catches the
  loop's dither up to about half a code off the lock point, and with the model's small timing spread on PRBS7
  every vote then goes one way though the phase samples the eye's middle. The count rose only on the first cause
  while STATUS.lol was 0, and STATUS.lol stays until the next training. The two DONE assertions were gated on no
  loss of lock flagged, this word's causes included, and the monitor's causes hold the same conditions (the rail,
  the dLev loop at the DAC's end, Vamp under the alpha of done), so the gate was closed whenever they would fail.
  Verilator simulates two states, so no code is ever unknown in the model. The gains' test was ki_shift <
  kp_shift, but the loop with its latency is unstable well above that (ki_shift = kp_shift + 2 at every kp from 5
  to 9, 4 and 5 words of latency).
- Fix: with the CDR held the monitor judges the votes against the held lane's own: the late share of the first
  window after the hold is the reference, and a window with 4 of its 16 sub-windows of 16 words 4 eighths or more
  from it flags (the votes cause); the window test stays for mode 0. The count rises on the first cause after done
  and after each clear (Stabaud logic, section Loss of lock). The logic bench reads LOL in mode 1 after four
  windows from the clear, and runs the slip on the random payload at +100 and -100 ppm. The DONE assertions are
  gated on the flag of earlier words only, with bounds beyond the monitor's where it tests the same state; new
  ones: the net votes bounded, alpha converging on Vamp / 2, no reload of the CDR in DONE; the model checks that no
  loss of lock is flagged in its clean runs and has no check of unknown codes. Every assertion of the logic and
  the model has a negative test that makes it fire (Stabaud logic and Stabaud real-number model, sections
  Assertions). CDR_GAINS refuses ki_shift < kp_shift + 4 (Stabaud logic, section The CDR gains' bound).
- Checked (2026-12-21, the model at tt on the committed set, seed 1; model figures): the logic bench passed its 40
  checks, the slips at +100 and -100 ppm flagged 250 words (0.5 us) after they began and nothing before, and the
  held lane of the `lol` run clean over four windows; the training and both drift ramps (PRBS7 and the random
  payload) with no assertion failure; the RTL testbenches and both negative tests passed. Not run: the other
  corners and seeds, the flow on the larger logic (Yosys 9,407 cells against 8,554).

### adapt: a saturated maximum skipped, and a Cs kept a code under the adaptive DAC's end (2026-12-21)
Real-number model (model/, Verilator) around the logic, on the committed tt set tests/cases/model_params_tt.txt,
seed 1, PRBS7, mode drift with `drift_dir=down` (1e7 bits from 0.735 V / 100 C to 0.665 V / 0 C), run outside
sign-off on the logic of commit febc906 and again after the fix.
- What failed: the logic's lol_mon flagged a loss of lock (cause dLev) in the ramp, with 0 errors in 10,000,128
  bits; dLev sat at code 127 (the adaptive DAC's end, 254 mV) in 13,820 of the trace's 68,980 lines in DONE (20 %)
  and alpha at 60 in 59,000 of them (86 %), ending at 60; least margin to the selected threshold 38.4 mV.
- Cause: the training's choice of Cs, not the CTLE's gain. Trained at the hot end, Cs 12 to 8 took the dLev loop to
  the DAC's end and were skipped, and Cs 7, the first below them, was kept with Vamp about 126 codes (alpha 63): the
  flow's only test of range was the DAC's end itself, with no headroom. Toward the cold end the level grows about
  20 % in DAC codes (the front end's gain rises and the DAC's step falls with the supply), so the maxima in
  background reached the end, and tracking skipped every maximum that reached it (alpha only after a maximum that
  never did), so alpha stayed where it was. At Cs 4, the thickness minimum at both ends and at the corner, the
  level lies at 75 to 90 codes over the whole ramp (docs/logic.md, section adapt).
- Fix (rtl/adapt.sv): a Cs is in range only with Vamp at or below 100 codes (200 mV of the DAC's output), and a maximum at the DAC's
  end is information: in the flow it puts the Cs and every Cs above it out of range (a bisection finds the
  range's top), in background it counts, and alpha steps up toward Vamp / 2 of the end.
- After (the same set, seed and ramp): trained at Cs 4, alpha 40; through the ramp dLev at most 103 codes, alpha
  40 to 48 (8 codes of excursion), the LOL register 0 (no loss of lock), 0 errors in 10,000,128 bits, least margin
  61.4 mV. The ramp up: Cs 4, alpha 48 to 40, dLev at most 104, LOL 0, 0 errors in 10,000,128 bits, 61.5 mV.

### Training: evaluations that decided nothing, and windows longer than their averaging (2026-12-21)
Real-number model on the committed tt set, seed 1, mode train, run outside sign-off.
- What failed: nothing against a row (447.8 us from reset against the specification's 1,500 us), but two thirds of
  the time decided nothing: ADAPT 410.9 us, of which Cs 12 to 6, whose maxima all reached the adaptive DAC's end
  (SAT_CS 0x1FC0), took seven evaluations and about 300 us; each evaluation spent 2048 words settling, 4096 an
  offset step of the crossing search and 8192 on the maximum and minimum; VERIFY 16,384 words (32.8 us).
- Cause: the thesis's flow steps Cs down one code at a time from the top; every Cs above the DAC's range was
  measured in full (maximum and minimum) to be skipped; the crossing search moved one code a step; the windows were
  set for a loop that travels 1/16 code a sample from far away, not for what their averages need; VERIFY's window
  proved a BER four times lower than anything it is there to catch.
- Fix (rtl/adapt.sv, rtl/dlev_loop.sv, VERIFY_WORDS out of reset): a bisection of the range, then only the best
  Cs's unknown neighbours; no minimum on a Cs out of range; a crossing search that brackets (1, 2, 4, 8 codes) and
  halves; the dLev loop in coarse gears for a measurement's travel and fine steps over its window (averages 512
  words, extremes 1024, CDR settle 512); VERIFY 4096 words (docs/logic.md, sections adapt and train_seq). After: 58.0
  us at tt (ADAPT 45.7 us, four probes: Cs 6, 3, 5, 4), the same Cs 4, alpha 47 against 46, pia one code later;
  the model's eye at the new codes 243.8 mV as at the old, margin 75.9 mV against 77.9 (alpha a code higher);
  jitter tolerance 0.547 UIpp as before; 63.2 us at ss on a set made by block runs, Cs 3, alpha 38.

### The drift ramps: a loss of lock nobody read (2026-12-21)
- What failed: the model bench read no loss of lock in any run, so a lane that lost lock without an error passed
  every drift row. On the committed tt set (tests/cases/model_params_tt.txt, ramp ends at every Cs code), mode drift
  down (trained at 0.735 V, 100 C: Cs 7, alpha 63, dLev 73, 361.6 us) flags a loss of lock, cause dLev, count 1, at
  468.9 us of link time, 107.4 us into the ramp, with 0 errors in 10,000,640 bits (the checker's count; a run of
  the model of this change outside sign-off, seed 1, PRBS7). And a ramp's length was link time: on a random payload
  the model counted 9,999,488 of the 1e7 bits (the bit mapping's first 512 left out).
- Cause: the bench's checks were the rows that existed (errors and bits); lol_mon's STATUS.lol and LOL register
  were read only by the logic bench's script.
- Fix: every model run ends with STATUS.lol and the LOL register read through the port (lol, lol_count,
  lol_causes, lol_first_us; a missing or garbled line fails the parse), each jitter trial's read at the next
  trial's start so that no trial moves; the bench sums the losses of the drift up and down, the drift up at
  +100 ppm and the trainings at +-200 ppm into drift_lol (the project's row, at most 0) and says each one's cause
  and time. Mode drift holds the ramp's end until the model's own count holds 1e7 decisions. The loss of lock
  itself came from the training's choice of Cs against the adaptive DAC's range, mended in the adaptation (entry
  adapt: a saturated maximum skipped, and a Cs kept a code under the adaptive DAC's end).
- Left: the bench's ramps train among the drift set's codes (the trained Cs, one above and two below: Cs 2 to 5
  at tt), so its ramp down at tt trains at Cs 4 from Cs 5 and flags none (drift_lol 0 at tt in the bench run of
  this change); the lane trained at the hot end on every code picks Cs 7, where the ramp flags one. ss and ff were
  not run with this change. The ramps run along one diagonal of the supply and temperature box only (0.665 V, 0 C
  to 0.735 V, 100 C), where a low supply and a high temperature, which both slow ASAP7 LVT, partly cancel; the
  steep diagonal, from the slowest point (0.665 V, 100 C) to the fastest (0.735 V, 0 C), is not run yet: its two
  ramps and their ends' block runs took the model bench at tt from 2,006 to 2,975 CPU s, 763 s of it the steep
  ends' block runs (two runs of the bench outside sign-off, pinned to three cores), more than the CI run can take
  until its cost comes down.

### Training from reset on the transistor front end: a model true to the circuit only at its trained codes (2026-12-22)
- What failed: the model's front end was the linear sum of isolated-bit pulses, each taken from the all-minus
  level with the nine latches clocked at the block runs' bench phase, and its latches took their DAC's output as
  their threshold; training, the drift ramps and the jitter tolerance ran only on it, and it was checked against
  the transistors only on the eye at the codes it trained to. Against a transistor PRBS7 run of the front end at
  Cs 12, tt, with the latches clocked half a UI from the block runs' phase and the sequence from its bit 33 (the
  model bench's front-end check), that model was 37.3 mV rms off (13.2 % of its 282.5 mV main cursor, 134 mV at
  worst). Its latch threshold was the DAC's output, while the latch of that day flipped at 134.3 and 135.7 mV
  for DAC outputs of 224 and 254 mV at tt (the block runs' threshold table, make_model_params --corner tt). On a
  model that takes the transistor front end (below), training from the reset codes (Cs 12, alpha 38) timed out
  in ACQ at all eight bench-clock phases across a UI at tt (the model bench at tt on the commit before INIT
  moved, schematic netlists).
- Cause: (1) the CTLE compresses: at Cs 12 a PRBS7 transient peaks at +382 / -373 mV against +465 / -467 mV from
  the pulses, and a pulse from the all-minus level has another gain than the large signal (16.5 mV rms off at Cs
  4). (2) The latches load the slicer input by their clocks: moving their clocks 31.25 ps moved the slicer input
  15 mV rms (45 mV at worst) at Cs 12, multiplicatively (one latch's share about -4.6 % some 17 ps after its clk
  rises and +2.3 % about 155 ps after, the same at Cs 8 and 12 within 0.26 % rms); the pulses held it at the block
  runs' phase, wherever the lane's clocks sat. (3) At Cs 10 and above, with alpha near 38 codes, the phase
  detector has a second stable lock beside the good one, where ACQ hunts; the reset codes had been chosen on the
  linear model, on which the false lock was absent. (4) The latch's threshold did not follow its DAC (entries
  below).
- Fix: the model's front end is fitted on the transistor front end (python/stabaud/front_end_fit.py,
  blockruns.fit_plan): at each Cs one run of a de Bruijn cycle, its slicer input divided by the load modulation
  and fitted by least squares at each sampling phase (the pulse, the dc and the 57 odd products of the seven bits
  around the bit at the instant), the modulation fitted from four runs with the clocks at other instants and
  applied at each model latch's own clocks; the latch's threshold from a table of block runs (docs/model.md,
  section Front end). The model bench checks both against transistors at every corner (the project's rows
  fe_agreement, at most 5 % rms of the main cursor at the Cs the training visits, and latch_threshold_agreement,
  at most 2 mV at DAC codes off the table) and trains from eight bench-clock phases across a UI (train_time_phase0
  to 7). INIT's reset cs_init is 8 (docs/logic.md, section adapt).

### The front end's fit runs: a PRBS9 period, and the products that an m-sequence hides (2026-12-22)
- What failed: the first fit sent one period of PRBS9 (588 bits a run, 36.75 ns) with taps to the channel's echo, 4
  times the isolated-bit runs' cost (2,318 s of ngspice CPU for the tt corner's set against about 1,200). A PRBS7
  period was cheaper but, over one period of an m-sequence, every odd product of its bits is another shift of the
  sequence: 11 of the 57 products had the same columns as taps (27 with taps to the echo), which the taps then
  carried (taps of 1.7 and 4.5 % of the main cursor at 44 and 61 UI).
- Fix: one cycle of the de Bruijn sequence of order 7 (128 bits, every 7-bit pattern once, no product a shift)
  after its last 43 bits, 173 bits a run through the channel's one-way form (no echo, as the model's pulses leave
  it out): the corner's set at tt 921 s of ngspice CPU (make_model_params --corner tt, 2026-12-22). Its fitted taps'
  last UIs hold the fit's error (0.2 to 1.2 % of the main cursor in the last UI at tt), above the window check's
  0.5 %, so the window is checked on an isolated bit's pulse at Cs 0, the code with the longest tail.

### The data latch's threshold against its reference DAC (2026-12-22)
- What failed: the threshold over refp - refn, from rdac7's outputs on a slow ramp, went from 1.15 at code 8 to
  0.54 at code 127 at tt (1.16 to 0.68 at ss, 1.12 to 0.42 at ff). It stopped at 136 / 163 / 111 mV, so dLev
  levels above that could not be reached and alpha = Vamp / 2 was not half of Vamp's threshold.
- Cause: past about 100 to 130 mV each pair steers its whole tail to its higher gate, and the threshold is where
  the steered tails balance. The 576-fin reference pair on CTB 100 fF steered by code 64: its low device carried
  0.11 fC of 17 fC at code 127 (gm/Id 38 /V), and its tail node, precharged in reset by the higher reference gate
  (0.378 to 0.478 V from code 16 to 127), fed CTB. Pairs alike with ideal sources on all gates gave 0.98 to 1.00.
- Fix: the reference pair the same as the data pair (288 fins, CTA = CTB = 108 fF), its gates behind 198 ohm x
  rscale and 80 fF x cscale (the CTLE's output as the data gates see it); the second stage's NIL/NIR 160 and
  NPA/NPB 22 keep the offset rows, clock to q and pins. Not taken: the DAC's common mode +-30 mV, a degenerated
  reference pair, the reference tail retuned, 432 fins, stacked devices, split tails (mixed decisions over about
  2.5 mV), the copy without the second stage's change (4.19 mV of 1-sigma at ss), NRA/NRB 20 to 24.

### The data latch's threshold at large reference differences (2026-12-22)
- What failed: on the latch of the entry above, the block runs' staircase search at tt put code 96 at 175.9 mV
  against 184 mV with the input held; held-out codes -88 / +104 / -116 were off the table by 4.7 / 4.0 / 18.3 mV,
  at ff +72 and -116 by 4.5 and 46.7 mV; at 20 Gb/s at tt the search stopped on decisions mixed over 2.69 mV at
  code 112, and the model bench at ss and ff stopped on the same.
- Cause: each pair steers its whole tail beyond 100 to 130 mV, so near a large threshold xa - xb moved only 0.46
  (code 96) and 0.17 (code 120) mV per mV of input, and the decision followed the data tail's node, which its pair
  charges in reset from the previous input (ta - tr from -12 to +21 mV, the flip from 167 to beyond 194 mV at code
  96). Neither the tail capacitors' reset nor the precharge carried it.
- Fix: each first-stage tail takes one data and one reference device (NB1 onto tr, NB2 onto ta), so both tails sit
  at their balance point at the threshold whatever the code: xa - xb moves 2.3 mV per mV at code 120 at tt, a
  previous cycle from -36 to +500 mV leaves the flip within 1 mV, the held-out codes lie within 0.15 / 0.44 / 0.12
  mV of the table at tt / ss / ff, and the offset, clock to q, pins and energy are unchanged (circuits/dt_latch.sch).
  The cost: the latch's kickback onto the slicer input 62.5 ps after its clock grows at large codes (-6.0 mV at
  code 120 against -3.2 before, at the threshold, tt), and the threshold's gain follows the CTLE's and the DAC's
  common-mode difference (0.987 / 0.983 / 1.000 at tt / ss / ff for 7.5 / 11.4 / -0.8 mV).

### The drift set's codes and alpha under the jitter search, on the model that takes the transistor front end (2026-12-22)
- What failed: the model bench at ss stopped in a drift run, whose training at a ramp end went to Cs 0 while the
  drift set held the ramp's ends for the trained Cs 3, one code above and two below; and at ss the jitter search
  fired a_done_alpha_tracks twice (alpha 49 against Vamp / 2 = 55, 6 codes off, 5 at the maximum before; alpha 53
  against 46), so the bench failed on the assertions.
- Cause: the ends' levels differ from the corner's more on this front end, and the adaptation at an end may keep
  any Cs below its start. In the jitter search the maximum of the 011 level under each trial's sinusoidal jitter
  moves with the trial's amplitude (at ss Vamp / 2 went from 53 to 47 and back to 55 within ten tracking cycles),
  faster than alpha's code a cycle.
- Fix: the drift set's ends at every Cs from 0 to one above the trained one (benches/model.py, neighbours); in
  background alpha moves to 2 codes short of Vamp / 2 at once from more than 4 codes off (rtl/adapt.sv,
  ALPHA_JUMP), then a code a cycle. The jitter search at ss on the same set then fired none and found 0.500 UIpp as
  before (a longer settling of 336,000 bits before each trial's window, tried first, left one firing).

### The logic's setup at the slow corner: words taken 1 ns after they change (2026-12-22)
- What failed: the clean-clone CI run of the commit that compares alpha's jump in 8 bits (the flow's synthesis
  10,491 cells against 10,450) failed flow_setup_slow at -0.0702 ns (+0.0389 in the run before it). Timed again in
  an openroad session on that routed design, 48 endpoints had less than 100 ps: 32 of u_prbs.err_count (worst
  -70.2 ps) and 16 of u_dlev.acc (worst -55.7 ps); the next were u_adapt at +175 and the register port at +153.
- Cause: deser's words change at the clk_word falling edge and the word-clock logic takes them at its rising edge,
  1 ns later. From word_d's clock pin the PRBS checker's path (its generator against the word, a 32-bit popcount,
  a 32-bit sum and its saturation on the carry out) took 1,390 ps at the slow corner and the dLev loop's (eight
  pattern matches, their counts times a step, a 19-bit sum, then its comparison with the range's ends) about
  1,375, against the 1 ns and the capture clock's 330 ps more insertion delay than the launch clock's: a few tens
  of ps of placement decided the row, so any change of the logic could fail it.
- Tried, not kept: the top registered word_d and word_a at clk_word for the checker and the dLev loop (one word
  later, the whole 2 ns; the phase detector kept deser's words). The flow then met +0.0707 ns, but the one word
  moved the model's runs: in the clean-clone CI run of it the model bench at ss stopped in the jitter search on
  a_done_alpha_tracks (alpha 51 against Vamp / 2 = 45, 6 codes off, 5 at the maximum before), two maxima after a
  trial of 0.625 UIpp at 40 MHz ended: the eye's change fell across two measurements (Vamp / 2 from above 53 to 49
  to 45), and alpha, moved to 2 codes short of 49, was 6 off 45. Alpha moved onto Vamp / 2 instead of 2 codes
  short of it (model runs on that run's parameter sets): the search at ss passed, but at ff the drift ramp down
  fired it 19 times: there alpha stepped between 48 and 49 every cycle with the dLev code near 93 and 104 (the
  lock point moves with alpha), and once a jump came, alpha 47 read Vamp / 2 = 53 and alpha 53 read 47, so jumps onto
  the target alternated between them. Both were dropped.
- Fix: the same results each word, with less logic after the word (rtl/prbs_check.sv, rtl/dlev_loop.sv). The
  checker adds the word's count to the low 6 bits of its counter only; the carry selects the high 26 bits plus 1,
  and with them all ones it saturates, both from the counter alone; the popcount is a balanced tree. The dLev loop
  takes each filter's difference of the counts times their steps in 13 bits, selects the filter's and then the
  gear's, and tests the range on that difference against bounds made from acc and the gear alone ((ACC_MAX - acc)
  / 2^s and (ACC_MIN - acc - 1) / 2^s rounded down), beside the sum. Checked against the modules of the commit
  before, side by side in Icarus on the same inputs (a scratch bench, 2,000,000 words of PRBS7 with errors, random
  controls, loads near both ends of the range, the error counter set near its top): 0 differences in acc, code,
  nmatch, locked, bit_count and err_count. The model bench outside sign-off on the failed run's parameter and
  drift sets at tt, ss and ff: every figure the same as in that run. The flow bench (8 threads, outside sign-off):
  0 violations, setup / hold slack +0.0618 / +0.0455 ns at slow and +0.1681 / +0.0231 ns at fast; the word-clock
  paths now have +0.179 ns (u_dlev.acc), +0.267 (u_prbs) and +0.272 (u_adapt); the worst setup path is the reset
  synchroniser's ck2 sample of clk_word at +0.0618 ns (+0.1206 ns in the failed run, +0.0707 with the registered
  words).

### pi_slice: an edge lost when the code steps down across a quadrant boundary (2026-12-22)
Figures from the code-change bench (benches/pi_change.py) run outside sign-off and from scratch decks of the same
circuit and loads (the data interpolator on its line in rx_slice, its clock buffers, four latches, two selectors'
retiming latches and the divider on ck0 and ck180), schematic netlists, unless marked.
- What failed: on the interpolator of 710af1f (`signoff sim` of pi_change at tt) 28 edges were lost: 14 of the 32
  steps of one code down across a quadrant boundary (16 -> 15, 32 -> 31, 48 -> 47, 0 -> 63, each at eight
  instants over the period) lost one edge of ck0 and one of ck180 (a period of about 496 ps); no step up and no
  step inside a quadrant lost one. A scan of 16 instants of 16 -> 15 lost an edge at 6 of them at tt and at 12 at
  ss. The background CDR makes exactly these steps, continually while it dithers at a boundary. pi_lin measures
  settled delays, every lane holds its codes and the model moves to a new code at once, so no bench had changed a
  code while the interpolator ran.
- Cause: the quadrant mux and the unit switches took a new code at whatever instant it came, while each
  integrator precharges while both of its muxed phases are low and integrates from them. A step down across a
  boundary moves the pair, and with it the precharge window, 62.5 ps earlier: a change in or just before the new
  window left the node without its precharge or cut it, the comparator made no pulse and the output latch lost an
  edge. With the code lines driven by ideal sources, switched x ps after the old lead line's rising edge, 16 -> 15
  lost no edge for x from 80 to 150 ps at tt and from 90 to 120 ps at ss, and the same 125 ps later: the two
  integrators run half a period apart, and the instants that suit both are the overlap of their windows.
- Tried, not kept: (1) one 6-bit register for both integrators (264 devices), clocked as the lag line rises, its
  slave on two rails so that a bit's two lines switch together: no edge lost at tt, ss or ff in the code-step
  decks, but at ss only in a narrow range of its delay (3 fF more on its clocks, about 6 ps later, lost edges),
  and with a one-rail slave (kb an inverter after k) edges were lost at ss. (2) A register for each integrator
  clocked at its lead line's rising edge, the code 40 to 48 ps after it at ss: every step down across a
  boundary at ss lost an edge. At the change the lag units' gate line, switched through the muxes from one bench
  clock to the other, came up about 25 ps late, and the node had not reached the comparator's threshold when the
  new quadrant's precharge began.
- Fix: a register for each integrator, clocked as that integrator's lag line rises (pi_slice's text gives the
  circuit and the sizes): between its lag edge and its lead's falling edge both of its phases are high, and
  after a step of one code the new pair integrates there too, so no precharge starts or is cut at the change.
  Each integrator line has a 4:1 mux of its own (the two integrators switch at different instants). 404 devices
  (148 before). The code-change bench at tt, ss and ff: 0 edges lost or added, the worst period error beyond the
  step 1.5, 5.6 and 0.1 ps; ss with the wires doubled (a scratch run of the same decks at a 1 ps step): 0 lost,
  15.0 ps. Steps of 2 and 5 codes across a boundary at ss (4 instants each): 0 lost. At ss the code taken 6 to
  8 ps later than it is (capacitors added on the register clocks) still lost none, 13 ps later lost 16 of 48; at
  tt 13 ps and at ff 9 ps later lost none. The interpolator bench's decks outside sign-off: reversals 0 / 0 / 0,
  worst step 4.41 / 4.16 / 6.06 ps, INL 0.33 / 1.54 / 1.13 ps at tt / ss / ff (4.66 / 4.19 / 5.57 and 0.58 / 1.23
  / 0.97 before); at ss with the wires doubled 3 reversals at the quadrant changes, the worst -1.54 ps (-0.67
  before), INL 2.94 ps; the interpolator's power at code 0 397.1 / 359.6 / 430.7 uW (346.7 / 313.0 / 365.5).
- Not mended: a jump down by several codes across a boundary can need a period shorter than the integrator can
  finish before the new quadrant's precharge: the code-step decks with jumps, 8 instants each, lost an edge at
  every instant for 44 -> 20 (24 codes down) at tt, for 22 -> 10 (12 down), 44 -> 20 and 5 -> 60 (9 down) at ss,
  and for 20 -> 12 and 36 -> 28 (8 down) at ss at 8 of 32 changes; none at ff; no jump up lost one (9, 12, 24 and
  32 codes). The logic makes such jumps only on the adaptive interpolator (the adaptive phase search moves pia by
  more than a code, and the logic waits PIA_SETTLE words before it uses the adaptive sampler's decisions) and on
  pii in frozen mode; the data interpolators move one code a word.
- What failed next (the clean-clone CI run of 0c79315): the lane bench at ff stopped, its operating point not
  solved (with KLU and then with the default solver, gmin and source stepping failed), and at tt and at 20 Gb/s
  only the default solver solved it. Cause: the three interpolators' 72 register bits hold with the bench clocks
  static at t = 0, and their metastable points leave the solver no solution, as the interpolators' output
  latches did before they had a power-up state. Fix: the lane deck gives every node of each register bit the
  level of its code (python/stabaud/lane_deck.py, register_state); that run's ff deck with it solved its
  operating point by dynamic gmin stepping, with KLU and with the default solver (1.5 ns of each, outside
  sign-off).

### The loss-of-lock monitor: a jitter trial at a bit error rate of 1e-3 not flagged (2026-12-22)
Model runs outside sign-off on the parameter and drift sets of the clean-clone CI run of 0c79315, unless marked.
- What failed (that CI run): the model bench at ss stopped in the jitter search on a_done_alpha_tracks (alpha 50
  against Vamp / 2 = 45, 5 codes off, 5 at the maximum before) at 1720 us, in the trial without jitter that
  followed a trial at 40 MHz, 0.625 UIpp that failed with 239 errors in 262,752 bits. The monitor had flagged no
  loss of lock: its errors cause needed 16 words with an error in a window of 256 (2e-3), and the trial's errors,
  about 7 words a window on average, stayed under it; the loop checks of DONE, which stop once a loss of lock is
  flagged, went on judging alpha against a Vamp / 2 that moved 6 and then 3 codes a cycle. The interpolator's new
  delay tables moved the search onto that trial; the same search passed in the run of c977df0.
- Tried, not kept: alpha's jump to one code short of Vamp / 2 instead of two. The search at ss passed, but on the
  drift ramp down at ff the assertion fired 7 times: there the adaptive offset steps between two codes each cycle
  and the maximum with it (Vamp / 2 near 41 and 47), and from alpha 46 a jump to 42 read 47. From the same gap of
  5 codes the ff case needs a jump at least two codes short and the ss case one at most one short: no one rule of
  that form serves both.
- Fix: the monitor's errors cause at 8 words with an error in a window (1e-3; rtl/lol_mon.sv). At 4 the top
  testbench (tests/rtl/tb_stabaud_logic.sv) had a loss of lock flagged where its data went back from random data
  to PRBS7. The model bench at tt, ss and ff: the trial at 40 MHz, 0.625 UIpp at ss now flags a loss of lock, no
  assertion fires, the jitter tolerance is 0.516 / 0.531 / 0.578 UIpp and the training and drift figures are
  those of the CI run of 0c79315 at tt and ff.
- Still marginal: a_done_alpha_tracks fires where the eye moves by more than about 2 codes of alpha a cycle for
  two cycles while no loss of lock is flagged; it passes on the committed logic at every corner.

### pi_slice: a code taken partly when it reaches the pins in a register's window (2026-12-23)
Runs outside sign-off, schematic netlists: the code-change bench's window scan (benches/pi_change.py, its deck and
count) and scratch decks of the same circuit and loads.
- What failed: each integrator's register took the code pins at its lag edge, and a change whose bits crossed in the
  2 to 5 ps before a register's clock was taken partly, some bits at one edge and the rest at the next: for one
  period the integrator ran a code that mixed the old and the new bits (32 -> 31 gave 0 or 47), and a mix that steps
  down across a quadrant boundary loses an edge. The window scan on the circuit of eef0b4f (32 <> 31 at 1 ps from
  -24 to +8 ps of register A's clock cra, the bits together and in two groups 30 ps apart, the units or the quadrant
  bits first; 132 changes a corner): 26 edges of ck0 and ck180 lost at tt and 40 at ss, the bits together losing one
  at -16 to -14 ps at tt in both directions, the worst period 250 ps (an edge missing) off its nominal. The
  code-change bench's eight instants fell outside every window (8.75 ps after and 22.5 ps before the nearest
  crossings at tt), and the logic's constraints left the code bits free to cross anywhere in 1.4 ns of a word.
- Cause: a register of several bits that samples pins which change at any instant takes each bit on its own; no
  timing of the pins could keep them out of the windows, which move against the logic's clock by 3.9 ps a code (the
  logic's clock comes from ck0) and with supply and temperature.
- Fix: only a sampler E takes the pins; integrator A's register takes E's code only where three samples a period
  apart agree (E, its copy L one period older, and a one-bit register that keeps the last compare), and B's register
  takes A's code (circuits/pi_slice.sch gives the circuit and the sizes; 702 devices, 404 before). A mix lasts no
  longer than a window plus the spread of the bits' crossings, so three samples over two periods (500 ps) agree only
  on a whole code wherever the spread stays under about 490 ps; the logic's constraints now hold the interpolator
  codes to 0 to 400 ps after clk_word (flow/constraint.sdc), and the routed logic meets that with 0.1506 / 0.1161 ns
  of setup / hold slack at slow and 0.2696 / 0.0596 ns at fast (`signoff sim` of the flow, 2026-12-23; the four rows
  flow_pi_codes_*). In scratch decks of 32 <> 31 at 1 ps from -24 to +8 ps of E's clock cre (66 changes a corner), E
  took a mixed code at 4, 5 and 4 changes at tt, ss and ff, its window -14 to -13 ps, -20 to -18 ps and -11 to -10
  ps from that crossing; registers A and B never did. The window scan of the bench (its span -24 to -4 ps holds
  those windows) counts no edge lost or added in its 126 changes at tt, and the grid of 80 changes none (`signoff
  sim` of pi_change at tt, 2026-12-23, at the 2 ps step); with the bench as committed (the 4 ps step and the windows
  below), none at tt, ss or ff either (`signoff sim`, the same day). A code now reaches integrator A 3 to 4 periods
  after the pins change and B half a period later, and the model takes a code three ck2 cycles after the logic sets
  it (one before).
- What failed next (the clean-clone CI run of 893e028, SIGNOFF PASS, the bench's changes 7 periods apart and its
  settled edges after a change counted from 5.2 periods): at ss, ck180 still moved 5.1 to 5.6 periods after some
  changes (one or two edges 2 to 3.3 ps off on their way to the new phase, behind integrator B's load), so the
  bench's first settled edge after a change could be one of them and the edges after it went uncounted until the
  next change's window. Fix: a change moves no output edge before its code is loaded, 3 periods after the pins cross
  at the soonest, so the settled edges before a change are taken up to 2.4 periods after it, and those after it from
  5.9 periods after its last bit; consecutive changes share their settled edges and the changes are 6 periods apart
  (python/stabaud/pi_change.py, BEFORE, AFTER, GAP).
- Tried, not kept: (1) two samples a period apart (E and L alone, 680 devices), run on one change at tt: it holds
  while the bits cross within about 240 ps, and the routed logic's interpolator codes already spread over 229 ps at
  slow (piq's bits 554 ps after ck2 at the earliest, derated early, to 783 ps at the latest, derated late), so the
  bound would leave no margin. (2) Three registers E, L1, L2, E compared with L2 (776 devices), run on one change at
  tt: the code taken at the same edge as with the one-bit register kept, for 74 devices more. (3) Register B's
  master and A's hold input on A's own lines ka*: ka0 and ka1 (1/1 inverters) crossed 8 ps later after cra at tt
  (21.5 against 13.7 ps), where the slow corner had lost edges with the code taken 13 ps late; the copy inverters
  NKC* on A's slave node carry them instead. Not done: a second sample at register B's clock, half a period after E
  (a sampler fewer): it tolerates only about 115 ps of spread, under the routed logic's.
- The cost: the interpolator's code deck at tt takes 7.5 s of CPU against 4.2 (the block runs' 64 a set, pi_lin's,
  the power budget's) and the lane deck carries 894 devices more in its three interpolators; the code-change bench
  at tt took 4,297 s of CPU with two ngspice runs (about 500 s before), 80 plus 126 changes 7 periods apart; the
  clean-clone CI run of 893e028 took 93.4 minutes against 57.8 for 2b7614f (README, section Cost of a run). Its
  decks now run at a 4 ps largest step: on three changes at tt, 55.2 s against 76.0 s of CPU, the same counts, the
  steps 4.33 against 4.40 ps and the period errors within 0.02 ps. With KLU as well they took 47.0 s, but KLU
  stopped a grid deck at ff (0 <> 63) with its time step too small at 1.64 ns, where the default solver ran it at 2
  ps and at 4 ps; the decks keep the default solver. With the changes 6 periods apart the bench took 3,144 to 3,338
  s of CPU a corner (`signoff sim` at tt, ss and ff side by side, 2026-12-23).

### pi_slice: a late sample passed on (2026-12-23)
Runs outside sign-off, schematic netlists: the code-change bench's library (python/stabaud/pi_change.py, its decks,
count and register reads) run from a scratch driver on the circuit of 3240d8b, and scratch decks of the same circuit.
- What failed: the sampler E that takes the code pins can catch a bit mid-crossing and resolve it late; at ss one
  bit of E still moved some 200 ps after E's clock cre rose. The load (ld) and the code that register A loaded were
  both taken from E's newest sample, and A takes its input at its next edge, about 225 ps after cre: a sample that
  resolved that late reached A's input with ld still high, and A, then B, ran a mixed code for three periods (ld
  then stays low and A's hold path keeps the mix). The window scan (1 ps steps of 32 <> 31) found none: the instants
  that resolve late enough are well under 0.5 ps wide, and the scan counted edges only, while a mix that moves the
  phase by a UI can lose none.
- The scan that shows it: at each quadrant boundary (16 <> 15, 32 <> 31, 48 <> 47, 0 <> 63), down and up, 0.25 ps
  apart across the sampler's window (the span from the 1 ps steps of the bits together: E's first sample after the
  change went from the new code to the old one between -19 and -16 ps of cre at ss, -15 and -12 at tt, -12 and -9
  at ff, each widened by 0.5 ps: 17 offsets, 136 changes a corner, with the 1 ps steps' 42), and in every period the
  code held by A's and B's registers read from their lines before their clocks rise. At ss, 16 -> 15, 32 -> 31 and
  48 -> 47 at -16.25 ps each ran a mixed code for 3 periods in A and 3 in B (18 periods in all), and 32 -> 31 there
  lost an edge on ck0 and on ck180 (the worst period 123 ps off the nominal beyond the step; 16 -> 15's 64.8 ps, the
  data clock a UI early); E took a mixed first sample at 55, 58 and 51 changes at ss, tt and ff; at tt and ff no
  register took a mix and no edge was lost.
- Cause: the three-sample rule holds only where the sample it loads and the samples it compares have settled before
  register A's edge; E's newest sample had about 225 ps less the compare's 90 to 120 ps, and a metastable sample has
  no bound on the time it takes to resolve.
- Fix: E's bits reach only L, which takes them a whole period later; M (NFM*, 96 devices) takes L's bits at the same
  edge; the compare is L against M and register A's input mux loads L, so ld is high only where L, M and the sample
  before M agree (circuits/pi_slice.sch; 798 devices, 702 before; the clock inverters that drive cre and creb 9/9
  fins into the 76 fins of 19 one-bit registers, 6/6 into 52 before). A sample has a period less L's setup to
  resolve before anything reads it, and one that resolves within it can delay a change by a period but pass no mix;
  the compare and the load come from L and M, which took inputs that had settled. A code now reaches integrator A 4
  to 5 periods after the pins change, B half a period later, and the model takes a code four ck2 cycles after the
  logic sets it (three before).
- The bench (benches/pi_change.py) keeps the scan as its fine part (the span from the 1 ps steps, not widened: 13
  offsets at 3 ps, 104 changes a corner), with the rows pi_change_window_mixes and pi_change_mixes (the grid's
  changes) for the registers' mixed periods, at most 0, beside the edge rows. The grid's changes overlap, each
  counted before the next can move an edge (5 periods apart instead of 6). A scan's change waits for the sampler's
  clock to settle at its old code, which moves by a quarter period when register A takes a step across a quadrant
  boundary: placed 4.6 periods after the change before, a change met the sampler's clock still at the code before
  (seen in a `signoff sim` at ss, stopped), so it comes at the first crossing of the old code's phase 4.5 periods
  after the crossing at which the sampler took the change before for certain (python/stabaud/pi_change.py, SURE and
  SETTLE), and the bench fails where a scan's change finds no crossing of the sampler's clock at its old code's phase.
- What failed next (the clean-clone CI run of 7a84a5c, 2026-12-23): the fine part's span came from the 1 ps steps of
  32 <> 31 alone, not widened, and the bench required every pair's sampler to be clean at both of its ends; at tt,
  47 -> 48 was still mixed at the span's last offset (-12.00 ps; 32 <> 31 was clean there), so the bench stopped and
  its four rows at tt gave no value (SIGNOFF ERROR, 59 of 63 items passed; at ss and ff every figure of the bench
  was in: no edge lost or added and no mixed period in 80 grid changes and 230 scan changes, E took 58 and 52 mixed
  samples). Cause: each pair's bits cross in their own directions (47 -> 48 lowers c0..c3 and raises c4) and
  the sampler's window for them is not inside 32 <> 31's. Fix: where a pair's sampler is not clean at an end of the
  span, the bench carries that pair's span 1 ps further past that end, 0.25 ps apart, down and up, and fails only
  where it is still not clean after 2 ps (python/stabaud/pi_change.py, fine_ends, fine_extension). The bench so
  committed at tt, outside sign-off on the corner's header and netlists of that CI run (2026-12-23): 48 <> 47 carried
  to -11.00 ps (47 -> 48 mixed at -12.00, clean from -11.75), no edge lost or added and no mixed period in 80 grid
  and 238 scan changes, E mixed at 59 samples, the worst period error beyond the step 1.7 ps (grid) and 0.2 ps (scan).
- Open: the model now takes a code four ck2 cycles after the logic sets it, and at tt its training ends on other
  codes at three of the eight bench-clock phases (Cs 2, alpha 45, 60.1 us, against Cs 3 at all eight before); the
  tt lane ran on those (eye 168.2 mV, smallest margin to +-alpha 34.4 mV, against 213.9 and 57.2 in the run of
  893e028). Every row holds; why the training ends there was not looked into.

### CI past its limit (2026-12-24)
- What failed: the CI run of 7f2fd4f did not end within CI's limit: its spec check alone took 10,336 s (63 of 63
  items passed) and the run was stopped in its faults check. The clean-clone CI run of 7a84a5c on this machine had
  taken 11,947 s (199 minutes): spec check 10,230 s for 78,601 core-seconds, faults check 1,686 s.
- Cause: the work grew and the machine slowed. The interpolator's code path went from 404 devices to 798 in two
  mends (three samples that agree; samples a period old), and every interpolator deck carries it (pi_lin's 64
  codes, each block-run set's 64, the lanes' three interpolators, the code-change bench); the code-change bench took
  7,314 to 7,561 s of CPU a corner; and the benches that no change touched took 1.6 to 1.7 times their CPU in the
  run of 893e028 (the README, section Cost of a run). The faults check's two long runs, the model bench and pi_lin at
  tt, took 28 and 27.6 minutes on four to six and two ngspice processes, beside an idle half of the machine.
- Read to find the cost (runs of decks from that CI run's folders, alone or four at once, this machine,
  2026-12-24): a block-run set is about 2,500 s of CPU alone, of which the front end's 16 fit runs 845 s (53 s each)
  and the interpolator's 64 code decks 1,024 s (16 s each); in that CI run's sets the front end's runs took 56 % of
  the wall summed over the runs and the interpolator 28 %. Of pi_slice's 798 devices about 650 are its code path's
  registers and compare. The pi_change decks took 3.2 s a simulated period alone. Throughput: eight copies of the
  interpolator's code deck at once took 3.0 s of wall a deck, sixteen 2.4 s and thirty-two 2.5 s (14.5 s alone), so
  more processes than cores cost nothing here. Not taken: ngspice's bypass option (14.8 s against 14.5 s) and the
  BSIM-CMG model compiled here by OpenVAF from the kit's Verilog-A (14.1 to 14.9 s against 14.5 to 14.8, the same
  waveforms within 2e-5); the code decks at a 3 and 4 ps largest step (13.4 and 10.7 s against 15.6 s at 2 ps,
  the delay at code 5 0.20 and 0.46 ps later than at 2 ps, 170.80 ps at 2 ps and 170.67 at 1 ps), which would move
  the model's delay tables.
- Fix, four parts, none of which eases a row or a limit:
  - the block runs, pi_lin and the code-change bench run as many ngspice processes as the machine has cores, those
    beyond the count each had before (half of them, a quarter for pi_lin, half for the code-change bench, whose
    count was a quarter) at nice 10 (signoff_env.Slots, blockruns.Runs): in the spec check those take only what the
    other benches leave (a nice-10 process gets about a tenth of a nice-0 one's share of a core), and a bench that
    runs alone, as the faults' runs and the spec check's last ones do, takes the whole machine;
  - pi_lin's 64 code decks at 2 ps, the block runs' step: at tt, ss and ff, on the header and netlists of the CI
    run of 7a84a5c (the circuit of 7f2fd4f), 0 reversals, step_max_ps 4.4089 / 4.1679 / 6.0705, inl_ps 0.3331 /
    1.4289 / 1.1346 and step_min_ps 3.6800 / 1.2746 / 2.8308 against that run's 4.4417 / 4.1596 / 6.0816, 0.3460 /
    1.4236 / 1.1404 and 3.6798 / 1.2802 / 2.8491 at 1 ps: within 0.033 ps (against rows of 9 and 10 ps); the 2 ps
    step had been set aside on 2026-12-20 for differences in the printed digits (section The interpolator bench's
    step);
  - the code-change bench's steps of the bits in two groups 400 ps apart at 0.5 ps steps across the sampler's
    window (the fine part's span from the 1 ps steps of the bits together) and 1 ps beyond each end, 44 changes a
    corner, where they were 1 ps apart from -24 to -4 ps (84): away from the window the sampler takes the first
    group's bits cleanly at its first crossing and the second group's two crossings later, so every offset there
    runs the same samples in the same periods, and the 1 ps steps of the bits together, kept from -24 to -4 ps,
    show the first sample clean there at each corner; across the window the groups' steps are now twice as dense.
    The bench at tt, outside sign-off on that CI run's header and netlists (2026-12-24): 80 + 198 changes (278
    against 318), no edge lost or added and no mixed period, the groups from -16 to -11 ps, the fine part as
    before (-15 to -12 ps and 48 <> 47 to -11), E mixed at 59 samples, the worst period error beyond the step 1.7
    ps (grid) and 0.2 ps (scan), as in the bench's run at tt of 2026-12-23 (80 + 238 changes); 5,384 s of CPU
    beside a lane's and the model's block runs;
  - the lane and model benches fit the front end at the Cs codes their model runs reach, not at all 16
    (blockruns.corner_set: 0, 4, 8 and 15 first; then each code in a training's trace, the model bench's jtol
    run's and the drift set's codes, and those runs again until no code is added; the others interpolated). A run
    whose trace holds only fitted codes reads no other code's front end, so it gives what a set with every code
    fitted gives; the lane bench checks that its final training visits what the round before did, and the model
    bench checks every run's trace at its end and fails on a code that was interpolated. The lane bench's model
    part at tt (2026-12-24, on that CI run's header and netlists): Cs 0 to 4, 8 and 15 fitted in three rounds
    (the trainings' codes 2, 3, 4, 8, 15, then 1 too), the trained codes (Cs 2, alpha 45, dLev 15, pii 8, pia 14),
    train_us 60.088 and the model's eye 162.484 mV those of that CI run's lane, which fitted every code.
- What failed next (the clean-clone CI run of 002d073, 2026-12-24, stopped at 105 minutes, its DFE bench failed):
  there every bench ran all its processes at its own priority, about 120 on the 8 cores, and each bench's single
  long run got about a
  fifteenth of a core: the DFE timing bench's KLU runs passed their 3,600 s guard at every corner (44 to 49 minutes
  of wall for the whole bench in the run of 7a84a5c), the bench fell back to its 1 ps runs and its 90 minutes ran
  out; the lanes' transistor decks had started at 62 to 72 minutes. The runs that did end took the CPU of the run
  of 7a84a5c or less: latch_offset 181 to 187 s, pi_lin 1,278 to 1,414 s at 2 ps (2,259 to 2,357 at 1 ps). Fix: the
  processes beyond each bench's count before at nice 10, as above; the guards in seconds raised to sit far above a
  loaded machine's times: the DFE bench's runs 10,800 s (its 240 minutes in signoff/stabaud.toml, 90 before), the
  lane's transistor run 14,400 s (7,200 before, against its 4,231 s of wall in the run of 7a84a5c).
- The clean-clone CI run of 071a0ab (2026-12-24; `make -j4 test` at nice 5 beside it for 19 of its minutes) ended in
  SIGNOFF PASS in 10,366 s (173 minutes): spec check 9,638 s for 74,206 core-seconds, faults check 682 s (the
  model bench at tt with its fault 11.2 minutes, pi_lin 7.8; 28.0 and 27.6 in the run of 7a84a5c), 953 tests, every
  lane and model figure at every corner the one of the run of 7a84a5c, line for line; pi_lin's within 0.033 ps;
  the code-change bench's rows 0 with 278 / 270 / 270 changes. The README gives its timeline (section Cost of a run).
- What failed in it: a run's priority was fixed when it started.
  The runs that a bench started beyond its count at the spec check's start, at nice 10, got a tenth of a share for
  as long as the machine stayed full, and went on long after the runs at the bench's priority had ended with
  nothing left to give their places to: the model benches' clock load modulation runs at tt and ff (three fit runs,
  63 s of CPU each alone) and four of the code-change bench's grid decks a corner were still running two hours in,
  the model benches' corner sets waiting on them (written at 123 to 126 minutes). Fix: signoff_env.Slots (and
  blockruns.Runs, through it) sets the oldest run at the lower priority back to the bench's own (its process
  reniced) whenever a run at the bench's priority ends, so that the bench always has its count at its own priority
  while it has that many runs; and the pi_lin and code-change benches run at nice 5, as the model bench does: a
  lane's block runs and then its transistor deck are one chain (the decks started 71 to 82 minutes in, the last
  ended at 151.1 minutes), and these benches have none as long.
