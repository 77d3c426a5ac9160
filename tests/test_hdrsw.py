import re
import shutil
import subprocess

import klayout.db as db
import pytest

import bijou.cells
from bijou import ROOT
from bijou.cells import LENGTH, NMOS, PMOS, cell, size_table
from bijou.characterise import liberty, spice
from bijou.characterise.cells import Result, characterise_switch
from bijou.characterise.conditions import SLEWS_NS, corner, ramp_ns
from bijou.gds import BuildError, build
from bijou.schematic import cdl

NAME = "bijou_hdrsw_8"
HALF = "bijou_hdrsw_4"
HEADERS = (NAME, HALF)


def region(layout, top, template, name):
    return db.Region(top.begin_shapes_rec(layout.layer(*template.kit.layer(name)))).merged()


@pytest.fixture(scope="module", params=HEADERS)
def drawn(gds_folder, request):
    layout = db.Layout()
    layout.read(str(gds_folder / f"{request.param}.gds"))
    return layout, layout.cell(request.param)


def gates(layout, top, template):
    """(PMOS, NMOS) gate boxes: GatPoly over Activ, inside and outside the NWell."""
    channel = region(layout, top, template, "Activ.drawing") & region(layout, top, template, "GatPoly.drawing")
    nwell = region(layout, top, template, "NWell.drawing")
    return ([polygon.bbox() for polygon in channel.inside(nwell).each()],
            [polygon.bbox() for polygon in channel.outside(nwell).each()])


# the cell table

def test_table_holds_eight_fingers_of_14um_and_a_long_pull_down():
    entry = cell(NAME)
    pmos = [device for device in entry.devices if device[5] == PMOS]
    nmos = [device for device in entry.devices if device[5] == NMOS]
    assert len(pmos) == 8 and sum(device[6] for device in pmos) >= 14000
    assert all(device[1:5] == ("VDDV", "SLEEP", "VDD", "VDD") for device in pmos)
    assert [device[1:5] for device in nmos] == [("VDDV", "SLEEP", "VSS", "VSS")]
    assert (nmos[0][6], entry.lengths[nmos[0][0]]) == (size_table()[NAME]["wn"], size_table()[NAME]["ln"])
    assert entry.ports == ["SLEEP", "VDD", "VDDV", "VSS"]
    assert (entry.switch, entry.switched) == ("SLEEP", "VDDV")


def test_half_header_holds_four_fingers_of_7um_and_the_same_pull_down():
    entry, full = cell(HALF), cell(NAME)
    pmos = [device for device in entry.devices if device[5] == PMOS]
    assert entry.parameters == {"drive": 4}
    assert len(pmos) == 4 and sum(device[6] for device in pmos) == 7000
    assert all(device[1:5] == ("VDDV", "SLEEP", "VDD", "VDD") for device in pmos)
    assert [device for device in entry.devices if device[5] == NMOS] == [device for device in full.devices if device[5] == NMOS]
    assert entry.lengths == full.lengths == {"MN": 1000}
    assert entry.ports == full.ports and (entry.switch, entry.switched) == ("SLEEP", "VDDV")


def test_half_header_takes_ten_sites(template):
    assert cell(HALF).sites == size_table()[HALF]["sites"] == 10
    layout, top = build(cell(HALF))
    assert region(layout, top, template, "prBoundary.boundary").bbox().width() == 10 * template.site_width


def test_schematic_gives_the_pull_down_its_own_length():
    lines = [line.split() for line in cdl(cell(NAME)).splitlines() if line.startswith("M")]
    lengths = {words[0]: words[7] for words in lines}
    assert lengths["MN"] == f"l={size_table()[NAME]['ln'] / 1000:g}u"
    assert {value for key, value in lengths.items() if key != "MN"} == {f"l={LENGTH / 1000:g}u"}


# the layout

def test_layout_devices_match_the_table(drawn, template):
    layout, top = drawn
    pmos, nmos = gates(layout, top, template)
    size = size_table()[top.name]
    assert sorted((box.width(), box.height()) for box in pmos) == [(LENGTH, size["wp"])] * size["fingers"]
    assert [(box.width(), box.height()) for box in nmos] == [(size["ln"], size["wn"])]


