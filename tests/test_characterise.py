# ------------------------------------------------------------------
# test_characterise.py   failed jobs, reruns and stale outputs
# ------------------------------------------------------------------

import json
import os
import signal

import pytest

import standin as stand_in
from pesad import characterise, liberty, plan, spice, tables
from pesad.cli import main
from standin import LEAKAGE

INV = "sky130_fd_sc_hd__inv_1"
NOR = "sky130_fd_sc_hd__nor2_1"
TT = "tt_025C_1v80"
SS = "ss_100C_1v60"
GRID = "[grid]\npoints = 4\n"


@pytest.fixture
def two_cells(write_config, extracted_netlist):
    extracted_netlist("inv_1")
    extracted_netlist("nor2_1")
    return write_config(["inv_1", "nor2_1"], corners=(TT, SS), grid=GRID)


def outputs(config_path):
    build = config_path.parent / "build"
    return dict(lib={corner: build / "lib" / corner / f"pesad_{corner}.lib" for corner in (TT, SS)},
                tables={(corner, cell): build / "tables" / corner / f"{cell}.json"
                        for corner in (TT, SS) for cell in (INV, NOR)},
                verilog={cell: build / "verilog" / f"{cell}.v" for cell in (INV, NOR)},
                failed=build / "runs" / "failed.txt")


def cells_in(library):
    return [line.split('"')[1] for line in library.read_text().splitlines()
            if line.startswith("    cell (")]


def characterise_run(config_path):
    return main(["characterise", "--config", str(config_path), "-j", "1", "--no-cache"])


# ------------------------------------------------------------------
# Failure path
# ------------------------------------------------------------------

@pytest.mark.parametrize("phase", ["probe", "main/Y/s0"])
def test_failed_job_leaves_cell_out(standin, two_cells, phase, capsys):
    standin.fail(TT, INV, phase)
    assert characterise_run(two_cells) == 1
    files = outputs(two_cells)

    # both attempts ran and aborted, and nothing of the cell is written
    assert standin.runs.count((TT, INV, phase)) == 2
    assert cells_in(files["lib"][TT]) == [NOR]
    assert cells_in(files["lib"][SS]) == [INV, NOR]
    assert not files["tables"][(TT, INV)].exists()
    assert files["tables"][(TT, NOR)].is_file()

    # the failure is listed with its log
    listed = files["failed"].read_text().splitlines()
    assert len(listed) == 1
    assert listed[0].startswith(f"{TT}/{INV}/{phase}: ")
    assert "aborted" in listed[0]
    assert f"runs/{TT}/{INV}/{phase}/ngspice.log" in listed[0]
    assert f"failed {TT}/{INV}/{phase}" in capsys.readouterr().err


def test_window_guard_fails_one_cell(standin, two_cells):
    # window probes whose delay plus transition is negative predict no window
    standin.figures.update({f"y_{name}0_d{edge}": -5e-9
                            for name in ("vs", "vl", "ws", "wl") for edge in (1, 2)})
    config = plan.load_config(two_cells, only_cells=[INV], only_corners=[TT])
    written, failures = characterise.run(config, 1, use_cache=False)
    assert written == {}
    assert len(failures) == 2
    label, error, log = failures[0]
    assert label == f"{TT}/{INV}/probe"
    assert "window prediction" in error and "not positive" in error

    # nor2_1, left out of the simulation, has no tables to be written from
    assert failures[1][0] == f"{TT}/{NOR}"
    assert failures[1][1].startswith(f"left out of the Liberty of {TT}: it has no tables")


@pytest.mark.parametrize("load_min, failed", [("0.04", True), ("0.0399", False)])
def test_load_limit_at_least_smallest_load(standin, write_config, extracted_netlist, capsys,
                                           load_min, failed):
    # the stand-in's load limit is 40 fF
    extracted_netlist("inv_1")
    path = write_config(["inv_1"], grid=f"{GRID}load_min_pf = {load_min}\n")
    assert characterise_run(path) == (1 if failed else 0)
    message = (f"{TT}/{INV}/probe: load limit of Y (0.04 pF) is not above [grid] load_min_pf "
               f"= {load_min}")
    assert (message in capsys.readouterr().err) == failed


# ------------------------------------------------------------------
# Stale outputs
# ------------------------------------------------------------------

