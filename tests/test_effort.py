# ------------------------------------------------------------------
# test_effort.py   fit, domain, bounds and result file of the effort model
# ------------------------------------------------------------------

import ast
import csv
import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from pesad import effort, effort_domain, effort_fit, effort_report, pending, plan
from pesad.effort import Arc, Outcome
from pesad.effort_domain import Box, EffortError, Point
from pesad.effort_fit import Check, Fit
from test_effort_fit import BOX, FF, FLAT, KNOWN, PS, S_REF, TAU, UNIT, points_from

INV   = effort.REFERENCE_CELL
NOR   = "sky130_fd_sc_hd__nor2_1"
LIMIT = 40e-15

REFERENCE = dict(corner="tt_025C_1v80", tau_ps="12.9", s_ref_ps="84", p_inv="1.1",
                 inv_mean_g="1.02", sref_runs=3, corner_passes=1)


def arc_of(edge, points=(), box=None):
    return Arc(INV, "A", "Y", "negative_unate", 0, {}, edge,
               effort.input_edge("negative_unate", edge), 2 * FF, LIMIT, list(points), box)


class Probe:
    def __init__(self, rise=1.5e-15, fall=2.0e-15, limit=13e-15):
        self.limits = {"Y": limit}
        self.capacitance = {"A": {"states": [{"side": {}, "rise": rise, "fall": fall}]}}

    def predict(self, output, slew, load):
        return 1e-9


# ------------------------------------------------------------------
# Domain and edges
# ------------------------------------------------------------------

@pytest.mark.parametrize("slew_ps, refused", [(100.001, True), (99.999, False), (100.0, False)])
def test_slew_domain(slew_ps, refused):
    reason = effort_domain.outside_domain(slew_ps * PS, 50 * PS, 10 * FF, LIMIT)
    if refused:
        assert "input slew 100.00 ps" in reason
    else:
        assert reason == ""


# without a transition a slew far above the domain still passes
@pytest.mark.parametrize("slew, transition", [(10 * PS, 50 * PS), (1e-9, None)])
def test_load_domain(slew, transition):
    assert "load limit" in effort_domain.outside_domain(slew, transition, LIMIT * 1.0001, LIMIT)
    assert effort_domain.outside_domain(slew, transition, LIMIT, LIMIT) == ""


@pytest.mark.parametrize("sense, edge, pin_edge", [
    ("negative_unate", "rise", "fall"),
    ("negative_unate", "fall", "rise"),
    ("positive_unate", "rise", "rise"),
    ("positive_unate", "fall", "fall"),
])
def test_input_edge(sense, edge, pin_edge):
    assert effort.input_edge(sense, edge) == pin_edge


# ------------------------------------------------------------------
# Reference slew, tau and inverter g
# ------------------------------------------------------------------

def counted(respond):
    calls = []

    def run_one(slew):
        calls.append(slew)
        return respond(slew, len(calls))
    return run_one, calls


def test_reference_slew_converges():
    run_one, calls = counted(lambda slew, number: 80 * PS + 0.05 * slew)
    slew, runs = effort.reference_slew(run_one)
    assert len(runs) == len(calls) == 3
    assert runs[0][0] == effort.SREF_START
    assert slew == runs[-1][0] == runs[-2][1]
    assert slew == pytest.approx(80 * PS / 0.95, rel=0.01, abs=0)


@pytest.mark.parametrize("second_ps, count", [(100.99, 2), (101.01, 3), (99.01, 2), (98.99, 3)])
def test_reference_slew_tolerance(second_ps, count):
    outputs = [100 * PS, second_ps * PS, second_ps * PS]
    run_one, calls = counted(lambda slew, number: outputs[number - 1])
    slew, runs = effort.reference_slew(run_one)
    assert len(calls) == count
    assert slew == runs[-1][0]


def test_reference_slew_oscillates():
    run_one, calls = counted(lambda slew, number: (60 if number % 2 else 90) * PS)
    with pytest.raises(EffortError, match="after 8 runs"):
        effort.reference_slew(run_one)
    assert len(calls) == effort.SREF_RUNS == 8


@pytest.mark.parametrize("output", [0.0, -5 * PS, float("nan")])
def test_reference_slew_non_positive(output):
    run_one, calls = counted(lambda slew, number: output)
    with pytest.raises(EffortError, match="mean output transition"):
        effort.reference_slew(run_one)
    assert len(calls) == 1


def inverter_arc(edge, slope_ps):
    points = [Point("train", h, 1.0, S_REF, h * FF, delay=(20 + slope_ps * h) * PS)
              for h in effort.TRAIN_H]

    # points the slope must not use
    points += [Point("train", 4.0, 2.0, 2 * S_REF, 4 * FF, delay=900 * PS),
               Point("train", 16.0, 1.0, S_REF, 16 * FF, delay=5 * PS, reason="load limit"),
               Point("test", 3.0, 1.0, S_REF, 3 * FF, delay=900 * PS)]
    return arc_of(edge, points)


def test_reference_tau():
    tau = effort.reference_tau([inverter_arc("rise", 18), inverter_arc("fall", 8)])
    assert tau == pytest.approx(13 * PS, rel=1e-9, abs=0)


def test_reference_tau_one_load():
    fall = inverter_arc("fall", 8)
    for point in fall.points:
        if point.h > 1.0:
            point.reason = "load above the load limit"
    with pytest.raises(EffortError, match="two loads"):
        effort.reference_tau([inverter_arc("rise", 18), fall])


def test_reference_tau_missing_edge():
    with pytest.raises(EffortError, match="0 arcs with a fall output"):
        effort.reference_tau([inverter_arc("rise", 18)])


@pytest.mark.parametrize("first, second, passed", [
    (0.7, 0.8999, False), (0.6, 1.0, True), (0.9, 1.1, True), (1.0, 1.5, True),
    (1.1, 1.4001, False),
])
def test_inverter_g(first, second, passed):
    for values in ((first, second), (second, first)):
        fits = [Fit(g, 1.0, 0.0, 0.0, 0.0, 12) for g in values]
        if passed:
            assert effort.check_inverter_g(fits) == pytest.approx((first + second) / 2, rel=1e-9)
        else:
            with pytest.raises(EffortError, match="mean fitted g"):
                effort.check_inverter_g(fits)


# ------------------------------------------------------------------
# Thesis g and pin capacitance
# ------------------------------------------------------------------

def series(*widths):
    return 1 / sum(1 / width for width in widths)


def test_thesis_g(load_logic):
    gate = load_logic("extracted", "a21oi_1")
    inverter = load_logic("extracted", "inv_1")

    # inv_1 A: gates 0.65 + 1.0 um, pull-up 1.0 um, pull-down 0.65 um
    rise = (0.65 + 1.0) / 1.0
    fall = (0.65 + 1.0) / 0.65

    # a21oi_1 paths: A1 pfet with B1 0.5 um, A1 nfet with A2 0.325 um, B1 nfet alone
    assert series(1.0, 1.0) == pytest.approx(0.5, rel=1e-12)
    assert series(0.65, 0.65) == pytest.approx(0.325, rel=1e-12)

    # Parallel pfets A1 and A2 add no drive, so B1's pull-up takes one of them.
    hand = {("A1", "rise"): ((0.65 + 1.0) / 0.5) / rise,
            ("A1", "fall"): ((0.65 + 1.0) / 0.325) / fall,
            ("B1", "rise"): ((0.65 + 1.0) / 0.5) / rise,
            ("B1", "fall"): ((0.65 + 1.0) / 0.65) / fall}
    assert hand == pytest.approx({("A1", "rise"): 2.0, ("A1", "fall"): 2.0,
                                  ("B1", "rise"): 2.0, ("B1", "fall"): 1.0}, rel=1e-9)
    sides = {"A1": {"A2": 1, "B1": 0}, "B1": {"A1": 0, "A2": 1}}
    for (pin, edge), value in hand.items():
        # a21oi_1 is negative unate, so the input edge is the other one
        drive = effort.thesis_drive(gate, inverter, pin, sides[pin], effort.EDGES[edge == "rise"],
                                    "Y", edge)
        assert (drive.net, drive.g, drive.g_pin) == (pin, pytest.approx(value, rel=1e-6),
                                                     pytest.approx(value, rel=1e-6))
    for edge in effort.EDGES:
        drive = effort.thesis_drive(inverter, inverter, "A", {}, effort.EDGES[edge == "rise"],
                                    "Y", edge)
        assert (drive.net, drive.g) == ("A", pytest.approx(1.0, rel=1e-6))


