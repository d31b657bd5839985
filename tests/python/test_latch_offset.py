"""Tests of the latch offset measurement (python/stabaud/latch_offset.py) and of the sign the model gives it."""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "python"))

from stabaud import latch_offset as lo  # noqa: E402
from stabaud import ngspice  # noqa: E402

MV = 1e-3
VDD = 0.7
GBPS = 16
PERIOD = 4e-9 / GBPS

SUBCKT = """* a small latch-like cell
.subckt dt_latch inp inn refp refn clk clkb q qb vdd vss
NA1 xa inp ta vss nmos_lvt l=20n nfin=10 asej='10 * 27n * 34n'
NB1 xb inn ta vss nmos_lvt l=20n nfin=1
NT1 ta clk vss vss nmos_lvt l=20n nfin=100
C1 xa vss 'cw_local*wscale*cscale' m=1
.ends
.subckt other a b
NX1 a b b b nmos_lvt l=20n nfin=3
.ends other
"""


# ---------------------------------------------------------------------------------------------- the flip

def ramp(offset, lo_mv=-20, hi_mv=20, step_mv=1.0):
    x = np.arange(lo_mv, hi_mv + step_mv / 2, step_mv) * MV
    return list(x), [bool(v > offset) for v in x]


@pytest.mark.parametrize("offset", [7.3 * MV, -12.6 * MV, 0.4 * MV])
def test_flip_known_offset_both_signs(offset):
    x, d = ramp(offset)
    got = lo.flip(x, d)
    assert abs(got - offset) <= 0.5 * MV          # a factor 2 or a swapped sign is several mV off
    assert np.sign(got) == np.sign(offset)


def test_flip_record_in_any_order_and_pooled_rounds():
    x, d = ramp(-4.2 * MV, step_mv=2.0)
    fine = list(np.linspace(-6, -2, 11) * MV)     # a later round's probes inside the bracket
    x2, d2 = x + fine, d + [bool(v > -4.2 * MV) for v in fine]
    order = np.random.default_rng(3).permutation(len(x2))
    got = lo.flip([x2[k] for k in order], [d2[k] for k in order])
    assert abs(got - (-4.2 * MV)) <= 0.2 * MV
    assert lo.flip_bracket(x2, d2) == pytest.approx((-4.4 * MV, -4.0 * MV))


def test_flip_bad_records_fail():
    x, d = ramp(5 * MV)
    with pytest.raises(lo.LatchOffsetError, match="decided 0"):
        lo.flip(x, [False] * len(x))
    with pytest.raises(lo.LatchOffsetError, match="decided 1"):
        lo.flip(x, [True] * len(x))
    bad = list(d)
    bad[2] = True                                  # a 1 far below the flip: not monotonic
    with pytest.raises(lo.LatchOffsetError, match="monotonic"):
        lo.flip(x, bad)
    with pytest.raises(lo.LatchOffsetError, match="reaches the end"):
        lo.flip([0.0, 0.0], [False, True])         # one input, both decisions, nothing either side
    with pytest.raises(lo.LatchOffsetError, match="one decision"):
        lo.flip(x, d[:-1])
    with pytest.raises(lo.LatchOffsetError, match="not a bool"):
        lo.flip(x, [int(v) for v in d])
    with pytest.raises(lo.LatchOffsetError, match="NaN"):
        lo.flip([float("nan")] + x[1:], d)


def test_flip_narrow_zone_of_mixed_decisions_is_bracketed():
    x = list(np.arange(40, 71) * 0.1 * MV)                       # 4.0 to 7.0 mV in 0.1 mV steps
    d = [bool(v > 5.2 * MV) for v in x]
    d[14] = False                                                 # a 0 at 5.4 mV above the 1 at 5.3 mV: mixed
    lo_, hi = lo.flip_bracket(x, d)
    assert lo_ == pytest.approx(5.2 * MV) and hi == pytest.approx(5.5 * MV)
    assert lo.mixed_zone(x, d) == pytest.approx(0.1 * MV)
    assert lo.mixed_zone(*ramp(3 * MV)) == 0.0
    with pytest.raises(lo.LatchOffsetError, match="wider than"):
        lo.flip_bracket(x, d, zone_max=0.05 * MV)


def test_worst_picks_the_largest_magnitude_with_its_sign_in_either_order():
    assert lo.worst({1: 3 * MV, 2: -8 * MV, 3: 5 * MV}) == (2, -8 * MV)
    assert lo.worst({3: 5 * MV, 2: -8 * MV, 1: 3 * MV}) == (2, -8 * MV)
    assert lo.worst({4: 9 * MV, 5: -2 * MV}) == (4, 9 * MV)
    assert lo.worst({5: -2 * MV, 4: 9 * MV}) == (4, 9 * MV)
    with pytest.raises(lo.LatchOffsetError):
        lo.worst({})
    with pytest.raises(lo.LatchOffsetError, match="not finite"):
        lo.worst({1: float("nan")})


def test_next_probes_split_the_bracket():
    assert lo.next_probes(0.0, 11e-3, 10) == pytest.approx(list(np.arange(1, 11) * 1e-3))
    with pytest.raises(lo.LatchOffsetError):
        lo.next_probes(1e-3, 1e-3)


# ---------------------------------------------------------------------------------------------- the draws

