"""The data latch's input-referred noise and the latch clock's jitter, from block runs on transistors at one corner.

    run_sigma(runs, env, pi_lin=None) -> (latch_noise V rms, clock_jitter s rms, [details lines])

runs: a blockruns.Runs (its folder, its jobs, its run times); env: blockruns.check_env's. Three runs:

- sigma_tran: the interpolator linearity bench's check deck at code 0 (pi_slice, a clkbuf on each output, five real
  dt_latch on the two buffers as in the slice; python/stabaud/pi_decks.py through block_decks.latch_deck) for
  SETTLE_CYCLES + 1.9 periods, latch 0's input at +LATCH_DV and latch 1's at -LATCH_DV (both on ck0, refp = refn), every node written. From it: ck0's
  first rising mid-supply crossing after the settling cycles and the edge's slope there; and the instant the
  latches' second stage fires after that crossing (fire_instant: where the second stage's differential output,
  outp - outn of latch 0 less that of latch 1, has grown to its input, xa - xb of latch 0 less that of latch 1),
  with the first stage's differential gain there, (xa - xb) per volt of inp - inn.
- sigma_cap: one dt_latch with every node held by an ideal source at latch 0's voltages at the firing instant; an
  AC volt on the source of xa (and, on a second copy, of xb) gives each node's capacitance to everything else
  (node_capacitance). latch_noise = sqrt(kT (1/C_xa + 1/C_xb)) / gain (kt_c_noise).
- sigma_noise<k>: for each node of CLOCK_PATH (the interpolation node to ck0), the transient deck's circuit held
  at that node's own crossing of mid-supply, the latest before the next node's (path_crossings): every node that
  no source sets is tied by a HOLD_L inductor to a source at its transient voltage (a DC short that holds the
  operating point, open over the band), the bench clocks and supplies at their values at that instant, the
  bench's own resistors noise-free; `.noise` at the node (Sparse solver: KLU breaks .noise), integrated from
  edge_band_start (1 / (2 pi^2 tau), tau = vdd / slope: the noise a node gathers while its edge lasts) to 3 x the
  baud rate, over the node's slope there (clock_jitter). clock_jitter is the root sum of squares over the path
  (chain_jitter): each stage's noise taken at its own crossing, as independent.
"""

import math
import re
from pathlib import Path

import numpy as np

from stabaud import block_decks, ngspice, pi_decks, pi_measure

BlockRunError = block_decks.BlockRunError

K_BOLTZMANN = 1.380649e-23    # J/K
LATCH_DV = 2e-3               # V, the differential input of the two gain latches (+ on latch 0, - on latch 1):
                              # small against the 20 mV at which the first stage's gain was seen to stay linear
HOLD_L = 1e6                  # H: 6.3e12 ohm at 1 MHz, the band's lower end, far above any node's impedance
CAP_BAND = (1e9, 1e10)        # Hz, where the held node's admittance is read as a capacitance ...
CAP_POINTS = 3                # ... at this many frequencies, evenly spaced
CAP_SPREAD = 0.05             # the capacitances read at CAP_POINTS frequencies agree within this share, else not a capacitance
NOISE_POINTS_PER_DECADE = 20
SWEEP_BEYOND = 1.5            # the .noise sweep runs to 1.5 x the band's end, so that its points cover the band
TRAN_CYCLES = 1.9             # periods simulated after the settling cycles: one ck0 crossing and its latches
# The path of ck0's rising edge (at pi_slice code 0): the interpolation node xa falling, its inverter ka, the
# pulse NAND pla, the output latch's out_p (pio_p), the clock buffer's two inverters. Each stage's noise is taken
# at its own crossing: at ck0's crossing alone the earlier stages have settled and their noise is not seen.
CLOCK_PATH = ("xpi.xa", "xpi.ka", "xpi.pla", "pio_p", "xbp.mid", "ck0")
GAIN_LATCHES = (0, 1)         # latches of the check deck at +LATCH_DV and -LATCH_DV, both clocked by ck0


