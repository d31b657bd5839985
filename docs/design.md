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
- Each interpolator output goes through a `clkbuf` (non-inverting) to its group:
  `ck0` (data I `out_p`), `ck180` (data I `out_n`), `ck90`, `ck270` (data Q), `cka`, `ckab` (adaptive).
- Latch phase k samples bit 4m + k: phase 0 `clk=ck0 clkb=ck180`, phase 1 `clk=ck90 clkb=ck270`, phase 2
  `clk=ck180 clkb=ck0`, phase 3 `clk=ck270 clkb=ck90`, adaptive `clk=cka clkb=ckab`. A latch samples at the
  rising edge of `clk`.

## The loop-unrolled DFE and its timing

- Phase k has two `dt_latch`es: `h` compares the slicer input with +α, `l` with -α (the -α latch takes the
  α DAC's outputs swapped). `q` is 1 where `(inp - inn) > (refp - refn)`; the SR latch holds it until the
  next decision of that latch, one 250 ps cycle.
- `dfe_sel` of phase k: `d = sel ? h : l`, `e = sel ? l : h`, `sel` = `d` of phase k-1 (phase 0 takes phase 3's).
- An ambiguous bit (`h` = 0, `l` = 1) makes `d` follow the previous phase's `d`, so `d` of phase k holds its bit
  only from (its latch's decision + one selector delay) until the previous phase's `d` moves on, about
  187 ps later. The four phases' windows are 62.5 ps apart, so no single sampling instant lies inside all
  four: one 2 GHz clock (with its complement, whose edges fall at the same instants modulo 250 ps) can't
  demultiplex them.
- So `div2` gives two 2 GHz pairs from one master-slave divider clocked by `ck0`/`ck180`: the master pair
  `qq_p qq_n` moves at the falling edge of `ck0`, the slave pair `q_p q_n` 125 ps later at its rising edge.
  Phases 0 and 1 (and the adaptive sampler) are demultiplexed on the master pair (group A), phases 2 and 3 on
  the slave pair (group B). Each stream is then sampled about 50 ps and 110 ps into its window, at every corner
  by the estimate below. blocks.md lists `div2` with the ports `ck_p ck_n q_p q_n`; the quadrature pair
  `qq_p qq_n` is this design's addition, for the reason given here.
- Estimate: decision plus selector delay L ≈ 40 ps, divider plus buffer delay D ≈ 30 ps. Stream 0 (and 2) is
  sampled 125 + D - L ≈ 115 ps after it settles, stream 1 (and 3) 62.5 + D - L ≈ 52 ps after.
- `demux2`: `q1` takes `din` at the rising edge of `ck_p`, `q0` the bit at the falling edge before it; both
  change together just after the rising edge. Phase k's demux drives `d_k` from `q0` and `d_(k+4)` from `q1`,
  and likewise `e`; the adaptive demux drives `a0` (with `d0`) and `a1` (with `d4`).
- The word: `d0..d7` are eight consecutive bits, `d0` the earliest, when the bus is registered at the rising
  edge of `ck2_p`, which is the slave pair inverted (`ck2_p` = slave `q_n`). Group A's outputs have then been
  stable for 375 ps and group B's for 250 ps.
- The adaptive sampler is demultiplexed on group A; it is sampled cleanly while `pia` lies within about
  ±29 codes of `pii`, which covers the ±0.5 UI that the adaptive phase needs.

## Block budgets (targets)

| block | devices at most | delivers |
|---|---|---|
| `rx_term` | 4 | 50 ohm ±15% a side; common mode 0.50 V at tt from a divider of at least 5 kohm total, decoupled by at least 1 pF |
| `ctle_stage` | 24 | two in cascade: at least 11 dB of boost at 8 GHz at code 15, at most 3 dB at code 0, every corner; about 1 mW for both |
| `dt_latch` | 32 | decides 10 mV in 30 ps at tt; input capacitance at most 1 fF a side; offset is the latch offset row's |
| `dfe_sel` | 16 | selector delay at most 15 ps into a demux input and the next selector |
| `rdac7` | 90 | 2 mV a step at the latches' reference input; settles within 1 us of a code change |
| `pi_slice` | 160 | 64 codes over 250 ps, monotonic; CMOS output with 20 to 80% edges under 20 ps into its `clkbuf`; `out_n` falls as `out_p` rises and rises as it falls (each latch takes the pair as clk and clkb, and a double-tail latch whose clkb falls late decides at random) |
| `clkbuf` | 6 | drives four latch clock pins and their routes with edges under 15 ps |
| `div2` | 30 | divides `ck0` by two at every corner from 2 to 6 GHz of input; the two pairs described above |
| `demux2` | 50 | setup plus hold under 25 ps at tt |

Energy budget: 1.0 pJ/bit at 16 Gb/s is 16 mW from vdd; the slice aims at under 8 mW.
