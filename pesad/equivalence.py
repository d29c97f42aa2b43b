# ------------------------------------------------------------------
# equivalence.py   arcs, conditions and functions against kit Liberty
# ------------------------------------------------------------------

import re
from dataclasses import dataclass, field
from itertools import product
from pathlib import Path

from liberty.parser import parse_liberty

from pesad import __version__, plan
from pesad.logic import analyse, vector_index, vector_text
from pesad.liberty import write_atomic

SENSES = ("negative_unate", "positive_unate", "non_unate")


class EquivalenceError(Exception):
    pass


# ------------------------------------------------------------------
# Liberty Boolean expressions
# ------------------------------------------------------------------

# Liberty precedence: inversion, then XOR, then AND, then OR, each left to right.
# A space between two operands is an AND.
TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_\[\]\.]*)|([01])(?![A-Za-z0-9_])|(.))")


def tokens(text, where):
    found = []
    for match in TOKEN.finditer(text):
        name, constant, symbol = match.groups()
        if name:
            found.append(("name", name))
        elif constant:
            found.append(("const", int(constant)))
        elif symbol:
            if symbol not in "!'&*|+^()":
                raise EquivalenceError(f"{where}: '{text}': unexpected '{symbol}'")
            found.append(("op", symbol))
    return found


class Expression:
    """A Liberty Boolean expression, parsed once and evaluated per vector."""

    def __init__(self, text, names, where):
        self.text = text
        self.where = where
        self.names = set(names)
        self.items = tokens(text, where)
        self.position = 0
        if not self.items:
            self.fail("empty expression")
        self.tree = self.parse_or()
        if self.position != len(self.items):
            self.fail(f"unexpected '{self.items[self.position][1]}'")

    def fail(self, message):
        raise EquivalenceError(f"{self.where}: '{self.text}': {message}")

    def peek(self):
        return self.items[self.position] if self.position < len(self.items) else (None, None)

    def take(self):
        item = self.peek()
        self.position += 1
        return item

    def parse_or(self):
        node = self.parse_and()
        while self.peek() in (("op", "|"), ("op", "+")):
            self.take()
            node = ("or", node, self.parse_and())
        return node

    def parse_and(self):
        node = self.parse_xor()
        while True:
            kind, value = self.peek()
            if (kind, value) in (("op", "&"), ("op", "*")):
                self.take()
            elif not (kind in ("name", "const") or (kind, value) in (("op", "!"), ("op", "("))):
                return node
            node = ("and", node, self.parse_xor())

    def parse_xor(self):
        node = self.parse_unary()
        while self.peek() == ("op", "^"):
            self.take()
            node = ("xor", node, self.parse_unary())
        return node

    def parse_unary(self):
        if self.peek() == ("op", "!"):
            self.take()
            return ("not", self.parse_unary())
        kind, value = self.take()
        if kind == "name":
            if value not in self.names:
                self.fail(f"'{value}' is not an input pin")
            node = ("pin", value)
        elif kind == "const":
            node = ("const", value)
        elif (kind, value) == ("op", "("):
            node = self.parse_or()
            if self.take() != ("op", ")"):
                self.fail("missing ')'")
        elif kind is None:
            self.fail("ends too early")
        else:
            self.fail(f"unexpected '{value}'")
        while self.peek() == ("op", "'"):
            self.take()
            node = ("not", node)
        return node

    def value(self, vector, node=None):
        node = self.tree if node is None else node
        kind = node[0]
        if kind == "pin":
            return int(vector[node[1]])
        if kind == "const":
            return node[1]
        if kind == "not":
            return 1 - self.value(vector, node[1])
        left, right = self.value(vector, node[1]), self.value(vector, node[2])
        if kind == "and":
            return left & right
        if kind == "or":
            return left | right
        return left ^ right

    def table(self, inputs):
        """Value per vector, first input most significant (as pesad.logic)."""
        return [self.value(dict(zip(inputs, bits)))
                for bits in product((0, 1), repeat=len(inputs))]


# ------------------------------------------------------------------
# Kit Liberty
# ------------------------------------------------------------------

@dataclass
class KitGroup:
    pin:    str
    output: str
    sense:  str
    kind:   str
    when:   str


@dataclass
class KitCell:
    name:      str
    where:     str
    inputs:    list
    outputs:   list
    functions: dict
    groups:    list = field(default_factory=list)


SCAN = re.compile(r'"(?:\\.|[^"\\])*"|/\*.*?\*/|//[^\n]*|[{}]', re.DOTALL)


