"""bijou_fill: rails and wells only."""

from bijou.pcell import BijouCell


class Fill(BijouCell):
    function = "fill"

    def __init__(self):
        super().__init__()
        self.param("sites", self.TypeInt, "Width in sites", default=1)

    def variant_name(self):
        return f"bijou_fill_{self.sites}"

    def draw(self, drawing):
        drawing.row(self.sites)
        drawing.finish(["VDD", "VSS"])
