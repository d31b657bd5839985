"""The data interpolator's code-change bench: its decks and its edge count (benches/pi_change.py runs them).

Two sets of code changes, each deck a continuous code path that starts with its first change's old code held by the
interpolator's code path (python/stabaud/pi_decks.py, code_state), its changes about GAP periods apart (from a
change's last bit) and the first LEAD periods after the start; PER_DECK changes a deck:
- the grid: for each pair (a, b) of PAIRS and each instant k = 0..7, the step down a -> b at k T/8 (plus OFFSET
  after the bench clocks' start) and then the step back up b -> a at the same instant;
- the window scan: WINDOW_PAIR (every bit changes) stepped at each offset of SPAN_PS, 1 ps apart, from the rising
  mid-supply crossing of SAMPLER_CLOCK, the clock of the register that takes the code pins (read with the old code
  held: probe_deck, sampler_phase); the bits together (down and back up at each offset), then in the two groups of
  each other entry of GROUPS, the group named first at the instant and the other SKEW after it (one step at each
  offset, down and up by turns along the code path).
A code that reaches the pins reaches the integrators after three samples of the pins agree (circuits/pi_slice.sch):
3 to 4 periods, and half a period more for the second integrator, so the settled edges before a change run on to
BEFORE[1] periods after it and those after it start AFTER[0] periods after its last bit.

The count, for a change at tc whose last bit crosses at tl (tc but for the groups SKEW apart) on one output (ck0 or
ck180), period T, its rising mid-supply crossings e:
    before = e in (tc + BEFORE[0] T, tc + BEFORE[1] T),  after = e in (tl + AFTER[0] T, tl + AFTER[1] T)
    (consecutive changes share their settled edges: the next change's window before lies in this one's settled run)
    t0 = the last of before,  t1 = the first of after
    s = wrap(t1 + mean(wrap(after - t1)) - t0 - mean(wrap(before - t0)))   the code's step, wrap into (-T/2, T/2]
    expected = round((t1 - t0 - s) / T),  measured = the count of e in (t0, t1]
    diff = measured - expected   (< 0: edges lost, > 0: edges added; a count one off is no loss where the step is
                                  within HALF_SLACK of half a period, which may be taken either way round)
    period error = max(0, max |p - T| - |s|) over the periods p between t0 and t1
Each group's phases are taken relative to an edge of its own, so that no phase near the fold breaks its mean.

    changes(), chunks(): the grid's code changes, and the changes of each deck
    window_changes(), window_chunks(): the window scan's
    change_times(chunk, period, phases=None): the instant of each change of a deck (phases: the sampler clock's
        phase of each old code, for the window scan); last_crossing(change, tc): its last bit's crossing
    probe_deck(code, header, netlist, period, data), sampler_phase(data, vdd, period): the probe
    deck(chunk, header, netlist, period, data, phases=None): the deck text
    run(name, text, work), check_log(text, name), read(path): one ngspice run, its log and its waveform file
    count_change(edges, tc, period), count_deck(data, chunk, vdd, period, phases=None), figures(results): the count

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
GAP = 6                # periods between changes
PER_DECK = 8           # changes a deck
EDGE = 20e-12          # bench clock edges and code pin edges
R_SOURCE = 50          # bench clock source, ohm (times rscale)
R_CODE = "1k"          # code pin source
STEP_PS = 4            # the transient's largest step (the pins' and clocks' corners are the solver's breakpoints)
# The count's windows. A change moves no output edge before its third sample of the pins is loaded, 3 periods after
# the pins cross at the soonest, so the settled edges before a change run on to 2.4 periods after it; the last edge
# still moving after a change comes at most 5.6 periods after its last bit (the slow corner's second integrator,
# ck180, in the clean-clone CI run of 893e028), so the settled edges after it start 5.9 periods after its last bit.
BEFORE = (0.0, 2.4)    # periods from the change: the window of settled edges before
AFTER = (5.9, 7.4)     # periods from the change's last bit: the window of settled edges after
HALF_SLACK = 15e-12    # s, a step this close to half a period may be taken either way round
DONE = "pi_change_run_finished"
COLUMNS = ("time", "v(cki_p)", "v(ck0)", "v(ck180)")
OUTPUTS = {"ck0": 2, "ck180": 3}   # output: its column in the waveform file
CW = "cw_route*wscale*cscale"

# The window scan (the row pi_change_window_edges).
WINDOW_PAIR = (32, 31)           # 100000 <> 011111: every bit changes
SPAN_PS = tuple(range(-24, -3))  # ps from the sampler clock's rising crossing with the old code held
SAMPLER_CLOCK = "cre"            # circuits/pi_slice.sch: the clock of the register that takes the code pins
SKEW = 400e-12                   # s, the code outputs' spread that the logic's constraints allow (flow/constraint.sdc)
UNITS, QUADRANT = (0, 1, 2, 3), (4, 5)
LOW, HIGH = (0, 1, 2), (3, 4, 5)
# group: (the bits at the instant, the bits SKEW after it)
GROUPS = {
    "together": ((0, 1, 2, 3, 4, 5), ()),
    "units_first": (UNITS, QUADRANT),
    "quadrant_first": (QUADRANT, UNITS),
    "c0c2_first": (LOW, HIGH),
    "c3c5_first": (HIGH, LOW),
}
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

# instant: k of INSTANTS for the grid, ps from the sampler clock's crossing for the window scan; group: a key of
# GROUPS (the grid's changes are "together")
Change = collections.namedtuple("Change", "start end instant group", defaults=("together",))
Result = collections.namedtuple("Result", "change output step measured expected diff period_error")


class PiChangeError(ValueError):
    """A code-change run, file or reading that fails."""


def is_down(change):
    return (change.start, change.end) in PAIRS or (change.start, change.end) == WINDOW_PAIR


def crosses_quadrant(change):
    return change.start // 16 != change.end // 16


def changes():
    """The grid's code changes in the order they are simulated."""
    return [Change(*step, k) for a, b in PAIRS for k in range(INSTANTS) for step in ((a, b), (b, a))]


