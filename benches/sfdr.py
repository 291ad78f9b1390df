# ==============================================================================
# sfdr.py: whole-chain sine records, SFDR, power and the model
# ==============================================================================
"""Command bench: the whole converter on coherent sine records at this corner, and the
real-number model fitted from the same runs.

    python3 benches/sfdr.py [--record full|short|tone] [--tone BIN] [--replay]
"""
import argparse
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
from analysis import nyquist  # noqa: E402
from analysis.model_run import RECORD, model_sfdr, period_means, run_record  # noqa: E402
from analysis.spectrum import sfdr_dbc, sine_codes  # noqa: E402
from analysis.waveform import read_wrdata, window_mean  # noqa: E402
from benches import chain, model_blocks  # noqa: E402

NS = 1e-9
PS = 1e-12
PERIOD_S = chain.PERIOD_NS * NS
SIGNAL_BIN = 3
NYQUIST_BIN = 115           # the stretch row's tone, on the model only

# warm-up, each code held model_fit.HOLD_PERIODS periods: the carries 15/16, 127/128 and
# 239/240 both ways; a ladder of steps that leave the low nibble at 8, sizes 16 to 240 in
# both directions, whose 240-code steps also give the model its delay and tau; then steps
# that move only LSB units (128 to 143) or only one segment (128 to 144), for the skew
WARM_UP = [128, 15, 16, 15, 127, 128, 127, 239, 240, 239,
           120, 136, 104, 152, 72, 184, 40, 216, 8, 248, 8,
           128, 143, 128, 144, 128]
EVENTS = {19: "up", 20: "down", 2: "up_1", 3: "down_1", 5: "up_8", 6: "down_8", 8: "up_15", 9: "down_15"}
LADDER = range(11, 21)
# the model's fit also takes the steps of 112 to 120 codes off mid-scale (128/15, 15/127,
# 127/239, 239/120, 8/128), from which its delay's level slope comes
FIT_STEPS = [1, 4, 7, 10] + list(LADDER) + [21]
SKEW = {22: "lsb_up", 23: "lsb_down", 24: "msb_up", 25: "msb_down"}

# near-Nyquist record: 64 codes at 29/64 of the clock, after a lead-in of its own last codes,
# in a run of its own at XSPICE's trtol of 1. With the chain decks' trtol 7 its lead-in missed
# the 0.5 LSB periodicity check at tt (0.73 LSB) and read 0.32 dB above the trtol-1 figure,
# whose lead-in passed (0.23 LSB), at 1.6 times the CPU.
TONE_TRTOL_REASON = "the near-Nyquist steps' shapes are the figure, and its lead-in must be periodic"
TONE_BIN = 29
TONE_COUNT = 64
TONE_PHASE = 0.3
TONE_LEAD_IN = 20
# one code after the record, its first: the drivers' data inputs take the next code during a
# period, and their feedthrough made the record's last period differ from the lead-in's by
# 1.10 LSB at ff_cold when nothing followed it (0.08 LSB in its mean)
TONE_LEAD_OUT = 1

# 3/256 record, in a run of its own after a lead-in of its own last codes (its periods match
# the record's within 0.013 LSB from the second one on). Its slow codes take a 50 ps step
# limit: at tt 62.545 dBc against 62.503 with 20 ps and the model error 0.296 dB against
# 0.255, at 0.88 of the time points. A 20 ps limit moved the near-Nyquist record by 0.57 dB
# and the skew by 1.2 ps, and 50 ps the skew by 8.8 ps, so the warm-up and that record keep
# chain.TMAX_PS. Its reltol is 5e-3 (1e-3 in the other chain runs): at tt its period means
# stay within 0.16 LSB (0.06 rms) of those at 1e-3, 62.455 against 62.545 dBc, model error
# 0.207 against 0.296 dB, at 0.64 of the CPU.
RECORD_PHASE = 0.1
RECORD_LEAD_IN = 4
RECORD_TMAX_PS = 50
RECORD_RELTOL = 5e-3

SCHEMATIC_CELLS = ["dac_vi", "dac_bias", "dac_switch", "dac_neut_lsb", "dac_neut_msb",
                   "dac_driver", "dac_clkbuf", "dac_steer"]
HEARTBEAT_S = 60
# the chain deck's progress line
REFERENCE = re.compile(r"simulated\s+(\S+)\s+s")


