"""The model bench (benches/model.py): with fake model runs (the model's own tests run it), its figures, their
order and the worst-of-two picks in both orders, the losses of lock counted and said with their cause and time,
the order of its block runs and model runs (the corner's set, the drift set made from the trained Cs and its
neighbours, the drift runs on it), at most MAX_RUNS runs at once, and a training that does not end in done; with
the real model, a garbled parameter file or a missing SIGNOFF_DIR makes it exit non-zero with no figure line on
either stream (sign-off reads `name=value` lines on stderr too), and a training that fails gives failing
figures."""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from stabaud import measure, model_run  # noqa: E402
import model_helpers as mh  # noqa: E402

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S+)\s*$")


# s, a guard against a hung bench (the test waits for its exit; a bench still running then fails the test): these
# runs stop at a garbled file or a training that fails at 200 us of link time, each model run a few CPU seconds
BENCH_GUARD_S = 900


def bench(tmp_path, params, binary, env_dir=True):
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    if env_dir:
        env["SIGNOFF_DIR"] = str(tmp_path)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "model.py"), "--params", str(params),
                           "--binary", str(binary)], cwd=ROOT, env=env, capture_output=True, text=True,
                          timeout=BENCH_GUARD_S)


def test_bench_fails_on_garbled_params(tmp_path, binary):
    bad = tmp_path / "bad.txt"
    bad.write_text(mh.SYNTH.read_text().replace("dac_step 1 ", "dac_step 1 x", 1))
    r = bench(tmp_path, bad, binary)
    assert r.returncode != 0
    assert "dac_step" in r.stderr
    assert not any(FIGURE.match(line) for line in (r.stdout + r.stderr).splitlines())


def test_bench_needs_signoff_dir(tmp_path, binary):
    r = bench(tmp_path, mh.SYNTH, binary, env_dir=False)
    assert r.returncode != 0 and "SIGNOFF_DIR" in r.stderr


# ---- a training that does not end in done: figures that fail the rows, exit 0, a plain message

def quadrants_reordered(tmp_path, order=(1, 0, 3, 2)):
    """The synthetic set with the interpolator's four 16-code quadrants of every pi_delay item reordered: with
    (1, 0, 3, 2), the table of an interpolator whose second mux level takes its select inverted, where piq =
    pii + 16 always lands a UI before pii instead of a UI after it."""
    lines = []
    for line in mh.SYNTH.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("pi_delay_") and words[1] == "64":
            values = words[2:]
            values = sum((values[16 * q:16 * q + 16] for q in order), [])
            line = " ".join(words[:2] + values)
        lines.append(line)
    path = tmp_path / "quadrants_reordered.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def load_bench():
    import importlib.util
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_bench_reports_a_failed_training_as_failing_figures(tmp_path, binary):
    r = bench(tmp_path, mh.with_decision_noise(quadrants_reordered(tmp_path), tmp_path), binary)
    assert r.returncode == 0, r.stderr
    lines = [line for line in r.stdout.splitlines() if line.strip()]
    figures = {FIGURE.match(line).group(1): float(FIGURE.match(line).group(2)) for line in lines}
    # train_us at the run's limit (above the 1500 us row), never the 200 us at which ACQ timed out; no bit
    # checked in the drift ramps; no drift_errors, jtol_uipp or rj_ui, as none were measured
    # (and the trainings from the other phases, each at the run's limit; no check against transistors: --params)
    assert list(figures) == ["train_us", *(f"train_us_phase{k}" for k in range(8)), "train_us_ppm", "drift_bits",
                             "drift_bits_ppm", "train_lol_ppm"]
    assert all(figures[f"train_us_phase{k}"] == pytest.approx(2000.0) for k in range(8))
    assert figures["train_lol_ppm"] == 0                  # never in DONE: no loss of lock; and no drift_lol
    assert figures["train_us"] == pytest.approx(2000.0) and figures["train_us"] > 1500
    assert figures["train_us_ppm"] == pytest.approx(2000.0)
    assert figures["drift_bits"] == 0 and figures["drift_bits_ppm"] == 0
    assert not any(FIGURE.match(line) for line in r.stderr.splitlines())
    for what in ("train", "train at +200 ppm", "train at -200 ppm", "jtol"):
        assert f"model bench, {what}: training did not end in done: the sequencer failed at 200.0 us" in r.stderr
    assert "step 1 (ACQ) timed out" in r.stderr
    details = (tmp_path / "model_details.txt").read_text()
    assert "codes: not run (no trained codes)" in details and "FAILED" not in details
    assert "checks against transistors: not run (--params: no block runs)" in details
    assert "the corner's training did not end in done, so no ramp ends were run" in details


