# ------------------------------------------------------------------
# test_plan.py   run configuration, corners and grid axes
# ------------------------------------------------------------------

import re
from dataclasses import replace
from decimal import Decimal
from types import SimpleNamespace

import pytest

from conftest import CORNER_FILE, REPOSITORY
from pesad import plan, spice
from pesad.characterise import load_cells
from pesad.cli import main
from pesad.netlist import NetlistError
from pesad.plan import ConfigError, Grid, geometric, load_config

BAD_PROCESS = """\
[[corner]]
name    = "xx_025C_1v80"
process = "xx"
vdd     = 1.80
temp    = 25
"""


# ------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------

def test_config_loads(write_config):
    config = load_config(write_config(["inv_1"], grid="[grid]\nload_min_pf = 0.0005\n"))
    assert [corner.name for corner in config.corners] == ["tt_025C_1v80"]
    assert config.corners[0].process == "tt"
    assert config.corners[0].vdd == 1.8
    assert config.grid.load_min == pytest.approx(0.5e-15, rel=1e-12, abs=0)
    assert config.netlist(config.cells[0]).is_file()


def test_unknown_kit(write_config):
    with pytest.raises(ConfigError, match="nokit"):
        load_config(write_config(["inv_1"], kit="nokit"))


CORNERS = "tt_025C_1v80, tt_100C_1v80, ss_100C_1v60, ff_n40C_1v95, ss_125C_1v60, ff_n55C_1v95"


@pytest.mark.parametrize("asked", ["config", "command"])
def test_unknown_corner_names_corner_file(write_config, asked):
    if asked == "config":
        path = write_config(["inv_1"], corners=["tt_025C_1v80", "nokit_025C_1v80"])
        source, only = f"[run] corners of {path}", None
    else:
        path = write_config(["inv_1"])
        source, only = "--corner", ["nokit_025C_1v80"]
    with pytest.raises(ConfigError) as error:
        load_config(path, only_corners=only)
    assert str(error.value) == (f"{CORNER_FILE}: corner 'nokit_025C_1v80' (asked for by "
                                f"{source}) is not defined. Its corners are: {CORNERS}")


def test_unknown_corner_on_command_line(write_config, capsys):
    path = write_config(["inv_1"])
    assert main(["characterise", "--config", str(path), "--corner", "nokit_025C_1v80"]) == 2
    error = capsys.readouterr().err
    assert error.startswith(f"pesad: {CORNER_FILE}: corner 'nokit_025C_1v80'")
    assert error.rstrip().endswith(f"Its corners are: {CORNERS}")


def test_process_missing_from_models(tmp_path, write_config):
    corners = tmp_path / "corners.toml"
    corners.write_text(BAD_PROCESS)
    path = write_config(["inv_1"], corners=["xx_025C_1v80"], corner_file=corners)
    with pytest.raises(ConfigError, match="corner xx_025C_1v80"):
        load_config(path)


def test_unknown_grid_key(write_config):
    path = write_config(["inv_1"], grid="[grid]\nslew_maximum_ns = 2.0\n")
    with pytest.raises(ConfigError, match="slew_maximum_ns"):
        load_config(path)


# ------------------------------------------------------------------
# Grid
# ------------------------------------------------------------------

def test_slew_axis():
    slews = geometric(0.01e-9, 1.5e-9, 8)
    assert len(slews) == 8
    assert slews[0] == 0.01e-9
    assert slews[-1] == 1.5e-9
    ratios = [high / low for low, high in zip(slews, slews[1:])]
    assert ratios == pytest.approx([150 ** (1 / 7)] * 7, rel=1e-9)


@pytest.mark.parametrize("low, high, count", [(1e-9, 1e-9, 8), (0.0, 1e-9, 8), (1e-12, 1e-9, 1)])
def test_bad_axis(low, high, count):
    with pytest.raises(ConfigError):
        geometric(low, high, count)


def device_cell(*sizes):
    devices = [SimpleNamespace(w=w, l=l, m=m) for w, l, m in sizes]
    return SimpleNamespace(name="cell", path="cell.spice", devices=devices)


