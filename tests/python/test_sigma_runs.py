"""sigma_runs: the latch's kT/C noise and the clock's jitter, each from a known answer, and bad input that fails."""

import math

import numpy as np
import pytest

from stabaud import blockruns, ngspice, sigma_runs as sr

KT25 = 1.380649e-23 * 298.15


# ---- latch noise

def test_kt_c_noise_known_answer():
    # 10 fF at both nodes, gain 2, 25 C: sqrt(2 kT / C) / 2 = 0.45367 mV
    got = sr.kt_c_noise(10e-15, 10e-15, 2.0, 25.0)
    assert got == pytest.approx(math.sqrt(2 * KT25 / 10e-15) / 2, rel=1e-9)
    assert got == pytest.approx(0.45367e-3, rel=1e-4)


def test_kt_c_noise_catches_a_factor_of_two():
    base = sr.kt_c_noise(10e-15, 10e-15, 2.0, 25.0)
    assert sr.kt_c_noise(10e-15, 10e-15, 4.0, 25.0) == pytest.approx(base / 2, rel=1e-9)
    assert sr.kt_c_noise(40e-15, 40e-15, 2.0, 25.0) == pytest.approx(base / 2, rel=1e-9)
    # the two nodes add: one node alone gives 1/sqrt(2) of both
    assert sr.kt_c_noise(10e-15, 1e-12, 2.0, 25.0) < 0.75 * base
    # the gain's sign (xa - xb falls for a positive input) does not matter
    assert sr.kt_c_noise(10e-15, 10e-15, -2.0, 25.0) == pytest.approx(base, rel=1e-12)


@pytest.mark.parametrize("args", [(0.0, 1e-14, 2.0, 25.0), (float("nan"), 1e-14, 2.0, 25.0),
                                  (1e-14, 1e-14, 0.0, 25.0), (1e-14, 1e-14, 2.0, float("inf")),
                                  (1e-14, -1e-14, 2.0, 25.0)])
def test_kt_c_noise_bad_input_fails(args):
    with pytest.raises(blockruns.BlockRunError):
        sr.kt_c_noise(*args)


def test_fire_instant_known_answer():
    t = np.arange(0, 40e-12, 1e-13)
    first = np.full(t.size, 0.01)
    second = 0.001 * t / 1e-12           # reaches 10 mV at 10 ps
    assert sr.fire_instant(t, first, second, 1e-12) == pytest.approx(10e-12, abs=1e-15)
    assert sr.fire_instant(t, -first, -second, 1e-12) == pytest.approx(10e-12, abs=1e-15)


def test_fire_instant_never_or_garbled_fails():
    t = np.arange(0, 40e-12, 1e-13)
    with pytest.raises(blockruns.BlockRunError):
        sr.fire_instant(t, np.full(t.size, 0.01), np.full(t.size, 0.001), 0.0)
    with pytest.raises(blockruns.BlockRunError):
        sr.fire_instant(t, np.full(t.size, 0.01), np.full(t.size, 0.02), 0.0)   # leads already at the start
    bad = np.full(t.size, 0.01)
    bad[5] = np.nan
    with pytest.raises(blockruns.BlockRunError):
        sr.fire_instant(t, bad, 0.001 * t / 1e-12, 0.0)


def test_node_capacitance_known_answer():
    f = np.array([1e9, 5.5e9, 1e10])
    c = 37e-15
    i = -(1e-6 + 1j * 2 * np.pi * f * c)     # ngspice's i(v) of the driving source: minus the current into the node
    assert sr.node_capacitance(f, i) == pytest.approx(c, rel=1e-9)
    assert sr.node_capacitance(f, 2 * i) == pytest.approx(2 * c, rel=1e-9)


