# ==============================================================================
# sfdr.py: whole-chain coherent sine record, SFDR and analog power
# ==============================================================================
"""Command bench: the whole chain on a full-scale coherent sine at this corner, and the
real-number model fitted to it.

    python3 benches/sfdr.py [--record full|short]

full (the sign-off run): the block run of the model's static parameters
(benches/model_blocks.py), then one whole-chain record: a warm-up of steps (0 to 255 and back,
the carries 15/16, 127/128 and 239/240 both ways, each code held two periods) and 8 lead-in
cycles, then 256 record cycles of round(127.5 + 127.5 sin(2 pi 3 k / 256 + 0.1)). The warm-up
gives the model its delay, time constant and carry glitches (analysis/model_fit.py), so no
second chain run is needed. The model (model/dac_model.sv) then runs in Icarus on the same
codes, and on a sine at 115/256.
short (`make model-check`): the block run and the warm-up only; the model's figures, and no
transistor SFDR.

Prints sfdr_dbc from the 256 period means, avdd_mw over the record, model_sfdr_dbc,
model_error_db = |model_sfdr_dbc - sfdr_dbc|, model_sfdr115_dbc, the fitted parameters
(fit_*), the static DNL and INL of the fitted currents (model_dnl_lsb, model_inl_lsb), and
cpu_s, the CPU seconds of this bench and its child runs. model.params in the run folder is
the fitted parameter file. A heartbeat line every minute goes to stderr (command.log).
"""
import os
import re
import select
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from analysis import model_fit  # noqa: E402
from analysis.bench_times import own_cpu_seconds  # noqa: E402
from analysis.figures import read_figures  # noqa: E402
from analysis.linearity import MeasurementError, dnl_inl_from_currents  # noqa: E402
from analysis.model_run import RECORD, model_sfdr, period_means, sine_record  # noqa: E402
from analysis.spectrum import sfdr_dbc  # noqa: E402
from analysis.waveform import read_wrdata, window_mean  # noqa: E402
from benches import chain, model_blocks  # noqa: E402

NS = 1e-9
PS = 1e-12
SIGNAL_BIN = 3
NYQUIST_BIN = 115           # the stretch row's tone, on the model only
# warm-up steps, each held model_fit.HOLD_PERIODS periods; events name the fitted steps
WARM_UP = [128, 0, 255, 0, 15, 16, 15, 127, 128, 127, 239, 240, 239]
EVENTS = {2: "up", 3: "down", 5: "up_1", 6: "down_1", 8: "up_8", 9: "down_8", 11: "up_15", 12: "down_15"}
SCHEMATIC_CELLS = ["dac_vi", "dac_bias", "dac_switch", "dac_driver", "dac_clkbuf", "dac_load"]
HEARTBEAT_S = 60
# ngspice's batch progress line, ended by a carriage return
REFERENCE = re.compile(r"Reference value\s*:\s*(\S+)")


def warm_up_codes():
    return [code for code in WARM_UP for _ in range(model_fit.HOLD_PERIODS)]


def record_codes(signal_bin=SIGNAL_BIN):
    """Warm-up steps, lead-in, then the 256-code sine; returns (codes, index of the first record code)."""
    codes = warm_up_codes() + sine_record(signal_bin)
    return codes, len(codes) - RECORD


def event_edges():
    """Latching edge (s, at the clk port) of each fitted step of the warm-up."""
    return {name: chain.rise_ns(index * model_fit.HOLD_PERIODS + chain.LATENCY) * NS
            for index, name in EVENTS.items()}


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


def header_files(folder):
    """Models and cells for this corner: dac_array from sign-off's netlist (its layout), the
    other leaf blocks as schematics, the levels above, and the logic wrapper, which needs the
    project's root in its path."""
    wrapper = os.path.join(folder, "dac_logic_cosim.spice")
    with open(os.path.join(ROOT, "spice", "dac_logic_cosim.spice")) as source, open(wrapper, "w") as copy:
        copy.write(source.read().replace("$ROOT", ROOT))
    header = [os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]]
    header += [os.path.join(ROOT, "spice", f"{cell}.spice") for cell in SCHEMATIC_CELLS]
    blocks = list(header)
    header += [os.path.join(ROOT, "spice", name) for name in chain.LEVELS if name != "dac_logic_cosim.spice"]
    return blocks, header + [wrapper]


def run_deck(text, name, folder, stop_ns, done):
    """Writes and runs one deck; fails unless ngspice ends well and prints done."""
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    log_path = os.path.join(folder, f"{name}.log")
    status = run_ngspice(deck, folder, log_path, stop_ns)
    output = open(log_path, errors="replace").read()
    if status != 0 or f"{done} = 1" not in output:
        raise MeasurementError(f"ngspice failed (exit {status}); see {name}.log")
    return log_path


