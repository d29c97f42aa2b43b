#!/usr/bin/env python3
# ------------------------------------------------------------------
# double_stack_length.py   deliberate test fault: a21oi_1's stack nfet at twice its length
# ------------------------------------------------------------------
# Deliberate test bug, run only by signoff's [[fault]] entry in a copy of the project. It
# doubles the length of the nfet of a21oi_1's A1 and A2 series stack whose source is VGND
# and whose gate is A2, from 0.15 um to 0.30 um, in the extracted netlist that pesad reads,
# and reruns pesad on a21oi_1 at tt_025C_1v80, so that the written Liberty holds tables of
# a device that the layout does not have (pesad architecture, section 11.5). The edited copy
# is a re-sized cell under the kit's name, so the copy's run configuration gets the kit
# cell's area from the kit's LEF, because the fault leaves the layout as it is.

import os
import re
import subprocess
import sys
from pathlib import Path

CELL = "sky130_fd_sc_hd__a21oi_1"
NETLIST = Path("build/extracted") / f"{CELL}.spice"
CONFIG = Path("pesad.toml")
CORNER = "tt_025C_1v80"
LENGTH = 0.15
LENGTH_PARAMETER = re.compile(r"(?<=\sl=)(\S+)")


class FaultError(Exception):
    pass


def net(name):
    return name.removesuffix("#")


def length_um(text):
    """A length as the kit writes it (150000u, in the scaled unit) or as an extraction does
    (0.15), in um."""
    try:
        return float(text[:-1]) * 1e-6 if text.endswith("u") else float(text)
    except ValueError:
        return None


def doubled(text):
    value = length_um(text) * 2
    return f"{value / 1e-6:.0f}u" if text.endswith("u") else f"{value:g}"


def devices(lines, path):
    """(line index, words) of every device of the cell's subcircuit."""
    found, inside = [], False
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == CELL
            continue
        if head == ".ends":
            inside = False
            continue
        if inside and head.startswith("x"):
            if index + 1 < len(lines) and lines[index + 1].lstrip().startswith("+"):
                raise FaultError(f"{path}:{index + 1}: a device line continues, which this "
                                 f"fault does not read")
            found.append((index, words))
    if not found:
        raise FaultError(f"{path}: no subcircuit {CELL} with devices")
    return found


def stack_device(lines, path):
    """Line index of the A2 nfet at VGND whose other channel net an A1 nfet shares."""
    cell = devices(lines, path)
    nfets = [(index, words) for index, words in cell if "nfet" in words[5]]
    candidates = []
    for index, words in nfets:
        drain, gate, source = net(words[1]), net(words[2]), net(words[3])
        if gate != "A2" or "VGND" not in (drain, source):
            continue
        inner = source if drain == "VGND" else drain
        if any(net(other[2]) == "A1" and inner in (net(other[1]), net(other[3]))
               for _, other in nfets):
            candidates.append(index)
    if len(candidates) != 1:
        raise FaultError(f"{path}: {len(candidates)} nfets gated by A2 at VGND in series with "
                         f"an A1 nfet, not one")
    return candidates[0]


def edit(path):
    """Double the stack device's length in place; returns (line number, old, new)."""
    path = Path(path)
    lines = path.read_text().splitlines(keepends=True)
    index = stack_device(lines, path)
    match = LENGTH_PARAMETER.search(lines[index])
    if match is None:
        raise FaultError(f"{path}:{index + 1}: the stack device gives no length")
    value = length_um(match.group(1))
    if value is None or abs(value - LENGTH) > 1e-9:
        raise FaultError(f"{path}:{index + 1}: the stack device's length is {match.group(1)}, "
                         f"not {LENGTH} um")
    old = lines[index]
    lines[index] = old[:match.start()] + doubled(match.group(1)) + old[match.end():]
    path.write_text("".join(lines))
    return index + 1, old.rstrip("\n"), lines[index].rstrip("\n")


def kit_area_table(config):
    """The copy's configuration gains the kit cell's area for the edited netlist."""
    lef = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lef" \
        / "sky130_fd_sc_hd.lef"
    text = config.read_text()
    if f"[cell.{CELL}]" in text:
        raise FaultError(f"{config}: already holds [cell.{CELL}]")
    config.write_text(text.rstrip("\n") + f'\n\n[cell.{CELL}]\nlef = "{lef}"\n')


def main():
    try:
        number, old, new = edit(NETLIST)
        kit_area_table(CONFIG)
    except (FaultError, OSError, KeyError) as error:
        print(f"double_stack_length: {error}", file=sys.stderr)
        return 2
    print(f"double_stack_length: {NETLIST}:{number}: '{old}' is now '{new}'")
    command = [".venv/bin/pesad", "characterise", "--config", str(CONFIG), "--cell", CELL,
               "--corner", CORNER]
    return subprocess.run(command, env=dict(os.environ, OMP_NUM_THREADS="1")).returncode


if __name__ == "__main__":
    sys.exit(main())
