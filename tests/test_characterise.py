import shutil
import subprocess
import sys

import pytest

from bijou import ROOT
from bijou.cells import cell
from bijou.characterise import cells, logic, spice
from bijou.characterise.conditions import LOADS_PF, SLEWS_NS, check_axis, corner, ramp_ns
from conftest import hand_deck, kit_models

TYPICAL = "typ_1p20V_25C"
VDD = 1.2


@pytest.fixture(scope="session")
def inverter_netlist():
    """The extracted netlist of bijou_inv_1, built with the Makefile's commands when it is missing."""
    netlist = ROOT / "build" / "extracted" / "bijou_inv_1.spice"
    if not netlist.is_file():
        if shutil.which("signoff") is None:
            pytest.fail(f"signoff is not installed, so {netlist} cannot be extracted")
        subprocess.run([sys.executable, "-m", "bijou.gds", "--out", "build/gds"], cwd=ROOT, check=True)
        subprocess.run(["signoff", "extract", "signoff/bijou.toml"], cwd=ROOT, check=True)
    assert netlist.is_file(), f"signoff extract wrote no {netlist}"
    return netlist


def inverter_arc():
    return logic.Arc("A", "Y", "negative_unate", ((),))


def point_lines(figures=None):
    """ngspice output of a whole table sweep, every point settled: a line for each window of a point,
    with the figures of spice.MEASURES that end in its number."""
    figures = figures or (lambda row, column: [1e-10, 1.1e-10, 8e-11, 9e-11, -4e-15, 4e-15, 1e-16, -5e-14, 6e-8, VDD])
    return [" ".join(["point", str(row), str(column), str(window),
                      *(f"{value:g}" for value in figures(row, column)[window - 1::2])])
            for row in range(len(SLEWS_NS)) for column in range(len(LOADS_PF)) for window in (1, 2)]


def test_axis_value_just_past_the_last_point_is_refused():
    for name, axis in (("slew", SLEWS_NS), ("load", LOADS_PF)):
        assert check_axis(name, axis, axis[-1]) == axis[-1]
        assert check_axis(name, axis, axis[0]) == axis[0]
        with pytest.raises(ValueError):
            check_axis(name, axis, axis[-1] + 1e-6)
        with pytest.raises(ValueError):
            check_axis(name, axis, axis[0] - 1e-6)


def test_worst_takes_the_greater_in_both_orders():
    first = [[1.0, 5.0, 2.0], [7.0, 3.0, 4.0]]
    second = [[4.0, 2.0, 2.0], [6.0, 8.0, 9.0]]
    expected = [[4.0, 5.0, 2.0], [7.0, 8.0, 9.0]]
    assert logic.worst([first, second]) == expected
    assert logic.worst([second, first]) == expected
    assert logic.worst([first]) == first

    # shapes
    with pytest.raises(ValueError):
        logic.worst([first, [[1.0, 2.0, 3.0]]])
    with pytest.raises(ValueError):
        logic.worst([first, [[1.0, 2.0, 3.0], [4.0, 5.0]]])
    with pytest.raises(ValueError):
        logic.worst([])


def test_arcs_of_an_inverter_and_a_nand():
    assert logic.arcs(("A",), ("Y",), {"Y": "!A"}) == [logic.Arc("A", "Y", "negative_unate", ((),))]

    nand = logic.arcs(("A", "B"), ("Y",), {"Y": "!(A&B)"})
    assert nand == [logic.Arc("A", "Y", "negative_unate", ((("B", 1),),)),
                    logic.Arc("B", "Y", "negative_unate", ((("A", 1),),))]

    # an exclusive OR moves Y both ways, so each arc is non_unate with the sense of each side
    xor = logic.arcs(("A", "B"), ("Y",), {"Y": "A^B"})
    assert xor == [logic.Arc("A", "Y", "non_unate", ((("B", 0),), (("B", 1),)), ("positive_unate", "negative_unate")),
                   logic.Arc("B", "Y", "non_unate", ((("A", 0),), (("A", 1),)), ("positive_unate", "negative_unate"))]


