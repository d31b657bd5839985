#!/usr/bin/env python3
"""Plot the model's bathtub of a lane run, with the transistor eye monitor's points over it when given.

    .venv/bin/python scripts/plot_bathtub.py BATHTUB_CSV [--transistor EYE_SCAN_CSV] [--noisefree MODEL_CSV]
                                             [--out plots/bathtub_ss.png] [--run TEXT]

BATHTUB_CSV is the lane bench's bathtub.csv (benches/lane.py, model_bathtub; python/stabaud/model_run.py,
write_bathtub_csv): the model's BER reckoned statistically at the trained codes. Left panel: BER against the
sampling phase offset (ps from the trained instant), every decision's and the decisions' after a 1 (the +alpha
latch's), log scale down to 1e-15 with 1e-6 and 1e-12 marked. Right panel: BER against the threshold (mV at the
slicer input), the decisions after a 1 against the +alpha latch's threshold and those after a 0 against the
-alpha latch's, the trained +-alpha marked. --transistor (scripts/eye_monitor_scan.py's eye_scan.csv) adds the
eye monitor's measured points on transistors to the left panel: the share of decisions after a 1 that the
adaptive sampler at +alpha, its phase stepped, decides apart from the data (an open marker at 1 / N where none
of N did); --noisefree (its model_noisefree.csv) the model's share of wrong noise-free decisions after a 1 at
the same codes, the like-for-like curve for those points. The title states the noise and random jitter that the
model assumed and the run (--run, or the bathtub file's own title).
"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.append(str(ROOT / "python"))

from stabaud import model_run, project_paths  # noqa: E402

FLOOR = 1e-15
SCAN_COLUMNS = ("step", "pia", "offset_ps", "offset_min_ps", "offset_max_ps", "after1_bits", "after1_disagree",
                "after0_bits", "after0_disagree", "monitor_checked", "monitor_mismatch")


class PlotError(RuntimeError):
    """A file that can't be drawn."""


