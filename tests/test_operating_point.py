# ------------------------------------------------------------------
# test_operating_point.py   edges from the state's operating point
# ------------------------------------------------------------------

import pytest

from conftest import LIBRARY
from pesad import effort, plan, spice, tables
from pesad.characterise import load_cells

A21OI = f"{LIBRARY}__a21oi_1"

# grid point of the committed sample where the second edge of one transient was off
GRID_SLEW = 0.3583859e-9
GRID_LOAD = 1.0115e-15
SIDE = {"A2": 1, "B1": 0}
AGREE = 0.01


def a21oi_probe(config):
    """The probe of a21oi_1 that the effort run left in the job cache."""
    cell, logic = load_cells(config)[A21OI]
    job = plan.probe_job(config, config.corners[0], cell, logic)
    result = spice.run_job(job, config.build / "cache")
    assert result.ok, result.error
    return cell, logic, tables.read_probe(job, result.values, config.grid)


def run(config, job):
    result = spice.run_job(job, config.build / "cache")
    assert result.ok, result.error
    return result.values


# ------------------------------------------------------------------
# Main deck against the effort deck
# ------------------------------------------------------------------

def test_main_deck_agrees_with_effort_deck(effort_run):
    config = effort_run["config"]
    corner = config.corners[0]
    cell, logic, probe = a21oi_probe(config)
    s_ref = effort_run["results"][0].s_ref

    # A1 falls and Y rises, at the grid point and at h = 4 and s_ref
    c_in = effort.pin_capacitance(probe.capacitance, A21OI, "A1", SIDE, "fall")
    sets = [("test", GRID_LOAD / c_in, GRID_SLEW / s_ref), ("test", 4.0, 1.0)]
    (arc,) = [a for a in effort.plan_arcs(A21OI, logic, probe, s_ref, sets)
              if a.pin == "A1" and a.edge == "rise" and a.side == SIDE]
    assert arc.points[0].load == pytest.approx(GRID_LOAD, rel=1e-12, abs=0)
    assert arc.points[0].slew == pytest.approx(GRID_SLEW, rel=1e-12, abs=0)
    effort_values = run(config, effort.edge_job(config, corner, cell, logic, probe, [arc],
                                                "op_effort"))

    state = [s for s in plan.all_states(logic, "Y") if s.pin == "A1" and s.side == SIDE][0]
    context = plan.deck_context(config, corner, cell, logic, "op_main")
    expected = []
    for point in arc.points:
        window = 4 * probe.predict("Y", point.slew, point.load)
        context["arcs"] += plan.arc_point(logic, corner, config.grid, point.key, state,
                                          point.slew, point.load, window)
        expected += plan.arc_values(point.key)
    context["parts"] = ["arcs.sp"]
    job = plan.Job(cell=A21OI, corner=corner, phase="op_main", deck=spice.render(**context),
                   expected=expected, folder=config.build / "runs" / "op_main",
                   models=config.models)
    main_values = run(config, job)

    # values ending 2 follow A1's falling edge
    for point in arc.points:
        for what in ("d", "t"):
            main, single = main_values[f"{point.key}_{what}2"], effort_values[f"{point.key}_{what}"]
            assert main == pytest.approx(single, rel=AGREE), (point.h, point.ratio, what)


# ------------------------------------------------------------------
# Options restored after the leakage part
# ------------------------------------------------------------------

def test_transients_after_leakage_part_match_fresh_process(effort_run):
    config = effort_run["config"]
    corner = config.corners[0]
    cell, logic, _ = a21oi_probe(config)

    values = {}
    for phase, parts in (("op_after_leakage", ["leakage.sp", "pincap.sp", "pinpower.sp"]),
                         ("op_fresh", ["pincap.sp", "pinpower.sp"])):
        context, expected, _ = plan.probe_context(config, corner, cell, logic)
        context["parts"] = parts
        kept = [name for name in expected
                if name.startswith(("pc_", "ip_")) or ("leakage.sp" in parts
                                                       and name.startswith("lk_"))]
        job = plan.Job(cell=A21OI, corner=corner, phase=phase, deck=spice.render(**context),
                       expected=kept, folder=config.build / "runs" / phase,
                       models=config.models)
        values[phase] = run(config, job)

    # every input charge of the pin capacitance and quiet-edge energy parts
    after, fresh = values["op_after_leakage"], values["op_fresh"]
    assert set(fresh) and set(fresh) < set(after)
    for name in fresh:
        assert after[name] == fresh[name], name
