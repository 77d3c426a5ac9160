"""bijou_aoai211: Y = !(A (B + C D)), one gate column per finger, the C-D chain nodes uncontacted."""

import math

from bijou.pcell import BijouCell
from bijou.cells import sizes

# Inputs of the gate columns, left to right. The NMOS runs Y A stack A Y A stack B VSS B stack,
# then C chain D VSS D chain C stack C chain D VSS, where each chain node is the uncontacted
# diffusion between its two gates. The PMOS runs VDD A Y, a break, then branch B Y B branch C VDD
# D branch C VDD D branch over the columns listed in PMOS_COLUMNS.
COLUMNS = "AAABBCDDCCD"
CHAINS = (5, 7, 9)
PMOS_COLUMNS = (0, 3, 4, 5, 7, 9, 10)

# The PMOS of column 9 sits one contacted pitch left of column 10, because the two PMOS are in
# parallel and need a contact between them where the NMOS has only a chain node.
JOGGED = 9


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
        if len({finger["P" + net] for net in "ABCD"}) != 1:
            raise ValueError(f"{name}: the PMOS fingers are drawn at one width")
        width, centres = drawing.logic_row(size["sites"])
        half = t.contact // 2
        half_gate = t.gate_length // 2
        half_pin = t.pin_width // 2
        pad = half + t.poly_enclosure
        endcap = t.metal_endcap

        # gate columns, a contacted pitch apart except across a chain node
        contacted = t.gate_length + 2 * t.contact_to_gate + t.contact
        series = t.gate_length + t.poly_space
        pitches = [series if k in CHAINS else contacted for k in range(len(COLUMNS) - 1)]
        span = 2 * t.diffusion + t.gate_length + sum(pitches)
        left = t.down((width - span) // 2)
        right = left + span
        if left < t.pmos_side or width - right < t.pmos_side:
            raise ValueError(f"{len(COLUMNS)} gate columns do not fit {size['sites']} sites")
        gates = [left + t.diffusion + half_gate]
        for pitch in pitches:
            gates.append(gates[-1] + pitch)
        gaps = ([left + t.activ_enclosure + half] + [(a + b) // 2 for a, b in zip(gates, gates[1:])]
                + [right - t.activ_enclosure - half])
        pmos_x = {k: gates[k] for k in PMOS_COLUMNS}
        pmos_x[JOGGED] = gates[JOGGED + 1] - contacted
        order = [pmos_x[k] for k in PMOS_COLUMNS]
        if any(b - a < contacted for a, b in zip(order, order[1:])):
            raise ValueError("PMOS gates closer than a contacted pitch")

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
                    raise ValueError(f"no room for the diffusion step between columns {k} and {k + 1}")
                drawing.box("Activ.drawing", start, t.nmos_bottom, end, top)
                start = end
        nmos_top = max(nmos_tops)

        # PMOS diffusion, broken where two PMOS gates are far enough apart
        pmos_bottom = t.pmos_top - finger["PA"]
        strips = []
        for x in order:
            x1, x2 = x - half_gate - t.diffusion, x + half_gate + t.diffusion
            if strips and x1 - strips[-1][1] < t.rule("Act_b"):
                strips[-1][1] = x2
            else:
                strips.append([x1, x2])
        if len(strips) != 2:
            raise ValueError(f"the PMOS diffusion falls into {len(strips)} pieces, not 2")
        for x1, x2 in strips:
            drawing.box("Activ.drawing", x1, pmos_bottom, x2, t.pmos_top)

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
        gate_high = pmos_bottom - t.poly_contact_to_activ - t.contact
        if gate_high < lane_low + t.metal_width + t.metal_space:
            raise ValueError("no room for two rows of gate contacts between the diffusions")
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
        if y_lane < pmos_bottom + t.activ_enclosure or vdd_bottom + endcap + t.contact + t.activ_enclosure > t.pmos_top:
            raise ValueError("no room for the PMOS lanes")

        # gate contacts: A, B and the lone C on the lower row, the C pair and the D fingers on the upper
        low_pad = (gate_low - t.poly_enclosure, gate_low + t.contact + t.poly_enclosure)
        high_pad = (gate_high - t.poly_enclosure, gate_high + t.contact + t.poly_enclosure)
        if low_pad[0] - nmos_top < t.poly_to_activ or pmos_bottom - high_pad[1] < t.poly_to_activ:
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

        # The lone D contact keeps Gat.b from the corner of the C pair's poly below it.
        rise = high_pad[0] - (low_pad[0] + t.gate_length)
        reach = 0 if rise >= t.poly_space else t.up(math.sqrt(t.poly_space ** 2 - rise ** 2))
        lone_d = max(gates[10], gates[9] + half_gate + reach + pad)

        # poly: gate columns, then the pads and bars that join the fingers of one input
        poly_bottom = t.nmos_bottom - t.poly_endcap
        poly_top = t.pmos_top + t.poly_endcap
        tops = {k: poly_top for k in PMOS_COLUMNS if k != JOGGED}
        tops.update({1: low_pad[1], 2: low_pad[1], 6: high_pad[1], 8: low_pad[1], 9: low_pad[0] + t.gate_length})
        for k, x in enumerate(gates):
            drawing.box("GatPoly.drawing", x - half_gate, poly_bottom, x + half_gate, tops[k])
        drawing.box("GatPoly.drawing", pmos_x[JOGGED] - half_gate, low_pad[0], pmos_x[JOGGED] + half_gate, poly_top)
        drawing.box("GatPoly.drawing", min(gates[0] - half_gate, a_x - pad), low_pad[0],
                    max(gates[2] + half_gate, a_x + pad), low_pad[1])
        drawing.box("GatPoly.drawing", gates[3] - half_gate, low_pad[0], gates[4] + half_gate, low_pad[1])
        drawing.box("GatPoly.drawing", lone_c - pad, low_pad[0], max(lone_c + pad, gates[5] + half_gate), low_pad[1])
        drawing.box("GatPoly.drawing", gates[6] - half_gate, high_pad[0], gates[7] + half_gate, high_pad[1])
        drawing.box("GatPoly.drawing", gates[8] - half_gate, low_pad[0], gaps[9] + pad, low_pad[1])
        drawing.box("GatPoly.drawing", gates[8] - half_gate, low_pad[0], gates[9] + half_gate, low_pad[0] + t.gate_length)
        drawing.box("GatPoly.drawing", lone_d - pad, high_pad[0], lone_d + pad, high_pad[1])
        if gaps[9] + pad < pmos_x[JOGGED] + half_gate:
            raise ValueError("the jogged C gate leaves the C pad")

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

        # inputs: contacts under the pins, the C pair along the lower lane, the D pair along the upper
        for x in (a_x, b_x, lone_c):
            cut(x, gate_low)
        cut(gaps[9], gate_low)
        drawing.metal("C", gaps[9] - half - endcap, gate_low, gaps[9] + half + endcap, gate_low + t.contact)
        drawing.metal("C", pin_x["C"], lane_low, gaps[9] + half + endcap, lane_low + t.metal_width)
        for x in (gaps[7], lone_d):
            cut(x, gate_high)
            drawing.metal("D", x - half - endcap, gate_high, x + half + endcap, gate_high + t.contact)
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

        # PMOS: Y on the lower lane, branch on the one above, VDD to the rail
        pmos = (pmos_bottom, t.pmos_top)
        drawing.metal("Y", gaps[1] - half - endcap, y_lane, gaps[4] + half + endcap, y_lane + t.contact)
        drawing.metal("branch", gaps[3] - half - endcap, p_lane, gaps[11] + half + endcap, p_lane + t.contact)
        first, last = contacts(gaps[1], y_lane, top_clear, pmos)
        drawing.metal("Y", gaps[1] - half, y_lane, gaps[1] + half, last + endcap)
        cut(gaps[4], y_lane)
        first, last = contacts(gaps[3], p_lane, top_clear, pmos)
        drawing.metal("branch", gaps[3] - half, p_lane, gaps[3] + half, last + endcap)
        for x in (gaps[5], (pmos_x[7] + pmos_x[JOGGED]) // 2, gaps[11]):
            first, last = contacts(x, y_lane, top_clear, pmos)
            drawing.metal("branch", x - half, first - endcap, x + half, last + endcap)
        first, last = contacts(gaps[0], y_lane, t.height, pmos)
        drawing.metal("VDD", gaps[0] - half, first - endcap, gaps[0] + half, t.height)
        for x in ((pmos_x[5] + pmos_x[7]) // 2, (pmos_x[JOGGED] + pmos_x[10]) // 2):
            first, last = contacts(x, vdd_bottom, t.height, pmos)
            drawing.metal("VDD", x - half, first - endcap, x + half, t.height)
        drawing.finish(["A", "B", "C", "D", "Y", "VDD", "VSS"])
