# ==============================================================================
# settling.py: settling time of a step
# ==============================================================================
"""Settling time from a waveform: last exit from a band around the final value."""
import math

from analysis.linearity import MeasurementError


def settling_time(times, values, start, final, band):
    """Time from start to the last exit from final +- band.

    The waveform must end inside the band, and must hold samples after start.
    """
    if times is None or values is None:
        raise MeasurementError("waveform: missing")
    times, values = list(times), list(values)
    if len(times) != len(values) or len(times) < 2:
        raise MeasurementError("waveform: times and values differ in length or are too short")
    for x in times + values + [start, final, band]:
        if not isinstance(x, (int, float)) or not math.isfinite(x):
            raise MeasurementError(f"waveform: not a finite number: {x!r}")
    if band <= 0:
        raise MeasurementError("band must be positive")
    if any(b < a for a, b in zip(times, times[1:])):
        raise MeasurementError("waveform: time runs backwards")
    if times[-1] <= start or times[0] > start:
        raise MeasurementError("waveform: does not cover the start")
    if abs(values[-1] - final) > band:
        raise MeasurementError("waveform: never settles within the band")
    last_exit = start
    for index in range(len(times) - 1, 0, -1):
        if times[index] <= start:
            break
        if abs(values[index - 1] - final) > band:
            # interpolate the crossing into the band between samples index-1 and index
            t0, t1 = times[index - 1], times[index]
            v0, v1 = values[index - 1] - final, values[index] - final
            edge = band if v0 > 0 else -band
            fraction = (v0 - edge) / (v0 - v1) if v0 != v1 else 1.0
            last_exit = max(start, t0 + fraction * (t1 - t0))
            break
    return last_exit - start
