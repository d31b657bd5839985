"""Tests of the front end's least-squares model and its evaluation (python/stabaud/front_end_fit.py)."""

import itertools
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "python"))

from stabaud import front_end_fit as fe  # noqa: E402
from stabaud import prbs  # noqa: E402
from stabaud.block_decks import BlockRunError  # noqa: E402

UI = 10e-12            # a short bit, so that a PRBS7 period determines the window (20 phases of 0.5 ps)
DT = 1e-12
FIRST, TAPS = 2, 12    # taps 2..11: 10 taps, 57 products and the dc against 127 rows
T0 = 63e-12
NU = 11                # floor(ui / dt) + 1


def known_set(seed=1, g_scale=2e-3):
    """A front end of known pulse, dc and products (every product's g unequal and curved in u)."""
    rng = np.random.default_rng(seed)
    n = TAPS * 10
    t = np.arange(n) * DT
    # zero up to the first tap's start and over the window's last samples (a time at a pulse's first or last
    # sample exactly may land either side of it)
    shape = 0.1 * np.exp(-((t - T0) / 12e-12) ** 2) + 0.004 * np.sin(t / 7e-12)
    pulse = np.where((t > FIRST * UI) & (t < n * DT - 5e-12), shape, 0.0)
    masks = fe.masks()
    g = g_scale * rng.standard_normal((len(masks), NU)) * (1 + np.linspace(-1, 1, NU) ** 2)
    return {"ui": UI, "pulse_dt": DT, "pulse_cs0": pulse, "xdc_cs": np.array([-3.5e-3]), "fe_win": 3.0,
            "vt_masks": np.array(masks, dtype=float), "vt_nu": float(NU), "vt_t0_cs": np.array([T0]),
            "vt_cs0": g.ravel()}


def fit_times(bits):
    first_row = TAPS - 1
    ms = np.arange(first_row, first_row + 127)
    return np.sort((ms[:, None] * UI + np.arange(20)[None, :] * fe.FIT_STEP).ravel())


def test_masks_are_the_odd_products_in_order():
    m = fe.masks()
    assert len(m) == 57 and len(set(m)) == 57
    assert m[:3] == [0b0000111, 0b0001011, 0b0010011]          # offsets (-3 -2 -1), (-3 -2 0), (-3 -2 1)
    assert m[35] == 0b0011111 and m[-1] == 0b1111111            # the first 5-subset, the 7-subset last
    assert [len(fe.mask_offsets(x)) for x in m] == [3] * 35 + [5] * 21 + [7]
    assert fe.mask_offsets(0b1000101) == [-3, -1, 3]
    for bad in (0b11, 0b1111, 1 << 7, 0):
        with pytest.raises(BlockRunError):
            fe.mask_offsets(bad)


def test_front_end_v_against_a_hand_sum():
    # ui 10 ps, 1 ps samples, a 4-sample pulse, one product (bits n*-1, n*, n*+1) whose g rises 1 mV a ps in u
    w = 1
    p = np.array([0.0, 0.1, 0.3, 0.2])
    g = (np.arange(NU) - 5) * 1e-3                     # at u = -5 .. +5 ps
    params = {"ui": UI, "pulse_dt": DT, "pulse_cs0": p, "xdc_cs": [0.01], "fe_win": w, "vt_masks": [0b111],
              "vt_nu": NU, "vt_t0_cs": [2e-12], "vt_cs0": g}
    bits = [1, 0, 0, 1, 1]                             # b = +1 -1 -1 +1 +1
    # t = 21.5 ps: bit 2 (launched at 20 ps) gives -p(1.5 ps) = -0.2, bit 1 p(11.5 ps) = 0 (past the pulse);
    # n* = floor((21.5 - 2 + 5) / 10) = 2, u = 21.5 - 20 - 2 = -0.5 ps: g = -0.5 mV; the product b1 b2 b3 = +1
    want = 0.01 - 0.2 - 0.5e-3
    # t = 12.5 ps: bit 1 (at 10 ps) gives -p(2.5 ps) = -0.25; n* = 1, u = 0.5 ps: g = 0.5 mV; b0 b1 b2 = +1
    want12 = 0.01 - 0.25 + 0.5e-3
    # t = 2.5 ps: bit 0 gives p(2.5 ps) = 0.25; n* = 0, u = 0.5 ps; the window's bit -1 was not sent: product 0
    want2 = 0.01 + 0.25
    got = fe.front_end_v(params, 0, bits, [21.5e-12, 12.5e-12, 2.5e-12])
    assert got == pytest.approx([want, want12, want2], abs=1e-12)
    # a swapped middle bit flips the product's sign and its own pulse
    assert fe.front_end_v(params, 0, [1, 1, 0, 1, 1], [12.5e-12])[0] == pytest.approx(0.01 + 0.25 - 0.5e-3,
                                                                                        abs=1e-12)
    with pytest.raises(BlockRunError, match="window reaches bit"):
        fe.front_end_v(params, 0, bits, [45e-12])


