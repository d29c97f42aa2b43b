# ------------------------------------------------------------------
# test_effort_fit.py   least squares and unseen-point check of the effort model
# ------------------------------------------------------------------

import numpy
import pytest

from pesad import effort, effort_fit
from pesad.effort_domain import Box, EffortError, Point
from pesad.effort_fit import Fit

PS    = 1e-12
FF    = 1e-15
TAU   = 12.9e-12
S_REF = 84e-12
KNOWN = Fit(g=3.1, p=7.5, eta=0.4, kappa=-0.002, rms=0.0, count=0)
UNIT  = Fit(g=1.0, p=0.0, eta=0.0, kappa=0.0, rms=0.0, count=12)
FLAT  = Fit(g=0.36, p=9.4, eta=0.31, kappa=0.0, rms=0.0, count=0)
BOX   = Box(1.0, 12.0, 0.5 * S_REF, 2.0 * S_REF)

# fa_1 B to COUT fall at tt, full model and output transition a (h + h0)
BENT  = Fit(g=1.69, p=39.7, eta=0.45, kappa=-0.003, rms=0.0, count=0, lam=-467 * PS, h0=2.81)
RAMP  = 27.5 * PS


def points_from(fit, sets=None, h0=2.0):
    """Points of a known model, with output transitions RAMP (h + h0)."""
    points = []
    for role, h, ratio in sets or effort.point_sets():
        slew = ratio * S_REF
        points.append(Point(role, h, ratio, slew, h * FF,
                            delay=effort_fit.model(fit, TAU, S_REF, h, slew),
                            transition=RAMP * (h + h0)))
    return points


def coefficients(fit):
    return (fit.g, fit.p, fit.eta, fit.kappa)


# ------------------------------------------------------------------
# Straight-line fit
# ------------------------------------------------------------------

def test_fit_recovers_model():
    fit = effort_fit.fit_points(points_from(KNOWN), TAU, S_REF)
    for name in ("g", "p", "eta", "kappa"):
        assert getattr(fit, name) == pytest.approx(getattr(KNOWN, name), rel=1e-6)
    assert fit.count == len(effort.TRAIN_H) * len(effort.TRAIN_S)
    assert fit.rms < 1e-3 * PS
    assert (fit.lam, fit.h0) == (0.0, None)


def test_fit_ignores_refused_and_test_points():
    points = points_from(KNOWN)
    for point in points:
        if point.role == "test" or point.h == 8.0:
            point.delay *= 3
        if point.role == "train" and point.h == 8.0:
            point.reason = "load above the load limit"
    fit = effort_fit.fit_points(points, TAU, S_REF)
    assert fit.g == pytest.approx(KNOWN.g, rel=1e-6)
    assert fit.kappa == pytest.approx(KNOWN.kappa, rel=1e-6)
    assert fit.count == 9


def test_fit_needs_four_points():
    points = points_from(KNOWN)
    for point in [p for p in points if p.role == "train"][3:]:
        point.reason = "load above the load limit"
    with pytest.raises(EffortError, match="3 training points"):
        effort_fit.fit_points(points, TAU, S_REF)


@pytest.mark.parametrize("ratio", [1.0, 2.0])
def test_fit_single_slew_fails(ratio):
    points = points_from(KNOWN, [("train", h, ratio) for h in effort.TRAIN_H])
    with pytest.raises(EffortError, match="do not fix g, p and eta"):
        effort_fit.fit_points(points, TAU, S_REF)


@pytest.mark.parametrize("away", [(0.5,), (0.5, 2.0)], ids=["one slew", "two slews"])
def test_fit_holds_kappa_where_one_load_meets_s_ref(away):
    # buf_8 fall: s_ref kept at h = 8 only, the faster slews at every h
    sets = [("train", 8.0, 1.0)] + [("train", h, ratio) for h in effort.TRAIN_H for ratio in away]
    fit = effort_fit.fit_points(points_from(FLAT, sets), TAU, S_REF)
    assert (fit.g, fit.p, fit.eta) == pytest.approx((FLAT.g, FLAT.p, FLAT.eta), rel=1e-6)
    assert fit.count == len(sets)
    if len(away) == 1:
        # held, so exactly zero
        assert fit.kappa == 0.0
        assert fit.note == ("kappa held at 0, because the kept training points do not fix it "
                            "(h 8 at s_ref, h 1, 2, 4, 8 away from it)")
    else:
        # Two slews away from s_ref fix kappa again, so it is fitted, and its last bits
        # follow the BLAS kernel of the host. The bound of 1e-9 lies far below any fitted
        # coefficient (eta is 0.31).
        assert fit.note == ""
        assert fit.kappa == pytest.approx(0.0, abs=1e-9)


