import os
import re
import shutil
import subprocess

import pytest

from bijou import ROOT
from bijou.block.database import DatabaseError, read
from bijou.block.netlist import column_cells
from bijou.block.report import CORNERS as CORNERS_LIB
from bijou.block.report import (BlockError, always_on_column, antennas, cell_areas, check_tap_gap, parse_antennas,
                                parse_power, parse_worst, power, read_flow_time, report, tap_gaps, utilisation,
                                worst_paths)
from conftest import flow_home

CORNERS = ["typ_1p20V_25C", "slow_1p08V_125C"]


def row(name, y, sites=100):
    return {"name": name, "x": 2880, "y": y, "sites": sites, "site_width": 480, "site_height": 3360}


def tap(x_sites, y, name=None):
    return {"name": name or f"tap_{x_sites}_{y}", "master": "bijou_tap", "type": "CORE_WELLTAP",
            "x": 2880 + 480 * x_sites, "y": y, "width": 960, "height": 3360}


def placed(master, x_sites, y, sites, name=None):
    return {"name": name or f"{master}_{x_sites}_{y}", "master": master, "type": "CORE",
            "x": 2880 + 480 * x_sites, "y": y, "width": 480 * sites, "height": 3360}


def column(rows=2, header_sites=14, break_at=14):
    """A column of a header and a well break in each of `rows` rows, and a tap right of it."""
    instances = []
    for index in range(rows):
        instances += [placed("bijou_hdrsw_8", 0, 3360 * index, header_sites, f"header_{index}"),
                      placed("bijou_wellbreak", break_at, 3360 * index, 5),
                      tap(break_at + 5, 3360 * index)]
    return [row(f"ROW_{index}", 3360 * index) for index in range(rows)], instances


def block(rows, instances, core=(0, 0, 10000, 10000)):
    return {"design": "test", "dbu": 1000, "die": list(core), "core": list(core), "rows": rows, "instances": instances}


def test_largest_tap_gap_in_either_order():
    rows = [row("ROW_0", 0)]
    first = block(rows, [tap(0, 0), tap(20, 0), tap(98, 0)])
    second = block(rows, [tap(0, 0), tap(78, 0), tap(98, 0)])
    assert tap_gaps(first) == (78, "ROW_0")
    assert tap_gaps(second) == (78, "ROW_0")


def test_largest_tap_gap_over_rows_in_either_order():
    short = [tap(0, 0), tap(40, 0), tap(98, 0)]
    long = [tap(0, 3360), tap(15, 3360), tap(98, 3360)]
    rows = [row("ROW_0", 0), row("ROW_1", 3360)]
    assert tap_gaps(block(rows, short + long)) == (83, "ROW_1")
    assert tap_gaps(block(list(reversed(rows)), list(reversed(long + short)))) == (83, "ROW_1")


def test_tap_gap_just_past_the_pitch_fails():
    check_tap_gap(83, 83)
    with pytest.raises(BlockError):
        check_tap_gap(84, 83)


def test_row_without_end_taps_fails():
    rows = [row("ROW_0", 0)]
    with pytest.raises(BlockError, match="start"):
        tap_gaps(block(rows, [tap(1, 0), tap(98, 0)]))
    with pytest.raises(BlockError, match="end"):
        tap_gaps(block(rows, [tap(0, 0), tap(97, 0)]))
    with pytest.raises(BlockError):
        tap_gaps(block(rows, []))


def test_tap_off_the_sites_fails():
    off = dict(tap(40, 0), x=2880 + 480 * 40 + 5)
    with pytest.raises(BlockError, match="off the sites"):
        tap_gaps(block([row("ROW_0", 0)], [tap(0, 0), off, tap(98, 0)]))


def test_no_rows_fails():
    with pytest.raises(BlockError):
        tap_gaps(block([], [tap(0, 0)]))


