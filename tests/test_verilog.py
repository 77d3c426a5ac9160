import re

import pytest
from liberty.parser import parse_liberty

from bijou.cells import cell
from bijou.verilog import SPECIFY_LOAD, SPECIFY_SLEW, TYPICAL, VerilogError, delays, main, read_library

INVERTER = cell("bijou_inv_1")


def specify(path):
    """{(input, output): (rise, fall)} of the specify block of a model."""
    pattern = r"\((\w+)\s*=>\s*(\w+)\)\s*=\s*\(\s*([\d.]+)\s*,\s*([\d.]+)\s*\)\s*;"
    return {(pin, output): (float(rise), float(fall)) for pin, output, rise, fall in re.findall(pattern, path.read_text())}


def timing_table(library, cell_name, output, pin, name):
    (found,) = [group for group in library.get_groups("cell") if str(group.args[0]).strip('"') == cell_name]
    (sink,) = [group for group in found.get_groups("pin") if str(group.args[0]).strip('"') == output]
    (timing,) = [group for group in sink.get_groups("timing") if str(group["related_pin"]).strip('"') == pin]
    (table,) = timing.get_groups(name)
    return table


def test_specify_delays_are_the_stated_table_entry():
    library = parse_liberty(TYPICAL.read_text())
    model = specify(INVERTER.view("v"))
    assert set(model) == {("A", "Y")}
    rise, fall = model["A", "Y"]
    for name, value in (("cell_rise", rise), ("cell_fall", fall)):
        table = timing_table(library, "bijou_inv_1", "Y", "A", name)
        entry = float(table.get_array("values")[SPECIFY_SLEW][SPECIFY_LOAD])
        assert abs(value - entry) <= 0.0005, (name, value, entry)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(VerilogError):
        read_library(tmp_path / "bijou_typ_1p20V_25C.lib")


def test_garbled_liberty_fails(tmp_path):
    garbled = tmp_path / "bijou_typ_1p20V_25C.lib"
    garbled.write_text(TYPICAL.read_text()[:3000])
    with pytest.raises(VerilogError):
        read_library(garbled)
    garbled.write_text("library bijou {\n")
    with pytest.raises(VerilogError):
        read_library(garbled)

    # the entry of the specify point, empty or not a number
    text = TYPICAL.read_text()
    start = text.index("cell_rise (delay_7x7_x1)")
    rows = text.index("values (", start)
    row = text.index('"', text.index("\n", rows) + 1)
    for index in range(SPECIFY_SLEW):
        row = text.index('"', text.index("\n", row) + 1)
    end = text.index('"', row + 1)
    figures = text[row + 1:end].split(", ")
    for bad in ("", "abc", "nan"):
        changed = figures[:SPECIFY_LOAD] + [bad] + figures[SPECIFY_LOAD + 1:]
        garbled.write_text(text[:row + 1] + ", ".join(changed) + text[end:])
        with pytest.raises(VerilogError):
            delays(read_library(garbled), INVERTER, garbled)


def test_liberty_without_the_cell_fails(tmp_path):
    other = tmp_path / "bijou_typ_1p20V_25C.lib"
    other.write_text(TYPICAL.read_text().replace("cell (bijou_inv_1)", "cell (bijou_inv_2)"))
    library = read_library(other)
    with pytest.raises(VerilogError):
        delays(library, INVERTER, other)

    # the cell without its arc
    text = TYPICAL.read_text()
    other.write_text(text.replace('related_pin : "A";', 'related_pin : "B";'))
    with pytest.raises(VerilogError):
        delays(read_library(other), INVERTER, other)


@pytest.mark.parametrize("axis, old, new", [
    ("index_2", "0.18, 0.3", "0.18, 0.36"),
    ("index_1", "0.0186, 0.0966", "0.0196, 0.0966"),
])
def test_liberty_with_other_axes_fails(tmp_path, axis, old, new):
    text = TYPICAL.read_text()
    start = text.index("cell_rise (delay_7x7_x1)")
    line_start = text.index(f"{axis} (", start)
    line_end = text.index("\n", line_start)
    line = text[line_start:line_end]
    assert old in line
    other = tmp_path / "bijou_typ_1p20V_25C.lib"
    other.write_text(text[:line_start] + line.replace(old, new) + text[line_end:])
    library = read_library(other)
    with pytest.raises(VerilogError):
        delays(library, INVERTER, other)

    # the unchanged Liberty gives the delays
    assert set(delays(read_library(TYPICAL), INVERTER)) == {("A", "Y")}


def test_a_cell_missing_from_the_given_liberty_names_it_and_writes_nothing(tmp_path, capsys):
    # the multiplexer comes after five cells that the Liberty still holds
    given = tmp_path / "without_mux2.lib"
    given.write_text(TYPICAL.read_text().replace("cell (bijou_mux2_1)", "cell (bijou_mux2_9)"))
    out = tmp_path / "verilog"
    assert main(["--out", str(out), "--liberty", str(given)]) == 1
    assert capsys.readouterr().err.splitlines() == [f"verilog: {given} has no cell bijou_mux2_1"]
    assert not out.exists() or not any(out.iterdir())


def test_an_out_folder_on_a_file_stops_with_one_line(tmp_path, capsys):
    blocker = tmp_path / "somefile"
    blocker.write_text("not a folder")
    assert main(["--out", str(blocker / "sub")]) == 1
    assert capsys.readouterr().err.splitlines() == [f"verilog: cannot make the folder {blocker / 'sub'}: {blocker} is a file"]
