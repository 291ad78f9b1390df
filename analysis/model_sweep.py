# ==============================================================================
# model_sweep.py: model SFDR over the input frequency
# ==============================================================================
"""SFDR of dac_model over fin = b/256 of the clock, b = 1..127, on the sfdr bench's record.

    python3 analysis/model_sweep.py [PARAMS] [--corner NAME] [--source TEXT] [--out DIR] [--plot PNG]
                                    [--transistor FIN:DBC:LABEL ...]

Writes DIR/sfdr_fin.csv (bin, fin_mhz, model_sfdr_dbc, codes_sfdr_dbc) and the plot. The codes'
own SFDR is that of the ideal quantised record, for reference. Two records run at once.
--transistor marks a measured SFDR on the plot: FIN a fraction of the clock (3/256 or 0.0117),
strictly between 0 and 0.5, and LABEL its legend entry, one entry a label.
"""
import argparse
import concurrent.futures
import fractions
import math
import os
import sys
import textwrap

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from analysis import model_run  # noqa: E402
from analysis.bench_times import own_cpu_seconds  # noqa: E402
from analysis.linearity import MeasurementError  # noqa: E402
from analysis.spectrum import sfdr_dbc, sine_codes  # noqa: E402

CLOCK_MHZ = 1000.0
BINS = range(1, 128)
WORKERS = 2
MARKED = (3, 115)
POINT_MARKERS = ("o", "s", "D", "^", "v")


def transistor_point(text):
    """(fin as a fraction of the clock, dBc, label) from 'FIN:DBC:LABEL'."""
    fields = text.split(":", 2) if isinstance(text, str) else []
    if len(fields) != 3:
        raise MeasurementError(f"transistor point {text!r}: not FIN:DBC:LABEL")
    fin_text, dbc_text, label = (field.strip() for field in fields)
    try:
        fin = float(fractions.Fraction(fin_text))
        dbc = float(dbc_text)
    except (ValueError, ZeroDivisionError) as error:
        raise MeasurementError(f"transistor point {text!r}: unreadable number") from error
    if not 0 < fin < 0.5:
        raise MeasurementError(f"transistor point {text!r}: fin {fin:g} of the clock outside 0..0.5")
    if not math.isfinite(dbc):
        raise MeasurementError(f"transistor point {text!r}: SFDR not finite")
    if not label:
        raise MeasurementError(f"transistor point {text!r}: no label")
    return fin, dbc, label


def sweep_bin(params, signal_bin, folder):
    name = f"bin{signal_bin}"
    try:
        sfdr, _ = model_run.model_sfdr(params, model_run.sine_record(signal_bin), model_run.LEAD_IN,
                                       model_run.RECORD, signal_bin, folder, name)
    finally:
        # 16 MB a record: keep only the figures
        for suffix in (".dat", ".codes"):
            path = os.path.join(folder, name + suffix)
            if os.path.exists(path):
                os.unlink(path)
    return sfdr


def plot(rows, path, title, points=()):
    """Draws the sweep and the points; returns the legend's entries."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    fin = [row[1] for row in rows]
    figure, axes = pyplot.subplots(figsize=(7, 5 if points else 4), dpi=100)
    axes.plot(fin, [row[3] for row in rows], color="0.6", linewidth=1, label="ideal 8-bit codes")
    axes.plot(fin, [row[2] for row in rows], color="C0", linewidth=1.2, marker=".", markersize=3,
              label="dac_model")
    for signal_bin in MARKED:
        row = rows[signal_bin - 1]
        axes.annotate(f"{row[2]:.1f} dBc", (row[1], row[2]), textcoords="offset points", xytext=(4, -12),
                      fontsize=8)
    labels = list(dict.fromkeys(point[2] for point in points))
    for index, label in enumerate(labels):
        group = [point for point in points if point[2] == label]
        axes.plot([point[0] * CLOCK_MHZ for point in group], [point[1] for point in group], linestyle="none",
                  marker=POINT_MARKERS[index % len(POINT_MARKERS)], markersize=6, markerfacecolor="none",
                  markeredgewidth=1.2, color=f"C{index + 1}", label=label)
        for fraction, dbc, _ in group:
            left = fraction < 0.4
            axes.annotate(f"{dbc:.1f} dBc", (fraction * CLOCK_MHZ, dbc), textcoords="offset points",
                          xytext=(6 if left else -6, 6), ha="left" if left else "right", fontsize=8,
                          color=f"C{index + 1}")
    axes.set_xlabel("fin (MHz), fclk 1 GHz, 256-point coherent record")
    axes.set_ylabel("SFDR (dBc)")
    axes.set_xlim(0, CLOCK_MHZ / 2)
    axes.grid(True, linewidth=0.3)
    # the points' labels are long: below the axes, clear of both curves
    if points:
        legend = axes.legend(fontsize=7, loc="upper left", bbox_to_anchor=(0, -0.14), frameon=False)
    else:
        legend = axes.legend(fontsize=8, loc="lower left")
    axes.set_title("\n".join(textwrap.wrap(title, 90)), fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)
    return [entry.get_text() for entry in legend.get_texts()]


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("params", nargs="?", default=os.path.join(ROOT, "build", "model", "tt", "model.params"))
    parser.add_argument("--corner", help="corner named in the title (default: the params file's folder)")
    parser.add_argument("--source", help="source named in the title (default: the params file)")
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "model", "sweep"))
    parser.add_argument("--plot", default=os.path.join(ROOT, "doc", "model_sfdr_fin.png"))
    parser.add_argument("--transistor", action="append", default=[], metavar="FIN:DBC:LABEL",
                        help="a measured SFDR drawn as a point, repeatable")
    arguments = parser.parse_args()
    points = [transistor_point(text) for text in arguments.transistor]

    params = os.path.abspath(arguments.params)
    model_run.read_params(params)
    corner = arguments.corner or os.path.basename(os.path.dirname(params))
    source = arguments.source or os.path.relpath(params, ROOT)
    folder = arguments.out
    model_run.compile_harness(folder)

    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(lambda b: sweep_bin(params, b, folder), BINS))

    rows = []
    for signal_bin, sfdr in zip(BINS, results):
        codes = sfdr_dbc(sine_codes(model_run.RECORD, signal_bin, 0.1), signal_bin)
        rows.append((signal_bin, signal_bin * CLOCK_MHZ / model_run.RECORD, sfdr, codes))
    csv = os.path.join(folder, "sfdr_fin.csv")
    with open(csv, "w", encoding="utf-8") as handle:
        handle.write("bin,fin_mhz,model_sfdr_dbc,codes_sfdr_dbc\n")
        for row in rows:
            handle.write(f"{row[0]},{row[1]:.4f},{row[2]:.3f},{row[3]:.3f}\n")
    plot(rows, arguments.plot, f"dac_model SFDR over fin: {corner}, {source}", points)

    worst = min(rows, key=lambda row: row[2])
    for signal_bin in MARKED:
        print(f"model_sfdr{signal_bin}_dbc = {rows[signal_bin - 1][2]:.3f}")
    print(f"model_sfdr_worst_dbc = {worst[2]:.3f}")
    print(f"model_sfdr_worst_bin = {worst[0]}")
    print(f"cpu_s = {own_cpu_seconds():.1f}")
    print(f"wrote {os.path.relpath(csv, ROOT)} and {os.path.relpath(arguments.plot, ROOT)}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"model_sweep: {error}", file=sys.stderr)
        sys.exit(1)
