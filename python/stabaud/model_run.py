"""Build and run the real-number SystemVerilog model of the Stabaud lane (model/, with the real rtl/ logic).

    build(dest) -> Path of the Verilator binary
        Verilates model/*.sv and rtl/*.sv (top model_top) into DEST, every time it is called: each bench, script
        or test session builds its own model in its own folder, and no build is taken from an earlier one.
        Verilator runs with -j 2 and no tuning for the build machine. Raises ModelRunError on a failed build
        (its log is DEST/build.log).

    run_model(params_path, folder, mode, **options) -> dict
        Runs the binary in FOLDER (created) with the parameter file PARAMS_PATH in MODE (train, codes, drift,
        jtol, script, bathtub, frontend), writes its output to FOLDER/model_<mode>.log and returns the figures
        that it printed as `name = value` lines (ints or floats), with
            "notes": the `note:` lines, "assertions": the lines of every assertion that failed (the model's
            and the logic's), "assert_failures": their count, "log": the log's Path, "cpu_s": the CPU seconds
            of the run's own process (run_counted), "trace": the trace file's Path (train, drift, jtol and
            script write one), "frontend": the slicer input's file (mode frontend, FOLDER/model_frontend.txt,
            read back and checked by read_frontend).
        Raises ModelRunError when the run exits non-zero (a $fatal, e.g. a missing or garbled parameter
        item), a line of the form `name = value` holds no number, a figure that the mode must print is
        missing, or the loss-of-lock figures that every run ends with (lol, lol_count, lol_causes,
        lol_first_us) are out of their range or disagree (check_lol).

    check_lol(figures, mode) / lol_text(lol_causes) -> the causes in words

    run_counted(cmd, cwd, wall_s) -> (exit code, output, CPU seconds of that process alone)

    train_and_eye(params_path, folder, bits=100000, **options) -> (train figures, codes figures)
        Training, then mode codes at the trained codes (the codes the logic found and the model's eye there).

    read_trace(path) -> the trace file's rows; trace_cs(path): the Cs codes in them.

    read_frontend(path) -> {"header", "t", "x"}: mode frontend's file (numpy arrays, s and V).

    bathtub_curves(figures) -> {"phase_ps", "ber_phase", "ber_phase_after1", "thr_mv", "ber_thr_after1",
        "ber_thr_after0"} (numpy arrays; mode bathtub, docs/model.md, section Bathtub)
    openings(x, ber, target) -> the widest contiguous range of x with ber <= target (edges by log-linear
        interpolation), with flags for a range that reaches the scan's end
    bathtub_openings(figures, ui_s) -> hopen_1e6_ps, hopen_1e12_ps, hopen_1e6_ui, hopen_1e12_ui, vopen_1e6_mv,
        vopen_1e12_mv (and each threshold half) and where each range lies
    write_bathtub_csv(path, figures, title, ui_s) / read_bathtub_csv(path): the curves as a file for the plot

Options (docs/model.md, section Options, gives each one's meaning and default):
    seed, bits, prbs (7 or 31), noise (bool), rj_ui, len_cm, timeout_us,
    data ("prbs" or "random": the random payload from the first done on, from the start in mode codes),
    payload_seed (data random), ppm (the transmitter's frequency offset, positive = faster), done_words (train),
    codes (dict with cs, alpha, pii and optionally pia, dlev, dlev_neg; modes codes and bathtub),
    step_ps, step_bit, pdrift_ps_us, pdrift_bit, reset_bit, reset_words, sj_uipp, sj_mhz,
    jtol_mhz (list of MHz), jtol_cap, jtol_steps, jtol_ber, drift_share (mode codes),
    drift_dir (up or down; mode drift),
    script (a list of lines or the Path of a script file; mode script),
    mode frontend's own, refused in the other modes: fe_cs (0..15), fe_start_ps, fe_stop_ps (required),
    fe_dt_ps (default the set's pulse_dt), fe_delay_ps (the bench clocks' delay, default the set's clock_delay),
    tx_bits (a sequence of 0 and 1, or the Path of a file of 0 and 1 characters; default the PRBS: prbs);
    mode frontend takes no other option but prbs, len_cm, binary and wall_s,
    binary (a built binary; without it the run builds one into FOLDER/model_build), wall_s (a wall-clock guard
    against a hung run, which then fails, default WALL_GUARD_S: never a run's length, which counts set).
"""

import math
import os
import re
import shutil
import signal
import subprocess
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
MODEL_DIR = ROOT / "model"
RTL_DIR = ROOT / "rtl"
BINARY = "Vmodel_top"
# s, a guard against a hung model run, never a run's length: a run that has not exited by then fails
# (ModelRunError). A run's length is set by counts (bits, timeout_us of link time). In the model bench at tt
# (`signoff sim signoff/stabaud.toml model --corner tt` on 381acd9, 2026-12-20, four model runs at once on a
# machine shared with other runs) the longest, jtol, took 131 s of wall time and each drift run of 1e7 bits 14 to
# 15 s; the whole bench took 20 to 26 minutes a corner beside seven other benches in sign-off (Stabaud, section
# Cost of a run): the guard sits far above any run on a loaded machine.
WALL_GUARD_S = 7200

# model_pkg first (the blocks import it), then the blocks, the slice, the top; the logic's files after
MODEL_FILES = ["model_pkg.sv", "tx_m.sv", "channel_m.sv", "rx_term_m.sv", "ctle_m.sv", "dt_latch_m.sv",
               "rdac7_m.sv", "dfe_sel_m.sv", "pi_slice_m.sv", "clkbuf_m.sv", "div2_m.sv", "demux2_m.sv",
               "rx_slice_m.sv", "model_top.sv"]

