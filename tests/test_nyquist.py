# ==============================================================================
# test_nyquist.py: near-Nyquist spectrum and step figures on known signals
# ==============================================================================
import math

import numpy
import pytest

from analysis.linearity import MeasurementError
from analysis.nyquist import (StepResponse, continuous_sfdr, midpoint_spread, nonlinear_fit,
                              periodicity_mismatch, require_periodic, skew, staircase_sfdr,
                              step_responses)
from analysis.spectrum import sine_codes

NS = 1e-9
PS = 1e-12
FS = 1e-15
PERIOD = 1 * NS
LSB = 1.5625e-3
START = 5 * NS
COUNT = 64
TONE = 29
DELAY = 270 * PS
TAU = 35 * PS
LADDER = [120, 136, 120, 104, 152, 104, 72, 184, 72, 40, 216, 40, 8, 248, 8]


# ---- synthetic waveforms ----

def staircase(levels, start=START, stop=None):
    """Each level held one period from start, with 1 fs edges ending on the period boundaries."""
    times, values = [], []
    for k, level in enumerate(levels):
        edge = start + k * PERIOD
        times += [edge, edge + PERIOD - FS]
        values += [level, level]
    times.append(start + len(levels) * PERIOD)
    values.append(levels[-1])
    times, values = numpy.array(times), numpy.array(values)
    if stop is not None:
        keep = times <= stop
        times, values = times[keep], values[keep]
    return times, values


def tone(spurs=(), start=START, step=1 * PS):
    """A unit sine at bin TONE of COUNT periods plus spurs = [(bin, dBc)], on a fine grid."""
    times = numpy.arange(start - 2 * NS, start + (COUNT + 2) * PERIOD, step)
    phase = 2 * math.pi * (times - start) / (COUNT * PERIOD)
    values = numpy.sin(TONE * phase + 0.3)
    for spur_bin, level in spurs:
        values += 10 ** (level / 20) * numpy.sin(spur_bin * phase + 1.1)
    return times, values


def steps_record(codes, delay, tau=TAU, bumps=(), start=START):
    """vout of delayed first-order steps, each code held two periods from start.

    delay(before, after) gives each step's delay; bumps = [(step index, offset s, height LSB)]
    add triangles 20 ps wide at the base. Returns (times, values, steps)."""
    times = numpy.arange(start - 2 * NS, start + (2 * len(codes) + 1) * PERIOD, 1 * PS)
    values = numpy.full(times.size, codes[0] * LSB)
    steps = []
    for index in range(1, len(codes)):
        edge = start + 2 * index * PERIOD
        before, after = codes[index - 1], codes[index]
        steps.append((edge, before, after))
        begin = edge + delay(before, after)
        moving = times > begin
        values[moving] += (after - before) * LSB * (1 - numpy.exp(-(times[moving] - begin) / tau))
    for index, offset, height in bumps:
        centre = steps[index][0] + offset
        values += height * LSB * numpy.clip(1 - numpy.abs(times - centre) / (10 * PS), 0, None)
    return times, values, steps


def fixed_delay(before, after):
    return DELAY


# ---- continuous spectrum ----

def test_staircase_of_ideal_codes_matches_its_own_figure():
    codes = sine_codes(COUNT, TONE, 0.3)
    times, values = staircase(numpy.array(codes) * LSB)
    figure = continuous_sfdr(times, values, START, PERIOD, COUNT, TONE)
    assert figure == pytest.approx(staircase_sfdr(codes, TONE), abs=1e-3)
    assert figure == pytest.approx(55.80, abs=0.05)


def test_ideal_codes_known_figures():
    assert staircase_sfdr(sine_codes(COUNT, TONE, 0.3), TONE) == pytest.approx(55.80, abs=0.05)
    assert staircase_sfdr(sine_codes(COUNT, TONE, 0.1), TONE) == pytest.approx(54.80, abs=0.05)


def test_planted_spur_and_its_doubling():
    times, values = tone([(23, -45.0)])
    single = continuous_sfdr(times, values, START, PERIOD, COUNT, TONE)
    assert single == pytest.approx(45.0, abs=0.1)
    times, values = tone([(23, -45.0 + 20 * math.log10(2))])
    double = continuous_sfdr(times, values, START, PERIOD, COUNT, TONE)
    assert single - double == pytest.approx(6.02, abs=0.01)


def test_largest_of_two_spurs_in_either_order():
    times, values = tone([(23, -45.0), (11, -50.0)])
    assert continuous_sfdr(times, values, START, PERIOD, COUNT, TONE) == pytest.approx(45.0, abs=0.1)
    times, values = tone([(23, -50.0), (11, -45.0)])
    assert continuous_sfdr(times, values, START, PERIOD, COUNT, TONE) == pytest.approx(45.0, abs=0.1)


