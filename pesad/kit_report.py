# ------------------------------------------------------------------
# kit_report.py   the kit study: medians against the kit, refinement
# ------------------------------------------------------------------

import csv
import json
import math
import re
import statistics
import subprocess
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

from pesad import __version__, characterise, liberty, refine, tables

# signoff's median bound against the kit's tables, extracted netlists (architecture, 11.1)
MEDIAN_BOUND = 10.0

BETWEEN = re.compile(r"^(?P<cell>[^/]+)/(?P<corner>[^/]+)/(?P<kind>delay|slew)/"
                     r"(?P<pin>[^-/]+)-(?P<output>[^~/]+)(?:~(?P<sense>pos|neg))?/"
                     r"(?P<edge>rise|fall)/between$")
POINT = re.compile(r"at slew (?P<slew>[\d.]+) ps .*?, load (?P<load>[\d.]+) fF")
MEDIAN = re.compile(r"^(?P<median>[\d.]+) % \(at most [\d.]+\), the median of (?P<entries>\d+) "
                    r"entries(?:; (?P<cell>\S+) is furthest)?")
SENSES = {"pos": "positive_unate", "neg": "negative_unate"}


class KitReportError(Exception):
    pass


@dataclass
class Study:
    """One characterisation run and the signoff run that judged it."""
    label: str
    config: object
    signoff: Path

    def report(self):
        path = self.signoff / "report.json"
        if not path.is_file():
            raise KitReportError(f"{path}: signoff report not found; run signoff on "
                                 f"{self.label} first")
        try:
            data = json.loads(path.read_text())
            checks = data["checks"]
        except (ValueError, KeyError, TypeError) as error:
            raise KitReportError(f"{path}: unreadable signoff report ({error})") from None
        return data, checks


# ------------------------------------------------------------------
# Medians against the kit
# ------------------------------------------------------------------

def reference_rows(path):
    """(cell, arc, table, own_ps, kit_ps) of each entry of a signoff reference CSV."""
    if not path.is_file():
        raise KitReportError(f"{path}: reference table not found")
    rows = []
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        wanted = {"cell", "arc", "table", "own_ps", "kit_ps"}
        if not reader.fieldnames or not wanted <= set(reader.fieldnames):
            raise KitReportError(f"{path}: header lacks {sorted(wanted)}")
        for number, row in enumerate(reader, 2):
            try:
                own, kit = float(row["own_ps"]), float(row["kit_ps"])
            except (TypeError, ValueError):
                raise KitReportError(f"{path}:{number}: unreadable figures") from None
            if not (math.isfinite(own) and math.isfinite(kit)) or kit == 0:
                raise KitReportError(f"{path}:{number}: figures {own!r} against {kit!r}")
            rows.append((row["cell"], row["arc"], row["table"], own, kit))
    if not rows:
        raise KitReportError(f"{path}: no entry")
    return rows


def signed_median(rows):
    return 100 * statistics.median((own - kit) / kit for *_, own, kit in rows)


def corner_medians(study):
    """{corner: (median %, entries, furthest cell, signed median %, per-arc signed medians)}."""
    _, checks = study.report()
    reference = checks.get("reference")
    if not isinstance(reference, dict) or not reference.get("items"):
        raise KitReportError(f"{study.signoff}/report.json: no reference check; run signoff "
                             f"with the reference check on {study.label}")
    found = {}
    for item in reference["items"]:
        corner = item["name"].split("/")[0]
        match = MEDIAN.match(item.get("text", ""))
        if not match:
            raise KitReportError(f"{study.signoff}/report.json: reference item {item['name']} "
                                 f"reads '{item.get('text')}'")
        rows = reference_rows(study.signoff / "models" / f"reference.{corner}.csv")
        arcs = {}
        for row in rows:
            arcs.setdefault((row[0], row[1]), []).append(row)
        found[corner] = dict(median=float(match["median"]), entries=int(match["entries"]),
                             furthest=match["cell"] or "-", signed=signed_median(rows),
                             arcs={key: signed_median(group) for key, group in arcs.items()},
                             status=item.get("status", "?"))
    return found


# ------------------------------------------------------------------
# Estimates against signoff's between points
# ------------------------------------------------------------------

def file_groups(path, error=None):
    """{(pin, output, sense): (slews, loads, reduced tables)} of a tables file, each group
    on its written axes."""
    path = Path(path)
    if not path.is_file():
        raise (error or KitReportError)(f"{path}: tables not found")
    data = json.loads(path.read_text())
    groups = {}
    for state in (tables.StateTable(**state) for state in data["states"]):
        groups.setdefault((state.pin, state.output, state.sense), []).append(state)
    found = {}
    for (pin, output, sense), members in groups.items():
        reduced = tables.reduce_states(members)
        found[(pin, output, sense)] = (reduced.slews or data["slews"],
                                       reduced.loads or data["loads"][output], reduced)
    return found


