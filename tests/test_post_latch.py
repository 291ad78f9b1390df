# ==============================================================================
# test_post_latch.py: setup and hold of the latch bench on known captures
# ==============================================================================
import random

import numpy
import pytest

from analysis import post_latch
from analysis.linearity import MeasurementError
from benches.latch_deck import DRIVERS, EDGES, FIRST_EDGE_NS

PS = 1e-12
NS = 1e-9


def captures(setup_ps, hold_ps, slow_at=None):
    """Events on a 5 ps grid of delta from -150 to +200 ps: new above setup, old below -hold."""
    found = []
    for delta in range(-150, 205, 5):
        if delta >= setup_ps:
            delay = 130 * PS * (1.5 if delta == slow_at else 1.0)
            found.append((delta * PS, -delta * PS, "new", delay))
        elif -delta >= hold_ps:
            found.append((delta * PS, -delta * PS, "old", None))
        else:
            found.append((delta * PS, -delta * PS, "bad", None))
    return found


def test_setup_and_hold_known_answer_in_any_order():
    found = captures(40, 20)
    for order in (found, list(reversed(found)), random.Random(3).sample(found, len(found))):
        setup, hold = post_latch.setup_hold(order)
        assert setup == pytest.approx(40 * PS)
        assert hold == pytest.approx(20 * PS)


def test_negative_hold_and_push_out():
    setup, hold = post_latch.setup_hold(captures(40, -25))
    assert hold == pytest.approx(-25 * PS)
    setup, _ = post_latch.setup_hold(captures(40, 20, slow_at=60))
    assert setup == pytest.approx(65 * PS)


def test_a_grid_that_never_fails_is_refused():
    every_new = [(d * PS, -d * PS, "new", 130 * PS) for d in range(110, 200, 5)]
    with pytest.raises(MeasurementError, match="setup limit"):
        post_latch.setup_hold(every_new)
    with pytest.raises(MeasurementError):
        post_latch.setup_hold([])


def synthetic_wave(setup_ps, hold_ps, clkbuf_ps=70.0, vdd=1.2):
    """The bench's columns for one kind: ck rises clkbuf_ps after each edge, d of driver p at
    edge k crosses at an offset; gp takes the new value when d came setup_ps before ck."""
    times = numpy.arange(0, (FIRST_EDGE_NS + EDGES) * NS, 1 * PS)
    wave = {"time": times}
    ck = numpy.zeros(times.size)
    for k in range(EDGES + 2):
        rise = (FIRST_EDGE_NS + k - 1) * NS + clkbuf_ps * PS
        ck = numpy.where((times >= rise) & (times < rise + 0.45 * NS), vdd, ck)
    wave["ck"] = ck
    for p in range(DRIVERS):
        d = numpy.zeros(times.size)
        gp = numpy.zeros(times.size)
        gn = numpy.ones(times.size)
        for k in range(1, EDGES + 1):
            edge = (FIRST_EDGE_NS + k - 1) * NS
            t_ck = edge + clkbuf_ps * PS
            offset = (-150 + (p * EDGES + k - 1) * 300 / (DRIVERS * EDGES - 1)) * PS
            d = numpy.where(times >= t_ck + offset, k % 2, d)
            before, after = (k - 1) % 2, k % 2
            if -offset >= setup_ps * PS:
                high, low = after, 1 - after
            elif offset >= hold_ps * PS:
                high, low = before, 1 - before
            else:
                high, low = 0.47, 0.49        # metastable: both gates just under mid-rail
            late = times >= t_ck + 130 * PS
            gp = numpy.where(late, high, gp)
            gn = numpy.where(late, low, gn)
        wave[f"dl{p}"] = d * vdd
        wave[f"gpl{p}"] = gp * vdd
        wave[f"gnl{p}"] = gn * vdd
    return wave


def test_events_from_a_waveform():
    wave = synthetic_wave(35, 15)
    setup, hold = post_latch.setup_hold(post_latch.events(wave, 1.2, "l"))
    # a 3.4 ps grid on 1 ps samples: each figure within a step above the true limit, less two samples
    assert 33 * PS <= setup < 39 * PS
    assert 13 * PS <= hold < 19 * PS


def test_missing_file_fails(tmp_path):
    (tmp_path / "run.log").write_text("vdd_v = 1.2\n")
    with pytest.raises(MeasurementError):
        post_latch.main(str(tmp_path))