def test_untrained_message_and_refusals():
    m = load_bench()
    text = m.untrained({"done": 0, "failed": 1, "fail_step": 3, "link_us": 751.434}, "drift")
    assert "failed at 751.4 us" in text and "step 3 (SETTLE)" in text and "=" not in text
    text = m.untrained({"done": 0, "failed": 0, "fail_step": 0, "link_us": 2000.004}, "train")
    assert "had not ended when the run stopped at 2000.0 us" in text
    with pytest.raises(m.ModelBenchError, match="before its limit"):
        m.untrained({"done": 0, "failed": 0, "fail_step": 0, "link_us": 350.0}, "train")
    with pytest.raises(m.ModelBenchError, match="not a step"):
        m.untrained({"done": 0, "failed": 1, "fail_step": 7, "link_us": 200.0}, "train")
    with pytest.raises(m.ModelBenchError, match="not a step"):
        m.untrained({"done": 0, "failed": 1, "link_us": 200.0}, "train")


def test_check_run_refuses_assertions_before_the_training_state():
    m = load_bench()
    done = {"done": 1, "failed": 0, "fail_step": 0, "link_us": 400.0, "assert_failures": 0, "assertions": []}
    assert m.check_run(done, "train") is True
    for state in (done, {**done, "done": 0, "failed": 1, "fail_step": 1}):
        bad = {**state, "assert_failures": 1, "assertions": ["ASSERTION a_x failed at 1.0 us: y"]}
        with pytest.raises(m.ModelBenchError, match="assertion failure"):
            m.check_run(bad, "train")


# ---- fake runs: the bench's flow and figures

CODES = {"cs": 7, "alpha": 40, "pii": 10, "piq": 26, "pia": 14, "dlev": 80, "dlev_neg": 0}


NO_LOL = {"lol": 0, "lol_count": 0, "lol_causes": 0, "lol_first_us": -1.0}


def trained(train_us, **extra):
    return {"done": 1, "failed": 0, "fail_step": 0, "train_us": train_us, "link_us": train_us + 4.1,
            "assert_failures": 0, "assertions": [], "notes": [], **CODES, **NO_LOL, "cpu_s": 2.5, **extra}


def failed_acq():
    return {"done": 0, "failed": 1, "fail_step": 1, "link_us": 200.0, "assert_failures": 0, "assertions": [],
            "notes": [], **CODES, **NO_LOL, "trace": Path("model_train_trace.txt")}


def drift_run(errors, bits, span_pii=5, down=False, margin=41.5, span_dlev=3, lol=None):
    """A drift run's figures: up ends at the ramp's share 1, down at 0 (model_top's drift_share_end); lol: (count,
    causes, first_us) of the losses of lock it flagged."""
    count, causes, first = lol or (0, 0, -1.0)
    return trained(300.0, drift_errors=errors, drift_bits=bits, drift_model_errors=errors,
                   drift_model_bits=bits - 640, drift_share_end=0.0 if down else 1.0, drift_done=1, drift_span_cs=0,
                   drift_span_alpha=2, drift_span_dlev=span_dlev, drift_span_pii=span_pii,
                   drift_span_pia=span_pii + 1, drift_margin_min_mv=margin, drift_start_us=304.2,
                   lol=int(count > 0), lol_count=count, lol_causes=causes, lol_first_us=first)


JTOL = {f"jtol_{f}mhz_uipp": u for f, u in ((1, 1.5), (2, 0.9), (4, 0.62), (10, 0.6), (20, 0.55), (40, 0.58),
                                             (100, 0.52))}
JTOL.update({k.replace("_uipp", "_bits"): 262144 for k in list(JTOL)})
JTOL.update(jtol_uipp=0.55, jtol_cap_uipp=4.0, jtol_ber=1e-6, rj_ui=0.01, noise_rms_mv=1.22, latch_noise_mv=0.6,
            clock_jitter_ps_rms=0.25)


# s, how long a fake run waits for the runs that must be in flight beside it before it fails the test: a guard
# against a bench that runs them one after another (it would wait forever); the fake runs do nothing else, so the
# runs beside it arrive within milliseconds even on a loaded machine
SIDE_BY_SIDE_GUARD_S = 120


