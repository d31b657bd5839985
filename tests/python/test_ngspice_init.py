"""The .spiceinit that python/stabaud/ngspice.py writes in a run folder: once, whole, and again only where it
differs (runs started side by side in one folder must never read it half written)."""

import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "python"))

from stabaud import ngspice  # noqa: E402


def test_spiceinit_written_once_and_replaced_where_it_differs(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    path = ngspice.write_spiceinit(tmp_path)
    assert path.read_text() == "set num_threads=1\nosdi /kit/asap7/models/osdi/bsimcmg.osdi\n"
    inode = os.stat(path).st_ino
    ngspice.write_spiceinit(tmp_path)
    assert os.stat(path).st_ino == inode                   # the same text: not written again
    path.write_text("set num_threads=4\n")
    ngspice.write_spiceinit(tmp_path)
    assert path.read_text() == ngspice.spiceinit_text()
    assert [p.name for p in tmp_path.iterdir()] == [".spiceinit"]   # no part file left


def test_spiceinit_needs_the_kit(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(ngspice.NgspiceError, match="PDK_ROOT"):
        ngspice.write_spiceinit(tmp_path)


def test_niced_prefixes_nice_only_where_it_is_not_zero():
    assert ngspice.niced(["ngspice", "-b", "x.cir"], 0) == ["ngspice", "-b", "x.cir"]
    assert ngspice.niced(["ngspice", "-b", "x.cir"], 10) == ["nice", "-n", "10", "ngspice", "-b", "x.cir"]
    for bad in (-1, 20, True, 1.5, "10", None):
        with pytest.raises(ValueError, match="nice"):
            ngspice.niced(["ngspice"], bad)


def test_call_runs_at_the_slots_niceness_and_records_its_process(tmp_path, monkeypatch):
    import os
    from stabaud import signoff_env
    slots = signoff_env.Slots(1, 2)
    log = tmp_path / "out.txt"
    with slots.slot() as plain, slots.slot() as extra:
        with open(log, "w") as out:
            code = ngspice.call(["sh", "-c", "echo $$; nice"], tmp_path, out, slot=extra)
        assert code == 0
        pid, nice = log.read_text().split()
        assert extra.pid == int(pid) and int(nice) == os.getpriority(os.PRIO_PROCESS, 0) + signoff_env.EXTRA_NICE
        with open(log, "w") as out:
            assert ngspice.call(["sh", "-c", "nice"], tmp_path, out, slot=plain) == 0
        assert int(log.read_text()) == os.getpriority(os.PRIO_PROCESS, 0)
