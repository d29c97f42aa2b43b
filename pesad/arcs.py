# ------------------------------------------------------------------
# arcs.py   function, arcs and stacks report of one cell
# ------------------------------------------------------------------

import argparse
import json
import os
import sys
import tempfile
from pathlib import Path

from pesad import kit
from pesad.logic import analyse
from pesad.netlist import NetlistError, read_netlist
from pesad.stacks import AnalysisError, leaves


# ------------------------------------------------------------------
# JSON form
# ------------------------------------------------------------------

def network_report(network):
    return {
        "tree":      network.text,
        "devices":   [leaf.name for leaf in leaves(network.tree)],
        "series":    network.series,
        "parallel":  network.parallel,
        "drains":    network.drains,
        "diffusion": network.diffusion,
        "paths":     {gate: {"depth": path.depth, "width": path.width}
                      for gate, path in network.paths.items()},
    }


def report(cell_logic):
    cell = cell_logic.cell
    stages = []
    for stage in cell_logic.stages:
        outputs = []
        for output in stage.outputs:
            outputs.append({
                "net":      output.net,
                "nser":     output.nser,
                "npar":     output.npar,
                "pser":     output.pser,
                "ppar":     output.ppar,
                "pulldown": network_report(output.pulldown),
                "pullup":   network_report(output.pullup),
            })
        stages.append({
            "index":   stage.index,
            "devices": [transistor.name for transistor in stage.devices],
            "inputs":  stage.inputs,
            "outputs": outputs,
        })

    groups = []
    for group in cell_logic.groups:
        groups.append({
            "pin":       group.pin,
            "output":    group.output,
            "sense":     group.sense,
            "condition": group.condition,
            "states":    [state.side for state in group.states],
        })

    return {
        "cell":      cell.name,
        "netlist":   str(cell.path),
        "inputs":    cell_logic.inputs,
        "outputs":   cell_logic.outputs,
        "functions": cell_logic.functions,
        "tables":    cell_logic.tables,
        "stages":    stages,
        "groups":    groups,
        "counts":    {"groups": len(groups),
                      "states": sum(len(group["states"]) for group in groups)},
    }


# ------------------------------------------------------------------
# Text form
# ------------------------------------------------------------------

STACK_LEGEND = [
    ("nser, pser", "longest series chain from the output to its rail, pull-down and pull-up"),
    ("npar, ppar", "most branches of one parallel group"),
    ("n drains",   "NMOS drains on the output net, (xN) their diffusions with two drains "
                   "sharing one"),
    ("p drains",   "the same for the PMOS drains"),
]

PATH_LEGEND = [
    ("--, ||",               "in series, in parallel"),
    ("devices in series",    "devices from the output to the rail on the input's path"),
    ("effective width (um)", "1 / (sum of 1/W) over those devices, the narrowest branch taken "
                             "at a parallel group"),
]


def columns(rows, indent="  "):
    widths = [max(len(str(row[i])) for row in rows) for i in range(len(rows[0]))]
    lines = []
    for row in rows:
        cells = [str(value).ljust(width) for value, width in zip(row, widths)]
        lines.append((indent + "  ".join(cells)).rstrip())
    return lines


def side_text(side):
    return " ".join(f"{pin}={value}" for pin, value in side.items()) or "(no side inputs)"


def format_text(report_dict):
    data = report_dict
    lines = [
        data["cell"],
        f"  netlist  {data['netlist']}",
        f"  inputs   {' '.join(data['inputs'])}",
        f"  outputs  {' '.join(data['outputs'])}",
        "",
        "Function",
    ]
    lines += columns([(output, "=", function) for output, function in data["functions"].items()])

    # arc groups
    counts = data["counts"]
    lines += ["", f"Arcs ({counted(counts['groups'], 'group')}, "
                  f"{counted(counts['states'], 'state')})"]
    rows = [("pin", "output", "sense", "when")]
    for group in data["groups"]:
        rows.append((group["pin"], group["output"], group["sense"], group["condition"]))
    header, *body = columns(rows)
    lines.append(header)
    for group, line in zip(data["groups"], body):
        lines.append(line)
        for side in group["states"]:
            lines.append(f"      state  {side_text(side)}")

    # stack counts
    lines += ["", "Stacks"]
    rows = [("stage", "output", "nser", "npar", "pser", "ppar", "n drains", "p drains")]
    for stage in data["stages"]:
        for output in stage["outputs"]:
            pulldown, pullup = output["pulldown"], output["pullup"]
            rows.append((stage["index"], output["net"], output["nser"], output["npar"],
                         output["pser"], output["ppar"],
                         f"{pulldown['drains']} (x{pulldown['diffusion']})",
                         f"{pullup['drains']} (x{pullup['diffusion']})"))
    lines += columns(rows)
    lines += [""] + columns(STACK_LEGEND)

    # effective widths
    lines += ["", "Input paths"] + columns(PATH_LEGEND)
    for stage in data["stages"]:
        for output in stage["outputs"]:
            for label, network in (("pull-down", output["pulldown"]), ("pull-up", output["pullup"])):
                lines += ["", f"  {output['net']} {label}  {network['tree']}"]
                rows = [("input", "devices in series", "effective width (um)")]
                for gate, path in network["paths"].items():
                    rows.append((gate, path["depth"], f"{path['width']:.4g}"))
                lines += columns(rows, indent="    ")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------
# Command
# ------------------------------------------------------------------

def write_json(data, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle = tempfile.NamedTemporaryFile("w", dir=path.parent, prefix=path.name + ".",
                                         suffix=".tmp", delete=False)
    try:
        with handle:
            json.dump(data, handle, indent=2)
            handle.write("\n")
        os.replace(handle.name, path)
    except BaseException:
        os.unlink(handle.name)
        raise


# pesad arcs has no run configuration, so it checks the models of the typical section
MODEL_SECTION = "tt"


def counted(number, noun):
    return f"{number} {noun}{'' if number == 1 else 's'}"


def main_arcs(argv=None):
    parser = argparse.ArgumentParser(prog="pesad arcs",
                                     description="Function, arcs, states, senses and stacks of one cell.")
    parser.add_argument("netlist", help="SPICE netlist holding the cell")
    parser.add_argument("--cell", help="full cell name, for a file with several subcircuits")
    parser.add_argument("--json", metavar="PATH", help="also write the report as JSON")
    options = parser.parse_args(argv)

    try:
        cell = read_netlist(options.netlist, cell=options.cell)
        kit.check_section(cell, kit.kit_models(), MODEL_SECTION)
        cell_logic = analyse(cell)
        data = report(cell_logic)
        if options.json:
            write_json(data, options.json)
    except (NetlistError, AnalysisError, OSError) as error:
        print(f"pesad arcs: {error}", file=sys.stderr)
        return 2

    sys.stdout.write(format_text(data))
    return 0