def main():
    record = "full"
    if len(sys.argv) > 1:
        if len(sys.argv) != 3 or sys.argv[1] != "--record" or sys.argv[2] not in ("full", "short"):
            raise MeasurementError("usage: sfdr.py [--record full|short]")
        record = sys.argv[2]
    folder = os.environ["SIGNOFF_DIR"]
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    vdd = float(os.environ["SIGNOFF_VDD"])
    blocks, header = header_files(folder)

    # static parameters: one operating-point run of the array, switches and bias
    log = run_deck(model_blocks.deck(blocks), "model_blocks", folder, 0, "blocks_done")
    params = model_fit.static_parameters(read_figures(log), "model_blocks.log")

    # the whole chain: warm-up steps, then (full) the record
    codes, first = record_codes()
    chain_codes = codes if record == "full" else warm_up_codes()
    text = chain.deck(chain_codes, "sfdr: whole converter, warm-up steps and a coherent sine at 3/256 of 1 GS/s",
                      waveform="sfdr.dat", header=header, levels=False)
    stop_ns = chain.rise_ns(len(chain_codes) - 1 + chain.LATENCY + 2)
    run_deck(text, "sfdr_chain", folder, stop_ns, "chain_done")
    wave = read_wrdata(os.path.join(folder, "sfdr.dat"), ["vout", "iavdd"])

    # dynamic parameters from the warm-up of the same record; the LSB of vout from the block
    # run serves the fit's check that a step is there
    lsb = [params[f"i_lsb_{k}"] for k in range(1, 16)]
    seg = [params[f"i_seg_{k}"] for k in range(1, 16)]
    lsb_v = 2 * params["r_load_ohm"] * (sum(lsb) + sum(seg)) / 255
    params.update(model_fit.dynamic_parameters(wave["time"], wave["vout"], event_edges(), chain.PERIOD_NS * NS, lsb_v))
    params_path = os.path.join(folder, "model.params")
    model_fit.write_params(params_path, params, [
        f"dac_model parameters, corner {corner}: written by benches/sfdr.py (analysis/model_fit.py)",
        "from this run's block run (model_blocks.log) and whole-chain warm-up (sfdr.dat)"])

    # the model on the same codes, and at 115/256
    model, _ = model_sfdr(params_path, codes, first, RECORD, SIGNAL_BIN, os.path.join(folder, "model_3"))
    codes_115, first_115 = record_codes(NYQUIST_BIN)
    model_115, _ = model_sfdr(params_path, codes_115, first_115, RECORD, NYQUIST_BIN,
                              os.path.join(folder, "model_115"))

    model_dnl, model_inl = dnl_inl_from_currents(lsb, seg)

    if record == "full":
        means = period_means(wave, first, RECORD)
        sfdr = sfdr_dbc(means, SIGNAL_BIN)
        start = chain.rise_ns(first + chain.LATENCY) * NS
        stop = chain.rise_ns(first + RECORD + chain.LATENCY) * NS
        power = window_mean(wave["time"], wave["iavdd"], start, stop) * vdd * 1e3
        with open(os.path.join(folder, "period_means.csv"), "w") as handle:
            handle.write("period,vout_v\n")
            for index, value in enumerate(means):
                handle.write(f"{index},{value:.9e}\n")
        print(f"sfdr_dbc = {sfdr:.3f}")
        print(f"avdd_mw = {power:.4f}")
        print(f"model_error_db = {abs(model - sfdr):.3f}")
    print(f"model_sfdr_dbc = {model:.3f}")
    print(f"model_sfdr115_dbc = {model_115:.3f}")
    print(f"model_dnl_lsb = {model_dnl:.5f}")
    print(f"model_inl_lsb = {model_inl:.5f}")
    print(f"fit_fs_ma = {(sum(lsb) + sum(seg)) * 1e3:.5f}")
    print(f"fit_r_load_ohm = {params['r_load_ohm']:.4f}")
    print(f"fit_rout_seg_kohm = {1e-3 / max(params[f'g_seg_{k}'] for k in range(1, 16)):.2f}")
    for way in ("up", "down"):
        print(f"fit_delay_{way}_ps = {params[f'delay_{way}_s'] / PS:.2f}")
        print(f"fit_tau_{way}_ps = {params[f'tau_{way}_s'] / PS:.2f}")
        for c in model_fit.CARRIES:
            print(f"fit_glitch_{way}_{c}_lsbps = {params[f'glitch_{way}_{c}_vs'] / lsb_v / PS:.2f}")
    print(f"cpu_s = {own_cpu_seconds():.2f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, KeyError) as error:
        print(f"sfdr: {error}", file=sys.stderr)
        sys.exit(1)
