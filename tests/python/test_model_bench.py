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


@pytest.fixture(scope="module")
def binary():
    return model_run.build()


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
    assert "---- jtol" in details and "parameter file given by hand" in details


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