VERILATOR_FLAGS = ["--binary", "--timing", "--assert", "--timescale", "1ps/1fs", "-O3", "-Wno-fatal",
                   "--top-module", "model_top", "-o", BINARY, "-CFLAGS", "-O2", "-j", "2"]

MODES = ("train", "codes", "drift", "jtol", "script", "bathtub", "frontend")
# mode frontend: its options (refused in the other modes), the others it takes, the file it writes in the run folder
FRONTEND_OPTIONS = ("fe_cs", "fe_start_ps", "fe_stop_ps", "fe_dt_ps", "fe_delay_ps", "tx_bits")
FRONTEND_ALSO = ("prbs", "len_cm", "binary", "wall_s")
FRONTEND_FILE = "model_frontend.txt"
CODE_NAMES = ("cs", "alpha", "pii", "piq", "pia", "dlev", "dlev_neg")
# every run ends with the loss of lock read through the registers (model_top print_lol): STATUS.lol, the LOL
# register's count and causes, the link time at which STATUS.lol was first seen set (-1: never)
LOL = ("lol", "lol_count", "lol_causes", "lol_first_us")
COMMON = ("ppm", "payload_random", "model_slips", "link_us", "bits_simulated", "assert_failures") + LOL
# the LOL register's cause bits (19:16) in order, as lol_causes holds them (bit 0 the frequency's)
LOL_CAUSES = ("frequency", "votes", "dLev", "checker errors")
TRAIN = ("done", "failed", "fail_step") + CODE_NAMES
SCAN = tuple(f"eye_scan_m{k:02d}_mv" for k in range(10, 0, -1)) + tuple(f"eye_scan_p{k:02d}_mv" for k in range(11))
# mode bathtub: the phase offsets (ps) and threshold offsets (mV) that model_top reckons (BT_PH_*, BT_TH_*)
BT_PHASE_PS = tuple(range(-64, 65))
BT_THR_MV = tuple(range(-400, 401, 2))
BT_TARGETS = {"1e6": 1e-6, "1e12": 1e-12}


def _bt_name(prefix, value, digits):
    return f"{prefix}{'m' if value < 0 else 'p'}{abs(value):0{digits}d}"


BT_PHASE = tuple(_bt_name("bt_ph_", v, 2) for v in BT_PHASE_PS)
BT_PHASE1 = tuple(_bt_name("bt_ph1_", v, 2) for v in BT_PHASE_PS)
BT_THR1 = tuple(_bt_name("bt_th1_", v, 3) for v in BT_THR_MV)
BT_THR0 = tuple(_bt_name("bt_th0_", v, 3) for v in BT_THR_MV)
REQUIRED = {
    "train": TRAIN + COMMON,
    "codes": CODE_NAMES + ("eye_mv", "eye_after0_mv", "eye_after1_mv", "margin_mv", "margin_one_after1_mv",
                           "margin_zero_after1_mv", "margin_one_after0_mv", "margin_zero_after0_mv", "alpha_mv",
                           "alpha_thr_mv", "sample_phase_ps",
                           "eye_scan_open_ps", "errors", "bits", "ones", "map_shift", "ber_est",
                           "drift_share", "prbs_bits", "prbs_errors", "eye_phase0_mv", "eye_phase1_mv",
                           "eye_phase2_mv", "eye_phase3_mv") + SCAN + COMMON,
    "drift": TRAIN + COMMON,
    "jtol": TRAIN + COMMON,
    "script": ("done", "failed", "fail_step") + CODE_NAMES + COMMON,
    "bathtub": CODE_NAMES + ("alpha_mv", "alpha_thr_mv", "map_shift", "bt_noise_mv", "bt_rj_ui", "bt_decisions_phase",
                             "bt_decisions_thr_after0", "bt_decisions_thr_after1", "errors", "bits") +
               BT_PHASE + BT_PHASE1 + BT_THR1 + BT_THR0 + COMMON,
    # the logic is held in reset: no loss-of-lock read, no link time
    "frontend": ("fe_cs", "fe_points", "fe_start_ps", "fe_stop_ps", "fe_dt_ps", "fe_delay_ps", "fe_tx_bits",
                 "fe_prbs", "assert_failures"),
}
# printed only when training ended in done
AFTER_DONE = {
    "train": ("train_us",),
    "drift": ("train_us", "drift_errors", "drift_bits", "drift_model_errors", "drift_model_bits", "drift_share_end",
              "drift_done", "drift_span_cs", "drift_span_alpha", "drift_span_dlev", "drift_span_pii",
              "drift_span_pia", "drift_margin_min_mv", "drift_start_us"),
    "jtol": ("train_us", "jtol_uipp", "jtol_cap_uipp", "jtol_ber", "rj_ui", "noise_rms_mv", "latch_noise_mv",
             "clock_jitter_ps_rms"),
}
MIN_JTOL_FREQUENCIES = 5
# the transmitter's frequency offset that a run may ask, ppm (the CDR's integral covers +-1953 ppm)
PPM_MAX = 1000.0

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (.*)$")
NUMBER = re.compile(r"^[-+]?(\d+(\.\d*)?|\.\d+)([eE][-+]?\d+)?$")
LOGIC_ASSERT = re.compile(r"%Error:.*(Assertion failed|a_[a-z0-9_]+)")


class ModelRunError(RuntimeError):
    """The model can't be built, or a run gives no figures."""


# ------------------------------------------------------------------------------------------------ build

