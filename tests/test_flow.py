"""Parsers of the flow bench on known report texts."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import flow  # noqa: E402

FINAL = """# aegeq_ctrl, final database /tmp/x/6_final.odb, derate early 0.95 late 1.05
check_setup_lines = 0
unannotated_drivers = 0
setup_slack_ns slow = 0.5942
hold_slack_ns slow = 0.3300
setup_slack_ns fast = 1.1667
hold_slack_ns fast = 0.1073
antenna_nets = 2
"""

DRC = """  violation type: Short
    srcs: net:_012_ net:clknet_0_clk
    bbox = ( 40.32, 51.03 ) - ( 40.52, 51.2 ) on Layer Metal2
  violation type: Cut Short
    srcs: iterm:_105_/A obstruction:
    bbox = ( 60.1, 30.5 ) - ( 60.3, 30.7 ) on Layer Via1
"""


def test_final_report_known_text():
    figures = flow.parse_final(FINAL)
    assert figures[("setup_slack_ns", "slow")] == 0.5942
    assert figures[("hold_slack_ns", "fast")] == 0.1073
    assert figures["antenna_nets"] == 2
    assert flow.worst_slack(figures, "setup_slack_ns") == 0.5942
    assert flow.worst_slack(figures, "hold_slack_ns") == 0.1073


def test_worst_is_picked_in_either_order():
    # the worst setup at fast and the worst hold at slow, with the corners' lines in the other order
    swapped = """hold_slack_ns fast = 0.2500
setup_slack_ns fast = -0.0300
hold_slack_ns slow = 0.0400
setup_slack_ns slow = 0.7000
antenna_nets = 0
unannotated_drivers = 0
check_setup_lines = 0
"""
    figures = flow.parse_final(swapped)
    assert flow.worst_slack(figures, "setup_slack_ns") == -0.03
    assert flow.worst_slack(figures, "hold_slack_ns") == 0.04


@pytest.mark.parametrize("text", [
    FINAL.replace("hold_slack_ns fast = 0.1073", "hold_slack_ns fast = nan"),
    FINAL.replace("setup_slack_ns slow = 0.5942", "setup_slack_ns slow 0.5942"),
    FINAL + "worst slack max 0.59\n",
    FINAL.replace("antenna_nets = 2", "antenna_nets = 1.5"),
    FINAL.replace(" fast =", " typical =", 1),
    FINAL + "antenna_nets = 0\n",
    FINAL[:FINAL.index("hold_slack_ns fast")],  # cut off
    "",
])
def test_garbled_final_report_fails(text):
    with pytest.raises(flow.FlowError):
        flow.parse_final(text)


def test_untimed_corner_fails():
    figures = flow.parse_final(FINAL.replace("hold_slack_ns fast = 0.1073", "hold_slack_ns fast = 1e+21"))
    with pytest.raises(flow.FlowError):
        flow.worst_slack(figures, "hold_slack_ns")


# as OpenROAD 26Q2's check_drc writes it, after moving one register onto another
DRC_26Q2 = """violation type: Min Area
\tsrcs: net:net2
\tbbox = (39.2150, 88.9350) - (39.5050, 89.1450) on Layer Metal1
violation type: Min Area
\tsrcs: net:clknet_1_0__leaf_clk
\tbbox = (43.5350, 88.9350) - (43.8250, 89.1450) on Layer Metal1
"""


def test_drc_report():
    assert flow.count_drc(DRC) == 2
    assert flow.count_drc(DRC_26Q2) == 2
    assert flow.count_drc("") == 0


@pytest.mark.parametrize("text", [
    DRC.replace("    srcs: net:_012_ net:clknet_0_clk\n", ""),
    DRC + "[ERROR DRT-0001] something\n",
    DRC[:DRC.index("    bbox = ( 60.1")],
])
def test_garbled_drc_report_fails(text):
    with pytest.raises(flow.FlowError):
        flow.count_drc(text)


def test_missing_reports_fail(tmp_path):
    with pytest.raises(flow.FlowError, match="missing report"):
        flow.read_report(str(tmp_path / "final.rpt"))
    with pytest.raises(flow.FlowError, match="missing report"):
        flow.figures_of(str(tmp_path))
    # a final report without the DRC reports beside it
    (tmp_path / "final").mkdir()
    (tmp_path / "final" / "final.rpt").write_text(FINAL)
    with pytest.raises(flow.FlowError, match="missing report"):
        flow.figures_of(str(tmp_path))


def test_figures_of_a_finished_flow(tmp_path):
    (tmp_path / "final").mkdir()
    (tmp_path / "final" / "final.rpt").write_text(FINAL)
    (tmp_path / "final" / "drc.rpt").write_text(DRC)
    reports = tmp_path / flow.REPORTS
    reports.mkdir(parents=True)
    (reports / "5_route_drc.rpt").write_text("")
    figures = flow.figures_of(str(tmp_path))
    assert figures["violations"] == 4
    assert figures["setup_slack_ns"] == 0.5942
    assert figures["hold_slack_ns"] == 0.1073
