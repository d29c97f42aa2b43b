# ------------------------------------------------------------------
# test_stimulus.py   points set by alter, input slew check
# ------------------------------------------------------------------

import re
from pathlib import Path
from types import SimpleNamespace

import jinja2
import pytest

from conftest import LIBRARY, TEST_CACHE
from pesad import effort, plan, spice
from pesad.characterise import load_cells

A21OI = f"{LIBRARY}__a21oi_1"
INV   = f"{LIBRARY}__inv_1"

# templates of the deck that set each point with alterparam and reset
RESET_DECKS = Path(__file__).parent / "cases" / "reset"

SOURCE = re.compile(r"^alter @v_(\w+)\[pwl\] = \[ ([^\]]*) \]$")
LOAD   = re.compile(r"^alter c_(\w+) = (\S+)$")
RAMP   = re.compile(r"^meas tran (\w+_i\d*) trig v\((\w+)\) .* targ v\((\w+)\) ")


@pytest.fixture
def cells(write_config, extracted_netlist):
    for short in ("a21oi_1", "inv_1"):
        extracted_netlist(short)
    config = plan.load_config(write_config(["a21oi_1", "inv_1"]))
    return config, load_cells(config)


def blocks(deck):
    """The alter lines of each transient, set since the last point ended."""
    found, lines = [], []
    for line in deck.splitlines():
        if line.startswith("tran "):
            found.append((lines, line))
        elif line.startswith("destroy all"):
            lines = []
        elif line.startswith("alter "):
            lines.append(line)
    return found


# ------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------

def every_job(config, corner, cell, logic):
    probe = SimpleNamespace(limits={name: 50e-15 for name in logic.outputs},
                            predict=lambda output, slew, load: 1e-9,
                            capacitance={pin: {"states": [dict(side=state.side, rise=2e-15,
                                                               fall=2e-15)
                                                          for state in plan.all_states(logic)]}
                                         for pin in logic.inputs})
    arcs = effort.plan_arcs(cell.name, logic, probe, 30e-12, effort.point_sets())
    mains = [plan.main_job(config, corner, cell, logic, probe, part)
             for part in plan.main_parts(logic, config.grid)]
    return ([plan.probe_job(config, corner, cell, logic)] + mains
            + [effort.edge_job(config, corner, cell, logic, probe, arcs, "effort")])


def test_every_transient_sets_its_stimulus_and_checks_its_slew(cells):
    config, loaded = cells
    corner = config.corners[0]
    cell, logic = loaded[A21OI]
    for job in every_job(config, corner, cell, logic):
        assert "alterparam" not in job.deck and not re.search(r"^reset", job.deck, re.M)
        # the kit section's own .param lines stay; no stimulus or load is a parameter
        assert not re.search(r"^\.param\s+(vdd|\w+_(lo|hi|t1|t2|tr)|cl_\w+)=", job.deck, re.M)

        # every input and every load, then a ramp measure on the related pin
        ramps = [RAMP.match(line) for line in job.deck.splitlines()]
        ramps = [match for match in ramps if match]
        transients = blocks(job.deck)
        assert len(ramps) == len(transients) == len(job.slews) > 0, job.phase
        for (lines, _), ramp in zip(transients, ramps):
            sources = {m.group(1) for m in map(SOURCE.match, lines) if m}
            loads = {m.group(1) for m in map(LOAD.match, lines) if m}
            assert (sources, loads) == (set(logic.inputs), set(logic.outputs))
            assert ramp.group(2) == ramp.group(3) and ramp.group(2) in logic.inputs
        assert set(job.slews) == {ramp.group(1) for ramp in ramps}
        assert set(job.slews) <= set(job.expected)


def test_asked_slew_is_the_vector_ramp(cells):
    config, loaded = cells
    corner = config.corners[0]
    cell, logic = loaded[A21OI]
    (state,) = [s for s in plan.all_states(logic, "Y")
                if s.pin == "A1" and s.side == {"A2": 1, "B1": 0}]
    for slew in config.grid.slews():
        for point in plan.arc_point(logic, corner, config.grid, "y_p", state, slew, 2e-15, 1e-9):
            times = [float(word) for word in point["sources"]["A1"].split()[0::2]]
            assert point["slew"] == slew
            assert 0.6 * (times[2] - times[1]) == pytest.approx(slew, rel=1e-6, abs=0)
            assert plan.asked_slews([point]) == {f"y_p_i{point['n']}": slew}


