# ------------------------------------------------------------------
# test_effort_sources.py   effort figures against direct ngspice runs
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
MUX = f"{LIBRARY}__mux2i_4"
CASES = REPOSITORY / "tests" / "cases" / "effort"
EDGES = ("rise", "fall")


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
# inv_1 against two direct runs
# ------------------------------------------------------------------

def direct_delays(folder, deck, models, netlist, slew_ps, rise_load_ff, fall_load_ff):
    """Delay per output edge, in ps, from a plain deck of tests/cases/effort."""
    folder.mkdir(parents=True)
    text = Template((CASES / deck).read_text()).substitute(
        models=models, netlist=netlist, ramp_end=f"{20 + slew_ps / 0.6:.4f}p",
        rise_load=f"{rise_load_ff:.5f}f", fall_load=f"{fall_load_ff:.5f}f")
    (folder / "deck.sp").write_text(text)
    (folder / ".spiceinit").write_text(SPICEINIT)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                            text=True, stdin=subprocess.DEVNULL, timeout=300)
    text = result.stdout + result.stderr
    values = {}
    for edge in EDGES:
        match = re.search(rf"^d{edge}\s*=\s*(\S+)", text, re.MULTILINE)
        assert match, f"d{edge} missing from the direct run in {folder}:\n{text[-2000:]}"
        values[edge] = float(match.group(1)) * 1e12
    return values


@pytest.fixture(scope="module")
def inverter_direct(effort_run, tmp_path_factory):
    """inv_1 per output edge at s_ref, h = 2 and h = 8."""
    config, rows = effort_run["config"], effort_run["rows"]
    rise, fall = row_of(rows, INV, "A", "rise"), row_of(rows, INV, "A", "fall")
    folder = tmp_path_factory.mktemp("inverter_direct")
    return {h: direct_delays(folder / f"h{h}", "inv_direct.sp", config.models,
                             config.netlist(INV), effort_run["reference"]["s_ref_ps"],
                             h * rise["c_in_ff"], h * fall["c_in_ff"])
            for h in (2, 8)}


def direct_slope(delays, edge):
    return (delays[8][edge] - delays[2][edge]) / (8 - 2)


def test_tau_hand_slope(effort_run, inverter_direct):
    hand = sum(direct_slope(inverter_direct, edge) for edge in EDGES) / len(EDGES)
    assert hand == pytest.approx(effort_run["reference"]["tau_ps"], rel=0.05)


def test_inverter_g_per_edge(effort_run, inverter_direct):
    tau = effort_run["reference"]["tau_ps"]
    for edge in EDGES:
        fitted = row_of(effort_run["rows"], INV, "A", edge)["g"]
        hand = direct_slope(inverter_direct, edge) / tau
        assert hand == pytest.approx(fitted, rel=0.05), (edge, hand, fitted)


# ------------------------------------------------------------------
# a21oi_1 A1 against arcs.sp and a direct run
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


def test_a21oi_a1_slew_term_against_direct_run(effort_run, tmp_path):
    # h = 3 at 1.8 s_ref is no training or test point, and there the eta term is more than
    # twice the bound, so a doubled eta or one of the wrong sign misses it
    reference, rows = effort_run["reference"], effort_run["rows"]
    config = effort_run["config"]
    rise, fall = row_of(rows, A21OI, "A1", "rise"), row_of(rows, A21OI, "A1", "fall")
    h = 3
    slew = 1.8 * reference["s_ref_ps"]
    direct = direct_delays(tmp_path / "a21oi", "a21oi_direct.sp", config.models,
                           config.netlist(A21OI), slew, h * rise["c_in_ff"], h * fall["c_in_ff"])
    for row in (rise, fall):
        measured = direct[row["edge"]]
        bound = max(0.05 * measured, 2.0)
        predicted = effort_model(row, reference, h, slew)
        slew_term = row["eta"] * (slew - reference["s_ref_ps"])
        assert abs(predicted - measured) <= bound, (row["edge"], predicted, measured)
        assert abs(slew_term) > 2 * bound, (row["edge"], slew_term, bound)


def test_a21oi_a1_rise_effort_above_fall(effort_run):
    rows = effort_run["rows"]
    # the pull-up through A1 is the series stack with B1
    assert row_of(rows, A21OI, "A1", "rise")["g"] > row_of(rows, A21OI, "A1", "fall")["g"]


# ------------------------------------------------------------------
# mux2i_4 S, through the select inverter, against two direct runs
# ------------------------------------------------------------------

def select_row(rows, edge):
    """S to Y with A0 high and A1 low, where Y follows S through the select inverter."""
    found = [row for row in rows if row["cell"] == MUX and row["pin"] == "S"
             and row["side"] == "A0=1 A1=0" and row["edge"] == edge]
    assert len(found) == 1, f"{MUX} S {edge}: {len(found)} rows"
    return found[0]


@pytest.fixture(scope="module")
def select_direct(effort_run, tmp_path_factory):
    """mux2i_4 S per output edge at s_ref, h = 2 and h = 8."""
    config, rows = effort_run["config"], effort_run["rows"]
    rise, fall = select_row(rows, "rise"), select_row(rows, "fall")
    folder = tmp_path_factory.mktemp("select_direct")
    return {h: direct_delays(folder / f"h{h}", "mux2i_direct.sp", config.models,
                             config.netlist(MUX), effort_run["reference"]["s_ref_ps"],
                             h * rise["c_in_ff"], h * fall["c_in_ff"])
            for h in (2, 8)}


def test_select_arc_is_two_stage(effort_run):
    for edge in EDGES:
        row = select_row(effort_run["rows"], edge)
        assert (row["status"], row["drive"]) == ("pass", "a_1191_21")


@pytest.mark.parametrize("edge", EDGES)
def test_select_fit_against_hand_calculation(effort_run, select_direct, edge):
    # g is the slope through the two runs over tau, p the line's value at h = 0 over tau;
    # p holds the inverter's delay, about 200 ps of 250 ps at h = 2 on the falling edge
    reference = effort_run["reference"]
    tau, s_ref = reference["tau_ps"], reference["s_ref_ps"]
    row = select_row(effort_run["rows"], edge)
    slope = direct_slope(select_direct, edge)
    hand_g = slope / tau
    hand_p = (select_direct[2][edge] - 2 * slope) / tau
    assert hand_g == pytest.approx(row["g"], rel=0.05), (edge, hand_g, row["g"])
    assert hand_p == pytest.approx(row["p"], rel=0.05), (edge, hand_p, row["p"])

    # the fit at h = 4 and s_ref against the line through the two runs
    hand = select_direct[2][edge] + 2 * slope
    assert abs(effort_model(row, reference, 4, s_ref) - hand) <= max(0.05 * hand, 2.0)
