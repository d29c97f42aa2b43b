# ------------------------------------------------------------------
# stacks.py   stages and series-parallel stacks of a cell
# ------------------------------------------------------------------
#
# Counts follow the sizing thesis (CMOS delay-path transistor sizing by
# constant fanout), Chapter 2, Gate Types and the Algorithm, and the
# allowable gate table of Chapter 3.

import math
from dataclasses import dataclass, field


class AnalysisError(Exception):
    pass


class StackError(AnalysisError):
    pass


# ------------------------------------------------------------------
# Merged devices
# ------------------------------------------------------------------

@dataclass(frozen=True)
class Transistor:
    names:  tuple
    kind:   str          # 'n' or 'p'
    gate:   str
    ends:   tuple        # channel nets, sorted
    width:  float        # um, fingers summed
    length: float        # um
    lines:  tuple = ()

    @property
    def name(self):
        return "+".join(self.names)


def located(cell, transistors):
    """File and first line of a set of devices, with their names."""
    lines = [line for t in transistors for line in t.lines]
    names = ", ".join(t.name for t in transistors)
    where = f"{cell.path}:{min(lines)}" if lines else str(cell.path)
    return where, names


def merge_fingers(devices):
    """One Transistor per set of fingers, the Cell devices left untouched."""
    merged = {}
    for device in devices:
        ends = tuple(sorted((device.d, device.s)))
        key = (device.kind, device.g, ends, device.l)
        names, lines, width = merged.get(key, ((), (), 0.0))
        merged[key] = (names + (device.name,), lines + (device.line,), width + device.w * device.m)

    result = []
    for (kind, gate, ends, length), (names, lines, width) in merged.items():
        result.append(Transistor(names, kind, gate, ends, round(width, 9), length, lines))
    return result


# ------------------------------------------------------------------
# Lone nodes
# ------------------------------------------------------------------

TERMINALS = (("d", "drain"), ("g", "gate"), ("s", "source"))


def lone_nodes(cell):
    """(net, device, terminal) of every net, neither rail nor port, that one terminal touches.

    Drains, sources and gates are counted, bulks are not. Such a net is misspelt or
    misconnected, and the switch-level evaluation would only report the output it
    leaves floating.
    """
    touches = {}
    for device in cell.devices:
        for attribute, terminal in TERMINALS:
            touches.setdefault(getattr(device, attribute), []).append((device, terminal))

    fixed = cell.rails | set(cell.ports)
    found = [(net, *touched[0]) for net, touched in touches.items()
             if len(touched) == 1 and net not in fixed]
    return sorted(found, key=lambda item: item[1].line)


def check_nodes(cell):
    """The first lone net by line fails the cell."""
    lone = lone_nodes(cell)
    if lone:
        net, device, terminal = lone[0]
        raise StackError(f"{cell.path}:{device.line}: {cell.name}: node {net} touches only the "
                         f"{terminal} of {device.name}, so it is misspelt or misconnected")


# ------------------------------------------------------------------
# Series-parallel trees
# ------------------------------------------------------------------

@dataclass
class Group:
    op:    str           # 'series' (listed from output to rail) or 'parallel'
    parts: list


def flipped(tree):
    if isinstance(tree, Transistor):
        return tree
    parts = [flipped(part) for part in tree.parts]
    if tree.op == "series":
        parts.reverse()
    return Group(tree.op, parts)


def joined(op, first, second):
    parts = []
    for tree in (first, second):
        if isinstance(tree, Group) and tree.op == op:
            parts.extend(tree.parts)
        else:
            parts.append(tree)
    return Group(op, parts)


def leaves(tree):
    if tree is None:
        return []
    if isinstance(tree, Transistor):
        return [tree]
    return [leaf for part in tree.parts for leaf in leaves(part)]


def tree_text(tree):
    if tree is None:
        return "-"
    if isinstance(tree, Transistor):
        return tree.gate
    parts = tree.parts
    if tree.op == "parallel":
        parts = sorted(parts, key=lambda part: (series_depth(part), tree_text(part)))
    words = []
    for part in parts:
        text = tree_text(part)
        words.append(f"({text})" if isinstance(part, Group) else text)
    return (" -- " if tree.op == "series" else " || ").join(words)


def series_depth(tree):
    if tree is None:
        return 0
    if isinstance(tree, Transistor):
        return 1
    depths = [series_depth(part) for part in tree.parts]
    return sum(depths) if tree.op == "series" else max(depths)


def parallel_count(tree):
    if tree is None:
        return 0
    if isinstance(tree, Transistor):
        return 1
    inner = max(parallel_count(part) for part in tree.parts)
    return max(inner, len(tree.parts)) if tree.op == "parallel" else inner