def test_the_fit_recovers_a_known_front_end_exactly():
    params = known_set()
    bits = prbs.prbs7(TAPS - 1 + 127 + 2)
    t = fit_times(bits)
    x = fe.front_end_v(params, 0, bits, t)
    fit = fe.fit_front_end(t, x, bits, UI, FIRST, TAPS, TAPS - 1, 127, T0)
    assert fit.residual_max < 1e-9
    assert fit.xdc == pytest.approx(-3.5e-3, abs=1e-9)
    g_true = params["vt_cs0"].reshape(57, NU)
    ug = -UI / 2 + np.arange(NU) * DT
    # a product that is a tap's column over the period (shift and add) goes to that tap, at those phases only
    lin = {k: 2 * np.array(bits)[np.arange(TAPS - 1, TAPS - 1 + 127) - k] - 1 for k in range(FIRST, TAPS)}
    taps_true = np.array([[np.interp(k * UI + j * fe.FIT_STEP, np.arange(120) * DT, params["pulse_cs0"])
                           for j in range(20)] for k in range(TAPS)])
    want_taps = taps_true.copy()
    b = 2 * np.array(bits) - 1
    ms = np.arange(TAPS - 1, TAPS - 1 + 127)
    checked = 0
    took = np.zeros((TAPS, 20), dtype=bool)
    for j, phase in itertools.product(range(57), range(20)):
        tau = phase * fe.FIT_STEP
        nstar_off = int(np.floor((tau - T0 + UI / 2) / UI + 1e-9))          # n* = m + nstar_off
        u = tau - nstar_off * UI - T0
        col = np.prod([b[ms + nstar_off + o] for o in fe.mask_offsets(fe.masks()[j])], axis=0)
        g = np.interp(u, ug, g_true[j])
        same = [(k, s) for k in lin for s in (1, -1) if np.array_equal(col, s * lin[k])]
        if same:
            k, sign = same[0]
            want_taps[k, phase] += sign * g
            took[k, phase] = True
            assert fit.g[j, phase] == 0.0
        else:
            assert fit.g[j, phase] == pytest.approx(g, abs=1e-9)
            checked += 1
    assert fit.left_out and checked > 0.6 * 57 * 20
    assert np.array_equal(fit.aliased, took)              # the taps that took a product, at those phases
    assert np.max(np.abs(fit.taps[FIRST:] - want_taps[FIRST:])) < 1e-9
    assert np.all(fit.taps[:FIRST] == 0)
    # the 1 ps pulse: every sample a fit point; untouched taps exactly the known pulse
    untouched = [k for k in range(FIRST, TAPS) if np.array_equal(want_taps[k], taps_true[k])]
    got = fe.pulse_samples(fit, DT, 120)
    for k in untouched:
        assert got[k * 10:(k + 1) * 10] == pytest.approx(params["pulse_cs0"][k * 10:(k + 1) * 10], abs=1e-9)
    assert fe.pulse_peak(fit) == pytest.approx(np.argmax(got) * DT)


def test_the_fit_with_a_garbled_input_fails():
    params = known_set()
    bits = prbs.prbs7(TAPS - 1 + 127 + 2)
    t = fit_times(bits)
    x = fe.front_end_v(params, 0, bits, t)
    args = (bits, UI, FIRST, TAPS, TAPS - 1, 127, T0)
    bad = x.copy()
    bad[100] = np.nan
    with pytest.raises(BlockRunError, match="NaN"):
        fe.fit_front_end(t, bad, *args)
    with pytest.raises(BlockRunError, match="covers"):
        fe.fit_front_end(t[:-200], x[:-200], *args)                    # a run too short for the rows
    with pytest.raises(BlockRunError, match="0 and 1"):
        fe.fit_front_end(t, x, [0, 1, 2] + bits[3:], *args[1:])
    with pytest.raises(BlockRunError, match="not a whole number"):
        fe.fit_front_end(t, x, bits, 10.25e-12, FIRST, TAPS, TAPS - 1, 127, T0)
    with pytest.raises(BlockRunError, match="not a whole number"):
        fe.fit_front_end(t, x, bits, UI, FIRST, TAPS, TAPS - 1, 127, 63.2e-12)
    with pytest.raises(BlockRunError, match="before the first"):
        fe.fit_front_end(t, x, bits, UI, FIRST, TAPS, TAPS - 3, 127, T0)
    with pytest.raises(BlockRunError, match="unknowns against"):
        fe.fit_front_end(t, x, bits, UI, FIRST, TAPS, TAPS - 1, 60, T0)
    # a constant sequence determines nothing
    ones = [1] * len(bits)
    with pytest.raises(BlockRunError, match="do not determine"):
        fe.fit_front_end(t, x, ones, UI, FIRST, TAPS, TAPS - 1, 127, T0)


