# ------------------------------------------------------------------
# test_kit.py   device models checked against the kit's sections
# ------------------------------------------------------------------

import re

import pytest

from pesad import characterise, kit
from pesad.arcs import main_arcs
from pesad.cli import main
from pesad.netlist import NetlistError, read_netlist
from pesad.plan import Corner, load_config

TT = "tt_025C_1v80"
SS = "ss_100C_1v60"
FF = "ff_n40C_1v95"
WRITTEN = ["a21oi_1", "o2bb2ai_2", "mux2i_4", "fa_1", "xnor2_1", "buf_8", "inv_1", "nand2_1",
           "nor2_1"]

NFET = """\
.subckt sky130_fd_pr__nfet_01v8 d g s b mult=1
.model sky130_fd_pr__nfet_01v8__model.0 nmos level=54
m0 d g s b sky130_fd_pr__nfet_01v8__model.0
.ends sky130_fd_pr__nfet_01v8
"""
PFET = """\
.SUBCKT SKY130_FD_PR__PFET_01V8_HVT d g s b mult=1
.model sky130_fd_pr__pfet_01v8_hvt__model.0 pmos level=54
m0 d g s b sky130_fd_pr__pfet_01v8_hvt__model.0
.ENDS
"""
DIODE = ".model sky130_fd_pr__diode_pw2nd_05v5 d level=3\n"


def write_kit(root, sections):
    """A stand-in for the combined models under root, one included file per section."""
    combined = root / "sky130A" / "libs.tech" / "combined"
    combined.mkdir(parents=True)
    lines = ["* stand-in combined models"]
    for section, text in sections.items():
        (combined / f"models_{section}.spice").write_text(text)
        lines += [f".lib {section}", f".param corner_{section}=1",
                  f".include models_{section}.spice", f".endl {section}"]
    models = combined / "sky130.lib.spice"
    models.write_text("\n".join(lines) + "\n")
    return models


def corner(process):
    return Corner(f"{process}_025C_1v80", process, 1.8, 25)


# ------------------------------------------------------------------
# Misspelt model
# ------------------------------------------------------------------

def test_typo_passes_reader_and_fails_check(case_netlist, kit_models):
    path = case_netlist("model_typo.spice")
    cell = read_netlist(path)
    assert [(device.name, device.line) for device in cell.devices] == [("X0", 6), ("X1", 8)]

    defined = kit.corner_models(kit_models, [corner("tt")])
    with pytest.raises(NetlistError) as caught:
        kit.check_models(cell, defined, kit_models)
    message = str(caught.value)
    assert message.startswith(f"{path}:6: X0: device model sky130_fd_pr__nfet_01v8_typo "
                              f"is not defined")
    assert "tt_025C_1v80 (section tt)" in message


@pytest.mark.parametrize("command", [
    ["characterise", "--no-cache", "-j", "1"],
    ["effort", "-j", "1"],
    ["converge", "-j", "1"],
    ["check"],
])
def test_typo_stops_command(standin, write_config, case_netlist, tmp_path, capsys, command):
    path = case_netlist("model_typo.spice")
    config = write_config(["inv_1"], corners=(TT, SS), netlists=path, grid="[grid]\npoints = 4\n")
    extra = ["--report", str(tmp_path / "report.md")] if command[0] != "characterise" else []
    assert main([*command, "--config", str(config), *extra]) == 2

    error = capsys.readouterr().err
    assert f"{path}:6: X0: device model sky130_fd_pr__nfet_01v8_typo" in error
    assert standin.runs == []
    for folder in ("lib", "tables", "effort", "runs"):
        assert not (tmp_path / "build" / folder).exists()
    assert not (tmp_path / "report.md").exists()


def test_typo_stops_arcs(case_netlist, kit_models, capsys):
    path = case_netlist("model_typo.spice")
    assert main_arcs([str(path)]) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err == (f"pesad arcs: {path}:6: X0: device model sky130_fd_pr__nfet_01v8_typo "
                            f"is not defined in section tt of {kit_models}\n")


