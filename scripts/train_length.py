#!/usr/bin/env python3
"""The model's training from reset at one corner and one board length (make train CORNER=C LENGTH_CM=N PPM=P),
and its drift ramp on a payload (make drift CORNER=C DATA=random SEED=S).

    .venv/bin/python scripts/train_length.py --corner tt --len-cm 30 [--ppm P] [--params FILE] [--folder FOLDER]
        [--jobs 2]
    .venv/bin/python scripts/train_length.py --drift --corner tt [--len-cm 20] [--data prbs|random] [--seed S]
        [--ppm P] [--bits N] [--params FILE] [--folder FOLDER] [--jobs 2]

--ppm P: the transmitter's frequency offset against the receive clocks, a number from -PPM_MAX to PPM_MAX
(positive = the transmitter faster); the run prints `ppm = P` first.
--drift: the drift ramp (mode drift, 1e7 bits unless --bits) on --data: prbs (the run's PRBS7) or random (the
training on PRBS7, then from done on the random payload of --seed S, a whole number 0 .. 2^63 - 1; --seed only
with random). It prints `payload_seed = S` (random), `drift_errors`, `drift_bits` (the logic's PRBS checker's
count on the PRBS; on the random payload, which the checker can't check, the model's own count against the bits
sent, and the line after says which), and the excursions over the ramp of the codes from the run's trace:
`span_cs span_alpha span_dlev span_pii span_pia` (max - min; pii and pia unwrapped). The drift needs the set's
ramp ends: the committed sets hold none (a set with ends at every code came to 3.1 MB), so a drift runs on a set
made by block runs with them (below) unless --params names one.

The length is a number of cm from MIN_CM to MAX_CM. The parameter set: --params FILE where given (its len_cm
must be N); else the committed set of the corner taken at N (tests/cases/model_params_C.txt or
model_params_C_lossy.txt, whichever holds len_cm N); else one made first by block runs at that length and corner
(scripts/make_model_params.py --no-drift-ends --no-linearity, at most --jobs ngspice processes) in
build/model_params/C_Ncm/, written to build/model_params/C_Ncm.txt with the runs' log beside it (the front end's
fit runs send a de Bruijn cycle, python/stabaud/blockruns.py fit_plan: at tt, 20 cm, the corner's set took 921 s
of ngspice CPU, 243 s of wall time with four ngspice processes, 2026-12-22). Nothing is taken from an
earlier run: the set is made again each time unless --params names it. Then the model is built into
FOLDER/model_build and trains in FOLDER (default build/model/train_C_Ncm).

The last line it prints is the result:
    done: train_us T, cs .., alpha .., pii .., piq .., pia .., dlev .., dlev_neg ..     (exit 0)
    failed: step K (NAME) timed out at T us of link time                               (exit 1)
(--drift: the drift's lines before it; a drift whose training failed prints no drift figures.)
It exits 2, with the reason, for a length, offset, data or seed out of range or not a number, an unknown corner,
a parameter set of another length, failed block runs, a model that can't be built or run, an assertion failure,
or a training that neither ended in done nor failed.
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
PPM_MAX = model_run.PPM_MAX
DRIFT_BITS = 10_000_000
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


def offset(text):
    """The transmitter's frequency offset in ppm from its text; TrainError for a garbled or out-of-range one."""
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise TrainError(f"offset {text!r} is not a number of ppm") from None
    if not math.isfinite(value) or not -PPM_MAX <= value <= PPM_MAX:
        raise TrainError(f"offset {text!r}: a number of ppm from {-PPM_MAX:g} to {PPM_MAX:g}")
    return value


def payload(data, seed):
    """(data, payload seed or None) from their texts; TrainError for an unknown data, a garbled seed or a seed
    without the random payload."""
    if data not in ("prbs", "random"):
        raise TrainError(f"data {data!r}: prbs or random")
    if seed in (None, ""):
        if data == "random":
            raise TrainError("data random needs a seed (SEED, a whole number 0 .. 2^63 - 1)")
        return data, None
    if data != "random":
        raise TrainError(f"seed {seed!r} given with data {data}: a seed is for the random payload only")
    text = str(seed).strip()
    if not text.isdigit() or int(text) >= 2 ** 63:
        raise TrainError(f"seed {seed!r}: a whole number 0 .. 2^63 - 1")
    return data, int(text)


def spans(trace_rows, from_us):
    """The codes' excursions (max - min) in the trace's rows from link time from_us on: cs, alpha, dlev (signed
    by dlev_neg), pii and pia unwrapped (each step between rows taken the short way round)."""
    rows = [r for r in trace_rows if r[0] >= from_us]
    if not rows:
        raise TrainError(f"the trace has no row from {from_us} us on")

    def unwrap(values):
        out = [values[0]]
        for v in values[1:]:
            d = (v - out[-1]) % 64
            out.append(out[-1] + (d - 64 if d >= 32 else d))
        return out
    cols = {"cs": [r[1] for r in rows], "alpha": [r[2] for r in rows],
            "dlev": [-r[6] if r[7] else r[6] for r in rows], "pii": unwrap([r[3] for r in rows]),
            "pia": unwrap([r[5] for r in rows])}
    return {f"span_{k}": max(v) - min(v) for k, v in cols.items()}


