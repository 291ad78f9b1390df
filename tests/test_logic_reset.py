# ==============================================================================
# test_logic_reset.py: the reset test on the RTL, whole and with a flop left unreset
# ==============================================================================
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from analysis.linearity import MeasurementError  # noqa: E402
from benches.logic import need, simulate  # noqa: E402

RTL = os.path.join(ROOT, "rtl")
RESET_Q = "if (!rst_n) q <= RESET_Q;"


def reset_test(tmp_path, logic_text=None):
    logic = os.path.join(RTL, "dac_logic.sv")
    if logic_text is not None:
        logic = str(tmp_path / "dac_logic.sv")
        with open(logic, "w") as handle:
            handle.write(logic_text)
    vvp = str(tmp_path / "tb_reset.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", vvp, "-s", "tb_reset", os.path.join(RTL, "tb_reset.sv"),
                    os.path.join(RTL, "dac_therm4.sv"), logic], check=True, capture_output=True)
    values, text = simulate(vvp, str(tmp_path / "tb_reset.log"))
    return need(values, ("unknown_before_reset", "unknown_outputs"), "tb_reset"), text


def test_rtl_resets_every_output(tmp_path):
    (before, unknown), _ = reset_test(tmp_path)
    assert before == 30
    assert unknown == 0


def test_an_unreset_flop_is_counted(tmp_path):
    text = open(os.path.join(RTL, "dac_logic.sv")).read()
    assert RESET_Q in text
    (before, unknown), log = reset_test(tmp_path, text.replace(RESET_Q, "if (!rst_n) q[28:0] <= RESET_Q[28:0];"))
    assert before == 30
    assert unknown == 1
    assert "q[29] = x" in log


def test_a_failed_simulation_raises(tmp_path):
    source = tmp_path / "fatal.sv"
    source.write_text("module fatal; initial $fatal(1, \"stopped\"); endmodule\n")
    vvp = str(tmp_path / "fatal.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", vvp, str(source)], check=True, capture_output=True)
    with pytest.raises(MeasurementError, match="exit"):
        simulate(vvp, str(tmp_path / "fatal.log"))


def test_a_missing_figure_raises():
    with pytest.raises(MeasurementError, match="unknown_outputs"):
        need({"unknown_before_reset": 30}, ("unknown_before_reset", "unknown_outputs"), "tb_reset")
