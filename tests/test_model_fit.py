# ==============================================================================
# test_model_fit.py: the model's fit on signals with a known answer
# ==============================================================================
import math

import numpy
import pytest

from analysis.linearity import MeasurementError
from analysis.model_fit import (CARRIES, ORDER, carry_glitch, dynamic_parameters, static_parameters,
                                step_fit, write_params)

NS = 1e-9
PS = 1e-12
PERIOD = 1 * NS
LSB = 1.5625e-3


def record(steps, delay, tau, glitches=None, stop=None):
    """vout of a delayed first-order converter: steps = [(edge, level)], glitches = {edge: area}
    added as first-order pulses of that area starting at edge + delay."""
    stop = stop or steps[-1][0] + 3 * NS
    times = numpy.arange(0, stop, 1 * PS)
    values = numpy.full(times.size, steps[0][1], dtype=float)
    for (edge, level), (_, previous) in zip(steps[1:], steps[:-1]):
        start = edge + delay
        moving = times >= start
        values[moving] += (level - previous) * (1 - numpy.exp(-(times[moving] - start) / tau))
    for edge, area in (glitches or {}).items():
        start = edge + delay
        moving = times >= start
        values[moving] += area / tau * numpy.exp(-(times[moving] - start) / tau)
    return times, values


def test_step_fit_finds_delay_and_tau():
    times, values = record([(0, 0.0), (5 * NS, 255 * LSB), (7 * NS, 0.0)], 250 * PS, 60 * PS)
    delay, tau, area_delay = step_fit(times, values, 5 * NS, PERIOD, 200 * LSB)
    assert delay == pytest.approx(250 * PS, abs=2 * PS)
    assert tau == pytest.approx(60 * PS, rel=0.03)
    assert area_delay == pytest.approx(310 * PS, abs=1 * PS)
    delay, tau, _ = step_fit(times, values, 7 * NS, PERIOD, 200 * LSB)
    assert delay == pytest.approx(250 * PS, abs=2 * PS)
    assert tau == pytest.approx(60 * PS, rel=0.03)


def test_step_fit_tells_tau_apart_from_twice_tau():
    times, values = record([(0, 0.0), (5 * NS, 255 * LSB)], 200 * PS, 120 * PS)
    delay, tau, _ = step_fit(times, values, 5 * NS, PERIOD, 200 * LSB)
    assert tau == pytest.approx(120 * PS, rel=0.03)
    assert delay == pytest.approx(200 * PS, abs=3 * PS)


def test_step_fit_at_the_wrong_edge_fails():
    times, values = record([(0, 0.0), (5 * NS, 255 * LSB)], 250 * PS, 60 * PS)
    with pytest.raises(MeasurementError):
        step_fit(times, values, 6 * NS, PERIOD, 200 * LSB)


def test_carry_glitch_area_and_sign_both_ways():
    delay, tau = 250 * PS, 60 * PS
    area_delay = delay + tau
    for area in (100 * LSB * PS, -40 * LSB * PS):
        times, values = record([(0, 15 * LSB), (5 * NS, 16 * LSB), (7 * NS, 15 * LSB)], delay, tau,
                               glitches={5 * NS: area, 7 * NS: -2 * area})
        assert carry_glitch(times, values, 5 * NS, PERIOD, area_delay) == pytest.approx(area, rel=0.02)
        assert carry_glitch(times, values, 7 * NS, PERIOD, area_delay) == pytest.approx(-2 * area, rel=0.02)


def warm_up(delay_up, tau_up, delay_down, tau_down, glitch):
    """A warm-up like the sfdr bench's: 0 -> 255 -> 0, then carries; returns times, values, edges."""
    codes = [128, 0, 255, 0, 15, 16, 15, 127, 128, 127, 239, 240, 239]
    names = [None, None, "up", "down", None, "up_1", "down_1", None, "up_8", "down_8", None, "up_15", "down_15"]
    edges = {}
    times = numpy.arange(0, 5 * NS + 2 * PERIOD * len(codes) + 3 * NS, 1 * PS)
    values = numpy.full(times.size, codes[0] * LSB)
    for k in range(1, len(codes)):
        edge = 5 * NS + 2 * PERIOD * k
        up = codes[k] > codes[k - 1]
        delay, tau = (delay_up, tau_up) if up else (delay_down, tau_down)
        start = edge + delay
        moving = times >= start
        values[moving] += (codes[k] - codes[k - 1]) * LSB * (1 - numpy.exp(-(times[moving] - start) / tau))
        if names[k] and names[k] not in ("up", "down"):
            values[moving] += glitch[names[k]] / tau * numpy.exp(-(times[moving] - start) / tau)
        if names[k]:
            edges[names[k]] = edge
    return times, values, edges