def test_rise_and_fall_sides_are_not_swapped():
    # each figure differs by point and between the two windows
    def figures(row, column):
        step = row * 1e-12 + column * 1e-13
        return [1e-10 + step, 2e-10 + step, 3e-10 + step, 4e-10 + step, -4e-15, 4e-15,
                -1e-13 - step * 1e-3, -2e-13 - step * 1e-3, 6e-8, VDD]

    points = spice.parse_points("\n".join(point_lines(figures)), VDD)
    falling = cells.tables_of(points, inverter_arc(), VDD)
    rising = cells.tables_of(points, logic.Arc("A", "Y", "positive_unate", ((),)), VDD)
    for row in range(len(SLEWS_NS)):
        for column in range(len(LOADS_PF)):
            d1, d2, s1, s2, _, _, e1, e2, _, _ = figures(row, column)
            load_energy = LOADS_PF[column] * VDD * VDD
            first_energy, second_energy = -VDD * e1 * 1e12, -VDD * e2 * 1e12
            expected_falling = {"cell_fall": d1 * 1e9, "cell_rise": d2 * 1e9,
                                "fall_transition": s1 * 1e9, "rise_transition": s2 * 1e9,
                                "fall_power": first_energy, "rise_power": second_energy - load_energy}
            expected_rising = {"cell_rise": d1 * 1e9, "cell_fall": d2 * 1e9,
                               "rise_transition": s1 * 1e9, "fall_transition": s2 * 1e9,
                               "rise_power": first_energy - load_energy, "fall_power": second_energy}
            for name, value in expected_falling.items():
                assert falling[name][row][column] == pytest.approx(value, rel=1e-9), (name, row, column)
            for name, value in expected_rising.items():
                assert rising[name][row][column] == pytest.approx(value, rel=1e-9), (name, row, column)


def test_missing_netlist_fails(tmp_path):
    missing = tmp_path / "bijou_inv_1.spice"
    with pytest.raises(spice.SpiceError):
        spice.ports(missing, "bijou_inv_1")
    with pytest.raises(spice.SpiceError):
        cells.characterise(cell("bijou_inv_1"), missing, corner(TYPICAL), tmp_path / "work")
    assert not (tmp_path / "work").exists()


def test_garbled_netlist_fails(tmp_path):
    netlist = tmp_path / "bijou_inv_1.spice"
    netlist.write_text("* not the cell\n.subckt bijou_inv_2 A Y VDD VSS\nX0 Y A VSS VSS\n.ends\n"
                       "subckt bijou_inv_1 A Y VDD VSS\n.ends bijou_inv_1\n")
    with pytest.raises(spice.SpiceError):
        spice.ports(netlist, "bijou_inv_1")
    netlist.write_text("\x00\x01 garbage \xff\n")
    with pytest.raises(spice.SpiceError):
        spice.ports(netlist, "bijou_inv_1")


def test_missing_model_path_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(spice.SpiceError):
        spice.kit_folder()
    with pytest.raises(spice.SpiceError):
        spice.models(corner(TYPICAL))
    with pytest.raises(spice.SpiceError):
        spice.run("bijou empty\n.end\n", tmp_path / "run", "empty")
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(spice.SpiceError):
        spice.kit_folder()


def test_missing_point_fails():
    lines = point_lines()
    assert len(spice.parse_points("\n".join(lines), VDD)) == len(SLEWS_NS) * len(LOADS_PF)
    for index in (0, 24, 49, len(lines) - 1):
        with pytest.raises(spice.SpiceError):
            spice.parse_points("\n".join(lines[:index] + lines[index + 1:]), VDD)
    with pytest.raises(spice.SpiceError):
        spice.parse_points("", VDD)


def test_garbled_point_fails():
    lines = point_lines()

    def with_word(position, word):
        garbled = lines[:]
        words = garbled[10].split()
        words[position] = word
        garbled[10] = " ".join(words)
        return "\n".join(garbled)

    # a figure that is not a number
    for word in ("failed", "1.2.3", "nan", "inf"):
        with pytest.raises(spice.SpiceError):
            spice.parse_points(with_word(4, word), VDD)

    # too few figures, as ngspice echoes a failed meas
    garbled = lines[:]
    garbled[10] = " ".join(garbled[10].split()[:-1])
    with pytest.raises(spice.SpiceError):
        spice.parse_points("\n".join(garbled), VDD)
    garbled[10] = "point 1 3"
    with pytest.raises(spice.SpiceError):
        spice.parse_points("\n".join(garbled), VDD)

    # a window other than the rise and the fall
    for window in ("0", "3", "x"):
        with pytest.raises(spice.SpiceError):
            spice.parse_points(with_word(3, window), VDD)

    # twice
    with pytest.raises(spice.SpiceError):
        spice.parse_points("\n".join(lines + lines[:1]), VDD)


