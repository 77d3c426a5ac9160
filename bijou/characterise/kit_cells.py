"""The kit's twins of our cells, characterised as ours are for the sign-off's reference check."""

import itertools
import re
from dataclasses import dataclass
from pathlib import Path

from bijou import ROOT
from bijou.area import KIT_LEF, AreaError, macro_size, read_lef
from bijou.characterise import liberty, logic, spice
from bijou.characterise.conditions import SLEWS_NS, loads_for
from bijou.kit import KitError, kit_root
from bijou import kit_compare
from bijou.kit_compare import KIT_LIBERTY, TABLES, CompareError, attribute, name_of, number, read_grid, read_library

LIMITS = ROOT / "signoff" / "kit_reference.limits.toml"
OUT = ROOT / "build" / "kit_reference"
PREFIX = "sg13g2_kit_reference"

# Twice our own cells' window: the kit's sg13g2_nor2_1 rises through two 1.12 um PMOS in series,
# and at the slow corner it is still 2% from the rail at the end of the usual window at 0.3 pF.
SETTLE_NS_PER_PF = 50.0

# Points added in the first step of each axis, as shares of that step. On the kit's own grid, a
# table read halfway between points near the lightest load is up to 17% from ngspice, and the
# arcs check allows 5%. With these, every halfway point of the five cells came within 0.8 of the
# allowance at both corners, in runs on a grid with every halfway point added.
FIRST_SLEW_SHARES = (1 / 2,)
FIRST_LOAD_SHARES = (1 / 12, 1 / 4, 1 / 2)

# the kit writes AND as * and OR as +
KIT_OPERATORS = [(r"\*", "&"), (r"\+", "|")]


class KitCellError(Exception):
    """A kit cell is missing from the kit's views, or they disagree with the table."""


@dataclass(frozen=True)
class KitCell:
    name: str
    inputs: tuple
    outputs: tuple
    logic: dict            # output: Verilog expression
    drive: int             # load axis, loads_for(drive)
    supplies: tuple = ("VDD", "VSS")

    @property
    def ports(self):
        return list(self.inputs) + list(self.outputs) + list(self.supplies)


KIT_CELLS = [
    KitCell("sg13g2_inv_1", ("A",), ("Y",), {"Y": "!A"}, 1),
    KitCell("sg13g2_inv_4", ("A",), ("Y",), {"Y": "!A"}, 4),
    KitCell("sg13g2_buf_2", ("A",), ("X",), {"X": "A"}, 2),
    KitCell("sg13g2_nand2_1", ("A", "B"), ("Y",), {"Y": "!(A & B)"}, 1),
    KitCell("sg13g2_nor2_1", ("A", "B"), ("Y",), {"Y": "!(A | B)"}, 1),
    KitCell("sg13g2_mux2_1", ("A0", "A1", "S"), ("X",), {"X": "(S & A1) | (!S & A0)"}, 1),
    KitCell("sg13g2_xor2_1", ("A", "B"), ("X",), {"X": "A ^ B"}, 1),
]


def refined(axis, shares):
    added = tuple(round(axis[0] + share * (axis[1] - axis[0]), 6) for share in shares)
    return tuple(sorted(set(tuple(axis) + added)))


def grid(cell):
    """Input slews and loads of the cell's tables: the kit's own, with points added in the first steps."""
    return refined(SLEWS_NS, FIRST_SLEW_SHARES), refined(loads_for(cell.drive), FIRST_LOAD_SHARES)


def options(cell):
    """Keywords of the characteriser for a kit cell."""
    slews, loads = grid(cell)
    return {"slews": slews, "loads": loads, "settle_ns_per_pf": SETTLE_NS_PER_PF}


def kit_liberty(corner, pdk_root=None):
    try:
        return kit_root(pdk_root=pdk_root) / KIT_LIBERTY.format(corner=corner.name)
    except KitError as problem:
        raise KitCellError(str(problem)) from None


def truth_table(expression, inputs):
    try:
        return [logic.evaluate(expression, dict(zip(inputs, levels)))
                for levels in itertools.product((0, 1), repeat=len(inputs))]
    except ValueError as problem:
        raise KitCellError(str(problem)) from None


def kit_function(text):
    for pattern, replacement in KIT_OPERATORS:
        text = re.sub(pattern, replacement, text)
    return text


def held(expression, inputs):
    """A condition in a canonical form: the input states where it holds, as a sum of minterms."""
    levels = truth_table(expression, inputs)
    states = itertools.product((0, 1), repeat=len(inputs))
    terms = [liberty.condition(zip(inputs, state)) for state, level in zip(states, levels) if level]
    if not terms:
        raise KitCellError(f"condition {expression!r} holds in no state of {', '.join(inputs)}")
    return " | ".join(terms)


