# ==============================================================================
# bench_times.py: CPU seconds of every bench run of one or more sign-off runs
# ==============================================================================
"""Lists every run folder under the given tops with the CPU seconds that its bench printed
(cpu_s), then the total in CPU minutes.

A deck's run folder holds run.log (ngspice's output), a command bench's holds command.log,
each beside the command line that signoff ran (run.log.cmd, command.log.cmd). A folder whose
log is missing or cannot be read, or has no finite cpu_s, fails the whole listing.

    python3 analysis/bench_times.py build/signoff/dac [build/signoff/dac_array ...]
    python3 analysis/bench_times.py --total TOP ...     the total line only
"""
import math
import os
import re
import resource
import sys

LOGS = ("run.log", "command.log")
CPU_LINE = re.compile(r"^\s*cpu_s\s*=\s*(\S+)\s*$")


class TimeError(Exception):
    pass


def own_cpu_seconds():
    """CPU seconds of this process and of every child it waited for (a command bench's
    simulator runs): what a command bench prints as cpu_s."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def run_folders(top):
    """(folder, log path) of every run folder under top: one that holds a bench's log
    or the command line that signoff wrote beside it (name.cmd)."""
    if not os.path.isdir(top):
        raise TimeError(f"{top}: no such folder")
    found = []
    for folder, folders, files in os.walk(top):
        names = set(folders) | set(files)
        for log in LOGS:
            if log in names or log + ".cmd" in names:
                if not signoff_log(os.path.join(folder, log + ".cmd")):
                    found.append((folder, os.path.join(folder, log)))
                break
    return found


def signoff_log(command_file):
    """True where the log is a planted fault's own `signoff run`, not a bench: its benches
    have run folders of their own below it."""
    try:
        with open(command_file, encoding="utf-8", errors="replace") as handle:
            return re.search(r"\bsignoff run\b", handle.read()) is not None
    except OSError:
        return False


def cpu_seconds(log):
    """The last cpu_s that a log printed."""
    try:
        with open(log, encoding="utf-8", errors="replace") as handle:
            text = handle.read()
    except OSError as error:
        raise TimeError(f"{log}: {error.strerror}") from error
    values = [match.group(1) for match in map(CPU_LINE.match, text.splitlines()) if match]
    if not values:
        raise TimeError(f"{log}: no 'cpu_s = number' line")
    try:
        seconds = float(values[-1])
    except ValueError as error:
        raise TimeError(f"{log}: cpu_s is '{values[-1]}', not a number") from error
    if not math.isfinite(seconds) or seconds < 0:
        raise TimeError(f"{log}: cpu_s is {seconds}")
    return seconds


def shown_path(folder):
    relative = os.path.relpath(folder)
    return folder if relative.startswith("..") else relative


def main(arguments):
    total_only = "--total" in arguments
    tops = [argument for argument in arguments if argument != "--total"]
    if not tops:
        print("usage: bench_times.py [--total] TOP ...", file=sys.stderr)
        return 2
    rows = []
    errors = []
    for top in tops:
        try:
            folders = run_folders(top)
        except TimeError as error:
            errors.append(str(error))
            continue
        if not folders:
            errors.append(f"{top}: no run folder")
        for folder, log in folders:
            try:
                rows.append((shown_path(folder), cpu_seconds(log)))
            except TimeError as error:
                errors.append(str(error))
    if not total_only:
        for name, seconds in sorted(rows):
            print(f"{name:70s} {seconds:9.1f} s CPU")
    total = sum(seconds for _, seconds in rows) / 60
    unread = f", {len(errors)} unread" if errors else ""
    print(f"total cpu minutes = {total:.1f} over {len(rows)} runs{unread}")
    for error in errors:
        print(f"bench_times: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
