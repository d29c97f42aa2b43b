# ------------------------------------------------------------------
# test_equivalence_fault.py   a flipped condition fails the check
# ------------------------------------------------------------------

import os
import subprocess
import sys

from conftest import REPOSITORY, patched_copy

PATCH = REPOSITORY / "tests" / "faults" / "flip_condition.patch"


def test_flipped_condition_fails_check(tmp_path):
    copy = patched_copy(tmp_path, PATCH)
    environment = dict(os.environ, PYTHONPATH=str(copy))
    loaded = subprocess.run([sys.executable, "-c", "import pesad.logic as l; print(l.__file__)"],
                            cwd=copy, capture_output=True, text=True, env=environment)
    assert loaded.stdout.strip() == str(copy / "pesad" / "logic.py")

    report = copy / "build" / "equivalence" / "equivalence.md"
    run = subprocess.run([sys.executable, "-m", "pesad.cli", "check", "--config",
                          "tests/cases/equivalence/nine_cells.toml", "--report", str(report)],
                         cwd=copy, capture_output=True, text=True, env=environment, timeout=600)
    assert run.returncode == 1, run.stdout + run.stderr
    lines = run.stderr.splitlines()
    assert any(line.startswith("pesad: sky130_fd_sc_hd__a21oi_1: sky130_fd_sc_hd__tt_025C_1v80"
                               ".lib: condition:B1/Y/negative_unate: pesad condition ")
               for line in lines), run.stderr
    assert all(": condition:B1/Y/" in line for line in lines), run.stderr
    assert ("| a21oi_1 | A1 A2 B1 | Y | 3 | 3 | none | none | equal | differ |"
            in report.read_text())
