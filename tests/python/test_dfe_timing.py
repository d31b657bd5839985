"""Tests of the DFE timing bench's own measurement code (benches/dfe_timing.py)."""

import sys
from pathlib import Path

import math

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "python"))

import dfe_timing as bench  # noqa: E402
from stabaud import measure  # noqa: E402


# ---- levels and expected buses

def test_levels_known_answer():
    x = bench.levels([1, 0, 1, 1], [0.05, 0.05, 0.05, 0.15], alpha=0.05)
    # b_(-1) = 0: 0.05 - 0.05; then -0.05 + 0.05; 0.05 - 0.05; 0.15 + 0.05
    assert np.allclose(x, [0.0, 0.0, 0.0, 0.2])


def test_levels_refuses_mismatched_lengths():
    with pytest.raises(measure.MeasureError):
        bench.levels([1, 0, 1], [0.05, 0.05])


def test_expected_buses_ambiguous_and_large_transitions():
    # 0 -> 1 at the small cursor: x = 0, h = 0, l = 1, ambiguous; d = l = 1 and e = h = 0 (the previous bit)
    # 1 -> 0 at the large cursor: x = -0.15 + 0.05 = -0.1, h = l = 0; d = e = 0 (not the previous bit)
    bits = [0, 1, 0]
    x = bench.levels(bits, [0.15, 0.05, 0.15], alpha=0.05)
    d, e, amb = bench.expected_buses(bits, x, alpha=0.05)
    assert list(d) == bits
    assert list(e) == [0, 0, 0]
    assert list(amb) == [False, True, False]
    # the first bit follows a 0 (ambiguous, e = 0); the e of an ambiguous 1 -> 0 transition is the previous
    # bit, 1; a repeated 1 is not ambiguous (e = d = 1)
    bits = [1, 1, 0]
    d, e, amb = bench.expected_buses(bits, bench.levels(bits, [0.05] * 3, alpha=0.05), alpha=0.05)
    assert list(e) == [0, 1, 1] and list(amb) == [True, False, True]


def test_expected_buses_refuses_levels_that_decide_otherwise():
    bits = [0, 1, 0, 1]
    x = bench.levels(bits, [0.05] * 4, alpha=0.05)
    with pytest.raises(measure.MeasureError):
        bench.expected_buses(bits, x, alpha=0.2)   # thresholds at +-0.2 V: a 1 after a 0 reads 0


def test_sequence_has_the_patterns_on_every_phase():
    bits, amps = bench.sequence()
    x = bench.levels(bits, amps)
    d, e, amb = bench.expected_buses(bits, x)
    assert np.array_equal(d, bits)
    # e differs from d on ambiguous bits and from the previous bit on large transitions: both kinds occur
    prev = np.concatenate([[0], bits[:-1]])
    assert np.count_nonzero(e != d) > 50 and np.count_nonzero(e != prev) > 5
    runs, _ = bench.ambiguous_runs(amb, np.zeros(bits.size, bool), range(bits.size))
    assert min(runs) >= 4
    # (a, not a, a, not a, not a) with its fourth bit on each phase, for a = 0 and 1
    for p in range(4):
        for a in (0, 1):
            want = [a, 1 - a, a, 1 - a, 1 - a]
            hits = [s + 3 for s in range(bits.size - 5) if list(bits[s:s + 5]) == want and (s + 3) % 4 == p]
            assert hits, (p, a)


# ---- counting

def _stream(n=64, seed=3):
    return np.random.default_rng(seed).integers(0, 2, n).astype(np.int8)


def test_phase_counts_known_answer_with_shift():
    expected = _stream()
    received = expected[4:].copy()              # received[r] = expected[r + 4]
    received[10] ^= 1                           # sent index 14: phase 2
    received[21] ^= 1                           # sent index 25: phase 1
    total, per, seen = bench.phase_counts(received, expected, 4, 0, 56)
    assert total == 2 and per == [0, 1, 1, 0] and sum(seen) == 56


