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
    P     = -min s(t) before the 50 % crossing, the wrong-way excursion per unit of step

The model's step of toggled weight u (16 a segment and 1 an LSB unit that change, |d| when
every switch moves one way) starts at te + delay + delay_slope u and settles first order with
tau. With it starts a wrong-way pulse of area kick x the step, decaying with the same tau, so
its excursion is kick / tau and its area delay is delay + delay_slope u + tau + kick. The
ladder steps (u from 16 to 240, both directions) give, for each direction on its own,

    tau                    = mean of the steps' tau
    kick                   = mean of P tau
    delay + delay_slope u  = line through A - tau - kick

Means and line are weighted by u squared: a time error x on a step of u codes makes a
period-mean error of u x / T, and that error sets the spurs. A carry's glitch is its net area
against an ideal step at the model's own area delay of a one-code step of the same direction
(analysis/glitch.py), the area that the model's step does not already hold. Everything is in
volts of vout = outn - outp.
"""
import math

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


def step_shape(times, values, edge, period, before, after):
    """(area delay A, tau, excursion P) of a step latched at edge between settled levels."""
    window = HOLD_PERIODS * period
    area_delay = step_delay(times, values, edge, window, before, after)
    fraction = (numpy.asarray(values, dtype=float) - before) / (after - before)
    t10 = crossing(times, fraction, 0.1, edge)
    t50 = crossing(times, fraction, 0.5, edge)
    t90 = crossing(times, fraction, 0.9, t10)
    tau = (t90 - t10) / math.log(9)
    if not tau > 0:
        raise MeasurementError(f"step at {edge:.4g} s: no rise between its 10 % and 90 % crossings")
    times = numpy.asarray(times, dtype=float)
    leading = (times >= edge) & (times < t50)
    excursion = max(0.0, -float(fraction[leading].min())) if leading.any() else 0.0
    return area_delay, tau, excursion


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


def settling_parameters(times, values, steps, period, lsb_v):
    """Delay, delay slope, tau and kick of each direction from steps =
    [(latching edge s, code before, code after)]."""
    found = {"up": [], "down": []}
    for step in steps:
        before, after = checked_levels(times, values, step, period, lsb_v)
        edge, old, new = step
        found["up" if new > old else "down"].append((toggled_weight(old, new),)
                                                    + step_shape(times, values, edge, period, before, after))
    params = {}
    for way, rows in found.items():
        sizes = len({row[0] for row in rows})
        if sizes < LADDER_SIZES:
            raise MeasurementError(f"ladder: {len(rows)} {way} steps of {sizes} sizes, need {LADDER_SIZES} sizes")
        weights, area_delay, tau, excursion = numpy.array(rows, dtype=float).T
        spur_weight = weights ** 2
        mean_tau = float(numpy.average(tau, weights=spur_weight))
        kick = float(numpy.average(excursion * tau, weights=spur_weight))
        slope, delay = numpy.polyfit(weights, area_delay - mean_tau - kick, 1, w=weights)
        for size in (1, FULL_SCALE):
            if not delay + slope * size > 0:
                raise MeasurementError(f"ladder: the {way} fit gives a delay of {(delay + slope * size) / PS:.1f} ps "
                                       f"at a {size}-code step")
        params.update({f"delay_{way}_s": float(delay), f"delay_slope_{way}_s": float(slope),
                       f"tau_{way}_s": mean_tau, f"kick_{way}_s": kick})
    return params


def model_area_delay(params, way, size):
    """Area delay of the model's step of toggled weight size."""
    return (params[f"delay_{way}_s"] + params[f"delay_slope_{way}_s"] * size + params[f"tau_{way}_s"]
            + params[f"kick_{way}_s"])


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
            area_delay = model_area_delay(params, way, 1)
            params[f"glitch_{way}_{c}_vs"] = carry_glitch(times, values, edges[f"{way}_{c}"], period, area_delay)
    return params


# ---- parameter file ----

ORDER = (["avdd_v", "r_load_ohm", "v_ref_v"]
         + [f"i_{kind}_{k}" for kind in ("lsb", "seg") for k in range(1, SEGMENTS + 1)]
         + [f"g_{kind}_{k}" for kind in ("lsb", "seg") for k in range(1, SEGMENTS + 1)]
         + [f"{name}_{way}_s" for way in ("up", "down")
            for name in ("delay", "delay_slope", "tau", "kick")]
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
