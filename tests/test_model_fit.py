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
# steps about codes 71, 183 and 180, off the ladder's mid-scale
OFF_CENTRE = [7, 10, 13]


class Way:
    """One direction of the model's step: delay linear in the step's size, first order with
    tau, and a raised-cosine wrong-way pulse of area (kick + kick_slope u) x the step."""

    def __init__(self, delay, delay_slope, tau, kick=0.0, kick_slope=0.0, kick_time=210 * PS, kick_width=100 * PS,
                 delay_level=0.0):
        self.delay, self.delay_slope, self.delay_level, self.tau = delay, delay_slope, delay_level, tau
        self.kick, self.kick_slope, self.kick_time, self.kick_width = kick, kick_slope, kick_time, kick_width

    def params(self, way):
        return {f"delay_{way}_s": self.delay, f"delay_slope_{way}_s": self.delay_slope,
                f"delay_level_{way}_s": self.delay_level, f"tau_{way}_s": self.tau,
                f"kick_{way}_s": self.kick, f"kick_slope_{way}_s": self.kick_slope,
                f"kick_time_{way}_s": self.kick_time if self.kick else 0.0,
                f"kick_width_{way}_s": self.kick_width if self.kick else 0.0}

    def area_delay(self, size, level=0.0):
        return (self.delay + self.delay_slope * size + self.delay_level * level + self.tau + self.kick
                + self.kick_slope * size)


class Settling:
    """The model's step, each direction on its own."""

    def __init__(self, up, down):
        self.ways = {"up": up, "down": down}

    def params(self):
        return {**self.ways["up"].params("up"), **self.ways["down"].params("down")}

    def step(self, times, edge, height, size, glitch=0.0, level=0.0):
        """Response to a step of height (V), toggled weight size and level (its codes' mean less
        mid-scale) latched at edge."""
        way = self.ways["up" if height > 0 else "down"]
        start = edge + way.delay + way.delay_slope * size + way.delay_level * level
        decay = numpy.where(times >= start, numpy.exp(-numpy.clip(times - start, 0, None) / way.tau), 1.0)
        moving = times >= start
        phase = (times - edge - way.kick_time) / way.kick_width
        pulse = numpy.where(numpy.abs(phase) < 0.5, (1 + numpy.cos(2 * math.pi * phase)) / way.kick_width, 0.0)
        return (moving * (height * (1 - decay) + glitch / way.tau * decay)
                - (way.kick + way.kick_slope * size) * height * pulse)


def warm_up(settling, glitches=None, codes=WARM_UP):
    """vout of the warm-up, each code held two periods: (times, values, edge of each code)."""
    edges = [FIRST_EDGE + 2 * PERIOD * k for k in range(len(codes))]
    times = numpy.arange(0, edges[-1] + 3 * NS, GRID)
    values = numpy.full(times.size, codes[0] * LSB)
    for k in range(1, len(codes)):
        if codes[k] != codes[k - 1]:
            glitch = (glitches or {}).get(CARRY_STEPS.get(k), 0.0)
            values += settling.step(times, edges[k], (codes[k] - codes[k - 1]) * LSB,
                                    toggled_weight(codes[k - 1], codes[k]), glitch,
                                    (codes[k - 1] + codes[k]) / 2 - 127.5)
    return times, values, edges


def ladder(edges, codes=WARM_UP, indices=LADDER):
    return [(edges[k], codes[k - 1], codes[k]) for k in indices]


def carry_edges(edges):
    return {name: edges[k] for k, name in CARRY_STEPS.items()}


# up about the transistors' step at tt, its pulse's peak 50 ps ahead of the current's own start;
# down narrower and earlier, so that the two cannot pass for each other
PLANTED = Settling(up=Way(262 * PS, -0.04 * PS, 41 * PS, 14 * PS, -0.005 * PS, 209 * PS, 102 * PS),
                   down=Way(285 * PS, -0.03 * PS, 38 * PS, 10 * PS, 0.004 * PS, 185 * PS, 70 * PS))


# ---- one step ----

