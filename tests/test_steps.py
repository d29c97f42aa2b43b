# ------------------------------------------------------------------
# test_steps.py   drive-strength steps, their rules and second sources
# ------------------------------------------------------------------

import csv
import os
import re
import subprocess
from string import Template

import numpy
import pytest

from conftest import LIBRARY, REPOSITORY
from pesad import plan, steps
from pesad.cli import main
from pesad.spice import SPICEINIT
from pesad.steps import Family, StepsError

A21OI = [f"{LIBRARY}__a21oi_{size}" for size in (1, 2, 4)]
CASES = REPOSITORY / "tests" / "cases" / "steps"


# ------------------------------------------------------------------
# Families
# ------------------------------------------------------------------

def test_families_read_in_size_order():
    table = {"families": [[A21OI[2], A21OI[0], A21OI[1]]]}
    (family,) = steps.read_families("pesad.toml", table, [A21OI[0]])
    assert family.members == A21OI and family.sizes == [1, 2, 4]
    assert family.written == A21OI[0] and family.name == "a21oi"
    assert family.pairs() == [(A21OI[0], A21OI[1]), (A21OI[1], A21OI[2])]


@pytest.mark.parametrize("table, message", [
    ({"families": [[A21OI[0], f"{LIBRARY}__o21ai_2"]]}, "mixes functions"),
    ({"families": [[A21OI[0], A21OI[1]]], "sizes": 1}, "takes one key"),
    ({"families": [[A21OI[0]]]}, "not a list of two or more cell names"),
    ({"families": [[A21OI[1], A21OI[2]]]}, "holds 0 cells of \\[run\\] cells"),
    ({"families": []}, "not a list of cell lists"),
    ({"families": [[A21OI[0], f"{LIBRARY}__a21oi"]]}, "no drive strength"),
])
def test_bad_family_fails(table, message):
    with pytest.raises(StepsError, match=message):
        steps.read_families("pesad.toml", table, [A21OI[0]])


def test_arcs_that_differ_fail_naming_member_and_arc(load_logic):
    # inv_2's arc runs from A to Y, buf_2's from A to X
    family = Family("mixed", [f"{LIBRARY}__inv_1", f"{LIBRARY}__buf_2"], [1, 2],
                    f"{LIBRARY}__inv_1")
    logics = {name: load_logic("extracted", name.removeprefix(f"{LIBRARY}__")) for name in family.members}
    with pytest.raises(StepsError, match=re.escape(f"{LIBRARY}__buf_2: arc A to X "
                                                   f"positive_unate")):
        steps.check_family(family, logics)
    same = Family("inv", [f"{LIBRARY}__inv_1", f"{LIBRARY}__inv_2"], [1, 2], f"{LIBRARY}__inv_1")
    steps.check_family(same, {name: load_logic("extracted", name.removeprefix(f"{LIBRARY}__"))
                              for name in same.members})


def test_missing_member_netlist_fails(write_config, extracted_netlist, tmp_path, capsys):
    extracted_netlist("inv_1")
    path = write_config(["inv_1"], netlists=tmp_path / "{cell}.spice")
    (tmp_path / f"{LIBRARY}__inv_1.spice").write_text(
        (REPOSITORY / "build" / "extracted" / f"{LIBRARY}__inv_1.spice").read_text())
    path.write_text(path.read_text() + f'\n[steps]\nfamilies = [["{LIBRARY}__inv_1", '
                                       f'"{LIBRARY}__inv_2"]]\n')
    assert main(["steps", "--config", str(path), "-j", "1"]) == 2
    assert f"{LIBRARY}__inv_2.spice" in capsys.readouterr().err


# ------------------------------------------------------------------
# Loads
# ------------------------------------------------------------------

def test_loads_from_limits_and_capped():
    family = Family("a21oi", A21OI, [1, 2, 4], A21OI[0])
    # the middle member's limit lies just below the smaller member's: 1 x is capped there
    limits = {A21OI[0]: {"Y": 70e-15}, A21OI[1]: {"Y": 69.99e-15}, A21OI[2]: {"Y": 280e-15}}
    runs, sets = steps.family_loads(family, limits)
    assert sets[(A21OI[0], A21OI[1])]["Y"] == pytest.approx(
        [8.75e-15, 17.5e-15, 35e-15, 69.99e-15], rel=1e-12)
    assert sets[(A21OI[1], A21OI[2])]["Y"] == pytest.approx(
        [f * 69.99e-15 for f in steps.FRACTIONS], rel=1e-12)
    assert sets["family"]["Y"] == pytest.approx([8.75e-15, 17.5e-15, 35e-15, 69.99e-15],
                                                rel=1e-12)
    assert max(sets[(A21OI[0], A21OI[1])]["Y"]) <= limits[A21OI[1]]["Y"]
    # a member runs each of its sets' loads once
    assert runs[A21OI[0]]["Y"] == sorted(set(sets[(A21OI[0], A21OI[1])]["Y"])
                                         | set(sets["family"]["Y"]))
    assert len(runs[A21OI[1]]["Y"]) == len(set(runs[A21OI[1]]["Y"]))
    assert all(load <= limits[name]["Y"] for name in A21OI for load in runs[name]["Y"])


