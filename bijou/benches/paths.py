"""Output resistance of every single conducting path of a cell's networks, beside bijou_inv_1's."""

import argparse
import datetime
import sys
from dataclasses import dataclass
from pathlib import Path

from bijou import ROOT, FolderError, make_folder, write_file
from bijou.cells import cell as table_entry, size_table
from bijou.characterise import logic, spice
from bijou.characterise.conditions import ConditionsError, corner as spec_corner, corners as spec_corners
from bijou.kit import command
from bijou.kit_compare import (EXTRACTED, FAR_LOAD, NEAR_LOAD, SLEW, CompareError, circuit_arcs, loads_of,
                               our_circuit, simulate, simulated_worst)
from bijou.sizing import parse, paths

REFERENCE = "bijou_inv_1"
WORK = ROOT / "build" / "paths"
REPORT = ROOT / "reports" / "paths.txt"
HEADER_REPORT = ROOT / "reports" / "paths_header.txt"

# Until the extracted bijou_hdrsw_8 is given, the header is this transistor-level stand-in: eight
# sg13_lv_pmos fingers of 1.75 um (14 um) from VDD to the cell's supply, gates at VSS.
TRANSISTOR = "transistor"
TRANSISTOR_FINGERS = 8
TRANSISTOR_FINGER_UM = 1.75
HEADER_CELL = "bijou_hdrsw_8"

# a path may be this much weaker than the reference inverter's matching device
BOUND = 1.10

# pull-down and pull-up networks, as bijou/sizing.py reads them
NETWORKS = {
    "bijou_aoai211_1": ("A (B + C D)", "A + B (C + D)"),
}


class PathError(Exception):
    """A path cannot be set up or measured."""


@dataclass(frozen=True)
class Path_:
    network: str       # pull-down or pull-up
    inputs: tuple      # inputs of the devices on the path, output side first
    side: tuple        # (pin, level) of every other input
    edge: str          # the output edge that the path drives

    @property
    def toggled(self):
        return self.inputs[0]

    @property
    def name(self):
        return "-".join(self.inputs)


def single_paths(inputs, pull_down, pull_up):
    """Every conducting path of both networks, with the input levels that turn on exactly that path.

    The path's own inputs are set to turn their devices on and every other input to turn its device
    off. Another path always holds a device that this one lacks, so no other path conducts. The
    first input of the path toggles, and the output edge of the path's network is measured.
    """
    found = []
    for network, text, on, edge in (("pull-down", pull_down, 1, "fall"), ("pull-up", pull_up, 0, "rise")):
        try:
            tree = parse(text)
        except ValueError as problem:
            raise PathError(f"{network} network {text!r}: {problem}") from None
        for path in paths(tree):
            unknown = [name for name in path if name not in inputs]
            if unknown:
                raise PathError(f"{network} network {text!r} names {', '.join(unknown)}, which are not inputs")
            side = tuple((pin, on if pin in path else 1 - on) for pin in inputs if pin != path[0])
            found.append(Path_(network, tuple(path), side, edge))
    return found


@dataclass(frozen=True)
class Header:
    argument: str      # as --header gives it
    name: str          # as the report names it
    lines: tuple       # deck lines from vdd to the cell's supply
    width_um: float    # PMOS width of the hand model


