# ==============================================================================
# flow_report.py: figures of the stock flow's run of dac_logic
# ==============================================================================
"""Reads what flow/run.sh left under build/flow.

- 6_corners.rpt (flow/report.tcl): worst slack of each path group, setup and hold at the
  slow and fast corners, and the power table at the typical Liberty.
- 5_2_route.log: the detailed router's last violation count; 5_route_drc.rpt, its report
  (empty when the count is 0).
- 6_report.json: the flow's own worst setup and hold slack over both corners, which the
  corner report must repeat.

Every file must be there and every line of a section must be read, or FlowReportError.
"""
import json
import math
import os
import re

from analysis.linearity import MeasurementError

PLATFORM_DESIGN = os.path.join("ihp-sg13g2", "dac_logic", "base")
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
# the flow's metrics keep full precision; the corner report rounds to 0.1 ps
AGREEMENT_NS = 0.0005

SECTION = re.compile(r"^== (setup|hold|power) (\w+)$")
SLACK_ROW = re.compile(r"^(\S+)\s+(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)$")
NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
POWER_TOTAL = re.compile(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+[\d.]+%$")
POWER_ROW = re.compile(rf"^\w+\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+[\d.]+%$")
POWER_SHARE = re.compile(r"^(?:[\d.]+%\s*)+$")
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")


class FlowReportError(MeasurementError):
    pass


def folders(work):
    """Reports and logs folders of a flow run under WORK (build/flow)."""
    return (os.path.join(work, "reports", PLATFORM_DESIGN), os.path.join(work, "logs", PLATFORM_DESIGN))


def read_text(path):
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            return handle.read()
    except OSError as error:
        raise FlowReportError(f"{path}: {error.strerror}") from error


def parse_corners(text, where="6_corners.rpt"):
    """{(check, corner): worst slack in ns} and {"power", corner): total W}."""
    sections = {}
    current = None
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        match = SECTION.match(line)
        if match:
            current = (match.group(1), match.group(2))
            if current in sections:
                raise FlowReportError(f"{where} line {number}: section {' '.join(current)} repeated")
            sections[current] = []
            continue
        if current is None:
            raise FlowReportError(f"{where} line {number}: outside a section: {line}")
        sections[current].append((number, line))

    figures = {}
    for (kind, corner), lines in sections.items():
        if kind == "power":
            figures[(kind, corner)] = _power_total(lines, where)
        else:
            figures[(kind, corner)] = _worst_slack(lines, where)
    return figures


def _worst_slack(lines, where):
    slacks = []
    for number, line in lines:
        if line.startswith("Group") or set(line) == {"-"}:
            continue
        match = SLACK_ROW.match(line)
        if not match:
            raise FlowReportError(f"{where} line {number}: unread slack row: {line}")
        slacks.append(float(match.group(2)))
    if not slacks:
        raise FlowReportError(f"{where}: a slack section has no path group")
    return min(slacks)


def _power_total(lines, where):
    total = None
    for number, line in lines:
        if line.startswith("Group") or line.startswith("Power") or set(line) == {"-"}:
            continue
        match = POWER_TOTAL.match(line)
        if match:
            total = float(match.group(4))
            continue
        if POWER_ROW.match(line) or POWER_SHARE.match(line):
            continue
        raise FlowReportError(f"{where} line {number}: unread power row: {line}")
    if total is None:
        raise FlowReportError(f"{where}: the power section has no Total row")
    return total


def route_violations(log_text, drc_text, where="5_2_route.log"):
    """The detailed router's last count; its DRC report is empty exactly when that is 0."""
    counts = ROUTE_COUNT.findall(log_text)
    if not counts:
        raise FlowReportError(f"{where}: no 'Number of violations' line")
    last = int(counts[-1])
    if (last == 0) != (drc_text.strip() == ""):
        raise FlowReportError(f"{where}: {last} violations, but the DRC report is "
                              f"{'empty' if last else 'not empty'}")
    return last


def flow_slacks(metrics_text, where="6_report.json"):
    """The flow's own worst setup and hold slack (ns), over both corners."""
    try:
        metrics = json.loads(metrics_text)
    except ValueError as error:
        raise FlowReportError(f"{where}: {error}") from error
    values = []
    for key in ("finish__timing__setup__ws", "finish__timing__hold__ws"):
        value = metrics.get(key)
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FlowReportError(f"{where}: {key} missing")
        values.append(float(value))
    return tuple(values)


def figures(work):
    """Every figure of the flow bench, from a run under WORK."""
    reports, logs = folders(work)
    corners = parse_corners(read_text(os.path.join(reports, "6_corners.rpt")))
    result = {}
    for check in CHECKS:
        for corner in CORNERS:
            if (check, corner) not in corners:
                raise FlowReportError(f"6_corners.rpt: no {check} section at {corner}")
            result[f"{check}_slack_{corner}_ns"] = corners[(check, corner)]
        result[f"{check}_slack_ns"] = min(corners[(check, corner)] for corner in CORNERS)
    if ("power", "typ") not in corners:
        raise FlowReportError("6_corners.rpt: no power section at typ")
    result["power_mw"] = corners[("power", "typ")] * 1.0e3

    setup, hold = flow_slacks(read_text(os.path.join(logs, "6_report.json")))
    for check, own in (("setup", setup), ("hold", hold)):
        if abs(own - result[f"{check}_slack_ns"]) > AGREEMENT_NS:
            raise FlowReportError(f"worst {check} slack {result[f'{check}_slack_ns']:.4f} ns in "
                                  f"6_corners.rpt, {own:.4f} ns in the flow's own report")

    result["route_violations"] = route_violations(read_text(os.path.join(logs, "5_2_route.log")),
                                                  read_text(os.path.join(reports, "5_route_drc.rpt")))
    return result
