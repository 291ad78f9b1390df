# ==============================================================================
# model_fit.py: parameters of the real-number model from the sfdr bench's runs
# ==============================================================================
"""Fits model/dac_model.sv to the circuit at one corner.

Static parameters come from the block run (benches/model_blocks.py): each LSB unit's and
segment's current with outp at avdd, its fall when outp is 0.25 V lower, and the load's
resistance.

    i_k  = current at v_ref (avdd)
    g_k  = (I_k(v_ref) - I_k(v_ref - step)) / step        output conductance, S

Dynamic parameters come from the whole-chain record's warm-up, each code held two periods.
For a step latched at edge te, with settled levels before (last 0.3 ns before te) and after
(last 0.3 ns of the two periods), and its output s(t) normalised from 0 to 1:

    A     = area delay: ideal step time with the output's area over [te, te + 2 T]
    tau   = (t90 - t10) / ln 9, from the 10 % and 90 % crossings after te
    P     = -min s(t) before the 50 % crossing, the wrong-way peak per unit of step
    tp    = time of that peak after te (vertex of a parabola through the samples within 15 ps)
    th    = time after te at which s(t) falls through -P / 2 on the way to the peak

The model's step of toggled weight u (16 a segment and 1 an LSB unit that change, |d| when
every switch moves one way) about level m (the mean of its two codes less 127.5) starts at
te + delay + delay_slope u + delay_level m and settles first order with tau. The switches'
overlap charge throws vout the wrong way earlier, while their gates move: a raised-cosine
pulse of width W centred at te + kick_time, of area (kick + kick_slope u) x the step. Its peak
is 2 / W of its area and its half-way point on the leading side is W / 4 ahead of the peak,
so each step gives

    W = 4 (tp - th),    K = P W / 2 (the pulse's area per unit of step)

and the model's area delay is delay + delay_slope u + delay_level m + tau + kick + kick_slope u.
The warm-up's steps (the ladder's u from 16 to 240 about mid-scale, both directions, and the
steps of 112 to 120 codes about codes 70 and 180) give, for each direction on its own,

    tau                                    = mean of the steps' tau
    kick_time, kick_width                  = means of tp and W
    kick + kick_slope u                    = line through K
    delay + delay_slope u + delay_level m  = plane through A - tau - K

Means, line and plane are weighted by u squared: a time error x on a step of u codes makes a
period-mean error of u x / T, and that error sets the spurs. Steps that span less than
LEVEL_SPAN codes of level give a line in u and delay_level 0. A direction whose steps show no
wrong-way peak of NO_PULSE or more gets no pulse (all four pulse parameters 0); one whose
steps disagree on it is refused. A carry's glitch is its net area against an ideal step at the
model's own area delay of the same carry (a segment and 15 units about code 16c - 0.5) in the
same direction (analysis/glitch.py), the area that the model's step does not already hold.
Everything is in volts of vout = outn - outp.
"""
import math
from dataclasses import dataclass

import numpy

from analysis.figures import need
from analysis.glitch import glitch_impulse, step_delay
from analysis.linearity import MeasurementError
from analysis.waveform import window_mean

SEGMENTS = 15
UNITS_PER_SEGMENT = 16
SETTLED_S = 0.3e-9          # a level is the mean of the last 0.3 ns before its next change
HOLD_PERIODS = 2            # each warm-up code is held two periods
CARRIES = (1, 8, 15)        # carry c: 16c - 1 <-> 16c
FULL_SCALE = 255
HEIGHT_TOLERANCE = 0.05     # a step's settled height against its codes, besides one LSB
LADDER_SIZES = 2            # sizes a direction needs for its slope
PEAK_SPAN_S = 15e-12        # samples this near the lowest one place the wrong-way peak
NO_PULSE = 0.005            # wrong-way peak, per unit of step, below which a step has no pulse
LEVEL_SPAN = 64             # codes of level that the steps must span for the delay's level slope
MID_SCALE = 127.5
PS = 1e-12


# ---- static parameters ----

