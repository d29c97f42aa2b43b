# ------------------------------------------------------------------
# test_effort_sources.py   second sources of tau, g, p and eta
# ------------------------------------------------------------------

import re
import subprocess
from string import Template

import pytest

from conftest import LIBRARY, REPOSITORY
from pesad import plan, spice
from pesad.characterise import load_cells
from pesad.spice import SPICEINIT

INV = f"{LIBRARY}__inv_1"
A21OI = f"{LIBRARY}__a21oi_1"
DIRECT = REPOSITORY / "tests" / "cases" / "effort" / "inv_direct.sp"


def row_of(rows, cell, pin, edge, state=0):
    found = [row for row in rows if row["cell"] == cell and row["pin"] == pin
             and row["edge"] == edge and row["state"] == state]
    assert len(found) == 1, f"{cell} {pin} {edge}: {len(found)} rows"
    return found[0]


def effort_model(row, reference, h, slew_ps):
    tau, s_ref = reference["tau_ps"], reference["s_ref_ps"]
    return (tau * (row["g"] * h + row["p"])
            + (row["eta"] + row["kappa"] * h) * (slew_ps - s_ref))


# ------------------------------------------------------------------
# tau against two direct inv_1 runs
# ------------------------------------------------------------------

def direct_delays(folder, models, netlist, slew_ps, rise_load_ff, fall_load_ff):
    """Mean of rise and fall delay, in ps, from the plain deck."""
    folder.mkdir(parents=True)
    deck = Template(DIRECT.read_text()).substitute(
        models=models, netlist=netlist, ramp_end=f"{20 + slew_ps / 0.6:.4f}p",
        rise_load=f"{rise_load_ff:.5f}f", fall_load=f"{fall_load_ff:.5f}f")
    (folder / "deck.sp").write_text(deck)
    (folder / ".spiceinit").write_text(SPICEINIT)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                            text=True, stdin=subprocess.DEVNULL, timeout=300)
    text = result.stdout + result.stderr
    values = {}
    for name in ("drise", "dfall"):
        match = re.search(rf"^{name}\s*=\s*(\S+)", text, re.MULTILINE)
        assert match, f"{name} missing from the direct run:\n{text[-2000:]}"
        values[name] = float(match.group(1)) * 1e12
    return (values["drise"] + values["dfall"]) / 2


def test_tau_hand_slope(effort_run, tmp_path):
    reference, rows = effort_run["reference"], effort_run["rows"]
    config = effort_run["config"]
    rise, fall = row_of(rows, INV, "A", "rise"), row_of(rows, INV, "A", "fall")
    slew = reference["s_ref_ps"]
    means = {}
    for h in (2, 8):
        means[h] = direct_delays(tmp_path / f"h{h}", config.models, config.netlist(INV), slew,
                                 h * rise["c_in_ff"], h * fall["c_in_ff"])
    hand = (means[8] - means[2]) / (8 - 2)
    assert hand == pytest.approx(reference["tau_ps"], rel=0.05)


def test_inverter_mean_g(effort_run):
    rows = effort_run["rows"]
    mean = (row_of(rows, INV, "A", "rise")["g"] + row_of(rows, INV, "A", "fall")["g"]) / 2
    assert 0.8 <= mean <= 1.25
    assert mean == pytest.approx(effort_run["reference"]["inv_mean_g"], rel=1e-3)


# ------------------------------------------------------------------
# a21oi_1 A1 against arcs.sp
# ------------------------------------------------------------------

def arcs_deck_delays(config, slew, rise_load, fall_load):
    """Delay of a21oi_1 A1 to Y per output edge, from the Liberty deck arcs.sp."""
    cell, logic = load_cells(config)[A21OI]
    corner = config.corners[0]
    state = [s for s in plan.all_states(logic, "Y") if s.pin == "A1"][0]
    first, second = plan.edges(state.sense)
    context = plan.deck_context(config, corner, cell, logic, "second_source")
    for key, load in (("r", rise_load), ("f", fall_load)):
        context["arcs"] += plan.transient(logic, corner, config.grid, f"a1_{key}", state,
                                          slew, 2e-9, {"Y": plan.fmt(load)})
    context["parts"] = ["arcs.sp"]
    expected = plan.arc_values("a1_r") + plan.arc_values("a1_f")
    job = plan.Job(cell=A21OI, corner=corner, phase="second_source",
                   deck=spice.render(**context), expected=expected,
                   folder=config.build / "runs" / "second_source", models=config.models)
    result = spice.run_job(job, config.build / "cache")
    assert result.ok, result.error
    # d1 follows the pin's rising edge, d2 its falling edge
    values = result.values
    by_edge = {first: ("f" if first == "fall" else "r", "d1"),
               second: ("f" if second == "fall" else "r", "d2")}
    return {edge: values[f"a1_{key}_{which}"] * 1e12 for edge, (key, which) in by_edge.items()}


def test_a21oi_a1_model_against_arcs_deck(effort_run):
    reference, rows = effort_run["reference"], effort_run["rows"]
    rise, fall = row_of(rows, A21OI, "A1", "rise"), row_of(rows, A21OI, "A1", "fall")
    h = 4
    slew = reference["s_ref_ps"]
    direct = arcs_deck_delays(effort_run["config"], slew * 1e-12,
                              h * rise["c_in_ff"] * 1e-15, h * fall["c_in_ff"] * 1e-15)
    for row in (rise, fall):
        predicted = effort_model(row, reference, h, slew)
        measured = direct[row["edge"]]
        assert abs(predicted - measured) <= max(0.05 * measured, 2.0), (row["edge"], predicted,
                                                                         measured)


def test_a21oi_a1_rise_effort_above_fall(effort_run):
    rows = effort_run["rows"]
    # the pull-up through A1 is the series stack with B1
    assert row_of(rows, A21OI, "A1", "rise")["g"] > row_of(rows, A21OI, "A1", "fall")["g"]
