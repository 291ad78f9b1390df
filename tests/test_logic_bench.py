# ==============================================================================
# test_logic_bench.py: the logic bench finds a wrong decoder and a wrong level
# ==============================================================================
# Each run is the whole sequence on the RTL (about 20 s of Icarus).
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from benches.logic import need, simulate  # noqa: E402

RTL = os.path.join(ROOT, "rtl")
MODEL = os.path.join(ROOT, "model", "dac_model.sv")
PATCH = os.path.join(ROOT, "tests", "faults", "dac_therm4_off_by_one.patch")
UNIT_A = 15.625e-6


def ideal_params(segment_scale=1.0):
    """The ideal converter: 1.2 V, 50 ohm, 15.625 uA units, no output conductance or glitch."""
    lines = ["avdd_v 1.2", "r_load_ohm 50", "v_ref_v 0.9"]
    lines += [f"i_lsb_{k} {UNIT_A!r}" for k in range(1, 16)]
    lines += [f"i_seg_{k} {16 * UNIT_A * (segment_scale if k == 4 else 1.0)!r}" for k in range(1, 16)]
    lines += [f"g_{kind}_{k} 0" for kind in ("lsb", "seg") for k in range(1, 16)]
    lines += [f"{name}_{way}_s {value}" for way in ("up", "down")
              for name, value in (("delay", "250e-12"), ("delay_slope", "0"), ("tau", "60e-12"), ("kick", "0"))]
    lines += [f"glitch_{way}_{c}_vs 0" for way in ("up", "down") for c in (1, 8, 15)]
    return "\n".join(lines) + "\n"


def run_bench(tmp_path, therm_text, params_text):
    therm = tmp_path / "dac_therm4.sv"
    therm.write_text(therm_text)
    params = tmp_path / "test.params"
    params.write_text(params_text)
    vvp = str(tmp_path / "tb_dac_logic.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", vvp, "-s", "tb_dac_logic", os.path.join(RTL, "tb_dac_logic.sv"),
                    str(therm), os.path.join(RTL, "dac_logic.sv"), MODEL], check=True, capture_output=True)
    values, text = simulate(vvp, str(tmp_path / "tb_dac_logic.log"), [f"+params={params}"])
    failures, checks = need(values, ("failures", "checks"), "tb_dac_logic")
    return failures, checks, [line for line in text.splitlines() if line.startswith("FAIL")]


def test_off_by_one_decoder_fails(tmp_path):
    copy = tmp_path / "tree"
    os.makedirs(copy / "rtl")
    (copy / "rtl" / "dac_therm4.sv").write_text(open(os.path.join(RTL, "dac_therm4.sv")).read())
    subprocess.run(["patch", "-p1", "-s", "-i", PATCH], cwd=copy, check=True)
    failures, checks, shown = run_bench(tmp_path, (copy / "rtl" / "dac_therm4.sv").read_text(), ideal_params())
    assert checks > 30000
    assert failures > 1000
    assert any("thermometer" in line for line in shown)


def test_wrong_segment_current_fails_the_level_alone(tmp_path):
    therm = open(os.path.join(RTL, "dac_therm4.sv")).read()
    failures, _, shown = run_bench(tmp_path, therm, ideal_params(segment_scale=1.1))
    assert failures > 0
    assert all(": level:" in line for line in shown)
