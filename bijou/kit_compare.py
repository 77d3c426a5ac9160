"""Our cells and their kit twins, read alike from Liberty and simulated alike from their extracted netlists."""

import math
import os
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

from bijou import ROOT
from bijou.cells import cell as table_entry
from bijou.characterise import logic, spice
from bijou.characterise.conditions import LOADS_PF, SLEWS_NS, loads_for
from bijou.kit import kit_root

OURS = ROOT / "lib" / "bijou_typ_1p20V_25C.lib"
TYPICAL = "typ_1p20V_25C"
KIT_LIBERTY = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib"
EXTRACTED = ROOT / "build" / "extracted"
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
EDGES = ("rise", "fall")
SUPPLIES = ("VDD", "VSS")
SECONDS_TO_NS = 1e9

# the units that every figure read here is taken in
UNITS = {"time_unit": "1ns"}

# The output resistance is the slope of delay against load at this input slew, between two loads
# of the cell's own load axis, which grows with its drive as the kit's does. Indices into the axes.
SLEW = 3
NEAR_LOAD = 2
FAR_LOAD = 5
SLEW_NS = SLEWS_NS[SLEW]
NEAR_PF = LOADS_PF[NEAR_LOAD]
FAR_PF = LOADS_PF[FAR_LOAD]

# the FO4 load: this many times a cell's input capacitance
FANOUT = 4

# nearest sg13g2_stdcell cell; None where the kit has no such cell
TWINS = {
    "bijou_inv_1": "sg13g2_inv_1",
    "bijou_inv_4": "sg13g2_inv_4",
    "bijou_buf_2": "sg13g2_buf_2",
    "bijou_tiehi": "sg13g2_tiehi",
    "bijou_tielo": "sg13g2_tielo",
    "bijou_nand2_1": "sg13g2_nand2_1",
    "bijou_nor2_1": "sg13g2_nor2_1",
    "bijou_fill_1": "sg13g2_fill_1",
    "bijou_fill_2": "sg13g2_fill_2",
    "bijou_tap": None,
    "bijou_wellbreak": None,
    "bijou_aoai211_1": None,
    "bijou_hdrsw_4": None,
    "bijou_hdrsw_8": None,
    "bijou_mux2_1": "sg13g2_mux2_1",
    "bijou_xor2_1": "sg13g2_xor2_1",
}
NO_TWIN = "none, the kit's cells are tapped"
NO_TWINS = {"bijou_hdrsw_4": "none, the kit has no power switch",
            "bijou_hdrsw_8": "none, the kit has no power switch",
            "bijou_wellbreak": "none, the kit has no well break"}

# Cells that the kit makes from two of its cells: the area of both, the drive of the last one's
# output. The specification sets no goal for them, so they are listed and never missed.
COMBINED = {
    "bijou_aoai211_1": ("sg13g2_a21oi_1", "sg13g2_nand2b_1"),
}

# the kit cells' functions by output; their inputs are the other ports of each netlist
KIT_LOGIC = {
    "sg13g2_inv_1": {"Y": "!A"},
    "sg13g2_inv_4": {"Y": "!A"},
    "sg13g2_buf_2": {"X": "A"},
    "sg13g2_nand2_1": {"Y": "!(A & B)"},
    "sg13g2_nor2_1": {"Y": "!(A | B)"},
    "sg13g2_mux2_1": {"X": "(S & A1) | (!S & A0)"},
    "sg13g2_xor2_1": {"X": "A ^ B"},
}

# our pin for each pin of a kit cell that names its pins otherwise
PIN_MAPS = {
    "sg13g2_mux2_1": {"D0": "A0", "D1": "A1", "S": "S", "Y": "X"},
    "sg13g2_xor2_1": {"A": "A", "B": "B", "Y": "X"},
}


class CompareError(Exception):
    """A Liberty file or a netlist cannot give a figure of the comparison."""


