# ------------------------------------------------------------------
# effort.py   logical-effort reference, effort points and corner fits
# ------------------------------------------------------------------

import csv
import io
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

from pesad import characterise, effort_domain, liberty, pending, plan, spice, tables
from pesad.effort_domain import Box, EffortError, Point, close_domain, outside_domain
from pesad.effort_fit import (Check, Fit, check_unseen, error_texts, fit_points, full_fit,
                              line)
from pesad.logic import evaluate
from pesad.stacks import Transistor, find_output

REFERENCE_CELL = "sky130_fd_sc_hd__inv_1"

# training and test sets, h and s / s_ref
TRAIN_H = (1.0, 2.0, 4.0, 8.0)
TRAIN_S = (0.5, 1.0, 2.0)
TEST_H = (1.5, 3.0, 6.0, 12.0)
TEST_S = (0.75, 1.5)
RANGE_CORNERS = ((1.2, 1.8), (12.0, 0.6))

# reference slew
FANOUT = 4.0
SREF_TOLERANCE = 0.01
SREF_RUNS = 8
SREF_START = 50e-12

# inv_1 mean fitted g; a tau stored at half its value doubles g
INV_G = (0.8, 1.25)

EDGES = ("rise", "fall")


# ------------------------------------------------------------------
# Point sets
# ------------------------------------------------------------------

def point_sets():
    """(role, h, s / s_ref) of every training and test point."""
    train = [("train", h, s) for h in TRAIN_H for s in TRAIN_S]
    test = [("test", h, s) for h in TEST_H for s in TEST_S]
    test += [("test", h, s) for h, s in RANGE_CORNERS]
    return train + test


def input_edge(sense, edge):
    """Edge of the related pin that gives this output edge."""
    first, _ = plan.edges(sense)
    return "rise" if first == edge else "fall"


def pin_capacitance(capacitance, cell, pin, side, edge):
    """C_in of the related pin in one side state for one input edge."""
    for state in capacitance.get(pin, {}).get("states", []):
        if state["side"] == side:
            return state[edge]
    raise EffortError(f"{cell}: no {edge} capacitance of {pin} in state {side}")


# ------------------------------------------------------------------
# Arcs and points
# ------------------------------------------------------------------

@dataclass
class Arc:
    """One arc state and output edge."""
    cell: str
    pin: str
    output: str
    sense: str
    state: int
    side: dict
    edge: str
    input_edge: str
    c_in: float
    limit: float
    points: list = field(default_factory=list)
    box: Box = None
    domain_note: str = ""

    @property
    def name(self):
        return f"{self.cell}/{self.pin}/{self.output}/s{self.state}/{self.edge}"

    @property
    def prefix(self):
        return f"{self.output.lower()}_s{self.state}_{self.edge[0]}"


def side_text(side):
    return " ".join(f"{pin}={level}" for pin, level in side.items()) or "-"


def plan_arcs(cell_name, logic, probe, s_ref, sets):
    """Arcs of a cell with their points; points above the load limit are refused here."""
    arcs = []
    for output in logic.outputs:
        limit = probe.limits[output]
        for index, state in enumerate(plan.all_states(logic, output)):
            for edge in EDGES:
                pin_edge = input_edge(state.sense, edge)
                c_in = pin_capacitance(probe.capacitance, cell_name, state.pin,
                                       state.side, pin_edge)
                arc = Arc(cell_name, state.pin, output, state.sense, index, dict(state.side),
                          edge, pin_edge, c_in, limit)
                for number, (role, h, ratio) in enumerate(sets):
                    point = Point(role, h, ratio, ratio * s_ref, h * c_in,
                                  key=f"{arc.prefix}{number}")
                    point.reason = outside_domain(point.slew, None, point.load, limit)
                    arc.points.append(point)
                arcs.append(arc)
    return arcs


# ------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------

def edge_point(logic, corner, grid, arc, point, window):
    """One transient: the related pin makes one edge, side pins hold their state."""
    loads = {arc.output: plan.fmt(point.load)}
    note = (f"{arc.pin} {arc.input_edge} to {arc.output} {arc.edge} "
            f"{side_text(arc.side)} h={point.h:g} s={point.ratio:g} s_ref")
    return plan.edge_transient(logic, corner, grid, point.key, "", arc.side, arc.pin,
                               arc.output, arc.input_edge, arc.edge, point.slew, window, loads,
                               note)


