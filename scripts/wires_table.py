#!/usr/bin/env python3
"""The wires table: how far each block's timing and the eye move at the slow corner when every wire load doubles.

    .venv/bin/python scripts/wires_table.py RUN [--out FILE]
    .venv/bin/python scripts/wires_table.py [RUN] [--lane-ss DIR] [--lane-2x DIR] [--blockruns-ss DIR] ...
                                            [--latch-ss DIR] [--latch-2x DIR] [--no-lane-run] [--out FILE]
    .venv/bin/python scripts/wires_table.py latch-run --from BLOCKRUNS_FOLDER --dir DIR

RUN is the folder of ONE sign-off run (build/signoff/stabaud). Sign-off gives each bench at each corner a folder
RUN/spec/BENCH/CORNER, and a row with `at = {wscale = 2}` the folder RUN/spec/BENCH/ss_wscale_2.0; the table
reads, on each side (ss, and ss with the wires doubled):

  lane        RUN/spec/lane/<side>/: lane_summary.json (eye_mv, alpha_margin_*, eye_scan_*, and hopen* where a
              bathtub prints them; its `wscale` and `corner` are checked) and lane_model.txt (the codes that the
              logic trained on the model and that the transistor lane ran on);
  block runs  RUN/spec/lane/<side>/blockruns/ (the lane bench's own block runs, python/stabaud/blockruns.py):
              model_params_ss.txt (pi_delay_p at code pii; latch_tsample; vdd and ui; its first comment line's
              wscale is checked), pi_nominal_code<pii>.txt (the interpolator at the trained code through its
              clock buffer: 20-80 % edges of ck0 and of the interpolator's own output pio_p), and the latch
              searches latch_nominal_r*.txt with their decks latch_nominal_r*.sp (decision time at 10 mV);
  dfe_timing  RUN/spec/dfe_timing/<side>/dfe_timing_details.txt (wrong bits, settling, the demux's sampling
              edges, setup and hold margins; its first line's wscale is checked);
  ctle_ac     RUN/spec/ctle_ac/<side>/run.log (boost_lowest_db, boost_highest_db and any bandwidth figure: a
              name holding `bw` or `bandwidth`) with run.sp (its .param wscale is checked). A ctle_ac folder at
              ss with the wires doubled exists only where a row of ctle_ac sets wscale 2, and ctle_ac may print
              no bandwidth: such a figure is printed as n/a with the reason.

--lane-ss, --lane-2x, --blockruns-ss, --blockruns-2x, --dfe-ss, --dfe-2x, --ctle-ss, --ctle-2x take a folder
in place of the one in RUN (runs outside sign-off). --no-lane-run: the transistor lane was not run for these
folders (the block runs and the model's training only); its rows say so and the codes come from lane_model.txt
alone.

The latch decision time at 10 mV is read from the latch search waveforms: for each latch and each rising
mid-supply crossing of its clk after the settling cycles and at least LATCH_READ of a period (where the block runs
read a decision) before the run's end, the input (rebuilt from the deck's PWL source) is
taken where it holds +10 mV or -10 mV from LATCH_GUARD before to LATCH_GUARD after the latch's effective sampling
instant (latch_tsample); where q held the other decision at the crossing, the time from the crossing to q's
mid-supply crossing is a decision time (q rising for +10 mV, falling for -10 mV). The table gives the mean of
each direction and the count. The searches put most probes near the flip point, so a run may hold only a few such
cycles (and none fails the table). `latch-run` is a small deck of the table's own for that: the block runs'
latch check deck (the interpolator at code 0, its clock buffers and five real dt_latch, with the block runs'
header and netlist, read from the first search deck's .include lines) with every latch's input +10 mV and
-10 mV in turn, so that each q moves every cycle; one ngspice run in DIR. --latch-ss, --latch-2x read its
folders, and the table gives both (a search without such a cycle is then n/a, with the reason).

The DFE rows follow docs/design.md, section Timing on paper: the selector's sel-to-d delay T is taken as the
latest change of d_k less the latest change of r_(k-1) (sel of phase k), both after phase k's latch clock, the
largest over k: an estimate from two latest times (the same bit is not followed), beside the latest d and e
settling, the demux's sampling edges (the sampling window) and the setup and hold margins.

Every value names its file. A missing folder or file, an item or figure that a row needs, a value that does not
parse, or a side whose wscale is not the one expected fails with the reason on stderr (exit 1); nothing is left
blank. The table goes to stdout, or to FILE.
"""

import argparse
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from stabaud import blockruns, ngspice, pi_measure, project_paths  # noqa: E402

SIDES = ("ss", "ss2x")
# sign-off's folder names under RUN/spec/BENCH/: `signoff run` names the doubled wires' point ss_wscale_2 (the
# row's `at = {wscale = 2}`), `signoff sim --at wscale=2` ss_wscale_2.0; the one of them that is there is read
SIDE_FOLDER = {"ss": ("ss",), "ss2x": ("ss_wscale_2", "ss_wscale_2.0")}
SIDE_WSCALE = {"ss": 1.0, "ss2x": 2.0}
SIDE_TITLE = {"ss": "ss", "ss2x": "ss, wires 2x"}
CORNER = "ss"
BENCHES = ("lane", "blockruns", "dfe", "ctle")
SCAN = {"eye_scan_m10_mv": -10.0, "eye_scan_m05_mv": -5.0, "eye_scan_p00_mv": 0.0, "eye_scan_p05_mv": 5.0,
        "eye_scan_p10_mv": 10.0}