def test_phase_counts_catches_a_swapped_phase():
    expected = _stream(seed=5)
    received = expected.copy()
    for j in range(0, 64, 8):                   # phases 1 and 2 swapped in each half word
        for i in (j, j + 4):
            received[i + 1], received[i + 2] = expected[i + 2], expected[i + 1]
    total, per, _ = bench.phase_counts(received, expected, 0, 0, 64)
    differ = int(np.count_nonzero(expected[1::4] != expected[2::4]))
    assert differ > 0 and per == [0, differ, differ, 0] and total == 2 * differ


def test_phase_counts_refuses_a_window_outside():
    expected = _stream()
    with pytest.raises(measure.MeasureError):
        bench.phase_counts(expected, expected, 4, 0, 64)


def test_ambiguous_runs_known_answer():
    amb = np.array([0, 1, 1, 1, 1, 0, 1, 1, 1], dtype=bool)
    wrong = np.zeros(amb.size, dtype=bool)
    wrong[4] = True
    runs, bad = bench.ambiguous_runs(amb, wrong, range(amb.size))
    # runs of three ending at 3, 4 and 8: phases 3, 0 and 0
    assert runs == [2, 0, 0, 1] and bad == [1, 0, 0, 0]


# ---- timing

def test_margins_known_answer_both_orders():
    tr = [0.0, 100e-12, 300e-12]
    setup, hold = bench.margins(tr, [40e-12, 250e-12])
    assert np.allclose(setup, [40e-12, 150e-12]) and np.allclose(hold, [60e-12, 50e-12])
    setup2, hold2 = bench.margins(tr[::-1], [250e-12, 40e-12])
    assert np.allclose(setup2, [150e-12, 40e-12]) and np.allclose(hold2, [50e-12, 60e-12])


def test_margins_at_the_ends_and_refusals():
    # the first sample has nothing before it: it gives only a hold figure; the last only a setup figure
    setup, hold = bench.margins([100e-12, 200e-12], [50e-12, 130e-12, 260e-12])
    assert np.allclose(setup, [30e-12, 60e-12]) and np.allclose(hold, [50e-12, 70e-12])
    with pytest.raises(measure.MeasureError):
        bench.margins([100e-12, 200e-12], [50e-12])
    with pytest.raises(measure.MeasureError):
        bench.margins([], [50e-12])
    with pytest.raises(measure.MeasureError):
        bench.margins([100e-12], [])


def test_all_crossings_both_directions():
    t = np.linspace(0, 4e-9, 4001)
    v = 0.35 + 0.35 * np.sign(np.sin(2 * np.pi * 1e9 * t + 0.1))
    v = np.convolve(v, np.ones(5) / 5, mode="same")
    c = bench.all_crossings(t[5:-5], v[5:-5], 0.35)
    assert c.size == 8 and np.allclose(np.diff(c), 0.5e-9, atol=2e-12)


# ---- the circuit from rx_slice

def test_slice_block_reads_rx_slice():
    instances, loads, params = bench.slice_block((ROOT / "circuits" / "rx_slice.spice").read_text())
    cells = [cell for _, cell in instances.values()]
    assert cells.count("dt_latch") == 8 and cells.count("dfe_sel") == 4 and cells.count("demux2") == 9
    assert "xctle" not in instances and "xpii" not in instances and "xlad" not in instances
    assert any(node == "sd0" for _, node, _ in loads) and params


def test_slice_block_refuses_garbled_and_foreign_lines():
    good = ".subckt rx_slice a b\nxsel0 h0 l0 s d e vdd vss dfe_sel\n.ends\n"
    assert "xsel0" in bench.slice_block(good)[0]
    with pytest.raises(bench.BenchError):
        bench.slice_block(good.replace("xsel0", "gsel0"))
    with pytest.raises(bench.BenchError):
        bench.slice_block(good.replace("dfe_sel", "pi_slice"))
    with pytest.raises(bench.BenchError):
        bench.slice_block("xsel0 h0 l0 s d e vdd vss dfe_sel\n")


