"""Readers of the logic flow's reports (OpenROAD-flow-scripts on asap7) for benches/flow.py.

Each reader takes the text of one report and returns its figure, or raises FlowReportError with the reason:
a missing report, a missing section or a line that doesn't parse is never read as a pass or a zero.

- route_violations(drc_rpt, drt_log): the detailed router's count on the final route. The figure is the number
  of violations listed in 5_route_drc.rpt (the DRC report that detailed_route writes at its end); the last
  "Number of violations = N" of the router's log (5_2_route.log) must give the same number.
- corner_slacks(session_text, corner): the worst setup and hold slack (ns) of one openroad session on one
  corner (flow/sta_corner.tcl): report_worst_slack -max / -min, each checked against the worst path of
  report_checks -path_delay max / min (its path type, its slack's sign and its value), in the session's
  time unit (report_units) converted to ns.
- code_slacks(session_text, corner): the same session's worst setup and hold slack (ns) of the paths to the
  interpolator code outputs (pii, piq, pia) alone, from its section of report_checks -to those ports.
- derate_pct(sdc_text): the on-chip variation derate of an SDC, in %: the least of the early derate's distance
  below 1 and the late derate's above 1, over cell and net delays of clock and data paths; no derate -> 0; a
  derate line that can't be read -> error.
- final_summary(report_log, finish_rpt): area (um^2), utilisation (%) and cell count from the final report step's
  log (6_report.log: report_design_area, report_cell_usage) and the total power (W) at each corner from its
  report (6_finish.rpt: report_power).
"""

import re


class FlowReportError(Exception):
    """A flow report that is missing, incomplete or garbled."""


_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def _need(text, what):
    if text is None:
        raise FlowReportError(f"{what}: missing")
    if not isinstance(text, str):
        raise FlowReportError(f"{what}: not text")
    return text


# ---- routing violations

_DRC_TYPE = re.compile(r"^\s*violation type:\s*(\S.*)$")
_DRC_SRCS = re.compile(r"^\s*srcs:.*$")
_DRC_BBOX = re.compile(r"^\s*bbox = \( *" + _NUM + r" *, *" + _NUM + r" *\) - \( *" + _NUM + r" *, *" + _NUM
                       + r" *\) on Layer \S+.*$")
_DRT_COUNT = re.compile(r"Number of violations\s*=\s*(\d+)\s*\.?\s*$")


def drc_report_count(text):
    """Violations listed in detailed_route's DRC report: each is three lines, 'violation type: ...', 'srcs: ...'
    and 'bbox = ( x, y ) - ( x, y ) on Layer ...' (an empty report lists none)."""
    text = _need(text, "5_route_drc.rpt")
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) % 3:
        raise FlowReportError(f"5_route_drc.rpt: {len(lines)} lines is not whole violations of three lines")
    for k in range(0, len(lines), 3):
        for line, pattern, what in zip(lines[k:k + 3], (_DRC_TYPE, _DRC_SRCS, _DRC_BBOX),
                                       ("violation type", "srcs", "bbox")):
            if not pattern.match(line):
                raise FlowReportError(f"5_route_drc.rpt: a violation's {what} line does not parse: "
                                      f"{line.strip()[:80]!r}")
    return len(lines) // 3


def drt_log_count(text):
    """The detailed router's last count of violations in its log."""
    text = _need(text, "detailed route log")
    counts = [int(m.group(1)) for m in map(_DRT_COUNT.search, text.splitlines()) if m]
    if not counts:
        raise FlowReportError("detailed route log: no count of violations line")
    if "Design has unrouted nets" in text:
        raise FlowReportError("detailed route log: the design has unrouted nets")
    return counts[-1]


def route_violations(drc_rpt, drt_log):
    """The final route's violations: the DRC report's count, which the router's last logged count must match."""
    from_rpt = drc_report_count(drc_rpt)
    from_log = drt_log_count(drt_log)
    if from_rpt != from_log:
        raise FlowReportError(f"5_route_drc.rpt lists {from_rpt} violations, the router's log ends with {from_log}")
    return from_rpt


# ---- slack of one corner's session

_UNIT_SCALE_NS = {"fs": 1e-6, "ps": 1e-3, "ns": 1.0, "us": 1e3}
_UNITS_TIME = re.compile(r"^\s*time\s+(" + _NUM + r")?\s*(fs|ps|ns|us)\s*$")
_WORST = re.compile(r"^worst slack (max|min)\s+(\S+)\s*$")
_PATH_TYPE = re.compile(r"^Path Type:\s*(\S+)\s*$")
_SLACK = re.compile(r"^\s*(" + _NUM + r")\s+slack \((MET|VIOLATED)\)\s*$")


