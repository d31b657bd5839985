"""The lane's measurements as plain functions on sampled waveforms and bit streams.

Every function checks its input and raises MeasureError on an empty, mismatched or non-finite array, a
crossing that isn't there, or an alignment that doesn't hold, so that a bench built on them fails rather than
prints a figure computed from nothing.

Conventions: times in seconds, voltages in volts, currents in amperes as ngspice reports them (the current
through a voltage source flows from its + node through the source, so a supply that delivers power reads
negative), bits as 0/1 integer arrays.
"""

from dataclasses import dataclass

import numpy as np


class MeasureError(ValueError):
    """A measurement that can't be made from the data given."""


def _waveform(t, v, what="waveform"):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1:
        raise MeasureError(f"{what}: time and value must be 1-D arrays")
    if t.size != v.size:
        raise MeasureError(f"{what}: {t.size} times but {v.size} values")
    if t.size < 2:
        raise MeasureError(f"{what}: {t.size} points, at least 2 needed")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError(f"{what}: NaN or infinite values")
    if np.any(np.diff(t) < 0):
        raise MeasureError(f"{what}: time goes backwards")
    return t, v


def _bits(bits, what="bits"):
    b = np.asarray(bits)
    if b.ndim != 1:
        raise MeasureError(f"{what}: a 1-D array of 0 and 1 is needed")
    if b.size == 0:
        raise MeasureError(f"{what}: empty")
    if b.dtype.kind == "f" and not np.all(np.isfinite(b)):
        raise MeasureError(f"{what}: NaN in a bit stream")
    if not np.all((b == 0) | (b == 1)):
        raise MeasureError(f"{what}: values other than 0 and 1")
    return b.astype(np.int8)


def crossings(t, v, level, hysteresis=0.0):
    """Times of the rising crossings of `level` by the sampled waveform (t, v), linearly interpolated.

    A crossing counts only once the waveform has been below level - hysteresis since the last one, so a
    glitch on a slow edge is not counted twice. Returns an array (possibly empty: the caller decides whether
    no crossing is an error; see crossings_at_least).
    """
    t, v = _waveform(t, v)
    if not np.isfinite(level) or hysteresis < 0:
        raise MeasureError("crossings: the level must be finite and the hysteresis not negative")
    low = level - hysteresis
    # Candidate segments: below the level at i, at or above it at i + 1.
    up = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    below = np.nonzero(v < low)[0]
    times, last = [], -1
    for i in up:
        # Armed when some point after the last counted crossing, up to i, lies below level - hysteresis.
        k = np.searchsorted(below, last + 1)
        if k == below.size or below[k] > i:
            continue
        times.append(t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]))
        last = i
    return np.asarray(times, dtype=float)


def crossings_at_least(t, v, level, count, what, hysteresis=0.0):
    """crossings(), raising MeasureError when fewer than `count` are found."""
    found = crossings(t, v, level, hysteresis)
    if found.size < count:
        raise MeasureError(f"{what}: {found.size} rising crossings of {level:g} V, at least {count} needed")
    return found


def sample(t, v, times):
    """The waveform (t, v) at the given times, linearly interpolated. Times outside the waveform raise."""
    t, v = _waveform(t, v)
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or times.size == 0:
        raise MeasureError("sample: no sampling times")
    if not np.all(np.isfinite(times)):
        raise MeasureError("sample: NaN in the sampling times")
    if times.min() < t[0] or times.max() > t[-1]:
        raise MeasureError(f"sample: times from {times.min():.4g} to {times.max():.4g} s lie outside the "
                           f"waveform ({t[0]:.4g} to {t[-1]:.4g} s)")
    return np.interp(times, t, v)


@dataclass
class Registered:
    bits: np.ndarray      # the stream: word after word, bit 0 of a word first
    words: np.ndarray     # (words, width) array of 0/1
    values: np.ndarray    # (words, width) array of the voltages read
    marginal: int         # readings within `margin` of the threshold


def register(t, lines, times, threshold, margin=0.0):
    """Read a bus at the given instants: `lines` is [v(d0), v(d1), ...] on the common time axis t.

    Each reading is 1 above `threshold`. Word j is the bus at times[j]; the stream puts d0 of each word first
    (d0 is the earliest bit of the word). `marginal` counts readings within `margin` of the threshold, where
    a flip-flop would decide at random.
    """
    if len(lines) == 0:
        raise MeasureError("register: no bus lines")
    values = np.stack([sample(t, line, times) for line in lines], axis=1)
    words = (values > threshold).astype(np.int8)
    marginal = int(np.count_nonzero(np.abs(values - threshold) < margin))
    return Registered(words.reshape(-1), words, values, marginal)


