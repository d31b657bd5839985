"""Tests of the block runs' measurements, decks and parameter file (python/stabaud/blockruns.py)."""

import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "python"))

from stabaud import blockruns as br  # noqa: E402
from stabaud import lane_deck  # noqa: E402

UI = 62.5e-12
DT = 1e-12
PERIOD = 250e-12


def triangle(t, centre, height, half=UI):
    return height * np.clip(1 - np.abs(t - centre) / half, 0, None)


def known_pulse(n=2700, main=0.1, post=0.03, pre=0.01, at=1400e-12):
    t = np.arange(n) * DT
    return t, triangle(t, at, main) + triangle(t, at + UI, post) + triangle(t, at - UI, pre)


# ---------------------------------------------------------------------------------------------- pulses

def test_pulse_response_known_answer_on_uneven_grids():
    launch = 375e-12
    _, p = known_pulse()
    t_min = np.sort(np.concatenate([[0.0], np.random.default_rng(1).uniform(0, 3.2e-9, 4000), [3.2e-9]]))
    t_iso = np.linspace(0, 3.2e-9, 6401)
    base = lambda t: -0.2 + 0.01 * np.sin(2 * np.pi * t / PERIOD)   # kickback-like ripple, the same in both runs
    grid = np.arange(p.size) * DT
    x_min = base(t_min)
    x_iso = base(t_iso) + 2 * np.interp(t_iso - launch, grid, p, left=0, right=0)
    got = br.pulse_response(t_iso, x_iso, t_min, x_min, launch, DT, p.size)
    assert np.max(np.abs(got - p)) < 0.002 * p.max()          # a factor 2 would be 0.1 off
    k, main, post, pre = br.cursors(got, DT, UI)
    assert main == pytest.approx(0.1, abs=5e-4)
    assert post == pytest.approx(0.03, abs=5e-4)
    assert pre == pytest.approx(0.01, abs=5e-4)
    assert k * DT == pytest.approx(1400e-12, abs=2e-12)


def test_pulse_response_swapped_runs_fail():
    launch = 0.0
    _, p = known_pulse()
    t = np.arange(3000) * DT
    x_min = np.full(t.size, -0.2)
    x_iso = x_min + 2 * np.interp(t, np.arange(p.size) * DT, p)
    got = br.pulse_response(t, x_min, t, x_iso, launch, DT, p.size)    # runs swapped: the pulse is negative
    with pytest.raises(br.BlockRunError):
        br.cursors(got, DT, UI)


def test_pulse_response_short_or_garbled_runs_fail():
    t = np.arange(1000) * DT
    x = np.zeros(1000)
    with pytest.raises(br.BlockRunError):
        br.pulse_response(t, x, t, x, 0.0, DT, 2000)            # the runs end before the window
    bad = x.copy()
    bad[10] = np.nan
    with pytest.raises(br.BlockRunError):
        br.pulse_response(t, bad, t, x, 0.0, DT, 500)
    with pytest.raises(br.BlockRunError):
        br.pulse_response(t[::-1], x, t, x, 0.0, DT, 500)       # time going back
    with pytest.raises(br.BlockRunError):
        br.pulse_response(t[:-1], x, t, x, 0.0, DT, 500)


def test_line_delay_known_answer_and_bad_files(tmp_path):
    # the committed channel: TD = 1.275 ns x len/20 + 33.36 ps x (len/20 - 1)
    assert br.line_delay(20) == pytest.approx(1.275e-9, rel=1e-9)
    assert br.line_delay(40) == pytest.approx(2.55e-9 + 33.36e-12, rel=1e-9)
    missing = tmp_path / "no_line.spice"
    missing.write_text(".subckt channel in_p in_n out_p out_n len_cm=20\nR1 in_p out_p 1\n.ends channel\n")
    with pytest.raises(br.BlockRunError, match="no T line"):
        br.line_delay(20, missing)
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(".subckt channel in_p in_n out_p out_n len_cm=20\n"
                       "Tp a 0 b 0 Z0=50 TD={1.275n*len_cm/__import__} rel=10\n.ends channel\n")
    with pytest.raises(br.BlockRunError, match="not a number"):
        br.line_delay(20, garbled)
    with pytest.raises(FileNotFoundError):
        br.line_delay(20, tmp_path / "nothing.spice")


def test_pulse_lead_known_answers():
    stop = 6 * UI + br.pulse_window(16, 20) * DT + 2e-12          # the pulse run at 20 cm: 3,077 ps
    # 1,275 ps of line: four 250 ps periods leave 275 ps (five would leave 25, under one period)
    assert br.pulse_lead(16, 20, stop) == pytest.approx(1e-9)
    # at 20 Gb/s the period is 200 ps: five of them, 275 ps left
    assert br.pulse_lead(20, 20, 6 * 50e-12 + br.pulse_window(20, 20) * DT + 2e-12) == pytest.approx(1e-9)
    # a run that ends after 3 TD (a wave sent back could be back): the channel itself
    assert br.pulse_lead(16, 20, 3.9e-9) == 0.0
    assert br.pulse_lead(16, 10, 6 * UI + br.pulse_window(16, 10) * DT + 2e-12) == 0.0
    # a line shorter than two periods leaves no whole period to take: 0
    assert br.pulse_lead(4, 20, 1e-9) == 0.0     # 1 ns periods against 1.275 ns of line


def test_from_lead_gives_the_transmitter_time():
    t, x = br.from_lead([0.0, 1e-12, 3e-12], [0.5, 0.6, 0.7], 1e-9)
    assert t.tolist() == pytest.approx([0.0, 1e-9, 1.001e-9, 1.003e-9])
    assert x.tolist() == [0.5, 0.5, 0.6, 0.7]                     # the operating point's value before the run
    t0, x0 = br.from_lead([0.0, 2e-12], [0.1, 0.2], 0.0)        # no lead: as it came
    assert t0.tolist() == [0.0, 2e-12] and x0.tolist() == [0.1, 0.2]
    with pytest.raises(br.BlockRunError, match="start at 0"):
        br.from_lead([1e-12, 2e-12], [0.1, 0.2], 1e-9)
    # the pulse of two such runs is 0 before the lead and the runs' difference after it
    ti, xi = br.from_lead([0.0, 1e-12, 2e-12, 3e-12], [0.5, 0.5, 0.7, 0.5], 2e-12)
    tm, xm = br.from_lead([0.0, 1e-12, 2e-12, 3e-12], [0.5, 0.5, 0.5, 0.5], 2e-12)
    assert br.pulse_response(ti, xi, tm, xm, 0.0, 1e-12, 6).tolist() == pytest.approx([0, 0, 0, 0, 0.1, 0])


def test_cursors_post_and_pre_not_swapped():
    _, p = known_pulse(post=0.04, pre=0.005)
    _, main, post, pre = br.cursors(p, DT, UI)
    assert post == pytest.approx(0.04, abs=1e-3) and pre == pytest.approx(0.005, abs=1e-3)


def test_pulse_window_check():
    t, p = known_pulse()
    tail = 0.0004 * np.exp(-(t - 1500e-12) / 200e-12) * (t > 1500e-12)    # below 0.5 % of 0.1 V
    end = br.check_pulse_window(p + tail, DT, UI)
    assert 1.52e-9 < end < 1.6e-9                                           # the tail alone stays below 0.5 %
    long_tail = 0.002 * (t > 2000e-12)                                      # 2 %: up to the window's end
    with pytest.raises(br.BlockRunError):
        br.check_pulse_window(p + long_tail, DT, UI)
    assert br.pulse_extent(p, DT) == pytest.approx(1400e-12 + 2 * UI - 0.05 / 3 * UI, abs=3e-12)


def eye_set(p, t0=1400e-12, xdc=0.0, g=None):
    """A parameter set's front end at Cs 0 (the other codes alike): the pulse p (1 ps), xdc, the window's centre
    t0 and the products' g (57 x 63; none: 0)."""
    values = {"ui": UI, "pulse_dt": DT, "fe_win": 3, "vt_masks": br.fe.masks(), "vt_nu": 63,
              "vt_t0_cs": np.full(16, t0), "xdc_cs": np.full(16, xdc)}
    for cs in range(16):
        values[f"pulse_cs{cs}"] = p
        values[f"vt_cs{cs}"] = (np.zeros((57, 63)) if g is None else g).ravel()
    return values


def test_dfe_eye_known_answer_and_closed():
    _, p = known_pulse()
    height, phase = br.dfe_eye(eye_set(p), 0)
    assert height == pytest.approx(2 * (0.1 - 0.01), abs=1e-3)     # the post-cursor is the DFE's; the pre is not
    assert phase == pytest.approx(1400e-12, abs=2e-12)
    _, closed = known_pulse(main=0.1, post=0.03, pre=0.06)
    t = np.arange(closed.size) * DT
    closed = closed + triangle(t, 1400e-12 + 2 * UI, 0.05)              # a second post-cursor the DFE can't take
    assert br.dfe_eye(eye_set(closed), 0)[0] < 0


def test_dfe_eye_takes_the_products():
    # g = 20 mV on the product of bits n-1, n, n+1: for a decided 1 after c, x = main + post c + (pre + g c)
    # b_(n+1): the eye is 2 main - |pre + g| - |pre - g| = 2 (0.1 - 0.02), not the linear 2 (0.1 - 0.01)
    _, p = known_pulse()
    g = np.zeros((57, 63))
    g[br.fe.masks().index(0b0011100)] = 0.02
    assert br.dfe_eye(eye_set(p, g=g), 0)[0] == pytest.approx(2 * (0.1 - 0.02), abs=1e-3)
    assert br.dfe_eye(eye_set(p, g=-g), 0)[0] == pytest.approx(2 * (0.1 - 0.02), abs=1e-3)
    assert br.dfe_eyes(eye_set(p, g=g))[7] == pytest.approx(2 * (0.1 - 0.02), abs=1e-3)


def test_integrated_noise_white():
    f = np.linspace(1e6, 48e9, 2001)
    assert br.integrated_noise(f, np.full(f.size, 10e-9)) == pytest.approx(10e-9 * np.sqrt(48e9 - 1e6), rel=1e-9, abs=0)
    # twice the density is twice the rms, not four times
    assert br.integrated_noise(f, np.full(f.size, 20e-9)) == pytest.approx(2 * 10e-9 * np.sqrt(48e9 - 1e6), rel=1e-9)


