"""Checks that every vertical routing track of a placed or routed database lies on a site centre."""

import argparse
import sys
from pathlib import Path

from bijou.block.database import DatabaseError, read
from bijou.kit import command


class TrackError(Exception):
    """The tracks of a database cannot be judged."""


def vertical_tracks(content):
    """(layer, x) of every vertical track, in database units."""
    tracks = []
    for grid in content["tracks"]:
        tracks += [(grid["layer"], x) for x in grid["x"]]
    return tracks


def off_centre(content):
    """Vertical tracks that miss the site centres of some row, as (layer, x, row)."""
    rows = content["rows"]
    if not rows:
        raise TrackError(f"{content['design']} has no rows")
    tracks = vertical_tracks(content)
    if not tracks:
        raise TrackError(f"{content['design']} has no vertical tracks")
    misses = []
    for row in rows:
        width = row["site_width"]
        if width <= 0 or width % 2:
            raise TrackError(f"row {row['name']} has a site of {width} database units, with no centre on the grid")
        centre = row["x"] + width // 2
        misses += [(layer, x, row["name"]) for layer, x in tracks if (x - centre) % width]
    return misses


def check(path):
    """A line for each miss, and a last line with the verdict; True when every track is on a centre."""
    content = read(path)
    misses = off_centre(content)
    dbu = content["dbu"]
    layers = sorted({layer for layer, _ in vertical_tracks(content)})
    lines = [f"{layer} track at x = {x / dbu:.3f} um is off the site centres of row {row}"
             for layer, x, row in misses[:20]]
    if len(misses) > 20:
        lines.append(f"and {len(misses) - 20} more")
    count = len(vertical_tracks(content))
    verdict = "off" if misses else "on"
    lines.append(f"{path}: {len(misses) if misses else count} of {count} vertical tracks on "
                 f"{', '.join(layers)} {verdict} the site centres of {len(content['rows'])} rows")
    return not misses, lines


@command
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("database", type=Path, help="an OpenROAD database (.odb)")
    args = parser.parse_args(argv)
    try:
        passed, lines = check(args.database)
    except (DatabaseError, TrackError) as problem:
        print(f"tracks: {problem}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
