#!/usr/bin/env python3
"""The model bench: the real-number model of the lane around the real logic, at one corner.

Run by sign-off from the project's root, once per corner, as a command bench:

    .venv/bin/python benches/model.py [--params FILE [--drift-params FILE]] [--binary FILE]

It reads SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_CORNER, SIGNOFF_VDD, SIGNOFF_TEMP,
SIGNOFF_PROCESS, SIGNOFF_GBPS and SIGNOFF_WSCALE, and in SIGNOFF_DIR, in this order:

  1. the corner's parameter set from block runs on transistors at this corner (python/stabaud/blockruns.py,
     corner_set with linearity=False: the linearity run is a diagnostic that no item comes from; 20 cm of
     channel), the front end fitted at FIRST_CS (with 0, 15 and 8) and interpolated at the other Cs codes, and
     beside them, in a thread of its own, the model's build into SIGNOFF_DIR/model_build (no bench, corner or
     earlier run shares it); then the front end fitted at every Cs code that the trainings of steps 2 and 3 and
     the jtol run reach on the set and at the drift set's codes (fitted_codes, in SIGNOFF_DIR/fitting: the runs
     made, the codes of their traces that were interpolated fitted, and again until none is; its jtol run is the
     bench's), so that every run below gives what a set with every code fitted gives; the bench checks every
     run's trace for it at its end;
  2. train: reset, then the logic trains; train_us is the link time from reset to done;
  3. side by side (at most MAX_RUNS model runs at once): the trainings from reset with the bench clocks
     k ui / PHASES later than the first training's (k = 1 .. PHASES - 1; the run's step_ps from bit 0), so that
     the lane trains from PHASES sampling phases across a UI (train_us_phase0 .. train_us_phase7, phase 0 being
     the training of step 2); when that training ended in done, the drift ramp's
     block runs (blockruns.write_drift_params at the ramp's ends, for every Cs from 0 to one code above the
     trained one, clipped to 15: a set with the corner's items and the ends' items); and on the corner's set the
     trainings with the transmitter PPM faster and PPM slower than the receive clocks (train_us_ppm: the worse
     of the two), the jitter tolerance (jtol: step 1's run) and the eye at the trained codes (codes, for the
     details);
  4. on the drift set, side by side: the drift up (trained at the ramp's start, 0.665 V / 0 C, then the ramp
     to 0.735 V / 100 C over 1e7 bits, by the count of decisions), the drift down (the reverse), and the drift
     up with the transmitter DRIFT_PPM faster. drift_errors is the sum of both directions' errors (the logic's
     prbs_check counters), drift_bits the fewer of their bits; each direction's figures, excursions and losses
     of lock are printed with its prefix (drift_up_..., drift_down_...); drift_errors_ppm, drift_bits_ppm and
     drift_lol_ppm are the run with the offset's, train_lol_ppm the trainings at +-PPM's. drift_lol is the
     losses of lock that the logic flagged (its LOL register, read at each run's end) in both directions, the
     drift up with the offset and the two trainings at +-PPM. A run that flags a loss of lock says so on stderr:
     its cause and when;
  5. beside them, two checks of the model against transistors (none with --params: no block runs): the front
     end's (fe_agreement) at the Cs codes the training visited (its start code and every code its adaptation
     probed, from its trace): a transistor PRBS7 run of the front-end deck (blockruns.front_end_checks: the
     channel itself, the bench clocks CHECK_DELAY_UI later than the block runs' fit runs, the sequence from its
     bit CHECK_FIRST_BIT) against the model's mode frontend on the same bits and clock crossings, compared from
     CHECK_HISTORY_UI on over one PRBS7 period (measure.waveform_error): fe_err_pct the largest rms difference in
     % of that code's main cursor, fe_err_rms_mv and fe_err_max_mv beside it; and the latch threshold's
     (latch_threshold_agreement): a plain dt_latch's input flip at the signed DAC codes THR_CHECK_CODES, between
     the points of the block runs' table (blockruns.threshold_flips), against the model's threshold at the same
     DAC output (front_end_fit.latch_threshold), each taken from its flip at code 0: latch_thr_err_mv the largest
     difference;
  6. jtol: at JTOL_MHZ, the sinusoidal jitter tolerance for BER 1e-6 with 0.01 UI rms of random jitter,
     decided by the logic's PRBS checker on noisy decisions and by the statistical estimate with their whole
     sigma (docs/model.md, section Jitter tolerance): jtol_uipp the worst from 1 to 40 MHz, rj_ui the random
     jitter, latch_noise_mv and clock_jitter_ps_rms the decision noise the set gives.

It prints only the figure lines of FIGURE_ORDER on stdout; everything else goes to model_details.txt in
SIGNOFF_DIR.

A training that does not end in done is a result of the design, not a failed simulation: the sequencer's
FAILED state (a step reached its time-out) holds until a new training, so such a lane does not train within the
run's limit of TRAIN_LIMIT_US of link time (each run is given it as timeout_us), nor at all. The bench then
says so on stderr in plain words (the step that timed out and when) and
  - train: prints train_us = TRAIN_LIMIT_US, a lower bound of the time to train (above the specification's
    1500 us), never the link time at which the sequencer gave up (200 us for a time-out of ACQ); a training at
    +-PPM likewise counts as TRAIN_LIMIT_US in train_us_ppm;
  - drift: when the corner's training did not end in done, runs no ramp ends and no drift, and prints
    drift_bits = 0 (no bit was checked during the ramps) and no drift_errors or drift_lol (none were counted);
    when a drift run's own training does not end in done, the same for the figures it feeds (drift_bits = 0
    and no drift_errors or drift_lol; drift_bits_ppm = 0 and no drift_errors_ppm or drift_lol);
  - jtol: prints none of its figures (no trial ran);
  - skips the eye at the trained codes (there are none),
and the details say why. It exits 0 then, with every figure that it could give. It exits non-zero, with the
reason on stderr, when a block run or a model run fails, a figure is missing, an assertion of the model or of
the logic fails, or a drift ramp stops short. --params FILE takes a parameter file instead of the block runs (a
run outside sign-off; the details say so), --drift-params FILE the drift set (else the --params file, which must
then hold the ramp's ends); --binary FILE a model binary already built.
"""

