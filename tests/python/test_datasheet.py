"""The datasheet (scripts/datasheet.py) and the jitter tolerance plot's reader (scripts/plot_jtol.py) on the
cut-down run in tests/cases/datasheet_run (its known answers in that folder's README.md): min, typ and max picked
right with unequal values in both orders, met, missed, pending and stretch rows, the margins' figures with the
noise and jitter they assume, a bench not in the run; a missing report.json, a garbled values.csv line, a missing
bench folder, two files that disagree and a missing register map fail with a clear error."""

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
def case(tmp_path):
    shutil.copytree(CASE, tmp_path / "case")
    return tmp_path / "case"


def run_sheet(case, capsys, *extra, config=None, pending=None):
    out = case / "sheet.md"
    code = ds.main([str(case / "run"), "--out", str(out), "--config", str(config or case / "config" / "stabaud.toml"),
                    "--pending", str(pending or case / "config" / "pending"), *extra])
    _, err = capsys.readouterr()
    return code, (out.read_text() if out.is_file() else ""), err


def table_row(text, name):
    """The cells of the table row whose first cell ends with (`name`)."""
    for line in text.splitlines():
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if cells and cells[0].endswith(f"(`{name}`)"):
            return cells
    raise AssertionError(f"no row {name} in the datasheet")


def first_cells(text, title):
    for line in text.splitlines():
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if cells and cells[0] == title:
            return cells[1:]
    raise AssertionError(f"no table row {title!r}")


# columns of the electrical table: row, limit, unit, tt, ss, ff, min, typ, max, source, folders, status
def test_min_typ_max_in_both_orders(case, capsys):
    code, text, err = run_sheet(case, capsys)
    assert code == 0, err
    ctle = table_row(text, "ctle_boost_highest")
    assert ctle[3:9] == ["13.8", "12.3", "14.5", "12.3 (ss)", "13.8", "14.5 (ff)"]
    jtol = table_row(text, "jtol")
    assert jtol[3:9] == ["0.49", "0.6", "0.45", "0.45 (ff)", "0.49", "0.6 (ss)"]
    assert jtol[9] == "model" and ctle[9] == "transistors (schematic netlists)"
    assert ctle[10] == "ctle_ac/ tt, ss, ff"


def test_pick_both_orders():
    values = [("tt", 5.0), ("ss", 3.0), ("ff", 9.0)]
    assert ds.pick(values) == (("ss", 3.0), ("ff", 9.0))
    assert ds.pick(values[::-1]) == (("ss", 3.0), ("ff", 9.0))
    assert ds.pick([("tt", 5.0), ("ss", 9.0), ("ff", 3.0)]) == (("ff", 3.0), ("ss", 9.0))
    assert ds.pick([]) == (None, None)


def test_met_missed_pending_stretch_rows(case, capsys):
    code, text, err = run_sheet(case, capsys)
    assert code == 0, err
    assert table_row(text, "prbs_corners")[11] == "met"
    latch = table_row(text, "latch_offset")
    assert latch[11] == "**missed**, pending: OFFSET-REASON: the latch misses its row in this test"
    assert latch[3:6] == ["20", "21", "19"]
    flow = table_row(text, "flow_violations")
    assert flow[3] == "not measured" and flow[4] == ds.NOT_CORNER
    assert flow[11].startswith("not measured: there is no [[bench]] named flow yet; pending: FLOW-REASON")
    stretch = table_row(text, "prbs_20g")
    assert stretch[0].startswith("stretch: ")
    assert stretch[3] == "0 (gbps=20)" and stretch[11] == "met on the schematic (stretch: gates nothing)"
    eye = table_row(text, "eye_slow")
    assert eye[3:6] == [ds.NOT_CORNER, "190", ds.NOT_CORNER]
    assert table_row(text, "eye_slow_wires2x")[4] == "170 (wscale=2)"
    own = text.split("The project's own rows")[1]
    assert table_row(own, "ctle_boost_highest_wires2x")[4] == "11.1 (wscale=2)"
    # every pending row, with its reason
    section = text.split("## What is not met")[1].split("## ")[0]
    for key, reason in (("stabaud:spec:latch_offset", "OFFSET-REASON"), ("stabaud:spec:flow_violations", "FLOW-REASON"),
                        ("flow", "FLOW-BENCH-REASON"), ("fault_logic", "FAULT-REASON")):
        assert any(line.startswith(f"| `{key}` | {reason}") for line in section.splitlines()), key


