# ------------------------------------------------------------------
# reports.py   committed reports written from build/
# ------------------------------------------------------------------

import json
import re
from datetime import datetime, timezone
from pathlib import Path

from pesad import __version__, liberty, spice


class ReportError(Exception):
    pass


CI_LINE = re.compile(r"^ci: \.ci/run took (\d+) s with JOBS=(\d+)\s*$")


def ci_walls(paths):
    """Wall seconds and job count from the closing line of each .ci/run log."""
    walls = []
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise ReportError(f"{path}: CI log not found")
        found = [CI_LINE.match(line) for line in path.read_text(errors="replace").splitlines()]
        found = [match for match in found if match]
        if len(found) != 1:
            raise ReportError(f"{path}: expected one 'ci: .ci/run took' line, found {len(found)}")
        walls.append((int(found[0].group(2)), int(found[0].group(1)), path.name))
    return sorted(walls)


def load_seconds(config, corner, repeats=3):
    """Seconds of ngspice that loads the models and a cell, then quits."""
    folder = config.build / "runs" / corner.name / "model_load"
    deck = (f"* model load for {corner.name}\n"
            f'.lib "{config.models}" {corner.process}\n'
            f".temp {corner.temp}\n"
            f"V_VPWR vpwr 0 {corner.vdd}\nR_LOAD vpwr 0 1k\n"
            ".control\nop\nquit\n.endc\n.end\n")
    times = []
    for _ in range(repeats):
        code, text, seconds = spice.run_ngspice(folder, deck)
        if code != 0:
            raise ReportError(f"{folder}: model load deck failed with {code}")
        times.append(seconds)
    return min(times), max(times)


def scaling(config, deck, counts=(1, 2, 4, 8)):
    """Mean seconds of one deck when N copies run at once, for each N."""
    from concurrent.futures import ThreadPoolExecutor

    deck = Path(deck)
    if not deck.is_file():
        raise ReportError(f"{deck}: deck for the scaling runs not found")
    text = deck.read_text()
    rows = []
    for count in counts:
        folders = [config.build / "runs" / "scaling" / f"{count}_{index}" for index in range(count)]
        with ThreadPoolExecutor(max_workers=count) as pool:
            runs = list(pool.map(lambda folder: spice.run_ngspice(folder, text), folders))
        if any(code != 0 for code, _, _ in runs):
            raise ReportError(f"scaling run of {count} copies failed")
        seconds = [run[2] for run in runs]
        rows.append((count, sum(seconds) / count, max(seconds)))
    return rows


def scaling_lines(rows, deck):
    single = rows[0][1]
    lines = ["## 5 Parallel scaling",
             "",
             f"N copies of one deck ({deck}) were started at once, for each N below. The throughput "
             f"is N times the single-copy seconds divided by the mean seconds of the N copies.",
             "",
             "| Copies at once | Mean seconds | Longest seconds | Throughput against one copy |",
             "|---|---|---|---|"]
    for count, mean, longest in rows:
        lines.append(f"| {count} | {mean:.1f} | {longest:.1f} | {count * single / mean:.2f} |")
    lines.append("")
    return lines


def survey_lines(survey, low):
    """Cost per cell of a wider run, to size the CI sample of later corners."""
    cells = {}
    for job in survey["jobs"]:
        if job["cached"]:
            raise ReportError("the survey run used the cache; its seconds are not its own")
        corner, cell, phase = job["job"].split("/")
        entry = cells.setdefault(cell, {"seconds": 0.0, "transients": 0, "ok": True})
        entry["seconds"] += job["seconds"]
        entry["transients"] += job["transients"]
        entry["ok"] &= job["ok"]
    lines = ["## 4 Survey of the written library",
             "",
             f"The nine cells of the written library were run once at one corner with "
             f"`pesad characterise --no-cache -j {survey['workers']}` ({survey['wall_seconds']:.0f} s "
             f"wall) to size later samples. This run writes no committed Liberty. Other runs may have "
             f"shared the machine, so its seconds are an upper bound. Its cost per cell is given below.",
             "",
             "| Cell | Transients | CPU seconds | Finished |",
             "|---|---|---|---|"]
    total = 0.0
    for cell, entry in sorted(cells.items()):
        total += entry["seconds"]
        lines.append(f"| {cell} | {entry['transients']} | {entry['seconds']:.0f} | "
                     f"{'yes' if entry['ok'] else 'no'} |")
    lines += ["",
              f"The nine cells took {total:.0f} s of CPU at one corner. At the same cost per corner, "
              f"five corners would take {5 * total / 60:.0f} minutes of CPU, which is "
              f"{5 * total / 60 / 8:.0f} minutes on 8 cores and {5 * total / 60 / 2:.0f} minutes on 2 "
              f"if the cores scale fully. This is an estimate from one corner, the slow corners cost "
              f"more, and section 5 gives the measured scaling of this machine.",
              ""]
    return lines


