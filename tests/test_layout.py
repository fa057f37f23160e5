import pytest

from eslice.layout import gdscell
from eslice.layout.gdscell import Cell, LayoutError, read_devices
from eslice.layout import router as grid

CDL = """.SUBCKT cut A Y VGND VNB VPB VPWR
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.60 l=0.15
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS
"""


def write(tmp_path, text):
    path = tmp_path / "cut.cdl"
    path.write_text(text)
    return path


def inverter(tmp_path):
    devices = read_devices(write(tmp_path, CDL))
    cell = Cell("cut", 3, devices)
    cell.strip("p", [(2, "VPWR"), (3, "XMP"), (4, "Y")])
    cell.strip("n", [(2, "VGND"), (3, "XMN"), (4, "Y")])
    cell.gate_to(3, 0.785, 1.43)
    cell.poly_contact("A", 0.46, gate_slot=3)
    cell.npc_band()
    return cell


def test_reads_widths(tmp_path):
    devices = read_devices(write(tmp_path, CDL))
    assert devices["XMP"]["w"] == 0.60
    assert devices["XMN"]["gate"] == "A"


def test_unknown_device_fails(tmp_path):
    with pytest.raises(LayoutError, match="not a device"):
        read_devices(write(tmp_path, CDL.replace("sky130_fd_pr__nfet_01v8", "nokit_nfet")))


def test_missing_width_fails(tmp_path):
    with pytest.raises(LayoutError, match="no w"):
        read_devices(write(tmp_path, CDL.replace("w=0.42 ", "")))


def test_empty_schematic_fails(tmp_path):
    with pytest.raises(LayoutError, match="no devices"):
        read_devices(write(tmp_path, ".SUBCKT cut A\n.ENDS\n"))


def test_strip_checks_terminals(tmp_path):
    devices = read_devices(write(tmp_path, CDL))
    cell = Cell("cut", 3, devices)
    with pytest.raises(LayoutError, match="sits between"):
        cell.strip("n", [(2, "VPWR"), (3, "XMN"), (4, "Y")])


def test_strip_refuses_mixed_widths(tmp_path):
    text = CDL.replace("XMN Y A VGND", "XMN Y A M").replace(".ENDS", "XMN2 M A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n.ENDS")
    devices = read_devices(write(tmp_path, text))
    cell = Cell("cut", 4, devices)
    with pytest.raises(LayoutError, match="mixes widths"):
        cell.strip("n", [(2, "Y"), (3, "XMN"), (4, "M"), (5, "XMN2"), (6, "VGND")])


def test_pfet_just_past_the_row_fails(tmp_path):
    devices = read_devices(write(tmp_path, CDL.replace("w=0.60", "w=0.68")))
    cell = Cell("cut", 3, devices)
    with pytest.raises(LayoutError, match="over 0.675"):
        cell.strip("p", [(2, "VPWR"), (3, "XMP"), (4, "Y")])


def test_pfet_at_the_limit_draws(tmp_path):
    devices = read_devices(write(tmp_path, CDL.replace("w=0.60", "w=0.675")))
    cell = Cell("cut", 3, devices)
    cell.strip("p", [(2, "VPWR"), (3, "XMP"), (4, "Y")])


def test_finger_just_under_the_least_width_fails(tmp_path):
    devices = read_devices(write(tmp_path, CDL.replace("w=0.60", "w=0.83")))
    cell = Cell("cut", 5, devices, fingers={"XMP": 2})
    with pytest.raises(LayoutError, match="under 0.42"):
        cell.strip("p", [(2, "VPWR"), (3, "XMP"), (4, "Y"), (5, "XMP"), (6, "VPWR")])


# a 0.65 nfet in series with a 0.42 one, positions in um
STEP_CDL = """.SUBCKT step A B Y VGND VNB VPB VPWR
XMW M A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMS Y B M VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS
"""


