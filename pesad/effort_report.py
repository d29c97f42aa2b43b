# ------------------------------------------------------------------
# effort_report.py   effort report and delay against h plots
# ------------------------------------------------------------------

import sys
from pathlib import Path

from pesad import effort, effort_fit, liberty
from pesad.characterise import extrapolation_note


# ------------------------------------------------------------------
# Run
# ------------------------------------------------------------------

def run(config, workers, report=None, command="pesad effort", stream=None, only=None):
    """pesad effort: the fits of effort.run, one PNG per arc, then the report.

    A run with a failed job or corner writes no report, which would leave it out unseen.
    """
    stream = stream or sys.stderr

    def write(results, failures, ran):
        for result in results:
            plot_corner(effort.plot_folder(config, result.corner), result)
        if report is None:
            return
        if failures:
            stream.write(f"pesad: {report} not written, because the run failed\n")
            return
        paths = [effort.result_path(config, result.corner) for result in results]
        seconds = sum(result.seconds for result in ran)
        text = report_text(paths, command, config, (len(ran), seconds))
        liberty.write_atomic(Path(report), text)

    results, failures, misses, _ = effort.run(config, workers, stream, after=write, only=only)
    return results, failures, misses


# ------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------

COLOURS = ("C0", "C1", "C2", "C3", "C4", "C5", "C6", "C7", "C8", "C9")
MARKERS = dict(train="o", test="s", corner="D")


