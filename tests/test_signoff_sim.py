# ==============================================================================
# test_signoff_sim.py: sorting the rows of a `signoff sim` printout
# ==============================================================================
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from analysis.signoff_sim import judge  # noqa: E402

CONFIG = {"spec": [{"name": "sfdr"}, {"name": "model_agreement"},
                   {"name": "sfdr_nyquist_model", "stretch": True}]}
MET = "row sfdr, met on the schematic: 50.1 dBc (at least 45) at tt"
MODEL = ("row model_agreement, not measured: 1 of 1 runs gave no value: at tt, no line "
         "'model_error_db = number' was printed (only: sfdr_dbc, avdd_mw); see command.log")
STRETCH = ("row sfdr_nyquist_model, not measured: 1 of 1 runs gave no value: at tt, no line "
           "'model_sfdr115_dbc = number' was printed (only: sfdr_dbc); see command.log")


def pending_file(tmp_path):
    path = tmp_path / "pending"
    path.write_text("dac:spec:model_agreement      not built yet: the model\nmodel   not built yet\n")
    return str(path)


def test_unprinted_pending_and_stretch_rows_are_not_judged(tmp_path):
    not_judged, failures = judge([MET, MODEL, STRETCH, "Not a sign-off."], CONFIG, "dac", pending_file(tmp_path))
    assert failures == []
    assert not_judged == ["model_agreement (pending: not built yet: the model)",
                          "sfdr_nyquist_model (stretch row; model_sfdr115_dbc not printed)"]


def test_missed_row_fails(tmp_path):
    missed = "row sfdr, missed on the schematic: 40.1 dBc (at least 45) at tt"
    _, failures = judge([missed, MODEL], CONFIG, "dac", pending_file(tmp_path))
    assert len(failures) == 1 and failures[0].startswith("sfdr, missed")


def test_failed_run_of_a_pending_row_fails(tmp_path):
    crashed = "row model_agreement, not measured: 1 of 1 runs gave no value: at tt, the command exited with 1"
    _, failures = judge([crashed], CONFIG, "dac", pending_file(tmp_path))
    assert len(failures) == 1 and "pending" in failures[0]


def test_other_configuration_name_does_not_match_pending(tmp_path):
    _, failures = judge([MODEL], CONFIG, "other", pending_file(tmp_path))
    assert len(failures) == 1
