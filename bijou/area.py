"""Compares the area and drive of every cell with the nearest sg13g2_stdcell cell and writes reports/area.txt."""

import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from decimal import Decimal, InvalidOperation
from pathlib import Path

from bijou import ROOT, FolderError, make_folder, write_file
from bijou.cells import cell as table_cell, cell_table
from bijou.characterise import spice
from bijou.characterise.conditions import SLEWS_NS, ConditionsError, corner as spec_corner
from bijou.kit import command, kit_root
from bijou.kit_compare import (COMBINED, EDGES, FANOUT, FAR_LOAD, FAR_PF, NEAR_LOAD, NEAR_PF, OURS, SLEW, SLEW_NS,
                               TYPICAL, CompareError, check_arcs, kit_liberty, library_arcs, library_cell, loads_of,
                               no_twin, pair, read_drive, read_library, resistance, shown, side_by_side, twin_of,
                               worst)

KIT_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
REPORT = ROOT / "reports" / "area.txt"
WORK = ROOT / "build" / "drive" / "area"

# equal drive: an output resistance at most this many times the kit cell's
BOUND = 1.10

# the inverters whose FO4 delays stand side by side, and the checks of our inverter's edges
INVERTER = "bijou_inv_1"
KIT_INVERTER = "sg13g2_inv_1"
EDGE_TIME = math.log(4)      # 20 to 80% of an RC edge, in time constants
EDGE_FACTOR = 1.5


class AreaError(Exception):
    """A LEF or Liberty cannot give a figure of the comparison."""


@dataclass(frozen=True)
class Size:
    cell: str
    width: Decimal     # um
    height: Decimal    # um

    @property
    def area(self):
        return self.width * self.height


@dataclass(frozen=True)
class Row:
    cell: str
    size: Size
    twin: str          # None where the kit has no such cell
    twin_size: Size
    drive: dict        # edge: Worst; empty for a cell without an arc
    twin_drive: dict
    judged: bool = True    # False where the specification sets no goal against the kit cells


@dataclass(frozen=True)
class Simulated:
    cell: str
    twin: str
    drive: dict        # edge: Worst, simulated by bijou/kit_compare.py
    twin_drive: dict


# LEF

def read_lef(path):
    path = Path(path)
    if not path.is_file():
        raise AreaError(f"LEF {path} is missing")
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as problem:
        raise AreaError(f"LEF {path} cannot be read: {problem}") from None


def dimension(word, where):
    try:
        value = Decimal(word)
    except InvalidOperation:
        raise AreaError(f"{where} is {word!r}, not a number") from None
    if not value.is_finite() or value <= 0:
        raise AreaError(f"{where} is {word}, not a positive size")
    return value


def macro_size(text, name, path):
    """Width and height of one MACRO of a LEF, from its SIZE statement."""
    blocks = re.findall(rf"^\s*MACRO\s+{re.escape(name)}\s*$(.*?)^\s*END\s+{re.escape(name)}\s*$", text, re.S | re.M)
    if len(blocks) != 1:
        raise AreaError(f"LEF {path} has {len(blocks)} complete MACRO {name}, not one")
    if re.search(r"^\s*MACRO\s", blocks[0], re.M):
        raise AreaError(f"LEF {path}: MACRO {name} holds another MACRO")
    statements = re.findall(r"^\s*SIZE\b(.*)$", blocks[0], re.M)
    if len(statements) != 1:
        raise AreaError(f"LEF {path}: MACRO {name} has {len(statements)} SIZE statements, not one")
    words = re.fullmatch(r"\s+(\S+)\s+BY\s+(\S+)\s*;\s*", statements[0])
    if not words:
        raise AreaError(f"LEF {path}: MACRO {name} has SIZE{statements[0]}, not SIZE width BY height ;")
    where = f"LEF {path} MACRO {name} SIZE"
    return Size(name, dimension(words.group(1), f"{where} width"), dimension(words.group(2), f"{where} height"))


def our_lef(entry, folder=None):
    return (Path(folder) / f"{entry.name}.lef") if folder else entry.view("lef")


# comparison

