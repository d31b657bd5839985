"""The block runs' shared parts: their error, the checks of a series, the noise band and its integral, and the
latch check decks built on the interpolator linearity bench's decks (python/stabaud/pi_decks.py). The block runs
(python/stabaud/blockruns.py) and the sigma runs (python/stabaud/sigma_runs.py) both import them, and
blockruns gives every name again as its own.

    BlockRunError: a block run that failed, or a figure that can't be made from it
    finite(name, values) -> a 1-D float array of at least two finite samples, else BlockRunError
    integrated_noise(freq, density) -> sqrt of the integral of density^2 over the frequencies (trapezoids)
    rewrite(text, old, new, what) -> text with its one `old` replaced (BlockRunError unless it occurs once)
    latch_probe_source, latch_input_sources, latch_thresholds: a latch's input sources and thresholds
    latch_deck(pi_lin, name, header, netlist, period, ports, sources_by_latch, threshold=0.0): the check deck
        at code 0 with each latch's input source replaced (pi_lin: python/stabaud/pi_decks.py or a stand-in)
"""

import math

import numpy as np

NOISE_BAND = (1e6, None)      # Hz, the front end's noise band; None: 3 x the baud rate
LATCH_EDGE = 1e-12            # s, the latch input step's linear ramp


class BlockRunError(RuntimeError):
    """A block run that failed, or a figure that can't be made from it."""


def finite(name, values):
    a = np.asarray(values, dtype=float)
    if a.ndim != 1 or a.size < 2:
        raise BlockRunError(f"{name}: expected a 1-D series of at least two samples")
    if not np.all(np.isfinite(a)):
        raise BlockRunError(f"{name}: NaN or infinite values")
    return a


def integrated_noise(freq, density):
    """sqrt(integral of density^2 df) by the trapezoid rule: density in V/sqrt(Hz) at rising frequencies."""
    f, d = finite("frequency", freq), finite("noise density", np.abs(density))
    if f.size != d.size or np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise BlockRunError("noise: frequencies must rise from above 0, one density each")
    return float(math.sqrt(np.trapezoid(d ** 2, f)))


def rewrite(text, old, new, what):
    if text.count(old) != 1:
        raise BlockRunError(f"the interpolator bench's {what} deck (python/stabaud/pi_decks.py) no longer has `{old}`, "
                            "which the block runs rewrite")
    return text.replace(old, new)


def latch_probe_source(n, probes, lo_first, side="p", gain=1.0):
    """PWL text of latch n's input source (V): lo_first until the first probe; for each probe (t_step, t_back,
    lo, hi) a LATCH_EDGE ramp from lo to hi centred on t_step, hi until t_back, then a ramp to the next
    probe's lo (or back to this one's). side "p": the source v_d<n> of inp (node dp<n>), "n": v_dn<n> of inn
    (node dn<n>); each level times gain (a differential drive gives inp +x/2 and inn -x/2)."""
    if side not in ("p", "n"):
        raise BlockRunError(f"latch {n}: side {side!r}, not p or n")
    points = [(0.0, lo_first)]
    for i, (t_step, t_back, lo, hi) in enumerate(probes):
        if t_step - LATCH_EDGE / 2 <= points[-1][0] or t_back <= t_step + LATCH_EDGE:
            raise BlockRunError(f"latch {n}: probes overlap")
        after = probes[i + 1][2] if i + 1 < len(probes) else lo
        points += [(t_step - LATCH_EDGE / 2, lo), (t_step + LATCH_EDGE / 2, hi), (t_back, hi),
                   (t_back + LATCH_EDGE, after)]
    pairs = " ".join(f"{t:.6e} {v * gain:.6e}" for t, v in points)
    return f"v_d{n} dp{n} dcm pwl({pairs})" if side == "p" else f"v_dn{n} dn{n} dcm pwl({pairs})"


def latch_input_sources(n, probes, lo_first, threshold):
    """The input source text of latch n for a search at `threshold` (V, its refp - refn): at 0 the check deck's
    own single-ended drive (inp = dcm + x, inn = dcm); otherwise a differential one, inp = dcm + x/2 and
    inn = dcm - x/2, as the CTLE drives the slicer input, so that the input's common mode stays at dcm."""
    if not probes:     # a constant level
        if threshold == 0:
            return f"v_d{n} dp{n} dcm {lo_first:.6g}"
        return f"v_d{n} dp{n} dcm {lo_first / 2:.6e}\nv_dn{n} dn{n} dcm {-lo_first / 2:.6e}"
    if threshold == 0:
        return latch_probe_source(n, probes, lo_first)
    return (latch_probe_source(n, probes, lo_first, "p", 0.5) + "\n" +
            latch_probe_source(n, probes, lo_first, "n", -0.5))


def latch_thresholds(threshold, latches):
    """refp - refn of each latch of a search at `threshold` (V): +threshold on the even latches, -threshold on
    the odd ones, as the slice's h latches take the alpha DAC's outputs and its l latches take them swapped."""
    return {n: (threshold if n % 2 == 0 else -threshold) for n in range(latches)}


def latch_deck(pi_lin, name, header, netlist, period, ports, sources_by_latch, threshold=0.0):
    """pi_lin's check deck at code 0 (five real dt_latch on the buffers) with each latch's input source
    replaced, writing v(ck180) and the latches' q after its own vectors to a file of this run's own.
    threshold (V): 0 keeps the deck's refp = refn = dcm and inn = dcm; otherwise latch n's refp and refn are
    dcm + t/2 and dcm - t/2 (t from latch_thresholds) and its inn is node dn<n>, which its sources drive
    (latch_input_sources)."""
    text = pi_lin.code_deck(0, header, netlist, period, ports=ports)
    if threshold != 0:
        for n, t in latch_thresholds(threshold, pi_lin.LATCHES).items():
            clk, clkb = ("ck0", "ck180") if n in pi_lin.CLK_ON_CK0 else ("ck180", "ck0")
            line = pi_lin._latch(n, ports, clk, clkb)[0]
            nodes = {"inp": f"dp{n}", "inn": f"dn{n}", "refp": f"rp{n}", "refn": f"rn{n}", "clk": clk,
                     "clkb": clkb, "q": f"q{n}", "qb": f"qb{n}", "vdd": "vdd", "vss": "vss"}
            wired = f"x_l{n} " + " ".join(nodes[p.lower()] for p in ports) + " dt_latch"
            refs = f"v_rp{n} rp{n} dcm {t / 2:.6e}\nv_rn{n} rn{n} dcm {-t / 2:.6e}"
            text = rewrite(text, line + "\n", wired + "\n" + refs + "\n", "check")
    for n in range(pi_lin.LATCHES):
        text = rewrite(text, f"v_d{n} dp{n} dcm {0.01 if n % 2 == 0 else -0.01}\n", sources_by_latch[n] + "\n",
                        "check")
    vectors = "v(cki_p) v(ck0) v(pio_p) v(pio_n) i(vpi)"
    qs = " ".join(f"v(q{n})" for n in range(pi_lin.LATCHES))
    return rewrite(text, f"wrdata check0.txt {vectors}", f"wrdata {name}.txt {vectors} v(ck180) {qs}", "check")