def test_dynamic_parameters_keep_up_and_down_apart():
    glitch = {f"{way}_{c}": (c if way == "up" else -2 * c) * 10 * LSB * PS for c in CARRIES for way in ("up", "down")}
    times, values, edges = warm_up(250 * PS, 60 * PS, 300 * PS, 90 * PS, glitch)
    params = dynamic_parameters(times, values, edges, PERIOD, LSB)
    assert params["delay_up_s"] == pytest.approx(250 * PS, abs=3 * PS)
    assert params["tau_up_s"] == pytest.approx(60 * PS, rel=0.03)
    assert params["delay_down_s"] == pytest.approx(300 * PS, abs=3 * PS)
    assert params["tau_down_s"] == pytest.approx(90 * PS, rel=0.03)
    for name, area in glitch.items():
        assert params[f"glitch_{name}_vs"] == pytest.approx(area, rel=0.03, abs=0.05 * LSB * PS)


def test_dynamic_parameters_refuse_swapped_steps_and_missing_edges():
    times, values, edges = warm_up(250 * PS, 60 * PS, 250 * PS, 60 * PS, {f"{w}_{c}": 0.0 for c in CARRIES for w in ("up", "down")})
    swapped = dict(edges, up=edges["down"], down=edges["up"])
    with pytest.raises(MeasurementError, match="wrong way"):
        dynamic_parameters(times, values, swapped, PERIOD, LSB)
    del edges["up_8"]
    with pytest.raises(MeasurementError, match="up_8"):
        dynamic_parameters(times, values, edges, PERIOD, LSB)


def block_figures():
    figures = {"r_load_ohm": 50.2, "v_high_v": 1.2, "v_low_v": 0.95}
    for k in range(1, 16):
        figures[f"i_lsb{k}"] = 15.6 + 0.01 * k
        figures[f"g_lsb{k}_ns"] = 10.0
        figures[f"i_seg{k}"] = 250.0 - 0.1 * k
        figures[f"g_seg{k}_ns"] = 200.0 + k
    return figures


def test_static_parameters_currents_and_conductance():
    params = static_parameters(block_figures())
    assert params["avdd_v"] == 1.2 and params["v_ref_v"] == 1.2 and params["r_load_ohm"] == 50.2
    assert params["i_lsb_3"] == pytest.approx(15.63e-6)
    assert params["i_seg_15"] == pytest.approx(248.5e-6)
    assert params["g_lsb_3"] == pytest.approx(1e-8)
    assert params["g_seg_2"] == pytest.approx(2.02e-7)


def test_static_parameters_refuse_missing_and_negative():
    figures = block_figures()
    del figures["g_seg7_ns"]
    with pytest.raises(MeasurementError, match="g_seg7_ns"):
        static_parameters(figures)
    figures = block_figures()
    figures["i_lsb2"] = -1.0
    with pytest.raises(MeasurementError, match="i_lsb2"):
        static_parameters(figures)
    figures = block_figures()
    figures["v_low_v"] = 1.2
    with pytest.raises(MeasurementError):
        static_parameters(figures)


def test_write_params_order_and_missing(tmp_path):
    params = {name: 1.0 for name in ORDER}
    write_params(tmp_path / "a.params", params, ["corner tt"])
    lines = (tmp_path / "a.params").read_text().splitlines()
    assert lines[0] == "# corner tt"
    assert [line.split()[0] for line in lines[1:]] == ORDER
    del params["tau_up_s"]
    with pytest.raises(MeasurementError, match="tau_up_s"):
        write_params(tmp_path / "b.params", params, [])
    params = {name: 1.0 for name in ORDER}
    params["r_load_ohm"] = math.nan
    with pytest.raises(MeasurementError, match="r_load_ohm"):
        write_params(tmp_path / "c.params", params, [])