@dataclass
class Alignment:
    shift: int            # received[r] is compared with sent[r + shift]
    first: int            # first received index compared
    compared: int         # bits compared
    errors: int
    runner_up: int        # errors at the next best shift (-1 when there was only one candidate)


def align(received, sent, shifts, skip_sent, max_wrong=0.25):
    """Find where the received stream sits in the sent one and count the errors after settling.

    For each candidate shift, received[r] is compared with sent[r + shift] over every r whose sent bit has an
    index of at least skip_sent (the settling bits) and lies inside both streams. The shift with the fewest
    errors (as a share of the bits compared) wins. Refused, with MeasureError:
      - no candidate compares anything;
      - the best leaves more than max_wrong of its bits wrong. Random bits align at about half wrong, a PRBS7
        at a wrong shift at 64 of 127 wrong and its inverse at 63 of 127, so a bound at one half would pass an
        inverted stream; the default, one quarter, refuses all three;
      - another shift does as well (the window holds more than one period of a periodic pattern).
    """
    rx = _bits(received, "received")
    tx = _bits(sent, "sent")
    scores = []
    for shift in shifts:
        shift = int(shift)
        first = max(0, skip_sent - shift)
        last = min(rx.size, tx.size - shift)
        if last - first <= 0:
            continue
        wrong = int(np.count_nonzero(rx[first:last] != tx[first + shift:last + shift]))
        scores.append((wrong / (last - first), wrong, shift, first, last - first))
    if not scores:
        raise MeasureError("align: no candidate shift leaves any bit to compare")
    scores.sort(key=lambda s: (s[0], s[2]))
    share, wrong, shift, first, count = scores[0]
    runner_up = scores[1][1] if len(scores) > 1 else -1
    if share > max_wrong:
        raise MeasureError(f"align: the best shift ({shift}) leaves {wrong} of {count} bits wrong, more than "
                           f"{max_wrong:.0%}: the stream does not follow the bits sent")
    if len(scores) > 1 and scores[1][0] == share:
        raise MeasureError(f"align: shifts {shift} and {scores[1][2]} both leave {wrong} bits wrong: ambiguous")
    return Alignment(shift, first, count, wrong, runner_up)


@dataclass
class Eye:
    height: float         # the smaller of the two conditioned openings
    after_0: float        # min(x | bit 1, previous 0) - max(x | bit 0, previous 0)
    after_1: float        # min(x | bit 1, previous 1) - max(x | bit 0, previous 1)
    counts: tuple         # samples in the four classes (prev, bit) = (0,0), (0,1), (1,0), (1,1)


def conditioned_eye(x, bits, previous):
    """The DFE-conditioned inner eye of the samples x of bits, given each bit's previous bit.

    For each previous-bit value c: min(x | bit 1, previous c) - max(x | bit 0, previous c); the height is the
    smaller of the two (negative when an eye is closed). Every one of the four classes must hold a sample.
    """
    x = np.asarray(x, dtype=float)
    if x.ndim != 1 or x.size == 0:
        raise MeasureError("conditioned_eye: no samples")
    if not np.all(np.isfinite(x)):
        raise MeasureError("conditioned_eye: NaN in the samples")
    b = _bits(bits, "bits")
    p = _bits(previous, "previous bits")
    if not (b.size == p.size == x.size):
        raise MeasureError(f"conditioned_eye: {x.size} samples, {b.size} bits, {p.size} previous bits")
    openings, counts = [], []
    for c in (0, 1):
        ones = x[(p == c) & (b == 1)]
        zeros = x[(p == c) & (b == 0)]
        counts += [zeros.size, ones.size]
        if ones.size == 0 or zeros.size == 0:
            raise MeasureError(f"conditioned_eye: no sample of bit {0 if zeros.size == 0 else 1} after a {c}")
        openings.append(float(ones.min() - zeros.max()))
    return Eye(min(openings), openings[0], openings[1], tuple(counts))


def dfe_decisions(x, previous, alpha):
    """What a one-tap loop-unrolled DFE decides from samples x: 1 where x > +alpha after a 1, x > -alpha after
    a 0."""
    x = np.asarray(x, dtype=float)
    p = _bits(previous, "previous bits")
    if x.size != p.size:
        raise MeasureError(f"dfe_decisions: {x.size} samples, {p.size} previous bits")
    return (x > np.where(p == 1, alpha, -alpha)).astype(np.int8)


def energy_per_bit(t, v, i, start, stop, bits):
    """Energy that a supply delivers from start to stop, divided by `bits`: -integral of v * i dt / bits.

    v is the supply's voltage and i the current through its source as ngspice gives it (negative while the
    source delivers power). The window's ends are interpolated; it must lie inside the waveform.
    """
    t, v = _waveform(t, v, "supply voltage")
    t2, i = _waveform(t, i, "supply current")
    if bits <= 0:
        raise MeasureError("energy_per_bit: no bits")
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasureError(f"energy_per_bit: window {start:.4g} to {stop:.4g} s is empty or outside the run")
    p = -v * i
    inside = (t > start) & (t < stop)
    tt = np.concatenate([[start], t[inside], [stop]])
    pp = np.concatenate([[np.interp(start, t, p)], p[inside], [np.interp(stop, t, p)]])
    return float(np.sum(0.5 * (pp[1:] + pp[:-1]) * np.diff(tt))) / bits