def test_cell_fails_at_one_of_two_corners(standin, two_cells):
    files = outputs(two_cells)
    assert characterise_run(two_cells) == 0
    assert all(path.is_file() for group in ("lib", "tables", "verilog")
               for path in files[group].values())
    assert not files["failed"].exists()

    # one corner: that corner's entries go, the Verilog and the other corner stay
    standin.fail(SS, NOR, "main/Y/s1")
    assert characterise_run(two_cells) == 1
    assert cells_in(files["lib"][SS]) == [INV]
    assert cells_in(files["lib"][TT]) == [INV, NOR]
    assert not files["tables"][(SS, NOR)].exists()
    assert files["tables"][(TT, NOR)].is_file()
    assert files["verilog"][NOR].is_file()

    # both corners: the Verilog goes too
    standin.fail(SS, NOR, "main/Y/s1")
    standin.fail(TT, NOR, "probe")
    assert characterise_run(two_cells) == 1
    assert cells_in(files["lib"][TT]) == [INV]
    assert not files["tables"][(TT, NOR)].exists()
    assert not files["verilog"][NOR].exists()
    assert files["verilog"][INV].is_file()

    # a corner with no cell written loses its Liberty
    standin.fail(SS, NOR, "main/Y/s1")
    standin.fail(SS, INV, "probe")
    assert characterise_run(two_cells) == 1
    assert not files["lib"][SS].exists()
    assert cells_in(files["lib"][TT]) == [INV, NOR]
    assert files["verilog"][NOR].is_file()


def removals(capsys):
    return [line for line in capsys.readouterr().err.splitlines()
            if line.startswith("pesad: removed ")]


def without_nor(two_cells, capsys):
    """Outputs of a run of both cells, then nor2_1 dropped from [run] cells."""
    files = outputs(two_cells)
    assert characterise_run(two_cells) == 0
    capsys.readouterr()
    two_cells.write_text(two_cells.read_text().replace(f', "{NOR}"', ""))
    return files


def test_shorter_cell_list_removes_stale_outputs(standin, two_cells, capsys):
    # nothing of nor2_1 is left at the corners run
    files = without_nor(two_cells, capsys)
    assert characterise_run(two_cells) == 0
    assert cells_in(files["lib"][TT]) == [INV]
    assert cells_in(files["lib"][SS]) == [INV]
    assert not files["tables"][(TT, NOR)].exists()
    assert not files["tables"][(SS, NOR)].exists()
    assert not files["verilog"][NOR].exists()
    assert all(files[group][key].is_file() for group, key in
               (("tables", (TT, INV)), ("tables", (SS, INV)), ("verilog", INV)))
    assert removals(capsys) == [
        f"pesad: removed {files['tables'][(TT, NOR)]}: not in the Liberty of {TT}",
        f"pesad: removed {files['tables'][(SS, NOR)]}: not in the Liberty of {SS}",
        f"pesad: removed {files['verilog'][NOR]}: cell written at no corner"]


def test_shorter_cell_list_at_one_corner_keeps_the_other(standin, two_cells, capsys):
    # the corner not run keeps nor2_1 and with it the Verilog
    files = without_nor(two_cells, capsys)
    assert main(["characterise", "--config", str(two_cells), "-j", "1", "--corner", TT]) == 0
    assert cells_in(files["lib"][TT]) == [INV]
    assert cells_in(files["lib"][SS]) == [INV, NOR]
    assert not files["tables"][(TT, NOR)].exists()
    assert files["tables"][(SS, NOR)].is_file()
    assert files["verilog"][NOR].is_file()
    assert removals(capsys) == [
        f"pesad: removed {files['tables'][(TT, NOR)]}: not in the Liberty of {TT}"]


def test_cell_option_narrows_simulation_not_library(standin, two_cells, capsys):
    files = outputs(two_cells)
    assert characterise_run(two_cells) == 0
    before = {path: path.read_text() for group in ("lib", "tables", "verilog")
              for path in files[group].values()}
    capsys.readouterr()

    # only inv_1 simulated, both cells stay in both Liberty files, unchanged
    runs = len(standin.runs)
    assert main(["characterise", "--config", str(two_cells), "-j", "1", "--no-cache",
                 "--cell", INV]) == 0
    assert {cell for _, cell, _ in standin.runs[runs:]} == {INV}
    assert {path: path.read_text() for path in before} == before
    out, err = capsys.readouterr()
    assert f"pesad: {TT}: wrote 2 cells ({INV}, {NOR}), 1 from current tables" in out
    assert "removed" not in err and "left out" not in err

    # a corner left out of the run is not rewritten
    assert main(["characterise", "--config", str(two_cells), "-j", "1", "--cell", NOR,
                 "--corner", SS]) == 0
    assert cells_in(files["lib"][SS]) == [INV, NOR]
    assert {path: path.read_text() for path in before} == before


