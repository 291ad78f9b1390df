# ==============================================================================
# test_plot_steps.py: step and glitch plot from a steps waveform
# ==============================================================================
import math
import os
import subprocess
import sys

import numpy
import pytest

from benches import chain

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "analysis", "plot_steps.py")
LSB = 1.5e-3
DELAY_NS = 0.2
TAU_NS = 0.05


def write_steps(path, tau_ns=TAU_NS):
    """First-order output that moves to each code DELAY_NS after its latching edge."""
    codes = chain.step_codes()
    times = numpy.arange(0, chain.rise_ns(len(codes) + chain.LATENCY + 1), 0.002)
    vout = numpy.full_like(times, codes[0] * LSB)
    for index, code in enumerate(codes):
        start = chain.rise_ns(index + chain.LATENCY) + DELAY_NS
        after = times >= start
        vout[after] = code * LSB + (vout[after] - code * LSB) * numpy.exp(-(times[after] - start) / tau_ns)
    with open(path, "w") as handle:
        handle.write("time vout iavdd\n")
        for t, v in zip(times, vout):
            handle.write(f"{t * 1e-9:.6e} {v:.9e} 1e-3\n")


def run(dat, png):
    return subprocess.run([sys.executable, SCRIPT, str(dat), "tt", str(png), "schematic"],
                          capture_output=True, text=True)


def test_known_settling(tmp_path):
    write_steps(tmp_path / "steps.dat")
    result = run(tmp_path / "steps.dat", tmp_path / "steps.png")
    assert result.returncode == 0, result.stderr
    settle = float(result.stdout.split("settle ")[1].split(" ns")[0])
    # 255 LSB to 0.5 LSB: tau ln(510) after the delay
    assert settle == pytest.approx(DELAY_NS + TAU_NS * math.log(510), abs=0.01)
    assert 0 < os.path.getsize(tmp_path / "steps.png") < 100_000


def test_slow_tau_doubles(tmp_path):
    write_steps(tmp_path / "steps.dat", tau_ns=2 * TAU_NS)
    result = run(tmp_path / "steps.dat", tmp_path / "steps.png")
    settle = float(result.stdout.split("settle ")[1].split(" ns")[0])
    assert settle == pytest.approx(DELAY_NS + 2 * TAU_NS * math.log(510), abs=0.01)


def test_missing_waveform_fails(tmp_path):
    result = run(tmp_path / "steps.dat", tmp_path / "steps.png")
    assert result.returncode != 0
    assert not (tmp_path / "steps.png").exists()


def test_garbled_waveform_fails(tmp_path):
    (tmp_path / "steps.dat").write_text("time vout iavdd\n1e-9 0.1 nan-ish\n2e-9 0.2\n")
    result = run(tmp_path / "steps.dat", tmp_path / "steps.png")
    assert result.returncode != 0
    assert "plot_steps:" in result.stderr


def test_short_waveform_fails(tmp_path):
    write_steps(tmp_path / "full.dat")
    lines = (tmp_path / "full.dat").read_text().splitlines()
    (tmp_path / "steps.dat").write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    result = run(tmp_path / "steps.dat", tmp_path / "steps.png")
    assert result.returncode != 0
    assert "outside the waveform" in result.stderr
