"""bijou_buf: input inverter onto `inner`, driving an output inverter of two fingers."""

from bijou.pcell import BijouCell
from bijou.cells import sizes


class Buffer(BijouCell):
    function = "buf"

    def __init__(self):
        super().__init__()
        self.param("drive", self.TypeInt, "Drive", default=2)

    def variant_name(self):
        return f"bijou_buf_{self.drive}"

    def draw(self, drawing):
        t = drawing.template
        size = sizes(self.variant_name())
        if size["fingers"] != 2:
            raise ValueError(f"{self.variant_name()} has {size['fingers']} output fingers; the buffer is drawn with two")
        wn, wp = size["wn"], size["wp"]
        if (size["wn_input"], size["wp_input"]) != (wn, wp):
            raise ValueError("the input and output stages share one diffusion, so they are drawn at one width")
        t.check_column(wn, wp)
        width, centres = drawing.logic_row(size["sites"])
        half = t.contact // 2
        pin_half = t.pin_width // 2
        poly_half = half + t.poly_enclosure
        endcap = t.metal_endcap

        # The inner net runs up between pin A and the shared source column, so the row of
        # gates is placed from that wire: input drain, A, shared source, inner, X, inner, source.
        wire_left = centres[0] + pin_half + t.metal_space
        wire_right = wire_left + t.metal_width
        source_x = wire_right + t.metal_space + half
        left = source_x - half - t.contact_to_gate - t.gate_length - t.diffusion
        pitch = t.gate_length + 2 * t.contact_to_gate + t.contact
        gates = [left + t.diffusion + k * pitch for k in range(3)]
        right = gates[2] + t.gate_length + t.diffusion
        if left < t.pmos_side or width - right < t.pmos_side:
            raise ValueError("PMOS diffusion is too close to the cell side for the NWell")
        inner_x = left + t.activ_enclosure + half
        output_x = gates[1] + t.gate_length + t.contact_to_gate + half
        end_x = right - t.activ_enclosure - half

        # diffusions
        nmos = drawing.box("Activ.drawing", left, t.nmos_bottom, right, t.nmos_bottom + wn)
        pmos = drawing.box("Activ.drawing", left, t.pmos_top - wp, right, t.pmos_top)

        # pins A and X over the two tracks between the diffusions
        tracks = [y for y in t.tracks if nmos.y2 < y < pmos.y1 + t.pin_width]
        pin_bottom = tracks[0] - t.via_pad // 2
        pin_top = tracks[1] + t.via_pad // 2
        drawing.metal("A", centres[0] - pin_half, pin_bottom, centres[0] + pin_half, pin_top)
        if centres[3] - pin_half > output_x + half:
            raise ValueError("pin X does not reach the output drain column")

        # gates, with the contacts of A and inner on the lower pin track
        gate_y = tracks[0]
        if gate_y - half - nmos.y2 < t.poly_contact_to_activ or pmos.y1 - gate_y - half < t.poly_contact_to_activ:
            raise ValueError("gate contacts are too close to the diffusion")
        for gate in gates:
            drawing.box("GatPoly.drawing", gate, nmos.y1 - t.poly_endcap, gate + t.gate_length, pmos.y2 + t.poly_endcap)
        inner_contact_x = output_x - half - t.metal_space - half
        if inner_contact_x - poly_half - gates[0] - t.gate_length < t.poly_space:
            raise ValueError("inner gate contact is too close to gate A")
        drawing.box("GatPoly.drawing", centres[0] - poly_half, gate_y - poly_half,
                    gates[0] + t.gate_length, gate_y + poly_half)
        drawing.box("GatPoly.drawing", inner_contact_x - poly_half, gate_y - poly_half,
                    gates[2] + t.gate_length, gate_y + poly_half)
        for x in (centres[0], inner_contact_x):
            drawing.box("Cont.drawing", x - half, gate_y - half, x + half, gate_y + half)

        # NMOS contacts, all below the pins
        spans = [drawing.inner_column(inner_x, nmos.y1, nmos.y2), drawing.contact_column(source_x, nmos.y1, nmos.y2),
                 drawing.inner_column(output_x, nmos.y1, nmos.y2), drawing.contact_column(end_x, nmos.y1, nmos.y2)]
        n_low, n_high = spans[0]
        if n_high + endcap + t.metal_space > min(pin_bottom, gate_y - half - endcap):
            raise ValueError("NMOS contacts reach the pins")

        # PMOS contacts, above the pins beside them
        clear = max(pmos.y1, pin_top + t.metal_space + endcap - t.activ_enclosure)
        beside_low, beside_high = drawing.inner_column(inner_x, clear, pmos.y2)
        drawing.contact_column(end_x, clear, pmos.y2)
        p_low, p_high = drawing.contact_column(source_x, pmos.y1, pmos.y2)
        out_low, out_high = drawing.inner_column(output_x, pmos.y1, pmos.y2)
        if p_low - endcap - t.metal_space < gate_y + half + endcap:
            raise ValueError("PMOS source contacts reach the inner wire")

        # inner: both drains, up beside pin A and across to the output gates
        drawing.metal("inner", inner_x - half, n_low - endcap, wire_right, n_high + endcap)
        drawing.metal("inner", inner_x - half, beside_low - endcap, wire_right, beside_high + endcap)
        drawing.metal("inner", wire_left, n_low - endcap, wire_right, beside_high + endcap)
        drawing.metal("inner", wire_left, gate_y - half, inner_contact_x + half, gate_y + half)
        drawing.metal("inner", inner_contact_x - half, gate_y - half - endcap, inner_contact_x + half, gate_y + half + endcap)

        # output drains and pin X
        drawing.metal("X", output_x - half, n_low - endcap, output_x + half, out_high + endcap)
        drawing.metal("X", centres[3] - pin_half, pin_bottom, centres[3] + pin_half, pin_top)

        # sources to the rails
        for x in (source_x, end_x):
            drawing.metal("VSS", x - half, 0, x + half, n_high + endcap)
        drawing.metal("VDD", source_x - half, p_low - endcap, source_x + half, t.height)
        drawing.metal("VDD", end_x - half, beside_low - endcap, end_x + half, t.height)
        drawing.finish(["A", "X", "VDD", "VSS"])
