# ------------------------------------------------------------------
# characterise.py   probe and main phases to Liberty and Verilog
# ------------------------------------------------------------------

import hashlib
import json
import sys
import time
from dataclasses import asdict
from types import SimpleNamespace

from pesad import __version__, liberty, plan, refine, spice, tables
from pesad.logic import analyse

REFERENCE_CORNER = "tt_025C_1v80"
TABLE_UNITS = dict(time="s", capacitance="F", energy="J", power="W")


def load_cells(config, names=None):
    """Netlist and logic of every named cell; bad input stops the run."""
    cells = {}
    for name in config.cells if names is None else names:
        cell = plan.cell_netlist(config, name)
        cells[name] = (cell, analyse(cell))
    return cells


def states_by_output(logic):
    return {output: plan.all_states(logic, output) for output in logic.outputs}


def extrapolation_note(corner):
    if corner.temp < -40:
        return ("\n   The device models are characterised down to -40 C, so this corner "
                "extrapolates them.")
    return ""


def run_phases(config, cells, workers, cache, variants, title="", stream=None):
    """Probe every cell and corner, then each main variant (phase, grid) on its probe."""
    probes = {}
    failures = []

    def probe_for(corner, name, scale=1.0):
        cell, logic = cells[name]
        job = plan.probe_job(config, corner, cell, logic, stop_scale=scale,
                             leakage_reltol=None if scale == 1.0 else plan.LEAKAGE_RERUN_RELTOL)
        if scale == 1.0:
            job.rerun = lambda: probe_for(corner, name, 2.0)
        return job

    def main_for(corner, name, probe, part, kind, grid, scale=1.0):
        cell, logic = cells[name]
        job = plan.main_job(config, corner, cell, logic, probe, part, stop_scale=scale,
                            grid=grid, kind=kind)
        if scale == 1.0:
            job.rerun = lambda: main_for(corner, name, probe, part, kind, grid, 2.0)
        return job

    def follow(result):
        job = result.job
        if not result.ok:
            failures.append((job.label, result.error, str(result.log)))
            return []
        if job.phase != "probe":
            return []
        # a bad probe or window fails this cell and corner, never the run
        try:
            probe = tables.read_probe(job, result.values, config.grid)
            logic = cells[job.cell][1]
            mains = [main_for(job.corner, job.cell, probe, part, kind, grid)
                     for kind, grid in variants for part in plan.main_parts(logic, grid)]
        except (tables.TableError, KeyError) as error:
            failures.append((job.label, str(error), str(result.log)))
            return []
        probes[(job.corner.name, job.cell)] = probe
        return mains

    jobs = [probe_for(corner, name) for corner in config.corners for name in config.cells]
    results = spice.run_pool(jobs, workers, cache=cache, follow=follow, title=title,
                             stream=stream)
    return probes, results, failures


def run(config, workers, use_cache=True, stream=None):
    """Simulate the selected cells and corners, then write each corner's outputs as one set.

    The Liberty of a simulated corner holds every [run] cell, those left out of the
    simulation taken from their tables where these are current.
    """
    started = time.monotonic()
    stream = stream or sys.stderr
    cells = load_cells(config, config.run_cells)
    plan.check_left_out(config, {name: logic for name, (_, logic) in cells.items()})
    cache = config.build / "cache" if use_cache else None
    probes, results, failures = run_phases(config, cells, workers, cache,
                                           [("main", config.grid)])
    mains = merged_mains(config, cells, results, "main", config.grid, failures)
    refined, added, records = refine_pass(config, cells, probes, mains, workers, cache,
                                          failures, stream)
    results += added
    with spice.signals_held():
        written = write_outputs(config, cells, probes, mains, refined, failures, stream)
        write_records(config, records)
        record_cost(config, results, time.monotonic() - started, workers)
        report_failures(config, failures, stream)
    return written, failures


# ------------------------------------------------------------------
# Refinement
# ------------------------------------------------------------------

TABLE_NAMES = (("cell_rise", "delay", "rise"), ("rise_transition", "transition", "rise"),
               ("cell_fall", "delay", "fall"), ("fall_transition", "transition", "fall"))


