import glob
import os
import sys

import pytest

from analysis import model_run, model_sweep
from analysis.linearity import MeasurementError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = sorted(glob.glob(os.path.join(ROOT, "tests", "cases", "model_*.params")))


@pytest.mark.parametrize("path", CASES, ids=os.path.basename)
def test_case_params_run(tmp_path, path):
    assert set(model_run.read_params(path)) == set(model_run.read_params(model_run.IDEAL_PARAMS))
    wave = model_run.run_record(path, [0, 255, 0], str(tmp_path), "case")
    assert wave["vout"].max() > 0.19 and wave["vout"].min() < -0.19


def test_sweep_writes_csv_and_plot(tmp_path, monkeypatch):
    monkeypatch.setattr(model_sweep, "BINS", range(1, 4))
    monkeypatch.setattr(model_sweep, "MARKED", (3,))
    plot = tmp_path / "sweep.png"
    monkeypatch.setattr(sys, "argv", ["model_sweep.py", model_run.IDEAL_PARAMS, "--corner", "ideal",
                                      "--out", str(tmp_path), "--plot", str(plot)])
    model_sweep.main()
    rows = (tmp_path / "sfdr_fin.csv").read_text().splitlines()
    assert rows[0] == "bin,fin_mhz,model_sfdr_dbc,codes_sfdr_dbc" and len(rows) == 4
    bin3 = rows[3].split(",")
    assert float(bin3[2]) == pytest.approx(62.228, abs=0.01)
    assert 0 < plot.stat().st_size < 100_000
    assert not glob.glob(str(tmp_path / "*.dat"))


def test_sweep_of_missing_params_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sys, "argv", ["model_sweep.py", str(tmp_path / "none.params"), "--out", str(tmp_path)])
    with pytest.raises(MeasurementError):
        model_sweep.main()