def sources():
    files = [MODEL_DIR / f for f in MODEL_FILES]
    rtl = sorted(RTL_DIR.glob("*.sv"))
    if not rtl or not (RTL_DIR / "stabaud_logic.sv").is_file():
        raise ModelRunError(f"build: no rtl/stabaud_logic.sv in {RTL_DIR}: the model wraps the real logic")
    for f in files:
        if not f.is_file():
            raise ModelRunError(f"build: model source {f} missing")
    return files + rtl


def build(dest):
    dest = Path(dest)
    dest.mkdir(parents=True, exist_ok=True)
    files = sources()
    cmd = ["verilator", *VERILATOR_FLAGS]
    binary = dest / BINARY
    binary.unlink(missing_ok=True)
    obj = dest / "obj"
    shutil.rmtree(obj, ignore_errors=True)    # no object file of an earlier build is taken either
    log = dest / "build.log"
    full = cmd + ["-Mdir", str(obj)] + [str(f) for f in files]
    try:
        with open(log, "w") as out:
            out.write(" ".join(full) + "\n")
            out.flush()
            proc = subprocess.run(full, cwd=ROOT, stdout=out, stderr=subprocess.STDOUT)
    except FileNotFoundError:
        raise ModelRunError("build: verilator is not on PATH") from None
    made = obj / BINARY
    if proc.returncode != 0 or not made.is_file():
        tail = "\n".join(log.read_text().splitlines()[-20:])
        raise ModelRunError(f"build: verilator failed (exit {proc.returncode}), log {log}:\n{tail}")
    binary.write_bytes(made.read_bytes())
    binary.chmod(0o755)
    return binary


# ------------------------------------------------------------------------------------------------ run

def _plusargs(params_path, folder, mode, options):
    o = dict(options)
    args = [f"+params={Path(params_path).resolve()}", f"+mode={mode}"]
    if mode == "frontend":
        args += _frontend_plusargs(folder, o)
    else:
        theirs = [name for name in FRONTEND_OPTIONS if name in o]
        if theirs:
            raise ModelRunError(f"option {theirs[0]} is for mode frontend")

    def num(name, value, kind=float):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelRunError(f"option {name} = {value!r}: a number is needed")
        if kind is int:
            if int(value) != value:
                raise ModelRunError(f"option {name} = {value!r}: an integer is needed")
            return str(int(value))
        return repr(float(value))

    def seed_text(name, seed):
        text = num(name, seed, int)
        if not 0 <= int(seed) < 2 ** 63:
            raise ModelRunError(f"option {name} = {seed!r}: 0 .. 2^63 - 1")
        return text

    if "seed" in o:
        args.append(f"+seed={seed_text('seed', o.pop('seed'))}")
    if "prbs" in o:
        p = o.pop("prbs")
        if p not in (7, 31):
            raise ModelRunError(f"option prbs = {p!r}: 7 or 31")
        args.append(f"+prbs={p}")
    if "noise" in o:
        args.append(f"+noise={1 if o.pop('noise') else 0}")
    if "data" in o:
        data = o.pop("data")
        if data not in ("prbs", "random"):
            raise ModelRunError(f"option data = {data!r}: prbs or random")
        if data == "random" and mode in ("jtol", "bathtub"):
            raise ModelRunError(f"option data = random: not in mode {mode} (its errors or bits are the PRBS's)")
        args.append(f"+data={data}")
    if "payload_seed" in o:
        seed = o.pop("payload_seed")
        if options.get("data") != "random":
            raise ModelRunError("option payload_seed is for data = random")
        args.append(f"+payload_seed={seed_text('payload_seed', seed)}")
    if "ppm" in o:
        ppm = o.pop("ppm")
        text = num("ppm", ppm)
        if not -PPM_MAX <= float(ppm) <= PPM_MAX:
            raise ModelRunError(f"option ppm = {ppm!r}: -{PPM_MAX:g} .. {PPM_MAX:g}")
        if mode == "bathtub" and float(ppm) != 0.0:
            raise ModelRunError("option ppm: not in mode bathtub (its codes are frozen)")
        args.append(f"+ppm={text}")
    if "codes" in o:
        codes = o.pop("codes")
        if mode not in ("codes", "bathtub"):
            raise ModelRunError("option codes is for modes codes and bathtub")
        ranges = {"cs": 15, "alpha": 127, "pii": 63, "pia": 63, "dlev": 127, "dlev_neg": 1}
        for name in codes:
            if name not in ranges and name != "piq":
                raise ModelRunError(f"codes: {name} is not a code the model takes")
        for name in ("cs", "alpha", "pii"):
            if name not in codes:
                raise ModelRunError(f"codes: {name} missing")
        for name, top in ranges.items():
            if name in codes:
                v = codes[name]
                if isinstance(v, bool) or not isinstance(v, int) or not 0 <= v <= top:
                    raise ModelRunError(f"codes: {name} = {v!r}, expected an integer 0..{top}")
                args.append(f"+{name}={v}")
        if "piq" in codes and codes["piq"] != (codes["pii"] + 16) % 64:
            raise ModelRunError(f"codes: piq = {codes['piq']} is not pii + 16 mod 64")
    elif mode in ("codes", "bathtub"):
        raise ModelRunError(f"mode {mode} needs the option codes (cs, alpha, pii)")
    ints = ("bits", "step_bit", "pdrift_bit", "reset_bit", "reset_words", "jtol_steps", "done_words")
    reals = ("rj_ui", "len_cm", "timeout_us", "step_ps", "pdrift_ps_us", "sj_uipp", "sj_mhz", "jtol_cap",
             "jtol_ber", "drift_share")
    for name in ints:
        if name in o:
            v = o.pop(name)
            args.append(f"+{name}={num(name, v, int)}")
            if int(v) < 0:
                raise ModelRunError(f"option {name} = {v!r}: must be >= 0")
    for name in reals:
        if name in o:
            args.append(f"+{name}={num(name, o.pop(name))}")
    if "drift_dir" in o:
        d = o.pop("drift_dir")
        if d not in ("up", "down") or mode != "drift":
            raise ModelRunError(f"option drift_dir = {d!r}: up or down, in mode drift")
        args.append(f"+drift_dir={d}")
    if "jtol_mhz" in o:
        freqs = list(o.pop("jtol_mhz"))
        if not freqs or any(not (isinstance(f, (int, float)) and f > 0) for f in freqs):
            raise ModelRunError(f"option jtol_mhz = {freqs!r}: positive frequencies in MHz")
        args.append("+jtol_mhz=" + ",".join(repr(float(f)) for f in freqs))
    if "script" in o:
        script = o.pop("script")
        if isinstance(script, (str, Path)) and Path(script).is_file():
            path = Path(script).resolve()
        elif isinstance(script, (list, tuple)):
            path = folder / "model_script.txt"
            path.write_text("\n".join(str(line) for line in script) + "\n")
        else:
            raise ModelRunError(f"option script = {script!r}: a list of lines or a script file")
        args.append(f"+script={path}")
    elif mode == "script":
        raise ModelRunError("mode script needs the option script")
    for name in ("binary", "wall_s"):
        o.pop(name, None)
    if o:
        raise ModelRunError(f"unknown option(s): {', '.join(sorted(o))}")
    return args


