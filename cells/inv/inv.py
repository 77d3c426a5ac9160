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
        size = sizes(self.variant_name())
        drawing.template.check_column(size["wn"], size["wp"])
        if size["fingers"] > 1:
            self.draw_fingers(drawing, size)
        else:
            self.draw_single(drawing, size)

    def draw_single(self, drawing, size):
        t = drawing.template
        wn, wp = size["wn"], size["wp"]
        sites = size["sites"]
        width, centres = drawing.logic_row(sites)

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

        # Drains joined by the output pin on the last site. The pin bar overlaps each drain strap by
        # one metal width only, so that the joint is never wide enough for the M1.e spacing.
        n_low, n_high = drawing.inner_column(drain_x, nmos.y1, nmos.y2)
        p_low, p_high = drawing.inner_column(drain_x, pmos.y1, pmos.y2)
        drawing.metal("Y", drain_x - strap, n_low - t.metal_endcap, drain_x + strap, n_high + t.metal_endcap)
        drawing.metal("Y", drain_x - strap, p_low - t.metal_endcap, drain_x + strap, p_high + t.metal_endcap)
        drawing.metal("Y", drain_x + strap, n_high + t.metal_endcap - t.metal_width,
                      centres[2] + t.pin_width // 2, p_low - t.metal_endcap + t.metal_width)
        drawing.finish(["A", "Y", "VDD", "VSS"])

    def draw_fingers(self, drawing, size):
        """Fingers side by side with shared diffusion, sources on the outer and every second column.

        The source contacts sit next to the rails and the drain contacts next to the middle of the
        row, so that one Metal1 strap over each row of drains passes above the source metal.
        """
        t = drawing.template
        wn, wp, count, sites = size["wn"], size["wp"], size["fingers"], size["sites"]
        width, centres = drawing.logic_row(sites)
        strap = t.contact // 2
        half_contact = t.contact // 2

        # diffusion of all fingers, centred in the cell
        inner = t.contact_to_gate * 2 + t.contact
        span = 2 * t.diffusion + count * t.gate_length + (count - 1) * inner
        left = t.down((width - span) // 2)
        if left < t.pmos_side or width - left - span < t.pmos_side:
            raise ValueError(f"{count} fingers do not fit {sites} sites")
        nmos = drawing.box("Activ.drawing", left, t.nmos_bottom, left + span, t.nmos_bottom + wn)
        pmos = drawing.box("Activ.drawing", left, t.pmos_top - wp, left + span, t.pmos_top)
        pitch = t.gate_length + inner
        columns = [left + t.activ_enclosure + half_contact + k * pitch for k in range(count + 1)]
        gates = [column + half_contact + t.contact_to_gate + t.gate_length // 2 for column in columns[:-1]]

        # one drain contact row next to the middle of each device
        n_drain = (nmos.y2 - t.activ_enclosure - t.contact, nmos.y2 - t.activ_enclosure)
        p_drain = (pmos.y1 + t.activ_enclosure, pmos.y1 + t.activ_enclosure + t.contact)
        for column in columns[1::2]:
            for bottom, top in (n_drain, p_drain):
                drawing.box("Cont.drawing", column - half_contact, bottom, column + half_contact, top)

        # sources to the rails, clear of the drain straps
        n_source_top = n_drain[0] - t.metal_space - t.metal_endcap + t.activ_enclosure
        p_source_bottom = p_drain[1] + t.metal_space + t.metal_endcap - t.activ_enclosure
        for column in columns[0::2]:
            low, high = drawing.contact_column(column, nmos.y1, n_source_top)
            drawing.metal("VSS", column - strap, 0, column + strap, high + t.metal_endcap)
            low, high = drawing.contact_column(column, p_source_bottom, pmos.y2)
            drawing.metal("VDD", column - strap, low - t.metal_endcap, column + strap, t.height)

        # output: a strap over each row of drains, joined by the pin bar on the last site
        output = centres[-1]
        first = columns[1] - half_contact - t.metal_endcap
        last = output + t.pin_width // 2
        drawing.metal("Y", first, n_drain[0], last, n_drain[1])
        drawing.metal("Y", first, p_drain[0], last, p_drain[1])
        drawing.metal("Y", output - t.pin_width // 2, n_drain[0], last, p_drain[1])

        # gates joined by a poly bar in the gap, with the input contact under pin A on the first site
        poly_half = t.contact // 2 + t.poly_enclosure
        contact_y = t.down((nmos.y2 + pmos.y1) // 2)
        for gate in gates:
            drawing.box("GatPoly.drawing", gate - t.gate_length // 2, nmos.y1 - t.poly_endcap,
                        gate + t.gate_length // 2, pmos.y2 + t.poly_endcap)
        drawing.box("GatPoly.drawing", centres[0] - poly_half, contact_y - poly_half,
                    gates[-1] + t.gate_length // 2, contact_y + poly_half)
        drawing.box("Cont.drawing", centres[0] - half_contact, contact_y - half_contact,
                    centres[0] + half_contact, contact_y + half_contact)
        tracks = [y for y in t.tracks if nmos.y2 < y < pmos.y1 + t.pin_width]
        drawing.metal("A", centres[0] - t.pin_width // 2, tracks[0] - t.via_pad // 2,
                      centres[0] + t.pin_width // 2, tracks[1] + t.via_pad // 2)
        drawing.finish(["A", "Y", "VDD", "VSS"])
