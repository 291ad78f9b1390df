# ==============================================================================
# signoff_sim.py: runs `signoff sim`, follows a long bench, sorts its rows
# ==============================================================================
"""Runs one `signoff sim` and reads what it printed and what its runs wrote.

As a command it runs the main record (the Makefile's default job):

    python3 analysis/signoff_sim.py CONFIG BENCH CORNER OUT --need FIGURE

It echoes signoff's lines, and the bench's heartbeat lines while it runs; it fails when
FIGURE is missing from the bench's run, or when a row is missed or not measured without a
reason (a row of the pending list, or a stretch row, that printed no figure is listed as not
judged). The imported functions serve analysis/crossings.py.
"""
import fnmatch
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

ROW = re.compile(r"^row (\S+), ([^:]+): (.*)$")
NOT_PRINTED = re.compile(r"no line '(\S+) = number' was printed")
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


def rows(lines):
    """(row, state, text) of every row line that signoff printed."""
    found = []
    for line in lines:
        match = ROW.match(line)
        if match:
            found.append(match.groups())
    return found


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


def pending(path):
    """{key: reason} of the pending list."""
    entries = {}
    try:
        text = open(os.path.join(ROOT, path), encoding="utf-8").read()
    except OSError:
        return entries
    for line in text.splitlines():
        if line.strip():
            key, _, reason = line.strip().partition(" ")
            entries[key] = reason.strip()
    return entries


def pending_reason(entries, name, row):
    for key, reason in entries.items():
        if fnmatch.fnmatchcase(f"{name}:spec:{row}", key):
            return reason
    return None


def judge(lines, config, name, pending_path):
    """(not judged, failures): rows that printed nothing and stand pending or are stretch
    rows, and rows missed or not measured for any other reason."""
    stretch = {spec["name"] for spec in config.get("spec", []) if spec.get("stretch")}
    entries = pending(pending_path)
    not_judged, failures = [], []
    for row, state, text in rows(lines):
        if state.startswith(("met", "measured")):
            continue
        reason = pending_reason(entries, name, row)
        unprinted = state.startswith("not measured") and NOT_PRINTED.search(text)
        if reason is not None and unprinted:
            not_judged.append(f"{row} (pending: {reason})")
        elif row in stretch and unprinted:
            not_judged.append(f"{row} (stretch row; {unprinted.group(1)} not printed)")
        elif reason is not None:
            failures.append(f"{row}, {state}, pending: {reason}")
        else:
            failures.append(f"{row}, {state}: {text}")
    return not_judged, failures


def main(arguments):
    if len(arguments) != 6 or arguments[4] != "--need":
        print("usage: signoff_sim.py CONFIG BENCH CORNER OUT --need FIGURE", file=sys.stderr)
        return 2
    config_path, bench, corner, out, _, needed = arguments
    config = configuration(config_path)
    name = config.get("name", os.path.splitext(os.path.basename(config_path))[0])
    folder = os.path.join(out, "spec", bench, corner)
    status, lines = run(command(config_path, [bench], [corner], out),
                        follow=(os.path.join(ROOT, folder, "command.log"), f"{bench}: "))
    try:
        figures = run_figures(os.path.join(ROOT, folder))
    except MeasurementError as error:
        figures = {}
        print(f"main record: {error}", file=sys.stderr)
    if needed not in figures:
        print(f"main record: FAILED, no {needed} (signoff exit {status}); see {folder}", file=sys.stderr)
        return 1
    not_judged, failures = judge(lines, config, name, os.path.join(os.path.dirname(config_path), "pending"))
    print(f"main record: {needed} = {figures[needed]:g} at {corner}")
    for row in not_judged:
        print(f"main record: not judged: {row}")
    for row in failures:
        print(f"main record: FAILED row {row}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
