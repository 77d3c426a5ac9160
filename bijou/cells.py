"""The cell table: every cell of the library, its ports, function and device sizes.

The table and the sizes depend on the kit's template, so they are built when first used.
"""

from dataclasses import dataclass, field
from fractions import Fraction
from functools import cache

from bijou import ROOT
from bijou.sizing import parse, size, size_in_columns, to_width
from bijou.template import default

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
LENGTH = 130  # nm


@dataclass(frozen=True)
class Cell:
    name: str
    function: str          # folder under cells/ and PCell name after the prefix
    parameters: dict
    sites: int
    inputs: tuple = ()
    outputs: tuple = ()
    supplies: tuple = ("VDD", "VSS")
    logic: dict = field(default_factory=dict)       # output: Verilog expression
    devices: tuple = ()    # (name, drain, gate, source, body, model, width in nm)
    description: str = ""
    lengths: dict = field(default_factory=dict)     # device name: length in nm, where not LENGTH
    switch: str = ""       # of a power switch: its input, which turns its switched supply off when high
    switched: str = ""     # of a power switch: its switched supply, fed from the first of supplies

    @property
    def pcell(self):
        return f"bijou_{self.function}"

    @property
    def drive(self):
        return self.parameters.get("drive", 1)

    @property
    def folder(self):
        return ROOT / "cells" / self.function

    @property
    def ports(self):
        return list(self.inputs) + list(self.outputs) + list(self.supplies)

    def view(self, suffix):
        return self.folder / f"{self.name}.{suffix}"


# The reference inverter keeps the kit inverter's NMOS. Its PMOS follows from the saturation
# current ratio measured by benches/n_p.sp, taken as the geometric mean of the typical (1.895)
# and the slow corner (1.787) to three digits, so that both corners lie within 3% of it.
REFERENCE_NMOS = 740
SATURATION_RATIO = Fraction("1.84")


def reference_sizes():
    """W/L of the reference inverter's pull-down (n) and pull-up (p)."""
    n = Fraction(REFERENCE_NMOS, LENGTH)
    return n, SATURATION_RATIO * n


def network_widths(pull_down, pull_up):
    """Widths in nm of every device of a gate, each network sized by its worst path."""
    n, p = reference_sizes()
    widths = {name: to_width(value, LENGTH) for name, value in size(parse(pull_down, "N"), n).items()}
    widths.update({name: to_width(value, LENGTH) for name, value in size(parse(pull_up, "P"), p).items()})
    return widths


INVERTER = network_widths("A", "A")
NAND2 = network_widths("A B", "A + B")
NOR2 = network_widths("A + B", "A B")


# One finger holds at most the template's widest device, and two fingers of a series device do
# not fit four sites, so a device that the worst-path method makes wider is drawn one finger wide.
def finger_widths():
    """(NMOS, PMOS) widths in nm of the widest finger."""
    template = default()
    return template.wn_max, template.wp_max


# The header of a gated row counts as one more PMOS in series with every pull-up path, of the W/L
# whose linear on-resistance is the header's. HEADER_OHM is the header's on-resistance at the
# typical corner. Until the header bench measures bijou_hdrsw_8, it is the linear on-resistance of
# a 1 um PMOS (benches/n_p.sp, 1973.9 ohm at L = 0.13 um) scaled to a 14 um header.
PMOS_LINEAR_OHM = Fraction("1973.9")
HEADER_OHM = PMOS_LINEAR_OHM / 14
HEADER_LOADS = 1


def header():
    """(W/L, loads) of the header, as size() takes it."""
    return PMOS_LINEAR_OHM * Fraction(1000, LENGTH) / HEADER_OHM, HEADER_LOADS


def gated_widths(pull_down, pull_up):
    """Widths in nm of a gate behind the header: the pull-down as network_widths() gives it, and the
    pull-up sized with the header in series, in the fewest gate columns beside the pull-down's."""
    n, p = reference_sizes()
    finger_nmos, finger_pmos = finger_widths()
    widths = {name: to_width(value, LENGTH) for name, value in size(parse(pull_down, "N"), n).items()}
    pull_up = parse(pull_up, "P")
    floor = {"P" + name[1:]: split(width, finger_nmos)[0] for name, width in widths.items()
             if "P" + name[1:] in pull_up.names()}
    sizes, _ = size_in_columns(pull_up, p, Fraction(finger_pmos, LENGTH), header(), floor)
    widths.update({name: to_width(value, LENGTH) for name, value in sizes.items()})
    return widths


