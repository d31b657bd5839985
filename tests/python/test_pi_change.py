"""Tests of the interpolator code-change bench's library (python/stabaud/pi_change.py, which benches/pi_change.py runs):
the edge count on synthetic edge trains, the figures, the deck text, and failed runs and files."""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "python"))
from stabaud import pi_change  # noqa: E402

T = 250e-12          # one period at 16 Gb/s, quarter rate
LSB = 3.9e-12        # about one code's step
TC = 10 * T + 100e-12  # the change
PHASE = 60e-12       # the edges before the change: PHASE + n T


def train(step, middle=()):
    """Rising edges: PHASE + n T up to 3.84 periods after the change (past the window before it, BEFORE), then
    `middle` (times after the last edge before, each from that edge), then the grid moved by `step` from the
    first period after the middle on."""
    before = PHASE + np.arange(0, 15) * T                 # the last one at 14 T + 60 ps, 3.84 T after TC
    last = before[-1]
    middle = [last + m for m in middle]
    start = (middle[-1] if middle else last) + T + (0 if middle else step)
    after = start + np.arange(0, 8) * T
    return np.concatenate([before, middle, after])


def count(edges):
    s, measured, expected, diff, err, spread = pi_change.count_change(edges, TC, T)
    return s, diff, err


# ---- known answers

def test_clean_step_down():
    s, diff, err = count(train(-LSB))
    assert s == pytest.approx(-LSB, abs=1e-16)
    assert diff == 0
    assert err == pytest.approx(0, abs=1e-16)


def test_clean_step_up_keeps_its_sign():
    s, diff, err = count(train(+LSB))
    assert s == pytest.approx(+LSB, abs=1e-16)         # a sign slip would give -3.9
    assert diff == 0
    assert err == pytest.approx(0, abs=1e-16)


def test_lost_edge():
    s, diff, err = count(train(-LSB, middle=[2 * T - LSB]))   # one period of 2 T - 3.9 ps
    assert s == pytest.approx(-LSB, abs=1e-16)
    assert diff == -1
    assert err == pytest.approx(T - 2 * LSB, abs=1e-16)       # |2T - 3.9 - T| - 3.9: about a period


def test_added_edge():
    s, diff, err = count(train(-LSB, middle=[0.4 * T, T - LSB]))   # an extra edge inside one period
    assert s == pytest.approx(-LSB, abs=1e-16)
    assert diff == +1
    assert err == pytest.approx(0.6 * T - LSB, abs=1e-16)


def test_period_error_is_exact():
    # a step of +3.9 ps made as one period 13.9 ps long and then one 10 ps short: 10 ps beyond the step, not 5 or 20
    s, diff, err = count(train(+LSB, middle=[T + LSB + 10e-12, 2 * T + LSB]))
    assert s == pytest.approx(LSB, abs=1e-16)
    assert diff == 0
    assert err == pytest.approx(10e-12, abs=1e-16)
    s, diff, err = count(train(+LSB, middle=[T + LSB + 20e-12, 2 * T + LSB]))
    assert err == pytest.approx(20e-12, abs=1e-16)             # twice the slip, twice the error


@pytest.mark.parametrize("middle", [[1.5 * T], [0.5 * T]])
def test_half_period_step_either_way_round(middle):
    # one period of 1.5 T (the step taken late) or of 0.5 T (taken early): both are the step, no edge lost or added
    s, diff, err = count(train(T / 2, middle=middle))
    assert abs(s) == pytest.approx(T / 2, abs=1e-16)
    assert diff == 0
    assert err == pytest.approx(0, abs=1e-16)


def test_a_large_step_that_is_not_half_a_period_still_counts():
    s, diff, err = count(train(-80e-12, middle=[2 * T - 80e-12]))  # far from T/2: a lost edge is a lost edge
    assert s == pytest.approx(-80e-12, abs=1e-16)
    assert diff == -1


def test_a_phase_near_the_fold_does_not_break_the_mean():
    # a step of T/2 - 1 ps, the two settled edges after it jittered by +-1.5 ps: from the last edge before, one
    # lies past +T/2 and one short of it, whose folded mean would be a step near 0 and a lost edge
    edges = train(T / 2 - 1e-12, middle=[1.5 * T - 1e-12])
    settled = np.flatnonzero((edges > TC + pi_change.AFTER[0] * T) & (edges < TC + pi_change.AFTER[1] * T))
    assert settled.size == 2
    edges[settled] += np.array([+1.5e-12, -1.5e-12])
    s, diff, err = count(edges)
    assert abs(s) == pytest.approx(T / 2 - 1e-12, abs=1e-12)
    assert diff == 0


# ---- the figures: sums, signs and worst values in both orders

def result(change, output, diff, err):
    return pi_change.Result(pi_change.Change(*change), output, 0.0, 0, 0, diff, err)


