"""The CTLE's two ctle_stage instances set their sizes as subcircuit parameters (stabaud.netlist's helpers)."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "python"))

from stabaud import netlist  # noqa: E402

CELL = """.subckt st a b
R1 a b 'rl*rscale'
N1 a b 0 0 nmos_lvt l=20n nfin=nin
.param nin=96 rl=600
.param nin2={2*nin}
.ends
.subckt other a b
.param zz=1
.ends
"""


def test_subckt_params_reads_the_body_param_lines():
    assert netlist.subckt_params(CELL, "st") == {"nin": "96", "rl": "600", "nin2": "{2*nin}"}
    assert netlist.subckt_params(CELL, "other") == {"zz": "1"}
    assert netlist.subckt_params(CELL, "nosuch") is None


def test_subckt_params_takes_the_subckt_line_too():
    text = ".subckt st a b w=2\n+ l=3\n.param k = 4\n.ends\n"
    assert netlist.subckt_params(text, "st") == {"w": "2", "l": "3", "k": "4"}


def test_subckt_params_refuses_an_unclosed_subckt():
    with pytest.raises(netlist.NetlistError):
        netlist.subckt_params(".subckt st a b\n.param k=1\n", "st")


def test_instance_params_of_each_x_line():
    top = "x1 p n st nin=144 rl=400\n* x3 p n st nin=1\nx2 p n st\nx4 p n other zz=2\n"
    assert netlist.instance_params(top, "st") == [("x1", {"nin": "144", "rl": "400"}), ("x2", {})]


def test_a_misspelt_parameter_is_caught_and_a_right_one_passes():
    assert netlist.unknown_instance_params("x1 p n st nin=144 rl=400\n", "st", CELL) == []
    assert netlist.unknown_instance_params("x1 p n st nfin=144 rl=400\nx2 p n st rL=1 r1=2\n", "st", CELL) == \
        [("x1", "nfin"), ("x2", "r1")]


def test_a_missing_cell_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.unknown_instance_params("x1 p n st nin=1\n", "st", CELL.replace("st a b", "sx a b"))


def test_the_ctle_sets_only_parameters_that_ctle_stage_defines():
    cell = ROOT / "build" / "netlist" / "ctle_stage.spice"
    assert cell.is_file(), "build/netlist/ctle_stage.spice missing (make netlist)"
    ctle = (ROOT / "circuits" / "ctle.spice").read_text()
    cell_text = cell.read_text()
    stages = netlist.instance_params(ctle, "ctle_stage")
    assert [inst for inst, _ in stages] == ["x1", "x2"]
    assert netlist.unknown_instance_params(ctle, "ctle_stage", cell_text) == []
    # each stage is sized for its own load: the two instances differ, and each gives every size it relies on
    sizes = {"nin", "ntail", "rl", "rs", "cu", "nsw"}
    assert all(sizes <= set(params) for _, params in stages)
    assert stages[0][1] != stages[1][1]