def state_index(logic, table):
    """Index of a per-state table's arc state among its output's states."""
    for index, state in enumerate(plan.all_states(logic, table.output)):
        if (state.pin, state.sense, dict(state.side)) == (table.pin, table.sense, table.side):
            return index
    raise tables.TableError(f"{table.pin} to {table.output} with {table.side} is no arc state")


def group_members(per_state, group):
    return [table for table in per_state if table.output == group.output
            and table.pin == group.pin and table.sense == group.sense]


def refine_plan(config, corner, name, logic, probe, main):
    """Added points of each timing group of one cell at one corner: the estimates, and
    {(output, state index): (slews, loads, points)} for the states whose group gains any."""
    per_state = tables.read_main(main.job, main.values, states_by_output(logic), probe, logic)
    base_slews = main.job.layout["slews"]
    records, wanted = [], {}
    for group in logic.groups:
        members = group_members(per_state, group)
        loads = main.job.layout["loads"][group.output]
        reduced = tables.reduce_states(members)
        named = {title: getattr(reduced, kind)[edge] for title, kind, edge in TABLE_NAMES}
        slews_added, loads_added, estimates = refine.added_points(named, base_slews, loads)
        slews = refine.merged_axis(base_slews, slews_added)
        loads_all = refine.merged_axis(loads, loads_added)
        for estimate in estimates:
            records.append(dict(cell=name, pin=group.pin, output=group.output,
                                sense=group.sense, table=estimate.table, axis=estimate.axis,
                                low=estimate.low, high=estimate.high, line=estimate.line,
                                error=estimate.error, value=estimate.value,
                                allowed=estimate.allowed, ratio=estimate.ratio,
                                added=estimate.middle in (slews_added if estimate.axis == "slew"
                                                          else loads_added)))
        if not slews_added and not loads_added:
            continue
        points = [(i, j) for i, slew in enumerate(slews) for j, load in enumerate(loads_all)
                  if slew in slews_added or load in loads_added]
        for table in members:
            wanted[(group.output, state_index(logic, table))] = (slews, loads_all, points)
    return records, wanted


def refine_pass(config, cells, probes, mains, workers, cache, failures, stream):
    """Second main pass: the points that each timing group's curvature asks for.

    Returns the refined per-state tables {(corner, cell): {(output, index): StateTable}},
    the results of the pass and the estimates of each corner. A cell whose added points
    fail is left out of its corner, as a failed main job leaves it.
    """
    plans, jobs = {}, []

    def refine_for(corner, name, output, index, axes, scale=1.0):
        cell, logic = cells[name]
        slews, loads, points = axes
        job = plan.refine_job(config, corner, cell, logic, probes[(corner.name, name)], output,
                              index, slews, loads, points, stop_scale=scale)
        if scale == 1.0:
            job.rerun = lambda: refine_for(corner, name, output, index, axes, 2.0)
        return job

    records = {}
    for (corner_name, name), main in mains.items():
        logic = cells[name][1]
        try:
            found, wanted = refine_plan(config, main.job.corner, name, logic,
                                        probes[(corner_name, name)], main)
        except (tables.TableError, refine.RefineError, KeyError) as error:
            failures.append((main.job.label, f"refinement: {error}", str(main.log)))
            continue
        records.setdefault(corner_name, []).extend(found)
        plans[(corner_name, name)] = wanted
        jobs += [refine_for(main.job.corner, name, output, index, axes)
                 for (output, index), axes in wanted.items()]

    results = spice.run_pool(jobs, workers, cache=cache, title="refine",
                             stream=stream) if jobs else []

    refined = {}
    for key, wanted in plans.items():
        corner_name, name = key
        done = [result for result in results
                if (result.job.corner.name, result.job.cell) == key]
        main = mains[key]
        if not all(result.ok for result in done):
            for result in done:
                if not result.ok:
                    failures.append((result.job.label, result.error, str(result.log)))
            del mains[key]
            continue
        try:
            refined[key] = refined_states(cells[name][1], probes[key], main, done, wanted)
        except (tables.TableError, refine.RefineError, KeyError) as error:
            failures.append((main.job.label, f"refinement: {error}", str(main.log)))
            del mains[key]
            continue
    for corner in config.corners:
        states = sum(len(wanted) for (corner_name, _), wanted in plans.items()
                     if corner_name == corner.name)
        if (corner.name, ) in {key[:1] for key in plans}:
            stream.write(f"pesad: {corner.name}: the curvature refinement adds points to "
                         f"{states} arc states\n")
    return refined, results, records


