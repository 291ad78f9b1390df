# ==============================================================================
# spectrum.py: SFDR of a coherent record
# ==============================================================================
"""SFDR of a coherently sampled record, from one sample a clock period."""
import math

import numpy

from analysis.linearity import MeasurementError


def sfdr_dbc(samples, signal_bin):
    """SFDR in dBc: power of signal_bin over the largest other bin up to Nyquist.

    DC is excluded. The record must hold a whole number of signal periods
    (coherent), so no window is applied.
    """
    if samples is None:
        raise MeasurementError("record: missing")
    record = numpy.asarray(list(samples), dtype=float)
    count = record.size
    if count < 8:
        raise MeasurementError(f"record: {count} samples, too short")
    if not numpy.all(numpy.isfinite(record)):
        raise MeasurementError("record: not finite")
    if not 0 < signal_bin < count // 2:
        raise MeasurementError(f"signal bin {signal_bin} outside 1..{count // 2 - 1}")
    power = numpy.abs(numpy.fft.rfft(record - record.mean())) ** 2
    signal = power[signal_bin]
    if signal <= 0:
        raise MeasurementError("record: no signal in its bin")
    others = numpy.delete(power[1:], signal_bin - 1)
    spur = others.max()
    if spur <= 0:
        return math.inf
    return 10 * math.log10(signal / spur)


def sine_codes(count=256, signal_bin=3, phase=0.1, bits=8):
    """Codes of a full-scale coherent sine: round(mid + mid sin(2 pi bin k / count + phase))."""
    middle = ((1 << bits) - 1) / 2
    return [int(math.floor(middle + middle * math.sin(2 * math.pi * signal_bin * k / count + phase) + 0.5))
            for k in range(count)]
