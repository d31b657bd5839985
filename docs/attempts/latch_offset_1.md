# latch_offset, attempt 1 (2026-12-19)

Row: data-latch input offset, untrimmed, at most 12 mV worst over a fixed-seed mismatch run (latch bench,
transistors). Bench: benches/latch_offset.py, 30 fixed seeds (1 to 30), schematic netlists, hand runs with the
sign-off's corner headers on an earlier version of the bench (input pins loaded with the mean of the other
latches' reset and evaluation capacitance).

- Starting point (attempt 0, the first cut: 10-fin input and reference pairs, 4-fin clocked tails): worst 288.8 mV
  at tt, 185.6 mV at ss (1-sigma 76.9 / 60.0); at ff seed 18 lay beyond -320 mV. The tails emptied xa and xb in
  15 ps, a first-stage gain of 0.11, so the second stage decided from its own mismatch.
- What changed: each first-stage tail runs into a 32 fF capacitor emptied while clkb is high, so the pairs switch
  off once it has charged and xa, xb stop near 0.3 V (a gain of about 3.2 at tt); input and reference pairs 96
  fins; second stage 32 / 16 / 32 / 4 fins.
- Result, worst / 1-sigma: 19.97 / 6.64 mV at tt, 19.97 / 7.07 at ss, 19.97 / 6.45 at ff; the worst is seed 17
  at every corner; threshold gain 1.14 / 1.10 / 1.15.
- Why short: seed 17's four input devices add up to 18.8 mV by arithmetic (a 3.4-sigma draw); the data pair is
  capped near 96 fins by the CTLE's boost row with the wires doubled.