MARGINS = ("alpha_margin_mv", "alpha_margin_one_after1_mv", "alpha_margin_zero_after1_mv",
           "alpha_margin_one_after0_mv", "alpha_margin_zero_after0_mv")
CODES = ("cs", "alpha", "pii", "piq", "pia", "dlev", "dlev_neg")
PHASE_CODES = ("pii", "piq", "pia")      # 64 codes span one clock period: a delta is taken modulo 64
PHASE_SPAN = 64
LATCH_STEP = 10e-3       # V, the latch search's step either side of its offset (blockruns.LATCH_STEP_MV)
LATCH_GUARD = 15e-12     # s, the input must hold its level this long either side of the sampling instant
LATCH_LEVEL_TOL = 0.2e-3  # V
EDGE_LOW, EDGE_HIGH = 0.2, 0.8


class TableError(RuntimeError):
    """A folder, file or figure that the table can't read."""


# ------------------------------------------------------------------------------------------------ folders

def side_folders(run, overrides):
    """{side: {bench: Path}}: the overrides where given, else the folders of RUN's layout."""
    out = {}
    for side in SIDES:
        folders = {}
        for bench in BENCHES:
            given = overrides.get((bench, side))
            if given is not None:
                folders[bench] = Path(given)
                continue
            if bench == "blockruns":
                lane = overrides.get(("lane", side))
                if lane is not None:
                    folders[bench] = Path(lane) / "blockruns"
                    continue
            if run is None:
                raise TableError(f"no RUN folder and no --{bench}-{'2x' if side == 'ss2x' else 'ss'} folder given")
            spec = Path(run) / "spec"
            name = {"lane": "lane", "blockruns": "lane", "dfe": "dfe_timing", "ctle": "ctle_ac"}[bench]
            there = [spec / name / f for f in SIDE_FOLDER[side] if (spec / name / f).is_dir()]
            if len(there) > 1:
                raise TableError(f"{bench}: both {there[0]} and {there[1]} exist; give the folder to read")
            base = there[0] if there else spec / name / SIDE_FOLDER[side][0]   # a missing one fails where it is read
            folders[bench] = base / ("blockruns" if bench == "blockruns" else "")
        folders["latch"] = overrides.get(("latch", side))
        out[side] = folders
    return out


def need_dir(path, what):
    path = Path(path)
    if not path.is_dir():
        raise TableError(f"{what}: no folder {path}")
    return path


def need_file(path, what):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{what}: no file {path}")
    return path


def number(text, where):
    """A finite float from text; raises naming where."""
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise TableError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise TableError(f"{where}: {text!r} is not finite")
    return value


def check_wscale(value, side, where):
    if abs(value - SIDE_WSCALE[side]) > 1e-9:
        raise TableError(f"{where}: wscale {value:g}, but the {SIDE_TITLE[side]} side needs wscale "
                         f"{SIDE_WSCALE[side]:g} (folders swapped?)")


# ------------------------------------------------------------------------------------------------ lane

def read_lane_summary(folder, side):
    """The lane's figures and codes from lane_summary.json: ({name: float}, {code: int}, path)."""
    path = need_file(Path(need_dir(folder, "lane")) / "lane_summary.json", "lane")
    try:
        summary = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise TableError(f"{path}: not JSON: {error}") from None
    for key in ("corner", "wscale", "figures", "codes"):
        if key not in summary:
            raise TableError(f"{path}: no {key!r}")
    if summary["corner"] != CORNER:
        raise TableError(f"{path}: corner {summary['corner']!r}, not {CORNER}")
    check_wscale(number(summary["wscale"], f"{path}: wscale"), side, str(path))
    figures = {}
    if not isinstance(summary["figures"], dict):
        raise TableError(f"{path}: figures is not a table")
    for name, value in summary["figures"].items():
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise TableError(f"{path}: figure {name} = {value!r} is not a number")
        figures[name] = number(value, f"{path}: {name}")
    return figures, check_codes(summary["codes"], path), path


def check_codes(codes, where):
    if not isinstance(codes, dict):
        raise TableError(f"{where}: the codes are not a table")
    out = {}
    for name in CODES:
        if name not in codes:
            raise TableError(f"{where}: code {name} missing")
        value = codes[name]
        if isinstance(value, bool) or not isinstance(value, int):
            raise TableError(f"{where}: code {name} = {value!r} is not an integer")
        out[name] = value
    return out


def read_lane_model(folder):
    """The codes that the logic trained on the model (lane_model.txt's `trained codes` line): ({code: int}, path)."""
    path = need_file(Path(need_dir(folder, "lane")) / "lane_model.txt", "lane")
    lines = [line for line in path.read_text().splitlines() if line.startswith("trained codes ")]
    if len(lines) != 1:
        raise TableError(f"{path}: expected one `trained codes` line, found {len(lines)}")
    try:
        codes = json.loads(lines[0][len("trained codes "):])
    except json.JSONDecodeError:
        raise TableError(f"{path}: the trained codes do not parse: {lines[0]!r}") from None
    return check_codes(codes, path), path


