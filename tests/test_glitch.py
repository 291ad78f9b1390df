import numpy
import pytest

from analysis.glitch import glitch_impulse, step_delay
from analysis.linearity import MeasurementError

NS = 1e-9
LSB = 1e-3


def doublet(times, edge, delay, height, width):
    """A clean 1 LSB step at edge + delay with a +height / -height doublet before it."""
    values = numpy.where(times >= edge + delay, LSB, 0.0)
    first = (times >= edge + delay - width) & (times < edge + delay)
    second = (times >= edge + delay) & (times < edge + delay + width)
    values = values + numpy.where(first, height * LSB, 0.0)
    values = values - numpy.where(second, 0.5 * height * LSB, 0.0)
    return values


def test_clean_step_has_no_area():
    times = numpy.arange(0, 3 * NS, 1e-13)
    values = numpy.where(times >= 1.3 * NS, LSB, 0.0)
    area, peak = glitch_impulse(times, values, 1 * NS, 0.3 * NS, 0.0, LSB, LSB, 1 * NS)
    assert abs(area) < 0.2
    assert peak == pytest.approx(1.0, abs=1e-6)


def test_late_step_counts_its_lag():
    # 50 ps late, 1 LSB: -50 LSB ps
    times = numpy.arange(0, 3 * NS, 1e-13)
    values = numpy.where(times >= 1.35 * NS, LSB, 0.0)
    area, _ = glitch_impulse(times, values, 1 * NS, 0.3 * NS, 0.0, LSB, LSB, 1 * NS)
    assert area == pytest.approx(-50, abs=0.5)


def test_doublet_area_and_peak():
    # +12 LSB for 100 ps, then -6 LSB for 100 ps: net 600 LSB ps, peak 12 LSB
    times = numpy.arange(0, 3 * NS, 1e-13)
    values = doublet(times, 1 * NS, 0.3 * NS, 12, 0.1 * NS)
    area, peak = glitch_impulse(times, values, 1 * NS, 0.3 * NS, 0.0, LSB, LSB, 1 * NS)
    assert area == pytest.approx(600, abs=2)
    assert peak == pytest.approx(12, abs=1e-3)


def test_sign_follows_the_glitch():
    times = numpy.arange(0, 3 * NS, 1e-13)
    values = -doublet(times, 1 * NS, 0.3 * NS, 12, 0.1 * NS)
    area, _ = glitch_impulse(times, values, 1 * NS, 0.3 * NS, 0.0, -LSB, LSB, 1 * NS)
    assert area == pytest.approx(-600, abs=2)


def test_window_outside_the_waveform_fails():
    times = numpy.arange(0, 1.5 * NS, 1e-12)
    with pytest.raises(MeasurementError):
        glitch_impulse(times, numpy.zeros_like(times), 1 * NS, 0.3 * NS, 0.0, LSB, LSB, 1 * NS)


def test_bad_lsb_fails():
    times = numpy.arange(0, 3 * NS, 1e-12)
    with pytest.raises(MeasurementError):
        glitch_impulse(times, numpy.zeros_like(times), 1 * NS, 0.3 * NS, 0.0, LSB, 0.0, 1 * NS)


def test_step_delay_of_a_first_order_step():
    # first order from 0.2 ns: area delay 0.2 + tau, in both directions
    times = numpy.arange(0, 3 * NS, 1e-13)
    rising = numpy.where(times >= 1.2 * NS, 1 - numpy.exp(-(times - 1.2 * NS) / (0.05 * NS)), 0.0)
    assert step_delay(times, rising, 1 * NS, 1 * NS, 0.0, 1.0) == pytest.approx(0.25 * NS, abs=1e-13)
    assert step_delay(times, 1 - rising, 1 * NS, 1 * NS, 1.0, 0.0) == pytest.approx(0.25 * NS, abs=1e-13)


def test_step_delay_outside_the_window_fails():
    times = numpy.arange(0, 3 * NS, 1e-12)
    # an output that never moves has no delay within the window
    with pytest.raises(MeasurementError):
        step_delay(times, numpy.zeros_like(times), 1 * NS, 1 * NS, 0.0, 1.0)
    with pytest.raises(MeasurementError):
        step_delay(times, numpy.zeros_like(times), 1 * NS, 1 * NS, 0.0, 0.0)