# Hand counts from the extracted netlists; inv_1's gate over path width is 1.65 rising and
# 1.65 / 0.65 falling. mux2i_4: S gates 5 pfets of 1 um and 5 nfets of 0.65 um (8.25 um), its
# inverted copy a_1191_21 4 of each (6.6 um); each branch is two groups of four fingers in
# series, 2.0 um up and 1.3 um down. buf_8: A gates 3 + 1.95 um, a_27_47 8 + 5.2 um, each
# stage an inverter. fa_1: COUT's inverter (1.0 and 0.65 um) is gated by a_76_199, which also
# gates two 0.42 um devices of the sum stage.
DRIVES = [
    # S rising with A0=0, A1=1 pulls Y down through A1 and S itself
    ("mux2i_4", "S", {"A0": 0, "A1": 1}, "rise", "fall", "S",
     (8.25 / 1.3) / (1.65 / 0.65), 1.0),
    ("mux2i_4", "S", {"A0": 0, "A1": 1}, "fall", "rise", "S", (8.25 / 2.0) / 1.65, 1.0),
    # with A0=1, A1=0 the select inverter's output completes the path
    ("mux2i_4", "S", {"A0": 1, "A1": 0}, "rise", "rise", "a_1191_21", (6.6 / 2.0) / 1.65,
     8.25 / 6.6),
    ("mux2i_4", "S", {"A0": 1, "A1": 0}, "fall", "fall", "a_1191_21",
     (6.6 / 1.3) / (1.65 / 0.65), 8.25 / 6.6),
    ("buf_8", "A", {}, "rise", "rise", "a_27_47", (13.2 / 8.0) / 1.65, 4.95 / 13.2),
    ("buf_8", "A", {}, "fall", "fall", "a_27_47", (13.2 / 5.2) / (1.65 / 0.65), 4.95 / 13.2),
    ("fa_1", "B", {"A": 1, "CIN": 0}, "fall", "fall", "a_76_199",
     (2.49 / 0.65) / (1.65 / 0.65), None),
]


@pytest.mark.parametrize("short, pin, side, input_edge, edge, net, g, ratio", DRIVES)
def test_thesis_drive_through_inner_stage(load_logic, short, pin, side, input_edge, edge, net, g,
                                          ratio):
    logic = load_logic("extracted", short)
    output = logic.outputs[0]
    drive = effort.thesis_drive(logic, load_logic("extracted", "inv_1"), pin, side, input_edge,
                                output, edge)
    assert drive.net == net
    assert drive.g == pytest.approx(g, rel=1e-6)
    if ratio is not None:
        assert drive.g_pin == pytest.approx(g * ratio, rel=1e-6)


def test_drive_needs_a_switching_state(load_logic):
    # B1 high holds a21oi_1's Y low whatever A1 does
    with pytest.raises(EffortError, match="the rise network of Y does not switch on"):
        effort.thesis_drive(load_logic("extracted", "a21oi_1"), load_logic("extracted", "inv_1"),
                            "A1", {"A2": 1, "B1": 1}, "fall", "Y", "rise")


def stage(index, net):
    return SimpleNamespace(index=index, outputs=[SimpleNamespace(net=net)])


@pytest.mark.parametrize("nets, last", [
    (["A", "n1"], "n1"), (["n1", "A"], "n1"),
    (["n1", "n2"], "n2"), (["n2", "n1"], "n2"),
])
def test_last_arriving_net(nets, last):
    logic = SimpleNamespace(stages=[stage(1, "n1"), stage(2, "n2"), stage(3, "Y")])
    assert effort.last_arriving(logic, nets) == last


CAPACITANCE = {"B1": {"states": [
    {"side": {"A1": 0, "A2": 0}, "rise": 1.5e-15, "fall": 1.7e-15},
    {"side": {"A1": 0, "A2": 1}, "rise": 1.4e-15, "fall": 1.6e-15},
]}}


def test_pin_capacitance():
    for state in CAPACITANCE["B1"]["states"]:
        for edge in effort.EDGES:
            found = effort.pin_capacitance(CAPACITANCE, "a21oi_1", "B1", state["side"], edge)
            assert found == state[edge]


@pytest.mark.parametrize("pin, side", [("B1", {"A1": 1, "A2": 0}), ("A1", {"A2": 1, "B1": 0})])
def test_pin_capacitance_missing(pin, side):
    with pytest.raises(EffortError, match=f"no rise capacitance of {pin}"):
        effort.pin_capacitance(CAPACITANCE, "a21oi_1", pin, side, "rise")


# ------------------------------------------------------------------
# Arcs and decks
# ------------------------------------------------------------------

def test_plan_arcs(load_logic):
    probe = Probe()
    arcs = effort.plan_arcs(INV, load_logic("extracted", "inv_1"), probe, S_REF,
                            effort.point_sets())
    assert [(arc.edge, arc.input_edge) for arc in arcs] == [("rise", "fall"), ("fall", "rise")]
    rise, fall = arcs
    assert (rise.c_in, fall.c_in) == (probe.capacitance["A"]["states"][0]["fall"],
                                      probe.capacitance["A"]["states"][0]["rise"])

    for arc in arcs:
        for point in arc.points:
            assert point.load == pytest.approx(point.h * arc.c_in, rel=1e-12, abs=0)
            assert point.slew == pytest.approx(point.ratio * S_REF, rel=1e-12, abs=0)
            assert bool(point.reason) == (point.load > probe.limits["Y"])
    assert {p.h for p in rise.points if p.reason} == {8.0, 12.0}
    assert {p.h for p in fall.points if p.reason} == {12.0}

    keys = [point.key for arc in arcs for point in arc.points]
    assert len(set(keys)) == len(keys) == 2 * len(effort.point_sets())


@pytest.fixture
def inverter(load_cell, load_logic, write_config):
    config = plan.load_config(write_config(["inv_1"]))
    logic = load_logic("extracted", "inv_1")
    arcs = effort.plan_arcs(INV, logic, Probe(), S_REF, effort.point_sets())
    return SimpleNamespace(config=config, corner=config.corners[0], logic=logic, arcs=arcs,
                           cell=load_cell("extracted", "inv_1"))


def test_deck_edges(inverter):
    job = effort.edge_job(inverter.config, inverter.corner, inverter.cell, inverter.logic,
                          Probe(), inverter.arcs, "effort")
    vdd, zero = plan.fmt(inverter.corner.vdd), plan.fmt(0.0)
    edges = [("fall", "rise", vdd, zero), ("rise", "fall", zero, vdd)]
    for arc, (pin_edge, out_edge, low, high) in zip(inverter.arcs, edges):
        entry = effort.edge_point(inverter.logic, inverter.corner, inverter.config.grid, arc,
                                  arc.points[0], 1e-9)
        assert entry["sources"]["A"].split()[1::2] == [low, low, high]

        for point in arc.points:
            line = re.search(rf"^meas tran {point.key}_d .*$", job.deck, re.MULTILINE)
            if point.reason:
                assert line is None
                assert f"{point.key}_d" not in job.expected
                continue
            assert re.search(rf"trig v\(A\) val=\S+ td=0 {pin_edge}=1 "
                             rf"targ v\(Y\) val=\S+ td=0 {out_edge}=1$", line.group(0))
            assert {f"{point.key}_d", f"{point.key}_t"} <= set(job.expected)


