import klayout.db as db
import pytest
from liberty.parser import parse_liberty

from bijou import kit_compare, verilog
from bijou.cells import NMOS, PMOS, cell, size_table
from bijou.characterise import cells, liberty, logic, spice
from bijou.characterise.conditions import LOADS_PF, SLEWS_NS, corner
from bijou.gds import BuildError, write
from conftest import size_variant

NAME = "bijou_mux2_1"
TWIN = "sg13g2_mux2_1"
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")


def select_arc():
    entry = cell(NAME)
    (arc,) = [arc for arc in logic.arcs(entry.inputs, entry.outputs, entry.logic) if arc.input == "S"]
    return arc


# arcs of the function

def test_select_arc_is_non_unate_with_the_sense_of_each_side():
    arc = select_arc()
    assert arc.sense == "non_unate"
    assert dict(zip(arc.sides, arc.senses)) == {(("D0", 0), ("D1", 1)): "positive_unate",
                                                (("D0", 1), ("D1", 0)): "negative_unate"}
    assert [(part.sense, part.sides) for part in arc.parts()] == [
        ("positive_unate", ((("D0", 0), ("D1", 1)),)), ("negative_unate", ((("D0", 1), ("D1", 0)),))]
    assert [liberty.condition(part.sides[0]) for part in arc.parts()] == ["!D0&D1", "D0&!D1"]


def test_data_arcs_are_unate_and_their_own_part():
    entry = cell(NAME)
    arcs = {arc.input: arc for arc in logic.arcs(entry.inputs, entry.outputs, entry.logic)}
    assert arcs["D0"] == logic.Arc("D0", "Y", "positive_unate", ((("D1", 0), ("S", 0)), (("D1", 1), ("S", 0))))
    assert arcs["D1"] == logic.Arc("D1", "Y", "positive_unate", ((("D0", 0), ("S", 1)), (("D0", 1), ("S", 1))))
    assert arcs["D0"].parts() == [arcs["D0"]]


@pytest.mark.parametrize("function", [{"Y": "A | !A"}, {"Y": "B"}])
def test_an_input_with_no_arc_fails(function):
    with pytest.raises(ValueError, match="no arc"):
        logic.arcs(("A", "B"), ("Y",), function)


@pytest.mark.parametrize("function", [{"Y": "A &"}, {"Y": "(A | B"}, {"Y": "A + B"}, {"Y": "A & C"}, {}])
def test_a_garbled_function_fails(function):
    with pytest.raises(ValueError):
        logic.arcs(("A", "B"), ("Y",), function)


# the default group of a non_unate arc

def side(offset):
    first = [[1.0, 5.0], [7.0, 3.0]]
    return {name: [[value + offset + index for value in row] for row in first] for index, name in enumerate(TABLES)}


def other_side(offset):
    second = [[4.0, 2.0], [6.0, 8.0]]
    return {name: [[value + offset + index for value in row] for row in second] for index, name in enumerate(TABLES)}


def test_default_group_is_the_worst_of_both_sides_in_both_orders():
    arc = select_arc()
    first, second = side(0), other_side(0)
    swapped = logic.Arc(arc.input, arc.output, arc.sense, arc.sides[::-1], arc.senses[::-1])
    for timing in (cells.combine(arc, [first, second]), cells.combine(swapped, [second, first])):
        for index, name in enumerate(TABLES):
            # each side is the greater at some entries
            assert getattr(timing, name) == [[4.0 + index, 5.0 + index], [7.0 + index, 8.0 + index]], name
    timing = cells.combine(arc, [first, second])
    expected = [(part.sense, part.sides) for part in arc.parts()]
    assert [(part.arc.sense, part.arc.sides) for part in timing.parts] == expected
    assert timing.parts[0].cell_rise == first["cell_rise"] and timing.parts[1].cell_rise == second["cell_rise"]


def test_unate_arc_keeps_no_side_groups():
    arc = logic.Arc("A", "Y", "negative_unate", ((("B", 1),), (("B", 0),)))
    timing = cells.combine(arc, [side(0), other_side(0)])
    assert timing.parts == []
    assert timing.cell_fall == [[5.0, 6.0], [8.0, 9.0]]


# the Liberty of a non_unate arc

def square(value):
    return [[value + row * 0.01 + column * 0.001 for column in range(len(LOADS_PF))] for row in range(len(SLEWS_NS))]