def test_figures_sum_and_split():
    rows = [result((16, 15, 0), "ck0", -1, 240e-12), result((16, 15, 0), "ck180", -1, 230e-12),
            result((15, 16, 0), "ck0", +1, 5e-12), result((8, 7, 3), "ck0", 0, 1e-12)]
    f = pi_change.figures(rows)
    assert f["edges_lost_added"] == 3
    assert f["edges_lost"] == 2
    assert f["edges_added"] == 1
    assert f["period_error"] == pytest.approx(240e-12)
    assert f["period_error_down"] == pytest.approx(240e-12)
    assert f["period_error_up"] == pytest.approx(5e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_figures_worst_in_both_orders(order):
    rows = [result((32, 31, 1), "ck0", 0, 7e-12), result((32, 31, 1), "ck180", 0, 12e-12),
            result((31, 32, 1), "ck0", 0, 3e-12), result((31, 32, 1), "ck180", 0, 9e-12),
            result((8, 7, 1), "ck0", 0, 30e-12)][::order]
    f = pi_change.figures(rows)
    assert f["period_error"] == pytest.approx(30e-12)           # inside a quadrant: in the worst of all
    assert f["period_error_down"] == pytest.approx(12e-12)      # but not in those across a boundary
    assert f["period_error_up"] == pytest.approx(9e-12)


def test_changes_are_a_continuous_path():
    every = pi_change.changes()
    assert len(every) == 80
    assert len(set(every)) == 80
    chunks = pi_change.chunks()
    assert len(chunks) == 5 and all(len(c) == pi_change.PER_DECK == 16 for c in chunks)   # a pair a deck
    for chunk in chunks:
        assert all(a.end == b.start for a, b in zip(chunk, chunk[1:]))
    for (a, b) in pi_change.PAIRS:
        for k in range(8):
            i = every.index(pi_change.Change(a, b, k))
            assert every[i + 1] == pi_change.Change(b, a, k)       # back up at the same instant
    times = pi_change.change_times(chunks[0], T)
    assert times[0] == pytest.approx(3 * T + 100e-12)
    # GAP periods on, rounded up to the instant's place: 5 periods back up at the same instant, 5 1/8 to the next
    assert pi_change.GAP * T <= times[1] - times[0] < (pi_change.GAP + 1) * T
    assert times[1] - times[0] == pytest.approx(math.ceil(pi_change.GAP) * T)
    assert times[2] - times[1] == pytest.approx(math.ceil(pi_change.GAP - 1 / 8) * T + T / 8)
    for c, tc in zip(chunks[0], times):
        assert (tc - 100e-12 - c.instant * T / 8) / T == pytest.approx(round((tc - 100e-12 - c.instant * T / 8) / T))


def test_window_scan_steps_the_bits_together_down_and_up_at_every_offset():
    every = pi_change.window_changes()
    assert len(every) == len(set(every)) == 2 * len(pi_change.SPAN_PS) == 42
    assert all(a.end == b.start for a, b in zip(every, every[1:]))
    assert every[0].start == pi_change.WINDOW_PAIR[0]
    assert list(pi_change.SPAN_PS) == list(range(-24, -3))                 # 1 ps apart
    assert {c.group for c in every} == {"together"}
    assert {(c.start, c.end, c.instant) for c in every} == {
        (a, b, x) for x in pi_change.SPAN_PS for a, b in ((32, 31), (31, 32))}
    chunks = pi_change.window_chunks()
    assert [c for chunk in chunks for c in chunk] == every and all(len(c) <= pi_change.PER_DECK for c in chunks)


def test_groups_step_across_the_fine_span_and_a_margin_each_group_on_its_own_path():
    fine = [-13.0 + 0.25 * k for k in range(13)]                           # -13 to -10 ps
    offsets = pi_change.group_offsets(fine)
    assert offsets[0] == pytest.approx(-14.0) and offsets[-1] == pytest.approx(-9.0)   # 1 ps beyond each end
    assert np.diff(offsets) == pytest.approx([0.5] * (len(offsets) - 1)) and len(offsets) == 11
    # a span that is no whole number of steps still reaches the margin past its end
    odd = pi_change.group_offsets([-13.0, -12.75])
    assert odd[0] == pytest.approx(-14.0) and odd[-1] >= -11.75 - 1e-9 and odd[-2] < -11.75
    paths = pi_change.group_changes(fine)
    assert [p[0].group for p in paths] == [g for g in pi_change.GROUPS if g != "together"]
    for path in paths:
        assert path[0].start == pi_change.WINDOW_PAIR[0]
        assert all(a.end == b.start for a, b in zip(path, path[1:]))       # one code path, down and up by turns
        assert [c.instant for c in path] == pytest.approx(offsets)
        assert all(a.start != b.start for a, b in zip(path, path[1:]))
        assert {(c.start, c.end) for c in path} == {(32, 31), (31, 32)}
    decks = pi_change.group_chunks(fine)
    assert [c for deck in decks for c in deck] == [c for path in paths for c in path]
    assert len(decks) == 4 and all(len(d) <= pi_change.PER_DECK for d in decks)
    for bad in ([], [-13.0], [-10.0, -13.0], [-13.0, float("nan")]):
        with pytest.raises(pi_change.PiChangeError, match="no two offsets"):
            pi_change.group_offsets(bad)


def test_groups_split_every_bit_once():
    for group, (first, later) in pi_change.GROUPS.items():
        assert sorted(first + later) == list(range(6)), group
    assert pi_change.GROUPS["units_first"] == ((0, 1, 2, 3), (4, 5))
    assert pi_change.GROUPS["quadrant_first"] == ((4, 5), (0, 1, 2, 3))
    assert pi_change.GROUPS["c0c2_first"] == ((0, 1, 2), (3, 4, 5))
    assert pi_change.GROUPS["c3c5_first"] == ((3, 4, 5), (0, 1, 2))


PHASES = {32: 246.9e-12, 31: 184.4e-12}


def test_window_times_sit_on_the_old_codes_sampler_crossing():
    chunk = [pi_change.Change(32, 31, -13), pi_change.Change(31, 32, 5), pi_change.Change(32, 31, -24, "units_first"),
             pi_change.Change(31, 32, -4)]
    times = pi_change.change_times(chunk, T, PHASES)
    for c, tc in zip(chunk, times):
        k = (tc - c.instant * 1e-12 - PHASES[c.start]) / T
        assert k == pytest.approx(round(k), abs=1e-6)                     # a crossing of the old code's clock
    assert times[0] == pytest.approx(2 * T + PHASES[32] - 13e-12)          # the first after (LEAD - 1/2) T
    for i in range(3):   # each next change at its old code's first crossing SETTLE periods after this one's sure one
        phase = PHASES[chunk[i].start]
        sure = pi_change.last_crossing(chunk[i], times[i]) + pi_change.SURE
        sure = math.ceil((sure - phase) / T - 1e-9) * T + phase
        ref = times[i + 1] - chunk[i + 1].instant * 1e-12
        assert 0 <= ref - (sure + pi_change.SETTLE * T) < T
    # the skewed change's last bit is SKEW after its instant, and the next change waits for it
    assert pi_change.last_crossing(chunk[2], times[2]) == pytest.approx(times[2] + pi_change.SKEW)
    assert times[3] - times[2] > pi_change.SKEW + pi_change.SETTLE * T
    assert pi_change.last_crossing(chunk[0], times[0]) == times[0]


def test_window_times_refuse_a_missing_or_wrong_phase():
    with pytest.raises(pi_change.PiChangeError, match="no sampler clock phase"):
        pi_change.change_times([pi_change.Change(16, 15, 0)], T, PHASES)
    for bad in (T, -1e-12, float("nan")):
        with pytest.raises(pi_change.PiChangeError, match="outside one period"):
            pi_change.change_times([pi_change.Change(32, 31, 0)], T, {32: bad})


def test_skewed_groups_cross_skew_apart():
    chunk = [pi_change.Change(32, 31, -10, "quadrant_first")]
    times = [1e-9]
    for bit in range(6):
        pts = pi_change.code_pwl(chunk, times, bit)
        centre = (pts[1][0] + pts[2][0]) / 2
        assert centre == pytest.approx(1e-9 + (pi_change.SKEW if bit < 4 else 0.0), abs=1e-15), bit
        assert pts[1][1] == (32 >> bit) & 1 and pts[2][1] == (31 >> bit) & 1


def clock_wave(phase, periods=5, dt=1e-12, move=0.0):
    """A 0 to 0.7 V square wave of period T whose rising mid-supply crossings fall at phase + n T (+ n move)."""
    t = np.arange(0, periods * T, dt)
    edges = phase + np.arange(-1, periods + 1) * T + np.arange(-1, periods + 1) * move
    v = np.zeros_like(t)
    for e in edges:
        v = np.where((t >= e - 5e-12) & (t < e + T / 2), np.clip((t - e + 5e-12) / 10e-12, 0, 1), v)
    return np.column_stack([t, 0.7 * v])


@pytest.mark.parametrize("phase", [10e-12, 120e-12, 246.9e-12])
def test_sampler_phase_known_answer(phase):
    assert pi_change.sampler_phase(clock_wave(phase), 0.7, T) == pytest.approx(phase, abs=0.2e-12)


def test_sampler_phase_near_the_fold_and_a_factor_of_two():
    # crossings at 249.8 ps and, wrapped, at 0.2 ps modulo T: the mean stays at the fold, not at T / 2
    assert pi_change.sampler_phase(clock_wave(249.9e-12, move=0.2e-12), 0.7, T) % T in (
        pytest.approx(0.1e-12, abs=0.3e-12), pytest.approx(249.9e-12, abs=0.3e-12))
    assert pi_change.sampler_phase(clock_wave(60e-12), 0.7, T) != pytest.approx(120e-12, abs=10e-12)


def test_sampler_phase_refuses_a_moving_flat_or_garbled_clock():
    with pytest.raises(pi_change.PiChangeError, match="move"):
        pi_change.sampler_phase(clock_wave(100e-12, move=3e-12), 0.7, T)
    flat = clock_wave(100e-12)
    flat[:, 1] = 0.0
    with pytest.raises(pi_change.PiChangeError, match="crossings"):
        pi_change.sampler_phase(flat, 0.7, T)
    bad = clock_wave(100e-12)
    bad[7, 1] = np.nan
    with pytest.raises(pi_change.PiChangeError):
        pi_change.sampler_phase(bad, 0.7, T)
    with pytest.raises(pi_change.PiChangeError):
        pi_change.sampler_phase(bad[:5], 0.7, T)


def test_settled_edges_after_count_from_the_last_bit():
    edges = train(-LSB)
    s, measured, expected, diff, err, _ = pi_change.count_change(edges, TC, T, last=TC)
    assert s == pytest.approx(-LSB, abs=1e-15) and diff == 0
    # counted from a last bit one period later the step is the same, the count one edge longer
    s2, measured2, expected2, diff2, _, _ = pi_change.count_change(edges, TC, T, last=TC + T)
    assert s2 == pytest.approx(-LSB, abs=1e-15) and diff2 == 0 and expected2 == expected + 1
    with pytest.raises(pi_change.PiChangeError):
        pi_change.count_change(edges, TC, T, last=TC - T)


# ---- the deck

def test_deck_text():
    chunk = pi_change.chunks()[3]                                  # 0 > 63 and back: every bit changes
    text = pi_change.deck(chunk, "h.spice", "n.spice", T, "w.txt")
    lines = text.splitlines()
    assert "xpii cki_p cki_n ckq_p ckq_n pii0 pii1 pii2 pii3 pii4 pii5 pi_ip pi_in vdd vss pi_slice" in lines
    for load in ("cw_ck0 ck0 0 '8*", "cw_ck180 ck180 0 '8*", "cw_pi_ip pi_ip 0 '2*", "cw_pi_in pi_in 0 '2*",
                 "cw_cki_p cki_p 0 '3*", "cw_ckq_n ckq_n 0 '3*", "cw_pii5 pii5 0 'cw_route", "cw_s2p s2p 0 '2*",
                 "cw_sd3 sd3 0 '2*"):
        assert any(line.startswith(load) for line in lines), load
    for cell in ("xcb0 pi_ip ck0 vdd vss clkbuf", "xcb180 pi_in ck180 vdd vss clkbuf",
                 "xdiv ck0 ck180 s2p s2n m2p m2n vdd vss div2", "vcm dcm 0 '0.5*vdd/0.7'"):
        assert cell in lines
    assert "tran 4p" in text and "klu" not in text and pi_change.DONE in text
    assert ("wrdata w.txt v(cki_p) v(ck0) v(ck180) v(xpii.cra) v(xpii.ka0) v(xpii.ka1) v(xpii.ka2) v(xpii.ka3) "
            "v(xpii.ka4) v(xpii.ka5) v(xpii.crb) v(xpii.kb0)") in text and "v(xpii.cre) v(xpii.ke0)" in text
    times = pi_change.change_times(chunk, T)
    for bit in range(6):
        pts = pi_change.code_pwl(chunk, times, bit)
        ramps = [(t1 - t0) for (t0, v0), (t1, v1) in zip(pts, pts[1:]) if v0 != v1]
        assert len(ramps) == len(chunk)                         # every change moves every bit
        assert ramps == pytest.approx([20e-12] * len(chunk), abs=1e-18)


def test_bits_that_do_not_change_stay_put():
    chunk = pi_change.chunks()[0]                                  # 16 <> 15: bits 0 .. 4 change, bit 5 stays 0
    times = pi_change.change_times(chunk, T)
    assert pi_change.code_pwl(chunk, times, 5) == [(0.0, 0)]
    assert len(pi_change.code_pwl(chunk, times, 4)) == 1 + 2 * len(chunk)
    text = pi_change.deck(chunk, "h.spice", "n.spice", T, "w.txt")
    assert "vc5 sc5 0 pwl(0.000000e+00 0)" in text
    chunk = pi_change.chunks()[4]                                  # 8 <> 7: bits 4 and 5 stay 0
    assert pi_change.code_pwl(chunk, pi_change.change_times(chunk, T), 4) == [(0.0, 0)]


def test_decks_start_the_code_path_at_their_first_code_and_the_probe_writes_the_sampler_clock():
    chunk = pi_change.chunks()[3]                                  # from 0
    text = pi_change.deck(chunk, "h.spice", "n.spice", T, "w.txt")
    ic = [line for line in text.splitlines() if line.startswith(".ic ")]
    assert len(ic) == 1 and "v(xpii.ka0)=0 " in ic[0] and "v(xpii.ld)={vdd}" in ic[0] and "v(xpii.km0b)={vdd}" in ic[0]
    window = pi_change.window_chunks()[0]                          # from 32
    text = pi_change.deck(window, "h.spice", "n.spice", T, "w.txt", PHASES)
    assert "v(xpii.ka5)={vdd}" in text and "v(xpii.ke4)=0 " in text
    probe = pi_change.probe_deck(31, "h.spice", "n.spice", T, "p.txt")
    assert "wrdata p.txt v(xpii.cre)" in probe and "vc0 sc0 0 {vdd}" in probe and "vc5 sc5 0 0" in probe
    assert "v(xpii.kb4)={vdd}" in probe and "pwl" not in probe.split("vc0", 1)[1].split("\n", 1)[0]


def test_deck_refuses_a_code_path_that_jumps():
    chunk = [pi_change.Change(16, 15, 0), pi_change.Change(16, 15, 1)]
    with pytest.raises(pi_change.PiChangeError):
        pi_change.deck(chunk, "h", "n", T, "w.txt")


# ---- failed runs, missing or garbled files

def write_wave(path, rows, names=pi_change.COLUMNS):
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.6e}" for v in row) for row in rows) + "\n")


