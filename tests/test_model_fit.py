# ==============================================================================
# test_model_fit.py: the model's fit on signals with a known answer
# ==============================================================================
import math

import numpy
import pytest

from analysis.linearity import MeasurementError
from analysis.model_fit import (CARRIES, ORDER, carry_glitch, dynamic_parameters, model_area_delay,
                                settling_parameters, static_parameters, step_shape, toggled_weight, write_params)

NS = 1e-9
PS = 1e-12
PERIOD = 1 * NS
LSB = 1.5625e-3
GRID = 0.25 * PS
FIRST_EDGE = 5 * NS

# the sfdr bench's warm-up: full-scale steps and carries, then the ladder
WARM_UP = [128, 0, 255, 0, 15, 16, 15, 127, 128, 127, 239, 240, 239,
           120, 136, 120, 104, 152, 104, 72, 184, 72, 40, 216, 40, 8, 248, 8]
CARRY_STEPS = {5: "up_1", 6: "down_1", 8: "up_8", 9: "down_8", 11: "up_15", 12: "down_15"}
LADDER = range(14, 28)


class Settling:
    """The model's step: delayed first order with a wrong-way pulse, the delay linear in the
    step's size, each direction on its own."""

    def __init__(self, up, down):
        self.ways = {"up": up, "down": down}

    def params(self):
        values = {}
        for way, (delay, delay_slope, tau, kick) in self.ways.items():
            values.update({f"delay_{way}_s": delay, f"delay_slope_{way}_s": delay_slope, f"tau_{way}_s": tau,
                           f"kick_{way}_s": kick})
        return values

    def step(self, times, edge, height, size, glitch=0.0):
        """Response to a step of height (V) and size (codes) latched at edge."""
        delay, delay_slope, tau, kick = self.ways["up" if height > 0 else "down"]
        start = edge + delay + delay_slope * size
        decay = numpy.where(times >= start, numpy.exp(-numpy.clip(times - start, 0, None) / tau), 1.0)
        moving = times >= start
        return moving * (height * (1 - decay) + (glitch - kick * height) / tau * decay)


def warm_up(settling, glitches=None, codes=WARM_UP):
    """vout of the warm-up, each code held two periods: (times, values, edge of each code)."""
    edges = [FIRST_EDGE + 2 * PERIOD * k for k in range(len(codes))]
    times = numpy.arange(0, edges[-1] + 3 * NS, GRID)
    values = numpy.full(times.size, codes[0] * LSB)
    for k in range(1, len(codes)):
        if codes[k] != codes[k - 1]:
            glitch = (glitches or {}).get(CARRY_STEPS.get(k), 0.0)
            values += settling.step(times, edges[k], (codes[k] - codes[k - 1]) * LSB, abs(codes[k] - codes[k - 1]),
                                    glitch)
    return times, values, edges


def ladder(edges, codes=WARM_UP, indices=LADDER):
    return [(edges[k], codes[k - 1], codes[k]) for k in indices]


def carry_edges(edges):
    return {name: edges[k] for k, name in CARRY_STEPS.items()}


PLANTED = Settling(up=(270 * PS, -0.06 * PS, 33 * PS, 14 * PS), down=(285 * PS, -0.03 * PS, 38 * PS, 10 * PS))


# ---- one step ----

@pytest.mark.parametrize("tau", [35 * PS, 70 * PS])
def test_step_shape_finds_area_delay_tau_and_excursion(tau):
    settling = Settling(up=(250 * PS, 0, tau, 0.4 * tau), down=(250 * PS, 0, tau, 0.4 * tau))
    times = numpy.arange(0, 10 * NS, GRID)
    for height in (200 * LSB, -120 * LSB):
        values = settling.step(times, 5 * NS, height, abs(height) / LSB)
        area_delay, fitted_tau, excursion = step_shape(times, values, 5 * NS, PERIOD, 0.0, height)
        assert area_delay == pytest.approx(250 * PS + 1.4 * tau, abs=0.2 * PS)
        assert fitted_tau == pytest.approx(tau, rel=0.01)
        assert excursion == pytest.approx(0.4, abs=0.01)