def test_fit_with_kappa_held_keeps_the_error():
    # a slew-load term that the points cannot see shows at the unseen points, not in the fit
    steep = Fit(g=3.1, p=7.5, eta=0.4, kappa=0.2, rms=0.0, count=0)
    sets = [("train", 8.0, 1.0)] + [("train", h, 0.5) for h in effort.TRAIN_H]
    fit = effort_fit.fit_points(points_from(steep, sets), TAU, S_REF)
    assert fit.kappa == 0.0
    test = points_from(steep, [("test", 12.0, 1.5)])[0]
    predicted = effort_fit.model(fit, TAU, S_REF, test.h, test.slew)
    assert abs(predicted - test.delay) > effort_fit.allowed(test.delay)


def test_line_needs_two_loads():
    assert effort_fit.line([1.0, 2.0, 4.0], [3.0, 5.0, 9.0]) == pytest.approx((2.0, 1.0),
                                                                             rel=1e-12)
    with pytest.raises(EffortError, match="a line needs two loads, found h 4"):
        effort_fit.line([4.0, 4.0], [1.0, 2.0])


# ------------------------------------------------------------------
# Full model of an arc driven through an inner stage
# ------------------------------------------------------------------

def test_model_by_hand():
    # 12.94 ps (1.69 x 10 + 39.7) - 467 ps / (10 + 2.81) = 732.404 - 36.456 ps
    hand = 12.94 * (1.69 * 10 + 39.7) - 467 / 12.81
    assert effort_fit.model(BENT, 12.94 * PS, S_REF, 10.0, S_REF) == pytest.approx(
        hand * PS, rel=1e-9, abs=0)
    # the slew terms as in the straight line: (0.45 - 0.003 x 10) x 42 ps
    slow = effort_fit.model(BENT, 12.94 * PS, S_REF, 10.0, 1.5 * S_REF)
    assert slow - hand * PS == pytest.approx(0.42 * 42 * PS, rel=1e-9, abs=0)


def test_offset_from_output_transitions():
    h0, why = effort_fit.load_offset(points_from(BENT, h0=2.81))
    assert why == ""
    assert h0 == pytest.approx(2.81, rel=1e-9, abs=0)


def test_full_fit_recovers_lambda():
    points = points_from(BENT, h0=BENT.h0)
    straight = effort_fit.fit_points(points, TAU, S_REF)
    full = effort_fit.full_fit(points, TAU, S_REF, straight)
    assert coefficients(full) == pytest.approx(coefficients(BENT), rel=1e-6)
    assert full.lam == pytest.approx(BENT.lam, rel=1e-6)
    assert full.h0 == pytest.approx(BENT.h0, rel=1e-9)
    assert full.note == ""
    assert full.rms < 1e-3 * PS

    # a negative lambda bends the delay below a line, so the line's g is steeper
    assert straight.lam == 0.0
    assert straight.g > 1.2 * BENT.g
    assert straight.rms > 1 * PS


def test_straight_fit_of_inner_arc_is_the_fit_with_lambda_held():
    points = points_from(BENT, h0=BENT.h0)
    outcome = effort.fit_arc(inner_arc(points), TAU, S_REF, effort.Drive("n1", 1.0, 1.0))
    assert outcome.inner
    assert outcome.full.lam == pytest.approx(BENT.lam, rel=1e-6)

    # least squares of g, p, eta and kappa alone, worked here with numpy
    kept = [p for p in points if p.role == "train"]
    matrix = numpy.array([[TAU * p.h, TAU, p.slew - S_REF, p.h * (p.slew - S_REF)]
                          for p in kept]) * 1e12
    delays = numpy.array([p.delay for p in kept]) * 1e12
    held = numpy.linalg.lstsq(matrix, delays, rcond=None)[0]
    assert coefficients(outcome.fit) == pytest.approx(tuple(held), rel=1e-6)
    assert outcome.fit.lam == 0.0


def test_pin_driven_arc_has_one_fit():
    points = points_from(BENT, h0=BENT.h0)
    outcome = effort.fit_arc(inner_arc(points), TAU, S_REF, effort.Drive("A", 1.0, 1.0))
    assert not outcome.inner
    assert outcome.full is outcome.fit
    assert (outcome.full.lam, outcome.full.h0) == (0.0, None)
    assert outcome.straight == outcome.check


