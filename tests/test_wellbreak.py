import klayout.db as db
import pytest

from bijou.cells import cell_table

NAME = "bijou_wellbreak"


def read(gds_folder, name):
    layout = db.Layout()
    layout.read(str(gds_folder / f"{name}.gds"))
    return layout, layout.cell(name)


def region(layout, top, template, name):
    return db.Region(top.begin_shapes_rec(layout.layer(*template.kit.layer(name)))).merged()


def nwell_moved(gds_folder, template, name, dx):
    layout, top = read(gds_folder, name)
    return region(layout, top, template, "NWell.drawing").moved(dx, 0)


# the drawn cell

def test_wellbreak_is_five_sites_with_rails_only(template, gds_folder):
    layout, top = read(gds_folder, NAME)
    width = 5 * template.site_width
    boundary = region(layout, top, template, "prBoundary.boundary")
    assert boundary.count() == 1
    assert boundary.bbox() == db.Box(0, 0, width, template.height)

    for name in ("NWell.drawing", "pSD.drawing", "Activ.drawing", "GatPoly.drawing", "Cont.drawing"):
        assert region(layout, top, template, name).is_empty(), f"{NAME} has {name}"

    metal = region(layout, top, template, "Metal1.drawing")
    half = template.rail_width // 2
    rails = {"VSS": db.Box(0, -half, width, half), "VDD": db.Box(0, template.height - half, width, template.height + half)}
    assert (metal ^ db.Region(list(rails.values()))).is_empty()
    texts = top.shapes(layout.layer(*template.kit.layer("Metal1.text")))
    labels = {shape.text.string: db.Point(shape.text.x, shape.text.y) for shape in texts.each() if shape.is_text()}
    assert set(labels) == set(rails)
    for net, box in rails.items():
        assert box.contains(labels[net]), f"label {net} is off its rail"


# wells on either side

@pytest.mark.parametrize("entry", [entry for entry in cell_table() if entry.name != NAME], ids=lambda entry: entry.name)
def test_every_nwell_passes_its_sides_by_the_counted_overhang(template, gds_folder, entry):
    layout, top = read(gds_folder, entry.name)
    frame = region(layout, top, template, "prBoundary.boundary").bbox()
    nwell = region(layout, top, template, "NWell.drawing").bbox()
    assert frame.left - nwell.left <= template.well_side_overhang
    assert nwell.right - frame.right <= template.well_side_overhang


@pytest.mark.parametrize("left, right", [("bijou_hdrsw_8", "bijou_inv_1"), ("bijou_inv_1", "bijou_hdrsw_8"),
                                         ("bijou_hdrsw_4", "bijou_inv_1"), ("bijou_inv_1", "bijou_hdrsw_4")])
def test_wells_either_side_keep_nwell_space(template, rules, gds_folder, left, right):
    """Two cells abutting the break from both sides, and the same two one site closer."""
    layout, top = read(gds_folder, left)
    start = region(layout, top, template, "prBoundary.boundary").bbox().right
    after = start + template.wellbreak_sites * template.site_width
    west = nwell_moved(gds_folder, template, left, 0)

    east = nwell_moved(gds_folder, template, right, after)
    assert west.separation_check(east, rules["NW_b1"]).is_empty()
    assert east.bbox().left - west.bbox().right == 2140

    closer = nwell_moved(gds_folder, template, right, after - template.site_width)
    found = west.separation_check(closer, rules["NW_b1"])
    assert not found.is_empty()
    assert closer.bbox().left - west.bbox().right == 1660
