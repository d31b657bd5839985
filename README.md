# Stabaud

Stabaud is a 16 Gb/s NRZ receiver slice on the ASAP7 7 nm FinFET kit (predictive models, LVT devices) at
0.7 V ±5 %, 0 to 100 °C: from the pads at the end of about 20 cm of FR-4 to an 8-bit bus at 2 GHz. A 50 Ω
termination feeds a two-stage CTLE with a 4-bit switched degeneration capacitor; eight double-tail latches
at ±α form a loop-unrolled one-tap DFE that is also a baud-rate phase detector; an adaptive sampler with its
own 7-bit threshold DAC measures data levels; three 6-bit phase interpolators set the data phase and the
adaptive sampler's; a transistor divider and nine 1:2 demux cells give the bus. The design follows
High-Speed Baud-Rate Clock and Data Recovery (master's thesis, University of Toronto, 2018), chapters 2 to 4.

This is the first landing: every block is a first-cut transistor schematic, and the whole lane carries PRBS7
through the transmitter, channel and pads at the typical corner. The SystemVerilog logic that trains the lane,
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

LANE_RESULTS_TABLE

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

BLOCK_MARGINS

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
