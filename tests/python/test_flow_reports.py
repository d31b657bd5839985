"""Tests of the logic flow's report readers (python/stabaud/flow_reports.py): known answers, a swapped setup and
hold or a wrong sign caught, the worst of unequal values in both orders, missing or garbled reports failing."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "python"))

from stabaud import flow_reports as fr  # noqa: E402


# ---- routing violations

DRC_TWO = """violation type: Short
	srcs: net12 net40
	bbox = ( 10.044, 20.16 ) - ( 10.116, 20.232 ) on Layer M2
violation type: Metal Spacing
	srcs: net7 
	bbox = ( 1.5, 2.5 ) - ( 1.6, 2.6 ) on Layer M3
"""

DRT_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 117.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 2.
[INFO DRT-0198] Complete detail routing.
"""


def test_route_violations_known_answer():
    assert fr.drc_report_count(DRC_TWO) == 2
    assert fr.drt_log_count(DRT_LOG) == 2
    assert fr.route_violations(DRC_TWO, DRT_LOG) == 2
    assert fr.route_violations("", DRT_LOG.replace("= 2.", "= 0.")) == 0


def test_route_violations_takes_the_last_count_not_the_largest_or_first():
    assert fr.drt_log_count("Number of violations = 0.\nNumber of violations = 5.\n") == 5
    assert fr.drt_log_count("Number of violations = 5.\nNumber of violations = 0.\n") == 0


def test_route_violations_disagreement_fails():
    with pytest.raises(fr.FlowReportError, match="lists 2"):
        fr.route_violations(DRC_TWO, DRT_LOG.replace("= 2.", "= 0."))


