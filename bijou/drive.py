"""Compares the drive of bijou_inv_1 with the kit's sg13g2_inv_1 and writes reports/drive.txt."""

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

from bijou import ROOT
from bijou.characterise.conditions import LOADS_PF, SLEWS_NS, check_axis
from bijou.kit import KitError, kit_root

OURS = ROOT / "lib" / "bijou_typ_1p20V_25C.lib"
KIT_LIBERTY = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
REPORT = ROOT / "reports" / "drive.txt"
OUR_CELL = "bijou_inv_1"
KIT_CELL = "sg13g2_inv_1"

# table points of the comparison, as indices into the axes
SLEW = 3
NEAR_LOAD = 2
FAR_LOAD = 5

FANOUT = 4
EDGE = math.log(4)      # 20 to 80% of an RC edge, in time constants
EDGE_FACTOR = 1.5
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


class DriveError(Exception):
    """A Liberty cannot give a figure of the comparison."""


@dataclass
class Drive:
    cell: str
    capacitance: float        # input pin, pF
    max_capacitance: float    # output pin, pF
    max_transition: float     # output pin, ns
    tables: dict              # name: rows by slew of entries by load, ns


def read_library(path):
    path = Path(path)
    if not path.is_file():
        raise DriveError(f"Liberty {path} is missing")
    try:
        return parse_liberty(path.read_text())
    except Exception as problem:
        raise DriveError(f"Liberty {path} cannot be read: {problem}") from None


def name_of(value):
    return str(value).strip().strip('"')


def number(value, where):
    if isinstance(value, bool):
        raise DriveError(f"{where} is not a number")
    try:
        result = float(value)
    except (TypeError, ValueError):
        raise DriveError(f"{where} is {value!r}, not a number") from None
    if not math.isfinite(result):
        raise DriveError(f"{where} is not finite")
    return result


def one(groups, what):
    if len(groups) != 1:
        raise DriveError(f"{what}: {len(groups)} found, not one")
    return groups[0]


def attribute(group, name, where):
    """One attribute of a Liberty group, or None.

    liberty-parser's own lookup stops on an assertion when the attribute is repeated.
    """
    values = group.get_attributes(name)
    if len(values) > 1:
        raise DriveError(f"{where} has {len(values)} {name} attributes, not one")
    return values[0] if values else None


def array(table, key, where):
    """Rows of figures of a Liberty array.

    The rows are split here because liberty-parser's get_array reads an empty figure as -1.
    """
    rows = attribute(table, key, where)
    if not isinstance(rows, list) or not rows:
        raise DriveError(f"{where} has no {key}")
    text = [str(getattr(row, "value", row)).replace("\\\n", "") for row in rows]
    return [[number(word, f"{where} {key}") for word in row.split(",")] for row in text]


def read_grid(timing, name, where):
    """A delay or transition table on its own axes: input slews, loads, and rows by slew of entries by load."""
    table = one(timing.get_groups(name), f"{where} {name}")
    slews, loads = array(table, "index_1", f"{where} {name}"), array(table, "index_2", f"{where} {name}")
    values = array(table, "values", f"{where} {name}")
    if len(slews) != 1 or len(loads) != 1:
        raise DriveError(f"{where} {name} has an axis of more than one row")
    slews, loads = slews[0], loads[0]
    if any(low >= high for axis in (slews, loads) for low, high in zip(axis, axis[1:])):
        raise DriveError(f"{where} {name} has an axis that does not rise")
    if len(values) != len(slews) or any(len(row) != len(loads) for row in values):
        raise DriveError(f"{where} {name} is not {len(slews)} by {len(loads)}")
    return slews, loads, values


def read_table(timing, name, where):
    """A delay or transition table on the library's own axes."""
    slews, loads, values = read_grid(timing, name, where)
    if [round(value, 6) for value in slews] != list(SLEWS_NS) or [round(value, 6) for value in loads] != list(LOADS_PF):
        raise DriveError(f"{where} {name} has other axes than the library's")
    return values


def limit(library, pin, name, where):
    """A pin's limit, or the library's default for it."""
    value = pin[name]
    if value is None:
        value = library[f"default_{name}"]
    if value is None:
        raise DriveError(f"{where} has no {name} and the library no default_{name}")
    return number(value, f"{where} {name}")


