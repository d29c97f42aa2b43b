# ------------------------------------------------------------------
# effort_fit.py   least squares of the effort model and its check
# ------------------------------------------------------------------

import math
from dataclasses import dataclass, field, replace

import numpy

from pesad.effort_domain import EffortError

# unseen-point bound
BOUND_FRACTION = 0.05
BOUND_FLOOR    = 2e-12

# least squares in ps, so that every column is of order one to a hundred
SCALE = 1e12

# distinct loads that fix h0, and lambda beside g and p
H0_LOADS     = 2
LAMBDA_LOADS = 3


# ------------------------------------------------------------------
# Model
# ------------------------------------------------------------------

@dataclass
class Fit:
    """Coefficients of one arc state and edge; lam (s) and h0 are those of the full model."""
    g: float
    p: float
    eta: float
    kappa: float
    rms: float
    count: int
    note: str = ""
    lam: float = 0.0
    h0: float = None


def model(fit, tau, s_ref, h, slew):
    delay = tau * (fit.g * h + fit.p) + (fit.eta + fit.kappa * h) * (slew - s_ref)
    if fit.lam:
        delay += fit.lam / (h + fit.h0)
    return delay


def training(points):
    return [point for point in points if point.role == "train" and point.kept]


def loads_text(values):
    return ", ".join(f"{value:g}" for value in sorted(values)) or "none"


def line(xs, ys):
    """Least-squares slope and intercept of ys against xs."""
    if len(set(xs)) < 2:
        raise EffortError(f"a line needs two loads, found h {loads_text(set(xs))}")
    mean_x = math.fsum(xs) / len(xs)
    mean_y = math.fsum(ys) / len(ys)
    slope = (math.fsum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys))
             / math.fsum((x - mean_x) ** 2 for x in xs))
    return slope, mean_y - slope * mean_x


def joined(*notes):
    return "; ".join(note for note in notes if note)


# ------------------------------------------------------------------
# Least squares
# ------------------------------------------------------------------

def fit_points(points, tau, s_ref, h0=None):
    """Least squares of g, p, eta and kappa over the kept training points, and of lambda
    beside them where h0 is given.

    Where the kept points fix g, p and eta but not kappa (for example when the points away
    from s_ref share one load), kappa is held at 0 with a note; points that do not fix g, p
    and eta fail. lambda is held at 0 with a note where the points do not fix it, and the
    fit is then the straight-line fit of the same points.
    """
    kept = training(points)
    if len(kept) < 4:
        raise EffortError(f"{len(kept)} training points inside the domain, 4 needed")
    rows = [[tau * SCALE * p.h, tau * SCALE, (p.slew - s_ref) * SCALE,
             p.h * (p.slew - s_ref) * SCALE] for p in kept]
    matrix = numpy.array(rows)
    delays = numpy.array([p.delay * SCALE for p in kept])
    notes = []
    if numpy.linalg.matrix_rank(matrix) < 4:
        hs = sorted({p.h for p in kept})
        ratios = sorted({p.ratio for p in kept})
        if numpy.linalg.matrix_rank(matrix[:, :3]) < 3:
            raise EffortError(f"training points inside the domain (h {hs}, s/s_ref {ratios}) "
                              f"do not fix g, p and eta")
        matrix = matrix[:, :3]
        at = {p.h for p in kept if math.isclose(p.ratio, 1.0)}
        away = {p.h for p in kept if not math.isclose(p.ratio, 1.0)}
        notes.append(f"kappa held at 0, because the kept training points do not fix it (h "
                     f"{loads_text(at)} at s_ref, h {loads_text(away)} away from it)")
    straight = matrix.shape[1]

    # lambda / (h + h0) needs three loads, because on two it is a line in h
    if h0 is not None:
        extended = numpy.column_stack([matrix, [1.0 / (p.h + h0) for p in kept]])
        hs = {p.h for p in kept}
        unit = extended / numpy.linalg.norm(extended, axis=0)
        if len(hs) >= LAMBDA_LOADS and numpy.linalg.matrix_rank(unit) == straight + 1:
            matrix = extended
        else:
            notes.append(f"lambda held at 0, because the kept training points (h "
                         f"{loads_text(hs)}) do not fix it beside g and p")

    solution = [float(value) for value in numpy.linalg.lstsq(matrix, delays, rcond=None)[0]]
    residual = matrix @ numpy.array(solution) - delays
    g, p, eta = solution[:3]
    kappa = solution[3] if straight == 4 else 0.0
    lam = solution[straight] / SCALE if len(solution) > straight else 0.0
    rms = float(numpy.sqrt(numpy.mean(residual ** 2))) / SCALE
    return Fit(g, p, eta, kappa, rms, len(kept), joined(*notes), lam, h0)