# ---------------------------------------------------------------------------------------------- measurements

def kt_c_noise(c_a, c_b, gain, temp_c):
    """Input-referred rms of the first stage's kT/C: sqrt(kT/C_a + kT/C_b) at its two nodes over its differential
    gain (V of xa - xb per V of inp - inn), T the temperature in C."""
    for name, c in (("C_xa", c_a), ("C_xb", c_b)):
        if not (np.isfinite(c) and 0 < c < 1e-11):
            raise BlockRunError(f"latch noise: {name} = {c!r} F is not a node capacitance")
    if not (np.isfinite(gain) and abs(gain) > 0.1):
        raise BlockRunError(f"latch noise: the first stage's gain {gain!r} is not a gain")
    if not (np.isfinite(temp_c) and -100 < temp_c < 250):
        raise BlockRunError(f"latch noise: temperature {temp_c!r} C")
    kt = K_BOLTZMANN * (temp_c + 273.15)
    return float(math.sqrt(kt / c_a + kt / c_b) / abs(gain))


def clock_jitter(noise_rms, slope):
    """rms jitter of a crossing: the node's rms noise voltage over the edge's slope (V/s) there."""
    if not (np.isfinite(noise_rms) and noise_rms > 0):
        raise BlockRunError(f"clock jitter: noise {noise_rms!r} V rms is not a positive rms")
    if not (np.isfinite(slope) and abs(slope) > 1e6):
        raise BlockRunError(f"clock jitter: slope {slope!r} V/s is not an edge")
    return float(noise_rms / abs(slope))


def chain_jitter(parts):
    """The root sum of squares of each crossing's jitter along a clock path (its stages' noise independent)."""
    parts = [float(j) for j in parts]
    if not parts or not all(np.isfinite(j) and j > 0 for j in parts):
        raise BlockRunError(f"clock jitter: the path's parts {parts} are not positive rms values")
    return float(math.sqrt(sum(j * j for j in parts)))


def edge_band_start(slope, vdd):
    """The band's lower end for a node crossing with `slope` (V/s): f = 1 / (2 pi^2 tau), tau = vdd / |slope| the
    edge's duration. Current noise on a node's capacitance, integrated from f up (S / (2 pi f C)^2 df), gives
    S tau / (2 C^2): the variance the node gathers while its edge lasts. The held operating point has the gain
    of the trip point, which the edge passes in tau: counted below f, its noise would gather for longer."""
    if not (np.isfinite(slope) and abs(slope) > 1e6 and np.isfinite(vdd) and vdd > 0):
        raise BlockRunError(f"edge band: slope {slope!r} V/s or supply {vdd!r} V")
    return float(abs(slope) / (2 * math.pi ** 2 * vdd))


def band_rms(freq, density, f_lo, f_hi):
    """sqrt of the integral of density^2 from f_lo to f_hi (trapezoids, the density interpolated on log f at the
    ends); the spectrum must cover the band."""
    f, d = block_decks.finite("frequency", np.real(freq)), block_decks.finite("noise density", np.abs(density))
    if f.size != d.size or np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise BlockRunError("noise: frequencies must rise from above 0, one density each")
    if not (f[0] * (1 - 1e-9) <= f_lo < f_hi <= f[-1] * (1 + 1e-9)):
        raise BlockRunError(f"noise: the band {f_lo:.3g} to {f_hi:.3g} Hz is not inside the spectrum's "
                            f"{f[0]:.3g} to {f[-1]:.3g} Hz")
    inside = (f > f_lo) & (f < f_hi)
    ends = np.interp(np.log([f_lo, f_hi]), np.log(f), d)
    ff = np.r_[f_lo, f[inside], f_hi]
    dd = np.r_[ends[0], d[inside], ends[1]]
    return float(math.sqrt(np.trapezoid(dd ** 2, ff)))


