# lclayout technology for sky130A on the unithd row (2.72 um high, 0.46 um sites).
#
# lclayout's metal1 is li1, its via1 is mcon and its metal2 is met1, so signal
# pins land on li1 and the power rails on met1. lclayout draws no implants,
# n-well, npc, standard-cell marker or li1 rails: eslice.layout.postprocess adds
# them. Rule names in the comments are those of the kit's DRC decks.

import os

from lclayout.layout.layers import *
from lclayout.writer.gds_writer import GdsWriter

db_unit = 1e-9
nm = 1
um = 1000

transistor_channel_width_sizing = 1

# kit layers (GDS layer, datatype)
diff = (65, 20)
poly_drawing = (66, 20)
licon1 = (66, 44)
li1 = (67, 20)
li1_label = (67, 5)
li1_pin = (67, 16)
mcon = (67, 44)
met1 = (68, 20)
met1_label = (68, 5)
met1_pin = (68, 16)
pr_boundary = (235, 4)

# Wells and tap markers stay internal: the post-processing draws the kit's
# n-well and the cells are tapless.
output_map = {
    l_ndiffusion: diff,
    l_pdiffusion: diff,
    l_poly: poly_drawing,
    l_poly_contact: licon1,
    l_pdiff_contact: licon1,
    l_ndiff_contact: licon1,
    l_metal1: li1,
    l_metal1_label: li1_label,
    l_metal1_pin: li1_pin,
    l_via1: mcon,
    l_metal2: met1,
    l_metal2_label: met1_label,
    l_metal2_pin: met1_pin,
    l_abutment_box: pr_boundary,
}

output_writers = [GdsWriter(db_unit=db_unit, output_map=output_map)]

# row template
# The gate pitch is one site unless a cell's placement asks for 1.5 sites
# (ESLICE_GATE_PITCH_NM=690): at one site lclayout cannot contact two
# neighbouring gates of different nets, because its 0.33 um poly pads would
# break poly.2.
unit_cell_width = int(os.environ.get("ESLICE_GATE_PITCH_NM", "460")) * nm
if unit_cell_width not in (460, 690):
    raise ValueError(f"ESLICE_GATE_PITCH_NM={unit_cell_width}: the gate pitch must be 460 or 690 nm")
unit_cell_height = 2720 * nm
power_rail_width = 480 * nm
power_layer = [l_metal2]
pin_layer = l_metal1

# Gates sit on multiples of the gate pitch and diffusion contacts halfway
# between, so the x grid is half the pitch. The y grid is half the kit's li1
# track pitch.
routing_grid_pitch_x = unit_cell_width // 2
routing_grid_pitch_y = 170 * nm
grid_offset_x = 0
grid_offset_y = 0
# The tracks at 0.34 um from each rail are left out: a contact there would
# bring its li1 within li.3 of the li1 rail.
grid_ys = [y for y in range(0, unit_cell_height + 1, routing_grid_pitch_y) if y not in (340, unit_cell_height - 340)]

# devices
gate_length = 150 * nm  # poly.1a
gate_extension = 130 * nm  # poly.8
# Diffusion starts 0.30 um from each rail, so the first contact row (0.145 um
# in) and its li1 stay li.3 clear of the li1 rails.
transistor_offset_y = 300 * nm
minimum_gate_width_nfet = 420 * nm
minimum_gate_width_pfet = 420 * nm
minimum_pin_width = 170 * nm

routing_layers = {
    l_ndiffusion: "",
    l_pdiffusion: "",
    l_poly: "",
    l_metal1: "hv",
    l_metal2: "hv",
}

min_spacing = {
    # lclayout applies diffusion spacing between the contact nodes of
    # source and drain of one transistor too, which would block every shared
    # diffusion at this gate pitch. The committed placements keep difftap.3
    # instead, with two empty columns at every diffusion break.
    (l_ndiffusion, l_ndiffusion): 70 * nm,
    (l_pdiffusion, l_pdiffusion): 70 * nm,
    (l_ndiffusion, l_poly_contact): 190 * nm,  # licon.14
    (l_pdiffusion, l_poly_contact): 235 * nm,  # licon.9 with psdm.5a (Magic)
    # poly.4 (0.075 um field poly to diffusion) is left out: lclayout's only
    # poly besides the gates runs straight on from a gate end to its contact,
    # and the rule would make every gate end collide with its own diffusion.
    (l_poly, l_poly): 210 * nm,  # poly.2
    (l_poly, l_ndiff_contact): 55 * nm,  # licon.11
    (l_poly, l_pdiff_contact): 55 * nm,
    # Contact nodes are compared centre to centre in a square window. 0.29 um
    # keeps contacts of two nets off neighbouring 0.17 um rows (licon.2) and
    # still lets lclayout use the outer contact columns, which its abutment
    # margin of half the largest rule would otherwise block.
    (l_ndiff_contact, l_ndiff_contact): 290 * nm,  # licon.2
    (l_pdiff_contact, l_pdiff_contact): 290 * nm,
    (l_ndiff_contact, l_pdiff_contact): 290 * nm,
    (l_poly_contact, l_ndiff_contact): 290 * nm,
    (l_poly_contact, l_pdiff_contact): 290 * nm,
    # poly.2 between the 0.33 um poly pads of two contacts
    (l_poly_contact, l_poly_contact): 550 * nm,
    (l_metal1, l_metal1): 170 * nm,  # li.3
    (l_metal2, l_metal2): 140 * nm,  # m1.2
    (l_via1, l_via1): 350 * nm,  # ct.2: keeps mcons of two nets two rows apart
    # keeps the 0.29 um met1 pad of an mcon m1.2 clear of the met1 rails
    (l_via1, l_metal2): 200 * nm,
    (l_nwell, l_nwell): 1270 * nm,  # nwell.2a
    (l_nwell, l_pwell): 0,
    (l_pwell, l_pwell): 0,
    # Keep signal li1 0.17 um off the li1 rails that the post-processing adds
    # (0.085 um either side of each rail's centre line) and 0.085 um off the sides.
    (l_metal1, l_border_vertical): 250 * nm,
    (l_metal1, l_border_horizontal): 85 * nm,
    (l_via1, l_border_vertical): 250 * nm,
    (l_metal2, l_border_horizontal): 70 * nm,
}