@pytest.mark.parametrize("tau, width", [(35 * PS, 60 * PS), (70 * PS, 120 * PS)])
def test_step_shape_finds_area_delay_tau_and_pulse(tau, width):
    way = Way(250 * PS, 0, tau, 0.3 * width / 2, 0, 190 * PS, width)
    settling = Settling(up=way, down=way)
    times = numpy.arange(0, 10 * NS, GRID)
    for height in (200 * LSB, -120 * LSB):
        values = settling.step(times, 5 * NS, height, abs(height) / LSB)
        shape = step_shape(times, values, 5 * NS, PERIOD, 0.0, height)
        assert shape.area_delay == pytest.approx(way.area_delay(abs(height) / LSB), abs=0.2 * PS)
        assert shape.tau == pytest.approx(tau, rel=0.01)
        assert shape.peak == pytest.approx(0.3, abs=0.003)
        assert shape.peak_time == pytest.approx(190 * PS, abs=0.2 * PS)
        assert shape.width == pytest.approx(width, rel=0.01)
        assert shape.pulse_area == pytest.approx(way.kick, rel=0.02)


def test_step_shape_finds_the_peak_between_coarse_samples():
    # the transient's own points near the peak are about 10 ps apart
    way = Way(262 * PS, 0, 41 * PS, 14 * PS, 0, 209.3 * PS, 102 * PS)
    fine = numpy.arange(0, 10 * NS, GRID)
    values = Settling(up=way, down=way).step(fine, 5 * NS, 200 * LSB, 200)
    coarse = numpy.arange(0, fine.size, 40)
    shape = step_shape(fine[coarse], values[coarse], 5 * NS, PERIOD, 0.0, 200 * LSB)
    assert shape.peak_time == pytest.approx(209.3 * PS, abs=0.5 * PS)
    assert shape.width == pytest.approx(102 * PS, rel=0.02)
    assert shape.pulse_area == pytest.approx(14 * PS, rel=0.02)


def test_step_shape_without_a_wrong_way_move_has_no_pulse():
    way = Way(250 * PS, 0, 40 * PS)
    times = numpy.arange(0, 10 * NS, GRID)
    values = Settling(up=way, down=way).step(times, 5 * NS, 100 * LSB, 100)
    shape = step_shape(times, values, 5 * NS, PERIOD, 0.0, 100 * LSB)
    assert shape.peak == 0.0 and shape.pulse_area == 0.0


# ---- the ladder ----

def expect_settling(params, settling):
    for name, value in settling.params().items():
        if "slope" in name:
            assert params[name] == pytest.approx(value, abs=0.002 * PS), name
        elif "level" in name:
            assert params[name] == pytest.approx(value, abs=0.004 * PS), name
        elif name.startswith("kick_width"):
            assert params[name] == pytest.approx(value, rel=0.02), name
        else:
            assert params[name] == pytest.approx(value, abs=0.3 * PS), name


def test_a_planted_size_dependence_is_recovered():
    times, values, edges = warm_up(PLANTED)
    params = settling_parameters(times, values, ladder(edges), PERIOD, LSB)
    expect_settling(params, PLANTED)


@pytest.mark.parametrize("first, second", [
    (Way(270 * PS, -0.08 * PS, 30 * PS, 15 * PS, -0.01 * PS, 200 * PS, 90 * PS),
     Way(300 * PS, 0.0, 45 * PS, 5 * PS, 0.005 * PS, 160 * PS, 50 * PS)),
    (Way(300 * PS, 0.0, 45 * PS, 5 * PS, 0.005 * PS, 160 * PS, 50 * PS),
     Way(270 * PS, -0.08 * PS, 30 * PS, 15 * PS, -0.01 * PS, 200 * PS, 90 * PS))])
def test_up_and_down_stay_apart_in_both_orders(first, second):
    settling = Settling(up=first, down=second)
    times, values, edges = warm_up(settling)
    expect_settling(settling_parameters(times, values, ladder(edges), PERIOD, LSB), settling)


def test_no_size_dependence_gives_flat_slopes():
    way = Way(268 * PS, 0, 35 * PS, 14 * PS, 0, 205 * PS, 100 * PS)
    flat = Settling(up=way, down=way)
    times, values, edges = warm_up(flat)
    expect_settling(settling_parameters(times, values, ladder(edges), PERIOD, LSB), flat)


