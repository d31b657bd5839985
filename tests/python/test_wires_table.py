"""The wires table (scripts/wires_table.py) on the synthetic pair of folders in tests/cases/wires_table/run (their
known answers in that folder's README.md): the deltas, the worst over phases taken in both orders, the latch
decision time and edges from waveforms, the horizontal opening from the eye scan; a missing folder or file, a
garbled value and swapped sides fail with a clear error; a ctle_ac run at ss 2x that is not there is n/a."""

import importlib.util
import json
import re
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
CASE = ROOT / "tests" / "cases" / "wires_table" / "run"
spec = importlib.util.spec_from_file_location("wires_table", ROOT / "scripts" / "wires_table.py")
wt = importlib.util.module_from_spec(spec)
sys.modules["wires_table"] = wt
spec.loader.exec_module(wt)


def table(run, capsys, *extra):
    code = wt.main([str(run), *extra])
    out, err = capsys.readouterr()
    return code, out, err


def cells(text, figure):
    """The cells of the row whose figure column starts with `figure`: (ss, 2x, delta, delta %)."""
    for line in text.splitlines():
        parts = [p.strip() for p in line.strip().strip("|").split("|")]
        if len(parts) == 8 and parts[1].startswith(figure):
            return parts[3], parts[4], parts[5], parts[6]
    raise AssertionError(f"no row {figure!r} in:\n{text}")


@pytest.fixture
def run(tmp_path):
    copy = tmp_path / "run"
    shutil.copytree(CASE, copy)
    return copy


def test_known_deltas(capsys):
    code, out, err = table(CASE, capsys)
    assert code == 0, err
    assert cells(out, "DFE-conditioned inner eye") == ("200.0", "150.0", "-50.0", "-25.0")
    assert cells(out, "margin to the selected +-alpha threshold")[:3] == ("60.0", "45.0", "-15.0")
    assert cells(out, "interpolator delay at the trained pii") == \
        ("40.00", "50.00", "+10.00 (mod 250)", "n/a (a phase)")
    # code 55 on both sides: the 2x file holds 10 + 55 = 65 ps there
    assert cells(out, "interpolator delay at code 55 on both sides") == ("40.00", "65.00", "+25.00", "+62.5")
    assert cells(out, "clock buffer ck0, 20-80 % rise") == ("20.00", "30.00", "+10.00", "+50.0")
    assert cells(out, "clock buffer ck0, 20-80 % fall") == ("30.00", "40.00", "+10.00", "+33.3")
    assert cells(out, "interpolator output pio_p, 20-80 % fall") == ("40.00", "60.00", "+20.00", "+50.0")
    assert cells(out, "latch decision time at 10 mV, clk crossing to q rise") == ("30.00", "40.00", "+10.00", "+33.3")
    assert cells(out, "latch decision time at 10 mV, clk crossing to q fall") == ("35.00", "50.00", "+15.00", "+42.9")
    assert cells(out, "trained code pii") == ("55", "3", "+12 (mod 64)", "n/a (a phase)")
    assert cells(out, "trained code cs") == ("9", "5", "-4", "-44.4")
    assert cells(out, "wrong bits of e") == ("0", "2", "+2", "n/a (ss is 0)")
    assert cells(out, "CTLE boost at 8 GHz over DC, highest code") == ("14.49", "13.42", "-1.07", "-7.4")
    bandwidth = cells(out, "CTLE bandwidth")
    assert bandwidth[0].startswith("n/a (") and "prints no bandwidth" in bandwidth[0]
    # the sources name the files, relative to the run
    assert "spec/lane/ss_wscale_2.0/blockruns/pi_nominal_code3.txt (v(ck0))" in out
    assert "spec/dfe_timing/ss/dfe_timing_details.txt" in out