# ------------------------------------------------------------------
# Sign changes and the largest figures
# ------------------------------------------------------------------

def test_sign_change_between_two_loads():
    loads = [1.0, 2.0, 4.0, 8.0]
    assert steps.sign_change(loads, [3.0, 1.0, -1.0, -5.0]) == pytest.approx(3.0)
    assert steps.sign_change(loads, [-3.0, -1.0, 1.0, 5.0]) == pytest.approx(3.0)
    # loads out of order are sorted first
    assert steps.sign_change(loads[::-1], [-5.0, -1.0, 1.0, 3.0]) == pytest.approx(3.0)
    assert steps.sign_change(loads, [2.0, 0.0, -1.0, -2.0]) == pytest.approx(2.0)
    assert steps.sign_change(loads, [3.0, 2.0, 1.0, 0.5]) is None
    assert steps.sign_change(loads, [-3.0, -2.0, -1.0, -0.5]) is None


@pytest.mark.parametrize("order", [1, -1])
def test_largest_in_either_order(order):
    values = [2.0, -7.0, 5.0, 6.9][::order]
    assert steps.largest(values, lambda value: value) == pytest.approx(-7.0)
    assert steps.worst([1.0, -3.0, 2.0][::order]) == pytest.approx(-3.0)
    fit, scaled, outside = steps.lp_errors([dict(sizes=[1, 2, 4], delays=[10.0, 8.0, 4.0],
                                                 a=11.0, b=-2.0, predicted=[11.0, None, 4.2])])
    assert fit == pytest.approx([-10.0, -12.5, -25.0])
    assert scaled == pytest.approx([10.0, 5.0]) and outside == 1


def test_least_squares_against_numpy():
    xs, ys = [1, 2, 4], [100.0, 71.0, 58.0]
    a, b = steps.least_squares(xs, ys)
    slope, intercept = numpy.polyfit(xs, ys, 1)
    assert (a, b) == pytest.approx((intercept, slope), rel=1e-12)
    with pytest.raises(StepsError, match="two sizes"):
        steps.least_squares([2, 2, 2], ys)


# ------------------------------------------------------------------
# Scaled effort prediction of buf_4 from buf_8, worked by hand
# ------------------------------------------------------------------

def test_scaled_prediction_of_buf_4_by_hand(load_logic):
    # buf_8's output inverter has eight 1 um pfets, buf_4's four (extracted netlists), so
    # at load L the written member is read at h' = L / C_in * 8 / 4
    buf_8, buf_4 = load_logic("extracted", "buf_8"), load_logic("extracted", "buf_4")
    assert steps.output_width(buf_8, "A", (), "X", "positive_unate", "rise") == pytest.approx(8.0)
    assert steps.output_width(buf_4, "A", (), "X", "positive_unate", "rise") == pytest.approx(4.0)
    assert steps.output_width(buf_8, "A", (), "X", "positive_unate", "fall") == pytest.approx(5.2)
    tau, c_in, load = 12.94, 2.0, 30e-15
    fit = dict(status="pass", c_in_ff=c_in, h_min=1.0, h_max=40.0, g_full=0.45, p_full=9.0,
               lambda_ps=20.0, h0=3.0)
    h = 30.0 / 2.0 * 8.0 / 4.0
    hand = tau * (0.45 * h + 9.0) + 20.0 / (h + 3.0)
    written = steps.Member(f"{LIBRARY}__buf_8", buf_8, None, {})
    member = steps.Member(f"{LIBRARY}__buf_4", buf_4, None, {})
    group = buf_8.groups[0]
    fits = {(written.name, "A", "X", 0, "rise"): fit}
    predicted = steps.scaled_prediction(written, member, group, [0], "rise", load, fits, tau,
                                        0.0)
    assert predicted * 1e12 == pytest.approx(hand, rel=1e-12)
    # outside the written member's domain there is no prediction
    fits[(written.name, "A", "X", 0, "rise")] = dict(fit, h_max=29.0)
    assert steps.scaled_prediction(written, member, group, [0], "rise", load, fits, tau,
                                   0.0) is None


