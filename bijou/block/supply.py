"""VDDV resistance of a gated block, from the farthest gated cell to its header switches."""

import argparse
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from bijou.block.database import DatabaseError, read
from bijou.cells import cell_table
from bijou.kit import Kit, command

NET = "VDDV"
HEADER = "hdrsw"
# cells that draw no current from VDDV: the well break and fills have no devices, and a tap's
# NWell tie carries only well leakage
PASSIVE = ("wellbreak", "fill", "tap")
TOP_RAIL = ("R0", "MY")
BOTTOM_RAIL = ("MX", "R180")


class SupplyError(Exception):
    """The supply network is missing, garbled, or not joined to the headers."""


@dataclass
class Wire:
    layer: str
    box: tuple
    resistance: float   # ohm per square

    @property
    def horizontal(self):
        x0, y0, x1, y1 = self.box
        return x1 - x0 >= y1 - y0

    @property
    def width(self):
        x0, y0, x1, y1 = self.box
        return y1 - y0 if self.horizontal else x1 - x0

    def holds(self, x, y):
        x0, y0, x1, y1 = self.box
        return x0 <= x <= x1 and y0 <= y <= y1

    def along(self, x, y):
        return x if self.horizontal else y


@dataclass
class Figure:
    instance: str
    resistance: float   # ohm
    headers: int
    cells: dict         # instance: ohm


def number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SupplyError(f"{what} is {value!r}, not a number")
    return value


def require(entry, key, what):
    if not isinstance(entry, dict) or key not in entry:
        raise SupplyError(f"{what} has no {key}")
    return entry[key]


def rectangle(value, what):
    if not isinstance(value, list) or len(value) != 4:
        raise SupplyError(f"{what} has the box {value!r}, not four numbers")
    x0, y0, x1, y1 = (number(item, f"a corner of {what}") for item in value)
    if x1 <= x0 or y1 <= y0:
        raise SupplyError(f"{what} has the empty box {value!r}")
    return x0, y0, x1, y1


class Network:
    """Nodes joined by conductances, where points that touch are merged into one node."""

    def __init__(self):
        self.parent = {}
        self.conductances = []   # (node, node, siemens)

    def root(self, key):
        self.parent.setdefault(key, key)
        while self.parent[key] != key:
            self.parent[key] = self.parent[self.parent[key]]
            key = self.parent[key]
        return key

    def join(self, first, second):
        self.parent[self.root(first)] = self.root(second)

    def resistor(self, first, second, ohms):
        self.root(first)
        self.root(second)
        self.conductances.append((first, second, 1.0 / ohms))


def resistances(content, given=None):
    """Layer name: (type, level, ohm) from the technology's layer table.

    A flow database holds the flow's own fitted values (its setRC.tcl), not sheet resistances, so
    the command gives the kit's technology LEF values, which then stand in for the database's.
    """
    layers = {}
    for entry in require(content, "layers", "the database"):
        name = require(entry, "name", "a layer")
        kind = require(entry, "type", f"layer {name}")
        level = require(entry, "level", f"layer {name}")
        if given is None:
            ohms = require(entry, "resistance", f"layer {name}")
        elif name in given:
            ohms = given[name]
        elif kind in ("ROUTING", "CUT"):
            ohms = None
        else:
            continue
        layers[name] = (kind, level, None if ohms is None else number(ohms, f"the resistance of {name}"))
    return layers


def layer_resistance(layers, name, kind, what):
    if name not in layers or layers[name][0] != kind:
        raise SupplyError(f"{what} is on {name!r}, which is no {kind.lower()} layer of the technology")
    ohms = layers[name][2]
    if ohms is None:
        raise SupplyError(f"layer {name} of {what} has no resistance in the technology")
    if ohms <= 0:
        raise SupplyError(f"layer {name} of {what} has a resistance of {ohms} ohm")
    return ohms


def rail_point(instance, rows):
    """Where the VDD pin of an instance meets its rail: its centre x on its row's top or bottom edge."""
    name = instance["name"]
    if not require(instance, "placed", f"instance {name}"):
        raise SupplyError(f"instance {name} is not placed")
    x, y, width = (number(require(instance, key, f"instance {name}"), f"the {key} of {name}")
                   for key in ("x", "y", "width"))
    for row in rows:
        left = row["x"]
        right = left + row["sites"] * row["site_width"]
        if row["y"] == y and left <= x and x + width <= right:
            if row["orient"] in TOP_RAIL:
                return x + width / 2, y + row["site_height"]
            if row["orient"] in BOTTOM_RAIL:
                return x + width / 2, y
            raise SupplyError(f"row {row['name']} has the orientation {row['orient']!r}")
    raise SupplyError(f"instance {name} at ({x}, {y}) is in no row")


