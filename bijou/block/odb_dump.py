"""Rows, tracks, instances and supply wiring of an OpenROAD database as JSON; run by `openroad -python`.

Usage: openroad -python -exit bijou/block/odb_dump.py DATABASE.odb OUT.json [NET ...]
The special wires of the named supply nets are dumped, of VDDV when none is named.
Runs in the tool's own Python, so it imports nothing of the project.
"""

import json
import sys

import odb


def box(rectangle):
    return [rectangle.xMin(), rectangle.yMin(), rectangle.xMax(), rectangle.yMax()]


def via_entry(sbox):
    """A via of a special wire: its layers and cut count, None where they cannot be read."""
    via = sbox.getBlockVia()
    definition = via if via is not None else sbox.getTechVia()
    x, y = sbox.getViaXY()
    entry = {"via": definition.getName() if definition else None, "x": x, "y": y, "box": box(sbox),
             "bottom": None, "cut": None, "top": None, "cuts": None}
    if definition is None:
        return entry

    # from the parameters of a generated array
    if definition.hasParams() and not definition.getPattern():
        parameters = definition.getViaParams()
        layers = (parameters.getBottomLayer(), parameters.getCutLayer(), parameters.getTopLayer())
        if all(layers):
            entry.update(bottom=layers[0].getName(), cut=layers[1].getName(), top=layers[2].getName(),
                         cuts=parameters.getNumCutRows() * parameters.getNumCutCols())
        return entry

    # from the cut shapes of a fixed via
    cuts = [shape.getTechLayer() for shape in definition.getBoxes()
            if shape.getTechLayer() is not None and shape.getTechLayer().getType() == "CUT"]
    bottom, top = definition.getBottomLayer(), definition.getTopLayer()
    entry.update(bottom=bottom.getName() if bottom else None, top=top.getName() if top else None)
    if len({layer.getName() for layer in cuts}) == 1:
        entry.update(cut=cuts[0].getName(), cuts=len(cuts))
    return entry


def supply(net):
    """The special wires and vias of a supply net."""
    wires, vias = [], []
    for swire in net.getSWires():
        for sbox in swire.getWires():
            if sbox.isVia():
                vias.append(via_entry(sbox))
            else:
                wires.append({"layer": sbox.getTechLayer().getName(), "box": box(sbox),
                              "shape": sbox.getWireShapeType()})
    return {"wires": wires, "vias": vias}


def dump(path, nets=("VDDV",)):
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

    # Sheet resistance of routing layers and resistance per cut of cut layers, in ohm, as the database
    # holds them. The flow's setRC.tcl (set_layer_rc) overwrites the LEF's values in every database it saves.
    layers = []
    for layer in database.getTech().getLayers():
        layers.append({"name": layer.getName(), "type": layer.getType(), "level": layer.getRoutingLevel(),
                       "resistance": layer.getResistance()})

    supplies = {}
    for name in nets:
        net = block.findNet(name)
        if net is not None:
            supplies[name] = supply(net)

    return {"design": block.getName(), "dbu": block.getDbUnitsPerMicron(), "die": box(block.getDieArea()),
            "core": box(block.getCoreArea()), "rows": rows, "tracks": tracks, "instances": instances,
            "layers": layers, "supplies": supplies}


def main(argv):
    if len(argv) < 3:
        print("usage: odb_dump.py DATABASE.odb OUT.json [NET ...]", file=sys.stderr)
        return 2
    try:
        content = dump(argv[1], argv[3:] or ("VDDV",))
    except Exception as problem:
        print(f"odb_dump: {problem}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as out:
        json.dump(content, out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