def test_chgtol_follows_gate_area():
    # 0.65 x 0.15 + 2 x 0.42 x 0.15 = 0.2235 um2
    cell = device_cell((0.65, 0.15, 1), (0.42, 0.15, 2))
    grid = Grid(chgtol_per_um2=2e-18)
    assert plan.gate_area(cell) == Decimal("0.2235")
    assert grid.chgtol(cell) == Decimal("4.47e-19")
    options = plan.step_options(grid, cell)
    assert options == {"chgtol": "4.47e-19", "trtol": "1", "reltol": "5e-05"}


def test_gate_area_is_exact_in_any_order():
    # a21oi_1: Python 3.11 sums these products to 0.7425 and 3.13 to 0.7424999999999999
    sizes = [(0.65, 0.15, 1), (1.0, 0.15, 1), (0.65, 0.15, 1), (1.0, 0.15, 1), (1.0, 0.15, 1),
             (0.65, 0.15, 1)]
    for order in (sizes, sizes[::-1], sorted(sizes)):
        assert plan.gate_area(device_cell(*order)) == Decimal("0.7425")
    assert plan.step_options(Grid(), device_cell(*sizes))["chgtol"] == "3.7125e-19"


def test_a21oi_deck_options_line(write_config, extracted_netlist):
    extracted_netlist("a21oi_1")
    config = load_config(write_config(["a21oi_1"]))
    cell, logic = load_cells(config)[config.cells[0]]
    job = plan.probe_job(config, config.corners[0], cell, logic)
    lines = [line for line in job.deck.splitlines() if line.startswith(".options")]
    assert lines == [".options chgtol=3.7125e-19 trtol=1 reltol=5e-05"]


@pytest.mark.parametrize("vdd", [1.8, 1.6, 1.95])
def test_deck_levels_keep_every_digit(vdd):
    # ngspice reads 1.800000e+00 one bit below 1.8
    assert float(plan.fmt(vdd)) == vdd
    assert plan.fmt(1.8) == "1.800000000000000e+00"


def test_cell_without_gate_area_fails():
    with pytest.raises(ConfigError, match="cell.spice: cell cell has no gate area"):
        plan.gate_area(device_cell())


@pytest.mark.parametrize("line", ["reltol = 0", "chgtol_per_um2 = -1e-18",
                                  'step_ceiling_ps = "50"', "trtol = true"])
def test_bad_step_setting_fails(write_config, line):
    key = line.split()[0]
    with pytest.raises(ConfigError, match=rf"\[grid\] {key} is .*, not a positive number"):
        plan.load_config(write_config(["inv_1"], grid=f"[grid]\n{line}\n"))


def test_step_settings_read(write_config):
    config = plan.load_config(write_config(["inv_1"], grid="[grid]\nstep_ceiling_ps = 25\n"
                                           "reltol = 1e-5\ntrtol = 2\nchgtol_per_um2 = 3e-19\n"))
    grid = config.grid
    assert (grid.step_ceiling, grid.reltol, grid.trtol, grid.chgtol_per_um2) == \
        (pytest.approx(25e-12, rel=1e-12, abs=0), 1e-5, 2.0, 3e-19)


def test_effort_cells(write_config):
    config = plan.load_config(write_config(["inv_1", "nor2_1"]))
    assert config.effort_cells == config.cells
    path = write_config(["inv_1", "nor2_1"], grid='[effort]\ncells = ["sky130_fd_sc_hd__inv_1"]\n')
    assert plan.load_config(path).effort_cells == ["sky130_fd_sc_hd__inv_1"]


@pytest.mark.parametrize("text, message", [
    ("[effort]\ncells = []\n", "not a list of names"),
    ('[effort]\ncells = "sky130_fd_sc_hd__inv_1"\n', "not a list of names"),
    ("[effort]\npoints = 3\n", r"unknown \[effort\] keys \['points'\]")])
def test_bad_effort_cells_fail(write_config, text, message):
    with pytest.raises(ConfigError, match=message):
        plan.load_config(write_config(["inv_1"], grid=text))


@pytest.mark.parametrize("lines, shown", [
    ("slew_min_ns = 2.0", "slew_min_ns = 2 is not below slew_max_ns = 1.5 (the default)"),
    ("slew_min_ns = 0.5\nslew_max_ns = 0.5", "slew_min_ns = 0.5 is not below slew_max_ns = 0.5"),
    ("slew_max_ns = 0.005", "slew_min_ns = 0.01 (the default) is not below slew_max_ns = 0.005")])
