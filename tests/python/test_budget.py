"""Tests of the power budget's readings, decks and table (python/stabaud/budget.py)."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "python"))

from stabaud import budget, lane_deck, ngspice  # noqa: E402

VDD = 0.7
PERIOD = 250e-12
CODES = {"cs": 7, "alpha": 48, "pii": 5, "pia": 8, "dlev": 81, "dlev_neg": 0}


def write_wrdata(path, columns):
    """A wrdata-like file: a header of names, then one row a time point."""
    names = list(columns)
    rows = np.stack([np.asarray(columns[n], dtype=float) for n in names], axis=1)
    lines = [" ".join(names)] + [" ".join(f"{x:.12e}" for x in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


# ---------------------------------------------------------------------------------------------- mean power

def test_mean_power_known_answer_with_ripple():
    # 1.5 mA drawn from the source (ngspice reads -1.5 mA) with a 4 GHz ripple; whole periods in the window
    t = np.sort(np.concatenate([np.linspace(0, 2e-9, 4001), np.random.default_rng(3).uniform(0, 2e-9, 500)]))
    i = -1.5e-3 - 0.8e-3 * np.sin(2 * np.pi * t / PERIOD)
    p = budget.mean_power(t, np.full(t.size, VDD), i, 0.5e-9, 1.5e-9, "test")
    assert p == pytest.approx(VDD * 1.5e-3, rel=1e-4, abs=0)


def test_mean_power_uses_the_time_steps_not_the_sample_count():
    # -2 mA on 1,000 points over the first ns, -1 mA on 10 points over the second: 1.5 mA on average in time
    # (a mean over the samples would give 1.99 mA)
    t = np.concatenate([np.linspace(0, 1e-9, 1001), np.linspace(1e-9, 2e-9, 11)[1:]])
    i = np.where(t <= 1e-9, -2e-3, -1e-3)
    i[1000] = -2e-3
    p = budget.mean_power(t, np.full(t.size, VDD), i, 0.0, 2e-9, "test")
    # the step from -2 to -1 mA is linear over the first coarse interval (1.0 to 1.1 ns): (2 + 0.15 + 0.9) mA ns
    # over 2 ns, 1.525 mA
    assert p == pytest.approx(VDD * 1.525e-3, rel=1e-9, abs=0)


def test_mean_power_window_ends_interpolated():
    # a current ramp from 0 to -2 mA over 1 ns: over 0.25 to 0.75 ns the mean is 1 mA
    t = np.linspace(0, 1e-9, 7)     # the window's ends fall between the points
    i = -2e-3 * t / 1e-9
    p = budget.mean_power(t, np.full(t.size, VDD), i, 0.25e-9, 0.75e-9, "test")
    assert p == pytest.approx(VDD * 1e-3, rel=1e-9, abs=0)


def test_mean_power_catches_a_factor_of_two_and_the_supply_voltage():
    t = np.linspace(0, 1e-9, 101)
    p1 = budget.mean_power(t, np.full(t.size, VDD), np.full(t.size, -1e-3), 0, 1e-9, "test")
    p2 = budget.mean_power(t, np.full(t.size, VDD), np.full(t.size, -2e-3), 0, 1e-9, "test")
    p3 = budget.mean_power(t, np.full(t.size, 2 * VDD), np.full(t.size, -1e-3), 0, 1e-9, "test")
    assert p1 == pytest.approx(700e-6, rel=1e-12, abs=0)
    assert p2 == pytest.approx(2 * p1, rel=1e-12, abs=0) and p3 == pytest.approx(2 * p1, rel=1e-12, abs=0)


def test_a_source_that_takes_power_is_refused():
    # a positive i(v) is a current into the + node through the source: the source absorbs power
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(budget.BudgetError, match="not a positive power"):
        budget.mean_power(t, np.full(t.size, VDD), np.full(t.size, 1e-3), 0, 1e-9, "vb_x")
    with pytest.raises(budget.BudgetError, match="not a positive power"):
        budget.mean_power(t, np.full(t.size, VDD), np.zeros(t.size), 0, 1e-9, "vb_x")


@pytest.mark.parametrize("bad", ["nan", "inf", "window", "short"])
def test_mean_power_refuses_bad_waveforms(bad):
    t = np.linspace(0, 1e-9, 11)
    i = np.full(t.size, -1e-3)
    start, stop = 0.0, 1e-9
    if bad == "nan":
        i[3] = np.nan
    elif bad == "inf":
        i[3] = -np.inf
    elif bad == "window":
        stop = 2e-9
    else:
        t, i = t[:1], i[:1]
    with pytest.raises(budget.BudgetError):
        budget.mean_power(t, np.full(t.size, VDD), i, start, stop, "test")


def test_ngspice_sign_of_a_supply_current(tmp_path):
    # a 7 kohm resistor on a 0.7 V source: ngspice reads i(vb_x) = -0.1 mA, and the budget 70 uW
    deck = "\n".join(["* sign of i(v)", "vb_x vdd_x 0 0.7", "r1 vdd_x 0 7k", ".tran 10p 1n",
                      ".control", "run", "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
                      "wrdata sign.txt i(vb_x) v(vdd_x)", ".endc", ".end"]) + "\n"
    ngspice.run(deck, tmp_path, "sign")
    wave = budget.read_vectors(tmp_path / "sign.txt", ["time", "i(vb_x)", "v(vdd_x)"])
    assert np.all(wave["i(vb_x)"] < 0)
    got = budget.instance_powers(wave, ["x"], 0.2e-9, 0.8e-9)
    assert got["x"] == pytest.approx(70e-6, rel=1e-6, abs=0)


# ---------------------------------------------------------------------------------------------- files

def test_instance_powers_follow_the_names_in_both_orders(tmp_path):
    t = np.linspace(0, 1e-9, 51)
    columns = {"time": t, "i(vb_xcb0)": np.full(t.size, -10e-6), "i(vb_xcb180)": np.full(t.size, -30e-6),
               "v(vdd_xcb0)": np.full(t.size, VDD), "v(vdd_xcb180)": np.full(t.size, VDD)}
    for order in (list(columns), ["time", "i(vb_xcb180)", "v(vdd_xcb180)", "i(vb_xcb0)", "v(vdd_xcb0)"]):
        path = tmp_path / "w.txt"
        write_wrdata(path, {name: columns[name] for name in order})
        wave = budget.read_vectors(path, list(columns))
        for instances in (["xcb0", "xcb180"], ["xcb180", "xcb0"]):
            got = budget.instance_powers(wave, instances, 0, 1e-9)
            assert got["xcb0"] == pytest.approx(7e-6, rel=1e-9, abs=0)
            assert got["xcb180"] == pytest.approx(21e-6, rel=1e-9, abs=0)


def test_missing_file_vector_or_garbled_row_fails(tmp_path):
    with pytest.raises(budget.BudgetError, match="no such wrdata file"):
        budget.read_vectors(tmp_path / "none.txt", ["time"])
    t = np.linspace(0, 1e-9, 5)
    path = tmp_path / "w.txt"
    write_wrdata(path, {"time": t, "i(vb_xdiv)": -np.ones(5) * 1e-6})
    with pytest.raises(budget.BudgetError, match="no column"):
        budget.read_vectors(path, ["time", "i(vb_xdiv)", "v(vdd_xdiv)"])
    lines = path.read_text().splitlines()
    lines[3] = lines[3].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(budget.BudgetError, match="does not parse"):
        budget.read_vectors(path, ["time", "i(vb_xdiv)"])
    path.write_text("")
    with pytest.raises(budget.BudgetError, match="no data"):
        budget.read_vectors(path, ["time"])


# ---------------------------------------------------------------------------------------------- rows and table

def all_instances(value=1e-6):
    return {inst: value for _, _, insts in budget.RUN2_ROWS for inst in insts}


def test_rows_sum_their_instances_and_give_fj_a_bit():
    inst = all_instances(1e-6)
    inst["xlh0"], inst["xll3"] = 50e-6, 20e-6          # two of the eight DFE latches
    pi = {"pi_i": 330e-6, "pi_q": 320e-6, "pi_a": 160e-6}
    uw, fj = budget.rows_from(inst, pi, 16.0)
    assert uw["dfe_latches"] == pytest.approx(50 + 20 + 6 * 1, rel=1e-12, abs=0)
    assert uw["demux"] == pytest.approx(9, rel=1e-12, abs=0)
    assert uw["pi_q"] == pytest.approx(320, rel=1e-12, abs=0) and uw["pi_a"] == pytest.approx(160, rel=1e-12, abs=0)
    assert fj["pi_i"] == pytest.approx(330 / 16, rel=1e-12, abs=0)   # 330 uW at 16 Gb/s: 20.625 fJ a bit
    assert list(uw) == budget.ROW_ORDER


def test_rows_refuse_a_missing_instance_or_interpolator():
    inst = all_instances()
    del inst["xcbbn"]
    with pytest.raises(budget.BudgetError, match="xcbbn"):
        budget.rows_from(inst, {"pi_i": 1e-6, "pi_q": 1e-6, "pi_a": 1e-6}, 16.0)
    with pytest.raises(budget.BudgetError, match="pi_a"):
        budget.rows_from(all_instances(), {"pi_i": 1e-6, "pi_q": 1e-6}, 16.0)


def table_result():
    uw, fj = budget.rows_from(all_instances(2e-6), {"pi_i": 320e-6, "pi_q": 330e-6, "pi_a": 160e-6}, 16.0)
    labels = {key: label for key, label, *_ in budget.PI_ROWS + budget.RUN2_ROWS}
    total = sum(uw.values())
    return {"rows": list(budget.ROW_ORDER), "labels": labels, "uw": uw, "fj_per_bit": fj, "total_uw": total,
            "total_fj_per_bit": total / 16.0}


def test_format_table_known_rows():
    text = budget.format_table(table_result())
    lines = text.splitlines()
    assert lines[0] == "| block | uW | fJ/bit |"
    assert len(lines) == 2 + len(budget.ROW_ORDER) + 1
    assert "| interpolator, data I (pi_slice at pii) | 320.0 | 20.00 |" in lines
    assert "| interpolator, data Q (pi_slice at piq) | 330.0 | 20.62 |" in lines
    assert "| DFE latches (8 dt_latch) | 16.0 | 1.00 |" in lines
    total = 810 + 2 * 37
    assert lines[-1] == f"| total | {total:.1f} | {total / 16:.2f} |"


@pytest.mark.parametrize("slip", ["sum", "negative", "missing"])
def test_format_table_refuses_an_inconsistent_result(slip):
    result = table_result()
    if slip == "sum":
        result["total_uw"] *= 2
    elif slip == "negative":
        result["uw"]["ctle"] = -5.0
    else:
        del result["fj_per_bit"]["div2"]
    with pytest.raises(budget.BudgetError):
        budget.format_table(result)


# ---------------------------------------------------------------------------------------------- window, codes

def test_window_whole_words_after_the_data_arrive():
    start, stop = budget.window(16.0)
    assert start == pytest.approx(2.5e-9, rel=1e-12, abs=0) and stop == pytest.approx(6.5e-9, rel=1e-12, abs=0)
    start, stop = budget.window(20.0)       # 1.45 ns + 16 x 50 ps = 2.25 ns, up to 6 words of 0.4 ns
    assert start == pytest.approx(2.4e-9, rel=1e-12, abs=0) and stop - start == pytest.approx(3.2e-9, rel=1e-12, abs=0)
    with pytest.raises(budget.BudgetError):
        budget.window(16.0, bits=60)


def test_codes_fill_and_check_piq():
    assert budget.full_codes(CODES)["piq"] == 21
    assert budget.full_codes({**CODES, "pii": 50})["piq"] == 2
    with pytest.raises(budget.BudgetError, match="piq"):
        budget.full_codes({**CODES, "piq": 20})
    with pytest.raises(budget.BudgetError, match="missing"):
        budget.full_codes({k: v for k, v in CODES.items() if k != "alpha"})
    with pytest.raises(budget.BudgetError):
        budget.full_codes({**CODES, "cs": 16})


def test_toggle_share_counts_bus_changes():
    t = np.linspace(0, 4e-9, 4001)
    wave = {"time": t}
    for k, n in enumerate(lane_deck.BUS + lane_deck.EBUS):
        # every line changes each 1 ns: 4 changes in 8 words of 0.5 ns, a share of 0.5
        wave[f"v({n})"] = VDD * (np.floor(t / 1e-9 + 0.5 + 0.01 * k) % 2)
    assert budget.toggle_share(wave, 0.0, 4e-9, VDD, 16.0) == pytest.approx(0.5, rel=1e-12, abs=0)
    for n in lane_deck.BUS + lane_deck.EBUS:
        wave[f"v({n})"] = np.full(t.size, VDD)
    assert budget.toggle_share(wave, 0.0, 4e-9, VDD, 16.0) == 0


# ---------------------------------------------------------------------------------------------- interpolator outputs

def square(phase, rise_at, vdd=VDD, edge=10e-12):
    """A 50 % square wave of linear edges, rising through mid-supply at rise_at (modulo the period), falling
    half a period later; and its complement."""
    y = (np.asarray(phase) - rise_at + PERIOD / 4) % PERIOD - PERIOD / 4
    p = np.clip(0.5 + np.minimum(y, PERIOD / 2 - y) / edge, 0, 1)
    return vdd * p, vdd * (1 - p)


@pytest.mark.parametrize("rise_at", [30e-12, 200e-12])
def test_repeat_period_keeps_the_absolute_phase(rise_at):
    t = np.arange(0, 5 * PERIOD, 1e-12)
    p, n = square(t, rise_at)
    origin = 3 * PERIOD
    phase, pv = budget.settled_period(t, p, origin, PERIOD)
    _, nv = budget.settled_period(t, n, origin, PERIOD)
    p_pts, n_pts = budget.repeat_period(phase, pv, nv, PERIOD, origin + 40e-12, 2e-9, VDD)
    tp, vp = np.array(p_pts).T
    tn, vn = np.array(n_pts).T
    from stabaud import measure
    rises = measure.crossings(tp, vp, VDD / 2, 0.07)
    expect = 40e-12 + rise_at + PERIOD * np.arange(8)
    expect = expect[(expect >= PERIOD / 4) & (expect < 2e-9)]
    assert rises.size == expect.size
    assert np.max(np.abs(rises - expect)) < 0.05e-12
    # before the first rise less a quarter period: out_p low, out_n high
    first = expect[0] - PERIOD / 4
    assert np.interp(first / 2, tp, vp) == pytest.approx(0, abs=1e-3)
    assert np.interp(first / 2, tn, vn) == pytest.approx(VDD, abs=1e-3)
    # the complement falls where out_p rises
    falls = measure.crossings(tn, -vn, -VDD / 2, 0.07)
    assert np.max(np.abs(falls - rises)) < 0.05e-12


def test_thin_keeps_the_waveform_within_its_tolerance():
    t = np.linspace(0, 1e-9, 1001)
    v = 0.35 + 0.35 * np.sin(2 * np.pi * t / PERIOD)
    keep = budget.thin(t, v, tol=1e-3)
    assert keep[0] == 0 and keep[-1] == t.size - 1 and keep.size < t.size / 3
    assert np.max(np.abs(np.interp(t, t[keep], v[keep]) - v)) <= 1e-3
    assert list(budget.thin(t, 2 * t / 1e-9, tol=1e-6)) == [0, t.size - 1]


def test_pwl_source_text_reads_back():
    pts = [(0.0, 0.0), (1e-12, 0.7), (2.5e-12, 0.35), (4e-12, 0.1), (5e-12, 0.0), (6e-12, 0.2), (7e-12, 0.3)]
    text = budget.pwl_source("bpi_pi_ip", "pi_ip", pts, per_line=3)
    assert text.startswith("bpi_pi_ip pi_ip 0 V = pwl(TIME,")
    body = " ".join(line[1:] for line in text.splitlines()[1:])
    assert body.rstrip().endswith(")")
    numbers = [float(x) for x in body.replace(")", "").replace(",", " ").split()]
    assert numbers == pytest.approx([x for pair in pts for x in pair], rel=1e-9, abs=0)


# ---------------------------------------------------------------------------------------------- the slice

def test_every_instance_of_the_slice_is_in_one_row():
    dfe_timing = budget._load("t_dfe_timing", ROOT / "benches" / "dfe_timing.py")
    instances, loads, params = budget.block_instances(dfe_timing, budget.slice_text())
    assert len(instances) == 37 and not any(name in instances for name in budget.DROP)
    named = [inst for _, _, insts in budget.RUN2_ROWS for inst in insts]
    assert sorted(named) == sorted(instances)


def test_a_new_or_lost_instance_fails():
    dfe_timing = budget._load("t_dfe_timing2", ROOT / "benches" / "dfe_timing.py")
    text = budget.slice_text()
    extra = text.replace("xdiv ck0", "xcbnew s2p s2q vdd vss clkbuf\nxdiv ck0", 1)
    with pytest.raises(budget.BudgetError, match="xcbnew"):
        budget.block_instances(dfe_timing, extra)
    lost = text.replace("xcbab pi_an ckab vdd vss clkbuf\n", "", 1)
    with pytest.raises(budget.BudgetError, match="xcbab"):
        budget.block_instances(dfe_timing, lost)


def test_blocks_deck_gives_every_instance_its_own_supply(tmp_path):
    cells = ["rx_term", "ctle_stage", "dt_latch", "dfe_sel", "rdac7", "clkbuf", "div2", "demux2"]
    files = [ROOT / "build" / "netlist" / f"{c}.spice" for c in cells]
    missing = [str(f) for f in files if not f.is_file()]
    assert not missing, f"make netlist first: {missing}"
    net = tmp_path / "cells.spice"
    net.write_text("\n".join(f'.include "{f}"' for f in files) + "\n")
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=0.7\n")
    dfe_timing = budget._load("t_dfe_timing3", ROOT / "benches" / "dfe_timing.py")
    block = budget.block_instances(dfe_timing, budget.slice_text())
    ports = budget.cell_ports(net)
    pts = [(0.0, 0.0), (1e-9, 0.0)]
    pi_points = {n: pts for _, _, _, _, pair in budget.PI_ROWS for n in pair}
    parts = lane_deck.Parts(header, net, budget.CTLE, budget.RX_SLICE, budget.CHANNEL)
    deck, vectors = budget.blocks_deck(parts, block, ports, budget.full_codes(CODES), pi_points, 16.0, VDD,
                                       1e-9, 2e-12, True, "w.txt")
    lines = deck.splitlines()
    supplies = [line for line in lines if line.startswith("vb_")]
    assert len(supplies) == 37
    for inst, (nodes, cell) in block[0].items():
        line = next(line for line in lines if line.split()[0] == inst)
        words = line.split()
        assert words[1 + ports[cell].index("vdd")] == f"vdd_{inst}"
        assert "vdd" not in words and "vss" not in words
    assert sum(line.startswith("bpi_") for line in lines) == 6
    ic = next(line for line in lines if line.startswith(".ic"))
    assert "pi_ip" not in ic and "v(s2p)" in ic and "v(sr0)" in ic
    assert ".options klu" in lines and any(line.startswith(".tran 2e-12 ") for line in lines)
    assert "i(vb_xcb0)" in vectors and "v(vdd_xdiv)" in vectors
    # the codes: cs 7 on cs0..cs3, alpha 48, dlev 81
    assert "vcode_cs3 code_cs3 0 0" in lines and "vcode_cs2 code_cs2 0 {vdd}" in lines
    assert "vcode_alpha4 code_alpha4 0 {vdd}" in lines and "vcode_alpha3 code_alpha3 0 0" in lines


def test_run_refuses_a_missing_header(tmp_path):
    env = {"header": tmp_path / "none.spice", "netlist": tmp_path / "none2.spice", "dir": tmp_path, "corner": "tt",
           "vdd": VDD, "temp": 25, "process": "tt", "gbps": 16, "wscale": 1}
    with pytest.raises(budget.BudgetError, match="header"):
        budget.run(env, tmp_path, CODES)


# ---------------------------------------------------------------------------------------------- interpolator runs

class FakePiLin:
    """A stand-in for benches/pi_lin.py: code c's interpolator draws (100 + 10 c) uW, its out_p rises 20 ps +
    4 ps x c into the bench clock's period; `drift` moves each rise by that much a period (not settled)."""
    from stabaud import sources as _sources
    EDGE = _sources.CLOCK_EDGE
    SETTLE_CYCLES, MEASURE_CYCLES = 2, 2

    class BenchError(Exception):
        pass

    def __init__(self, drift=0.0):
        self.drift = drift
        self.decks = []

    def corner_params(self, text):
        return VDD, 16.0

    def netlist_text(self, path):
        return ".subckt dt_latch inp inn refp refn clk clkb q qb vdd vss\n"

    def subckt_ports(self, text, name):
        return "inp inn refp refn clk clkb q qb vdd vss".split() if name == "dt_latch" else None

    def pin_deck(self, header, net, period, ports):
        return "pins"

    def pin_capacitance(self, data, vdd, period):
        return 0.2e-15, 0.2e-15

    def code_deck(self, code, header, net, period, pins=None):
        return f"code {code}"

    def run(self, name, deck, folder):
        self.decks.append(deck)
        t = np.arange(0, 4.9 * PERIOD, 1e-12)
        if deck == "pins":
            return np.stack([t, t, t], axis=1)
        code = int(deck.split()[1])
        rise = 20e-12 + 4e-12 * code + self.drift * t / PERIOD
        p, n = square(t, rise)
        i = -(100e-6 + 10e-6 * code) / VDD * (1 + 0.5 * np.sin(2 * np.pi * t / PERIOD))
        return np.stack([t, t, t, p, n, i], axis=1)


