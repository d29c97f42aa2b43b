# ------------------------------------------------------------------
# test_netlist.py   netlist reader, scale and bad input
# ------------------------------------------------------------------

import re

import pytest

from pesad.logic import analyse
from pesad.netlist import NetlistError, parse_number, read_netlist

FORMS = ["kit", "extracted"]

# Ports per cell
PORTS = {
    "a21oi_1":   (["A1", "A2", "B1"], ["Y"]),
    "o2bb2ai_2": (["A1_N", "A2_N", "B1", "B2"], ["Y"]),
    "mux2i_4":   (["A0", "A1", "S"], ["Y"]),
    "xnor2_1":   (["A", "B"], ["Y"]),
    "fa_1":      (["A", "B", "CIN"], ["COUT", "SUM"]),
    "buf_8":     (["A"], ["X"]),
    "inv_1":     (["A"], ["Y"]),
    "nand2_1":   (["A", "B"], ["Y"]),
    "nor2_1":    (["A", "B"], ["Y"]),
}


# ------------------------------------------------------------------
# Numbers and scale
# ------------------------------------------------------------------

@pytest.mark.parametrize("text, value", [
    ("650000u",   0.65),
    ("0.65",      0.65),
    ("1e+06u",    1.0),
    ("150000U",   0.15),
    ("9.123e-17", 9.123e-17),
    ("2.5F",      2.5e-15),
    ("3p",        3e-12),
    ("7n",        7e-9),
    ("4m",        4e-3),
    ("1.5Meg",    1.5e6),
    ("2k",        2e3),
    ("1g",        1e9),
    ("1t",        1e12),
    (".5",        0.5),
])
def test_number_suffixes(text, value):
    assert parse_number(text) == pytest.approx(value, rel=1e-12, abs=0)


@pytest.mark.parametrize("text", ["0.6.5u", "abc", "1x", "", "u"])
def test_unreadable_numbers(text):
    assert parse_number(text) is None


def test_both_geometry_forms_read_in_um(case_netlist):
    cell = read_netlist(case_netlist("scale.spice"))
    widths = {device.name: device.w for device in cell.devices}
    lengths = {device.name: device.l for device in cell.devices}
    assert widths == {"X0": 0.65, "X1": 0.65, "X2": 1.0}
    assert set(lengths.values()) == {0.15}
    assert [device.line for device in cell.devices] == [7, 9, 11]
    assert [(c.name, c.a, c.b, c.value) for c in cell.capacitors] == [
        ("C0", "Y", "VGND", 9.123e-17), ("C1", "A", "VGND", 2.5e-15)]
    assert cell.inputs == ["A"] and cell.outputs == ["Y"]


@pytest.mark.parametrize("short", ["a21oi_1", "inv_1"])
def test_kit_and_magic_agree(load_cell, short):
    kit, extracted = load_cell("kit", short), load_cell("extracted", short)
    assert sorted((d.kind, d.w, d.l) for d in kit.devices) == \
           sorted((d.kind, d.w, d.l) for d in extracted.devices)
    assert {d.w for d in kit.devices} <= {0.65, 1.0}


# ------------------------------------------------------------------
# Cells of the library
# ------------------------------------------------------------------

@pytest.mark.parametrize("form", FORMS)
@pytest.mark.parametrize("short", PORTS)
def test_ports(load_cell, form, short):
    cell = load_cell(form, short)
    assert cell.name == f"sky130_fd_sc_hd__{short}"
    assert (cell.inputs, cell.outputs) == PORTS[short]
    assert cell.supplies["power"] == "VPWR" and cell.supplies["ground"] == "VGND"
    assert {d.kind for d in cell.devices} == {"n", "p"}