class Fake:
    """Stands in for model_run and blockruns: records each call, answers from `answers` (a function of the
    run's folder name and options), and counts the runs at once. The runs that the bench starts side by side
    (the trainings at +-PPM, jtol and, after a training that ends in done, codes; then the three drift runs) each
    wait until all of their group are in flight: a bench that ran them one at a time fails the test."""

    def __init__(self, tmp_path, answers):
        import threading
        self.tmp, self.answers, self.calls = tmp_path, answers, []
        self.lock, self.now, self.most = threading.Lock(), 0, 0
        self.arrived = threading.Condition(self.lock)
        self.corner = tmp_path / "corner.txt"
        self.drift = tmp_path / "drift.txt"
        done = answers("train", {}).get("done") == 1
        # (jtol runs before them, with the trainings that fit the set)
        self.groups = [{"train_ppm_fast", "train_ppm_slow"} | ({"codes"} if done else set()),
                       {"drift_up", "drift_down", "drift_up_ppm"}]
        self.seen = set()

    def run_model(self, params, folder, mode, **opts):
        name = Path(folder).name
        if Path(folder).parent.name == "fitting":
            # the trainings that fit the corner's set (fitted_codes): recorded apart, answered as the bench's own
            with self.lock:
                self.calls.append((f"fitting/{name}", mode, Path(params), opts))
            return {"trace": self.tmp / "trace.txt", **self.answers(name, opts)}
        with self.lock:
            self.now += 1
            self.most = max(self.most, self.now)
            self.calls.append((name, mode, Path(params), opts))
            self.seen.add(name)
            self.arrived.notify_all()
            for group in self.groups:
                if name in group and not self.arrived.wait_for(lambda: group <= self.seen,
                                                               timeout=SIDE_BY_SIDE_GUARD_S):
                    raise AssertionError(f"{name}: {sorted(group - self.seen)} never ran beside it")
            self.now -= 1
        return dict(self.answers(name, opts))

    def corner_set(self, env, folder, codes, **kw):
        self.calls.append(("corner_set", tuple(codes), kw))
        self.corner.write_text("corner\n")
        fake = self

        class Corner:
            path, simulated = self.corner, sorted({0, 8, 15} | set(codes))

            def add(self, more):
                fake.calls.append(("add", tuple(more)))
                self.simulated = sorted(set(self.simulated) | set(more))
                return self.path
        return Corner()

    def write_drift_params(self, env, folder, params, cs_codes, jobs):
        self.calls.append(("write_drift_params", Path(params), cs_codes, jobs))
        self.drift.write_text("drift\n")
        return self.drift


# the fake corner set's items that the bench reads itself (the phases' steps, the checks' cursors and thresholds)
FAKE_SET = {"ui": 62.5e-12, "cki_cross": 10e-12, "dac_step": 2e-3, **{f"pulse_cs{k}": [0.0, 0.1 + 0.01 * k, 0.02] for k in range(16)},
            "latch_thr_ref": [0.0, 0.1, 0.2], "latch_thr": [0.0, 0.11, 0.17]}
# the fake training's trace: ACQ at Cs 8, the adaptation's probes 4, 6, 5 (state column 8)
FAKE_TRACE = [(0.006, 15, 38, 0, 16, 0, 0, 0, 1, 0, 0, 0), (0.01, 8, 38, 0, 16, 0, 0, 0, 1, 0, 0, 0),
              (2.1, 4, 38, 0, 16, 0, 0, 0, 2, 0, 0, 0), (9.0, 6, 38, 0, 16, 0, 0, 0, 2, 0, 0, 0),
              (15.0, 5, 38, 0, 16, 0, 0, 0, 2, 0, 0, 0), (30.0, 5, 38, 0, 16, 0, 0, 0, 5, 1, 0, 0)]
# the fake checks: the model's front end rms 3, 5 and 4 mV off at Cs 4, 5, 6 (largest 30 mV at Cs 6), 9 mV at Cs 8;
# the latch threshold at +-8 .. codes against the fake table
FAKE_FE_RMS = {8: 9e-3, 4: 3e-3, 6: 4e-3, 5: 5e-3}
FAKE_FE_WORST = {8: -0.02, 4: 0.01, 6: 0.03, 5: -0.012}


def fake_flips(codes):
    # the latch at the fake table's threshold plus its own 2 mV offset, and 1.5 mV more at code -56
    from stabaud import front_end_fit
    out = []
    for c in codes:
        v = 2e-3 * c
        extra = 1.5e-3 if c == -56 else 0.0
        out.append((c, v, 2e-3 + float(front_end_fit.latch_threshold(FAKE_SET, v)) + extra))
    return out


def fake_checks(m, fake, monkeypatch):
    """The bench's reads of the set and the trace, and its two checks against transistors, as fakes that record
    their calls in fake.calls."""
    from stabaud import blockruns
    monkeypatch.setattr(blockruns, "read_params", lambda path: dict(FAKE_SET))
    monkeypatch.setattr(m.model_run, "read_trace", lambda path: list(FAKE_TRACE))

    def front_end_check(env, folder, params_path, binary, codes):
        fake.calls.append(("front_end_check", tuple(codes)))
        return {cs: (measure.WaveformError(rms=FAKE_FE_RMS[cs], worst=FAKE_FE_WORST[cs], at=3e-9, points=7000),
                     0.1 + 0.01 * cs) for cs in codes}
    monkeypatch.setattr(m, "front_end_check", front_end_check)

    def threshold_flips(env, folder, codes, jobs):
        fake.calls.append(("threshold_flips", tuple(codes), jobs))
        return fake_flips(codes)
    monkeypatch.setattr(blockruns, "threshold_flips", threshold_flips)


