"""Tests of the flow bench's --sdc-only mode (benches/flow.py sdc_only): the derate of the SDC that the flow's
configuration names, read without a flow; a missing file, two files or a garbled derate fail."""
import importlib.util
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
fb = importlib.util.module_from_spec(spec)
sys.modules["flow_bench"] = fb
spec.loader.exec_module(fb)

DERATE = """create_clock -name ck2 -period 0.5 [get_ports ck2]
set_timing_derate -early -cell_delay {e}
set_timing_derate -early -net_delay {e}
set_timing_derate -late -cell_delay {l}
set_timing_derate -late -net_delay {l}
"""


def run(tmp_path, monkeypatch, capsys, names):
    monkeypatch.setattr(fb, "orfs_vars", lambda work, wanted: {"SDC_FILE": names})
    rc = fb.sdc_only(tmp_path)
    return rc, capsys.readouterr().out


def figures(out):
    return dict(line.split("=") for line in out.splitlines() if "=" in line)


def test_sdc_only_known_answer_and_the_lesser_side(tmp_path, monkeypatch, capsys):
    sdc = tmp_path / "a.sdc"
    sdc.write_text(DERATE.format(e=0.95, l=1.05))
    rc, out = run(tmp_path, monkeypatch, capsys, [str(sdc)])
    assert rc == 0 and figures(out) == {"derate_pct": "5.0000"}
    # a decimal place off on one side only: the lesser counts, whichever side it is
    for e, l in ((0.995, 1.05), (0.95, 1.005)):
        sdc.write_text(DERATE.format(e=e, l=l))
        rc, out = run(tmp_path, monkeypatch, capsys, [str(sdc)])
        assert rc == 0 and abs(float(figures(out)["derate_pct"]) - 0.5) < 1e-9


def test_sdc_only_missing_two_or_garbled_fail(tmp_path, monkeypatch, capsys):
    rc, out = run(tmp_path, monkeypatch, capsys, [str(tmp_path / "none.sdc")])
    assert rc == 2 and "missing" in out and not figures(out)
    a, b = tmp_path / "a.sdc", tmp_path / "b.sdc"
    a.write_text(DERATE.format(e=0.95, l=1.05))
    b.write_text(DERATE.format(e=0.95, l=1.05))
    rc, out = run(tmp_path, monkeypatch, capsys, [str(a), str(b)])
    assert rc == 2 and "2 files" in out and not figures(out)
    a.write_text(DERATE.format(e="0.9x5", l=1.05))
    rc, out = run(tmp_path, monkeypatch, capsys, [str(a)])
    assert rc == 2 and not figures(out)