def test_phase_nets_follow_the_ports():
    text = "\n".join([".subckt rx_slice a", "xlh0 i i r r ck0 ck180 h0 h0b vdd vss dt_latch",
                      "xsel0 h0 l0 s3 ck90 ck270 sd0 se0 sr0 vdd vss dfe_sel",
                      "xdm0 sd0 cka2p cka2n d0 d4 vdd vss demux2", "xem0 se0 ck2_n ck2_p e0 e4 vdd vss demux2",
                      ".ends"])
    ports = {"dt_latch": "inp inn refp refn clk clkb q qb vdd vss".split(),
             "dfe_sel": "h l sel ck ckb d e r vdd vss".split(),
             "demux2": "din ck_p ck_n q0 q1 vdd vss".split()}
    inst = bench.slice_block(text)[0]
    assert bench.port(inst, ports, "xsel0", "d") == "sd0"
    with pytest.raises(bench.BenchError):          # phases 1-3 are missing
        bench.phase_nets(inst, ports)
    ports["dfe_sel"] = "h l sel d e vdd vss".split()
    with pytest.raises(bench.BenchError):          # 9 nodes against 7 ports
        bench.port(inst, ports, "xsel0", "d")


# ---- missing files

def test_missing_files_fail(tmp_path):
    env = {"header": str(tmp_path / "h.spice"), "netlist": str(tmp_path / "n.spice"), "dir": tmp_path,
           "corner": "tt", "vdd": 0.7, "gbps": 16.0, "wscale": 1.0}
    with pytest.raises(bench.BenchError):
        bench.run_bench(env, rx_slice=tmp_path / "no_rx_slice.spice")
    with pytest.raises(bench.BenchError):
        bench.netlist_text(tmp_path / "n.spice")
    with pytest.raises(bench.BenchError):
        bench.read_wave(tmp_path / "none.txt", ["v(d0)"], 1e-9)


