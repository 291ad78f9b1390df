# ==============================================================================
# flow.py: figures of the stock flow's run of dac_logic
# ==============================================================================
"""Command bench (no corners): reads the reports that `make flow` (flow/run.sh) left in
build/flow; it runs no tool. Prints setup_slack_ns and hold_slack_ns (worst of the slow
and fast corners, and each), route_violations (the detailed router's last count) and
power_mw (typical Liberty), and cpu_s: this script's CPU and the flow's, from the time line
that flow/run.sh leaves in build/flow/flow_time.txt (the flow runs as a build step before
sign-off). A missing report or an unread line exits non-zero.
"""
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from analysis.bench_times import own_cpu_seconds  # noqa: E402
from analysis.flow_report import figures  # noqa: E402
from analysis.linearity import MeasurementError  # noqa: E402

WORK = os.path.join(ROOT, "build", "flow")
ORDER = ("setup_slack_ns", "hold_slack_ns", "setup_slack_slow_ns", "setup_slack_fast_ns",
         "hold_slack_slow_ns", "hold_slack_fast_ns")


FLOW_TIME = re.compile(r"flow time: \S+ s wall, (\S+) s user \+ (\S+) s system CPU")


def flow_cpu_seconds(path):
    """User and system CPU seconds of the flow's run, from its time line."""
    try:
        text = open(path, encoding="utf-8", errors="replace").read()
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror}") from error
    match = FLOW_TIME.search(text)
    if not match:
        raise MeasurementError(f"{path}: no flow time line")
    try:
        return float(match.group(1)) + float(match.group(2))
    except ValueError as error:
        raise MeasurementError(f"{path}: unreadable flow time line") from error


def main():
    flow_cpu = flow_cpu_seconds(os.path.join(WORK, "flow_time.txt"))
    values = figures(WORK)
    for name in ORDER:
        print(f"{name} = {values[name]:.4f}")
    print(f"route_violations = {values['route_violations']}")
    print(f"power_mw = {values['power_mw']:.4f}")
    print(f"flow_cpu_s = {flow_cpu:.2f}")
    print(f"cpu_s = {flow_cpu + own_cpu_seconds():.2f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
