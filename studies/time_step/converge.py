"""One cell's tables at one corner under a given step rule, and their distance from a reference run."""

import argparse
import ast
import json
import resource
import sys
from pathlib import Path

from bijou import ROOT
from bijou.cells import cell as table_cell
from bijou.characterise import cells, spice
from bijou.characterise.conditions import SLEWS_NS, corner as spec_corner
from bijou.kit import command

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")
GEAR = ".option method=gear reltol=1e-3 abstol=1e-14 chgtol=1e-16"


def flat(result):
    """{(input, output, sense and side states, table, row, column): figure}, side states included."""
    found = {}
    for timing in result.timings:
        for part in [timing] + timing.parts:
            arc = part.arc
            for name in TABLES:
                for row, entries in enumerate(getattr(part, name)):
                    for column, value in enumerate(entries):
                        found[arc.input, arc.output, f"{arc.sense} {arc.sides}", name, row, column] = value
    return found


def run(args):
    spice.ARC_OPTIONS = args.options + (f" trtol={args.trtol:g}" if args.trtol else "")
    spice.STEPS_PER_EDGE = args.divisor
    spice.LEAST_STEP_NS = args.least
    cell = table_cell(args.cell)
    slews = SLEWS_NS[-1:] if args.last_row else SLEWS_NS
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = cells.characterise(cell, args.netlists / f"{cell.name}.spice", spec_corner(args.corner),
                                args.work / f"{cell.name}_{args.corner}_{args.name}", slews=slews)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
    data = {repr(key): value for key, value in flat(result).items()}
    path = args.out / f"{cell.name}_{args.corner}_{args.name}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"cpu": cpu, "options": spice.ARC_OPTIONS, "divisor": args.divisor, "data": data}))
    print(f"{path} ngspice CPU {cpu:.1f} s")


def score(args):
    """Largest distance of each table kind from the reference: delays and slews against the entry,
    energies against the table's largest entry."""
    def load(path):
        content = json.loads(Path(path).read_text())
        return content["cpu"], {ast.literal_eval(key): value for key, value in content["data"].items()}

    _, reference = load(args.reference)
    print(f"{'run':40s} {'CPU s':>7s}  " + "  ".join(f"{name:>15s}" for name in TABLES))
    for path in args.others:
        cpu, data = load(path)
        missing = reference.keys() - data.keys()
        if missing:
            print(f"score: {path} lacks {len(missing)} entries of the reference", file=sys.stderr)
            return 1
        shares = []
        for name in TABLES:
            keys = [key for key in reference if key[3] == name]
            largest = {}
            for key in keys:
                table = key[:4]
                largest[table] = max(largest.get(table, 0.0), abs(reference[key]))
            if name.endswith("power"):
                share = max(abs(data[key] - reference[key]) / largest[key[:4]] for key in keys)
            else:
                share = max(abs(data[key] - reference[key]) / abs(reference[key]) for key in keys)
            shares.append(f"{100 * share:14.2f}%")
        print(f"{Path(path).stem:40s} {cpu:7.1f}  " + "  ".join(shares))
    return 0


@command
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    runner = commands.add_parser("run")
    runner.add_argument("cell")
    runner.add_argument("corner")
    runner.add_argument("name", help="the run's name in its file name")
    runner.add_argument("--options", default=spice.ARC_OPTIONS, help="the arc decks' .option line (default: the characteriser's)")
    runner.add_argument("--trtol", type=float, help="added to the option line")
    runner.add_argument("--divisor", type=float, default=spice.STEPS_PER_EDGE, help="step cap divisor")
    runner.add_argument("--least", type=float, default=spice.LEAST_STEP_NS, help="least step cap, ns")
    runner.add_argument("--last-row", action="store_true", help="the slowest input slew only")
    runner.add_argument("--netlists", type=Path, default=ROOT / "build" / "extracted")
    runner.add_argument("--work", type=Path, default=ROOT / "build" / "time_step")
    runner.add_argument("--out", type=Path, default=ROOT / "build" / "time_step")
    scorer = commands.add_parser("score")
    scorer.add_argument("reference", type=Path)
    scorer.add_argument("others", type=Path, nargs="+")
    args = parser.parse_args(argv)
    if args.command == "run":
        run(args)
        return 0
    return score(args)


if __name__ == "__main__":
    sys.exit(main())
