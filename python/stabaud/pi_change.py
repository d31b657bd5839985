"""The data interpolator's code-change bench: its decks, its edge count and its register reads (benches/pi_change.py
runs them).

Three sets of code changes, each deck a continuous code path that starts with its first change's old code held by the
interpolator's code path (python/stabaud/pi_decks.py, code_state), its changes GAP periods or more apart (the grid)
or once the sampler's clock has settled at the new code (the scans: SURE, SETTLE; from a change's last bit) and the
first LEAD periods after the start; at most PER_DECK changes a deck:
- the grid: for each pair (a, b) of PAIRS and each instant k = 0..7, the step down a -> b at k T/8 (plus OFFSET
  after the bench clocks' start) and then the step back up b -> a at the same instant;
- the window scan: WINDOW_PAIR (every bit changes) stepped at each offset of SPAN_PS, 1 ps apart, from the rising
  mid-supply crossing of SAMPLER_CLOCK, the clock of the sampler that takes the code pins (read with the old code
  held: probe_deck, sampler_phase), the bits together (down and back up at each offset); then, once those steps
  have given the fine scan's span, WINDOW_PAIR with its bits in the two groups of each other entry of GROUPS, the
  group named first at the instant and the other SKEW after it, at group_offsets: GROUP_STEP_PS apart across that
  span and GROUP_MARGIN_PS beyond each end (one code path a group, one step at each offset, down and up by turns);
- the fine scan: every pair of FINE_PAIRS (each quadrant boundary), down and up, at FINE_STEP_PS steps across the
  sampler's window, the offsets fine_offsets gives from the window scan's steps of the bits together: from the
  last offset up to which the sampler's first sample after the change is the new code in both directions to the
  first from which it is the old code in both (both ends included); where a pair's sampler is not clean at an end,
  FINE_EXTEND offsets more past it (fine_ends, fine_extension), at most FINE_ROUNDS times.
A code that reaches the pins reaches integrator A once three samples of them a period apart agree, the newest a
period old (circuits/pi_slice.sch): 4 to 5 periods later, and integrator B half a period after A. So a change moves
no output edge sooner than EARLIEST periods after it, and the last edge still moving after a change comes before
AFTER[0] periods after its last bit; consecutive changes then overlap: the count of one ends before the next can
move an edge, and the next one's settled edges before it lie in this one's settled run.

The count, for a change at tc whose last bit crosses at tl (tc but for the groups SKEW apart) on one output (ck0 or
ck180), period T, its rising mid-supply crossings e:
    before = e in (tc + BEFORE[0] T, tc + BEFORE[1] T),  after = e in (tl + AFTER[0] T, tl + AFTER[1] T)
    t0 = the last of before,  t1 = the first of after
    s = wrap(t1 + mean(wrap(after - t1)) - t0 - mean(wrap(before - t0)))   the code's step, wrap into (-T/2, T/2]
    expected = round((t1 - t0 - s) / T),  measured = the count of e in (t0, t1]
    diff = measured - expected   (< 0: edges lost, > 0: edges added; a count one off is no loss where the step is
                                  within HALF_SLACK of half a period, which may be taken either way round)
    period error = max(0, max |p - T| - |s|) over the periods p between t0 and t1
    spread = the larger of the spreads (max - min) of wrap(before - t0) and of wrap(after - t1): how settled the
             edges of each window are
Each group's phases are taken relative to an edge of its own, so that no phase near the fold breaks its mean.
A deck's changes must lie far enough apart for this: tc' - tl >= AFTER[0] - BEFORE[0] and AFTER[1] - EARLIEST.

The register reads: at each rising mid-supply crossing of a register's clock (cra for integrator A's register, crb
for B's, cre for the sampler E), its six lines (ka*, kb*, ke*) are read READ_BEFORE ahead of it, the code it held
through the period before; a line above HIGH or below LOW of vdd is a 1 or a 0, anything between leaves the code
unread. A read of A or B from the deck's second period on is a mixed period where its code is unread or neither
the old nor the new code of the change in force (the last one at least EARLIEST periods before the read, as no
change reaches the integrators' registers sooner); A's and B's mixed periods are the rows' count. E's first sample
after a change (taken at the first crossing after tc, read at the next) is new, old or mixed: the fine scan's span
comes from it, and E's mixed samples at the changes whose bits move together show that a scan reached the window.
At a scan's change E's clock must cross within CLOCK_SLACK of the old code's phase.

    changes(), chunks(): the grid's code changes, and the changes of each deck
    window_changes(), window_chunks(): the window scan's steps of the bits together
    group_offsets(offsets), group_changes(offsets), group_chunks(offsets): its groups' offsets, changes and decks
    fine_offsets(samples), fine_changes(offsets), fine_chunks(offsets): the fine scan's span, changes and decks;
        fine_ends(reads), fine_extension(reads): each pair's ends, and the decks that carry a span past them
    change_times(chunk, period, phases=None): the instant of each change of a deck (phases: the sampler clock's
        phase of each old code, for the scans); last_crossing(change, tc): its last bit's crossing
    probe_deck(code, header, netlist, period, data), sampler_phase(data, vdd, period): the probe
    deck(chunk, header, netlist, period, data, phases=None): the deck text
    run(name, text, work, slot=None), check_log(text, name), read(path): one ngspice run, its log and its waveform
        file
    count_change(edges, tc, period), count_deck(data, chunk, vdd, period, phases=None), figures(results): the count
    register_reads(t, clock, lines, vdd), read_deck(data, chunk, vdd, period, phases=None),
        read_figures(reads): the register reads

Every function raises PiChangeError (a ValueError) where a run, a file or a reading fails.
"""
import collections
import math
import re
from pathlib import Path