def horizontal_opening(figures, where):
    """From the eye scan: (low ps, high ps, width ps, low at the scan's end, high at the scan's end). The open
    range is the contiguous run of offsets around 0 with a positive eye; each end lies where the eye, linear
    between the last open and the first closed offset, reaches 0 (at the scan's end where it stays open)."""
    missing = [name for name in SCAN if name not in figures]
    if missing:
        raise TableError(f"{where}: no {', '.join(missing)}")
    offsets = sorted(SCAN.values())
    eye = {SCAN[name]: figures[name] for name in SCAN}
    if eye[0.0] <= 0:
        return 0.0, 0.0, 0.0, False, False
    ends = []
    for direction in (-1, 1):
        path = [o for o in offsets if o * direction >= 0]
        path = sorted(path, key=abs)
        edge, at_end = path[-1], True
        for inner, outer in zip(path, path[1:]):
            if eye[outer] <= 0:
                edge = inner + (outer - inner) * eye[inner] / (eye[inner] - eye[outer])
                at_end = False
                break
        ends.append((edge, at_end))
    (lo, lo_end), (hi, hi_end) = ends
    return lo, hi, hi - lo, lo_end, hi_end


# ------------------------------------------------------------------------------------------------ block runs

def read_param_items(path, names):
    """Items of a block runs' parameter file (`name count values`, comments at the top), those asked for:
    {name: float or numpy array}, and the wscale of its first comment line. Every item line is parsed and
    checked (count, finite values, no repeat), so a garbled file fails whichever item it garbles."""
    path = need_file(path, "block runs")
    items, wscale = {}, None
    for number_, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        if line.lstrip().startswith("#"):
            m = re.search(r"\bwscale\s+([-+0-9.eE]+)\)", line)
            if m and wscale is None:
                wscale = number(m[1], f"{path}:{number_}: wscale")
            continue
        words = line.split()
        if len(words) < 3:
            raise TableError(f"{path}:{number_}: expected `name count values`")
        try:
            count = int(words[1])
        except ValueError:
            raise TableError(f"{path}:{number_}: {words[0]}: count {words[1]!r} is not an integer") from None
        values = np.array([number(w, f"{path}:{number_}: {words[0]}") for w in words[2:]])
        if count != values.size:
            raise TableError(f"{path}:{number_}: {words[0]}: count {count}, {values.size} values")
        if words[0] in items:
            raise TableError(f"{path}:{number_}: {words[0]} repeated")
        items[words[0]] = values
    if wscale is None:
        raise TableError(f"{path}: no comment line gives the wscale of the block runs")
    out = {}
    for name in names:
        if name not in items:
            raise TableError(f"{path}: no item {name}")
        out[name] = float(items[name][0]) if items[name].size == 1 else items[name]
    return out, wscale


def pi_edges(path, vdd, period):
    """20-80 % rise and fall of ck0 (the clock buffer's output) and of pio_p (the interpolator's) in a pi code
    run's waveforms, after the settling cycles: {name: seconds}."""
    pi_lin = blockruns.load_pi_lin()
    need_file(path, "block runs")
    try:
        wave = ngspice.read_wrdata(path, ["time", "v(ck0)", "v(pio_p)"])
    except ngspice.NgspiceError as error:
        raise TableError(str(error)) from None
    t = wave["time"]
    out = {}
    for key, column in (("buf", "v(ck0)"), ("pi", "v(pio_p)")):
        for edge in ("rise", "fall"):
            try:
                out[f"{key}_{edge}"] = pi_measure.edge_time(t, wave[column], EDGE_LOW * vdd, EDGE_HIGH * vdd, edge,
                                                            pi_lin.SETTLE_CYCLES * period)
            except ValueError as error:
                raise TableError(f"{path}: {column}: {error}") from None
    return out


PWL = re.compile(r"(?i)^\s*v_d(\d+)\s+dp\d+\s+dcm\s+pwl\s*\(([^)]*)\)\s*$")
CONST = re.compile(r"(?i)^\s*v_d(\d+)\s+dp\d+\s+dcm\s+([-+0-9.eE]+)\s*$")


def latch_sources(deck_path, latches):
    """Each latch's input source in a latch search deck: {latch: (times, volts)} (a constant as one point)."""
    text = need_file(deck_path, "block runs").read_text()
    found = {}
    for line in text.splitlines():
        m = PWL.match(line)
        if m:
            words = m[2].split()
            if len(words) < 2 or len(words) % 2:
                raise TableError(f"{deck_path}: v_d{m[1]}: the PWL holds {len(words)} numbers, not pairs")
            pairs = np.array([number(w, f"{deck_path}: v_d{m[1]}") for w in words]).reshape(-1, 2)
            if np.any(np.diff(pairs[:, 0]) < 0):
                raise TableError(f"{deck_path}: v_d{m[1]}: the PWL's time goes back")
            found[int(m[1])] = (pairs[:, 0], pairs[:, 1])
            continue
        m = CONST.match(line)
        if m:
            found[int(m[1])] = (np.array([0.0]), np.array([number(m[2], f"{deck_path}: v_d{m[1]}")]))
    missing = [n for n in range(latches) if n not in found]
    if missing:
        raise TableError(f"{deck_path}: no input source v_d{missing[0]}")
    return found