def test_step_shape_without_a_wrong_way_move_has_no_excursion():
    settling = Settling(up=(250 * PS, 0, 40 * PS, 0), down=(250 * PS, 0, 40 * PS, 0))
    times = numpy.arange(0, 10 * NS, GRID)
    values = settling.step(times, 5 * NS, 100 * LSB, 100)
    assert step_shape(times, values, 5 * NS, PERIOD, 0.0, 100 * LSB)[2] == 0.0


# ---- the ladder ----

def expect_settling(params, settling):
    for name, value in settling.params().items():
        if "slope" in name:
            assert params[name] == pytest.approx(value, abs=0.002 * PS), name
        elif name.startswith("kick"):
            assert params[name] == pytest.approx(value, abs=0.3 * PS), name
        else:
            assert params[name] == pytest.approx(value, abs=0.3 * PS), name


def test_a_planted_size_dependence_is_recovered():
    times, values, edges = warm_up(PLANTED)
    params = settling_parameters(times, values, ladder(edges), PERIOD, LSB)
    expect_settling(params, PLANTED)


@pytest.mark.parametrize("first, second", [
    ((270 * PS, -0.08 * PS, 30 * PS, 15 * PS), (300 * PS, 0.0, 45 * PS, 5 * PS)),
    ((300 * PS, 0.0, 45 * PS, 5 * PS), (270 * PS, -0.08 * PS, 30 * PS, 15 * PS))])
def test_up_and_down_stay_apart_in_both_orders(first, second):
    settling = Settling(up=first, down=second)
    times, values, edges = warm_up(settling)
    expect_settling(settling_parameters(times, values, ladder(edges), PERIOD, LSB), settling)


def test_no_size_dependence_gives_flat_slopes():
    flat = Settling(up=(268 * PS, 0, 35 * PS, 14 * PS), down=(268 * PS, 0, 35 * PS, 14 * PS))
    times, values, edges = warm_up(flat)
    expect_settling(settling_parameters(times, values, ladder(edges), PERIOD, LSB), flat)


def test_the_period_mean_error_of_the_fit_follows_the_planted_one():
    # the model's area delay sets its period-mean error, -d A(|d|) / T
    times, values, edges = warm_up(PLANTED)
    params = settling_parameters(times, values, ladder(edges), PERIOD, LSB)
    for way, (delay, delay_slope, tau, kick) in PLANTED.ways.items():
        for size in (1, 16, 128, 255):
            planted = delay + delay_slope * size + tau + kick
            assert model_area_delay(params, way, size) == pytest.approx(planted, abs=0.3 * PS)


class LateSmallSteps(Settling):
    """PLANTED, with steps of 32 codes or fewer 8 ps later than its line."""

    def step(self, times, edge, height, size, glitch=0.0):
        return super().step(times, edge + (8 * PS if size <= 32 else 0.0), height, size, glitch)


def test_the_line_follows_the_large_steps():
    # a time error on a step of u codes weighs u in its period-mean error, so the 16- and
    # 32-code steps move the line little (an unweighted one misses by more than 1 ps)
    times, values, edges = warm_up(LateSmallSteps(PLANTED.ways["up"], PLANTED.ways["down"]))
    params = settling_parameters(times, values, ladder(edges), PERIOD, LSB)
    for way, (delay, delay_slope, tau, kick) in PLANTED.ways.items():
        for size in (176, 240):
            planted = delay + delay_slope * size + tau + kick
            assert model_area_delay(params, way, size) == pytest.approx(planted, abs=0.8 * PS)


def test_a_slope_of_the_wrong_sign_is_told_apart():
    rising = Settling(up=(250 * PS, 0.05 * PS, 35 * PS, 14 * PS), down=(290 * PS, -0.05 * PS, 35 * PS, 14 * PS))
    times, values, edges = warm_up(rising)
    params = settling_parameters(times, values, ladder(edges), PERIOD, LSB)
    assert params["delay_slope_up_s"] == pytest.approx(0.05 * PS, abs=0.002 * PS)
    assert params["delay_slope_down_s"] == pytest.approx(-0.05 * PS, abs=0.002 * PS)