def run_fake(tmp_path, monkeypatch, answers, build=None):
    m = load_bench()
    fake = Fake(tmp_path, answers)
    from stabaud import blockruns
    # four model runs at once (8 cores' share): the groups of Fake run side by side whatever this machine's cores
    monkeypatch.setattr(m, "MAX_RUNS", 4)
    monkeypatch.setattr(m.model_run, "run_model", fake.run_model)
    monkeypatch.setattr(m.model_run, "build", build or (lambda dest: tmp_path / "Vmodel_top"))
    monkeypatch.setattr(blockruns, "environment", lambda: {"corner": "tt"})
    monkeypatch.setattr(blockruns, "corner_set", fake.corner_set)
    monkeypatch.setattr(blockruns, "write_drift_params", fake.write_drift_params, raising=False)
    fake_checks(m, fake, monkeypatch)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    import contextlib
    import io
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        code = m.main([])
    figures = {FIGURE.match(line).group(1): float(FIGURE.match(line).group(2))
               for line in out.getvalue().splitlines() if line.strip()}
    names = [FIGURE.match(line).group(1) for line in out.getvalue().splitlines() if line.strip()]
    return m, fake, code, figures, names, err.getvalue()


def answers_with(fast_us=500.0, slow_us=700.0, up=(0, 10_000_128), down=(0, 10_000_096), ppm_drift=(0, 10_000_064),
                 lols=None):
    """The fake runs' answers; lols: {run folder name: (count, causes, first_us)} of the runs that flag a loss of
    lock."""
    lols = lols or {}

    def with_lol(name, r):
        if name in lols:
            count, causes, first = lols[name]
            r.update(lol=1, lol_count=count, lol_causes=causes, lol_first_us=first)
        return r

    def answer(name, opts):
        return with_lol(name, base(name, opts))

    def base(name, opts):
        if name == "train":
            return trained(450.0, trace=Path("model_train_trace.txt"))
        if name.startswith("train_phase"):
            return trained(450.0 + int(name[-1]))
        if name == "train_ppm_fast":
            return trained(fast_us) if fast_us else failed_acq()
        if name == "train_ppm_slow":
            return trained(slow_us) if slow_us else failed_acq()
        if name == "jtol":
            return trained(460.0, **JTOL)
        if name == "codes":
            return {**CODES, "eye_mv": 150.0, "margin_mv": 60.0, "assert_failures": 0, "assertions": [],
                    "notes": [], **NO_LOL, "cpu_s": 2.5}
        if name == "drift_up":
            return drift_run(*up, span_pii=5)
        if name == "drift_down":
            return drift_run(*down, span_pii=-6, down=True, margin=38.25) if down else failed_acq()
        if name == "drift_up_ppm":
            return drift_run(*ppm_drift) if ppm_drift else failed_acq()
        raise AssertionError(name)
    return answer