def test_node_capacitance_not_a_capacitance_fails():
    f = np.array([1e9, 5.5e9, 1e10])
    with pytest.raises(blockruns.BlockRunError):       # the sign of a source's current swapped
        sr.node_capacitance(f, 1j * 2 * np.pi * f * 37e-15)
    with pytest.raises(blockruns.BlockRunError):       # an inductive part: C changes with frequency
        sr.node_capacitance(f, -1j * (2 * np.pi * f * 37e-15 - 1 / (2 * np.pi * f * 1e-9)))
    with pytest.raises(blockruns.BlockRunError):
        sr.node_capacitance(f, np.array([1j, np.nan, 1j]))


# ---- clock jitter

def test_clock_jitter_known_answer_and_factor_of_two():
    assert sr.clock_jitter(1e-3, 40e-3 / 1e-12) == pytest.approx(25e-15, rel=1e-12)
    assert sr.clock_jitter(1e-3, 80e-3 / 1e-12) == pytest.approx(12.5e-15, rel=1e-12)
    assert sr.clock_jitter(1e-3, -40e-3 / 1e-12) == pytest.approx(25e-15, rel=1e-12)   # a falling edge
    for noise, slope in ((0.0, 4e10), (float("nan"), 4e10), (1e-3, 0.0), (1e-3, float("inf"))):
        with pytest.raises(blockruns.BlockRunError):
            sr.clock_jitter(noise, slope)


def test_chain_jitter():
    assert sr.chain_jitter([3e-15, 4e-15]) == pytest.approx(5e-15, rel=1e-12)
    for bad in ([], [3e-15, 0.0], [float("nan")]):
        with pytest.raises(blockruns.BlockRunError):
            sr.chain_jitter(bad)


def _edge(t, t0, tau, vdd=0.7):
    return vdd / (1 + np.exp(-(t - t0) / tau))


def test_crossing_slope_known_answer_and_edge_direction():
    t = np.arange(0, 200e-12, 0.25e-12)
    tau = 5e-12
    v = _edge(t, 50e-12, tau) - _edge(t, 150e-12, tau) + 0.0
    tc, slope = sr.crossing_slope(t, v, 0.35, 10e-12, "rise")
    assert tc == pytest.approx(50e-12, abs=0.01e-12)
    assert slope == pytest.approx(0.7 / (4 * tau), rel=0.01)
    tc, slope = sr.crossing_slope(t, v, 0.35, 10e-12, "fall")
    assert tc == pytest.approx(150e-12, abs=0.01e-12)
    assert slope == pytest.approx(-0.7 / (4 * tau), rel=0.01)
    with pytest.raises(blockruns.BlockRunError):
        sr.crossing_slope(t, v, 0.35, 160e-12, "rise")
    with pytest.raises(blockruns.BlockRunError):
        sr.crossing_slope(t[:-1], v, 0.35, 0.0)


def test_path_crossings_takes_each_stage_before_the_next():
    t = np.arange(0, 400e-12, 0.25e-12)
    v = {"a": 0.7 - _edge(t, 80e-12, 4e-12), "b": _edge(t, 100e-12, 2e-12), "c": _edge(t, 300e-12, 2e-12)}
    tc, slope = sr.crossing_slope(t, v["b"], 0.35, 0.0)
    got = sr.path_crossings(t, v, ("a", "b"), 0.35, tc, slope, 250e-12)
    assert [g[0] for g in got] == ["a", "b"]
    assert got[0][1] == pytest.approx(80e-12, abs=0.01e-12) and got[0][2] < 0
    with pytest.raises(blockruns.BlockRunError):       # c crosses after b, not before
        sr.path_crossings(t, v, ("c", "b"), 0.35, tc, slope, 250e-12)
    with pytest.raises(blockruns.BlockRunError):
        sr.path_crossings(t, v, ("missing", "b"), 0.35, tc, slope, 250e-12)