import numpy as np

from stabaud import ngspice, pi_decks, pi_measure

PAIRS = ((16, 15), (32, 31), (48, 47), (0, 63), (8, 7))   # (a, b): the step down a -> b, then up b -> a
INSTANTS = 8           # instants k T / INSTANTS, k = 0 .. INSTANTS - 1
OFFSET = 100e-12       # s, the instants after the bench clocks' start
LEAD = 3               # periods before the first change
PER_DECK = 16          # changes a deck at most
EDGE = 20e-12          # bench clock edges and code pin edges
R_SOURCE = 50          # bench clock source, ohm (times rscale)
R_CODE = "1k"          # code pin source
STEP_PS = 4            # the transient's largest step (the pins' and clocks' corners are the solver's breakpoints)
# The count's windows, in periods. A change moves no output edge before integrator A takes it, 3.92 periods after
# the pins cross at the soonest (the sampler's crossing just after them, then three more before register A's next
# edge), so EARLIEST is 3.9 and the settled edges before a change run up to 3.7 periods after it (the first edge
# moved came 4.3 periods after a change at the soonest). The last edge still moving after a change came 6.84 periods
# after it (the slow corner's second integrator, ck180, at one of the grid's eight instants, the next instant 31 ps
# away), so the settled edges after it start 7.2 periods after its last bit. (The code-change bench's grid decks of
# 16 <> 15 and 32 <> 31 and 0 <> 63 with changes 10 periods apart at ss and ff, 2026-12-23, schematic netlists.)
EARLIEST = 3.9
BEFORE = (2.6, 3.7)    # periods from the change: the window of settled edges before
AFTER = (7.2, 8.5)     # periods from the change's last bit: the window of settled edges after
GAP = 4.8              # periods from a change's last bit to the next change of the grid
# The scans place a change at an offset from the sampler clock's crossing with the old code held, and that clock
# (two inverters after register A's) moves by a quarter period when register A takes a step across a quadrant
# boundary. The sampler takes the new code for certain at its first crossing SURE or more after the change's last
# bit (its window lies 19 to 9 ps before its clock's crossing at ss to ff: the window scan's 1 ps steps, 2026-12-23),
# register A takes it 3.9 periods after that crossing at the latest (three more crossings, then A's edge 25 ps before
# the next), the sampler's clock crosses once more at the old code's phase (4 periods after) and from then on at the
# new one's, a quarter period sooner or later. So a scan's change comes at the first crossing of its old code's phase
# SETTLE periods or more after that sure crossing of the change before, plus its offset.
SURE = 22e-12          # s
SETTLE = 4.5           # periods
HALF_SLACK = 15e-12    # s, a step this close to half a period may be taken either way round
DONE = "pi_change_run_finished"
OUTPUTS = {"ck0": 2, "ck180": 3}   # output: its column in the waveform file
# register: (its clock, its six lines c0..c5), nets of xpii (circuits/pi_slice.sch)
REGISTERS = {"a": ("cra", tuple(f"ka{i}" for i in range(6))),
             "b": ("crb", tuple(f"kb{i}" for i in range(6))),
             "e": ("cre", tuple(f"ke{i}" for i in range(6)))}
COLUMNS = ("time", "v(cki_p)", "v(ck0)", "v(ck180)") + tuple(
    f"v(xpii.{net})" for clock, lines in REGISTERS.values() for net in (clock,) + lines)
READ_BEFORE = 2e-12    # s, a register's lines are read this long before its clock's rising crossing
CLOCK_SLACK = 2e-12    # s, a scan's sampler clock crossing may lie this far from the probe's phase
LOW, HIGH = 0.25, 0.75  # of vdd: a line below LOW is a 0, above HIGH a 1
CW = "cw_route*wscale*cscale"

