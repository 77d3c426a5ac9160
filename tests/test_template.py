import copy
import math
import re
from pathlib import Path

import klayout.db as db
import pytest

from bijou.cells import cell_table, size_table
from bijou.kit import KIT, RULE_FILE, TECH_LEF, KitError
from bijou.template import Template, TemplateError

CASES = Path(__file__).resolve().parent / "cases"
KIT_CDL = "libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"


def lef_pitch(kit_folder, layer):
    text = (kit_folder / TECH_LEF).read_text()
    block = re.search(rf"^LAYER {layer}\s*$(.*?)^END {layer}\s*$", text, re.S | re.M).group(1)
    return round(float(re.search(r"^\s*PITCH\s+(\S+)\s*;", block, re.M).group(1)) * 1000)


def up(value, grid):
    return math.ceil(value / grid) * grid


def nanometres(text):
    number, unit = re.fullmatch(r"([\d.]+)([un])", text).groups()
    return round(float(number) * (1000 if unit == "u" else 1))


def kit_inverter(kit_folder):
    """Device widths of the kit's sg13g2_inv_1, {model: nm}."""
    text = (kit_folder / KIT_CDL).read_text()
    body = re.search(r"^\.SUBCKT sg13g2_inv_1 .*?^\.ENDS", text, re.S | re.M).group(0)
    return {model: nanometres(width) for model, width in re.findall(r"^M\S+ .*?(sg13_lv_\w+) .*?w=(\S+)", body, re.M)}


def layout_of(gds_folder, name):
    layout = db.Layout()
    layout.read(str(gds_folder / f"{name}.gds"))
    return layout, layout.cell(name)


def shapes(layout, cell, kit, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*kit.layer(name))))


# grid and pitches

def test_height_is_eight_metal1_tracks(template, kit_folder):
    assert template.height == 8 * lef_pitch(kit_folder, "Metal1")


def test_site_is_metal2_pitch(template, kit_folder):
    assert template.site_width == lef_pitch(kit_folder, "Metal2")


# rails

def test_rail_width_from_wide_metal_rule(template, rules):
    assert template.rail_width == rules["M1_e_w"]


def test_rail_under_minimum_is_refused(template, rules):
    with pytest.raises(TemplateError, match="M1.a"):
        Template(kit=template.kit, rail_width=rules["M1_a"] - rules["grid"])


def test_rail_at_minimum_is_accepted(template, rules):
    assert Template(kit=template.kit, rail_width=rules["M1_a"]).rail_width == rules["M1_a"]


def test_rail_just_wider_than_wide_metal_limit_is_refused(template, rules):
    assert Template(kit=template.kit, rail_width=rules["M1_e_w"]).rail_width == rules["M1_e_w"]
    with pytest.raises(TemplateError, match="wider than"):
        Template(kit=template.kit, rail_width=rules["M1_e_w"] + rules["grid"])


def test_rail_off_grid_is_refused(template, rules):
    with pytest.raises(TemplateError, match="off the .* grid"):
        Template(kit=template.kit, rail_width=rules["M1_e_w"] - 1)


# gate column

def test_activ_margin_from_poly_end_cap_and_space(template, rules):
    assert template.activ_margin == up(rules["Gat_c"] + rules["Gat_b"] / 2, rules["grid"])


def test_column_holds_kit_inverter_sizes(template, rules, kit_folder):
    kit_widths = kit_inverter(kit_folder)
    column = template.height - 2 * template.activ_margin - rules["NW_c"] - rules["NW_d"]
    assert template.column == column
    assert template.wn_max + template.wp_max == column
    assert template.wn_max >= kit_widths["sg13_lv_nmos"]
    assert template.wp_max >= kit_widths["sg13_lv_pmos"]
    assert template.wp_max >= size_table()["bijou_inv_1"]["wp"]
    assert template.wn_max >= size_table()["bijou_inv_1"]["wn"]


def test_nwell_edge_from_rules(template, rules):
    assert template.nwell_edge == template.activ_margin + template.wn_max + rules["NW_d"]
    assert 1300 <= template.nwell_edge <= 1400


def test_check_column_refuses_a_device_5nm_too_wide(template, rules):
    template.check_column(template.wn_max, template.wp_max)
    with pytest.raises(TemplateError, match="NMOS width"):
        template.check_column(template.wn_max + rules["grid"], template.wp_max)
    with pytest.raises(TemplateError, match="PMOS width"):
        template.check_column(template.wn_max, template.wp_max + rules["grid"])


# pins

@pytest.mark.parametrize("entry", [entry for entry in cell_table() if entry.inputs or entry.outputs],
                         ids=lambda entry: entry.name)