@pytest.mark.parametrize("form", FORMS)
def test_text_is_kept_unchanged(load_cell, form):
    cell = load_cell(form, "a21oi_1")
    assert cell.text.startswith(".subckt sky130_fd_sc_hd__a21oi_1 A1 A2 B1 VGND VNB VPB VPWR Y\n")
    assert re.search(r"^\.ends.*\n\Z", cell.text, re.MULTILINE)
    assert cell.text in cell.path.read_text()


def test_multi_cell_file_needs_a_name(kit_netlist):
    with pytest.raises(NetlistError, match=r"subcircuits in file \(sky130_fd_sc_hd__\w+, "
                       r"sky130_fd_sc_hd__\w+, sky130_fd_sc_hd__\w+ and \d+ more\), name the "
                       r"one to read with --cell"):
        read_netlist(kit_netlist)
    with pytest.raises(NetlistError, match="no .subckt sky130_fd_sc_hd__none_1"):
        read_netlist(kit_netlist, cell="sky130_fd_sc_hd__none_1")


def test_model_names_in_any_case(case_netlist):
    path = case_netlist("upper_case_models.spice")
    cell = read_netlist(path, cell="case_upper_inverter")
    assert [(d.kind, d.model) for d in cell.devices] == [
        ("n", "SKY130_FD_PR__NFET_01V8"), ("p", "Sky130_Fd_Pr__Pfet_01v8_Hvt")]
    assert analyse(cell).functions == {"Y": "(!A)"}

    with pytest.raises(NetlistError) as caught:
        read_netlist(path, cell="case_upper_latch")
    assert str(caught.value).startswith(f"{path}:13: X2: sequential cells are not supported, "
                                        f"and SKY130_FD_PR__SPECIAL_NFET_LATCH is a special")


def test_supplies_can_be_renamed(case_netlist):
    path = case_netlist("supplies.spice")
    with pytest.raises(NetlistError, match="VPWR is not a port"):
        read_netlist(path)
    cell = read_netlist(path, supplies={"power": "VDD", "ground": "VSS"})
    assert cell.inputs == ["A"] and cell.outputs == ["Y"]
    assert analyse(cell).functions == {"Y": "(!A)"}


# ------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------

@pytest.mark.parametrize("name, line, reason", [
    ("truncated.spice",      7,  "has no .ends"),
    ("unknown_model.spice",  7,  "unknown device model nmos_generic"),
    ("bad_number.spice",     7,  "unreadable number w=0.6.5u"),
    ("pass_gate.spice",      6,  "port A touches both gates and channels"),
    ("special_device.spice", 8,  "X2: sequential cells are not supported"),
    ("missing_equals.spice", 7,  "X1: parameter l0.15 has no '='"),
])
def test_bad_netlists(case_netlist, name, line, reason):
    path = case_netlist(name)
    with pytest.raises(NetlistError) as caught:
        read_netlist(path)
    message = str(caught.value)
    assert message.startswith(f"{path}:{line}: ")
    assert reason in message


@pytest.mark.parametrize("short", ["dfxtp_1", "dlxtp_1"])
def test_kit_sequential_cells_refused(kit_netlist, short):
    name = f"sky130_fd_sc_hd__{short}"
    lines = kit_netlist.read_text().splitlines()
    start = lines.index(next(line for line in lines if line.startswith(f".subckt {name} ")))
    first = next(number for number, line in enumerate(lines[start:], start + 1)
                 if "sky130_fd_pr__special_" in line)

    with pytest.raises(NetlistError) as caught:
        read_netlist(kit_netlist, cell=name)
    message = str(caught.value)
    assert message.startswith(f"{kit_netlist}:{first}: ")
    assert "sequential cells are not supported" in message


def test_pass_gate_names_devices(case_netlist):
    with pytest.raises(NetlistError, match=r"\(X0, X1, X2\)"):
        read_netlist(case_netlist("pass_gate.spice"))


def test_missing_file(case_netlist):
    path = case_netlist("absent.spice")
    with pytest.raises(NetlistError, match=re.escape(f"{path}: cannot read netlist")):
        read_netlist(path)
