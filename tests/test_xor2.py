import klayout.db as db
import pytest

from bijou import kit_compare
from bijou.cells import NMOS, PMOS, cell, size_table
from bijou.characterise import liberty, logic, spice
from bijou.characterise.conditions import SLEWS_NS, corner, loads_for
from bijou.gds import BuildError, write
from conftest import size_variant

NAME = "bijou_xor2_1"
TWIN = "sg13g2_xor2_1"
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")
# how far from its rail a settled output may stay, as a share of the supply
SWING = 0.1


# arcs of the function

def test_both_arcs_are_non_unate_with_a_part_for_each_side():
    entry = cell(NAME)
    arcs = {arc.input: arc for arc in logic.arcs(entry.inputs, entry.outputs, entry.logic)}
    assert set(arcs) == {"A", "B"}
    for pin, other in (("A", "B"), ("B", "A")):
        arc = arcs[pin]
        assert arc.sense == "non_unate"
        assert dict(zip(arc.sides, arc.senses)) == {((other, 0),): "positive_unate", ((other, 1),): "negative_unate"}
        assert [(part.sense, liberty.condition(part.sides[0])) for part in arc.parts()] == [
            ("positive_unate", f"!{other}"), ("negative_unate", other)]


def test_kit_arcs_match_ours_through_the_pin_map(extracted):
    found = kit_compare.pair(NAME, extracted / f"{NAME}.spice", extracted)
    assert found.twin == TWIN
    assert found.kit.inputs == ("A", "B") and found.kit.outputs == ("X",)
    renamed = kit_compare.renamed(found.kit, found.ours, kit_compare.PIN_MAPS[TWIN])
    assert {(arc.input, arc.output, arc.sense) for arc in renamed} == {("A", "Y", "non_unate"), ("B", "Y", "non_unate")}


# the cell table

def test_devices():
    found = {name: (drain, gate, source, model, width) for name, drain, gate, source, body, model, width
             in cell(NAME).devices}
    inverter = size_table()["bijou_inv_1"]
    assert found == {
        "MNA": ("A_bar", "A", "VSS", NMOS, 740), "MPA": ("A_bar", "A", "VDD", PMOS, 1100),
        "MNB": ("B_bar", "B", "VSS", NMOS, 740), "MPB": ("B_bar", "B", "VDD", PMOS, 1100),
        "MNT": ("xnor", "A_bar", "B_bar", NMOS, 740), "MPT": ("xnor", "A", "B_bar", PMOS, 850),
        "MNC": ("xnor", "A", "stack_n", NMOS, 740), "MNS": ("stack_n", "B_bar", "VSS", NMOS, 740),
        "MPC": ("xnor", "A_bar", "stack_p", PMOS, 850), "MPS": ("stack_p", "B_bar", "VDD", PMOS, 850),
        "MNY": ("Y", "xnor", "VSS", NMOS, inverter["wn"]), "MPY": ("Y", "xnor", "VDD", PMOS, inverter["wp"]),
    }
    for name, drain, gate, source, body, model, width in cell(NAME).devices:
        assert body == ("VSS" if model == NMOS else "VDD"), name


def test_every_input_reaches_only_gates():
    entry = cell(NAME)
    for name, drain, gate, source, body, model, width in entry.devices:
        assert drain not in entry.inputs and source not in entry.inputs, name
    assert {gate for _, _, gate, *_ in entry.devices} >= set(entry.inputs)


def levels(entry, state):
    """Every net of the cell at one input state, by switch-level evaluation of the cell table."""
    known = {"VDD": 1, "VSS": 0, **dict(zip(entry.inputs, state))}
    for _ in range(len(entry.devices)):
        for name, drain, gate, source, body, model, width in entry.devices:
            on = known.get(gate) == (1 if model == NMOS else 0)
            if on:
                for one, other in ((drain, source), (source, drain)):
                    if one in known and other not in known:
                        known[other] = known[one]
    return known


@pytest.mark.parametrize("state", [(0, 0), (0, 1), (1, 0), (1, 1)])
def test_table_computes_the_exclusive_or(state):
    found = levels(cell(NAME), state)
    assert found["Y"] == state[0] ^ state[1]
    assert found["xnor"] == 1 - found["Y"]


def test_drawn_devices_have_their_table_widths(template, gds_folder):
    layout = db.Layout()
    layout.read(str(gds_folder / f"{NAME}.gds"))
    top = layout.cell(NAME)
    region = lambda name: db.Region(top.begin_shapes_rec(layout.layer(*template.kit.layer(name))))
    crossings = region("Activ.drawing") & region("GatPoly.drawing")
    nwell = region("NWell.drawing")
    nmos = [polygon.bbox() for polygon in crossings.outside(nwell).each()]
    pmos = [polygon.bbox() for polygon in crossings.inside(nwell).each()]
    table = {model: sorted(width for *_, kind, width in cell(NAME).devices if kind == model) for model in (NMOS, PMOS)}
    assert sorted(box.height() for box in nmos) == table[NMOS]
    assert sorted(box.height() for box in pmos) == table[PMOS]
    assert {box.width() for box in nmos + pmos} == {template.gate_length}


def test_drawn_width_is_the_table_sites(template, gds_folder):
    layout = db.Layout()
    layout.read(str(gds_folder / f"{NAME}.gds"))
    top = layout.cell(NAME)
    boundary = db.Region(top.begin_shapes_rec(layout.layer(*template.kit.layer("prBoundary.boundary"))))
    assert size_table()[NAME]["sites"] == 9
    assert boundary.bbox() == db.Box(0, 0, 9 * template.site_width, template.height)
    assert cell(NAME).sites == size_table()[NAME]["sites"]


