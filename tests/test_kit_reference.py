import itertools
import re
import subprocess
import sys
from pathlib import Path

import pytest

from bijou.cells import cell_table
from bijou.characterise import __main__ as command
from bijou.characterise import cells, kit_cells, liberty, logic, spice
from bijou.characterise.conditions import SLEWS_NS, corners, loads_for
from bijou.kit_compare import name_of, read_library

CASES = Path(__file__).resolve().parent / "cases"
CORNERS = corners(kit_cells.LIMITS)


@pytest.fixture(scope="module")
def kit_libraries():
    """The kit's Liberty of each corner of the configuration, parsed once."""
    return {corner.name: (kit_cells.kit_liberty(corner), read_library(kit_cells.kit_liberty(corner))) for corner in CORNERS}


def kit_cell_text(corner, name):
    """The kit Liberty's header and one of its cells, to make a small library to garble."""
    text = kit_cells.kit_liberty(corner).read_text()
    start = text.index(f"  cell ({name}) {{")
    end = text.index("\n  cell (", start + 1)
    return text[:text.index("\n  cell (")] + "\n", text[start:end] + "\n}\n"


def check_text(tmp_path, corner, text, cell):
    path = tmp_path / "kit.lib"
    path.write_text("".join(text))
    library = read_library(path)
    kit_cells.check_conditions(library, corner, path)
    kit_cells.check_cell(cell, library, path)


def table_cell(name):
    return next(cell for cell in kit_cells.KIT_CELLS if cell.name == name)


def test_corners_are_the_locked_ones():
    assert [(corner.name, corner.process, corner.vdd, corner.temp) for corner in CORNERS] == [
        ("typ_1p20V_25C", "tt", 1.2, 25.0), ("slow_1p08V_125C", "ss", 1.08, 125.0)]


def test_arcs_come_out_as_the_kit_liberty_has_them(kit_libraries):
    for corner in CORNERS:
        path, library = kit_libraries[corner.name]
        for cell in kit_cells.KIT_CELLS:
            found = [group for group in library.get_groups("cell") if name_of(group.args[0]) == cell.name]
            assert len(found) == 1, cell.name
            theirs = sorted((name_of(timing["related_pin"]), name_of(pin.args[0]), name_of(timing["timing_sense"]),
                             kit_cells.held(kit_cells.kit_function(name_of(timing["when"])), cell.inputs)
                             if timing["when"] is not None else "")
                            for pin in found[0].get_groups("pin") for timing in pin.get_groups("timing"))
            assert sorted(kit_cells.table_arcs(cell)) == theirs, cell.name
            kit_cells.check_cell(cell, library, path)
            kit_cells.check_conditions(library, corner, path)


def test_mux_arcs_from_the_table_are_the_kit_liberty_ones(kit_libraries):
    mux = table_cell("sg13g2_mux2_1")
    wanted = [("A0", "X", "positive_unate", None), ("A1", "X", "positive_unate", None),
              ("S", "X", "positive_unate", "(!A0 * A1)"), ("S", "X", "non_unate", None),
              ("S", "X", "negative_unate", "(A0 * !A1)")]
    for corner in CORNERS:
        path, library = kit_libraries[corner.name]
        found = kit_cells.library_cell(library, mux.name, path)
        theirs = [(name_of(timing["related_pin"]), name_of(pin.args[0]), name_of(timing["timing_sense"]),
                   name_of(timing["when"]) if timing["when"] is not None else None)
                  for pin in found.get_groups("pin") for timing in pin.get_groups("timing")]
        assert sorted(theirs, key=str) == sorted(wanted, key=str), corner.name
        kit_cells.check_cell(mux, library, path)

    # our groups: each side state of S with its when, then the non_unate one
    assert kit_cells.table_arcs(mux) == [
        ("A0", "X", "positive_unate", ""), ("A1", "X", "positive_unate", ""),
        ("S", "X", "positive_unate", "!A0&A1&!S | !A0&A1&S"), ("S", "X", "negative_unate", "A0&!A1&!S | A0&!A1&S"),
        ("S", "X", "non_unate", "")]


def timing_groups(text):
    """(start, end) of each timing group of a cell's text."""
    starts = [index for index in range(len(text)) if text.startswith("      timing () {", index)]
    ends = starts[1:] + [text.index("      internal_power () {")]
    return list(zip(starts, ends))


