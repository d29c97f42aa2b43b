# ------------------------------------------------------------------
# liberty.py   Liberty and Verilog writers
# ------------------------------------------------------------------

import os
import re
from pathlib import Path


class LibertyError(Exception):
    pass


# ------------------------------------------------------------------
# Area from the kit's LEF
# ------------------------------------------------------------------

def lef_areas(path):
    """Area in um2 of each MACRO, from its SIZE statement."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: LEF not found")
    areas = {}
    macro = None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if len(words) >= 2 and words[0] == "MACRO":
            macro = words[1]
        elif macro and words[:1] == ["SIZE"]:
            try:
                areas[macro] = float(words[1]) * float(words[3])
            except (IndexError, ValueError):
                raise LibertyError(f"{path}:{number}: unreadable SIZE of {macro}") from None
        elif macro and words[:2] == ["END", macro]:
            macro = None
    return areas


# ------------------------------------------------------------------
# Formatting
# ------------------------------------------------------------------

def row(values, scale):
    return ", ".join(f"{value * scale:.7f}" for value in values)


def table_lines(name, template, slews, loads, values, scale, indent):
    pad = " " * indent
    lines = [f'{pad}{name} ("{template}") {{',
             f'{pad}    index_1("{row(slews, 1e9)}");',
             f'{pad}    index_2("{row(loads, 1e12)}");']
    body = [f'"{row(values[i], scale)}"' for i in range(len(slews))]
    lines.append(f"{pad}    values(" + ", \\\n{pad}           ".format(pad=pad).join(body) + ");")
    lines.append(f"{pad}}}")
    return lines


def write_atomic(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f".{path.name}.tmp")
    try:
        temporary.write_text(text)
        os.replace(temporary, path)
    except BaseException:
        temporary.unlink(missing_ok=True)
        raise


# ------------------------------------------------------------------
# Library
# ------------------------------------------------------------------

HEADER = """\
/* pesad {version}: characterised from transistor netlists with ngspice.
   Corner {name}: process {process}, {vdd:.2f} V, {temp:g} C.{note} */
