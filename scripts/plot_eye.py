#!/usr/bin/env python3
"""Plot the slicer-input eye of a lane run: plots/eye_tt.png.

Reads a folder where benches/lane.py ran (lane_summary.json and the waveforms it names), folds
v(xdut.slp) - v(xdut.sln) at the bit period over the bits that the lane compared, two bits wide and centred on
the sampling phase, and marks the sampling instants (each latch clock's rising mid-supply crossing, folded)
and the DFE thresholds +alpha and -alpha. The title names the run: netlists, corner, bits shown.

    .venv/bin/python scripts/plot_eye.py RUN_FOLDER [--out plots/eye_tt.png] [--netlists schematic]
"""

import argparse
import io
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.append(str(ROOT / "python"))

from stabaud import ngspice  # noqa: E402

PHASE_COLOURS = ["tab:red", "tab:orange", "tab:green", "tab:purple"]


def circular_mean(times, period):
    angle = 2 * np.pi * (np.asarray(times) % period) / period
    return (np.angle(np.mean(np.exp(1j * angle))) % (2 * np.pi)) * period / (2 * np.pi)


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("run", help="the lane's run folder")
    ap.add_argument("--out", default=str(ROOT / "plots" / "eye_tt.png"))
    ap.add_argument("--netlists", default="schematic", help="what the leaf netlists were, for the title")
    args = ap.parse_args()

    run = Path(args.run)
    summary = json.loads((run / "lane_summary.json").read_text())
    ui = 1e-9 / summary["gbps"]
    wave = ngspice.read_wrdata(run / summary["wrdata"], ["time", "v(xdut.slp)", "v(xdut.sln)"])
    t = np.asarray(wave["time"])
    x = np.asarray(wave["v(xdut.slp)"]) - np.asarray(wave["v(xdut.sln)"])
    start, stop = summary["compared_samples_s"]

    phases = {ck: circular_mean(times, ui) for ck, times in summary["sample_times_s"].items()}
    centre = circular_mean(list(phases.values()), ui)
    # segments two bits long, centred on the sampling phase, for every bit sampled in the compared window
    first = int(np.ceil((start - centre) / ui))
    last = int(np.floor((stop - centre) / ui))
    grid = np.linspace(-ui, ui, 161)
    segments = [np.interp(k * ui + centre + grid, t, x) for k in range(first, last + 1)
                if k * ui + centre - ui >= t[0] and k * ui + centre + ui <= t[-1]]

    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    for seg in segments:
        ax.plot(grid * 1e12, seg * 1e3, color="tab:blue", lw=0.4, alpha=0.25)
    for k, (ck, phase) in enumerate(phases.items()):
        offset = ((phase - centre + ui / 2) % ui - ui / 2) * 1e12
        ax.axvline(offset, color=PHASE_COLOURS[k % 4], lw=0.9, ls="--", label=f"{ck} crossing")
    alpha_mv = 2.0 * summary["codes"]["alpha"]
    for sign in (1, -1):
        ax.axhline(sign * alpha_mv, color="black", lw=0.9, ls=":")
    ax.text(grid[0] * 1e12 + 2, alpha_mv + 4, f"+alpha {alpha_mv:g} mV", fontsize=7)
    ax.text(grid[0] * 1e12 + 2, -alpha_mv - 14, f"-alpha", fontsize=7)
    f = summary["figures"]
    ax.set_xlabel("time from the sampling phase (ps)")
    ax.set_ylabel("v(slp) - v(sln) (mV)")
    ax.set_xlim(grid[0] * 1e12, grid[-1] * 1e12)
    ax.set_title(f"Slicer input, lane on {args.netlists} netlists, corner {summary['corner']}, "
                 f"{len(segments)} bits shown\n"
                 f"eye {f['eye_mv']:.1f} mV, errors {f['errors']} of {f['bits']}, cs {summary['codes']['cs']}, "
                 f"pii {summary['codes']['pii']} (run {run.name})", fontsize=8)
    ax.legend(fontsize=6, loc="lower right")
    ax.grid(alpha=0.3, lw=0.5)
    fig.tight_layout()
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    # a palette image keeps the file small (the overlaid traces make a true-colour PNG of over 150 kB)
    buffer = io.BytesIO()
    fig.savefig(buffer, dpi=100, format="png")
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=128, method=Image.Quantize.FASTOCTREE).save(args.out, optimize=True)
    print(f"wrote {args.out} ({len(segments)} bits, {Path(args.out).stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
