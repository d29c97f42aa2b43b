# ------------------------------------------------------------------
# test_logic.py   functions, arcs, senses and the arcs report
# ------------------------------------------------------------------

import json
from itertools import product

import pytest

from pesad.arcs import format_text, main_arcs, report
from pesad.logic import LogicError, analyse
from pesad.netlist import read_netlist

FORMS = ["kit", "extracted"]

# Arc groups and arc states per cell
COUNTS = {
    "a21oi_1":   (3, 5),
    "o2bb2ai_2": (4, 12),
    "mux2i_4":   (4, 6),
    "xnor2_1":   (4, 4),
    "fa_1":      (9, 18),
    "buf_8":     (1, 1),
    "inv_1":     (1, 1),
    "nand2_1":   (2, 2),
    "nor2_1":    (2, 2),
}

# Reference functions
FUNCTIONS = {
    "a21oi_1":   {"Y": lambda A1, A2, B1: not ((A1 and A2) or B1)},
    "o2bb2ai_2": {"Y": lambda A1_N, A2_N, B1, B2: not ((not (A1_N and A2_N)) and (B1 or B2))},
    "mux2i_4":   {"Y": lambda A0, A1, S: not (A1 if S else A0)},
    "xnor2_1":   {"Y": lambda A, B: A == B},
    "fa_1":      {"COUT": lambda A, B, CIN: A + B + CIN >= 2,
                  "SUM":  lambda A, B, CIN: (A + B + CIN) % 2 == 1},
    "buf_8":     {"X": lambda A: A},
    "inv_1":     {"Y": lambda A: not A},
    "nand2_1":   {"Y": lambda A, B: not (A and B)},
    "nor2_1":    {"Y": lambda A, B: not (A or B)},
}

N, P, BOTH = {"negative_unate"}, {"positive_unate"}, {"negative_unate", "positive_unate"}

# Senses per (pin, output)
SENSES = {
    "a21oi_1":   {("A1", "Y"): N, ("A2", "Y"): N, ("B1", "Y"): N},
    "o2bb2ai_2": {("A1_N", "Y"): P, ("A2_N", "Y"): P, ("B1", "Y"): N, ("B2", "Y"): N},
    "mux2i_4":   {("A0", "Y"): N, ("A1", "Y"): N, ("S", "Y"): BOTH},
    "xnor2_1":   {("A", "Y"): BOTH, ("B", "Y"): BOTH},
    "fa_1":      {**{(pin, "COUT"): P for pin in ("A", "B", "CIN")},
                  **{(pin, "SUM"): BOTH for pin in ("A", "B", "CIN")}},
    "buf_8":     {("A", "X"): P},
    "inv_1":     {("A", "Y"): N},
    "nand2_1":   {("A", "Y"): N, ("B", "Y"): N},
    "nor2_1":    {("A", "Y"): N, ("B", "Y"): N},
}


def evaluate_sop(text, vector):
    """Value of a Liberty sum of products at one vector."""
    if text in ("0", "1"):
        return int(text)
    for term in text.split(" | "):
        literals = term.strip("()").split("&")
        if all(vector[literal[1:]] == 0 if literal.startswith("!") else vector[literal] == 1
               for literal in literals):
            return 1
    return 0


# ------------------------------------------------------------------
# Library cells
# ------------------------------------------------------------------

@pytest.mark.parametrize("form", FORMS)
@pytest.mark.parametrize("short", COUNTS)
def test_group_and_state_counts(load_logic, form, short):
    logic = load_logic(form, short)
    assert (len(logic.groups), len(logic.states)) == COUNTS[short]


@pytest.mark.parametrize("form", FORMS)
@pytest.mark.parametrize("short", FUNCTIONS)
def test_truth_tables_and_functions(load_logic, form, short):
    logic = load_logic(form, short)
    for output, function in FUNCTIONS[short].items():
        for bits in product((0, 1), repeat=len(logic.inputs)):
            vector = dict(zip(logic.inputs, bits))
            expected = int(bool(function(**vector)))
            assert logic.value(output, vector) == expected
            assert evaluate_sop(logic.functions[output], vector) == expected


