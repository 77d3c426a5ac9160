"""n and p of the sizing, measured on the kit's devices by the n_p bench deck."""

import argparse
import re
import sys
from pathlib import Path

from bijou import ROOT
from bijou.cells import LENGTH
from bijou.cells import cell as table_entry
from bijou.characterise import conditions, spice
from bijou.kit import command

DECK = ROOT / "benches" / "n_p.sp"
WORK = ROOT / "build" / "devices"
REFERENCE = "bijou_inv_1"

CURRENTS = ("i_n_linear_ua", "i_p_linear_ua", "i_n_saturation_ua", "i_p_saturation_ua")
RATIOS = ("ratio_linear", "ratio_saturation")

# The deck prints seven digits, so its ratios and ours from its currents agree far closer than this
AGREEMENT = 1e-4

FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$")
VERSION = re.compile(r"^\s*(ngspice-\S+) done\s*$", re.M)


class DevicesError(Exception):
    """The ratios cannot be measured, or they are not those of an NMOS over a PMOS."""


def stand_in(name):
    """The cell's subcircuit from the cell table, where signoff would give its extracted netlist."""
    entry = table_entry(name)
    lines = [f".subckt {name} {' '.join(entry.ports)}"]
    for device, drain, gate, source, body, model, width in entry.devices:
        lines.append(f"x{device.lower()} {drain} {gate} {source} {body} {model} w={width}n l={LENGTH}n ng=1")
    return lines + [".ends"]


def deck(corner, path=DECK):
    """The bench deck with the kit's models, the corner and the reference inverter added."""
    path = Path(path)
    if not path.is_file():
        raise DevicesError(f"bench deck {path} is missing")
    title, *body = path.read_text().splitlines()
    return "\n".join([title, *spice.models(corner), *stand_in(REFERENCE), *body, ""])


def parse(output, where="ngspice"):
    """Every current and ratio that the deck prints, each exactly once."""
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in CURRENTS + RATIOS:
            continue
        name = match.group(1)
        if name in figures:
            raise DevicesError(f"{where}: {name} is printed twice")
        figures[name] = spice.number(match.group(2), f"{where}: {name}")
    missing = [name for name in CURRENTS + RATIOS if name not in figures]
    if missing:
        raise DevicesError(f"{where}: ngspice printed no {', '.join(missing)}")
    return figures


def ratios(currents):
    """NMOS over PMOS at equal W/L and equal |Vds|: the on-resistance ratio is the current ratio."""
    for name in CURRENTS:
        if not currents[name] > 0:
            raise DevicesError(f"{name} is {currents[name]:g} uA; a device that conducts gives a positive current")
    return {"ratio_linear": currents["i_n_linear_ua"] / currents["i_p_linear_ua"],
            "ratio_saturation": currents["i_n_saturation_ua"] / currents["i_p_saturation_ua"]}


def check(figures, where="ngspice"):
    """Refuses a ratio below 1, which an NMOS against a PMOS never gives."""
    for name in RATIOS:
        if figures[name] < 1:
            raise DevicesError(f"{where}: {name} {figures[name]:.4g} is below 1, so the PMOS conducts more "
                               "than the NMOS; the devices look swapped")
    return figures


def measure_corner(corner, folder, path=DECK):
    output = spice.run(deck(corner, path), folder, "n_p")
    where = f"{Path(folder) / 'n_p'}.log"
    figures = parse(output, where)
    currents = {name: figures[name] for name in CURRENTS}

    # the deck's ratios against those of its own currents
    derived = ratios(currents)
    for name in RATIOS:
        if abs(figures[name] - derived[name]) > AGREEMENT * derived[name]:
            raise DevicesError(f"{where}: {name} {figures[name]:g} does not follow from the currents "
                               f"({derived[name]:g})")

    check(figures, where)
    version = VERSION.search(output)
    return {"ratio_linear": figures["ratio_linear"], "ratio_saturation": figures["ratio_saturation"],
            "currents": currents, "ngspice": version.group(1) if version else "unknown"}


def measure(corners=None, work=WORK, path=DECK):
    """{corner name: ratios and currents}, one ngspice run per corner in work/CORNER/."""
    corners = conditions.corners() if corners is None else corners
    return {corner.name: measure_corner(corner, Path(work) / corner.name, path) for corner in corners}


def table(results):
    header = ("corner", "In lin (uA)", "Ip lin (uA)", "ratio_linear", "In sat (uA)", "Ip sat (uA)",
              "ratio_saturation")
    rows = [header]
    for name, result in results.items():
        currents = result["currents"]
        rows.append((name, f"{currents['i_n_linear_ua']:.3f}", f"{currents['i_p_linear_ua']:.3f}",
                     f"{result['ratio_linear']:.4f}", f"{currents['i_n_saturation_ua']:.2f}",
                     f"{currents['i_p_saturation_ua']:.2f}", f"{result['ratio_saturation']:.4f}"))
    widths = [max(len(row[column]) for row in rows) for column in range(len(header))]
    return "\n".join("  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows)


@command
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", help="a corner of the specification (default: all)")
    parser.add_argument("--work", type=Path, default=WORK)
    args = parser.parse_args(argv)

    # The cell table is read first, so that a missing kit is reported as such and not as missing
    # ngspice models.
    table_entry(REFERENCE)
    try:
        corners = [conditions.corner(name) for name in args.corner] if args.corner else conditions.corners()
        results = measure(corners, args.work)
    except (DevicesError, spice.SpiceError, conditions.ConditionsError) as problem:
        print(f"devices: {problem}", file=sys.stderr)
        return 1

    parameters = next((line for line in DECK.read_text().splitlines() if line.startswith(".param")), "")
    versions = sorted({result["ngspice"] for result in results.values()})
    print(f"{', '.join(versions)}, {DECK.relative_to(ROOT)}: {parameters}")
    print(table(results))
    return 0


if __name__ == "__main__":
    sys.exit(main())
