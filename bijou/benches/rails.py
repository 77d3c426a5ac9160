"""Rail and tie resistance of a bijou cell, measured on its GDS."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import klayout.db as db

from bijou import ROOT
from bijou.cells import cell as table_entry
from bijou.characterise import spice
from bijou.gds import read_cell
from bijou.kit import command
from bijou.template import default

EXTRACT_FILE = "libs.tech/magic/ihp-sg13g2-extract.tech"
STYLE = "ngspice"

# The kit's Magic style keeps its resistance corners as variants. Variant () holds the typical
# values and (hrhc) the high-end ones, which we take for the slow corner.
VARIANTS = {"tt": "()", "ss": "(hrhc)"}
METAL1_SHEET = ("resist", "(allm1)/metal1")
DIFFUSION_CONTACT = ("contact", "alldiffcont")


class MeasureError(Exception):
    """The measurement cannot be made."""


# extraction values
def read_extraction(path, process):
    """Metal1 sheet resistance and diffusion contact resistance, in ohm, of the process's variant."""
    if process not in VARIANTS:
        raise MeasureError(f"process {process!r} has no extraction variant; known are {', '.join(VARIANTS)}")
    variant = VARIANTS[process]
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"extraction file {path} is missing")
    text = path.read_text(errors="replace")

    section = re.search(r"^\s*extract\s*$(.*?)^\s*end\s*$", text, re.S | re.M)
    if not section:
        raise MeasureError(f"extraction file {path} has no extract section")

    values = {}
    declared = None
    current = []
    for line in section.group(1).splitlines():
        words = line.split("#")[0].split()
        if not words:
            continue
        if words[0] == "style":
            if declared is not None:
                break
            if len(words) >= 4 and words[1] == STYLE and words[2] == "variants":
                declared = current = "".join(words[3:]).split(",")
            continue
        if declared is None:
            continue
        if words[0] == "variants":
            named = "".join(words[1:])
            current = declared if named == "*" else named.split(",")
            continue
        if variant not in current or tuple(words[:2]) not in (METAL1_SHEET, DIFFUSION_CONTACT):
            continue
        key = tuple(words[:2])
        if key in values:
            raise MeasureError(f"extraction file {path} gives {' '.join(key)} twice for variant {variant}")
        values[key] = milliohm(path, words)

    if declared is None:
        raise MeasureError(f"extraction file {path} has no style {STYLE} with variants")
    if variant not in declared:
        raise MeasureError(f"style {STYLE} in {path} has no variant {variant} for process {process}")
    for key in (METAL1_SHEET, DIFFUSION_CONTACT):
        if key not in values:
            raise MeasureError(f"extraction file {path} gives no {' '.join(key)} for variant {variant}")
    return values[METAL1_SHEET] / 1000, values[DIFFUSION_CONTACT] / 1000


def milliohm(path, words):
    text = words[2] if len(words) > 2 else ""
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"extraction file {path}: '{' '.join(words)}' has no value in milliohm") from None
    if not math.isfinite(value) or value <= 0:
        raise MeasureError(f"extraction file {path}: '{' '.join(words)}' is not a positive resistance")
    return value


# extracted netlist
def read_ports(netlist, name):
    """Ports of the cell's subcircuit in the netlist that the sign-off extracted from the layout."""
    try:
        return spice.ports(netlist, name)
    except spice.SpiceError as problem:
        raise MeasureError(str(problem)) from None


# layout
def load(gds, name):
    return read_cell(gds, name, MeasureError)


def shapes(layout, top, kit, name):
    """Merged shapes of one kit layer, through the whole hierarchy."""
    number, datatype = kit.layer(name)
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


def boundary(layout, top, kit):
    region = shapes(layout, top, kit, "prBoundary.boundary")
    if region.count() != 1 or not region.is_box():
        raise MeasureError(f"cell {top.name} has no single prBoundary box")
    return region.bbox()


