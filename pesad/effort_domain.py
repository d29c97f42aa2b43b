# ------------------------------------------------------------------
# effort_domain.py   effort points and the written domain of a fit
# ------------------------------------------------------------------

from dataclasses import dataclass
from itertools import combinations

# input slew over output transition, and corner passes before a domain is closed
DOMAIN_RATIO  = 2.0
DOMAIN_PASSES = 4


class EffortError(Exception):
    pass


# ------------------------------------------------------------------
# Points
# ------------------------------------------------------------------

@dataclass
class Point:
    role: str
    h: float
    ratio: float
    slew: float
    load: float
    key: str = ""
    delay: float = None
    transition: float = None
    reason: str = ""

    @property
    def kept(self):
        return self.delay is not None and not self.reason


def outside_domain(slew, transition, load, limit):
    """Why a point lies outside the fit's domain, or '' when it lies inside."""
    if load > limit:
        return f"load {load * 1e15:.3f} fF above the load limit {limit * 1e15:.3f} fF"
    if transition is not None and slew > DOMAIN_RATIO * transition:
        return (f"input slew {slew * 1e12:.2f} ps above {DOMAIN_RATIO:g} times the output "
                f"transition {transition * 1e12:.2f} ps")
    return ""


# ------------------------------------------------------------------
# Written domain
# ------------------------------------------------------------------

@dataclass(frozen=True)
class Box:
    """Written domain of a fit, h over [h_min, h_max] and input slew over [s_min, s_max]."""
    h_min: float
    h_max: float
    s_min: float
    s_max: float

    def holds(self, point):
        return self.h_min <= point.h <= self.h_max and self.s_min <= point.slew <= self.s_max

    def corners(self):
        return [(h, s) for h in (self.h_min, self.h_max) for s in (self.s_min, self.s_max)]

    def text(self):
        return (f"h {self.h_min:g} to {self.h_max:g}, s {self.s_min * 1e12:.2f} to "
                f"{self.s_max * 1e12:.2f} ps")


def domain_boxes(points):
    """Boxes with sides through kept points that hold no refused point, largest first.

    A box is larger when it holds more kept training and test points. Of two that hold as
    many, the one with the smaller h_min is larger, then the larger h_max, the smaller s_min
    and the larger s_max.
    """
    kept = [point for point in points if point.kept]
    refused = [point for point in points if point.reason]
    counted = [point for point in kept if point.role != "corner"]
    ranked = []
    for h_min, h_max in combinations(sorted({point.h for point in kept}), 2):
        for s_min, s_max in combinations(sorted({point.slew for point in kept}), 2):
            box = Box(h_min, h_max, s_min, s_max)
            if any(box.holds(point) for point in refused):
                continue
            count = sum(box.holds(point) for point in counted)
            ranked.append(((-count, h_min, -h_max, s_min, -s_max), box))
    ranked.sort(key=lambda item: item[0])
    return [box for _, box in ranked]


def close_domain(arc, last):
    """Sets the arc's written box once its four corners are kept points.

    Returns the corner points that the largest box still needs, to run in the next pass. A
    corner that the rule refuses there rules out every box around it. With last set no pass
    follows, so a box with a corner not run leaves the arc without a domain.
    """
    arc.box = None
    boxes = domain_boxes(arc.points)
    if not boxes:
        arc.domain_note = "no box of two loads and two slews lies inside the domain"
        return []
    box = boxes[0]
    found = {(point.h, point.slew): point for point in arc.points}
    missing = [corner for corner in box.corners() if corner not in found]
    if not missing:
        if not all(found[corner].kept for corner in box.corners()):
            raise EffortError(f"{arc.name}: a corner of {box.text()} was not run")
        arc.box = box
        arc.domain_note = ""
        return []
    if last:
        arc.domain_note = (f"domain not closed at the limit of {DOMAIN_PASSES} corner "
                           f"passes, {len(missing)} corners of {box.text()} not run")
        return []

    ratios = {point.slew: point.ratio for point in arc.points}
    added = []
    for h, slew in missing:
        point = Point("corner", h, ratios[slew], slew, h * arc.c_in,
                      key=f"{arc.prefix}{len(arc.points)}")
        arc.points.append(point)
        added.append(point)
    return added