def test_devices_and_their_fins():
    assert lo.devices(SUBCKT) == [("NA1", 10), ("NB1", 1), ("NT1", 100)]
    ports, body = lo.subckt_lines(SUBCKT)
    assert ports == list(lo.PORTS) and len(body) == 4


def test_draws_follow_the_seed_and_scale_with_fins():
    devs = [("NA1", 1), ("NB1", 100)]
    one = lo.draws(devs, 7, 0.026)
    assert one == lo.draws(devs, 7, 0.026)
    z = np.random.default_rng(7).standard_normal(2)
    assert one["NA1"] == pytest.approx(z[0] * 0.026) and one["NB1"] == pytest.approx(z[1] * 0.0026)
    many = np.array([[v for v in lo.draws(devs, s, 0.026).values()] for s in range(3000)])
    assert np.std(many[:, 0]) == pytest.approx(0.026, rel=0.06)
    assert np.std(many[:, 1]) == pytest.approx(0.0026, rel=0.06)   # sqrt(100) fins: a tenth
    with pytest.raises(lo.LatchOffsetError):
        lo.draws(devs, -1, 0.026)
    with pytest.raises(lo.LatchOffsetError):
        lo.draws(devs, 1, float("nan"))


def test_seeded_subckt_gives_each_device_its_draw():
    text, values = lo.seeded_subckt(SUBCKT, 12, 0.026)
    assert ".subckt dt_latch_s12 inp inn refp refn clk clkb q qb vdd vss" in text
    assert text.rstrip().endswith(".ends dt_latch_s12")
    for dev, value in values.items():
        line = next(l for l in text.splitlines() if l.startswith(dev + " "))
        assert line.endswith(f"delvtrand={value:.6e}")
    assert "C1 xa vss 'cw_local*wscale*cscale' m=1" in text.splitlines()    # not a device: unchanged
    assert "NX1" not in text                                                # the other subckt stays out
    assert values == lo.draws(lo.devices(SUBCKT), 12, 0.026)


@pytest.mark.parametrize("edit, match", [
    (lambda s: s.replace(".subckt dt_latch", ".subckt dt_latchx"), "no .subckt dt_latch"),
    (lambda s: s.replace("nfin=1\n", "\n"), "no whole nfin"),
    (lambda s: s.replace("NT1 ta", "XT1 ta"), "instance XT1"),
    (lambda s: s.replace("nfin=100", "nfin=100 delvtrand=0.01"), "already sets delvtrand"),
    (lambda s: s.replace(".ends\n.subckt other", ".subckt other"), "no .ends"),
])
def test_garbled_netlists_fail(edit, match):
    with pytest.raises(lo.LatchOffsetError, match=match):
        lo.seeded_subckt(edit(SUBCKT), 1, 0.026)


def test_ports_must_be_the_latch_ports():
    assert lo.check_ports(["INP", "inn", "refp", "refn", "clk", "clkb", "q", "qb", "vdd", "vss"])[0] == "inp"
    with pytest.raises(lo.LatchOffsetError):
        lo.check_ports(["inp", "inn", "refp", "refn", "clk", "clkb", "q", "vdd", "vss"])


# ---------------------------------------------------------------------------------------------- common mode

def test_common_mode_read_and_refused():
    log = f"ctle_cm = 4.987e-01\n{lo.DONE}\n"
    assert lo.read_common_mode(log, VDD) == pytest.approx(0.4987)
    with pytest.raises(lo.LatchOffsetError, match="no single ctle_cm"):
        lo.read_common_mode(lo.DONE, VDD)
    with pytest.raises(lo.LatchOffsetError, match="outside"):
        lo.read_common_mode(f"ctle_cm = 6.9e-01\n{lo.DONE}\n", VDD)


def test_loads_read_and_refused():
    log = f"c_ctle = 6.1e-15\nr_ctle = 2.1e+02\nc_in_low = 2.0e-15\nc_in_high = 2.2e-15\n{lo.DONE}\n"
    got = lo.read_loads(log)
    assert got["c_in_high"] == pytest.approx(2.2e-15)
    assert got["r_ctle"] == pytest.approx(210.0)
    with pytest.raises(lo.LatchOffsetError, match="no single r_ctle"):
        lo.read_loads(log.replace("r_ctle = 2.1e+02\n", ""))
    with pytest.raises(lo.LatchOffsetError, match="output resistance"):
        lo.read_loads(log.replace("2.1e+02", "-2.1e+02"))
    assert lo.node_load(got) == pytest.approx(6.1e-15 + 8 * 2.0e-15)      # eight other latches, in reset
    with pytest.raises(lo.LatchOffsetError, match="no single c_in_low"):
        lo.read_loads(log.replace("c_in_low", "c_in_lo"))
    with pytest.raises(lo.LatchOffsetError, match="not a capacitance"):
        lo.read_loads(log.replace("6.1e-15", "-6.1e-15"))
    with pytest.raises(lo.LatchOffsetError, match="end of run"):
        lo.read_loads(log.replace(lo.DONE, ""))


# ---------------------------------------------------------------------------------------------- decisions

def clock_wave(t, cycles):
    edge = lo.CLOCK_EDGE
    clk = np.zeros_like(t)
    for k in range(cycles):
        start = lo.CLOCK_DELAY + k * PERIOD
        clk = np.maximum(clk, VDD * np.clip((t - start) / edge, 0, 1) *
                         np.clip((start + PERIOD / 2 - (t - edge)) / edge, 0, 1) * (t < start + PERIOD / 2 + edge))
    return clk