def twin_of(name):
    """Our cell's nearest kit cell, or None."""
    if name not in TWINS:
        raise CompareError(f"{name} has no nearest kit cell in bijou/kit_compare.py")
    return TWINS[name]


def no_twin(name):
    """Why a cell has no kit cell beside it."""
    return NO_TWINS.get(name, NO_TWIN)


def loads_of(drive=1):
    """The near and far load of a cell's own load axis, in pF."""
    axis = loads_for(drive)
    return axis[NEAR_LOAD], axis[FAR_LOAD]


def kit_liberty(corner=TYPICAL, pdk_root=None):
    return kit_root(pdk_root=pdk_root) / KIT_LIBERTY.format(corner=corner)


def shown(path):
    """A path as a report names it: under the project, under PDK_ROOT, or whole."""
    path = Path(path).resolve()
    if path.is_relative_to(ROOT):
        return str(path.relative_to(ROOT))
    kits = os.environ.get("PDK_ROOT")
    if kits and path.is_relative_to(Path(kits).resolve()):
        return f"$PDK_ROOT/{path.relative_to(Path(kits).resolve())}"
    return str(path)


# Liberty
def read_library(path):
    """A parsed Liberty whose times are in ns and loads in pF."""
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"Liberty {path} is missing")
    try:
        library = parse_liberty(path.read_text())
    except Exception as problem:
        raise CompareError(f"Liberty {path} cannot be read: {problem}") from None
    check_units(library, path)
    return library


def check_units(library, path, units=UNITS):
    """The library's unit attributes must be the given ones, and its capacitive_load_unit (1,pf)."""
    where = f"Liberty {path}"
    for name, expected in units.items():
        found = string(library, name, where)
        if found != expected:
            raise CompareError(f"{where} has {name} {found or 'missing'}, not {expected}")
    load = attribute(library, "capacitive_load_unit", where)
    words = [name_of(word) for word in load] if isinstance(load, list) else []
    if len(words) != 2 or words[1].lower() != "pf" or not re.fullmatch(r"1(\.0*)?", words[0]):
        found = f"({','.join(words)})" if words else load or "missing"
        raise CompareError(f"{where} has capacitive_load_unit {found}, not (1,pf)")


def name_of(value):
    return str(value).strip().strip('"')


def number(value, where):
    if isinstance(value, bool):
        raise CompareError(f"{where} is not a number")
    try:
        result = float(value)
    except (TypeError, ValueError):
        raise CompareError(f"{where} is {value!r}, not a number") from None
    if not math.isfinite(result):
        raise CompareError(f"{where} is not finite")
    return result


def one(groups, what):
    if len(groups) != 1:
        raise CompareError(f"{what}: {len(groups)} found, not one")
    return groups[0]


def attribute(group, name, where):
    """One attribute of a Liberty group, or None.

    liberty-parser's own lookup stops on an assertion when the attribute is repeated.
    """
    values = group.get_attributes(name)
    if len(values) > 1:
        raise CompareError(f"{where} has {len(values)} {name} attributes, not one")
    return values[0] if values else None


def string(group, name, where):
    """A name or expression attribute, or the empty string."""
    value = attribute(group, name, where)
    return "" if value is None else name_of(value)


def limit(library, pin, name, where):
    """A pin's limit, or the library's default for it."""
    value = attribute(pin, name, where)
    if value is None:
        value = attribute(library, f"default_{name}", where)
    if value is None:
        raise CompareError(f"{where} has no {name} and the library no default_{name}")
    return number(value, f"{where} {name}")


def array(table, key, where):
    """Rows of figures of a Liberty array.

    The rows are split here because liberty-parser's get_array reads an empty figure as -1.
    """
    rows = attribute(table, key, where)
    if not isinstance(rows, list) or not rows:
        raise CompareError(f"{where} has no {key}")
    text = [str(getattr(row, "value", row)).replace("\\\n", "") for row in rows]
    return [[number(word, f"{where} {key}") for word in row.split(",")] for row in text]


