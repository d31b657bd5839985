"""Known answers and garbled inputs for the CTLE linearity measurement (scripts/ctle_linearity.py)."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "scripts"))

import ctle_linearity as lin  # noqa: E402
from ctle_linearity import LinearityError  # noqa: E402

F0 = 100e6


def uneven_times(stop, n=20000, seed=3):
    """Sorted, unevenly spaced times from 0 to stop (as a simulator's steps are)."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5, 1.5, n)
    t = np.concatenate([[0.0], np.cumsum(steps)])
    return t * stop / t[-1]


def test_harmonics_of_a_known_waveform():
    t = uneven_times(30e-9)
    w = 2 * np.pi * F0
    x = 0.1 + 0.3 * np.sin(w * t + 0.4) + 0.01 * np.cos(2 * w * t) + 0.03 * np.sin(3 * w * t - 1.0)
    amps = lin.harmonics(t, x, F0, start=10e-9, periods=2)
    assert amps[:4] == pytest.approx([0.1, 0.3, 0.01, 0.03], abs=2e-5)
    assert np.all(amps[4:] < 2e-5)
    assert lin.thd(amps) == pytest.approx(math.hypot(0.01, 0.03) / 0.3, rel=1e-3)


def test_thd_doubles_with_the_harmonics_and_ignores_the_mean():
    assert lin.thd([0.0, 1.0, 0.02, 0.0]) == pytest.approx(0.02)
    assert lin.thd([5.0, 1.0, 0.04, 0.0]) == pytest.approx(0.04)
    assert lin.thd([0.0, 0.5, 0.02, 0.0]) == pytest.approx(0.04)


def test_thd_refuses_a_missing_fundamental():
    with pytest.raises(LinearityError):
        lin.thd([0.1, 0.0, 0.01])
    with pytest.raises(LinearityError):
        lin.thd([0.1, 1.0])


def test_gain_and_its_sign():
    assert lin.gain_db(0.5, 1.0) == pytest.approx(-6.0206, abs=1e-4)
    assert lin.gain_db(1.0, 0.5) == pytest.approx(6.0206, abs=1e-4)
    with pytest.raises(LinearityError):
        lin.gain_db(0.0, 1.0)


@pytest.mark.parametrize("by_code", [{0: -0.5, 15: -0.9}, {0: -0.9, 15: -0.5}])
def test_worst_compression_is_the_most_negative_in_either_order(by_code):
    assert lin.worst_compression(by_code) == -0.9


@pytest.mark.parametrize("by_code", [{0: 0.03, 15: 0.05}, {0: 0.05, 15: 0.03}])
def test_worst_thd_is_the_largest_in_either_order(by_code):
    assert lin.worst_thd(by_code) == 0.05


def test_worst_of_nothing_raises():
    with pytest.raises(LinearityError):
        lin.worst_compression({})
    with pytest.raises(LinearityError):
        lin.worst_thd({})


def test_peak_to_peak_in_the_window_only():
    t = np.linspace(0, 10, 1001)
    x = np.where(t < 5, 10.0 * np.sin(t), np.sin(2 * np.pi * t))
    assert lin.peak_to_peak(t, x, 5.0, 10.0) == pytest.approx(2.0, abs=1e-3)
    with pytest.raises(LinearityError):
        lin.peak_to_peak(t, x, 20.0, 30.0)


@pytest.mark.parametrize("t, x, start", [
    ([], [], 0.0),
    ([0.0, 1e-9], [0.0], 0.0),
    ([0.0, 1e-9, 5e-9, 40e-9], [0.0, np.nan, 1.0, 0.0], 10e-9),
    ([0.0, 20e-9, 10e-9, 40e-9], [0.0, 1.0, 0.0, 1.0], 10e-9),
    ([0.0, 1e-9, 25e-9], [0.0, 1.0, 0.0], 10e-9),          # ends before the window's end (30 ns)
    ([12e-9, 20e-9, 40e-9], [0.0, 1.0, 0.0], 10e-9),        # starts after the window's start
])
def test_harmonics_refuse_garbled_waveforms(t, x, start):
    with pytest.raises(LinearityError):
        lin.harmonics(t, x, F0, start=start, periods=2)


def synthetic_run(gain=0.6, cubic=0.4, in_large=0.325, in_small=0.005, vds=(0.17, 0.09)):
    """Columns as the deck writes them: each chain's pads carry a sine of its amplitude (peak, differential),
    its output gain * x - cubic * x^3 (so the large runs compress); the tails' drains swing from vds[0]
    down to vds[1] in the large runs, and their vdssat is 0.10 V less a tenth of the drain's swing (0.104 V
    where the drain is lowest, 0.096 V where it is highest)."""
    t = uneven_times((lin.SETTLE_PERIODS + lin.WINDOW_PERIODS) / F0)
    w = 2 * np.pi * F0
    data = {"time": t}
    for tag, _, kind in lin.CHAINS:
        a = in_large if kind == "large" else in_small
        x = a * np.sin(w * t)
        y = gain * x - cubic * x ** 3
        data[f"v(p{tag}_p)"], data[f"v(p{tag}_n)"] = 0.5 + x / 2, 0.5 - x / 2
        data[f"v(o{tag}_p)"], data[f"v(o{tag}_n)"] = 0.5 + y / 2, 0.5 - y / 2
        if kind == "large":
            for d, s in lin.tails(tag).values():
                swing = np.sin(w * t)
                data[d] = (vds[0] + vds[1]) / 2 + (vds[0] - vds[1]) / 2 * swing
                data[s] = 0.10 - 0.004 * swing
    return data


def test_measure_on_a_known_compressing_amplifier():
    gain, cubic, a = 0.6, 0.4, 0.325
    figures = lin.measure(synthetic_run(gain, cubic, in_large=a))
    # fundamental of g a sin - c a^3 sin^3 is (g a - 3/4 c a^3); third harmonic c a^3 / 4
    fund = gain * a - 0.75 * cubic * a ** 3
    assert figures["in_mvppd"] == pytest.approx(2e3 * a, rel=1e-4)
    assert figures["gain_small_db"] == pytest.approx(20 * math.log10(gain), abs=1e-3)
    assert figures["gain_large_db"] == pytest.approx(20 * math.log10(fund / a), abs=1e-3)
    assert figures["compression_db"] == pytest.approx(20 * math.log10(fund / (gain * a)), abs=1e-3)
    assert figures["compression_db"] < 0
    assert figures["thd_pct"] == pytest.approx(100 * (cubic * a ** 3 / 4) / fund, rel=1e-3)
    assert figures["out_mvppd"] == pytest.approx(2e3 * (gain * a - cubic * a ** 3), rel=1e-3)
    assert figures["tail_vds_min_mv"] == pytest.approx(90.0, abs=0.1)
    assert figures["tail_vdsat_at_min_mv"] == pytest.approx(104.0, abs=0.1)
    assert figures["tail_margin_min_mv"] == pytest.approx(-14.0, abs=0.1)


def test_measure_sees_expansion_with_the_opposite_sign():
    figures = lin.measure(synthetic_run(cubic=-0.4))
    assert figures["compression_db"] > 0


def test_measure_refuses_a_missing_column():
    data = synthetic_run()
    del data["v(ol15_p)"]
    with pytest.raises(LinearityError, match="ol15_p"):
        lin.measure(data)


def test_main_fails_clearly_on_a_missing_cells_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(sys, "argv", ["ctle_linearity.py", "--cells", str(tmp_path / "none.spice"),
                                      "--dir", str(tmp_path / "run")])
    assert lin.main() == 1
    out, err = capsys.readouterr()
    assert "no such cells file" in err
    assert "=" not in out


def test_main_refuses_cells_without_the_ctle_stage(tmp_path, monkeypatch, capsys):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt rx_term inp inn vdd vss\n.ends\n.subckt dt_latch a b\n.ends\n")
    monkeypatch.setattr(sys, "argv", ["ctle_linearity.py", "--cells", str(cells), "--dir", str(tmp_path / "run")])
    assert lin.main() == 1
    assert "ctle_stage" in capsys.readouterr().err


def test_deck_has_every_chain_and_its_code():
    deck = lin.deck_text("* header\n", "* cells\n", "* ctle\n", 780.0)
    for tag, code, _ in lin.CHAINS:
        assert f"xctle{tag} " in deck
        rails = [line.split()[2] for line in deck.splitlines() if line.startswith(f"rc{tag}")]
        assert rails == ["vdd" if (code >> b) & 1 else "0" for b in range(4)]
    assert deck.count("dt_latch\n") == 9 * len(lin.CHAINS)
    assert "@n.xctlel15.x2.nt2[vdssat]" in deck.split(".save", 1)[1].splitlines()[0]


@pytest.mark.parametrize("mvppd, pads", [(780.0, 0.780), (836.0, 0.836)])
def test_deck_sets_the_large_chains_to_the_swing_and_the_small_to_10_mvppd(mvppd, pads):
    deck = lin.deck_text("* header\n", "* cells\n", "* ctle\n", mvppd)
    amp = {line.split()[0]: line for line in deck.splitlines() if line.startswith("vs")}
    # the source's peak a side, A = pads / 4 x (1 + rscale) / rscale: 2 A x 50 rscale / (50 + 50 rscale) a
    # side, peak, is pads / 2, and the differential peak-to-peak is pads
    assert f"{{{pads / 4:.6g}*(1+rscale)/rscale}}" in amp["vsl0p"]
    assert f"{{{pads / 4:.6g}*(1+rscale)/rscale}}" in amp["vsl15n"]
    assert f"{{{0.010 / 4:.6g}*(1+rscale)/rscale}}" in amp["vss15p"]


def test_deck_refuses_a_large_swing_not_above_the_small_one():
    with pytest.raises(LinearityError):
        lin.deck_text("* header\n", "* cells\n", "* ctle\n", 10.0)


def test_long_run_swing_of_known_levels():
    levels = {"ones_p": 0.204, "ones_n": -0.186, "zeros_p": -0.186, "zeros_n": 0.204}
    assert lin.long_run_swing(levels) == pytest.approx(0.780)
    # an offset between the two runs stays out of the swing
    levels = {"ones_p": 0.30, "ones_n": 0.0, "zeros_p": -0.05, "zeros_n": 0.05}
    assert lin.long_run_swing(levels) == pytest.approx(0.40)


def test_long_run_swing_refuses_swapped_and_missing_levels():
    with pytest.raises(LinearityError, match="not above"):
        lin.long_run_swing({"ones_p": -0.186, "ones_n": 0.204, "zeros_p": 0.204, "zeros_n": -0.186})
    with pytest.raises(LinearityError, match="zeros_n"):
        lin.long_run_swing({"ones_p": 0.204, "ones_n": -0.186, "zeros_p": -0.186})


def test_print_values_reads_each_line_once():
    log = "Circuit: x\nv(po_p) = 2.039680e-01\nv(po_n) = -1.862250e-01\nNote: done\n"
    assert lin.print_values(log, ["v(po_p)", "v(po_n)"]) == {"v(po_p)": 0.203968, "v(po_n)": -0.186225}


@pytest.mark.parametrize("log", [
    "v(po_p) = 2.0e-01\n",                             # v(po_n) missing
    "v(po_p) = 2.0e-01\nv(po_n) = nan\n",              # not finite
    "v(po_p) = 2.0e-01\nv(po_n) = 1,5\n",              # not a number
    "v(po_p) = 2.0e-01\nv(po_n) = 1.0\nv(po_n) = 1.1\n",   # twice
])
def test_print_values_refuses_garbled_logs(log):
    with pytest.raises(LinearityError):
        lin.print_values(log, ["v(po_p)", "v(po_n)"])


def test_swing_deck_has_both_runs_at_the_transmitters_level():
    deck = lin.swing_deck("* header\n", "* cells\n", "* channel\n")
    lines = {line.split()[0]: line.split() for line in deck.splitlines() if line and line[0] in "vrx"}
    assert lines["vtop"][3] == "0.4" and lines["vton"][3] == "-0.4"
    assert lines["vtzp"][3] == "-0.4" and lines["vtzn"][3] == "0.4"
    assert lines["rtop"][3] == "50" and lines["xcho"][-1] == "len_cm=20"
    assert "print v(po_p) v(po_n) v(pz_p) v(pz_n)" in deck


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_tail_extremes_pick_the_lowest_drain_and_the_least_margin_in_either_order(order):
    # tail a has the lowest drain (0.08 V, vdsat 0.07 there: margin 0.01); tail b a higher drain but the least
    # margin (0.12 V against 0.125 V: -0.005)
    vds = {"a": np.array([0.15, 0.08, 0.12]), "b": np.array([0.20, 0.12, 0.14])}
    vdsat = {"a": np.array([0.10, 0.07, 0.09]), "b": np.array([0.10, 0.125, 0.10])}
    low, at, margin = lin.tail_extremes({k: vds[k] for k in order}, {k: vdsat[k] for k in order})
    assert (low, at) == (0.08, 0.07)
    assert margin == pytest.approx(-0.005)


def test_tail_extremes_refuse_mismatched_tails():
    with pytest.raises(LinearityError):
        lin.tail_extremes({"a": np.array([0.1])}, {"b": np.array([0.1])})
    with pytest.raises(LinearityError):
        lin.tail_extremes({"a": np.array([0.1, 0.2])}, {"a": np.array([0.1])})
    with pytest.raises(LinearityError):
        lin.tail_extremes({}, {})