def edge_job(config, corner, cell, logic, probe, arcs, phase, stop_scale=1.0):
    grid = config.grid
    context = plan.deck_context(config, corner, cell, logic, phase)
    context["effort"] = []
    expected = []
    for arc in arcs:
        for point in arc.points:
            if point.reason or point.delay is not None:
                continue
            window = 4 * probe.predict(arc.output, point.slew, point.load) * stop_scale
            entry = edge_point(logic, corner, grid, arc, point, window)
            context["effort"].append(entry)
            expected += [f"{point.key}_d", f"{point.key}_t", plan.slew_name(entry)]
    if not expected:
        raise EffortError(f"{corner.name}/{cell.name}/{phase}: no point inside the load limit")
    context["parts"] = ["effort.sp"]
    deck = spice.render(**context)
    return plan.Job(cell=cell.name, corner=corner, phase=phase, deck=deck, expected=expected,
                    folder=plan.run_folder(config, corner, cell.name, phase),
                    models=config.models, layout=dict(arcs=arcs),
                    slews=plan.asked_slews(context["effort"]))


@dataclass
class StatePoints:
    """Effort points of one arc state of a cell at one corner, both output edges, over the
    point sets and the corner passes."""
    corner: object
    cell: object
    logic: object
    probe: object
    arcs: list
    passes: int = 0
    ok: bool = True

    @property
    def where(self):
        return f"{self.arcs[0].output}/s{self.arcs[0].state}"

    def job(self, config):
        """The points not run yet: the point sets first, then the domain corners."""
        kind = f"domain{self.passes}" if self.passes else "effort"
        arguments = (config, self.corner, self.cell, self.logic, self.probe, self.arcs,
                     f"{kind}/{self.where}")
        job = edge_job(*arguments)
        job.rerun = lambda: edge_job(*arguments, 2.0)
        return job


def state_groups(arcs):
    """The arcs of a cell by output and arc state, in their order."""
    groups = {}
    for arc in arcs:
        groups.setdefault((arc.output, arc.state), []).append(arc)
    return list(groups.values())


def read_points(arcs, values, label):
    """Delay and transition of every point that the job ran, then the domain rule."""
    for arc in arcs:
        for point in arc.points:
            if point.reason or point.delay is not None:
                continue
            point.delay = values[f"{point.key}_d"]
            point.transition = values[f"{point.key}_t"]
            if not point.transition > 0:
                raise EffortError(f"{label}: {arc.name} transition {point.transition:.3e} s at "
                                  f"h={point.h:g} is not positive")
            point.reason = outside_domain(point.slew, point.transition, point.load, arc.limit)
    return arcs


# ------------------------------------------------------------------
# Reference slew
# ------------------------------------------------------------------

def reference_slew(run_one, start=SREF_START):
    """Self-consistent FO4 transition: the input slew is set to the last mean output
    transition until two runs agree within 1 %; the slew of the agreeing run is s_ref."""
    slew = start
    previous = None
    runs = []
    for _ in range(SREF_RUNS):
        output = run_one(slew)
        if not output > 0:
            raise EffortError(f"reference run at {slew * 1e12:.3f} ps gave a mean output "
                              f"transition of {output:.3e} s")
        runs.append((slew, output))
        if previous is not None and abs(output - previous) <= SREF_TOLERANCE * previous:
            return slew, runs
        previous = output
        slew = output
    shown = ", ".join(f"{s * 1e12:.2f}->{t * 1e12:.2f} ps" for s, t in runs)
    raise EffortError(f"no self-consistent FO4 transition after {SREF_RUNS} runs ({shown})")


def fo4_transition(config, corner, cell, logic, probe, cache, number, slew, ran):
    arcs = plan_arcs(cell.name, logic, probe, slew, [("fo4", FANOUT, 1.0)])
    phase = f"sref{number}"
    job = edge_job(config, corner, cell, logic, probe, arcs, phase)
    job.rerun = lambda: edge_job(config, corner, cell, logic, probe, arcs, phase, 2.0)
    result = spice.run_job(job, cache)
    ran.append(result)
    if not result.ok:
        raise EffortError(f"{job.label}: {result.error} (log {result.log})")
    read_points(arcs, result.values, job.label)
    for arc in arcs:
        if arc.points[0].transition is None:
            raise EffortError(f"{job.label}: {arc.name} {arc.points[0].reason}")
    return math.fsum(arc.points[0].transition for arc in arcs) / len(arcs)


# ------------------------------------------------------------------
# tau and the inverter's g
# ------------------------------------------------------------------