# ------------------------------------------------------------------
# Written domain
# ------------------------------------------------------------------

def fall_transition(h, slew):
    """Stand-in output transition that grows with h and s, shaped like inv_1's fall edge."""
    return 5 * PS + 10.2 * PS * h + 0.2 * (slew - 0.5 * S_REF)


def domain_arc():
    arc = arc_of("fall")
    for number, (role, h, ratio) in enumerate(effort.point_sets()):
        arc.points.append(Point(role, h, ratio, ratio * S_REF, h * arc.c_in,
                                key=f"{arc.prefix}{number}"))
    return arc


def stand_in_values(arc, transition):
    values = {}
    for point in arc.points:
        if point.reason or point.delay is not None:
            continue
        values[f"{point.key}_d"] = effort_fit.model(UNIT, TAU, S_REF, point.h, point.slew)
        values[f"{point.key}_t"] = transition(point.h, point.slew)
    return values


def close(arc, transition):
    """The passes of effort.run on one arc, with stand-in values; returns the corner passes."""
    effort.read_points([arc], stand_in_values(arc, transition), "stand-in")
    passes = 0
    while effort_domain.close_domain(arc, passes == effort_domain.DOMAIN_PASSES):
        passes += 1
        effort.read_points([arc], stand_in_values(arc, transition), "stand-in")
    return passes


def written(arc):
    values = dict(zip(effort.COLUMNS, effort.row(Outcome(arc))))
    return [values[key] for key in effort.DOMAIN + ("corner_points",)]


def test_domain_excludes_corner_past_rule():
    # the kept points span h 2 to 12 and s 0.5 to 2 s_ref, but at h = 2 and 2 s_ref, and at
    # h = 3.92 and 1.83 s_ref, the input is slower than twice the output transition
    arc = domain_arc()
    assert close(arc, fall_transition) == 2
    kept = [point for point in arc.points if point.kept]
    assert (min(p.h for p in kept), max(p.slew for p in kept)) == (2.0, 2.0 * S_REF)
    assert effort_domain.outside_domain(2.0 * S_REF, fall_transition(2.0, 2.0 * S_REF), FF, LIMIT)
    assert effort_domain.outside_domain(153.7 * PS, fall_transition(3.92, 153.7 * PS), FF, LIMIT)

    box = arc.box
    assert box == Box(3.0, 12.0, 0.5 * S_REF, S_REF)
    assert written(arc) == ["3", "12", "42", "84", 5]
    assert not box.holds(Point("test", 3.92, 1.83, 153.7 * PS, FF))
    assert all(point.kept for point in arc.points if box.holds(point))
    found = {(point.h, point.slew): point for point in arc.points}
    assert all(found[corner].kept for corner in box.corners())

    # the first box's corner at h = 4 and 1.5 s_ref broke the rule and stays refused
    corners = [(p.h, p.ratio, p.kept) for p in arc.points if p.role == "corner"]
    assert corners == [(4.0, 1.5, False), (12.0, 0.5, True), (3.0, 0.5, True),
                       (3.0, 1.0, True), (12.0, 1.0, True)]


def binding_corner(margin):
    """fall_transition, with h = 4 at 1.5 s_ref set to slew / 2 times the margin."""
    def transition(h, slew):
        if (h, slew) == (4.0, 1.5 * S_REF):
            return slew / 2 * margin
        return fall_transition(h, slew)
    return transition


@pytest.mark.parametrize("margin, passes, box", [
    (1.0001, 1, Box(4.0, 12.0, 0.5 * S_REF, 1.5 * S_REF)),
    (0.9999, 2, Box(3.0, 12.0, 0.5 * S_REF, S_REF)),
], ids=["just inside", "just past"])
def test_domain_binding_corner(margin, passes, box):
    arc = domain_arc()
    assert close(arc, binding_corner(margin)) == passes
    assert arc.box == box
    assert arc.domain_note == ""


@pytest.mark.parametrize("limit, closed", [(1, False), (2, True)])
def test_domain_pass_limit(monkeypatch, limit, closed):
    monkeypatch.setattr(effort_domain, "DOMAIN_PASSES", limit)
    arc = domain_arc()
    assert close(arc, fall_transition) == limit
    if closed:
        assert arc.box == Box(3.0, 12.0, 0.5 * S_REF, S_REF)
        return
    assert arc.box is None
    assert arc.domain_note == ("domain not closed at the limit of 1 corner passes, 3 corners "
                               "of h 3 to 12, s 42.00 to 84.00 ps not run")
    assert written(arc) == ["", "", "", "", 2]
    check = effort_fit.check_unseen(arc.points, UNIT, TAU, S_REF, arc.box)
    assert check.passed is False


def box_points(hs, ratios, refused=()):
    points = [Point("train", h, ratio, ratio * S_REF, h * FF, delay=PS, transition=PS)
              for h in hs for ratio in ratios]
    for point in points:
        if (point.h, point.ratio) in refused:
            point.reason = "input slew"
    return points


@pytest.mark.parametrize("order", [1, -1], ids=["forward", "reverse"])
def test_largest_box_holds_most_points(order):
    # h 1 to 4 at 0.5 to 1 s_ref holds six points, h 2 to 4 at 0.5 to 2 s_ref holds five
    points = box_points((1.0, 2.0, 4.0), (0.5, 1.0, 2.0), refused={(1.0, 2.0)})
    points.remove(next(p for p in points if (p.h, p.ratio) == (2.0, 2.0)))
    boxes = effort_domain.domain_boxes(points[::order])
    assert boxes[:2] == [Box(1.0, 4.0, 0.5 * S_REF, S_REF), Box(2.0, 4.0, 0.5 * S_REF, 2 * S_REF)]


@pytest.mark.parametrize("order", [1, -1], ids=["forward", "reverse"])
def test_equal_boxes_take_smaller_h_min(order):
    # h 1 to 4 at 0.5 to 1 s_ref and h 2 to 4 at 0.5 to 2 s_ref both hold six points
    points = box_points((1.0, 2.0, 4.0), (0.5, 1.0, 2.0), refused={(1.0, 2.0)})
    boxes = effort_domain.domain_boxes(points[::order])
    assert boxes[:2] == [Box(1.0, 4.0, 0.5 * S_REF, S_REF), Box(2.0, 4.0, 0.5 * S_REF, 2 * S_REF)]


GRID = ((1.0, 2.0, 4.0), (0.5, 1.0, 2.0))


@pytest.mark.parametrize("order", [1, -1], ids=["forward", "reverse"])
@pytest.mark.parametrize("refused, left_out, corners, first", [
    # h 1 to 2 at 0.5 to 2 s_ref holds six training points, h 1 to 4 at 0.5 to 1 s_ref five
    # and a corner point, which counts for no box
    ({(4.0, 2.0)}, (), {(4.0, 1.0)}, Box(1.0, 2.0, 0.5 * S_REF, 2.0 * S_REF)),
    # six points each, so the larger h_max
    ({(4.0, 0.5)}, (), (), Box(1.0, 4.0, S_REF, 2.0 * S_REF)),
    # four points each at h 1 to 2, so the larger s_max
    ({(4.0, 1.0)}, {(1.0, 2.0), (2.0, 2.0)}, (), Box(1.0, 2.0, 0.5 * S_REF, 2.0 * S_REF)),
    # four points each at h 2 to 4, so the smaller s_min
    ({(1.0, 1.0)}, {(2.0, 0.5), (4.0, 0.5)}, (), Box(2.0, 4.0, 0.5 * S_REF, 2.0 * S_REF)),
], ids=["corner not counted", "larger h_max", "larger s_max", "smaller s_min"])
def test_box_ranking(order, refused, left_out, corners, first):
    points = [point for point in box_points(*GRID, refused=refused)
              if (point.h, point.ratio) not in left_out]
    for point in points:
        if (point.h, point.ratio) in corners:
            point.role = "corner"
    assert effort_domain.domain_boxes(points[::order])[0] == first


