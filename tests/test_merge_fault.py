# ------------------------------------------------------------------
# test_merge_fault.py   a merge that drops a kit file fails
# ------------------------------------------------------------------

import pytest

from conftest import REPOSITORY, run_in_copy

FAULTS = REPOSITORY / "tests" / "faults"


@pytest.mark.parametrize("kept, caught", [("last", "variant-kit"), ("first", "kit-variant")])
def test_merge_of_one_file_fails(tmp_path, kept, caught):
    code, output = run_in_copy(tmp_path, FAULTS / f"merge_keeps_{kept}.patch", "equivalence",
                               ["tests/test_equivalence.py", "-k", "merge or either_kit_file"])
    assert code == 1, output
    assert (f"FAILED tests/test_equivalence.py::test_difference_in_either_kit_file_shows"
            f"[{caught}]") in output
    for order in ("first-second", "second-first"):
        assert f"FAILED tests/test_equivalence.py::test_merge_keeps_every_file[{order}]" in output
