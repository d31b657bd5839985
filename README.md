# Stabaud

Stabaud is a 16 Gb/s NRZ receiver slice on the ASAP7 7 nm FinFET kit (predictive models, LVT devices) at
0.7 V ±5 %, 0 to 100 °C: from the pads at the end of about 20 cm of FR-4 to a 32-bit word at 500 MHz. A 50 Ω
termination feeds a two-stage CTLE with a 4-bit switched degeneration capacitor; eight double-tail latches
at ±α form a loop-unrolled one-tap DFE that is also a baud-rate phase detector; an adaptive sampler with its
own 7-bit threshold DAC measures data levels; three 6-bit phase interpolators set the data phase and the
adaptive sampler's; a transistor divider and nine 1:2 demux cells give an 8-bit bus at 2 GHz, and the
SystemVerilog logic deserialises it, trains the lane from reset and keeps tracking in the background. The
design follows High-Speed Baud-Rate Clock and Data Recovery (master's thesis, University of Toronto, 2018),
chapters 2 to 4.

Where it stands: every analog block is a first-cut transistor schematic with junction capacitance and wire
loads; the logic (`rtl/`) trains a real-number model of the lane (`model/`) whose parameters come from block
runs on transistors at the same corner, and the whole transistor lane then carries PRBS7 on the codes that the
logic found, at tt, ss and ff. What is not met or not built yet is listed in `signoff/pending` (the latch
offset bench, the power budget, the logic's OpenROAD flow, the four faults).

## Block diagram

```
             channel (bench, len_cm)          rx_slice (transistors)
 TX PRBS7 --[FR-4 ~20 cm, 15 dB @ 8 GHz]--> pad_p/pad_n
                                            |
                                         rx_term (50 ohm a side, common mode 5/7 vdd)
                                            |
                                         ctle = ctle_stage x2 (Rs || Cs, cs0..cs3)
                                            | slp/sln (slicer input)
              +-----------------------------+------------------------------+
              |  phase k = 0..3: dt_latch h (+alpha), dt_latch l (-alpha)  |  dt_latch (adaptive,
              |  dfe_sel k: d = sel ? h : l, e = sel ? l : h, r = d held   |  threshold rdac7 xdacd)
              |  by a latch open while phase k+1's clock is high;          |
              |  sel = r of phase k-1                                       |
              +-----------------------------+------------------------------+
                  ^ refs: rdac7 xdaca (+alpha; -alpha by swapping its outputs)
                  ^ clocks: pi_slice x3 (pii, piq = pii + 16, pia) -> clkbuf -> ck0/90/180/270, cka/ckab
                            from the bench quadrature clocks cki, ckq at gbps/4
              d0..3, e0..3, ad --> demux2 x9 (clocks from div2 of ck0) --> d0..d7, e0..e7, a0 a1, ck2_p/n
                                                                                   |
   stabaud_logic (rtl/, SystemVerilog)                                             v
     deser (ck2 -> 32-bit words at ck2/4) -> pattern_pd (011 / 100 with the +-alpha comparators)
       -> cdr_filter (P + I) -> pii, piq;  dlev_loop (avg / max / min pattern filters) -> dlev, dlev_neg;
       adapt (Cs by line thickness from the highest down, alpha = Vamp / 2, pia to the 011/110 crossing);
       train_seq (train, background, frozen; a time-out a step); prbs_check (PRBS7 / PRBS31); regs
     codes cs, alpha, dlev, pii, piq, pia --> back to rx_slice

   model/ (real-number SystemVerilog, Verilator): tx_m, channel_m, rx_term_m, ctle_m (pulse responses of
     channel, termination and CTLE at each Cs code from block runs), dt_latch_m, dfe_sel_m, rdac7_m,
     pi_slice_m, clkbuf_m (delay tables from block runs), div2_m, demux2_m, rx_slice_m, model_top around the
     real stabaud_logic
```

## Results

From `.ci/run` on a clean clone of commit 67195bd (2026-12-19, 2,892 s on 8 cores): `signoff run
signoff/stabaud.toml`, every transistor figure from the schematic netlists (no layout: ASAP7 draws no analog
block here), every model figure from the real-number model on parameters from block runs at the same corner.
Its last line was SIGNOFF OPEN: every row below is met, and the rows that are not measured yet (latch offset,
the logic's flow) are on the pending list.

| row (bench) | limit | tt | ss | ff | ss, wires 2x | status |
|---|---|---|---|---|---|---|
| PRBS7 errors at 16 Gb/s on the trained codes (lane) | at most 0 | 0 | 0 | 0 | 0 | met |
| bits compared after settling (lane) | at least 254 | 301 | 297 | 296 | 294 | met |
| DFE-conditioned inner eye at the trained instant, mVppd (lane) | at least 40 at ss | 238.4 | 268.3 | 248.7 | 206.4 | met |
| the model's eye at the same codes and instant, mVppd (lane) | | 249.8 | 228.3 | 248.2 | 208.8 | |
| model against transistors on that eye, % (lane) | at most 20 | 4.8 | 14.9 | 0.2 | 1.2 | met |
| smallest margin to the selected +-alpha threshold, mV (lane) | | 72.0 | 51.6 | 70.4 | 79.8 | |
| energy, pJ/bit (lane) | at most 1.0 at tt | 0.160 | 0.130 | 0.194 | 0.143 | met |
| training from reset, us of link time (model) | at most 1500 | 447.8 | 384.1 | 293.7 | 554.7 (lane's training) | met |
| errors during the drift ramps (model) | at most 0 | 0 | 0 | 0 | | met |
| bits during the drift ramps (model) | at least 1e7 | 10,000,128 | 10,000,128 | 10,000,128 | | met |
| sinusoidal jitter tolerance, worst of 1 to 40 MHz, UIpp (model estimate) | at least 0.3 | 0.484 | 0.430 | 0.430 | | met |
| random jitter the estimate assumes, UI rms (model) | at least 0.01 | 0.01 | 0.01 | 0.01 | | met |
| logic bench: failed checks and assertions (logic, tt) | at most 0 | 0 | | | | met |
| lossy channel (60 cm) flagged by a time-out (logic, tt) | at least 1 | 1 | | | | met |
| unknown outputs after reset in Icarus (logic, tt) | at most 0 | 0 | | | | met |
| CTLE boost at 8 GHz, lowest code, dB (ctle_ac) | at most 3 | -0.42 | -0.61 | -0.28 | | met |
| CTLE boost at 8 GHz, highest code, dB (ctle_ac) | at least 11 | 15.75 | 14.49 | 14.77 | | met |
| interpolator reversals (pi_lin) | at most 0 | 0 | 0 | 0 | | met |
| interpolator worst step, ps (pi_lin) | at most 9 | 4.67 | 4.20 | 5.57 | | met |
| interpolator INL, ps (pi_lin) | at most 10 | 0.58 | 1.27 | 0.98 | | met |
| DFE d and e buses, wrong bits of 292 (dfe_timing, the project's rows) | at most 0 | 0, 0 | 0, 0 | 0, 0 | 0 (d) | met |
| stretch: PRBS7 errors at 20 Gb/s, tt (lane) | at most 0 | 0 (296 bits, eye 198.0 mV, model 209.2 mV) | | | | met |
| stretch: energy, pJ/bit, tt (lane) | at most 0.7 | 0.160 | | | | met |

Trained codes (Cs, α, pii, pia, dLev), the logic's on the model at each corner: tt 7, 48, 5, 8, 81; ss 9, 62, 55,
60, 78; ff 11, 48, 61, 63, 85; ss with wires doubled 5, 38, 3, 7, 62; tt at 20 Gb/s 6, 44, 2, 7, 63. The
jitter tolerance at 1, 2, 5, 10, 20, 40 MHz (UIpp): tt 1.75, 0.80, 0.53, 0.49, 0.48, 0.48; ss 1.75, 0.89,
0.56, 0.50, 0.43, 0.56; ff 1.69, 0.86, 0.48, 0.47, 0.43, 0.48. The transistor lane ran at a 2 ps largest step
with KLU (819 to 967 s of wall time a corner at 16 Gb/s, the runs side by side); each lane bench took 35 to 39 minutes in
all with its block runs (about 1,350 CPU seconds a corner) and the model's training. CI took 48 minutes, over the
45 aimed at: the block runs, which both the lane and the model bench make at each corner, are the place to save.

![Slicer-input eye at tt](plots/eye_tt.png) ![Training trace at tt](plots/train_trace.png)

`plots/eye_tt.png` is the slicer input of the tt lane (schematic netlists, folded at the bit period, the four
latch clocks' crossings marked) from that run, drawn by `scripts/plot_eye.py`; `plots/train_trace.png` is the
model's training at tt in the same lane bench run (every code and the training state against link time), drawn by
`scripts/plot_train_trace.py`; `plots/channel_loss.png` is the channel's loss, drawn by `scripts/plot_channel.py`.

Each lane run simulates 392 bits of PRBS7 (24.5 ns at 16 Gb/s) and compares the bits after the first 64 sent:
about 300 bits show that the lane carries data, and prove no error rate. The model's jitter tolerance is an
estimate: the BER at each amplitude is the mean over the decisions of Q(margin / noise), with the front end's
input noise from `.noise` at the corner and 0.01 UI rms of random jitter drawn at each launch (docs/model.md,
section Jitter tolerance estimate); the drift run counts errors over 1e7 bits with that noise. The model runs
about 1.2 million data bits a CPU second in Verilator on one core (`make model-speed`: 7,165,104 bits of
training in 6.2 CPU seconds on the tt set, 2026-12-19), under the 10 million aimed at.

## Run it

On a machine with ngspice 45, xschem 3.4.7, Icarus Verilog 13, Verilator 5.046, Yosys with read_slang, the
ASAP7 kit under `$PDK_ROOT` (default `/opt/pdk`), Python 3.11 and `signoff`:

    make -j4 test                  # unit tests, the channel check, the logic's lint, testbenches and reset test
    make lane                      # at tt: block runs, the model trained by the logic, then the transistor lane
    make signoff                   # the whole sign-off (all benches at every corner)

`make lane CORNER=ss` runs another corner; `make model-bench`, `make logic-bench`, `make dfe`, `make ctle` and
`make pi` run the other benches; `make train CORNER=tt LENGTH_CM=20` trains the model on a committed parameter
set and prints done or failed with the step, the codes and train_us; `make model-params CORNER=tt` makes such a
set from block runs (`tests/cases/model_params_tt.txt` and the lossy `model_params_tt_lossy.txt` are made by it);
`make model-speed` prints the model's speed; `make lint`, `make rtl-test`, `make reset-test` check the logic;
`make plots` draws `plots/channel_loss.png`, and from the run of `make lane` `plots/eye_tt.png` and
`plots/train_trace.png`; `make help` lists every target. `.ci/run` is what CI runs: it installs what it uses,
builds the netlists, runs `make -j4 test`, runs `signoff run` on each configuration in `signoff/`, and prints
`signoff/pending`.

`signoff` is a tool this project needs and does not contain: it judges every bench figure against the
specification's rows (`signoff/stabaud.limits.toml`, a locked copy). Only a last line of SIGNOFF PASS is signed
off; SIGNOFF OPEN means that everything that failed is on the pending list.

## Codes: trained by the logic on the model

The lane bench (`benches/lane.py`) runs, in its own folder at each corner: the block runs
(`python/stabaud/blockruns.py`: the pulse response of transmitter, channel, termination and CTLE at each Cs
code, the interpolators' delay against code through their clock buffers, the latch's effective sampling
instant, the DAC steps, the front end's noise), the model with the real logic from reset to done, and then the
corner's whole transistor deck at the codes that the logic found (Cs, α, pii and piq = pii + 16, pia, dLev and
its sign). The model's eye at the same codes and sampling instant is compared with the transistors'
(`eye_error_pct`). `tests/cases/lane_codes.toml` and `make sweep-codes` (a sweep of the transistor front end at
tt) remain as a reference only.

## The logic and the model

`docs/logic.md` gives the logic's modules, the training flow with its time-outs, and the register map;
`docs/model.md` gives the model's equations, its parameter file, the harness's modes (train, codes, drift,
jtol, script) and how the jitter tolerance estimate reckons its BER. The logic lints clean in Verilator
`-Wall`, compiles in Icarus, and synthesises in Yosys (read_slang) with no latch (`make lint`); its flow through
OpenROAD is not built yet.

## First-cut blocks

A block is first-cut when it works in the lane with margin; none has been optimised. The figures below come from
the sign-off benches named (schematic netlists); docs/failures.md tells what each first cut missed.

| block | devices | figures | in the lane |
|---|---|---|---|
| `rx_term` | 0 (R, C) | 50 ohm a side, common mode 5/7 vdd from a 7 kohm divider, 1 pF (element values) | sets the CTLE's input common mode |
| `ctle_stage` x2 | 13 each | boost at 8 GHz over DC at the lowest and highest code (`ctle_ac`, table above) | the logic trains Cs from 15 down by line thickness |
| `dt_latch` x9 | 31 | effective sampling instant after its clock's crossing, from the block runs (`docs/model.md`) | mismatch offset not yet measured (latch offset bench pending); four 10-fin input devices at 26 mV/sqrt(fin) give about 16 mV of 1-sigma by arithmetic, over the 12 mV row |
| `dfe_sel` x4 | 24 | the selector and its retiming latch: wrong bits of d and e 0 at every corner and at ss with the wire loads doubled (`dfe_timing`, table above) | docs/design.md, section The loop-unrolled DFE and its timing |
| `rdac7` x2 | 40 | 2 vdd/700 a code by design; the volts a code measured by the block runs | α and the adaptive threshold |
| `pi_slice` x3 | 148 | reversals, worst step and INL (`pi_lin`, table above) | the data phase from the CDR, the adaptive phase from the adaptation |
| `clkbuf` x10 | 4 | edges into five latch clock pins (`pi_lin`) | |
| `div2` | 24 | master-slave divider of ck0; the lane bench gives it a power-up state | |
| `demux2` x9 | 50 | setup and hold margins of the DFE's d and e (`dfe_timing`'s details) | |

Against blocks.md, `div2` has two more ports, `qq_p qq_n` (its master latch's outputs, which move 125 ps before
the slave's, so that the four DFE phases can be demultiplexed on two 2 GHz pairs), and `dfe_sel` has three more,
`ck ckb r` (its retiming latch), for the reasons in docs/design.md, section The loop-unrolled DFE and its timing.

The lane bench gives the three interpolators' output latches, the divider and two of the selectors' retiming
latches a power-up state (an initial condition): with the bench clocks static at t = 0 the operating point
otherwise lands on their metastable points and does not solve.

## Where things are

| path | what |
|---|---|
| `circuits/*.sch` | the nine leaf blocks as xschem schematics; each sheet's text gives its topology and the reason for each size |
| `circuits/ctle.spice`, `circuits/rx_slice.spice` | hand-written SPICE above the leaves, with the route wire loads |
| `xschem/` | the project's xschemrc and ASAP7 device symbols (with junction area and perimeter from the fins) |
| `rtl/` | the logic, one module a file; `tests/rtl/` its testbenches and the Icarus reset test |
| `model/` | the real-number model, one block a file, around the real logic |
| `benches/` | the channel, the CTLE, interpolator, DFE timing, lane, model and logic benches |
| `python/stabaud/` | bench parts (PRBS, transmitter, clocks, codes), the ngspice runner, the block runs, the model's runner, the lane's deck and measurements |
| `scripts/` | the channel fit and plot, the model parameter sets, the lane step comparison, the code sweep, the eye and training plots |
| `tests/python/`, `tests/cases/` | unit tests of our own measurements, bench parts and model; our parameter sets and codes |
| `signoff/` | the sign-off configuration, the locked limits, the pending list |
| `docs/design.md`, `docs/logic.md`, `docs/model.md`, `docs/failures.md` | the contract between the blocks; the logic and its registers; the model; each design failure with its cause and fix |