def q_wave(t, decided):
    """q holding each cycle's decision from 30 ps after its clk edge (the warm-up cycle decides 0)."""
    q = np.zeros_like(t)
    edges = lo.cycle_edges(PERIOD, lo.WARMUP + len(decided))
    for k, d in enumerate(decided):
        q[t >= edges[lo.WARMUP + k] + 30e-12] = VDD if d else 0.0
    return q


def test_decisions_read_each_cycle():
    want = [False, True, True, False, True]
    t = np.arange(0, lo.cycle_edges(PERIOD, 6)[-1] + 0.5 * PERIOD, 1e-12)
    wave = {"time": t, "v(clk)": clock_wave(t, 6), "v(q_s1)": q_wave(t, want)}
    assert lo.decisions(wave, ["s1"], VDD, PERIOD, 5) == {"s1": want}
    with pytest.raises(lo.LatchOffsetError, match="cycles expected"):
        lo.decisions(wave, ["s1"], VDD, PERIOD, 9)
    half = dict(wave)                             # from probe cycle 2 on, q sits at mid-supply: undecided
    half["v(q_s1)"] = np.where(t > lo.cycle_edges(PERIOD, 6)[3], 0.5 * VDD, wave["v(q_s1)"])
    assert lo.decisions(half, ["s1"], VDD, PERIOD, 5) == {"s1": [False, True, None, None, None]}
    with pytest.raises(lo.LatchOffsetError, match="no q"):
        lo.decisions(wave, ["s2"], VDD, PERIOD, 5)
    keep = t < lo.cycle_edges(PERIOD, 6)[-1] + 0.3 * PERIOD     # the last cycle's clk edge, not its read
    short = {k: v[keep] for k, v in wave.items()}
    with pytest.raises(lo.LatchOffsetError, match="ends before"):
        lo.decisions(short, ["s1"], VDD, PERIOD, 5)
    nan = dict(wave, **{"v(q_s1)": np.where(t > 1e-9, np.nan, wave["v(q_s1)"])})
    with pytest.raises(lo.LatchOffsetError, match="not finite"):
        lo.decisions(nan, ["s1"], VDD, PERIOD, 5)


# ---------------------------------------------------------------------------------------------- measure

def fake_runner(folder, offsets, vcm=0.5, write=True, r_ctle=600.0, undecided=0.0, decks=None):
    """Stands in for ngspice: the latch named n decides q = 1 where its input x > offsets[n] at each sampling
    edge, and stays at mid-supply (undecided) where |x - offsets[n]| < undecided; x is read back from the deck's
    own input sources, so the search and its sign are tested whole. decks: a list that gets (name, deck)."""
    folder = Path(folder)

    def run(deck, name):
        if decks is not None:
            decks.append((name, deck))
        if "ctle_cm" in deck:
            return f"ctle_cm = {vcm:.6e}\n{lo.DONE}\n"
        if "c_ctle" in deck:
            return (f"c_ctle = 6.0e-15\nr_ctle = {r_ctle:.6e}\nc_in_low = 2.0e-15\nc_in_high = 3.0e-15\n"
                    f"{lo.DONE}\n")
        stop = float(re.search(r"(?m)^tran \S+ (\S+) uic", deck)[1])
        got_vcm = float(re.search(r"(?m)^vref ref 0 (\S+)", deck)[1])
        names = re.findall(r"(?m)^vsp_(\S+) ", deck)
        cycles = None
        t = np.arange(0, stop, 1e-12)
        columns = {"time": t}
        for n in names:
            pwl = re.search(rf"(?m)^vsp_{n} \S+ 0 PWL\(([^)]*)\)", deck)[1].split()
            pts = np.array(pwl, float).reshape(-1, 2)
            count = int(round((stop - lo.CLOCK_DELAY) / PERIOD))
            cycles = count
            edges = lo.cycle_edges(PERIOD, count)
            x = 2 * (np.interp(edges, pts[:, 0], pts[:, 1]) - got_vcm)
            q = q_wave(t, [bool(v > offsets[n]) for v in x[lo.WARMUP:]])
            for k, v in enumerate(x[lo.WARMUP:]):
                if abs(v - offsets[n]) < undecided:
                    span = (t >= edges[lo.WARMUP + k] + 30e-12) & (t < edges[lo.WARMUP + k] + PERIOD + 30e-12)
                    q[span] = 0.5 * VDD
            columns[f"v(q_{n})"] = q
        columns["v(clk)"] = clock_wave(t, cycles)
        if write:
            keys = ["time", "v(clk)"] + [f"v(q_{n})" for n in names]
            data = np.column_stack([columns[k] for k in keys])
            np.savetxt(folder / f"{name}.txt", data, header=" ".join(keys), comments="")
        return f"{lo.DONE}\n"
    return run


