#!/usr/bin/env python3
"""Choose the lane's codes by a sweep at the typical corner and write tests/cases/lane_codes.toml.

These were the codes that the transistor lane ran with before the logic found them on the model; nothing reads
the file now (the lane bench takes its codes from the logic trained on the model): it records the sweep. The sweep, on the schematic netlists of build/netlist/ (make netlist):

1. The front end (transmitter, channel, rx_term, ctle, and the nine dt_latch loads with their route loads as
   in rx_slice, clocked by the bench clocks and referenced by an rdac7) runs once for each Cs code, 0..15,
   sending PRBS7 (python/stabaud/lane_deck.py, front_end_deck).
2. From each run's slicer input v(slp) - v(sln), sampled at t = s UI + tau for the bits s sent after the
   first SETTLE_BITS (one PRBS7 period, so every 7-bit history is there), tau scanned in STEP_PS steps over
   the channel's delay and a bit: the DFE-conditioned inner eye (python/stabaud/measure.py) at each tau. The
   sampling phase of a code is the tau whose eye, at its worst within +-GUARD_PS (one interpolator step and a
   bit), is largest; alpha is the 2 mV code that centres the +alpha and -alpha thresholds in the two
   conditioned eyes there (the largest worst margin of the four).
3. Cs is the code with the largest guarded eye; alpha its alpha.
4. The phase is turned into a pii code by one full-lane run (benches/lane.py's transistor lane) at a trial
   code: the measured rising crossings of the latch clock ck0 give the trial code's phase, and pii moves
   from it by the difference at 3.90625 ps a code (250 ps / 64; a higher code is a later phase). piq is
   pii + 16 (mod 64), pia = pii; dlev and dlev_neg stay 0.

Usage (from the project's root):

    .venv/bin/python scripts/sweep_codes.py [--dir build/sweep_codes] [--netlist FILE] [--trial-pii 0]

It prints the table and writes it, with the runs it came from, into the codes file's header. At most two
ngspice runs at once, one thread each.
"""

import argparse
import datetime
import json
import math
import os
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.append(str(ROOT / "python"))
sys.path.append(str(ROOT / "benches"))

from stabaud import lane_deck, measure, ngspice, prbs  # noqa: E402

import lane  # noqa: E402

CODES_FILE = ROOT / "tests" / "cases" / "lane_codes.toml"
LIMITS = ROOT / "signoff" / "stabaud.limits.toml"
CONFIG = ROOT / "signoff" / "stabaud.toml"

SETTLE_BITS = 64
EYE_BITS = 127           # one PRBS7 period after settling
MAX_DELAY_UI = 48        # tau scanned from 0 to this many bits (the channel is about 21)
STEP_PS = 0.5
GUARD_PS = 5.0           # the eye is taken at its worst within +-GUARD_PS of the phase
PI_STEP_PS = 250.0 / 64
RUN_STEP = 1e-12
PARALLEL = 2


def corner(name="tt"):
    with open(LIMITS, "rb") as f:
        limits = tomllib.load(f)
    for entry in limits["corner"]:
        if entry["name"] == name:
            return entry
    raise SystemExit(f"sweep: no corner {name} in {LIMITS}")


def write_header(folder, entry):
    pdk = ngspice.pdk_root()
    lines = [f".include {pdk}/asap7/models/ngspice/7nm_{entry['process'].upper()}.pm", ".option seed=1",
             f".temp {entry['temp']}", f".param vdd={entry['vdd']}"]
    lines += [f".param {key}={value}" for key, value in entry["params"].items()]
    path = Path(folder) / "header.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def write_netlist(folder):
    with open(CONFIG, "rb") as f:
        cells = tomllib.load(f)["library"]["cells"]
    missing = [c for c in cells if not (ROOT / "build" / "netlist" / f"{c}.spice").is_file()]
    if missing:
        raise SystemExit(f"sweep: build/netlist/ lacks {', '.join(missing)} (make netlist)")
    path = Path(folder) / "cells.spice"
    path.write_text("\n".join((ROOT / "build" / "netlist" / f"{c}.spice").read_text() for c in cells))
    return path, cells