def build(content, net=NET, given=None):
    """The network of a supply net, its cells by instance and the count of headers."""
    supplies = require(content, "supplies", "the database")
    if not isinstance(supplies, dict) or net not in supplies:
        raise SupplyError(f"{content.get('design', 'the design')} has no {net} net")
    layers = resistances(content, given)
    rows = require(content, "rows", "the database")
    for row in rows:
        for key in ("x", "y", "sites", "site_width", "site_height"):
            number(require(row, key, "a row"), f"the {key} of row {row.get('name')}")
        require(row, "orient", "a row")
    routing = [name for name, (kind, level, _) in layers.items() if kind == "ROUTING" and level == 1]
    if len(routing) != 1:
        raise SupplyError(f"the technology has {len(routing)} routing layers of level 1")
    rail_layer = routing[0]

    # wires
    wires = []
    for entry in require(supplies[net], "wires", f"net {net}"):
        layer = require(entry, "layer", f"a {net} wire")
        what = f"the {net} wire on {layer} at {entry.get('box')}"
        wires.append(Wire(layer, rectangle(require(entry, "box", what), what),
                          layer_resistance(layers, layer, "ROUTING", what)))
    network = Network()
    contacts = [set() for _ in wires]

    def touch(key, layer, x, y):
        touched = False
        for index, wire in enumerate(wires):
            if wire.layer == layer and wire.holds(x, y):
                position = wire.along(x, y)
                contacts[index].add(position)
                network.join(key, ("wire", index, position))
                touched = True
        return touched

    # vias, a stack meeting on each shared pad
    for entry in require(supplies[net], "vias", f"net {net}"):
        what = f"the {net} via {entry.get('via')} at ({entry.get('x')}, {entry.get('y')})"
        x, y = (number(require(entry, key, what), f"the {key} of {what}") for key in ("x", "y"))
        bottom, cut, top, cuts = (require(entry, key, what) for key in ("bottom", "cut", "top", "cuts"))
        if not all(isinstance(layer, str) for layer in (bottom, cut, top)):
            raise SupplyError(f"{what} has unreadable layers {bottom!r}, {cut!r}, {top!r}")
        if isinstance(cuts, bool) or not isinstance(cuts, int) or cuts < 1:
            raise SupplyError(f"{what} has {cuts!r} cuts")
        layer_resistance(layers, bottom, "ROUTING", what)
        layer_resistance(layers, top, "ROUTING", what)
        ohms = layer_resistance(layers, cut, "CUT", what) / cuts
        network.resistor(("pad", bottom, x, y), ("pad", top, x, y), ohms)
        touch(("pad", bottom, x, y), bottom, x, y)
        touch(("pad", top, x, y), top, x, y)

    # wires of one layer that overlap, joined at the middle of the overlap
    for first, one in enumerate(wires):
        for second in range(first + 1, len(wires)):
            other = wires[second]
            x0, y0 = max(one.box[0], other.box[0]), max(one.box[1], other.box[1])
            x1, y1 = min(one.box[2], other.box[2]), min(one.box[3], other.box[3])
            if one.layer == other.layer and x0 <= x1 and y0 <= y1:
                touch(("overlap", first, second), one.layer, (x0 + x1) / 2, (y0 + y1) / 2)

    # headers and gated cells on their rails
    functions = {cell.name: cell.function for cell in cell_table()}
    cells = {}
    headers = 0
    for instance in require(content, "instances", "the database"):
        name = require(instance, "name", "an instance")
        function = functions.get(require(instance, "master", f"instance {name}"))
        if function in PASSIVE:
            continue
        x, y = rail_point(instance, rows)
        key = ("headers",) if function == HEADER else ("cell", name)
        if not touch(key, rail_layer, x, y):
            role = "header" if function == HEADER else "gated cell"
            raise SupplyError(f"{role} {name} touches no {net} wire on {rail_layer} at ({x}, {y})")
        if function == HEADER:
            headers += 1
        else:
            cells[name] = key
    if headers == 0:
        raise SupplyError(f"{net} has no header")

    # wire segments between contacts
    for index, wire in enumerate(wires):
        if not contacts[index]:
            raise SupplyError(f"the {net} wire on {wire.layer} at {list(wire.box)} touches nothing, "
                              "so it is not joined to any header")
        positions = sorted(contacts[index])
        for start, end in zip(positions, positions[1:]):
            ohms = wire.resistance * (end - start) / wire.width
            network.resistor(("wire", index, start), ("wire", index, end), ohms)
    return network, cells, headers