def cost_text(config, cost, loads, walls, corner, survey=None, scaled=None):
    stamp = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    jobs = [job for job in cost["jobs"] if job["ok"]]
    if not jobs:
        raise ReportError("build/runs/cost.json holds no finished job")
    if any(job["cached"] for job in jobs):
        raise ReportError("build/runs/cost.json comes from a run that used the cache; "
                          "run pesad characterise --no-cache first")
    low, high = loads
    lines = ["# Simulation cost",
             "",
             f"Generated by `pesad report cost` (pesad {__version__}) on {stamp}. The job figures "
             f"come from one `pesad characterise --no-cache -j {cost['workers']}` run of "
             f"`{config.path.name}` on this machine ({len(jobs)} jobs, "
             f"{cost['wall_seconds']:.0f} s wall). Regenerate it rather than editing it.",
             "",
             "## 1 Model load",
             "",
             f"A deck that loads the {corner.process} section of the combined models and runs one "
             f"operating point took {low:.1f} s to {high:.1f} s in three runs at {corner.name}.",
             "",
             "## 2 Jobs",
             "",
             "Each job is one ngspice process on one thread. The seconds per transient are the job's "
             "seconds less one model load, divided by its transients.",
             "",
             "| Job | Transients | Seconds | Seconds per transient |",
             "|---|---|---|---|"]
    total = 0.0
    for job in jobs:
        per = (job["seconds"] - low) / job["transients"] if job["transients"] else float("nan")
        total += job["seconds"]
        lines.append(f"| {job['job']} | {job['transients']} | {job['seconds']:.1f} | {per:.3f} |")
    lines += ["",
              f"The jobs took {total:.0f} s of CPU in all.",
              ""]

    lines += ["## 3 CI wall time", ""]
    if walls:
        lines += ["The wall time of `.ci/run` on a clean clone of main is given below for each "
                  "worker count, from the closing line of that run's log.",
                  "",
                  "| Workers (JOBS) | Wall time (s) | Wall time (min) | Log |",
                  "|---|---|---|---|"]
        for workers, seconds, name in walls:
            lines.append(f"| {workers} | {seconds} | {seconds / 60:.1f} | {name} |")
    else:
        lines.append("No CI log was given, so no wall time is reported.")
    lines.append("")
    if survey is not None:
        lines += survey_lines(survey, low)
    if scaled is not None:
        lines += scaling_lines(*scaled)
    return "\n".join(lines)


def read_cost(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no run to report; run pesad characterise --no-cache")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: {error}") from None


def cost_report(config, path, ci_logs, survey=None, scaling_deck=None):
    cost = read_cost(config.build / "runs" / "cost.json")
    corner = config.corners[0]
    scaled = None
    if scaling_deck:
        deck = Path(scaling_deck).resolve()
        if not deck.is_relative_to(config.root):
            raise ReportError(f"{deck}: the scaling deck must lie in the project")
        scaled = (scaling(config, deck), deck.relative_to(config.root))
    text = cost_text(config, cost, load_seconds(config, corner), ci_walls(ci_logs), corner,
                     read_cost(survey) if survey else None, scaled)
    liberty.write_atomic(path, text)
    return text
