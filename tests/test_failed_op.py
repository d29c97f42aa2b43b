# ------------------------------------------------------------------
# test_failed_op.py   operating points that ngspice did not find
# ------------------------------------------------------------------

import pytest

from conftest import LIBRARY
from pesad import characterise, plan, spice
from pesad.characterise import load_cells
from pesad.spice import MeasureError, parse_values
from standin import UNFOUND

INV = f"{LIBRARY}__inv_1"
NOR = f"{LIBRARY}__nor2_1"
A21OI = f"{LIBRARY}__a21oi_1"
TT = "tt_025C_1v80"
COLD = "ff_n55C_1v95"
GRID = "[grid]\npoints = 4\n"

# relaxed leakage against the deck's own tolerance, where both found the point: measured
# up to 0.34 % on the nine cells at five corners, so a factor of 2 or a lost state fails
RELAXED_AGREE = 0.005


# ------------------------------------------------------------------
# Log messages
# ------------------------------------------------------------------

VALUE = "lk_0 = 1.000000e-12"

# each way that ngspice 45 reports an operating point it did not find
UNFOUND_LOGS = {
    "stepping fell back to a transient op": UNFOUND,
    "transient op alone": ["Note: Transient op started",
                           "Note: Transient op finished successfully"],
    "transient op failed": ["Warning: source stepping failed",
                            "Error: Transient op failed, timestep too small"],
    "op not simulated": ["Error: The operating point could not be simulated successfully."],
    "ac op failed": ["AC operating point failed -"],
}

# stepping that ended in a point: these runs converged
FOUND_LOGS = {
    "true gmin stepping": ["Note: Starting dynamic gmin stepping",
                           "Warning: Dynamic gmin stepping failed",
                           "Note: Starting true gmin stepping",
                           "Note: True gmin stepping completed"],
    "source stepping": ["Warning: Dynamic gmin stepping failed",
                        "Warning: True gmin stepping failed",
                        "Note: Starting source stepping",
                        "Note: Source stepping completed"],
}


@pytest.mark.parametrize("name", sorted(UNFOUND_LOGS))
def test_unfound_operating_point_fails_output(name):
    text = "\n".join(UNFOUND_LOGS[name] + [VALUE]) + "\n"
    with pytest.raises(MeasureError, match="found no operating point"):
        parse_values(text, ["lk_0"], "run/ngspice.log")


@pytest.mark.parametrize("name", sorted(FOUND_LOGS))
def test_stepping_that_converged_passes(name):
    text = "\n".join(FOUND_LOGS[name] + [VALUE]) + "\n"
    assert parse_values(text, ["lk_0"]) == {"lk_0": 1e-12}


def test_message_after_the_value_fails_too():
    # stderr reaches the log before buffered stdout, so the order proves nothing
    text = VALUE + "\nWarning: source stepping failed\n"
    with pytest.raises(MeasureError, match="source stepping failed"):
        parse_values(text, ["lk_0"])


# ------------------------------------------------------------------
# Jobs
# ------------------------------------------------------------------

@pytest.fixture
def nor_config(write_config, extracted_netlist):
    extracted_netlist("inv_1")
    extracted_netlist("nor2_1")
    return write_config(["inv_1", "nor2_1"], grid=GRID)


def test_probe_rerun_loosens_leakage_tolerance(standin, nor_config):
    config = plan.load_config(nor_config, only_cells=[NOR])
    standin.no_operating_point(TT, NOR, "probe", times=1)
    probes, results, failures = characterise.run_phases(
        config, load_cells(config), 1, None, [("main", config.grid)])
    assert failures == []
    assert standin.runs.count((TT, NOR, "probe")) == 2

    # the rerun loosens the leakage points alone and restores the deck's tolerance
    (probe,) = [result for result in results if result.job.phase == "probe"]
    lines = probe.job.deck.splitlines()
    first_op, last_op = lines.index("op"), len(lines) - 1 - lines[::-1].index("op")
    assert "option reltol=0.001" in lines[:first_op]
    restore = lines.index("option reltol=5e-05")
    assert last_op < restore < lines.index("* pincap.sp   input charge of one edge, per pin and state")
    assert not any("option reltol" in line for line in lines[first_op:last_op])

    # a first run's deck carries no such line
    cell, logic = load_cells(config)[NOR]
    first = plan.probe_job(config, config.corners[0], cell, logic)
    assert "option reltol" not in first.deck


def test_probe_without_point_twice_leaves_cell_out(standin, nor_config):
    config = plan.load_config(nor_config)
    standin.no_operating_point(TT, NOR, "probe", times=2)
    written, failures = characterise.run(config, 1, use_cache=False)
    assert [entry["name"] for entry in written[TT]] == [INV]
    assert len(failures) == 1
    label, error, log = failures[0]
    assert label == f"{TT}/{NOR}/probe"
    assert "found no operating point" in error and "source stepping failed" in error
    assert log.endswith(f"runs/{TT}/{NOR}/probe/ngspice.log")


# ------------------------------------------------------------------
# ngspice at the cold mission corner
# ------------------------------------------------------------------

def leakage_run(config, cell, logic, folder, reltol):
    """Leakage part alone of a21oi_1's probe deck, run by ngspice."""
    context, expected, layout = plan.probe_context(config, config.corners[0], cell, logic,
                                                   leakage_reltol=reltol)
    context["parts"] = ["leakage.sp"]
    names = [name for name in expected if name.startswith("lk_")]
    code, text, _ = spice.run_ngspice(folder, spice.render(**context))
    assert code == 0, text[-2000:]
    return text, names, layout["leakage"]


def test_cold_leakage_found_with_loosened_tolerance(tmp_path, write_config, extracted_netlist,
                                                    tool):
    tool("ngspice")
    extracted_netlist("a21oi_1")
    config = plan.load_config(write_config(["a21oi_1"], corners=(COLD,)))
    cell, logic = load_cells(config)[A21OI]

    # the deck's own tolerance finds no point for A1&A2&B1, and the output is refused
    tight, names, bits = leakage_run(config, cell, logic, tmp_path / "tight", None)
    with pytest.raises(MeasureError, match="found no operating point"):
        parse_values(tight, names)

    # loosened, every state is found and agrees where the tight run found its point
    loose, _, _ = leakage_run(config, cell, logic, tmp_path / "loose",
                              plan.LEAKAGE_RERUN_RELTOL)
    relaxed = parse_values(loose, names)
    unfound = [key for key in names if bits[key] == {"A1": 1, "A2": 1, "B1": 1}]
    assert len(unfound) == 1
    found = {}
    for line in tight.splitlines():
        word = line.split()
        if len(word) == 3 and word[0] in names and word[1] == "=":
            found[word[0]] = float(word[2])
    assert set(found) == set(names)
    for key in names:
        if key not in unfound:
            assert relaxed[key] == pytest.approx(found[key], rel=RELAXED_AGREE, abs=0), key
        assert relaxed[key] > 0, key
