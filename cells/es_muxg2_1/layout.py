"""es_muxg2_1 layout, drawn by the eslice gdstk generator."""

from eslice.layout.gdscell import Cell, NDIFF_BOTTOM, PDIFF_TOP, POLY_CONTACT_Y, POLY_WIDTH, SLOT


def draw(name, devices):
    # the wide pass devices are drawn as two fingers either side of M
    cell = Cell(name, 7, devices, fingers={"XMPG": 2, "XMNG": 2})

    cell.strip("p", [(2, "A0"), (3, "XMPG"), (4, "M"), (5, "XMPG"), (6, "A0")], contacts=1)
    cell.strip("p", [(9, "Y"), (10, "XMPO"), (11, "VPWR")], contacts=1)
    cell.strip("n", [(2, "A1"), (3, "XMNG"), (4, "M"), (5, "XMNG"), (6, "A1")])
    cell.strip("n", [(9, "Y"), (10, "XMNO"), (11, "VGND")])

    n_top = NDIFF_BOTTOM + devices["XMNG"]["w"] / 2 + 0.13
    p_bottom = PDIFF_TOP - devices["XMPG"]["w"] / 2 - 0.13
    n2_top = NDIFF_BOTTOM + devices["XMNO"]["w"] + 0.13
    p2_bottom = PDIFF_TOP - devices["XMPO"]["w"] - 0.13
    cell.gate_to(3, n_top, p_bottom)
    cell.gate_to(5, n_top, p_bottom)
    cell.gate_to(10, n2_top, p2_bottom)

    # one contact serves both select gates, joined by a poly bar across the band
    cell.poly(3 * SLOT, POLY_CONTACT_Y - POLY_WIDTH / 2, 5 * SLOT, POLY_CONTACT_Y + POLY_WIDTH / 2)
    cell.poly_contact("S", 0.46, gate_slot=3)
    cell.poly_contact("M", 2.415, gate_slot=10)
    cell.npc_band()

    cell.pin("S", 0.46, POLY_CONTACT_Y)
    cell.pin("A0", 0.46, PDIFF_TOP - devices["XMPG"]["w"] / 4)
    cell.pin("A1", 0.46, NDIFF_BOTTOM + devices["XMNG"]["w"] / 4)
    cell.pin("Y", 2.07, NDIFF_BOTTOM + devices["XMNO"]["w"] / 2)
    cell.route(["VGND", "VPWR", "M", "Y", "A0", "A1", "S"])
    return cell
