# ==============================================================================
# plot_linearity.py: DNL and INL of the mismatch samples as a PNG
# ==============================================================================
import io
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from analysis.figures import need, read_figures  # noqa: E402
from analysis.linearity import CODES, MeasurementError, dnl_inl, levels_from_currents  # noqa: E402

SEGMENTS = 15
PALETTE = 64                # colours of the saved PNG, to keep it small


def sample_logs(folder, corner):
    """run.log of every mismatch sample of the linearity bench at corner, in sample order."""
    runs = os.path.join(folder, "spec", "linearity")
    pattern = re.compile(rf"^{re.escape(corner)}_sample_(\d+)$")
    try:
        names = os.listdir(runs)
    except OSError as error:
        raise MeasurementError(f"{runs}: {error.strerror}") from error
    samples = sorted((int(match.group(1)), name) for name in names if (match := pattern.match(name)))
    if not samples:
        raise MeasurementError(f"{runs}: no {corner} mismatch sample")
    return [(number, os.path.join(runs, name, "run.log")) for number, name in samples]


def sample_curves(log):
    """DNL and INL lists of one sample, from its unit and segment currents."""
    figures = read_figures(log)
    lsb = need(figures, [f"i_lsb{k}" for k in range(1, SEGMENTS + 1)], log)
    segments = need(figures, [f"i_seg{k}" for k in range(1, SEGMENTS + 1)], log)
    dnl_worst, inl_worst, dnl, inl = dnl_inl(levels_from_currents(lsb, segments))
    return dnl_worst, inl_worst, dnl, inl


def save_png(figure, png):
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    plt.close(figure)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(PALETTE).save(png, optimize=True)


def main(folder, corner, png, source):
    curves = [(number, *sample_curves(log)) for number, log in sample_logs(folder, corner)]

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.5, 4.2), dpi=100, sharex=True)
    for _, _, _, dnl, inl in curves:
        top.plot(range(1, CODES), dnl, linewidth=0.5)
        bottom.plot(range(CODES), inl, linewidth=0.5)

    # worst sample of each
    dnl_sample, dnl_worst = max(((c[0], c[1]) for c in curves), key=lambda item: item[1])
    inl_sample, inl_worst = max(((c[0], c[2]) for c in curves), key=lambda item: item[1])

    for axes, name in ((top, "DNL (LSB)"), (bottom, "INL (LSB)")):
        axes.axhline(0, color="black", linewidth=0.5)
        axes.set_ylabel(name)
        axes.grid(alpha=0.3)
    for rollover in range(16, CODES, 16):
        top.axvline(rollover, color="grey", linewidth=0.3, alpha=0.5)
    bottom.set_xlabel("code")
    bottom.set_xlim(0, CODES - 1)
    top.set_title(f"linearity, {corner}, {source}: {len(curves)} mismatch samples\n"
                  f"worst DNL {dnl_worst:.3f} LSB (sample {dnl_sample}), "
                  f"INL {inl_worst:.3f} LSB (sample {inl_sample})", fontsize=8)
    figure.tight_layout()
    save_png(figure, png)
    print(f"{png}: {len(curves)} samples, DNL {dnl_worst:.5f} LSB (sample {dnl_sample}), "
          f"INL {inl_worst:.5f} LSB (sample {inl_sample})")


if __name__ == "__main__":
    if len(sys.argv) != 5:
        print("usage: plot_linearity.py RUN_FOLDER CORNER PNG SOURCE", file=sys.stderr)
        sys.exit(2)
    try:
        main(*sys.argv[1:])
    except MeasurementError as error:
        print(f"plot_linearity: {error}", file=sys.stderr)
        sys.exit(1)