def result_of(entry):
    """A made-up characterisation of the mux, each arc's tables of its own size."""
    timings = []
    for index, arc in enumerate(logic.arcs(entry.inputs, entry.outputs, entry.logic)):
        per_side = [{name: square(0.1 * (index + 1) + 0.01 * part + 0.001 * number)
                     for number, name in enumerate(TABLES)} for part in range(len(arc.parts()))]
        if arc.sense != "non_unate":
            per_side = per_side[:1]
        timings.append(cells.combine(arc, per_side))
    states = [tuple(zip(entry.inputs, levels)) for levels in ((0, 0, 0), (1, 1, 1))]
    return cells.Result(entry.name, corner("typ_1p20V_25C"), timings=timings,
                        capacitance={pin: (0.002, 0.002) for pin in entry.inputs},
                        leakage=[(state, 100.0) for state in states])


@pytest.fixture
def mux_liberty(tmp_path):
    entry = cell(NAME)
    path = tmp_path / "mux.lib"
    entries = [(entry, 16.128, result_of(entry))]
    path.write_text(liberty.library("bijou_typ_1p20V_25C", corner("typ_1p20V_25C"), entries))
    return path


def timing_groups(path, related):
    found = parse_liberty(path.read_text())
    (group,) = [group for group in found.get_groups("cell") if str(group.args[0]).strip('"') == NAME]
    (pin,) = [pin for pin in group.get_groups("pin") if str(pin.args[0]).strip('"') == "Y"]
    return ([timing for timing in pin.get_groups("timing") if str(timing["related_pin"]).strip('"') == related],
            [power for power in pin.get_groups("internal_power") if str(power["related_pin"]).strip('"') == related])


def test_select_has_a_group_for_each_side_and_a_default(mux_liberty):
    timings, powers = timing_groups(mux_liberty, "S")
    condition = lambda group: str(group["when"]).strip('"') if group["when"] else None
    found = [(str(group["timing_sense"]), condition(group)) for group in timings]
    assert found == [("positive_unate", "!D0&D1"), ("negative_unate", "D0&!D1"), ("non_unate", None)]
    assert [condition(group) for group in powers] == ["!D0&D1", "D0&!D1", None]
    for related in ("D0", "D1"):
        timings, powers = timing_groups(mux_liberty, related)
        assert [(str(group["timing_sense"]), group["when"]) for group in timings] == [("positive_unate", None)]
        assert [group["when"] for group in powers] == [None]


def test_specify_delay_of_the_select_is_its_default_group(mux_liberty, tmp_path):
    entry = cell(NAME)
    library = verilog.read_library(mux_liberty)
    found = verilog.delays(library, entry, mux_liberty)
    assert set(found) == {("D0", "Y"), ("D1", "Y"), ("S", "Y")}
    default = result_of(entry).timings[2]
    # Liberty keeps six digits
    assert found["S", "Y"] == pytest.approx((default.cell_rise[verilog.SPECIFY_SLEW][verilog.SPECIFY_LOAD],
                                             default.cell_fall[verilog.SPECIFY_SLEW][verilog.SPECIFY_LOAD]), rel=1e-5)
    first_side = default.parts[0].cell_rise[verilog.SPECIFY_SLEW][verilog.SPECIFY_LOAD]
    assert found["S", "Y"][0] > first_side

    # no default group, or two
    text = mux_liberty.read_text()
    other = tmp_path / "other.lib"
    other.write_text(text.replace("timing_sense : non_unate;", 'timing_sense : non_unate;\n        when : "D0&D1";'))
    with pytest.raises(verilog.VerilogError, match="has arcs"):
        verilog.delays(verilog.read_library(other), entry, other)
    other.write_text(text.replace('        when : "D0&!D1";\n', "", 1))
    with pytest.raises(verilog.VerilogError, match="two timing groups"):
        verilog.delays(verilog.read_library(other), entry, other)


# the side by side comparison with the kit's mux

def test_kit_arcs_take_our_names_through_the_pin_map(extracted):
    found = kit_compare.pair(NAME, extracted / f"{NAME}.spice", extracted)
    assert found.twin == TWIN
    assert found.kit.inputs == ("A0", "A1", "S") and found.kit.outputs == ("X",)
    renamed = kit_compare.renamed(found.kit, found.ours, kit_compare.PIN_MAPS[TWIN])
    assert {(arc.input, arc.output, arc.sense) for arc in renamed} == {
        ("D0", "Y", "positive_unate"), ("D1", "Y", "positive_unate"), ("S", "Y", "non_unate")}
    (select,) = [arc for arc in renamed if arc.input == "S"]
    assert dict(zip(select.sides, select.senses)) == {(("D0", 0), ("D1", 1)): "positive_unate",
                                                      (("D0", 1), ("D1", 0)): "negative_unate"}


