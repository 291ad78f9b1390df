# ==============================================================================
# sfdr.py: whole-chain coherent sine record, SFDR and analog power
# ==============================================================================
"""Command bench: runs dac_top on a full-scale coherent sine at this corner.

Prints sfdr_dbc from the 256 period means and avdd_mw over the record.
"""
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from analysis.linearity import MeasurementError  # noqa: E402
from analysis.spectrum import sfdr_dbc, sine_codes  # noqa: E402
from analysis.waveform import read_wrdata, window_mean  # noqa: E402
from benches import chain  # noqa: E402

NS = 1e-9
WARM_UP = 8
RECORD = 256
SIGNAL_BIN = 3
SCHEMATIC_CELLS = ["dac_vi", "dac_bias", "dac_switch", "dac_driver", "dac_clkbuf", "dac_load"]


def record_codes():
    codes = sine_codes(RECORD, SIGNAL_BIN, 0.1)
    return [codes[(k - WARM_UP) % RECORD] for k in range(WARM_UP + RECORD)]


def period_means(wave, first, count):
    means = []
    for index in range(first, first + count):
        edge = index + chain.LATENCY
        means.append(window_mean(wave["time"], wave["vout"], chain.rise_ns(edge) * NS, chain.rise_ns(edge + 1) * NS))
    return means


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    # dac_array comes from sign-off's netlist (its layout, once drawn); the other leaf
    # blocks are schematics, and the logic wrapper needs the project's root in its path
    wrapper = os.path.join(folder, "dac_logic_cosim.spice")
    with open(os.path.join(ROOT, "spice", "dac_logic_cosim.spice")) as source, open(wrapper, "w") as copy:
        copy.write(source.read().replace("$ROOT", ROOT))
    header = [os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]]
    header += [os.path.join(ROOT, "spice", f"{cell}.spice") for cell in SCHEMATIC_CELLS]
    header += [os.path.join(ROOT, "spice", name) for name in chain.LEVELS if name != "dac_logic_cosim.spice"]
    header += [wrapper]
    text = chain.deck(record_codes(), "sfdr: whole converter, coherent sine at 3/256 of 1 GS/s",
                      waveform="sfdr.dat", header=header, levels=False)
    deck = os.path.join(folder, "sfdr_chain.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    with open(os.path.join(folder, "sfdr_chain.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    output = open(os.path.join(folder, "sfdr_chain.log"), errors="replace").read()
    if result.returncode != 0 or "chain_done = 1" not in output:
        raise MeasurementError(f"ngspice failed (exit {result.returncode}); see sfdr_chain.log")
    wave = read_wrdata(os.path.join(folder, "sfdr.dat"), ["vout", "iavdd"])
    means = period_means(wave, WARM_UP, RECORD)
    sfdr = sfdr_dbc(means, SIGNAL_BIN)
    start = chain.rise_ns(WARM_UP + chain.LATENCY) * NS
    stop = chain.rise_ns(WARM_UP + RECORD + chain.LATENCY) * NS
    power = window_mean(wave["time"], wave["iavdd"], start, stop) * vdd * 1e3
    with open(os.path.join(folder, "period_means.csv"), "w") as handle:
        handle.write("period,vout_v\n")
        for index, value in enumerate(means):
            handle.write(f"{index},{value:.9e}\n")
    print(f"sfdr_dbc = {sfdr:.3f}")
    print(f"avdd_mw = {power:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, KeyError) as error:
        print(f"sfdr: {error}", file=sys.stderr)
        sys.exit(1)
