# Stabaud

Stabaud is a 16 Gb/s NRZ receiver slice on the ASAP7 7 nm FinFET kit (predictive models, LVT devices) at
0.7 V ±5 %, 0 to 100 °C: from the pads at the end of about 20 cm of FR-4 to an 8-bit bus at 2 GHz. A 50 Ω
termination feeds a two-stage CTLE with a 4-bit switched degeneration capacitor; eight double-tail latches
at ±α form a loop-unrolled one-tap DFE that is also a baud-rate phase detector; an adaptive sampler with its
own 7-bit threshold DAC measures data levels; three 6-bit phase interpolators set the data phase and the
adaptive sampler's; a transistor divider and nine 1:2 demux cells give the bus. The design follows
High-Speed Baud-Rate Clock and Data Recovery (master's thesis, University of Toronto, 2018), chapters 2 to 4.

This is the first landing: every block is a first-cut transistor schematic, and the whole lane carries PRBS7
through the transmitter, channel and pads without error at tt, ss and ff and at ss with the wire loads doubled
(about 300 bits a run: it shows the lane works, not an error rate). The SystemVerilog logic that trains the lane,
the real-number model and the flow are not built yet; until they are, the lane's codes come from a sweep of the
transistor front end at tt (see Codes). What is not met or not built is listed in `signoff/pending`.

## Block diagram

```
             channel (bench)            rx_slice
 TX PRBS7 --[FR-4 ~20 cm, 15 dB @ 8 GHz]--> pad_p/pad_n
                                            |
                                         rx_term (50 ohm a side, common mode 5/7 vdd)
                                            |
                                         ctle = ctle_stage x2 (Rs || Cs, cs0..cs3)
                                            | slp/sln (slicer input)
              +-----------------------------+------------------------------+
              |  phase k = 0..3: dt_latch h (+alpha), dt_latch l (-alpha)  |  dt_latch (adaptive,
              |  dfe_sel k: d = sel ? h : l, e = sel ? l : h, sel = d(k-1) |  threshold rdac7 xdacd)
              +-----------------------------+------------------------------+
                  ^ refs: rdac7 xdaca (+alpha; -alpha by swapping its outputs)
                  ^ clocks: pi_slice x3 (pii, piq = pii + 16, pia) -> clkbuf -> ck0/90/180/270, cka/ckab
                            from the bench quadrature clocks cki, ckq at gbps/4
              d0..3, e0..3, ad --> demux2 x9 (clocks from div2 of ck0) --> d0..d7, e0..e7, a0 a1, ck2_p/n
```

## Results

From `.ci/run` on a clean clone of commit dda7d2c (2026-12-19): `signoff run signoff/stabaud.toml`, every figure
from the schematic netlists (no layout: ASAP7 draws no analog block here). Its last line was SIGNOFF OPEN: every
row below is met, and every row that failed is on the pending list (the model, the logic, the flow, the latch
offset bench). Rows with no figure yet are left out here; they stand in `signoff/pending`.

| row (bench) | limit | tt | ss | ff | ss, wires 2x | status |
|---|---|---|---|---|---|---|
| PRBS7 errors at 16 Gb/s (lane) | at most 0 | 0 | 0 | 0 | 0 | met |
| bits compared after settling (lane) | at least 254 | 296 | 297 | 296 | 297 | met |
| DFE-conditioned inner eye, mVppd (lane) | at least 40 at ss | 475.5 | 218.7 | 177.0 | 344.1 | met |
| energy, pJ/bit (lane) | at most 1.0 at tt | 0.142 | 0.113 | 0.176 | 0.122 | met |
| CTLE boost at 8 GHz, lowest code, dB (ctle_ac) | at most 3 | -0.48 | -0.66 | -0.32 | | met |
| CTLE boost at 8 GHz, highest code, dB (ctle_ac) | at least 11 | 15.95 | 14.82 | 14.82 | | met |
| interpolator reversals (pi_lin) | at most 0 | 0 | 0 | 0 | | met |
| interpolator worst step, ps (pi_lin) | at most 9 | 5.47 | 4.08 | 6.08 | | met |
| interpolator INL, ps (pi_lin) | at most 10 | 0.84 | 0.47 | 1.39 | | met |
| stretch: PRBS7 errors at 20 Gb/s, tt (lane) | at most 0 | 0 (291 bits, eye 373.5 mV) | | | | met |
| stretch: energy, pJ/bit, tt (lane) | at most 0.7 | 0.142 | | | | met |

Each lane run simulates 392 bits of PRBS7 (24.5 ns at 16 Gb/s, 1 ps steps) and compares the bits after the
first 64 sent; a run of about 300 bits shows that the lane carries data, and proves no error rate. The lane
takes 23 to 26 minutes of one core a corner here, with the five runs side by side. At each corner the lane
uses the codes chosen at tt (Cs 15, alpha 0, pii 63). The eye is smaller at ss and ff; the interpolator's
delay moves with the corner (124 ps at tt, 175 ps at ss, 91 ps at ff at code 0, pi_lin), so the fixed code
samples elsewhere in the eye there, and no loop follows it yet (the cause was not checked further). The adaptive sampler (threshold code 0,
pia = pii) agreed with d0 and d4 on all 72 of its bits at each 16 Gb/s corner. The slice draws 2.3 mW at tt
(1.8 at ss, 2.8 at ff).

![Slicer-input eye at tt](plots/eye_tt.png)

`plots/eye_tt.png` is the slicer input of that run's tt lane (schematic netlists, 294 bits folded at the bit
period, the four latch clocks' crossings marked), drawn by `scripts/plot_eye.py`; `plots/channel_loss.png` is
the channel's loss, drawn by `scripts/plot_channel.py`.

## Run it

On a machine with ngspice 45, xschem 3.4.7, the ASAP7 kit under `$PDK_ROOT` (default `/opt/pdk`), Python 3.11 and
`signoff`:

    make lane                      # set-up, netlists, then the whole lane at tt: errors, bits, eye_mv, energy_pj
    make test && make signoff      # the unit tests, then the whole sign-off (all benches at every corner)

`make lane CORNER=ss` runs another corner. `make ctle` and `make pi` run the block benches, `make plots` draws
`plots/channel_loss.png` and, from the run of `make lane`, `plots/eye_tt.png`. `.ci/run` is what CI runs: it
installs what it uses, builds the netlists, runs `make test`, runs `signoff run` on each configuration in
`signoff/`, and prints `signoff/pending`.

`signoff` is a tool this project needs and does not contain: it judges every bench figure against the
specification's rows (`signoff/stabaud.limits.toml`, a locked copy). Only a last line of SIGNOFF PASS is signed
off; SIGNOFF OPEN means that everything that failed is on the pending list.

## Codes

The lane runs with the codes in `tests/cases/lane_codes.toml` at every corner. They were chosen by
`scripts/sweep_codes.py` (`make sweep-codes`), a sweep of the transistor front end at tt (transmitter, channel,
rx_term, ctle and the nine latch loads, one run for each Cs code), which picks the Cs code and the sampling
phase with the largest DFE-conditioned eye and the α that centres the thresholds, then turns the phase into an
interpolator code by one trial run of the whole transistor lane. The file's header holds the sweep's table.
The specification asks for codes that the logic found on the model; until the logic and the model exist this
is listed in `signoff/pending`.

## First-cut blocks and their margins

A block is first-cut when it works in the lane at tt with margin; none has been optimised. The block figures
below come from each block's own bench on the schematic netlists (sign-off benches where named, otherwise
hand decks of the block that are not committed; docs/failures.md tells what each first cut missed).

