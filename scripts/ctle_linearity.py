#!/usr/bin/env python3
"""The CTLE's linearity at the swing that the transmitter gives the pads on long runs: a low-frequency sine.

    .venv/bin/python scripts/ctle_linearity.py [--corner tt] [--wscale W] [--dir FOLDER] [--cells FILE]

Not a sign-off row: a measurement of the CTLE's large-signal behaviour at one corner, against a small-signal
run of the same deck. Two runs, in FOLDER (default build/ctle_linearity/CORNER):

1. The pad swing (swing.cir): the pads' levels after long runs of ones and of zeros, an operating point of
   the bench transmitter's open-circuit level (python/stabaud/sources.py: +-0.4 V a side, 800 mVppd into
   100 ohm) through its 50 ohm a side, the bench channel (benches/channel.spice, LEN_CM, its pads included)
   and rx_term. The transmitter's 100 nF coupling capacitors are left out: a run long against the channel's
   settling and short against their 10 us with the line sees this resistive divider. The swing
   (pad_swing_mvppd) follows the corner through rx_term's 50 x rscale against the transmitter's unscaled
   50 ohm and the channel's DC resistance (2.51 ohm a leg): about 780 mVppd at tt and 836 at ss by that
   divider, and ff's figure (about 716) is made the same way. Without the capacitors the pads' common mode is
   the sources' (near 0 V), not rx_term's; at DC every part here is a resistor, so the difference is not moved.
2. The linearity (ctle_linearity.cir): four copies of the ctle_ac bench's chain (benches/ctle_ac.sp): a
   differential sine source with 50 ohm a side, 150 fF on each pad, rx_term, ctle (circuits/ctle.spice) and on
   its output the nine dt_latch input ports with their references at the output common mode, clocks held low
   (at F_HZ the latches' input capacitance does not matter), and 10 x cw_route a side. The chains are Cs code 0
   and code 15, each at the pad swing of run 1 and at SMALL_MVPPD at the pads (the source's amplitude is set
   from the corner's rscale so that the pads get that swing with 50 ohm a side). At F_HZ the Cs zero of code 15
   (near 0.9 GHz at tt) is far above the fundamental and its first harmonics, so both codes see the DC gain.
   Each run is FREQ periods long: the first SETTLE_PERIODS are left out, the next WINDOW_PERIODS are read
   (resampled on a uniform grid, harmonics by projection over whole periods).

Figures (name=value lines on stdout, nothing else in that form):
    pad_swing_mvppd     the pads' swing on long runs from the transmitter and channel (run 1): the large runs' aim
    in_mvppd            peak-to-peak differential swing at the pads, the large runs (mean of the two codes)
    out_mvppd           peak-to-peak differential swing at the CTLE's output, the large runs (the larger)
    gain_small_db       fundamental out / fundamental in at SMALL_MVPPD, code 15
    gain_large_db       the same at the large swing, code 15
    compression_cs0_db, compression_cs15_db   large-signal gain over small-signal gain (negative: compression)
    compression_db      the worst (most negative) of the two codes
    thd_cs0_pct, thd_cs15_pct   total harmonic distortion of the output's fundamental, 2nd to 7th harmonic
    thd_pct             the worst (largest) of the two codes
    tail_vds_min_mv     the lowest drain voltage of the four tail devices (both stages, both sides) over the
                        window of the large runs (each tail's source is vss): how far the swing takes them
    tail_vdsat_at_min_mv   that tail's saturation voltage (BSIM-CMG's vdssat) at that instant
    tail_margin_min_mv  the least Vds - Vdsat of the four tails over the window of the large runs (negative:
                        a tail in triode at the peaks)

The corner's header is written as sign-off writes it (the process's model card, `.option seed=1`, `.temp`,
`.param vdd` and the corner's parameters from signoff/stabaud.limits.toml); the cells are the leaf netlists of
build/netlist/ (make netlist). Exits 1 with a message on stderr when a run or a measurement fails.
"""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from stabaud import ngspice, sources  # noqa: E402

CELLS = ("rx_term", "ctle_stage", "dt_latch")
CHANNEL = ROOT / "benches" / "channel.spice"

