# ------------------------------------------------------------------
# logic.py   switch-level function and timing arcs of a cell
# ------------------------------------------------------------------

from dataclasses import dataclass, field
from itertools import product

from sympy import And, Not, Or, Symbol
from sympy.logic import SOPform

from pesad.stacks import AnalysisError, build_stages, located

MAX_INPUTS = 8


class LogicError(AnalysisError):
    pass


@dataclass
class ArcState:
    pin:    str
    output: str
    sense:  str          # 'positive_unate' or 'negative_unate'
    side:   dict         # every other input, in port order


@dataclass
class ArcGroup:
    pin:       str
    output:    str
    sense:     str
    states:    list
    condition: str       # Liberty syntax over the side inputs, "1" when always sensitised
    table:     list = field(default_factory=list)


@dataclass
class CellLogic:
    cell:      object
    stages:    list
    inputs:    list
    outputs:   list
    functions: dict      # output -> Liberty function
    tables:    dict      # output -> value per vector, first input most significant
    groups:    list

    def value(self, output, vector):
        return self.tables[output][vector_index(self.inputs, vector)]

    @property
    def states(self):
        return [state for group in self.groups for state in group.states]


# ------------------------------------------------------------------
# Switch-level evaluation
# ------------------------------------------------------------------

def vector_text(vector):
    return " ".join(f"{pin}={value}" for pin, value in vector.items())


def evaluate(cell, stages, vector):
    """Value of every stage output for one input vector."""
    supplies = cell.supplies
    high_rails = {supplies["power"], supplies["nwell"]}
    low_rails = {supplies["ground"], supplies["pwell"]}
    values = {net: 1 for net in high_rails}
    values.update({net: 0 for net in low_rails})
    values.update(vector)

    for stage in stages:
        adjacent = {}
        for transistor in stage.devices:
            if values[transistor.gate] == (1 if transistor.kind == "n" else 0):
                a, b = transistor.ends
                adjacent.setdefault(a, []).append(b)
                adjacent.setdefault(b, []).append(a)

        high = reached(high_rails, adjacent, cell.rails)
        low = reached(low_rails, adjacent, cell.rails)
        where, _ = located(cell, stage.devices)
        for net in stage.nets:
            if net in high and net in low:
                raise LogicError(f"{where}: {cell.name}: conflicting node {net} "
                                 f"(driven to both rails) at {vector_text(vector)}")
        if high & low_rails:
            raise LogicError(f"{where}: {cell.name}: conflict, {supplies['power']} shorted to "
                             f"{supplies['ground']} in stage {stage.name} at {vector_text(vector)}")

        for output in stage.outputs:
            if output.net in high:
                values[output.net] = 1
            elif output.net in low:
                values[output.net] = 0
            elif output.net in cell.ports:
                raise LogicError(f"{where}: {cell.name}: floating node {output.net} at "
                                 f"{vector_text(vector)}, an output that floats is three-state, "
                                 f"which this release does not characterise, or misconnected")
            else:
                raise LogicError(f"{where}: {cell.name}: floating node {output.net} "
                                 f"at {vector_text(vector)}")
    return values


def reached(sources, adjacent, rails):
    """Nets joined to the source rails by ON devices, never passing through a rail."""
    found = set()
    frontier = list(sources)
    while frontier:
        net = frontier.pop()
        for neighbour in adjacent.get(net, ()):
            if neighbour in found or neighbour in sources:
                continue
            found.add(neighbour)
            if neighbour not in rails:
                frontier.append(neighbour)
    return found


def truth_tables(cell, stages):
    tables = {output: [] for output in cell.outputs}
    for bits in product((0, 1), repeat=len(cell.inputs)):
        values = evaluate(cell, stages, dict(zip(cell.inputs, bits)))
        for output in cell.outputs:
            tables[output].append(values[output])
    return tables


# ------------------------------------------------------------------
# Liberty expressions
# ------------------------------------------------------------------

def liberty_sop(names, minterms):
    """Minimal sum of products, each product in parentheses."""
    if not minterms:
        return "0"
    if len(minterms) == 2 ** len(names):
        return "1"

    symbols = [Symbol(name) for name in names]
    expression = SOPform(symbols, [list(term) for term in minterms])
    products = expression.args if isinstance(expression, Or) else (expression,)

    terms = []
    for term in products:
        literals = term.args if isinstance(term, And) else (term,)
        ordered = []
        for literal in literals:
            if isinstance(literal, Not):
                ordered.append((names.index(literal.args[0].name), "!" + literal.args[0].name))
            else:
                ordered.append((names.index(literal.name), literal.name))
        ordered.sort()
        terms.append(([position for position, _ in ordered], "&".join(text for _, text in ordered)))
    terms.sort()
    return " | ".join(f"({text})" for _, text in terms)


# ------------------------------------------------------------------
# Arcs
# ------------------------------------------------------------------

SENSES = ("negative_unate", "positive_unate")


def vector_index(inputs, vector):
    number = 0
    for pin in inputs:
        number = (number << 1) | int(vector[pin])
    return number


def find_groups(inputs, outputs, tables):
    groups = []
    count = len(inputs)
    for output in outputs:
        table = tables[output]
        for position, pin in enumerate(inputs):
            side_pins = [p for p in inputs if p != pin]
            found = {sense: [] for sense in SENSES}
            for side_bits in product((0, 1), repeat=count - 1):
                side = dict(zip(side_pins, side_bits))
                low = table[vector_index(inputs, {**side, pin: 0})]
                high = table[vector_index(inputs, {**side, pin: 1})]
                if low != high:
                    sense = "positive_unate" if high > low else "negative_unate"
                    found[sense].append(ArcState(pin, output, sense, side))

            for sense in SENSES:
                states = found[sense]
                if not states:
                    continue
                minterms = {tuple(state.side.values()) for state in states}
                condition = []
                for bits in product((0, 1), repeat=count):
                    side_bits = bits[:position] + bits[position + 1:]
                    condition.append(int(side_bits in minterms))
                groups.append(ArcGroup(pin, output, sense, states,
                                       liberty_sop(side_pins, sorted(minterms)), condition))
    return groups


# ------------------------------------------------------------------
# Entry
# ------------------------------------------------------------------

def analyse(cell):
    if len(cell.inputs) > MAX_INPUTS:
        raise LogicError(f"{cell.path}:{cell.line}: {cell.name}: {len(cell.inputs)} inputs, "
                         f"exhaustive evaluation is limited to {MAX_INPUTS}")
    stages = build_stages(cell)
    tables = truth_tables(cell, stages)
    vectors = list(product((0, 1), repeat=len(cell.inputs)))
    functions = {}
    for output in cell.outputs:
        minterms = [bits for bits, value in zip(vectors, tables[output]) if value]
        functions[output] = liberty_sop(cell.inputs, minterms)
    groups = find_groups(cell.inputs, cell.outputs, tables)
    return CellLogic(cell, stages, list(cell.inputs), list(cell.outputs), functions, tables, groups)