def written_groups(config, corner, name, cache):
    """Reduced tables of each timing group of a cell, on its written axes."""
    key = (str(config.build), corner, name)
    if key not in cache:
        cache[key] = file_groups(characterise.tables_path(config, SimpleCorner(corner), name))
    return cache[key]


@dataclass(frozen=True)
class SimpleCorner:
    name: str


def point_estimate(slews, loads, table, slew, load):
    """Estimated bilinear error at one point, in s, with the table's value there: the
    interval estimates of both axes on the lines around the point, added."""
    i, j = tables.interval(slews, slew), tables.interval(loads, load)
    along_slew = [refine.line_estimates(slews, [row[column] for row in table])[i][0]
                  for column in (j, j + 1)]
    along_load = [refine.line_estimates(loads, table[row])[j][0] for row in (i, i + 1)]
    value = tables.bilinear(slews, loads, table, slew, load)
    return 0.5 * sum(along_slew) + 0.5 * sum(along_load), value


def between_items(study):
    """(cell, corner, kind, pin, output, sense, edge, slew, load, table ps, ngspice ps)."""
    _, checks = study.report()
    arcs = checks.get("arcs")
    if not isinstance(arcs, dict):
        raise KitReportError(f"{study.signoff}/report.json: no arcs check; run signoff with "
                             f"the arcs check on {study.label}")
    found = []
    for item in arcs.get("items", []):
        match = BETWEEN.match(item.get("name", ""))
        if not match:
            continue
        point = POINT.search(item.get("text", ""))
        measured = item.get("ngspice_ps")
        if not point or "table_ps" not in item or not measured:
            raise KitReportError(f"{study.signoff}/report.json: between item {item['name']} "
                                 f"has no point or figures")
        table_ps = float(item["table_ps"])
        values = [float(value) for value in measured]
        # a delay is that of the slowest side state; a slew's state is not named, so the
        # nearest of the states' slews is taken
        reference = (max(values) if match["kind"] == "delay"
                     else min(values, key=lambda value: abs(value - table_ps)))
        found.append((match["cell"], match["corner"], match["kind"], match["pin"],
                      match["output"], SENSES.get(match["sense"]), match["edge"],
                      float(point["slew"]) * 1e-12, float(point["load"]) * 1e-15,
                      table_ps, reference))
    return found


def allowed_ps(reference_ps):
    """signoff's between-point bound: 5 % or 2 ps, whichever is larger."""
    return max(0.05 * abs(reference_ps), 2.0)


def compare_between(study, cache):
    """Each between item with its estimate, as dicts."""
    rows = []
    for (cell, corner, kind, pin, output, sense, edge, slew, load, table_ps,
         ngspice_ps) in between_items(study):
        groups = written_groups(study.config, corner, cell, cache)
        matches = [key for key in groups if key[0] == pin and key[1] == output
                   and (sense is None or key[2] == sense)]
        if len(matches) != 1:
            raise KitReportError(f"{cell} {pin} to {output} at {corner}: {len(matches)} "
                                 f"timing groups match a between item")
        slews, loads, reduced = groups[matches[0]]
        values = (reduced.delay if kind == "delay" else reduced.transition)[edge]
        error, _ = point_estimate(slews, loads, values, slew, load)
        bound = allowed_ps(ngspice_ps)
        rows.append(dict(cell=cell, corner=corner, kind=kind, arc=f"{pin}-{output}",
                         sense=matches[0][2], edge=edge, slew=slew, load=load,
                         error_ps=table_ps - ngspice_ps, estimate_ps=error * 1e12,
                         allowed_ps=bound, measured=(table_ps - ngspice_ps) / bound,
                         estimated=error * 1e12 / bound))
    return rows


# ------------------------------------------------------------------
# Refinement records
# ------------------------------------------------------------------

def refine_records(config, corner):
    path = config.build / "refine" / f"{corner}.json"
    if not path.is_file():
        raise KitReportError(f"{path}: refinement records not found; run pesad characterise")
    try:
        records = json.loads(path.read_text())
        return [record for record in records if isinstance(record, dict)]
    except ValueError as error:
        raise KitReportError(f"{path}: unreadable ({error})") from None


def refined_groups(records):
    """{(cell, pin, output, sense): {axis: sorted added points}} and the group count."""
    groups = {(r["cell"], r["pin"], r["output"], r["sense"]) for r in records}
    added = {}
    for record in records:
        if record["added"]:
            key = (record["cell"], record["pin"], record["output"], record["sense"])
            middle = 0.5 * (record["low"] + record["high"])
            points = added.setdefault(key, {"slew": set(), "load": set()})[record["axis"]]
            points.add(middle)
    return {key: {axis: sorted(points) for axis, points in value.items()}
            for key, value in added.items()}, len(groups)