def write_records(config, records):
    """Every estimate and added point of a corner's refinement, for reports/kit.md."""
    for corner in config.corners:
        path = config.build / "refine" / f"{corner.name}.json"
        if corner.name in records:
            liberty.write_atomic(path, json.dumps(records[corner.name], indent=1))
        else:
            remove(path)


def refined_states(logic, probe, main, done, wanted):
    """Per-state tables on the refined axes, from the main grid and the added points."""
    states = states_by_output(logic)
    found = {}
    for (output, index), (slews, loads, points) in wanted.items():
        base_slews = main.job.layout["slews"]
        base_loads = main.job.layout["loads"][output]
        layout = dict(points={}, loads={output: list(loads)}, slews=list(slews),
                      inputs=main.job.layout["inputs"])
        values = {}
        for key, where in main.job.layout["points"].items():
            if where["output"] != output or where["state"] != index:
                continue
            layout["points"][key] = dict(where, slew=slews.index(base_slews[where["slew"]]),
                                         load=loads.index(base_loads[where["load"]]))
            values.update({name: main.values[name] for name in plan.arc_values(key)})
        (result,) = [item for item in done if item.job.phase == f"refine/{output}/s{index}"]
        layout["points"].update(result.job.layout["points"])
        values.update(result.values)
        if len(layout["points"]) != len(slews) * len(loads):
            raise tables.TableError(f"{result.job.label}: {len(layout['points'])} of "
                                    f"{len(slews) * len(loads)} points on the refined axes")
        job = plan.Job(cell=main.job.cell, corner=main.job.corner, phase=result.job.phase,
                       deck="", expected=list(values), folder=result.job.folder,
                       models=main.job.models, layout=layout)
        (table,) = tables.read_main(job, values, states, probe, logic)
        table.slews, table.loads = list(slews), list(loads)
        found[(output, index)] = table
    return found


def write_outputs(config, cells, probes, mains, refined, failures, stream):
    """Tables and Liberty of each simulated corner, then the Verilog of every written cell."""
    areas = cell_areas(config, cells)
    written = {}
    removed = []
    for corner in config.corners:
        entries = []
        for name in config.run_cells:
            cell, logic = cells[name]
            if name not in config.cells:
                entry, reason = saved_entry(config, corner, name, cell, logic, areas)
                if entry is None:
                    # a configured cell missing from the library fails the run like a job
                    failures.append((f"{corner.name}/{name}",
                                     f"left out of the Liberty of {corner.name}: {reason}, "
                                     f"and `pesad characterise --cell {name}` simulates it", ""))
                else:
                    entries.append(entry)
                continue

            result = mains.get((corner.name, name))
            if result is None:
                continue
            probe = probes[(corner.name, name)]
            layout = result.job.layout
            try:
                per_state = tables.read_main(result.job, result.values, states_by_output(logic),
                                             probe, logic)
                finer = refined.get((corner.name, name), {})
                per_state = [finer.get((table.output, state_index(logic, table)), table)
                             for table in per_state]
                entry = cell_entry(config, name, logic, probe, per_state, layout["loads"],
                                   layout["slews"], areas, config.left_out_of(corner.name, name))
            except (tables.TableError, KeyError) as error:
                failures.append((result.job.label, str(error), str(result.log)))
                continue
            save_states(config, corner, name, per_state, probe, layout,
                        tables_stamp(config, corner, cell, logic))
            entries.append(entry)

        path = library_path(config, corner)
        if entries:
            text = liberty.library_text(corner, entries, config.grid.points,
                                        config.grid.max_transition, __version__,
                                        extrapolation_note(corner))
            liberty.write_atomic(path, text)
            written[corner.name] = entries
            for entry in entries:
                for pin, output, edge in entry["left_out"]:
                    stream.write(f"pesad: {corner.name}: {entry['name']} {pin} to {output} "
                                 f"{edge} left out of the Liberty, as [[left_out]] of "
                                 f"{config.path.name} lists it\n")
        elif remove(path):
            removed.append((path, f"no cell written at {corner.name}"))

        # tables of cells left out of this simulation stay, current or not
        kept = [entry["name"] for entry in entries]
        kept += [name for name in config.run_cells if name not in config.cells]
        removed += stale_tables(config, corner, kept)

    removed += write_verilog(config, cells, written, areas)
    for path, reason in removed:
        stream.write(f"pesad: removed {path}: {reason}\n")
    return written


