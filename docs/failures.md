# Design failures: what failed, its cause, its fix

A dated log of the failures met while designing Stabaud. Figures come from hand-run ngspice decks on the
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
  vdd and 2 mV a step; INL 0.003 LSB at tt and 0.10 LSB at ss (hand decks, schematic netlist).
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
Figures from hand runs of the interpolator bench's own code decks (benches/pi_lin.py, the latch clock pins as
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
Hand decks of each block at tt, ss and ff (ideal clock and data sources), schematic netlists.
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
  threshold) give about 16 mV of 1-sigma offset by hand arithmetic, against the 12 mV worst-case row; the latch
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
