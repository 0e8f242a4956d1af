"""Flow report tests"""

from pathlib import Path

import pytest

from rxlane import flow_report
from rxlane.flow_report import ReportError

CASES = Path(__file__).resolve().parent / "cases"
REPORT = (CASES / "flow_corner_slow.rpt").read_text()
ROUTE = (CASES / "flow_route.log").read_text()


def setup_section(rows):
    """Return a corner report whose setup section holds one group per (name, required, actual) row."""
    lines = ["== units", " time 1ps", "== setup"]
    for name, required, actual in rows:
        slack = required - actual
        verdict = "VIOLATED" if slack < 0 else "MET"
        lines += [f"max_delay/setup group {name}", "",
                  "                                     Required  Actual",
                  "Endpoint                               Delay   Delay   Slack",
                  "-" * 60,
                  f"{name}_reg/D (DFFHQNx1_ASAP7_75t_R)  {required:.2f}  {actual:.2f}  {slack:.2f} ({verdict})", ""]
    return "\n".join(lines) + "\n"


# Known answers

def test_known_report():
    assert flow_report.worst_slack_ns(REPORT, "setup") == pytest.approx(-0.0013, abs=1e-9)
    assert flow_report.worst_slack_ns(REPORT, "hold") == pytest.approx(0.01259, abs=1e-9)
    assert flow_report.total_power_mw(REPORT) == pytest.approx(4.44, rel=1e-6)
    assert flow_report.cell_count(REPORT) == 7992
    assert flow_report.unconstrained(REPORT) == []


def test_time_unit_in_ns():
    text = REPORT.replace(" time 1ps", " time 1ns")
    assert flow_report.worst_slack_ns(text, "setup") == pytest.approx(-1.30, abs=1e-9)


def test_route_violations_after_last_iteration():
    assert flow_report.route_violations(ROUTE) == 2


# Worst of unequal values

@pytest.mark.parametrize("rows", [
    [("clk_word", 2000.0, 1990.0), ("clk_des", 300.0, 340.0)],
    [("clk_des", 300.0, 340.0), ("clk_word", 2000.0, 1990.0)],
])
def test_worst_slack_either_order(rows):
    assert flow_report.worst_slack_ns(setup_section(rows), "setup") == pytest.approx(-0.040, abs=1e-9)


# Missing and garbled reports

def test_missing_section_fails():
    with pytest.raises(ReportError):
        flow_report.worst_slack_ns(REPORT.replace("== hold", "== held"), "hold")
    with pytest.raises(ReportError):
        flow_report.total_power_mw("")


def test_garbled_row_fails():
    with pytest.raises(ReportError):
        flow_report.worst_slack_ns(REPORT.replace("285.98  287.28   -1.30", "285.98  287.28   1.30"), "setup")
    with pytest.raises(ReportError):
        flow_report.worst_slack_ns(REPORT.replace("  24.50 (MET)", "  24.50 MET"), "setup")
    with pytest.raises(ReportError):
        flow_report.worst_slack_ns(REPORT.replace("1375.50   24.50", "1375.50   -24.50"), "setup")


def test_empty_group_fails():
    text = REPORT.replace("rdata[18] (output)                   1400.00 1375.50   24.50 (MET)\n", "")
    with pytest.raises(ReportError):
        flow_report.worst_slack_ns(text, "setup")


def test_wrong_check_fails():
    with pytest.raises(ReportError):
        flow_report.worst_slack_ns(REPORT.replace("min_delay/hold group clk_des", "max_delay/setup group clk_des"),
                                   "hold")


def test_garbled_power_and_cells_fail():
    with pytest.raises(ReportError):
        flow_report.total_power_mw(REPORT.replace("4.44e-03 100.0%", "8.88e-03 100.0%"))
    with pytest.raises(ReportError):
        flow_report.total_power_mw(REPORT.replace("(Watts)", ""))
    with pytest.raises(ReportError):
        flow_report.cell_count(REPORT.replace("cells 7992", "cells many"))
    with pytest.raises(ReportError):
        flow_report.cell_count(REPORT.replace("unmapped 0", "unmapped 3"))


def test_loose_endpoints_listed():
    text = REPORT.replace("== unconstrained\n", "== unconstrained\nWarning: There is 1 unconstrained endpoint.\n")
    assert flow_report.unconstrained(text) == ["Warning: There is 1 unconstrained endpoint."]


def test_unfinished_route_fails():
    with pytest.raises(ReportError):
        flow_report.route_violations(ROUTE.replace("[INFO DRT-0198] Complete detail routing.", ""))
    with pytest.raises(ReportError):
        flow_report.route_violations("[INFO DRT-0194] Start detail routing.\n")
