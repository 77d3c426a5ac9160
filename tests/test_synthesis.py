import json
import shutil
import subprocess
from pathlib import Path

import pytest

from bijou import ROOT

CASES = Path(__file__).resolve().parent / "cases"
LIBERTY = ROOT / "lib" / "bijou_typ_1p20V_25C.lib"

# cells that yosys and abc map the comparator to (8 bijou_xor2_1, 5 bijou_nor2_1, 2 bijou_nand2_1),
# counted in the run of 2026-12-20 with Yosys 0.69, once the library held bijou_xor2_1
EXPECTED_CELLS = 15


def synthesise(folder):
    """Cell types of the mapped comparator, one entry per instance."""
    if shutil.which("yosys") is None:
        pytest.fail("yosys is not installed")
    netlist = folder / "equal8.json"
    script = (f"read_verilog {CASES / 'equal8.v'}; synth -top equal8 -flatten; "
              f"abc -liberty {LIBERTY}; opt_clean; write_json {netlist}")
    result = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True,
                            env={"PATH": "/usr/local/bin:/usr/bin:/bin", "TMPDIR": "/tmp", "TERM": "xterm"})
    assert result.returncode == 0, result.stderr
    module = json.loads(netlist.read_text())["modules"]["equal8"]
    return [cell["type"] for cell in module["cells"].values()]


def test_comparator_maps_to_bijou_cells_only(tmp_path):
    cells = synthesise(tmp_path)
    assert cells, "the mapped netlist holds no cell"
    strangers = sorted({name for name in cells if not name.startswith("bijou_")})
    assert not strangers, f"cells from outside the library: {strangers}"
    assert len(cells) == EXPECTED_CELLS, f"{len(cells)} cells: {sorted(cells)}"
