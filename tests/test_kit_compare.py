import re
import shutil

import pytest
from liberty.parser import parse_liberty

from bijou import ROOT, kit_compare
from bijou.characterise import logic
from bijou.characterise.conditions import LOADS_PF, SLEWS_NS

CASES = ROOT / "tests" / "cases"
OURS = kit_compare.OURS


@pytest.fixture(scope="module")
def hand():
    """Tables and pin capacitance of bijou_inv_1 read here with liberty-parser alone."""
    library = parse_liberty(OURS.read_text())
    (found,) = [group for group in library.get_groups("cell") if str(group.args[0]) == "bijou_inv_1"]
    pins = {str(pin.args[0]): pin for pin in found.get_groups("pin")}
    (timing,) = pins["Y"].get_groups("timing")
    tables = {name: [list(map(float, row)) for row in timing.get_groups(name)[0].get_array("values")]
              for name in kit_compare.TABLES}
    return {"capacitance": float(pins["A"]["capacitance"]), "max_capacitance": float(pins["Y"]["max_capacitance"]),
            "max_transition": float(pins["Y"]["max_transition"]), **tables}


@pytest.fixture(scope="module")
def inverter():
    return kit_compare.read_drive(kit_compare.read_library(OURS), "bijou_inv_1", OURS)


# Liberty
def test_inverter_against_a_hand_reading(hand, inverter):
    assert inverter.capacitance == hand["capacitance"]
    assert inverter.max_capacitance == hand["max_capacitance"] == LOADS_PF[-1]
    assert inverter.max_transition == hand["max_transition"]
    for name in kit_compare.TABLES:
        assert [list(row) for row in inverter.tables[name].values] == hand[name]


def test_output_resistance_against_a_hand_calculation(hand, inverter):
    # slope between 0.039 pF and 0.18 pF at the slew 0.3294 ns
    assert (kit_compare.SLEW_NS, kit_compare.NEAR_PF, kit_compare.FAR_PF) == (0.3294, 0.039, 0.18)
    for edge in ("rise", "fall"):
        table = hand[f"cell_{edge}"]
        slope = (table[3][5] - table[3][2]) / (0.18 - 0.039)
        assert kit_compare.resistance(inverter.tables[f"cell_{edge}"]) == pytest.approx(slope, rel=1e-12)


def test_interpolation_in_load_against_a_hand_calculation(hand, inverter):
    load = 4 * hand["capacitance"]
    assert LOADS_PF[0] < load < LOADS_PF[1]
    share = (load - LOADS_PF[0]) / (LOADS_PF[1] - LOADS_PF[0])
    for edge in ("rise", "fall"):
        table = hand[f"cell_{edge}"]
        expected = table[3][0] + share * (table[3][1] - table[3][0])
        assert inverter.tables[f"cell_{edge}"].at(SLEWS_NS[3], load) == pytest.approx(expected, rel=1e-12)

    # table points themselves
    for column, value in enumerate(LOADS_PF):
        assert inverter.tables["cell_rise"].at(SLEWS_NS[3], value) == hand["cell_rise"][3][column]


def test_load_beyond_the_table_is_refused(hand, inverter):
    table = inverter.tables["cell_fall"]
    assert table.at(SLEWS_NS[3], LOADS_PF[-1]) == hand["cell_fall"][3][-1]
    assert table.at(SLEWS_NS[3], LOADS_PF[0]) == hand["cell_fall"][3][0]
    with pytest.raises(kit_compare.CompareError):
        table.at(SLEWS_NS[3], LOADS_PF[-1] + 1e-6)
    with pytest.raises(kit_compare.CompareError):
        table.at(SLEWS_NS[3], LOADS_PF[0] - 1e-6)


def test_liberty_without_the_cell_fails():
    with pytest.raises(kit_compare.CompareError, match="no cell sg13g2_inv_1"):
        kit_compare.read_drive(kit_compare.read_library(OURS), "sg13g2_inv_1", OURS)


def test_garbled_inverter_fails(tmp_path):
    text = OURS.read_text()
    garbled = tmp_path / "bijou_typ_1p20V_25C.lib"
    start = text.index("  cell (bijou_inv_1)")
    end = text.index("  cell (", start + 1)
    cell = text[start:end]

    # the input pin's capacitance line, whatever the last characterisation measured
    line = re.search(r"^      capacitance : [0-9.e-]+;\n", cell, re.M).group(0)
    for changed in (cell.replace(line, "      capacitance : abc;\n"),
                    cell.replace(line, "      capacitance : 0;\n"),
                    cell.replace(line, ""),
                    cell.replace("max_capacitance : 0.3;", "max_capacitance : 0.3;\n      max_capacitance : 0.2;"),
                    cell.replace('direction : output;', 'direction : input;', 1)):
        assert changed != cell
        garbled.write_text(text[:start] + changed + text[end:])
        with pytest.raises(kit_compare.CompareError):
            kit_compare.read_drive(kit_compare.read_library(garbled), "bijou_inv_1", garbled)


# the two circuits
def test_missing_netlist_fails(tmp_path, extracted):
    with pytest.raises(kit_compare.CompareError, match="missing"):
        kit_compare.pair("bijou_inv_1", tmp_path / "bijou_inv_1.spice", extracted)


def test_garbled_netlist_fails(extracted):
    with pytest.raises(kit_compare.CompareError, match="no subcircuit bijou_inv_1"):
        kit_compare.pair("bijou_inv_1", CASES / "drive_garbled_netlist.spice", extracted)


