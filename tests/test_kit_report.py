# ------------------------------------------------------------------
# test_kit_report.py   the kit study's medians, estimates and records
# ------------------------------------------------------------------

import json
from dataclasses import asdict
from types import SimpleNamespace

import pytest

from pesad import kit_report, plan, tables
from pesad.kit_report import KitReportError, Study
from pesad.logic import analyse

CELL = "sky130_fd_sc_hd__nor2_1"
SLEWS = [10e-12, 40e-12, 160e-12]
LOADS = [1e-15, 4e-15, 16e-15]


def write_csv(path, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = ["cell,arc,timing_type,table,index,own_ps,kit_ps"]
    lines += [f"{cell},{arc},combinational,{table},0 0,{own},{kit}"
              for cell, arc, table, own, kit in rows]
    path.write_text("\n".join(lines) + "\n")


def write_report(folder, corners, between=()):
    """A signoff report with a reference item per corner and some between items."""
    folder.mkdir(parents=True, exist_ok=True)
    reference = [dict(name=f"{corner}/extracted", status="fail" if median > 10 else "pass",
                      text=f"{median:.4f} % (at most 10), the median of {entries} entries; "
                           f"{CELL} is furthest, at 20.0%")
                 for corner, median, entries in corners]
    data = dict(verdict="SIGNOFF PARTIAL x", checks=dict(
        reference=dict(status="pass", items=reference),
        arcs=dict(status="pass", items=list(between))))
    (folder / "report.json").write_text(json.dumps(data))


# ------------------------------------------------------------------
# Medians
# ------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_signed_median_in_either_order(order):
    rows = [("c", "A-Y", "cell_rise", own, 100.0) for own in (90.0, 130.0, 105.0)][::order]
    assert kit_report.signed_median(rows) == pytest.approx(5.0)


@pytest.mark.parametrize("text, message", [
    ("cell,arc,table\n", "header lacks"),
    ("cell,arc,timing_type,table,index,own_ps,kit_ps\nc,A-Y,combinational,cell_rise,0 0,x,1\n",
     ":2: unreadable figures"),
    ("cell,arc,timing_type,table,index,own_ps,kit_ps\nc,A-Y,combinational,cell_rise,0 0,1,0\n",
     ":2: figures"),
    ("cell,arc,timing_type,table,index,own_ps,kit_ps\n", "no entry"),
])
def test_garbled_reference_table_fails(tmp_path, text, message):
    path = tmp_path / "reference.tt.csv"
    path.write_text(text)
    with pytest.raises(KitReportError, match=message):
        kit_report.reference_rows(path)
    with pytest.raises(KitReportError, match="not found"):
        kit_report.reference_rows(tmp_path / "missing.csv")


def test_corner_medians_per_arc(tmp_path):
    folder = tmp_path / "signoff"
    write_report(folder, [("tt_025C_1v80", 6.47, 4)])
    write_csv(folder / "models" / "reference.tt_025C_1v80.csv",
              [(CELL, "A-Y", "cell_rise", 110.0, 100.0), (CELL, "A-Y", "cell_fall", 120.0, 100.0),
               (CELL, "B-Y", "cell_rise", 95.0, 100.0), (CELL, "B-Y", "cell_fall", 85.0, 100.0)])
    study = Study("run", SimpleNamespace(), folder)
    found = kit_report.corner_medians(study)["tt_025C_1v80"]
    assert found["median"] == 6.47 and found["entries"] == 4 and found["furthest"] == CELL
    assert found["arcs"][(CELL, "A-Y")] == pytest.approx(15.0)
    assert found["arcs"][(CELL, "B-Y")] == pytest.approx(-10.0)
    assert found["signed"] == pytest.approx(2.5)


def test_missing_or_garbled_report_fails(tmp_path):
    study = Study("run", SimpleNamespace(), tmp_path / "none")
    with pytest.raises(KitReportError, match="signoff report not found"):
        kit_report.corner_medians(study)
    folder = tmp_path / "garbled"
    folder.mkdir()
    (folder / "report.json").write_text("{")
    with pytest.raises(KitReportError, match="unreadable signoff report"):
        kit_report.corner_medians(Study("run", SimpleNamespace(), folder))
    write_report(folder, [])
    with pytest.raises(KitReportError, match="no reference check"):
        kit_report.corner_medians(Study("run", SimpleNamespace(), folder))
    data = json.loads((folder / "report.json").read_text())
    data["checks"]["reference"]["items"] = [dict(name="tt/extracted", text="it ran")]
    (folder / "report.json").write_text(json.dumps(data))
    with pytest.raises(KitReportError, match="reads 'it ran'"):
        kit_report.corner_medians(Study("run", SimpleNamespace(), folder))


# ------------------------------------------------------------------
# Estimate at a between point
# ------------------------------------------------------------------

def quadratic_table(a, b):
    """a s^2 + b c plus a term of each index, so that every corner of the table differs."""
    return [[a * s * s + b * c + 1e-13 * i + 2e-13 * j for j, c in enumerate(LOADS)]
            for i, s in enumerate(SLEWS)]


@pytest.mark.parametrize("slew, load", [(25e-12, 2e-15), (100e-12, 2.5e-15), (150e-12, 12e-15),
                                        (100e-12, 10e-15)])
def test_point_estimate_off_the_grid(slew, load):
    a, b = 2e9, 5e3
    table = quadratic_table(a, b)
    error, value = kit_report.point_estimate(SLEWS, LOADS, table, slew, load)
    # the value is the bilinear one, worked by hand from the four entries around the point
    i = 0 if slew < SLEWS[1] else 1
    j = 0 if load < LOADS[1] else 1
    u = (slew - SLEWS[i]) / (SLEWS[i + 1] - SLEWS[i])
    v = (load - LOADS[j]) / (LOADS[j + 1] - LOADS[j])
    hand = ((1 - u) * (1 - v) * table[i][j] + u * (1 - v) * table[i + 1][j]
            + (1 - u) * v * table[i][j + 1] + u * v * table[i + 1][j + 1])
    assert value == pytest.approx(hand, rel=1e-12)
    # the slew axis bends as a s^2, so the error is a h^2 / 4 of its interval; loads are
    # straight lines and add nothing
    width = SLEWS[i + 1] - SLEWS[i]
    assert error == pytest.approx(a * width * width / 4, rel=1e-9)


def tables_file(build, corner, groups):
    """A tables file of one cell whose groups are (pin, sense, table)."""
    states = []
    for pin, sense, table in groups:
        flat = dict(rise=table, fall=table)
        states.append(asdict(tables.StateTable(pin, "Y", sense, {}, flat, flat, flat)))
    path = build / "tables" / corner / f"{CELL}.json"
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps(dict(slews=SLEWS, loads={"Y": LOADS}, states=states)))