def noise_rms(freq, spectrum, log, name):
    """The rms of a .noise run's output spectrum (block_decks.integrated_noise), checked against the onoise_total
    that its log prints (within 2 %); raises when the log prints none."""
    rms = block_decks.integrated_noise(np.real(freq), np.abs(spectrum))
    total = re.search(r"(?m)^onoise_total\s*=\s*([-+0-9.eE]+)", log)
    if not total:
        raise BlockRunError(f"{name}: the log prints no onoise_total")
    if abs(rms - float(total[1])) > 0.02 * float(total[1]):
        raise BlockRunError(f"{name}: integrated {rms:.4g} V against ngspice's total {float(total[1]):.4g} V")
    return rms


def read_spectrum(folder, name, log):
    """(frequency, density, rms over the whole sweep) of a .noise run's name.txt (onoise_spectrum), its rms checked
    against the log's onoise_total (noise_rms); a missing or garbled file fails."""
    try:
        spec = ngspice.read_wrdata(Path(folder) / f"{name}.txt", ["frequency", "onoise_spectrum"])
    except ngspice.NgspiceError as error:
        raise BlockRunError(str(error)) from None
    freq, density = np.real(spec["frequency"]), np.abs(spec["onoise_spectrum"])
    return freq, density, noise_rms(freq, density, log, name)


def path_crossings(t, v, path, level, t_last, slope_last, period):
    """[(node, instant, slope)] of a clock path's crossings of `level`, the last node's given (t_last,
    slope_last); each earlier node's is its latest crossing (either direction) before the next node's, within
    half a period of it."""
    out = [(path[-1], t_last, slope_last)]
    for node in reversed(path[:-1]):
        if node not in v:
            raise BlockRunError(f"clock path: no waveform of {node}")
        t_next = out[0][1]
        found = [(tc, d) for d in ("rise", "fall") for tc in pi_measure.crossings(t, v[node], level, d)
                 if t_next - period / 2 < tc < t_next]
        if not found:
            raise BlockRunError(f"clock path: {node} does not cross {level:g} V in the half period before "
                                f"{out[0][0]}'s crossing at {t_next * 1e12:.2f} ps")
        tc, d = max(found)
        tk, sk = crossing_slope(t, v[node], level, tc - 1e-15, d)
        out.insert(0, (node, tk, sk))
    return out


def crossing_slope(t, v, level, after, direction="rise"):
    """(instant, slope V/s) of the first crossing of `level` in `direction` after `after`: the instant linear
    between the two samples around it, the slope that of the samples within 1 ps of it (a straight-line fit)."""
    t, v = block_decks.finite("time", t), block_decks.finite("edge", v)
    if t.size != v.size:
        raise BlockRunError("crossing: one value for each time")
    found = pi_measure.crossings(t, v, level, direction)
    found = found[found > after]
    if found.size == 0:
        raise BlockRunError(f"crossing: no {direction} crossing of {level:g} V after {after * 1e12:.1f} ps")
    tc = float(found[0])
    near = np.abs(t - tc) <= 1e-12
    if np.count_nonzero(near) < 2:
        k = int(np.searchsorted(t, tc))
        near = np.zeros(t.size, bool)
        near[max(0, k - 1):k + 1] = True
    slope = float(np.polyfit(t[near] - tc, v[near], 1)[0])
    if (slope > 0) != (direction == "rise"):
        raise BlockRunError(f"crossing at {tc * 1e12:.2f} ps: slope {slope:.4g} V/s against its direction")
    return tc, slope


def fire_instant(t, first, second, after):
    """The first instant after `after` where |second| (the second stage's differential output) has grown to
    |first| (its differential input), linear between samples."""
    t, first, second = (block_decks.finite(n, x) for n, x in (("time", t), ("first stage", first),
                                                             ("second stage", second)))
    if not t.size == first.size == second.size:
        raise BlockRunError("fire instant: one value of each stage for each time")
    d = np.abs(second) - np.abs(first)
    k = np.nonzero((t > after) & (d >= 0))[0]
    if k.size == 0:
        raise BlockRunError(f"fire instant: the second stage never outgrows the first after {after * 1e12:.1f} ps")
    k = int(k[0])
    if k == 0 or t[k - 1] <= after:
        raise BlockRunError("fire instant: the second stage leads the first already at the clock's crossing")
    return float(t[k - 1] + (t[k] - t[k - 1]) * (-d[k - 1]) / (d[k] - d[k - 1]))


