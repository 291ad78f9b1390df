# ==============================================================================
# nyquist.py: near-Nyquist spectrum and step figures of vout
# ==============================================================================
"""Continuous-output SFDR, lead-in periodicity and the step figures of the warm-up.

An analyser sees the continuous output, not its period means: vout is resampled uniformly
over whole periods and only the first Nyquist zone (bins 1 to count/2) is searched. For a
step latched at edge te, the period-mean error is the mean of vout over [te, te + T] less
the settled level after the step, so a late up step reads negative. It splits as

    error = a d + b d|d|        (d in codes, error in LSB)

where a d is a linear filter and makes no harmonic, and b d|d| makes the odd spurs.
"""
import math
from dataclasses import dataclass

import numpy

from analysis.linearity import MeasurementError
from analysis.model_fit import HOLD_PERIODS, SETTLED_S, settled_levels
from analysis.waveform import window_mean


@dataclass(frozen=True)
class StepResponse:
    edge: float             # latching edge, s
    code_before: int
    code_after: int
    d: int                  # code after less code before
    before: float           # settled levels, V
    after: float
    error: float            # period-mean error, LSB
    midpoint: float         # half-way crossing, s after the edge
    excursion: float        # wrong-way move beyond before, LSB


# ---- inputs ----

def waveform(times, values):
    """times and values as float arrays, checked."""
    if times is None or values is None:
        raise MeasurementError("waveform: missing")
    times = numpy.asarray(times, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if times.ndim != 1 or times.size < 2:
        raise MeasurementError(f"waveform: {times.size} points, too short")
    if values.shape != times.shape:
        raise MeasurementError(f"waveform: {values.size} values for {times.size} times")
    if not (numpy.all(numpy.isfinite(times)) and numpy.all(numpy.isfinite(values))):
        raise MeasurementError("waveform: not finite")
    if numpy.any(numpy.diff(times) < 0):
        raise MeasurementError("waveform: time runs backwards")
    return times, values


def cover(times, start, stop, what):
    if not (math.isfinite(start) and math.isfinite(stop) and stop > start):
        raise MeasurementError(f"{what}: window {start!r}..{stop!r} is not a time span")
    if start < times[0] or stop > times[-1]:
        raise MeasurementError(f"{what}: window {start:.4g}..{stop:.4g} s outside the waveform "
                               f"{times[0]:.4g}..{times[-1]:.4g} s")


def positive(value, what):
    if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
        raise MeasurementError(f"{what} must be a positive number, not {value!r}")


# ---- spectrum ----

def first_zone_sfdr(record, count, signal_bin):
    """SFDR (dBc) of a record spanning count periods, over bins 1 to count // 2."""
    if not (isinstance(signal_bin, (int, numpy.integer)) and 0 < signal_bin < count // 2):
        raise MeasurementError(f"signal bin {signal_bin!r} outside 1..{count // 2 - 1}")
    power = numpy.abs(numpy.fft.rfft(record - record.mean())) ** 2
    zone = power[1:count // 2 + 1]
    signal = zone[signal_bin - 1]
    if not signal > 0:
        raise MeasurementError("record: no signal in its bin")
    spur = numpy.delete(zone, signal_bin - 1).max()
    if spur <= 0:
        return math.inf
    return 10 * math.log10(signal / spur)


def continuous_sfdr(times, values, start, period, count, signal_bin, points=32):
    """SFDR (dBc) of vout resampled at points a period over count periods from start."""
    times, values = waveform(times, values)
    positive(period, "period")
    if not (isinstance(count, (int, numpy.integer)) and count >= 8):
        raise MeasurementError(f"record: {count!r} periods, too short")
    if not (isinstance(points, (int, numpy.integer)) and points >= 2):
        raise MeasurementError(f"record: {points!r} points a period, too few")
    cover(times, start, start + count * period, "record")
    grid = start + numpy.arange(count * points) * (period / points)
    return first_zone_sfdr(numpy.interp(grid, times, values), count, signal_bin)


def staircase_sfdr(codes, signal_bin, points=32):
    """The same spectrum of ideal codes, each held one whole period."""
    if codes is None:
        raise MeasurementError("codes: missing")
    codes = numpy.asarray(list(codes), dtype=float)
    if codes.size < 8:
        raise MeasurementError(f"codes: {codes.size}, too short")
    if not numpy.all(numpy.isfinite(codes)):
        raise MeasurementError("codes: not finite")
    if not (isinstance(points, (int, numpy.integer)) and points >= 1):
        raise MeasurementError(f"codes: {points!r} points a period, too few")
    return first_zone_sfdr(numpy.repeat(codes, points), codes.size, signal_bin)


# ---- periodicity of the lead-in ----

def periodicity_mismatch(times, values, first_start, second_start, period, lsb, points=32):
    """Largest |difference| (LSB) between two periods of vout at the offsets that
    continuous_sfdr samples (period / points apart, the closing edge left out)."""
    times, values = waveform(times, values)
    positive(period, "period")
    positive(lsb, "LSB")
    if not (isinstance(points, (int, numpy.integer)) and points >= 2):
        raise MeasurementError(f"periodicity: {points!r} points a period, too few")
    cover(times, first_start, first_start + period, "first period")
    cover(times, second_start, second_start + period, "second period")
    offsets = numpy.arange(points) * (period / points)
    first = numpy.interp(first_start + offsets, times, values)
    second = numpy.interp(second_start + offsets, times, values)
    return float(numpy.max(numpy.abs(first - second))) / lsb


def require_periodic(mismatch, limit=0.5):
    if not (isinstance(mismatch, (int, float)) and math.isfinite(mismatch)):
        raise MeasurementError(f"periodicity: mismatch {mismatch!r} is not a number, figure withheld")
    if mismatch > limit:
        raise MeasurementError(f"periodicity: lead-in and record differ by {mismatch:.3f} LSB "
                               f"(limit {limit}), figure withheld")


# ---- steps ----

def window(times, values, start, stop):
    """Times and values over [start, stop], the ends interpolated."""
    inside = (times > start) & (times < stop)
    grid = numpy.concatenate(([start], times[inside], [stop]))
    return grid, numpy.interp(grid, times, values)


def step_response(times, values, edge, code_before, code_after, period, lsb):
    d = code_after - code_before
    if d == 0:
        raise MeasurementError(f"step at {edge:.4g} s: code {code_before} to itself")
    cover(times, edge - SETTLED_S, edge + HOLD_PERIODS * period, f"step at {edge:.4g} s")
    before, after = settled_levels(times, values, edge, period)
    height = after - before
    if height * d <= 0 or abs(height) < abs(d) * lsb / 2:
        raise MeasurementError(f"step at {edge:.4g} s ({code_before} to {code_after}): height "
                               f"{height:.4g} V, expected about {d * lsb:.4g}")
    error = (window_mean(times, values, edge, edge + period) - after) / lsb

    # half-way crossing, searched over the two periods the code is held
    grid, level = window(times, values, edge, edge + HOLD_PERIODS * period)
    fraction = (level - before) / height
    reached = numpy.nonzero(fraction >= 0.5)[0]
    if reached.size == 0:
        raise MeasurementError(f"step at {edge:.4g} s: vout never reaches half its step")
    k = reached[0]
    if k == 0:
        raise MeasurementError(f"step at {edge:.4g} s: vout is past half its step at the edge")
    share = (0.5 - fraction[k - 1]) / (fraction[k] - fraction[k - 1])
    midpoint = grid[k - 1] + share * (grid[k] - grid[k - 1]) - edge

    grid, level = window(times, values, edge, edge + period)
    wrong_way = -numpy.sign(height) * (level - before)
    excursion = max(0.0, float(wrong_way.max())) / lsb
    return StepResponse(edge, code_before, code_after, d, before, after, error, midpoint, excursion)


def step_responses(times, values, steps, period, lsb):
    """One StepResponse a step; steps = [(latching edge s, code before, code after)]."""
    times, values = waveform(times, values)
    positive(period, "period")
    positive(lsb, "LSB")
    if not steps:
        raise MeasurementError("steps: none given")
    return [step_response(times, values, edge, before, after, period, lsb) for edge, before, after in steps]


def nonlinear_fit(responses):
    """(a, b) of error = a d + b d|d| by least squares."""
    if not responses:
        raise MeasurementError("step fit: no steps")
    d = numpy.array([step.d for step in responses], dtype=float)
    error = numpy.array([step.error for step in responses], dtype=float)
    if not numpy.all(numpy.isfinite(error)):
        raise MeasurementError("step fit: error not finite")
    for way, sizes in (("up", d[d > 0]), ("down", -d[d < 0])):
        if numpy.unique(sizes).size < 2:
            raise MeasurementError(f"step fit: fewer than two step sizes {way}")
    basis = numpy.column_stack((d, d * numpy.abs(d)))
    (a, b), _, _, _ = numpy.linalg.lstsq(basis, error, rcond=None)
    return float(a), float(b)


def midpoints(responses, what):
    if not responses:
        raise MeasurementError(f"{what}: no steps")
    times = numpy.array([step.midpoint for step in responses], dtype=float)
    if not numpy.all(numpy.isfinite(times)):
        raise MeasurementError(f"{what}: mid-point not finite")
    return times


def midpoint_spread(responses):
    """max - min of the mid-point times (s)."""
    times = midpoints(responses, "mid-point spread")
    if times.size < 2:
        raise MeasurementError("mid-point spread: needs two steps or more")
    return float(times.max() - times.min())


def skew(lsb_steps, msb_steps):
    """Mean mid-point of the MSB-only steps less that of the LSB-only steps (s)."""
    return float(midpoints(msb_steps, "skew, MSB steps").mean() - midpoints(lsb_steps, "skew, LSB steps").mean())