def test_areas_and_utilisation_leave_out_fill():
    cells = [{"name": "u1", "master": "bijou_inv_1", "type": "CORE", "x": 0, "y": 0, "width": 1440, "height": 3360},
             {"name": "u2", "master": "bijou_inv_1", "type": "CORE", "x": 0, "y": 0, "width": 1440, "height": 3360},
             {"name": "f1", "master": "bijou_fill_2", "type": "CORE_SPACER", "x": 0, "y": 0, "width": 960,
              "height": 3360}]
    content = block([], cells, core=(0, 0, 4800, 3360))
    areas = cell_areas(content)
    assert areas["bijou_inv_1"] == (2, pytest.approx(2 * 1.44 * 3.36))
    assert areas["bijou_fill_2"] == (1, pytest.approx(0.96 * 3.36))
    assert utilisation(content) == pytest.approx(100 * 2 * 1.44 / 4.8)


def test_empty_block_fails():
    with pytest.raises(BlockError):
        cell_areas(block([], []))
    with pytest.raises(BlockError):
        utilisation(block([], [], core=(0, 0, 0, 0)))


def test_worst_paths_are_read_at_both_corners():
    text = ("worst typ_1p20V_25C reference[1] match 2.0 2.436 5.564\n"
            "worst slow_1p08V_125C code[3] match 2.0 2.721 5.279\n")
    paths = parse_worst(text, CORNERS)
    assert paths["typ_1p20V_25C"] == ("reference[1]", "match", pytest.approx(0.436), pytest.approx(5.564))
    assert paths["slow_1p08V_125C"][2] == pytest.approx(0.721)


def test_a_corner_without_a_worst_path_fails():
    with pytest.raises(BlockError, match="slow_1p08V_125C"):
        parse_worst("worst typ_1p20V_25C a match 2.0 2.4 5.5\n", CORNERS)


def test_garbled_worst_path_fails():
    with pytest.raises(BlockError):
        parse_worst("worst typ_1p20V_25C a match 2.0 fast 5.5\nworst slow_1p08V_125C a match 2 2.7 5.2\n", CORNERS)
    with pytest.raises(BlockError):
        parse_worst("worst typ_1p20V_25C a match 2.4\nworst slow_1p08V_125C a match 2 2.7 5.2\n", CORNERS)


def test_flow_time_is_read(tmp_path):
    path = tmp_path / "flow_time.txt"
    path.write_text("seconds 68\ncores 8\ndate 2026-12-20\n")
    assert read_flow_time(path) == {"seconds": 68, "cores": 8, "date": "2026-12-20"}


def test_missing_or_garbled_flow_time_fails(tmp_path):
    path = tmp_path / "flow_time.txt"
    with pytest.raises(BlockError, match="missing"):
        read_flow_time(path)
    path.write_text("seconds sixty\ncores 8\ndate 2026-12-20\n")
    with pytest.raises(BlockError):
        read_flow_time(path)
    path.write_text("seconds 68\ncores 8\n")
    with pytest.raises(BlockError):
        read_flow_time(path)


def test_report_of_a_missing_block_fails(tmp_path):
    with pytest.raises(DatabaseError):
        report(tmp_path)


def test_worst_paths_of_the_routed_block(routed_block):
    paths = worst_paths(routed_block)
    for corner in CORNERS:
        start, end, delay, slack = paths[corner]
        assert end == "match"
        assert 0 < delay < slack
    assert paths["slow_1p08V_125C"][2] > paths["typ_1p20V_25C"][2]


def test_missing_or_garbled_timing_inputs_fail(tmp_path, routed_block):
    with pytest.raises(BlockError, match="missing"):
        worst_paths(tmp_path)
    for name in ("v", "sdc"):
        shutil.copy(routed_block / f"6_final.{name}", tmp_path)
    (tmp_path / "6_final.spef").write_text("*SPEF garbled\n")
    with pytest.raises(BlockError, match="spef"):
        worst_paths(tmp_path)
    (tmp_path / "6_final.v").write_text("module matcher (code; garbled\n")
    with pytest.raises(BlockError, match="syntax error"):
        worst_paths(tmp_path)


# always-on column
def test_column_of_headers_and_well_breaks():
    rows, instances = column()
    found = always_on_column(block(rows, instances))
    assert found["headers"] == {"bijou_hdrsw_8": 2} and found["breaks"] == 2
    assert found["width_um"] == pytest.approx(19 * 0.48)
    assert found["area_um2"] == pytest.approx(19 * 0.48 * 2 * 3.36)


def test_block_without_column():
    assert always_on_column(block([row("ROW_0", 0)], [tap(0, 0), tap(98, 0)])) is None


