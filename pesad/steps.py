# ------------------------------------------------------------------
# steps.py   delay and power steps between drive strengths, LP-paper fit
# ------------------------------------------------------------------
#
# An LP sizer chooses between the sizes of one function by the change in delay and power
# that each swap brings (the LP-sizing paper, section 2.1). Every member of a family runs
# every arc, state and edge at s_ref, at loads set from the load limits (architecture,
# section 12).

import csv
import io
import math
import re
import sys
import time
from dataclasses import dataclass, field, replace
from datetime import datetime, timezone

from pesad import __version__, characterise, effort, liberty, plan, spice, tables
from pesad.logic import evaluate
from pesad.stacks import Transistor, find_output

# loads as shares of a load limit: the smaller member's for a pair, the smallest member's
# for the family set
FRACTIONS = (0.125, 0.25, 0.5, 1.0)

SIZE = re.compile(r"_(\d+)$")

HEADER = ("corner", "family", "set", "smaller", "larger", "pin", "output", "sense", "state",
          "side", "edge", "fraction", "load_ff", "delay_smaller_ps", "delay_larger_ps",
          "delay_step_ps", "sign_change_ff", "energy_smaller_fj", "energy_larger_fj",
          "energy_step_fj", "leakage_step_nw", "cin_energy_step_fj", "note")


class StepsError(Exception):
    pass


@dataclass
class Family:
    name: str
    members: list          # cell names, smallest size first
    sizes: list            # drive strengths
    written: str           # the member of [run] cells

    def pairs(self):
        return list(zip(self.members, self.members[1:]))


def size_of(name):
    match = SIZE.search(name)
    if not match:
        raise StepsError(f"{name}: no drive strength at the end of its name")
    return int(match.group(1))


def read_families(path, table, run_cells):
    """The [steps] families: each a list of cells of one function, one of them written."""
    if not isinstance(table, dict) or set(table) - {"families"}:
        raise StepsError(f"{path}: [steps] takes one key, families")
    families = table.get("families", [])
    if not isinstance(families, list) or not families:
        raise StepsError(f"{path}: [steps] families is not a list of cell lists")
    found = []
    for number, members in enumerate(families, 1):
        where = f"{path}: [steps] family {number}"
        if (not isinstance(members, list) or len(members) < 2
                or not all(isinstance(name, str) and name for name in members)):
            raise StepsError(f"{where} is not a list of two or more cell names")
        members = sorted(dict.fromkeys(members), key=size_of)
        stems = {SIZE.sub("", name) for name in members}
        if len(stems) != 1:
            raise StepsError(f"{where} mixes functions: {', '.join(sorted(stems))}")
        sizes = [size_of(name) for name in members]
        if len(set(sizes)) != len(sizes):
            raise StepsError(f"{where} names a drive strength twice")
        written = [name for name in members if name in run_cells]
        if len(written) != 1:
            raise StepsError(f"{where} holds {len(written)} cells of [run] cells, not one")
        found.append(Family(stems.pop().removeprefix("sky130_fd_sc_hd__"), members, sizes,
                            written[0]))
    return found


def arc_states(logic):
    return [(state.pin, output, state.sense, tuple(sorted(state.side.items())))
            for output in logic.outputs for state in plan.all_states(logic, output)]


def check_family(family, logics):
    """Every member has the written member's outputs, arc states and senses, in order."""
    reference = arc_states(logics[family.members[0]])
    for name in family.members[1:]:
        states = arc_states(logics[name])
        for pin, output, sense, side in states:
            if (pin, output, sense, side) not in reference:
                raise StepsError(f"{name}: arc {pin} to {output} {sense} with "
                                 f"{dict(side)} is not an arc of {family.members[0]}")
        for pin, output, sense, side in reference:
            if (pin, output, sense, side) not in states:
                raise StepsError(f"{name}: lacks the arc {pin} to {output} {sense} with "
                                 f"{dict(side)} of {family.members[0]}")


# ------------------------------------------------------------------
# Loads
# ------------------------------------------------------------------

