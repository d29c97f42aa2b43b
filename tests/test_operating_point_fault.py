# ------------------------------------------------------------------
# test_operating_point_fault.py   two edges a transient fail the check
# ------------------------------------------------------------------

import os
import subprocess
import sys

from conftest import REPOSITORY, TEST_CACHE, patched_copy

PATCH = REPOSITORY / "tests" / "faults" / "two_edge_transient.patch"
CAUGHT = "test_main_deck_agrees_with_effort_deck"


def test_two_edge_transient_fails_deck_agreement(effort_run, tmp_path):
    # effort_run has filled the job cache; the copy simulates only its own main deck
    copy = patched_copy(tmp_path, PATCH)
    environment = dict(os.environ, PYTHONPATH=str(copy), PESAD_TEST_CACHE=str(TEST_CACHE.resolve()))

    loaded = subprocess.run([sys.executable, "-c", "import pesad.plan as p; print(p.__file__)"],
                            cwd=copy, capture_output=True, text=True, env=environment)
    assert loaded.stdout.strip() == str(copy / "pesad" / "plan.py")

    run = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider",
                          "tests/test_operating_point.py", "-k", CAUGHT],
                         cwd=copy, capture_output=True, text=True, env=environment, timeout=1800)
    output = run.stdout + run.stderr
    assert run.returncode == 1, output[-3000:]
    assert f"FAILED tests/test_operating_point.py::{CAUGHT}" in output, output[-3000:]
    assert "1 failed" in output, output[-3000:]
