# ==============================================================================
# test_signoff_sim.py: signoff's exit status and row lines, passed through
# ==============================================================================
import os
import stat
import sys

import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from analysis import crossings, signoff_sim  # noqa: E402
from analysis.signoff_sim import exit_status, main, row_lines  # noqa: E402

MET = "row driver_skew, met on the schematic: 0.011 ps (at most 10) at tt_lv_cold"
MISSED = "row sfdr, missed on the schematic: 40.1 dBc (at least 45) at tt"
UNPRINTED = ("row model_agreement, not measured: 1 of 1 runs gave no value: at tt, no line "
             "'model_error_db = number' was printed (only: sfdr_dbc); see command.log")
PRINTOUT = ["driver tt: skew_ps=0.011, cpu_s=150", MET, MISSED, UNPRINTED,
            "Not a sign-off. Schematic of dac_vi, dac_bias; runs in build/x/spec"]

# stands in for signoff: writes each corner's logs, prints $PRINTOUT, exits with $STATUS
FAKE_SIGNOFF = """#!/bin/sh
bench=$3
out=$7
for corner in $(echo "$5" | tr , ' '); do
  mkdir -p "$out/spec/$bench/$corner"
  printf '%s: simulated 20 ns\\nnot a heartbeat\\n' "$bench" > "$out/spec/$bench/$corner/command.log"
  printf 'skew_ps = 1.5\\n' > "$out/spec/$bench/$corner/run.log"
done
sleep 0.3
printf '%s\\n' "$PRINTOUT"
exit "$STATUS"
"""


@pytest.fixture
def fake_signoff(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "signoff"
    script.write_text(FAKE_SIGNOFF)
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setattr(signoff_sim, "FOLLOW_SECONDS", 0.05)

    def printing(lines, status):
        monkeypatch.setenv("PRINTOUT", "\n".join(lines))
        monkeypatch.setenv("STATUS", str(status))
    return printing


def test_row_lines_are_quoted_word_for_word_in_order():
    assert row_lines(PRINTOUT) == [MET, MISSED, UNPRINTED]
    assert row_lines([UNPRINTED, MET]) == [UNPRINTED, MET]


def test_row_lines_skip_garbled_lines():
    assert row_lines(["row sfdr met 50 dBc", "  " + MET, "rows sfdr, met: 50", ""]) == []


@pytest.mark.parametrize("lines, status", [([MET], 1), ([MISSED], 0), ([UNPRINTED], 3), ([MET], 0)])
def test_exit_status_is_signoffs_own(fake_signoff, tmp_path, capsys, lines, status):
    fake_signoff(lines, status)
    assert main(["signoff/dac.toml", "sfdr", "tt", str(tmp_path / "out")]) == status
    printed = capsys.readouterr().out
    assert lines[0] in printed
    assert "  sfdr: simulated 20 ns" in printed
    assert "not a heartbeat" not in printed


def test_signal_and_missing_signoff_fail(tmp_path, monkeypatch):
    assert exit_status(-15) == 143
    assert exit_status(2) == 2
    monkeypatch.setenv("PATH", str(tmp_path))
    assert main(["signoff/dac.toml", "sfdr", "tt", str(tmp_path / "out")]) == 127
    assert main(["signoff/dac.toml", "sfdr", "tt"]) == 2


def test_crossings_section_quotes_rows_and_judges_nothing():
    results = {"a": {"skew_ps": 40.0, "cpu_s": 1.0}, "b": {"skew_ps": 0.004}}
    lines = crossings.section("driver", ["a", "b"], results, [MISSED, MET], "Run on a day:", "signoff sim x", [])
    assert "| skew_ps | 40 | 0.004 |" in lines
    assert "| cpu_s | 1 | no value |" in lines
    assert lines.index("    " + MISSED) < lines.index("    " + MET)
    own = [line for line in lines if not line.startswith("    row ")]
    assert not any(word in line for line in own for word in ("missed", "met ", "limit"))


def test_crossings_run_quotes_signoffs_printout(fake_signoff, tmp_path):
    corners = [{"name": "ss_hv_cold"}, {"name": "tt_lv_hot"}]
    fake_signoff(PRINTOUT, 1)
    lines, problems = crossings.run_bench("driver", corners, str(tmp_path / "out"), 2)
    assert problems == []
    assert "| skew_ps | 1.5 | 1.5 |" in lines
    assert [line[4:] for line in lines if line.startswith("    row ")] == [MET, MISSED, UNPRINTED]
    assert any("signoff exit 1" in line for line in lines)


def test_crossings_run_without_row_lines_fails(fake_signoff, tmp_path):
    fake_signoff(["driver ss_hv_cold: skew_ps=1.5"], 0)
    _, problems = crossings.run_bench("driver", [{"name": "ss_hv_cold"}], str(tmp_path / "out"), 2)
    assert problems == ["signoff printed no row line"]