| block | devices | figures at tt (ss / ff where given) | margin in the lane |
|---|---|---|---|
| `rx_term` | 0 (R, C) | 50 ohm a side, common mode 5/7 vdd = 0.50 V from a 7 kohm divider, 1 pF | sets the CTLE's input common mode |
| `ctle_stage` x2 | 13 each | boost at 8 GHz over DC: 15.95 dB at code 15, -0.48 dB at code 0 (ss 14.82 / -0.66, ff 14.82 / -0.32; `ctle_ac`); about 1 mW for both | 4.9 dB above the 11 dB row at tt, 3.8 dB at ss; the sweep picks code 15 |
| `dt_latch` x9 | 31 | 10 mV decides in 22 to 25 ps (ss 31 to 35, ff 17 to 19); input 0.35 to 0.77 fF a side; systematic offset under 0.5 mV | mismatch offset not yet measured (latch offset bench pending); by hand about 16 mV 1-sigma, over the 12 mV row |
| `dfe_sel` x4 | 10 | h or l to d 4.7 to 5.4 ps; sel to d 12.6 to 14.7 ps, 18.1 to 21.1 ps at ss (over its 15 ps design target) | the sel path sets only the end of a phase's valid window |
| `rdac7` x2 | 40 | 2.000 mV a code (1.899 ss, 2.100 ff), INL 0.003 LSB, common mode 5/7 vdd | alpha code 0 from the sweep: the CTLE at code 15 leaves no first post-cursor to cancel |
| `pi_slice` x3 | 148 | reversals 0, worst step 5.47 ps, INL 0.84 ps (ss 4.08 / 0.47, ff 6.08 / 1.39; `pi_lin` under `signoff sim`); 0.30 mW; out_n falls within 0.5 ps of out_p rising | 2.9 ps under the 9 ps step row at ff, the closest corner |
| `clkbuf` x10 | 4 | edges 8.4 / 9.5 ps into five latch clock pins, duty 50.0 % (`pi_lin`) | under the 15 ps target at every corner (13.5 ps at ss) |
| `div2` | 24 | divides 2 to 6 GHz at every corner; q 20 to 22 ps after ck_p rising, qq 20 to 22 ps after falling | |
| `demux2` x9 | 50 | setup plus hold 14 ps (ss 18, ff 12) | |

Against blocks.md, `div2` has two more ports, `qq_p qq_n`: its master latch's outputs, which move 125 ps before the
slave's. One 2 GHz pair can't demultiplex the four DFE phases, whose valid windows are 62.5 ps apart, so phases 0
and 1 and the adaptive sampler are demultiplexed on the master pair and phases 2 and 3 on the slave pair
(docs/design.md, section The loop-unrolled DFE and its timing).

The lane bench gives the three interpolators' output latches and the divider a power-up state (an initial
condition): with the bench clocks static at t = 0 the operating point otherwise lands on their metastable
points and does not solve.

## Where things are

| path | what |
|---|---|
| `circuits/*.sch` | the nine leaf blocks as xschem schematics; each sheet's text gives its topology and the reason for each size |
| `circuits/ctle.spice`, `circuits/rx_slice.spice` | hand-written SPICE above the leaves, with the route wire loads |
| `xschem/` | the project's xschemrc and ASAP7 device symbols |
| `benches/` | the channel, the CTLE and interpolator benches, the lane bench |
| `python/stabaud/` | bench parts (PRBS, transmitter, clocks, codes), the ngspice runner, the lane's deck and measurements |
| `scripts/` | the channel fit and plot, the code sweep, the eye plot |
| `tests/python/`, `tests/cases/` | unit tests of our own measurements and bench parts; the lane's codes |
| `signoff/` | the sign-off configuration, the locked limits, the pending list |
| `docs/design.md`, `docs/failures.md` | the contract between the blocks; each design failure with its cause and fix |
