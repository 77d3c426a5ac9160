"""bijou_nand2: two-input NAND, series NMOS and parallel PMOS on two gate columns."""

from bijou.pcell import BijouCell
from bijou.cells import sizes


class Nand2(BijouCell):
    function = "nand2"

    def __init__(self):
        super().__init__()
        self.param("drive", self.TypeInt, "Drive", default=1)

    def variant_name(self):
        return f"bijou_nand2_{self.drive}"

    def draw(self, drawing):
        t = drawing.template
        size = sizes(self.variant_name())
        wn, wp = size["wn"], size["wp"]
        t.check_column(wn, wp)
        sites = size["sites"]
        width, centres = drawing.logic_row(sites)
        half_gate = t.gate_length // 2
        half_pin = t.pin_width // 2
        strap = t.contact // 2

        # pins A and B on the second and third sites, Y on the last
        pin_x = {"A": centres[1], "B": centres[2], "Y": centres[3]}
        pin_bottom = t.tracks[2] - t.via_pad // 2
        pin_top = t.tracks[3] + t.via_pad // 2
        for net in ("A", "B"):
            drawing.metal(net, pin_x[net] - half_pin, pin_bottom, pin_x[net] + half_pin, pin_top)

        # gate A over pin A, gate B one contacted diffusion further
        gate_a = pin_x["A"]
        gate_b = gate_a + t.gate_length + t.contact_to_gate * 2 + t.contact
        nmos_top = t.nmos_bottom + wn
        pmos_bottom = t.pmos_top - wp

        # PMOS: VDD, A, Y, B, VDD with end diffusions at their least
        vdd_left = gate_a - half_gate - t.contact_to_gate - strap
        middle = (gate_a + gate_b) // 2
        vdd_right = gate_b + half_gate + t.contact_to_gate + strap
        pmos = drawing.box("Activ.drawing", vdd_left - strap - t.activ_enclosure, pmos_bottom,
                           vdd_right + strap + t.activ_enclosure, t.pmos_top)
        if pmos.x1 < t.pmos_side or width - pmos.x2 < t.pmos_side:
            raise ValueError("PMOS diffusion is too close to the cell side for the NWell")

        # NMOS: VSS, A, stack, B, Y; the end contacts sit clear of pins A and B
        vss = pin_x["A"] - half_pin - t.metal_space - strap
        drain = pin_x["Y"] - half_pin + strap
        if drain - strap < pin_x["B"] + half_pin + t.metal_space:
            raise ValueError("NMOS drain contact is too close to pin B")
        nmos = drawing.box("Activ.drawing", vss - strap - t.activ_enclosure, t.nmos_bottom,
                           drain + strap + t.activ_enclosure, nmos_top)
        if nmos.x1 < t.nmos_side or width - nmos.x2 < t.nmos_side:
            raise ValueError("NMOS diffusion is too close to the cell side")
        if vss + strap + t.contact_to_gate > gate_a - half_gate or drain - strap - t.contact_to_gate < gate_b + half_gate:
            raise ValueError("NMOS contacts are too close to the gates")

        # gates with their contacts under pins A and B
        poly_half = strap + t.poly_enclosure
        contact_y = nmos_top + t.poly_contact_to_activ + strap
        if contact_y + strap + t.poly_contact_to_activ > pmos_bottom:
            raise ValueError("no room for the gate contacts between the diffusions")
        for net, gate in (("A", gate_a), ("B", gate_b)):
            drawing.box("GatPoly.drawing", gate - half_gate, t.nmos_bottom - t.poly_endcap,
                        gate + half_gate, t.pmos_top + t.poly_endcap)
            drawing.box("GatPoly.drawing", pin_x[net] - poly_half, contact_y - poly_half,
                        pin_x[net] + poly_half, contact_y + poly_half)
            drawing.box("Cont.drawing", pin_x[net] - strap, contact_y - strap, pin_x[net] + strap, contact_y + strap)

        # VSS to the rail
        low, high = drawing.contact_column(vss, nmos.y1, nmos.y2)
        drawing.metal("VSS", vss - strap, 0, vss + strap, high + t.metal_endcap)

        # Y: pin beside the NMOS drain, a run above pins A and B to the PMOS middle
        # The wiring stays off the pin's outer edge, because a neighbour's wide Metal1 at its own
        # pin margin would need M1.e's 0.22 um to any edge running beside it for more than 1 um.
        run_bottom = pin_top + t.metal_space
        run_top = run_bottom + t.metal_width
        drawing.metal("Y", pin_x["Y"] - half_pin, pin_bottom, pin_x["Y"] + half_pin, pin_top)
        low, high = drawing.inner_column(drain, nmos.y1, nmos.y2)
        drawing.metal("Y", drain - strap, low - t.metal_endcap, drain + strap, run_top)
        drawing.metal("Y", middle - strap, run_bottom, drain + strap, run_top)
        low, high = drawing.inner_column(middle, pmos.y1, pmos.y2)
        drawing.metal("Y", middle - strap, run_bottom, middle + strap, high + t.metal_endcap)

        # VDD to the rail, the right column above the Y run
        low, high = drawing.contact_column(vdd_left, pmos.y1, pmos.y2)
        drawing.metal("VDD", vdd_left - strap, low - t.metal_endcap, vdd_left + strap, t.height)
        above = run_top + t.metal_space + t.metal_endcap - t.activ_enclosure
        low, high = drawing.contact_column(vdd_right, max(pmos.y1, above), pmos.y2)
        drawing.metal("VDD", vdd_right - strap, low - t.metal_endcap, vdd_right + strap, t.height)
        drawing.finish(["A", "B", "Y", "VDD", "VSS"])