def step_cell(tmp_path, contact_end=0.04):
    devices = read_devices(write(tmp_path, STEP_CDL))
    return Cell("cut", 4, devices, unit=1, contact_end=contact_end)


def diff_boxes(cell):
    return sorted(tuple(round(value, 3) for corner in polygon.bounding_box() for value in corner)
                  for polygon in cell.cell.polygons if (polygon.layer, polygon.datatype) == gdscell.DIFF)


def test_position_just_off_the_grid_fails(tmp_path):
    cell = step_cell(tmp_path)
    with pytest.raises(LayoutError, match="off the 0.005 um grid"):
        cell.strip("n", [(0.26, "VGND"), (0.471, "XMW"), (0.68, "M")])
    cell.strip("n", [(0.26, "VGND"), (0.47, "XMW"), (0.68, "M")])


def test_position_not_a_number_fails(tmp_path):
    with pytest.raises(LayoutError, match="off the 0.005 um grid"):
        step_cell(tmp_path).strip("n", [(0.26, "VGND"), (0.47, "XMW"), (float("inf"), "M")])


def test_contact_just_inside_the_gate_spacing_fails(tmp_path):
    cell = step_cell(tmp_path)
    with pytest.raises(LayoutError, match="0.205 from gate XMW, under 0.21"):
        cell.strip("n", [(0.26, "VGND"), (0.465, "XMW"), (0.68, "M")])
    cell.strip("n", [(0.26, "VGND"), (0.47, "XMW"), (0.68, "M")])


def test_strip_end_under_licon_enclosure_fails(tmp_path):
    with pytest.raises(LayoutError, match="under 0.04"):
        step_cell(tmp_path, contact_end=0.035)
    with pytest.raises(LayoutError, match="under 0.04"):
        step_cell(tmp_path, contact_end=float("nan"))
    cell = step_cell(tmp_path, contact_end=0.04)
    cell.strip("n", [(0.26, "VGND"), (0.47, "XMW"), (0.68, "M")])
    assert diff_boxes(cell) == [(0.135, 0.235, 0.805, 0.885)]


def test_width_step_just_too_close_fails(tmp_path):
    cell = step_cell(tmp_path)
    with pytest.raises(LayoutError, match="with gates 0.470 apart, under 0.475"):
        cell.strip("n", [(0.26, "VGND"), (0.47, "XMW"), (0.705, "M"), (0.94, "XMS"), (1.15, "Y")])


def test_width_step_draws_past_the_wider_gate(tmp_path):
    cell = step_cell(tmp_path)
    cell.strip("n", [(0.26, "VGND"), (0.47, "XMW"), (0.705, "M"), (0.945, "XMS"), (1.155, "Y")])
    assert diff_boxes(cell) == [(0.135, 0.235, 0.795, 0.885), (0.795, 0.235, 1.28, 0.655)]


def test_width_step_with_the_narrow_gate_first(tmp_path):
    text = STEP_CDL.replace("XMW M A VGND", "XMW Y A M").replace("XMS Y B M", "XMS M B VGND")
    cell = Cell("cut", 4, read_devices(write(tmp_path, text)), unit=1, contact_end=0.04)
    cell.strip("n", [(0.26, "VGND"), (0.47, "XMS"), (0.705, "M"), (0.945, "XMW"), (1.155, "Y")])
    assert diff_boxes(cell) == [(0.135, 0.235, 0.62, 0.655), (0.62, 0.235, 1.28, 0.885)]


def test_npc_tab_near_the_side_fails(tmp_path):
    cell = inverter(tmp_path)
    # a low contact's own npc reaches 0.1 past its licon; 0.27 must stay to the side
    with pytest.raises(LayoutError, match="npc around the contact"):
        cell.poly_contact("A", cell.width - 0.454, 0.93)
    cell.poly_contact("A", cell.width - 0.455, 0.93)


def test_pin_off_its_net_fails(tmp_path):
    cell = inverter(tmp_path)
    with pytest.raises(LayoutError, match="not on a piece"):
        cell.pin("A", 0.92, 0.445)


