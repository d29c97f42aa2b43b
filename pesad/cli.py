# ------------------------------------------------------------------
# cli.py   the pesad command
# ------------------------------------------------------------------

import argparse
import os
import sys

from pesad import __version__


def characterise(arguments):
    from pesad import characterise as flow
    from pesad.netlist import NetlistError
    from pesad.plan import ConfigError, load_config
    from pesad.stacks import AnalysisError

    try:
        config = load_config(arguments.config, arguments.cell or None, arguments.corner or None)
        writable(config, ("runs", "cache", "lib", "tables", "verilog"))
        written, failures = flow.run(config, arguments.jobs, use_cache=not arguments.no_cache)
    except (ConfigError, NetlistError, AnalysisError) as error:
        print(f"pesad: {error}", file=sys.stderr)
        return 2
    for corner, entries in written.items():
        names = ", ".join(entry["name"] for entry in entries)
        saved = sum(entry["name"] not in config.cells for entry in entries)
        tail = f", {saved} from current tables" if saved else ""
        print(f"pesad: {corner}: wrote {len(entries)} cells ({names}){tail}")
    return 1 if failures else 0


def converge(arguments, command):
    from pesad import converge as convergence
    from pesad.netlist import NetlistError
    from pesad.plan import ConfigError, load_config
    from pesad.stacks import AnalysisError

    try:
        config = load_config(arguments.config, arguments.cell or None, arguments.corner or None)
        report = report_path(arguments, config, "converge/convergence.md")
        writable(config, ("runs", "cache"), report)
        passed, text = convergence.run(config, arguments.jobs, report, command)
    except (ConfigError, NetlistError, AnalysisError, convergence.ConvergeError) as error:
        print(f"pesad: {error}", file=sys.stderr)
        return 2
    print(text)
    return 0 if passed else 1


def effort(arguments, command):
    from pesad import effort as model
    from pesad import effort_report
    from pesad.netlist import NetlistError
    from pesad.pending import PendingError, read_rows
    from pesad.plan import ConfigError, load_config
    from pesad.stacks import AnalysisError

    try:
        rows = read_rows(arguments.pending) if arguments.pending else None
        config = load_config(arguments.config, None, arguments.corner or None)
        report = report_path(arguments, config, "effort/effort.md")
        writable(config, ("runs", "cache", "effort", "plots"), report)
        _, fitted = model.fitted_cells(config, arguments.cell)
        results, failures, misses = effort_report.run(config, arguments.jobs, report, command,
                                                       only=arguments.cell)
    except (ConfigError, NetlistError, AnalysisError, model.EffortError, PendingError) as error:
        print(f"pesad: {error}", file=sys.stderr)
        return 2
    for result in results:
        count = len(result.outcomes)
        print(f"pesad: {result.corner.name}: tau {result.tau * 1e12:.4g} ps, s_ref "
              f"{result.s_ref * 1e12:.4g} ps, {count - len(result.misses)} of {count} "
              f"arc states and edges pass")
    if rows is None:
        return 1 if failures or misses else 0
    problems = model.unlisted(misses, rows, {result.corner.name for result in results},
                              set(fitted), arguments.pending)
    for problem in problems:
        print(f"pesad: {problem}", file=sys.stderr)
    if misses and not problems:
        print(f"pesad: {len(misses)} {'fit misses' if len(misses) == 1 else 'fits miss'}, "
              f"left out of the effort model and listed in {arguments.pending}")
    return 1 if failures or problems else 0


def steps(arguments, command):
    from pesad import steps as sweep
    from pesad.netlist import NetlistError
    from pesad.plan import ConfigError, load_config
    from pesad.stacks import AnalysisError

    try:
        config = load_config(arguments.config, None, arguments.corner or None)
        writable(config, ("runs", "cache", "steps"))
        results, failures = sweep.run(config, arguments.jobs)
        for path, text in ((arguments.report, sweep.steps_text(results, command, costs=True)),
                           (arguments.lp_report, sweep.lp_text(results, command))):
            if path:
                from pesad.liberty import write_atomic
                write_atomic(path, text)
    except (ConfigError, NetlistError, AnalysisError, sweep.StepsError) as error:
        print(f"pesad: {error}", file=sys.stderr)
        return 2
    for result in results:
        print(f"pesad: {result.corner.name}: {len(result.families)} families swept, "
              f"{len(result.rows)} step rows in build/steps/{result.corner.name}.csv")
    return 1 if failures else 0


