# ------------------------------------------------------------------
# refine.py   curvature estimates of the timing tables, added grid points
# ------------------------------------------------------------------
#
# Liberty readers interpolate a table bilinearly, so between two grid points a table
# misses by about one eighth of its second difference across the interval (architecture,
# section 9.1). An interval whose estimate exceeds half of signoff's between-point bound
# gets a point at its middle in a second main pass, at most two a table axis. At the
# middle of a grid cell the errors of both axes add, so a cell whose sum on the chosen
# axes would still exceed the bound itself gets a point beyond that count.

import math
from dataclasses import dataclass

from pesad.tables import bilinear

# signoff's between-point bound, and half of it for the estimates
BOUND_FRACTION  = 0.05
BOUND_FLOOR     = 2e-12
REFINE_FRACTION = 0.5 * BOUND_FRACTION
REFINE_FLOOR    = 0.5 * BOUND_FLOOR

# added points per axis of one timing group, below the bound itself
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


def line_biases(axis, values, where="table"):
    """(bias, value) at the middle of each interval of one line of a table.

    The bias, the straight line between the interval's ends less the sampled function at
    its middle, is the interval's width squared times the second derivative there, over 8.
    That derivative is the mean of the two point triples centred on the interval's ends;
    the first and the last interval have one such triple, the neighbouring interval's.
    The value is the mean of the interval's ends.
    """
    check_line(axis, values, where)
    curvature = {k: second_derivative(axis, values, k) for k in range(1, len(axis) - 1)}
    found = []
    for k in range(len(axis) - 1):
        around = [curvature[m] for m in (k, k + 1) if m in curvature]
        width = axis[k + 1] - axis[k]
        found.append((math.fsum(around) / len(around) * width * width / 8.0,
                      0.5 * (values[k] + values[k + 1])))
    return found


def line_estimates(axis, values, where="table"):
    """(error, value) at the middle of each interval of one line: the bias's size."""
    return [(abs(bias), value) for bias, value in line_biases(axis, values, where)]


def check_table(name, slews, loads, table):
    if len(table) != len(slews) or any(len(row) != len(loads) for row in table):
        raise RefineError(f"{name}: table of {len(table)} rows does not match its axes "
                          f"of {len(slews)} slews and {len(loads)} loads")


def table_estimates(name, slews, loads, table):
    """Worst estimate of each interval of both axes of one table, indexed [slew][load]."""
    check_table(name, slews, loads, table)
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


@dataclass(frozen=True)
class CellError:
    """Predicted bias at the worst middle of one grid cell, once its split intervals
    are halved: the share of each axis, and the table's value there."""
    table: str
    slew: int
    load: int
    slew_share: float
    load_share: float
    value: float

    @property
    def bias(self):
        return self.slew_share + self.load_share

    @property
    def ratio(self):
        return abs(self.bias) / max(BOUND_FRACTION * abs(self.value), BOUND_FLOOR)


def cell_errors(name, slews, loads, table, split_slews=(), split_loads=()):
    """Worst predicted error of each grid cell of one table, by slew interval, then load.

    Bilinear interpolation misses at a cell's middle by the biases of both axes there
    added: along slew the mean of its two load lines, along load the mean of its two slew
    lines. Halving a split interval quarters its share, and each half-cell takes the other
    axis's share at its own middle.
    """
    check_table(name, slews, loads, table)
    along_slew = [line_biases(slews, [row[j] for row in table], name)
                  for j in range(len(loads))]
    along_load = [line_biases(loads, table[i], name) for i in range(len(slews))]
    halves = {False: ((0.0, 1.0),), True: ((0.0, 0.5), (0.5, 1.0))}
    found = []
    for i in range(len(slews) - 1):
        for j in range(len(loads) - 1):
            worst = None
            for low, high in halves[i in split_slews]:
                for near, far in halves[j in split_loads]:
                    at_slew, at_load = 0.5 * (low + high), 0.5 * (near + far)
                    slew_bias = ((1 - at_load) * along_slew[j][i][0]
                                 + at_load * along_slew[j + 1][i][0])
                    load_bias = ((1 - at_slew) * along_load[i][j][0]
                                 + at_slew * along_load[i + 1][j][0])
                    value = bilinear(slews, loads, table,
                                     slews[i] + at_slew * (slews[i + 1] - slews[i]),
                                     loads[j] + at_load * (loads[j + 1] - loads[j]))
                    error = CellError(name, i, j, slew_bias * (high - low) ** 2,
                                      load_bias * (far - near) ** 2, value)
                    if worst is None or error.ratio > worst.ratio:
                        worst = error
            found.append(worst)
    return found


def added_points(tables, slews, loads):
    """Slews and loads that a timing group gains, and every estimate of its tables.

    tables maps a table name to its values on (slews, loads). An interval is refined when
    its worst estimate over the group's tables exceeds the allowed error; the largest
    ratios win where more than MAX_ADDED intervals of one axis need a point. Then, while
    a grid cell's predicted error on the chosen axes exceeds the bound itself, the worst
    such cell gets a point on the whole axis whose split cuts its error the most.
    """
    estimates = []
    for name in sorted(tables):
        estimates += table_estimates(name, slews, loads, tables[name])
    split = {}
    for axis, points in (("slew", slews), ("load", loads)):
        need = {}
        for estimate in estimates:
            if estimate.axis == axis and estimate.ratio > 1.0:
                key = (estimate.low, estimate.high)
                if key not in need or estimate.ratio > need[key].ratio:
                    need[key] = estimate
        chosen = sorted(need.values(), key=lambda item: item.ratio, reverse=True)[:MAX_ADDED]
        split[axis] = {points.index(item.low) for item in chosen}

    while True:
        missing = []
        for name in sorted(tables):
            for error in cell_errors(name, slews, loads, tables[name],
                                     split["slew"], split["load"]):
                if error.ratio <= 1.0:
                    continue
                # a split quarters its axis's share; it must leave a smaller error
                gains = [(abs(error.bias) - abs(error.bias - 0.75 * share), axis)
                         for share, axis, index in ((error.slew_share, "slew", error.slew),
                                                    (error.load_share, "load", error.load))
                         if index not in split[axis]]
                gains = [item for item in gains if item[0] > 0.0]
                if gains:
                    missing.append((error.ratio, error, max(gains)[1]))
        if not missing:
            break
        _, error, axis = max(missing, key=lambda item: item[0])
        split[axis].add(error.slew if axis == "slew" else error.load)

    added_slews = sorted(0.5 * (slews[k] + slews[k + 1]) for k in split["slew"])
    added_loads = sorted(0.5 * (loads[k] + loads[k + 1]) for k in split["load"])
    return added_slews, added_loads, estimates


def merged_axis(base, added):
    """An axis with its added points in order; an added point on the axis is refused."""
    for point in added:
        if any(math.isclose(point, value, rel_tol=1e-9) for value in base):
            raise RefineError(f"added point {point:.6e} lies on the axis")
    return sorted(list(base) + list(added))
