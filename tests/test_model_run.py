import math

import numpy
import pytest

from analysis import model_run
from analysis.linearity import MeasurementError
from analysis.spectrum import sfdr_dbc, sine_codes

PERIOD_S = 1e-9
UNIT_A = 15.625e-6
R_OHM = 50.0


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return str(tmp_path_factory.mktemp("model"))


@pytest.fixture
def ideal():
    return model_run.read_params(model_run.IDEAL_PARAMS)


def held(codes, cycles):
    return [code for code in codes for _ in range(cycles)]


def settled_weight(delay, tau):
    """Share of the previous level in the period mean after a step (first-order, from the edge)."""
    return (delay + tau * (1 - math.exp(-(PERIOD_S - delay) / tau))) / PERIOD_S


def ideal_vout(code):
    # vout = outn - outp = R (units on - units off) x unit
    return R_OHM * UNIT_A * (2 * code - 255)


# ---- ideal converter ----

def test_ideal_sine_gives_the_sfdr_of_its_codes(folder, ideal):
    sfdr, means = model_run.model_sfdr(model_run.IDEAL_PARAMS, model_run.sine_record(3), model_run.LEAD_IN,
                                       model_run.RECORD, 3, folder, "ideal_sine")
    codes = numpy.array(sine_codes(256, 3, 0.1), dtype=float)
    weight = settled_weight(ideal["delay_up_s"], ideal["tau_up_s"])
    expected = [ideal_vout(x) for x in (1 - weight) * codes + weight * numpy.roll(codes, 1)]
    assert means == pytest.approx(expected, abs=2e-6)
    assert sfdr == pytest.approx(sfdr_dbc(expected, 3), abs=0.01)
    assert 55 < sfdr < 70


def test_doubled_segment_drops_the_sfdr(folder, ideal):
    clean, _ = model_run.model_sfdr(ideal, model_run.sine_record(3), model_run.LEAD_IN, model_run.RECORD, 3,
                                    folder, "clean_sine")
    ideal["i_seg_5"] *= 2
    heavy, _ = model_run.model_sfdr(ideal, model_run.sine_record(3), model_run.LEAD_IN, model_run.RECORD, 3,
                                    folder, "heavy_sine")
    assert heavy < clean - 20


# ---- settling ----

@pytest.mark.parametrize("up, down", [((200e-12, 50e-12), (350e-12, 90e-12)),
                                      ((350e-12, 90e-12), (200e-12, 50e-12))])
def test_step_period_mean_follows_delay_and_tau(folder, ideal, up, down):
    ideal["delay_up_s"], ideal["tau_up_s"] = up
    ideal["delay_down_s"], ideal["tau_down_s"] = down
    codes = held([0, 255, 0], 4)
    wave = model_run.run_record(ideal, codes, folder, "step")
    means = model_run.period_means(wave, 0, len(codes))
    low, high = ideal_vout(0), ideal_vout(255)
    assert means[3] == pytest.approx(low, abs=1e-7)
    assert means[7] == pytest.approx(high, abs=1e-7)
    rise = settled_weight(*up)
    fall = settled_weight(*down)
    assert means[4] == pytest.approx(high - (high - low) * rise, abs=2e-6)
    assert means[8] == pytest.approx(low + (high - low) * fall, abs=2e-6)


@pytest.mark.parametrize("up, down", [(-0.2e-12, 0.1e-12), (0.1e-12, -0.2e-12)])
def test_delay_follows_the_toggled_weight(folder, ideal, up, down):
    ideal["delay_slope_up_s"], ideal["delay_slope_down_s"] = up, down
    ideal["tau_down_s"] = 45e-12
    codes = held([0, 255, 0, 64, 0, 127, 128, 127], 4)
    wave = model_run.run_record(ideal, codes, folder, "size")
    means = model_run.period_means(wave, 0, len(codes))
    # 127 to 128 toggles a segment and 15 LSB units
    for index, old, new, size in ((4, 0, 255, 255), (8, 255, 0, 255), (12, 0, 64, 64), (16, 64, 0, 64),
                                  (24, 127, 128, 31), (28, 128, 127, 31)):
        way = "up" if new > old else "down"
        # the model starts a step on its 1 ps grid
        delay = math.floor((ideal[f"delay_{way}_s"] + ideal[f"delay_slope_{way}_s"] * size) / 1e-12 + 0.5) * 1e-12
        weight = settled_weight(delay, ideal[f"tau_{way}_s"])
        expected = ideal_vout(new) - (ideal_vout(new) - ideal_vout(old)) * weight
        assert means[index] == pytest.approx(expected, abs=2e-6)