def test_integrated_noise_bad_inputs():
    f = np.linspace(1e6, 1e9, 10)
    with pytest.raises(br.BlockRunError):
        br.integrated_noise(f[::-1], np.ones(10))
    with pytest.raises(br.BlockRunError):
        br.integrated_noise(f, np.ones(9))
    with pytest.raises(br.BlockRunError):
        br.integrated_noise(f, np.full(10, np.nan))


# ---------------------------------------------------------------------------------------------- flip search

def test_flip_bracket_known_and_bad():
    assert br.flip_bracket([-10e-12, 0.0, 10e-12, 20e-12], [True, True, False, False]) == (0.0, 10e-12)
    # the same probes in another order
    assert br.flip_bracket([20e-12, -10e-12, 10e-12, 0.0], [False, True, False, True]) == (0.0, 10e-12)
    with pytest.raises(br.BlockRunError):
        br.flip_bracket([0.0, 1e-12], [True, True])
    with pytest.raises(br.BlockRunError):
        br.flip_bracket([0.0, 1e-12], [False, False])
    with pytest.raises(br.BlockRunError):
        br.flip_bracket([0.0, 1e-12], [1, 0])                  # not bools
    with pytest.raises(br.BlockRunError):
        br.flip_bracket([0.0], [True, False])
    lo, hi = br.flip_bracket([0.0, 0.1e-12, 0.2e-12], [True, False, True])     # overlapping probes
    assert lo > hi


def fake_latch(flips, noise=None):
    """decide() of a latch whose decision flips at flips[offset]: True for a step before it."""
    calls = []

    def decide(rnd, asks):
        calls.append(rnd)
        return {d: [(tau, bool(tau < flips[d])) for tau in taus] for d, taus in asks.items()}
    return decide, calls


def test_search_flips_known_answer():
    flips = {0.0: 5.6e-12, 8.0: 8.1e-12, -8.0: 3.0e-12}
    decide, calls = fake_latch(flips)
    found = br.search_flips(decide, (0.0, 8.0, -8.0), (-30e-12, 50e-12), 4, 4)
    assert calls == [0, 1, 2, 3]
    for d, (lo, hi, overlap) in found.items():
        assert not overlap and lo < flips[d] < hi and hi - lo < 0.2e-12
    assert br.aperture((found[8.0][0] + found[8.0][1]) / 2, (found[-8.0][0] + found[-8.0][1]) / 2) == \
        pytest.approx(5.1e-12, abs=0.2e-12)


def test_search_flips_outside_bracket_fails():
    decide, _ = fake_latch({0.0: 70e-12})
    with pytest.raises(br.BlockRunError):
        br.search_flips(decide, (0.0,), (-30e-12, 50e-12), 3, 4)


def test_search_flips_missing_decisions_fail():
    with pytest.raises(br.BlockRunError):
        br.search_flips(lambda rnd, asks: {}, (0.0,), (-30e-12, 50e-12), 3, 4)


def test_aperture_sign():
    assert br.aperture(8e-12, 3e-12) == pytest.approx(5e-12, abs=1e-18)
    with pytest.raises(br.BlockRunError):
        br.aperture(3e-12, 8e-12)                               # swapped


def test_next_probes():
    assert br.next_probes(0.0, 10.0, 4) == pytest.approx([2.0, 4.0, 6.0, 8.0])
    with pytest.raises(br.BlockRunError):
        br.next_probes(1.0, 1.0, 3)


def test_latch_deck_at_a_threshold_wires_refs_and_a_differential_input(env):
    pi_lin = br.load_pi_lin()
    ports = ["inp", "inn", "refp", "refn", "clk", "clkb", "q", "qb", "vdd", "vss"]
    probes = [(100e-12, 200e-12, 0.070, 0.090)]
    sources_ = {n: br.latch_input_sources(n, probes, 0.070, 0.08) for n in range(pi_lin.LATCHES)}
    text = br.latch_deck(pi_lin, "latch_alpha_x_r0", env["header"], env["netlist"], PERIOD, ports, sources_, 0.08)
    # latch 0 (ck0) at +alpha, latch 1 at -alpha: refp - refn = +-80 mV around dcm, inn on its own node
    assert "x_l0 dp0 dn0 rp0 rn0 ck0 ck180 q0 qb0 vdd vss dt_latch" in text
    assert "v_rp0 rp0 dcm 4.000000e-02" in text and "v_rn0 rn0 dcm -4.000000e-02" in text
    assert "v_rp1 rp1 dcm -4.000000e-02" in text and "v_rn1 rn1 dcm 4.000000e-02" in text
    assert "x_l2 dp2 dn2 rp2 rn2 ck180 ck0 q2 qb2 vdd vss dt_latch" in text
    assert "dcm dcm" not in text.split("vcm dcm", 1)[1]          # no latch left on refp = refn = dcm
    # the input: inp +x/2 and inn -x/2 (x from 70 to 90 mV: 35 to 45 mV a side)
    line_p = next(l for l in text.splitlines() if l.startswith("v_d0 "))
    line_n = next(l for l in text.splitlines() if l.startswith("v_dn0 "))
    vp = [float(v) for v in line_p[line_p.index("(") + 1:-1].split()]
    vn = [float(v) for v in line_n[line_n.index("(") + 1:-1].split()]
    assert np.interp(150e-12, vp[0::2], vp[1::2]) == pytest.approx(0.045)
    assert np.interp(150e-12, vn[0::2], vn[1::2]) == pytest.approx(-0.045)
    assert np.interp(50e-12, vp[0::2], vp[1::2]) == pytest.approx(0.035)
    # a zero threshold keeps the check deck's wiring and its single-ended source
    zero = br.latch_deck(pi_lin, "latch_x_r0", env["header"], env["netlist"], PERIOD, ports,
                         {n: br.latch_input_sources(n, probes, 0.07, 0.0) for n in range(pi_lin.LATCHES)})
    assert "x_l0 dp0 dcm dcm dcm ck0 ck180 q0 qb0 vdd vss dt_latch" in zero and "v_dn0" not in zero
    assert br.latch_thresholds(0.05, 5) == {0: 0.05, 1: -0.05, 2: 0.05, 3: -0.05, 4: 0.05}


def test_latch_probe_source_levels_and_overlap():
    text = br.latch_probe_source(2, [(100e-12, 200e-12, -0.018, 0.002), (350e-12, 450e-12, -0.002, 0.018)], -0.018)
    assert text.startswith("v_d2 dp2 dcm pwl(")
    values = [float(x) for x in text[text.index("(") + 1:-1].split()]
    times, levels = values[0::2], values[1::2]
    assert all(b > a for a, b in zip(times, times[1:]))
    assert np.interp(100.6e-12, times, levels) == pytest.approx(0.002)
    assert np.interp(99.4e-12, times, levels) == pytest.approx(-0.018)
    assert np.interp(300e-12, times, levels) == pytest.approx(-0.002)      # the next probe's low level
    with pytest.raises(br.BlockRunError):
        br.latch_probe_source(0, [(100e-12, 200e-12, -0.01, 0.01), (150e-12, 250e-12, -0.01, 0.01)], -0.01)


# ---------------------------------------------------------------------------------------------- DAC, delays

def test_line_fit():
    codes = [0, 32, 64, 96, 127]
    slope, intercept, residual = br.line_fit(codes, [2e-3 * c + 1e-5 for c in codes])
    assert slope == pytest.approx(2e-3) and intercept == pytest.approx(1e-5, abs=1e-12) and residual < 1e-12
    with pytest.raises(br.BlockRunError):
        br.line_fit([1, 1], [0.0, 1.0])
    with pytest.raises(br.BlockRunError):
        br.line_fit([0, 64], [0.0, np.nan])


def test_end_delays_interpolated_and_wrapped():
    nominal = 140e-12 + np.arange(64) * 250e-12 / 64
    shift = 8e-12 + 2e-12 * np.sin(2 * np.pi * np.arange(64) / 64)
    codes = np.arange(0, 64, 4)
    raw = np.mod(nominal[codes] + shift[codes], 250e-12)          # modulo the period, as the runs give them
    got = br.end_delays(nominal, codes, raw, 250e-12)
    assert np.max(np.abs(got - (nominal + shift))) < 0.05e-12
    assert np.all(np.abs(got[codes] - (nominal + shift)[codes]) < 1e-18)
    with pytest.raises(br.BlockRunError):
        br.end_delays(nominal, codes[::-1], raw, 250e-12)
    with pytest.raises(br.BlockRunError):
        br.end_delays(nominal, codes, raw[:-1], 250e-12)


def test_pair_delay():
    p = 140e-12 + np.arange(64) * 250e-12 / 64
    got = br.pair_delay(p, np.mod(p + 126e-12, 250e-12), 250e-12)
    assert np.allclose(got - p, 126e-12, rtol=0, atol=1e-18)
    with pytest.raises(br.BlockRunError):
        br.pair_delay(p, np.mod(p + 10e-12, 250e-12), 250e-12)    # not half a period: the wrong edge


def test_pi_delays_reads_the_ck180_column():
    pi_lin = br.load_pi_lin()
    t = np.arange(0, 1.3e-9, 0.5e-12)
    ramp = lambda t0: 0.7 * np.clip((np.mod(t - t0, 250e-12)) / 20e-12, 0, 1) * (np.mod(t - t0, 250e-12) < 125e-12)
    cki, ck0, ck180 = ramp(0.0), ramp(143e-12), ramp(268e-12)
    data = np.column_stack([t, cki, ck0, ck0, ck0, np.zeros(t.size), ck180])
    p, n = br.pi_delays(data, pi_lin, 0.7, 250e-12)
    assert p == pytest.approx(143e-12, abs=0.2e-12)
    assert n == pytest.approx(18e-12, abs=0.2e-12)              # 268 ps modulo the period


def test_interpolate_codes():
    got = br.interpolate_codes({0: np.array([0.0, 1.0]), 2: np.array([2.0, 3.0]), 15: np.array([15.0, 0.0])})
    assert len(got) == 16
    assert np.allclose(got[1], [1.0, 2.0]) and np.allclose(got[2], [2.0, 3.0])
    assert np.allclose(got[8], [2 + 13 * 6 / 13, 3 - 3 * 6 / 13])
    with pytest.raises(br.BlockRunError):
        br.interpolate_codes({0: 1.0, 14: 2.0})                  # code 15 missing


