# ==============================================================================
# model_static.py: static transfer of dac_model on mismatch draws
# ==============================================================================
"""DNL and INL of the model's 256-code static transfer, one record a mismatch draw.

    python3 analysis/model_static.py [PARAMS] LINEARITY_DIR [--out DIR]

LINEARITY_DIR is the folder of `signoff sim signoff/dac.toml linearity --corner tt --out DIR`.
Each of its 16 samples prints the currents of every LSB unit and segment at full scale
(i_lsb1..15, i_seg1..15, uA) and outp_low_v, the output node in that state; they replace the
currents and v_ref_v of PARAMS. Each code is held two periods and the second period's mean is
its level. DNL and INL are the endpoint fit of analysis/linearity, on the model and on the
bench's own currents.
"""
import argparse
import concurrent.futures
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from analysis import model_run  # noqa: E402
from analysis.figures import need, read_figures  # noqa: E402
from analysis.linearity import CODES, MeasurementError, dnl_inl, dnl_inl_from_currents  # noqa: E402

SAMPLES = 16
CORNER = "tt"
HOLD = 2
UNITS = 15
WORKERS = 2


def sample_logs(folder):
    logs = [os.path.join(folder, "spec", "linearity", f"{CORNER}_sample_{index}", "run.log")
            for index in range(1, SAMPLES + 1)]
    missing = [path for path in logs if not os.path.exists(path)]
    if missing:
        raise MeasurementError(f"{folder}: {len(missing)} of {SAMPLES} sample logs missing, first {missing[0]}")
    return logs


def draw(log):
    """(LSB currents, segment currents) in A and the full-scale output node, from one sample."""
    figures = read_figures(log)
    lsb = need(figures, [f"i_lsb{k}" for k in range(1, UNITS + 1)], log)
    segments = need(figures, [f"i_seg{k}" for k in range(1, UNITS + 1)], log)
    (node,) = need(figures, ["outp_low_v"], log)
    return [x * 1e-6 for x in lsb], [x * 1e-6 for x in segments], node


def static_levels(params, folder, name):
    """Period mean of every code, each code held HOLD periods after one period at code 0."""
    codes = [0] + [code for code in range(CODES) for _ in range(HOLD)]
    wave = model_run.run_record(params, codes, folder, name)
    means = model_run.period_means(wave, 0, len(codes))
    os.unlink(os.path.join(folder, f"{name}.dat"))
    return [means[1 + code * HOLD + HOLD - 1] for code in range(CODES)]


def run_draw(base, log, index, folder):
    lsb, segments, node = draw(log)
    params = dict(base)
    params["v_ref_v"] = node
    for k in range(UNITS):
        params[f"i_lsb_{k + 1}"] = lsb[k]
        params[f"i_seg_{k + 1}"] = segments[k]
    model_dnl, model_inl, _, _ = dnl_inl(static_levels(params, folder, f"draw{index}"))
    bench_dnl, bench_inl = dnl_inl_from_currents(lsb, segments)
    return model_dnl, model_inl, bench_dnl, bench_inl


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("params", nargs="?", default=os.path.join(ROOT, "build", "model", "tt", "model.params"))
    parser.add_argument("linearity")
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "model", "static"))
    arguments = parser.parse_args()

    base = model_run.read_params(arguments.params)
    logs = sample_logs(arguments.linearity)
    model_run.compile_harness(arguments.out)
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(lambda item: run_draw(base, item[1], item[0], arguments.out),
                                enumerate(logs, start=1)))

    print(f"static transfer of dac_model, {arguments.params}, draws of {arguments.linearity}")
    print(f"{'draw':>4} {'model_dnl':>10} {'model_inl':>10} {'bench_dnl':>10} {'bench_inl':>10}  (LSB)")
    for index, row in enumerate(results, start=1):
        print(f"{index:>4} " + " ".join(f"{x:10.5f}" for x in row))
    csv = os.path.join(arguments.out, "static.csv")
    with open(csv, "w", encoding="utf-8") as handle:
        handle.write("draw,model_dnl_lsb,model_inl_lsb,bench_dnl_lsb,bench_inl_lsb\n")
        for index, row in enumerate(results, start=1):
            handle.write(f"{index}," + ",".join(f"{x:.6f}" for x in row) + "\n")

    names = ["model_dnl_lsb", "model_inl_lsb", "bench_dnl_lsb", "bench_inl_lsb"]
    for column, name in enumerate(names):
        worst = max(range(SAMPLES), key=lambda k: results[k][column])
        print(f"{name} = {results[worst][column]:.5f}  (draw {worst + 1})")
    print(f"dnl_difference_lsb = {max(abs(row[0] - row[2]) for row in results):.5f}")
    print(f"inl_difference_lsb = {max(abs(row[1] - row[3]) for row in results):.5f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"model_static: {error}", file=sys.stderr)
        sys.exit(1)