def test_missing_or_garbled_kit_netlist_fails(tmp_path, extracted):
    with pytest.raises(kit_compare.CompareError, match="make extract"):
        kit_compare.pair("bijou_inv_1", extracted / "bijou_inv_1.spice", tmp_path)
    shutil.copy(CASES / "drive_kit_without_output.spice", tmp_path / "sg13g2_inv_1.spice")
    with pytest.raises(kit_compare.CompareError, match="no port Y"):
        kit_compare.pair("bijou_inv_1", extracted / "bijou_inv_1.spice", tmp_path)


def test_missing_kit_cell_fails(extracted, monkeypatch):
    with pytest.raises(kit_compare.CompareError, match="no kit cell"):
        kit_compare.pair("bijou_tap", extracted / "bijou_tap.spice", extracted)
    with pytest.raises(kit_compare.CompareError):
        kit_compare.pair("bijou_made_up", extracted / "bijou_inv_1.spice", extracted)
    monkeypatch.setitem(kit_compare.TWINS, "bijou_inv_1", "nokit_inv_1")
    with pytest.raises(kit_compare.CompareError, match="nokit_inv_1 has no function"):
        kit_compare.pair("bijou_inv_1", extracted / "bijou_inv_1.spice", extracted)


def test_missing_kit_arc_fails(extracted, monkeypatch):
    netlist = extracted / "bijou_nand2_1.spice"
    found = kit_compare.pair("bijou_nand2_1", netlist, extracted)
    assert len(found.kit_arcs) == 2

    # in the kit's netlist, where input B then moves no output
    monkeypatch.setitem(kit_compare.KIT_LOGIC, "sg13g2_nand2_1", {"Y": "!A"})
    with pytest.raises(kit_compare.CompareError, match="sg13g2_nand2_1 .*input B moves no output, so it has no arc"):
        kit_compare.pair("bijou_nand2_1", netlist, extracted)
    monkeypatch.undo()

    # in the kit's Liberty
    with pytest.raises(kit_compare.CompareError, match="has arcs"):
        kit_compare.published(found, CASES / "drive_nand2_one_arc.lib")


def test_our_cell_short_of_a_kit_arc_fails():
    ours = [logic.Arc("A", "Y", "negative_unate", ((("B", 1),),))]
    kit = ours + [logic.Arc("B", "Y", "negative_unate", ((("A", 1),),))]
    with pytest.raises(kit_compare.CompareError, match="bijou_made_up has no arc B->Y"):
        kit_compare.match_arcs(ours, kit, "bijou_made_up", "sg13g2_nand2_1")
    with pytest.raises(kit_compare.CompareError, match="sg13g2_nand2_1 has no arc B->Y"):
        kit_compare.match_arcs(kit, ours, "bijou_made_up", "sg13g2_nand2_1")


def test_missing_or_garbled_liberty_fails(tmp_path, extracted):
    found = kit_compare.pair("bijou_inv_1", extracted / "bijou_inv_1.spice", extracted)
    with pytest.raises(kit_compare.CompareError, match="missing"):
        kit_compare.published(found, tmp_path / "missing.lib")
    garbled = tmp_path / "garbled.lib"
    text = (CASES / "drive_nand2_one_arc.lib").read_text()
    garbled.write_text(text[:len(text) // 2])
    with pytest.raises(kit_compare.CompareError):
        kit_compare.published(found, garbled)

    # a Liberty without the kit cell
    with pytest.raises(kit_compare.CompareError, match="no cell sg13g2_inv_1"):
        kit_compare.published(found, OURS)


@pytest.mark.parametrize("old, new", [('time_unit : "1ns";', 'time_unit : "1ps";'),
                                      ('time_unit : "1ns";', ""),
                                      ("capacitive_load_unit (1,pf);", "capacitive_load_unit (1,ff);"),
                                      ("capacitive_load_unit (1,pf);", "")])
def test_liberty_in_other_units_fails(tmp_path, old, new):
    text = OURS.read_text()
    assert old in text
    other = tmp_path / "other.lib"
    other.write_text(text.replace(old, new))
    with pytest.raises(kit_compare.CompareError, match=rf"Liberty {other} has {old.split()[0]} "):
        kit_compare.read_library(other)


# worst arc and edges of a simulation
def test_worst_arc_in_both_orders():
    first = ("A->Y", {"rise": 2.0, "fall": 3.5})
    second = ("B->Y when A=1", {"rise": 2.5, "fall": 3.0})
    for found in ([first, second], [second, first]):
        result = kit_compare.simulated_worst(found)
        assert result["rise"] == kit_compare.Worst("B->Y when A=1", 2.5)
        assert result["fall"] == kit_compare.Worst("A->Y", 3.5)


def test_worst_of_nothing_or_of_a_bad_figure_fails():
    with pytest.raises(kit_compare.CompareError):
        kit_compare.simulated_worst([])
    with pytest.raises(kit_compare.CompareError):
        kit_compare.simulated_worst([("A->Y", {"rise": 2.0})])
    for value in (0.0, -1.0):
        with pytest.raises(kit_compare.CompareError):
            kit_compare.simulated_worst([("A->Y", {"rise": 2.0, "fall": 3.0}), ("B->Y", {"rise": value, "fall": 3.0})])


def test_edges_follow_the_sense():
    # d1 answers the input's rise and d2 its fall; loads 0.039 and 0.18 pF
    points = {(0, 0): [1e-10, 2e-10], (0, 1): [4e-10, 6e-10]}
    loads = (0.039, 0.18)
    falling = kit_compare.slopes(points, logic.Arc("A", "Y", "negative_unate", ((),)), loads)
    rising = kit_compare.slopes(points, logic.Arc("A", "X", "positive_unate", ((),)), loads)
    assert falling["fall"] == rising["rise"] == pytest.approx(0.3 / 0.141, rel=1e-12)
    assert falling["rise"] == rising["fall"] == pytest.approx(0.4 / 0.141, rel=1e-12)
