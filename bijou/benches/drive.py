"""Output resistance of a bijou cell against its kit cell, both extracted and simulated side by side."""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from bijou import ROOT, area
from bijou.cells import cell as table_entry
from bijou.characterise import logic, spice
from bijou.characterise.conditions import SLEWS_NS, ConditionsError, Corner, corner as spec_corner, loads_for
from bijou.drive import FAR_LOAD, NEAR_LOAD, SLEW, shown
from bijou.kit import KitError, kit_root

EXTRACTED = ROOT / "build" / "extracted"
KIT_LIBERTY = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib"
SUPPLIES = ("VDD", "VSS")
EDGES = ("rise", "fall")
SECONDS_TO_NS = 1e9

# the kit cells' functions by output; their inputs are the other ports of each netlist
KIT_LOGIC = {
    "sg13g2_inv_1": {"Y": "!A"},
    "sg13g2_inv_4": {"Y": "!A"},
    "sg13g2_buf_2": {"X": "A"},
    "sg13g2_nand2_1": {"Y": "!(A & B)"},
    "sg13g2_nor2_1": {"Y": "!(A | B)"},
    "sg13g2_mux2_1": {"X": "(S & A1) | (!S & A0)"},
}

# our pin for each pin of a kit cell that names its pins otherwise
PIN_MAPS = {
    "sg13g2_mux2_1": {"D0": "A0", "D1": "A1", "S": "S", "Y": "X"},
}


class BenchError(Exception):
    """The comparison cannot be made."""


@dataclass(frozen=True)
class Circuit:
    cell: str
    netlist: Path
    inputs: tuple
    outputs: tuple
    logic: dict        # output: Verilog expression


@dataclass(frozen=True)
class Figure:
    arc: str           # input->output, with its side state
    resistance: float  # kohm


# the two circuits
def read_ports(netlist, name):
    try:
        return spice.ports(netlist, name)
    except spice.SpiceError as problem:
        raise BenchError(str(problem)) from None


def ours(name, netlist):
    try:
        entry = table_entry(name)
    except KeyError as problem:
        raise BenchError(problem.args[0]) from None
    if not entry.inputs or not entry.outputs:
        raise BenchError(f"{name} has no arc to compare")
    ports = read_ports(netlist, name)
    missing = [port for port in entry.ports if port not in ports]
    if missing:
        raise BenchError(f"subcircuit {name} in {netlist} has no port {', '.join(missing)}")
    return Circuit(name, Path(netlist), tuple(entry.inputs), tuple(entry.outputs), dict(entry.logic))


def kit(twin, netlist):
    if twin not in KIT_LOGIC:
        raise BenchError(f"kit cell {twin} has no function in bijou/benches/drive.py")
    netlist = Path(netlist)
    if not netlist.is_file():
        raise BenchError(f"kit netlist {netlist} is missing; `make extract` writes it")
    ports = read_ports(netlist, twin)
    function = KIT_LOGIC[twin]
    missing = [port for port in (*function, *SUPPLIES) if port not in ports]
    if missing:
        raise BenchError(f"subcircuit {twin} in {netlist} has no port {', '.join(missing)}")
    inputs = tuple(port for port in ports if port not in function and port not in SUPPLIES)
    return Circuit(twin, netlist, inputs, tuple(function), dict(function))


def arcs_of(circuit):
    try:
        found = logic.arcs(circuit.inputs, circuit.outputs, circuit.logic)
    except ValueError as problem:
        raise BenchError(f"{circuit.cell} in {circuit.netlist}: {problem}") from None
    if not found:
        raise BenchError(f"{circuit.cell} has no arc")
    return found


def renamed(circuit, ours, mapping):
    """The kit circuit's arcs named by our pins, through the pin map from our pins to the kit's."""
    if sorted(mapping) != sorted(ours.inputs + ours.outputs):
        raise BenchError(f"the pin map of {circuit.cell} names {sorted(mapping)}, not the pins of {ours.cell}")
    if len(set(mapping.values())) != len(mapping):
        raise BenchError(f"the pin map of {circuit.cell} gives two of our pins one kit pin")
    theirs = circuit.inputs + circuit.outputs
    missing = sorted(pin for pin in mapping.values() if pin not in theirs)
    if missing:
        raise BenchError(f"kit cell {circuit.cell} in {circuit.netlist} has no pin {', '.join(missing)} of the pin map")
    back = {kit_pin: our_pin for our_pin, kit_pin in mapping.items()}
    extra = sorted(pin for pin in theirs if pin not in back)
    if extra:
        raise BenchError(f"kit cell {circuit.cell} has pins {', '.join(extra)} that the pin map leaves out")
    rename = lambda side: tuple((back[pin], level) for pin, level in side)
    return [logic.Arc(back[arc.input], back[arc.output], arc.sense, tuple(rename(side) for side in arc.sides),
                      arc.senses) for arc in arcs_of(circuit)]


