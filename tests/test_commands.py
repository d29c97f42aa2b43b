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


@pytest.mark.parametrize("command", ["characterise", "converge", "effort", "check", "report"])
def test_config_and_jobs_are_described(command):
    text = help_text(command, "-h")
    assert re.search(r"^  --config CONFIG +run configuration \(default pesad\.toml\)$", text,
                     re.MULTILINE)
    if command in ("characterise", "converge", "effort"):
        # Python 3.13 prints "-j, --jobs JOBS", 3.11 "-j JOBS, --jobs JOBS"
        assert re.search(r"^  -j(?: JOBS)?, --jobs JOBS +ngspice jobs at once \(default \d+, "
                         r"the CPU count\)$", text, re.MULTILINE)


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


@pytest.mark.parametrize("named", [None, "notes/arcs.md"])
def test_report_arcs_default_under_reports(write_config, tmp_path, monkeypatch, capsys, named):
    config = write_config(["inv_1"])
    monkeypatch.chdir(tmp_path)
    extra = ["--out", named] if named else []
    assert main(["report", "arcs", "--config", str(config), *extra]) == 0

    written = tmp_path / (named or "reports/arcs.md")
    assert written.read_text() == capsys.readouterr().out.removesuffix("\n")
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