def test_mux_with_a_wrong_sense_or_when_fails(tmp_path):
    typical = CORNERS[0]
    mux = table_cell("sg13g2_mux2_1")
    header, text = kit_cell_text(typical, mux.name)
    check_text(tmp_path, typical, (header, text), mux)

    # groups in another order pass
    groups = timing_groups(text)
    (first, _), (_, last) = groups[0], groups[-1]
    reordered = text[:first] + "".join(text[start:end] for start, end in reversed(groups)) + text[last:]
    assert reordered != text
    check_text(tmp_path, typical, (header, reordered), mux)

    positive = "sdf_cond : \"A0 == 1'b0 && A1 == 1'b1\";\n        timing_sense : positive_unate;"
    negative = "sdf_cond : \"A0 == 1'b1 && A1 == 1'b0\";\n        timing_sense : negative_unate;"
    assert positive in text and negative in text
    (start, end), (negative_start, negative_end) = groups[3], groups[4]
    assert "non_unate" in text[start:end] and "negative_unate" in text[negative_start:negative_end]

    # senses flipped, whens missing, wrong or unreadable, groups missing or twice
    garbled = [text.replace(positive, positive.replace("positive_unate", "negative_unate"), 1),
               text.replace(negative, negative.replace("negative_unate", "positive_unate"), 1),
               text.replace("timing_sense : non_unate;", "timing_sense : positive_unate;", 1),
               text.replace('        when : "(!A0 * A1)";\n', "", 1),
               text.replace('        when : "(A0 * !A1)";\n', "", 1),
               text.replace('when : "(!A0 * A1)"', 'when : "(A0 * !A1)"', 1),
               text.replace('when : "(!A0 * A1)"', 'when : "(!A0 * A1 * S)"', 1),
               text.replace('when : "(!A0 * A1)"', 'when : "(A0 * !A0)"', 1),
               text.replace('when : "(!A0 * A1)"', 'when : "(!A0 * B)"', 1),
               text.replace('when : "(!A0 * A1)"', 'when : "(!A0 ? A1)"', 1),
               text.replace("timing_sense : non_unate;", 'timing_sense : non_unate;\n        when : "(A0 * !A1)";', 1),
               text.replace('related_pin : "A0";\n        timing_sense : positive_unate;',
                            'related_pin : "A0";\n        timing_sense : positive_unate;\n        when : "!S";', 1),
               text[:start] + text[end:],
               text[:negative_start] + text[negative_end:],
               text[:negative_start] + text[negative_start:negative_end] * 2 + text[negative_end:]]
    for case in garbled:
        assert case != text
        with pytest.raises(kit_cells.KitCellError):
            check_text(tmp_path, typical, (header, case), mux)


def test_grid_holds_every_kit_point():
    for cell in kit_cells.KIT_CELLS:
        slews, loads = kit_cells.grid(cell)
        assert set(SLEWS_NS) <= set(slews) and set(loads_for(cell.drive)) <= set(loads), cell.name
        for axis in (slews, loads):
            assert all(low < high for low, high in zip(axis, axis[1:])), cell.name
            assert axis[0] in (SLEWS_NS[0], loads_for(cell.drive)[0])
        assert slews[-1] == SLEWS_NS[-1] and loads[-1] == loads_for(cell.drive)[-1]


def test_window_is_the_library_one_unless_asked():
    ramp, first, second, end, step = spice.timing(0.0186, 0.3)
    assert (ramp, first, second, end) == pytest.approx((0.031, 0.1, 8.662, 17.224))
    assert spice.timing(0.0186, 0.3, 25.0) == spice.timing(0.0186, 0.3)
    assert spice.timing(0.0186, 0.3, kit_cells.SETTLE_NS_PER_PF)[3] == pytest.approx(end + 2 * 0.3 * 25.0)


def test_area_is_the_kit_lef_size():
    assert kit_cells.area(table_cell("sg13g2_inv_1")) == pytest.approx(1.44 * 3.78)
    assert kit_cells.area(table_cell("sg13g2_inv_4")) == pytest.approx(2.88 * 3.78)
    with pytest.raises(kit_cells.KitCellError):
        kit_cells.area(kit_cells.KitCell("sg13g2_missing_1", ("A",), ("Y",), {"Y": "!A"}, 1))


