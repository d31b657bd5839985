#!/usr/bin/env python3
"""The Stabaud datasheet in Markdown, generated from the folder of one finished sign-off run.

    .venv/bin/python scripts/datasheet.py RUN [--out docs/datasheet.md] [--commit SHA] [--label TEXT]
                                          [--config signoff/stabaud.toml] [--pending signoff/pending]
                                          [--logic-doc docs/logic.md] [--channel benches/channel.spice]

RUN is the folder of ONE `signoff run` (build/signoff/stabaud). The generator reads, and computes no figure of
its own:

  the configuration  --config (signoff/stabaud.toml) and the files it includes (the locked
                     signoff/stabaud.limits.toml), with tomllib: the corners, the benches, every row in its
                     order (the specification's rows first, then the project's own), stretch rows marked;
  the pending list   --pending (signoff/pending): every row of it, key and reason;
  RUN/report.json    the verdict, the checks and their items (each row's status, met or missed, with the pending
                     reason that sign-off gave it; a stretch row's status from the spec check's notes), not_run,
                     and a date where the report holds one (`date`, `started`, `finished` or `time`);
  RUN/spec/values.csv
                     every row at every point it was judged at (row, where, value, unit, netlist);
  RUN/spec/BENCH/POINT/
                     each bench's run folder at each point (`tt`, `ss`, `ss_wscale_2`, `tt_gbps_20`, ...):
                     lane/*/lane_summary.json, command.log (the lane's printed figures: the model's eye at the
                     same codes and their difference), bathtub_openings.txt (the model's bathtub on the lane bench,
                     with the noise and jitter it assumes) and lane.cir (the channel's len_cm); lane/tt/budget/
                     budget.json (the power budget block by block); model/*/model_summary.json (the jitter
                     tolerance by frequency) and model_details.txt (the jitter run's input noise and Cs, the
                     model runs' channel length); latch_offset/*/latch_offset_details.txt (worst seed, mean,
                     1-sigma, every seed); logic/tt/command.log and its train/ and lossy/ model logs (the
                     channel lengths the logic bench trains on, and the lossy channel's time-out); flow/tt/
                     flow_summary.json (area_um2, util_pct, cells, power_w) where the run has the flow bench;
  docs/logic.md      (--logic-doc) its sections "Register map" and `train_seq`, copied at run time so that the
                     datasheet and the document never differ;
  benches/channel.spice
                     (--channel) the channel deck's header figures (its .ac loss, written by
                     scripts/fit_channel.py from its own ngspice runs; not a figure of the sign-off run).

A bench of the configuration whose folder RUN/spec/BENCH is missing fails, unless report.json shows that it was
not part of that run (`spec` in not_run, or every item of its rows saying the run had no such bench): its rows
then say "not in this run". A missing or garbled report.json, values.csv or summary, a value at a point whose
folder is missing, a row with no status in report.json, a row met with a value missing, two files of the run that
disagree (the worst value in values.csv against report.json's figure, a summary against values.csv or against its
folder's corner) fail with the reason on stderr and exit 1; nothing is left blank. Text that is not measured (what
the IP is, its block diagram, its ports) is the template's.
"""

import argparse
import csv
import fnmatch
import io
import itertools
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from stabaud.project_paths import OUTSIDE, shown  # noqa: E402

# the source of a bench's figures: transistors (the netlists that values.csv names), the real-number model (the
# logic's bench closes its loops around it too), or the logic's OpenROAD flow
SOURCE = {"lane": "transistors", "ctle_ac": "transistors", "pi_lin": "transistors", "dfe_timing": "transistors",
          "latch_offset": "transistors", "model": "model", "logic": "model", "flow": "flow"}
SOURCE_TEXT = {"transistors": "transistors", "model": "model", "flow": "flow"}
VERDICTS = ("PASS", "OPEN", "FAIL", "PARTIAL", "ERROR")
DATE_KEYS = ("date", "started", "finished", "time")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
NOT_CORNER = "–"          # the row is not judged at that corner
NOT_IN_RUN = "not in this run"


class DatasheetError(RuntimeError):
    """A file of the run or of the project that the datasheet can't read."""


# ------------------------------------------------------------------------------------------------ small parts

def md_row(cells):
    """One row of a Markdown table."""
    return "| " + " | ".join(cells) + " |"


def md_head(head):
    """A Markdown table's header row and its rule."""
    return [md_row(head), "|" + "---|" * len(head)]


def need_file(path, what):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{what}: no file {path}")
    return path


def need_dir(path, what):
    path = Path(path)
    if not path.is_dir():
        raise DatasheetError(f"{what}: no folder {path}")
    return path


def number(text, where):
    """A finite float; raises naming where."""
    if isinstance(text, bool):
        raise DatasheetError(f"{where}: {text!r} is not a number")
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise DatasheetError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {text!r} is not finite")
    return value


def read_json(path, what):
    path = need_file(path, what)
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path}: not JSON: {error}") from None
    if not isinstance(data, dict):
        raise DatasheetError(f"{path}: not a JSON object")
    return data


def key(data, name, path):
    if name not in data:
        raise DatasheetError(f"{path}: no {name!r}")
    return data[name]


def fmt(value, sig=4):
    """A figure for a table: integers in full with thousands separators, others to `sig` significant digits."""
    if value is None:
        return NOT_CORNER
    value = float(value)
    if value.is_integer() and abs(value) < 1e15:
        return f"{int(value):,}"
    a = abs(value)
    if a >= 1e6 or a < 1e-3:
        return re.sub(r"e([-+])0*(\d)", r"e\1\2", f"{value:.{sig}g}").replace("e+", "e")
    decimals = max(0, sig - 1 - int(math.floor(math.log10(a))))
    text = f"{value:.{decimals}f}"
    short = text.rstrip("0").rstrip(".") if "." in text else text
    return short if float(short) == value else text     # 0.01 stays 0.01, 10.9991 is 11.00


def same(a, b, rel=1e-5, abs_=1e-9):
    return abs(a - b) <= max(abs_, rel * max(abs(a), abs(b)))


def shown_code(path):
    """shown(path) as Markdown code, with OUTSIDE after the code."""
    text = shown(path)
    return f"`{text[:-len(OUTSIDE)]}`{OUTSIDE}" if text.endswith(OUTSIDE) else f"`{text}`"


def rel_to(path, base):
    try:
        return str(Path(path).resolve().relative_to(Path(base).resolve()))
    except ValueError:
        return shown(path)


def cell(text):
    """Text for one Markdown table cell."""
    return str(text).replace("|", "\\|").replace("\n", " ")


# ------------------------------------------------------------------------------------------------ configuration

@dataclass
class Row:
    name: str
    bench: str
    figure: str
    unit: str
    about: str
    origin: str                    # "specification" (the locked limits) or "project"
    minimum: float | None = None
    maximum: float | None = None
    corners: list = field(default_factory=list)
    at: dict = field(default_factory=dict)
    stretch: bool = False
    reason: str = ""

    def limit(self):
        if self.minimum is not None and self.maximum is not None:
            return f"{fmt(self.minimum)} to {fmt(self.maximum)}"
        if self.minimum is not None:
            return f"at least {fmt(self.minimum)}"
        return f"at most {fmt(self.maximum)}"

    def points(self):
        """[(corner, {param: value})] at which the row is judged: its corners times its `at` combinations."""
        names = sorted(self.at)
        lists = [self.at[n] if isinstance(self.at[n], list) else [self.at[n]] for n in names]
        combos = [dict(zip(names, combo)) for combo in itertools.product(*lists)] if names else [{}]
        return [(c, {k: float(v) for k, v in combo.items()}) for c in self.corners for combo in combos]


@dataclass
class Config:
    path: Path
    name: str
    corners: list                  # [{name, process, vdd, temp, params}]
    benches: dict                  # name -> {no_corners: bool}
    rows: list                     # [Row] in order
    limits_paths: list

    def row(self, name):
        for r in self.rows:
            if r.name == name:
                return r
        return None

    def corner_names(self):
        return [c["name"] for c in self.corners]


def load_toml(path):
    path = need_file(path, "configuration")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: not TOML: {error}") from None


def resolve_include(name, config_path):
    for base in (ROOT, Path(config_path).parent):
        if (base / name).is_file():
            return base / name
    raise DatasheetError(f"{config_path}: its include {name!r} is neither under {ROOT} nor beside it")


def read_config(path):
    """The configuration and the files it includes: corners, benches and rows (the included files' rows first,
    in their order: the specification's; then the configuration's own: the project's)."""
    path = Path(path)
    top = load_toml(path)
    includes = top.get("include", [])
    includes = [includes] if isinstance(includes, str) else list(includes)
    parts = [(resolve_include(name, path), "specification") for name in includes] + [(path, "project")]
    corners, benches, rows, seen = [], {}, [], set()
    for file, origin in parts:
        data = top if file == path else load_toml(file)
        for corner in data.get("corner", []):
            for k in ("name", "process", "vdd", "temp"):
                if k not in corner:
                    raise DatasheetError(f"{file}: a [[corner]] has no {k}")
            corners.append({"name": corner["name"], "process": corner["process"], "vdd": corner["vdd"],
                            "temp": corner["temp"], "params": dict(corner.get("params", {}))})
        for bench in data.get("bench", []):
            if "name" not in bench:
                raise DatasheetError(f"{file}: a [[bench]] has no name")
            benches[bench["name"]] = {"no_corners": bool(bench.get("no_corners"))}
        for spec in data.get("spec", []):
            for k in ("name", "figure"):
                if k not in spec:
                    raise DatasheetError(f"{file}: a [[spec]] has no {k}")
            if spec["name"] in seen:
                raise DatasheetError(f"{file}: row {spec['name']} appears twice")
            seen.add(spec["name"])
            if "." not in spec["figure"]:
                raise DatasheetError(f"{file}: row {spec['name']}: figure {spec['figure']!r} is not BENCH.NAME")
            if "min" not in spec and "max" not in spec:
                raise DatasheetError(f"{file}: row {spec['name']} has neither min nor max")
            bench, figure = spec["figure"].split(".", 1)
            rows.append(Row(name=spec["name"], bench=bench, figure=figure, unit=spec.get("unit", ""),
                            about=spec.get("about", spec["name"]), origin=origin,
                            minimum=spec.get("min"), maximum=spec.get("max"),
                            corners=list(spec.get("corners", [])), at=dict(spec.get("at", {})),
                            stretch=bool(spec.get("stretch", False)), reason=spec.get("reason", "")))
    if not corners:
        raise DatasheetError(f"{path}: no [[corner]] in it or its includes")
    names = [c["name"] for c in corners]
    for r in rows:
        if not r.corners:
            r.corners = list(names)
        unknown = [c for c in r.corners if c not in names]
        if unknown:
            raise DatasheetError(f"row {r.name}: corners {unknown} are not corners of the configuration")
    return Config(path=path, name=top.get("name", path.stem), corners=corners, benches=benches, rows=rows,
                  limits_paths=[p for p, o in parts if o == "specification"])