def test_tables_state_their_units(standin, two_cells):
    files = outputs(two_cells)
    assert characterise_run(two_cells) == 0
    data = json.loads(files["tables"][(TT, INV)].read_text())
    assert data["units"] == dict(time="s", capacitance="F", energy="J", power="W")

    # the stand-in's 2 fC input charge at 1.8 V, in F, and its 0.1 ns delay, in s
    assert data["capacitance"]["A"]["rise"] == pytest.approx(2e-15 / 1.8, rel=1e-9, abs=0)
    assert data["states"][0]["delay"]["rise"][0][0] == pytest.approx(0.1e-9, rel=1e-9, abs=0)
    assert "rise_capacitance : 0.001111111;" in files["lib"][TT].read_text()


def test_cell_left_out_without_current_tables(standin, two_cells, capsys):
    files = outputs(two_cells)
    assert characterise_run(two_cells) == 0
    capsys.readouterr()

    # tables from other inputs, and no tables at all
    stale = files["tables"][(TT, NOR)]
    stale.write_text(stale.read_text().replace('"stamp": "', '"stamp": "0', 1))
    files["tables"][(SS, NOR)].unlink()
    assert main(["characterise", "--config", str(two_cells), "-j", "1", "--cell", INV]) == 1
    assert cells_in(files["lib"][TT]) == [INV]
    assert cells_in(files["lib"][SS]) == [INV]
    assert stale.is_file() and files["verilog"][NOR].is_file()
    notes = [line for line in capsys.readouterr().err.splitlines() if "left out" in line]
    assert notes == [
        f"pesad: failed {TT}/{NOR}: left out of the Liberty of {TT}: its tables at {TT} were "
        f"made from another netlist, other settings or another version, and `pesad characterise "
        f"--cell {NOR}` simulates it",
        f"pesad: failed {SS}/{NOR}: left out of the Liberty of {SS}: it has no tables at {SS}, "
        f"and `pesad characterise --cell {NOR}` simulates it"]

    # a garbled file is no table either
    stale.write_text(stale.read_text()[:-20])
    assert main(["characterise", "--config", str(two_cells), "-j", "1", "--cell", INV,
                 "--corner", TT]) == 1
    assert cells_in(files["lib"][TT]) == [INV]
    assert (f"pesad: failed {TT}/{NOR}: left out of the Liberty of {TT}: its tables {stale} are "
            f"unreadable" in capsys.readouterr().err)

    # simulating it brings it back
    assert main(["characterise", "--config", str(two_cells), "-j", "1", "--cell", NOR]) == 0
    assert cells_in(files["lib"][TT]) == [INV, NOR]
    assert cells_in(files["lib"][SS]) == [INV, NOR]


def test_cell_option_outside_run_cells_refused(two_cells, capsys):
    other = "sky130_fd_sc_hd__nand2_1"
    assert main(["characterise", "--config", str(two_cells), "-j", "1", "--cell", other]) == 2
    err = capsys.readouterr().err
    assert err == (f"pesad: {two_cells}: --cell {other} is not among the [run] cells, which the "
                   f"Liberty holds; add it to [run] cells first\n")
    assert not (two_cells.parent / "build" / "lib").exists()


def test_removal_printed_for_failed_cell(standin, two_cells, capsys):
    files = outputs(two_cells)
    assert characterise_run(two_cells) == 0
    capsys.readouterr()

    standin.fail(SS, INV, "probe")
    standin.fail(SS, NOR, "probe")
    assert characterise_run(two_cells) == 1
    removed = [line for line in removals(capsys) if "removed" in line]
    assert removed == [f"pesad: removed {files['lib'][SS]}: no cell written at {SS}",
                       f"pesad: removed {files['tables'][(SS, INV)]}: not in the Liberty of {SS}",
                       f"pesad: removed {files['tables'][(SS, NOR)]}: not in the Liberty of {SS}"]
    assert all(path.is_file() for path in files["verilog"].values())


# ------------------------------------------------------------------
# Signal while the outputs are written
# ------------------------------------------------------------------

