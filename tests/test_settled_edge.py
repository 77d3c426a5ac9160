import pytest

from bijou import ROOT
from bijou.characterise import spice
from bijou.characterise.conditions import corner
from bijou.kit_compare import library_arcs, library_cell, read_library
from conftest import hand_deck, kit_models

NAME = "bijou_aoai211_1"
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")
SLEW_NS, LOAD_PF = 0.0186, 0.001


def settled_rise(folder, netlist, where):
    """20 to 80% rise of Y when A falls once from a settled high, with B low and C, D high, in ns.

    The deck is written apart from the characteriser's: A is high through the operating point, so
    the node between MPB and the MPC/MPD pair starts where leakage leaves it.
    """
    vdd = where.vdd
    start, ramp, stop = 0.5, SLEW_NS / 0.6, 6.0
    nodes = [port.lower() for port in spice.ports(netlist, NAME)]
    deck = [f"{NAME} A falling from a settled state at {where.name}",
            f".lib {kit_models()} mos_{where.process}", f".temp {where.temp:g}",
            f".include {netlist}", f"xdut {' '.join(nodes)} {NAME}",
            f"vsupply vdd 0 {vdd}", "vground vss 0 0",
            f"va a 0 pwl(0 {vdd} {start}n {vdd} {start + ramp:.6g}n 0)", "vb b 0 0", f"vc c 0 {vdd}", f"vd d 0 {vdd}",
            f"cload y 0 {LOAD_PF}p",
            ".control", "set num_threads=1", f"tran 0.1p {stop}n 0 0.2p",
            f"meas tran rise trig v(y) val={0.2 * vdd:g} rise=1 targ v(y) val={0.8 * vdd:g} rise=1",
            f"meas tran final find v(y) at={stop - 0.01}n",
            "echo result $&rise $&final", "quit", ".endc", ".end", ""]
    rise, final = hand_deck(folder, deck, 2)
    assert final > 0.99 * vdd, f"Y at {final} V, not settled high"
    return rise * 1e9


# The committed table's corner entry must be the edge as a sleeping chip gives it, from inputs
# held long enough to settle, within 5% or 2 ps.
@pytest.mark.parametrize("name", CORNERS)
def test_rise_transition_from_a_settled_state(extracted, tmp_path, name):
    where = corner(name)
    simulated = settled_rise(tmp_path / name, extracted / f"{NAME}.spice", where)
    path = ROOT / "lib" / f"bijou_{name}.lib"
    arcs = library_arcs(library_cell(read_library(path), NAME, path), path, ("rise_transition",))
    (arc,) = [arc for arc in arcs if arc.pin == "A"]
    table = arc.tables["rise_transition"].point(SLEW_NS, LOAD_PF)
    allowed = max(0.05 * table, 0.002)
    assert abs(table - simulated) <= allowed, f"table {table * 1e3:.2f} ps, settled {simulated * 1e3:.2f} ps"
