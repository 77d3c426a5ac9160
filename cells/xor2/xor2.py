"""bijou_xor2: Y = A ^ B, a transmission gate and a clocked inverter of B_bar into an output inverter."""

from bijou.pcell import BijouCell
from bijou.cells import sizes

# Gate columns, left to right, with the diffusion between them:
#   NMOS  A_bar [A] VSS [B_bar] stack_n [A] xnor [A_bar] B_bar [B] VSS [xnor] Y
#   PMOS  A_bar [A] VDD [B_bar] stack_p [A_bar] xnor [A] B_bar [B] VDD [xnor] Y
# The clocked inverter and the pass gate take their selects crossed: A_bar runs in poly from the
# clocked PMOS gate to the pass NMOS gate, and A crosses it in Metal1. The stack node needs no
# contact, so B_bar runs from its inverter along the bottom of the NMOS to the clocked inverter's
# gate, and A and A_bar reach the select columns across the middle. The xnor node closes round the
# pass gate's column, so that A crosses the middle of it, and leaves over B_bar's drain to the
# output inverter.
STAGES = ("select", "clocked", "clocked", "pass", "data", "output")


class Xor2(BijouCell):
    function = "xor2"

    def __init__(self):
        super().__init__()
        self.param("drive", self.TypeInt, "Drive", default=1)

    def variant_name(self):
        return f"bijou_xor2_{self.drive}"

    def draw(self, drawing):
        t = drawing.template
        name = self.variant_name()
        size = sizes(name)
        wn, wp = drawing.stage_widths(name, size, STAGES)
        if len(set(wp[1:4])) != 1:
            raise ValueError(f"{name}: the clocked inverter and the pass gate share one PMOS width")
        width, centres = drawing.logic_row(size["sites"])
        half = t.contact // 2
        half_gate = t.gate_length // 2
        half_pin = t.pin_width // 2
        pad = half + t.poly_enclosure
        endcap = t.metal_endcap
        space = t.metal_space
        site = lambda x: next((centre for centre in centres if centre >= x), None)

        # horizontal pitches: gate to its contact, a wire beside a contact, a gate pad beside a gate
        contacted = half_gate + t.contact_to_gate + half
        climb = half + space + half
        pads = pad + t.poly_space + half_gate
        offset = climb - contacted

        # levels: a lane along the bottom of the NMOS, drains, gate contacts, the A and A_bar runs
        nmos_top = t.nmos_bottom + wn
        pmos_bottom = [t.pmos_top - width_p for width_p in wp]
        rail = t.rail_width // 2
        lane_n = max(t.nmos_bottom + t.activ_enclosure, rail + space + endcap)
        lane_p = min(t.pmos_top - t.activ_enclosure, t.height - rail - space - endcap) - t.contact
        drain_n = lane_n + t.contact + space
        drain_p = lane_p - space - endcap - t.contact
        vss_contact = t.nmos_bottom + t.activ_enclosure
        vdd_contact = t.pmos_top - t.activ_enclosure - t.contact
        gate_low = nmos_top + t.poly_contact_to_activ
        crossing = gate_low + t.contact + t.poly_enclosure + t.poly_space
        gate_high = crossing + t.gate_length + t.poly_space + t.poly_enclosure
        run_a = gate_low + t.contact + endcap + space
        run_p = vdd_contact - endcap - space - t.contact
        checks = [(drain_n + t.contact + t.activ_enclosure <= nmos_top, "the NMOS hold no drain contact above the lane"),
                  (drain_p - t.activ_enclosure >= max(pmos_bottom[:5]), "the PMOS hold no drain contact under the lane"),
                  (gate_high + t.contact + t.poly_contact_to_activ <= min(pmos_bottom[1:4]),
                   "no room between the select diffusions for the crossed selects"),
                  (run_a + t.contact + space <= gate_high, "no room for the A run under the A_bar run"),
                  (gate_low + t.contact + t.poly_contact_to_activ <= pmos_bottom[5], "no room for the output gate contact")]
        for passed, problem in checks:
            if not passed:
                raise ValueError(problem)

        # pin bars: A, B and Y on tracks 2 and 3
        bar = lambda track: (t.tracks[track] - t.via_pad // 2, t.tracks[track + 1] + t.via_pad // 2)
        low_bar = bar(2)
        if low_bar[1] < gate_low + t.contact + endcap:
            raise ValueError("the A and B pins do not reach their gate contacts")

        # gate columns and the contact columns beside them, left to right
        gates, gaps = [0] * 6, [0] * 7
        a_pin = centres[1]
        a_wall = a_pin - half_pin - space - half
        pmos_edge = t.pmos_side + t.activ_enclosure + half
        a_bar_n = min(a_wall, pmos_edge)
        if a_bar_n - half - t.activ_enclosure < t.nmos_side:
            raise ValueError(f"no room for the A_bar wall left of the A pin in {size['sites']} sites")
        gates[0] = max(pmos_edge, a_bar_n) + contacted
        a_x = a_pin - half_pin + half
        gaps[1] = gates[0] + contacted
        gates[1] = max(gaps[1] + contacted, a_x + 2 * pad + t.poly_space)
        gates[2] = gates[1] + pads
        gaps[3] = gates[2] + contacted
        gates[3] = gates[2] + 2 * pad + t.poly_space + offset
        loop = gates[3] + contacted
        gaps[4] = loop + climb
        gates[4] = gaps[4] + climb
        gaps[5] = gates[4] + climb
        gates[5] = gaps[5] + contacted
        gaps[6] = gates[5] + climb
        b_pin = site(gaps[4] + half + space + half_pin)
        y_pin = site(gaps[6])
        right = gaps[6] + half + t.activ_enclosure
        if y_pin is None or b_pin is None or width - right < t.pmos_side:
            raise ValueError(f"six gate columns do not fit {size['sites']} sites")
        b_x = b_pin
        if b_x + 2 * pad + t.poly_space > gates[5]:
            raise ValueError("the B gate pad is too close to the output gate's")
        if b_pin + half_pin + space + half > gates[5]:
            raise ValueError("the B pin reaches the xnor wire down to the output gate")
        y_wire = y_pin - half_pin
        if y_wire - space < gates[5] + half or y_pin + half_pin > width - space // 2:
            raise ValueError("the Y pin does not fit beside the output gate")
        # B_bar climbs from the lane clear of the VSS contact
        stack_x = max(gates[1], gaps[1] + climb)

        # diffusions: one NMOS strip, and the PMOS stepped Act.c past the wider gate
        left_n = a_bar_n - half - t.activ_enclosure
        left_p = gates[0] - contacted - half - t.activ_enclosure
        drawing.box("Activ.drawing", left_n, t.nmos_bottom, right, nmos_top)
        start = left_p
        for k, x in enumerate(gates):
            if k == len(gates) - 1:
                drawing.box("Activ.drawing", start, pmos_bottom[k], right, t.pmos_top)
            elif wp[k] != wp[k + 1]:
                if wp[k] > wp[k + 1]:
                    end = t.up(x + half_gate + t.rule("Act_c"))
                else:
                    end = t.down(gates[k + 1] - half_gate - t.rule("Act_c"))
                if not x + half_gate < end < gates[k + 1] - half_gate:
                    raise ValueError(f"no room for the PMOS step between columns {k} and {k + 1}")
                drawing.box("Activ.drawing", start, pmos_bottom[k], end, t.pmos_top)
                start = end

        # poly: full columns for the inverters, split columns for the select pair
        bottom, top = t.nmos_bottom - t.poly_endcap, t.pmos_top + t.poly_endcap
        poly = lambda x1, y1, x2, y2: drawing.box("GatPoly.drawing", x1, y1, x2, y2)
        low_pad = (gate_low - t.poly_enclosure, gate_low + t.contact + t.poly_enclosure)
        high_pad = (gate_high - t.poly_enclosure, gate_high + t.contact + t.poly_enclosure)
        for x in (gates[0], gates[1], gates[4], gates[5]):
            poly(x - half_gate, bottom, x + half_gate, top)
        poly(min(gates[0] - half_gate, a_x - pad), low_pad[0], a_x + pad, low_pad[1])
        poly(gates[1] - pad, low_pad[0], gates[1] + pad, low_pad[1])
        poly(gates[4] - half_gate, low_pad[0], b_x + pad, low_pad[1])
        poly(gates[5] - pad, low_pad[0], gates[5] + pad, low_pad[1])
        # A on the clocked NMOS, its contact right of the column
        a_low = gates[2] + offset
        poly(gates[2] - half_gate, bottom, gates[2] + half_gate, low_pad[1])
        poly(gates[2] - half_gate, low_pad[0], a_low + pad, low_pad[1])
        # A_bar from the clocked PMOS down and across to the pass NMOS
        poly(gates[2] - half_gate, crossing, gates[2] + half_gate, top)
        poly(gates[2] - pad, high_pad[0], gates[2] + pad, high_pad[1])
        poly(gates[2] - half_gate, crossing, gates[3] + half_gate, crossing + t.gate_length)
        poly(gates[3] - half_gate, bottom, gates[3] + half_gate, crossing + t.gate_length)
        # A on the pass PMOS, its contact left of the column
        a_high = gates[3] - offset
        poly(gates[3] - half_gate, high_pad[0], gates[3] + half_gate, top)
        poly(a_high - pad, high_pad[0], gates[3] + half_gate, high_pad[1])
        if a_high - pad - t.poly_space < gates[2] + pad or a_low + pad + t.poly_space > gates[3] - half_gate:
            raise ValueError("the select gate pads are too close")

        def cut(x, y):
            drawing.box("Cont.drawing", x - half, y, x + half, y + t.contact)

        metal = drawing.metal

        # pins first, so that each label lands on its pin bar
        metal("A", a_pin - half_pin, low_bar[0], a_pin + half_pin, run_a + t.contact)
        metal("B", b_pin - half_pin, low_bar[0], b_pin + half_pin, low_bar[1])
        metal("Y", y_wire, low_bar[0], y_pin + half_pin, low_bar[1])

        # rails
        for x in (gaps[1], gaps[5]):
            cut(x, vss_contact)
            metal("VSS", x - half, 0, x + half, vss_contact + t.contact + endcap)
            cut(x, vdd_contact)
            metal("VDD", x - half, vdd_contact - endcap, x + half, t.height)

        # A_bar: the wall at the left edge, then the run over the A pin to the clocked PMOS gate
        cut(a_bar_n, drain_n)
        cut(gates[0] - contacted, drain_p)
        metal("A_bar", a_bar_n - half, drain_n - endcap, a_bar_n + half, gate_high + t.contact)
        metal("A_bar", a_bar_n - half, gate_high, gates[0] - contacted + half, drain_p + t.contact + endcap)
        metal("A_bar", a_bar_n - half, gate_high, gates[2] + half + endcap, gate_high + t.contact)
        cut(gates[2], gate_high)

        # A: its gate, the run to the select pair, down to the clocked NMOS and up to the pass PMOS
        cut(a_x, gate_low)
        metal("A", a_pin - half_pin, run_a, a_high + half, run_a + t.contact)
        cut(a_low, gate_low)
        metal("A", a_low - half, gate_low - endcap, a_low + half, run_a + t.contact)
        cut(a_high, gate_high)
        metal("A", a_high - half, run_a, a_high + half, gate_high + t.contact + endcap)

        # B_bar: the wall at its inverter, the lane along the NMOS, and up to the clocked gate
        cut(gaps[4], lane_n)
        cut(gaps[4], drain_p)
        metal("B_bar", gaps[4] - half, lane_n, gaps[4] + half, drain_p + t.contact + endcap)
        metal("B_bar", stack_x - half, lane_n, gaps[4] + half + endcap, lane_n + t.contact)
        metal("B_bar", stack_x - half, lane_n, stack_x + half, gate_low + t.contact + endcap)
        metal("B_bar", gates[1] - half, gate_low - endcap, stack_x + half, gate_low + t.contact + endcap)
        cut(gates[1], gate_low)

        # xnor: both drains, round the pass gate column, over B_bar's drain and down to the output gate
        cut(gaps[3], drain_n)
        cut(gaps[3], drain_p)
        metal("xnor", gaps[3] - half - endcap, drain_n, loop + half, drain_n + t.contact)
        metal("xnor", gaps[3] - half - endcap, drain_p, loop + half, drain_p + t.contact)
        metal("xnor", loop - half, drain_n, loop + half, lane_p + t.contact)
        metal("xnor", loop - half, lane_p, gates[4] + half, lane_p + t.contact)
        metal("xnor", gates[4] - half, run_p, gates[4] + half, lane_p + t.contact)
        metal("xnor", gates[4] - half, run_p, gates[5] + half, run_p + t.contact)
        metal("xnor", gates[5] - half, gate_low - endcap, gates[5] + half, run_p + t.contact)
        cut(gates[5], gate_low)

        # B under its pin
        cut(b_x, gate_low)

        # Y: one drain contact each in the lanes, joined inside the pin's outer edge. A neighbour's wide
        # Metal1 at its own pin margin needs M1.e to any edge beside it for more than M1.e's run.
        metal("Y", y_wire, lane_n - endcap, y_wire + t.metal_width, lane_p + t.contact + endcap)
        for y in (lane_n, lane_p):
            cut(gaps[6], y)
            metal("Y", gaps[6] - half, y - endcap, y_wire + t.metal_width, y + t.contact + endcap)
        drawing.finish(["A", "B", "Y", "VDD", "VSS"])
