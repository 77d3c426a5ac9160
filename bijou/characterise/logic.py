"""Arcs of a cell from its logic function, and the worst of several side states."""

import itertools
import re
from dataclasses import dataclass

VERILOG_TO_PYTHON = [(r"!", " not "), (r"~", " not "), (r"&", " and "), (r"\|", " or "), (r"\^", " != ")]


def evaluate(expression, levels):
    """The value (0 or 1) of a Verilog expression of the cell table at the given input levels."""
    if not re.fullmatch(r"[\sA-Za-z0-9_!~&|^()]+", expression or ""):
        raise ValueError(f"expression {expression!r} is not one of the cell table's forms")
    text = expression
    for pattern, replacement in VERILOG_TO_PYTHON:
        text = re.sub(pattern, replacement, text)
    names = set(re.findall(r"[A-Za-z_]\w*", text)) - {"not", "and", "or"}
    missing = names - set(levels)
    if missing:
        raise ValueError(f"expression {expression!r} names unknown inputs {sorted(missing)}")
    return int(bool(eval(text, {"__builtins__": {}}, {name: bool(levels[name]) for name in names})))


@dataclass(frozen=True)
class Arc:
    input: str
    output: str
    sense: str           # positive_unate or negative_unate
    sides: tuple         # side states, each a tuple of (pin, level)


def arcs(inputs, outputs, logic):
    """Every input to output arc, with the side states of the other inputs that let it through."""
    found = []
    for output in outputs:
        for pin in inputs:
            others = [other for other in inputs if other != pin]
            sides, senses = [], set()
            for values in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, values))
                low = evaluate(logic[output], {**side, pin: 0})
                high = evaluate(logic[output], {**side, pin: 1})
                if low != high:
                    sides.append(tuple(side.items()))
                    senses.add("positive_unate" if high > low else "negative_unate")
            if not sides:
                continue
            if len(senses) > 1:
                raise ValueError(f"arc {pin} to {output} is not unate; such cells need when conditions")
            found.append(Arc(pin, output, senses.pop(), tuple(sides)))
    return found


def worst(tables):
    """The entry-by-entry greatest of equal-sized tables (lists of rows), for the slowest side state."""
    if not tables:
        raise ValueError("no table to take the worst of")
    shape = [len(row) for row in tables[0]]
    for table in tables[1:]:
        if [len(row) for row in table] != shape:
            raise ValueError("tables of different sizes")
    return [[max(table[row][column] for table in tables) for column in range(len(shape and tables[0][row]))]
            for row in range(len(shape))]