def merged_mains(config, cells, results, kind, grid, failures):
    """The main phase of each cell and corner, its parts merged, where every part finished."""
    parts = {}
    for result in results:
        if result.job.kind == kind:
            parts.setdefault((result.job.corner.name, result.job.cell), []).append(result)
    merged = {}
    for key, found in parts.items():
        if not all(result.ok for result in found):
            continue
        try:
            job, values = plan.merge_main([(result.job, result.values) for result in found],
                                          cells[key[1]][1], grid)
        except plan.PlanError as error:
            failures.append((found[0].job.label, str(error), str(found[0].log)))
            continue
        merged[key] = spice.Result(job=job, values=values, ok=True,
                                   seconds=sum(result.seconds for result in found),
                                   log=job.folder)
    return merged


def library_path(config, corner):
    return config.build / "lib" / corner.name / f"pesad_{corner.name}.lib"


def tables_path(config, corner, name):
    return config.build / "tables" / corner.name / f"{name}.json"


def verilog_path(config, name):
    return config.build / "verilog" / f"{name}.v"


def remove(path):
    if path.exists():
        path.unlink()
        return True
    return False


def stale_tables(config, corner, names):
    """Remove the corner's tables of every cell that its new Liberty does not hold."""
    removed = []
    for path in sorted((config.build / "tables" / corner.name).glob("*.json")):
        if path.stem not in names and remove(path):
            removed.append((path, f"not in the Liberty of {corner.name}"))
    return removed


def write_verilog(config, cells, written, areas):
    """Verilog of each written cell, delays from the reference corner, else the first written.

    A corner simulated in this run gives its new entries, any other [run] corner the
    entries of its current tables. A cell that fails here, or that this run leaves out,
    keeps the Verilog of an earlier run while its tables stand at another corner, because
    signoff reads that Verilog at every corner. Returns the Verilog files removed.
    """
    order = [corner for corner in config.run_corners if corner.name == REFERENCE_CORNER]
    order += [corner for corner in config.run_corners + config.corners if corner not in order]
    earlier = [path.stem for path in sorted((config.build / "verilog").glob("*.v"))]
    removed = []
    for name in dict.fromkeys(list(config.run_cells) + earlier):
        path = verilog_path(config, name)
        entry = None
        for corner in order if name in config.run_cells else []:
            if corner in config.corners:
                entry = next((item for item in written.get(corner.name, [])
                              if item["name"] == name), None)
            else:
                cell, logic = cells[name]
                entry, _ = saved_entry(config, corner, name, cell, logic, areas)
            if entry is not None:
                break

        if entry is not None:
            logic = cells[name][1]
            delays = liberty.specify_delays(entry, config.grid.points)
            text = liberty.verilog_text(name, logic.inputs, logic.functions, __version__, delays)
            if not path.is_file() or path.read_text() != text:
                liberty.write_atomic(path, text)
        elif not list((config.build / "tables").glob(f"*/{name}.json")) and remove(path):
            removed.append((path, "cell written at no corner"))
    return removed


def cell_areas(config, cells):
    """Area of each cell: the kit LEF's, or the configured one of a re-sized cell, with the
    note that its Liberty entry carries."""
    kit_areas = liberty.lef_areas(config.lef)
    areas = {}
    for name, (cell, _) in cells.items():
        sized = cell.resized
        if sized is None:
            if name in kit_areas:
                areas[name] = (kit_areas[name], None)
            continue
        areas[name] = (sized.area, f"re-sized from {sized.origin} ({sized.reason}), area from "
                                   f"{sized.source}")
    return areas


