# ==============================================================================
# model_sweep.py: model SFDR over the input frequency
# ==============================================================================
"""SFDR of dac_model over fin = b/256 of the clock, b = 1..127, on the sfdr bench's record.

    python3 analysis/model_sweep.py [PARAMS] [--corner NAME] [--source TEXT] [--out DIR] [--plot PNG]

Writes DIR/sfdr_fin.csv (bin, fin_mhz, model_sfdr_dbc, codes_sfdr_dbc) and the plot. The codes'
own SFDR is that of the ideal quantised record, for reference. Two records run at once.
"""
import argparse
import concurrent.futures
import os
import sys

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


def plot(rows, path, title):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    fin = [row[1] for row in rows]
    figure, axes = pyplot.subplots(figsize=(7, 4), dpi=100)
    axes.plot(fin, [row[3] for row in rows], color="0.6", linewidth=1, label="ideal 8-bit codes")
    axes.plot(fin, [row[2] for row in rows], color="C0", linewidth=1.2, marker=".", markersize=3,
              label="dac_model")
    for signal_bin in MARKED:
        row = rows[signal_bin - 1]
        axes.annotate(f"{row[2]:.1f} dBc", (row[1], row[2]), textcoords="offset points", xytext=(4, -12),
                      fontsize=8)
    axes.set_xlabel("fin (MHz), fclk 1 GHz, 256-point coherent record")
    axes.set_ylabel("SFDR (dBc)")
    axes.set_xlim(0, CLOCK_MHZ / 2)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8, loc="lower left")
    axes.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("params", nargs="?", default=os.path.join(ROOT, "build", "model", "tt", "model.params"))
    parser.add_argument("--corner", help="corner named in the title (default: the params file's folder)")
    parser.add_argument("--source", help="source named in the title (default: the params file)")
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "model", "sweep"))
    parser.add_argument("--plot", default=os.path.join(ROOT, "doc", "model_sfdr_fin.png"))
    arguments = parser.parse_args()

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
    plot(rows, arguments.plot, f"dac_model SFDR over fin: {corner}, {source}")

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