def source_level(times, volts, t0, t1):
    """The source's level over [t0, t1] where it holds one level there (the PWL corners inside and both ends
    equal), else None."""
    if times.size == 1:
        return float(volts[0])
    inside = volts[(times > t0) & (times < t1)]
    ends = np.interp([t0, t1], times, volts)
    values = np.concatenate([inside, ends])
    if np.ptp(values) > 1e-12:
        return None
    return float(values[0])


def latch_decisions(folder, vdd, period, tsample, pattern="latch_nominal_r*.txt", allow_none=False):
    """Decision times at a 10 mV input from the latch runs matching `pattern` in folder (the block runs' latch
    searches at the nominal condition, or the deck of `latch-run`): ({'rise': [s], 'fall': [s]}, files read).
    A direction with no such cycle fails, or stays an empty list with allow_none."""
    pi_lin = blockruns.load_pi_lin()
    folder = need_dir(folder, "latch runs")
    waves = sorted(folder.glob(pattern))
    if not waves:
        raise TableError(f"{folder}: no latch waveforms {pattern}")
    times = {"rise": [], "fall": []}
    mid = vdd / 2
    for wave_path in waves:
        deck = wave_path.with_suffix(".sp")
        sources = latch_sources(deck, pi_lin.LATCHES)
        names = ["time", "v(ck0)", "v(ck180)"] + [f"v(q{n})" for n in range(pi_lin.LATCHES)]
        try:
            wave = ngspice.read_wrdata(wave_path, names)
        except ngspice.NgspiceError as error:
            raise TableError(str(error)) from None
        t = wave["time"]
        for n in range(pi_lin.LATCHES):
            clk = "v(ck0)" if n in pi_lin.CLK_ON_CK0 else "v(ck180)"
            q = wave[f"v(q{n})"]
            edges = pi_measure.crossings(t, wave[clk], mid, "rise")
            edges = edges[edges >= pi_lin.SETTLE_CYCLES * period]
            for k, tc in enumerate(edges):
                if tc + blockruns.LATCH_READ * period > t[-1]:
                    continue     # the run ends before the block runs would read this decision
                level = source_level(*sources[n], tc + tsample - LATCH_GUARD, tc + tsample + LATCH_GUARD)
                if level is None or abs(abs(level) - LATCH_STEP) > LATCH_LEVEL_TOL:
                    continue
                before = float(np.interp(tc, t, q))
                if 0.2 * vdd < before < 0.8 * vdd:
                    raise TableError(f"{wave_path}: q{n} at {before:.3f} V at the clk crossing at {tc * 1e12:.1f} ps, "
                                     "not a held decision")
                want_high = level > 0
                if (before > mid) == want_high:
                    continue     # the same decision as the cycle before: q does not move
                end = edges[k + 1] if k + 1 < edges.size else t[-1]
                edge = "rise" if want_high else "fall"
                cross = pi_measure.crossings(t, q, mid, edge)
                cross = cross[(cross > tc) & (cross < end)]
                if cross.size == 0:
                    raise TableError(f"{wave_path}: q{n} does not {edge} after the clk crossing at {tc * 1e12:.1f} ps "
                                     f"with {level * 1e3:+.0f} mV held at its input")
                times[edge].append(float(cross[0] - tc))
    for edge in ("rise", "fall"):
        if not times[edge] and not allow_none:
            raise TableError(f"{folder}: no latch search cycle with a 10 mV input held and q {edge}ing: the decision "
                             "time can't be read from these runs (`wires_table.py latch-run` makes a deck that can)")
    return times, waves


LATCH_RUN = "latch_wires"   # the file names of latch-run's deck and waveforms


def latch_run(blockruns_folder, out):
    """The small latch deck: the block runs' latch check deck (benches/pi_lin.py's interpolator at code 0, its two
    clock buffers and five real dt_latch cells, through python/stabaud/blockruns.py's latch_deck) with each latch's
    input +10 mV and -10 mV in turn, one cycle each, changing half a period from its clk crossing, so that every
    q moves every cycle. The header and netlist are the ones the block runs' first latch search included, and its
    clock crossings place the changes. Writes OUT/latch_wires.sp and .txt (one ngspice run)."""
    pi_lin = blockruns.load_pi_lin()
    folder = need_dir(blockruns_folder, "block runs")
    search = need_file(folder / "latch_nominal_r0.sp", "block runs")
    includes = re.findall(r"(?im)^\s*\.include\s+\"?([^\"\s]+)\"?", search.read_text())
    if len(includes) != 2:
        raise TableError(f"{search}: expected two .include lines (header, netlist), found {len(includes)}")
    header, netlist_path = (Path(i) for i in includes)
    text = pi_lin.netlist_text(netlist_path)
    ports = pi_lin.subckt_ports(text, "dt_latch")
    if ports is None:
        raise TableError(f"{netlist_path}: no .subckt dt_latch")
    vdd, gbps = pi_lin.corner_params(need_file(header, "latch run").read_text())
    period = 4e-9 / gbps
    try:
        wave = ngspice.read_wrdata(folder / "latch_nominal_r0.txt", ["time", "v(ck0)", "v(ck180)"])
    except ngspice.NgspiceError as error:
        raise TableError(str(error)) from None
    sources = {}
    for n in range(pi_lin.LATCHES):
        clk = "v(ck0)" if n in pi_lin.CLK_ON_CK0 else "v(ck180)"
        edges = pi_measure.crossings(wave["time"], wave[clk], vdd / 2, "rise")
        if edges.size < 3:
            raise TableError(f"{folder / 'latch_nominal_r0.txt'}: {clk} crosses {edges.size} times")
        points = []
        for i, tc in enumerate(edges):
            level = LATCH_STEP if (i + n) % 2 == 0 else -LATCH_STEP
            start = max(tc - period / 2, 0.0)
            points += [(start + (1e-12 if i else 0.0), level), (tc + period / 2, level)]
        pairs = " ".join(f"{t:.6e} {v:.6e}" for t, v in points)
        sources[n] = f"v_d{n} dp{n} dcm pwl({pairs})"
    deck = blockruns.latch_deck(pi_lin, LATCH_RUN, header, netlist_path, period, ports, sources)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    (out / ".spiceinit").write_text(ngspice.spiceinit_text())
    try:
        pi_lin.run(LATCH_RUN, deck, out)
    except pi_lin.BenchError as error:
        raise TableError(str(error)) from None
    return out / f"{LATCH_RUN}.txt"