def check_equivalence(arguments, command):
    from pesad import equivalence
    from pesad.netlist import NetlistError
    from pesad.plan import ConfigError, load_config
    from pesad.stacks import AnalysisError

    try:
        config = load_config(arguments.config)
        report = report_path(arguments, config, "equivalence/equivalence.md")
        writable(config, (), report)
        outcome, _ = equivalence.run(config, arguments.cell or None, report, command)
    except (ConfigError, NetlistError, AnalysisError, equivalence.EquivalenceError) as error:
        print(f"pesad: {error}", file=sys.stderr)
        return 2
    for difference in outcome.unlisted:
        print(f"pesad: {difference.cell}: {difference.kit}: {difference.item}: "
              f"{difference.detail}", file=sys.stderr)
    for entry in outcome.stale:
        print(f"pesad: {entry['cell']}: accepted difference {entry['item']} no longer occurs",
              file=sys.stderr)
    files = ", ".join(path.name for path, _, _ in outcome.kit_files)
    checked = equivalence.selection_text(outcome.sources).replace("`", "")
    print(f"pesad: checked {checked} against {files}: {len(outcome.unlisted)} differences not "
          f"accepted, {len(outcome.accepted)} accepted; report {report}")
    return 0 if outcome.passed else 1


def report(arguments, command):
    from pesad import reports
    from pesad.plan import ConfigError, load_config

    out = arguments.out or f"reports/{arguments.kind}.md"
    try:
        config = load_config(arguments.config)
        if arguments.kind == "arcs":
            reports.arcs_report(config, out, command)
        elif arguments.kind == "fault":
            from pesad import fault_report
            try:
                fault_report.fault_report(arguments.clean_report, arguments.fault_tables, out,
                                          command)
            except fault_report.FaultReportError as error:
                raise reports.ReportError(str(error)) from None
        elif arguments.kind == "kit":
            from pathlib import Path

            from pesad import kit_report
            studies = [kit_report.Study(label, load_config(path), Path(folder))
                       for label, path, folder in (
                           ("the written corners", arguments.config, arguments.ci_signoff),
                           ("the kit corners", arguments.study, arguments.study_signoff),
                           ("the libs.tech/ngspice study", arguments.models_study,
                            arguments.models_signoff))]
            try:
                kit_report.kit_report(*studies, out, command, config.root)
            except kit_report.KitReportError as error:
                raise reports.ReportError(str(error)) from None
        else:
            reports.cost_report(config, out, arguments.ci_log or [], arguments.survey,
                                arguments.scaling_deck, arguments.before, command,
                                arguments.run)
    except (ConfigError, reports.ReportError) as error:
        print(f"pesad: {error}", file=sys.stderr)
        return 2
    print(f"pesad: wrote {out}")
    return 0


def report_path(arguments, config, default):
    """The report named with --report, else DEFAULT under the configured build folder."""
    from pathlib import Path

    return Path(arguments.report) if arguments.report else config.build / default


def writable(config, folders, report=None):
    """Every folder of the build that the command writes, and the report's, or a
    ConfigError naming the first that cannot be written."""
    from pesad.plan import writable as folder_writable

    parents = [report.parent] if report is not None else []
    folder_writable(*[config.build / name for name in folders], *parents)