def test_undrawn_device_fails(tmp_path):
    devices = read_devices(write(tmp_path, CDL))
    cell = Cell("cut", 3, devices)
    cell.strip("p", [(2, "VPWR"), (3, "XMP"), (4, "Y")])
    with pytest.raises(LayoutError, match="not drawn"):
        cell.finish()


def test_inverter_routes_and_keeps_spacing(tmp_path):
    cell = inverter(tmp_path)
    cell.pin("A", 0.46, 1.16)
    router = cell.route(["Y", "A", "VGND", "VPWR"])
    assert cell.failures == []
    for layer in (grid.LI, grid.MET1):
        shapes = router.shapes[layer]
        for index, (net_a, a) in enumerate(shapes):
            for net_b, b in shapes[index + 1:]:
                if net_a != net_b:
                    assert grid._gap(a, b) >= grid.SPACE[layer] - 1e-9
    cell.finish()


def test_unroutable_net_is_reported():
    # another net's li and met1 across the whole cell cut Y's two contacts apart
    width = 1.38
    router = grid.Router([0.92], [0.445, 1.0, 1.5, 2.0, 2.06], {
        grid.LI: (0, 0, width, 2.72), grid.MET1: (0, 0.3, width, 2.4)})
    router.add_shape(grid.LI, "WALL", (0.0, 1.4, width, 1.6))
    router.add_shape(grid.MET1, "WALL", (0.0, 0.3, width, 2.4))
    with pytest.raises(grid.RoutingError, match="no route"):
        router.route("Y", [(grid.LI, (0.835, 0.27, 1.005, 0.62)), (grid.LI, (0.835, 1.89, 1.005, 2.24))])


def test_gap_in_both_orders():
    a = (0, 0, 1, 1)
    b = (1.2, 0, 2, 1)
    assert grid._gap(a, b) == pytest.approx(0.2)
    assert grid._gap(b, a) == pytest.approx(0.2)
    assert grid._gap(a, (0.5, 0.5, 2, 2)) < 0


# pin access

def reachable(tmp_path, shapes, cuts=()):
    """Whether pin A of the test inverter takes a via, with these other-net met1 shapes and mcons."""
    from types import SimpleNamespace
    cell = inverter(tmp_path)
    cell.pin("A", 0.46, 1.16)
    piece = cell.pins[0][2]
    router = SimpleNamespace(shapes={grid.LI: [("A", piece)], grid.MET1: [("Y", shape) for shape in shapes]},
                             mcons=[("Y", cut) for cut in cuts])
    return not cell.unreachable_pins(router)


@pytest.mark.parametrize("room, expected", [(0.001, True), (-0.001, False)])
def test_pin_reachable_either_side_of_the_met1_space(tmp_path, room, expected):
    # two met1 bars across the cell, 0.23 um of pad and twice the 0.14 um space apart, give or take `room`
    below = (-1.0, -1.0, 2.0, 0.905)
    above = (-1.0, 0.905 + 0.23 + 2 * 0.14 + room, 2.0, 3.0)
    assert reachable(tmp_path, [below, above]) is expected


def test_pin_under_met1_is_unreachable(tmp_path):
    assert not reachable(tmp_path, [(0.2, 0.9, 0.8, 1.4)])


def test_pin_next_to_another_mcon_is_unreachable(tmp_path):
    # mcons of another net 0.189 um left of the piece, against the 0.19 um mcon space
    cuts = [(0.375 - 0.189 - 0.17, y0, 0.375 - 0.189, y0 + 0.17) for y0 in (0.9, 1.1, 1.3)]
    bars = [(0.75, 0.0, 2.0, 3.0)]
    assert reachable(tmp_path, bars) is True
    assert reachable(tmp_path, bars, cuts=cuts) is False


# hand wiring