def cell_text(text, name, path):
    """The cell's group, found by brace matching, and its first line number."""
    header = re.compile(r'\bcell\s*\(\s*"?' + re.escape(name) + r'"?\s*\)\s*\{')
    starts = list(header.finditer(text))
    if not starts:
        raise EquivalenceError(f"{path}: cell {name} not found")
    lines = [text.count("\n", 0, match.start()) + 1 for match in starts]
    if len(starts) > 1:
        raise EquivalenceError(f"{path}: cell {name} defined {len(starts)} times "
                               f"(lines {', '.join(map(str, lines))})")

    depth = 0
    for token in SCAN.finditer(text, starts[0].end() - 1):
        if token.group() == "{":
            depth += 1
        elif token.group() == "}":
            depth -= 1
            if depth == 0:
                return text[starts[0].start():token.end()], lines[0]
    raise EquivalenceError(f"{path}:{lines[0]}: cell {name} has no closing brace")


def attribute(group, key, where):
    values = group.get_attributes(key)
    if len(values) > 1:
        raise EquivalenceError(f"{where}: {len(values)} '{key}' attributes")
    return str(values[0]).strip('"') if values else None


def read_cell(path, text, name):
    body, line = cell_text(text, name, path)
    where = f"{path}:{line}: {name}"
    try:
        library = parse_liberty("library (kit) {\n" + body + "\n}\n")
    # the parser raises its own, lark's and assertion errors alike
    except Exception as error:
        raise EquivalenceError(f"{where}: Liberty not parsed ({error})") from error
    group = library.get_groups("cell")[0]

    for kind in ("bus", "bundle"):
        if group.get_groups(kind):
            raise EquivalenceError(f"{where}: {kind} groups are not supported")

    directions = {}
    for pin in group.get_groups("pin"):
        if len(pin.args) != 1:
            raise EquivalenceError(f"{where}: pin group with {len(pin.args)} names")
        pin_name = str(pin.args[0]).strip('"')
        if pin_name in directions:
            raise EquivalenceError(f"{where}: pin {pin_name} defined twice")
        direction = attribute(pin, "direction", f"{where}: pin {pin_name}")
        if direction not in ("input", "output"):
            raise EquivalenceError(f"{where}: pin {pin_name} has direction {direction!r}")
        directions[pin_name] = (direction, pin)

    inputs = [pin for pin, (direction, _) in directions.items() if direction == "input"]
    outputs = [pin for pin, (direction, _) in directions.items() if direction == "output"]
    cell = KitCell(name, where, inputs, outputs, {})
    for output in outputs:
        pin = directions[output][1]
        pin_where = f"{where}: pin {output}"
        function = attribute(pin, "function", pin_where)
        if function is None:
            raise EquivalenceError(f"{pin_where}: no function")
        cell.functions[output] = function

        for timing in pin.get_groups("timing"):
            related = attribute(timing, "related_pin", pin_where)
            sense = attribute(timing, "timing_sense", pin_where)
            if not related or sense not in SENSES:
                raise EquivalenceError(f"{pin_where}: timing group with related_pin "
                                       f"{related!r} and timing_sense {sense!r}")
            kind = attribute(timing, "timing_type", pin_where) or "combinational"
            when = attribute(timing, "when", pin_where)
            for related_pin in related.split():
                if related_pin not in inputs:
                    raise EquivalenceError(f"{pin_where}: related_pin {related_pin} "
                                           f"is not an input")
                cell.groups.append(KitGroup(related_pin, output, sense, kind, when))
    return cell


def read_kit(path, names):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise EquivalenceError(f"{path}: kit Liberty not readable ({error.strerror})") from error
    return {name: read_cell(path, text, name) for name in names}


# ------------------------------------------------------------------
# Conditions
# ------------------------------------------------------------------

def kit_condition(function, when, pin, sense, inputs):
    """Boolean difference of the function at pin, split by sense, and the group's when."""
    condition = []
    for bits in product((0, 1), repeat=len(inputs)):
        vector = dict(zip(inputs, bits))
        low = function.value({**vector, pin: 0})
        high = function.value({**vector, pin: 1})
        if sense == "positive_unate":
            switches = high and not low
        elif sense == "negative_unate":
            switches = low and not high
        else:
            switches = low != high
        allowed = when.value(vector) if when is not None else 1
        condition.append(int(bool(switches) and bool(allowed)))
    return condition


def state_table(states, pin, inputs):
    """A group's side states as vectors with the related pin at either value."""
    table = [0] * 2 ** len(inputs)
    for state in states:
        for value in (0, 1):
            table[vector_index(inputs, {**state.side, pin: value})] = 1
    return table


