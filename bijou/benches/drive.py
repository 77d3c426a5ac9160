"""Output resistance of a bijou cell against its kit cell, both extracted and simulated side by side."""

import argparse
import os
import sys
from pathlib import Path

from bijou import ROOT, FolderError, check_folder
from bijou.characterise import spice
from bijou.characterise.conditions import ConditionsError, Corner, corner as spec_corner
from bijou.kit import command
from bijou.kit_compare import EDGES, EXTRACTED, CompareError, kit_liberty, pair, published, shown, side_by_side


class BenchError(Exception):
    """The bench is run without what it needs."""


def figures(ours_worst, kit_worst, liberty_worst):
    """The printed figures, by name."""
    result = {}
    for edge in EDGES:
        result[f"{edge}_over_kit"] = ours_worst[edge].resistance / kit_worst[edge].resistance
    for edge in EDGES:
        result[f"{edge}_kohm"] = ours_worst[edge].resistance
        result[f"kit_{edge}_kohm"] = kit_worst[edge].resistance
        result[f"kit_liberty_{edge}_kohm"] = liberty_worst[edge].resistance
    return result


# signoff or stand-alone
def from_environment(environment):
    """The corner and its header file of a signoff run."""
    names = ["SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER"]
    missing = [name for name in names if not environment.get(name)]
    if missing:
        raise BenchError(f"signoff run without {', '.join(missing)}")
    try:
        vdd, temp = float(environment["SIGNOFF_VDD"]), float(environment["SIGNOFF_TEMP"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD {environment['SIGNOFF_VDD']!r} or SIGNOFF_TEMP "
                         f"{environment['SIGNOFF_TEMP']!r} is not a number") from None
    corner = Corner(environment["SIGNOFF_CORNER"], environment["SIGNOFF_PROCESS"], vdd, temp)
    return corner, Path(environment["SIGNOFF_HEADER"])


@command
def main(argv=None, environment=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cell")
    parser.add_argument("--corner", help="a corner of the specification, where $SIGNOFF_CORNER is not set")
    parser.add_argument("--netlist", type=Path, help="default: $SIGNOFF_NETLIST, else build/extracted/CELL.spice")
    parser.add_argument("--kit-netlists", type=Path, default=EXTRACTED, help="folder of the kit cells' netlists")
    parser.add_argument("--kit-liberty", type=Path, help="default: the kit's Liberty of the corner")
    parser.add_argument("--folder", type=Path, help="default: $SIGNOFF_DIR, else build/drive/CELL/CORNER")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once")
    args = parser.parse_args(argv)
    environment = os.environ if environment is None else environment

    try:
        spice.set_jobs(args.jobs)
        if environment.get("SIGNOFF_CORNER"):
            corner, header = from_environment(environment)
            if args.corner and args.corner != corner.name:
                raise BenchError(f"--corner {args.corner} and SIGNOFF_CORNER {corner.name} differ")
            netlist = args.netlist or environment.get("SIGNOFF_NETLIST")
            folder = args.folder or environment.get("SIGNOFF_DIR")
            if not netlist or not folder:
                raise BenchError("signoff run without SIGNOFF_NETLIST or SIGNOFF_DIR")
        else:
            if not args.corner:
                raise BenchError("no corner: give --corner or set SIGNOFF_CORNER")
            corner, header = spec_corner(args.corner), None
            netlist = args.netlist or EXTRACTED / f"{args.cell}.spice"
            folder = args.folder or ROOT / "build" / "drive" / args.cell / corner.name
        check_folder(folder)

        found = pair(args.cell, netlist, args.kit_netlists)
        liberty = args.kit_liberty or kit_liberty(corner.name)
        liberty_worst = published(found, liberty)
        ours_worst, kit_worst = side_by_side(found, corner, folder, header)
    except (BenchError, CompareError, ConditionsError, FolderError, ValueError) as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1

    for edge in EDGES:
        print(f"note: worst {edge} arc {ours_worst[edge].arc} of {found.name}, {kit_worst[edge].arc} of "
              f"{found.twin}, {liberty_worst[edge].arc} in {shown(liberty)}", file=sys.stderr)
    for name, value in figures(ours_worst, kit_worst, liberty_worst).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
