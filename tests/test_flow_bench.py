# ==============================================================================
# test_flow_bench.py: the flow bench's CPU count from the flow's time line
# ==============================================================================
import pytest

from analysis.linearity import MeasurementError
from benches.flow import flow_cpu_seconds


def test_user_and_system_add_up(tmp_path):
    path = tmp_path / "flow_time.txt"
    path.write_text("flow time: 107.879 s wall, 144.691 s user + 16.622 s system CPU\n")
    assert flow_cpu_seconds(str(path)) == pytest.approx(161.313)


def test_missing_or_garbled_time_line_fails(tmp_path):
    with pytest.raises(MeasurementError):
        flow_cpu_seconds(str(tmp_path / "none.txt"))
    path = tmp_path / "flow_time.txt"
    path.write_text("flow failed: build/flow/flow.log\n")
    with pytest.raises(MeasurementError, match="no flow time line"):
        flow_cpu_seconds(str(path))
    path.write_text("flow time: 1 s wall, x s user + 2 s system CPU\n")
    with pytest.raises(MeasurementError):
        flow_cpu_seconds(str(path))
