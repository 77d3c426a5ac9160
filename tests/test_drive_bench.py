import shutil

import pytest
from liberty.parser import parse_liberty

from bijou import ROOT, area
from bijou.benches import drive as bench
from bijou.characterise import logic
from bijou.characterise.conditions import corner

CASES = ROOT / "tests" / "cases"
EXTRACTED = ROOT / "build" / "extracted"
TYPICAL = "typ_1p20V_25C"


def run(arguments, environment=None):
    return bench.main(arguments, {} if environment is None else environment)


# worst arc and edges
def test_worst_arc_in_both_orders():
    first = ("A->Y", {"rise": 2.0, "fall": 3.5})
    second = ("B->Y when A=1", {"rise": 2.5, "fall": 3.0})
    for found in ([first, second], [second, first]):
        result = bench.worst(found)
        assert result["rise"] == bench.Figure("B->Y when A=1", 2.5)
        assert result["fall"] == bench.Figure("A->Y", 3.5)


def test_worst_of_nothing_or_of_a_bad_figure_fails():
    with pytest.raises(bench.BenchError):
        bench.worst([])
    with pytest.raises(bench.BenchError):
        bench.worst([("A->Y", {"rise": 2.0})])
    for value in (0.0, -1.0):
        with pytest.raises(bench.BenchError):
            bench.worst([("A->Y", {"rise": 2.0, "fall": 3.0}), ("B->Y", {"rise": value, "fall": 3.0})])


def test_edges_follow_the_sense():
    # d1 answers the input's rise and d2 its fall; loads 0.039 and 0.18 pF
    points = {(0, 0): [1e-10, 2e-10], (0, 1): [4e-10, 6e-10]}
    loads = (0.039, 0.18)
    falling = bench.slopes(points, logic.Arc("A", "Y", "negative_unate", ((),)), loads)
    rising = bench.slopes(points, logic.Arc("A", "X", "positive_unate", ((),)), loads)
    assert falling["fall"] == rising["rise"] == pytest.approx(0.3 / 0.141, rel=1e-12)
    assert falling["rise"] == rising["fall"] == pytest.approx(0.4 / 0.141, rel=1e-12)


# missing and garbled inputs
def test_missing_netlist_fails(tmp_path, extracted):
    with pytest.raises(bench.BenchError, match="missing"):
        bench.pair("bijou_inv_1", tmp_path / "bijou_inv_1.spice", extracted)
    assert run(["bijou_inv_1", "--corner", TYPICAL, "--netlist", str(tmp_path / "bijou_inv_1.spice"),
                "--folder", str(tmp_path / "work")]) == 1
    assert not (tmp_path / "work").exists()


def test_garbled_netlist_fails(tmp_path, extracted):
    with pytest.raises(bench.BenchError, match="no subcircuit bijou_inv_1"):
        bench.pair("bijou_inv_1", CASES / "drive_garbled_netlist.spice", extracted)
    assert run(["bijou_inv_1", "--corner", TYPICAL, "--netlist", str(CASES / "drive_garbled_netlist.spice"),
                "--folder", str(tmp_path / "work")]) == 1


def test_missing_or_garbled_kit_netlist_fails(tmp_path, extracted):
    with pytest.raises(bench.BenchError, match="make extract"):
        bench.pair("bijou_inv_1", extracted / "bijou_inv_1.spice", tmp_path)
    shutil.copy(CASES / "drive_kit_without_output.spice", tmp_path / "sg13g2_inv_1.spice")
    with pytest.raises(bench.BenchError, match="no port Y"):
        bench.pair("bijou_inv_1", extracted / "bijou_inv_1.spice", tmp_path)
    assert run(["bijou_inv_1", "--corner", TYPICAL, "--kit-netlists", str(tmp_path),
                "--folder", str(tmp_path / "work")]) == 1


def test_missing_kit_cell_fails(extracted, monkeypatch):
    with pytest.raises(bench.BenchError, match="no kit cell"):
        bench.pair("bijou_tap", extracted / "bijou_tap.spice", extracted)
    with pytest.raises(bench.BenchError):
        bench.pair("bijou_made_up", extracted / "bijou_inv_1.spice", extracted)
    monkeypatch.setitem(area.TWINS, "bijou_inv_1", "nokit_inv_1")
    with pytest.raises(bench.BenchError, match="nokit_inv_1 has no function"):
        bench.pair("bijou_inv_1", extracted / "bijou_inv_1.spice", extracted)


