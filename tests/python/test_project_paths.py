"""Paths as committed files and plots write them (python/stabaud/project_paths.py): relative to the project,
never a machine path."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "python"))

from stabaud import project_paths as pp  # noqa: E402


def test_shown(tmp_path):
    assert pp.shown(pp.ROOT / "tests" / "cases" / "model_params_tt.txt") == "tests/cases/model_params_tt.txt"
    # another copy of the project: from its first top folder on
    assert pp.shown(tmp_path / "clone" / "build" / "signoff" / "lane") == "build/signoff/lane"
    # the name alone, marked; a relative path as it is
    assert pp.shown(tmp_path / "elsewhere" / "stabaud") == "stabaud" + pp.OUTSIDE
    assert pp.shown("build/x.txt") == "build/x.txt"


def test_in_text(tmp_path):
    run = tmp_path / "clone" / "build" / "signoff" / "stabaud.sim.lane" / "spec" / "lane" / "ss"
    text = f"model bathtub at ss (lane bench run in {run}; block runs at ss, 20 cm). See {pp.ROOT / 'README.md'}."
    got = pp.in_text(text)
    assert str(tmp_path) not in got and str(pp.ROOT) not in got
    assert got == ("model bathtub at ss (lane bench run in build/signoff/stabaud.sim.lane/spec/lane/ss; block runs "
                   "at ss, 20 cm). See README.md.")
    # words with a slash inside (not at their start) and units like mV/ps stay as they are
    assert pp.in_text("5 mV/ps, tests/cases/x.txt") == "5 mV/ps, tests/cases/x.txt"
