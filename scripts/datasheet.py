#!/usr/bin/env python3
"""The Stabaud datasheet in Markdown, formatted from the folder of one finished sign-off run.

    .venv/bin/python scripts/datasheet.py RUN [--out docs/datasheet.md] [--commit SHA] [--date DATE] [--label TEXT]
                                          [--logic-doc docs/logic.md]

RUN is the folder of ONE `signoff run` (build/signoff/stabaud). The generator judges nothing and computes no
figure: it formats what the run wrote.

  RUN/report.json        the verdict, each check's status, the spec check's items (status, text, pending reason)
                         and stretch notes, and the figures (spec.ROW: the row's worst);
  RUN/spec/table.md      sign-off's table of the rows: each row's words, limit and unit, in its order (paired with
                         report.json's row items in that order, stretch rows apart);
  RUN/spec/values.csv    each row's value at each point (row, where, value, unit, netlist);
  RUN/spec/lane/POINT/lane_summary.json, RUN/spec/model/CORNER/model_summary.json
                         the codes that the logic trained (lane: the codes the transistor lane ran on);
  RUN/spec/flow/tt/flow_summary.json
                         the logic's routed block: area, utilisation, cells, power;
  docs/logic.md          (--logic-doc) its sections Register map and `train_seq`, quoted when the sheet is made.

What the run does not hold (a row, a point, a summary) is printed as "not in this run". A missing or garbled
report.json, table.md, values.csv or summary, or a quoted section that is missing, fails with the reason on
stderr (exit 1). The words on what the IP is, its features and its ports are the generator's own, from the Stabaud
specification, Stabaud blocks and ports and Stabaud logic.
"""

import argparse
import csv
import fnmatch
import io
import json
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from stabaud.project_paths import shown  # noqa: E402

NOT_IN_RUN = "not in this run"
NOT_THERE = "–"               # the row has no value at that corner
TABLE_HEAD = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEAD = ["row", "where", "value", "unit", "netlist"]
# The source of a row's figure where it is not the netlist that values.csv names (the model bench runs its block
# runs on the schematic, yet its rows are the model's; the logic bench closes the logic around the model).
SOURCES = (("flow_*", "flow"), ("logic_*", "model"), ("train_time*", "model"), ("drift_*", "model"),
           ("jtol*", "model"), ("fe_agreement", "model against schematic"),
           ("latch_threshold_agreement", "model against schematic"))
# The key figures: (what, row), in the order of the Stabaud specification's rows.
KEY = (("PRBS7 errors at 16 Gb/s through the channel, every corner", "prbs_corners"),
       ("bits compared after settling", "prbs_bits"),
       ("inner eye height, DFE-conditioned, slow corner", "eye_slow"),
       ("inner eye height, slow corner, wire loads doubled", "eye_slow_wires2x"),
       ("energy per bit at 16 Gb/s", "energy_tt"),
       ("training from reset, link time", "train_time"),
       ("errors through the supply and temperature ramps", "drift_errors"),
       ("bits checked through the ramps", "drift_bits"),
       ("sinusoidal jitter tolerance, 1 to 40 MHz, BER 1e-6 (estimate)", "jtol"),
       ("CTLE boost at 8 GHz, lowest Cs code", "ctle_boost_lowest"),
       ("CTLE boost at 8 GHz, highest Cs code", "ctle_boost_highest"),
       ("data-latch offset, untrimmed, worst seed", "latch_offset"),
       ("data-latch offset, 1-sigma", "latch_offset_sigma"),
       ("interpolator worst step", "pi_step"),
       ("interpolator INL", "pi_inl"),
       ("logic: setup slack, slow corner", "flow_setup_slow"),
       ("logic: hold slack, slow corner", "flow_hold_slow"),
       ("logic: setup slack, fast corner", "flow_setup_fast"),
       ("logic: hold slack, fast corner", "flow_hold_fast"))


class DatasheetError(RuntimeError):
    """A file of the run or of the project that the datasheet can't read."""


