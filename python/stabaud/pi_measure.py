"""Phase interpolator linearity arithmetic.

From sampled waveforms to the figures of the interpolator rows (Stabaud specification, section Binding rows:
monotonic over 64 codes spanning one period, worst step, INL):

- crossings: times at which a sampled waveform crosses a level on one edge, by linear interpolation;
- cycle_delay: the delay from a reference edge to an output edge, averaged over cycles, modulo the period;
- unwrap_delays: the delays of codes 0..N-1 made to grow, each within half a period of the one before;
- code_steps: the N steps of one turn, the wrap step t_0 + T - t_(N-1) last;
- reversals, inl, linearity: the figures.

Every function raises ValueError on an input that can't give a figure (empty, NaN, wrong length, no crossing).
"""
import math

import numpy as np


def _series(name, values):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name}: expected a non-empty 1-D sequence")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: holds NaN or infinite values")
    return array


def _period(period):
    try:
        value = float(period)
    except (TypeError, ValueError):
        raise ValueError(f"period: not a number: {period!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"period: must be finite and positive, got {period!r}")
    return value


def crossings(t, v, level, edge="rise"):
    """Times at which v crosses level going up (edge 'rise') or down ('fall'), linearly interpolated."""
    t = _series("t", t)
    v = _series("v", v)
    if t.size != v.size:
        raise ValueError(f"t and v differ in length ({t.size} and {v.size})")
    if t.size < 2:
        raise ValueError("need at least two samples")
    if np.any(np.diff(t) < 0):
        raise ValueError("t must not decrease")
    level = float(level)
    if not math.isfinite(level):
        raise ValueError("level must be finite")
    if edge == "rise":
        index = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    elif edge == "fall":
        index = np.nonzero((v[:-1] > level) & (v[1:] <= level))[0]
    else:
        raise ValueError(f"edge must be 'rise' or 'fall', got {edge!r}")
    t0, t1, v0, v1 = t[index], t[index + 1], v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def wrap_half(x, period):
    """x folded into (-period/2, period/2]."""
    period = _period(period)
    return period / 2 - np.mod(period / 2 - np.asarray(x, dtype=float), period)


def cycle_delay(ref, out, period, t_from=0.0):
    """Mean delay from the latest reference crossing to each output crossing at or after t_from, in [0, period).

    The cycles' delays are taken relative to the first one (within half a period) before averaging, so a delay
    near 0 or near a period averages correctly.
    """
    period = _period(period)
    ref = np.sort(_series("reference crossings", ref))
    out = np.sort(_series("output crossings", out))
    out = out[out >= t_from]
    before = np.searchsorted(ref, out, side="right") - 1
    out, before = out[before >= 0], before[before >= 0]
    if out.size == 0:
        raise ValueError("no output crossing after t_from follows a reference crossing")
    delays = np.mod(out - ref[before], period)
    delays = delays[0] + wrap_half(delays - delays[0], period)
    return float(np.mod(np.mean(delays), period))


def unwrap_delays(delays, period):
    """Delays of consecutive codes made to grow: each lies within half a period of the one before."""
    period = _period(period)
    delays = _series("delays", delays)
    grown = np.empty_like(delays)
    grown[0] = delays[0]
    for k in range(1, delays.size):
        grown[k] = grown[k - 1] + wrap_half(delays[k] - grown[k - 1], period)
    return grown


def code_steps(t, period):
    """The steps t_(k+1) - t_k of unwrapped delays, and last the wrap step t_0 + period - t_(N-1)."""
    period = _period(period)
    t = _series("t", t)
    if t.size < 2:
        raise ValueError("need at least two codes")
    return np.append(np.diff(t), t[0] + period - t[-1])


def reversals(steps):
    """The count of steps that are not positive."""
    return int(np.count_nonzero(_series("steps", steps) <= 0))


def inl(t, period):
    """Worst distance from N equal steps of period/N, after the best offset: residual r_k = t_k - k period/N,
    offset = (max r + min r)/2, INL = max |r_k - offset|."""
    period = _period(period)
    t = _series("t", t)
    r = t - np.arange(t.size) * period / t.size
    offset = (r.max() + r.min()) / 2
    return float(np.max(np.abs(r - offset)))


def linearity(delays, period, codes=64):
    """The figures of one turn from the raw delays of codes 0..codes-1 (each modulo the period)."""
    delays = _series("delays", delays)
    if delays.size != codes:
        raise ValueError(f"expected {codes} delays, got {delays.size}")
    t = unwrap_delays(delays, period)
    steps = code_steps(t, period)
    return {
        "t": t,
        "steps": steps,
        "reversals": reversals(steps),
        "step_max": float(steps.max()),
        "step_min": float(steps.min()),
        "inl": inl(t, period),
    }


def edge_time(t, v, low, high, edge="rise", t_from=0.0):
    """Mean time from the low to the high crossing (rise) or high to low (fall) of edges starting at or after t_from."""
    if edge == "rise":
        start, end = crossings(t, v, low, "rise"), crossings(t, v, high, "rise")
    elif edge == "fall":
        start, end = crossings(t, v, high, "fall"), crossings(t, v, low, "fall")
    else:
        raise ValueError(f"edge must be 'rise' or 'fall', got {edge!r}")
    start = start[start >= t_from]
    times = []
    for s in start:
        later = end[end > s]
        if later.size:
            times.append(later[0] - s)
    if not times:
        raise ValueError(f"no complete {edge} edge after t_from")
    return float(np.mean(times))