def session_block(text, corner):
    """The lines between 'stabaud_sta: begin CORNER' and 'stabaud_sta: end CORNER'."""
    text = _need(text, f"timing session ({corner})")
    begin = f"stabaud_sta: begin {corner}"
    end = f"stabaud_sta: end {corner}"
    lines = text.splitlines()
    starts = [i for i, line in enumerate(lines) if line.strip() == begin]
    ends = [i for i, line in enumerate(lines) if line.strip() == end]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise FlowReportError(f"timing session ({corner}): no single '{begin}' ... '{end}' section")
    return lines[starts[0] + 1:ends[0]]


def time_unit_ns(lines, corner="?"):
    """ns per time unit of the session, from report_units ('time 1ps')."""
    found = [m for m in map(_UNITS_TIME.match, lines) if m]
    if len(found) != 1:
        raise FlowReportError(f"timing session ({corner}): no single 'time' line of report_units")
    m = found[0]
    return float(m.group(1) or 1.0) * _UNIT_SCALE_NS[m.group(2)]


def worst_paths(lines, corner="?"):
    """{'max': worst slack, 'min': worst slack} of the paths that report_checks printed (in the session's unit).
    Each path's 'Path Type' must be followed by its slack line, whose sign must agree with MET / VIOLATED."""
    worst = {}
    kind = None
    for line in lines:
        m = _PATH_TYPE.match(line)
        if m:
            if kind is not None:
                raise FlowReportError(f"timing session ({corner}): a {kind} path has no slack line")
            kind = m.group(1)
            if kind not in ("max", "min"):
                raise FlowReportError(f"timing session ({corner}): unknown path type {kind!r}")
            continue
        m = _SLACK.match(line)
        if m:
            if kind is None:
                raise FlowReportError(f"timing session ({corner}): a slack line outside a path: {line.strip()!r}")
            value = float(m.group(1))
            if (value < 0) != (m.group(2) == "VIOLATED"):
                raise FlowReportError(f"timing session ({corner}): slack {value} is marked {m.group(2)}")
            worst[kind] = min(worst.get(kind, value), value)
            kind = None
    if kind is not None:
        raise FlowReportError(f"timing session ({corner}): a {kind} path has no slack line")
    return worst


def corner_slacks(text, corner):
    """(setup_ns, hold_ns) of one corner's session: report_worst_slack's figures, which the worst path of
    report_checks of the same type must match within its rounding."""
    lines = session_block(text, corner)
    unit = time_unit_ns(lines, corner)
    reported = {}
    for line in lines:
        m = _WORST.match(line.strip())
        if m:
            if m.group(1) in reported:
                raise FlowReportError(f"timing session ({corner}): 'worst slack {m.group(1)}' twice")
            if not re.fullmatch(_NUM, m.group(2)):
                raise FlowReportError(f"timing session ({corner}): worst slack {m.group(1)} "
                                      f"{m.group(2)!r} is not a number (no constrained path?)")
            reported[m.group(1)] = float(m.group(2))
    for kind in ("max", "min"):
        if kind not in reported:
            raise FlowReportError(f"timing session ({corner}): no 'worst slack {kind}' line")
    paths = worst_paths(lines, corner)
    for kind, name in (("max", "setup"), ("min", "hold")):
        if kind not in paths:
            raise FlowReportError(f"timing session ({corner}): report_checks printed no {kind} ({name}) path")
        if abs(paths[kind] - reported[kind]) > 1e-3 * max(1.0, abs(reported[kind])):
            raise FlowReportError(f"timing session ({corner}): worst {name} path slack {paths[kind]} is not "
                                  f"report_worst_slack's {reported[kind]}")
    return reported["max"] * unit, reported["min"] * unit


CODE_PORTS = ("pii", "piq", "pia")
_ENDPOINT = re.compile(r"^Endpoint:\s*(\S+)")