# ------------------------------------------------------------------------------------------------ dfe_timing

def read_dfe(folder, side):
    path = need_file(Path(need_dir(folder, "dfe_timing")) / "dfe_timing_details.txt", "dfe_timing")
    lines = path.read_text().splitlines()
    if not lines:
        raise TableError(f"{path}: empty")
    m = re.search(r"\bwscale\s+(\S+)", lines[0])
    if not lines[0].startswith("dfe_timing at ") or not m:
        raise TableError(f"{path}: the first line names no corner and wscale: {lines[0]!r}")
    check_wscale(number(m[1], f"{path}: wscale"), side, str(path))
    if not lines[0].startswith(f"dfe_timing at {CORNER}:"):
        raise TableError(f"{path}: not a run at {CORNER}: {lines[0]!r}")
    values = {}
    for line in lines[1:]:
        key, sep, value = line.partition(": ")
        if sep and re.fullmatch(r"\w+", key):
            values[key] = value
    names = ["wrong_bits", "e_wrong_bits", "bits"]
    for k in range(4):
        names += [f"{b}_{w}_ps_phase{k}" for b in ("d", "e") for w in ("settle", "setup", "hold")]
        names += [f"sample_ps_phase{k}", f"r_settle_ps_phase{k}"]
    out = {}
    for name in names:
        if name not in values:
            raise TableError(f"{path}: no {name}")
        out[name] = number(values[name], f"{path}: {name}")
    return out, path


def dfe_figures(f):
    """The DFE rows from the dfe_timing figures of one side: [(title, unit, source names, digits, value)]; the
    latest settling and the smallest margins over the phases (d and e together), as docs/design.md gives them."""
    out = [("wrong bits of d", "bits", "wrong_bits", 0, f["wrong_bits"]),
           ("wrong bits of e", "bits", "e_wrong_bits", 0, f["e_wrong_bits"]),
           ("d, e settle (latest change after the latch clock, all phases)", "ps", "d_/e_settle_ps_phase0..3", 1,
            max(f[f"{b}_settle_ps_phase{k}"] for b in "de" for k in range(4))),
           ("r (sel of the next phase) settles after its own clock, latest", "ps", "r_settle_ps_phase0..3", 1,
            max(f[f"r_settle_ps_phase{k}"] for k in range(4))),
           ("selector sel-to-d, estimate: latest d_k less latest r_(k-1), largest over k", "ps",
            "d_settle_ps_phaseK - r_settle_ps_phase(K-1)", 1,
            max(f[f"d_settle_ps_phase{k}"] - f[f"r_settle_ps_phase{(k - 1) % 4}"] for k in range(4)))]
    out += [(f"demux sampling edge after the latch clock, phase {k}", "ps", f"sample_ps_phase{k}", 1,
             f[f"sample_ps_phase{k}"]) for k in range(4)]
    out += [("setup margin to the demux edge, phases 0 and 2 (d and e, smallest)", "ps", "d_/e_setup_ps_phase0,2", 1,
             min(f[f"{b}_setup_ps_phase{k}"] for b in "de" for k in (0, 2))),
            ("setup margin to the demux edge, phases 1 and 3 (d and e, smallest)", "ps", "d_/e_setup_ps_phase1,3", 1,
             min(f[f"{b}_setup_ps_phase{k}"] for b in "de" for k in (1, 3))),
            ("hold margin after the demux edge, all phases (d and e, smallest)", "ps", "d_/e_hold_ps_phase0..3", 1,
             min(f[f"{b}_hold_ps_phase{k}"] for b in "de" for k in range(4)))]
    return out


# ------------------------------------------------------------------------------------------------ ctle_ac

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)(\s+at\s*=.*)?\s*$")


def read_ctle(folder, side):
    """ctle_ac's printed figures ({name: float}) and the log's path; the deck's wscale checked."""
    folder = need_dir(folder, "ctle_ac")
    deck = need_file(folder / "run.sp", "ctle_ac")
    found = re.findall(r"(?im)^\s*\.param\s+wscale\s*=\s*(\S+)", deck.read_text())
    values = {number(v, f"{deck}: wscale") for v in found}
    if len(values) != 1:
        raise TableError(f"{deck}: .param wscale lines {found or 'missing'}: expected one value")
    check_wscale(values.pop(), side, str(deck))
    log = need_file(folder / "run.log", "ctle_ac")
    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        m = FIGURE.match(line)
        if m:
            value = number(m[2], f"{log}: {m[1]}")
            if m[1] in figures and figures[m[1]] != value:
                raise TableError(f"{log}: {m[1]} printed twice with different values")
            figures[m[1]] = value
    return figures, log


