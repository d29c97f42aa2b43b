# ------------------------------------------------------------------
# test_stacks.py   stages, finger merging and stack counts
# ------------------------------------------------------------------

import re

import pytest

from pesad.logic import analyse
from pesad.netlist import NetlistError, read_netlist
from pesad.stacks import StackError, build_stages, find_output, lone_nodes, merge_fingers

FORMS = ["kit", "extracted"]

# Driving stage of each output: nser npar pser ppar
DRIVING = {
    "a21oi_1":   {"Y": (2, 2, 2, 2)},
    "o2bb2ai_2": {"Y": (2, 2, 2, 2)},
    "mux2i_4":   {"Y": (2, 2, 2, 2)},
    "xnor2_1":   {"Y": (2, 2, 2, 2)},
    "fa_1":      {"COUT": (1, 1, 1, 1), "SUM": (1, 1, 1, 1)},
    "buf_8":     {"X": (1, 1, 1, 1)},
    "inv_1":     {"Y": (1, 1, 1, 1)},
    "nand2_1":   {"Y": (2, 1, 1, 2)},
    "nor2_1":    {"Y": (1, 2, 2, 1)},
}

# Inner stages, keyed by the gate nets they read
INNER = {
    "a21oi_1":   [],
    "o2bb2ai_2": [({"A1_N", "A2_N"}, (2, 1, 1, 2))],
    "mux2i_4":   [({"S"}, (1, 1, 1, 1))],
    "xnor2_1":   [({"A", "B"}, (2, 1, 1, 2))],
    "fa_1":      [({"A", "B", "CIN"}, (2, 2, 2, 2)), ({"A", "B", "CIN", "carry"}, (3, 3, 3, 3))],
    "buf_8":     [({"A"}, (1, 1, 1, 1))],
    "inv_1":     [],
    "nand2_1":   [],
    "nor2_1":    [],
}


def inner_stages(cell, stages):
    found = []
    for stage in stages:
        for output in stage.outputs:
            if output.net not in cell.outputs:
                gates = {net if net in cell.inputs else "carry" for net in stage.inputs}
                found.append((gates, output.counts))
    return found


@pytest.mark.parametrize("form", FORMS)
@pytest.mark.parametrize("short", DRIVING)
def test_driving_stage_counts(load_cell, form, short):
    cell = load_cell(form, short)
    stages = build_stages(cell)
    counts = {net: find_output(stages, net).counts for net in cell.outputs}
    assert counts == DRIVING[short]


@pytest.mark.parametrize("form", FORMS)
@pytest.mark.parametrize("short", INNER)
def test_inner_stage_counts(load_cell, form, short):
    cell = load_cell(form, short)
    assert inner_stages(cell, build_stages(cell)) == INNER[short]


@pytest.mark.parametrize("form", FORMS)
def test_stage_order(load_cell, form):
    cell = load_cell(form, "fa_1")
    stages = build_stages(cell)
    seen = set(cell.inputs)
    for stage in stages:
        assert set(stage.inputs) <= seen
        seen.update(output.net for output in stage.outputs)


# ------------------------------------------------------------------
# Effective widths and drains
# ------------------------------------------------------------------

def width(um):
    return pytest.approx(um, rel=1e-9, abs=0)


@pytest.mark.parametrize("form", FORMS)
def test_a21oi_paths(load_cell, form):
    output = find_output(build_stages(load_cell(form, "a21oi_1")), "Y")
    down = {gate: (path.depth, path.width) for gate, path in output.pulldown.paths.items()}
    up = {gate: (path.depth, path.width) for gate, path in output.pullup.paths.items()}
    assert down == {"A1": (2, width(0.325)), "A2": (2, width(0.325)), "B1": (1, width(0.65))}
    assert up == {"A1": (2, width(0.5)), "A2": (2, width(0.5)), "B1": (2, width(0.5))}
    assert (output.pulldown.drains, output.pulldown.diffusion) == (2, 1)
    assert (output.pullup.drains, output.pullup.diffusion) == (1, 1)