def stretches(metal, low, high, bottom, top, axis):
    """[(start, end, covered)]: the metal inside the window, cut into stretches along the axis
    ("x" or "y") over which the covered length across it does not change."""
    window = db.Box(low, bottom, high, top) if axis == "x" else db.Box(bottom, low, top, high)
    inside = metal & db.Region(window)
    cuts = {low, high}
    for edge in inside.edges().each():
        if edge.dx() and edge.dy():
            raise MeasureError("Metal1 has an edge that is not Manhattan; the bench measures Manhattan metal only")
        cuts.update((edge.x1, edge.x2) if axis == "x" else (edge.y1, edge.y2))
    cuts = sorted(cut for cut in cuts if low <= cut <= high)

    result = []
    for start, end in zip(cuts, cuts[1:]):
        slice_ = db.Box(start, bottom, end, top) if axis == "x" else db.Box(bottom, start, top, end)
        result.append((start, end, (inside & db.Region(slice_)).area() // (end - start)))
    return result


def longest_gap(pieces):
    longest = run = 0
    for start, end, covered in pieces:
        run = run + end - start if covered == 0 else 0
        longest = max(longest, run)
    return longest


# rails
def rails(metal, frame, template):
    """{"VDD"/"VSS": (narrowest width, longest gap)} of the Metal1 in each rail band, in nm."""
    half = template.rail_width / 2
    result = {}
    for net, edge in (("VSS", frame.bottom), ("VDD", frame.top)):
        bottom, top = math.floor(edge - half), math.ceil(edge + half)
        pieces = stretches(metal, frame.left, frame.right, bottom, top, "x")
        result[net] = (min(covered for _, _, covered in pieces), longest_gap(pieces))
    return result


# ties
def tie(contacts, activ, metal, rail, rail_edge, above):
    """Contacts on the tie Activ whose Metal1 reaches the rail, and the Metal1 squares from the
    rail edge to the nearest of them. The rail lies above the tie when `above`."""
    count = 0
    nearest = None
    for contact in contacts.inside(activ).each():
        piece = db.Region(contact)
        strap = metal.covering(piece).interacting(rail)
        if strap.is_empty():
            continue
        count += 1
        box = contact.bbox()
        distance = rail_edge - box.top if above else box.bottom - rail_edge
        if nearest is None or distance < nearest[0]:
            nearest = (distance, box, strap)
    if nearest is None:
        return 0, None

    distance, box, strap = nearest
    if distance <= 0:
        return count, 0.0
    start, end = (box.top, rail_edge) if above else (rail_edge, box.bottom)
    frame = strap.bbox()
    squares = 0.0
    for low, high, covered in stretches(strap, start, end, frame.left, frame.right, "y"):
        if covered == 0:
            raise MeasureError(f"the strap to the contact at {box} has a gap")
        squares += (high - low) / covered
    return count, squares


def ties(layout, top, kit, metal, frame, template):
    """(ntap contacts, ntap squares), (ptap contacts, ptap squares)."""
    activ = shapes(layout, top, kit, "Activ.drawing")
    nwell = shapes(layout, top, kit, "NWell.drawing")
    implant = shapes(layout, top, kit, "pSD.drawing")
    contacts = shapes(layout, top, kit, "Cont.drawing")
    half = template.rail_width / 2

    vdd_edge, vss_edge = math.floor(frame.top - half), math.ceil(frame.bottom + half)
    vdd = metal & db.Region(db.Box(frame.left, vdd_edge, frame.right, math.ceil(frame.top + half)))
    vss = metal & db.Region(db.Box(frame.left, math.floor(frame.bottom - half), frame.right, vss_edge))

    ntap = tie(contacts, (activ & nwell) - implant, metal, vdd, vdd_edge, above=True)
    ptap = tie(contacts, (activ & implant) - nwell, metal, vss, vss_edge, above=False)
    return ntap, ptap


# the measurement
def measure(name, gds, process, extract=None, netlist=None):
    """(figures, problems): the figures that could be measured, and why the others could not."""
    template = default()
    try:
        entry = table_entry(name)
    except KeyError as problem:
        raise MeasureError(problem.args[0]) from None
    kit = template.kit
    sheet, contact = read_extraction(extract or kit.root / EXTRACT_FILE, process)

    # The sign-off extracts this GDS, so its netlist must name the rails as the cell's supply ports.
    if netlist is not None:
        ports = read_ports(netlist, name)
        missing = [port for port in entry.supplies if port not in ports]
        if missing:
            raise MeasureError(f"subcircuit {name} in {netlist} has no port {', '.join(missing)}")

    layout, top = load(gds, name)
    frame = boundary(layout, top, kit)
    if frame.width() % template.site_width:
        raise MeasureError(f"cell {name} is {frame.width()} nm wide, not a whole number of "
                           f"{template.site_width} nm sites")
    sites = frame.width() // template.site_width
    metal = shapes(layout, top, kit, "Metal1.drawing")

    figures = {}
    problems = []
    widths = rails(metal, frame, template)
    figures["rail_gap_um"] = max(gap for _, gap in widths.values()) / 1000
    narrowest = min(width for width, _ in widths.values())
    if narrowest > 0:
        figures["rail_ohm_per_site"] = sheet * frame.width() / narrowest / sites
    for net, (width, gap) in widths.items():
        if width == 0:
            problems.append(f"the {net} rail does not span the cell: Metal1 is missing over {gap / 1000} um")

    if entry.function == "tap":
        (ntap_count, ntap_squares), (ptap_count, ptap_squares) = ties(layout, top, kit, metal, frame, template)
        figures["ntap_contacts"] = ntap_count
        figures["ptap_contacts"] = ptap_count
        if ntap_count and ptap_count:
            figures["tie_ohm"] = max(contact / ntap_count + sheet * ntap_squares,
                                     contact / ptap_count + sheet * ptap_squares)
        else:
            problems.append("a tie has no contact whose Metal1 reaches its rail")
    return figures, problems


@command
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cell")
    parser.add_argument("--gds", type=Path, help="default: build/gds/CELL.gds")
    parser.add_argument("--process", help="tt or ss; default: $SIGNOFF_PROCESS")
    parser.add_argument("--extract", type=Path, help="default: the kit's Magic extraction file")
    parser.add_argument("--netlist", type=Path, help="default: $SIGNOFF_NETLIST, else none is checked")
    args = parser.parse_args(argv)
    process = args.process or os.environ.get("SIGNOFF_PROCESS")
    netlist = args.netlist or os.environ.get("SIGNOFF_NETLIST") or None
    gds = args.gds or ROOT / "build" / "gds" / f"{args.cell}.gds"
    if netlist is None:
        print("note: no extracted netlist given, so its ports are not checked", file=sys.stderr)

    try:
        if not process:
            raise MeasureError("no process: give --process or set SIGNOFF_PROCESS")
        figures, problems = measure(args.cell, gds, process, args.extract, netlist)
    except MeasureError as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.12g}")
    for problem in problems:
        print(f"error: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
