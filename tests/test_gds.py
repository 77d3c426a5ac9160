import klayout.db as db
import pytest

import bijou.cells
import bijou.gds
from bijou.antenna import layer_region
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


def wide_runs(metal, width, run):
    """Edges of the Metal1 that M1.e counts as wide (past width) that are longer than run."""
    half = width // 2
    wide = metal.sized(-half).sized(half)
    return [edge for edge in wide.edges().each() if edge.length() > run]


def test_wide_runs_finds_a_bar_just_past_both_limits(rules):
    width, run = rules["M1_e_w"], rules["M1_e_cr"]
    bar = lambda wide, long: db.Region(db.Box(0, 0, wide, long))
    assert len(wide_runs(bar(width + rules["grid"], run + rules["grid"]), width, run)) == 2
    assert wide_runs(bar(width + rules["grid"], run), width, run) == []
    assert wide_runs(bar(width, 2 * run), width, run) == []


@pytest.mark.parametrize("name", [cell.name for cell in bijou.cells.cell_table()])
def test_no_wide_metal1_runs_past_the_wide_spacing_run(template, rules, gds_folder, name):
    """The pin edges of two neighbours stand 0.19 um apart, which meets M1.b but not M1.e."""
    layout = db.Layout()
    layout.read(str(gds_folder / f"{name}.gds"))
    metal = layer_region(layout, layout.cell(name), template.kit, "Metal1.drawing")
    assert not metal.is_empty()
    runs = wide_runs(metal, rules["M1_e_w"], rules["M1_e_cr"])
    assert runs == [], f"{name}: wide Metal1 edges longer than M1.e's run: {[str(edge) for edge in runs]}"
