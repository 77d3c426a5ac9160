"""Structural Verilog of a block: its ports, instances and what drives the always-on control pins."""

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from bijou.cells import cell_table
from bijou.kit import command

# pins that must come straight from a port: a buffer on them would sit in a gated row
CONTROL_PINS = ("SLEEP", "SAVE", "RESTORE", "ISO")


class NetlistError(Exception):
    """A netlist that cannot be read, or a block that breaks a rule of the always-on column."""


@dataclass
class Instance:
    name: str
    master: str
    pins: dict          # pin: net
    open: list = field(default_factory=list)    # pins connected to nothing


@dataclass
class Module:
    name: str
    inputs: set = field(default_factory=set)
    outputs: set = field(default_factory=set)
    instances: list = field(default_factory=list)
    aliases: list = field(default_factory=list)   # (left net, right net) of each assign


IDENTIFIER = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"
NET = re.compile(rf"({IDENTIFIER})\s*(\[\s*\d+\s*\])?")
DECLARATION = re.compile(r"(input|output|inout|wire)\b(?:\s*\bwire\b)?\s*(\[\s*(\d+)\s*:\s*(\d+)\s*\])?\s*(.*)",
                         re.S)
DIRECTION = re.compile(r"(input|output|inout)\b")
INSTANCE = re.compile(rf"({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)", re.S)
CONNECTION = re.compile(rf"\.({IDENTIFIER})\s*\(\s*([^()]*?)\s*\)")


def plain(name):
    """An escaped identifier without its backslash."""
    return name[1:] if name.startswith("\\") else name


def net_name(text, context):
    """The one-bit net of a connection or assign side: a name, an escaped name or a bit select."""
    text = text.strip()
    match = NET.fullmatch(text)
    if not match:
        raise NetlistError(f"{context}: cannot read the net '{text}'")
    index = match.group(2)
    return plain(match.group(1)) + (re.sub(r"\s", "", index) if index else "")


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def split(body, separator):
    """Parts between separators, with escaped names kept whole; the last part is what follows the last separator."""
    parts = []
    current = []
    position = 0
    while position < len(body):
        character = body[position]
        if character == "\\":
            end = position
            while end < len(body) and not body[end].isspace():
                end += 1
            current.append(body[position:end])
            position = end
            continue
        if character == separator:
            parts.append("".join(current).strip())
            current = []
        else:
            current.append(character)
        position += 1
    return parts + ["".join(current).strip()]


def statements(body):
    """Statements ended by ';'."""
    *parts, rest = split(body, ";")
    if rest:
        raise NetlistError(f"text after the last statement: {rest[:60]}")
    return [part for part in parts if part]


def declared_bits(match):
    kind, _, high, low, names = match.groups()
    bits = []
    for name in (part.strip() for part in names.split(",")):
        if not re.fullmatch(IDENTIFIER, name):
            raise NetlistError(f"cannot read the declaration '{match.group(0).strip()}'")
        name = plain(name)
        if high is None:
            bits.append(name)
        else:
            first, last = sorted((int(high), int(low)))
            bits += [f"{name}[{index}]" for index in range(first, last + 1)]
    return kind, bits


def add_ports(module, kind, bits, context):
    if kind == "input":
        module.inputs.update(bits)
    elif kind == "output":
        module.outputs.update(bits)
    elif kind == "inout":
        raise NetlistError(f"{context}: inout ports are not read")


def header_ports(module, header):
    """Ports declared in the module header (ANSI style), where it declares them. A name without a
    direction takes the direction and range of the one before it."""
    if not header:
        return
    names = split(header.strip()[1:-1], ",")
    if not any(DIRECTION.match(name) for name in names):
        return
    if not DIRECTION.match(names[0]):
        raise NetlistError(f"{module.name}: the module header declares some ports and names others")
    groups = []
    for name in names:
        if DIRECTION.match(name):
            groups.append([name])
        else:
            groups[-1].append(name)
    for group in groups:
        text = ", ".join(group)
        declaration = DECLARATION.fullmatch(text)
        if not declaration:
            raise NetlistError(f"{module.name}: cannot read the port declaration '{text}'")
        kind, bits = declared_bits(declaration)
        add_ports(module, kind, bits, f"{module.name}: '{text}'")


