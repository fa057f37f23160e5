"""es_slice_ripple_1 layout, a double-height slice drawn by the eslice gdstk generator."""

from eslice.layout.gdscell import Cell, LI, MET1, NDIFF_BOTTOM, PDIFF_TOP, POLY_CONTACT_Y, ROW_HEIGHT, SLICE_ROWS

SITES = 20
HEIGHT = SLICE_ROWS * ROW_HEIGHT

# Positions in um. The carry pairs sit in the bottom half, the sum pair, the XOR and the
# inverters on P, B and SN in the top half. The P and PN gates of the pairs run as full
# columns through both halves, so the pads in the top half serve the pairs below as well.
# Gates with a pad stand 0.34 from any contact whose li1 joins its rows through the band.
GATE_P_LOW, GATE_PN_LOW = 1.95, 2.63
GATE_PN_HIGH, GATE_P_HIGH = 5.80, 6.22

# bottom: CON pair (L), CO pair (K), carry inverters
L_LEFT, L_MID, L_RIGHT = 1.74, 2.29, 2.84
K_LEFT, K_MID, K_RIGHT = 5.59, 6.01, 6.43
TAP_LOW = 3.90
PAD_A_LOW = 1.40
BAR_PN = (0.90, 1.05)
INV_CON, GATE_MCON, INV_RAIL, GATE_MCO, INV_CO = 7.45, 7.79, 8.03, 8.27, 8.61

# top: sum inverter, sum pair, the XOR with its restoring pair on the left, inverters on P and B;
# the XOR's columns stand 0.40 apart so that the turned vias of neighbouring tracks clear,
# and 0.42 around the restoring pair, whose B pad is wide
SINV_S, GATE_SN, SINV_RAIL = 0.30, 0.64, 0.88
XOR_A, GATE_R, XOR_P, GATE_A, XOR_B = 3.72, 4.14, 4.56, 4.96, 5.36
PAD_RB, PAD_RBN = 1.41, 0.93
PINV_PN, PB_RAIL, GATE_B, BINV_BN = 5.88, 6.46, 6.70, 7.11
PAD_B_LOW, PAD_B_HIGH = 1.00, 1.41
TAP_HIGH = 7.68
PIN_A = 2.225

# li1 through the middle rail, and the verticals that bring CI round the left of its pairs
# and CIN round the right of the CO pair
CROSS_CI, CROSS_CIN, CROSS_BN = L_RIGHT, 3.18, BINV_BN
CI_ROUND = L_LEFT - 0.34
CIN_ROUND = K_RIGHT + 0.34
MCON_UP = 5.98
PN_UP = 3.30

# heights: vias on n contacts and the track there, the tracks under and on the pads, the
# track over the pads, vias on p contacts, the met1 track under the rail with its vias,
# and the li1 track above the p contacts
LOW = 0.53
UNDER = 0.885
PADS = 1.21
PAD_VIA = 1.24
OVER = 1.535
HIGH = 1.89
TOP = 2.25
TOP_VIA = 2.22
LI_TOP = 2.38
N_HEIGHT = 0.445
LI_HALF = 0.085
MET1_HALF = 0.07


