# ------------------------------------------------------------------
# resize.py   re-sized cells: kit comparison, ports and area
# ------------------------------------------------------------------

from dataclasses import dataclass, field
from pathlib import Path

from pesad.netlist import NetlistError, read_netlist

KEYS = {"from", "area_um2", "lef", "ports", "netlist"}


class ResizeError(Exception):
    pass


@dataclass(frozen=True)
class Sizing:
    """A [cell.NAME] table of the run configuration."""
    name: str
    origin: str = None          # from
    area: float = None          # um2, given as a number
    lef: Path = None            # or as the SIZE of a macro of this name
    ports: dict = field(default_factory=dict)
    netlist: Path = None


@dataclass(frozen=True)
class Resized:
    """How a re-sized cell stands to the kit cell it was sized from."""
    origin: str
    area: float
    source: str                 # where the area came from
    ports: dict                 # own port -> origin's port
    reason: str                 # why the cell counts as re-sized


# ------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------

def read_sizings(path, tables, cells, root):
    """The [cell.NAME] tables, each checked for its keys and their forms."""
    sizings = {}
    for name, table in tables.items():
        where = f"{path}: [cell.{name}]"
        if not isinstance(table, dict):
            raise ResizeError(f"{where} is not a table")
        if name not in cells:
            raise ResizeError(f"{where} names no cell of [run] cells")
        unknown = set(table) - KEYS
        if unknown:
            raise ResizeError(f"{where}: unknown keys {sorted(unknown)}")
        origin = table.get("from")
        if origin is not None and not (isinstance(origin, str) and origin):
            raise ResizeError(f"{where} from = {origin!r}, not a cell name")
        area = table.get("area_um2")
        if area is not None and (isinstance(area, bool) or not isinstance(area, (int, float))
                                 or not area > 0):
            raise ResizeError(f"{where} area_um2 = {area!r}, not a positive number")
        lef = file_key(table, "lef", where, root)
        if area is not None and lef is not None:
            raise ResizeError(f"{where} gives both area_um2 and lef; give one")
        ports = table.get("ports", {})
        if not isinstance(ports, dict) or not all(
                isinstance(key, str) and isinstance(value, str) for key, value in ports.items()):
            raise ResizeError(f"{where} ports = {ports!r}, not a table of port names")
        netlist = file_key(table, "netlist", where, root)
        sizings[name] = Sizing(name, origin, None if area is None else float(area), lef,
                               dict(ports), netlist)
    return sizings


def file_key(table, key, where, root):
    """A file named by a key, relative to the configuration's folder, or None."""
    value = table.get(key)
    if value is None:
        return None
    if not isinstance(value, str) or not value:
        raise ResizeError(f"{where} {key} = {value!r}, not a file name")
    return root / value


# ------------------------------------------------------------------
# Kit comparison
# ------------------------------------------------------------------

_kit_cells = {}


def kit_cell(kit_netlist, name, supplies):
    """The kit's plain netlist of one cell, read once per process."""
    key = (str(kit_netlist), name)
    if key not in _kit_cells:
        _kit_cells[key] = read_netlist(kit_netlist, cell=name, supplies=supplies)
    return _kit_cells[key]


def net(name):
    """A net name without the kit netlist's '#' suffix."""
    return name.removesuffix("#")


INNER = "an inner net"


def merged(cell, anonymous=False):
    """Width times fingers times m, and the lengths, of the devices of each kind, gate and
    pair of channel nets; anonymous names every net that is not a port alike."""
    def name(text):
        text = net(text)
        return INNER if anonymous and text not in cell.ports else text

    found = {}
    for device in cell.devices:
        key = (device.kind, name(device.g), frozenset((name(device.d), name(device.s))))
        width, lengths = found.get(key, (0.0, ()))
        found[key] = (width + device.w * device.nf * device.m, tuple(sorted(lengths + (device.l,))))
    return found


def difference(cell, kit):
    """Why a cell's devices differ from the kit cell of its name, or '' where they match.

    Devices are compared by name first; where that fails, with the nets inside the cell
    named alike, because an extraction names them by its own scheme (net_1_425_0_235 for
    the kit's a_114_47 in a21oi_2).
    """
    by_name = compared(merged(cell), merged(kit))
    if not by_name or inner_nets(cell) == inner_nets(kit):
        return by_name
    return compared(merged(cell, anonymous=True), merged(kit, anonymous=True))


def inner_nets(cell):
    return {net(name) for device in cell.devices for name in (device.g, device.d, device.s)
            if net(name) not in cell.ports}


