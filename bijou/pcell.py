"""Base class of the bijou PCells."""

import klayout.db as db

from bijou.draw import Drawing

DBU = 0.001


class BijouCell(db.PCellDeclarationHelper):
    function = None

    def display_text_impl(self):
        return self.variant_name()

    def cell_name_impl(self):
        return self.variant_name()

    def produce_impl(self):
        if abs(self.layout.dbu - DBU) > 1e-12:
            raise ValueError(f"bijou cells are drawn at a database unit of {DBU} um, not {self.layout.dbu}")
        self.draw(Drawing(self.layout, self.cell))

    def variant_name(self):
        raise NotImplementedError

    def draw(self, drawing):
        raise NotImplementedError