def test_harmonic_above_the_first_zone_is_not_counted():
    times, values = tone([(23, -45.0), (3 * TONE, -30.0)])
    assert continuous_sfdr(times, values, START, PERIOD, COUNT, TONE) == pytest.approx(45.0, abs=0.1)


def test_record_start_is_honoured():
    times, values = tone([(23, -45.0)], start=START + 0.5 * NS)
    assert continuous_sfdr(times, values, START + 0.5 * NS, PERIOD, COUNT, TONE) == pytest.approx(45.0, abs=0.1)


def test_truncated_waveform_fails():
    times, values = staircase(numpy.array(sine_codes(COUNT, TONE, 0.3)) * LSB, stop=START + 63.5 * PERIOD)
    with pytest.raises(MeasurementError):
        continuous_sfdr(times, values, START, PERIOD, COUNT, TONE)
    with pytest.raises(MeasurementError):
        continuous_sfdr(times, values, START - PERIOD, PERIOD, COUNT, TONE)


@pytest.mark.parametrize("times, values", [(None, None), ([], []), ([0.0, 1e-7], [0.0, float("nan")]),
                                           ([0.0, 1e-7], [0.0])])
def test_missing_or_garbled_waveform_fails(times, values):
    with pytest.raises(MeasurementError):
        continuous_sfdr(times, values, 0.0, PERIOD, COUNT, TONE)
    with pytest.raises(MeasurementError):
        periodicity_mismatch(times, values, 0.0, 10 * NS, PERIOD, LSB)


def test_bad_bin_or_no_signal_fails():
    times, values = tone()
    with pytest.raises(MeasurementError):
        continuous_sfdr(times, values, START, PERIOD, COUNT, 32)
    with pytest.raises(MeasurementError):
        continuous_sfdr(times, values, START, PERIOD, COUNT, 0)
    with pytest.raises(MeasurementError):
        continuous_sfdr(times, numpy.zeros(times.size), START, PERIOD, COUNT, TONE)
    with pytest.raises(MeasurementError):
        staircase_sfdr([128] * COUNT, TONE)
    with pytest.raises(MeasurementError):
        staircase_sfdr(None, TONE)


# ---- periodicity ----

def lead_in_levels(change=0.0):
    """The record's last 20 codes, then its 64, in volts; change (LSB) on the lead-in's last period."""
    codes = sine_codes(COUNT, TONE, 0.3)
    levels = numpy.array(codes[-20:] + codes) * LSB
    levels[19] += change * LSB
    return levels


def test_periodic_lead_in_passes_and_a_changed_one_fails():
    for change, passes in ((0.0, True), (0.1, True), (1.0, False), (-1.0, False)):
        times, values = staircase(lead_in_levels(change), start=START - 20 * PERIOD)
        mismatch = periodicity_mismatch(times, values, START - PERIOD, START + (COUNT - 1) * PERIOD, PERIOD, LSB)
        assert mismatch == pytest.approx(abs(change), abs=1e-6)
        if passes:
            require_periodic(mismatch)
        else:
            with pytest.raises(MeasurementError):
                require_periodic(mismatch)


def test_periodicity_of_a_truncated_waveform_fails():
    times, values = staircase(lead_in_levels(), start=START - 20 * PERIOD, stop=START + 63.5 * PERIOD)
    with pytest.raises(MeasurementError):
        periodicity_mismatch(times, values, START - PERIOD, START + (COUNT - 1) * PERIOD, PERIOD, LSB)


@pytest.mark.parametrize("mismatch", [float("nan"), float("inf"), None, 0.51])
def test_require_periodic_withholds(mismatch):
    with pytest.raises(MeasurementError):
        require_periodic(mismatch)


# ---- steps ----

def test_step_error_midpoint_and_levels():
    times, values, steps = steps_record([128, 0, 255, 0], fixed_delay)
    up, down = step_responses(times, values, steps[1:], PERIOD, LSB)
    assert (up.d, down.d) == (255, -255)
    assert up.before == pytest.approx(0.0, abs=1e-9) and up.after == pytest.approx(255 * LSB, rel=1e-6)
    assert up.error == pytest.approx(-255 * (DELAY + TAU) / PERIOD, rel=1e-3)
    assert down.error == pytest.approx(255 * (DELAY + TAU) / PERIOD, rel=1e-3)
    for step in (up, down):
        assert step.midpoint == pytest.approx(DELAY + TAU * math.log(2), abs=0.2 * PS)
        assert step.excursion == pytest.approx(0.0, abs=1e-6)