def vectors_apart(first, second, inputs, limit=4):
    found = []
    for bits in product((0, 1), repeat=len(inputs)):
        index = vector_index(inputs, dict(zip(inputs, bits)))
        if first[index] != second[index]:
            found.append(f"{vector_text(dict(zip(inputs, bits)))} "
                         f"(pesad {first[index]}, kit {second[index]})")
    more = f" and {len(found) - limit} more" if len(found) > limit else ""
    return "; ".join(found[:limit]) + more


# ------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------

@dataclass
class Difference:
    cell:   str
    item:   str
    detail: str
    kit:    str = ""


@dataclass
class Summary:
    cell:      str
    inputs:    list
    outputs:   list
    groups:    int
    kit:       int
    extra:     list
    missing:   list
    functions: str = "equal"
    conditions: str = "equal"


def group_key(pin, output, sense):
    return f"{pin}/{output}/{sense}"


def compare(logic, kit):
    """Differences between pesad's analysis of one cell and the kit's cell group."""
    name = kit.name
    differences = []
    pesad_keys = [group_key(group.pin, group.output, group.sense) for group in logic.groups]
    kit_keys = []
    for group in kit.groups:
        key = group_key(group.pin, group.output, group.sense)
        if key not in kit_keys:
            kit_keys.append(key)
    summary = Summary(name, logic.inputs, logic.outputs, len(pesad_keys), len(kit_keys),
                      [key for key in pesad_keys if key not in kit_keys],
                      [key for key in kit_keys if key not in pesad_keys])

    if set(logic.inputs) != set(kit.inputs) or set(logic.outputs) != set(kit.outputs):
        differences.append(Difference(name, "pins", f"pesad inputs {logic.inputs} outputs "
                                      f"{logic.outputs}, kit inputs {kit.inputs} outputs "
                                      f"{kit.outputs}"))
        summary.functions = summary.conditions = "not compared"
        return differences, summary

    inputs = logic.inputs
    functions = {}
    for output in logic.outputs:
        kit_function = Expression(kit.functions[output], inputs, f"{kit.where}: pin {output}")
        functions[output] = kit_function
        kit_table = kit_function.table(inputs)
        pesad_text = Expression(logic.functions[output], inputs, f"pesad {name} {output}")
        for label, table in (("switch level", logic.tables[output]),
                             (f"'{logic.functions[output]}'", pesad_text.table(inputs))):
            if table != kit_table:
                differences.append(Difference(name, f"function:{output}",
                                              f"pesad {label} against kit "
                                              f"'{kit.functions[output]}' at "
                                              f"{vectors_apart(table, kit_table, inputs)}"))
                summary.functions = "differ"

    for group in kit.groups:
        if group.kind != "combinational":
            differences.append(Difference(name, "type:" + group_key(group.pin, group.output,
                                                                     group.sense),
                                          f"kit timing_type {group.kind}"))
    for key in summary.extra:
        differences.append(Difference(name, "extra:" + key, "pesad group the kit does not have"))
    for key in summary.missing:
        differences.append(Difference(name, "missing:" + key, "kit group pesad does not find"))

    for group in logic.groups:
        key = group_key(group.pin, group.output, group.sense)
        if key not in kit_keys:
            continue
        expected = [0] * 2 ** len(inputs)
        for kit_group in kit.groups:
            if group_key(kit_group.pin, kit_group.output, kit_group.sense) != key:
                continue
            when = (Expression(kit_group.when, inputs, f"{kit.where}: when")
                    if kit_group.when is not None else None)
            derived = kit_condition(functions[group.output], when, group.pin, group.sense,
                                    inputs)
            expected = [a | b for a, b in zip(expected, derived)]

        condition = Expression(group.condition, inputs, f"pesad {name} {key} condition")
        for label, table in ((f"condition '{group.condition}'", condition.table(inputs)),
                             ("condition table", list(group.table)),
                             ("side states", state_table(group.states, group.pin, inputs))):
            if table != expected:
                differences.append(Difference(name, "condition:" + key,
                                              f"pesad {label} at "
                                              f"{vectors_apart(table, expected, inputs)}"))
                summary.conditions = "differ"
    return differences, summary


# ------------------------------------------------------------------
# Run
# ------------------------------------------------------------------

