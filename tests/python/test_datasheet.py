"""The datasheet (scripts/datasheet.py) and the jitter tolerance plot's reader (scripts/plot_jtol.py) on the
cut-down run in tests/cases/datasheet_run (its known answers in that folder's README.md): the figures in their
cells, min, typ and max on the right corners with unequal values in both orders, a row not in the run; a missing or
garbled report.json, values.csv or table.md and a missing register map fail with a clear message."""

import importlib.util
import json
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
CASE = ROOT / "tests" / "cases" / "datasheet_run"


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "scripts" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    sys.modules[name] = module
    spec.loader.exec_module(module)
    return module


ds = load("datasheet")
pj = load("plot_jtol")


@pytest.fixture
def run(tmp_path):
    shutil.copytree(CASE / "run", tmp_path / "run")
    return tmp_path / "run"


def sheet(run, capsys, *extra):
    out = run.parent / "sheet.md"
    code = ds.main([str(run), "--out", str(out), *extra])
    err = capsys.readouterr().err
    return code, (out.read_text() if out.is_file() else ""), err


def section(text, title):
    return text.split(f"## {title}\n")[1].split("\n## ")[0].strip()


def cells(text, last):
    """The cells of the one table row whose first or last cell is `last`."""
    rows = [[c.strip() for c in ds.cells_of(line)] for line in text.splitlines() if line.startswith("| ")]
    found = [r for r in rows if last in (r[0], r[-1])]
    assert len(found) == 1, (last, found)
    return found[0]


def edit_report(run, change):
    data = json.loads((run / "report.json").read_text())
    change(data)
    (run / "report.json").write_text(json.dumps(data))


def test_key_figures_pick_the_corners_in_both_orders(run, capsys):
    code, text, err = sheet(run, capsys)
    assert code == 0, err
    key = section(text, "Key figures")
    # figure, min, typ, max, unit, limit, source, row
    assert cells(key, "`ctle_boost_highest`")[1:7] == \
        ["12.3 (ss)", "13.8", "14.5 (ff)", "dB", "at least 11", "schematic"]
    assert cells(key, "`jtol`")[1:7] == ["0.45 (ff)", "0.49", "0.6 (ss)", "UIpp", "at least 0.3", "model"]
    assert cells(key, "`latch_offset`")[1:4] == ["19 (ff)", "20", "21 (ss)"]
    assert cells(key, "`eye_slow`")[1:4] == ["190 (ss)", ds.NOT_THERE, "190 (ss)"]
    assert cells(key, "`train_time`")[1:7] == [ds.NOT_IN_RUN] * 6


def test_pick_both_orders():
    assert ds.pick([("tt", 5.0), ("ss", 3.0), ("ff", 9.0)]) == (("ss", 3.0), ("ff", 9.0))
    assert ds.pick([("tt", 5.0), ("ss", 9.0), ("ff", 3.0)]) == (("ff", 3.0), ("ss", 9.0))
    assert ds.pick([]) == (None, None)


def test_the_whole_table(run, capsys):
    code, text, err = sheet(run, capsys)
    assert code == 0, err
    table = section(text, "The sign-off run")
    # row, limit, unit, tt, ss, ff, worst, source, status
    assert cells(table, "met on the schematic (stretch: gates nothing)")[3:8] == \
        ["0 (gbps=20)", ds.NOT_THERE, ds.NOT_THERE, "0 (tt gbps=20)", "schematic"]
    latch = [r for r in table.splitlines() if "(`latch_offset`)" in r][0]
    assert ds.cells_of(latch)[1:8] == ["at most 12", "mV", "20", "21", "19", "21 (ss)", "schematic"]
    assert ds.cells_of(latch)[8] == ("**fail**: 21 mV (at most 12) at ss; 3 values from 19 to 21, 3 outside; "
                                     "pending: OFFSET-REASON: the latch misses its row in this test")
    flow = ds.cells_of([r for r in table.splitlines() if "(`flow_violations`)" in r][0])
    assert flow[3:8] == [ds.NOT_IN_RUN] * 5 and flow[8].endswith("pending: FLOW-REASON: no flow script in this test")
    assert "CTLE boost at the highest code, wires | doubled (transistors) (`ctle_boost_highest_wires2x`)" in \
        [ds.cells_of(r)[0] for r in table.splitlines() if r.startswith("| ")]
    names = [line.split("(`")[1].split("`)")[0] for line in table.splitlines() if "(`" in line]
    assert names == ["prbs_corners", "eye_slow", "eye_slow_wires2x", "ctle_boost_highest", "latch_offset", "jtol",
                     "logic_lossy_channel", "flow_violations", "prbs_20g", "ctle_boost_highest_wires2x"]
    assert cells(table, "met")[3:8] == ["1", ds.NOT_THERE, ds.NOT_THERE, "1 (tt)", "model"]   # the logic's row


