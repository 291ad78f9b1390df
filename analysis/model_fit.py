# ==============================================================================
# model_fit.py: parameters of the real-number model from the sfdr bench's runs
# ==============================================================================
"""Fits model/dac_model.sv to the circuit at one corner.

Static parameters come from the block run (benches/model_blocks.py): each LSB unit's and
segment's current with outp at avdd, its fall when outp is 0.25 V lower, and the load's
resistance.

    i_k  = current at v_ref (avdd)
    g_k  = (I_k(v_ref) - I_k(v_ref - step)) / step        output conductance, S

Dynamic parameters come from the whole-chain record's warm-up, where the code steps from 0 to
255 and back and crosses the carries 15/16, 127/128 and 239/240 both ways, each code held two
periods. For a step latched at edge te, with settled levels before (last 0.3 ns before te)
and after (last 0.3 ns of the two periods):

    area delay  D   = ideal step time with the output's area over [te, te + 2 T]
    tau             = (t90 - t10) / ln 9, from the 10 % and 90 % crossings after te
    delay           = D - tau        so the model's first-order step has the same area

and a carry's glitch is its net area against an ideal step at the area delay of the
full-scale step of the same direction (analysis/glitch.py): the area that the model's
first-order step does not already hold. Everything is in volts of vout = outn - outp.
"""
import math

import numpy

from analysis.figures import need
from analysis.glitch import glitch_impulse, step_delay
from analysis.linearity import MeasurementError
from analysis.waveform import window_mean

SEGMENTS = 15
SETTLED_S = 0.3e-9          # a level is the mean of the last 0.3 ns before its next change
HOLD_PERIODS = 2            # each warm-up code is held two periods
CARRIES = (1, 8, 15)        # carry c: 16c - 1 <-> 16c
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


def step_fit(times, values, edge, period, min_height):
    """(delay, tau, area delay) of a step latched at edge; its height must reach min_height."""
    before, after = settled_levels(times, values, edge, period)
    if abs(after - before) < min_height:
        raise MeasurementError(f"step at {edge:.4g} s: height {after - before:.4g} V, expected at least {min_height:.4g}")
    window = HOLD_PERIODS * period
    area_delay = step_delay(times, values, edge, window, before, after)
    fraction = (numpy.asarray(values, dtype=float) - before) / (after - before)
    t10 = crossing(times, fraction, 0.1, edge)
    t90 = crossing(times, fraction, 0.9, t10)
    tau = (t90 - t10) / math.log(9)
    delay = area_delay - tau
    if not tau > 0 or delay < 0:
        raise MeasurementError(f"step at {edge:.4g} s: tau {tau:.4g} s and delay {delay:.4g} s do not fit a delayed first order")
    return delay, tau, area_delay


def carry_glitch(times, values, edge, period, area_delay):
    """Net area (V s) of a carry latched at edge beyond an ideal step at area_delay."""
    before, after = settled_levels(times, values, edge, period)
    area, _ = glitch_impulse(times, values, edge, area_delay, before, after, 1.0, HOLD_PERIODS * period)
    return area * PS


def dynamic_parameters(times, values, edges, period, lsb_v):
    """Delay, tau and carry glitches from a record.

    edges: latching edge time of 'up' (0 to 255), 'down' (255 to 0), 'up_C' and 'down_C'
    (16C - 1 to 16C and back) for C in CARRIES.
    """
    for name in ["up", "down"] + [f"{way}_{c}" for c in CARRIES for way in ("up", "down")]:
        if name not in edges:
            raise MeasurementError(f"record: no latching edge for {name}")
    params = {}
    area_delays = {}
    for way, sign in (("up", 1), ("down", -1)):
        before, after = settled_levels(times, values, edges[way], period)
        if sign * (after - before) <= 0:
            raise MeasurementError(f"record: the {way} step moves the wrong way")
        delay, tau, area_delay = step_fit(times, values, edges[way], period, 200 * lsb_v)
        params[f"delay_{way}_s"] = delay
        params[f"tau_{way}_s"] = tau
        area_delays[way] = area_delay
    for c in CARRIES:
        for way in ("up", "down"):
            params[f"glitch_{way}_{c}_vs"] = carry_glitch(times, values, edges[f"{way}_{c}"], period, area_delays[way])
    return params


# ---- parameter file ----

ORDER = (["avdd_v", "r_load_ohm", "v_ref_v"]
         + [f"i_{kind}_{k}" for kind in ("lsb", "seg") for k in range(1, SEGMENTS + 1)]
         + [f"g_{kind}_{k}" for kind in ("lsb", "seg") for k in range(1, SEGMENTS + 1)]
         + ["delay_up_s", "tau_up_s", "delay_down_s", "tau_down_s"]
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