def test_no_pulse_gives_zero_pulse_parameters():
    plain = Settling(up=Way(268 * PS, -0.02 * PS, 35 * PS), down=Way(275 * PS, 0, 40 * PS))
    times, values, edges = warm_up(plain)
    params = settling_parameters(times, values, ladder(edges), PERIOD, LSB)
    expect_settling(params, plain)
    for way in ("up", "down"):
        for name in ("kick", "kick_slope", "kick_time", "kick_width"):
            assert params[f"{name}_{way}_s"] == 0.0


def test_the_period_mean_error_of_the_fit_follows_the_planted_one():
    # the model's area delay sets its period-mean error, -d A(|d|) / T
    times, values, edges = warm_up(PLANTED)
    params = settling_parameters(times, values, ladder(edges), PERIOD, LSB)
    for way, planted in PLANTED.ways.items():
        for size in (1, 16, 128, 255):
            assert model_area_delay(params, way, size) == pytest.approx(planted.area_delay(size), abs=0.3 * PS)


def test_a_pulse_shrinking_with_the_step_is_told_from_a_later_step():
    # a smaller pulse on the large steps and an earlier step give the same area delay; the
    # fit must put the size dependence in the pulse, where the transistors have it
    shrinking = Settling(up=Way(262 * PS, 0, 41 * PS, 16 * PS, -0.012 * PS, 209 * PS, 102 * PS),
                         down=Way(262 * PS, 0, 41 * PS, 16 * PS, -0.012 * PS, 209 * PS, 102 * PS))
    times, values, edges = warm_up(shrinking)
    params = settling_parameters(times, values, ladder(edges), PERIOD, LSB)
    for way in ("up", "down"):
        assert params[f"kick_slope_{way}_s"] == pytest.approx(-0.012 * PS, abs=0.002 * PS)
        assert params[f"delay_slope_{way}_s"] == pytest.approx(0, abs=0.002 * PS)


@pytest.mark.parametrize("up, down", [(0.06 * PS, -0.04 * PS), (-0.04 * PS, 0.06 * PS)])
def test_a_level_dependence_is_recovered_from_the_off_centre_steps(up, down):
    leveled = Settling(up=Way(262 * PS, -0.04 * PS, 41 * PS, 14 * PS, -0.005 * PS, 209 * PS, 102 * PS, up),
                       down=Way(265 * PS, -0.05 * PS, 41 * PS, 14 * PS, -0.004 * PS, 209 * PS, 102 * PS, down))
    times, values, edges = warm_up(leveled)
    params = settling_parameters(times, values, ladder(edges, indices=OFF_CENTRE + list(LADDER)), PERIOD, LSB)
    expect_settling(params, leveled)


def test_steps_about_one_level_give_no_level_dependence():
    leveled = Settling(up=Way(262 * PS, -0.04 * PS, 41 * PS, delay_level=0.06 * PS), down=Way(265 * PS, 0, 41 * PS))
    times, values, edges = warm_up(leveled)
    centred = [step for step in ladder(edges) if step[1] + step[2] == 256]
    params = settling_parameters(times, values, centred, PERIOD, LSB)
    assert params["delay_level_up_s"] == 0.0 and params["delay_level_down_s"] == 0.0
    assert params["delay_slope_up_s"] == pytest.approx(-0.04 * PS, abs=0.002 * PS)


class LateSmallSteps(Settling):
    """PLANTED, with steps of 32 codes or fewer 8 ps later than its line."""

    def step(self, times, edge, height, size, glitch=0.0, level=0.0):
        return super().step(times, edge + (8 * PS if size <= 32 else 0.0), height, size, glitch, level)


def test_the_line_follows_the_large_steps():
    # a time error on a step of u codes weighs u in its period-mean error, so the 16- and
    # 32-code steps move the line little (an unweighted one misses by more than 1 ps)
    times, values, edges = warm_up(LateSmallSteps(PLANTED.ways["up"], PLANTED.ways["down"]))
    params = settling_parameters(times, values, ladder(edges), PERIOD, LSB)
    for way, planted in PLANTED.ways.items():
        for size in (176, 240):
            assert model_area_delay(params, way, size) == pytest.approx(planted.area_delay(size), abs=0.8 * PS)