def reference_tau(inverter_arcs):
    """Mean of the rise and fall slopes of inv_1 against h at s_ref, kept training points."""
    slopes = []
    for edge in EDGES:
        arcs = [arc for arc in inverter_arcs if arc.edge == edge]
        if len(arcs) != 1:
            raise EffortError(f"{REFERENCE_CELL}: {len(arcs)} arcs with a {edge} output")
        points = [p for p in arcs[0].points
                  if p.role == "train" and p.kept and math.isclose(p.ratio, 1.0)]
        slopes.append(line([p.h for p in points], [p.delay for p in points])[0])
    tau = math.fsum(slopes) / len(slopes)
    if not tau > 0:
        raise EffortError(f"{REFERENCE_CELL}: slope of delay against h is {tau:.3e} s")
    return tau


def check_inverter_g(fits):
    mean = math.fsum(fit.g for fit in fits) / len(fits)
    if not INV_G[0] <= mean <= INV_G[1]:
        raise EffortError(f"{REFERENCE_CELL}: mean fitted g {mean:.3f} is outside "
                          f"{INV_G[0]} to {INV_G[1]}, so tau is not the inverter's slope")
    return mean


# ------------------------------------------------------------------
# Thesis prediction from effective widths
# ------------------------------------------------------------------

@dataclass(frozen=True)
class Drive:
    """Input of the output stage that completes the conducting path of one edge."""
    net: str
    g: float             # thesis g of the driving stage, seen from net
    g_pin: float         # the same referred to the related pin by gate widths


def gate_width(logic, net):
    return math.fsum(t.width for stage in logic.stages for t in stage.devices if t.gate == net)


def conducts(tree, values):
    """Whether a series-parallel network joins its output to its rail at these values."""
    if tree is None:
        return False
    if isinstance(tree, Transistor):
        return values[tree.gate] == (1 if tree.kind == "n" else 0)
    parts = [conducts(part, values) for part in tree.parts]
    return all(parts) if tree.op == "series" else any(parts)


def producer(logic, net):
    """Position of the stage that drives a net; a cell input comes first, as 0."""
    for stage in logic.stages:
        if any(output.net == net for output in stage.outputs):
            return stage.index
    return 0


def driving_net(logic, pin, side, input_edge, output, edge):
    """The input of the output's stage whose change completes the path of this edge.

    Of the stage's inputs that the edge changes, those without whose new value the network
    of the edge would not conduct are candidates; the one driven by the latest stage arrives
    last, and a cell input counts as the earliest.
    """
    first, last = (0, 1) if input_edge == "rise" else (1, 0)
    before = evaluate(logic.cell, logic.stages, {**side, pin: first})
    after = evaluate(logic.cell, logic.stages, {**side, pin: last})
    stage_output = find_output(logic.stages, output)
    network = stage_output.pullup if edge == "rise" else stage_output.pulldown
    name = f"{logic.cell.name} {pin} {input_edge} to {output} {edge} at {side_text(side)}"
    if not conducts(network.tree, after) or conducts(network.tree, before):
        raise EffortError(f"{name}: the {edge} network of {output} does not switch on")
    needed = [net for net in network.paths if before[net] != after[net]
              and not conducts(network.tree, {**after, net: before[net]})]
    if not needed:
        raise EffortError(f"{name}: no input of the output stage completes the path")
    return last_arriving(logic, needed), network


def last_arriving(logic, nets):
    """Of nets that an edge changes, the one driven by the latest stage; ties keep the first."""
    return max(nets, key=lambda net: producer(logic, net))


def thesis_drive(logic, inverter, pin, side, input_edge, output, edge):
    """Driving net and its thesis g: (gate width over path width) of that input, over the
    same for inv_1's A on the same edge."""
    net, network = driving_net(logic, pin, side, input_edge, output, edge)
    inv_output = find_output(inverter.stages, "Y")
    inv_network = inv_output.pullup if edge == "rise" else inv_output.pulldown
    reference = gate_width(inverter, "A") / inv_network.paths["A"].width
    g = (gate_width(logic, net) / network.paths[net].width) / reference
    return Drive(net, g, g * gate_width(logic, pin) / gate_width(logic, net))


# ------------------------------------------------------------------
# Results
# ------------------------------------------------------------------