def test_an_empty_pending_list_is_said_so(case, capsys):
    empty = case / "config" / "pending_empty"
    empty.write_text("# nothing open\n")
    code, text, err = run_sheet(case, capsys, pending=empty)
    assert code == 0, err
    section = text.split("## What is not met")[1].split("## ")[0]
    assert "signoff/pending holds no row." in section and "| pending row |" not in section


def test_header_names_the_run(case, capsys):
    code, text, err = run_sheet(case, capsys, "--commit", "abc1234", "--label", "a test run")
    assert code == 0, err
    head = "\n".join(text.splitlines()[:6])
    assert "Generated by `scripts/datasheet.py`" in head and "do not edit: run the generator again" in head.lower()
    assert "verdict **OPEN**" in head and "commit abc1234" in head and "a test run" in head
    assert "report.json records no date" in head
    data = json.loads((case / "run" / "report.json").read_text())
    data["date"] = "2026-12-20"
    (case / "run" / "report.json").write_text(json.dumps(data))
    code, text, err = run_sheet(case, capsys)
    assert code == 0, err
    assert "date 2026-12-20 (report.json)" in text.splitlines()[4]


def test_margins_energy_channel(case, capsys):
    code, text, err = run_sheet(case, capsys)
    assert code == 0, err
    assert first_cells(text, "DFE-conditioned inner eye, mVppd (transistors)") == ["250", "190", "260", "256", "170"]
    assert first_cells(text, "the model's eye at the same codes and instant, mVppd (model)") == \
        ["260", "209", "265.2", "252", "187"]
    assert first_cells(text, "horizontal at 1e-12, ps") == ["48", "49", "47", "37", "49.5"]
    assert first_cells(text, "assumed input noise, mV rms") == ["1.25", "1.2", "1.3", "1.32", "1.09"]
    assert first_cells(text, "worst of 1 to 40 MHz (jtol_uipp)") == ["**0.49**", "**0.6**", "**0.45**"]
    assert first_cells(text, "10") == ["0.49", "0.7", "0.45"]
    assert first_cells(text, "assumed input noise, mV rms (front end, at the jitter run's Cs)") == \
        ["1.22 (Cs 8)", "1.2 (Cs 6)", "1.36 (Cs 15)"]
    assert first_cells(text, "worst offset, mV (seed)") == ["+20.000 (2)", "-21.000 (1)", "+19.000 (3)"]
    assert first_cells(text, "**total**") == ["3000.0", "187.50", "100 %"]
    assert first_cells(text, "interpolators") == ["1200.0", "75.00", "40.0 %"]
    assert "-6.25 %" in text
    assert "ss wscale=2 20 cm" in text and "a lossy 60 cm channel" in text and "training on 20 cm" in text


def test_jitter_noise_parts_and_the_frequency_beyond_the_row(case, capsys):
    code, text, err = run_sheet(case, capsys)
    assert code == 0, err
    assert first_cells(text, "100 (beyond the row)") == ["0.52", "0.58", "–"]
    assert first_cells(text, "latch noise, mV rms at its input (latch_noise_mv, block runs)") == ["0.13", "0.18", "0.11"]
    assert first_cells(text, "receive clock jitter, ps rms (clock_jitter_ps_rms, block runs)") == \
        ["0.27", "0.47", "0.16"]