def test_a_run_that_stopped_early_fails(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("time v(d0)\n0 0\n1e-10 0.7\n")
    with pytest.raises(bench.BenchError):
        bench.read_wave(path, ["v(d0)"], 1e-9)
    assert "v(d0)" in bench.read_wave(path, ["v(d0)"], 1e-10)


def test_deck_holds_the_slice_dfe_and_its_power_up_state(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text("".join(f'.include "{ROOT}/build/netlist/{c}.spice"\n' for c in bench.CELLS))
    text = bench.netlist_text(cells)
    ports = {c: bench.subckt_ports(text, c) for c in bench.CELLS}
    block = bench.slice_block((ROOT / "circuits" / "rx_slice.spice").read_text())
    nets = bench.phase_nets(block[0], ports)
    assert [n["d_clock"] for n in nets] == ["cka2p", "cka2p", "ck2_n", "ck2_n"]
    bits, amps = bench.sequence()
    deck, vectors, stop, t0 = bench.deck("h.spice", cells, block, bits, bench.levels(bits, amps), 0.7, 16.0,
                                         nets, "w.txt")
    lines = deck.splitlines()
    ic = next(line for line in lines if line.startswith(".ic"))
    assert "v(s2p)=0" in ic and "v(m2p)=0.7" in ic and "pi_ip" not in ic
    if "r" in ports["dfe_sel"]:
        assert "v(sr0)=0" in ic and "v(sr3)=0" in ic
    assert "rsp ssp slp 50" in lines and "rsn ssn sln 50" in lines and not any(line.startswith("xctle") for line in lines)
    assert stop > t0 + bits.size * 62.5e-12
    # a slice whose kept blocks no longer reach a node that the bench drives is refused
    instances, loads, params = block
    short = ({k: v for k, v in instances.items() if k != "xdaca"}, loads, params)
    with pytest.raises(bench.BenchError):
        bench.deck("h.spice", cells, short, bits, bench.levels(bits, amps), 0.7, 16.0, nets, "w.txt")


def test_netlist_include_text_and_ports(tmp_path):
    from stabaud import netlist
    (tmp_path / "sub").mkdir()
    (tmp_path / "sub" / "a.spice").write_text(".subckt aa x Y vdd vss w=2\n.ends aa\n")
    (tmp_path / "cells.spice").write_text("* cells\n.include sub/a.spice\n.INCLUDE 'b.spice'\n")
    (tmp_path / "b.spice").write_text(".subckt bb p q\n.ends bb\n")
    text = netlist.include_text(tmp_path / "cells.spice")
    assert netlist.subckt_ports(text, "aa") == ["x", "Y", "vdd", "vss"]
    assert netlist.subckt_ports(text, "bb") == ["p", "q"]
    assert netlist.subckt_ports(text, "cc") is None
    (tmp_path / "loop.spice").write_text(".include loop.spice\n")
    with pytest.raises(netlist.NetlistError, match="too deep"):
        netlist.include_text(tmp_path / "loop.spice")
    with pytest.raises(netlist.NetlistError, match="no such"):
        netlist.include_text(tmp_path / "missing.spice")


# ---- the simulator setting: step, solver and the fallback where KLU stops

def _deck_lines(tmp_path, **setting):
    cells = tmp_path / "cells.spice"
    cells.write_text("".join(f'.include "{ROOT}/build/netlist/{c}.spice"\n' for c in bench.CELLS))
    text = bench.netlist_text(cells)
    ports = {c: bench.subckt_ports(text, c) for c in bench.CELLS}
    block = bench.slice_block((ROOT / "circuits" / "rx_slice.spice").read_text())
    nets = bench.phase_nets(block[0], ports)
    bits, amps = bench.sequence()
    deck, _, stop, _ = bench.deck("h.spice", cells, block, bits, bench.levels(bits, amps), 0.7, 16.0, nets,
                                  "w.txt", **setting)
    return deck.splitlines(), stop


def test_deck_takes_the_step_and_the_solver(tmp_path):
    lines, stop = _deck_lines(tmp_path, step=2e-12, klu=True)
    tran = [k for k, line in enumerate(lines) if line.startswith(".tran")]
    assert len(tran) == 1 and lines[tran[0]].split()[1] == "2e-12"
    assert float(lines[tran[0]].split()[2]) == pytest.approx(stop, rel=1e-6, abs=0)
    # a bit start with many digits (the probe run's): the .tran line's stop is the stop that read_wave checks, to
    # the last digit, so a run that reaches the written end is not called short (6 digits lost up to 5e-6 of it)
    lines2, stop2 = _deck_lines(tmp_path, t0=108.5712345678e-12)
    written = float(next(line for line in lines2 if line.startswith(".tran")).split()[2])
    assert written == stop2
    wave = tmp_path / "w2.txt"
    wave.write_text(f"time v(a)\n0 0\n{written:.10e} 0\n")
    bench.read_wave(wave, ["v(a)"], stop2)
    assert lines.index(".options klu") < tran[0]
    lines, _ = _deck_lines(tmp_path, step=1e-12, klu=False)
    assert ".options klu" not in lines
    assert next(line for line in lines if line.startswith(".tran")).split()[1] == "1e-12"
    # the defaults are the module's setting
    lines, _ = _deck_lines(tmp_path)
    assert (".options klu" in lines) == bench.KLU
    assert float(next(line for line in lines if line.startswith(".tran")).split()[1]) == \
        pytest.approx(bench.STEP, rel=1e-9, abs=0)


def _fake_env(tmp_path):
    return {"header": str(tmp_path / "h.spice"), "netlist": str(tmp_path / "n.spice"), "dir": tmp_path,
            "corner": "tt", "vdd": 0.7, "gbps": 16.0, "wscale": 1.0}


def _patch_run(monkeypatch, tmp_path, fail):
    """run_bench with the slice and netlist reading real, the simulation and measurement replaced: `fail`
    decides from (step, klu) whether a run raises. Returns the list of (step, klu) tried."""
    tried = []
    cells = tmp_path / "n.spice"
    cells.write_text("".join(f'.include "{ROOT}/build/netlist/{c}.spice"\n' for c in bench.CELLS))

    def simulate(env, block, bits, x, nets, name, step, klu, timeout_s, t0=None, max_points=None):
        assert 0 < timeout_s <= bench.TIMEOUT_S
        tried.append((step, klu, max_points))
        # the bits start where the probe's delays put them: 110 ps + 30 ps + SAMPLE_DELAY - SAMPLE_IN_BIT
        assert t0 == pytest.approx(110e-12 + 30e-12 + bench.SAMPLE_DELAY - bench.SAMPLE_IN_BIT, abs=1e-18)
        if fail(step, klu):
            (env["dir"] / f"{name}.log").write_text("singular matrix\n")
            raise bench.BenchError("ngspice: singular matrix")
        return {}, 1e-8, t0, 12.0

    monkeypatch.setattr(bench, "simulate", simulate)
    monkeypatch.setattr(bench, "probe_run", lambda env, block, nets, name, step, klu:
                        ({k: [29e-12, 31e-12] for k in range(4)}, 3.0))
    monkeypatch.setattr(bench, "measure_run", lambda *a: ({"wrong_bits": 0}, {"shift": 0}))
    return tried


def test_a_klu_run_that_fails_is_made_again_at_1_ps_with_the_default_solver(tmp_path, monkeypatch):
    tried = _patch_run(monkeypatch, tmp_path, lambda step, klu: klu)
    figures = bench.run_bench(_fake_env(tmp_path), step=2e-12, klu=True)
    points = bench.fallback_points(140e-12 + bench.SAMPLE_DELAY - bench.SAMPLE_IN_BIT, bench.sequence()[0].size, 16.0)
    assert tried == [(2e-12, True, None), (bench.FALLBACK_STEP, False, points)] and bench.FALLBACK_STEP == 1e-12
    assert figures == {"wrong_bits": 0, "latch_clock_delay_ps": pytest.approx(30.0)}
    details = (tmp_path / "dfe_timing_details.txt").read_text()
    assert f"largest step 1 ps, the default solver, at most {points} time points (the KLU run failed" in details
    assert (tmp_path / "dfe_timing_klu_failed.log").is_file()


def test_a_klu_run_that_succeeds_is_not_made_again(tmp_path, monkeypatch):
    tried = _patch_run(monkeypatch, tmp_path, lambda step, klu: False)
    bench.run_bench(_fake_env(tmp_path), step=2e-12, klu=True)
    assert tried == [(2e-12, True, None)]
    assert "simulator: largest step 2 ps, KLU solver\n" in (tmp_path / "dfe_timing_details.txt").read_text()


def test_a_failed_default_run_fails_the_bench(tmp_path, monkeypatch):
    tried = _patch_run(monkeypatch, tmp_path, lambda step, klu: True)
    with pytest.raises(bench.BenchError, match="singular"):
        bench.run_bench(_fake_env(tmp_path), step=2e-12, klu=True)      # KLU, then the fallback: both fail
    assert [t[:2] for t in tried] == [(2e-12, True), (1e-12, False)] and tried[1][2] > 0
    tried.clear()
    with pytest.raises(bench.BenchError):
        bench.run_bench(_fake_env(tmp_path), step=1e-12, klu=False)     # no second try without KLU
    assert tried == [(1e-12, False, None)]
    assert not (tmp_path / "dfe_timing_details.txt").exists()


def test_the_fallback_is_limited_by_a_count_of_time_points(tmp_path):
    # FALLBACK_POINTS_PER_NS a ns of the run: 4000 x (0.1 ns + 332 bits of 62.5 ps) = 83,400
    assert bench.fallback_points(100e-12, 316, 16.0) == math.ceil(bench.FALLBACK_POINTS_PER_NS * (0.1 + 332 * 0.0625))
    assert bench.fallback_points(100e-12, 316, 16.0) == 83400
    lines, _ = _deck_lines(tmp_path, step=1e-12, klu=False, max_points=83400)
    assert lines.index("stop after 83400") < lines.index("run")
    lines, _ = _deck_lines(tmp_path)
    assert not any(line.startswith("stop after") for line in lines)


# ---- where the stimulus lies against the latch clocks

def _clock_wave(t, crossings, period, vdd=0.7, edge=10e-12):
    v = np.zeros_like(t)
    for c in crossings:
        v += np.clip((t - c + edge / 2) / edge, 0, 1) - np.clip((t - c - period / 2 + edge / 2) / edge, 0, 1)
    return vdd * v


def test_probe_delays_known_answer_by_phase():
    t = np.arange(0, 1.6e-9, 0.5e-12)
    ui, period, ref = 62.5e-12, 250e-12, bench.CLOCK_DELAY + 10e-12
    delays = (30e-12, 34e-12, 41e-12, 45e-12)     # unequal, so that a swapped phase shows
    clocks = [_clock_wave(t, ref + k * ui + delays[k] + period * np.arange(6), period) for k in range(4)]
    got = bench.probe_delays(t, clocks, 0.7, 16.0)
    for k in range(4):
        assert got[k] == pytest.approx([delays[k]] * len(got[k]), abs=0.05e-12) and len(got[k]) >= 2
    # phases 1 and 2 given in each other's place: read a UI off, plus the skew
    swapped = bench.probe_delays(t, [clocks[0], clocks[2], clocks[1], clocks[3]], 0.7, 16.0)
    assert swapped[1][0] == pytest.approx(delays[2] + ui, abs=0.05e-12)
    # a clock that no longer crosses after its first cycle fails
    with pytest.raises(bench.BenchError, match="crosses 1 times"):
        bench.probe_delays(t[t < ref + 1.2 * period], [c[t < ref + 1.2 * period] for c in clocks], 0.7, 16.0)


def test_stimulus_start_puts_the_sampling_instant_into_the_bit():
    t0 = bench.stimulus_start([40e-12, 44e-12], 62.5e-12)
    assert t0 == pytest.approx(bench.CLOCK_DELAY + 10e-12 + 42e-12 + bench.SAMPLE_DELAY - bench.SAMPLE_IN_BIT,
                               abs=1e-18)
    with pytest.raises(bench.BenchError):
        bench.stimulus_start([], 62.5e-12)
    with pytest.raises(bench.BenchError):
        bench.stimulus_start([np.nan], 62.5e-12)


def test_sample_positions_known_answer_and_wrong_phase():
    t = np.arange(0, 1.6e-9, 0.5e-12)
    ui, period, t0 = 62.5e-12, 250e-12, 120e-12
    # phase k's crossings 12 and 16 ps into bits 4m + k: sampled SAMPLE_DELAY later
    into = (12e-12, 16e-12, 12e-12, 16e-12)
    clocks = [_clock_wave(t, t0 + k * ui + into[k] + period * np.arange(5), period) for k in range(4)]
    got = bench.sample_positions(t, clocks, 0.7, ui, t0)
    assert min(got) == pytest.approx(12e-12 + bench.SAMPLE_DELAY, abs=0.05e-12)
    assert max(got) == pytest.approx(16e-12 + bench.SAMPLE_DELAY, abs=0.05e-12)
    with pytest.raises(bench.BenchError, match="another phase"):
        bench.sample_positions(t, [clocks[1], clocks[0], clocks[2], clocks[3]], 0.7, ui, t0)
