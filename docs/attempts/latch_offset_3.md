# latch_offset, attempt 3 (2026-12-19): not taken

Bench: benches/latch_offset.py on a copy of the project with the changed sheet (`signoff sim` on the copy),
schematic netlists.

- What changed from attempt 2: the reference pair NA2 / NB2 from 96 to 192 fins, nothing else (the reference
  gates hang on the DACs' 10 pF outputs, not on the CTLE). The 28 fF reference capacitor already keeps the
  threshold gain near 1 (22 fF gave 0.81, 16 fF 0.57 at tt, seed 17 and the check latches).
- Result, worst / 1-sigma: 17.90 / 5.56 mV at tt (gain 1.00), 17.21 / 5.36 at ff (gain 0.92); at ss the bench
  stopped with an error (seed 14 undecided 0.45 period after the clock in its last round, a probe next to its
  flip), so ss has no bench figure; a reading of that run's waveforms leaving seed 14 out gave 18.25 / 5.83 mV.
- Costs: clock to q at +-10 mV 42.8 / 44.2 ps at tt, 60.6 / 62.4 at ss, 37.9 / 38.6 at ff (35.1 / 36.7, 49.4 /
  51.6, 29.5 / 30.6 with the 96-fin pair in the same deck), from the 192-fin drains on xa and xb; the DFE timing
  bench at ss with the wires doubled made 1 wrong bit of d in 292 (d settling up to 93.6 ps).
- Why short: the reference pair is a small part of seed 17's offset: with its mismatch set to zero seed 17
  still gives 9.30 / 9.64 / 8.95 mV at tt / ss / ff, and by the square root of the fins it would need 1,400 to
  2,100 fins, slower still. A hand trial at 384 fins (seed 17 and the check latches only) gave 15.84 mV at tt and
  ff. Under 12 mV needs a larger data pair (capped by the CTLE's load) or another latch architecture.