def test_no_box_inside_domain():
    # every kept point lies at one slew
    arc = arc_of("fall", box_points((1.0, 2.0, 4.0), (1.0, 2.0),
                                    refused={(1.0, 2.0), (2.0, 2.0), (4.0, 2.0)}))
    assert effort_domain.domain_boxes(arc.points) == []
    assert effort_domain.close_domain(arc, False) == []
    assert arc.box is None
    assert "no box of two loads and two slews" in arc.domain_note


def test_domain_corner_values_missing_or_garbled():
    arc = domain_arc()
    effort.read_points([arc], stand_in_values(arc, fall_transition), "stand-in")
    added = effort_domain.close_domain(arc, False)
    values = stand_in_values(arc, fall_transition)
    missing = dict(values)
    del missing[f"{added[-1].key}_t"]
    with pytest.raises(KeyError, match=f"{added[-1].key}_t"):
        effort.read_points([arc], missing, "stand-in")

    arc = domain_arc()
    effort.read_points([arc], stand_in_values(arc, fall_transition), "stand-in")
    added = effort_domain.close_domain(arc, False)
    values = stand_in_values(arc, fall_transition)
    values[f"{added[0].key}_t"] = float("nan")
    with pytest.raises(EffortError, match="transition nan s at h=4 is not positive"):
        effort.read_points([arc], values, "stand-in")


def test_domain_corner_not_run_fails():
    arc = arc_of("fall", box_points((1.0, 2.0), (0.5, 1.0)))
    arc.points[-1].delay = None
    with pytest.raises(EffortError, match="a corner of h 1 to 2, s 42.00 to 84.00 ps was not run"):
        effort_domain.close_domain(arc, False)


# ------------------------------------------------------------------
# Result file
# ------------------------------------------------------------------

DRIVE = effort.Drive("A", 1.0, 1.0)


def write_result(folder):
    straight = Fit(3.1, 7.5, 0.4, -0.002, 0.1 * PS, 12)
    passing = Outcome(arc_of("rise", points_from(KNOWN), BOX), fit=straight,
                      full=Fit(2.2, 9.5, 0.41, -0.001, 0.05 * PS, 12, lam=-250 * PS, h0=2.5),
                      check=Check(True, 10, 1.5 * PS, 0.015, 0.3, 3.0, 1.5,
                                  train=Check(True, 2, -0.5 * PS, -0.004, 0.1, 1.0, 0.5)),
                      straight=Check(False, 10, 7.5 * PS, 0.061, 1.2, 12.0, 0.6),
                      drive=effort.Drive("n1", 1.0, 0.375))
    fit = Fit(1.2, 6.0, 0.3, 0.001, PS, 12)
    missing = Outcome(arc_of("fall", points_from(KNOWN)), fit=fit, full=fit,
                      check=Check(False, 10, -9.5 * PS, -0.095, 1.9, 12.0, 0.6),
                      straight=Check(False, 10, -9.5 * PS, -0.095, 1.9, 12.0, 0.6), drive=DRIVE)
    path = folder / "tt_025C_1v80.csv"
    path.write_text(effort.result_text(REFERENCE, [passing, missing]))
    return path


def test_result_reads_as_plain_csv(tmp_path):
    # csv.DictReader takes the file as it is, one dict per arc state and edge
    with open(write_result(tmp_path), newline="") as stream:
        rows = list(csv.DictReader(stream))
    assert [row["edge"] for row in rows] == ["rise", "fall"]
    assert [row["tau_ps"] for row in rows] == ["12.9", "12.9"]
    assert list(rows[0]) == list(effort.HEADER)
    assert (rows[0]["corner"], rows[0]["g"], rows[1]["g"]) == ("tt_025C_1v80", "3.1", "")


def test_result_round_trip(tmp_path):
    reference, rows = effort.read_result(write_result(tmp_path))
    assert reference["corner"] == "tt_025C_1v80"
    assert (reference["tau_ps"], reference["s_ref_ps"], reference["sref_runs"]) == (12.9, 84, 3)

    passing, missing = rows
    assert (passing["status"], passing["edge"], passing["input_edge"]) == ("pass", "rise", "fall")
    fitted = {key: passing[key] for key in ("g", "p", "eta", "kappa")}
    assert fitted == dict(g=3.1, p=7.5, eta=0.4, kappa=-0.002)
    full = {key: passing[key] for key in ("g_full", "p_full", "eta_full", "kappa_full",
                                          "lambda_ps", "h0")}
    assert full == dict(g_full=2.2, p_full=9.5, eta_full=0.41, kappa_full=-0.001,
                        lambda_ps=-250, h0=2.5)
    assert (passing["straight_error_ps"], passing["straight_error_pct"]) == (7.5, 6.1)
    assert passing["corner_train_points"] == 2
    assert passing["corner_train_error_ps"] == pytest.approx(-0.5, rel=1e-9)
    assert passing["corner_train_error_pct"] == pytest.approx(-0.4, rel=1e-9)
    assert passing["drive"] == "n1"
    assert (passing["state"], passing["side"], passing["test_points"]) == (0, "-", 10)
    assert (passing["h_min"], passing["h_max"]) == (1.0, 12.0)
    assert passing["s_max_ps"] == pytest.approx(2 * 84, rel=1e-4)
    assert passing["c_in_ff"] == pytest.approx(2.0, rel=1e-4)
    assert (passing["corner_points"], reference["corner_passes"]) == (0, 1)
    assert (missing["status"], missing["g"], missing["lambda_ps"]) == ("miss", None, None)
    assert (missing["h0"], missing["corner_train_points"]) == (None, 0)
    assert (missing["h_min"], missing["s_max_ps"]) == (None, None)
    assert missing["worst_error_ps"] == pytest.approx(-9.5, rel=1e-4)
    assert missing["worst_error_pct"] == pytest.approx(-9.5, rel=1e-4)


def set_field(column, value, line=1):
    def change(lines):
        fields = lines[line].split(",")
        fields[effort.HEADER.index(column)] = value
        return lines[:line] + [",".join(fields)] + lines[line + 1:]
    return change


