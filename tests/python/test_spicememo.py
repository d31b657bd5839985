"""Tests of the store of finished ngspice runs (python/stabaud/spicememo.py): what its key counts and what it
doesn't, a run made once and its files given back, failures not stored, and decks it refuses to key."""

import sys
import threading
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "python"))

from stabaud import spicememo  # noqa: E402

CELLS = """* The cells of bench {bench}
.subckt inv a y vdd vss
Np y a vdd vdd pmos_lvt nfin=2
Nn y a vss vss nmos_lvt nfin=2
.ends
.subckt buf a y vdd vss
x1 a m vdd vss inv
x2 m y vdd vss
+ inv
.ends
.subckt other a y vdd vss
R1 a y {r}
.ends
"""
HEADER = "* tt\n.param vdd={vdd}\n"


def folder_with(tmp_path, name, bench="lane", r="1k", vdd="0.7", inv_fins="2"):
    d = tmp_path / name
    d.mkdir()
    (d / "cells.spice").write_text(CELLS.format(bench=bench, r=r).replace("nfin=2", f"nfin={inv_fins}"))
    (d / "header.spice").write_text(HEADER.format(vdd=vdd))
    (d / ".spiceinit").write_text("set num_threads=1\n")
    return d


def deck(d, title="pulse", top="xb in out vdd 0 buf"):
    return (f"* {title}\n.include \"{d / 'header.spice'}\"\n.include \"{d / 'cells.spice'}\"\n"
            f"vdd vdd 0 {{vdd}}\n{top}\n.control\ntran 1p 1n\nwrdata out.txt v(out)\n.endc\n.end\n")


@pytest.fixture(autouse=True)
def store(tmp_path, monkeypatch):
    monkeypatch.setenv("STABAUD_SPICE_MEMO", str(tmp_path / "store"))
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    return tmp_path / "store"


def test_key_ignores_paths_titles_and_comments(tmp_path):
    a = folder_with(tmp_path, "a", bench="lane")
    b = folder_with(tmp_path, "b", bench="model")
    ka = spicememo.run_key(deck(a, title="block runs in a"), a)
    kb = spicememo.run_key(deck(b, title="block runs in b"), b)
    assert ka is not None and ka == kb


def test_key_follows_reached_subcircuits_only(tmp_path):
    base = folder_with(tmp_path, "base")
    unreached = folder_with(tmp_path, "unreached", r="2k")      # 'other' is not instantiated
    inner = folder_with(tmp_path, "inner", inv_fins="4")         # inv, reached through buf's X lines
    k0 = spicememo.run_key(deck(base), base)
    assert spicememo.run_key(deck(unreached), unreached) == k0
    assert spicememo.run_key(deck(inner), inner) != k0
    # instantiating 'other' makes its resistor count
    k1 = spicememo.run_key(deck(base, top="xo in out vdd 0 other"), base)
    k2 = spicememo.run_key(deck(unreached, top="xo in out vdd 0 other"), unreached)
    assert k1 != k2


def test_key_follows_the_header_the_deck_and_the_spiceinit(tmp_path):
    a = folder_with(tmp_path, "a")
    b = folder_with(tmp_path, "b", vdd="0.665")
    ka = spicememo.run_key(deck(a), a)
    assert spicememo.run_key(deck(b), b) != ka
    assert spicememo.run_key(deck(a).replace("tran 1p 1n", "tran 2p 1n"), a) != ka
    (a / ".spiceinit").write_text("set num_threads=2\n")
    assert spicememo.run_key(deck(a), a) != ka


@pytest.mark.parametrize("change", [
    lambda d, t: t.replace("buf\n.control", "nosuch\n.control"),            # a subcircuit defined nowhere
    lambda d, t: t.replace(".control", ".lib \"models.lib\" tt\n.control"),  # .lib with a section
    lambda d, t: t.replace(str(d / "header.spice"), str(d / "missing.spice")),
    lambda d, t: t.replace(".control", ".subckt open a\nR1 a 0 1\n.control"),  # no .ends
    lambda d, t: t.replace("wrdata out.txt", "write out.raw"),
])
def test_decks_it_cannot_key_are_run_without_the_store(tmp_path, change):
    d = folder_with(tmp_path, "d")
    assert spicememo.run_key(change(d, deck(d)), d) is None


