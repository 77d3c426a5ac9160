import re
import tomllib

import pytest

from bijou import ROOT
from bijou.block import cdl
from bijou.block.netlist import NetlistError, read
from bijou.cells import cell as table_entry

CASES = ROOT / "tests" / "cases"
SMALL = CASES / "cdl_small.v"
ROUTED = ROOT / "build" / "block" / "results" / "ihp-sg13g2" / "matcher" / "base" / "6_final.v"


def block_lines(text, name):
    """The lines of subcircuit `name` in a CDL, its .SUBCKT line first."""
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.split()[:2] == [".SUBCKT", name])
    end = next(index for index in range(start, len(lines)) if lines[index].startswith(".ENDS"))
    return lines[start:end]


def instances(text, name):
    """{instance: {port of its cell: net}} of subcircuit `name`."""
    found = {}
    for line in block_lines(text, name)[1:]:
        *words, master = line.split()
        assert words[0].startswith("X") and words[0][1:] not in found, line
        found[words[0][1:]] = dict(zip(table_entry(master).ports, words[1:], strict=True))
    return found


@pytest.fixture
def small():
    text, ports = cdl.schematic(read(SMALL), SMALL.name)
    return text, ports


# supplies of gated cells and headers
def test_gated_cells_run_on_vddv_and_vss(small):
    text, _ = small
    found = instances(text, "cdl_small")
    for name in ("both", "invert[9]", "copy", "drive"):
        assert found[name]["VDD"] == "VDDV" and found[name]["VSS"] == "VSS"
    assert found["both"] == {"A": "code[2]", "B": "code[10]", "Y": "both_low", "VDD": "VDDV", "VSS": "VSS"}


@pytest.mark.parametrize("name, master", [("header_0", "bijou_hdrsw_8"), ("header_1", "bijou_hdrsw_4")])
def test_a_header_keeps_each_supply_on_its_own_net(small, name, master):
    text, _ = small
    line = next(line for line in block_lines(text, "cdl_small") if line.startswith(f"X{name} "))
    assert line.split()[-1] == master
    assert instances(text, "cdl_small")[name] == {"SLEEP": "sleep", "VDD": "VDD", "VDDV": "VDDV", "VSS": "VSS"}


def test_each_cell_used_is_defined_once(small):
    text, _ = small
    for master in ("bijou_hdrsw_8", "bijou_hdrsw_4", "bijou_nand2_1", "bijou_inv_1", "bijou_buf_2"):
        assert sum(1 for line in text.splitlines() if line.split()[:2] == [".SUBCKT", master]) == 1
    assert "bijou_inv_4" not in text


# port order
def test_ports_are_inputs_then_outputs_in_natural_order_then_supplies(small):
    text, ports = small
    inputs = [f"code[{index}]" for index in range(11)] + ["sleep"]
    assert ports == inputs + ["flag[9]", "flag[10]", "match", "VDD", "VSS"]
    assert block_lines(text, "cdl_small")[0].split()[2:] == ports


def test_natural_order_is_not_the_text_order():
    names = ["code[10]", "code[2]", "code[1]", "load"]
    assert sorted(names, key=cdl.natural) == ["code[1]", "code[2]", "code[10]", "load"]
    assert sorted(names) != sorted(names, key=cdl.natural)


# netlists that cannot be written
def variant(tmp_path, old, new):
    text = SMALL.read_text()
    assert old in text
    path = tmp_path / "variant.v"
    path.write_text(text.replace(old, new))
    return path


BROKEN = [
    ("bijou_inv_1 drive", "bijou_inv_9 drive", "uses bijou_inv_9, which the cell table lacks"),
    (".B(code[10]),", ".B(),", "both: pin B is left open"),
    (".B(code[10]),", "", "both: bijou_nand2_1 pins missing ['B']"),
]


@pytest.mark.parametrize("old, new, says", BROKEN, ids=["unknown master", "open pin", "missing pin"])
def test_a_broken_netlist_fails(tmp_path, old, new, says):
    path = variant(tmp_path, old, new)
    with pytest.raises(NetlistError, match=re.escape(says)):
        cdl.schematic(read(path), path.name)


@pytest.mark.parametrize("old, new, says", BROKEN, ids=["unknown master", "open pin", "missing pin"])
def test_main_stops_on_a_broken_netlist_with_one_line(tmp_path, capsys, old, new, says):
    path = variant(tmp_path, old, new)
    out = tmp_path / "out" / "block.cdl"
    assert cdl.main([str(path), "--out", str(out)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    (line,) = captured.err.splitlines()
    assert line.startswith("cdl: ") and says in line
    assert not out.exists()


def test_main_stops_on_a_missing_netlist(tmp_path, capsys):
    out = tmp_path / "block.cdl"
    assert cdl.main([str(tmp_path / "none.v"), "--out", str(out)]) == 1
    (line,) = capsys.readouterr().err.splitlines()
    assert line == f"cdl: netlist {tmp_path / 'none.v'} is missing"
    assert not out.exists()


def test_main_writes_the_small_block(tmp_path, capsys):
    out = tmp_path / "block.cdl"
    assert cdl.main([str(SMALL), "--out", str(out)]) == 0
    assert "cdl_small with 6 instances" in capsys.readouterr().out
    assert out.read_text().splitlines()[0] == cdl.FIRST_LINE.format(netlist=SMALL.name)


def test_a_port_joined_to_a_port_is_refused():
    path = CASES / "cdl_feedthrough.v"
    with pytest.raises(NetlistError, match="joins ports copy and data"):
        cdl.schematic(read(path), path.name)


# the routed matcher
@pytest.fixture(scope="module")
def routed():
    if not ROUTED.is_file():
        pytest.skip(f"build/block is missing ({ROUTED} not found); make block builds the routed matcher")
    module = read(ROUTED)
    text, ports = cdl.schematic(module, ROUTED.name)
    return module, text, ports


def test_every_routed_instance_appears_once(routed):
    module, text, _ = routed
    names = [instance.name for instance in module.instances]
    assert len(names) == len(set(names))
    assert sorted(instances(text, "matcher")) == sorted(names)


def test_routed_ports_are_the_signoff_cell_ports(routed):
    _, text, ports = routed
    config = tomllib.loads((ROOT / "signoff" / "bijou.toml").read_text())
    (entry,) = [entry for entry in config["cell"] if entry["name"] == "matcher"]
    assert entry["ports"].split() == ports
    assert block_lines(text, "matcher")[0].split()[2:] == ports