def test_unsettled_output_fails():
    def settled_at(first, second):
        return lambda row, column: ([1e-10, 1.1e-10, 8e-11, 9e-11, -4e-15, 4e-15, 1e-16, -5e-14]
                                    + ([first, second] if (row, column) == (4, 5) else [6e-8, VDD]))

    def parse(first, second):
        return spice.parse_points("\n".join(point_lines(settled_at(first, second))), VDD)

    parse(0.009 * VDD, 0.991 * VDD)
    for first, second in ((VDD / 2, VDD), (0.0, VDD / 2), (0.011 * VDD, VDD), (0.0, 0.989 * VDD),
                          (0.0, 1.011 * VDD), (-0.011 * VDD, VDD)):
        with pytest.raises(spice.SpiceError):
            parse(first, second)


def test_missing_leakage_state_fails():
    output = "state 0 -4.2E-11 -1E-12\nstate 1 -5.4E-11 -2E-11\n"
    assert spice.parse_states(output, 2, 2) == [[-4.2e-11, -1e-12], [-5.4e-11, -2e-11]]
    with pytest.raises(spice.SpiceError):
        spice.parse_states("state 1 -5.4E-11 -2E-11\n", 2, 2)
    with pytest.raises(spice.SpiceError):
        spice.parse_states("state 0 -4.2E-11 -1E-12\n", 2, 2)
    with pytest.raises(spice.SpiceError):
        spice.parse_states("state 0 -4.2E-11\nstate 1 -5.4E-11 -2E-11\n", 2, 2)
    with pytest.raises(spice.SpiceError):
        spice.parse_states("state 0 -4.2E-11 failed\nstate 1 -5.4E-11 -2E-11\n", 2, 2)
    with pytest.raises(spice.SpiceError):
        spice.parse_states("", 2, 2)


def test_ngspice_failure_fails(tmp_path, inverter_netlist):
    typical = corner(TYPICAL)
    deck = spice.arc_deck("bijou_inv_1", inverter_netlist, typical, inverter_arc(), ())

    # unknown model
    unknown = tmp_path / "bijou_inv_1.spice"
    unknown.write_text(inverter_netlist.read_text().replace("sg13_lv_nmos", "nokit_nmos"))
    with pytest.raises(spice.SpiceError):
        spice.run(spice.arc_deck("bijou_inv_1", unknown, typical, inverter_arc(), ()), tmp_path / "model", "model")

    # syntax errors
    for index, (old, new) in enumerate((("cload y 0 1f", "cload y 0 onef"), (".param ramp=1n", ".param ramp=(1n"))):
        assert old in deck
        with pytest.raises(spice.SpiceError):
            spice.run(deck.replace(old, new), tmp_path / f"syntax_{index}", "syntax")

    # ngspice ends well but a meas finds no crossing: no figures, never empty ones
    silent = ["bijou failed meas", "vin a 0 pwl(0 0 1n 1)", "rload a 0 1k", ".control", "set num_threads=1",
              "tran 10p 2n", "meas tran d1 trig v(a) val=5 rise=1 targ v(a) val=0.5 fall=1",
              "echo point 0 0 1 $&d1", "quit", ".endc", ".end", ""]
    output = spice.run("\n".join(silent), tmp_path / "silent", "silent")
    with pytest.raises(spice.SpiceError):
        spice.parse_points(output, VDD)


def test_input_ramp_is_the_slew_over_sixty_percent(inverter_netlist):
    # 20 to 80% of a straight ramp is 60% of its length
    assert ramp_ns(0.3294) == pytest.approx(0.549, rel=1e-12)
    assert ramp_ns(0.0186) == pytest.approx(0.031, rel=1e-12)
    assert ramp_ns(2.5074) == pytest.approx(4.179, rel=1e-12)

    deck = spice.arc_deck("bijou_inv_1", inverter_netlist, corner(TYPICAL), inverter_arc(), ())
    ramps = [line for line in deck.splitlines() if line.startswith("alterparam ramp=")]
    # two windows a point
    assert ramps[::2 * len(LOADS_PF)] == [f"alterparam ramp={slew / 0.6:.6g}n" for slew in SLEWS_NS]