@dataclass
class PhaseSamples:
    index: np.ndarray     # received bit indices r (word j, bit i: r = width * j + i)
    times: np.ndarray     # the latch clock's crossing that decided each bit
    values: np.ndarray    # the slicer input there


def phase_samples(edges, values, word_times, phase, back, phases=4, width=8):
    """Attach the samples of one latch phase to the bits of the registered words.

    edges: the rising crossings of phase `phase`'s clock, values: the slicer input at them. Bits i = phase,
    phase + phases, ... of word j (registered at word_times[j]) come from consecutive edges of this phase, the
    last of them `back` edges before the word is registered (back = 1: the last edge before word_times[j]).
    Words whose edges would fall before the first one are left out.
    """
    edges = np.asarray(edges, dtype=float)
    values = np.asarray(values, dtype=float)
    word_times = np.asarray(word_times, dtype=float)
    if edges.ndim != 1 or edges.size == 0 or edges.size != values.size:
        raise MeasureError(f"phase_samples: {edges.size} edges and {values.size} samples of phase {phase}")
    if word_times.ndim != 1 or word_times.size == 0:
        raise MeasureError("phase_samples: no word times")
    if not (np.all(np.isfinite(edges)) and np.all(np.isfinite(values)) and np.all(np.isfinite(word_times))):
        raise MeasureError("phase_samples: NaN in the edges, samples or word times")
    if width % phases or not 0 <= phase < phases or back < 1:
        raise MeasureError(f"phase_samples: phase {phase} of {phases}, width {width}, back {back}")
    per_word = width // phases
    last = np.searchsorted(edges, word_times, side="left") - back    # index of the edge of the last bit
    index, at = [], []
    for j, n in enumerate(last):
        first = n - (per_word - 1)
        if first < 0:
            continue
        for h in range(per_word):
            index.append(width * j + phase + phases * h)
            at.append(first + h)
    if not index:
        raise MeasureError(f"phase_samples: no word of phase {phase} has its edges in the run")
    at = np.asarray(at)
    return PhaseSamples(np.asarray(index), edges[at], values[at])


def decision_agreement(samples, received, alpha, window=None):
    """Share of the bits attached to samples for which the DFE's decision from the sample (at +alpha after a
    received 1, -alpha after a 0) equals the received bit. Only received indices r with window[0] <= r <
    window[1] count (window None: the whole stream); bits without a previous bit are left out."""
    rx = _bits(received, "received")
    lo, hi = (0, rx.size) if window is None else (int(window[0]), int(window[1]))
    if hi <= lo:
        raise MeasureError(f"decision_agreement: the window {lo} to {hi} is empty")
    keep = (samples.index >= max(lo, 1)) & (samples.index < min(hi, rx.size))
    if not np.any(keep):
        raise MeasureError("decision_agreement: no sample lies on a received bit of the window")
    r = samples.index[keep]
    decided = dfe_decisions(samples.values[keep], rx[r - 1], alpha)
    return float(np.mean(decided == rx[r]))


def ebus_agreement(samples, ebits, received, alpha, window=None):
    """The e bus against point samples: (agreeing, compared) over the bits attached to samples, where bit r's
    e decision is compared with the decision of the latch that the DFE did not select from the sample: x >
    -alpha after a received 1 (the l latch), x > +alpha after a received 0 (the h latch). The selection
    follows the received previous bit, as the slice's selector does. Only received indices r with window[0]
    <= r < window[1] count (None: the whole stream); bits without a previous bit are left out."""
    rx = _bits(received, "received")
    e = _bits(ebits, "e bits")
    if e.size != rx.size:
        raise MeasureError(f"ebus_agreement: {e.size} e bits for {rx.size} received bits")
    lo, hi = (0, rx.size) if window is None else (int(window[0]), int(window[1]))
    if hi <= lo:
        raise MeasureError(f"ebus_agreement: the window {lo} to {hi} is empty")
    keep = (samples.index >= max(lo, 1)) & (samples.index < min(hi, rx.size))
    if not np.any(keep):
        raise MeasureError("ebus_agreement: no sample lies on a received bit of the window")
    r = samples.index[keep]
    unselected = dfe_decisions(samples.values[keep], rx[r - 1], -alpha)
    return int(np.count_nonzero(unselected == e[r])), int(r.size)


