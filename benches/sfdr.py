# ==============================================================================
# sfdr.py: whole-chain coherent sine record, SFDR and analog power
# ==============================================================================
"""Command bench: runs dac_top on a full-scale coherent sine at this corner.

Prints sfdr_dbc from the 256 period means, avdd_mw over the record, and cpu_s, the CPU
seconds of this bench and its ngspice run. A heartbeat line every minute goes to stderr
(the run's command.log).
"""
import os
import re
import resource
import select
import subprocess
import sys
import time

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
HEARTBEAT_S = 60
# ngspice's batch progress line, ended by a carriage return
REFERENCE = re.compile(r"Reference value\s*:\s*(\S+)")


def record_codes():
    codes = sine_codes(RECORD, SIGNAL_BIN, 0.1)
    return [codes[(k - WARM_UP) % RECORD] for k in range(WARM_UP + RECORD)]


def period_means(wave, first, count):
    means = []
    for index in range(first, first + count):
        edge = index + chain.LATENCY
        means.append(window_mean(wave["time"], wave["vout"], chain.rise_ns(edge) * NS, chain.rise_ns(edge + 1) * NS))
    return means


def cpu_seconds():
    """CPU time of this script and of every child it waited for (ngspice)."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def run_ngspice(deck, folder, log_path, stop_ns):
    """Runs ngspice on deck, copying its output to log_path. A heartbeat line goes to stderr
    (signoff's command.log) every HEARTBEAT_S: wall and CPU time so far, and the simulated
    time when ngspice prints it (signoff's start-up file sets norefvalue, which stops it)."""
    started = time.monotonic()
    last_beat = started
    simulated = None
    with open(log_path, "wb") as log:
        child = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=subprocess.PIPE,
                                 stderr=subprocess.STDOUT)
        pending = b""
        while True:
            ready, _, _ = select.select([child.stdout], [], [], 1.0)
            if ready:
                chunk = child.stdout.read1(65536)
                if not chunk:
                    break
                log.write(chunk)
                *pieces, pending = re.split(rb"[\r\n]", pending + chunk)
                for piece in pieces:
                    match = REFERENCE.search(piece.decode(errors="replace"))
                    if match:
                        simulated = match.group(1)
            now = time.monotonic()
            if now - last_beat >= HEARTBEAT_S:
                last_beat = now
                where = f", {float(simulated) / NS:.0f} of {stop_ns:.0f} ns simulated" if simulated else ""
                print(f"sfdr: ngspice running, {(now - started) / 60:.1f} min wall, "
                      f"{process_cpu_seconds(child.pid) / 60:.1f} min CPU{where}", file=sys.stderr, flush=True)
        return child.wait()


def process_cpu_seconds(pid):
    """CPU seconds of a running process, from the kernel's count."""
    try:
        with open(f"/proc/{pid}/stat") as handle:
            fields = handle.read().rsplit(")", 1)[1].split()
    except OSError:
        return float("nan")
    return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")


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
    # end of the transient, as chain.deck sets it
    stop_ns = chain.rise_ns(len(record_codes()) - 1 + chain.LATENCY + 2)
    log_path = os.path.join(folder, "sfdr_chain.log")
    status = run_ngspice(deck, folder, log_path, stop_ns)
    output = open(log_path, errors="replace").read()
    if status != 0 or "chain_done = 1" not in output:
        raise MeasurementError(f"ngspice failed (exit {status}); see sfdr_chain.log")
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
    print(f"cpu_s = {cpu_seconds():.2f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, KeyError) as error:
        print(f"sfdr: {error}", file=sys.stderr)
        sys.exit(1)