def command_parser():
    parser = argparse.ArgumentParser(prog="pesad", description="netlist-only characterisation "
                                     "of sky130_fd_sc_hd combinational cells")
    parser.add_argument("--version", action="version", version=f"pesad {__version__}")
    commands = parser.add_subparsers(dest="command", required=True)

    # arcs and pending parse their own arguments, help included
    arcs = commands.add_parser("arcs", help="function, arcs, states, senses and stacks",
                               add_help=False)
    arcs.add_argument("rest", nargs=argparse.REMAINDER)

    run = commands.add_parser("characterise", help="run the decks, write Liberty and Verilog",
                              description="Probe every cell and corner, run the timing grid "
                              "in ngspice and write Liberty, tables and Verilog to the build "
                              "folder.")
    common(run)
    run.add_argument("--cell", action="append",
                     help="simulate only this [run] cell (repeatable); the Liberty still holds "
                     "every [run] cell with current tables")
    run.add_argument("--corner", action="append",
                     help="simulate and write only this corner (repeatable)")
    run.add_argument("--no-cache", action="store_true", help="run every job afresh")

    check = commands.add_parser("converge", help="rerun the timing grid with every step "
                                "setting tightened and compare",
                                description="Rerun the timing grid with every time-step setting "
                                "tightened (the step ceiling halved, reltol and chgtol divided "
                                "by ten) and compare every delay, transition and energy with "
                                "the run at the configured settings.")
    common(check)
    check.add_argument("--cell", action="append", help="only this cell (repeatable)")
    check.add_argument("--corner", action="append", help="only this corner (repeatable)")
    check.add_argument("--report", help="report to write (default BUILD/converge/"
                       "convergence.md in the configured build folder, reports/convergence.md "
                       "for the committed one)")

    fit = commands.add_parser("effort", help="fit and check the logical-effort model",
                              description="Run the effort points, fit the logical-effort model "
                              "of every arc state and edge and check it at unseen points.")
    common(fit)
    fit.add_argument("--cell", action="append",
                     help="simulate and fit only this effort cell, with inv_1 (repeatable); the "
                     "result keeps the other cells' rows where their reference figures are the "
                     "run's")
    fit.add_argument("--corner", action="append", help="only this corner (repeatable)")
    fit.add_argument("--report", help="report to write (default BUILD/effort/effort.md in the "
                     "configured build folder, reports/effort.md for the committed one)")
    fit.add_argument("--pending", metavar="FILE",
                     help="pending list (signoff/pending in CI) that must name every fit that "
                     "misses, with its measured error; without it a miss fails the run")

    sweep = commands.add_parser("steps", help="delay and power steps between drive strengths",
                                description="Probe and sweep every member of the [steps] "
                                "families at s_ref, write the steps of each pair of "
                                "neighbouring sizes to BUILD/steps/CORNER.csv and, when asked, "
                                "the steps and LP-fit reports. Needs pesad effort's result at "
                                "each corner for tau and s_ref.")
    common(sweep)
    sweep.add_argument("--corner", action="append", help="only this corner (repeatable)")
    sweep.add_argument("--report", help="steps report to write (reports/steps.md for the "
                       "committed one)")
    sweep.add_argument("--lp-report", help="LP-fit report to write (reports/lp_fit.md for the "
                       "committed one)")

    prove = commands.add_parser("check", help="compare functions, arcs and conditions with "
                                "the kit's Liberty",
                                description="Compare the functions, arc groups, senses and "
                                "conditions found in each netlist with the kit's Liberty, by "
                                "truth table, with no simulation.")
    common(prove, jobs=False)
    prove.add_argument("--cell", action="append",
                       help="only this cell (repeatable), instead of the [equivalence] and "
                       "[run] cells")
    prove.add_argument("--report", help="report to write (default BUILD/equivalence/"
                       "equivalence.md in the configured build folder, reports/equivalence.md "
                       "for the committed one)")

    write = commands.add_parser("report", help="write a committed report",
                                description="Write a committed report: cost from build/runs, "
                                "arcs from the netlists, the kit study from signoff's reports, "
                                "or what the stack-length fault moves.")
    kinds = write.add_subparsers(dest="kind", required=True, metavar="KIND",
                                 help="report to write")
    cost = kinds.add_parser("cost", help="seconds per job, cell and corner from build/runs",
                            description="Write the cost report from the seconds of the last "
                            "run in build/runs, with CI wall times from .ci/run logs.")
    common(cost, jobs=False)
    cost.add_argument("--ci-log", action="append", help="log of a .ci/run (repeatable)")
    cost.add_argument("--survey", help="cost.json of a wider run, to size later samples")
    cost.add_argument("--scaling-deck", help="deck to run 1, 2, 4 and 8 copies of at once")
    cost.add_argument("--before", metavar="PATH",
                      help="earlier cost report whose survey table gives the seconds per cell "
                      "before")
    cost.add_argument("--out", help="report to write (default reports/cost.md)")
    cost.add_argument("--run", help="the run whose build/runs the report reads, in words, "
                      "for its first paragraph")
    kit = kinds.add_parser("kit", help="medians against the kit and the refinement, from the "
                           "signoff reports of CI's corners and of the kit study",
                           description="Write the kit study from the signoff reports of the "
                           "written corners and of the two kit-study runs, and the refinement "
                           "records of their builds.")
    common(kit, jobs=False)
    kit.add_argument("--study", default="kit-study.toml",
                     help="configuration of the kit corners (default %(default)s)")
    kit.add_argument("--models-study", default="kit-study-ngspice.toml",
                     help="the same with the libs.tech/ngspice models (default %(default)s)")
    kit.add_argument("--ci-signoff", default="build/signoff/pesad",
                     help="signoff folder of the written corners (default %(default)s)")
    kit.add_argument("--study-signoff", default="build/signoff/kit-study",
                     help="signoff folder of the kit corners (default %(default)s)")
    kit.add_argument("--models-signoff", default="build/signoff/kit-study-ngspice",
                     help="signoff folder of the libs.tech/ngspice study (default %(default)s)")
    kit.add_argument("--out", help="report to write (default reports/kit.md)")
    fault = kinds.add_parser("fault", help="what the doubled-length stack fault moves",
                             description="Write the fault report from the tables that the "
                             "fault's build wrote in a copy of the project and the clean run's "
                             "signoff report.")
    common(fault, jobs=False)
    fault.add_argument("--fault-tables", required=True,
                       help="a21oi_1's tables at tt_025C_1v80 from the fault's build")
    fault.add_argument("--clean-report", default="build/signoff/pesad/report.json",
                       help="signoff report of the clean run (default %(default)s)")
    fault.add_argument("--out", help="report to write (default reports/fault.md)")
    arcs_report = kinds.add_parser("arcs", help="functions, stacks and arc groups, no simulation",
                                   description="Write the functions, stack counts and arc "
                                   "groups of every configured cell, with no simulation.")
    common(arcs_report, jobs=False)
    arcs_report.add_argument("--out", help="report to write (default reports/arcs.md)")

    pending = commands.add_parser("pending", help="print signoff/pending, fail on an accuracy row",
                                  add_help=False)
    pending.add_argument("rest", nargs=argparse.REMAINDER)
    return parser


