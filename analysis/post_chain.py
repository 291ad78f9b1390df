# ==============================================================================
# post_chain.py: figures of the steps and ramp benches
# ==============================================================================
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from analysis.glitch import glitch_impulse, step_delay  # noqa: E402
from analysis.linearity import MeasurementError, dnl_inl  # noqa: E402
from analysis.settling import settling_time  # noqa: E402
from analysis.waveform import read_wrdata, window_mean  # noqa: E402
from benches import chain  # noqa: E402

NS = 1e-9
LEVEL_WINDOW_NS = 0.3
PERIOD_WINDOW_NS = 1.0
CARRIES = [(15, 16), (16, 15), (127, 128), (128, 127), (239, 240), (240, 239)]


def level(wave, edge):
    """Mean output over the last 0.3 ns of the period latched at rising edge edge."""
    stop = chain.rise_ns(edge + 1) * NS
    return window_mean(wave["time"], wave["vout"], stop - LEVEL_WINDOW_NS * NS, stop)


def code_levels(wave, codes):
    return [level(wave, index + chain.LATENCY) for index in range(len(codes))]


def steps(wave):
    codes = chain.step_codes()
    levels = code_levels(wave, codes)
    hold = chain.STEP_HOLD
    low = levels[codes.index(255) - 1]           # end of the first hold at 0
    high = levels[codes.index(255) + hold - 1]   # end of the hold at 255
    lsb = (high - low) / 255
    if lsb <= 0:
        raise MeasurementError(f"full scale {high - low:.4g} V is not positive")
    errors = 0
    for group, code in enumerate(chain.STEP_CODES):
        span = levels[group * hold:(group + 1) * hold]
        if any(abs(value - (low + code * lsb)) > 0.5 * lsb for value in span):
            errors += 1
    settle = []
    for group in range(1, len(chain.STEP_CODES)):
        before, after = chain.STEP_CODES[group - 1], chain.STEP_CODES[group]
        if {before, after} != {0, 255}:
            continue
        first = group * hold
        edge = first + chain.LATENCY
        final = levels[first + hold - 1]
        start = chain.rise_ns(edge) * NS
        stop = (chain.rise_ns(edge + hold) + 0.05) * NS
        keep = (wave["time"] >= start - 0.05 * NS) & (wave["time"] <= stop)
        settle.append(settling_time(list(wave["time"][keep]), list(wave["vout"][keep]),
                                    start, final, 0.5 * lsb) / NS)
    if len(settle) != 2:
        raise MeasurementError("steps: the sequence lacks a 0 to 255 and a 255 to 0 step")
    print(f"lsb_mv = {lsb * 1e3:.5f}")
    print(f"settle_rise_ns = {settle[0]:.5f}")
    print(f"settle_fall_ns = {settle[1]:.5f}")
    print(f"settle_ns = {max(settle):.5f}")
    print(f"code_errors = {errors}")

    # first window mean after each full-scale step, against its final level (DR-12)
    for name, before, after in (("rise", 0, 255), ("fall", 255, 0)):
        first = group_of(before, after) * hold
        error = (levels[first] - levels[first + hold - 1]) / lsb
        print(f"window_error_{name}_lsb = {error:.4f}")

    # glitch impulse of the major carries, against an ideal step at the full-scale delay
    first = group_of(0, 255) * hold
    edge = chain.rise_ns(first + chain.LATENCY) * NS
    delay = step_delay(wave["time"], wave["vout"], edge, PERIOD_WINDOW_NS * NS, low, high)
    print(f"step_delay_ns = {delay / NS:.5f}")
    areas, peaks = [], []
    for before, after in CARRIES:
        first = group_of(before, after) * hold
        edge = chain.rise_ns(first + chain.LATENCY) * NS
        area, peak = glitch_impulse(wave["time"], wave["vout"], edge, delay, levels[first - 1],
                                    levels[first + hold - 1], lsb, PERIOD_WINDOW_NS * NS)
        print(f"glitch_{before}_{after}_lsbps = {area:.3f}")
        print(f"glitch_{before}_{after}_peak_lsb = {peak:.4f}")
        areas.append(area)
        peaks.append(peak)
    print(f"glitch_worst_lsbps = {max(areas, key=abs):.3f}")
    print(f"glitch_peak_lsb = {max(peaks):.4f}")


def group_of(before, after):
    """Index of the first group of the step sequence that moves from before to after."""
    for group in range(1, len(chain.STEP_CODES)):
        if (chain.STEP_CODES[group - 1], chain.STEP_CODES[group]) == (before, after):
            return group
    raise MeasurementError(f"steps: the sequence has no {before} to {after} step")


def ramp(wave):
    codes = chain.ramp_codes()
    levels = code_levels(wave, codes)[-256:]
    dnl, inl, _, _ = dnl_inl(levels)
    print(f"dnl_lsb = {dnl:.5f}")
    print(f"ramp_inl_lsb = {inl:.5f}")


def main(kind, folder):
    wave = read_wrdata(os.path.join(folder, f"{kind}.dat"), ["vout"])
    {"steps": steps, "ramp": ramp}[kind](wave)


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in ("steps", "ramp"):
        print("usage: post_chain.py steps|ramp", file=sys.stderr)
        sys.exit(2)
    try:
        main(sys.argv[1], os.environ.get("SIGNOFF_DIR", "."))
    except MeasurementError as error:
        print(f"post_chain: {error}", file=sys.stderr)
        sys.exit(1)