def _frontend_plusargs(folder, o):
    """Mode frontend's plusargs from its options (taken out of o): fe_cs, fe_start_ps and fe_stop_ps required,
    fe_dt_ps and fe_delay_ps optional, tx_bits written to FOLDER/model_frontend_bits.txt where it is a sequence;
    any other option but FRONTEND_ALSO refused."""
    other = sorted(k for k in o if k not in FRONTEND_OPTIONS + FRONTEND_ALSO)
    if other:
        raise ModelRunError(f"mode frontend: option(s) {', '.join(other)} not taken (it has no noise, jitter, "
                            "frequency offset, codes or drift)")
    for name in ("fe_cs", "fe_start_ps", "fe_stop_ps"):
        if name not in o:
            raise ModelRunError(f"mode frontend needs the option {name}")
    cs = o.pop("fe_cs")
    if isinstance(cs, bool) or not isinstance(cs, int) or not 0 <= cs <= 15:
        raise ModelRunError(f"option fe_cs = {cs!r}: an integer 0..15")
    values = {}
    for name in ("fe_start_ps", "fe_stop_ps", "fe_dt_ps", "fe_delay_ps"):
        if name in o:
            v = o.pop(name)
            if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
                raise ModelRunError(f"option {name} = {v!r}: a number is needed")
            values[name] = float(v)
    if values["fe_start_ps"] < 0 or not values["fe_stop_ps"] > values["fe_start_ps"]:
        raise ModelRunError(f"options fe_start_ps = {values['fe_start_ps']!r}, fe_stop_ps = {values['fe_stop_ps']!r}: "
                            "0 <= start < stop")
    if "fe_dt_ps" in values and not values["fe_dt_ps"] > 0:
        raise ModelRunError(f"option fe_dt_ps = {values['fe_dt_ps']!r}: a step above 0")
    args = [f"+fe_cs={cs}"] + [f"+{name}={value!r}" for name, value in values.items()]
    if "tx_bits" in o:
        bits = o.pop("tx_bits")
        if isinstance(bits, (str, Path)):
            path = Path(bits)
            if not path.is_file():
                raise ModelRunError(f"option tx_bits: no bit file {path}")
        else:
            bits = list(bits)
            if not bits or any(isinstance(b, bool) or b not in (0, 1) for b in bits):
                raise ModelRunError("option tx_bits: a sequence of 0 and 1 is needed")
            path = Path(folder) / "model_frontend_bits.txt"
            path.write_text("".join(str(b) for b in bits) + "\n")
        args.append(f"+tx_bits={path.resolve()}")
    args.append(f"+fe_out={Path(folder) / FRONTEND_FILE}")
    return args


def read_frontend(path):
    """Mode frontend's file: {"header": its `#` line, "t": s, "x": V} (numpy arrays). Raises ModelRunError on a
    missing file, a missing header, a line that is not two finite numbers, no point or instants that do not rise."""
    import numpy as np
    path = Path(path)
    if not path.is_file():
        raise ModelRunError(f"frontend file {path} missing")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# model frontend: t x"):
        raise ModelRunError(f"{path}: not a frontend file (its header line is missing)")
    rows = []
    for k, line in enumerate(lines[1:], start=2):
        parts = line.split()
        try:
            if len(parts) != 2:
                raise ValueError
            rows.append((float(parts[0]), float(parts[1])))
        except ValueError:
            raise ModelRunError(f"{path}, line {k}: not `t x`: {line!r}") from None
    if not rows:
        raise ModelRunError(f"{path}: no point")
    a = np.array(rows)
    if not np.all(np.isfinite(a)):
        raise ModelRunError(f"{path}: a value that is not finite")
    if np.any(np.diff(a[:, 0]) <= 0):
        raise ModelRunError(f"{path}: the instants do not rise")
    return {"header": lines[0], "t": a[:, 0], "x": a[:, 1]}