DAMAGES = [
    pytest.param(lambda lines: lines[1:], ":1: header is not corner,tau_ps,", id="no header"),
    pytest.param(lambda lines: ["# corner=tt_025C_1v80 tau_ps=12.9"] + lines,
                 ":1: header is not", id="comment line above the header"),
    pytest.param(lambda lines: [lines[0].replace("g_thesis", "g_hand")] + lines[1:],
                 ":1: header is not", id="wrong header"),
    pytest.param(set_field("tau_ps", "12.9ps"), ":2: tau_ps is '12.9ps'", id="garbled tau_ps"),
    pytest.param(set_field("s_ref_ps", "inf"), ":2: s_ref_ps is 'inf', not a finite number",
                 id="infinite s_ref_ps"),
    pytest.param(set_field("corner_passes", "one"), ":2: corner_passes is 'one'",
                 id="garbled corner_passes"),
    pytest.param(set_field("tau_ps", "13", line=2),
                 ":3: tau_ps differs from line 2, so the file holds more than one run",
                 id="two runs"),
    pytest.param(set_field("corner", "ss_100C_1v60", line=2), ":3: corner differs from line 2",
                 id="two corners"),
    pytest.param(set_field("g", "abc"), ":2: g is 'abc'", id="garbled number"),
    pytest.param(set_field("g", "nan"), ":2: g is 'nan', not a finite number", id="nan"),
    pytest.param(set_field("worst_error_ps", "inf"),
                 ":2: worst_error_ps is 'inf', not a finite number", id="infinite error"),
    pytest.param(set_field("h_min", "-Infinity"),
                 ":2: h_min is '-Infinity', not a finite number", id="negative infinity"),
    pytest.param(set_field("edge", "up"), ":2: edge 'up'", id="bad edge"),
    pytest.param(set_field("input_edge", "Fall"), ":2: edge 'rise' or 'Fall'",
                 id="bad input edge"),
    pytest.param(set_field("state", "s0"), ":2: state is 's0'", id="garbled state"),
    pytest.param(lambda lines: lines[:1] + [lines[1].rsplit(",", 1)[0]] + lines[2:],
                 ":2: 47 fields, 48 expected", id="field missing"),
    pytest.param(set_field("status", "passed"), ":2: status 'passed'", id="bad status"),
    pytest.param(set_field("g", ""), ":2: a passing row lacks g", id="pass without g"),
    pytest.param(set_field("worst_error_ps", ""), ":2: a passing row lacks worst_error_ps",
                 id="pass without worst error"),
    pytest.param(set_field("lambda_ps", ""), ":2: a passing row lacks lambda_ps",
                 id="pass without lambda"),
    pytest.param(set_field("p_full", ""), ":2: a passing row lacks p_full",
                 id="pass without the full model"),
    pytest.param(set_field("straight_error_ps", ""),
                 ":2: a passing row lacks straight_error_ps", id="pass without straight error"),
    pytest.param(set_field("h0", "2.5.1"), ":2: h0 is '2.5.1'", id="garbled h0"),
    pytest.param(set_field("corner_train_points", "two"), ":2: corner_train_points is 'two'",
                 id="garbled corner_train_points"),
    pytest.param(set_field("h_min", ""), ":2: a passing row lacks h_min", id="pass without domain"),
    pytest.param(set_field("s_max_ps", ""), ":2: a passing row lacks s_max_ps",
                 id="pass without s_max_ps"),
    pytest.param(set_field("h_min", "12"), ":2: h_min 12 is not below h_max 12",
                 id="empty h range"),
    pytest.param(set_field("s_min_ps", "168.01"), ":2: s_min_ps 168.01 is not below s_max_ps 168",
                 id="s range reversed"),
    pytest.param(set_field("drive", ""), ":2: no driving net", id="no driving net"),
    pytest.param(set_field("corner_points", "2.5"), ":2: corner_points is '2.5'",
                 id="garbled corner_points"),
    pytest.param(lambda lines: lines[:1], ": no rows", id="no rows"),
]


@pytest.mark.parametrize("change, message", DAMAGES)
def test_damaged_result(tmp_path, change, message):
    path = write_result(tmp_path)
    path.write_text("\n".join(change(path.read_text().splitlines())) + "\n")
    with pytest.raises(EffortError, match=re.escape(f"{path}{message}")):
        effort.read_result(path)


def test_missing_result(tmp_path):
    path = tmp_path / "tt_025C_1v80.csv"
    with pytest.raises(EffortError, match=re.escape(f"{path}: effort result not found")):
        effort.read_result(path)


# ------------------------------------------------------------------
# Report
# ------------------------------------------------------------------

def test_report_lists_miss_apart(tmp_path):
    text = effort_report.report_text([write_result(tmp_path)], "pesad effort",
                                     SimpleNamespace(corners=[]))
    fits, misses = text.split("## 3 Misses")
    assert "1 of 2 arc states and edges" in fits
    rows = [line for line in fits.splitlines() if line.startswith("| inv_1 | A to Y |")]
    assert len(rows) == 1
    assert "| 3.1 |" in rows[0]
    assert "-9.5" not in fits
    assert "| tt_025C_1v80 | inv_1/A/Y/s0/fall | -9.50 | -9.50 | - | - |" in misses
    assert "s0/rise" not in misses


def test_report_marks_inner_stage_and_notes(tmp_path):
    held = "kappa held at 0, because the kept training points do not fix it"
    straight = Fit(0.36, 9.4, 0.31, 0.0, 0.1 * PS, 5, held)
    inner = Outcome(arc_of("rise", points_from(KNOWN), BOX), fit=straight,
                    full=Fit(0.3, 10.2, 0.3, 0.0, 0.05 * PS, 5, held, lam=-120 * PS, h0=1.5),
                    check=Check(True, 10, 1.5 * PS, 0.015, 0.3, 3.0, 1.5),
                    straight=Check(False, 10, 6.2 * PS, 0.062, 1.24, 12.0, 0.6),
                    drive=effort.Drive("n1", 1.0, 0.375), note=held)
    fit = Fit(1.2, 6.0, 0.3, 0.001, PS, 12)
    direct = Outcome(arc_of("fall", points_from(KNOWN), BOX), fit=fit, full=fit,
                     check=Check(True, 10, 1.5 * PS, 0.015, 0.3, 3.0, 1.5,
                                 train=Check(True, 1, 0.9 * PS, 0.012, 0.2, 1.0, 0.5)),
                     straight=Check(True, 10, 1.5 * PS, 0.015, 0.3, 3.0, 1.5), drive=DRIVE)
    path = tmp_path / "tt_025C_1v80.csv"
    path.write_text(effort.result_text(REFERENCE, [inner, direct]))
    text = effort_report.report_text([path], "pesad effort", SimpleNamespace(corners=[]))
    rows = [line for line in text.splitlines() if line.startswith("| inv_1 | A to Y |")]
    assert "| n1 | 1 | 0.375 | 9.4, inner stage included |" in rows[0]
    assert rows[0].endswith("| 10 | +1.50 | +1.50 | - |")
    assert "| pin | 1 | 1 | 6 |" in rows[1]
    assert rows[1].endswith("| 10 | +1.50 | +1.50 | +1.20 |")
    assert "| inv_1/A/Y/s0/rise | kappa held at 0" in text
    assert "1 pass through an inner stage" in text
    assert "full model, 1 of 1 with lambda fitted" in text
    assert "| inv_1/A/Y/s0/rise | n1 | 1.5 | -120 | 0.3 | 10.2 | 0.3 | 0 | +1.50 | +6.20 |" in text
    assert "inv_1/A/Y/s0/fall | A |" not in text


def test_report_needs_results():
    with pytest.raises(EffortError, match="no effort result"):
        effort_report.report_text([], "pesad effort", SimpleNamespace(corners=[]))


# ------------------------------------------------------------------
# Fits of a corner
# ------------------------------------------------------------------

INVERTER = Fit(g=1.0, p=1.1, eta=0.3, kappa=0.001, rms=0.0, count=0)
BUF = "sky130_fd_sc_hd__buf_8"
HELD = ("kappa held at 0, because the kept training points do not fix it (h 8 at s_ref, "
        "h 1, 2, 4, 8 away from it); lambda held at 0, because the kept training points at "
        "s_ref have 1 load (h 8), and h0 needs 2")
NOT_CLOSED = ("domain not closed at the limit of 4 corner passes, 2 corners of h 1 to 12, "
              "s 42.00 to 168.00 ps not run")


def buf_fall(box, domain_note=""):
    """buf_8's A to X fall with s_ref kept at h = 8 only, as in the kappa-held fit."""
    sets = ([("train", 8.0, 1.0)] + [("train", h, 0.5) for h in effort.TRAIN_H]
            + [point for point in effort.point_sets() if point[0] == "test"])
    return Arc(BUF, "A", "X", "positive_unate", 0, {}, "fall", "fall", 2 * FF, LIMIT,
               points_from(FLAT, sets), box, domain_note)