def test_fake_bench_figures_and_order(tmp_path, monkeypatch):
    m, fake, code, figures, names, err = run_fake(tmp_path, monkeypatch, answers_with())
    assert code == 0, err
    assert names == [n for n in m.FIGURE_ORDER if n in names]          # printed in the bench's order
    assert figures["train_us"] == pytest.approx(450.0)
    assert figures["train_us_ppm"] == pytest.approx(700.0)
    assert figures["drift_errors"] == 0 and figures["drift_bits"] == 10_000_096
    assert figures["drift_up_span_pii"] == 5 and figures["drift_down_span_pii"] == -6
    assert figures["drift_up_margin_min_mv"] == pytest.approx(41.5)
    assert figures["drift_down_margin_min_mv"] == pytest.approx(38.25)
    assert figures["drift_lol"] == 0 and figures["drift_lol_ppm"] == 0 and figures["train_lol_ppm"] == 0
    assert figures["drift_up_lol"] == 0 and figures["drift_down_lol"] == 0
    assert figures["drift_errors_ppm"] == 0 and figures["drift_bits_ppm"] == 10_000_064
    assert figures["jtol_uipp"] == pytest.approx(0.55) and figures["rj_ui"] == pytest.approx(0.01)
    assert figures["latch_noise_mv"] == pytest.approx(0.6) and figures["clock_jitter_ps_rms"] == pytest.approx(0.25)
    assert not err.strip()
    # the order: the corner's set without the ramp's ends, the training on it, the drift set from the trained
    # Cs and its neighbours, the drift runs on the drift set, every other run on the corner's set
    assert fake.calls[0] == ("corner_set", m.FIRST_CS, {"len_cm": 20.0, "linearity": False, "jobs": m.BLOCK_JOBS})
    # the trainings on the set: the codes of their traces (15, 8, 4, 6, 5) and the drift set's (0 to one above the
    # trained Cs 7) fitted, then once more with nothing to add
    fitting = [c for c in fake.calls if c[0].startswith("fitting/") and c[1] == "train"]
    names = {"train", "train_ppm_fast", "train_ppm_slow", *(f"train_phase{k}" for k in range(1, 8))}
    assert len(fitting) == 2 * len(names) and {c[0][8:] for c in fitting} == names
    # then the jitter tolerance on the fitted set, once: the bench's own
    assert [c[:2] for c in fake.calls if c[1] == "jtol"] == [("fitting/jtol", "jtol")]
    assert fake.calls.index(next(c for c in fake.calls if c[1] == "jtol")) > fake.calls.index(fitting[-1])
    assert [c for c in fake.calls if c[0] == "add"] == [("add", (1, 2, 3, 5, 6, 7))]
    main_runs = [c for c in fake.calls[1:] if not c[0].startswith("fitting/") and c[0] != "add"]
    assert main_runs[0][:2] == ("train", "train")
    assert max(k for k, c in enumerate(fake.calls) if c[0].startswith("fitting/")) < fake.calls.index(main_runs[0])
    assert ("write_drift_params", fake.corner, list(range(9)), m.BLOCK_JOBS) in fake.calls
    runs = {c[0]: c for c in fake.calls if len(c) == 4}
    for name in ("drift_up", "drift_down", "drift_up_ppm"):
        assert runs[name][2] == fake.drift and runs[name][3]["bits"] == 10_000_000
    assert runs["drift_up"][3]["drift_dir"] == "up" and runs["drift_down"][3]["drift_dir"] == "down"
    assert runs["drift_up_ppm"][3]["drift_dir"] == "up" and runs["drift_up_ppm"][3]["ppm"] == 100.0
    assert "ppm" not in runs["drift_up"][3]
    for name in ("train", "train_ppm_fast", "train_ppm_slow", "fitting/jtol", "codes"):
        assert runs[name][2] == fake.corner
    assert runs["train_ppm_fast"][3]["ppm"] == 200.0 and runs["train_ppm_slow"][3]["ppm"] == -200.0
    assert runs["fitting/jtol"][3]["jtol_mhz"] == [1, 2, 4, 10, 20, 40, 100]
    drift_at = min(k for k, c in enumerate(fake.calls) if c[0] == "write_drift_params")
    assert all(k > drift_at for k, c in enumerate(fake.calls) if c[0].startswith("drift_"))
    assert 3 <= fake.most <= 4                                       # side by side, at most MAX_RUNS at once
    summary = json.loads((tmp_path / "model_summary.json").read_text())
    assert "jtol_100mhz_uipp" not in summary["jtol"] and summary["jtol_beyond_row"] == {"jtol_100mhz_uipp": 0.52}
    assert min(v for k, v in summary["jtol"].items() if k.endswith("mhz_uipp")) == summary["jtol"]["jtol_uipp"]
    details = (tmp_path / "model_details.txt").read_text()
    assert "train at +200 ppm: done in 500.000 us" in details and "train at -200 ppm: done in 700.000 us" in details
    assert "sigma's parts: front end 1.2200 mV rms, latch 0.6000 mV rms, clock jitter 0.2500 ps rms" in details
    assert "drift down: 0 errors in 10000096 bits, least margin 38.250 mV" in details
    assert "drift_lol: the losses of lock of the drift up and down" in details
    # each run's own CPU: fifteen runs of 2.5 s each (the seven trainings from the other phases among them)
    assert "model runs' own CPU (model_run's counts): train 2.5 s" in details and "in all 37.5 s" in details
    assert "drift_up_ppm 2.5 s" in details and "train_phase7 2.5 s" in details
    # the trainings across a UI: phase 0 the first training, the others k ui / 8 later from bit 0
    assert figures["train_us_phase0"] == pytest.approx(450.0)
    assert [figures[f"train_us_phase{k}"] for k in range(1, 8)] == pytest.approx([451.0 + k for k in range(7)])
    for k in range(1, 8):
        assert runs[f"train_phase{k}"][3]["step_ps"] == pytest.approx(k * 62.5 / 8)
        assert runs[f"train_phase{k}"][3]["step_bit"] == 0 and runs[f"train_phase{k}"][2] == fake.corner
    # the checks at the codes the training visited (ACQ's 8, then the probes 4, 6, 5): the worst rms share is
    # Cs 8's 9 mV of its 180 mV cursor (5 %), the largest difference Cs 6's 30 mV; the latch threshold 1.5 mV off
    # at code -56 (its own 2 mV offset taken out by code 0)
    assert ("front_end_check", (8, 4, 6, 5)) in fake.calls
    assert ("threshold_flips", m.THR_CHECK_CODES, m.CHECK_JOBS) in fake.calls
    assert figures["fe_err_pct"] == pytest.approx(5.0) and figures["fe_err_rms_mv"] == pytest.approx(9.0)
    assert figures["fe_err_max_mv"] == pytest.approx(30.0)
    assert figures["latch_thr_err_mv"] == pytest.approx(1.5)
    assert "latch threshold at code -56" in details and "front-end check at Cs 6" in details