def inner_arc(points):
    return effort.Arc("sky130_fd_sc_hd__fa_1", "A", "COUT", "positive_unate", 0, {}, "fall",
                      "fall", 2 * FF, 40e-15, points, BOX)


def held(points):
    straight = effort_fit.fit_points(points, TAU, S_REF)
    return straight, effort_fit.full_fit(points, TAU, S_REF, straight)


@pytest.mark.parametrize("h0, fitted", [(-1e-3, False), (1e-3, True)],
                         ids=["just below zero", "just above zero"])
def test_lambda_held_where_h0_not_positive(h0, fitted):
    data = Fit(**{**vars(BENT), "h0": h0})
    straight, full = held(points_from(data, h0=h0))
    assert full.h0 == pytest.approx(h0, rel=1e-6)
    if fitted:
        assert full.lam == pytest.approx(BENT.lam, rel=1e-6)
        assert full.note == ""
        return
    assert full.lam == 0.0
    assert coefficients(full) == coefficients(straight)
    assert full.note == "lambda held at 0, because h0 = -0.001 is not positive"


@pytest.mark.parametrize("at_s_ref, fitted", [((8.0,), False), ((4.0, 8.0), True)],
                         ids=["one load", "two loads"])
def test_lambda_held_where_h0_has_one_load(at_s_ref, fitted):
    sets = ([("train", h, 1.0) for h in at_s_ref]
            + [("train", h, ratio) for h in effort.TRAIN_H for ratio in (0.5, 2.0)])
    straight, full = held(points_from(BENT, sets, h0=BENT.h0))
    if fitted:
        assert full.h0 == pytest.approx(BENT.h0, rel=1e-9)
        assert full.lam == pytest.approx(BENT.lam, rel=1e-6)
        return
    assert (full.lam, full.h0) == (0.0, None)
    assert coefficients(full) == coefficients(straight)
    assert full.note == ("lambda held at 0, because the kept training points at s_ref have 1 "
                         "load (h 8), and h0 needs 2")


@pytest.mark.parametrize("loads, fitted", [((2.0, 4.0), False), ((2.0, 4.0, 8.0), True)],
                         ids=["two loads", "three loads"])
def test_lambda_held_where_points_do_not_fix_it(loads, fitted):
    # on two loads lambda / (h + h0) is a line in h, which g and p already hold
    sets = [("train", h, ratio) for h in loads for ratio in effort.TRAIN_S]
    straight, full = held(points_from(BENT, sets, h0=BENT.h0))
    assert full.h0 == pytest.approx(BENT.h0, rel=1e-9)
    if fitted:
        assert full.lam == pytest.approx(BENT.lam, rel=1e-6)
        assert full.note == ""
        return
    assert full.lam == 0.0
    assert coefficients(full) == pytest.approx(coefficients(straight), rel=1e-9, abs=1e-12)
    assert full.note == ("lambda held at 0, because the kept training points (h 2, 4) do not "
                         "fix it beside g and p")


def test_lambda_held_where_transition_falls_with_h():
    points = points_from(BENT, h0=BENT.h0)
    for point in points:
        point.transition = RAMP * (20 - point.h)
    straight, full = held(points)
    assert (full.lam, full.h0) == (0.0, None)
    assert full.note == ("lambda held at 0, because the output transition at s_ref falls with "
                         "h (-27.5 ps per unit of h)")


def test_notes_of_kappa_and_lambda_held_together():
    sets = [("train", 8.0, 1.0)] + [("train", h, 0.5) for h in effort.TRAIN_H]
    straight, full = held(points_from(BENT, sets, h0=BENT.h0))
    assert full.note == (
        "kappa held at 0, because the kept training points do not fix it (h 8 at s_ref, h 1, 2, "
        "4, 8 away from it); lambda held at 0, because the kept training points at s_ref have "
        "1 load (h 8), and h0 needs 2")


# ------------------------------------------------------------------
# Unseen-point bound
# ------------------------------------------------------------------

def unseen_point(direct, error):
    h = (direct + error) / TAU
    point = Point("test", h, 1.0, S_REF, h * FF)
    point.delay = effort_fit.model(UNIT, TAU, S_REF, h, S_REF) - error
    return point