def test_worst_over_phases_both_orders(capsys):
    """The synthetic sides put the worst on different phases and buses (README.md): latest settle d phase 0 at
    ss, d phase 1 at 2x; smallest setup 0/2 e phase 2 at ss, e phase 0 at 2x; sel-to-d phase 0 on both, from
    other r phases."""
    code, out, _ = table(CASE, capsys)
    assert code == 0
    assert cells(out, "d, e settle")[:2] == ("48.0", "63.0")
    assert cells(out, "r (sel of the next phase)")[:2] == ("30.0", "44.0")
    assert cells(out, "selector sel-to-d")[:2] == ("21.0", "24.0")
    assert cells(out, "setup margin to the demux edge, phases 0 and 2")[:2] == ("129.0", "137.0")
    assert cells(out, "setup margin to the demux edge, phases 1 and 3")[:2] == ("69.0", "77.0")
    assert cells(out, "hold margin")[:2] == ("107.0", "98.0")
    base = {f"{b}_{w}_ps_phase{k}": 100.0 for b in "de" for w in ("settle", "setup", "hold") for k in range(4)}
    base.update({f"sample_ps_phase{k}": 150.0 for k in range(4)})
    base.update({f"r_settle_ps_phase{k}": 20.0 for k in range(4)})
    base.update(wrong_bits=0, e_wrong_bits=0, bits=292)
    for late in ("d_settle_ps_phase3", "e_settle_ps_phase0"):
        f = dict(base, **{late: 130.0})
        got = {title: v for title, _, _, _, v in wt.dfe_figures(f)}
        assert got["d, e settle (latest change after the latch clock, all phases)"] == 130.0
    for early in ("d_hold_ps_phase2", "e_hold_ps_phase1"):
        f = dict(base, **{early: 40.0})
        got = {title: v for title, _, _, _, v in wt.dfe_figures(f)}
        assert got["hold margin after the demux edge, all phases (d and e, smallest)"] == 40.0


def test_horizontal_opening():
    scan = lambda values: dict(zip(wt.SCAN, values))
    lo, hi, width, lo_end, hi_end = wt.horizontal_opening(scan((-20, 100, 200, 150, 50)), "x")
    assert (round(lo, 3), hi, lo_end, hi_end) == (-9.167, 10.0, False, True)
    # the same scan mirrored: the ends swap, the width stays
    lo, hi, width2, lo_end, hi_end = wt.horizontal_opening(scan((50, 150, 200, 100, -20)), "x")
    assert (lo, round(hi, 3), lo_end, hi_end) == (-10.0, 9.167, True, False)
    assert width2 == pytest.approx(width)
    assert wt.horizontal_opening(scan((1, 1, -1, 1, 1)), "x")[2] == 0.0
    with pytest.raises(wt.TableError, match="eye_scan_p05_mv"):
        wt.horizontal_opening({k: 1.0 for k in wt.SCAN if k != "eye_scan_p05_mv"}, "x")


@pytest.mark.parametrize("path", ["spec/dfe_timing/ss_wscale_2.0/dfe_timing_details.txt",
                                  "spec/lane/ss/lane_summary.json",
                                  "spec/lane/ss/blockruns/pi_nominal_code55.txt",
                                  "spec/lane/ss_wscale_2.0/blockruns/latch_nominal_r0.sp",
                                  "spec/lane/ss/blockruns/model_params_ss.txt",
                                  "spec/ctle_ac/ss/run.log"])
def test_missing_file_fails(run, capsys, path):
    (run / path).unlink()
    code, out, err = table(run, capsys)
    assert code == 1 and out == ""
    assert "wires_table: failed:" in err and Path(path).name in err


def test_missing_folder_fails(run, capsys):
    shutil.rmtree(run / "spec" / "dfe_timing" / "ss")
    code, out, err = table(run, capsys)
    assert code == 1 and out == "" and "dfe_timing: no folder" in err


