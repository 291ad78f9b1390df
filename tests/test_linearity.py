import pytest

from analysis.linearity import MeasurementError, dnl_inl, dnl_inl_from_currents, levels_from_currents


def test_ideal_levels():
    dnl, inl, _, _ = dnl_inl([float(k) for k in range(256)])
    assert dnl == pytest.approx(0, abs=1e-12)
    assert inl == pytest.approx(0, abs=1e-12)


def test_rollover_step():
    # every segment 16.5 units: the step at each rollover is 1.5 units
    lsb = [1.0] * 15
    seg = [16.5] * 15
    levels = levels_from_currents(lsb, seg)
    assert levels[16] == 16.5 and levels[15] == 15.0
    dnl, inl, dnl_list, _ = dnl_inl(levels)
    fs = 15 + 15 * 16.5
    unit = fs / 255
    assert dnl == pytest.approx((16.5 - 15) / unit - 1, rel=1e-9)
    assert dnl_list[15] > 0.4  # step 15 to 16 is the wide one, not 14 to 15
    assert abs(dnl_list[14]) < abs(dnl_list[15])


def test_single_lsb_error_sign_and_size():
    lsb = [1.0] * 15
    lsb[0] = 1.5  # first LSB unit half a unit heavy
    dnl, inl = dnl_inl_from_currents(lsb, [16.0] * 15)
    unit = (15.5 + 240) / 255
    # the rollover 15 to 16 loses the extra half unit, so it is the worst step
    assert dnl == pytest.approx(abs(0.5 / unit - 1), rel=1e-9)
    assert 0.3 < inl < 0.6


def test_worst_picked_in_either_order():
    levels = [float(k) for k in range(256)]
    levels[10] += 0.3
    levels[200] -= 0.6
    _, inl_a, _, _ = dnl_inl(levels)
    levels = [float(k) for k in range(256)]
    levels[10] -= 0.6
    levels[200] += 0.3
    _, inl_b, _, _ = dnl_inl(levels)
    assert inl_a == pytest.approx(0.6) and inl_b == pytest.approx(0.6)


def test_gain_does_not_matter():
    a = dnl_inl([2.0 * k + 7 for k in range(256)])
    assert a[0] == pytest.approx(0, abs=1e-9) and a[1] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("levels", [None, [1.0] * 255, [float("nan")] + [float(k) for k in range(1, 256)],
                                    ["1"] * 256, [0.0] * 256, [float(255 - k) for k in range(256)]])
def test_bad_input_fails(levels):
    with pytest.raises(MeasurementError):
        dnl_inl(levels)


def test_bad_currents_fail():
    with pytest.raises(MeasurementError):
        levels_from_currents([1.0] * 14, [16.0] * 15)
    with pytest.raises(MeasurementError):
        levels_from_currents([1.0] * 15, None)
