"""The lane's deck builder and its inputs: codes, the slice's port order, the power-up state, bad input."""

import re
import sys
import threading
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches"))

from stabaud import lane_deck, prbs  # noqa: E402

import lane  # noqa: E402

GOOD = {"cs": 15, "alpha": 3, "dlev": 0, "dlev_neg": 0, "pii": 50, "piq": 2, "pia": 50}


def test_bits_of_is_lsb_first():
    assert lane_deck.bits_of(5, 4) == [1, 0, 1, 0]
    assert lane_deck.bits_of(8, 4) == [0, 0, 0, 1]
    with pytest.raises(ValueError):
        lane_deck.bits_of(16, 4)
    with pytest.raises(ValueError):
        lane_deck.bits_of(-1, 4)


def test_codes_accepted_and_piq_wraps():
    assert lane_deck.check_codes(GOOD) == GOOD


@pytest.mark.parametrize("change", [
    {"cs": 16}, {"alpha": -1}, {"dlev_neg": 2}, {"pii": 64}, {"cs": True}, {"alpha": 2.0}, {"cs": "3"},
    {"piq": 3},                      # not pii + 16 (mod 64)
])
def test_codes_refused(change):
    with pytest.raises(ValueError):
        lane_deck.check_codes({**GOOD, **change})


def test_codes_missing_refused():
    codes = dict(GOOD)
    del codes["pia"]
    with pytest.raises(ValueError, match="pia"):
        lane_deck.check_codes(codes)


def test_slice_ports_follow_rx_slice():
    text = (ROOT / "circuits" / "rx_slice.spice").read_text()
    head = re.search(r"^\.subckt rx_slice (.*(?:\n\+.*)*)", text, re.M).group(1)
    ports = head.replace("\n+", " ").split()
    nodes = lane_deck.slice_ports(GOOD)
    assert len(nodes) == len(ports)
    # the pins that carry the same name in the bench and in the slice are in the same places
    for node, port in zip(nodes, ports):
        if node not in (lane_deck.PAD_P, lane_deck.PAD_N, lane_deck.SUPPLY_NODE, "0"):
            assert node == port


def test_power_up_state_scales_with_vdd():
    line = lane_deck.power_up_state(0.665)
    assert line.startswith(".ic ")
    assert "v(xdut.pi_in)=0.665" in line and "v(xdut.pi_ip)=0 " in line
    assert "v(xdut.s2n)=0.665" in line and "v(xdut.m2n)=0" in line
    assert len(line.split()) - 1 == len(lane_deck.POWER_UP)


def test_power_up_state_holds_each_interpolator_code():
    codes = dict(GOOD, pii=5, piq=21, pia=62)      # 000101, 010101, 111110 (LSB first: 1,0,1,0,0,0 ...)
    line = lane_deck.power_up_state(0.7, codes)
    assert len(line.split()) - 1 == len(lane_deck.POWER_UP) + 3 * (6 * (2 * 7 + 3 * 6 + 3) + 12)
    for side in "ab":
        # pii = 5: bit 0 and bit 2 high, bit 1 low; each bit's master, slave and both lines
        assert f"v(xdut.xpii.k{side}0)=0.7 " in line and f"v(xdut.xpii.k{side}0b)=0 " in line
        assert f"v(xdut.xpii.m{side}1)=0 " in line and f"v(xdut.xpii.mb{side}1)=0.7 " in line
        assert f"v(xdut.xpii.s{side}2)=0 " in line and f"v(xdut.xpii.t{side}2)=0.7 " in line
        # pia = 62: bit 0 low, bit 5 high; piq = 21: bit 4 high, bit 3 low
        assert f"v(xdut.xpia.k{side}0)=0 " in line and f"v(xdut.xpia.k{side}5)=0.7" in line
        assert f"v(xdut.xpiq.mf{side}4)=0.7 " in line and f"v(xdut.xpiq.k{side}3b)=0.7 " in line
    # the pins' sampler and its two copies hold the code too, and the compare that loads the registers agrees
    assert "v(xdut.xpii.ke0)=0.7 " in line and "v(xdut.xpii.kl1b)=0.7 " in line and "v(xdut.xpii.se2)=0 " in line
    assert "v(xdut.xpii.km2)=0.7 " in line and "v(xdut.xpia.mbm0)=0.7 " in line
    assert "v(xdut.xpia.da0)=0 " in line and "v(xdut.xpia.kc5)=0.7" in line and "v(xdut.xpiq.xe4)=0 " in line
    assert "v(xdut.xpii.ld)=0.7" in line and "v(xdut.xpii.ldb)=0 " in line and "v(xdut.xpii.kq)=0.7" in line


def test_lane_deck_holds_the_parts(tmp_path):
    parts = lane_deck.Parts(tmp_path / "h.spice", tmp_path / "n.spice", tmp_path / "c.spice",
                            tmp_path / "r.spice", tmp_path / "ch.spice")
    run = lane_deck.Run(gbps=16, vdd=0.7, stop=2e-9, step=1e-12, wrdata="w.txt")
    deck = lane_deck.lane_deck(parts, GOOD, [1, 0, 1, 1, 0, 0, 1, 0], run)
    assert deck.count(".include") == 5
    assert ".tran 1e-12 2e-09" in deck
    assert re.search(r"^xdut .* rx_slice$", deck, re.M)
    assert re.search(r"^\.ic v\(xdut\.pi_ip\)=0 ", deck, re.M)
    # cs = 15: all four Cs pins at vdd; alpha = 3: bits 0 and 1 only
    assert all(f"vcode_cs{k} code_cs{k} 0 {{vdd}}" in deck for k in range(4))
    assert "vcode_alpha1 code_alpha1 0 {vdd}" in deck and "vcode_alpha2 code_alpha2 0 0" in deck


