"""The library's cells: ports in the schematic's order and each output's function."""

import itertools
from dataclasses import dataclass, field

SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")


@dataclass(frozen=True)
class CellDefinition:
    name: str
    inputs: tuple
    outputs: dict          # output port: Verilog expression of the inputs
    about: str
    complements: dict = field(default_factory=dict)     # input pin: the input it always opposes
    supplies: tuple = SUPPLIES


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
    # CIN is no input of its own: the slice before drives CI and CIN from CO and CON, so they
    # always switch together and opposite. The slice taps its own wells, so it has no VPB or VNB.
    "es_slice_ripple_1": CellDefinition("es_slice_ripple_1", ("A", "B", "CI"),
                                        {"CO": "(A & B) | (CI & (A ^ B))", "CON": "!((A & B) | (CI & (A ^ B)))",
                                         "S": "A ^ B ^ CI"},
                                        "ripple slice bit with a dual-rail carry", {"CIN": "CI"}, ("VGND", "VPWR")),
}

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


def pins(cell):
    """Every input pin, each complement right after the input it opposes."""
    definition = CELLS[cell]
    found = []
    for pin in definition.inputs:
        found += [pin, *(other for other, opposed in definition.complements.items() if opposed == pin)]
    return tuple(found)


def ports(cell):
    """Ports in the order of the kit's cells: inputs, supplies, outputs."""
    return pins(cell) + CELLS[cell].supplies + tuple(CELLS[cell].outputs)


def related_pins(cell):
    """The pins that Liberty's arcs start from.

    A complement has arcs of its own, because the slice passes CIN to CO and CI to CON, so a path
    through either carry rail is real. Its tables are those of the pair's common edge.
    """
    return pins(cell)


def legal(cell):
    """signoff's legal expression of the cell's complementary pairs, or None."""
    pairs = [f"{opposed} ^ {pin}" for pin, opposed in CELLS[cell].complements.items()]
    return " & ".join(f"({pair})" if len(pairs) > 1 else pair for pair in pairs) or None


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

def complete(cell, levels):
    """levels with every complement whose input is given, in pin order."""
    complements = CELLS[cell].complements
    if unknown := set(levels) - set(pins(cell)):
        raise FunctionError(f"{cell}: {', '.join(sorted(unknown))} not among its input pins")
    found = {pin: levels[pin] if pin in levels else 1 - levels[complements[pin]]
             for pin in pins(cell) if pin in levels or complements.get(pin) in levels}
    for pin, opposed in complements.items():
        if pin in found and opposed in found and found[pin] == found[opposed]:
            raise FunctionError(f"{cell}: {pin} and {opposed} both at {found[pin]}, which is no legal state")
    return found


def moved(cell, pin, level):
    """The levels of pin and of the input it moves with, when pin is at level."""
    definition = CELLS[cell]
    if pin in definition.complements:
        return {definition.complements[pin]: 1 - level, pin: level}
    if pin not in definition.inputs:
        raise FunctionError(f"{cell}: {pin} is not an input")
    return complete(cell, {pin: level})


def side_states(cell, pin):
    """Every legal level of the pins that do not move with pin, as dicts, in binary order of the inputs."""
    definition = CELLS[cell]
    moving = set(moved(cell, pin, 0))
    others = [other for other in definition.inputs if other not in moving]
    return [complete(cell, dict(zip(others, levels))) for levels in itertools.product((0, 1), repeat=len(others))]


def input_states(cell):
    """Every legal state of the input pins, as dicts, in binary order of the inputs."""
    inputs = CELLS[cell].inputs
    return [complete(cell, dict(zip(inputs, levels))) for levels in itertools.product((0, 1), repeat=len(inputs))]


def when(levels):
    """A Liberty condition that holds in exactly these input levels."""
    return "&".join(pin if level else f"!{pin}" for pin, level in levels.items())


def switching(cell, pin, side):
    """{output: its level after pin rises} for the outputs that pin moves in this side state."""
    found = {}
    for output in CELLS[cell].outputs:
        low = output_value(cell, output, side | moved(cell, pin, 0))
        high = output_value(cell, output, side | moved(cell, pin, 1))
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
