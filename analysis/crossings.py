# ==============================================================================
# crossings.py: shortest bench of each block at the crossings, into doc/crossings.md
# ==============================================================================
"""Runs each block's shortest bench once at every corner of benches/crossings.toml (the
supply, temperature and passive crossings that the five corners leave out) and writes the
figures, each bench with the command that made it, to doc/crossings.md.

    python3 analysis/crossings.py [--out DIR] [--jobs N] [BENCH ...]

With benches named, only their sections of doc/crossings.md are run again; the others are
kept as they stand. Linearity runs without mismatch (--samples 0): its DNL and INL are the
systematic part only. Not part of CI.
"""
import os
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from analysis.linearity import MeasurementError  # noqa: E402
from analysis.signoff_sim import command, configuration, run, run_figures  # noqa: E402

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
once. A figure outside a row's limit is marked **missed**. Linearity runs without mismatch
(`--samples 0`), so its DNL and INL are the systematic part only.
"""


def crossings(config):
    """The configuration's corners that are not among the five."""
    return [corner for corner in config["corner"] if corner["name"] not in FIVE]


def limits(config):
    """{figure: (min, max)} of the rows that gate (stretch rows left out)."""
    bounds = {}
    for spec in config.get("spec", []):
        if spec.get("stretch"):
            continue
        low, high = bounds.get(spec["figure"], (None, None))
        if "min" in spec:
            low = spec["min"] if low is None else max(low, spec["min"])
        if "max" in spec:
            high = spec["max"] if high is None else min(high, spec["max"])
        bounds[spec["figure"]] = (low, high)
    return bounds


def limit_text(bound):
    low, high = bound
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f">= {low:g}"
    return f"<= {high:g}" if high is not None else ""


def cell(value, bound):
    if value is None:
        return "no value"
    text = f"{value:.4g}"
    low, high = bound
    if (low is not None and value < low) or (high is not None and value > high):
        return f"**{text} missed**"
    return text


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


def run_bench(bench, corners, bounds, out, jobs):
    """Runs one bench over the crossings; returns its section of the document."""
    names = [corner["name"] for corner in corners]
    folder = os.path.join(out, bench)
    line = command(CONFIG, [bench], names, folder, samples=0, cores=jobs)
    started = time.monotonic()
    status, _ = run(line)
    wall = time.monotonic() - started
    results, problems = {}, []
    for name in names:
        try:
            results[name] = run_figures(os.path.join(folder, "spec", bench, name))
        except MeasurementError as error:
            results[name] = {}
            problems.append(f"{name}: {error}")
    shown = BENCHES[bench]
    if shown is None:
        shown = sorted({figure for figures in results.values() for figure in figures if figure != "cpu_s"})
        shown.append("cpu_s")
    section = [
        f"## {bench}",
        "",
        f"Run on {time.strftime('%Y-%m-%d')}, tree {tree_state()}, signoff exit {status}, "
        f"{wall / 60:.1f} minutes wall:",
        "",
        "    " + " ".join(os.path.relpath(part, ROOT) if part == folder and part.startswith(ROOT) else part
                         for part in line),
        "",
        "| figure | limit | " + " | ".join(names) + " |",
        "|---|---|" + "---|" * len(names),
    ]
    for figure in shown:
        bound = bounds.get(f"{bench}.{figure}", (None, None))
        values = [cell(results[name].get(figure), bound) for name in names]
        section.append(f"| {figure} | {limit_text(bound)} | " + " | ".join(values) + " |")
    if problems:
        section += [""] + [f"- no run: {problem}" for problem in problems]
    return section, problems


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
    config = configuration(CONFIG)
    corners = crossings(config)
    bounds = limits(config)
    doc = os.path.join(ROOT, DOC)
    sections = read_sections(doc)
    failed = []
    for bench in chosen:
        print(f"== crossings: {bench}", flush=True)
        sections[bench], problems = run_bench(bench, corners, bounds, out, jobs)
        failed += [f"{bench} {problem}" for problem in problems]
    text = [INTRO] + corner_table(corners) + [""]
    for bench in BENCHES:
        text += sections.get(bench, [f"## {bench}", "", "Not run yet."]) + [""]
    with open(doc, "w", encoding="utf-8") as handle:
        handle.write("\n".join(text))
    print(f"crossings: wrote {DOC}")
    for problem in failed:
        print(f"crossings: no run: {problem}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