COLUMNS = ("cell", "pin", "output", "sense", "state", "side", "edge", "input_edge", "c_in_ff",
           "status", "g", "p", "eta", "kappa", "drive", "g_thesis", "g_thesis_pin", "h0",
           "lambda_ps", "g_full", "p_full", "eta_full", "kappa_full", "train_points",
           "train_rms_ps", "test_points", "worst_error_ps", "worst_error_pct", "worst_h",
           "worst_s_ratio", "straight_error_ps", "straight_error_pct", "corner_train_points",
           "corner_train_error_ps", "corner_train_error_pct", "h_min", "h_max", "s_min_ps",
           "s_max_ps", "corner_points", "note")
NUMBERS = ("c_in_ff", "g", "p", "eta", "kappa", "g_thesis", "g_thesis_pin", "h0", "lambda_ps",
           "g_full", "p_full", "eta_full", "kappa_full", "train_rms_ps", "worst_error_ps",
           "worst_error_pct", "worst_h", "worst_s_ratio", "straight_error_ps",
           "straight_error_pct", "corner_train_error_ps", "corner_train_error_pct", "h_min",
           "h_max", "s_min_ps", "s_max_ps")
COEFFICIENTS = ("g", "p", "eta", "kappa", "lambda_ps", "g_full", "p_full", "eta_full",
                "kappa_full")
DOMAIN = ("h_min", "h_max", "s_min_ps", "s_max_ps")
WHOLE = ("state", "train_points", "test_points", "corner_train_points", "corner_points")
REFERENCE = ("corner", "tau_ps", "s_ref_ps", "p_inv", "inv_mean_g", "sref_runs",
             "corner_passes")
HEADER = REFERENCE + COLUMNS

# reference figures that rows kept from an earlier result must share
SHARED = ("tau_ps", "s_ref_ps", "p_inv", "inv_mean_g")


@dataclass
class Outcome:
    """Fits of one arc state and edge: the straight line that a sizer reads, the full model
    that the gate judges (the same fit where the arc is driven from its pin or lambda is
    held), the check of the full model and the straight line's error at the same points."""
    arc: Arc
    fit: Fit = None
    full: Fit = None
    check: Check = None
    straight: Check = None
    drive: Drive = None
    note: str = ""

    @property
    def passed(self):
        return self.check is not None and self.check.passed

    @property
    def inner(self):
        return self.drive is not None and self.drive.net != self.arc.pin


def number_text(value, digits=4):
    return "" if value is None else f"{value:.{digits}g}"


def row(outcome):
    arc, fit, full, check = outcome.arc, outcome.fit, outcome.full, outcome.check
    passed = outcome.passed
    values = dict(cell=arc.cell, pin=arc.pin, output=arc.output, sense=arc.sense,
                  state=arc.state, side=side_text(arc.side), edge=arc.edge,
                  input_edge=arc.input_edge, c_in_ff=number_text(arc.c_in * 1e15, 5),
                  status="pass" if passed else "miss",
                  train_points=fit.count if fit else 0,
                  test_points=check.count if check else 0,
                  corner_train_points=check.train.count if check and check.train else 0,
                  corner_points=sum(point.role == "corner" for point in arc.points),
                  note=outcome.note)
    if outcome.drive is not None:
        values.update(drive=outcome.drive.net, g_thesis=number_text(outcome.drive.g),
                      g_thesis_pin=number_text(outcome.drive.g_pin))
    if passed:
        values.update(g=number_text(fit.g, 5), p=number_text(fit.p, 5),
                      eta=number_text(fit.eta, 5), kappa=number_text(fit.kappa, 5),
                      lambda_ps=number_text(full.lam * 1e12, 5),
                      g_full=number_text(full.g, 5), p_full=number_text(full.p, 5),
                      eta_full=number_text(full.eta, 5), kappa_full=number_text(full.kappa, 5))
    if full is not None and full.h0 is not None:
        values["h0"] = number_text(full.h0, 5)
    if fit is not None:
        values["train_rms_ps"] = number_text(fit.rms * 1e12)
    if check is not None and check.error is not None:
        values.update(worst_error_ps=number_text(check.error * 1e12, 6),
                      worst_error_pct=number_text(check.relative * 100, 6),
                      worst_h=number_text(check.h), worst_s_ratio=number_text(check.ratio))
    if outcome.straight is not None and outcome.straight.error is not None:
        values.update(straight_error_ps=number_text(outcome.straight.error * 1e12, 6),
                      straight_error_pct=number_text(outcome.straight.relative * 100, 6))
    if check is not None and check.train is not None:
        values.update(corner_train_error_ps=number_text(check.train.error * 1e12, 6),
                      corner_train_error_pct=number_text(check.train.relative * 100, 6))
    if arc.box is not None:
        values.update(h_min=number_text(arc.box.h_min), h_max=number_text(arc.box.h_max),
                      s_min_ps=number_text(arc.box.s_min * 1e12),
                      s_max_ps=number_text(arc.box.s_max * 1e12))
    return [values.get(column, "") for column in COLUMNS]