def test_missing_kit_arc_fails(extracted, monkeypatch):
    netlist = extracted / "bijou_nand2_1.spice"
    found = bench.pair("bijou_nand2_1", netlist, extracted)
    assert len(found.kit_arcs) == 2

    # in the kit's netlist, where input B then moves no output
    monkeypatch.setitem(bench.KIT_LOGIC, "sg13g2_nand2_1", {"Y": "!A"})
    with pytest.raises(bench.BenchError, match="sg13g2_nand2_1 .*input B moves no output, so it has no arc"):
        bench.pair("bijou_nand2_1", netlist, extracted)
    monkeypatch.undo()

    # in the kit's Liberty
    with pytest.raises(bench.BenchError, match="has arcs"):
        bench.published(found, CASES / "drive_nand2_one_arc.lib")


def test_our_cell_short_of_a_kit_arc_fails():
    ours = [logic.Arc("A", "Y", "negative_unate", ((("B", 1),),))]
    kit = ours + [logic.Arc("B", "Y", "negative_unate", ((("A", 1),),))]
    with pytest.raises(bench.BenchError, match="bijou_made_up has no arc B->Y"):
        bench.check_arcs(ours, kit, "bijou_made_up", "sg13g2_nand2_1")
    with pytest.raises(bench.BenchError, match="sg13g2_nand2_1 has no arc B->Y"):
        bench.check_arcs(kit, ours, "bijou_made_up", "sg13g2_nand2_1")


def test_missing_or_garbled_liberty_fails(tmp_path, extracted):
    found = bench.pair("bijou_inv_1", extracted / "bijou_inv_1.spice", extracted)
    with pytest.raises(bench.BenchError, match="missing"):
        bench.published(found, tmp_path / "missing.lib")
    garbled = tmp_path / "garbled.lib"
    text = (CASES / "drive_nand2_one_arc.lib").read_text()
    garbled.write_text(text[:len(text) // 2])
    with pytest.raises(bench.BenchError):
        bench.published(found, garbled)

    # a Liberty without the kit cell
    with pytest.raises(bench.BenchError, match="no cell sg13g2_inv_1"):
        bench.published(found, area.OURS)


def test_signoff_environment_must_be_whole():
    whole = {"SIGNOFF_CORNER": TYPICAL, "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "25",
             "SIGNOFF_HEADER": "header.spice"}
    found, header = bench.from_environment(whole)
    assert found == corner(TYPICAL) and header.name == "header.spice"
    for name in whole:
        with pytest.raises(bench.BenchError, match=name):
            bench.from_environment({key: value for key, value in whole.items() if key != name})
    with pytest.raises(bench.BenchError, match="not a number"):
        bench.from_environment(dict(whole, SIGNOFF_VDD="1,2"))
    assert run(["bijou_inv_1"]) == 1
    assert run(["bijou_inv_1", "--corner", "nokit_corner"]) == 1
    assert run(["bijou_inv_1", "--corner", "slow_1p08V_125C"], whole) == 1


def test_missing_header_fails(tmp_path, extracted):
    environment = {"SIGNOFF_CORNER": TYPICAL, "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "25",
                   "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                   "SIGNOFF_NETLIST": str(extracted / "bijou_inv_1.spice"), "SIGNOFF_DIR": str(tmp_path / "work")}
    assert run(["bijou_inv_1"], environment) == 1
    assert not (tmp_path / "work").exists()


# simulation
def test_ngspice_failure_fails(tmp_path, extracted):
    unknown = tmp_path / "bijou_inv_1.spice"
    unknown.write_text((extracted / "bijou_inv_1.spice").read_text().replace("sg13_lv_nmos", "nokit_nmos"))
    assert run(["bijou_inv_1", "--corner", TYPICAL, "--netlist", str(unknown), "--folder", str(tmp_path / "work")]) == 1


def liberty_slope(edge):
    """Slope of our typical Liberty's bijou_inv_1 table at the slew 0.3294 ns, 0.039 to 0.18 pF."""
    library = parse_liberty(area.OURS.read_text())
    (found,) = [group for group in library.get_groups("cell") if str(group.args[0]) == "bijou_inv_1"]
    (output,) = [pin for pin in found.get_groups("pin") if str(pin.args[0]) == "Y"]
    (timing,) = output.get_groups("timing")
    values = timing.get_groups(f"cell_{edge}")[0].get_array("values")
    return (float(values[3][5]) - float(values[3][2])) / (0.18 - 0.039)


def test_inverter_at_typical_against_our_liberty(tmp_path, extracted, capsys):
    code = run(["bijou_inv_1", "--corner", TYPICAL, "--folder", str(tmp_path / "work")])
    printed = capsys.readouterr()
    assert code == 0, printed.err
    figures = {}
    for line in printed.out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    for edge in ("rise", "fall"):
        assert figures[f"{edge}_kohm"] == pytest.approx(liberty_slope(edge), rel=0.03)
        assert figures[f"kit_{edge}_kohm"] > 0 and figures[f"kit_liberty_{edge}_kohm"] > 0
        assert figures[f"{edge}_over_kit"] == pytest.approx(figures[f"{edge}_kohm"] / figures[f"kit_{edge}_kohm"],
                                                            rel=1e-5)