def test_a_missing_mapped_pin_fails(extracted, tmp_path):
    found = kit_compare.pair(NAME, extracted / f"{NAME}.spice", extracted)
    short = kit_compare.Circuit(TWIN, found.kit.netlist, ("A0", "S"), ("X",), {"X": "S | A0"})
    with pytest.raises(kit_compare.CompareError, match="no pin A1"):
        kit_compare.renamed(short, found.ours, kit_compare.PIN_MAPS[TWIN])
    longer = kit_compare.Circuit(TWIN, found.kit.netlist, ("A0", "A1", "S", "B"), ("X",),
                                 {"X": "(S & A1) | (!S & A0) | B"})
    with pytest.raises(kit_compare.CompareError, match="leaves out"):
        kit_compare.renamed(longer, found.ours, kit_compare.PIN_MAPS[TWIN])
    with pytest.raises(kit_compare.CompareError, match="pin map"):
        kit_compare.renamed(found.kit, found.ours, {"D0": "A0", "D1": "A1", "S": "S"})

    # the kit's netlist without A1
    (tmp_path / f"{TWIN}.spice").write_text((extracted / f"{TWIN}.spice").read_text().replace(" A1 ", " A2 "))
    with pytest.raises(kit_compare.CompareError):
        kit_compare.pair(NAME, extracted / f"{NAME}.spice", tmp_path)


def test_a_port_named_as_a_measurement_fails(tmp_path):
    netlist = tmp_path / "clash.spice"
    netlist.write_text(".subckt bijou_clash A delay1 Y VDD VSS\n.ends\n")
    arc = logic.Arc("A", "Y", "negative_unate", ((("delay1", 0),),))
    with pytest.raises(spice.SpiceError, match="delay1"):
        spice.arc_deck("bijou_clash", netlist, corner("typ_1p20V_25C"), arc, arc.sides[0])


# the cell table and the drawn layout

def test_every_input_is_a_gate_input():
    entry = cell(NAME)
    for name, drain, gate, source, body, model, width in entry.devices:
        assert drain not in entry.inputs and source not in entry.inputs, name
    assert {gate for _, _, gate, *_ in entry.devices} >= set(entry.inputs)


def test_output_inverter_is_at_least_bijou_inv_1():
    output = [(model, width) for name, drain, *_, model, width in cell(NAME).devices if drain == "Y"]
    inverter = size_table()["bijou_inv_1"]
    assert sorted(output) == sorted([(NMOS, inverter["wn"]), (PMOS, inverter["wp"])])


def test_drawn_devices_have_their_table_widths(template, gds_folder):
    layout = db.Layout()
    layout.read(str(gds_folder / f"{NAME}.gds"))
    top = layout.cell(NAME)
    region = lambda name: db.Region(top.begin_shapes_rec(layout.layer(*template.kit.layer(name))))
    crossings = region("Activ.drawing") & region("GatPoly.drawing")
    nwell = region("NWell.drawing")
    nmos = [polygon.bbox() for polygon in crossings.outside(nwell).each()]
    pmos = [polygon.bbox() for polygon in crossings.inside(nwell).each()]
    table = {model: sorted(width for *_, kind, width in cell(NAME).devices if kind == model) for model in (NMOS, PMOS)}
    assert sorted(box.height() for box in nmos) == table[NMOS]
    assert sorted(box.height() for box in pmos) == table[PMOS]
    assert {box.width() for box in nmos + pmos} == {template.gate_length}


def test_drawn_width_is_the_table_sites(template, gds_folder):
    layout = db.Layout()
    layout.read(str(gds_folder / f"{NAME}.gds"))
    top = layout.cell(NAME)
    boundary = db.Region(top.begin_shapes_rec(layout.layer(*template.kit.layer("prBoundary.boundary"))))
    assert boundary.bbox() == db.Box(0, 0, size_table()[NAME]["sites"] * template.site_width, template.height)
    assert cell(NAME).sites == size_table()[NAME]["sites"]


def variant(monkeypatch, drive, **changes):
    return size_variant(monkeypatch, NAME, drive, **changes)


def test_layout_refuses_one_site_less(monkeypatch, tmp_path):
    entry = variant(monkeypatch, 2, sites=size_table()[NAME]["sites"] - 1)
    with pytest.raises(BuildError, match="bijou_mux2_2: .*do not fit"):
        write(entry, tmp_path)
    assert not (tmp_path / "bijou_mux2_2.gds").exists()


def test_layout_refuses_unequal_nmos(monkeypatch, tmp_path):
    wn, wp = size_table()[NAME]["pass"]
    entry = variant(monkeypatch, 3, **{"pass": (wn - 10, wp)})
    with pytest.raises(BuildError, match="bijou_mux2_3: the NMOS are drawn at one width"):
        write(entry, tmp_path)


def test_layout_refuses_pass_gates_too_wide_for_the_crossed_selects(monkeypatch, tmp_path):
    wn, wp = size_table()[NAME]["pass"]
    entry = variant(monkeypatch, 4, **{"pass": (wn, wp + 10)})
    with pytest.raises(BuildError, match="no room between the pass gate diffusions"):
        write(entry, tmp_path)