def read_grid(timing, name, where):
    """A delay or transition table on its own axes: input slews, loads, and rows by slew of entries by load."""
    table = one(timing.get_groups(name), f"{where} {name}")
    slews, loads = array(table, "index_1", f"{where} {name}"), array(table, "index_2", f"{where} {name}")
    values = array(table, "values", f"{where} {name}")
    if len(slews) != 1 or len(loads) != 1:
        raise CompareError(f"{where} {name} has an axis of more than one row")
    slews, loads = slews[0], loads[0]
    if any(low >= high for axis in (slews, loads) for low, high in zip(axis, axis[1:])):
        raise CompareError(f"{where} {name} has an axis that does not rise")
    if len(values) != len(slews) or any(len(row) != len(loads) for row in values):
        raise CompareError(f"{where} {name} is not {len(slews)} by {len(loads)}")
    return slews, loads, values


def same_axis(found, wanted):
    return [round(value, 6) for value in found] == [round(value, 6) for value in wanted]


def read_table(timing, name, where, loads=LOADS_PF):
    """A delay or transition table on the library's own axes, for a cell of the given load axis."""
    slews, found, values = read_grid(timing, name, where)
    if not same_axis(slews, SLEWS_NS) or not same_axis(found, loads):
        raise CompareError(f"{where} {name} has other axes than the library's")
    return values


@dataclass(frozen=True)
class Table:
    where: str
    slews: tuple       # ns
    loads: tuple       # pF
    values: tuple      # rows by slew of entries by load, ns

    def row(self, slew):
        for index, value in enumerate(self.slews):
            if round(value, 6) == round(slew, 6):
                return index
        raise CompareError(f"{self.where} has no input slew of {slew:g} ns")

    def holds(self, load):
        return any(round(value, 6) == round(load, 6) for value in self.loads)

    def point(self, slew, load):
        """The entry at a slew and a load that are both on the table's axes."""
        if not self.holds(load):
            raise CompareError(f"{self.where} has no load of {load:g} pF")
        column = [round(value, 6) for value in self.loads].index(round(load, 6))
        return self.values[self.row(slew)][column]

    def at(self, slew, load):
        """The entry at a slew of the table, linear in load between the two table loads around it."""
        values = self.values[self.row(slew)]
        if not self.loads[0] <= load <= self.loads[-1]:
            raise CompareError(f"{self.where} does not reach the load {load:g} pF "
                               f"({self.loads[0]:g} to {self.loads[-1]:g})")
        for index, value in enumerate(self.loads):
            if round(value, 6) == round(load, 6):
                return values[index]
        upper = next(index for index, value in enumerate(self.loads) if value > load)
        lower = upper - 1
        share = (load - self.loads[lower]) / (self.loads[upper] - self.loads[lower])
        return values[lower] + share * (values[upper] - values[lower])


@dataclass(frozen=True)
class Arc:
    pin: str
    output: str
    when: str
    tables: dict       # name: Table

    @property
    def name(self):
        text = f"{self.pin}->{self.output}"
        return f"{text} when {self.when}" if self.when else text


@dataclass(frozen=True)
class Worst:
    arc: str
    resistance: float  # kohm
    interpolated: bool = False


def library_cell(library, name, path):
    found = [group for group in library.get_groups("cell") if group.args and name_of(group.args[0]) == name]
    if not found:
        raise CompareError(f"Liberty {path} has no cell {name}")
    if len(found) > 1:
        raise CompareError(f"Liberty {path} has {len(found)} cells {name}")
    return found[0]