def test_arcs_needs_the_kit_models(case_netlist, tmp_path, monkeypatch, capsys):
    path = str(case_netlist("scale.spice"))
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert main_arcs([path]) == 2
    assert capsys.readouterr().err == ("pesad arcs: PDK_ROOT: not set, so the kit's device "
                                       "models cannot be found\n")

    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert main_arcs([path]) == 2
    models = tmp_path / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    assert capsys.readouterr().err == f"pesad arcs: {models}: device models not found\n"

    write_kit(tmp_path, {"tt": NFET + ".subckt\n"})
    assert main_arcs([path]) == 2
    assert f"{models.parent / 'models_tt.spice'}:5: .subckt without a name" in \
           capsys.readouterr().err


# ------------------------------------------------------------------
# Model names in any case
# ------------------------------------------------------------------

def test_upper_case_models_pass_the_kit(case_netlist, load_cell, kit_models, capsys):
    path = case_netlist("upper_case_models.spice")
    cell = read_netlist(path, cell="case_upper_inverter")
    kit.check_models(cell, kit.corner_models(kit_models, [corner("tt"), corner("ss")]), kit_models)
    kit.check_section(cell, kit_models, "tt")
    assert kit.includes(kit_models, "tt", cell) == kit.includes(kit_models, "tt",
                                                                load_cell("kit", "inv_1"))

    assert main_arcs([str(path), "--cell", "case_upper_inverter"]) == 0
    assert "Y  =  (!A)" in capsys.readouterr().out


# ------------------------------------------------------------------
# Cells of the written libraries
# ------------------------------------------------------------------