def result_text(reference, outcomes, kept=()):
    """The effort result of one corner: a header, then one row per arc state and edge that
    carries the corner's reference figures in its first columns. kept holds rows read from
    an earlier result, written after the new ones as they were read."""
    out = io.StringIO()
    writer = csv.writer(out, lineterminator="\n")
    writer.writerow(HEADER)
    figures = [reference[key] for key in REFERENCE]
    for outcome in outcomes:
        writer.writerow(figures + row(outcome))
    for entry in kept:
        writer.writerow(figures + [entry["text"][column] for column in COLUMNS])
    return out.getvalue()


def finite(text, where):
    """A number of the result file; nan and inf are refused like any garbled field."""
    try:
        value = float(text)
    except ValueError:
        raise EffortError(f"{where} is '{text}'") from None
    if not math.isfinite(value):
        raise EffortError(f"{where} is '{text}', not a finite number")
    return value


def read_result(path):
    """Reference figures and rows of an effort result; anything missing or garbled fails."""
    path = Path(path)
    if not path.is_file():
        raise EffortError(f"{path}: effort result not found")
    lines = path.read_text().splitlines()
    if not lines or next(csv.reader([lines[0]]), None) != list(HEADER):
        raise EffortError(f"{path}:1: header is not {','.join(HEADER)}")

    reference = None
    rows = []
    for number, fields in enumerate(csv.reader(lines[1:]), 2):
        if len(fields) != len(HEADER):
            raise EffortError(f"{path}:{number}: {len(fields)} fields, {len(HEADER)} expected")
        figures = dict(zip(REFERENCE, fields))
        for key in REFERENCE[1:]:
            figures[key] = finite(figures[key], f"{path}:{number}: {key}")
        if reference is None:
            reference = figures
        differing = [key for key in REFERENCE if figures[key] != reference[key]]
        if differing:
            raise EffortError(f"{path}:{number}: {', '.join(differing)} differs from line 2, "
                              f"so the file holds more than one run")
        entry = dict(zip(COLUMNS, fields[len(REFERENCE):]))
        entry["text"] = dict(entry)
        if entry["status"] not in ("pass", "miss"):
            raise EffortError(f"{path}:{number}: status '{entry['status']}'")
        if entry["edge"] not in EDGES or entry["input_edge"] not in EDGES:
            raise EffortError(f"{path}:{number}: edge '{entry['edge']}' or "
                              f"'{entry['input_edge']}'")
        if not entry["drive"]:
            raise EffortError(f"{path}:{number}: no driving net")
        for key in NUMBERS:
            text = entry[key]
            entry[key] = finite(text, f"{path}:{number}: {key}") if text else None
        for key in WHOLE:
            try:
                entry[key] = int(entry[key])
            except ValueError:
                raise EffortError(f"{path}:{number}: {key} is '{entry[key]}'") from None
        if entry["status"] == "pass":
            wanted = COEFFICIENTS + ("worst_error_ps", "straight_error_ps") + DOMAIN
            absent = [key for key in wanted if entry[key] is None]
            if absent:
                raise EffortError(f"{path}:{number}: a passing row lacks {', '.join(absent)}")
        for low, high in (("h_min", "h_max"), ("s_min_ps", "s_max_ps")):
            if None not in (entry[low], entry[high]) and not entry[low] < entry[high]:
                raise EffortError(f"{path}:{number}: {low} {entry[low]:g} is not below "
                                  f"{high} {entry[high]:g}")
        rows.append(entry)
    if not rows:
        raise EffortError(f"{path}: no rows")
    return reference, rows


def result_path(config, corner):
    return config.build / "effort" / f"{corner.name}.csv"


def plot_folder(config, corner):
    return config.build / "plots" / corner.name


# ------------------------------------------------------------------
# Corner
# ------------------------------------------------------------------