@pytest.mark.parametrize("box, note", [(BOX, HELD), (None, f"{NOT_CLOSED}; {HELD}")],
                         ids=["closed", "not closed"])
def test_corner_fit_notes(load_logic, box, note):
    inverter = [arc_of(edge, points_from(INVERTER), BOX) for edge in effort.EDGES]
    arcs = {INV: inverter, BUF: [buf_fall(box, "" if box else NOT_CLOSED)]}
    logics = {INV: load_logic("extracted", "inv_1"), BUF: load_logic("extracted", "buf_8")}
    result = effort.fit_corner(SimpleNamespace(name="tt_025C_1v80"), arcs, logics, S_REF, [])
    assert result.tau == pytest.approx(TAU, rel=1e-9, abs=0)
    *_, buf = result.outcomes
    assert buf.arc.cell == BUF
    assert buf.fit.kappa == 0.0
    assert (buf.full.lam, buf.full.h0) == (0.0, None)
    assert (buf.full.g, buf.full.p) == (buf.fit.g, buf.fit.p)
    assert buf.note == note
    assert buf.passed is (box is not None)


# ------------------------------------------------------------------
# Run configuration
# ------------------------------------------------------------------

def test_run_needs_reference_cell(write_config, capsys):
    from pesad.cli import main

    path = write_config(["a21oi_1"])
    with pytest.raises(EffortError, match=re.escape(str(path))):
        effort.run(plan.load_config(path), 1)
    assert main(["effort", "--config", str(path), "-j", "1"]) == 2
    assert "sky130_fd_sc_hd__inv_1" in capsys.readouterr().err
    assert not (path.parent / "build" / "effort").exists()


# ------------------------------------------------------------------
# Failed runs, with the ngspice stand-in
# ------------------------------------------------------------------

def effort_cli(path, report):
    from pesad.cli import main

    return main(["effort", "--config", str(path), "-j", "1", "--report", str(report)])


def test_report_under_the_configured_build(standin, write_config, tmp_path, monkeypatch):
    # a configuration in a folder of its own, run from another folder
    from pesad.cli import main

    (tmp_path / "n55").mkdir()
    path = write_config(["inv_1"], name="n55/pesad.toml")
    home = tmp_path / "home"
    home.mkdir()
    monkeypatch.chdir(home)
    linear_figures(standin)
    assert main(["effort", "--config", str(path), "-j", "1"]) == 0
    build = tmp_path / "n55" / "build" / "effort"
    assert f"from {build}/CORNER.csv." in (build / "effort.md").read_text()
    assert (build / "tt_025C_1v80.csv").is_file()
    assert list(home.iterdir()) == []


def test_failed_effort_job_writes_no_report(standin, write_config, capsys):
    path = write_config(["inv_1", "a21oi_1"])
    report = path.parent / "effort.md"
    standin.fail("tt_025C_1v80", "sky130_fd_sc_hd__a21oi_1", "effort/Y/s1")
    assert effort_cli(path, report) == 1
    assert standin.runs.count(("tt_025C_1v80", "sky130_fd_sc_hd__a21oi_1", "effort/Y/s1")) == 2
    assert "failed tt_025C_1v80/sky130_fd_sc_hd__a21oi_1/effort/Y/s1" in capsys.readouterr().err
    assert not report.exists()


@pytest.mark.parametrize("off", [None, ("rise", "corner", 12.0, 2.0)], ids=["fits", "corner off"])
def test_domain_corner_points_checked(standin, write_config, capsys, off):
    linear_figures(standin, off)
    path = write_config(["inv_1"])
    assert effort_cli(path, path.parent / "effort.md") == (1 if off else 0)

    # both edges add their corners to the one pass
    assert standin.runs.count(("tt_025C_1v80", INV, "domain1/Y/s0")) == 1
    assert ("tt_025C_1v80", INV, "domain2/Y/s0") not in standin.runs
    reference, rows = effort.read_result(path.parent / "build" / "effort" / "tt_025C_1v80.csv")
    assert reference["corner_passes"] == 1
    assert [(row["edge"], row["status"], row["corner_points"]) for row in rows] == [
        ("rise", "miss" if off else "pass", 2), ("fall", "pass", 2)]
    for row in rows:
        assert [row[key] for key in effort.DOMAIN] == pytest.approx([1.0, 12.0, 50.0, 200.0], rel=1e-4)


def test_failed_domain_pass_writes_no_report(standin, write_config, capsys):
    # the figures fit, so only the failed corner pass leaves the result out
    linear_figures(standin)
    path = write_config(["inv_1"])
    report = path.parent / "effort.md"
    standin.fail("tt_025C_1v80", INV, "domain1/Y/s0")
    assert effort_cli(path, report) == 1
    assert standin.runs.count(("tt_025C_1v80", INV, "domain1/Y/s0")) == 2
    assert ("tt_025C_1v80", INV, "domain2/Y/s0") not in standin.runs
    assert f"failed tt_025C_1v80/{INV}/domain1/Y/s0" in capsys.readouterr().err
    assert not (path.parent / "build" / "effort" / "tt_025C_1v80.csv").exists()
    assert not report.exists()


def test_flat_delays_give_no_tau(standin, write_config, capsys):
    # every stand-in delay is 0.1 ns whatever the load, so inv_1 has no slope against h
    path = write_config(["inv_1"])
    report = path.parent / "effort.md"
    assert effort_cli(path, report) == 1
    assert "slope of delay against h" in capsys.readouterr().err
    assert not (path.parent / "build" / "effort" / "tt_025C_1v80.csv").exists()
    assert not report.exists()


def linear_figures(standin, off=None):
    """inv_1 delays of (10 h + 20 + 10 (s / s_ref - 1)) ps, so both edges fit g 1 and p 2
    exactly, with the point off (edge, role, h, ratio) 10 ps above its model. Every point is
    kept, so the box is h 1 to 12 at 0.5 to 2 s_ref, and its corners at h = 12 follow the
    sets."""
    corners = [("corner", 12.0, 0.5), ("corner", 12.0, 2.0)]
    for number, (role, h, ratio) in enumerate(effort.point_sets() + corners):
        for edge in effort.EDGES:
            key = f"y_s0_{edge[0]}{number}"
            delay = 10 * h + 20 + 10 * (ratio - 1)
            if (edge, role, h, ratio) == off:
                delay += 10
            standin.figures[f"{key}_d"] = delay * PS

            # the first key is also the s_ref run's, whose transitions set s_ref
            if number:
                standin.figures[f"{key}_t"] = 300 * PS


def test_run_stops_at_the_pass_limit(standin, write_config, monkeypatch, capsys):
    # with no corner pass allowed, no box of inv_1 is closed and every fit misses
    monkeypatch.setattr(effort_domain, "DOMAIN_PASSES", 0)
    linear_figures(standin)
    path = write_config(["inv_1"])
    assert effort_cli(path, path.parent / "effort.md") == 1
    assert [phase for _, _, phase in standin.runs if phase.startswith("domain")] == []
    reference, rows = effort.read_result(path.parent / "build" / "effort" / "tt_025C_1v80.csv")
    assert reference["corner_passes"] == 0
    assert [(row["status"], row["h_min"], row["corner_points"]) for row in rows] == [
        ("miss", None, 0), ("miss", None, 0)]
    for row in rows:
        assert row["note"].startswith("domain not closed at the limit of 0 corner passes, "
                                      "2 corners of h 1 to 12, s 50.00 to 200.00 ps not run")


NAND = "sky130_fd_sc_hd__nand2_1"


