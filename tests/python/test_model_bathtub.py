"""The model's bathtub (mode bathtub) against an independent numpy reckoning, and its openings and file.

Known answers: on the synthetic parameter set with a known input noise and random jitter, the BER at phase
offsets of both signs, after a 1 alone, and at threshold offsets of both signs about each latch's threshold,
against sum Q(s / sigma) with sigma^2 = noise^2 + rj^2 F^2 sum_n p'(t - n ui)^2 over one whole period of the
pattern (docs/model.md, section Bathtub; x the slicer input with the window products and F the clock load's
factor of the unmoved instant, the thresholds at the latches' inputs, model_helpers); tight enough (0.02
decades) to catch a factor of 2 on the noise or the jitter, a swapped sign of an offset or the threshold of the
wrong latch. The openings on curves with known edges, in
both orders; a missing figure, a rate that is not one and a garbled file fail with a clear error.
"""

import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "python"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from stabaud import model_run  # noqa: E402
import model_helpers as mh  # noqa: E402

SIGMA = 0.012            # V rms: a noise that puts the synthetic set's rates where a comparison can see them
CODES = dict(cs=13, alpha=25, pii=10)


@pytest.fixture(scope="module")
def noisy(tmp_path_factory):
    path = tmp_path_factory.mktemp("bt") / "noisy.txt"
    text = []
    for line in mh.SYNTH.read_text().splitlines():
        if line.startswith("noise_rms_cs "):
            line = "noise_rms_cs 16 " + " ".join([f"{SIGMA:g}"] * 16)
        text.append(line)
    path.write_text("\n".join(text) + "\n")
    return path


def q(v):
    return 0.5 * math.erfc(v / math.sqrt(2))


def slope_sq(p, cs, t):
    """sum_n p'(t - n ui)^2 at each instant: the slope of the segment of each bit's pulse, launches at n ui."""
    ui, dt = p["ui"][0], p["pulse_dt"][0]
    pulse = p[f"pulse_cs{cs}"]
    g2 = np.zeros(t.shape)
    n_hi = np.floor(t / ui).astype(int)
    for back in range(int(len(pulse) * dt / ui) + 2):
        n = n_hi - back
        i = np.floor((t - n * ui) / dt).astype(int)
        ok = (n >= 0) & (i >= 0) & (i < len(pulse) - 1)
        ii = np.clip(i, 0, len(pulse) - 2)
        g2 += np.where(ok, ((pulse[ii + 1] - pulse[ii]) / dt) ** 2, 0.0)
    return g2


def reckon(p, cs, alpha, pii, sigma, rj_ui, offset_ps=0.0, thr_mv=0.0, after=None):
    """Mean of Q(s / sigma_eff) over one whole period (127 latch cycles, 508 decisions) with every instant
    moved by offset_ps (with its clocks: the clock load's factor of the unmoved instant) and each latch's
    threshold by thr_mv; after = 0 or 1: only the decisions after that bit."""
    ui = p["ui"][0]
    t0 = mh.instants(p, pii, 127)
    t = t0 + offset_ps * 1e-12
    bits = mh.prbs7(int(t.max() / ui) + 64)
    fm = mh.clock_factor(p, pii, t0)
    x = mh.slicer_v(p, cs, t, bits) * fm
    pulse = p[f"pulse_cs{cs}"]
    tc = np.argmax(pulse) * p["pulse_dt"][0]
    n0 = math.floor((t0[0] - tc + ui / 2) / ui)
    phase = t0[0] - n0 * ui - tc
    n = np.floor((t0 - tc - phase + ui / 2) / ui).astype(int)
    b, prev = bits[n], bits[n - 1]
    ta = float(mh.threshold(p, alpha * p["dac_step"][0]))
    thr = np.where(prev == 1, ta, -ta) + thr_mv * 1e-3
    s = np.where(b == 1, x - thr, thr - x)
    sig = np.sqrt(sigma ** 2 + (rj_ui * ui) ** 2 * fm ** 2 * slope_sq(p, cs, t))
    keep = np.ones(s.shape, bool) if after is None else prev == after
    return float(np.mean([q(v) for v in (s / sig)[keep]]))


def decades(got, want):
    return abs(math.log10(max(got, 1e-300)) - math.log10(max(want, 1e-300)))


@pytest.fixture(scope="module")
def run(binary, noisy, tmp_path_factory):
    return model_run.run_model(noisy, tmp_path_factory.mktemp("btrun"), "bathtub", binary=binary, codes=CODES,
                               rj_ui=0.01)


