import contextlib
import io
import re
import tomllib

import pytest

from bijou import ROOT
from bijou.benches import block as netlist
from bijou.benches import leakage as bench
from bijou.block.netlist import read as read_verilog
from bijou.cells import cell_table, size_table
from bijou.characterise import spice
from bijou.characterise.conditions import corner
from bijou.characterise.logic import evaluate
from bijou.kit_compare import name_of, read_library

CASES = ROOT / "tests" / "cases"
TYPICAL = "typ_1p20V_25C"
SLOW = "slow_1p08V_125C"
ROUTED = ROOT / "build" / "block" / "results" / "ihp-sg13g2" / "matcher" / "base" / "6_final.v"
HAND = 0.35


def extracted_matcher():
    """The extracted matcher of make block, or the copy that its signoff extract run keeps."""
    for path in (ROOT / "build" / "extracted" / "matcher.spice",
                 ROOT / "build" / "signoff" / "bijou.extract.matcher" / "netlists" / "matcher.spice"):
        if path.is_file():
            return path
    pytest.skip("no extracted matcher in build/extracted or build/signoff; make block extracts it")


def pattern(name, sleep_na, ungated_na):
    return bench.Pattern(name, sleep_na, sleep_na, 0.0, ungated_na, 0.0)


# the worse pattern
def test_worse_is_the_lower_ratio_in_both_orders():
    high, low = pattern("zeros", 0.5, 10.0), pattern("ones", 0.8, 9.6)
    for order in ([high, low], [low, high]):
        chosen = bench.worse(order)
        assert chosen.name == "ones" and chosen.ratio == pytest.approx(12.0, rel=1e-12)


def test_worse_takes_the_first_on_a_tie():
    first, second = pattern("zeros", 1.0, 12.0), pattern("ones", 0.5, 6.0)
    assert bench.worse([first, second]).name == "zeros"
    assert bench.worse([second, first]).name == "ones"


@pytest.mark.parametrize("sleep_na, ungated_na", [(0.0, 8.0), (-0.5, 8.0), (float("nan"), 8.0),
                                                  (0.5, 0.0), (0.5, -8.0), (0.5, float("nan"))])
def test_a_current_that_is_not_positive_fails(sleep_na, ungated_na):
    with pytest.raises(bench.LeakageError, match="current is"):
        bench.ratio_of(sleep_na, ungated_na, "zeros")
    with pytest.raises(bench.LeakageError, match="pattern ones"):
        bench.worse([pattern("zeros", 0.5, 10.0), pattern("ones", sleep_na, ungated_na)])


def test_no_pattern_fails():
    with pytest.raises(bench.LeakageError, match="no pattern"):
        bench.worse([])


# netlists the bench cannot take
def run(arguments):
    """(exit status, stdout, stderr) of the bench's main, outside a signoff run."""
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        status = bench.main(arguments, {})
    return status, out.getvalue(), err.getvalue()


