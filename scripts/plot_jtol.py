#!/usr/bin/env python3
"""Plot the model's sinusoidal jitter tolerance against frequency at each corner of one sign-off run.

    .venv/bin/python scripts/plot_jtol.py RUN [--out plots/jtol.png] [--run TEXT]

RUN is the folder of ONE `signoff run` (build/signoff/stabaud). For each corner at which that run judged the row
jtol (its report.json, spec/table.md and spec/values.csv, read with scripts/datasheet.py's reader: the row's limit
and corners) the plot reads RUN/spec/model/CORNER/model_summary.json (jtol_<f>mhz_uipp at each frequency, the worst
jtol_uipp, the BER, the search's cap and the random jitter rj_ui) and model_details.txt (the jitter run's input
noise noise_rms_mv and its Cs), and draws UIpp against MHz on a log axis, one line a corner, with the row's limit
drawn over the row's frequencies (1 to 40 MHz). The frequencies that the bench runs above the row's range (100
MHz), which the summary holds in its table jtol_beyond_row, continue each line dashed (a run's summary without that
table draws the row's frequencies alone). The caption gives the random jitter and the input noise the estimate
assumed, and the run (--run, or RUN's path). A missing folder or file, a summary without the figures or a worst
that is not the least of the frequencies' fails with the reason on stderr (exit 1).
"""

import argparse
import importlib.util
import re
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
JTOL_ROW = "jtol"       # the row whose figure is the model bench's jtol_uipp


JTOL_FREQ = re.compile(r"^jtol_([0-9.]+)mhz_uipp$")


def details_section(path, title):
    """`name: value` lines of a model_details.txt section `---- TITLE` (up to the next `---- `)."""
    lines = Path(path).read_text().splitlines()
    starts = [n for n, line in enumerate(lines) if line.strip() == f"---- {title}"]
    if len(starts) != 1:
        raise datasheet.DatasheetError(f"{path}: expected one `---- {title}` section, found {len(starts)}")
    out = {}
    for line in lines[starts[0] + 1:]:
        if line.startswith("---- "):
            break
        if ": " in line and not line.startswith("note: "):
            k, v = line.split(": ", 1)
            out[k.strip()] = v.strip()
    return out


def read_jtol(run, corner):
    """The model bench's jitter tolerance at one corner: {mhz: UIpp} from model_summary.json, its worst, BER,
    cap, random jitter and decision noise, the frequencies above the row's ("beyond"), and the jitter run's input
    noise and Cs from model_details.txt's jtol section. The worst must be the least of the frequencies'."""
    folder = Path(run) / "spec" / "model" / corner
    path = folder / "model_summary.json"
    summary = datasheet.read_json(path, f"model at {corner}")
    jtol = summary.get("jtol")
    if not isinstance(jtol, dict):
        raise datasheet.DatasheetError(f"{path}: no jtol table")
    by_freq = {datasheet.number(m[1], f"{path}: {k}"): datasheet.number(v, f"{path}: {k}")
               for k, v in jtol.items() if (m := JTOL_FREQ.match(k))}
    if not by_freq:
        raise datasheet.DatasheetError(f"{path}: no jtol_<f>mhz_uipp in jtol")
    out = {"corner": corner, "by_mhz": dict(sorted(by_freq.items()))}
    for name in ("jtol_uipp", "jtol_ber", "rj_ui", "jtol_cap_uipp", "latch_noise_mv", "clock_jitter_ps_rms"):
        if name not in jtol:
            raise datasheet.DatasheetError(f"{path}: jtol has no {name}")
        out[name] = datasheet.number(jtol[name], f"{path}: jtol.{name}")
    beyond = summary.get("jtol_beyond_row", {})
    if not isinstance(beyond, dict):
        raise datasheet.DatasheetError(f"{path}: jtol_beyond_row is not a table")
    out["beyond"] = {}
    for name, value in beyond.items():
        m = re.fullmatch(r"jtol_([0-9p]+)mhz_uipp", name)
        if not m:
            raise datasheet.DatasheetError(f"{path}: jtol_beyond_row holds {name!r}, not a frequency's UIpp")
        mhz = datasheet.number(m[1].replace("p", "."), f"{path}: {name}")
        if mhz <= max(by_freq):
            raise datasheet.DatasheetError(f"{path}: jtol_beyond_row's {name} lies inside the row's frequencies")
        out["beyond"][mhz] = datasheet.number(value, f"{path}: {name}")
    out["beyond"] = dict(sorted(out["beyond"].items()))
    if abs(out["jtol_uipp"] - min(by_freq.values())) > 1e-9 * abs(out["jtol_uipp"]):
        raise datasheet.DatasheetError(f"{path}: jtol_uipp {datasheet.fmt(out['jtol_uipp'])} is not the least of "
                                       f"the frequencies' ({datasheet.fmt(min(by_freq.values()))})")
    details = folder / "model_details.txt"
    if not details.is_file():
        raise datasheet.DatasheetError(f"model at {corner}: no file {details}")
    section = details_section(details, "jtol")
    for name in ("noise_rms_mv", "cs"):
        if name not in section:
            raise datasheet.DatasheetError(f"{details}: the jtol section has no {name}")
    out["noise_mv"] = datasheet.number(section["noise_rms_mv"], f"{details}: noise_rms_mv")
    out["cs"] = int(datasheet.number(section["cs"], f"{details}: cs"))
    return out


def read_run(run):
    """(the row jtol as the run's report.json and table.md give it, {corner: read_jtol(...)}) at the corners at
    which the run judged the row (values.csv)."""
    if not Path(run).is_dir():
        raise datasheet.DatasheetError(f"RUN: no folder {run}")
    _, rows = datasheet.read_rows(run)
    row = rows.get(JTOL_ROW)
    if row is None or not row["values"]:
        raise datasheet.DatasheetError(f"{run}: the row {JTOL_ROW} is not in this run")
    m = re.fullmatch(r"at least ([-+0-9.eE]+)", row["limit"])
    if not m:
        raise datasheet.DatasheetError(f"{run}: the row {JTOL_ROW}'s limit {row['limit']!r} is not `at least X`")
    row["minimum"] = datasheet.number(m[1], f"{run}: the row {JTOL_ROW}'s limit")
    return row, {c: read_jtol(run, c) for c in dict.fromkeys(w.split()[0] for w in row["values"])}


def plot(run, out, label=None):
    row, jt = read_run(run)
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, ax = plt.subplots(figsize=(7.0, 5.2), dpi=100)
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
    ax.hlines(row["minimum"], f_row[0], f_row[-1], color="k", lw=1.2, ls="--",
              label=f"row {row['name']}: at least {datasheet.fmt(row['minimum'])} {row['unit']}")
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
    fig.tight_layout(rect=(0, 0.19, 1, 1))   # the caption's five lines below the axis label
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
    args = ap.parse_args(argv)
    try:
        out = plot(args.run, args.out, args.label)
    except (datasheet.DatasheetError, OSError) as error:
        print(f"plot_jtol: failed: {error}", file=sys.stderr)
        return 1
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