def front_end(parts, cs, alpha, vdd, gbps, folder):
    ui = 1e-9 / gbps
    n = SETTLE_BITS + EYE_BITS + MAX_DELAY_UI + 8
    bits = prbs.prbs7(n)
    run = lane_deck.Run(gbps=gbps, vdd=vdd, stop=n * ui, step=RUN_STEP, wrdata=f"fe_cs{cs}.txt")
    deck = lane_deck.front_end_deck(parts, cs, alpha, bits, run)
    ngspice.run(deck, folder, f"fe_cs{cs}", timeout_s=3600)
    wave = ngspice.read_wrdata(Path(folder) / run.wrdata, ["time", *lane_deck.front_end_vectors()])
    t = np.asarray(wave["time"])
    if t[-1] < run.stop * (1 - 1e-6):
        raise SystemExit(f"sweep: fe_cs{cs} stopped at {t[-1]:.4g} s")
    return np.asarray(bits, dtype=np.int8), t, np.asarray(wave["v(slp)"]) - np.asarray(wave["v(sln)"])


def eye_scan(bits, t, x, gbps):
    """The conditioned eye (V) at each tau of the scan: samples at s UI + tau for s in the eye window."""
    ui = 1e-9 / gbps
    s = np.arange(SETTLE_BITS, SETTLE_BITS + EYE_BITS)
    taus = np.arange(0.0, MAX_DELAY_UI * ui, STEP_PS * 1e-12)
    heights = np.empty(taus.size)
    for k, tau in enumerate(taus):
        heights[k] = measure.conditioned_eye(measure.sample(t, x, s * ui + tau), bits[s], bits[s - 1]).height
    return taus, heights


def best_phase(taus, heights):
    """The tau whose worst eye within +-GUARD_PS is the largest; (tau, guarded eye, eye there)."""
    w = int(round(GUARD_PS / STEP_PS))
    guarded = np.array([heights[max(0, k - w):k + w + 1].min() for k in range(heights.size)])
    k = int(np.argmax(guarded))
    return taus[k], guarded[k], heights[k]


def best_alpha(bits, t, x, tau, gbps):
    """The alpha code (2 mV a step of the DAC's output, taken here as the threshold at the latch's input) with the
    largest worst margin of the four thresholds at tau."""
    ui = 1e-9 / gbps
    s = np.arange(SETTLE_BITS, SETTLE_BITS + EYE_BITS)
    v = measure.sample(t, x, s * ui + tau)
    b, p = bits[s], bits[s - 1]
    lo1, hi1 = v[(p == 1) & (b == 1)].min(), v[(p == 1) & (b == 0)].max()
    lo0, hi0 = v[(p == 0) & (b == 1)].min(), v[(p == 0) & (b == 0)].max()
    best = None
    for code in range(128):
        a = 2e-3 * code
        margin = min(lo1 - a, a - hi1, lo0 + a, -a - hi0)
        if best is None or margin > best[1]:
            best = (code, margin)
    return best


