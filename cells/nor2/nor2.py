"""bijou_nor2: two-input NOR, parallel NMOS and series PMOS on two gate columns."""

from bijou.pcell import BijouCell
from bijou.cells import sizes


class Nor2(BijouCell):
    function = "nor2"

    def __init__(self):
        super().__init__()
        self.param("drive", self.TypeInt, "Drive", default=1)

    def variant_name(self):
        return f"bijou_nor2_{self.drive}"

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
        pin_bottom = t.tracks[3] - t.via_pad // 2
        pin_top = t.tracks[4] + t.via_pad // 2
        for net in ("A", "B"):
            drawing.metal(net, pin_x[net] - half_pin, pin_bottom, pin_x[net] + half_pin, pin_top)

        # gate A over pin A, gate B one contacted diffusion further
        gate_a = pin_x["A"]
        gate_b = gate_a + t.gate_length + t.contact_to_gate * 2 + t.contact
        nmos_top = t.nmos_bottom + wn
        pmos_bottom = t.pmos_top - wp

        # both diffusions span the same columns: VSS, A, Y, B, VSS and VDD, A, stack, B, Y
        left = gate_a - half_gate - t.contact_to_gate - strap
        middle = (gate_a + gate_b) // 2
        right = gate_b + half_gate + t.contact_to_gate + strap
        x1, x2 = left - strap - t.activ_enclosure, right + strap + t.activ_enclosure
        if x1 < t.pmos_side or width - x2 < t.pmos_side:
            raise ValueError("PMOS diffusion is too close to the cell side for the NWell")
        nmos = drawing.box("Activ.drawing", x1, t.nmos_bottom, x2, nmos_top)
        pmos = drawing.box("Activ.drawing", x1, pmos_bottom, x2, t.pmos_top)

        # gates with their contacts under pins A and B
        poly_half = strap + t.poly_enclosure
        contact_y = t.tracks[3]
        if contact_y - strap - t.poly_contact_to_activ < nmos_top or contact_y + strap + t.poly_contact_to_activ > pmos_bottom:
            raise ValueError("no room for the gate contacts between the diffusions")
        for net, gate in (("A", gate_a), ("B", gate_b)):
            drawing.box("GatPoly.drawing", gate - half_gate, t.nmos_bottom - t.poly_endcap,
                        gate + half_gate, t.pmos_top + t.poly_endcap)
            drawing.box("GatPoly.drawing", pin_x[net] - poly_half, contact_y - poly_half,
                        pin_x[net] + poly_half, contact_y + poly_half)
            drawing.box("Cont.drawing", pin_x[net] - strap, contact_y - strap, pin_x[net] + strap, contact_y + strap)

        # Y: a run below pins A and B from the NMOS middle, and a riser beside the pin to the PMOS drain
        # The riser stays off the pin's outer edge, because a neighbour's wide Metal1 at its own
        # pin margin would need M1.e's 0.22 um to any edge running beside it for more than 1 um.
        run_top = pin_bottom - t.metal_space
        run_bottom = run_top - t.metal_width
        riser = pin_x["Y"] - half_pin + strap
        drawing.metal("Y", pin_x["Y"] - half_pin, pin_bottom, pin_x["Y"] + half_pin, pin_top)
        low, high = drawing.inner_column(middle, nmos.y1, nmos.y2)
        if high + t.metal_endcap > run_top:
            raise ValueError("NMOS middle contacts reach past the Y run")
        drawing.metal("Y", middle - strap, low - t.metal_endcap, middle + strap, run_top)
        drawing.metal("Y", middle - strap, run_bottom, riser + strap, run_top)
        above = pin_top + t.metal_space + t.metal_endcap - t.activ_enclosure
        low, high = drawing.inner_column(right, max(pmos.y1, above), pmos.y2)
        drawing.metal("Y", right - strap, low - t.metal_endcap, riser + strap, high + t.metal_endcap)
        drawing.metal("Y", riser - strap, run_bottom, riser + strap, high + t.metal_endcap)

        # VSS to the rail, the right column below the Y run
        low, high = drawing.contact_column(left, nmos.y1, nmos.y2)
        drawing.metal("VSS", left - strap, 0, left + strap, high + t.metal_endcap)
        below = run_bottom - t.metal_space - t.metal_endcap + t.activ_enclosure
        low, high = drawing.contact_column(right, nmos.y1, min(nmos.y2, below))
        drawing.metal("VSS", right - strap, 0, right + strap, high + t.metal_endcap)

        # VDD to the rail, above pin A
        low, high = drawing.contact_column(left, max(pmos.y1, above), pmos.y2)
        drawing.metal("VDD", left - strap, low - t.metal_endcap, left + strap, t.height)
        drawing.finish(["A", "B", "Y", "VDD", "VSS"])