@pytest.mark.parametrize("number", [signal.SIGINT, signal.SIGTERM], ids=["SIGINT", "SIGTERM"])
def test_signal_while_writing_leaves_one_set(standin, two_cells, monkeypatch, capsys, number):
    files = outputs(two_cells)
    written = [path for group in ("lib", "tables", "verilog") for path in files[group].values()]
    cost = two_cells.parent / "build" / "runs" / "cost.json"
    assert characterise_run(two_cells) == 0
    before = {path: path.read_text() for path in written + [cost]}
    capsys.readouterr()

    # slower delays, and the signal right after the first file of the new set
    slower = tuple((ending, 0.2e-9 if ending in ("_d1", "_d2") else figure)
                   for ending, figure in stand_in.VALUES)
    monkeypatch.setattr(stand_in, "VALUES", slower)
    calls = []

    def write_then_signal(path, text):
        real_write(path, text)
        calls.append(path)
        if len(calls) == 1:
            os.kill(os.getpid(), number)
    real_write = liberty.write_atomic
    monkeypatch.setattr(liberty, "write_atomic", write_then_signal)
    monkeypatch.setattr(spice, "_halt", spice.Halt())

    assert characterise_run(two_cells) == 128 + number
    assert len(calls) > 1
    assert all(path.read_text() != before[path] for path in written + [cost])
    assert all("0.2000000" in files["lib"][corner].read_text() for corner in (TT, SS))
    assert all("(0.2000, 0.2000)" in files["verilog"][cell].read_text() for cell in (INV, NOR))
    name = signal.Signals(number).name
    assert capsys.readouterr().err.endswith(
        f"pesad: {name} received while the outputs were written, held until the set was "
        f"whole, finished jobs stay in the cache\n")


# ------------------------------------------------------------------
# Rerun
# ------------------------------------------------------------------

def test_rerun_replaces_whole_job(standin, two_cells):
    config = plan.load_config(two_cells, only_cells=[NOR], only_corners=[TT])
    corner = config.corners[0]
    standin.fail(TT, NOR, "probe", times=1)
    probes, results, failures = characterise.run_phases(
        config, characterise.load_cells(config), 1, None, [("main", config.grid)])
    assert failures == []
    assert standin.runs.count((TT, NOR, "probe")) == 2

    # the probe result carries the doubled job, deck and layout alike
    (probe_result,) = [r for r in results if r.job.phase == "probe"]
    cell, logic = characterise.load_cells(config)[NOR]
    doubled = plan.probe_job(config, corner, cell, logic, stop_scale=2.0,
                             leakage_reltol=plan.LEAKAGE_RERUN_RELTOL)
    assert probe_result.job.deck == doubled.deck
    assert probe_result.job.layout == doubled.layout

    # A quiet with B high: energy over the doubled window, worked by hand
    key = "ip_a_0_0"
    start = plan.START
    rise_window = 2 * plan.PINPOWER_WINDOW + 10e-12 / 0.6
    window = doubled.layout["pinpower"][key]["windows"][0]
    assert window == pytest.approx(rise_window, rel=1e-6, abs=0)
    assert f"from={plan.fmt(start)} to={plan.fmt(start + rise_window)}" in doubled.deck
    energy = 3e-15 * 1.8 - LEAKAGE * rise_window
    assert probes[(TT, NOR)].pin_energy["A"]["rise"][0] == pytest.approx(energy, rel=1e-6, abs=0)


def test_rerun_cache_entry_keeps_layout(standin, two_cells, tmp_path):
    config = plan.load_config(two_cells, only_cells=[NOR], only_corners=[TT])
    corner = config.corners[0]
    cell, logic = characterise.load_cells(config)[NOR]

    def job():
        first = plan.probe_job(config, corner, cell, logic)
        first.rerun = lambda: plan.probe_job(config, corner, cell, logic, stop_scale=2.0)
        return first

    cache = tmp_path / "cache"
    standin.fail(TT, NOR, "probe", times=1)
    ran = spice.run_job(job(), cache=cache)
    assert ran.ok and ran.runs == 2

    # a restart takes the stored values on the rerun's layout
    stored = spice.run_job(job(), cache=cache)
    assert stored.cached and stored.values == ran.values
    assert stored.job.layout == ran.job.layout
    assert stored.job.layout != job().layout
    assert standin.runs.count((TT, NOR, "probe")) == 2


def test_extrapolation_note_below_minus_40():
    def corner(temp):
        return plan.Corner("ff_x", "ff", 1.95, temp)
    assert characterise.extrapolation_note(corner(-40.0)) == ""
    assert "extrapolates" in characterise.extrapolation_note(corner(-41.0))
    assert "-40 C" in characterise.extrapolation_note(corner(-55.0))