def test_missing_kit_cell_fails(kit_libraries, tmp_path):
    path, library = kit_libraries[CORNERS[0].name]
    missing = kit_cells.KitCell("sg13g2_missing_1", ("A",), ("Y",), {"Y": "!A"}, 1)
    with pytest.raises(kit_cells.KitCellError):
        kit_cells.check_cell(missing, library, path)

    # netlist missing, or with other ports
    inverter = table_cell("sg13g2_inv_1")
    with pytest.raises(spice.SpiceError):
        kit_cells.check_netlist(inverter, tmp_path / "sg13g2_inv_1.spice")
    netlist = tmp_path / "sg13g2_inv_1.spice"
    netlist.write_text(".subckt sg13g2_inv_1 Y A VDD\n.ends\n")
    with pytest.raises(kit_cells.KitCellError):
        kit_cells.check_netlist(inverter, netlist)
    netlist.write_text(".subckt sg13g2_inv_1 Y A VDD VSS\n.ends\n")
    kit_cells.check_netlist(inverter, netlist)

    # no kit, or no Liberty of the corner in it
    with pytest.raises(kit_cells.KitCellError):
        kit_cells.check([inverter], CORNERS, tmp_path, pdk_root=tmp_path)
    (tmp_path / "pdk" / "ihp-sg13g2").mkdir(parents=True)
    with pytest.raises(kit_cells.KitCellError):
        kit_cells.check([inverter], CORNERS, tmp_path, pdk_root=tmp_path / "pdk")


def test_table_that_differs_from_the_kit_fails(kit_libraries):
    path, library = kit_libraries[CORNERS[0].name]
    nand = table_cell("sg13g2_nand2_1")
    wrong = [kit_cells.KitCell(nand.name, nand.inputs, nand.outputs, {"Y": "!(A | B)"}, 1),
             kit_cells.KitCell(nand.name, ("A",), nand.outputs, {"Y": "!A"}, 1),
             kit_cells.KitCell(nand.name, nand.inputs, ("Z",), {"Z": "!(A & B)"}, 1),
             kit_cells.KitCell(nand.name, nand.inputs, nand.outputs, {"Y": "A & B"}, 1),
             kit_cells.KitCell(nand.name, nand.inputs, nand.outputs, nand.logic, 2)]
    for cell in wrong:
        with pytest.raises(kit_cells.KitCellError):
            kit_cells.check_cell(cell, library, path)


def test_garbled_kit_liberty_fails(tmp_path):
    typical = CORNERS[0]
    inverter = table_cell("sg13g2_inv_1")
    header, text = kit_cell_text(typical, "sg13g2_inv_1")
    check_text(tmp_path, typical, (header, text), inverter)

    # a load just past the kit's axis, a slew off ours, a sense, a direction, a function and a voltage
    loads = '"0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3"'
    garbled = [text.replace(loads, '"0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.300001"', 1),
               text.replace('index_1 ("0.0186,', 'index_1 ("0.0187,', 1),
               text.replace("negative_unate", "positive_unate", 1),
               text.replace('direction : "output"', 'direction : "inout"', 1),
               text.replace('function : "!(A)"', 'function : "(A)"', 1),
               text.replace('function : "!(A)"', 'function : "!(A) % 2"', 1),
               text.replace('related_pin : "A"', 'related_pins : "A"', 1),
               text.replace("cell_rise (", "cell_rise_table (", 1)]
    cases = [(header, case) for case in garbled] + [(header.replace("nom_voltage : 1.2;", "nom_voltage : 1.20001;"), text)]
    for case in cases:
        assert case != (header, text)
        with pytest.raises(kit_cells.KitCellError):
            check_text(tmp_path, typical, case, inverter)

    # text that is no Liberty, and a kit whose Liberty is that text
    with pytest.raises(Exception):
        check_text(tmp_path, typical, (CASES / "garbled_kit.lib").read_text(), inverter)
    folder = tmp_path / "pdk" / "ihp-sg13g2" / kit_cells.KIT_LIBERTY.format(corner=typical.name)
    folder.parent.mkdir(parents=True)
    folder.write_text((CASES / "garbled_kit.lib").read_text())
    with pytest.raises(kit_cells.KitCellError):
        kit_cells.check([inverter], [typical], tmp_path, pdk_root=tmp_path / "pdk")


