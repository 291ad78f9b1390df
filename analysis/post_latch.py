# ==============================================================================
# post_latch.py: setup and hold of the driver latch from the latch bench
# ==============================================================================
"""Setup and hold of the driver latch at its d input (benches/latch.sp).

Each driver p of a kind (l: n=1, m: n=16) toggles d once a cycle; at judged edge k the data
changes from (k - 1) mod 2 to k mod 2 at an offset from the edge that differs for every
driver and cycle. For each such event:

    delta    = t_ck - t_d           d's change (half dvdd) before ck's rise (half avdd)
    outcome  = new    gp = k mod 2, gn its complement, 0.4 ns after ck (setup met)
               old    gp = (k - 1) mod 2 (hold met, the change waits for the next edge)
               bad    neither, or gp and gn both on one side
    delay    = ck to the gp/gn crossing, when gp changes at this edge

setup = the least delta of the unbroken run of events, from the largest delta down, that
capture new with a delay within PUSH_OUT of the reference (the median delay of the events
within REFERENCE_PS of the largest delta); hold = the least (t_d - t_ck) of the unbroken run, from the largest
down, that keep old. Both must end on a failing event inside the grid, or the bench's
offsets did not reach the limit and the figure fails.

Prints latch_setup_ps and latch_hold_ps (worse kind), the same for each kind, clkbuf_ps
(clk port to ck at half supply, first judged edge), and the two referred to the clk port, as
the logic's output delays need them (flow/constraint.sdc):

    port_setup_ps = latch_setup_ps - clkbuf_ps    q settled this long before the clk edge
    port_hold_ps  = clkbuf_ps + latch_hold_ps     q held this long after the clk edge
"""
import os
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from analysis.figures import need, read_figures  # noqa: E402
from analysis.linearity import MeasurementError  # noqa: E402
from analysis.waveform import read_wrdata  # noqa: E402
from benches.latch_deck import DRIVERS, EDGES, FIRST_EDGE_NS  # noqa: E402

NS = 1e-9
PS = 1e-12
JUDGE_AFTER_NS = 0.4
PUSH_OUT = 0.10
REFERENCE_PS = 100.0


def crossings(times, values, level, start, stop, rising):
    """Times in [start, stop] where values cross level in one direction (linear)."""
    times = numpy.asarray(times, dtype=float)
    values = numpy.asarray(values, dtype=float) - level
    above = values >= 0
    change = (above[1:] != above[:-1]) & ((above[1:] if rising else ~above[1:]))
    found = []
    for k in numpy.nonzero(change)[0]:
        t = times[k] + (times[k + 1] - times[k]) * (-values[k]) / (values[k + 1] - values[k])
        if start <= t <= stop:
            found.append(t)
    return found


def level_at(times, values, at):
    return float(numpy.interp(at, times, values))


def events(wave, vdd, kind, clock_start_ns=FIRST_EDGE_NS):
    """(delta, hold, outcome, delay) of every judged capture of one kind, seconds."""
    half = vdd / 2
    times = wave["time"]
    found = []
    for k in range(1, EDGES + 1):
        edge = (clock_start_ns + k - 1) * NS
        ck = crossings(times, wave["ck"], half, edge, edge + 0.4 * NS, True)
        if len(ck) != 1:
            raise MeasurementError(f"edge {k}: {len(ck)} rising ck crossings within 0.4 ns of the clk edge")
        t_ck = ck[0]
        new, old = k % 2, (k - 1) % 2
        for p in range(DRIVERS):
            d = crossings(times, wave[f"d{kind}{p}"], half, edge - 0.5 * NS, edge + 0.5 * NS, bool(new))
            if len(d) != 1:
                raise MeasurementError(f"{kind}{p} edge {k}: {len(d)} d changes in its cycle")
            t_d = d[0]
            judge = t_ck + JUDGE_AFTER_NS * NS
            gp = level_at(times, wave[f"gp{kind}{p}"], judge) > half
            gn = level_at(times, wave[f"gn{kind}{p}"], judge) > half
            before = level_at(times, wave[f"gp{kind}{p}"], t_ck) > half
            if gp == gn:
                outcome = "bad"
            else:
                outcome = "new" if int(gp) == new else "old"
            delay = None
            if gp != before and outcome != "bad":
                gap = numpy.asarray(wave[f"gp{kind}{p}"]) - numpy.asarray(wave[f"gn{kind}{p}"])
                meet = crossings(times, gap, 0.0, t_ck, judge, gp)
                if not meet:
                    outcome = "bad"
                else:
                    delay = meet[0] - t_ck
            found.append((t_ck - t_d, t_d - t_ck, outcome, delay))
    return found


def setup_hold(found):
    """(setup, hold) in seconds from the events of one kind."""
    if not found:
        raise MeasurementError("no captures to judge")
    largest = max(event[0] for event in found)
    reference = [delay for delta, _, outcome, delay in found
                 if outcome == "new" and delay is not None and delta > largest - REFERENCE_PS * PS]
    if not reference:
        raise MeasurementError(f"no capture within {REFERENCE_PS:.0f} ps of the largest setup for the reference delay")
    limit = float(numpy.median(reference)) * (1 + PUSH_OUT)
    setup = None
    for delta, _, outcome, delay in sorted(found, key=lambda event: -event[0]):
        if outcome != "new" or (delay is not None and delay > limit):
            break
        setup = delta
    else:
        raise MeasurementError("every capture met setup: the offsets do not reach the setup limit")
    hold = None
    for _, after, outcome, _ in sorted(found, key=lambda event: -event[1]):
        if outcome != "old":
            break
        hold = after
    else:
        raise MeasurementError("every capture kept the old value: the offsets do not reach the hold limit")
    if setup is None or hold is None:
        raise MeasurementError("the first capture of a side already fails: the offsets do not reach a passing one")
    return setup, hold


def main(folder):
    figures = read_figures(os.path.join(folder, "run.log"))
    vdd, = need(figures, ["vdd_v"], "run.log")
    kinds = "lm"
    names = ["clk", "ck"] + [f"{net}{kind}{p}" for kind in kinds for p in range(DRIVERS) for net in ("d", "gp", "gn")]
    wave = read_wrdata(os.path.join(folder, "latch.dat"), names)
    results = {}
    for kind in kinds:
        results[kind] = setup_hold(events(wave, vdd, kind))
    for kind, label in (("l", "lsb"), ("m", "msb")):
        print(f"latch_setup_{label}_ps = {results[kind][0] / PS:.2f}")
        print(f"latch_hold_{label}_ps = {results[kind][1] / PS:.2f}")
    setup = max(r[0] for r in results.values())
    hold = max(r[1] for r in results.values())
    print(f"latch_setup_ps = {setup / PS:.2f}")
    print(f"latch_hold_ps = {hold / PS:.2f}")
    start, stop = FIRST_EDGE_NS * NS, (FIRST_EDGE_NS + 0.4) * NS
    clk = crossings(wave["time"], wave["clk"], vdd / 2, start, stop, True)
    ck = crossings(wave["time"], wave["ck"], vdd / 2, start, stop, True)
    if len(clk) != 1 or len(ck) != 1:
        raise MeasurementError("first judged edge: no single clk and ck rise")
    clkbuf = ck[0] - clk[0]
    print(f"clkbuf_ps = {clkbuf / PS:.2f}")
    print(f"port_setup_ps = {(setup - clkbuf) / PS:.2f}")
    print(f"port_hold_ps = {(clkbuf + hold) / PS:.2f}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else "."))
    except MeasurementError as error:
        print(f"post_latch: {error}", file=sys.stderr)
        sys.exit(1)
