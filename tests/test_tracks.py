import pytest

from bijou import ROOT
from bijou.block.database import DatabaseError, read
from bijou.block.platform import SITE_LEF
from bijou.block.tracks import TrackError, check, off_centre
from conftest import matcher_floorplan

OUR_TRACKS = f"source {ROOT / 'platform' / 'bijou' / 'make_tracks.tcl'}"
# the kit's pitches with every track at offset 0
ZERO_OFFSET = "\n".join(f"make_tracks {layer} -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42"
                        for layer in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5"))


def test_routed_block_tracks_on_site_centres(routed_block):
    passed, lines = check(routed_block / "6_final.odb")
    assert passed, "\n".join(lines)


def test_our_script_puts_tracks_on_site_centres(tmp_path):
    database, status, output = matcher_floorplan(tmp_path, OUR_TRACKS)
    assert status == 0, output
    passed, lines = check(database)
    assert passed, "\n".join(lines)
    content = read(database)
    layers = {grid["layer"] for grid in content["tracks"]}
    assert layers == {"Metal1", "Metal2", "Metal3", "Metal4", "Metal5"}
    for grid in content["tracks"]:
        assert grid["y"][1] - grid["y"][0] == 420, grid["layer"]
        assert all(y % 420 == 0 for y in grid["y"]), grid["layer"]


def test_tracks_at_offset_zero_fail(tmp_path):
    database, status, output = matcher_floorplan(tmp_path, ZERO_OFFSET)
    assert status == 0, output
    passed, lines = check(database)
    assert not passed
    assert "off the site centres" in lines[0]


def test_our_script_refuses_a_site_off_the_metal2_pitch(tmp_path):
    site = tmp_path / "site.lef"
    site.write_text(SITE_LEF.read_text().replace("SIZE 0.48 BY 3.36", "SIZE 0.42 BY 3.36"))
    _, status, output = matcher_floorplan(tmp_path, OUR_TRACKS, site_lef=site)
    assert status != 0
    assert "is not the Metal2 pitch" in output


def grid(rows, tracks):
    return {"design": "test", "dbu": 1000, "rows": rows, "tracks": tracks}


ROW = {"name": "ROW_0", "x": 2880, "site_width": 480}


def test_one_track_a_grid_step_off_is_found():
    tracks = [{"layer": "Metal2", "x": [240, 720, 1205, 1680], "y": []}]
    assert off_centre(grid([ROW], tracks)) == [("Metal2", 1205, "ROW_0")]


def test_every_row_is_held_to_the_tracks():
    shifted = {"name": "ROW_1", "x": 3120, "site_width": 480}
    tracks = [{"layer": "Metal4", "x": [240, 720], "y": []}]
    assert off_centre(grid([ROW, shifted], tracks)) == [("Metal4", 240, "ROW_1"), ("Metal4", 720, "ROW_1")]
    assert off_centre(grid([shifted, ROW], tracks)) == [("Metal4", 240, "ROW_1"), ("Metal4", 720, "ROW_1")]


def test_no_rows_or_no_tracks_cannot_be_judged():
    with pytest.raises(TrackError):
        off_centre(grid([], [{"layer": "Metal2", "x": [240], "y": []}]))
    with pytest.raises(TrackError):
        off_centre(grid([ROW], []))


def test_missing_database_fails(tmp_path):
    with pytest.raises(DatabaseError):
        read(tmp_path / "nothing.odb")


def test_garbled_database_fails(tmp_path):
    garbled = tmp_path / "garbled.odb"
    garbled.write_bytes(b"not a database\n" * 64)
    with pytest.raises(DatabaseError):
        read(garbled)
