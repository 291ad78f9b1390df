# ==============================================================================
# model_check.py: the model's fit and the model alone at tt, on short runs
# ==============================================================================
"""`make model-check`: the sfdr bench at tt with its short record (the block run and the
whole-chain warm-up, no 256-cycle record), then the model's figures against the
specification's limits:

    model_dnl_lsb  <= the dnl row's max      (fitted unit and segment currents)
    model_inl_lsb  <= the inl row's max
    model_sfdr_dbc >= the sfdr row's min     (the model on the 256-point record at 3/256)

    python3 analysis/model_check.py OUT

Prints each figure with its limit, "model-check: PASS" or "model-check: FAIL ..." (exit 1),
and cpu_s, the CPU seconds of this script and the runs it waited for; a missing figure or a
failed run fails. The fitted parameter file is copied to
build/model/tt/model.params for the model's long records.
"""
import os
import shutil
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from analysis.bench_times import own_cpu_seconds  # noqa: E402
from analysis.linearity import MeasurementError  # noqa: E402
from analysis.signoff_sim import ROOT, command, configuration, run, run_figures  # noqa: E402

CONFIG = "signoff/dac.toml"
CORNER = "tt"
# figure of the model: (row whose limit it takes, bound of that row)
CHECKS = {"model_dnl_lsb": ("dnl", "max"), "model_inl_lsb": ("inl", "max"), "model_sfdr_dbc": ("sfdr", "min")}
PARAMS_COPY = os.path.join("build", "model", CORNER, "model.params")


def limits(config):
    rows = {spec["name"]: spec for spec in config.get("spec", [])}
    found = {}
    for figure, (row, bound) in CHECKS.items():
        if row not in rows or bound not in rows[row]:
            raise MeasurementError(f"{CONFIG}: row {row} has no {bound}")
        found[figure] = (bound, rows[row][bound])
    return found


def judge(figures, bounds):
    """Failure texts of the model's figures against their bounds; a missing one fails."""
    failures = []
    for figure, (bound, limit) in bounds.items():
        if figure not in figures:
            failures.append(f"{figure} not printed")
            continue
        value = figures[figure]
        ok = value <= limit if bound == "max" else value >= limit
        print(f"model-check: {figure} = {value:g} ({bound} {limit:g}) {'met' if ok else 'MISSED'}")
        if not ok:
            failures.append(f"{figure} = {value:g} against {bound} {limit:g}")
    return failures


def main(out):
    bounds = limits(configuration(CONFIG))
    folder = os.path.join(ROOT, out, "spec", "sfdr", CORNER)
    status, _ = run(command(CONFIG, ["sfdr"], [CORNER], out, defines={"record": "short"}),
                    follow=(os.path.join(folder, "command.log"), "sfdr: "))
    figures = run_figures(folder)
    params = os.path.join(folder, "model.params")
    if not os.path.isfile(params):
        raise MeasurementError(f"no fitted parameter file (signoff exit {status}); see {folder}")
    failures = judge(figures, bounds)
    os.makedirs(os.path.dirname(os.path.join(ROOT, PARAMS_COPY)), exist_ok=True)
    shutil.copyfile(params, os.path.join(ROOT, PARAMS_COPY))
    if failures:
        print("model-check: FAIL " + "; ".join(failures))
        return 1
    print(f"model-check: PASS (parameters in {PARAMS_COPY})")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: model_check.py OUT", file=sys.stderr)
        sys.exit(2)
    try:
        status = main(sys.argv[1])
    except MeasurementError as error:
        print(f"model-check: FAIL {error}")
        status = 1
    print(f"cpu_s = {own_cpu_seconds():.2f}")
    sys.exit(status)