import argparse
import json
import math
import sys
import time
import traceback
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.append(str(ROOT / "python"))

import numpy as np  # noqa: E402

from stabaud import blockruns, front_end_fit, measure, model_run, prbs, signoff_env  # noqa: E402

LEN_CM = 20.0
DRIFT_BITS = 10_000_000
RJ_UI = 0.01
JTOL_MHZ = [1, 2, 4, 10, 20, 40, 100]
# the transmitter's frequency offsets, ppm: the trainings at +-PPM, the drift up at +DRIFT_PPM
PPM = 200.0
DRIFT_PPM = 100.0
# model runs at once: half the machine's cores (4 of 8), the machine's share of this bench; on 2 cores one
MAX_RUNS = signoff_env.share(0.5)
# ngspice runs at once in this bench's block runs: as many as the machine has cores, those beyond half of them at
# nice signoff_env.EXTRA_NICE more than the bench's own (blockruns.JOBS and BASE_JOBS say why); the bench runs at
# nice 5 in sign-off (signoff/stabaud.toml), where every run starts at once, so its processes fill the cores that the
# lanes and the flow leave free
BLOCK_JOBS = signoff_env.share(1.0)
# us of link time, the limit of each run's training (the model's timeout_us): above the sum of the
# sequencer's reset time-outs (1500 us) and the specification's train_time row (1500 us)
TRAIN_LIMIT_US = 2000.0
# the figures a drift run gives for each direction (printed with its prefix: drift_up_errors, ...), its losses of
# lock (drift_up_lol, drift_down_lol) after them
DRIFT_FIGURES = ("drift_errors", "drift_bits", "drift_model_errors", "drift_model_bits", "drift_share_end",
                 "drift_span_cs", "drift_span_alpha", "drift_span_dlev", "drift_span_pii", "drift_span_pia",
                 "drift_margin_min_mv")