def test_the_fit_with_a_wrong_sign_or_scale_is_seen():
    params = known_set(g_scale=0.0)
    bits = prbs.prbs7(TAPS - 1 + 127 + 2)
    t = fit_times(bits)
    fit = fe.fit_front_end(t, -2 * fe.front_end_v(params, 0, bits, t), bits, UI, FIRST, TAPS, TAPS - 1, 127, T0)
    assert fe.pulse_samples(fit, DT, 120) == pytest.approx(-2 * params["pulse_cs0"], abs=1e-9)
    assert fit.xdc == pytest.approx(7e-3, abs=1e-9)


def test_g_samples_linear_between_the_phases_and_held_outside():
    fit = fe.FrontEndFit(ui=UI, step=fe.FIT_STEP, t0=T0, first_tap=0, taps=np.zeros((2, 20)), xdc=0.0,
                         u=np.array([1e-12, -4.5e-12, 2e-12]), g=np.array([[1.0, 0.0, 2.0]]), left_out=[],
                         residual_rms=0.0, residual_max=0.0, rows=1)
    got = fe.g_samples(fit, DT, NU)[0]            # u = -5 .. 5 ps
    assert got[0] == 0.0 and got[-1] == 2.0       # held at -4.5 and 2 ps
    assert got[5] == pytest.approx(1.0 - 1.0 / 5.5 * 1.0)   # u = 0: between -4.5 (0) and 1 (1)
    assert got[7] == pytest.approx(2.0)


# ---------------------------------------------------------------------------------------------- modulation

PERIOD = 250e-12


def known_modulation(order=fe.MOD_ORDER, seed=3):
    rng = np.random.default_rng(seed)
    h = np.arange(1, order + 1)
    return np.concatenate([rng.standard_normal(order), rng.standard_normal(order)]) * 0.01 / np.concatenate([h, h])


def test_dft_weights_of_the_front_end_deck():
    w = fe.dft_weights(12)
    assert np.allclose(w.imag, 0, atol=1e-12)
    assert w.real == pytest.approx([1, 1, 1, 9, 1, 1, 1, 9, 1, 1, 1, 9])
    # unequal weights give complex ones: phase 1 alone is a quarter period's delay
    assert fe.dft_weights(1, (0, 1, 0, 0))[0] == pytest.approx(-1j)
    with pytest.raises(BlockRunError, match="sums to 0"):
        fe.dft_weights(4, (1, 1, 1, 1))


def test_latch_share_rebuilds_m_from_the_latches():
    mu = known_modulation()
    m = fe.dft_weights(fe.MOD_ORDER)           # m = sum_k w_k mu(tau - k period / 4)
    tau = np.linspace(0, PERIOD, 301)
    deck = sum(w * fe.modulation_at(mu, tau - k * PERIOD / 4, PERIOD) for k, w in enumerate(fe.LATCH_WEIGHTS))
    # its Fourier coefficients from samples, then one latch's share back
    coef = np.linalg.lstsq(fe._fourier(tau, PERIOD, fe.MOD_ORDER), deck, rcond=None)[0]
    assert fe.latch_share(coef) == pytest.approx(mu, abs=1e-10)
    assert m.size == fe.MOD_ORDER


def test_the_modulation_fit_recovers_a_known_m():
    m = known_modulation()
    rng = np.random.default_rng(5)
    t = np.arange(0, 20e-9, 0.5e-12)
    x0 = 0.2 * np.sin(2 * np.pi * t / 1.7e-9) + 0.1 * np.cumsum(rng.standard_normal(t.size)) / np.sqrt(t.size)
    crosses = [10e-12 + d * PERIOD for d in (0.0, 0.116, 0.252, 0.296)]
    waves = [(t, x0 * (1 + fe.modulation_at(m, t - c, PERIOD)), c) for c in crosses]
    got = fe.fit_modulation(waves, 1e-9, 19e-9, PERIOD)
    assert got.coef == pytest.approx(m, abs=1e-6)
    assert got.residual_rms < 1e-6 and got.spread.min() > 0.4
    # a sign or factor of 2 of m does not pass
    assert not np.allclose(got.coef, 2 * m, atol=1e-4) and not np.allclose(got.coef, -m, atol=1e-4)


