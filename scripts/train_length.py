#!/usr/bin/env python3
"""The model's training from reset at one corner and one board length (make train CORNER=C LENGTH_CM=N).

    .venv/bin/python scripts/train_length.py --corner tt --len-cm 30 [--params FILE] [--folder FOLDER] [--jobs 2]

The length is a number of cm from MIN_CM to MAX_CM. The parameter set: --params FILE where given (its len_cm
must be N); else the committed set of the corner taken at N (tests/cases/model_params_C.txt or
model_params_C_lossy.txt, whichever holds len_cm N); else one made first by block runs at that length and corner
(scripts/make_model_params.py --no-drift-ends --no-linearity, at most --jobs ngspice processes) in
build/model_params/C_Ncm/, written to build/model_params/C_Ncm.txt with the runs' log beside it (20 minutes of
wall time with two ngspice processes at tt, 30 cm, beside other runs, 2026-12-19). Nothing is taken from an
earlier run: the set is made again each time unless --params names it. Then the model is built into
FOLDER/model_build and trains in FOLDER (default build/model/train_C_Ncm).

The last line it prints is the result:
    done: train_us T, cs .., alpha .., pii .., piq .., pia .., dlev .., dlev_neg ..     (exit 0)
    failed: step K (NAME) timed out at T us of link time                               (exit 1)
It exits 2, with the reason, for a length out of range or not a number, an unknown corner, a parameter set of
another length, failed block runs, a model that can't be built or run, or a training that neither ended in done
nor failed.
"""

import argparse
import math
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "scripts"))

from stabaud import blockruns, model_run, project_paths  # noqa: E402

MIN_CM, MAX_CM = 5.0, 80.0
CASES = ROOT / "tests" / "cases"
STEPS = {1: "ACQ", 2: "ADAPT", 3: "SETTLE", 4: "VERIFY"}     # the sequencer's fail_step codes (docs/logic.md)


class TrainError(Exception):
    pass


def length(text):
    """The board length in cm from its text; TrainError for a garbled or out-of-range one."""
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise TrainError(f"length {text!r} is not a number of cm") from None
    if not math.isfinite(value) or not MIN_CM <= value <= MAX_CM:
        raise TrainError(f"length {text!r}: a board length from {MIN_CM:g} to {MAX_CM:g} cm")
    return value


def set_length(path):
    """len_cm of a parameter set (blockruns.read_params checks the whole file)."""
    try:
        return float(blockruns.read_params(path)["len_cm"])
    except (blockruns.BlockRunError, OSError) as error:
        raise TrainError(f"parameter set {project_paths.shown(path)}: {error}") from None


def committed_set(corner, len_cm, cases=CASES):
    """The committed parameter set of the corner taken at len_cm, or None."""
    for name in (f"model_params_{corner}.txt", f"model_params_{corner}_lossy.txt"):
        path = Path(cases) / name
        if path.is_file() and abs(set_length(path) - len_cm) < 1e-9:
            return path
    return None


def result_line(figures):
    """The result's line from the train run's figures, and the exit code."""
    for name in ("done", "failed"):
        if name not in figures:
            raise TrainError(f"the train run printed no {name}")
    if figures["done"] == 1:
        missing = [n for n in ("train_us", *model_run.CODE_NAMES) if n not in figures]
        if missing:
            raise TrainError(f"done, but the run printed no {', '.join(missing)}")
        codes = ", ".join(f"{n} {figures[n]}" for n in model_run.CODE_NAMES)
        return f"done: train_us {figures['train_us']:.1f}, {codes}", 0
    if figures["failed"] == 1:
        step = figures.get("fail_step")
        if step not in STEPS:
            raise TrainError(f"failed with fail_step {step!r}, not a step")
        at = figures.get("link_us")
        when = f" at {at:.1f} us of link time" if at is not None else ""
        return f"failed: step {step} ({STEPS[step]}) timed out{when}", 1
    raise TrainError(f"the training neither ended in done nor failed (the run stopped at {figures.get('link_us')} us)")


def make_set(corner, len_cm, jobs):
    """Block runs at the corner and length into build/model_params/C_Ncm; the set's path."""
    folder = ROOT / "build" / "model_params" / f"{corner}_{len_cm:g}cm"
    out = folder.parent / f"{corner}_{len_cm:g}cm.txt"
    cmd = [sys.executable, str(ROOT / "scripts" / "make_model_params.py"), "--corner", corner, "--len-cm",
           f"{len_cm:g}", "--dir", str(folder), "--out", str(out), "--jobs", str(jobs), "--no-drift-ends",
           "--no-linearity"]
    print(f"no committed parameter set of {corner} at {len_cm:g} cm: block runs into "
          f"{project_paths.shown(folder)} (make_model_params.py)", flush=True)
    log = folder.parent / f"{corner}_{len_cm:g}cm.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as f:
        done = subprocess.run(cmd, cwd=ROOT, stdout=f, stderr=subprocess.STDOUT)
    if done.returncode != 0 or not out.is_file():
        tail = "\n".join(log.read_text(errors="replace").splitlines()[-8:])
        raise TrainError(f"the block runs failed (exit {done.returncode}; {project_paths.shown(log)}):\n{tail}")
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--len-cm", required=True, help=f"the board length, {MIN_CM:g} to {MAX_CM:g} cm")
    ap.add_argument("--params", help="train on this parameter set (its len_cm must be the length)")
    ap.add_argument("--folder", help="the training's run folder (default build/model/train_C_Ncm)")
    ap.add_argument("--jobs", type=int, default=2, help="ngspice processes of the block runs at once")
    args = ap.parse_args(argv)
    try:
        len_cm = length(args.len_cm)
        import make_model_params
        try:
            make_model_params.corner_entry(args.corner)
        except SystemExit as error:
            raise TrainError(str(error)) from None
        if args.params:
            params = Path(args.params)
            if not params.is_file():
                raise TrainError(f"parameter set {args.params} missing")
            if abs(set_length(params) - len_cm) > 1e-9:
                raise TrainError(f"parameter set {args.params} was taken at {set_length(params):g} cm, "
                                 f"not {len_cm:g} cm")
        else:
            params = committed_set(args.corner, len_cm) or make_set(args.corner, len_cm, args.jobs)
        folder = Path(args.folder or ROOT / "build" / "model" / f"train_{args.corner}_{len_cm:g}cm")
        print(f"parameter set: {project_paths.shown(params.resolve())}", flush=True)
        figures = model_run.run_model(params, folder, "train", len_cm=len_cm)
        line, code = result_line(figures)
    except (TrainError, model_run.ModelRunError) as error:
        print(f"train: {error}", file=sys.stderr)
        return 2
    if figures["assert_failures"]:
        print(f"train: {figures['assert_failures']} assertion failure(s): " + "; ".join(figures["assertions"][:3]),
              file=sys.stderr)
        return 2
    print(f"trace: {project_paths.shown(figures['trace'])}")
    print(line)
    return code


if __name__ == "__main__":
    sys.exit(main())