def compare(entry, ours, kit, lef_text, kit_lef_text, paths):
    """One row of the report. paths: ours, kit, lef, kit_lef, for the messages."""
    size = macro_size(lef_text, entry.name, paths["lef"])
    found = library_cell(ours, entry.name, paths["ours"])
    our_arcs = library_arcs(found, paths["ours"])
    check_arcs(entry, our_arcs, paths["ours"])
    twin = twin_of(entry.name)
    judged = True
    if entry.name in COMBINED:
        parts = COMBINED[entry.name]
        sizes = [macro_size(kit_lef_text, part, paths["kit_lef"]) for part in parts]
        if len({part.height for part in sizes}) != 1:
            raise AreaError(f"LEF {paths['kit_lef']}: {' and '.join(parts)} differ in height")
        twin = " + ".join(parts)
        twin_size = Size(twin, sum(part.width for part in sizes), sizes[0].height)
        twin_found = library_cell(kit, parts[-1], paths["kit"])
        judged = False
    elif twin is None:
        return Row(entry.name, size, None, None, worst(our_arcs, *loads_of(entry.drive)), {})
    else:
        twin_size = macro_size(kit_lef_text, twin, paths["kit_lef"])
        twin_found = library_cell(kit, twin, paths["kit"])
    twin_drive = {}
    if our_arcs:
        twin_arcs = library_arcs(twin_found, paths["kit"])
        if not twin_arcs:
            raise AreaError(f"Liberty {paths['kit']}: {twin} has no arc to compare with {entry.name}'s")
        twin_drive = worst(twin_arcs, *loads_of(entry.drive))
    return Row(entry.name, size, twin, twin_size, worst(our_arcs, *loads_of(entry.drive)), twin_drive, judged)


def misses(row):
    """Each way in which a cell misses its kit cell's area or drive."""
    found = []
    if row.twin is None or not row.judged:
        return found
    if row.size.area > row.twin_size.area:
        found.append(f"{row.cell}: area {row.size.area} um2 is above {row.twin}'s {row.twin_size.area} um2")
    for edge in EDGES:
        if edge in row.drive and edge in row.twin_drive:
            ours, kit = row.drive[edge].resistance, row.twin_drive[edge].resistance
            if ours > BOUND * kit:
                found.append(f"{row.cell}: {edge} output resistance {ours:.3f} kohm ({row.drive[edge].arc}) is "
                             f"{ours / kit:.3f} times {row.twin}'s {kit:.3f} kohm ({row.twin_drive[edge].arc}), "
                             f"above {BOUND:.2f}")
    return found


def simulated_misses(found):
    """Each edge on which a cell's simulated output resistance misses its kit cell's."""
    result = []
    for edge in EDGES:
        ours, kit = found.drive[edge], found.twin_drive[edge]
        if ours.resistance > BOUND * kit.resistance:
            result.append(f"{found.cell}: simulated {edge} output resistance {ours.resistance:.3f} kohm ({ours.arc}) "
                          f"is {ours.resistance / kit.resistance:.3f} times {found.twin}'s {kit.resistance:.3f} kohm "
                          f"({kit.arc}), above {BOUND:.2f}")
    return result


def every_miss(rows, simulated=None):
    found = [miss for row in rows for miss in misses(row)]
    return found + [miss for item in simulated or [] for miss in simulated_misses(item)]


def figure(worst):
    return f"{worst.resistance:7.3f}{'*' if worst.interpolated else ' '}"


# the inverters
def fo4(drive):
    """FO4 load and delays of a one-input cell, by row name."""
    load = FANOUT * drive.capacitance
    rise = drive.tables["cell_rise"].at(SLEW_NS, load)
    fall = drive.tables["cell_fall"].at(SLEW_NS, load)
    return {"input capacitance (pF)": drive.capacitance,
            "FO4 load (pF)": load,
            "FO4 delay, rise (ns)": rise,
            "FO4 delay, fall (ns)": fall,
            "FO4 delay, mean (ns)": (rise + fall) / 2,
            "FO4 delay, worse (ns)": max(rise, fall)}


def transition_check(drive):
    """Output transition at max_capacitance at the fastest and the slowest slew: (slew, rise, fall, worse, passed)."""
    rows = []
    for slew in (SLEWS_NS[0], SLEWS_NS[-1]):
        rise = drive.tables["rise_transition"].at(slew, drive.max_capacitance)
        fall = drive.tables["fall_transition"].at(slew, drive.max_capacitance)
        worse = max(rise, fall)
        rows.append((slew, rise, fall, worse, worse < drive.max_transition))
    return rows


def edge_check(drive):
    """Table transition at max_capacitance and the middle slew against ln(4) R C: (edge, table, estimate, ratio, passed)."""
    rows = []
    for edge in EDGES:
        table = drive.tables[f"{edge}_transition"].at(SLEW_NS, drive.max_capacitance)
        estimate = EDGE_TIME * resistance(drive.tables[f"cell_{edge}"]) * drive.max_capacitance
        if estimate <= 0:
            raise AreaError(f"{drive.cell} has no positive output resistance on {edge}")
        ratio = table / estimate
        rows.append((edge, table, estimate, ratio, 1 / EDGE_FACTOR <= ratio <= EDGE_FACTOR))
    return rows


