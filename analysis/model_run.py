# ==============================================================================
# model_run.py: code records through the logic and dac_model
# ==============================================================================
"""Runs rtl/dac_logic.sv into model/dac_model.sv under Icarus (model/record_tb.sv).

codes[k] is taken at clock rise k, with the whole chain's timing (benches/chain.py), and the
mean of vout over [rise(k + 2), rise(k + 3)] is the level of code k, as in the sfdr bench.

    python3 analysis/model_run.py [--params FILE] [--bin B] [--out DIR]

prints the model's sfdr_dbc on the sfdr bench's record (8 warm-up and 256 record codes).
"""
import argparse
import math
import os
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from analysis.linearity import MeasurementError  # noqa: E402
from analysis.spectrum import sfdr_dbc, sine_codes  # noqa: E402
from analysis.waveform import read_wrdata, window_mean  # noqa: E402
from benches import chain  # noqa: E402

NS = 1e-9
SOURCES = [os.path.join(ROOT, path) for path in
           ("model/dac_model.sv", "model/record_tb.sv", "rtl/dac_logic.sv", "rtl/dac_therm4.sv")]
IDEAL_PARAMS = os.path.join(ROOT, "model", "ideal.params")
HARNESS = "record_tb.vvp"

# record_tb's output grid and end
GRID_PS = 1
STOP_EDGES_AFTER = 4

LEAD_IN = 8                 # the record's last codes ahead of its first, so it starts as it ends
RECORD = 256


# ---- parameters ----

def read_params(path):
    """Parameters of a params file as a dict, in the model's syntax ("name value", '#' comments)."""
    values = {}
    try:
        lines = open(path, encoding="utf-8").read().splitlines()
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror}") from error
    for number, line in enumerate(lines, start=1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        if len(fields) != 2:
            raise MeasurementError(f"{path} line {number}: not 'name value': {line.strip()}")
        name, text = fields
        try:
            value = float(text)
        except ValueError as error:
            raise MeasurementError(f"{path} line {number}: unreadable value for {name}") from error
        if not math.isfinite(value):
            raise MeasurementError(f"{path} line {number}: {name} not finite")
        if name in values:
            raise MeasurementError(f"{path} line {number}: repeated parameter {name}")
        values[name] = value
    return values


def write_params(values, path, title="dac_model parameters"):
    with open(path, "w", encoding="utf-8") as handle:
        handle.write(f"# {title}\n")
        for name, value in values.items():
            handle.write(f"{name} {value!r}\n")


def params_file(params, folder, name):
    """A path as it is, or a dict written to folder/name.params."""
    if isinstance(params, dict):
        path = os.path.join(folder, f"{name}.params")
        write_params(params, path)
        return path
    return os.fspath(params)


# ---- harness ----

def compile_harness(folder):
    """record_tb compiled once into folder, again only when a source is newer."""
    os.makedirs(folder, exist_ok=True)
    target = os.path.join(folder, HARNESS)
    if os.path.exists(target) and os.path.getmtime(target) >= max(os.path.getmtime(p) for p in SOURCES):
        return target
    handle, partial = tempfile.mkstemp(prefix=HARNESS, dir=folder)
    os.close(handle)
    result = subprocess.run(["iverilog", "-g2012", "-o", partial] + SOURCES,
                            capture_output=True, text=True)
    if result.returncode != 0:
        os.unlink(partial)
        raise MeasurementError(f"iverilog failed (exit {result.returncode}): {result.stderr.strip()}")
    os.replace(partial, target)
    return target


def stop_s(count):
    return chain.rise_ns(count - 1 + STOP_EDGES_AFTER) * NS


def run_record(params, codes, folder, name="record"):
    """Waveform (time, vout, outp, outn) of the model on codes: a list, or a codes file."""
    harness = compile_harness(folder)
    params_path = params_file(params, folder, name)
    if isinstance(codes, (str, os.PathLike)):
        codes_path = os.fspath(codes)
        try:
            count = sum(1 for line in open(codes_path, encoding="utf-8") if line.strip())
        except OSError as error:
            raise MeasurementError(f"{codes_path}: {error.strerror}") from error
    else:
        codes = list(codes)
        count = len(codes)
        codes_path = os.path.join(folder, f"{name}.codes")
        with open(codes_path, "w", encoding="utf-8") as handle:
            handle.writelines(f"{code}\n" for code in codes)
    out_path = os.path.join(folder, f"{name}.dat")
    if os.path.exists(out_path):
        os.unlink(out_path)

    result = subprocess.run(["vvp", "-n", harness, f"+params={params_path}", f"+codes={codes_path}",
                             f"+out={out_path}"], capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w", encoding="utf-8") as handle:
        handle.write(log)
    failed = [line for line in log.splitlines() if "FATAL" in line or "ERROR" in line]
    if result.returncode != 0 or failed:
        raise MeasurementError(f"vvp failed (exit {result.returncode}): "
                               + ("; ".join(failed) or log.strip()[-400:]))

    return read_record(out_path, count)


def read_record(path, count):
    """record_tb's output for count codes, every grid point from 0 to the end."""
    wave = read_wrdata(path, ["vout", "outp", "outn"])
    rows = round(stop_s(count) / (GRID_PS * 1e-12)) + 1
    if wave["time"].size != rows or abs(wave["time"][-1] - stop_s(count)) > 0.5e-12:
        raise MeasurementError(f"{path}: {wave['time'].size} rows to {wave['time'][-1]:.6g} s, "
                               f"expected {rows} to {stop_s(count):.6g} s")
    return wave


def period_means(wave, first, count):
    """Mean of vout over [rise(k + 2), rise(k + 3)] for k = first .. first + count - 1."""
    means = []
    for index in range(first, first + count):
        edge = index + chain.LATENCY
        means.append(window_mean(wave["time"], wave["vout"], chain.rise_ns(edge) * NS,
                                 chain.rise_ns(edge + 1) * NS))
    return means


def model_sfdr(params, codes, first, count, signal_bin, folder, name="record"):
    """(sfdr_dbc, means) of the model's period means of codes[first : first + count]."""
    wave = run_record(params, codes, folder, name)
    means = period_means(wave, first, count)
    return sfdr_dbc(means, signal_bin), means


def sine_record(signal_bin, phase=0.1):
    """A coherent sine record: its last LEAD_IN codes, then its RECORD codes (the sfdr bench
    puts its warm-up steps ahead of this)."""
    codes = sine_codes(RECORD, signal_bin, phase)
    return [codes[(k - LEAD_IN) % RECORD] for k in range(LEAD_IN + RECORD)]


def main():
    parser = argparse.ArgumentParser(description="SFDR of dac_model on the sfdr bench's record")
    parser.add_argument("--params", default=IDEAL_PARAMS)
    parser.add_argument("--bin", type=int, default=3)
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "model", "run"))
    arguments = parser.parse_args()
    sfdr, _ = model_sfdr(arguments.params, sine_record(arguments.bin), LEAD_IN, RECORD, arguments.bin,
                         arguments.out)
    print(f"model_sfdr_dbc = {sfdr:.3f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"model_run: {error}", file=sys.stderr)
        sys.exit(1)