def parse_output(text, mode):
    """Figures, notes and assertion lines from a run's output; raises on an unparsed figure line or a missing
    figure that the mode must print."""
    figures, notes, asserts = {}, [], []
    for line in text.splitlines():
        s = line.strip()
        if s.startswith("note:"):
            notes.append(s[5:].strip())
            continue
        if s.startswith("ASSERTION"):
            asserts.append(s)
            continue
        if LOGIC_ASSERT.search(s):
            asserts.append(s)
            continue
        m = FIGURE.match(s)
        if m:
            name, value = m.group(1), m.group(2).strip()
            if not NUMBER.match(value):
                raise ModelRunError(f"figure {name}: value {value!r} is not a number")
            if name in figures:
                raise ModelRunError(f"figure {name} printed twice")
            figures[name] = int(value) if re.fullmatch(r"[-+]?\d+", value) else float(value)
    need = list(REQUIRED[mode])
    if figures.get("done") == 1 and mode in AFTER_DONE:
        need += AFTER_DONE[mode]
    if figures.get("payload_random") == 1:
        need.append("payload_seed")
    missing = [n for n in need if n not in figures]
    if missing:
        raise ModelRunError(f"mode {mode}: figure(s) {', '.join(missing)} not printed")
    if mode == "jtol" and figures.get("done") == 1:
        per_f = [n for n in figures if re.fullmatch(r"jtol_[0-9p]+mhz_uipp", n)]
        if len(per_f) < MIN_JTOL_FREQUENCIES:
            raise ModelRunError(f"mode jtol: {len(per_f)} frequencies printed, at least {MIN_JTOL_FREQUENCIES}")
        no_bits = [n for n in per_f if n.replace("_uipp", "_bits") not in figures]
        if no_bits:
            raise ModelRunError(f"mode jtol: {no_bits[0]} printed without its bits")
    if mode != "frontend":
        check_lol(figures, mode)
    # the model's own count plus every assertion of the logic that the simulator reported
    logic_asserts = [a for a in asserts if not a.startswith("ASSERTION")]
    figures["assert_failures"] = figures["assert_failures"] + len(logic_asserts)
    return figures, notes, asserts


def check_lol(figures, mode):
    """The loss-of-lock figures that every run ends with (STATUS.lol and the LOL register, read through the
    port): lol 0 or 1, lol_count 0..65535, lol_causes 0..15, lol_first_us -1 (never seen) or a link time, a count
    with its causes and causes with a count (flags_clear clears both), and a STATUS.lol with a count (outside
    mode script, whose commands may write flags_clear). Raises ModelRunError naming the figure."""
    lol, count, causes, first = (figures[n] for n in LOL)
    for name, value, top in (("lol", lol, 1), ("lol_count", count, 65535), ("lol_causes", causes, 15)):
        if not isinstance(value, int) or not 0 <= value <= top:
            raise ModelRunError(f"figure {name} = {value!r}: a whole number 0..{top}")
    if not (first == -1 or first >= 0):
        raise ModelRunError(f"figure lol_first_us = {first!r}: -1 (none seen) or a link time")
    if (count == 0) != (causes == 0):
        raise ModelRunError(f"figures lol_count = {count} and lol_causes = {causes}: a loss of lock counted "
                            "without a cause, or a cause without a count")
    if mode != "script" and lol == 1 and count == 0:
        raise ModelRunError("figures lol = 1 and lol_count = 0: STATUS.lol set with no loss of lock counted")


def lol_text(mask):
    """The causes of a lol_causes figure in words, e.g. "dLev" or "votes, checker errors" ("none" for 0)."""
    if isinstance(mask, bool) or not isinstance(mask, int) or not 0 <= mask <= 15:
        raise ModelRunError(f"lol_causes {mask!r}: a whole number 0..15")
    return ", ".join(name for k, name in enumerate(LOL_CAUSES) if mask >> k & 1) or "none"


