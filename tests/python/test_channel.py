"""The bench channel (benches/channel.spice) in ngspice, the bench sources, and the ngspice runner.

Channel: |S21| differential at 8 GHz (50 ohm source and load a side), a loss that rises from 100 MHz to
16 GHz, no DC path to ground, and the transient pulse response against the inverse FFT of the .ac
response. Each ngspice run here takes well under a second.
"""

import stat
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "python"))

from stabaud import channel, ngspice, sources  # noqa: E402
from stabaud.ngspice import NgspiceError  # noqa: E402

CHANNEL = ROOT / "benches" / "channel.spice"
UI = 62.5e-12      # s, one bit at 16 Gb/s
EDGE = 20e-12      # s, linear edges of the test pulse
T0 = 100e-12       # s, start of the test pulse


def channel_deck(control, sources_text=None):
    """The channel between 50 ohm a side (stabaud.channel.matched_deck): v(op) - v(on) is S21 / 2."""
    return channel.matched_deck(control, CHANNEL, "channel test", sources_text)


def s21(tmp_path, sweep, name):
    """Differential S21 (complex) over an .ac sweep, e.g. 'lin 1 8g 8g'."""
    deck = channel_deck(f"ac {sweep}\nlet s21 = 2*(v(op)-v(on))\nwrdata {name}.txt s21")
    ngspice.run(deck, tmp_path, name)
    data = ngspice.read_wrdata(tmp_path / f"{name}.txt", ["frequency", "s21"])
    return data["frequency"].real, data["s21"]


def loss_db(h):
    return -20 * np.log10(np.abs(h))


# ---- the channel -----------------------------------------------------------------------------------------

def test_loss_at_8ghz_is_15_db(tmp_path):
    f, h = s21(tmp_path, "lin 1 8g 8g", "ac8")
    assert f[0] == pytest.approx(8e9)
    assert loss_db(h[0]) == pytest.approx(15.0, abs=0.5)


def test_loss_rises_from_100mhz_to_16ghz(tmp_path):
    f, h = s21(tmp_path, "dec 200 100meg 16g", "acdec")
    loss = loss_db(h)
    assert f[0] == pytest.approx(1e8) and f[-1] == pytest.approx(16e9, rel=1e-3)
    assert np.all(np.diff(loss) > 0), f"loss falls near {f[np.argmin(np.diff(loss))] / 1e9:.3g} GHz"
    # and it is a lossy channel, not a wire: the ends of the sweep
    assert loss[0] < 1.5 and loss[-1] > 22


def test_no_dc_path_to_ground(tmp_path):
    """With the far end open, a DC source at the near end draws no current: the channel leaves the
    receiver's common mode alone. With 50 ohm at the far end, the DC resistance is a few ohms."""
    deck = f"""channel dc
.param cscale=1
.include "{CHANNEL}"
Vp sp 0 DC 1
Vn sn 0 DC 1
Rsp sp ip 50
Rsn sn in 50
Xch ip in op on channel
Rlp op 0 50
.control
op
print i(Vn) v(op) v(ip)
quit
.endc
.end
"""
    log = ngspice.run(deck, tmp_path, "dc")
    values = {}
    for line in log.splitlines():
        parts = line.split("=")
        if len(parts) == 2:
            values[parts[0].strip()] = float(parts[1])
    assert abs(values["i(vn)"]) < 1e-9            # leg n: far end open, nothing to ground
    r_leg = 50 * (values["v(ip)"] - values["v(op)"]) / values["v(op)"]
    assert 1.0 < r_leg < 5.0                       # ohm: 20 cm of copper, not a short, not a resistor


