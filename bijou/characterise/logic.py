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
    try:
        return int(bool(eval(text, {"__builtins__": {}}, {name: bool(levels[name]) for name in names})))
    except SyntaxError:
        raise ValueError(f"expression {expression!r} cannot be read") from None


@dataclass(frozen=True)
class Arc:
    input: str
    output: str
    sense: str           # positive_unate, negative_unate, or non_unate
    sides: tuple         # side states, each a tuple of (pin, level)
    senses: tuple = ()   # of a non_unate arc, the sense under each side state

    def parts(self):
        """The unate arcs that make up this one: each side state of a non_unate arc with its own
        sense, or the arc itself."""
        if self.sense != "non_unate":
            return [self]
        return [Arc(self.input, self.output, sense, (side,)) for sense, side in zip(self.senses, self.sides)]


def arcs(inputs, outputs, logic):
    """Every input to output arc, with the side states of the other inputs that let it through.

    An input that moves an output both ways gives a non_unate arc with the sense of each side
    state. An input that moves no output is refused, since nothing could time it.
    """
    found = []
    reached = set()
    for output in outputs:
        if output not in logic:
            raise ValueError(f"output {output} has no function")
        for pin in inputs:
            others = [other for other in inputs if other != pin]
            sides, senses = [], []
            for values in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, values))
                low = evaluate(logic[output], {**side, pin: 0})
                high = evaluate(logic[output], {**side, pin: 1})
                if low != high:
                    sides.append(tuple(side.items()))
                    senses.append("positive_unate" if high > low else "negative_unate")
            if not sides:
                continue
            reached.add(pin)
            if len(set(senses)) > 1:
                found.append(Arc(pin, output, "non_unate", tuple(sides), tuple(senses)))
            else:
                found.append(Arc(pin, output, senses[0], tuple(sides)))
    if outputs:
        unused = [pin for pin in inputs if pin not in reached]
        if unused:
            raise ValueError(f"input {', '.join(unused)} moves no output, so it has no arc")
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
