import math
import re

import pytest
from liberty.parser import parse_liberty

from bijou import drive
from bijou.characterise.conditions import LOADS_PF, SLEWS_NS
from bijou.kit import kit_root

OURS = drive.OURS


@pytest.fixture(scope="module")
def kit_liberty():
    return kit_root() / drive.KIT_LIBERTY


@pytest.fixture(scope="module")
def hand():
    """Tables and pin capacitance of bijou_inv_1 read here with liberty-parser alone."""
    library = parse_liberty(OURS.read_text())
    (found,) = [group for group in library.get_groups("cell") if str(group.args[0]) == "bijou_inv_1"]
    pins = {str(pin.args[0]): pin for pin in found.get_groups("pin")}
    (timing,) = pins["Y"].get_groups("timing")
    tables = {name: [list(map(float, row)) for row in timing.get_groups(name)[0].get_array("values")]
              for name in drive.TABLES}
    return {"capacitance": float(pins["A"]["capacitance"]), "max_capacitance": float(pins["Y"]["max_capacitance"]),
            "max_transition": float(pins["Y"]["max_transition"]), **tables}


@pytest.fixture(scope="module")
def report(tmp_path_factory, kit_liberty):
    out = tmp_path_factory.mktemp("drive") / "drive.txt"
    assert drive.main(["--ours", str(OURS), "--kit", str(kit_liberty), "--out", str(out)]) == 0
    return out.read_text()


def row(text, name):
    """The figures of one row of the report's comparison table."""
    (line,) = [line for line in text.splitlines() if line.startswith(name)]
    return [float(word) for word in line[len(name):].split()]


def made_up(rise_slope, fall_slope, rise_transition=0.5, fall_transition=0.5, capacitance=0.003):
    """A cell whose delays are straight lines in load and whose transitions do not depend on load."""
    def line(slope):
        return [[0.01 * (row + 1) + slope * load for load in LOADS_PF] for row in range(len(SLEWS_NS))]

    def flat(value):
        return [[value(row) if callable(value) else value for _ in LOADS_PF] for row in range(len(SLEWS_NS))]

    return drive.Drive("made_up", capacitance, LOADS_PF[-1], SLEWS_NS[-1],
                       {"cell_rise": line(rise_slope), "cell_fall": line(fall_slope),
                        "rise_transition": flat(rise_transition), "fall_transition": flat(fall_transition)})


def test_report_names_its_maker_and_both_liberty_files(report):
    first = report.splitlines()[0]
    assert "bijou/drive.py" in first
    assert "bijou_typ_1p20V_25C.lib" in first and "sg13g2_stdcell_typ_1p20V_25C.lib" in first


def test_output_resistance_row_against_a_hand_calculation(hand, report):
    # slope between 0.039 pF and 0.18 pF at the slew 0.3294 ns
    assert (SLEWS_NS[3], LOADS_PF[2], LOADS_PF[5]) == (0.3294, 0.039, 0.18)
    for edge in ("rise", "fall"):
        table = hand[f"cell_{edge}"]
        slope = (table[3][5] - table[3][2]) / (0.18 - 0.039)
        ours = drive.read_cell(drive.read_library(OURS), "bijou_inv_1", OURS)
        assert drive.resistance(ours.tables[f"cell_{edge}"]) == pytest.approx(slope, rel=1e-12)
        mine, kit, ratio = row(report, f"output resistance, {edge} (kohm)")
        assert abs(mine - slope) <= 0.0005
        assert ratio == pytest.approx(mine / kit, abs=0.002)


