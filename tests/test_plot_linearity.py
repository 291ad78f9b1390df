# ==============================================================================
# test_plot_linearity.py: DNL and INL plot from linearity sample logs
# ==============================================================================
import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "analysis", "plot_linearity.py")


def sample(folder, number, case):
    runs = folder / "spec" / "linearity" / f"tt_sample_{number}"
    runs.mkdir(parents=True)
    shutil.copy(os.path.join(CASES, case), runs / "run.log")


def run(folder, png):
    return subprocess.run([sys.executable, SCRIPT, str(folder), "tt", str(png), "schematic"],
                          capture_output=True, text=True)


def test_known_case(tmp_path):
    sample(tmp_path, 1, "linearity_heavy_lsb1.log")
    sample(tmp_path, 2, "linearity_heavy_lsb1.log")
    result = run(tmp_path, tmp_path / "lin.png")
    assert result.returncode == 0, result.stderr
    assert "2 samples" in result.stdout
    dnl = float(result.stdout.split("DNL ")[1].split(" LSB")[0])
    assert dnl == pytest.approx(0.5010, abs=1e-3)
    assert 0 < os.path.getsize(tmp_path / "lin.png") < 100_000


def test_missing_current_fails(tmp_path):
    sample(tmp_path, 1, "linearity_heavy_lsb1.log")
    sample(tmp_path, 2, "linearity_missing_seg7.log")
    result = run(tmp_path, tmp_path / "lin.png")
    assert result.returncode != 0
    assert "i_seg7 missing" in result.stderr
    assert not (tmp_path / "lin.png").exists()


def test_garbled_log_fails(tmp_path):
    runs = tmp_path / "spec" / "linearity" / "tt_sample_1"
    runs.mkdir(parents=True)
    (runs / "run.log").write_bytes(b"\x00\xff garbled = \n i_lsb1 = x\n")
    result = run(tmp_path, tmp_path / "lin.png")
    assert result.returncode != 0
    assert "missing" in result.stderr


def test_no_sample_fails(tmp_path):
    (tmp_path / "spec" / "linearity" / "tt").mkdir(parents=True)
    result = run(tmp_path, tmp_path / "lin.png")
    assert result.returncode != 0
    assert "no tt mismatch sample" in result.stderr


def test_missing_folder_fails(tmp_path):
    result = run(tmp_path / "absent", tmp_path / "lin.png")
    assert result.returncode != 0
