# ------------------------------------------------------------------
# test_resize.py   re-sized cells: refusals, ports, area and check
# ------------------------------------------------------------------

import re

import pytest

from conftest import CORNER_FILE, LIBRARY, REPOSITORY
from pesad import plan
from pesad.cli import main
from pesad.plan import ConfigError, load_config

A21OI = f"{LIBRARY}__a21oi_1"
OWN   = "space_a21oi_x"


@pytest.fixture(scope="module")
def kit_a21oi(kit_netlist):
    """The kit's plain netlist of a21oi_1, as the text of one subcircuit."""
    found = re.search(rf"^\.subckt {A21OI} .*?^\.ends", kit_netlist.read_text(),
                      re.DOTALL | re.MULTILINE)
    return found.group(0) + "\n"


def configure(tmp_path, name, text, table=""):
    """A configuration of inv_1 and one cell whose netlist is text, with its [cell] keys."""
    netlist = tmp_path / f"{name}.spice"
    netlist.write_text(text)
    path = tmp_path / "resize.toml"
    path.write_text(f'[run]\ncorners = ["tt_025C_1v80"]\n'
                    f'corner_file = "{CORNER_FILE}"\n'
                    f'netlists = "{REPOSITORY}/build/extracted/{{cell}}.spice"\n'
                    f'cells = ["{LIBRARY}__inv_1", "{name}"]\n\n'
                    f'[cell.{name}]\nnetlist = "{netlist}"\n{table}')
    return load_config(path)


def resolved(tmp_path, name, text, table=""):
    config = configure(tmp_path, name, text, table)
    return plan.cell_netlist(config, name).resized


# ------------------------------------------------------------------
# What counts as re-sized
# ------------------------------------------------------------------

def test_kit_copy_is_not_resized(tmp_path, kit_a21oi):
    assert resolved(tmp_path, A21OI, kit_a21oi) is None


@pytest.mark.parametrize("old, new, reason", [
    ("X0 a_199_47# A2 VGND VNB sky130_fd_pr__nfet_01v8 w=650000u",
     "X0 a_199_47# A2 VGND VNB sky130_fd_pr__nfet_01v8 w=655000u",
     "its nfet gated by A2 between VGND and a_199_47 is 0.655 um wide (width times fingers "
     "times m), the kit's 0.65 um"),
    ("w=650000u l=150000u\nX1", "w=650000u l=150000u m=2\nX1",
     "its nfet gated by A2 between VGND and a_199_47 is 1.3 um wide (width times fingers "
     "times m), the kit's 0.65 um"),
    ("X5 Y A1 a_199_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u",
     "X5 Y A1 a_199_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=300000u",
     "its nfet gated by A1 between Y and a_199_47 has length 0.3 um, the kit's 0.15 um"),
], ids=["one width step", "m=2", "doubled length"])
def test_changed_device_needs_an_area(tmp_path, kit_a21oi, old, new, reason):
    text = kit_a21oi.replace(old, new, 1)
    assert text != kit_a21oi
    with pytest.raises(ConfigError) as error:
        resolved(tmp_path, A21OI, text)
    assert str(error.value) == (f"{tmp_path / 'resize.toml'}: [cell.{A21OI}] area_um2 or lef: "
                                f"{A21OI} is re-sized ({reason}), so the kit's area would be "
                                f"wrong for it")

    # with an area it is written as re-sized from itself
    sized = resolved(tmp_path, A21OI, text, "area_um2 = 5.0\n")
    assert (sized.origin, sized.area, sized.reason) == (A21OI, 5.0, reason)


def test_inner_nets_named_otherwise_are_not_resized(tmp_path, kit_a21oi):
    # an extraction names inner nets by its own scheme (net_1_425_0_235 for a_114_47 in
    # a21oi_2), so they are compared alike where the names differ
    text = kit_a21oi.replace("a_199_47#", "net_0_57_0_235").replace("a_113_297#", "net_9_9")
    assert text.count("net_0_57_0_235") == 2 and text.count("net_9_9") == 3
    assert resolved(tmp_path, A21OI, text) is None

    # and a width still tells, with the inner net named as such
    wider = text.replace("X0 net_0_57_0_235 A2 VGND VNB sky130_fd_pr__nfet_01v8 w=650000u",
                         "X0 net_0_57_0_235 A2 VGND VNB sky130_fd_pr__nfet_01v8 w=700000u")
    assert wider != text
    with pytest.raises(ConfigError, match=re.escape(
            "re-sized (its nfet gated by A2 between VGND and an inner net is 0.7 um wide")):
        resolved(tmp_path, A21OI, wider)


def test_name_one_character_off_needs_its_kit_cell(tmp_path, kit_a21oi):
    name = f"{LIBRARY}__a21oi_l"
    text = kit_a21oi.replace(A21OI, name)
    with pytest.raises(ConfigError, match=re.escape(
            f"[cell.{name}] from: {name} is re-sized (the kit has no cell of its name), so it "
            f"needs the kit cell it was sized from")):
        resolved(tmp_path, name, text, "area_um2 = 5.0\n")
    with pytest.raises(ConfigError, match=re.escape(
            f'[cell.{name}] from = "{name}": the kit has no such cell')):
        resolved(tmp_path, name, text, f'from = "{name}"\narea_um2 = 5.0\n')
    sized = resolved(tmp_path, name, text, f'from = "{A21OI}"\narea_um2 = 5.0\n')
    assert sized.origin == A21OI