# ---------------------------------------------------------------------------------------------- decks

@pytest.fixture
def env(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.include /nowhere/7nm_TT.pm\n.option seed=1\n.temp 25\n.param vdd=0.7\n"
                      ".param rscale=1.0\n.param gbps=16\n.param wscale=1\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    return br.check_env(dict(header=header, netlist=netlist, dir=tmp_path, corner="tt", vdd=0.7, temp=25,
                             process="tt", gbps=16, wscale=1))


def test_check_env_missing_and_garbled(env):
    broken = dict(env)
    del broken["gbps"]
    with pytest.raises(br.BlockRunError):
        br.check_env(broken)
    with pytest.raises(br.BlockRunError):
        br.check_env({**env, "vdd": "0.7V"})
    with pytest.raises(br.BlockRunError):
        br.check_env({**env, "header": env["dir"] / "none.spice"})


def test_ramp_header(env):
    text = br.ramp_header(env["header"].read_text(), 0.665, 0.0)
    params = br.header_params(text)
    assert params["vdd"] == 0.665 and params["temp"] == 0.0 and params["rscale"] == 1.0 and params["gbps"] == 16
    assert "7nm_TT.pm" in text
    with pytest.raises(br.BlockRunError):
        br.ramp_header(".param vdd=0.7\n", 0.665, 0.0)          # no .temp line


def test_noise_deck(env):
    deck, band, _ = br.noise_deck(br._parts(env), env, 3, 20.0)
    assert ".noise v(slp,sln) vtx_p dec" in deck and ".tran" not in deck
    assert "Vtx_p tx_vp 0 AC 1 PWL(" in deck and ".option sparse" in deck
    assert band == (1e6, 48e9)


def test_dac_deck(env):
    deck, probes = br.dac_deck(env)
    assert br.THR_CODES == (0, 16, 32, 48, 64, 80, 96, 112, 127) and br.ALPHA_DAC_CODES == br.THR_CODES
    assert len(probes) == len(br.ALPHA_DAC_CODES) + len(br.DLEV_DAC_CODES) + 1
    assert deck.count(" dt_latch") == 8 * len(br.ALPHA_DAC_CODES) + len(br.DLEV_DAC_CODES) + 1
    assert "xdaca64 ca64_0 ca64_1 ca64_2 ca64_3 ca64_4 ca64_5 ca64_6 nega64 opa64 ona64 vdd 0 rdac7" in deck
    assert "print v(opa16)-v(ona16)" in deck and "print v(opa16)" in deck and "print v(ona16)" in deck
    deck, probes = br.dac_deck(env, (5, 7))
    assert [p[:2] for p in probes if p[0] == "a"] == [("a", 5), ("a", 7)]


def test_read_dac_gives_both_outputs_and_refuses_a_garbled_log(env):
    _, probes = br.dac_deck(env, (0, 16))
    lines = []
    for kind, code, tag in probes:
        op, on = 0.45 + 1e-3 * code, 0.45 - 1e-3 * code
        lines += [f"v(op{tag})-v(on{tag}) = {op - on:.6e}", f"v(op{tag}) = {op:.6e}", f"v(on{tag}) = {on:.6e}"]
    values, volts = br.read_dac("\n".join(lines) + "\n", probes)
    assert values[("a", 16)] == pytest.approx(0.032) and volts[("a", 16)] == pytest.approx((0.466, 0.434))
    with pytest.raises(br.BlockRunError, match="prints no output for a16"):
        br.read_dac("\n".join(l for l in lines if not l.startswith("v(ona16)")) + "\n", probes)
    bad = [l.replace("v(opa16) = 4.660000e-01", "v(opa16) = 4.760000e-01") for l in lines]
    with pytest.raises(br.BlockRunError, match="do not differ by"):
        br.read_dac("\n".join(bad) + "\n", probes)


def test_pi_decks_write_their_own_files(env):
    pi_lin = br.load_pi_lin()
    text = br.pi_code_deck(pi_lin, "start", 5, env["header"], env["netlist"], PERIOD, (0.8e-15, 1.0e-15))
    assert "wrdata pi_start_code5.txt v(cki_p) v(ck0) v(pio_p) v(pio_n) i(vpi) v(ck180)" in text
    ports = ["inp", "inn", "refp", "refn", "clk", "clkb", "q", "qb", "vdd", "vss"]
    sources_ = {n: f"v_d{n} dp{n} dcm 0.01" for n in range(pi_lin.LATCHES)}
    text = br.latch_deck(pi_lin, "latch_x_r0", env["header"], env["netlist"], PERIOD, ports, sources_)
    assert "wrdata latch_x_r0.txt" in text and "v(q4)" in text


def test_run_for_length(env):
    run = br.run_for(16, 0.7, 1e-9, 2e-12, "x.txt", 40.0)
    assert getattr(run, "len_cm", 40.0) == 40.0
    assert br.lane_clock_delay() == lane_deck.Run(gbps=16, vdd=0.7, stop=1, step=1, wrdata="x").clock_delay


# ---------------------------------------------------------------------------------------------- the file

THR_REF = np.array([0.0, 32, 64, 96, 128, 160, 192, 224, 254]) * 1e-3


def example_values(pulse_n=40):
    v = {"ui": UI, "vdd": 0.7, "len_cm": 20.0, "pulse_dt": DT, "pulse_n": pulse_n}
    for cs in range(16):
        v[f"pulse_cs{cs}"] = np.linspace(0, 0.1, pulse_n) * (cs + 1)
    v.update({"xdc_cs": np.zeros(16), "noise_rms_cs": np.full(16, 1e-3), "clock_delay": 0.0, "cki_cross": 10e-12})
    v.update({"fe_win": 3, "vt_masks": br.fe.masks(), "vt_nu": 63, "vt_t0_cs": np.full(16, 20e-12)})
    for cs in range(16):
        v[f"vt_cs{cs}"] = np.linspace(-1e-3, 1e-3, 57 * 63) * (cs + 1)
    v["clk_mod"] = 0.02 * np.sin(2 * np.pi * np.arange(250) / 250)
    for name in ("pi_delay_p", "pi_delay_n"):
        v[name] = 140e-12 + np.arange(64) * 3.9e-12
    v.update({"latch_tsample": 5.6e-12, "latch_aperture": 5.1e-12, "latch_offset": np.zeros(9), "dac_step": 2e-3,
              "dlev_step": 2e-3, "latch_noise": 134e-6, "clock_jitter": 268e-15,
              "latch_thr_ref": THR_REF, "latch_thr": 0.99 * THR_REF + 1e-3})
    return v


def example_drift_values(codes=(3, 4, 5), pulse_n=40):
    """example_values with drift ramp ends at `codes`: the start's values 10 % under the corner's, the end's
    20 % over (the pulses of code c: c + 1 times a ramp, as the corner's)."""
    v = example_values(pulse_n)
    v.update({"drift_cs": list(codes), "drift_vdd": [0.665, 0.735], "drift_temp": [0.0, 100.0]})
    for tag, k in (("start", 0.9), ("end", 1.2)):
        for c in codes:
            v[f"pulse_cs{c}_{tag}"] = k * v[f"pulse_cs{c}"]
        for c in codes:
            v[f"vt_cs{c}_{tag}"] = k * v[f"vt_cs{c}"]
        v.update({f"xdc_cs_{tag}": np.full(len(codes), 1e-3 * k), f"noise_rms_cs_{tag}": np.full(len(codes), k * 1e-3),
                  f"vt_t0_cs_{tag}": np.full(len(codes), k * 20e-12), f"latch_thr_ref_{tag}": k * THR_REF,
                  f"latch_thr_{tag}": k * (0.99 * THR_REF + 1e-3),
                  f"pi_delay_p_{tag}": k * v["pi_delay_p"], f"pi_delay_n_{tag}": k * v["pi_delay_n"],
                  f"latch_tsample_{tag}": k * 5.6e-12, f"latch_aperture_{tag}": k * 5.1e-12,
                  f"latch_offset_{tag}": np.full(9, 1e-3 * k), f"dac_step_{tag}": k * 2e-3,
                  f"dlev_step_{tag}": k * 2e-3})
    return v


def test_param_file_round_trip(tmp_path):
    path = tmp_path / "p.txt"
    path.write_text(br.format_params(example_values(), ["made by a test"]))
    got = br.read_params(path)
    assert got["pulse_n"] == 40 and got["dac_step"] == 2e-3 and got["pulse_cs15"].size == 40
    assert got["pulse_cs15"][-1] == pytest.approx(1.6)
    assert got["pi_delay_p"][63] == pytest.approx(140e-12 + 63 * 3.9e-12, abs=1e-20)
    assert list(got)[:5] == ["ui", "vdd", "len_cm", "pulse_dt", "pulse_n"]


def test_format_params_refuses_missing_or_wrong_counts():
    values = example_values()
    del values["dlev_step"]
    with pytest.raises(br.BlockRunError):
        br.format_params(values, [])
    values = example_values()
    values["latch_offset"] = np.zeros(8)
    with pytest.raises(br.BlockRunError):
        br.format_params(values, [])
    values = example_values()
    values["noise_rms_cs"][3] = np.nan
    with pytest.raises(br.BlockRunError):
        br.format_params(values, [])


@pytest.mark.parametrize("edit", [
    lambda lines: [l for l in lines if not l.startswith("dac_step ")],                       # missing item
    lambda lines: [l.replace("latch_offset 9", "latch_offset 8") for l in lines],          # wrong count
    lambda lines: [l.replace("dac_step 1 0.002", "dac_step 1 0.0o2") for l in lines],      # garbled value
    lambda lines: lines + ["# a comment below the items"],
    lambda lines: lines + ["extra_item 1 0"],
    lambda lines: lines + [lines[-1]],                                                      # repeated
    lambda lines: [lines[0], lines[2], lines[1]] + lines[3:],                              # out of order
    lambda lines: [l.replace("dlev_step 1 0.002", "dlev_step 1 nan") for l in lines],
    lambda lines: [l for l in lines if not l.startswith("pulse_n ")],
])
def test_read_params_refuses_bad_files(tmp_path, edit):
    lines = br.format_params(example_values(), []).splitlines()
    path = tmp_path / "p.txt"
    path.write_text("\n".join(edit(lines)) + "\n")
    with pytest.raises(br.BlockRunError):
        br.read_params(path)


