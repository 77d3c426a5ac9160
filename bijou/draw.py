"""Drawing helpers on the kit's layers, in integer nanometres."""

import klayout.db as db

from bijou.template import Box, default


class Drawing:
    """One cell being drawn: shapes go into `cell` of `layout` (database unit 1 nm)."""

    def __init__(self, layout, cell, template=None):
        self.layout = layout
        self.cell = cell
        self.template = template or default()
        self.kit = self.template.kit
        self.nets = {}

    def layer(self, name):
        number, datatype = self.kit.layer(name)
        return self.layout.layer(number, datatype)

    def box(self, name, x1, y1, x2, y2):
        if x2 <= x1 or y2 <= y1:
            raise ValueError(f"empty {name} box ({x1}, {y1}; {x2}, {y2})")
        self.cell.shapes(self.layer(name)).insert(db.Box(x1, y1, x2, y2))
        return Box(x1, y1, x2, y2)

    def text(self, name, string, x, y):
        self.cell.shapes(self.layer(name)).insert(db.Text(string, db.Trans(x, y)))

    def metal(self, net, x1, y1, x2, y2, layer="Metal1"):
        """Metal of a net, Metal1 unless another layer is given; a net that is a port gets its pin
        shapes from these in finish()."""
        box = self.box(f"{layer}.drawing", x1, y1, x2, y2)
        self.nets.setdefault((layer, net), []).append(box)
        return box

    def via1(self, x, y):
        """A Via1 centred at x, y; the metal around it is drawn by the caller."""
        half = self.template.via // 2
        return self.box("Via1.drawing", x - half, y - half, x + half, y + half)

    def finish(self, ports, layers=None):
        """Pin shapes over all the metal of each port on its layer (Metal1 unless `layers` names
        another), and one label on its first shape."""
        layers = layers or {}
        for net in ports:
            layer = layers.get(net, "Metal1")
            if (layer, net) not in self.nets:
                raise ValueError(f"port {net} has no {layer}")
            for box in self.nets[layer, net]:
                self.box(f"{layer}.pin", box.x1, box.y1, box.x2, box.y2)
            first = self.nets[layer, net][0]
            self.text(f"{layer}.text", net, (first.x1 + first.x2) // 2, (first.y1 + first.y2) // 2)

    def column_span(self, y1, y2, enclosure=None):
        """Where contact_column puts its contacts between y1 and y2: (count, bottom, top)."""
        t = self.template
        enclosure = t.activ_enclosure if enclosure is None else enclosure
        room = y2 - y1 - 2 * enclosure
        pitch = t.contact + t.contact_space
        count = (room + t.contact_space) // pitch
        if count < 1:
            raise ValueError(f"no contact fits between {y1} and {y2}")
        span = count * pitch - t.contact_space
        bottom = t.down(y1 + enclosure + (room - span) // 2)
        return count, bottom, bottom + span

    def contact_column(self, x, y1, y2, enclosure=None):
        """As many contacts as fit, centred at x between y1 and y2 (the enclosing shape's edges).
        Returns the span (bottom, top) of the contacts."""
        t = self.template
        count, bottom, top = self.column_span(y1, y2, enclosure)
        pitch = t.contact + t.contact_space
        half = t.contact // 2
        for k in range(count):
            self.box("Cont.drawing", x - half, bottom + k * pitch, x + half, bottom + k * pitch + t.contact)
        return bottom, top

    def inner_column(self, x, y1, y2):
        """A contact column of a net other than the rails. Where the centred column would bring its
        Metal1 with endcaps within M1.b of a rail, the column is cut back from that rail."""
        t = self.template
        clearance = t.rail_width // 2 + t.metal_space + t.metal_endcap
        _, bottom, top = self.column_span(y1, y2)
        if bottom < clearance:
            y1 = max(y1, clearance - t.activ_enclosure)
        if top > t.height - clearance:
            y2 = min(y2, t.height - clearance + t.activ_enclosure)
        return self.contact_column(x, y1, y2)

    def row(self, sites, wells=True, implant=True, top="VDD"):
        """Boundary, rails with their pins, and the NWell and pSD bands of a row cell of `sites` sites.
        The top rail is on net `top`."""
        t = self.template
        width = sites * t.site_width
        half = t.rail_width // 2
        self.box("prBoundary.boundary", 0, 0, width, t.height)
        for net, y in (("VSS", 0), (top, t.height)):
            self.metal(net, 0, y - half, width, y + half)
        top = t.height + t.well_overhang
        if wells:
            self.box("NWell.drawing", -t.well_side_overhang, t.nwell_edge, width + t.well_side_overhang, top)
        if implant:
            self.box("pSD.drawing", 0, t.nwell_edge, width, top)
        return width

    def stage_widths(self, name, size, stages):
        """(NMOS width, [PMOS width of each stage]) of a cell whose stages share one NMOS width,
        each pair checked against a gate column."""
        widths = {size[stage][0] for stage in stages}
        if len(widths) != 1:
            raise ValueError(f"{name}: the NMOS are drawn at one width, not {sorted(widths)}")
        wn = widths.pop()
        wp = [size[stage][1] for stage in stages]
        for width_p in wp:
            self.template.check_column(wn, width_p)
        return wn, wp

    def logic_row(self, sites):
        """The row of a tapless logic cell, with its well labels; returns its width and site centres."""
        width = self.row(sites)
        self.well_labels(width)
        return width, self.template.site_centres(sites)

    def well_labels(self, width):
        """Net names for the bodies of a tapless cell: the NWell on VDD and the substrate on VSS."""
        t = self.template
        self.text("NWell.pin", "VDD", width // 2, (t.nwell_edge + t.height) // 2)
        self.text("Substrate.text", "VSS", width // 2, t.nwell_edge // 2)