def test_edge_band_start():
    # a 40 mV/ps edge on 0.7 V lasts 17.5 ps: 1 / (2 pi^2 17.5 ps) = 2.895 GHz
    assert sr.edge_band_start(40e-3 / 1e-12, 0.7) == pytest.approx(1 / (2 * math.pi ** 2 * 17.5e-12), rel=1e-9)
    assert sr.edge_band_start(-80e-3 / 1e-12, 0.7) == pytest.approx(2 * 2.8951e9, rel=1e-4)
    with pytest.raises(blockruns.BlockRunError):
        sr.edge_band_start(0.0, 0.7)


def test_band_rms_known_answer():
    f = np.logspace(6, 11, 101)
    d = np.full(f.size, 2e-9)
    assert sr.band_rms(f, d, 1e9, 5e10) == pytest.approx(2e-9 * math.sqrt(5e10 - 1e9), rel=1e-9)
    assert sr.band_rms(f, 2 * d, 1e9, 5e10) == pytest.approx(2 * 2e-9 * math.sqrt(5e10 - 1e9), rel=1e-9)
    with pytest.raises(blockruns.BlockRunError):
        sr.band_rms(f, d, 1e9, 2e11)            # beyond the spectrum
    with pytest.raises(blockruns.BlockRunError):
        sr.band_rms(f[::-1], d, 1e9, 5e10)


def _fake_noise_run(folder, density, f, log_total=True, garble=False):
    rows = ["frequency onoise_spectrum"] + [f"{x:.10e} {density:.10e}" for x in f]
    if garble:
        rows[3] = "1.0e9 banana"
    (folder / "fake.txt").write_text("\n".join(rows) + "\n")
    total = density * math.sqrt(f[-1] - f[0])
    return (f"onoise_total = {total:.6e}\n" if log_total else "no total here\n"), total


def test_a_fake_noise_run_gives_its_known_jitter(tmp_path):
    # a flat 5 nV/rtHz from 1 MHz to 72 GHz at a node crossing at 35 mV/ps (0.7 V): band from 1/(2 pi^2 20 ps)
    f = np.logspace(6, math.log10(72e9), 200)
    log, _ = _fake_noise_run(tmp_path, 5e-9, f)
    spec = ngspice.read_wrdata(tmp_path / "fake.txt", ["frequency", "onoise_spectrum"])
    sr.noise_rms(spec["frequency"], spec["onoise_spectrum"], log, "fake")
    slope = 35e-3 / 1e-12
    f_lo = sr.edge_band_start(slope, 0.7)
    rms = sr.band_rms(spec["frequency"], spec["onoise_spectrum"], f_lo, 48e9)
    jitter = sr.clock_jitter(rms, slope)
    assert jitter == pytest.approx(5e-9 * math.sqrt(48e9 - 1 / (2 * math.pi ** 2 * 20e-12)) / slope, rel=1e-6)


def test_a_missing_or_garbled_noise_run_fails(tmp_path):
    f = np.logspace(6, 10, 50)
    log, _ = _fake_noise_run(tmp_path, 5e-9, f, log_total=False)
    spec = ngspice.read_wrdata(tmp_path / "fake.txt", ["frequency", "onoise_spectrum"])
    with pytest.raises(blockruns.BlockRunError):       # no onoise_total in the log
        sr.noise_rms(spec["frequency"], spec["onoise_spectrum"], log, "fake")
    with pytest.raises(blockruns.BlockRunError):       # a total that is not the spectrum's
        sr.noise_rms(spec["frequency"], spec["onoise_spectrum"], "onoise_total = 1.0e-2\n", "fake")
    _fake_noise_run(tmp_path, 5e-9, f, garble=True)
    with pytest.raises(ngspice.NgspiceError):
        ngspice.read_wrdata(tmp_path / "fake.txt", ["frequency", "onoise_spectrum"])
    with pytest.raises(blockruns.BlockRunError):
        sr.read_spectrum(tmp_path, "missing", log)
    with pytest.raises(blockruns.BlockRunError):
        sr.read_spectrum(tmp_path, "fake", log)


# ---- decks

