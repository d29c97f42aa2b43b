# ------------------------------------------------------------------
# test_effort_fault.py   swapped edge labels fail the second sources
# ------------------------------------------------------------------

from conftest import REPOSITORY, run_in_copy

PATCH = REPOSITORY / "tests" / "faults" / "swap_effort_edges.patch"
CAUGHT = ("test_inverter_g_per_edge", "test_a21oi_a1_model_against_arcs_deck",
          "test_a21oi_a1_slew_term_against_direct_run", "test_a21oi_a1_rise_effort_above_fall",
          "test_select_fit_against_hand_calculation")

# the last check runs once per edge
FAILED = len(CAUGHT) + 1


def test_swapped_edges_fail_second_sources(effort_run, tmp_path):
    # effort_run has filled the job cache, so the copy simulates nothing again
    code, output = run_in_copy(tmp_path, PATCH, "effort",
                                  ["tests/test_effort_sources.py", "-k", " or ".join(CAUGHT)])
    assert code == 1, output[-3000:]
    for name in CAUGHT:
        assert f"FAILED tests/test_effort_sources.py::{name}" in output, output[-3000:]
    assert f"{FAILED} failed" in output, output[-3000:]