def parse(text, top=None):
    """The module named top (or the only one) of a structural netlist."""
    text = strip_comments(text)
    modules = list(re.finditer(r"\bmodule\s+(" + IDENTIFIER + r")\s*(\(.*?\))?\s*;(.*?)\bendmodule\b", text, re.S))
    if not modules:
        raise NetlistError("no module in the netlist")
    rest = re.sub(r"\bmodule\b.*?\bendmodule\b", " ", text, flags=re.S).strip()
    if rest and not re.fullmatch(r"(`timescale[^\n]*\s*)*", rest):
        raise NetlistError(f"text outside the modules: {rest[:60]}")
    if top is None and len(modules) != 1:
        raise NetlistError("more than one module and no top named")
    chosen = [found for found in modules if top is None or plain(found.group(1)) == top]
    if not chosen:
        raise NetlistError(f"no module {top} in the netlist")
    found = chosen[0]
    module = Module(plain(found.group(1)))
    header_ports(module, found.group(2))

    for statement in statements(found.group(3)):
        context = f"{module.name}: '{' '.join(statement.split())[:80]}'"
        declaration = DECLARATION.fullmatch(statement)
        if declaration:
            add_ports(module, *declared_bits(declaration), context)
            continue
        if statement.startswith("assign"):
            sides = statement[len("assign"):].split("=")
            if len(sides) != 2:
                raise NetlistError(f"{context}: cannot read the assign")
            module.aliases.append((net_name(sides[0], context), net_name(sides[1], context)))
            continue
        instance = INSTANCE.fullmatch(statement)
        if not instance:
            raise NetlistError(f"{context}: cannot read the statement")
        inside = instance.group(3)
        connections = CONNECTION.findall(inside)
        leftover = CONNECTION.sub("", inside).replace(",", "").strip()
        if leftover:
            raise NetlistError(f"{context}: cannot read the connections '{leftover[:40]}'")
        pins = {}
        open_pins = []
        for pin, net in connections:
            pin = plain(pin)
            if pin in pins or pin in open_pins:
                raise NetlistError(f"{context}: pin {pin} is connected twice")
            if net:
                pins[pin] = net_name(net, context)
            else:
                open_pins.append(pin)
        module.instances.append(Instance(plain(instance.group(2)), plain(instance.group(1)), pins, open_pins))
    return module


def read(path, top=None):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"netlist {path} is missing")
    try:
        return parse(path.read_text(), top)
    except NetlistError as problem:
        raise NetlistError(f"{path}: {problem}") from None


def header_cells():
    """Names of the library's header switches."""
    return tuple(sorted(cell.name for cell in cell_table() if cell.switch))


def count(module, masters):
    """Instances of any of the masters (one name or several)."""
    masters = (masters,) if isinstance(masters, str) else masters
    return sum(1 for instance in module.instances if instance.master in masters)


def output_pins():
    """{cell: output pins} of the library."""
    return {cell.name: set(cell.outputs) for cell in cell_table()}


def cell_ports():
    """{cell: every port} of the library."""
    return {cell.name: set(cell.ports) for cell in cell_table()}


def pin_problems(module, ports=None):
    """Each connection to a pin that the cell lacks, and each control pin of a cell that is left
    open or not connected at all."""
    ports = ports if ports is not None else cell_ports()
    problems = []
    for instance in module.instances:
        if instance.master not in ports:
            raise NetlistError(f"{instance.name} is a {instance.master}, which is not in the library")
        own = ports[instance.master]
        for pin in [*instance.pins, *instance.open]:
            if pin not in own:
                problems.append(f"{instance.name}: {instance.master} has no pin {pin}")
        for pin in (pin for pin in CONTROL_PINS if pin in own):
            if pin in instance.open:
                problems.append(f"{instance.name}/{pin} is left open")
            elif pin not in instance.pins:
                problems.append(f"{instance.name} has no {pin} connection")
    return problems