def test_pulse_response_matches_fft_of_s21(tmp_path):
    """One 62.5 ps bit with 20 ps edges, in a transient at 1 ps steps, against the inverse FFT of the
    channel's .ac response times the same pulse's spectrum.

    Tolerance: the two share the netlist and differ only by the transient's integration (trapezoidal at
    1 ps steps, an error of order (2 pi f h)^2 / 12, below 1e-3 up to 10 GHz), the delay line's breakpoint
    control (rel=10) and the FFT's 16 ns window and 64 GHz cut (where |S21| is below -60 dB). Held: peak
    within 1 %, the pre-cursor and three post-cursors within 0.005 of the peak, every point within 0.01
    of the peak. A 1 ps shift of the response moves the first post-cursor by about 0.008 of the peak, and
    a factor of 2, a swapped edge or a missing section move it far more.
    """
    fmax, df = 64e9, 62.5e6
    nf = int(round(fmax / df))
    f, h2 = s21(tmp_path, f"lin {nf + 1} 0 {fmax:g}", "acfine")
    h = h2 / 2                                          # Vout,diff / Vsource,diff
    assert f[1] - f[0] == pytest.approx(df)
    spectrum = UI * np.sinc(f * UI) * np.sinc(f * EDGE) * np.exp(-2j * np.pi * f * (T0 + (UI + EDGE) / 2))
    nt = 16384
    full = np.zeros(nt // 2 + 1, complex)
    full[:f.size] = h * spectrum
    y_fft = np.fft.irfft(full, n=nt) * nt * df          # V, for a 1 V differential pulse
    t = np.arange(nt) / (nt * df)

    pwl = f"0 0 {T0} 0 {T0 + EDGE} {{a}} {T0 + UI} {{a}} {T0 + UI + EDGE} 0"
    src = f"Vp sp 0 PWL({pwl.format(a=0.5)})\nVn sn 0 PWL({pwl.format(a=-0.5)})\n"
    deck = channel_deck("tran 1p 4n\nlet y = v(op)-v(on)\nwrdata pulse.txt y", src)
    ngspice.run(deck, tmp_path, "pulse")
    tr = ngspice.read_wrdata(tmp_path / "pulse.txt", ["time", "y"])
    assert tr["time"][-1] == pytest.approx(4e-9)
    keep = t <= 4e-9
    t, y_fft = t[keep], y_fft[keep]
    y_tran = np.interp(t, tr["time"], tr["y"])

    i = int(np.argmax(y_fft))
    peak = y_fft[i]
    assert 1.2e-9 < t[i] < 1.7e-9                        # the line's delay is there
    assert np.max(y_tran) == pytest.approx(peak, rel=0.01)
    for k in (-1, 1, 2, 3):
        at = t[i] + k * UI
        assert abs(np.interp(at, t, y_tran) - np.interp(at, t, y_fft)) < 0.005 * peak, f"cursor {k}"
    assert np.max(np.abs(y_tran - y_fft)) < 0.01 * peak
    # a lossy channel's pulse: a first post-cursor of a good fraction of the main cursor
    assert 0.3 < np.interp(t[i] + UI, t, y_fft) / peak < 0.7


# ---- the bench sources -----------------------------------------------------------------------------------

def run_sources(tmp_path, name, text, nodes, stop, loads=""):
    deck = f"""sources {name}
.param vdd=0.7
{text}{loads}
.control
set wr_vecnames
set wr_singlescale
option numdgt=12
tran 0.5p {stop}
wrdata {name}.txt {' '.join(f'v({n})' for n in nodes)}
quit
.endc
.end
"""
    ngspice.run(deck, tmp_path, name)
    data = ngspice.read_wrdata(tmp_path / f"{name}.txt", ["time"] + [f"v({n})" for n in nodes])
    return data["time"], [data[f"v({n})"] for n in nodes]


def first_crossing(t, v, level, after=0.0, rising=True):
    s = (v - level) if rising else (level - v)
    idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0) & (t[1:] > after))[0]
    assert idx.size, "no crossing"
    k = idx[0]
    return t[k] + (t[k + 1] - t[k]) * (-s[k]) / (s[k + 1] - s[k])