def capped(loads, limit):
    return [min(load, limit) for load in loads]


def family_loads(family, limits):
    """Loads of each member per output, and the pair and family sets that they join.

    limits maps member to {output: load limit}. A pair runs FRACTIONS of its smaller
    member's limit, the family set FRACTIONS of its smallest member's; each load is capped
    at the limit of every member that runs it.
    """
    outputs = list(limits[family.members[0]])
    sets = {}
    for smaller, larger in family.pairs():
        sets[(smaller, larger)] = {
            output: capped([f * limits[smaller][output] for f in FRACTIONS],
                           min(limits[smaller][output], limits[larger][output]))
            for output in outputs}
    smallest = family.members[0]
    sets["family"] = {output: capped([f * limits[smallest][output] for f in FRACTIONS],
                                     min(limits[name][output] for name in family.members))
                      for output in outputs}
    runs = {name: {output: set() for output in outputs} for name in family.members}
    for key, loads in sets.items():
        names = family.members if key == "family" else key
        for name in names:
            for output in outputs:
                runs[name][output] |= set(loads[output])
    return {name: {output: sorted(values) for output, values in per.items()}
            for name, per in runs.items()}, sets


# ------------------------------------------------------------------
# Jobs
# ------------------------------------------------------------------

def steps_job(config, corner, cell, logic, probe, output, index, loads, slew, stop_scale=1.0):
    """Both edges of one arc state at every load of the member, at s_ref."""
    phase = f"steps/{output}/s{index}"
    context = plan.deck_context(config, corner, cell, logic, phase)
    state = plan.all_states(logic, output)[index]
    expected = []
    layout = dict(points={}, loads={output: list(loads)}, slews=[slew],
                  inputs=list(logic.inputs))
    for j, load in enumerate(loads):
        key = f"{output.lower()}_w{index}_{j}"
        window = 4 * probe.predict(output, slew, load) * stop_scale
        pair = plan.arc_point(logic, corner, config.grid, key, state, slew, load, window)
        context["arcs"] += pair
        expected += plan.arc_values(key)
        layout["points"][key] = dict(output=output, state=index, slew=0, load=j,
                                     windows=[plan.span(point) for point in pair])
    context["parts"] = ["arcs.sp"]
    return plan.Job(cell=cell.name, corner=corner, phase=phase,
                    deck=spice.render(**context), expected=expected,
                    folder=plan.run_folder(config, corner, cell.name, phase),
                    models=config.models, layout=layout,
                    slews=plan.asked_slews(context["arcs"]))


@dataclass
class Member:
    """What the sweep measured of one member: per (output, state index) the delay,
    transition and energy of each edge at each load, and its probe figures."""
    name: str
    logic: object
    probe: object
    loads: dict
    states: dict = field(default_factory=dict)

    def value(self, what, output, index, edge, load):
        table = self.states[(output, index)]
        j = self.loads[output].index(load)
        return getattr(table, what)[edge][0][j]

    def cin(self, pin):
        figures = self.probe.capacitance[pin]
        return 0.5 * (figures["rise"] + figures["fall"])

    def leakage(self):
        return math.fsum(self.probe.leakage.values()) / len(self.probe.leakage)


def read_member(job_results, member):
    """The per-state tables of one member from its finished steps jobs."""
    states = characterise.states_by_output(member.logic)
    for result in job_results:
        (table,) = tables.read_main(result.job, result.values, states, member.probe,
                                    member.logic)
        member.states[(table.output, characterise.state_index(member.logic, table))] = table
    wanted = [(output, index) for output in member.logic.outputs
              for index, _ in enumerate(plan.all_states(member.logic, output))]
    missing = [key for key in wanted if key not in member.states]
    if missing:
        raise StepsError(f"{member.name}: no sweep of {len(missing)} arc states")


# ------------------------------------------------------------------
# Steps
# ------------------------------------------------------------------