def test_nonlinear_part_recovered():
    b = 8.3e-5
    slope = -b * PERIOD                     # delay change a code of |d|
    times, values, steps = steps_record(LADDER, lambda before, after: DELAY + slope * abs(after - before))
    fit_a, fit_b = nonlinear_fit(step_responses(times, values, steps, PERIOD, LSB))
    assert fit_a == pytest.approx(-(DELAY + TAU) / PERIOD, rel=0.02)
    assert fit_b == pytest.approx(b, rel=0.02)
    times, values, steps = steps_record(LADDER, lambda before, after: DELAY - slope * abs(after - before))
    _, fit_b = nonlinear_fit(step_responses(times, values, steps, PERIOD, LSB))
    assert fit_b == pytest.approx(-b, rel=0.02)


def test_linear_response_has_no_nonlinear_part():
    times, values, steps = steps_record(LADDER, fixed_delay)
    _, fit_b = nonlinear_fit(step_responses(times, values, steps, PERIOD, LSB))
    assert abs(fit_b * 255 ** 2) < 0.01


def test_fit_needs_two_sizes_each_way():
    times, values, steps = steps_record([0, 255, 0, 16, 0], fixed_delay)
    responses = step_responses(times, values, steps, PERIOD, LSB)
    nonlinear_fit(responses)
    with pytest.raises(MeasurementError):
        nonlinear_fit(responses[:3])
    with pytest.raises(MeasurementError):
        nonlinear_fit([])


def test_wrong_way_excursion_and_its_sign():
    dip = [(0, 200 * PS, -12.0), (1, 200 * PS, 12.0)]
    times, values, steps = steps_record([0, 255, 0], fixed_delay, bumps=dip)
    up, down = step_responses(times, values, steps, PERIOD, LSB)
    assert up.excursion == pytest.approx(12.0, abs=0.01)
    assert down.excursion == pytest.approx(12.0, abs=0.01)
    assert up.midpoint == pytest.approx(DELAY + TAU * math.log(2), abs=0.2 * PS)

    overshoot = [(0, 600 * PS, 12.0), (1, 600 * PS, -12.0)]
    times, values, steps = steps_record([0, 255, 0], fixed_delay, bumps=overshoot)
    up, down = step_responses(times, values, steps, PERIOD, LSB)
    assert up.excursion == 0.0 and down.excursion == 0.0


def test_step_without_height_fails():
    times, values, steps = steps_record([0, 255, 0], fixed_delay)
    with pytest.raises(MeasurementError):
        step_responses(times, values, [(steps[0][0], 0, 255)], PERIOD, 100 * LSB)
    with pytest.raises(MeasurementError):
        step_responses(times, values, [(steps[0][0] + 0.5 * NS, 0, 255)], PERIOD, LSB)
    with pytest.raises(MeasurementError):
        step_responses(times, values, [(steps[0][0], 255, 0)], PERIOD, LSB)


def test_step_outside_the_waveform_fails():
    times, values, steps = steps_record([0, 255, 0], fixed_delay)
    keep = times < steps[-1][0] + 1.5 * NS
    with pytest.raises(MeasurementError):
        step_responses(times[keep], values[keep], steps, PERIOD, LSB)
    with pytest.raises(MeasurementError):
        step_responses(None, None, steps, PERIOD, LSB)
    with pytest.raises(MeasurementError):
        step_responses(times, values, [], PERIOD, LSB)


# ---- mid-point spread and skew ----

def response(midpoint):
    return StepResponse(0.0, 0, 16, 16, 0.0, 16 * LSB, 0.0, midpoint, 0.0)


def test_midpoint_spread_in_any_order():
    for order in ([300, 296, 298], [296, 300, 298], [298, 300, 296]):
        assert midpoint_spread([response(t * PS) for t in order]) == pytest.approx(4 * PS)
    with pytest.raises(MeasurementError):
        midpoint_spread([response(300 * PS)])


def test_skew_sign_follows_the_later_path():
    def msb_late(before, after):
        return DELAY + (5 * PS if before // 16 != after // 16 else 0.0)

    def msb_early(before, after):
        return DELAY - (5 * PS if before // 16 != after // 16 else 0.0)

    for delay, expected in ((msb_late, 5 * PS), (msb_early, -5 * PS)):
        times, values, steps = steps_record([128, 143, 128, 144, 128], delay)
        responses = step_responses(times, values, steps, PERIOD, LSB)
        assert skew(responses[:2], responses[2:]) == pytest.approx(expected, abs=0.2 * PS)
    with pytest.raises(MeasurementError):
        skew([], [response(300 * PS)])