# ------------------------------------------------------------------
# Text
# ------------------------------------------------------------------

def commit_of(root):
    try:
        result = subprocess.run(["git", "-C", str(root), "rev-parse", "--short", "HEAD"],
                                capture_output=True, text=True, timeout=30)
        changed = subprocess.run(["git", "-C", str(root), "status", "--porcelain",
                                  "--untracked-files=no"], capture_output=True, text=True,
                                 timeout=30)
    except OSError:
        return "an unknown commit"
    if result.returncode != 0:
        return "an unknown commit"
    return result.stdout.strip() + (" with uncommitted changes" if changed.stdout.strip() else "")


def percent(value):
    return f"{value:+.1f}"


def kit_text(ci, study, models, command, root):
    stamp = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    runs = [(ci, "the written corners of CI"), (study, "the kit corners"),
            (models, "the kit corners with the libs.tech/ngspice models")]
    medians = {run.label: corner_medians(run) for run, _ in runs}
    lines = ["# Kit study",
             "",
             f"Generated by `{command}` (pesad {__version__}) on {stamp} at commit "
             f"{commit_of(root)}, from the signoff reports and the pesad builds named in "
             f"section 1. Regenerate it with `make kit-study` rather than editing it.",
             "",
             "## 1 Runs",
             "",
             "Each figure below comes from one of these runs. The signoff report is the one "
             "that `signoff run` left in its folder; its reference check compares the written "
             "tables with the kit's own Liberty of the same corner.",
             "",
             "| Run | pesad configuration | Model set | Build | signoff report | Verdict |",
             "|---|---|---|---|---|---|"]
    for run, what in runs:
        data, _ = run.report()
        lines.append(f"| {what} | {run.config.path.name} | {run.config.model_set} | "
                     f"{shown(run.config.build, root)} | "
                     f"{shown(run.signoff / 'report.json', root)} | "
                     f"{str(data.get('verdict', '?')).split(' ')[0]} |")
    lines += ["",
              "## 2 Median against the kit's tables",
              "",
              f"The median of |pesad - kit| / kit over every delay and transition entry of the "
              f"nine cells, as signoff's reference check gives it against its bound of "
              f"{MEDIAN_BOUND:g} %, with the signed median of (pesad - kit) / kit from the "
              f"same entries (the check's reference CSV).",
              "",
              "| Corner | Model set | Median (%) | Signed median (%) | Entries | Furthest cell "
              "| Within the bound |",
              "|---|---|---|---|---|---|---|"]
    for run, _ in runs:
        for corner, figures in medians[run.label].items():
            within = "yes" if figures["median"] <= MEDIAN_BOUND else "no"
            lines.append(f"| {corner} | {run.config.model_set} | {figures['median']:.2f} | "
                         f"{percent(figures['signed'])} | {figures['entries']} | "
                         f"{figures['furthest']} | {within} |")

    columns = [(run, corner) for run, _ in runs for corner in medians[run.label]]
    arcs = sorted({key for run, corner in columns for key in medians[run.label][corner]["arcs"]})
    lines += ["",
              "## 3 Signed median per arc",
              "",
              "The signed median of (pesad - kit) / kit in % over the delay and transition "
              "entries of each arc, per corner; an arc that the kit's file lacks at a corner "
              "is shown as -.",
              "",
              "| Cell | Arc | " + " | ".join(
                  f"{corner}{' ngspice' if run.config.model_set != 'combined' else ''}"
                  for run, corner in columns) + " |",
              "|---|---|" + "---|" * len(columns)]
    for cell, arc in arcs:
        values = []
        for run, corner in columns:
            value = medians[run.label][corner]["arcs"].get((cell, arc))
            values.append("-" if value is None else percent(value))
        lines.append(f"| {cell.removeprefix('sky130_fd_sc_hd__')} | {arc} | "
                     + " | ".join(values) + " |")

    lines += refinement_lines(ci, study, root)
    lines += between_lines(ci, study)
    return "\n".join(lines) + "\n"


def shown(path, root):
    path = Path(path)
    try:
        return str(path.resolve().relative_to(Path(root).resolve()))
    except ValueError:
        return str(path)