def read_pending(path):
    """signoff/pending: [(key, reason)] in order; a line with a key and no reason fails."""
    path = need_file(path, "pending list")
    out = []
    for n, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2 or not parts[1].strip():
            raise DatasheetError(f"{path}:{n}: a pending row needs a key and a reason: {line!r}")
        out.append((parts[0], parts[1].strip()))
    return out


def pending_reason(pending, config_name, row_name):
    """The reason of signoff/pending's row NAME:spec:ROW (with * in NAME and ROW), or None."""
    for k, reason in pending:
        parts = k.split(":")
        if len(parts) == 3 and parts[1] == "spec" and fnmatch.fnmatchcase(config_name, parts[0]) \
                and fnmatch.fnmatchcase(row_name, parts[2]):
            return reason
    return None


# ------------------------------------------------------------------------------------------------ the run's files

def parse_where(text, where):
    """'ss wscale=2' -> ('ss', {'wscale': 2.0})."""
    words = text.split()
    if not words:
        raise DatasheetError(f"{where}: an empty where")
    params = {}
    for word in words[1:]:
        if "=" not in word:
            raise DatasheetError(f"{where}: {word!r} in where {text!r} is not NAME=VALUE")
        k, v = word.split("=", 1)
        params[k] = number(v, f"{where}: where {text!r}")
    return words[0], params


def point_folders(where):
    """Folder names that sign-off gives a point: 'ss wscale=2' -> ['ss_wscale_2', 'ss_wscale_2.0']."""
    words = where.split()
    plain = "_".join([words[0]] + [w.replace("=", "_") for w in words[1:]])
    out = [plain]
    if len(words) > 1:
        alt = "_".join([words[0]] + [f"{w.split('=')[0]}_{float(w.split('=')[1])}" for w in words[1:]])
        if alt not in out:
            out.append(alt)
    return out


def read_values(path, config):
    """spec/values.csv: {row: {where: (value, unit, netlist)}}, each line checked: five fields, a known row, a
    where of a known corner, a finite value, the row's unit, no line twice."""
    path = need_file(path, "values.csv")
    text = path.read_text()
    lines = text.splitlines()
    if not lines or next(csv.reader([lines[0]])) != VALUES_HEADER:
        raise DatasheetError(f"{path}: the first line must be {','.join(VALUES_HEADER)}")
    out = {}
    corners = config.corner_names()
    for n, fields in enumerate(csv.reader(io.StringIO("\n".join(lines[1:]))), 2):
        if not fields:
            continue
        where = f"{path}:{n}"
        if len(fields) != 5:
            raise DatasheetError(f"{where}: {len(fields)} fields, 5 expected: {','.join(fields)!r}")
        name, point, value, unit, netlist = (f.strip() for f in fields)
        row = config.row(name)
        if row is None:
            raise DatasheetError(f"{where}: {name!r} is no row of {config.path}")
        corner, _ = parse_where(point, where)
        if corner not in corners:
            raise DatasheetError(f"{where}: corner {corner!r} is no corner of {config.path}")
        v = number(value, where)
        if row.unit and unit != row.unit:
            raise DatasheetError(f"{where}: unit {unit!r}, but row {name} is in {row.unit!r}")
        if point in out.setdefault(name, {}):
            raise DatasheetError(f"{where}: {name} at {point} appears twice")
        out[name][point] = (v, unit, netlist)
    return out


@dataclass
class Report:
    path: Path
    data: dict
    verdict: str
    items: dict                    # spec row name -> item
    stretch: dict                  # stretch row name -> status text ("met on the schematic")
    not_run: list
    date: str | None


def read_report(path):
    path = need_file(path, "report.json")
    data = read_json(path, "report.json")
    verdict = key(data, "verdict", path)
    if verdict not in VERDICTS:
        raise DatasheetError(f"{path}: verdict {verdict!r} is none of {', '.join(VERDICTS)}")
    checks = key(data, "checks", path)
    if not isinstance(checks, dict):
        raise DatasheetError(f"{path}: checks is not a table")
    not_run = data.get("not_run", [])
    if not isinstance(not_run, list):
        raise DatasheetError(f"{path}: not_run is not a list")
    items, stretch = {}, {}
    if "spec" in checks:
        spec = checks["spec"]
        for item in key(spec, "items", f"{path}: checks.spec"):
            for k in ("name", "status", "text"):
                if k not in item:
                    raise DatasheetError(f"{path}: an item of checks.spec has no {k!r}: {item}")
            items[item["name"]] = item
        for note in spec.get("notes", []):
            m = re.match(r"^stretch row (\S+), ([^:]+): (.*)$", note)
            if m:
                stretch[m[1]] = m[2]
    elif "spec" not in not_run:
        raise DatasheetError(f"{path}: no spec check, and not_run does not list it")
    date = next((str(data[k]) for k in DATE_KEYS if data.get(k)), None)
    return Report(path=path, data=data, verdict=verdict, items=items, stretch=stretch, not_run=not_run, date=date)


