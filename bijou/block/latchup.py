"""Latch-up distances of a layout, from every portion of P+ Activ in NWell and N+ Activ in the
substrate to the nearest tie of the kit's LU.a and LU.b."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from bijou.gds import read_cell
from bijou.kit import Kit, command

# Ties are grown by a polygon inside the circle of the distance, so up to 20 um a figure lies at
# most three database units (3 nm in our layouts) above the exact distance. It can lie below it
# only by the rounding of a boolean to the grid, one unit at most.
CIRCLE_VERTICES = 512

# layers that every layout must hold, and the kit's exclusions from N+ Activ and the PWell
LAYERS = {"activ": "Activ.drawing", "implant": "pSD.drawing", "nwell": "NWell.drawing",
          "poly": "GatPoly.drawing", "contact": "Cont.drawing"}
EXCLUSIONS = {"n_block": "nSD.block", "pwell_block": "PWell.block"}

KINDS = {"nwell": ("P+ Activ in NWell", "NWell tie", "LU_a", "LU.a"),
         "pwell": ("N+ Activ in PWell", "substrate tie", "LU_b", "LU.b")}


class LatchupError(Exception):
    """The layout cannot be measured."""


@dataclass
class Reach:
    distance: int          # database units
    spot: db.Box           # the last part left uncovered


# layout
def load(gds, name=None):
    return read_cell(gds, name, LatchupError)


def flat(layout, top, kit, name, required):
    number, datatype = kit.layer(name)
    index = layout.find_layer(number, datatype)
    region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
    if required and region.is_empty():
        raise LatchupError(f"cell {top.name} has no shapes on {name} ({number}/{datatype})")
    region.merge()
    return region


# wells, devices and ties in the kit's own terms
def regions(layout, top, kit):
    """(P+ Activ in NWell, NWell ties, N+ Activ in PWell, substrate ties, NWell)."""
    layers = {key: flat(layout, top, kit, name, True) for key, name in LAYERS.items()}
    for key, name in EXCLUSIONS.items():
        layers[key] = flat(layout, top, kit, name, False) if name in kit.layers else db.Region()

    activ, nwell, contact = layers["activ"], layers["nwell"], layers["contact"]
    n_plus = activ - layers["implant"] - layers["n_block"]
    p_plus = activ & layers["implant"]
    outside = nwell + layers["pwell_block"]
    gates = activ & layers["poly"]

    # A tie is Activ of the well's own doping that no gate touches and a contact reaches, so a
    # source or drain beside a channel is never one, while an abutted tie beside one still is.
    def ties(candidates):
        return candidates.not_interacting(gates).interacting(contact)

    return (p_plus & nwell, ties(n_plus & nwell),
            n_plus - outside, ties(p_plus - outside), nwell)


# distance
def hull(points):
    """Convex hull, counter-clockwise from the lowest point, without collinear points."""
    points = sorted(set(points))

    def half(sequence):
        chain = []
        for point in sequence:
            while len(chain) > 1 and cross(chain[-2], chain[-1], point) <= 0:
                chain.pop()
            chain.append(point)
        return chain[:-1]

    chain = half(points) + half(reversed(points))
    start = min(range(len(chain)), key=lambda index: (chain[index][1], chain[index][0]))
    return chain[start:] + chain[:start]


def cross(origin, first, second):
    return ((first[0] - origin[0]) * (second[1] - origin[1])
            - (first[1] - origin[1]) * (second[0] - origin[0]))


def circle(radius):
    """A convex polygon inside the circle: corners of a regular one rounded toward the centre."""
    points = []
    for step in range(CIRCLE_VERTICES):
        angle = 2 * math.pi * step / CIRCLE_VERTICES
        points.append((math.trunc(radius * math.cos(angle)), math.trunc(radius * math.sin(angle))))
    return hull(points)


def convex_sum(first, second):
    """Minkowski sum of two convex polygons given counter-clockwise from their lowest points."""
    count_first, count_second = len(first), len(second)
    first = first + first[:2]
    second = second + second[:2]
    result = []
    i = j = 0
    while i < count_first or j < count_second:
        (ax, ay), (bx, by) = first[i], second[j]
        result.append(db.Point(ax + bx, ay + by))
        (cx, cy), (dx, dy) = first[i + 1], second[j + 1]
        turn = (cx - ax) * (dy - by) - (cy - ay) * (dx - bx)
        if turn >= 0 and i < count_first:
            i += 1
        if turn <= 0 and j < count_second:
            j += 1
    return db.Polygon(result)


def grown(pieces, radius):
    disc = circle(radius)
    return db.Region([convex_sum(hull((point.x, point.y) for point in piece.each_point_hull()), disc)
                      for piece in pieces.each()])


def least(left, cover, low, high, gallop=False):
    """The least distance in (low, high] at which cover(left, distance) leaves nothing of left,
    and what it leaves one unit below. Left must be what is left uncovered at low. With gallop,
    steps up from low double until one covers, for an answer expected near low."""
    if not cover(left, high).is_empty():
        raise LatchupError(f"ties grown by {high} database units still leave Activ uncovered")
    step = 1
    while gallop and low + step < high:
        part = cover(left, low + step)
        if part.is_empty():
            high = low + step
            break
        low, left = low + step, part
        step *= 2

    while high - low > 1:
        middle = (low + high) // 2
        part = cover(left, middle)
        if part.is_empty():
            high = middle
        else:
            low, left = middle, part
    return high, left


def reach(targets, ties):
    """The least distance, to one database unit, within which the ties cover every target."""
    left = targets - ties
    if left.is_empty():
        return Reach(0, db.Box())

    # The greatest distance along x or y comes first, from ties grown by squares. A square of
    # half-side s lies inside a circle of radius s sqrt 2, and a circle inside a square. In a row
    # the distance lies close above the square's, because the rise to a tie is small.
    frame = targets.bbox() + ties.bbox()
    square = lambda part, side: part - ties.minkowski_sum(db.Box(-side, -side, side, side))
    side, _ = least(left, square, 0, max(frame.width(), frame.height()))

    # What is left uncovered at one distance holds all that is left at a greater one, and only
    # ties within the distance of it can cover it.
    pieces = db.Region(ties.decompose_convex())
    pieces.merged_semantics = False
    disc = lambda part, radius: part - grown(pieces.interacting(part.sized(radius)), radius)
    slack = math.cos(math.pi / CIRCLE_VERTICES)
    low = side - 1
    high = math.ceil(side * math.sqrt(2) / slack) + 2
    left = square(left, max(0, math.floor((low * slack - 2) / math.sqrt(2))))
    distance, left = least(left, disc, low, high, gallop=True)
    return Reach(distance, left.bbox())


def nwell_reach(targets, ties, nwell, layout):
    """The worst well: an NWell is tied only by ties inside it."""
    worst = Reach(0, db.Box())
    for well in nwell.each():
        inside = db.Region(well)
        here = targets.interacting(inside)
        if here.is_empty():
            continue
        own = ties.interacting(inside)
        if own.is_empty():
            spot = here.bbox()
            raise LatchupError(f"the NWell around {box_um(spot, layout)} holds P+ Activ and no NWell tie")
        result = reach(here, own)
        if result.distance > worst.distance:
            worst = result
    return worst


def measure(gds, name=None, kit=None):
    """{"nwell"/"pwell": (distance in um, spot in um)}."""
    kit = kit or Kit()
    layout, top = load(gds, name)
    p_targets, n_ties, n_targets, p_ties, nwell = regions(layout, top, kit)
    for kind, targets in (("nwell", p_targets), ("pwell", n_targets)):
        if targets.is_empty():
            raise LatchupError(f"cell {top.name} has no {KINDS[kind][0]}")
    if p_ties.is_empty():
        raise LatchupError(f"cell {top.name} has N+ Activ in PWell and no substrate tie")

    # The substrate is one body, so any substrate tie serves, as in the kit's LU.b.
    results = {"nwell": nwell_reach(p_targets, n_ties, nwell, layout), "pwell": reach(n_targets, p_ties)}
    return {kind: (result.distance * layout.dbu, box_um(result.spot, layout)) for kind, result in results.items()}


def box_um(box, layout):
    centre = box.center()
    return f"({centre.x * layout.dbu:.3f}, {centre.y * layout.dbu:.3f}) um"


@command
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("--cell", help="default: the GDS's only top cell")
    parser.add_argument("--check", action="store_true", help="exit 2 when a distance is beyond the kit's limit")
    args = parser.parse_args(argv)

    try:
        kit = Kit()
        limits = {kind: kit.rule(rule) for kind, (_, _, rule, _) in KINDS.items()}
        results = measure(args.gds, args.cell, kit)
    except LatchupError as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1

    for kind, (distance, spot) in results.items():
        print(f"{kind}_um = {distance:.3f}")
    print(f"latchup_um = {max(distance for distance, _ in results.values()):.3f}")

    beyond = False
    for kind, (distance, spot) in results.items():
        target, tie, _, rule = KINDS[kind]
        print(f"note: the farthest {target} is near {spot}, {distance:.3f} um from its nearest {tie} "
              f"({rule} allows {limits[kind]:g} um)", file=sys.stderr)
        if args.check and distance > limits[kind]:
            print(f"error: {target} lies beyond {rule}", file=sys.stderr)
            beyond = True
    return 2 if beyond else 0


if __name__ == "__main__":
    sys.exit(main())
