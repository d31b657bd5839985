# latch_offset, attempt 2 (2026-12-19): the committed latch

Bench: benches/latch_offset.py as committed, 30 fixed seeds, schematic netlists, hand runs with the sign-off's
corner headers (at ss also `signoff sim signoff/stabaud.toml latch_offset --corner ss`: the same figure).

- What changed from attempt 1: the reference side's tail capacitor 28 fF for a threshold gain near 1; the second
  stage 48 / 24 / 48 / 6 fins (its own mismatch about 2.0 mV of 1-sigma at tt on 12 seeds); 1 Mohm from each tail
  capacitor's node to vss (the nodes float at DC with clkb low, and the DFE timing bench's operating point did
  not solve without them).
- Result, worst / 1-sigma: 19.97 / 6.16 mV at tt, 20.31 / 6.47 at ss, 19.62 / 5.99 at ff (seed 17); threshold
  gain 1.04 / 1.09 / 0.97.
- Why short: the input devices dominate; with nine such latches the CTLE's boost at its highest code at ss with
  the wires doubled is 11.13 dB against the 11 dB row, so the data pair can't grow (seed 17 would need about 270
  fins for 12 mV).
- Costs: clock to q at +-10 mV 35.5 / 37.1 ps at tt (31.1 / 32.0 before), input capacitance 2.15 fF a side
  (0.36), clock pins 2.54 / 3.20 fF (0.80 / 1.04), 27 fJ a decision (7.8); the block runs' 10-90 % sampling
  window at ss with the wires doubled 20.6 ps.