def test_drift_table_both_directions(case, capsys):
    code, text, err = run_sheet(case, capsys)
    assert code == 0, err
    assert "| figure | tt up | tt down | ss up | ss down | ff up | ff down |" in text
    assert first_cells(text, "pii travel, codes") == ["4", "-3", "5", "6", "–", "–"]
    assert first_cells(text, "least margin to the selected threshold, mV") == ["60.8", "62.9", "79.5", "41.2", "–", "–"]
    assert first_cells(text, "bits checked") == ["10,000,128", "10,000,256", "10,000,128", "10,000,256", "–", "–"]
    assert first_cells(text, "errors (the checker's) in bits checked") == \
        ["0 errors in 10,000,064 bits", "0 errors in 10,000,192 bits", "–"]


def test_drift_table_missing_figure_fails(case, capsys):
    path = case / "run" / "spec" / "model" / "ss" / "model_summary.json"
    summary = json.loads(path.read_text())
    del summary["drift"]["drift_down_span_pia"]
    path.write_text(json.dumps(summary))
    code, _, err = run_sheet(case, capsys)
    assert code != 0 and "drift_down_span_pia" in err


def test_register_map_from_the_logic_doc(case, capsys):
    code, text, err = run_sheet(case, capsys)
    assert code == 0, err
    assert "| 0x1F | ID | id | 31:0 | 0x5AB00002 | RO | identifies this register map |" in text
    assert "| ACQ: CDR acquisition at the initial codes | 1 |" in text


def test_missing_register_map_fails(case, capsys, tmp_path):
    doc = (ROOT / "docs" / "logic.md").read_text()
    doc = doc.replace("| address | register | field |", "| addr | register | field |")
    (tmp_path / "logic.md").write_text(doc)
    code, _, err = run_sheet(case, capsys, "--logic-doc", str(tmp_path / "logic.md"))
    assert code == 1 and "Register map: no table with the columns address" in err


def test_missing_report_fails(case, capsys):
    (case / "run" / "report.json").unlink()
    code, text, err = run_sheet(case, capsys)
    assert code == 1 and "report.json: no file" in err and text == ""


def test_garbled_report_fails(case, capsys):
    (case / "run" / "report.json").write_text('{"verdict": "OPEN", "checks": ')
    code, _, err = run_sheet(case, capsys)
    assert code == 1 and "not JSON" in err


def test_garbled_values_line_fails(case, capsys):
    path = case / "run" / "spec" / "values.csv"
    lines = path.read_text().splitlines()
    good = list(lines)
    assert lines[4] == "eye_slow,ss,190.0,mVppd,schematic"
    lines[4] = "eye_slow,ss,190.0,mVppd"                 # a field short
    path.write_text("\n".join(lines) + "\n")
    code, _, err = run_sheet(case, capsys)
    assert code == 1 and "values.csv:5: 4 fields, 5 expected" in err
    lines = list(good)
    lines[4] = lines[4].replace("190.0", "19O.0")        # not a number
    path.write_text("\n".join(lines) + "\n")
    code, _, err = run_sheet(case, capsys)
    assert code == 1 and "values.csv:5" in err and "'19O.0' is not a number" in err


def test_missing_bench_folder_fails(case, capsys):
    shutil.rmtree(case / "run" / "spec" / "latch_offset" / "ss")
    code, _, err = run_sheet(case, capsys)
    assert code == 1 and "latch_offset at ss: no bench folder" in err


def test_missing_point_folder_of_a_row_fails(case, capsys):
    """A point of a row whose folder is gone, in a bench whose files the datasheet does not read otherwise."""
    shutil.rmtree(case / "run" / "spec" / "ctle_ac" / "ss_wscale_2")
    code, _, err = run_sheet(case, capsys)
    assert code == 1 and "ctle_boost_highest_wires2x at ss wscale=2: no bench folder" in err


def test_missing_whole_bench_fails(case, capsys):
    shutil.rmtree(case / "run" / "spec" / "ctle_ac")
    code, _, err = run_sheet(case, capsys)
    assert code == 1 and "bench ctle_ac: no folder" in err and "does not show it was left out" in err