def library_arcs(found, path, names=("cell_rise", "cell_fall")):
    """Every timing group on an output pin of a Liberty cell, with the named tables."""
    where = f"{path} cell {name_of(found.args[0])}"
    result = []
    for pin in found.get_groups("pin"):
        output = name_of(pin.args[0])
        if string(pin, "direction", f"{where} pin {output}") != "output":
            continue
        for timing in pin.get_groups("timing"):
            related = string(timing, "related_pin", f"{where} pin {output} timing")
            if not related:
                raise CompareError(f"{where} pin {output} has a timing group without related_pin")
            when = string(timing, "when", f"{where} pin {output} timing")
            tables = {}
            for name in names:
                place = f"{where} pin {output} from {related}"
                slews, loads, values = read_grid(timing, name, place)
                tables[name] = Table(f"{place} {name}", tuple(slews), tuple(loads), tuple(map(tuple, values)))
            result += [Arc(pin_name, output, when, tables) for pin_name in related.split()]
    return result


def check_arcs(entry, found_arcs, path):
    """Our cell's arcs must be exactly its inputs to its outputs in the cell table, on its own axes."""
    found = {(arc.pin, arc.output) for arc in found_arcs}
    expected = {(pin, output) for output in entry.outputs for pin in entry.inputs}
    if found != expected:
        raise CompareError(f"Liberty {path}: {entry.name} has arcs {sorted(found)}, not {sorted(expected)}")
    loads = loads_for(entry.drive)
    for arc in found_arcs:
        for table in arc.tables.values():
            if not same_axis(table.slews, SLEWS_NS) or not same_axis(table.loads, loads):
                raise CompareError(f"Liberty {table.where} has other axes than the library's")


@dataclass(frozen=True)
class Drive:
    cell: str
    capacitance: float        # input pin, pF
    max_capacitance: float    # output pin, pF
    max_transition: float     # output pin, ns
    tables: dict              # name: Table


def read_drive(library, name, path):
    """Input capacitance, output limits and timing tables of a one-input, one-output cell."""
    found = library_cell(library, name, path)
    where = f"{path} cell {name}"
    pins = {"input": [], "output": []}
    for pin in found.get_groups("pin"):
        direction = string(pin, "direction", f"{where} pin {name_of(pin.args[0])}")
        if direction in pins:
            pins[direction].append(pin)
    source = one(pins["input"], f"{where} input pins")
    sink = one(pins["output"], f"{where} output pins")
    source_where, sink_where = f"{where} pin {name_of(source.args[0])}", f"{where} pin {name_of(sink.args[0])}"
    arc = one(library_arcs(found, path, TABLES), f"{where} arcs")
    capacitance = number(attribute(source, "capacitance", source_where), f"{source_where} capacitance")
    if capacitance <= 0:
        raise CompareError(f"{source_where} capacitance is {capacitance:g}")
    return Drive(name, capacitance, limit(library, sink, "max_capacitance", sink_where),
                 limit(library, sink, "max_transition", sink_where), arc.tables)


def resistance(table, near=NEAR_PF, far=FAR_PF):
    """Slope of a delay table against load at the comparison's slew, in ns/pF = kohm."""
    return (table.at(SLEW_NS, far) - table.at(SLEW_NS, near)) / (far - near)


def worst(found_arcs, near=NEAR_PF, far=FAR_PF):
    """The arc of greatest output resistance on each edge; empty without arcs."""
    result = {}
    for edge in EDGES:
        for arc in found_arcs:
            table = arc.tables[f"cell_{edge}"]
            value = resistance(table, near, far)
            if edge not in result or value > result[edge].resistance:
                result[edge] = Worst(arc.name, value, not (table.holds(near) and table.holds(far)))
    return result


# the two circuits
@dataclass(frozen=True)
class Circuit:
    cell: str
    netlist: Path
    inputs: tuple
    outputs: tuple
    logic: dict        # output: Verilog expression


def read_ports(netlist, name):
    try:
        return spice.ports(netlist, name)
    except spice.SpiceError as problem:
        raise CompareError(str(problem)) from None