def test_phase_bathtub_known_answer(run):
    p = mh.read(mh.SYNTH)
    assert run["bt_decisions_phase"] >= 1016 and run["assert_failures"] == 0
    assert run["bt_noise_mv"] == pytest.approx(1e3 * SIGMA) and run["bt_rj_ui"] == pytest.approx(0.01)
    # the decisions themselves noise-free at the trained instant: no error counted
    assert run["errors"] == 0
    checked = 0
    for off in (-20, -14, -9, -4, 0, 5, 11, 16, 22):
        want = reckon(p, **CODES, sigma=SIGMA, rj_ui=0.01, offset_ps=off)
        name = f"bt_ph_{'m' if off < 0 else 'p'}{abs(off):02d}"
        if 1e-250 < want < 0.4:
            assert decades(run[name], want) < 0.02, (name, run[name], want)
            checked += 1
        want1 = reckon(p, **CODES, sigma=SIGMA, rj_ui=0.01, offset_ps=off, after=1)
        name1 = f"bt_ph1_{'m' if off < 0 else 'p'}{abs(off):02d}"
        if 1e-250 < want1 < 0.4:
            assert decades(run[name1], want1) < 0.02, (name1, run[name1], want1)
    assert checked >= 5
    # a curve that is not symmetric about the trained instant, so that a swapped sign of the offset shows (0.58
    # decades apart at -16 and +16 ps on the synthetic set, against the 0.02 that each point is held to)
    c = model_run.bathtub_curves(run)
    lo, hi = c["ber_phase"][c["phase_ps"] == -16][0], c["ber_phase"][c["phase_ps"] == 16][0]
    assert decades(lo, hi) > 0.3


def test_threshold_bathtub_known_answer(run):
    p = mh.read(mh.SYNTH)
    checked = 0
    for v in (-60, -30, -10, 0, 14, 40, 70):
        for after in (0, 1):
            want = reckon(p, **CODES, sigma=SIGMA, rj_ui=0.01, thr_mv=v, after=after)
            name = f"bt_th{after}_{'m' if v < 0 else 'p'}{abs(v):03d}"
            if 1e-250 < want < 0.4:
                assert decades(run[name], want) < 0.02, (name, run[name], want)
                checked += 1
    assert checked >= 8


def test_noise_and_jitter_each_count(binary, noisy, tmp_path, run):
    # the jitter alone (no noise): its known answer at 0.02 UI rms, decades away from 0.01 UI rms (a factor of 2)
    p = mh.read(mh.SYNTH)
    r2 = model_run.run_model(noisy, tmp_path, "bathtub", binary=binary, codes=CODES, rj_ui=0.02, noise=False)
    assert r2["bt_noise_mv"] == 0
    checked = 0
    for off in (-22, -20, -18, 18, 20, 22):
        name = f"bt_ph_{'m' if off < 0 else 'p'}{abs(off):02d}"
        want2 = reckon(p, **CODES, sigma=0.0, rj_ui=0.02, offset_ps=off)
        want1 = reckon(p, **CODES, sigma=0.0, rj_ui=0.01, offset_ps=off)
        if 1e-250 < want2 < 0.4:
            assert decades(r2[name], want2) < 0.02, (name, r2[name], want2)
            assert decades(want1, want2) > 1.0, name
            checked += 1
    assert checked >= 2
    # with the noise, the jitter still counts: 0.02 against 0.01 UI rms at the eye's edge
    r3 = model_run.run_model(noisy, tmp_path / "both", "bathtub", binary=binary, codes=CODES, rj_ui=0.02)
    assert decades(r3["bt_ph_m14"], reckon(p, **CODES, sigma=SIGMA, rj_ui=0.02, offset_ps=-14)) < 0.02
    assert decades(r3["bt_ph_m14"], run["bt_ph_m14"]) > 0.15
    # without the noise and with no jitter the rate is 0 or 1 a decision: 0 inside the eye
    r0 = model_run.run_model(noisy, tmp_path / "quiet", "bathtub", binary=binary, codes=CODES, rj_ui=0.0,
                             noise=False)
    assert r0["bt_noise_mv"] == 0 and r0["bt_ph_p00"] == 0 and r0["bt_th1_p000"] == 0
    assert r0["bt_ph_m40"] > 0.1