def test_taps_start_right_of_the_well_break():
    rows, instances = column(rows=1)
    instances.append(tap(98, 0))
    assert tap_gaps(block(rows, instances)) == (79, "ROW_0")
    instances[2] = tap(20, 0)
    with pytest.raises(BlockError, match="start"):
        tap_gaps(block(rows, instances))


def test_header_outside_the_column_fails():
    rows, instances = column()
    instances.append(placed("bijou_hdrsw_8", 40, 0, 14, "header_lost"))
    with pytest.raises(BlockError, match="header_lost stands outside"):
        always_on_column(block(rows, instances))


def test_header_into_the_well_break_fails():
    rows, instances = column(header_sites=15)
    with pytest.raises(BlockError, match="outside"):
        always_on_column(block(rows, instances))


def test_cell_in_the_column_fails():
    rows, instances = column()
    instances.append(placed("bijou_inv_1", 0, 3360, 3, "gated"))
    with pytest.raises(BlockError, match="gated stands in the always-on column"):
        always_on_column(block(rows, instances))


def test_row_without_well_break_fails():
    rows, instances = column()
    instances = [instance for instance in instances if not (instance["master"] == "bijou_wellbreak"
                                                            and instance["y"] == 3360)]
    with pytest.raises(BlockError, match="ROW_1 has 0 well breaks"):
        always_on_column(block(rows, instances))


def test_well_breaks_out_of_line_fail():
    rows, instances = column()
    moved = [dict(instance, x=instance["x"] + 480) if instance["master"] == "bijou_wellbreak" and instance["y"] == 0
             else instance for instance in instances]
    with pytest.raises(BlockError, match="line up"):
        always_on_column(block(rows, moved))


def test_headers_without_well_break_fail():
    rows, instances = column()
    instances = [instance for instance in instances if instance["master"] != "bijou_wellbreak"]
    with pytest.raises(BlockError, match="no well break"):
        always_on_column(block(rows, instances))


def test_routed_matcher_has_its_column(routed_block):
    found = always_on_column(read(routed_block / "6_final.odb"))
    config = ROOT / "blocks" / "matcher" / "config.mk"
    text = config.read_text()
    slot = int(re.search(r"ALWAYS_ON_COLUMN_SITES = (\d+)", text).group(1))
    rows = len(read(routed_block / "6_final.odb")["rows"])
    assert sum(found["headers"].values()) == len(column_cells(config)) and found["breaks"] == rows
    assert found["width_um"] == pytest.approx((slot + 5) * 0.48)


def test_routed_matcher_has_supply_pins_on_vdd_and_vss_only(routed_block):
    text = (routed_block / "6_final.def").read_text()
    pins = text[text.index("\nPINS "):text.index("\nEND PINS")]
    supplies = set(re.findall(r"^\s*- (\S+) \+ NET \S+ \+ SPECIAL", pins, re.M))
    assert supplies == {"VDD", "VSS"}


def test_routed_block_without_flow_home_fails_with_one_line(monkeypatch, tmp_path):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    message = r"^FLOW_HOME is not set; make block needs OpenROAD-flow-scripts under it$"
    with pytest.raises(pytest.fail.Exception, match=message):
        flow_home()

    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(pytest.fail.Exception, match=r"holds no Makefile of OpenROAD-flow-scripts"):
        flow_home()


