# ------------------------------------------------------------------
# test_refine.py   curvature estimates and the second main pass
# ------------------------------------------------------------------

import json
import re

import pytest

from conftest import LIBRARY
from pesad import characterise, plan, refine, tables
from pesad.refine import RefineError, added_points, line_estimates, table_estimates
from test_liberty import read_with_opensta

NOR = f"{LIBRARY}__nor2_1"
INV = f"{LIBRARY}__inv_1"
TT = "tt_025C_1v80"
GRID = "[grid]\npoints = 4\n"


# ------------------------------------------------------------------
# Estimate of one line
# ------------------------------------------------------------------

def test_quadratic_on_unequal_spacing_is_exact():
    # f = a x^2: bilinear error at an interval's middle is a h^2 / 4, whatever the spacing
    a = 3.0
    axis = [0.0, 1.0, 3.0, 3.5, 7.0]
    found = line_estimates(axis, [a * x * x for x in axis])
    for k, (error, value) in enumerate(found):
        low, high = axis[k], axis[k + 1]
        middle = 0.5 * (low + high)
        true = 0.5 * (a * low * low + a * high * high) - a * middle * middle
        assert error == pytest.approx(true, rel=1e-12)
        assert value == pytest.approx(0.5 * a * (low * low + high * high), rel=1e-12)


def test_end_intervals_take_their_neighbours_triple():
    # straight but for the last point: only the triples centred on 3 see the bend
    axis = [0.0, 1.0, 2.0, 3.0, 4.0]
    found = line_estimates(axis, [0.0, 1.0, 2.0, 3.0, 10.0])
    errors = [error for error, _ in found]
    # the triple centred on 3 has a second derivative of 6: the last interval takes it
    # alone, the one before shares it with the straight triple centred on 2
    assert errors == pytest.approx([0.0, 0.0, 0.375, 0.75], abs=1e-12)
    # and mirrored, the first interval takes the triple centred on 1
    mirrored = line_estimates(axis, [10.0, 3.0, 2.0, 1.0, 0.0])
    assert [error for error, _ in mirrored] == pytest.approx([0.75, 0.375, 0.0, 0.0], abs=1e-12)


@pytest.mark.parametrize("axis, values, message", [
    ([0.0, 1.0], [0.0, 1.0], "axis of 2 points"),
    ([0.0, 1.0, 2.0], [0.0, 1.0], "2 values on an axis of 3 points"),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 2.0], "does not rise"),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 2.0], "does not rise"),
    ([0.0, 1.0, 2.0], [0.0, None, 2.0], "None is not a number"),
    ([0.0, 1.0, 2.0], [0.0, float("nan"), 2.0], "nan is not a number"),
    ([0.0, 1.0, 2.0], [0.0, "1", 2.0], "'1' is not a number"),
])
def test_garbled_line_fails(axis, values, message):
    with pytest.raises(RefineError, match=re.escape(message)):
        line_estimates(axis, values)


# ------------------------------------------------------------------
# Tables and added points
# ------------------------------------------------------------------

SLEWS = [10e-12, 40e-12, 160e-12, 640e-12]
LOADS = [1e-15, 4e-15, 16e-15, 64e-15]


def bent_table(base, bend, axis):
    """A table of 'base' seconds plus one bend at the last interval of one axis; every
    entry differs, so no estimate picks a line by accident."""
    table = []
    for i, slew in enumerate(SLEWS):
        row = []
        for j, load in enumerate(LOADS):
            value = base + 1e-12 * i + 0.5e-12 * j + 1e-3 * slew + 2e2 * load
            if axis == "slew" and i == 3:
                value += bend
            if axis == "load" and j == 3:
                value += bend
            row.append(value)
        table.append(row)
    return table


def last_ratio(bend, axis):
    table = bent_table(100e-12, bend, axis)
    estimates = table_estimates("cell_fall", SLEWS, LOADS, table)
    return max(e.ratio for e in estimates if e.axis == axis and e.high == (SLEWS if axis == "slew"
                                                                             else LOADS)[-1])