def nand_figures(standin, refused):
    """nand2_1 points of both states with delays of (10 h + 20) ps, which the model fits at any
    slew, and a transition of 300 ps, which keeps every slew up to 2 s_ref; the keys in
    refused get 1 ps, which refuses them."""
    figures = {}
    for state in (0, 1):
        for number, (_, h, _) in enumerate(effort.point_sets() + [("corner", 12.0, None)] * 3):
            for edge in effort.EDGES:
                key = f"y_s{state}_{edge[0]}{number}"
                figures[f"{key}_d"] = (10 * h + 20) * PS
                figures[f"{key}_t"] = (1 if key in refused else 300) * PS
    for kind in ("effort", "domain1", "domain2"):
        standin.kinds[NAND, kind] = figures


def measured_keys(folder):
    return sorted(re.findall(r"^meas tran (\w+)_d ", (folder / "deck.sp").read_text(),
                             re.MULTILINE))


def test_corner_passes_of_two_states(standin, write_config, capsys):
    # State s1's fall refuses test point 13 (h 1.5 at 1.5 s_ref) and then corner point 23
    # (h 12 at 2 s_ref), so its box needs a second pass for h 12 at s_ref (point 24); state s0
    # closes in one pass.
    linear_figures(standin)
    nand_figures(standin, {"y_s1_f13", "y_s1_f23"})
    path = write_config(["inv_1", "nand2_1"])
    assert effort_cli(path, path.parent / "effort.md") == 0

    passes = [phase for corner, cell, phase in standin.runs
              if cell == NAND and phase.startswith("domain")]
    assert sorted(passes) == ["domain1/Y/s0", "domain1/Y/s1", "domain2/Y/s1"]
    reference, rows = effort.read_result(path.parent / "build" / "effort" / "tt_025C_1v80.csv")
    assert reference["corner_passes"] == 2
    found = {(row["state"], row["edge"]): row for row in rows if row["cell"] == NAND}
    assert [found[1, "fall"][key] for key in effort.DOMAIN] == pytest.approx(
        [1.0, 12.0, 50.0, 100.0], rel=1e-4)
    assert found[1, "fall"]["corner_points"] == 3

    # a corner pass simulates its new corners only
    runs = path.parent / "build" / "runs" / "tt_025C_1v80" / NAND
    assert measured_keys(runs / "domain1" / "Y" / "s1") == [
        "y_s1_f22", "y_s1_f23", "y_s1_r22", "y_s1_r23"]
    assert measured_keys(runs / "domain2" / "Y" / "s1") == ["y_s1_f24"]
    assert len(measured_keys(runs / "effort" / "Y" / "s1")) == 2 * len(effort.point_sets())


def test_cell_option_narrows_what_is_fitted(standin, write_config, capsys):
    from pesad.cli import main

    linear_figures(standin)
    nand_figures(standin, set())
    for kind in ("effort", "domain1", "domain2"):
        standin.kinds[NOR, kind] = standin.kinds[NAND, kind]
    path = write_config(["inv_1", "nand2_1", "nor2_1"])
    result = path.parent / "build" / "effort" / "tt_025C_1v80.csv"
    assert effort_cli(path, path.parent / "effort.md") == 0
    _, before = effort.read_result(result)
    capsys.readouterr()

    # nor2_1 and inv_1 are fitted again, nand2_1's rows are kept as they were
    narrowed = ["effort", "--config", str(path), "-j", "1", "--cell", NOR]
    assert main(narrowed) == 0
    progress = capsys.readouterr().err
    assert f"{NOR}/effort/Y/s0" in progress and f"{INV}/effort/Y/s0" in progress
    assert f"{NAND}/" not in progress
    _, after = effort.read_result(result)
    assert ([row["cell"] for row in after]
            == [INV] * 2 + [NOR] * 4 + [NAND] * 4)
    assert ([row["text"] for row in after if row["cell"] == NAND]
            == [row["text"] for row in before if row["cell"] == NAND])

    # rows of another reference are not kept, and the run says how to refit them
    lines = result.read_text().splitlines()
    column = effort.HEADER.index("tau_ps")
    result.write_text("\n".join([lines[0]] + [",".join(
        value if index != column else "13.5" for index, value in enumerate(line.split(",")))
        for line in lines[1:]]) + "\n")
    assert main(narrowed) == 1
    assert (f"pesad: failed tt_025C_1v80/effort: the earlier result {result} was made with "
            f"tau_ps 13.5, so `pesad effort` without --cell refits {NAND}"
            in capsys.readouterr().err)
    assert {row["cell"] for row in effort.read_result(result)[1]} == {INV, NOR}

    # a cell outside the effort cells is refused before any run
    assert main(["effort", "--config", str(path), "-j", "1", "--cell",
                 "sky130_fd_sc_hd__a21oi_1"]) == 2
    assert "--cell sky130_fd_sc_hd__a21oi_1 is not among the effort cells" in (
        capsys.readouterr().err)


def test_unseen_miss_fails_the_run(standin, write_config, capsys):
    linear_figures(standin, ("fall", "test", 6.0, 1.5))
    path = write_config(["inv_1"])
    report = path.parent / "effort.md"
    assert effort_cli(path, report) == 1

    captured = capsys.readouterr()
    misses = [line for line in captured.err.splitlines() if line.startswith("pesad: miss ")]
    assert misses == [f"pesad: miss effort:tt_025C_1v80/{INV}/A/Y/s0/fall  worst unseen error "
                      f"-10.00 ps (-10.5 %) at h=6, s=1.5 s_ref"]
    assert "pesad: failed" not in captured.err
    assert "1 of 2 arc states and edges pass" in captured.out
    _, rows = effort.read_result(path.parent / "build" / "effort" / "tt_025C_1v80.csv")
    assert [(row["edge"], row["status"], row["g"]) for row in rows] == [("rise", "pass", 1.0),
                                                                         ("fall", "miss", None)]
    assert "| tt_025C_1v80 | inv_1/A/Y/s0/fall | -10.00 | -10.53 | -0.00 | - |" in report.read_text()


# ------------------------------------------------------------------
# Misses and the pending list
# ------------------------------------------------------------------

CORNER = "tt_025C_1v80"
FALL = f"effort:{CORNER}/{INV}/A/Y/s0/fall"


def missed(relative):
    return Outcome(arc_of("fall"), check=Check(False, 10, relative * 100 * PS, relative, 1.1,
                                               12.0, 0.75), drive=DRIVE)


def listing(*rows):
    return [(number, key, reason) for number, (key, reason) in enumerate(rows, 1)]


def problems(misses, rows, corners=(CORNER,), cells=(INV,)):
    return effort.unlisted([(CORNER, outcome) for outcome in misses], rows, set(corners),
                           set(cells), "signoff/pending")


def test_listed_miss_with_its_figure_stands():
    rows = listing((FALL, "worst unseen error +5.40 ps (+5.4 %) at h=12, s=0.75 s_ref"))
    assert problems([missed(0.054)], rows) == []


def test_pending_row_keeps_the_note():
    outcome = missed(0.054)
    outcome.note = "no written domain"
    assert effort.pending_row(CORNER, outcome) == (
        f"{FALL}  worst unseen error +5.40 ps (+5.4 %) at h=12, s=0.75 s_ref, no written domain")


def corner_missed(unseen_score, train_score):
    train = Check(train_score <= 1.0, 1, -6.1 * PS, -0.061, train_score, 1.0, 0.5)
    return Outcome(arc_of("fall"), check=Check(False, 10, 2.0 * PS, 0.02, unseen_score, 12.0,
                                               0.75, train=train), drive=DRIVE)


@pytest.mark.parametrize("unseen_score, train_score, figure", [
    (0.4, 1.2, "(-6.1 %)"), (1.2, 0.4, "(+2.0 %)"), (1.2, 1.3, "(+2.0 %)")],
    ids=["training corner", "unseen", "both"])