def load_offset(points):
    """h0 of the output transition at s_ref, written as a (h + h0) through the kept training
    points, and why lambda is held at 0 where it is ('' where it is not)."""
    at = [p for p in training(points) if math.isclose(p.ratio, 1.0)]
    hs = {p.h for p in at}
    if len(hs) < H0_LOADS:
        return None, (f"lambda held at 0, because the kept training points at s_ref have "
                      f"{len(hs)} {'load' if len(hs) == 1 else 'loads'} (h {loads_text(hs)}), "
                      f"and h0 needs {H0_LOADS}")
    slope, intercept = line([p.h for p in at], [p.transition for p in at])
    if not slope > 0:
        return None, (f"lambda held at 0, because the output transition at s_ref falls "
                      f"with h ({slope * 1e12:.3g} ps per unit of h)")
    h0 = intercept / slope
    if not h0 > 0:
        return h0, f"lambda held at 0, because h0 = {h0:.4g} is not positive"
    return h0, ""


def full_fit(points, tau, s_ref, straight):
    """The full model of an arc driven through an inner stage: g, p, eta and kappa fitted
    together with lambda / (h + h0). Where lambda is held the fit is the straight one."""
    h0, why = load_offset(points)
    if why:
        return replace(straight, h0=h0, note=joined(straight.note, why))
    return fit_points(points, tau, s_ref, h0)


# ------------------------------------------------------------------
# Unseen-point check
# ------------------------------------------------------------------

def allowed(direct):
    return max(BOUND_FRACTION * abs(direct), BOUND_FLOOR)


def beside_bound(value, bound, places):
    """value, signed, with the fewest decimals from places on that do not round it onto the
    bound, so that a miss at 5.004 % never reads as 5.00 %."""
    for shown in range(places, 13):
        text = f"{value:+.{shown}f}"
        if abs(float(text)) != bound or abs(value) == bound:
            return text
    return f"{value:+.15g}"


def error_texts(check):
    """The error of a check in ps and in % of the direct delay, as printed."""
    return (beside_bound(check.error * 1e12, BOUND_FLOOR * 1e12, 2),
            beside_bound(check.relative * 100, BOUND_FRACTION * 100, 1))


@dataclass
class Check:
    """Worst error of a fit over its test and domain corner points, and apart over the
    training points at a corner of its written box."""
    passed: bool
    count: int
    error: float = None      # model minus direct at the worst point, s
    relative: float = None   # of the direct delay
    score: float = None      # error over the allowed error
    h: float = None
    ratio: float = None
    note: str = ""
    train: "Check" = field(default=None, repr=False)


def worst(pairs):
    """The (point, model) pair whose error takes the largest share of its allowance."""
    best = None
    for point, predicted in pairs:
        score = abs(predicted - point.delay) / allowed(point.delay)
        if best is None or score > best[0]:
            best = (score, point, predicted)
    return best


def judged(points, fit, tau, s_ref):
    score, point, predicted = worst([(p, model(fit, tau, s_ref, p.h, p.slew)) for p in points])
    error = predicted - point.delay
    return Check(score <= 1.0, len(points), error, error / point.delay, score, point.h,
                 point.ratio)


def unseen_points(points):
    return [point for point in points if point.kept and point.role in ("test", "corner")]


def corner_training(points, box):
    corners = set(box.corners()) if box is not None else set()
    return [point for point in training(points) if (point.h, point.slew) in corners]


def check_unseen(points, fit, tau, s_ref, box):
    """Worst error over the kept test and domain corner points within 5 % or 2 ps, whichever
    is larger, and the training points at a corner of the box held to the same bound; a fit
    with no written box misses."""
    unseen = unseen_points(points)
    if not unseen:
        return Check(False, 0, note="no test point inside the domain")
    check = judged(unseen, fit, tau, s_ref)
    at_corners = corner_training(points, box)
    if at_corners:
        check.train = judged(at_corners, fit, tau, s_ref)
    check.passed = (check.passed and box is not None
                    and (check.train is None or check.train.passed))
    check.note = "" if box is not None else "no written domain"
    return check
