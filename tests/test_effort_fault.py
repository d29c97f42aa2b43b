# ------------------------------------------------------------------
# test_effort_fault.py   swapped edge labels fail the second sources
# ------------------------------------------------------------------

import os
import subprocess
import sys

from conftest import REPOSITORY, TEST_CACHE, patched_copy

PATCH = REPOSITORY / "tests" / "faults" / "swap_effort_edges.patch"
CAUGHT = ("test_a21oi_a1_model_against_arcs_deck", "test_a21oi_a1_rise_effort_above_fall")


def test_swapped_edges_fail_second_sources(effort_run, tmp_path):
    # effort_run has filled the job cache, so the copy simulates nothing again
    copy = patched_copy(tmp_path, PATCH)
    environment = dict(os.environ, PYTHONPATH=str(copy), PESAD_TEST_CACHE=str(TEST_CACHE.resolve()))

    loaded = subprocess.run([sys.executable, "-c", "import pesad.effort as e; print(e.__file__)"],
                            cwd=copy, capture_output=True, text=True, env=environment)
    assert loaded.stdout.strip() == str(copy / "pesad" / "effort.py")

    run = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider",
                          "tests/test_effort_sources.py", "-k", " or ".join(CAUGHT)],
                         cwd=copy, capture_output=True, text=True, env=environment, timeout=1800)
    output = run.stdout + run.stderr
    assert run.returncode == 1, output[-3000:]
    for name in CAUGHT:
        assert f"FAILED tests/test_effort_sources.py::{name}" in output, output[-3000:]
    assert "2 failed" in output, output[-3000:]
