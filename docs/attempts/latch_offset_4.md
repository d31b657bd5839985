# latch_offset, attempt 4 (2026-12-19): the scaled latch, taken

Bench: benches/latch_offset.py as changed in this attempt, `signoff sim signoff/stabaud.toml latch_offset --corner
C` at tt, ss and ff, schematic netlists, 30 fixed seeds (1 to 30), the CTLE as committed (600 ohm loads; the bench
measured its output resistance as 595 / 682 / 505 ohm at tt / ss / ff). Trials of other sizes were the same
command on the netlist with the sizes changed, each named below.

- What changed in the bench: each latch has its own clock pair (25 ps linear edges, 15 ps 20-80 %, the edge
  clkbuf is to give; before, one 50 ohm source drove the 33 latches' clock pins, about 340 fF with these pins);
  the source resistance at the latch inputs is the CTLE's output resistance from the load run (the real part of
  its output admittance at 8 GHz) instead of 600 ohm x rscale; an undecided probe is left out and its latch gets a
  further round of its own when its bracket is left wide (none was needed in the runs below); the run ends 0.6 of
  a period after its last clock edge (0.5 before); offset_sigma_mv, threshold_gain and the latch's costs are
  printed as figures.
- What changed in the latch from attempt 2: every device scaled (one trial on the schematic netlists, device order
  kept, so every seed keeps its draws): data pair 96 to 288 fins, reference pair 96 to 576, tails 24 to 96, tail
  capacitors CTA 32 to 128 fF and CTB 28 to 100 fF, precharge 8 to 32, reset 4 to 16, second stage 48 / 24 / 48 / 6
  to 96 / 48 / 96 / 12. The trial had CTB at 116 fF; this attempt set it to 100 fF for the threshold's gain.
- Result, worst / 1-sigma / threshold gain: 10.33 / 3.51 mV / 1.048 at tt, 10.67 / 3.87 mV / 1.159 at ss,
  10.33 / 3.34 mV / 0.931 at ff (seed 17 the worst at every corner; the check latch without mismatch +0.00 mV).
  The latch offset row (12 mV) and the project's latch_offset_sigma row (4 mV) are met at the three corners.
- The threshold's gain against CTB (same bench): 116 fF 1.155 / 1.184 / 1.091 (1-sigma 3.65 / 3.93 / 3.50 mV,
  worst 10.67 mV at each corner); 80 fF 0.873 / 1.065 / 0.730 (1-sigma 3.35 / 3.77 / 3.18 mV, worst 9.98 /
  10.67 / 9.64); at ss alone 64 fF 0.914 (3.54 mV). 100 fF has the smallest largest distance from 1 of these
  (0.16 at ss). Not taken: CTA 160 fF (gain 1.243 and 1-sigma 4.02 mV at ss), NT2 48 fins (gain 0.657 at ss),
  the second stage's PMOS pair NPL/NPR at 96 fins (1-sigma 3.95 mV at tt, and the ss run stopped: a check latch
  decided both ways over 2.07 mV at +115 mV).
- The CTLE's output resistance: the CTLE was being resized to about 200 ohm in its second stage at the time. The bench
  measures the resistance and sets its source to it, so its figures follow the CTLE; the section below gives them on the
  merged circuits (198.0 / 226.5 / 168.4 ohm). A trial at 200 ohm on the trial sizes ran from a script around the bench that
  the project does not keep, so its figures are left out.
- Costs (the same runs, a plain latch with the same source, loads and clock): clock to q at +10 / -10 mV 35.27 /
  36.96 ps at tt, 49.95 / 52.18 at ss, 29.08 / 30.29 at ff (35.5 / 37.1 and 48.9 / 51.1 for attempt 2's latch, on
  20 ps edges); input capacitance 6.16 / 5.79 / 6.52 fF a latch input at 8 GHz in reset (2.15 fF at tt before);
  clock pins clk 9.71 / 8.83 / 10.72 fF and clkb 7.00 / 6.25 / 8.22 fF (benches/pi_lin.py's pin deck; 2.54 / 3.20
  fF at tt before); 67.6 / 61.2 / 87.2 fJ a decision from the latch's own supply, the input toggling every cycle
  (the clock pins and inputs not counted).
- Not taken either: the second stage's NIL/NIR at 192 fins gave 3.61 mV of 1-sigma at ss (worst 11.36 mV, gain
  1.088) but clock to q 63.74 / 65.26 ps there, 14 ps slower. The second stage's own share of the offset (a run with
  the other devices' draws set to zero, from a script around the bench that the project does not keep) is left out.
- Found on the way: the DFE timing bench at ss with the wires doubled (`signoff sim signoff/stabaud.toml
  dfe_timing --corner ss --at wscale=2`) stopped on this latch with the committed clkbuf (phase 0's clock crossed
  in another phase's bits); clkbuf was then sized for the heavier pins, and the bench passes on it (docs/failures.md, section The DFE timing bench on the scaled latch).
- Why it meets: the data pair at three times its fins takes its share of the offset down by the square root of 3,
  and the reference pair, on the DACs rather than the CTLE, at six times; seed 17's four input devices, 18.8 mV
  by arithmetic at 96 fins, come to about 9.3 mV. The margins are thin on the sigma row at ss (3.87 against 4 mV)
  and the costs fall on the CTLE (nine inputs of 5.8 to 6.5 fF) and on clkbuf (clock pins three to four times
  heavier), which were resized for them in the same change (circuits/ctle.spice, circuits/clkbuf.sch).

## On the merged circuits

The same bench in the clean-clone CI run of commit 7c190de (`.ci/run`, 2026-12-19, schematic netlists), with the
CTLE resized for nine of these latches (its output resistance 198.0 / 226.5 / 168.4 ohm at tt / ss / ff, measured by
the bench) and the resized clock buffer:

| corner | worst, mV (row: at most 12) | 1-sigma, mV (row: at most 4) | threshold gain | clock to q +10 / -10 mV, ps | fJ a decision |
|---|---|---|---|---|---|
| tt | 9.984 | 3.453 | 0.992 | 34.57 / 36.28 | 67.1 |
| ss | 10.328 | 3.785 | 1.109 | 48.87 / 51.14 | 60.7 |
| ff | 9.984 | 3.303 | 0.873 | 28.47 / 29.70 | 86.2 |

Both rows are met at the three corners; the thinnest margin is the 1-sigma at ss, 0.215 mV under its row.