def at_bound(ratio, high):
    """The argument between 0 and high at which a rising ratio reaches 1, by bisection."""
    low = 0.0
    for _ in range(200):
        middle = 0.5 * (low + high)
        if ratio(middle) > 1.0:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def bend_at_bound(axis):
    """The bend of the last point whose last interval's worst ratio is 1."""
    return at_bound(lambda bend: last_ratio(bend, axis), 100e-12)


@pytest.mark.parametrize("axis", ["slew", "load"])
def test_bend_just_past_the_bound_adds_a_point(axis):
    points = SLEWS if axis == "slew" else LOADS
    bound = bend_at_bound(axis)
    for scale, added in ((0.99, False), (1.01, True)):
        table = bent_table(100e-12, scale * bound, axis)
        slews, loads, _ = added_points({"cell_fall": table}, SLEWS, LOADS)
        got, other = (slews, loads) if axis == "slew" else (loads, slews)
        assert got == ([0.5 * (points[2] + points[3])] if added else [])
        assert other == []


def test_floor_of_one_ps_holds_small_values():
    # a 10 ps table: 2.5 % would be 0.25 ps, so 1 ps is the bound
    estimate = refine.Estimate("cell_rise", "slew", 0.0, 1.0, 0.0, 0.99e-12, 10e-12)
    assert estimate.allowed == refine.REFINE_FLOOR and estimate.ratio < 1.0
    past = refine.Estimate("cell_rise", "slew", 0.0, 1.0, 0.0, 1.01e-12, 10e-12)
    assert past.ratio > 1.0
    large = refine.Estimate("cell_rise", "slew", 0.0, 1.0, 0.0, 2.6e-12, 100e-12)
    assert large.allowed == pytest.approx(2.5e-12) and large.ratio > 1.0


def line_from_second_differences(base, slope, differences):
    """Values on unit spacing whose second difference centred on point k is differences[k-1]."""
    values = [base, base + slope]
    for difference in differences:
        values.append(2 * values[-1] - values[-2] + difference)
    return values


@pytest.mark.parametrize("order", [1, -1])
def test_at_most_two_points_an_axis_the_largest_first(order):
    # second differences growing along the axis on a line from 100 ps, in picoseconds:
    # four intervals pass the bound, each by another ratio, the largest relative to their
    # values near the start, and the two of the largest ratios win
    differences = [d * 1e-12 for d in (60, 80, 100, 120, 140, 160, 400)]
    values = line_from_second_differences(100e-12, 10e-12, differences)
    axis = [float(x) for x in range(len(values))]
    if order == -1:
        values = values[::-1]
    table = [[value, value * 1.01, value * 1.02] for value in values]
    slews, loads, estimates = added_points({"cell_rise": table}, axis, [1.0, 2.0, 3.0])
    ratios = {e.middle: e.ratio for e in estimates if e.axis == "slew"}
    assert sum(ratio > 1.0 for ratio in ratios.values()) == 4
    assert len(set(round(ratio, 9) for ratio in ratios.values())) == len(ratios)
    assert slews == sorted(sorted(ratios, key=ratios.get)[-2:])
    assert slews == ([0.5, 1.5] if order == 1 else [6.5, 7.5])
    assert loads == []


def test_group_takes_each_axis_from_any_of_its_tables():
    slew_bent = bent_table(100e-12, 3 * bend_at_bound("slew"), "slew")
    load_bent = bent_table(100e-12, 3 * bend_at_bound("load"), "load")
    flat = bent_table(100e-12, 0.0, "slew")
    slews, loads, estimates = added_points({"cell_fall": slew_bent, "rise_transition": load_bent,
                                            "cell_rise": flat, "fall_transition": flat},
                                           SLEWS, LOADS)
    assert slews == [0.5 * (SLEWS[2] + SLEWS[3])]
    assert loads == [0.5 * (LOADS[2] + LOADS[3])]
    # every table gives one estimate an interval of each axis
    assert len(estimates) == 4 * 2 * 3


def test_table_of_wrong_shape_fails():
    table = bent_table(100e-12, 0.0, "slew")
    with pytest.raises(RefineError, match="does not match its axes"):
        table_estimates("cell_rise", SLEWS[:3], LOADS, table)
    with pytest.raises(RefineError, match="does not match its axes"):
        table_estimates("cell_rise", SLEWS, LOADS, [row[:3] for row in table])