def test_read_a_good_file(tmp_path):
    rows = np.column_stack([np.arange(20) * 1e-12, np.zeros((20, len(pi_change.COLUMNS) - 1))])
    write_wave(tmp_path / "w.txt", rows)
    assert pi_change.read(tmp_path / "w.txt").shape == (20, len(pi_change.COLUMNS))


def test_missing_or_garbled_waveform_raises(tmp_path):
    with pytest.raises(pi_change.PiChangeError):
        pi_change.read(tmp_path / "none.txt")
    (tmp_path / "g.txt").write_text(" ".join(pi_change.COLUMNS) + "\n1 2 x 4\n")
    with pytest.raises(pi_change.PiChangeError):
        pi_change.read(tmp_path / "g.txt")
    (tmp_path / "e.txt").write_text(" ".join(pi_change.COLUMNS) + "\n")
    with pytest.raises(pi_change.PiChangeError):
        pi_change.read(tmp_path / "e.txt")
    rows = np.column_stack([np.arange(20) * 1e-12, np.zeros((20, len(pi_change.COLUMNS) - 1))])
    rows[5, 2] = np.nan
    write_wave(tmp_path / "n.txt", rows)
    with pytest.raises(pi_change.PiChangeError):
        pi_change.read(tmp_path / "n.txt")
    write_wave(tmp_path / "c.txt", rows[:, :3], names=pi_change.COLUMNS[:3])
    with pytest.raises(pi_change.PiChangeError):
        pi_change.read(tmp_path / "c.txt")