def factor(matrix):
    """Eliminates the nodes of a symmetric matrix, fewest neighbours first; the steps for solve()."""
    steps = []
    while matrix:
        node = min(matrix, key=lambda key: len(matrix[key]))
        row = matrix.pop(node)
        pivot = row.pop(node)
        if pivot <= 0:
            raise SupplyError("the supply network cannot be solved")
        neighbours = list(row.items())
        for other, value in neighbours:
            other_row = matrix[other]
            del other_row[node]
            for third, coupling in neighbours:
                other_row[third] = other_row.get(third, 0.0) - value * coupling / pivot
        steps.append((node, pivot, neighbours))
    return steps


def solve(steps, node):
    """Voltage at node for one ampere into node, the rest of the network as factored."""
    currents = {node: 1.0}
    for step, pivot, neighbours in steps:
        current = currents.get(step, 0.0)
        if current:
            for other, value in neighbours:
                currents[other] = currents.get(other, 0.0) - value / pivot * current
    voltages = {}
    for step, pivot, neighbours in reversed(steps):
        voltages[step] = (currents.get(step, 0.0) - sum(value * voltages[other] for other, value in neighbours)) / pivot
    return voltages[node]


def figure(content, net=NET, given=None):
    """The worst gated cell of a net and its resistance to all headers joined in one node.
    given: ohm by layer name, in place of the content's values."""
    try:
        network, cells, headers = build(content, net, given)
    except (TypeError, KeyError, AttributeError, ValueError) as problem:
        raise SupplyError(f"the content of {net} is garbled: {problem!r}") from None
    ground = network.root(("headers",))

    # every node reached from the headers
    links = {}
    for first, second, _ in network.conductances:
        first, second = network.root(first), network.root(second)
        links.setdefault(first, set()).add(second)
        links.setdefault(second, set()).add(first)
    reached = {ground}
    frontier = [ground]
    while frontier:
        for other in links.get(frontier.pop(), ()):
            if other not in reached:
                reached.add(other)
                frontier.append(other)
    apart = [key for key in network.parent if network.root(key) not in reached]
    if apart:
        names = sorted(key[1] for key in apart if key[0] == "cell")
        where = f"cell {names[0]}" if names else f"{apart[0][0]} {apart[0][1:]}"
        raise SupplyError(f"{len(apart)} points of {net} are not joined to any header, among them {where}")

    # nodal matrix with the headers at ground
    matrix = {}
    for first, second, siemens in network.conductances:
        first, second = network.root(first), network.root(second)
        if first == second:
            continue
        for one, other in ((first, second), (second, first)):
            if one == ground:
                continue
            row = matrix.setdefault(one, {})
            row[one] = row.get(one, 0.0) + siemens
            if other != ground:
                row[other] = row.get(other, 0.0) - siemens
    steps = factor(matrix)

    ohms = {}
    for name, key in sorted(cells.items()):
        node = network.root(key)
        ohms[name] = 0.0 if node == ground else solve(steps, node)
    if not ohms:
        raise SupplyError(f"{net} feeds no gated cell")
    # equal figures, as on a rail shared by two rows, go to the first name
    highest = max(ohms.values())
    worst = min(name for name, value in ohms.items() if value >= highest * (1 - 1e-9))
    return Figure(worst, ohms[worst], headers, ohms)


def load(path):
    """The content of a database, or of its JSON dump."""
    path = Path(path)
    if path.suffix == ".json":
        try:
            return json.loads(path.read_text())
        except (OSError, ValueError) as problem:
            raise SupplyError(f"{path} cannot be read: {problem}") from None
    try:
        return read(path)
    except DatabaseError as problem:
        raise SupplyError(str(problem)) from None


@command
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("database", type=Path, help="an OpenROAD database (.odb) or its dump by odb_dump.py (.json)")
    args = parser.parse_args(argv)
    try:
        result = figure(load(args.database), given=Kit().resistances)
    except SupplyError as problem:
        print(f"supply: {problem}", file=sys.stderr)
        return 1
    print(f"{NET} resistance, farthest cell to the headers: {result.resistance:.2f} ohm ({result.instance}), "
          f"{result.headers} header{'' if result.headers == 1 else 's'}, with the technology LEF's resistances")
    return 0


if __name__ == "__main__":
    sys.exit(main())
