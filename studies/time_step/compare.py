"""Largest difference of each kind of figure between two Liberty files of the same cells."""

import argparse
import math
import sys
from pathlib import Path

from bijou.kit_compare import CompareError, number, read_library

TIMING = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
ENERGY = ("rise_power", "fall_power")
CAPACITANCE = ("capacitance", "rise_capacitance", "fall_capacitance")
KINDS = ("delay", "slew", "energy", "capacitance", "leakage")
LIMIT = 0.01

# attributes that tell sibling groups of one name apart
KEYS = ("related_pin", "timing_sense", "timing_type", "when")


def kind_of(name):
    if name in ("cell_rise", "cell_fall"):
        return "delay"
    if name in ("rise_transition", "fall_transition"):
        return "slew"
    if name in ENERGY:
        return "energy"
    if name in CAPACITANCE:
        return "capacitance"
    return "leakage"


def rows(value, where):
    if not isinstance(value, list) or not value:
        raise CompareError(f"{where} has no values")
    text = [str(getattr(row, "value", row)).replace("\\\n", "") for row in value]
    return [[number(word, where) for word in row.split(",")] for row in text]


def label(group):
    keys = [f"{key}={str(attribute.value).strip(chr(34))}" for key in KEYS
            for attribute in group.attributes if attribute.name == key]
    return f"{group.group_name}({','.join(str(arg) for arg in group.args)})" + (f"[{' '.join(keys)}]" if keys else "")


def figures(path):
    """{(kind, place): rows of figures} of every table and figure that the comparison knows."""
    path = Path(path)
    library = read_library(path)
    found = {}

    def add(kind, place, value):
        if (kind, place) in found:
            raise CompareError(f"{path}: {place} appears twice")
        found[kind, place] = value

    def walk(group, place):
        for attribute in group.attributes:
            name = attribute.name
            if name in CAPACITANCE or name == "cell_leakage_power" or (name == "value" and group.group_name == "leakage_power"):
                add(kind_of(name), f"{place} {name}", [[number(attribute.value, f"{path}: {place} {name}")]])
        for child in group.groups:
            where = f"{place} {label(child)}".strip()
            if child.group_name in TIMING + ENERGY:
                values = [attribute.value for attribute in child.attributes if attribute.name == "values"]
                if len(values) != 1:
                    raise CompareError(f"{path}: {where} has {len(values)} values attributes, not one")
                add(kind_of(child.group_name), where, rows(values[0], f"{path}: {where}"))
            else:
                walk(child, where)

    walk(library, "")
    if not found:
        raise CompareError(f"{path} holds no table or figure to compare")
    return found


def differences(old, new):
    """{kind: (share, place, old figure, new figure, entries past the limit)}, the largest of each kind.

    Energy is taken against the largest entry of its table, because an internal energy is the
    small difference of the supply's energy and the load's, and crosses zero in places.
    """
    missing = sorted(place for _, place in old.keys() - new.keys())
    extra = sorted(place for _, place in new.keys() - old.keys())
    if missing or extra:
        raise CompareError(f"the files differ in their figures: {(missing or extra)[0]} is in one only")
    largest, past = {}, {}
    for (kind, place), before in sorted(old.items()):
        after = new[kind, place]
        if len(before) != len(after) or any(len(a) != len(b) for a, b in zip(before, after)):
            raise CompareError(f"{place} has another shape in the second file")
        scale = max(abs(value) for row in before for value in row)
        for row, (first, second) in enumerate(zip(before, after)):
            for column, (a, b) in enumerate(zip(first, second)):
                base = scale if kind == "energy" else abs(a)
                share = abs(b - a) / base if base else (0.0 if a == b else math.inf)
                past[kind] = past.get(kind, 0) + (share > LIMIT)
                if kind not in largest or share > largest[kind][0]:
                    largest[kind] = (share, f"{place} [{row}][{column}]", a, b)
    return {kind: (*figure, past[kind]) for kind, figure in largest.items()}


def report(largest):
    lines = [f"{'kind':12s} {'largest':>9s}  {'before':>11s} {'after':>11s}  {'past 1%':>7s}  where"]
    for kind in KINDS:
        if kind in largest:
            share, place, a, b, past = largest[kind]
            lines.append(f"{kind:12s} {100 * share:8.3f}%  {a:11.6g} {b:11.6g}  {past:7d}  {place}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("before", type=Path)
    parser.add_argument("after", type=Path)
    args = parser.parse_args(argv)
    try:
        largest = differences(figures(args.before), figures(args.after))
    except CompareError as problem:
        print(f"compare: {problem}", file=sys.stderr)
        return 1
    print(report(largest))
    over = [kind for kind, (share, *_) in largest.items() if share > LIMIT]
    if over:
        print(f"moved by more than {100 * LIMIT:g}%: {', '.join(over)}")
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
