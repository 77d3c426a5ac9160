"""VDDV resistance on hand-made supply networks."""

import json

import pytest

from bijou import ROOT
from bijou.block.supply import SupplyError, figure, load, main

CASES = ROOT / "tests" / "cases"


def case(name):
    return json.loads((CASES / f"supply_{name}.json").read_text())


def instance(content, name):
    return next(entry for entry in content["instances"] if entry["name"] == name)


# good networks
def test_rail_from_header_to_far_cell():
    result = figure(case("rail"))
    # header centre x 3.36 um, cell centre x 47.52 um: 0.135 ohm/sq x 44.16 um / 0.30 um = 19.872 ohm
    assert result.resistance == pytest.approx(19.872)
    assert (result.instance, result.headers) == ("far", 1)


@pytest.mark.parametrize("reverse", [False, True])
def test_farther_cell_is_worst_in_either_order(reverse):
    content = case("two_cells")
    if reverse:
        content["instances"].reverse()
    result = figure(content)
    # near: 0.135 x (19.68 - 3.36) / 0.30 = 7.344 ohm, far: 19.872 ohm
    assert result.cells["near"] == pytest.approx(7.344)
    assert (result.instance, result.resistance) == ("far", pytest.approx(19.872))


@pytest.mark.parametrize("reverse", [False, True])
def test_equal_cells_give_first_name(reverse):
    content = case("rail")
    twin = dict(instance(content, "far"), name="a_twin")
    content["instances"].append(twin)
    if reverse:
        content["instances"].reverse()
    assert figure(content).instance == "a_twin"


def test_headers_at_both_ends():
    result = figure(case("two_headers"))
    # 20.64 um to each header, in parallel: 0.135 x 20.64 / 0.30 / 2 = 4.644 ohm,
    # a quarter of the 18.576 ohm of 41.28 um to one end
    assert result.resistance == pytest.approx(4.644)
    assert result.resistance == pytest.approx(0.135 * 41.28 / 0.30 / 4)
    assert (result.instance, result.headers) == ("middle", 2)


def test_via_stack_counted_with_its_cuts():
    content = case("stack")
    # rails 0.135 x 20.64 / 0.30 = 9.288 and 0.135 x 23.52 / 0.30 = 10.584 ohm, Metal4 strap
    # 0.103 x 6.72 / 1.0 = 0.69216 ohm, each stack 20 / 2 + 20 / 4 + 20 / 1 = 35 ohm
    assert figure(content).resistance == pytest.approx(9.288 + 10.584 + 0.69216 + 2 * 35)
    for via in content["supplies"]["VDDV"]["vias"]:
        if via["via"] == "via1_2":
            via["cuts"] = 1
    # one cut instead of two in both stacks: 10 ohm more in each
    assert figure(content).resistance == pytest.approx(9.288 + 10.584 + 0.69216 + 2 * 45)


def test_command_line(capsys):
    assert main([str(CASES / "supply_two_headers.json")]) == 0
    assert capsys.readouterr().out == ("VDDV resistance, farthest cell to the headers: 4.64 ohm (middle), "
                                       "2 headers, with the technology LEF's resistances\n")


def test_given_resistances_stand_in_for_the_database():
    content = case("rail")
    for layer in content["layers"]:
        layer["resistance"] = 2 * layer["resistance"]
    assert figure(content).resistance == pytest.approx(2 * 19.872)
    given = {"Metal1": 0.135, "Via1": 20.0}
    assert figure(content, given=given).resistance == pytest.approx(19.872)


def test_a_used_layer_without_given_resistance_fails():
    with pytest.raises(SupplyError, match="Metal1 .* no resistance"):
        figure(case("rail"), given={"Via1": 20.0})


def test_kit_resistances_are_the_technology_lef_values():
    from bijou.kit import Kit
    values = Kit().resistances
    assert (values["Metal1"], values["Metal4"], values["Via1"]) == (0.135, 0.103, 20.0)


# failing inputs
@pytest.mark.parametrize("name, message", [
    ("no_vddv", "no VDDV net"),
    ("no_header", "no header"),
    ("cell_off_rail", "gated cell far touches no VDDV wire"),
    ("island", "not joined to any header, among them cell far"),
    ("floating_strap", "Metal4 .* touches nothing"),
    ("via_without_cuts", "None cuts"),
    ("via_without_layers", "unreadable layers"),
    ("without_layers", "no layers"),
    ("garbled", "cannot be read"),
    ("missing", "cannot be read"),
])
def test_failing_case(name, message):
    with pytest.raises(SupplyError, match=message):
        figure(load(CASES / f"supply_{name}.json"))


def test_failing_case_on_command_line(capsys):
    assert main([str(CASES / "supply_island.json")]) == 1
    assert "not joined to any header" in capsys.readouterr().err


def test_missing_database():
    with pytest.raises(SupplyError, match="missing"):
        load(CASES / "supply_missing.odb")


def garble_wire(content):
    content["supplies"]["VDDV"]["wires"][0]["box"] = [0, 3210, 48000]


def garble_resistance(content):
    content["layers"][0]["resistance"] = "low"


def zero_resistance(content):
    content["layers"][0]["resistance"] = 0.0


def unknown_layer(content):
    content["supplies"]["VDDV"]["wires"][0]["layer"] = "Metal9"


def drop_position(content):
    del instance(content, "far")["x"]


def unplace(content):
    instance(content, "far")["placed"] = False


def turn_row(content):
    content["rows"][0]["orient"] = "R90"


def no_cuts(content):
    content["supplies"]["VDDV"]["vias"][0]["cuts"] = 0


def unknown_cut_layer(content):
    content["supplies"]["VDDV"]["vias"][0]["cut"] = "Metal2"


@pytest.mark.parametrize("garble, message", [
    (garble_wire, "not four numbers"),
    (garble_resistance, "resistance of Metal1 is 'low'"),
    (zero_resistance, "resistance of 0.0 ohm"),
    (unknown_layer, "no routing layer"),
    (drop_position, "far has no x"),
    (unplace, "far is not placed"),
    (turn_row, "orientation 'R90'"),
    (no_cuts, "0 cuts"),
    (unknown_cut_layer, "no cut layer"),
])
def test_garbled_content(garble, message):
    content = case("stack")
    garble(content)
    with pytest.raises(SupplyError, match=message):
        figure(content)