@dataclass
class CornerResult:
    corner: object
    tau: float
    s_ref: float
    p_inv: float
    inv_mean_g: float
    sref_runs: list
    outcomes: list
    corner_passes: int = 0

    @property
    def reference(self):
        return dict(corner=self.corner.name, tau_ps=f"{self.tau * 1e12:.5g}",
                    s_ref_ps=f"{self.s_ref * 1e12:.5g}", p_inv=f"{self.p_inv:.5g}",
                    inv_mean_g=f"{self.inv_mean_g:.5g}", sref_runs=len(self.sref_runs),
                    corner_passes=self.corner_passes)

    @property
    def misses(self):
        return [outcome for outcome in self.outcomes if not outcome.passed]


def fit_arc(arc, tau, s_ref, drive):
    """The fits of one arc state and edge and the check of its full model."""
    outcome = Outcome(arc, drive=drive)
    try:
        outcome.fit = fit_points(arc.points, tau, s_ref)
        outcome.full = (full_fit(arc.points, tau, s_ref, outcome.fit) if outcome.inner
                        else outcome.fit)
        outcome.check = check_unseen(arc.points, outcome.full, tau, s_ref, arc.box)
        outcome.straight = check_unseen(arc.points, outcome.fit, tau, s_ref, arc.box)
        notes = (arc.domain_note or outcome.check.note, outcome.full.note)
        outcome.note = "; ".join(note for note in notes if note)
    except EffortError as error:
        outcome.note = str(error)
    return outcome


def fit_corner(corner, arcs_by_cell, logics, s_ref, sref_runs, corner_passes=0):
    """tau from inv_1, then every arc state and edge fitted and checked."""
    inverter = arcs_by_cell[REFERENCE_CELL]
    tau = reference_tau(inverter)
    inverter_fits = [fit_points(arc.points, tau, s_ref) for arc in inverter]
    inv_mean_g = check_inverter_g(inverter_fits)
    p_inv = math.fsum(fit.p for fit in inverter_fits) / len(inverter_fits)

    outcomes = []
    for name, arcs in arcs_by_cell.items():
        for arc in arcs:
            drive = thesis_drive(logics[name], logics[REFERENCE_CELL], arc.pin, arc.side,
                                 arc.input_edge, arc.output, arc.edge)
            outcomes.append(fit_arc(arc, tau, s_ref, drive))
    return CornerResult(corner, tau, s_ref, p_inv, inv_mean_g, sref_runs, outcomes,
                        corner_passes)


# A fit that misses is left out of the effort model and stands in the pending list as
# effort:CORNER/CELL/PIN/OUTPUT/sSTATE/EDGE, its reason carrying the measured error.
LEFT_OUT = pending.EFFORT


def miss_key(corner_name, outcome):
    return f"{LEFT_OUT}{corner_name}/{outcome.arc.name}"


def missed_check(outcome):
    """The figure that misses: the unseen points', or else that of the training points at a
    corner of the box."""
    check = outcome.check
    if check is None or check.error is None:
        return None
    if check.score > 1.0 or check.train is None or check.train.passed:
        return check
    return check.train


def miss_figure(outcome):
    """What a listed row must carry: the relative error of the figure that misses, or the
    note of a fit that has none."""
    check = missed_check(outcome)
    if check is not None:
        return f"({error_texts(check)[1]} %)"
    return outcome.note


def pending_row(corner_name, outcome):
    check = outcome.check
    if check is not None and check.error is not None:
        error, relative = error_texts(check)
        what = (f"worst unseen error {error} ps ({relative} %) at h={check.h:g}, "
                f"s={check.ratio:g} s_ref")
        train = check.train
        if train is not None and not train.passed:
            error, relative = error_texts(train)
            what += (f", training point at a domain corner {error} ps ({relative} %) at "
                     f"h={train.h:g}, s={train.ratio:g} s_ref")
        if outcome.note:
            what += f", {outcome.note}"
    else:
        what = outcome.note
    return f"{miss_key(corner_name, outcome)}  {what}"