def test_unfinished_or_failed_log_raises():
    pi_change.check_log(f"No. of Data Rows : 9746\n{pi_change.DONE}\n")
    with pytest.raises(pi_change.PiChangeError, match="did not finish"):
        pi_change.check_log("No. of Data Rows : 9746\n")
    with pytest.raises(pi_change.PiChangeError, match="failed"):
        pi_change.check_log(f"Error: timestep too small\n{pi_change.DONE}\n")


def test_no_settled_edge_raises():
    edges = train(-LSB)
    with pytest.raises(pi_change.PiChangeError, match="before"):
        pi_change.count_change(edges[edges > TC + pi_change.BEFORE[1] * T], TC, T)
    with pytest.raises(pi_change.PiChangeError, match="after"):
        pi_change.count_change(edges[edges < TC + pi_change.AFTER[0] * T], TC, T)
    with pytest.raises(ValueError):
        pi_change.count_change([np.nan, 1e-9], TC, T)


def test_count_deck_of_a_flat_output_raises():
    t = np.linspace(0, 10e-9, 2001)
    data = np.column_stack([t, np.zeros_like(t), np.zeros_like(t), np.zeros_like(t)])
    with pytest.raises(pi_change.PiChangeError):
        pi_change.count_deck(data, pi_change.chunks()[0], 0.7, T)


