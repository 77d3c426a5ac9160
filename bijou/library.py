"""The PCell library `bijou`, for KLayout's GUI and for the GDS writer.

In the GUI: klayout -e -rm bijou/library.py, with the sg13g2 technology on the layout.
"""

import importlib.util
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
if str(HERE.parent) not in sys.path:
    sys.path.insert(0, str(HERE.parent))

import klayout.db as db  # noqa: E402

from bijou import ROOT  # noqa: E402
from bijou.pcell import BijouCell  # noqa: E402

NAME = "bijou"
TECHNOLOGY = "sg13g2"


def load_classes():
    """Each cell function's PCell class, from cells/FUNCTION/FUNCTION.py."""
    classes = {}
    for source in sorted((ROOT / "cells").glob("*/*.py")):
        if source.stem != source.parent.name:
            continue
        spec = importlib.util.spec_from_file_location(f"bijou_cells_{source.stem}", source)
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
        for value in vars(module).values():
            if isinstance(value, type) and issubclass(value, BijouCell) and value is not BijouCell:
                classes[f"bijou_{value.function}"] = value
    if not classes:
        raise RuntimeError(f"no PCell classes found under {ROOT / 'cells'}")
    return classes


class BijouLibrary(db.Library):
    def __init__(self):
        self.description = "bijou standard cells for IHP SG13G2"
        self.technology = TECHNOLOGY
        for name, declaration in load_classes().items():
            self.layout().register_pcell(name, declaration())
        self.register(NAME)


_library = None


def library():
    global _library
    if _library is None:
        _library = db.Library.library_by_name(NAME) or BijouLibrary()
    return _library


if __name__ == "__main__" or "pya" in sys.modules:
    library()
