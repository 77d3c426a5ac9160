import shutil

import pytest
from liberty.parser import parse_liberty

from bijou import ROOT, kit_compare
from bijou.benches import drive as bench
from bijou.characterise.conditions import corner

CASES = ROOT / "tests" / "cases"
TYPICAL = "typ_1p20V_25C"


def run(arguments, environment=None):
    return bench.main(arguments, {} if environment is None else environment)


# missing and garbled inputs
def test_missing_netlist_fails(tmp_path):
    assert run(["bijou_inv_1", "--corner", TYPICAL, "--netlist", str(tmp_path / "bijou_inv_1.spice"),
                "--folder", str(tmp_path / "work")]) == 1
    assert not (tmp_path / "work").exists()


def test_garbled_netlist_fails(tmp_path):
    assert run(["bijou_inv_1", "--corner", TYPICAL, "--netlist", str(CASES / "drive_garbled_netlist.spice"),
                "--folder", str(tmp_path / "work")]) == 1


def test_missing_or_garbled_kit_netlist_fails(tmp_path, extracted):
    shutil.copy(CASES / "drive_kit_without_output.spice", tmp_path / "sg13g2_inv_1.spice")
    assert run(["bijou_inv_1", "--corner", TYPICAL, "--kit-netlists", str(tmp_path),
                "--folder", str(tmp_path / "work")]) == 1


def test_kit_liberty_in_other_units_fails(tmp_path, extracted, capsys):
    text = kit_compare.kit_liberty().read_text()
    other = tmp_path / "sg13g2_stdcell_typ_1p20V_25C.lib"
    for old, new in (('time_unit : "1ns";', 'time_unit : "1ps";'),
                     ("capacitive_load_unit (1,pf);", "capacitive_load_unit (1,ff);")):
        assert old in text
        other.write_text(text.replace(old, new))
        assert run(["bijou_inv_1", "--corner", TYPICAL, "--kit-liberty", str(other),
                    "--folder", str(tmp_path / "work")]) == 1
        error = capsys.readouterr().err
        assert error.count("\n") == 1 and str(other) in error and old.split()[0] in error
        assert not (tmp_path / "work").exists()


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
    library = parse_liberty(kit_compare.OURS.read_text())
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
