from collections import Counter

import klayout.db as db
import pytest

import bijou.cells
from bijou.cells import (LENGTH, NMOS, PMOS, Cell, aoai211_widths, cell, gate_columns, header, reference_sizes,
                         size_table, split)
from bijou.gds import BuildError, write
from bijou.sizing import parse, size, to_width

NAME = "bijou_aoai211_1"


# finger split

def test_split_by_hand(template):
    # NMOS A, C, D 2220 on 770: three fingers of 740; B 1110: two of 555
    # PMOS behind a 14 um header: A 1510 on 1430: two fingers of 755; B held to two full fingers,
    # 2860; C, D 3195: three of 1065
    assert aoai211_widths() == {"NA": 2220, "NB": 1110, "NC": 2220, "ND": 2220,
                       "PA": 1510, "PB": 2860, "PC": 3195, "PD": 3195}
    assert split(2220, template.wn_max) == (3, 740)
    assert split(1110, template.wn_max) == (2, 555)
    assert split(1510, template.wp_max) == (2, 755)
    assert split(2860, template.wp_max) == (2, 1430)
    assert split(3195, template.wp_max) == (3, 1065)


def test_pull_up_behind_the_header_by_hand():
    # resistances in units of the reference PMOS's 0.13 um / 1.3616 um (p = 1.84 x 0.74 / 0.13)
    # and the header of 14 um in series: A alone 0.13/1.51 + 0.13/14 = 0.09538, B-C and B-D
    # 0.13/2.86 + 0.13/3.195 + 0.13/14 = 0.09543, both within the reference's 0.13/1.3616 = 0.09548
    reference = 0.13 / 1.3616
    assert 0.13 / 1.51 + 0.13 / 14 == pytest.approx(0.09538, abs=1e-5)
    assert 0.13 / 2.86 + 0.13 / 3.195 + 0.13 / 14 == pytest.approx(0.09543, abs=1e-5)
    widths = {name: width / 1000 for name, width in aoai211_widths().items()}
    for path in (["PA"], ["PB", "PC"], ["PB", "PD"]):
        assert sum(0.13 / widths[name] for name in path) + 0.13 / 14 <= reference

    # the header as the table takes it is the 14 um device
    header_wl, loads = header()
    assert float(header_wl) * LENGTH / 1000 == pytest.approx(14.0) and loads == 1


def test_equal_split_would_take_a_twelfth_column(template):
    # the method's own split: B, C and D 3.017 um each, so three B fingers in the PMOS
    _, p = reference_sizes()
    method = size(parse("A + B (C + D)", "P"), p, header=header())
    assert float(method["PB"]) * LENGTH == pytest.approx(3016.6, abs=0.1)
    widths = {**aoai211_widths(), **{name: to_width(value, LENGTH) for name, value in method.items()}}
    counts = {name: split(width, template.wn_max if name[0] == "N" else template.wp_max)[0]
              for name, width in widths.items()}
    assert gate_columns(counts) == 12
    assert size_table()[NAME]["columns"] == 11


def test_split_rounds_each_finger_up_to_the_grid():
    # 1541 in three fingers is 513.67 nm each
    assert split(1541, 770, grid=5) == (3, 515)
    assert split(1540, 770, grid=5) == (2, 770)


def test_split_just_over_one_column_gives_two_fingers(template):
    column = template.wn_max
    assert split(column, column) == (1, column)
    assert split(column + template.grid, column) == (2, template.up((column + template.grid) / 2))


@pytest.mark.parametrize("width", ["2.22u", 2220.0, 0, -740, None, True])
def test_split_refuses_a_garbled_width(width):
    with pytest.raises(ValueError, match="device width"):
        split(width, 770)


@pytest.mark.parametrize("column", [0, "770", 770.5])
def test_split_refuses_a_garbled_column(column):
    with pytest.raises(ValueError, match="column"):
        split(2220, column)


# gate columns

def test_columns_take_the_larger_finger_count_of_each_input():
    assert gate_columns({"NA": 3, "PA": 1}) == 3
    assert gate_columns({"NA": 1, "PA": 3}) == 3
    assert gate_columns({"NA": 2, "PA": 2, "NB": 1}) == 3


