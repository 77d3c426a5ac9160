import re

import klayout.db as db
import pytest

from bijou.antenna import AntennaError, Figure, lef_lines, measure, um2
from bijou.cells import LENGTH, cell, cell_table, size_table
from bijou.lef import abstract

SIGNAL_CELLS = [entry for entry in cell_table() if entry.inputs or entry.outputs]


def pin_block(text, pin):
    return re.search(rf"^  PIN {pin}\n(.*?)^  END {pin}\n", text, re.S | re.M).group(1)


def table_gate_area(entry, pin):
    """nm2 of the cell table's devices whose gate is the pin."""
    return sum(width * entry.lengths.get(name, LENGTH)
               for name, _, gate, _, _, _, width in entry.devices if gate == pin)


def test_inverter_gate_by_hand(template, gds_folder):
    # 0.74 um of NMOS and 1.365 um of PMOS at 0.13 um
    found = measure(gds_folder / "bijou_inv_1.gds", "bijou_inv_1", template)

    assert found["A"].gate == 273650
    assert um2(found["A"].gate) == "0.2737"


def test_inverter_drain_by_hand(template, gds_folder):
    # both drains reach from the gate to the diffusion edge
    size = size_table()["bijou_inv_1"]
    found = measure(gds_folder / "bijou_inv_1.gds", "bijou_inv_1", template)

    assert found["Y"].diffusion == template.diffusion * (size["wn"] + size["wp"])
    assert found["A"].diffusion == 0


def test_nand_inputs_reach_two_gates(template, gds_folder):
    size = size_table()["bijou_nand2_1"]
    found = measure(gds_folder / "bijou_nand2_1.gds", "bijou_nand2_1", template)

    assert found["A"].gate == found["B"].gate == (size["wn"] + size["wp"]) * LENGTH


def test_inverter_fingers_add_up(template, gds_folder):
    size = size_table()["bijou_inv_4"]
    found = measure(gds_folder / "bijou_inv_4.gds", "bijou_inv_4", template)

    assert size["fingers"] == 4
    assert found["A"].gate == size["fingers"] * (size["wn"] + size["wp"]) * LENGTH


@pytest.mark.parametrize("entry", SIGNAL_CELLS, ids=lambda entry: entry.name)
def test_gates_match_the_cell_table(template, gds_folder, entry):
    found = measure(gds_folder / f"{entry.name}.gds", entry.name, template)

    for pin in entry.inputs:
        assert found[pin].gate == table_gate_area(entry, pin), pin
    for pin in entry.outputs:
        assert found[pin].gate == 0, pin
        assert found[pin].diffusion > 0, pin


def test_header_sleep_gets_both_devices(template, gds_folder):
    entry = cell("bijou_hdrsw_8")
    size = size_table()["bijou_hdrsw_8"]
    found = measure(gds_folder / "bijou_hdrsw_8.gds", "bijou_hdrsw_8", template)

    assert found["SLEEP"].gate == size["fingers"] * size["wp"] * LENGTH + size["wn"] * size["ln"]
    assert "ANTENNAGATEAREA 2.12 LAYER Metal1" in pin_block(abstract(entry, gds_folder / "bijou_hdrsw_8.gds", template),
                                                            "SLEEP")


def test_lef_statements(template, gds_folder):
    text = abstract(cell("bijou_inv_1"), gds_folder / "bijou_inv_1.gds", template)
    a, y = pin_block(text, "A"), pin_block(text, "Y")

    assert a.index("ANTENNAMODEL OXIDE1 ;") < a.index("ANTENNAGATEAREA 0.2737 LAYER Metal1 ;") < a.index("PORT")
    assert "ANTENNADIFFAREA" not in a
    assert "ANTENNAGATEAREA" not in y
    assert "ANTENNAMODEL" not in y
    assert y.index("ANTENNADIFFAREA 0.7157 LAYER Metal1 ;") < y.index("PORT")
    for supply in ("VDD", "VSS"):
        assert "ANTENNA" not in pin_block(text, supply)


def test_gds_without_the_cell_fails(template, gds_folder):
    with pytest.raises(AntennaError, match="has no cell bijou_inv_1"):
        measure(gds_folder / "bijou_tap.gds", "bijou_inv_1", template)


def test_lone_pin_gets_neither(template, gds_folder, tmp_path):
    layout = db.Layout()
    layout.read(str(gds_folder / "bijou_inv_1.gds"))
    top = layout.cell("bijou_inv_1")
    for name in ("Metal1.drawing", "Metal1.pin"):
        top.shapes(layout.layer(*template.kit.layer(name))).insert(db.Box(600, 1000, 800, 1200))
    top.shapes(layout.layer(*template.kit.layer("Metal1.text"))).insert(db.Text("Z", db.Trans(700, 1100)))
    gds = tmp_path / "bijou_inv_1.gds"
    layout.write(str(gds))

    found = measure(gds, "bijou_inv_1", template)

    assert found["Z"] == Figure(0, 0)
    assert lef_lines(found["Z"]) == []
    assert found["A"].gate == 273650


def test_label_off_metal_fails(template, gds_folder, tmp_path):
    layout = db.Layout()
    layout.read(str(gds_folder / "bijou_inv_1.gds"))
    layout.cell("bijou_inv_1").shapes(layout.layer(*template.kit.layer("Metal1.text"))).insert(
        db.Text("Z", db.Trans(700, 1100)))
    gds = tmp_path / "bijou_inv_1.gds"
    layout.write(str(gds))

    with pytest.raises(AntennaError, match="label Z of cell bijou_inv_1 is on no Metal1"):
        measure(gds, "bijou_inv_1", template)


@pytest.mark.parametrize("area, text", [(273650, "0.2737"), (1210000, "1.21"), (204000, "0.204"), (49, "0")])
def test_rounding(area, text):
    assert um2(area) == text
