import re
import shutil

import klayout.db as db
import pytest

import bijou.lef
from bijou.cells import cell
from bijou.lef import LefError, abstract, boxes
from bijou.lef import main as write_lef

INVERTER = cell("bijou_inv_1")


def nm(text):
    return round(float(text) * 1000)


def lef_pins(text):
    """{pin: {(x1, y1, x2, y2) in nm}} from the Metal1 RECTs of each PIN."""
    pins = {}
    for name, body in re.findall(r"^\s*PIN (\S+)\s*$(.*?)^\s*END \1\s*$", text, re.S | re.M):
        layers = re.findall(r"^\s*LAYER (\S+) ;((?:\s*RECT [^;]*;)*)", body, re.M)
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


@pytest.mark.parametrize("below", ["", "sub"])
def test_an_out_folder_on_a_file_stops_with_one_line(gds_folder, tmp_path, capsys, below):
    blocker = tmp_path / "somefile"
    blocker.write_text("not a folder")
    out = blocker / below if below else blocker
    assert write_lef(["--gds", str(gds_folder), "--out", str(out)]) == 1
    assert capsys.readouterr().err.splitlines() == [f"lef: cannot make the folder {out}: {blocker} is a file"]


def test_site_lef_size(template, gds_folder, tmp_path):
    assert write_lef(["--gds", str(gds_folder), "--out", str(tmp_path)]) == 0
    text = (tmp_path / "bijou_site.lef").read_text()
    width, height = re.search(r"^\s*SIZE (\S+) BY (\S+) ;", text, re.M).groups()
    assert (nm(width), nm(height)) == (template.site_width, template.height)


def test_a_cell_that_cannot_be_abstracted_loses_its_old_lef_and_the_next_is_written(gds_folder, tmp_path,
                                                                                     monkeypatch, capsys):
    gds = tmp_path / "gds"
    gds.mkdir()
    (gds / "bijou_inv_1.gds").write_bytes(b"not a layout")
    shutil.copy(gds_folder / "bijou_tap.gds", gds)
    out = tmp_path / "lef"
    out.mkdir()
    for name in ("bijou_inv_1", "bijou_tap"):
        (out / f"{name}.lef").write_text("an older abstract")
    monkeypatch.setattr(bijou.lef, "cell_table", lambda: (INVERTER, cell("bijou_tap")))

    assert write_lef(["--gds", str(gds), "--out", str(out)]) == 1
    assert not (out / "bijou_inv_1.lef").exists()
    assert (out / "bijou_tap.lef").read_text().startswith("# Generated by bijou/lef.py")
    error = capsys.readouterr().err.splitlines()
    assert len(error) == 1 and error[0].startswith("lef: bijou_inv_1: GDS ")


def test_each_cell_that_cannot_be_abstracted_has_its_line_after_the_count(gds_folder, tmp_path, monkeypatch, capsys):
    gds = tmp_path / "gds"
    gds.mkdir()
    shutil.copy(gds_folder / "bijou_tap.gds", gds)
    monkeypatch.setattr(bijou.lef, "cell_table", lambda: (INVERTER, cell("bijou_tap"), cell("bijou_fill_1")))

    assert write_lef(["--gds", str(gds), "--out", str(tmp_path / "lef")]) == 1
    assert (tmp_path / "lef" / "bijou_tap.lef").is_file()
    lines = capsys.readouterr().err.splitlines()
    assert lines[0] == "lef: 2 of 3 cells could not be abstracted"
    assert [line.split(":")[1].strip() for line in lines[1:]] == ["bijou_inv_1", "bijou_fill_1"]


# supplies on Metal2
HEADER = cell("bijou_hdrsw_8")


def pin_layers(text, net):
    """{layer: {(x1, y1, x2, y2) in nm}} of one PIN, and whether it is SHAPE ABUTMENT."""
    body = re.search(rf"^\s*PIN {net}\s*$(.*?)^\s*END {net}\s*$", text, re.S | re.M).group(1)
    layers = {layer: {tuple(nm(value) for value in rect.split()) for rect in re.findall(r"RECT ([^;]*);", rects)}
              for layer, rects in re.findall(r"^\s*LAYER (\S+) ;((?:\s*RECT [^;]*;)*)", body, re.M)}
    return layers, "SHAPE ABUTMENT" in body


@pytest.mark.parametrize("name", ["bijou_hdrsw_8", "bijou_hdrsw_4"])
def test_metal2_supply_pin_and_its_metal1_under_obs(template, gds_folder, name):
    gds = gds_folder / f"{name}.gds"
    text = abstract(cell(name), gds, template)
    layers, abutment = pin_layers(text, "VDD")
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(name)
    spine = {(box.left, box.bottom, box.right, box.top)
             for box in (shape.box for shape in top.shapes(layer(layout, template, "Metal2.pin")).each())}
    assert layers == {"Metal2": spine} and not abutment
    assert pin_layers(text, "VDDV")[1] and pin_layers(text, "VSS")[1]

    # VDD's Metal1 inside the cell is an obstruction, never a pin
    drawn = db.Region(top.begin_shapes_rec(layer(layout, template, "Metal1.drawing")))
    pins = db.Region(top.begin_shapes_rec(layer(layout, template, "Metal1.pin")))
    rest = {(box.left, box.bottom, box.right, box.top) for box in boxes(drawn - pins)}
    assert rest and lef_obstructions(text)["Metal1"] == rest


def test_metal2_label_off_its_pin_fails(template, gds_folder, tmp_path):
    def edit(layout, top):
        top.shapes(layer(layout, template, "Metal2.text")).insert(db.Text("VDD", db.Trans(300, 1700)))

    with pytest.raises(LefError, match="label VDD on Metal2 is on no pin shape"):
        abstract(HEADER, edited(gds_folder, tmp_path, edit, "bijou_hdrsw_8"), template)


def test_unlabelled_metal2_pin_shape_fails(template, gds_folder, tmp_path):
    def edit(layout, top):
        for name in ("Metal2.drawing", "Metal2.pin"):
            top.shapes(layer(layout, template, name)).insert(db.Box(600, 1000, 900, 1400))

    with pytest.raises(LefError, match="Metal2 pin shape at .* has no label"):
        abstract(HEADER, edited(gds_folder, tmp_path, edit, "bijou_hdrsw_8"), template)


def test_metal2_pin_off_drawn_metal_fails(template, gds_folder, tmp_path):
    def edit(layout, top):
        top.clear(layer(layout, template, "Metal2.drawing"))

    with pytest.raises(LefError, match="Metal2 pin shape is not over drawn Metal2"):
        abstract(HEADER, edited(gds_folder, tmp_path, edit, "bijou_hdrsw_8"), template)


def test_only_a_rail_abuts(template, gds_folder, tmp_path):
    # the inverter's VDD rail cut back by one grid step from the right side is no rail
    def edit(layout, top):
        index = layer(layout, template, "Metal1.drawing")
        pins = layer(layout, template, "Metal1.pin")
        for which in (index, pins):
            for shape in list(top.shapes(which).each()):
                box = shape.box
                if box.top > template.height and box.right == INVERTER.sites * template.site_width:
                    shape.box = db.Box(box.left, box.bottom, box.right - template.grid, box.top)

    text = abstract(INVERTER, edited(gds_folder, tmp_path, edit), template)
    assert not pin_layers(text, "VDD")[1] and pin_layers(text, "VSS")[1]