def compared(mine, theirs):
    for key in sorted(set(mine) | set(theirs), key=str):
        kind, gate, channel = key
        where = f"{kind}fet gated by {gate} between {' and '.join(sorted(channel))}"
        if key not in theirs:
            return f"its {where} is not in the kit netlist"
        if key not in mine:
            return f"the kit netlist's {where} is not in it"
        (width, lengths), (kit_width, kit_lengths) = mine[key], theirs[key]
        if abs(width - kit_width) > 1e-6 * kit_width:
            return (f"its {where} is {width:g} um wide (width times fingers times m), the "
                    f"kit's {kit_width:g} um")
        if lengths != kit_lengths:
            return (f"its {where} has length {', '.join(f'{l:g}' for l in lengths)} um, the "
                    f"kit's {', '.join(f'{l:g}' for l in kit_lengths)} um")
    return ""


# ------------------------------------------------------------------
# Ports and area
# ------------------------------------------------------------------

def port_map(cell, origin, sizing):
    """Own port to the origin's port: by name, else by position, else by the configured map;
    a cell whose ports do not all match is refused."""
    where = f"{cell.name} (sized from {origin.name})"
    if sizing is not None and sizing.ports:
        mapping = {port: sizing.ports.get(port, port) for port in cell.ports}
        how = f"the ports table of [cell.{cell.name}]"
    elif set(cell.ports) == set(origin.ports):
        return {port: port for port in cell.ports}
    elif len(cell.ports) == len(origin.ports):
        return dict(zip(cell.ports, origin.ports))
    else:
        raise ResizeError(f"{where}: {len(cell.ports)} ports ({' '.join(cell.ports)}) against "
                          f"{len(origin.ports)} ({' '.join(origin.ports)}), so they match "
                          f"neither by name nor by position; map them in [cell.{cell.name}] "
                          f"ports")
    unknown = sorted(set(mapping.values()) - set(origin.ports))
    unmatched = sorted(set(origin.ports) - set(mapping.values()))
    if unknown or unmatched or len(set(mapping.values())) != len(mapping):
        raise ResizeError(f"{where}: {how} does not match every port once (not in "
                          f"{origin.name}: {', '.join(unknown) or 'none'}; left unmatched: "
                          f"{', '.join(unmatched) or 'none'})")
    return mapping


def sized_area(sizing, config_path):
    if sizing.area is not None:
        return sizing.area, f"area_um2 of {config_path}"
    from pesad.liberty import LibertyError, lef_areas
    try:
        areas = lef_areas(sizing.lef)
    except LibertyError as error:
        raise ResizeError(f"[cell.{sizing.name}] lef: {error}") from None
    if sizing.name not in areas:
        raise ResizeError(f"[cell.{sizing.name}] lef: {sizing.lef} has no MACRO "
                          f"{sizing.name} with a SIZE")
    return areas[sizing.name], f"MACRO {sizing.name} of {sizing.lef}"


def resolve(cell, sizing, kit_names, kit_netlist, config_path):
    """The Resized record of a cell, None for an unchanged kit cell without a [cell] table,
    or a ResizeError naming the cell and the key that is missing or wrong."""
    in_kit = cell.name in kit_names
    reason = ""
    if not in_kit:
        reason = "the kit has no cell of its name"
    else:
        reason = difference(cell, kit_cell(kit_netlist, cell.name, cell.supplies))
    if not reason and (sizing is None or (sizing.area is None and sizing.lef is None)):
        return None

    where = f"{config_path}: [cell.{cell.name}]"
    origin_name = sizing.origin if sizing is not None and sizing.origin else None
    if origin_name is None:
        if not in_kit:
            raise ResizeError(f"{where} from: {cell.name} is re-sized ({reason}), so it needs "
                              f"the kit cell it was sized from")
        origin_name = cell.name
    if origin_name not in kit_names:
        raise ResizeError(f"{where} from = \"{origin_name}\": the kit has no such cell")
    if sizing is None or (sizing.area is None and sizing.lef is None):
        raise ResizeError(f"{where} area_um2 or lef: {cell.name} is re-sized ({reason}), so "
                          f"the kit's area would be wrong for it")
    origin = kit_cell(kit_netlist, origin_name, cell.supplies)
    ports = port_map(cell, origin, sizing)
    area, source = sized_area(sizing, config_path)
    return Resized(origin_name, area, source, ports, reason or "its area is given")
