# ------------------------------------------------------------------
# plan.py   run configuration, corners, grids and job list
# ------------------------------------------------------------------

import difflib
import math
import os
import tempfile
import tomllib
from dataclasses import dataclass, field
from decimal import Decimal
from itertools import product
from pathlib import Path
from types import SimpleNamespace

from pesad import kit, resize, spice
from pesad.kit import MODEL_SETS
from pesad.netlist import NetlistError, read_netlist


class ConfigError(Exception):
    pass


class PlanError(Exception):
    pass


# ------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


MODEL_SECTIONS = ("tt", "ss", "ff", "sf", "fs", "ll", "hl", "lh", "hh")


def read_corners(path):
    path = Path(path)
    if not path.is_file():
        raise ConfigError(f"{path}: corner file not found")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"{path}: {error}") from error

    corners = {}
    for number, table in enumerate(data.get("corner", []), 1):
        try:
            corner = Corner(str(table["name"]), str(table["process"]),
                            float(table["vdd"]), float(table["temp"]))
        except (KeyError, TypeError, ValueError) as error:
            raise ConfigError(f"{path}: corner {number} lacks or garbles {error}") from error
        corners[corner.name] = corner
    if not corners:
        raise ConfigError(f"{path}: no [[corner]] table")
    return corners


def check_process(corner, models_file):
    """The combined models must hold a .lib section for the corner's process."""
    sections = set()
    for line in Path(models_file).read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".lib":
            sections.add(words[1].lower())
    if corner.process.lower() not in sections:
        raise ConfigError(f"corner {corner.name}: process '{corner.process}' "
                          f"is not a section of {models_file}")


# ------------------------------------------------------------------
# Run configuration
# ------------------------------------------------------------------

# Four points keep the middle power slew apart from both ends and give the specify
# delays their entry (3, 3). Sixteen, twice the default, bounds the size of a main job.
POINTS = (4, 16)