def fmt(value, sig=4):
    """A figure for a table: integers in full with thousands separators, others to `sig` significant digits."""
    value = float(value)
    if value.is_integer() and abs(value) < 1e15:
        return f"{int(value):,}"
    a = abs(value)
    if a >= 1e6 or a < 1e-3:
        return re.sub(r"e([-+])0*(\d)", r"e\1\2", f"{value:.{sig}g}").replace("e+", "e")
    text = f"{value:.{max(0, sig - 1 - int(math.floor(math.log10(a))))}f}"
    short = text.rstrip("0").rstrip(".") if "." in text else text
    # 0.01 stays 0.01, 10.9991 is 11.00; a product such as 0.00301 * 1e3 (3.0100000000000002) is 3.01
    return short if math.isclose(float(short), value, rel_tol=1e-12) else text


def number(text, where):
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
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{what}: no file {path}")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path}: not JSON: {error}") from None
    if not isinstance(data, dict):
        raise DatasheetError(f"{path}: not a JSON object")
    return data


def cells_of(line):
    return [c.strip().replace("\\|", "|") for c in re.split(r"(?<!\\)\|", line.strip()[1:-1])]


def md(cells):
    return "| " + " | ".join(str(c).replace("|", "\\|").replace("\n", " ") for c in cells) + " |"


def head(cells):
    return [md(cells), "|" + "---|" * len(cells)]


# ------------------------------------------------------------------------------------------------ the run

def read_report(path):
    data = read_json(path, "report.json")
    for name, kind in (("verdict", str), ("checks", dict)):
        if not isinstance(data.get(name), kind):
            raise DatasheetError(f"{path}: no {name} ({kind.__name__})")
    for name, check in data["checks"].items():
        if not isinstance(check, dict) or "status" not in check or not isinstance(check.get("items", []), list):
            raise DatasheetError(f"{path}: check {name} has no status or its items are not a list")
        for item in check.get("items", []):
            if not isinstance(item, dict) or not {"name", "status", "text"} <= set(item):
                raise DatasheetError(f"{path}: an item of check {name} lacks name, status or text: {item!r}")
    if not isinstance(data.get("figures", {}), dict) or not isinstance(data.get("not_run", []), list):
        raise DatasheetError(f"{path}: figures is not a table or not_run not a list")
    return data


