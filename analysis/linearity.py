# ==============================================================================
# linearity.py: INL and DNL by endpoint fit
# ==============================================================================
"""INL and DNL of the converter, endpoint fit, in LSB."""
import math

BITS = 8
CODES = 1 << BITS
UNITS_PER_SEGMENT = 16


class MeasurementError(ValueError):
    pass


def _numbers(values, count, what):
    if values is None:
        raise MeasurementError(f"{what}: missing")
    values = list(values)
    if len(values) != count:
        raise MeasurementError(f"{what}: {len(values)} values, expected {count}")
    for value in values:
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasurementError(f"{what}: not a finite number: {value!r}")
    return [float(value) for value in values]


def levels_from_currents(lsb_currents, segment_currents):
    """Output level of each code from the 15 LSB unit and 15 segment currents.

    Code k turns on LSB units 1..(k mod 16) and segments 1..(k div 16), as the
    two thermometer decoders do.
    """
    lsb = _numbers(lsb_currents, 15, "LSB unit currents")
    seg = _numbers(segment_currents, 15, "segment currents")
    levels = []
    for code in range(CODES):
        low, high = code % UNITS_PER_SEGMENT, code // UNITS_PER_SEGMENT
        levels.append(sum(lsb[:low]) + sum(seg[:high]))
    return levels


def dnl_inl(levels):
    """Worst |DNL| and |INL| in LSB of 256 levels, endpoint fit.

    Returns (dnl_lsb, inl_lsb, dnl_list, inl_list).
    """
    levels = _numbers(levels, CODES, "levels")
    lsb = (levels[-1] - levels[0]) / (CODES - 1)
    if lsb == 0:
        raise MeasurementError("levels: zero full scale")
    if lsb < 0:
        raise MeasurementError("levels: full scale falls with code")
    inl = [(level - levels[0]) / lsb - code for code, level in enumerate(levels)]
    dnl = [(levels[code] - levels[code - 1]) / lsb - 1 for code in range(1, CODES)]
    return max(abs(x) for x in dnl), max(abs(x) for x in inl), dnl, inl


def dnl_inl_from_currents(lsb_currents, segment_currents):
    dnl, inl, _, _ = dnl_inl(levels_from_currents(lsb_currents, segment_currents))
    return dnl, inl