@pytest.mark.parametrize("form", FORMS)
@pytest.mark.parametrize("short", SENSES)
def test_senses(load_logic, form, short):
    logic = load_logic(form, short)
    senses = {}
    for group in logic.groups:
        senses.setdefault((group.pin, group.output), set()).add(group.sense)
        assert {state.sense for state in group.states} == {group.sense}
    assert senses == SENSES[short]


@pytest.mark.parametrize("form", FORMS)
def test_a21oi_function_and_groups(load_logic, form):
    logic = load_logic(form, "a21oi_1")
    assert logic.functions == {"Y": "(!A1&!B1) | (!A2&!B1)"}
    assert [(g.pin, g.sense, g.condition) for g in logic.groups] == [
        ("A1", "negative_unate", "(A2&!B1)"),
        ("A2", "negative_unate", "(A1&!B1)"),
        ("B1", "negative_unate", "(!A1) | (!A2)"),
    ]
    assert [state.side for state in logic.groups[2].states] == [
        {"A1": 0, "A2": 0}, {"A1": 0, "A2": 1}, {"A1": 1, "A2": 0}]


@pytest.mark.parametrize("short", ["xnor2_1", "fa_1", "o2bb2ai_2"])
def test_conditions_match_states(load_logic, short):
    logic = load_logic("kit", short)
    for group in logic.groups:
        sides = [state.side for state in group.states]
        for number, bits in enumerate(product((0, 1), repeat=len(logic.inputs))):
            vector = dict(zip(logic.inputs, bits))
            side = {pin: value for pin, value in vector.items() if pin != group.pin}
            assert group.table[number] == int(side in sides)
            assert evaluate_sop(group.condition, vector) == group.table[number]


# ------------------------------------------------------------------
# Refused cells
# ------------------------------------------------------------------

@pytest.mark.parametrize("name, message", [
    ("floating.spice",    "floating node Y at A=0 B=1"),
    ("conflict.spice",    "conflicting node Y (driven to both rails) at A=1"),
    ("nine_inputs.spice", "9 inputs, exhaustive evaluation is limited to 8"),
])
def test_refused_cells(case_netlist, name, message):
    path = case_netlist(name)
    with pytest.raises(LogicError) as caught:
        analyse(read_netlist(path))
    text = str(caught.value)
    assert text.startswith(f"{path}:")
    assert text.split(":")[1].isdigit()
    assert message in text


# ------------------------------------------------------------------
# Arcs report
# ------------------------------------------------------------------

def test_report_is_json_ready(load_logic):
    data = report(load_logic("extracted", "a21oi_1"))
    assert json.loads(json.dumps(data)) == data
    assert data["counts"] == {"groups": 3, "states": 5}
    assert data["stages"][0]["outputs"][0]["nser"] == 2
    text = format_text(data)
    assert "Y  =  (!A1&!B1) | (!A2&!B1)" in text
    assert "B1   Y       negative_unate  (!A1) | (!A2)" in text


def test_main_arcs(load_cell, tmp_path, capsys):
    cell = load_cell("extracted", "nand2_1")
    target = tmp_path / "arcs" / "nand2_1.json"
    assert main_arcs([str(cell.path), "--json", str(target)]) == 0
    assert "(!A) | (!B)" in capsys.readouterr().out
    assert json.loads(target.read_text())["functions"] == {"Y": "(!A) | (!B)"}
    assert [path.name for path in target.parent.iterdir()] == ["nand2_1.json"]


def test_main_arcs_multi_cell(kit_netlist, capsys):
    assert main_arcs([str(kit_netlist), "--cell", "sky130_fd_sc_hd__nor2_1"]) == 0
    assert "(!A&!B)" in capsys.readouterr().out


def test_main_arcs_errors(case_netlist, capsys):
    assert main_arcs([str(case_netlist("truncated.spice"))]) == 2
    assert "has no .ends" in capsys.readouterr().err
    assert main_arcs([str(case_netlist("bridge.spice"))]) == 2
    assert "bridge through" in capsys.readouterr().err
