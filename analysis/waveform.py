# ==============================================================================
# waveform.py: read ngspice wrdata files, window means
# ==============================================================================
import numpy

from analysis.linearity import MeasurementError


def read_wrdata(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path, encoding="utf-8") as handle:
            header = handle.readline().split()
            data = numpy.loadtxt(handle, ndmin=2)
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror}") from error
    except ValueError as error:
        raise MeasurementError(f"{path}: unreadable line ({error})") from error
    if not header or data.size == 0:
        raise MeasurementError(f"{path}: empty")
    if data.shape[1] != len(header):
        raise MeasurementError(f"{path}: {data.shape[1]} columns under {len(header)} names")
    if not numpy.all(numpy.isfinite(data)):
        raise MeasurementError(f"{path}: not finite")
    columns = {}
    for name in ["time"] + list(names):
        if name not in header:
            raise MeasurementError(f"{path}: no column {name}")
        columns[name] = data[:, header.index(name)]
    if numpy.any(numpy.diff(columns["time"]) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    return columns


def window_mean(times, values, start, stop):
    """Time average of a piecewise-linear waveform over [start, stop]."""
    times = numpy.asarray(times, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if not stop > start:
        raise MeasurementError("window: stop must follow start")
    if start < times[0] or stop > times[-1]:
        raise MeasurementError(f"window {start:.4g}..{stop:.4g} outside the waveform {times[0]:.4g}..{times[-1]:.4g}")
    inside = (times > start) & (times < stop)
    grid = numpy.concatenate(([start], times[inside], [stop]))
    level = numpy.interp(grid, times, values)
    area = numpy.sum((level[1:] + level[:-1]) / 2 * numpy.diff(grid))
    return area / (stop - start)
