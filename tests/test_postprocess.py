import klayout.db as db
import pytest

from eslice.layout import postprocess
from eslice.layout.postprocess import PostprocessError, check_labels, finish

CDL = """.SUBCKT demo A VGND VNB VPB VPWR
XM1 VGND A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM2 VPWR A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ENDS
"""


def raw_cell(tmp_path, extra=(), label=True, ndiff_top=720, pdiff=(1580, 2420), pin_top=1360, diff_x=(85, 835)):
    """A two-site cell as lclayout writes it, in nm."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("demo")

    def box(layer, *coords):
        cell.shapes(layout.layer(*layer)).insert(db.Box(*coords))

    box(postprocess.BOUNDARY, 0, 0, 920, 2720)
    box(postprocess.DIFF, diff_x[0], 300, diff_x[1], ndiff_top)
    box(postprocess.DIFF, diff_x[0], pdiff[0], diff_x[1], pdiff[1])
    box(postprocess.POLY, 385, 170, 535, 2550)
    box(postprocess.POLY, 295, 935, 625, 1265)
    box(postprocess.LICON, 375, 1015, 545, 1185)
    box(postprocess.LI, 375, 1015, 545, pin_top)
    box(postprocess.LICON, 145, 425, 315, 595)
    box(postprocess.LI, 145, 425, 315, 595)
    for layer, coords in extra:
        box(layer, *coords)
    if label:
        cell.shapes(layout.layer(*postprocess.LI_LABEL)).insert(db.Text("A", db.Trans(460, 1100)))
    path = tmp_path / "demo_raw.gds"
    layout.write(str(path))
    cdl = tmp_path / "demo.cdl"
    cdl.write_text(CDL)
    return path, cdl


def region(layout, layer):
    index = layout.find_layer(*layer)
    return db.Region(layout.top_cell().shapes(index)) if index is not None else db.Region()


def texts(layout, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return {}
    return {s.text_string: (s.text_pos.x, s.text_pos.y) for s in layout.top_cell().shapes(index).each() if s.is_text()}


def test_row_template_added(tmp_path):
    layout, _ = finish(*raw_cell(tmp_path), "demo")
    assert region(layout, postprocess.BOUNDARY).bbox() == db.Box(0, 0, 1380, 2720)
    assert region(layout, postprocess.AREAID_SC).bbox() == db.Box(0, 0, 1380, 2720)
    assert region(layout, postprocess.NWELL).bbox() == db.Box(-190, 1305, 1570, 2910)
    assert region(layout, postprocess.NSDM).bbox() == db.Box(0, -190, 1380, 1015)
    assert region(layout, postprocess.PSDM).bbox() == db.Box(0, 1355, 1380, 2910)
    assert region(layout, postprocess.DIFF).bbox().left == 85 + 230
    li = region(layout, postprocess.LI)
    assert li.interacting(db.Region(db.Box(0, -85, 1380, 85))).count() == 1
    rail_mcons = region(layout, postprocess.MCON).interacting(db.Region(db.Box(0, -85, 1380, 85)))
    assert rail_mcons.count() == 3


@pytest.mark.parametrize("edge, width", [(134, 1380), (135, 920)])
def test_pad_only_where_diffusion_is_near_the_side(tmp_path, edge, width):
    layout, _ = finish(*raw_cell(tmp_path, diff_x=(edge, 920 - edge)), "demo")
    assert region(layout, postprocess.BOUNDARY).bbox().width() == width


def test_labels_on_rails_wells_and_pins(tmp_path):
    layout, _ = finish(*raw_cell(tmp_path), "demo")
    assert texts(layout, postprocess.MET1_LABEL) == {"VGND": (230, 0), "VPWR": (230, 2720)}
    assert texts(layout, postprocess.NWELL_LABEL) == {"VPB": (230, 2720)}
    assert texts(layout, postprocess.PWELL_LABEL) == {"VNB": (230, 0)}
    assert "A" in texts(layout, postprocess.LI_LABEL)


def test_pin_label_moves_to_track_grid(tmp_path):
    layout, notes = finish(*raw_cell(tmp_path), "demo")
    assert texts(layout, postprocess.LI_LABEL)["A"] == (690, 1190)
    assert notes == []


def test_pin_label_off_grid_is_noted(tmp_path):
    layout, notes = finish(*raw_cell(tmp_path, pin_top=1185), "demo")
    assert texts(layout, postprocess.LI_LABEL)["A"] == (690, 1100)
    assert notes == ["A: no li1 track crossing on its piece, label left at (0.690, 1.100) um"]


def test_li1_caps_on_every_licon(tmp_path):
    layout, _ = finish(*raw_cell(tmp_path), "demo")
    li = region(layout, postprocess.LI)
    for contact in region(layout, postprocess.LICON).each():
        box = contact.bbox()
        cap = db.Region(db.Box(box.left, box.bottom - 80, box.right, box.top + 80))
        sideways = db.Region(db.Box(box.left - 80, box.bottom, box.right + 80, box.top))
        assert (cap - li).is_empty() or (sideways - li).is_empty()


def test_npc_encloses_poly_contact(tmp_path):
    layout, _ = finish(*raw_cell(tmp_path), "demo")
    npc = region(layout, postprocess.NPC)
    expected = db.Region(db.Box(375 + 230 - 100, 1015 - 100, 545 + 230 + 100, 1185 + 100))
    assert (expected - npc).is_empty()


def test_missing_pin_label_fails(tmp_path):
    with pytest.raises(PostprocessError, match="no li1 label for port A"):
        finish(*raw_cell(tmp_path, label=False), "demo")


@pytest.mark.parametrize("bottom, fails", [(254, True), (255, False)])
def test_li1_near_rail(tmp_path, bottom, fails):
    extra = [(postprocess.LI, (1000 - 230, bottom, 1170 - 230, bottom + 330))]
    if fails:
        with pytest.raises(PostprocessError, match="within 170 nm of the VGND li1 rail"):
            finish(*raw_cell(tmp_path, extra=extra), "demo")
    else:
        finish(*raw_cell(tmp_path, extra=extra), "demo")


@pytest.mark.parametrize("top, fails", [(966, True), (965, False)])
def test_ndiff_to_nwell(tmp_path, top, fails):
    if fails:
        with pytest.raises(PostprocessError, match="less than 340 nm from the n-well"):
            finish(*raw_cell(tmp_path, ndiff_top=top), "demo")
    else:
        layout, _ = finish(*raw_cell(tmp_path, ndiff_top=top), "demo")
        assert region(layout, postprocess.NSDM).bbox().top == top + 125


@pytest.mark.parametrize("bottom, fails", [(1484, True), (1485, False)])
def test_pdiff_inside_nwell(tmp_path, bottom, fails):
    if fails:
        with pytest.raises(PostprocessError, match="less than 180 nm inside the n-well"):
            finish(*raw_cell(tmp_path, pdiff=(bottom, 2420)), "demo")
    else:
        layout, _ = finish(*raw_cell(tmp_path, pdiff=(bottom, 2420)), "demo")
        assert region(layout, postprocess.PSDM).bbox().bottom <= bottom - 125


def test_diffusion_across_nwell_edge_fails(tmp_path):
    with pytest.raises(PostprocessError, match="crosses the n-well edge"):
        finish(*raw_cell(tmp_path, pdiff=(1200, 2420)), "demo")


def test_check_labels_finds_missing_label(tmp_path):
    layout, _ = finish(*raw_cell(tmp_path), "demo")
    nwell_labels = layout.top_cell().shapes(layout.find_layer(*postprocess.NWELL_LABEL))
    nwell_labels.clear()
    gds = tmp_path / "demo.gds"
    layout.write(str(gds))
    with pytest.raises(PostprocessError, match="no label for port VPB"):
        check_labels(gds, tmp_path / "demo.cdl", "demo")


def test_garbled_gds_fails(tmp_path):
    _, cdl = raw_cell(tmp_path)
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout")
    with pytest.raises(PostprocessError, match="cannot read GDS"):
        finish(garbled, cdl, "demo")


def test_cli(tmp_path, capsys):
    raw, cdl = raw_cell(tmp_path)
    out = tmp_path / "out" / "demo.gds"
    assert postprocess.main([str(raw), str(cdl), "demo", str(out)]) == 0
    assert out.exists()
    raw, cdl = raw_cell(tmp_path, label=False)
    assert postprocess.main([str(raw), str(cdl), "demo", str(out)]) == 1
    assert "no li1 label for port A" in capsys.readouterr().err


def test_same_net_li1_gap_is_closed(tmp_path):
    # a second piece of A's li1, 0.10 um above the pin piece and joined to it through met1
    extra = [
        (postprocess.LI, (375, 1460, 545, 1700)),
        (postprocess.MCON, (375, 1190, 545, 1360)),
        (postprocess.MCON, (375, 1530, 545, 1700)),
        (postprocess.MET1, (345, 1160, 575, 1730)),
    ]
    layout, notes = finish(*raw_cell(tmp_path, extra=extra), "demo")
    li = region(layout, postprocess.LI)
    assert li.space_check(170).count() == 0
    assert any(note.startswith("bridged li1 of one net") for note in notes)


def test_li1_of_two_nets_is_left_apart(tmp_path):
    extra = [(postprocess.LI, (375, 1500, 545, 1700))]
    layout, _ = finish(*raw_cell(tmp_path, extra=extra), "demo")
    assert region(layout, postprocess.LI).space_check(170).count() == 1


def test_parallel_mcon_dropped(tmp_path):
    extra = [
        (postprocess.MCON, (375, 1190, 545, 1360)),
        (postprocess.MCON, (375, 1020, 545, 1190)),
        (postprocess.MET1, (345, 990, 575, 1390)),
    ]
    layout, notes = finish(*raw_cell(tmp_path, extra=extra), "demo")
    inner = region(layout, postprocess.MCON).interacting(db.Region(db.Box(600, 900, 780, 1400)))
    assert inner.count() == 1
    assert any(note.startswith("dropped the mcon") for note in notes)


def test_only_mcon_of_a_net_stays(tmp_path):
    # two mcons 0.17 um apart on different li1 pieces: neither is parallel to the other
    extra = [
        (postprocess.LI, (375, 1530, 545, 1800)),
        (postprocess.MCON, (375, 1190, 545, 1360)),
        (postprocess.MCON, (375, 1530, 545, 1700)),
        (postprocess.MET1, (345, 1160, 575, 1730)),
    ]
    layout, _ = finish(*raw_cell(tmp_path, extra=extra), "demo")
    inner = region(layout, postprocess.MCON).interacting(db.Region(db.Box(600, 1100, 780, 1800)))
    assert inner.count() == 2