def refinement_lines(ci, study, root):
    lines = ["",
             "## 4 Curvature refinement",
             "",
             "After the main grid, each timing group's four tables are read along both axes. "
             "The bilinear error at an interval's middle is estimated as its width squared "
             "times the second derivative there over 8, and an interval whose estimate exceeds "
             f"{refine.REFINE_FRACTION * 100:g} % of its value or {refine.REFINE_FLOOR * 1e12:g} "
             f"ps, half of signoff's between-point bound, gets a point at its middle, at most "
             f"{refine.MAX_ADDED} an axis (architecture, section 9.1). A grid cell whose error "
             "at its middle, both axes' estimates added on the chosen axes, would still exceed "
             f"{refine.BOUND_FRACTION * 100:g} % or {refine.BOUND_FLOOR * 1e12:g} ps gets a "
             "point beyond that count. The table below counts "
             "the groups and added points per corner; every estimate is kept in "
             "build/refine/CORNER.json of the run's build.",
             "",
             "| Corner | Build | Timing groups | Refined groups | Added slews | Added loads |",
             "|---|---|---|---|---|---|"]
    per_corner = []
    for run in (ci, study):
        for corner in run.config.corners:
            added, count = refined_groups(refine_records(run.config, corner.name))
            per_corner.append((corner.name, run, added))
            slews = sum(len(points["slew"]) for points in added.values())
            loads = sum(len(points["load"]) for points in added.values())
            lines.append(f"| {corner.name} | {shown(run.config.build, root)} | {count} | "
                         f"{len(added)} | {slews} | {loads} |")
    lines += ["",
              "The added points of each refined group are listed below, slews in ps and loads "
              "in fF.",
              "",
              "| Corner | Cell | Arc | Sense | Added slews (ps) | Added loads (fF) |",
              "|---|---|---|---|---|---|"]
    for corner, _, added in per_corner:
        for (cell, pin, output, sense), points in sorted(added.items()):
            slews = ", ".join(f"{point * 1e12:.1f}" for point in points["slew"]) or "-"
            loads = ", ".join(f"{point * 1e15:.2f}" for point in points["load"]) or "-"
            lines.append(f"| {corner} | {cell.removeprefix('sky130_fd_sc_hd__')} | "
                         f"{pin}-{output} | {sense} | {slews} | {loads} |")
    return lines


def between_lines(ci, study):
    cache = {}
    rows = compare_between(ci, cache) + compare_between(study, cache)
    lines = ["",
             "## 5 Estimates against signoff's between points",
             "",
             "signoff simulates each delay and transition table at one point between grid "
             "points and allows 5 % or 2 ps, whichever is larger. The estimate there is the sum "
             "of both axes' interval estimates on the written table; the error is the table "
             "less ngspice, for a delay the slowest side state's and for a slew the nearest of "
             "the side states' slews. Both are given as shares of the allowed error. The table "
             "below counts, per corner, the items, those whose error or estimate reaches half "
             "the bound, and the largest share of each.",
             "",
             "| Corner | Items | Error of half the bound or more | Estimate of half the bound "
             "or more | Both | Largest error share | Largest estimate share |",
             "|---|---|---|---|---|---|---|"]
    if not rows:
        lines.append("| - | 0 | - | - | - | - | - |")
    for corner in sorted({row["corner"] for row in rows}):
        found = [row for row in rows if row["corner"] == corner]
        large = [row for row in found if abs(row["measured"]) >= 0.5]
        flagged = [row for row in found if row["estimated"] >= 0.5]
        both = [row for row in large if row["estimated"] >= 0.5]
        worst = max(found, key=lambda row: abs(row["measured"]))
        lines.append(f"| {corner} | {len(found)} | {len(large)} | {len(flagged)} | {len(both)} "
                     f"| {worst['measured']:+.2f} | "
                     f"{max(row['estimated'] for row in found):.2f} |")
    large = sorted((row for row in rows if abs(row["measured"]) >= 0.5
                    or row["estimated"] >= 0.5), key=lambda row: -abs(row["measured"]))
    lines += ["",
              "The items whose error or estimate reaches half the bound are listed below.",
              "",
              "| Corner | Cell | Arc | Table | Slew (ps) | Load (fF) | Error (ps) | "
              "Estimate (ps) | Allowed (ps) |",
              "|---|---|---|---|---|---|---|---|---|"]
    for row in large:
        lines.append(f"| {row['corner']} | {row['cell'].removeprefix('sky130_fd_sc_hd__')} | "
                     f"{row['arc']} {row['sense']} | {row['kind']} {row['edge']} | "
                     f"{row['slew'] * 1e12:.1f} | {row['load'] * 1e15:.3f} | "
                     f"{row['error_ps']:+.2f} | {row['estimate_ps']:.2f} | "
                     f"{row['allowed_ps']:.2f} |")
    if not large:
        lines.append("| - | - | - | - | - | - | - | - | - |")
    return lines


def kit_report(ci, study, models, path, command, root):
    text = kit_text(ci, study, models, command, root)
    liberty.write_atomic(path, text)
    return text
