"""Antenna figures of a cell's pins, measured on its drawn layout: the gate area and the diffusion
area that each pin's net reaches inside the cell."""

import argparse
import sys
from dataclasses import dataclass
from decimal import ROUND_HALF_UP, Decimal
from pathlib import Path

import klayout.db as db

from bijou import ROOT
from bijou import gds as gds_file
from bijou.cells import cell_table
from bijou.kit import command
from bijou.template import default

# conductors from the top metal down, each joined to the next by the cut between them
STACK = ["Metal5", "Via4", "Metal4", "Via3", "Metal3", "Via2", "Metal2", "Via1", "Metal1", "Cont"]
METALS = STACK[::2]
MODEL = "OXIDE1"


class AntennaError(Exception):
    """The layout cannot be measured."""


@dataclass(frozen=True)
class Figure:
    gate: int       # nm2 of GatPoly over Activ
    diffusion: int  # nm2 of Activ beside the gates


def layer_region(layout, cell, kit, name):
    number, datatype = kit.layer(name)
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def conductors(layout, cell, kit):
    """Merged shapes of every conductor; Activ is cut by GatPoly into its source and drain regions."""
    shapes = {name: layer_region(layout, cell, kit, f"{name}.drawing") for name in STACK}
    poly = layer_region(layout, cell, kit, "GatPoly.drawing")
    activ = layer_region(layout, cell, kit, "Activ.drawing")
    shapes["GatPoly"] = poly
    shapes["diffusion"] = activ - poly
    return shapes, poly & activ


def links():
    """Pairs of conductors joined where their shapes overlap."""
    pairs = list(zip(STACK, STACK[1:]))
    pairs += [("Cont", "GatPoly"), ("Cont", "diffusion")]
    return pairs + [(b, a) for a, b in pairs]


def net(shapes, metal, label):
    """The shapes of every conductor that the net under a label on `metal` reaches."""
    reached = {name: db.Region() for name in shapes}
    reached[metal] = shapes[metal].interacting(label)
    pairs = links()
    grown = True
    while grown:
        grown = False
        for a, b in pairs:
            found = shapes[b].overlapping(reached[a])
            if found.count() > reached[b].count():
                reached[b] = found
                grown = True
    return reached


def seeds(layout, cell, kit):
    """(pin, metal, label) of each label on a metal's text layer."""
    found = []
    for metal in METALS:
        number, datatype = kit.layer(f"{metal}.text")
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        iterator = cell.begin_shapes_rec(index)
        while not iterator.at_end():
            shape = iterator.shape()
            if shape.is_text():
                text = shape.text.transformed(iterator.trans())
                label = db.Texts()
                label.insert(text)
                found.append((text.string, metal, label))
            iterator.next()
    return found


def figures(layout, cell, kit):
    """{pin: Figure} of every labelled pin of the cell."""
    shapes, channels = conductors(layout, cell, kit)
    result = {}
    for pin, metal, label in seeds(layout, cell, kit):
        if shapes[metal].interacting(label).is_empty():
            raise AntennaError(f"label {pin} of cell {cell.name} is on no {metal}")
        reached = net(shapes, metal, label)
        gate = (reached["GatPoly"] & channels).area()
        diffusion = reached["diffusion"].area()
        previous = result.get(pin)
        if previous and previous != Figure(gate, diffusion):
            raise AntennaError(f"labels {pin} of cell {cell.name} are on shapes that are not joined")
        result[pin] = Figure(gate, diffusion)
    return result


def measure(gds, name, template=None):
    """{pin: Figure} of the cell `name` in the GDS file."""
    t = template or default()
    layout, cell = gds_file.read_cell(gds, name, AntennaError)
    return figures(layout, cell, t.kit)


def um2(area):
    """nm2 as um2, to four decimals as the kit's LEF gives them."""
    value = (Decimal(area) / 1000000).quantize(Decimal("0.0001"), rounding=ROUND_HALF_UP)
    return f"{value.normalize():f}"


def lef_lines(figure):
    """The antenna statements of a signal pin, in the kit's order and indent."""
    lines = []
    if figure.diffusion:
        lines.append(f"    ANTENNADIFFAREA {um2(figure.diffusion)} LAYER Metal1 ;")
    if figure.gate:
        lines += [f"    ANTENNAMODEL {MODEL} ;", f"      ANTENNAGATEAREA {um2(figure.gate)} LAYER Metal1 ;"]
    return lines


@command
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", type=Path, default=ROOT / "build" / "gds")
    args = parser.parse_args(argv)
    cells = cell_table()
    print(f"{'cell':<18} {'pin':<6} {'gate um2':>9} {'diffusion um2':>14}")
    for cell in cells:
        try:
            found = measure(args.gds / f"{cell.name}.gds", cell.name)
        except AntennaError as problem:
            print(f"antenna: {problem}", file=sys.stderr)
            return 1
        for pin in [*cell.inputs, *cell.outputs]:
            figure = found.get(pin, Figure(0, 0))
            print(f"{cell.name:<18} {pin:<6} {um2(figure.gate):>9} {um2(figure.diffusion):>14}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
