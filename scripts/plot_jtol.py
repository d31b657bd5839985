#!/usr/bin/env python3
"""Plot the model's sinusoidal jitter tolerance against frequency at each corner of one sign-off run.

    .venv/bin/python scripts/plot_jtol.py RUN [--out plots/jtol.png] [--run TEXT] [--config signoff/stabaud.toml]

RUN is the folder of ONE `signoff run` (build/signoff/stabaud). For each corner of the jitter tolerance row
(the row whose figure is model.jtol_uipp in the configuration, read with scripts/datasheet.py's reader) the plot
reads RUN/spec/model/CORNER/model_summary.json (jtol_<f>mhz_uipp at each frequency, the worst jtol_uipp, the BER,
the search's cap and the random jitter rj_ui) and model_details.txt (the jitter run's input noise noise_rms_mv and
its Cs), and draws UIpp against MHz on a log axis, one line a corner, with the row's limit drawn over the
row's frequencies (1 to 40 MHz). The frequencies that the bench runs above the row's range (100 MHz), which the
summary holds in its table jtol_beyond_row, continue each line dashed (a run's summary without that table
draws the row's frequencies alone). The caption gives the random jitter and the input noise the estimate assumed, and the run
(--run, or RUN's path). A missing folder or file, a summary without the figures or a worst that is not the least
of the frequencies' fails with the reason on stderr (exit 1).
"""

import argparse
import importlib.util
import sys
import textwrap
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if "datasheet" in sys.modules:          # the reader that scripts/datasheet.py already loaded (one error class)
    datasheet = sys.modules["datasheet"]
else:
    _spec = importlib.util.spec_from_file_location("datasheet", Path(__file__).resolve().parent / "datasheet.py")
    datasheet = importlib.util.module_from_spec(_spec)
    sys.modules["datasheet"] = datasheet
    _spec.loader.exec_module(datasheet)

COLOURS = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}


def jtol_row(config):
    rows = [r for r in config.rows if r.bench == "model" and r.figure == "jtol_uipp"]
    if len(rows) != 1:
        raise datasheet.DatasheetError(f"{config.path}: expected one row of figure model.jtol_uipp, found {len(rows)}")
    if rows[0].minimum is None:
        raise datasheet.DatasheetError(f"{config.path}: row {rows[0].name} has no min")
    return rows[0]


def read_run(run, config_path=ROOT / "signoff" / "stabaud.toml"):
    """(row, {corner: datasheet.read_jtol(...)}: its "beyond" the frequencies above the row's range) for the jitter
    tolerance row's corners."""
    datasheet.need_dir(run, "RUN")
    config = datasheet.read_config(config_path)
    row = jtol_row(config)
    jt = {c: datasheet.read_jtol(run, c) for c in row.corners}
    return row, jt


def plot(run, out, label=None, config_path=ROOT / "signoff" / "stabaud.toml"):
    row, jt = read_run(run, config_path)
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, ax = plt.subplots(figsize=(7.0, 4.6), dpi=100)
    f_row = sorted({f for j in jt.values() for f in j["by_mhz"]})
    f_all = sorted({f for j in jt.values() for f in (*j["by_mhz"], *j["beyond"])})
    for corner, j in jt.items():
        f = list(j["by_mhz"])
        u = list(j["by_mhz"].values())
        ax.semilogx(f, u, "o-", color=COLOURS.get(corner), lw=1.5, ms=4,
                    label=f"{corner}: worst {datasheet.fmt(j['jtol_uipp'])} UIpp")
        if j["beyond"]:
            last = max(j["by_mhz"])
            ax.semilogx([last, *j["beyond"]], [j["by_mhz"][last], *j["beyond"].values()], "o--",
                        color=COLOURS.get(corner), lw=1.0, ms=4)
        capped = [(fi, ui) for fi, ui in zip(f, u) if ui >= j["jtol_cap_uipp"]]
        if capped:
            ax.plot(*zip(*capped), "^", color=COLOURS.get(corner), ms=8, mfc="none")
    ax.hlines(row.minimum, f_row[0], f_row[-1], color="k", lw=1.2, ls="--",
              label=f"row {row.name}: at least {datasheet.fmt(row.minimum)} {row.unit}")
    ax.set_xlabel("sinusoidal jitter frequency, MHz")
    ax.set_ylabel("jitter tolerance, UIpp")
    ax.set_xlim(f_all[0] / 1.3, f_all[-1] * 1.3)
    ax.set_ylim(0, max(max((*j["by_mhz"].values(), *j["beyond"].values())) for j in jt.values()) * 1.12)
    ax.set_xticks(f_all)
    ax.set_xticklabels([datasheet.fmt(f) for f in f_all])
    ax.grid(True, which="both", lw=0.4, alpha=0.6)
    ax.legend(fontsize=8, loc="upper right")
    bers = {datasheet.fmt(j["jtol_ber"]) for j in jt.values()}
    ax.set_title(f"Jitter tolerance at BER {' / '.join(sorted(bers))}, model", fontsize=10)
    noise = ", ".join(f"{c} {datasheet.fmt(j['noise_mv'])} mV (Cs {j['cs']})" for c, j in jt.items())
    rj = ", ".join(sorted({datasheet.fmt(j["rj_ui"]) for j in jt.values()}))
    decision = ", ".join(f"{c} {datasheet.fmt(j['latch_noise_mv'])} mV, {datasheet.fmt(j['clock_jitter_ps_rms'])} ps"
                         for c, j in jt.items() if j.get("latch_noise_mv") is not None)
    decision = (f"; latch noise rms and clock jitter rms in the decisions, errors counted by the logic's PRBS "
                f"checker: {decision}" if decision else "")
    caption = (f"Real-number model with the real logic; random jitter {rj} UI rms at each launch; input noise rms "
               f"(front end .noise at the corner, at the jitter run's Cs): {noise}{decision}; dashed: above the "
               f"row's range.\n"
               f"Run: {label or run} (spec/model/CORNER/model_summary.json, model_details.txt).")
    text = "\n".join(textwrap.fill(part, 125) for part in caption.split("\n"))
    fig.text(0.01, 0.01, text, fontsize=7, va="bottom", ha="left")
    fig.tight_layout(rect=(0, 0.09, 1, 1))
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out)
    plt.close(fig)
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("run", help="the folder of one sign-off run (build/signoff/stabaud)")
    ap.add_argument("--out", default=str(ROOT / "plots" / "jtol.png"))
    ap.add_argument("--run", dest="label", help="the run, for the caption (default: RUN's path)")
    ap.add_argument("--config", default=str(ROOT / "signoff" / "stabaud.toml"))
    args = ap.parse_args(argv)
    try:
        out = plot(args.run, args.out, args.label, args.config)
    except (datasheet.DatasheetError, OSError) as error:
        print(f"plot_jtol: failed: {error}", file=sys.stderr)
        return 1
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
