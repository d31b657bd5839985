#!/usr/bin/env python3
"""The model bench: the real-number model of the lane around the real logic, at one corner.

Run by sign-off from the project's root, once per corner, as a command bench:

    .venv/bin/python benches/model.py [--params FILE]

It reads SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_CORNER, SIGNOFF_VDD, SIGNOFF_TEMP,
SIGNOFF_PROCESS, SIGNOFF_GBPS and SIGNOFF_WSCALE, and in SIGNOFF_DIR:

  1. makes the model's parameter file from block runs on transistors at this corner
     (python/stabaud/blockruns.py, write_params; 20 cm of channel);
  2. builds the model (python/stabaud/model_run.py, build) into SIGNOFF_DIR/model_build: no bench, corner or
     earlier run shares its build;
  3. train: reset, then the logic trains; train_us is the link time from reset to done;
  4. drift: training at the drift ramp's start, then 1e7 bits in background mode while the supply ramps
     0.665 -> 0.735 V and the temperature 0 -> 100 C (the model interpolates the interpolator delays and the
     latch's sampling instant between the ramp's ends); drift_errors and drift_bits are the logic's
     prbs_check counters;
  5. jtol: training, then the sinusoidal jitter tolerance at 1, 2, 5, 10, 20 and 40 MHz for BER 1e-6, with
     0.01 UI rms of random jitter and the parameter file's input noise (a statistical estimate on the model:
     docs/model.md, section Jitter tolerance estimate); jtol_uipp is the worst, rj_ui the random jitter;
  6. the eye at the trained codes in mode codes, for the details only.

It prints only the figure lines `train_us`, `drift_errors`, `drift_bits`, `jtol_uipp`, `rj_ui` on stdout;
everything else goes to model_details.txt in SIGNOFF_DIR.

A training that does not end in done is a result of the design, not a failed simulation: the sequencer's
FAILED state (a step reached its time-out) holds until a new training, so such a lane does not train within the
run's limit of TRAIN_LIMIT_US of link time (each run is given it as timeout_us), nor at all. The bench then
says so on stderr in plain words (the step that timed out and when) and
  - train: prints train_us = TRAIN_LIMIT_US, a lower bound of the time to train (above the specification's
    1500 us), never the link time at which the sequencer gave up (200 us for a time-out of ACQ);
  - drift: prints drift_bits = 0 (no bit was checked during the ramps) and no drift_errors (none were counted);
  - jtol: prints neither jtol_uipp nor rj_ui (no trial ran);
  - skips the eye at the trained codes (there are none),
and still runs the other modes, each of which trains on its own. It exits 0 then, with every figure that it
could give. It exits non-zero, with the reason on stderr, when a block run or a model run fails, a figure is
missing, an assertion of the model or of the logic fails, or the drift ramp stops short. --params FILE takes a
parameter file instead of the block runs (a run outside sign-off; the details say so); --binary FILE a model binary
already built.
"""

import argparse
import json
import sys
import time
import traceback
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.append(str(ROOT / "python"))

from stabaud import model_run, signoff_env  # noqa: E402

LEN_CM = 20.0
DRIFT_BITS = 10_000_000
RJ_UI = 0.01
JTOL_MHZ = [1, 2, 5, 10, 20, 40]
# us of link time, the limit of each run's training (the model's timeout_us): above the sum of the
# sequencer's reset time-outs (1500 us) and the specification's train_time row (1500 us)
TRAIN_LIMIT_US = 2000.0


class ModelBenchError(RuntimeError):
    """The bench can't give its figures."""


class Details:
    def __init__(self, path):
        self.path = path
        self.f = open(path, "w")

    def line(self, text=""):
        self.f.write(text + "\n")
        self.f.flush()

    def run(self, title, figures):
        self.line(f"---- {title}")
        for name, value in figures.items():
            if name in ("notes", "assertions"):
                continue
            self.line(f"{name}: {value}")
        for note in figures.get("notes", []):
            self.line(f"note: {note}")
        for a in figures.get("assertions", []):
            self.line(a)


def figure(name, value):
    print(f"{name} = {value}", flush=True)


def safe(text):
    """stderr text that sign-off can't take for a figure line (it reads `name=value` on stderr too)."""
    return str(text).replace("=", ":")


def check_run(figures, what):
    """True when the run's training ended in done, False when it did not (a result, said on stderr); raises on
    an assertion failure, or when the training neither ended in done nor failed nor ran to the limit."""
    if figures["assert_failures"] != 0:
        raise ModelBenchError(f"{what}: {figures['assert_failures']} assertion failure(s): "
                              + "; ".join(figures["assertions"][:5]))
    if figures.get("done") == 1:
        return True
    print(safe(untrained(figures, what)), file=sys.stderr, flush=True)
    return False