def test_bench_refuses_a_netlist_without_its_cells(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=0.7\n.param gbps=16\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt pi_slice a b\n.ends pi_slice\n")      # wrong ports, and no clkbuf .. div2
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    env.update(SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(cells), SIGNOFF_DIR=str(tmp_path))
    r = subprocess.run([sys.executable, str(ROOT / "benches" / "pi_change.py")], cwd=ROOT, env=env,
                       capture_output=True, text=True)
    assert r.returncode == 1
    assert "pi_slice" in r.stderr
    assert not re.search(r"(?m)^\s*\w+\s*=", r.stdout)
    assert not list(tmp_path.glob("*.sp")) and not list(tmp_path.glob("*.cir"))   # no deck run


# ---- the windows' spacing, the fine scan's span and decks

def test_spread_of_settled_edges_is_exact():
    before = PHASE + np.arange(0, 15) * T                  # the last at 3.84 T after TC, one in the window before
    after = TC + 7.3 * T + np.arange(-3, 4) * T            # two in the window after, at 7.3 and 8.3 T
    edges = np.concatenate([before, after])
    assert pi_change.count_change(edges, TC, T)[5] == pytest.approx(0, abs=1e-16)
    edges[np.flatnonzero(np.isclose(edges, TC + 8.3 * T, rtol=0, atol=1e-15))] += 1.2e-12
    assert pi_change.count_change(edges, TC, T)[5] == pytest.approx(1.2e-12, abs=1e-16)   # not 0.6 or 2.4


def test_decks_refuse_changes_too_close_for_the_windows():
    need = max(pi_change.AFTER[0] - pi_change.BEFORE[0], pi_change.AFTER[1] - pi_change.EARLIEST)
    chunk = [pi_change.Change(32, 31, -10), pi_change.Change(31, 32, -10)]
    pi_change.check_spacing(chunk, [1e-9, 1e-9 + need * T], T)
    with pytest.raises(pi_change.PiChangeError, match="periods after the one before"):
        pi_change.check_spacing(chunk, [1e-9, 1e-9 + (need - 0.05) * T], T)
    # a group's change counts from its last bit, SKEW after its instant
    skewed = [pi_change.Change(32, 31, -10, "units_first"), pi_change.Change(31, 32, -10)]
    with pytest.raises(pi_change.PiChangeError):
        pi_change.check_spacing(skewed, [1e-9, 1e-9 + need * T], T)
    # a scan's change waits for the sampler's clock to settle at the old code: register A takes a code up to 3.9
    # periods after the sampler's sure crossing, whose clock then crosses once more at the code before
    for chunk in (pi_change.window_chunks() + pi_change.fine_chunks([-24.5, -4.0])
                  + pi_change.group_chunks([-24.5, -4.0])):
        times = pi_change.change_times(chunk, T, {c: (0.4 if c % 32 < 16 else 0.15) * T for c in range(64)})
        for c, tc, nxt in zip(chunk, times, times[1:]):
            assert nxt - pi_change.last_crossing(c, tc) >= 4.6 * T
    # the windows themselves keep the count clear of the next change and the next change clear of this one's moves
    assert pi_change.BEFORE[1] < pi_change.EARLIEST and pi_change.BEFORE[1] - pi_change.BEFORE[0] >= 1
    assert pi_change.AFTER[1] - pi_change.AFTER[0] >= 1
    for chunk in (pi_change.chunks() + pi_change.window_chunks() + pi_change.fine_chunks([-14.0, -13.75])
                  + pi_change.group_chunks([-14.0, -13.75])):
        phases = {c: 0.4 * T for c in range(64)}
        pi_change.check_spacing(chunk, pi_change.change_times(chunk, T, None if chunk in pi_change.chunks()
                                                              else phases), T)


def samples_of(classes):
    """{change: E's first sample} for the window scan's changes of the bits together, classes {offset: (down, up)}."""
    return {pi_change.Change(s, e, x): got for x, pair in classes.items()
            for (s, e), got in zip(((32, 31), (31, 32)), pair)}


def clean_window(mixed_from, old_from):
    return {x: ("new", "new") if x < mixed_from else ("old", "old") if x >= old_from else ("mixed", "new")
            for x in pi_change.SPAN_PS}


def test_fine_offsets_bracket_the_window():
    offsets = pi_change.fine_offsets(samples_of(clean_window(-15, -13)))   # new to -16, old from -13
    assert offsets[0] == pytest.approx(-16)
    assert offsets[-1] == pytest.approx(-13)
    assert np.diff(offsets) == pytest.approx([0.25] * (len(offsets) - 1))
    assert len(offsets) == 13
    # a window elsewhere moves the span with it, and a direction that disagrees counts as in the window
    classes = clean_window(-10, -8)
    classes[-12] = ("new", "old")
    offsets = pi_change.fine_offsets(samples_of(classes))
    assert offsets[0] == pytest.approx(-13) and offsets[-1] == pytest.approx(-8)


def test_fine_offsets_refuse_a_scan_that_does_not_bracket_the_window():
    for classes in (clean_window(-30, -13), clean_window(-15, 0), {x: ("old", "old") for x in pi_change.SPAN_PS}):
        with pytest.raises(pi_change.PiChangeError, match="does not bracket"):
            pi_change.fine_offsets(samples_of(classes))
    partial = samples_of(clean_window(-15, -13))
    del partial[pi_change.Change(31, 32, -20)]
    with pytest.raises(pi_change.PiChangeError, match="no sampler reading"):
        pi_change.fine_offsets(partial)


def test_fine_scan_steps_every_boundary_down_and_up_at_every_offset():
    offsets = [-16.5 + 0.25 * k for k in range(17)]
    paths = pi_change.fine_changes(offsets)
    assert [(p[0].start, p[0].end) for p in paths] == list(pi_change.FINE_PAIRS)
    assert pi_change.FINE_PAIRS == ((16, 15), (32, 31), (48, 47), (0, 63))
    for (a, b), path in zip(pi_change.FINE_PAIRS, paths):
        assert len(path) == 2 * len(offsets) and all(c.end == d.start for c, d in zip(path, path[1:]))
        assert {(c.start, c.end, c.instant) for c in path} == {
            (s, e, x) for x in offsets for s, e in ((a, b), (b, a))}
    decks = pi_change.fine_chunks(offsets)
    assert [c for deck in decks for c in deck] == [c for path in paths for c in path]
    assert all(len(d) <= pi_change.PER_DECK for d in decks) and len(decks) == 4 * 3   # 34 changes in 3 decks of 12/10
    assert [len(d) for d in decks[:3]] == [12, 12, 10]
    for deck in decks:
        assert all(c.end == d.start for c, d in zip(deck, deck[1:]))


# ---- the register reads

def clock_and_lines(codes, phase=100e-12, dt=0.5e-12, change_after=15e-12):
    """A clock rising at phase + n T and six lines holding codes[n] from change_after past the n-th rise."""
    n = len(codes)
    t = np.arange(0, (n + 1) * T, dt)
    clock = clock_wave(phase, periods=n + 1, dt=dt)[: t.size, 1]
    lines = np.zeros((6, t.size))
    for k, code in enumerate(codes):
        start = phase + k * T + change_after
        for bit in range(6):
            lines[bit, t >= start] = 0.7 * ((code >> bit) & 1)
    return t, clock, lines


def test_register_reads_known_codes_and_the_edge_they_are_read_at():
    t, clock, lines = clock_and_lines([32, 31, 47, 31])
    reads = pi_change.register_reads(t, clock, lines, 0.7)
    crossings = [x for x, _ in reads]
    assert crossings == pytest.approx([100e-12 + k * T for k in range(len(crossings))], abs=0.2e-12)
    # each read is the code taken at the crossing before: lines that move 15 ps after a crossing are read old
    assert [code for _, code in reads][1:4] == [32, 31, 47]
    # lines that move 1 ps before the crossing are read new at it (read 2 ps ahead, not after)
    t, clock, lines = clock_and_lines([5, 6, 7], change_after=T - 1e-12)
    assert [code for _, code in pi_change.register_reads(t, clock, lines, 0.7)][1:3] == [0, 5]
    t, clock, lines = clock_and_lines([5, 6, 7], change_after=T - 3e-12)
    assert [code for _, code in pi_change.register_reads(t, clock, lines, 0.7)][1:3] == [5, 6]


def test_register_reads_leave_a_line_between_the_levels_unread():
    t, clock, lines = clock_and_lines([16, 15, 16])
    lines[4, (t > 500e-12) & (t < 700e-12)] = 0.35                      # c4 at mid-supply at the read at 598 ps
    codes = [code for _, code in pi_change.register_reads(t, clock, lines, 0.7)]
    assert codes[1:4] == [16, None, 16]
    lines[4, (t > 500e-12) & (t < 700e-12)] = 0.6                       # above HIGH (0.525 V): a 1
    assert [code for _, code in pi_change.register_reads(t, clock, lines, 0.7)][1:4] == [16, 31, 16]


def test_register_reads_refuse_wrong_or_garbled_lines():
    t, clock, lines = clock_and_lines([1, 2])
    with pytest.raises(pi_change.PiChangeError):
        pi_change.register_reads(t, clock, lines[:5], 0.7)
    with pytest.raises(pi_change.PiChangeError):
        pi_change.register_reads(t, clock, lines[:, :-1], 0.7)
    lines[2, 300] = np.nan
    with pytest.raises(pi_change.PiChangeError, match="not finite"):
        pi_change.register_reads(t, clock, lines, 0.7)


E_PHASES = {32: 60e-12, 31: 60e-12}   # the synthetic decks' sampler clock crosses at 60 ps + n T at either code


def deck_wave(chunk, a_codes=None, b_codes=None, e_codes=None, phases=E_PHASES):
    """A deck's waveform: registers A, B and E each on a clock of its own holding a code a period from each rise;
    by default each takes the new code of the change in force 4 (A), 4.5 (B) and 1 (E) periods after it."""
    times = pi_change.change_times(chunk, T, phases)
    stop = pi_change.last_crossing(chunk[-1], times[-1]) + (pi_change.AFTER[1] + 0.2) * T
    dt = 1e-12
    t = np.arange(0, stop, dt)
    columns = {"time": t, "v(cki_p)": np.zeros_like(t), "v(ck0)": np.zeros_like(t), "v(ck180)": np.zeros_like(t)}

    def held(delay, codes, n):
        if codes is not None:
            return codes[n] if n < len(codes) else codes[-1]
        x = 40e-12 + n * T - delay * T
        done = [c.end for c, tc in zip(chunk, times) if tc <= x]
        return done[-1] if done else chunk[0].start

    for register, (clock, lines), phase, delay, codes in (
            ("a", pi_change.REGISTERS["a"], 40e-12, 4, a_codes), ("b", pi_change.REGISTERS["b"], 165e-12, 4.5, b_codes),
            ("e", pi_change.REGISTERS["e"], 60e-12, 1, e_codes)):
        n = int(stop / T) + 1
        wave = clock_wave(phase, periods=n + 1, dt=dt)[: t.size, 1]
        columns[f"v(xpii.{clock})"] = wave
        seq = [held(delay, codes, k) for k in range(n + 1)]
        for bit, net in enumerate(lines):
            v = np.zeros_like(t)
            for k, code in enumerate(seq):
                v[t >= phase + k * T + 15e-12] = 0.7 * ((code >> bit) & 1)
            columns[f"v(xpii.{net})"] = v
    return np.column_stack([columns[name] for name in pi_change.COLUMNS])


def test_read_deck_counts_mixed_periods_of_each_register():
    chunk = [pi_change.Change(32, 31, -14), pi_change.Change(31, 32, -14)]
    clean = pi_change.read_deck(deck_wave(chunk), chunk, 0.7, T, E_PHASES)
    assert [(r.mixed_a, r.mixed_b, r.sampler_mixed) for r in clean] == [(0, 0, 0), (0, 0, 0)]
    # A holds 47 (a mix of 32 and 31) for three periods after the first change, B the same half a period later
    times = pi_change.change_times(chunk, T, E_PHASES)
    k = int(math.ceil((times[0] + 4 * T - 40e-12) / T))
    a = [32] * k + [47] * 3 + [31] * 30
    b = [32] * k + [47, 47] + [31] * 30
    reads = pi_change.read_deck(deck_wave(chunk, a_codes=a, b_codes=b), chunk, 0.7, T, E_PHASES)
    assert (reads[0].mixed_a, reads[0].mixed_b) == (3, 2)                # not 2 and 3: each register its own
    assert (reads[1].mixed_a, reads[1].mixed_b) == (0, 0)
    figures = pi_change.read_figures(reads)
    assert figures["mixed_periods"] == 5 and figures["mixed_periods_a"] == 3 and figures["mixed_periods_b"] == 2
    assert figures["mixed_changes"] == 1 and figures["changes"] == 2


def test_read_deck_classes_the_samplers_first_sample():
    chunk = [pi_change.Change(32, 31, -14), pi_change.Change(31, 32, -14)]
    times = pi_change.change_times(chunk, T, E_PHASES)
    first = [int(math.floor((tc - 60e-12) / T)) + 1 for tc in times]     # E's first crossing after each change
    e = [32] * (first[0]) + [47] + [31] * (first[1] - first[0] - 1) + [31] + [32] * 40
    reads = pi_change.read_deck(deck_wave(chunk, e_codes=e), chunk, 0.7, T, E_PHASES)
    assert [r.first for r in reads] == ["mixed", "old"]
    assert reads[0].sampler_mixed == 1 and reads[1].sampler_mixed == 0
    e = [32] * (first[0]) + [31] * (first[1] - first[0]) + [32] * 40
    reads = pi_change.read_deck(deck_wave(chunk, e_codes=e), chunk, 0.7, T, E_PHASES)
    assert [r.first for r in reads] == ["new", "new"]


def test_read_deck_refuses_a_waveform_without_the_register_columns():
    chunk = [pi_change.Change(32, 31, -14)]
    wave = deck_wave(chunk)
    with pytest.raises(pi_change.PiChangeError, match="columns"):
        pi_change.read_deck(wave[:, :4], chunk, 0.7, T, E_PHASES)
    with pytest.raises(pi_change.PiChangeError, match="clock edges"):
        pi_change.read_deck(wave[: wave.shape[0] // 3], chunk, 0.7, T, E_PHASES)
    with pytest.raises(pi_change.PiChangeError):
        pi_change.read_figures([])


def test_read_deck_refuses_a_scan_whose_sampler_clock_is_not_at_the_old_codes_phase():
    chunk = [pi_change.Change(32, 31, -14), pi_change.Change(31, 32, -14)]
    wave = deck_wave(chunk)
    pi_change.read_deck(wave, chunk, 0.7, T, E_PHASES)
    moved = {32: 60e-12, 31: 60e-12 + 5e-12}       # the second change's old code 5 ps off the clock
    times = pi_change.change_times(chunk, T, moved)
    with pytest.raises(pi_change.PiChangeError, match="old code's phase"):
        pi_change.read_deck(deck_wave(chunk, phases=moved), chunk, 0.7, T, moved)
    assert times[0] == pi_change.change_times(chunk, T, E_PHASES)[0]


def fine_reads(firsts):
    """Reads of the fine scan: firsts {(pair, offset): (first down, first up)}."""
    rows = []
    for ((a, b), x), (down, up) in firsts.items():
        rows += [pi_change.Reads(pi_change.Change(a, b, x), 0, 0, down, 0),
                 pi_change.Reads(pi_change.Change(b, a, x), 0, 0, up, 0)]
    return rows


def clean_fine(offsets, late=None):
    """Every pair clean at both ends of offsets; `late` (a pair) mixed at the last offset in one direction."""
    firsts = {}
    for pair in pi_change.FINE_PAIRS:
        for x in offsets:
            firsts[(pair, x)] = ("new", "new") if x == offsets[0] else ("old", "old") if x == offsets[-1] else (
                "mixed", "old")
    if late is not None:
        firsts[(late, offsets[-1])] = ("old", "mixed")
    return firsts


def test_fine_ends_and_the_extension_past_an_end_that_is_not_clean():
    offsets = [-15.0 + 0.25 * k for k in range(13)]
    assert pi_change.fine_extension(fine_reads(clean_fine(offsets))) == []
    ends = pi_change.fine_ends(fine_reads(clean_fine(offsets, late=(48, 47))))
    assert ends[(48, 47)] == (-15.0, -12.0, True, False) and ends[(16, 15)] == (-15.0, -12.0, True, True)
    more = pi_change.fine_extension(fine_reads(clean_fine(offsets, late=(48, 47))))
    assert len(more) == 1 and len(more[0]) == 2 * pi_change.FINE_EXTEND
    assert [c.instant for c in more[0][::2]] == pytest.approx([-11.75, -11.5, -11.25, -11.0])   # outward, 0.25 apart
    assert more[0][0] == pi_change.Change(48, 47, -11.75)
    assert all(c.end == d.start for c, d in zip(more[0], more[0][1:]))
    # the first offset not clean: the span grows the other way, from its first offset down
    firsts = clean_fine(offsets)
    firsts[((0, 63), -15.0)] = ("mixed", "new")
    more = pi_change.fine_extension(fine_reads(firsts))
    assert len(more) == 1 and more[0][0] == pi_change.Change(0, 63, -15.25) and more[0][-1].instant == -16.0
    # once extended, the new end decides
    firsts = clean_fine(offsets, late=(48, 47))
    firsts.update({((48, 47), -11.75): ("old", "old")})
    assert pi_change.fine_ends(fine_reads(firsts))[(48, 47)] == (-15.0, -11.75, True, True)
    with pytest.raises(pi_change.PiChangeError, match="no fine scan reads"):
        pi_change.fine_ends([r for r in fine_reads(clean_fine(offsets)) if r.change.start not in (16, 15)])
