import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from bijou import ROOT
from bijou.cells import cell, size_table
from bijou.characterise import cells, liberty, spice
from bijou.characterise.conditions import LOADS_PF, corners
from bijou.verilog import model

TIES = {"bijou_tiehi": ("HI", 1), "bijou_tielo": ("LO", 0)}
FANOUT = 16
HELD = 0.01          # share of the supply the output may sit from its rail
SETTLE_NS = 20


@pytest.fixture(scope="session")
def netlists():
    """Extracted netlists of the ties and of bijou_inv_1, built with the Makefile's commands when missing."""
    folder = ROOT / "build" / "extracted"
    names = [*TIES, "bijou_inv_1"]
    if not all((folder / f"{name}.spice").is_file() for name in names):
        if shutil.which("signoff") is None:
            pytest.fail(f"signoff is not installed, so the netlists in {folder} cannot be extracted")
        subprocess.run([sys.executable, "-m", "bijou.gds", "--out", "build/gds"], cwd=ROOT, check=True)
        subprocess.run(["signoff", "extract", "signoff/bijou.toml"], cwd=ROOT, check=True)
    for name in names:
        assert (folder / f"{name}.spice").is_file(), f"signoff extract wrote no {name}.spice"
    return folder


def loaded_tie(folder, netlists, name, corner):
    """Output of a tie driving FANOUT inverter inputs and the Liberty's largest load.

    Returns its distance from the rail in V at the operating point, and for a start from the other
    rail: the distance at the start, the time in s to come within 10% of the supply, and the
    distance SETTLE_NS later.
    """
    output, level = TIES[name]
    rail = level * corner.vdd
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    folder.mkdir(parents=True)
    shutil.copyfile(kit / ".spiceinit", folder / ".spiceinit")
    deck = [f"{name} loaded at {corner.name}",
            f".lib {kit / 'models' / 'cornerMOSlv.lib'} mos_{corner.process}", f".temp {corner.temp:g}",
            f".include {netlists / f'{name}.spice'}", f".include {netlists / 'bijou_inv_1.spice'}",
            f"xdut out vdd vss {name}", f"vsupply vdd 0 {corner.vdd:g}", "vground vss 0 0"]
    deck += [f"xload{index} out y{index} vdd vss bijou_inv_1" for index in range(FANOUT)]
    deck += [f"cload out 0 {LOADS_PF[-1]:g}p", f".ic v(out)={corner.vdd - rail:g}",
             ".control", "set num_threads=1",
             "op", f"let distance = abs(v(out) - {rail:g})", "echo result held $&distance",
             f"tran 10p {SETTLE_NS}n", f"let distance = abs(v(out) - {rail:g})",
             "meas tran start find distance at=0",
             f"meas tran settle when distance={0.1 * corner.vdd:g} cross=1",
             f"meas tran final find distance at={SETTLE_NS}n",
             "echo result start $&start", "echo result settle $&settle", "echo result final $&final",
             "quit", ".endc", ".end", ""]
    (folder / "tie.sp").write_text("\n".join(deck))
    run = subprocess.run(["ngspice", "-b", "tie.sp"], cwd=folder, capture_output=True, text=True,
                         env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"))
    assert run.returncode == 0, run.stdout + run.stderr
    results = [line.split()[1:] for line in run.stdout.splitlines() if line.startswith("result")]
    assert [words[0] for words in results] == ["held", "start", "settle", "final"], run.stdout
    assert all(len(words) == 2 for words in results), run.stdout
    values = [float(words[1]) for words in results]
    assert all(math.isfinite(value) for value in values), results
    print(f"{name} at {corner.name}: {values[0] * 1e6:.3g} uV from the rail, from the other rail "
          f"within 10% in {values[2] * 1e9:.3g} ns and {values[3] * 1e6:.3g} uV after {SETTLE_NS} ns")
    return values


@pytest.mark.parametrize("corner", corners(), ids=lambda corner: corner.name)
@pytest.mark.parametrize("name", list(TIES))
def test_output_holds_its_rail_under_load(tmp_path, netlists, name, corner):
    held, start, settle, final = loaded_tie(tmp_path / "run", netlists, name, corner)
    assert held <= HELD * corner.vdd, f"{name} output {held} V from its rail with {FANOUT} inverters"
    assert start == pytest.approx(corner.vdd, abs=0.01), "the transient does not start from the other rail"
    assert 0 < settle < SETTLE_NS * 1e-9
    assert final <= HELD * corner.vdd, f"{name} output {final} V from its rail {SETTLE_NS} ns after the other rail"


@pytest.mark.parametrize("name", list(TIES))
def test_tie_layout_is_three_sites_with_the_table_widths(template, rules, gds_folder, name):
    layout = db.Layout()
    layout.read(str(gds_folder / f"{name}.gds"))
    top = layout.cell(name)
    region = lambda layer: db.Region(top.begin_shapes_rec(layout.layer(*template.kit.layer(layer))))
    gates = region("Activ.drawing") & region("GatPoly.drawing")
    nwell = region("NWell.drawing")
    pmos = [polygon.bbox() for polygon in gates.inside(nwell).each()]
    nmos = [polygon.bbox() for polygon in gates.outside(nwell).each()]

    assert [box.height() for box in nmos] == [size_table()[name]["wn"]]
    assert [box.height() for box in pmos] == [size_table()[name]["wp"]]
    assert nmos[0].left == pmos[0].left and nmos[0].width() == pmos[0].width() == rules["Gat_a"]
    assert region("prBoundary.boundary").bbox() == db.Box(0, 0, 3 * template.site_width, template.height)


def test_verilog_of_a_tie_is_a_constant_without_specify():
    for name, (output, level) in TIES.items():
        text = model(cell(name))
        assert f"assign {output} = 1'b{level};" in text
        assert "specify" not in text and "input" not in text


def test_liberty_of_a_tie_has_its_function_and_no_condition():
    for name, (output, level) in TIES.items():
        entry = cell(name)
        result = cells.Result(name, None, leakage=[((), 7.5)])
        text = "\n".join(liberty.logic_cell(entry, 4.8384, result))
        assert f'function : "{level}";' in text
        assert "cell_leakage_power : 7.5;" in text
        assert "when" not in text and "timing ()" not in text

    # the inverter keeps one leakage group per input state
    inverter = cells.Result("bijou_inv_1", None, capacitance={"A": (0.002, 0.002)},
                            leakage=[((("A", 0),), 40.0), ((("A", 1),), 90.0)])
    text = "\n".join(liberty.logic_cell(cell("bijou_inv_1"), 4.8384, inverter))
    assert 'when : "!A";' in text and 'when : "A";' in text


def test_tie_characterises_leakage_only(tmp_path, netlists):
    typical = corners()[0]
    result = cells.characterise(cell("bijou_tiehi"), netlists / "bijou_tiehi.spice", typical, tmp_path)
    assert result.timings == [] and result.capacitance == {}
    (state, power), = result.leakage
    assert state == () and power > 0
    assert result.runs == 1


def test_tie_without_netlist_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="missing"):
        cells.characterise(cell("bijou_tielo"), tmp_path / "bijou_tielo.spice", corners()[0], tmp_path / "work")
