# ------------------------------------------------------------------
# test_fault_report.py   the fault report's points, references and bound
# ------------------------------------------------------------------

import json
from dataclasses import asdict

import pytest

from pesad import fault_report, tables
from pesad.fault_report import CELL, CORNER, FaultReportError

SLEWS = [10e-12, 100e-12, 1000e-12]
LOADS = [1e-15, 10e-15, 100e-15]


def write_tables(path, values):
    """Tables of a21oi_1 whose A2 fall delay is 'values' ps everywhere, the rest 50 ps."""
    states = []
    for pin in ("A1", "A2", "B1"):
        fall = [[(values if pin == "A2" else 50.0) * 1e-12] * 3 for _ in range(3)]
        rest = [[50e-12] * 3 for _ in range(3)]
        delay = dict(rise=rest, fall=fall)
        states.append(asdict(tables.StateTable(pin, "Y", "negative_unate", {}, delay,
                                               dict(rise=rest, fall=rest),
                                               dict(rise=rest, fall=rest))))
    path.write_text(json.dumps(dict(slews=SLEWS, loads={"Y": LOADS}, states=states)))


def write_report(path, items):
    path.write_text(json.dumps(dict(checks=dict(arcs=dict(items=items)))))


def item(name, table, ngspice):
    return dict(name=f"{CELL}/{CORNER}/{name}", table_ps=table, ngspice_ps=ngspice,
                text="the table gives 1 ps at slew 100 ps (a straight ramp), load 10 fF; x")


def test_stack_point_just_past_the_bound(tmp_path):
    report, faulty = tmp_path / "report.json", tmp_path / "tables.json"
    write_report(report, [item("delay/A2-Y/fall", 50.0, [50.0]),
                          item("delay/B1-Y/fall/between", 50.0, [50.0])])
    # 50 ps allows 2.5 ps: 2.6 ps over is past, 2.4 ps is not
    for value, moved in ((52.6, True), (52.4, False)):
        write_tables(faulty, value)
        rows = fault_report.rows(fault_report.signoff_items(report),
                                 fault_report.group_tables(faulty))
        (stack,) = [row for row in rows if row["stack"]]
        (other,) = [row for row in rows if not row["stack"]]
        assert stack["moved"] is moved and stack["fault"] == pytest.approx(value)
        assert other["moved"] is False and other["between"] is True


@pytest.mark.parametrize("order", [1, -1])
def test_slew_against_the_nearest_state(tmp_path, order):
    report = tmp_path / "report.json"
    write_report(report, [item("slew/B1-Y/rise", 170.0, [143.0, 170.4][::order]),
                          item("delay/B1-Y/rise", 300.0, [290.0, 310.0][::order])])
    slew, delay = fault_report.signoff_items(report)
    assert slew[-1] == pytest.approx(170.4) and delay[-1] == pytest.approx(310.0)


def test_missing_or_garbled_inputs_fail(tmp_path):
    with pytest.raises(FaultReportError, match="signoff report not found"):
        fault_report.signoff_items(tmp_path / "none.json")
    (tmp_path / "bad.json").write_text("{}")
    with pytest.raises(FaultReportError, match="no arcs check"):
        fault_report.signoff_items(tmp_path / "bad.json")
    write_report(tmp_path / "other.json", [dict(name="other/tt/delay/A-Y/fall")])
    with pytest.raises(FaultReportError, match="no arcs item of"):
        fault_report.signoff_items(tmp_path / "other.json")
    write_report(tmp_path / "nopoint.json", [dict(name=f"{CELL}/{CORNER}/delay/A2-Y/fall",
                                                  text="none")])
    with pytest.raises(FaultReportError, match="has no point or figures"):
        fault_report.signoff_items(tmp_path / "nopoint.json")
    with pytest.raises(FaultReportError, match="tables not found"):
        fault_report.group_tables(tmp_path / "none.json")