# ------------------------------------------------------------------
# Effective width of a path
# ------------------------------------------------------------------
#
# Series widths combine as conductances, 1/Weff = sum of 1/W. Distinct
# parallel transistors never add to the drive of a path: the sizing thesis
# sizes every series path on its own and lets parallel transistors add only
# drain load (Chapter 2, Key Algorithm Points and Gate Types and the
# Algorithm). Where a path crosses a parallel group, the weakest branch is
# taken. Fingers of one device were already summed by merge_fingers.

@dataclass
class InputPath:
    depth: int
    width: float         # um


def in_series(paths):
    return InputPath(sum(p.depth for p in paths), 1.0 / math.fsum(1.0 / p.width for p in paths))


def weakest(paths):
    return min(paths, key=lambda p: (p.width, -p.depth))


def weakest_path(tree):
    if isinstance(tree, Transistor):
        return InputPath(1, tree.width)
    paths = [weakest_path(part) for part in tree.parts]
    return in_series(paths) if tree.op == "series" else weakest(paths)


def path_through(tree, net):
    if isinstance(tree, Transistor):
        return InputPath(1, tree.width) if tree.gate == net else None
    found = [path_through(part, net) for part in tree.parts]
    if all(path is None for path in found):
        return None
    if tree.op == "parallel":
        return weakest([path for path in found if path is not None])
    return in_series([path if path is not None else weakest_path(part)
                      for part, path in zip(tree.parts, found)])


# ------------------------------------------------------------------
# Networks
# ------------------------------------------------------------------

@dataclass
class Network:
    kind:      str       # 'n' pull-down or 'p' pull-up
    output:    str
    rail:      str
    tree:      object    # Transistor, Group or None
    series:    int
    parallel:  int
    drains:    int
    diffusion: int
    paths:     dict = field(default_factory=dict)

    @property
    def text(self):
        return tree_text(self.tree)


def reduce_network(transistors, output, rail, excluded, cell):
    edges = [[t.ends[0], t.ends[1], t] for t in transistors if not excluded.intersection(t.ends)]

    # keep the part connected to the output
    reach = {output}
    grown = True
    while grown:
        grown = False
        for a, b, _ in edges:
            if (a in reach) != (b in reach):
                reach.update((a, b))
                grown = True
    if rail not in reach:
        return None
    edges = [edge for edge in edges if edge[0] in reach]

    terminals = {output, rail}
    changed = True
    while changed:
        changed = False

        # dangling branches
        degree = {}
        for a, b, _ in edges:
            degree[a] = degree.get(a, 0) + 1
            degree[b] = degree.get(b, 0) + 1
        dangling = [edge for edge in edges
                    if any(degree[net] == 1 and net not in terminals for net in edge[:2])]
        if dangling:
            edges = [edge for edge in edges if edge not in dangling]
            changed = True
            continue

        # parallel pairs
        for i, first in enumerate(edges):
            for second in edges[i + 1:]:
                if {first[0], first[1]} == {second[0], second[1]}:
                    tree = second[2] if second[0] == first[0] else flipped(second[2])
                    first[2] = joined("parallel", first[2], tree)
                    edges.remove(second)
                    changed = True
                    break
            if changed:
                break
        if changed:
            continue

        # series pairs
        for net, count in degree.items():
            if count != 2 or net in terminals:
                continue
            first, second = [edge for edge in edges if net in edge[:2]]
            head = first[2] if first[1] == net else flipped(first[2])
            start = first[0] if first[1] == net else first[1]
            tail = second[2] if second[0] == net else flipped(second[2])
            end = second[1] if second[0] == net else second[0]
            edges.remove(first)
            edges.remove(second)
            edges.append([start, end, joined("series", head, tail)])
            changed = True
            break

    if len(edges) != 1:
        where, names = located(cell, sorted((leaf for edge in edges for leaf in leaves(edge[2])),
                                            key=lambda leaf: leaf.lines))
        raise StackError(f"{where}: {cell.name}: network from {output} to {rail} "
                         f"is not series-parallel (bridge through {names})")
    start, _, tree = edges[0]
    return tree if start == output else flipped(tree)


