"""bijou_inv: inverter, one gate column per finger."""

from bijou.pcell import BijouCell
from bijou.cells import sizes


class Inverter(BijouCell):
    function = "inv"

    def __init__(self):
        super().__init__()
        self.param("drive", self.TypeInt, "Drive", default=1)

    def variant_name(self):
        return f"bijou_inv_{self.drive}"

    def draw(self, drawing):
        t = drawing.template
        size = sizes(self.variant_name())
        wn, wp = size["wn"], size["wp"]
        t.check_column(wn, wp)
        sites = size["sites"]
        width = drawing.row(sites)
        drawing.well_labels(width)
        centres = t.site_centres(sites)

        # diffusion around one gate on the middle site
        gate = centres[1]
        left = gate - t.gate_length // 2 - t.diffusion
        right = gate + t.gate_length // 2 + t.diffusion
        nmos = drawing.box("Activ.drawing", left, t.nmos_bottom, right, t.nmos_bottom + wn)
        pmos = drawing.box("Activ.drawing", left, t.pmos_top - wp, right, t.pmos_top)
        if left < t.pmos_side or width - right < t.pmos_side:
            raise ValueError("PMOS diffusion is too close to the cell side for the NWell")

        # input pin on the first site, over two Metal1 tracks above the NMOS
        source_x = left + t.activ_enclosure + t.contact // 2
        drain_x = right - t.activ_enclosure - t.contact // 2
        tracks = [y for y in t.tracks if nmos.y2 < y < pmos.y1 + t.pin_width]
        pin_bottom = tracks[0] - t.via_pad // 2
        pin_top = tracks[1] + t.via_pad // 2
        drawing.metal("A", centres[0] - t.pin_width // 2, pin_bottom, centres[0] + t.pin_width // 2, pin_top)

        # gate with its contact under pin A
        poly_half = t.contact // 2 + t.poly_enclosure
        contact_y = t.down((nmos.y2 + pmos.y1) // 2)
        drawing.box("GatPoly.drawing", gate - t.gate_length // 2, nmos.y1 - t.poly_endcap,
                    gate + t.gate_length // 2, pmos.y2 + t.poly_endcap)
        drawing.box("GatPoly.drawing", centres[0] - poly_half, contact_y - poly_half,
                    gate + t.gate_length // 2, contact_y + poly_half)
        drawing.box("Cont.drawing", centres[0] - t.contact // 2, contact_y - t.contact // 2,
                    centres[0] + t.contact // 2, contact_y + t.contact // 2)

        # sources to the rails, clear of pin A
        strap = t.contact // 2
        low, high = drawing.contact_column(source_x, nmos.y1, min(nmos.y2, pin_bottom - t.metal_space - t.metal_endcap + t.activ_enclosure))
        drawing.metal("VSS", source_x - strap, 0, source_x + strap, high + t.metal_endcap)
        low, high = drawing.contact_column(source_x, max(pmos.y1, pin_top + t.metal_space + t.metal_endcap - t.activ_enclosure), pmos.y2)
        drawing.metal("VDD", source_x - strap, low - t.metal_endcap, source_x + strap, t.height)

        # drains joined by the output pin on the last site
        n_low, n_high = drawing.contact_column(drain_x, nmos.y1, nmos.y2)
        p_low, p_high = drawing.contact_column(drain_x, pmos.y1, pmos.y2)
        drawing.metal("Y", drain_x - strap, n_low - t.metal_endcap, centres[2] + t.pin_width // 2, p_high + t.metal_endcap)
        drawing.finish(["A", "Y", "VDD", "VSS"])