def test_added_point_on_the_axis_is_refused():
    assert refine.merged_axis([1.0, 2.0, 4.0], [3.0, 1.5]) == [1.0, 1.5, 2.0, 3.0, 4.0]
    with pytest.raises(RefineError, match="lies on the axis"):
        refine.merged_axis([1.0, 2.0, 4.0], [2.0])


# ------------------------------------------------------------------
# Grid cells past the bound itself
# ------------------------------------------------------------------

def quadratic_table(slews, loads, slew_bend, load_bend, base=100e-12):
    """base + slew_bend s^2 + load_bend c^2 on unit-free axes, with straight and cross
    terms that bilinear interpolation holds exactly."""
    return [[base + slew_bend * s * s + load_bend * c * c + 1e-12 * s + 2e-12 * c
             + 0.5e-12 * s * c for c in loads] for s in slews]


def test_cell_error_of_a_quadratic_is_exact():
    # bilinear misses a s^2 + b c^2 at a cell's middle by a hs^2 / 4 + b hc^2 / 4
    slews, loads = [0.0, 1.0, 3.0, 3.5], [0.0, 2.0, 2.5, 6.0]
    a, b = 3e-12, -1e-12
    table = quadratic_table(slews, loads, a, b)
    for split_slews, split_loads in (((), ()), ((1,), ()), ((), (2,)), ((1,), (2,))):
        errors = refine.cell_errors("cell_rise", slews, loads, table, split_slews, split_loads)
        assert len(errors) == 9
        for error in errors:
            width = slews[error.slew + 1] - slews[error.slew]
            height = loads[error.load + 1] - loads[error.load]
            if error.slew in split_slews:
                width /= 2
            if error.load in split_loads:
                height /= 2
            assert error.slew_share == pytest.approx(a * width * width / 4, rel=1e-9)
            assert error.load_share == pytest.approx(b * height * height / 4, rel=1e-9)
    # one cell by hand: slews 1 to 3, loads 2 to 2.5, the table at its middle
    (cell,) = [e for e in refine.cell_errors("cell_rise", slews, loads, table)
               if (e.slew, e.load) == (1, 1)]
    middle = 100e-12 + a * 4 + b * 2.25 ** 2 + 1e-12 * 2 + 2e-12 * 2.25 + 0.5e-12 * 2 * 2.25
    assert cell.bias == pytest.approx(3e-12 - 0.0625e-12, rel=1e-9)
    assert cell.value == pytest.approx(middle + cell.bias, rel=1e-9)


def worst_ratio(load_bend, loads):
    table = quadratic_table([0.0, 1.0, 2.0], loads, 0.0, load_bend)
    return max(e.ratio for e in refine.cell_errors("cell_fall", [0.0, 1.0, 2.0], loads, table))


@pytest.mark.parametrize("loads, wide", [([0.0, 1.0, 1.5], 0), ([0.0, 0.5, 1.5], 1)])
def test_cell_just_past_the_bound_adds_a_point_beyond_the_count(monkeypatch, loads, wide):
    # no interval may take a point by its own estimate, so only the cells decide
    monkeypatch.setattr(refine, "MAX_ADDED", 0)
    bound = at_bound(lambda bend: worst_ratio(bend, loads), 1e-9)
    for scale, added in ((0.99, []), (1.01, [0.5 * (loads[wide] + loads[wide + 1])])):
        table = quadratic_table([0.0, 1.0, 2.0], loads, 0.0, scale * bound)
        assert added_points({"cell_fall": table}, [0.0, 1.0, 2.0], loads)[:2] == ([], added)


@pytest.mark.parametrize("loads, narrow", [([0.0, 1.3, 3.3, 6.3], 0),
                                           ([-6.3, -3.3, -1.3, 0.0], 2)])