def split(width, column, grid=None):
    """(fingers, finger width) of a device of `width` nm on gate columns that hold `column` nm.

    A device wider than the column is split into equal fingers, each rounded up to the grid.
    """
    grid = default().grid if grid is None else grid
    for what, value in (("device width", width), ("column", column), ("grid", grid)):
        if isinstance(value, bool) or not isinstance(value, int) or value <= 0:
            raise ValueError(f"{what} must be a positive whole number of nm, not {value!r}")
    count = -(-width // column)
    return count, -(-width // (count * grid)) * grid


def gate_columns(counts):
    """Gate columns of a cell whose every column carries one input across both diffusions.

    `counts` gives the fingers of each device, named N or P and then the input.
    """
    larger = {}
    for name, count in counts.items():
        if not isinstance(name, str) or len(name) < 2 or name[0] not in "NP":
            raise ValueError(f"device {name!r} is not named N or P and then its input")
        if isinstance(count, bool) or not isinstance(count, int) or count <= 0:
            raise ValueError(f"device {name} has {count!r} fingers")
        larger[name[1:]] = max(larger.get(name[1:], 0), count)
    return sum(larger.values())


def fingered(widths):
    """Sizes of a cell drawn in fingers: the method's widths, each device's fingers and their width,
    and the gate columns."""
    finger_nmos, finger_pmos = finger_widths()
    splits = {name: split(width, finger_nmos if name.startswith("N") else finger_pmos)
              for name, width in widths.items()}
    counts = {name: count for name, (count, _) in splits.items()}
    return {"method": dict(widths), "fingers": counts,
            "finger": {name: finger for name, (_, finger) in splits.items()}, "columns": gate_columns(counts)}


# The diode-connected device of a tie cell only sinks the leakage of the output device's gate,
# so it is the narrowest Activ that holds a contact.
DIODE = 300


@cache
def aoai211_widths():
    """Widths in nm of bijou_aoai211_1 by the method, behind the header."""
    return gated_widths("A (B + C D)", "A + B (C + D)")


# The header's eight PMOS fingers make 14 um, below which its on-resistance passes 250 ohm at the
# slow corner. They are taller than a gate column holds, under an NWell lowered away from the cell
# sides. The pull-down is long, so that it leaks little while the row is on and passes at most
# about 13 uA while both devices conduct at a SLEEP edge. It still collapses VDDV in 22 ns at the
# slow corner (doc/header.rst). bijou_hdrsw_4 has four of the same fingers and the same pull-down,
# for a block whose sleep current sets its header count.
HEADER_FINGER = 1750
PULL_DOWN = (300, 1000)  # W, L

# The mux drives through the output inverter of bijou_inv_1. The rest is set by the layout: the
# pass gates and data inverters carry Metal1 lanes under or over their drain contacts, which asks
# at least 730 nm of either diffusion, and the two pass gates leave 1230 nm between their
# diffusions for the crossed select gates, so NMOS and PMOS add up to at most 1590 nm. The data
# and select inverters keep 1100 nm of PMOS so that their gate contacts fit under the pins.
MUX2_SIZES = {
    "output": (INVERTER["NA"], INVERTER["PA"]),
    "data": (INVERTER["NA"], 1100),
    "select": (INVERTER["NA"], 1100),
    "pass": (INVERTER["NA"], 850),
}

# The xor drives through the same output inverter. Its second branch is a clocked inverter of
# B_bar, the mux's D1 inverter and second pass gate with their common node folded into two series
# stacks, which takes a contacted node and its Metal1 out of the middle of the cell. The clocked
# inverter and the pass gate take the mux's pass gate PMOS, because the A_bar gate contact of the
# clocked inverter sits under its own PMOS and the B_bar stack beside it. The A and B inverters
# take the mux's select and data widths.
XOR2_SIZES = {
    "output": (INVERTER["NA"], INVERTER["PA"]),
    "select": (INVERTER["NA"], 1100),
    "data": (INVERTER["NA"], 1100),
    "clocked": (INVERTER["NA"], 850),
    "pass": (INVERTER["NA"], 850),
}

# device widths in nm of one finger, fingers, and the width in sites
# bijou_nand2_1: series NMOS 1480 by the method, drawn 770; PMOS 1365, drawn 1365
# bijou_nor2_1: NMOS 740, drawn 740; series PMOS 2725 by the method, drawn 1430
# bijou_aoai211_1, behind the header: NMOS A, C, D 2220 by the method, each drawn as 3 fingers of
#   740, and B 1110 as 2 of 555; PMOS A 1510 as 2 fingers of 755, B 2860 as 2 of 1430, and C, D
#   3195 as 3 of 1065; 11 gate columns on 14 sites
# bijou_mux2_1: (NMOS, PMOS) of each stage, see MUX2_SIZES
# bijou_xor2_1: (NMOS, PMOS) of each stage, see XOR2_SIZES
@cache
def size_table():
    """{name: device sizes} of each cell that has devices."""
    finger_nmos, finger_pmos = finger_widths()
    return {
        "bijou_inv_1": {"wn": INVERTER["NA"], "wp": INVERTER["PA"], "fingers": 1, "sites": 3},
        "bijou_inv_4": {"wn": INVERTER["NA"], "wp": INVERTER["PA"], "fingers": 4, "sites": 6},
        "bijou_buf_2": {"wn_input": INVERTER["NA"], "wp_input": INVERTER["PA"],
                        "wn": INVERTER["NA"], "wp": INVERTER["PA"], "fingers": 2, "sites": 5},
        "bijou_nand2_1": {"wn": min(NAND2["NA"], finger_nmos), "wp": min(NAND2["PA"], finger_pmos), "sites": 4},
        "bijou_nor2_1": {"wn": min(NOR2["NA"], finger_nmos), "wp": min(NOR2["PA"], finger_pmos), "sites": 4},
        "bijou_tiehi": {"wn": DIODE, "wp": INVERTER["PA"], "sites": 3},
        "bijou_tielo": {"wn": INVERTER["NA"], "wp": DIODE, "sites": 3},
        "bijou_aoai211_1": {**fingered(aoai211_widths()), "sites": 14},
        "bijou_hdrsw_4": {"wp": HEADER_FINGER, "fingers": 4, "wn": PULL_DOWN[0], "ln": PULL_DOWN[1], "sites": 10},
        "bijou_hdrsw_8": {"wp": HEADER_FINGER, "fingers": 8, "wn": PULL_DOWN[0], "ln": PULL_DOWN[1], "sites": 14},
        "bijou_mux2_1": {**MUX2_SIZES, "sites": 10},
        "bijou_xor2_1": {**XOR2_SIZES, "sites": 9},
    }


def fingers(name, drain, gate, source, body, model, width, count):
    """One device of the cell table for each finger of a device."""
    return tuple((f"{name}{index}", drain, gate, source, body, model, width) for index in range(count))


def buffer_devices(name):
    """An input inverter onto `inner`, then one output device pair per finger."""
    size = size_table()[name]
    devices = [("MN0", "inner", "A", "VSS", "VSS", NMOS, size["wn_input"]),
               ("MP0", "inner", "A", "VDD", "VDD", PMOS, size["wp_input"])]
    for finger in range(1, size["fingers"] + 1):
        devices += [(f"MN{finger}", "X", "inner", "VSS", "VSS", NMOS, size["wn"]),
                    (f"MP{finger}", "X", "inner", "VDD", "VDD", PMOS, size["wp"])]
    return tuple(devices)


def aoai211_devices(name):
    """A from Y to `stack`, then B to VSS beside one C-D chain per C finger, each with its own
    node; the PMOS A beside B from Y to `branch`, then C and D to VDD."""
    size = size_table()[name]
    count, width = size["fingers"], size["finger"]
    if count["NC"] != count["ND"]:
        raise ValueError(f"{name}: {count['NC']} C and {count['ND']} D fingers do not pair into chains")
    devices = fingers("MNA", "Y", "A", "stack", "VSS", NMOS, width["NA"], count["NA"])
    devices += fingers("MNB", "stack", "B", "VSS", "VSS", NMOS, width["NB"], count["NB"])
    for index in range(count["NC"]):
        devices += ((f"MNC{index}", "stack", "C", f"chain{index}", "VSS", NMOS, width["NC"]),
                    (f"MND{index}", f"chain{index}", "D", "VSS", "VSS", NMOS, width["ND"]))
    devices += fingers("MPA", "Y", "A", "VDD", "VDD", PMOS, width["PA"], count["PA"])
    devices += fingers("MPB", "Y", "B", "branch", "VDD", PMOS, width["PB"], count["PB"])
    devices += fingers("MPC", "branch", "C", "VDD", "VDD", PMOS, width["PC"], count["PC"])
    devices += fingers("MPD", "branch", "D", "VDD", "VDD", PMOS, width["PD"], count["PD"])
    return devices


def header_devices(name):
    """PMOS fingers from VDD to VDDV and the pull-down from VDDV to VSS, all on SLEEP."""
    size = size_table()[name]
    return (fingers("MP", "VDDV", "SLEEP", "VDD", "VDD", PMOS, size["wp"], size["fingers"])
            + (("MN", "VDDV", "SLEEP", "VSS", "VSS", NMOS, size["wn"]),))


def mux2_devices(name):
    """Data inverters onto D0_bar and D1_bar, the select inverter onto S_bar, a transmission gate from
    each inverted input onto `passed` (D0 while S is low), and the output inverter."""
    size = size_table()[name]
    devices = []
    for label, drain, gate in (("D0", "D0_bar", "D0"), ("D1", "D1_bar", "D1"), ("S", "S_bar", "S")):
        wn, wp = size["select" if label == "S" else "data"]
        devices += [(f"MN{label}", drain, gate, "VSS", "VSS", NMOS, wn),
                    (f"MP{label}", drain, gate, "VDD", "VDD", PMOS, wp)]
    wn, wp = size["pass"]
    devices += [("MNT0", "D0_bar", "S_bar", "passed", "VSS", NMOS, wn),
                ("MPT0", "D0_bar", "S", "passed", "VDD", PMOS, wp),
                ("MNT1", "D1_bar", "S", "passed", "VSS", NMOS, wn),
                ("MPT1", "D1_bar", "S_bar", "passed", "VDD", PMOS, wp)]
    wn, wp = size["output"]
    devices += [("MNY", "Y", "passed", "VSS", "VSS", NMOS, wn), ("MPY", "Y", "passed", "VDD", "VDD", PMOS, wp)]
    return tuple(devices)


def xor2_devices(name):
    """The A and B inverters onto A_bar and B_bar, a transmission gate passing B_bar onto `xnor` while
    A is low, a clocked inverter of B_bar onto `xnor` while A is high, and the output inverter."""
    size = size_table()[name]
    devices = []
    for label, drain, gate, stage in (("A", "A_bar", "A", "select"), ("B", "B_bar", "B", "data")):
        wn, wp = size[stage]
        devices += [(f"MN{label}", drain, gate, "VSS", "VSS", NMOS, wn),
                    (f"MP{label}", drain, gate, "VDD", "VDD", PMOS, wp)]
    wn, wp = size["pass"]
    devices += [("MNT", "xnor", "A_bar", "B_bar", "VSS", NMOS, wn),
                ("MPT", "xnor", "A", "B_bar", "VDD", PMOS, wp)]
    wn, wp = size["clocked"]
    devices += [("MNC", "xnor", "A", "stack_n", "VSS", NMOS, wn),
                ("MNS", "stack_n", "B_bar", "VSS", "VSS", NMOS, wn),
                ("MPC", "xnor", "A_bar", "stack_p", "VDD", PMOS, wp),
                ("MPS", "stack_p", "B_bar", "VDD", "VDD", PMOS, wp)]
    wn, wp = size["output"]
    devices += [("MNY", "Y", "xnor", "VSS", "VSS", NMOS, wn), ("MPY", "Y", "xnor", "VDD", "VDD", PMOS, wp)]
    return tuple(devices)


@cache
def cell_table():
    """Every cell of the library, in the order of its views."""
    table = size_table()
    return (
        Cell("bijou_inv_1", "inv", {"drive": 1}, 3, inputs=("A",), outputs=("Y",), logic={"Y": "!A"},
             devices=(("MN", "Y", "A", "VSS", "VSS", NMOS, table["bijou_inv_1"]["wn"]),
                      ("MP", "Y", "A", "VDD", "VDD", PMOS, table["bijou_inv_1"]["wp"])),
             description="Inverter"),
        Cell("bijou_inv_4", "inv", {"drive": 4}, 6, inputs=("A",), outputs=("Y",), logic={"Y": "!A"},
             devices=fingers("MN", "Y", "A", "VSS", "VSS", NMOS, table["bijou_inv_4"]["wn"], 4)
             + fingers("MP", "Y", "A", "VDD", "VDD", PMOS, table["bijou_inv_4"]["wp"], 4),
             description="Inverter, four times the drive of bijou_inv_1"),
        Cell("bijou_buf_2", "buf", {"drive": 2}, 5, inputs=("A",), outputs=("X",), logic={"X": "A"},
             devices=buffer_devices("bijou_buf_2"), description="Buffer, output stage of two fingers"),
        Cell("bijou_nand2_1", "nand2", {"drive": 1}, 4, inputs=("A", "B"), outputs=("Y",), logic={"Y": "!(A & B)"},
             devices=(("MN0", "stack", "A", "VSS", "VSS", NMOS, table["bijou_nand2_1"]["wn"]),
                      ("MN1", "Y", "B", "stack", "VSS", NMOS, table["bijou_nand2_1"]["wn"]),
                      ("MP0", "Y", "A", "VDD", "VDD", PMOS, table["bijou_nand2_1"]["wp"]),
                      ("MP1", "Y", "B", "VDD", "VDD", PMOS, table["bijou_nand2_1"]["wp"])),
             description="Two-input NAND"),
        Cell("bijou_nor2_1", "nor2", {"drive": 1}, 4, inputs=("A", "B"), outputs=("Y",), logic={"Y": "!(A | B)"},
             devices=(("MN0", "Y", "A", "VSS", "VSS", NMOS, table["bijou_nor2_1"]["wn"]),
                      ("MN1", "Y", "B", "VSS", "VSS", NMOS, table["bijou_nor2_1"]["wn"]),
                      ("MP0", "stack", "A", "VDD", "VDD", PMOS, table["bijou_nor2_1"]["wp"]),
                      ("MP1", "Y", "B", "stack", "VDD", PMOS, table["bijou_nor2_1"]["wp"])),
             description="Two-input NOR"),
        Cell("bijou_aoai211_1", "aoai211", {"drive": 1}, table["bijou_aoai211_1"]["sites"],
             inputs=("A", "B", "C", "D"), outputs=("Y",), logic={"Y": "!(A & (B | (C & D)))"},
             devices=aoai211_devices("bijou_aoai211_1"), description="AND-OR-AND-invert, Y = !(A (B + C D))"),
        Cell("bijou_mux2_1", "mux2", {"drive": 1}, table["bijou_mux2_1"]["sites"],
             inputs=("D0", "D1", "S"), outputs=("Y",), logic={"Y": "(S & D1) | (!S & D0)"},
             devices=mux2_devices("bijou_mux2_1"), description="Two-input multiplexer, Y = D1 when S is high, else D0"),
        Cell("bijou_xor2_1", "xor2", {"drive": 1}, table["bijou_xor2_1"]["sites"],
             inputs=("A", "B"), outputs=("Y",), logic={"Y": "A ^ B"},
             devices=xor2_devices("bijou_xor2_1"), description="Two-input exclusive OR"),
        Cell("bijou_tiehi", "tie", {"level": 1}, 3, outputs=("HI",), logic={"HI": "1"},
             devices=(("MN", "hold", "hold", "VSS", "VSS", NMOS, table["bijou_tiehi"]["wn"]),
                      ("MP", "HI", "hold", "VDD", "VDD", PMOS, table["bijou_tiehi"]["wp"])),
             description="Constant 1"),
        Cell("bijou_tielo", "tie", {"level": 0}, 3, outputs=("LO",), logic={"LO": "0"},
             devices=(("MN", "LO", "hold", "VSS", "VSS", NMOS, table["bijou_tielo"]["wn"]),
                      ("MP", "hold", "hold", "VDD", "VDD", PMOS, table["bijou_tielo"]["wp"])),
             description="Constant 0"),
        Cell("bijou_hdrsw_4", "hdrsw", {"drive": 4}, table["bijou_hdrsw_4"]["sites"], inputs=("SLEEP",),
             supplies=("VDD", "VDDV", "VSS"), devices=header_devices("bijou_hdrsw_4"),
             lengths={"MN": PULL_DOWN[1]}, switch="SLEEP", switched="VDDV",
             description="Header switch of four fingers, VDDV from VDD while SLEEP is low"),
        Cell("bijou_hdrsw_8", "hdrsw", {"drive": 8}, table["bijou_hdrsw_8"]["sites"], inputs=("SLEEP",),
             supplies=("VDD", "VDDV", "VSS"), devices=header_devices("bijou_hdrsw_8"),
             lengths={"MN": PULL_DOWN[1]}, switch="SLEEP", switched="VDDV",
             description="Header switch, VDDV from VDD while SLEEP is low"),
        Cell("bijou_tap", "tap", {}, 2, description="NWell and substrate tie"),
        Cell("bijou_wellbreak", "wellbreak", {}, default().wellbreak_sites,
             description="Well break, rails and no NWell, between the always-on column and the gated rows"),
        Cell("bijou_fill_1", "fill", {"sites": 1}, 1, description="Fill, one site"),
        Cell("bijou_fill_2", "fill", {"sites": 2}, 2, description="Fill, two sites"),
    )


def cell(name):
    for entry in cell_table():
        if entry.name == name:
            return entry
    raise KeyError(f"no cell {name} in the cell table")


def sizes(name):
    table = size_table()
    if name not in table:
        raise KeyError(f"no device sizes for {name}")
    return table[name]