def table_arcs(cell):
    """(input, output, sense, when) of each timing group that our Liberty writes for the cell: every
    arc, and ahead of a non_unate arc one group for each side state with its when."""
    found = []
    for arc in logic.arcs(cell.inputs, cell.outputs, cell.logic):
        if arc.sense == "non_unate":
            found += [(arc.input, arc.output, part.sense, held(liberty.condition(part.sides[0]), cell.inputs))
                      for part in arc.parts()]
        found.append((arc.input, arc.output, arc.sense, ""))
    return found


def library_cell(library, name, path):
    try:
        return kit_compare.library_cell(library, name, path)
    except CompareError as problem:
        raise KitCellError(str(problem)) from None


def check_conditions(library, corner, path):
    """The Liberty is the corner's: its nominal voltage and temperature."""
    for key, wanted in (("nom_voltage", corner.vdd), ("nom_temperature", corner.temp)):
        try:
            value = number(attribute(library, key, f"Liberty {path}"), f"Liberty {path} {key}")
        except CompareError as problem:
            raise KitCellError(str(problem)) from None
        if abs(value - wanted) > 1e-6:
            raise KitCellError(f"Liberty {path} has {key} {value:g}, not the {wanted:g} of {corner.name}")


def check_cell(cell, library, path):
    """The table's pins, function, arcs and load axis against one cell of the kit's Liberty."""
    where = f"{path} cell {cell.name}"
    found = library_cell(library, cell.name, path)
    pins = {"input": {}, "output": {}}
    for pin in found.get_groups("pin"):
        direction = name_of(pin["direction"])
        if direction not in pins:
            raise KitCellError(f"{where} pin {name_of(pin.args[0])} has direction {direction!r}")
        pins[direction][name_of(pin.args[0])] = pin
    for direction, names in (("input", cell.inputs), ("output", cell.outputs)):
        if sorted(pins[direction]) != sorted(names):
            raise KitCellError(f"{where} has {direction} pins {sorted(pins[direction])}, the table {sorted(names)}")

    ours = sorted(table_arcs(cell))
    theirs = []
    wanted_loads = [round(value, 6) for value in loads_for(cell.drive)]
    for output, pin in pins["output"].items():
        function = pin["function"]
        if function is None:
            raise KitCellError(f"{where} pin {output} has no function")
        if truth_table(kit_function(name_of(function)), cell.inputs) != truth_table(cell.logic[output], cell.inputs):
            raise KitCellError(f"{where} pin {output} has function {name_of(function)}, the table {cell.logic[output]}")
        for timing in pin.get_groups("timing"):
            related, sense = timing["related_pin"], timing["timing_sense"]
            if related is None or sense is None:
                raise KitCellError(f"{where} pin {output} has a timing group with no related_pin or timing_sense")
            when = timing["when"]
            theirs.append((name_of(related), output, name_of(sense),
                           "" if when is None else held(kit_function(name_of(when)), cell.inputs)))
            for table in TABLES:
                try:
                    slews, loads, _ = read_grid(timing, table, f"{where} pin {output}")
                except CompareError as problem:
                    raise KitCellError(str(problem)) from None
                if [round(value, 6) for value in slews] != list(SLEWS_NS):
                    raise KitCellError(f"{where} pin {output} {table} has input slews {slews}, ours {list(SLEWS_NS)}")
                if [round(value, 6) for value in loads] != wanted_loads:
                    raise KitCellError(f"{where} pin {output} {table} has loads {loads}, "
                                       f"loads_for({cell.drive}) {wanted_loads}")
    if ours != sorted(theirs):
        raise KitCellError(f"{where} has arcs {sorted(theirs)}, the table {ours}")


def check_netlist(cell, netlist):
    """The extracted netlist's ports are the table's pins and supplies."""
    ports = spice.ports(netlist, cell.name)
    if sorted(ports) != sorted(cell.ports):
        raise KitCellError(f"{netlist} gives {cell.name} the ports {ports}, the table {cell.ports}")


def check(cells, corners, netlists, pdk_root=None):
    """Every kit cell of the set against the kit's Liberty of each corner and its extracted netlist."""
    for corner in corners:
        path = kit_liberty(corner, pdk_root)
        try:
            library = read_library(path)
        except CompareError as problem:
            raise KitCellError(str(problem)) from None
        check_conditions(library, corner, path)
        for cell in cells:
            check_cell(cell, library, path)
    for cell in cells:
        check_netlist(cell, Path(netlists) / f"{cell.name}.spice")


def area(cell, pdk_root=None):
    """Area in um2 of the kit cell's LEF."""
    try:
        path = kit_root(pdk_root=pdk_root) / KIT_LEF
        return float(macro_size(read_lef(path), cell.name, path).area)
    except (KitError, AreaError) as problem:
        raise KitCellError(str(problem)) from None