@pytest.mark.parametrize("short, drains, diffusion", [
    ("nor2_1", 2, 1), ("nor3_1", 3, 2), ("nor4_1", 4, 2)])
def test_drain_diffusion(load_cell, short, drains, diffusion):
    output = find_output(build_stages(load_cell("kit", short)), "Y")
    assert (output.pulldown.drains, output.pulldown.diffusion) == (drains, diffusion)


# ------------------------------------------------------------------
# Finger merging
# ------------------------------------------------------------------

def test_fingers_in_both_orders(case_netlist):
    cell = read_netlist(case_netlist("fingers.spice"))
    merged = merge_fingers(cell.devices)
    assert sorted((t.names, t.width) for t in merged) == [(("X0", "X1"), width(1.3)),
                                                          (("X2", "X3"), width(2.0))]
    assert [(d.name, d.d, d.s, d.w) for d in cell.devices] == [
        ("X0", "Y", "VGND", 0.65), ("X1", "VGND", "Y", 0.65),
        ("X2", "Y", "VPWR", 1.0), ("X3", "VPWR", "Y", 1.0)]
    assert find_output(build_stages(cell), "Y").counts == (1, 1, 1, 1)


@pytest.mark.parametrize("form", FORMS)
def test_buf_8_output_fingers(load_cell, form):
    cell = load_cell(form, "buf_8")
    output = find_output(build_stages(cell), "X")
    assert output.pulldown.tree.width == width(8 * 0.65)
    assert output.pullup.tree.width == width(8 * 1.0)
    if form == "kit":
        assert {"X0", "X5"} <= set(output.pulldown.tree.names)


# ------------------------------------------------------------------
# Refused structures
# ------------------------------------------------------------------

@pytest.mark.parametrize("name, line, reason", [
    ("bridge.spice",        6, "not series-parallel (bridge through X0, X1, X2, X3, X4)"),
    ("loop.spice",          6, "loop between stages"),
    ("floating_gate.spice", 7, "floating gate n2 is driven by nothing (X1, X2)"),
    ("o22ai_1_misspelt_node.spice", 15, "node a_27_74# touches only the source of X7"),
])
def test_refused_structures(case_netlist, name, line, reason):
    path = case_netlist(name)
    cell = read_netlist(path)
    with pytest.raises(StackError) as caught:
        build_stages(cell)
    message = str(caught.value)
    assert message.startswith(f"{path}:{line}: ")
    assert reason in message


def test_loop_names_devices(case_netlist):
    with pytest.raises(StackError, match=r"X0, X1, X2, X3.*X4, X5, X6, X7"):
        build_stages(read_netlist(case_netlist("loop.spice")))


# ------------------------------------------------------------------
# Lone nodes
# ------------------------------------------------------------------

def test_misspelt_node_stops_before_evaluation(case_netlist):
    path = case_netlist("o22ai_1_misspelt_node.spice")
    with pytest.raises(StackError) as caught:
        analyse(read_netlist(path))
    assert str(caught.value) == (f"{path}:15: sky130_fd_sc_hd__o22ai_1: node a_27_74# touches "
                                 f"only the source of X7, so it is misspelt or misconnected")


def test_no_lone_node_in_the_library(kit_netlist, extracted_dir, tmp_path):
    # one file per kit cell, since reading a cell by name parses the whole kit netlist
    kit = []
    for block in re.finditer(r"^\.subckt (\S+).*?^\.ends\b.*?$", kit_netlist.read_text(),
                             re.MULTILINE | re.DOTALL):
        path = tmp_path / f"{block.group(1)}.spice"
        path.write_text(block.group(0) + "\n")
        kit.append(path)
    extracted = sorted(extracted_dir.glob("*.spice"))
    assert len(kit) > 400 and extracted

    # sequential and hierarchical kit cells fail the reader for other reasons
    checked = []
    for path in kit + extracted:
        try:
            cell = read_netlist(path)
        except NetlistError as error:
            assert path in kit, str(error)
            continue
        assert lone_nodes(cell) == [], path.name
        checked.append(path)
    assert len(checked) > 300 and set(extracted) <= set(checked)