def run_counted(cmd, cwd, wall_s):
    """Runs cmd in cwd and returns (exit code, its output (stdout and stderr as text), its CPU seconds). The CPU
    is that process's own, user and system, as the kernel counts it at its exit (os.wait4), so that runs started
    side by side from threads (the model bench) each get their own: the difference of RUSAGE_CHILDREN around a
    run holds every child of the process that is reaped meanwhile, another model run or a block run's ngspice
    among them. Raises subprocess.TimeoutExpired when the process has not exited within wall_s seconds (a guard
    against a hung run: it is killed)."""
    proc = subprocess.Popen(cmd, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    lock = threading.Lock()
    state = {"exited": False, "killed": False}

    def guard():
        with lock:
            if not state["exited"]:          # not reaped yet, so the pid is still this process's
                state["killed"] = True
                os.kill(proc.pid, signal.SIGKILL)

    timer = threading.Timer(wall_s, guard)
    timer.daemon = True
    timer.start()
    try:
        out = proc.stdout.read()
        proc.stdout.close()
        os.waitid(os.P_PID, proc.pid, os.WEXITED | os.WNOWAIT)     # exited, left unreaped for wait4
        with lock:
            state["exited"] = True
        timer.cancel()
        _, status, usage = os.wait4(proc.pid, 0)
    except BaseException:
        timer.cancel()
        with lock:
            if proc.returncode is None and not state["exited"]:
                os.kill(proc.pid, signal.SIGKILL)
        proc.wait()
        raise
    proc.returncode = os.waitstatus_to_exitcode(status)
    if state["killed"]:
        raise subprocess.TimeoutExpired(cmd, wall_s, output=out)
    return proc.returncode, out, usage.ru_utime + usage.ru_stime


def run_model(params_path, folder, mode, **options):
    if mode not in MODES:
        raise ModelRunError(f"mode {mode!r}: one of {', '.join(MODES)}")
    params_path = Path(params_path)
    if not params_path.is_file():
        raise ModelRunError(f"parameter file {params_path} missing")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    binary = Path(options["binary"]).resolve() if options.get("binary") else build(folder / "model_build")
    wall_s = options.get("wall_s", WALL_GUARD_S)
    args = _plusargs(params_path, folder, mode, options)
    trace = None
    if mode in ("train", "drift", "jtol", "script"):
        trace = folder / f"model_{mode}_trace.txt"
        args.append(f"+trace={trace}")
    # the logic's assertions print and the run goes on, so that every one is counted
    args.append("+verilator+error+limit+1000000")
    log = folder / f"model_{mode}.log"
    t0 = time.time()
    try:
        code, out, cpu = run_counted([str(binary), *args], folder, wall_s)
    except subprocess.TimeoutExpired:
        raise ModelRunError(f"mode {mode}: the run did not end within {wall_s} s") from None
    log.write_text(" ".join([str(binary), *args]) + "\n" + out)
    if code != 0:
        tail = "\n".join(out.splitlines()[-12:])
        raise ModelRunError(f"mode {mode}: the model exited {code} (log {log}):\n{tail}")
    figures, notes, asserts = parse_output(out, mode)
    figures["notes"] = notes
    figures["assertions"] = asserts
    figures["log"] = log
    figures["cpu_s"] = cpu
    figures["wall_s"] = time.time() - t0
    if trace is not None:
        if not trace.is_file():
            raise ModelRunError(f"mode {mode}: no trace file {trace}")
        figures["trace"] = trace
    if mode == "frontend":
        got = read_frontend(folder / FRONTEND_FILE)
        if got["t"].size != figures["fe_points"]:
            raise ModelRunError(f"mode frontend: {got['t'].size} points in {folder / FRONTEND_FILE}, the run printed "
                                f"fe_points = {figures['fe_points']}")
        figures["frontend"] = folder / FRONTEND_FILE
    return figures


def train_and_eye(params_path, folder, bits=100_000, **options):
    """Training from reset, then mode codes at the codes it found: (train figures, codes figures). For a bench
    that needs the codes the logic found on the model and the model's eye at them (the lane's comparison).
    Raises ModelRunError when the training does not end in done or an assertion fails."""
    folder = Path(folder)
    train = run_model(params_path, folder / "train", "train", **options)
    if train["done"] != 1:
        raise ModelRunError(f"train_and_eye: training did not end in done (failed {train['failed']}, "
                            f"fail_step {train['fail_step']})")
    codes = {name: train[name] for name in ("cs", "alpha", "pii", "pia", "dlev", "dlev_neg")}
    opts = {k: v for k, v in options.items() if k in ("seed", "prbs", "len_cm", "binary", "wall_s", "noise")}
    eye = run_model(params_path, folder / "codes", "codes", codes=codes, bits=bits, **opts)
    if train["assert_failures"] or eye["assert_failures"]:
        raise ModelRunError("train_and_eye: assertion failures: " + "; ".join(train["assertions"] +
                                                                              eye["assertions"]))
    return train, eye


# ------------------------------------------------------------------------------------------------ bathtub

def bathtub_curves(figures):
    """The curves of a mode bathtub run from its figures, as numpy arrays:
        phase_ps, ber_phase, ber_phase_after1: every instant moved by phase_ps; the BER of every decision and
            of the decisions after a 1 (the +alpha latches');
        thr_mv, ber_thr_after1, ber_thr_after0: at the trained instant, the +alpha latch's threshold moved by
            thr_mv for the decisions after a 1, the -alpha latch's for those after a 0.
    Raises ModelRunError on a missing point or a rate that is not a probability."""
    import numpy as np
    out = {"phase_ps": np.array(BT_PHASE_PS, dtype=float), "thr_mv": np.array(BT_THR_MV, dtype=float)}
    for key, names in (("ber_phase", BT_PHASE), ("ber_phase_after1", BT_PHASE1),
                       ("ber_thr_after1", BT_THR1), ("ber_thr_after0", BT_THR0)):
        missing = [n for n in names if n not in figures]
        if missing:
            raise ModelRunError(f"bathtub: {len(missing)} point(s) missing, the first {missing[0]}")
        values = np.array([float(figures[n]) for n in names])
        bad = [n for n, v in zip(names, values) if not (math.isfinite(v) and 0.0 <= v <= 1.0)]
        if bad:
            raise ModelRunError(f"bathtub: {bad[0]} = {figures[bad[0]]!r} is not a probability")
        out[key] = values
    return out


def openings(x, ber, target):
    """The widest contiguous range of the grid x (ascending) where ber <= target: (width, left, right,
    at_low_end, at_high_end). Each edge lies between the last point inside and the first outside, where
    log10(ber) crosses log10(target) (linear in log10, ber floored at 1e-300); a range that reaches the grid's
    end stops there and says so. No point inside: width 0 and edges None. Raises on a garbled input."""
    import numpy as np
    x = np.asarray(x, dtype=float)
    b = np.asarray(ber, dtype=float)
    if x.ndim != 1 or x.size < 2 or x.size != b.size:
        raise ModelRunError(f"openings: {x.size} grid points and {b.size} rates")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(b))) or np.any(np.diff(x) <= 0):
        raise ModelRunError("openings: the grid must be finite and ascending and the rates finite")
    if np.any(b < 0) or np.any(b > 1):
        raise ModelRunError("openings: a rate outside 0..1")
    if not 0.0 < target < 1.0:
        raise ModelRunError(f"openings: target {target!r} is not a rate")
    lb = np.log10(np.maximum(b, 1e-300))
    lt = math.log10(target)

    def edge(a, o):   # a inside, o outside: where log10(ber) crosses log10(target) between them
        return float(x[a] + (x[o] - x[a]) * (lt - lb[a]) / (lb[o] - lb[a]))

    inside = b <= target
    best, k = None, 0
    while k < x.size:
        if not inside[k]:
            k += 1
            continue
        j = k
        while j + 1 < x.size and inside[j + 1]:
            j += 1
        left = float(x[k]) if k == 0 else edge(k, k - 1)
        right = float(x[j]) if j == x.size - 1 else edge(j, j + 1)
        cand = (right - left, left, right, k == 0, j == x.size - 1)
        if best is None or cand[0] > best[0]:
            best = cand
        k = j + 1
    return best if best is not None else (0.0, None, None, False, False)


