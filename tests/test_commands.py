# ------------------------------------------------------------------
# test_commands.py   subcommand help, arcs legend, reports, verdicts
# ------------------------------------------------------------------

import os
import re
import subprocess
import sys

import pytest

from conftest import LIBRARY, REPOSITORY
from pesad.cli import main
from pesad.converge import RELATIVE
from pesad.plan import Grid

COMMANDS = ("arcs", "characterise", "converge", "effort", "check", "report", "pending")
GRID = "[grid]\npoints = 4\n"


def help_text(*arguments):
    run = subprocess.run([sys.executable, "-m", "pesad.cli", *arguments], cwd=REPOSITORY,
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, f"pesad {' '.join(arguments)}: exit {run.returncode}\n{run.stderr}"
    assert run.stderr == ""
    return run.stdout


def undescribed(text):
    """Arguments of a help text printed without a description."""
    lines = text.splitlines()
    found = []
    for number, line in enumerate(lines):
        if not re.match(r"  [-\w{]", line):
            continue
        following = lines[number + 1] if number + 1 < len(lines) else ""
        if not re.match(r"  \S.*?\S {2,}\S", line) and not re.match(r" {6,}\S", following):
            found.append(line.strip())
    return found


# ------------------------------------------------------------------
# Help
# ------------------------------------------------------------------

@pytest.mark.parametrize("command", COMMANDS)
def test_every_subcommand_answers_help(command):
    text = help_text(command, "--help")
    assert text.startswith(f"usage: pesad {command} ")
    assert undescribed(text) == []


def test_converge_help_says_what_is_tightened():
    text = " ".join(help_text("converge", "--help").split())
    assert ("Rerun the timing grid with every time-step setting tightened (the step ceiling "
            "halved, reltol and chgtol divided by ten)") in text
    assert "halve the time step" not in " ".join(help_text("--help").split())


@pytest.mark.parametrize("command", [["characterise"], ["converge"], ["effort"], ["check"],
                                     ["report", "cost"], ["report", "arcs"]])
def test_config_and_jobs_are_described(command):
    text = help_text(*command, "-h")
    assert re.search(r"^  --config CONFIG +run configuration \(default pesad\.toml\)$", text,
                     re.MULTILINE)
    if command[0] in ("characterise", "converge", "effort"):
        # Python 3.13 prints "-j, --jobs JOBS", 3.11 "-j JOBS, --jobs JOBS"
        assert re.search(r"-j(?: JOBS)?, --jobs JOBS ngspice jobs at once \(default JOBS from "
                         r"the environment, else the CPU count, \d+\)", " ".join(text.split()))


def test_pesad_help_lists_every_subcommand():
    text = help_text("--help")
    for command in COMMANDS:
        assert re.search(rf"^    {command} +\S", text, re.MULTILINE), command


def test_undescribed_argument_is_found():
    text = ("usage: pesad x\n\noptions:\n  -h, --help       show this help message and exit\n"
            "  --config CONFIG\n  --report REPORT\n                   report to write\n")
    assert undescribed(text) == ["--config CONFIG"]


# ------------------------------------------------------------------
# pesad arcs
# ------------------------------------------------------------------

def test_arcs_columns_are_explained(extracted_netlist, capsys):
    assert main(["arcs", str(extracted_netlist("a21oi_1"))]) == 0
    text = capsys.readouterr().out
    assert "width um" not in text

    # stack columns, each under a legend entry
    stacks = text.split("\nStacks\n")[1].split("\nInput paths\n")[0]
    header = stacks.splitlines()[0].split()
    assert header == ["stage", "output", "nser", "npar", "pser", "ppar", "n", "drains", "p",
                      "drains"]
    legend = [line.split("  ")[1] for line in stacks.splitlines()[3:]]
    assert legend == ["nser, pser", "npar, ppar", "n drains", "p drains"]
    assert "  n drains    NMOS drains on the output net, (xN) their diffusions" in stacks

    # input paths: the B1 pull-down is one 0.65 um device, A1 and A2 two in series
    paths = text.split("\nInput paths\n")[1]
    assert "  effective width (um)  1 / (sum of 1/W) over those devices" in paths
    assert "    input  devices in series  effective width (um)\n" in paths
    assert "    A1     2                  0.325\n" in paths
    assert "    B1     1                  0.65\n" in paths


# ------------------------------------------------------------------
# Report defaults
# ------------------------------------------------------------------

@pytest.mark.parametrize("named", [None, "notes/convergence.md"])
def test_converge_report_default_under_build(standin, write_config, extracted_netlist,
                                             tmp_path, monkeypatch, named):
    extracted_netlist("inv_1")
    config = write_config(["inv_1"], grid=GRID)
    monkeypatch.chdir(tmp_path)
    extra = ["--report", named] if named else []
    assert main(["converge", "--config", str(config), "-j", "1", *extra]) == 0

    written = tmp_path / (named or "build/converge/convergence.md")
    assert written.read_text().startswith("# Time-step convergence")
    assert not (tmp_path / "reports").exists()
    assert (tmp_path / "build" / "converge").exists() == (named is None)


@pytest.mark.parametrize("command, report", [
    (["converge", "-j", "1"], "converge/convergence.md"),
    (["check", "--cell", "sky130_fd_sc_hd__inv_1"], "equivalence/equivalence.md")])
def test_report_under_the_configured_build(standin, write_config, extracted_netlist, tmp_path,
                                           monkeypatch, command, report):
    # a configuration in a folder of its own, run from another folder
    extracted_netlist("inv_1")
    (tmp_path / "n55").mkdir()
    config = write_config(["inv_1"], grid=GRID, name="n55/pesad.toml")
    home = tmp_path / "home"
    home.mkdir()
    monkeypatch.chdir(home)
    assert main([command[0], "--config", str(config), *command[1:]]) == 0
    assert (tmp_path / "n55" / "build" / report).is_file()
    assert list(home.iterdir()) == []


BLOCKED = [(command, blocked, named) for command in ("characterise", "effort", "converge")
           for blocked, named in (("build", "build/runs"), ("build/runs", "build/runs"))]
BLOCKED += [(command, "notes", "notes") for command in ("effort", "converge", "check")]


@pytest.mark.parametrize("command, blocked, named", BLOCKED)
def test_unwritable_folder_stops_before_simulation(standin, write_config, tmp_path, capsys,
                                                   command, blocked, named):
    # a file where a folder must go, which root cannot write through either
    config = write_config(["inv_1"], grid=GRID)
    (tmp_path / blocked).parent.mkdir(parents=True, exist_ok=True)
    (tmp_path / blocked).write_text("in the way\n")
    extra = ["--cell", "sky130_fd_sc_hd__inv_1"] if command == "check" else ["-j", "1"]
    if blocked == "notes":
        extra += ["--report", str(tmp_path / "notes" / "report.md")]
    assert main([command, "--config", str(config), *extra]) == 2
    error = capsys.readouterr().err
    assert error.startswith(f"pesad: {tmp_path / named}: cannot be written (")
    assert error.count("\n") == 1
    assert standin.runs == []
    assert (tmp_path / blocked).read_text() == "in the way\n"


@pytest.mark.parametrize("named", [None, "notes/arcs.md"])
def test_report_arcs_default_under_reports(write_config, tmp_path, monkeypatch, capsys, named):
    config = write_config(["inv_1"])
    monkeypatch.chdir(tmp_path)
    extra = ["--out", named] if named else []
    assert main(["report", "arcs", "--config", str(config), *extra]) == 0

    written = tmp_path / (named or "reports/arcs.md")
    assert capsys.readouterr().out == f"pesad: wrote {named or 'reports/arcs.md'}\n"
    assert written.read_text().startswith("# Functions, arcs and stacks\n")
    assert (tmp_path / "reports").exists() == (named is None)


# ------------------------------------------------------------------
# Output cut by a pipe
# ------------------------------------------------------------------

def cut_run(arguments, buffered):
    """pesad with its standard output on a pipe whose reader has already gone."""
    environment = {key: value for key, value in os.environ.items() if key != "PYTHONUNBUFFERED"}
    if not buffered:
        environment["PYTHONUNBUFFERED"] = "1"
    reader, writer = os.pipe()
    os.close(reader)
    try:
        run = subprocess.run([sys.executable, "-m", "pesad.cli", *arguments], cwd=REPOSITORY,
                             stdout=writer, stderr=subprocess.PIPE, text=True, timeout=60,
                             env=environment)
    finally:
        os.close(writer)
    return run


# argparse drops a failed write of its help text itself, so unbuffered help exits 0
@pytest.mark.parametrize("buffered", [True, False])
@pytest.mark.parametrize("arguments, buffered_code, unbuffered_code",
                         [(("pending", "signoff/pending"), 141, 141),
                          (("arcs", "A21OI"), 141, 141),
                          (("--help",), 141, 0), (("pending", "--help"), 141, 0)])
def test_output_cut_by_pipe_exits_quietly(arguments, buffered_code, unbuffered_code, buffered,
                                          extracted_netlist):
    arguments = [str(extracted_netlist("a21oi_1")) if item == "A21OI" else item
                 for item in arguments]
    run = cut_run(arguments, buffered)
    assert run.stderr == ""
    assert run.returncode == (buffered_code if buffered else unbuffered_code)


# ------------------------------------------------------------------
# Convergence verdict
# ------------------------------------------------------------------

def delay_rows(text):
    """Cell, share of bound, arc state, edge and slew of each delay row of the results."""
    rows = [[cell.strip() for cell in line.split("|")[1:-1]] for line in text.splitlines()
            if line.startswith(f"| {LIBRARY}__")]
    return {row[0].removeprefix(f"{LIBRARY}__"): (row[5], row[6], row[7], row[8])
            for row in rows if row[3] == "delay"}


@pytest.mark.parametrize("share, code", [(1.01, 1), (0.99, 0)])
@pytest.mark.parametrize("worst", ["inv_1", "nand2_1"])
@pytest.mark.parametrize("cells", [("inv_1", "nand2_1"), ("nand2_1", "inv_1")])
def test_converge_verdict_takes_worst_change(standin, write_config, extracted_netlist, tmp_path,
                                             capsys, share, code, worst, cells):
    for short in cells:
        extracted_netlist(short)
    other = cells[1] if worst == cells[0] else cells[0]

    # the tightened run moves one 100 ps delay of each cell, the other by half its bound
    delay = 0.1e-9
    standin.kinds[(f"{LIBRARY}__{worst}", "main_fine")] = {
        "y_s0_1_2_d1": delay / (1 + share * RELATIVE)}
    standin.kinds[(f"{LIBRARY}__{other}", "main_fine")] = {
        "y_s0_2_1_d1": delay / (1 + 0.5 * RELATIVE)}
    config = write_config(cells, grid=GRID)
    report = tmp_path / "convergence.md"
    assert main(["converge", "--config", str(config), "-j", "1", "--report", str(report)]) == code

    text = report.read_text()
    assert capsys.readouterr().out == text + "\n"
    slews = [f"{slew * 1e12:.1f}" for slew in Grid(points=4).slews()]
    states = {"inv_1": "A->Y", "nand2_1": "A->Y B=1"}
    assert delay_rows(text) == {worst: (f"{share:.2f}", states[worst], "fall", slews[1]),
                                other: ("0.50", states[other], "fall", slews[2])}
    verdict = ("A change exceeds its bound, so the step settings must be refined." if code
               else "Every change is within its bound, so the step settings stand.")
    assert text.endswith(f"## 3 Verdict\n\n{verdict}\n")


# ------------------------------------------------------------------
# Help and workers
# ------------------------------------------------------------------

@pytest.mark.parametrize("command", ["characterise", "effort", "check"])
def test_commands_describe_themselves(command, capsys):
    with pytest.raises(SystemExit):
        main([command, "--help"])
    usage, description = capsys.readouterr().out.split("\n\n")[:2]
    assert usage.startswith(f"usage: pesad {command}")
    assert not description.startswith("options:") and description.endswith(".")


def test_report_kinds_have_their_own_help(capsys):
    texts = []
    for argv in (["report", "--help"], ["report", "cost", "--help"],
                 ["report", "arcs", "--help"]):
        with pytest.raises(SystemExit):
            main(argv)
        texts.append(capsys.readouterr().out)
    assert len(set(texts)) == 3
    assert "--ci-log" in texts[1] and "--ci-log" not in texts[2]


@pytest.mark.parametrize("environment, option, workers", [
    (None, [], os.cpu_count()), ("3", [], 3), ("3", ["-j", "2"], 2), (" 5 ", [], 5)])
def test_workers_from_jobs(write_config, monkeypatch, environment, option, workers):
    from pesad import characterise

    seen = []
    monkeypatch.setattr(characterise, "run", lambda config, jobs, use_cache: (
        seen.append(jobs), ({}, []))[1])
    if environment is None:
        monkeypatch.delenv("JOBS", raising=False)
    else:
        monkeypatch.setenv("JOBS", environment)
    config = write_config(["inv_1"])
    assert main(["characterise", "--config", str(config), *option]) == 0
    assert seen == [workers]


@pytest.mark.parametrize("environment, option", [("two", []), ("0", []), ("2", ["-j", "0"])])
def test_bad_workers_refused(write_config, monkeypatch, capsys, environment, option):
    monkeypatch.setenv("JOBS", environment)
    config = write_config(["inv_1"])
    if option:
        with pytest.raises(SystemExit) as stop:
            main(["characterise", "--config", str(config), *option])
        assert stop.value.code == 2
        assert "argument -j/--jobs: '0' is not a positive whole number" in capsys.readouterr().err
        return
    assert main(["characterise", "--config", str(config)]) == 2
    assert capsys.readouterr().err == (f"pesad: JOBS='{environment}' is not a positive whole "
                                       "number\n")


# ------------------------------------------------------------------
# Wording
# ------------------------------------------------------------------

@pytest.mark.parametrize("short, counts", [("inv_1", "Arcs (1 group, 1 state)"),
                                           ("a21oi_1", "Arcs (3 groups, 5 states)")])
def test_arcs_counts_in_words(extracted_netlist, capsys, short, counts):
    from pesad.arcs import main_arcs

    assert main_arcs([str(extracted_netlist(short))]) == 0
    assert f"\n{counts}\n" in capsys.readouterr().out


def test_cell_of_a_shared_file_named_with_cell(kit_netlist, capsys):
    from pesad.arcs import main_arcs

    assert main_arcs([str(kit_netlist)]) == 2
    assert "name the one to read with --cell" in capsys.readouterr().err
