"""Tests of the sign-off run's timeline (scripts/run_timeline.py) and the cost wrapper (scripts/costed.py)."""

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "scripts" / f"{name}.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


tl = load("run_timeline")


def cost(folder, start, end, cpu, rc=0):
    folder.mkdir(parents=True)
    (folder / "bench_cost.txt").write_text(f"start_s {start}\nend_s {end}\nwall_s {end - start}\ncpu_s {cpu}\n"
                                           f"exit {rc}\n")


def test_known_timeline_in_start_order_with_the_last_to_end(tmp_path):
    cost(tmp_path / "spec" / "lane" / "tt", 1000.0, 1000.0 + 3600, 1800)      # starts first, ends last
    cost(tmp_path / "spec" / "flow" / "tt", 1060.0, 1060.0 + 600, 2400)
    cost(tmp_path / "faults" / "fault_x" / "spec" / "pi_lin" / "tt", 4700.0, 4700.0 + 120, 60)
    rows = tl.collect(tmp_path)
    assert [r["run"] for r in rows] == ["spec/lane/tt", "spec/flow/tt", "faults/fault_x/spec/pi_lin/tt"]
    s = tl.summary(rows)
    assert s["spec"] == (4200.0, 1000.0, 4600.0, "spec/lane/tt")
    assert s["faults"] == (60.0, 4700.0, 4820.0, "faults/fault_x/spec/pi_lin/tt")
    text = tl.table(rows)
    assert "| spec/flow/tt | 1.0 | 11.0 | 10.0 | 2400 | 4.0 |" in text      # 2400 CPU s over 600 s: 4 cores
    assert "| spec/lane/tt | 0.0 | 60.0 | 60.0 | 1800 | 0.5 |" in text
    assert "- spec: 4200 core-seconds from 0.0 to 60.0 min; the last to end: spec/lane/tt" in text


def test_the_last_to_end_in_either_order(tmp_path):
    cost(tmp_path / "spec" / "a" / "tt", 0.0, 500.0, 1)
    cost(tmp_path / "spec" / "b" / "tt", 10.0, 400.0, 1)
    assert tl.summary(tl.collect(tmp_path))["spec"][3] == "spec/a/tt"
    cost(tmp_path / "spec" / "c" / "tt", 20.0, 900.0, 1)
    assert tl.summary(tl.collect(tmp_path))["spec"][3] == "spec/c/tt"


def test_a_deck_run_without_cost_file_is_listed_with_cpu_unknown(tmp_path):
    cost(tmp_path / "spec" / "lane" / "tt", 0.0, 100.0, 50)
    deck = tmp_path / "spec" / "ctle_ac" / "tt"
    deck.mkdir(parents=True)
    (deck / "run.log").write_text("boost_lowest_db = -3\n")
    os.utime(deck / "run.log", (30.0, 30.0))
    nested = tmp_path / "faults" / "fault_c" / "run" / "spec" / "ctle_ac" / "ss"
    nested.mkdir(parents=True)
    (nested / "run.log").write_text("boost_highest_db = 10\n")
    os.utime(nested / "run.log", (6000.0, 6000.0))
    rows = tl.collect(tmp_path)
    assert rows[1]["run"] == "spec/ctle_ac/tt" and rows[1]["cpu"] is None
    assert rows[2]["run"] == "faults/fault_c/run/spec/ctle_ac/ss" and rows[2]["cpu"] is None
    assert "| spec/ctle_ac/tt | 0.5 | 0.5 | 0.0 | unknown |  |" in tl.table(rows)


def test_garbled_or_missing_cost_fails(tmp_path):
    with pytest.raises(tl.TimelineError):
        tl.collect(tmp_path / "none")
    with pytest.raises(tl.TimelineError):
        tl.collect(tmp_path)                                   # no cost file at all
    cost(tmp_path / "spec" / "lane" / "tt", 0.0, 100.0, 50)
    f = tmp_path / "spec" / "lane" / "tt" / "bench_cost.txt"
    f.write_text(f.read_text().replace("cpu_s 50", "cpu_s fifty"))
    with pytest.raises(tl.TimelineError, match="not a number"):
        tl.collect(tmp_path)
    f.write_text("start_s 0\nend_s 100\n")
    with pytest.raises(tl.TimelineError, match="no wall_s"):
        tl.collect(tmp_path)
    assert tl.main([str(tmp_path)]) == 2


def test_costed_passes_figures_and_exit_status_and_counts_the_childs_cpu(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    burn = "import sys\nx = 0\nfor i in range(3_000_000): x += i\nprint('figure = 7')\nsys.exit(3)\n"
    run = subprocess.run([sys.executable, str(ROOT / "scripts" / "costed.py"), sys.executable, "-c", burn],
                         env=env, capture_output=True, text=True)
    assert run.returncode == 3 and run.stdout == "figure = 7\n"
    c = tl.read_cost(tmp_path / "bench_cost.txt")
    assert c["exit"] == 3 and c["end_s"] >= c["start_s"] and 0 < c["cpu_s"] <= c["wall_s"] + 0.5


def test_costed_without_its_folder_or_command_fails(tmp_path):
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    run = subprocess.run([sys.executable, str(ROOT / "scripts" / "costed.py"), "true"], env=env,
                         capture_output=True, text=True)
    assert run.returncode == 2 and "SIGNOFF_DIR" in run.stderr
    env["SIGNOFF_DIR"] = str(tmp_path)
    run = subprocess.run([sys.executable, str(ROOT / "scripts" / "costed.py")], env=env, capture_output=True, text=True)
    assert run.returncode == 2 and "no command" in run.stderr
    run = subprocess.run([sys.executable, str(ROOT / "scripts" / "costed.py"), str(tmp_path / "nothing")], env=env,
                         capture_output=True, text=True)
    assert run.returncode == 2 and "can't run" in run.stderr
