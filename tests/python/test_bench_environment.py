"""Each command bench that reads SIGNOFF_* (through python/stabaud/signoff_env.py) stops with the variable named
and no figure when one is missing, garbled or names no file: the latch offset, interpolator linearity and code-change,
DFE timing and model benches, run as sign-off runs them."""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
FIGURE = re.compile(r"^\s*[A-Za-z_][A-Za-z0-9_.]*\s*=\s*\S+\s*$", re.M)
# Each test waits for the bench's exit. This is only a guard against a hung bench (one past it fails the test
# with TimeoutExpired): a bench stops on its environment within a second (0.4 to 0.8 s each on this machine with
# a load of 20 on 8 cores, 2026-12-20), so 120 s sits over a hundred times above it.
HANG_GUARD_S = 120


def bench(script, tmp_path, **given):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    env.update({f"SIGNOFF_{k}": str(v) for k, v in given.items()})
    return subprocess.run([sys.executable, str(ROOT / "benches" / script)], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=HANG_GUARD_S)


def files(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=0.7\n.param gbps=16\n.param sigvt_fin=0.026\n")
    cells = tmp_path / "cells.spice"
    cells.write_text("* no cells\n")
    return {"HEADER": header, "NETLIST": cells, "DIR": tmp_path, "CORNER": "tt", "VDD": "0.7", "GBPS": "16",
            "WSCALE": "1", "SIGVT_FIN": "0.026", "PROCESS": "tt", "TEMP": "25"}


@pytest.mark.parametrize("script, code", [("latch_offset.py", 2), ("pi_lin.py", 2), ("pi_change.py", 2),
                                          ("dfe_timing.py", 1), ("model.py", 2)])
def test_missing_variables_are_named(tmp_path, script, code):
    r = bench(script, tmp_path)
    assert r.returncode == code
    assert "SIGNOFF_DIR" in r.stderr and "not set" in r.stderr
    assert not FIGURE.search(r.stdout) and not FIGURE.search(r.stderr)


@pytest.mark.parametrize("script, code, name", [("latch_offset.py", 2, "SIGVT_FIN"), ("dfe_timing.py", 1, "GBPS")])
def test_garbled_number_is_named(tmp_path, script, code, name):
    r = bench(script, tmp_path, **dict(files(tmp_path), **{name: "twenty"}))
    assert r.returncode == code
    assert f"SIGNOFF_{name}" in r.stderr and "not a number" in r.stderr
    assert not FIGURE.search(r.stdout) and not FIGURE.search(r.stderr)


@pytest.mark.parametrize("script, code", [("latch_offset.py", 2), ("pi_lin.py", 2), ("pi_change.py", 2),
                                          ("dfe_timing.py", 1)])
def test_missing_file_is_named(tmp_path, script, code):
    r = bench(script, tmp_path, **dict(files(tmp_path), NETLIST=tmp_path / "none.spice"))
    assert r.returncode == code
    assert "SIGNOFF_NETLIST" in r.stderr and "not a file" in r.stderr
