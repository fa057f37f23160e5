"""python3 -m eslice.beside_kit: our Liberty beside the kit peer's at one table point, as a Markdown table.

Each entry is ours / the kit's: the worst delay of each arc over its timing groups, at the fourth
index of both tables, and the input pin's capacitance.
"""

import os
import sys
from pathlib import Path

from liberty.parser import parse_liberty

from eslice.peers import PAIRS

CORNERS = {"tt": "tt_025C_1v80", "ss": "ss_100C_1v60"}
OURS = "lib/eslice__{corner}.lib"
KIT = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner}.lib"

# the table point compared: index 4 of 7 in both slew and load
POINT = 3


class BesideError(Exception):
    pass


def name(value):
    return str(value).strip('"')


def cells(library, wanted):
    found = {name(group.args[0]): group for group in library.get_groups("cell") if name(group.args[0]) in wanted}
    missing = sorted(set(wanted) - set(found))
    if missing:
        raise BesideError(f"no cell {', '.join(missing)} in the Liberty file")
    return found


def worst_delays(cell, pins):
    """{(our output, our input): (worst cell_rise, worst cell_fall, slew, load)} at POINT, over timing groups."""
    found = {}
    for pin in cell.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            key = (pins[name(pin.args[0])], pins[name(timing["related_pin"])])
            point = []
            for table in ("cell_rise", "cell_fall"):
                group = timing.get_group(table)
                point.append(float(group.get_array("values")[POINT][POINT]))
                if table == "cell_rise":
                    slew = float(group.get_array("index_1")[0][POINT])
                    load = float(group.get_array("index_2")[0][POINT])
            previous = found.get(key, (0.0, 0.0, slew, load))
            if (previous[2], previous[3]) != (slew, load):
                raise BesideError(f"{name(cell.args[0])}: timing groups of {key} on different indices")
            found[key] = (max(previous[0], point[0]), max(previous[1], point[1]), slew, load)
    return found


def capacitances(cell, pins):
    return {pins[name(pin.args[0])]: float(pin["capacitance"]) for pin in cell.get_groups("pin")
            if name(pin["direction"]) == "input"}


def rows(ours, kit, corner, pairs=PAIRS):
    ours_cells = cells(ours, [pair.cell.name for pair in pairs])
    kit_cells = cells(kit, [pair.peer for pair in pairs])
    lines = []
    for pair in pairs:
        identity = {port: port for port in (*pair.cell.pins, *pair.cell.outputs)}
        our_cell, kit_cell = ours_cells[pair.cell.name], kit_cells[pair.peer]
        # arcs from a complement or into an output that the peer lacks have nothing to stand beside
        shared = set(pair.peer_pins.values())
        our_delays = {key: value for key, value in worst_delays(our_cell, identity).items() if set(key) <= shared}
        kit_delays = worst_delays(kit_cell, pair.peer_pins)
        if set(our_delays) != set(kit_delays):
            raise BesideError(f"{pair.cell.name} and {pair.peer} have different arcs")
        our_caps, kit_caps = capacitances(our_cell, identity), capacitances(kit_cell, pair.peer_pins)
        for (output, pin), (rise, fall, slew, load) in sorted(our_delays.items()):
            kit_rise, kit_fall, kit_slew, kit_load = kit_delays[(output, pin)]
            if (slew, load) != (kit_slew, kit_load):
                raise BesideError(f"{pair.cell.name} and {pair.peer}: tables on different indices")
            lines.append(
                f"| {corner} | {pair.cell.name} | {pin} to {output} | {1000 * slew:.1f} | {1000 * load:.2f} "
                f"| {1000 * rise:.0f} / {1000 * kit_rise:.0f} | {1000 * fall:.0f} / {1000 * kit_fall:.0f} "
                f"| {1000 * our_caps[pin]:.2f} / {1000 * kit_caps[pin]:.2f} |"
            )
    return lines


def table(root, pdk_root):
    lines = [
        "| corner | cell | arc | slew (ps) | load (fF) | rise (ps) | fall (ps) | input capacitance (fF) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for corner, suffix in CORNERS.items():
        ours = parse_liberty(Path(root, OURS.format(corner=suffix)).read_text())
        kit = parse_liberty(Path(pdk_root, KIT.format(corner=suffix)).read_text())
        lines += rows(ours, kit, corner)
    return "\n".join(lines)


def main(argv):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        print("beside_kit: PDK_ROOT is not set", file=sys.stderr)
        return 2
    try:
        print(table(argv[0] if argv else ".", pdk_root))
    except (OSError, BesideError) as error:
        print(f"beside_kit: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
