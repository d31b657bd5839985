"""The model's front end as the latches see it (mode frontend; model_pkg fe_v, fe_volterra, clk_factor) against
interface C's equations, evaluated here one instant and one term at a time:

    V(t) = xdc_cs + sum_n b_n p_cs(t - n ui) + sum_j g_cs,j(u) prod_{i in mask_j} b_(n* + i - W)
    x(t) = V(t) (1 + sum_l mu((t - t_clk,l) mod 4 ui))

n* the last bit launched at or before t - vt_t0_cs + ui/2, u = t - n* ui - vt_t0_cs, g linear between its samples
at -ui/2 + k pulse_dt and held outside them, a bit before bit 0 counting 0 in a product; the nine latches the
front-end deck's (python/stabaud/lane_deck.py front_end_deck): the h and l latch of phase k on the bench clock
crossing at delay + cki_cross + k ui + j 4 ui, the adaptive latch on phase 0's; mu linear between its samples
k pulse_dt, periodic over 4 ui. Known answers on the synthetic set (its window products, clock load and
threshold table nonzero), from the run's first instant (where the window's bits do not all exist yet), PRBS7
and a bit file whose last bit is held, at the set's clock delay and 31.25 ps later; the vectorised reckoning of
model_helpers (which the eye and bathtub tests use) checked against the same; each term large enough against
the tolerance that leaving it out, doubling it or swapping its sign fails; a garbled option or file fails
clearly.
"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "python"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from stabaud import model_run  # noqa: E402
import model_helpers as mh  # noqa: E402

# V: the pulses' sum leaves out each pulse's samples under 1e-6 of its main cursor (model_pkg PULSE_FLOOR: about 2 uV
# summed over the bits in flight on the synthetic set), far under the millivolts of the terms checked
TOL = 5e-6


def literal_x(p, cs, t, bits, delay):
    """x(t) by the equations above, for one instant t (s): bits (0 and 1, bit n launched at n ui, the last one
    held after the list), the bench clocks at `delay` (s)."""
    ui, dt = p["ui"][0], p["pulse_dt"][0]

    def bit(n):                        # b_n: +1 or -1, 0 before bit 0, the last bit held after the list
        return 0.0 if n < 0 else 2.0 * bits[min(n, len(bits) - 1)] - 1.0

    pulse = p[f"pulse_cs{cs}"]
    v = p["xdc_cs"][cs]
    for n in range(int(t / ui) + 1):
        k = (t - n * ui) / dt
        i = int(math.floor(k))
        if 0 <= i < len(pulse) - 1:
            v += bit(n) * (pulse[i] + (k - i) * (pulse[i + 1] - pulse[i]))
    w, nu = int(p["fe_win"][0]), int(p["vt_nu"][0])
    s = p["vt_t0_cs"][cs]
    ns = math.floor((t - s + ui / 2) / ui)
    u = t - ns * ui - s
    g_all = p[f"vt_cs{cs}"]
    for j, mask in enumerate(int(m) for m in p["vt_masks"]):
        prod = 1.0
        for i in range(2 * w + 1):
            if mask >> i & 1:
                prod *= bit(ns + i - w)
        g = g_all[j * nu:(j + 1) * nu]
        k = (u + ui / 2) / dt
        if k <= 0:
            gu = g[0]
        elif k >= nu - 1:
            gu = g[nu - 1]
        else:
            i = int(math.floor(k))
            gu = g[i] + (k - i) * (g[i + 1] - g[i])
        v += gu * prod
    mod = p["clk_mod"]
    per = 4 * ui
    total = 0.0
    for phase in (0, 0, 1, 1, 2, 2, 3, 3, 0):          # h and l of phases 0..3, then the adaptive latch
        c = delay + p["cki_cross"][0] + phase * ui
        tau = t - (c + math.floor((t - c) / per) * per)  # since the crossing nearest before t
        k = tau / dt
        i = int(math.floor(k))
        if i >= len(mod) - 1:                            # the last segment, to the period's first sample
            last = (len(mod) - 1) * dt
            total += mod[-1] + (tau - last) / (per - last) * (mod[0] - mod[-1])
        else:
            total += mod[i] + (k - i) * (mod[i + 1] - mod[i])
    return v * (1.0 + total)


def off_ties(p, cs, t):
    """The instants not on a window's edge: where t - vt_t0_cs + ui/2 is a whole number of UIs, n* changes and the
    products' term steps from one window to the next, and which side an instant falls on is the rounding's."""
    ui = p["ui"][0]
    frac = np.mod((t - p["vt_t0_cs"][cs] + ui / 2) / ui, 1.0)
    return (frac > 1e-6) & (frac < 1.0 - 1e-6)


def bench_factor(p, t, delay):
    """The clock load's factor of the front-end deck's latches, through model_helpers' mu."""
    ui = p["ui"][0]
    f = np.ones(np.shape(t))
    for phase in range(4):
        f += 2 * mh.mu(p, t - delay - p["cki_cross"][0] - phase * ui)
    return f + mh.mu(p, t - delay - p["cki_cross"][0])