# ------------------------------------------------------------------------------------------------ the table

class Row:
    """One figure on both sides. phase: the span (in the row's unit) over which the figure wraps, a code or a
    delay modulo one clock period, whose delta is taken within half a span; None for an ordinary figure."""

    def __init__(self, group, name, unit, values=None, sources=None, digits=2, phase=None, na=None):
        self.group, self.name, self.unit = group, name, unit
        self.values = values or {}
        self.sources = sources or {}
        self.digits, self.phase, self.na = digits, phase, na or {}


def fmt(value, digits):
    """digits: decimals (0 for a count or code), None for 6 significant digits (a figure printed as is)."""
    if digits is None:
        return f"{value:.6g}"
    return f"{value:.{digits}f}" if digits else f"{value:.0f}"


def delta_cells(row):
    if any(side in row.na for side in SIDES):
        return "n/a", "n/a"
    a, b = row.values["ss"], row.values["ss2x"]
    d = b - a
    if row.phase is not None:
        d = (d + row.phase / 2) % row.phase - row.phase / 2
        return (f"{d:+.{row.digits}f}" if row.digits else f"{d:+.0f}") + f" (mod {row.phase:g})", "n/a (a phase)"
    pct = "n/a (ss is 0)" if a == 0 else f"{100 * d / abs(a):+.1f}"
    if row.digits is None:
        return f"{d:+.6g}", pct
    return (f"{d:+.{row.digits}f}" if row.digits else f"{d:+.0f}"), pct


def rel(path, bases):
    path = Path(path).resolve()
    for base in bases:
        try:
            return str(path.relative_to(base))
        except ValueError:
            continue
    return str(path)


