# Stabaud design note: the contract between the blocks

What each block receives and must deliver, so that the blocks can be designed apart and meet in `rx_slice`.
Figures marked "target" are design targets of this note, not rows of the specification; the rows are in
`signoff/stabaud.limits.toml` and are named by the specification's own words (Stabaud specification, section
Binding rows).

## Supply, corners, loads

- `vdd` 0.70 V at tt, 0.665 V at ss (100 C), 0.735 V at ff (0 C); `vss` 0. LVT devices only (`nmos_lvt`,
  `pmos_lvt`), `l=20n`, sizes in fins. ASAP7 has no resistor or capacitor devices: resistors are ideal
  `{R*rscale}`, capacitors `{C*cscale}` (written `'R*rscale'` in the schematics).
- Every net of a leaf but `vdd` and `vss`, ports included, carries `'cw_local*wscale*cscale'` to `vss`.
- Every device has source and drain junctions (the ASAP7 model cards set no junction geometry, so BSIM-CMG's
  `asej`, `adej`, `psej`, `pdej` default to 0 and a device would have no junction capacitance). The device symbols
  (`xschem/symbols/asap7_nfet.sym`, `asap7_pfet.sym`) write them from the fins: a diffusion of the fins' width
  (nfin x 27 nm, the kit's fin pitch) and 34 nm long (the 54 nm gate pitch less the 20 nm gate), so
  `asej = adej = nfin x 27 nm x 34 nm` and `psej = pdej = 2 (nfin x 27 nm + 34 nm)`, with the model cards' default
  junction capacitances per area and per perimeter.
- Every net of `rx_slice` between blocks carries `'cw_route*wscale*cscale'` to `vss` for each block that it
  reaches, the driver included.
- No ideal source, switch, delay or amplifier inside or between blocks. Each block biases itself from `vdd`
  through kit devices and resistors.

## Data path levels

| net | level | who sets it |
|---|---|---|
| pads `pad_p pad_n` | common mode 0.50 V at tt (a fixed share of vdd, from `rx_term`'s divider); 800 mVppd at the transmitter, about 140 mVppd at 8 GHz after the channel | `rx_term` |
| CTLE output (slicer input) | common mode 0.45 to 0.55 V at every corner; linear to at least 300 mVppd | `ctle_stage` ×2 |
| DAC outputs | common mode equal to the CTLE output's within 30 mV; `outp - outn = (neg ? -1 : +1) × 2 mV × code` | `rdac7` |
| codes (`cs*`, `alpha*`, `dlev*`, `pii*`, `piq*`, `pia*`) | static CMOS, 0 or vdd | bench or logic |
| clocks, latch outputs, selector outputs, demux outputs | CMOS, 0 to vdd | |

## Clocks and phases

- Bench clocks `cki_p cki_n` (I) and `ckq_p ckq_n` (Q, 62.5 ps after I at 16 Gb/s): 0 to vdd square waves at
  gbps/4, 20 ps edges, through 50 ohm.
- Three `pi_slice`s: data I at code `pii`, data Q at `piq` = `pii` + 16 (90 degrees later), adaptive at `pia`.
  A higher code is a later phase: codes 0, 16, 32, 48 put the output on I, Q, Ib, Qb; 64 codes span one 250 ps
  period, 3.9 ps a code. `out_p` is the phase, `out_n` its complement.
- An interpolator takes a new code at its integrators' own instants, and only a whole code. Its pins reach only a
  sampler clocked as integrator A's lag phase rises, and the sampler's bits reach only a copy of it that takes them
  a period later; integrator A's code register takes that copy's code only where it and the two samples before it,
  a period apart, agree, and integrator B's register takes A's code as B's lag phase rises, half a period later.
  The compare and the code loaded come from samples that have had a period to resolve, so a bit that the sampler
  catches mid-crossing can delay a change by a period but never pass a mix. So at every period each integrator runs
  either the old code or the new one, never a code that mixes their bits, wherever the change falls and however far
  apart its bits cross, up to the 400 ps that the logic's constraints allow them (flow/constraint.sdc; three samples
  span two periods, 500 ps). A code takes effect at integrator A 4 to 5 periods after it reaches the pins and at B
  half a period after A (Design failures, sections pi_slice: a code taken partly, and pi_slice: a late sample passed
  on). A step of one code, up or down, across a quadrant boundary or inside a quadrant, loses and adds no edge at the
  eight instants across the period of the project's row pi_change_edges, at the instants 1 ps apart across the
  span where the sampler takes the pins with the bits together, at the instants 0.25 ps apart across the sampler's
  window at every quadrant boundary, down and up, and with the bits in two groups 400 ps apart at the instants
  0.5 ps apart across that window and 1 ps beyond it (the row pi_change_window_edges); at none of them does either
  integrator's register hold a code that is neither the old nor the new one for a period (the rows pi_change_mixes
  and pi_change_window_mixes). A jump down by several codes across a boundary can need a period shorter than an
  integrator can finish before the new quadrant's precharge, and then loses an edge: of the jumps tried, 8, 9, 12
  and 24 codes down at ss (not 2 or 5), 24 at tt (not 9 or 12), none at ff, and no jump up (Design failures, section
  pi_slice: an edge lost when the code steps down across a quadrant boundary; those runs were of the circuit before
  the sampler). The logic makes such jumps only on the adaptive interpolator, whose decisions it waits PIA_SETTLE
  words after a move to use, and on `pii` in frozen mode; in operation the data interpolators move one code a word.