def test_the_run_and_what_is_not_met(run, capsys):
    code, text, err = sheet(run, capsys, "--commit", "abc1234", "--date", "2026-12-20")
    assert code == 0, err
    line = "`SIGNOFF OPEN stabaud (not signed off): 0 passed; open: spec; not applicable: lock, faults`"
    assert "commit abc1234, date 2026-12-20" in text.splitlines()[4] and line in text.splitlines()[4]
    assert line in section(text, "The sign-off run")
    missed = section(text, "What is not met")
    assert cells(missed, "OFFSET-REASON: the latch misses its row in this test")[:2] == ["spec: latch_offset", "fail"]
    assert cells(missed, "FLOW-REASON: no flow script in this test")[0] == "spec: flow_violations"

    def all_met(data):
        data["verdict"] = "PASS"
        for item in data["checks"]["spec"]["items"]:
            item.update(status="pass")
            item.pop("pending", None)
    edit_report(run, all_met)
    code, text, err = sheet(run, capsys)
    assert code == 0, err
    assert section(text, "What is not met").startswith("Nothing: every item of every check of this run passed")
    assert "no date given" in text.splitlines()[4]


def test_a_run_without_the_spec_check(run, capsys):
    def left_out(data):
        data.update(verdict="PARTIAL", not_run=["spec"], figures={})
        data["checks"].pop("spec")
    edit_report(run, left_out)
    code, text, err = sheet(run, capsys)
    assert code == 0, err
    assert cells(section(text, "Key figures"), "`jtol`")[1:7] == [ds.NOT_IN_RUN] * 6
    assert "The run left the spec check out: no row is in it." in section(text, "The sign-off run")
    assert cells(section(text, "What is not met"), "spec (check)")[1] == ds.NOT_IN_RUN


def test_codes_and_the_flow_summary(run, capsys):
    code, text, err = sheet(run, capsys)
    assert code == 0, err
    codes = section(text, "Trained codes")      # cs, alpha, dlev, pii, pia
    assert cells(codes, "lane at tt")[1:] == ["9", "49", "78", "4", "9"]
    assert cells(codes, "lane at ss wscale=2")[1:] == ["6", "34", "54", "62", "5"]
    assert cells(codes, "model at ff")[1:] == ["15", "40", "70", "4", "9"]
    assert ds.NOT_IN_RUN in section(text, "The logic's layout")
    (run / "spec" / "flow" / "tt").mkdir(parents=True)
    (run / "spec" / "flow" / "tt" / "flow_summary.json").write_text(json.dumps(
        {"area_um2": 1234.0, "util_pct": 45.0, "cells": 2000, "power_w": {"slow": 0.0025, "fast": 0.004}}))
    code, text, err = sheet(run, capsys)
    layout = section(text, "The logic's layout")
    assert code == 0, err
    assert cells(layout, "cell area, um^2")[1] == "1,234" and cells(layout, "utilisation, %")[1] == "45"
    assert cells(layout, "instances, fill and tap cells included")[1] == ds.NOT_IN_RUN
    assert "| power at the slow corner, mW (ck2 at 2 GHz, clk_word at 500 MHz, default activity) | 2.5 |" in layout
    assert "| power at the fast corner, mW (ck2 at 2 GHz, clk_word at 500 MHz, default activity) | 4 |" in layout


def test_register_map_and_modes_quoted(run, capsys, tmp_path):
    code, text, err = sheet(run, capsys)
    assert code == 0, err
    assert "| 0x1F | ID | id | 31:0 | 0x5AB00002 | RO | identifies this register map |" in section(text, "Register map")
    modes = section(text, "Features and modes")
    assert "CTRL.mode: 0 train then background, 1 train then hold, 2 frozen, 3 as 1" in modes
    assert "| ACQ: CDR acquisition at the initial codes | 1 |" in modes
    doc = (ROOT / "docs" / "logic.md").read_text().replace("| address | register |", "| addr | register |")
    (tmp_path / "logic.md").write_text(doc)
    code, _, err = sheet(run, capsys, "--logic-doc", str(tmp_path / "logic.md"))
    assert code == 1 and "section Register map: no table whose header starts '| address |'" in err