def header_switch(kind):
    """The header in series with the cell's VDD: TRANSISTOR, or the path of an extracted bijou_hdrsw_8."""
    if kind == TRANSISTOR:
        lines = tuple(f"xheader{index} {spice.VIRTUAL} 0 vdd vdd sg13_lv_pmos w={TRANSISTOR_FINGER_UM:g}u l=0.13u"
                      for index in range(TRANSISTOR_FINGERS))
        width = TRANSISTOR_FINGERS * TRANSISTOR_FINGER_UM
        return Header(kind, f"a transistor-level header of {TRANSISTOR_FINGERS} sg13_lv_pmos fingers of "
                      f"{TRANSISTOR_FINGER_UM:g} um ({width:g} um), gates at VSS", lines, width)
    netlist = Path(kind)
    try:
        ports = spice.ports(netlist, HEADER_CELL)
    except spice.SpiceError as problem:
        raise PathError(f"header: {problem}") from None
    nodes = {"SLEEP": "sleep", "VDD": "vdd", "VDDV": spice.VIRTUAL, "VSS": "vss"}
    if sorted(ports) != sorted(nodes):
        raise PathError(f"header {netlist}: ports {' '.join(ports)}, not {' '.join(sorted(nodes))}")
    size = size_table().get(HEADER_CELL, {})
    if "wp" not in size or "fingers" not in size:
        raise PathError(f"{HEADER_CELL} has no PMOS width in the cell table")
    lines = (f".include {netlist.resolve()}", f"xheader {' '.join(nodes[port] for port in ports)} {HEADER_CELL}",
             "vsleep sleep 0 0")
    return Header(kind, f"the extracted {HEADER_CELL} ({netlist}), SLEEP at VSS", lines,
                  size["wp"] * size["fingers"] / 1000)


def hand_ratio(name, path, header=None):
    """The notes' resistance model: a path's resistance over the reference device's is the sum of
    the reference width over each drawn width (the length is the same everywhere), and for a
    pull-up behind a header, the reference width over the header's."""
    table = size_table()
    size, reference = table[name], table[REFERENCE]
    kind, reference_width = ("N", reference["wn"]) if path.network == "pull-down" else ("P", reference["wp"])
    total = 0.0
    if header is not None and kind == "P":
        total += reference_width / 1000 / header.width_um
    for pin in path.inputs:
        device = f"{kind}{pin}"
        if device not in size.get("fingers", {}):
            raise PathError(f"{name} has no drawn width for device {device}")
        total += reference_width / (size["fingers"][device] * size["finger"][device])
    return total


def measure(name, netlist, corner, folder, header=None, switch=None):
    """[(Path_, kohm)] for every single path of the cell, behind the switch's lines where given."""
    if name not in NETWORKS:
        raise PathError(f"{name} has no networks in bijou/benches/paths.py")
    entry = table_entry(name)
    if len(entry.outputs) != 1:
        raise PathError(f"{name} has {len(entry.outputs)} outputs, not one")
    circuit = our_circuit(name, netlist)
    loads = loads_of(entry.drive)
    results = []
    for path in single_paths(entry.inputs, *NETWORKS[name]):
        arc = logic.Arc(path.toggled, entry.outputs[0], "negative_unate", (path.side,))
        try:
            (_, values), = simulate(circuit, [arc], corner, loads, Path(folder) / path.name, header, switch)
        except (spice.SpiceError, CompareError) as problem:
            raise PathError(f"{name} path {path.name}: {problem}") from None
        if values[path.edge] <= 0:
            raise PathError(f"{name} path {path.name}: {path.edge} resistance {values[path.edge]:g} kohm is not positive")
        results.append((path, values[path.edge]))
    return results


def reference(netlist, corner, folder, header=None):
    """{edge: kohm} of bijou_inv_1."""
    circuit = our_circuit(REFERENCE, netlist)
    try:
        found = simulate(circuit, circuit_arcs(circuit), corner, loads_of(1), folder, header)
        return {edge: figure.resistance for edge, figure in simulated_worst(found, REFERENCE).items()}
    except (spice.SpiceError, CompareError) as problem:
        raise PathError(f"{REFERENCE}: {problem}") from None


def misses(name, corner_name, measured, inverter):
    """Each path weaker than the reference inverter's device of the same network by more than the bound."""
    found = []
    for path, value in measured:
        ratio = value / inverter[path.edge]
        if ratio > BOUND:
            found.append(f"{name} {path.network} path {path.name} at {corner_name}: {value:.3f} kohm is "
                         f"{ratio:.3f} times {REFERENCE}'s {path.edge} {inverter[path.edge]:.3f} kohm, above {BOUND:.2f}")
    return found


