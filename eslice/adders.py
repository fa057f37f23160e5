"""Wrong outputs and rail distance of the full adders over every ordered pair of their 8 input vectors, in one session."""

import sys
from pathlib import Path

from eslice import levels

DECK = Path("benches/adders.sp")
COMMAND = "python3 -m eslice.adders deck"


def adder(key, name):
    return levels.Cell(
        key=key,
        name=name,
        outputs={"CO": levels.full_carry, "S": levels.full_sum},
        figures=(levels.Figure(f"{key}_errors", "errors", ("CO", "S")),
                 levels.Figure(f"{key}_rail_pct", "rail", ("CO", "S"))),
    )


ADDERS = (adder("fah10r", "es_fah10r_1"), adder("fatg", "es_fatg_1"))


def deck(adders=ADDERS):
    return levels.deck(adders, what="adder errors", command=COMMAND)


def post(folder, adders=ADDERS):
    return levels.post(folder, adders)


def main(argv=None):
    return levels.command_line("eslice.adders", deck, post, DECK, argv)


if __name__ == "__main__":
    sys.exit(main())
