"""es_fatg_1 layout, drawn by the eslice gdstk generator."""

from eslice.layout.gdscell import Cell, LI, MET1, NDIFF_BOTTOM, PDIFF_TOP, POLY_CONTACT_Y, POLY_WIDTH

# Positions in um. Gates sit 0.42 apart within a strip. A contact whose two rows are
# joined by an li column through the band stands 0.34 from any gate pad beside it, and
# a break that holds a pad is wide enough to keep that distance on both sides.

# inverters on A and B
AN = 0.26
GATE_A = 0.60
RAIL_AB = 0.81
GATE_B = 1.02
BN = 1.23

# P = B ? AN : A; A and AN swap sides between the rows
XOR_LEFT = 1.75
GATE_XB = 1.96
P = 2.17
GATE_XBN = 2.38
XOR_RIGHT = 2.59
PAD_BN = 2.93

# inverters on CI and P; the CI pfet is the wider, so its gate steps 0.475 from P's
CIN = 3.27
GATE_CI = 3.61
RAIL_CP = 3.845
GATE_P = 4.085
PN = 4.295
PAD_P = 4.635

# SN = P ? CI : CIN; CI and CIN swap sides between the rows
SUM_LEFT = 4.99
GATE_SP = 5.2
SN = 5.41
GATE_SPN = 5.62
SUM_RIGHT = 5.83
PAD_PN = 6.19

# CON = P ? CIN : BN; BN and CIN swap sides between the rows
CARRY_LEFT = 6.55
GATE_KPN = 6.76
CON = 6.97
GATE_KP = 7.18
CARRY_RIGHT = 7.39
PAD_KP = 7.78

# output inverters
CO = 8.18
GATE_CON = 8.52
RAIL_OUT = 8.76
GATE_SN = 9.0
S = 9.34

GATES = {GATE_A: ("XMNA", "XMPA"), GATE_B: ("XMNB", "XMPB"), GATE_XB: ("XMNXN", "XMPXA"),
         GATE_XBN: ("XMNXA", "XMPXN"), GATE_CI: ("XMNC", "XMPC"), GATE_P: ("XMNP", "XMPP"),
         GATE_SP: ("XMNSC", "XMPSN"), GATE_SPN: ("XMNSN", "XMPSC"), GATE_KPN: ("XMNKB", "XMPKC"),
         GATE_KP: ("XMNKC", "XMPKB"), GATE_CON: ("XMNO", "XMPO"), GATE_SN: ("XMNS", "XMPS")}

# Heights of the hand wiring. Vias on the n contacts and met1 at their level, a met1
# track above them, vias on the gate pads (turned, 0.23 tall, to leave both tracks
# beside them free), a track above, vias on the p contacts, a track under the VPWR rail
# and an li track above the p contacts.
LOW = 0.53
UNDER = 0.885
# CIN's n side and P run lower than LOW and UNDER, on the block router's met1 tracks, so
# that a met2 via (a 0.26 tall pad) fits on CI's track at 1.19 between P and PN.
CIN_LOW = 0.51
P_LOW = 0.85
PADS = 1.21
OVER = 1.535
RISEN = 1.565
HIGH = 1.89
RAISED = 1.95
TOP = 2.25
LI_TOP = 2.38

N_CONTACT = (0.27, 0.62)
P_CONTACT = (1.775, 2.125)
LI_HALF = 0.085
MET1_HALF = 0.07