@pytest.mark.parametrize("fast, slow, want", [(500.0, 700.0, 700.0), (700.0, 500.0, 700.0),
                                              (None, 500.0, 2000.0), (500.0, None, 2000.0)])
def test_fake_bench_worse_training_in_both_orders(tmp_path, monkeypatch, fast, slow, want):
    _, _, code, figures, _, err = run_fake(tmp_path, monkeypatch, answers_with(fast_us=fast, slow_us=slow))
    assert code == 0
    assert figures["train_us_ppm"] == pytest.approx(want)
    if fast is None or slow is None:
        assert "training did not end in done: the sequencer failed at 200.0 us" in err and "=" not in err


@pytest.mark.parametrize("up, down, errors, bits", [((2, 10_000_128), (3, 10_000_064), 5, 10_000_064),
                                                    ((3, 10_000_064), (2, 10_000_128), 5, 10_000_064)])
def test_fake_bench_drift_sum_and_fewer_in_both_orders(tmp_path, monkeypatch, up, down, errors, bits):
    _, _, code, figures, _, _ = run_fake(tmp_path, monkeypatch, answers_with(up=up, down=down))
    assert code == 0
    assert figures["drift_errors"] == errors and figures["drift_bits"] == bits
    assert figures["drift_up_errors"] == up[0] and figures["drift_down_bits"] == down[1]


def test_fake_bench_counts_and_says_a_loss_of_lock(tmp_path, monkeypatch):
    # the drift down flags one, cause dLev (LOL bit 18: causes 4), 107.3 us after the ramp's start; the training
    # at -200 ppm one, cause votes (2), 3.0 us after its done
    lols = {"drift_down": (1, 4, 411.5), "train_ppm_slow": (1, 2, 703.0)}
    _, _, code, figures, _, err = run_fake(tmp_path, monkeypatch, answers_with(lols=lols))
    assert code == 0
    assert figures["drift_lol"] == 2 and figures["drift_down_lol"] == 1 and figures["train_lol_ppm"] == 1
    assert figures["drift_up_lol"] == 0 and figures["drift_lol_ppm"] == 0
    assert figures["drift_errors"] == 0                   # a loss of lock with no error still fails drift_lol
    assert ("model bench, drift down: 1 loss(es) of lock flagged (LOL count), cause dLev; "
            "STATUS.lol first seen set at 411.5 us of link time, 107.3 us after the ramp's start") in err
    assert "model bench, train at -200 ppm: 1 loss(es) of lock flagged (LOL count), cause votes" in err
    assert "3.0 us after done" in err and "=" not in err


def test_lol_report_known_answer():
    m = load_bench()
    assert m.lol_report(NO_LOL, "drift up") == (0, None)
    count, text = m.lol_report({"lol_count": 3, "lol_causes": 9, "lol_first_us": 120.25}, "jtol", 100.0)
    assert count == 3 and "cause frequency, checker errors" in text and "20.2 us after done" in text


def test_fake_bench_drift_with_offset_that_does_not_train(tmp_path, monkeypatch):
    _, _, code, figures, _, err = run_fake(tmp_path, monkeypatch, answers_with(ppm_drift=None))
    assert code == 0
    assert figures["drift_bits_ppm"] == 0 and "drift_errors_ppm" not in figures
    assert figures["drift_errors"] == 0                                # the two directions still count
    assert "drift_lol" not in figures and "drift_lol_ppm" not in figures    # its losses not read in DONE
    assert "model bench, drift up at +100 ppm: training did not end in done" in err


