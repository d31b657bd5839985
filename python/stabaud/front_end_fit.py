"""The front end's large-signal model from transients of the front-end deck, and that model evaluated.

The model's slicer input (interface C's front end; docs/model.md, section Front end):

    V(t) = xdc + sum_n b_n p(t - t_n) + sum_j g_j(u) prod_{i in mask_j} b_(n* + i - W)
    x(t) = V(t) (1 + sum_l mu((t - t_clk,l) mod 4 ui))

b_n = +-1 the bits (bit n launched at t_n = n ui here), n* the last bit launched at or before t - t0 + ui/2,
u = t - t_(n*) - t0 in [-ui/2, ui/2), t0 the window's centre after a bit's launch; mask_j the bits of the window
n* - W .. n* + W in product j (bit i of the mask is the window's bit n* + i - W); l the nine latches, each with
its clk's rising mid-supply crossings t_clk,l, mu one latch's share of the latches' input-load modulation.

    masks(w) -> the product terms' bitmasks: every odd subset of at least 3 of the 2w + 1 window bits
    fit_front_end(t, x, bits, ui, first_tap, n_taps, first_row, rows, t0) -> FrontEndFit: per sampling phase
        tau (a FIT_STEP grid over one UI), the least-squares dc, linear taps and products of the samples
        x(m ui + tau) over the rows m, with one dc shared by every tau
    pulse_samples(fit, dt, n), g_samples(fit, dt, n_u) -> the pulse on a dt grid from launch and each g at
        u_k = -ui/2 + k dt, as the parameter file holds them
    fit_modulation(waves, t_from, t_to, period) -> Modulation: x_k(t) = x0(t) (1 + m(t - cross_k)) over runs of
        the same bits with their clocks at other instants, m periodic over the latch clock (a Fourier series to
        harmonic MOD_ORDER)
    latch_share(coef, weights) -> one latch's mu from the deck's m and its latch count per clock phase
    modulation_at(coef, tau, period), share_samples(coef, dt, n, period) -> m or mu at the instants tau
    front_end_v(params, cs, bits, times) -> V(t) of a parameter set (blockruns.read_params) at one Cs code
    load_factor(mu, dt, period, crossings, times, weights) -> 1 + sum_l mu((t - t_clk,l) mod period)
    latch_threshold(params, vref) -> the model's latch threshold T(vref) - T(0) at the latch input from the
        set's table (latch_thr_ref, latch_thr): linear between its points, odd, the last segment extended

The least squares (fit_front_end): for each tau the rows m of the samples y = x(m ui + tau) with the columns
b_(m-k) (taps k = first_tap .. n_taps - 1; the taps before first_tap are 0: nothing has arrived yet) and
prod_i b_(m - k0 + i) (k0 = m - n*, one value a tau) solve y = xdc + taps + products, with a ridge of FIT_RIDGE
times each column's squared norm (the rows: every column is +-1). The block runs send a de Bruijn cycle
(python/stabaud/blockruns.py fit_plan), in which no product is another column; over the rows of one period of a
maximal-length sequence every odd product of its bits is another shift of the sequence itself (shift and add),
so a product whose column over the rows is a tap's column (or its negative, or the constant) is not told apart
from that tap by the data: at the phases where it is (one k0), it is left out (its g is 0 there) and the tap
takes what they carry together. The fit gives the left-out products (FrontEndFit.left_out) and refuses a set of
columns that the rows do not determine (smallest singular value under FIT_RANK of the largest).
"""

import itertools
import math
from dataclasses import dataclass, field

import numpy as np

from stabaud.block_decks import BlockRunError

WIN = 3                    # W, the product window's half width in bits (interface C's fe_win)
FIT_STEP = 0.5e-12         # s, the sampling phases' grid: every 1 ps sample of the pulse is one of them
FIT_RIDGE = 1e-9           # the ridge, a share of each column's squared norm
FIT_RANK = 1e-6            # the smallest singular value of the columns, a share of the largest, below which they
                           # are not determined by the rows
MOD_ORDER = 40             # harmonics of the latch clock in m (and mu)
MOD_ITERATIONS = 200       # alternating least-squares rounds of the modulation fit at most
MOD_TOL = 1e-8             # ... until no Fourier coefficient of m moves by more than this
MOD_SPREAD = 0.3           # each harmonic's spread of the runs' clock phases (1 - |mean e^(i phase)|^2) at least
LATCH_WEIGHTS = (3, 2, 2, 2)   # latches on clock phases 0..3 in the front-end deck (the adaptive one on phase 0)


