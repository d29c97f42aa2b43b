# ------------------------------------------------------------------
# test_operating_point_fault.py   two edges a transient fail the check
# ------------------------------------------------------------------

from conftest import REPOSITORY, run_in_copy

PATCH = REPOSITORY / "tests" / "faults" / "two_edge_transient.patch"
CAUGHT = "test_main_deck_agrees_with_effort_deck"


def test_two_edge_transient_fails_deck_agreement(effort_run, tmp_path):
    # effort_run has filled the job cache; the copy simulates only its own main deck
    code, output = run_in_copy(tmp_path, PATCH, "plan",
                                  ["tests/test_operating_point.py", "-k", CAUGHT])
    assert code == 1, output[-3000:]
    assert f"FAILED tests/test_operating_point.py::{CAUGHT}" in output, output[-3000:]
    assert "1 failed" in output, output[-3000:]
