# ------------------------------------------------------------------
# test_liberty.py   LEF area, Liberty text and Verilog expressions
# ------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

import pytest

from pesad.liberty import (LibertyError, lef_areas, library_text, number, verilog_expression,
                           write_atomic)
from pesad.plan import Corner
from pesad.tables import GroupTable

CASES = Path(__file__).parent / "cases" / "liberty"
TT = Corner("tt_025C_1v80", "tt", 1.80, 25.0)
INV = "sky130_fd_sc_hd__inv_1"
XNOR = "sky130_fd_sc_hd__xnor2_1"


# ------------------------------------------------------------------
# Area
# ------------------------------------------------------------------

def test_lef_areas():
    areas = lef_areas(CASES / "small.lef")
    assert set(areas) == {INV, "sky130_fd_sc_hd__a21oi_1"}
    assert areas[INV] == pytest.approx(1.38 * 2.72, rel=1e-12)
    assert areas["sky130_fd_sc_hd__a21oi_1"] == pytest.approx(2.30 * 2.72, rel=1e-12)


def test_lef_garbled_size():
    path = CASES / "garbled.lef"
    line = path.read_text().splitlines().index("  SIZE 2.300 BY ;") + 1
    with pytest.raises(LibertyError, match=rf"garbled\.lef:{line}: .*a21oi_1"):
        lef_areas(path)


def test_lef_missing(tmp_path):
    with pytest.raises(LibertyError, match="not found"):
        lef_areas(tmp_path / "none.lef")


# ------------------------------------------------------------------
# Verilog
# ------------------------------------------------------------------

def test_verilog_expression():
    assert verilog_expression("!((A1&A2) | B1)") == "~((A1&A2) | B1)"


@pytest.mark.parametrize("function", ["A ^ B", "A + B", "A*B", "A'", "!A;", "A & {B}"])
def test_verilog_refuses(function):
    with pytest.raises(LibertyError):
        verilog_expression(function)


# ------------------------------------------------------------------
# Liberty text
# ------------------------------------------------------------------

SLEWS = [0.01e-9, 0.12e-9, 1.5e-9]
LOADS = [0.5e-15, 8e-15, 140e-15]


def grid_table(base):
    """Each value tells its own slew and load index apart."""
    return [[base + 1e-10 * i + 1e-12 * j for j in range(3)] for i in range(3)]


def fake_cell():
    group = GroupTable(pin="A", output="Y", sense="negative_unate",
                       delay=dict(rise=grid_table(2e-11), fall=grid_table(1e-11)),
                       transition=dict(rise=grid_table(3e-11), fall=grid_table(2.5e-11)),
                       chosen={})
    energy = dict(rise=grid_table(1e-15), fall=grid_table(0.5e-15))
    return dict(name=INV, area=3.7536, leakage={"!A": 3.4e-12, "A": 5.9e-12},
                inputs=[dict(name="A", rise=2.4e-15, fall=2.3e-15, slews=SLEWS,
                             energy=dict(rise=[1.0e-15, 1.1e-15, 1.2e-15],
                                         fall=[-0.4e-15, -0.5e-15, -0.6e-15]))],
                outputs=[dict(name="Y", function="!A", limit=140e-15, loads=LOADS, slews=SLEWS,
                              groups=[group], energy=[dict(pin="A", when=None, table=energy)])],
                max_transition=1.5e-9)


def energy_table(base):
    return [[base * (1 + 0.1 * i + 0.01 * j) for j in range(3)] for i in range(3)]


# pin, sense and when of each xnor2 arc group, in the order pesad.logic gives them
XNOR_GROUPS = (("A", "negative_unate", "(!B)"),
               ("A", "positive_unate", "(B)"),
               ("B", "negative_unate", "(!A)"),
               ("B", "positive_unate", "(A)"))