def masks(w=WIN):
    """The product terms' bitmasks over the 2w + 1 window bits (bit i = offset i - w): every subset of an odd
    count of at least 3, the 3-subsets first, then 5, ..., each in itertools.combinations order of the offsets."""
    if isinstance(w, bool) or not isinstance(w, int) or w < 1:
        raise BlockRunError(f"product window half width {w!r}: a whole number of bits from 1")
    out = []
    for size in range(3, 2 * w + 2, 2):
        for combo in itertools.combinations(range(2 * w + 1), size):
            out.append(sum(1 << i for i in combo))
    return out


def mask_offsets(mask, w=WIN):
    """The window offsets (-w..w) of a mask's bits; raises for a mask outside the window or with an even count or
    fewer than 3 bits."""
    mask = int(mask)
    if not 0 < mask < 1 << (2 * w + 1):
        raise BlockRunError(f"product mask {mask}: not a set of the {2 * w + 1} window bits")
    offsets = [i - w for i in range(2 * w + 1) if mask >> i & 1]
    if len(offsets) < 3 or len(offsets) % 2 == 0:
        raise BlockRunError(f"product mask {mask}: {len(offsets)} bits, an odd count of at least 3 is needed")
    return offsets


def _whole(value, step, what):
    q = value / step
    if abs(q - round(q)) > 1e-6:
        raise BlockRunError(f"{what} {value:.6g} s: not a whole number of {step * 1e12:g} ps")
    return int(round(q))


def _signs(bits, what="bits"):
    b = np.asarray(bits)
    if b.ndim != 1 or b.size == 0 or not np.all((b == 0) | (b == 1)):
        raise BlockRunError(f"{what}: a sequence of 0 and 1")
    return 2 * b.astype(np.int64) - 1


def _waveform(t, x, what):
    t, x = np.asarray(t, dtype=float), np.asarray(x, dtype=float)
    if t.ndim != 1 or t.shape != x.shape or t.size < 2:
        raise BlockRunError(f"{what}: one value for each time, at least two")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(x))):
        raise BlockRunError(f"{what}: NaN or infinite values")
    if np.any(np.diff(t) < 0):
        raise BlockRunError(f"{what}: time goes back")
    return t, x


@dataclass
class FrontEndFit:
    ui: float
    step: float                 # s, the sampling phases' grid
    t0: float                   # s, the window's centre after a bit's launch
    first_tap: int
    taps: np.ndarray            # (n_taps, phases) V: taps[k, j] = p(k ui + j step), 0 below first_tap
    xdc: float                  # V
    u: np.ndarray               # (phases,) s: u of each phase's products
    g: np.ndarray               # (products, phases) V
    left_out: list              # indices of the products that the rows do not tell from a tap or the constant at
                                # some phases (g = 0 there, the tap takes it)
    residual_rms: float         # V, over every phase's rows
    residual_max: float
    rows: int
    masks: list = field(default_factory=list)
    aliased: np.ndarray = None  # (n_taps, phases) bool: the taps that took a product there