LEN_CM = 20.0           # the specification's channel
SMALL_MVPPD = 10.0      # small-signal reference
F_HZ = 100e6            # low frequency: the CTLE's DC gain at every Cs code
SETTLE_PERIODS = 1
WINDOW_PERIODS = 2
HARMONICS = 7           # THD from the 2nd to the 7th harmonic
TSTEP = 5e-12           # largest step and the uniform grid's step
POINTS_PER_PERIOD = 2000
# (tag, Cs code, swing): "large" at the pad swing of the corner, "small" at SMALL_MVPPD
CHAINS = (("l0", 0, "large"), ("l15", 15, "large"), ("s0", 0, "small"), ("s15", 15, "small"))
LARGE = [tag for tag, _, swing in CHAINS if swing == "large"]


class LinearityError(ValueError):
    """A waveform or run that cannot give a figure."""


# ---- measurements (tests/python/test_ctle_linearity.py)


def resample(t, x, start, periods, f0, points=POINTS_PER_PERIOD):
    """x on a uniform grid of `points` a period over `periods` whole periods of f0 from `start` (endpoint left
    out, so that the grid spans whole periods exactly). The waveform must cover the window."""
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    if t.ndim != 1 or t.shape != x.shape or t.size < 2:
        raise LinearityError(f"waveform of {t.size} times and {x.size} values: needs two or more of each, equal")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(x))):
        raise LinearityError("waveform holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise LinearityError("waveform times do not increase")
    if not (f0 > 0 and periods >= 1 and points >= 16):
        raise LinearityError(f"f0 {f0}, {periods} periods, {points} points a period: out of range")
    stop = start + periods / f0
    if t[0] > start + 1e-15 or t[-1] < stop - 1e-15:
        raise LinearityError(f"waveform covers {t[0]:.4g} to {t[-1]:.4g} s, the window {start:.4g} to {stop:.4g} s")
    grid = start + np.arange(periods * points) / (points * f0)
    return grid, np.interp(grid, t, x)


def harmonics(t, x, f0, start, periods, count=HARMONICS):
    """Amplitudes (peak) of the harmonics 0..count of x over whole periods of f0 from start: index 0 is the
    mean, index k the amplitude of the component at k f0."""
    grid, y = resample(t, x, start, periods, f0)
    phase = 2 * np.pi * f0 * (grid - start)
    amps = [float(np.mean(y))]
    for k in range(1, count + 1):
        c = 2 * np.mean(y * np.exp(-1j * k * phase))
        amps.append(float(abs(c)))
    return np.array(amps)


def thd(amps):
    """Total harmonic distortion: the rms of harmonics 2 and up over the fundamental (a ratio)."""
    amps = np.asarray(amps, dtype=float)
    if amps.size < 3:
        raise LinearityError("THD needs the fundamental and at least one harmonic")
    if not amps[1] > 0:
        raise LinearityError("THD: no fundamental")
    return float(math.sqrt(float(np.sum(amps[2:] ** 2))) / amps[1])


def peak_to_peak(t, x, start, stop):
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    window = (t >= start) & (t <= stop)
    if np.count_nonzero(window) < 2:
        raise LinearityError(f"no samples between {start:.4g} and {stop:.4g} s")
    return float(np.max(x[window]) - np.min(x[window]))


def gain_db(out_amp, in_amp):
    if not (in_amp > 0 and out_amp > 0):
        raise LinearityError(f"gain of {out_amp} over {in_amp}: both must be above 0")
    return 20 * math.log10(out_amp / in_amp)


def worst_compression(by_code):
    """The most negative compression (dB) of {code: dB}: the code that loses the most gain."""
    if not by_code:
        raise LinearityError("no compression to pick the worst of")
    return min(by_code.values())


def worst_thd(by_code):
    """The largest THD of {code: value}."""
    if not by_code:
        raise LinearityError("no THD to pick the worst of")
    return max(by_code.values())


def print_values(log, names):
    """{name: value} of the `name = value` lines that ngspice's print wrote in the log; every name must be
    there, once, as a number."""
    out = {}
    for name in names:
        found = re.findall(rf"(?im)^{re.escape(name)}\s*=\s*(\S+)\s*$", log)
        if len(found) != 1:
            raise LinearityError(f"the log has {len(found)} lines `{name} = value`, not one")
        try:
            out[name] = float(found[0])
        except ValueError:
            raise LinearityError(f"`{name} = {found[0]}` in the log is not a number") from None
        if not math.isfinite(out[name]):
            raise LinearityError(f"`{name} = {found[0]}` in the log is not finite")
    return out


def long_run_swing(levels):
    """The pads' differential swing on long runs: the pads' levels (volts) after a long run of ones
    (ones_p, ones_n) and of zeros (zeros_p, zeros_n); (ones_p - ones_n) - (zeros_p - zeros_n). A swing that
    is not positive (the ones below the zeros: the pads or the runs swapped) is an error."""
    missing = [k for k in ("ones_p", "ones_n", "zeros_p", "zeros_n") if k not in levels]
    if missing:
        raise LinearityError(f"no pad level {', '.join(missing)}")
    high = levels["ones_p"] - levels["ones_n"]
    low = levels["zeros_p"] - levels["zeros_n"]
    if not high > low:
        raise LinearityError(f"the ones' level {high:.4g} V is not above the zeros' {low:.4g} V")
    return high - low


def tail_extremes(vds, vdsat):
    """(least Vds, the Vdsat at that instant, least Vds - Vdsat) over the tails: vds and vdsat map each tail to
    its waveform, all on one time base; the keys must match."""
    if not vds or set(vds) != set(vdsat):
        raise LinearityError(f"tails {sorted(vds)} against saturation voltages of {sorted(vdsat)}")
    low_vds = None
    margin = None
    for name in vds:
        d = np.asarray(vds[name], dtype=float)
        s = np.asarray(vdsat[name], dtype=float)
        if d.size == 0 or d.shape != s.shape or not (np.all(np.isfinite(d)) and np.all(np.isfinite(s))):
            raise LinearityError(f"tail {name}: {d.size} drain voltages and {s.size} saturation voltages")
        k = int(np.argmin(d))
        if low_vds is None or d[k] < low_vds[0]:
            low_vds = (float(d[k]), float(s[k]))
        m = float(np.min(d - s))
        margin = m if margin is None else min(margin, m)
    return low_vds[0], low_vds[1], margin


# ---- the decks


SWING_LEVELS = {"ones_p": "v(po_p)", "ones_n": "v(po_n)", "zeros_p": "v(pz_p)", "zeros_n": "v(pz_n)"}


def swing_deck(header, cells, channel):
    """The pad-swing run: an operating point of two copies of the transmitter's open-circuit level through its
    source resistance (python/stabaud/sources.py), the channel and rx_term, one copy at the ones' level and
    one at the zeros'. The transmitter's coupling capacitors are left out: a long run, long against the
    channel's settling and short against their 10 us with the line, sees the resistive divider."""
    amp = sources.TX_VPPD / 2
    parts = ["* ctle_linearity: the pads' level after long runs of ones and of zeros, transmitter and channel at DC",
             header, cells, channel, "vdd vdd 0 {vdd}"]
    for tag, sign in (("o", 1), ("z", -1)):
        parts += [f"vt{tag}p t{tag}_vp 0 {sign * amp:g}", f"vt{tag}n t{tag}_vn 0 {-sign * amp:g}",
                  f"rt{tag}p t{tag}_vp t{tag}_p {sources.TX_R:g}", f"rt{tag}n t{tag}_vn t{tag}_n {sources.TX_R:g}",
                  f"xch{tag} t{tag}_p t{tag}_n p{tag}_p p{tag}_n channel len_cm={LEN_CM:g}",
                  f"xterm{tag} p{tag}_p p{tag}_n vdd 0 rx_term"]
    parts += [".control", "op", "print " + " ".join(SWING_LEVELS.values()), "echo ctle_linearity swing done",
              ".endc", ".end"]
    return "\n".join(parts) + "\n"


def corner_header(name, folder, wscale=None):
    """The corner's header as sign-off writes it, by scripts/make_model_params.py's corner_entry and write_header
    (in folder/header.spice); an unknown corner is a LinearityError."""
    import importlib.util
    spec = importlib.util.spec_from_file_location("make_model_params", ROOT / "scripts" / "make_model_params.py")
    mmp = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mmp)
    try:
        entry = mmp.corner_entry(name)
    except SystemExit as error:
        raise LinearityError(str(error)) from None
    Path(folder).mkdir(parents=True, exist_ok=True)
    return mmp.write_header(folder, entry, wscale).read_text()