def static_parameters(figures, where="block run"):
    """Model parameters from the block run's printed figures (currents in uA)."""
    r_load, v_high, v_low = need(figures, ["r_load_ohm", "v_high_v", "v_low_v"], where)
    if not r_load > 0:
        raise MeasurementError(f"{where}: load resistance {r_load} is not positive")
    if not v_high > v_low:
        raise MeasurementError(f"{where}: the two output voltages are not apart ({v_high}, {v_low})")
    params = {"avdd_v": v_high, "r_load_ohm": r_load, "v_ref_v": v_high}
    for kind in ("lsb", "seg"):
        currents = need(figures, [f"i_{kind}{k}" for k in range(1, SEGMENTS + 1)], where)
        conductances = need(figures, [f"g_{kind}{k}_ns" for k in range(1, SEGMENTS + 1)], where)
        for k, (current, conductance) in enumerate(zip(currents, conductances), start=1):
            if not current > 0:
                raise MeasurementError(f"{where}: i_{kind}{k} is not positive")
            params[f"i_{kind}_{k}"] = current * 1e-6
            params[f"g_{kind}_{k}"] = conductance * 1e-9
    return params


# ---- dynamic parameters ----

def settled_levels(times, values, edge, period):
    """(before, after) of a step latched at edge, held HOLD_PERIODS periods."""
    before = window_mean(times, values, edge - SETTLED_S, edge)
    end = edge + HOLD_PERIODS * period
    after = window_mean(times, values, end - SETTLED_S, end)
    return before, after


def crossing(times, fraction, level, start):
    """First time after start where fraction reaches level (linear between samples)."""
    times = numpy.asarray(times, dtype=float)
    after = numpy.nonzero((times > start) & (fraction >= level))[0]
    if after.size == 0:
        raise MeasurementError(f"step: the output never reaches {level:.0%} of its step after {start:.4g} s")
    k = after[0]
    if k == 0 or fraction[k - 1] >= level:
        return times[k]
    share = (level - fraction[k - 1]) / (fraction[k] - fraction[k - 1])
    return times[k - 1] + share * (times[k] - times[k - 1])


@dataclass(frozen=True)
class StepShape:
    area_delay: float       # s after the edge
    tau: float              # s
    peak: float             # wrong-way peak per unit of step, 0 if none
    peak_time: float        # s after the edge, nan without a pulse
    width: float            # pulse width W, s, nan without a pulse

    @property
    def pulse_area(self):
        """K, the pulse's area per unit of step (s)."""
        return self.peak * self.width / 2 if self.peak > 0 else 0.0


def wrong_way_peak(times, fraction, edge, t50):
    """(P, tp, th) of the wrong-way move between edge and t50; (0, nan, nan) below NO_PULSE."""
    leading = numpy.nonzero((times >= edge) & (times < t50))[0]
    if leading.size == 0 or -fraction[leading].min() < NO_PULSE:
        return 0.0, math.nan, math.nan
    lowest = leading[numpy.argmin(fraction[leading])]

    # vertex of a parabola through the samples about the lowest one, or that sample if the
    # parabola does not hold its vertex
    near = numpy.nonzero(numpy.abs(times - times[lowest]) <= PEAK_SPAN_S)[0]
    if near.size < 3:
        near = numpy.arange(lowest - 1, lowest + 2)
    offset = times[near] - times[lowest]
    curve, slope, level = numpy.polyfit(offset / PS, fraction[near], 2)
    vertex = -slope / (2 * curve) * PS if curve > 0 else math.inf
    if abs(vertex) <= numpy.abs(offset).max():
        peak = -(level + slope * vertex / PS + curve * (vertex / PS) ** 2)
        peak_time = times[lowest] + vertex
    else:
        peak, peak_time = -float(fraction[lowest]), times[lowest]

    # leading half-way point, searched back from the peak
    above = numpy.nonzero((times >= edge) & (times <= peak_time) & (fraction > -peak / 2))[0]
    if above.size == 0:
        raise MeasurementError(f"step at {edge:.4g} s: the wrong-way move is past half its peak at the edge")
    k = above[-1]
    share = (-peak / 2 - fraction[k]) / (fraction[k + 1] - fraction[k])
    half_time = times[k] + share * (times[k + 1] - times[k])
    return float(peak), float(peak_time - edge), float(half_time - edge)