library ("pesad_{name}") {{
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1.0, "pf");
    input_threshold_pct_rise : 50.0;
    input_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_upper_threshold_pct_rise : 80.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_derate_from_library : 1.0;
    default_max_transition : {max_transition:.4f};
    nom_process : 1.0;
    nom_voltage : {vdd:.4f};
    nom_temperature : {temp:.4f};
    default_operating_conditions : "{name}";
    operating_conditions ("{name}") {{
        process : 1.0;
        voltage : {vdd:.4f};
        temperature : {temp:.4f};
        tree_type : "balanced_tree";
    }}
    voltage_map ("VPWR", {vdd:.4f});
    voltage_map ("VPB", {vdd:.4f});
    voltage_map ("VGND", 0.0);
    voltage_map ("VNB", 0.0);
    lu_table_template ("pesad_delay_{points}x{points}") {{
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("{index}");
        index_2 ("{index}");
    }}
    power_lut_template ("pesad_input_energy_{points}") {{
        variable_1 : input_transition_time;
        index_1 ("{index}");
    }}
    power_lut_template ("pesad_energy_{points}x{points}") {{
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("{index}");
        index_2 ("{index}");
    }}
"""

PG_PINS = """\
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
"""


def cell_lines(cell, points):
    """cell is a dict: name, area, leakage, inputs, outputs (see characterise)."""
    delay_template = f"pesad_delay_{points}x{points}"
    energy_template = f"pesad_energy_{points}x{points}"
    lines = [f'    cell ("{cell["name"]}") {{',
             f'        area : {cell["area"]:.4f};',
             f'        cell_leakage_power : {sum(cell["leakage"].values()) / len(cell["leakage"]) * 1e9:.7f};']
    for when, power in cell["leakage"].items():
        lines += ["        leakage_power () {",
                  f'            value : {power * 1e9:.7f};',
                  f'            when : "{when}";',
                  "        }"]
    lines += PG_PINS.rstrip("\n").split("\n")

    for pin in cell["inputs"]:
        lines += [f'        pin ("{pin["name"]}") {{',
                  '            direction : "input";',
                  f'            capacitance : {(pin["rise"] + pin["fall"]) / 2 * 1e12:.7f};',
                  f'            rise_capacitance : {pin["rise"] * 1e12:.7f};',
                  f'            fall_capacitance : {pin["fall"] * 1e12:.7f};',
                  f'            max_transition : {cell["max_transition"] * 1e9:.4f};',
                  '            related_power_pin : "VPWR";',
                  '            related_ground_pin : "VGND";']
        if pin.get("energy"):
            lines.append("            internal_power () {")
            for name, edge in (("rise_power", "rise"), ("fall_power", "fall")):
                lines += [f'                {name} ("pesad_input_energy_{points}") {{',
                          f'                    index_1("{row(pin["slews"], 1e9)}");',
                          f'                    values("{row(pin["energy"][edge], 1e12)}");',
                          "                }"]
            lines.append("            }")
        lines.append("        }")

    for output in cell["outputs"]:
        lines += [f'        pin ("{output["name"]}") {{',
                  '            direction : "output";',
                  f'            function : "{output["function"]}";',
                  f'            max_capacitance : {output["limit"] * 1e12:.7f};',
                  f'            max_transition : {cell["max_transition"] * 1e9:.4f};',
                  '            related_power_pin : "VPWR";',
                  '            related_ground_pin : "VGND";']
        loads = output["loads"]
        slews = output["slews"]
        for group in output["groups"]:
            lines += ["            timing () {",
                      f'                related_pin : "{group.pin}";',
                      f'                timing_sense : "{group.sense}";',
                      '                timing_type : "combinational";']
            for name, source, edge in (("cell_rise", group.delay, "rise"),
                                       ("rise_transition", group.transition, "rise"),
                                       ("cell_fall", group.delay, "fall"),
                                       ("fall_transition", group.transition, "fall")):
                lines += table_lines(name, delay_template, slews, loads, source[edge], 1e9, 16)
            lines.append("            }")
        for pin, energy in output["energy"].items():
            lines += ["            internal_power () {",
                      f'                related_pin : "{pin}";']
            for name, edge in (("rise_power", "rise"), ("fall_power", "fall")):
                lines += table_lines(name, energy_template, slews, loads, energy[edge], 1e12, 16)
            lines.append("            }")
        lines.append("        }")
    lines.append("    }")
    return lines


def library_text(corner, cells, points, max_transition, version, note=""):
    index = ", ".join(str(number) for number in range(1, points + 1))
    text = HEADER.format(version=version, name=corner.name, process=corner.process,
                         vdd=corner.vdd, temp=corner.temp, note=note, points=points,
                         index=index, max_transition=max_transition * 1e9)
    lines = text.rstrip("\n").split("\n")
    for cell in cells:
        lines += cell_lines(cell, points)
    lines.append("}")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------
# Verilog
# ------------------------------------------------------------------

def verilog_expression(function):
    if not re.fullmatch(r"[A-Za-z0-9_!&|() ]+", function):
        raise LibertyError(f"function '{function}' has characters outside ! & | ( )")
    return function.replace("!", "~")


def specify_delays(entry, points):
    """Rise and fall delay per (pin, output) at the middle grid entry, worst group."""
    index = points // 2 - 1
    delays = {}
    for output in entry["outputs"]:
        for group in output["groups"]:
            key = (group.pin, output["name"])
            rise = group.delay["rise"][index][index]
            fall = group.delay["fall"][index][index]
            old = delays.get(key, (rise, fall))
            delays[key] = (max(rise, old[0]), max(fall, old[1]))
    return delays


def verilog_text(name, inputs, functions, version, delays):
    ports = list(functions) + list(inputs)
    lines = ["`timescale 1ns / 1ps",
             f"// pesad {version}: functional model derived from the transistor netlist",
             f"module {name} ({', '.join(ports)});"]
    for output in functions:
        lines.append(f"    output {output};")
    for pin in inputs:
        lines.append(f"    input {pin};")
    for output, function in functions.items():
        lines.append(f"    assign {output} = {verilog_expression(function)};")
    lines.append("    specify")
    for (pin, output), (rise, fall) in delays.items():
        lines.append(f"        ({pin} => {output}) = ({rise * 1e9:.4f}, {fall * 1e9:.4f});")
    lines.append("    endspecify")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"