def chain_text(tag, code, mvppd):
    """One chain: source, pads, rx_term, ctle at `code`, the nine latch loads and the route load."""
    # pads' differential amplitude = 2 A x 50 rscale / (50 + 50 rscale): A from the wanted swing at the pads
    amp = f"{{{mvppd / 4000:.6g}*(1+rscale)/rscale}}"
    lines = [f"* ---- chain {tag}: code {code}, {mvppd:g} mVppd at the pads",
             f"vs{tag}p s{tag}p cm{tag} dc 0 sin(0 {amp} {F_HZ:g} 0 0 0)",
             f"vs{tag}n s{tag}n cm{tag} dc 0 sin(0 {amp} {F_HZ:g} 0 0 180)",
             f"rcm{tag} cm{tag} 0 1g",
             f"rs{tag}p s{tag}p p{tag}_p 50", f"rs{tag}n s{tag}n p{tag}_n 50",
             f"cp{tag}p p{tag}_p 0 150f", f"cp{tag}n p{tag}_n 0 150f"]
    for bit in range(4):
        rail = "vdd" if (code >> bit) & 1 else "0"
        lines.append(f"rc{tag}{bit} cs{tag}{bit} {rail} 1k")
    lines += [f"xterm{tag} p{tag}_p p{tag}_n vdd 0 rx_term",
              f"xctle{tag} p{tag}_p p{tag}_n o{tag}_p o{tag}_n cs{tag}0 cs{tag}1 cs{tag}2 cs{tag}3 vdd 0 ctle",
              f"cw{tag}p o{tag}_p 0 {{10*cw_route*wscale*cscale}}",
              f"cw{tag}n o{tag}_n 0 {{10*cw_route*wscale*cscale}}",
              f"rref{tag}p o{tag}_p ref{tag} 100k", f"rref{tag}n o{tag}_n ref{tag} 100k"]
    lines += [f"xl{tag}{k} o{tag}_p o{tag}_n ref{tag} ref{tag} 0 vdd q{tag}{k} qb{tag}{k} vdd 0 dt_latch"
              for k in range(9)]
    return "\n".join(lines) + "\n"


