"""Shared by the model's tests: an independent numpy reckoning of the slicer input from a parameter file.

It re-derives, from the file alone, what model/ must compute: the sampling instants of the four phases
(docs/model.md, section Clocks and sampling instants), x(t) = xdc + sum_n b_n p(t - n ui) with the pulse
linear between samples, and the DFE-conditioned eye, margins and error-rate estimate over one whole period of
the pattern (PRBS7, 127 bits, against the 4 phases: 508 bits).
"""

import math
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
SYNTH = ROOT / "tests" / "cases" / "model_synth_params.txt"


def read(path):
    items = {}
    for line in Path(path).read_text().splitlines():
        if line.startswith("#") or not line.strip():
            continue
        parts = line.split()
        n = int(parts[1])
        assert len(parts) == n + 2, parts[0]
        items[parts[0]] = np.array([float(v) for v in parts[2:]])
    return items


def prbs7(n):
    state, out = 0x7F, []
    for _ in range(n):
        b = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | b) & 0x7F
        out.append(b)
    return np.array(out)


def instants(p, pii, cycles, j0=400, share=None):
    """Sampling instants of latch cycles j0 .. j0 + cycles - 1, bus order (phase 0..3 of each cycle)."""
    ui = p["ui"][0]
    T = 4 * ui
    if share is None:
        dp, dn, ts = p["pi_delay_p"], p["pi_delay_n"], p["latch_tsample"][0]
    else:
        dp = p["pi_delay_p_start"] + share * (p["pi_delay_p_end"] - p["pi_delay_p_start"])
        dn = p["pi_delay_n_start"] + share * (p["pi_delay_n_end"] - p["pi_delay_n_start"])
        ts = p["latch_tsample_start"][0] + share * (p["latch_tsample_end"][0] - p["latch_tsample_start"][0])
    piq = (pii + 16) % 64
    wrap = T if piq < pii else 0.0
    d = [dp[pii], dp[piq] + wrap, dn[pii], dn[piq] + wrap]
    base = p["clock_delay"][0] + p["cki_cross"][0]
    t = [base + j * T + d[k] + ts for j in range(j0, j0 + cycles) for k in range(4)]
    return np.array(t)


def slicer_x(p, cs, t, bits):
    ui, dt = p["ui"][0], p["pulse_dt"][0]
    pulse = p[f"pulse_cs{cs}"]
    x = np.full(t.shape, p["xdc_cs"][cs])
    n_hi = np.floor(t / ui).astype(int)
    span = int(len(pulse) * dt / ui) + 2
    for back in range(span + 1):
        n = n_hi - back
        tau = t - n * ui
        u = tau / dt
        i = np.floor(u).astype(int)
        ok = (n >= 0) & (i >= 0) & (i < len(pulse) - 1)
        ii = np.clip(i, 0, len(pulse) - 2)
        val = pulse[ii] + (u - ii) * (pulse[ii + 1] - pulse[ii])
        x += np.where(ok, (2 * bits[np.clip(n, 0, len(bits) - 1)] - 1) * val, 0.0)
    return x


def figures(p, cs, alpha, pii, offset=0.0, share=None, sigma=None):
    """eye, margins and the error-rate estimate over one whole period (127 latch cycles = 508 bits)."""
    ui = p["ui"][0]
    t = instants(p, pii, 127, share=share) + offset
    t0 = instants(p, pii, 1, share=share)[0]
    bits = prbs7(int(t.max() / ui) + 64)
    x = slicer_x(p, cs, t, bits)
    pulse = p[f"pulse_cs{cs}"]
    tc = np.argmax(pulse) * p["pulse_dt"][0]
    n0 = math.floor((t0 - tc + ui / 2) / ui)
    phase = t0 - n0 * ui - tc
    tn = instants(p, pii, 127, share=share)
    n = np.floor((tn - tc - phase + ui / 2) / ui).astype(int)
    b, prev = bits[n], bits[n - 1]
    out = {}
    eyes = []
    for c in (0, 1):
        eyes.append(x[(prev == c) & (b == 1)].min() - x[(prev == c) & (b == 0)].max())
    out["eye_after0_mv"], out["eye_after1_mv"] = 1e3 * eyes[0], 1e3 * eyes[1]
    out["eye_mv"] = 1e3 * min(eyes)
    phase = np.arange(t.size) % 4
    for k in range(4):
        e = [x[(phase == k) & (prev == c) & (b == 1)].min() - x[(phase == k) & (prev == c) & (b == 0)].max()
             for c in (0, 1)]
        out[f"eye_phase{k}_mv"] = 1e3 * min(e)
    av = alpha * p["dac_step"][0]
    out["margin_one_after1_mv"] = 1e3 * (x[(prev == 1) & (b == 1)].min() - av)
    out["margin_zero_after1_mv"] = 1e3 * (av - x[(prev == 1) & (b == 0)].max())
    out["margin_one_after0_mv"] = 1e3 * (x[(prev == 0) & (b == 1)].min() + av)
    out["margin_zero_after0_mv"] = 1e3 * (-av - x[(prev == 0) & (b == 0)].max())
    out["margin_mv"] = min(out[k] for k in ("margin_one_after1_mv", "margin_zero_after1_mv",
                                            "margin_one_after0_mv", "margin_zero_after0_mv"))
    if sigma is not None:
        thr = np.where(prev == 1, av, -av)
        s = np.where(b == 1, x - thr, thr - x)
        out["ber_est"] = float(np.mean([0.5 * math.erfc(v / sigma / math.sqrt(2)) for v in s]))
    return out


def with_decision_noise(src, folder, latch_noise=0.6e-3, clock_jitter=0.25e-12):
    """A copy of the parameter set SRC in FOLDER with the decision noise's two items added (latch_noise V rms,
    clock_jitter s rms), as the block runs will write them: for the tests of mode jtol, never committed."""
    path = Path(folder) / (Path(src).stem + "_with_noise.txt")
    path.write_text(Path(src).read_text().rstrip("\n") + f"\nlatch_noise 1 {latch_noise:g}\n"
                    f"clock_jitter 1 {clock_jitter:g}\n")
    return path