@pytest.mark.parametrize("up, down", [(0.1e-12, -0.08e-12), (-0.08e-12, 0.1e-12)])
def test_delay_follows_the_level(folder, ideal, up, down):
    ideal["delay_level_up_s"], ideal["delay_level_down_s"] = up, down
    ideal["delay_slope_up_s"] = -0.05e-12
    codes = held([0, 64, 0, 191, 255, 191], 4)
    wave = model_run.run_record(ideal, codes, folder, "level")
    means = model_run.period_means(wave, 0, len(codes))
    for index, old, new, size in ((4, 0, 64, 64), (8, 64, 0, 64), (12, 0, 191, 191), (16, 191, 255, 64),
                                  (20, 255, 191, 64)):
        way = "up" if new > old else "down"
        level = (old + new) / 2 - 127.5
        delay = (ideal[f"delay_{way}_s"] + ideal[f"delay_slope_{way}_s"] * size
                 + ideal[f"delay_level_{way}_s"] * level)
        delay = math.floor(delay / 1e-12 + 0.5) * 1e-12
        weight = settled_weight(delay, ideal[f"tau_{way}_s"])
        expected = ideal_vout(new) - (ideal_vout(new) - ideal_vout(old)) * weight
        assert means[index] == pytest.approx(expected, abs=2e-6)


PULSES = {"kick_slope_up_s": 0.0, "kick_time_up_s": 150e-12, "kick_width_up_s": 100e-12,
          "kick_slope_down_s": 0.0, "kick_time_down_s": 120e-12, "kick_width_down_s": 60e-12}


@pytest.mark.parametrize("kick_up, kick_down", [(20e-12, 5e-12), (5e-12, 20e-12)])
def test_kick_moves_vout_against_its_step(folder, ideal, kick_up, kick_down):
    codes = held([0, 200, 72], 4)
    plain = model_run.period_means(model_run.run_record(ideal, codes, folder, "kick_plain"), 0, len(codes))
    ideal.update(PULSES)
    ideal["kick_up_s"], ideal["kick_down_s"] = kick_up, kick_down
    ideal["kick_slope_up_s"], ideal["kick_slope_down_s"] = -0.02e-12, 0.03e-12
    wave = model_run.run_record(ideal, codes, folder, "kick")
    shift = numpy.array(model_run.period_means(wave, 0, len(codes))) - numpy.array(plain)
    rise, fall = ideal_vout(200) - ideal_vout(0), ideal_vout(72) - ideal_vout(200)
    area_up, area_down = kick_up - 0.02e-12 * 200, kick_down + 0.03e-12 * 128
    assert shift[4] == pytest.approx(-area_up * rise / PERIOD_S, rel=1e-3)
    assert shift[8] == pytest.approx(-area_down * fall / PERIOD_S, rel=1e-3)
    # period 0 holds the step from the reset code
    assert numpy.delete(shift, [0, 4, 8]) == pytest.approx(0, abs=1e-6)

    # a raised cosine, 2 / width of its area at its peak, and over before the step starts
    for edge, area, change, way in (((5.5 + 4 + 2) * 1e-9, area_up, rise, "up"),
                                    ((5.5 + 8 + 2) * 1e-9, area_down, fall, "down")):
        centre, width = ideal[f"kick_time_{way}_s"], ideal[f"kick_width_{way}_s"]
        old = numpy.interp(edge, wave["time"], wave["vout"])
        at = [numpy.interp(edge + t, wave["time"], wave["vout"]) - old
              for t in (centre - width / 2 - 1e-12, centre - width / 4, centre, centre + width / 2 + 1e-12)]
        assert at[0] == pytest.approx(0, abs=1e-9)
        assert at[1] == pytest.approx(-area / width * change, rel=0.01)
        assert at[2] == pytest.approx(-2 * area / width * change, rel=1e-3)
        assert at[3] == pytest.approx(0, abs=1e-9)


