"""Corners, table axes and thresholds of the library."""

import tomllib
from dataclasses import dataclass

from bijou import ROOT

LIMITS = ROOT / "signoff" / "bijou.limits.toml"

# table axes, the kit's own, so that our tables and sg13g2_stdcell's meet at the same points
SLEWS_NS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
LOADS_PF = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)

DELAY_THRESHOLD = 0.5
SLEW_LOWER = 0.2
SLEW_UPPER = 0.8


class ConditionsError(Exception):
    """A corner cannot be read."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def corners(path=LIMITS):
    """The corners of the specification, in its order."""
    try:
        with open(path, "rb") as file:
            entries = tomllib.load(file).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as problem:
        raise ConditionsError(f"corners cannot be read from {path}: {problem}") from None
    found = []
    for entry in entries:
        try:
            found.append(Corner(str(entry["name"]), str(entry["process"]), float(entry["vdd"]), float(entry["temp"])))
        except (KeyError, TypeError, ValueError) as problem:
            raise ConditionsError(f"corner {entry!r} in {path} is incomplete: {problem}") from None
    if not found:
        raise ConditionsError(f"{path} has no [[corner]]")
    return found


def corner(name, path=LIMITS):
    for entry in corners(path):
        if entry.name == name:
            return entry
    raise ConditionsError(f"no corner {name} in {path}")


def loads_for(drive=1):
    """Load axis of a cell: the lightest load, then the others scaled by the cell's drive, as the
    kit scales its own tables."""
    return (LOADS_PF[0],) + tuple(round(load * drive, 6) for load in LOADS_PF[1:])


def ramp_ns(slew_ns):
    """Full length of a straight input ramp whose 20 to 80% time is the slew."""
    return slew_ns / (SLEW_UPPER - SLEW_LOWER)


def check_axis(name, axis, value):
    """A value for a table must lie on the table's axis range."""
    if not axis[0] <= value <= axis[-1]:
        raise ValueError(f"{name} {value} is outside the table ({axis[0]} to {axis[-1]})")
    return value