def tails(tag):
    """{tail: (its drain voltage, its vdssat)} of the four tail devices of a chain: NT1 on srcp, NT2 on srcn."""
    return {f"{tag}.{stage}.{dev}": (f"v(xctle{tag}.{stage}.{node})", f"@n.xctle{tag}.{stage}.{dev}[vdssat]")
            for stage in ("x1", "x2") for dev, node in (("nt1", "srcp"), ("nt2", "srcn"))}


def vectors():
    names = []
    for tag, _, _ in CHAINS:
        names += [f"v(p{tag}_p)", f"v(p{tag}_n)", f"v(o{tag}_p)", f"v(o{tag}_n)"]
    for tag in LARGE:
        for vds, vdsat in tails(tag).values():
            names += [vds, vdsat]
    return names


def deck_text(header, cells, ctle, large_mvppd):
    if not large_mvppd > SMALL_MVPPD:
        raise LinearityError(f"a large swing of {large_mvppd} mVppd, not above the small one's {SMALL_MVPPD}")
    stop = (SETTLE_PERIODS + WINDOW_PERIODS) / F_HZ
    swing = {"large": large_mvppd, "small": SMALL_MVPPD}
    parts = [f"* ctle_linearity: the CTLE at a low-frequency sine of {large_mvppd:.4g} and {SMALL_MVPPD:g} mVppd "
             "at the pads", header, cells, ctle, "vdd vdd 0 {vdd}"]
    parts += [chain_text(tag, code, swing[kind]) for tag, code, kind in CHAINS]
    names = " ".join(vectors())
    parts += [f".save {names}", ".control", "set wr_vecnames", "set wr_singlescale",
              f"tran {TSTEP:g} {stop:g} 0 {TSTEP:g}",
              f"wrdata lin.txt {names}", "echo ctle_linearity done", ".endc", ".end"]
    return "\n".join(parts) + "\n"


