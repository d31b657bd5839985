#!/usr/bin/env python3
"""Compare the transistor lane at two simulator settings: 1 ps largest step with ngspice's default solver (the
lane bench's setting) against 2 ps with KLU, at the same codes, corner and sampling instant.

    .venv/bin/python scripts/compare_lane_step.py FOLDER [--reference] [--step 2e-12]

FOLDER is a lane bench run folder at one corner (benches/lane.py under sign-off, or run from the command line with the
SIGNOFF_* variables): its header.spice-like files are named in lane_details.txt, its codes in lane_summary.json, its
latch sampling delay in blockruns/model_params_<corner>.txt. With --reference the 1 ps run is that folder's own
lane.txt (the lane bench's run); otherwise this script runs the 1 ps deck too. It then runs the 2 ps KLU deck in
FOLDER/step_check/, measures both with the lane bench's measure_lane, and prints each figure of both and their
difference, and the largest shift of any latch clock's crossings. It exits non-zero when a run fails or a figure
differs by more than its tolerance below; the result is recorded in docs/failures.md by whoever runs it.

Tolerances (what "the same" means here): errors and bits equal; eye and margins within 2 mV; energy within
0.5 %; every latch clock crossing within 0.5 ps.
"""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches"))

import lane  # noqa: E402
from stabaud import blockruns, lane_deck, measure, ngspice  # noqa: E402

TOL_MV = 2.0
TOL_ENERGY = 0.005
TOL_CROSSING_PS = 0.5


def run_files(folder):
    details = (folder / "lane_details.txt").read_text().splitlines()
    header = next(line.split(" ", 1)[1] for line in details if line.startswith("header "))
    netlist = next(line.split(" ", 1)[1] for line in details if line.startswith("netlist "))
    summary = json.loads((folder / "lane_summary.json").read_text())
    params = sorted((folder / "blockruns").glob("model_params_*.txt"))
    if len(params) != 1:
        raise SystemExit(f"compare_lane_step: {folder}/blockruns holds {len(params)} parameter files, not 1")
    table = blockruns.read_params(params[0])
    timing = {key: float(np.asarray(table[name], dtype=float).reshape(-1)[0]) for key, name in
              (("tsample", "latch_tsample"), ("dac_step", "dac_step"), ("dlev_step", "dlev_step"))}
    return header, netlist, summary, timing


def read_wave(path):
    names = ["time", *lane_deck.lane_vectors()]
    return ngspice.read_wrdata(path, names)


def crossings(wave, vdd):
    t = np.asarray(wave["time"], dtype=float)
    return {ck: measure.crossings(t, np.asarray(wave[f"v(xdut.{ck})"], dtype=float), vdd / 2, 0.1 * vdd)
            for ck in lane_deck.LATCH_CLOCKS}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("folder")
    ap.add_argument("--reference", action="store_true", help="take the folder's own lane.txt as the 1 ps run")
    ap.add_argument("--step", type=float, default=2e-12)
    args = ap.parse_args(argv)
    folder = Path(args.folder).resolve()
    header, netlist, summary, timing = run_files(folder)
    codes, vdd, gbps = summary["codes"], float(summary["vdd"]), float(summary["gbps"])
    parts = lane.project_parts(header, netlist)
    work = folder / "step_check"
    work.mkdir(exist_ok=True)
    runs = {}
    if args.reference:
        setting = [line for line in (folder / "lane_details.txt").read_text().splitlines()
                   if line.startswith("simulator_setting: ")]
        if setting and not setting[0].startswith("simulator_setting: largest step 1 ps, the default solver"):
            raise SystemExit(f"compare_lane_step: {folder} was not run at 1 ps with the default solver "
                             f"({setting[0]}): run without --reference")
        sent = np.asarray(lane.prbs.prbs7(lane.plan(gbps)[0] + 16), dtype=np.int8)
        runs["1 ps default"] = (sent, read_wave(folder / summary["wrdata"]))
    else:
        sent, wave, _, spent = lane.simulate(parts, codes, vdd, gbps, work, "lane_1ps", step=1e-12, klu=False)
        runs["1 ps default"] = (sent, wave)
    sent, wave, _, spent = lane.simulate(parts, codes, vdd, gbps, work, "lane_klu", step=args.step, klu=True)
    runs[f"{args.step * 1e12:g} ps KLU"] = (sent, wave)
    print(f"2 ps KLU run: {spent:.0f} s of wall time")
    figures = {name: lane.measure_lane(s, w, codes, vdd, gbps, **timing)[0] for name, (s, w) in runs.items()}
    (a, fa), (b, fb) = figures.items()
    bad = []
    for key in fa:
        if not isinstance(fa[key], (int, float)):
            continue
        diff = fb[key] - fa[key]
        print(f"{key}: {fa[key]:.6g} | {fb[key]:.6g} | {diff:+.4g}")
        if key in ("errors", "bits") and diff != 0:
            bad.append(key)
        if key.endswith("_mv") and abs(diff) > TOL_MV:
            bad.append(key)
        if key == "energy_pj" and abs(diff) > TOL_ENERGY * abs(fa[key]):
            bad.append(key)
    ca, cb = (crossings(w, vdd) for _, w in runs.values())
    worst = 0.0
    for ck in lane_deck.LATCH_CLOCKS:
        n = min(ca[ck].size, cb[ck].size)
        if n == 0 or abs(ca[ck].size - cb[ck].size) > 1:
            bad.append(f"{ck} crossings {ca[ck].size} against {cb[ck].size}")
            continue
        worst = max(worst, float(np.max(np.abs(ca[ck][:n] - cb[ck][:n]))) * 1e12)
    print(f"largest latch clock crossing shift: {worst:.3f} ps")
    if worst > TOL_CROSSING_PS:
        bad.append("crossings")
    print(f"columns: {a} | {b} | difference")
    if bad:
        print("NOT THE SAME: " + ", ".join(bad))
        return 1
    print("the same within the tolerances")
    return 0


if __name__ == "__main__":
    sys.exit(main())