def bathtub_openings(figures, ui_s=None):
    """The openings of a mode bathtub run, for t = 1e6 and 1e12 (BER <= 1e-6, 1e-12):
        hopen_<t>_ps (hopen_<t>_ui where ui_s, the unit interval in s, is given): the phase range of every
            decision's BER;
        vopen_<t>_mv: the smaller of the two threshold ranges (after a 1 about +alpha, after a 0 about -alpha),
            as the DFE-conditioned eye is the smaller of its two halves; vopen_<t>_after1_mv, _after0_mv each;
        <name>_range: (left, right, at_low_end, at_high_end) of each range, offsets from the trained value.
    Raises ModelRunError when a range reaches the end of its scan (the scan would not hold the opening)."""
    c = bathtub_curves(figures)
    out = {}
    for tag, target in BT_TARGETS.items():
        ranges = {f"hopen_{tag}": openings(c["phase_ps"], c["ber_phase"], target),
                  f"vopen_{tag}_after1": openings(c["thr_mv"], c["ber_thr_after1"], target),
                  f"vopen_{tag}_after0": openings(c["thr_mv"], c["ber_thr_after0"], target)}
        for name, r in ranges.items():
            if r[3] or r[4]:
                raise ModelRunError(f"bathtub: the range {name} (BER <= {target:g}) reaches the end of its scan "
                                    f"({r[1]:g} to {r[2]:g}): the scan does not hold the opening")
            out[f"{name}_range"] = r[1:]
        out[f"hopen_{tag}_ps"] = ranges[f"hopen_{tag}"][0]
        if ui_s:
            out[f"hopen_{tag}_ui"] = ranges[f"hopen_{tag}"][0] * 1e-12 / ui_s
        out[f"vopen_{tag}_after1_mv"] = ranges[f"vopen_{tag}_after1"][0]
        out[f"vopen_{tag}_after0_mv"] = ranges[f"vopen_{tag}_after0"][0]
        out[f"vopen_{tag}_mv"] = min(out[f"vopen_{tag}_after1_mv"], out[f"vopen_{tag}_after0_mv"])
    return out


CSV_COLUMNS = ("kind", "offset", "ber", "ber_after1", "ber_after0")
CSV_META = ("noise_mv", "rj_ui", "alpha_mv", "cs", "alpha", "pii", "pia", "dlev", "dlev_neg", "ui_ps")


def write_bathtub_csv(path, figures, title, ui_s):
    """The curves of a mode bathtub run as a CSV file for the plot: `#` lines (the title, then `name value`
    pairs: noise_mv rj_ui alpha_mv, the codes, ui_ps), the column line, then rows kind,offset,ber,ber_after1,
    ber_after0: kind phase (offset ps; ber every decision's, ber_after1 the decisions after a 1, ber_after0
    empty) or threshold (offset mV from each latch's trained threshold; ber empty)."""
    c = bathtub_curves(figures)
    meta = {"noise_mv": figures["bt_noise_mv"], "rj_ui": figures["bt_rj_ui"], "alpha_mv": figures["alpha_mv"],
            **{n: figures[n] for n in ("cs", "alpha", "pii", "pia", "dlev", "dlev_neg")}, "ui_ps": ui_s * 1e12}
    lines = [f"# {title}", "# " + " ".join(f"{k} {v:g}" for k, v in meta.items()), ",".join(CSV_COLUMNS)]
    lines += [f"phase,{p:g},{b:.6g},{b1:.6g}," for p, b, b1 in zip(c["phase_ps"], c["ber_phase"],
                                                                   c["ber_phase_after1"])]
    lines += [f"threshold,{v:g},,{b1:.6g},{b0:.6g}" for v, b1, b0 in zip(c["thr_mv"], c["ber_thr_after1"],
                                                                         c["ber_thr_after0"])]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def read_bathtub_csv(path):
    """A file of write_bathtub_csv: {"title", "meta": {name: value}, "phase_ps", "ber_phase",
    "ber_phase_after1", "thr_mv", "ber_thr_after1", "ber_thr_after0"}; raises ModelRunError on a missing file,
    a garbled or unknown row, a missing comment item or a missing curve."""
    import numpy as np
    path = Path(path)
    if not path.is_file():
        raise ModelRunError(f"bathtub file {path} missing")
    lines = path.read_text().splitlines()
    if len(lines) < 3 or not lines[0].startswith("# ") or not lines[1].startswith("# ") or \
            lines[2] != ",".join(CSV_COLUMNS):
        raise ModelRunError(f"{path}: not a bathtub file (title, items and column lines expected)")
    words = lines[1][2:].split()
    try:
        meta = {k: float(v) for k, v in zip(words[0::2], words[1::2])}
    except ValueError:
        raise ModelRunError(f"{path}, line 2: an item that is not a number: {lines[1]!r}") from None
    missing = [n for n in CSV_META if n not in meta]
    if missing or len(words) % 2:
        raise ModelRunError(f"{path}, line 2: {', '.join(missing) or 'an unpaired item'} missing")
    rows = {"phase": [], "threshold": []}
    for k, line in enumerate(lines[3:], start=4):
        if not line.strip():
            continue
        parts = line.split(",")
        if len(parts) != 5 or parts[0] not in rows:
            raise ModelRunError(f"{path}, line {k}: not a bathtub row: {line!r}")
        try:
            rows[parts[0]].append([float(v) if v else float("nan") for v in parts[1:]])
        except ValueError:
            raise ModelRunError(f"{path}, line {k}: not numbers: {line!r}") from None
    if not rows["phase"] or not rows["threshold"]:
        raise ModelRunError(f"{path}: no phase or no threshold rows")
    ph, th = np.array(rows["phase"]), np.array(rows["threshold"])
    curves = {"phase_ps": ph[:, 0], "ber_phase": ph[:, 1], "ber_phase_after1": ph[:, 2], "thr_mv": th[:, 0],
              "ber_thr_after1": th[:, 2], "ber_thr_after0": th[:, 3]}
    for name, values in curves.items():
        if not np.all(np.isfinite(values)):
            raise ModelRunError(f"{path}: the column {name} has an empty or non-finite value")
    return {"title": lines[0][2:], "meta": meta, **curves}