def test_wire_just_under_the_li_width_fails(tmp_path):
    cell = inverter(tmp_path)
    with pytest.raises(LayoutError, match="narrower than 0.17"):
        cell.wire("Y", gdscell.LI, 0.0, 0.0, 0.165, 1.0)
    cell.wire("Y", gdscell.LI, 0.0, 0.0, 0.17, 1.0)


def test_wire_just_under_the_met1_width_fails(tmp_path):
    cell = inverter(tmp_path)
    with pytest.raises(LayoutError, match="narrower than 0.14"):
        cell.wire("Y", gdscell.MET1, 0.0, 0.5, 1.0, 0.635)
    cell.wire("Y", gdscell.MET1, 0.0, 0.5, 1.0, 0.64)


def test_wire_on_another_layer_fails(tmp_path):
    cell = inverter(tmp_path)
    with pytest.raises(LayoutError, match="li1 or met1"):
        cell.wire("Y", gdscell.POLY, 0.0, 0.0, 1.0, 1.0)


@pytest.mark.parametrize("turned, size", [(False, (0.23, 0.29)), (True, (0.29, 0.23))])
def test_via_draws_the_kit_pad(tmp_path, turned, size):
    cell = inverter(tmp_path)
    cell.via("Y", 1.0, 1.2, turned=turned)
    pad = cell.metal["Y"][0]
    assert (pad[2] - pad[0], pad[3] - pad[1]) == pytest.approx(size)
    assert cell.cuts == [("Y", pytest.approx((0.915, 1.115, 1.085, 1.285)))]


def test_hand_via_joins_li_and_met1_of_its_net(tmp_path):
    cell = inverter(tmp_path)
    cell.via("Y", 1.0, 1.2)
    cell.wire("Y", gdscell.MET1, 0.93, 1.13, 2.0, 1.27)
    terminals = cell.terminals("Y")
    joined = [terminal for terminal in terminals if isinstance(terminal, list)]
    assert len(joined) == 1
    assert {layer for layer, _ in joined[0]} == {grid.LI, grid.MET1}


def test_met1_without_a_via_stays_apart(tmp_path):
    cell = inverter(tmp_path)
    cell.wire("Y", gdscell.LI, 0.915, 1.115, 1.085, 1.285)
    cell.wire("Y", gdscell.MET1, 0.93, 1.13, 2.0, 1.27)
    assert not any(isinstance(terminal, list) and {layer for layer, _ in terminal} == {grid.LI, grid.MET1}
                   for terminal in cell.terminals("Y"))


def test_contacts_without_hand_wiring_stay_one_terminal_each(tmp_path):
    cell = inverter(tmp_path)
    assert all(not isinstance(terminal, list) for terminal in cell.terminals("Y"))
    assert len(cell.terminals("Y")) == len(cell.pieces["Y"])


def test_hand_column_joins_both_contacts_so_nothing_is_routed(tmp_path):
    cell = inverter(tmp_path)
    cell.pin("A", 0.46, 1.16)
    # Y's contacts at x = 0.92 joined by an li column through the band
    cell.wire("Y", gdscell.LI, 0.835, 0.27, 1.005, 2.24)
    router = cell.route(["Y", "A", "VGND", "VPWR"])
    assert cell.failures == []
    assert not [shape for layer, net, shape in router.result if net == "Y"]


def test_router_takes_a_joined_group_as_one_terminal():
    router = grid.Router([0.92, 2.0], [0.445, 1.0, 2.06], {
        grid.LI: (0, 0, 3.0, 2.72), grid.MET1: (0, 0.3, 3.0, 2.4)})
    group = [(grid.LI, (0.835, 0.27, 1.005, 0.62)), (grid.LI, (0.835, 1.89, 1.005, 2.24))]
    router.route("Y", [group])
    assert router.result == []
    with pytest.raises(grid.RoutingError, match="no grid point"):
        router.route("Y", [group, [(grid.LI, (2.5, 0.0, 2.6, 0.1))]])


# double-height slices