def sign_change(loads, steps):
    """Load at which a step changes sign, interpolated between loads, or None."""
    pairs = sorted(zip(loads, steps))
    for (low, first), (high, second) in zip(pairs, pairs[1:]):
        if first == 0:
            return low
        if (first < 0) != (second < 0) and second != 0:
            return low + (high - low) * first / (first - second)
        if second == 0:
            return high
    return None


def step_rows(corner, family, members, sets):
    """One row per pair or family set, arc state, edge and load."""
    vdd = corner.vdd
    rows = []
    for key, loads in sets.items():
        if key == "family":
            continue
        smaller, larger = (members[name] for name in key)
        for output in smaller.logic.outputs:
            for index, state in enumerate(plan.all_states(smaller.logic, output)):
                for edge in ("rise", "fall"):
                    for fraction, load in zip(FRACTIONS, loads[output]):
                        small = [smaller.value(what, output, index, edge, load)
                                 for what in ("delay", "energy")]
                        large = [larger.value(what, output, index, edge, load)
                                 for what in ("delay", "energy")]
                        rows.append(dict(
                            note=characterise.extrapolation_note(corner).strip(),
                            corner=corner.name, family=family.name, set="pair",
                            smaller=smaller.name, larger=larger.name, pin=state.pin,
                            output=output, sense=state.sense, state=index,
                            side=effort.side_text(state.side), edge=edge, fraction=fraction,
                            load=load, delay_smaller=small[0], delay_larger=large[0],
                            energy_smaller=small[1], energy_larger=large[1],
                            leakage_step=larger.leakage() - smaller.leakage(),
                            cin_step=(larger.cin(state.pin) - smaller.cin(state.pin)) * vdd * vdd))
    return rows


def mark_sign_changes(rows):
    """Each row gets the load at which its arc state and edge's delay step changes sign
    over the pair's loads, or None where it keeps its sign."""
    groups = {}
    for row in rows:
        key = (row["smaller"], row["larger"], row["output"], row["state"], row["edge"])
        groups.setdefault(key, []).append(row)
    for members in groups.values():
        change = sign_change([row["load"] for row in members],
                             [row["delay_larger"] - row["delay_smaller"] for row in members])
        for row in members:
            row["sign_change"] = change
    return rows


def csv_text(rows):
    out = io.StringIO()
    writer = csv.writer(out, lineterminator="\n")
    writer.writerow(HEADER)
    for row in rows:
        writer.writerow([row["corner"], row["family"], row["set"], row["smaller"], row["larger"],
                         row["pin"], row["output"], row["sense"], row["state"], row["side"],
                         row["edge"], f"{row['fraction']:g}", f"{row['load'] * 1e15:.6g}",
                         f"{row['delay_smaller'] * 1e12:.6g}", f"{row['delay_larger'] * 1e12:.6g}",
                         f"{(row['delay_larger'] - row['delay_smaller']) * 1e12:.6g}",
                         "keeps" if row["sign_change"] is None
                         else f"{row['sign_change'] * 1e15:.6g}",
                         f"{row['energy_smaller'] * 1e15:.6g}",
                         f"{row['energy_larger'] * 1e15:.6g}",
                         f"{(row['energy_larger'] - row['energy_smaller']) * 1e15:.6g}",
                         f"{row['leakage_step'] * 1e9:.6g}", f"{row['cin_step'] * 1e15:.6g}",
                         row.get("note", "")])
    return out.getvalue()


def largest(values, key):
    """The entry of the largest absolute key; the first of equal ones."""
    best = None
    for value in values:
        if best is None or abs(key(value)) > abs(key(best)):
            best = value
    return best


# ------------------------------------------------------------------
# LP-paper fit and the scaled effort prediction
# ------------------------------------------------------------------

def least_squares(xs, ys):
    """a and b of y = a + b x by least squares."""
    if len(set(xs)) < 2 or len(xs) != len(ys):
        raise StepsError("a straight line needs two sizes")
    n = len(xs)
    mean_x, mean_y = math.fsum(xs) / n, math.fsum(ys) / n
    sxx = math.fsum((x - mean_x) ** 2 for x in xs)
    sxy = math.fsum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys))
    b = sxy / sxx
    return mean_y - b * mean_x, b