# ------------------------------------------------------------------
# Input slew off the slew asked for, in ngspice
# ------------------------------------------------------------------

SLOW, FAST = 200e-12, 20e-12


def ramp_job(config, loaded, folder):
    """inv_1 A rising at 200 ps, then rising at 20 ps, into 5 fF."""
    cell, logic = loaded[INV]
    corner = config.corners[0]
    (state,) = plan.all_states(logic, "Y")
    levels = plan.state_levels(logic, state)
    points = [plan.edge_transient(logic, corner, config.grid, key, "1", levels, "A", "Y",
                                  "rise", "fall", slew, 1e-9, {"Y": plan.fmt(5e-15)})
              for key, slew in (("y_slow", SLOW), ("y_fast", FAST))]
    context = plan.deck_context(config, corner, cell, logic, "ramp")
    context["arcs"] = points
    context["parts"] = ["arcs.sp"]
    return plan.Job(cell=INV, corner=corner, phase="ramp", deck=spice.render(**context),
                    expected=[name for point in points for name in
                              (f"{point['key']}_d1", f"{point['key']}_t1", f"{point['key']}_q1",
                               plan.slew_name(point))],
                    folder=folder, models=config.models, slews=plan.asked_slews(points))


def stretched(deck, key, factor):
    """The deck with the ramp of the point's related pin lengthened by factor."""
    lines = deck.splitlines(keepends=True)
    measure = next(number for number, line in enumerate(lines)
                   if line.startswith(f"meas tran {key}_"))
    vector = max(number for number in range(measure) if lines[number].startswith("alter @v_A["))
    words = SOURCE.match(lines[vector].rstrip("\n")).group(2).split()
    start_time, end_time = float(words[2]), float(words[4])
    words[4] = plan.fmt(start_time + factor * (end_time - start_time))
    lines[vector] = f"alter @v_A[pwl] = [ {' '.join(words)} ]\n"
    return "".join(lines)


@pytest.mark.parametrize("key, slew, factor, shown", [
    ("y_slow", SLOW, 1.012, "+1.20 %"),
    ("y_fast", FAST, 0.988, "-1.20 %"),
])
def test_input_slew_off_fails_job(cells, tmp_path, tool, key, slew, factor, shown):
    tool("ngspice")
    config, loaded = cells
    job = ramp_job(config, loaded, tmp_path / "run")
    job.deck = stretched(job.deck, key, factor)
    job.rerun = lambda: pytest.fail("a slew that is off must not be rerun")
    result = spice.run_job(job, cache=None)
    assert not result.ok and result.runs == 1 and result.values == {}
    message = re.fullmatch(rf"{job.label}: input slew '{key}_i1' measured (\S+) s against "
                           rf"{slew:.6e} s asked \({re.escape(shown)}\), more than 1 % off",
                           result.error)
    assert message, result.error
    assert float(message.group(1)) == pytest.approx(factor * slew, rel=1e-5, abs=0)
    assert not (tmp_path / "run" / "values.json").exists()


def test_input_slew_just_inside_passes(cells, tmp_path, tool):
    tool("ngspice")
    config, loaded = cells
    job = ramp_job(config, loaded, tmp_path / "run")
    job.deck = stretched(stretched(job.deck, "y_slow", 1.008), "y_fast", 0.992)
    result = spice.run_job(job, cache=None)
    assert result.ok, result.error
    assert result.values["y_slow_i1"] == pytest.approx(1.008 * SLOW, rel=1e-5, abs=0)
    assert result.values["y_fast_i1"] == pytest.approx(0.992 * FAST, rel=1e-5, abs=0)


def test_missing_slew_measure_fails(cells, tmp_path, tool):
    tool("ngspice")
    config, loaded = cells
    job = ramp_job(config, loaded, tmp_path / "run")
    job.deck = re.sub(r"^meas tran y_fast_i1 .*\n", "", job.deck, flags=re.M)
    result = spice.run_job(job, cache=None)
    assert not result.ok and result.values == {}
    assert "1 expected values missing (y_fast_i1)" in result.error