def test_each_edge_starts_from_its_own_operating_point(inverter_netlist):
    # The input source has one edge, from the level "before" to "after". Each transient computes
    # its operating point with the input at "before", so no edge follows an earlier one.
    deck = spice.arc_deck("bijou_inv_1", inverter_netlist, corner(TYPICAL), inverter_arc(), ())
    (source,) = [line for line in deck.splitlines() if line.startswith("vin ")]
    assert source == "vin a 0 pwl(0 {before} {edge} {before} {edge+ramp} {after})"
    # each part ends with the settings of the next transient and begins with the one before
    parts = deck.split("\nreset\n")
    assert len(parts) == 1 + 2 * len(SLEWS_NS) * len(LOADS_PF)
    for index, (settings, run) in enumerate(zip(parts, parts[1:])):
        window = index % 2 + 1
        before, after, edge = (VDD, 0, "fall") if window == 2 else (0, VDD, "rise")
        settings = settings.splitlines()
        assert f"alterparam before={before:g}" in settings and f"alterparam after={after:g}" in settings
        assert sum(line.startswith("tran ") for line in run.splitlines()) == 1
        assert f"trig v(a) val={VDD / 2:g} {edge}=1" in run
        assert f"echo point {index // 2 // len(LOADS_PF)} {index // 2 % len(LOADS_PF)} {window} " in run


def second_simulation(folder, netlist, slew_ns, load_pf):
    """A plain transient of the netlist with one rising input ramp: (delay to the falling output in ns, input charge in C)."""
    start, ramp, stop = 0.5, slew_ns / 0.6, 12.0
    deck = ["bijou_inv_1 at one table point",
            f".lib {kit_models()} mos_tt", ".temp 25",
            f".include {netlist}",
            "xdut a y vdd vss bijou_inv_1", f"vsupply vdd 0 {VDD}", "vground vss 0 0",
            f"vin a 0 pwl(0 0 {start}n 0 {start + ramp:.6g}n {VDD})", f"cload y 0 {load_pf}p",
            ".control", "set num_threads=1", f"tran 1p {stop}n 0 1p",
            f"meas tran delay trig v(a) val={VDD / 2} rise=1 targ v(y) val={VDD / 2} fall=1",
            f"meas tran charge integ i(vin) from={start - 0.1}n to={stop}n",
            f"meas tran final find v(y) at={stop - 0.01}n",
            "echo result $&delay $&charge $&final", "quit", ".endc", ".end", ""]
    delay, charge, final = hand_deck(folder, deck, 3)
    assert abs(final) < 0.01 * VDD, f"output at {final} V, not settled"
    return delay * 1e9, charge


def test_one_point_against_a_second_simulation(tmp_path, inverter_netlist):
    result = cells.characterise(cell("bijou_inv_1"), inverter_netlist, corner(TYPICAL), tmp_path / "work")
    (timing,) = result.timings
    slew, load = 2, 3
    delay, charge = second_simulation(tmp_path / "second", inverter_netlist, SLEWS_NS[slew], LOADS_PF[load])
    assert timing.cell_fall[slew][load] == pytest.approx(delay, rel=0.02)

    # the charge of a whole settled window does not depend on the load or the slew
    rise, _ = result.capacitance["A"]
    assert rise == pytest.approx(-charge / VDD * 1e12, rel=0.05)
    _, heavier = second_simulation(tmp_path / "heavier", inverter_netlist, SLEWS_NS[slew], LOADS_PF[5])
    assert rise == pytest.approx(-heavier / VDD * 1e12, rel=0.05)


def test_point_outside_the_table_fails():
    line = "point 7 0 1 " + " ".join(["1e-11"] * 4) + " 0"
    with pytest.raises(spice.SpiceError, match="outside the table"):
        spice.parse_points(line, 1.2)
    with pytest.raises(spice.SpiceError, match="no row, column and window"):
        spice.parse_points("point x 0 1 " + " ".join(["1e-11"] * 4) + " 0", 1.2)
