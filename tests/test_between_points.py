# ------------------------------------------------------------------
# test_between_points.py   committed tables against direct runs off their grid
# ------------------------------------------------------------------
#
# Each case is a point between grid points of a committed Liberty table, run directly in a
# plain deck for every side state of its timing group: extracted netlist, straight ramp of
# slew / 0.6, a capacitor on the measured output, 5 fF on every other output, each edge
# from the operating point of its state. The table must lie within 5 % or 2 ps of the
# group's figure as README section 3 defines it: the delay of the slowest state, and the
# largest transition over the states.

import re
import subprocess
from string import Template

import pytest

from conftest import CORNER_FILE, LIBRARY, REPOSITORY
from pesad import plan
from pesad.spice import SPICEINIT
from pesad.tables import bilinear
from test_liberty import TABLE, numbers

DECK = REPOSITORY / "tests" / "cases" / "between" / "arc.sp"
SIDE_LOAD_FF = 5.0

# the output edge of each table
OUTPUT_RISES = {"cell_rise": True, "rise_transition": True,
                "cell_fall": False, "fall_transition": False}

# signoff's between-point bound
FRACTION = 0.05
FLOOR_PS = 2.0

# corner, cell, related pin, output, timing_sense, table, slew (ns), load (fF), side states
CASES = {
    # two states whose delays tie within a few ps while their transitions differ by 15 %
    "fa_1_A_SUM_rise_transition": (
        "ss_125C_1v60", "fa_1", "A", "SUM", "negative_unate", "rise_transition",
        0.2668, 0.7876, ({"B": 0, "CIN": 1}, {"B": 1, "CIN": 0})),
    # the output falls before a slow input reaches half, and the delay bends in load
    "mux2i_4_A0_Y_cell_fall": (
        "ff_n55C_1v95", "mux2i_4", "A0", "Y", "negative_unate", "cell_fall",
        1.3083, 14.18, ({"A1": 0, "S": 0}, {"A1": 1, "S": 0})),
}


def corner_of(name):
    return plan.read_corners(CORNER_FILE)[name]


def library_table(corner, cell, pin, output, sense, table):
    """Axes (ns, pF) and values (ns) of one table of the committed Liberty."""
    text = (REPOSITORY / "models" / f"pesad_{corner}.lib").read_text()
    start = text.index(f'cell ("{LIBRARY}__{cell}")')
    body = text[start:text.find("\n    cell (", start + 1)]
    pin_at = body.index(f'pin ("{output}")')
    pin_end = body.find("\n        pin (", pin_at + 1)
    pin_body = body[pin_at:] if pin_end < 0 else body[pin_at:pin_end]
    found = None
    for group in re.finditer(r"timing \(\) \{(.*?)\n            \}", pin_body, re.DOTALL):
        block = group.group(1)
        if (f'related_pin : "{pin}";' in block and f'timing_sense : "{sense}";' in block):
            assert found is None, f"two {pin} to {output} {sense} groups in {cell}"
            found = block
    assert found is not None, f"no {pin} to {output} {sense} group in {cell} at {corner}"
    found_tables = [item for item in TABLE.findall(found) if item[0] == table]
    assert len(found_tables) == 1, \
        f"{len(found_tables)} {table} tables in {cell} {pin} to {output}"
    _, _, index_1, index_2, body = found_tables[0]
    slews, loads = numbers(index_1), numbers(index_2)
    rows = [numbers(row) for row in re.findall(r'"([^"]*)"', body)]
    assert len(rows) == len(slews) and all(len(row) == len(loads) for row in rows)
    return slews, loads, rows


def ports(netlist, cell):
    match = re.search(rf"^\.subckt\s+{LIBRARY}__{cell}\s+(.*)$", netlist.read_text(),
                      re.MULTILINE | re.IGNORECASE)
    assert match, f"no subcircuit {cell} in {netlist}"
    return match.group(1).split()


