"""es_xor2m_1 layout, drawn by the eslice gdstk generator."""

from eslice.layout.gdscell import Cell, NDIFF_BOTTOM, PDIFF_TOP, POLY_CONTACT_Y, SLOT


def draw(name, devices):
    cell = Cell(name, 8, devices)

    # inverter on the left, the GDI pair on A, then the restoring pair on the right
    cell.strip("p", [(2, "VPWR"), (3, "XMPI"), (4, "BN")], contacts=1)
    cell.strip("p", [(7, "B"), (8, "XMPG"), (9, "X"), (10, "XMPR"), (11, "A")], contacts=1)
    cell.strip("n", [(2, "VGND"), (3, "XMNI"), (4, "BN"), (8, "XMNG"), (9, "X"),
                     (10, "XMNR"), (11, "A")])

    n_diff_top = NDIFF_BOTTOM + devices["XMNI"]["w"]
    n_top = n_diff_top + 0.13
    p_bottom = PDIFF_TOP - devices["XMPG"]["w"] - 0.13
    p1_bottom = PDIFF_TOP - devices["XMPI"]["w"] - 0.13
    cell.gate_to(3, n_top, p1_bottom)
    cell.gate_to(8, n_top, p_bottom)

    # the restoring pair's gates split to two pads on the right, BN's run below B's pad
    cell.gate_to(10, 1.24, p_bottom)
    cell.poly_contact("B", 2.70, 1.24, gate_slot=10, poly_long="x")
    jog = n_diff_top + 0.075
    cell.gate_to(10, n_top - 0.01, jog + 0.15)
    cell.poly(10 * SLOT - 0.075, jog, 3.22, jog + 0.15)
    cell.poly_contact("BN", 3.22, 0.93, poly_long="y")
    cell.poly(3.22 - 0.135, jog, 3.22 + 0.135, 0.93)

    cell.poly_contact("B", 0.575, gate_slot=3)
    cell.poly_contact("A", 1.725, gate_slot=8)
    cell.npc_band()

    cell.pin("A", 1.725, POLY_CONTACT_Y)
    cell.pin("B", 0.575, POLY_CONTACT_Y)
    cell.pin("X", 2.07, 0.445)
    cell.route(["VGND", "VPWR", "X", "BN", "A", "B"])
    return cell