# The window scan (the rows pi_change_window_edges and pi_change_window_mixes).
WINDOW_PAIR = (32, 31)           # 100000 <> 011111: every bit changes
SPAN_PS = tuple(range(-24, -3))  # ps from the sampler clock's rising crossing with the old code held
SAMPLER_CLOCK = "cre"            # circuits/pi_slice.sch: the clock of the sampler E that takes the code pins
SKEW = 400e-12                   # s, the code outputs' spread that the logic's constraints allow (flow/constraint.sdc)
UNITS, QUADRANT = (0, 1, 2, 3), (4, 5)
LOW_BITS, HIGH_BITS = (0, 1, 2), (3, 4, 5)
# group: (the bits at the instant, the bits SKEW after it)
GROUPS = {
    "together": ((0, 1, 2, 3, 4, 5), ()),
    "units_first": (UNITS, QUADRANT),
    "quadrant_first": (QUADRANT, UNITS),
    "c0c2_first": (LOW_BITS, HIGH_BITS),
    "c3c5_first": (HIGH_BITS, LOW_BITS),
}
# The fine scan: each quadrant boundary, down and up, FINE_STEP_PS apart across the sampler's window.
FINE_PAIRS = ((16, 15), (32, 31), (48, 47), (0, 63))
FINE_STEP_PS = 0.25
FINE_EXTEND = 4        # offsets a round past a pair's end where the sampler's first sample is not clean (1 ps)
FINE_ROUNDS = 2        # such rounds at most
# The groups (the code bits in two groups SKEW apart) across the sampler's window: GROUP_STEP_PS apart from
# GROUP_MARGIN_PS before the fine scan's span to GROUP_MARGIN_PS after it. Away from that window the sampler takes
# every bit cleanly, the first group's crossing on its first sample and the second's two samples later, so each
# offset there runs the same samples in the same periods (the window scan's steps of the bits together, 1 ps apart
# from -24 to -4 ps, show the first sample clean outside the span at every corner).
GROUP_STEP_PS = 0.5
GROUP_MARGIN_PS = 1.0
PROBE_PERIODS = 5      # a probe deck's length; its last two crossings give the phase
# The cells' ports in the order of their X lines here and in circuits/rx_slice.spice.
PORTS = {
    "pi_slice": ["cki_p", "cki_n", "ckq_p", "ckq_n", "c0", "c1", "c2", "c3", "c4", "c5", "out_p", "out_n",
                 "vdd", "vss"],
    "clkbuf": ["in", "out", "vdd", "vss"],
    "dt_latch": ["inp", "inn", "refp", "refn", "clk", "clkb", "q", "qb", "vdd", "vss"],
    "dfe_sel": ["h", "l", "sel", "ck", "ckb", "d", "e", "r", "vdd", "vss"],
    "div2": ["ck_p", "ck_n", "q_p", "q_n", "qq_p", "qq_n", "vdd", "vss"],
}

# instant: k of INSTANTS for the grid, ps from the sampler clock's crossing for the scans; group: a key of GROUPS
# (the grid's and the fine scan's changes are "together")
Change = collections.namedtuple("Change", "start end instant group", defaults=("together",))
Result = collections.namedtuple("Result", "change output step measured expected diff period_error spread",
                                defaults=(0.0,))
# mixed_a, mixed_b: the change's mixed periods of registers A and B; first: E's first sample after the change
# ("new", "old" or "mixed"); sampler_mixed: E's samples in the change's time that were neither code
Reads = collections.namedtuple("Reads", "change mixed_a mixed_b first sampler_mixed")


class PiChangeError(ValueError):
    """A code-change run, file or reading that fails."""


def is_down(change):
    return (change.start, change.end) in PAIRS


def crosses_quadrant(change):
    return change.start // 16 != change.end // 16


def changes():
    """The grid's code changes in the order they are simulated."""
    return [Change(*step, k) for a, b in PAIRS for k in range(INSTANTS) for step in ((a, b), (b, a))]


def window_changes():
    """The window scan's steps of the bits together in the order they are simulated, on one code path from
    WINDOW_PAIR[0]: down and back up at each offset of SPAN_PS."""
    a, b = WINDOW_PAIR
    return [Change(*step, x) for x in SPAN_PS for step in ((a, b), (b, a))]


def group_offsets(offsets):
    """ps: the groups' offsets, GROUP_STEP_PS apart from GROUP_MARGIN_PS before the fine span's first offset to
    GROUP_MARGIN_PS after its last (offsets: fine_offsets's)."""
    if len(offsets) < 2 or not all(math.isfinite(x) for x in offsets) or offsets[-1] <= offsets[0]:
        raise PiChangeError(f"the fine span {offsets!r} has no two offsets in order")
    lo, hi = offsets[0] - GROUP_MARGIN_PS, offsets[-1] + GROUP_MARGIN_PS
    return [lo + k * GROUP_STEP_PS for k in range(int(math.ceil((hi - lo) / GROUP_STEP_PS - 1e-9)) + 1)]