def test_slew_range_upside_down_fails(write_config, lines, shown):
    path = write_config(["inv_1"], grid=f"[grid]\n{lines}\n")
    with pytest.raises(ConfigError) as error:
        load_config(path)
    assert str(error.value) == f"{path}: [grid] {shown}"


def test_slew_range_just_open_loads(write_config):
    config = load_config(write_config(["inv_1"], grid="[grid]\nslew_min_ns = 0.5\n"
                                      "slew_max_ns = 0.5000001\n"))
    assert config.grid.slews()[0] < config.grid.slews()[-1]


@pytest.mark.parametrize("command", [["check"], ["characterise", "-j", "1"], ["effort", "-j", "1"],
                                     ["converge", "-j", "1"], ["report", "arcs"]])
def test_every_command_refuses_upside_down_slews(write_config, tmp_path, capsys, command):
    path = write_config(["inv_1"], grid="[grid]\nslew_min_ns = 2.0\n")
    arguments = [command[0], *command[1:], "--config", str(path)]
    if command[0] in ("check", "report"):
        arguments += ["--report" if command[0] == "check" else "--out", str(tmp_path / "out.md")]
    assert main(arguments) == 2
    assert capsys.readouterr().err == (f"pesad: {path}: [grid] slew_min_ns = 2 is not below "
                                       f"slew_max_ns = 1.5 (the default)\n")
    assert not (tmp_path / "out.md").exists() and not (tmp_path / "build").exists()


@pytest.mark.parametrize("text, message", [
    ("corners = []", r"\[run\] corners is \[\], not a list of corner names"),
    ('corners = "tt_025C_1v80"', r"\[run\] corners is 'tt_025C_1v80', not a list"),
    ('corners = ["tt_025C_1v80", "nokit_025C"]', r"corner 'nokit_025C' \(asked for by \[run\] "
                                                 r"corners of .*\) is not defined"),
    ('cells = ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_1"]',
     r"\[run\] cells names sky130_fd_sc_hd__inv_1 more than once"),
    ("cells = []", r"\[run\] cells is \[\], not a list of cell names")])
def test_bad_run_lists_fail(write_config, text, message):
    path = write_config(["inv_1"])
    key = text.split()[0]
    lines = [line for line in path.read_text().splitlines() if not line.startswith(key)]
    lines.insert(1, text)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ConfigError, match=message):
        load_config(path)
    with pytest.raises(ConfigError, match=message):
        load_config(path, only_corners=["tt_025C_1v80"], only_cells=["sky130_fd_sc_hd__inv_1"])


def check_unextracted(write_config, tmp_path, capsys, name):
    """pesad check on a configuration of one cell at the default netlists, none extracted;
    returns the netlist path and what the command printed."""
    path = write_config(["inv_1"])
    path.write_text(path.read_text().replace(f'netlists    = "{REPOSITORY}/build/extracted/'
                                             '{cell}.spice"\n', "")
                    .replace('"sky130_fd_sc_hd__inv_1"', f'"{name}"'))
    assert main(["check", "--config", str(path), "--report", str(tmp_path / "out.md")]) == 2
    assert not (tmp_path / "out.md").exists()
    return tmp_path / "build" / "extracted" / f"{name}.spice", capsys.readouterr().err


def test_missing_netlist_says_how_to_extract(write_config, tmp_path, capsys):
    name = "sky130_fd_sc_hd__o22ai_1"
    netlist, error = check_unextracted(write_config, tmp_path, capsys, name)
    assert error == (f"pesad: {netlist}: no netlist of {name}, write it with "
                     f"`signoff extract signoff/pesad.toml {name}`\n")

    # another netlist folder names the setting instead
    config = load_config(write_config(["o22ai_1"], netlists=tmp_path / "cells" / "{cell}.spice"))
    with pytest.raises(NetlistError) as error:
        plan.cell_netlist(config, name)
    assert str(error.value) == (f"{tmp_path}/cells/{name}.spice: no netlist of {name}, [run] "
                                f'netlists = "{tmp_path}/cells/{{cell}}.spice" of {config.path} '
                                f"names it")


