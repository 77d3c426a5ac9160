"""Output paths under a regular file: one line on stderr and exit 1, for every command that writes."""

import pytest

from bijou import area, datasheet, schematic
from bijou.benches import drive, header, paths
from bijou.block import report
from bijou.characterise import __main__ as characterise
from bijou.characterise import cells


@pytest.fixture
def blocker(tmp_path):
    path = tmp_path / "somefile"
    path.write_text("keep\n")
    return path


def refused(capsys, code, blocker):
    error = capsys.readouterr().err
    assert code == 1
    assert error.count("\n") == 1 and f"{blocker} is a file" in error
    assert blocker.read_text() == "keep\n"


def test_area(capsys, blocker):
    refused(capsys, area.main(["--out", str(blocker / "sub" / "area.txt"), "bijou_inv_1"]), blocker)


def test_area_work_folder(tmp_path, capsys, blocker):
    out = tmp_path / "area.txt"
    code = area.main(["--out", str(out), "--extracted", str(tmp_path), "--work", str(blocker / "sub"), "bijou_inv_1"])
    refused(capsys, code, blocker)
    assert not out.exists()


def test_block_report(tmp_path, capsys, blocker, monkeypatch):
    monkeypatch.setattr(report, "report", lambda work: "made up\n")
    refused(capsys, report.main(["--work", str(tmp_path), "--out", str(blocker / "sub" / "block.txt")]), blocker)


def test_schematic(capsys, blocker):
    refused(capsys, schematic.main(["--out", str(blocker / "sub")]), blocker)


def test_datasheet(capsys, blocker, gds_folder):
    code = datasheet.main(["--gds", str(gds_folder), "--out", str(blocker / "sub"), "bijou_inv_1"])
    refused(capsys, code, blocker)


def never(*arguments, **options):
    raise AssertionError("simulated before the output folders were made")


@pytest.mark.parametrize("option, name", [("--out", "paths.txt"), ("--work", "")])
def test_paths_bench(tmp_path, capsys, blocker, monkeypatch, option, name):
    monkeypatch.setattr(paths, "measure", never)
    monkeypatch.setattr(paths, "reference", never)
    arguments = {"--out": str(tmp_path / "paths.txt"), "--work": str(tmp_path / "work")}
    arguments[option] = str(blocker / "sub" / name)
    code = paths.main(["bijou_aoai211_1", "--corner", "typ_1p20V_25C", "--extracted", str(tmp_path),
                       *[word for pair in arguments.items() for word in pair]])
    refused(capsys, code, blocker)


@pytest.mark.parametrize("option, name", [("--out", ""), ("--report", "run.txt"), ("--work", "")])
def test_characterise(tmp_path, capsys, blocker, monkeypatch, option, name):
    monkeypatch.setattr(cells, "characterise", never)
    monkeypatch.setattr(cells, "characterise_switch", never)
    arguments = {"--out": str(tmp_path / "lib"), "--report": str(tmp_path / "run.txt"),
                 "--work": str(tmp_path / "work")}
    arguments[option] = str(blocker / "sub" / name)
    code = characterise.main(["--corner", "typ_1p20V_25C", "--netlists", str(tmp_path),
                              *[word for pair in arguments.items() for word in pair]])
    refused(capsys, code, blocker)


def test_drive_bench(tmp_path, capsys, blocker, extracted):
    code = drive.main(["bijou_inv_1", "--corner", "typ_1p20V_25C", "--folder", str(blocker / "sub")], {})
    refused(capsys, code, blocker)


def test_header_bench(tmp_path, capsys, blocker, extracted):
    code = header.main(["--corner", "typ_1p20V_25C", "--folder", str(blocker / "sub")], {})
    refused(capsys, code, blocker)