connectable_layers = {l_nwell, l_pwell}

minimum_width = {
    l_ndiffusion: 150 * nm,  # difftap.1
    l_pdiffusion: 150 * nm,
    l_poly: gate_length,
    l_metal1: 170 * nm,  # li.1
    l_metal2: 140 * nm,  # m1.1
    l_nwell: 840 * nm,  # nwell.1
}

wire_width = {
    l_ndiffusion: 150 * nm,
    l_pdiffusion: 150 * nm,
    l_poly: 150 * nm,
    l_metal1: 170 * nm,
    l_metal2: 140 * nm,
}
wire_width_horizontal = dict(wire_width)

via_size = {
    l_poly_contact: 170 * nm,  # licon.1
    l_ndiff_contact: 170 * nm,
    l_pdiff_contact: 170 * nm,
    l_via1: 170 * nm,  # ct.1
}

# lclayout encloses a contact equally on all sides, so the larger of each
# pair of kit values is used all round. li1 gets no enclosure of licon: every
# li1 wire runs 0.085 um past its end node, which meets li.5 on two opposite
# sides, and a 0.33 um square would reach the li1 rails from the contact rows.
minimum_enclosure = {
    (l_ndiffusion, l_ndiff_contact): 60 * nm,  # licon.5a, licon.5c
    (l_pdiffusion, l_pdiff_contact): 60 * nm,
    (l_poly, l_poly_contact): 80 * nm,  # licon.8, licon.8a
    (l_metal1, l_ndiff_contact): 0,
    (l_metal1, l_pdiff_contact): 0,
    (l_metal1, l_poly_contact): 0,
    (l_metal1, l_via1): 0,  # ct.4
    (l_metal2, l_via1): 60 * nm,  # m1.4, m1.5
    (l_abutment_box, l_nwell): 0,
    (l_abutment_box, l_pwell): 0,
    (l_nplus, l_ndiff_contact): 80 * nm,
    (l_pplus, l_pdiff_contact): 80 * nm,
    # The cells are tapless. An enclosure wider than the cell leaves lclayout
    # no place for a well tap.
    (l_nwell, l_nplus): 10 * um,
    (l_pwell, l_pplus): 10 * um,
}

minimum_notch = {
    l_ndiffusion: 270 * nm,
    l_pdiffusion: 270 * nm,
    l_poly: 210 * nm,
    l_metal1: 170 * nm,
    l_metal2: 140 * nm,
}

min_area = {
    l_metal1: 56100,  # li.6, 0.0561 um2 in nm2
    l_metal2: 83000,  # m1.6, 0.083 um2 in nm2
}

# Routing costs follow the kit's sheet resistances in ohm/square (poly ten
# times over, to keep routes off it) and rough contact resistances in ohm.
# They are kept small because lclayout joins the pieces of a pin net through
# a virtual node of fixed cost 1e7, and a route that is cheaper through that
# node leaves the net open in the layout.
orientation_change_penalty = 1000
weights_horizontal = {
    l_ndiffusion: 120,
    l_pdiffusion: 197,
    l_poly: 482,
    l_metal1: 12.8,
    l_metal2: 0.125,
}
weights_vertical = dict(weights_horizontal)

via_weights = {
    (l_metal1, l_ndiffusion): 15,
    (l_metal1, l_pdiffusion): 15,
    (l_metal1, l_poly): 15,
    (l_metal1, l_metal2): 152,
}

multi_via = {
    (l_metal1, l_poly): 1,
    (l_metal1, l_metal2): 1,
}

# At 1.5 sites other nets' li1 is kept clear of the 0.08 um li1 end caps that
# the post-processing adds above and below every licon (li.5, li.6). The
# square window of 0.343 um blocks li1 one track (0.34 um) above or below a
# contact and still allows it in the next column, 0.345 um to the side.
if unit_cell_width == 690:
    for contact in (l_ndiff_contact, l_pdiff_contact, l_poly_contact):
        min_spacing[(l_metal1, contact)] = 258 * nm
