"""Locating the process kit and reading its rule values, layer map and technology LEF."""

import functools
import json
import os
import re
import sys
from pathlib import Path

KIT = "ihp-sg13g2"

# kit files, relative to the kit folder
RULE_FILE = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
LAYER_FILE = "libs.tech/klayout/tech/sg13g2.lyp"
TECH_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"


class KitError(Exception):
    """A kit, or one of its files, is missing or cannot be read."""


def command_name(main):
    """The short name of a command from its main, gds for python3 -m bijou.gds."""
    module = main.__module__
    if module == "__main__":
        spec = getattr(sys.modules["__main__"], "__spec__", None)
        module = spec.name if spec else Path(sys.argv[0]).stem
    parts = [part for part in module.split(".") if part and part != "__main__"]
    return parts[-1] if parts else "bijou"


def command(main):
    """A command's main that stops on a KitError or a TemplateError with one line naming the command."""

    @functools.wraps(main)
    def run(*args, **options):
        # bijou.template imports this module, so its error class is fetched here
        from bijou.template import TemplateError

        try:
            return main(*args, **options)
        except (KitError, TemplateError) as problem:
            print(f"{command_name(main)}: {problem}", file=sys.stderr)
            return 1

    return run


def kit_root(name=KIT, pdk_root=None):
    if name != KIT:
        raise KitError(f"kit {name!r} is not supported; bijou is drawn for {KIT}")
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set")
    folder = Path(pdk_root) / name
    if not folder.is_dir():
        raise KitError(f"kit {name!r} not found under {pdk_root}")
    return folder


def read_rules(path):
    """The kit's DRC rule values, {name: value in um}."""
    path = Path(path)
    if not path.is_file():
        raise KitError(f"rule file {path} is missing")
    try:
        rules = json.loads(path.read_text())["drc_rules"]
    except (ValueError, KeyError, TypeError) as problem:
        raise KitError(f"rule file {path} cannot be read: {problem}") from None
    if not isinstance(rules, dict):
        raise KitError(f"rule file {path} has no table of rules")
    return rules


def read_layers(path):
    """The kit's layer names, {'Activ.drawing': (1, 0)}, from its KLayout layer properties."""
    path = Path(path)
    if not path.is_file():
        raise KitError(f"layer file {path} is missing")
    layers = {}
    for block in re.findall(r"<properties>(.*?)</properties>", path.read_text(), re.S):
        name = re.search(r"<name>([^<]+)</name>", block)
        source = re.search(r"<source>(\d+)/(\d+)", block)
        if name and source:
            layers[name.group(1).strip()] = (int(source.group(1)), int(source.group(2)))
    if not layers:
        raise KitError(f"layer file {path} names no layers")
    return layers


def lef_layers(path):
    """(name, body) of each LAYER of a technology LEF."""
    path = Path(path)
    if not path.is_file():
        raise KitError(f"technology LEF {path} is missing")
    return re.findall(r"^LAYER\s+(\S+)(.*?)^END\s+\1", path.read_text(), re.S | re.M)


def read_pitches(path):
    """Routing pitch and preferred direction of each layer in the kit's technology LEF."""
    pitches = {}
    for name, body in lef_layers(path):
        pitch = re.search(r"^\s*PITCH\s+([\d.]+)", body, re.M)
        direction = re.search(r"^\s*DIRECTION\s+(\w+)", body, re.M)
        if pitch and direction:
            pitches[name] = (float(pitch.group(1)), direction.group(1).upper())
    if not pitches:
        raise KitError(f"technology LEF {path} gives no routing pitch")
    return pitches


def read_resistances(path):
    """Sheet resistance of each routing layer and resistance per cut of each cut layer, in ohm,
    from the kit's technology LEF."""
    resistances = {}
    for name, body in lef_layers(path):
        kind = re.search(r"^\s*TYPE\s+(\w+)", body, re.M)
        if not kind:
            continue
        if kind.group(1) == "ROUTING":
            found = re.search(r"^\s*RESISTANCE\s+RPERSQ\s+([\d.]+)\s*;", body, re.M)
        elif kind.group(1) == "CUT":
            found = re.search(r"^\s*RESISTANCE\s+([\d.]+)\s*;", body, re.M)
        else:
            continue
        if found:
            resistances[name] = float(found.group(1))
    if not resistances:
        raise KitError(f"technology LEF {path} gives no layer resistance")
    return resistances


class Kit:
    """The files of one kit, read once."""

    def __init__(self, name=KIT, pdk_root=None):
        self.name = name
        self.root = kit_root(name, pdk_root)
        self.rules = read_rules(self.root / RULE_FILE)
        self.layers = read_layers(self.root / LAYER_FILE)
        self.pitches = read_pitches(self.root / TECH_LEF)
        self.resistances = read_resistances(self.root / TECH_LEF)

    def rule(self, name):
        value = self.rules.get(name)
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise KitError(f"rule {name} is missing or not a number in {self.root / RULE_FILE}")
        return float(value)

    def layer(self, name):
        if name not in self.layers:
            raise KitError(f"layer {name} is not in {self.root / LAYER_FILE}")
        return self.layers[name]

    def pitch(self, layer, direction):
        if layer not in self.pitches:
            raise KitError(f"layer {layer} has no pitch in {self.root / TECH_LEF}")
        pitch, actual = self.pitches[layer]
        if actual != direction:
            raise KitError(f"layer {layer} runs {actual.lower()} in {self.root / TECH_LEF}, not {direction.lower()}")
        return pitch