def test_written_cells_pass_at_kit_corners(write_config, extracted_netlist, load_cell,
                                           kit_models):
    for short in WRITTEN:
        extracted_netlist(short)
    config = load_config(write_config(WRITTEN, corners=(TT, SS, FF)))
    assert [c.process for c in config.corners] == ["tt", "ss", "ff"]

    cells = characterise.load_cells(config)
    assert sorted(cells) == sorted(f"sky130_fd_sc_hd__{short}" for short in WRITTEN)

    defined = kit.corner_models(config.models, config.corners)
    for short in WRITTEN:
        kit.check_models(load_cell("kit", short), defined, config.models)
    for names in defined.values():
        assert {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"} <= names
        assert "sky130_fd_pr__nfet_01v8__model.0" not in names


# ------------------------------------------------------------------
# Every corner of the run
# ------------------------------------------------------------------

@pytest.mark.parametrize("lacking, order", [
    (["ss"], ["tt", "ss"]),
    (["ss"], ["ss", "tt"]),
    (["tt"], ["tt", "ss"]),
    (["tt"], ["ss", "tt"]),
    (["tt", "ss"], ["tt", "ss"]),
])
def test_model_missing_at_one_corner(tmp_path, case_netlist, lacking, order):
    sections = {section: NFET + ("" if section in lacking else PFET) for section in ("tt", "ss")}
    models = write_kit(tmp_path, sections)
    path = case_netlist("scale.spice")
    defined = kit.corner_models(models, [corner(process) for process in order])

    with pytest.raises(NetlistError) as caught:
        kit.check_models(read_netlist(path), defined, models)
    message = str(caught.value)
    assert message.startswith(f"{path}:9: X1: device model sky130_fd_pr__pfet_01v8_hvt")
    named = [process for process in order if f"{process}_025C_1v80 (section" in message]
    assert named == [process for process in order if process in lacking]


def test_defined_at_every_corner(tmp_path, case_netlist):
    models = write_kit(tmp_path, {"tt": NFET + PFET, "ss": PFET + DIODE + NFET})
    defined = kit.corner_models(models, [corner("tt"), corner("ss")])
    kit.check_models(read_netlist(case_netlist("scale.spice")), defined, models)
    assert defined[corner("ss")] == {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt",
                                     "sky130_fd_pr__diode_pw2nd_05v5"}


# ------------------------------------------------------------------
# Missing and garbled model files
# ------------------------------------------------------------------

@pytest.mark.parametrize("text, line, reason", [
    (NFET + PFET.replace(".ENDS\n", ""), 5,  ".subckt SKY130_FD_PR__PFET_01V8_HVT has no .ends"),
    (NFET + ".subckt\n",                 5,  ".subckt without a name"),
    (NFET + ".model\n",                  5,  ".model without a name"),
    (NFET + ".ends\n" + PFET,            5,  ".ends without .subckt"),
    (NFET + ".lib tt\n" + PFET,          5,  ".lib section in an included model file"),
])
def test_garbled_model_file(tmp_path, text, line, reason):
    models = write_kit(tmp_path, {"tt": text})
    with pytest.raises(NetlistError) as caught:
        kit.defined_models(models, "tt")
    message = str(caught.value)
    assert message.startswith(f"{models.parent / 'models_tt.spice'}:{line}: ")
    assert reason in message


def test_missing_model_file(tmp_path):
    models = write_kit(tmp_path, {"tt": NFET + PFET})
    included = models.parent / "models_tt.spice"
    included.unlink()
    with pytest.raises(NetlistError) as caught:
        kit.defined_models(models, "tt")
    assert str(caught.value).startswith(f"{models}:4: cannot read {included}")

    models.unlink()
    with pytest.raises(NetlistError) as caught:
        kit.defined_models(models, "tt")
    assert str(caught.value).startswith(f"{models}: cannot read model file")


def test_section_without_models(tmp_path):
    models = write_kit(tmp_path, {"tt": NFET + PFET, "ss": "* empty\n"})
    with pytest.raises(kit.KitError, match=re.escape(f"{models}: section ss defines no device")):
        kit.corner_models(models, [corner("tt"), corner("ss")])
    with pytest.raises(NetlistError, match=re.escape(f"{models}: section ff not found")):
        kit.defined_models(models, "ff")
    with pytest.raises(kit.KitError, match="no corner"):
        kit.corner_models(models, [])


def test_garbled_model_file_stops_characterise(standin, write_config, extracted_netlist,
                                              tmp_path, monkeypatch, capsys):
    extracted_netlist("inv_1")
    models = write_kit(tmp_path / "pdk", {"tt": NFET + ".subckt\n", "ss": NFET + PFET})
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    config = write_config(["inv_1"], corners=(TT,))
    assert main(["characterise", "--config", str(config), "-j", "1", "--no-cache"]) == 2
    assert f"{models.parent / 'models_tt.spice'}:5: .subckt without a name" in \
           capsys.readouterr().err
    assert standin.runs == []
    assert not (tmp_path / "build").exists()


# ------------------------------------------------------------------
# Parse cache
# ------------------------------------------------------------------

def test_parse_kept_until_a_file_changes(tmp_path):
    models = write_kit(tmp_path, {"tt": NFET + PFET})
    first = kit.defined_models(models, "tt")
    assert kit.defined_models(models, "tt") is first

    (models.parent / "models_tt.spice").write_text(NFET + PFET + DIODE)
    second = kit.defined_models(models, "tt")
    assert second - first == {"sky130_fd_pr__diode_pw2nd_05v5"}


# ------------------------------------------------------------------
# Cells out of scope
# ------------------------------------------------------------------

def test_resistor_cell_refused_for_what_it_is(kit_netlist):
    with pytest.raises(NetlistError) as caught:
        read_netlist(kit_netlist, cell="sky130_fd_sc_hd__conb_1")
    message = str(caught.value)
    assert message.endswith(": XR0: sky130_fd_pr__res_generic_po is a resistor, and pesad "
                            "characterises cells built of MOS transistors only, so this cell "
                            "is out of scope")


def test_three_state_output_refused_as_such(kit_netlist, capsys):
    assert main_arcs([str(kit_netlist), "--cell", "sky130_fd_sc_hd__ebufn_1"]) == 2
    error = capsys.readouterr().err
    assert error.endswith("sky130_fd_sc_hd__ebufn_1: floating node Z at A=0 TE_B=1, an output "
                          "that floats is three-state, which this release does not "
                          "characterise, or misconnected\n")
    assert error.count("\n") == 1