def test_fake_bench_drift_down_that_does_not_train(tmp_path, monkeypatch):
    _, _, code, figures, _, err = run_fake(tmp_path, monkeypatch, answers_with(down=None))
    assert code == 0
    assert figures["drift_bits"] == 0 and "drift_errors" not in figures and "drift_lol" not in figures
    assert "drift_down_errors" not in figures and "drift_down_lol" not in figures
    assert figures["drift_up_errors"] == 0 and figures["drift_up_lol"] == 0
    assert figures["drift_bits_ppm"] == 10_000_064 and figures["drift_lol_ppm"] == 0
    assert "model bench, drift down: training did not end in done" in err


def test_fake_bench_untrained_corner_runs_no_ramp_ends(tmp_path, monkeypatch):
    base = answers_with()

    def answer(name, opts):
        return failed_acq() if name in ("train", "jtol") else base(name, opts)
    _, fake, code, figures, names, err = run_fake(tmp_path, monkeypatch, answer)
    assert code == 0
    assert not any(c[0] == "write_drift_params" for c in fake.calls)
    assert not any(c[0].startswith("drift_") or c[0] == "codes" for c in fake.calls)
    assert figures["train_us"] == pytest.approx(2000.0) and figures["drift_bits"] == 0
    assert figures["drift_bits_ppm"] == 0
    assert "drift_errors" not in figures and "jtol_uipp" not in figures and "drift_lol" not in figures
    details = (tmp_path / "model_details.txt").read_text()
    assert "drift: not run: the corner's training did not end in done, so no ramp ends were run" in details


@pytest.mark.parametrize("direction, share", [("drift_up", 0.0), ("drift_down", 1.0), ("drift_up_ppm", 0.9)])
def test_fake_bench_fails_on_a_ramp_at_the_wrong_end(tmp_path, monkeypatch, direction, share):
    base = answers_with()

    def answer(name, opts):
        r = base(name, opts)
        if name == direction:
            r["drift_share_end"] = share
        return r
    _, _, code, figures, _, err = run_fake(tmp_path, monkeypatch, answer)
    assert code == 1 and figures == {} and f"share of {share} only" in err


@pytest.mark.parametrize("broken", ["missing", "short", "assertion"])
def test_fake_bench_fails_on_a_broken_drift_run(tmp_path, monkeypatch, broken):
    base = answers_with()

    def answer(name, opts):
        r = base(name, opts)
        if name == "drift_down":
            if broken == "missing":
                del r["drift_span_pia"]
            elif broken == "short":
                r["drift_share_end"] = 0.5
            else:
                r["assert_failures"] = 1
                r["assertions"] = ["ASSERTION a_model_done_locked failed at 400.0 us: a slip"]
        return r
    _, _, code, figures, _, err = run_fake(tmp_path, monkeypatch, answer)
    assert code == 1 and figures == {}
    assert {"missing": "drift_span_pia not printed", "short": "share of 0.5 only (it runs to 0)",
            "assertion": "a_model_done_locked"}[broken] in err


def test_neighbours_clipped():
    m = load_bench()
    assert m.neighbours(0) == [0, 1] and m.neighbours(1) == [0, 1, 2] and m.neighbours(15) == list(range(16))
    assert m.neighbours(7) == [0, 1, 2, 3, 4, 5, 6, 7, 8] and m.neighbours(14) == list(range(16))
    for bad in (16, -1, True, 7.0, None):
        with pytest.raises(m.ModelBenchError, match="not a code"):
            m.neighbours(bad)


@pytest.mark.parametrize("cores, runs, jobs", [(8, 4, 8), (2, 1, 2), (4, 2, 4)])
def test_process_counts_follow_the_machines_cores(monkeypatch, cores, runs, jobs):
    from stabaud import signoff_env
    monkeypatch.setattr(signoff_env, "cores", lambda: cores)
    m = load_bench()
    assert (m.MAX_RUNS, m.BLOCK_JOBS) == (runs, jobs)


def test_fake_bench_builds_the_model_beside_the_block_runs(tmp_path, monkeypatch):
    import threading
    started = threading.Event()

    def build(dest):
        started.set()
        return tmp_path / "Vmodel_top"
    m = load_bench()
    fake = Fake(tmp_path, answers_with())

    def corner_set(env, folder, codes, **kw):
        # the block runs end only once the build has started beside them (a guard: a bench that builds after
        # them would leave this waiting)
        assert started.wait(SIDE_BY_SIDE_GUARD_S), "the model's build did not start beside the block runs"
        return fake.corner_set(env, folder, codes, **kw)
    from stabaud import blockruns
    monkeypatch.setattr(m, "MAX_RUNS", 4)
    monkeypatch.setattr(m.model_run, "run_model", fake.run_model)
    monkeypatch.setattr(m.model_run, "build", build)
    monkeypatch.setattr(blockruns, "environment", lambda: {"corner": "tt"})
    monkeypatch.setattr(blockruns, "corner_set", corner_set)
    monkeypatch.setattr(blockruns, "write_drift_params", fake.write_drift_params, raising=False)
    fake_checks(m, fake, monkeypatch)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    import contextlib
    import io
    with contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(io.StringIO()):
        assert m.main([]) == 0
    assert fake.calls[0][0] == "corner_set" and fake.calls[1][0].startswith("fitting/")


