"""The drift ramp's excursion figures (model/model_pkg.sv, span_t): known sequences of codes through the
package's own functions (tests/model/drift_span_tb.sv, verilated here): an interpolator code unwrapped across
its wrap both ways, a signed level, and a step of half the code's turn."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
# s, guards against a hung Verilator or test bench (the test waits for each to exit; one still running then fails
# the test): the build of two small files and a bench that prints a few lines and ends
BUILD_GUARD_S = 600
RUN_GUARD_S = 60


@pytest.fixture(scope="module")
def printed(tmp_path_factory):
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not on PATH: the excursion test can't run")
    folder = tmp_path_factory.mktemp("drift_span")
    build = subprocess.run(["verilator", "--binary", "-Wno-fatal", "--top-module", "drift_span_tb", "-Mdir",
                            str(folder / "obj"), "-o", "tb", str(ROOT / "model" / "model_pkg.sv"),
                            str(ROOT / "tests" / "model" / "drift_span_tb.sv")],
                           cwd=folder, capture_output=True, text=True, timeout=BUILD_GUARD_S)
    assert build.returncode == 0, build.stdout + build.stderr
    run = subprocess.run([str(folder / "obj" / "tb")], cwd=folder, capture_output=True, text=True, timeout=RUN_GUARD_S)
    assert run.returncode == 0, run.stdout + run.stderr
    return {m[1]: int(m[2]) for m in re.finditer(r"(?m)^(\w+) = (-?\d+)$", run.stdout)}


def test_pii_up_across_the_wrap(printed):
    assert (printed["up_lo"], printed["up_hi"], printed["up_now"]) == (60, 67, 67)
    assert printed["up_span"] == 7                     # the wrapped codes would span 63


def test_pia_down_across_the_wrap(printed):
    assert (printed["down_lo"], printed["down_now"], printed["down_span"]) == (-3, 0, 5)


def test_signed_level_and_half_turn(printed):
    assert (printed["lev_lo"], printed["lev_span"]) == (-3, 15)
    assert (printed["half_lo"], printed["half_span"]) == (-22, 32)   # 10, then 42 taken as -22, then -21
