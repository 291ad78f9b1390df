# ==============================================================================
# signoff_sim.py: runs `signoff sim` and follows a long bench
# ==============================================================================
"""Runs one `signoff sim` and reads what its runs wrote.

    python3 analysis/signoff_sim.py CONFIG BENCH CORNER OUT

As a command it echoes signoff's lines, and the bench's heartbeat lines from command.log
while it runs, and exits with signoff's own status.
"""
import os
import re
import subprocess
import sys
import threading
import time
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from analysis.figures import read_figures  # noqa: E402
from analysis.linearity import MeasurementError  # noqa: E402

ROW = re.compile(r"^row \S+, [^:]+: ")
LOGS = ("run.log", "post.log", "command.log")
FOLLOW_SECONDS = 5


def command(config, benches, corners, out, samples=None, cores=None, defines=None):
    """The `signoff sim` command line; defines sets entries of [vars]."""
    line = ["signoff", "sim", config, *benches, "--corner", ",".join(corners), "--out", out]
    for name, value in (defines or {}).items():
        line += ["-D", f"{name}={value}"]
    if samples is not None:
        line += ["--samples", str(samples)]
    if cores is not None:
        line += ["-j", str(cores)]
    return line


def follow_log(path, prefix, offset):
    """Echoes the new lines of a growing log that start with prefix; returns the new offset."""
    try:
        with open(path, "rb") as handle:
            handle.seek(offset)
            text = handle.read()
    except OSError:
        return offset
    end = text.rfind(b"\n") + 1
    for line in text[:end].decode(errors="replace").splitlines():
        if line.startswith(prefix):
            print(f"  {line}", flush=True)
    return offset + end


def run(line, follow=None):
    """Runs a signoff command line, echoing its output; follow = (log path, prefix) of a
    bench whose heartbeat is echoed while it runs. Returns (exit status, lines)."""
    lines = []
    child = subprocess.Popen(line, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)

    def collect():
        for text in child.stdout:
            lines.append(text.rstrip("\n"))
            print(text, end="", flush=True)

    reader = threading.Thread(target=collect)
    reader.start()
    offset = 0
    while child.poll() is None:
        time.sleep(FOLLOW_SECONDS)
        if follow:
            offset = follow_log(follow[0], follow[1], offset)
    reader.join()
    return child.returncode, lines


def run_figures(folder):
    """Every figure that a run folder's logs printed (deck, post script, command)."""
    figures = {}
    logs = [os.path.join(folder, name) for name in LOGS if os.path.isfile(os.path.join(folder, name))]
    if not logs:
        raise MeasurementError(f"{folder}: no run log")
    for log in logs:
        figures.update(read_figures(log))
    return figures


def row_lines(lines):
    """The `row NAME, STATE: TEXT` lines that signoff printed, word for word and in order."""
    return [line for line in lines if ROW.match(line)]


def configuration(path):
    """A configuration with its includes folded in: lists add up."""
    with open(os.path.join(ROOT, path), "rb") as handle:
        data = tomllib.load(handle)
    merged = {}
    for included in ([data["include"]] if isinstance(data.get("include"), str) else data.get("include", [])):
        for key, value in configuration(included).items():
            merged[key] = merged.get(key, []) + value if isinstance(value, list) else value
    for key, value in data.items():
        if key == "include":
            continue
        merged[key] = merged.get(key, []) + value if isinstance(value, list) else value
    return merged


def exit_status(status):
    """A shell's exit status for a child's return code (a signal gives 128 + its number)."""
    return 128 - status if status < 0 else status


def main(arguments):
    if len(arguments) != 4:
        print("usage: signoff_sim.py CONFIG BENCH CORNER OUT", file=sys.stderr)
        return 2
    config, bench, corner, out = arguments
    log = os.path.join(ROOT, out, "spec", bench, corner, "command.log")
    try:
        status, _ = run(command(config, [bench], [corner], out), follow=(log, f"{bench}: "))
    except OSError as error:
        print(f"signoff_sim: signoff did not start: {error}", file=sys.stderr)
        return 127
    return exit_status(status)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