def test_transmitter_levels_and_edges(tmp_path):
    """800 mVppd into 50 ohm a side (100 ohm differential): +-0.4 V differential; edges of 20 ps
    starting at the bit boundaries; the first bit starting at `start`."""
    bits = [1, 1, 0, 1, 0, 0, 0, 1]
    start = 200e-12
    text = sources.transmitter(bits, 16, "tx", "op", "on", start=start)
    t, (vp, vn) = run_sources(tmp_path, "tx", text, ["op", "on"], "900p",
                              loads="Rlp op 0 50\nRln on 0 50")
    vd = vp - vn
    assert np.max(np.abs(vd[t < start])) < 1e-6                 # idle before the first bit
    for k, b in enumerate(bits):
        mid = start + (k + 0.6) * UI                             # after the edge, before the next
        assert np.interp(mid, t, vd) == pytest.approx(0.4 if b else -0.4, abs=2e-3), f"bit {k}"
        assert np.interp(mid, t, vp + vn) == pytest.approx(0.0, abs=2e-3)
    # 0 -> +0.4 at the first boundary: mid-level (0.2 V) 10 ps in; +0.4 -> -0.4 at bit 2: 0 V 10 ps in
    assert first_crossing(t, vd, 0.2, rising=True) == pytest.approx(start + 10e-12, abs=0.5e-12)
    fall = first_crossing(t, vd, 0.0, after=start + 1.5 * UI, rising=False)
    assert fall == pytest.approx(start + 2 * UI + 10e-12, abs=0.5e-12)
    # 10 % to 90 % of the 0.8 V swing of that edge: 16 ps for a 20 ps linear edge
    t90 = first_crossing(t, vd, 0.32, after=start + 1.5 * UI, rising=False)
    t10 = first_crossing(t, vd, -0.32, after=start + 1.5 * UI, rising=False)
    assert t10 - t90 == pytest.approx(16e-12, abs=0.5e-12)


def test_transmitter_rejects_bad_input():
    with pytest.raises(ValueError):
        sources.transmitter([0, 2, 1], 16, "tx", "a", "b")
    with pytest.raises(ValueError):
        sources.transmitter([0, 1], 60, "tx", "a", "b")            # 16.7 ps bits: shorter than an edge
    with pytest.raises(ValueError):
        sources.transmitter([0, 1], 16, "t x", "a", "b")


def test_clocks_quadrature(tmp_path):
    """4 GHz at 16 Gb/s, 0 to vdd, Q 62.5 ps after I, complements opposite, 50 % duty."""
    text = sources.clocks(16, "vdd", "ip", "in", "qp", "qn", 100e-12)
    t, (ip, i_n, qp, qn) = run_sources(tmp_path, "ck", text, ["ip", "in", "qp", "qn"], "1.2n")
    assert np.max(ip) == pytest.approx(0.7, abs=1e-6) and np.min(ip) == pytest.approx(0.0, abs=1e-6)
    r1 = first_crossing(t, ip, 0.35, rising=True)
    r2 = first_crossing(t, ip, 0.35, after=r1 + 1e-12, rising=True)
    f1 = first_crossing(t, ip, 0.35, after=r1, rising=False)
    assert r1 == pytest.approx(110e-12, abs=0.5e-12)
    assert r2 - r1 == pytest.approx(250e-12, abs=0.5e-12)
    assert f1 - r1 == pytest.approx(125e-12, abs=0.5e-12)
    assert first_crossing(t, qp, 0.35, rising=True) - r1 == pytest.approx(62.5e-12, abs=0.5e-12)
    assert first_crossing(t, i_n, 0.35, rising=False) == pytest.approx(r1, abs=0.5e-12)
    assert first_crossing(t, qn, 0.35, rising=False) - r1 == pytest.approx(62.5e-12, abs=0.5e-12)
    assert np.max(np.abs(ip + i_n - 0.7)) < 1e-6