def read_scan(path):
    """eye_scan.csv of scripts/eye_monitor_scan.py: (title, rows as dicts); raises on a missing file, a missing
    column line, a garbled row or no row."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"eye monitor file {path} missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    title = lines[0][1:].strip() if lines and lines[0].startswith("#") else ""
    body = lines[1:] if title else lines
    if not body or body[0] != ",".join(SCAN_COLUMNS):
        raise PlotError(f"{path}: the column line {','.join(SCAN_COLUMNS)!r} is missing")
    rows = []
    for k, line in enumerate(body[1:], start=2):
        parts = line.split(",")
        if len(parts) != len(SCAN_COLUMNS):
            raise PlotError(f"{path}, row {k}: {len(parts)} values, {len(SCAN_COLUMNS)} expected")
        try:
            rows.append({c: float(v) for c, v in zip(SCAN_COLUMNS, parts)})
        except ValueError:
            raise PlotError(f"{path}, row {k}: not numbers: {line!r}") from None
        if rows[-1]["after1_bits"] <= 0 or not 0 <= rows[-1]["after1_disagree"] <= rows[-1]["after1_bits"]:
            raise PlotError(f"{path}, row {k}: disagreements outside 0..bits")
    if not rows:
        raise PlotError(f"{path}: no row")
    return title, rows


def floor(values):
    return np.maximum(np.asarray(values, dtype=float), FLOOR)


def plot(bathtub_path, out, transistor=None, noisefree=None, run=None):
    bt = model_run.read_bathtub_csv(bathtub_path)
    meta = bt["meta"]
    fig, (ax_p, ax_v) = plt.subplots(1, 2, figsize=(12, 6.4))
    ax_p.semilogy(bt["phase_ps"], floor(bt["ber_phase"]), color="tab:blue", label="model, every decision")
    ax_p.semilogy(bt["phase_ps"], floor(bt["ber_phase_after1"]), color="tab:cyan", ls="--",
                  label="model, decisions after a 1 (+alpha latch)")
    if noisefree is not None:
        free = model_run.read_bathtub_csv(noisefree)
        ax_p.semilogy(free["phase_ps"], floor(free["ber_phase_after1"]), color="tab:gray", ls=":",
                      label="model, noise-free share wrong after a 1")
    if transistor is not None:
        _, rows = read_scan(transistor)
        x = np.array([r["offset_ps"] for r in rows])
        n = np.array([r["after1_bits"] for r in rows])
        k = np.array([r["after1_disagree"] for r in rows])
        xerr = np.array([[r["offset_ps"] - r["offset_min_ps"] for r in rows],
                         [r["offset_max_ps"] - r["offset_ps"] for r in rows]])
        hit = k > 0
        ax_p.errorbar(x[hit], k[hit] / n[hit], xerr=xerr[:, hit], fmt="o", color="tab:red", capsize=3,
                      label="transistors: eye monitor, share after a 1 apart from the data")
        ax_p.errorbar(x[~hit], 1.0 / n[~hit], xerr=xerr[:, ~hit], fmt="v", mfc="none", color="tab:red", capsize=3,
                      label="transistors: none of N apart (drawn at 1/N)")
        for j, (xi, ki, ni) in enumerate(zip(x, k, n)):   # below each point, staggered
            ax_p.annotate(f"{int(ki)}/{int(ni)}", (xi, max(ki / ni, 1.0 / ni)), textcoords="offset points",
                          xytext=(-8, -14 - 10 * (j % 2)), fontsize=7, color="tab:red")
    for level in (1e-6, 1e-12):
        ax_p.axhline(level, color="k", lw=0.6, ls=":")
        ax_v.axhline(level, color="k", lw=0.6, ls=":")
    ax_p.set_xlabel("sampling phase offset from the trained instant, ps")
    ax_p.set_ylabel("BER")
    ax_p.set_ylim(FLOOR, 1.0)
    ax_p.set_xlim(bt["phase_ps"][0], bt["phase_ps"][-1])
    ax_p.grid(True, which="major", alpha=0.3)
    ax_p.legend(fontsize=7, loc="upper center", bbox_to_anchor=(0.5, -0.13), ncol=2)
    ax_p.set_title("against the phase, thresholds at the trained codes", fontsize=9)

    alpha = meta["alpha_mv"]
    ax_v.semilogy(alpha + bt["thr_mv"], floor(bt["ber_thr_after1"]), color="tab:blue",
                  label="after a 1, against the +alpha latch's threshold")
    ax_v.semilogy(-alpha + bt["thr_mv"], floor(bt["ber_thr_after0"]), color="tab:orange",
                  label="after a 0, against the -alpha latch's threshold")
    for a in (alpha, -alpha):
        ax_v.axvline(a, color="k", lw=0.6, ls="--")
    # the range where either curve falls below 0.1, and a little more
    lo_hi = [alpha + bt["thr_mv"][bt["ber_thr_after1"] < 0.1], -alpha + bt["thr_mv"][bt["ber_thr_after0"] < 0.1]]
    seen = np.concatenate(lo_hi)
    if seen.size:
        ax_v.set_xlim(seen.min() - 40.0, seen.max() + 40.0)
    ax_v.set_xlabel("latch threshold at the slicer input, mV (dashed: the trained +-alpha)")
    ax_v.set_ylim(FLOOR, 1.0)
    ax_v.grid(True, which="major", alpha=0.3)
    ax_v.legend(fontsize=7, loc="upper center", bbox_to_anchor=(0.5, -0.13), ncol=1)
    ax_v.set_title("against the threshold, at the trained instant", fontsize=9)

    codes = ", ".join(f"{n} {int(meta[n])}" for n in ("cs", "alpha", "pii", "pia"))
    head = (f"Model bathtub (statistical: Gaussian input noise {meta['noise_mv']:.2f} mV rms, random jitter "
            f"{meta['rj_ui']:g} UI rms of each launch, no other jitter), codes {codes}")
    # the run as the title names it, its paths relative to the project (project_paths.in_text)
    fig.suptitle(head + "\n" + project_paths.in_text(run or bt["title"]), fontsize=9)
    fig.tight_layout(rect=(0, 0, 1, 0.9))
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out, dpi=120)
    plt.close(fig)
    return Path(out)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("bathtub")
    ap.add_argument("--transistor")
    ap.add_argument("--noisefree")
    ap.add_argument("--out", default=str(ROOT / "plots" / "bathtub_ss.png"))
    ap.add_argument("--run", help="the run that made the curves, for the title")
    args = ap.parse_args(argv)
    try:
        out = plot(args.bathtub, args.out, args.transistor, args.noisefree, args.run)
    except (PlotError, model_run.ModelRunError) as error:
        print(f"plot_bathtub: failed: {error}", file=sys.stderr)
        return 1
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
