import importlib.util
from pathlib import Path

import pytest

from bijou import ROOT

CASES = Path(__file__).resolve().parent / "cases"
BEFORE = CASES / "time_step_before.lib"

specification = importlib.util.spec_from_file_location("time_step_compare", ROOT / "studies" / "time_step" / "compare.py")
compare = importlib.util.module_from_spec(specification)
specification.loader.exec_module(compare)


def after(tmp_path, *changes):
    text = BEFORE.read_text()
    for old, new in changes:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    path = tmp_path / "after.lib"
    path.write_text(text)
    return path


def run(capsys, before, after_path):
    status = compare.main([str(before), str(after_path)])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def test_same_file_moves_nothing(capsys):
    status, out, _ = run(capsys, BEFORE, BEFORE)
    assert status == 0
    for kind in compare.KINDS:
        assert f"{kind:12s}    0.000%" in out


@pytest.mark.parametrize("old, inside, outside, kind", [
    ('"0.020, 0.300"', '"0.020, 0.30295"', '"0.020, 0.30304"', "delay"),
    ('"0.009, 0.400"', '"0.009, 0.4039"', '"0.009, 0.4041"', "slew"),
    ("capacitance : 0.004;", "capacitance : 0.00403;", "capacitance : 0.004041;", "capacitance"),
    ("value : 88.0;", "value : 88.87;", "value : 88.89;", "leakage"),
    # energy against its table's largest entry, 0.008: 0.94% and 1.06% of it
    ('"0.0001, -0.0002"', '"0.000175, -0.0002"', '"0.000185, -0.0002"', "energy"),
])
def test_a_move_just_past_the_limit_fails(tmp_path, capsys, old, inside, outside, kind):
    status, out, _ = run(capsys, BEFORE, after(tmp_path, (old, inside)))
    assert status == 0, out
    status, out, _ = run(capsys, BEFORE, after(tmp_path, (old, outside)))
    assert status == 2
    assert out.splitlines()[-1] == f"moved by more than 1%: {kind}"


def test_the_larger_of_two_moves_is_reported_in_either_order(tmp_path, capsys):
    first = ('"0.020, 0.300"', '"0.020, 0.3015"')     # 0.5%
    second = ('"0.050, 0.350"', '"0.050, 0.3528"')    # 0.8%
    _, out, _ = run(capsys, BEFORE, after(tmp_path, first, second))
    line = next(line for line in out.splitlines() if line.startswith("delay"))
    assert "0.800%" in line and "cell_fall" in line

    first = ('"0.020, 0.300"', '"0.020, 0.3024"')     # 0.8%
    second = ('"0.050, 0.350"', '"0.050, 0.35175"')   # 0.5%
    _, out, _ = run(capsys, BEFORE, after(tmp_path, first, second))
    line = next(line for line in out.splitlines() if line.startswith("delay"))
    assert "0.800%" in line and "cell_rise" in line


def test_the_second_file_as_the_first_gives_the_same_share_of_a_delay(tmp_path, capsys):
    moved = after(tmp_path, ('"0.060, 0.400"', '"0.060, 0.410"'))
    status, out, _ = run(capsys, moved, BEFORE)
    assert status == 2 and "moved by more than 1%: delay" in out


@pytest.mark.parametrize("change, message", [
    (("cell (case_inv)", "cell (other_inv)"), "is in one only"),
    (('"0.020, 0.300"', '"0.020, 0.300, 0.400"'), "another shape"),
    (('"0.020, 0.300"', '"0.020, x"'), "not a number"),
    (("capacitance : 0.004;", "capacitance : nan;"), "not finite"),
    (("time_unit : \"1ns\";", "time_unit : \"1ps\";"), "not 1ns"),
    (("      when : \"A\";\n", ""), "is in one only"),
    (("library (time_step_case) {", "library (time_step_case) {{"), "cannot be read"),
])
def test_garbled_or_unequal_files_fail(tmp_path, capsys, change, message):
    status, _, err = run(capsys, BEFORE, after(tmp_path, change))
    assert status == 1
    assert message in err and len(err.strip().splitlines()) == 1


def test_missing_or_empty_files_fail(tmp_path, capsys):
    status, _, err = run(capsys, BEFORE, tmp_path / "none.lib")
    assert status == 1 and "is missing" in err
    empty = tmp_path / "empty.lib"
    empty.write_text("library (empty) {\n  time_unit : \"1ns\";\n  capacitive_load_unit (1,pf);\n}\n")
    status, _, err = run(capsys, empty, empty)
    assert status == 1 and "holds no table or figure" in err


def test_a_repeated_group_fails(tmp_path, capsys):
    text = BEFORE.read_text()
    group = "    leakage_power () {\n      when : \"A\";\n      value : 88.0;\n    }\n"
    path = tmp_path / "twice.lib"
    path.write_text(text.replace(group, group + group))
    status, _, err = run(capsys, path, path)
    assert status == 1 and "appears twice" in err


def test_entries_past_the_limit_are_counted(tmp_path, capsys):
    moved = after(tmp_path, ('"0.020, 0.300"', '"0.0203, 0.3015"'), ('"0.060, 0.400"', '"0.0606, 0.400"'))
    status, out, _ = run(capsys, BEFORE, moved)
    line = next(line for line in out.splitlines() if line.startswith("delay"))
    assert status == 2 and line.split()[4] == "2"
    line = next(line for line in out.splitlines() if line.startswith("slew"))
    assert line.split()[4] == "0"