def test_the_modulation_fit_refuses_clocks_that_leave_a_harmonic_unseen():
    t = np.arange(0, 5e-9, 0.5e-12)
    waves = [(t, np.sin(t / 1e-10), c) for c in (0.0, PERIOD / 4, PERIOD / 2, 3 * PERIOD / 4)]
    with pytest.raises(BlockRunError, match="harmonic 4"):
        fe.fit_modulation(waves, 1e-9, 4e-9, PERIOD)
    with pytest.raises(BlockRunError, match="at least two runs"):
        fe.fit_modulation(waves[:1], 1e-9, 4e-9, PERIOD)
    bad = [(t, np.sin(t / 1e-10), c) for c in (0.0, 29e-12, 63e-12, 74e-12)]
    with pytest.raises(BlockRunError, match="covers"):
        fe.fit_modulation(bad, 1e-9, 6e-9, PERIOD)


def test_load_factor_is_the_nine_latches_hand_sum():
    dt = 1e-12
    mu = np.zeros(250)
    mu[20] = 0.01                 # 20 ps after a latch's clock
    mu[21] = 0.03
    cross = 10e-12
    # t = 30.5 ps: phase 0's latches (3) are 20.5 ps after their crossing: 0.02 each
    f = fe.load_factor(mu, dt, PERIOD, [cross], [30.5e-12, 30.5e-12 + 62.5e-12])
    assert f[0] == pytest.approx(1 + 3 * 0.02)
    # 62.5 ps later the phase 1 latches (2) sit where phase 0's were: 1 + 2 x 0.02, phase 0's at 83 ps (0)
    assert f[1] == pytest.approx(1 + 2 * 0.02)
    # before the first crossing: a period earlier's
    assert fe.load_factor(mu, dt, PERIOD, [cross + PERIOD], [30.5e-12])[0] == pytest.approx(1.06)
    with pytest.raises(BlockRunError, match="not one clock period"):
        fe.load_factor(mu[:-1], dt, PERIOD, [cross], [0.0])


def test_load_factor_at_a_step_that_does_not_divide_the_period():
    # 4 ps samples over 250 ps: 63 of them (or 62), the last segment 2 ps long closing the period, as the model
    # takes them; a latch's share 0.01 at its last sample (248 ps) falls to mu[0] = 0 at 250 ps
    mu = np.zeros(63)
    mu[-1] = 0.01
    f = fe.load_factor(mu, 4e-12, PERIOD, [0.0], [249e-12], weights=(1, 0, 0, 0))
    assert f[0] == pytest.approx(1.005)
    assert fe.load_factor(mu[:-1], 4e-12, PERIOD, [0.0], [10e-12], weights=(1, 0, 0, 0))[0] == pytest.approx(1.0)
    with pytest.raises(BlockRunError, match="not one clock period"):
        fe.load_factor(np.zeros(61), 4e-12, PERIOD, [0.0], [0.0])


def test_latch_threshold_known_answer_both_signs_and_beyond_the_table():
    params = {"latch_thr_ref": [0.0, 0.1, 0.2], "latch_thr": [0.001, 0.111, 0.171]}
    # T(v) - T(0): 0.11 at 0.1 V, 0.055 at 0.05 V (linear), 0.17 at 0.2 V, 0.2 at 0.25 V (the last segment, 0.6 V/V)
    assert fe.latch_threshold(params, 0.0) == pytest.approx(0.0, abs=1e-15)
    assert fe.latch_threshold(params, 0.05) == pytest.approx(0.055)
    assert fe.latch_threshold(params, 0.1) == pytest.approx(0.110)
    assert fe.latch_threshold(params, 0.25) == pytest.approx(0.200)
    assert fe.latch_threshold(params, -0.15) == pytest.approx(-0.140)            # odd
    got = fe.latch_threshold(params, np.array([-0.1, 0.2]))
    assert np.allclose(got, [-0.110, 0.170])


@pytest.mark.parametrize("bad", [{"latch_thr_ref": [0.0, 0.2, 0.1], "latch_thr": [0, 0.2, 0.3]},
                                 {"latch_thr_ref": [0.01, 0.2], "latch_thr": [0, 0.2]},
                                 {"latch_thr_ref": [0.0, 0.2], "latch_thr": [0, 0.2, 0.3]},
                                 {"latch_thr_ref": [0.0], "latch_thr": [0.0]}])
def test_latch_threshold_refuses_a_garbled_table(bad):
    with pytest.raises(BlockRunError, match="latch threshold table"):
        fe.latch_threshold(bad, 0.05)