def _replace(name, count, values):
    return lambda lines: [f"{name} {count} " + " ".join(str(v) for v in values) if l.startswith(f"{name} ") else l
                          for l in lines]


@pytest.mark.parametrize("edit, message", [
    (lambda lines: [l for l in lines if not l.startswith("vt_cs3 ")], "vt_cs3 missing"),
    (lambda lines: [l for l in lines if not l.startswith("fe_win ")], "fe_win missing"),
    (lambda lines: [l for l in lines if not l.startswith("vt_nu ")], "vt_nu missing"),
    (lambda lines: [l for l in lines if not l.startswith("clk_mod ")], "clk_mod missing"),
    (lambda lines: [l for l in lines if not l.startswith("latch_thr ")], "latch_thr missing"),
    (lambda lines: [l for l in lines if not l.startswith("latch_thr_ref ")], "latch_thr_ref missing"),
    (_replace("vt_nu", 1, [62]), "vt_cs0 has 3591 values, expected 3534"),
    (_replace("vt_nu", 1, ["6x"]), "vt_nu: a count or value does not parse"),
    (_replace("clk_mod", 249, [0.0] * 249), "clk_mod has 249 values, expected 250"),
    (_replace("vt_masks", 57, list(reversed(br.fe.masks()))), "vt_masks: not the 57 odd products"),
    (_replace("fe_win", 1, [2.5]), "fe_win 2.5"),
    (_replace("latch_thr_ref", 9, [0.001] + list(THR_REF[1:])), "latch_thr_ref: at least two points, the first 0"),
    (_replace("latch_thr_ref", 9, THR_REF[[0, 2, 1, 3, 4, 5, 6, 7, 8]]), "latch_thr_ref: .* strictly rising"),
    (_replace("latch_thr", 9, -THR_REF), "latch_thr: one flip a point of latch_thr_ref, none more than 1 mV"),
    (_replace("latch_thr", 8, THR_REF[:8]), "latch_thr has 8 values, expected 9"),
    (_replace("vt_t0_cs", 16, [20e-12] * 15 + [45e-12]), "vt_t0_cs: a window centre outside"),
])
def test_read_params_names_a_bad_front_end_item(tmp_path, edit, message):
    lines = br.format_params(example_values(), []).splitlines()
    path = tmp_path / "p.txt"
    path.write_text("\n".join(edit(lines)) + "\n")
    with pytest.raises(br.BlockRunError, match=message):
        br.read_params(path)


def test_front_shape_at_the_rates_and_steps():
    assert br.front_shape(62.5e-12, 1e-12) == {"masks": 57, "nu": 63, "mod": 250, "thr": 9}
    assert br.front_shape(50e-12, 1e-12) == {"masks": 57, "nu": 51, "mod": 200, "thr": 9}
    assert br.front_shape(62.5e-12, 2e-12) == {"masks": 57, "nu": 32, "mod": 125, "thr": 9}


def test_read_params_missing_file(tmp_path):
    with pytest.raises(br.BlockRunError):
        br.read_params(tmp_path / "none.txt")


@pytest.mark.parametrize("name, length, ends", [("model_params_tt.txt", 20.0, []),
                                                ("model_params_tt_lossy.txt", 80.0, [])])
def test_committed_parameter_sets_read(name, length, ends):
    path = ROOT / "tests" / "cases" / name
    got = br.read_params(path)
    assert br.drift_codes(got) == ends          # both only train (a drift makes its set by block runs)
    assert got["ui"] == pytest.approx(62.5e-12, abs=1e-20) and got["len_cm"] == length
    assert np.all(np.diff(got["pi_delay_p"]) > 0)
    assert 0 < got["latch_aperture"] < 30e-12
    assert 1.9e-3 < got["dac_step"] < 2.1e-3


def test_committed_sets_open_at_20_cm_and_closed_on_the_lossy_channel():
    tt = br.dfe_eyes(br.read_params(ROOT / "tests" / "cases" / "model_params_tt.txt"))
    lossy = br.dfe_eyes(br.read_params(ROOT / "tests" / "cases" / "model_params_tt_lossy.txt"))
    assert min(tt) > 0.040                    # every Cs code's one-tap eye open at 20 cm
    assert max(lossy) < 0                     # and closed at every code on the lossy channel


# ---------------------------------------------------------------------------------------------- the ramp's ends

def test_item_counts_with_drift_ends_follow_the_corners_items():
    corner = br.item_counts(40)
    full = br.item_counts(40, [3, 4, 5])
    assert full[:len(corner)] == corner
    names = [n for n, _ in full]
    assert "pi_delay_p_start" not in [n for n, _ in corner] and names[len(corner):len(corner) + 3] == \
        ["drift_cs", "drift_vdd", "drift_temp"]
    counts = dict(full)
    assert counts["drift_cs"] == 3 and counts["xdc_cs_start"] == 3 and counts["noise_rms_cs_end"] == 3
    assert counts["pulse_cs4_end"] == 40 and "pulse_cs6_end" not in counts and counts["latch_offset_start"] == 9
    assert names.index("pulse_cs5_start") < names.index("vt_cs3_start") < names.index("xdc_cs_start") < \
        names.index("pulse_cs3_end")
    assert counts["vt_cs5_end"] == 57 * 63 and counts["vt_t0_cs_start"] == 3 and counts["latch_thr_end"] == 9
    assert "clk_mod_start" not in counts and "vt_nu_end" not in counts and "fe_win_start" not in counts
    corner_names = [n for n, _ in corner]
    assert corner_names[corner_names.index("noise_rms_cs") + 3:corner_names.index("vt_cs0")] == \
        ["fe_win", "vt_masks", "vt_nu", "vt_t0_cs"]
    assert corner_names[corner_names.index("vt_cs15") + 1] == "clk_mod"
    assert corner_names[-2:] == ["latch_thr_ref", "latch_thr"]
    for item in br.END_ITEMS:
        assert f"{item}_start" in counts and f"{item}_end" in counts


def test_param_file_with_ends_for_some_codes_round_trip(tmp_path):
    path = tmp_path / "p.txt"
    path.write_text(br.format_params(example_drift_values(), ["ends at 3 4 5"]))
    got = br.read_params(path)
    assert br.has_drift_ends(got) and br.drift_codes(got) == [3, 4, 5]
    assert list(got) == [n for n, _ in br.item_counts(40, [3, 4, 5])]
    assert got["pulse_cs5_end"][-1] == pytest.approx(1.2 * 0.6) and got["xdc_cs_start"].size == 3
    assert got["latch_tsample_end"] == pytest.approx(1.2 * 5.6e-12) and got["drift_temp"][1] == 100.0
    # one code only: drift_cs is a count-1 item
    path.write_text(br.format_params(example_drift_values(codes=(7,)), []))
    assert br.drift_codes(br.read_params(path)) == [7]


def test_corner_set_has_no_ends():
    path_values = example_values()
    assert not br.has_drift_ends(path_values) and br.drift_codes(path_values) == []


@pytest.mark.parametrize("edit, message", [
    (lambda lines: [l for l in lines if not l.startswith("latch_offset_end ")], "latch_offset_end missing"),
    (lambda lines: [l for l in lines if not l.startswith("pulse_cs4_start ")], "pulse_cs4_start missing"),
    (lambda lines: [l for l in lines if not l.startswith("drift_cs ")], "without drift_cs"),
    (lambda lines: ["xdc_cs_end 2 0.0012 0.0012" if l.startswith("xdc_cs_end ") else l for l in lines],
     "xdc_cs_end has 2 values, expected 3"),
    (lambda lines: [l.replace("dac_step_start 1 0.0018", "dac_step_start 1 0.00l8") for l in lines],
     "dac_step_start: a count or value does not parse"),
    (lambda lines: [l.replace("drift_cs 3 3 4 5", "drift_cs 3 3 5 4") for l in lines], "rising"),
    (lambda lines: [l.replace("drift_cs 3 3 4 5", "drift_cs 3 3 4 16") for l in lines], "Cs codes 0..15"),
    (lambda lines: [l.replace("drift_cs 3 3 4 5", "drift_cs 3 3 4 4.5") for l in lines], "Cs codes 0..15"),
    (lambda lines: [l.replace("pulse_cs5_start ", "pulse_cs6_start ") for l in lines], "Cs 6 is not among drift_cs"),
    (lambda lines: [l.replace("vt_cs5_start ", "vt_cs6_start ") for l in lines], "Cs 6 is not among drift_cs"),
    (lambda lines: [l for l in lines if not l.startswith("vt_cs4_end ")], "vt_cs4_end missing"),
    (lambda lines: [l for l in lines if not l.startswith("latch_thr_ref_start ")], "latch_thr_ref_start missing"),
    (lambda lines: [l for l in lines if not l.startswith("vt_t0_cs_end ")], "vt_t0_cs_end missing"),
    (lambda lines: lines + [l for l in lines if l.startswith("latch_tsample_end ")], "latch_tsample_end repeated"),
])
def test_read_params_refuses_bad_drift_ends(tmp_path, edit, message):
    lines = br.format_params(example_drift_values(), []).splitlines()
    path = tmp_path / "p.txt"
    path.write_text("\n".join(edit(lines)) + "\n")
    with pytest.raises(br.BlockRunError, match=message):
        br.read_params(path)


def test_format_params_refuses_ends_without_drift_cs_or_missing_ones():
    values = example_drift_values()
    del values["drift_cs"]
    with pytest.raises(br.BlockRunError, match="no drift_cs"):
        br.format_params(values, [])
    values = example_drift_values()
    del values["pulse_cs3_end"]
    with pytest.raises(br.BlockRunError, match="pulse_cs3_end missing"):
        br.format_params(values, [])
    values = example_drift_values()
    values["drift_cs"] = [4, 3]
    with pytest.raises(br.BlockRunError, match="rising"):
        br.format_params(values, [])


def test_an_old_set_with_timing_ends_only_is_refused(tmp_path):
    """The six timing items of the ramp's ends alone (the format before every block drifted) fail, naming one."""
    lines = br.format_params(example_values(), []).splitlines()
    lines += [f"pi_delay_p_start 64 " + " ".join(["1e-10"] * 64), "latch_tsample_start 1 5e-12"]
    path = tmp_path / "p.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(br.BlockRunError, match="pi_delay_p_start: a drift ramp end item without drift_cs"):
        br.read_params(path)


