# ==============================================================================
# test_flow_report.py: reading the stock flow's reports of dac_logic
# ==============================================================================
import json
import os
import sys

import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from analysis.flow_report import (FlowReportError, figures, flow_slacks, folders,  # noqa: E402
                                  parse_corners, route_violations)

SLACK = """== {check} {corner}
Group                                    Slack
----------------------------------------------
asynchronous                            {asynchronous}
clk                                     {clk}

"""
POWER = """== power typ
Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           2.641519e-03 1.252458e-04 3.458193e-08 2.766800e-03  65.6%
Combinational        4.132894e-04 4.004069e-04 3.872229e-08 8.137350e-04  19.3%
Clock                3.344941e-04 3.001209e-04 9.327019e-09 6.346243e-04  15.1%
Macro                0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
Pad                  0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
------------------------------------------------------------------------
Total                3.389302e-03 8.257736e-04 8.263125e-08 4.215158e-03 100.0%
                            80.4%        19.6%         0.0%
"""
SLACKS = {("setup", "slow"): ("0.0659", "0.0329"), ("hold", "slow"): ("0.6291", "0.2615"),
          ("setup", "fast"): ("0.3264", "0.5002"), ("hold", "fast"): ("0.5419", "0.1551")}
ROUTE_LOG = """[INFO DRT-0199]   Number of violations = 47.
    Completing 100% with 0 violations.
[INFO DRT-0199]   Number of violations = 0.
"""


def corner_report(slacks=SLACKS, power=POWER):
    text = "# worst slack of each path group (ns), then power (W)\n"
    for (check, corner), (asynchronous, clk) in slacks.items():
        text += SLACK.format(check=check, corner=corner, asynchronous=asynchronous, clk=clk)
    return text + power


def flow_run(tmp_path, report=None, setup=0.0329211, hold=0.155125, log=ROUTE_LOG, drc=""):
    reports, logs = folders(str(tmp_path))
    os.makedirs(reports)
    os.makedirs(logs)
    with open(os.path.join(reports, "6_corners.rpt"), "w") as handle:
        handle.write(corner_report() if report is None else report)
    with open(os.path.join(reports, "5_route_drc.rpt"), "w") as handle:
        handle.write(drc)
    with open(os.path.join(logs, "5_2_route.log"), "w") as handle:
        handle.write(log)
    with open(os.path.join(logs, "6_report.json"), "w") as handle:
        json.dump({"finish__timing__setup__ws": setup, "finish__timing__hold__ws": hold}, handle)
    return str(tmp_path)


def test_worst_group_and_power_total():
    values = parse_corners(corner_report())
    assert values[("setup", "slow")] == 0.0329
    assert values[("hold", "slow")] == 0.2615
    assert values[("setup", "fast")] == 0.3264
    assert values[("power", "typ")] == pytest.approx(4.215158e-3)


def test_negative_slack_is_read():
    slacks = dict(SLACKS)
    slacks[("setup", "slow")] = ("-0.0120", "0.0329")
    assert parse_corners(corner_report(slacks))[("setup", "slow")] == -0.0120


def test_figures_of_a_run(tmp_path):
    values = figures(flow_run(tmp_path))
    assert values["setup_slack_ns"] == 0.0329
    assert values["hold_slack_ns"] == 0.1551
    assert values["hold_slack_slow_ns"] == 0.2615
    assert values["route_violations"] == 0
    assert values["power_mw"] == pytest.approx(4.215158)


def test_unread_line_fails():
    with pytest.raises(FlowReportError, match="unread slack row"):
        parse_corners(corner_report().replace("clk                                     0.0329",
                                              "clk                                     (none)"))
    with pytest.raises(FlowReportError, match="unread power row"):
        parse_corners(corner_report(power=POWER.replace("Macro ", "Macro block ")))
    with pytest.raises(FlowReportError, match="outside a section"):
        parse_corners("worst slack max 0.03\n" + corner_report())


def test_missing_section_or_report_fails(tmp_path):
    with pytest.raises(FlowReportError, match="no hold section at fast"):
        figures(flow_run(tmp_path / "a", report=corner_report().replace("== hold fast", "== hold typ")))
    with pytest.raises(FlowReportError, match="no Total row"):
        figures(flow_run(tmp_path / "b", report=corner_report(power=POWER.replace("Total", "Sum"))))
    run = flow_run(tmp_path / "c")
    os.remove(os.path.join(folders(run)[1], "5_2_route.log"))
    with pytest.raises(FlowReportError, match="No such file"):
        figures(run)


def test_report_must_agree_with_the_flow(tmp_path):
    with pytest.raises(FlowReportError, match="flow's own report"):
        figures(flow_run(tmp_path, setup=0.0290))


def test_route_count_is_the_last_and_matches_its_report():
    assert route_violations(ROUTE_LOG, "") == 0
    last = ROUTE_LOG + "[INFO DRT-0199]   Number of violations = 3.\n"
    assert route_violations(last, "violation type: Short\n") == 3
    with pytest.raises(FlowReportError, match="DRC report is empty"):
        route_violations(last, "")
    with pytest.raises(FlowReportError, match="no 'Number of violations'"):
        route_violations("[INFO DRT-0267] cpu time = 00:00:49\n", "")


def test_flow_metrics_need_both_slacks():
    assert flow_slacks('{"finish__timing__setup__ws": 0.03, "finish__timing__hold__ws": 0.15}') == (0.03, 0.15)
    with pytest.raises(FlowReportError, match="hold__ws missing"):
        flow_slacks('{"finish__timing__setup__ws": 0.03}')
    with pytest.raises(FlowReportError):
        flow_slacks("{not json")