def test_bench_not_in_run(case, capsys):
    """A bench whose folder is missing and whose rows report.json says had no bench: its rows say so."""
    shutil.rmtree(case / "run" / "spec" / "logic")
    values = case / "run" / "spec" / "values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(True) if not line.startswith("logic_")))
    data = json.loads((case / "run" / "report.json").read_text())
    for item in data["checks"]["spec"]["items"]:
        if item["name"] == "logic_lossy_channel":
            item.update(status="fail", text="there is no [[bench]] named logic yet", pending="LOGIC-REASON")
    del data["figures"]["spec.logic_lossy_channel"]
    (case / "run" / "report.json").write_text(json.dumps(data))
    code, text, err = run_sheet(case, capsys)
    assert code == 0, err
    row = table_row(text, "logic_lossy_channel")
    assert row[3] == ds.NOT_IN_RUN and row[11].startswith(ds.NOT_IN_RUN)
    assert "logic (report.json: there is no [[bench]] named logic in that run's configuration)" in text


def test_met_row_without_value_fails(case, capsys):
    values = case / "run" / "spec" / "values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(True)
                              if not line.startswith("prbs_corners,ff")))
    code, _, err = run_sheet(case, capsys)
    assert code == 1 and "row prbs_corners: report.json says pass but values.csv has no value at ff" in err


def test_report_and_values_disagree_fails(case, capsys):
    data = json.loads((case / "run" / "report.json").read_text())
    data["figures"]["spec.jtol"] = 0.49 / 2
    (case / "run" / "report.json").write_text(json.dumps(data))
    code, _, err = run_sheet(case, capsys)
    assert code == 1 and "spec.jtol = 0.245 is none of values.csv's values" in err


def test_swapped_lane_folder_fails(case, capsys):
    lane = case / "run" / "spec" / "lane"
    (lane / "ss").rename(lane / "tmp")
    (lane / "ss_wscale_2").rename(lane / "ss")
    (lane / "tmp").rename(lane / "ss_wscale_2")
    code, _, err = run_sheet(case, capsys)
    assert code == 1 and "wscale 2.0, but the lane at ss runs at 1" in err


def test_garbled_bathtub_fails(case, capsys):
    path = case / "run" / "spec" / "lane" / "ff" / "bathtub_openings.txt"
    path.write_text(path.read_text().replace("random jitter 0.01 UI rms", "jitter 0.01"))
    code, _, err = run_sheet(case, capsys)
    assert code == 1 and "bathtub_openings.txt:2: not the noise line" in err


def test_latch_details_against_values_fails(case, capsys):
    path = case / "run" / "spec" / "latch_offset" / "ff" / "latch_offset_details.txt"
    text = path.read_text().replace("seed 3, +19.000 mV", "seed 3, +9.500 mV")
    path.write_text(text.replace("3 +19.000", "3 +9.500"))
    code, _, err = run_sheet(case, capsys)
    assert code == 1 and "worst 9.5 mV, values.csv has 19.0 for latch_offset at ff" in err