# the fake runs' clock load modulation: harmonics 1, 4 (9 latches' worth) and 5 of the latch clock
FAKE_M = np.zeros(2 * br.fe.MOD_ORDER)
FAKE_M[[0, 3, 4]] = [0.02, 0.009, -0.01]                  # cos
FAKE_M[br.fe.MOD_ORDER + 4] = 0.015                        # sin of harmonic 5


@pytest.fixture
def fake_runs(tmp_path, monkeypatch):
    """write_params with every simulation replaced by a known answer; records which runs it asked for."""
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 25\n.param vdd=0.7\n.param gbps=16\n.param wscale=1\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt {c} a b\n.ends\n" for c in
                               ("rx_term", "ctle_stage", "dt_latch", "rdac7", "pi_slice", "clkbuf")))
    env = dict(header=header, netlist=netlist, dir=tmp_path, corner="tt", vdd=0.7, temp=25, process="tt", gbps=16,
               wscale=1)
    asked = []

    # a small fit (PRBS7, taps 2..9, a 500 ps window) so that the fakes' runs and fits are quick
    plan = br.FitPlan(order=7, rows=127, first_tap=2, n_taps=10, window_ui=8, pulse_n=500, unknowns=66,
                      bits=br.prbs.prbs7(9 + 127 + 2), stop=138 * UI, mod_bits=100, mod_from=10 * UI, mod_to=99 * UI)
    monkeypatch.setattr(br, "fit_plan", lambda gbps, len_cm: plan)

    def front_end(runs, parts, env, cs, bits, stop, name, len_cm, clock_delay=0.0, one_way=False):
        # the model's x(t) exactly: xdc -0.2 V + dv, a triangle pulse at 350 ps (2 ps earlier a 10 mV more supply)
        # of 0.1 V + 1 mV a code + dv, no products; x0 (1 + FAKE_M(t - cross)), the clock crossing 0.3 ps after
        # clock_delay + 10 ps
        dv = env["vdd"] - 0.7
        t = np.arange(0, stop + 1e-15, 0.5e-12)
        grid = np.arange(500) * DT
        p = triangle(grid, 350e-12 - 0.2e-9 * dv, 0.1 + 0.001 * cs + dv)
        b = 2 * np.asarray(bits, dtype=float) - 1
        x0 = -0.2 + dv + sum(b[n] * np.interp(t - n * UI, grid, p, left=0, right=0) for n in range(len(bits)))
        cross = clock_delay + 10.3e-12
        asked.append(("fe", name, cs, round(clock_delay * 1e12, 6), env["vdd"]))
        return br.FrontRun(t=t, x=x0 * (1 + br.fe.modulation_at(FAKE_M, t - cross, PERIOD)), cross=cross,
                           cross_q=cross + UI, lead=0.0, bits=list(bits), clock_delay=clock_delay)

    def noise(runs, parts, env, cs, len_cm):
        asked.append(("noise", cs, env["vdd"]))
        rms = 1e-3 + 1e-5 * cs + 0.01 * (env["vdd"] - 0.7)
        return rms, rms, (1e6, 48e9)

    def dac(runs, env, alpha_codes=br.ALPHA_DAC_CODES, name="dac"):
        asked.append(("dac", env["vdd"]))
        k = env["vdd"] / 0.7
        values = {("a", c): 2e-3 * k * c for c in alpha_codes}
        volts = {("a", c): (0.45 + 1e-3 * k * c, 0.45 - 1e-3 * k * c) for c in alpha_codes}
        return (2e-3 * k, 0.0, 0.0), (2.5e-3 * k, 0.0, 0.0), {("n", 64): -0.16 * k, **values}, volts

    def thresholds(runs, env, refs, tag="latch_thr"):
        # the flip 0.99 (refp - refn) + 1 mV + 0.1 (vdd - 0.7)
        asked.append(("thr", tuple(refs), env["vdd"]))
        return {n: 0.99 * (rp - rn) + 1e-3 + 0.1 * (env["vdd"] - 0.7) for n, (rp, rn) in refs.items()}, [], 0.45

    def pi(runs, pi_lin, tag, header, netlist, period, ports, vdd, codes, details, first=None):
        asked.append(("pi", tag, tuple(codes)))
        shift = {"nominal": 0.0, "start": 3e-12, "end": -2e-12}[tag]
        raw_p = np.mod(140e-12 + shift + np.array(codes) * 3.9e-12, period)
        raw_n = np.mod(raw_p + period / 2, period)
        first.set_result((raw_p[0], raw_n[0]))
        return np.array(codes), raw_p, raw_n

    def latch(runs, pi_lin, tag, header, netlist, period, ports, vdd, delay_p, delay_n, details, threshold=0.0,
              offsets=br.LATCH_OFFSETS_MV, name=None, step_mv=br.LATCH_STEP_MV):
        # at +-alpha (code LATCH_ALPHA_CODE of the fake DAC's 2 mV at 0.7 V) the flips as below; at a zero threshold
        # 9 ps later, the instant that latch_tsample must not take (its +-8 mV points give the window)
        asked.append(("latch", tag, round(threshold * 1e3, 6), tuple(offsets)))
        t0 = {"nominal": 5e-12, "start": 6e-12, "end": 4e-12}[tag] + (9e-12 if threshold == 0 else 0.0)
        return {d: t0 + {0.0: 0.0, 8.0: 2e-12, -8.0: -2e-12}[d] for d in offsets}

    def offsets(runs, env):
        asked.append(("latch_offset", env["vdd"]))
        return [1e-3 * (k - 4) + (env["vdd"] - 0.7) * 0.1 for k in range(9)], ["latch offsets: fake"]

    def sigma(runs, env, pi_lin):
        asked.append(("sigma",))
        return 134e-6, 268e-15, ["sigma runs: fake"]

    for name, fn in (("run_front_end", front_end), ("run_noise", noise), ("run_dac", dac),
                     ("run_thresholds", thresholds), ("pi_condition", pi), ("latch_search", latch),
                     ("run_latch_offsets", offsets), ("run_sigma", sigma)):
        monkeypatch.setattr(br, name, fn)
    return env, asked


def test_write_params_without_drift_ends_or_linearity_runs_neither(fake_runs, tmp_path):
    env, asked = fake_runs
    path = br.write_params(env, tmp_path / "cut", drift_ends=False, linearity=False)
    assert not [a for a in asked if a[0] == "fe" and a[1] == "fe_check"]
    assert {a[1] for a in asked if a[0] in ("pi", "latch")} == {"nominal"}
    assert {a[-1] for a in asked if a[0] in ("fe", "noise", "dac", "latch_offset", "thr")} == {0.7}
    # one fit run a code, and the modulation's three at MOD_CS with the clocks 29, 63 and 74 ps later; the window's
    # check, an isolated bit and its all-minus run at WINDOW_CS
    assert sorted(a[2] for a in asked if a[0] == "fe" and a[3] == 0 and a[1].startswith("fe_")) == list(range(16))
    assert sorted((a[1], a[2]) for a in asked if a[0] == "fe" and a[1].startswith("window")) == \
        [("window_iso", br.WINDOW_CS), ("window_minus", br.WINDOW_CS)]
    assert sorted(a[3] for a in asked if a[0] == "fe" and a[3] != 0) == [29.0, 63.0, 74.0]
    assert {a[2] for a in asked if a[0] == "fe" and a[3] != 0} == {br.MOD_CS}
    assert [a[1] for a in asked if a[0] == "thr"] == [tuple(f"t{c}" for c in br.THR_CODES)]
    assert not list((tmp_path / "cut").glob("header_*.spice"))
    lines = path.read_text().splitlines()
    names = [l.split(" ", 1)[0] for l in lines if not l.startswith("#")]
    assert names == [n for n, _ in br.item_counts(500)]
    assert lines[1].startswith("# This set has no drift ramp ends")
    got = br.read_params(path)
    assert not br.has_drift_ends(got)
    assert got["latch_tsample"] == pytest.approx(5e-12) and got["latch_aperture"] == pytest.approx(4e-12)
    # the instant from the search at +-alpha (40 codes of 2 mV, d = 0), the window from the one at a zero
    # threshold (whose d = 0 instant, 9 ps later, is not taken)
    alpha_mv = br.LATCH_ALPHA_CODE * 2.0
    assert ("latch", "nominal", alpha_mv, (0.0,)) in asked
    assert ("latch", "nominal", 0.0, br.LATCH_OFFSETS_MV) in asked
    assert len([a for a in asked if a[0] == "latch"]) == 2
    details = (tmp_path / "cut" / "blockruns_details.txt").read_text()
    assert "14.000 ps at a zero threshold (-9.000 ps at +-alpha)" in details
    assert "held-out check at cs 12: not run" in details
    assert "latch nominal" in details and "latch start" not in details
    # the fakes' known front end: the pulse, its centre, xdc, no products; each run divided by its own modulation
    for cs in (0, 9, 15):
        p = got[f"pulse_cs{cs}"]
        want = triangle(np.arange(500) * DT, 350e-12, 0.1 + 0.001 * cs)
        assert np.max(np.abs(p - want)) < 1e-8 and got["vt_t0_cs"][cs] == pytest.approx(350e-12)
        assert np.max(np.abs(got[f"vt_cs{cs}"])) < 1e-8
    assert got["xdc_cs"] == pytest.approx(np.full(16, -0.2), abs=1e-8)
    assert got["fe_win"] == 3 and list(got["vt_masks"]) == br.fe.masks() and got["vt_nu"] == 63
    # one latch's share: m's harmonics 1 and 5 as they are, harmonic 4 a ninth (nine latches on one phase)
    mu = FAKE_M.copy()
    mu[[3, br.fe.MOD_ORDER + 3]] /= 9
    assert got["clk_mod"] == pytest.approx(br.fe.modulation_at(mu, np.arange(250) * DT, PERIOD), abs=1e-6)
    # the threshold table: the fake DAC's 2 mV a code, the fake latch's flip 0.99 (refp - refn) + 1 mV
    ref = 2e-3 * np.array(br.THR_CODES, dtype=float)
    assert got["latch_thr_ref"] == pytest.approx(ref, abs=1e-12)
    assert got["latch_thr"] == pytest.approx(0.99 * ref + 1e-3)
    assert "front end cs 4: de Bruijn order 7 fit" in details and "clock load modulation at Cs 8" in details
    assert "latch threshold table" in details


