# ==============================================================================
# figures.py: read "name = value" lines of a run log
# ==============================================================================
import math
import re

from analysis.linearity import MeasurementError

LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def read_figures(path):
    """Every "name = number" line of a log; the last one of a name wins."""
    try:
        text = open(path, encoding="utf-8", errors="replace").read()
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror}") from error
    figures = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            continue
        figures[match.group(1)] = value
    return figures


def need(figures, names, where):
    values = []
    for name in names:
        if name not in figures:
            raise MeasurementError(f"{where}: {name} missing")
        if not math.isfinite(figures[name]):
            raise MeasurementError(f"{where}: {name} not finite")
        values.append(figures[name])
    return values