def read_cell(library, cell, path):
    """Input capacitance, output limits and timing tables of a one-input, one-output cell."""
    where = f"{path} cell {cell}"
    found = one([group for group in library.get_groups("cell") if group.args and name_of(group.args[0]) == cell], where)
    pins = {"input": [], "output": []}
    for pin in found.get_groups("pin"):
        direction = name_of(pin["direction"])
        if direction in pins:
            pins[direction].append(pin)
    source = one(pins["input"], f"{where} input pins")
    sink = one(pins["output"], f"{where} output pins")
    source_name, sink_name = name_of(source.args[0]), name_of(sink.args[0])
    timing = one([group for group in sink.get_groups("timing") if name_of(group["related_pin"]) == source_name],
                 f"{where} timing of {source_name} to {sink_name}")
    capacitance = number(source["capacitance"], f"{where} pin {source_name} capacitance")
    if capacitance <= 0:
        raise DriveError(f"{where} pin {source_name} capacitance is {capacitance}")
    return Drive(cell, capacitance,
                 limit(library, sink, "max_capacitance", f"{where} pin {sink_name}"),
                 limit(library, sink, "max_transition", f"{where} pin {sink_name}"),
                 {name: read_table(timing, name, f"{where} pin {sink_name}") for name in TABLES})


def at_load(table, row, load):
    """An entry of a table at one slew, linear in load between the two table loads around it."""
    try:
        check_axis("load", LOADS_PF, load)
    except ValueError as problem:
        raise DriveError(str(problem)) from None
    upper = next(index for index, value in enumerate(LOADS_PF) if value >= load)
    if LOADS_PF[upper] == load:
        return table[row][upper]
    lower = upper - 1
    share = (load - LOADS_PF[lower]) / (LOADS_PF[upper] - LOADS_PF[lower])
    return table[row][lower] + share * (table[row][upper] - table[row][lower])


def resistance(table, row=SLEW, near=NEAR_LOAD, far=FAR_LOAD):
    """Slope of a delay table against load at one slew, in ns/pF = kohm."""
    return (table[row][far] - table[row][near]) / (LOADS_PF[far] - LOADS_PF[near])


def figures(drive):
    """The compared figures of one cell, by row name."""
    rise, fall = resistance(drive.tables["cell_rise"]), resistance(drive.tables["cell_fall"])
    load = FANOUT * drive.capacitance
    fo4_rise, fo4_fall = at_load(drive.tables["cell_rise"], SLEW, load), at_load(drive.tables["cell_fall"], SLEW, load)
    return {"input capacitance (pF)": drive.capacitance,
            "output resistance, rise (kohm)": rise,
            "output resistance, fall (kohm)": fall,
            "output resistance, worse (kohm)": max(rise, fall),
            "FO4 load (pF)": load,
            "FO4 delay, rise (ns)": fo4_rise,
            "FO4 delay, fall (ns)": fo4_fall,
            "FO4 delay, mean (ns)": (fo4_rise + fo4_fall) / 2,
            "FO4 delay, worse (ns)": max(fo4_rise, fo4_fall)}


def transition_check(drive):
    """Output transition at max_capacitance at the fastest and the slowest slew: (slew, rise, fall, worse, passed)."""
    rows = []
    for row in (0, len(SLEWS_NS) - 1):
        rise = at_load(drive.tables["rise_transition"], row, drive.max_capacitance)
        fall = at_load(drive.tables["fall_transition"], row, drive.max_capacitance)
        worse = max(rise, fall)
        rows.append((SLEWS_NS[row], rise, fall, worse, worse < drive.max_transition))
    return rows


def edge_check(drive):
    """Table transition at max_capacitance and the middle slew against ln(4) R C: (edge, table, estimate, ratio, passed)."""
    rows = []
    for edge in ("rise", "fall"):
        table = at_load(drive.tables[f"{edge}_transition"], SLEW, drive.max_capacitance)
        estimate = EDGE * resistance(drive.tables[f"cell_{edge}"]) * drive.max_capacitance
        if estimate <= 0:
            raise DriveError(f"{drive.cell} has no positive output resistance on {edge}")
        ratio = table / estimate
        rows.append((edge, table, estimate, ratio, 1 / EDGE_FACTOR <= ratio <= EDGE_FACTOR))
    return rows