def check_arcs(our_arcs, kit_arcs, name, twin):
    """The kit cell must have exactly our cell's arcs, by pin names and sense."""
    mine = {(arc.input, arc.output, arc.sense) for arc in our_arcs}
    theirs = {(arc.input, arc.output, arc.sense) for arc in kit_arcs}
    if mine - theirs:
        raise BenchError(f"kit cell {twin} has no arc {', '.join(f'{a}->{b} {s}' for a, b, s in sorted(mine - theirs))}"
                         f" of {name}")
    if theirs - mine:
        raise BenchError(f"{name} has no arc {', '.join(f'{a}->{b} {s}' for a, b, s in sorted(theirs - mine))}"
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
    slews = (SLEWS_NS[SLEW],)
    # each side state with its own sense, which differs between the sides of a non_unate arc
    jobs = [(part, index, side) for arc in arcs
            for index, (part, side) in enumerate((part, side) for part in arc.parts() for side in part.sides)]

    def one(job):
        arc, index, side = job
        name = f"{circuit.cell}_{arc.input}_{arc.output}_{index}"
        deck = spice.arc_deck(circuit.cell, circuit.netlist, corner, arc, side, loads, slews, header, switch=switch)
        output = spice.run(deck, Path(folder) / name, name)
        points = spice.parse_points(output, corner.vdd, f"{name} at {corner.name}", slews, loads)
        return label(arc, side), slopes(points, arc, loads)

    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        return list(pool.map(one, jobs))


def worst(found, cell="the cell"):
    """{edge: Figure}: the greatest output resistance of each edge over arcs and side states."""
    if not found:
        raise BenchError(f"{cell} has no simulated arc")
    result = {}
    for edge in EDGES:
        for name, values in found:
            if edge not in values:
                raise BenchError(f"{cell} {name} has no {edge} figure")
            if values[edge] <= 0:
                raise BenchError(f"{cell} {name}: {edge} output resistance {values[edge]:g} kohm is not positive")
            if edge not in result or values[edge] > result[edge].resistance:
                result[edge] = Figure(name, values[edge])
    return result


# the comparison
@dataclass(frozen=True)
class Pair:
    name: str
    twin: str
    ours: Circuit
    kit: Circuit
    our_arcs: list
    kit_arcs: list
    loads: tuple       # near and far, pF


def twin_of(name):
    try:
        twin = area.twin_of(name)
    except area.AreaError as problem:
        raise BenchError(str(problem)) from None
    if twin is None:
        raise BenchError(f"{name} has no kit cell to compare with")
    return twin


def pair(name, netlist, kit_folder):
    """Our cell and its kit cell, their netlists read and their arcs matched."""
    twin = twin_of(name)
    mine = ours(name, netlist)
    theirs = kit(twin, Path(kit_folder) / f"{twin}.spice")
    our_arcs, kit_arcs = arcs_of(mine), arcs_of(theirs)
    check_arcs(our_arcs, renamed(theirs, mine, PIN_MAPS[twin]) if twin in PIN_MAPS else kit_arcs, name, twin)
    axis = loads_for(table_entry(name).drive)
    return Pair(name, twin, mine, theirs, our_arcs, kit_arcs, (axis[NEAR_LOAD], axis[FAR_LOAD]))


def side_by_side(found, corner, folder, header=None):
    """(ours, kit): {edge: Figure} of both cells, simulated alike at one corner."""
    if header is not None and not Path(header).is_file():
        raise BenchError(f"corner header {header} is missing")
    try:
        results = [simulate(circuit, arcs, corner, found.loads, Path(folder) / circuit.cell, header)
                   for circuit, arcs in ((found.ours, found.our_arcs), (found.kit, found.kit_arcs))]
    except spice.SpiceError as problem:
        raise BenchError(str(problem)) from None
    return worst(results[0], found.name), worst(results[1], found.twin)


def published(found, path):
    """{edge: area.Worst} of the kit cell in the kit's own Liberty, at the same slew and loads."""
    try:
        library = area.read_library(path)
        arcs = area.arcs(area.library_cell(library, found.twin, path), path)
        listed = {(arc.pin, arc.output) for arc in arcs}
        expected = {(arc.input, arc.output) for arc in found.kit_arcs}
        if listed != expected:
            raise BenchError(f"Liberty {path}: {found.twin} has arcs {sorted(listed)}, not {sorted(expected)}")
        return area.worst(arcs, *found.loads)
    except area.AreaError as problem:
        raise BenchError(str(problem)) from None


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

        found = pair(args.cell, netlist, args.kit_netlists)
        liberty = args.kit_liberty or kit_root() / KIT_LIBERTY.format(corner=corner.name)
        liberty_worst = published(found, liberty)
        ours_worst, kit_worst = side_by_side(found, corner, folder, header)
    except (BenchError, ConditionsError, KitError, ValueError) as problem:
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