def common(command, jobs=True):
    command.add_argument("--config", default="pesad.toml",
                         help="run configuration (default %(default)s)")
    if jobs:
        command.add_argument("-j", "--jobs", type=positive, default=None,
                             help="ngspice jobs at once (default JOBS from the environment, "
                             f"else the CPU count, {os.cpu_count() or 1})")


def positive(text):
    try:
        value = int(text)
    except ValueError:
        value = 0
    if value < 1:
        raise argparse.ArgumentTypeError(f"'{text}' is not a positive whole number")
    return value


def default_jobs():
    """JOBS from the environment, else the CPU count."""
    text = os.environ.get("JOBS", "").strip()
    if not text:
        return os.cpu_count() or 1
    try:
        return positive(text)
    except argparse.ArgumentTypeError as error:
        raise ValueError(f"JOBS={error}") from None


# exit status of a process that SIGPIPE ended
CUT_BY_PIPE = 141


def main(argv=None):
    # A reader that goes away (pesad pending | head) ends the run quietly. Python
    # ignores SIGPIPE, so the cut shows as BrokenPipeError on a write or the last flush.
    try:
        try:
            return run(argv)
        finally:
            sys.stdout.flush()
    except BrokenPipeError:
        os.dup2(os.open(os.devnull, os.O_WRONLY), sys.stdout.fileno())
        return CUT_BY_PIPE


def run(argv):
    argv = list(sys.argv[1:] if argv is None else argv)
    parser = command_parser()

    if argv[:1] == ["pending"]:
        from pesad.pending import main_pending
        return main_pending(argv[1:])
    if argv[:1] == ["arcs"]:
        from pesad.arcs import main_arcs
        return main_arcs(argv[1:])

    arguments = parser.parse_args(argv)
    return stop_on_signals(arguments, argv)


def stop_on_signals(arguments, argv):
    from pesad import spice

    # SIGINT and SIGTERM stop the run's ngspice, then pesad exits 128 plus the signal
    try:
        with spice.stop_on_signals():
            return dispatch(arguments, argv)
    except spice.Interrupted as stop:
        print(f"pesad: {stop}", file=sys.stderr)
        return stop.code


def dispatch(arguments, argv):
    if getattr(arguments, "jobs", 0) is None:
        try:
            arguments.jobs = default_jobs()
        except ValueError as error:
            print(f"pesad: {error}", file=sys.stderr)
            return 2
    if arguments.command == "characterise":
        return characterise(arguments)
    if arguments.command == "converge":
        return converge(arguments, " ".join(["pesad"] + argv))
    if arguments.command == "effort":
        return effort(arguments, " ".join(["pesad"] + argv))
    if arguments.command == "check":
        return check_equivalence(arguments, " ".join(["pesad"] + argv))
    if arguments.command == "steps":
        return steps(arguments, " ".join(["pesad"] + argv))
    if arguments.command == "report":
        return report(arguments, " ".join(["pesad"] + argv))
    return 2


if __name__ == "__main__":
    sys.exit(main())
