# ==============================================================================
# plot_steps.py: full-scale step and major-carry glitch as a PNG
# ==============================================================================
import io
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402
from PIL import Image  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from analysis.glitch import glitch_impulse, step_delay  # noqa: E402
from analysis.linearity import MeasurementError  # noqa: E402
from analysis.post_chain import CARRIES, PERIOD_WINDOW_NS, code_levels, group_of  # noqa: E402
from analysis.settling import settling_time  # noqa: E402
from analysis.waveform import read_wrdata  # noqa: E402
from benches import chain  # noqa: E402

NS = 1e-9
PALETTE = 64                # colours of the saved PNG, to keep it small
BAND_LSB = 0.5
STEP_VIEW_NS = (-0.2, 2.0)
CARRY_VIEW_NS = (-0.2, 1.5)
MIDSCALE_CARRY = (127, 128)


def save_png(figure, png):
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    plt.close(figure)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(PALETTE).save(png, optimize=True)


def transition(levels, before, after):
    """Latching edge (s), level before and final level after the first before-to-after step."""
    first = group_of(before, after) * chain.STEP_HOLD
    edge = chain.rise_ns(first + chain.LATENCY) * NS
    return edge, levels[first - 1], levels[first + chain.STEP_HOLD - 1]


def view(wave, edge, span_ns):
    """Time from the edge (ns) and vout inside span_ns around it."""
    start, stop = edge + span_ns[0] * NS, edge + span_ns[1] * NS
    keep = (wave["time"] >= start) & (wave["time"] <= stop)
    return (wave["time"][keep] - edge) / NS, wave["vout"][keep]


def main(dat, corner, png, source):
    wave = read_wrdata(dat, ["vout"])
    codes = chain.step_codes()
    levels = code_levels(wave, codes)

    # endpoint LSB from the 0 and 255 holds, as the bench's own figures
    edge, low, high = transition(levels, 0, 255)
    lsb = (high - low) / 255
    if lsb <= 0:
        raise MeasurementError(f"full scale {high - low:.4g} V is not positive")
    stop = edge + chain.STEP_HOLD * PERIOD_WINDOW_NS * NS
    keep = (wave["time"] >= edge - 0.05 * NS) & (wave["time"] <= stop)
    settle = settling_time(list(wave["time"][keep]), list(wave["vout"][keep]), edge, high,
                           BAND_LSB * lsb) / NS
    delay = step_delay(wave["time"], wave["vout"], edge, PERIOD_WINDOW_NS * NS, low, high)

    # mid-scale carry, and the carry of the largest impulse if it is another
    glitches = {}
    for carry in CARRIES:
        carry_edge, before, after = transition(levels, *carry)
        area, peak = glitch_impulse(wave["time"], wave["vout"], carry_edge, delay, before, after,
                                    lsb, PERIOD_WINDOW_NS * NS)
        glitches[carry] = (carry_edge, before, area, peak)
    worst = max(CARRIES, key=lambda carry: abs(glitches[carry][2]))
    shown = [MIDSCALE_CARRY] + ([worst] if worst != MIDSCALE_CARRY else [])

    figure, (step_axes, band_axes, carry_axes) = plt.subplots(1, 3, figsize=(9, 2.9), dpi=100)

    # 0 to 255
    times, vout = view(wave, edge, STEP_VIEW_NS)
    step_axes.plot(times, (vout - low) / lsb, linewidth=0.9)
    step_axes.set_ylabel("output (LSB)")
    step_axes.set_title("0 to 255", fontsize=8)

    # settling band around the final level
    band_axes.plot(times, (vout - high) / lsb, linewidth=0.9)
    band_axes.axhspan(-BAND_LSB, BAND_LSB, color="tab:green", alpha=0.2, linewidth=0)
    band_axes.axvline(settle, color="tab:red", linewidth=0.8, linestyle="--")
    band_axes.set_ylim(-4, 4)
    band_axes.set_ylabel("error from final (LSB)")
    band_axes.set_title(f"0 to 255 in +-{BAND_LSB} LSB after {settle:.3f} ns", fontsize=8)

    # carries against the ideal 1 LSB step at the full-scale delay
    for carry in shown:
        carry_edge, before, area, peak = glitches[carry]
        times, vout = view(wave, carry_edge, CARRY_VIEW_NS)
        sign = 1 if carry[1] > carry[0] else -1
        carry_axes.plot(times, sign * (vout - before) / lsb, linewidth=0.9,
                        label=f"{carry[0]} to {carry[1]}: {area:.0f} LSB.ps, {peak:.1f} LSB")
    carry_axes.plot(times, numpy.where(times < delay / NS, 0, 1), color="black", linewidth=0.6,
                    linestyle=":", label="ideal")
    carry_axes.set_ylabel("step from old level (LSB)")
    carry_axes.set_title("carries", fontsize=8)
    carry_axes.legend(fontsize=6, loc="upper right")

    for axes in (step_axes, band_axes, carry_axes):
        axes.axvline(0, color="grey", linewidth=0.5)
        axes.set_xlabel("ns from the latching clk edge")
        axes.grid(alpha=0.3)
    figure.suptitle(f"steps, {corner}, {source}", fontsize=9)
    figure.tight_layout()
    save_png(figure, png)
    carries = ", ".join(f"{a} to {b} {glitches[(a, b)][2]:.2f} LSB.ps peak {glitches[(a, b)][3]:.3f} LSB"
                        for a, b in shown)
    print(f"{png}: lsb {lsb * 1e3:.4f} mV, settle {settle:.4f} ns, glitch {carries}")


if __name__ == "__main__":
    if len(sys.argv) != 5:
        print("usage: plot_steps.py STEPS_DAT CORNER PNG SOURCE", file=sys.stderr)
        sys.exit(2)
    try:
        main(*sys.argv[1:])
    except MeasurementError as error:
        print(f"plot_steps: {error}", file=sys.stderr)
        sys.exit(1)
