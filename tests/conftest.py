# ------------------------------------------------------------------
# conftest.py   shared netlist paths and cell loaders
# ------------------------------------------------------------------

import os
from pathlib import Path

import pytest

from pesad.logic import analyse
from pesad.netlist import read_netlist

REPOSITORY = Path(__file__).resolve().parent.parent
LIBRARY    = "sky130_fd_sc_hd"
KIT_SPICE  = Path("sky130A", "libs.ref", LIBRARY, "spice", f"{LIBRARY}.spice")


@pytest.fixture(scope="session")
def kit_netlist():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set, so the kit netlist cannot be found")
    path = Path(root) / KIT_SPICE
    if not path.is_file():
        pytest.fail(f"kit netlist {path} is missing")
    return path


@pytest.fixture(scope="session")
def extracted_dir():
    return REPOSITORY / "build" / "extracted"


@pytest.fixture(scope="session")
def case_netlist():
    def path(name):
        return REPOSITORY / "tests" / "cases" / "netlists" / name
    return path


@pytest.fixture(scope="session")
def load_cell(request, extracted_dir):
    """Read a library cell by short name from the kit ('kit') or Magic ('extracted') netlist."""
    cells = {}

    def load(form, short):
        name = f"{LIBRARY}__{short}"
        if (form, short) not in cells:
            if form == "kit":
                cells[form, short] = read_netlist(request.getfixturevalue("kit_netlist"), cell=name)
            else:
                path = extracted_dir / f"{name}.spice"
                if not path.is_file():
                    pytest.fail(f"{path.relative_to(REPOSITORY)} is missing, "
                                f"run `signoff extract signoff/pesad.toml` first")
                cells[form, short] = read_netlist(path)
        return cells[form, short]

    return load


@pytest.fixture(scope="session")
def load_logic(load_cell):
    results = {}

    def load(form, short):
        if (form, short) not in results:
            results[form, short] = analyse(load_cell(form, short))
        return results[form, short]

    return load