@pytest.mark.parametrize("name, nearest", [
    ("sky130_fd_sc_hd__o22ai_l", "sky130_fd_sc_hd__o22ai_4, sky130_fd_sc_hd__o22ai_2, "
                                 "sky130_fd_sc_hd__o22ai_1"),
    ("nokit_inverter_1", "none")], ids=["misspelt", "no such cell"])
def test_cell_the_kit_lacks_is_refused_as_such(write_config, tmp_path, capsys, name, nearest):
    netlist, error = check_unextracted(write_config, tmp_path, capsys, name)
    assert error == (f"pesad: {netlist}: no netlist of {name}, and the kit has no cell of that "
                     f"name to extract (nearest: {nearest})\n")


# ------------------------------------------------------------------
# Main jobs
# ------------------------------------------------------------------

@pytest.mark.parametrize("points, blocks", [(4, [range(0, 4)]), (8, [range(0, 8)]),
                                            (9, [range(0, 7), range(7, 9)]),
                                            (16, [range(0, 4), range(4, 8), range(8, 12),
                                                  range(12, 16)])])
def test_row_blocks_stay_within_job_bound(points, blocks):
    assert plan.row_blocks(points) == blocks
    assert all(2 * points * len(rows) <= plan.JOB_TRANSIENTS for rows in blocks)


# ------------------------------------------------------------------
# Exit codes
# ------------------------------------------------------------------

def test_bad_config_exits_2(write_config, capsys):
    from pesad.cli import main
    assert main(["characterise", "--config", str(write_config(["inv_1"], kit="nokit"))]) == 2
    assert "nokit" in capsys.readouterr().err


def test_failed_job_exits_1(write_config, monkeypatch, capsys):
    from pesad import characterise
    from pesad.cli import main

    def run(config, workers, use_cache=True):
        return {}, [("tt_025C_1v80/sky130_fd_sc_hd__inv_1/main", "3 expected values missing",
                     "build/runs/tt_025C_1v80/sky130_fd_sc_hd__inv_1/main/ngspice.log")]

    monkeypatch.setattr(characterise, "run", run)
    assert main(["characterise", "--config", str(write_config(["inv_1"]))]) == 1


# ------------------------------------------------------------------
# Grid size
# ------------------------------------------------------------------

@pytest.mark.parametrize("points", [4, 16])
def test_grid_points_in_range(write_config, points):
    config = load_config(write_config(["inv_1"], grid=f"[grid]\npoints = {points}\n"))
    assert config.grid.points == points
    slews = config.grid.power_slews()
    assert len(set(slews)) == 3


@pytest.mark.parametrize("points", ["3", "17", "8.0", '"8"', "true"])
def test_grid_points_refused(write_config, points):
    path = write_config(["inv_1"], grid=f"[grid]\npoints = {points}\n")
    with pytest.raises(ConfigError, match=r"\[grid\] points .* from 4 to 16"):
        load_config(path)


def test_grid_number_garbled(write_config):
    path = write_config(["inv_1"], grid='[grid]\nslew_max_ns = "1.5"\n')
    with pytest.raises(ConfigError, match="slew_max_ns"):
        load_config(path)


def test_spice_layer_below_plan():
    import subprocess
    import sys
    code = "import sys, pesad.spice; print('pesad.plan' in sys.modules)"
    shown = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, check=True)
    assert shown.stdout.strip() == "False"


# ------------------------------------------------------------------
# One edge a transient
# ------------------------------------------------------------------