def node_capacitance(freq, current, v_ac=1.0):
    """A node's capacitance from an AC run that drives it with v_ac volts from an ideal source: the current into
    the node is minus the source's i(v), C = Im(-i) / (2 pi f v_ac) at each frequency; they must agree within
    CAP_SPREAD (else the admittance is not a capacitance). Returns their mean."""
    f = block_decks.finite("frequency", np.real(freq))
    i = np.asarray(current, dtype=complex)
    if i.shape != f.shape or not np.all(np.isfinite(i)):
        raise BlockRunError("capacitance: one finite current for each frequency")
    c = -np.imag(i) / (2 * np.pi * f * v_ac)
    if not np.all(c > 0):
        raise BlockRunError(f"capacitance: the node's susceptance is not capacitive ({c})")
    if np.ptp(c) > CAP_SPREAD * np.mean(c):
        raise BlockRunError(f"capacitance: {', '.join(f'{x * 1e15:.3f}' for x in c)} fF at "
                            f"{', '.join(f'{x:.3g}' for x in f)} Hz differ by more than {CAP_SPREAD:.0%}")
    return float(np.mean(c))


# ---------------------------------------------------------------------------------------------- decks

_ELEMENT_NODES = {"n": 4, "m": 4, "c": 2, "r": 2, "l": 2, "v": 2, "i": 2, "d": 2}


def element_nodes(line):
    """The nodes of one element line (N/M devices four, C R L V I D two); None for other lines."""
    words = line.split()
    if not words or words[0][0].lower() not in _ELEMENT_NODES:
        return None
    count = _ELEMENT_NODES[words[0][0].lower()]
    if len(words) < count + 2:
        raise BlockRunError(f"element line `{line.strip()}`: fewer nodes than its kind has")
    return words[1:1 + count]


def subckt_body(text, cell):
    """(ports, element lines) of .subckt cell in a netlist's text."""
    m = re.search(rf"(?ims)^\s*\.subckt\s+{re.escape(cell)}\s+([^\n]*)\n(.*?)^\s*\.ends", text)
    if not m:
        raise BlockRunError(f"netlist: no .subckt {cell}")
    ports = [w for w in m[1].split() if "=" not in w]
    lines = [ln for ln in m[2].splitlines() if ln.strip() and not ln.lstrip().startswith(("*", "."))]
    if any(ln.lstrip().startswith("+") for ln in lines):
        raise BlockRunError(f"netlist: .subckt {cell} has continuation lines, which this module does not join")
    return ports, lines


def internal_nodes(text, cell):
    """The nodes of .subckt cell that are not its ports, in the order they appear."""
    ports, lines = subckt_body(text, cell)
    seen = []
    for ln in lines:
        nodes = element_nodes(ln)
        if nodes is None:
            raise BlockRunError(f".subckt {cell}: an element this module does not know: `{ln.strip()}`")
        for n in nodes:
            if n.lower() not in {p.lower() for p in ports} and n not in ("0",) and n not in seen:
                seen.append(n)
    return seen


def _top_lines(deck):
    """The deck's element lines above its .control section."""
    head = deck.split("\n.control", 1)[0]
    return [ln for ln in head.splitlines() if ln.strip() and not ln.lstrip().startswith(("*", ".", "+"))]