SPANS = ("drift_span_cs", "drift_span_alpha", "drift_span_dlev", "drift_span_pii", "drift_span_pia")
# the bench clocks' phases across a UI from which the lane trains from reset (train_us_phase0 .. 7)
PHASES = 8
# the model's front end against the front end's transistors (fe_agreement): the check runs' bench clocks half a UI
# later than the block runs' fit runs' (clock delay 0), their PRBS7 from its bit CHECK_FIRST_BIT (33: so that its bits
# meet the four latch phases otherwise than from the sequence's start), compared from CHECK_HISTORY_UI (the pulse
# window's 44 UI: every bit that reaches the slicer input has been sent) over one PRBS7 period
CHECK_DELAY_UI = 0.5
CHECK_FIRST_BIT = 33
CHECK_HISTORY_UI = 44
CHECK_PERIOD = 127
CHECK_TAIL_BITS = 3
# the latch threshold's check (latch_threshold_agreement): signed alpha DAC codes between the table's (0, 16, ...
# 112, 127), both signs (a negative code: the DAC's outputs swapped), and code 0 for the latch's own offset
THR_CHECK_CODES = (0, 8, -24, 40, -56, 72, -88, 104, -116)
# The Cs codes whose front end the block runs fit first (blockruns.corner_set adds 0, 15 and 8), as the lane
# bench's FIRST_CS; fitted_codes fits the codes that the trainings reach.
FIRST_CS = (4,)
# ngspice runs at once in each check, beside the drift ramp's block runs: as BLOCK_JOBS
CHECK_JOBS = signoff_env.share(1.0)
FIGURE_ORDER = ("train_us", *(f"train_us_phase{k}" for k in range(PHASES)), "train_us_ppm", "drift_errors",
                "drift_bits", "drift_lol",
                *(f.replace("drift_", f"drift_{d}_", 1) for d in ("up", "down")
                  for f in DRIFT_FIGURES + ("drift_lol",)),
                "drift_errors_ppm", "drift_bits_ppm", "drift_lol_ppm", "train_lol_ppm",
                "fe_err_pct", "fe_err_rms_mv", "fe_err_max_mv", "latch_thr_err_mv",
                "jtol_uipp", "rj_ui", "latch_noise_mv", "clock_jitter_ps_rms")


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


def train_time(figures, trained):
    """train_us of a training run, or TRAIN_LIMIT_US (a lower bound) for one that did not end in done."""
    return float(figures["train_us"]) if trained else TRAIN_LIMIT_US


def phase_steps(ui_s, phases=PHASES):
    """The bench clocks' steps, ps, of the trainings across a UI: k ui / phases for k = 1 .. phases - 1 (phase 0
    is the bench's first training, with no step)."""
    if not (isinstance(ui_s, float) and math.isfinite(ui_s) and ui_s > 0):
        raise ModelBenchError(f"ui {ui_s!r}: a positive number of seconds is needed")
    if isinstance(phases, bool) or not isinstance(phases, int) or phases < 2:
        raise ModelBenchError(f"phases {phases!r}: an integer of at least 2")
    return {k: k * ui_s * 1e12 / phases for k in range(1, phases)}


ACQ, ADAPT = 1, 2          # the training states of the trace (model_run.read_trace: state, its 9th column)


def training_codes(rows):
    """The Cs codes a training visited, from its trace rows (model_run.read_trace): the Cs at the end of ACQ (the
    training's start code, as INIT loads it), then each Cs that ADAPT probed, in the order first probed."""
    acq = [r[1] for r in rows if r[8] == ACQ]
    if not acq:
        raise ModelBenchError("the training's trace has no row in ACQ")
    codes = [acq[-1]]
    for r in rows:
        if r[8] == ADAPT and r[1] not in codes:
            codes.append(r[1])
    return codes


def check_bits():
    """The front end check's bits: PRBS7 from its bit CHECK_FIRST_BIT, over CHECK_HISTORY_UI, one period and
    CHECK_TAIL_BITS."""
    n = CHECK_HISTORY_UI + CHECK_PERIOD + CHECK_TAIL_BITS
    return prbs.prbs7(CHECK_FIRST_BIT + n)[CHECK_FIRST_BIT:]


def front_end_check(env, folder, params_path, binary, codes):
    """fe_agreement's check at the Cs codes `codes`: {cs: (measure.WaveformError of the model against the
    transistors, that code's main cursor V)}."""
    params = blockruns.read_params(params_path)
    ui = float(params["ui"])
    bits = check_bits()
    runs = blockruns.front_end_checks(env, folder / "fe_check", codes, bits, CHECK_DELAY_UI * ui, jobs=CHECK_JOBS,
                                      len_cm=LEN_CM)
    # the window on the model's 1 ps grid from t_from (a whole UI count of 62.5 ps is a whole 0.5 ps)
    t_from = CHECK_HISTORY_UI * ui
    t_to = t_from + math.floor(((len(bits) - CHECK_TAIL_BITS) * ui - t_from) / 1e-12 + 1e-6) * 1e-12
    out = {}
    for cs in codes:
        r = runs[cs]
        got = model_run.run_model(params_path, folder / "fe_check" / f"model_cs{cs}", "frontend", binary=binary,
                                  fe_cs=cs, fe_start_ps=t_from * 1e12, fe_stop_ps=t_to * 1e12,
                                  fe_delay_ps=(r.cross - float(params["cki_cross"])) * 1e12, tx_bits=bits,
                                  len_cm=LEN_CM)
        wave = model_run.read_frontend(got["frontend"])
        out[cs] = (measure.waveform_error(r.t, r.x, wave["t"], wave["x"], t_from, t_to),
                   float(np.max(params[f"pulse_cs{cs}"])))
    return out


