import math

import pytest

from analysis.linearity import MeasurementError
from analysis.settling import settling_time


def exponential(tau, start=1.0, stop=10.0, step=0.001):
    times = [k * step for k in range(int(stop / step) + 1)]
    values = [0.0 if t < start else 1 - math.exp(-(t - start) / tau) for t in times]
    return times, values


def test_exponential_known_answer():
    times, values = exponential(0.1)
    assert settling_time(times, values, 1.0, 1.0, 0.01) == pytest.approx(0.1 * math.log(100), rel=2e-3)


def test_twice_the_tau_twice_the_time():
    a = settling_time(*exponential(0.1), 1.0, 1.0, 0.01)
    b = settling_time(*exponential(0.2), 1.0, 1.0, 0.01)
    assert b / a == pytest.approx(2, rel=5e-3)


def test_falling_step_and_overshoot_last_exit():
    times = [k * 0.01 for k in range(1001)]
    values = [1.0 if t < 1 else math.exp(-(t - 1) / 0.2) * math.cos(20 * (t - 1)) for t in times]
    settle = settling_time(times, values, 1.0, 0.0, 0.05)
    # the envelope enters 0.05 at 0.2 ln 20 = 0.6; the last exit is on a peak before that
    assert 0.4 < settle <= 0.61


def test_start_matters():
    times, values = exponential(0.1)
    assert settling_time(times, values, 0.5, 1.0, 0.01) == pytest.approx(0.5 + 0.1 * math.log(100), rel=2e-3)


def test_never_settles_fails():
    times, values = exponential(0.1)
    with pytest.raises(MeasurementError):
        settling_time(times, values, 1.0, 2.0, 0.01)


@pytest.mark.parametrize("times, values", [(None, [0, 1]), ([0, 1], [0]), ([0, 1, 0.5], [0, 1, 1]),
                                           ([0, 1], [0, float("nan")])])
def test_garbled_fails(times, values):
    with pytest.raises(MeasurementError):
        settling_time(times, values, 0.1, 1.0, 0.1)