def group_changes(offsets):
    """The groups' changes: for each group of GROUPS but the bits together, one code path from WINDOW_PAIR[0] with
    one step at each of group_offsets(offsets), down and up by turns."""
    a, b = WINDOW_PAIR
    paths = []
    for group in GROUPS:
        if group == "together":
            continue
        path, code = [], a
        for x in group_offsets(offsets):
            new = b if code == a else a
            path.append(Change(code, new, x, group))
            code = new
        paths.append(path)
    return paths


def _chunks(every):
    return [every[i:i + PER_DECK] for i in range(0, len(every), PER_DECK)]


def chunks():
    return _chunks(changes())


def window_chunks():
    return _chunks(window_changes())


def fine_offsets(samples):
    """ps: the fine scan's offsets from the window scan's changes of the bits together, samples {change: E's first
    sample after it}: FINE_STEP_PS apart from lo to hi, lo the largest offset of SPAN_PS up to which E took the new
    code in both directions, hi the smallest from which it took the old one."""
    a, b = WINDOW_PAIR
    clean = {}
    for x in SPAN_PS:
        got = [samples.get(Change(s, e, x)) for s, e in ((a, b), (b, a))]
        if None in got:
            raise PiChangeError(f"no sampler reading for the window scan's changes at {x:+d} ps")
        clean[x] = got[0] if got[0] == got[1] else "mixed"
    lo = hi = None
    for x in SPAN_PS:
        if clean[x] != "new":
            break
        lo = x
    for x in reversed(SPAN_PS):
        if clean[x] != "old":
            break
        hi = x
    if lo is None or hi is None or hi <= lo:
        raise PiChangeError("the window scan does not bracket the sampler's window: its first sample after a change "
                            f"is {', '.join(f'{x:+d} {clean[x]}' for x in SPAN_PS)} ps")
    return [lo + k * FINE_STEP_PS for k in range(int(round((hi - lo) / FINE_STEP_PS)) + 1)]


def fine_changes(offsets):
    """The fine scan's changes, one code path for each pair: down and back up at each offset."""
    return [[Change(*step, x) for x in offsets for step in ((a, b), (b, a))] for a, b in FINE_PAIRS]


def fine_ends(reads):
    """{pair of FINE_PAIRS: (lo, hi, lo_clean, hi_clean)} from the Reads of its fine changes: the span's ends, and
    whether the sampler's first sample is the new code at lo and the old one at hi in both directions."""
    ends = {}
    for a, b in FINE_PAIRS:
        rows = [r for r in reads if (r.change.start, r.change.end) in ((a, b), (b, a))]
        if not rows:
            raise PiChangeError(f"no fine scan reads of {a} <> {b}")
        xs = sorted({r.change.instant for r in rows})

        def at(x):
            return sorted(r.first for r in rows if r.change.instant == x)

        ends[(a, b)] = (xs[0], xs[-1], at(xs[0]) == ["new", "new"], at(xs[-1]) == ["old", "old"])
    return ends


def fine_extension(reads):
    """The decks that carry each pair's span FINE_EXTEND offsets past an end where the sampler's first sample is not
    clean (down and up at each offset, outward); none where every end is clean."""
    decks = []
    for (a, b), (lo, hi, lo_clean, hi_clean) in fine_ends(reads).items():
        for clean, end, sign in ((lo_clean, lo, -1), (hi_clean, hi, +1)):
            if not clean:
                decks.append([Change(*step, end + sign * k * FINE_STEP_PS) for k in range(1, FINE_EXTEND + 1)
                              for step in ((a, b), (b, a))])
    return decks


def _equal_decks(paths):
    """Each code path cut into the fewest decks of PER_DECK or fewer changes, of equal size."""
    decks = []
    for path in paths:
        n = math.ceil(len(path) / PER_DECK)
        size = math.ceil(len(path) / n)
        decks += [path[i:i + size] for i in range(0, len(path), size)]
    return decks


def fine_chunks(offsets):
    """The fine scan's decks: each pair's code path cut into the fewest decks of PER_DECK or fewer, of equal size."""
    return _equal_decks(fine_changes(offsets))


def group_chunks(offsets):
    """The groups' decks, as fine_chunks cuts its paths."""
    return _equal_decks(group_changes(offsets))