@pytest.mark.parametrize("path,old,new", [
    ("spec/dfe_timing/ss/dfe_timing_details.txt", "d_setup_ps_phase1: 70.0", "d_setup_ps_phase1: 7o.0"),
    ("spec/lane/ss_wscale_2.0/blockruns/model_params_ss.txt", "latch_tsample 1 7e-12", "latch_tsample 1 7e-1x"),
    ("spec/lane/ss/blockruns/model_params_ss.txt", "ui 1 6.25e-11", "ui 2 6.25e-11"),
    ("spec/ctle_ac/ss_wscale_2.0/run.log", "boost_highest_db = 1.342000e+01", "boost_highest_db = nan"),
    ("spec/lane/ss/lane_summary.json", '"eye_mv": 200.0', '"eye_mv": "200.0"'),
    ("spec/lane/ss/blockruns/latch_nominal_r0.sp", "v_d2 dp2 dcm pwl(0.000000e+00", "v_d2 dp2 dcm pwl(0.0000q0e+00"),
    ("spec/lane/ss/blockruns/pi_nominal_code55.txt", "6.200000e-10", "6.2000x0e-10"),
])
def test_garbled_value_fails(run, capsys, path, old, new):
    text = (run / path).read_text()
    assert old in text
    (run / path).write_text(text.replace(old, new, 1))
    code, out, err = table(run, capsys)
    assert code == 1 and out == "" and "wires_table: failed:" in err


def test_swapped_sides_fail(run, capsys):
    """The wscale of each side is checked: the 2x lane folder given as the ss one fails."""
    code, out, err = table(run, capsys, "--lane-ss", str(run / "spec" / "lane" / "ss_wscale_2.0"))
    assert code == 1 and "wscale 2" in err and "folders swapped" in err


def test_codes_that_disagree_fail(run, capsys):
    path = run / "spec" / "lane" / "ss" / "lane_summary.json"
    summary = json.loads(path.read_text())
    summary["codes"]["alpha"] = 61
    path.write_text(json.dumps(summary))
    code, out, err = table(run, capsys)
    assert code == 1 and "lane_model.txt trained" in err


def test_latch_that_does_not_decide_fails(run, capsys):
    """q0 held low where its 10 mV input asks it to rise: the decision time can't be read, and the table fails."""
    path = run / "spec" / "lane" / "ss" / "blockruns" / "latch_nominal_r0.txt"
    lines = path.read_text().splitlines()
    names = lines[0].split()
    k = names.index("v(q0)")
    rows = [line.split() for line in lines[1:]]
    for r in rows:
        r[k] = "0.000000e+00"
    path.write_text("\n".join([lines[0]] + [" ".join(r) for r in rows]) + "\n")
    code, out, err = table(run, capsys)
    assert code == 1 and "q0 does not rise" in err


def test_ctle_2x_absent_is_na(run, capsys):
    shutil.rmtree(run / "spec" / "ctle_ac" / "ss_wscale_2.0")
    code, out, err = table(run, capsys)
    assert code == 0, err
    ss, x2, delta, pct = cells(out, "CTLE boost at 8 GHz over DC, lowest code")
    assert ss == "-0.61" and x2.startswith("n/a (no ctle_ac run at ss with the wires doubled") and delta == "n/a"


def test_ctle_bandwidth_read_where_printed(run, capsys):
    for side, value in (("ss", "9.0"), ("ss_wscale_2.0", "7.2")):
        log = run / "spec" / "ctle_ac" / side / "run.log"
        log.write_text(log.read_text() + f"bw_highest_ghz = {value}\n")
    code, out, err = table(run, capsys)
    assert code == 0, err
    assert cells(out, "CTLE bw_highest_ghz") == ("9", "7.2", "-1.8", "-20.0")
    assert "| CTLE bw_highest_ghz | GHz |" in out


def test_no_lane_run_says_so(run, capsys):
    (run / "spec" / "lane" / "ss" / "lane_summary.json").unlink()
    (run / "spec" / "lane" / "ss_wscale_2.0" / "lane_summary.json").unlink()
    code, out, err = table(run, capsys, "--no-lane-run")
    assert code == 0, err
    ss, x2, delta, _ = cells(out, "DFE-conditioned inner eye")
    assert ss.startswith("n/a (the transistor lane was not run") and delta == "n/a"
    assert cells(out, "trained code pii")[:2] == ("55", "3")


def test_latch_run_without_block_runs_fails(tmp_path, capsys):
    code = wt.main(["latch-run", "--from", str(tmp_path / "none"), "--dir", str(tmp_path / "out")])
    _, err = capsys.readouterr()
    assert code == 1 and "no folder" in err and not (tmp_path / "out").exists()


