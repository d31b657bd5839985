"""The model bench (benches/model.py) on the synthetic set: only its five figure lines on stdout, the rest in
model_details.txt; a garbled parameter file or a missing SIGNOFF_DIR makes it exit non-zero with no figure
line on either stream (sign-off reads `name=value` lines on stderr too)."""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from stabaud import model_run  # noqa: E402
import model_helpers as mh  # noqa: E402

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S+)\s*$")


def bench(tmp_path, params, binary, env_dir=True):
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    if env_dir:
        env["SIGNOFF_DIR"] = str(tmp_path)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "model.py"), "--params", str(params),
                           "--binary", str(binary)], cwd=ROOT, env=env, capture_output=True, text=True,
                          timeout=900)


def test_bench_prints_its_figures_only(tmp_path, binary):
    r = bench(tmp_path, mh.SYNTH, binary)
    assert r.returncode == 0, r.stderr
    lines = [line for line in r.stdout.splitlines() if line.strip()]
    names = [FIGURE.match(line).group(1) for line in lines]
    assert names == ["train_us", "drift_errors", "drift_bits", "jtol_uipp", "rj_ui"]
    figures = {FIGURE.match(line).group(1): float(FIGURE.match(line).group(2)) for line in lines}
    assert figures["drift_bits"] >= 1e7 and figures["drift_errors"] == 0
    assert figures["rj_ui"] == pytest.approx(0.01)
    assert not any(FIGURE.match(line) for line in r.stderr.splitlines())
    details = (tmp_path / "model_details.txt").read_text()
    assert "---- jtol" in details and "parameter file given with --params" in details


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
    r = bench(tmp_path, quadrants_reordered(tmp_path), binary)
    assert r.returncode == 0, r.stderr
    lines = [line for line in r.stdout.splitlines() if line.strip()]
    figures = {FIGURE.match(line).group(1): float(FIGURE.match(line).group(2)) for line in lines}
    # train_us at the run's limit (above the 1500 us row), never the 200 us at which ACQ timed out; no bit
    # checked in the drift ramps; no drift_errors, jtol_uipp or rj_ui, as none were measured
    assert list(figures) == ["train_us", "drift_bits"]
    assert figures["train_us"] == pytest.approx(2000.0) and figures["train_us"] > 1500
    assert figures["drift_bits"] == 0
    assert not any(FIGURE.match(line) for line in r.stderr.splitlines())
    for what in ("train", "drift", "jtol"):
        assert f"model bench, {what}: training did not end in done: the sequencer failed at 200.0 us" in r.stderr
    assert "step 1 (ACQ) timed out" in r.stderr
    details = (tmp_path / "model_details.txt").read_text()
    assert "codes: not run (no trained codes)" in details and "FAILED" not in details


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