def test_a_slope_of_the_wrong_sign_is_told_apart():
    rising = Settling(up=Way(250 * PS, 0.05 * PS, 35 * PS, 14 * PS, 0.01 * PS, 190 * PS, 80 * PS),
                      down=Way(290 * PS, -0.05 * PS, 35 * PS, 14 * PS, -0.01 * PS, 190 * PS, 80 * PS))
    times, values, edges = warm_up(rising)
    params = settling_parameters(times, values, ladder(edges), PERIOD, LSB)
    assert params["delay_slope_up_s"] == pytest.approx(0.05 * PS, abs=0.002 * PS)
    assert params["delay_slope_down_s"] == pytest.approx(-0.05 * PS, abs=0.002 * PS)
    assert params["kick_slope_up_s"] == pytest.approx(0.01 * PS, abs=0.002 * PS)
    assert params["kick_slope_down_s"] == pytest.approx(-0.01 * PS, abs=0.002 * PS)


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


class PulseOnTheLargeStepsAlone(Settling):
    """PLANTED, with no pulse on the steps of 48 codes or fewer."""

    def step(self, times, edge, height, size, glitch=0.0, level=0.0):
        values = super().step(times, edge, height, size, glitch, level)
        if size > 48:
            return values
        way = self.ways["up" if height > 0 else "down"]
        phase = (times - edge - way.kick_time) / way.kick_width
        pulse = numpy.where(numpy.abs(phase) < 0.5, (1 + numpy.cos(2 * math.pi * phase)) / way.kick_width, 0.0)
        return values + (way.kick + way.kick_slope * size) * height * pulse


def test_steps_that_disagree_on_the_pulse_fail():
    times, values, edges = warm_up(PulseOnTheLargeStepsAlone(PLANTED.ways["up"], PLANTED.ways["down"]))
    with pytest.raises(MeasurementError, match="move the wrong way first"):
        settling_parameters(times, values, ladder(edges), PERIOD, LSB)


def test_a_pulse_that_starts_before_the_edge_fails():
    # 100 ps wide about 40 ps: the edge is not where the pulse starts, so the steps are misplaced
    early = Way(262 * PS, -0.04 * PS, 41 * PS, 14 * PS, 0, 40 * PS, 100 * PS)
    times, values, edges = warm_up(Settling(up=early, down=PLANTED.ways["down"]))
    with pytest.raises(MeasurementError, match="up pulse .* does not start after"):
        settling_parameters(times, values, ladder(edges), PERIOD, LSB)


# ---- carries ----

def test_carry_glitch_area_and_sign_both_ways():
    times = numpy.arange(0, 10 * NS, GRID)
    area_delay = model_area_delay(PLANTED.params(), "up", 31)
    for area in (100 * LSB * PS, -40 * LSB * PS):
        values = 15 * LSB + PLANTED.step(times, 5 * NS, LSB, 31, area)
        assert carry_glitch(times, values, 5 * NS, PERIOD, area_delay) == pytest.approx(area, rel=0.01)


@pytest.mark.parametrize("settling", [PLANTED, Settling(
    up=Way(262 * PS, -0.04 * PS, 41 * PS, 14 * PS, -0.005 * PS, 209 * PS, 102 * PS, 0.06 * PS),
    down=Way(265 * PS, -0.05 * PS, 41 * PS, 14 * PS, -0.004 * PS, 209 * PS, 102 * PS, -0.04 * PS))])
def test_dynamic_parameters_measure_carries_against_the_one_code_step(settling):
    # each carry against the model's own step of a segment and 15 units at its level
    glitches = {f"{way}_{c}": (c if way == "up" else -2 * c) * 10 * LSB * PS for c in CARRIES for way in ("up", "down")}
    times, values, edges = warm_up(settling, glitches)
    params = dynamic_parameters(times, values, carry_edges(edges), PERIOD, LSB,
                                ladder(edges, indices=OFF_CENTRE + list(LADDER)))
    expect_settling(params, settling)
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
