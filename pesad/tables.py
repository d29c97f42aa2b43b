# ------------------------------------------------------------------
# tables.py   probe figures, NLDM tables and state reduction
# ------------------------------------------------------------------

import math
from bisect import bisect_right
from dataclasses import dataclass, field

from pesad.plan import SIDE_LOAD, edges

CONFIRM_TOLERANCE = 0.05


class TableError(Exception):
    pass


# ------------------------------------------------------------------
# Interpolation
# ------------------------------------------------------------------

def interval(axis, value):
    """Index of the interval of a sorted axis that holds value; ends extrapolate."""
    if len(axis) < 2:
        raise TableError("an axis needs two points")
    index = bisect_right(axis, value) - 1
    return min(max(index, 0), len(axis) - 2)


def bilinear(rows, columns, table, row, column):
    i = interval(rows, row)
    j = interval(columns, column)
    u = (row - rows[i]) / (rows[i + 1] - rows[i])
    v = (column - columns[j]) / (columns[j + 1] - columns[j])
    return ((1 - u) * (1 - v) * table[i][j] + u * (1 - v) * table[i + 1][j]
            + (1 - u) * v * table[i][j + 1] + u * v * table[i + 1][j + 1])


# ------------------------------------------------------------------
# Probe phase
# ------------------------------------------------------------------

@dataclass
class Probe:
    cell: str
    corner: object
    leakage: dict = field(default_factory=dict)
    capacitance: dict = field(default_factory=dict)
    limits: dict = field(default_factory=dict)
    confirm: dict = field(default_factory=dict)
    windows: dict = field(default_factory=dict)
    pin_energy: dict = field(default_factory=dict)

    def predict(self, output, slew, load):
        """Delay plus transition of the slowest state, from the window probes."""
        slews, loads, table = self.windows[output]
        value = bilinear(slews, loads, table, slew, load)
        if value <= 0:
            raise TableError(f"{self.cell}: window prediction {value:.3e} s at "
                             f"{slew:.3e} s, {load:.3e} F is not positive")
        return value


def leakage_state(bits):
    return "&".join(pin if bit else f"!{pin}" for pin, bit in bits.items())


def supply_energy(charge, vdd, leakage, inputs, levels, window):
    """Energy drawn from VPWR over one edge's window, less the leakage of the state after it."""
    after = leakage_state({pin: levels[pin] for pin in inputs})
    if after not in leakage:
        raise TableError(f"no leakage for the state {after}")
    return -charge * vdd - leakage[after] * window