@pytest.mark.parametrize("garble, message", [
    (lambda run: (run / "report.json").unlink(), "report.json: no file"),
    (lambda run: (run / "report.json").write_text('{"verdict": "OPEN", "checks": '), "not JSON"),
    (lambda run: edit_report(run, lambda d: d.pop("verdict")), "no verdict (str)"),
    (lambda run: edit_report(run, lambda d: d["checks"]["spec"]["items"][0].pop("status")), "lacks name, status"),
    (lambda run: edit_report(run, lambda d: d["checks"]["spec"]["items"].pop(2)),
     "has 9 rows and 1 stretch rows, report.json's spec check 8 row items and 1 stretch notes"),
    (lambda run: edit_report(run, lambda d: d["checks"].pop("spec")), "no spec check, and not_run does not list it"),
    (lambda run: (run / "spec" / "table.md").unlink(), "sign-off's table: no file"),
    (lambda run: (run / "spec" / "values.csv").write_text(
        (run / "spec" / "values.csv").read_text().replace("eye_slow,ss,190.0,mVppd,schematic", "eye_slow,ss,190.0")),
     "values.csv:5: 3 fields, 5 expected"),
    (lambda run: (run / "spec" / "values.csv").write_text(
        (run / "spec" / "values.csv").read_text().replace("190.0", "19O.0")), "'19O.0' is not a number"),
    (lambda run: (run / "spec" / "lane" / "ss" / "lane_summary.json").write_text("{"), "lane_summary.json: not JSON"),
])
def test_a_garbled_or_missing_file_fails(run, capsys, garble, message):
    garble(run)
    code, text, err = sheet(run, capsys)
    assert code == 1 and message in err and err.startswith("datasheet: failed: ") and text == ""


# ---------------------------------------------------------------------------------------------- plot_jtol's reader

def test_jtol_reader_and_plot(run, tmp_path):
    row, jt = pj.read_run(run)
    assert row["name"] == "jtol" and row["minimum"] == 0.3 and list(jt) == ["tt", "ss", "ff"]
    assert jt["tt"]["by_mhz"] == {1.0: 1.7, 10.0: 0.49, 40.0: 0.55} and jt["ss"]["by_mhz"] == {1.0: 1.6, 10.0: 0.7,
                                                                                               40.0: 0.6}
    assert [jt[c]["jtol_uipp"] for c in jt] == [0.49, 0.6, 0.45] and [jt[c]["cs"] for c in jt] == [8, 6, 15]
    assert [jt[c]["noise_mv"] for c in jt] == [1.22, 1.2, 1.36] and [jt[c]["beyond"] for c in jt] == \
        [{100.0: 0.52}, {100.0: 0.58}, {}]
    data = pj.plot(run, tmp_path / "jtol.png", "a test run").read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n" and len(data) < 150_000


def test_jtol_reader_garbled_or_missing_fails(run, capsys):
    path = run / "spec" / "model" / "ff" / "model_summary.json"
    data = json.loads(path.read_text())
    data["jtol"]["jtol_uipp"] = 0.5                      # not the least of 1.5, 0.45, 0.5
    path.write_text(json.dumps(data))
    with pytest.raises(ds.DatasheetError, match=r"jtol_uipp 0.5 is not the least of the frequencies' \(0.45\)"):
        pj.read_run(run)
    data["jtol_beyond_row"] = {"jtol_30mhz_uipp": 0.4}
    data["jtol"]["jtol_uipp"] = 0.45
    path.write_text(json.dumps(data))
    with pytest.raises(ds.DatasheetError, match="inside the row's frequencies"):
        pj.read_run(run)
    path.unlink()
    assert pj.main([str(run), "--out", str(run / "x.png")]) == 1
    assert "plot_jtol: failed: model at ff: no file" in capsys.readouterr().err and not (run / "x.png").exists()


def test_fmt_significant_digits_and_float_products():
    assert ds.fmt(0.00301 * 1e3) == "3.01"          # 3.0100000000000002, not 3.010
    assert ds.fmt(4.56) == "4.56" and ds.fmt(0.01) == "0.01"
    assert ds.fmt(10.9991) == "11.00"               # rounded to 4 digits, the zeros kept
    assert ds.fmt(1435.0) == "1,435" and ds.fmt(0.1174) == "0.1174"
    assert ds.fmt(-3.3201) == "-3.320"


def test_source_of_the_rows_that_set_the_model_against_the_circuit():
    # the model bench's checks against transistors are neither the model's alone nor the schematic's
    values = {"tt": ("1.0", "schematic")}
    assert ds.source({"name": "fe_agreement", "values": values}) == "model against schematic"
    assert ds.source({"name": "latch_threshold_agreement", "values": values}) == "model against schematic"
    assert ds.source({"name": "train_time_phase3", "values": values}) == "model"
    assert ds.source({"name": "latch_offset", "values": values}) == "schematic"
    assert ds.source({"name": "fe_agreement", "values": {}}) == ds.NOT_IN_RUN