def draw(name, devices):
    cell = Cell(name, SITES, devices, unit=1, contact_end=0.04, rows=SLICE_ROWS)
    width = cell.width
    n_top = NDIFF_BOTTOM + 0.42 + 0.13
    p_bottom = PDIFF_TOP - 0.42 - 0.13

    def li_column(net, x, y0, y1):
        cell.wire(net, LI, x - LI_HALF, y0, x + LI_HALF, y1)

    def li_row(net, y, x0, x1):
        cell.wire(net, LI, x0 - LI_HALF, y - LI_HALF, x1 + LI_HALF, y + LI_HALF)

    def column(net, x, y0, y1):
        cell.wire(net, MET1, x - MET1_HALF, y0, x + MET1_HALF, y1)

    def row(net, y, x0, x1):
        cell.wire(net, MET1, x0 - MET1_HALF, y - MET1_HALF, x1 + MET1_HALF, y + MET1_HALF)

    # bottom half: the carry
    cell.strip("n", [(L_LEFT, "CI"), (GATE_P_LOW, "XMNLC"), (L_MID, "MCON"), (GATE_PN_LOW, "XMNLD"), (L_RIGHT, "A")],
               contacts=1)
    cell.strip("p", [(L_LEFT, "A"), (GATE_P_LOW, "XMPLD"), (L_MID, "MCON"), (GATE_PN_LOW, "XMPLC"), (L_RIGHT, "CI")],
               contacts=1)
    cell.strip("n", [(K_LEFT, "BN"), (GATE_PN_HIGH, "XMNKD"), (K_MID, "MCO"), (GATE_P_HIGH, "XMNKC"), (K_RIGHT, "CIN")],
               contacts=1)
    cell.strip("p", [(K_LEFT, "CIN"), (GATE_PN_HIGH, "XMPKC"), (K_MID, "MCO"), (GATE_P_HIGH, "XMPKD"), (K_RIGHT, "BN")],
               contacts=1)
    cell.strip("n", [(INV_CON, "CON"), (GATE_MCON, "XMNON"), (INV_RAIL, "VGND"), (GATE_MCO, "XMNO"), (INV_CO, "CO")],
               contacts=1)
    cell.strip("p", [(INV_CON, "CON"), (GATE_MCON, "XMPON"), (INV_RAIL, "VPWR"), (GATE_MCO, "XMPO"), (INV_CO, "CO")],
               contacts=1)
    cell.ptap(TAP_LOW)
    cell.gate_to(GATE_PN_HIGH, n_top, p_bottom)
    for x, net in ((GATE_MCON, "MCON"), (GATE_MCO, "MCO")):
        cell.gate_to(x, n_top, PDIFF_TOP - 0.675 - 0.13)
        cell.poly_contact(net, x, gate_slot=x)
    # the PN bar runs low, clear of the p-tap below and of the A pad above
    cell.poly(GATE_PN_LOW, BAR_PN[0], GATE_PN_HIGH, BAR_PN[1])
    # A reaches the CON pair through the XOR's gate column, from a pad in the break
    cell.gate_to(GATE_A, PAD_A_LOW, HEIGHT - n_top)
    cell.poly_contact("A", GATE_A, PAD_A_LOW, poly_long="x")
    cell.npc_band()

    # P and PN columns through the middle
    for x in (GATE_P_LOW, GATE_PN_LOW, GATE_P_HIGH):
        cell.gate_to(x, n_top, HEIGHT - n_top)

    # CI: the side track at the n contacts, round the left of the CON pair on li1
    cell.wire("CI", LI, 0, N_HEIGHT - LI_HALF, L_LEFT, N_HEIGHT + LI_HALF)
    li_column("CI", CI_ROUND, N_HEIGHT - LI_HALF, LI_TOP + LI_HALF)
    li_row("CI", LI_TOP, CI_ROUND, L_RIGHT)
    li_column("CI", L_RIGHT, 1.9, LI_TOP + LI_HALF)

    # A: inside the CON pair on met1, out to its pad
    cell.via("A", L_LEFT, HIGH)
    cell.via("A", L_RIGHT, LOW)
    column("A", L_LEFT, PADS, HIGH)
    row("A", PADS, L_LEFT, GATE_A)
    column("A", L_RIGHT, LOW, PADS)
    column("A", GATE_A, PADS, PAD_A_LOW)
    cell.via("A", GATE_A, PAD_A_LOW, turned=True)

    # CIN: the side track in the band, up the side and along under the rail to the CO pair,
    # then round its right on li1
    cell.wire("CIN", LI, 0, POLY_CONTACT_Y - LI_HALF, 0.35, POLY_CONTACT_Y + LI_HALF)
    cell.via("CIN", 0.19, POLY_CONTACT_Y)
    column("CIN", 0.19, POLY_CONTACT_Y, TOP)
    row("CIN", TOP, 0.19, K_LEFT)
    li_column("CIN", K_LEFT, 1.9, LI_TOP + LI_HALF)
    cell.via("CIN", K_LEFT, TOP_VIA, turned=True)
    cell.via("CIN", CROSS_CIN, TOP_VIA, turned=True)
    li_row("CIN", LI_TOP, K_LEFT, CIN_ROUND)
    li_column("CIN", CIN_ROUND, 0.955, LI_TOP + LI_HALF)
    li_row("CIN", 1.04, K_RIGHT, CIN_ROUND)
    li_column("CIN", K_RIGHT, 0.3, 1.125)

    # BN: inside the CO pair on met1, then up its crossing
    cell.via("BN", K_LEFT, LOW)
    cell.via("BN", K_RIGHT, HIGH)
    column("BN", K_LEFT, LOW, PADS)
    row("BN", PADS, K_LEFT, K_RIGHT)
    column("BN", K_RIGHT, PADS, HIGH)
    row("BN", HIGH, K_RIGHT, CROSS_BN)
    cell.via("BN", CROSS_BN, HIGH)

    # MCON over the CO pair under the rail to its inverter, MCO under the pair's pads
    li_column("MCON", L_MID, 0.3, 2.1)
    li_column("MCO", K_MID, 0.3, 2.1)
    cell.via("MCON", L_MID, HIGH)
    row("MCON", HIGH, L_MID, MCON_UP)
    column("MCON", MCON_UP, HIGH, TOP)
    row("MCON", TOP, MCON_UP, GATE_MCON)
    column("MCON", GATE_MCON, PAD_VIA, TOP)
    cell.via("MCON", GATE_MCON, PAD_VIA, turned=True)
    cell.via("MCO", K_MID, UNDER, turned=True)
    row("MCO", UNDER, K_MID, GATE_MCO)
    column("MCO", GATE_MCO, UNDER, PAD_VIA)
    cell.via("MCO", GATE_MCO, PAD_VIA, turned=True)

    # CON along the n contacts to its side track
    cell.via("CON", INV_CON, LOW)
    row("CON", LOW, INV_CON, width - 0.19)
    column("CON", width - 0.19, LOW, POLY_CONTACT_Y)
    cell.via("CON", width - 0.19, POLY_CONTACT_Y)

    # crossings of the middle rail
    cell.wire("CI", LI, CROSS_CI - LI_HALF, LI_TOP, CROSS_CI + LI_HALF, HEIGHT - LI_TOP)
    cell.wire("CIN", LI, CROSS_CIN - LI_HALF, TOP_VIA - LI_HALF, CROSS_CIN + LI_HALF, HEIGHT - 0.36)
    cell.wire("BN", LI, CROSS_BN - LI_HALF, HIGH - LI_HALF, CROSS_BN + LI_HALF, HEIGHT - 2.0)

    # top half
    with cell.top():
        cell.strip("n", [(SINV_S, "S"), (GATE_SN, "XMNS"), (SINV_RAIL, "VGND")], contacts=1)
        cell.strip("p", [(SINV_S, "S"), (GATE_SN, "XMPS"), (SINV_RAIL, "VPWR")], contacts=1)
        cell.strip("n", [(L_LEFT, "CI"), (GATE_P_LOW, "XMNSC"), (L_MID, "SN"), (GATE_PN_LOW, "XMNSN"),
                         (L_RIGHT, "CIN")], contacts=1)
        cell.strip("p", [(L_LEFT, "CIN"), (GATE_P_LOW, "XMPSN"), (L_MID, "SN"), (GATE_PN_LOW, "XMPSC"),
                         (L_RIGHT, "CI")], contacts=1)
        cell.strip("n", [(XOR_A, "A"), (GATE_R, "XMNR"), (XOR_P, "P"), (GATE_A, "XMNG"), (XOR_B, "BN")],
                   contacts=1)
        cell.strip("p", [(XOR_A, "A"), (GATE_R, "XMPR"), (XOR_P, "P"), (GATE_A, "XMPG"), (XOR_B, "B")],
                   contacts=1)
        cell.strip("n", [(PINV_PN, "PN"), (GATE_P_HIGH, "XMNP"), (PB_RAIL, "VGND"), (GATE_B, "XMNI"),
                         (BINV_BN, "BN")], contacts=1)
        cell.strip("p", [(PINV_PN, "PN"), (GATE_P_HIGH, "XMPP"), (PB_RAIL, "VPWR"), (GATE_B, "XMPI"),
                         (BINV_BN, "BN")], contacts=1)
        cell.ptap(TAP_HIGH)
        for x in (GATE_B, GATE_SN):
            cell.gate_to(x, n_top, p_bottom)
        cell.poly_contact("SN", GATE_SN, gate_slot=GATE_SN)
        cell.poly_contact("P", GATE_P_LOW, gate_slot=GATE_P_LOW)
        cell.poly_contact("PN", GATE_PN_LOW, gate_slot=GATE_PN_LOW)
        cell.poly_contact("P", GATE_P_HIGH, gate_slot=GATE_P_HIGH)
        cell.poly_contact("A", GATE_A, gate_slot=GATE_A)
        # B's inverter carries two pads: the pin below, a via above
        cell.poly_contact("B", GATE_B, PAD_B_LOW, gate_slot=GATE_B)
        cell.poly_contact("B", GATE_B, PAD_B_HIGH, gate_slot=GATE_B)
        li_column("B", GATE_B, PAD_B_LOW - 0.165, PAD_B_HIGH + 0.165)
        cell.poly(GATE_B - 0.135, PAD_B_LOW, GATE_B + 0.135, PAD_B_HIGH)

        # the restoring pair's gate splits into B's pad above the band and BN's below
        cell.gate_to(GATE_R, PAD_RB, p_bottom)
        cell.poly_contact("B", GATE_R, PAD_RB, poly_long="x", li_long="x")
        cell.gate_to(GATE_R, n_top - 0.01, PAD_RBN)
        cell.poly_contact("BN", GATE_R, PAD_RBN, poly_long="x")
        cell.npc_band()

        # CI round the left of the sum pair, as below
        li_row("CI", N_HEIGHT, CI_ROUND, L_LEFT)
        li_column("CI", CI_ROUND, N_HEIGHT - LI_HALF, LI_TOP + LI_HALF)
        li_row("CI", LI_TOP, CI_ROUND, L_RIGHT)
        li_column("CI", L_RIGHT, 1.9, LI_TOP + LI_HALF)

        # CIN: its crossing to the n side, and under the rail to the p side
        li_row("CIN", N_HEIGHT, L_RIGHT, CROSS_CIN)
        cell.via("CIN", CROSS_CIN, TOP_VIA, turned=True)
        row("CIN", TOP, L_LEFT, CROSS_CIN)
        column("CIN", L_LEFT, HIGH, TOP)
        cell.via("CIN", L_LEFT, HIGH)

        # SN over the pads to its inverter on the left
        li_column("SN", L_MID, 0.3, 2.1)
        li_column("S", SINV_S, 0.3, 2.1)
        # a little above the track, clear of PN's via on the next pad
        cell.via("SN", L_MID, OVER + 0.065, turned=True)
        row("SN", OVER, GATE_SN, L_MID)
        column("SN", GATE_SN, PADS, OVER)
        cell.via("SN", GATE_SN, PADS, turned=True)

        # P: the XOR's output column, along under the pads to the pads of both P columns
        li_column("P", XOR_P, 0.3, 2.1)
        cell.via("P", XOR_P, UNDER, turned=True)
        row("P", UNDER, GATE_P_LOW, GATE_P_HIGH)
        column("P", GATE_P_LOW, UNDER, POLY_CONTACT_Y)
        cell.via("P", GATE_P_LOW, POLY_CONTACT_Y, turned=True)
        column("P", GATE_P_HIGH, UNDER, PADS)
        cell.via("P", GATE_P_HIGH, PADS, turned=True)

        # PN: from its pad over the XOR to the P inverter
        li_column("PN", PINV_PN, 0.3, 2.1)
        cell.via("PN", GATE_PN_LOW, PADS, turned=True)
        row("PN", PADS, GATE_PN_LOW, PN_UP)
        column("PN", PN_UP, PADS, HIGH)
        row("PN", HIGH, PN_UP, PINV_PN)
        cell.via("PN", PINV_PN, HIGH)

        # A: its gate pad to the restoring pair's contacts; the column rises under the rail,
        # where the pin keeps room for a via clear of PN and B
        li_column("A", XOR_A, 0.3, PIN_A + LI_HALF + 0.01)
        cell.via("A", XOR_A, PADS, turned=True)
        row("A", PADS, XOR_A, GATE_A)
        cell.via("A", GATE_A, PADS, turned=True)

        # B: the restoring pad, the XOR's p side and the inverter's upper pad
        li_column("B", GATE_R, PAD_RB, OVER + 0.115)
        cell.via("B", GATE_R, OVER, turned=True)
        li_column("B", XOR_B, OVER - 0.115, 2.1)
        cell.via("B", XOR_B, OVER, turned=True)
        row("B", OVER, GATE_R, GATE_B)
        cell.via("B", GATE_B, PAD_B_HIGH, turned=True)

        # BN: the restoring pad, the XOR's n side and the inverter's output along the n contacts
        li_column("BN", GATE_R, 0.45, PAD_RBN)
        cell.via("BN", GATE_R, LOW, turned=True)
        cell.via("BN", XOR_B, LOW, turned=True)
        cell.via("BN", BINV_BN, LOW, turned=True)
        row("BN", LOW, GATE_R, BINV_BN)
        li_column("BN", BINV_BN, 0.3, 2.1)

    # carry tracks on the sides: CI and CO at the n contacts, CIN and CON in the band
    cell.wire("CO", LI, INV_CO, N_HEIGHT - LI_HALF, width, N_HEIGHT + LI_HALF)
    cell.wire("CON", LI, INV_CO + 0.255, POLY_CONTACT_Y - LI_HALF, width, POLY_CONTACT_Y + LI_HALF)

    cell.pin("CI", 0.17, N_HEIGHT)
    cell.pin("CO", width - 0.17, N_HEIGHT)
    cell.pin("CIN", 0.17, POLY_CONTACT_Y)
    cell.pin("CON", width - 0.17, POLY_CONTACT_Y)
    with cell.top():
        cell.pin("A", XOR_A, PIN_A)
        cell.pin("B", GATE_B, PAD_B_LOW)
        cell.pin("S", SINV_S, 0.445)
    cell.route(["VGND", "VPWR", "CI", "CIN", "A", "BN", "MCO", "MCON", "CO", "CON", "P", "PN", "SN", "B", "S"],
               halves=["A"])
    return cell