def fake_characterise(calls):
    """Stands in for the simulations: fixed tables on the grid it is given."""

    def characterise(cell, netlist, corner, folder, settle_ns_per_pf=spice.SETTLE_NS_PER_PF, loads=None, slews=SLEWS_NS):
        calls.append((cell.name, corner.name, settle_ns_per_pf, loads, slews))
        result = cells.Result(cell.name, corner, loads=tuple(loads or loads_for(cell.drive)), slews=tuple(slews))
        table = [[0.01 * (row + 1) + 0.001 * column for column in range(len(result.loads))] for row in range(len(slews))]
        for arc in logic.arcs(cell.inputs, cell.outputs, cell.logic):
            result.timings.append(cells.Timing(arc, table, table, table, table, table, table))
        result.capacitance = {pin: (0.002, 0.003) for pin in cell.inputs}
        result.leakage = [(state, 10.0) for state in
                          (tuple(zip(cell.inputs, levels)) for levels in itertools.product((0, 1), repeat=len(cell.inputs)))]
        return result

    return characterise


def test_cell_set_option_leaves_our_library_unchanged(tmp_path, monkeypatch, extracted):
    calls = []
    monkeypatch.setattr(cells, "characterise", fake_characterise(calls))
    monkeypatch.setattr(command, "area", lambda cell, folder: 1.0 + cell.sites)

    assert command.main(["--out", str(tmp_path / "default")]) == 0
    default_calls = list(calls)
    calls.clear()
    assert command.main(["--cells", "bijou", "--out", str(tmp_path / "bijou")]) == 0

    # the pool's threads start in any order, so the calls are compared as sets of one each
    assert len(set(calls)) == len(calls) and set(calls) == set(default_calls)
    assert {settle for _, _, settle, _, _ in calls} == {spice.SETTLE_NS_PER_PF}
    assert {(loads, slews) for _, _, _, loads, slews in calls} == {(None, SLEWS_NS)}
    assert {name for name, *_ in calls} == {cell.name for cell in cell_table() if cell.outputs}

    written = sorted(path.name for path in (tmp_path / "default").iterdir())
    assert written == sorted(f"bijou_{corner}.lib" for corner in ("typ_1p20V_25C", "slow_1p08V_125C"))
    for name in written:
        text = (tmp_path / "default" / name).read_text()
        assert text == (tmp_path / "bijou" / name).read_text()
        assert "sg13g2" not in text and "delay_7x7_x1" in text