def rms(values):
    values = list(values)
    return math.sqrt(math.fsum(v * v for v in values) / len(values)) if values else float("nan")


def conducting_width(tree, values):
    """Width of the devices of a network that conduct at these values, series widths
    combined as conductances and parallel ones added; 0 where it does not conduct."""
    if tree is None:
        return 0.0
    if isinstance(tree, Transistor):
        return tree.width if values[tree.gate] == (1 if tree.kind == "n" else 0) else 0.0
    parts = [conducting_width(part, values) for part in tree.parts]
    if tree.op == "parallel":
        return math.fsum(parts)
    if not all(parts):
        return 0.0
    return 1.0 / math.fsum(1.0 / part for part in parts)


def output_width(logic, pin, side, output, sense, edge):
    """Effective width of the output stage's network that drives this edge, in the state
    after the edge: its conducting devices, series widths combined as conductances
    (architecture, section 5) and parallel branches added, because the duplicated stacks of
    a larger size conduct together (a21oi_2 has two A1-A2 stacks)."""
    rising = effort.input_edge(sense, edge) == "rise"
    values = evaluate(logic.cell, logic.stages, {**dict(side), pin: 1 if rising else 0})
    stage = find_output(logic.stages, output)
    width = conducting_width(stage.pullup.tree if edge == "rise" else stage.pulldown.tree,
                             values)
    if not width > 0:
        raise StepsError(f"{logic.cell.name}: the {edge} network of {output} does not conduct "
                         f"after {pin} {'rises' if rising else 'falls'} with {dict(side)}")
    return width


def slowest(member, output, indices, edge, load):
    return max(member.value("delay", output, index, edge, load) for index in indices)


def lp_points(family, members, sets, fits, tau, s_ref):
    """Per group, edge and family load: the delay of each size (slowest state), the
    least-squares line, and the written member's effort prediction scaled to each size."""
    written = members[family.written]
    logic = written.logic
    points = []
    for group in logic.groups:
        indices = [index for index, state in enumerate(plan.all_states(logic, group.output))
                   if state.pin == group.pin and state.sense == group.sense]
        for edge in ("rise", "fall"):
            for fraction, load in zip(FRACTIONS, sets["family"][group.output]):
                delays = [slowest(members[name], group.output, indices, edge, load)
                          for name in family.members]
                a, b = least_squares(family.sizes, delays)
                predicted = []
                for name in family.members:
                    predicted.append(scaled_prediction(
                        written, members[name], group, indices, edge, load, fits, tau, s_ref))
                points.append(dict(family=family.name, pin=group.pin, output=group.output,
                                   sense=group.sense, edge=edge, fraction=fraction, load=load,
                                   sizes=list(family.sizes), delays=delays, a=a, b=b,
                                   predicted=predicted))
    return points


def scaled_prediction(written, member, group, indices, edge, load, fits, tau, s_ref):
    """The written member's full model of the group's slowest predicted state at h', or
    None where h' lies outside that fit's domain or the fit missed."""
    best = None
    for index in indices:
        state = plan.all_states(written.logic, group.output)[index]
        side = tuple(sorted(state.side.items()))
        fit = fits.get((written.name, group.pin, group.output, index, edge))
        if fit is None or fit["status"] != "pass":
            return None
        h = load / (fit["c_in_ff"] * 1e-15)
        ratio = (output_width(written.logic, group.pin, side, group.output, group.sense, edge)
                 / output_width(member.logic, group.pin, side, group.output, group.sense, edge))
        scaled = h * ratio
        if not fit["h_min"] <= scaled <= fit["h_max"]:
            return None
        delay = 1e-12 * (tau * (fit["g_full"] * scaled + fit["p_full"])
                         + (fit["lambda_ps"] / (scaled + fit["h0"]) if fit["lambda_ps"] else 0.0))
        best = delay if best is None else max(best, delay)
    return best


# ------------------------------------------------------------------
# Run
# ------------------------------------------------------------------

