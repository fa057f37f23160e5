"""es_fah10r_1 layout, drawn by the eslice gdstk generator."""

from eslice.layout.gdscell import Cell, LI, MET1, NDIFF_BOTTOM, PDIFF_TOP, POLY_CONTACT_Y, POLY_WIDTH

SITES = 20

# Positions in um. Gates sit 0.42 apart within a strip, strips break with at least 0.52
# between end contacts, and gates either side of a width step stand 0.475 apart or more.
# A contact whose two rows are joined by an li column through the band stands 0.34 from
# any gate pad beside it.

# carry output pair; CM's gate runs a poly bar under the CN column to its pad
CO = 0.26
GATE_CN = 0.47
RAIL_CO = 0.705
GATE_CM = 0.945
CN = 1.155
PAD_CM = 1.505

# carry pass pair, two fingers either side of CI (p) and A (n), with CM at both ends
CM = 1.715
GATE_XN = 1.925
CI_A = 2.135
GATE_XN_SECOND = 2.345
CM_SECOND = 2.555
PAD_A = 2.95

# GDI pair, two fingers either side of X, with B (p) and BN (n) at the ends
B_LEFT = 3.225
GATE_A = 3.435
X = 3.645
GATE_A_SECOND = 3.855
B_RIGHT = 4.065
PAD_B = 4.275

# inverters on B and X; their nfets share the GDI pair's strip, which ends on XMNX's
# second finger. That finger has no pfet above it, and a poly bar in the band joins its
# gate to the pad on the first X gate.
BN = 4.615
GATE_B = 4.825
RAIL_CORE = 5.065
GATE_X = 5.30
XN = 5.64
GATE_X_SECOND = 5.85
RAIL_X = 6.06

# sum pass pair, two fingers either side of SM, with X (p) and XN (n) at the ends; CI's
# pad sits under the first X contact against the first gate
X_LEFT = 6.58
PAD_CI = X_LEFT
GATE_CI = 6.79
SM = 7.00
GATE_CI_SECOND = 7.21
X_RIGHT = 7.42
PAD_SM = 7.63

# sum output pair; SM's gate runs a poly bar under the SN column to its pad
SN = 7.97
GATE_SM = 8.18
RAIL_S = 8.42
GATE_SN = 8.66
S = 8.87

FINGERS = {"XMPC": 2, "XMNC": 2, "XMPG": 2, "XMNG": 2, "XMNX": 2, "XMPS": 2, "XMNS": 2}
GATES = {GATE_CN: ("XMNCO", "XMPCO"), GATE_CM: ("XMNCR", "XMPCR"),
         GATE_XN: ("XMNC", "XMPC"), GATE_XN_SECOND: ("XMNC", "XMPC"),
         GATE_A: ("XMNG", "XMPG"), GATE_A_SECOND: ("XMNG", "XMPG"),
         GATE_B: ("XMNI", "XMPI"), GATE_X: ("XMNX", "XMPX"),
         GATE_CI: ("XMNS", "XMPS"), GATE_CI_SECOND: ("XMNS", "XMPS"),
         GATE_SM: ("XMNSR", "XMPSR"), GATE_SN: ("XMNSO", "XMPSO")}

# Heights of the hand wiring: met1 at the n contacts, a met1 track under the pads, one
# over them, met1 at the p contacts, and an li track above the p contacts.
LOW = 0.51
UNDER = 0.85
OVER = 1.53
HIGH = 1.87
LI_TOP = 2.38
# The vias on the A and CI pads sit below and above their pin squares, which met1 keeps
# clear of, so each pad's li reaches past the pad to take its via.
A_VIA = (PAD_A, 1.03)
A_PIN = (PAD_A, 1.24)
CI_VIA = (PAD_CI, 1.37)
XN_PAD_VIA = 1.2

# li of one contact in a full-width finger
N_CONTACT = (0.385, 0.735)
P_CONTACT = (1.6475, 1.9975)
LI_HALF = 0.085
MET1_HALF = 0.07