def failed_checks(drive):
    """Each check of the cell's own edges that fails."""
    found = [f"{drive.cell}: output transition {worse:.4f} ns at max_capacitance and the slew {slew:g} ns is not "
             f"below max_transition {drive.max_transition:g} ns"
             for slew, _, _, worse, passed in transition_check(drive) if not passed]
    return found + [f"{drive.cell}: {edge} output transition at max_capacitance is {ratio:.3f} times ln(4) R C, "
                    f"beyond a factor {EDGE_FACTOR:g}" for edge, _, _, ratio, passed in edge_check(drive) if not passed]


def inverter_table(ours, kit):
    """Lines of the FO4 table and of the checks of our inverter's edges."""
    ours_figures, kit_figures = fo4(ours), fo4(kit)
    lines = [f"FO4 delay of {ours.cell} and {kit.cell}, each from its own typical Liberty at the input slew",
             f"{SLEW_NS:g} ns. The FO4 load is {FANOUT} times the capacitance of the cell's input pin, and the delay is",
             "read from cell_rise and cell_fall at that load, linear in load between the two table loads around",
             "it. Worse is the greater of rise and fall.", ""]
    width = max(len(name) for name in ours_figures)
    lines.append(f"{'':{width}}  {ours.cell:>12}  {kit.cell:>12}  {'ours/kit':>8}")
    for name, value in ours_figures.items():
        digits = 6 if "(pF)" in name else 4
        lines.append(f"{name:{width}}  {value:12.{digits}f}  {kit_figures[name]:12.{digits}f}"
                     f"  {value / kit_figures[name]:8.3f}")

    lines += ["", f"Output transition of {ours.cell} at max_capacitance {ours.max_capacitance:g} pF, which must stay "
              f"below max_transition {ours.max_transition:g} ns.", "",
              f"{'slew (ns)':>10}  {'rise (ns)':>10}  {'fall (ns)':>10}  {'worse (ns)':>10}  check"]
    for slew, rise, fall, worse, passed in transition_check(ours):
        lines.append(f"{slew:10g}  {rise:10.4f}  {fall:10.4f}  {worse:10.4f}  {'pass' if passed else 'FAIL'}")

    lines += ["", f"Output transition of {ours.cell} at max_capacitance and the slew {SLEW_NS:g} ns against an RC",
              f"edge, whose 20 to 80% time is ln(4) R C = {EDGE_TIME:.3f} R C with R the output resistance of the",
              f"first drive table. They must agree within a factor {EDGE_FACTOR:g}.", "",
              f"{'edge':>4}  {'table (ns)':>10}  {'RC (ns)':>10}  {'table/RC':>8}  check"]
    for edge, table, estimate, ratio, passed in edge_check(ours):
        lines.append(f"{edge:>4}  {table:10.4f}  {estimate:10.4f}  {ratio:8.3f}  {'pass' if passed else 'FAIL'}")
    return lines