@dataclass
class Grid:
    slew_min: float = 0.01e-9
    slew_max: float = 1.5e-9
    load_min: float = 0.5e-15
    points: int = 8
    max_transition: float = 1.5e-9
    step_ceiling: float = 20e-12
    reltol: float = 5e-5
    trtol: float = 1.0
    chgtol_per_um2: float = 5e-19

    def slews(self):
        return geometric(self.slew_min, self.slew_max, self.points)

    def loads(self, limit):
        return geometric(self.load_min, limit, self.points)

    def power_slews(self):
        """First, middle and last slew, for input energies that barely depend on slew."""
        slews = self.slews()
        return [slews[0], slews[self.points // 2 - 1], slews[-1]]

    def chgtol(self, cell):
        """Charge tolerance of the truncation-error control, in proportion to the charge
        that the cell switches, taken as its drawn gate area."""
        return written(self.chgtol_per_um2) * gate_area(cell)


def written(value):
    """The decimal that a float read from a netlist or a setting was written as.

    Fifteen digits recover any such decimal, and drop the last-bit noise of a
    derived setting (5e-19 / 10 is 5.000000000000001e-20 as a float).
    """
    return Decimal(f"{float(value):.15g}")


def gate_area(cell):
    """Drawn gate area of a cell in um2, as an exact decimal.

    The sum is taken in decimal because a float sum depends on the interpreter
    (Python 3.12 compensates its rounding), and chgtol is written into every deck.
    """
    area = sum((written(device.w) * written(device.l) * device.m for device in cell.devices),
               Decimal(0))
    if not area > 0:
        raise ConfigError(f"{cell.path}: cell {cell.name} has no gate area")
    return area


@dataclass
class Config:
    path: Path
    root: Path
    cells: list
    corners: list
    netlists: str
    build: Path
    models: Path
    grid: Grid = field(default_factory=Grid)
    supplies: dict = field(default_factory=lambda: dict(power="VPWR", ground="VGND",
                                                        nwell="VPB", pwell="VNB"))
    lef: Path = None
    equivalence: dict = field(default_factory=dict)
    effort_cells: list = field(default_factory=list)
    sizings: dict = field(default_factory=dict)
    run_cells: list = field(default_factory=list)
    run_corners: list = field(default_factory=list)
    left_out: list = field(default_factory=list)
    model_set: str = "combined"
    steps: dict = field(default_factory=dict)

    def left_out_of(self, corner, cell):
        """(pin, output, edge) of every table group left out of one cell at one corner."""
        return [(item.pin, item.output, item.edge) for item in self.left_out
                if item.corner == corner and item.cell == cell]

    def netlist(self, cell):
        sizing = self.sizings.get(cell)
        if sizing is not None and sizing.netlist is not None:
            return sizing.netlist
        return self.root / self.netlists.format(cell=cell)


NETLISTS = "build/extracted/{cell}.spice"


@dataclass(frozen=True)
class LeftOut:
    """One edge of an arc's delay and transition tables, left out of one corner's Liberty
    after a miss; signoff/pending names it with its measured error."""
    corner: str
    cell: str
    pin: str
    output: str
    edge: str


LEFT_OUT_KEYS = ("corner", "cell", "pin", "output", "edge")


def read_left_out(path, items, corners, cells):
    """The [[left_out]] entries: each names a corner of the corner file, a [run] cell and an
    output edge; the pin and output are checked against the cell once it is read."""
    if not isinstance(items, list):
        raise ConfigError(f"{path}: left_out must be an array of tables, [[left_out]]")
    found = []
    for number, item in enumerate(items, 1):
        where = f"{path}: [[left_out]] entry {number}"
        if not isinstance(item, dict):
            raise ConfigError(f"{where} is not a table")
        unknown = sorted(set(item) - set(LEFT_OUT_KEYS))
        missing = [key for key in LEFT_OUT_KEYS if key not in item]
        if unknown or missing:
            raise ConfigError(f"{where}: unknown keys {unknown}" if unknown
                              else f"{where}: missing {', '.join(missing)}")
        if not all(isinstance(item[key], str) and item[key] for key in LEFT_OUT_KEYS):
            raise ConfigError(f"{where}: every key takes a name")
        if item["corner"] not in corners:
            raise ConfigError(f"{where}: corner '{item['corner']}' is not in the corner file")
        if item["cell"] not in cells:
            raise ConfigError(f"{where}: cell '{item['cell']}' is not among the [run] cells")
        if item["edge"] not in ("rise", "fall"):
            raise ConfigError(f"{where}: edge '{item['edge']}' is neither rise nor fall")
        entry = LeftOut(**{key: item[key] for key in LEFT_OUT_KEYS})
        if entry in found:
            raise ConfigError(f"{where} repeats an earlier entry")
        found.append(entry)
    return found


def check_left_out(config, logics):
    """Each [[left_out]] pin and output names an arc of its cell."""
    for item in config.left_out:
        logic = logics.get(item.cell)
        if logic is None:
            continue
        if not any(group.pin == item.pin and group.output == item.output
                   for group in logic.groups):
            raise ConfigError(f"{config.path}: [[left_out]] {item.cell} has no arc from "
                              f"{item.pin} to {item.output}")


def cell_netlist(config, name):
    """The cell's netlist; a missing one says how it is written."""
    path = Path(config.netlist(name))
    if not path.is_file():
        kit_cells = kit_cell_names(config)
        if name not in kit_cells:
            nearest = difflib.get_close_matches(name, kit_cells, n=3, cutoff=0.8)
            raise NetlistError(path, None, f"no netlist of {name}, and the kit has no cell of "
                               f"that name to extract (nearest: {', '.join(nearest) or 'none'})")
        if config.netlists == NETLISTS:
            how = f"write it with `signoff extract signoff/pesad.toml {name}`"
        else:
            how = f'[run] netlists = "{config.netlists}" of {config.path} names it'
        raise NetlistError(path, None, f"no netlist of {name}, {how}")
    cell = read_netlist(path, cell=name, supplies=config.supplies)
    kit.check_models(cell, kit.corner_models(config.models, config.corners), config.models)
    try:
        cell.resized = resize.resolve(cell, config.sizings.get(name),
                                      kit_cell_names(config), kit_netlist(config), config.path)
    except resize.ResizeError as error:
        raise ConfigError(str(error)) from None
    return cell


def kit_netlist(config):
    """The kit's plain netlist of the library, beside its LEF."""
    return config.lef.parents[1] / "spice" / "sky130_fd_sc_hd.spice"


_kit_names = {}


def kit_cell_names(config):
    """Names of the subcircuits in the kit's netlist of the library."""
    path = kit_netlist(config)
    if path not in _kit_names:
        with open(path) as stream:
            _kit_names[path] = [line.split()[1] for line in stream
                                if line[:7].lower() == ".subckt" and len(line.split()) > 1]
    return _kit_names[path]


def geometric(low, high, count):
    if count < 2 or low <= 0 or high <= low:
        raise ConfigError(f"bad axis {low}..{high} in {count} points")
    ratio = (high / low) ** (1 / (count - 1))
    values = [low * ratio ** index for index in range(count)]
    values[-1] = high
    return values


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ConfigError("PDK_ROOT is not set")
    return Path(root)


def load_config(path, only_cells=None, only_corners=None):
    path = Path(path).resolve()
    if not path.is_file():
        raise ConfigError(f"{path}: run configuration not found")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"{path}: {error}") from error

    root = path.parent
    tables = set(data) - {"run", "grid", "equivalence", "effort", "cell", "left_out",
                          "steps"}
    if tables:
        raise ConfigError(f"{path}: unknown tables {sorted(tables)}")
    run = data.get("run", {})
    unknown = set(run) - {"cells", "corners", "corner_file", "netlists", "build", "kit",
                          "models"}
    if unknown:
        raise ConfigError(f"{path}: unknown [run] keys {sorted(unknown)}")

    kit = run.get("kit", "sky130A")
    if kit != "sky130A":
        raise ConfigError(f"{path}: kit '{kit}' is not installed (only sky130A is supported)")
    kit_root = pdk_root() / kit
    model_set = run.get("models", "combined")
    if model_set not in MODEL_SETS:
        raise ConfigError(f"{path}: [run] models is {model_set!r}, not one of "
                          f"{', '.join(MODEL_SETS)}")
    models = kit_root.parent / MODEL_SETS[model_set]
    if not models.is_file():
        raise ConfigError(f"{models}: device models not found")

    corner_file = root / run.get("corner_file", "signoff/pesad.limits.toml")
    corners_all = read_corners(corner_file)
    listed = run.get("corners", list(corners_all))
    if (not isinstance(listed, list) or not listed
            or not all(isinstance(item, str) for item in listed)):
        raise ConfigError(f"{path}: [run] corners is {listed!r}, not a list of corner names")

    # the [run] corners are checked even where --corner narrows them
    def chosen(names, asked):
        found = []
        for name in names:
            if name not in corners_all:
                raise ConfigError(f"{corner_file}: corner '{name}' (asked for by {asked}) is "
                                  f"not defined. Its corners are: {', '.join(corners_all)}")
            check_process(corners_all[name], models)
            found.append(corners_all[name])
        return found
    run_corners = chosen(listed, f"[run] corners of {path}")
    corners = chosen(dict.fromkeys(only_corners), "--corner") if only_corners else run_corners

    run_cells = run.get("cells", [])
    if (not isinstance(run_cells, list) or not run_cells
            or not all(isinstance(item, str) and item for item in run_cells)):
        raise ConfigError(f"{path}: [run] cells is {run_cells!r}, not a list of cell names")
    twice = sorted({name for name in run_cells if run_cells.count(name) > 1})
    if twice:
        raise ConfigError(f"{path}: [run] cells names {', '.join(twice)} more than once")

    # --cell narrows what is simulated, and the Liberty still holds every [run] cell
    cells = list(dict.fromkeys(only_cells or run_cells))
    outside = [name for name in cells if name not in run_cells]
    if outside:
        raise ConfigError(f"{path}: --cell {', '.join(outside)} is not among the [run] cells, "
                          f"which the Liberty holds; add it to [run] cells first")

    grid = Grid()
    table = data.get("grid", {})
    keys = {"slew_min_ns": ("slew_min", 1e-9), "slew_max_ns": ("slew_max", 1e-9),
            "load_min_pf": ("load_min", 1e-12), "max_transition_ns": ("max_transition", 1e-9),
            "step_ceiling_ps": ("step_ceiling", 1e-12), "reltol": ("reltol", 1),
            "trtol": ("trtol", 1), "chgtol_per_um2": ("chgtol_per_um2", 1),
            "points": ("points", None)}
    for key, value in table.items():
        if key not in keys:
            raise ConfigError(f"{path}: unknown [grid] key '{key}'")
        name, scale = keys[key]
        if scale is None:
            if type(value) is not int or not POINTS[0] <= value <= POINTS[1]:
                raise ConfigError(f"{path}: [grid] {key} is {value!r}, not a whole number "
                                  f"from {POINTS[0]} to {POINTS[1]}")
            setattr(grid, name, value)
        elif type(value) in (int, float) and value > 0:
            setattr(grid, name, float(value) * scale)
        else:
            raise ConfigError(f"{path}: [grid] {key} is {value!r}, not a positive number")
    check_slew_range(path, table)

    cell_tables = data.get("cell", {})
    if not isinstance(cell_tables, dict):
        raise ConfigError(f"{path}: [cell] must hold one table per cell, [cell.NAME]")
    try:
        sizings = resize.read_sizings(path, cell_tables, run_cells, root)
    except resize.ResizeError as error:
        raise ConfigError(str(error)) from None

    return Config(path=path, root=root, cells=cells, corners=corners,
                  run_cells=list(run_cells), run_corners=run_corners,
                  netlists=run.get("netlists", NETLISTS),
                  build=root / run.get("build", "build"), models=models, grid=grid,
                  lef=kit_root / "libs.ref" / "sky130_fd_sc_hd" / "lef" / "sky130_fd_sc_hd.lef",
                  equivalence=equivalence_settings(path, data.get("equivalence", {}),
                                                   run_cells, kit_root),
                  effort_cells=effort_cells(path, data.get("effort", {}), run_cells),
                  sizings=sizings, model_set=model_set, steps=data.get("steps", {}),
                  left_out=read_left_out(path, data.get("left_out", []), corners_all,
                                         run_cells))


def check_slew_range(path, table):
    """The input transition axis needs its first point below its last."""
    defaults = Grid()
    low = table.get("slew_min_ns", defaults.slew_min / 1e-9)
    high = table.get("slew_max_ns", defaults.slew_max / 1e-9)
    if low < high:
        return

    def shown(key, value):
        return f"{key} = {value:g}" + ("" if key in table else " (the default)")
    raise ConfigError(f"{path}: [grid] {shown('slew_min_ns', low)} is not below "
                      f"{shown('slew_max_ns', high)}")


def effort_cells(path, table, cells):
    """[effort] cells: the run's cells that the logical-effort model covers."""
    unknown = set(table) - {"cells"}
    if unknown:
        raise ConfigError(f"{path}: unknown [effort] keys {sorted(unknown)}")
    value = table.get("cells", cells)
    if (not isinstance(value, list) or not value
            or not all(isinstance(item, str) and item for item in value)):
        raise ConfigError(f"{path}: [effort] cells is {value!r}, not a list of names")
    return list(value)


def equivalence_settings(path, table, cells, kit_root):
    """[equivalence]: cells, the kit's Liberty corners to read, accepted differences."""
    unknown = set(table) - {"cells", "kit_corners", "accepted"}
    if unknown:
        raise ConfigError(f"{path}: unknown [equivalence] keys {sorted(unknown)}")

    names = {}
    for key, default in (("cells", cells), ("kit_corners", ["tt_025C_1v80"])):
        value = table.get(key, default)
        if (not isinstance(value, list) or not value
                or not all(isinstance(item, str) and item for item in value)):
            raise ConfigError(f"{path}: [equivalence] {key} is {value!r}, "
                              f"not a list of names")
        names[key] = list(value)

    accepted = table.get("accepted", [])
    if not isinstance(accepted, list):
        raise ConfigError(f"{path}: [equivalence] accepted is not a list of tables")
    for number, entry in enumerate(accepted, 1):
        if (not isinstance(entry, dict) or set(entry) != {"cell", "item", "reason"}
                or not all(isinstance(value, str) and value.strip() for value in entry.values())):
            raise ConfigError(f"{path}: [equivalence] accepted entry {number} needs exactly "
                              f"cell, item and reason, each a non-empty string")

    liberty = kit_root / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    files = [liberty / f"sky130_fd_sc_hd__{corner}.lib" for corner in names["kit_corners"]]
    return {"cells": names["cells"], "kit_files": files, "accepted": accepted}


# ------------------------------------------------------------------
# Jobs
# ------------------------------------------------------------------

@dataclass
class Job:
    cell: str
    corner: Corner
    phase: str
    deck: str
    expected: list
    folder: Path
    models: Path
    key: str = ""
    layout: dict = field(default_factory=dict)
    rerun: object = None
    slews: dict = field(default_factory=dict)

    @property
    def label(self):
        return f"{self.corner.name}/{self.cell}/{self.phase}"

    @property
    def kind(self):
        return self.phase.split("/")[0]


def writable(*folders):
    """Refuses a folder that cannot be made or written in, before any simulation runs.

    Folders made for the trial are removed again, so a run that stops later for another
    reason leaves nothing behind.
    """
    for folder in folders:
        made = [parent for parent in [folder, *folder.parents] if not parent.exists()]
        try:
            folder.mkdir(parents=True, exist_ok=True)
            with tempfile.TemporaryFile(dir=folder):
                pass
        except OSError as error:
            raise ConfigError(f"{folder}: cannot be written "
                              f"({error.strerror or error})") from None
        finally:
            for parent in made:
                if parent.is_dir():
                    parent.rmdir()


def run_folder(config, corner, cell, phase):
    return config.build / "runs" / corner.name / cell / phase


# ------------------------------------------------------------------
# Deck points
# ------------------------------------------------------------------

START = 20e-12
PROBE_LOADS = (5e-15, 20e-15)
PROBE_WINDOW = 5e-9
PINCAP_WINDOW = 4e-9
PINPOWER_WINDOW = 2e-9
SIDE_LOAD = 5e-15

# A transient runs at most this many step ceilings. The longest of the default grid at
# tt_025C_1v80 runs 859 (CI run of 769080a), so only a runaway slew or load range meets it.
STEP_LIMIT = 20000


def fmt(value):
    # Sixteen digits, because ngspice's netlist parser holds 1.800000e+00 one bit
    # below 1.8, and a supply one bit off moves every later time step.
    return f"{value:.15e}"


def pwl(*corners):
    """Time and level pairs of a PWL source, as the vector that alter sets."""
    return " ".join(f"{fmt(time)} {fmt(level)}" for time, level in corners)


def slew_name(point):
    """Name of the measured 20 % to 80 % time of a transient's related input."""
    return f"{point['key']}_i{point['n']}"


def asked_slews(points):
    return {slew_name(point): point["slew"] for point in points}


def edges(sense):
    """Output edges for the related pin rising, then falling."""
    return ("rise", "fall") if sense == "positive_unate" else ("fall", "rise")


def state_levels(logic, state):
    levels = dict(state.side)
    levels[state.pin] = None
    return levels


def edge_transient(logic, corner, grid, key, number, levels, related, output, in_edge,
                   out_edge, slew, window, loads, note=""):
    """One transient in which the related pin makes one edge from its starting level, so
    that it starts from the operating point of the state with the pin at that level."""
    ramp = slew / 0.6
    stop = START + ramp + window
    sources = {}
    for pin in logic.inputs:
        if pin == related:
            low, high = (0.0, corner.vdd) if in_edge == "rise" else (corner.vdd, 0.0)
        else:
            low = high = corner.vdd * levels[pin]
        sources[pin] = pwl((0.0, low), (START, low), (START + ramp, high))
    steps = math.ceil(stop / grid.step_ceiling)
    if steps > STEP_LIMIT:
        raise ConfigError(f"{corner.name}/{logic.cell.name}: transient {key}{number} of "
                          f"{stop * 1e9:.4g} ns is {steps} steps of the "
                          f"{grid.step_ceiling * 1e12:g} ps step ceiling, above the limit of "
                          f"{STEP_LIMIT}; a slew or load range of [grid] runs away")
    outputs = {name: loads.get(name, fmt(SIDE_LOAD)) for name in logic.outputs}
    # the truncation-error control sets the step; tstep only seeds the first one
    step = min(ramp, grid.step_ceiling)
    return dict(key=key, n=number, sources=sources, loads=outputs, slew=slew, t1=fmt(START),
                tstop=fmt(stop), tstep=fmt(step), tmax=fmt(grid.step_ceiling), pin=related,
                out=output, in_edge=in_edge, out_edge=out_edge, note=note)


def transient(logic, corner, grid, key, state, slew, window, loads, note=""):
    """Both edges of one point, as two transients: values ending 1 follow the related pin
    rising, values ending 2 its falling edge."""
    levels = state_levels(logic, state)
    first, second = edges(state.sense)
    return [edge_transient(logic, corner, grid, key, "1", levels, state.pin, state.output,
                           "rise", first, slew, window, loads, note),
            edge_transient(logic, corner, grid, key, "2", levels, state.pin, state.output,
                           "fall", second, slew, window, loads, note)]


def span(point):
    """Seconds from the start of the edge to the stop time: the window of its energy."""
    return float(point["tstop"]) - float(point["t1"])


def slot(point, index, store=None):
    """A probe transient with its place in the ngspice vector of its round."""
    place = 2 * index + (0 if point["n"] == "1" else 1)
    return dict(point, index=index, store=store, place=place)


def all_states(logic, output=None):
    states = []
    for group in logic.groups:
        if output is None or group.output == output:
            states.extend(group.states)
    return states


def vectors(names):
    """Every assignment of the names, first name most significant."""
    return [dict(zip(names, bits)) for bits in product((0, 1), repeat=len(names))]


def quiet_states(logic, pin):
    """Side states in which the pin toggles and no output switches."""
    quiet = []
    for side in vectors([name for name in logic.inputs if name != pin]):
        if all(logic.value(out, {**side, pin: 0}) == logic.value(out, {**side, pin: 1})
               for out in logic.outputs):
            quiet.append(side)
    return quiet


def deck_context(config, corner, cell, logic, phase, grid=None):
    nodes = []
    supplies = config.supplies
    for port in cell.ports:
        if port in (supplies["power"], supplies["nwell"]):
            nodes.append("vpwr")
        elif port in (supplies["ground"], supplies["pwell"]):
            nodes.append("vgnd")
        else:
            nodes.append(port)
    saves = ([f"v({pin})" for pin in logic.inputs] + [f"v({out})" for out in logic.outputs]
             + ["i(v_vpwr)"] + [f"i(v_{pin})" for pin in logic.inputs])
    if config.model_set == "combined":
        includes = kit.includes(config.models, corner.process, cell)
    else:
        includes = [f'.lib "{config.models}" {corner.process}']
    return dict(phase=phase, cell=cell, corner=corner, includes=includes,
                inputs=logic.inputs, outputs=logic.outputs, nodes=nodes, saves=saves,
                half=fmt(corner.vdd * 0.5), low=fmt(corner.vdd * 0.2), high=fmt(corner.vdd * 0.8),
                vdd=fmt(corner.vdd), leakage=[], pincap=[], pinpower=[], maxcap=[], arcs=[],
                leakage_reltol=None,
                options=step_options(config.grid if grid is None else grid, cell))


def step_options(grid, cell):
    """ngspice options of the truncation-error control, the same in every phase."""
    return dict(chgtol=f"{grid.chgtol(cell).normalize():e}", trtol=f"{grid.trtol:g}",
                reltol=f"{grid.reltol:g}")


# ------------------------------------------------------------------
# Probe phase
# ------------------------------------------------------------------

# Newton tolerance of the leakage operating points in a probe's rerun. The step control's
# reltol of 5e-5 is too tight for femtoamperes at the cold corners, where ngspice found
# no point for some states; ngspice's own default finds them all (design review K2)
LEAKAGE_RERUN_RELTOL = 1e-3


def probe_context(config, corner, cell, logic, stop_scale=1.0, leakage_reltol=None):
    """Deck context, expected values and layout of the probe phase.

    leakage_reltol, in a rerun, loosens the Newton tolerance of the leakage operating
    points alone; the part restores the deck's own at its end.
    """
    grid = config.grid
    context = deck_context(config, corner, cell, logic, "probe")
    if leakage_reltol is not None:
        context["leakage_reltol"] = f"{leakage_reltol:g}"
    expected = []
    layout = dict(leakage={}, pincap={}, pinpower={}, maxcap={}, inputs=list(logic.inputs))

    # leakage per input vector
    for vector, bits in enumerate(vectors(logic.inputs)):
        sources = {pin: pwl((0.0, corner.vdd * bits[pin])) for pin in logic.inputs}
        key = f"lk_{vector}"
        context["leakage"].append(dict(key=key, sources=sources, loads={}))
        expected.append(key)
        layout["leakage"][key] = bits

    # pin capacitance per pin and sensitising state
    middle = (grid.slew_min * grid.slew_max) ** 0.5
    for pin in logic.inputs:
        sides = []
        for state in all_states(logic):
            if state.pin == pin and state.side not in [side for side, _ in sides]:
                sides.append((state.side, state))
        for index, (_, state) in enumerate(sides):
            key = f"pc_{pin.lower()}_{index}"
            pair = transient(logic, corner, grid, key, state, middle, PINCAP_WINDOW * stop_scale,
                             {}, note=f"{pin} with {state.side}")
            context["pincap"] += pair
            expected += [f"{key}_qr", f"{key}_qf"] + [slew_name(point) for point in pair]
            layout["pincap"][key] = dict(pin=pin, side=state.side, output=state.output)

    # input pin energy where no output switches
    for pin in logic.inputs:
        for index, side in enumerate(quiet_states(logic, pin)):
            state = SimpleNamespace(pin=pin, side=side, sense="positive_unate",
                                    output=logic.outputs[0])
            for number, slew in enumerate(grid.power_slews()):
                key = f"ip_{pin.lower()}_{index}_{number}"
                pair = transient(logic, corner, grid, key, state, slew,
                                 PINPOWER_WINDOW * stop_scale, {}, note=f"{pin} quiet with {side}")
                context["pinpower"] += pair
                expected += [f"{key}_q1", f"{key}_q2"] + [slew_name(point) for point in pair]
                layout["pinpower"][key] = dict(pin=pin, side=side, slew=number,
                                               windows=tuple(span(point) for point in pair))

    # load limit and window probes per output
    for output in logic.outputs:
        tag = output.lower()
        states = all_states(logic, output)
        rounds = dict(a=[], b=[], c=[], w=[])
        big = 4 * 2 * grid.max_transition * stop_scale
        for index, state in enumerate(states):
            for store, load in (("ta", PROBE_LOADS[0]), ("tb", PROBE_LOADS[1])):
                key = f"{tag}_{store}{index}"
                pair = transient(logic, corner, grid, key, state, grid.slew_min,
                                 PROBE_WINDOW * stop_scale, {output: fmt(load)})
                rounds["a" if store == "ta" else "b"] += [slot(point, index, store)
                                                          for point in pair]
            key = f"{tag}_tc{index}"
            pair = transient(logic, corner, grid, key, state, grid.slew_min, big,
                             {output: f"$&{tag}_lim0"})
            rounds["c"] += [slot(point, index) for point in pair]
            for name, slew, load, window in (
                    ("ws", grid.slew_min, f"$&{tag}_lim1", big),
                    ("wl", grid.slew_max, f"$&{tag}_lim1", big),
                    ("vs", grid.slew_min, fmt(grid.load_min), PROBE_WINDOW * stop_scale),
                    ("vl", grid.slew_max, fmt(grid.load_min), PROBE_WINDOW * stop_scale)):
                key = f"{tag}_{name}{index}"
                rounds["w"] += transient(logic, corner, grid, key, state, slew, window,
                                         {output: load})
        context["maxcap"].append(dict(tag=tag, output=output, states=len(states), rounds=rounds,
                                      load_a=fmt(PROBE_LOADS[0]), load_b=fmt(PROBE_LOADS[1]),
                                      target=fmt(grid.max_transition)))
        for group in rounds.values():
            for point in group:
                expected += [f"{point['key']}_{what}{point['n']}" for what in ("d", "t", "i")]
        expected += [f"{tag}_lim0", f"{tag}_lim1"]
        layout["maxcap"][output] = dict(tag=tag, states=[(s.pin, s.side, s.sense) for s in states])

    context["parts"] = ["leakage.sp", "pincap.sp", "pinpower.sp", "maxcap.sp"]
    return context, expected, layout


def probe_transients(context):
    points = context["pincap"] + context["pinpower"]
    for probe in context["maxcap"]:
        for group in probe["rounds"].values():
            points += group
    return points


def probe_job(config, corner, cell, logic, stop_scale=1.0, leakage_reltol=None):
    context, expected, layout = probe_context(config, corner, cell, logic, stop_scale,
                                              leakage_reltol)
    return Job(cell=cell.name, corner=corner, phase="probe", deck=spice.render(**context),
               expected=expected, folder=run_folder(config, corner, cell.name, "probe"),
               models=config.models, layout=layout,
               slews=asked_slews(probe_transients(context)))


# ------------------------------------------------------------------
# Main phase
# ------------------------------------------------------------------

def arc_values(key):
    """Names that arcs.sp prints for both edges of one point."""
    return [f"{key}_{what}" for what in ("d1", "t1", "d2", "t2", "q1", "q2", "i1", "i2")]


def arc_point(logic, corner, grid, key, state, slew, load, window):
    """Both edges of one timing-grid point of an arc state, for arcs.sp."""
    return transient(logic, corner, grid, key, state, slew, window, {state.output: fmt(load)},
                     note=f"{state.pin} to {state.output} {state.sense} {state.side}")


# Largest main job, in transients: one state of the default 8 x 8 grid, both edges. A
# state of a finer grid is split by slew rows into jobs of at most this many.
JOB_TRANSIENTS = 128


def row_blocks(points):
    """Slew rows of one state's jobs, whole rows of at most JOB_TRANSIENTS transients."""
    size = max(1, JOB_TRANSIENTS // (2 * points))
    return [range(first, min(first + size, points)) for first in range(0, points, size)]


def main_parts(logic, grid):
    """One main job per output and arc state, split by slew rows: (output, state, rows)."""
    blocks = row_blocks(grid.points)
    parts = []
    for output in logic.outputs:
        for index, _ in enumerate(all_states(logic, output)):
            parts += [(output, index, rows, len(blocks) > 1) for rows in blocks]
    return parts


def part_phase(kind, output, index, rows, split):
    phase = f"{kind}/{output}/s{index}"
    return f"{phase}/r{rows.start}-{rows.stop - 1}" if split else phase


def main_job(config, corner, cell, logic, probe, part, stop_scale=1.0, grid=None, kind="main"):
    """Timing grid of one arc state, or of some of its slew rows; windows come from the probe."""
    grid = grid or config.grid
    output, index, rows, split = part
    phase = part_phase(kind, output, index, rows, split)
    context = deck_context(config, corner, cell, logic, phase, grid)
    state = all_states(logic, output)[index]
    limit = probe.limits[output]
    loads = grid.loads(limit)
    slews = grid.slews()
    expected = []
    layout = dict(points={}, loads={output: loads}, slews=slews, inputs=list(logic.inputs))

    for i in rows:
        slew = slews[i]
        for j, load in enumerate(loads):
            key = f"{output.lower()}_s{index}_{i}_{j}"
            window = 4 * probe.predict(output, slew, load) * stop_scale
            pair = arc_point(logic, corner, grid, key, state, slew, load, window)
            context["arcs"] += pair
            expected += arc_values(key)
            layout["points"][key] = dict(output=output, state=index, slew=i, load=j,
                                         windows=[span(point) for point in pair])

    context["parts"] = ["arcs.sp"]
    deck = spice.render(**context)
    return Job(cell=cell.name, corner=corner, phase=phase, deck=deck, expected=expected,
               folder=run_folder(config, corner, cell.name, phase), models=config.models,
               layout=layout, slews=asked_slews(context["arcs"]))


def refine_job(config, corner, cell, logic, probe, output, index, slews, loads, points,
               stop_scale=1.0):
    """Added points of one arc state on its group's refined axes, after the main phase.

    points holds the (slew, load) indices of the refined axes that the main grid lacks.
    """
    phase = f"refine/{output}/s{index}"
    context = deck_context(config, corner, cell, logic, phase)
    state = all_states(logic, output)[index]
    expected = []
    layout = dict(points={}, loads={output: list(loads)}, slews=list(slews),
                  inputs=list(logic.inputs))
    for i, j in points:
        key = f"{output.lower()}_r{index}_{i}_{j}"
        window = 4 * probe.predict(output, slews[i], loads[j]) * stop_scale
        pair = arc_point(logic, corner, config.grid, key, state, slews[i], loads[j], window)
        context["arcs"] += pair
        expected += arc_values(key)
        layout["points"][key] = dict(output=output, state=index, slew=i, load=j,
                                     windows=[span(point) for point in pair])
    if not expected:
        raise PlanError(f"{corner.name}/{cell.name}/{phase}: no added point")
    context["parts"] = ["arcs.sp"]
    return Job(cell=cell.name, corner=corner, phase=phase, deck=spice.render(**context),
               expected=expected, folder=run_folder(config, corner, cell.name, phase),
               models=config.models, layout=layout, slews=asked_slews(context["arcs"]))


def merge_main(jobs_values, logic, grid):
    """One job and value set from the finished parts of a cell's main phase.

    Every (output, state, slew, load) point must be present exactly once, so that no
    table holds a point that was never simulated.
    """
    # parts finish in any order; the tables follow the cell's outputs, states and rows
    order = {output: number for number, output in enumerate(logic.outputs)}

    def rank(part):
        job, _ = part
        if not job.layout["points"]:
            raise PlanError(f"{job.label}: main job holds no point")
        where = min(job.layout["points"].values(),
                    key=lambda point: (order[point["output"]], point["state"], point["slew"]))
        return order[where["output"]], where["state"], where["slew"]

    jobs_values = sorted(jobs_values, key=rank)
    first = jobs_values[0][0]
    layout = dict(points={}, loads={}, slews=first.layout["slews"], inputs=first.layout["inputs"])
    values = {}
    for job, part_values in jobs_values:
        for key, where in job.layout["points"].items():
            if key in layout["points"]:
                raise PlanError(f"{first.label}: point {key} in two main jobs")
            layout["points"][key] = where
        layout["loads"].update(job.layout["loads"])
        values.update(part_values)
    wanted = sum(len(all_states(logic, output)) for output in logic.outputs) * grid.points ** 2
    if len(layout["points"]) != wanted:
        raise PlanError(f"{first.corner.name}/{first.cell}/{first.kind}: main jobs hold "
                        f"{len(layout['points'])} of {wanted} points")
    folder = first.folder
    for _ in first.phase.split("/")[1:]:
        folder = folder.parent
    return Job(cell=first.cell, corner=first.corner, phase=first.kind, deck="",
               expected=list(values), folder=folder, models=first.models,
               layout=layout), values