@pytest.mark.parametrize("codes", [[3, 4, 5], None])
def test_write_drift_params_runs_the_ends_at_the_codes_asked(fake_runs, tmp_path, codes):
    env, asked = fake_runs
    corner = br.write_params(env, tmp_path / "corner", drift_ends=False, linearity=False)
    asked.clear()
    path = br.write_drift_params(env, tmp_path / "drift", corner, cs_codes=codes, jobs=3)
    want = list(range(16)) if codes is None else codes
    # only the ramp's ends, each with its own supply; the front end at the codes asked for
    assert {a[1] for a in asked if a[0] in ("pi", "latch")} == {"start", "end"}
    assert sorted({a[-1] for a in asked if a[0] in ("fe", "noise", "dac", "latch_offset", "thr")}) == [0.665, 0.735]
    for v in (0.665, 0.735):
        assert sorted(a[1] for a in asked if a[0] == "noise" and a[2] == v) == want
        # the fit runs alone: the modulation is the corner's
        assert sorted(a[2] for a in asked if a[0] == "fe" and a[4] == v) == want
        assert {a[3] for a in asked if a[0] == "fe"} == {0}
        assert len([a for a in asked if a[0] == "latch_offset" and a[1] == v]) == 1
        assert len([a for a in asked if a[0] == "thr" and a[2] == v]) == 1
    assert {a[2] for a in asked if a[0] == "pi"} == {tuple(range(0, 64, br.PI_END_STEP))}
    # each end's latch search at +-alpha takes that end's own DAC step (40 codes of 2 mV x vdd / 0.7)
    assert sorted(a[2] for a in asked if a[0] == "latch" and a[3] == (0.0,)) == \
        [pytest.approx(80 * 0.665 / 0.7), pytest.approx(80 * 0.735 / 0.7)]
    got = br.read_params(path)
    base = br.read_params(corner)
    assert br.drift_codes(got) == want and path.name == "model_params_tt_drift.txt"
    for name in base:                                   # the corner's items unchanged
        assert np.array_equal(np.atleast_1d(got[name]), np.atleast_1d(base[name])), name
    k = want.index(4)
    # the fakes' known answers at the ends: xdc -0.2 V + dv, main cursor 0.1 + 0.004 + dv at 2 ps a 10 mV earlier
    # (the runs divided by the corner's clk_mod, 1 ps samples of 6 digits: within a few uV)
    for tag, dv in (("start", -0.035), ("end", 0.035)):
        p = got[f"pulse_cs4_{tag}"]
        assert p.max() == pytest.approx(0.104 + dv, abs=2e-5)
        assert np.argmax(p) * DT == pytest.approx(350e-12 - 0.2e-9 * dv, abs=1.01e-12)
        assert got[f"vt_t0_cs_{tag}"][k] == pytest.approx(350e-12 - 0.2e-9 * dv, abs=1.01e-12)
        assert np.max(np.abs(got[f"vt_cs4_{tag}"])) < 2e-5
        assert got[f"xdc_cs_{tag}"][k] == pytest.approx(-0.2 + dv, abs=2e-5)
        ref = 2e-3 * (0.7 + dv) / 0.7 * np.array(br.THR_CODES, dtype=float)
        assert got[f"latch_thr_ref_{tag}"] == pytest.approx(ref, abs=1e-12)
        assert got[f"latch_thr_{tag}"] == pytest.approx(0.99 * ref + 1e-3 + 0.1 * dv)
        assert got[f"noise_rms_cs_{tag}"][k] == pytest.approx(1e-3 + 4e-5 + 0.01 * dv, rel=1e-5)
        assert got[f"dac_step_{tag}"] == pytest.approx(2e-3 * (0.7 + dv) / 0.7, rel=1e-5)
        assert got[f"dlev_step_{tag}"] == pytest.approx(2.5e-3 * (0.7 + dv) / 0.7, rel=1e-5)
        assert got[f"latch_offset_{tag}"][0] == pytest.approx(-4e-3 + 0.1 * dv, abs=1e-9)
    assert np.allclose(got["pi_delay_p_start"] - got["pi_delay_p"], 3e-12, atol=1e-16)
    assert np.allclose(got["pi_delay_n_end"] - got["pi_delay_n"], -2e-12, atol=1e-16)
    assert got["latch_tsample_start"] == pytest.approx(6e-12) and got["latch_tsample_end"] == pytest.approx(4e-12)
    assert got["latch_aperture_start"] == pytest.approx(4e-12)
    text = path.read_text()
    assert "no drift ramp ends" not in text and "write_drift_params" in text
    details = (tmp_path / "drift" / "blockruns_drift_details.txt").read_text()
    assert "front end cs 4 (end)" in details and "run time:" in details
    assert (tmp_path / "drift" / "start").is_dir() and (tmp_path / "drift" / "end").is_dir()


def test_write_drift_params_refuses_bad_codes_or_a_set_with_ends(fake_runs, tmp_path):
    env, asked = fake_runs
    corner = br.write_params(env, tmp_path / "corner", drift_ends=False, linearity=False)
    asked.clear()
    for codes in ([], [16], [3, 3], [-1], [2.5], "3", [True]):
        with pytest.raises(br.BlockRunError, match="cs_codes"):
            br.write_drift_params(env, tmp_path / "bad", corner, cs_codes=codes)
    drift = br.write_drift_params(env, tmp_path / "d", corner, cs_codes=[2], jobs=1)
    with pytest.raises(br.BlockRunError, match="already holds drift ramp ends"):
        br.write_drift_params(env, tmp_path / "again", drift)
    values = br.read_params(corner)
    del values["dac_step"]
    with pytest.raises(br.BlockRunError, match="dac_step missing"):
        br.write_drift_params(env, tmp_path / "x", values)
    with pytest.raises(br.BlockRunError, match="jobs"):
        br.write_drift_params(env, tmp_path / "x", corner, jobs=0)


def test_runs_beyond_the_base_run_at_a_lower_priority(tmp_path, monkeypatch):
    import threading
    monkeypatch.setattr(br, "BASE_JOBS", 1)
    runs = br.Runs(tmp_path, 3)
    sub = runs.sub("end")                                   # a sub-folder's runs count with the folder's
    started, release, seen = threading.Semaphore(0), threading.Event(), []

    def call(slot):
        seen.append(slot.nice)
        started.release()
        release.wait(5)
    threads = [threading.Thread(target=(runs if k != 1 else sub)._timed, args=(f"r{k}", call)) for k in range(3)]
    for th in threads:
        th.start()
        assert started.acquire(timeout=5)
    assert seen == [0, br.signoff_env.EXTRA_NICE, br.signoff_env.EXTRA_NICE]
    release.set()
    for th in threads:
        th.join()
    assert runs._timed("after", lambda slot: slot.nice) == 0


def test_corner_set_fits_the_codes_asked_then_adds_codes_on_the_same_runs(fake_runs, tmp_path):
    env, asked = fake_runs
    fits = lambda: sorted(a[2] for a in asked if a[0] == "fe" and a[3] == 0 and a[1].startswith("fe_"))  # noqa: E731
    corner = br.corner_set(env, tmp_path / "set", [4], linearity=False)
    # 0 and 15 bound the interpolation and MOD_CS's run gives the modulation; the noise at every code
    assert corner.simulated == [0, 4, br.MOD_CS, 15] and fits() == [0, 4, br.MOD_CS, 15]
    assert sorted(a[1] for a in asked if a[0] == "noise") == list(range(16))
    got = br.read_params(corner.path)
    text = corner.path.read_text()
    assert f"Cs codes simulated [0, 4, {br.MOD_CS}, 15], the others interpolated." in text
    # an interpolated code lies between its fitted neighbours (the fakes' pulse is linear in the code)
    assert np.max(np.abs(got["pulse_cs6"] - (got["pulse_cs4"] + got[f"pulse_cs{br.MOD_CS}"]) / 2)) < 1e-8
    before = len(asked)
    assert corner.add([2, 4, 15]) == corner.path
    assert fits() == [0, 2, 4, br.MOD_CS, 15] and corner.simulated == [0, 2, 4, br.MOD_CS, 15]
    # the codes added run their fits alone: no other block runs again
    assert [a[:3] for a in asked[before:]] == [("fe", "fe_cs2", 2)]
    details = (tmp_path / "set" / "blockruns_details.txt").read_text()
    assert "front end cs 2 (added)" in details
    assert f"Cs codes simulated for the front end: [0, 2, 4, {br.MOD_CS}, 15]" in details
    # every code fitted: the same file as write_params gives
    full = br.corner_set(env, tmp_path / "all", range(16), linearity=False)
    same = br.read_params(br.write_params(env, tmp_path / "wp", drift_ends=False, linearity=False))
    for name, value in br.read_params(full.path).items():
        assert np.allclose(value, same[name], rtol=0, atol=1e-15), name
    assert "Cs codes simulated" not in full.path.read_text()
    # with the held-out check run, its code is fitted
    assert br.corner_set(env, tmp_path / "check", [4]).simulated == [0, 4, br.MOD_CS, br.CHECK_CS, 15]


def test_corner_set_refuses_codes_that_are_not_cs_codes(fake_runs, tmp_path):
    env, _ = fake_runs
    for bad in ([16], [-1], [], [True], ["4"], [4.0], 4, None):
        with pytest.raises(br.BlockRunError, match="Cs codes"):
            br.corner_set(env, tmp_path / "bad", bad)
    corner = br.corner_set(env, tmp_path / "ok", [4], linearity=False)
    for bad in ([16], "x", [None]):
        with pytest.raises(br.BlockRunError, match="Cs codes"):
            corner.add(bad)