def test_an_ideal_file_may_leave_out_the_level_and_the_pulse(folder, ideal, tmp_path):
    shape = [f"{name}_{way}_s" for name in ("delay_level", "kick_slope", "kick_time", "kick_width")
             for way in ("up", "down")]
    path = tmp_path / "no_shape.params"
    path.write_text("".join(f"{name} {value!r}\n" for name, value in ideal.items() if name not in shape))
    codes = held([0, 200, 72], 4)
    plain = model_run.period_means(model_run.run_record(model_run.IDEAL_PARAMS, codes, folder, "ideal"), 0, len(codes))
    assert model_run.period_means(model_run.run_record(str(path), codes, folder, "no_shape"), 0, len(codes)) == plain


def test_no_change_before_the_delay(folder, ideal):
    codes = held([0, 255], 4)
    wave = model_run.run_record(ideal, codes, folder, "delay")
    edge = (5.5 + 4 + 2) * 1e-9
    before = numpy.interp(edge + ideal["delay_up_s"], wave["time"], wave["vout"])
    after = numpy.interp(edge + ideal["delay_up_s"] + ideal["tau_up_s"], wave["time"], wave["vout"])
    low, high = ideal_vout(0), ideal_vout(255)
    assert before == pytest.approx(low, abs=1e-9)
    assert after == pytest.approx(high - (high - low) / math.e, abs=1e-5)


# ---- static levels ----

def test_output_conductance_levels(folder, ideal):
    ideal["g_lsb_3"] = 2e-7
    ideal["g_seg_7"] = 4e-6
    ideal["i_seg_7"] = 260e-6
    codes = held([117], 4)
    wave = model_run.run_record(ideal, codes, folder, "conductance")
    outp = numpy.interp(12e-9, wave["time"], wave["outp"])
    outn = numpy.interp(12e-9, wave["time"], wave["outn"])
    on = [("lsb", k) for k in range(1, 6)] + [("seg", k) for k in range(1, 8)]
    off = [("lsb", k) for k in range(6, 16)] + [("seg", k) for k in range(8, 16)]
    for node, switches in ((outp, on), (outn, off)):
        offset = sum(ideal[f"i_{kind}_{k}"] - ideal[f"g_{kind}_{k}"] * ideal["v_ref_v"] for kind, k in switches)
        slope = sum(ideal[f"g_{kind}_{k}"] for kind, k in switches)
        assert node == pytest.approx((1.2 - R_OHM * offset) / (1 + R_OHM * slope), abs=1e-9)
    assert numpy.allclose(wave["vout"], wave["outn"] - wave["outp"], rtol=0, atol=2e-9)


# ---- rollover glitch ----

GLITCHES = {"glitch_up_1_vs": 0.5e-12, "glitch_up_8_vs": 2.0e-12, "glitch_up_15_vs": -1.0e-12,
            "glitch_down_1_vs": -0.7e-12, "glitch_down_8_vs": -3.0e-12, "glitch_down_15_vs": 1.5e-12}


def glitch_shift(folder, ideal, codes, name):
    """Period means with the glitch areas, less those without, after the step from the reset code."""
    plain = model_run.period_means(model_run.run_record(ideal, codes, folder, name + "_plain"), 0, len(codes))
    ideal.update(GLITCHES)
    shifted = model_run.period_means(model_run.run_record(ideal, codes, folder, name), 0, len(codes))
    return (numpy.array(shifted) - numpy.array(plain))[1:]


@pytest.mark.parametrize("old, new, area", [
    (127, 128, 2.0e-12), (15, 16, 0.5e-12), (239, 240, -1.0e-12), (63, 64, 0.5e-12 + 1.5e-12 * 3 / 7),
    (128, 127, -3.0e-12), (16, 15, -0.7e-12), (240, 239, 1.5e-12), (176, 175, -3.0e-12 + 4.5e-12 * 3 / 7)])
def test_carry_glitch_area_in_its_period(folder, ideal, old, new, area):
    codes = held([old, new], 3)
    shift = glitch_shift(folder, ideal, codes, f"glitch_{old}_{new}")
    assert shift[2] == pytest.approx(area / PERIOD_S, rel=1e-4)
    assert numpy.delete(shift, 2) == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("old, new", [(126, 127), (128, 129), (112, 128), (144, 128), (0, 255)])