@pytest.fixture(scope="module")
def prbs_run(binary, tmp_path_factory):
    return model_run.run_model(mh.SYNTH, tmp_path_factory.mktemp("fe"), "frontend", binary=binary, fe_cs=12,
                               fe_start_ps=0.0, fe_stop_ps=12000.0)


def test_frontend_prbs_known_answer(prbs_run):
    p = mh.read(mh.SYNTH)
    r = prbs_run
    got = model_run.read_frontend(r["frontend"])
    assert r["fe_points"] == 12001 and r["fe_cs"] == 12 and r["fe_prbs"] == 7 and r["fe_tx_bits"] == 0
    assert r["fe_dt_ps"] == pytest.approx(1.0) and r["fe_delay_ps"] == pytest.approx(1e12 * p["clock_delay"][0])
    assert r["assert_failures"] == 0 and "Cs 12" in got["header"] and "PRBS7" in got["header"]
    t, x = got["t"], got["x"]
    assert t[0] == 0.0 and t[-1] == pytest.approx(12e-9, abs=1e-18)
    bits = mh.prbs7(400)
    delay = p["clock_delay"][0]
    # every point against the vectorised reckoning, and the vectorised one against the literal one here
    v = mh.slicer_v(p, 12, t, bits)
    fac = bench_factor(p, t, delay)
    ok = off_ties(p, 12, t)
    assert np.sum(~ok) <= 12000 / 62.5 + 1                 # at most one instant at each window's edge
    assert np.max(np.abs(x - v * fac)[ok]) < TOL
    picks = [k for k in list(range(0, 12001, 59)) + list(range(1100, 1400, 3)) if ok[k]]   # and the first bits'
    want = np.array([literal_x(p, 12, t[k], bits, delay) for k in picks])
    assert np.max(np.abs(x[picks] - want)) < TOL
    assert np.max(np.abs(want - (v * fac)[picks])) < TOL
    # each term counts: the window products and the clock load each move x by millivolts (so a term left out,
    # doubled or of the wrong sign misses by far more than the tolerance); the products at the run's start,
    # where the window's first bits do not exist yet, are not the full window's
    vt = mh.volterra(p, 12, t, bits)
    assert np.max(np.abs(vt * fac)) > 3e-3
    assert np.max(np.abs(v * (fac - 1.0))) > 2e-3
    early = (t > 1.1e-9) & (t < 1.45e-9)
    assert np.max(np.abs(vt[early])) > 1e-4