# ------------------------------------------------------------------
# The a21oi family with ngspice
# ------------------------------------------------------------------

@pytest.fixture(scope="module")
def a21oi_steps(effort_run, extracted_netlist):
    """pesad steps on the a21oi family, at tt_025C_1v80, in the effort run's build."""
    for short in ("a21oi_1", "a21oi_2", "a21oi_4"):
        extracted_netlist(short)
    config = effort_run["config"]
    path = config.path.parent / "steps.toml"
    path.write_text(config.path.read_text()
                    + '\n[steps]\nfamilies = [[' + ", ".join(f'"{name}"' for name in A21OI)
                    + ']]\n')
    workers = os.environ.get("JOBS", "2")
    report, lp = path.parent / "steps.md", path.parent / "lp_fit.md"
    assert main(["steps", "--config", str(path), "-j", workers, "--report", str(report),
                 "--lp-report", str(lp)]) == 0
    steps_config = plan.load_config(path)
    rows = list(csv.DictReader(open(steps_config.build / "steps" / "tt_025C_1v80.csv")))
    return dict(config=steps_config, rows=rows, report=report.read_text(),
                lp=lp.read_text())


def test_csv_holds_every_pair_state_edge_and_load(a21oi_steps):
    rows = a21oi_steps["rows"]
    # five arc states of Y, two edges, four loads, two pairs
    assert len(rows) == 5 * 2 * 4 * 2
    for row in rows:
        # each figure is written with six significant digits, so the step may differ from
        # the difference of the written delays by one in the sixth digit of each
        larger, smaller = float(row["delay_larger_ps"]), float(row["delay_smaller_ps"])
        tolerance = 1e-5 * (abs(larger) + abs(smaller)) + 1e-5 * abs(larger - smaller)
        assert float(row["delay_step_ps"]) == pytest.approx(larger - smaller, abs=tolerance)
    assert "a21oi_1 to a21oi_2" in a21oi_steps["report"]
    assert "gates nothing" in a21oi_steps["lp"]


def sweep_window(config, name, side, load, slew):
    """The energy window of the sweep point of one member, as its steps job sets it."""
    from pesad import characterise, spice, tables
    cell, logic = characterise.load_cells(config, [name])[name]
    probe_job = plan.probe_job(config, config.corners[0], cell, logic)
    result = spice.run_job(probe_job, config.build / "cache")
    assert result.ok, result.error
    probe = tables.read_probe(probe_job, result.values, config.grid)
    (index,) = [i for i, state in enumerate(plan.all_states(logic, "Y"))
                if state.pin == "A1" and state.side == side]
    job = steps.steps_job(config, config.corners[0], cell, logic, probe, "Y", index, [load],
                          slew)
    (point,) = job.layout["points"].values()
    return plan.START, plan.START + point["windows"][0]


def direct_pair(folder, config, slew_ps, load_ff, windows):
    folder.mkdir(parents=True)
    stop = max(end for _, end in windows) + 100e-12
    (from1, to1), (from2, to2) = windows
    text = Template((CASES / "a21oi_pair.sp").read_text()).substitute(
        models=config.models, small=config.netlist(A21OI[0]), large=config.netlist(A21OI[1]),
        ramp_end=f"{20 + slew_ps / 0.6:.4f}p", load=f"{load_ff:.6f}f", stop=f"{stop:.6e}",
        from1=f"{from1:.6e}", to1=f"{to1:.6e}", from2=f"{from2:.6e}", to2=f"{to2:.6e}")
    (folder / "deck.sp").write_text(text)
    (folder / ".spiceinit").write_text(SPICEINIT)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                            text=True, stdin=subprocess.DEVNULL, timeout=300)
    found = {}
    for name in ("d1", "d2", "q1", "q2"):
        match = re.search(rf"^{name}\s*=\s*(\S+)", result.stdout, re.MULTILINE)
        assert match, f"{name} missing from {folder}:\n{result.stdout[-2000:]}"
        found[name] = float(match.group(1))
    return found