@dataclass
class CornerSteps:
    corner: object
    families: list
    rows: list
    points: list
    tau: float
    s_ref: float
    seconds: dict
    family_sets: dict = field(default_factory=dict)


def effort_reference(config, corner):
    """tau and s_ref in ps, and the effort fits by (cell, pin, output, state, edge)."""
    try:
        reference, rows = effort.read_result(effort.result_path(config, corner))
    except effort.EffortError as error:
        raise StepsError(f"{error}; the sweep runs at s_ref, so run pesad effort at "
                         f"{corner.name} first") from None
    fits = {(row["cell"], row["pin"], row["output"], row["state"], row["edge"]): row
            for row in rows}
    return reference["tau_ps"], reference["s_ref_ps"], fits


def load_members(config, families):
    """Netlist and logic of every member; a missing netlist or a family whose members'
    arcs differ stops the run before any simulation."""
    cells = {}
    for family in families:
        for name in family.members:
            if name not in cells:
                cell = plan.cell_netlist(config, name)
                cells[name] = (cell, characterise.analyse(cell))
        check_family(family, {name: cells[name][1] for name in family.members})
    return cells


def run(config, workers, stream=None):
    """Probe and sweep every family member at each configured corner; returns the corner
    results and the failures, and writes build/steps/CORNER.csv."""
    stream = stream or sys.stderr
    started = time.monotonic()
    families = read_families(config.path, config.steps, config.run_cells)
    names = list(dict.fromkeys(name for family in families for name in family.members))
    swept = replace(config, cells=names)
    cells = load_members(swept, families)
    cache = config.build / "cache"
    references = {corner.name: effort_reference(config, corner) for corner in config.corners}
    probes, ran, failures = characterise.run_phases(swept, cells, workers, cache, [],
                                                    title="probes", stream=stream)

    jobs, plans = [], {}

    def job_for(corner, name, output, index, loads, slew, scale=1.0):
        cell, logic = cells[name]
        job = steps_job(swept, corner, cell, logic, probes[(corner.name, name)], output, index,
                        loads, slew, stop_scale=scale)
        if scale == 1.0:
            job.rerun = lambda: job_for(corner, name, output, index, loads, slew, 2.0)
        return job

    for corner in config.corners:
        tau, s_ref, _ = references[corner.name]
        for family in families:
            if not all((corner.name, name) in probes for name in family.members):
                continue
            limits = {name: probes[(corner.name, name)].limits for name in family.members}
            runs, sets = family_loads(family, limits)
            plans[(corner.name, family.name)] = runs, sets
            for name in family.members:
                logic = cells[name][1]
                for output in logic.outputs:
                    for index, _ in enumerate(plan.all_states(logic, output)):
                        jobs.append(job_for(corner, name, output, index, runs[name][output],
                                            s_ref * 1e-12))
    ran += spice.run_pool(jobs, workers, cache=cache, title="steps", stream=stream)

    results = []
    with spice.signals_held():
        for corner in config.corners:
            tau, s_ref, fits = references[corner.name]
            rows, points, seconds, done, family_sets = [], [], {}, [], {}
            for family in families:
                key = (corner.name, family.name)
                found = [r for r in ran if r.job.corner.name == corner.name
                         and r.job.cell in family.members]
                seconds[family.name] = math.fsum(r.seconds for r in found)
                if key not in plans:
                    continue
                failed = [r for r in found if not r.ok]
                for result in failed:
                    failures.append((result.job.label, result.error, str(result.log)))
                if failed:
                    continue
                members = {}
                runs, sets = plans[key]
                try:
                    for name in family.members:
                        member = Member(name, cells[name][1], probes[(corner.name, name)],
                                        runs[name])
                        read_member([r for r in found if r.job.cell == name
                                     and r.job.kind == "steps"], member)
                        members[name] = member
                    rows += mark_sign_changes(step_rows(corner, family, members, sets))
                    points += lp_points(family, members, sets, fits, tau, s_ref * 1e-12)
                    family_sets[family.name] = sets["family"]
                    done.append(family)
                except (StepsError, tables.TableError, effort.EffortError, KeyError) as error:
                    failures.append((f"{corner.name}/{family.name}/steps", str(error), ""))
            path = config.build / "steps" / f"{corner.name}.csv"
            if rows:
                liberty.write_atomic(path, csv_text(rows))
            elif path.exists():
                path.unlink()
            results.append(CornerSteps(corner, done, rows, points, tau, s_ref, seconds,
                                       family_sets))
        characterise.record_cost(config, ran, time.monotonic() - started, workers,
                                 "steps_cost.json")
        for label, error, log in failures:
            shown = f" (log {log})" if log else ""
            stream.write(f"pesad: failed {label}: {error}{shown}\n")
    return results, failures