def read_table(path):
    """spec/table.md: [{about, limit, unit, where, status, stretch}] in its order."""
    if not path.is_file():
        raise DatasheetError(f"sign-off's table: no file {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2 or cells_of(lines[0]) != TABLE_HEAD:
        raise DatasheetError(f"{path}: the first line must be | {' | '.join(TABLE_HEAD)} |")
    out = []
    for n, line in enumerate(lines[2:], 3):
        c = cells_of(line) if line.startswith("|") and line.rstrip().endswith("|") else []
        if len(c) != len(TABLE_HEAD):
            raise DatasheetError(f"{path}:{n}: not a row of {len(TABLE_HEAD)} cells: {line!r}")
        stretch = c[7].endswith(" (stretch)")
        out.append({"about": c[0], "limit": c[1], "unit": c[3], "where": c[4],
                    "status": c[7].removesuffix(" (stretch)"), "stretch": stretch})
    return out


def read_values(path):
    """spec/values.csv: {row: {where: (value, netlist)}}."""
    if not path.is_file():
        raise DatasheetError(f"values.csv: no file {path}")
    lines = path.read_text().splitlines()
    if not lines or next(csv.reader([lines[0]])) != VALUES_HEAD:
        raise DatasheetError(f"{path}: the first line must be {','.join(VALUES_HEAD)}")
    out = {}
    for n, fields in enumerate(csv.reader(io.StringIO("\n".join(lines[1:]))), 2):
        if not fields:
            continue
        if len(fields) != 5 or not fields[0].strip() or not fields[1].strip():
            raise DatasheetError(f"{path}:{n}: {len(fields)} fields, 5 expected with a row and a where: "
                                 f"{','.join(fields)!r}")
        name, where, value, _, netlist = (f.strip() for f in fields)
        if where in out.setdefault(name, {}):
            raise DatasheetError(f"{path}:{n}: {name} at {where} appears twice")
        out[name][where] = (number(value, f"{path}:{n}"), netlist)
    return out


def read_rows(folder):
    """The spec check's rows, in sign-off's order: {name: row}, each with its words, limit, unit, values,
    worst, status and pending reason as the run wrote them. {} when the run left the spec check out."""
    folder = Path(folder)
    report = read_report(folder / "report.json")
    spec = report["checks"].get("spec")
    if spec is None:
        if "spec" in report["not_run"]:
            return report, {}
        raise DatasheetError(f"{folder / 'report.json'}: no spec check, and not_run does not list it")
    table = read_table(folder / "spec" / "table.md")
    values = read_values(folder / "spec" / "values.csv")
    items = [i for i in spec["items"] if "/" not in i["name"] and i["name"] not in ("run", "corners")]
    notes = [m.groups() for m in (re.match(r"^stretch row (\S+), ([^:]+): (.*)$", n) for n in spec.get("notes", []))
             if m]
    plain, stretch = [t for t in table if not t["stretch"]], [t for t in table if t["stretch"]]
    if len(plain) != len(items) or len(stretch) != len(notes):
        raise DatasheetError(f"{folder / 'spec' / 'table.md'} has {len(plain)} rows and {len(stretch)} stretch rows, "
                             f"report.json's spec check {len(items)} row items and {len(notes)} stretch notes: "
                             "are the two from one run?")
    rows, items, notes = {}, iter(items), iter(notes)
    for t in table:
        if t["stretch"]:
            name, judged, text = next(notes)
            rows[name] = dict(t, name=name, judged=judged, text=text, pending=None)
        else:
            item = next(items)
            rows[item["name"]] = dict(t, name=item["name"], judged=item["status"], text=item["text"],
                                      pending=item.get("pending"))
    for name, row in rows.items():
        row["values"] = values.get(name, {})
        worst = report["figures"].get(f"spec.{name}", report["figures"].get(f"spec.{name}.schematic"))
        row["worst"] = None if worst is None else number(worst, f"report.json figure spec.{name}")
    return report, rows


def corners(rows):
    """The corners of the run, in the order values.csv first names them."""
    return list(dict.fromkeys(w.split()[0] for r in rows.values() for w in r["values"]))


def pick(values):
    """((where, value) of the least, (where, value) of the greatest) over [(where, value)]; the first of equals."""
    if not values:
        return None, None
    return min(values, key=lambda wv: wv[1]), max(values, key=lambda wv: wv[1])


def min_typ_max(row):
    """Cells: the least with its point, the value at tt, the greatest with its point."""
    if not row["values"]:
        return [NOT_IN_RUN] * 3
    low, high = pick([(w, v) for w, (v, _) in row["values"].items()])
    typ = row["values"].get("tt")
    return [f"{fmt(low[1])} ({low[0]})", fmt(typ[0]) if typ else NOT_THERE, f"{fmt(high[1])} ({high[0]})"]


def source(row):
    if not row["values"]:
        return NOT_IN_RUN
    for pattern, what in SOURCES:
        if fnmatch.fnmatchcase(row["name"], pattern):
            return what
    return ", ".join(sorted({netlist for _, netlist in row["values"].values()}))


def status(row):
    if row["stretch"]:
        return f"{row['judged']} (stretch: gates nothing)"
    if row["judged"] == "pass":
        return row["status"]
    return f"**{row['judged']}**: {row['text']}" + (f"; pending: {row['pending']}" if row["pending"] else "")


def corner_cell(row, corner):
    got = [(w, v) for w, (v, _) in row["values"].items() if w.split()[0] == corner]
    if not row["values"]:
        return NOT_IN_RUN
    return "; ".join(fmt(v) + (f" ({' '.join(w.split()[1:])})" if " " in w else "") for w, v in got) or NOT_THERE


def summaries(folder, bench, file):
    """[(point, path)] of a bench's summaries in the run, plain corners first: 'ss_wscale_2' shown 'ss wscale=2'."""
    paths = sorted(Path(folder).glob(f"spec/{bench}/*/{file}"), key=lambda p: (
        "_" in p.parent.name, ["tt", "ss", "ff", p.parent.name.split("_")[0]].index(p.parent.name.split("_")[0]),
        p.parent.name))
    out = []
    for path in paths:
        w = path.parent.name.split("_")
        out.append((" ".join([w[0]] + [f"{k}={v}" for k, v in zip(w[1::2], w[2::2])]) if len(w) % 2 else
                    path.parent.name, path))
    return out


def codes_table(folder):
    """The trained codes of the lane at each point and of the model at each corner, from their summaries."""
    names = ("cs", "alpha", "dlev", "pii", "pia")
    found = [(f"lane at {p}", path, "codes") for p, path in summaries(folder, "lane", "lane_summary.json")]
    found += [(f"model at {p}", path, "train") for p, path in summaries(folder, "model", "model_summary.json")]
    if not found:
        return [f"The lane and model benches' summaries are {NOT_IN_RUN}."]
    lines = head(["bench at point", *names])
    for title, path, key in found:
        codes = read_json(path, title).get(key)
        if not isinstance(codes, dict):
            raise DatasheetError(f"{path}: no {key} table")
        lines.append(md([title] + [str(codes[n]) if n in codes else NOT_IN_RUN for n in names]))
    return lines


def flow_lines(folder):
    path = Path(folder) / "spec" / "flow" / "tt" / "flow_summary.json"
    if not path.is_file():
        return [f"The flow bench's summary (spec/flow/tt/flow_summary.json) is {NOT_IN_RUN}."]
    data = read_json(path, "flow summary")
    power = data.get("power_w", {})
    if not isinstance(power, dict):
        raise DatasheetError(f"{path}: power_w is not a table of corners")
    got = [("cell area, um^2", data.get("area_um2")), ("utilisation, %", data.get("util_pct")),
           ("standard cells, fill and tap cells excluded", data.get("cells")),
           ("instances, fill and tap cells included", data.get("instances"))]
    got += [(f"power at the {c} corner, mW (ck2 at 2 GHz, clk_word at 500 MHz, default activity)",
             None if w is None else number(w, f"{path}: power_w.{c}") * 1e3) for c, w in power.items()]
    lines = ["The logic through the kit's stock OpenROAD flow (flow bench, spec/flow/tt/flow_summary.json; the "
             "slacks and routing violations are rows of the sign-off table):", "", *head(["figure", "value"])]
    lines += [md([name, NOT_IN_RUN if v is None else fmt(number(v, f"{path}: {name}"))]) for name, v in got]
    return lines + ["", "![The routed logic](../plots/logic_layout.png)"]


# ------------------------------------------------------------------------------------------------ the document

def doc_section(path, heading):
    """A Markdown section's lines (heading exactly `heading`) up to the next heading of its level or higher."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"logic document: no file {path}")
    lines = path.read_text().splitlines()
    starts = [n for n, line in enumerate(lines) if line.strip() == heading]
    if len(starts) != 1:
        raise DatasheetError(f"{path}: expected one section `{heading}`, found {len(starts)}")
    level, body = len(heading) - len(heading.lstrip("#")), []
    for line in lines[starts[0] + 1:]:
        if re.match(r"^#+ ", line) and len(line) - len(line.lstrip("#")) <= level:
            break
        body.append(line)
    return body


def table_in(body, first, path, what):
    """(the paragraph before it, the table's lines) of the first table in body whose header starts with `first`."""
    starts = [n for n, line in enumerate(body) if line.startswith(first)]
    if not starts:
        raise DatasheetError(f"{path}: section {what}: no table whose header starts {first!r}")
    n = starts[0]
    end = next((k for k in range(n, len(body)) if not body[k].startswith("|")), len(body))
    if end - n < 3:
        raise DatasheetError(f"{path}: section {what}: the table has no row")
    before = " ".join(line.strip() for line in body[:n] if line.strip())
    after = []
    for line in body[end:]:
        if not line.strip() and after:
            break
        after += [line.strip()] if line.strip() else []
    return before, body[n:end], " ".join(after)


DIAGRAM = """```
pad_p/pad_n -> rx_term (50 ohm a side) -> ctle (two stages, Cs code cs0..cs3) -> slicer input
   -> 4 phases x 2 dt_latch at +alpha / -alpha -> dfe_sel (loop-unrolled DFE; the 011/100 patterns' h/l
      are the baud-rate phase detector)          adaptive sampler: dt_latch at the dLev DAC (rdac7)
   alpha DAC (rdac7)    pi_slice x3: data I (pii), data Q (pii + 16), adaptive (pia) -> clkbuf
   -> demux2 x9 (1:2, div2) -> d0..d7, e0..e7, a0 a1, ck2 (8-bit bus at 2 GHz)
   -> stabaud_logic: deser (32-bit words at 500 MHz), pattern_pd -> cdr_filter -> pii, piq;
      dlev_loop, adapt (Cs, alpha, pia), train_seq, lol_mon, prbs_check, regs -> codes back to the slice
```"""

SLICE_PORTS = (
    ("pad_p, pad_n", "in", "the pads, after the channel with its 150 fF of pad and ESD; terminated in 50 ohm"),
    ("cki_p, cki_n, ckq_p, ckq_n", "in", "quadrature clocks at gbps/4 (4 GHz at 16 Gb/s), Q a quarter period after I"),
    ("cs0..cs3", "in", "CTLE degeneration capacitor code (static CMOS, cs0 the LSB)"),
    ("alpha0..alpha6", "in", "the +-alpha DAC code, 2 mV a code of the DAC's output (the latch reference) at 0.70 V; "
     "the latch's threshold at its input follows it at a gain of 0.98 to 1.00"),
    ("dlev0..dlev6, dlev_neg", "in", "the adaptive sampler's threshold: magnitude and sign, its DAC's code as alpha's"),
    ("pii0..pii5, piq0..piq5, pia0..pia5", "in", "the interpolators' codes: data I, data Q (pii + 16), adaptive; "
     "64 codes a 250 ps turn, higher is later; a code takes effect 4 to 5.5 periods after its pins change, its six "
     "bits crossing within 400 ps of each other"),
    ("d0..d7", "out", "data bus at 2 GHz, d0 the earliest of eight bits"),
    ("e0..e7", "out", "for each d_k the comparator that its previous bit did not select (the phase detector's)"),
    ("a0, a1", "out", "the adaptive sampler's decisions (1: above its threshold), a0 with d0, a1 with d4"),
    ("ck2_p, ck2_n", "out", "the 2 GHz bus clock; the deserialiser registers the bus at the rising edge of ck2_p"),
    ("vdd, vss", "supply", "0.7 V +-5 % and ground; every block biases itself from vdd"))

LOGIC_PORTS = (
    ("ck2", "in", "2 GHz bus clock from the slice (ck2_p)"),
    ("rst_n", "in", "reset, asynchronous, active low; its release is synchronised to ck2"),
    ("d[7:0], e[7:0], a[1:0]", "in", "the slice's buses, registered at the rising edge of ck2"),
    ("clk_word", "out", "500 MHz word clock = ck2 / 4, for the register port"),
    ("reg_we, reg_addr[5:0], reg_wdata[31:0]", "in", "register port, synchronous to clk_word (map below)"),
    ("reg_rdata[31:0]", "out", "the register at reg_addr, combinational"),
    ("cs[3:0], alpha[6:0], dlev[6:0], dlev_neg, pii[5:0], piq[5:0], pia[5:0]", "out", "to the slice's code pins; "
     "pii, piq, pia 0 to 400 ps after clk_word (flow/constraint.sdc)"),
    ("done, failed, fail_step[3:0]", "out", "training finished; a step timed out, and which"))


def the_run(report, args):
    """(commit, date, the verdict line as sign-off prints it, from report.json's verdict and checks)."""
    named = lambda *states: [n for n, c in report["checks"].items() if c["status"] in states]  # noqa: E731
    parts = [f"{len(named('pass'))} passed"] + [f"{words}: {', '.join(names)}" for words, names in (
        ("failed", named("fail", "error")), ("open", named("open")), ("not applicable", named("n/a")),
        ("not run", report["not_run"])) if names]
    verdict = report["verdict"]
    line = (f"SIGNOFF {verdict} {report.get('name', 'stabaud')}{'' if verdict == 'PASS' else ' (not signed off)'}: "
            + "; ".join(parts))
    return (f"commit {args.commit}" if args.commit else "commit not given",
            f"date {args.date}" if args.date else "no date given", line)


def intro(report, args):
    commit, date, line = the_run(report, args)
    return ["<!-- Generated by scripts/datasheet.py from one sign-off run; do not edit: run the generator again "
            "(make datasheet RUN=... COMMIT=...). -->", "", "# Stabaud datasheet", "",
            f"Every figure below is from one sign-off run ({commit}, {date}; `{line}`), named in the section The "
            "sign-off run. Each row says whether its figure comes from the transistor schematics (no layout is "
            "extracted), the real-number model around the real logic, or the logic's OpenROAD flow.", ""]


def what_it_is():
    return ["## What it is", "",
            "Stabaud is a 16 Gb/s NRZ receiver slice on the ASAP7 kit (predictive 7 nm FinFET models, low-threshold "
            "devices) at 0.7 V: from the pads at the end of about 20 cm of FR-4 board (15 dB at 8 GHz) to 32-bit "
            "words at 500 MHz (Stabaud specification, sections Product and Architecture). Quarter rate, from "
            "quadrature clocks at gbps/4: a 50 ohm termination, a two-stage source-degenerated CTLE with a 4-bit "
            "degeneration capacitor, eight double-tail latches at +-alpha forming a loop-unrolled one-tap DFE that "
            "is also a baud-rate phase detector, an adaptive sampler with its own threshold DAC, the alpha DAC, "
            "three 6-bit phase interpolators, clock buffers, a divider and nine 1:2 demux cells to an 8-bit bus at "
            "2 GHz; and the SystemVerilog logic that deserialises the bus, trains the lane from reset and keeps "
            "tracking it in the background. Pre-layout: every analog block is a transistor schematic.", "",
            DIAGRAM, ""]


def features(logic_doc):
    body = doc_section(logic_doc, "### `train_seq`")
    _, steps, text = table_in(body, "| step |", logic_doc, "train_seq")
    regs = doc_section(logic_doc, "## Register map")
    _, table, _ = table_in(regs, "| address |", logic_doc, "Register map")
    mode = [c for c in (cells_of(line) for line in table[2:]) if c[1:3] == ["CTRL", "mode"]]
    if len(mode) != 1:
        raise DatasheetError(f"{logic_doc}: section Register map: no one row of CTRL.mode")
    return ["## Features and modes", "",
            "- Training from reset: CDR acquisition, then Cs and alpha from the adaptive sampler's data levels, a "
            "final settle and an error-free check, each step with its time-out; a failure is flagged with its step.",
            "- Background tracking: after training the CDR, the data-level loop and alpha keep running, following "
            "supply and temperature drift; a loss-of-lock monitor, and a retrain on it where enabled.",
            "- Frozen: every code from its override register, no loop running.",
            "- PRBS7 / PRBS31 checker with bit and error counters; a register port of 6-bit word addresses.", "",
            f"Modes, the register map's CTRL.mode: {mode[0][6]} (Stabaud logic, section Register map). The "
            "training sequence (Stabaud logic, section `train_seq`):", "", *steps, "", text, ""]


def key_figures(rows):
    lines = ["## Key figures", "",
             "Min and max over the points at which sign-off judged the row (the point in brackets), typ at tt; "
             f"{NOT_THERE}: the row is not judged at tt. The whole table with each corner is in the section The "
             "sign-off run.", "", *head(["figure", "min", "typ", "max", "unit", "limit", "source", "row"])]
    for what, name in KEY:
        row = rows.get(name)
        if row is None:
            lines.append(md([what, *[NOT_IN_RUN] * 6, f"`{name}`"]))
        else:
            lines.append(md([what, *min_typ_max(row), row["unit"], row["limit"], source(row), f"`{name}`"]))
    return lines + ["", "![Jitter tolerance against frequency, model](../plots/jtol.png)", ""]


def ports():
    lines = ["## Ports and supplies", "",
             "`rx_slice` (Stabaud blocks and ports, section SPICE above the leaves):", "",
             *head(["port", "direction", "what"])]
    lines += [md([f"`{p}`", d, w]) for p, d, w in SLICE_PORTS]
    lines += ["", "`stabaud_logic` (Stabaud logic; the ports of its top):", "", *head(["port", "direction", "what"])]
    lines += [md([f"`{p}`", d, w]) for p, d, w in LOGIC_PORTS]
    return lines + ["", "Supply 0.7 V +-5 % over 0 to 100 C, resistors and capacitors +-15 % (Stabaud specification, "
                    "section Product); sign-off judges each row at tt (0.7 V, 25 C), ss (0.665 V, 100 C) and ff "
                    "(0.735 V, 0 C).", ""]


def registers(logic_doc):
    before, table, _ = table_in(doc_section(logic_doc, "## Register map"), "| address |", logic_doc, "Register map")
    return ["## Register map", "", f"Quoted from Stabaud logic, section Register map. {before}", "", *table, ""]


def run_table(report, rows, folder, args):
    cs = corners(rows)
    commit, date, line = the_run(report, args)
    lines = ["## The sign-off run", "",
             f"The run: {commit}, {date}{f', {args.label}' if args.label else ''}; its folder `{shown(folder)}`; "
             f"its verdict line, from report.json: `{line}`.", ""]
    if not rows:
        return lines + ["The run left the spec check out: no row is in it.", ""]
    lines += ["Every row of the run's spec check in sign-off's order: its limit, its value at each corner (other "
              f"conditions in brackets; {NOT_THERE}: not judged there), the worst (report.json's figure), the "
              "source of the figure and sign-off's status (\"on the schematic\": the bench ran its cells from their "
              "schematics, as the model bench's block runs do).", "",
              *head(["row", "limit", "unit", *cs, "worst", "source", "status"])]
    for row in rows.values():
        worst = NOT_IN_RUN if row["worst"] is None else f"{fmt(row['worst'])} ({row['where']})"
        lines.append(md([("stretch: " if row["stretch"] else "") + f"{row['about']} (`{row['name']}`)", row["limit"],
                         row["unit"], *(corner_cell(row, c) for c in cs), worst, source(row), status(row)]))
    return lines + [""]


def not_met(report, rows):
    lines = ["## What is not met", ""]
    missed = [(f"{check}: {i['name']}", i["status"], i["text"], i.get("pending")) for check, c in
              report["checks"].items() for i in c.get("items", []) if i["status"] != "pass"]
    missed += [(f"spec: {r['name']} (stretch)", r["judged"], r["text"], None) for r in rows.values()
               if r["stretch"] and not r["judged"].startswith("met")]
    if not missed and not report["not_run"]:
        return lines + ["Nothing: every item of every check of this run passed, every stretch row was met "
                        "(report.json), and no check was left out.", ""]
    lines += head(["item", "status", "what the run gave", "pending (its reason)"])
    lines += [md([name, s, text, pending or "no"]) for name, s, text, pending in missed]
    lines += [md([f"{check} (check)", NOT_IN_RUN, "the run left it out", "-"]) for check in report["not_run"]]
    return lines + [""]


def generate(folder, commit=None, date=None, label=None, logic_doc=ROOT / "docs" / "logic.md"):
    folder = Path(folder)
    if not folder.is_dir():
        raise DatasheetError(f"RUN: no folder {folder}")
    report, rows = read_rows(folder)
    args = argparse.Namespace(commit=commit, date=date, label=label)
    lines = intro(report, args) + what_it_is() + features(logic_doc) + key_figures(rows) + ports()
    lines += registers(logic_doc) + ["## The logic's layout", "", *flow_lines(folder), ""]
    lines += ["## Trained codes", "", "The codes the logic trained on the model at each point: the lane bench's are "
              "the codes the transistor lane ran on (spec/lane/POINT/lane_summary.json), the model bench's its own "
              "training (spec/model/CORNER/model_summary.json).", "", *codes_table(folder), ""]
    lines += run_table(report, rows, folder, args) + not_met(report, rows)
    return "\n".join(lines).rstrip("\n") + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("run", help="the folder of one sign-off run (build/signoff/stabaud)")
    ap.add_argument("--out", default=str(ROOT / "docs" / "datasheet.md"))
    ap.add_argument("--commit", help="the commit the run was made on")
    ap.add_argument("--date", help="the run's date (report.json records none)")
    ap.add_argument("--label", help="more words on the run")
    ap.add_argument("--logic-doc", default=str(ROOT / "docs" / "logic.md"))
    args = ap.parse_args(argv)
    try:
        text = generate(args.run, args.commit, args.date, args.label, Path(args.logic_doc))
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