def read_probe(job, values, grid):
    """Pin capacitance, leakage, load limit and window table from probe values."""
    vdd = job.corner.vdd
    probe = Probe(cell=job.cell, corner=job.corner)
    layout = job.layout

    for key, bits in layout["leakage"].items():
        probe.leakage[leakage_state(bits)] = values[key]

    # worst state per pin and input edge
    for key, where in layout["pincap"].items():
        rise = -values[f"{key}_qr"] / vdd
        fall = values[f"{key}_qf"] / vdd
        for edge, value in (("rise", rise), ("fall", fall)):
            if value <= 0:
                raise TableError(f"{job.label}: {where['pin']} {edge} capacitance {value:.3e} F "
                                 f"in state {where['side']} is not positive")
        pin = probe.capacitance.setdefault(where["pin"], {"rise": 0.0, "fall": 0.0, "states": []})
        pin["rise"] = max(pin["rise"], rise)
        pin["fall"] = max(pin["fall"], fall)
        pin["states"].append(dict(side=where["side"], rise=rise, fall=fall))

    # input energy where no output switches, mean over quiet states
    sums = {}
    for key, where in layout["pinpower"].items():
        pin, side = where["pin"], where["side"]
        entry = sums.setdefault(pin, {"rise": [[] for _ in grid.power_slews()],
                                      "fall": [[] for _ in grid.power_slews()]})
        for number, edge, level in ((1, "rise", 1), (2, "fall", 0)):
            energy = supply_energy(values[f"{key}_q{number}"], vdd, probe.leakage,
                                   layout["inputs"], {**side, pin: level},
                                   where["windows"][number - 1])
            entry[edge][where["slew"]].append(energy)
    for pin, entry in sums.items():
        probe.pin_energy[pin] = {edge: [math.fsum(items) / len(items)
                                        for items in entry[edge]]
                                 for edge in ("rise", "fall")}

    for output, where in layout["maxcap"].items():
        tag = where["tag"]
        count = len(where["states"])
        limit = values[f"{tag}_lim1"]
        if not limit > 0:
            raise TableError(f"{job.label}: load limit of {output} is {limit:.3e} F")
        if not limit > grid.load_min:
            raise TableError(f"{job.label}: load limit of {output} ({limit * 1e12:g} pF) is not "
                             f"above [grid] load_min_pf = {grid.load_min * 1e12:g}")
        worst = max(values[f"{tag}_ws{k}_t{e}"] for k in range(count) for e in (1, 2))
        error = worst / grid.max_transition - 1
        probe.confirm[output] = dict(limit=limit, transition=worst, error=error)
        if abs(error) > CONFIRM_TOLERANCE:
            raise TableError(f"{job.label}: transition at the load limit of {output} "
                             f"({limit * 1e15:.2f} fF) is {worst * 1e9:.4f} ns, "
                             f"{error * 100:+.1f} % from {grid.max_transition * 1e9:.2f} ns")
        probe.limits[output] = limit

        def slowest(name):
            return max(values[f"{tag}_{name}{k}_d{e}"] + values[f"{tag}_{name}{k}_t{e}"]
                       for k in range(count) for e in (1, 2))

        table = [[slowest("vs"), slowest("ws")], [slowest("vl"), slowest("wl")]]
        probe.windows[output] = ([grid.slew_min, grid.slew_max], [grid.load_min, limit], table)
    return probe


# ------------------------------------------------------------------
# Main phase
# ------------------------------------------------------------------

@dataclass
class StateTable:
    pin: str
    output: str
    sense: str
    side: dict
    delay: dict
    transition: dict
    energy: dict
    # axes of a state whose group the curvature refinement gave points, else the cell's
    slews: list = None
    loads: list = None


def empty(size_rows, size_columns):
    return [[None] * size_columns for _ in range(size_rows)]


def switching(logic, state, rising):
    """Outputs that one edge of the state's related pin switches, each with its edge."""
    if sorted([state.pin, *state.side]) != sorted(logic.inputs):
        raise TableError(f"arc state {state.pin} with {state.side} does not set every input "
                         f"of {', '.join(logic.inputs)} exactly once")
    before = {**state.side, state.pin: 0 if rising else 1}
    after = {**state.side, state.pin: 1 if rising else 0}
    moves = {}
    for output in logic.outputs:
        old, new = logic.value(output, before), logic.value(output, after)
        if old != new:
            moves[output] = "rise" if new else "fall"
    return moves


def edge_shares(energy, vdd, moves, loads):
    """Each switching output's share of one edge's energy, leakage already taken off.

    Every rising output draws C VDD^2 to charge its load, which is switching energy, so it
    leaves the sum before the rest is split equally between the switching outputs.
    """
    if not moves:
        raise TableError("no output switches on this edge, so its energy has no owner")
    internal = energy
    for output, edge in moves.items():
        if edge == "rise":
            if loads.get(output) is None:
                raise TableError(f"rising output {output} has no load")
            internal -= loads[output] * vdd * vdd
    share = internal / len(moves)
    return {output: share for output in moves}