@dataclass
class Outcome:
    summaries:  list
    kit_files:  list      # (path, timing groups, timing groups with when)
    unlisted:   list
    accepted:   list      # (difference, reason)
    stale:      list      # accepted entries that matched nothing
    sources:    dict = field(default_factory=dict)    # cell: where it is named
    origins:    dict = field(default_factory=dict)    # re-sized cell: the kit cell it was sized from

    @property
    def passed(self):
        return not self.unlisted and not self.stale


# A file that differs outranks one whose pins kept it from being compared, so that the
# merged summary does not depend on the order of the kit files.
VERDICTS = ("equal", "not compared", "differ")


def merge(summaries, summary):
    """One summary per cell over every kit file: any difference in one file shows."""
    known = summaries.setdefault(summary.cell, summary)
    if known is summary:
        return
    known.kit = max(known.kit, summary.kit)
    known.extra += [key for key in summary.extra if key not in known.extra]
    known.missing += [key for key in summary.missing if key not in known.missing]
    for name in ("functions", "conditions"):
        verdict = max(getattr(known, name), getattr(summary, name), key=VERDICTS.index)
        setattr(known, name, verdict)


def checked_cells(config, cells=None):
    """Cells to check, each with where it is named: --cell alone, else every cell of
    [equivalence] cells and then those of [run] cells that it does not name."""
    if cells:
        return dict.fromkeys(cells, "--cell")
    sources = dict.fromkeys(config.equivalence["cells"], "[equivalence]")
    for name in config.cells:
        sources.setdefault(name, "[run]")
    return sources


def selection_text(sources):
    """The checked cells by where they are named, for the report and the summary line."""
    groups = {}
    for name, source in sources.items():
        groups.setdefault(source, []).append(short(name))

    def part(source, label):
        names = groups[source]
        return f"{len(names)} {label} ({', '.join(names)})"

    if "--cell" in groups:
        count = len(groups["--cell"])
        return part("--cell", f"{'cell' if count == 1 else 'cells'} named with `--cell`")
    text = part("[equivalence]", "of `[equivalence] cells`")
    if "[run]" in groups:
        text += " and " + part("[run]", "more of `[run] cells`")
    return text


def check(config, cells=None):
    settings = config.equivalence
    sources = checked_cells(config, cells)
    names = list(sources)
    logic = {}
    origins = {}
    for name in names:
        cell = plan.cell_netlist(config, name)
        logic[name] = analyse(cell)
        origins[name] = cell.resized

    differences = []
    summaries = {}
    kit_files = []
    for path in settings["kit_files"]:
        kit = read_kit(path, list(dict.fromkeys(kit_name(name, origins) for name in names)))
        timing = [group for cell in kit.values() for group in cell.groups]
        kit_files.append((Path(path), len(timing),
                          sum(group.when is not None for group in timing)))
        for name in names:
            found, summary = compare(logic[name], kit_view(kit[kit_name(name, origins)],
                                                           name, origins[name]))
            merge(summaries, summary)
            for difference in found:
                difference.kit = Path(path).name
                differences.append(difference)

    accepted, unlisted = [], []
    used = set()
    for difference in differences:
        for number, entry in enumerate(settings["accepted"]):
            if entry["cell"] == difference.cell and entry["item"] == difference.item:
                accepted.append((difference, entry["reason"]))
                used.add(number)
                break
        else:
            unlisted.append(difference)
    stale = [entry for number, entry in enumerate(settings["accepted"])
             if number not in used and entry["cell"] in names]
    return Outcome([summaries[name] for name in names], kit_files, unlisted, accepted, stale,
                   sources, {name: sized.origin for name, sized in origins.items()
                             if sized is not None})


def kit_name(name, origins):
    """The kit cell that a cell is compared with: its own, or the one it was sized from."""
    return origins[name].origin if origins.get(name) is not None else name


def kit_view(kit, name, sized):
    """The kit's cell group seen under a re-sized cell's name and port names."""
    if sized is None:
        return kit
    theirs = {origin: own for own, origin in sized.ports.items()}

    def renamed(text):
        if text is None:
            return None
        return re.sub(r"[A-Za-z_]\w*", lambda match: theirs.get(match.group(0), match.group(0)),
                      text)
    return KitCell(name, f"{kit.where} (as {name})", [theirs.get(pin, pin) for pin in kit.inputs],
                   [theirs.get(pin, pin) for pin in kit.outputs],
                   {theirs.get(pin, pin): renamed(text) for pin, text in kit.functions.items()},
                   [KitGroup(theirs.get(group.pin, group.pin), theirs.get(group.output,
                                                                           group.output),
                             group.sense, group.kind, renamed(group.when))
                    for group in kit.groups])


