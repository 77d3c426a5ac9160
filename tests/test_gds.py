import pytest

import bijou.cells
import bijou.gds
from bijou.cells import NMOS, PMOS, Cell
from bijou.gds import BuildError, main, write


@pytest.fixture
def oversized(monkeypatch):
    """An inverter whose NMOS is wider than a gate column holds; its variant is drawn nowhere else."""
    name = "bijou_inv_3"
    monkeypatch.setitem(bijou.cells.size_table(), name, {"wn": 900, "wp": 1400, "fingers": 1, "sites": 3})
    cell = Cell(name, "inv", {"drive": 3}, 3, inputs=("A",), outputs=("Y",), logic={"Y": "!A"},
                devices=(("MN", "Y", "A", "VSS", "VSS", NMOS, 900), ("MP", "Y", "A", "VDD", "VDD", PMOS, 1400)))
    return cell


@pytest.fixture
def undersized(monkeypatch):
    """An inverter whose NMOS is narrower than a diffusion contact; its variant is drawn nowhere else."""
    name = "bijou_inv_5"
    monkeypatch.setitem(bijou.cells.size_table(), name, {"wn": 150, "wp": 1400, "fingers": 1, "sites": 3})
    cell = Cell(name, "inv", {"drive": 5}, 3, inputs=("A",), outputs=("Y",), logic={"Y": "!A"},
                devices=(("MN", "Y", "A", "VSS", "VSS", NMOS, 150), ("MP", "Y", "A", "VDD", "VDD", PMOS, 1400)))
    return cell


def test_a_pcell_error_stops_the_cell(oversized, tmp_path):
    stale = tmp_path / "bijou_inv_3.gds"
    stale.write_text("an older build")
    with pytest.raises(BuildError, match=r"bijou_inv_3: NMOS width 900 nm does not fit"):
        write(oversized, tmp_path)
    assert not stale.exists()


def test_the_gds_step_exits_non_zero_and_names_the_cell(oversized, tmp_path, monkeypatch, capsys):
    good = bijou.cells.cell("bijou_fill_1")
    monkeypatch.setattr(bijou.gds, "cell_table", lambda: [good, oversized])
    assert main(["--out", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    assert "bijou_inv_3" in error and "does not fit the column" in error
    assert (tmp_path / "bijou_fill_1.gds").is_file()
    assert not (tmp_path / "bijou_inv_3.gds").exists()


def test_the_gds_step_passes_on_good_cells(tmp_path, monkeypatch):
    monkeypatch.setattr(bijou.gds, "cell_table", lambda: [bijou.cells.cell("bijou_fill_2")])
    assert main(["--out", str(tmp_path)]) == 0
    assert (tmp_path / "bijou_fill_2.gds").is_file()


@pytest.mark.parametrize("below", ["", "sub"])
def test_an_out_folder_on_a_file_stops_with_one_line(tmp_path, capsys, below):
    blocker = tmp_path / "somefile"
    blocker.write_text("not a folder")
    out = blocker / below if below else blocker
    assert main(["--out", str(out), "bijou_fill_1"]) == 1
    assert capsys.readouterr().err.splitlines() == [f"gds: cannot make the folder {out}: {blocker} is a file"]


@pytest.mark.parametrize("entry, cause", [
    ("oversized", "NMOS width 900 nm does not fit the column (770 nm)"),
    ("undersized", "NMOS width 150 nm is under the 300 nm of Activ that holds a contact"),
])
def test_an_impossible_size_is_the_last_line(entry, cause, request, tmp_path, monkeypatch, capfd):
    impossible = request.getfixturevalue(entry)
    monkeypatch.setattr(bijou.gds, "cell_table", lambda: [bijou.cells.cell("bijou_fill_1"), impossible])
    assert main(["--out", str(tmp_path)]) == 1
    assert capfd.readouterr().err.splitlines() == [f"gds: {impossible.name}: {cause}"]


def test_each_cell_that_cannot_be_drawn_has_its_line_after_the_count(oversized, undersized, tmp_path, monkeypatch,
                                                                     capfd):
    monkeypatch.setattr(bijou.gds, "cell_table", lambda: [oversized, bijou.cells.cell("bijou_fill_1"), undersized])
    assert main(["--out", str(tmp_path)]) == 1
    lines = capfd.readouterr().err.splitlines()
    assert lines[0] == "gds: 2 of 3 cells could not be drawn"
    assert [line.split(":")[1].strip() for line in lines[1:]] == ["bijou_inv_3", "bijou_inv_5"]