def test_latch_folder_read_beside_the_searches(run, tmp_path, capsys):
    """--latch-ss and --latch-2x read latch_wires.txt with its deck (here the searches' files under that name);
    the searches, left without a clean cycle, are n/a with the reason."""
    for side, tag in (("ss", "ss"), ("ss_wscale_2.0", "2x")):
        folder = tmp_path / f"latch_{tag}"
        folder.mkdir()
        for ext in (".txt", ".sp"):
            shutil.copy(run / "spec" / "lane" / side / "blockruns" / f"latch_nominal_r0{ext}",
                        folder / f"latch_wires{ext}")
        deck = run / "spec" / "lane" / side / "blockruns" / "latch_nominal_r0.sp"
        # latch 0's input 3 mV throughout: no 10 mV cycle of q rising is left in the searches
        deck.write_text(re.sub(r"(?m)^v_d0 .*$", "v_d0 dp0 dcm 0.003", deck.read_text()))
    code, out, err = table(run, capsys, "--latch-ss", str(tmp_path / "latch_ss"),
                           "--latch-2x", str(tmp_path / "latch_2x"))
    assert code == 0, err
    assert cells(out, "latch decision time at 10 mV, clk crossing to q rise (mean; latch-run") == \
        ("30.00", "40.00", "+10.00", "+33.3")
    assert cells(out, "latch decision time at 10 mV, clk crossing to q fall (mean; the latch searches")[:2] == \
        ("35.00", "50.00")
    ss, x2, delta, _ = cells(out, "latch decision time at 10 mV, clk crossing to q rise (mean; the latch searches")
    assert ss.startswith("n/a (") and "holds no cycle" in ss and delta == "n/a"
    assert "latch_ss/latch_wires.txt" in out


def test_make_model_params_header_with_wscale(tmp_path):
    """scripts/make_model_params.py --wscale: the corner's header with its one wscale line set, as sign-off
    writes a row with at = {wscale = 2}; without it the corner's own wscale."""
    spec_ = importlib.util.spec_from_file_location("make_model_params", ROOT / "scripts" / "make_model_params.py")
    mmp = importlib.util.module_from_spec(spec_)
    spec_.loader.exec_module(mmp)
    entry = mmp.corner_entry("ss")
    plain = mmp.write_header(tmp_path, entry).read_text().splitlines()
    doubled = mmp.write_header(tmp_path, entry, 2.0).read_text().splitlines()
    assert [line for line in plain if "wscale" in line] == [".param wscale=1"]
    assert [line for line in doubled if line.startswith(".param wscale")] == [".param wscale=2"]
    assert [line for line in plain if line.startswith(".") and "wscale" not in line] == \
        [line for line in doubled if line.startswith(".") and "wscale" not in line]


def test_phase_delta_wraps_both_ways():
    """A code or delay modulo one period: the delta is taken within half a period, either way round."""
    row = wt.Row("codes", "x", "code", values={"ss": 55.0, "ss2x": 3.0}, digits=0, phase=64)
    assert wt.delta_cells(row)[0] == "+12 (mod 64)"
    row.values = {"ss": 3.0, "ss2x": 55.0}
    assert wt.delta_cells(row)[0] == "-12 (mod 64)"
    row = wt.Row("blocks", "x", "ps", values={"ss": 416.83, "ss2x": 236.53}, digits=2, phase=250)
    assert wt.delta_cells(row) == ("+69.70 (mod 250)", "n/a (a phase)")


def test_the_sign_off_runs_folder_name_is_read(run, capsys):
    # `signoff run` names the doubled wires' point ss_wscale_2, `signoff sim --at wscale=2` ss_wscale_2.0
    for bench in ("lane", "dfe_timing", "ctle_ac"):
        folder = run / "spec" / bench / "ss_wscale_2.0"
        if folder.is_dir():
            folder.rename(run / "spec" / bench / "ss_wscale_2")
    code, out, err = table(run, capsys)
    assert code == 0, err
    assert cells(out, "DFE-conditioned inner eye") == ("200.0", "150.0", "-50.0", "-25.0")


def test_both_folder_names_at_once_fail(run, capsys):
    shutil.copytree(run / "spec" / "lane" / "ss_wscale_2.0", run / "spec" / "lane" / "ss_wscale_2")
    code, out, err = table(run, capsys)
    assert code != 0 and "both" in err