def draw(name, devices):
    cell = Cell(name, 21, devices, unit=1, contact_end=0.04)

    def li_column(net, x, y0, y1):
        cell.wire(net, LI, x - LI_HALF, y0, x + LI_HALF, y1)

    def li_row(net, y, x0, x1):
        cell.wire(net, LI, x0 - LI_HALF, y - LI_HALF, x1 + LI_HALF, y + LI_HALF)

    def column(net, x, y0, y1):
        cell.wire(net, MET1, x - MET1_HALF, y0, x + MET1_HALF, y1)

    def row(net, y, x0, x1):
        cell.wire(net, MET1, x0 - MET1_HALF, y - MET1_HALF, x1 + MET1_HALF, y + MET1_HALF)

    # pfets
    cell.strip("p", [(AN, "AN"), (GATE_A, "XMPA"), (RAIL_AB, "VPWR"), (GATE_B, "XMPB"), (BN, "BN")], contacts=1)
    cell.strip("p", [(XOR_LEFT, "A"), (GATE_XB, "XMPXA"), (P, "P"), (GATE_XBN, "XMPXN"), (XOR_RIGHT, "AN")],
               contacts=1)
    cell.strip("p", [(CIN, "CIN"), (GATE_CI, "XMPC"), (RAIL_CP, "VPWR"), (GATE_P, "XMPP"), (PN, "PN")], contacts=1)
    cell.strip("p", [(SUM_LEFT, "CIN"), (GATE_SP, "XMPSN"), (SN, "SN"), (GATE_SPN, "XMPSC"), (SUM_RIGHT, "CI")],
               contacts=1)
    cell.strip("p", [(CARRY_LEFT, "CIN"), (GATE_KPN, "XMPKC"), (CON, "CON"), (GATE_KP, "XMPKB"),
                     (CARRY_RIGHT, "BN")], contacts=1)
    cell.strip("p", [(CO, "CO"), (GATE_CON, "XMPO"), (RAIL_OUT, "VPWR"), (GATE_SN, "XMPS"), (S, "S")], contacts=2)

    # nfets
    cell.strip("n", [(AN, "AN"), (GATE_A, "XMNA"), (RAIL_AB, "VGND"), (GATE_B, "XMNB"), (BN, "BN")], contacts=1)
    cell.strip("n", [(XOR_LEFT, "AN"), (GATE_XB, "XMNXN"), (P, "P"), (GATE_XBN, "XMNXA"), (XOR_RIGHT, "A")],
               contacts=1)
    cell.strip("n", [(CIN, "CIN"), (GATE_CI, "XMNC"), (RAIL_CP, "VGND"), (GATE_P, "XMNP"), (PN, "PN")], contacts=1)
    cell.strip("n", [(SUM_LEFT, "CI"), (GATE_SP, "XMNSC"), (SN, "SN"), (GATE_SPN, "XMNSN"), (SUM_RIGHT, "CIN")],
               contacts=1)
    cell.strip("n", [(CARRY_LEFT, "BN"), (GATE_KPN, "XMNKB"), (CON, "CON"), (GATE_KP, "XMNKC"),
                     (CARRY_RIGHT, "CIN")], contacts=1)
    cell.strip("n", [(CO, "CO"), (GATE_CON, "XMNO"), (RAIL_OUT, "VGND"), (GATE_SN, "XMNS"), (S, "S")], contacts=1)

    for x, (nfet, pfet) in GATES.items():
        cell.gate_to(x, NDIFF_BOTTOM + devices[nfet]["w"] + 0.13, PDIFF_TOP - devices[pfet]["w"] - 0.13)

    # gate pads; the select lines of the pass pairs run as poly bars to pads in the breaks
    bar = (POLY_CONTACT_Y - POLY_WIDTH / 2, POLY_CONTACT_Y + POLY_WIDTH / 2)
    cell.poly_contact("A", GATE_A, gate_slot=GATE_A)
    cell.poly(GATE_B, bar[0], GATE_XB, bar[1])
    cell.poly_contact("B", XOR_LEFT)
    cell.poly(GATE_XBN, bar[0], PAD_BN, bar[1])
    cell.poly_contact("BN", PAD_BN)
    cell.poly_contact("CI", GATE_CI, gate_slot=GATE_CI)
    cell.poly(GATE_P, bar[0], GATE_SP, bar[1])
    cell.poly_contact("P", PAD_P)
    cell.poly(GATE_SPN, bar[0], GATE_KPN, bar[1])
    cell.poly_contact("PN", PAD_PN)
    cell.poly(GATE_KP, bar[0], PAD_KP, bar[1])
    cell.poly_contact("P", PAD_KP)
    cell.poly_contact("CON", GATE_CON, gate_slot=GATE_CON)
    cell.poly_contact("SN", GATE_SN, gate_slot=GATE_SN)
    cell.npc_band()

    # li columns that join the rows
    for x, net in ((AN, "AN"), (BN, "BN"), (P, "P"), (CIN, "CIN"), (PN, "PN"), (SN, "SN"), (CON, "CON")):
        li_column(net, x, N_CONTACT[0], P_CONTACT[1])
    li_column("CO", CO, 0.3, 2.31)
    li_column("S", S, 0.3, 2.31)

    # AN: n side under the XOR, p side over it
    for x, y in ((AN, LOW), (XOR_LEFT, LOW), (AN, HIGH), (XOR_RIGHT, RAISED)):
        cell.via("AN", x, y)
    row("AN", LOW, AN, XOR_LEFT)
    column("AN", AN, HIGH, TOP)
    column("AN", XOR_RIGHT, RAISED, TOP)
    row("AN", TOP, AN, XOR_RIGHT)

    # A: from its pad up to the p side and down to the n side
    cell.via("A", GATE_A, PADS, turned=True)
    cell.via("A", XOR_LEFT, HIGH)
    cell.via("A", XOR_RIGHT, LOW)
    column("A", GATE_A, UNDER, HIGH)
    row("A", HIGH, GATE_A, XOR_LEFT)
    row("A", UNDER, GATE_A, XOR_RIGHT)
    column("A", XOR_RIGHT, LOW, UNDER)

    # B: the pin reaches into the break beside BN's column
    cell.wire("B", LI, BN + 0.255, 0.995, XOR_LEFT + LI_HALF, 1.605)

    # BN: to its pad on the li top track, which leaves the band over B's pin free, then
    # along the top in met1 to the carry pair
    li_column("BN", BN, P_CONTACT[0], LI_TOP + LI_HALF)
    li_row("BN", LI_TOP, BN, PAD_BN)
    li_column("BN", PAD_BN, 0.995, LI_TOP + LI_HALF)
    cell.wire("BN", LI, PAD_BN - 0.16, 0.995, PAD_BN + LI_HALF, OVER + LI_HALF)
    cell.via("BN", PAD_BN - 0.045, OVER, turned=True)
    column("BN", PAD_BN, OVER, TOP)
    row("BN", TOP, PAD_BN, CARRY_RIGHT)
    li_column("BN", CARRY_RIGHT, PADS - LI_HALF, 2.31)
    cell.via("BN", CARRY_RIGHT, 2.225, turned=True)
    li_column("BN", CARRY_LEFT, N_CONTACT[0], PADS + LI_HALF + 0.03)
    cell.via("BN", CARRY_LEFT, PADS, turned=True)
    cell.via("BN", CARRY_RIGHT, PADS, turned=True)
    row("BN", PADS, CARRY_LEFT, CARRY_RIGHT)

    # P: out of the XOR on the pad track, then under the pads to both pass pairs
    jog = PAD_BN + 0.28
    cell.via("P", P, PADS, turned=True)
    row("P", PADS, P, jog)
    column("P", jog, P_LOW, PADS)
    row("P", P_LOW, jog, PAD_KP)
    # the vias on the two pads sit a little low, clear of the vias of CI, BN and CIN beside them
    for x, y in ((PAD_P, 0.855), (PAD_KP, 0.87)):
        cell.wire("P", LI, x - LI_HALF, y - LI_HALF, x + LI_HALF, 1.325)
        cell.via("P", x, y, turned=True)

    # PN: to the pad between the pass pairs
    cell.via("PN", PN, OVER, turned=True)
    cell.wire("PN", LI, PAD_PN - LI_HALF, 0.995, PAD_PN + LI_HALF, RISEN + LI_HALF)
    cell.via("PN", PAD_PN, RISEN, turned=True)
    row("PN", OVER, PN, PAD_PN)

    # CI: its pad, and the two ends of the sum pair on the pad track
    li_column("CI", SUM_LEFT, N_CONTACT[0], PADS + LI_HALF + 0.03)
    li_column("CI", SUM_RIGHT, PADS - LI_HALF - 0.03, P_CONTACT[1])
    for x in (GATE_CI, SUM_LEFT, SUM_RIGHT):
        cell.via("CI", x, PADS, turned=True)
    row("CI", PADS, GATE_CI, SUM_RIGHT)

    # CIN: n ends under everything, p ends over the sum pair and along the li top track
    for x in (CIN, SUM_RIGHT, CARRY_RIGHT):
        cell.via("CIN", x, CIN_LOW, turned=True)
    row("CIN", CIN_LOW, CIN, CARRY_RIGHT)
    cell.via("CIN", CIN, HIGH)
    cell.via("CIN", SUM_LEFT, HIGH)
    row("CIN", HIGH, CIN, SUM_LEFT)
    li_column("CIN", SUM_LEFT, P_CONTACT[0], LI_TOP + LI_HALF)
    li_column("CIN", CARRY_LEFT, P_CONTACT[0], LI_TOP + LI_HALF)
    li_row("CIN", LI_TOP, SUM_LEFT, CARRY_LEFT)

    # SN and CON to the output inverters
    cell.via("SN", SN, HIGH)
    row("SN", HIGH, SN, GATE_SN)
    column("SN", GATE_SN, PADS, HIGH)
    cell.via("SN", GATE_SN, PADS, turned=True)
    cell.via("CON", CON, OVER, turned=True)
    row("CON", OVER, CON, GATE_CON)
    column("CON", GATE_CON, PADS, OVER)
    cell.via("CON", GATE_CON, PADS, turned=True)

    cell.pin("A", GATE_A, POLY_CONTACT_Y)
    cell.pin("B", BN + 0.34, POLY_CONTACT_Y)
    cell.pin("CI", GATE_CI, POLY_CONTACT_Y)
    cell.pin("CO", CO, 2.085)
    cell.pin("S", S, 1.835)
    cell.route(["VGND", "VPWR", "AN", "A", "B", "BN", "P", "PN", "CI", "CIN", "SN", "CON", "CO", "S"])
    return cell
