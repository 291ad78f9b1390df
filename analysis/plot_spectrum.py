# ==============================================================================
# plot_spectrum.py: spectrum of the sfdr record as a small PNG
# ==============================================================================
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from analysis.spectrum import sfdr_dbc  # noqa: E402


def main(means_csv, png, label):
    data = numpy.loadtxt(means_csv, delimiter=",", skiprows=1)
    record = data[:, 1]
    power = numpy.abs(numpy.fft.rfft(record - record.mean())) ** 2
    dbc = 10 * numpy.log10(numpy.maximum(power, 1e-30) / power[3])
    sfdr = sfdr_dbc(record, 3)
    figure, axes = plt.subplots(figsize=(5, 3), dpi=100)
    bins = numpy.arange(1, power.size)
    axes.vlines(bins / record.size * 1000, -120, dbc[1:], linewidth=0.8)
    axes.set_ylim(-100, 5)
    axes.set_xlabel("frequency (MHz) at 1 GS/s")
    axes.set_ylabel("dBc")
    axes.set_title(f"{label}: SFDR {sfdr:.1f} dBc at 3/256 fclk", fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(png)
    print(f"{png}: SFDR {sfdr:.2f} dBc")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        print("usage: plot_spectrum.py MEANS_CSV PNG LABEL", file=sys.stderr)
        sys.exit(2)
    main(*sys.argv[1:])
