"""The data interpolator's code-change bench: its decks and its edge count (benches/pi_change.py runs them).

The code changes: for each pair (a, b) of PAIRS and each instant k = 0..7, the step down a -> b at k T/8 (plus
OFFSET after the bench clocks' start) and then the step back up b -> a at the same instant, one after another on a
continuous code path, GAP periods apart and LEAD periods before the first; PER_DECK changes a deck.

The count, for a change at tc on one output (ck0 or ck180), period T, its rising mid-supply crossings e:
    before = e in (tc - 2 T, tc - 0.3 T),  after = e in (tc + 2.2 T, tc + GAP T - 0.3 T)   (the settled edges)
    t0 = the last of before,  t1 = the first of after
    s = wrap(t1 + mean(wrap(after - t1)) - t0 - mean(wrap(before - t0)))   the code's step, wrap into (-T/2, T/2]
    expected = round((t1 - t0 - s) / T),  measured = the count of e in (t0, t1]
    diff = measured - expected   (< 0: edges lost, > 0: edges added; a count one off is no loss where the step is
                                  within HALF_SLACK of half a period, which may be taken either way round)
    period error = max(0, max |p - T| - |s|) over the periods p between t0 and t1
Each group's phases are taken relative to an edge of its own, so that no phase near the fold breaks its mean.

    changes(), chunks(): the code changes, and the changes of each deck
    change_times(chunk, period): the instant of each change of a deck
    deck(chunk, header, netlist, period, data): the deck text
    run(name, text, work), check_log(text, name), read(path): one ngspice run, its log and its waveform file
    count_change(edges, tc, period), count_deck(data, chunk, vdd, period), figures(results): the count

Every function raises PiChangeError (a ValueError) where a run, a file or a reading fails.
"""
import collections
import re
from pathlib import Path

import numpy as np

from stabaud import ngspice, pi_decks, pi_measure

PAIRS = ((16, 15), (32, 31), (48, 47), (0, 63), (8, 7))   # (a, b): the step down a -> b, then up b -> a
INSTANTS = 8           # instants k T / INSTANTS, k = 0 .. INSTANTS - 1
OFFSET = 100e-12       # s, the instants after the bench clocks' start
LEAD = 3               # periods before the first change
GAP = 4                # periods between changes
PER_DECK = 8           # changes a deck
EDGE = 20e-12          # bench clock edges and code pin edges
R_SOURCE = 50          # bench clock source, ohm (times rscale)
R_CODE = "1k"          # code pin source
STEP_PS = 2            # the transient's largest step
BEFORE = (-2.0, -0.3)  # periods from the change: the window of settled edges before
AFTER = (2.2, GAP - 0.3)  # and after
HALF_SLACK = 15e-12    # s, a step this close to half a period may be taken either way round
DONE = "pi_change_run_finished"
COLUMNS = ("time", "v(cki_p)", "v(ck0)", "v(ck180)")
OUTPUTS = {"ck0": 2, "ck180": 3}   # output: its column in the waveform file
CW = "cw_route*wscale*cscale"
# The cells' ports in the order of their X lines here and in circuits/rx_slice.spice.
PORTS = {
    "pi_slice": ["cki_p", "cki_n", "ckq_p", "ckq_n", "c0", "c1", "c2", "c3", "c4", "c5", "out_p", "out_n",
                 "vdd", "vss"],
    "clkbuf": ["in", "out", "vdd", "vss"],
    "dt_latch": ["inp", "inn", "refp", "refn", "clk", "clkb", "q", "qb", "vdd", "vss"],
    "dfe_sel": ["h", "l", "sel", "ck", "ckb", "d", "e", "r", "vdd", "vss"],
    "div2": ["ck_p", "ck_n", "q_p", "q_n", "qq_p", "qq_n", "vdd", "vss"],
}

Change = collections.namedtuple("Change", "start end instant")
Result = collections.namedtuple("Result", "change output step measured expected diff period_error")


class PiChangeError(ValueError):
    """A code-change run, file or reading that fails."""


def is_down(change):
    return (change.start, change.end) in PAIRS


def crosses_quadrant(change):
    return change.start // 16 != change.end // 16


def changes():
    """The code changes in the order they are simulated."""
    return [Change(*step, k) for a, b in PAIRS for k in range(INSTANTS) for step in ((a, b), (b, a))]


def chunks():
    every = changes()
    return [every[i:i + PER_DECK] for i in range(0, len(every), PER_DECK)]


def change_times(chunk, period):
    return [(LEAD + i * GAP) * period + OFFSET + c.instant * period / INSTANTS for i, c in enumerate(chunk)]