def deck_nodes(deck, text):
    """(held, sourced): every node of the deck's circuit, the subcircuits' internal ones by their dotted names;
    sourced the nodes that a voltage source sets (they are not held), held the others."""
    held, sourced = [], []
    for ln in _top_lines(deck):
        words = ln.split()
        if words[0][0].lower() == "x":
            cell = words[-1]
            ports, _ = subckt_body(text, cell)
            for n in words[1:1 + len(ports)] + [f"{words[0]}.{m}" for m in internal_nodes(text, cell)]:
                if n != "0" and n not in held:
                    held.append(n)
            continue
        nodes = element_nodes(ln)
        if nodes is None:
            raise BlockRunError(f"deck: an element this module does not know: `{ln.strip()}`")
        for n in nodes:
            if n != "0" and n not in held:
                held.append(n)
        if words[0][0].lower() == "v":
            sourced += [n for n in nodes if n != "0"]
    return [n for n in held if n not in sourced], [n for n in held if n in sourced]


def tran_deck(pi_lin, header, netlist, period, ports, text):
    """The check deck (block_decks.latch_deck: code 0, five real latches) with latch 0 at +LATCH_DV and latch 1 at
    -LATCH_DV, the others as the check deck has them, run for SETTLE_CYCLES + TRAN_CYCLES periods, every node
    written to sigma_tran.txt. Returns (deck, nodes written)."""
    levels = {n: (0.01 if n % 2 == 0 else -0.01) for n in range(pi_lin.LATCHES)}
    levels[GAIN_LATCHES[0]], levels[GAIN_LATCHES[1]] = LATCH_DV, -LATCH_DV
    for n in GAIN_LATCHES:
        if n not in pi_lin.CLK_ON_CK0:
            raise BlockRunError(f"the check deck's latch {n} is not clocked by ck0")
    srcs = {n: block_decks.latch_input_sources(n, [], levels[n], 0.0) for n in levels}
    deck = block_decks.latch_deck(pi_lin, "sigma_tran", header, netlist, period, ports, srcs)
    stop = (pi_lin.SETTLE_CYCLES + pi_lin.MEASURE_CYCLES + 0.9) * period
    deck = block_decks.rewrite(deck, f" {stop:.6e} uic", f" {(pi_lin.SETTLE_CYCLES + TRAN_CYCLES) * period:.6e} uic",
                              "check")
    held, sourced = deck_nodes(deck, text)
    nodes = held + sourced
    deck = re.sub(r"(?m)^wrdata sigma_tran\.txt [^\n]*$",
                  "wrdata sigma_tran.txt " + " ".join(f"v({n})" for n in nodes), deck)
    return deck, nodes


def held_deck(deck, values, held, noise_from, band, node="ck0", name="sigma_noise"):
    """The transient deck's circuit held at one instant for `.noise` at v(node): every PWL or PULSE source at its
    value then (values: {node: V}), each node of `held` tied by HOLD_L to a source at its value, the top-level
    resistors noise-free (the bench's sources and code pins), noise_from's source given AC 1."""
    head = deck.split("\n.control", 1)[0]
    out = []
    for ln in head.splitlines():
        words = ln.split()
        if words and words[0][0].lower() == "v" and re.search(r"(?i)\b(pwl|pulse)\s*\(", ln):
            p, n = words[1], words[2]
            v = values[p] - (0.0 if n == "0" else values[n])
            ln = f"{words[0]} {p} {n} DC {v:.9g}" + (" AC 1" if words[0].lower() == noise_from else "")
        elif words and words[0][0].lower() == "r" and element_nodes(ln) is not None:
            ln = ln + " noisy=0"
        elif words and words[0].lower() == ".tran":
            continue
        out.append(ln)
    if not any(ln.split()[:1] and ln.split()[0].lower() == noise_from and " AC 1" in ln for ln in out):
        raise BlockRunError(f"held deck: no PWL or PULSE source {noise_from} for the noise's input")
    out.append("* every other node held at the instant's voltage: a DC short to a source, open over the band")
    for k, tied in enumerate(held):
        out.append(f"vhold{k} hold{k} 0 DC {values[tied]:.9g}")
        out.append(f"lhold{k} hold{k} {tied} {HOLD_L:g}")
    decades = math.log10(band[1] / band[0])
    out += ["* Sparse, not KLU: KLU breaks .noise", ".option sparse",
            f".noise v({node}) {noise_from} dec {NOISE_POINTS_PER_DECADE} {band[0]:.6g} {band[1] * SWEEP_BEYOND:.6g}",
            ".control", "run", "set wr_singlescale", "set wr_vecnames", "option numdgt=10", "setplot noise1",
            f"wrdata {name}.txt onoise_spectrum", "setplot noise2", "print onoise_total", ".endc", ".end"]
    if decades <= 0:
        raise BlockRunError(f"noise band {band}: not rising")
    return "\n".join(out) + "\n"