CELL = """.subckt inv a y vdd vss
NP y a vdd vdd pmos_lvt l=20n nfin=2
NN y a mid vss nmos_lvt l=20n nfin=1
RM mid vss 1k
CY y vss 1f
.ends
"""


def test_internal_nodes_and_deck_nodes():
    assert sr.internal_nodes(CELL, "inv") == ["mid"]
    deck = ("* t\nvsup vdd 0 0.7\nvin s 0 pulse(0 0.7 0 1p 1p 10p 20p)\nrs s a 50\nx1 a y vdd 0 inv\ncl y 0 1f\n"
            ".control\nrun\n.endc\n.end\n")
    held, sourced = sr.deck_nodes(deck, CELL)
    assert set(held) == {"a", "y", "x1.mid"} and set(sourced) == {"vdd", "s"}
    with pytest.raises(blockruns.BlockRunError):
        sr.internal_nodes(CELL, "nokit_cell")
    with pytest.raises(blockruns.BlockRunError):
        sr.deck_nodes(deck.replace("cl y 0 1f", "kx y 0 1f"), CELL)


def test_held_deck_holds_every_node_and_replaces_the_sources():
    deck = ("* t\nvsup vdd 0 pwl(0 0 1p 0.7)\nvip s 0 pulse(0 0.7 0 1p 1p 10p 20p)\nrs s a 50\nx1 a y vdd 0 inv\n"
            "cl y 0 1f\n.control\ntran 1p 1n\n.endc\n.end\n")
    values = {"vdd": 0.7, "s": 0.3, "a": 0.31, "y": 0.2, "x1.mid": 0.01}
    held, _ = sr.deck_nodes(deck, CELL)
    text = sr.held_deck(deck, values, held, "vip", (1e6, 4.8e10), node="y", name="n0")
    assert "vsup vdd 0 DC 0.7" in text and "vip s 0 DC 0.3 AC 1" in text
    assert "rs s a 50 noisy=0" in text
    for k, node in enumerate(held):
        assert f"vhold{k} hold{k} 0 DC {values[node]:.9g}" in text and f"lhold{k} hold{k} {node} " in text
    assert ".noise v(y) vip dec" in text and "wrdata n0.txt onoise_spectrum" in text and ".option sparse" in text
    with pytest.raises(blockruns.BlockRunError):
        sr.held_deck(deck, values, held, "vnone", (1e6, 4.8e10))


def test_noise_of_a_resistor_on_a_capacitor_is_kt_over_c(tmp_path):
    # ngspice's own .noise through the same reading: 1 kohm on 1 pF gives sqrt(kT/C) = 64.2 uV at 25 C over a
    # band wide against its 159 MHz corner (1 MHz to 1e13 Hz leaves out 0.4 % of the variance)
    deck = ("* kT/C\nvin in 0 DC 0 AC 1\nr1 in n 1k\nc1 n 0 1p\n.temp 25\n.option sparse\n"
            ".noise v(n) vin dec 40 1e6 1e13\n.control\nrun\nset wr_singlescale\nset wr_vecnames\n"
            "option numdgt=10\nsetplot noise1\nwrdata ktc.txt onoise_spectrum\nsetplot noise2\n"
            "print onoise_total\n.endc\n.end\n")
    log = ngspice.run(deck, tmp_path, "ktc")
    rms = sr.read_spectrum(tmp_path, "ktc", log)[2]
    assert rms == pytest.approx(math.sqrt(KT25 / 1e-12), rel=0.01)


# ---- the two items in the parameter file (blockruns)

def _values():
    from test_blockruns import example_values
    return example_values()


