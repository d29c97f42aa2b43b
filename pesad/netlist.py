# ------------------------------------------------------------------
# netlist.py   SPICE subcircuit reader for kit and Magic netlists
# ------------------------------------------------------------------

import re
from dataclasses import dataclass, field
from decimal import Decimal, InvalidOperation
from pathlib import Path

DEFAULT_SUPPLIES = {
    "power":  "VPWR",
    "ground": "VGND",
    "nwell":  "VPB",
    "pwell":  "VNB",
}

SUFFIXES = {
    "t":   Decimal("1e12"),
    "g":   Decimal("1e9"),
    "meg": Decimal("1e6"),
    "k":   Decimal("1e3"),
    "m":   Decimal("1e-3"),
    "u":   Decimal("1e-6"),
    "n":   Decimal("1e-9"),
    "p":   Decimal("1e-12"),
    "f":   Decimal("1e-15"),
}

NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?", re.IGNORECASE)
TAIL = re.compile(r"(?:^|\s)[$;].*$")

# ngspice folds model names to lower case, so a kit model matches in any case
FET_MODEL     = re.compile(r"sky130_fd_pr__([np])fet_\w+", re.IGNORECASE)
SPECIAL_MODEL = re.compile(r"sky130_fd_pr__special_\w+", re.IGNORECASE)
PASSIVE_MODEL = re.compile(r"sky130_fd_pr__(res|cap|diode|ind)\w*", re.IGNORECASE)
PASSIVE_KIND  = dict(res="resistor", cap="capacitor", diode="diode", ind="inductor")


class NetlistError(Exception):
    def __init__(self, path, line, reason):
        self.path = str(path)
        self.line = line
        self.reason = reason
        where = f"{self.path}:{line}" if line else self.path
        super().__init__(f"{where}: {reason}")


# ------------------------------------------------------------------
# Cell model
# ------------------------------------------------------------------

@dataclass
class Device:
    name:   str
    kind:   str          # 'n' or 'p'
    model:  str
    d:      str
    g:      str
    s:      str
    b:      str
    w:      float        # um
    l:      float        # um
    nf:     int
    m:      int
    line:   int
    params: dict = field(default_factory=dict)


@dataclass
class Capacitor:
    name:  str
    a:     str
    b:     str
    value: float         # F
    line:  int


@dataclass
class Cell:
    name:       str
    ports:      list
    devices:    list
    capacitors: list
    path:       Path
    text:       str
    supplies:   dict
    inputs:     list
    outputs:    list
    line:       int = 0
    resized:    object = None  # resize.Resized where the cell is a re-sized copy

    @property
    def rails(self):
        return set(self.supplies.values())


# ------------------------------------------------------------------
# Numbers
# ------------------------------------------------------------------

def parse_number(token):
    """Value of a SPICE number with an optional scale suffix, or None."""
    match = NUMBER.fullmatch(token.strip())
    if not match:
        return None
    try:
        value = Decimal(match.group(1))
    except InvalidOperation:
        return None
    suffix = match.group(2)
    if suffix:
        value *= SUFFIXES[suffix.lower()]
    return float(value)


# ------------------------------------------------------------------
# Logical lines
# ------------------------------------------------------------------

@dataclass
class Statement:
    first: int
    last:  int
    text:  str


def statements(raw_lines, path):
    result = []
    for number, raw in enumerate(raw_lines, 1):
        line = raw.rstrip("\r\n")
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue

        body = TAIL.sub("", line).strip()
        if body.startswith("+"):
            if not result:
                raise NetlistError(path, number, "continuation line with nothing to continue")
            result[-1].text += " " + body[1:].strip()
            result[-1].last = number
        elif body:
            result.append(Statement(number, number, body))
    return result


def split_fields(text):
    text = re.sub(r"\s*=\s*", "=", text)
    positional = []
    params = {}
    for token in text.split():
        if "=" in token:
            key, value = token.split("=", 1)
            params[key.lower()] = value
        else:
            positional.append(token)
    return positional, params


# ------------------------------------------------------------------
# Elements
# ------------------------------------------------------------------

def model_position(positional):
    """Index of the last token that names a FET or special model, or None."""
    for index in range(len(positional) - 1, 0, -1):
        if FET_MODEL.fullmatch(positional[index]) or SPECIAL_MODEL.fullmatch(positional[index]):
            return index
    return None


def read_device(statement, path):
    positional, params = split_fields(statement.text)
    name = positional[0]
    if len(positional) < 2:
        raise NetlistError(path, statement.first, f"{name} has no model")

    # model, and the parameters written after it without '='
    position = model_position(positional)
    if position is None:
        for token in positional[1:]:
            passive = PASSIVE_MODEL.fullmatch(token)
            if passive:
                kind = PASSIVE_KIND[passive.group(1).lower()]
                raise NetlistError(path, statement.first,
                                   f"{name}: {token} is a {kind}, and pesad characterises cells "
                                   f"built of MOS transistors only, so this cell is out of scope")
        raise NetlistError(path, statement.first, f"{name}: unknown device model {positional[-1]}")
    model = positional[position]
    if SPECIAL_MODEL.fullmatch(model):
        raise NetlistError(path, statement.first,
                           f"{name}: sequential cells are not supported, and {model} is a special "
                           f"device of the kit's latches, flip-flops and pass-gate muxes")
    if position < len(positional) - 1:
        raise NetlistError(path, statement.first,
                           f"{name}: parameter {positional[position + 1]} has no '='")

    match = FET_MODEL.fullmatch(model)
    nodes = positional[1:position]
    if len(nodes) != 4:
        raise NetlistError(path, statement.first,
                           f"{name}: {model} needs 4 nodes (d g s b), found {len(nodes)}")

    values = {}
    for key, text in params.items():
        value = parse_number(text)
        if value is None:
            raise NetlistError(path, statement.first, f"{name}: unreadable number {key}={text}")
        values[key] = value
    for key in ("w", "l"):
        if key not in values:
            raise NetlistError(path, statement.first, f"{name}: no {key} given")

    # The combined models set .option scale=1.0u, so a geometry value is
    # already in um once its suffix is applied (650000u and 0.65 both give 0.65).
    return Device(
        name=name,
        kind=match.group(1).lower(),
        model=model,
        d=nodes[0], g=nodes[1], s=nodes[2], b=nodes[3],
        w=values["w"],
        l=values["l"],
        nf=int(values.get("nf", 1)),
        m=int(values.get("m", values.get("mult", 1))),
        line=statement.first,
        params=values,
    )


