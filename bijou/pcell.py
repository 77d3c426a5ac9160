"""Base class of the bijou PCells."""

import klayout.db as db

from bijou.draw import Drawing
from bijou.template import TemplateError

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

        # A size or a rule that the layout cannot meet is written on the error layer, as KLayout
        # does with an exception, but without the traceback that KLayout prints beside it. Any
        # other exception is a fault of the drawing code and keeps its traceback.
        try:
            self.draw(Drawing(self.layout, self.cell))
        except (TemplateError, ValueError) as problem:
            self.cell.clear()
            self.cell.shapes(self.layout.error_layer()).insert(db.Text(str(problem), db.Trans()))

    def variant_name(self):
        raise NotImplementedError

    def draw(self, drawing):
        raise NotImplementedError
