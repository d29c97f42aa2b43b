# ------------------------------------------------------------------
# conftest.py   netlist paths, cell loaders and run configurations
# ------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from pesad.logic import analyse
from pesad.netlist import read_netlist

REPOSITORY = Path(__file__).resolve().parent.parent
LIBRARY    = "sky130_fd_sc_hd"
KIT_SPICE  = Path("sky130A", "libs.ref", LIBRARY, "spice", f"{LIBRARY}.spice")
KIT_MODELS = Path("sky130A", "libs.tech", "combined", "sky130.lib.spice")


def kit_file(relative, what):
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail(f"PDK_ROOT is not set, so the {what} cannot be found")
    path = Path(root) / relative
    if not path.is_file():
        pytest.fail(f"{what} {path} is missing")
    return path


@pytest.fixture(scope="session")
def kit_netlist():
    return kit_file(KIT_SPICE, "kit netlist")


@pytest.fixture(scope="session")
def kit_models():
    return kit_file(KIT_MODELS, "device models")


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


# ------------------------------------------------------------------
# Run configurations and tools
# ------------------------------------------------------------------

CORNER_FILE = REPOSITORY / "signoff" / "pesad.limits.toml"


@pytest.fixture(scope="session")
def extracted_netlist(extracted_dir):
    def path(short):
        found = extracted_dir / f"{LIBRARY}__{short}.spice"
        if not found.is_file():
            pytest.fail(f"{found.relative_to(REPOSITORY)} is missing, "
                        f"run `signoff extract signoff/pesad.toml` first")
        return found
    return path


def toml_list(items):
    return "[" + ", ".join(f'"{item}"' for item in items) + "]"


@pytest.fixture
def write_config(tmp_path):
    """Write a run configuration under tmp_path and return its path."""
    def write(cells, corners=("tt_025C_1v80",), netlists=None, corner_file=CORNER_FILE,
              kit="sky130A", grid="", name="pesad.toml"):
        netlists = netlists or REPOSITORY / "build" / "extracted" / "{cell}.spice"
        text = (f"[run]\n"
                f'kit         = "{kit}"\n'
                f'corner_file = "{corner_file}"\n'
                f"corners     = {toml_list(corners)}\n"
                f'netlists    = "{netlists}"\n'
                f'build       = "build"\n'
                f"cells       = {toml_list(f'{LIBRARY}__{cell}' for cell in cells)}\n"
                f"\n{grid}\n")
        path = tmp_path / name
        path.write_text(text)
        return path
    return write


@pytest.fixture
def standin(monkeypatch, tool):
    """The ngspice stand-in in place of the ngspice process, for job-control tests."""
    from pesad import spice
    from standin import StandIn

    tool("ngspice")
    simulator = StandIn()
    monkeypatch.setattr(spice, "run_ngspice", simulator)
    return simulator


@pytest.fixture(scope="session")
def tool():
    def find(name):
        found = shutil.which(name)
        if found is None:
            pytest.fail(f"{name} is not on PATH")
        return found
    return find


def read_status(pid):
    """Fields of /proc/PID/status, empty once the process is gone."""
    try:
        text = Path(f"/proc/{pid}/status").read_text()
    except OSError:
        return {}
    fields = {}
    for line in text.splitlines():
        name, _, value = line.partition(":")
        fields[name] = value.strip()
    return fields


# ------------------------------------------------------------------
# Effort run with ngspice
# ------------------------------------------------------------------

# The job cache is keyed by deck, models, ngspice and pesad version, so a run of a
# patched copy shares it and simulates nothing again.
TEST_CACHE = Path(os.environ.get("PESAD_TEST_CACHE", REPOSITORY / "build" / "test-cache"))


def cached_build(folder):
    """A build folder whose job cache is the tests' own, shared by every run of the suite."""
    build = folder / "build"
    build.mkdir()
    TEST_CACHE.mkdir(parents=True, exist_ok=True)
    (build / "cache").symlink_to(TEST_CACHE.resolve(), target_is_directory=True)
    return build


@pytest.fixture(scope="session")
def effort_run(tmp_path_factory, extracted_netlist, tool):
    """pesad effort on inv_1, a21oi_1 and mux2i_4 at tt_025C_1v80."""
    from pesad import effort, effort_report
    from pesad.plan import load_config

    tool("ngspice")
    for short in ("inv_1", "a21oi_1", "mux2i_4"):
        extracted_netlist(short)
    folder = tmp_path_factory.mktemp("effort")
    build = cached_build(folder)
    config_path = folder / "pesad.toml"
    config_path.write_text(
        f"[run]\n"
        f'corner_file = "{CORNER_FILE}"\n'
        f'corners     = ["tt_025C_1v80"]\n'
        f'netlists    = "{REPOSITORY / "build" / "extracted" / "{cell}.spice"}"\n'
        f'build       = "{build}"\n'
        f'cells       = ["{LIBRARY}__inv_1", "{LIBRARY}__a21oi_1", "{LIBRARY}__mux2i_4"]\n')
    config = load_config(config_path)
    workers = int(os.environ.get("JOBS", "2"))
    results, failures, misses = effort_report.run(config, workers, report=build / "effort.md")
    if failures:
        pytest.fail(f"effort run failed: {failures}")
    path = effort.result_path(config, config.corners[0])
    reference, rows = effort.read_result(path)
    return dict(config=config, results=results, misses=misses, path=path,
                reference=reference, rows=rows)


# ------------------------------------------------------------------
# Deliberate test bugs
# ------------------------------------------------------------------

def source_copy(folder):
    """A copy of the sources and tests, sharing the extracted netlists."""
    copy = folder / "copy"
    copy.mkdir()
    for part in ("pesad", "tests", "signoff"):
        shutil.copytree(REPOSITORY / part, copy / part,
                        ignore=shutil.ignore_patterns("__pycache__", ".pytest_cache"))
    shutil.copy(REPOSITORY / "pyproject.toml", copy)
    (copy / "build").mkdir()
    (copy / "build" / "extracted").symlink_to(REPOSITORY / "build" / "extracted")
    return copy


def patched_copy(folder, patch):
    """A copy of the sources with a tests/faults patch applied."""
    copy = source_copy(folder)
    applied = subprocess.run(["git", "apply", str(patch)], cwd=copy, capture_output=True,
                             text=True)
    assert applied.returncode == 0, f"{patch.name} does not apply: {applied.stderr}"
    return copy


def run_in_copy(folder, patch, module, arguments):
    """pytest on a patched copy that imports its own pesad and shares the job cache.

    Returns the exit code and the output; the copy must load its own pesad.MODULE.
    """
    copy = patched_copy(folder, patch)
    environment = dict(os.environ, PYTHONPATH=str(copy), PESAD_TEST_CACHE=str(TEST_CACHE.resolve()))
    loaded = subprocess.run([sys.executable, "-c", f"import pesad.{module} as m; print(m.__file__)"],
                            cwd=copy, capture_output=True, text=True, env=environment)
    assert loaded.stdout.strip() == str(copy / "pesad" / f"{module}.py")
    run = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider",
                          *arguments], cwd=copy, capture_output=True, text=True,
                         env=environment, timeout=1800)
    return run.returncode, run.stdout + run.stderr