def test_source_left_from_earlier_point_fails(cells, tmp_path, tool):
    tool("ngspice")
    config, loaded = cells
    job = ramp_job(config, loaded, tmp_path / "run")

    # the fast point leaves A with the slow point's ramp
    lines = job.deck.splitlines(keepends=True)
    fast = next(number for number, line in enumerate(lines) if "y_fast" in line)
    source = max(number for number in range(fast) if lines[number].startswith("alter @v_A["))
    job.deck = "".join(lines[:source] + lines[source + 1:])
    result = spice.run_job(job, cache=None)
    assert not result.ok
    assert result.error.startswith(f"{job.label}: input slew 'y_fast_i1' measured 2.00000")
    assert f"against {FAST:.6e} s asked" in result.error


# ------------------------------------------------------------------
# Same values as the reset deck
# ------------------------------------------------------------------

def reset_point(point):
    """The point as the deck that applied parameters with reset set it."""
    params = {}
    for pin, vector in point["sources"].items():
        levels = vector.split()[1::2]
        params[f"{pin}_lo"], params[f"{pin}_hi"] = levels[0], levels[-1]
        params[f"{pin}_t1"] = point["t1"]
        params[f"{pin}_t2"] = plan.fmt(2 * float(point["tstop"]))
        params[f"{pin}_tr"] = plan.fmt(point["slew"] / 0.6)
    params.update({f"cl_{out}": load for out, load in point["loads"].items()})
    return dict(point, params=params)


# the default setting, and one 1e-22 C below it where the decks once disagreed
@pytest.mark.parametrize("chgtol", [None, "3.712e-19"])
def test_same_values_as_reset_deck(cells, tmp_path, tool, chgtol):
    tool("ngspice")
    config, loaded = cells
    corner = config.corners[0]
    cell, logic = loaded[A21OI]
    slews = config.grid.slews()

    # two arc states at two slews and one load, and one pin capacitance state
    states = plan.all_states(logic, "Y")
    chosen = [states[0], next(s for s in states if s.pin != states[0].pin)]
    context = plan.deck_context(config, corner, cell, logic, "alter")
    if chgtol is None:
        assert context["options"]["chgtol"] == "3.7125e-19"
    else:
        context["options"] = dict(context["options"], chgtol=chgtol)
    expected = []
    for index, state in enumerate(chosen):
        for number in (0, 4):
            key = f"y_s{index}_{number}_0"
            context["arcs"] += plan.arc_point(logic, corner, config.grid, key, state,
                                              slews[number], 2e-15, 1.5e-9)
            expected += plan.arc_values(key)
    context["pincap"] = plan.transient(logic, corner, config.grid, "pc_a1_0", chosen[0],
                                       slews[4], plan.PINCAP_WINDOW, {})
    expected += ["pc_a1_0_qr", "pc_a1_0_qf", "pc_a1_0_i1", "pc_a1_0_i2"]
    context["parts"] = ["pincap.sp", "arcs.sp"]
    points = context["pincap"] + context["arcs"]
    assert len(points) == 10

    alter = plan.Job(cell=A21OI, corner=corner, phase="alter", deck=spice.render(**context),
                     expected=expected, folder=tmp_path / "alter", models=config.models,
                     slews=plan.asked_slews(points))

    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(str(RESET_DECKS)),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    old = dict(context, phase="reset", arcs=[reset_point(p) for p in context["arcs"]],
               pincap=[reset_point(p) for p in context["pincap"]])
    deck = environment.get_template("phase.sp").render(**old)
    assert deck.count("\nreset\n") == 10 and "alter " not in deck
    names = [name for name in expected if not re.search(r"_i\d$", name)]
    reset = plan.Job(cell=A21OI, corner=corner, phase="reset", deck=deck, expected=names,
                     folder=tmp_path / "reset", models=config.models)

    results = [spice.run_job(job, cache=TEST_CACHE) for job in (alter, reset)]
    for result in results:
        assert result.ok, result.error
    new, old = (result.values for result in results)
    differ = {name: (new[name], old[name]) for name in names if new[name] != old[name]}
    assert not differ