def step_shape(times, values, edge, period, before, after):
    """StepShape of a step latched at edge between settled levels."""
    window = HOLD_PERIODS * period
    area_delay = step_delay(times, values, edge, window, before, after)
    times = numpy.asarray(times, dtype=float)
    fraction = (numpy.asarray(values, dtype=float) - before) / (after - before)
    t10 = crossing(times, fraction, 0.1, edge)
    t50 = crossing(times, fraction, 0.5, edge)
    t90 = crossing(times, fraction, 0.9, t10)
    tau = (t90 - t10) / math.log(9)
    if not tau > 0:
        raise MeasurementError(f"step at {edge:.4g} s: no rise between its 10 % and 90 % crossings")
    peak, peak_time, half_time = wrong_way_peak(times, fraction, edge, t50)
    return StepShape(area_delay, tau, peak, peak_time, 4 * (peak_time - half_time))


def checked_levels(times, values, step, period, lsb_v):
    """Settled (before, after) of step = (edge, code before, code after); the height must be
    the codes' own within 5 % and one LSB."""
    edge, old, new = step
    if new == old:
        raise MeasurementError(f"step at {edge:.4g} s: codes {old} to {new} make no step")
    before, after = settled_levels(times, values, edge, period)
    expected = (new - old) * lsb_v
    if abs((after - before) - expected) > HEIGHT_TOLERANCE * abs(expected) + lsb_v:
        raise MeasurementError(f"step {old} to {new} at {edge:.4g} s: height {(after - before) / lsb_v:.2f} LSB, "
                               f"expected {new - old}")
    return before, after