def test_route_reports_missing_or_garbled_fail():
    with pytest.raises(fr.FlowReportError, match="missing"):
        fr.route_violations(None, DRT_LOG)
    with pytest.raises(fr.FlowReportError, match="no count"):
        fr.drt_log_count("[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(fr.FlowReportError, match="not whole violations"):
        fr.drc_report_count(DRC_TWO + "violations: many\n")
    with pytest.raises(fr.FlowReportError, match="violation type line does not parse"):
        fr.drc_report_count(DRC_TWO.replace("violation type: Short", "violation: Short"))
    with pytest.raises(fr.FlowReportError, match="bbox line does not parse"):
        fr.drc_report_count(DRC_TWO.replace("on Layer M3", "on M3"))
    with pytest.raises(fr.FlowReportError, match="unrouted"):
        fr.drt_log_count(DRT_LOG + "Error: Design has unrouted nets.\n")


# ---- one corner's timing session

def session(corner="slow", setup="-12.5000", hold="3.2500", setup_path=None, hold_path=None, unit="1ps",
            setup_tag=None, hold_tag=None, extra=""):
    setup_path = setup if setup_path is None else setup_path
    hold_path = hold if hold_path is None else hold_path
    tag = lambda v: "VIOLATED" if float(v) < 0 else "MET"   # noqa: E731
    return f"""OpenROAD 26Q2
stabaud_sta: begin {corner}
 time {unit}
 capacitance 1fF
worst slack max {setup}
worst slack min {hold}
Startpoint: a (rising edge-triggered flip-flop clocked by ck2)
Endpoint: b (rising edge-triggered flip-flop clocked by ck2)
Path Group: ck2
Path Type: max

   0.0000    0.0000   clock ck2 (rise edge)
           {setup_path}   slack ({setup_tag or tag(setup_path)})
{extra}
Startpoint: c (rising edge-triggered flip-flop clocked by clk_word)
Endpoint: d (rising edge-triggered flip-flop clocked by clk_word)
Path Group: clk_word
Path Type: min

           {hold_path}   slack ({hold_tag or tag(hold_path)})

stabaud_sta: end {corner}
"""


def test_corner_slacks_known_answer_in_ns():
    setup, hold = fr.corner_slacks(session(), "slow")
    assert setup == pytest.approx(-0.0125, abs=1e-9)
    assert hold == pytest.approx(0.00325, abs=1e-9)
    setup, hold = fr.corner_slacks(session("fast", "0.2500", "0.0100", unit="1ns"), "fast")
    assert setup == pytest.approx(0.25, abs=1e-9) and hold == pytest.approx(0.01, abs=1e-9)


def test_corner_slacks_swapped_setup_and_hold_fail():
    # the paths' types say the worst setup path is 3.25 and the worst hold path -12.5: report_worst_slack's
    # max and min are swapped against them
    text = session(setup="3.2500", hold="-12.5000", setup_path="-12.5000", hold_path="3.2500")
    with pytest.raises(fr.FlowReportError, match="is not report_worst_slack"):
        fr.corner_slacks(text, "slow")


def test_corner_slacks_sign_against_met_violated_fails():
    with pytest.raises(fr.FlowReportError, match="marked MET"):
        fr.corner_slacks(session(setup_tag="MET"), "slow")
    with pytest.raises(fr.FlowReportError, match="marked VIOLATED"):
        fr.corner_slacks(session(hold_tag="VIOLATED"), "slow")


def test_worst_path_of_unequal_slacks_in_both_orders():
    lines = ["Path Type: max", "  40.0 slack (MET)", "Path Type: max", "  -7.0 slack (VIOLATED)",
             "Path Type: min", "  9.0 slack (MET)", "Path Type: min", "  2.0 slack (MET)"]
    assert fr.worst_paths(lines) == {"max": -7.0, "min": 2.0}
    swapped = lines[2:4] + lines[0:2] + lines[6:8] + lines[4:6]
    assert fr.worst_paths(swapped) == {"max": -7.0, "min": 2.0}


def test_corner_session_missing_or_garbled_fails():
    with pytest.raises(fr.FlowReportError, match="missing"):
        fr.corner_slacks(None, "slow")
    with pytest.raises(fr.FlowReportError, match="section"):
        fr.corner_slacks(session("fast"), "slow")           # another corner's session
    with pytest.raises(fr.FlowReportError, match="section"):
        fr.corner_slacks(session().replace("stabaud_sta: end slow", ""), "slow")   # cut short
    with pytest.raises(fr.FlowReportError, match="worst slack min"):
        fr.corner_slacks(session().replace("worst slack min 3.2500\n", ""), "slow")
    with pytest.raises(fr.FlowReportError, match="not a number"):
        fr.corner_slacks(session(hold="INF"), "slow")
    with pytest.raises(fr.FlowReportError, match="report_units"):
        fr.corner_slacks(session().replace(" time 1ps\n", ""), "slow")
    with pytest.raises(fr.FlowReportError, match="no min"):
        text = session()
        fr.corner_slacks(text[:text.index("Startpoint: c")] + "stabaud_sta: end slow\n", "slow")
    with pytest.raises(fr.FlowReportError, match="no slack line"):
        fr.corner_slacks(session().replace("3.2500   slack (MET)", "3.2500"), "slow")


def codes_session(corner="slow", paths=(("pii[3]", "max", "1250.5000"), ("piq[0]", "min", "24.2500")),
                  unit="1ps"):
    body = "".join(f"""Startpoint: u (rising edge-triggered flip-flop clocked by clk_word)
Endpoint: {end} (output port clocked by clk_word)
Path Group: clk_word
Path Type: {kind}

           {slack}   slack ({'VIOLATED' if float(slack) < 0 else 'MET'})

""" for end, kind, slack in paths)
    return session(corner) + f"stabaud_sta: begin codes {corner}\n time {unit}\n{body}stabaud_sta: end codes {corner}\n"


def test_code_slacks_known_answer_in_ns():
    setup, hold = fr.code_slacks(codes_session(), "slow")
    assert setup == pytest.approx(1.2505, abs=1e-9) and hold == pytest.approx(0.02425, abs=1e-9)
    # the whole session's worst slacks are not the codes'
    assert fr.corner_slacks(codes_session(), "slow") == (pytest.approx(-0.0125), pytest.approx(0.00325))


def test_code_slacks_worst_of_unequal_paths_in_both_orders():
    paths = [("pii[0]", "max", "300.0000"), ("pia[5]", "max", "-4.0000"), ("piq[2]", "min", "9.0000"),
             ("pii[1]", "min", "2.0000")]
    for order in (paths, paths[::-1]):
        setup, hold = fr.code_slacks(codes_session("fast", order), "fast")
        assert setup == pytest.approx(-0.004) and hold == pytest.approx(0.002)


def test_code_slacks_missing_or_garbled_fails():
    with pytest.raises(fr.FlowReportError, match="section"):
        fr.code_slacks(session(), "slow")                                   # no codes section
    with pytest.raises(fr.FlowReportError, match="section"):
        fr.code_slacks(codes_session("fast"), "slow")
    with pytest.raises(fr.FlowReportError, match="not a code output"):
        fr.code_slacks(codes_session(paths=(("cs[0]", "max", "5.0"), ("pii[0]", "min", "1.0"))), "slow")
    with pytest.raises(fr.FlowReportError, match="not a code output"):
        fr.code_slacks(codes_session(paths=(("pii[6]", "max", "5.0"), ("pii[0]", "min", "1.0"))), "slow")
    with pytest.raises(fr.FlowReportError, match="no min"):
        fr.code_slacks(codes_session(paths=(("pii[0]", "max", "5.0"),)), "slow")
    with pytest.raises(fr.FlowReportError, match="marked"):
        fr.code_slacks(codes_session().replace("24.2500   slack (MET)", "24.2500   slack (VIOLATED)"), "slow")
    with pytest.raises(fr.FlowReportError, match="report_units"):
        fr.code_slacks(codes_session().replace("begin codes slow\n time 1ps", "begin codes slow"), "slow")
    with pytest.raises(fr.FlowReportError, match="endpoint"):
        fr.code_slacks(codes_session().replace("Endpoint: piq[0] (output port clocked by clk_word)\n", ""), "slow")


def test_setup_warnings_counts():
    lines = ["Warning: There is 1 unconstrained endpoint.", "  clk_word",
             "Warning: There are 3 unclocked register/latch pins.", "Warning: There are 2 generated clocks that "
             "are not connected to a clock source."]
    found = fr.setup_warnings(lines)
    assert found["unclocked"] == 3 and found["unconstrained"] == 1 and found["unconstrained_names"] == ["clk_word"]
    assert found["other"] == [(2, "generated clocks that are not connected to a clock source")]


# ---- derate

SDC_BOTH = """create_clock -name ck2 -period 500 [get_ports ck2]
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05
"""


def test_derate_known_answers():
    assert fr.derate_pct(SDC_BOTH) == pytest.approx(5.0, abs=1e-9)
    assert fr.derate_pct("set_timing_derate -early 0.90\nset_timing_derate -late 1.10\n") == pytest.approx(10.0, abs=1e-9)
    assert fr.derate_pct("create_clock -period 500 ck2\n") == 0.0           # no derate line
    # a continuation line and a comment
    assert fr.derate_pct("# derate\nset_timing_derate -early \\\n  0.93\nset_timing_derate -late 1.07 ;# late\n") \
        == pytest.approx(7.0, abs=1e-9)


def test_derate_lesser_of_unequal_early_and_late_in_both_orders():
    assert fr.derate_pct("set_timing_derate -early 0.97\nset_timing_derate -late 1.08\n") == pytest.approx(3.0, abs=1e-9)
    assert fr.derate_pct("set_timing_derate -early 0.92\nset_timing_derate -late 1.04\n") == pytest.approx(4.0, abs=1e-9)


def test_derate_partial_or_wrong_way_counts_for_nothing_or_less():
    # late only: no early derate, so 0
    assert fr.derate_pct("set_timing_derate -late 1.05\n") == 0.0
    # cell delays only: the nets have none
    assert fr.derate_pct("set_timing_derate -early -cell_delay 0.95\nset_timing_derate -late -cell_delay 1.05\n") == 0.0
    # data paths only: the clock paths have none
    assert fr.derate_pct("set_timing_derate -early -data 0.95\nset_timing_derate -late -data 1.05\n") == 0.0
    # early above 1 is the wrong way
    assert fr.derate_pct("set_timing_derate -early 1.05\nset_timing_derate -late 1.05\n") == pytest.approx(-5.0, abs=1e-9)
    # on named cells only: not the design's derate
    assert fr.derate_pct("set_timing_derate -early 0.95 [get_cells u1]\nset_timing_derate -late 1.05 [get_cells u1]\n") == 0.0


def test_derate_garbled_fails():
    with pytest.raises(fr.FlowReportError, match="one plain value"):
        fr.derate_pct("set_timing_derate -early $d\nset_timing_derate -late 1.05\n")
    with pytest.raises(fr.FlowReportError, match="one plain value"):
        fr.derate_pct("set_timing_derate -late\n")
    with pytest.raises(fr.FlowReportError, match="one of -early and -late"):
        fr.derate_pct("set_timing_derate 0.95\n")
    with pytest.raises(fr.FlowReportError, match="option"):
        fr.derate_pct("set_timing_derate -early -increment 0.05\n")
    with pytest.raises(fr.FlowReportError, match="missing"):
        fr.derate_pct(None)


# ---- area, cells, utilisation, power

REPORT_LOG = """Cell type report:                       Count       Area
  Fill cell                               7000     700.00
  Tap cell                                 350      10.21
  Timing Repair Buffer                     900     110.50
  Sequential cell                          996     377.56
  Multi-Input combinational cell          6854     600.00
  Total                                  16100    1797.77
==========================================================================
finish report_design_area
--------------------------------------------------------------------------
Design area 1400 um^2 45% utilization.
"""

FINISH_RPT = """==========================================================================
finish report_power
--------------------------------------------------------------------------
Corner: slow
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             1.00e-03   1.00e-04   1.00e-06   1.10e-03  50.0%
Total                  1.50e-03   6.00e-04   1.00e-04   2.20e-03 100.0%
Corner: fast
Group                  Internal  Switching    Leakage      Total
Total                  2.00e-03   9.00e-04   1.00e-04   3.00e-03 100.0%
"""


def test_final_summary_known_answer():
    s = fr.final_summary(REPORT_LOG, FINISH_RPT)
    assert s["area_um2"] == pytest.approx(1400.0, abs=1e-9) and s["util_pct"] == pytest.approx(45.0, abs=1e-9)
    assert s["cells"] == 16100 - 7000 - 350 and s["instances"] == 16100 and s["fill_cells"] == 7000
    assert s["power_w"]["slow"] == pytest.approx(2.2e-3, abs=1e-9)
    assert s["power_w"]["fast"] == pytest.approx(3.0e-3, abs=1e-9)


def test_final_summary_missing_or_garbled_fails():
    with pytest.raises(fr.FlowReportError, match="Design area"):
        fr.final_summary(REPORT_LOG.replace("Design area", "Area"), FINISH_RPT)
    with pytest.raises(fr.FlowReportError, match="no 'Total' row"):
        fr.final_summary(REPORT_LOG.replace("  Total  ", "  Sum  "), FINISH_RPT)
    with pytest.raises(fr.FlowReportError, match="add up"):
        fr.final_summary(REPORT_LOG.replace("16100", "16000"), FINISH_RPT)
    with pytest.raises(fr.FlowReportError, match="Cell type report"):
        fr.final_summary(REPORT_LOG.replace("Cell type report:", "Cells:"), FINISH_RPT)
    with pytest.raises(fr.FlowReportError, match="sum of its parts"):
        fr.final_summary(REPORT_LOG, FINISH_RPT.replace("2.20e-03 100.0%", "4.40e-03 100.0%"))
    with pytest.raises(fr.FlowReportError, match="no power"):
        fr.final_summary(REPORT_LOG, FINISH_RPT.split("Corner: fast")[0].replace("Corner: slow", ""))
    with pytest.raises(fr.FlowReportError, match="missing"):
        fr.final_summary(REPORT_LOG, None)
