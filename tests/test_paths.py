import pytest

from bijou.benches import paths as bench
from bijou.characterise.conditions import corner
from bijou.kit_compare import CompareError

TYPICAL = "typ_1p20V_25C"
CELL = "bijou_aoai211_1"


def by_name(found):
    return {(path.network, path.name): path for path in found}


def test_aoai211_paths_and_their_side_states():
    found = by_name(bench.single_paths(("A", "B", "C", "D"), *bench.NETWORKS[CELL]))

    # worked by hand from A (B + C D) and A + B (C + D)
    assert set(found) == {("pull-down", "A-B"), ("pull-down", "A-C-D"),
                          ("pull-up", "A"), ("pull-up", "B-C"), ("pull-up", "B-D")}
    assert dict(found["pull-down", "A-B"].side) == {"B": 1, "C": 0, "D": 0}
    assert dict(found["pull-down", "A-C-D"].side) == {"B": 0, "C": 1, "D": 1}
    assert dict(found["pull-up", "A"].side) == {"B": 1, "C": 1, "D": 1}
    assert dict(found["pull-up", "B-C"].side) == {"A": 1, "C": 0, "D": 1}
    assert dict(found["pull-up", "B-D"].side) == {"A": 1, "C": 1, "D": 0}
    assert {path.edge for (network, _), path in found.items() if network == "pull-down"} == {"fall"}
    assert {path.edge for (network, _), path in found.items() if network == "pull-up"} == {"rise"}


def test_a_garbled_network_or_a_stranger_input_fails():
    with pytest.raises(bench.PathError, match="pull-down"):
        bench.single_paths(("A", "B"), "A (B", "A + B")
    with pytest.raises(bench.PathError, match="not inputs"):
        bench.single_paths(("A", "B"), "A E", "A + B")


def test_hand_ratio_of_the_method_sized_paths():
    found = by_name(bench.single_paths(("A", "B", "C", "D"), *bench.NETWORKS[CELL]))
    header = bench.header_switch(bench.TRANSISTOR)

    # pull-down: 0.74/2.22 + 0.74/1.11 = 1; 3 x 0.74/2.22 = 1
    for key in (("pull-down", "A-B"), ("pull-down", "A-C-D")):
        assert bench.hand_ratio(CELL, found[key]) == pytest.approx(1.0, abs=0.01)

    # pull-up, sized for the header: on VDD 1.365/1.51 = 0.904 and 1.365/2.86 + 1.365/3.195 = 0.905;
    # behind 14 um, 1.365/14 = 0.0975 more
    assert bench.hand_ratio(CELL, found["pull-up", "A"]) == pytest.approx(0.904, abs=0.001)
    for key in (("pull-up", "B-C"), ("pull-up", "B-D")):
        assert bench.hand_ratio(CELL, found[key]) == pytest.approx(0.905, abs=0.001)
    for key in (("pull-up", "A"), ("pull-up", "B-C"), ("pull-up", "B-D")):
        assert bench.hand_ratio(CELL, found[key], header) == pytest.approx(1.0, abs=0.005)


def test_a_path_just_past_the_bound_is_a_miss_in_either_order():
    found = by_name(bench.single_paths(("A", "B", "C", "D"), *bench.NETWORKS[CELL]))
    inverter = {"rise": 2.0, "fall": 1.0}
    weak = (found["pull-down", "A-B"], 1.0 * 1.101)
    inside = (found["pull-down", "A-C-D"], 1.0 * 1.099)
    for measured in ([weak, inside], [inside, weak]):
        missed = bench.misses(CELL, TYPICAL, measured, inverter)
        assert len(missed) == 1 and "A-B" in missed[0]

    # the pull-up is judged against the inverter's rise, not its fall
    assert bench.misses(CELL, TYPICAL, [(found["pull-up", "A"], 2.1)], inverter) == []
    assert len(bench.misses(CELL, TYPICAL, [(found["pull-up", "A"], 2.3)], inverter)) == 1


def test_a_missing_or_garbled_netlist_fails(tmp_path):
    with pytest.raises(CompareError):
        bench.measure(CELL, tmp_path / "missing.spice", corner(TYPICAL), tmp_path)
    garbled = tmp_path / "garbled.spice"
    garbled.write_text("* no subcircuit here\n")
    with pytest.raises(CompareError):
        bench.measure(CELL, garbled, corner(TYPICAL), tmp_path)
    assert bench.main([CELL, "--extracted", str(tmp_path), "--corner", TYPICAL, "--out", str(tmp_path / "r.txt")]) == 1


def test_a_cell_without_networks_fails(tmp_path, extracted):
    with pytest.raises(bench.PathError, match="no networks"):
        bench.measure("bijou_nand2_1", extracted / "bijou_nand2_1.spice", corner(TYPICAL), tmp_path)


