import pytest

from bijou import ROOT
from bijou.block.netlist import (NetlistError, check_controls, check_headers, column_cells, control_problems, count,
                                 header_cells, main, parse, read)

CASES = ROOT / "tests" / "cases"
CONFIG = ROOT / "blocks" / "matcher" / "config.mk"

PORT_ONLY = """
module column (sleep, data, result);
 input sleep;
 input data;
 output result;
 bijou_hdrsw_8 header_0 (.SLEEP(sleep));
 bijou_inv_1 invert (.A(data), .Y(result));
endmodule
"""


# the matcher as built by make block
def test_synthesised_matcher_has_a_header_for_every_slot(routed_block):
    module = read(routed_block / "1_2_yosys.v")
    slots = column_cells(CONFIG)
    assert check_headers(module, len(slots)) == len(slots)
    names = {instance.name for instance in module.instances if instance.master in header_cells()}
    assert names == set(slots)


def test_routed_matcher_takes_sleep_from_its_port(routed_block):
    module = read(routed_block / "6_final.v")
    assert check_controls(module) == len(column_cells(CONFIG))


# made to fail
def test_a_missing_header_is_found():
    module = read(CASES / "netlist_header_missing.v")
    assert count(module, header_cells()) == 2
    with pytest.raises(NetlistError, match=r"2 headers \(bijou_hdrsw_4, bijou_hdrsw_8\), where the always-on column lists 3"):
        check_headers(module, 3)


def test_a_header_too_many_is_found():
    with pytest.raises(NetlistError, match=r"2 headers \(bijou_hdrsw_4, bijou_hdrsw_8\), where the always-on column lists 1"):
        check_headers(read(CASES / "netlist_header_missing.v"), 1)


def test_a_buffer_on_sleep_is_found():
    module = read(CASES / "netlist_sleep_buffer.v")
    assert control_problems(module) == [("header_1", "SLEEP", "driven by input1/X")]
    with pytest.raises(NetlistError, match="header_1/SLEEP driven by input1/X"):
        check_controls(module)


def test_sleep_through_an_assign_and_escaped_names_pass():
    module = read(CASES / "netlist_sleep_port.v")
    assert check_controls(module) == 3
    assert "nand[0]" in {instance.name for instance in module.instances}


def test_a_control_pin_on_an_undriven_net_is_found():
    text = PORT_ONLY.replace(".SLEEP(sleep)", ".SLEEP(floating)")
    assert control_problems(parse(text)) == [("header_0", "SLEEP", "on floating, which no input port drives")]


def test_a_port_that_a_cell_also_drives_is_found():
    text = PORT_ONLY.replace(".Y(result)", ".Y(sleep)")
    assert control_problems(parse(text)) == [("header_0", "SLEEP", "driven by invert/Y")]


def test_an_open_sleep_is_found(capsys):
    with pytest.raises(NetlistError, match="header_1/SLEEP is left open"):
        check_controls(read(CASES / "netlist_sleep_open.v"))
    assert main([str(CASES / "netlist_sleep_open.v")]) == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and "header_1/SLEEP is left open" in error


def test_a_misspelt_sleep_is_found(capsys):
    with pytest.raises(NetlistError, match="header_1: bijou_hdrsw_8 has no pin SLEPE"):
        check_controls(read(CASES / "netlist_sleep_misspelt.v"))
    assert main([str(CASES / "netlist_sleep_misspelt.v")]) == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and "SLEPE" in error


def test_a_header_without_a_sleep_connection_is_found():
    text = PORT_ONLY.replace(" bijou_hdrsw_8 header_0 (.SLEEP(sleep));", " bijou_hdrsw_8 header_0 ();")
    with pytest.raises(NetlistError, match="header_0 has no SLEEP connection"):
        check_controls(parse(text))


def test_an_unknown_pin_of_a_logic_cell_is_found():
    text = PORT_ONLY.replace(".Y(result)", ".Z(result)")
    with pytest.raises(NetlistError, match="bijou_inv_1 has no pin Z"):
        check_controls(parse(text))


def test_ports_declared_in_the_module_header_are_read():
    module = read(CASES / "netlist_ansi_ports.v")
    assert module.inputs == {"sleep", "data[0]", "data[1]", "extra[0]", "extra[1]"}
    assert module.outputs == {"result"}
    assert check_controls(module) == 3


def test_a_control_pin_on_an_undriven_net_of_an_ansi_header_is_found():
    text = (CASES / "netlist_ansi_ports.v").read_text().replace("input sleep,", "input sleeping,")
    problems = control_problems(parse(text))
    assert [(name, pin) for name, pin, _ in problems] == [(f"header_{index}", "SLEEP") for index in range(3)]


def test_a_netlist_without_control_pins_fails():
    text = PORT_ONLY.replace(" bijou_hdrsw_8 header_0 (.SLEEP(sleep));\n", "")
    with pytest.raises(NetlistError, match="no SLEEP"):
        check_controls(parse(text))


# inputs that cannot be read
def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(NetlistError, match="missing"):
        read(tmp_path / "none.v")


@pytest.mark.parametrize("garbled", [
    PORT_ONLY.replace("endmodule", ""),
    PORT_ONLY.replace(" bijou_inv_1 invert (.A(data), .Y(result));", " bijou_inv_1 invert (.A(data), .Y({data, result}));"),
    PORT_ONLY.replace(" bijou_inv_1 invert (.A(data), .Y(result));", " bijou_inv_1 invert (data, result);"),
    PORT_ONLY.replace(" input data;", " input data"),
    PORT_ONLY.replace(" input data;", " always @(data) x = data;"),
    PORT_ONLY + "stray text\n",
    PORT_ONLY.replace("module column (sleep, data, result);", "module column (sleep, input data, output result);"),
    PORT_ONLY.replace(" bijou_hdrsw_8 header_0 (.SLEEP(sleep));", " bijou_hdrsw_8 header_0 (.SLEEP(sleep), .SLEEP(sleep));"),
    "",
])
def test_a_garbled_netlist_fails(garbled):
    with pytest.raises(NetlistError):
        check_controls(parse(garbled))


def test_a_cell_outside_the_library_fails():
    with pytest.raises(NetlistError, match="not in the library"):
        control_problems(parse(PORT_ONLY.replace("bijou_inv_1", "nokit_inv_1")))


def test_column_cells_of_a_configuration(tmp_path):
    config = tmp_path / "config.mk"
    config.write_text("export ALWAYS_ON_COLUMN_CELLS = 0 header_0 \\\n\t2 header_1\n")
    assert column_cells(config) == ["header_0", "header_1"]
    config.write_text("export ALWAYS_ON_COLUMN_CELLS = 0 header_0 header_1\n")
    with pytest.raises(NetlistError, match="pairs"):
        column_cells(config)
    config.write_text("export OTHER = 1\n")
    with pytest.raises(NetlistError, match="no ALWAYS_ON_COLUMN_CELLS"):
        column_cells(config)
    with pytest.raises(NetlistError, match="missing"):
        column_cells(tmp_path / "none.mk")