def plot_corner(folder, result):
    """One PNG per arc: delay against h per state and edge, fitted lines and points, with
    one legend a figure."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    from matplotlib.lines import Line2D
    from matplotlib.patches import Patch

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    fitted = {outcome.arc.cell for outcome in result.outcomes}
    for stale in folder.glob("*.png"):
        if any(stale.name.startswith(f"{cell}_") for cell in fitted):
            stale.unlink()
    groups = {}
    for outcome in result.outcomes:
        arc = outcome.arc
        groups.setdefault((arc.cell, arc.pin, arc.output, arc.sense), []).append(outcome)

    ratios = sorted({point.ratio for outcome in result.outcomes for point in outcome.arc.points})
    colours = dict(zip(ratios, COLOURS))
    legend = [Line2D([], [], color=colours[ratio], linewidth=1,
                     label=f"model at s = {ratio:g} s_ref") for ratio in effort.TRAIN_S]
    legend += [Line2D([], [], color="k", linewidth=0.8, linestyle="--",
                      label="straight line, where lambda is fitted"),
               Line2D([], [], marker="o", color="k", linestyle="none",
                      label="training point (colour: its slew)"),
               Line2D([], [], marker="s", markerfacecolor="none", markeredgecolor="k",
                      linestyle="none", label="test point, never fitted"),
               Line2D([], [], marker="D", markerfacecolor="none", markeredgecolor="k",
                      linestyle="none", label="domain corner point"),
               Line2D([], [], marker="o", markerfacecolor="none", markeredgecolor="0.6",
                      linestyle="none", label="point outside the domain"),
               Patch(color="0.94", label="written h range")]

    for (cell, pin, output, sense), outcomes in groups.items():
        states = sorted({outcome.arc.state for outcome in outcomes})
        height = 3.0 * len(states) + 1.4
        figure, axes = pyplot.subplots(len(states), 2, figsize=(9, height), squeeze=False)
        for outcome in outcomes:
            arc = outcome.arc
            axis = axes[states.index(arc.state)][effort.EDGES.index(arc.edge)]
            draw_arc(axis, outcome, result, colours)
        figure.suptitle(f"{cell} {pin} to {output} ({sense}) at {result.corner.name}, "
                        f"tau {result.tau * 1e12:.3g} ps, s_ref {result.s_ref * 1e12:.3g} ps",
                        y=1 - 0.15 / height)
        figure.legend(handles=legend, loc="upper center", ncol=3, fontsize=7,
                      bbox_to_anchor=(0.5, 1 - 0.4 / height), frameon=False)
        figure.subplots_adjust(left=0.08, right=0.98, bottom=0.5 / height,
                               top=1 - 1.3 / height, hspace=0.45, wspace=0.22)
        figure.savefig(folder / f"{cell}_{pin}_{output}_{sense}.png", dpi=90)
        pyplot.close(figure)


def draw_arc(axis, outcome, result, colours):
    arc, fit = outcome.arc, outcome.fit
    top = max(p.h for p in arc.points)
    if arc.box is not None:
        axis.axvspan(arc.box.h_min, arc.box.h_max, color="0.94", zorder=0)

    # one artist per kind of point
    kinds = {}
    for point in arc.points:
        if point.delay is None:
            continue
        colour = colours[point.ratio] if point.kept else "0.6"
        face = colour if point.role == "train" and point.kept else "none"
        kinds.setdefault((MARKERS[point.role], colour, face), []).append(point)
    for (marker, colour, face), points in kinds.items():
        axis.plot([p.h for p in points], [p.delay * 1e12 for p in points], marker=marker,
                  markerfacecolor=face, markeredgecolor=colour, linestyle="none")

    # the full model solid, the straight line dashed where the two differ
    if fit is not None:
        hs = [top * index / 40 for index in range(1, 41)]
        for ratio in effort.TRAIN_S:
            slew = ratio * result.s_ref
            colour = colours.get(ratio, "k")
            delays = [effort_fit.model(outcome.full, result.tau, result.s_ref, h, slew) * 1e12
                      for h in hs]
            axis.plot(hs, delays, color=colour, linewidth=1)
            if outcome.full is not fit and outcome.full.lam:
                delays = [effort_fit.model(fit, result.tau, result.s_ref, h, slew) * 1e12
                          for h in hs]
                axis.plot(hs, delays, color=colour, linewidth=0.8, linestyle="--")
    status = "pass" if outcome.passed else "miss"
    axis.set_title(f"s{arc.state} ({effort.side_text(arc.side)}) output {arc.edge}, {status}",
                   fontsize=9)
    axis.set_xlabel("h")
    axis.set_ylabel("delay (ps)")
    axis.grid(True, linewidth=0.3)


# ------------------------------------------------------------------
# Report
# ------------------------------------------------------------------

def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def figure(value, digits=3):
    return "-" if value is None else f"{value:.{digits}g}"


def ps(value):
    """An error in ps, never rounded onto the 2 ps floor of the bound."""
    return ("-" if value is None
            else effort_fit.beside_bound(value, effort_fit.BOUND_FLOOR * 1e12, 2))


def percent(value):
    """An error in %, never rounded onto the 5 % of the bound."""
    return ("-" if value is None
            else effort_fit.beside_bound(value, effort_fit.BOUND_FRACTION * 100, 2))


def short(cell):
    return cell.replace("sky130_fd_sc_hd__", "")


def shown(path):
    """A path relative to the working folder where it lies below it."""
    try:
        return str(Path(path).resolve().relative_to(Path.cwd()))
    except ValueError:
        return str(path)


def through_inner(row):
    """An arc whose output stage is driven by an inner node, not by the pin."""
    return row["drive"] != row["pin"]


def arc_name(row):
    return f"{short(row['cell'])}/{row['pin']}/{row['output']}/s{row['state']}/{row['edge']}"


def report_text(paths, command, config, cost=None):
    """reports/effort.md from the effort results of the corners given."""
    corners = {corner.name: corner for corner in config.corners}
    results = [effort.read_result(path) for path in paths]
    if not results:
        raise effort.EffortError("no effort result to report")
    folder = Path(paths[0]).parent

    out = ["# Logical-effort model", "",
           f"This report is generated by `{command}` from {shown(folder)}/CORNER.csv. Every "
           "figure in it comes from that run's ngspice jobs"
           + (f", {cost[0]} jobs (probes included) of {cost[1]:.0f} s of one core, counted "
              "from their first run where the cache served them." if cost else ".") , "",
           "Each arc state and output edge of every cell is fitted to", "",
           "    d = tau (g h + p) + (eta + kappa h) (s - s_ref)", "",
           "with h the output load over the related pin's capacitance in that state for that "
           "input edge. The training points are h of 1, 2, 4 and 8 at s of 0.5, 1 and 2 s_ref. "
           "The test points, which the fit does not use, are h of 1.5, 3, 6 and 12 at 0.75 and "
           "1.5 s_ref, and the range corners h = 1.2 at 1.8 s_ref and h = 12 at 0.6 s_ref. A "
           "point is kept when its input slew is at most twice the arc's own output transition "
           "there and its load is at most the output's load limit. The written domain of a fit "
           "is a box of h and s that holds no refused point and whose four corners are kept "
           "points, run as domain corner points where no point lay.", "",
           "This straight-line fit gives the g and p that a sizer reads. An arc whose output "
           "stage is driven by an inner node gets a second fit on the same training points, the "
           "full model", "",
           "    d = tau (g h + p) + (eta + kappa h) (s - s_ref) + lambda / (h + h0)", "",
           "whose g, p, eta and kappa are fitted together with lambda. h0 comes from the arc's "
           "output transition at s_ref, written as a line a (h + h0) through its kept training "
           "points. lambda is held at 0 with a note where h0 is not positive or the points do "
           "not fix it, and the two fits are then the same. For an arc driven from its pin the "
           "full model is the straight-line fit. The gate judges the full model: a fit passes "
           "when its worst error over the kept test points and domain corner points, called the "
           "unseen error here, is at most "
           f"{effort_fit.BOUND_FRACTION * 100:g} % or {effort_fit.BOUND_FLOOR * 1e12:g} ps, "
           "whichever is larger, and the training points at a corner of its box meet the same "
           "bound. Those training points are reported apart, because the fit has seen them.", ""]

    out += ["## 1 Reference", "",
            "tau is the mean of the rise and fall slopes of sky130_fd_sc_hd__inv_1's delay "
            "against h at s_ref over its kept training points. s_ref is the self-consistent "
            "fanout-of-4 transition of inv_1, and p_inv the mean of its fitted rise and fall p. "
            "The reference figures per corner are listed below.", "",
            table(("Corner", "tau (ps)", "s_ref (ps)", "p_inv", "inv_1 mean g", "s_ref runs"),
                  [(ref["corner"], figure(ref["tau_ps"], 4), figure(ref["s_ref_ps"], 4),
                    figure(ref["p_inv"]), figure(ref["inv_mean_g"], 4), int(ref["sref_runs"]))
                   for ref, _ in results]), ""]

    section = 2
    misses = []
    for reference, rows in results:
        name = reference["corner"]
        passed = [row for row in rows if row["status"] == "pass"]
        misses += [(name, row) for row in rows if row["status"] == "miss"]
        added = sum(row["corner_points"] for row in rows)
        passes = int(reference["corner_passes"])
        inner = [row for row in passed if through_inner(row)]
        out += [f"## {section} Fits at {name}", "",
                f"The fits that pass at {name} are listed below, {len(passed)} of {len(rows)} "
                "arc states and edges. C_in is the related pin's capacitance for the input edge "
                "named beside the output edge. Driven by names the input of the output's stage "
                "whose change completes the conducting path of that edge: the pin itself, or an "
                "inner node where the arc passes through an inner stage, and there p holds the "
                "inner stages' delay, as the p column says. g thesis is the thesis's prediction "
                "for that driving stage from the effective widths, seen from its own input, and "
                "g thesis (pin) the same referred to the related pin by the ratio of their gate "
                "widths, which is the figure to set beside the fitted g. g, p, eta and kappa are "
                "those of the straight-line fit. The h and s ranges are the written domain. "
                f"Closing the domains at {name} added {added} domain corner "
                f"{'point' if added == 1 else 'points'}, run in {passes} corner "
                f"{'pass' if passes == 1 else 'passes'}. Tests counts the unseen points, and "
                "the worst error is the full model less the direct run at the unseen point "
                "nearest its bound. Corner training gives the same for the training points at a "
                "corner of the box, or a dash where none lies there.", "",
                table(("Cell", "Arc", "State", "Output edge", "C_in (fF)", "g", "Driven by",
                       "g thesis", "g thesis (pin)", "p", "eta", "kappa", "h range",
                       "s range (ps)", "Train RMS (ps)", "Tests", "Worst (ps)", "Worst (%)",
                       "Corner training (%)"),
                      [(short(row["cell"]), f"{row['pin']} to {row['output']}",
                        f"s{row['state']} {row['side']}",
                        f"{row['edge']} (input {row['input_edge']})",
                        figure(row["c_in_ff"]), figure(row["g"]),
                        row["drive"] if through_inner(row) else "pin",
                        figure(row["g_thesis"]), figure(row["g_thesis_pin"]),
                        figure(row["p"]) + (", inner stage included" if through_inner(row)
                                            else ""),
                        figure(row["eta"]), figure(row["kappa"]),
                        f"{figure(row['h_min'])} to {figure(row['h_max'])}",
                        f"{figure(row['s_min_ps'])} to {figure(row['s_max_ps'])}",
                        figure(row["train_rms_ps"], 2), row["test_points"],
                        ps(row["worst_error_ps"]), percent(row["worst_error_pct"]),
                        percent(row["corner_train_error_pct"]))
                       for row in passed]), ""]
        if inner:
            bent = sum(row["lambda_ps"] != 0 for row in inner)
            out += [f"The passing fits through an inner stage are listed below with their full "
                    f"model, {bent} of {len(inner)} with lambda fitted. Beside the full model's "
                    "unseen error, which the gate judges, stands the straight-line fit's worst "
                    "error over the same points, which is what a sizer that reads g and p alone "
                    "will see.", "",
                    table(("Arc state and edge", "Driven by", "h0", "lambda (ps)", "g", "p",
                           "eta", "kappa", "Worst (%)", "Straight line worst (%)"),
                          [(arc_name(row), row["drive"], figure(row["h0"]),
                            figure(row["lambda_ps"], 4), figure(row["g_full"]),
                            figure(row["p_full"]), figure(row["eta_full"]),
                            figure(row["kappa_full"]), percent(row["worst_error_pct"]),
                            percent(row["straight_error_pct"])) for row in inner]), ""]
        noted = [row for row in passed if row["note"]]
        if noted:
            out += ["The fits below pass with a note on how they were made.", "",
                    table(("Arc state and edge", "Note"),
                          [(arc_name(row), row["note"]) for row in noted]), ""]
        out += [f"Of the passing fits at {name}, {len(inner)} pass through an inner stage.", ""]
        note = extrapolation_note(corners[name]) if name in corners else ""
        if note:
            out += [note.strip(), ""]
        section += 1

    out += [f"## {section} Misses", ""]
    if misses:
        out += ["The arc states and edges below miss the unseen-point bound and are left out of "
                "the tables above. `pesad effort --pending signoff/pending`, as `make models` "
                "runs it, fails unless each stands in that list by name with its measured error.",
                "",
                table(("Corner", "Arc state and edge", "Worst (ps)", "Worst (%)",
                       "Corner training (%)", "Note"),
                      [(name, arc_name(row),
                        ps(row["worst_error_ps"]), percent(row["worst_error_pct"]),
                        percent(row["corner_train_error_pct"]), row["note"] or "-")
                       for name, row in misses]), ""]
    else:
        out += ["Every arc state and edge of this run passed the unseen-point bound.", ""]
    return "\n".join(out)