def _check_chunk(chunk):
    if not chunk:
        raise PiChangeError("a deck with no code change")
    for c in chunk:
        if not (0 <= c.start < 64 and 0 <= c.end < 64 and c.start != c.end and 0 <= c.instant < INSTANTS):
            raise PiChangeError(f"code change {c} out of range")
    for c, d in zip(chunk, chunk[1:]):
        if c.end != d.start:
            raise PiChangeError(f"code path jumps from {c.end} to {d.start}")


def code_pwl(chunk, times, bit):
    """(time, level 0/1) points of one code bit: every bit that changes ramps over EDGE centred on the change."""
    points = [(0.0, (chunk[0].start >> bit) & 1)]
    for c, tc in zip(chunk, times):
        old, new = (c.start >> bit) & 1, (c.end >> bit) & 1
        if old != new:
            points += [(tc - EDGE / 2, old), (tc + EDGE / 2, new)]
    return points


def deck(chunk, header, netlist, period, data):
    """One deck of code changes on the data interpolator loaded as in the slice."""
    _check_chunk(chunk)
    times = change_times(chunk, period)
    high, quarter = period / 2 - EDGE, period / 4
    title = ", ".join(f"{c.start}>{c.end} at {c.instant}/{INSTANTS}" for c in chunk)
    lines = [f"* pi_change: {title}", f".include {header}", f".include {netlist}",
             f"vsup vdd 0 pwl(0 0 {EDGE:.6e} {{vdd}})", "vss vss 0 0"]
    # bench quadrature clocks, 0 to vdd, through the source resistance; Q a quarter period after I
    for name, node, low, delay in (("vip", "cki_p", "0 {vdd}", 0), ("vin", "cki_n", "{vdd} 0", 0),
                                   ("vqp", "ckq_p", "0 {vdd}", quarter), ("vqn", "ckq_n", "{vdd} 0", quarter)):
        lines += [f"{name} s{node} 0 pulse({low} {delay:.6e} {EDGE:.6e} {EDGE:.6e} {high:.6e} {period:.6e})",
                  f"r{node} s{node} {node} '{R_SOURCE}*rscale'", f"cw_{node} {node} 0 '3*{CW}'"]
    for bit in range(6):
        pwl = " ".join(f"{t:.6e} {'{vdd}' if v else '0'}" for t, v in code_pwl(chunk, times, bit))
        lines += [f"vc{bit} sc{bit} 0 pwl({pwl})", f"rc{bit} sc{bit} pii{bit} {R_CODE}",
                  f"cw_pii{bit} pii{bit} 0 '{CW}'"]
    lines += [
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
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
              f"tran {STEP_PS}p {times[-1] + GAP * period:.6e} uic",
              f"wrdata {data} {' '.join(COLUMNS[1:])}", f"echo {DONE}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def check_log(text, name="run"):
    """Raise unless the ngspice log shows a finished run with no error."""
    bad = pi_decks.FAILURE.search(text)
    if bad:
        raise PiChangeError(f"{name}: ngspice run failed ({bad[0].strip()})")
    if DONE not in text:
        raise PiChangeError(f"{name}: ngspice run did not finish (no {DONE} in its log)")


def read(path):
    """The waveform file (time and the COLUMNS' voltages) as an array (python/stabaud/ngspice.py reads it)."""
    try:
        columns = ngspice.read_wrdata(path, COLUMNS)
    except ngspice.NgspiceError as error:
        raise PiChangeError(str(error)) from None
    data = np.column_stack([columns[name].real for name in COLUMNS])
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
    return read(Path(work) / re.search(r"(?m)^wrdata (\S+)", text)[1])


def count_change(edges, tc, period):
    """The count at one change: (step, measured, expected, diff, period_error) in s and edges."""
    e = np.sort(np.asarray(edges, dtype=float))
    if not np.all(np.isfinite(e)) or not np.isfinite(tc):
        raise PiChangeError("edge times or change instant not finite")
    T = period
    before = e[(e > tc + BEFORE[0] * T) & (e < tc + BEFORE[1] * T)]
    after = e[(e > tc + AFTER[0] * T) & (e < tc + AFTER[1] * T)]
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


def count_deck(data, chunk, vdd, period):
    """The Results of one deck's waveform, for each output and change."""
    t = data[:, 0]
    results = []
    for output, column in OUTPUTS.items():
        edges = pi_measure.crossings(t, data[:, column], vdd / 2, "rise")
        for c, tc in zip(chunk, change_times(chunk, period)):
            results.append(Result(c, output, *count_change(edges, tc, period)))
    return results


def figures(results):
    """The bench's figures from the Results of all changes (edges as counts, period errors in s)."""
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