def unlisted(misses, rows, corners, cells, path):
    """Disagreements between a run's misses and the effort rows of the pending list.

    misses holds (corner, outcome) pairs and rows the (line, key, reason) of the list. A
    miss must stand there with its measured figure; a row of a corner and cell that the run
    fitted must name one of its misses, or it is stale. Rows of other corners and cells stand.
    """
    found = {miss_key(corner, outcome): outcome for corner, outcome in misses}
    listed = {}
    problems = []
    for number, key, reason in rows:
        if not key.startswith(LEFT_OUT):
            continue
        parts = key[len(LEFT_OUT):].split("/")
        if len(parts) != 6:
            problems.append(f"{path}:{number}: '{key}' is not "
                            f"{LEFT_OUT}CORNER/CELL/PIN/OUTPUT/sSTATE/EDGE")
            continue
        if key in listed:
            problems.append(f"{path}:{number}: '{key}' is listed twice")
            continue
        listed[key] = (number, reason)
        if parts[0] in corners and parts[1] in cells and key not in found:
            problems.append(f"{path}:{number}: '{key}' is listed, but the run has no such "
                            f"miss, so the row must go")
    for key, outcome in found.items():
        corner = key[len(LEFT_OUT):].split("/")[0]
        if key not in listed:
            problems.append(f"{key} misses and is not listed in {path}; its row is "
                            f"'{pending_row(corner, outcome)}'")
        elif miss_figure(outcome) not in listed[key][1]:
            problems.append(f"{path}:{listed[key][0]}: '{key}' is listed without its measured "
                            f"figure {miss_figure(outcome)}")
    return problems


# ------------------------------------------------------------------
# Run
# ------------------------------------------------------------------

def run_points(config, groups, workers, cache, failures, stream):
    """The effort points of each StatePoints, then the corner passes that its written
    domains need; a failed job marks its state and joins failures. Returns the job results."""
    states = {(points.corner.name, points.cell.name, points.where): points for points in groups}
    jobs = []
    for points in groups:
        try:
            jobs.append(points.job(config))
        except (EffortError, tables.TableError) as error:
            failures.append((f"{points.corner.name}/{points.cell.name}/effort/{points.where}",
                             str(error), ""))
            points.ok = False

    # Each finished job reads its points and queues the corners that the state's written
    # domains still need, in the same pool, so a state's corner passes run one after another.
    def follow(result):
        job = result.job
        points = states[job.corner.name, job.cell, job.phase.split("/", 1)[1]]
        try:
            if not result.ok:
                raise EffortError(result.error)
            read_points(points.arcs, result.values, job.label)
            last = points.passes == effort_domain.DOMAIN_PASSES
            if not [added for arc in points.arcs for added in close_domain(arc, last)]:
                return []
            points.passes += 1
            return [points.job(config)]
        except (EffortError, tables.TableError, KeyError) as error:
            failures.append((job.label, str(error), str(result.log)))
            points.ok = False
            return []

    if not jobs:
        return []
    return spice.run_pool(jobs, workers, cache=cache, follow=follow, stream=stream,
                          title="effort points")


def fitted_cells(config, only=None):
    """The effort cells, and those of them that the run simulates and fits: the ones named
    with --cell and inv_1, which sets tau and s_ref, or all of them."""
    listed = list(config.effort_cells or config.cells)
    if REFERENCE_CELL not in listed:
        raise EffortError(f"{config.path}: the effort model needs {REFERENCE_CELL} "
                          f"among the cells, because it sets tau and s_ref")
    if not only:
        return listed, listed
    outside = [name for name in only if name not in listed]
    if outside:
        raise EffortError(f"{config.path}: --cell {', '.join(outside)} is not among the effort "
                          f"cells, which the result holds; add it to [effort] cells first")
    return listed, [name for name in listed if name in only or name == REFERENCE_CELL]


def kept_rows(path, reference, names):
    """Rows of an earlier result for cells that this run does not fit, kept where that
    result was made with the same reference figures; (rows, why not, its corner passes)."""
    try:
        earlier, rows = read_result(path)
    except EffortError as error:
        return [], str(error), 0
    for key in SHARED:
        if earlier[key] != float(reference[key]):
            return [], f"the earlier result {path} was made with {key} {earlier[key]:g}", 0
    passes = int(earlier["corner_passes"])
    kept = [row for row in rows if row["cell"] in names]
    missing = [name for name in names if name not in {row["cell"] for row in kept}]
    if missing:
        return kept, f"the earlier result {path} holds no rows of {', '.join(missing)}", passes
    return kept, "", passes