def warm_up_codes():
    return [code for code in WARM_UP for _ in range(model_fit.HOLD_PERIODS)]


def tone_codes(tone_bin=TONE_BIN):
    """The near-Nyquist record with its lead-in and lead-out: its last TONE_LEAD_IN codes, its
    TONE_COUNT codes, then its first TONE_LEAD_OUT codes."""
    codes = sine_codes(TONE_COUNT, tone_bin, TONE_PHASE)
    return codes[-TONE_LEAD_IN:] + codes + codes[:TONE_LEAD_OUT]


def record_codes(signal_bin=SIGNAL_BIN):
    """Codes of the 3/256 run: the record's last RECORD_LEAD_IN codes, then its RECORD codes;
    and the index of its first record code."""
    codes = sine_codes(RECORD, signal_bin, RECORD_PHASE)
    return codes[-RECORD_LEAD_IN:] + codes, RECORD_LEAD_IN


def latch_edge_s(index):
    """Latching edge at the clk port (s) of the code at index of the chain run."""
    return chain.rise_ns(index + chain.LATENCY) * NS


def event_edges():
    """Latching edge (s, at the clk port) of each fitted step of the warm-up."""
    return {name: latch_edge_s(index * model_fit.HOLD_PERIODS) for index, name in EVENTS.items()}


def warm_up_steps(indices):
    """(latching edge s, code before, code after) of the warm-up steps at indices."""
    return [(latch_edge_s(index * model_fit.HOLD_PERIODS), WARM_UP[index - 1], WARM_UP[index])
            for index in indices]


def run_ngspice(deck, folder, log_path, stop_ns):
    """Runs ngspice on deck, copying its output to log_path. A heartbeat line goes to stderr
    (signoff's command.log) every HEARTBEAT_S: wall and CPU time so far, and the simulated
    time when ngspice prints it (signoff's start-up file sets norefvalue, which stops it)."""
    started = time.monotonic()
    last_beat = started
    simulated = None
    with open(log_path, "wb") as log:
        child = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", deck], cwd=folder, stdout=subprocess.PIPE,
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
    # ngspice folds a netlist line to lower case, the cosim's path too; a logic that did not
    # load leaves the converter at one code and the run carries on
    if "co-simulator input counts" in output or "Unable to open input file" in output:
        raise MeasurementError(f"the logic did not load in d_cosim (a path with capitals?); see {name}.log")
    return log_path


def arguments():
    parser = argparse.ArgumentParser(description="whole-chain records, SFDR and the model at this corner")
    parser.add_argument("--record", choices=("full", "short", "tone"), default="full",
                        help="full: both records; short: the warm-up alone; tone: the near-Nyquist record alone")
    parser.add_argument("--tone", type=int, default=TONE_BIN, help="bin of the near-Nyquist tone in 64")
    parser.add_argument("--replay", action="store_true",
                        help="measure the run folder's own waveforms again, no simulation")
    return parser.parse_args()


def simulate(folder, record, tone_bin):
    """The block run, then the whole chain: the warm-up run, the near-Nyquist run unless short,
    and the 3/256 run for full."""
    blocks, header = header_files(folder)
    run_deck(model_blocks.deck(blocks), "model_blocks", folder, 0, "blocks_done")
    runs = [("sfdr_chain", "sfdr.dat", warm_up_codes(), chain.TMAX_PS, chain.RELTOL, False,
             "warm-up steps")]
    if record != "short":
        runs.append(("sfdr_tone", "tone.dat", tone_codes(tone_bin), chain.TMAX_PS, chain.RELTOL,
                     TONE_TRTOL_REASON, f"a coherent sine at {tone_bin}/64 of 1 GS/s"))
    if record == "full":
        runs.append(("sfdr_record", "record.dat", record_codes()[0], RECORD_TMAX_PS, RECORD_RELTOL,
                     False, "a coherent sine at 3/256 of 1 GS/s"))
    for name, waveform, codes, tmax_ps, reltol, fine, what in runs:
        text = chain.deck(codes, f"sfdr: whole converter, {what}", waveform=waveform, header=header,
                          levels=False, progress=True, tmax_ps=tmax_ps, reltol=reltol, fine=fine)
        run_deck(text, name, folder, chain.rise_ns(len(codes) - 1 + chain.LATENCY + 2), "chain_done")