@pytest.mark.parametrize("counts", [{"XA": 2}, {"N": 1}, {"NA": 0}, {"NA": "3"}, {"NA": 2.0}])
def test_columns_refuse_garbled_counts(counts):
    with pytest.raises(ValueError):
        gate_columns(counts)


def test_cell_columns_are_the_sum_of_the_larger_finger_counts():
    size = size_table()[NAME]
    inputs = cell(NAME).inputs
    assert size["columns"] == sum(max(size["fingers"]["N" + net], size["fingers"]["P" + net]) for net in inputs)
    assert size["method"] == aoai211_widths()


def test_table_lists_every_finger():
    size = size_table()[NAME]
    found = Counter((model, gate, width) for _, _, gate, _, _, model, width in cell(NAME).devices)
    expected = Counter()
    for name, count in size["fingers"].items():
        expected[(NMOS if name[0] == "N" else PMOS, name[1:], size["finger"][name])] += count
    assert found == expected


# drawn layout

def gates(layout, top, template):
    region = lambda name: db.Region(top.begin_shapes_rec(layout.layer(*template.kit.layer(name))))
    crossings = region("Activ.drawing") & region("GatPoly.drawing")
    nwell = region("NWell.drawing")
    return ([polygon.bbox() for polygon in crossings.outside(nwell).each()],
            [polygon.bbox() for polygon in crossings.inside(nwell).each()])


def test_drawn_devices_have_their_table_widths(template, gds_folder):
    layout = db.Layout()
    layout.read(str(gds_folder / f"{NAME}.gds"))
    top = layout.cell(NAME)
    nmos, pmos = gates(layout, top, template)
    table = {model: sorted(width for *_, kind, width in cell(NAME).devices if kind == model) for model in (NMOS, PMOS)}
    assert sorted(box.height() for box in nmos) == table[NMOS]
    assert sorted(box.height() for box in pmos) == table[PMOS]
    assert {box.width() for box in nmos + pmos} == {template.gate_length}
    assert len({box.center().x for box in nmos}) == size_table()[NAME]["columns"]


def test_pmos_gates_sit_on_the_nmos_columns(template, gds_folder):
    layout = db.Layout()
    layout.read(str(gds_folder / f"{NAME}.gds"))
    nmos, pmos = gates(layout, layout.cell(NAME), template)
    columns = sorted({box.center().x for box in nmos})
    assert len(pmos) == len(columns) - 1
    assert {box.center().x for box in pmos} == set(columns[1:])


def test_drawn_width_is_the_table_sites(template, gds_folder):
    layout = db.Layout()
    layout.read(str(gds_folder / f"{NAME}.gds"))
    top = layout.cell(NAME)
    boundary = db.Region(top.begin_shapes_rec(layout.layer(*template.kit.layer("prBoundary.boundary"))))
    assert boundary.count() == 1
    assert boundary.bbox() == db.Box(0, 0, size_table()[NAME]["sites"] * template.site_width, template.height)
    assert cell(NAME).sites == size_table()[NAME]["sites"]


def test_layout_refuses_other_finger_counts(monkeypatch, tmp_path):
    # a variant drawn nowhere else, whose table asks two A fingers where the layout draws three
    name = "bijou_aoai211_2"
    size = {**size_table()[NAME], "fingers": {**size_table()[NAME]["fingers"], "NA": 2}}
    monkeypatch.setitem(bijou.cells.size_table(), name, size)
    entry = Cell(name, "aoai211", {"drive": 2}, size["sites"], inputs=("A", "B", "C", "D"), outputs=("Y",))
    with pytest.raises(BuildError, match="bijou_aoai211_2: .*the layout draws"):
        write(entry, tmp_path)
    assert not (tmp_path / f"{name}.gds").exists()


def test_layout_refuses_one_site_less(monkeypatch, tmp_path):
    name = "bijou_aoai211_3"
    sites = size_table()[NAME]["sites"] - 1
    monkeypatch.setitem(bijou.cells.size_table(), name, {**size_table()[NAME], "sites": sites})
    entry = Cell(name, "aoai211", {"drive": 3}, sites, inputs=("A", "B", "C", "D"), outputs=("Y",))
    with pytest.raises(BuildError, match=f"bijou_aoai211_3: .*do not fit {sites} sites"):
        write(entry, tmp_path)