def cap_deck(header, netlist, ports, internal, values):
    """Two dt_latch copies with every node held by an ideal source at `values` ({node of the latch: V}); AC 1 on
    the source of xa in copy a and of xb in copy b."""
    lines = ["* Stabaud sigma runs: dt_latch's first-stage node capacitances at the firing instant",
             f'.include "{header}"', f'.include "{netlist}"']
    for copy, node in (("a", "xa"), ("b", "xb")):
        inst = f"xc{copy}"
        pins = [f"{copy}_{p}" for p in ports]
        lines.append(f"{inst} {' '.join(pins)} dt_latch")
        for p, pin in zip(ports, pins):
            lines.append(f"vp{copy}_{p} {pin} 0 DC {values[p]:.9g}")
        for m in internal:
            ac = " AC 1" if m == node else ""
            lines.append(f"vi{copy}_{m} {inst}.{m} 0 DC {values[m]:.9g}{ac}")
    lines += [".option sparse", ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
              f"ac lin {CAP_POINTS} {CAP_BAND[0]:.6g} {CAP_BAND[1]:.6g}",
              "wrdata sigma_cap.txt i(via_xa) i(vib_xb)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------------------------- runs

def run_sigma(runs, env, pi_lin=None):
    """The three runs at env's corner in runs' folder: (latch_noise, clock_jitter, details lines)."""
    pi_lin = pi_lin or pi_decks
    text = pi_lin.netlist_text(env["netlist"])
    ports = pi_lin.subckt_ports(text, "dt_latch")
    if ports is None:
        raise BlockRunError(f"{env['netlist']} holds no .subckt dt_latch")
    missing = [n for n in ("xa", "xb", "outp", "outn") if n not in internal_nodes(text, "dt_latch")]
    if missing:
        raise BlockRunError(f"dt_latch has no internal node {', '.join(missing)} (its first and second stage)")
    vdd, period = env["vdd"], 4e-9 / env["gbps"]
    deck, nodes = tran_deck(pi_lin, str(env["header"]), str(env["netlist"]), period, ports, text)
    wave = runs.wave(deck, "sigma_tran", "sigma_tran.txt", ["time"] + [f"v({n})" for n in nodes])
    t = np.asarray(wave["time"], float)
    v = {n: np.asarray(wave[f"v({n})"], float) for n in nodes}
    # the edge
    t_cross, slope = crossing_slope(t, v["ck0"], vdd / 2, pi_lin.SETTLE_CYCLES * period)
    # the latches' first-stage gain where their second stage fires
    a, b = (f"x_l{n}" for n in GAIN_LATCHES)
    first = (v[f"{a}.xa"] - v[f"{a}.xb"]) - (v[f"{b}.xa"] - v[f"{b}.xb"])
    second = (v[f"{a}.outp"] - v[f"{a}.outn"]) - (v[f"{b}.outp"] - v[f"{b}.outn"])
    t_fire = fire_instant(t, first, second, t_cross)
    if t_fire - t_cross > period / 2:
        raise BlockRunError(f"latch: the second stage fires {(t_fire - t_cross) * 1e12:.1f} ps after the clock")
    gain = float(np.interp(t_fire, t, first)) / (2 * LATCH_DV)
    at_fire = {n: float(np.interp(t_fire, t, v[f"{a}.{n}"])) for n in internal_nodes(text, "dt_latch")}
    port_nodes = dict(zip([p.lower() for p in ports], _instance_pins(deck, a)))
    at_fire.update({p: float(np.interp(t_fire, t, v[port_nodes[p.lower()]]))
                    if port_nodes[p.lower()] != "0" else 0.0 for p in ports})
    # the capacitances
    cap = cap_deck(env["header"], env["netlist"], ports, internal_nodes(text, "dt_latch"), at_fire)
    runs.spice(cap, "sigma_cap")
    try:
        got = ngspice.read_wrdata(runs.folder / "sigma_cap.txt", ["frequency", "i(via_xa)", "i(vib_xb)"])
    except ngspice.NgspiceError as error:
        raise BlockRunError(str(error)) from None
    c_a = node_capacitance(got["frequency"], got["i(via_xa)"])
    c_b = node_capacitance(got["frequency"], got["i(vib_xb)"])
    latch_noise = kt_c_noise(c_a, c_b, gain, env["temp"])
    # the clock's noise at each crossing of its path, each held at its own instant
    band = (block_decks.NOISE_BAND[0], block_decks.NOISE_BAND[1] or 3 * env["gbps"] * 1e9)
    held, _ = deck_nodes(deck, text)
    edges = path_crossings(t, v, CLOCK_PATH, vdd / 2, t_cross, slope, period)
    parts = []
    for k, (node, t_k, slope_k) in enumerate(edges):
        values = {n: float(np.interp(t_k, t, v[n])) for n in nodes}
        name = f"sigma_noise{k}"
        log = runs.spice(held_deck(deck, values, held, "vip", band, node, name), name)
        freq, density, _ = read_spectrum(runs.folder, name, log)
        full = band_rms(freq, density, band[0], band[1])
        f_lo = edge_band_start(slope_k, vdd)
        rms = band_rms(freq, density, f_lo, band[1])
        parts.append((node, t_k, slope_k, rms, clock_jitter(rms, slope_k), f_lo, full))
    jitter = chain_jitter([p[4] for p in parts])
    spent = sum(seconds for name, seconds in runs.times.items() if name.startswith("sigma_"))
    details = [
        f"latch noise: the second stage fires {(t_fire - t_cross) * 1e12:.2f} ps after ck0's crossing (its "
        f"differential output grown to its input); first-stage gain there {abs(gain):.3f} (inputs +-{LATCH_DV * 1e3:g} "
        f"mV); node capacitances at that instant C_xa {c_a * 1e15:.3f} fF, C_xb {c_b * 1e15:.3f} fF (AC from "
        f"{CAP_BAND[0]:.3g} to {CAP_BAND[1]:.3g} Hz, every node held); kT/C over the gain at {env['temp']:g} C: "
        f"latch_noise {latch_noise * 1e6:.2f} uV rms",
        f"clock jitter at ck0's rising crossing at {t_cross * 1e12:.2f} ps (code 0, five real latches), the root sum "
        f"of squares of each crossing of its path, .noise at the node held at its own crossing (run from "
        f"{band[0]:.3g} Hz) integrated from 1/(2 pi^2 tau), tau = vdd/slope, to {band[1]:.3g} Hz, over its slope: " +
        "; ".join(f"{p[0]} at {(p[1] - t_cross) * 1e12:+.2f} ps, band from {p[5]:.3g} Hz: {p[3] * 1e3:.4f} mV rms "
                  f"({p[6] * 1e3:.4f} mV from {band[0]:.3g} Hz) over {abs(p[2]) * 1e-9:.3f} mV/ps = {p[4] * 1e15:.1f} fs"
                  for p in parts) +
        f": clock_jitter {jitter * 1e15:.1f} fs rms",
        f"sigma runs: {spent:.1f} s (the wall time of each run, summed; one ngspice thread each)",
    ]
    return latch_noise, jitter, details


def _instance_pins(deck, inst):
    for ln in _top_lines(deck):
        words = ln.split()
        if words[0].lower() == inst.lower():
            return words[1:-1]
    raise BlockRunError(f"deck: no instance {inst}")
