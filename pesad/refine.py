# ------------------------------------------------------------------
# refine.py   curvature estimates of the timing tables, added grid points
# ------------------------------------------------------------------
#
# Liberty readers interpolate a table bilinearly, so between two grid points a table
# misses by about one eighth of its second difference across the interval (architecture,
# section 9.1). An interval whose estimate exceeds half of signoff's between-point bound
# gets a point at its middle in a second main pass, at most two a table axis.

import math
from dataclasses import dataclass

# half of signoff's bound of 5 % or 2 ps
REFINE_FRACTION = 0.025
REFINE_FLOOR    = 1e-12

# added points per axis of one timing group
MAX_ADDED = 2

AXES = ("slew", "load")


class RefineError(Exception):
    pass


@dataclass(frozen=True)
class Estimate:
    """The worst estimate of one interval of one table axis, over the table's lines."""
    table: str
    axis: str
    low: float
    high: float
    line: float
    error: float
    value: float

    @property
    def allowed(self):
        return max(REFINE_FRACTION * abs(self.value), REFINE_FLOOR)

    @property
    def ratio(self):
        return self.error / self.allowed

    @property
    def middle(self):
        return 0.5 * (self.low + self.high)


def second_derivative(axis, values, k):
    """Second derivative through the three points centred on index k, spacing unequal."""
    left = (values[k] - values[k - 1]) / (axis[k] - axis[k - 1])
    right = (values[k + 1] - values[k]) / (axis[k + 1] - axis[k])
    return 2.0 * (right - left) / (axis[k + 1] - axis[k - 1])


def check_line(axis, values, where):
    if len(axis) < 3:
        raise RefineError(f"{where}: an axis of {len(axis)} points has no second difference")
    if len(values) != len(axis):
        raise RefineError(f"{where}: {len(values)} values on an axis of {len(axis)} points")
    if any(b <= a for a, b in zip(axis, axis[1:])):
        raise RefineError(f"{where}: the axis does not rise")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise RefineError(f"{where}: value {value!r} is not a number")


def line_estimates(axis, values, where="table"):
    """(error, value) at the middle of each interval of one line of a table.

    The error is the interval's width squared times the second derivative at its middle,
    over 8. That derivative is the mean of the two point triples centred on the interval's
    ends; the first and the last interval have one such triple, the neighbouring
    interval's. The value is the mean of the interval's ends.
    """
    check_line(axis, values, where)
    curvature = {k: second_derivative(axis, values, k) for k in range(1, len(axis) - 1)}
    found = []
    for k in range(len(axis) - 1):
        around = [curvature[m] for m in (k, k + 1) if m in curvature]
        middle = abs(math.fsum(around) / len(around))
        width = axis[k + 1] - axis[k]
        found.append((middle * width * width / 8.0, 0.5 * (values[k] + values[k + 1])))
    return found


def table_estimates(name, slews, loads, table):
    """Worst estimate of each interval of both axes of one table, indexed [slew][load]."""
    if len(table) != len(slews) or any(len(row) != len(loads) for row in table):
        raise RefineError(f"{name}: table of {len(table)} rows does not match its axes "
                          f"of {len(slews)} slews and {len(loads)} loads")
    estimates = []
    lines = {"slew": [(load, slews, [row[j] for row in table]) for j, load in enumerate(loads)],
             "load": [(slew, loads, table[i]) for i, slew in enumerate(slews)]}
    for axis in AXES:
        worst = {}
        for line, points, values in lines[axis]:
            for k, (error, value) in enumerate(line_estimates(points, values, name)):
                estimate = Estimate(name, axis, points[k], points[k + 1], line, error, value)
                if k not in worst or estimate.ratio > worst[k].ratio:
                    worst[k] = estimate
        estimates += [worst[k] for k in sorted(worst)]
    return estimates


def added_points(tables, slews, loads):
    """Slews and loads that a timing group gains, and every estimate of its tables.

    tables maps a table name to its values on (slews, loads). An interval is refined when
    its worst estimate over the group's tables exceeds the allowed error; the largest
    ratios win where more than MAX_ADDED intervals of one axis need a point.
    """
    estimates = []
    for name in sorted(tables):
        estimates += table_estimates(name, slews, loads, tables[name])
    added = {}
    for axis in AXES:
        need = {}
        for estimate in estimates:
            if estimate.axis == axis and estimate.ratio > 1.0:
                key = (estimate.low, estimate.high)
                if key not in need or estimate.ratio > need[key].ratio:
                    need[key] = estimate
        chosen = sorted(need.values(), key=lambda item: item.ratio, reverse=True)[:MAX_ADDED]
        added[axis] = sorted(item.middle for item in chosen)
    return added["slew"], added["load"], estimates


def merged_axis(base, added):
    """An axis with its added points in order; an added point on the axis is refused."""
    for point in added:
        if any(math.isclose(point, value, rel_tol=1e-9) for value in base):
            raise RefineError(f"added point {point:.6e} lies on the axis")
    return sorted(list(base) + list(added))
