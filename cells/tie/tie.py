"""bijou_tiehi and bijou_tielo: a constant output, one gate column with a diode-connected device."""

from bijou.pcell import BijouCell
from bijou.cells import sizes


class Tie(BijouCell):
    function = "tie"

    def __init__(self):
        super().__init__()
        self.param("level", self.TypeInt, "Level", default=1)

    def variant_name(self):
        if self.level not in (0, 1):
            raise ValueError(f"tie level {self.level} is neither 0 nor 1")
        return "bijou_tiehi" if self.level else "bijou_tielo"

    def draw(self, drawing):
        t = drawing.template
        size = sizes(self.variant_name())
        wn, wp = size["wn"], size["wp"]
        t.check_column(wn, wp)
        sites = size["sites"]
        width, centres = drawing.logic_row(sites)
        high = self.level == 1
        output = "HI" if high else "LO"
        strap = t.contact // 2
        endcap = t.metal_endcap

        # diffusion around one gate on the middle site, sources left and drains right
        gate = centres[1]
        left = gate - t.gate_length // 2 - t.diffusion
        right = gate + t.gate_length // 2 + t.diffusion
        if left < t.pmos_side or width - right < t.pmos_side:
            raise ValueError("PMOS diffusion is too close to the cell side for the NWell")
        source_x = left + t.activ_enclosure + t.contact // 2
        drain_x = right - t.activ_enclosure - t.contact // 2

        # output device against its own rail, the pin over the two free tracks nearest it
        # The pin bar meets the drain strap only over those two tracks. The joint is wider than
        # M1.e's width and its outer edge lies at the pin margin, so it must not run past M1.e's run.
        free = [y for y in t.tracks if t.rail_width // 2 + t.metal_space <= y - t.via_pad // 2
                and y + t.via_pad // 2 <= t.height - t.rail_width // 2 - t.metal_space]
        if high:
            device = drawing.box("Activ.drawing", left, t.pmos_top - wp, right, t.pmos_top)
            tracks = free[-2:]
        else:
            device = drawing.box("Activ.drawing", left, t.nmos_bottom, right, t.nmos_bottom + wn)
            tracks = free[:2]
        pin_bottom = tracks[0] - t.via_pad // 2
        pin_top = tracks[1] + t.via_pad // 2
        drawing.metal(output, centres[2] - t.pin_width // 2, pin_bottom, centres[2] + t.pin_width // 2, pin_top)
        low, top = drawing.inner_column(drain_x, device.y1, device.y2)
        drain_strap = drawing.metal(output, drain_x - strap, min(low - endcap, pin_bottom),
                                    drain_x + strap, max(top + endcap, pin_top))
        low, top = drawing.contact_column(source_x, device.y1, device.y2)
        if high:
            drawing.metal("VDD", source_x - strap, low - endcap, source_x + strap, t.height)
        else:
            drawing.metal("VSS", source_x - strap, 0, source_x + strap, top + endcap)

        # gate contact under the drain column, one Metal1 space from the output, and the diode
        # device beyond it, so that one straight strap joins the diode's drain to the gate
        if high:
            diode_wide = wn
            diode_top = t.nmos_top
            contact_bottom = diode_top + t.poly_contact_to_activ
            if contact_bottom + t.contact + endcap + t.metal_space > drain_strap.y1:
                raise ValueError("the gate contact of the diode NMOS does not clear the output")
            diode = drawing.box("Activ.drawing", left, diode_top - diode_wide, right, diode_top)
        else:
            contact_bottom = max(drain_strap.y2 + t.metal_space + endcap,
                                 t.pmos_bottom - t.poly_contact_to_activ - t.contact)
            diode_bottom = contact_bottom + t.contact + t.poly_contact_to_activ
            if diode_bottom + wp > t.pmos_top:
                raise ValueError("the diode PMOS does not fit above the gate contact")
            diode = drawing.box("Activ.drawing", left, diode_bottom, right, diode_bottom + wp)
        contact_top = contact_bottom + t.contact

        # gate column and its contact
        poly_half = t.contact // 2 + t.poly_enclosure
        bottom, top = min(device.y1, diode.y1), max(device.y2, diode.y2)
        drawing.box("GatPoly.drawing", gate - t.gate_length // 2, bottom - t.poly_endcap,
                    gate + t.gate_length // 2, top + t.poly_endcap)
        drawing.box("GatPoly.drawing", gate - t.gate_length // 2, contact_bottom - t.poly_enclosure,
                    drain_x + poly_half, contact_top + t.poly_enclosure)
        drawing.box("Cont.drawing", drain_x - strap, contact_bottom, drain_x + strap, contact_top)

        # diode drain to the gate, source to its rail
        low, top = drawing.inner_column(drain_x, diode.y1, diode.y2)
        drawing.metal("hold", drain_x - strap, min(low, contact_bottom) - endcap,
                      drain_x + strap, max(top, contact_top) + endcap)
        low, top = drawing.contact_column(source_x, diode.y1, diode.y2)
        if high:
            drawing.metal("VSS", source_x - strap, 0, source_x + strap, top + endcap)
        else:
            drawing.metal("VDD", source_x - strap, low - endcap, source_x + strap, t.height)
        drawing.finish([output, "VDD", "VSS"])