def boxes(cell, layer):
    return sorted(tuple(round(value, 3) for corner in polygon.bounding_box() for value in corner)
                  for polygon in cell.cell.polygons if (polygon.layer, polygon.datatype) == layer)


def slice_cell(tmp_path, sites=4):
    return Cell("cut", sites, read_devices(write(tmp_path, CDL)), rows=2)


def test_slice_frame_has_three_rails_and_one_well(tmp_path):
    cell = slice_cell(tmp_path)
    assert cell.height == pytest.approx(5.44)
    assert boxes(cell, gdscell.MET1) == [(0, -0.24, 1.84, 0.24), (0, 2.48, 1.84, 2.96), (0, 5.2, 1.84, 5.68)]
    assert boxes(cell, gdscell.NWELL) == [(-0.19, 1.305, 2.03, 4.135)]
    assert boxes(cell, gdscell.HVTP) == [(0, 2.34, 1.84, 3.1)]


def test_three_rows_fail(tmp_path):
    with pytest.raises(LayoutError, match="1 or 2 rows tall, not 3"):
        Cell("cut", 4, read_devices(write(tmp_path, CDL)), rows=3)
    with pytest.raises(LayoutError, match="not two"):
        Cell("cut", 4, read_devices(write(tmp_path, CDL)), rows="two")


def test_top_half_is_the_row_mirrored(tmp_path):
    cell = slice_cell(tmp_path)
    with cell.top():
        cell.strip("n", [(2, "VGND"), (3, "XMN"), (4, "Y")])
    assert boxes(cell, gdscell.DIFF) == [(0.315, 4.785, 1.065, 5.205)]
    assert cell.pieces["Y"][-1] == pytest.approx((0.835, 4.82, 1.005, 5.17))


def test_top_half_of_a_row_cell_fails(tmp_path):
    cell = Cell("cut", 3, read_devices(write(tmp_path, CDL)))
    with pytest.raises(LayoutError, match="only a slice"):
        with cell.top():
            pass


def test_ptap_needs_a_slice(tmp_path):
    cell = Cell("cut", 3, read_devices(write(tmp_path, CDL)))
    with pytest.raises(LayoutError, match="kit's tap cells"):
        cell.ptap(0.69)


def test_ptap_just_past_the_side_fails(tmp_path):
    cell = slice_cell(tmp_path)
    with pytest.raises(LayoutError, match="past the cell's side"):
        cell.ptap(0.205)
    cell.ptap(0.21)
    with cell.top():
        cell.ptap(cell.width - 0.21)
    assert boxes(cell, gdscell.DIFF_TAP) == [(0.125, 0.32, 0.295, 0.845), (1.545, 4.595, 1.715, 5.12)]


def test_ptap_not_a_number_fails(tmp_path):
    with pytest.raises(LayoutError, match="past the cell's side"):
        slice_cell(tmp_path).ptap(float("nan"))


def test_ptap_notches_the_nsdm_band(tmp_path):
    cell = slice_cell(tmp_path)
    cell.ptap(0.92)
    cell._draw_middle()
    cell._cut_nsdm()
    notched = [polygon for polygon in cell.cell.polygons if (polygon.layer, polygon.datatype) == gdscell.NSDM
               and polygon.bounding_box()[0][1] < 0]
    assert len(notched) == 1
    assert notched[0].area() == pytest.approx(1.84 * 1.205 - 0.42 * 0.825)


def test_li_through_the_middle_opens_the_rail(tmp_path):
    cell = slice_cell(tmp_path, sites=6)
    cell.wire("X", gdscell.LI, 1.295, 2.2, 1.465, 3.24)
    cell._draw_middle()
    rail = sorted(rect for rect in cell.pieces["VPWR"] if rect[1] == pytest.approx(2.635))
    assert rail == [pytest.approx((0, 2.635, 1.125, 2.805)), pytest.approx((1.635, 2.635, 2.76, 2.805))]
    # the mcons of the two sites beside the crossing go, the others stay
    assert [round((cut[0] + cut[2]) / 2, 3) for cut in cell.rail_mcons] == [0.23, 0.69, 2.07, 2.53]


