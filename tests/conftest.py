import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import bijou.kit
from bijou import ROOT
from bijou.cells import cell_table
from bijou.gds import write
from bijou.kit_compare import KIT_LOGIC
from bijou.template import Template

CASES = Path(__file__).resolve().parent / "cases"


def kit_models():
    """The kit's ngspice corner library, for decks written apart from the characteriser's."""
    return Path(os.environ["PDK_ROOT"]) / bijou.kit.KIT / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"


def hand_deck(folder, lines, count):
    """Runs a deck written apart from the characteriser's in its own folder and returns the
    figures of its one line that begins with "result", which must hold count numbers."""
    folder.mkdir(parents=True)
    shutil.copyfile(kit_models().parent.parent / ".spiceinit", folder / ".spiceinit")
    (folder / "deck.sp").write_text("\n".join(lines))
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                         env=dict(os.environ, PDK=bijou.kit.KIT, OMP_NUM_THREADS="1"))
    assert run.returncode == 0, run.stdout + run.stderr
    results = [line.split()[1:] for line in run.stdout.splitlines() if line.startswith("result")]
    assert len(results) == 1 and len(results[0]) == count, run.stdout
    return [float(word) for word in results[0]]


def matcher_floorplan(folder, commands, site_lef=None, environment=None, verilog=None):
    """A floorplan of the matcher's cells (tests/cases/matcher_cells.v, or another structural
    netlist of it) on the bijou site, ten rows of 72 sites, then the given OpenROAD commands, saved
    in folder/floorplan.odb; returns the database, the exit status and the output."""
    from bijou.kit import TECH_LEF, kit_root
    from bijou.block.platform import SITE_LEF, merged_lef

    if shutil.which("openroad") is None:
        pytest.fail("openroad is not installed")
    lef = folder / "cells.lef"
    lef.write_text(merged_lef(site_lef or SITE_LEF, [cell.view("lef") for cell in cell_table()]))
    database = folder / "floorplan.odb"
    script = folder / "floorplan.tcl"
    script.write_text("\n".join([
        f"read_lef {kit_root() / TECH_LEF}",
        f"read_lef {lef}",
        f"read_liberty {ROOT / 'lib' / 'bijou_typ_1p20V_25C.lib'}",
        f"read_verilog {verilog or ROOT / 'tests' / 'cases' / 'matcher_cells.v'}",
        "link_design matcher",
        "initialize_floorplan -die_area {0 0 40.32 40.32} -core_area {2.88 3.36 37.44 36.96} -site bijou_site",
        commands,
        f"write_db {database}",
    ]) + "\n")
    result = subprocess.run(["openroad", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                            cwd=folder, env=dict(os.environ, **(environment or {})))
    return database, result.returncode, result.stdout + result.stderr


@pytest.fixture(scope="session")
def template():
    return Template()


@pytest.fixture(scope="session")
def gds_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    for cell in cell_table():
        write(cell, folder)
    return folder


@pytest.fixture(scope="session")
def kit_folder():
    """The installed kit's own folder."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    return Path(root) / bijou.kit.KIT


@pytest.fixture(scope="session")
def rules(kit_folder):
    """The kit's rule values in nm, read here without bijou.kit."""
    table = json.loads((kit_folder / bijou.kit.RULE_FILE).read_text())["drc_rules"]
    return {name: round(value * 1000) for name, value in table.items()
            if isinstance(value, (int, float)) and not isinstance(value, bool)}


@pytest.fixture
def fake_kit(tmp_path, kit_folder):
    """Builds a kit folder under tmp_path from the real kit's files.

    Each of rules, layers and lef may be given as a path to use in place of the kit's file,
    or as None to leave that file out. Returns the PDK root to give to Kit.
    """
    real = {"rules": kit_folder / bijou.kit.RULE_FILE,
            "layers": kit_folder / bijou.kit.LAYER_FILE,
            "lef": kit_folder / bijou.kit.TECH_LEF}
    places = {"rules": bijou.kit.RULE_FILE, "layers": bijou.kit.LAYER_FILE, "lef": bijou.kit.TECH_LEF}

    def build(**given):
        folder = tmp_path / "pdk" / bijou.kit.KIT
        for key, place in places.items():
            source = given.get(key, real[key])
            if source is None:
                continue
            target = folder / place
            target.parent.mkdir(parents=True, exist_ok=True)
            target.symlink_to(Path(source).resolve())
        return tmp_path / "pdk"

    return build


@pytest.fixture(scope="session")
def extracted():
    """Our and the kit twins' extracted netlists in build/extracted, made with the Makefile's
    commands when one is missing."""
    folder = ROOT / "build" / "extracted"
    kit = sorted(KIT_LOGIC)
    names = [cell.name for cell in cell_table()] + kit
    if not all((folder / f"{name}.spice").is_file() for name in names):
        if shutil.which("signoff") is None:
            pytest.fail(f"signoff is not installed, so {folder} cannot be filled")
        subprocess.run([sys.executable, "-m", "bijou.gds", "--out", "build/gds"], cwd=ROOT, check=True)
        subprocess.run(["signoff", "extract", "signoff/bijou.toml"], cwd=ROOT, check=True)
        subprocess.run(["signoff", "extract", "signoff/bijou.toml", *kit], cwd=ROOT, check=True)
    return folder


def flow_home():
    """The folder of OpenROAD-flow-scripts from FLOW_HOME; fails the test where there is none."""
    home = os.environ.get("FLOW_HOME")
    if not home:
        pytest.fail("FLOW_HOME is not set; make block needs OpenROAD-flow-scripts under it", pytrace=False)
    if not (Path(home) / "Makefile").is_file():
        pytest.fail(f"FLOW_HOME ({home}) holds no Makefile of OpenROAD-flow-scripts", pytrace=False)
    return Path(home)


@pytest.fixture(scope="session")
def routed_block():
    """The results folder of the routed matcher, made with make block when it is missing."""
    folder = ROOT / "build" / "block" / "results" / "ihp-sg13g2" / "matcher" / "base"
    if not (folder / "6_final.odb").is_file():
        flow_home()
        subprocess.run(["make", "block", "BLOCK_REPORT=build/block/report.txt"], cwd=ROOT, check=True)
    return folder


def size_variant(monkeypatch, base, drive, **changes):
    """A drive of the cell `base` with some of its sizes changed, for the PCell to refuse."""
    from bijou.cells import Cell, cell, size_table

    entry = cell(base)
    name = f"bijou_{entry.function}_{drive}"
    monkeypatch.setitem(size_table(), name, {**size_table()[base], **changes})
    return Cell(name, entry.function, {"drive": drive}, size_table()[name]["sites"], inputs=entry.inputs,
                outputs=entry.outputs)

