"""Writes build/gds/CELL.gds for every cell of the table, from the PCells."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from bijou import ROOT, FolderError, make_folder
from bijou.cells import cell_table
from bijou.kit import command
from bijou.library import NAME, TECHNOLOGY, library
from bijou.pcell import DBU


class BuildError(Exception):
    """A PCell did not draw its cell."""


def read_cell(gds, name=None, error=RuntimeError):
    """The layout of a built GDS and its cell `name`, or its one top cell where no name is given;
    `error` is raised with the problem."""
    gds = Path(gds)
    if not gds.is_file():
        raise error(f"GDS {gds} is missing")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as problem:
        raise error(f"GDS {gds} cannot be read: {problem}") from None
    if name is None:
        tops = [cell.name for cell in layout.top_cells()]
        if len(tops) != 1:
            raise error(f"GDS {gds} has {len(tops)} top cells ({', '.join(tops) or 'none'}); name one with --cell")
        name = tops[0]
    if not layout.has_cell(name):
        raise error(f"GDS {gds} has no cell {name}")

    # KLayout reads a reference to a structure that the file lacks as an empty ghost cell
    top = layout.cell(name)
    for index in [top.cell_index(), *top.called_cells()]:
        if layout.cell(index).is_ghost_cell():
            raise error(f"GDS {gds} references cell {layout.cell(index).name}, which it does not define")

    if abs(layout.dbu - DBU) > 1e-12:
        raise error(f"GDS {gds} has a database unit of {layout.dbu} um, not {DBU}")
    return layout, top


def build(cell, layout=None):
    """A static, flat copy of the cell's PCell variant, named as the cell."""
    library()
    layout = layout or db.Layout()
    layout.dbu = DBU
    layout.technology_name = TECHNOLOGY
    variant = layout.create_cell(cell.pcell, NAME, cell.parameters)
    if variant is None:
        raise BuildError(f"{cell.name}: PCell {cell.pcell} is not in the library {NAME}")

    # KLayout catches an exception raised in a PCell's produce and leaves its message as a text
    # on the error layer, so the build looks there rather than trusting the empty cell.
    errors = [shape.text_string for shape in variant.shapes(layout.error_layer()).each() if shape.is_text()]
    if errors:
        raise BuildError(f"{cell.name}: {errors[0].splitlines()[0]}")
    top = layout.create_cell(f"{cell.name}_static")
    top.copy_tree(variant)
    for index in [c.cell_index() for c in layout.each_cell() if c.cell_index() != top.cell_index()]:
        if layout.is_valid_cell_index(index):
            layout.delete_cell(index)
    top.name = cell.name
    return layout, top


def write(cell, folder):
    """Writes the cell's GDS; a cell that cannot be drawn leaves no GDS, not even an old one."""
    path = Path(folder) / f"{cell.name}.gds"
    try:
        layout, top = build(cell)
    except BuildError:
        path.unlink(missing_ok=True)
        raise
    path.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(str(path), options)
    return path


@command
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "gds")
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)
    chosen = [cell for cell in cell_table() if not args.cells or cell.name in args.cells]
    missing = set(args.cells) - {cell.name for cell in chosen}
    if missing:
        parser.error(f"unknown cells: {' '.join(sorted(missing))}")
    try:
        make_folder(args.out)
    except FolderError as problem:
        print(f"gds: {problem}", file=sys.stderr)
        return 1

    # the cells that cannot be drawn last, so that the last line names one and its cause
    failed = []
    for cell in chosen:
        try:
            print(write(cell, args.out))
        except BuildError as problem:
            failed.append(problem)
    if len(failed) > 1:
        print(f"gds: {len(failed)} of {len(chosen)} cells could not be drawn", file=sys.stderr)
    for problem in failed:
        print(f"gds: {problem}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