@pytest.mark.parametrize("direct_ps, error_ps, passed", [
    (100,  5.01, False), (100,  4.99, True), (100, -5.01, False), (100, -4.99, True),
    (20,   2.01, False), (20,   1.99, True), (20,  -2.01, False), (20,  -1.99, True),
])
def test_unseen_bound(direct_ps, error_ps, passed):
    point = unseen_point(direct_ps * PS, error_ps * PS)
    check = effort_fit.check_unseen([point], UNIT, TAU, S_REF, BOX)
    assert check.passed is passed
    assert check.count == 1
    assert check.error == pytest.approx(error_ps * PS, rel=1e-9, abs=0)
    assert point.delay == pytest.approx(direct_ps * PS, rel=1e-9, abs=0)


def test_unseen_without_kept_points():
    refused = unseen_point(100 * PS, 0.0)
    refused.reason = "load above the load limit"
    training = unseen_point(100 * PS, 0.0)
    training.role = "train"
    unrun = Point("test", 3.0, 1.0, S_REF, 3 * FF)
    check = effort_fit.check_unseen([refused, training, unrun], UNIT, TAU, S_REF, BOX)
    assert check.passed is False
    assert check.count == 0
    assert "no test point" in check.note


@pytest.mark.parametrize("error_ps, passed", [(2.01, False), (1.99, True)],
                         ids=["just past", "just inside"])
def test_training_points_at_box_corners_apart(error_ps, passed):
    # UNIT gives 12.9 ps at h = 1, where the bound is the floor of 2 ps
    model = effort_fit.model(UNIT, TAU, S_REF, 1.0, 0.5 * S_REF)
    corner = Point("train", 1.0, 0.5, 0.5 * S_REF, FF, delay=model - error_ps * PS)
    inside = Point("train", 4.0, 1.0, S_REF, 4 * FF, delay=90 * PS)
    test = unseen_point(100 * PS, 1.0 * PS)
    check = effort_fit.check_unseen([inside, corner, test], UNIT, TAU, S_REF, BOX)
    assert check.passed is passed
    assert (check.count, check.h, check.score <= 1.0) == (1, test.h, True)
    assert check.error == pytest.approx(1.0 * PS, rel=1e-9, abs=0)
    assert (check.train.count, check.train.h, check.train.ratio) == (1, 1.0, 0.5)
    assert check.train.error == pytest.approx(error_ps * PS, rel=1e-9, abs=0)
    assert check.train.passed is passed


def test_unseen_counts_domain_corner_points():
    inside = Point("train", 4.0, 1.0, S_REF, 4 * FF, delay=90 * PS)
    test = unseen_point(100 * PS, 1.0 * PS)
    check = effort_fit.check_unseen([inside, test], UNIT, TAU, S_REF, BOX)
    assert check.passed is True and check.count == 1 and check.train is None

    # a domain corner point off the bound misses wherever it lies
    corner = Point("corner", 6.0, 0.5, 0.5 * S_REF, 6 * FF, delay=90 * PS)
    check = effort_fit.check_unseen([inside, corner, test], UNIT, TAU, S_REF, BOX)
    assert check.passed is False
    assert (check.count, check.h) == (2, 6.0)


def test_unseen_without_box():
    check = effort_fit.check_unseen([unseen_point(100 * PS, 1.0 * PS)], UNIT, TAU, S_REF, None)
    assert check.passed is False
    assert check.count == 1
    assert check.note == "no written domain"


def pair(direct_ps, error_ps):
    point = Point("test", 1.0, 1.0, S_REF, FF, delay=direct_ps * PS)
    return point, (direct_ps + error_ps) * PS


def test_worst_either_order():
    small, large = pair(100, 1.0), pair(100, -3.0)
    for pairs in ([small, large], [large, small]):
        score, point, _ = effort_fit.worst(pairs)
        assert point is large[0]
        assert score == pytest.approx(0.6, rel=1e-9)


def test_worst_by_share_of_allowance():
    wide, narrow = pair(200, 3.0), pair(20, 2.5)
    for pairs in ([wide, narrow], [narrow, wide]):
        score, point, _ = effort_fit.worst(pairs)
        assert point is narrow[0]
        assert score == pytest.approx(1.25, rel=1e-9)


@pytest.mark.parametrize("value, bound, places, text", [
    (5.009, 5.0, 2, "+5.01"), (5.004, 5.0, 2, "+5.004"), (4.996, 5.0, 2, "+4.996"),
    (-5.0004, 5.0, 1, "-5.0004"), (5.0, 5.0, 2, "+5.00"), (0.35, 5.0, 2, "+0.35"),
    (2.004, 2.0, 2, "+2.004"), (-1.996, 2.0, 2, "-1.996")])
def test_error_never_reads_as_the_bound(value, bound, places, text):
    assert effort_fit.beside_bound(value, bound, places) == text