def change_times(chunk, period, phases=None):
    """The instant of each change of a deck: the grid's at LEAD T + OFFSET + k T / INSTANTS, then each GAP T after
    the previous one's last bit rounded up to its instant's place in the period; the scans' (phases given: {code:
    the sampler clock's phase in s, 0 <= phase < T}) at the old code's first crossing SETTLE T or more after the
    previous change's sure crossing (the first crossing of its old code's phase SURE or more after its last bit; the
    first change at the first crossing after (LEAD - 1/2) T), plus its offset."""
    times = []
    if phases is None:
        for c in chunk:
            place = OFFSET + c.instant * period / INSTANTS
            if not times:
                times.append(LEAD * period + place)
            else:
                times.append(_crossing_after(last_crossing(chunk[len(times) - 1], times[-1]) + GAP * period,
                                             place, period))
        return times
    nominal = (LEAD - 0.5) * period
    for c in chunk:
        if c.start not in phases:
            raise PiChangeError(f"no sampler clock phase for code {c.start}")
        phase = phases[c.start]
        if not (math.isfinite(phase) and 0 <= phase < period):
            raise PiChangeError(f"sampler clock phase {phase!r} of code {c.start} outside one period")
        tc = _crossing_after(nominal, phase, period) + c.instant * 1e-12
        times.append(tc)
        nominal = _crossing_after(last_crossing(c, tc) + SURE, phase, period) + SETTLE * period
    return times


def _crossing_after(t, phase, period):
    """s: the first instant phase + k T at or after t (a place in the period: a code's phase, a grid instant)."""
    return math.ceil((t - phase) / period - 1e-9) * period + phase


def check_spacing(chunk, times, period):
    """Raise unless each change of a deck comes far enough after the one before for the count's windows."""
    need = max(AFTER[0] - BEFORE[0], AFTER[1] - EARLIEST) * period
    for c, tc, nxt in zip(chunk, times, times[1:]):
        if nxt - last_crossing(c, tc) < need - 1e-15:
            raise PiChangeError(f"a change {(nxt - last_crossing(c, tc)) / period:.2f} periods after the one before: "
                                f"the count's windows need {need / period:.2f}")


def last_crossing(change, tc):
    """s: the crossing of the change's last bit to cross, for a change at tc."""
    return tc + max(bit_delay(change, bit) for bit in range(6) if (change.start ^ change.end) >> bit & 1)


def _check_chunk(chunk):
    if not chunk:
        raise PiChangeError("a deck with no code change")
    for c in chunk:
        if not (0 <= c.start < 64 and 0 <= c.end < 64 and c.start != c.end) or c.group not in GROUPS:
            raise PiChangeError(f"code change {c} out of range")
    for c, d in zip(chunk, chunk[1:]):
        if c.end != d.start:
            raise PiChangeError(f"code path jumps from {c.end} to {d.start}")


def bit_delay(change, bit):
    """s after the change's instant at which `bit` crosses (its group's)."""
    return SKEW if bit in GROUPS[change.group][1] else 0.0


def code_pwl(chunk, times, bit):
    """(time, level 0/1) points of one code bit: every bit that changes ramps over EDGE centred on its crossing."""
    points = [(0.0, (chunk[0].start >> bit) & 1)]
    for c, tc in zip(chunk, times):
        old, new = (c.start >> bit) & 1, (c.end >> bit) & 1
        if old != new:
            t = tc + bit_delay(c, bit)
            points += [(t - EDGE / 2, old), (t + EDGE / 2, new)]
    return points


def _bench(header, netlist):
    return [f".include {header}", f".include {netlist}", f"vsup vdd 0 pwl(0 0 {EDGE:.6e} {{vdd}})", "vss vss 0 0"]


def _clocks(period):
    high, quarter = period / 2 - EDGE, period / 4
    lines = []
    # bench quadrature clocks, 0 to vdd, through the source resistance; Q a quarter period after I
    for name, node, low, delay in (("vip", "cki_p", "0 {vdd}", 0), ("vin", "cki_n", "{vdd} 0", 0),
                                   ("vqp", "ckq_p", "0 {vdd}", quarter), ("vqn", "ckq_n", "{vdd} 0", quarter)):
        lines += [f"{name} s{node} 0 pulse({low} {delay:.6e} {EDGE:.6e} {EDGE:.6e} {high:.6e} {period:.6e})",
                  f"r{node} s{node} {node} '{R_SOURCE}*rscale'", f"cw_{node} {node} 0 '3*{CW}'"]
    return lines