def cell_entry(config, name, logic, probe, per_state, loads, slews, areas, left_out=()):
    """Liberty entry of a cell from its per-state tables and its probe figures.

    left_out holds the (pin, output, edge) whose delay and transition tables the Liberty
    leaves out at this corner; the entry keeps them for the Verilog's delays.
    """
    if name not in areas:
        raise tables.TableError(f"{name}: no MACRO in {config.lef}")
    area, note = areas[name]

    outputs = []
    for output in logic.outputs:
        groups = []
        for group in (g for g in logic.groups if g.output == output):
            groups.append(tables.reduce_states(group_members(per_state, group)))

        # internal energy per arc group, because the share of a two-output cell differs by state
        energy = []
        for group in (g for g in logic.groups if g.output == output):
            members = group_members(per_state, group)
            when = None if group.condition == "1" else group.condition
            energy.append(dict(pin=group.pin, when=when, table=tables.mean_energy(members),
                               slews=members[0].slews, loads=members[0].loads))
        outputs.append(dict(name=output, function=logic.functions[output],
                            limit=probe.limits[output], loads=loads[output], slews=slews,
                            groups=groups, energy=energy))

    inputs = [dict(name=pin, rise=probe.capacitance[pin]["rise"],
                   fall=probe.capacitance[pin]["fall"], energy=probe.pin_energy.get(pin),
                   slews=config.grid.power_slews()) for pin in logic.inputs]
    entry = dict(name=name, area=area, leakage=probe.leakage, inputs=inputs,
                 outputs=outputs, max_transition=config.grid.max_transition, note=note,
                 left_out=list(left_out))
    return entry


def tables_stamp(config, corner, cell, logic):
    """Hash of what a cell's tables at a corner follow from.

    The probe deck carries the netlist and the corner, and its cache key the models, the
    start-up settings and both versions. The main decks follow from the probe's results
    and the grid.
    """
    job = plan.probe_job(config, corner, cell, logic)
    digest = hashlib.sha256()
    refinement = (refine.REFINE_FRACTION, refine.REFINE_FLOOR, refine.MAX_ADDED)
    for part in (spice.cache_key(job.deck), repr(config.grid), repr(refinement)):
        digest.update(part.encode())
        digest.update(b"\0")
    return digest.hexdigest()


def saved_entry(config, corner, name, cell, logic, areas):
    """Liberty entry from the cell's current tables, else None with the reason."""
    path = tables_path(config, corner, name)
    if not path.is_file():
        return None, f"it has no tables at {corner.name}"
    try:
        data = json.loads(path.read_text())
        stamp = data["stamp"]
    except (OSError, ValueError, KeyError, TypeError):
        return None, f"its tables {path} are unreadable"
    if stamp != tables_stamp(config, corner, cell, logic):
        return None, (f"its tables at {corner.name} were made from another netlist, other "
                      f"settings or another version")
    try:
        per_state = [tables.StateTable(**state) for state in data["states"]]
        probe = SimpleNamespace(limits=data["limits"], capacitance=data["capacitance"],
                                leakage=data["leakage"], pin_energy=data["pin_energy"])
        return cell_entry(config, name, logic, probe, per_state, data["loads"], data["slews"],
                          areas, config.left_out_of(corner.name, name)), None
    except (KeyError, TypeError, AttributeError, tables.TableError):
        return None, f"its tables {path} are unreadable"


def save_states(config, corner, name, per_state, probe, layout, stamp):
    data = dict(cell=name, corner=corner.name, units=TABLE_UNITS, stamp=stamp,
                limits=probe.limits, confirm=probe.confirm, capacitance=probe.capacitance,
                leakage=probe.leakage, pin_energy=probe.pin_energy, slews=layout["slews"],
                loads=layout["loads"], states=[asdict(table) for table in per_state])
    liberty.write_atomic(tables_path(config, corner, name), json.dumps(data, indent=1))


def record_cost(config, results, wall, workers, name="cost.json"):
    rows = [dict(job=r.job.label, seconds=r.seconds, runs=r.runs, cached=r.cached, ok=r.ok,
                 transients=r.job.deck.count("\ntran "), points=len(r.job.expected))
            for r in results]
    data = dict(wall_seconds=wall, workers=workers, jobs=rows)
    liberty.write_atomic(config.build / "runs" / name, json.dumps(data, indent=1))


def report_failures(config, failures, stream):
    path = config.build / "runs" / "failed.txt"
    if not failures:
        if path.exists():
            path.unlink()
        return
    lines = [f"{label}: {error}" + (f" (log {log})" if log else "")
             for label, error, log in failures]
    liberty.write_atomic(path, "\n".join(lines) + "\n")
    for line in lines:
        stream.write(f"pesad: failed {line}\n")