def test_fingers_pass_the_gate_column_only_where_the_well_drops(drawn, template, rules):
    layout, top = drawn
    pmos, _ = gates(layout, top, template)
    assert min(box.height() for box in pmos) > template.wp_max
    width = top.bbox().width()
    nwell = region(layout, top, template, "NWell.drawing")
    side = max(rules["NW_d"] - template.nmos_side, -(-rules["NW_b"] // 2))
    below = db.Region(db.Box(-template.well_side_overhang, 0, width + template.well_side_overhang, template.nwell_edge))
    dropped = nwell & below
    assert not dropped.is_empty()
    # within `side` of either side the NWell stays at the template's edge
    for strip in (db.Box(-template.well_side_overhang, 0, side, template.nwell_edge),
                  db.Box(width - side, 0, width + template.well_side_overhang, template.nwell_edge)):
        assert (dropped & db.Region(strip)).is_empty()
    for box in pmos:
        assert db.Region(box.enlarged(rules["NW_c"], rules["NW_c"])).inside(nwell).count() == 1


def test_vdd_is_a_metal2_spine_and_never_on_a_rail(drawn, template, rules):
    layout, top = drawn
    spine = region(layout, top, template, "Metal2.pin")
    assert spine.count() == 1
    box = spine.bbox()
    assert (box.center().x - template.site_width // 2) % template.site_width == 0
    assert box.bottom == -(-rules["Mn_b"] // 2) and box.top == template.height - box.bottom
    labels = {shape.text.string for shape in top.shapes(layout.layer(*template.kit.layer("Metal2.text"))).each()}
    assert labels == {"VDD"}
    metal1 = {shape.text.string for shape in top.shapes(layout.layer(*template.kit.layer("Metal1.text"))).each()}
    assert metal1 == {"SLEEP", "VDDV", "VSS"}


def test_header_has_its_own_ties(drawn, template):
    layout, top = drawn
    activ = region(layout, top, template, "Activ.drawing")
    nwell = region(layout, top, template, "NWell.drawing")
    psd = region(layout, top, template, "pSD.drawing")
    contacts = region(layout, top, template, "Cont.drawing")
    gate = region(layout, top, template, "GatPoly.drawing")
    ntap = (activ & nwell) - psd
    ptap = ((activ & psd) - nwell) - gate
    assert ntap.count() == 1 and not contacts.interacting(ntap).is_empty()
    assert ptap.count() == 1 and not contacts.interacting(ptap).is_empty()


@pytest.mark.parametrize("name", HEADERS)
def test_a_finger_too_tall_for_the_pull_down_is_refused(monkeypatch, name):
    size = dict(size_table()[name])
    size["wp"] += 200
    monkeypatch.setitem(bijou.cells.size_table(), name, size)
    with pytest.raises(BuildError, match="pull-down is too close to the lowered NWell"):
        build(cell(name))


@pytest.mark.parametrize("name, fewer", [(NAME, 13), (HALF, 9)])
def test_fingers_that_do_not_fit_the_sites_are_refused(monkeypatch, name, fewer):
    size = dict(size_table()[name])
    size["sites"] = fewer
    monkeypatch.setitem(bijou.cells.size_table(), name, size)
    with pytest.raises(BuildError, match=f"more than {fewer} sites"):
        build(cell(name))


# views

@pytest.mark.parametrize("name", HEADERS)
def test_lef_spine_is_the_only_vdd_pin_and_does_not_abut(name):
    text = cell(name).view("lef").read_text()
    pin = re.search(r"^\s*PIN VDD\s*$(.*?)^\s*END VDD\s*$", text, re.S | re.M).group(1)
    assert re.findall(r"LAYER (\S+) ;", pin) == ["Metal2"]
    assert "USE POWER" in pin and "ABUTMENT" not in pin
    for net, use in (("VDDV", "POWER"), ("VSS", "GROUND")):
        other = re.search(rf"^\s*PIN {net}\s*$(.*?)^\s*END {net}\s*$", text, re.S | re.M).group(1)
        assert f"USE {use}" in other and "SHAPE ABUTMENT" in other


def switch_text(result):
    return "\n".join(liberty.switch_cell(cell(NAME), 22.5792, result))


def test_liberty_declares_a_coarse_grain_switch():
    result = Result(NAME, corner("typ_1p20V_25C"))
    result.capacitance = {"SLEEP": (0.018, 0.017)}
    result.leakage = [((("SLEEP", 0),), 300.0), ((("SLEEP", 1),), 900.0)]
    text = switch_text(result)
    assert "switch_cell_type : coarse_grain;" in text
    vddv = re.search(r"pg_pin \(VDDV\) \{(.*?)\}", text, re.S).group(1)
    assert "pg_type : internal_power;" in vddv and 'switch_function : "SLEEP";' in vddv and 'pg_function : "VDD";' in vddv
    sleep = re.search(r"pin \(SLEEP\) \{(.*?)\}", text, re.S).group(1)
    assert "switch_pin : true;" in sleep and "capacitance : 0.0175;" in sleep
    assert "cell_leakage_power : 600;" in text


@pytest.mark.parametrize("name", HEADERS)
@pytest.mark.parametrize("corner_name", ["typ_1p20V_25C", "slow_1p08V_125C"])
def test_committed_liberty_declares_each_header_a_switch_kept_from_the_flow(name, corner_name):
    text = (ROOT / "lib" / f"bijou_{corner_name}.lib").read_text()
    body = re.search(rf"^  cell \({name}\) \{{$(.*?)^  \}}$", text, re.S | re.M).group(1)
    for line in ("dont_touch : true;", "dont_use : true;", "switch_cell_type : coarse_grain;",
                 'switch_function : "SLEEP";', 'pg_function : "VDD";', "switch_pin : true;"):
        assert line in body, f"{name} at {corner_name} lacks {line}"
    assert f"area : {cell(name).sites * 0.48 * 3.36:g};" in body


def test_library_maps_the_switched_supply_only_with_a_switch():
    typical = corner("typ_1p20V_25C")
    result = Result(NAME, typical)
    result.capacitance = {"SLEEP": (0.018, 0.017)}
    result.leakage = [((("SLEEP", 0),), 300.0), ((("SLEEP", 1),), 900.0)]
    text = liberty.library("test", typical, [(cell(NAME), 22.5792, result), (cell("bijou_tap"), 3.2256, None)])
    assert "voltage_map (VDDV, 1.2);" in text
    assert "switch_cell_type" in text
    alone = liberty.library("test", typical, [(cell("bijou_tap"), 3.2256, None)])
    assert "VDDV" not in alone


def test_fault_patch_takes_away_exactly_the_pmos_gate_contacts(tmp_path):
    patch = ROOT / "tests" / "faults" / "hdrsw_no_gate_contact.patch"
    assert "deliberate test bug" in patch.read_text().splitlines()[0].lower()
    (tmp_path / "cells" / "hdrsw").mkdir(parents=True)
    shutil.copy(ROOT / "cells" / "hdrsw" / "hdrsw.py", tmp_path / "cells" / "hdrsw" / "hdrsw.py")
    result = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    before = (ROOT / "cells" / "hdrsw" / "hdrsw.py").read_text().splitlines()
    after = (tmp_path / "cells" / "hdrsw" / "hdrsw.py").read_text().splitlines()
    assert [line for line in before if line not in after] == ["        self.gate_contacts(drawing, columns[1:-1], sleep)"]


# characterisation of the switch
def sleep_wiring_ff(netlist):
    """Wiring capacitance on SLEEP in the extracted netlist, in fF."""
    total = 0.0
    for line in netlist.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("Cw") and "SLEEP" in words[1:3]:
            total += float(words[3]) * 1e15
    return total


@pytest.mark.parametrize("name", HEADERS)
def test_sleep_capacitance_against_the_lone_devices(extracted, tmp_path, name):
    typical = corner("typ_1p20V_25C")
    netlist = extracted / f"{name}.spice"
    result = characterise_switch(cell(name), netlist, typical, tmp_path / "header")
    rise, fall = (value * 1000 for value in result.capacitance["SLEEP"])

    # the same devices from the cell table, without wiring, in a second deck
    entry = cell(name)
    devices = [f"x{name.lower()} {drain.lower()} sleep {source.lower()} {body.lower()} {model} w={width}n "
               f"l={entry.lengths.get(name, LENGTH)}n ng=1 pre_layout=0"
               for name, drain, gate, source, body, model, width in entry.devices]
    vdd, ramp = typical.vdd, ramp_ns(SLEWS_NS[0])
    deck = "\n".join(["lone devices", *spice.models(typical), "vvdd vdd 0 {vdd}", "vvss vss 0 0", "vvddv vddv 0 {vdd}",
                      *devices, f"vin sleep 0 pwl(0 0 0.1n 0 {0.1 + ramp}n {vdd} 2n {vdd} {2 + ramp}n 0)",
                      ".control", "tran 0.0001n 4n 0 0.001n", "meas tran q1 integ i(vin) from=0.1n to=2n",
                      "meas tran q2 integ i(vin) from=2n to=4n", "echo charge $&q1 $&q2", ".endc", ".end", ""])
    output = spice.run(deck, tmp_path / "lone", "lone")
    q1, q2 = (float(word) for word in next(line for line in output.splitlines() if line.startswith("charge")).split()[1:])
    lone = (-q1 / vdd * 1e15, q2 / vdd * 1e15)
    wiring = sleep_wiring_ff(netlist)
    for measured, bare in zip((rise, fall), lone):
        assert bare <= measured <= (bare + wiring) * 1.05


@pytest.mark.parametrize("name", HEADERS)
def test_switch_leakage_states_and_liberty_entry(extracted, tmp_path, name):
    typical = corner("typ_1p20V_25C")
    result = characterise_switch(cell(name), extracted / f"{name}.spice", typical, tmp_path / "header")
    states = [state for state, _ in result.leakage]
    assert states == [(("SLEEP", 0),), (("SLEEP", 1),)]
    assert all(power > 0 for _, power in result.leakage)
    text = "\n".join(liberty.switch_cell(cell(name), 22.5792, result))
    assert 'when : "!SLEEP";' in text and 'when : "SLEEP";' in text


def test_switch_characterisation_refuses_a_logic_cell_or_a_missing_netlist(extracted, tmp_path):
    typical = corner("typ_1p20V_25C")
    with pytest.raises(spice.SpiceError, match="not a power switch"):
        characterise_switch(cell("bijou_inv_1"), extracted / "bijou_inv_1.spice", typical, tmp_path)
    with pytest.raises(spice.SpiceError, match="is missing"):
        characterise_switch(cell(NAME), tmp_path / "none.spice", typical, tmp_path)


def test_switch_characterisation_without_its_charge_fails(extracted, tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", lambda deck, folder, name: "no figures here\n")
    with pytest.raises(spice.SpiceError, match="no charge of both edges"):
        characterise_switch(cell(NAME), extracted / f"{NAME}.spice", corner("typ_1p20V_25C"), tmp_path)