# ------------------------------------------------------------------
# Report
# ------------------------------------------------------------------

def short(name):
    return name.replace("sky130_fd_sc_hd__", "")


def report_text(outcome, config, command):
    groups = sum(count for _, count, _ in outcome.kit_files)
    whens = sum(count for _, _, count in outcome.kit_files)
    netlists = config.netlists.format(cell="CELL")
    lines = [
        "# Equivalence with the kit's Liberty",
        "",
        f"Generated by `{command}` (pesad {__version__}).",
        "",
        "## 1 Method",
        "",
        f"Each cell's function, arc groups, timing senses and sensitising conditions are found "
        f"at switch level from the netlist that pesad characterises ({netlists}) and compared "
        f"with the kit's Liberty by truth table over every input vector. An arc group is "
        f"identified by its related pin, output pin and timing_sense. The kit's condition "
        f"for a group is the Boolean difference of its function with respect to the related "
        f"pin, split by sense (positive_unate where the output rises with the pin, "
        f"negative_unate where it falls), and ANDed with the group's `when` where one is "
        f"written. pesad's condition expression, its condition table and the side states it "
        f"simulates must each equal it. Only the cell groups named below are read from each "
        f"file, with the liberty-parser package.",
        "",
        "## 2 Kit Liberty read",
        "",
        "The files below were read, with the count of timing groups in the cells compared "
        "and of those that carry a `when`.",
        "",
        "| File | Timing groups | With `when` |",
        "|---|---|---|",
    ]
    for path, count, with_when in outcome.kit_files:
        lines.append(f"| {path.name} | {count} | {with_when} |")
    lines.append("")
    if whens == 0:
        lines.append(f"The kit writes no `when` on any of these {groups} timing groups, so "
                     f"every kit condition is the Boolean difference alone.")
    else:
        lines.append(f"The kit writes a `when` on {whens} of these {groups} timing groups, "
                     f"and those conditions are ANDed with it.")

    sources = set(outcome.sources.values())
    held = ", which hold every cell of `[run] cells`" if sources == {"[equivalence]"} else ""
    lines += [
        "",
        "## 3 Results",
        "",
        f"The check compared {selection_text(outcome.sources)}{held}. Each cell is listed with "
        f"its pins and group counts. Extra groups are pesad's that the kit does not have, and "
        f"missing groups are the kit's that pesad does not find.",
        "",
    ] + ([f"A re-sized cell is compared with the kit cell it was sized from, under its own "
          f"port names: "
          + ", ".join(f"{short(name)} with {short(origin)}"
                      for name, origin in outcome.origins.items()) + ".", ""]
         if outcome.origins else []) + [
        "| Cell | Inputs | Outputs | pesad groups | Kit groups | Extra | Missing | Functions "
        "| Conditions |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for summary in outcome.summaries:
        extra = ", ".join(summary.extra) or "none"
        missing = ", ".join(summary.missing) or "none"
        lines.append(f"| {short(summary.cell)} | {' '.join(summary.inputs)} | "
                     f"{' '.join(summary.outputs)} | {summary.groups} | {summary.kit} | "
                     f"{extra} | {missing} | {summary.functions} | {summary.conditions} |")

    lines += ["", "## 4 Differences", ""]
    if not outcome.unlisted and not outcome.accepted:
        lines.append("No difference was found, and none is accepted.")
    if outcome.accepted:
        lines += ["The differences below are accepted in the run configuration with the "
                  "reason given.", "", "| Cell | File | Item | Detail | Reason |",
                  "|---|---|---|---|---|"]
        for difference, reason in outcome.accepted:
            lines.append(f"| {short(difference.cell)} | {difference.kit} | {difference.item} "
                         f"| {difference.detail} | {reason} |")
        lines.append("")
    if outcome.unlisted:
        lines += ["The differences below are not accepted, so the check fails.", "",
                  "| Cell | File | Item | Detail |", "|---|---|---|---|"]
        for difference in outcome.unlisted:
            lines.append(f"| {short(difference.cell)} | {difference.kit} | {difference.item} "
                         f"| {difference.detail} |")
        lines.append("")
    if outcome.stale:
        lines += ["The accepted entries below match no difference and must be removed.", ""]
        lines += [f"- {short(entry['cell'])} {entry['item']}" for entry in outcome.stale]
    lines.append("")
    return "\n".join(lines)


def run(config, cells, report, command):
    outcome = check(config, cells)
    text = report_text(outcome, config, command)
    write_atomic(Path(report), text)
    return outcome, text