# ------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------

EXTRAPOLATED = ("The device models are characterised down to -40 C, so every figure of "
                "{corner} extrapolates them.")


def corner_heading(number, corner):
    """A corner's section heading, with the extrapolation statement below -40 C."""
    lines = ["", f"## {number} {corner.name}", ""]
    if corner.temp < -40:
        lines += [EXTRAPOLATED.format(corner=corner.name), ""]
    return lines


def stamp():
    return datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


def steps_text(results, command, costs=None):
    lines = ["# Delay and power steps between drive strengths",
             "",
             f"Generated by `{command}` (pesad {__version__}) on {stamp()}. Every figure comes "
             f"from that run's ngspice jobs, and every point is in build/steps/CORNER.csv. "
             f"Regenerate it rather than editing it.",
             "",
             "Each pair of neighbouring sizes runs every arc state and output edge at s_ref, at "
             "1/8, 1/4, 1/2 and 1 times the smaller member's load limit (architecture, section "
             "12). A step is the larger member's figure less the smaller member's at the same "
             "load: the delay step, and the power step as the change in internal energy per "
             "transition, in mean leakage, and in the related pin's C_in V squared. The "
             "sign-change load is where the delay step crosses zero, interpolated between "
             "loads."]
    for number, result in enumerate(results, 1):
        corner = result.corner
        lines += corner_heading(number, corner)
        lines += [f"tau is {result.tau:.4g} ps and s_ref {result.s_ref:.4g} ps at this corner. "
                  f"The table below gives, per pair, the largest delay step and energy step "
                  f"over its arc states, edges and loads (a negative delay step is the larger "
                  f"member's gain), the leakage step, the largest C_in V squared step over its "
                  f"pins, and how many arc states and edges change the sign of their delay "
                  f"step within the pair's loads, with the range of those loads.",
                  "",
                  "| Family | Pair | Points | Largest delay step (ps) | at | Largest energy "
                  "step (fJ) | Leakage step (nW) | C_in V2 step (fJ) | Sign changes | at loads "
                  "(fF) |",
                  "|---|---|---|---|---|---|---|---|---|---|"]
        for family in result.families:
            for smaller, larger in family.pairs():
                rows = [row for row in result.rows if row["smaller"] == smaller
                        and row["larger"] == larger]
                if not rows:
                    continue
                delay = largest(rows, lambda row: row["delay_larger"] - row["delay_smaller"])
                energy = largest(rows, lambda row: row["energy_larger"] - row["energy_smaller"])
                cin = largest(rows, lambda row: row["cin_step"])
                changes = {}
                for row in rows:
                    if row["sign_change"] is not None:
                        changes[(row["output"], row["state"], row["edge"])] = row["sign_change"]
                where = (f"{delay['pin']} to {delay['output']} s{delay['state']} "
                         f"{delay['edge']}, {delay['load'] * 1e15:.3g} fF")
                span = (f"{min(changes.values()) * 1e15:.3g} to "
                        f"{max(changes.values()) * 1e15:.3g}" if changes else "-")
                states = len({(row["output"], row["state"], row["edge"]) for row in rows})
                lines.append(
                    f"| {family.name} | {short(smaller)} to {short(larger)} | {states} | "
                    f"{(delay['delay_larger'] - delay['delay_smaller']) * 1e12:+.2f} | {where} "
                    f"| {(energy['energy_larger'] - energy['energy_smaller']) * 1e15:+.3f} | "
                    f"{rows[0]['leakage_step'] * 1e9:+.4g} | {cin['cin_step'] * 1e15:+.3f} | "
                    f"{len(changes)} of {states} | {span} |")
        if costs is not None:
            lines += ["", "The sweep's seconds of one core per family at this corner, probes "
                      "of the members included, are given below.", "",
                      "| Family | Seconds |", "|---|---|"]
            for family, seconds in result.seconds.items():
                lines.append(f"| {family} | {seconds:.0f} |")
    return "\n".join(lines) + "\n"


