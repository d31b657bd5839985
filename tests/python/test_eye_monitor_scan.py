"""The eye monitor scan's deck and measurement (scripts/eye_monitor_scan.py), and the bathtub plot's reader.

Known answers on synthetic waveforms laid out as the lane gives them: the slicer input +-200 mV a bit, the data
bus following the bits sent, the adaptive clock at the data clock plus a known offset a step (0, +40 ps into the
next bit, -40 ps into the bit before), its bus deciding the slicer input there at +alpha. Each step's measured
offset is its own and its disagreements after a 1 are those the bits give: none at 0, the bits after a 1 whose
next bit differs at +40 ps, the zeros after a 1 at -40 ps (a swapped sign would swap the two counts). A data
error, a missing vector, a PWL that does not hold the codes and a garbled file fail with a clear error.
"""

import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "python"))


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "scripts" / f"{name}.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


scan = load("eye_monitor_scan")
plot_bathtub = load("plot_bathtub")
from stabaud import lane_deck, prbs  # noqa: E402

GBPS, VDD = 16.0, 0.7
UI = 1e-9 / GBPS
TS = 12e-12          # latch_tsample
ALPHA = 0.05
LAT = 40             # the slicer value of sent bit m lies over [m ui + LAT ui, (m + 1) ui + LAT ui)
SHIFT = -20          # received[r] = sent[r + SHIFT]
OFFSETS = (0.0, 40e-12, -40e-12)
T_CHANGE = (0.0, 12.145e-9, 24.145e-9)   # between the edges, which lie 19 ps after each 250 ps
STOP = 36e-9


def square(t, rises, width, hi=VDD):
    """0 to hi with 5 ps linear edges, high for `width` after each rising crossing in `rises`."""
    pts_t, pts_v = [0.0], [0.0]
    for r in rises:
        for tt, vv in ((r - 2.5e-12, 0.0), (r + 2.5e-12, hi), (r + width - 2.5e-12, hi), (r + width + 2.5e-12, 0.0)):
            if tt > pts_t[-1]:
                pts_t.append(tt)
                pts_v.append(vv)
    return np.interp(t, pts_t, pts_v)