def alpha_margins(x, bits, previous, alpha):
    """Distances of the samples from the threshold that a one-tap loop-unrolled DFE selects for them (+alpha
    after a 1, -alpha after a 0), each class on its own side: one_after1 = min(x | 1, prev 1) - alpha,
    zero_after1 = alpha - max(x | 0, prev 1), one_after0 = min(x | 1, prev 0) + alpha, zero_after0 = -alpha -
    max(x | 0, prev 0); min the smallest of the four (negative where a sample lies on the wrong side)."""
    x = np.asarray(x, dtype=float)
    if x.ndim != 1 or x.size == 0 or not np.all(np.isfinite(x)):
        raise MeasureError("alpha_margins: no samples, or NaN in them")
    b = _bits(bits, "bits")
    p = _bits(previous, "previous bits")
    if not (b.size == p.size == x.size):
        raise MeasureError(f"alpha_margins: {x.size} samples, {b.size} bits, {p.size} previous bits")
    out = {}
    for c, thr in ((1, alpha), (0, -alpha)):
        ones, zeros = x[(p == c) & (b == 1)], x[(p == c) & (b == 0)]
        if ones.size == 0 or zeros.size == 0:
            raise MeasureError(f"alpha_margins: no sample of bit {0 if zeros.size == 0 else 1} after a {c}")
        out[f"one_after{c}"] = float(ones.min() - thr)
        out[f"zero_after{c}"] = float(thr - zeros.max())
    out["min"] = min(out.values())
    return out


def adaptive_agreement(edges, values, word_times, words, threshold, guard, backs=range(1, 9)):
    """The adaptive sampler's registered decisions against the slicer input at its own clock.

    edges: its clock's rising crossings, values: the slicer input at its sampling instant after each, words:
    the registered (a0, a1) of each word at word_times (a0 the earlier sample). A sample decides 1 where
    value > threshold; samples within `guard` of the threshold are not compared. The two samples of word j are
    the two consecutive edges ending `back` edges before word_times[j]; back is the pipeline's latency, the
    one of `backs` with the fewest mismatches. Returns (mismatches, compared)."""
    words = np.asarray(words)
    word_times = np.asarray(word_times, dtype=float)
    if words.ndim != 2 or words.shape[1] != 2 or words.shape[0] != word_times.size or word_times.size == 0:
        raise MeasureError(f"adaptive_agreement: {words.shape} words for {word_times.size} word times")
    best = None
    for back in backs:
        try:
            got = phase_samples(edges, values, word_times, 0, back, phases=1, width=2)
        except MeasureError:
            continue
        keep = np.abs(got.values - threshold) > guard
        if not np.any(keep):
            continue
        decided = (got.values[keep] > threshold).astype(int)
        registered = words.reshape(-1)[got.index[keep]]
        wrong = int(np.count_nonzero(decided != registered))
        if best is None or wrong < best[0]:
            best = (wrong, int(np.count_nonzero(keep)))
    if best is None:
        raise MeasureError("adaptive_agreement: no adaptive sample can be attached to the registered words")
    return best


@dataclass
class WaveformError:
    """The difference of a model's waveform from a reference (model - reference) over a window."""
    rms: float          # V
    worst: float        # V, the largest magnitude
    at: float           # s, where the largest magnitude lies
    points: int         # the model's samples compared


def waveform_error(t_ref, v_ref, t_model, v_model, start, stop):
    """The model's samples within [start, stop] against the reference waveform linearly interpolated at their
    instants: rms and largest difference (model - reference). Both waveforms must cover the window, and the
    window must hold at least two of the model's samples."""
    t_ref, v_ref = _waveform(t_ref, v_ref, "reference waveform")
    t_model, v_model = _waveform(t_model, v_model, "model waveform")
    if not (np.isfinite(start) and np.isfinite(stop) and stop > start):
        raise MeasureError(f"window {start!r} .. {stop!r} s: finite, with its end after its start")
    for what, t in (("reference", t_ref), ("model", t_model)):
        if t[0] > start + 1e-15 or t[-1] < stop - 1e-15:     # 1 fs for the rounding of a time grid
            raise MeasureError(f"the {what} waveform covers {t[0]:.6g} .. {t[-1]:.6g} s, not the window "
                               f"{start:.6g} .. {stop:.6g} s")
    keep = (t_model >= start) & (t_model <= stop)
    if np.count_nonzero(keep) < 2:
        raise MeasureError(f"the window {start:.6g} .. {stop:.6g} s holds fewer than two model samples")
    d = v_model[keep] - np.interp(t_model[keep], t_ref, v_ref)
    k = int(np.argmax(np.abs(d)))
    return WaveformError(rms=float(np.sqrt(np.mean(d * d))), worst=float(d[k]), at=float(t_model[keep][k]),
                         points=int(d.size))
