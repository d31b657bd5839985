#!/usr/bin/env python3
"""The DFE timing bench: the loop-unrolled DFE of rx_slice on transistors, from the slicer input to the bus.

Run by sign-off from the project's root, once per corner, as a command bench:

    .venv/bin/python benches/dfe_timing.py

It reads SIGNOFF_HEADER (models, temperature and the corner's .param lines), SIGNOFF_NETLIST (the leaf
netlists), SIGNOFF_DIR (where it works), SIGNOFF_CORNER, SIGNOFF_VDD, SIGNOFF_GBPS and SIGNOFF_WSCALE (the last
three only for its own arithmetic: the deck takes them from the header).

Circuit (one deck, written into SIGNOFF_DIR as dfe_timing.cir): every instance and route load of
circuits/rx_slice.spice but the front end (rx_term, ctle), the three interpolators and the adaptive sampler's
latch, DAC and clock buffers, taken from that file's text so that the bench follows the slice: the eight DFE
dt_latch cells, the four dfe_sel cells (selectors and their retiming latches), the alpha rdac7 at code 25, the
four latch clock buffers, the divider and its four buffers and the nine demux2 cells (the adaptive one with a
static input, as a load on its clocks), with every cw_route load of those nets and 1 fF on each bus output and
ck2 (the deserialiser's inputs, as in the lane). The interpolator outputs pi_ip, pi_in, pi_qp, pi_qn are
driven by the bench's quadrature clocks (gbps/4, 0 to vdd, 20 ps edges, 50 ohm; sources.clocks) into the
clock buffers. The divider and the retiming latches get the lane's power-up state (lane_deck.POWER_UP). In
place of the CTLE the slicer input slp/sln is driven through R_SLICER (50 ohm) a side from a PWL source, common mode
5/7 of vdd (the DAC's), 20 ps edges: bit s has the differential level

    x_s = A_s (2 b_s - 1) + ALPHA (2 b_(s-1) - 1),     ALPHA = 2 mV x 25 = 50 mV (the first post-cursor)

so the +alpha latch (h) sees A_s (2 b_s - 1) when b_(s-1) = 1 and the -alpha latch (l) when b_(s-1) = 0; a
transition bit at A_s = A_SMALL (50 mV) lies at 0 V, about 50 mV from each threshold (the alpha DAC gives 2 vdd /
700 a code, 50 mV at code 25 at 0.70 V, and the latches' thresholds follow its output at 0.98 to 1.00), and is
ambiguous (h = 0, l = 1): its decision rests on the previous decision. The bits (sequence(), 316 of them):
  - PRBS7, 56 bits (the first 24 settle), A_s = A_LARGE (150 mV, no bit ambiguous) on every third bit and
    A_SMALL on the others, so that the e bus differs both from d (ambiguous bits) and from the previous bit
    (large transitions);
  - PRBS7 on, 127 bits, A_SMALL throughout (every transition ambiguous);
  - on every phase, the pattern (a, not a, a, not a, not a) for a = 0 and 1, its fourth bit on that phase;
    an alternating run of 9 bits starting on each phase; A_SMALL throughout.
Bit s is centred on the rising edge of latch phase s mod 4 (the bench checks where each latch clock crossed).

Measurements (python/stabaud/measure.py register and align, as benches/lane.py reads the bus):
  wrong_bits, bits  d0..d7 registered at each rising mid-supply crossing of ck2_p, joined into a stream (d0
                    the earliest), aligned to the bits sent and compared after the first SETTLE_BITS;
  e_wrong_bits      e0..e7 read the same way, at the same alignment, against the comparator that the
                    previous (sent) bit did not select: l where it is 1, h where it is 0;
  wrong_phaseK, e_wrong_phaseK   the same, for the bits of latch phase K;
  runs3_phaseK, runs3_wrong_phaseK   compared bits of phase K whose own bit and two previous bits are all
                    ambiguous, and how many of them the d bus got wrong;
  d_setup_ps_phaseK, d_hold_ps_phaseK (and e_)   the smallest time from the last mid-supply crossing of the
                    selector output to its demux's sampling edge (each crossing of the demux's ck_p), and from
                    that edge to its next crossing, over the compared bits;
  sample_ps_phaseK  the demux's sampling edge after the latch clock's rising crossing that decided the bit;
  d_settle_ps_phaseK, d_first_ps_phaseK (and e_)   the latest and the earliest mid-supply crossing of the
                    selector output after the latch clock's last rising crossing: each bit is valid from
                    d_settle to a clock period (250 ps at 16 Gb/s) plus d_first;
  r_settle_ps_phaseK, r_first_ps_phaseK   the same for the retiming latch's output after the rising crossing
                    of its own clock (where the selector has one);
  clock_in_bit_min_ps, clock_in_bit_max_ps   where the latch clocks crossed within their bits (the source's
                    bit s starts its 20 ps edge at T0 + s UI).
The transient runs at a largest step of STEP with the KLU solver (the comparison with 1 ps and the default solver
is given at STEP); where that run fails or stops early it is made again at 1 ps with the default solver, and
dfe_timing_details.txt names the setting used.
It prints only `name = number` lines of figures on stdout; the details go to dfe_timing_details.txt. It exits
non-zero, with the reason on stderr, when the simulation fails or stops early, a file, vector or crossing is
missing, rx_slice.spice holds a line it can't read, a latch clock crossed outside its bit's flat part, or
the alignment is refused.
"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.append(str(ROOT / "python"))

from stabaud import lane_deck, measure, netlist, ngspice, prbs, signoff_env, sources  # noqa: E402

RX_SLICE = ROOT / "circuits" / "rx_slice.spice"
# front end and interpolators: bench sources instead; the adaptive sampler's latch, DAC and clock buffers are
# left out (its demux cell stays, with a static input, as a load on the group A demux clocks)
DROP = ("xterm", "xctle", "xpii", "xpiq", "xpia", "xlad", "xdacd", "xcba", "xcbab")
CELLS = ("dt_latch", "dfe_sel", "rdac7", "clkbuf", "div2", "demux2")
# the interpolator outputs that the bench's quadrature clocks drive, each through its own 50 ohm
CLOCK_DRIVE = ("pi_ip", "pi_in", "pi_qp", "pi_qn")
SLICER = ("slp", "sln")
# The slicer input's source, ohm a side: stiff, so that each bit's level settles within its bit and the bench
# judges the DFE's timing on the levels it means. The latch scaled for its offset row takes 17 fF a side with its
# clock high (6 fF in reset, tt): behind the CTLE's own output resistance (198 ohm at tt, Cs code 0) the eight
# latch inputs and their routes make a time constant of about 29 ps, and a step source, which has none of the
# CTLE's peaking, left about a third of the previous bit at the sampling instant: 1 wrong bit of e in 292 at tt,
# on a 200 mV transition (a run of this bench outside sign-off, 2026-12-19); at 600 ohm 71 wrong bits of d at tt.
# The lane bench carries the CTLE's real drive of the slicer input.
R_SLICER = 50.0
ALPHA_CODE = 25
ALPHA = 2e-3 * ALPHA_CODE  # V, the first post-cursor, equal to alpha's DAC output at 0.70 V
A_SMALL = 0.050            # V, main cursor of an ambiguous transition (x = 0)
A_LARGE = 0.150            # V, main cursor that no threshold makes ambiguous
EDGE = 20e-12              # s, linear edge of the slicer source
CLOCK_DELAY = 100e-12      # s, the bench I clock's first rising edge starts here (mid-level 10 ps later)
# Bit s's edge starts at T0 + s UI, T0 placed from a short first run of the same deck (PROBE_BITS of a constant
# slicer input): the latch clocks' measured crossing after the bench clock's, averaged over the four phases and
# the cycles after the first, plus the latch's sampling delay SAMPLE_DELAY, lands SAMPLE_IN_BIT into each bit.
# The crossing moves with the corner and the wire loads (clock_in_bit 25 to 37 ps into the bit at tt and ff
# with the stimulus fixed to the bench clock; 42.8 to 44.4 ps at ss and 48.8 to 51.1 ps at ss with the wires
# doubled, where crossing + the sampling delay reached the next bit's edge), so a fixed T0 can't hold every corner.
# SAMPLE_DELAY: the data latch's sampling instant after its clk crossing with its threshold at +-alpha, one
# figure for every corner (the flat part leaves room for a few ps either way): 19.2 ps in the block runs of the
# lane bench at tt (2026-12-19, alpha code 40, 80 mV; 15.7 ps at a zero threshold), rounded to 20 ps. Not
# searched at ss with the wires doubled nor at this bench's 50 mV. SAMPLE_IN_BIT: after the 20 ps edge and the source's settling, 22.5 ps before
# the next edge. The bench checks every crossing plus SAMPLE_DELAY against SAMPLE_WINDOW.
PROBE_BITS = 8
SAMPLE_DELAY = 20e-12
SAMPLE_IN_BIT = 40e-12
SAMPLE_WINDOW = (30e-12, 52.5e-12)
SETTLE_BITS = 24           # the divider's power-up state and the demux pipeline settle within this
MIXED_BITS = SETTLE_BITS + 32   # the first PRBS7 bits, every third at A_LARGE
RUN_BITS = 9               # each alternating run
LATENCY_RANGE = (2, 60)    # bits from a bit's start at the source to its word's registration, searched
TAIL_BITS = 16
# The largest time step and the solver: 2 ps with KLU. Compared on 2026-12-19 with 1 ps and ngspice's default
# solver (runs outside sign-off of this bench's run_bench with the sign-off's corner headers, schematic netlists of the cells
# as committed then): at tt and at ff the same wrong bits (0 of d and 0 of e in 292) and the same counts by
# phase, every setup and hold margin within 0.10 ps (tt) and 0.14 ps (ff), every settling and first-change time
# within 0.16 ps; ngspice's CPU time 411 s against 698 s at tt and 453 s against 808 s at ff. Where KLU stops, the
# run is made again at 1 ps with the default solver, as benches/lane.py does, and the details say so.
STEP = 2e-12
KLU = True
FALLBACK_STEP = 1e-12
# The 1 ps run's own limit, a count: ngspice stops it after this many time points a ns of the run (`stop after`),
# and the bench fails on the short waveform. A run at FALLBACK_STEP takes at least 1,000 points a ns, plus the
# clock and stimulus corners and the steps cut at the latches' decisions.
FALLBACK_POINTS_PER_NS = 4000
# s, each run's guard against a hung ngspice only (a run past it fails): the run's length is its bits, the fallback's
# work the count above. 10,800 s is 26 times the 411 s of ngspice CPU of the tt run alone and over three times the
# bench's 44 to 49 minutes beside every other bench in the clean-clone CI run of 7a84a5c; at 3,600 s it stopped the
# KLU runs of the CI run of 002d073, whose every bench ran as many processes as the machine has cores (Design
# failures, section CI past its limit). Under sign-off the bench's own 240 minutes (signoff/stabaud.toml) hold both
# of a corner's runs.
TIMEOUT_S = 10800
MAX_WRONG = 0.25           # see measure.align


class BenchError(RuntimeError):
    """The bench can't give its figures."""