def report(rows, sources, inverters, simulated=None):
    """The report text. sources: what the first line names, in order; inverters: our and the kit's
    inverter as Drive; simulated: [Simulated], or None."""
    lines = [f"Generated by bijou/area.py from {', '.join(sources[:-1])} and {sources[-1]}; do not edit.", "",
             "Area is the width times the height of the SIZE of each cell's LEF macro, ours and the kit's.",
             f"The output resistance is the slope of the delay against load at the input slew {SLEW_NS:g} ns",
             f"(index {SLEW}), between the loads of index {NEAR_LOAD} and {FAR_LOAD} of the cell's own load axis",
             f"({NEAR_PF:g} and {FAR_PF:g} pF at drive 1, scaled by the drive beyond), in ns/pF = kohm. Where a cell has",
             "several arcs, the worst one (the greatest resistance) is given for each edge.",
             "",
             "The first drive table reads both resistances from Liberty: ours from our typical Liberty, and the",
             "kit cell's from the kit's published typical Liberty. Where a kit table's load axis does not hold",
             "the two loads, its entries are taken linear in load between the table loads around them, and the",
             "figure is marked *. The kit's published Liberty is slower than ngspice on the kit's own extracted",
             "cells (the last column of the second table), so the ratio of the first table favours our cells.",
             "",
             "The second drive table simulates our cell and the kit cell side by side, as the drive_CELL benches",
             f"of the sign-off do: both extracted by signoff extract, both in ngspice at {TYPICAL} with the same",
             "straight input ramp, slew and loads, worst over arcs and side states (bijou/kit_compare.py).",
             "",
             "A miss is an area above the kit cell's, or an output resistance in either drive table more than",
             f"{BOUND:.2f} times the kit cell's. A failed check of {INVERTER}'s own edges, at the end, fails the",
             "report.",
             ""]
    for cell, parts in COMBINED.items():
        lines += [f"The kit has no single cell for {cell}. It stands beside {' and '.join(parts)}, which together",
                  f"make its function: their areas added, and the drive of {parts[-1]}'s output. The specification",
                  "sets no goal for it, so its figures are listed and never a miss.", ""]

    cell_width = max([len("cell")] + [len(row.cell) for row in rows])
    twin_width = max([len("kit cell")] + [len(row.twin or "none") for row in rows])
    lines.append(f"{'cell':{cell_width}}  {'width':>6}  {'height':>6}  {'area':>8}  {'kit cell':{twin_width}}"
                 f"  {'area':>8}  {'ours/kit':>8}")
    for row in rows:
        start = f"{row.cell:{cell_width}}  {row.size.width:>6}  {row.size.height:>6}  {row.size.area:>8}  "
        if row.twin is None:
            lines.append(f"{start}{no_twin(row.cell)}")
        else:
            ratio = row.size.area / row.twin_size.area
            lines.append(f"{start}{row.twin:{twin_width}}  {row.twin_size.area:>8}  {ratio:8.3f}")
    lines += ["", "Widths and heights in um, areas in um2.", ""]

    arc_width = max([len("arc")] + [len(worst.arc) for row in rows for worst in row.drive.values()])
    twin_arc_width = max([len("arc")] + [len(worst.arc) for row in rows for worst in row.twin_drive.values()])
    lines.append(f"{'cell':{cell_width}}  {'edge':4}  {'arc':{arc_width}}  {'kohm':>7}   {'kit cell':{twin_width}}"
                 f"  {'arc':{twin_arc_width}}  {'kohm':>7}   {'ours/kit':>8}")
    for row in rows:
        if not row.drive:
            lines.append(f"{row.cell:{cell_width}}  no arc")
            continue
        for edge in EDGES:
            ours = row.drive[edge]
            start = f"{row.cell:{cell_width}}  {edge:4}  {ours.arc:{arc_width}}  {figure(ours)}  "
            if row.twin is None:
                lines.append(f"{start}none")
                continue
            kit = row.twin_drive[edge]
            lines.append(f"{start}{row.twin:{twin_width}}  {kit.arc:{twin_arc_width}}  {figure(kit)}"
                         f"  {ours.resistance / kit.resistance:8.3f}")

    lines += [""] + simulated_table(rows, simulated, cell_width, twin_width)
    lines += [""] + inverter_table(*inverters)

    found = every_miss(rows, simulated)
    lines += ["", f"Misses: {len(found)}" if found else "Misses: none"]
    lines += [f"  {miss}" for miss in found]
    lines.append("")
    return "\n".join(lines)


def simulated_table(rows, simulated, cell_width, twin_width):
    """Lines of the second drive table: simulated resistances, and the kit's Liberty over its simulation."""
    if simulated is None:
        return ["Side by side simulation: not run for this report (bijou/area.py --extracted FOLDER runs it)."]
    published = {row.cell: row.twin_drive for row in rows}
    arc_width = max([len("arc")] + [len(worst.arc) for item in simulated for worst in item.drive.values()])
    twin_arc_width = max([len("arc")] + [len(worst.arc) for item in simulated for worst in item.twin_drive.values()])
    lines = [f"Simulated side by side at {TYPICAL}:", "",
             f"{'cell':{cell_width}}  {'edge':4}  {'arc':{arc_width}}  {'kohm':>7}  {'kit cell':{twin_width}}"
             f"  {'arc':{twin_arc_width}}  {'kohm':>7}  {'ours/kit':>8}  {'kit Liberty/simulated':>21}"]
    for item in simulated:
        for edge in EDGES:
            ours, kit = item.drive[edge], item.twin_drive[edge]
            if item.cell not in published or edge not in published[item.cell]:
                raise AreaError(f"{item.cell} was simulated but has no {edge} row from the Liberty files")
            bias = published[item.cell][edge].resistance / kit.resistance
            lines.append(f"{item.cell:{cell_width}}  {edge:4}  {ours.arc:{arc_width}}  {ours.resistance:7.3f}"
                         f"  {item.twin:{twin_width}}  {kit.arc:{twin_arc_width}}  {kit.resistance:7.3f}"
                         f"  {ours.resistance / kit.resistance:8.3f}  {bias:21.3f}")
    return lines


