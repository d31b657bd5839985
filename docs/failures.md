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
