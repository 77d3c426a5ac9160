import re
import shutil

import pytest

from bijou import ROOT
from bijou.block.database import read
from bijou.block.platform import template_tcl
from bijou.block.report import always_on_column
from bijou.template import default
from conftest import matcher_floorplan

SCRIPTS = ROOT / "platform" / "bijou"
HEADERS = [f"header_{index}" for index in range(10)]


def slots(names):
    return " ".join(f"{index} {name}" for index, name in enumerate(names))


def with_headers(folder, header, count):
    """The structural matcher of the test cases with `count` headers of one cell in place of its own."""
    source = (ROOT / "tests" / "cases" / "matcher_cells.v").read_text()
    pattern = re.compile(r"^\s*\(\* keep \*\) bijou_hdrsw_\d+ header_\d+ \(\.SLEEP\(sleep\)\);\n", re.M)
    found = list(pattern.finditer(source))
    assert found, "matcher.v holds no header line"
    lines = "".join(f"    (* keep *) {header} header_{index} (.SLEEP(sleep));\n" for index in range(count))
    path = folder / f"matcher_{count}_{header}.v"
    path.write_text(source[:found[0].start()] + lines + source[found[-1].end():])
    return path


def column(folder, cells, sites="14", before="", header="bijou_hdrsw_8", count=10):
    """A floorplan of the matcher with `count` headers, with taps and column from the platform's
    tapcell.tcl; a `sites` of None leaves ALWAYS_ON_COLUMN_SITES unset."""
    scripts = folder / "platform"
    scripts.mkdir(exist_ok=True)
    (scripts / "template.tcl").write_text(template_tcl(default()))
    for name in ("tapcell.tcl", "always_on.tcl"):
        shutil.copy(SCRIPTS / name, scripts / name)
    environment = {"ALWAYS_ON_COLUMN_CELLS": cells}
    if sites is not None:
        environment["ALWAYS_ON_COLUMN_SITES"] = sites
    return matcher_floorplan(folder, f"{before}\nsource {scripts / 'tapcell.tcl'}", environment=environment,
                             verilog=with_headers(folder, header, count))


def test_column_of_ten_headers(tmp_path):
    database, status, output = column(tmp_path, slots(HEADERS))
    assert status == 0, output
    assert "always_on: 10 cells, 0 empty slots and 10 well breaks" in output
    content = read(database)
    found = always_on_column(content)
    assert (found["headers"], found["breaks"]) == ({"bijou_hdrsw_8": 10}, 10)
    assert found["width_um"] == pytest.approx(19 * 0.48)

    # rows whole again, each header at its row's start in the row's orientation
    rows = {row["y"]: row for row in content["rows"]}
    assert len(rows) == 10 and {row["sites"] for row in rows.values()} == {72}
    for instance in content["instances"]:
        if instance["master"] == "bijou_hdrsw_8":
            assert instance["x"] == 2880 and instance["y"] in rows


def test_an_empty_slot_is_blocked(tmp_path):
    before = "odb::dbInst_destroy [[ord::get_db_block] findInst header_9]"
    database, status, output = column(tmp_path, slots(HEADERS[:9]), before=before)
    assert status == 0, output
    assert "always_on: 9 cells, 1 empty slots and 10 well breaks" in output


@pytest.mark.parametrize("cells, message", [
    (slots(HEADERS[:9]), "header header_9 has no slot in the column"),
    (slots(HEADERS) + " 3 header_3", "row 3 is given two cells"),
    (slots(HEADERS[:9]) + " 10 header_9", "header_9 is given row 10, outside rows 0 to 9"),
    (slots(HEADERS) + " 4", "not a list of row and instance pairs"),
])
def test_a_wrong_slot_list_stops_the_floorplan(tmp_path, cells, message):
    _, status, output = column(tmp_path, cells)
    assert status != 0
    assert message in output


def test_a_column_too_narrow_stops_the_floorplan(tmp_path):
    _, status, output = column(tmp_path, slots(HEADERS), sites="13")
    assert status != 0
    assert "header_0 is wider than the column's 13 sites" in output


def test_a_garbled_column_width_stops_the_floorplan(tmp_path):
    _, status, output = column(tmp_path, slots(HEADERS), sites="fourteen")
    assert status != 0
    assert "not a positive whole number" in output


def test_column_cells_without_a_column_width_stop_the_floorplan(tmp_path):
    _, status, output = column(tmp_path, slots(HEADERS), sites=None)
    assert status != 0, output
    assert "ALWAYS_ON_COLUMN_CELLS lists cells, but ALWAYS_ON_COLUMN_SITES is not set" in output


def test_one_half_header_in_a_middle_row(tmp_path):
    database, status, output = column(tmp_path, "4 header_0", sites="10", header="bijou_hdrsw_4", count=1)
    assert status == 0, output
    assert "always_on: 1 cells, 9 empty slots and 10 well breaks" in output
    found = always_on_column(read(database))
    assert found["headers"] == {"bijou_hdrsw_4": 1}
    assert found["width_um"] == pytest.approx(15 * 0.48)


def test_a_half_header_without_a_slot_stops_the_floorplan(tmp_path):
    _, status, output = column(tmp_path, "4 header_0", sites="10", header="bijou_hdrsw_4", count=2)
    assert status != 0
    assert "header header_1 has no slot in the column" in output