def code_slacks(text, corner):
    """(setup_ns, hold_ns) of the worst paths to the interpolator code outputs alone (pii, piq, pia): the section
    'stabaud_sta: begin codes CORNER' ... 'end codes CORNER' of flow/sta_corner.tcl, whose every path must end on
    one of those ports and which must hold a setup (max) and a hold (min) path."""
    lines = session_block(text, f"codes {corner}")
    unit = time_unit_ns(lines, f"codes {corner}")
    ends = [m.group(1) for m in map(_ENDPOINT.match, lines) if m]
    others = [e for e in ends if not re.fullmatch(r"(" + "|".join(CODE_PORTS) + r")\[[0-5]\]", e)]
    if others:
        raise FlowReportError(f"timing session (codes {corner}): a path ends on {others[0]}, not a code output")
    paths = worst_paths(lines, f"codes {corner}")
    for kind, name in (("max", "setup"), ("min", "hold")):
        if kind not in paths:
            raise FlowReportError(f"timing session (codes {corner}): no {kind} ({name}) path to a code output")
    if len(ends) != sum(1 for line in lines if _PATH_TYPE.match(line)):
        raise FlowReportError(f"timing session (codes {corner}): a path without its endpoint")
    return paths["max"] * unit, paths["min"] * unit


_CHECK_UNCLOCKED = re.compile(r"There (?:is|are) (\d+) unclocked register/latch pins?")
_CHECK_UNCONSTRAINED = re.compile(r"There (?:is|are) (\d+) unconstrained endpoints?")
_CHECK_OTHER = re.compile(r"There (?:is|are) (\d+) (.*?)\.?\s*$")


def setup_warnings(lines):
    """check_setup's counts: {'unclocked': N, 'unconstrained': N, 'unconstrained_names': [...],
    'other': [(N, what), ...]}; the names are the indented lines that check_setup -verbose lists under a count."""
    found = {"unclocked": 0, "unconstrained": 0, "unconstrained_names": [], "other": []}
    listing = None
    for line in lines:
        if listing is not None and line.startswith(" ") and line.strip():
            listing.append(line.strip())
            continue
        listing = None
        m = _CHECK_UNCLOCKED.search(line)
        if m:
            found["unclocked"] += int(m.group(1))
            continue
        m = _CHECK_UNCONSTRAINED.search(line)
        if m:
            found["unconstrained"] += int(m.group(1))
            listing = found["unconstrained_names"]
            continue
        if line.startswith("Warning: There "):
            m = _CHECK_OTHER.search(line)
            if m:
                found["other"].append((int(m.group(1)), m.group(2)))
    return found


# ---- derate

_OPTION_FLAGS = {"-early", "-late", "-rise", "-fall", "-clock", "-data", "-net_delay", "-cell_delay",
                 "-cell_check"}


def _sdc_commands(text):
    """SDC commands with their continuation lines joined and comments removed."""
    out = []
    pending = ""
    for line in text.splitlines():
        stripped = line.strip()
        if not pending and stripped.startswith("#"):
            continue
        if stripped.endswith("\\"):
            pending += stripped[:-1] + " "
            continue
        out += [c.strip() for c in (pending + stripped).split(";")]
        pending = ""
    if pending:
        out += [c.strip() for c in pending.split(";")]
    return [c for c in out if c and not c.startswith("#")]


def derate_pct(sdc_text):
    """The derate of an SDC, in % (see the module's text). A derate on named objects only (cells, nets) is
    not a derate of the design and counts for nothing; one whose value is not a plain number is an error."""
    sdc_text = _need(sdc_text, "SDC")
    # (early|late, cell|net, clock|data) -> value
    derates = {}
    for cmd in _sdc_commands(sdc_text):
        words = cmd.split()
        if not words or words[0] != "set_timing_derate":
            if "set_timing_derate" in cmd.split("#")[0]:
                raise FlowReportError(f"SDC: set_timing_derate inside another command: {cmd[:80]!r}")
            continue
        flags = set()
        values = []
        objects = []
        for w in words[1:]:
            if w.startswith("#"):
                break
            if w in _OPTION_FLAGS:
                flags.add(w)
            elif w.startswith("-"):
                raise FlowReportError(f"SDC: set_timing_derate option {w} is not read: {cmd[:80]!r}")
            elif re.fullmatch(_NUM, w):
                values.append(float(w))
            else:
                objects.append(w)
        if len(values) != 1:
            raise FlowReportError(f"SDC: set_timing_derate without one plain value: {cmd[:80]!r}")
        if ("-early" in flags) == ("-late" in flags):
            raise FlowReportError(f"SDC: set_timing_derate needs one of -early and -late: {cmd[:80]!r}")
        if objects:
            continue
        if "-cell_check" in flags and not ({"-cell_delay", "-net_delay"} & flags):
            continue
        side = "early" if "-early" in flags else "late"
        kinds = [k for k, f in (("cell", "-cell_delay"), ("net", "-net_delay")) if f in flags] or ["cell", "net"]
        paths = [p for p, f in (("clock", "-clock"), ("data", "-data")) if f in flags] or ["clock", "data"]
        for k in kinds:
            for p in paths:
                derates[(side, k, p)] = values[0]
    distances = []
    for side in ("early", "late"):
        for k in ("cell", "net"):
            for p in ("clock", "data"):
                v = derates.get((side, k, p))
                if v is None:
                    distances.append(0.0)
                else:
                    distances.append((1.0 - v) if side == "early" else (v - 1.0))
    return round(100.0 * min(distances), 6)