def test_no_glitch_off_a_major_carry(folder, ideal, old, new):
    codes = held([old, new], 3)
    assert glitch_shift(folder, ideal, codes, f"none_{old}_{new}") == pytest.approx(0, abs=1e-9)


# ---- failures ----

def params_text(values, drop=None, extra=""):
    lines = [f"{name} {value!r}" for name, value in values.items() if name != drop]
    return "\n".join(lines) + "\n" + extra


@pytest.mark.parametrize("drop, extra, message", [
    ("tau_down_s", "", "missing parameter tau_down_s"),
    ("g_seg_15", "", "missing parameter g_seg_15"),
    (None, "i_lsb_16 1e-6\n", "unknown parameter i_lsb_16"),
    (None, "r_load_ohm 51\n", "repeated parameter r_load_ohm"),
    ("avdd_v", "avdd_v 1.2V\n", "unreadable value for avdd_v"),
    ("avdd_v", "avdd_v high\n", "unreadable value for avdd_v"),
    ("avdd_v", "avdd_v\n", "unreadable value for avdd_v"),
    ("tau_up_s", "tau_up_s 0\n", "tau_up_s must be positive"),
    ("kick_up_s", "", "missing parameter kick_up_s"),
    ("tau_down_s", "tau_down_s -1e-12\n", "tau_down_s must be positive"),
    ("delay_slope_up_s", "delay_slope_up_s -1e-12\n", "delay_up_s below the 1 ps step .255-code step"),
    ("delay_level_down_s", "delay_level_down_s 2e-12\n", "delay_down_s below the 1 ps step .1-code step at 0.5"),
    ("kick_up_s", "kick_up_s 1e-11\n", "kick_width_up_s below the 1 ps step"),
    ("kick_slope_down_s", "kick_slope_down_s 1e-14\n", "kick_width_down_s below the 1 ps step"),
    ("kick_time_up_s", "", "missing parameter kick_time_up_s"),
])
def test_bad_params_fail(folder, ideal, tmp_path, drop, extra, message):
    path = tmp_path / "bad.params"
    path.write_text(params_text(ideal, drop, extra))
    with pytest.raises(MeasurementError, match=message):
        model_run.run_record(str(path), [128, 0], folder, "bad_params")


def test_a_pulse_before_the_latching_step_fails(folder, ideal, tmp_path):
    ideal.update(PULSES)
    ideal["kick_up_s"], ideal["kick_time_up_s"] = 10e-12, 40e-12
    path = tmp_path / "early.params"
    path.write_text(params_text(ideal))
    with pytest.raises(MeasurementError, match="the up pulse starts within"):
        model_run.run_record(str(path), [128, 0], folder, "early_pulse")


def test_missing_params_file_fails(folder, tmp_path):
    with pytest.raises(MeasurementError, match="cannot open params file"):
        model_run.run_record(str(tmp_path / "none.params"), [128, 0], folder, "no_params")


@pytest.mark.parametrize("codes, message", [
    ([128, 256], "not a code"), ([128, -1], "not a code"), ([128, "12a"], "not a code"),
    ([128, 1.5], "not a code"), ([], "no codes")])
def test_bad_codes_fail(folder, codes, message):
    with pytest.raises(MeasurementError, match=message):
        model_run.run_record(model_run.IDEAL_PARAMS, codes, folder, "bad_codes")


def test_missing_codes_file_fails(folder, tmp_path):
    with pytest.raises(MeasurementError):
        model_run.run_record(model_run.IDEAL_PARAMS, str(tmp_path / "none.codes"), folder, "no_codes")


def test_short_or_garbled_output_fails(folder, tmp_path):
    model_run.run_record(model_run.IDEAL_PARAMS, [128, 0, 255], folder, "output")
    text = open(f"{folder}/output.dat").read().splitlines()
    assert model_run.read_record(f"{folder}/output.dat", 3)["time"].size == len(text) - 1
    damaged = tmp_path / "damaged.dat"
    damaged.write_text("\n".join(text[:-10]) + "\n")
    with pytest.raises(MeasurementError, match="rows"):
        model_run.read_record(str(damaged), 3)
    damaged.write_text("\n".join(text[:1000] + ["1e-9 0.1 x 0.2"] + text[1001:]) + "\n")
    with pytest.raises(MeasurementError):
        model_run.read_record(str(damaged), 3)