def test_read_codes_missing_and_garbled(tmp_path):
    with pytest.raises(lane.LaneError, match="missing"):
        lane.read_codes(tmp_path / "none.toml")
    bad = tmp_path / "bad.toml"
    bad.write_text("cs = = 3\n")
    with pytest.raises(lane.LaneError, match="not TOML"):
        lane.read_codes(bad)
    short = tmp_path / "short.toml"
    short.write_text("cs = 3\n")
    with pytest.raises(lane.LaneError, match="missing"):
        lane.read_codes(short)


def test_environment_refuses_missing(monkeypatch):
    for name in ["HEADER", "NETLIST", "DIR", "CORNER", "VDD", "GBPS", "WSCALE"]:
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
    with pytest.raises(lane.LaneError, match="SIGNOFF_HEADER"):
        lane.environment()


def test_environment_refuses_garbled_number(monkeypatch, tmp_path):
    f = tmp_path / "x.spice"
    f.write_text("* x\n")
    env = {"HEADER": f, "NETLIST": f, "DIR": tmp_path, "CORNER": "tt", "VDD": "0.7", "GBPS": "sixteen",
           "WSCALE": "1", "PROCESS": "tt", "TEMP": "25"}
    for name, value in env.items():
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    with pytest.raises(lane.LaneError, match="GBPS"):
        lane.environment()


def test_lane_deck_passes_the_channel_length(tmp_path):
    parts = lane_deck.Parts(*(tmp_path / f"{n}.spice" for n in ("h", "n", "c", "r", "ch")))
    bits = [1, 0, 1, 1, 0, 0, 1, 0]
    default = lane_deck.Run(gbps=16, vdd=0.7, stop=2e-9, step=1e-12, wrdata="w.txt")
    assert re.search(r"^xch tx_p tx_n pad_p pad_n channel len_cm=20$",
                     lane_deck.lane_deck(parts, GOOD, bits, default), re.M)
    run = lane_deck.Run(gbps=16, vdd=0.7, stop=2e-9, step=1e-12, wrdata="w.txt", len_cm=40)
    assert re.search(r"^xch tx_p tx_n pad_p pad_n channel len_cm=40$",
                     lane_deck.lane_deck(parts, GOOD, bits, run), re.M)
    assert re.search(r"^xch tx_p tx_n pad_p pad_n channel len_cm=40$",
                     lane_deck.front_end_deck(parts, 7, 3, bits, run), re.M)
    for bad in (0, -5, "x", None, 500):
        with pytest.raises(ValueError):
            lane_deck.lane_deck(parts, GOOD, bits, lane_deck.Run(16, 0.7, 2e-9, 1e-12, "w.txt", len_cm=bad))


def test_front_end_deck_writes_extra_vectors_and_delays_its_clocks(tmp_path):
    parts = lane_deck.Parts(*(tmp_path / f"{n}.spice" for n in ("h", "n", "c", "r", "ch")))
    run = lane_deck.Run(gbps=16, vdd=0.7, stop=2e-9, step=1e-12, wrdata="w.txt", clock_delay=29e-12)
    deck = lane_deck.front_end_deck(parts, 7, 3, [1, 0, 1], run, extra=("v(cki_p)", "v(ckq_p)"))
    assert re.search(r"^\.save v\(slp\) v\(sln\) v\(cki_p\) v\(ckq_p\)$", deck, re.M)
    assert re.search(r"^wrdata w\.txt v\(slp\) v\(sln\) v\(cki_p\) v\(ckq_p\)$", deck, re.M)
    assert re.search(r"^Vck_cki_p ck_s_cki_p 0 PULSE\(0 0\.7 2\.9e-11 ", deck, re.M)      # the clocks 29 ps later
    assert "v(cki_p)" not in lane_deck.front_end_deck(parts, 7, 3, [1, 0, 1], run)


# ---- the lane's measurements (benches/lane.py measure_lane) on a synthetic run with known answers
#
# Words are registered at the rising crossings of ck2_p, T_j = 1 ns + j 8 UI (46 words); received bit r is
# sent bit r - 14 (latency 16 + 14 = 30 bits), with three errors in the compared bits and one in the settling
# bits. Bit r is sampled by its phase clock (r mod 4) at S_r = T_0 - 200 ps + (r - 7) UI, where the slicer input
# is x_r = h1 (2 p - 1) + (2 b - 1) (o_p / 2 + spread_k): b the bit sent, p the one before it, h1 = 60 mV
# (alpha code 30), the openings o_0 = 100 mV after a 0 and o_1 = 60 mV after a 1, and spread_k 0, 10, 30, 60 mV
# on phases 0..3. Compared: sent bits from 64, received 78..367, 290 bits; the energy window is words 10 to 45
# (280 bits), where the slice draws 2 mA from 0.7 V (4 mA outside it): 87.5 fJ a bit.
UI = 62.5e-12
T0 = 1.0e-9
WORDS = 46
SHIFT = -14
D_SAMPLE = 200e-12
H1, OPEN = 0.060, (0.100, 0.060)
SPREAD = (0.0, 0.010, 0.030, 0.060)
ERRORS_AT = (200, 201, 300)
LANE_CODES = {**GOOD, "alpha": 30}


def clock_wave(t, crossings, period, vdd=0.7, edge=20e-12):
    """A 50 % clock whose rising mid-supply crossings are `crossings` (20 ps linear edges), low before the
    first one."""
    v = np.zeros_like(t)
    for c in crossings:
        v += np.clip((t - c + edge / 2) / edge, 0, 1) - np.clip((t - c - period / 2 + edge / 2) / edge, 0, 1)
    return vdd * v