def run(config, workers, stream=None, after=None, only=None):
    """Probes, s_ref, effort points and fits of every corner; writes the result files.

    only narrows the cells that are simulated and fitted, never the rows written: the rows
    of the other effort cells are kept from the earlier result where its reference figures
    are this run's, and a cell without such rows fails the run.
    after(results, failures, ran) writes the caller's own files in the same held block.
    Returns the corner results, the failures, the misses as (corner, outcome) pairs and every
    job result that ran.
    """
    stream = stream or sys.stderr
    started = time.monotonic()
    listed, fitted = fitted_cells(config, only)
    config = replace(config, cells=fitted)
    cells = characterise.load_cells(config)
    logics = {name: logic for name, (_, logic) in cells.items()}
    cache = config.build / "cache"
    probes, ran, failures = characterise.run_phases(config, cells, workers, cache, [],
                                                    title="probes", stream=stream)

    # s_ref per corner, from inv_1
    def reference(corner):
        probe = probes.get((corner.name, REFERENCE_CELL))
        if probe is None:
            raise EffortError(f"{corner.name}: no probe of {REFERENCE_CELL}")
        cell, logic = cells[REFERENCE_CELL]
        numbers = iter(range(1, SREF_RUNS + 1))
        return reference_slew(lambda slew: fo4_transition(config, corner, cell, logic, probe,
                                                          cache, next(numbers), slew, ran))

    references = {}
    stream.write(f"pesad: s_ref from {REFERENCE_CELL} at {len(config.corners)} "
                 f"{'corner' if len(config.corners) == 1 else 'corners'}, "
                 f"at most {SREF_RUNS} runs each\n")
    stream.flush()
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        futures = {corner.name: pool.submit(reference, corner) for corner in config.corners}
    for corner in config.corners:
        try:
            references[corner.name] = futures[corner.name].result()
        except (EffortError, tables.TableError, KeyError) as error:
            failures.append((f"{corner.name}/{REFERENCE_CELL}/sref", str(error), ""))

    # effort points of every cell, one job an arc state
    planned = {}
    for corner in config.corners:
        if corner.name not in references:
            continue
        s_ref = references[corner.name][0]
        for name in config.cells:
            probe = probes.get((corner.name, name))
            if probe is None:
                continue
            cell, logic = cells[name]
            try:
                groups = [StatePoints(corner, cell, logic, probe, arcs) for arcs in
                          state_groups(plan_arcs(name, logic, probe, s_ref, point_sets()))]
            except (EffortError, tables.TableError) as error:
                failures.append((f"{corner.name}/{name}/effort", str(error), ""))
                continue
            planned[corner.name, name] = groups

    results = run_points(config, [points for groups in planned.values() for points in groups],
                         workers, cache, failures, stream)
    ran += results

    # fits, cost and the caller's files as one set, a signal held until all are written
    with spice.signals_held():
        done = {}
        for (corner_name, name), groups in planned.items():
            if all(points.ok for points in groups):
                done.setdefault(corner_name, {})[name] = groups

        corner_results = []
        for corner in config.corners:
            found = done.get(corner.name, {})
            path = result_path(config, corner)
            if REFERENCE_CELL not in found:
                characterise.remove(path)
                continue
            arcs_by_cell = {name: [arc for points in found[name] for arc in points.arcs]
                            for name in config.cells if name in found}
            corner_passes = max(points.passes for groups in found.values() for points in groups)
            s_ref, runs = references[corner.name]
            try:
                outcome = fit_corner(corner, arcs_by_cell, logics, s_ref, runs, corner_passes)
            except EffortError as error:
                failures.append((f"{corner.name}/{REFERENCE_CELL}/effort", str(error), ""))
                characterise.remove(path)
                continue
            others = [name for name in listed if name not in fitted]
            kept = []
            if others:
                kept, why, passes = kept_rows(path, outcome.reference, others)
                if kept:
                    outcome.corner_passes = max(corner_passes, passes)
                if why:
                    failures.append((f"{corner.name}/effort", f"{why}, so `pesad effort` "
                                     f"without --cell refits {', '.join(others)}", ""))
            liberty.write_atomic(path, result_text(outcome.reference, outcome.outcomes, kept))
            corner_results.append(outcome)
            added = sum(point.role == "corner" for arcs in arcs_by_cell.values() for arc in arcs
                        for point in arc.points)
            stream.write(f"pesad: {corner.name}: {added} domain corner points in "
                         f"{corner_passes} corner {'pass' if corner_passes == 1 else 'passes'}\n")

        characterise.record_cost(config, ran, time.monotonic() - started, workers,
                                 "effort_cost.json")
        for label, error, log in failures:
            shown = f" (log {log})" if log else ""
            stream.write(f"pesad: failed {label}: {error}{shown}\n")
        misses = [(result.corner.name, outcome) for result in corner_results
                  for outcome in result.misses]
        for corner_name, outcome in misses:
            stream.write(f"pesad: miss {pending_row(corner_name, outcome)}\n")

        if after is not None:
            after(corner_results, failures, ran)
    return corner_results, failures, misses, ran