def test_flow_summary_when_the_run_has_it(case, capsys):
    """A later run with the flow bench: its summary and rows in the layout section."""
    config = case / "config" / "stabaud.toml"
    config.write_text(config.read_text() + '\n[[bench]]\nname = "flow"\ncommand = "true"\nno_corners = "test"\n')
    (case / "run" / "spec" / "flow" / "tt").mkdir(parents=True)
    (case / "run" / "spec" / "flow" / "tt" / "flow_summary.json").write_text(json.dumps(
        {"area_um2": 1234.0, "util_pct": 45.0, "cells": 2000, "instances": 5000, "fill_cells": 2900,
         "tap_cells": 100, "power_w": {"slow": 0.0025, "fast": 0.004}, "run_time_s": 600.0}))
    values = case / "run" / "spec" / "values.csv"
    values.write_text(values.read_text() + "flow_violations,tt,0.0,violations,configured\n")
    data = json.loads((case / "run" / "report.json").read_text())
    for item in data["checks"]["spec"]["items"]:
        if item["name"] == "flow_violations":
            item.update(status="pass", text="0 violations (at most 0) at tt")
            item.pop("pending")
    (case / "run" / "report.json").write_text(json.dumps(data))
    code, text, err = run_sheet(case, capsys)
    assert code == 0, err
    layout = text.split("## The logic's layout")[1]
    assert "| cell area, um^2 (6_report.log) | 1,234 |" in layout
    assert "| standard cells, fill and tap cells excluded | 2,000 |" in layout
    assert "| utilisation, % (6_report.log) | 45 |" in layout
    assert "| power at the slow corner, mW" in layout and "default activity) | 2.5 |" in layout
    assert "default activity) | 4 |" in layout                  # fast: 0.004 W, in mW
    assert "| the flow's run time, min | 10 |" in layout
    assert "| routing violations (flow) (`flow_violations`) | 0 violations | at most 0 violations | met |" in layout
    # the same configuration on a run without the flow's folder fails: report.json shows the bench was judged
    shutil.rmtree(case / "run" / "spec" / "flow")
    code, _, err = run_sheet(case, capsys)
    assert code == 1 and "bench flow: no folder" in err


def test_flow_summary_garbled_fails(case, capsys):
    config = case / "config" / "stabaud.toml"
    config.write_text(config.read_text() + '\n[[bench]]\nname = "flow"\ncommand = "true"\nno_corners = "test"\n')
    (case / "run" / "spec" / "flow" / "tt").mkdir(parents=True)
    (case / "run" / "spec" / "flow" / "tt" / "flow_summary.json").write_text(json.dumps({"area_um2": 1.0, "cells": 2}))
    code, _, err = run_sheet(case, capsys)
    assert code == 1 and "flow_summary.json: no 'util_pct'" in err


# ---------------------------------------------------------------------------------------------- plot_jtol's reader

def test_jtol_reader_known_answers(case):
    row, jt = pj.read_run(case / "run", case / "config" / "stabaud.toml")
    assert row.name == "jtol" and row.minimum == 0.3
    assert list(jt) == ["tt", "ss", "ff"]
    assert jt["tt"]["by_mhz"] == {1.0: 1.7, 10.0: 0.49, 40.0: 0.55}
    assert jt["ss"]["by_mhz"] == {1.0: 1.6, 10.0: 0.7, 40.0: 0.6}
    assert [jt[c]["jtol_uipp"] for c in jt] == [0.49, 0.6, 0.45]
    assert [jt[c]["noise_mv"] for c in jt] == [1.22, 1.2, 1.36] and [jt[c]["cs"] for c in jt] == [8, 6, 15]
    assert {jt[c]["rj_ui"] for c in jt} == {0.01} and {jt[c]["jtol_ber"] for c in jt} == {1e-6}


def test_jtol_plot_writes_a_small_png(case, tmp_path):
    out = pj.plot(case / "run", tmp_path / "jtol.png", "a test run", case / "config" / "stabaud.toml")
    data = out.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n" and len(data) < 150_000


