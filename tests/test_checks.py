# ------------------------------------------------------------------
# test_checks.py   pending list, convergence and specify delays
# ------------------------------------------------------------------

from types import SimpleNamespace

import pytest

from pesad.converge import ABSOLUTE, BOUNDS, RELATIVE, ConvergeError, compare, tightened
from pesad.liberty import specify_delays, verilog_text
from pesad.plan import Grid
from pesad.pending import PendingError, accuracy_rows, main_pending, read_rows
from pesad.tables import StateTable

# ------------------------------------------------------------------
# Pending list
# ------------------------------------------------------------------


def write(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def test_pending_rows(tmp_path):
    path = write(tmp_path, "pesad:liberty:ss_100C_1v60/present   corner not characterised yet\n"
                           "\nspec:effort     effort model not built yet\n")
    rows = read_rows(path)
    assert [key for _, key, _ in rows] == ["pesad:liberty:ss_100C_1v60/present", "spec:effort"]
    assert accuracy_rows(rows) == []
    assert main_pending([str(path)]) == 0


@pytest.mark.parametrize("key", ["pesad:reference", "pesad:arcs:sky130_fd_sc_hd__inv_1/*",
                                 "miss:reference:a21oi_1", "miss:paths:adder"])
def test_accuracy_row_fails(tmp_path, key):
    path = write(tmp_path, f"spec:effort   not built yet\n{key}   7.1 % median\n")
    assert [row[1] for row in accuracy_rows(read_rows(path))] == [key]
    assert main_pending([str(path)]) == 1


def test_unseen_miss_is_not_an_accuracy_prefix(tmp_path):
    # nothing writes miss:unseen; the effort gate lists its misses as effort: rows
    path = write(tmp_path, "miss:unseen:a21oi_1/A1/rise   7.1 % median\n")
    assert accuracy_rows(read_rows(path)) == []
    assert main_pending([str(path)]) == 0


FIT = "effort:tt_025C_1v80/sky130_fd_sc_hd__fa_1/B/COUT/s3/fall"
ERROR = "worst unseen error +39.35 ps (+5.4 %) at h=12, s=0.5 s_ref"


@pytest.mark.parametrize("key, reason, excused", [
    (FIT, ERROR, False),
    (FIT, ERROR.replace("+", "-"), False),
    (FIT, f"{ERROR}; COUT's inverter follows the slow inner node", False),
    ("effort:tt_025C_1v80/*/B/COUT/s3/fall", ERROR, True),
    ("effort:*", ERROR, True),
    (FIT, "COUT's inverter follows the slow inner node, so the line overshoots", True),
    (FIT, "3 training points inside the domain, 4 needed", True),
    (FIT, "worst unseen error +39.35 ps at h=12", True),
    (FIT, "worst unseen error +39.35 ps (+5.4%) at h=12", True),
    (FIT, "worst unseen error 39.35 ps (5.4 %) at h=12", True),
    (FIT, "worst unseen error +39.4 ps (+5.4 %) at h=12", True),
], ids=["error", "negative error", "error and note", "wildcard cell", "wildcard all",
        "note only", "fit note only", "no percent", "percent unspaced", "unsigned",
        "one decimal in ps"])
def test_effort_row_without_its_error_excuses_the_gate(tmp_path, capsys, key, reason, excused):
    path = write(tmp_path, f"spec:effort   not built yet\n{key}   {reason}\n")
    assert [row[1] for row in accuracy_rows(read_rows(path))] == ([key] if excused else [])
    assert main_pending([str(path)]) == (1 if excused else 0)
    error = capsys.readouterr().err
    if excused:
        assert f"{path}:2: effort row '{key}'" in error
    else:
        assert error == ""


def test_effort_miss_row_as_written_stands(tmp_path):
    from pesad import effort, effort_fit

    arc = effort.Arc("sky130_fd_sc_hd__fa_1", "B", "COUT", "positive_unate", 3,
                     {"A": 1, "CIN": 0}, "fall", "fall", 2e-15, 40e-15)
    for error, note in ((39.35e-12, ""), (-2.5e-12, "no written domain")):
        check = effort_fit.Check(False, 10, error, error / 730e-12, 1.1, 12.0, 0.5)
        outcome = effort.Outcome(arc, check=check, note=note)
        path = write(tmp_path, effort.pending_row("tt_025C_1v80", outcome) + "\n")
        assert accuracy_rows(read_rows(path)) == []


def test_pending_garbled_and_missing(tmp_path):
    with pytest.raises(PendingError, match="pending:2"):
        read_rows(write(tmp_path, "spec:effort   not built yet\nlonelykey\n"))
    with pytest.raises(PendingError, match="NAME:CHECK"):
        read_rows(write(tmp_path, "spec   no check named\n"))
    with pytest.raises(PendingError, match="not found"):
        read_rows(tmp_path / "absent")
    assert main_pending([str(tmp_path / "absent")]) == 2


def test_pending_help_and_two_files(tmp_path, capsys):
    with pytest.raises(SystemExit) as stop:
        main_pending(["--help"])
    assert stop.value.code == 0
    assert capsys.readouterr().out.startswith("usage: pesad pending [-h] [FILE]")
    path = write(tmp_path, "spec:effort   not built yet\n")
    with pytest.raises(SystemExit) as stop:
        main_pending([str(path), str(path)])
    assert stop.value.code == 2
    assert "unrecognized arguments" in capsys.readouterr().err


# ------------------------------------------------------------------
# Convergence
# ------------------------------------------------------------------

SLEWS = [10e-12, 100e-12]
LOADS = {"Y": [1e-15, 10e-15]}


def state(delay, transition=None, pin="A", side=None, energy=1e-15):
    transition = transition or delay
    grid = lambda value: [[value, value * 2], [value * 3, value * 4]]
    return StateTable(pin=pin, output="Y", sense="negative_unate", side=side or {},
                      delay={"rise": grid(delay), "fall": grid(delay)},
                      transition={"rise": grid(transition), "fall": grid(transition)},
                      energy={"rise": grid(energy), "fall": grid(energy)})


def test_change_just_inside_and_past_relative_bound():
    fine = state(100e-12)
    inside = state(100e-12 * (1 + 0.99 * RELATIVE))
    past = state(100e-12 * (1 + 1.01 * RELATIVE))
    assert compare("c", "tt", [inside], [fine], SLEWS, LOADS)[0].ratio <= 1.0
    assert compare("c", "tt", [past], [fine], SLEWS, LOADS)[0].ratio > 1.0


def test_change_just_inside_and_past_absolute_bound():
    # at 10 ps the 0.2 ps floor is the bound, not 0.5 %
    fine = state(10e-12)
    inside = state(10e-12 + 0.99 * ABSOLUTE / 4)
    past = state(10e-12 + 1.01 * ABSOLUTE)
    assert compare("c", "tt", [inside], [fine], SLEWS, LOADS)[0].ratio <= 1.0
    worst = compare("c", "tt", [past], [fine], SLEWS, LOADS)[0]
    assert worst.limit == pytest.approx(ABSOLUTE, rel=1e-9, abs=0)
    assert worst.ratio > 1.0


def test_energy_just_inside_and_past_relative_bound():
    # 2 fJ: 1 % is 0.02 fJ, above the 0.01 fJ floor
    fine = state(100e-12, energy=2e-15)
    inside = state(100e-12, energy=2e-15 * (1 + 0.99 * 0.01))
    past = state(100e-12, energy=2e-15 * (1 - 1.01 * 0.01))
    assert compare("c", "tt", [inside], [fine], SLEWS, LOADS)[0].ratio <= 1.0
    worst = compare("c", "tt", [past], [fine], SLEWS, LOADS)[0]
    assert (worst.what, worst.ratio > 1.0) == ("energy", True)


def test_energy_just_inside_and_past_absolute_bound():
    # 0.5 fJ: the 0.01 fJ floor is the bound, not 1 %; the table scales entries by 1 to 4
    fine = state(100e-12, energy=0.5e-15)
    inside = state(100e-12, energy=0.5e-15 + 0.99 * 0.01e-15 / 4)
    past = state(100e-12, energy=0.5e-15 + 1.01 * 0.01e-15)
    assert compare("c", "tt", [inside], [fine], SLEWS, LOADS)[0].ratio <= 1.0
    worst = compare("c", "tt", [past], [fine], SLEWS, LOADS)[0]
    assert worst.what == "energy" and worst.limit == pytest.approx(0.01e-15, rel=1e-12, abs=0)
    assert worst.ratio > 1.0


def test_energy_bound_is_not_the_timing_bound():
    # a change of 0.6 % passes as energy and fails as delay
    fine = state(100e-12, energy=2e-15)
    energy = compare("c", "tt", [state(100e-12, energy=2e-15 * 1.006)], [fine], SLEWS, LOADS)
    delay = compare("c", "tt", [state(100.6e-12, energy=2e-15)], [fine], SLEWS, LOADS)
    assert energy[0].ratio <= 1.0 < delay[0].ratio
    assert BOUNDS["energy"] == (0.01, 0.01e-15)


def test_tightened_settings():
    grid = Grid(step_ceiling=50e-12, reltol=1e-4, trtol=1.0, chgtol_per_um2=1.5e-18)
    fine = tightened(grid)
    assert fine.step_ceiling == pytest.approx(25e-12, rel=1e-12, abs=0)
    assert fine.reltol == pytest.approx(1e-5, rel=1e-12, abs=0)
    assert fine.chgtol_per_um2 == pytest.approx(1.5e-19, rel=1e-12, abs=0)
    assert (fine.trtol, fine.points, fine.slew_min) == (grid.trtol, grid.points, grid.slew_min)


def test_worst_change_in_both_orders():
    fine = [state(100e-12, pin="A"), state(100e-12, pin="B")]
    small = state(100.1e-12, pin="A")
    large = state(100.4e-12, pin="B")
    worst = compare("c", "tt", [small, large], fine, SLEWS, LOADS)[0]
    assert worst.state.startswith("B")
    fine.reverse()
    worst = compare("c", "tt", [large, small], fine, SLEWS, LOADS)[0]
    assert worst.state.startswith("B")


@pytest.mark.parametrize("share", [1.01, 0.99])
def test_fall_edge_alone_moves(share):
    # rise tables equal; the fall delay at (1, 0) is 300 ps
    fine = state(100e-12)
    moved = state(100e-12)
    moved.delay["fall"][1][0] *= 1 + share * RELATIVE
    worst = compare("c", "tt", [moved], [fine], SLEWS, LOADS)[0]
    assert (worst.what, worst.edge, worst.slew, worst.load) == ("delay", "fall", 100e-12, 1e-15)
    assert worst.ratio == pytest.approx(share, rel=1e-9)


@pytest.mark.parametrize("share", [1.01, 0.99])
def test_transition_alone_moves(share):
    # delays equal; the rise transition at (0, 1) is 100 ps, half its delay
    fine = state(100e-12, transition=50e-12)
    moved = state(100e-12, transition=50e-12)
    moved.transition["rise"][0][1] *= 1 + share * RELATIVE
    worst = compare("c", "tt", [moved], [fine], SLEWS, LOADS)[0]
    assert (worst.what, worst.edge, worst.slew, worst.load) == ("transition", "rise", 10e-12,
                                                                10e-15)
    assert worst.ratio == pytest.approx(share, rel=1e-9)


def test_missing_or_mismatched_values_fail():
    broken = state(100e-12)
    broken.delay["rise"][1][0] = None
    with pytest.raises(ConvergeError, match="no value"):
        compare("c", "tt", [broken], [state(100e-12)], SLEWS, LOADS)
    with pytest.raises(ConvergeError, match="states"):
        compare("c", "tt", [], [], SLEWS, LOADS)
    with pytest.raises(ConvergeError, match="order"):
        compare("c", "tt", [state(1e-12, pin="A")], [state(1e-12, pin="B")], SLEWS, LOADS)


# ------------------------------------------------------------------
# Specify delays
# ------------------------------------------------------------------

AXIS = [float(n) for n in range(8)]


def group(pin, rise, fall, points=8, slews=None, loads=None):
    def table(value):
        return [[value + i * 1e-12 + j * 1e-13 for j in range(len(loads or AXIS))]
                for i in range(len(slews or AXIS))]
    return SimpleNamespace(pin=pin, delay={"rise": table(rise), "fall": table(fall)},
                           slews=slews, loads=loads)


def output(*groups):
    return {"name": "Y", "groups": list(groups), "slews": AXIS, "loads": AXIS}


def test_specify_takes_middle_entry():
    entry = {"outputs": [output(group("A", 100e-12, 50e-12))]}
    delays = specify_delays(entry, 8)
    # entry (3, 3) of an 8 by 8 grid
    assert delays[("A", "Y")] == (pytest.approx(103.3e-12, rel=1e-9, abs=0), pytest.approx(53.3e-12, rel=1e-9, abs=0))


def test_specify_finds_the_middle_entry_of_a_refined_group():
    # two slews added below the base grid's fourth point move it to index 5, one load to 4
    slews = sorted(AXIS + [0.5, 2.5])
    loads = sorted(AXIS + [1.5])
    entry = {"outputs": [output(group("A", 100e-12, 50e-12, slews=slews, loads=loads))]}
    rise, fall = specify_delays(entry, 8)[("A", "Y")]
    assert rise == pytest.approx(105.4e-12, rel=1e-9, abs=0)
    assert fall == pytest.approx(55.4e-12, rel=1e-9, abs=0)


def test_specify_worst_group_in_both_orders():
    slow = group("S", 200e-12, 40e-12)
    fast = group("S", 150e-12, 60e-12)
    for groups in ([slow, fast], [fast, slow]):
        delays = specify_delays({"outputs": [output(*groups)]}, 8)
        rise, fall = delays[("S", "Y")]
        assert rise == pytest.approx(203.3e-12, rel=1e-9, abs=0)
        assert fall == pytest.approx(63.3e-12, rel=1e-9, abs=0)


def test_verilog_specify_text():
    text = verilog_text("cell_x", ["A"], {"Y": "!A"}, "0", {("A", "Y"): (0.1e-9, 0.05e-9)})
    assert "assign Y = ~A;" in text
    assert "(A => Y) = (0.1000, 0.0500);" in text


# ------------------------------------------------------------------
# Cost report inputs
# ------------------------------------------------------------------

from pesad.reports import ReportError, ci_walls, cost_text, read_cost  # noqa: E402


def test_ci_walls(tmp_path):
    two = tmp_path / "ci_j2.out"
    two.write_text("make test\nci: .ci/run took 1500 s with JOBS=2\n")
    eight = tmp_path / "ci_j8.out"
    eight.write_text("ci: .ci/run took 600 s with JOBS=8\n")
    assert ci_walls([eight, two]) == [(2, 1500, "ci_j2.out"), (8, 600, "ci_j8.out")]


@pytest.mark.parametrize("text", ["no closing line\n",
                                  "ci: .ci/run took 10 s with JOBS=2\nci: .ci/run took 11 s with JOBS=2\n",
                                  "ci: .ci/run took ten s with JOBS=2\n"])
def test_ci_walls_refuses(tmp_path, text):
    log = tmp_path / "ci.out"
    log.write_text(text)
    with pytest.raises(ReportError):
        ci_walls([log])
    with pytest.raises(ReportError, match="not found"):
        ci_walls([tmp_path / "absent.out"])


def test_cost_refuses_cached_or_garbled(tmp_path):
    config = SimpleNamespace(path=tmp_path / "pesad.toml")
    corner = SimpleNamespace(name="tt_025C_1v80", process="tt")
    job = dict(job="tt_025C_1v80/cell/main", seconds=10.0, runs=1, cached=True, ok=True,
               transients=10, points=60)
    cost = dict(wall_seconds=10.0, workers=2, jobs=[job])
    with pytest.raises(ReportError, match="cache"):
        cost_text(config, cost, ("sky130_fd_sc_hd__inv_1", 7.0, 7.5), [], corner)
    job["cached"] = False
    text = cost_text(config, cost, ("sky130_fd_sc_hd__inv_1", 7.0, 7.5), [], corner)
    assert "| tt_025C_1v80/cell/main | 10 | 10.0 | 0.300 |" in text
    garbled = tmp_path / "cost.json"
    garbled.write_text("{ not json")
    with pytest.raises(ReportError):
        read_cost(garbled)


def test_scaling_throughput():
    from pesad.reports import scaling_lines
    text = "\n".join(scaling_lines([(1, 10.0, 10.0), (2, 10.0, 11.0), (4, 20.0, 21.0)], "deck.sp"))
    assert "| 1 | 10.0 | 10.0 | 1.00 |" in text
    assert "| 2 | 10.0 | 11.0 | 2.00 |" in text
    assert "| 4 | 20.0 | 21.0 | 2.00 |" in text


def test_survey_totals_and_cache():
    from pesad.reports import survey_lines
    jobs = [dict(job="tt/cell_a/probe", seconds=60.0, transients=10, cached=False, ok=True),
            dict(job="tt/cell_a/main", seconds=120.0, transients=64, cached=False, ok=True),
            dict(job="tt/cell_b/probe", seconds=300.0, transients=20, cached=False, ok=False)]
    text = "\n".join(survey_lines(dict(jobs=jobs, workers=4, wall_seconds=400.0), 7.0))
    assert "| cell_a | 74 | 180 | yes |" in text
    assert "| cell_b | 20 | 300 | no |" in text
    # 480 s a corner: five corners are 40 minutes, 5 on 8 cores and 20 on 2
    assert "took 480 s of CPU" in text and "40 minutes of CPU" in text
    assert "5 minutes on 8 cores and 20 minutes on 2" in text
    jobs[0]["cached"] = True
    with pytest.raises(ReportError, match="cache"):
        survey_lines(dict(jobs=jobs, workers=4, wall_seconds=400.0), 7.0)
