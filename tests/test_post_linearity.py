import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def run(case, tmp_path):
    shutil.copy(os.path.join(CASES, case), tmp_path / "run.log")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    return subprocess.run([sys.executable, os.path.join(ROOT, "analysis", "post_linearity.py")],
                          env=env, capture_output=True, text=True)


def test_known_case(tmp_path):
    result = run("linearity_heavy_lsb1.log", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["dnl_lsb"]) == pytest.approx(0.5010, abs=1e-3)


def test_missing_current_fails(tmp_path):
    result = run("linearity_missing_seg7.log", tmp_path)
    assert result.returncode != 0
    assert "i_seg7 missing" in result.stderr


def test_missing_log_fails(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, os.path.join(ROOT, "analysis", "post_linearity.py")],
                            env=env, capture_output=True, text=True)
    assert result.returncode != 0