def main():
    options = arguments()
    folder = os.environ["SIGNOFF_DIR"]
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    vdd = float(os.environ["SIGNOFF_VDD"])
    if not options.replay:
        simulate(folder, options.record, options.tone)
    report(folder, corner, vdd, options.record, options.tone)


def report(folder, corner, vdd, record, tone_bin):
    params = model_fit.static_parameters(read_figures(os.path.join(folder, "model_blocks.log")),
                                         "model_blocks.log")
    wave = read_wrdata(os.path.join(folder, "sfdr.dat"), ["vout", "iavdd"])

    # dynamic parameters from the warm-up; the LSB of vout from the block run serves the
    # fit's check that a step is there
    lsb = [params[f"i_lsb_{k}"] for k in range(1, 16)]
    seg = [params[f"i_seg_{k}"] for k in range(1, 16)]
    lsb_v = 2 * params["r_load_ohm"] * (sum(lsb) + sum(seg)) / 255
    params.update(model_fit.dynamic_parameters(wave["time"], wave["vout"], event_edges(), PERIOD_S, lsb_v,
                                                warm_up_steps(FIT_STEPS)))
    params_path = os.path.join(folder, "model.params")
    model_fit.write_params(params_path, params, [
        f"dac_model parameters, corner {corner}: written by benches/sfdr.py (analysis/model_fit.py)",
        "from this run's block run (model_blocks.log) and whole-chain warm-up (sfdr.dat)"])

    # step figures of the warm-up
    print_step_figures(wave, lsb_v)

    # the model on the 3/256 record and on the stretch row's tone at 115/256
    codes, first = record_codes()
    model, _ = model_sfdr(params_path, codes, first, RECORD, SIGNAL_BIN, os.path.join(folder, "model_3"))
    codes_115, first_115 = record_codes(NYQUIST_BIN)
    model_115, _ = model_sfdr(params_path, codes_115, first_115, RECORD, NYQUIST_BIN,
                              os.path.join(folder, "model_115"))
    model_dnl, model_inl = dnl_inl_from_currents(lsb, seg)

    if record == "full":
        sine = read_wrdata(os.path.join(folder, "record.dat"), ["vout", "iavdd"])
        means = period_means(sine, first, RECORD)
        sfdr = sfdr_dbc(means, SIGNAL_BIN)
        start = latch_edge_s(first)
        power = window_mean(sine["time"], sine["iavdd"], start, latch_edge_s(first + RECORD)) * vdd * 1e3
        with open(os.path.join(folder, "period_means.csv"), "w") as handle:
            handle.write("period,vout_v\n")
            for index, value in enumerate(means):
                handle.write(f"{index},{value:.9e}\n")
        continuous = nyquist.continuous_sfdr(sine["time"], sine["vout"], start, PERIOD_S, RECORD, SIGNAL_BIN)
        print(f"sfdr_dbc = {sfdr:.3f}")
        print(f"sfdr_continuous_dbc = {continuous:.3f}")
        print(f"avdd_mw = {power:.4f}")
        print(f"model_error_db = {abs(model - sfdr):.3f}")
    if record != "short":
        tone = read_wrdata(os.path.join(folder, "tone.dat"), ["vout", "iavdd"])
        print_tone(folder, tone, tone_codes(tone_bin), TONE_LEAD_IN, tone_bin, lsb_v, vdd, params_path)
    print(f"model_sfdr_dbc = {model:.3f}")
    print(f"model_sfdr115_dbc = {model_115:.3f}")
    print(f"model_dnl_lsb = {model_dnl:.5f}")
    print(f"model_inl_lsb = {model_inl:.5f}")
    print(f"fit_fs_ma = {(sum(lsb) + sum(seg)) * 1e3:.5f}")
    print(f"fit_r_load_ohm = {params['r_load_ohm']:.4f}")
    print(f"fit_rout_seg_kohm = {1e-3 / max(params[f'g_seg_{k}'] for k in range(1, 16)):.2f}")
    for way in ("up", "down"):
        print(f"fit_delay_{way}_ps = {params[f'delay_{way}_s'] / PS:.2f}")
        print(f"fit_delay_slope_{way}_ps = {params[f'delay_slope_{way}_s'] / PS:.4f}")
        print(f"fit_delay_level_{way}_ps = {params[f'delay_level_{way}_s'] / PS:.4f}")
        print(f"fit_tau_{way}_ps = {params[f'tau_{way}_s'] / PS:.2f}")
        print(f"fit_kick_{way}_ps = {params[f'kick_{way}_s'] / PS:.2f}")
        print(f"fit_kick_slope_{way}_ps = {params[f'kick_slope_{way}_s'] / PS:.4f}")
        print(f"fit_kick_time_{way}_ps = {params[f'kick_time_{way}_s'] / PS:.2f}")
        print(f"fit_kick_width_{way}_ps = {params[f'kick_width_{way}_s'] / PS:.2f}")
        for c in model_fit.CARRIES:
            print(f"fit_glitch_{way}_{c}_lsbps = {params[f'glitch_{way}_{c}_vs'] / lsb_v / PS:.2f}")
    print(f"cpu_s = {own_cpu_seconds():.2f}")


