import re
import shutil
import subprocess

import pytest

from bijou import ROOT
from bijou.cells import cell_table

CASES = ROOT / "tests" / "cases"
RTL = ROOT / "blocks" / "matcher" / "matcher.v"


def simulate(folder, rtl=RTL):
    """Vectors run and wrong answers of the bench on the RTL with the cells' Verilog views."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog is not installed")
    binary = folder / "bench.vvp"
    views = [str(cell.view("v")) for cell in cell_table()]
    compiled = subprocess.run(["iverilog", "-o", str(binary), "-s", "matcher_bench",
                               str(CASES / "matcher_bench.v"), str(rtl), *views], capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    found = re.search(r"vectors (\d+) wrong (\d+)", run.stdout)
    assert found, run.stdout
    return int(found.group(1)), int(found.group(2)), run.stdout


def test_match_is_code_equal_to_reference(tmp_path):
    vectors, wrong, output = simulate(tmp_path)
    assert vectors == 131072
    assert wrong == 0, output


def test_a_swapped_compare_input_is_caught(tmp_path):
    broken = tmp_path / "matcher.v"
    broken.write_text(RTL.read_text().replace("code_in != reference_in",
                                              "code_in != {reference_in[7:6], code_in[5], reference_in[4:0]}"))
    assert broken.read_text() != RTL.read_text()
    vectors, wrong, _ = simulate(tmp_path, broken)
    assert vectors == 131072
    assert wrong > 0


def test_a_swapped_select_input_is_caught(tmp_path):
    broken = tmp_path / "matcher.v"
    broken.write_text(RTL.read_text().replace("load_in ? code_in : reference_in", "load_in ? reference_in : code_in"))
    assert broken.read_text() != RTL.read_text()
    vectors, wrong, _ = simulate(tmp_path, broken)
    assert vectors == 131072
    assert wrong > 0