def test_rail_piece_under_the_least_area_fails(tmp_path):
    cell = slice_cell(tmp_path, sites=6)
    # leaves 0.32 of rail between the two gaps, just under 0.0561 um2 at 0.17 tall
    cell.wire("X", gdscell.LI, 0.5, 2.2, 0.67, 3.24)
    cell.wire("Z", gdscell.LI, 1.33, 2.2, 1.5, 3.24)
    with pytest.raises(LayoutError, match="under the least area"):
        cell._draw_middle()


def test_poly_through_the_middle_opens_the_ntap(tmp_path):
    cell = slice_cell(tmp_path, sites=6)
    cell.gate_to(6, 1.0, 4.44)
    cell._draw_middle()
    taps = boxes(cell, gdscell.DIFF_TAP)
    assert taps == [(0.135, 2.45, 1.245, 2.99), (1.515, 2.45, 2.625, 2.99)]
    # the two pieces keep the diffusion spacing across the 0.15 gate
    assert taps[1][0] - taps[0][2] == pytest.approx(0.27)


def test_no_room_for_an_ntap_fails(tmp_path):
    cell = slice_cell(tmp_path, sites=1)
    cell.gate_to(1, 1.0, 4.44)
    with pytest.raises(LayoutError, match="no room for a contacted n-tap"):
        cell._draw_middle()


@pytest.mark.parametrize("gaps", [[(1.0, 2.0), (3.0, 3.5)], [(3.0, 3.5), (1.0, 2.0)]])
def test_open_stretches_in_either_order(gaps):
    assert gdscell._open(0.0, 4.0, gaps) == [(0.0, 1.0), (2.0, 3.0), (3.5, 4.0)]


def test_each_half_routes_its_own_vgnd(tmp_path):
    cell = slice_cell(tmp_path)
    cell.strip("n", [(2, "VGND"), (3, "XMN"), (4, "Y")])
    with cell.top():
        cell._draw_middle()
    groups = cell._groups("VGND")
    assert len(groups) == 2
    assert all(len(group) == 1 or isinstance(group[0], list) for group in groups)


def test_halves_need_a_slice(tmp_path):
    cell = inverter(tmp_path)
    with pytest.raises(LayoutError, match="only a slice's signal nets route by halves"):
        cell.route(["Y", "A", "VGND", "VPWR"], halves=["A"])


def test_halves_refuse_a_rail(tmp_path):
    cell = slice_cell(tmp_path)
    with pytest.raises(LayoutError, match=r"not \['VGND'\]"):
        cell.route(["VGND", "VPWR"], halves=["VGND"])


def test_rail_sliver_at_the_side_is_dropped(tmp_path):
    cell = slice_cell(tmp_path, sites=6)
    # the gap ends 0.005 from the left side; that sliver goes, the rest of the rail stays
    cell.wire("X", gdscell.LI, 0.175, 2.2, 0.345, 3.24)
    cell._draw_middle()
    rail = sorted(rect for rect in cell.pieces["VPWR"] if rect[1] == pytest.approx(2.635))
    assert rail == [pytest.approx((0.515, 2.635, 2.76, 2.805))]


@pytest.mark.parametrize("gap, legal", [(0.139, False), (0.14, True)])
def test_spacing_holds_across_a_bucket_edge(gap, legal):
    # the other net's shape ends on a bucket edge, and the wire starts just across it
    router = grid.Router([0.0], [0.0], {grid.LI: (-5, -5, 5, 5), grid.MET1: (-5, -5, 5, 5)})
    router.add_shape(grid.MET1, "OTHER", (0.3, 0.2, grid.BUCKET, 0.4))
    wire = (grid.BUCKET + gap, 0.2, grid.BUCKET + gap + 0.14, 0.4)
    assert router._legal(grid.MET1, "NET", wire) is legal
