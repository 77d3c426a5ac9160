"""bijou_hdrsw: header switch, PMOS fingers from VDD to VDDV and a long NMOS pull-down from VDDV to VSS."""

from bijou.pcell import BijouCell
from bijou.cells import sizes


class Header(BijouCell):
    function = "hdrsw"

    def __init__(self):
        super().__init__()
        self.param("drive", self.TypeInt, "Fingers", default=8)

    def variant_name(self):
        return f"bijou_hdrsw_{self.drive}"

    def draw(self, drawing):
        t = drawing.template
        name = self.variant_name()
        size = sizes(name)
        count, finger, wn, ln = size["fingers"], size["wp"], size["wn"], size["ln"]
        if count != self.drive or count % 2:
            raise ValueError(f"{name} has {count} fingers; the layout draws an even count equal to its drive")
        t.check_column(wn, t.wp_max)  # the pull-down fits the NMOS part of a column
        for what, value in (("finger", finger), ("pull-down length", ln)):
            t.check_grid(what, value)
        half = t.contact // 2
        half_gate = t.gate_length // 2
        half_pin = t.pin_width // 2
        endcap = t.metal_endcap
        space = t.metal_space
        rail_clear = t.height - t.rail_width // 2 - space

        # The fingers are taller than a gate column holds, so the NWell drops under them. Near the
        # sides it stays at the template's edge, which a neighbour's NMOS needs (NW.d), and the drop
        # keeps half of NW.b from each side, so that two headers side by side leave no notch.
        pmos_bottom = t.pmos_top - finger
        well_edge = pmos_bottom - t.rule("NW_c")
        side = max(t.rule("NW_d") - t.nmos_side, t.up(t.rule("NW_b") / 2))

        # pull-down: drain column to VDDV on the left, the long gate, source column to VSS; it sits
        # high enough for the drain's strap up to VDDV to clear the VSS rail
        n_left = t.nmos_side
        n_bottom = max(t.nmos_bottom, t.rail_width // 2 + space + endcap - t.activ_enclosure)
        n_top = n_bottom + wn
        if n_top + t.rule("NW_d") > well_edge:
            raise ValueError(f"{name}: the pull-down is too close to the lowered NWell")
        drain_x = n_left + t.activ_enclosure + half
        gate_left = n_left + t.diffusion
        gate_right = gate_left + ln
        source_x = gate_right + t.contact_to_gate + half
        n_right = gate_right + t.diffusion

        # SLEEP strap over the gate contacts, then the VDD bus above it under the PMOS
        source_top = drawing.column_span(n_bottom, n_top)[2] + endcap
        sleep = t.up(max(n_top + t.poly_contact_to_activ, source_top + space))
        pad = (sleep - t.poly_enclosure, sleep + t.contact + t.poly_enclosure)
        bus = (sleep + t.contact + space, sleep + t.contact + space + t.pin_width)
        if pad[1] + t.poly_contact_to_activ - t.poly_enclosure > pmos_bottom:
            raise ValueError(f"{name}: no room for the gate contacts under the PMOS")

        # PMOS fingers, sources on the even columns; the middle source lies under the VDD spine
        pitch = t.gate_length + 2 * t.contact_to_gate + t.contact
        span = 2 * t.diffusion + count * t.gate_length + (count - 1) * (pitch - t.gate_length)
        under = 2 * (count // 4)
        offset = t.activ_enclosure + half + under * pitch

        # The PMOS start where the first gate keeps Gat.b from the pull-down's gate and the PMOS
        # pSD keeps pSD.d1 from the NWell tie, beside the pull-down's drain strap.
        tap_x = t.up(drain_x + 2 * half + space + half)
        lowest = max(gate_right + t.poly_space - t.diffusion,
                     tap_x + half + t.activ_enclosure + t.rule("pSD_c") + t.rule("pSD_d1"))
        spine = next(centre for centre in range(t.site_width // 2, 100 * t.site_width, t.site_width)
                     if centre - offset >= lowest)
        left = spine - offset
        if left - t.rule("NW_c") < side:
            raise ValueError(f"{name}: the lowered NWell comes within {side} nm of the left side")
        needed = left + span + t.rule("NW_c") + side
        if needed > size["sites"] * t.site_width:
            raise ValueError(f"{name}: {count} fingers need {needed} nm, more than {size['sites']} sites")
        width = drawing.row(size["sites"], implant=False, top="VDDV")
        centres = t.site_centres(size["sites"])
        columns = [left + t.activ_enclosure + half + k * pitch for k in range(count + 1)]
        gates = [column + half + t.contact_to_gate + half_gate for column in columns[:-1]]
        if gates[0] - half_gate - gate_right < t.poly_space:
            raise ValueError(f"{name}: the PMOS gates are too close to the pull-down gate")

        # wells and implants
        drawing.box("NWell.drawing", left - t.rule("NW_c"), well_edge, left + span + t.rule("NW_c"), t.nwell_edge)
        psd_left = left - t.rule("pSD_c")
        drawing.box("pSD.drawing", 0, t.tap_psd_bottom, width, t.height + t.well_overhang)
        drawing.box("pSD.drawing", psd_left, t.nwell_edge, width, t.height + t.well_overhang)
        drawing.box("pSD.drawing", psd_left, well_edge, left + span + t.rule("pSD_c"), t.nwell_edge)

        # SLEEP pin on the site over the middle of the pull-down gate, two tracks above the VSS rail
        middle = (gate_left + gate_right) // 2
        pin_x = min(centres, key=lambda centre: abs(centre - middle))
        if pin_x - half_pin - (drain_x + half) < space or source_x - half - (pin_x + half_pin) < space:
            raise ValueError(f"{name}: the SLEEP pin is too close to the pull-down's drain or source")
        track = next(y for y in t.tracks if y - t.via_pad // 2 >= t.rail_width // 2 + space)
        pin = (min(track - t.via_pad // 2, sleep), track + t.track_pitch + t.via_pad // 2)
        if pin[0] > sleep + t.contact:
            raise ValueError(f"{name}: the SLEEP pin does not reach its strap")
        if pin[1] + space > bus[0] and pin_x + half_pin + space > columns[0] - half:
            raise ValueError(f"{name}: the SLEEP pin is too close to the VDD bus")
        drawing.metal("SLEEP", pin_x - half_pin, pin[0], pin_x + half_pin, pin[1])

        # pull-down
        drawing.box("Activ.drawing", n_left, n_bottom, n_right, n_top)
        drawing.box("GatPoly.drawing", gate_left, n_bottom - t.poly_endcap, gate_right, pad[1])
        low, high = drawing.contact_column(drain_x, n_bottom, n_top)
        drawing.metal("VDDV", drain_x - half, low - endcap, drain_x + half, t.height)
        low, high = drawing.contact_column(source_x, n_bottom, n_top)
        drawing.metal("VSS", source_x - half, 0, source_x + half, high + endcap)
        pull_contacts = [x for x in centres if gate_left + t.poly_enclosure + half <= x <= gate_right - t.poly_enclosure - half]
        for x in pull_contacts:
            drawing.box("Cont.drawing", x - half, sleep, x + half, sleep + t.contact)

        # PMOS diffusion and gates, joined by a poly bar under the bus
        drawing.box("Activ.drawing", left, pmos_bottom, left + span, t.pmos_top)
        for x in gates:
            drawing.box("GatPoly.drawing", x - half_gate, pad[0], x + half_gate, t.pmos_top + t.poly_endcap)
        drawing.box("GatPoly.drawing", gates[0] - half_gate, pad[0], gates[-1] + half_gate, pad[1])
        self.gate_contacts(drawing, columns[1:-1], sleep)
        drawing.metal("SLEEP", min(pin_x - half_pin, pull_contacts[0] - half - endcap), sleep,
                      columns[-2] + half + endcap, sleep + t.contact)

        # sources to the VDD bus, the one under the spine wide enough for its vias
        for k in range(0, count + 1, 2):
            low, high = drawing.contact_column(columns[k], pmos_bottom, rail_clear - endcap + t.activ_enclosure)
            strap = half_pin if k == under else half
            drawing.metal("VDD", columns[k] - strap, bus[0], columns[k] + strap, high + endcap)
        top = high + endcap
        drawing.metal("VDD", columns[0] - half, bus[0], columns[-1] + half, bus[1])
        y = bus[0] + t.rule("V1_c")
        while y + t.via + t.rule("V1_c") <= top:
            drawing.via1(spine, y + t.via // 2)
            y += t.via + t.rule("V1_b")

        # The spine stops half of M2.b short of the top and bottom edges, because a row above or
        # below may hold a header at another x; in a block the power grid's Metal2 joins the spines.
        end = t.up(t.rule("Mn_b") / 2)
        drawing.metal("VDD", spine - half_pin, end, spine + half_pin, t.height - end, layer="Metal2")

        # drains up to the VDDV rail, clear of the bus
        for k in range(1, count, 2):
            low, high = drawing.contact_column(columns[k], max(pmos_bottom, bus[1] + space + endcap - t.activ_enclosure),
                                               t.pmos_top)
            drawing.metal("VDDV", columns[k] - half, low - endcap, columns[k] + half, t.height)

        # NWell tie left of the PMOS, joined to the first source above the SLEEP pin
        link = pin[1] + space
        ntap = (tap_x - half - t.activ_enclosure, max(link, t.nwell_edge + t.rule("NW_e")),
                tap_x + half + t.activ_enclosure, t.tap_psd_bottom - t.rule("pSD_d1"))
        drawing.box("Activ.drawing", *ntap)
        low, high = drawing.contact_column(tap_x, ntap[1], min(ntap[3], rail_clear - endcap + t.activ_enclosure))
        drawing.metal("VDD", tap_x - half, link, tap_x + half, high + endcap)
        drawing.metal("VDD", tap_x - half, link, columns[0] + half, link + t.contact)

        # substrate tie in its own pSD island under the gate bar, with straps down to the VSS rail
        # at most four sites apart, well inside LU.d1
        island = (max(n_right + t.rule("pSD_d"), gate_right + t.rule("pSD_j")), t.ptap_psd.y1,
                  width - t.ptap_psd.x1,
                  min(pad[0] - t.poly_to_activ, well_edge - t.rule("NW_f")) + t.rule("pSD_c1"))
        island = (t.up(island[0]), island[1], island[2], min(island[3], well_edge - t.rule("pSD_b")))
        inset = t.rule("pSD_c1")
        ptap = (island[0] + inset, island[1] + inset, island[2] - inset, island[3] - inset)
        drawing.box("pSD.drawing", *island)
        drawing.box("Activ.drawing", *ptap)
        spacing = 4 * t.site_width
        ends = (ptap[0] + t.activ_enclosure + half, ptap[2] - t.activ_enclosure - half)
        steps = -(-(ends[1] - ends[0]) // spacing)
        for index in range(steps + 1):
            x = t.down(ends[0] + (ends[1] - ends[0]) * index // steps)
            low, high = drawing.contact_column(x, ptap[1], min(ptap[3], sleep - space - endcap + t.activ_enclosure))
            drawing.metal("VSS", x - half, 0, x + half, high + endcap)

        drawing.finish(["SLEEP", "VDD", "VDDV", "VSS"], layers={"VDD": "Metal2"})

    def gate_contacts(self, drawing, places, y):
        """Contacts from the PMOS gate bar to the SLEEP strap."""
        t = drawing.template
        half = t.contact // 2
        for x in places:
            drawing.box("Cont.drawing", x - half, y, x + half, y + t.contact)