def test_resized_name_needs_an_area(tmp_path, kit_a21oi):
    with pytest.raises(ConfigError, match=re.escape(f"[cell.{OWN}] area_um2 or lef")):
        resolved(tmp_path, OWN, kit_a21oi.replace(A21OI, OWN), f'from = "{A21OI}"\n')


# ------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------

RENAMED = {"A1": "IN1", "A2": "IN2", "B1": "IN3", "Y": "OUT"}


def renamed(text, names=RENAMED, order=None):
    """The netlist with its signal ports renamed, and the .subckt line in another order."""
    header, body = text.split("\n", 1)
    for old, new in names.items():
        body = re.sub(rf"(?<![\w#]){old}(?![\w#])", new, body)
    ports = [names.get(port, port) for port in header.split()[2:]]
    return " ".join([".subckt", OWN] + (order or ports)) + "\n" + body


def test_renamed_ports_match_by_position(tmp_path, kit_a21oi):
    sized = resolved(tmp_path, OWN, renamed(kit_a21oi), f'from = "{A21OI}"\narea_um2 = 5.0\n')
    assert sized.ports == {"IN1": "A1", "IN2": "A2", "IN3": "B1", "VGND": "VGND",
                           "VNB": "VNB", "VPB": "VPB", "VPWR": "VPWR", "OUT": "Y"}


def test_port_too_many_refused(tmp_path, kit_a21oi):
    text = kit_a21oi.replace(A21OI, OWN).replace(" B1 VGND", " B1 A3 VGND", 1)
    text = text.replace(".ends", "X6 a_1# A3 VGND VNB sky130_fd_pr__nfet_01v8 w=650000u "
                                 "l=150000u\n.ends")
    with pytest.raises(ConfigError, match=re.escape(
            f"{OWN} (sized from {A21OI}): 9 ports (A1 A2 B1 A3 VGND VNB VPB VPWR Y) against 8 "
            f"(A1 A2 B1 VGND VNB VPB VPWR Y), so they match neither by name nor by position")):
        resolved(tmp_path, OWN, text, f'from = "{A21OI}"\narea_um2 = 5.0\n')


def test_port_map_from_the_configuration(tmp_path, kit_a21oi):
    # the .subckt line in another order, so only the map matches
    order = ["IN3", "IN1", "IN2", "VGND", "VNB", "VPB", "VPWR", "OUT"]
    text = renamed(kit_a21oi, order=order)
    table = (f'from = "{A21OI}"\narea_um2 = 5.0\n'
             f'ports = {{ IN1 = "A1", IN2 = "A2", IN3 = "B1", OUT = "Y" }}\n')
    assert resolved(tmp_path, OWN, text, table).ports["IN3"] == "B1"

    short = table.replace(', OUT = "Y"', "")
    with pytest.raises(ConfigError, match=re.escape(
            f"the ports table of [cell.{OWN}] does not match every port once (not in {A21OI}: "
            f"OUT; left unmatched: Y)")):
        resolved(tmp_path, OWN, text, short)


def test_renamed_copy_checks_against_its_kit_cell(tmp_path, kit_a21oi, capsys):
    config = configure(tmp_path, OWN, renamed(kit_a21oi), f'from = "{A21OI}"\narea_um2 = 5.0\n')
    report = tmp_path / "equivalence.md"
    assert main(["check", "--config", str(config.path), "--cell", OWN,
                 "--report", str(report)]) == 0
    assert "0 differences not accepted" in capsys.readouterr().out
    text = report.read_text()
    assert f"{OWN} with a21oi_1" in text
    assert f"| {OWN} | IN1 IN2 IN3 | OUT | 3 | 3 | none | none | equal | equal |" in text


# ------------------------------------------------------------------
# Area
# ------------------------------------------------------------------

LEF = """VERSION 5.7 ;
MACRO space_a21oi_x
  CLASS CORE ;
  SIZE 2.76 BY 2.72 ;
END space_a21oi_x
END LIBRARY
"""


@pytest.mark.parametrize("table, area, source", [
    ("area_um2 = 5.0\n", "5.000000", "area_um2 of"),
    ('lef = "space.lef"\n', "7.507200", "MACRO space_a21oi_x of")], ids=["number", "LEF"])
def test_resized_area_in_the_liberty(standin, tmp_path, kit_a21oi, table, area, source):
    (tmp_path / "space.lef").write_text(LEF)
    config = configure(tmp_path, OWN, kit_a21oi.replace(A21OI, OWN),
                       f'from = "{A21OI}"\n{table}')
    assert main(["characterise", "--config", str(config.path), "-j", "1"]) == 0
    text = (tmp_path / "build" / "lib" / "tt_025C_1v80" / "pesad_tt_025C_1v80.lib").read_text()
    entry = text.split(f'cell ("{OWN}")')[1]
    assert entry.split("\n")[1].startswith(f"        /* re-sized from {A21OI} (the kit has no "
                                           f"cell of its name), area from {source}")
    assert f"area : {area};" in entry.split("\n")[2]