def between_item(name, slew_ps, load_ff, table_ps, ngspice_ps):
    return dict(name=name, status="pass", table_ps=table_ps, ngspice_ps=ngspice_ps,
                text=f"the table gives {table_ps} ps at slew {slew_ps} ps (a straight ramp), "
                     f"load {load_ff} fF; ngspice {ngspice_ps[0]} ps")


def test_between_item_meets_its_group(tmp_path):
    build = tmp_path / "build"
    table = quadratic_table(2e9, 5e3)
    tables_file(build, "tt", [("A", "negative_unate", table), ("B", "positive_unate", table),
                              ("B", "negative_unate", table)])
    folder = tmp_path / "signoff"
    write_report(folder, [], [
        between_item(f"{CELL}/tt/delay/A-Y/fall/between", 100.0, 2.5, 110.0, [100.0, 100.0]),
        between_item(f"{CELL}/tt/slew/B-Y~pos/rise/between", 25.0, 2.0, 99.0, [90.0, 100.0]),
        between_item(f"{CELL}/tt/delay/A-Y/fall", 100.0, 2.5, 110.0, [100.0])])
    study = Study("run", SimpleNamespace(build=build), folder)
    rows = kit_report.compare_between(study, {})
    assert [(row["arc"], row["sense"], row["kind"]) for row in rows] == [
        ("A-Y", "negative_unate", "delay"), ("B-Y", "positive_unate", "slew")]
    # a delay against the slowest side state: 10 ps over an allowed 5 ps
    assert rows[0]["error_ps"] == pytest.approx(10.0) and rows[0]["measured"] == pytest.approx(2.0)
    # a slew against the nearest state's: 99 ps against 100 ps, and 2 ps allowed below 40 ps
    assert rows[1]["error_ps"] == pytest.approx(-1.0)
    assert rows[1]["allowed_ps"] == pytest.approx(5.0)
    assert rows[0]["estimated"] > 0
    assert kit_report.allowed_ps(30.0) == pytest.approx(2.0)
    assert kit_report.allowed_ps(-60.0) == pytest.approx(3.0)

    # B without a sense matches two groups, and a cell without tables fails
    write_report(folder, [], [between_item(f"{CELL}/tt/delay/B-Y/fall/between", 100.0, 2.5,
                                           110.0, [100.0])])
    with pytest.raises(KitReportError, match="2 timing groups match"):
        kit_report.compare_between(study, {})
    write_report(folder, [], [between_item(f"{CELL}/ss/delay/A-Y/fall/between", 100.0, 2.5,
                                           110.0, [100.0])])
    with pytest.raises(KitReportError, match="tables not found"):
        kit_report.compare_between(study, {})
    write_report(folder, [], [dict(name=f"{CELL}/tt/delay/A-Y/fall/between", text="no point")])
    with pytest.raises(KitReportError, match="has no point or figures"):
        kit_report.compare_between(study, {})


