# ==============================================================================
# glitch.py: glitch impulse of a code transition
# ==============================================================================
"""Glitch impulse against an ideal step placed at the converter's own delay.

The ideal step sits at the latching edge plus the area delay of the full-scale step, so
a plain delay or a first-order settling adds no area and only the glitch is counted.
"""
import numpy

from analysis.linearity import MeasurementError
from analysis.waveform import window_mean

PS = 1e-12


def step_delay(times, values, edge, window, before, after):
    """Delay of an ideal step with the same area as the output over [edge, edge + window].

    A glitch-free linear output then gives zero net area for every step size.
    """
    if after == before:
        raise MeasurementError("step delay: the step has no height")
    mean = window_mean(times, values, edge, edge + window)
    delay = window * (after - mean) / (after - before)
    if not 0 <= delay < window:
        raise MeasurementError(f"step delay: {delay:.4g} s is outside the window")
    return delay


def glitch_impulse(times, values, edge, delay, before, after, lsb, window):
    """Net area (LSB x ps) and peak (LSB) of the output against the ideal step.

    The ideal step goes from before to after at edge + delay; the error is integrated
    over [edge, edge + window].
    """
    if not lsb > 0:
        raise MeasurementError("glitch: the LSB must be positive")
    if not window > delay >= 0:
        raise MeasurementError("glitch: the window must hold the delay")
    times = numpy.asarray(times, dtype=float)
    values = numpy.asarray(values, dtype=float)
    stop = edge + window
    if edge < times[0] or stop > times[-1]:
        raise MeasurementError(f"glitch: window {edge:.4g}..{stop:.4g} outside the waveform")
    step = edge + delay

    # integrate on a grid holding the samples, the window ends and the ideal step
    inside = (times > edge) & (times < stop) & (times != step)
    grid = numpy.sort(numpy.concatenate(([edge, step, stop], times[inside])))
    level = numpy.interp(grid, times, values)
    ideal_left = numpy.where(grid <= step, before, after)
    ideal_right = numpy.where(grid < step, before, after)
    error_left = level - ideal_left
    error_right = level - ideal_right
    area = numpy.sum((error_right[:-1] + error_left[1:]) / 2 * numpy.diff(grid))
    peak = max(numpy.max(numpy.abs(error_left)), numpy.max(numpy.abs(error_right)))
    return area / lsb / PS, peak / lsb