def test_interval_past_the_count_takes_a_point_when_its_cell_misses(loads, narrow):
    # three load intervals pass half the bound and the two widest take the two points;
    # the narrowest then takes a third exactly when its cells pass the bound itself
    slews = [0.0, 1.0, 2.0]
    wide = {0, 1, 2} - {narrow}

    def narrow_ratio(bend):
        table = quadratic_table(slews, loads, 0.0, bend)
        return max(e.ratio for e in refine.cell_errors("cell_fall", slews, loads, table, (), wide)
                   if e.load == narrow)

    bound = at_bound(narrow_ratio, 1e-9)
    middles = [0.5 * (loads[k] + loads[k + 1]) for k in range(3)]
    for scale, count in ((0.99, 2), (1.01, 3)):
        table = quadratic_table(slews, loads, 0.0, scale * bound)
        ratios = [e.ratio for e in table_estimates("cell_fall", slews, loads, table)
                  if e.axis == "load"]
        assert min(ratios) > 1.0
        added = added_points({"cell_fall": table}, slews, loads)[1]
        assert added == sorted(middles if count == 3 else [middles[k] for k in wide])


@pytest.mark.parametrize("slew_bend, load_bend, axis", [(36e-12, 12e-12, "slew"),
                                                        (12e-12, 36e-12, "load")])
def test_cell_splits_the_axis_that_cuts_its_error_most(monkeypatch, slew_bend, load_bend,
                                                      axis):
    # shares of 9 and 3 ps near 100 ps: every cell misses, and splitting the larger share's
    # axis alone brings every cell within the bound, so the other axis stays whole
    monkeypatch.setattr(refine, "MAX_ADDED", 0)
    points = [0.0, 1.0, 2.0]
    table = quadratic_table(points, points, slew_bend, load_bend)
    both = (0, 1)
    assert min(e.ratio for e in refine.cell_errors("cell_rise", points, points, table)) > 1.0
    split = (both, ()) if axis == "slew" else ((), both)
    assert max(e.ratio for e in refine.cell_errors("cell_rise", points, points, table,
                                                   *split)) <= 1.0
    slews, loads, _ = added_points({"cell_rise": table}, points, points)
    assert (slews, loads) == (([0.5, 1.5], []) if axis == "slew" else ([], [0.5, 1.5]))


def test_cell_whose_shares_cancel_gains_no_point(monkeypatch):
    # shares of +8 and -5.5 ps leave 2.5 ps, past the bound near 45 ps, and quartering
    # either share only widens the error
    monkeypatch.setattr(refine, "MAX_ADDED", 0)
    points = [0.0, 1.0, 2.0]
    table = quadratic_table(points, points, 32e-12, -22e-12, base=40e-12)
    errors = refine.cell_errors("cell_rise", points, points, table)
    assert errors[0].bias == pytest.approx(2.5e-12, rel=1e-9) and errors[0].ratio > 1.0
    assert added_points({"cell_rise": table}, points, points)[:2] == ([], [])


@pytest.mark.parametrize("table, message", [
    ([[1.0, 2.0, 3.0], [1.0, 2.0, 3.0]], "does not match its axes"),
    ([[1.0, 2.0, 3.0], [1.0, 2.0], [1.0, 2.0, 3.0]], "does not match its axes"),
    ([[1.0, 2.0, 3.0], [1.0, float("nan"), 3.0], [1.0, 2.0, 3.0]], "nan is not a number"),
])
def test_garbled_table_has_no_cell_errors(table, message):
    with pytest.raises(RefineError, match=message):
        refine.cell_errors("cell_fall", [0.0, 1.0, 2.0], [0.0, 1.0, 2.0], table)


# ------------------------------------------------------------------
# Second main pass, with the stand-in
# ------------------------------------------------------------------

@pytest.fixture
def nor_config(write_config, extracted_netlist):
    extracted_netlist("inv_1")
    extracted_netlist("nor2_1")
    return write_config(["inv_1", "nor2_1"], grid=GRID)