def test_pins_on_site_centres(template, gds_folder, kit_folder, entry):
    layout, cell = layout_of(gds_folder, entry.name)
    kit = template.kit
    site = lef_pitch(kit_folder, "Metal2")
    track = lef_pitch(kit_folder, "Metal1")
    pins = shapes(layout, cell, kit, "Metal1.pin").merged()
    texts = cell.shapes(layout.layer(*kit.layer("Metal1.text")))
    labels = {shape.text.string: db.Point(shape.text.x, shape.text.y) for shape in texts.each() if shape.is_text()}
    width = cell.bbox().width()
    half = template.pin_width // 2
    pad = template.via_pad // 2

    for net in entry.inputs + entry.outputs:
        pin = db.Region([polygon for polygon in pins.each() if polygon.inside(labels[net])])
        assert pin.count() == 1, f"label {net} is on {pin.count()} pin shapes"
        bars = []
        for centre in range(site // 2, width, site):
            for y in range(0, template.height, track):
                bar = db.Box(centre - half, y - pad, centre + half, y + track + pad)
                if (db.Region(bar) - pin).is_empty():
                    bars.append((centre, y))
        assert bars, f"pin {net} holds no bar of {template.pin_width} nm across two tracks on a site centre"


# tap pitch

def reach(limit, tie_bottom, tie_top, tie_width, bottom, top, grid):
    """Pitch at which the farthest device Activ, midway and beyond the tie's height, is at the limit."""
    rise = max(0, top - tie_top, tie_bottom - bottom)
    return 2 * (math.floor(math.sqrt(limit ** 2 - rise ** 2) / grid) * grid) + tie_width


def tap_pitch_limit(template, rules, ntap=None, ptap=None):
    ntap = ntap or (template.ntap.y1, template.ntap.y2, template.ntap.width)
    ptap = ptap or (template.ptap.y1, template.ptap.y2, template.ptap.width)
    return min(reach(rules["LU_a"], *ntap, template.pmos_bottom, template.pmos_top, rules["grid"]),
               reach(rules["LU_b"], *ptap, template.nmos_bottom, template.nmos_top, rules["grid"]))


def test_tap_pitch_from_tie_activ(template, rules, gds_folder):
    layout, cell = layout_of(gds_folder, "bijou_tap")
    kit = template.kit
    activ = shapes(layout, cell, kit, "Activ.drawing")
    nwell = shapes(layout, cell, kit, "NWell.drawing")
    psd = shapes(layout, cell, kit, "pSD.drawing")
    ntap = activ.inside(nwell).outside(psd)
    ptap = activ.inside(psd).outside(nwell)

    assert ntap.count() == 1 and ptap.count() == 1
    ntap, ptap = ntap.bbox(), ptap.bbox()
    assert ntap == db.Box(template.ntap.x1, template.ntap.y1, template.ntap.x2, template.ntap.y2)
    assert ptap == db.Box(template.ptap.x1, template.ptap.y1, template.ptap.x2, template.ptap.y2)

    limit = tap_pitch_limit(template, rules, (ntap.bottom, ntap.top, ntap.width()), (ptap.bottom, ptap.top, ptap.width()))
    assert template.tap_pitch_limit == limit
    assert template.tap_pitch_sites == limit // template.site_width - 1


def test_tap_pitch_one_site_beyond_the_limit_is_refused(template, rules):
    beyond = tap_pitch_limit(template, rules) // template.site_width + 1
    with pytest.raises(TemplateError, match="latch-up limit"):
        Template(kit=template.kit, tap_pitch_sites=beyond)


def test_tap_pitch_at_the_limit_is_accepted(template, rules):
    limit = tap_pitch_limit(template, rules) // template.site_width
    assert Template(kit=template.kit, tap_pitch_sites=limit).tap_pitch_sites == limit



# well break

def test_wellbreak_is_five_sites_from_nwell_space(template, rules):
    overhang = rules["NW_c"] - rules["pSD_c"]
    assert template.well_side_overhang == overhang
    assert template.wellbreak_min == rules["NW_b1"] + 2 * overhang
    assert template.wellbreak_sites == math.ceil(template.wellbreak_min / template.site_width) == 5


def test_wellbreak_one_site_short_is_refused(template, rules):
    gap = lambda sites: sites * template.site_width - 2 * template.well_side_overhang
    assert gap(4) < rules["NW_b1"] <= gap(5)
    with pytest.raises(TemplateError, match=f"leaves {gap(4)} nm .* NW.b1"):
        template.check_wellbreak(4)
    template.check_wellbreak(5)


@pytest.mark.parametrize("step, passes", [(0, True), (-1, False)])
def test_wellbreak_either_side_of_nwell_space(template, rules, step, passes):
    # a site of 412 nm puts five sites exactly at NW.b1 plus both overhangs
    sites = 5
    narrow = copy.copy(template)
    narrow.site_width = (rules["NW_b1"] + 2 * template.well_side_overhang) // sites + step
    assert (sites * narrow.site_width - 2 * narrow.well_side_overhang >= rules["NW_b1"]) == passes
    if passes:
        narrow.check_wellbreak(sites)
    else:
        with pytest.raises(TemplateError, match="NW.b1"):
            narrow.check_wellbreak(sites)


@pytest.mark.parametrize("sites", [4.5, "5", None, 0, True])
def test_wellbreak_of_no_whole_sites_is_refused(template, sites):
    with pytest.raises(TemplateError, match="not a whole number"):
        template.check_wellbreak(sites)


# kit files

def test_garbled_rule_file_fails_with_clear_message(monkeypatch, fake_kit):
    root = fake_kit(rules=CASES / "garbled_rules.json")
    monkeypatch.setenv("PDK_ROOT", str(root))
    with pytest.raises(KitError) as failure:
        Template()
    message = str(failure.value)
    assert "cannot be read" in message
    assert str(root / KIT / RULE_FILE) in message