def fake_run(folder, name, calls, value="1.0", fail=False):
    def run():
        calls.append(str(folder))
        time.sleep(0.05)
        (folder / f"{name}.log").write_text(f"log of {name}\n")
        if fail:
            raise RuntimeError("ngspice failed")
        (folder / "out.txt").write_text(f"time v(out)\n0 {value}\n")
        return float(value)
    return run


def read_back(folder):
    return lambda: float((folder / "out.txt").read_text().split()[-1])


def test_a_run_is_made_once_and_its_files_given_back(tmp_path, store):
    a, b = folder_with(tmp_path, "a"), folder_with(tmp_path, "b", bench="model")
    calls = []
    assert spicememo.lookup_or_run(deck(a), a, "p", "p.cir", fake_run(a, "p", calls, "2.5"), read_back(a)) == 2.5
    hits = []
    got = spicememo.lookup_or_run(deck(b), b, "p", "p.cir", fake_run(b, "p", calls, "9.0"), read_back(b),
                                  on_hit=lambda: hits.append("p"))
    assert got == 2.5 and calls == [str(a)] and hits == ["p"]   # b took a's run, not a run of its own
    assert (b / "out.txt").read_text() == (a / "out.txt").read_text()
    assert (b / "p.log").read_text() == "log of p\n"
    assert (b / "p.cir").read_text() == deck(b)


def test_a_changed_block_is_run_again(tmp_path):
    a, b = folder_with(tmp_path, "a"), folder_with(tmp_path, "b", inv_fins="3")
    calls = []
    spicememo.lookup_or_run(deck(a), a, "p", "p.cir", fake_run(a, "p", calls, "2.5"), read_back(a))
    assert spicememo.lookup_or_run(deck(b), b, "p", "p.cir", fake_run(b, "p", calls, "7.0"), read_back(b)) == 7.0
    assert calls == [str(a), str(b)]


def test_a_failed_run_is_not_stored(tmp_path):
    a, b = folder_with(tmp_path, "a"), folder_with(tmp_path, "b")
    calls = []
    with pytest.raises(RuntimeError):
        spicememo.lookup_or_run(deck(a), a, "p", "p.cir", fake_run(a, "p", calls, fail=True), read_back(a))
    assert spicememo.lookup_or_run(deck(b), b, "p", "p.cir", fake_run(b, "p", calls, "3.0"), read_back(b)) == 3.0
    assert calls == [str(a), str(b)]


def test_a_store_entry_with_a_file_missing_is_made_again(tmp_path, store):
    a, b = folder_with(tmp_path, "a"), folder_with(tmp_path, "b")
    calls = []
    spicememo.lookup_or_run(deck(a), a, "p", "p.cir", fake_run(a, "p", calls, "2.5"), read_back(a))
    for f in store.rglob("out.txt"):
        f.unlink()
    assert spicememo.lookup_or_run(deck(b), b, "p", "p.cir", fake_run(b, "p", calls, "4.0"), read_back(b)) == 4.0
    assert len(calls) == 2


def test_two_threads_wanting_one_run_make_it_once(tmp_path):
    folders = [folder_with(tmp_path, f"f{k}") for k in range(4)]
    calls, results = [], []

    def one(d):
        results.append(spicememo.lookup_or_run(deck(d), d, "p", "p.cir", fake_run(d, "p", calls, "5.0"),
                                               read_back(d)))

    threads = [threading.Thread(target=one, args=(d,)) for d in folders]
    for t in threads:
        t.start()
    for t in threads:
        t.join()
    assert len(calls) == 1 and results == [5.0] * 4


def test_off_runs_every_time(tmp_path, monkeypatch):
    monkeypatch.setenv("STABAUD_SPICE_MEMO", "off")
    a = folder_with(tmp_path, "a")
    calls = []
    for _ in range(2):
        spicememo.lookup_or_run(deck(a), a, "p", "p.cir", fake_run(a, "p", calls, "1.0"), read_back(a))
    assert len(calls) == 2


def test_instance_subckt_reads_params_and_continuations():
    assert spicememo.instance_subckt("x1 a b c inv m=2 nf=3") == "inv"
    assert spicememo.instance_subckt("XDUT a b BUF params: w=1") == "buf"
    assert spicememo.instance_subckt("R1 a b 1k") is None
    lines = spicememo.logical_lines("x2 m y vdd vss\n+ inv\nR1 a b 1")
    assert lines == ["x2 m y vdd vss  inv", "R1 a b 1"]
    with pytest.raises(spicememo.NoKey):
        spicememo.instance_subckt("x1 m=2")