def test_write_params_with_drift_ends_is_the_corner_then_every_code_at_the_ends(fake_runs, tmp_path):
    env, asked = fake_runs
    path = br.write_params(env, tmp_path / "full")
    got = br.read_params(path)
    assert path.name == "model_params_tt_drift.txt" and br.drift_codes(got) == list(range(16))
    # the held-out check: PRBS7 at Cs 12 with the clocks 31.25 ps later, against the model's x(t) (exact here)
    assert [a[2:4] for a in asked if a[0] == "fe" and a[1] == "fe_check"] == [(12, 31.25)]
    details = (tmp_path / "full" / "blockruns_details.txt").read_text()
    assert "held-out check at cs 12: PRBS7 138 bits" in details
    # the fakes' runs are the model's x(t) with the Fourier m; the model's clk_mod is its 1 ps samples
    rms = float(re.search(r"held-out check at cs 12: PRBS7 .* error rms ([0-9.]+) mV", details)[1])
    assert rms < 0.02
    assert sorted((a[1], a[2]) for a in asked if a[0] == "latch") == \
        [("end", 0.0), ("end", pytest.approx(84.0)), ("nominal", 0.0), ("nominal", 80.0), ("start", 0.0),
         ("start", pytest.approx(76.0))]
    assert not br.has_drift_ends(br.read_params(tmp_path / "full" / "model_params_tt.txt"))


def test_write_params_jobs_must_be_a_count(fake_runs, tmp_path):
    env, asked = fake_runs
    for jobs in (0, -1, 2.5, "4", True, None):
        with pytest.raises(br.BlockRunError, match="jobs"):
            br.write_params(env, tmp_path / "bad", jobs=jobs)
    assert asked == []
    assert br.read_params(br.write_params(env, tmp_path / "one", jobs=1, drift_ends=False, linearity=False))


def test_write_params_flags_must_be_bools(fake_runs, tmp_path):
    env, _ = fake_runs
    with pytest.raises(br.BlockRunError, match="drift_ends"):
        br.write_params(env, tmp_path / "x", drift_ends="no")
    with pytest.raises(br.BlockRunError, match="linearity"):
        br.write_params(env, tmp_path / "x", linearity=0)


# ---------------------------------------------------------------------------------------------- KLU fallback

class _FakeRuns:
    """Runs.wave stand-in: fails where the deck asks for KLU (`fail_klu`), writing a log first."""

    def __init__(self, folder, fail_klu):
        import threading
        self.folder, self.fail_klu = Path(folder), fail_klu
        self.lock, self.abort, self.reruns, self.decks = threading.Lock(), threading.Event(), [], []

    def wave(self, deck, name, wrdata, names):
        self.decks.append(deck)
        (self.folder / f"{name}.log").write_text("log\n")
        if ".options klu" in deck and self.fail_klu:
            raise br.BlockRunError(f"{name}: singular matrix")
        return {"time": np.array([0.0, 1e-12]), "v(slp)": np.array([0.3, 0.4]), "v(sln)": np.array([0.2, 0.1])}


def _fe_env():
    return {"gbps": 16.0, "vdd": 0.7}


def _fe_parts(tmp_path):
    files = {}
    for name in ("header", "netlist", "ctle", "rx_slice", "channel"):
        files[name] = tmp_path / f"{name}.spice"
        files[name].write_text("* empty\n")
    return lane_deck.Parts(files["header"], files["netlist"], files["ctle"], files["rx_slice"], files["channel"])


def test_front_end_wave_runs_with_klu(tmp_path, monkeypatch):
    monkeypatch.setattr(br, "channel_takes_length", lambda path=None: True)
    runs = _FakeRuns(tmp_path, fail_klu=False)
    wave = br.front_end_wave(runs, _fe_parts(tmp_path), _fe_env(), 7, [0, 1, 0], 1e-9, "pulse_cs7_iso", 20.0)
    assert len(runs.decks) == 1 and ".options klu" in runs.decks[0]
    assert runs.reruns == [] and float(wave["v(slp)"][1]) == 0.4


def test_front_end_wave_reruns_without_klu_and_says_so(tmp_path, monkeypatch):
    monkeypatch.setattr(br, "channel_takes_length", lambda path=None: True)
    runs = _FakeRuns(tmp_path, fail_klu=True)
    br.front_end_wave(runs, _fe_parts(tmp_path), _fe_env(), 7, [0, 1, 0], 1e-9, "pulse_cs7_iso", 20.0)
    assert len(runs.decks) == 2 and ".options klu" not in runs.decks[1]
    assert (tmp_path / "pulse_cs7_iso_klu_failed.log").is_file()
    assert len(runs.reruns) == 1 and "singular matrix" in runs.reruns[0]


def test_front_end_wave_failure_without_klu_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(br, "channel_takes_length", lambda path=None: True)

    class Always(_FakeRuns):
        def wave(self, deck, name, wrdata, names):
            self.decks.append(deck)
            raise br.BlockRunError(f"{name}: no convergence")

    runs = Always(tmp_path, fail_klu=True)
    with pytest.raises(br.BlockRunError, match="no convergence"):
        br.front_end_wave(runs, _fe_parts(tmp_path), _fe_env(), 7, [0, 1, 0], 1e-9, "pulse_cs7_iso", 20.0)
    assert len(runs.decks) == 2      # the KLU run and the default solver's, no more


def test_write_params_refuses_a_header_whose_wscale_differs_from_the_env(fake_runs, tmp_path):
    env, asked = fake_runs
    with pytest.raises(br.BlockRunError, match=r"wscale=1, env wscale 2"):
        br.write_params({**env, "wscale": 2}, tmp_path / "x")
    env["header"].write_text("* tt\n.temp 25\n.param vdd=0.7\n.param gbps=16\n")
    with pytest.raises(br.BlockRunError, match="no .param wscale"):
        br.write_params(env, tmp_path / "y")
    assert asked == []


def test_pi_code_deck_runs_at_the_block_runs_step():
    pi_lin = br.load_pi_lin()
    text = br.pi_code_deck(pi_lin, "nominal", 5, "h.spice", "n.spice", 250e-12, (4e-15, 4e-15))
    assert f"tran {br.PI_STEP_PS:g}p " in text and "tran 1p " not in text
    assert "wrdata pi_nominal_code5.txt" in text


# ---------------------------------------------------------------------------------------------- order of the runs

# s, a guard against a run order that would wait forever (the waits below are on events; a test whose event never
# comes fails after this): the fakes do nothing else, so their events come within milliseconds on a loaded machine
ORDER_GUARD_S = 120


def test_gate_lets_a_lower_rank_go_first_and_keeps_the_order_within_a_rank():
    import threading
    gate = br.Gate(1)
    gate.acquire()
    order, threads = [], []

    def take(tag, rank):
        gate.acquire(rank)
        order.append(tag)
        gate.release()
    for tag, rank in (("bulk a", 1), ("bulk b", 1), ("chain a", 0), ("chain b", 0)):
        threads.append(threading.Thread(target=take, args=(tag, rank)))
        threads[-1].start()
        with gate.cond:       # each waits in turn, so that the order they came in is known
            assert gate.cond.wait_for(lambda: len(gate.waiting) == len(threads), ORDER_GUARD_S)
    gate.release()
    for t in threads:
        t.join(ORDER_GUARD_S)
    assert order == ["chain a", "chain b", "bulk a", "bulk b"]


def test_chain_runs_are_the_ones_others_wait_on():
    for name in ("pi_nominal_pins", "pi_start_code0", "latch_nominal_r2", "latch_alpha_end_r0", "sigma_noise3",
                 "latch_offset_r1", "dac", "latch_thr_r0", "fe_mod2", f"fe_cs{br.MOD_CS}"):
        assert br.CHAIN_RUNS.fullmatch(name), name
    for name in ("pi_nominal_code1", "pi_end_code60", "fe_cs3", "noise_cs0", "fe_check", "pi_nominal_code10",
                 f"fe_cs{br.MOD_CS}1"):
        assert not br.CHAIN_RUNS.fullmatch(name), name


def _fake_pi_decks():
    """The interpolator decks' functions that pi_and_latch calls, as text that the fake runs read."""
    import types
    return types.SimpleNamespace(
        pin_deck=lambda header, netlist, period, ports: "wrdata pins.txt i(vk) i(vkb)\n",
        pin_capacitance=lambda data, vdd, period: (1e-15, 1e-15),
        code_deck=lambda code, header, netlist, period, pins=None, step_ps=1:
            f"tran {step_ps:g}p\nwrdata code{code}.txt v(cki_p) v(ck0) v(pio_p) v(pio_n) i(vpi)\n",
        delay_of=lambda data, vdd, period: float(data[0, 2]))


def test_latch_searches_start_once_code_0_is_read_before_the_other_codes(tmp_path, monkeypatch):
    """Code 1 onwards end only after both latch searches have started: pi_and_latch must start them from code
    0's delays alone (a version that waited for every code would leave the codes waiting, and fail here)."""
    import threading
    searched = {"zero": threading.Event(), "alpha": threading.Event()}
    fake_pi = _fake_pi_decks()

    class FakeRuns:
        def pi(self, pi_lin, name, text):
            code = int(name.rsplit("code", 1)[1]) if "code" in name else None
            if code:
                for which, event in searched.items():
                    assert event.wait(ORDER_GUARD_S), f"{name}: the {which} latch search had not started"
            d = 0.0 if code is None else 1e-12 * (140 + 4 * code)
            return np.array([[0.0, 0.0, d, d + 125e-12]])

    def latch(runs, pi_lin, tag, header, netlist, period, ports, vdd, delay_p, delay_n, details, threshold=0.0,
              offsets=br.LATCH_OFFSETS_MV, name=None, step_mv=br.LATCH_STEP_MV):
        assert (delay_p, delay_n) == (140e-12, 265e-12)                 # code 0's
        searched["alpha" if threshold else "zero"].set()
        details.append(f"search at {threshold:g}")
        return {d: 1e-12 * (5 + d / 4) for d in offsets}
    monkeypatch.setattr(br, "latch_search", latch)
    dac = __import__("concurrent.futures").futures.Future()
    dac.set_result(((2e-3, 0.0, 0.0), None, None))
    details = []
    got, flips, at_alpha, alpha_v = br.pi_and_latch(FakeRuns(), fake_pi, "nominal", "h", "n", PERIOD, None, 0.7,
                                                    list(range(8)), dac, details)
    assert list(got[0]) == list(range(8)) and got[1][3] == pytest.approx(152e-12)
    assert alpha_v == pytest.approx(br.LATCH_ALPHA_CODE * 2e-3) and at_alpha == pytest.approx(5e-12)
    assert flips[8.0] == pytest.approx(7e-12)
    assert details[0].startswith("pi nominal: latch clk pin") and details[1:] == ["search at 0", "search at 0.08"]