def read_trace(path):
    """The trace file as rows of (link_us, cs, alpha, pii, piq, pia, dlev, dlev_neg, state, done, failed,
    fail_step); raises on a missing file, a garbled row or no row."""
    path = Path(path)
    if not path.is_file():
        raise ModelRunError(f"trace {path} missing")
    rows = []
    for k, line in enumerate(path.read_text().splitlines()):
        if line.startswith("#") or not line.strip():
            continue
        parts = line.split()
        if len(parts) != 12:
            raise ModelRunError(f"trace {path}, line {k + 1}: {len(parts)} columns, expected 12")
        try:
            rows.append((float(parts[0]), *[int(p) for p in parts[1:]]))
        except ValueError:
            raise ModelRunError(f"trace {path}, line {k + 1}: not numbers: {line!r}") from None
    if not rows:
        raise ModelRunError(f"trace {path}: no rows")
    return rows


def trace_cs(path):
    """The Cs codes in a trace file's rows (read_trace), sorted: every code the run held, as the trace has a line at
    every change of a code."""
    return sorted({row[1] for row in read_trace(path)})


# ------------------------------------------------------------------------------------------------ command line

def _cli_value(text):
    for kind in (int, float):
        try:
            return kind(text)
        except ValueError:
            pass
    if "," in text:
        return [float(v) for v in text.split(",")]
    return text


def main(argv=None):
    """python -m stabaud.model_run build | speed PARAMS | train PARAMS | run PARAMS MODE [name=value ...]

    build  the binary into FOLDER (default build/model/build)
    speed  a training run from reset: prints model_mbps (bits simulated a CPU second, in millions), the bits
           and the CPU seconds
    train  prints done, failed, fail_step, the codes and train_us (and the trace file's path)
    run    any mode with options name=value (codes given as cs=15 alpha=0 pii=63 ...)
    speed, train and run build the model into FOLDER/model_build first, then run it in FOLDER.
    Options for all: --folder F (default build/model/run; build: build/model/build), --len-cm X."""
    import argparse
    ap = argparse.ArgumentParser(prog="python -m stabaud.model_run", description=main.__doc__.splitlines()[0])
    ap.add_argument("what", choices=["build", "speed", "train", "run"])
    ap.add_argument("params", nargs="?")
    ap.add_argument("mode", nargs="?")
    ap.add_argument("options", nargs="*")
    ap.add_argument("--folder")
    ap.add_argument("--len-cm", type=float)
    a = ap.parse_args(argv)
    if a.what == "build":
        try:
            print(build(a.folder or ROOT / "build" / "model" / "build"))
        except ModelRunError as err:
            print(f"model_run: {err}")
            return 1
        return 0
    a.folder = a.folder or str(ROOT / "build" / "model" / "run")
    if not a.params:
        ap.error("a parameter file is needed")
    opts = {}
    if a.len_cm is not None:
        opts["len_cm"] = a.len_cm
    try:
        if a.what == "speed":
            r = run_model(a.params, a.folder, "train", **opts)
            bits = r["bits_simulated"]
            print(f"bits = {bits}")
            print(f"cpu_s = {r['cpu_s']:.3f}")
            print(f"model_mbps = {bits / r['cpu_s'] / 1e6:.3f}")
            return 0
        if a.what == "train":
            r = run_model(a.params, a.folder, "train", **opts)
            for name in ("done", "failed", "fail_step", *CODE_NAMES, "train_us", "assert_failures"):
                if name in r:
                    print(f"{name} = {r[name]}")
            for line in r["assertions"]:
                print(line)
            print(f"trace: {r['trace']}")
            return 0 if r["done"] == 1 and r["assert_failures"] == 0 else 1
        mode = a.mode
        codes = {}
        for item in a.options:
            if "=" not in item:
                ap.error(f"option {item!r}: name=value")
            name, value = item.split("=", 1)
            if name in ("cs", "alpha", "pii", "piq", "pia", "dlev", "dlev_neg"):
                codes[name] = int(value)
            else:
                opts[name] = _cli_value(value)
        if codes:
            opts["codes"] = codes
        r = run_model(a.params, a.folder, mode, **opts)
        for name, value in r.items():
            if name not in ("notes", "assertions"):
                print(f"{name}: {value}")
        for line in r["notes"]:
            print("note:", line)
        for line in r["assertions"]:
            print(line)
        return 0
    except ModelRunError as err:
        print(f"model_run: {err}")
        return 1


if __name__ == "__main__":
    raise SystemExit(main())