def build_network(transistors, kind, output, rail, excluded, cell):
    tree = reduce_network([t for t in transistors if t.kind == kind], output, rail, excluded, cell)
    drains = sum(1 for leaf in leaves(tree) if output in leaf.ends)
    gates = dict.fromkeys(leaf.gate for leaf in leaves(tree))
    ranked = sorted(gates, key=lambda net: (net not in cell.inputs,
                                           cell.inputs.index(net) if net in cell.inputs else 0, net))
    paths = {}
    for gate in ranked:
        path = path_through(tree, gate)
        paths[gate] = InputPath(path.depth, round(path.width, 6))
    return Network(
        kind=kind,
        output=output,
        rail=rail,
        tree=tree,
        series=series_depth(tree),
        parallel=parallel_count(tree),
        drains=drains,
        # two parallel devices share one drain, so diffusion grows as trunc((n+1)/2)
        diffusion=(drains + 1) // 2,
        paths=paths,
    )


# ------------------------------------------------------------------
# Stages
# ------------------------------------------------------------------

@dataclass
class StageOutput:
    net:      str
    pulldown: Network
    pullup:   Network

    @property
    def counts(self):
        return (self.nser, self.npar, self.pser, self.ppar)

    @property
    def nser(self):
        return self.pulldown.series

    @property
    def npar(self):
        return self.pulldown.parallel

    @property
    def pser(self):
        return self.pullup.series

    @property
    def ppar(self):
        return self.pullup.parallel


@dataclass
class Stage:
    index:   int
    devices: list        # Transistor
    nets:    list        # channel nets, rails cut
    inputs:  list        # gate nets
    outputs: list = field(default_factory=list)

    @property
    def name(self):
        return " ".join(output.net for output in self.outputs) or f"stage {self.index}"


def channel_components(transistors, rails):
    owner = list(range(len(transistors)))

    def root(i):
        while owner[i] != i:
            owner[i] = owner[owner[i]]
            i = owner[i]
        return i

    first_on_net = {}
    for i, transistor in enumerate(transistors):
        for net in transistor.ends:
            if net in rails:
                continue
            if net in first_on_net:
                owner[root(i)] = root(first_on_net[net])
            else:
                first_on_net[net] = i

    components = {}
    for i, transistor in enumerate(transistors):
        components.setdefault(root(i), []).append(transistor)
    return list(components.values())


def order_stages(components, cell, rails):
    net_stage = {}
    for number, devices in enumerate(components):
        for transistor in devices:
            for net in transistor.ends:
                if net not in rails:
                    net_stage[net] = number

    # dependencies through gate nets
    needs = []
    for number, devices in enumerate(components):
        wanted = set()
        for transistor in devices:
            gate = transistor.gate
            if gate in rails or gate in cell.inputs:
                continue
            if gate not in net_stage:
                where, names = located(cell, [t for t in devices if t.gate == gate])
                raise StackError(f"{where}: {cell.name}: floating gate {gate} "
                                 f"is driven by nothing ({names})")
            wanted.add(net_stage[gate])
        needs.append(wanted)

    order = []
    placed = set()
    while len(order) < len(components):
        ready = [n for n in range(len(components)) if n not in placed and needs[n] <= placed]
        if not ready:
            looped = [t for n in range(len(components)) if n not in placed for t in components[n]]
            where, names = located(cell, looped)
            raise StackError(f"{where}: {cell.name}: loop between stages, "
                             f"refused as a sequential structure ({names})")
        order.append(ready[0])
        placed.add(ready[0])
    return order


def build_stages(cell):
    power = cell.supplies["power"]
    ground = cell.supplies["ground"]
    rails = cell.rails

    # a channel shorted on itself conducts nothing
    transistors = [t for t in merge_fingers(cell.devices) if t.ends[0] != t.ends[1]]
    components = channel_components(transistors, rails)

    # order_stages refuses a lone gate net first, as a floating gate naming its reader
    order = order_stages(components, cell, rails)
    check_nodes(cell)

    gate_readers = {}
    for number, devices in enumerate(components):
        for transistor in devices:
            gate_readers.setdefault(transistor.gate, set()).add(number)

    stages = []
    for index, number in enumerate(order, 1):
        devices = components[number]
        nets = list(dict.fromkeys(net for t in devices for net in t.ends if net not in rails))
        inputs = list(dict.fromkeys(t.gate for t in devices))
        stage = Stage(index, devices, nets, inputs)

        driven = [net for net in nets
                  if net in cell.outputs or gate_readers.get(net, set()) - {number}]
        driven.sort(key=lambda net: (net not in cell.outputs,
                                     cell.outputs.index(net) if net in cell.outputs else nets.index(net)))
        for net in driven:
            pulldown = build_network(devices, "n", net, ground, rails - {ground}, cell)
            pullup = build_network(devices, "p", net, power, rails - {power}, cell)
            stage.outputs.append(StageOutput(net, pulldown, pullup))
        stages.append(stage)
    return stages


def find_output(stages, net):
    for stage in stages:
        for output in stage.outputs:
            if output.net == net:
                return output
    raise KeyError(net)
