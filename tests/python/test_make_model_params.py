"""scripts/make_model_params.py's parts that need no simulation: the corner's entry of the limits file (an unknown
corner, a wrong kit, a process with no model card, a missing or garbled file: each a clear error)."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
spec = importlib.util.spec_from_file_location("make_model_params", ROOT / "scripts" / "make_model_params.py")
mmp = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mmp)

CORNERS = """
[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25
params = {wscale = 1, gbps = 16}

[[corner]]
name = "ss"
process = "{ss_process}"
vdd = 0.665
temp = 100
params = {wscale = 1, gbps = 16}
"""


def limits(tmp_path, kit="asap7", ss_process="ss"):
    path = tmp_path / "limits.toml"
    path.write_text(f'kit = "{kit}"\n' + CORNERS.replace("{ss_process}", ss_process))
    return path


def test_the_committed_corners():
    for name, vdd, temp in (("tt", 0.70, 25), ("ss", 0.665, 100), ("ff", 0.735, 0)):
        entry = mmp.corner_entry(name)
        assert (entry["name"], entry["process"], entry["vdd"], entry["temp"]) == (name, name, vdd, temp)


def test_unknown_corner_is_a_clear_error(tmp_path):
    with pytest.raises(SystemExit, match=r"no corner 'xx' in signoff/stabaud.limits.toml \(its corners: tt, ss, ff\)"):
        mmp.corner_entry("xx")
    with pytest.raises(SystemExit, match=r"no corner 'xx' in limits.toml \(its corners: tt, ss\)"):
        mmp.corner_entry("xx", limits(tmp_path))
    assert mmp.corner_entry("ss", limits(tmp_path))["vdd"] == 0.665


def test_wrong_kit_is_a_clear_error(tmp_path):
    with pytest.raises(SystemExit, match=r"names the kit 'nokit'; the corner's header is written for asap7 only"):
        mmp.corner_entry("tt", limits(tmp_path, kit="nokit"))


def test_process_without_a_model_card(tmp_path):
    path = limits(tmp_path, ss_process="xx")
    assert mmp.corner_entry("tt", path)["process"] == "tt"
    with pytest.raises(SystemExit, match=r"corner ss: process 'xx' has no model card in asap7"):
        mmp.corner_entry("ss", path)


def test_missing_or_garbled_limits(tmp_path):
    with pytest.raises(SystemExit, match="none.toml is missing"):
        mmp.corner_entry("tt", tmp_path / "none.toml")
    bad = tmp_path / "bad.toml"
    bad.write_text('kit = "asap7"\n[[corner]\nname = "tt"\n')
    with pytest.raises(SystemExit, match="bad.toml can't be read"):
        mmp.corner_entry("tt", bad)
    cut = tmp_path / "cut.toml"
    cut.write_text('kit = "asap7"\n[[corner]]\nname = "tt"\nprocess = "tt"\n')
    with pytest.raises(SystemExit, match="corner tt in cut.toml has no vdd, temp, params"):
        mmp.corner_entry("tt", cut)