def synthetic(data_error_at=None):
    t = np.arange(0.0, STOP, 0.5e-12)
    n = int(STOP / UI) + 64
    sent = np.asarray(prbs.prbs7(n + 16), dtype=np.int8)
    # the slicer input: sent bit m over [(m + LAT) ui, (m + LAT + 1) ui)
    m_of_t = np.floor(t / UI).astype(int) - LAT
    x = np.where(m_of_t >= 0, np.where(sent[np.clip(m_of_t, 0, n - 1)] == 1, 0.2, -0.2), -0.2)

    def centre(m):   # the clock edge that samples sent bit m at its middle (edge + tsample)
        return (m + LAT + 0.5) * UI - TS

    # received index r (word j = r // 8) is sent bit r + SHIFT; word j registered after its last bit's edge
    words = int((STOP / UI - LAT + SHIFT) // 8) - 2
    word_times = np.array([centre(8 * j + 7 + SHIFT) + 40e-12 for j in range(words)])
    received = np.array([sent[r + SHIFT] for r in range(8 * (words + 1))], dtype=np.int8)
    if data_error_at is not None:
        received[data_error_at] ^= 1
    ck0 = [centre(r + SHIFT) for r in range(0, 8 * words, 4)]
    cka, a_bits = [], []
    for r in range(0, 8 * words, 4):
        te = centre(r + SHIFT)
        step = max(k for k, tc in enumerate(T_CHANGE) if te >= tc)
        ta = te + OFFSETS[step]
        cka.append(ta)
        a_bits.append(int(np.interp(ta + TS, t, x) > ALPHA))
    # buses: word j's bits from half a word before its registering edge to half a word after
    edges = np.concatenate([[0.0], (word_times[:-1] + word_times[1:]) / 2, [STOP]])

    def bus(level_of_word):
        out = np.zeros(t.shape)
        for j, (lo, hi) in enumerate(zip(edges[:-1], edges[1:])):
            out[(t >= lo) & (t < hi)] = VDD * level_of_word(j)
        return out

    wave = {"v(ck2_p)": square(t, word_times, 250e-12), "v(xdut.slp)": 0.5 + x / 2, "v(xdut.sln)": 0.5 - x / 2,
            "v(xdut.ck0)": square(t, ck0, 125e-12), "v(xdut.cka)": square(t, cka, 125e-12)}
    for k in range(8):
        wave[f"v(d{k})"] = bus(lambda j, k=k: received[8 * j + k])
    a_of = {r: a for r, a in zip(range(0, 8 * words, 4), a_bits)}
    wave["v(a0)"] = bus(lambda j: a_of.get(8 * j, 0))
    wave["v(a1)"] = bus(lambda j: a_of.get(8 * j + 4, 0))
    return t, wave, sent, word_times


def expected(sent, word_times, step):
    """Bits after a 1 of the adaptive samples in a step, and the disagreements the offset makes."""
    lo = T_CHANGE[step] + 1e-9
    hi = T_CHANGE[step + 1] if step + 1 < len(T_CHANGE) else STOP
    n1 = k1 = 0
    for r in range(0, 8 * len(word_times), 4):
        m = r + SHIFT
        te = (m + LAT + 0.5) * UI - TS + OFFSETS[step]
        if not (lo <= te < hi) or r < 64 - SHIFT or sent[m - 1] != 1:   # the settling bits are not compared
            continue
        n1 += 1
        other = sent[m + 1] if OFFSETS[step] > 0 else sent[m - 1] if OFFSETS[step] < 0 else sent[m]
        k1 += int(other != sent[m])
    return n1, k1


def test_scan_known_answer():
    t, wave, sent, word_times = synthetic()
    codes = dict(cs=9, alpha=25, pii=55, piq=7, pia=60, dlev=25, dlev_neg=0)
    steps, details = scan.measure_scan(t, wave, sent, codes, VDD, GBPS, TS, ALPHA, ALPHA, list(T_CHANGE), 1e-9)
    assert details["errors"] == 0 and details["shift"] == SHIFT
    for k, st in enumerate(steps):
        off = np.array(st["offsets"])
        assert off.size > 20
        assert off.mean() == pytest.approx(OFFSETS[k], abs=0.6e-12)
        n1, k1 = expected(sent, word_times, k)
        assert (st["n1"], st["k1"]) == (n1, k1), k
        assert st["mm"] == 0 and st["mc"] > 0
    assert steps[0]["k1"] == 0 and steps[1]["k1"] > 0 and steps[2]["k1"] > 0
    assert steps[1]["k1"] != steps[2]["k1"]


def test_scan_refuses_a_data_error_and_a_missing_vector():
    t, wave, sent, _ = synthetic(data_error_at=200)
    codes = dict(cs=9, alpha=25, pii=55, piq=7, pia=60, dlev=25, dlev_neg=0)
    with pytest.raises(scan.ScanError, match="error"):
        scan.measure_scan(t, wave, sent, codes, VDD, GBPS, TS, ALPHA, ALPHA, list(T_CHANGE), 1e-9)
    t, wave, sent, _ = synthetic()
    del wave["v(xdut.cka)"]
    with pytest.raises(scan.ScanError, match=r"v\(xdut.cka\)"):
        scan.measure_scan(t, wave, sent, codes, VDD, GBPS, TS, ALPHA, ALPHA, list(T_CHANGE), 1e-9)


def pwl_level(line, at):
    body = line[line.index("PWL(") + 4:line.rindex(")")].split()
    pts = np.array([float(v) for v in body]).reshape(-1, 2)
    return float(np.interp(at, pts[:, 0], pts[:, 1]))


def test_pia_sources_hold_each_code():
    codes = [53, 60, 4]
    changes = [0.0, 4e-9, 12e-9]
    text = scan.pia_sources(codes, changes, VDD)
    lines = [line for line in text.splitlines() if line.startswith("vcode_pia")]
    assert len(lines) == 6
    for code, at in zip(codes, (2e-9, 8e-9, 20e-9)):
        got = sum(int(round(pwl_level(line, at) / VDD)) << k for k, line in enumerate(lines))
        assert got == code
    assert scan.pia_codes(55, [-7, 0, 9]) == [48, 55, 0]
    with pytest.raises(scan.ScanError):
        scan.pia_codes(55, [40])


def test_scan_deck_replaces_the_pia_sources():
    parts = lane_deck.Parts(Path("h.spice"), Path("n.spice"), Path("c.spice"), Path("r.spice"), Path("ch.spice"))
    codes = lane_deck.check_codes(dict(cs=9, alpha=62, dlev=62, dlev_neg=0, pii=55, piq=7, pia=60))
    run = lane_deck.Run(gbps=GBPS, vdd=VDD, stop=10e-9, step=2e-12, wrdata="w.txt", klu=True)
    deck = scan.scan_deck(parts, codes, [0, 1] * 80, run, [48, 55], [0.0, 4e-9])
    assert deck.count("vcode_pia") == 6 and deck.count("PWL(0 ") >= 6
    assert "vcode_pii0 code_pii0 0 {vdd}" in deck        # the other codes stay static
    with pytest.raises(scan.ScanError):
        scan.parse_codes("cs=9,alpha=x")


def test_plot_reader_refuses_garbled_scan(tmp_path):
    good = ("# scan\n" + ",".join(plot_bathtub.SCAN_COLUMNS) + "\n-6,49,-23.4,-24,-23,14,5,14,3,28,0\n")
    (tmp_path / "good.csv").write_text(good)
    title, rows = plot_bathtub.read_scan(tmp_path / "good.csv")
    assert title == "scan" and rows[0]["after1_disagree"] == 5
    (tmp_path / "bad.csv").write_text(good.replace("14,5,14", "14,15,14"))
    with pytest.raises(plot_bathtub.PlotError, match="outside"):
        plot_bathtub.read_scan(tmp_path / "bad.csv")
    (tmp_path / "nohead.csv").write_text("# scan\n-6,49,-23.4,-24,-23,14,5,14,3,28,0\n")
    with pytest.raises(plot_bathtub.PlotError, match="column line"):
        plot_bathtub.read_scan(tmp_path / "nohead.csv")
    with pytest.raises(plot_bathtub.PlotError, match="missing"):
        plot_bathtub.read_scan(tmp_path / "none.csv")