def test_one_path_against_the_hand_calculation(tmp_path, extracted):
    """A-B of the pull-down at the typical corner: the notes' model gives the reference inverter's
    fall resistance (hand ratio 1). The stack and its inner node make it somewhat slower, but a
    factor of 2 either way, or a path measured on the wrong edge, falls outside."""
    typical = corner(TYPICAL)
    measured = dict((path.name, value) for path, value in
                    bench.measure(CELL, extracted / f"{CELL}.spice", typical, tmp_path / "cell")
                    if path.network == "pull-down")
    inverter = bench.reference(extracted / "bijou_inv_1.spice", typical, tmp_path / "inverter")
    assert 0.75 <= measured["A-B"] / inverter["fall"] <= 1.35


# header in series

def test_transistor_header_is_eight_fingers_from_vdd_to_the_cell():
    header = bench.header_switch(bench.TRANSISTOR)
    assert header.width_um == pytest.approx(14.0)
    assert len(header.lines) == 8
    for line in header.lines:
        name, drain, gate, source, body, model, *sizes = line.split()
        assert (drain, gate, source, body, model) == ("vddv", "0", "vdd", "vdd", "sg13_lv_pmos")
        assert sizes == ["w=1.75u", "l=0.13u"]


def test_a_missing_or_garbled_header_fails(tmp_path):
    with pytest.raises(bench.PathError, match="header"):
        bench.header_switch(str(tmp_path / "missing.spice"))
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(".subckt bijou_hdrsw_8 SLEEP VDD VSS\n.ends\n")
    with pytest.raises(bench.PathError, match="ports"):
        bench.header_switch(str(garbled))
    assert bench.main([CELL, "--header", str(garbled), "--corner", TYPICAL, "--out", str(tmp_path / "r.txt")]) == 1


def test_deck_puts_the_cell_behind_the_switch(extracted):
    arc = bench.logic.Arc("A", "Y", "negative_unate", ((("B", 1), ("C", 1), ("D", 1)),))
    typical = corner(TYPICAL)
    plain = bench.spice.arc_deck(CELL, extracted / f"{CELL}.spice", typical, arc, arc.sides[0])
    behind = bench.spice.arc_deck(CELL, extracted / f"{CELL}.spice", typical, arc, arc.sides[0],
                                  switch=bench.header_switch(bench.TRANSISTOR).lines)
    assert "xdut a b c d y vdd vss bijou_aoai211_1" in plain.splitlines()
    assert "vddv" not in plain
    assert "xdut a b c d y vddv vss bijou_aoai211_1" in behind.splitlines()
    assert sum(line.startswith("xheader") for line in behind.splitlines()) == 8


def test_hand_ratio_adds_the_header_to_the_pull_up_only():
    found = by_name(bench.single_paths(("A", "B", "C", "D"), *bench.NETWORKS[CELL]))
    header = bench.header_switch(bench.TRANSISTOR)
    size, reference = bench.size_table()[CELL], bench.size_table()[bench.REFERENCE]
    alone = reference["wp"] / (size["fingers"]["PA"] * size["finger"]["PA"])
    assert bench.hand_ratio(CELL, found["pull-up", "A"], header) == pytest.approx(alone + reference["wp"] / 14000)
    for key in (("pull-down", "A-B"), ("pull-down", "A-C-D")):
        assert bench.hand_ratio(CELL, found[key], header) == bench.hand_ratio(CELL, found[key])


def test_header_slows_the_pull_up_as_the_hand_model_says(tmp_path, extracted):
    """Pull-up A at the typical corner behind the transistor-level header against the same path on
    VDD. The hand model adds the reference width over 14 um to the path, about a tenth; a missing
    header gives nothing, and a header of half the width twice as much."""
    typical = corner(TYPICAL)
    header = bench.header_switch(bench.TRANSISTOR)

    def pull_up_a(switch, folder):
        found = bench.measure(CELL, extracted / f"{CELL}.spice", typical, folder, switch=switch)
        return next(value for path, value in found if (path.network, path.name) == ("pull-up", "A"))

    plain, behind = pull_up_a(None, tmp_path / "plain"), pull_up_a(header.lines, tmp_path / "header")
    found = by_name(bench.single_paths(("A", "B", "C", "D"), *bench.NETWORKS[CELL]))
    hand = bench.hand_ratio(CELL, found["pull-up", "A"], header) / bench.hand_ratio(CELL, found["pull-up", "A"])
    assert 1.05 <= hand <= 1.15
    assert 0.5 * (hand - 1) <= behind / plain - 1 <= 1.5 * (hand - 1)