def test_param_file_with_both_items_round_trips(tmp_path):
    values = _values()
    values.update({"latch_noise": 134.4e-6, "clock_jitter": 268.4e-15})
    path = tmp_path / "p.txt"
    path.write_text(blockruns.format_params(values, ["made by a test"]))
    assert len(path.read_text().splitlines()) == 1 + len(blockruns.item_counts(40))
    got = blockruns.read_params(path)
    assert got["latch_noise"] == pytest.approx(134.4e-6) and got["clock_jitter"] == pytest.approx(268.4e-15)
    names = list(got)
    assert names[names.index("noise_rms_cs") + 1:names.index("noise_rms_cs") + 3] == list(blockruns.SIGMA_ITEMS)
    full = blockruns.item_counts(40)
    assert blockruns.item_counts(40, sigma=False) == [i for i in full if i[0] not in blockruns.SIGMA_ITEMS]
    assert ("latch_noise", 1) in full and ("clock_jitter", 1) in full


def test_param_file_without_both_items_reads(tmp_path):
    values = {k: v for k, v in _values().items() if k not in blockruns.SIGMA_ITEMS}
    path = tmp_path / "p.txt"
    path.write_text(blockruns.format_params(values, []))
    got = blockruns.read_params(path)
    assert not any(name in got for name in blockruns.SIGMA_ITEMS)


@pytest.mark.parametrize("kept", ["latch_noise", "clock_jitter"])
def test_one_item_without_the_other_fails(tmp_path, kept):
    values = _values()
    values.update({"latch_noise": 134.4e-6, "clock_jitter": 268.4e-15})
    lines = blockruns.format_params(values, []).splitlines()
    other = [n for n in blockruns.SIGMA_ITEMS if n != kept][0]
    path = tmp_path / "p.txt"
    path.write_text("\n".join(ln for ln in lines if not ln.startswith(other + " ")) + "\n")
    with pytest.raises(blockruns.BlockRunError, match=f"{other} missing"):
        blockruns.read_params(path)
    del values[other]
    with pytest.raises(blockruns.BlockRunError, match="both or none"):
        blockruns.format_params(values, [])


# ---- the two items in the model's reader (model_pkg)

TT = blockruns.ROOT / "tests" / "cases" / "model_params_tt.txt"


def _tt_with(tmp_path, items):
    """The committed tt set with its own pair of SIGMA_ITEMS taken out and `items` put in their place."""
    lines = [ln for ln in TT.read_text().splitlines() if ln.split(" ", 1)[0] not in blockruns.SIGMA_ITEMS]
    at = next(k for k, ln in enumerate(lines) if ln.startswith("noise_rms_cs ")) + 1
    path = tmp_path / "tt_sigma.txt"
    path.write_text("\n".join(lines[:at] + [f"{n} 1 {v:.6g}" for n, v in items] + lines[at:]) + "\n")
    return path


def test_model_reads_a_set_with_both_items(binary, tmp_path):
    from stabaud import model_run
    path = _tt_with(tmp_path, [("latch_noise", 134e-6), ("clock_jitter", 268e-15)])
    assert blockruns.read_params(path)["clock_jitter"] == pytest.approx(268e-15)
    got = model_run.run_model(path, tmp_path / "m", "codes", binary=binary, codes=dict(cs=8, alpha=20, pii=8),
                              bits=2000)
    full = model_run.run_model(TT, tmp_path / "full", "codes", binary=binary, codes=dict(cs=8, alpha=20, pii=8),
                               bits=2000)
    assert got["bits"] == 2000 and got["eye_mv"] == full["eye_mv"]     # read; mode codes draws no decision noise


@pytest.mark.parametrize("kept", ["latch_noise", "clock_jitter"])
def test_model_stops_on_one_item_without_the_other(binary, tmp_path, kept):
    from stabaud import model_run
    other = [n for n in blockruns.SIGMA_ITEMS if n != kept][0]
    path = _tt_with(tmp_path, [(kept, 1e-4)])
    with pytest.raises(model_run.ModelRunError, match=f"item {other} is missing \\(latch_noise and clock_jitter "
                       "come both or neither\\)"):
        model_run.run_model(path, tmp_path / "m", "train", binary=binary)