def test_pin_labels_lie_on_site_centres(template, gds_folder):
    layout = db.Layout()
    layout.read(str(gds_folder / f"{NAME}.gds"))
    top = layout.cell(NAME)
    texts = {}
    for shape in top.shapes(layout.layer(*template.kit.layer("Metal1.text"))).each():
        if shape.is_text():
            texts[shape.text.string] = shape.text.trans.disp
    centres = template.site_centres(9)
    for pin in ("A", "B", "Y"):
        assert texts[pin].x in centres, pin
        assert template.tracks[2] <= texts[pin].y <= template.tracks[3], pin


def variant(monkeypatch, drive, **changes):
    return size_variant(monkeypatch, NAME, drive, **changes)


def test_layout_refuses_one_site_less(monkeypatch, tmp_path):
    entry = variant(monkeypatch, 2, sites=size_table()[NAME]["sites"] - 1)
    with pytest.raises(BuildError, match="bijou_xor2_2: .*do not fit"):
        write(entry, tmp_path)
    assert not (tmp_path / "bijou_xor2_2.gds").exists()


def test_layout_refuses_unequal_nmos(monkeypatch, tmp_path):
    wn, wp = size_table()[NAME]["pass"]
    entry = variant(monkeypatch, 3, **{"pass": (wn - 10, wp)})
    with pytest.raises(BuildError, match="bijou_xor2_3: the NMOS are drawn at one width"):
        write(entry, tmp_path)


def test_layout_refuses_select_pair_too_wide_for_the_crossed_selects(monkeypatch, tmp_path):
    wn, wp = size_table()[NAME]["pass"]
    entry = variant(monkeypatch, 4, **{"pass": (wn, wp + 10), "clocked": (wn, wp + 10)})
    with pytest.raises(BuildError, match="no room between the select diffusions"):
        write(entry, tmp_path)


def test_layout_refuses_a_clocked_pmos_unlike_the_pass_pmos(monkeypatch, tmp_path):
    wn, wp = size_table()[NAME]["clocked"]
    entry = variant(monkeypatch, 5, clocked=(wn, wp - 50))
    with pytest.raises(BuildError, match="share one PMOS width"):
        write(entry, tmp_path)


# full swing of the extracted cell: every input state at the largest load of its table, both corners

@pytest.mark.parametrize("name", CORNERS)
def test_full_swing_at_the_largest_load(extracted, tmp_path, name):
    entry = cell(NAME)
    where = corner(name)
    load = loads_for(entry.drive)[-1]
    states = set()
    for arc in logic.arcs(entry.inputs, entry.outputs, entry.logic):
        for part in arc.parts():
            for side in part.sides:
                label = f"{arc.input}_{'_'.join(f'{pin}{level}' for pin, level in side)}"
                deck = spice.arc_deck(NAME, extracted / f"{NAME}.spice", where, part, side, (load,), (SLEWS_NS[0],))
                output = spice.run(deck, tmp_path / label, label)
                figures = spice.parse_points(output, where.vdd, label, (SLEWS_NS[0],), (load,))[0, 0]
                # window 1 is the input's rise and window 2 its fall; each level is read at the end of its window
                after_rise, after_fall = figures[8], figures[9]
                high, low = (after_rise, after_fall) if part.sense == "positive_unate" else (after_fall, after_rise)
                assert high >= (1 - SWING) * where.vdd, f"{label}: high Y {high:.4f} V"
                assert low <= SWING * where.vdd, f"{label}: low Y {low:.4f} V"
                others = dict(side)
                states |= {tuple(sorted({**others, arc.input: level}.items())) for level in (0, 1)}
    assert len(states) == 4


# the drive bench on arcs that move the output both ways

def test_drive_bench_simulates_each_side_state_with_its_own_sense(extracted, tmp_path, monkeypatch):
    found = kit_compare.pair(NAME, extracted / f"{NAME}.spice", extracted)
    decks = []

    def deck(cell, netlist, where, arc, side, loads, slews, header=None, switch=None):
        decks.append((cell, arc.input, arc.sense, side))
        return arc.sense

    # d1 answers the input's rise and d2 its fall, each 1 ns more at the far load on a positive side
    # and 2 ns more on a negative one
    def points(output, vdd, where, slews, loads):
        step = 1e-9 if output == "positive_unate" else 2e-9
        return {(0, 0): [0.0, 0.0], (0, 1): [step, 3 * step]}

    monkeypatch.setattr(spice, "arc_deck", deck)
    monkeypatch.setattr(spice, "run", lambda text, folder, name: text)
    monkeypatch.setattr(spice, "parse_points", points)
    results = dict(kit_compare.simulate(found.ours, found.our_arcs, corner("typ_1p20V_25C"), found.loads, tmp_path))
    span = found.loads[1] - found.loads[0]
    assert sorted(decks) == sorted([(NAME, "A", "positive_unate", (("B", 0),)), (NAME, "A", "negative_unate", (("B", 1),)),
                                    (NAME, "B", "positive_unate", (("A", 0),)), (NAME, "B", "negative_unate", (("A", 1),))])
    assert results["A->Y when B=0"] == pytest.approx({"rise": 1 / span, "fall": 3 / span})
    assert results["A->Y when B=1"] == pytest.approx({"fall": 2 / span, "rise": 6 / span})
    worst = kit_compare.simulated_worst(list(results.items()), NAME)
    assert worst["rise"].resistance == pytest.approx(6 / span) and worst["fall"].resistance == pytest.approx(3 / span)
