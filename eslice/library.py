"""The library's cells: ports in the schematic's order and each output's function."""

import itertools
from dataclasses import dataclass


@dataclass(frozen=True)
class CellDefinition:
    name: str
    inputs: tuple
    outputs: dict          # output port: Verilog expression of the inputs
    about: str


CELLS = {
    "es_xor2m_1": CellDefinition("es_xor2m_1", ("A", "B"), {"X": "A ^ B"},
                                 "modified GDI XOR"),
    "es_and2m_1": CellDefinition("es_and2m_1", ("A", "B"), {"X": "A & B"},
                                 "modified GDI AND"),
    "es_muxg2_1": CellDefinition("es_muxg2_1", ("A0", "A1", "S"), {"Y": "!(S ? A1 : A0)"},
                                 "GDI mux with output inverter"),
    "es_fah10r_1": CellDefinition("es_fah10r_1", ("A", "B", "CI"),
                                  {"CO": "(A & B) | (CI & (A ^ B))", "S": "A ^ B ^ CI"},
                                  "10-transistor hybrid full adder with restoring inverters"),
    "es_fatg_1": CellDefinition("es_fatg_1", ("A", "B", "CI"),
                                {"CO": "(A & B) | (CI & (A ^ B))", "S": "A ^ B ^ CI"},
                                "transmission-gate full adder"),
}

SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")

# Cells that miss a row of the specification. Every Liberty file marks them dont_use, so that
# neither ABC nor the resizer picks them; a design may still instantiate one by name.
DONT_USE = {
    "es_muxg2_1": "misses rail_muxg2_cold: its GDI node reads near half VDD for both values at ss -40 C, "
                  "so Y is wrong there",
    "es_fah10r_1": "misses rail_fah10r_cold: wrong outputs at -40 C, and at ss it settles within 2 % of the rails "
                   "only near 100 C",
}

# delay and slew thresholds, as shares of the swing
DELAY_THRESHOLD = 0.5
SLEW_LOWER = 0.2
SLEW_UPPER = 0.8


def ports(cell):
    """Ports in the order of the kit's cells: inputs, supplies, outputs."""
    definition = CELLS[cell]
    return definition.inputs + SUPPLIES + tuple(definition.outputs)


class FunctionError(ValueError):
    pass


def parse(expression):
    """The tree of a Verilog expression over the cell's inputs: a pin name, ("!", a), (op, a, b) or ("?", s, a, b)."""
    tokens = []
    at = 0
    while at < len(expression):
        character = expression[at]
        if character.isspace():
            at += 1
        elif character.isalnum() or character == "_":
            end = at
            while end < len(expression) and (expression[end].isalnum() or expression[end] == "_"):
                end += 1
            tokens.append(expression[at:end])
            at = end
        elif character in "!~&|^?:()":
            tokens.append(character)
            at += 1
        else:
            raise FunctionError(f"{expression!r}: cannot read {character!r}")
    tokens.reverse()

    def peek():
        return tokens[-1] if tokens else ""

    def take(wanted=None):
        if not tokens or (wanted and tokens[-1] != wanted):
            raise FunctionError(f"{expression!r}: expected {wanted or 'more'} at {peek() or 'the end'!r}")
        return tokens.pop()

    def atom():
        token = take()
        if token in "!~":
            return ("!", atom())
        if token == "(":
            tree = choice()
            take(")")
            return tree
        if token[0].isalpha() or token[0] == "_":
            return token
        raise FunctionError(f"{expression!r}: unexpected {token!r}")

    def chain(operator, lower):
        tree = lower()
        while peek() == operator:
            take()
            tree = (operator, tree, lower())
        return tree

    def both():
        return chain("&", atom)

    def unequal():
        return chain("^", both)

    def either():
        return chain("|", unequal)

    def choice():
        tree = either()
        if peek() == "?":
            take()
            high = choice()
            take(":")
            return ("?", tree, high, choice())
        return tree

    tree = choice()
    if tokens:
        raise FunctionError(f"{expression!r}: {peek()!r} left over")
    return tree


def evaluate(tree, levels):
    """The value, 0 or 1, of a parsed expression with inputs at `levels`."""
    if isinstance(tree, str):
        if tree not in levels:
            raise FunctionError(f"{tree} is not an input")
        return levels[tree]
    if tree[0] == "!":
        return 1 - evaluate(tree[1], levels)
    if tree[0] == "?":
        return evaluate(tree[2] if evaluate(tree[1], levels) else tree[3], levels)
    left, right = evaluate(tree[1], levels), evaluate(tree[2], levels)
    return {"&": left & right, "|": left | right, "^": left ^ right}[tree[0]]


def output_value(cell, output, levels):
    return evaluate(parse(CELLS[cell].outputs[output]), levels)


# the cell's logic

def side_states(cell, pin):
    """Every level of the cell's other inputs, as dicts, in binary order."""
    others = [other for other in CELLS[cell].inputs if other != pin]
    return [dict(zip(others, levels)) for levels in itertools.product((0, 1), repeat=len(others))]


def input_states(cell):
    inputs = CELLS[cell].inputs
    return [dict(zip(inputs, levels)) for levels in itertools.product((0, 1), repeat=len(inputs))]


def when(levels):
    """A Liberty condition that holds in exactly these input levels."""
    return "&".join(pin if level else f"!{pin}" for pin, level in levels.items())


def switching(cell, pin, side):
    """{output: its level after pin rises} for the outputs that pin moves in this side state."""
    found = {}
    for output in CELLS[cell].outputs:
        low = output_value(cell, output, side | {pin: 0})
        high = output_value(cell, output, side | {pin: 1})
        if low != high:
            found[output] = high
    return found


def senses(cell, output, pin):
    """{sense: [side states]} of output against pin, where pin moves it."""
    found = {}
    for side in side_states(cell, pin):
        moved = switching(cell, pin, side)
        if output in moved:
            found.setdefault("positive_unate" if moved[output] else "negative_unate", []).append(side)
    return found


# the specification's rows

def cell_of_figure(figure):
    """The library cell whose figure this is, by the key in its name (levels.muxg2_rail_pct is es_muxg2_1's), or None."""
    name = figure.split(".", 1)[-1]
    found = [cell for cell in CELLS if name.startswith(cell.removeprefix("es_").removesuffix("_1") + "_")]
    return max(found, key=len) if found else None


def missed_rows(pending, limits):
    """{cell: [row]} of the library cells that have a gating row of the specification in the pending list.

    pending is the text of signoff/pending and limits the parsed limits file.
    """
    rows = {row["name"]: row for row in limits.get("spec", [])}
    if not rows:
        raise ValueError("the limits hold no [[spec]] row")
    missed = {}
    for line in pending.splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        key = line.split()[0]
        parts = key.split(":")
        if len(parts) < 2:
            raise ValueError(f"pending row {key!r} has no check")
        if parts[1] != "spec":
            continue
        if len(parts) != 3 or parts[2] not in rows:
            raise ValueError(f"pending row {key!r} names no row of the specification")
        row = rows[parts[2]]
        cell = cell_of_figure(row["figure"])
        if cell and not row.get("stretch", False):
            missed.setdefault(cell, []).append(row["name"])
    return missed
