"""es_slice_head_1 layout, the double-height inverter in front of bit 0, drawn by the eslice gdstk generator."""

from eslice.layout.gdscell import Cell, LI, MET1, NDIFF_BOTTOM, PDIFF_TOP, POLY_CONTACT_Y, SLICE_ROWS

SITES = 4

# Positions in um. The inverter sits in the bottom half, and its output column feeds the
# CIN track in the band; the pfet is two fingers of 0.5 um either side of CIN. The p-taps
# stand at the left side, so that their psdm leaves no sliver of nsdm there (nsdm.2).
TAP = 0.21
RAIL_CONTACT, GATE, OUTPUT, GATE_SECOND, RAIL_CONTACT_SECOND = 0.80, 1.01, 1.22, 1.43, 1.64
PAD = RAIL_CONTACT
BAR = (1.38, 1.53)

# CI goes over the output column on met1 and drops to its track 0.34 past it, where the
# via's li1 clears CIN's
CI_DROP = OUTPUT + 0.34
CI_TRACK = 0.445
CI_VIA = 0.53
LI_HALF = 0.085
MET1_HALF = 0.07


def draw(name, devices):
    cell = Cell(name, SITES, devices, fingers={"XMP": 2}, unit=1, contact_end=0.04, rows=SLICE_ROWS)
    width = cell.width
    n_top = NDIFF_BOTTOM + devices["XMN"]["w"] + 0.13
    p_bottom = PDIFF_TOP - devices["XMP"]["w"] / 2 - 0.13

    # inverter and taps
    cell.strip("n", [(RAIL_CONTACT, "VGND"), (GATE, "XMN"), (OUTPUT, "CIN")], contacts=1)
    cell.strip("p", [(RAIL_CONTACT, "VPWR"), (GATE, "XMP"), (OUTPUT, "CIN"), (GATE_SECOND, "XMP"),
                     (RAIL_CONTACT_SECOND, "VPWR")], contacts=1)
    cell.gate_to(GATE, n_top, p_bottom)
    cell.poly(GATE - 0.075, BAR[0], GATE_SECOND + 0.075, BAR[1])
    cell.poly_contact("CI", PAD, gate_slot=GATE)
    cell.npc_band()
    cell.ptap(TAP)
    with cell.top():
        cell.ptap(TAP)

    # CI from its pad over the output column to the track at the n contacts
    cell.via("CI", PAD, POLY_CONTACT_Y, turned=True)
    cell.wire("CI", MET1, PAD - MET1_HALF, POLY_CONTACT_Y - MET1_HALF, CI_DROP + MET1_HALF, POLY_CONTACT_Y + MET1_HALF)
    cell.wire("CI", MET1, CI_DROP - MET1_HALF, CI_VIA, CI_DROP + MET1_HALF, POLY_CONTACT_Y + MET1_HALF)
    cell.via("CI", CI_DROP, CI_VIA, turned=True)
    cell.wire("CI", LI, CI_DROP - LI_HALF, CI_TRACK - LI_HALF, width, CI_TRACK + LI_HALF)

    # CIN from the output column along the band
    cell.wire("CIN", LI, OUTPUT - LI_HALF, POLY_CONTACT_Y - LI_HALF, width, POLY_CONTACT_Y + LI_HALF)

    cell.pin("CI", PAD, POLY_CONTACT_Y)
    cell.pin("CIN", width - 0.17, POLY_CONTACT_Y)
    cell.route(["VGND", "VPWR", "CI", "CIN"])
    return cell