# ------------------------------------------------------------------
# Refinement records
# ------------------------------------------------------------------

def record(pin, axis, low, high, added, sense="negative_unate"):
    return dict(cell=CELL, pin=pin, output="Y", sense=sense, table="cell_fall", axis=axis,
                low=low, high=high, line=0.0, error=1e-12, value=1e-11, allowed=1e-12,
                ratio=1.0, added=added)


def test_refined_groups_from_records(tmp_path):
    records = [record("A", "slew", 1.0, 3.0, True), record("A", "slew", 1.0, 3.0, True),
               record("A", "load", 4.0, 8.0, True), record("A", "slew", 3.0, 5.0, False),
               record("B", "slew", 1.0, 3.0, False)]
    added, count = kit_report.refined_groups(records)
    assert count == 2
    assert added == {(CELL, "A", "Y", "negative_unate"): {"slew": [2.0], "load": [6.0]}}
    config = SimpleNamespace(build=tmp_path)
    with pytest.raises(KitReportError, match="refinement records not found"):
        kit_report.refine_records(config, "tt")
    (tmp_path / "refine").mkdir()
    (tmp_path / "refine" / "tt.json").write_text("[")
    with pytest.raises(KitReportError, match="unreadable"):
        kit_report.refine_records(config, "tt")


# ------------------------------------------------------------------
# Model set of a run
# ------------------------------------------------------------------

def test_model_set_of_a_run(write_config, extracted_netlist):
    extracted_netlist("inv_1")
    path = write_config(["inv_1"])
    config = plan.load_config(path)
    assert config.model_set == "combined"
    assert config.models.parts[-3:] == ("libs.tech", "combined", "sky130.lib.spice")
    cell = plan.cell_netlist(config, "sky130_fd_sc_hd__inv_1")
    context = plan.deck_context(config, config.corners[0], cell, analyse(cell), "probe")
    assert not any(line.startswith(".lib") for line in context["includes"])

    path.write_text(path.read_text().replace("[run]\n", '[run]\nmodels = "ngspice"\n'))
    config = plan.load_config(path)
    assert config.models.parts[-3:] == ("libs.tech", "ngspice", "sky130.lib.spice")
    context = plan.deck_context(config, config.corners[0], cell, analyse(cell), "probe")
    assert context["includes"] == [f'.lib "{config.models}" tt']

    path.write_text(path.read_text().replace('models = "ngspice"', 'models = "nokit"'))
    with pytest.raises(plan.ConfigError, match="\\[run\\] models is 'nokit'"):
        plan.load_config(path)


def test_report_without_arcs_check_fails(tmp_path):
    folder = tmp_path / "signoff"
    folder.mkdir()
    (folder / "report.json").write_text(json.dumps(dict(checks=dict(reference=dict(items=[])))))
    with pytest.raises(KitReportError, match="no arcs check"):
        kit_report.compare_between(Study("run", SimpleNamespace(), folder), {})
