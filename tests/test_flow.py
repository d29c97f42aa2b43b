# ------------------------------------------------------------------
# test_flow.py   main jobs, merge, cache keys and windows
# ------------------------------------------------------------------

import json
import re
import shutil

import pytest

from pesad import plan, spice, tables
from pesad.converge import tightened
from pesad.logic import analyse
from pesad.netlist import read_netlist

A21OI = "sky130_fd_sc_hd__a21oi_1"
FA = "sky130_fd_sc_hd__fa_1"
INV = "sky130_fd_sc_hd__inv_1"


def read_cell(config, name):
    cell = read_netlist(config.netlist(name), cell=name, supplies=config.supplies)
    return cell, analyse(cell)


def stand_in_probe(config, corner, name, limit=70e-15, outputs=("Y",)):
    grid = config.grid
    windows = ([grid.slew_min, grid.slew_max], [grid.load_min, limit],
               [[40e-12, 1.5e-9], [0.5e-9, 2.5e-9]])
    return tables.Probe(cell=name, corner=corner, limits=dict.fromkeys(outputs, limit),
                        windows=dict.fromkeys(outputs, windows))


def plan_jobs(config, name=A21OI, grid=None, kind="main"):
    corner = config.corners[0]
    grid = grid or config.grid
    cell, logic = read_cell(config, name)
    probe = stand_in_probe(config, corner, name, outputs=logic.outputs)
    parts = plan.main_parts(logic, grid)
    return [plan.probe_job(config, corner, cell, logic)] + [
        plan.main_job(config, corner, cell, logic, probe, part, grid=grid, kind=kind)
        for part in parts]


@pytest.mark.parametrize("points", [4, 12, 16])
def test_measure_names_unique(tmp_path, write_config, extracted_netlist, points):
    extracted_netlist("a21oi_1")
    config = plan.load_config(write_config(["a21oi_1"], grid=f"[grid]\npoints = {points}\n"))
    expected = [name for main in plan_jobs(config)[1:] for name in main.expected]
    assert len(expected) == 5 * 8 * points * points
    assert len(set(expected)) == len(expected)


def merge_input(config, drop=None, twice=None, cell_name=A21OI):
    cell, logic = read_cell(config, cell_name)
    jobs = plan_jobs(config, cell_name)[1:]
    parts = [(job, {name: float(number) for number, name in enumerate(job.expected)})
             for job in jobs]
    if twice is not None:
        parts.append(parts[twice])
    if drop is not None:
        del parts[drop]
    return parts, logic


@pytest.mark.parametrize("points, phases", [
    (8, ["main/Y/s0", "main/Y/s1", "main/Y/s2", "main/Y/s3", "main/Y/s4"]),
    (16, [f"main/Y/s{state}/r{first}-{first + 3}" for state in range(5)
          for first in (0, 4, 8, 12)])])
def test_main_split_per_state_and_rows(write_config, extracted_netlist, points, phases):
    extracted_netlist("a21oi_1")
    config = plan.load_config(write_config(["a21oi_1"], grid=f"[grid]\npoints = {points}\n"))
    jobs = plan_jobs(config)[1:]
    assert [job.phase for job in jobs] == phases
    assert all(job.deck.count("\ntran ") <= plan.JOB_TRANSIENTS for job in jobs)
    assert len({job.folder for job in jobs}) == len(jobs)

    parts, logic = merge_input(config)
    merged, values = plan.merge_main(parts, logic, config.grid)
    assert len(merged.layout["points"]) == 5 * points * points
    assert len(values) == 5 * 8 * points * points
    assert merged.phase == "main" and merged.folder.name == "main"
    assert merged.layout["loads"]["Y"] == jobs[0].layout["loads"]["Y"]

    # parts finish in any order, and the points keep the order of states and rows
    backwards, _ = plan.merge_main(parts[::-1], logic, config.grid)
    assert list(backwards.layout["points"]) == list(merged.layout["points"])
    assert list(merged.layout["points"])[:2] == ["y_s0_0_0", "y_s0_0_1"]
    assert list(merged.layout["points"])[-1] == f"y_s4_{points - 1}_{points - 1}"


@pytest.mark.parametrize("drop, twice, message", [
    (0, None, "main jobs hold 256 of 320 points"),
    (4, None, "main jobs hold 256 of 320 points"),
    (None, 2, "point y_s2_0_0 in two main jobs")])
def test_main_merge_refuses_missing_or_repeated_part(write_config, extracted_netlist, drop,
                                                     twice, message):
    extracted_netlist("a21oi_1")
    config = plan.load_config(write_config(["a21oi_1"]))
    parts, logic = merge_input(config, drop, twice)
    with pytest.raises(plan.PlanError, match=message):
        plan.merge_main(parts, logic, config.grid)


def test_merge_two_outputs_in_either_order(write_config, extracted_netlist):
    extracted_netlist("fa_1")
    config = plan.load_config(write_config(["fa_1"], grid="[grid]\npoints = 4\n"))
    parts, logic = merge_input(config, cell_name=FA)
    assert logic.outputs == ["COUT", "SUM"]
    forward, _ = plan.merge_main(parts, logic, config.grid)
    backward, _ = plan.merge_main(parts[::-1], logic, config.grid)

    # every COUT state ahead of every SUM state, then states, rows and loads in order
    points = [(where["output"], where["state"], where["slew"], where["load"])
              for where in forward.layout["points"].values()]
    assert [output for output, *_ in points] == ["COUT"] * 6 * 16 + ["SUM"] * 12 * 16
    assert points == sorted(points)
    assert list(backward.layout["points"]) == list(forward.layout["points"])


def keys(jobs):
    return [spice.cache_key(job.deck) for job in jobs]