def test_a_failed_code_0_fails_the_latch_searches_too(monkeypatch):
    fake_pi = _fake_pi_decks()

    class FakeRuns:
        def pi(self, pi_lin, name, text):
            if name.endswith("code0"):
                raise br.BlockRunError(f"{name}: timestep too small")
            return np.array([[0.0, 0.0, 1e-10, 2e-10]])
    searched = []
    monkeypatch.setattr(br, "latch_search", lambda *a, **k: searched.append(a))
    dac = __import__("concurrent.futures").futures.Future()
    dac.set_result(((2e-3, 0.0, 0.0), None, None))
    with pytest.raises(br.BlockRunError, match="code0: timestep too small"):
        br.pi_and_latch(FakeRuns(), fake_pi, "nominal", "h", "n", PERIOD, None, 0.7, list(range(4)), dac, [])
    assert searched == []


# ---------------------------------------------------------------------------------------------- the front end's fit

def test_fit_plan_at_the_lengths_and_rates(monkeypatch):
    plan = br.fit_plan(16, 20)
    # the line's 1,275 ps is 20.4 UI: the first tap 18; the window 2,700 ps, 44 whole UI, the fit's taps; 26 taps,
    # 57 products and the dc: 84 unknowns, 126 rows at 1.5 an unknown, a de Bruijn cycle of order 7 (128 bits)
    assert (plan.order, plan.rows, plan.first_tap, plan.window_ui, plan.pulse_n, plan.n_taps) == \
        (7, 128, 18, 44, 2750, 44)
    assert plan.unknowns == 44 - 18 + 57 + 1 and len(plan.bits) == 43 + 128 + 2
    cycle = br.prbs.de_bruijn(7)
    # the cycle's last 43 bits, the cycle, and two more of it: every row sees 43 bits of the cycle before it
    assert plan.bits == cycle[-43:] + cycle + cycle[:2] and plan.stop == pytest.approx(173 * UI)
    assert plan.mod_bits == min(173, 18 + 8 + 200) and plan.mod_from == pytest.approx(26 * UI)
    at80 = br.fit_plan(16, 80)
    assert at80.order == 9 and at80.rows >= 1.5 * at80.unknowns and at80.pulse_n == math.ceil(at80.window_ui * 62.5)
    assert br.fit_plan(20, 20).pulse_n == 2450                       # 49 UI of 50 ps
    with pytest.raises(br.BlockRunError, match="not a whole number of 0.5 ps"):
        br.fit_plan(15, 20)                                          # 66.67 ps
    monkeypatch.setattr(br, "FIT_ORDERS", (7, 8))
    with pytest.raises(br.BlockRunError, match="no de Bruijn"):
        br.fit_plan(16, 80)


def test_clock_cross_known_and_refused():
    c = 10e-12 + 0.4e-12 + PERIOD * np.arange(8)
    assert br.clock_cross(c, 10e-12, PERIOD, "x") == pytest.approx(10.4e-12)
    assert br.clock_cross(c + 0.1e-12 * (np.arange(8) % 2), 10e-12, PERIOD, "x") == pytest.approx(10.45e-12)
    with pytest.raises(br.BlockRunError, match="more than 10 ps"):
        br.clock_cross(c + 11e-12, 10e-12, PERIOD, "x")
    assert br.clock_cross(c + PERIOD * 3, 10e-12, PERIOD, "x") == pytest.approx(10.4e-12)   # modulo the period
    with pytest.raises(br.BlockRunError, match="1 rising crossings"):
        br.clock_cross(c[:1], 10e-12, PERIOD, "x")


def _model_run(bits, cs=0, m=None, cross=10.3e-12):
    t = np.arange(0, len(bits) * UI, 0.5e-12)
    grid = np.arange(500) * DT
    p = triangle(grid, 350e-12, 0.1)
    b = 2 * np.asarray(bits, dtype=float) - 1
    x0 = 0.01 + sum(b[n] * np.interp(t - n * UI, grid, p, left=0, right=0) for n in range(len(bits)))
    x = x0 * (1 + (0 if m is None else br.fe.modulation_at(m, t - cross, PERIOD)))
    return br.FrontRun(t=t, x=x, cross=cross, cross_q=cross + UI, lead=0.0, bits=list(bits), clock_delay=0.0)


def test_fit_code_divides_by_the_runs_modulation_and_centres_on_the_peak():
    plan = br.FitPlan(order=7, rows=127, first_tap=2, n_taps=10, window_ui=8, pulse_n=500, unknowns=66,
                      bits=br.prbs.prbs7(138), stop=138 * UI, mod_bits=100, mod_from=10 * UI, mod_to=99 * UI)
    run = _model_run(plan.bits, m=FAKE_M)
    fit, seed, t0, peak = br.fit_code(run, lambda t: 1 + br.fe.modulation_at(FAKE_M, t - run.cross, PERIOD), plan,
                                      UI)
    assert seed == t0 == peak == pytest.approx(350e-12)
    assert br.fe.pulse_samples(fit, DT, 500).max() == pytest.approx(0.1, abs=1e-9) and fit.residual_max < 1e-9
    # divided by another run's modulation (its clock a quarter period later) it no longer fits
    off, _, _, _ = br.fit_code(run, lambda t: 1 + br.fe.modulation_at(FAKE_M, t - run.cross - UI, PERIOD), plan, UI)
    assert off.residual_max > 1e-3


def test_model_x_is_front_end_v_times_the_latches_load():
    values = eye_set(known_pulse(n=500, at=350e-12)[1], t0=350e-12, xdc=0.01)
    mu = br.fe.modulation_at(br.fe.latch_share(FAKE_M), np.arange(250) * DT, PERIOD)
    values.update({"clk_mod": mu})
    bits = br.prbs.prbs7(60)
    run = _model_run(bits, m=FAKE_M)
    times = np.arange(600e-12, 3000e-12, 7e-12)
    got = br.model_x(values, 0, run, PERIOD)(times)
    want = br.fe.front_end_v(values, 0, bits, times) * (1 + br.fe.modulation_at(FAKE_M, times - run.cross, PERIOD))
    assert np.max(np.abs(got - want)) < 2e-5


# ---------------------------------------------------------------------------------------------- thresholds

def test_threshold_names_codes_and_references():
    assert [br.threshold_name(c) for c in (0, 16, -16, 127)] == ["t0", "t16", "tm16", "t127"]
    assert br.check_codes([0, -5, 127]) == [0, -5, 127]
    for bad in ([], [128], [3, 3], [2.5], "3", [True]):
        with pytest.raises(br.BlockRunError, match="codes"):
            br.check_codes(bad)
    volts = {("a", 16): (0.466, 0.434), ("a", 0): (0.45, 0.45)}
    refs = br.threshold_refs(volts, [16, -16, 0])
    assert refs == {"t16": (0.466, 0.434), "tm16": (0.434, 0.466), "t0": (0.45, 0.45)}


def test_threshold_flips_at_signed_codes_in_a_folder_of_its_own(env, tmp_path, monkeypatch):
    asked = []

    def dac(runs, env, alpha_codes=br.ALPHA_DAC_CODES, name="dac"):
        asked.append(("dac", tuple(alpha_codes), name, runs.folder))
        volts = {("a", c): (0.45 + 1e-3 * c, 0.45 - 1e-3 * c) for c in alpha_codes}
        return None, None, {("a", c): 2e-3 * c for c in alpha_codes}, volts

    def thresholds(runs, env, refs, tag="latch_thr"):
        asked.append(("thr", dict(refs), tag))
        return {n: 0.98 * (rp - rn) + 0.5e-3 for n, (rp, rn) in refs.items()}, [], 0.45

    monkeypatch.setattr(br, "run_dac", dac)
    monkeypatch.setattr(br, "run_thresholds", thresholds)
    got = br.threshold_flips(env, tmp_path / "check", [40, -40, 7])
    assert [g[0] for g in got] == [40, -40, 7]
    assert got[0][1:] == pytest.approx((0.080, 0.98 * 0.080 + 0.5e-3))
    assert got[1][1:] == pytest.approx((-0.080, -0.98 * 0.080 + 0.5e-3))      # the outputs swapped
    assert asked[0][1] == (0, 7, 40, 127) and asked[0][3] == (tmp_path / "check").resolve()
    assert asked[1][1]["tm40"] == pytest.approx((0.41, 0.49)) and asked[1][2] == "latch_thr_check"
    with pytest.raises(br.BlockRunError, match="codes"):
        br.threshold_flips(env, tmp_path / "bad", [200])


def test_threshold_table_on_the_models_dac_output_and_refusing_a_falling_table(tmp_path, monkeypatch):
    import concurrent.futures

    def job(step, values, volts):
        f = concurrent.futures.Future()
        f.set_result(((step, 0.0, 0.0), None, values, volts))
        return f

    codes = br.ALPHA_DAC_CODES
    volts = {("a", c): (0.45 + 1e-3 * c + 0.1e-3, 0.45 - 1e-3 * c) for c in codes}   # 0.1 mV of DAC offset
    values = {("a", c): 2e-3 * c + 0.1e-3 for c in codes}
    monkeypatch.setattr(br, "run_thresholds", lambda runs, env, refs, tag="latch_thr":
                        ({n: 0.99 * (rp - rn) for n, (rp, rn) in refs.items()}, [], 0.45))
    details = []
    ref, thr = br.threshold_table(None, {}, job(2e-3, values, volts), details)
    # the points are code x step (0 at code 0 whatever the DAC's offset); the flips the latch's at the DAC's outputs
    assert ref == pytest.approx([2e-3 * c for c in br.THR_CODES]) and ref[0] == 0.0 and br.THR_CODES[-1] == 127
    assert thr[0] == pytest.approx(0.99 * 0.1e-3) and thr[-1] == pytest.approx(0.99 * (0.254 + 0.1e-3))
    assert "127: 254.000 (254.100) -> 251.559" in details[0]
    monkeypatch.setattr(br, "run_thresholds", lambda runs, env, refs, tag="latch_thr":
                        ({n: -0.99 * (rp - rn) for n, (rp, rn) in refs.items()}, [], 0.45))
    with pytest.raises(br.BlockRunError, match="not rising"):
        br.threshold_table(None, {}, job(2e-3, values, volts), [])
