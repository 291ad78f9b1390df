# ==============================================================================
# crossings.py: shortest bench of each block at the crossings
# ==============================================================================
"""Runs each block's shortest bench once at every corner of benches/crossings.toml and writes
its figures and signoff's row lines, with the command that made them, to doc/crossings.md.

    python3 analysis/crossings.py [--out DIR] [--jobs N] [BENCH ...]

With benches named, only their sections are run again; the others are kept as they stand.
"""
import os
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from analysis.linearity import MeasurementError  # noqa: E402
from analysis.signoff_sim import command, configuration, row_lines, run, run_figures  # noqa: E402

CONFIG = "benches/crossings.toml"
DOC = "doc/crossings.md"
FIVE = {"tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"}
JOBS = 2
# bench: figures shown, in order (None: every figure the bench prints)
BENCHES = {
    "loop": ["pm_deg", "ugf_mhz", "dc_loop_gain", "irppd_ua", "m7_vds_margin_mv", "m4_vds_margin_mv",
             "m8_vds_margin_mv", "m4_cascode_margin_mv", "m8_cascode_margin_mv", "replica_cs_margin_mv",
             "cpu_s"],
    "startup": ["settle_us", "vref_settle_ns", "cpu_s"],
    "linearity": ["fs_error_pct", "fs_ma", "irppd_ua", "dnl_lsb", "inl_lsb", "cs_vds_margin_mv",
                  "cas_vds_margin_mv", "sw_vds_margin_mv", "vdsat_cs_mv", "vdsat_cas_mv", "vdsat_sw_mv",
                  "tail_v", "outp_low_v", "dr3_repeat_ppm", "cpu_s"],
    "driver": None,
}
INTRO = """# Crossings

Each block's shortest bench, run once at the supply, temperature and passive crossings that
the specification's five corners leave out. The five corners stay the sign-off; these runs
look for a figure that turns between them. The configuration benches/crossings.toml includes
signoff/dac.toml whole and only adds these corners (dvdd follows vdd); it is not run by CI.

Made by `make crossings` (all benches) or `make crossings BENCHES="loop startup"` (some), which
run analysis/crossings.py: one `signoff sim` a bench over every crossing, two ngspice runs at
once. The tables give the figures as printed. The row states (met, missed, not measured) are
signoff's own, quoted below each table as that bench's `signoff sim` run printed them. Linearity
runs without mismatch (`--samples 0`), so its DNL and INL are the systematic part only, and
signoff leaves out the rows that hold mismatch samples (dnl, inl, fullscale).
"""


def crossings(config):
    """The configuration's corners that are not among the five."""
    return [corner for corner in config["corner"] if corner["name"] not in FIVE]


def cell(value):
    return "no value" if value is None else f"{value:.4g}"


def tree_state():
    """Commit of the work tree, and whether it holds changes."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True,
                                 text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "outside git"
    return f"{commit} with local changes" if changed else commit


def corner_table(corners):
    lines = ["| crossing | MOS | avdd, dvdd (V) | temp (C) | res, cap, hbt |", "|---|---|---|---|---|"]
    for corner in corners:
        passives = ", ".join(corner.get(part, "typ") for part in ("res", "cap", "hbt"))
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} | {corner['temp']:g} "
                     f"| {passives} |")
    return lines


def section(bench, names, results, rows, heading, line, problems):
    """Lines of one bench's section: how it was run, its figures, and signoff's row lines."""
    shown = BENCHES[bench]
    if shown is None:
        shown = sorted({figure for figures in results.values() for figure in figures if figure != "cpu_s"})
        shown.append("cpu_s")
    lines = [f"## {bench}", "", heading, "", "    " + line, "",
             "| figure | " + " | ".join(names) + " |", "|---|" + "---|" * len(names)]
    for figure in shown:
        lines.append(f"| {figure} | " + " | ".join(cell(results[name].get(figure)) for name in names) + " |")
    lines += ["", "Rows as signoff printed them:", ""] + [f"    {row}" for row in rows]
    if problems:
        lines += [""] + [f"- {problem}" for problem in problems]
    return lines


def run_bench(bench, corners, out, jobs):
    """Runs one bench over the crossings; returns its section of the document."""
    names = [corner["name"] for corner in corners]
    folder = os.path.join(out, bench)
    line = command(CONFIG, [bench], names, folder, samples=0, cores=jobs)
    started = time.monotonic()
    status, printed = run(line)
    wall = time.monotonic() - started
    results, problems = {}, []
    for name in names:
        try:
            results[name] = run_figures(os.path.join(folder, "spec", bench, name))
        except MeasurementError as error:
            results[name] = {}
            problems.append(f"no run at {name}: {error}")
    rows = row_lines(printed)
    if not rows:
        problems.append("signoff printed no row line")
    heading = (f"Run on {time.strftime('%Y-%m-%d')}, tree {tree_state()}, signoff exit {status}, "
               f"{wall / 60:.1f} minutes wall:")
    shown_line = " ".join(os.path.relpath(part, ROOT) if part == folder and part.startswith(ROOT) else part
                          for part in line)
    return section(bench, names, results, rows, heading, shown_line, problems), problems


def read_sections(path):
    """{bench: lines} of an existing document's bench sections."""
    sections, current = {}, None
    try:
        text = open(path, encoding="utf-8").read()
    except OSError:
        return sections
    for line in text.splitlines():
        if line.startswith("## "):
            current = line[3:].strip()
            sections[current] = []
        if current is not None:
            sections[current].append(line)
    for lines in sections.values():
        while lines and not lines[-1].strip():
            lines.pop()
    return sections


def main(arguments):
    out, jobs, chosen = os.path.join(ROOT, "build", "crossings"), JOBS, []
    while arguments:
        argument = arguments.pop(0)
        if argument == "--out":
            out = os.path.abspath(arguments.pop(0))
        elif argument == "--jobs":
            jobs = min(JOBS, int(arguments.pop(0)))
        elif argument in BENCHES:
            chosen.append(argument)
        else:
            print(f"crossings: unknown argument {argument}; benches are {', '.join(BENCHES)}", file=sys.stderr)
            return 2
    chosen = chosen or list(BENCHES)
    corners = crossings(configuration(CONFIG))
    doc = os.path.join(ROOT, DOC)
    sections = read_sections(doc)
    failed = []
    for bench in chosen:
        print(f"== crossings: {bench}", flush=True)
        sections[bench], problems = run_bench(bench, corners, out, jobs)
        failed += [f"{bench}: {problem}" for problem in problems]
    text = [INTRO] + corner_table(corners) + [""]
    for bench in BENCHES:
        text += sections.get(bench, [f"## {bench}", "", "Not run yet."]) + [""]
    with open(doc, "w", encoding="utf-8") as handle:
        handle.write("\n".join(text))
    print(f"crossings: wrote {DOC}")
    for problem in failed:
        print(f"crossings: {problem}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
