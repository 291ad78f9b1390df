# ==============================================================================
# test_post_steer.py: crossing spread of the steer bench on known figures
# ==============================================================================
import math

import pytest

from analysis import post_steer
from analysis.linearity import MeasurementError


def figures(fall_shift=None, rise_shift=None):
    values = {}
    for k, name in enumerate(post_steer.SLICES):
        values[f"cross_{name}_fall_ps"] = 200.0 + 0.1 * k
        values[f"cross_{name}_rise_ps"] = 210.0 - 0.05 * k
    for direction, shift in (("fall", fall_shift), ("rise", rise_shift)):
        if shift:
            name, value = shift
            values[f"cross_{name}_{direction}_ps"] = value
    return values


def test_known_spread_and_its_slices():
    result, extremes = post_steer.spreads(figures())
    assert result["fall"] == pytest.approx(2.9)
    assert result["rise"] == pytest.approx(1.45)
    assert extremes["fall"] == ("tl1", "tm15")
    assert extremes["rise"] == ("tm15", "tl1")


def test_worst_direction_in_either_order():
    late_fall = figures(fall_shift=("tm3", 207.0))
    assert post_steer.spreads(late_fall)[0]["fall"] == pytest.approx(7.0)
    late_rise = figures(rise_shift=("tl9", 217.0))
    result = post_steer.spreads(late_rise)[0]
    assert result["rise"] == pytest.approx(217.0 - 210.0 + 0.05 * 29)
    assert result["fall"] == pytest.approx(2.9)


def test_missing_or_garbled_slice_fails():
    values = figures()
    del values["cross_tm7_rise_ps"]
    with pytest.raises(MeasurementError):
        post_steer.spreads(values)
    values = figures()
    values["cross_tl2_fall_ps"] = math.nan
    with pytest.raises(MeasurementError):
        post_steer.spreads(values)
    values = figures()
    values["cross_tl2_fall_ps"] = -3.0
    with pytest.raises(MeasurementError):
        post_steer.spreads(values)


def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasurementError):
        post_steer.main(str(tmp_path))


NETLIST = """* cells
.subckt dac_load outp outn topp topn vss
xrp topp outp vss rsil w=2e-6 l=27.56e-6 m=2
.ends dac_load
.subckt dac_steer t1 clk tm1 outp outn avdd vss
xf0 gpm1 sx avdd avdd sg13_lv_pmos w=1u l=0.13u ng=2
xf1 outp gpm1 tm1 vss sg13_lv_nmos w=1u l=0.2u ng=2
X2 outn gpm1 cap_cmim w=1.65u l=1.65u
c0 outp outn 2e-16
cg1 gpm1 vss 1e-15
.ends dac_steer
"""


def test_row_counts_of_the_steer_subcircuit_only(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    assert post_steer.row_counts(str(path)) == (3, 2)


def test_row_counts_without_the_row_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST.split(".subckt dac_steer")[0])
    with pytest.raises(MeasurementError):
        post_steer.row_counts(str(path))
    with pytest.raises(MeasurementError):
        post_steer.row_counts(str(tmp_path / "absent.spice"))