def toggled_weight(old, new):
    """Weight of the switches that change between two codes: 16 a segment, 1 an LSB unit."""
    return UNITS_PER_SEGMENT * abs(new // UNITS_PER_SEGMENT - old // UNITS_PER_SEGMENT) \
        + abs(new % UNITS_PER_SEGMENT - old % UNITS_PER_SEGMENT)


def line(weights, values):
    """(intercept, slope) of values against the toggled weight, weighted by its square."""
    slope, intercept = numpy.polyfit(weights, values, 1, w=weights)
    return float(intercept), float(slope)


def plane(weights, levels, values):
    """(intercept, slope, level slope) of values against the toggled weight and the level, weighted
    by the weight's square; the level slope is 0 unless the steps span LEVEL_SPAN codes of level."""
    if numpy.ptp(levels) < LEVEL_SPAN:
        return line(weights, values) + (0.0,)
    basis = numpy.column_stack((numpy.ones_like(weights), weights, levels)) * weights[:, None]
    solution, _, _, _ = numpy.linalg.lstsq(basis, values * weights, rcond=None)
    return tuple(float(value) for value in solution)


def pulse_parameters(way, weights, shapes):
    """kick, kick_slope, kick_time and kick_width of one direction's steps."""
    with_pulse = [shape.peak >= NO_PULSE for shape in shapes]
    if not any(with_pulse):
        return {f"kick_{way}_s": 0.0, f"kick_slope_{way}_s": 0.0, f"kick_time_{way}_s": 0.0,
                f"kick_width_{way}_s": 0.0}
    if not all(with_pulse):
        raise MeasurementError(f"ladder: {sum(with_pulse)} of {len(shapes)} {way} steps move the wrong way first")
    spur_weight = weights ** 2
    centre = float(numpy.average([shape.peak_time for shape in shapes], weights=spur_weight))
    width = float(numpy.average([shape.width for shape in shapes], weights=spur_weight))
    if not (width > 0 and centre - width / 2 > 0):
        raise MeasurementError(f"ladder: the {way} pulse of {width / PS:.1f} ps centred {centre / PS:.1f} ps after "
                               f"the edge does not start after it")
    kick, kick_slope = line(weights, numpy.array([shape.pulse_area for shape in shapes]))
    return {f"kick_{way}_s": kick, f"kick_slope_{way}_s": kick_slope, f"kick_time_{way}_s": centre,
            f"kick_width_{way}_s": width}


def settling_parameters(times, values, steps, period, lsb_v):
    """Delay, delay slope, tau and pulse of each direction from steps =
    [(latching edge s, code before, code after)]."""
    found = {"up": [], "down": []}
    for step in steps:
        before, after = checked_levels(times, values, step, period, lsb_v)
        edge, old, new = step
        found["up" if new > old else "down"].append((toggled_weight(old, new), (old + new) / 2 - MID_SCALE,
                                                    step_shape(times, values, edge, period, before, after)))
    params = {}
    for way, rows in found.items():
        sizes = len({size for size, _, _ in rows})
        if sizes < LADDER_SIZES:
            raise MeasurementError(f"ladder: {len(rows)} {way} steps of {sizes} sizes, need {LADDER_SIZES} sizes")
        weights = numpy.array([size for size, _, _ in rows], dtype=float)
        levels = numpy.array([level for _, level, _ in rows], dtype=float)
        shapes = [shape for _, _, shape in rows]
        mean_tau = float(numpy.average([shape.tau for shape in shapes], weights=weights ** 2))
        params[f"tau_{way}_s"] = mean_tau
        params.update(pulse_parameters(way, weights, shapes))
        start = numpy.array([shape.area_delay - mean_tau - shape.pulse_area for shape in shapes])
        delay, slope, level_slope = plane(weights, levels, start)
        for size, level in ((1, 0.5 - MID_SCALE), (1, MID_SCALE - 0.5), (FULL_SCALE, 0.0)):
            if not delay + slope * size + level_slope * level > 0:
                raise MeasurementError(f"ladder: the {way} fit gives a delay of "
                                       f"{(delay + slope * size + level_slope * level) / PS:.1f} ps "
                                       f"at a {size}-code step about code {level + MID_SCALE:.1f}")
        params.update({f"delay_{way}_s": delay, f"delay_slope_{way}_s": slope, f"delay_level_{way}_s": level_slope})
    return params


def model_area_delay(params, way, size, level=0.0):
    """Area delay of the model's step of toggled weight size whose codes' mean is level above mid-scale."""
    return (params[f"delay_{way}_s"] + params[f"delay_slope_{way}_s"] * size + params[f"delay_level_{way}_s"] * level
            + params[f"tau_{way}_s"] + params[f"kick_{way}_s"] + params[f"kick_slope_{way}_s"] * size)


def carry_glitch(times, values, edge, period, area_delay):
    """Net area (V s) of a carry latched at edge beyond an ideal step at area_delay."""
    before, after = settled_levels(times, values, edge, period)
    area, _ = glitch_impulse(times, values, edge, area_delay, before, after, 1.0, HOLD_PERIODS * period)
    return area * PS


def dynamic_parameters(times, values, edges, period, lsb_v, steps):
    """Settling and carry glitches from a record.

    edges: latching edge time of 'up_C' and 'down_C' (16C - 1 to 16C and back) for C in
    CARRIES; steps: the ladder, [(latching edge s, code before, code after)].
    """
    for name in [f"{way}_{c}" for c in CARRIES for way in ("up", "down")]:
        if name not in edges:
            raise MeasurementError(f"record: no latching edge for {name}")
    params = settling_parameters(times, values, steps, period, lsb_v)
    for c in CARRIES:
        for way in ("up", "down"):
            area_delay = model_area_delay(params, way, toggled_weight(16 * c - 1, 16 * c), 16 * c - 0.5 - MID_SCALE)
            params[f"glitch_{way}_{c}_vs"] = carry_glitch(times, values, edges[f"{way}_{c}"], period, area_delay)
    return params


# ---- parameter file ----

ORDER = (["avdd_v", "r_load_ohm", "v_ref_v"]
         + [f"i_{kind}_{k}" for kind in ("lsb", "seg") for k in range(1, SEGMENTS + 1)]
         + [f"g_{kind}_{k}" for kind in ("lsb", "seg") for k in range(1, SEGMENTS + 1)]
         + [f"{name}_{way}_s" for way in ("up", "down")
            for name in ("delay", "delay_slope", "delay_level", "tau", "kick", "kick_slope", "kick_time",
                         "kick_width")]
         + [f"glitch_{way}_{c}_vs" for way in ("up", "down") for c in CARRIES])


def write_params(path, params, comments):
    """The model's parameter file: comment lines, then one 'name value' a line."""
    missing = [name for name in ORDER if name not in params]
    if missing:
        raise MeasurementError(f"parameters missing: {', '.join(missing)}")
    with open(path, "w") as handle:
        for line in comments:
            handle.write(f"# {line}\n")
        for name in ORDER:
            value = params[name]
            if not math.isfinite(value):
                raise MeasurementError(f"parameter {name} is not finite")
            handle.write(f"{name} {value:.9e}\n")