def build_rows(folders, lane_run=True):
    rows = []
    lane_figs, codes, src = {}, {}, {}
    for side in SIDES:
        model_codes, model_path = read_lane_model(folders[side]["lane"])
        codes[side] = model_codes
        src[(side, "codes")] = model_path
        if lane_run:
            figures, summary_codes, path = read_lane_summary(folders[side]["lane"], side)
            if summary_codes != model_codes:
                raise TableError(f"{path}: the lane ran on codes {summary_codes}, lane_model.txt trained {model_codes}")
            lane_figs[side] = figures
            src[(side, "lane")] = path

    # ---- the lane's eye, margins and horizontal opening
    not_run = "the transistor lane was not run for this table (--no-lane-run)"
    lane_rows = [("eye_mv", "DFE-conditioned inner eye at the trained instant", "mVppd", 1)]
    lane_rows += [(name, "margin to the selected +-alpha threshold" +
                   ("" if name == "alpha_margin_mv" else f", {name[len('alpha_margin_'):-3].replace('_', ' ')}"),
                   "mV", 1) for name in MARGINS]
    for name, title, unit, digits in lane_rows:
        row = Row("lane", title, unit, digits=digits)
        for side in SIDES:
            if not lane_run:
                row.na[side] = not_run
                continue
            if name not in lane_figs[side]:
                raise TableError(f"{src[(side, 'lane')]}: no figure {name}")
            row.values[side] = lane_figs[side][name]
            row.sources[side] = (src[(side, "lane")], name)
        rows.append(row)
    opening = {}
    for side in SIDES:
        if lane_run:
            opening[side] = horizontal_opening(lane_figs[side], src[(side, "lane")])
    row = Row("lane", "horizontal opening around the trained instant (eye scan: open range from the -10..+10 ps "
              "scan, ends interpolated)", "ps", digits=1)
    for side in SIDES:
        if not lane_run:
            row.na[side] = not_run
            continue
        lo, hi, width, lo_end, hi_end = opening[side]
        row.values[side] = width
        bound = " (at least: open at the scan's end)" if (lo_end or hi_end) else ""
        row.sources[side] = (src[(side, "lane")], f"eye_scan_*: {lo:+.1f} to {hi:+.1f} ps{bound}")
    rows.append(row)
    if lane_run:
        hopen = sorted(set(n for n in lane_figs["ss"] if n.startswith("hopen")) |
                       set(n for n in lane_figs["ss2x"] if n.startswith("hopen")))
        for name in hopen:
            row = Row("lane", f"bathtub {name}", "as printed", digits=None)
            for side in SIDES:
                if name in lane_figs[side]:
                    row.values[side] = lane_figs[side][name]
                    row.sources[side] = (src[(side, "lane")], name)
                else:
                    row.na[side] = f"{src[(side, 'lane')]} has no {name}"
            rows.append(row)

    # ---- the trained codes
    for name in CODES:
        row = Row("codes", f"trained code {name}", "code", digits=0, phase=PHASE_SPAN if name in PHASE_CODES else None)
        for side in SIDES:
            row.values[side] = float(codes[side][name])
            row.sources[side] = (src[(side, "codes")], "trained codes")
        rows.append(row)

    # ---- block runs: interpolator delay and edges at the trained pii, latch decision time
    params, params_path, edges, edge_path, latch = {}, {}, {}, {}, {}
    for side in SIDES:
        folder = need_dir(folders[side]["blockruns"], "block runs")
        params_path[side] = folder / f"model_params_{CORNER}.txt"
        params[side], wscale = read_param_items(params_path[side], ["ui", "vdd", "pi_delay_p", "latch_tsample"])
        check_wscale(wscale, side, str(params_path[side]))
        if params[side]["pi_delay_p"].size != blockruns.PI_CODES:
            raise TableError(f"{params_path[side]}: pi_delay_p has {params[side]['pi_delay_p'].size} values, "
                             f"expected {blockruns.PI_CODES}")
        period = 4 * params[side]["ui"]
        pii = codes[side]["pii"]
        edge_path[side] = folder / f"pi_nominal_code{pii}.txt"
        edges[side] = pi_edges(edge_path[side], params[side]["vdd"], period)
        # from the latch searches; where latch-run's folders are given too, both, and a search that holds no
        # clean cycle is n/a there (without them it fails)
        latch[("search", side)] = latch_decisions(folder, params[side]["vdd"], period, params[side]["latch_tsample"],
                                                  allow_none=folders[side].get("latch") is not None)
        if folders[side].get("latch") is not None:
            latch[("deck", side)] = latch_decisions(folders[side]["latch"], params[side]["vdd"], period,
                                                    params[side]["latch_tsample"], f"{LATCH_RUN}.txt")
    spans = {round(4e12 * params[side]["ui"], 6) for side in SIDES}
    if len(spans) != 1:
        raise TableError(f"{params_path['ss']}, {params_path['ss2x']}: the two sides' ui differ")
    row = Row("blocks", "interpolator delay at the trained pii (cki_p to ck0, through its clock buffer)", "ps",
              phase=spans.pop())
    for side in SIDES:
        row.values[side] = 1e12 * float(params[side]["pi_delay_p"][codes[side]["pii"]])
        row.sources[side] = (params_path[side], f"pi_delay_p at code {codes[side]['pii']}")
    rows.append(row)
    # the same at one code on both sides (ss's trained pii): the wires alone, without the training's phase move
    same = codes["ss"]["pii"]
    row = Row("blocks", f"interpolator delay at code {same} on both sides (ss's trained pii: the wires alone)", "ps")
    for side in SIDES:
        row.values[side] = 1e12 * float(params[side]["pi_delay_p"][same])
        row.sources[side] = (params_path[side], f"pi_delay_p at code {same}")
    rows.append(row)
    for key, title in (("buf_rise", "clock buffer ck0, 20-80 % rise"), ("buf_fall", "clock buffer ck0, 20-80 % fall"),
                       ("pi_rise", "interpolator output pio_p, 20-80 % rise"),
                       ("pi_fall", "interpolator output pio_p, 20-80 % fall")):
        row = Row("blocks", title + " at the trained pii", "ps")
        for side in SIDES:
            row.values[side] = 1e12 * edges[side][key]
            row.sources[side] = (edge_path[side], "v(ck0)" if key.startswith("buf") else "v(pio_p)")
        rows.append(row)
    row = Row("blocks", "latch effective sampling instant after its clk crossing (latch_tsample)", "ps")
    for side in SIDES:
        row.values[side] = 1e12 * params[side]["latch_tsample"]
        row.sources[side] = (params_path[side], "latch_tsample")
    rows.append(row)
    for kind, where in (("search", "the latch searches"), ("deck", "latch-run's deck")):
        if ("deck", "ss") not in latch and kind == "deck":
            continue
        for edge in ("rise", "fall"):
            row = Row("blocks", f"latch decision time at 10 mV, clk crossing to q {edge} (mean; {where})", "ps")
            for side in SIDES:
                times, paths = latch[(kind, side)]
                got = times[edge]
                name = paths[0].name if len(paths) == 1 else "latch_nominal_r*.txt"
                if not got:
                    row.na[side] = f"{paths[0].parent / name} holds no cycle with a 10 mV input held and q {edge}ing"
                    continue
                row.values[side] = 1e12 * float(np.mean(got))
                row.sources[side] = (paths[0].parent / name,
                                     f"{len(got)} cycles, {1e12 * min(got):.1f} to {1e12 * max(got):.1f} ps")
            rows.append(row)

    # ---- dfe_timing
    dfe, dfe_path = {}, {}
    for side in SIDES:
        dfe[side], dfe_path[side] = read_dfe(folders[side]["dfe"], side)

    for title, unit, what, digits, _ in dfe_figures(dfe["ss"]):
        row = Row("dfe_timing", title, unit, digits=digits)
        for side in SIDES:
            value = {t: v for t, _, _, _, v in dfe_figures(dfe[side])}[title]
            row.values[side] = value
            row.sources[side] = (dfe_path[side], what)
        rows.append(row)

    # ---- ctle_ac: the ss folder must be there; the one with the wires doubled and a bandwidth figure may not
    ctle, ctle_log, ctle_na = {}, {}, {}
    for side in SIDES:
        folder = Path(folders[side]["ctle"])
        if side == "ss2x" and not folder.is_dir():
            ctle_na[side] = (f"no ctle_ac run at ss with the wires doubled ({folder} is missing: no row of ctle_ac "
                             "sets wscale 2 in this run)")
            continue
        ctle[side], ctle_log[side] = read_ctle(folder, side)
    names = [("boost_lowest_db", "CTLE boost at 8 GHz over DC, lowest code"),
             ("boost_highest_db", "CTLE boost at 8 GHz over DC, highest code")]
    bandwidth = sorted({n for side in ctle for n in ctle[side] if re.search(r"(?i)bw|bandwidth", n)})
    names += [(n, f"CTLE {n}") for n in bandwidth]
    for name, title in names:
        unit = {"ghz": "GHz", "mhz": "MHz", "hz": "Hz", "db": "dB"}.get(name.rsplit("_", 1)[-1].lower(), "as printed")
        row = Row("ctle_ac", title, unit if name in bandwidth else "dB", digits=None if name in bandwidth else 2)
        for side in SIDES:
            if side in ctle_na:
                row.na[side] = ctle_na[side]
            elif name not in ctle[side]:
                if name in bandwidth:
                    row.na[side] = f"{ctle_log[side]} prints no {name}"
                else:
                    raise TableError(f"{ctle_log[side]}: no figure {name}")
            else:
                row.values[side] = ctle[side][name]
                row.sources[side] = (ctle_log[side], name)
        rows.append(row)
    if not bandwidth:
        row = Row("ctle_ac", "CTLE bandwidth", "")
        for side in SIDES:
            row.na[side] = ctle_na.get(side) or (f"{ctle_log[side]} prints no bandwidth figure (no name holds bw "
                                                 "or bandwidth)")
        rows.append(row)
    return rows


