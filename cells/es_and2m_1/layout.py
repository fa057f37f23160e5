"""es_and2m_1 layout, drawn by the eslice gdstk generator."""

from eslice.layout.gdscell import Cell, NDIFF_BOTTOM, PDIFF_TOP, POLY_CONTACT_Y, POLY_WIDTH, SLOT


def draw(name, devices):
    cell = Cell(name, 7, devices)

    # restoring pair and GDI pair share X; the inverter on A stands apart on the right
    cell.strip("p", [(2, "B"), (3, "XMPR"), (4, "X"), (5, "XMPG"), (6, "VGND")], contacts=1)
    cell.strip("p", [(9, "AN"), (10, "XMPI"), (11, "VPWR")], contacts=1)
    cell.strip("n", [(2, "VGND"), (3, "XMNR"), (4, "X"), (5, "XMNG"), (6, "B")])
    cell.strip("n", [(9, "AN"), (10, "XMNI"), (11, "VGND")])

    n_top = NDIFF_BOTTOM + devices["XMNG"]["w"] + 0.13
    p_bottom = PDIFF_TOP - devices["XMPG"]["w"] - 0.13
    p2_bottom = PDIFF_TOP - devices["XMPI"]["w"] - 0.13
    cell.gate_to(3, n_top, p_bottom)
    cell.gate_to(5, n_top, p_bottom)
    cell.gate_to(10, n_top, p2_bottom)

    # a poly bar joins both A columns, so A needs one contact
    cell.poly(5 * SLOT, POLY_CONTACT_Y - POLY_WIDTH / 2, 10 * SLOT, POLY_CONTACT_Y + POLY_WIDTH / 2)
    cell.poly_contact("AN", 0.575, gate_slot=3)
    cell.poly_contact("A", 1.265, gate_slot=5)
    cell.npc_band()

    cell.pin("A", 1.265, POLY_CONTACT_Y)
    cell.pin("B", 1.38, 0.445)
    cell.pin("X", 0.92, 0.445)
    cell.route(["X", "AN", "A", "B", "VGND", "VPWR"])
    return cell
