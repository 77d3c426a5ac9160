"""The cell table: every cell of the library, its ports, function and device sizes."""

from dataclasses import dataclass, field

from bijou import ROOT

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

    @property
    def pcell(self):
        return f"bijou_{self.function}"

    @property
    def folder(self):
        return ROOT / "cells" / self.function

    @property
    def ports(self):
        return list(self.inputs) + list(self.outputs) + list(self.supplies)

    def view(self, suffix):
        return self.folder / f"{self.name}.{suffix}"


# Device sizes in nm. bijou_inv_1 keeps the kit inverter's NMOS and a PMOS balanced at the
# saturation-current ratio of 1.89 from the plan's measured facts, until the sizing module
# replaces this table.
SIZES = {
    "bijou_inv_1": {"wn": 740, "wp": 1400, "sites": 3},
}

CELLS = [
    Cell("bijou_inv_1", "inv", {"drive": 1}, 3, inputs=("A",), outputs=("Y",), logic={"Y": "!A"},
         devices=(("MN", "Y", "A", "VSS", "VSS", NMOS, SIZES["bijou_inv_1"]["wn"]),
                  ("MP", "Y", "A", "VDD", "VDD", PMOS, SIZES["bijou_inv_1"]["wp"])),
         description="Inverter"),
    Cell("bijou_tap", "tap", {}, 2, description="NWell and substrate tie"),
    Cell("bijou_fill_1", "fill", {"sites": 1}, 1, description="Fill, one site"),
    Cell("bijou_fill_2", "fill", {"sites": 2}, 2, description="Fill, two sites"),
]


def cell(name):
    for entry in CELLS:
        if entry.name == name:
            return entry
    raise KeyError(f"no cell {name} in the cell table")


def sizes(name):
    if name not in SIZES:
        raise KeyError(f"no device sizes for {name}")
    return SIZES[name]
