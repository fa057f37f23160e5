"""es_fah10r_1 layout, drawn by the eslice gdstk generator."""

from eslice.layout.gdscell import Cell, NDIFF_BOTTOM, PDIFF_TOP, POLY_CONTACT_Y, POLY_WIDTH

# Positions in um. Gates sit at the kit's 0.42 um pitch, strips break with 0.52 between
# end contacts, and the output pairs step width between gates 0.475 apart. A contact
# that an li column joins through the band sits 0.34 from the next pad.

# carry output pair
CO = 0.26
GATE_CN = 0.47
RAIL_CO = 0.705
GATE_CM = 0.945
CN = 1.155

# carry pass pair on XN
CM = 1.675
GATE_XN = 1.885
CI_A = 2.095

# XOR core, with the sum pass pair on CI
XN = 2.615
GATE_X = 2.955
RAIL_CORE = 3.195
GATE_B = 3.435
BN = 3.775
B = 4.295
GATE_A = 4.505
X = 4.715
XN_N = 5.235
GATE_CI = 5.445
SM = 5.655

# sum output pair
SN = 6.175
GATE_SM = 6.385
RAIL_S = 6.62
GATE_SN = 6.86
S = 7.07

GATES = {GATE_CN: ("XMNCO", "XMPCO"), GATE_CM: ("XMNCR", "XMPCR"), GATE_XN: ("XMNC", "XMPC"),
         GATE_X: ("XMNX", "XMPX"), GATE_B: ("XMNI", "XMPI"), GATE_A: ("XMNG", "XMPG"),
         GATE_CI: ("XMNS", "XMPS"), GATE_SM: ("XMNSR", "XMPSR"), GATE_SN: ("XMNSO", "XMPSO")}


def draw(name, devices):
    cell = Cell(name, 16, devices, unit=1, contact_end=0.04)

    # pfets; the output strips take two contacts on CO and S for their pins
    cell.strip("p", [(CO, "CO"), (GATE_CN, "XMPCO"), (RAIL_CO, "VPWR"), (GATE_CM, "XMPCR"), (CN, "CN")], contacts=2)
    cell.strip("p", [(CM, "CM"), (GATE_XN, "XMPC"), (CI_A, "CI")], contacts=1)
    cell.strip("p", [(XN, "XN"), (GATE_X, "XMPX"), (RAIL_CORE, "VPWR"), (GATE_B, "XMPI"), (BN, "BN")], contacts=1)
    cell.strip("p", [(B, "B"), (GATE_A, "XMPG"), (X, "X"), (GATE_CI, "XMPS"), (SM, "SM")], contacts=1)
    cell.strip("p", [(SN, "SN"), (GATE_SM, "XMPSR"), (RAIL_S, "VPWR"), (GATE_SN, "XMPSO"), (S, "S")], contacts=2)

    # nfets
    cell.strip("n", [(CO, "CO"), (GATE_CN, "XMNCO"), (RAIL_CO, "VGND"), (GATE_CM, "XMNCR"), (CN, "CN")], contacts=1)
    cell.strip("n", [(CM, "CM"), (GATE_XN, "XMNC"), (CI_A, "A")], contacts=1)
    cell.strip("n", [(XN, "XN"), (GATE_X, "XMNX"), (RAIL_CORE, "VGND"), (GATE_B, "XMNI"), (BN, "BN"),
                     (GATE_A, "XMNG"), (X, "X")], contacts=1)
    cell.strip("n", [(XN_N, "XN"), (GATE_CI, "XMNS"), (SM, "SM")], contacts=1)
    cell.strip("n", [(SN, "SN"), (GATE_SM, "XMNSR"), (RAIL_S, "VGND"), (GATE_SN, "XMNSO"), (S, "S")], contacts=1)

    for x, (nfet, pfet) in GATES.items():
        cell.gate_to(x, NDIFF_BOTTOM + devices[nfet]["w"] + 0.13, PDIFF_TOP - devices[pfet]["w"] - 0.13)

    # gate pads
    cell.poly_contact("CN", GATE_CN, gate_slot=GATE_CN, li_long="x")
    cell.poly_contact("XN", GATE_XN + 0.06, gate_slot=GATE_XN)
    cell.poly_contact("X", GATE_X, gate_slot=GATE_X)
    cell.poly_contact("B", GATE_B, gate_slot=GATE_B)
    cell.poly_contact("A", GATE_A, gate_slot=GATE_A)
    cell.poly_contact("CI", GATE_CI - 0.06, gate_slot=GATE_CI)
    cell.poly_contact("SN", GATE_SN, gate_slot=GATE_SN, li_long="x")

    # CM and SM each run a poly bar under their inverter's output column to a pad beside
    # their own source, so the pass pair's output reaches the next gate without a wire.
    # The XN and CI pads lean away from these pads to keep poly spacing.
    bar = (POLY_CONTACT_Y - POLY_WIDTH / 2, POLY_CONTACT_Y + POLY_WIDTH / 2)
    cell.poly(CM - 0.21, bar[0], GATE_CM, bar[1])
    cell.poly_contact("CM", CM - 0.21)
    cell.poly(GATE_SM, bar[0], SM + 0.21, bar[1])
    cell.poly_contact("SM", SM + 0.21)
    cell.npc_band()

    cell.pin("A", GATE_A, POLY_CONTACT_Y)
    cell.pin("B", GATE_B, POLY_CONTACT_Y)
    cell.pin("CI", GATE_CI - 0.06, POLY_CONTACT_Y)
    cell.pin("CO", CO, 2.085)
    cell.pin("S", S, 2.085)
    cell.route(["VGND", "VPWR", "CO", "S", "BN", "CN", "SN", "CM", "SM", "A", "B", "X", "XN", "CI"])
    return cell