def fake_xnor():
    """Two arc groups per related pin, each with its own when and energy."""
    groups = []
    energy = []
    for number, (pin, sense, when) in enumerate(XNOR_GROUPS, 1):
        groups.append(GroupTable(pin=pin, output="Y", sense=sense,
                                 delay=dict(rise=grid_table(number * 1e-11),
                                            fall=grid_table(number * 1.1e-11)),
                                 transition=dict(rise=grid_table(number * 2e-11),
                                                 fall=grid_table(number * 2.1e-11)),
                                 chosen={}))
        energy.append(dict(pin=pin, when=when,
                           table=dict(rise=energy_table(number * 1e-15),
                                      fall=energy_table(number * 0.1e-15))))
    inputs = [dict(name=pin, rise=4.5e-15, fall=4.4e-15, slews=SLEWS, energy=None)
              for pin in ("A", "B")]
    return dict(name=XNOR, area=8.7584, leakage={"!A&!B": 6.1e-12, "!A&B": 4.9e-12,
                                                 "A&!B": 5.2e-12, "A&B": 3.8e-12},
                inputs=inputs,
                outputs=[dict(name="Y", function="(!A&!B) | (A&B)", limit=120e-15, loads=LOADS,
                              slews=SLEWS, groups=groups, energy=energy)],
                max_transition=1.5e-9)


@pytest.fixture(scope="module")
def liberty():
    return library_text(TT, [fake_cell()], 3, 1.5e-9, "0.1.0")


@pytest.fixture(scope="module")
def two_cells():
    return library_text(TT, [fake_cell(), fake_xnor()], 3, 1.5e-9, "0.1.0")


TABLE = re.compile(r'(\w+) \("(\w+)"\) \{\s*index_1\("([^"]*)"\);\s*index_2\("([^"]*)"\);'
                   r'\s*values\((.*?)\);', re.S)


def numbers(text):
    return [float(word) for word in text.split(",")]


def test_table_shapes(liberty):
    tables = TABLE.findall(liberty)
    assert [name for name, *_ in tables] == ["cell_rise", "rise_transition", "cell_fall",
                                             "fall_transition", "rise_power", "fall_power"]
    for name, _, index_1, index_2, body in tables:
        rows = re.findall(r'"([^"]*)"', body)
        assert len(rows) == len(numbers(index_1)), name
        assert all(len(numbers(row)) == len(numbers(index_2)) for row in rows), name


def test_table_orientation(liberty):
    name, _, index_1, index_2, body = TABLE.findall(liberty)[0]
    assert numbers(index_1) == pytest.approx([0.01, 0.12, 1.5], rel=1e-6)
    assert numbers(index_2) == pytest.approx([0.0005, 0.008, 0.14], rel=1e-6)
    rows = [numbers(row) for row in re.findall(r'"([^"]*)"', body)]
    assert rows[2][0] == pytest.approx(0.22, rel=1e-6)
    assert rows[0][2] == pytest.approx(0.022, rel=1e-6)


def test_input_energy(liberty):
    found = re.findall(r'(rise|fall)_power \("pesad_input_energy_3"\) \{\s*index_1\("([^"]*)"\);'
                       r'\s*values\("([^"]*)"\);', liberty)
    assert [edge for edge, *_ in found] == ["rise", "fall"]
    assert numbers(found[0][1]) == pytest.approx([0.01, 0.12, 1.5], rel=1e-6)
    assert numbers(found[0][2]) == pytest.approx([0.001, 0.0011, 0.0012], rel=1e-6)
    assert numbers(found[1][2]) == pytest.approx([-0.0004, -0.0005, -0.0006], rel=1e-6)


def test_cell_figures(liberty):
    assert "area : 3.753600;" in liberty
    assert "cell_leakage_power : 0.004650000;" in liberty
    assert "rise_capacitance : 0.002400000;" in liberty
    assert "capacitance : 0.002350000;" in liberty
    assert "max_capacitance : 0.1400000;" in liberty
    assert "max_transition : 1.500000;" in liberty
    assert "nom_voltage : 1.800000;" in liberty


@pytest.mark.parametrize("value, text", [(1.2345678, "1.234568"),
                                         (4.2234567e-5, "0.00004223457"),
                                         (-6.5e-8, "-0.00000006500000"),
                                         (12345.678, "12345.68"),
                                         (0.0, "0.000000")])