def synthetic_lane(marginal_word=None, tsample=0.0, plateau=None, truth=None):
    """The synthetic lane above. tsample: the latch clocks cross tsample before each bit's sampling instant
    S_r (the eye is taken at crossing + tsample). plateau (s): the slicer input holds x_r only within plateau
    of S_r and -x_r from plateau + 2 ps on to the UI's edges (a linear change between), so that an eye or
    an adaptive sample taken off the instant sees the level inverted; None: x_r held over the whole UI.
    truth: a dict that gets the received bits, the e bits and each received bit's x_r."""
    vdd = 0.7
    t = np.round(np.arange(0, 24.5e-9 + 0.5e-12, 1e-12), 15)
    n = 8 * WORDS
    sent = np.asarray(prbs.prbs7(408), dtype=np.int8)
    rng = np.random.default_rng(11)
    received = np.array([sent[r + SHIFT] if r + SHIFT >= 0 else rng.integers(0, 2) for r in range(n)], np.int8)
    for r in (*ERRORS_AT, 50):
        received[r] ^= 1
    word_times = T0 + 8 * UI * np.arange(WORDS)
    wave = {"time": t}
    # the bus: each word's value held from 250 ps before its register edge to 250 ps after
    slot = np.clip(np.floor((t - word_times[0] + 4 * UI) / (8 * UI)).astype(int), 0, WORDS - 1)
    for i in range(8):
        wave[f"v(d{i})"] = vdd * received[8 * slot + i].astype(float)
    if marginal_word is not None:
        at = slot == marginal_word
        wave["v(d3)"] = np.where(at, 0.36, wave["v(d3)"])
    # the e bus: e = d but where bit r's two latches decided apart (h != l): on phase k every (k + 2)-th bit
    ebits = received.copy()
    for r in range(n):
        if (r // 4) % ((r % 4) + 2) == 0:
            ebits[r] ^= 1
    for i in range(8):
        wave[f"v(e{i})"] = vdd * ebits[8 * slot + i].astype(float)
    wave["v(ck2_p)"] = clock_wave(t, word_times, 8 * UI)
    # the slicer input, held over each bit's UI around its sampling instant
    r_all = np.arange(-8, n + 8)
    s_times = T0 - D_SAMPLE + (r_all - 7) * UI
    x = np.zeros(r_all.size)
    for m, r in enumerate(r_all):
        s = r + SHIFT
        b = sent[s] if 0 <= s < sent.size else 0
        p = sent[s - 1] if 1 <= s <= sent.size else 0
        x[m] = H1 * (2 * p - 1) + (2 * b - 1) * (OPEN[p] / 2 + SPREAD[r % 4])
    idx = np.clip(np.round((t - s_times[0]) / UI).astype(int), 0, r_all.size - 1)
    level = x[idx]
    if plateau is not None:
        off = np.abs(t - s_times[idx])
        level = level * np.interp(off, [plateau, plateau + 2e-12], [1.0, -1.0])
    wave["v(xdut.slp)"] = 0.35 + level / 2
    wave["v(xdut.sln)"] = 0.35 - level / 2
    for k, ck in enumerate(lane_deck.LATCH_CLOCKS):
        edges = s_times[(r_all % 4) == k] - tsample
        wave[f"v(xdut.{ck})"] = clock_wave(t, edges[edges > 20e-12], 4 * UI)
    # the adaptive sampler on the phase-0 clock at threshold 0: a0 with d0, a1 with d4 of the same word, each
    # the sign of the slicer input at its sample, two of them flipped in the compared words (words 20 and 30)
    wave["v(xdut.cka)"] = wave["v(xdut.ck0)"]
    x_of = {int(r): x[m] for m, r in enumerate(r_all)}
    a0 = np.array([x_of[8 * j] > 0 for j in range(WORDS)], dtype=float)
    a1 = np.array([x_of[8 * j + 4] > 0 for j in range(WORDS)], dtype=float)
    a0[[20, 30]] = 1 - a0[[20, 30]]
    wave["v(a0)"] = vdd * a0[slot]
    wave["v(a1)"] = vdd * a1[slot]
    wave[f"v({lane_deck.SUPPLY_NODE})"] = np.full(t.size, vdd)
    inside = (t >= word_times[10]) & (t <= word_times[45])
    wave[f"i({lane_deck.SUPPLY_SOURCE})"] = np.where(inside, -2e-3, -4e-3)
    if truth is not None:
        truth.update(received=received, ebits=ebits, x_of=x_of)
    return sent, wave


@pytest.fixture(scope="module")
def lane_result():
    sent, wave = synthetic_lane()
    return lane.measure_lane(sent, wave, LANE_CODES, 0.7, 16.0)


def test_lane_errors_bits_and_latency(lane_result):
    figures, details = lane_result
    assert figures["errors"] == 3                 # the settling bit's error is not counted
    assert figures["bits"] == 290                 # received 78..367, each once
    assert details["first_received_compared"] == 78
    assert details["shift"] == SHIFT
    assert figures["latency_bits"] == pytest.approx(30.0, abs=1e-9)


def test_lane_eye_is_conditioned_on_the_previous_bit(lane_result):
    figures, details = lane_result
    assert details["eye_after_0_mv"] == pytest.approx(100.0, abs=1e-6)
    assert details["eye_after_1_mv"] == pytest.approx(60.0, abs=1e-6)
    assert figures["eye_mv"] == pytest.approx(60.0, abs=1e-6)
    for k, spread in enumerate(SPREAD):
        assert figures[f"eye_phase{k}_mv"] == pytest.approx(60.0 + 2e3 * spread, abs=1e-6)


def test_lane_energy_counts_the_window_bits(lane_result):
    figures, details = lane_result
    assert details["energy_bits"] == 280
    assert figures["energy_pj"] == pytest.approx(0.0875, rel=1e-6)
    assert figures["power_mw"] == pytest.approx(1.4, rel=1e-6)


def test_lane_adaptive_sampler(lane_result):
    figures, _ = lane_result
    assert figures["adaptive_mismatches"] == 2
    assert figures["adaptive_bits"] == 70


def test_lane_alpha_margins(lane_result):
    figures, _ = lane_result
    # alpha 60 mV; after a 1 the samples are 60 +- (30 + spread): ones 30 mV above +alpha at the least, zeros
    # 30 mV below; after a 0 they are -60 +- (50 + spread): ones 50 mV above -alpha, zeros 50 below
    assert figures["alpha_margin_one_after1_mv"] == pytest.approx(30.0, abs=1e-6)
    assert figures["alpha_margin_zero_after1_mv"] == pytest.approx(30.0, abs=1e-6)
    assert figures["alpha_margin_one_after0_mv"] == pytest.approx(50.0, abs=1e-6)
    assert figures["alpha_margin_zero_after0_mv"] == pytest.approx(50.0, abs=1e-6)
    assert figures["alpha_margin_mv"] == pytest.approx(30.0, abs=1e-6)


def test_lane_eye_scan_sees_the_held_samples(lane_result):
    figures, _ = lane_result
    # the slicer input is held over each bit's UI around its sample: +-10 ps sees the same values
    for name in ("eye_scan_m10_mv", "eye_scan_m05_mv", "eye_scan_p00_mv", "eye_scan_p05_mv", "eye_scan_p10_mv"):
        assert figures[name] == pytest.approx(60.0, abs=1e-6)


def test_lane_eye_scan_moves_the_instant():
    sent, wave = synthetic_lane()
    # the samples 40 ps later than the held window's centre fall in the next bit's UI: the eye closes
    figures, _ = lane.measure_lane(sent, wave, LANE_CODES, 0.7, 16.0, tsample=30e-12)
    assert figures["eye_scan_m10_mv"] == pytest.approx(60.0, abs=1e-6)
    assert figures["eye_scan_p05_mv"] < 0 and figures["eye_scan_p10_mv"] < 0


def expected_e_agreement(truth, first, last, alpha=0.060):
    """Typed-in rule, apart from measure.py: bit r's e decision against x_r > -alpha after a received 1 and
    x_r > +alpha after a received 0; (agreeing, compared) over received r in [first, last)."""
    rx, e, x_of = truth["received"], truth["ebits"], truth["x_of"]
    agree = sum(int((x_of[r] > (-alpha if rx[r - 1] else alpha)) == bool(e[r])) for r in range(first, last))
    return agree, last - first


def test_lane_e_bus_agreement_known_answer():
    truth = {}
    sent, wave = synthetic_lane(truth=truth)
    figures, details = lane.measure_lane(sent, wave, LANE_CODES, 0.7, 16.0)
    first, last = details["first_received_compared"], details["first_received_compared"] + figures["bits"]
    agree, compared = expected_e_agreement(truth, first, last)
    assert compared == 290 and 0 < agree < compared
    # a rule against the selected threshold (or alpha's sign swapped) gives another count
    selected = sum(int((truth["x_of"][r] > (0.06 if truth["received"][r - 1] else -0.06)) == bool(truth["ebits"][r]))
                   for r in range(first, last))
    assert selected != agree
    assert figures["e_bus_agreement_pct"] == pytest.approx(100 * agree / compared, abs=1e-9)
    assert f"{agree} of {compared} e-bus decisions" in details["e_bus_agreement"]


def test_ebus_agreement_known_answer_and_bad_input():
    from stabaud import measure
    got = measure.PhaseSamples(np.array([1, 2, 3, 4]), np.zeros(4), np.array([-0.05, 0.05, 0.07, -0.07]))
    received = [1, 1, 0, 0, 1]
    # r 1: after a 1, -0.05 > -0.06 -> 1; r 2: after 1 -> 1; r 3: after 0, 0.07 > 0.06 -> 1; r 4: after 0 -> 0
    assert measure.ebus_agreement(got, [0, 1, 1, 1, 0], received, 0.06) == (4, 4)
    assert measure.ebus_agreement(got, [0, 0, 0, 0, 1], received, 0.06) == (0, 4)
    assert measure.ebus_agreement(got, [0, 1, 1, 1, 0], received, 0.06, (2, 4)) == (2, 2)
    with pytest.raises(measure.MeasureError):
        measure.ebus_agreement(got, [0, 1, 1], received, 0.06)            # e bits short
    with pytest.raises(measure.MeasureError):
        measure.ebus_agreement(got, [0, 1, 2, 1, 0], received, 0.06)      # not a bit
    with pytest.raises(measure.MeasureError):
        measure.ebus_agreement(got, [0, 1, 1, 1, 0], received, 0.06, (3, 3))


# ---- the sampling instant: a slicer input that holds each bit's level only within 4 ps of its instant
# S_r and the inverted level elsewhere in the UI, the latch clocks crossing TS_INSTANT before S_r: the eye,
# its margins, the e bus's agreement and the adaptive sampler are right only at crossing + tsample (an eye at
# the bare crossing, at crossing + 2 tsample, or an adaptive sampler without tsample all see the inversion)
TS_INSTANT = 20e-12


@pytest.fixture(scope="module")
def instant_lane():
    truth = {}
    sent, wave = synthetic_lane(tsample=TS_INSTANT, plateau=4e-12, truth=truth)
    figures, details = lane.measure_lane(sent, wave, LANE_CODES, 0.7, 16.0, tsample=TS_INSTANT)
    return figures, details, truth


def test_instant_eye_and_margins_at_crossing_plus_tsample(instant_lane):
    figures, details, _ = instant_lane
    assert figures["eye_mv"] == pytest.approx(60.0, abs=1e-6)
    assert details["eye_after_0_mv"] == pytest.approx(100.0, abs=1e-6)
    assert figures["alpha_margin_mv"] == pytest.approx(30.0, abs=1e-6)
    assert figures["eye_scan_p00_mv"] == pytest.approx(60.0, abs=1e-6)
    assert figures["eye_scan_m10_mv"] < 0 and figures["eye_scan_p10_mv"] < 0     # off the plateau: inverted
    assert details["sampling_instant_ps_after_clock"] == pytest.approx(20.0)


def test_instant_adaptive_sampler_at_its_crossing_plus_tsample(instant_lane):
    figures, _, _ = instant_lane
    assert figures["adaptive_mismatches"] == 2 and figures["adaptive_bits"] == 70


def test_instant_e_bus_agreement_at_crossing_plus_tsample(instant_lane):
    figures, details, truth = instant_lane
    first, last = details["first_received_compared"], details["first_received_compared"] + figures["bits"]
    agree, compared = expected_e_agreement(truth, first, last)
    assert figures["e_bus_agreement_pct"] == pytest.approx(100 * agree / compared, abs=1e-9)


def test_instant_without_tsample_closes_the_eye():
    # the same waveforms measured as if the instant were the bare crossing: the eye sees the inverted levels
    sent, wave = synthetic_lane(tsample=TS_INSTANT, plateau=4e-12)
    figures, _ = lane.measure_lane(sent, wave, LANE_CODES, 0.7, 16.0, tsample=0.0)
    assert figures["eye_mv"] < 0 and figures["adaptive_mismatches"] >= 20


def test_lane_h_and_l_disagreement_per_phase(lane_result):
    figures, details = lane_result
    first, last = details["first_received_compared"], details["first_received_compared"] + figures["bits"]
    for k in range(4):
        r = [r for r in range(first, last) if r % 4 == k]
        share = sum(1 for u in r if (u // 4) % (k + 2) == 0) / len(r)
        assert figures[f"hl_disagree_phase{k}"] == pytest.approx(share, abs=1e-12)
    assert figures["hl_disagree_phase0"] > figures["hl_disagree_phase3"]


def test_alpha_margins_sign_and_missing_class():
    from stabaud import measure
    x = [0.10, -0.02, 0.03, -0.09]
    bits, prev = [1, 0, 1, 0], [1, 1, 0, 0]
    m = measure.alpha_margins(x, bits, prev, 0.04)
    assert m == pytest.approx({"one_after1": 0.06, "zero_after1": 0.06, "one_after0": 0.07,
                               "zero_after0": 0.05, "min": 0.05}, abs=1e-12)
    m = measure.alpha_margins([0.01, -0.02, 0.03, -0.09], bits, prev, 0.04)   # a one below +alpha
    assert m["one_after1"] == pytest.approx(-0.03, abs=1e-12) and m["min"] == pytest.approx(-0.03, abs=1e-12)
    with pytest.raises(measure.MeasureError):
        measure.alpha_margins([0.1, 0.2], [1, 1], [1, 1], 0.04)
    with pytest.raises(measure.MeasureError):
        measure.alpha_margins([], [], [], 0.04)


def test_lane_bus_read_near_mid_supply_fails():
    sent, wave = synthetic_lane(marginal_word=20)
    with pytest.raises(lane.LaneError, match="mid-supply"):
        lane.measure_lane(sent, wave, LANE_CODES, 0.7, 16.0)
    # one in a settling word (word 2, bits 16..23, none compared) is logged, not counted
    sent, wave = synthetic_lane(marginal_word=2)
    figures, details = lane.measure_lane(sent, wave, LANE_CODES, 0.7, 16.0)
    assert details["bus_marginal_reads"] == 0 and details["bus_marginal_reads_all_words"] == 1


def test_lane_main_exits_non_zero_with_the_reason(monkeypatch, capsys):
    monkeypatch.setattr(lane, "environment", lambda: {"dir": Path("."), "corner": "ss", "gbps": 16.0, "wscale": 1.0})
    monkeypatch.setattr(lane, "model_codes", lambda env: (GOOD, {"eye_model_mv": 1.0, "train_us": 1.0}, {}))

    def marginal(env, codes, **timing):
        raise lane.LaneError("1 bus reading(s) of the compared words lie within 70 mV of mid-supply")
    monkeypatch.setattr(lane, "transistor_lane", marginal)
    assert lane.main([]) == 1
    captured = capsys.readouterr()
    assert "mid-supply" in captured.err and "=" not in captured.out


def test_lane_main_compares_the_model_eye(monkeypatch, capsys):
    monkeypatch.setattr(lane, "environment", lambda: {"dir": Path("."), "corner": "ss", "gbps": 16.0,
                                                    "wscale": 1.0})
    monkeypatch.setattr(lane, "power_budget", lambda *a: pytest.fail("the budget runs at tt only"))
    seen = {}

    def model(env):
        return GOOD, {"eye_model_mv": 120.0, "train_us": 140.0, "margin_model_mv": 20.0}, {"tsample": 5e-12}

    def transistors(env, codes, **timing):
        seen.update(codes=codes, timing=timing)
        return {"errors": 0, "eye_mv": 100.0}
    monkeypatch.setattr(lane, "model_codes", model)
    monkeypatch.setattr(lane, "transistor_lane", transistors)
    monkeypatch.setattr(lane, "model_bathtub", lambda env, codes: {"hopen_1e12_ps": 30.5, "vopen_1e12_mv": 170.0})
    assert lane.main([]) == 0
    out = capsys.readouterr().out
    assert "eye_error_pct = 20\n" in out              # 100 |120 - 100| / 100, not / 120 (16.7)
    assert "hopen_1e12_ps = 30.5\n" in out and "vopen_1e12_mv = 170\n" in out
    assert "eye_model_mv = 120\n" in out and "code_pii = 50\n" in out
    assert seen == {"codes": GOOD, "timing": {"tsample": 5e-12}}


def _lane_main_with_budget(monkeypatch, corner, gbps, pj, wscale=1.0):
    monkeypatch.setattr(lane, "environment", lambda: {"dir": Path("."), "corner": corner, "gbps": gbps,
                                                      "wscale": wscale})
    monkeypatch.setattr(lane, "model_codes", lambda env: (GOOD, {}, {}))
    monkeypatch.setattr(lane, "transistor_lane", lambda env, codes, **timing: {"errors": 0, "energy_pj": 0.160})
    calls = []

    def fake_run(env, folder, codes, jobs=1):
        calls.append(codes)
        return {"pj_per_bit": pj}
    monkeypatch.setattr(lane.budget, "run", fake_run)
    return calls


def test_lane_prints_the_budget_beside_energy_at_tt(monkeypatch, capsys):
    calls = _lane_main_with_budget(monkeypatch, "tt", 16.0, 0.176)
    assert lane.main([]) == 0
    out = capsys.readouterr().out
    assert calls == [GOOD]
    assert "budget_pj = 0.176\n" in out and "energy_pj = 0.16\n" in out
    assert "budget_vs_lane_pct = 10\n" in out          # 100 (0.176 - 0.160) / 0.160, not / 0.176 (9.09)


def test_lane_budget_below_the_lane_gives_a_negative_difference(monkeypatch, capsys):
    _lane_main_with_budget(monkeypatch, "tt", 16.0, 0.144)
    assert lane.main([]) == 0
    assert "budget_vs_lane_pct = -10\n" in capsys.readouterr().out


def test_lane_runs_no_budget_away_from_tt_at_the_stretch_rate_or_with_wires_doubled(monkeypatch, capsys):
    for corner, gbps, wscale in (("ss", 16.0, 1.0), ("tt", 20.0, 1.0), ("tt", 16.0, 2.0)):
        calls = _lane_main_with_budget(monkeypatch, corner, gbps, 0.176, wscale)
        assert lane.main([]) == 0
        assert calls == [] and "budget_pj" not in capsys.readouterr().out


def test_lane_runs_the_budget_beside_the_transistor_lane(monkeypatch, capsys):
    # each fake waits for the other to have started: run one after the other, the first would wait in vain
    _lane_main_with_budget(monkeypatch, "tt", 16.0, 0.176)
    lane_started, budget_started = threading.Event(), threading.Event()

    def fake_lane(env, codes, **timing):
        lane_started.set()
        assert budget_started.wait(EVENT_GUARD_S), "the budget did not start while the lane ran"
        return {"errors": 0, "energy_pj": 0.160}

    def fake_run(env, folder, codes, jobs=1):
        budget_started.set()
        assert lane_started.wait(EVENT_GUARD_S), "the lane did not start while the budget ran"
        return {"pj_per_bit": 0.176}
    monkeypatch.setattr(lane, "transistor_lane", fake_lane)
    monkeypatch.setattr(lane.budget, "run", fake_run)
    assert lane.main([]) == 0
    assert "budget_vs_lane_pct = 10\n" in capsys.readouterr().out


def test_lane_failure_is_reported_after_the_budget_ends(monkeypatch, capsys):
    # the budget ends only after the lane has failed: a main that did not wait for it would return first
    _lane_main_with_budget(monkeypatch, "tt", 16.0, 0.176)
    ended, lane_failed = [], threading.Event()

    def failing_lane(env, codes, **timing):
        lane_failed.set()
        raise lane.LaneError("ngspice: timestep too small")

    def fake_run(env, folder, codes, jobs=1):
        assert lane_failed.wait(EVENT_GUARD_S), "the lane did not run while the budget ran"
        ended.append(True)
        return {"pj_per_bit": 0.176}
    monkeypatch.setattr(lane, "transistor_lane", failing_lane)
    monkeypatch.setattr(lane.budget, "run", fake_run)
    assert lane.main([]) == 1
    assert ended == [True] and "timestep too small" in capsys.readouterr().err


def test_lane_fails_when_the_budget_fails(monkeypatch, capsys):
    _lane_main_with_budget(monkeypatch, "tt", 16.0, 0.176)

    def broken(env, folder, codes, jobs=1):
        raise lane.budget.BudgetError("budget: vector i(vdd_ctle) missing")
    monkeypatch.setattr(lane.budget, "run", broken)
    assert lane.main([]) == 1
    assert "i(vdd_ctle) missing" in capsys.readouterr().err


def test_lane_runs_again_at_1ps_when_klu_stops(monkeypatch, tmp_path):
    sent, wave = synthetic_lane()
    calls = []

    def fake(parts, codes, vdd, gbps, folder, name="lane", step=None, klu=None):
        calls.append((step, klu))
        if klu is None and lane.KLU:
            (tmp_path / f"{name}.log").write_text("singular matrix\n")
            raise lane.LaneError("ngspice: singular matrix")
        return sent, wave, 24.5e-9, 1.0
    monkeypatch.setattr(lane, "simulate", fake)
    monkeypatch.setattr(lane, "KLU", True)
    env = {"dir": tmp_path, "vdd": 0.7, "gbps": 16.0, "corner": "tt", "wscale": 1.0, "header": "h", "netlist": "n"}
    figures = lane.transistor_lane(env, LANE_CODES, parts=object())
    assert calls == [(None, None), (1e-12, False)]
    assert figures["errors"] == 3
    assert (tmp_path / "lane_klu_failed.log").is_file()
    assert "the KLU run failed" in (tmp_path / "lane_details.txt").read_text()
    # with the default solver a failed run fails the bench
    monkeypatch.setattr(lane, "KLU", False)

    def broken(*args, **kwargs):
        raise lane.LaneError("ngspice: timestep too small")
    monkeypatch.setattr(lane, "simulate", broken)
    with pytest.raises(lane.LaneError, match="timestep"):
        lane.transistor_lane(env, LANE_CODES, parts=object())


# ---- the run's length, its time point limit and the model's build beside the block runs

def test_plan_sends_368_bits_at_either_rate():
    # 8 * ceil((64 + 254 + 48) / 8): the bits of a whole number of words, the same count at 16 and 20 Gb/s
    assert lane.plan(16.0) == (368, pytest.approx(23.0e-9, rel=1e-12))
    assert lane.plan(20.0) == (368, pytest.approx(18.4e-9, rel=1e-12))
    n, _ = lane.plan(16.0)
    assert n % 8 == 0 and n - lane.SETTLE_BITS - lane.MIN_BITS >= lane.LATENCY_MARGIN


def test_lane_deck_stops_after_its_time_points():
    parts = lane_deck.Parts(*(Path(f"{n}.spice") for n in ("h", "n", "c", "r", "ch")))
    bits = [1, 0, 1, 1, 0, 0, 1, 0]
    free = lane_deck.lane_deck(parts, GOOD, bits, lane_deck.Run(16, 0.7, 2e-9, 1e-12, "w.txt"))
    assert "stop after" not in free
    held = lane_deck.lane_deck(parts, GOOD, bits, lane_deck.Run(16, 0.7, 2e-9, 1e-12, "w.txt", max_points=4000))
    control = held.split(".control\n", 1)[1].splitlines()
    assert control[:2] == ["stop after 4000", "run"]     # set before the run, or it would not hold


def _simulate_with(monkeypatch, tmp_path, points_written, **kwargs):
    """lane.simulate with ngspice.run replaced: it keeps the deck and writes a wrdata file of `points_written`
    rows over the run's length (the run stopped early where that is short of the stop time)."""
    seen = {}

    def fake_run(deck, folder, name, timeout_s=None):
        seen.update(deck=deck, timeout_s=timeout_s)
        stop = float(re.search(r"^\.tran \S+ (\S+)$", deck, re.M).group(1))
        names = ["time", *lane_deck.lane_vectors()]
        t = np.linspace(0, stop * points_written[1], points_written[0])
        rows = [" ".join(names)] + [" ".join([f"{u:.12g}"] + ["0.1"] * (len(names) - 1)) for u in t]
        (Path(folder) / f"{name}.txt").write_text("\n".join(rows) + "\n")
        return "done"
    monkeypatch.setattr(lane.ngspice, "run", fake_run)
    parts = lane_deck.Parts(*(tmp_path / f"{n}.spice" for n in ("h", "n", "c", "r", "ch")))
    return seen, lambda: lane.simulate(parts, GOOD, 0.7, 16.0, tmp_path, "lane", **kwargs)


def test_simulate_limits_the_time_points_and_sends_the_bits_asked(monkeypatch, tmp_path):
    seen, run = _simulate_with(monkeypatch, tmp_path, (50, 1.0))
    sent, wave, stop, _ = run()
    assert stop == pytest.approx(23.0e-9, rel=1e-12) and sent.size == 368 + 16
    assert "stop after 46000" in seen["deck"]            # 2,000 a ns of 23 ns
    assert seen["timeout_s"] == lane.TIMEOUT_S
    seen, run = _simulate_with(monkeypatch, tmp_path, (50, 1.0), bits=392)
    sent, wave, stop, _ = run()
    assert stop == pytest.approx(24.5e-9, rel=1e-12) and sent.size == 392 + 16
    assert "stop after 49000" in seen["deck"] and f".tran {lane.STEP:g} 2.45e-08" in seen["deck"]


def test_simulate_fails_a_run_stopped_by_its_time_points(monkeypatch, tmp_path):
    seen, run = _simulate_with(monkeypatch, tmp_path, (50, 0.5))   # the waveform ends halfway
    with pytest.raises(lane.LaneError, match=r"stopped at .* after 50 time points \(at most 46000\)"):
        run()


class FakeCorner:
    """A blockruns.CornerSet of fitted codes `simulated`; add records the codes asked for."""

    def __init__(self, folder, simulated):
        self.path, self.simulated, self.added = Path(folder) / "model_params_tt.txt", sorted(simulated), []

    def add(self, codes):
        self.added.append(list(codes))
        self.simulated = sorted(set(self.simulated) | set(codes))
        return self.path


def _trainings(monkeypatch, visits):
    """run_model and train_and_eye fakes whose n-th training's trace holds the Cs codes visits[n] (the last again
    after the list); returns the list of the codes' sets each training saw as fitted."""
    seen = []
    train = {"cs": 7, "alpha": 40, "dlev": 80, "dlev_neg": 0, "pii": 5, "pia": 9, "train_us": 3.0}

    def run_model(params, folder, mode, **kw):
        assert mode == "train"
        seen.append(len(seen))
        return {**train, "trace": min(len(seen), len(visits)) - 1}

    def train_and_eye(params, folder, binary, len_cm):
        seen.append(len(seen))
        return {**train, "trace": min(len(seen), len(visits)) - 1}, {"eye_mv": 150.0, "margin_mv": 40.0}
    monkeypatch.setattr(lane.model_run, "run_model", run_model)
    monkeypatch.setattr(lane.model_run, "train_and_eye", train_and_eye)
    monkeypatch.setattr(lane.model_run, "trace_cs", lambda k: sorted(visits[k]))
    return seen


def _model_codes_with(monkeypatch, tmp_path, build, corner_set):
    monkeypatch.setattr(lane.blockruns, "check_env", lambda env: env)
    monkeypatch.setattr(lane.blockruns, "corner_set", corner_set)
    monkeypatch.setattr(lane.blockruns, "read_params",
                        lambda path: {"latch_tsample": [5e-12], "dac_step": [2e-3], "dlev_step": [2e-3]})
    monkeypatch.setattr(lane.model_run, "build", build)
    _trainings(monkeypatch, [[4, 7, 8, 15]])
    env = {"header": "h", "netlist": "n", "dir": tmp_path, "corner": "tt", "process": "tt", "temp": 25.0,
           "vdd": 0.7, "gbps": 16.0, "wscale": 1.0}
    return lambda: lane.model_codes(env)


# Each fake below waits for an event that the other sets; the wait's seconds are only a guard against a test that
# would hang (an event here comes within milliseconds): it fails the test.
EVENT_GUARD_S = 30


def test_model_build_runs_beside_the_block_runs(monkeypatch, tmp_path):
    # each fake waits for the other to have started: one after the other, the first would wait in vain
    built, blocks = threading.Event(), threading.Event()

    def build(dest):
        built.set()
        assert blocks.wait(EVENT_GUARD_S), "the block runs did not start while the model was built"
        return Path(dest) / "model_top"

    def corner_set(env, folder, codes, **kwargs):
        blocks.set()
        assert built.wait(EVENT_GUARD_S), "the model's build did not start while the block runs ran"
        return FakeCorner(folder, [0, 4, 7, 8, 15])
    codes, model, timing = _model_codes_with(monkeypatch, tmp_path, build, corner_set)()
    assert codes["piq"] == 21 and model["eye_model_mv"] == 150.0 and timing["tsample"] == 5e-12


def test_a_failed_model_build_fails_the_bench(monkeypatch, tmp_path):
    def build(dest):
        raise lane.model_run.ModelRunError("build: verilator failed (exit 1)")
    run = _model_codes_with(monkeypatch, tmp_path, build, lambda env, folder, codes, **kw: FakeCorner(folder, [0]))
    with pytest.raises(lane.model_run.ModelRunError, match="verilator failed"):
        run()
    # the block runs' own failure is the one raised when both fail
    def params_fail(env, folder, codes, **kw):
        raise lane.blockruns.BlockRunError("pulse_cs0_iso: ngspice failed")
    with pytest.raises(lane.blockruns.BlockRunError, match="pulse_cs0_iso"):
        _model_codes_with(monkeypatch, tmp_path, build, params_fail)()


def test_training_runs_again_until_every_cs_of_its_trace_was_fitted(monkeypatch, tmp_path):
    # first on 0, 4, 8, 15 it reaches 2 and 3 (interpolated), then on those fitted 1 as well, then nothing new
    seen = _trainings(monkeypatch, [[2, 3, 4, 8, 15], [1, 2, 3, 4, 8, 15], [1, 2, 3, 4, 8, 15]])
    corner = FakeCorner(tmp_path, [0, 4, 8, 15])
    train, eye, rounds = lane.fitted_training(corner, tmp_path, "bin")
    assert corner.added == [[2, 3], [1]] and corner.simulated == [0, 1, 2, 3, 4, 8, 15]
    assert rounds == [[2, 3, 4, 8, 15], [1, 2, 3, 4, 8, 15], [1, 2, 3, 4, 8, 15]] and len(seen) == 4
    assert eye["eye_mv"] == 150.0 and train["cs"] == 7
    # a training that visits only fitted codes at once is run once more with its eye, and nothing is added
    seen = _trainings(monkeypatch, [[4, 8, 15]])
    corner = FakeCorner(tmp_path, [0, 4, 8, 15])
    lane.fitted_training(corner, tmp_path, "bin")
    assert corner.added == [] and len(seen) == 2


def test_training_that_moves_on_the_same_set_or_never_settles_fails(monkeypatch, tmp_path):
    _trainings(monkeypatch, [[4, 8, 15], [3, 4, 8, 15]])           # the run with its eye visits another code
    with pytest.raises(lane.LaneError, match="visited Cs"):
        lane.fitted_training(FakeCorner(tmp_path, [0, 4, 8, 15]), tmp_path, "bin")
    # a set whose added codes never count as fitted: the rounds are bounded (each round of a true set fits one
    # more code, so at most 16 can be needed)
    _trainings(monkeypatch, [[3, 15]])
    stuck = FakeCorner(tmp_path, [15])
    stuck.add = lambda codes: stuck.added.append(list(codes)) or stuck.path
    with pytest.raises(lane.LaneError, match="interpolated Cs codes in 16 rounds"):
        lane.fitted_training(stuck, tmp_path, "bin")
    assert len(stuck.added) == 16


def test_budget_jobs_are_a_share_of_the_cores(monkeypatch):
    seen = []
    monkeypatch.setattr(lane.budget, "run", lambda env, folder, codes, jobs: seen.append(jobs) or {"pj_per_bit": 0.2})
    for cores, jobs in ((8, 1), (16, 2), (2, 1), (32, 4)):
        monkeypatch.setattr(lane.signoff_env, "cores", lambda cores=cores: cores)
        assert lane.power_budget({"dir": "."}, GOOD) == 0.2
        assert seen[-1] == jobs


def test_channel_instance_one_way_with_a_lead():
    run = lane_deck.Run(gbps=16, vdd=0.7, stop=1e-9, step=2e-12, wrdata="x.txt")
    assert lane_deck.channel_instance(run).endswith(" channel len_cm=20")
    run.lead = 1e-9
    assert lane_deck.channel_instance(run).endswith(" channel_one_way len_cm=20 lead=1e-09")
    for bad in (-1e-12, "1n", True, float("nan")):
        run.lead = bad
        with pytest.raises(ValueError, match="lead"):
            lane_deck.channel_instance(run)


def test_lane_takes_the_latch_threshold_at_its_input():
    # the same lane with a threshold of half the DAC's output: alpha (60 mV of DAC) is 30 mV at the latch input, so
    # the e bus agrees with the point samples against +-30 mV, not +-60 mV
    truth = {}
    sent, wave = synthetic_lane(truth=truth)
    figures, details = lane.measure_lane(sent, wave, LANE_CODES, 0.7, 16.0, threshold=lambda v: 0.5 * v)
    first, last = details["first_received_compared"], details["first_received_compared"] + figures["bits"]
    agree, compared = expected_e_agreement(truth, first, last, alpha=0.030)
    assert figures["e_bus_agreement_pct"] == pytest.approx(100 * agree / compared, abs=1e-9)
    assert agree != expected_e_agreement(truth, first, last)[0]
