# ------------------------------------------------------------------
# test_fault_stack.py   the doubled-length stack fault's netlist edit
# ------------------------------------------------------------------

import importlib.util
import re

import pytest

from conftest import LIBRARY, REPOSITORY

A21OI = f"{LIBRARY}__a21oi_1"
SCRIPT = REPOSITORY / "tests" / "faults" / "double_stack_length.py"


@pytest.fixture(scope="module")
def fault():
    spec = importlib.util.spec_from_file_location("double_stack_length", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(params=["kit", "extracted"])
def netlist(request, tmp_path, kit_netlist, extracted_netlist):
    """A copy of a21oi_1 in each form that pesad reads, with the line of the stack device."""
    if request.param == "kit":
        text = re.search(rf"^\.subckt {A21OI} .*?^\.ends\n", kit_netlist.read_text(),
                         re.DOTALL | re.MULTILINE).group(0)
        device = "X0 a_199_47# A2 VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u"
        edited = "X0 a_199_47# A2 VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=300000u"
    else:
        text = extracted_netlist("a21oi_1").read_text()
        (device,) = [line for line in text.splitlines() if line.startswith("X")
                     and line.split()[2] == "A2" and "nfet" in line.split()[5]]
        edited = device.replace(" l=0.15", " l=0.3")
        assert edited != device
    path = tmp_path / f"{A21OI}.spice"
    path.write_text(text)
    return path, device, edited


def test_edits_the_stack_device_alone(fault, netlist):
    path, device, edited = netlist
    before = path.read_text().splitlines()
    number, old, new = fault.edit(path)
    after = path.read_text().splitlines()
    assert (old, new) == (device, edited)
    assert after[number - 1] == edited
    changed = [index for index, (a, b) in enumerate(zip(before, after)) if a != b]
    assert changed == [number - 1] and len(before) == len(after)


def test_already_doubled_fails(fault, netlist):
    path, _, _ = netlist
    fault.edit(path)
    with pytest.raises(fault.FaultError, match="length is .*, not 0.15 um"):
        fault.edit(path)


def test_missing_device_fails(fault, netlist):
    path, device, _ = netlist
    path.write_text(path.read_text().replace(device + "\n", ""))
    with pytest.raises(fault.FaultError, match=f"{re.escape(str(path))}: 0 nfets gated by A2"):
        fault.edit(path)


def test_two_candidates_fail(fault, netlist):
    path, device, _ = netlist
    twin = re.sub(r"^X\d+", "X99", device)
    path.write_text(path.read_text().replace(device + "\n", device + "\n" + twin + "\n"))
    text = path.read_text()
    with pytest.raises(fault.FaultError, match="2 nfets gated by A2"):
        fault.edit(path)
    assert path.read_text() == text


def test_device_off_the_stack_is_not_taken(fault, netlist):
    # the A2 nfet with its inner net moved off the A1 nfet is in no A1-A2 stack
    path, device, _ = netlist
    words = device.split()
    (inner,) = [name for name in (words[1], words[3]) if name != "VGND"]
    words[words.index(inner)] = "lone_net"
    moved = " ".join(words)
    assert "VGND" in moved.split()
    path.write_text(path.read_text().replace(device, moved))
    with pytest.raises(fault.FaultError, match="0 nfets gated by A2"):
        fault.edit(path)