def our_circuit(name, netlist):
    try:
        entry = table_entry(name)
    except KeyError as problem:
        raise CompareError(problem.args[0]) from None
    if not entry.inputs or not entry.outputs:
        raise CompareError(f"{name} has no arc to compare")
    ports = read_ports(netlist, name)
    missing = [port for port in entry.ports if port not in ports]
    if missing:
        raise CompareError(f"subcircuit {name} in {netlist} has no port {', '.join(missing)}")
    return Circuit(name, Path(netlist), tuple(entry.inputs), tuple(entry.outputs), dict(entry.logic))


def kit_circuit(twin, netlist):
    if twin not in KIT_LOGIC:
        raise CompareError(f"kit cell {twin} has no function in bijou/kit_compare.py")
    netlist = Path(netlist)
    if not netlist.is_file():
        raise CompareError(f"kit netlist {netlist} is missing; `make extract` writes it")
    ports = read_ports(netlist, twin)
    function = KIT_LOGIC[twin]
    missing = [port for port in (*function, *SUPPLIES) if port not in ports]
    if missing:
        raise CompareError(f"subcircuit {twin} in {netlist} has no port {', '.join(missing)}")
    inputs = tuple(port for port in ports if port not in function and port not in SUPPLIES)
    return Circuit(twin, netlist, inputs, tuple(function), dict(function))


def circuit_arcs(circuit):
    try:
        found = logic.arcs(circuit.inputs, circuit.outputs, circuit.logic)
    except ValueError as problem:
        raise CompareError(f"{circuit.cell} in {circuit.netlist}: {problem}") from None
    if not found:
        raise CompareError(f"{circuit.cell} has no arc")
    return found


def renamed(circuit, ours, mapping):
    """The kit circuit's arcs named by our pins, through the pin map from our pins to the kit's."""
    if sorted(mapping) != sorted(ours.inputs + ours.outputs):
        raise CompareError(f"the pin map of {circuit.cell} names {sorted(mapping)}, not the pins of {ours.cell}")
    if len(set(mapping.values())) != len(mapping):
        raise CompareError(f"the pin map of {circuit.cell} gives two of our pins one kit pin")
    theirs = circuit.inputs + circuit.outputs
    missing = sorted(pin for pin in mapping.values() if pin not in theirs)
    if missing:
        raise CompareError(f"kit cell {circuit.cell} in {circuit.netlist} has no pin {', '.join(missing)} "
                           "of the pin map")
    back = {kit_pin: our_pin for our_pin, kit_pin in mapping.items()}
    extra = sorted(pin for pin in theirs if pin not in back)
    if extra:
        raise CompareError(f"kit cell {circuit.cell} has pins {', '.join(extra)} that the pin map leaves out")
    rename = lambda side: tuple((back[pin], level) for pin, level in side)
    return [logic.Arc(back[arc.input], back[arc.output], arc.sense, tuple(rename(side) for side in arc.sides),
                      arc.senses) for arc in circuit_arcs(circuit)]


def match_arcs(our_arcs, kit_arcs, name, twin):
    """The kit cell must have exactly our cell's arcs, by pin names and sense."""
    mine = {(arc.input, arc.output, arc.sense) for arc in our_arcs}
    theirs = {(arc.input, arc.output, arc.sense) for arc in kit_arcs}
    if mine - theirs:
        raise CompareError(f"kit cell {twin} has no arc "
                           f"{', '.join(f'{a}->{b} {s}' for a, b, s in sorted(mine - theirs))} of {name}")
    if theirs - mine:
        raise CompareError(f"{name} has no arc {', '.join(f'{a}->{b} {s}' for a, b, s in sorted(theirs - mine))}"
                           f" of kit cell {twin}")


# simulation
def label(arc, side):
    text = f"{arc.input}->{arc.output}"
    return f"{text} when {' '.join(f'{pin}={level}' for pin, level in side)}" if side else text


def slopes(points, arc, loads):
    """{edge: kohm} of one side state, from its delays at the two loads."""
    # d1 answers the input's rise, d2 its fall
    first, second = ("fall", "rise") if arc.sense == "negative_unate" else ("rise", "fall")
    span = loads[1] - loads[0]
    return {first: (points[0, 1][0] - points[0, 0][0]) * SECONDS_TO_NS / span,
            second: (points[0, 1][1] - points[0, 0][1]) * SECONDS_TO_NS / span}