def shown(path):
    """A path as the report names it: under the project, under PDK_ROOT, or whole."""
    path = Path(path).resolve()
    if path.is_relative_to(ROOT):
        return str(path.relative_to(ROOT))
    kits = os.environ.get("PDK_ROOT")
    if kits and path.is_relative_to(Path(kits).resolve()):
        return f"$PDK_ROOT/{path.relative_to(Path(kits).resolve())}"
    return str(path)


def report(ours, kit, ours_path, kit_path):
    """The report text, and whether every check passed."""
    ours_figures, kit_figures = figures(ours), figures(kit)
    slew, near, far = SLEWS_NS[SLEW], LOADS_PF[NEAR_LOAD], LOADS_PF[FAR_LOAD]
    lines = [f"Generated by bijou/drive.py from {shown(ours_path)} and {shown(kit_path)}; do not edit.", "",
             f"Drive of {ours.cell} against {kit.cell}, both read at the input slew {slew:g} ns (index {SLEW}).",
             f"The output resistance is the slope of cell_rise or cell_fall against load between {near:g} pF",
             f"(index {NEAR_LOAD}) and {far:g} pF (index {FAR_LOAD}), in ns/pF = kohm.",
             f"The FO4 load is {FANOUT} times the capacitance attribute of the cell's input pin in the same Liberty.",
             "The FO4 delay is read from cell_rise and cell_fall at that slew, linear in load between the",
             "two table loads on either side of the FO4 load. Worse is the greater of rise and fall.", ""]
    width = max(len(name) for name in ours_figures)
    lines.append(f"{'':{width}}  {ours.cell:>12}  {kit.cell:>12}  {'ours/kit':>8}")
    for name, value in ours_figures.items():
        digits = 6 if "(pF)" in name else 3 if "(kohm)" in name else 4
        lines.append(f"{name:{width}}  {value:12.{digits}f}  {kit_figures[name]:12.{digits}f}"
                     f"  {value / kit_figures[name]:8.3f}")

    transitions = transition_check(ours)
    lines += ["", f"Output transition of {ours.cell} at max_capacitance {ours.max_capacitance:g} pF, which must stay "
              f"below max_transition {ours.max_transition:g} ns.", "",
              f"{'slew (ns)':>10}  {'rise (ns)':>10}  {'fall (ns)':>10}  {'worse (ns)':>10}  check"]
    for slew_ns, rise, fall, worse, passed in transitions:
        lines.append(f"{slew_ns:10g}  {rise:10.4f}  {fall:10.4f}  {worse:10.4f}  {'pass' if passed else 'FAIL'}")

    edges = edge_check(ours)
    lines += ["", f"Output transition of {ours.cell} at max_capacitance and the slew {slew:g} ns against an RC edge,",
              f"whose 20 to 80% time is ln(4) R C = {EDGE:.3f} R C with R the output resistance above.",
              f"They must agree within a factor {EDGE_FACTOR:g}.", "",
              f"{'edge':>4}  {'table (ns)':>10}  {'RC (ns)':>10}  {'table/RC':>8}  check"]
    for edge, table, estimate, ratio, passed in edges:
        lines.append(f"{edge:>4}  {table:10.4f}  {estimate:10.4f}  {ratio:8.3f}  {'pass' if passed else 'FAIL'}")
    lines.append("")
    passed = all(row[-1] for row in transitions) and all(row[-1] for row in edges)
    return "\n".join(lines), passed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ours", type=Path, default=OURS, help="our typical Liberty")
    parser.add_argument("--kit", type=Path, help="the kit's typical Liberty (default: under PDK_ROOT)")
    parser.add_argument("--out", type=Path, default=REPORT)
    args = parser.parse_args(argv)
    try:
        kit_path = args.kit or kit_root() / KIT_LIBERTY
        ours = read_cell(read_library(args.ours), OUR_CELL, args.ours)
        kit = read_cell(read_library(kit_path), KIT_CELL, kit_path)
        text, passed = report(ours, kit, args.ours, kit_path)
    except (DriveError, KitError) as problem:
        print(f"drive: {problem}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    print(args.out)
    if not passed:
        print(f"drive: a check failed; see {args.out}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
