# ==============================================================================
# test_bench_times.py: CPU listing of the run folders
# ==============================================================================
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "analysis", "bench_times.py")


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)


def run(*arguments):
    return subprocess.run([sys.executable, SCRIPT, *map(str, arguments)], capture_output=True, text=True)


def known_tree(top):
    # a deck (run.log, cpu_s after a progress line), a command bench (command.log)
    write(top / "spec" / "loop" / "tt" / "run.log", "pm_deg = 84.9\n Reference value : 1e-9\rcpu_s = 30\n")
    write(top / "spec" / "linearity" / "tt" / "run.log", "cpu_s = 1\ncpu_s = 60.5\n")
    write(top / "spec" / "linearity" / "tt" / "post.log", "dnl_lsb = 0.1\n")
    write(top / "spec" / "sfdr" / "tt" / "command.log", "sfdr_dbc = 50\ncpu_s = 2309.5\n")


def test_known_tree(tmp_path):
    known_tree(tmp_path)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == 4
    assert lines[0].split()[-3] == "60.5"
    assert lines[-1] == "total cpu minutes = 40.0 over 3 runs"


def test_total_only(tmp_path):
    known_tree(tmp_path)
    result = run("--total", tmp_path)
    assert result.returncode == 0
    assert result.stdout == "total cpu minutes = 40.0 over 3 runs\n"


def test_garbled_figure_fails(tmp_path):
    known_tree(tmp_path)
    write(tmp_path / "spec" / "startup" / "tt" / "run.log", "cpu_s = 1.2.3\n")
    result = run(tmp_path)
    assert result.returncode != 0
    assert "not a number" in result.stderr
    assert "1 unread" in result.stdout


def test_missing_figure_fails(tmp_path):
    known_tree(tmp_path)
    write(tmp_path / "spec" / "driver" / "tt" / "run.log", "skew_ps = 4\n")
    result = run(tmp_path)
    assert result.returncode != 0
    assert "no 'cpu_s = number' line" in result.stderr


def test_unreadable_log_fails(tmp_path):
    known_tree(tmp_path)
    os.makedirs(tmp_path / "spec" / "steps" / "tt" / "run.log")
    result = run(tmp_path)
    assert result.returncode != 0
    assert "steps" in result.stderr


def test_missing_log_fails(tmp_path):
    known_tree(tmp_path)
    write(tmp_path / "spec" / "ramp" / "tt" / "run.log.cmd", "ngspice -b run.sp\n")
    result = run(tmp_path)
    assert result.returncode != 0
    assert "ramp" in result.stderr


def test_missing_or_empty_top_fails(tmp_path):
    assert run(tmp_path / "absent").returncode != 0
    assert run(tmp_path).returncode != 0


def test_fault_run_counts_its_benches_not_its_own_log(tmp_path):
    # a planted fault's folder holds signoff's own log; its bench runs lie below it
    known_tree(tmp_path)
    fault = tmp_path / "faults" / "miller_cap_typo"
    write(fault / "run.log", "SIGNOFF FAIL dac\n")
    write(fault / "run.log.cmd", "cd /tmp/x && /opt/signoff/bin/signoff run signoff/dac.toml --only =spec\n")
    write(fault / "run" / "spec" / "loop" / "tt" / "run.log", "pm_deg = 7.8\ncpu_s = 6\n")
    write(fault / "run" / "spec" / "loop" / "tt" / "run.log.cmd", "cd x && ngspice -b run.sp\n")
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[-1] == "total cpu minutes = 40.1 over 4 runs"


def test_bench_log_without_cpu_beside_a_command_line_still_fails(tmp_path):
    known_tree(tmp_path)
    write(tmp_path / "spec" / "steps" / "tt" / "run.log", "settle_ns = 0.7\n")
    write(tmp_path / "spec" / "steps" / "tt" / "run.log.cmd", "cd x && ngspice -b run.sp\n")
    result = run(tmp_path)
    assert result.returncode != 0 and "no 'cpu_s = number' line" in result.stderr