def read_figure_log(path, what):
    """A command bench's printed figures (command.log): every non-empty line `name = number`."""
    path = need_file(path, what)
    out = {}
    for n, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        m = re.match(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$", line)
        if not m:
            raise DatasheetError(f"{path}:{n}: not a `name = value` figure line: {line!r}")
        out[m[1]] = number(m[2], f"{path}:{n}")
    return out


# ------------------------------------------------------------------------------------------------ the benches

@dataclass
class Run:
    folder: Path
    config: Config
    report: Report
    values: dict
    bench_state: dict              # bench -> None (in the run) or the reason it was not in this run
    pending: list


def bench_not_in_run(bench, config, report, run_folder):
    """Why a bench whose folder is missing was not part of the run (report.json shows it), or None."""
    if "spec" in report.not_run:
        return "report.json lists the spec check under not_run"
    rows = [r for r in config.rows if r.bench == bench]
    texts = [report.items[r.name]["text"] for r in rows if r.name in report.items]
    absent = f"there is no [[bench]] named {bench}"
    if rows and len(texts) == len(rows) and all(absent in t for t in texts):
        return f"report.json: {absent} in that run's configuration"
    return None


def check_benches(run_folder, config, report, values):
    """{bench: None or reason}: every bench of the configuration has its folder, or report.json shows that it
    was not part of the run; every value's point has its folder."""
    spec = Path(run_folder) / "spec"
    state = {}
    benches = dict.fromkeys(list(config.benches) + [r.bench for r in config.rows if r.name in values])
    for bench in benches:
        if (spec / bench).is_dir():
            state[bench] = None
            continue
        why = bench_not_in_run(bench, config, report, run_folder)
        if why is None and bench in config.benches:
            judged = [f"{r.name} ({report.items[r.name]['status']})" for r in config.rows
                      if r.bench == bench and r.name in report.items]
            raise DatasheetError(f"bench {bench}: no folder {spec / bench}, but the run's report.json does not "
                                 f"show it was left out (its rows: {', '.join(judged) or 'none judged'})")
        state[bench] = why
    for name, points in values.items():
        row = config.row(name)
        for point in points:
            if state.get(row.bench):
                raise DatasheetError(f"values.csv has {name} at {point}, but bench {row.bench} was not in this run")
            folders = [spec / row.bench / f for f in point_folders(point)]
            if not any(f.is_dir() for f in folders):
                raise DatasheetError(f"values.csv has {name} at {point}: no bench folder {folders[0]}")
    return state


def bench_folder(run, bench, point):
    folders = [run.folder / "spec" / bench / f for f in point_folders(point)]
    there = [f for f in folders if f.is_dir()]
    if not there:
        raise DatasheetError(f"{bench} at {point}: no bench folder {folders[0]}")
    return there[0]


def lane_points(run):
    """The lane's points in the run, in the configuration's corner order, plain corners first."""
    points = set()
    for r in run.config.rows:
        if r.bench == "lane":
            points |= set(run.values.get(r.name, {}))
    corners = run.config.corner_names()
    return sorted(points, key=lambda p: (len(p.split()) > 1, corners.index(p.split()[0]), p))


def corner_params(config, corner):
    for c in config.corners:
        if c["name"] == corner:
            return c
    raise DatasheetError(f"corner {corner} is not in the configuration")


def read_lane(run, point):
    """One lane point: its summary (checked against the point), printed figures, bathtub and channel length."""
    folder = bench_folder(run, "lane", point)
    corner, at = parse_where(point, "lane")
    path = folder / "lane_summary.json"
    summary = read_json(path, f"lane at {point}")
    figures = key(summary, "figures", path)
    codes = key(summary, "codes", path)
    if key(summary, "corner", path) != corner:
        raise DatasheetError(f"{path}: corner {summary['corner']!r}, but the folder is the lane at {point}")
    params = dict(corner_params(run.config, corner)["params"])
    params.update(at)
    for name in ("wscale", "gbps"):
        if name in params and not same(number(key(summary, name, path), f"{path}: {name}"), float(params[name])):
            raise DatasheetError(f"{path}: {name} {summary[name]}, but the lane at {point} runs at {params[name]:g}")
    lane = {"folder": folder, "codes": codes}
    for name in ("errors", "bits", "eye_mv", "energy_pj", "power_mw", "alpha_margin_mv"):
        lane[name] = number(key(figures, name, path), f"{path}: {name}")
    printed = read_figure_log(folder / "command.log", f"lane at {point}")
    for name in ("eye_model_mv", "eye_error_pct"):
        if name not in printed:
            raise DatasheetError(f"{folder / 'command.log'}: no figure {name}")
        lane[name] = printed[name]
    if "eye_mv" not in printed or not same(printed["eye_mv"], lane["eye_mv"]):
        raise DatasheetError(f"{folder / 'command.log'}: eye_mv {printed.get('eye_mv')} against "
                             f"{lane['eye_mv']} in {path}")
    lane["bathtub"] = read_bathtub(folder / "bathtub_openings.txt", corner)
    lane["len_cm"] = read_lane_length(folder / "lane.cir")
    return lane


BATHTUB_NOISE = re.compile(r"^noise ([-+0-9.eE]+) mV rms, random jitter ([-+0-9.eE]+) UI rms, (\d+) decisions at "
                           r"each phase offset$")
RANGE = re.compile(r"^\(([-+0-9.eE]+), ([-+0-9.eE]+), (True|False), (True|False)\)$")


def read_bathtub(path, corner):
    """bathtub_openings.txt of the lane bench: the noise and jitter assumed, the four openings and the phase
    ranges at 1e-6 and 1e-12."""
    path = need_file(path, "bathtub")
    lines = path.read_text().splitlines()
    if len(lines) < 2 or not lines[0].startswith(f"model bathtub at {corner} "):
        raise DatasheetError(f"{path}: the first line must be the title `model bathtub at {corner} (...)`")
    m = BATHTUB_NOISE.match(lines[1])
    if not m:
        raise DatasheetError(f"{path}:2: not the noise line: {lines[1]!r}")
    out = {"title": lines[0], "noise_mv": number(m[1], f"{path}:2"), "rj_ui": number(m[2], f"{path}:2"),
           "decisions": int(m[3])}
    items = {}
    for n, line in enumerate(lines[2:], 3):
        if not line.strip():
            continue
        if ": " not in line:
            raise DatasheetError(f"{path}:{n}: not `name: value`: {line!r}")
        k, v = line.split(": ", 1)
        items[k.strip()] = (v.strip(), n)
    for name in ("hopen_1e6_ps", "hopen_1e12_ps", "vopen_1e6_mv", "vopen_1e12_mv"):
        if name not in items:
            raise DatasheetError(f"{path}: no {name}")
        out[name] = number(items[name][0], f"{path}:{items[name][1]}")
    for name in ("hopen_1e6_range", "hopen_1e12_range"):
        if name not in items:
            raise DatasheetError(f"{path}: no {name}")
        m = RANGE.match(items[name][0])
        if not m:
            raise DatasheetError(f"{path}:{items[name][1]}: {name} does not parse: {items[name][0]!r}")
        out[name] = (number(m[1], path), number(m[2], path))
    return out


def read_lane_length(path):
    """len_cm of the channel instance in the lane's deck."""
    path = need_file(path, "lane deck")
    found = re.findall(r"(?im)^\s*x\S*\s.*\bchannel\s+len_cm=([0-9.]+)\s*$", path.read_text())
    if len(found) != 1:
        raise DatasheetError(f"{path}: expected one channel instance with len_cm, found {len(found)}")
    return number(found[0], path)


JTOL_FREQ = re.compile(r"^jtol_([0-9.]+)mhz_uipp$")


def read_jtol(run_folder, corner):
    """The model bench's jitter tolerance at one corner: {mhz: UIpp} from model_summary.json, its worst, BER,
    cap and random jitter, and the jitter run's input noise and Cs from model_details.txt's jtol section. The
    worst must be the least of the frequencies'."""
    folder = need_dir(Path(run_folder) / "spec" / "model" / corner, f"model at {corner}")
    path = folder / "model_summary.json"
    summary = read_json(path, f"model at {corner}")
    jtol = key(summary, "jtol", path)
    if not isinstance(jtol, dict):
        raise DatasheetError(f"{path}: jtol is not a table")
    by_freq = {}
    for name, value in jtol.items():
        m = JTOL_FREQ.match(name)
        if m:
            by_freq[number(m[1], f"{path}: {name}")] = number(value, f"{path}: {name}")
    if not by_freq:
        raise DatasheetError(f"{path}: no jtol_<f>mhz_uipp in jtol")
    out = {"corner": corner, "folder": folder, "by_mhz": dict(sorted(by_freq.items()))}
    for name in ("jtol_uipp", "jtol_ber", "rj_ui", "jtol_cap_uipp", "latch_noise_mv", "clock_jitter_ps_rms"):
        out[name] = number(key(jtol, name, f"{path}: jtol"), f"{path}: jtol.{name}")
    # the frequencies above the row's range (jtol_beyond_row, MHz: UIpp), {} without the table
    beyond = summary.get("jtol_beyond_row", {})
    if not isinstance(beyond, dict):
        raise DatasheetError(f"{path}: jtol_beyond_row is not a table")
    out["beyond"] = {}
    for name, value in beyond.items():
        m = re.fullmatch(r"jtol_([0-9p]+)mhz_uipp", name)
        if not m:
            raise DatasheetError(f"{path}: jtol_beyond_row holds {name!r}, not a frequency's UIpp")
        mhz = number(m[1].replace("p", "."), f"{path}: {name}")
        if mhz <= max(by_freq):
            raise DatasheetError(f"{path}: jtol_beyond_row's {name} lies inside the row's frequencies")
        out["beyond"][mhz] = number(value, f"{path}: {name}")
    out["beyond"] = dict(sorted(out["beyond"].items()))
    out["drift"] = summary.get("drift")
    if not same(out["jtol_uipp"], min(by_freq.values()), rel=1e-9):
        raise DatasheetError(f"{path}: jtol_uipp {out['jtol_uipp']} is not the least of the frequencies' "
                             f"({min(by_freq.values())})")
    out["eye_mv"] = number(key(summary, "eye_mv", path), f"{path}: eye_mv")
    out["margin_mv"] = number(key(summary, "margin_mv", path), f"{path}: margin_mv")
    train = key(summary, "train", path)
    out["train_codes"] = {k: train[k] for k in ("cs", "alpha", "pii", "pia", "dlev") if k in train}
    details = need_file(folder / "model_details.txt", f"model at {corner}")
    section = details_section(details, "jtol")
    for name in ("noise_rms_mv", "cs"):
        if name not in section:
            raise DatasheetError(f"{details}: the jtol section has no {name}")
    out["noise_mv"] = number(section["noise_rms_mv"], f"{details}: noise_rms_mv")
    out["cs"] = int(number(section["cs"], f"{details}: cs"))
    lengths = set(re.findall(r"(?m)^note: model of the Stabaud lane, .*\blen_cm ([0-9.]+)\b", details.read_text()))
    if len(lengths) != 1:
        raise DatasheetError(f"{details}: expected one channel length in its model runs' notes, found "
                             f"{sorted(lengths) or 'none'}")
    out["len_cm"] = number(lengths.pop(), details)
    return out


def details_section(path, title):
    """`name: value` lines of a model_details.txt section `---- TITLE` (up to the next `---- `)."""
    lines = Path(path).read_text().splitlines()
    starts = [n for n, line in enumerate(lines) if line.strip() == f"---- {title}"]
    if len(starts) != 1:
        raise DatasheetError(f"{path}: expected one `---- {title}` section, found {len(starts)}")
    out = {}
    for line in lines[starts[0] + 1:]:
        if line.startswith("---- "):
            break
        if ": " in line and not line.startswith("note: "):
            k, v = line.split(": ", 1)
            out[k.strip()] = v.strip()
    return out


LATCH_WORST = re.compile(r"^worst: seed (\d+), ([-+0-9.]+) mV; mean ([-+0-9.]+) mV, 1-sigma ([0-9.]+) mV")


def read_latch(run, corner):
    folder = bench_folder(run, "latch_offset", corner)
    path = need_file(folder / "latch_offset_details.txt", f"latch_offset at {corner}")
    lines = path.read_text().splitlines()
    worst = [LATCH_WORST.match(line) for line in lines if line.startswith("worst: ")]
    if len(worst) != 1 or worst[0] is None:
        raise DatasheetError(f"{path}: no `worst: seed N, X mV; mean Y mV, 1-sigma Z mV` line")
    m = worst[0]
    heads = [n for n, line in enumerate(lines) if line.split() == ["seed", "offset_mv", "bracket_lo_mv",
                                                                     "bracket_hi_mv"]]
    if len(heads) != 1:
        raise DatasheetError(f"{path}: no seed table (`seed offset_mv bracket_lo_mv bracket_hi_mv`)")
    seeds = {}
    for n, line in enumerate(lines[heads[0] + 1:], heads[0] + 2):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 4:
            raise DatasheetError(f"{path}:{n}: a seed line needs 4 values: {line!r}")
        seeds[int(number(words[0], f"{path}:{n}"))] = number(words[1], f"{path}:{n}")
    if not seeds:
        raise DatasheetError(f"{path}: the seed table is empty")
    worst_seed, worst_mv = int(m[1]), number(m[2], path)
    top = max(seeds, key=lambda s: abs(seeds[s]))
    if not same(abs(seeds[top]), abs(worst_mv), abs_=1e-3) or seeds.get(worst_seed) is None:
        raise DatasheetError(f"{path}: the worst line (seed {worst_seed}, {worst_mv} mV) is not the seed table's "
                             f"largest offset (seed {top}, {seeds[top]} mV)")
    return {"folder": folder, "worst_seed": worst_seed, "worst_mv": worst_mv, "mean_mv": number(m[3], path),
            "sigma_mv": number(m[4], path), "samples": len(seeds)}


def read_budget(run):
    folder = need_dir(run.folder / "spec" / "lane" / "tt" / "budget", "the lane's tt budget")
    path = folder / "budget.json"
    data = read_json(path, "power budget")
    rows = key(data, "rows", path)
    labels, uw, fj = key(data, "labels", path), key(data, "uw", path), key(data, "fj_per_bit", path)
    out = []
    for name in rows:
        for table, what in ((labels, "labels"), (uw, "uw"), (fj, "fj_per_bit")):
            if name not in table:
                raise DatasheetError(f"{path}: row {name} has no entry in {what}")
        out.append((labels[name], number(uw[name], f"{path}: uw.{name}"), number(fj[name], f"{path}: {name}")))
    total_uw = number(key(data, "total_uw", path), f"{path}: total_uw")
    total_fj = number(key(data, "total_fj_per_bit", path), f"{path}: total_fj_per_bit")
    if not out:
        raise DatasheetError(f"{path}: no rows")
    if not same(sum(u for _, u, _ in out), total_uw, rel=1e-6) or not same(sum(f for _, _, f in out), total_fj,
                                                                           rel=1e-6):
        raise DatasheetError(f"{path}: the rows do not add up to total_uw / total_fj_per_bit")
    if key(data, "corner", path) != "tt":
        raise DatasheetError(f"{path}: corner {data['corner']!r}, not tt")
    return {"folder": folder, "rows": out, "total_uw": total_uw, "total_fj": total_fj,
            "pj": number(key(data, "pj_per_bit", path), f"{path}: pj_per_bit"),
            "gbps": number(key(data, "gbps", path), f"{path}: gbps"), "codes": key(data, "codes", path)}


MODEL_NOTE = re.compile(r"^note: model of the Stabaud lane, parameters (\S+) \(.*\blen_cm ([0-9.]+)\b")


def read_logic_lengths(run):
    """The logic bench's channel lengths: its training run and its lossy run, with the lossy check's line."""
    folder = bench_folder(run, "logic", "tt")
    out = {"folder": folder}
    for name in ("train", "lossy"):
        log = need_file(folder / name / "model_train.log", f"logic bench, {name}")
        notes = [MODEL_NOTE.match(line) for line in log.read_text().splitlines()]
        notes = [m for m in notes if m]
        if len(notes) != 1:
            raise DatasheetError(f"{log}: expected one `note: model of the Stabaud lane, parameters ...` line")
        out[name] = {"params": notes[0][1], "len_cm": number(notes[0][2], log)}
    log = need_file(folder / "command.log", "logic bench")
    checks = {}
    for line in log.read_text().splitlines():
        m = re.match(r"^check (\S+): (ok|FAIL) \((.*)\)$", line)
        if m:
            checks[m[1]] = (m[2], m[3])
    for name in ("lossy_times_out", "train_done"):
        if name not in checks:
            raise DatasheetError(f"{log}: no `check {name}: ...` line")
    out["checks"] = checks
    return out


# The flow bench's summary (benches/flow.py, flow_summary.json): the keys read and how the datasheet names them.
FLOW_ITEMS = (("area_um2", "cell area, um^2 (6_report.log)"),
              ("util_pct", "utilisation, % (6_report.log)"),
              ("cells", "standard cells, fill and tap cells excluded"),
              ("instances", "instances, fill and tap cells included"),
              ("fill_cells", "fill cells"),
              ("tap_cells", "tap cells"))
FLOW_POWER = "power_w"      # {corner: watts}, report_power with ck2 at 2 GHz and clk_word at 500 MHz


def read_flow(run):
    folder = bench_folder(run, "flow", "tt")
    path = folder / "flow_summary.json"
    data = read_json(path, "flow")
    out = {"folder": folder, "items": []}
    for name, label in FLOW_ITEMS:
        out["items"].append((label, number(key(data, name, path), f"{path}: {name}")))
    power = key(data, FLOW_POWER, path)
    if not isinstance(power, dict) or not power:
        raise DatasheetError(f"{path}: {FLOW_POWER} is not a table of corners")
    for corner, watts in power.items():
        out["items"].append((f"power at the {corner} corner, mW (6_finish.rpt, report_power with ck2 at 2 GHz, "
                             "clk_word at 500 MHz, default activity)",
                             number(watts, f"{path}: {FLOW_POWER}.{corner}") * 1e3))
    seconds = data.get("run_time_s")
    if seconds is not None:
        out["items"].append(("the flow's run time, min", number(seconds, f"{path}: run_time_s") / 60))
    return out


def read_channel_figures(path):
    """The channel deck's header lines of its own .ac figures (written by scripts/fit_channel.py)."""
    path = need_file(path, "channel deck")
    lines = [line[1:].strip() for line in path.read_text().splitlines() if line.startswith("*")]
    found = [line for line in lines if line.startswith(".ac at ") or line.startswith(".ac loss at ")]
    if not found:
        raise DatasheetError(f"{path}: no `.ac at ...` or `.ac loss at ...` figure line in its header")
    return found


def read_target_line():
    """The distributed line that the channel deck is fitted to: python/stabaud/channel.py's constants."""
    sys.path.insert(0, str(ROOT / "python"))
    try:
        from stabaud import channel
    except ImportError as error:
        raise DatasheetError(f"python/stabaud/channel.py can't be imported: {error}") from None
    names = ("LEN", "Z0", "DK", "TAND", "F0", "SIGMA", "T_CU", "H_RMS", "C_PAD", "LOSS_8GHZ")
    missing = [n for n in names if not hasattr(channel, n)]
    if missing:
        raise DatasheetError(f"python/stabaud/channel.py has no {', '.join(missing)}")
    return {n: float(getattr(channel, n)) for n in names}


def read_doc_section(path, heading):
    """The lines of a Markdown section (heading line exactly `heading`) up to the next heading of its level or
    higher."""
    path = need_file(path, "logic document")
    lines = path.read_text().splitlines()
    level = len(heading) - len(heading.lstrip("#"))
    starts = [n for n, line in enumerate(lines) if line.strip() == heading]
    if len(starts) != 1:
        raise DatasheetError(f"{path}: expected one section `{heading}`, found {len(starts)}")
    body = []
    for line in lines[starts[0] + 1:]:
        m = re.match(r"^(#+) ", line)
        if m and len(m[1]) <= level:
            break
        body.append(line)
    return body


def doc_table(body, header, path, what):
    """The Markdown table in a section's lines whose header row has the cells `header`: (text before it, rows)."""
    for n, line in enumerate(body):
        if line.startswith("|") and [c.strip() for c in line.strip().strip("|").split("|")] == header:
            if n + 1 >= len(body) or not re.match(r"^\|[-:| ]+\|$", body[n + 1].strip()):
                raise DatasheetError(f"{path}: {what}: the table's header has no separator line")
            rows = []
            for k, row in enumerate(body[n + 2:], n + 3):
                if not row.startswith("|"):
                    break
                cells = [c.strip() for c in re.split(r"(?<!\\)\|", row.strip()[1:-1])]
                if len(cells) != len(header):
                    raise DatasheetError(f"{path}: {what}: a row has {len(cells)} cells, {len(header)} expected: "
                                         f"{row!r}")
                rows.append(cells)
            if not rows:
                raise DatasheetError(f"{path}: {what}: the table has no row")
            return body[:n], rows, body[n + 2 + len(rows):]
    raise DatasheetError(f"{path}: {what}: no table with the columns {' | '.join(header)}")


REGISTER_HEADER = ["address", "register", "field", "bits", "reset", "access", "meaning"]
TRAIN_HEADER = ["step", "`fail_step`", "ends when", "time-out register (reset)"]


def read_logic_doc(path):
    reg_body = read_doc_section(path, "## Register map")
    intro, registers, _ = doc_table(reg_body, REGISTER_HEADER, path, "Register map")
    seq_body = read_doc_section(path, "### `train_seq`")
    _, steps, after = doc_table(seq_body, TRAIN_HEADER, path, "train_seq")
    text = " ".join(line.strip() for line in after if line.strip())
    if "Modes" not in text:
        raise DatasheetError(f"{path}: train_seq: no text on the modes after the step table")
    return {"path": Path(path), "register_intro": " ".join(line.strip() for line in intro if line.strip()),
            "registers": registers, "steps": steps, "seq_text": text}


# ------------------------------------------------------------------------------------------------ the table

def pick(values):
    """min, max over [(point, value)]: ((point, value), (point, value)); None for no values."""
    if not values:
        return None, None
    low = min(values, key=lambda pv: pv[1])
    high = max(values, key=lambda pv: pv[1])
    return low, high


def row_cells(row, values, corners):
    """Cells of one row: {corner: text}, min, typ, max (texts), and the points with values."""
    got = values.get(row.name, {})
    parsed = {p: parse_where(p, f"values.csv {row.name}") for p in got}
    by_corner = {}
    for corner in corners:
        texts = []
        for p, (c, at) in parsed.items():
            if c != corner:
                continue
            extra = " ".join(f"{k}={fmt(v)}" for k, v in sorted(at.items()))
            texts.append(fmt(got[p][0]) + (f" ({extra})" if extra else ""))
        by_corner[corner] = "; ".join(texts) if texts else NOT_CORNER
    pairs = [(p, v[0]) for p, v in got.items()]
    low, high = pick(pairs)
    tt = [v[0] for p, v in got.items() if parsed[p][0] == "tt"]
    typ = fmt(tt[0]) if len(tt) == 1 else NOT_CORNER
    return by_corner, low, typ, high


def expected_points(row):
    return row.points()


def missing_points(row, values):
    got = {p: parse_where(p, row.name) for p in values.get(row.name, {})}
    missing = []
    for corner, at in expected_points(row):
        if not any(c == corner and set(a) == set(at) and all(same(a[k], at[k]) for k in at) for c, a in got.values()):
            missing.append(corner + "".join(f" {k}={fmt(v)}" for k, v in sorted(at.items())))
    return missing


def row_status(run, row):
    """(status text, kind) of a row from report.json: kind is met, missed, pending, failed, not_run."""
    report = run.report
    state = run.bench_state.get(row.bench)
    has_values = bool(run.values.get(row.name))
    pend = pending_reason(run.pending, run.config.name, row.name)
    if state:
        return f"{NOT_IN_RUN} ({state})", "not_run"
    if row.stretch and row.name in report.stretch:
        text = report.stretch[row.name]
        kind = "met" if text.startswith("met") else "missed"
        if kind == "met" and missing_points(row, run.values):
            raise DatasheetError(f"row {row.name}: report.json says {text!r} but values.csv has no value at "
                                 f"{', '.join(missing_points(row, run.values))}")
        return f"{text} (stretch: gates nothing)", kind
    item = report.items.get(row.name)
    if item is None:
        if "spec" in report.not_run:
            return f"{NOT_IN_RUN} (report.json lists the spec check under not_run)", "not_run"
        raise DatasheetError(f"{report.path}: no status for row {row.name} (no item of checks.spec"
                             f"{' and no stretch note' if row.stretch else ''})")
    status = item["status"]
    if status == "pass":
        missing = missing_points(row, run.values)
        if missing:
            raise DatasheetError(f"row {row.name}: report.json says pass but values.csv has no value at "
                                 f"{', '.join(missing)} (are the two from different runs?)")
        return "met", "met"
    run_pending = item.get("pending")
    if status == "fail" and (pend or run_pending):
        reason = pend or run_pending
        note = ""
        if pend and run_pending and pend != run_pending:
            note = f" (the run's report.json gave: {run_pending})"
        elif not pend:
            note = " (reason from the run's report.json; signoff/pending has no row for it now)"
        if has_values:
            return f"**missed**, pending: {reason}{note}", "missed"
        return f"not measured: {item['text']}; pending: {reason}{note}", "pending"
    return f"**{status}**: {item['text']}", "failed"


def check_worst(run, row):
    """report.json's figure for the row must be one of its values in values.csv."""
    fig = run.report.data.get("figures", {}).get(f"spec.{row.name}")
    got = run.values.get(row.name, {})
    if fig is None or not got:
        return
    if not any(same(number(fig, f"report.json figure spec.{row.name}"), v[0]) for v in got.values()):
        raise DatasheetError(f"report.json's figure spec.{row.name} = {fig} is none of values.csv's values of the "
                             f"row ({', '.join(fmt(v[0]) for v in got.values())}): are the two from different runs?")


def source_text(run, row):
    kind = SOURCE.get(row.bench)
    if kind is None:
        raise DatasheetError(f"row {row.name}: bench {row.bench} has no source (transistors, model or flow) in "
                             "scripts/datasheet.py")
    if kind == "transistors":
        netlists = sorted({v[2] for v in run.values.get(row.name, {}).values()})
        return f"transistors ({', '.join(netlists)} netlists)" if netlists else "transistors"
    return SOURCE_TEXT[kind]


def folders_text(run, row):
    got = run.values.get(row.name, {})
    if not got:
        return NOT_CORNER
    names = []
    for p in got:
        folder = bench_folder(run, row.bench, p)
        names.append(folder.name)
    return f"{row.bench}/ " + ", ".join(names)


def electrical_table(run, origin):
    corners = run.config.corner_names()
    head = ["row", "limit", "unit", *corners, "min", "typ (tt)", "max", "source", "run folders (spec/)", "status"]
    lines = md_head(head)
    for row in run.config.rows:
        if row.origin != origin:
            continue
        check_worst(run, row)
        status, _ = row_status(run, row)
        by_corner, low, typ, high = row_cells(row, run.values, corners)
        if run.bench_state.get(row.bench):
            by_corner = {c: (NOT_IN_RUN if c in row.corners else NOT_CORNER) for c in corners}
        elif not run.values.get(row.name):
            by_corner = {c: ("not measured" if c in row.corners else NOT_CORNER) for c in corners}
        title = ("stretch: " if row.stretch else "") + f"{row.about} (`{row.name}`)"
        lo = f"{fmt(low[1])} ({low[0]})" if low else NOT_CORNER
        hi = f"{fmt(high[1])} ({high[0]})" if high else NOT_CORNER
        cells = [title, row.limit(), row.unit, *(by_corner[c] for c in corners), lo, typ, hi,
                 source_text(run, row), folders_text(run, row), status]
        lines.append("| " + " | ".join(cell(c) for c in cells) + " |")
    return lines


# ------------------------------------------------------------------------------------------------ the document

DIAGRAM = r"""
```
 pad_p/pad_n (after the channel and its 150 fF of pad and ESD)
      |
   rx_term: 50 ohm a side to a decoupled common-mode node biased from vdd
      |
   ctle: two ctle_stage in cascade (NMOS pair, Rs || Cs degeneration, Cs a 4-bit switched bank: cs0..cs3)
      | slicer input slp/sln
      +-----------------------------------------------+-----------------------------------+
      |  4 phases x 2 dt_latch (double-tail):           |  adaptive sampler: one dt_latch     |
      |    h compares with +alpha, l with -alpha        |  at the threshold of rdac7 xdacd    |
      |  dfe_sel k: d = sel ? h : l, e = sel ? l : h;   |  (dlev0..6, dlev_neg)               |
      |    r = d retimed; sel of phase k = r of k-1     |                                     |
      |  (loop-unrolled one-tap DFE; h/l of 011 and     |                                     |
      |   100 patterns are the baud-rate phase detector)|                                     |
      +----------------------+--------------------------+------------------+----------------+
           ^ +-alpha refs: rdac7 xdaca (alpha0..6; -alpha by its outputs swapped)  |
           ^ clocks: pi_slice x3 (data I at pii, data Q at piq = pii + 16, adaptive at pia)
           |         from the bench quadrature clocks cki/ckq at gbps/4
           |         -> clkbuf: ck0 ck180 ck90 ck270 (data latches), cka ckab (adaptive)
           |
   d0..3, e0..3, adaptive --> demux2 x9 (1:2), clocked by div2 of ck0 (two 2 GHz pairs) + clkbuf
                               --> d0..d7, e0..e7, a0 a1, ck2_p/ck2_n (8-bit bus at 2 GHz)
                                                        |
   stabaud_logic (SystemVerilog, rtl/):                 v
     deser (ck2 -> 32-bit words at 500 MHz) -> pattern_pd (early/late from 011 and 100)
       -> cdr_filter (proportional + integral) -> pii, piq
     dlev_loop (average, maximum, minimum pattern filters) -> dlev, dlev_neg
     adapt (Cs from the highest code down by line thickness; alpha = dLev(011) max / 2; pia)
     train_seq (train, background, frozen; a time-out a step), prbs_check (PRBS7 / PRBS31), regs
     -> cs, alpha, dlev, dlev_neg, pii, piq, pia back to rx_slice
```
"""

SLICE_PORTS = [
    ("pad_p, pad_n", "in", "analog, differential", "the pads, after the channel with its 150 fF of pad and ESD; "
     "rx_term terminates each in 50 ohm and sets the CTLE's input common mode"),
    ("cki_p, cki_n, ckq_p, ckq_n", "in", "clock, CMOS", "quadrature clocks from the bench at gbps/4 (4 GHz at "
     "16 Gb/s), Q a quarter period after I, through 50 ohm"),
    ("cs0..cs3", "in", "static CMOS code", "CTLE degeneration capacitor Cs (cs0 the LSB)"),
    ("alpha0..alpha6", "in", "static CMOS code", "the +-alpha DAC (rdac7), 2 mV a code at the latch reference"),
    ("dlev0..dlev6, dlev_neg", "in", "static CMOS code", "the adaptive sampler's threshold DAC: magnitude and sign"),
    ("pii0..pii5, piq0..piq5, pia0..pia5", "in", "static CMOS code", "the three interpolators: data I, data Q "
     "(pii + 16 from the logic), adaptive; 64 codes a 250 ps turn, higher is later"),
    ("d0..d7", "out", "CMOS, 2 GHz", "data bus, d0 the earliest of eight consecutive bits"),
    ("e0..e7", "out", "CMOS, 2 GHz", "for each d_k the comparator that its previous bit did not select (the phase "
     "detector reads it)"),
    ("a0, a1", "out", "CMOS, 2 GHz", "the adaptive sampler's decisions (1: slicer input above its threshold), a0 "
     "with d0, a1 with d4"),
    ("ck2_p, ck2_n", "out", "clock, CMOS, 2 GHz", "the bus clock; the deserialiser registers d, e, a at the rising "
     "edge of ck2_p"),
    ("vdd, vss", "supply", "supply", "the slice's supply and ground (every block biases itself from vdd)"),
]

LOGIC_PORTS = [
    ("ck2", "in", "clock", "2 GHz bus clock from the slice (ck2_p)"),
    ("rst_n", "in", "asynchronous, active low", "reset; its release is synchronised to ck2"),
    ("d[7:0], e[7:0], a[1:0]", "in", "synchronous to ck2", "the slice's buses d0..d7, e0..e7, a0 a1"),
    ("clk_word", "out", "clock", "500 MHz word clock = ck2 / 4, for the register port"),
    ("reg_we, reg_addr[5:0], reg_wdata[31:0]", "in", "synchronous to clk_word", "register port (map below)"),
    ("reg_rdata[31:0]", "out", "combinational", "the register at reg_addr"),
    ("cs[3:0], alpha[6:0], dlev[6:0], dlev_neg, pii[5:0], piq[5:0], pia[5:0]", "out", "codes",
     "to the slice's code pins"),
    ("done, failed, fail_step[3:0]", "out", "status", "training finished; a step timed out, and which"),
]


def port_table(ports):
    lines = ["| port | direction | type | what |", "|---|---|---|---|"]
    lines += [f"| `{p}` | {d} | {t} | {w} |" for p, d, t, w in ports]
    return lines


def header_lines(run, args):
    report = run.report
    date = report.date
    when = f"date {date} (report.json)" if date else "report.json records no date"
    label = f"; {args.label}" if args.label else ""
    commit = f"commit {args.commit}" if args.commit else "commit not given"
    return [
        "<!-- Generated by scripts/datasheet.py; do not edit: run the generator again on the sign-off run. -->",
        "",
        "# Stabaud datasheet",
        "",
        f"Generated by `scripts/datasheet.py` from the sign-off run in {shown_code(run.folder)} (report.json: verdict "
        f"**{report.verdict}**; {commit}; {when}{label}). Do not edit this file: it is made again from "
        "a run (`make datasheet RUN=...`).",
        "",
        "Every figure below comes from that run's files, named in each section (paths under the run's `spec/`); "
        "text that is not measured (what the IP is, its diagram, its ports) is the generator's own, and the "
        "register map, modes and training sequence are read from docs/logic.md when the datasheet is made. "
        "Transistor figures are from the schematic netlists where the source column says so (no layout is "
        "extracted); model figures are from the real-number model around the real logic, on parameters from "
        "block runs at the same corner (model and lane benches) or on committed parameter sets (the logic bench, "
        "named in the channel section).",
        "",
    ]


def run_section(run):
    report = run.report
    lines = ["## The sign-off run", ""]
    checks = report.data["checks"]
    lines += ["| check | status | notes |", "|---|---|---|"]
    for name, check in checks.items():
        if not isinstance(check, dict) or "status" not in check:
            raise DatasheetError(f"{report.path}: check {name} has no status")
        notes = check.get("notes", [])
        note = notes[0] if len(notes) == 1 else (f"{len(notes)} notes" if notes else "")
        if name == "spec":
            counts = {}
            for item in check.get("items", []):
                counts[item["status"]] = counts.get(item["status"], 0) + 1
            note = ", ".join(f"{n} items {s}" for s, n in sorted(counts.items()))
        lines.append(f"| {name} | {check['status']} | {cell(note)} |")
    lines.append("")
    faults = checks.get("faults", {})
    if faults.get("items"):
        lines += ["Faults (report.json, checks.faults):", "", "| fault | status | text |", "|---|---|---|"]
        lines += [f"| {cell(i.get('name', '?'))} | {cell(i.get('status', '?'))} | {cell(i.get('text', ''))} |"
                  for i in faults["items"]]
        lines.append("")
    lines.append(f"Checks not run: {', '.join(report.not_run) if report.not_run else 'none'}. "
                 + ("Benches of the configuration not in this run: "
                    + "; ".join(f"{b} ({why})" for b, why in run.bench_state.items() if why)
                    if any(run.bench_state.values()) else "Every bench of the configuration has its folder in the run.")
                 + "")
    lines.append("")
    return lines


def what_section(run):
    c = {x["name"]: x for x in run.config.corners}
    corners = ", ".join(f"{n} ({x['process']}, {fmt(x['vdd'])} V, {fmt(x['temp'])} C)" for n, x in c.items())
    return [
        "## What it is", "",
        "Stabaud is a 16 Gb/s NRZ receiver slice on the ASAP7 7 nm FinFET kit (predictive models, LVT devices): "
        "from the pads at the end of a board channel to a 32-bit word at 500 MHz (Stabaud specification, sections "
        "Product and Architecture). It is quarter rate, clocked from bench quadrature clocks at gbps/4. A 50 ohm "
        "termination feeds a two-stage source-degenerated CTLE with a 4-bit switched degeneration capacitor; "
        "eight double-tail latches at +-alpha form a loop-unrolled one-tap DFE that is also a pattern-based "
        "baud-rate phase detector; an adaptive sampler with its own 7-bit threshold DAC measures data levels; a "
        "7-bit DAC sets +-alpha; three 6-bit phase interpolators set the data phase (I and Q) and the adaptive "
        "sampler's; clock buffers, a divider and nine 1:2 demux cells give an 8-bit bus at 2 GHz; the "
        "SystemVerilog logic deserialises it, trains the lane from reset (Cs, alpha, the data phase, the data "
        "levels) and keeps tracking in the background (docs/design.md; README, section Block diagram).",
        "",
        f"Pre-layout: every analog block is a transistor schematic; corners of this configuration: {corners}.",
        "",
        "### Block diagram", "", *DIAGRAM.strip("\n").splitlines(), "",
    ]


def ports_section(run):
    lines = ["## Ports and supplies", "", "`rx_slice` (circuits/rx_slice.spice; Stabaud blocks and ports, section "
             "SPICE above the leaves; docs/design.md):", ""]
    lines += port_table(SLICE_PORTS)
    lines += ["", "`stabaud_logic` (rtl/stabaud_logic.sv, docs/logic.md):", ""]
    lines += port_table(LOGIC_PORTS)
    limits = ", ".join(str(rel_to(p, ROOT)) for p in run.config.limits_paths)
    lines += ["", f"Supply and corners, from the configuration ({limits}):", "",
              "| corner | process | vdd, V | temperature, C | corner parameters |", "|---|---|---|---|---|"]
    for c in run.config.corners:
        params = ", ".join(f"{k} {fmt(v)}" for k, v in c["params"].items())
        lines.append(f"| {c['name']} | {c['process']} | {fmt(c['vdd'])} | {fmt(c['temp'])} | {params} |")
    lines.append("")
    return lines


def registers_section(doc, doc_path):
    lines = ["## Register map", "", f"From {rel_to(doc_path, ROOT)}, section Register map, read when this file "
             f"was made. {doc['register_intro']}", ""]
    lines += ["| " + " | ".join(REGISTER_HEADER) + " |", "|" + "---|" * len(REGISTER_HEADER)]
    lines += ["| " + " | ".join(r) + " |" for r in doc["registers"]]
    lines.append("")
    return lines


def modes_section(doc, run):
    lines = ["## Modes and the training sequence", "", f"From {rel_to(doc['path'], ROOT)}, section `train_seq`, "
             "read when this file was made:", ""]
    lines += ["| " + " | ".join(TRAIN_HEADER) + " |", "|" + "---|" * len(TRAIN_HEADER)]
    lines += ["| " + " | ".join(r) + " |" for r in doc["steps"]]
    lines += ["", doc["seq_text"], ""]
    row = next((r for r in run.config.rows if r.bench == "model" and r.figure == "train_us"), None)
    if row is not None and run.values.get(row.name):
        got = run.values[row.name]
        lines += [f"Training from reset in this run (model bench, `{row.name}`, {row.limit()} {row.unit}): "
                  + ", ".join(f"{p} {fmt(v[0])} {row.unit}" for p, v in got.items()) + ".", ""]
    return lines


def margins_section(run):
    lines = ["## Margins", ""]
    points = lane_points(run)
    if run.bench_state.get("lane"):
        return lines + [f"The lane bench was {NOT_IN_RUN} ({run.bench_state['lane']}).", ""]
    lanes = {p: read_lane(run, p) for p in points}
    lines += ["### Eye at each point", "",
              "Lane bench (spec/lane/POINT/: lane_summary.json and the printed figures in command.log); the "
              "transistor lane carries PRBS7 on the codes that the logic trained on the model at the same point, "
              "and the model's eye is taken at the same codes and sampling instant.", ""]
    head = ["figure", *points]
    lines += md_head(head)
    rows = [("PRBS7 errors (transistors)", "errors"), ("bits compared after settling (transistors)", "bits"),
            ("DFE-conditioned inner eye, mVppd (transistors)", "eye_mv"),
            ("the model's eye at the same codes and instant, mVppd (model)", "eye_model_mv"),
            ("model against transistors on that eye, % (lane)", "eye_error_pct"),
            ("smallest margin to the selected +-alpha threshold, mV (transistors)", "alpha_margin_mv")]
    for title, name in rows:
        lines.append(md_row([title] + [fmt(lanes[p][name]) for p in points]))
    lines.append("| trained codes cs, alpha, pii, pia, dlev (logic on the model) | " + " | ".join(
        ", ".join(str(lanes[p]["codes"].get(k, "?")) for k in ("cs", "alpha", "pii", "pia", "dlev")) for p in points)
        + " |")
    lines += ["", "Each lane run compares a few hundred bits (the bits row): it shows that the lane carries data "
              "and proves no error rate.", ""]
    if not run.bench_state.get("model"):
        jt = {c: read_jtol(run.folder, c) for c in jtol_corners(run)}
        lines += ["The model bench's own eye at its own trained codes (spec/model/CORNER/model_summary.json, "
                  "model):", "", "| figure | " + " | ".join(jt) + " |", "|---|" + "---|" * len(jt),
                  "| eye, mVppd | " + " | ".join(fmt(j["eye_mv"]) for j in jt.values()) + " |",
                  "| margin, mV | " + " | ".join(fmt(j["margin_mv"]) for j in jt.values()) + " |", ""]
    else:
        jt = {}

    lines += ["### Bathtub (model estimate on the lane bench)", "",
              "The model's bathtub at the lane's trained codes (spec/lane/POINT/bathtub_openings.txt): BER against "
              "the sampling phase and each latch's threshold, reckoned statistically (Q(margin / sigma)) with the "
              "Gaussian input noise and random jitter below, no other jitter and no error propagation in the DFE "
              "(docs/model.md, section Bathtub). These are estimates on the model, not counts.", ""]
    head = ["opening (model)", *points]
    lines += md_head(head)
    bt_rows = [("horizontal at 1e-6, ps", "hopen_1e6_ps"), ("horizontal at 1e-12, ps", "hopen_1e12_ps"),
               ("vertical at 1e-6, mV", "vopen_1e6_mv"), ("vertical at 1e-12, mV", "vopen_1e12_mv")]
    for title, name in bt_rows:
        lines.append(md_row([title] + [fmt(lanes[p]["bathtub"][name]) for p in points]))
    for title, name in (("phase range at 1e-6, ps from the trained instant", "hopen_1e6_range"),
                        ("phase range at 1e-12, ps from the trained instant", "hopen_1e12_range")):
        lines.append("| " + " | ".join([title] + [f"{lanes[p]['bathtub'][name][0]:+.1f} to "
                                                  f"{lanes[p]['bathtub'][name][1]:+.1f}" for p in points]) + " |")
    lines.append("| assumed input noise, mV rms | " + " | ".join(fmt(lanes[p]["bathtub"]["noise_mv"])
                                                                for p in points) + " |")
    lines.append("| assumed random jitter, UI rms | " + " | ".join(fmt(lanes[p]["bathtub"]["rj_ui"])
                                                                  for p in points) + " |")
    lines.append("| decisions at each phase offset | " + " | ".join(fmt(lanes[p]["bathtub"]["decisions"])
                                                                   for p in points) + " |")
    lines.append("")

    lines += ["### Jitter tolerance (model estimate)", ""]
    if not jt:
        lines += [f"The model bench was {NOT_IN_RUN} ({run.bench_state.get('model')}).", ""]
    else:
        freqs = sorted({f for j in jt.values() for f in (*j["by_mhz"], *j["beyond"])})
        lines += ["Sinusoidal jitter tolerance of the model with the real logic (spec/model/CORNER/"
                  "model_summary.json; the jitter run's input noise and Cs from model_details.txt): at each "
                  "frequency the largest amplitude whose trial the logic's PRBS checker counts error-free on noisy "
                  "decisions and whose BER, reckoned statistically with the random jitter and the whole decision "
                  "noise stated, stays at or under the BER below (docs/model.md, section Jitter tolerance). An "
                  "estimate on the model: a trial checks a few hundred thousand bits and proves no rate of 1e-6.",
                  "",
                  "| frequency, MHz | " + " | ".join(f"{c}, UIpp" for c in jt) + " |", "|---|" + "---|" * len(jt)]
        for f in freqs:
            cells = []
            for j in jt.values():
                v = j["by_mhz"].get(f, j["beyond"].get(f))
                cells.append(NOT_CORNER if v is None else fmt(v) + (" (the search's cap)" if v >= j["jtol_cap_uipp"]
                                                                    else ""))
            lines.append(f"| {fmt(f)}{' (beyond the row)' if f > 40 else ''} | " + " | ".join(cells) + " |")
        lines.append("| worst of 1 to 40 MHz (jtol_uipp) | " + " | ".join(f"**{fmt(j['jtol_uipp'])}**" for j in jt.values()) + " |")
        lines.append("| BER | " + " | ".join(fmt(j["jtol_ber"]) for j in jt.values()) + " |")
        lines.append("| assumed random jitter, UI rms | " + " | ".join(fmt(j["rj_ui"]) for j in jt.values()) + " |")
        lines.append("| assumed input noise, mV rms (front end, at the jitter run's Cs) | " + " | ".join(
            f"{fmt(j['noise_mv'])} (Cs {j['cs']})" for j in jt.values()) + " |")
        lines.append("| latch noise, mV rms at its input (latch_noise_mv, block runs) | " + " | ".join(
            fmt(j["latch_noise_mv"]) for j in jt.values()) + " |")
        lines.append("| receive clock jitter, ps rms (clock_jitter_ps_rms, block runs) | " + " | ".join(
            fmt(j["clock_jitter_ps_rms"]) for j in jt.values()) + " |")
        lines += drift_table(jt)
        row = next((r for r in run.config.rows if r.bench == "model" and r.figure == "jtol_uipp"), None)
        if row is not None:
            lines += ["", f"The row `{row.name}` asks {row.limit()} {row.unit} ({row.about}). "
                      "plots/jtol.png (scripts/plot_jtol.py) draws this table against frequency with the row.",
                      "", "![Jitter tolerance](../plots/jtol.png)"]
        lines.append("")

    lines += ["### Data-latch offset", ""]
    if run.bench_state.get("latch_offset"):
        lines += [f"The latch offset bench was {NOT_IN_RUN} ({run.bench_state['latch_offset']}).", ""]
    else:
        row = next((r for r in run.config.rows if r.bench == "latch_offset" and r.figure == "offset_worst_mv"), None)
        lat = {c: read_latch(run, c) for c in (row.corners if row else run.config.corner_names())}
        if row is not None:
            for c, d in lat.items():
                got = run.values.get(row.name, {}).get(c)
                if got is None or not same(abs(got[0]), abs(d["worst_mv"]), abs_=1e-3):
                    raise DatasheetError(f"{d['folder'] / 'latch_offset_details.txt'}: worst {d['worst_mv']} mV, "
                                         f"values.csv has {got[0] if got else 'none'} for {row.name} at {c}")
        lines += ["Untrimmed input offset of the data latch, transistors (spec/latch_offset/CORNER/"
                  "latch_offset_details.txt: one latch a fixed seed, every device's threshold offset drawn from "
                  "sigvt_fin / sqrt(nfin)):", "",
                  "| figure | " + " | ".join(lat) + " |", "|---|" + "---|" * len(lat),
                  "| worst offset, mV (seed) | " + " | ".join(f"{d['worst_mv']:+.3f} ({d['worst_seed']})"
                                                           for d in lat.values()) + " |",
                  "| mean, mV | " + " | ".join(f"{d['mean_mv']:+.3f}" for d in lat.values()) + " |",
                  "| 1-sigma, mV | " + " | ".join(fmt(d["sigma_mv"]) for d in lat.values()) + " |",
                  "| seeds | " + " | ".join(str(d["samples"]) for d in lat.values()) + " |"]
        if row is not None:
            status, _ = row_status(run, row)
            lines += ["", f"The row `{row.name}` asks {row.limit()} {row.unit}: {status}."]
        lines.append("")
    return lines


DRIFT_ROWS = [("errors (the checker's)", "errors"), ("bits checked", "bits"), ("Cs excursion, codes", "span_cs"),
              ("alpha excursion, codes", "span_alpha"), ("dLev excursion, codes", "span_dlev"),
              ("pii travel, codes", "span_pii"), ("pia travel, codes", "span_pia"),
              ("least margin to the selected threshold, mV", "margin_min_mv")]


def drift_table(jt):
    """The drift ramp's figures of each corner's model_summary.json (its "drift" table), both directions, and
    the drift up with the transmitter's offset; a corner without it says the drift was not run."""
    lines = ["", "### Drift ramp (model)", "",
             "The model bench's drift runs (spec/model/CORNER/model_summary.json): trained at one end of the ramp "
             "(0.665 V / 0 C or 0.735 V / 100 C), then 1e7 bits in background mode while every item from the "
             "block runs moves linearly to the other end (docs/model.md, section Drift ramp); up is from the cold "
             "end, down from the hot one, ppm the drift up with the transmitter 100 ppm fast. Excursions are the "
             "span of each code over the ramp (pii and pia unwrapped). Error-free bits prove no error rate.", ""]
    heads = [f"{c} {d}" for c in jt for d in ("up", "down")]
    lines += ["| figure | " + " | ".join(heads) + " |", "|---|" + "---|" * len(heads)]
    for title, name in DRIFT_ROWS:
        cells = []
        for c, j in jt.items():
            d = j["drift"]
            for way in ("up", "down"):
                key_name = f"drift_{way}_{name}"
                if not isinstance(d, dict):
                    cells.append(NOT_CORNER)
                elif key_name not in d:
                    raise DatasheetError(f"model at {c}: model_summary.json's drift has no {key_name}")
                else:
                    cells.append(fmt(number(d[key_name], f"model at {c}: {key_name}")))
        lines.append(f"| {title} | " + " | ".join(cells) + " |")
    ppm = []
    for c, j in jt.items():
        d = j["drift"]
        ppm.append(NOT_CORNER if not isinstance(d, dict) else
                   f"{fmt(number(key(d, 'drift_errors_ppm', f'model at {c}: drift'), c))} errors in "
                   f"{fmt(number(key(d, 'drift_bits_ppm', f'model at {c}: drift'), c))} bits")
    lines += ["", "| drift up at +100 ppm | " + " | ".join(jt) + " |", "|---|" + "---|" * len(jt),
              "| errors (the checker's) in bits checked | " + " | ".join(ppm) + " |"]
    return lines


def jtol_corners(run):
    row = next((r for r in run.config.rows if r.bench == "model" and r.figure == "jtol_uipp"), None)
    return row.corners if row else run.config.corner_names()


def energy_section(run):
    lines = ["## Energy", ""]
    if run.bench_state.get("lane"):
        return lines + [f"The lane bench was {NOT_IN_RUN} ({run.bench_state['lane']}).", ""]
    budget = read_budget(run)
    points = lane_points(run)
    lanes = {p: read_lane(run, p) for p in points}
    lines += ["The lane's measured supply energy over its compared bits, transistors (spec/lane/POINT/"
              "lane_summary.json):", "", "| figure | " + " | ".join(points) + " |", "|---|" + "---|" * len(points),
              "| energy, pJ/bit | " + " | ".join(fmt(lanes[p]["energy_pj"]) for p in points) + " |",
              "| power, mW | " + " | ".join(fmt(lanes[p]["power_mw"]) for p in points) + " |", ""]
    codes = ", ".join(f"{k} {v}" for k, v in budget["codes"].items())
    tt = lanes.get("tt")
    if tt is None:
        raise DatasheetError("the power budget is the tt lane's, but the run has no lane at tt")
    log = tt["folder"] / "command.log"
    printed = read_figure_log(log, "lane at tt")
    for name in ("budget_pj", "budget_vs_lane_pct"):
        if name not in printed:
            raise DatasheetError(f"{log}: no figure {name} (the lane bench prints it with the budget)")
    if not same(printed["budget_pj"], budget["pj"]):
        raise DatasheetError(f"{log}: budget_pj {printed['budget_pj']} against pj_per_bit {budget['pj']} in "
                             f"{budget['folder'] / 'budget.json'}")
    diff = (f" The lane's measured energy at tt is {fmt(tt['energy_pj'])} pJ/bit; the budget's total differs from "
            f"it by {printed['budget_vs_lane_pct']:+.2f} % of it (the lane bench's budget_vs_lane_pct).")
    lines += [f"The power budget block by block (spec/lane/tt/budget/budget.json: python/stabaud/budget.py, block "
              f"runs at the lane's activity at tt and {fmt(budget['gbps'])} Gb/s on the lane's codes {codes}, each "
              f"block on a supply source of its own; transistors, schematic netlists): {fmt(budget['pj'])} pJ/bit in "
              f"all.{diff}", "", "| block | uW | fJ/bit | share |", "|---|---:|---:|---:|"]
    for label, uw, fj in budget["rows"]:
        lines.append(f"| {label} | {uw:.1f} | {fj:.2f} | {100 * uw / budget['total_uw']:.1f} % |")
    lines += [f"| **total** | {budget['total_uw']:.1f} | {budget['total_fj']:.2f} | 100 % |", ""]
    return lines


def channel_section(run, channel_path):
    lines = ["## The channel", ""]
    figs = read_channel_figures(channel_path)
    lane_len = {}
    if not run.bench_state.get("lane"):
        for p in lane_points(run):
            lane_len[p] = read_lane_length(bench_folder(run, "lane", p) / "lane.cir")
    model_len = {}
    if not run.bench_state.get("model"):
        model_len = {c: read_jtol(run.folder, c)["len_cm"] for c in jtol_corners(run)}
    logic = None if run.bench_state.get("logic") else read_logic_lengths(run)
    lines += ["The specification's channel (Stabaud specification, section Channel): a differential FR-4 "
              "stripline modelled as an RLGC ladder with skin and dielectric loss, 15 dB at 8 GHz, with 150 fF of "
              "pad and ESD at each end, driven by a bench transmitter of 800 mVppd, 20 ps edges and 50 ohm; the "
              "product's board is about 20 cm (section Product). The project's model of it is the channel deck "
              f"{rel_to(channel_path, ROOT)}, a ladder fitted by scripts/fit_channel.py to the distributed line of "
              "python/stabaud/channel.py, whose length parameter len_cm scales its loss and delay. Its header gives "
              "its own ngspice figures (from the fit, not from this sign-off run):", ""]
    line = read_target_line()
    lines += [f"- {f}" for f in figs]
    lines += ["", f"The line it is fitted to (python/stabaud/channel.py, one leg of the pair as an uncoupled "
              f"{fmt(line['Z0'])} ohm line): {fmt(100 * line['LEN'])} cm, dielectric constant {fmt(line['DK'])} and "
              f"loss tangent {fmt(line['TAND'])} at {fmt(line['F0'] / 1e9)} GHz (a causal wideband Debye dielectric), "
              f"copper of {line['SIGMA']:.3g} S/m,".replace("e+0", "e") + f" {fmt(1e6 * line['T_CU'])} um thick with "
              f"{fmt(1e6 * line['H_RMS'])} um rms roughness, {fmt(1e15 * line['C_PAD'])} fF of pad and ESD at each "
              f"end, and the strip width solved for {fmt(line['LOSS_8GHZ'])} dB at 8 GHz pads included. "
              "docs/design.md, section Data path levels, gives the levels at the pads; docs/failures.md, section The "
              "channel, how the deck's length scaling was made."]
    lines += ["", "The lengths this run proved and trained on, from its files:", ""]
    if lane_len:
        lines.append("- the transistor lane (spec/lane/POINT/lane.cir, the channel instance's len_cm): "
                     + ", ".join(f"{p} {fmt(v)} cm" for p, v in lane_len.items()) + " (benches/lane.py takes "
                     "the block runs and the model's training, whose codes the lane runs on, on the same length);")
    if model_len:
        lines.append("- the model bench's training, drift and jitter runs (spec/model/CORNER/model_details.txt): "
                     + ", ".join(f"{c} {fmt(v)} cm" for c, v in model_len.items()) + ";")
    if logic:
        ok, text = logic["checks"]["lossy_times_out"]
        lines.append(f"- the logic bench (spec/logic/tt/): training on {fmt(logic['train']['len_cm'])} cm (its "
                     f"train/model_train.log, parameters {shown(logic['train']['params'])}; check train_done "
                     f"{logic['checks']['train_done'][0]}: {logic['checks']['train_done'][1]}), and a lossy "
                     f"{fmt(logic['lossy']['len_cm'])} cm channel that the largest Cs and alpha can't equalise (its "
                     f"lossy/model_train.log, parameters {shown(logic['lossy']['params'])}), where the sequencer "
                     f"must time out and flag failure (Stabaud specification, section Agreement and the lossy "
                     f"channel): check lossy_times_out {ok}: {text}.")
    if not (lane_len or model_len or logic):
        lines.append(f"- none: the lane, model and logic benches were {NOT_IN_RUN}.")
    lines += ["", "No other length was run in this sign-off run; no compliance with a standard's channel is "
              "claimed.", ""]
    return lines


def not_met_section(run):
    if not run.pending:
        lines = ["## What is not met", "", "signoff/pending holds no row."]
    else:
        lines = ["## What is not met", "", "Every row of signoff/pending, with its reason, and what this run's "
                 "report.json says of it:", "", "| pending row | reason | in this run |", "|---|---|---|"]
    for k, reason in run.pending:
        parts = k.split(":")
        seen = ""
        if len(parts) == 3 and parts[1] == "spec":
            names = [r.name for r in run.config.rows if fnmatch.fnmatchcase(r.name, parts[2])]
            texts = []
            for name in names:
                item = run.report.items.get(name)
                texts.append(f"{name}: {item['status']}, {item['text']}" if item else f"{name}: no item")
            seen = "; ".join(texts) if texts else "no row of the configuration matches it"
        elif k in run.config.benches or k in SOURCE:
            state = run.bench_state.get(k)
            seen = (f"bench {k}: {NOT_IN_RUN} ({state})" if state else
                    f"bench {k}: in this run" if k in run.bench_state else
                    f"the configuration has no bench {k}")
        elif k.startswith("fault"):
            faults = run.report.data["checks"].get("faults")
            if faults is None:
                seen = "report.json has no faults check"
            else:
                names = [i.get("name") for i in faults.get("items", [])]
                seen = (f"faults check {faults['status']}" + (f": {'; '.join(faults.get('notes', []))}"
                                                              if faults.get("notes") else "")
                        + (f" (entry {k} in it)" if k in names else f" (no entry {k} in it)"))
        else:
            seen = "the project's own pending row"
        lines.append(f"| `{k}` | {cell(reason)} | {cell(seen)} |")
    missed = [r for r in run.config.rows if run.report.items.get(r.name, {}).get("status") not in (None, "pass")
              and not pending_reason(run.pending, run.config.name, r.name)]
    if missed:
        lines += ["", "Rows that failed and are not on the pending list: "
                  + "; ".join(f"`{r.name}` ({run.report.items[r.name]['text']})" for r in missed) + "."]
    lines.append("")
    return lines


def flow_section(run):
    lines = ["## The logic's layout", ""]
    flow_rows = [r for r in run.config.rows if r.bench == "flow"]
    in_config = "flow" in run.config.benches
    state = run.bench_state.get("flow")
    if in_config and not state:
        flow = read_flow(run)
        lines += [f"From the flow bench's summary (spec/flow/tt/flow_summary.json; the logic through the kit's "
                  "stock OpenROAD flow):", "", "| figure | value |", "|---|---|"]
        lines += [f"| {name} | {fmt(v)} |" for name, v in flow["items"]]
        lines += ["", "Slacks and violations, the flow's rows (values.csv):", "", "| row | value | limit | status |",
                  "|---|---|---|---|"]
        for r in flow_rows:
            got = run.values.get(r.name, {})
            status, _ = row_status(run, r)
            shown = ", ".join(fmt(v[0]) + " " + r.unit for v in got.values()) or "not measured"
            lines.append(f"| {r.about} (`{r.name}`) | {shown} | {r.limit()} {r.unit} | {cell(status)} |")
        lines.append("")
        return lines
    why = state or "the configuration has no bench flow"
    lines += [f"The flow bench is {NOT_IN_RUN} ({why}): no area, cell count, utilisation, power or slack to give."]
    if flow_rows:
        lines += ["", "Its rows in this run:", ""]
        lines += [f"- `{r.name}` ({r.about}): {row_status(run, r)[0]}" for r in flow_rows]
    lines.append("")
    return lines


def electrical_section(run):
    lines = ["## Electrical characteristics", "",
             f"Every row at every point it is judged at (spec/values.csv), its limit, min, typical (tt) and max "
             f"over the points with the point in brackets, the source of its figure (transistors on the schematic "
             f"netlists, the model, or the flow), the run folders that made it (spec/BENCH/POINT of this run) and "
             f"its status from report.json. {NOT_CORNER}: not a corner of the row. Rows of the specification "
             f"({', '.join(str(rel_to(p, ROOT)) for p in run.config.limits_paths)}), in its order:", ""]
    lines += electrical_table(run, "specification")
    lines += ["", f"The project's own rows ({rel_to(run.config.path, ROOT)}):", ""]
    lines += electrical_table(run, "project")
    lines.append("")
    return lines


def generate(run_folder, commit=None, label=None, config=ROOT / "signoff" / "stabaud.toml",
             pending=ROOT / "signoff" / "pending", logic_doc=ROOT / "docs" / "logic.md",
             channel=ROOT / "benches" / "channel.spice"):
    """The datasheet's text from one run folder; raises DatasheetError on anything it can't read."""
    run_folder = need_dir(run_folder, "RUN")
    cfg = read_config(config)
    report = read_report(Path(run_folder) / "report.json")
    values = read_values(Path(run_folder) / "spec" / "values.csv", cfg)
    state = check_benches(run_folder, cfg, report, values)
    run = Run(folder=Path(run_folder), config=cfg, report=report, values=values, bench_state=state,
              pending=read_pending(pending))
    doc = read_logic_doc(logic_doc)
    args = argparse.Namespace(commit=commit, label=label)
    lines = header_lines(run, args)
    lines += run_section(run)
    lines += what_section(run)
    lines += ports_section(run)
    lines += registers_section(doc, Path(logic_doc))
    lines += modes_section(doc, run)
    lines += electrical_section(run)
    lines += margins_section(run)
    lines += energy_section(run)
    lines += channel_section(run, Path(channel))
    lines += not_met_section(run)
    lines += flow_section(run)
    return "\n".join(lines).rstrip("\n") + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("run", help="the folder of one sign-off run (build/signoff/stabaud)")
    ap.add_argument("--out", default=str(ROOT / "docs" / "datasheet.md"))
    ap.add_argument("--commit", help="the commit the run was made on")
    ap.add_argument("--label", help="words on the run for the first lines (its date where report.json has none)")
    ap.add_argument("--config", default=str(ROOT / "signoff" / "stabaud.toml"))
    ap.add_argument("--pending", default=str(ROOT / "signoff" / "pending"))
    ap.add_argument("--logic-doc", default=str(ROOT / "docs" / "logic.md"))
    ap.add_argument("--channel", default=str(ROOT / "benches" / "channel.spice"))
    args = ap.parse_args(argv)
    try:
        text = generate(args.run, args.commit, args.label, args.config, args.pending, args.logic_doc, args.channel)
    except (DatasheetError, OSError) as error:
        print(f"datasheet: failed: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
