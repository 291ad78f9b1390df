import math
import os
import subprocess
import sys

import numpy
import pytest

from benches import chain

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LSB = 1.5e-3


def synthetic(codes, tau_ns, latency=chain.LATENCY, delay_ns=0.2, levels=None):
    """Output that moves to each code delay_ns after its latching edge, first order."""
    stop = chain.rise_ns(len(codes) - 1 + latency + 2)
    times = numpy.arange(0, stop, 0.002)
    target = numpy.full_like(times, (levels or (lambda c: c * LSB))(codes[0]))
    value = target.copy()
    for index, code in enumerate(codes):
        start = chain.rise_ns(index + latency) + delay_ns
        target[times >= start] = (levels or (lambda c: c * LSB))(code)
    step = 0.002
    for k in range(1, len(times)):
        value[k] = value[k - 1] + (target[k] - value[k - 1]) * (1 - math.exp(-step / tau_ns))
    return times * 1e-9, value


def write(path, times, values):
    with open(path, "w") as handle:
        handle.write("time vout iavdd\n")
        for t, v in zip(times, values):
            handle.write(f"{t:.6e} {v:.9e} 1e-3\n")


def run(kind, folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, os.path.join(ROOT, "analysis", "post_chain.py"), kind],
                            env=env, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result, figures


def test_steps_known_settling(tmp_path):
    write(tmp_path / "steps.dat", *synthetic(chain.step_codes(), tau_ns=0.05))
    result, figures = run("steps", tmp_path)
    assert result.returncode == 0, result.stderr
    # 255 LSB to 0.5 LSB: tau ln(510), after the 0.2 ns delay
    assert figures["settle_ns"] == pytest.approx(0.2 + 0.05 * math.log(510), abs=0.01)
    assert figures["code_errors"] == 0
    assert figures["lsb_mv"] == pytest.approx(LSB * 1e3, rel=1e-3)


def test_slow_tau_doubles(tmp_path):
    write(tmp_path / "steps.dat", *synthetic(chain.step_codes(), tau_ns=0.1))
    _, figures = run("steps", tmp_path)
    assert figures["settle_ns"] == pytest.approx(0.2 + 0.1 * math.log(510), abs=0.01)


def test_wrong_latency_is_a_code_error(tmp_path):
    write(tmp_path / "steps.dat", *synthetic(chain.step_codes(), tau_ns=0.05, latency=chain.LATENCY + 1))
    _, figures = run("steps", tmp_path)
    assert figures["code_errors"] > 0


def test_wrong_level_is_a_code_error(tmp_path):
    levels = lambda c: (c + (0.7 if c == 16 else 0)) * LSB  # noqa: E731
    write(tmp_path / "steps.dat", *synthetic(chain.step_codes(), tau_ns=0.05, levels=levels))
    _, figures = run("steps", tmp_path)
    assert figures["code_errors"] == 1


def test_window_error_sign_and_size(tmp_path):
    # tau 0.1 ns from 0.2 ns: the last 0.3 ns of the first period is 255 tau/0.3 (e^-5 - e^-8) short
    write(tmp_path / "steps.dat", *synthetic(chain.step_codes(), tau_ns=0.1))
    _, figures = run("steps", tmp_path)
    expected = 255 * 0.1 / 0.3 * (math.exp(-5) - math.exp(-8))
    assert figures["window_error_rise_lsb"] == pytest.approx(-expected, abs=0.02)
    assert figures["window_error_fall_lsb"] == pytest.approx(expected, abs=0.02)


def test_first_order_carries_have_no_glitch(tmp_path):
    write(tmp_path / "steps.dat", *synthetic(chain.step_codes(), tau_ns=0.05))
    _, figures = run("steps", tmp_path)
    assert figures["step_delay_ns"] == pytest.approx(0.25, abs=0.005)
    assert abs(figures["glitch_worst_lsbps"]) < 1.5
    # largest error of a first-order 1 LSB step against its area-delayed ideal: 1 - 1/e
    assert figures["glitch_peak_lsb"] == pytest.approx(1 - math.exp(-1), abs=0.02)


def test_carry_doublet_is_seen_on_its_carry(tmp_path):
    # +10 LSB for 100 ps before the 127 to 128 step: about +10 x 100 LSB ps there only
    times, values = synthetic(chain.step_codes(), tau_ns=0.05)
    group = chain.STEP_CODES.index(128, 1) * chain.STEP_HOLD
    start = (chain.rise_ns(group + chain.LATENCY) + 0.15) * 1e-9
    values = values + numpy.where((times >= start) & (times < start + 0.1e-9), 10 * LSB, 0.0)
    write(tmp_path / "steps.dat", times, values)
    _, figures = run("steps", tmp_path)
    assert figures["glitch_127_128_lsbps"] == pytest.approx(1000, abs=20)
    assert abs(figures["glitch_15_16_lsbps"]) < 1.5
    assert figures["glitch_worst_lsbps"] == pytest.approx(figures["glitch_127_128_lsbps"])
    # the doublet ends at the ideal step, where the step itself is 1 - 1/e behind
    assert figures["glitch_peak_lsb"] == pytest.approx(10 + 1 - math.exp(-1), abs=0.05)


def test_ramp_dnl(tmp_path):
    levels = lambda c: (c + (0.4 if c >= 16 else 0)) * LSB  # noqa: E731
    write(tmp_path / "ramp.dat", *synthetic(chain.ramp_codes(), tau_ns=0.03, levels=levels))
    result, figures = run("ramp", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["dnl_lsb"] == pytest.approx(0.4 * 255 / 255.4 + (1 - 255 / 255.4), abs=0.01)


def test_missing_waveform_fails(tmp_path):
    result, _ = run("steps", tmp_path)
    assert result.returncode != 0 and "steps.dat" in result.stderr


def test_short_waveform_fails(tmp_path):
    times, values = synthetic(chain.step_codes(), tau_ns=0.05)
    write(tmp_path / "steps.dat", times[: len(times) // 2], values[: len(values) // 2])
    result, _ = run("steps", tmp_path)
    assert result.returncode != 0 and "outside the waveform" in result.stderr


def test_garbled_waveform_fails(tmp_path):
    (tmp_path / "ramp.dat").write_text("time vout iavdd\n0 1 2\n1e-9 x 2\n")
    result, _ = run("ramp", tmp_path)
    assert result.returncode != 0