def markdown(rows, folders, run=None, lane_run=True):
    bases = [Path(run).resolve()] if run else []
    lines = ["# Slow corner with every wire load doubled: each figure at ss and at ss with wires 2x", ""]
    source = "the sign-off run in " + project_paths.shown(run) if run else "folders of runs outside sign-off"
    lines.append(f"From {source}; every value from the "
                 "schematic netlists on transistors, the codes from the logic trained on the model at each side."
                 + ("" if lane_run else " The transistor lane was not run for this table."))
    lines.append("")
    lines.append("| group | figure | unit | ss | ss, wires 2x | delta | delta % | source at ss; at ss, wires 2x |")
    lines.append("|---|---|---|---|---|---|---|---|")
    for row in rows:
        cells = []
        for side in SIDES:
            cells.append(f"n/a ({row.na[side]})" if side in row.na else fmt(row.values[side], row.digits))
        d, pct = delta_cells(row)
        sources = "; ".join(f"{rel(row.sources[s][0], bases)} ({row.sources[s][1]})" for s in SIDES if s in row.sources)
        lines.append(f"| {row.group} | {row.name} | {row.unit} | {cells[0]} | {cells[1]} | {d} | {pct} | "
                     f"{sources or 'n/a'} |")
    lines.append("")
    lines.append("Folders read:")
    for side in SIDES:
        for bench in BENCHES + ("latch",):
            if folders[side].get(bench) is not None:
                lines.append(f"- {SIDE_TITLE[side]}, {bench}: {folders[side][bench]}")
    return "\n".join(lines) + "\n"


def latch_main(argv):
    ap = argparse.ArgumentParser(prog="wires_table.py latch-run",
                                 description="the small latch deck at a 10 mV input (one ngspice run)")
    ap.add_argument("--from", dest="source", required=True, help="a block runs folder (its latch_nominal_r0.*)")
    ap.add_argument("--dir", required=True, help="the folder to run it in")
    args = ap.parse_args(argv)
    try:
        path = latch_run(args.source, args.dir)
    except (TableError, blockruns.BlockRunError, OSError, ValueError) as error:
        print(f"wires_table: latch-run failed: {error}", file=sys.stderr)
        return 1
    print(f"wrote {path}")
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if argv[:1] == ["latch-run"]:
        return latch_main(argv[1:])
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("run", nargs="?", help="the folder of one sign-off run (build/signoff/stabaud)")
    ap.add_argument("--out", help="write the table here instead of stdout")
    for bench in BENCHES:
        for tag in ("ss", "2x"):
            ap.add_argument(f"--{bench}-{tag}", help=f"the {bench} folder at {'ss' if tag == 'ss' else 'ss, wires 2x'}")
    for tag in ("ss", "2x"):
        ap.add_argument(f"--latch-{tag}", help=f"a folder of `latch-run` at {'ss' if tag == 'ss' else 'ss, wires 2x'}: "
                                               "the latch decision time from its deck too")
    ap.add_argument("--no-lane-run", action="store_true",
                    help="the transistor lane was not run (block runs and training only): its rows say so")
    args = ap.parse_args(argv)
    overrides = {}
    for bench in BENCHES + ("latch",):
        for tag, side in (("ss", "ss"), ("2x", "ss2x")):
            value = getattr(args, f"{bench}_{tag}")
            if value:
                overrides[(bench, side)] = value
    try:
        if args.run is not None:
            need_dir(args.run, "RUN")
        folders = side_folders(args.run, overrides)
        rows = build_rows(folders, lane_run=not args.no_lane_run)
        text = markdown(rows, folders, args.run, lane_run=not args.no_lane_run)
    except (TableError, blockruns.BlockRunError, OSError, ValueError) as error:
        print(f"wires_table: failed: {error}", file=sys.stderr)
        return 1
    if args.out:
        Path(args.out).write_text(text)
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
