"""bijou_tap: NWell tie to the VDD rail and substrate tie to the VSS rail."""

from bijou.pcell import BijouCell
from bijou.template import TAP_SITES


class Tap(BijouCell):
    function = "tap"

    def variant_name(self):
        return "bijou_tap"

    def draw(self, drawing):
        t = drawing.template
        width = drawing.row(TAP_SITES, implant=False)
        strap = t.contact // 2
        x = width // 2

        # pSD band along the top edge, over no Activ
        drawing.box("pSD.drawing", 0, t.tap_psd_bottom, width, t.height + t.well_overhang)

        # NWell tie
        ntap = t.ntap
        drawing.box("Activ.drawing", ntap.x1, ntap.y1, ntap.x2, ntap.y2)
        low, high = drawing.contact_column(x, ntap.y1, ntap.y2)
        drawing.metal("VDD", x - strap, low - t.metal_endcap, x + strap, t.height)

        # substrate tie in its own pSD island
        ptap, island = t.ptap, t.ptap_psd
        drawing.box("pSD.drawing", island.x1, island.y1, island.x2, island.y2)
        drawing.box("Activ.drawing", ptap.x1, ptap.y1, ptap.x2, ptap.y2)
        low, high = drawing.contact_column(x, ptap.y1, ptap.y2)
        drawing.metal("VSS", x - strap, 0, x + strap, high + t.metal_endcap)
        drawing.finish(["VDD", "VSS"])