def short(name):
    return name.removeprefix("sky130_fd_sc_hd__")


def lp_errors(points):
    """Relative errors of the least-squares line and of the scaled prediction, and the
    points that the written member's domain leaves out."""
    fit, scaled, outside = [], [], 0
    for point in points:
        for x, delay, predicted in zip(point["sizes"], point["delays"], point["predicted"]):
            fit.append(100 * (point["a"] + point["b"] * x - delay) / delay)
            if predicted is None:
                outside += 1
            else:
                scaled.append(100 * (predicted - delay) / delay)
    return fit, scaled, outside


def worst(values):
    """The value of the largest magnitude; the first of equal ones."""
    return largest(values, lambda value: value) if values else None


def lp_text(results, command):
    lines = ["# LP-paper fit of delay against gate size",
             "",
             f"Generated by `{command}` (pesad {__version__}) on {stamp()}, from the family "
             f"set of the steps sweep. Regenerate it rather than editing it.",
             "",
             "The LP-sizing paper (section 2.1) states that least-squares fits of delay against "
             "gate size were 20 % inaccurate for its library. For each arc group and output "
             "edge, at each load of the family set (1/8, 1/4, 1/2 and 1 times the smallest "
             "member's load limit, at s_ref), the delay of the group's slowest state is fitted "
             "as a + b x over the drive strengths x by least squares. Beside it stands the "
             "logical-effort prediction of the family's written member, its full model at "
             "h' = h times the written member's effective output-stage width over the size's "
             "(architecture, section 12); a point whose h' lies outside the written member's "
             "domain is counted as outside and not predicted. This is a comparison and gates "
             "nothing."]
    for number, result in enumerate(results, 1):
        corner = result.corner
        lines += corner_heading(number, corner)
        lines += ["Each family's set of loads, run by every member, is given below in fF "
                  "per output.",
                  "",
                  "| Family | Output | Family-set loads (fF) |",
                  "|---|---|---|"]
        for family in result.families:
            for output, loads in result.family_sets.get(family.name, {}).items():
                lines.append(f"| {family.name} | {output} | "
                             + ", ".join(f"{load * 1e15:.3g}" for load in loads) + " |")
        lines += ["",
                  "The errors below are (model - ngspice) / ngspice in %, per family and in "
                  "total.",
                  "",
                  "| Family | Points | Fit largest | Fit RMS | Paper | Scaled effort points | "
                  "Scaled largest | Scaled RMS | Outside the domain |",
                  "|---|---|---|---|---|---|---|---|---|"]
        every = ([], [], 0, 0)
        for family in result.families:
            points = [point for point in result.points if point["family"] == family.name]
            fit, scaled, outside = lp_errors(points)
            lines.append(row_text(family.name, fit, scaled, outside))
            every = (every[0] + fit, every[1] + scaled, every[2] + outside, 0)
        lines.append(row_text("all", every[0], every[1], every[2]))
    return "\n".join(lines) + "\n"


def row_text(name, fit, scaled, outside):
    largest_fit = worst(fit)
    largest_scaled = worst(scaled)
    return (f"| {name} | {len(fit)} | "
            f"{'-' if largest_fit is None else f'{largest_fit:+.1f}'} | {rms(fit):.1f} | 20 | "
            f"{len(scaled)} | {'-' if largest_scaled is None else f'{largest_scaled:+.1f}'} | "
            f"{rms(scaled):.1f} | {outside} |")