def test_miss_figure_of_training_point_at_a_corner(unseen_score, train_score, figure):
    outcome = corner_missed(unseen_score, train_score)
    assert effort.miss_figure(outcome) == figure
    row = effort.pending_row(CORNER, outcome)
    assert row.startswith(f"{FALL}  worst unseen error +2.00 ps (+2.0 %) at h=12, s=0.75 s_ref")
    assert ("training point at a domain corner -6.10 ps (-6.1 %) at h=1, s=0.5 s_ref"
            in row) is (train_score > 1.0)
    key, reason = row.split("  ", 1)
    assert problems([outcome], listing((key, reason))) == []
    assert pending.excuse(key, reason) == ""


def test_miss_just_past_the_bound_reads_past_it():
    outcome = missed(0.05009)
    outcome.check.error = 40.07 * PS
    row = effort.pending_row(CORNER, outcome)
    assert effort.miss_figure(outcome) == "(+5.01 %)"
    assert row == f"{FALL}  worst unseen error +40.07 ps (+5.01 %) at h=12, s=0.75 s_ref"
    key, reason = row.split("  ", 1)
    assert pending.excuse(key, reason) == ""


def test_unlisted_miss_fails_with_its_row():
    found = problems([missed(0.054)], listing(("spec:steps", "not built yet")))
    assert found == [f"{FALL} misses and is not listed in signoff/pending; its row is "
                     f"'{FALL}  worst unseen error +5.40 ps (+5.4 %) at h=12, s=0.75 s_ref'"]


@pytest.mark.parametrize("listed", ["(+5.5 %)", "(+5.3 %)", "(-5.4 %)", "worst error 5.4 %"])
def test_listed_miss_with_another_figure_fails(listed):
    found = problems([missed(0.054)], listing((FALL, listed)))
    assert found == [f"signoff/pending:1: '{FALL}' is listed without its measured figure "
                     f"(+5.4 %)"]


def test_miss_without_error_lists_its_note():
    outcome = Outcome(arc_of("fall"), drive=DRIVE, note="3 training points inside the domain, "
                                                        "4 needed")
    assert problems([outcome], listing((FALL, "3 training points inside the domain, 4 "
                                              "needed"))) == []
    assert problems([outcome], listing((FALL, "no fit"))) == [
        f"signoff/pending:1: '{FALL}' is listed without its measured figure 3 training points "
        f"inside the domain, 4 needed"]


def test_stale_row_fails():
    rise = FALL.replace("/fall", "/rise")
    rows = listing((FALL, "(+5.4 %)"), (rise, "(+6.0 %)"))
    assert problems([missed(0.054)], rows) == [
        f"signoff/pending:2: '{rise}' is listed, but the run has no such miss, so the row must go"]


@pytest.mark.parametrize("corners, cells", [(("ff_n40C_1v95",), (INV,)), ((CORNER,), ("x",))])
def test_row_of_a_corner_or_cell_not_run_stands(corners, cells):
    assert problems([], listing((FALL, "(+5.4 %)")), corners, cells) == []


@pytest.mark.parametrize("key", [f"effort:{CORNER}/{INV}/A/Y/fall", "effort:",
                                 f"effort:{CORNER}/{INV}/A/Y/s0/fall/extra"])
def test_garbled_effort_key_fails(key):
    assert problems([], listing((key, "(+5.4 %)"))) == [
        f"signoff/pending:1: '{key}' is not effort:CORNER/CELL/PIN/OUTPUT/sSTATE/EDGE"]


def test_twice_listed_miss_fails():
    rows = listing((FALL, "(+5.4 %)"), (FALL, "(+5.4 %)"))
    assert problems([missed(0.054)], rows) == [f"signoff/pending:2: '{FALL}' is listed twice"]


def effort_listed(path, pending):
    from pesad.cli import main

    return main(["effort", "--config", str(path), "-j", "1", "--report",
                 str(path.parent / "effort.md"), "--pending", str(pending)])


def test_listed_miss_passes_the_run(standin, write_config, tmp_path, capsys):
    linear_figures(standin, ("fall", "test", 6.0, 1.5))
    path = write_config(["inv_1"])
    pending = tmp_path / "pending"
    pending.write_text("# unmet figures\n"
                       f"{FALL}  worst unseen error -10.00 ps (-10.5 %) at h=6, s=1.5 s_ref\n")
    assert effort_listed(path, pending) == 0
    assert f"1 fit misses, left out of the effort model and listed in {pending}" in (
        capsys.readouterr().out)

    # the same miss unlisted fails, and so does a row left after the fit passes
    pending.write_text("spec:steps  not built yet\n")
    assert effort_listed(path, pending) == 1
    assert f"{FALL} misses and is not listed in {pending}" in capsys.readouterr().err


def test_stale_row_fails_the_run(standin, write_config, tmp_path, capsys):
    linear_figures(standin)
    path = write_config(["inv_1"])
    pending = tmp_path / "pending"
    pending.write_text(f"{FALL}  worst unseen error -10.00 ps (-10.5 %)\n")
    assert effort_listed(path, pending) == 1
    assert "is listed, but the run has no such miss" in capsys.readouterr().err


@pytest.mark.parametrize("text", [None, "effort:tt_025C_1v80/x\n"], ids=["missing", "no reason"])
def test_missing_or_garbled_pending_list(standin, write_config, tmp_path, capsys, text):
    path = write_config(["inv_1"])
    pending = tmp_path / "pending"
    if text is not None:
        pending.write_text(text)
    assert effort_listed(path, pending) == 2
    err = capsys.readouterr().err
    assert str(pending) in err
    assert ("pending list not found" if text is None else "a row needs a key and a reason") in err
    assert not (path.parent / "build" / "effort").exists()


def test_effort_layer_below_report():
    # the fit never imports its report, at module level or inside a function
    tree = ast.parse(Path(effort.__file__).read_text())
    names = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            names |= {alias.name for alias in node.names}
        elif isinstance(node, ast.ImportFrom):
            names |= {f"{node.module}.{alias.name}" for alias in node.names}
    assert names and not any("effort_report" in name for name in names)


def test_progress_names_each_pool(standin, write_config, capsys):
    # the probe bar ends full while s_ref and the effort points are still to run
    path = write_config(["inv_1"])
    effort_cli(path, path.parent / "effort.md")
    lines = capsys.readouterr().err.splitlines()
    probes = [number for number, line in enumerate(lines) if line.startswith("probes [")]
    sref = [number for number, line in enumerate(lines) if line.startswith("pesad: s_ref from")]
    points = [number for number, line in enumerate(lines) if line.startswith("effort points [")]
    assert probes and sref and points
    assert max(probes) < sref[0] < min(points) and len(sref) == 1
    assert lines[sref[0]] == (f"pesad: s_ref from {INV} at 1 corner, at most "
                              f"{effort.SREF_RUNS} runs each")


# ------------------------------------------------------------------
# Cells of the effort run
# ------------------------------------------------------------------

class Planned(Exception):
    pass


@pytest.mark.parametrize("listed, ran", [
    (None, ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nor2_1"]),
    ('[effort]\ncells = ["sky130_fd_sc_hd__inv_1"]\n', ["sky130_fd_sc_hd__inv_1"])])
def test_effort_runs_its_own_cells(write_config, monkeypatch, listed, ran):
    def run_phases(config, cells, *arguments, **options):
        raise Planned(list(cells))

    monkeypatch.setattr(effort.characterise, "run_phases", run_phases)
    config = plan.load_config(write_config(["inv_1", "nor2_1"], grid=listed or ""))
    with pytest.raises(Planned) as planned:
        effort.run(config, 1)
    assert planned.value.args[0] == ran
