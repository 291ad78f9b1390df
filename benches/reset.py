# ==============================================================================
# reset.py: reset test on the synthesised and the routed netlist
# ==============================================================================
"""Command bench (no corners): rtl/tb_reset.sv in Icarus, once on each netlist.

The synthesised netlist is build/rtl/dac_logic_syn.v (make rtl), the routed one the stock
flow's final Verilog (make flow). Prints unknown_outputs_synth, unknown_outputs_routed and
unknown_outputs (their sum), and cpu_s. A missing netlist, a failed build or a simulation
that does not finish exits non-zero.
"""
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from analysis.linearity import MeasurementError  # noqa: E402
from analysis.bench_times import own_cpu_seconds  # noqa: E402
from benches.logic import build, folder, need, simulate  # noqa: E402

NETLISTS = {
    "synth": os.path.join(ROOT, "build", "rtl", "dac_logic_syn.v"),
    "routed": os.path.join(ROOT, "build", "flow", "results", "ihp-sg13g2", "dac_logic", "base", "6_final.v"),
}
# flops start unknown: every output must be unknown before reset
OUTPUTS = 30


def main():
    for name, path in NETLISTS.items():
        if not os.path.isfile(path):
            raise MeasurementError(f"missing {name} netlist {os.path.relpath(path, ROOT)}")
    where = folder()
    build("reset-test-build", where, [f"ROUTED={NETLISTS['routed']}"])
    total = 0
    for name in NETLISTS:
        log = os.path.join(where, f"tb_reset_{name}.log")
        values, _ = simulate(os.path.join(where, f"tb_reset_{name}.vvp"), log)
        before, unknown = need(values, ("unknown_before_reset", "unknown_outputs"), log)
        if before != OUTPUTS:
            raise MeasurementError(f"{log}: {before} of {OUTPUTS} outputs unknown before reset; "
                                   "the test needs flops that start unknown")
        print(f"unknown_outputs_{name} = {unknown}")
        total += unknown
    print(f"unknown_outputs = {total}")
    print(f"cpu_s = {own_cpu_seconds():.2f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"reset: {error}", file=sys.stderr)
        sys.exit(1)
