"""Rows, tracks and instances of an OpenROAD database as JSON; run by `openroad -python`.

Usage: openroad -python -exit bijou/odb_dump.py DATABASE.odb OUT.json
Runs in the tool's own Python, so it imports nothing of the project.
"""

import json
import sys

import odb


def box(rectangle):
    return [rectangle.xMin(), rectangle.yMin(), rectangle.xMax(), rectangle.yMax()]


def dump(path):
    database = odb.dbDatabase.create()
    if odb.read_db(database, path) is None:
        raise RuntimeError(f"{path} cannot be read as an OpenROAD database")
    chip = database.getChip()
    block = chip.getBlock() if chip else None
    if block is None:
        raise RuntimeError(f"{path} holds no design")

    rows = []
    for row in block.getRows():
        site = row.getSite()
        x, y = row.getOrigin()
        rows.append({"name": row.getName(), "x": x, "y": y, "sites": row.getSiteCount(),
                     "site": site.getName(), "site_width": site.getWidth(), "site_height": site.getHeight(),
                     "orient": row.getOrient()})

    tracks = []
    for grid in block.getTrackGrids():
        layer = grid.getTechLayer()
        tracks.append({"layer": layer.getName(), "direction": layer.getDirection(),
                       "x": list(grid.getGridX()), "y": list(grid.getGridY())})

    instances = []
    for instance in block.getInsts():
        master = instance.getMaster()
        x, y = instance.getLocation()
        instances.append({"name": instance.getName(), "master": master.getName(), "type": master.getType(),
                          "x": x, "y": y, "width": master.getWidth(), "height": master.getHeight(),
                          "placed": instance.isPlaced()})

    return {"design": block.getName(), "dbu": block.getDbUnitsPerMicron(), "die": box(block.getDieArea()),
            "core": box(block.getCoreArea()), "rows": rows, "tracks": tracks, "instances": instances}


def main(argv):
    if len(argv) != 3:
        print("usage: odb_dump.py DATABASE.odb OUT.json", file=sys.stderr)
        return 2
    try:
        content = dump(argv[1])
    except Exception as problem:
        print(f"odb_dump: {problem}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as out:
        json.dump(content, out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