def read_capacitor(statement, path):
    positional, _ = split_fields(statement.text)
    name = positional[0]
    if len(positional) < 4:
        raise NetlistError(path, statement.first, f"{name}: capacitor needs two nodes and a value")
    value = parse_number(positional[3])
    if value is None:
        raise NetlistError(path, statement.first, f"{name}: unreadable number {positional[3]}")
    return Capacitor(name, positional[1], positional[2], value, statement.first)


# ------------------------------------------------------------------
# Subcircuit search
# ------------------------------------------------------------------

def find_subcircuits(items, path):
    """Every (name, start index, end index) pair of .subckt and .ends."""
    found = []
    open_name = None
    open_index = None
    for index, item in enumerate(items):
        words = item.text.split()
        directive = words[0].lower()
        if directive == ".subckt":
            if len(words) < 2:
                raise NetlistError(path, item.first, ".subckt without a name")
            if open_name is not None:
                raise NetlistError(path, items[open_index].first,
                                   f".subckt {open_name} has no .ends before the .subckt at line {item.first}")
            open_name, open_index = words[1], index
        elif directive == ".ends":
            if open_name is None:
                raise NetlistError(path, item.first, ".ends without .subckt")
            if len(words) > 1 and words[1] != open_name:
                raise NetlistError(path, item.first, f".ends {words[1]} closes .subckt {open_name}")
            found.append((open_name, open_index, index))
            open_name = None
    if open_name is not None:
        last = items[-1].last
        raise NetlistError(path, last,
                           f".subckt {open_name} (line {items[open_index].first}) has no .ends, netlist truncated")
    return found


def choose_subcircuit(found, cell, path):
    if not found:
        raise NetlistError(path, None, "no .subckt in file")
    if cell is None:
        if len(found) > 1:
            names = ", ".join(entry[0] for entry in found[:3])
            more = f" and {len(found) - 3} more" if len(found) > 3 else ""
            raise NetlistError(path, None, f"{len(found)} subcircuits in file ({names}{more}), "
                               f"name the one to read with --cell")
        return found[0]
    for entry in found:
        if entry[0] == cell:
            return entry
    raise NetlistError(path, None, f"no .subckt {cell} in file")


# ------------------------------------------------------------------
# Port classes
# ------------------------------------------------------------------

def classify_ports(name, ports, devices, supplies, path, line):
    for role in ("power", "ground"):
        if supplies[role] not in ports:
            raise NetlistError(path, line, f"{name}: {role} supply {supplies[role]} is not a port")

    gates = {}
    channels = {}
    for device in devices:
        gates.setdefault(device.g, []).append(device)
        for net in (device.d, device.s):
            channels.setdefault(net, []).append(device)

    rails = set(supplies.values())
    inputs = []
    outputs = []
    for port in ports:
        if port in rails:
            continue
        if port in gates and port in channels:
            touching = gates[port] + [d for d in channels[port] if d not in gates[port]]
            names = ", ".join(d.name for d in touching)
            raise NetlistError(path, touching[0].line,
                               f"{name}: port {port} touches both gates and channels ({names})")
        if port in channels:
            outputs.append(port)
        else:
            inputs.append(port)
    return inputs, outputs


# ------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------

def read_netlist(path, cell=None, supplies=None):
    path = Path(path)
    try:
        raw_lines = path.read_text().splitlines(keepends=True)
    except OSError as error:
        raise NetlistError(path, None, f"cannot read netlist ({error.strerror})") from error

    items = statements(raw_lines, path)
    name, start, end = choose_subcircuit(find_subcircuits(items, path), cell, path)
    header = items[start]
    positional, _ = split_fields(header.text)
    ports = positional[2:]

    devices = []
    capacitors = []
    for item in items[start + 1:end]:
        letter = item.text[0].lower()
        if letter == "x":
            devices.append(read_device(item, path))
        elif letter == "c":
            capacitors.append(read_capacitor(item, path))
        else:
            element = item.text.split()[0]
            raise NetlistError(path, item.first, f"unsupported element {element} in {name}")

    chosen_supplies = dict(DEFAULT_SUPPLIES)
    chosen_supplies.update(supplies or {})
    inputs, outputs = classify_ports(name, ports, devices, chosen_supplies, path, header.first)

    text = "".join(raw_lines[header.first - 1:items[end].last])
    return Cell(
        name=name,
        ports=ports,
        devices=devices,
        capacitors=capacitors,
        path=path,
        text=text,
        supplies=chosen_supplies,
        inputs=inputs,
        outputs=outputs,
        line=header.first,
    )