def simulate(entries, extracted, folder, jobs=1):
    """[Simulated] of every cell with arcs and a kit cell, on the netlists in the extracted folder."""
    try:
        corner = spec_corner(TYPICAL)
        spice.set_jobs(jobs)
    except (ConditionsError, ValueError) as problem:
        raise AreaError(str(problem)) from None
    chosen = [entry for entry in entries if entry.inputs and entry.outputs and twin_of(entry.name)]

    def one(entry):
        found = pair(entry.name, Path(extracted) / f"{entry.name}.spice", extracted)
        ours, kit = side_by_side(found, corner, Path(folder) / entry.name)
        return Simulated(entry.name, found.twin, ours, kit)

    with ThreadPoolExecutor(max_workers=max(1, len(chosen))) as pool:
        return list(pool.map(one, chosen))


def rows(entries, ours_path, kit_path, lef_folder, kit_lef_path):
    """The rows of the cells, and our and the kit's inverter."""
    ours, kit = read_library(ours_path), read_library(kit_path)
    kit_lef_text = read_lef(kit_lef_path)
    found = []
    for entry in entries:
        lef = our_lef(entry, lef_folder)
        paths = {"ours": ours_path, "kit": kit_path, "lef": lef, "kit_lef": kit_lef_path}
        found.append(compare(entry, ours, kit, read_lef(lef), kit_lef_text, paths))
    return found, (read_drive(ours, INVERTER, ours_path), read_drive(kit, KIT_INVERTER, kit_path))


@command
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ours", type=Path, default=OURS, help="our typical Liberty")
    parser.add_argument("--kit", type=Path, help="the kit's typical Liberty (default: under PDK_ROOT)")
    parser.add_argument("--lef", type=Path, help="one folder of our LEF files, in place of cells/FUNCTION/")
    parser.add_argument("--kit-lef", type=Path, help="the kit's cell LEF (default: under PDK_ROOT)")
    parser.add_argument("--out", type=Path, default=REPORT)
    parser.add_argument("--extracted", type=Path,
                        help="folder of our and the kit's extracted netlists, to simulate the cells side by side")
    parser.add_argument("--work", type=Path, default=WORK, help="folder of the side by side runs")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once")
    parser.add_argument("cells", nargs="*", help="cells of the table (default: every one)")
    args = parser.parse_args(argv)
    try:
        entries = [table_cell(name) for name in args.cells] if args.cells else cell_table()
    except KeyError as problem:
        parser.error(str(problem))
    if args.jobs < 1:
        print(f"area: --jobs {args.jobs}: the job count is one or more", file=sys.stderr)
        return 1
    try:
        make_folder(args.out.parent)
        if args.extracted:
            make_folder(args.work)
    except FolderError as problem:
        print(f"area: {problem}", file=sys.stderr)
        return 1
    try:
        kit_path = args.kit or kit_liberty()
        kit_lef_path = args.kit_lef or kit_root() / KIT_LEF
        found, inverters = rows(entries, args.ours, kit_path, args.lef, kit_lef_path)
        simulated = simulate(entries, args.extracted, args.work, args.jobs) if args.extracted else None
        lef_files = shown(args.lef) + "/bijou_*.lef" if args.lef else "cells/*/bijou_*.lef"
        sources = [shown(args.ours), lef_files, shown(kit_path), shown(kit_lef_path)]
        if args.extracted:
            sources.append(shown(args.extracted) + "/*.spice")
        text = report(found, sources, inverters, simulated)
        failed = failed_checks(inverters[0])
    except (AreaError, CompareError) as problem:
        print(f"area: {problem}", file=sys.stderr)
        return 1
    try:
        write_file(args.out, text)
    except FolderError as problem:
        print(f"area: {problem}", file=sys.stderr)
        return 1
    print(args.out)
    missed = every_miss(found, simulated)
    for miss in missed:
        print(f"miss: {miss}")
    if failed:
        more = f" and {len(failed) - 1} more" if len(failed) > 1 else ""
        print(f"area: {failed[0]}{more}; see {args.out}", file=sys.stderr)
        return 1
    return 2 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