def test_jtol_reader_frequencies_beyond_the_row(case, tmp_path):
    path = case / "run" / "spec" / "model" / "tt" / "model_summary.json"
    data = json.loads(path.read_text())
    data["jtol_beyond_row"] = {"jtol_100mhz_uipp": 0.4}        # under the row's worst: not in jtol_uipp
    data["jtol"].update(latch_noise_mv=0.6, clock_jitter_ps_rms=0.25)
    path.write_text(json.dumps(data))
    _, jt = pj.read_run(case / "run", case / "config" / "stabaud.toml")
    assert jt["tt"]["beyond"] == {100.0: 0.4} and jt["ss"]["beyond"] == {100.0: 0.58} and jt["ff"]["beyond"] == {}
    assert jt["tt"]["jtol_uipp"] == 0.49 and jt["tt"]["latch_noise_mv"] == 0.6
    assert pj.plot(case / "run", tmp_path / "j.png", "a test run", case / "config" / "stabaud.toml").is_file()
    for bad, match in (({"jtol_30mhz_uipp": 0.4}, "inside the row's frequencies"),
                       ({"jtol_100mhz_bits": 5}, "not a frequency's UIpp"),
                       ({"jtol_100mhz_uipp": "x"}, "is not a number"), ([1], "not a table")):
        data["jtol_beyond_row"] = bad
        path.write_text(json.dumps(data))
        with pytest.raises(ds.DatasheetError, match=match):
            pj.read_run(case / "run", case / "config" / "stabaud.toml")


def test_jtol_reader_missing_summary_fails(case, capsys):
    (case / "run" / "spec" / "model" / "ss" / "model_summary.json").unlink()
    with pytest.raises(ds.DatasheetError, match="model at ss: no file .*model_summary.json"):
        pj.read_run(case / "run", case / "config" / "stabaud.toml")
    assert pj.main([str(case / "run"), "--out", str(case / "x.png"), "--config",
                    str(case / "config" / "stabaud.toml")]) == 1
    assert "plot_jtol: failed: model at ss: no file" in capsys.readouterr().err
    assert not (case / "x.png").exists()


def test_jtol_reader_garbled_fails(case):
    path = case / "run" / "spec" / "model" / "ff" / "model_summary.json"
    data = json.loads(path.read_text())
    data["jtol"]["jtol_uipp"] = 0.5                      # not the least of 1.5, 0.45, 0.5
    path.write_text(json.dumps(data))
    with pytest.raises(ds.DatasheetError, match="jtol_uipp 0.5 is not the least of the frequencies' \\(0.45\\)"):
        pj.read_run(case / "run", case / "config" / "stabaud.toml")
    data["jtol"]["jtol_uipp"] = 0.45
    data["jtol"]["jtol_10mhz_uipp"] = "n/a"
    path.write_text(json.dumps(data))
    with pytest.raises(ds.DatasheetError, match="jtol_10mhz_uipp: 'n/a' is not a number"):
        pj.read_run(case / "run", case / "config" / "stabaud.toml")


def test_jtol_reader_missing_noise_fails(case):
    path = case / "run" / "spec" / "model" / "tt" / "model_details.txt"
    path.write_text(path.read_text().replace("noise_rms_mv: 1.22\n", ""))
    with pytest.raises(ds.DatasheetError, match="the jtol section has no noise_rms_mv"):
        pj.read_run(case / "run", case / "config" / "stabaud.toml")


def test_paths_are_shown_without_the_machine_path(tmp_path):
    """A path under the project is shown relative to it; one in another copy of the project from its first top
    folder on; any other by its name, marked as outside; a relative path as it is. Never the machine's path."""
    assert ds.shown(ds.ROOT / "tests" / "cases" / "model_params_tt.txt") == "tests/cases/model_params_tt.txt"
    clone = tmp_path / "ci2"
    assert ds.shown(clone / "tests" / "cases" / "model_params_tt.txt") == "tests/cases/model_params_tt.txt"
    assert ds.shown(clone / "build" / "signoff" / "stabaud") == "build/signoff/stabaud"
    assert ds.shown(tmp_path / "ci2_run" / "stabaud") == "stabaud (outside the project)"
    assert ds.shown_code(tmp_path / "ci2_run" / "stabaud") == "`stabaud` (outside the project)"
    assert ds.shown_code(ds.ROOT / "build" / "signoff" / "stabaud") == "`build/signoff/stabaud`"
    assert ds.shown("p_tt.txt") == "p_tt.txt"
    assert str(tmp_path) not in ds.shown(tmp_path / "x" / "y.txt")