@pytest.fixture
def files(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=0.7\n.param gbps=16\n.param sigvt_fin=0.026\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(SUBCKT)
    ctle = tmp_path / "ctle.spice"
    ctle.write_text("* ctle\n")
    return header, netlist, ctle


def test_measure_finds_known_offsets_with_their_signs(files, tmp_path):
    header, netlist, ctle = files
    want = {"s1": 5.2 * MV, "s2": -11.7 * MV, "s3": 0.3 * MV, "s4": -231.0 * MV,
            "nominal": 0.1 * MV, "ref_plus": 98.0 * MV, "ref_minus": -104.0 * MV}
    run = fake_runner(tmp_path, want)
    got = lo.measure(header, netlist, tmp_path, [1, 2, 3, 4], VDD, GBPS, 0.026, ctle, runner=run)
    for seed in (1, 2, 3, 4):
        assert abs(got.offsets[seed] - want[f"s{seed}"]) < 0.35 * MV
        lo_, hi = got.brackets[seed]
        assert lo_ < want[f"s{seed}"] < hi and hi - lo_ < 0.7 * MV
        assert got.zones[seed] == 0.0
    assert got.vcm == pytest.approx(0.5)
    assert got.checks["gain"] == pytest.approx(1.01, abs=0.01)
    assert abs(got.checks["nominal"] - 0.1 * MV) < 0.35 * MV
    assert lo.worst(got.offsets)[0] == 4
    assert got.runs == ["latch_offset_cm", "latch_offset_load", "latch_offset_r0", "latch_offset_r1",
                        "latch_offset_r2"]
    assert got.loads["pin_load"] == pytest.approx(6e-15 + 8 * 2.0e-15)
    deck = (tmp_path / "latch_offset_r0.cir")
    assert not deck.exists()           # the fake runner writes no deck; ngspice.run would


def test_measure_flip_outside_the_span_fails(files, tmp_path):
    header, netlist, ctle = files
    run = fake_runner(tmp_path, {"s1": 0.8})
    with pytest.raises(lo.LatchOffsetError, match="decided 0"):
        lo.measure(header, netlist, tmp_path, [1], VDD, GBPS, 0.026, ctle, runner=run, checks=False)


def test_measure_missing_run_file_fails(files, tmp_path):
    header, netlist, ctle = files
    run = fake_runner(tmp_path, {"s1": 0.0}, write=False)
    with pytest.raises(lo.LatchOffsetError, match="no such wrdata file"):
        lo.measure(header, netlist, tmp_path, [1], VDD, GBPS, 0.026, ctle, runner=run, checks=False)


def test_measure_refuses_repeated_seeds(files, tmp_path):
    header, netlist, ctle = files
    with pytest.raises(lo.LatchOffsetError, match="none twice"):
        lo.measure(header, netlist, tmp_path, [1, 1], VDD, GBPS, 0.026, ctle, runner=fake_runner(tmp_path, {}))


def test_a_log_with_an_error_fails(tmp_path, monkeypatch):
    fake = tmp_path / "fake_ngspice"
    fake.write_text("#!/bin/sh\necho 'Error: unknown subckt dt_latch_s1'\necho 'ngspice-45 done'\nexit 0\n")
    fake.chmod(0o755)
    monkeypatch.setattr(ngspice, "NGSPICE", str(fake))
    with pytest.raises(lo.LatchOffsetError, match="unknown subckt"):
        lo.default_runner(tmp_path)("* deck\n.end\n", "r0")


def test_deck_holds_one_seeded_latch_a_seed_each_with_its_own_clock(files, tmp_path):
    header, netlist, _ = files
    subckts = [lo.seeded_subckt(SUBCKT, s, 0.026)[0] for s in (3, 9)]
    names = lo.latch_names([3, 9], True)
    probes = {n: [0.0, 1e-3] for n in names}
    deck = lo.offset_deck(header, netlist, subckts, names, list(lo.PORTS), VDD, GBPS, 0.5, probes, "r.txt", 212.5)
    assert re.search(r"(?m)^x_s3 ip_s3 in_s3 ref ref ck_s3 ckb_s3 q_s3 qb_s3 vdd vss dt_latch_s3$", deck)
    assert re.search(r"(?m)^x_s9 .* dt_latch_s9$", deck)
    assert re.search(r"(?m)^x_ref_plus ip_ref_plus in_ref_plus rp_ref_plus rn_ref_plus ck_ref_plus .* dt_latch$", deck)
    assert deck.count(".subckt dt_latch_s") == 2 and "wrdata r.txt" in deck
    assert re.search(r"(?m)^rsp_s9 sp_s9 ip_s9 212\.5$", deck) and re.search(r"(?m)^rsn_nominal \S+ \S+ 212\.5$", deck)
    for n in names:                               # one clock pair a latch, each pin with its own route load
        assert len(re.findall(rf"(?m)^vck_ck_{n} cks_ck_{n} 0 PULSE\(0 {{vdd}} ", deck)) == 1
        assert len(re.findall(rf"(?m)^vck_ckb_{n} cks_ckb_{n} 0 PULSE\({{vdd}} 0 ", deck)) == 1
        assert re.search(rf"(?m)^cw_ck_{n} ck_{n} 0 'cw_route\*wscale\*cscale'$", deck)
    edge = lo._num(lo.CLOCK_EDGE)
    width = lo._num(PERIOD / 2 - lo.CLOCK_EDGE)
    assert f"PULSE(0 {{vdd}} {lo._num(lo.CLOCK_DELAY)} {edge} {edge} {width} {lo._num(PERIOD)})" in deck
    assert "cw_clk" not in deck and not re.search(r"(?m)^cw_\S+ clk ", deck)   # the timing copy is unloaded
    stop = float(re.search(r"(?m)^tran \S+ (\S+) uic", deck)[1])
    last_read = lo.cycle_edges(PERIOD, lo.WARMUP + 2)[-1] + lo.READ * PERIOD
    assert last_read + 0.1 * PERIOD <= stop < lo.cycle_edges(PERIOD, lo.WARMUP + 3)[-1]
    with pytest.raises(lo.LatchOffsetError, match="same number of probes"):
        lo.offset_deck(header, netlist, subckts, names, list(lo.PORTS), VDD, GBPS, 0.5, {"s3": [0.0]}, "r.txt", 600)
    with pytest.raises(lo.LatchOffsetError, match="source resistance"):
        lo.offset_deck(header, netlist, subckts, names, list(lo.PORTS), VDD, GBPS, 0.5, probes, "r.txt", 0.0)
    with pytest.raises(lo.LatchOffsetError, match="latch name"):
        lo.offset_deck(header, netlist, subckts, ["x3"], list(lo.PORTS), VDD, GBPS, 0.5, {"x3": [0.0]}, "r.txt", 600)


# ---------------------------------------------------------------------------------------------- the model's sign

def test_the_model_takes_the_offset_with_the_measured_sign():
    """The measured offset is the x = inp - inn where q flips to 1 with refp = refn; the model decides
    q = 1 where x > T(vref) - T(0) + latch_offset (margin = x - thr - latch_offset, thr = thr_at(vref), which is 0 at
    vref = 0), so a latch measured at +5 mV needs x above +5 mV in the model too: the offset goes in unchanged."""
    text = (ROOT / "model" / "dt_latch_m.sv").read_text()
    assert re.search(r"margin\[s\]\s*=\s*x\[s\]\s*\+\s*nz\[s\]\s*-\s*thr\s*-\s*offset_at\(IDX,", text)
    assert re.search(r"thr\s*=\s*thr_at\(vref,\s*drifting,\s*drift_f\)\s*;", text)
    # offset_at: the corner's latch_offset[idx] unchanged, the ramp's ends' offsets (the same seeds) while drifting
    pkg = (ROOT / "model" / "model_pkg.sv").read_text()
    assert re.search(r"return\s+drifting\s*\?\s*lerp\(offset_e\[0\]\[idx\],\s*offset_e\[1\]\[idx\],\s*f\)\s*:"
                     r"\s*latch_offset\[idx\]\s*;", pkg)
    assert re.search(r"q\[s\]\s*=\s*margin\[s\]\s*>\s*0\.0\s*;", text)
    x, d = ramp(5 * MV)
    offset = lo.flip(x, d)
    model_q = [bool(v - 0.0 - offset > 0) for v in x]     # the model's rule at vref = 0
    assert model_q == d[:len(model_q)] or sum(a != b for a, b in zip(model_q, d)) <= 1


def test_block_runs_give_the_model_each_seeds_offset_in_latch_order(tmp_path):
    """blockruns.run_latch_offsets: the nine model latches h0 l0 h1 l1 h2 l2 h3 l3 adaptive take the offsets of
    LATCH_OFFSET_SEEDS in that order, with the measured sign (no change of sign on the way to the model)."""
    from types import SimpleNamespace
    from stabaud import blockruns as br
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=0.7\n.param gbps=16\n.param sigvt_fin=0.026\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(SUBCKT)
    want = {f"s{s}": (-1) ** k * (2.0 + k) * MV for k, s in enumerate(br.LATCH_OFFSET_SEEDS)}
    runs = SimpleNamespace(folder=tmp_path, spice=fake_runner(tmp_path, want))
    env = dict(header=header, netlist=netlist, vdd=VDD, gbps=GBPS)
    offsets, lines = br.run_latch_offsets(runs, env)
    assert len(offsets) == 9
    for seed, got in zip(br.LATCH_OFFSET_SEEDS, offsets):
        assert abs(got - want[f"s{seed}"]) < 0.2 * MV
    assert re.search(rf"h0 \+[12]\.\d+ mV \(seed {br.LATCH_OFFSET_SEEDS[0]}\)", lines[0])
    assert re.search(rf"l0 -[23]\.\d+ mV \(seed {br.LATCH_OFFSET_SEEDS[1]}\)", lines[0])
    header.write_text(".param vdd=0.7\n.param gbps=16\n")
    with pytest.raises(br.BlockRunError, match="sigvt_fin"):
        br.run_latch_offsets(runs, env)


def test_rounds_run_with_klu_and_fall_back_to_the_default_solver(files, tmp_path):
    header, netlist, ctle = files
    want = {"s1": 5.2 * MV, "s2": -11.7 * MV}
    inner = fake_runner(tmp_path, want)
    decks = []

    def run(deck, name):
        decks.append((name, deck))
        if name == "latch_offset_r1" and ".options klu" in deck:
            (tmp_path / f"{name}.log").write_text("singular matrix\n")
            raise lo.LatchOffsetError(f"{name}: singular matrix")
        return inner(deck, name)
    got = lo.measure(header, netlist, tmp_path, [1, 2], VDD, GBPS, 0.026, ctle, runner=run, checks=False)
    rounds = [(n, d) for n, d in decks if "_r" in n]
    assert [n for n, _ in rounds] == ["latch_offset_r0", "latch_offset_r1", "latch_offset_r1", "latch_offset_r2"]
    assert ".options klu" in rounds[0][1] and f"tran {lo._num(lo.STEP)} " in rounds[0][1]
    assert ".options klu" not in rounds[2][1] and f"tran {lo._num(lo.FALLBACK_STEP)} " in rounds[2][1]
    assert ".options klu" in rounds[3][1]         # the next round is KLU again
    assert len(got.reruns) == 1 and "singular matrix" in got.reruns[0]
    assert (tmp_path / "latch_offset_r1_klu_failed.log").is_file()
    assert abs(got.offsets[1] - want["s1"]) < 0.35 * MV and abs(got.offsets[2] - want["s2"]) < 0.35 * MV


def test_a_round_that_fails_with_the_default_solver_too_fails(files, tmp_path):
    header, netlist, ctle = files

    def run(deck, name):
        if "_r0" in name:
            raise lo.LatchOffsetError(f"{name}: timestep too small")
        return fake_runner(tmp_path, {"s1": 0.0})(deck, name)
    with pytest.raises(lo.LatchOffsetError, match="timestep too small"):
        lo.measure(header, netlist, tmp_path, [1], VDD, GBPS, 0.026, ctle, runner=run, checks=False)


# ---------------------------------------------------------------------------------------------- undecided probes

def test_an_undecided_probe_gets_a_further_round_of_its_own(files, tmp_path):
    """Seed 2's latch stays at mid-supply within 0.12 mV of its flip: its probes there are left out, its bracket
    is then wider than the search's resolution, and a further round of that latch alone narrows it again."""
    header, netlist, ctle = files
    want = {"s1": 5.2 * MV, "s2": -3.0 * MV}
    decks = []
    inner = fake_runner(tmp_path, want, decks=decks, undecided=0.12 * MV)
    got = lo.measure(header, netlist, tmp_path, [1, 2], VDD, GBPS, 0.026, ctle, runner=inner, checks=False)
    assert "s2" in got.undecided and all(abs(x - want["s2"]) < 0.12 * MV for _, x in got.undecided["s2"])
    assert got.extra and all(v == ["s2"] or "s1" not in v for v in got.extra.values())
    first_extra = next(iter(got.extra))
    deck = dict(decks)[first_extra]
    assert "x_s2 " in deck and "x_s1 " not in deck                # the further round holds seed 2 alone
    assert got.runs[-len(got.extra):] == list(got.extra)
    for seed in (1, 2):
        lo_, hi = got.brackets[seed]
        assert lo_ < want[f"s{seed}"] < hi
        assert abs(got.offsets[seed] - want[f"s{seed}"]) < 0.2 * MV
    assert got.brackets[2][1] - got.brackets[2][0] < 0.36 * MV     # the undecided 0.24 mV and a step either side
    assert "s1" not in got.undecided


def test_no_further_round_without_undecided_probes(files, tmp_path):
    header, netlist, ctle = files
    got = lo.measure(header, netlist, tmp_path, [1], VDD, GBPS, 0.026, ctle,
                     runner=fake_runner(tmp_path, {"s1": 1.0 * MV}), checks=False)
    assert got.undecided == {} and got.extra == {}
    assert got.brackets[1][1] - got.brackets[1][0] == pytest.approx(lo.resolution(), rel=1e-6)


def test_a_latch_undecided_everywhere_fails(files, tmp_path):
    header, netlist, ctle = files
    with pytest.raises(lo.LatchOffsetError, match="seed 1"):
        lo.measure(header, netlist, tmp_path, [1], VDD, GBPS, 0.026, ctle,
                   runner=fake_runner(tmp_path, {"s1": 0.0}, undecided=1.0), checks=False)


def test_resolution_known_answer():
    assert lo.resolution(0.32, 12, 3) == pytest.approx(0.64 / 11 / 169)
    assert lo.resolution(0.1, 2, 1) == pytest.approx(0.2)


def test_the_source_resistance_follows_the_ctles_output(files, tmp_path):
    header, netlist, ctle = files
    decks = []
    got = lo.measure(header, netlist, tmp_path, [1], VDD, GBPS, 0.026, ctle, checks=False,
                     runner=fake_runner(tmp_path, {"s1": 1.0 * MV}, r_ctle=205.0, decks=decks))
    assert got.loads["r_ctle"] == pytest.approx(205.0)
    rounds = [d for n, d in decks if "_r" in n]
    assert rounds and all(re.search(r"(?m)^rsp_s1 sp_s1 ip_s1 205$", d) for d in rounds)
    load = next(d for n, d in decks if n.endswith("_load"))
    assert "let r_ctle = 1 / real(1 / v(slp))" in load and "print r_ctle" in load


def test_threshold_gain_and_sigma_known_answers():
    assert lo.threshold_gain(98 * MV, -104 * MV, 0.1) == pytest.approx(1.01)
    assert lo.threshold_gain(-104 * MV, 98 * MV, 0.1) == pytest.approx(-1.01)   # a swapped pair gives the sign
    assert lo.threshold_gain(50 * MV, -50 * MV, 0.1) == pytest.approx(0.5)
    with pytest.raises(lo.LatchOffsetError):
        lo.threshold_gain(float("nan"), 0.0)
    with pytest.raises(lo.LatchOffsetError):
        lo.threshold_gain(0.1, -0.1, 0.0)
    assert lo.sigma([1.0, 2.0, 3.0, 4.0]) == pytest.approx(np.sqrt(5 / 3))       # n - 1, not n
    assert lo.sigma([-2.0, 2.0]) == pytest.approx(np.sqrt(8.0))
    with pytest.raises(lo.LatchOffsetError):
        lo.sigma([1.0])
    with pytest.raises(lo.LatchOffsetError, match="not finite"):
        lo.sigma([1.0, float("inf")])


# ---------------------------------------------------------------------------------------------- timing

def timing_waves(t, rise, fall, charge, cycles):
    """A clock, a q that falls `fall` s and rises `rise` s after each clk crossing in turn (from the timing deck's
    input pattern), and a supply current drawing `charge` C a cycle as a 10 ps pulse after each clk edge."""
    clk = clock_wave(t, cycles)
    edges = lo.cycle_edges(PERIOD, cycles)
    x = lo.timing_inputs()
    q = np.zeros_like(t)
    for k, e in enumerate(edges):
        delay = rise if x[k] > 0 else fall
        ramp = np.clip((t - (e + delay)) / 4e-12 + 0.5, 0, 1)           # mid-supply at e + delay
        level = VDD if x[k] > 0 else 0.0
        later = t >= e + delay - 2e-12
        q = np.where(later, q * (1 - ramp) + level * ramp, q)
    i = np.zeros_like(t)
    for e in edges:
        i[(t >= e) & (t < e + 10e-12)] = -charge / 10e-12
    return clk, q, i


def test_clock_to_q_known_delays_worst_of_each_direction():
    cycles = lo.TIMING_WARMUP + lo.TIMING_CYCLES
    t = np.arange(0, lo.cycle_edges(PERIOD, cycles)[-1] + 0.7 * PERIOD, 0.25e-12)
    clk, q, _ = timing_waves(t, 35e-12, 48e-12, 1e-14, cycles)
    expect = [v > 0 for v in lo.timing_inputs()[lo.TIMING_WARMUP:]]
    got = lo.clock_to_q(t, clk, q, VDD, PERIOD, expect)
    assert [up for up, _ in got] == expect and expect[0] is False
    for up, d in got:
        assert d == pytest.approx(35e-12 if up else 48e-12, abs=0.3e-12)
    clk2, q2, _ = timing_waves(t, 48e-12, 35e-12, 1e-14, cycles)            # the other order
    got2 = lo.clock_to_q(t, clk2, q2, VDD, PERIOD, expect)
    assert max(d for up, d in got2 if up) == pytest.approx(48e-12, abs=0.3e-12)
    with pytest.raises(lo.LatchOffsetError, match="does not fall in measured cycle 0"):
        lo.clock_to_q(t, clk, np.zeros_like(t), VDD, PERIOD, expect)
    with pytest.raises(lo.LatchOffsetError, match="does not fall in measured cycle 1"):
        lo.clock_to_q(t, clk, q, VDD, PERIOD, [False, False] + expect[2:])   # a swapped direction
    with pytest.raises(lo.LatchOffsetError, match="cycles expected"):
        lo.clock_to_q(t, clk, q, VDD, PERIOD, expect + [True, False])
    with pytest.raises(lo.LatchOffsetError, match="unequal"):
        lo.clock_to_q(t, clk, q[:-1], VDD, PERIOD, expect)


def test_energy_known_answer_and_refusals():
    t = np.arange(0, 3e-9, 0.5e-12)
    i = np.zeros_like(t)
    for e in np.arange(0.1e-9, 3e-9, PERIOD):
        i[(t >= e) & (t < e + 10e-12)] = -2e-14 / 10e-12          # 20 fC a cycle
    assert lo.energy(t, i, VDD, 0.05e-9, PERIOD, 8) == pytest.approx(VDD * 2e-14, rel=0.01)
    assert lo.energy(t, 2 * i, VDD, 0.05e-9, PERIOD, 8) == pytest.approx(2 * VDD * 2e-14, rel=0.01)
    with pytest.raises(lo.LatchOffsetError, match="not drawn"):
        lo.energy(t, -i, VDD, 0.05e-9, PERIOD, 8)
    with pytest.raises(lo.LatchOffsetError, match="outside"):
        lo.energy(t, i, VDD, 0.05e-9, PERIOD, 20)
    with pytest.raises(lo.LatchOffsetError, match="not finite"):
        lo.energy(t, np.where(t > 1e-9, np.nan, i), VDD, 0.05e-9, PERIOD, 8)


def timing_runner(folder, rise, fall, charge, write=True):
    folder = Path(folder)

    def run(deck, name):
        assert "x_t " in deck and "wrdata latch_timing.txt v(ck_t) v(q_t) i(vsup)" in deck
        stop = float(re.search(r"(?m)^tran \S+ (\S+) uic", deck)[1])
        cycles = lo.TIMING_WARMUP + lo.TIMING_CYCLES
        t = np.arange(0, stop, 0.25e-12)
        clk, q, i = timing_waves(t, rise, fall, charge, cycles)
        if write:
            np.savetxt(folder / f"{name}.txt", np.column_stack([t, clk, q, i]),
                       header="time v(ck_t) v(q_t) i(vsup)", comments="")
        return f"{lo.DONE}\n"
    return run


def test_measure_timing_whole_with_a_fake_run(files, tmp_path):
    header, netlist, _ = files
    got = lo.measure_timing(header, netlist, tmp_path, VDD, GBPS, 0.5, 600.0, 1e-14,
                            runner=timing_runner(tmp_path, 36e-12, 41e-12, 9e-14))
    assert got["rise"] == pytest.approx(36e-12, abs=0.3e-12)
    assert got["fall"] == pytest.approx(41e-12, abs=0.3e-12)
    assert got["energy"] == pytest.approx(VDD * 9e-14, rel=0.01)
    assert len(got["delays"]) == lo.TIMING_CYCLES
    with pytest.raises(lo.LatchOffsetError, match="no such wrdata"):
        lo.measure_timing(header, netlist, tmp_path / "empty", VDD, GBPS, 0.5, 600.0, 1e-14,
                          runner=timing_runner(tmp_path / "empty", 36e-12, 41e-12, 9e-14, write=False))


def test_timing_deck_holds_one_plain_latch_on_its_own_supply(files):
    header, netlist, _ = files
    deck = lo.timing_deck(header, netlist, list(lo.PORTS), VDD, GBPS, 0.5, 212.0, "t.txt")
    assert re.search(r"(?m)^x_t ip_t in_t ref ref ck_t ckb_t q_t qb_t vdd vss dt_latch$", deck)
    assert deck.count("dt_latch_s") == 0 and re.search(r"(?m)^rsp_t sp_t ip_t 212$", deck)
    assert len(re.findall(r"(?m)^v\S+ vdd ", deck)) == 1                       # one supply: the latch's
    stop = float(re.search(r"(?m)^tran \S+ (\S+) uic", deck)[1])
    cycles = lo.TIMING_WARMUP + lo.TIMING_CYCLES
    end = lo.cycle_edges(PERIOD, lo.TIMING_WARMUP + 1)[-1] - lo.KICK_LEAD * PERIOD + lo.TIMING_CYCLES * PERIOD
    assert end < stop < lo.cycle_edges(PERIOD, cycles + 1)[-1]


def test_reference_latches_flip_at_their_own_thresholds(files, tmp_path):
    header, netlist, ctle = files
    refs = {"t16": (0.466, 0.434), "tm16": (0.434, 0.466), "t127": (0.577, 0.323)}
    # the fake latch flips where its input x passes 0.99 (refp - refn) + 0.7 mV
    want = {n: 0.99 * (rp - rn) + 0.7 * MV for n, (rp, rn) in refs.items()}
    decks = []
    run = fake_runner(tmp_path, want, decks=decks)
    got = lo.measure(header, netlist, tmp_path, [], VDD, GBPS, 0.026, ctle, runner=run, checks=False, tag="thr",
                     references=refs)
    assert got.offsets == {} and set(got.flips) == set(refs)
    for n in refs:
        assert abs(got.flips[n] - want[n]) < lo.resolution(2 * lo.REF_SPAN / 2) and got.flip_brackets[n][0] < want[n]
    assert got.flips["tm16"] == pytest.approx(-got.flips["t16"] + 1.4 * MV, abs=0.2 * MV)
    assert got.runs == ["thr_cm", "thr_load", "thr_r0", "thr_r1", "thr_r2"]
    deck = dict(decks)["thr_r0"]
    # a plain latch with its refp and refn at the given volts, round 0 from 0 to refp - refn and REF_SPAN beyond
    assert "vrp_t127 rp_t127 0 0.577" in deck and "vrn_t127 rn_t127 0 0.323" in deck
    assert re.search(r"(?m)^x_t127 ip_t127 in_t127 rp_t127 rn_t127 ck_t127 ckb_t127 q_t127 qb_t127 vdd vss "
                     r"dt_latch$", deck)
    for name, low, high in (("t127", -lo.REF_SPAN, 0.254 + lo.REF_SPAN), ("tm16", -0.032 - lo.REF_SPAN, lo.REF_SPAN)):
        pwl = np.array(re.search(rf"(?m)^vsp_{name} \S+ 0 PWL\(([^)]*)\)", deck)[1].split(), float)
        x = 2 * (pwl[1::2] - 0.5)
        assert x.min() == pytest.approx(low, abs=1e-9) and x.max() == pytest.approx(high, abs=1e-9)


def test_a_compressed_reference_latch_is_found_far_below_its_reference(files, tmp_path):
    header, netlist, ctle = files
    refs = {"t112": (0.612, 0.388)}
    run = fake_runner(tmp_path, {"t112": 0.140})       # 224 mV of reference, the flip at 140 mV
    got = lo.measure(header, netlist, tmp_path, [], VDD, GBPS, 0.026, ctle, runner=run, checks=False,
                     references=refs)
    assert got.flips["t112"] == pytest.approx(0.140, abs=0.3 * MV)


@pytest.mark.parametrize("refs, match", [
    ({"s3": (0.4, 0.4)}, "not a seed's"), ({"nominal": (0.4, 0.4)}, "not a seed's"), ({"T1": (0.4, 0.4)}, "lower-case"),
    ({"t1": (0.4, 1.4)}, "within 0 to 1 V"), ({"t1": (0.4,)}, "refp, refn"), ({"t1": ("a", 0.4)}, "refp, refn"),
])
def test_reference_latches_refuse_bad_names_or_volts(files, tmp_path, refs, match):
    header, netlist, ctle = files
    with pytest.raises(lo.LatchOffsetError, match=match):
        lo.measure(header, netlist, tmp_path, [], VDD, GBPS, 0.026, ctle, runner=fake_runner(tmp_path, {}),
                   checks=False, references=refs)


def test_no_seed_and_no_reference_latch_is_refused(files, tmp_path):
    header, netlist, ctle = files
    with pytest.raises(lo.LatchOffsetError, match="at least one"):
        lo.measure(header, netlist, tmp_path, [], VDD, GBPS, 0.026, ctle, runner=fake_runner(tmp_path, {}),
                   checks=False)