def simulate(circuit, arcs, corner, loads, folder, header=None, switch=None):
    """[(arc label, {edge: kohm})] for every arc and side state, each side state in its own run.
    A switch puts the cell behind a header, as spice.arc_deck() takes it."""
    slews = (SLEW_NS,)
    # each side state with its own sense, which differs between the sides of a non_unate arc
    jobs = [(part, index, side) for arc in arcs
            for index, (part, side) in enumerate((part, side) for part in arc.parts() for side in part.sides)]

    def run(job):
        arc, index, side = job
        name = f"{circuit.cell}_{arc.input}_{arc.output}_{index}"
        deck = spice.arc_deck(circuit.cell, circuit.netlist, corner, arc, side, loads, slews, header, switch=switch)
        output = spice.run(deck, Path(folder) / name, name)
        points = spice.parse_points(output, corner.vdd, f"{name} at {corner.name}", slews, loads)
        return label(arc, side), slopes(points, arc, loads)

    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        return list(pool.map(run, jobs))


def simulated_worst(found, cell="the cell"):
    """{edge: Worst}: the greatest output resistance of each edge over arcs and side states."""
    if not found:
        raise CompareError(f"{cell} has no simulated arc")
    result = {}
    for edge in EDGES:
        for name, values in found:
            if edge not in values:
                raise CompareError(f"{cell} {name} has no {edge} figure")
            if values[edge] <= 0:
                raise CompareError(f"{cell} {name}: {edge} output resistance {values[edge]:g} kohm is not positive")
            if edge not in result or values[edge] > result[edge].resistance:
                result[edge] = Worst(name, values[edge])
    return result


# the pair
@dataclass(frozen=True)
class Pair:
    name: str
    twin: str
    ours: Circuit
    kit: Circuit
    our_arcs: list
    kit_arcs: list
    loads: tuple       # near and far, pF


def pair(name, netlist, kit_folder):
    """Our cell and its kit cell, their netlists read and their arcs matched."""
    twin = twin_of(name)
    if twin is None:
        raise CompareError(f"{name} has no kit cell to compare with")
    mine = our_circuit(name, netlist)
    theirs = kit_circuit(twin, Path(kit_folder) / f"{twin}.spice")
    our_arcs, kit_arcs = circuit_arcs(mine), circuit_arcs(theirs)
    match_arcs(our_arcs, renamed(theirs, mine, PIN_MAPS[twin]) if twin in PIN_MAPS else kit_arcs, name, twin)
    return Pair(name, twin, mine, theirs, our_arcs, kit_arcs, loads_of(table_entry(name).drive))


def side_by_side(found, corner, folder, header=None):
    """(ours, kit): {edge: Worst} of both cells, simulated alike at one corner."""
    if header is not None and not Path(header).is_file():
        raise CompareError(f"corner header {header} is missing")
    try:
        results = [simulate(circuit, arcs, corner, found.loads, Path(folder) / circuit.cell, header)
                   for circuit, arcs in ((found.ours, found.our_arcs), (found.kit, found.kit_arcs))]
    except spice.SpiceError as problem:
        raise CompareError(str(problem)) from None
    return simulated_worst(results[0], found.name), simulated_worst(results[1], found.twin)


def published(found, path):
    """{edge: Worst} of the kit cell in the kit's own Liberty, at the same slew and loads."""
    library = read_library(path)
    arcs = library_arcs(library_cell(library, found.twin, path), path)
    listed = {(arc.pin, arc.output) for arc in arcs}
    expected = {(arc.input, arc.output) for arc in found.kit_arcs}
    if listed != expected:
        raise CompareError(f"Liberty {path}: {found.twin} has arcs {sorted(listed)}, not {sorted(expected)}")
    return worst(arcs, *found.loads)
