import pytest

from bijou.benches import paths as bench
from bijou.characterise.conditions import corner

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

    # 0.74/2.22 + 0.74/1.11 = 1; 3 x 0.74/2.22 = 1; 1.365/1.365 = 1; 2 x 1.365/2.73 = 1
    for key in found:
        assert bench.hand_ratio(CELL, found[key]) == pytest.approx(1.0, abs=0.01)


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
    with pytest.raises(bench.bench.BenchError):
        bench.measure(CELL, tmp_path / "missing.spice", corner(TYPICAL), tmp_path)
    garbled = tmp_path / "garbled.spice"
    garbled.write_text("* no subcircuit here\n")
    with pytest.raises(bench.bench.BenchError):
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