def test_code_levels(tmp_path):
    """Bit k on node prefix+k: 0 or vdd; bits[0] is the LSB."""
    text = sources.code("cs", [1, 0, 1, 1], "cs")
    t, vs = run_sources(tmp_path, "code", text, ["cs0", "cs1", "cs2", "cs3"], "10p",
                        loads="\n".join(f"Rl{k} cs{k} 0 1meg" for k in range(4)))
    expect = [0.7, 0.0, 0.7, 0.7]
    for v, e in zip(vs, expect):
        assert v[-1] == pytest.approx(e * 1e6 / (1e6 + 1e3), abs=1e-6)   # through 1 kohm into 1 Mohm
    with pytest.raises(ValueError):
        sources.code("cs", [1, 0, 3], "cs")


# ---- the runner ------------------------------------------------------------------------------------------

def test_runner_reads_a_divider(tmp_path):
    """Known answer: a 50/50 divider at AC (complex columns) and its .spiceinit of one thread."""
    deck = """divider
V1 a 0 DC 1 AC 1
R1 a b 50
R2 b 0 50
C1 b 0 1p
.control
set wr_vecnames
set wr_singlescale
ac lin 3 0 1g
wrdata div.txt v(b)
quit
.endc
.end
"""
    log = ngspice.run(deck, tmp_path, "div")
    assert "done" in log
    data = ngspice.read_wrdata(tmp_path / "div.txt", ["frequency", "V(b)"])
    f, v = data["frequency"].real, data["V(b)"]
    expect = 1 / (2 + 1j * 2 * np.pi * f * 1e-12 * 50)
    assert np.iscomplexobj(v) and np.allclose(v, expect, rtol=1e-6)
    init = (tmp_path / ".spiceinit").read_text()
    assert "set num_threads=1" in init and "bsimcmg.osdi" in init


def test_runner_raises_on_an_error_line(tmp_path):
    deck = "bad\nV1 a 0 DC 1\nXnope a 0 no_such_subckt\n.control\nop\nquit\n.endc\n.end\n"
    with pytest.raises(NgspiceError):
        ngspice.run(deck, tmp_path, "bad")


def test_runner_raises_on_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(NgspiceError):
        ngspice.read_wrdata(tmp_path / "nothing.txt", ["time"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" time v(a)\n 0.0 1.0\n 1e-12 x\n")
    with pytest.raises(NgspiceError):
        ngspice.read_wrdata(garbled, ["time", "v(a)"])
    ragged = tmp_path / "ragged.txt"
    ragged.write_text(" time v(a)\n 0.0 1.0 5.0 6.0\n")
    with pytest.raises(NgspiceError):
        ngspice.read_wrdata(ragged, ["time", "v(a)"])
    good = tmp_path / "good.txt"
    good.write_text(" time v(a)\n 0.0 1.0\n 1e-12 2.0\n")
    assert list(ngspice.read_wrdata(good, ["v(a)"])["v(a)"]) == [1.0, 2.0]
    with pytest.raises(NgspiceError):
        ngspice.read_wrdata(good, ["v(b)"])


def fake_ngspice(tmp_path, text, code=0):
    script = tmp_path / "fake_ngspice"
    script.write_text(f"#!/bin/sh\ncat <<'EOF'\n{text}\nEOF\nexit {code}\n")
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    return str(script)


@pytest.mark.parametrize("log, code", [
    ("doAnalyses: TRAN:  Timestep too small; time = 1e-9\ntran simulation(s) aborted\nngspice-45 done", 0),
    ("Circuit: cut short\n", 0),                                   # no end-of-run line
    ("ngspice-45 done", 1),                                        # non-zero exit
])
def test_runner_raises_when_the_run_did_not_finish(tmp_path, monkeypatch, log, code):
    """An aborted run can exit 0: the log decides (the ngspice here is a stand-in script)."""
    monkeypatch.setattr(ngspice, "NGSPICE", fake_ngspice(tmp_path, log, code))
    with pytest.raises(NgspiceError):
        ngspice.run("any\n.end\n", tmp_path / "run", "fake")
