import pytest

from analysis import model_run, model_static
from analysis.linearity import MeasurementError, dnl_inl_from_currents


def write_log(path, lsb, segments, node=1.0012):
    lines = [f"i_lsb{k} = {value}" for k, value in enumerate(lsb, start=1)]
    lines += [f"i_seg{k} = {value}" for k, value in enumerate(segments, start=1)]
    lines.append(f"outp_low_v = {node}")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def test_draw_reads_microamperes(tmp_path):
    log = tmp_path / "run.log"
    write_log(log, [15.0 + k for k in range(15)], [250.0 + k for k in range(15)], 0.987)
    lsb, segments, node = model_static.draw(str(log))
    assert lsb[0] == pytest.approx(15e-6) and lsb[14] == pytest.approx(29e-6)
    assert segments[0] == pytest.approx(250e-6) and segments[14] == pytest.approx(264e-6)
    assert node == pytest.approx(0.987)


def test_draw_without_the_node_fails(tmp_path):
    log = tmp_path / "run.log"
    write_log(log, [15.6] * 15, [250.0] * 15)
    log.write_text(log.read_text().replace("outp_low_v", "outp_level"))
    with pytest.raises(MeasurementError, match="outp_low_v missing"):
        model_static.draw(str(log))


def test_missing_sample_fails(tmp_path):
    for index in range(1, 16):
        write_log(tmp_path / "spec" / "linearity" / f"tt_sample_{index}" / "run.log", [15.6] * 15, [250.0] * 15)
    with pytest.raises(MeasurementError, match="1 of 16 sample logs missing"):
        model_static.sample_logs(str(tmp_path))


@pytest.mark.parametrize("heavy", ["lsb", "seg"])
def test_model_transfer_matches_the_currents_without_conductance(tmp_path, heavy):
    lsb = [15.625] * 15
    segments = [250.0] * 15
    if heavy == "lsb":
        lsb[0] *= 1.5
    else:
        segments[7] *= 1.05
    log = tmp_path / "run.log"
    write_log(log, lsb, segments)
    base = model_run.read_params(model_run.IDEAL_PARAMS)
    model_dnl, model_inl, bench_dnl, bench_inl = model_static.run_draw(base, str(log), 1, str(tmp_path))
    expected = dnl_inl_from_currents(lsb, segments)
    assert (bench_dnl, bench_inl) == pytest.approx(expected, abs=1e-9)
    assert (model_dnl, model_inl) == pytest.approx(expected, abs=1e-5)
    assert model_dnl > 0.3 if heavy == "lsb" else model_inl > 0.3