@pytest.mark.parametrize("table, message", [
    ('area_um2 = 5.0\nlef = "space.lef"\n', "gives both area_um2 and lef"),
    ("area_um2 = -1\n", "area_um2 = -1, not a positive number"),
    ('lef = "absent.lef"\n', "absent.lef: LEF not found"),
    ('lef = "other.lef"\n', "has no MACRO space_a21oi_x with a SIZE"),
    ('size = 5\n', "unknown keys ['size']")],
    ids=["both", "negative", "no file", "no macro", "unknown key"])
def test_bad_area_refused(tmp_path, kit_a21oi, table, message):
    (tmp_path / "space.lef").write_text(LEF)
    (tmp_path / "other.lef").write_text(LEF.replace("space_a21oi_x", "other_cell"))
    with pytest.raises(ConfigError, match=re.escape(message)):
        resolved(tmp_path, OWN, kit_a21oi.replace(A21OI, OWN), f'from = "{A21OI}"\n{table}')


def test_cell_table_of_no_configured_cell(tmp_path, kit_a21oi):
    path = configure(tmp_path, OWN, kit_a21oi.replace(A21OI, OWN), 'from = "x"\n').path
    path.write_text(path.read_text() + '\n[cell.nokit_other]\narea_um2 = 1.0\n')
    with pytest.raises(ConfigError, match=re.escape("[cell.nokit_other] names no cell of "
                                                    "[run] cells")):
        load_config(path)


# ------------------------------------------------------------------
# A cell scaled whole, against its original
# ------------------------------------------------------------------

SCALED = "space_a21oi_2x"


@pytest.fixture(scope="module")
def scaled_run(tmp_path_factory, extracted_netlist, kit_netlist, tool):
    """characterise and effort at tt_025C_1v80 on the kit's plain a21oi_1 and on
    tests/cases/resize/space_a21oi_2x.spice, the same netlist with every width doubled."""
    import os

    from conftest import cached_build
    from pesad import effort

    tool("ngspice")
    extracted_netlist("inv_1")
    folder = tmp_path_factory.mktemp("scaled")
    build = cached_build(folder)
    path = folder / "resize.toml"
    path.write_text(
        f'[run]\ncorner_file = "{CORNER_FILE}"\ncorners = ["tt_025C_1v80"]\n'
        f'netlists = "{REPOSITORY}/build/extracted/{{cell}}.spice"\nbuild = "{build}"\n'
        f'cells = ["{LIBRARY}__inv_1", "{A21OI}", "{SCALED}"]\n\n'
        f'[cell.{A21OI}]\nnetlist = "{kit_netlist}"\n\n'
        f'[cell.{SCALED}]\nfrom = "{A21OI}"\narea_um2 = 7.5072\n'
        f'netlist = "{REPOSITORY}/tests/cases/resize/{SCALED}.spice"\n')
    jobs = os.environ.get("JOBS", "2")
    for command in ("check", "characterise", "effort"):
        extra = [] if command == "check" else ["-j", jobs]
        assert main([command, "--config", str(path), *extra]) == 0, command
    reference, rows = effort.read_result(build / "effort" / "tt_025C_1v80.csv")
    return dict(build=build, rows=rows)


def pairs(rows):
    original = {(r["pin"], r["state"], r["edge"]): r for r in rows if r["cell"] == A21OI}
    scaled = {(r["pin"], r["state"], r["edge"]): r for r in rows if r["cell"] == SCALED}
    assert set(original) == set(scaled) and len(original) == 10
    return [(original[key], scaled[key]) for key in original]


def test_scaled_cell_doubles_its_input_capacitance(scaled_run):
    # measured 1.992 to 1.994 at tt_025C_1v80; a missing scale gives 1, a doubled one 4
    for original, scaled in pairs(scaled_run["rows"]):
        assert 1.9 <= scaled["c_in_ff"] / original["c_in_ff"] <= 2.1, (original, scaled)


def test_scaled_cell_keeps_its_effort(scaled_run):
    # measured g ratios 0.896 to 0.982 and p ratios 0.960 to 1.002, where logical effort
    # predicts 1 for a cell scaled whole; a C_in left unscaled would double g
    for original, scaled in pairs(scaled_run["rows"]):
        assert scaled["status"] == original["status"] == "pass"
        assert 0.85 <= scaled["g"] / original["g"] <= 1.05, (original, scaled)
        assert 0.9 <= scaled["p"] / original["p"] <= 1.1, (original, scaled)


def test_scaled_cell_written_with_its_area(scaled_run):
    text = (scaled_run["build"] / "lib" / "tt_025C_1v80" / "pesad_tt_025C_1v80.lib").read_text()
    entry = text.split(f'cell ("{SCALED}")')[1].split("\n")
    assert entry[1].strip().startswith(f"/* re-sized from {A21OI} (the kit has no cell of its "
                                       f"name), area from area_um2 of ")
    assert entry[2].strip() == "area : 7.507200;"