def measure(data):
    """Figures from the columns of the run ({name: array}, 'time' included)."""
    missing = [name for name in ["time"] + vectors() if name not in data]
    if missing:
        raise LinearityError(f"the run has no column {', '.join(missing)}")
    t = data["time"]
    start = SETTLE_PERIODS / F_HZ
    stop = start + WINDOW_PERIODS / F_HZ
    diff = {}
    amp = {}
    for tag, _, _ in CHAINS:
        for side, node in (("in", "p"), ("out", "o")):
            x = data[f"v({node}{tag}_p)"] - data[f"v({node}{tag}_n)"]
            diff[side, tag] = x
            amp[side, tag] = harmonics(t, x, F_HZ, start, WINDOW_PERIODS)
    gains = {tag: gain_db(amp["out", tag][1], amp["in", tag][1]) for tag, _, _ in CHAINS}
    compression = {code: gains[f"l{code}"] - gains[f"s{code}"] for code in (0, 15)}
    distortion = {code: thd(amp["out", f"l{code}"]) for code in (0, 15)}
    window = (t >= start) & (t <= stop)
    vds, vdsat = {}, {}
    for tag in LARGE:
        for tail, (d, s) in tails(tag).items():
            vds[tail], vdsat[tail] = data[d][window], data[s][window]
    vds_min, vdsat_at_min, margin = tail_extremes(vds, vdsat)
    figures = {
        "in_mvppd": 1e3 * np.mean([peak_to_peak(t, diff["in", tag], start, stop) for tag in LARGE]),
        "out_mvppd": 1e3 * max(peak_to_peak(t, diff["out", tag], start, stop) for tag in LARGE),
        "gain_small_db": gains["s15"],
        "gain_large_db": gains["l15"],
        "compression_cs0_db": compression[0],
        "compression_cs15_db": compression[15],
        "compression_db": worst_compression(compression),
        "thd_cs0_pct": 100 * distortion[0],
        "thd_cs15_pct": 100 * distortion[15],
        "thd_pct": 100 * worst_thd(distortion),
        "tail_vds_min_mv": 1e3 * vds_min,
        "tail_vdsat_at_min_mv": 1e3 * vdsat_at_min,
        "tail_margin_min_mv": 1e3 * margin,
    }
    return figures


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--wscale", type=float, default=None, help="wire loads scaled by this (2: the layout's stand-in)")
    ap.add_argument("--dir", help="run folder (default build/ctle_linearity/CORNER)")
    ap.add_argument("--cells", help="a file with the rx_term, ctle_stage and dt_latch subcircuits "
                                    "(default: their netlists in build/netlist/)")
    args = ap.parse_args()
    try:
        if args.cells:
            path = Path(args.cells)
            if not path.is_file():
                raise LinearityError(f"{path}: no such cells file")
            cells = path.read_text()
        else:
            files = [ROOT / "build" / "netlist" / f"{cell}.spice" for cell in CELLS]
            missing = [str(p.relative_to(ROOT)) for p in files if not p.is_file()]
            if missing:
                raise LinearityError(f"{', '.join(missing)} missing (make netlist)")
            cells = "\n".join(p.read_text() for p in files)
        for cell in CELLS:
            if f".subckt {cell} " not in cells.lower():
                raise LinearityError(f"the cells hold no .subckt {cell}")
        ctle = (ROOT / "circuits" / "ctle.spice").read_text()
        wires = "" if args.wscale is None else f"_wscale{args.wscale:g}"
        folder = Path(args.dir or ROOT / "build" / "ctle_linearity" / f"{args.corner}{wires}")
        if not CHANNEL.is_file():
            raise LinearityError(f"{CHANNEL.relative_to(ROOT)} missing")
        header = corner_header(args.corner, folder, args.wscale)
        log = ngspice.run(swing_deck(header, cells, CHANNEL.read_text()), folder, "swing")
        values = print_values(log, SWING_LEVELS.values())
        swing_mvppd = 1e3 * long_run_swing({k: values[v] for k, v in SWING_LEVELS.items()})
        ngspice.run(deck_text(header, cells, ctle, swing_mvppd), folder, "ctle_linearity")
        data = ngspice.read_wrdata(folder / "lin.txt", ["time"] + vectors())
        figures = {"pad_swing_mvppd": swing_mvppd, **measure(data)}
    except (LinearityError, ngspice.NgspiceError, OSError) as error:
        print(f"ctle_linearity: failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name}={value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