def test_a_jtol_run_that_reaches_an_interpolated_cs_fits_it_and_runs_again(tmp_path, monkeypatch):
    # the first jtol run's trace reaches Cs 12, which no training reached: 12 is fitted, then the trainings and
    # jtol run again, and the second jtol run (within the fitted codes) is the bench's
    base = answers_with()
    jtols = []

    def answers(name, opts):
        r = base(name, opts)
        if name == "jtol":
            jtols.append(1)
            return {**r, "trace": tmp_path / f"jtol{len(jtols)}.txt"}
        return r
    from stabaud import model_run as mr
    real = mr.trace_cs
    monkeypatch.setattr(mr, "trace_cs", lambda path: [12, 15] if Path(path).name == "jtol1.txt" else real(path))
    _, fake, code, figures, _, err = run_fake(tmp_path, monkeypatch, answers)
    assert code == 0, err
    assert [c for c in fake.calls if c[0] == "add"] == [("add", (1, 2, 3, 5, 6, 7)), ("add", (12,))]
    assert len(jtols) == 2 and figures["jtol_uipp"] == pytest.approx(0.55)
    assert len([c for c in fake.calls if c[0] == "fitting/train"]) == 3


def test_a_drift_run_that_reaches_an_interpolated_cs_fails_the_bench(tmp_path, monkeypatch):
    base = answers_with()

    def answers(name, opts):
        r = base(name, opts)
        return {**r, "trace": tmp_path / "drift_up.txt"} if name == "drift_up" else r
    from stabaud import model_run as mr
    real = mr.trace_cs
    monkeypatch.setattr(mr, "trace_cs", lambda path: [13, 15] if Path(path).name == "drift_up.txt" else real(path))
    _, fake, code, figures, _, err = run_fake(tmp_path, monkeypatch, answers)
    assert code == 1 and figures == {}
    assert "interpolated, not fitted: drift_up [13]" in err


def test_fake_bench_fails_on_a_failed_build_with_its_reason(tmp_path, monkeypatch):
    def build(dest):
        raise model_run.ModelRunError("verilator exited 1 (log model_build/build.log): %Error: model_top.sv:3")
    _, fake, code, figures, _, err = run_fake(tmp_path, monkeypatch, answers_with(), build=build)
    assert code == 1 and figures == {}
    assert "model bench failed: verilator exited 1" in err and "%Error: model_top.sv:3" in err
    assert fake.calls[0][0] == "corner_set"                         # the block runs ran beside it
    assert not any(len(c) == 4 for c in fake.calls)                 # and no model run after it


# ---- the Cs codes a training visited (for the front end's check) and the phases' steps

def trace_row(us, cs, state):
    return (us, cs, 38, 0, 16, 0, 0, 0, state, 0, 0, 0)


def test_training_codes_from_a_trace():
    m = load_bench()
    rows = [trace_row(0.006, 15, 1), trace_row(0.01, 8, 1), trace_row(2.1, 4, 2), trace_row(9.0, 6, 2),
            trace_row(15.0, 5, 2), trace_row(20.0, 4, 2), trace_row(30.0, 4, 3), trace_row(32.0, 4, 5)]
    # the Cs at ACQ's end (not the adaptation's reset value before INIT), then the probes in order, none twice
    assert m.training_codes(rows) == [8, 4, 6, 5]
    assert m.training_codes([trace_row(0.01, 12, 1), trace_row(200.0, 12, 6)]) == [12]
    with pytest.raises(m.ModelBenchError, match="no row in ACQ"):
        m.training_codes([trace_row(0.01, 12, 2)])


def test_phase_steps_across_a_ui():
    m = load_bench()
    steps = m.phase_steps(62.5e-12)
    assert list(steps) == [1, 2, 3, 4, 5, 6, 7]
    assert steps[1] == pytest.approx(7.8125) and steps[7] == pytest.approx(54.6875)
    assert m.phase_steps(50e-12, 4) == pytest.approx({1: 12.5, 2: 25.0, 3: 37.5})
    for bad in (0.0, -1e-12, float("nan"), 62):
        with pytest.raises(m.ModelBenchError, match="ui"):
            m.phase_steps(bad)
    with pytest.raises(m.ModelBenchError, match="phases"):
        m.phase_steps(62.5e-12, 1)