def draw(name, devices):
    cell = Cell(name, SITES, devices, fingers=FINGERS, unit=1, contact_end=0.04)

    def width(device):
        return devices[device]["w"] / FINGERS.get(device, 1)

    def li_column(net, x, y0, y1):
        cell.wire(net, LI, x - LI_HALF, y0, x + LI_HALF, y1)

    def li_row(net, y, x0, x1):
        cell.wire(net, LI, x0 - LI_HALF, y - LI_HALF, x1 + LI_HALF, y + LI_HALF)

    def column(net, x, y0, y1):
        cell.wire(net, MET1, x - MET1_HALF, y0 - MET1_HALF, x + MET1_HALF, y1 + MET1_HALF)

    def row(net, y, x0, x1):
        cell.wire(net, MET1, x0 - MET1_HALF, y - MET1_HALF, x1 + MET1_HALF, y + MET1_HALF)

    # pfets; the output strips take two contacts on CO and S for their pins
    cell.strip("p", [(CO, "CO"), (GATE_CN, "XMPCO"), (RAIL_CO, "VPWR"), (GATE_CM, "XMPCR"), (CN, "CN")], contacts=2)
    cell.strip("p", [(CM, "CM"), (GATE_XN, "XMPC"), (CI_A, "CI"), (GATE_XN_SECOND, "XMPC"), (CM_SECOND, "CM")],
               contacts=1)
    cell.strip("p", [(B_LEFT, "B"), (GATE_A, "XMPG"), (X, "X"), (GATE_A_SECOND, "XMPG"), (B_RIGHT, "B")], contacts=1)
    cell.strip("p", [(BN, "BN"), (GATE_B, "XMPI"), (RAIL_CORE, "VPWR"), (GATE_X, "XMPX"), (XN, "XN")], contacts=1)
    cell.strip("p", [(X_LEFT, "X"), (GATE_CI, "XMPS"), (SM, "SM"), (GATE_CI_SECOND, "XMPS"), (X_RIGHT, "X")],
               contacts=1)
    cell.strip("p", [(SN, "SN"), (GATE_SM, "XMPSR"), (RAIL_S, "VPWR"), (GATE_SN, "XMPSO"), (S, "S")], contacts=2)

    # nfets; one strip runs from the GDI pair to XMNX's second finger
    cell.strip("n", [(CO, "CO"), (GATE_CN, "XMNCO"), (RAIL_CO, "VGND"), (GATE_CM, "XMNCR"), (CN, "CN")], contacts=1)
    cell.strip("n", [(CM, "CM"), (GATE_XN, "XMNC"), (CI_A, "A"), (GATE_XN_SECOND, "XMNC"), (CM_SECOND, "CM")],
               contacts=1)
    cell.strip("n", [(B_LEFT, "BN"), (GATE_A, "XMNG"), (X, "X"), (GATE_A_SECOND, "XMNG"), (BN, "BN"),
                     (GATE_B, "XMNI"), (RAIL_CORE, "VGND"), (GATE_X, "XMNX"), (XN, "XN"),
                     (GATE_X_SECOND, "XMNX"), (RAIL_X, "VGND")], contacts=1)
    cell.strip("n", [(X_LEFT, "XN"), (GATE_CI, "XMNS"), (SM, "SM"), (GATE_CI_SECOND, "XMNS"), (X_RIGHT, "XN")],
               contacts=1)
    cell.strip("n", [(SN, "SN"), (GATE_SM, "XMNSR"), (RAIL_S, "VGND"), (GATE_SN, "XMNSO"), (S, "S")], contacts=1)

    for x, (nfet, pfet) in GATES.items():
        cell.gate_to(x, NDIFF_BOTTOM + width(nfet) + 0.13, PDIFF_TOP - width(pfet) - 0.13)

    # gate pads; the fingers of each pair share one pad on a poly bar
    bar = (POLY_CONTACT_Y - POLY_WIDTH / 2, POLY_CONTACT_Y + POLY_WIDTH / 2)
    cell.poly_contact("CN", GATE_CN, gate_slot=GATE_CN, li_long="x")
    cell.poly(GATE_CM, bar[0], PAD_CM, bar[1])
    cell.poly_contact("CM", PAD_CM)
    cell.poly(GATE_XN, bar[0], GATE_XN_SECOND, bar[1])
    cell.poly_contact("XN", CI_A)
    cell.poly(PAD_A, bar[0], GATE_A_SECOND, bar[1])
    cell.poly_contact("A", PAD_A)
    cell.poly(PAD_B, bar[0], GATE_B, bar[1])
    cell.poly_contact("B", PAD_B)
    cell.gate_to(GATE_X_SECOND, NDIFF_BOTTOM + width("XMNX") + 0.13, bar[1])
    cell.poly(GATE_X, bar[0], GATE_X_SECOND, bar[1])
    cell.poly_contact("X", GATE_X, gate_slot=GATE_X)
    cell.poly(PAD_CI, bar[0], GATE_CI_SECOND, bar[1])
    cell.poly_contact("CI", PAD_CI)
    cell.poly(PAD_SM, bar[0], GATE_SM, bar[1])
    cell.poly_contact("SM", PAD_SM)
    cell.poly_contact("SN", GATE_SN, gate_slot=GATE_SN, li_long="x")
    cell.npc_band()

    # li columns that join the rows
    for x, net in ((CN, "CN"), (CM, "CM"), (CM_SECOND, "CM"), (X, "X"), (BN, "BN"), (XN, "XN"), (SM, "SM"),
                   (SN, "SN")):
        li_column(net, x, N_CONTACT[0], P_CONTACT[1])

    # pads to their columns along the band
    li_row("CN", POLY_CONTACT_Y, GATE_CN, CN)
    li_row("CM", POLY_CONTACT_Y, PAD_CM, CM)
    li_row("SM", POLY_CONTACT_Y, SM, PAD_SM)
    li_row("SN", POLY_CONTACT_Y, SN, GATE_SN)

    # CM, B and X join their p contacts on the li track above them
    for net, left, right in (("CM", CM, CM_SECOND), ("B", B_LEFT, B_RIGHT), ("X", X_LEFT, X_RIGHT)):
        li_column(net, left, P_CONTACT[0], LI_TOP + LI_HALF)
        li_column(net, right, P_CONTACT[0], LI_TOP + LI_HALF)
        li_row(net, LI_TOP, left, right)

    # B down to its pad
    li_column("B", B_RIGHT, POLY_CONTACT_Y - LI_HALF, P_CONTACT[0])
    li_row("B", POLY_CONTACT_Y, B_RIGHT, PAD_B)

    # A: from the carry pair's middle n contact to its pad
    a_jog = A_VIA[0] - 0.1
    cell.via("A", CI_A, LOW, turned=True)
    row("A", LOW, CI_A, a_jog)
    column("A", a_jog, LOW, A_VIA[1])
    cell.via("A", *A_VIA, turned=True)

    # BN: the GDI pair's far n contact to the inverter's column
    cell.via("BN", B_LEFT, LOW, turned=True)
    cell.via("BN", BN, LOW, turned=True)
    row("BN", LOW, B_LEFT, BN)

    # XN: from the carry pair's pad over the pads to its column, then to both ends of the sum pass pair
    cell.via("XN", CI_A, XN_PAD_VIA, turned=True)
    column("XN", CI_A, XN_PAD_VIA, OVER)
    row("XN", OVER, CI_A, XN)
    cell.via("XN", XN, OVER, turned=True)
    cell.via("XN", XN, LOW, turned=True)
    cell.via("XN", X_LEFT, LOW, turned=True)
    cell.via("XN", X_RIGHT, LOW, turned=True)
    row("XN", LOW, XN, X_RIGHT)

    # X: from the GDI column under the pads and up to the sum pass pair. The router joins
    # X's gate pad to this track, so the planted fault fah10r_cut_xor can take the pad off
    # X by renaming it; a via drawn here would keep it joined.
    cell.via("X", X, UNDER, turned=True)
    row("X", UNDER, X, X_RIGHT)
    column("X", X_RIGHT, UNDER, HIGH)
    cell.via("X", X_RIGHT, HIGH, turned=True)

    # CI: from the carry pair's p contact along the p contacts to its pad
    cell.via("CI", CI_A, HIGH, turned=True)
    row("CI", HIGH, CI_A, CI_VIA[0])
    column("CI", CI_VIA[0], CI_VIA[1], HIGH)
    cell.via("CI", *CI_VIA, turned=True)

    cell.pin("A", *A_PIN)
    cell.pin("B", PAD_B, POLY_CONTACT_Y)
    cell.pin("CI", PAD_CI, POLY_CONTACT_Y)
    cell.pin("CO", CO, 2.085)
    cell.pin("S", S, 2.085)
    cell.route(["VGND", "VPWR", "CO", "S", "X", "A", "B", "BN", "CI", "CM", "CN", "SM", "SN", "XN"])
    return cell
