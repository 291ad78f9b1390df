import math

import numpy
import pytest

from analysis.linearity import MeasurementError
from analysis.spectrum import sfdr_dbc, sine_codes


def test_known_spur():
    k = numpy.arange(256)
    record = numpy.sin(2 * math.pi * 3 * k / 256) + 0.01 * numpy.sin(2 * math.pi * 9 * k / 256)
    assert sfdr_dbc(record, 3) == pytest.approx(40.0, abs=1e-6)


def test_spur_amplitude_doubling_moves_six_db():
    k = numpy.arange(256)
    base = numpy.sin(2 * math.pi * 3 * k / 256)
    a = sfdr_dbc(base + 0.01 * numpy.sin(2 * math.pi * 6 * k / 256), 3)
    b = sfdr_dbc(base + 0.02 * numpy.sin(2 * math.pi * 6 * k / 256), 3)
    assert a - b == pytest.approx(20 * math.log10(2), abs=1e-6)


def test_largest_spur_picked_in_either_order():
    k = numpy.arange(256)
    base = numpy.sin(2 * math.pi * 3 * k / 256)
    low, high = 0.01, 0.003
    a = sfdr_dbc(base + low * numpy.sin(2 * math.pi * 9 * k / 256) + high * numpy.sin(2 * math.pi * 15 * k / 256), 3)
    b = sfdr_dbc(base + high * numpy.sin(2 * math.pi * 9 * k / 256) + low * numpy.sin(2 * math.pi * 15 * k / 256), 3)
    assert a == pytest.approx(40.0, abs=1e-6) and b == pytest.approx(40.0, abs=1e-6)


def test_wrong_bin_is_not_the_signal():
    k = numpy.arange(256)
    record = numpy.sin(2 * math.pi * 3 * k / 256) + 0.01 * numpy.sin(2 * math.pi * 9 * k / 256)
    assert sfdr_dbc(record, 9) < 0


def test_ideal_eight_bit_sine():
    value = sfdr_dbc(sine_codes(), 3)
    assert 55 < value < 70


def test_sine_codes_range_and_phase():
    codes = sine_codes()
    assert min(codes) >= 0 and max(codes) <= 255 and len(codes) == 256
    assert codes[0] == round(127.5 + 127.5 * math.sin(0.1))


@pytest.mark.parametrize("record", [None, [1.0] * 4, [float("nan")] * 256, [0.0] * 256])
def test_bad_record_fails(record):
    with pytest.raises(MeasurementError):
        sfdr_dbc(record, 3)


def test_bad_bin_fails():
    with pytest.raises(MeasurementError):
        sfdr_dbc(numpy.sin(numpy.arange(256)), 128)
