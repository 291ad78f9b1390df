# ==============================================================================
# logic.py: self-checking bench of the synthesised logic into the model
# ==============================================================================
"""Command bench (no corners): rtl/tb_dac_logic.sv in Icarus.

The synthesised dac_logic on the kit's cell models drives dac_model with
model/ideal.params (or --params FILE). Prints failures (failed checks), checks, codes
(cycles driven) and carry_pairs (carry transitions shown on q) from the bench, and cpu_s. Exits non-zero when the build or the simulation fails.
The helpers serve benches/reset.py too.
"""
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from analysis.bench_times import own_cpu_seconds  # noqa: E402
from analysis.figures import LINE  # noqa: E402
from analysis.linearity import MeasurementError  # noqa: E402

PARAMS = os.path.join(ROOT, "model", "ideal.params")
FIGURES = ("failures", "checks", "codes", "carry_pairs")


def folder():
    """The sign-off run's own folder, or build/logic outside one."""
    path = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic")
    os.makedirs(path, exist_ok=True)
    return os.path.abspath(path)


def build(target, where, variables=()):
    """make -C rtl TARGET with the benches' builds in WHERE; its output goes to build.log."""
    line = ["make", "-C", os.path.join(ROOT, "rtl"), "--no-print-directory", f"TB_BUILD={where}",
            *variables, target]
    log = os.path.join(where, f"{target}.log")
    with open(log, "w") as handle:
        status = subprocess.call(line, stdout=handle, stderr=subprocess.STDOUT)
    if status != 0:
        tail = open(log, errors="replace").read().splitlines()[-10:]
        raise MeasurementError(f"make {target} failed (exit {status}):\n  " + "\n  ".join(tail))


def simulate(vvp, log, plusargs=()):
    """Runs vvp; returns the "name = integer" lines it printed. A non-zero exit fails."""
    with open(log, "w") as handle:
        status = subprocess.call(["vvp", "-n", vvp, *plusargs], stdout=handle, stderr=subprocess.STDOUT,
                                 cwd=os.path.dirname(vvp))
    text = open(log, errors="replace").read()
    if status != 0:
        tail = text.splitlines()[-10:]
        raise MeasurementError(f"{os.path.basename(vvp)} failed (exit {status}):\n  " + "\n  ".join(tail))
    values = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match:
            try:
                values[match.group(1)] = int(match.group(2))
            except ValueError:
                continue
    return values, text


def need(values, names, where):
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasurementError(f"{where}: no line for {', '.join(missing)}")
    return [values[name] for name in names]


def main():
    params = PARAMS
    if len(sys.argv) > 1:
        if len(sys.argv) != 3 or sys.argv[1] != "--params":
            raise MeasurementError("usage: logic.py [--params FILE]")
        params = os.path.abspath(sys.argv[2])
    if not os.path.isfile(params):
        raise MeasurementError(f"missing model parameters {params}")
    where = folder()
    build("logic-bench-build", where)
    log = os.path.join(where, "tb_dac_logic.log")
    values, text = simulate(os.path.join(where, "tb_dac_logic.vvp"), log, [f"+params={params}"])
    failures, checks, codes, pairs = need(values, FIGURES, log)
    if checks <= 0:
        raise MeasurementError(f"{log}: no check ran")
    for line in [line for line in text.splitlines() if line.startswith("FAIL")][:10]:
        print(line, file=sys.stderr)
    print(f"failures = {failures}")
    print(f"checks = {checks}")
    print(f"codes = {codes}")
    print(f"carry_pairs = {pairs}")
    print(f"cpu_s = {own_cpu_seconds():.2f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
