#!/usr/bin/env python3
"""The timeline of a sign-off run: each bench run's start, end, wall and CPU, and each check's core-seconds.

    .venv/bin/python scripts/run_timeline.py RUN_FOLDER     (build/signoff/stabaud after `signoff run`)

Reads every bench_cost.txt under RUN_FOLDER (scripts/costed.py writes one in each command bench's run folder) and
prints a Markdown table, one row a run in the order they started: its folder (spec/BENCH/POINT, or the faults'
nested runs under their own folders), start and end in minutes from the first start of the whole run, wall
minutes, CPU seconds and the mean count of cores it kept busy. Then, for each top folder (spec, faults, ...): the
runs' CPU summed (core-seconds), its span from the first start to the last end, and the run that ended last
(the end of that check's critical path). A run folder spec/BENCH/POINT (the faults' too) with no cost file (a deck bench, which sign-off
runs itself) is listed with its CPU unknown, its start and end from its files' times. Exits 2 with the reason
on a missing folder, no cost file at all, or a cost file that can't be read.
"""

import sys
from pathlib import Path

KEYS = ("start_s", "end_s", "wall_s", "cpu_s", "exit")


class TimelineError(RuntimeError):
    pass


def read_cost(path):
    got = {}
    for line in path.read_text().splitlines():
        parts = line.split()
        if len(parts) != 2 or parts[0] not in KEYS:
            raise TimelineError(f"{path}: can't read the line {line!r}")
        try:
            got[parts[0]] = float(parts[1])
        except ValueError:
            raise TimelineError(f"{path}: {parts[0]} {parts[1]!r} is not a number") from None
    missing = [k for k in KEYS if k not in got]
    if missing:
        raise TimelineError(f"{path}: no {', '.join(missing)}")
    return got


def collect(run):
    run = Path(run)
    if not run.is_dir():
        raise TimelineError(f"{run} is not a folder")
    rows = []
    for cost in sorted(run.rglob("bench_cost.txt")):
        c = read_cost(cost)
        rows.append({"run": str(cost.parent.relative_to(run)), "start": c["start_s"], "end": c["end_s"],
                     "cpu": c["cpu_s"], "exit": int(c["exit"])})
    if not rows:
        raise TimelineError(f"{run}: no bench_cost.txt (was the run made with scripts/costed.py?)")
    costed = {r["run"] for r in rows}
    for folder in sorted(p for p in run.glob("**/spec/*/*") if p.is_dir()):
        name = str(folder.relative_to(run))
        files = [f for f in folder.rglob("*") if f.is_file()]
        if name not in costed and files:
            times = [f.stat().st_mtime for f in files]
            rows.append({"run": name, "start": min(times), "end": max(times), "cpu": None, "exit": None})
    return sorted(rows, key=lambda r: (r["start"], r["run"]))


def summary(rows):
    """{top folder: (core-seconds, first start, last end, the run that ended last)}"""
    out = {}
    for r in rows:
        top = r["run"].split("/", 1)[0]
        cpu, first, last, who = out.get(top, (0.0, r["start"], r["end"], r["run"]))
        if r["end"] > last:
            last, who = r["end"], r["run"]
        out[top] = (cpu + (r["cpu"] or 0.0), min(first, r["start"]), last, who)
    return out


def table(rows):
    t0 = min(r["start"] for r in rows)
    lines = ["| run | start, min | end, min | wall, min | CPU, s | cores busy |", "|---|---|---|---|---|---|"]
    for r in rows:
        wall = r["end"] - r["start"]
        cpu = "unknown" if r["cpu"] is None else f"{r['cpu']:.0f}"
        busy = "" if r["cpu"] is None or wall <= 0 else f"{r['cpu'] / wall:.1f}"
        lines.append(f"| {r['run']} | {(r['start'] - t0) / 60:.1f} | {(r['end'] - t0) / 60:.1f} | "
                     f"{wall / 60:.1f} | {cpu} | {busy} |")
    lines.append("")
    for top, (cpu, first, last, who) in summary(rows).items():
        lines.append(f"- {top}: {cpu:.0f} core-seconds from {(first - t0) / 60:.1f} to {(last - t0) / 60:.1f} "
                     f"min; the last to end: {who}")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 1:
        print(__doc__.strip().splitlines()[2].strip(), file=sys.stderr)
        return 2
    try:
        print(table(collect(argv[0])))
    except (TimelineError, OSError) as err:
        print(f"run_timeline: {err}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