def window_changes():
    """The window scan's code changes in the order they are simulated, on one code path from WINDOW_PAIR[0]: the
    bits together down and up at each offset, then each group at each offset once, down and up by turns."""
    a, b = WINDOW_PAIR
    every, code = [], a
    for group in GROUPS:
        for x in SPAN_PS:
            for _ in range(2 if group == "together" else 1):
                new = b if code == a else a
                every.append(Change(code, new, x, group))
                code = new
    return every


def _chunks(every):
    return [every[i:i + PER_DECK] for i in range(0, len(every), PER_DECK)]


def chunks():
    return _chunks(changes())


def window_chunks():
    return _chunks(window_changes())


def change_times(chunk, period, phases=None):
    """The instant of each change of a deck: the grid's at (LEAD + i GAP) T + OFFSET + k T / INSTANTS; the window
    scan's (phases given: {code: the sampler clock's phase in s, 0 <= phase < T}) at the old code's first crossing
    after the previous change's last bit plus (GAP - 0.1) T (the first after (LEAD - 1/2) T), plus its offset."""
    if phases is None:
        return [(LEAD + i * GAP) * period + OFFSET + c.instant * period / INSTANTS for i, c in enumerate(chunk)]
    times, nominal = [], (LEAD - 0.5) * period
    for c in chunk:
        if c.start not in phases:
            raise PiChangeError(f"no sampler clock phase for code {c.start}")
        phase = phases[c.start]
        if not (math.isfinite(phase) and 0 <= phase < period):
            raise PiChangeError(f"sampler clock phase {phase!r} of code {c.start} outside one period")
        tc = math.ceil((nominal - phase) / period) * period + phase + c.instant * 1e-12
        times.append(tc)
        nominal = last_crossing(c, tc) + (GAP - 0.1) * period
    return times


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


def deck(chunk, header, netlist, period, data, phases=None):
    """One deck of code changes on the data interpolator loaded as in the slice."""
    _check_chunk(chunk)
    times = change_times(chunk, period, phases)
    title = ", ".join(f"{c.start}>{c.end} at {c.instant}{'/' + str(INSTANTS) if phases is None else ' ps ' + c.group}"
                      for c in chunk)
    lines = [f"* pi_change: {title}"] + _bench(header, netlist) + _clocks(period)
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


def run(name, text, work):
    """One ngspice run of a deck in folder work (python/stabaud/ngspice.py runs it); its waveform as an array."""
    try:
        log = ngspice.run(text, work, name)
    except ngspice.NgspiceError as error:
        raise PiChangeError(str(error)) from None
    check_log(log, name)
    vectors = re.search(r"(?m)^wrdata (\S+) (.+)$", text)
    return read(Path(work) / vectors[1], ("time",) + tuple(vectors[2].split()))


def count_change(edges, tc, period, last=None):
    """The count at one change at tc whose last bit crosses at `last` (default tc): (step, measured, expected, diff,
    period_error) in s and edges; the settled edges after are counted from `last`."""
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
    phase_before = np.mean(pi_measure.wrap_half(before - t0, T))
    phase_after = np.mean(pi_measure.wrap_half(after - t1, T))
    s = float(pi_measure.wrap_half(t1 + phase_after - t0 - phase_before, T))
    expected = int(np.rint((t1 - t0 - s) / T))
    measured = int(np.count_nonzero((e > t0) & (e <= t1)))
    diff = measured - expected
    if abs(diff) == 1 and abs(abs(s) - T / 2) < HALF_SLACK:
        diff = 0
    periods = np.diff(e[(e >= t0) & (e <= t1)])
    period_error = max(0.0, float(np.max(np.abs(periods - T))) - abs(s))
    return s, measured, expected, diff, period_error


def count_deck(data, chunk, vdd, period, phases=None):
    """The Results of one deck's waveform, for each output and change."""
    t = data[:, 0]
    results = []
    for output, column in OUTPUTS.items():
        edges = pi_measure.crossings(t, data[:, column], vdd / 2, "rise")
        for c, tc in zip(chunk, change_times(chunk, period, phases)):
            results.append(Result(c, output, *count_change(edges, tc, period, last_crossing(c, tc))))
    return results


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
        "changes": len({r.change for r in results}),
    }