def figures_of(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


@pytest.mark.parametrize("path, says", [
    (CASES / "none.spice", "is missing"),
    (CASES / "block_garbled.spice", "block_garbled.spice:5: cannot read 'R0 vddv match 10' in subcircuit matcher"),
    (CASES / "block_other_subcircuit.spice", "has no subcircuit matcher"),
    (CASES / "block_without_vddv.spice", "0 nets named vddv"),
    (CASES / "block_without_ends.spice", "block_without_ends.spice:6: subcircuit other begins before matcher ends"),
], ids=["missing", "garbled", "no matcher", "no vddv", "no ends"])
def test_a_netlist_it_cannot_take_fails_with_one_line(tmp_path, path, says):
    status, out, err = run(["--corner", TYPICAL, "--netlist", str(path), "--folder", str(tmp_path / "work")])
    assert status == 1 and out == ""
    (line,) = err.splitlines()
    assert line.startswith("error: ") and says in line


def test_a_block_whose_ports_hold_vddv_fails(tmp_path):
    text = (CASES / "block_without_vddv.spice").read_text().replace("switched", "vddv")
    path = tmp_path / "port.spice"
    path.write_text(text.replace("sleep match VDD VSS", "sleep match VDD VSS vddv"))
    status, _, err = run(["--corner", TYPICAL, "--netlist", str(path), "--folder", str(tmp_path / "work")])
    assert status == 1 and err.splitlines() == ["error: vddv is a port of matcher; the benches expect it inside"]


# the matcher as drawn and with its pull-downs taken out, at both corners
def without(source, model, folder):
    """A copy of the extracted netlist less every `model` device gated by sleep."""
    kept, dropped = [], 0
    for line in source.read_text().splitlines():
        words = line.split()
        if len(words) > 5 and words[0][0] in "Xx" and words[2] == netlist.SLEEP and words[5] == model:
            dropped += 1
            continue
        kept.append(line)
    path = folder / f"matcher_without_{model}.spice"
    path.write_text("\n".join(kept) + "\n")
    return path, dropped


def runs(path, folder):
    return {name: run(["--corner", name, "--netlist", str(path), "--folder", str(folder / name), "--jobs", "2"])
            for name in (TYPICAL, SLOW)}


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    return runs(extracted_matcher(), tmp_path_factory.mktemp("drawn"))


@pytest.fixture(scope="module")
def without_pull_downs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("without_pull_downs")
    path, dropped = without(extracted_matcher(), "sg13_lv_nmos", folder)
    assert dropped > 0
    return runs(path, folder)


def failed_rows(figures):
    """Names of the leakage rows, locked and the project's own (stretch rows aside), that the figures fail."""
    config = tomllib.loads((ROOT / "signoff" / "bijou.toml").read_text())
    limits = tomllib.loads((ROOT / "signoff" / "bijou.limits.toml").read_text())
    failed = set()
    for row in config.get("spec", []) + limits["spec"]:
        bench_name, _, figure = row["figure"].partition(".")
        if bench_name != "leakage" or row.get("stretch"):
            continue
        value = figures[figure]
        if value < row.get("min", -float("inf")) or value > row.get("max", float("inf")):
            failed.add(row["name"])
    return failed


@pytest.mark.parametrize("name", [TYPICAL, SLOW])
def test_without_pull_downs_the_bench_prints_and_vddv_floats_up(drawn, without_pull_downs, name):
    status, out, err = without_pull_downs[name]
    assert status == 0, err
    figures = figures_of(out)
    assert set(figures) >= {"ungated_over_gated", "sleep_na", "ungated_na", "sleep_vddv_v"}

    # the pull-downs hold VDDV within 0.1 mV of VSS; without them the gated cells' own leakage sets it
    assert figures["sleep_vddv_v"] > 10 * figures_of(drawn[name][1])["sleep_vddv_v"]


@pytest.mark.parametrize("name", [TYPICAL, SLOW])
def test_without_pull_downs_a_row_fails_that_the_block_as_drawn_passes(drawn, without_pull_downs, name):
    assert drawn[name][0] == 0 and without_pull_downs[name][0] == 0
    as_drawn = failed_rows(figures_of(drawn[name][1]))
    broken = failed_rows(figures_of(without_pull_downs[name][1]))
    assert broken - as_drawn


# hand checks of the routed matcher at the typical corner
@pytest.fixture(scope="module")
def typical(drawn):
    if not ROUTED.is_file():
        pytest.skip(f"build/block is missing ({ROUTED} not found); make block builds the routed matcher")
    status, out, err = drawn[TYPICAL]
    assert status == 0, err
    return netlist.read(extracted_matcher()), read_verilog(ROUTED), figures_of(out)


def test_sleep_current_is_the_headers_off_current(typical, tmp_path):
    block, module, figures = typical
    table = {cell.name: cell for cell in cell_table()}
    fingers = [size_table()[instance.master]["wp"] for instance in module.instances if table[instance.master].switch
               for _ in range(size_table()[instance.master]["fingers"])]
    pull_ups = [device for device in block.headers if device.model == "sg13_lv_pmos"]
    assert len(pull_ups) == len(fingers) > 0

    # every header finger off, its drain at VSS as a collapsed VDDV holds it
    setup = corner(TYPICAL)
    lines = ["lone header fingers", *spice.models(setup), "vvdd vdd 0 {vdd}",
             *(f"xp{index} 0 vdd vdd vdd sg13_lv_pmos w={width}n l=130n ng=1 pre_layout=0"
               for index, width in enumerate(fingers)),
             ".control", "op", "echo figures $&i(vvdd)", ".endc", ".end", ""]
    output = spice.run("\n".join(lines), tmp_path / "fingers", "fingers")
    (current,) = [float(word) for word in re.search(r"^figures (.*)$", output, re.M).group(1).split()]
    assert figures["sleep_na_zeros"] == pytest.approx(-current * 1e9, rel=HAND)


def routed_levels(module, inputs):
    """{net: level} of the routed netlist evaluated from its input ports with the cell table's logic."""
    table = {cell.name: cell for cell in cell_table()}
    levels = dict(inputs)
    waiting = [instance for instance in module.instances if table[instance.master].outputs]
    while waiting:
        ready = [instance for instance in waiting
                 if all(instance.pins[pin] in levels for pin in table[instance.master].inputs)]
        assert ready, f"{len(waiting)} instances have an input that nothing drives"
        for instance in ready:
            cell = table[instance.master]
            state = {pin: levels[instance.pins[pin]] for pin in cell.inputs}
            for pin in cell.outputs:
                levels[instance.pins[pin]] = evaluate(cell.logic[pin], state)
        waiting = [instance for instance in waiting if instance not in ready]
    return levels


def liberty_leakage_pw(module, levels, path):
    """The Liberty leakage of every instance but the headers in its input state, in pW."""
    library = read_library(path)
    assert name_of(library["leakage_power_unit"]) == "1pW"
    groups = {name_of(group.args[0]): group for group in library.get_groups("cell")}
    table = {cell.name: cell for cell in cell_table()}
    total = 0.0
    for instance in module.instances:
        cell = table[instance.master]
        if cell.switch:
            continue
        group = groups[cell.name]
        if not cell.inputs:
            total += float(group["cell_leakage_power"])
            continue
        state = {pin: levels[instance.pins[pin]] for pin in cell.inputs}
        (chosen,) = [entry for entry in group.get_groups("leakage_power")
                     if evaluate(name_of(entry["when"]), state)]
        total += float(chosen["value"])
    return total


def test_ungated_current_is_the_liberty_leakage_of_the_cells(typical):
    _, module, figures = typical
    inputs = {f"code[{index}]": 0 for index in range(8)}
    inputs.update({f"reference[{index}]": int(bit) for index, bit in enumerate(reversed(bench.REFERENCE))})
    inputs.update({"load": 0, "sleep": 0})
    levels = routed_levels(module, inputs)
    assert levels["match"] == 0

    setup = corner(TYPICAL)
    total = liberty_leakage_pw(module, levels, ROOT / "lib" / f"bijou_{TYPICAL}.lib")
    assert figures["ungated_na_zeros"] == pytest.approx(total / setup.vdd / 1000, rel=HAND)
