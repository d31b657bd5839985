"""The SIGNOFF_* reader (python/stabaud/signoff_env.py) and the KLU run with its default-solver fallback
(python/stabaud/ngspice.py, klu_then_default): known answers, a missing variable, a garbled number, a missing
file or folder, and a fallback that fails too."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "python"))

from stabaud import ngspice, signoff_env  # noqa: E402

NAMES = ["HEADER", "NETLIST", "DIR", "CORNER", "VDD", "GBPS"]


class Mine(RuntimeError):
    pass


def good(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* h\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* n\n")
    return {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path),
            "SIGNOFF_CORNER": "ss", "SIGNOFF_VDD": "0.665", "SIGNOFF_GBPS": "16"}


def read(environ, **kw):
    return signoff_env.read(NAMES, numbers=("VDD", "GBPS"), files=("HEADER", "NETLIST"), folders=("DIR",),
                            environ=environ, **kw)


def test_reads_each_kind(tmp_path):
    env = read(good(tmp_path))
    assert env == {"header": (tmp_path / "header.spice").resolve(), "netlist": (tmp_path / "cells.spice").resolve(),
                   "dir": tmp_path.resolve(), "corner": "ss", "vdd": 0.665, "gbps": 16.0}
    assert isinstance(env["vdd"], float) and isinstance(env["corner"], str)


def test_missing_and_empty_are_named(tmp_path):
    environ = good(tmp_path)
    del environ["SIGNOFF_GBPS"]
    environ["SIGNOFF_CORNER"] = ""
    with pytest.raises(Mine, match=r"^environment: SIGNOFF_CORNER, SIGNOFF_GBPS not set \(sign-off sets them\)$"):
        read(environ, error=Mine)
    with pytest.raises(signoff_env.SignoffEnvError, match="SIGNOFF_CORNER"):
        read(environ)


@pytest.mark.parametrize("text", ["sixteen", "16 Gb/s", "nan", "inf", "0.7.0"])
def test_garbled_number(tmp_path, text):
    environ = good(tmp_path)
    environ["SIGNOFF_GBPS"] = text
    with pytest.raises(Mine, match=rf"SIGNOFF_GBPS is '{text}', not a number") as caught:
        read(environ, error=Mine)
    assert "=" not in str(caught.value)      # no line that sign-off would read as a figure


def test_missing_file_and_folder(tmp_path):
    environ = good(tmp_path)
    environ["SIGNOFF_NETLIST"] = str(tmp_path / "none.spice")
    with pytest.raises(Mine, match="SIGNOFF_NETLIST is .*none.spice', not a file"):
        read(environ, error=Mine)
    environ = good(tmp_path)
    environ["SIGNOFF_HEADER"] = str(tmp_path)                 # a folder is not a file
    with pytest.raises(Mine, match="SIGNOFF_HEADER .* not a file"):
        read(environ, error=Mine)
    environ = good(tmp_path)
    environ["SIGNOFF_DIR"] = str(tmp_path / "header.spice")   # a file is not a folder
    with pytest.raises(Mine, match="SIGNOFF_DIR .* not a folder"):
        read(environ, error=Mine)


def test_reads_os_environ_by_default(tmp_path, monkeypatch):
    for name, value in good(tmp_path).items():
        monkeypatch.setenv(name, value)
    assert signoff_env.read(["CORNER", "VDD"], numbers=("VDD",)) == {"corner": "ss", "vdd": 0.665}
    with pytest.raises(ValueError, match="WSCALE not among the names"):
        signoff_env.read(["CORNER"], numbers=("WSCALE",))


# ---- klu_then_default

def test_klu_run_that_works_is_not_made_again(tmp_path):
    (tmp_path / "r.log").write_text("ok\n")
    calls = []
    got = ngspice.klu_then_default(lambda: calls.append("klu") or 1, lambda e: calls.append("default") or 2,
                                   tmp_path, "r", Mine)
    assert got == (1, None) and calls == ["klu"]
    assert (tmp_path / "r.log").is_file() and not (tmp_path / "r_klu_failed.log").exists()


def test_failed_klu_run_is_made_again_and_its_log_kept(tmp_path):
    seen = []

    def first():
        (tmp_path / "r.log").write_text("singular matrix\n")
        raise Mine("ngspice: singular matrix\nmore lines")

    def again(error):
        seen.append(str(error))
        (tmp_path / "r.log").write_text("done\n")
        return "wave"

    got = ngspice.klu_then_default(first, again, tmp_path, "r", Mine, how="made again at 1 ps")
    assert got == ("wave", "r: the KLU run failed (ngspice: singular matrix); made again at 1 ps")
    assert seen == ["ngspice: singular matrix\nmore lines"]
    assert (tmp_path / "r_klu_failed.log").read_text() == "singular matrix\n"
    assert (tmp_path / "r.log").read_text() == "done\n"
    # the default wording, and a failed run that left no log
    got = ngspice.klu_then_default(lambda: (_ for _ in ()).throw(Mine("x")), lambda e: 3, tmp_path, "q", Mine)
    assert got == (3, "q: the KLU run failed (x); made again with the default solver")


def test_other_errors_refused_retries_and_a_failed_fallback_are_raised(tmp_path):
    def first():
        raise Mine("klu failed")

    with pytest.raises(KeyError):                    # not one of `errors`: no second run
        ngspice.klu_then_default(lambda: {}["x"], lambda e: 1, tmp_path, "r", Mine)
    with pytest.raises(Mine, match="klu failed"):     # retry_if false: the KLU error itself
        ngspice.klu_then_default(first, lambda e: 1, tmp_path, "r", Mine, retry_if=lambda: False)

    def again(error):
        raise Mine("default failed too")

    with pytest.raises(Mine, match="default failed too"):
        ngspice.klu_then_default(first, again, tmp_path, "r", Mine)


def test_share_takes_its_part_of_the_cores():
    assert signoff_env.share(0.5, cores=8) == 4
    assert signoff_env.share(0.75, cores=8) == 6
    assert signoff_env.share(1, cores=8) == 8
    assert signoff_env.share(0.5, cores=2) == 1
    assert signoff_env.share(0.25, cores=2) == 1      # never under one
    assert signoff_env.share(0.75, cores=2) == 1      # rounded down
    assert 1 <= signoff_env.share(0.5) <= signoff_env.cores()


def test_share_refuses_a_garbled_part_or_count():
    for part in (0, -0.5, 1.5, True, "0.5", None):
        with pytest.raises(ValueError):
            signoff_env.share(part, cores=8)
    for n in (0, -2, 2.5, True, "8"):
        with pytest.raises(ValueError):
            signoff_env.share(0.5, cores=n)


def test_slots_give_the_runs_beyond_the_base_a_lower_priority(monkeypatch):
    import threading
    reniced = []
    monkeypatch.setattr(signoff_env, "_renice", reniced.append)
    slots = signoff_env.Slots(2, 4)
    started, release, seen = threading.Semaphore(0), threading.Event(), []

    def hold():
        with slots.slot() as slot:
            seen.append(slot.nice)
            started.release()
            release.wait(5)
    threads = [threading.Thread(target=hold) for _ in range(3)]
    for th in threads:                                      # one at a time, each holding its place
        th.start()
        assert started.acquire(timeout=5)
    assert seen == [0, 0, signoff_env.EXTRA_NICE]
    release.set()
    for th in threads:
        th.join()
    # once they have ended, a run takes the base's priority again
    with slots.slot() as slot:
        assert slot.nice == 0
    # a run at the base's priority that ends while one at the lower priority goes on hands it its place: the
    # oldest such run is set back to the bench's niceness (its process reniced), and a new run takes the lower one
    first = slots.slot()
    a = first.__enter__()
    with slots.slot() as b, slots.slot() as c, slots.slot() as d:
        assert (a.nice, b.nice, c.nice, d.nice) == (0, 0, signoff_env.EXTRA_NICE, signoff_env.EXTRA_NICE)
        assert (c.launch(), d.launch()) == (signoff_env.EXTRA_NICE, signoff_env.EXTRA_NICE)
        c.started(4242)
        first.__exit__(None, None, None)
        assert (c.nice, d.nice) == (0, signoff_env.EXTRA_NICE) and reniced == [4242]
        with slots.slot() as e:
            assert e.nice == signoff_env.EXTRA_NICE
    # promoted before its process started: it starts at the lower niceness it was launched with, then is reniced
    first = slots.slot()
    a = first.__enter__()
    with slots.slot() as b, slots.slot() as c:
        assert c.launch() == signoff_env.EXTRA_NICE
        first.__exit__(None, None, None)
        assert c.nice == 0 and reniced == [4242]             # no process yet
        c.started(4343)
        assert reniced == [4242, 4343]
    for base, total in ((0, 4), (2, 0), (True, 4), (2, 4.0), ("2", 4)):
        with pytest.raises(ValueError, match="whole count"):
            signoff_env.Slots(base, total)
    assert signoff_env.Slots(8, 4).base == 4                # never above the total


def test_renice_sets_a_process_back_to_this_ones_niceness():
    import os
    import subprocess
    # the child says "ready" once nice has set its niceness (the same process then sleeps)
    proc = subprocess.Popen(["nice", "-n", "10", "sh", "-c", "echo ready; exec sleep 5"], stdout=subprocess.PIPE,
                            text=True)
    try:
        assert proc.stdout.readline().strip() == "ready"
        assert os.getpriority(os.PRIO_PROCESS, proc.pid) == os.getpriority(os.PRIO_PROCESS, 0) + 10
        signoff_env._renice(proc.pid)
        if os.geteuid() == 0:                                # raising a priority needs the privilege
            assert os.getpriority(os.PRIO_PROCESS, proc.pid) == os.getpriority(os.PRIO_PROCESS, 0)
    finally:
        proc.kill()
        proc.wait()
    signoff_env._renice(proc.pid)                            # an ended process: nothing to do, no error