- Each interpolator output goes through a `clkbuf` (non-inverting) to its group:
  `ck0` (data I `out_p`), `ck180` (data I `out_n`), `ck90`, `ck270` (data Q), `cka`, `ckab` (adaptive).
- Latch phase k samples bit 4m + k: phase 0 `clk=ck0 clkb=ck180`, phase 1 `clk=ck90 clkb=ck270`, phase 2
  `clk=ck180 clkb=ck0`, phase 3 `clk=ck270 clkb=ck90`, adaptive `clk=cka clkb=ckab`. A latch samples at the
  rising edge of `clk`.

## The loop-unrolled DFE and its timing

- Phase k has two `dt_latch`es: `h` compares the slicer input with +α, `l` with -α (the -α latch takes the
  α DAC's outputs swapped). `q` is 1 where `(inp - inn) > (refp - refn)`; the SR latch holds it until the
  next decision of that latch, one 250 ps cycle.
- `dfe_sel` of phase k: `d = sel ? h : l`, `e = sel ? l : h`, and a retiming latch that captures `d` into `r`:
  transparent while the clock of phase k+1 is high (its `ck` is that clock, `ckb` its complement: phase 0
  `ck90/ck270`, 1 `ck180/ck0`, 2 `ck270/ck90`, 3 `ck0/ck180`), holding while it is low. `sel` of phase k is
  `r` of phase k-1 (phase 0 takes phase 3's), not its `d`. "Stabaud blocks and ports" lists `dfe_sel` with the ports
  `h l sel d e vdd vss`; `ck ckb r` are this design's addition, for the reason below. The cell has 20 devices
  (circuits/dfe_sel.sch): the selector's 10 (the sel inverter and four transmission gates) and the retiming
  latch's 10, over the 16 that the budget table gave the selector alone (24 since the retiming latch).
- Why: with `sel` taken straight from the previous phase's `d`, the four selectors form a ring. An ambiguous bit
  (`h` = 0, `l` = 1) makes `d` follow `sel`, so a new decision of phase k+1 re-selects every bit that phases
  k+2, k+3 and k still hold wherever those bits are ambiguous: phase k's `d` for bit n then flips at
  62.5 ps + latch + selector + 3 sel-to-d after its own clock, about 133 ps at tt and 165 ps at ss, before the
  demux takes it (125 ps plus the divider and its buffer). The ripple is cut where the retiming latch is
  opaque: `r` of phase k-1 is transparent only while phase k's clock is high, and its input, `d` of phase k-1,
  does not move then (below), so it passes one value a cycle and no decision travels on to a second phase.

### Timing on paper

Times after phase k's latch clock (its rising mid-supply crossing at the latch pins), bit n. L: latch decision,
S: selector h/l-to-d, T: sel-to-d (the block sheets' figures, 62.5 ps between phases); R: the retiming latch's
clock-to-`r`, estimated before the bench as a clocked inverter and an inverter; D: divider plus clock buffer,
estimated from the divider's sheet.

- `d_k` settles at max(L + S, R + T): `h` and `l` decide at L, and `r_(k-1)`, which opens at 0 (its clock is
  phase k's clock), passes bit n-1 at R; its input `d_(k-1)` settled one phase earlier.
- `d_k` holds until 250 ps + min(L + S, R + T): it moves only when its own latches decide again or when
  `r_(k-1)` opens again, both a clock period later. So `d_k` holds bit n for the whole window whatever the other
  phases decide, and so does `e_k` (the same gates with h and l swapped).
- The retiming latch of phase k is transparent from 62.5 to 187.5 ps, inside that window, so `r_k` passes bit n
  at 62.5 + R and holds it to 312.5 + R: what phase k+1's selector needs from its own clock (62.5 ps) on, the
  same sums one phase later.
- Demux sampling instants: the divider's master pair moves at the falling edge of `ck0`, its slave pair at the
  rising edge; group A samples phase 0 at 125 + D and phase 1 at 62.5 + D after their latch clocks, group B
  phase 2 at 125 + D and phase 3 at 62.5 + D. Setup margins 125 + D - settle (phases 0, 2) and
  62.5 + D - settle (phases 1, 3); hold margins window end - (125 + D) and window end - (62.5 + D).

| corner | L | S | T | R (est.) | D (est.) | d settles | d holds to | setup 0, 2 / 1, 3 | hold 0, 2 / 1, 3 |
|---|---|---|---|---|---|---|---|---|---|
| tt | 22 to 25 | 5 | 12.6 to 14.7 | 16 | 30 | 30.7 | 277 | 124 / 62 | 122 / 184 |
| ss | 31 to 35 | 7.5 | 18 to 21 | 25 | 45 | 46 | 288.5 | 124 / 61.5 | 118.5 / 181 |
| ff | 17 to 19 | 3.5 to 4 | 9.3 to 10.9 | 10 | 22 | 23 | 269.3 | 124 / 61.5 | 122 / 185 |

(ps). The tightest is the setup of phases 1 and 3, 62.5 + D less the settling; it holds while R + T stays
well under 62.5 + D less the demux's setup. The retiming leaves the demux groups and the word framing as
they were.
Without the retiming (the ring), the window of phases 0 and 2 closes at 62.5 + L + S + 3 T on three ambiguous
bits in a row: 134 ps (tt), 168 ps (ss), 116 ps (ff), before the 125 + D sampling instant (155, 170, 147 ps).

### Measured (DFE timing bench, benches/dfe_timing.py, transistors)

The bench takes every block of rx_slice but the front end, the interpolators and the adaptive sampler's
latch, DAC and clock buffers, with their route loads; the bench's quadrature clocks drive the latch clock
buffers (no interpolator); the slicer input is driven through 600 ohm a side in the runs of this table (50 ohm since the latch was scaled: benches/dfe_timing.py, R_SLICER) with a first post-cursor equal to
α (code 25, 50 mV of the DAC's output at 0.70 V, through the slice's rdac7): PRBS7 with every transition ambiguous, the pattern
(a, not a, a, not a, not a) on every phase and alternating runs on every phase; 292 bits compared, 145 of them
ambiguous. Times after the latch clock's rising crossing; settling the latest and margins the smallest over
the compared bits, of `d` and `e` together; "ss 2x" is the slow corner with every wire load doubled (the
layout's stand-in):

| figure | tt | ss | ff | ss 2x |
|---|---|---|---|---|
| wrong bits of d / of e (292 bits) | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| `d`, `e` settle (latest change after the latch clock), ps | 34.4 | 48.5 | 26.0 | 63.3 |
| `d`, `e` next change (earliest change after the next clock), ps | 27.3 | 38.6 | 20.8 | 52.0 |
| so each holds its bit from ... to ..., ps | 34 to 277 | 49 to 289 | 26 to 271 | 63 to 302 |
| `r` after its own clock, ps | 18.2 to 21.8 | 25.7 to 30.9 | 14.0 to 16.6 | 35.5 to 43.9 |
| demux sampling edge, phases 0 / 2, ps | 164.5 / 163.6 | 181.3 / 180.2 | 154.5 / 153.8 | 204.8 / 202.4 |
| demux sampling edge, phases 1 / 3, ps | 102.8 / 102.0 | 120.1 / 119.0 | 92.6 / 92.0 | 144.3 / 141.9 |
| setup margin, phases 0 and 2 / 1 and 3, ps | 128.6 / 67.4 | 130.5 / 69.9 | 127.5 / 65.9 | 137.7 / 77.2 |
| hold margin, all phases, ps | 112.6 | 107.0 | 116.1 | 98.0 |

The setup margin is the time from the selector output's last crossing to the demux clock's crossing, the hold
margin from that crossing to the output's next crossing; against the demux's own setup plus hold (under 25 ps,
the budget table's target) every phase keeps more than 40 ps at every corner. R came out a little larger than
estimated (18 to 22, 26 to 31 and 14 to 17 ps), and so did the settling (34.4, 48.5 and 26.0 ps against the
paper's 30.7, 46 and 23); D came out larger (about 39, 56 and 29 ps), so the setup margins are 3 to 9 ps over
the paper's and the hold margins 6 to 12 ps under them. With doubled wire loads the divider path slows more
than the DFE (D about 80 ps), so the margins hold there too.

The loop condition: `r_(k-1)` opens when phase k decides, so `d_k` settles by max(L + S, R + T), and that has
to stay under the 62.5 ps between phases, or each transparent retiming latch passes a late `d` on and the
lateness grows round the ring until a latch closes on it. A first cut of the retiming latch (input stage 3/2
fins, output inverter 4/3, `selb` inverter 3/3) met it at tt, ss and ff but not at ss 2x: `r` up to 111.6 ps
after its clock, `d` settling up to 120.4 ps, a setup margin of 21.2 ps and 1 wrong bit of `d` and 3 of `e`.
The cell's sizes (circuits/dfe_sel.sch) give the table above. The table is from the first-cut data latch. On the latch scaled for its offset row (288 / 576-fin pairs, the resized clock buffer) and the bench's slicer source at 50 ohm (benches/dfe_timing.py, R_SLICER: behind 600 ohm the scaled latches' input load smeared each bit into the next), the bench counts 0 wrong bits of d and of e in 292 at tt and at ss with the wires doubled (`signoff sim signoff/stabaud.toml dfe_timing --corner tt` and `--corner ss --at wscale=2`, 2026-12-19, schematic netlists): d and e settle at most 37.9 / 63.2 ps after their clock, r 20.2 / 41.3 ps after its own, the smallest setup margin 64.5 / 67.3 ps and the smallest hold margin 110.2 / 103.8 ps; the sign-off run's dfe_timing details give the figures at every corner.

Where the bench puts its bits (2026-12-19): each bit's level is placed against the latch clocks as measured by
a short probe run of the same deck (8 bits of a constant input), not at a fixed time after the bench clock: the
crossing plus SAMPLE_DELAY (20 ps, the data latch's sampling instant at +-alpha in the tt block runs, rounded) lands
40 ps into each bit, after the 20 ps edge, and the bench fails where a sampling instant leaves 30 to 52.5 ps of its
bit. Before, with the bits at a fixed time, the latch clocks crossed 42.8 to 44.4 ps into their bits at ss and
48.8 to 51.1 ps with the wires doubled, so that the latches sampled on the next bit's edge there. At ss with the wires
doubled (signoff sim dfe_timing --corner ss --at wscale=2, 2026-12-19, schematic netlists, the redesigned latch)
the probe put the latch clocks 49.2 to 50.9 ps after the bench clock and the latches sampled 36.3 to 46.5 ps into
their bits; that run counted 59 wrong bits of d and 35 of e, with d settling up to 104.7 ps after its clock
(docs/failures.md).

The same bench on the circuit before the retiming (sel from the previous `d`) gave 6 wrong bits of `d` (8 of
`e`) at tt and 11 (11) at ff, on phases 0 and 2 only, and none at ss, where its setup margin was 0.6 ps and its
hold margin 0.3 ps: the ripple crossed at the sampling edge (docs/failures.md).

- Demultiplexing: the four phases' windows are 62.5 ps apart, and one 2 GHz clock (with its complement, whose
  edges fall at the same instants modulo 250 ps) gives one sampling instant. So `div2` gives two 2 GHz pairs
  from one master-slave divider clocked by `ck0`/`ck180`: the master pair `qq_p qq_n` moves at the falling edge
  of `ck0`, the slave pair `q_p q_n` 125 ps later at its rising edge. Phases 0 and 1 (and the adaptive sampler)
  are demultiplexed on the master pair (group A), phases 2 and 3 on the slave pair (group B), at the instants
  above ("Stabaud blocks and ports" lists `div2` with both pairs: `ck_p ck_n q_p q_n qq_p qq_n vdd vss`).
- `demux2`: `q1` takes `din` at the rising edge of `ck_p`, `q0` the bit at the falling edge before it; both
  change together just after the rising edge. Phase k's demux drives `d_k` from `q0` and `d_(k+4)` from `q1`,
  and likewise `e`; the adaptive demux drives `a0` (with `d0`) and `a1` (with `d4`).
- The word: `d0..d7` are eight consecutive bits, `d0` the earliest, when the bus is registered at the rising
  edge of `ck2_p`, which is the slave pair inverted (`ck2_p` = slave `q_n`). Group A's outputs have then been
  stable for 375 ps and group B's for 250 ps.
- The adaptive sampler is demultiplexed on group A; it is sampled cleanly while `pia` lies within about
  ±29 codes of `pii`, which covers the ±0.5 UI that the adaptive phase needs.
- Power-up: with the clocks in the lane's power-up state (`ck0`, `ck90` low) the retiming latches of phases 0
  and 3 hold at t = 0; the lane deck gives their outputs `sr0`, `sr3` a level (lane_deck.POWER_UP), as it does
  the divider's.

## Block budgets (targets)

| block | devices at most | delivers |
|---|---|---|
| `rx_term` | 4 | 50 ohm ±15% a side; common mode 0.50 V at tt from a divider of at least 5 kohm total, decoupled by at least 1 pF |
| `ctle_stage` | 24 | two in cascade: at least 11 dB of boost at 8 GHz at code 15, at most 3 dB at code 0, every corner; about 1 mW for both |
| `dt_latch` | 32 | decides 10 mV in 30 ps at tt; input capacitance at most 1 fF a side; offset is the latch offset row's. The latch scaled for its offset (33 devices, a 288-fin data pair and a reference pair like it behind the slicer input's source, each first-stage tail taking one data and one reference device so that its threshold follows refp - refn at a gain of 0.985 to 1.000 to the DAC's end, tail capacitors; circuits/dt_latch.sch) misses the first two: 34.5 / 36.1 ps at +-10 mV at tt, 6.13 fF a side at 8 GHz, clock pins 8.95 / 7.00 fF (the offset bench at tt, 2026-12-22, schematic netlists; the scaling: docs/attempts/latch_offset_4.md) |
| `dfe_sel` | 24 | selector delay at most 15 ps into a demux input; the retiming latch passes `d` to `r` within the 62.5 ps between phases at every corner, with the wire loads doubled too |
| `rdac7` | 90 | 2 mV a step at the latches' reference input; settles within 1 us of a code change |
| `pi_slice` | 160 | 64 codes over 250 ps, monotonic; CMOS output with 20 to 80% edges under 20 ps into its `clkbuf`; `out_n` falls as `out_p` rises and rises as it falls (each latch takes the pair as clk and clkb, and a double-tail latch whose clkb falls late decides at random); a step of one code at any instant loses or adds no output edge. 798 devices, over the 160: each of its two integrators takes the code from a register of its own, clocked as that integrator's lag line rises, through a 4:1 mux of its own (Design failures, section pi_slice: an edge lost when the code steps down across a quadrant boundary), and only a code on which three samples of the pins a period apart agree, the newest a period old (Design failures, sections pi_slice: a code taken partly, and pi_slice: a late sample passed on; circuits/pi_slice.sch). Into the clkbuf resized for the scaled latch: rise / fall 11.4 / 5.5 ps at tt, 16.3 / 7.6 at ss, 8.9 / 4.4 at ff, 19.9 / 9.6 at ss with the wires doubled; skew 0.34 / 0.41 / 0.27 / -0.64 ps; worst step 4.44 / 4.16 / 6.08 ps and INL 0.35 / 1.42 / 1.14 ps at tt / ss / ff, 0 reversals there (the clean-clone CI run of 7a84a5c, 2026-12-23, schematic netlists; at ss with the wires doubled 4 reversals, at the quadrant changes and the wrap, the worst -1.50 ps, on the circuit before its third copy M: `signoff sim` of pi_lin, 2026-12-23, not run again). Code steps (benches/pi_change.py; ss and ff in the clean-clone CI run of 7a84a5c, tt from the bench as committed outside sign-off, 2026-12-23): no edge lost or added, and no period in which either integrator's register held a code that was neither the old nor the new one, at the grid's 80 changes nor at the window scan's 230 (238 at tt) at each of tt, ss and ff, the sampler taking a code of neither at 59 / 58 / 52 of its samples; the worst period error beyond the step 1.7 / 6.3 / 0.3 ps (grid) and 0.2 / 6.3 / 0.3 ps (window scan) |
| `clkbuf` | 6 | drives five latch clock pins and their routes with 20 to 80% edges of about 15 ps at ss with the wires doubled (4 devices). Into five pins of the latch scaled for its offset row (8.92 / 6.25 fF at ss): rise / fall 10.1 / 10.0 ps at tt, 13.7 / 13.1 at ss, 8.3 / 8.2 at ff, 14.8 / 14.3 at ss with the wires doubled, duty 49.1 to 49.7 % (pi_lin under signoff sim, 2026-12-19, schematic netlists); the ck0 and ck180 buffers draw 115.3 / 115.4 uW at tt at the lane's activity and trained codes (python/stabaud/budget.py in the tt lane bench of the CI run of a8e04ab, schematic netlists; README, section Power budget) |
| `div2` | 30 | divides `ck0` by two at every corner from 2 to 6 GHz of input; the two pairs described above |
| `demux2` | 50 | setup plus hold under 25 ps at tt |

Energy budget: 1.0 pJ/bit at 16 Gb/s is 16 mW from vdd; the slice aims at under 8 mW.

## The logic's flow: floorplan and routing

The logic (stabaud_logic) goes through the stock OpenROAD flow on ASAP7 (flow/config.mk) at 40 % core utilisation
(a die 60.7 um a side) and a placement density of 0.50. Cells are padded by one site each side in the detailed
placement, signals and the clock tree route on M2 to M5 (the clock from M4; the power grid's stripes stay on M5
and M6), and the global route keeps a fifth of M2's tracks and two fifths of M3's, so that longer wires go to M4
and M5 and the low layers are left to the cells' pins. These settings are for the flow's run time (the detailed
router's passes and pin access); the reasons and their runs are in flow/config.mk and in Design failures, section
The logic's flow: a detailed route of most of 20 minutes. Timing is repaired in the floorplan (setup, both
corners) and placement (slew, load); no repair runs after the clock tree or the global route, whose own session
of both corners at once reads the word clock's paths about 150 ps pessimistic; the flow bench's sessions of one
corner each judge the routed design (Design failures, section The logic's flow: ten minutes of CPU in reports and
repairs that nothing reads).