def pi_env(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=0.7 gbps=16\n")
    return {"header": header, "netlist": header, "vdd": VDD, "gbps": 16.0}


@pytest.mark.parametrize("pii, pia", [(5, 40), (40, 5)])
def test_pi_runs_give_each_interpolator_its_own_code(tmp_path, pii, pia):
    fake = FakePiLin()
    codes = budget.full_codes({**CODES, "pii": pii, "pia": pia})
    power, shape, origin = budget.pi_runs(fake, budget._Runner(tmp_path, 1), pi_env(tmp_path), codes, tmp_path, [])
    assert power["pi_i"] == pytest.approx((100 + 10 * pii) * 1e-6, rel=1e-6, abs=0)
    assert power["pi_q"] == pytest.approx((100 + 10 * codes["piq"]) * 1e-6, rel=1e-6, abs=0)
    assert power["pi_a"] == pytest.approx((100 + 10 * pia) * 1e-6, rel=1e-6, abs=0)
    assert origin == pytest.approx(3 * PERIOD, rel=1e-12, abs=0)
    # the kept period rises where that code's out_p rises
    from stabaud import measure
    for key, code in (("pi_i", pii), ("pi_a", pia)):
        phase, p, _ = shape[key]
        rises = measure.crossings(origin + phase, p, VDD / 2, 0.07) % PERIOD
        assert rises.size == 1 and rises[0] == pytest.approx((20e-12 + 4e-12 * code) % PERIOD, abs=0.05e-12)
    assert sorted(fake.decks[1:]) == sorted(f"code {c}" for c in {pii, codes["piq"], pia})


def test_pi_runs_refuse_an_output_that_has_not_settled(tmp_path):
    fake = FakePiLin(drift=1e-12)   # out_p 1 ps later each period
    with pytest.raises(budget.BudgetError, match="not one period apart"):
        budget.pi_runs(fake, budget._Runner(tmp_path, 1), pi_env(tmp_path), budget.full_codes(CODES), tmp_path, [])


def test_pi_runs_refuse_a_header_of_another_supply(tmp_path):
    fake = FakePiLin()
    env = {**pi_env(tmp_path), "vdd": 0.665}
    with pytest.raises(budget.BudgetError, match="differ"):
        budget.pi_runs(fake, budget._Runner(tmp_path, 1), env, budget.full_codes(CODES), tmp_path, [])