def test_make_block_without_flow_home_stops_before_building():
    # MAKEFLAGS of an outer make -j would let the platform start beside the check
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("FLOW_HOME", "MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    result = subprocess.run(["make", "block"], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "FLOW_HOME is not set; make platform and make block need OpenROAD-flow-scripts under it" in result.stderr
    assert "bijou." not in result.stdout, "make block started building before it checked FLOW_HOME"


# report_power against a hand calculation: one inverter, its input toggling
SPEF = """*SPEF "IEEE 1481-1998"
*DESIGN "single"
*DATE ""
*VENDOR ""
*PROGRAM ""
*VERSION ""
*DESIGN_FLOW ""
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*PORTS
a I
y O

*D_NET y 5
*CONN
*P y O
*I u1:Y O
*CAP
1 u1:Y 2.5
2 y 2.5
*RES
1 u1:Y y 1
*END
"""


def single_inverter(folder, spef=SPEF):
    (folder / "6_final.v").write_text("module single (a, y);\n input a;\n output y;\n"
                                      " bijou_inv_1 u1 (.A(a), .Y(y));\nendmodule\n")
    (folder / "6_final.sdc").write_text("create_clock -name clock -period 10\nset_load 0.01 [get_ports y]\n")
    (folder / "6_final.spef").write_text(spef)
    return folder


def test_switching_power_is_half_c_v_squared_at_the_toggle_rate(tmp_path):
    corner = {"typ_1p20V_25C": CORNERS_LIB["typ_1p20V_25C"]}
    internal, switching, leakage, total = power(single_inverter(tmp_path), "single", corner)["typ_1p20V_25C"]

    # 0.1 toggles a 10 ns period; y carries 5 fF of wire and 10 fF of load. The input net has no
    # driving cell in the block, and OpenSTA counts switching power at the drivers only.
    rate = 0.1 / 10e-9
    expected = 0.5 * 15e-15 * 1.2 ** 2 * rate
    assert switching == pytest.approx(expected, rel=0.05)
    assert internal > 0 and leakage > 0 and total == pytest.approx(internal + switching + leakage, rel=0.01)


def test_power_without_parasitics_fails(tmp_path):
    corner = {"typ_1p20V_25C": CORNERS_LIB["typ_1p20V_25C"]}
    single_inverter(tmp_path).joinpath("6_final.spef").unlink()
    with pytest.raises(BlockError, match="missing for report_power"):
        power(tmp_path, "single", corner)


def test_garbled_power_report_fails():
    with pytest.raises(BlockError, match="no Total line"):
        parse_power("Group Internal Switching\nnothing here\n")
    with pytest.raises(BlockError, match="cannot be read"):
        parse_power("Total 1.0e-6 x 0 1.0e-6 100%\n")
    with pytest.raises(BlockError, match="no power"):
        parse_power("Total 0 0 0 0 0.0%\n")


# antennas
ANTENNA_LOG = "[INFO ANT-0002] Found {nets} net violations.\n[INFO ANT-0001] Found {pins} pin violations.\n"
ANTENNA_NET = """Net: {name}
  Pin:   u1/A (bijou_inv_1)
    Layer: Metal2
      Partial area ratio:   25.10
      Required ratio:   20.00 (Gate area) (VIOLATED)

"""


def test_antenna_counts_and_nets_are_read():
    listing = ANTENNA_NET.format(name="both\\[0\\]") + ANTENNA_NET.format(name="select")

    assert parse_antennas(ANTENNA_LOG.format(nets=2, pins=3), listing) == (2, 3, ["both\\[0\\]", "select"])
    assert parse_antennas(ANTENNA_LOG.format(nets=0, pins=0), "") == (0, 0, [])


def test_garbled_antenna_report_fails():
    with pytest.raises(BlockError, match="no count of net violations"):
        parse_antennas("[INFO ANT-0001] Found 0 pin violations.\n", "")
    with pytest.raises(BlockError, match="no count of net violations"):
        parse_antennas(ANTENNA_LOG.format(nets="some", pins=0), "")
    with pytest.raises(BlockError, match="no count of pin violations"):
        parse_antennas("[INFO ANT-0002] Found 0 net violations.\n", "")
    with pytest.raises(BlockError, match="no count of net violations"):
        parse_antennas(ANTENNA_LOG.format(nets=0, pins=0) * 2, "")
    with pytest.raises(BlockError, match="counted 1 violating nets but its report lists 0"):
        parse_antennas(ANTENNA_LOG.format(nets=1, pins=1), "garbled\n")


def test_antennas_of_a_missing_or_unrouted_database_fail(tmp_path, routed_block):
    with pytest.raises(BlockError, match="missing for check_antennas"):
        antennas(tmp_path / "6_final.odb")
    (tmp_path / "garbled.odb").write_text("garbled\n")
    with pytest.raises(BlockError, match="check_antennas failed.*not an OpenDB"):
        antennas(tmp_path / "garbled.odb")
    with pytest.raises(BlockError, match="check_antennas failed.*ANT-0008"):
        antennas(routed_block / "3_place.odb")


def test_routed_matcher_has_no_antenna_violation(routed_block):
    assert antennas(routed_block / "6_final.odb") == (0, 0, [])
