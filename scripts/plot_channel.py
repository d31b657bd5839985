#!/usr/bin/env python3
"""Plot the bench channel's loss: |S21| differential from 0 to 20 GHz, from an ngspice .ac run of
benches/channel.spice with 50 ohm source and load a side (a 100 ohm differential reference).

Writes plots/channel_loss.png (about 600 x 400 px) and prints the figures it reads off the run as
`name = value` lines: the loss at DC, 4, 8 and 16 GHz (dB) and the group delay at 1, 4 and 8 GHz (ns).

    python scripts/plot_channel.py [--work DIR] [--out PNG]

The deck, log and wrdata file go to DIR (default build/channel_plot).
"""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from stabaud import channel, ngspice  # noqa: E402

CHANNEL = ROOT / "benches" / "channel.spice"
FSTOP = 20e9       # Hz
POINTS = 801       # 25 MHz apart, DC included


def deck():
    return channel.matched_deck(f"ac lin {POINTS} 0 {FSTOP:g}\nlet s21 = 2*(v(op)-v(on))\nwrdata channel_loss.txt s21",
                                CHANNEL, "channel loss: benches/channel.spice between 50 ohm a side")


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--work", type=Path, default=ROOT / "build" / "channel_plot")
    ap.add_argument("--out", type=Path, default=ROOT / "plots" / "channel_loss.png")
    args = ap.parse_args()

    ngspice.run(deck(), args.work, "channel_loss")
    data = ngspice.read_wrdata(args.work / "channel_loss.txt", ["frequency", "s21"])
    f, s21 = data["frequency"].real, data["s21"]
    if f.size != POINTS or abs(f[-1] - FSTOP) > 1.0:
        raise SystemExit(f"channel_loss.txt: expected {POINTS} points to {FSTOP:g} Hz, got {f.size}")
    db = 20 * np.log10(np.abs(s21))
    phase = np.unwrap(np.angle(s21))
    delay = -np.gradient(phase, 2 * np.pi * f)

    def at(x, y):
        return float(np.interp(x, f, y))

    figures = {
        "loss_dc_db": -db[0],
        "loss_4ghz_db": -at(4e9, db),
        "loss_8ghz_db": -at(8e9, db),
        "loss_16ghz_db": -at(16e9, db),
        "group_delay_1ghz_ns": at(1e9, delay) * 1e9,
        "group_delay_4ghz_ns": at(4e9, delay) * 1e9,
        "group_delay_8ghz_ns": at(8e9, delay) * 1e9,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    ax.plot(f / 1e9, db, color="tab:blue", lw=1.5, label="|S21| differential, pads included")
    l8 = at(8e9, db)
    ax.axvline(8, color="tab:red", lw=0.8, ls="--")
    ax.plot([8], [l8], "o", color="tab:red")
    ax.annotate(f"{l8:.2f} dB at 8 GHz", (8, l8), xytext=(9.5, l8 + 4), color="tab:red",
                arrowprops=dict(arrowstyle="-", color="tab:red", lw=0.8))
    ax.set_xlim(0, FSTOP / 1e9)
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("|S21| (dB), 100 ohm differential reference")
    ax.set_title("channel model (benches/channel.spice), ngspice .ac", fontsize=10)
    ax.grid(True, lw=0.4, alpha=0.6)
    ax.legend(loc="lower left", fontsize=8)
    fig.tight_layout()
    args.out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(args.out, dpi=100)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