def front_end_figures(checks):
    """fe_err_pct (the largest rms difference in % of its code's main cursor), fe_err_rms_mv (that code's rms) and
    fe_err_max_mv (the largest difference of any code), from front_end_check's result."""
    if not checks:
        raise ModelBenchError("front-end check: no Cs code checked")
    pct = {cs: 100.0 * e.rms / main for cs, (e, main) in checks.items()}
    worst = max(pct, key=pct.get)
    return {"fe_err_pct": pct[worst], "fe_err_rms_mv": 1e3 * checks[worst][0].rms,
            "fe_err_max_mv": 1e3 * max(abs(e.worst) for e, _ in checks.values())}


def threshold_errors(flips, params):
    """latch_threshold_agreement's differences: [(code, the model's DAC output V (code x dac_step), the latch's flip
    less its flip at code 0 V, the model's threshold there V)] of the codes but 0, and the largest |latch - model|
    V. flips: blockruns.threshold_flips' [(code, refp - refn, flip)], which must hold code 0."""
    zero = [f for c, _, f in flips if c == 0]
    if len(zero) != 1:
        raise ModelBenchError("latch threshold check: code 0 (the latch's own offset) missing or twice")
    step = float(params["dac_step"])
    rows = [(c, c * step, f - zero[0], float(front_end_fit.latch_threshold(params, c * step)))
            for c, _, f in flips if c != 0]
    if not rows:
        raise ModelBenchError("latch threshold check: no code but 0")
    return rows, max(abs(m - t) for _, _, m, t in rows)


def worse_training(fast, slow):
    """train_us_ppm: the longer of the two trainings' times ((train_us, trained) each)."""
    return max(train_time(*fast), train_time(*slow))


def trainings(ui_s):
    """The bench's trainings from reset: {run name: run_model options}: the first, those from PHASES - 1 more bench
    clock phases (phase_steps) and those at +-PPM."""
    return {"train": {}, **{f"train_phase{k}": {"step_ps": ps, "step_bit": 0} for k, ps in phase_steps(ui_s).items()},
            "train_ppm_fast": {"ppm": PPM}, "train_ppm_slow": {"ppm": -PPM}}


def fitted_codes(corner, run):
    """The corner's set (a blockruns.CornerSet) fitted at every Cs code that the bench's trainings and its jitter
    tolerance run reach: the trainings (trainings(); run(name, mode, params, **options) each) on the set, the Cs
    codes of their traces and, where the first ended in done, the drift set's codes (neighbours of its Cs) fitted
    where they were interpolated (corner.add), and again until no code is added; then the jtol run, and the same
    again from the trainings if its trace holds a code that was interpolated. Returns (each round's codes, the
    jtol run), the jtol run the bench's own. A model run whose trace holds only fitted codes gives what a set with
    every code fitted gives; the bench checks every run's trace at its end."""
    names = trainings(float(blockruns.read_params(corner.path)["ui"]))
    rounds = []
    for _ in range(blockruns.N_CS):
        with ThreadPoolExecutor(max_workers=MAX_RUNS) as pool:
            jobs = {name: pool.submit(run, f"fitting/{name}", "train", corner.path, **opts)
                    for name, opts in names.items()}
            got = {name: job.result() for name, job in jobs.items()}
        need = set().union(*(model_run.trace_cs(r["trace"]) for r in got.values()))
        if got["train"]["done"] == 1:
            need |= set(neighbours(got["train"]["cs"]))
        rounds.append(sorted(need))
        missing = sorted(need - set(corner.simulated))
        if not missing:
            jtol = run("fitting/jtol", "jtol", corner.path, rj_ui=RJ_UI, jtol_mhz=JTOL_MHZ)
            missing = sorted(set(model_run.trace_cs(jtol["trace"])) - set(corner.simulated))
            if not missing:
                return rounds, jtol
            rounds.append(f"jtol {missing}")
        corner.add(missing)
    raise ModelBenchError(f"the trainings reached interpolated Cs codes in {blockruns.N_CS} rounds: {rounds}")


def neighbours(cs):
    """The Cs codes whose front end the drift set takes at the ramp's ends: every code from 0 to one above the
    trained Cs, clipped to 15. A drift run trains at a ramp end from the highest of them (the harness writes it
    into INIT) and the adaptation's bisection and thickness search may end on any code below it: at ss a drift
    run's training at a ramp end went to Cs 0 from a corner trained at Cs 3 (the model bench at ss, 2026-12-22,
    the set's codes then the trained Cs, one above and two below, where the run stopped on a Cs without ends)."""
    if isinstance(cs, bool) or not isinstance(cs, int) or not 0 <= cs <= 15:
        raise ModelBenchError(f"trained Cs {cs!r} is not a code 0..15")
    return list(range(0, min(cs + 1, 15) + 1))