def test_fo4_interpolation_against_a_hand_calculation(hand, report):
    load = 4 * hand["capacitance"]
    assert LOADS_PF[0] < load < LOADS_PF[1]
    share = (load - LOADS_PF[0]) / (LOADS_PF[1] - LOADS_PF[0])
    delays = {}
    for edge in ("rise", "fall"):
        table = hand[f"cell_{edge}"]
        delays[edge] = table[3][0] + share * (table[3][1] - table[3][0])
        assert drive.at_load(table, 3, load) == pytest.approx(delays[edge], rel=1e-12)
        assert abs(row(report, f"FO4 delay, {edge} (ns)")[0] - delays[edge]) <= 0.00005
    assert abs(row(report, "FO4 load (pF)")[0] - load) <= 0.0000005
    assert abs(row(report, "FO4 delay, mean (ns)")[0] - (delays["rise"] + delays["fall"]) / 2) <= 0.00005
    assert abs(row(report, "FO4 delay, worse (ns)")[0] - max(delays.values())) <= 0.00005

    # table points themselves
    for column, value in enumerate(LOADS_PF):
        assert drive.at_load(hand["cell_rise"], 3, value) == hand["cell_rise"][3][column]


def test_load_beyond_the_table_is_refused(hand):
    table = hand["cell_fall"]
    assert drive.at_load(table, 3, LOADS_PF[-1]) == table[3][-1]
    assert drive.at_load(table, 3, LOADS_PF[0]) == table[3][0]
    with pytest.raises(drive.DriveError):
        drive.at_load(table, 3, LOADS_PF[-1] + 1e-6)
    with pytest.raises(drive.DriveError):
        drive.at_load(table, 3, LOADS_PF[0] - 1e-6)

    # an input capacitance whose FO4 load lies past the last load
    drive.figures(made_up(2.0, 3.0, capacitance=LOADS_PF[-1] / 4))
    with pytest.raises(drive.DriveError):
        drive.figures(made_up(2.0, 3.0, capacitance=LOADS_PF[-1] / 4 + 1e-6))


def test_unequal_rise_and_fall_in_both_orders_give_the_worse():
    capacitance = 0.005
    load = 4 * capacitance
    for rise_slope, fall_slope in ((2.0, 3.0), (3.0, 2.0)):
        figures = drive.figures(made_up(rise_slope, fall_slope, capacitance=capacitance))
        assert figures["output resistance, rise (kohm)"] == pytest.approx(rise_slope)
        assert figures["output resistance, fall (kohm)"] == pytest.approx(fall_slope)
        assert figures["output resistance, worse (kohm)"] == pytest.approx(3.0)
        assert figures["FO4 delay, worse (ns)"] == pytest.approx(0.04 + 3.0 * load)
        assert figures["FO4 delay, mean (ns)"] == pytest.approx(0.04 + 2.5 * load)

    for rise, fall in ((0.9, 1.1), (1.1, 0.9)):
        rows = drive.transition_check(made_up(2.0, 2.0, rise, fall))
        assert [worse for _, _, _, worse, _ in rows] == [1.1, 1.1]


def test_transition_at_max_capacitance_stays_below_max_transition(hand):
    ours = drive.read_cell(drive.read_library(OURS), "bijou_inv_1", OURS)
    assert ours.max_capacitance == hand["max_capacitance"] == LOADS_PF[-1]
    assert ours.max_transition == hand["max_transition"]
    rows = drive.transition_check(ours)
    assert [slew for slew, *_ in rows] == [SLEWS_NS[0], SLEWS_NS[-1]]
    for (slew, rise, fall, worse, passed), index in zip(rows, (0, -1)):
        assert (rise, fall) == (hand["rise_transition"][index][-1], hand["fall_transition"][index][-1])
        assert worse == max(rise, fall) < hand["max_transition"]
        assert passed

    # just past the limit, on either edge and at either end of the slew axis
    limit = SLEWS_NS[-1]
    for rise, fall in ((limit * 0.999, 0.5), (0.5, limit * 0.999)):
        assert all(passed for *_, passed in drive.transition_check(made_up(2.0, 2.0, rise, fall)))
    for rise, fall in ((limit * 1.001, 0.5), (0.5, limit * 1.001), (limit, 0.5)):
        assert not any(passed for *_, passed in drive.transition_check(made_up(2.0, 2.0, rise, fall)))
    for slowest in (True, False):
        value = lambda row: limit * 1.001 if (row == len(SLEWS_NS) - 1) == slowest else 0.5
        rows = drive.transition_check(made_up(2.0, 2.0, value, 0.5))
        assert [passed for *_, passed in rows] == ([True, False] if slowest else [False, True])


