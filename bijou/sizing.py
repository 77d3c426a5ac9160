"""Worst-case-path sizing of series and parallel transistor networks."""

import math
import re
from fractions import Fraction
from itertools import product


class Device:
    def __init__(self, name):
        if not isinstance(name, str) or not name:
            raise ValueError(f"device name must be a non-empty string, not {name!r}")
        self.name = name

    def names(self):
        return [self.name]

    def __eq__(self, other):
        return type(other) is Device and other.name == self.name

    def __repr__(self):
        return f"Device({self.name!r})"


class _Group:
    def __init__(self, *parts):
        if not parts:
            raise ValueError(f"{type(self).__name__} has no devices")
        for part in parts:
            if not isinstance(part, (Device, _Group)):
                raise ValueError(f"{type(self).__name__} holds {part!r}, which is not a device or group")

        # repeats show up at the innermost group that holds both
        seen = set()
        for part in parts:
            for name in part.names():
                if name in seen:
                    raise ValueError(f"device {name} is repeated in the network")
                seen.add(name)
        self.parts = parts

    def names(self):
        return [name for part in self.parts for name in part.names()]

    def __eq__(self, other):
        return type(other) is type(self) and other.parts == self.parts

    def __repr__(self):
        return f"{type(self).__name__}({', '.join(map(repr, self.parts))})"


class Series(_Group):
    pass


class Parallel(_Group):
    pass


_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|(\S))")


def parse(text, prefix=""):
    """Reads a network such as "A (B + C D)": juxtaposition or * is series, + is parallel.

    Names are whole words, separated by spaces, and each becomes Device(prefix + name).
    """
    if text is None:
        raise ValueError("no network given")
    if not isinstance(text, str):
        raise ValueError(f"network text must be a string, not {text!r}")

    # tokens
    tokens = []
    for match in _TOKEN.finditer(text):
        name, symbol = match.groups()
        if symbol is not None and symbol not in "()+*":
            raise ValueError(f"unknown token {symbol!r} in network {text!r}")
        tokens.append(name or symbol)
    if not tokens:
        raise ValueError("empty network")

    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def parallel():
        branches = [series()]
        while peek() == "+":
            take()
            branches.append(series())
        return branches[0] if len(branches) == 1 else Parallel(*branches)

    def series():
        parts = [factor()]
        while peek() is not None and peek() not in "+)":
            if peek() == "*":
                take()
            parts.append(factor())
        return parts[0] if len(parts) == 1 else Series(*parts)

    def factor():
        token = peek()
        if token is None or token in "+*)":
            where = "at the end" if token is None else f"before {token!r}"
            raise ValueError(f"empty branch {where} in network {text!r}")
        take()
        if token != "(":
            return Device(prefix + token)
        inner = parallel()
        if peek() != ")":
            raise ValueError(f"unbalanced brackets in network {text!r}: missing ')'")
        take()
        return inner

    network = parallel()
    if peek() is not None:
        raise ValueError(f"unbalanced brackets in network {text!r}: unexpected ')'")
    return network


def _network(network):
    if network is None:
        raise ValueError("no network given")
    if not isinstance(network, (Device, _Group)):
        raise ValueError(f"{network!r} is not a network; build it with Device, Series and Parallel or parse()")
    return network


def _exact(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float, Fraction)):
        raise ValueError(f"{what} must be a number, not {value!r}")

    # a float goes through its shortest decimal, so 1.3 is read as 13/10
    exact = Fraction(repr(value)) if isinstance(value, float) else Fraction(value)
    if not exact > 0:
        raise ValueError(f"{what} must be positive, not {value!r}")
    return exact


def paths(network):
    """Every conducting path from output to rail, each a list of device names."""
    network = _network(network)
    if isinstance(network, Device):
        return [[network.name]]
    if isinstance(network, Parallel):
        return [path for part in network.parts for path in paths(part)]
    return [sum(pieces, []) for pieces in product(*(paths(part) for part in network.parts))]


def equivalent(network, sizes):
    """The equivalent W/L of a network whose devices have the given W/L."""
    network = _network(network)
    if isinstance(network, Device):
        if network.name not in sizes:
            raise ValueError(f"no W/L given for device {network.name}")
        return _exact(sizes[network.name], f"W/L of {network.name}")
    values = [equivalent(part, sizes) for part in network.parts]
    if isinstance(network, Parallel):
        return sum(values)
    return 1 / sum(1 / value for value in values)


def size(network, reference, header=None):
    """W/L of every device, as Fractions, so that each path conducts like the reference.

    Paths are taken longest first, as in Digital CMOS Logic Circuits, Transistor Sizing,
    Example 2. Devices already sized by a longer path keep their W/L, and the devices still
    free on a path share what is left of its resistance equally. A header of W/L h shared
    by k loads is one more series device of W/L h / k on every path.
    """
    network = _network(network)
    reference = _exact(reference, "reference W/L")

    # header resistance
    budget = 1 / reference
    if header is not None:
        try:
            header_wl, loads = header
        except (TypeError, ValueError):
            raise ValueError(f"header must be a pair (W/L, loads), not {header!r}") from None
        header_resistance = _exact(loads, "header loads") / _exact(header_wl, "header W/L")
        if header_resistance >= budget:
            raise ValueError(f"header of W/L {header_wl} for {loads} loads is weaker than the "
                             f"reference W/L {reference} on its own, so no device size reaches it")
        budget -= header_resistance

    # longest paths first
    sizes = {}
    for path in sorted(paths(network), key=len, reverse=True):
        free = [name for name in path if name not in sizes]
        if not free:
            continue
        left = budget - sum(1 / sizes[name] for name in path if name in sizes)
        for name in free:
            sizes[name] = len(free) / left
    return sizes


def to_width(wl, length_nm=130, grid_nm=5):
    """Width in nm for a W/L at the given length, rounded up to the grid."""
    width = _exact(wl, "W/L") * _exact(length_nm, "length")
    grid = _exact(grid_nm, "grid")
    return int(math.ceil(width / grid) * grid)