def _slice_loads(start):
    lines = [
        "xpii cki_p cki_n ckq_p ckq_n pii0 pii1 pii2 pii3 pii4 pii5 pi_ip pi_in vdd vss pi_slice",
        "xcb0 pi_ip ck0 vdd vss clkbuf",
        "xcb180 pi_in ck180 vdd vss clkbuf",
        f"cw_pi_ip pi_ip 0 '2*{CW}'", f"cw_pi_in pi_in 0 '2*{CW}'",
        f"cw_ck0 ck0 0 '8*{CW}'", f"cw_ck180 ck180 0 '8*{CW}'",
        # the latches' data at the latch common mode, +-10 mV; references at the common mode
        "vcm dcm 0 '0.5*vdd/0.7'", "vdp dp dcm 0.01", "vdn dn dcm -0.01",
        "xlh0 dp dcm dcm dcm ck0 ck180 h0 h0b vdd vss dt_latch",
        "xll0 dn dcm dcm dcm ck0 ck180 l0 l0b vdd vss dt_latch",
        "xlh2 dp dcm dcm dcm ck180 ck0 h2 h2b vdd vss dt_latch",
        "xll2 dn dcm dcm dcm ck180 ck0 l2 l2b vdd vss dt_latch",
        "vsr0 sr0 0 0",
        "xsel1 h0 l0 sr0 ck180 ck0 sd1 se1 sr1 vdd vss dfe_sel",
        "xsel3 h2 l2 sr1 ck0 ck180 sd3 se3 sr3 vdd vss dfe_sel",
        "xdiv ck0 ck180 s2p s2n m2p m2n vdd vss div2",
    ]
    lines += [f"cw_{n} {n} 0 '2*{CW}'" for n in ("h0", "l0", "h2", "l2", "sd1", "se1", "sr1", "sd3", "se3", "sr3",
                                                   "s2p", "s2n", "m2p", "m2n")]
    lines += [f"cw_{n} {n} 0 '{CW}'" for n in ("h0b", "l0b", "h2b", "l2b")]
    # the interpolator's code path holding the first old code from the start
    try:
        lines.append(pi_decks.code_state_ic(start, "xpii"))
    except pi_decks.BenchError as error:
        raise PiChangeError(str(error)) from None
    return lines


def _control(stop, data, vectors):
    return [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
            f"tran {STEP_PS}p {stop:.6e} uic", f"wrdata {data} {' '.join(vectors)}", f"echo {DONE}", ".endc", ".end"]


def _title(c, phases):
    place = f"{c.instant}/{INSTANTS}" if phases is None else f"{c.instant:+.2f} ps {c.group}"
    return f"{c.start}>{c.end} at {place}"


def deck(chunk, header, netlist, period, data, phases=None):
    """One deck of code changes on the data interpolator loaded as in the slice."""
    _check_chunk(chunk)
    times = change_times(chunk, period, phases)
    check_spacing(chunk, times, period)
    lines = [f"* pi_change: {', '.join(_title(c, phases) for c in chunk)}"] + _bench(header, netlist) + _clocks(period)
    for bit in range(6):
        pwl = " ".join(f"{t:.6e} {'{vdd}' if v else '0'}" for t, v in code_pwl(chunk, times, bit))
        lines += [f"vc{bit} sc{bit} 0 pwl({pwl})", f"rc{bit} sc{bit} pii{bit} {R_CODE}",
                  f"cw_pii{bit} pii{bit} 0 '{CW}'"]
    lines += _slice_loads(chunk[0].start)
    lines += _control(last_crossing(chunk[-1], times[-1]) + (AFTER[1] + 0.2) * period, data, COLUMNS[1:])
    return "\n".join(lines) + "\n"


def probe_deck(code, header, netlist, period, data):
    """The same circuit with `code` held PROBE_PERIODS periods, writing the sampler clock."""
    lines = [f"* pi_change: probe of {SAMPLER_CLOCK} at code {code}"] + _bench(header, netlist) + _clocks(period)
    for bit in range(6):
        lines += [f"vc{bit} sc{bit} 0 {'{vdd}' if (code >> bit) & 1 else '0'}", f"rc{bit} sc{bit} pii{bit} {R_CODE}",
                  f"cw_pii{bit} pii{bit} 0 '{CW}'"]
    lines += _slice_loads(code)
    lines += _control(PROBE_PERIODS * period, data, [f"v(xpii.{SAMPLER_CLOCK})"])
    return "\n".join(lines) + "\n"


def sampler_phase(data, vdd, period):
    """s, 0 <= phase < T: the sampler clock's rising mid-supply crossing, modulo the period, from a probe's
    waveform (time, clock): the mean of its last two crossings' phases, which must agree within 1 ps."""
    data = np.asarray(data, dtype=float)
    if data.ndim != 2 or data.shape[1] < 2 or data.shape[0] < 10 or not np.all(np.isfinite(data)):
        raise PiChangeError("probe waveform short or not finite")
    edges = pi_measure.crossings(data[:, 0], data[:, 1], vdd / 2, "rise")
    edges = edges[edges > data[-1, 0] - 2.5 * period]
    if edges.size < 2:
        raise PiChangeError(f"the probe's {SAMPLER_CLOCK} has {edges.size} rising crossings in its last periods")
    ref = edges[-1] % period
    phases = ref + pi_measure.wrap_half(edges % period - ref, period)
    if np.ptp(phases) > 1e-12:
        raise PiChangeError(f"the probe's {SAMPLER_CLOCK} crossings move by {np.ptp(phases) * 1e12:.2f} ps")
    return float(np.mean(phases) % period)