def bend_nor_a(standin, config):
    """nor2_1's A to Y fall delay bends with slew in every state of its group."""
    cell, logic = characterise.load_cells(config)[NOR]
    slews = config.grid.slews()
    states = plan.all_states(logic, "Y")
    bent = [index for index, state in enumerate(states) if state.pin == "A"]
    figures = standin.kinds.setdefault((NOR, "main"), {})
    for index in bent:
        first, second = plan.edges(states[index].sense)
        number = 1 if first == "fall" else 2
        for i, slew in enumerate(slews):
            for j in range(config.grid.points):
                figures[f"y_s{index}_{i}_{j}_d{number}"] = 0.1e-9 + 0.2 * slew * slew / 1e-9
    return slews, bent


def test_second_pass_refines_one_group(standin, nor_config, capsys, tool, tmp_path):
    config = plan.load_config(nor_config)
    slews, bent = bend_nor_a(standin, config)
    written, failures = characterise.run(config, 1, use_cache=False)
    assert failures == []

    # the refine jobs ran for the states of the bent group only
    ran = sorted(phase for corner, cell, phase in standin.runs if phase.startswith("refine"))
    assert ran == sorted(f"refine/Y/s{index}" for index in bent)

    # its Liberty group gains slews, the B group keeps the base grid
    text = (config.build / "lib" / TT / f"pesad_{TT}.lib").read_text()
    body = text.split(f'cell ("{NOR}")')[1]
    groups = body.split("timing () {")[1:]
    by_pin = {re.search(r'related_pin : "(\w+)"', group).group(1): group for group in groups}
    first_index = re.search(r'index_1\("([^"]*)"\)', by_pin["A"]).group(1).split(", ")
    assert len(first_index) > 4
    assert "pesad_delay_%dx4" % len(first_index) in by_pin["A"]
    assert 'lu_table_template ("pesad_delay_%dx4")' % len(first_index) in text
    b_index = re.search(r'index_1\("([^"]*)"\)', by_pin["B"]).group(1).split(", ")
    assert len(b_index) == 4

    # OpenSTA reads the refined groups with no warning, and the Verilog delays stay those
    # of the base grid's middle entry
    code, log = read_with_opensta(tool, tmp_path, text, [NOR])
    assert code == 0 and "Warning" not in log and "Error" not in log, log
    middle = config.grid.points // 2 - 1
    fall = 0.1e-9 + 0.2 * slews[middle] * slews[middle] / 1e-9
    verilog = (config.build / "verilog" / f"{NOR}.v").read_text()
    assert f"(A => Y) = (0.1000, {fall * 1e9:.4f})" in verilog

    # the estimates are recorded, the added ones marked
    records = json.loads((config.build / "refine" / f"{TT}.json").read_text())
    added = [r for r in records if r["added"]]
    assert added and all(r["cell"] == NOR and r["pin"] == "A" and r["axis"] == "slew"
                         for r in added)
    assert len({r["low"] for r in added}) <= refine.MAX_ADDED
    assert f"pesad: {TT}: the curvature refinement adds points to {len(bent)} arc states" \
        in capsys.readouterr().err

    # the saved tables rebuild the same entry
    cell, logic = characterise.load_cells(config)[NOR]
    areas = characterise.cell_areas(config, {NOR: (cell, logic)})
    entry, reason = characterise.saved_entry(config, config.corners[0], NOR, cell, logic, areas)
    assert reason is None
    (group,) = [g for g in entry["outputs"][0]["groups"] if g.pin == "A"]
    assert len(group.slews) == len(first_index)


def test_failed_refine_job_leaves_cell_out(standin, nor_config):
    config = plan.load_config(nor_config)
    _, bent = bend_nor_a(standin, config)
    standin.fail(TT, NOR, f"refine/Y/s{bent[0]}", times=2)
    written, failures = characterise.run(config, 1, use_cache=False)
    assert [entry["name"] for entry in written[TT]] == [INV]
    assert [label for label, _, _ in failures] == [f"{TT}/{NOR}/refine/Y/s{bent[0]}"]


def test_states_of_one_group_on_other_axes_fail():
    table = dict(rise=[[1.0]], fall=[[1.0]])
    one = tables.StateTable("A", "Y", "negative_unate", {}, table, table, table,
                            slews=[1.0], loads=[1.0])
    other = tables.StateTable("A", "Y", "negative_unate", {}, table, table, table)
    with pytest.raises(tables.TableError, match="different axes"):
        tables.reduce_states([one, other])
