"""Shared by the model's tests: an independent numpy reckoning of the slicer input from a parameter file.

It re-derives, from the file alone, what model/ must compute: the sampling instants of the four phases
(docs/model.md, section Clocks and sampling instants), the slicer input as the latches see it (section Front end)

    V(t) = xdc + sum_n b_n p(t - n ui) + sum_j g_j(u) prod_{i in mask_j} b_(n* + i - W)
    x(t) = V(t) (1 + sum_l mu((t - t_clk,l) mod 4 ui))

with the pulse and g linear between samples (g held outside its samples), mu linear and periodic, the latches'
threshold T(v) - T(0) at their input for a DAC output v (section Latches), and the DFE-conditioned eye, margins
and error-rate estimate over one whole period of the pattern (PRBS7, 127 bits, against the 4 phases: 508 bits).
"""

import atexit
import importlib.util
import math
import shutil
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]


def synth_set():
    """The synthetic parameter set (model/synth_params.py with its defaults), written once a test process into a
    folder of its own that is removed when the process ends: made by its generator, not committed."""
    spec = importlib.util.spec_from_file_location("synth_params", ROOT / "model" / "synth_params.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    folder = Path(tempfile.mkdtemp(prefix="stabaud_synth_"))
    atexit.register(shutil.rmtree, folder, True)
    path = folder / "model_synth_params.txt"
    module.write(path)
    return path


SYNTH = synth_set()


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


END_ITEMS = ("xdc_cs", "noise_rms_cs", "pi_delay_p", "pi_delay_n", "latch_tsample", "latch_aperture",
             "latch_offset", "dac_step", "dlev_step", "vt_t0_cs", "latch_thr_ref", "latch_thr")
PER_CODE = ("xdc_cs", "noise_rms_cs", "vt_t0_cs")      # end items with a value for each code of drift_cs


def at_share(p, share):
    """The set as the model takes it at a share of the drift ramp (docs/model.md, section Drift ramp): every
    item that has ends linear between its _start and _end items, the corner's own replaced (the front end at
    the codes of drift_cs: their pulses, window products, window centres, xdc and noise)."""
    out = dict(p)
    codes = [int(c) for c in p["drift_cs"]]

    def lerp(name):
        return p[f"{name}_start"] + share * (p[f"{name}_end"] - p[f"{name}_start"])

    for name in END_ITEMS:
        if name in PER_CODE:
            v = p[name].copy()
            v[codes] = lerp(name)
            out[name] = v
        else:
            out[name] = lerp(name)
    for c in codes:
        out[f"pulse_cs{c}"] = lerp(f"pulse_cs{c}")
        out[f"vt_cs{c}"] = lerp(f"vt_cs{c}")
    return out


def cut_ends(path, out, codes=None):
    """A copy of a set with drift ramp ends keeping the ends of `codes` only (None: no ends at all, the
    corner's set); returns out."""
    lines = Path(path).read_text().splitlines()
    items = read(path)
    have = [int(c) for c in items["drift_cs"]]
    kept = []
    for line in lines:
        name = line.split(" ", 1)[0]
        is_end = name.startswith("drift_") or name.endswith("_start") or name.endswith("_end")
        if line.startswith("#") or not is_end:
            kept.append(line)
            continue
        if codes is None:
            continue
        base = name.rsplit("_", 1)[0]
        if name == "drift_cs":
            line = f"drift_cs {len(codes)} " + " ".join(str(c) for c in codes)
        elif base.startswith("pulse_cs") or base.startswith("vt_cs"):
            if int(base[len("pulse_cs" if base.startswith("pulse_cs") else "vt_cs"):]) not in codes:
                continue
        elif base in PER_CODE:
            values = line.split()[2:]
            line = f"{name} {len(codes)} " + " ".join(values[have.index(c)] for c in codes)
        kept.append(line)
    Path(out).write_text("\n".join(kept) + "\n")
    return Path(out)


def instants(p, pii, cycles, j0=400, share=None):
    """Sampling instants of latch cycles j0 .. j0 + cycles - 1, bus order (phase 0..3 of each cycle)."""
    ui = p["ui"][0]
    T = 4 * ui
    if share is not None:
        p = at_share(p, share)
    dp, dn, ts = p["pi_delay_p"], p["pi_delay_n"], p["latch_tsample"][0]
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


def volterra(p, cs, t, bits):
    """The window products' term at instants t, bits launched at n ui: n* = floor((t - s + ui/2) / ui), u = t -
    n* ui - s (s = vt_t0_cs), g_j linear between u_i = -ui/2 + i pulse_dt and held outside, b = 2 bit - 1, a bit
    before bit 0 counting 0 in a product."""
    ui, dt = p["ui"][0], p["pulse_dt"][0]
    w, nu = int(p["fe_win"][0]), int(p["vt_nu"][0])
    masks = [int(m) for m in p["vt_masks"]]
    g = np.asarray(p[f"vt_cs{cs}"]).reshape(len(masks), nu)
    s = p["vt_t0_cs"][cs]
    ns = np.floor((t - s + ui / 2) / ui).astype(int)
    xu = (t - ns * ui - s + ui / 2) / dt
    i = np.clip(np.floor(xu).astype(int), 0, nu - 2)
    f = np.clip(xu - i, 0.0, 1.0)
    b = 2.0 * np.asarray(bits) - 1.0
    out = np.zeros(np.shape(t))
    for j, m in enumerate(masks):
        prod = np.ones(np.shape(t))
        for k in range(2 * w + 1):
            if m >> k & 1:
                n = ns + k - w
                prod = prod * np.where(n >= 0, b[np.clip(n, 0, len(b) - 1)], 0.0)
        out += (g[j, i] + f * (g[j, i + 1] - g[j, i])) * prod
    return out


def slicer_v(p, cs, t, bits):
    """V(t): the pulses' sum and the window products' term."""
    return slicer_x(p, cs, t, bits) + volterra(p, cs, t, bits)


def mu(p, tau):
    """One latch's share of the clock load at tau after its clock's rising crossing: clk_mod linear between its
    samples k pulse_dt, periodic over 4 ui (the sample after the last the first)."""
    ui, dt = p["ui"][0], p["pulse_dt"][0]
    m = np.asarray(p["clk_mod"])
    n, per = m.size, 4 * ui
    tau = np.mod(tau, per)
    xi = tau / dt
    i = np.floor(xi).astype(int)
    last = i >= n - 1
    ic = np.clip(i, 0, n - 2)
    inner = m[ic] + (xi - ic) * (m[ic + 1] - m[ic])
    tail = m[n - 1] + (tau - (n - 1) * dt) / (per - (n - 1) * dt) * (m[0] - m[n - 1])
    return np.where(last, tail, inner)


def clock_factor(p, pii, t, pia=None):
    """1 + sum over the nine latches of mu at instants t, with the clocks of `instants`: the h and l latch of
    phase k on its clock (crossing clock_delay + cki_cross + j 4 ui + its interpolator delay), the adaptive latch
    on pia's data I out_p (pia = pii: phase 0's clock)."""
    dp, dn = p["pi_delay_p"], p["pi_delay_n"]
    piq = (pii + 16) % 64
    base = p["clock_delay"][0] + p["cki_cross"][0]
    f = np.ones(np.shape(t))
    for d in (dp[pii], dp[piq], dn[pii], dn[piq]):
        f += 2 * mu(p, t - base - d)
    return f + mu(p, t - base - dp[pii if pia is None else pia])


def threshold(p, v):
    """A latch's threshold at its input for its DAC output v: T(v) - T(0), T linear between the table's points,
    its last segment extended, odd in v."""
    ref, thr = np.asarray(p["latch_thr_ref"]), np.asarray(p["latch_thr"])
    a = np.abs(np.asarray(v, dtype=float))
    i = np.clip(np.searchsorted(ref, a, side="right") - 1, 0, ref.size - 2)
    out = thr[i] + (a - ref[i]) * (thr[i + 1] - thr[i]) / (ref[i + 1] - ref[i]) - thr[0]
    return np.sign(v) * out


def figures(p, cs, alpha, pii, offset=0.0, share=None, sigma=None):
    """eye, margins (each latch's threshold for its DAC output and its offset: h of a phase after a 1, l after a
    0) and the error-rate estimate over one whole period (127 latch cycles = 508 bits); offset moves every
    instant with its clocks (the clock load's factor that of the unmoved instant); share: at that share of the
    drift ramp (at_share)."""
    if share is not None:
        p = at_share(p, share)
        share = None
    ui = p["ui"][0]
    t = instants(p, pii, 127, share=share) + offset
    t0 = instants(p, pii, 1, share=share)[0]
    bits = prbs7(int(t.max() / ui) + 64)
    x = slicer_v(p, cs, t, bits) * clock_factor(p, pii, t - offset)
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
    ta = float(threshold(p, av))
    off = np.asarray(p["latch_offset"], dtype=float)
    oh, ol = off[2 * phase], off[2 * phase + 1]        # the h and l latch of each decision's phase
    xh, xl = x - oh, x - ol
    out["margin_one_after1_mv"] = 1e3 * (xh[(prev == 1) & (b == 1)].min() - ta)
    out["margin_zero_after1_mv"] = 1e3 * (ta - xh[(prev == 1) & (b == 0)].max())
    out["margin_one_after0_mv"] = 1e3 * (xl[(prev == 0) & (b == 1)].min() + ta)
    out["margin_zero_after0_mv"] = 1e3 * (-ta - xl[(prev == 0) & (b == 0)].max())
    out["alpha_mv"] = 1e3 * av
    out["alpha_thr_mv"] = 1e3 * ta
    # the mean sampling instant against the main cursor of its bit (model_top's sample_phase_ps)
    out["sample_phase_ps"] = 1e12 * float(np.mean(tn - n * ui - tc))
    out["margin_mv"] = min(out[k] for k in ("margin_one_after1_mv", "margin_zero_after1_mv",
                                            "margin_one_after0_mv", "margin_zero_after0_mv"))
    if sigma is not None:
        thr = np.where(prev == 1, ta, -ta)
        s = np.where(b == 1, x - thr, thr - x)
        out["ber_est"] = float(np.mean([0.5 * math.erfc(v / sigma / math.sqrt(2)) for v in s]))
    return out


def with_decision_noise(src, folder, latch_noise=0.6e-3, clock_jitter=0.25e-12):
    """A copy of the parameter set SRC in FOLDER with the decision noise's two items added (latch_noise V rms,
    clock_jitter s rms), as the block runs will write them: for the tests of mode jtol, never committed."""
    path = Path(folder) / (Path(src).stem + "_with_noise.txt")
    lines = Path(src).read_text().rstrip("\n").split("\n")
    at = next(k for k, line in enumerate(lines) if line.startswith("noise_rms_cs "))   # where the block runs put them
    lines[at + 1:at + 1] = [f"latch_noise 1 {latch_noise:g}", f"clock_jitter 1 {clock_jitter:g}"]
    path.write_text("\n".join(lines) + "\n")
    return path