def test_point_is_two_single_edge_transients(write_config, load_cell, load_logic):
    config = load_config(write_config(["a21oi_1"]))
    corner = config.corners[0]
    logic = load_logic("extracted", "a21oi_1")
    vdd, zero = plan.fmt(corner.vdd), plan.fmt(0.0)
    (state,) = [s for s in plan.all_states(logic, "Y")
                if s.pin == "A1" and s.side == {"A2": 1, "B1": 0}]
    slew, load, window = 0.3583859e-9, 1.0115e-15, 2e-9
    pair = plan.arc_point(logic, corner, config.grid, "y_p", state, slew, load, window)

    # the pin holds its level until the edge and keeps the other level to the stop time
    expected = [("1", "rise", "fall", zero, vdd), ("2", "fall", "rise", vdd, zero)]
    for point, (number, pin_edge, out_edge, start, end) in zip(pair, expected):
        sources = {pin: vector.split() for pin, vector in point["sources"].items()}
        assert (point["n"], point["in_edge"], point["out_edge"]) == (number, pin_edge, out_edge)
        assert sources["A1"][1::2] == [start, start, end]
        assert float(sources["A1"][0]) == 0.0
        assert float(sources["A1"][2]) == float(point["t1"]) == plan.START
        assert float(sources["A1"][4]) - plan.START == pytest.approx(slew / 0.6, rel=1e-6, abs=0)
        assert point["slew"] == slew
        assert plan.span(point) == pytest.approx(slew / 0.6 + window, rel=1e-6, abs=0)
        assert (sources["A2"][1::2], sources["B1"][1::2]) == ([vdd] * 3, [zero] * 3)
        assert point["loads"] == {"Y": plan.fmt(load)}

    # each transient measures its own edge and integrates over its own window
    context = plan.deck_context(config, corner, load_cell("extracted", "a21oi_1"), logic, "main")
    context["arcs"] = pair
    context["parts"] = ["arcs.sp"]
    blocks = spice.render(**context).split("\ntran ")[1:]
    assert len(blocks) == 2
    for block, point, (number, pin_edge, out_edge, _, _) in zip(blocks, pair, expected):
        assert re.search(rf"^meas tran y_p_d{number} trig v\(A1\) val=\S+ td=0 {pin_edge}=1 "
                         rf"targ v\(Y\) val=\S+ td=0 {out_edge}=1$", block, re.MULTILINE)
        assert re.search(rf"^meas tran y_p_q{number} integ i\(v_vpwr\) "
                         rf"from={point['t1']} to={point['tstop']}$", block, re.MULTILINE)
        assert re.search(rf"^meas tran y_p_i{number} trig v\(A1\) val=\S+ td=0 {pin_edge}=1 "
                         rf"targ v\(A1\) val=\S+ td=0 {pin_edge}=1$", block, re.MULTILINE)
        assert block.count("meas tran") == 4


# ------------------------------------------------------------------
# Step count of a transient
# ------------------------------------------------------------------

def longest(deck):
    """The largest stop time of the deck's transients, in s."""
    return max(float(line.split()[2]) for line in deck.splitlines() if line.startswith("tran "))


def fake_probe(logic):
    return SimpleNamespace(limits={name: 50e-15 for name in logic.outputs},
                           predict=lambda output, slew, load: 1e-9)


@pytest.mark.parametrize("kind", ["probe", "main"])
@pytest.mark.parametrize("margin, refused", [(0.5, True), (-0.5, False)],
                         ids=["just past", "just inside"])
def test_step_limit(write_config, extracted_netlist, kind, margin, refused):
    extracted_netlist("inv_1")
    config = load_config(write_config(["inv_1"]))
    cell, logic = load_cells(config)[config.cells[0]]
    corner = config.corners[0]

    def job(config):
        if kind == "probe":
            return plan.probe_job(config, corner, cell, logic)
        part = plan.main_parts(logic, config.grid)[0]
        return plan.main_job(config, corner, cell, logic, fake_probe(logic), part)

    # the stop times do not depend on the step ceiling
    stop = longest(job(config).deck)
    narrowed = replace(config, grid=replace(config.grid,
                                            step_ceiling=stop / (plan.STEP_LIMIT + margin)))
    if not refused:
        assert longest(job(narrowed).deck) == stop
        return
    with pytest.raises(ConfigError) as error:
        job(narrowed)
    assert str(error.value).startswith("tt_025C_1v80/sky130_fd_sc_hd__inv_1: transient ")
    assert f"is {plan.STEP_LIMIT + 1} steps of the" in str(error.value)
    assert f"above the limit of {plan.STEP_LIMIT}" in str(error.value)


def test_runaway_slew_stops_before_any_simulation(standin, write_config, capsys):
    config = write_config(["inv_1"], grid="[grid]\npoints = 16\nslew_max_ns = 1e6\n"
                                          "max_transition_ns = 1e3\n")
    assert main(["characterise", "--config", str(config), "-j", "1"]) == 2
    error = capsys.readouterr().err
    assert error.startswith("pesad: tt_025C_1v80/sky130_fd_sc_hd__inv_1: transient y_tc01 of 8000 ns "
                            "is 400002 steps")
    assert error.count("\n") == 1
    assert standin.runs == []
