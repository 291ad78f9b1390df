# ==============================================================================
# post_steer.py: clk-to-crossing spread over the slices of the row
# ==============================================================================
"""Spread of clk-port-to-crossing over the 30 slices of dac_steer (benches/steer.sp).

The deck prints cross_<slice>_<direction>_ps for every slice (tl1..tl15, tm1..tm15) and both
directions (fall: gp falls, rise: gp rises). For each direction the spread is the latest
crossing less the earliest; crossing_spread_ps is the larger of the two. The devices and
capacitors of the simulated dac_steer are counted in the run's cells.spice.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from analysis.figures import need, read_figures  # noqa: E402
from analysis.linearity import MeasurementError  # noqa: E402

SLICES = [f"t{kind}{index}" for kind in "lm" for index in range(1, 16)]
DIRECTIONS = ("fall", "rise")


def spreads(figures):
    """(spread per direction, (earliest, latest) slice per direction), in the deck's ps."""
    result = {}
    extremes = {}
    for direction in DIRECTIONS:
        names = [f"cross_{name}_{direction}_ps" for name in SLICES]
        values = need(figures, names, "steer run")
        if min(values) <= 0:
            raise MeasurementError(f"steer run: a {direction} crossing before its clk edge")
        pairs = sorted(zip(values, SLICES))
        result[direction] = pairs[-1][0] - pairs[0][0]
        extremes[direction] = (pairs[0][1], pairs[-1][1])
    return result, extremes


def row_counts(path):
    """Devices and capacitors of the dac_steer subcircuit in a netlist."""
    devices = capacitors = 0
    inside = found = False
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror}") from error
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = [word.lower() for word in words[1:2]] == ["dac_steer"]
            found = found or inside
        elif words[0].lower().startswith(".ends"):
            inside = False
        elif inside and words[0][0] in "xXmM":
            devices += 1
        elif inside and words[0][0] in "cC":
            capacitors += 1
    if not found or not devices:
        raise MeasurementError(f"{path}: no dac_steer with devices")
    return devices, capacitors


def main(folder):
    devices, capacitors = row_counts(os.path.join(folder, "cells.spice"))
    print(f"steer_devices = {devices}")
    print(f"steer_capacitors = {capacitors}")
    figures = read_figures(os.path.join(folder, "run.log"))
    result, extremes = spreads(figures)
    for direction in DIRECTIONS:
        early, late = extremes[direction]
        print(f"crossing_spread_{direction}_ps = {result[direction]:.2f}")
        print(f"# {direction}: earliest {early}, latest {late}")
    print(f"crossing_spread_ps = {max(result.values()):.2f}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else "."))
    except MeasurementError as error:
        print(f"post_steer: {error}", file=sys.stderr)
        sys.exit(1)