def check_log(text, name="run"):
    """Raise unless the ngspice log shows a finished run with no error."""
    bad = pi_decks.FAILURE.search(text)
    if bad:
        raise PiChangeError(f"{name}: ngspice run failed ({bad[0].strip()})")
    if DONE not in text:
        raise PiChangeError(f"{name}: ngspice run did not finish (no {DONE} in its log)")


def read(path, columns=COLUMNS):
    """The waveform file (time and the columns' voltages) as an array (python/stabaud/ngspice.py reads it)."""
    try:
        found = ngspice.read_wrdata(path, columns)
    except ngspice.NgspiceError as error:
        raise PiChangeError(str(error)) from None
    data = np.column_stack([found[name].real for name in columns])
    if data.shape[0] < 10 or not np.all(np.isfinite(data)):
        raise PiChangeError(f"{path}: waveform short or not finite")
    return data


def run(name, text, work, slot=None):
    """One ngspice run of a deck in folder work (python/stabaud/ngspice.py runs it, in its place `slot` of a
    signoff_env.Slots); its waveform as an array."""
    try:
        log = ngspice.run(text, work, name, slot=slot)
    except ngspice.NgspiceError as error:
        raise PiChangeError(str(error)) from None
    check_log(log, name)
    vectors = re.search(r"(?m)^wrdata (\S+) (.+)$", text)
    return read(Path(work) / vectors[1], ("time",) + tuple(vectors[2].split()))


def count_change(edges, tc, period, last=None):
    """The count at one change at tc whose last bit crosses at `last` (default tc): (step, measured, expected, diff,
    period_error, spread) in s and edges; the settled edges after are counted from `last`."""
    last = tc if last is None else last
    e = np.sort(np.asarray(edges, dtype=float))
    if not np.all(np.isfinite(e)) or not np.isfinite(tc) or not np.isfinite(last) or last < tc:
        raise PiChangeError("edge times or change instant not finite, or a last crossing before the change")
    T = period
    before = e[(e > tc + BEFORE[0] * T) & (e < tc + BEFORE[1] * T)]
    after = e[(e > last + AFTER[0] * T) & (e < last + AFTER[1] * T)]
    if before.size == 0 or after.size == 0:
        raise PiChangeError(f"change at {tc * 1e9:.4f} ns: no settled edge {'before' if before.size == 0 else 'after'}")
    t0, t1 = before[-1], after[0]
    wrapped_before, wrapped_after = pi_measure.wrap_half(before - t0, T), pi_measure.wrap_half(after - t1, T)
    s = float(pi_measure.wrap_half(t1 + np.mean(wrapped_after) - t0 - np.mean(wrapped_before), T))
    expected = int(np.rint((t1 - t0 - s) / T))
    measured = int(np.count_nonzero((e > t0) & (e <= t1)))
    diff = measured - expected
    if abs(diff) == 1 and abs(abs(s) - T / 2) < HALF_SLACK:
        diff = 0
    periods = np.diff(e[(e >= t0) & (e <= t1)])
    period_error = max(0.0, float(np.max(np.abs(periods - T))) - abs(s))
    spread = float(max(np.ptp(wrapped_before), np.ptp(wrapped_after)))
    return s, measured, expected, diff, period_error, spread


def count_deck(data, chunk, vdd, period, phases=None):
    """The Results of one deck's waveform, for each output and change."""
    t = data[:, 0]
    results = []
    for output, column in OUTPUTS.items():
        edges = pi_measure.crossings(t, data[:, column], vdd / 2, "rise")
        for c, tc in zip(chunk, change_times(chunk, period, phases)):
            results.append(Result(c, output, *count_change(edges, tc, period, last_crossing(c, tc))))
    return results


def register_reads(t, clock, lines, vdd):
    """[(crossing, code or None)]: at each rising mid-supply crossing of `clock` from READ_BEFORE after the start,
    the code on the six `lines` (c0 first) READ_BEFORE ahead of it; None where a line lies between LOW and HIGH."""
    t = np.asarray(t, dtype=float)
    lines = [np.asarray(v, dtype=float) for v in lines]
    if len(lines) != 6 or any(v.shape != t.shape for v in lines):
        raise PiChangeError("register reads need six lines of the waveform's length")
    if not all(np.all(np.isfinite(v)) for v in [t] + lines):
        raise PiChangeError("a register line or its time is not finite")
    reads = []
    for x in pi_measure.crossings(t, clock, vdd / 2, "rise"):
        at = x - READ_BEFORE
        if at < t[0]:
            continue
        levels = [float(np.interp(at, t, v)) / vdd for v in lines]
        if any(LOW <= level <= HIGH for level in levels):
            reads.append((float(x), None))
        else:
            reads.append((float(x), sum(1 << i for i, level in enumerate(levels) if level > HIGH)))
    return reads