def test_edge_at_max_capacitance_against_an_rc_estimate(hand, report):
    ours = drive.read_cell(drive.read_library(OURS), "bijou_inv_1", OURS)
    for (edge, table, estimate, ratio, passed) in drive.edge_check(ours):
        slope = (hand[f"cell_{edge}"][3][5] - hand[f"cell_{edge}"][3][2]) / (LOADS_PF[5] - LOADS_PF[2])
        assert estimate == pytest.approx(math.log(4) * slope * 0.3, rel=1e-12)
        assert table == hand[f"{edge}_transition"][3][-1]
        assert 1 / 1.5 <= table / estimate <= 1.5 and passed
    assert "ln(4) R C" in report and "factor 1.5" in report
    assert "FAIL" not in report

    # just inside and just past the factor, in both directions
    rc = math.log(4) * 2.0 * LOADS_PF[-1]
    for factor, expected in ((1.49, True), (1 / 1.49, True), (1.51, False), (1 / 1.51, False)):
        value = lambda row: rc * factor
        rows = drive.edge_check(made_up(2.0, 2.0, value, value))
        assert [passed for *_, passed in rows] == [expected, expected]
    for rise, fall in ((1.51, 1.0), (1.0, 1.51)):
        rows = drive.edge_check(made_up(2.0, 2.0, rc * rise, rc * fall))
        assert [passed for *_, passed in rows] == [rise == 1.0, fall == 1.0]


def test_a_failed_check_fails_the_command(tmp_path, kit_liberty):
    text = OURS.read_text()
    output = text.index("direction : output;")
    ours = tmp_path / "bijou_typ_1p20V_25C.lib"
    ours.write_text(text[:output] + text[output:].replace("max_transition : 2.5074;", "max_transition : 1;", 1))
    out = tmp_path / "drive.txt"
    assert drive.main(["--ours", str(ours), "--kit", str(kit_liberty), "--out", str(out)]) == 1
    assert "FAIL" in out.read_text()


def test_missing_liberty_fails(tmp_path, kit_liberty):
    out = tmp_path / "drive.txt"
    missing = tmp_path / "missing.lib"
    assert drive.main(["--ours", str(missing), "--kit", str(kit_liberty), "--out", str(out)]) == 1
    assert drive.main(["--ours", str(OURS), "--kit", str(missing), "--out", str(out)]) == 1
    assert not out.exists()


def test_garbled_liberty_fails(tmp_path, kit_liberty):
    out = tmp_path / "drive.txt"
    text = OURS.read_text()
    garbled = tmp_path / "bijou_typ_1p20V_25C.lib"
    for changed in (text[:len(text) // 2],
                    re.sub(r"(\n\s*capacitance : )[^;]+;", r"\1abc;", text, count=1),
                    re.sub(r'(values \( \\\n\s*"[^,]+, )[^,]+,', r"\1 ,", text, count=1),
                    text.replace("index_2 (\"0.001, 0.0234", "index_2 (\"0.002, 0.0234")):
        assert changed != text
        garbled.write_text(changed)
        assert drive.main(["--ours", str(garbled), "--kit", str(kit_liberty), "--out", str(out)]) == 1
    assert not out.exists()


def test_liberty_without_the_cell_fails(tmp_path, kit_liberty):
    out = tmp_path / "drive.txt"
    other = tmp_path / "bijou_typ_1p20V_25C.lib"
    other.write_text(OURS.read_text().replace("cell (bijou_inv_1)", "cell (bijou_inv_2)"))
    assert drive.main(["--ours", str(other), "--kit", str(kit_liberty), "--out", str(out)]) == 1
    assert not out.exists()
    with pytest.raises(drive.DriveError):
        drive.read_cell(drive.read_library(OURS), "sg13g2_inv_1", OURS)