def circular_phase(times, ui):
    """The mean of times modulo ui, on the circle (s, in [0, ui))."""
    angle = 2 * np.pi * (np.asarray(times) % ui) / ui
    return (np.angle(np.mean(np.exp(1j * angle))) % (2 * np.pi)) * ui / (2 * np.pi)


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--dir", default=str(ROOT / "build" / "sweep_codes"))
    ap.add_argument("--netlist", help="leaf netlists to use instead of build/netlist/ (one file)")
    ap.add_argument("--trial-pii", type=int, default=0)
    ap.add_argument("--codes", type=lambda s: [int(c) for c in s.split(",")], default=list(range(16)),
                    help="Cs codes to sweep (default 0..15)")
    ap.add_argument("--out", default=str(CODES_FILE))
    ap.add_argument("--reuse-front-end", action="store_true",
                    help="take the front-end table from an earlier sweep in --dir (front_end_table.json)")
    args = ap.parse_args()

    folder = Path(args.dir).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    entry = corner("tt")
    vdd, gbps = float(entry["vdd"]), float(entry["params"]["gbps"])
    ui = 1e-9 / gbps
    header = write_header(folder, entry)
    if args.netlist:
        netlist, source = Path(args.netlist).resolve(), f"the netlists in {args.netlist}"
    else:
        netlist, cells = write_netlist(folder)
        source = "the schematic netlists of build/netlist/ (" + ", ".join(cells) + ")"
    parts = lane.project_parts(header, netlist)

    # ---- 1, 2: the front end at each Cs code
    alpha_trial = 20
    def one(cs):
        bits, t, x = front_end(parts, cs, alpha_trial, vdd, gbps, folder)
        taus, heights = eye_scan(bits, t, x, gbps)
        tau, guarded, height = best_phase(taus, heights)
        code, margin = best_alpha(bits, t, x, tau, gbps)
        np.savetxt(folder / f"scan_cs{cs}.txt", np.column_stack([taus * 1e12, heights * 1e3]),
                   header="tau_ps eye_mv", fmt="%.4f")
        return {"cs": cs, "tau_ps": tau * 1e12, "phase_ps": (tau % ui) * 1e12, "eye_mv": height * 1e3,
                "guarded_eye_mv": guarded * 1e3, "alpha": code, "alpha_margin_mv": margin * 1e3}
    saved = folder / "front_end_table.json"
    if args.reuse_front_end:
        table = [r for r in json.loads(saved.read_text()) if r["cs"] in args.codes]
    else:
        with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
            table = list(pool.map(one, args.codes))
        saved.write_text(json.dumps(table, indent=1) + "\n")

    head = f"{'cs':>3} {'tau_ps':>8} {'phase_ps':>8} {'eye_mv':>7} {'guarded_mv':>10} {'alpha':>5} {'margin_mv':>9}"
    rows = [f"{r['cs']:>3} {r['tau_ps']:>8.1f} {r['phase_ps']:>8.1f} {r['eye_mv']:>7.1f} "
            f"{r['guarded_eye_mv']:>10.1f} {r['alpha']:>5} {r['alpha_margin_mv']:>9.1f}" for r in table]
    print(head)
    print("\n".join(rows))
    best = max(table, key=lambda r: r["guarded_eye_mv"])

    # ---- 4: the trial lane run, for the phase of ck0 at a known code
    trial = {"cs": best["cs"], "alpha": best["alpha"], "dlev": 0, "dlev_neg": 0,
             "pii": args.trial_pii, "piq": (args.trial_pii + 16) % 64, "pia": args.trial_pii}
    lane_dir = folder / "trial_lane"
    lane_dir.mkdir(exist_ok=True)
    env = {"header": header, "netlist": netlist, "dir": lane_dir, "corner": "tt", "vdd": vdd, "gbps": gbps,
           "wscale": float(entry["params"]["wscale"])}
    figures = lane.transistor_lane(env, trial, parts)
    summary = json.loads((lane_dir / "lane_summary.json").read_text())
    ck0 = np.asarray(summary["sample_times_s"]["ck0"])
    trial_phase = circular_phase(ck0, ui)
    delta = (best["phase_ps"] * 1e-12 - trial_phase + ui / 2) % ui - ui / 2
    steps = int(round(delta * 1e12 / PI_STEP_PS))
    pii = (args.trial_pii + steps) % 64
    codes = {"cs": best["cs"], "alpha": best["alpha"], "dlev": 0, "dlev_neg": 0,
             "pii": pii, "piq": (pii + 16) % 64, "pia": pii}
    lane_deck.check_codes(codes)
    trial_lines = [f"trial lane at cs {best['cs']}, alpha {best['alpha']}, pii {args.trial_pii}: ck0 crosses at "
                   f"{trial_phase * 1e12:.1f} ps (mod {ui * 1e12:g} ps); the chosen phase {best['phase_ps']:.1f} ps "
                   f"is {delta * 1e12:+.1f} ps away, {steps:+d} codes -> pii {pii}",
                   "trial lane figures: " + ", ".join(f"{k} {v:.4g}" if isinstance(v, float) else f"{k} {v}"
                                                      for k, v in figures.items())]
    print("\n".join(trial_lines))

    stamp = datetime.date.today().isoformat()
    text = [
        "# The lane's codes from a sweep of the transistor front end at tt: a record, read by nothing (the lane bench "
        "takes its codes from the logic trained on the model).",
        f"# Generated by scripts/sweep_codes.py on {stamp}; do not edit by hand, run it again.",
        f"# Runs: the front end (transmitter, channel, rx_term, ctle, nine dt_latch loads, rdac7) at tt "
        f"({vdd} V, {entry['temp']} C), PRBS7 at {gbps:g} Gb/s,",
        f"# one run for each Cs code, on {source};",
        f"# eye = DFE-conditioned inner eye over the {EYE_BITS} bits after the first {SETTLE_BITS}, "
        f"guarded = its worst within +-{GUARD_PS:g} ps of the phase;",
        f"# alpha (2 mV a step) centres the thresholds at that phase. Cs = the largest guarded eye.",
        "#",
        "# " + head,
        *("# " + row for row in rows),
        "#",
        *("# " + line for line in trial_lines),
        f"cs = {codes['cs']}",
        f"alpha = {codes['alpha']}",
        f"dlev = {codes['dlev']}",
        f"dlev_neg = {codes['dlev_neg']}",
        f"pii = {codes['pii']}",
        f"piq = {codes['piq']}",
        f"pia = {codes['pia']}",
    ]
    Path(args.out).write_text("\n".join(text) + "\n")
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
