"""Characterises the library at its corners and writes lib/bijou_CORNER.lib."""

import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db

from bijou import ROOT
from bijou.cells import CELLS
from bijou.characterise import cells as characterisation
from bijou.characterise import conditions, liberty, logic, spice
from bijou.gds import read_cell
from bijou.template import default


def area(cell, gds_folder):
    """Area of the drawn boundary in um2."""
    t = default()
    layout, top = read_cell(Path(gds_folder) / f"{cell.name}.gds", cell.name, spice.SpiceError)
    boundary = top.shapes(layout.layer(*t.kit.layer("prBoundary.boundary")))
    if boundary.is_empty():
        raise spice.SpiceError(f"{cell.name} has no prBoundary")
    box = db.Region(boundary).bbox()
    return box.width() * box.height() / 1e6


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlists", type=Path, default=ROOT / "build" / "extracted")
    parser.add_argument("--gds", type=Path, default=ROOT / "build" / "gds")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "characterise")
    parser.add_argument("--out", type=Path, default=ROOT / "lib")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once, one thread each")
    parser.add_argument("--corner", action="append", help="a corner of the specification (default: all)")
    parser.add_argument("--report", type=Path, help="append the run count and wall time to this file")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs is a count of one or more")

    start = time.monotonic()
    try:
        corners = [conditions.corner(name) for name in args.corner] if args.corner else conditions.corners()
        work = [(cell, corner) for corner in corners for cell in CELLS if cell.outputs]
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            futures = {(cell.name, corner.name): pool.submit(
                characterisation.characterise, cell, args.netlists / f"{cell.name}.spice", corner,
                args.work / corner.name / cell.name) for cell, corner in work}
            results = {key: future.result() for key, future in futures.items()}
        args.out.mkdir(parents=True, exist_ok=True)
        for corner in corners:
            entries = [(cell, area(cell, args.gds), results.get((cell.name, corner.name))) for cell in CELLS]
            path = args.out / f"bijou_{corner.name}.lib"
            path.write_text(liberty.library(f"bijou_{corner.name}", corner, entries))
            print(path)
    except (spice.SpiceError, conditions.ConditionsError, ValueError) as problem:
        print(f"characterise: {problem}", file=sys.stderr)
        return 1

    runs = sum(result.runs for result in results.values())
    seconds = time.monotonic() - start
    summary = f"{len(work)} cell corners, {runs} ngspice runs, {args.jobs} jobs, {seconds:.1f} s"
    print(summary)
    if args.report:
        with open(args.report, "a") as file:
            file.write(summary + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