def drift_lines(figures, data):
    """The drift's lines (before the result line), from the drift run's figures."""
    if figures.get("done") != 1:
        return []
    lines = []
    if data == "random":
        lines.append(f"payload_seed = {figures['payload_seed']}")
        lines += [f"drift_errors = {figures['drift_model_errors']}", f"drift_bits = {figures['drift_model_bits']}",
                  "counted by: the model against the bits sent (the PRBS checker can't check a random payload; it "
                  f"counted {figures['drift_bits']} bits before it lost lock)"]
    else:
        lines += [f"drift_errors = {figures['drift_errors']}", f"drift_bits = {figures['drift_bits']}",
                  f"counted by: the logic's PRBS checker (the model's own count: {figures['drift_model_errors']} "
                  f"errors in {figures['drift_model_bits']} bits)"]
    lines.append(f"drift_share_end = {figures['drift_share_end']}")
    rows = model_run.read_trace(figures["trace"])
    lines += [f"{k} = {v}" for k, v in spans(rows, figures["train_us"]).items()]
    return lines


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


def make_set(corner, len_cm, jobs, drift_ends=False):
    """Block runs at the corner and length into build/model_params/C_Ncm (with the ramp's ends for a drift);
    the set's path."""
    folder = ROOT / "build" / "model_params" / f"{corner}_{len_cm:g}cm"
    out = folder.parent / f"{corner}_{len_cm:g}cm.txt"
    cmd = [sys.executable, str(ROOT / "scripts" / "make_model_params.py"), "--corner", corner, "--len-cm",
           f"{len_cm:g}", "--dir", str(folder), "--out", str(out), "--jobs", str(jobs), "--no-linearity"]
    if not drift_ends:
        cmd.append("--no-drift-ends")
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
    ap.add_argument("--len-cm", help=f"the board length, {MIN_CM:g} to {MAX_CM:g} cm (--drift: default 20)")
    ap.add_argument("--ppm", default="0", help="the transmitter's frequency offset, ppm (positive = faster)")
    ap.add_argument("--drift", action="store_true", help="the drift ramp instead of a training")
    ap.add_argument("--data", default="prbs", help="--drift: prbs or random")
    ap.add_argument("--seed", help="--drift with --data random: the payload's seed")
    ap.add_argument("--bits", type=int, default=DRIFT_BITS, help="--drift: the ramp's bits")
    ap.add_argument("--params", help="train on this parameter set (its len_cm must be the length)")
    ap.add_argument("--folder", help="the training's run folder (default build/model/train_C_Ncm)")
    ap.add_argument("--jobs", type=int, default=2, help="ngspice processes of the block runs at once")
    args = ap.parse_args(argv)
    try:
        if args.len_cm is None and not args.drift:
            raise TrainError("a board length is needed (LENGTH_CM, from 5 to 80 cm)")
        len_cm = length(args.len_cm if args.len_cm is not None else "20")
        ppm = offset(args.ppm)
        data, seed = payload(args.data, args.seed) if args.drift else ("prbs", None)
        if not args.drift and (args.data != "prbs" or args.seed not in (None, "")):
            raise TrainError("data and seed are for the drift (make drift)")
        if args.drift and args.bits < 1:
            raise TrainError(f"bits {args.bits}: at least 1")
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
            params = committed_set(args.corner, len_cm)
            if params is not None and args.drift and not blockruns.has_drift_ends(blockruns.read_params(params)):
                params = None
            if params is None:
                params = (make_set(args.corner, len_cm, args.jobs, drift_ends=True) if args.drift else
                          make_set(args.corner, len_cm, args.jobs))
        what = "drift" if args.drift else "train"
        folder = Path(args.folder or ROOT / "build" / "model" / f"{what}_{args.corner}_{len_cm:g}cm")
        print(f"parameter set: {project_paths.shown(params.resolve())}", flush=True)
        print(f"ppm = {ppm:g}", flush=True)
        opts = {"len_cm": len_cm, "ppm": ppm}
        if args.drift:
            opts["bits"] = args.bits
            if data == "random":
                opts.update(data="random", payload_seed=seed)
        figures = model_run.run_model(params, folder, what, **opts)
        line, code = result_line(figures)
        extra = drift_lines(figures, data) if args.drift and figures["assert_failures"] == 0 else []
    except (TrainError, model_run.ModelRunError) as error:
        print(f"train: {error}", file=sys.stderr)
        return 2
    if figures["assert_failures"]:
        print(f"train: {figures['assert_failures']} assertion failure(s): " + "; ".join(figures["assertions"][:3]),
              file=sys.stderr)
        return 2
    print(f"trace: {project_paths.shown(figures['trace'])}")
    for text in extra:
        print(text)
    print(line)
    return code


if __name__ == "__main__":
    sys.exit(main())