def test_kit_option_writes_the_kit_cells_on_their_grids(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(cells, "characterise", fake_characterise(calls))
    monkeypatch.setattr(kit_cells, "check", lambda table, corners, netlists: None)
    assert command.main(["--cells", "kit", "--out", str(tmp_path)]) == 0
    assert {name for name, *_ in calls} == {cell.name for cell in kit_cells.KIT_CELLS}
    assert {settle for _, _, settle, _, _ in calls} == {kit_cells.SETTLE_NS_PER_PF}
    for corner in CORNERS:
        library = read_library(tmp_path / f"{kit_cells.PREFIX}_{corner.name}.lib")
        found = {name_of(group.args[0]): group for group in library.get_groups("cell")}
        assert sorted(found) == sorted(cell.name for cell in kit_cells.KIT_CELLS)
        assert float(found["sg13g2_inv_1"]["area"]) == pytest.approx(5.4432)


def test_kit_option_fails_without_the_kit_netlists(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(cells, "characterise", fake_characterise(calls))
    assert command.main(["--cells", "kit", "--netlists", str(tmp_path / "none"), "--out", str(tmp_path / "out")]) == 1
    assert not calls and not (tmp_path / "out").exists()


def test_library_refuses_two_grids_under_one_template():
    corner = CORNERS[0]
    calls = []
    make = fake_characterise(calls)
    first, second = table_cell("sg13g2_inv_1"), table_cell("sg13g2_nand2_1")
    other = tuple(load * 1.5 for load in loads_for(1))
    entries = [(first, 1.0, make(first, None, corner, None)), (second, 1.0, make(second, None, corner, None, loads=other))]
    with pytest.raises(ValueError):
        liberty.library("kit", corner, entries)


# the run report of make bench
def report_run(tmp_path, monkeypatch, cell_set, calls):
    monkeypatch.setattr(cells, "characterise", fake_characterise(calls))
    monkeypatch.setattr(cells, "characterise_switch", lambda cell, netlist, corner, folder, **options:
                        fake_characterise(calls)(cell, netlist, corner, folder))
    monkeypatch.setattr(command, "area", lambda cell, folder: 1.0 + cell.sites)
    monkeypatch.setattr(kit_cells, "check", lambda table, corners, netlists: None)
    return command.main(["--cells", cell_set, "--out", str(tmp_path / cell_set), "--work", str(tmp_path / "work"),
                         "--report", str(tmp_path / "run.txt")])


def sections(path):
    text = path.read_text()
    assert text.startswith(command.REPORT_HEAD + "\n\n")
    return [block.splitlines()[0] for block in text.split("\n\n")[1:]]


@pytest.mark.parametrize("order", [("bijou", "kit"), ("kit", "bijou")])
def test_report_keeps_one_section_for_each_cell_set_in_either_order(tmp_path, monkeypatch, order):
    calls = []
    for cell_set in order:
        assert report_run(tmp_path, monkeypatch, cell_set, calls) == 0
    assert sections(tmp_path / "run.txt") == ["cells: bijou", "cells: kit"]

    # a second run of one set replaces its own section only
    before = (tmp_path / "run.txt").read_text()
    kit_section = before[before.index("cells: kit"):]
    assert report_run(tmp_path, monkeypatch, "bijou", calls) == 0
    after = (tmp_path / "run.txt").read_text()
    assert sections(tmp_path / "run.txt") == ["cells: bijou", "cells: kit"]
    assert after.endswith(kit_section)
    text = after[after.index("cells: bijou"):after.index("cells: kit")]
    assert re.search(r"^CPU time: \d+\.\d s, user plus system of ngspice and Python$", text, re.M)
    assert re.search(r"^wall time: \d+\.\d s$", text, re.M)


@pytest.mark.parametrize("text", [
    "a report written by hand\n",
    command.REPORT_HEAD + "\n\ncells: bijou\nrun: x\n\ncells: bijou\nrun: y\n",
    command.REPORT_HEAD + "\n\ncells: nokit\nrun: x\n",
    command.REPORT_HEAD + "\n\nrun: x\n",
])
def test_report_that_make_bench_did_not_write_stops_before_the_runs(tmp_path, monkeypatch, capsys, text):
    (tmp_path / "run.txt").write_text(text)
    calls = []
    assert report_run(tmp_path, monkeypatch, "bijou", calls) == 1
    assert not calls
    assert (tmp_path / "run.txt").read_text() == text
    error = capsys.readouterr().err.strip().splitlines()
    assert len(error) == 1 and "run.txt" in error[0]


def test_report_counts_the_cpu_time_of_the_simulator_processes(tmp_path, monkeypatch):
    """A child that spins for a fixed count reports its own CPU time; the report's figure must hold
    it, and not be the wall time of a run that mostly waits."""
    spent = []

    def busy(cell, netlist, corner, folder, **options):
        result = subprocess.run([sys.executable, "-c", "import time\nfor n in range(3_000_000): pass\n"
                                 "print(time.process_time())"], capture_output=True, text=True, check=True)
        spent.append(float(result.stdout))
        return fake_characterise([])(cell, netlist, corner, folder)

    monkeypatch.setattr(cells, "characterise", busy)
    monkeypatch.setattr(cells, "characterise_switch", busy)
    monkeypatch.setattr(command, "area", lambda cell, folder: 1.0 + cell.sites)
    assert command.main(["--out", str(tmp_path / "lib"), "--work", str(tmp_path / "work"),
                         "--report", str(tmp_path / "run.txt"), "--jobs", "2"]) == 0
    text = (tmp_path / "run.txt").read_text()
    cpu = float(re.search(r"^CPU time: (\S+) s", text, re.M).group(1))
    assert len(spent) > 10
    assert sum(spent) <= cpu + 0.1 < 3 * sum(spent) + 5