def check_pins(module):
    problems = pin_problems(module)
    if problems:
        raise NetlistError(f"{module.name}: {'; '.join(problems)}")


def alias_roots(module):
    """A function from a net to the one name of its group of nets joined by assigns."""
    group = {}

    def find(net):
        while group.get(net, net) != net:
            net = group[net]
        return net

    for left, right in module.aliases:
        group[find(left)] = find(right)
    return find


def control_problems(module, pins=CONTROL_PINS, outputs=None):
    """Every control pin that is not driven by an input port alone, as (instance, pin, reason)."""
    outputs = outputs if outputs is not None else output_pins()

    find = alias_roots(module)

    drivers = {}
    for instance in module.instances:
        if instance.master not in outputs:
            raise NetlistError(f"{instance.name} is a {instance.master}, which is not in the library")
        for pin, net in instance.pins.items():
            if pin in outputs[instance.master]:
                drivers.setdefault(find(net), []).append(f"{instance.name}/{pin}")

    ports = {find(net) for net in module.inputs}
    problems = []
    for instance in module.instances:
        for pin in pins:
            if pin not in instance.pins:
                continue
            net = find(instance.pins[pin])
            if net in drivers:
                problems.append((instance.name, pin, f"driven by {', '.join(drivers[net])}"))
            elif net not in ports:
                problems.append((instance.name, pin, f"on {instance.pins[pin]}, which no input port drives"))
    return problems


def check_headers(module, expected):
    headers = header_cells()
    found = count(module, headers)
    if found != expected:
        raise NetlistError(f"{module.name} has {found} headers ({', '.join(headers)}), where the always-on column "
                           f"lists {expected}")
    return found


def check_controls(module):
    check_pins(module)
    problems = control_problems(module)
    if problems:
        listed = "; ".join(f"{name}/{pin} {reason}" for name, pin, reason in problems)
        raise NetlistError(f"{module.name}: control pins not straight from a port: {listed}")
    controlled = sum(1 for instance in module.instances for pin in CONTROL_PINS if pin in instance.pins)
    if controlled == 0:
        raise NetlistError(f"{module.name} has no {', '.join(CONTROL_PINS)} pin")
    return controlled


def column_cells(config):
    """Instances of the always-on column from a block's config.mk (ALWAYS_ON_COLUMN_CELLS)."""
    path = Path(config)
    if not path.is_file():
        raise NetlistError(f"block configuration {path} is missing")
    text = path.read_text().replace("\\\n", " ")
    found = re.search(r"^export\s+ALWAYS_ON_COLUMN_CELLS\s*\??=\s*(.*)$", text, re.M)
    if not found:
        raise NetlistError(f"{path} sets no ALWAYS_ON_COLUMN_CELLS")
    words = found.group(1).split()
    if not words or len(words) % 2 or not all(word.isdigit() for word in words[0::2]):
        raise NetlistError(f"{path}: ALWAYS_ON_COLUMN_CELLS is not a list of row and instance pairs")
    return words[1::2]


@command
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--top")
    parser.add_argument("--headers", type=int, help="headers the netlist must hold")
    args = parser.parse_args(argv)
    try:
        module = read(args.netlist, args.top)
        if args.headers is not None:
            check_headers(module, args.headers)
        controlled = check_controls(module)
    except NetlistError as problem:
        print(f"netlist: {problem}", file=sys.stderr)
        return 1
    print(f"{module.name}: {count(module, header_cells())} headers, {controlled} control pins straight from ports")
    return 0


if __name__ == "__main__":
    sys.exit(main())
