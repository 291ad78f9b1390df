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
    drawn = {}
    draw = model_sweep.plot
    monkeypatch.setattr(model_sweep, "plot", lambda *args: drawn.setdefault("legend", draw(*args)))
    monkeypatch.setattr(sys, "argv", ["model_sweep.py", model_run.IDEAL_PARAMS, "--corner", "ideal",
                                      "--out", str(tmp_path), "--plot", str(plot),
                                      "--transistor", "3/256:62.5:transistors, period means",
                                      "--transistor", "29/64:40.5:transistors, 29/64, continuous spectrum"])
    model_sweep.main()
    assert drawn["legend"] == ["ideal 8-bit codes", "dac_model", "transistors, period means",
                               "transistors, 29/64, continuous spectrum"]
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


def test_transistor_point_parsed():
    assert model_sweep.transistor_point("3/256:62.472:transistors, tt: period means") == \
        (pytest.approx(0.01171875), 62.472, "transistors, tt: period means")
    assert model_sweep.transistor_point(" 0.453125 : 40.52 : near Nyquist") == (0.453125, 40.52, "near Nyquist")


@pytest.mark.parametrize("text", ["3/256:62.5", "3/256:62.5:", "3/256:dB:label", "three:62.5:label",
                                  "3/0:62.5:label", "3/256:nan:label", "", None])
def test_garbled_transistor_point_fails(text):
    with pytest.raises(MeasurementError):
        model_sweep.transistor_point(text)


@pytest.mark.parametrize("fin", ["0", "-3/256", "1/2", "0.51", "129/256"])
def test_transistor_point_outside_first_zone_fails(fin):
    with pytest.raises(MeasurementError, match="outside"):
        model_sweep.transistor_point(f"{fin}:50:label")


def test_garbled_point_fails_before_the_sweep(tmp_path, monkeypatch):
    monkeypatch.setattr(model_sweep, "sweep_bin", lambda *args: pytest.fail("swept"))
    monkeypatch.setattr(sys, "argv", ["model_sweep.py", model_run.IDEAL_PARAMS, "--out", str(tmp_path),
                                      "--transistor", "29/64:40.5"])
    with pytest.raises(MeasurementError):
        model_sweep.main()