def untrained(figures, what):
    """The plain message for a training that did not end in done."""
    steps = {1: "ACQ", 2: "ADAPT", 3: "SETTLE", 4: "VERIFY"}
    at = figures.get("link_us")
    if figures.get("failed") == 1:
        step = figures.get("fail_step")
        if step not in steps:
            raise ModelBenchError(f"{what}: training failed with fail_step {step!r}, not a step")
        how = f"the sequencer failed at {at:.1f} us of link time, step {step} ({steps[step]}) timed out"
    elif at is not None and at >= TRAIN_LIMIT_US - 1.0:
        how = f"it had not ended when the run stopped at {at:.1f} us of link time"
    else:
        raise ModelBenchError(f"{what}: training neither ended in done nor failed, and the run stopped at "
                              f"{at} us, before its limit of {TRAIN_LIMIT_US:g} us")
    return (f"model bench, {what}: training did not end in done: {how}; the lane does not train within "
            f"{TRAIN_LIMIT_US:g} us")


def main(argv=None):
    ap = argparse.ArgumentParser(description="the model bench (sign-off command bench)")
    ap.add_argument("--params", help="a parameter file instead of the block runs (a run outside sign-off)")
    ap.add_argument("--binary", help="a model binary already built (a run outside sign-off, or a test)")
    args = ap.parse_args(argv)
    try:
        folder = signoff_env.read(["DIR"], folders=("DIR",))["dir"]
    except signoff_env.SignoffEnvError as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 2
    details = Details(folder / "model_details.txt")
    t0 = time.time()
    try:
        if args.params:
            params = Path(args.params).resolve()
            if not params.is_file():
                raise ModelBenchError(f"parameter file {params} missing")
            details.line(f"parameter file given with --params: {params} (no block runs)")
        else:
            from stabaud import blockruns
            env = blockruns.environment()
            details.line("environment: " + ", ".join(f"{k} {v}" for k, v in env.items()))
            params = Path(blockruns.write_params(env, folder / "blockruns", len_cm=LEN_CM))
            details.line(f"parameter file from block runs: {params} ({time.time() - t0:.0f} s)")
        binary = Path(args.binary) if args.binary else model_run.build(folder / "model_build")
        details.line(f"model binary: {binary}")

        limit = {"binary": binary, "len_cm": LEN_CM, "timeout_us": TRAIN_LIMIT_US}
        train = model_run.run_model(params, folder / "train", "train", **limit)
        details.run("train", train)
        trained = check_run(train, "train")
        if trained:
            figure("train_us", f"{train['train_us']:.3f}")
        else:
            details.line(f"train: not done; train_us printed as the run's limit, {TRAIN_LIMIT_US:g} us")
            figure("train_us", f"{TRAIN_LIMIT_US:.3f}")

        drift = model_run.run_model(params, folder / "drift", "drift", bits=DRIFT_BITS, **limit)
        details.run("drift", drift)
        if check_run(drift, "drift"):
            if drift["drift_share_end"] < 0.999:
                raise ModelBenchError(f"drift: the ramp reached a share of {drift['drift_share_end']} only")
            figure("drift_errors", drift["drift_errors"])
            figure("drift_bits", drift["drift_bits"])
        else:
            details.line("drift: not run (its training did not end in done); drift_bits printed as 0, "
                         "no drift_errors")
            figure("drift_bits", 0)

        jtol = model_run.run_model(params, folder / "jtol", "jtol", rj_ui=RJ_UI, jtol_mhz=JTOL_MHZ, **limit)
        details.run("jtol", jtol)
        if check_run(jtol, "jtol"):
            figure("jtol_uipp", f"{jtol['jtol_uipp']:.4f}")
            figure("rj_ui", f"{jtol['rj_ui']:.4f}")
        else:
            details.line("jtol: not run (its training did not end in done); no jtol_uipp, no rj_ui")

        summary = {"params": str(params), "trained": {"train": trained, "drift": drift["done"] == 1,
                                                      "jtol": jtol["done"] == 1}}
        if trained:
            codes = {name: train[name] for name in ("cs", "alpha", "pii", "pia", "dlev", "dlev_neg")}
            eye = model_run.run_model(params, folder / "codes", "codes", binary=binary, len_cm=LEN_CM,
                                      codes=codes, bits=100_000)
            details.run("codes at the trained codes (eye, margins)", eye)
            summary["train"] = {k: train[k] for k in ("train_us", *model_run.CODE_NAMES)}
            summary.update({"eye_mv": eye["eye_mv"], "margin_mv": eye["margin_mv"]})
        else:
            details.line("codes: not run (no trained codes)")
        if drift["done"] == 1:
            summary["drift"] = {k: drift[k] for k in ("drift_errors", "drift_bits", "drift_model_errors",
                                                      "drift_model_bits")}
        if jtol["done"] == 1:
            summary["jtol"] = {k: v for k, v in jtol.items() if k.startswith("jtol_") or k == "rj_ui"}
        (folder / "model_summary.json").write_text(json.dumps(summary, indent=1) + "\n")
        details.line(f"bench time {time.time() - t0:.0f} s")
        return 0
    except Exception as err:     # every failure is reported and fails the bench
        details.line("FAILED: " + str(err))
        details.line(traceback.format_exc())
        print("model bench failed: " + safe(err), file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