def test_number_keeps_its_figures(value, text):
    assert number(value) == text


def test_small_values_keep_seven_figures():
    # leakage of 42.2345678 fW is 4.2e-5 of the unit nW, a delay of 0.0123 ps 1.2e-5 ns
    cell = fake_cell()
    cell["leakage"] = {"!A": 4.22345678e-14, "A": 5.9e-12}
    group = cell["outputs"][0]["groups"][0]
    group.delay["rise"][0][0] = 1.23456789e-14
    text = library_text(TT, [cell], 3, 1.5e-9, "0.1.0")
    values = re.findall(r"value : ([-\d.]+);", text)
    assert values[0] == "0.00004223457"
    assert float(values[0]) == pytest.approx(4.22345678e-5, rel=1e-6)
    first = TABLE.findall(text)[0][4]
    assert re.findall(r'"([^"]*)"', first)[0].split(", ")[0] == "0.00001234568"


INTERNAL_POWER = re.compile(r'internal_power \(\) \{\s*related_pin : "(\w+)";'
                            r'(?:\s*when : "([^"]*)";)?\s*rise_power \("\w+"\) \{.*?'
                            r'values\("([^"]*)"', re.S)


def internal_powers(text, cell):
    """(related pin, when, first rise row) of every internal_power of one cell."""
    body = text.split(f'cell ("{cell}")')[1].split("\n    cell (")[0]
    return [(pin, when or None, numbers(values))
            for pin, when, values in INTERNAL_POWER.findall(body)]


def test_internal_power_per_group(two_cells):
    found = internal_powers(two_cells, XNOR)
    assert [(pin, when) for pin, when, _ in found] == [(pin, when) for pin, _, when in XNOR_GROUPS]
    for number, (_, _, first_row) in enumerate(found, 1):
        assert first_row == pytest.approx([number * 1e-3 * (1 + 0.01 * j) for j in range(3)],
                                          rel=1e-6)


def test_internal_power_always_sensitised_has_no_when(two_cells):
    assert [(pin, when) for pin, when, _ in internal_powers(two_cells, INV)] == [("A", None)]


def read_with_opensta(tool, folder, text, cells):
    sta = tool("sta")
    library = folder / "pesad_tt_025C_1v80.lib"
    library.write_text(text)
    script = folder / "read.tcl"
    script.write_text(f"read_liberty {library}\n"
                      + "".join(f"report_lib_cell pesad_tt_025C_1v80/{cell}\n" for cell in cells))
    result = subprocess.run([sta, "-no_init", "-exit", str(script)], capture_output=True,
                            text=True, timeout=60, cwd=folder)
    return result.returncode, result.stdout + result.stderr


def test_opensta_reads_library(two_cells, tmp_path, tool):
    code, log = read_with_opensta(tool, tmp_path, two_cells, [INV, XNOR])
    assert code == 0, log
    assert "Warning" not in log and "Error" not in log, log
    assert INV in log and XNOR in log, log


def test_opensta_warns_on_bad_when(two_cells, tmp_path, tool):
    # a when naming a pin the cell lacks must show, so a silent read means a good when
    garbled = two_cells.replace('when : "(!B)"', 'when : "(!Q)"')
    _, log = read_with_opensta(tool, tmp_path, garbled, [XNOR])
    assert "when references unknown port Q" in log, log


# ------------------------------------------------------------------
# Atomic write
# ------------------------------------------------------------------

def test_write_atomic(tmp_path):
    path = tmp_path / "lib" / "pesad_tt_025C_1v80.lib"
    write_atomic(path, "first\n")
    write_atomic(path, "second\n")
    assert path.read_text() == "second\n"
    assert os.listdir(path.parent) == [path.name]


def test_write_atomic_keeps_old_file(tmp_path, monkeypatch):
    path = tmp_path / "pesad_tt_025C_1v80.lib"
    path.write_text("old\n")

    def interrupted(source, target):
        raise KeyboardInterrupt

    monkeypatch.setattr(os, "replace", interrupted)
    with pytest.raises(KeyboardInterrupt):
        write_atomic(path, "new\n")
    assert path.read_text() == "old\n"