def test_pair_step_against_two_direct_runs(a21oi_steps, tmp_path):
    # A1 rising with A2 high and B1 low, Y falling, at a quarter of a21oi_1's load limit
    (row,) = [r for r in a21oi_steps["rows"] if r["larger"] == A21OI[1] and r["pin"] == "A1"
              and r["side"] == "A2=1 B1=0" and r["edge"] == "fall" and r["fraction"] == "0.25"]
    config = a21oi_steps["config"]
    slew = float(open(config.build / "effort" / "tt_025C_1v80.csv").read().splitlines()[1]
                 .split(",")[2])
    # the sweep's energy window ends four predicted delays and transitions after the ramp;
    # the direct runs integrate over the same windows, because a21oi_2's inner node still
    # draws current after it (to 3 ns the energy is 3.3 % higher)
    load = float(row["load_ff"]) * 1e-15
    windows = [sweep_window(config, name, {"A2": 1, "B1": 0}, load, slew * 1e-12)
               for name in A21OI[:2]]
    direct = direct_pair(tmp_path / "pair", config, slew, float(row["load_ff"]), windows)
    assert float(row["delay_smaller_ps"]) == pytest.approx(direct["d1"] * 1e12, rel=0.01)
    assert float(row["delay_larger_ps"]) == pytest.approx(direct["d2"] * 1e12, rel=0.01)
    step = (direct["d2"] - direct["d1"]) * 1e12
    assert float(row["delay_step_ps"]) == pytest.approx(step, rel=0.05)
    # energy drawn from each supply over the edge; Y falls, so no load charge comes off
    energy = -1.8 * (direct["q2"] - direct["q1"]) * 1e15
    assert float(row["energy_step_fj"]) == pytest.approx(energy, rel=0.05)
    assert float(row["energy_smaller_fj"]) == pytest.approx(-1.8 * direct["q1"] * 1e15, rel=0.02)
    assert float(row["energy_larger_fj"]) == pytest.approx(-1.8 * direct["q2"] * 1e15, rel=0.02)


def test_lp_fit_at_one_load_by_hand(a21oi_steps):
    # the three sizes' slowest A1 fall delay at the family set's first load, from the CSV,
    # fitted with the closed form of a straight line through three points
    results, _ = steps.run(a21oi_steps["config"], 1)
    (point,) = [p for p in results[0].points if p["pin"] == "A1" and p["edge"] == "fall"
                and p["fraction"] == 0.125]
    xs, ys = point["sizes"], point["delays"]
    n = 3
    mean_x, mean_y = sum(xs) / n, sum(ys) / n
    b = (sum(x * y for x, y in zip(xs, ys)) - n * mean_x * mean_y) / (
        sum(x * x for x in xs) - n * mean_x * mean_x)
    a = mean_y - b * mean_x
    assert (point["a"], point["b"]) == pytest.approx((a, b), rel=1e-9)
    slope, intercept = numpy.polyfit(xs, ys, 1)
    assert (point["a"], point["b"]) == pytest.approx((intercept, slope), rel=1e-9)
    # and the delays are those of the CSV's slowest state at that load
    rows = [r for r in a21oi_steps["rows"] if r["pin"] == "A1" and r["edge"] == "fall"
            and r["fraction"] == "0.125" and r["smaller"] == A21OI[0]]
    assert max(float(r["delay_smaller_ps"]) for r in rows) == pytest.approx(ys[0] * 1e12,
                                                                            rel=1e-5)


# ------------------------------------------------------------------
# The cold mission corner extrapolates the device models
# ------------------------------------------------------------------

def corner_result(temp):
    corner = plan.Corner(f"ff_{temp}", "ff", 1.95, temp)
    family = Family("inv", [f"{LIBRARY}__inv_1", f"{LIBRARY}__inv_2"], [1, 2],
                    f"{LIBRARY}__inv_1")
    row = dict(corner=corner.name, family="inv", set="pair", smaller=family.members[0],
               larger=family.members[1], pin="A", output="Y", sense="negative_unate", state=0,
               side="-", edge="fall", fraction=0.125, load=1e-15, delay_smaller=20e-12,
               delay_larger=15e-12, energy_smaller=1e-15, energy_larger=2e-15,
               leakage_step=1e-12, cin_step=1e-15, sign_change=None,
               note=steps.characterise.extrapolation_note(corner).strip())
    point = dict(family="inv", sizes=[1, 2], delays=[20e-12, 15e-12], a=25e-12, b=-5e-12,
                 predicted=[21e-12, None])
    return steps.CornerSteps(corner, [family], [row], [point], 11.1, 73.1, {"inv": 1.0},
                             {"inv": {"Y": [1e-15]}})


def test_cold_corner_reports_say_they_extrapolate():
    cold, warm = corner_result(-55.0), corner_result(-40.0)
    statement = "extrapolates them"
    assert statement in steps.steps_text([cold], "pesad steps")
    assert statement in steps.lp_text([cold], "pesad steps")
    assert statement in steps.csv_text(cold.rows)
    assert statement not in steps.steps_text([warm], "pesad steps")
    assert statement not in steps.lp_text([warm], "pesad steps")
    assert statement not in steps.csv_text(warm.rows)
    # the family set is listed
    assert "| inv | Y | 1 |" in steps.lp_text([cold], "pesad steps")
