import shutil

import pytest

from bijou.block import (BlockError, cell_areas, check_tap_gap, parse_worst, read_flow_time, report, tap_gaps,
                         utilisation, worst_paths)
from bijou.database import DatabaseError

CORNERS = ["typ_1p20V_25C", "slow_1p08V_125C"]


def row(name, y, sites=100):
    return {"name": name, "x": 2880, "y": y, "sites": sites, "site_width": 480}


def tap(x_sites, y, name=None):
    return {"name": name or f"tap_{x_sites}_{y}", "master": "bijou_tap", "type": "CORE_WELLTAP",
            "x": 2880 + 480 * x_sites, "y": y, "width": 960, "height": 3360}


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
