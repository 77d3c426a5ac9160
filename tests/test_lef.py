import re

import klayout.db as db
import pytest

from bijou.cells import cell
from bijou.lef import LefError, abstract
from bijou.lef import main as write_lef

INVERTER = cell("bijou_inv_1")


def nm(text):
    return round(float(text) * 1000)


def lef_pins(text):
    """{pin: {(x1, y1, x2, y2) in nm}} from the Metal1 RECTs of each PIN."""
    pins = {}
    for name, body in re.findall(r"^\s*PIN (\S+)\s*$(.*?)^\s*END \1\s*$", text, re.S | re.M):
        layers = re.findall(r"LAYER (\S+) ;((?:\s*RECT [^;]*;)*)", body)
        assert [layer for layer, _ in layers] == ["Metal1"], f"pin {name} is not on Metal1 alone"
        pins[name] = {tuple(nm(value) for value in rect.split())
                      for rect in re.findall(r"RECT ([^;]*);", layers[0][1])}
    return pins


def lef_obstructions(text):
    """{layer: {(x1, y1, x2, y2) in nm}} from the OBS block."""
    block = re.search(r"^\s*OBS\s*$(.*?)^\s*END\s*$", text, re.S | re.M)
    if not block:
        return {}
    return {layer: {tuple(nm(value) for value in rect.split()) for rect in re.findall(r"RECT ([^;]*);", rects)}
            for layer, rects in re.findall(r"LAYER (\S+) ;((?:\s*RECT [^;]*;)*)", block.group(1))}


def layer(layout, template, name):
    return layout.layer(*template.kit.layer(name))


def edited(gds_folder, tmp_path, edit, name="bijou_inv_1"):
    """A copy of a built cell's GDS in tmp_path, changed by edit(layout, cell)."""
    layout = db.Layout()
    layout.read(str(gds_folder / f"{name}.gds"))
    edit(layout, layout.cell(name))
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


def test_pins_equal_labelled_shapes(template, gds_folder):
    gds = gds_folder / "bijou_inv_1.gds"
    pins = lef_pins(abstract(INVERTER, gds, template))

    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell("bijou_inv_1")
    pin_shapes = [shape.box for shape in top.shapes(layer(layout, template, "Metal1.pin")).each()]
    merged = db.Region(pin_shapes).merged()
    expected = {}
    for shape in top.shapes(layer(layout, template, "Metal1.text")).each():
        owner = [polygon for polygon in merged.each() if polygon.inside(shape.text.position())]
        assert len(owner) == 1, f"label {shape.text.string} is on {len(owner)} pin shapes"
        expected[shape.text.string] = {(box.left, box.bottom, box.right, box.top) for box in pin_shapes
                                       if owner[0].inside(box.center())}

    assert set(expected) == set(INVERTER.ports)
    assert pins == expected


def test_obstructions_cover_other_metal(template, gds_folder, tmp_path):
    extra = db.Box(600, 1000, 800, 1200)
    gds = edited(gds_folder, tmp_path,
                 lambda layout, top: top.shapes(layer(layout, template, "Metal1.drawing")).insert(extra))
    text = abstract(INVERTER, gds, template)

    assert (600, 1000, 800, 1200) in lef_obstructions(text).get("Metal1", set())
    assert all((600, 1000, 800, 1200) not in rects for rects in lef_pins(text).values())
    assert "OBS" not in abstract(INVERTER, gds_folder / "bijou_inv_1.gds", template)


def test_missing_gds_fails(template, tmp_path):
    with pytest.raises(LefError, match="is missing"):
        abstract(INVERTER, tmp_path / "bijou_inv_1.gds", template)


def test_gds_without_the_cell_fails(template, gds_folder):
    with pytest.raises(LefError, match="has no cell bijou_inv_1"):
        abstract(INVERTER, gds_folder / "bijou_tap.gds", template)


def test_cell_without_boundary_fails(template, gds_folder, tmp_path):
    gds = edited(gds_folder, tmp_path, lambda layout, top: top.clear(layer(layout, template, "prBoundary.boundary")))
    with pytest.raises(LefError, match="has no prBoundary"):
        abstract(INVERTER, gds, template)


def test_unlabelled_pin_shape_fails(template, gds_folder, tmp_path):
    def edit(layout, top):
        for name in ("Metal1.drawing", "Metal1.pin"):
            top.shapes(layer(layout, template, name)).insert(db.Box(600, 1000, 800, 1200))

    with pytest.raises(LefError, match="pin shape at .* has no label"):
        abstract(INVERTER, edited(gds_folder, tmp_path, edit), template)


def test_label_off_pin_fails(template, gds_folder, tmp_path):
    def edit(layout, top):
        top.shapes(layer(layout, template, "Metal1.text")).insert(db.Text("B", db.Trans(700, 1100)))

    with pytest.raises(LefError, match="label B on Metal1 is on no pin shape"):
        abstract(INVERTER, edited(gds_folder, tmp_path, edit), template)


def test_wrong_height_fails(template, gds_folder, tmp_path):
    def edit(layout, top):
        index = layer(layout, template, "prBoundary.boundary")
        top.clear(index)
        top.shapes(index).insert(db.Box(0, 0, 3 * template.site_width, template.height + template.grid))

    with pytest.raises(LefError, match="is not on the bijou_site grid"):
        abstract(INVERTER, edited(gds_folder, tmp_path, edit), template)


def test_site_lef_size(template, gds_folder, tmp_path):
    assert write_lef(["--gds", str(gds_folder), "--out", str(tmp_path)]) == 0
    text = (tmp_path / "bijou_site.lef").read_text()
    width, height = re.search(r"^\s*SIZE (\S+) BY (\S+) ;", text, re.M).groups()
    assert (nm(width), nm(height)) == (template.site_width, template.height)