# ---- area, cells, utilisation, power

_AREA = re.compile(r"^Design area\s+(" + _NUM + r")\s*(?:u\^2|um\^2)\s+(" + _NUM + r")%\s+utilization\.?\s*$")
_POWER_TOTAL = re.compile(r"^Total\s+(" + _NUM + r")\s+(" + _NUM + r")\s+(" + _NUM + r")\s+(" + _NUM + r")\s+")
_CELLS_ROW = re.compile(r"^\s{2}(\S.*?)\s+(\d+)\s+(" + _NUM + r")\s*$")
_CORNER = re.compile(r"^Corner:\s*(\S+)\s*$")


def power_by_corner(finish_rpt):
    """{corner: total W} of the report_power sections ('Corner: NAME' then its table) of 6_finish.rpt."""
    found = {}
    corner = None
    for line in finish_rpt.splitlines():
        line = line.strip()
        m = _CORNER.match(line)
        if m:
            corner = m.group(1)
            continue
        m = _POWER_TOTAL.match(line)
        if m and corner is not None:
            internal, switching, leakage, total = (float(m.group(i)) for i in range(1, 5))
            if abs(internal + switching + leakage - total) > 1e-2 * max(abs(total), 1e-15):
                raise FlowReportError(f"6_finish.rpt: report_power's total at {corner} is not the sum of its parts")
            found[corner] = total
            corner = None
    return found


def final_summary(report_log, finish_rpt, corners=("slow", "fast")):
    """{'area_um2', 'util_pct', 'cells' (the design's cells: every instance but fill and tap cells), 'instances',
    'fill_cells', 'tap_cells', 'power_w': {corner: W}} from 6_report.log (report_design_area, report_cell_usage;
    the last of each) and 6_finish.rpt (report_power at each corner)."""
    report_log = _need(report_log, "6_report.log")
    finish_rpt = _need(finish_rpt, "6_finish.rpt")
    areas = [m for m in map(_AREA.match, (l.strip() for l in report_log.splitlines())) if m]
    if not areas:
        raise FlowReportError("6_report.log: no 'Design area ... utilization' line")
    usage = cell_usage(report_log)
    power = power_by_corner(finish_rpt)
    for corner in corners:
        if corner not in power:
            raise FlowReportError(f"6_finish.rpt: no power report at the {corner} corner")
    return {"area_um2": float(areas[-1].group(1)), "util_pct": float(areas[-1].group(2)),
            "cells": usage["Total"] - usage.get("Fill cell", 0) - usage.get("Tap cell", 0),
            "instances": usage["Total"], "fill_cells": usage.get("Fill cell", 0),
            "tap_cells": usage.get("Tap cell", 0), "power_w": {c: power[c] for c in corners}}


def cell_usage(report_log):
    """{row: count} of the last 'Cell type report' (report_cell_usage) in 6_report.log; its rows must add up to
    its Total."""
    lines = report_log.splitlines()
    starts = [i for i, line in enumerate(lines) if line.startswith("Cell type report:")]
    if not starts:
        raise FlowReportError("6_report.log: no 'Cell type report' of report_cell_usage")
    rows = {}
    for line in lines[starts[-1] + 1:]:
        m = _CELLS_ROW.match(line)
        if not m:
            break
        rows[m.group(1)] = int(m.group(2))
        if m.group(1) == "Total":
            break
    if "Total" not in rows:
        raise FlowReportError("6_report.log: the cell type report has no 'Total' row")
    if sum(v for k, v in rows.items() if k != "Total") != rows["Total"]:
        raise FlowReportError("6_report.log: the cell type report's rows don't add up to its Total")
    return rows