# ---------------------------------------------------------------- the bits and the slicer levels

def sequence():
    """(bits, main cursors A_s): the bits sent, described in the module's text."""
    stream = prbs.prbs7(MIXED_BITS + 127)
    bits = list(stream)
    amps = [A_LARGE if s % 3 == 2 else A_SMALL for s in range(MIXED_BITS)] + [A_SMALL] * 127

    def add(run):
        bits.extend(run)
        amps.extend([A_SMALL] * len(run))

    for p in range(4):
        for a in (0, 1):
            lead = 3 + (p - (len(bits) + 5)) % 4      # the pattern's fourth bit lands on phase p
            add([a] * lead + [1 - a, a, 1 - a, 1 - a])
    for p in range(4):
        a = p % 2
        lead = 3 + (p - (len(bits) + 3)) % 4          # the run's first bit lands on phase p
        add([a] * lead + [(1 - a) if k % 2 == 0 else a for k in range(RUN_BITS)])
    add([0, 0, 1, 1] * (TAIL_BITS // 4))
    return np.asarray(bits, dtype=np.int8), np.asarray(amps, dtype=float)


def levels(bits, amps, alpha=ALPHA):
    """The differential slicer level of each bit: A_s (2 b_s - 1) + alpha (2 b_(s-1) - 1), b_(-1) = 0."""
    b = measure._bits(bits, "bits").astype(float)
    amps = np.asarray(amps, dtype=float)
    if amps.shape != b.shape:
        raise measure.MeasureError(f"levels: {b.size} bits but {amps.size} cursors")
    prev = np.concatenate([[0.0], b[:-1]])
    return amps * (2 * b - 1) + alpha * (2 * prev - 1)


def comparators(x, alpha=ALPHA):
    """(h, l): the +alpha and -alpha latches' ideal decisions on the levels x."""
    x = np.asarray(x, dtype=float)
    return (x > alpha).astype(np.int8), (x > -alpha).astype(np.int8)


def expected_buses(bits, x, alpha=ALPHA):
    """(d, e, ambiguous) that the DFE should give: d = sel ? h : l, e = sel ? l : h, sel the previous bit
    (0 before the first). d must equal the bits: a level set that does not decide its own bits is refused."""
    b = measure._bits(bits, "bits")
    h, l = comparators(x, alpha)
    if h.size != b.size:
        raise measure.MeasureError(f"expected_buses: {b.size} bits but {h.size} levels")
    prev = np.concatenate([[0], b[:-1]]).astype(np.int8)
    d = np.where(prev == 1, h, l).astype(np.int8)
    e = np.where(prev == 1, l, h).astype(np.int8)
    if np.any(d != b):
        raise measure.MeasureError(f"expected_buses: the levels decide {int(np.count_nonzero(d != b))} bits "
                                   "otherwise than sent")
    return d, e, (h != l)


def phase_counts(received, expected, shift, first, count, phases=4):
    """Wrong bits of received[r] against expected[r + shift] for r in [first, first + count), in total and
    by phase (r + shift) mod phases. Returns (total, [per phase], [compared per phase])."""
    rx = measure._bits(received, "received")
    ex = measure._bits(expected, "expected")
    if count <= 0 or first < 0 or first + count > rx.size or first + shift < 0 or \
            first + count + shift > ex.size:
        raise measure.MeasureError(f"phase_counts: window {first}..{first + count} at shift {shift} lies "
                                   f"outside the streams ({rx.size} received, {ex.size} expected)")
    r = np.arange(first, first + count)
    wrong = rx[r] != ex[r + shift]
    phase = (r + shift) % phases
    per = [int(np.count_nonzero(wrong[phase == k])) for k in range(phases)]
    seen = [int(np.count_nonzero(phase == k)) for k in range(phases)]
    return int(np.count_nonzero(wrong)), per, seen


def ambiguous_runs(ambiguous, wrong_sent, indices, phases=4, length=3):
    """Among the sent indices, those whose own bit and `length - 1` previous bits are all ambiguous, by
    phase: (runs per phase, wrong among them per phase). wrong_sent: a bool per sent index."""
    amb = np.asarray(ambiguous, dtype=bool)
    wrong_sent = np.asarray(wrong_sent, dtype=bool)
    runs, bad = [0] * phases, [0] * phases
    for s in indices:
        if s - length + 1 < 0 or s >= amb.size:
            continue
        if np.all(amb[s - length + 1:s + 1]):
            runs[s % phases] += 1
            bad[s % phases] += int(wrong_sent[s])
    return runs, bad


def all_crossings(t, v, level):
    """Every mid-level crossing of v, rising or falling, in time order."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    up = measure.crossings(t, v, level)
    down = measure.crossings(t, -v, -level)
    return np.sort(np.concatenate([up, down]))


def margins(transitions, samples):
    """(setup, hold): for each sampling instant with a transition before it, the time since the last one; for
    each with a transition after it, the time to the first one (a signal that holds still from the start or
    to the end of the run gives no figure there). Raises when either list would be empty."""
    tr = np.sort(np.asarray(transitions, dtype=float))
    s = np.asarray(samples, dtype=float)
    if s.ndim != 1 or s.size == 0:
        raise measure.MeasureError("margins: no sampling instants")
    if tr.size == 0:
        raise measure.MeasureError("margins: no transitions")
    k = np.searchsorted(tr, s, side="left")
    before, after = k > 0, k < tr.size
    if not np.any(before) or not np.any(after):
        raise measure.MeasureError("margins: no sampling instant has a transition before it, or none after it")
    return s[before] - tr[k[before] - 1], tr[k[after]] - s[after]


# ---------------------------------------------------------------- the circuit from rx_slice.spice

def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise BenchError("rx_slice: a continuation line before any line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def slice_block(text, drop=DROP, cells=CELLS):
    """The DFE block's elements from rx_slice's text: (instances, loads, params).

    instances: {name: (nodes, cell)} of every x line but those in `drop`; each must be of a cell in `cells`.
    loads: [(name, node, value)] of every capacitor whose node is a node of a kept instance. params: the
    .param lines. Any other line in the subcircuit, or no `.subckt rx_slice ... .ends`, raises BenchError.
    """
    lines = _logical_lines(text)
    try:
        start = next(k for k, line in enumerate(lines) if re.match(r"(?i)^\.subckt\s+rx_slice\b", line))
        end = next(k for k in range(start, len(lines)) if re.match(r"(?i)^\.ends\b", lines[k]))
    except StopIteration:
        raise BenchError("rx_slice: no .subckt rx_slice ... .ends") from None
    instances, caps, params = {}, [], []
    for line in lines[start + 1:end]:
        words = line.split()
        head = words[0].lower()
        if head.startswith("x"):
            if head in drop:
                continue
            cell = words[-1]
            if cell not in cells:
                raise BenchError(f"rx_slice: {words[0]} is a {cell}, which the bench does not hold")
            instances[head] = (words[1:-1], cell)
        elif head.startswith("c") and len(words) == 4:
            caps.append((words[0], words[1], words[3]))
        elif head == ".param":
            params.append(line)
        else:
            raise BenchError(f"rx_slice: the bench can't read the line {line!r}")
    if not instances:
        raise BenchError("rx_slice: no instance left")
    nodes = {n for nodes_, _ in instances.values() for n in nodes_}
    loads = [(name, node, value) for name, node, value in caps if node in nodes]
    return instances, loads, params


def netlist_text(path):
    """The netlist's text with its .include lines expanded (SIGNOFF_NETLIST is a list of .include lines)."""
    try:
        return netlist.include_text(path)
    except netlist.NetlistError as error:
        raise BenchError(str(error)) from None


def subckt_ports(text, name):
    ports = netlist.subckt_ports(text, name)
    if ports is None:
        raise BenchError(f"the netlist holds no .subckt {name}")
    return [word.lower() for word in ports]


def port(instances, ports, name, pin):
    nodes, cell = instances[name]
    names = ports[cell]
    if len(names) != len(nodes):
        raise BenchError(f"{name}: {len(nodes)} nodes but {cell} has {len(names)} ports")
    return nodes[names.index(pin)]


def phase_nets(instances, ports):
    """For each phase k: its latch clock, the selector's d and e nets and their demux cells' ck_p."""
    demux_clock = {}
    for name, (nodes, cell) in instances.items():
        if cell == "demux2":
            demux_clock[port(instances, ports, name, "din")] = port(instances, ports, name, "ck_p")
    out = []
    for k in range(4):
        for need in (f"xlh{k}", f"xsel{k}"):
            if need not in instances:
                raise BenchError(f"rx_slice: no instance {need}")
        d = port(instances, ports, f"xsel{k}", "d")
        e = port(instances, ports, f"xsel{k}", "e")
        for net in (d, e):
            if net not in demux_clock:
                raise BenchError(f"rx_slice: no demux2 takes {net}")
        net = {"clock": port(instances, ports, f"xlh{k}", "clk"), "d": d, "e": e,
               "d_clock": demux_clock[d], "e_clock": demux_clock[e]}
        if "r" in ports["dfe_sel"]:         # the selector's retiming latch: its output and its clock
            net["r"] = port(instances, ports, f"xsel{k}", "r")
            net["r_clock"] = port(instances, ports, f"xsel{k}", "ck")
        out.append(net)
    return out


def _node(n):
    return {"vss": "0", "vdd": lane_deck.SUPPLY_NODE}.get(n, n)


def slicer_source(x, vdd, ui, t0):
    """PWL sources of the slicer input: slp = cm + x/2, sln = cm - x/2 through R_SLICER, cm = 5/7 vdd."""
    pts, level = [(0.0, x[0] / 2)], x[0] / 2
    for s, value in enumerate(x):
        half = value / 2
        if half != level:
            t = t0 + s * ui
            if t > pts[-1][0]:
                pts.append((t, level))
            pts.append((t + EDGE, half))
            level = half
    neg = [(t, -v) for t, v in pts]
    lines = [f"* slicer input: cm 5/7 vdd (the DAC's), x/2 a side, {R_SLICER:g} ohm a side",
             "vscm scm 0 {5/7*vdd}",
             f"vsp ssp scm {sources._pwl(pts)}",
             f"vsn ssn scm {sources._pwl(neg)}",
             f"rsp ssp slp {R_SLICER:g}", f"rsn ssn sln {R_SLICER:g}"]
    return "\n".join(lines)


def stimulus_start(delays, ui):
    """T0, the start of bit 0's edge: the latch clocks' mean crossing after the bench clock's (delays, s, from
    probe_delays) plus SAMPLE_DELAY less SAMPLE_IN_BIT, after the bench I clock's mid-level crossing."""
    delays = np.asarray(delays, dtype=float)
    if delays.ndim != 1 or delays.size == 0 or not np.all(np.isfinite(delays)):
        raise BenchError("stimulus: no latch clock delay to place the bits by")
    t0 = CLOCK_DELAY + sources.CLOCK_EDGE / 2 + float(np.mean(delays)) + SAMPLE_DELAY - SAMPLE_IN_BIT
    if t0 < 0:
        raise BenchError(f"stimulus: bit 0 would start at {t0 * 1e12:.1f} ps, before the run")
    return t0


def sample_positions(t, clocks, vdd, ui, t0):
    """Where each latch samples within its bit: every rising mid-supply crossing of clocks[k] (phase k's latch
    clock) plus SAMPLE_DELAY, less the start of the bit whose middle is nearest it (bit s starts at t0 + s ui).
    Raises where phase k samples a bit of another phase (s mod 4 != k) or no clock crosses."""
    positions = []
    for k, v in enumerate(clocks):
        at = measure.crossings(np.asarray(t, dtype=float), np.asarray(v, dtype=float), vdd / 2, 0.1 * vdd)
        at = at + SAMPLE_DELAY
        s = np.round((at - t0 - 0.5 * ui) / ui).astype(int)
        if np.any(s % 4 != k):
            raise BenchError(f"phase {k}'s latch clock samples in bits of another phase")
        positions += list(at - t0 - s * ui)
    if not positions:
        raise BenchError("no latch clock crossed")
    return positions


def probe_delays(t, clocks, vdd, gbps):
    """The latch clocks' rising mid-supply crossings after the bench clock's, from a run's waveforms: clocks[k]
    the waveform of phase k's latch clock (phase k crosses a quarter period after phase k - 1); each crossing
    after the first cycle less (the bench I clock's crossing + k UI), modulo the period. Returns {k: [s]};
    raises where a phase crosses fewer than twice after its first cycle or its delays spread over a UI."""
    ui, period = 1e-9 / gbps, 4e-9 / gbps
    ref = CLOCK_DELAY + sources.CLOCK_EDGE / 2
    out = {}
    for k, v in enumerate(clocks):
        edges = measure.crossings(np.asarray(t, dtype=float), np.asarray(v, dtype=float), vdd / 2, 0.1 * vdd)
        edges = edges[edges > ref + period]
        if edges.size < 2:
            raise BenchError(f"probe run: phase {k}'s latch clock crosses {edges.size} times after its first cycle")
        d = np.mod(edges - ref - k * ui, period)
        if np.ptp(d) > ui:
            raise BenchError(f"probe run: phase {k}'s clock delays spread over {np.ptp(d) * 1e12:.1f} ps")
        out[k] = [float(u) for u in d]
    return out


def deck(header, netlist, block, bits, x, vdd, gbps, nets, wrdata, step=None, klu=None, t0=None, max_points=None):
    """The bench's deck. step, klu: the largest time step and the solver (default STEP and KLU); t0: the start
    of bit 0's edge (default CLOCK_DELAY, the probe run's); max_points: ngspice stops the run after this many
    time points (None: no such limit)."""
    step = STEP if step is None else step
    klu = KLU if klu is None else klu
    instances, loads, params = block
    ui = 1e-9 / gbps
    t0 = CLOCK_DELAY if t0 is None else t0
    stop = float(f"{t0 + (bits.size + 16) * ui:.9g}")   # the .tran line writes it to these digits
    kept = {n for nodes, _ in instances.values() for n in nodes}
    driven = set(CLOCK_DRIVE) | set(SLICER) | {f"alpha{k}" for k in range(7)} | {"ad"}
    missing = [n for n in driven if n not in kept]
    if missing:
        raise BenchError(f"rx_slice: the bench drives {', '.join(sorted(missing))}, which no kept block reaches")
    outs = [n for n in lane_deck.BUS + lane_deck.EBUS + lane_deck.ABUS + ["ck2_p", "ck2_n"] if n in kept]
    if len(outs) != 20:
        raise BenchError("rx_slice: the kept blocks do not reach every bus output")
    body = [f"* dfe_timing: the DFE of rx_slice from the slicer input to the bus (written by benches/dfe_timing.py)",
            f'.include "{header}"', f'.include "{netlist}"', *params]
    for name, (nodes, cell) in instances.items():
        body.append(f"{name} " + " ".join(_node(n) for n in nodes) + f" {cell}")
    body += [f"{name} {_node(node)} 0 {value}" for name, node, value in loads]
    body.append(f"{lane_deck.SUPPLY_SOURCE} {lane_deck.SUPPLY_NODE} 0 {{vdd}}")
    body.append(sources.clocks(gbps, "vdd", "pi_ip", "pi_in", "pi_qp", "pi_qn", CLOCK_DELAY).rstrip("\n"))
    body.append(sources.code("alpha", lane_deck.bits_of(ALPHA_CODE, 7), "alpha").rstrip("\n"))
    body.append("* the adaptive demux cell's input, static (its latch is left out)\nvad ad_src 0 0\nrad ad_src ad 1k")
    body.append(slicer_source(x, vdd, ui, t0))
    body.append("* the deserialiser's flip-flop inputs: 1 fF on each bus output and on ck2")
    body += [f"cl_{n} {n} 0 1f" for n in outs]
    ic = [(n, share) for n, share in lane_deck.POWER_UP if n in kept and n not in driven]
    if ic:
        body.append("* power-up state of the bistables without a reset (lane_deck.POWER_UP)")
        body.append(".ic " + " ".join(f"v({n})={share * vdd:.6g}" for n, share in ic))
    vectors = [f"v({n})" for n in lane_deck.BUS + lane_deck.EBUS + ["ck2_p", "slp", "sln"]]
    extra = sorted({value for net in nets for value in net.values()})
    vectors += [f"v({n})" for n in extra]
    saves = " ".join(vectors)
    if klu:
        body.append(".options klu")
    limit = [] if max_points is None else [f"stop after {int(max_points)}"]
    body += [f".tran {step:.4g} {stop:.9g}", f".save {saves}", ".control", *limit, "run", "set wr_singlescale",
             "set wr_vecnames", "option numdgt=10", f"wrdata {wrdata} {saves}", ".endc", ".end"]
    return "\n".join(body) + "\n", vectors, stop, t0


# ---------------------------------------------------------------- the run and its figures

def environment():
    return signoff_env.read(["HEADER", "NETLIST", "DIR", "CORNER", "VDD", "GBPS", "WSCALE"],
                            numbers=("VDD", "GBPS", "WSCALE"), files=("HEADER", "NETLIST"), folders=("DIR",),
                            error=BenchError)


def read_wave(path, names, stop):
    if not Path(path).is_file():
        raise BenchError(f"the run wrote no {Path(path).name}")
    try:
        wave = ngspice.read_wrdata(path, ["time", *names])
    except ngspice.NgspiceError as error:
        raise BenchError(str(error)) from None
    t = np.asarray(wave["time"], dtype=float)
    if t.size < 2 or t[-1] < stop * (1 - 1e-6):
        raise BenchError(f"the run stopped at {t[-1]:.4g} s of {stop:.4g} s")
    return wave


def measure_run(wave, bits, x, nets, vdd, gbps, t0):
    """Every figure from the waveforms. Returns (figures, details)."""
    ui = 1e-9 / gbps
    mid = vdd / 2
    t = np.asarray(wave["time"], dtype=float)
    v = lambda node: np.asarray(wave[f"v({node})"], dtype=float)
    d_exp, e_exp, amb = expected_buses(bits, x)

    # where the latches sampled within their bits: each latch clock's crossing plus SAMPLE_DELAY
    positions = sample_positions(t, [v(nets[k]["clock"]) for k in range(4)], vdd, ui, t0)
    pos_min, pos_max = min(positions), max(positions)
    if pos_min < SAMPLE_WINDOW[0] or pos_max > SAMPLE_WINDOW[1]:
        raise BenchError(f"the latch clocks crossed {(pos_min - SAMPLE_DELAY) * 1e12:.1f} to "
                         f"{(pos_max - SAMPLE_DELAY) * 1e12:.1f} ps into their bits, so the latches sample "
                         f"{pos_min * 1e12:.1f} to {pos_max * 1e12:.1f} ps into them, outside "
                         f"{SAMPLE_WINDOW[0] * 1e12:.1f} to {SAMPLE_WINDOW[1] * 1e12:.1f} ps")

    # the bus, read as the lane reads it
    words_needed = (SETTLE_BITS + 64) // 8
    word_times = measure.crossings_at_least(t, v("ck2_p"), mid, words_needed, "ck2_p", 0.1 * vdd)
    bus = measure.register(t, [v(n) for n in lane_deck.BUS], word_times, mid, margin=0.1 * vdd)
    ebus = measure.register(t, [v(n) for n in lane_deck.EBUS], word_times, mid, margin=0.1 * vdd)
    lead = (word_times[0] - t0) / ui
    shifts = range(math.ceil(lead - LATENCY_RANGE[1]), math.floor(lead - LATENCY_RANGE[0]) + 1)
    al = measure.align(bus.bits, bits, shifts, SETTLE_BITS, MAX_WRONG)
    wrong, per, seen = phase_counts(bus.bits, d_exp, al.shift, al.first, al.compared)
    e_wrong, e_per, _ = phase_counts(ebus.bits, e_exp, al.shift, al.first, al.compared)
    r = np.arange(al.first, al.first + al.compared)
    wrong_sent = np.zeros(bits.size, dtype=bool)
    wrong_sent[r + al.shift] = bus.bits[r] != d_exp[r + al.shift]
    runs, runs_bad = ambiguous_runs(amb, wrong_sent, r + al.shift)
    if al.shift % 4:
        raise BenchError(f"d0 carries bits of phase {al.shift % 4}, not phase 0")

    # timing of the selector outputs against their demux's sampling edges, over the compared bits
    s_first, s_last = al.first + al.shift, al.first + al.compared + al.shift
    lo, hi = t0 + (s_first + 4) * ui, t0 + (s_last - 4) * ui
    timing, sample_pos = {}, []
    for k in range(4):
        clock_edges = measure.crossings(t, v(nets[k]["clock"]), mid, 0.1 * vdd)
        for bus_name in ("d", "e"):
            ck = all_crossings(t, v(nets[k][f"{bus_name}_clock"]), mid)
            ck = ck[(ck > lo) & (ck < hi)]
            if ck.size == 0:
                raise BenchError(f"no sampling edge of {nets[k][f'{bus_name}_clock']} in the compared bits")
            tr = all_crossings(t, v(nets[k][bus_name]), mid)
            setup, hold = margins(tr, ck)
            timing[f"{bus_name}_setup_ps_phase{k}"] = 1e12 * float(setup.min())
            timing[f"{bus_name}_hold_ps_phase{k}"] = 1e12 * float(hold.min())
            # the selector output's changes after the latch clock's last rising crossing: the latest is where
            # the bit settles, the earliest where the previous bit ends (one cycle later)
            inside = tr[(tr > lo) & (tr < hi)]
            j = np.searchsorted(clock_edges, inside) - 1
            if inside.size == 0 or np.any(j < 0):
                raise BenchError(f"no change of {nets[k][bus_name]} after a latch clock edge in the compared bits")
            after = inside - clock_edges[j]
            timing[f"{bus_name}_settle_ps_phase{k}"] = 1e12 * float(after.max())
            timing[f"{bus_name}_first_ps_phase{k}"] = 1e12 * float(after.min())
            if bus_name == "d":
                j = np.searchsorted(clock_edges, ck) - 1
                if np.any(j < 0):
                    raise BenchError(f"a sampling edge of phase {k} comes before its latch clock's first edge")
                after = ck - clock_edges[j]
                timing[f"sample_ps_phase{k}"] = 1e12 * float(np.mean(after))
                sample_pos.append((k, 1e12 * float(after.min()), 1e12 * float(after.max())))

        if "r" in nets[k]:
            r_edges = measure.crossings(t, v(nets[k]["r_clock"]), mid, 0.1 * vdd)
            tr = all_crossings(t, v(nets[k]["r"]), mid)
            tr = tr[(tr > lo) & (tr < hi)]
            j = np.searchsorted(r_edges, tr) - 1
            if tr.size == 0 or np.any(j < 0):
                raise BenchError(f"no change of {nets[k]['r']} after an edge of {nets[k]['r_clock']}")
            timing[f"r_settle_ps_phase{k}"] = 1e12 * float((tr - r_edges[j]).max())
            timing[f"r_first_ps_phase{k}"] = 1e12 * float((tr - r_edges[j]).min())

    figures = {"wrong_bits": wrong, "bits": al.compared, "e_wrong_bits": e_wrong}
    figures.update({f"wrong_phase{k}": per[k] for k in range(4)})
    figures.update({f"e_wrong_phase{k}": e_per[k] for k in range(4)})
    figures.update({f"runs3_phase{k}": runs[k] for k in range(4)})
    figures.update({f"runs3_wrong_phase{k}": runs_bad[k] for k in range(4)})
    figures["ambiguous_bits"] = int(np.count_nonzero(amb[r + al.shift]))
    figures.update(timing)
    figures["clock_in_bit_min_ps"] = 1e12 * (pos_min - SAMPLE_DELAY)
    figures["clock_in_bit_max_ps"] = 1e12 * (pos_max - SAMPLE_DELAY)
    figures["sample_in_bit_min_ps"] = 1e12 * pos_min
    figures["sample_in_bit_max_ps"] = 1e12 * pos_max
    details = {"shift": al.shift, "first_received_compared": al.first, "runner_up_errors": al.runner_up,
               "words": int(word_times.size), "bus_marginal_reads": bus.marginal,
               "ebus_marginal_reads": ebus.marginal, "compared_per_phase": seen,
               "sample_after_clock_ps_min_max": sample_pos,
               "wrong_sent_indices": [int(s) for s in np.nonzero(wrong_sent)[0]],
               "e_wrong_sent_indices": [int(s + al.shift) for s in r if ebus.bits[s] != e_exp[s + al.shift]],
               "nets": nets}
    return figures, details


def spent_cpu(start):
    """CPU seconds of the finished child processes (the ngspice run) since os.times() gave `start`."""
    now = os.times()
    return (now.children_user - start.children_user) + (now.children_system - start.children_system)


def simulate(env, block, bits, x, nets, name, step, klu, timeout_s=TIMEOUT_S, t0=None, max_points=None):
    """Write and run the deck at one setting; return (waveforms, stop, t0, ngspice CPU seconds)."""
    deck_text, vectors, stop, t0 = deck(env["header"], env["netlist"], block, bits, x, env["vdd"], env["gbps"],
                                        nets, f"{name}.txt", step=step, klu=klu, t0=t0, max_points=max_points)
    wave_path = env["dir"] / f"{name}.txt"
    if wave_path.exists():
        wave_path.unlink()
    start = os.times()
    try:
        ngspice.run(deck_text, env["dir"], name, timeout_s=timeout_s)
    except Exception as error:   # whatever the runner raises is a failed simulation
        raise BenchError(f"ngspice: {error}") from None
    return read_wave(wave_path, vectors, stop), stop, t0, spent_cpu(start)


def fallback_points(t0, nbits, gbps):
    """The fallback run's limit of time points: FALLBACK_POINTS_PER_NS a ns of its run (t0 + (nbits + 16) UI)."""
    return int(math.ceil(FALLBACK_POINTS_PER_NS * 1e9 * (t0 + (nbits + 16) * 1e-9 / gbps)))


def probe_run(env, block, nets, name, step, klu):
    """The short first run: the same deck with PROBE_BITS zeros (a constant slicer input), for the latch clocks'
    crossings; returns (probe_delays, ngspice CPU seconds). Where the KLU run fails it is made again with the
    default solver at FALLBACK_STEP, limited to fallback_points time points."""
    bits = np.zeros(PROBE_BITS, dtype=np.int8)
    x = levels(bits, np.full(PROBE_BITS, A_SMALL))
    def first():
        return simulate(env, block, bits, x, nets, name, step, klu, timeout_s=TIMEOUT_S)

    def again(error):
        return simulate(env, block, bits, x, nets, name, FALLBACK_STEP, False, timeout_s=TIMEOUT_S,
                        max_points=fallback_points(CLOCK_DELAY, PROBE_BITS, env["gbps"]))

    if klu:
        (wave, stop, t0, cpu), _ = ngspice.klu_then_default(first, again, env["dir"], name, BenchError)
    else:
        wave, stop, t0, cpu = first()
    t = np.asarray(wave["time"], dtype=float)
    return probe_delays(t, [wave[f"v({nets[k]['clock']})"] for k in range(4)], env["vdd"], env["gbps"]), cpu


def setting_text(step, klu):
    return f"largest step {step * 1e12:g} ps, {'KLU' if klu else 'the default'} solver"


def run_bench(env, rx_slice=RX_SLICE, name="dfe_timing", step=None, klu=None):
    """The bench's run and figures. step, klu: the simulator setting (default STEP and KLU); where a KLU run
    fails or stops early, the run is made again at FALLBACK_STEP with the default solver, and the details say so."""
    step = STEP if step is None else step
    klu = KLU if klu is None else klu
    if not Path(rx_slice).is_file():
        raise BenchError(f"{rx_slice} is missing")
    block = slice_block(Path(rx_slice).read_text())
    text = netlist_text(env["netlist"])
    ports = {cell: subckt_ports(text, cell) for cell in CELLS}
    nets = phase_nets(block[0], ports)
    bits, amps = sequence()
    x = levels(bits, amps)
    probe, probe_cpu = probe_run(env, block, nets, f"{name}_probe", step, klu)
    t0 = stimulus_start([d for k in sorted(probe) for d in probe[k]], 1e-9 / env["gbps"])
    setting = setting_text(step, klu)

    def first():
        return simulate(env, block, bits, x, nets, name, step, klu, timeout_s=TIMEOUT_S, t0=t0)

    def again(error):
        nonlocal setting
        points = fallback_points(t0, bits.size, env["gbps"])
        setting = (f"{setting_text(FALLBACK_STEP, False)}, at most {points} time points (the KLU run failed: "
                   f"{error})")
        return simulate(env, block, bits, x, nets, name, FALLBACK_STEP, False, timeout_s=TIMEOUT_S, t0=t0,
                        max_points=points)

    if klu:
        (wave, stop, t0, cpu), note = ngspice.klu_then_default(first, again, env["dir"], name, BenchError)
        if note:   # on stderr at once, with no '=' (sign-off reads name=value lines as figures)
            print(f"dfe_timing: {note}".replace("=", " is "), file=sys.stderr, flush=True)
    else:
        wave, stop, t0, cpu = first()
    figures, details = measure_run(wave, bits, x, nets, env["vdd"], env["gbps"], t0)
    figures["latch_clock_delay_ps"] = 1e12 * float(np.mean([d for k in probe for d in probe[k]]))
    details["probe_run"] = (f"{name}_probe: {PROBE_BITS} bits of a constant slicer input; latch clock crossings "
                            "after the bench I clock's, by phase, ps: " +
                            "; ".join(f"{k}: " + ", ".join(f"{d * 1e12:.2f}" for d in probe[k]) for k in sorted(probe)) +
                            f"; bit 0 starts at {t0 * 1e12:.2f} ps (ngspice cpu {probe_cpu:.0f} s)")
    lines = [f"dfe_timing at {env['corner']}: vdd {env['vdd']} V, {env['gbps']} Gb/s, wscale {env['wscale']}",
             f"header {env['header']}", f"netlist {env['netlist']}", f"bits sent {bits.size}, stop {stop:.4g} s",
             f"simulator: {setting}", f"ngspice cpu {cpu:.0f} s", ""]
    lines += [f"{key}: {value}" for key, value in figures.items()]
    lines += [f"{key}: {value}" for key, value in details.items()]
    (env["dir"] / f"{name}_details.txt").write_text("\n".join(lines) + "\n")
    return figures


def main():
    try:
        env = environment()
        figures = run_bench(env)
    except (BenchError, measure.MeasureError, OSError, ValueError) as error:
        print(f"dfe_timing: failed: {error}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