def test_openings_known_edges():
    x = np.arange(-10.0, 10.5, 1.0)
    # log10 BER = -20 + 2 x right of 0, -20 - 4 x left of it: 1e-12 at -2 and +4, 1e-6 at -3.5 and +7
    ber = np.minimum(1.0, 10.0 ** np.where(x >= 0, -20 + 2 * x, -20 - 4 * x))
    w, left, right, at_lo, at_hi = model_run.openings(x, ber, 1e-12)
    assert (w, left, right, at_lo, at_hi) == pytest.approx((6.0, -2.0, 4.0, False, False))
    assert model_run.openings(x, ber, 1e-6)[:3] == pytest.approx((10.5, -3.5, 7.0))
    # the mirror image: the edges swap sides
    assert model_run.openings(x, ber[::-1], 1e-12)[:3] == pytest.approx((6.0, -4.0, 2.0))
    # two open ranges: the wider wins, in either order
    two = np.where(np.abs(x + 6) <= 1, 1e-15, np.where(np.abs(x - 4) <= 3, 1e-15, 0.5))
    assert model_run.openings(x, two, 1e-12)[0] > 6.0 and model_run.openings(x, two, 1e-12)[1] > 0
    assert model_run.openings(x, two[::-1], 1e-12)[2] < 0
    # nothing open: width 0
    assert model_run.openings(x, np.full(x.shape, 0.5), 1e-6) == (0.0, None, None, False, False)
    # a range that reaches the grid's end says so
    assert model_run.openings(x, np.where(x < 0, 1e-20, 0.5), 1e-12)[3] is True


@pytest.mark.parametrize("bad", [
    dict(x=[0, 1, 2], ber=[0.1, 0.2]),
    dict(x=[0, 2, 1], ber=[0.1, 1e-9, 0.1]),
    dict(x=[0, 1, 2], ber=[0.1, float("nan"), 0.1]),
    dict(x=[0, 1, 2], ber=[0.1, 1.5, 0.1]),
])
def test_openings_refuse_garbled_input(bad):
    with pytest.raises(model_run.ModelRunError):
        model_run.openings(bad["x"], bad["ber"], 1e-12)


def test_bathtub_openings_and_scan_end(run):
    o = model_run.bathtub_openings(run, 62.5e-12)
    assert 0 < o["hopen_1e12_ps"] < o["hopen_1e6_ps"] < 62.5
    assert o["hopen_1e6_ui"] == pytest.approx(o["hopen_1e6_ps"] / 62.5)
    assert 0 < o["vopen_1e12_mv"] < o["vopen_1e6_mv"]
    assert o["vopen_1e6_mv"] == min(o["vopen_1e6_after1_mv"], o["vopen_1e6_after0_mv"])
    # a curve still open at the end of the scan is refused
    open_end = dict(run)
    for name in model_run.BT_PHASE:
        open_end[name] = 0.0
    with pytest.raises(model_run.ModelRunError, match="end of its scan"):
        model_run.bathtub_openings(open_end, 62.5e-12)


def test_missing_or_garbled_figures_fail(run):
    text = run["log"].read_text().split("\n", 1)[1]
    figures, _, _ = model_run.parse_output(text, "bathtub")
    assert figures["bt_ph_p00"] == run["bt_ph_p00"]
    cut = "\n".join(line for line in text.splitlines() if not line.startswith("bt_th0_m120 "))
    with pytest.raises(model_run.ModelRunError, match="bt_th0_m120"):
        model_run.parse_output(cut, "bathtub")
    with pytest.raises(model_run.ModelRunError, match="not a probability"):
        model_run.bathtub_curves({**run, "bt_ph_m05": 1.5})
    with pytest.raises(model_run.ModelRunError, match="needs the option codes"):
        model_run._plusargs(mh.SYNTH, Path("."), "bathtub", {})


def test_csv_round_trip_and_garbled_file(run, tmp_path):
    path = model_run.write_bathtub_csv(tmp_path / "bathtub.csv", run, "synthetic set, test", 62.5e-12)
    back = model_run.read_bathtub_csv(path)
    c = model_run.bathtub_curves(run)
    for key in ("phase_ps", "ber_phase", "ber_phase_after1", "thr_mv", "ber_thr_after1", "ber_thr_after0"):
        assert np.allclose(back[key], c[key], rtol=1e-5, atol=0), key
    assert back["meta"]["rj_ui"] == pytest.approx(0.01) and back["meta"]["alpha"] == 25
    assert back["title"] == "synthetic set, test"
    lines = path.read_text().splitlines()
    (tmp_path / "cut.csv").write_text("\n".join(lines[:3] + lines[10:12]) + "\n")   # no threshold rows
    with pytest.raises(model_run.ModelRunError, match="no phase or no threshold"):
        model_run.read_bathtub_csv(tmp_path / "cut.csv")
    (tmp_path / "bad.csv").write_text("\n".join(lines[:5] + ["phase,3,x,1,"] + lines[5:]) + "\n")
    with pytest.raises(model_run.ModelRunError, match="not numbers"):
        model_run.read_bathtub_csv(tmp_path / "bad.csv")
    (tmp_path / "nometa.csv").write_text("\n".join([lines[0], "# rj_ui 0.01"] + lines[2:]) + "\n")
    with pytest.raises(model_run.ModelRunError, match="noise_mv"):
        model_run.read_bathtub_csv(tmp_path / "nometa.csv")
    with pytest.raises(model_run.ModelRunError, match="missing"):
        model_run.read_bathtub_csv(tmp_path / "none.csv")


