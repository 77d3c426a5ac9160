"""bijou_aoai211: Y = !(A (B + C D)), one gate column per finger, the C-D chain nodes uncontacted."""

from bijou.pcell import BijouCell
from bijou.cells import sizes

# Inputs of the gate columns, left to right. The NMOS runs Y A stack A Y A stack B VSS B stack,
# then C chain D VSS D chain C stack C chain D VSS, where each chain node is the uncontacted
# diffusion between its two gates. The PMOS sits on every column but the first: Y A VDD A Y, a
# break, then branch B Y B branch C VDD D branch D VDD C branch C VDD D branch.
COLUMNS = "AAABBCDDCCD"
PMOS_COLUMNS = tuple(range(1, len(COLUMNS)))

# Every PMOS node joins three devices or more, so each PMOS gap is contacted and the columns keep
# the contacted pitch across the NMOS chain nodes too. The gap after column BREAK is two pitches,
# where the PMOS breaks between its A and its B diffusion.
BREAK = 2


class Aoai211(BijouCell):
    function = "aoai211"

    def __init__(self):
        super().__init__()
        self.param("drive", self.TypeInt, "Drive", default=1)

    def variant_name(self):
        return f"bijou_aoai211_{self.drive}"

    def draw(self, drawing):
        t = drawing.template
        name = self.variant_name()
        size = sizes(name)
        finger = size["finger"]
        drawn = {f"N{net}": COLUMNS.count(net) for net in "ABCD"}
        drawn.update({f"P{net}": sum(COLUMNS[k] == net for k in PMOS_COLUMNS) for net in "ABCD"})
        if size["fingers"] != drawn or size["columns"] != len(COLUMNS):
            raise ValueError(f"{name} has the fingers {size['fingers']}; the layout draws {drawn}")
        for net in "ABCD":
            t.check_column(finger["N" + net], finger["P" + net])
        if finger["PC"] != finger["PD"]:
            raise ValueError(f"{name}: the PMOS C and D fingers are drawn at one width")
        width, centres = drawing.logic_row(size["sites"])
        half = t.contact // 2
        half_gate = t.gate_length // 2
        half_pin = t.pin_width // 2
        pad = half + t.poly_enclosure
        endcap = t.metal_endcap

        # gate columns a contacted pitch apart, placed as far right as the PMOS side allows
        contacted = t.gate_length + 2 * t.contact_to_gate + t.contact
        pitches = [2 * contacted if k == BREAK else contacted for k in range(len(COLUMNS) - 1)]
        span = 2 * t.diffusion + t.gate_length + sum(pitches)
        left = t.down(width - t.pmos_side - span)
        right = left + span
        if left < t.nmos_side:
            raise ValueError(f"{len(COLUMNS)} gate columns do not fit {size['sites']} sites")
        gates = [left + t.diffusion + half_gate]
        for pitch in pitches:
            gates.append(gates[-1] + pitch)
        gaps = ([left + t.activ_enclosure + half] + [(a + b) // 2 for a, b in zip(gates, gates[1:])]
                + [right - t.activ_enclosure - half])
        if gates[PMOS_COLUMNS[0]] - half_gate - t.diffusion < t.pmos_side:
            raise ValueError(f"the PMOS does not fit {size['sites']} sites")

        # NMOS diffusion, stepped where the finger width changes, Act.c past the wider gate
        nmos_tops = [t.nmos_bottom + finger["N" + net] for net in COLUMNS]
        start = left
        for k, top in enumerate(nmos_tops):
            if k == len(COLUMNS) - 1:
                drawing.box("Activ.drawing", start, t.nmos_bottom, right, top)
            elif nmos_tops[k + 1] != top:
                if top > nmos_tops[k + 1]:
                    end = t.up(gates[k] + half_gate + t.rule("Act_c"))
                else:
                    end = t.down(gates[k + 1] - half_gate - t.rule("Act_c"))
                if not gates[k] + half_gate < end < gates[k + 1] - half_gate:
                    raise ValueError(f"no room for the NMOS step between columns {k} and {k + 1}")
                drawing.box("Activ.drawing", start, t.nmos_bottom, end, top)
                start = end
        nmos_top = max(nmos_tops)

        # PMOS diffusion in two pieces, each stepped where the finger width changes
        bottoms = {k: t.pmos_top - finger["P" + COLUMNS[k]] for k in PMOS_COLUMNS}
        pieces = [[k for k in PMOS_COLUMNS if k <= BREAK], [k for k in PMOS_COLUMNS if k > BREAK]]
        space = (gates[BREAK + 1] - half_gate - t.diffusion) - (gates[BREAK] + half_gate + t.diffusion)
        if space < t.rule("Act_b"):
            raise ValueError("the two PMOS pieces are closer than Act.b")
        for piece in pieces:
            start = gates[piece[0]] - half_gate - t.diffusion
            for k in piece:
                if k == piece[-1]:
                    drawing.box("Activ.drawing", start, bottoms[k], gates[k] + half_gate + t.diffusion, t.pmos_top)
                elif bottoms[k + 1] != bottoms[k]:
                    if bottoms[k] < bottoms[k + 1]:
                        end = t.up(gates[k] + half_gate + t.rule("Act_c"))
                    else:
                        end = t.down(gates[k + 1] - half_gate - t.rule("Act_c"))
                    if not gates[k] + half_gate < end < gates[k + 1] - half_gate:
                        raise ValueError(f"no room for the PMOS step between columns {k} and {k + 1}")
                    drawing.box("Activ.drawing", start, bottoms[k], end, t.pmos_top)
                    start = end

        # PMOS contacts: between two gates as in the NMOS, and at the ends of the two pieces
        beside = t.contact_to_gate + half_gate + half
        pmos_y = [gates[1] - beside, gates[BREAK] + beside, gaps[4]]
        pmos_branch = [gates[BREAK + 1] - beside, gaps[5], gaps[7], gaps[9], gates[10] + beside]
        pmos_vdd = [gaps[2], gaps[6], gaps[8], gaps[10]]

        def pmos_activ(x):
            """The PMOS diffusion under a contact at x, where both sides of a step hold it."""
            near = [k for k in PMOS_COLUMNS if abs(gates[k] - x) <= contacted]
            return max(bottoms[k] for k in near), t.pmos_top

        # Metal1 lanes, bottom edges from the VSS rail up
        low = t.nmos_bottom + t.activ_enclosure
        if low < t.rail_width // 2 + t.metal_space:
            raise ValueError("NMOS contacts are too close to the VSS rail")
        vss_top = low + t.contact + endcap
        upper = vss_top + t.metal_space
        if upper + t.contact + t.activ_enclosure > nmos_top:
            raise ValueError("no room for a second row of NMOS contacts above the VSS straps")
        lane_low = upper + t.contact + t.metal_space
        gate_low = nmos_top + t.poly_contact_to_activ
        lane_high = gate_low + t.contact + t.metal_space
        gate_high = bottoms[COLUMNS.index("D")] - t.poly_contact_to_activ - t.contact
        if gate_high < lane_low + t.metal_width + t.metal_space:
            raise ValueError("no room for two rows of gate contacts between the diffusions")
        for k in PMOS_COLUMNS:
            if COLUMNS[k] in "AB" and gate_low + t.contact + t.poly_contact_to_activ > bottoms[k]:
                raise ValueError(f"gate contact of {COLUMNS[k]} is too close to its PMOS")
        pin_track = next((y for y in t.tracks if y - t.via_pad // 2 >= upper + t.contact + t.metal_space), None)
        if pin_track is None:
            raise ValueError("no Metal1 track for the input pins above the NMOS lanes")
        pin_bottom = min(gate_low - endcap, pin_track - t.via_pad // 2)
        pin_top = pin_track + t.track_pitch + t.via_pad // 2
        if pin_bottom < upper + t.contact + t.metal_space or lane_high + t.metal_width > pin_top:
            raise ValueError("the input pins do not span the gate contacts")
        y_lane = pin_top + t.metal_space
        p_lane = y_lane + t.contact + t.metal_space
        vdd_bottom = p_lane + t.contact + t.metal_space
        top_clear = t.height - t.rail_width // 2 - t.metal_space
        if y_lane < pmos_activ(gaps[4])[0] + t.activ_enclosure:
            raise ValueError("the PMOS Y lane is below the B diffusion")
        if vdd_bottom + endcap + t.contact + t.activ_enclosure > t.pmos_top:
            raise ValueError("no room for the PMOS lanes")

        # gate contacts: A, B and the lone C on the lower row, the D pair and the lone D on the upper
        low_pad = (gate_low - t.poly_enclosure, gate_low + t.contact + t.poly_enclosure)
        high_pad = (gate_high - t.poly_enclosure, gate_high + t.contact + t.poly_enclosure)
        if low_pad[0] - nmos_top < t.poly_to_activ or bottoms[COLUMNS.index("D")] - high_pad[1] < t.poly_to_activ:
            raise ValueError("gate contact poly is too close to the diffusion")
        clamp = lambda x, lowest, highest: max(lowest, min(highest, x))
        nearest = lambda x: min(centres, key=lambda centre: abs(centre - x))
        pin_x = {"Y": nearest((gaps[1] + gaps[2]) // 2)}
        pin_x["A"] = pin_x["Y"] - t.site_width
        pin_x["B"] = nearest(gaps[4])
        lone_c = clamp(gates[5], gates[4] + half_gate + t.poly_space + pad, gates[6] - half_gate - t.poly_space - pad)
        pin_x["C"] = nearest(lone_c)
        pin_x["D"] = nearest(gates[10])
        a_x = pin_x["A"]
        b_x = clamp(pin_x["B"], gates[3] - half_gate + pad, gates[4] + half_gate - pad)
        for net, x in (("A", a_x), ("B", b_x), ("C", lone_c)):
            if abs(x - pin_x[net]) > half_pin - half:
                raise ValueError(f"gate contact of {net} is not under its pin")
        if max(gates[2] + half_gate, a_x + pad) + t.poly_space > gates[3] - half_gate:
            raise ValueError("gate contact of A is too close to gate B")
        lone_d = max(gates[10], gates[9] + half_gate + t.poly_space + pad)
        if lone_d + pad + t.poly_space // 2 > width:
            raise ValueError("gate contact of the lone D is too close to the cell side")

        # poly: gate columns, then the pads and bars that join the fingers of one input
        poly_bottom = t.nmos_bottom - t.poly_endcap
        poly_top = t.pmos_top + t.poly_endcap
        for k, x in enumerate(gates):
            drawing.box("GatPoly.drawing", x - half_gate, poly_bottom, x + half_gate,
                        poly_top if k in PMOS_COLUMNS else low_pad[1])
        drawing.box("GatPoly.drawing", min(gates[0] - half_gate, a_x - pad), low_pad[0],
                    max(gates[2] + half_gate, a_x + pad), low_pad[1])
        drawing.box("GatPoly.drawing", gates[3] - half_gate, low_pad[0], gates[4] + half_gate, low_pad[1])
        drawing.box("GatPoly.drawing", min(lone_c - pad, gates[5] - half_gate), low_pad[0],
                    max(lone_c + pad, gates[5] + half_gate), low_pad[1])
        drawing.box("GatPoly.drawing", gates[6] - half_gate, high_pad[0], gates[7] + half_gate, high_pad[1])
        drawing.box("GatPoly.drawing", gates[8] - half_gate, low_pad[0], gates[9] + half_gate, low_pad[1])
        drawing.box("GatPoly.drawing", min(gates[10] - half_gate, lone_d - pad), high_pad[0], lone_d + pad, high_pad[1])

        def cut(x, y):
            drawing.box("Cont.drawing", x - half, y, x + half, y + t.contact)

        def contacts(x, bottom, top, activ):
            """Contacts at x whose metal stays within bottom and top; returns their span."""
            return drawing.contact_column(x, max(activ[0], bottom + endcap - t.activ_enclosure),
                                          min(activ[1], top - endcap + t.activ_enclosure))

        # pins first, so that each label lands on its pin bar
        for net in "ABCD":
            bottom = min(pin_bottom, lane_low) if net == "C" else pin_bottom
            drawing.metal(net, pin_x[net] - half_pin, bottom, pin_x[net] + half_pin, pin_top)
        drawing.metal("Y", pin_x["Y"] - half_pin, upper, pin_x["Y"] + half_pin, y_lane + t.contact)

        # inputs: contacts under the pins, the C pair along the lower lane, the D fingers along the upper
        for x in (a_x, b_x, lone_c, gaps[9]):
            cut(x, gate_low)
        drawing.metal("C", gaps[9] - half - endcap, gate_low, gaps[9] + half + endcap, gate_low + t.contact)
        drawing.metal("C", pin_x["C"], lane_low, gaps[9] + half + endcap, lane_low + t.metal_width)
        for x in (gaps[7], lone_d):
            cut(x, gate_high)
            drawing.metal("D", x - half - endcap, lane_high, x + half + endcap, gate_high + t.contact)
        drawing.metal("D", gaps[7] - half - endcap, lane_high, pin_x["D"], lane_high + t.metal_width)

        # NMOS: Y on the upper lane, stack under it on the lower lane and then along the upper
        for x in (gaps[0], gaps[2]):
            cut(x, upper)
        drawing.metal("Y", gaps[0] - half - endcap, upper, gaps[2] + half + endcap, upper + t.contact)
        cut(gaps[0], low)
        drawing.metal("Y", gaps[0] - half - endcap, low, gaps[0] + half + endcap, low + t.contact)
        drawing.metal("Y", gaps[0] - half, low, gaps[0] + half, upper + t.contact)
        for x in (gaps[1], gaps[3], gaps[5], gaps[9]):
            cut(x, low)
            drawing.metal("stack", x - half - endcap, low, x + half + endcap, low + t.contact)
        for x in (gaps[3], gaps[5], gaps[9]):
            drawing.metal("stack", x - half, low, x + half, upper + t.contact)
        cut(gaps[9], upper)
        drawing.metal("stack", gaps[1] - half - endcap, low, gaps[3] + half + endcap, low + t.contact)
        drawing.metal("stack", gaps[3] - half, upper, gaps[9] + half + endcap, upper + t.contact)

        # VSS to the rail, under the stack lane except at the right end
        for x in (gaps[4], gaps[7]):
            cut(x, low)
            drawing.metal("VSS", x - half, 0, x + half, vss_top)
        first, last = contacts(gaps[11], 0, pin_bottom - t.metal_space, (t.nmos_bottom, nmos_top))
        drawing.metal("VSS", gaps[11] - half, 0, gaps[11] + half, last + endcap)

        # PMOS: Y on the lower lane, branch on the one above, VDD to the rail. The Y between the
        # B fingers has its one contact on the lane, since the branch lane passes over it.
        drawing.metal("Y", pmos_y[0] - half - endcap, y_lane, pmos_y[-1] + half + endcap, y_lane + t.contact)
        for x in pmos_y[:2]:
            first, last = contacts(x, y_lane, top_clear, pmos_activ(x))
            drawing.metal("Y", x - half, y_lane, x + half, last + endcap)
        cut(pmos_y[-1], y_lane)
        drawing.metal("branch", pmos_branch[0] - half - endcap, p_lane, pmos_branch[-1] + half + endcap,
                      p_lane + t.contact)
        for x in pmos_branch:
            first, last = contacts(x, p_lane, top_clear, pmos_activ(x))
            drawing.metal("branch", x - half, p_lane, x + half, last + endcap)
        for x in pmos_vdd:
            first, last = contacts(x, vdd_bottom, t.height, pmos_activ(x))
            drawing.metal("VDD", x - half, first - endcap, x + half, t.height)
        drawing.finish(["A", "B", "C", "D", "Y", "VDD", "VSS"])