def direct_run(folder, corner, cell, pin, output, sense, table, slew_ns, load_ff, side):
    """Delay and 20-80 % transition (ps) of one edge of one side state."""
    config = plan.load_config(REPOSITORY / "pesad.toml")
    netlist = config.netlist(f"{LIBRARY}__{cell}")
    output_rises = OUTPUT_RISES[table]
    input_rises = output_rises == (sense == "positive_unate")
    vdd = corner.vdd
    nodes, sources, loads = [], [], []
    for port in ports(netlist, cell):
        if port in ("VPWR", "VPB"):
            nodes.append("vpwr")
        elif port in ("VGND", "VNB"):
            nodes.append("0")
        elif port == pin:
            nodes.append("in")
        elif port in side:
            nodes.append(f"n_{port}")
            sources.append(f"V{port} n_{port} 0 {vdd * side[port]:.16g}")
        else:
            node = "out" if port == output else f"n_{port}"
            nodes.append(node)
            loads.append(f"C{port} {node} 0 {load_ff if port == output else SIDE_LOAD_FF:.16g}f")
    assert "out" in nodes and len(sources) == len(side), (cell, side)
    text = Template(DECK.read_text()).substitute(
        models=config.models, section=corner.process, temp=f"{corner.temp:.16g}",
        vdd=f"{vdd:.16g}", netlist=netlist,
        instance=f"X1 {' '.join(nodes)} {LIBRARY}__{cell}",
        sources="\n".join(sources), loads="\n".join(loads),
        start=f"{0 if input_rises else vdd:.16g}", end=f"{vdd if input_rises else 0:.16g}",
        ramp_end=f"{20 + slew_ns * 1e3 / 0.6:.6f}p", stop=f"{slew_ns / 0.6 + 4:.6f}n",
        trig="rise" if input_rises else "fall", targ_edge="rise" if output_rises else "fall",
        low=f"{0.2 * vdd:.16g}", half=f"{0.5 * vdd:.16g}", high=f"{0.8 * vdd:.16g}")
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text(text)
    (folder / ".spiceinit").write_text(SPICEINIT)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                            text=True, stdin=subprocess.DEVNULL, timeout=600)
    log = result.stdout + result.stderr
    found = {}
    for name in ("delay", "tlow", "thigh"):
        match = re.search(rf"^{name}\s*=\s*(\S+)", log, re.MULTILINE)
        assert match, f"{name} missing from the direct run in {folder}:\n{log[-2000:]}"
        found[name] = float(match.group(1)) * 1e12
    return found["delay"], abs(found["thigh"] - found["tlow"])


def group_figure(table, runs):
    """The written figure of a group from its states' (delay, transition) runs."""
    if table.startswith("cell_"):
        return max(delay for delay, _ in runs)
    return max(transition for _, transition in runs)


def test_group_figure_takes_delay_and_transition_apart():
    # the slower state has the narrower transition; both orders of the states
    for runs in ([(100.0, 50.0), (98.0, 60.0)], [(98.0, 60.0), (100.0, 50.0)]):
        assert group_figure("cell_rise", runs) == 100.0
        assert group_figure("fall_transition", runs) == 60.0


@pytest.mark.parametrize("case", sorted(CASES))
def test_table_between_points_meets_direct_runs(case, tmp_path, tool):
    tool("ngspice")
    name, cell, pin, output, sense, table, slew_ns, load_ff, sides = CASES[case]
    corner = corner_of(name)
    slews, loads, rows = library_table(name, cell, pin, output, sense, table)
    # off the grid in both axes
    assert all(abs(slew_ns - s) > 1e-3 for s in slews) and \
        all(abs(load_ff * 1e-3 - c) > 1e-6 for c in loads)
    written = bilinear(slews, loads, rows, slew_ns, load_ff * 1e-3) * 1e3
    runs = [direct_run(tmp_path / f"s{k}", corner, cell, pin, output, sense, table,
                       slew_ns, load_ff, side) for k, side in enumerate(sides)]
    figure = group_figure(table, runs)
    allowed = max(FRACTION * abs(figure), FLOOR_PS)
    assert abs(written - figure) <= allowed, \
        (f"{case}: table {written:.2f} ps, direct {figure:.2f} ps "
         f"(states {runs}), allowed {allowed:.2f} ps")