def read_main(job, values, states, probe, logic):
    """Per-state tables, keyed by output edge, each energy that output's share of its edge."""
    vdd = job.corner.vdd
    layout = job.layout
    slews = layout["slews"]
    tables = {}
    for key, where in layout["points"].items():
        output = where["output"]
        state = states[output][where["state"]]
        rows, columns = len(slews), len(layout["loads"][output])
        entry = tables.get((output, where["state"]))
        if entry is None:
            entry = StateTable(pin=state.pin, output=output, sense=state.sense, side=dict(state.side),
                               delay={"rise": empty(rows, columns), "fall": empty(rows, columns)},
                               transition={"rise": empty(rows, columns), "fall": empty(rows, columns)},
                               energy={"rise": empty(rows, columns), "fall": empty(rows, columns)})
            tables[(output, where["state"])] = entry

        # side load on outputs not measured
        loads = {name: SIDE_LOAD for name in logic.outputs}
        loads[output] = layout["loads"][output][where["load"]]
        i, j = where["slew"], where["load"]
        first, second = edges(state.sense)
        for number, edge in ((1, first), (2, second)):
            rising = number == 1
            moves = switching(logic, state, rising)
            if moves.get(output) != edge:
                direction = "rising" if rising else "falling"
                raise TableError(f"{job.label}: {key}: by the cell's function, {state.pin} "
                                 f"{direction} with {state.side} gives {output} "
                                 f"{moves.get(output, 'no')} edge, not the {edge} of its arc state")
            for what in ("d", "t", "q"):
                if f"{key}_{what}{number}" not in values:
                    raise TableError(f"{job.label}: no value {key}_{what}{number}")

            after = dict(state.side)
            after[state.pin] = 1 if rising else 0
            energy = supply_energy(values[f"{key}_q{number}"], vdd, probe.leakage,
                                   layout["inputs"], after, where["windows"][number - 1])
            entry.delay[edge][i][j] = values[f"{key}_d{number}"]
            entry.transition[edge][i][j] = values[f"{key}_t{number}"]
            entry.energy[edge][i][j] = edge_shares(energy, vdd, moves, loads)[output]
    return list(tables.values())


@dataclass
class GroupTable:
    pin: str
    output: str
    sense: str
    delay: dict
    transition: dict
    chosen: dict
    slews: list = None
    loads: list = None


def reduce_states(states):
    """At each point, the delay of the slowest state of one sense and the largest
    transition over the same states, each table apart; chosen holds the slowest state."""
    if not states:
        raise TableError("no state to reduce")
    first = states[0]
    if any((state.slews, state.loads) != (first.slews, first.loads) for state in states):
        raise TableError(f"{first.pin} to {first.output}: the states of one group lie on "
                         f"different axes")
    rows, columns = len(first.delay["rise"]), len(first.delay["rise"][0])
    result = GroupTable(pin=first.pin, output=first.output, sense=first.sense,
                        delay={}, transition={}, chosen={}, slews=first.slews,
                        loads=first.loads)
    for edge in ("rise", "fall"):
        result.delay[edge] = empty(rows, columns)
        result.transition[edge] = empty(rows, columns)
        result.chosen[edge] = empty(rows, columns)
        for i in range(rows):
            for j in range(columns):
                index = max(range(len(states)), key=lambda k: states[k].delay[edge][i][j])
                result.delay[edge][i][j] = states[index].delay[edge][i][j]
                # largest over states: the slowest state's transition jumps where two
                # delays tie and their transitions differ
                result.transition[edge][i][j] = max(state.transition[edge][i][j]
                                                    for state in states)
                result.chosen[edge][i][j] = index
    return result


def mean_energy(states):
    """Internal energy of one arc group, averaged over its states."""
    if not states:
        raise TableError("no state to average")
    rows, columns = len(states[0].energy["rise"]), len(states[0].energy["rise"][0])
    table = {}
    for edge in ("rise", "fall"):
        for state in states:
            for i in range(rows):
                for j in range(columns):
                    if state.energy[edge][i][j] is None:
                        raise TableError(f"{state.pin} to {state.output} {state.side}: "
                                         f"no {edge} energy at ({i}, {j})")
        table[edge] = [[math.fsum(state.energy[edge][i][j] for state in states) / len(states)
                        for j in range(columns)] for i in range(rows)]
    return table