def _column(name):
    return COLUMNS.index(f"v(xpii.{name})")


def read_deck(data, chunk, vdd, period, phases=None):
    """The Reads of one deck's waveform (columns COLUMNS), one for each change."""
    data = np.asarray(data, dtype=float)
    if data.ndim != 2 or data.shape[1] != len(COLUMNS):
        raise PiChangeError(f"a deck's waveform needs the {len(COLUMNS)} columns {', '.join(COLUMNS)}")
    t = data[:, 0]
    times = change_times(chunk, period, phases)
    reads = {}
    for register, (clock, lines) in REGISTERS.items():
        reads[register] = register_reads(t, data[:, _column(clock)], [data[:, _column(n)] for n in lines], vdd)
        if len([x for x, _ in reads[register] if x > times[-1]]) < 2:
            raise PiChangeError(f"register {register}: fewer than two clock edges after the deck's last change")

    if phases is not None:   # a scan's change sits at its offset from a crossing of the sampler's clock
        crossings = np.array([x for x, _ in reads["e"]])
        for c, tc in zip(chunk, times):
            ref = tc - c.instant * 1e-12
            if crossings.size == 0 or np.min(np.abs(crossings - ref)) > CLOCK_SLACK:
                raise PiChangeError(f"the sampler's clock does not cross at {ref * 1e9:.4f} ns, {c.instant:+.2f} ps "
                                    f"after the change {c.start}>{c.end}: it is not at the old code's phase there")

    def owner(x, after=0.0):  # the change in force at x: the last at least `after` before it, else the first
        return max(0, int(np.searchsorted(np.asarray(times) + after, x, side="right")) - 1)

    mixed = {register: [0] * len(chunk) for register in REGISTERS}
    for register in ("a", "b"):
        for x, code in reads[register]:
            i = owner(x, EARLIEST * period)
            if x > period and (code is None or code not in (chunk[i].start, chunk[i].end)):
                mixed[register][i] += 1
    # E: the sample taken at a crossing is read at the next one; it belongs to the change in force at the former
    samples = [(x, code) for (x, _), (_, code) in zip(reads["e"], reads["e"][1:])]
    firsts = []
    for i, (c, tc) in enumerate(zip(chunk, times)):
        first = next((code for x, code in samples if x > tc), -1)
        if first == -1:
            raise PiChangeError(f"no sampler edge read after the change at {tc * 1e9:.4f} ns")
        firsts.append("new" if first == c.end else "old" if first == c.start else "mixed")
        for x, code in samples:
            if owner(x) == i and x >= tc and c.group == "together" and code not in (c.start, c.end):
                mixed["e"][i] += 1
    return [Reads(c, mixed["a"][i], mixed["b"][i], firsts[i], mixed["e"][i]) for i, c in enumerate(chunk)]


def read_figures(reads):
    """The register figures of a set of changes' Reads: mixed periods of A, of B and of both, E's mixed samples, and
    the count of changes simulated (one Reads each)."""
    if not reads:
        raise PiChangeError("no register reads to make figures of")
    return {
        "mixed_periods": sum(r.mixed_a + r.mixed_b for r in reads),
        "mixed_periods_a": sum(r.mixed_a for r in reads),
        "mixed_periods_b": sum(r.mixed_b for r in reads),
        "mixed_changes": sum(1 for r in reads if r.mixed_a or r.mixed_b),
        "sampler_mixed": sum(r.sampler_mixed for r in reads),
        "changes": len(reads),
    }


def figures(results):
    """The bench's figures from the Results of a set of changes (edges as counts, period errors in s)."""
    if not results:
        raise PiChangeError("no result to make figures of")
    diffs = [r.diff for r in results]

    def worst(rows):
        return max((r.period_error for r in rows), default=0.0)

    across = [r for r in results if crosses_quadrant(r.change)]
    return {
        "edges_lost_added": sum(abs(d) for d in diffs),
        "edges_lost": sum(-d for d in diffs if d < 0),
        "edges_added": sum(d for d in diffs if d > 0),
        "period_error": worst(results),
        "period_error_down": worst(r for r in across if is_down(r.change)),
        "period_error_up": worst(r for r in across if not is_down(r.change)),
        "settled_spread": max(r.spread for r in results),
    }