def test_toggled_weight_counts_segments_and_units():
    assert toggled_weight(120, 136) == 16
    assert toggled_weight(136, 120) == 16
    assert toggled_weight(15, 16) == 31
    assert toggled_weight(209, 78) == 9 * 16 + 13
    assert toggled_weight(0, 255) == 255


def test_a_swapped_step_fails():
    times, values, edges = warm_up(PLANTED)
    steps = ladder(edges)
    edge, old, new = steps[3]
    steps[3] = (edge, new, old)
    with pytest.raises(MeasurementError, match="height"):
        settling_parameters(times, values, steps, PERIOD, LSB)


def test_an_inverted_output_fails():
    times, values, edges = warm_up(PLANTED)
    with pytest.raises(MeasurementError, match="height"):
        settling_parameters(times, -values, ladder(edges), PERIOD, LSB)


def test_steps_one_place_early_fail():
    times, values, edges = warm_up(PLANTED)
    steps = [(edges[k - 1], WARM_UP[k - 1], WARM_UP[k]) for k in LADDER]
    with pytest.raises(MeasurementError, match="height"):
        settling_parameters(times, values, steps, PERIOD, LSB)


def test_a_flat_step_fails():
    codes = list(WARM_UP)
    codes[17] = codes[16]
    times, values, edges = warm_up(PLANTED, codes=codes)
    with pytest.raises(MeasurementError, match="height"):
        settling_parameters(times, values, ladder(edges), PERIOD, LSB)
    with pytest.raises(MeasurementError, match="no step"):
        settling_parameters(times, values, ladder(edges, codes), PERIOD, LSB)


def test_a_direction_of_one_size_fails():
    times, values, edges = warm_up(PLANTED)
    only_16_up = [step for step in ladder(edges) if step[2] < step[1] or step[2] - step[1] == 16]
    with pytest.raises(MeasurementError, match="up steps of 1 sizes"):
        settling_parameters(times, values, only_16_up, PERIOD, LSB)
    with pytest.raises(MeasurementError, match="ladder"):
        settling_parameters(times, values, [], PERIOD, LSB)


# ---- carries ----

def test_carry_glitch_area_and_sign_both_ways():
    times = numpy.arange(0, 10 * NS, GRID)
    area_delay = model_area_delay(PLANTED.params(), "up", 1)
    for area in (100 * LSB * PS, -40 * LSB * PS):
        values = 15 * LSB + PLANTED.step(times, 5 * NS, LSB, 1, area)
        assert carry_glitch(times, values, 5 * NS, PERIOD, area_delay) == pytest.approx(area, rel=0.01)


def test_dynamic_parameters_measure_carries_against_the_one_code_step():
    glitches = {f"{way}_{c}": (c if way == "up" else -2 * c) * 10 * LSB * PS for c in CARRIES for way in ("up", "down")}
    times, values, edges = warm_up(PLANTED, glitches)
    params = dynamic_parameters(times, values, carry_edges(edges), PERIOD, LSB, ladder(edges))
    expect_settling(params, PLANTED)
    for name, area in glitches.items():
        assert params[f"glitch_{name}_vs"] == pytest.approx(area, rel=0.01, abs=0.3 * LSB * PS)


def test_dynamic_parameters_refuse_a_missing_carry():
    times, values, edges = warm_up(PLANTED)
    carries = carry_edges(edges)
    del carries["down_8"]
    with pytest.raises(MeasurementError, match="down_8"):
        dynamic_parameters(times, values, carries, PERIOD, LSB, ladder(edges))


# ---- static parameters ----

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


# ---- parameter file ----

def test_write_params_order_and_missing(tmp_path):
    params = {name: 1.0 for name in ORDER}
    write_params(tmp_path / "a.params", params, ["corner tt"])
    lines = (tmp_path / "a.params").read_text().splitlines()
    assert lines[0] == "# corner tt"
    assert [line.split()[0] for line in lines[1:]] == ORDER
    del params["kick_down_s"]
    with pytest.raises(MeasurementError, match="kick_down_s"):
        write_params(tmp_path / "b.params", params, [])
    params = {name: 1.0 for name in ORDER}
    params["r_load_ohm"] = math.nan
    with pytest.raises(MeasurementError, match="r_load_ohm"):
        write_params(tmp_path / "c.params", params, [])
