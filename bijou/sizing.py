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


def _budget(reference, header):
    """The resistance that each path may have, in units of 1 / (W/L), the header's taken off."""
    reference = _exact(reference, "reference W/L")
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
    return budget


def size(network, reference, header=None):
    """W/L of every device, as Fractions, so that each path conducts like the reference.

    Paths are taken longest first, as in Digital CMOS Logic Circuits, Transistor Sizing,
    Example 2. Devices already sized by a longer path keep their W/L, and the devices still
    free on a path share what is left of its resistance equally. A header of W/L h shared
    by k loads is one more series device of W/L h / k on every path.
    """
    network = _network(network)
    budget = _budget(reference, header)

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


def resistance(path, sizes, header=None):
    """Resistance of one path in units of 1 / (W/L): its devices, and a header of W/L h for k
    loads as k / h."""
    total = sum(1 / _exact(sizes[name], f"W/L of {name}") for name in path)
    if header is not None:
        header_wl, loads = header
        total += _exact(loads, "header loads") / _exact(header_wl, "header W/L")
    return total


def _fill(network, budget, caps, sizes):
    """Sizes the free devices into `sizes`, the path that needs the widest share first. A free
    device whose share would pass its cap takes the cap, and the others on its path share what is
    left. Returns the capped devices of the first path that cannot reach the budget, else None."""
    pending = paths(network)
    capped = set()
    while True:
        widest = None
        for path in pending:
            free = [name for name in path if name not in sizes]
            if not free:
                continue
            left = budget - sum(1 / sizes[name] for name in path if name in sizes)
            share = len(free) / left if left > 0 else math.inf
            if widest is None or share > widest[0]:
                widest = (share, path, free, left)
        if widest is None:
            return None
        _, path, free, left = widest
        while free and left > 0:
            share = len(free) / left
            held = [name for name in free if caps[name] < share]
            if not held:
                sizes.update((name, share) for name in free)
                free = []
                break
            for name in held:
                sizes[name] = caps[name]
                capped.add(name)
                left -= 1 / caps[name]
                free.remove(name)
        if free or left < 0:
            return {name for name in path if name in capped} or set(path)


def _capped(network, budget, caps):
    """The method of size(), with each device held to its cap. A device capped on a path that then
    cannot reach the budget is fixed at its cap from the start, and the sizing is run again, so
    that the other devices of its paths make up for it. None where no such sizing exists."""
    fixed = set()
    while True:
        sizes = {name: caps[name] for name in fixed}
        failed = _fill(network, budget, caps, sizes)
        if failed is None:
            return sizes
        if failed <= fixed:
            return None
        fixed |= failed


def size_in_columns(network, reference, finger, header=None, floor=None):
    """W/L of every device and the gate columns it may take, at the fewest columns in all.

    One gate column holds a finger of W/L `finger`, and `floor` gives the columns that a device's
    input takes anyway (its fingers in the other network; 1 where not given). A device may then
    be as wide as its columns hold. Every assignment of columns is tried, fewest in all first, each
    sized by the method of size() with every device held to what its columns hold, so that a path
    is split unequally only where that saves a column. An assignment counts where no path ends up
    weaker than the method makes it. Of those with the fewest columns, the one of least total W/L
    wins, which is the method's own sizes wherever they are among them.

    Returns (sizes, columns), both keyed by device name.
    """
    network = _network(network)
    method = size(network, reference, header)
    budget = _budget(reference, header)
    finger = _exact(finger, "finger W/L")
    names = sorted(method)

    # floors from the other network
    floor = {} if floor is None else floor
    if not isinstance(floor, dict):
        raise ValueError(f"column floor must map device names to columns, not {floor!r}")
    for name, columns in floor.items():
        if name not in method:
            raise ValueError(f"column floor names {name!r}, which is not a device of the network")
        if isinstance(columns, bool) or not isinstance(columns, int) or columns < 1:
            raise ValueError(f"column floor of {name} must be a whole number of columns, not {columns!r}")
    lowest = {name: floor.get(name, 1) for name in names}

    # the method's own columns bound the search
    own = {name: max(lowest[name], math.ceil(method[name] / finger)) for name in names}
    most = sum(own.values())
    spare = most - sum(lowest.values())
    limits = {tuple(path): resistance(path, method) for path in paths(network)}

    found = {}
    for choice in product(*(range(lowest[name], lowest[name] + spare + 1) for name in names)):
        total = sum(choice)
        if total > most or (found and total > min(found)):
            continue
        columns = dict(zip(names, choice))
        caps = {name: columns[name] * finger for name in names}
        if all(method[name] <= caps[name] for name in names):
            sizes = dict(method)
        else:
            sizes = _capped(network, budget, caps)
        if sizes is None or any(resistance(path, sizes) > limit for path, limit in limits.items()):
            continue
        found.setdefault(total, []).append((sum(sizes.values()), choice, sizes, columns))
    if not found:
        raise ValueError("no assignment of columns holds the method's own sizes")
    _, _, sizes, columns = min(found[min(found)], key=lambda entry: entry[:2])
    return sizes, columns


def to_width(wl, length_nm=130, grid_nm=5):
    """Width in nm for a W/L at the given length, rounded up to the grid."""
    width = _exact(wl, "W/L") * _exact(length_nm, "length")
    grid = _exact(grid_nm, "grid")
    return int(math.ceil(width / grid) * grid)
