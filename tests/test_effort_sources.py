# ------------------------------------------------------------------
# test_effort_sources.py   effort figures against direct ngspice runs
# ------------------------------------------------------------------

import io
import os
import re
import subprocess
from dataclasses import replace
from string import Template

import numpy
import pytest

from conftest import LIBRARY, REPOSITORY
from pesad import characterise, effort, effort_fit, plan, spice
from pesad.characterise import load_cells
from pesad.spice import SPICEINIT

INV = f"{LIBRARY}__inv_1"
A21OI = f"{LIBRARY}__a21oi_1"
MUX = f"{LIBRARY}__mux2i_4"
FA = f"{LIBRARY}__fa_1"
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

def direct_run(folder, deck, names, models, netlist, slew_ps, **loads_ff):
    """Measured values in ps from a plain deck of tests/cases/effort, loads given in fF."""
    folder.mkdir(parents=True)
    text = Template((CASES / deck).read_text()).substitute(
        models=models, netlist=netlist, ramp_end=f"{20 + slew_ps / 0.6:.4f}p",
        **{key: f"{value:.5f}f" for key, value in loads_ff.items()})
    (folder / "deck.sp").write_text(text)
    (folder / ".spiceinit").write_text(SPICEINIT)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                            text=True, stdin=subprocess.DEVNULL, timeout=300)
    text = result.stdout + result.stderr
    values = {}
    for name in names:
        match = re.search(rf"^{name}\s*=\s*(\S+)", text, re.MULTILINE)
        assert match, f"{name} missing from the direct run in {folder}:\n{text[-2000:]}"
        values[name] = float(match.group(1)) * 1e12
    return values


def direct_delays(folder, deck, models, netlist, slew_ps, rise_load_ff, fall_load_ff):
    """Delay per output edge, in ps."""
    values = direct_run(folder, deck, [f"d{edge}" for edge in EDGES], models, netlist, slew_ps,
                        rise_load=rise_load_ff, fall_load=fall_load_ff)
    return {edge: values[f"d{edge}"] for edge in EDGES}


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


# ------------------------------------------------------------------
# fa_1 B to COUT fall, through the carry stage, against direct runs
# ------------------------------------------------------------------

@pytest.fixture(scope="module")
def carry(effort_run, extracted_netlist):
    """The effort points and fits of fa_1 B to COUT with A high and CIN low, at the tau and
    s_ref of effort_run, both output edges as pesad effort runs them."""
    extracted_netlist("fa_1")
    config = replace(effort_run["config"], cells=[INV, FA], effort_cells=None)
    workers = int(os.environ.get("JOBS", "2"))
    cache = config.build / "cache"
    cells = characterise.load_cells(config)
    stream = io.StringIO()
    probes, _, failures = characterise.run_phases(config, cells, workers, cache, [],
                                                  stream=stream)
    assert not failures, failures
    result = effort_run["results"][0]
    cell, logic = cells[FA]
    probe = probes[result.corner.name, FA]
    groups = [arcs for arcs in effort.state_groups(
        effort.plan_arcs(FA, logic, probe, result.s_ref, effort.point_sets()))
        if (arcs[0].pin, arcs[0].output, arcs[0].side) == ("B", "COUT", {"A": 1, "CIN": 0})]
    assert len(groups) == 1
    points = effort.StatePoints(result.corner, cell, logic, probe, groups[0])
    effort.run_points(config, [points], workers, cache, failures, stream)
    assert not failures, failures
    arc, = [arc for arc in points.arcs if arc.edge == "fall"]
    drive = effort.thesis_drive(logic, cells[INV][1], arc.pin, arc.side, arc.input_edge,
                                arc.output, arc.edge)
    return dict(config=config, tau=result.tau, s_ref=result.s_ref, arc=arc,
                outcome=effort.fit_arc(arc, result.tau, result.s_ref, drive))


def carry_direct(carry, folder, h):
    config, arc = carry["config"], carry["arc"]
    values = direct_run(folder, "fa_direct.sp", ("dfall", "tfall"), config.models,
                        config.netlist(FA), carry["s_ref"] * 1e12, load=h * arc.c_in * 1e15)
    return values["dfall"], values["tfall"]


def by_hand(fit, tau, s_ref, h, slew):
    """The full model written out, in s."""
    return (tau * (fit.g * h + fit.p) + (fit.eta + fit.kappa * h) * (slew - s_ref)
            + fit.lam / (h + fit.h0))


def test_carry_arc_bends_through_inner_stage(carry):
    outcome = carry["outcome"]
    assert outcome.passed, outcome.note
    assert outcome.inner and outcome.drive.net == "a_76_199"
    assert outcome.full.lam < 0 and outcome.full.h0 > 0
    assert outcome.full.note == ""


def test_carry_model_against_direct_run(carry, tmp_path):
    # h = 10 at s_ref is no training or test point. The full model must lie within 1 % of
    # the direct run there, and half the lambda term exceeds twice that, so lambda halved,
    # doubled or of the wrong sign misses.
    outcome, tau, s_ref = carry["outcome"], carry["tau"], carry["s_ref"]
    h = 10.0
    measured, _ = carry_direct(carry, tmp_path / "h10", h)
    predicted = effort_fit.model(outcome.full, tau, s_ref, h, s_ref) * 1e12
    assert predicted == pytest.approx(by_hand(outcome.full, tau, s_ref, h, s_ref) * 1e12,
                                      rel=1e-12)
    tolerance = 0.01 * measured
    assert abs(predicted - measured) <= tolerance, (predicted, measured)
    term = outcome.full.lam / (h + outcome.full.h0) * 1e12
    assert abs(term) / 2 > 2 * tolerance, (term, tolerance)


def test_carry_offset_against_two_direct_runs(carry, tmp_path):
    # t = a (h + h0) through the COUT fall transitions at h = 2 and h = 8; the fit's line
    # runs through h = 1, 2, 4 and 8, whose bend moves h0 by about a tenth, while h0 halved
    # or doubled is off by a half or more
    t2 = carry_direct(carry, tmp_path / "h2", 2.0)[1]
    t8 = carry_direct(carry, tmp_path / "h8", 8.0)[1]
    hand = (8 * t2 - 2 * t8) / (t8 - t2)
    assert carry["outcome"].full.h0 == pytest.approx(hand, rel=0.15)


def test_carry_straight_fit_has_lambda_held(carry):
    # the straight line of the same kept training points, worked here with numpy
    outcome, tau, s_ref = carry["outcome"], carry["tau"], carry["s_ref"]
    kept = [p for p in carry["arc"].points if p.role == "train" and p.kept]
    matrix = numpy.array([[tau * p.h, tau, p.slew - s_ref, p.h * (p.slew - s_ref)]
                          for p in kept]) * 1e12
    delays = numpy.array([p.delay for p in kept]) * 1e12
    held = numpy.linalg.lstsq(matrix, delays, rcond=None)[0]
    fit = outcome.fit
    assert (fit.g, fit.p, fit.eta, fit.kappa) == pytest.approx(tuple(held), rel=1e-6, abs=1e-9)
    assert fit.lam == 0.0
    # a bend below the line: the straight g is the steeper
    assert fit.g > outcome.full.g