def test_lane_bench_bathtub(tmp_path, binary):
    # the lane bench's part: on a folder laid out as model_codes leaves it, the four openings, the curves'
    # file and the openings' details; no parameter file, a clear failure
    import importlib.util
    spec = importlib.util.spec_from_file_location("lane_bench", Path(__file__).resolve().parents[2] / "benches" /
                                                  "lane.py")
    lane = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(lane)
    env = {"dir": tmp_path, "corner": "tt", "gbps": 16.0, "wscale": 1.0}
    codes = dict(cs=13, alpha=25, pii=10, piq=26, pia=10, dlev=0, dlev_neg=0)
    with pytest.raises(lane.LaneError, match="parameter file"):
        lane.model_bathtub(env, codes)
    (tmp_path / "blockruns").mkdir()
    (tmp_path / "blockruns" / "model_params_tt.txt").write_text(mh.SYNTH.read_text())
    # the model build that model_codes leaves in the run's folder: without it, a clear failure
    with pytest.raises(lane.LaneError, match="model build"):
        lane.model_bathtub(env, codes)
    (tmp_path / "model_build").mkdir()
    shutil.copy2(binary, tmp_path / "model_build" / model_run.BINARY)
    got = lane.model_bathtub(env, codes)
    assert sorted(got) == ["hopen_1e12_ps", "hopen_1e6_ps", "vopen_1e12_mv", "vopen_1e6_mv"]
    assert 0 < got["hopen_1e12_ps"] < got["hopen_1e6_ps"] < 62.5
    back = model_run.read_bathtub_csv(tmp_path / "bathtub.csv")
    assert back["meta"]["rj_ui"] == pytest.approx(0.01) and back["meta"]["ui_ps"] == pytest.approx(62.5)
    assert "model bathtub at tt" in back["title"]
    assert "hopen_1e12_range" in (tmp_path / "bathtub_openings.txt").read_text()


def test_plot_draws_a_bathtub_file(run, tmp_path):
    import importlib.util
    spec = importlib.util.spec_from_file_location("plot_bathtub", Path(__file__).resolve().parents[2] / "scripts" /
                                                  "plot_bathtub.py")
    plot = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(plot)
    csv = model_run.write_bathtub_csv(tmp_path / "bathtub.csv", run, "synthetic set, test", 62.5e-12)
    scan = tmp_path / "scan.csv"
    scan.write_text("# test\n" + ",".join(plot.SCAN_COLUMNS) + "\n-6,4,-23.4,-24,-23,14,5,14,3,28,0\n"
                    "0,10,0.1,0,0.4,13,0,15,0,28,0\n")
    out = plot.plot(csv, tmp_path / "bt.png", transistor=scan, noisefree=csv, run="test run")
    assert out.is_file() and out.stat().st_size > 10000
    (tmp_path / "cut.csv").write_text("\n".join(csv.read_text().splitlines()[:2]) + "\n")
    with pytest.raises(model_run.ModelRunError):
        plot.plot(tmp_path / "cut.csv", tmp_path / "no.png")


def test_without_jitter_it_is_the_codes_estimate(binary, noisy, tmp_path):
    # with no jitter, the rate at the trained instant is mode codes' ber_est over noise-free decisions: the same
    # sum of Q(s / noise) over the same decisions, reckoned by the other mode
    bt = model_run.run_model(noisy, tmp_path / "bt", "bathtub", binary=binary, codes=CODES, rj_ui=0.0)
    cd = model_run.run_model(noisy, tmp_path / "codes", "codes", binary=binary, codes=CODES, bits=508 * 40,
                             noise=False)
    assert cd["ber_est"] > 1e-200
    assert bt["bt_ph_p00"] == pytest.approx(cd["ber_est"], rel=1e-3)
    assert bt["bt_rj_ui"] == 0