def report(name, tables, header=None):
    """tables: [(corner name, [(Path_, kohm)], {edge: kohm})]; returns (text, misses)."""
    command = "python3 -m bijou.benches.paths" + (f" --header {header.argument}" if header else "")
    lines = [f"Generated by bijou/benches/paths.py ({command}) on "
             f"{datetime.date.today().isoformat()}; do not edit.", "",
             f"Every single conducting path of {name}, with the inputs that turn on exactly that path and the",
             "path's first input toggling. The output resistance is the slope of the 50% delay between the loads",
             f"of index {NEAR_LOAD} and {FAR_LOAD} at the input slew of index {SLEW}, as in the drive benches, "
             f"beside {REFERENCE}'s on the same edge.",
             "The hand ratio is the notes' resistance model: the sum over the path of the reference width over",
             "the drawn width. A path more than 10% weaker than the reference is a miss.", ""]
    if header is not None:
        lines[-1:-1] = [f"The cell's VDD is behind {header.name}.",
                        f"{REFERENCE} is on VDD itself. The hand ratio of a pull-up adds the reference width over",
                        f"the header's {header.width_um:g} um."]
    found = []
    for corner_name, measured, inverter in tables:
        lines += [f"{corner_name}:", "",
                  f"{'network':9}  {'path':6}  {'edge':4}  {'side state':18}  {'kohm':>6}  {REFERENCE + ' kohm':>16}"
                  f"  {'ratio':>6}  {'hand':>6}"]
        for path, value in measured:
            side = " ".join(f"{pin}={level}" for pin, level in path.side)
            lines.append(f"{path.network:9}  {path.name:6}  {path.edge:4}  {side:18}  {value:6.3f}  "
                         f"{inverter[path.edge]:16.3f}  {value / inverter[path.edge]:6.3f}  {hand_ratio(name, path, header):6.3f}")
        lines.append("")
        found += misses(name, corner_name, measured, inverter)
    lines += [f"Misses: {len(found)}" if found else "Misses: none", *[f"  {miss}" for miss in found], ""]
    return "\n".join(lines), found


@command
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cell", nargs="?", default="bijou_aoai211_1")
    parser.add_argument("--extracted", type=Path, default=EXTRACTED)
    parser.add_argument("--corner", action="append", help="a corner of the specification (default: all)")
    parser.add_argument("--work", type=Path, default=WORK)
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once")
    parser.add_argument("--header", help=f"put a header in series with the cell's VDD: '{TRANSISTOR}' "
                        f"or an extracted {HEADER_CELL} netlist")
    parser.add_argument("--out", type=Path)
    args = parser.parse_args(argv)
    out = args.out or (HEADER_REPORT if args.header else REPORT)
    try:
        make_folder(out.parent)
        make_folder(args.work)
        spice.set_jobs(args.jobs)
        header = header_switch(args.header) if args.header else None
        corners = [spec_corner(name) for name in args.corner] if args.corner else spec_corners()
        tables = []
        for corner in corners:
            folder = args.work / ("header" if header else "") / corner.name
            measured = measure(args.cell, args.extracted / f"{args.cell}.spice", corner, folder,
                               switch=header.lines if header else None)
            inverter = reference(args.extracted / f"{REFERENCE}.spice", corner, folder / REFERENCE)
            tables.append((corner.name, measured, inverter))
        text, found = report(args.cell, tables, header)
        write_file(out, text)
    except (PathError, CompareError, ConditionsError, FolderError, ValueError, KeyError) as problem:
        print(f"paths: {problem}", file=sys.stderr)
        return 1
    print(out)
    for miss in found:
        print(f"miss: {miss}")
    return 2 if found else 0


if __name__ == "__main__":
    sys.exit(main())