# ------------------------------------------------------------------
# Cache
# ------------------------------------------------------------------

@pytest.fixture
def copied_config(tmp_path, write_config, extracted_netlist, tool):
    tool("ngspice")
    folder = tmp_path / "extracted"
    folder.mkdir()
    shutil.copy(extracted_netlist("a21oi_1"), folder)
    config = plan.load_config(write_config(["a21oi_1"], netlists=folder / "{cell}.spice"))
    return config, folder / f"{A21OI}.spice"


def resize(netlist):
    """Widen the A1 pull-down (X0) from 0.65 um to 0.66 um."""
    lines = netlist.read_text().splitlines(keepends=True)
    edited = [line.replace("w=0.65 ", "w=0.66 ") if line.startswith("X0 ") else line
              for line in lines]
    assert sum(old != new for old, new in zip(lines, edited)) == 1
    netlist.write_text("".join(edited))


def test_netlist_edit_misses_cache(copied_config):
    config, netlist = copied_config
    before = keys(plan_jobs(config))
    assert keys(plan_jobs(config)) == before
    assert len(set(before)) == len(before)

    resize(netlist)
    after = keys(plan_jobs(config))
    assert not set(after) & set(before)


def test_cached_job_skips_ngspice(copied_config, tmp_path, monkeypatch):
    config, netlist = copied_config
    cache = tmp_path / "cache"
    cache.mkdir()
    job = plan_jobs(config)[0]
    (key,) = keys([job])
    values = {name: 1e-12 for name in job.expected}
    (cache / f"{key}.json").write_text(json.dumps({"job": job.label, "seconds": 3.0,
                                                   "values": values}))

    runs = []

    def ngspice(folder, deck):
        runs.append(deck)
        return 1, "", 0.0

    monkeypatch.setattr(spice, "run_ngspice", ngspice)
    result = spice.run_job(job, cache=cache)
    assert result.ok and result.cached
    assert result.runs == 0 and runs == []
    assert result.values == values

    resize(netlist)
    edited = plan_jobs(config)[0]
    result = spice.run_job(edited, cache=cache)
    assert not result.cached
    assert len(runs) == 1


# ------------------------------------------------------------------
# Tightened deck
# ------------------------------------------------------------------

def test_tightened_deck_settings(write_config, extracted_netlist):
    extracted_netlist("a21oi_1")
    config = plan.load_config(write_config(["a21oi_1"]))

    # 0.7425 um2 of gate at 5e-19 C per um2, tightened to 5e-20
    runs = {"main":      (config.grid, ".options chgtol=3.7125e-19 trtol=1 reltol=5e-05",
                          20e-12),
            "main_fine": (tightened(config.grid),
                          ".options chgtol=3.7125e-20 trtol=1 reltol=5e-06", 10e-12)}

    for kind, (grid, options, ceiling) in runs.items():
        job = plan_jobs(config, grid=grid, kind=kind)[1]
        assert job.phase == f"{kind}/Y/s0"
        assert re.findall(r"^\.options .*$", job.deck, re.MULTILINE) == [options]
        steps = re.findall(r"^tran (\S+) \S+ 0 (\S+)$", job.deck, re.MULTILINE)
        assert len(steps) == 2 * 64
        tops = [float(top) for _, top in steps]
        assert tops == [pytest.approx(ceiling, rel=1e-12, abs=0)] * len(steps)
        assert all(float(first) <= float(top) for first, top in steps)


# ------------------------------------------------------------------
# Window prediction
# ------------------------------------------------------------------

def window_deck(config, corner, cell, logic, points):
    """Both arcs.sp transients per (key, slew, load), with a window far beyond the prediction."""
    context = plan.deck_context(config, corner, cell, logic, "window")
    state = plan.all_states(logic, "Y")[0]
    expected = []
    for key, slew, load in points:
        context["arcs"] += plan.transient(logic, corner, config.grid, key, state, slew, 10e-9,
                                          {"Y": plan.fmt(load)}, note=f"{key} window check")
        expected += plan.arc_values(key)
    context["parts"] = ["arcs.sp"]
    return spice.render(**context), expected


def test_window_prediction(tmp_path, write_config, extracted_netlist, tool):
    tool("ngspice")
    extracted_netlist("inv_1")
    config = plan.load_config(write_config(["inv_1"]))
    corner = config.corners[0]
    cell, logic = read_cell(config, INV)

    # probe phase
    job = plan.probe_job(config, corner, cell, logic)
    result = spice.run_job(job, cache=None)
    assert result.ok, result.error
    probe = tables.read_probe(job, result.values, config.grid)

    # leakage without the gmin artefact: 1e-12 S at the high node alone would add 3.2 pW
    assert 0 < probe.leakage["!A"] < 1e-12
    assert probe.leakage["A"] > probe.leakage["!A"]

    # largest grid point, and one inside the grid where the prediction interpolates
    slews = config.grid.slews()
    loads = config.grid.loads(probe.limits["Y"])
    points = [("y_corner", slews[-1], loads[-1]), ("y_inner", slews[4], loads[4])]
    deck, expected = window_deck(config, corner, cell, logic, points)
    check = plan.Job(cell=INV, corner=corner, phase="window", deck=deck, expected=expected,
                     folder=tmp_path / "window", models=config.models)
    result = spice.run_job(check, cache=None)
    assert result.ok, result.error

    for key, slew, load in points:
        values = result.values
        measured = max(values[f"{key}_d1"] + values[f"{key}_t1"],
                       values[f"{key}_d2"] + values[f"{key}_t2"])
        ratio = probe.predict("Y", slew, load) / measured
        assert 0.25 <= ratio <= 4, f"{key}: predicted / measured = {ratio:.3f}"