def drift_figures(figures, what, down=False):
    """A drift run's figures of DRIFT_FIGURES; raises on a missing one or a ramp that stopped short of its end
    (share 1 for a drift up, 0 for a drift down) or did not say it was done."""
    missing = [n for n in DRIFT_FIGURES + ("drift_done",) if n not in figures]
    if missing:
        raise ModelBenchError(f"{what}: figure(s) {', '.join(missing)} not printed")
    end = figures["drift_share_end"]
    if figures["drift_done"] != 1 or (end > 0.001 if down else end < 0.999):
        raise ModelBenchError(f"{what}: the ramp reached a share of {end} only (it runs to {0 if down else 1})")
    return {n: figures[n] for n in DRIFT_FIGURES}


def both_directions(up, down):
    """drift_errors (the sum of both directions') and drift_bits (the fewer of their bits)."""
    return up["drift_errors"] + down["drift_errors"], min(up["drift_bits"], down["drift_bits"])


def lol_report(figures, what, from_us=None, since="done"):
    """A run's losses of lock (the LOL register's count, read at its end) and, when it flagged any, the plain
    message of its cause and time: the link time at which STATUS.lol was first seen set, and how long after
    from_us (the ramp's start, or done) that was."""
    count = figures["lol_count"]
    if count == 0:
        return 0, None
    first = figures["lol_first_us"]
    when = f"STATUS.lol first seen set at {first:.1f} us of link time" if first >= 0 else "STATUS.lol not seen set"
    if first >= 0 and from_us is not None:
        when += f", {first - from_us:.1f} us after {since}"
    return count, (f"model bench, {what}: {count} loss(es) of lock flagged (LOL count), cause "
                   f"{model_run.lol_text(figures['lol_causes'])}; {when}")


def jtol_summary(jtol):
    """The jitter tolerance's tables for model_summary.json: "jtol" the row's frequencies (1 to 40 MHz, each
    jtol_<f>mhz_uipp, whose least is jtol_uipp) with jtol_uipp, jtol_ber, jtol_cap_uipp, rj_ui and the decision
    noise; "jtol_beyond_row" the frequencies above 40 MHz; "jtol_bits" each frequency's bits."""
    import re
    row, beyond, bits = {}, {}, {}
    for name, value in jtol.items():
        m = re.fullmatch(r"jtol_([0-9p]+)mhz_(uipp|bits)", name)
        if m:
            mhz = float(m[1].replace("p", "."))
            (bits if m[2] == "bits" else row if mhz <= 40.0 else beyond)[name] = value
    for name in ("jtol_uipp", "jtol_ber", "jtol_cap_uipp", "rj_ui", "noise_rms_mv", "latch_noise_mv",
                 "clock_jitter_ps_rms"):
        row[name] = jtol[name]
    return {"jtol": row, "jtol_beyond_row": beyond, "jtol_bits": bits}


def fmt(value):
    return f"{value:.4f}" if isinstance(value, float) else str(value)


