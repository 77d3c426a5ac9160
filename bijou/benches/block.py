"""The extracted netlist of a gated block, and the variants of it that the block benches simulate."""

import argparse
import re
from dataclasses import dataclass
from pathlib import Path

from bijou import FolderError, ROOT, check_folder
from bijou.benches.drive import BenchError, from_environment
from bijou.characterise import spice
from bijou.characterise.conditions import ConditionsError, corner as spec_corner
from bijou.kit import kit_root

BLOCK = "matcher"
SWITCHED = "vddv"
SLEEP = "sleep"
SUPPLY = "VDD"
GROUND = "VSS"
OPEN_DRAIN = "header_drain_open"
EXTRACTED = ROOT / "build" / "extracted" / f"{BLOCK}.spice"
DEVICE_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


class BlockError(Exception):
    """The netlist cannot be read, or it is not a gated block."""


@dataclass
class Device:
    name: str
    nodes: list        # drain, gate, source, body
    model: str
    rest: str          # the parameters, as written

    def line(self):
        return f"{self.name} {' '.join(self.nodes)} {self.model} {self.rest}".rstrip()


@dataclass
class Block:
    name: str
    ports: list
    devices: list
    others: list       # every other element line, as written

    @property
    def headers(self):
        """Devices gated by the sleep port: the header switches and their pull-downs."""
        return [device for device in self.devices if device.nodes[1] == self.sleep]

    @property
    def sleep(self):
        return port_named(self.ports, SLEEP, self.name)

    @property
    def supply(self):
        return port_named(self.ports, SUPPLY, self.name)

    def nets(self):
        found = set(self.ports)
        for device in self.devices:
            found.update(device.nodes)
        for line in self.others:
            found.update(line.split()[1:3])
        return found

    @property
    def switched(self):
        """The inner net of the switched supply, whatever its case."""
        found = sorted(net for net in self.nets() if net.lower() == SWITCHED)
        if len(found) != 1:
            raise BlockError(f"subcircuit {self.name} has {len(found)} nets named {SWITCHED}, not one; "
                             "it is no gated block")
        if found[0] in self.ports:
            raise BlockError(f"{found[0]} is a port of {self.name}; the benches expect it inside")
        return found[0]


def port_named(ports, wanted, block):
    found = [port for port in ports if port.lower() == wanted.lower()]
    if len(found) != 1:
        raise BlockError(f"subcircuit {block} has no port {wanted}")
    return found[0]


def read(path, name=BLOCK):
    """The subcircuit `name` of an extracted netlist."""
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"netlist {path} is missing")
    text = re.sub(r"\n\+", " ", path.read_text(errors="replace"))
    inside = None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise BlockError(f"{path}:{number}: a .subckt line without a name")
            if inside is not None:
                raise BlockError(f"{path}:{number}: subcircuit {words[1]} begins before {name} ends")
            if words[1] == name:
                inside = Block(name, [word for word in words[2:] if "=" not in word], [], [])
            continue
        if inside is None:
            continue
        if keyword == ".ends":
            if not inside.devices:
                raise BlockError(f"{path}: subcircuit {name} holds no transistor")
            return inside
        if keyword[0] in "xm" and len(words) >= 6 and words[5] in DEVICE_MODELS:
            inside.devices.append(Device(words[0], words[1:5], words[5], " ".join(words[6:])))
        elif keyword[0] == "c" and len(words) == 4:
            inside.others.append(line.strip())
        else:
            raise BlockError(f"{path}:{number}: cannot read '{line.strip()[:60]}' in subcircuit {name}")
    if inside is None:
        raise BlockError(f"netlist {path} has no subcircuit {name}")
    raise BlockError(f"{path}: subcircuit {name} has no .ends")


def subcircuit(block, name, ports, devices, others=None):
    lines = [f".subckt {name} {' '.join(ports)}", *(device.line() for device in devices),
             *(block.others if others is None else others), f".ends {name}"]
    return "\n".join(lines)


def gated(block, name="block_gated"):
    """The block as drawn, with the supply of its headers and of every other device on VDD apart,
    as two more ports (headers' VDD, always-on VDD) after its own."""
    supply = block.supply
    header_names = {device.name for device in block.headers}
    devices = []
    for device in block.devices:
        node = "vdd_header" if device.name in header_names else "vdd_always_on"
        devices.append(Device(device.name, [node if net == supply else net for net in device.nodes],
                              device.model, device.rest))
    return subcircuit(block, name, block.ports + ["vdd_header", "vdd_always_on"], devices)


def ungated(block, name="block_ungated"):
    """The block with no header: the devices that sleep gates are taken out, and the switched
    supply becomes a port after the block's own, which the deck joins to VDD."""
    switched = block.switched
    header_names = {device.name for device in block.headers}
    if not header_names:
        raise BlockError(f"subcircuit {block.name} has no device gated by {block.sleep}; it has no header")
    devices = [device for device in block.devices if device.name not in header_names]
    return subcircuit(block, name, block.ports + [switched], devices)


def inputs(block):
    """The block's ports less its supplies and outputs, where outputs are named."""
    return [port for port in block.ports if port not in (block.supply, port_named(block.ports, GROUND, block.name))]


def bus(ports, name):
    """The bits of bus `name` among the ports, lowest first."""
    found = {}
    for port in ports:
        match = re.fullmatch(rf"{re.escape(name)}\[(\d+)\]", port)
        if match:
            found[int(match.group(1))] = port
    if not found or sorted(found) != list(range(len(found))):
        raise BlockError(f"the ports hold no whole bus {name}")
    return [found[index] for index in sorted(found)]


def arguments(description, work):
    """The options that every block bench takes."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--corner", help="a corner of the specification, where $SIGNOFF_CORNER is not set")
    parser.add_argument("--netlist", type=Path, help=f"default: $SIGNOFF_NETLIST, else {EXTRACTED.relative_to(ROOT)}")
    parser.add_argument("--cell", default=BLOCK, help="the block's subcircuit")
    parser.add_argument("--folder", type=Path, help=f"default: $SIGNOFF_DIR, else {work.relative_to(ROOT)}/CORNER")
    return parser


def bench_setup(args, environment, extracted, work):
    """(corner, model lines, netlist, work folder) of a block bench, from signoff's environment or
    from --corner; the block read from the netlist."""
    kit_root()
    if environment.get("SIGNOFF_CORNER"):
        corner, header = from_environment(environment)
        if args.corner and args.corner != corner.name:
            raise BlockError(f"--corner {args.corner} and SIGNOFF_CORNER {corner.name} differ")
        if not header.is_file():
            raise BlockError(f"corner header {header} is missing")
        path = args.netlist or environment.get("SIGNOFF_NETLIST")
        folder = args.folder or environment.get("SIGNOFF_DIR")
        if not path or not folder:
            raise BlockError("signoff run without SIGNOFF_NETLIST or SIGNOFF_DIR")
        lines = [f".include {header.resolve()}"]
    else:
        if not args.corner:
            raise BlockError("no corner: give --corner or set SIGNOFF_CORNER")
        corner = spec_corner(args.corner)
        path = args.netlist or extracted
        folder = args.folder or work / corner.name
        lines = spice.models(corner)
    check_folder(Path(folder))
    return corner, lines, read(path, args.cell), Path(folder)


# what a block bench's setup may raise, besides its own error
SETUP_ERRORS = (BlockError, BenchError, ConditionsError, FolderError, spice.SpiceError, ValueError)