def print_step_figures(wave, lsb_v):
    """Nonlinear part of the period-mean error, mid-point spread and skew of the warm-up steps."""
    ladder = nyquist.step_responses(wave["time"], wave["vout"], warm_up_steps(LADDER), PERIOD_S, lsb_v)
    _, b = nyquist.nonlinear_fit(ladder)
    print(f"step_nonlinear_lsb = {b * 255 ** 2:.3f}")
    print(f"step_midpoint_spread_ps = {nyquist.midpoint_spread(ladder) / PS:.2f}")
    full_scale = [index for index, name in EVENTS.items() if name in ("up", "down")]
    full = nyquist.step_responses(wave["time"], wave["vout"], warm_up_steps(full_scale), PERIOD_S, lsb_v)
    print(f"step_excursion_lsb = {max(step.excursion for step in full):.2f}")
    skew = nyquist.step_responses(wave["time"], wave["vout"], warm_up_steps(SKEW), PERIOD_S, lsb_v)
    print(f"skew_ps = {nyquist.skew(skew[:2], skew[2:]) / PS:.3f}")


def print_tone(folder, wave, codes, tone_first, tone_bin, lsb_v, vdd, params_path):
    """Figures of the near-Nyquist record. Unless its lead-in made it periodic, the two row
    figures are withheld (so their rows fail) and the spectrum is printed under another name."""
    start = latch_edge_s(tone_first)
    stop = latch_edge_s(tone_first + TONE_COUNT)
    mismatch = nyquist.periodicity_mismatch(wave["time"], wave["vout"], start - PERIOD_S, stop - PERIOD_S,
                                            PERIOD_S, lsb_v)
    try:
        nyquist.require_periodic(mismatch)
        periodic = True
    except MeasurementError as error:
        print(f"sfdr: {error}", file=sys.stderr)
        periodic = False
    print(f"nyquist_periodic_lsb = {mismatch:.3f}")

    record = codes[tone_first:tone_first + TONE_COUNT]
    means = period_means(wave, tone_first, TONE_COUNT)
    power = window_mean(wave["time"], wave["iavdd"], start, stop) * vdd * 1e3
    sfdr = nyquist.continuous_sfdr(wave["time"], wave["vout"], start, PERIOD_S, TONE_COUNT, tone_bin)
    model_wave = run_record(params_path, codes, os.path.join(folder, "model_tone"))
    model_cont = nyquist.continuous_sfdr(model_wave["time"], model_wave["vout"], start, PERIOD_S, TONE_COUNT, tone_bin)
    model_means = sfdr_dbc(period_means(model_wave, tone_first, TONE_COUNT), tone_bin)
    name = "sfdr_nyquist" if periodic else "sfdr_nyquist_withheld"
    print(f"{name}_dbc = {sfdr:.3f}")
    print(f"{name}_means_dbc = {sfdr_dbc(means, tone_bin):.3f}")
    print(f"sfdr_nyquist_ideal_dbc = {nyquist.staircase_sfdr(record, tone_bin):.3f}")
    print(f"avdd_nyquist_mw = {power:.4f}")
    print(f"model_sfdr_nyquist_dbc = {model_cont:.3f}")
    print(f"model_sfdr_nyquist_means_dbc = {model_means:.3f}")
    if periodic:
        print(f"model_error_nyquist_db = {abs(model_cont - sfdr):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, KeyError) as error:
        print(f"sfdr: {error}", file=sys.stderr)
        sys.exit(1)