def main(argv=None):
    ap = argparse.ArgumentParser(description="the model bench (sign-off command bench)")
    ap.add_argument("--params", help="a parameter file instead of the block runs (a run outside sign-off)")
    ap.add_argument("--drift-params", help="with --params: the drift set (default: the --params file)")
    ap.add_argument("--binary", help="a model binary already built (a run outside sign-off, or a test)")
    args = ap.parse_args(argv)
    try:
        folder = signoff_env.read(["DIR"], folders=("DIR",))["dir"]
    except signoff_env.SignoffEnvError as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 2
    details = Details(folder / "model_details.txt")
    t0 = time.time()
    out = {}
    try:
        env = corner = None
        # the model's build (Verilator) in a thread beside the block runs; a failed build fails the bench with its
        # reason once the block runs have ended (or failed: then theirs is the reason given)
        def build():
            path = model_run.build(folder / "model_build")
            details.line(f"model built in {time.time() - t0:.0f} s from the bench's start: {path}")
            return path
        with ThreadPoolExecutor(max_workers=1) as builder:
            built = None if args.binary else builder.submit(build)
            if args.params:
                params = Path(args.params).resolve()
                if not params.is_file():
                    raise ModelBenchError(f"parameter file {params} missing")
                details.line(f"parameter file given with --params: {params} (no block runs)")
            else:
                env = blockruns.environment()
                details.line("environment: " + ", ".join(f"{k} {v}" for k, v in env.items()))
                corner = blockruns.corner_set(env, folder / "blockruns", FIRST_CS, len_cm=LEN_CM, linearity=False,
                                              jobs=BLOCK_JOBS)
                params = corner.path
                details.line(f"the corner's parameter file from block runs: {params} ({time.time() - t0:.0f} s), "
                             f"the front end fitted at Cs {corner.simulated}")
            binary = Path(args.binary) if args.binary else built.result()
        details.line(f"model binary: {binary} ({time.time() - t0:.0f} s)")
        limit = {"binary": binary, "len_cm": LEN_CM, "timeout_us": TRAIN_LIMIT_US}

        def run(name, mode, on, **opts):
            return model_run.run_model(on, folder / name, mode, **limit, **opts)

        jtol_run = None
        if corner is not None:
            rounds, jtol_run = fitted_codes(corner, run)
            params = corner.path
            details.line(f"the front end fitted at Cs {corner.simulated} ({time.time() - t0:.0f} s): the Cs codes of "
                         f"the trainings' traces, round by round, {rounds}")
        train = run("train", "train", params)
        details.run("train", train)
        trained = check_run(train, "train")
        out["train_us"] = f"{train_time(train, trained):.3f}"
        if not trained:
            details.line(f"train: not done; train_us printed as the run's limit, {TRAIN_LIMIT_US:g} us")

        with ThreadPoolExecutor(max_workers=MAX_RUNS) as pool:
            drift_set = None
            if trained:
                if args.params:
                    drift_set = pool.submit(lambda: Path(args.drift_params).resolve() if args.drift_params
                                            else params)
                else:
                    cs_codes = neighbours(train["cs"])
                    drift_set = pool.submit(blockruns.write_drift_params, env, folder / "drift_blockruns", params,
                                            cs_codes=cs_codes, jobs=BLOCK_JOBS)
                    details.line(f"drift: the ramp's ends run for Cs {cs_codes} (0 to one above the trained Cs "
                                 f"{train['cs']})")
            jobs = {"train_fast": pool.submit(run, "train_ppm_fast", "train", params, ppm=PPM),
                    "train_slow": pool.submit(run, "train_ppm_slow", "train", params, ppm=-PPM),
                    # the jtol run that fitted_codes made on the same set, or one here (--params)
                    "jtol": pool.submit(lambda: jtol_run) if jtol_run is not None else
                    pool.submit(run, "jtol", "jtol", params, rj_ui=RJ_UI, jtol_mhz=JTOL_MHZ)}
            if trained:
                codes = {name: train[name] for name in ("cs", "alpha", "pii", "pia", "dlev", "dlev_neg")}
                jobs["codes"] = pool.submit(run, "codes", "codes", params, codes=codes, bits=100_000)
            checks = {}
            if env is not None:
                visited = training_codes(model_run.read_trace(train["trace"]))
                details.line(f"checks against transistors at the Cs codes the training visited: {visited}")
                checks["fe"] = pool.submit(front_end_check, env, folder, params, binary, visited)
                checks["thr"] = pool.submit(blockruns.threshold_flips, env, folder / "thr_check", THR_CHECK_CODES,
                                            jobs=CHECK_JOBS)
            steps = phase_steps(float(blockruns.read_params(params)["ui"]))
            phase_jobs = {k: pool.submit(run, f"train_phase{k}", "train", params, step_ps=ps, step_bit=0)
                          for k, ps in steps.items()}
            results = {k: f.result() for k, f in jobs.items()}
            phase_runs = {k: f.result() for k, f in phase_jobs.items()}
            check_results = {k: f.result() for k, f in checks.items()}
            drift = {}
            if trained:
                dset = Path(drift_set.result())
                if not dset.is_file():
                    raise ModelBenchError(f"drift set {dset} missing")
                details.line(f"drift set: {dset} ({time.time() - t0:.0f} s)")
                djobs = {"up": pool.submit(run, "drift_up", "drift", dset, bits=DRIFT_BITS, drift_dir="up"),
                         "down": pool.submit(run, "drift_down", "drift", dset, bits=DRIFT_BITS, drift_dir="down"),
                         "ppm": pool.submit(run, "drift_up_ppm", "drift", dset, bits=DRIFT_BITS, drift_dir="up",
                                            ppm=DRIFT_PPM)}
                drift = {k: f.result() for k, f in djobs.items()}

        # the trainings from the other phases across a UI
        out["train_us_phase0"] = out["train_us"]
        for k, r in phase_runs.items():
            what = f"train with the bench clocks {steps[k]:.4f} ps later (phase {k} of {PHASES})"
            details.run(what, r)
            ok = check_run(r, what)
            out[f"train_us_phase{k}"] = f"{train_time(r, ok):.3f}"
            details.line(f"phase {k}: " + (f"done in {r['train_us']:.3f} us, codes " +
                         ", ".join(f"{n} {r[n]}" for n in model_run.CODE_NAMES) if ok else
                         f"not done; train_us_phase{k} printed as the run's limit, {TRAIN_LIMIT_US:g} us"))

        # the model against transistors: the front end at the Cs codes the training visited, the latch threshold
        if check_results:
            for cs, (e, main) in check_results["fe"].items():
                details.line(f"front-end check at Cs {cs}: the model against a transistor PRBS7 run, rms "
                             f"{e.rms * 1e3:.3f} mV ({100 * e.rms / main:.2f} % of the {main * 1e3:.1f} mV main "
                             f"cursor), largest {e.worst * 1e3:+.3f} mV at {e.at * 1e9:.4f} ns, {e.points} points")
            for name, value in front_end_figures(check_results["fe"]).items():
                out[name] = f"{value:.4f}"
            rows, worst = threshold_errors(check_results["thr"], blockruns.read_params(params))
            for c, v, m, t in rows:
                details.line(f"latch threshold at code {c:+d} (the model's DAC output {v * 1e3:+.3f} mV): the latch "
                             f"{m * 1e3:+.3f} mV, the model {t * 1e3:+.3f} mV, apart {(t - m) * 1e3:+.3f} mV")
            out["latch_thr_err_mv"] = f"{worst * 1e3:.4f}"
        else:
            details.line("checks against transistors: not run (--params: no block runs); no fe_err_pct, fe_err_rms_mv, "
                         "fe_err_max_mv or latch_thr_err_mv")

        # the trainings at +-PPM
        fast, slow = results["train_fast"], results["train_slow"]
        details.run(f"train with the transmitter {PPM:g} ppm faster", fast)
        details.run(f"train with the transmitter {PPM:g} ppm slower", slow)
        ok_fast = check_run(fast, f"train at +{PPM:g} ppm")
        ok_slow = check_run(slow, f"train at -{PPM:g} ppm")
        for tag, r, ok in (("+", fast, ok_fast), ("-", slow, ok_slow)):
            details.line(f"train at {tag}{PPM:g} ppm: " + (f"done in {r['train_us']:.3f} us" if ok else
                         f"not done; counted as the run's limit, {TRAIN_LIMIT_US:g} us"))
        out["train_us_ppm"] = f"{worse_training((fast, ok_fast), (slow, ok_slow)):.3f}"

        # losses of lock: every run's, read at its end; those of the drift runs and the offset runs make drift_lol
        lols = {}
        for key, what, r in (("train", "train", train), ("train_fast", f"train at +{PPM:g} ppm", fast),
                             ("train_slow", f"train at -{PPM:g} ppm", slow)):
            lols[key], message = lol_report(r, what, r.get("train_us"))
            if message:
                print(safe(message), file=sys.stderr, flush=True)
                details.line(message)
        out["train_lol_ppm"] = lols["train_fast"] + lols["train_slow"]

        # the drift, both directions and with the offset
        if not trained:
            details.line("drift: not run: the corner's training did not end in done, so no ramp ends were run; "
                         "drift_bits printed as 0, no drift_errors and no drift_lol; drift_bits_ppm 0, no "
                         "drift_errors_ppm")
            out["drift_bits"] = 0
            out["drift_bits_ppm"] = 0
        else:
            got = {}
            for key, what in (("up", "drift up"), ("down", "drift down"), ("ppm", f"drift up at +{DRIFT_PPM:g} ppm")):
                r = drift[key]
                details.run(what, r)
                got[key] = drift_figures(r, what, down=key == "down") if check_run(r, what) else None
                lols[key], message = lol_report(r, what, r.get("drift_start_us"), "the ramp's start")
                if message:
                    print(safe(message), file=sys.stderr, flush=True)
                    details.line(message)
                if got[key]:
                    details.line(f"{what}: {got[key]['drift_errors']} errors in {got[key]['drift_bits']} bits, "
                                 f"least margin {got[key]['drift_margin_min_mv']:.3f} mV, excursions "
                                 + ", ".join(f"{n[11:]} {got[key][n]}" for n in SPANS) +
                                 f"; {lols[key]} loss(es) of lock")
            if got["up"] and got["down"]:
                out["drift_errors"], out["drift_bits"] = both_directions(got["up"], got["down"])
            else:
                details.line("drift: a direction's training did not end in done; drift_bits printed as 0, "
                             "no drift_errors and no drift_lol")
                out["drift_bits"] = 0
            for key in ("up", "down"):
                if got[key]:
                    for name, value in got[key].items():
                        out[name.replace("drift_", f"drift_{key}_", 1)] = fmt(value)
                    out[f"drift_{key}_lol"] = lols[key]
            if got["ppm"]:
                out["drift_errors_ppm"] = got["ppm"]["drift_errors"]
                out["drift_bits_ppm"] = got["ppm"]["drift_bits"]
                out["drift_lol_ppm"] = lols["ppm"]
            else:
                details.line(f"drift at +{DRIFT_PPM:g} ppm: its training did not end in done; drift_bits_ppm "
                             "printed as 0, no drift_errors_ppm")
                out["drift_bits_ppm"] = 0
            if got["up"] and got["down"] and got["ppm"]:
                out["drift_lol"] = sum(lols[k] for k in ("up", "down", "ppm", "train_fast", "train_slow"))
                details.line(f"drift_lol: the losses of lock of the drift up and down, the drift up at "
                             f"+{DRIFT_PPM:g} ppm and the trainings at +-{PPM:g} ppm: " +
                             ", ".join(f"{k} {lols[k]}" for k in ("up", "down", "ppm", "train_fast", "train_slow")))

        # the jitter tolerance
        jtol = results["jtol"]
        details.run("jtol", jtol)
        if check_run(jtol, "jtol"):
            for name in ("jtol_uipp", "rj_ui", "latch_noise_mv", "clock_jitter_ps_rms"):
                out[name] = f"{jtol[name]:.4f}"
            details.line(f"jtol: sigma's parts: front end {jtol['noise_rms_mv']:.4f} mV rms, latch "
                         f"{jtol['latch_noise_mv']:.4f} mV rms, clock jitter {jtol['clock_jitter_ps_rms']:.4f} ps "
                         f"rms; random jitter {jtol['rj_ui']:.4f} UI rms at each launch")
        else:
            details.line("jtol: not run (its training did not end in done); none of its figures")

        _, message = lol_report(jtol, "jtol", jtol.get("train_us"))
        if message:
            details.line(message + " (a trial past the tolerance may lose lock: not counted in drift_lol)")

        # each model run's own CPU (model_run's count from os.wait4), for the cost of a corner
        folders = {"up": "drift_up", "down": "drift_down", "ppm": "drift_up_ppm"}
        runs_cpu = [("train", train), *results.items(), *((f"train_phase{k}", v) for k, v in phase_runs.items()),
                    *((folders[k], v) for k, v in drift.items())]
        details.line("model runs' own CPU (model_run's counts): " +
                     ", ".join(f"{k} {v['cpu_s']:.1f} s" for k, v in runs_cpu if "cpu_s" in v) +
                     f"; in all {sum(v.get('cpu_s', 0.0) for _, v in runs_cpu):.1f} s")

        if corner is not None:
            strays = {k: sorted(set(model_run.trace_cs(v["trace"])) - set(corner.simulated))
                      for k, v in runs_cpu if v.get("trace")}
            strays = {k: v for k, v in strays.items() if v}
            if strays:
                raise ModelBenchError("model runs reached Cs codes whose front end was interpolated, not fitted: " +
                                      ", ".join(f"{k} {v}" for k, v in strays.items()))
            details.line(f"every model run's trace holds only Cs codes whose front end was fitted ({corner.simulated})")
        summary = {"params": str(params), "trained": {"train": trained, "jtol": jtol["done"] == 1}}
        if "codes" in results:
            eye = results["codes"]
            details.run("codes at the trained codes (eye, margins)", eye)
            if eye["assert_failures"]:
                raise ModelBenchError("codes: assertion failures: " + "; ".join(eye["assertions"][:5]))
            summary["train"] = {k: train[k] for k in ("train_us", *model_run.CODE_NAMES)}
            summary.update({"eye_mv": eye["eye_mv"], "margin_mv": eye["margin_mv"]})
        else:
            details.line("codes: not run (no trained codes)")
        if jtol["done"] == 1:
            summary.update(jtol_summary(jtol))
        summary["drift"] = {k: v for k, v in out.items() if k.startswith("drift_")}
        (folder / "model_summary.json").write_text(json.dumps(summary, indent=1) + "\n")
    except Exception as err:     # every failure is reported and fails the bench
        details.line("FAILED: " + str(err))
        details.line(traceback.format_exc())
        print("model bench failed: " + safe(err), file=sys.stderr)
        return 1
    for name in FIGURE_ORDER:
        if name in out:
            print(f"{name} = {out[name]}", flush=True)
    details.line(f"bench time {time.time() - t0:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
