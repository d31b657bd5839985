"""The model's measurements in mode codes against an independent reckoning from the same parameter file.

Known answers: the DFE-conditioned eye, its two halves, the four margins to +-alpha, the eye scan and the
statistical error-rate estimate, at codes that put the Q interpolator across its wrap, with alpha non-zero,
and at the drift ramp's start, middle and end (every item from block runs between its unequal ends, the ends
swapped at the share's complement); tight enough (0.05 mV, 0.5 % on the rate) to catch a factor of 2 on a step,
a swapped clock edge (pi_delay_p for pi_delay_n) or a swapped sign of alpha. The slicer input holds the window
products and the clock load's factor and the thresholds are the latches' at their inputs (model_helpers); the
threshold reckoned in the test from the synthetic table in three of its segments, and the new items' ramp ends at a share.
"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "python"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from stabaud import model_run  # noqa: E402
import model_helpers as mh  # noqa: E402

BITS = 508 * 40      # whole periods of PRBS7 against the four phases


def run_codes(binary, tmp_path, params, **kw):
    codes = {k: kw.pop(k) for k in ("cs", "alpha", "pii") if k in kw}
    return model_run.run_model(params, tmp_path, "codes", binary=binary, codes=codes, bits=BITS, noise=False,
                               **kw)


CASES = [dict(cs=15, alpha=0, pii=8), dict(cs=12, alpha=20, pii=60), dict(cs=9, alpha=35, pii=27)]


@pytest.mark.parametrize("case", CASES)
def test_eye_and_margins_known_answer(binary, tmp_path, case):
    p = mh.read(mh.SYNTH)
    want = mh.figures(p, case["cs"], case["alpha"], case["pii"])
    got = run_codes(binary, tmp_path, mh.SYNTH, **case)
    assert got["bits"] == BITS
    for name, value in want.items():
        assert got[name] == pytest.approx(value, abs=0.05), name
    assert got["alpha_mv"] == pytest.approx(2.0 * case["alpha"], abs=1e-3)
    assert got["assert_failures"] == 0


def test_eye_scan_known_answer(binary, tmp_path):
    p = mh.read(mh.SYNTH)
    got = run_codes(binary, tmp_path, mh.SYNTH, cs=14, alpha=10, pii=5)
    for off in (-10, -7, -1, 0, 3, 10):
        want = mh.figures(p, 14, 10, 5, offset=off * 1e-12)["eye_mv"]
        name = f"eye_scan_m{-off:02d}_mv" if off < 0 else f"eye_scan_p{off:02d}_mv"
        assert got[name] == pytest.approx(want, abs=0.05), name
    # a scan that is not flat, so that a swapped sign of the offset would show
    assert abs(got["eye_scan_m10_mv"] - got["eye_scan_p10_mv"]) > 5.0


def swapped_ends(tmp_path):
    """The synthetic set with every _start item's values and its _end item's swapped (and drift_vdd, drift_temp)."""
    items = {line.split(" ", 1)[0]: line for line in mh.SYNTH.read_text().splitlines() if not line.startswith("#")}
    out = []
    for line in mh.SYNTH.read_text().splitlines():
        name = line.split(" ", 1)[0]
        if name.endswith("_start"):
            line = name + " " + items[name[:-6] + "_end"].split(" ", 1)[1]
        elif name.endswith("_end"):
            line = name + " " + items[name[:-4] + "_start"].split(" ", 1)[1]
        elif name in ("drift_vdd", "drift_temp"):
            n, count, a, b = line.split()
            line = f"{n} {count} {b} {a}"
        out.append(line)
    path = tmp_path / "swapped.txt"
    path.write_text("\n".join(out) + "\n")
    return path


@pytest.mark.parametrize("share", [0.0, 0.5, 1.0])
def test_drift_share_known_answer(binary, tmp_path, share):
    """Every item from block runs at the share: eye, margins (the ends' latch offsets), alpha (the ends' DAC
    step) and the sampling instant against the moved main cursor, against the reckoning from the ends alone."""
    p = mh.read(mh.SYNTH)
    want = mh.figures(p, 15, 10, 8, share=share)
    got = run_codes(binary, tmp_path / "a", mh.SYNTH, cs=15, alpha=10, pii=8, drift_share=share)
    assert got["drift_share"] == pytest.approx(share)
    for name, value in want.items():
        assert got[name] == pytest.approx(value, abs=0.05), name
    # the ends differ from the corner and from each other, and the middle from both ends: a share that took
    # the corner's items, the wrong end or an end for the middle would miss by more than the tolerance
    others = [mh.figures(p, 15, 10, 8, share=f) for f in (0.0, 1.0) if f != share]
    if share != 0.5:
        others.append(mh.figures(p, 15, 10, 8))
    for other in others:
        for name in ("eye_mv", "margin_mv", "alpha_mv", "sample_phase_ps"):
            assert abs(want[name] - other[name]) > 0.2, name
    # both directions: the set with its ends swapped gives the same figures at the share's complement
    back = run_codes(binary, tmp_path / "b", swapped_ends(tmp_path), cs=15, alpha=10, pii=8, drift_share=1.0 - share)
    for name in want:
        assert back[name] == pytest.approx(got[name], abs=1e-3), name


def test_ber_estimate_known_answer(binary, tmp_path):
    p = mh.read(mh.SYNTH)
    noisy = tmp_path / "noisy.txt"
    sigma = 0.040
    text = []
    for line in mh.SYNTH.read_text().splitlines():
        if line.startswith("noise_rms_cs "):
            line = "noise_rms_cs 16 " + " ".join([f"{sigma:g}"] * 16)
        text.append(line)
    noisy.write_text("\n".join(text) + "\n")
    want = mh.figures(p, 13, 25, 10, sigma=sigma)["ber_est"]
    got = run_codes(binary, tmp_path, noisy, cs=13, alpha=25, pii=10)
    assert want > 1e-5           # a rate that the comparison can see
    assert got["ber_est"] == pytest.approx(want, rel=5e-3)
    # the noise does not enter the decisions here (noise=False): no counted error with an open eye
    assert got["errors"] == 0


def test_misplaced_thresholds_count_errors(binary, tmp_path):
    # pii 0 at alpha 0 leaves a margin below zero on the synthetic set: the model's comparison must see errors
    p = mh.read(mh.SYNTH)
    want = mh.figures(p, 15, 0, 0)
    assert want["margin_mv"] < 0
    got = run_codes(binary, tmp_path, mh.SYNTH, cs=15, alpha=0, pii=0)
    assert got["margin_mv"] == pytest.approx(want["margin_mv"], abs=0.05)
    assert got["errors"] > 0


def test_phase_step_moves_the_instants(binary, tmp_path):
    # a step of the bench clocks by +6 ps from the first bit: every instant 6 ps later (not earlier)
    p = mh.read(mh.SYNTH)
    got = run_codes(binary, tmp_path, mh.SYNTH, cs=14, alpha=10, pii=5, step_ps=6.0, step_bit=0)
    want = mh.figures(p, 14, 10, 5, offset=6e-12)
    assert got["eye_mv"] == pytest.approx(want["eye_mv"], abs=0.05)
    assert got["margin_mv"] == pytest.approx(want["margin_mv"], abs=0.05)
    assert abs(want["eye_mv"] - mh.figures(p, 14, 10, 5, offset=-6e-12)["eye_mv"]) > 3.0


def test_sinusoidal_jitter_amplitude(binary, tmp_path):
    # held codes and 0.2 UIpp of jitter at 40 MHz: each bit's instant moves against its launch by up to
    # +-0.1 UI, so the eye is the scan's worst over +-0.1 UI (the neighbours move with it: 1.6 % of the
    # amplitude a bit at 40 MHz); a jitter of 0.2 UI peak (a factor of 2) would give the worst over +-0.2 UI
    p = mh.read(mh.SYNTH)
    ui = p["ui"][0]
    got = run_codes(binary, tmp_path, mh.SYNTH, cs=14, alpha=10, pii=5, sj_uipp=0.2, sj_mhz=40.0)
    scan = [mh.figures(p, 14, 10, 5, offset=d)["eye_mv"] for d in (k * 0.1 * ui / 20 for k in range(-20, 21))]
    wide = [mh.figures(p, 14, 10, 5, offset=d)["eye_mv"] for d in (-0.2 * ui, 0.2 * ui)]
    assert got["eye_mv"] == pytest.approx(min(scan), abs=1.0)
    assert min(wide) < min(scan) - 5.0


def synthetic_threshold_mv(code):
    """The synthetic set's +alpha threshold at its latch's input, reckoned here (model/synth_params.py): T(v) = 0.3 mV +
    v (1 - 0.05 v / v_127) at the DAC's outputs v at codes 0, 16, .., 112, 127 (2 mV a code), linear between,
    less T(0)."""
    def t_mv(c):
        v = 2.0 * c
        return 0.3 + v * (1.0 - 0.05 * v / 254.0)
    points = [0, 16, 32, 48, 64, 80, 96, 112, 127]
    k = max(i for i in range(len(points) - 1) if points[i] <= code)
    lo, hi = points[k], points[k + 1]
    return t_mv(lo) + (code - lo) / (hi - lo) * (t_mv(hi) - t_mv(lo)) - t_mv(0)


@pytest.mark.parametrize("alpha", [10, 40, 121])
def test_threshold_known_answer(binary, tmp_path, alpha):
    p = mh.read(mh.SYNTH)
    got = model_run.run_model(mh.SYNTH, tmp_path, "codes", binary=binary, codes=dict(cs=12, alpha=alpha, pii=8),
                              bits=2000, noise=False)
    want = synthetic_threshold_mv(alpha)
    assert got["alpha_mv"] == pytest.approx(2.0 * alpha, abs=1e-3)
    assert got["alpha_thr_mv"] == pytest.approx(want, abs=2e-3)
    assert got["alpha_thr_mv"] == pytest.approx(1e3 * mh.threshold(p, 2e-3 * alpha), abs=2e-3)
    # compressive, and T(0) taken off: a threshold equal to the DAC's output, or T(v) itself, would miss
    assert 2.0 * alpha - want > 0.1
    assert abs(got["alpha_thr_mv"] - (want + 0.3)) > 0.25


def test_front_end_items_at_a_share(binary, tmp_path):
    """The ramp ends of the window products, their centres and the threshold table at a share (0.25): eye,
    margins and threshold against the reckoning from the ends; the same share with the corner's new items
    would miss (alpha 60, where the tables' compression differs by 0.18 mV)."""
    share = 0.25
    p = mh.read(mh.SYNTH)
    want = mh.figures(p, 10, 60, 12, share=share)
    got = run_codes(binary, tmp_path, mh.SYNTH, cs=10, alpha=60, pii=12, drift_share=share)
    assert got["drift_share"] == pytest.approx(share)
    for name, value in want.items():
        assert got[name] == pytest.approx(value, abs=0.05), name
    assert got["alpha_thr_mv"] == pytest.approx(want["alpha_thr_mv"], abs=2e-3)
    corner = dict(mh.at_share(p, share))
    for name in ("vt_cs10", "vt_t0_cs", "latch_thr_ref", "latch_thr"):
        corner[name] = p[name]
    other = mh.figures(corner, 10, 60, 12)
    assert abs(other["alpha_thr_mv"] - want["alpha_thr_mv"]) > 0.1
    assert max(abs(other[n] - want[n]) for n in ("eye_mv", "eye_after0_mv", "eye_after1_mv")) > 0.2