def test_frontend_bit_file_and_delay_known_answer(binary, tmp_path, prbs_run):
    p = mh.read(mh.SYNTH)
    rng = np.random.default_rng(7)
    bits = [int(b) for b in rng.integers(0, 2, 80)]
    bits[-1] = 1 - bits[-2]                   # the last bit, held after the file, unlike the one before it
    delay = p["clock_delay"][0] + 31.25e-12
    r = model_run.run_model(mh.SYNTH, tmp_path, "frontend", binary=binary, fe_cs=5, fe_start_ps=3000.0,
                            fe_stop_ps=7000.0, fe_dt_ps=2.5, fe_delay_ps=1e12 * delay, tx_bits=bits)
    got = model_run.read_frontend(r["frontend"])
    assert r["fe_points"] == 1601 and r["fe_tx_bits"] == 80 and r["fe_prbs"] == 0
    assert r["fe_delay_ps"] == pytest.approx(1e12 * delay) and "80 bits from" in got["header"]
    t, x = got["t"], got["x"]
    assert t[1] - t[0] == pytest.approx(2.5e-12)
    held = np.array(bits + [bits[-1]] * 200)
    want = mh.slicer_v(p, 5, t, held) * bench_factor(p, t, delay)
    ok = off_ties(p, 5, t)
    assert np.max(np.abs(x - want)[ok]) < TOL
    picks = [k for k in range(0, 1601, 23) if ok[k]]
    assert max(abs(x[k] - literal_x(p, 5, t[k], bits, delay)) for k in picks) < TOL
    # the clocks 31.25 ps later move the load's factor: the set's own delay would miss by millivolts
    other = mh.slicer_v(p, 5, t, held) * bench_factor(p, t, p["clock_delay"][0])
    assert np.max(np.abs(other - want)) > 1e-3
    # after the file's end (bit 80 at 5 ns) the last bit is held: a swing to the other level would show
    late = t > 6.0e-9
    flipped = held.copy()
    flipped[80:] = 1 - flipped[80:]
    assert np.max(np.abs(mh.slicer_v(p, 5, t[late], flipped) - mh.slicer_v(p, 5, t[late], held))) > 0.05


@pytest.mark.parametrize("options, match", [
    (dict(fe_start_ps=0.0, fe_stop_ps=100.0), r"needs the option fe_cs"),
    (dict(fe_cs=16, fe_start_ps=0.0, fe_stop_ps=100.0), r"fe_cs = 16: an integer 0..15"),
    (dict(fe_cs=3, fe_start_ps=50.0, fe_stop_ps=50.0), r"0 <= start < stop"),
    (dict(fe_cs=3, fe_start_ps=0.0, fe_stop_ps=100.0, fe_dt_ps=0.0), r"fe_dt_ps = 0.0: a step above 0"),
    (dict(fe_cs=3, fe_start_ps=0.0, fe_stop_ps=100.0, tx_bits=[0, 1, 2]), r"a sequence of 0 and 1"),
    (dict(fe_cs=3, fe_start_ps=0.0, fe_stop_ps=100.0, rj_ui=0.01), r"option\(s\) rj_ui not taken"),
    (dict(fe_cs=3, fe_start_ps=0.0, fe_stop_ps=100.0, noise=False), r"option\(s\) noise not taken"),
])
def test_frontend_options_refused(tmp_path, options, match):
    with pytest.raises(model_run.ModelRunError, match=match):
        model_run._plusargs(mh.SYNTH, tmp_path, "frontend", options)


def test_frontend_options_only_in_their_mode(tmp_path):
    with pytest.raises(model_run.ModelRunError, match=r"option fe_cs is for mode frontend"):
        model_run._plusargs(mh.SYNTH, tmp_path, "codes", dict(fe_cs=3, codes=dict(cs=3, alpha=0, pii=0)))


def test_frontend_bad_bit_file_stops(binary, tmp_path):
    bad = tmp_path / "bits.txt"
    bad.write_text("0101 1102\n")
    with pytest.raises(model_run.ModelRunError, match=r"not 0, 1 or white space \(code 50\) after 7 bits"):
        model_run.run_model(mh.SYNTH, tmp_path / "run", "frontend", binary=binary, fe_cs=3, fe_start_ps=0.0,
                            fe_stop_ps=100.0, tx_bits=bad)


def test_frontend_file_garbled(prbs_run, tmp_path):
    lines = Path(prbs_run["frontend"]).read_text().splitlines()
    for name, text, match in [("none.txt", None, "missing"),
                              ("head.txt", "\n".join(lines[1:20]), "header line is missing"),
                              ("word.txt", "\n".join(lines[:5] + ["1e-9 x"] + lines[5:9]), "not `t x`"),
                              ("back.txt", "\n".join(lines[:5] + [lines[2]] + lines[5:9]), "do not rise"),
                              ("empty.txt", lines[0], "no point")]:
        if text is not None:
            (tmp_path / name).write_text(text + "\n")
        with pytest.raises(model_run.ModelRunError, match=match):
            model_run.read_frontend(tmp_path / name)