def fit_front_end(t, x, bits, ui, first_tap, n_taps, first_row, rows, t0, w=WIN, step=FIT_STEP, ridge=FIT_RIDGE,
                  products=True):
    """The least-squares front end of the waveform x(t) (the slicer input, already divided by the run's load
    factor) driven by `bits` (bit n launched at n ui): for each phase tau = j step (j < ui / step), the rows
    m = first_row .. first_row + rows - 1 of x(m ui + tau) against one dc shared by every phase, the taps
    k = first_tap .. n_taps - 1 and the products of masks(w) around n* (the centre t0; products=False: none, g 0).
    ui and t0 must be whole numbers of step; every row's taps must reach bits that were sent (first_row >=
    n_taps - 1). Returns a FrontEndFit."""
    t, x = _waveform(t, x, "front-end run")
    b = _signs(bits)
    ui_q, t0_q = _whole(ui, step, "ui"), _whole(t0, step, "window centre t0")
    for name, v in (("first_tap", first_tap), ("n_taps", n_taps), ("first_row", first_row), ("rows", rows)):
        if isinstance(v, bool) or not isinstance(v, (int, np.integer)) or v < 0:
            raise BlockRunError(f"front-end fit: {name} {v!r} is not a count")
    if not 0 <= first_tap < n_taps:
        raise BlockRunError(f"front-end fit: taps {first_tap} to {n_taps - 1}: none")
    if first_row < n_taps - 1:
        raise BlockRunError(f"front-end fit: row {first_row} reaches {n_taps - 1 - first_row} bits before the first")
    ms = np.arange(first_row, first_row + rows)
    taps = np.arange(first_tap, n_taps)
    all_masks = masks(w)
    offsets = [mask_offsets(mk, w) for mk in all_masks]
    phase = np.arange(ui_q)
    # n* = m - k0: the last bit launched at or before m ui + tau - t0 + ui/2 (in steps, exactly)
    k0 = -((2 * phase - 2 * t0_q + ui_q) // (2 * ui_q))
    u_q = phase + k0 * ui_q - t0_q
    lowest, highest = int(np.min(ms[0] - k0 - w)), int(np.max(ms[-1] - k0 + w))
    if lowest < 0 or highest >= b.size:
        raise BlockRunError(f"front-end fit: the products' window reaches bits {lowest} to {highest}, the run "
                            f"sent 0 to {b.size - 1}")
    if taps.size + len(all_masks) + 1 > rows:
        raise BlockRunError(f"front-end fit: {taps.size + len(all_masks) + 1} unknowns against {rows} rows")
    times = ms[:, None] * ui + phase[None, :] * step
    if times.min() < t[0] - 1e-15 or times.max() > t[-1] + 1e-15:
        raise BlockRunError(f"front-end fit: the rows need {times.min():.4g} to {times.max():.4g} s, the run covers "
                            f"{t[0]:.4g} to {t[-1]:.4g} s")
    y = np.interp(times.ravel(), t, x).reshape(times.shape)
    lin = b[ms[:, None] - taps[None, :]]
    groups = {int(k): np.nonzero(k0 == k)[0] for k in np.unique(k0)}
    prod = {k: np.stack([np.prod(b[ms[:, None] - k + np.array(o)[None, :]], axis=1) for o in offsets], axis=1)
            for k in groups}
    # at each k0, the products that the rows do not tell from a tap or the constant: left to them
    kept, left_out = {}, set()
    aliased = np.zeros((n_taps, ui_q), dtype=bool)
    for k, cols in prod.items():
        kept[k] = []
        for j in range(cols.shape[1]):
            c = cols[:, j]
            same = np.all(lin == c[:, None], axis=0) | np.all(lin == -c[:, None], axis=0)
            if np.all(c == c[0]) or np.any(same):
                left_out.add(j)
                aliased[taps[same][:, None], groups[k][None, :]] = True
            elif products:
                kept[k].append(j)
    ones = np.ones(rows)
    solved = {}
    num = den = 0.0
    for k, js in groups.items():
        z = np.hstack([lin, prod[k][:, kept[k]]]).astype(float)
        s = np.linalg.svd(z, compute_uv=False)
        if not s.min() > FIT_RANK * s.max():
            raise BlockRunError(f"front-end fit: the {rows} rows do not determine the {z.shape[1]} taps and products "
                                f"(singular values {s.max():.3g} to {s.min():.3g})")
        # the normal equations: the columns are near orthogonal (distinct shifts of one sequence), so their
        # condition is that of z squared, a few tens
        c = np.linalg.solve(z.T @ z + ridge * rows * np.eye(z.shape[1]), z.T @ np.column_stack([y[:, js], ones]))
        solved[k] = (z, c)
        num += float(np.sum(ones @ (y[:, js] - z @ c[:, :-1])))
        den += float(js.size * (ones @ (ones - z @ c[:, -1])))
    if not den > 0:
        raise BlockRunError("front-end fit: the dc is not determined by the rows")
    xdc = num / den
    tap_out = np.zeros((n_taps, ui_q))
    g_out = np.zeros((len(all_masks), ui_q))
    residual = np.zeros_like(y)
    for k, js in groups.items():
        z, c = solved[k]
        coef = c[:, :-1] - xdc * c[:, -1:]
        residual[:, js] = y[:, js] - xdc - z @ coef
        tap_out[first_tap:, js] = coef[:taps.size]
        g_out[np.array(kept[k], dtype=int)[:, None], js[None, :]] = coef[taps.size:]
    return FrontEndFit(ui=float(ui), step=float(step), t0=float(t0), first_tap=int(first_tap), taps=tap_out,
                       xdc=float(xdc), u=u_q * step, g=g_out, left_out=sorted(left_out), aliased=aliased,
                       residual_rms=float(np.sqrt(np.mean(residual ** 2))),
                       residual_max=float(np.max(np.abs(residual))), rows=int(rows), masks=all_masks)


def _tap_index(fit, dt, n):
    dt_q = _whole(dt, fit.step, "pulse step")
    ui_q = fit.taps.shape[1]
    q = np.arange(int(n)) * dt_q
    k, j = q // ui_q, q % ui_q
    if n < 1 or k[-1] >= fit.taps.shape[0]:
        raise BlockRunError(f"pulse: {n} samples of {dt:g} s reach past the fit's {fit.taps.shape[0]} taps")
    return k, j


def pulse_samples(fit, dt, n):
    """The fitted pulse at i dt from launch, i < n (0 where no tap reaches): each sample is a tap at one phase,
    so dt must be a whole number of the fit's step and n dt within its taps."""
    return fit.taps[_tap_index(fit, dt, n)]


def pulse_peak(fit, dt=1e-12):
    """The instant (s, a whole number of dt) of the fitted pulse's largest sample on the dt grid."""
    n = fit.taps.shape[0] * fit.taps.shape[1] * fit.step / dt
    p = pulse_samples(fit, dt, int(math.floor(n + 1e-9)))
    return float(np.argmax(p) * dt)


def g_samples(fit, dt, n_u):
    """Each product's g at u_k = -ui/2 + k dt, k < n_u: linear between the fit's phases, held at the first and
    last of them outside."""
    order = np.argsort(fit.u)
    u = -fit.ui / 2 + np.arange(int(n_u)) * dt
    return np.array([np.interp(u, fit.u[order], row[order]) for row in fit.g])


# ---------------------------------------------------------------------------------------------- load modulation

@dataclass
class Modulation:
    coef: np.ndarray            # m's Fourier coefficients: cos of harmonics 1..order, then sin
    period: float               # s, the latch clock's
    residual_rms: float         # V, of every run against x0 (1 + m)
    rounds: int
    spread: np.ndarray          # each harmonic's spread of the runs' clock phases


def _fourier(tau, period, order):
    w = 2 * np.pi * np.outer(np.asarray(tau, dtype=float), np.arange(1, order + 1)) / period
    return np.hstack([np.cos(w), np.sin(w)])


def modulation_at(coef, tau, period):
    """m (or mu) of Fourier coefficients coef (cos of harmonics 1..H, then sin) at the instants tau after the
    clock's crossing."""
    coef = np.asarray(coef, dtype=float)
    if coef.ndim != 1 or coef.size % 2 or coef.size == 0:
        raise BlockRunError("modulation: cos and sin coefficients of the same harmonics are needed")
    return _fourier(np.mod(tau, period), period, coef.size // 2) @ coef


def phase_spread(crossings, period, order=MOD_ORDER):
    """1 - |mean_k e^(-i 2 pi h c_k / period)|^2 for each harmonic h = 1..order of the runs' crossings c_k: 0
    where every run's clock sits at the same phase of that harmonic (the harmonic is then not told apart from the
    waveform common to the runs)."""
    c = np.asarray(crossings, dtype=float)
    z = np.exp(-2j * np.pi * np.outer(np.arange(1, order + 1), c) / period)
    return 1 - np.abs(z.mean(axis=1)) ** 2


def fit_modulation(waves, t_from, t_to, period, order=MOD_ORDER, step=FIT_STEP):
    """x_k(t) = x0(t) (1 + m(t - cross_k)) by least squares over runs of the same bits (waves: [(t, x, cross_k)],
    cross_k a rising crossing of each run's phase-0 latch clock) on a step grid from t_from to t_to. m has
    harmonics 1..order of the latch clock and no constant (the constant is x0's). A first m from the runs' pairs,
    x_k (1 + m_l) = x_l (1 + m_k), which is linear in m; then rounds of x0 for the present m and m for that x0,
    until no coefficient moves by MOD_TOL (at most MOD_ITERATIONS rounds). Raises when a harmonic's spread of
    the crossings (phase_spread) is under MOD_SPREAD or the rounds do not settle."""
    if len(waves) < 2:
        raise BlockRunError("modulation: at least two runs with their clocks at other instants")
    crosses = [float(c) for _, _, c in waves]
    spread = phase_spread(crosses, period, order)
    if spread.min() < MOD_SPREAD:
        h = int(np.argmin(spread)) + 1
        raise BlockRunError(f"modulation: the runs' clock crossings leave harmonic {h} of the clock "
                            f"(spread {spread.min():.3f}) not told apart from the waveform")
    if not t_to > t_from:
        raise BlockRunError(f"modulation: empty window {t_from:.4g} to {t_to:.4g} s")
    grid = np.arange(t_from, t_to, step)
    xs, fs = [], []
    for k, (t, x, cross) in enumerate(waves):
        t, x = _waveform(t, x, f"modulation run {k}")
        if grid[0] < t[0] or grid[-1] > t[-1]:
            raise BlockRunError(f"modulation run {k}: covers {t[0]:.4g} to {t[-1]:.4g} s, the window "
                                f"{grid[0]:.4g} to {grid[-1]:.4g} s")
        xs.append(np.interp(grid, t, x))
        fs.append(_fourier(np.mod(grid - cross, period), period, order))
    # the pairs: (x_l F_k - x_k F_l) m = x_k - x_l
    lhs, rhs = np.zeros((2 * order, 2 * order)), np.zeros(2 * order)
    for k in range(len(xs)):
        for j in range(k + 1, len(xs)):
            a = fs[k] * xs[j][:, None] - fs[j] * xs[k][:, None]
            lhs += a.T @ a
            rhs += a.T @ (xs[k] - xs[j])
    coef = np.linalg.solve(lhs, rhs)
    for rounds in range(1, MOD_ITERATIONS + 1):
        ms = [1 + f @ coef for f in fs]
        x0 = sum(x * m for x, m in zip(xs, ms)) / sum(m * m for m in ms)
        lhs, rhs = np.zeros((2 * order, 2 * order)), np.zeros(2 * order)
        for f, x in zip(fs, xs):
            a = f * x0[:, None]
            lhs += a.T @ a
            rhs += a.T @ (x - x0)
        new = np.linalg.solve(lhs, rhs)
        moved = float(np.max(np.abs(new - coef)))
        coef = new
        if moved < MOD_TOL:
            break
    else:
        raise BlockRunError(f"modulation: the fit still moved {moved:.3g} after {MOD_ITERATIONS} rounds")
    ms = [1 + f @ coef for f in fs]
    x0 = sum(x * m for x, m in zip(xs, ms)) / sum(m * m for m in ms)
    res = np.concatenate([x - x0 * m for x, m in zip(xs, ms)])
    return Modulation(coef=coef, period=float(period), residual_rms=float(np.sqrt(np.mean(res ** 2))),
                      rounds=rounds, spread=spread)


def dft_weights(order, weights=LATCH_WEIGHTS):
    """W_h = sum_k weights[k] e^(-i 2 pi h k / P) for h = 1..order (P = len(weights) clock phases, phase k a
    P-th of the period later): m's harmonic h is W_h times one latch's. For (3, 2, 2, 2): 9 at the multiples of
    4, 1 elsewhere. Raises where W_h is 0 (that harmonic of one latch is not known from m)."""
    w = np.asarray(weights, dtype=float)
    h = np.arange(1, int(order) + 1)
    out = np.exp(-2j * np.pi * np.outer(h, np.arange(w.size)) / w.size) @ w
    if np.any(np.abs(out) < 1e-9):
        raise BlockRunError(f"latch weights {tuple(weights)}: harmonic {int(h[np.abs(out) < 1e-9][0])} sums to 0")
    return out


def latch_share(coef, weights=LATCH_WEIGHTS):
    """One latch's mu (Fourier coefficients as coef) from the deck's m: each harmonic divided by dft_weights."""
    coef = np.asarray(coef, dtype=float)
    order = coef.size // 2
    z = (coef[:order] - 1j * coef[order:]) / dft_weights(order, weights)   # a cos + b sin = Re((a - i b) e^(iwt))
    return np.concatenate([z.real, -z.imag])


def share_samples(coef, dt, n, period):
    """m or mu at tau_k = k dt, k < n."""
    return modulation_at(coef, np.arange(int(n)) * dt, period)


def load_factor(mu, dt, period, crossings, times, weights=LATCH_WEIGHTS):
    """1 + sum_l mu((t - t_clk,l) mod period) at `times` for the latches of the front-end deck: weights[k]
    latches on clock phase k, whose rising crossings are `crossings` (phase 0's, s) plus k period / P. mu: its
    samples at k dt, k < n, n the period's samples rounded either way where period / dt is not whole (62.5 at 4 ps:
    62 or 63), periodic (the sample after the last the first, its segment closing the period), linear between
    them, as model/model_pkg.sv takes them."""
    mu = np.asarray(mu, dtype=float)
    n = mu.size
    q = period / dt
    if n < 2 or abs(n - q) > 0.5 + 1e-6:
        raise BlockRunError(f"load factor: {n} samples of {dt:g} s are not one clock period ({period:g} s)")
    crossings = np.sort(np.asarray(crossings, dtype=float))
    times = np.asarray(times, dtype=float)
    grid = np.append(np.arange(n) * dt, period)
    ring = np.append(mu, mu[0])
    out = np.ones(times.shape)
    for k, count in enumerate(weights):
        lag = k * period / len(weights)
        # the latch's crossing nearest before t; a time before its first crossing takes the one a period earlier
        idx = np.searchsorted(crossings + lag, times, side="right") - 1
        last = np.where(idx >= 0, crossings[np.clip(idx, 0, None)] + lag, crossings[0] + lag - period)
        tau = np.mod(times - last, period)
        out += count * np.interp(tau, grid, ring)
    return out


# ---------------------------------------------------------------------------------------------- the model's V(t)

def front_end_v(params, cs, bits, times):
    """The model's V(t) at Cs code cs of a parameter set (read_params' dict): xdc + sum_n b_n p(t - n ui), p linear
    between its samples and 0 before 0 and after its last one, + sum_j g_j(u) prod_{i in mask_j} b_(n* + i - W)
    (n* the last bit launched at or before t - t0 + ui/2, u = t - n* ui - t0, g linear between its samples at
    -ui/2 + k pulse_dt, held outside them; a window bit before bit 0 makes its product 0). bits: 0/1, bit n
    launched at n ui; every time's window must lie within them."""
    b = _signs(bits).astype(float)
    ui, dt = float(params["ui"]), float(params["pulse_dt"])
    p = np.asarray(params[f"pulse_cs{cs}"], dtype=float)
    w = int(params["fe_win"])
    mk = [int(m) for m in np.atleast_1d(params["vt_masks"])]
    n_u = int(params["vt_nu"])
    t0 = float(np.atleast_1d(params["vt_t0_cs"])[cs])
    g = np.asarray(params[f"vt_cs{cs}"], dtype=float).reshape(len(mk), n_u)
    xdc = float(np.atleast_1d(params["xdc_cs"])[cs])
    times = np.asarray(times, dtype=float)
    nstar = np.floor((times - t0 + ui / 2) / ui + 1e-9).astype(np.int64)
    if times.size and int(nstar.max()) + w >= b.size:
        raise BlockRunError(f"front end: a time's window reaches bit {int(nstar.max()) + w}, the bits end at "
                            f"{b.size - 1}")
    grid = np.arange(p.size) * dt
    out = np.full(times.shape, xdc)
    last = min(b.size, int(np.floor(times.max() / ui)) + 1) if times.size else 0
    for n in range(last):
        out += b[n] * np.interp(times - n * ui, grid, p, left=0.0, right=0.0)
    u = times - nstar * ui - t0
    ug = -ui / 2 + np.arange(n_u) * dt
    padded = np.concatenate([np.zeros(w), b, np.zeros(w)])     # bits before 0 (and past the end) are 0
    for j, m in enumerate(mk):
        prod = np.ones(times.shape)
        for off in mask_offsets(m, w):
            prod = prod * padded[np.clip(nstar + off + w, 0, padded.size - 1)]
        out += np.interp(u, ug, g[j]) * prod
    return out


def latch_threshold(params, vref):
    """The model's latch threshold at its input for the DAC output difference vref (V; model/dt_latch_m.sv, interface
    C): T(v) - T(0), T linear between the set's points (latch_thr_ref, strictly increasing from 0; latch_thr), odd
    (T(-v) - T(0) = -(T(v) - T(0))), its last segment extended beyond the last point. Each latch adds its own
    offset to it."""
    ref = np.asarray(params["latch_thr_ref"], dtype=float)
    thr = np.asarray(params["latch_thr"], dtype=float)
    if ref.ndim != 1 or ref.size < 2 or thr.shape != ref.shape or ref[0] != 0.0 or np.any(np.diff(ref) <= 0):
        raise BlockRunError("latch threshold table: latch_thr_ref must rise strictly from 0, latch_thr the same count")
    v = np.asarray(vref, dtype=float)
    a = np.abs(v)
    inside = np.interp(a, ref, thr)
    slope = (thr[-1] - thr[-2]) / (ref[-1] - ref[-2])
    t = np.where(a > ref[-1], thr[-1] + slope * (a - ref[-1]), inside) - thr[0]
    return np.sign(v) * t if v.ndim else float(np.sign(v) * t)
