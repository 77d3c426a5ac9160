"""bijou_mux2: Y = S ? D1 : D0, inverted data through two transmission gates into an output inverter."""

from bijou.pcell import BijouCell
from bijou.cells import sizes

# Gate columns, left to right, with the diffusion between them:
#   NMOS  Y [passed] VSS [D0] D0_bar [S_bar] passed [S] D1_bar [D1] VSS [S] S_bar
#   PMOS  Y [passed] VDD [D0] D0_bar [S] passed [S_bar] D1_bar [D1] VDD [S] S_bar
# The two pass gates take their selects crossed, so S runs in poly from the PMOS gate of the first
# to the NMOS gate of the second and S_bar crosses it in Metal1. The pass node then cannot reach
# the output inverter through the middle: it leaves in lanes along the bottom of the NMOS and the
# top of the PMOS, passing the D0_bar contacts, and climbs over the D0 gate. S and S_bar leave to
# the right in the same lanes and climb over the D1 gate.
STAGES = ("output", "data", "pass", "pass", "data", "select")


class Mux2(BijouCell):
    function = "mux2"

    def __init__(self):
        super().__init__()
        self.param("drive", self.TypeInt, "Drive", default=1)

    def variant_name(self):
        return f"bijou_mux2_{self.drive}"

    def draw(self, drawing):
        t = drawing.template
        name = self.variant_name()
        size = sizes(name)
        wn, wp = drawing.stage_widths(name, size, STAGES)
        width, centres = drawing.logic_row(size["sites"])
        half = t.contact // 2
        half_gate = t.gate_length // 2
        half_pin = t.pin_width // 2
        pad = half + t.poly_enclosure
        endcap = t.metal_endcap
        space = t.metal_space

        # horizontal pitches: gate to its contact, a climbing wire beside a contact, a pin beside a wire
        contacted = half_gate + t.contact_to_gate + half
        climb = half + space + half
        beside = half_pin + space + half
        inside = half_pin - half
        site = lambda x: next((centre for centre in centres if centre >= x), None)

        # gate columns and the contact columns beside them, left to right
        gates, gaps = [0] * 6, [0] * 7
        pin_y = centres[0]
        gates[0] = max(pin_y + beside, t.pmos_side + t.activ_enclosure + half + contacted)
        gaps[0], gaps[1] = gates[0] - contacted, gates[0] + contacted
        pin_d0 = site(gates[0] + beside)
        gaps[2] = max(gaps[1] + 2 * climb, pin_d0 + beside)
        gates[1] = gaps[2] - climb
        gates[2] = gaps[2] + contacted
        gaps[3] = gates[2] + contacted
        gates[3] = gaps[3] + climb
        gaps[4] = gates[3] + climb
        gates[4] = gaps[4] + climb
        gaps[5] = gates[4] + climb
        pin_right = site(gaps[4] + beside)
        if pin_right is None:
            raise ValueError(f"no site for the S and D1 pins in {size['sites']} sites")
        d0_x = min(gates[1], pin_d0 + inside)
        d1_x = pin_right - inside
        s_x = max(gates[4] + half_gate + t.poly_space + pad, pin_right - inside)
        if s_x > pin_right + inside or d0_x < pin_d0 - inside:
            raise ValueError("a gate contact is not under its pin")
        gates[5] = max(gaps[5] + contacted, d1_x + pad + t.poly_space + half_gate,
                       pin_right + beside - contacted)
        gaps[6] = gates[5] + contacted
        left, right = gaps[0] - half - t.activ_enclosure, gaps[6] + half + t.activ_enclosure
        if left < t.pmos_side or width - right < t.pmos_side:
            raise ValueError(f"six gate columns do not fit {size['sites']} sites")

        # levels: lanes along the diffusion edges, runs clear of the rail contacts, gate contacts
        nmos_top = t.nmos_bottom + wn
        pmos_bottom = [t.pmos_top - width_p for width_p in wp]
        rail = t.rail_width // 2
        lane_n = max(t.nmos_bottom + t.activ_enclosure, rail + space + endcap)
        lane_p = min(t.pmos_top - t.activ_enclosure, t.height - rail - space - endcap) - t.contact
        drain_n = lane_n + t.contact + space + endcap
        drain_p = lane_p - space - endcap - t.contact
        if drain_n + t.contact + t.activ_enclosure > nmos_top:
            raise ValueError(f"NMOS of {wn} nm hold no drain contact above the lane")
        if drain_p - t.activ_enclosure < max(pmos_bottom[1:5]):
            raise ValueError("the pass gate and data PMOS hold no drain contact under the lane")
        vss_contact = t.nmos_bottom + t.activ_enclosure
        vdd_contact = t.pmos_top - t.activ_enclosure - t.contact
        run_n = vss_contact + t.contact + endcap + space
        run_p = vdd_contact - endcap - space - t.contact
        gate_low = nmos_top + t.poly_contact_to_activ
        crossing = gate_low + t.contact + t.poly_enclosure + t.poly_space
        gate_high = crossing + t.gate_length + t.poly_space + t.poly_enclosure
        if gate_high + t.contact + t.poly_contact_to_activ > min(pmos_bottom[2:4]):
            raise ValueError("no room between the pass gate diffusions for the crossed selects")
        if gate_low + t.contact > pmos_bottom[0] - t.poly_contact_to_activ:
            raise ValueError("no room for the output gate contact")

        # pin bars, two tracks each: S low and D1 high on the right, D0 between the runs on the left
        bar = lambda track: (t.tracks[track] - t.via_pad // 2, t.tracks[track + 1] + t.via_pad // 2)
        lowest = lambda y: next(k for k in range(len(t.tracks) - 1) if bar(k)[0] >= y)
        s_bar = bar(lowest(run_n))
        d1_bar = bar(lowest(s_bar[1] + space))
        d0_bar = bar(lowest(run_n + t.contact + space))
        d0_y = max(gate_low, d0_bar[0] + endcap)
        s_y = gate_low
        d1_y = max(d1_bar[0] + endcap, s_y + t.contact + 2 * t.poly_enclosure + t.poly_space)
        checks = [(s_y + t.contact + endcap <= s_bar[1], "the S contact leaves its pin"),
                  (d1_bar[1] + space <= run_p, "the D1 pin reaches the S_bar run"),
                  (d0_bar[1] + space <= run_p, "the D0 pin reaches the pass node run"),
                  (d0_y + t.contact + endcap <= d0_bar[1], "the D0 contact leaves its pin"),
                  (d1_y + t.contact + t.poly_contact_to_activ <= min(pmos_bottom[4:]),
                   "the D1 contact is too close to the PMOS"),
                  (d0_y + t.contact + t.poly_contact_to_activ <= pmos_bottom[1],
                   "the D0 contact is too close to the PMOS")]
        for passed, problem in checks:
            if not passed:
                raise ValueError(problem)

        # diffusions: one NMOS strip, and the PMOS stepped Act.c past the wider gate
        drawing.box("Activ.drawing", left, t.nmos_bottom, right, nmos_top)
        start = left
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

        # poly: full columns for the inverters, split columns for the pass gates
        bottom, top = t.nmos_bottom - t.poly_endcap, t.pmos_top + t.poly_endcap
        poly = lambda x1, y1, x2, y2: drawing.box("GatPoly.drawing", x1, y1, x2, y2)
        for x in (gates[0], gates[1], gates[4], gates[5]):
            poly(x - half_gate, bottom, x + half_gate, top)
        low_pad = (gate_low - t.poly_enclosure, gate_low + t.contact + t.poly_enclosure)
        high_pad = (gate_high - t.poly_enclosure, gate_high + t.contact + t.poly_enclosure)
        poly(gates[0] - pad, low_pad[0], gates[0] + pad, low_pad[1])
        poly(d0_x - pad, d0_y - t.poly_enclosure, max(d0_x + pad, gates[1] + half_gate),
             d0_y + t.contact + t.poly_enclosure)
        poly(min(gates[4] - half_gate, d1_x - pad), d1_y - t.poly_enclosure, d1_x + pad,
             d1_y + t.contact + t.poly_enclosure)
        poly(s_x - pad, low_pad[0], gates[5] + half_gate, low_pad[1])
        if d1_x + pad + t.poly_space > gates[5] - half_gate or s_x - pad - t.poly_space < gates[4] + half_gate:
            raise ValueError("the D1 and S gate pads are too close to the next column")

        # S_bar on the first pass gate's NMOS, its contact clear of the D0_bar wire
        sb_x = gaps[2] + climb
        poly(gates[2] - half_gate, bottom, gates[2] + half_gate, low_pad[1])
        poly(gates[2] - half_gate, low_pad[0], sb_x + pad, low_pad[1])
        # S from the first pass gate's PMOS down and across to the second's NMOS
        poly(gates[2] - half_gate, crossing, gates[2] + half_gate, top)
        poly(gates[2] - half_gate, crossing, gates[3] + half_gate, crossing + t.gate_length)
        poly(gates[3] - half_gate, bottom, gates[3] + half_gate, crossing + t.gate_length)
        poly(gates[3] - pad, low_pad[0], gates[3] + pad, low_pad[1])
        # S_bar on the second pass gate's PMOS
        poly(gates[3] - half_gate, high_pad[0], gates[3] + half_gate, top)
        poly(gates[3] - pad, high_pad[0], gates[3] + pad, high_pad[1])
        if sb_x + pad + t.poly_space > gates[3] - pad:
            raise ValueError("the two pass gates' gate pads are too close")

        def cut(x, y):
            drawing.box("Cont.drawing", x - half, y, x + half, y + t.contact)

        metal = drawing.metal

        # pins first, so that each label lands on its pin bar
        metal("D0", pin_d0 - half_pin, d0_bar[0], pin_d0 + half_pin, d0_bar[1])
        metal("D1", pin_right - half_pin, d1_bar[0], pin_right + half_pin, d1_bar[1])
        metal("S", pin_right - half_pin, s_bar[0], pin_right + half_pin, s_bar[1])
        metal("Y", pin_y - half_pin, d0_bar[0], pin_y + half_pin, d0_bar[1])

        # Y: one drain contact each, below and above the pass node's climb over the output gate. The
        # wire between them runs inside the pin's outer edge, because a neighbour's wide Metal1 at
        # its own pin margin needs M1.e to any edge beside it for more than M1.e's run.
        wire = pin_y + half_pin - t.metal_width
        if wire < t.rule("M1_e") - (pin_y - half_pin):
            raise ValueError("the Y wire is too close to the cell side")
        metal("Y", wire, vss_contact, pin_y + half_pin, vdd_contact + t.contact)
        for y in (vss_contact, vdd_contact):
            cut(gaps[0], y)
            metal("Y", wire, y, gaps[0] + half + endcap, y + t.contact)

        # rails
        for x in (gaps[1], gaps[5]):
            cut(x, vss_contact)
            metal("VSS", x - half, 0, x + half, vss_contact + t.contact + endcap)
            cut(x, vdd_contact)
            metal("VDD", x - half, vdd_contact - endcap, x + half, t.height)

        # drains of the data inverters, each a wire from NMOS to PMOS
        for x, net in ((gaps[2], "D0_bar"), (gaps[4], "D1_bar")):
            cut(x, drain_n)
            cut(x, drain_p)
            metal(net, x - half, drain_n - endcap, x + half, drain_p + t.contact + endcap)

        # passed: both lanes from the pass gates, up over the D0 gate, and across to the output gate
        cut(gaps[3], lane_n)
        cut(gaps[3], lane_p)
        metal("passed", gaps[3] - half, lane_n - endcap, gaps[3] + half, lane_n + t.contact + endcap)
        metal("passed", gaps[3] - half, lane_p - endcap, gaps[3] + half, lane_p + t.contact + endcap)
        metal("passed", gates[1] - half, lane_n, gaps[3] + half, lane_n + t.contact)
        metal("passed", gates[1] - half, lane_p, gaps[3] + half, lane_p + t.contact)
        metal("passed", gates[1] - half, lane_n, gates[1] + half, run_n + t.contact)
        metal("passed", gates[1] - half, run_p, gates[1] + half, lane_p + t.contact)
        metal("passed", gates[0] - half, run_n, gates[1] + half, run_n + t.contact)
        metal("passed", gates[0] - half, run_p, gates[1] + half, run_p + t.contact)
        metal("passed", gates[0] - half, run_n, gates[0] + half, run_p + t.contact)
        cut(gates[0], gate_low)

        # D0 under its pin
        cut(d0_x, d0_y)

        # S_bar: first pass gate's NMOS, across S, up over the second pass gate, then right to the
        # select inverter's drains
        cut(sb_x, gate_low)
        cut(gates[3], gate_high)
        metal("S_bar", sb_x - half, gate_low - endcap, sb_x + half, gate_high + t.contact)
        metal("S_bar", sb_x - half, gate_high, gates[3] + half, gate_high + t.contact)
        metal("S_bar", gates[3] - half, gate_high - endcap, gates[3] + half, lane_p + t.contact)
        metal("S_bar", gates[3] - half, lane_p, gates[4] + half, lane_p + t.contact)
        metal("S_bar", gates[4] - half, run_p, gates[4] + half, lane_p + t.contact)
        metal("S_bar", gates[4] - half, run_p, gaps[6] + half, run_p + t.contact)
        n_low, _ = drawing.inner_column(gaps[6], t.nmos_bottom, nmos_top)
        _, p_high = drawing.inner_column(gaps[6], pmos_bottom[-1], t.pmos_top)
        metal("S_bar", gaps[6] - half, n_low - endcap, gaps[6] + half, p_high + endcap)

        # S: second pass gate's NMOS, down to the lane, up over the D1 gate and into its pin
        cut(gates[3], gate_low)
        metal("S", gates[3] - half, lane_n, gates[3] + half, gate_low + t.contact + endcap)
        metal("S", gates[3] - half, lane_n, gates[4] + half, lane_n + t.contact)
        metal("S", gates[4] - half, lane_n, gates[4] + half, run_n + t.contact)
        metal("S", gates[4] - half, run_n, pin_right + half_pin, run_n + t.contact)
        cut(s_x, s_y)

        # D1 under its pin
        cut(d1_x, d1_y)
        drawing.finish(["D0", "D1", "S", "Y", "VDD", "VSS"])
