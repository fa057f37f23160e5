"""Slices in abutted rows pass the kit's KLayout rules; a row pulled apart by one grid step does not."""

from pathlib import Path

import gdstk
import pytest

from eslice.layout import tile
from eslice.layout.__main__ import build

ROOT = Path(__file__).resolve().parents[1]
SLICE = "es_slice_ripple_1"


@pytest.fixture(scope="module")
def slice_gds(tmp_path_factory):
    path = tmp_path_factory.mktemp("slice") / f"{SLICE}.gds"
    build(ROOT / "cells" / SLICE, path)
    return path


def size():
    return tile.lef_size(ROOT / "cells" / SLICE / f"{SLICE}.lef", SLICE)


def test_abutted_rows_are_clean(slice_gds, tmp_path):
    tiled = tile.tile(slice_gds, SLICE, size(), 3, 2, tmp_path / "tiled.gds")
    assert tile.violations(tiled, "tiled", tmp_path / "run") == {}


def test_one_grid_step_between_slices_breaks_the_carry_tracks(slice_gds, tmp_path):
    tiled = tile.tile(slice_gds, SLICE, size(), 2, 1, tmp_path / "apart.gds", gap=0.005)
    assert tile.violations(tiled, "tiled", tmp_path / "run").get("li.3", 0) > 0


def test_size_is_read_from_the_lef():
    assert size() == (9.2, 5.44)


def test_lef_without_the_macro_fails(tmp_path):
    lef = tmp_path / "other.lef"
    lef.write_text("MACRO nokit_cell\n  SIZE 1 BY 2 ;\nEND nokit_cell\n")
    with pytest.raises(tile.TileError, match="no MACRO"):
        tile.lef_size(lef, SLICE)


def test_lef_without_a_size_fails(tmp_path):
    lef = tmp_path / "bare.lef"
    lef.write_text(f"MACRO {SLICE}\n  CLASS CORE ;\nEND {SLICE}\n")
    with pytest.raises(tile.TileError, match="no SIZE"):
        tile.lef_size(lef, SLICE)


def test_unknown_cell_fails(slice_gds, tmp_path):
    with pytest.raises(tile.TileError, match="no cell"):
        tile.tile(slice_gds, "nokit_slice", size(), 1, 1, tmp_path / "none.gds")


def test_empty_array_fails(slice_gds, tmp_path):
    with pytest.raises(tile.TileError):
        tile.tile(slice_gds, SLICE, size(), 0, 1, tmp_path / "none.gds")


def test_missing_deck_fails(slice_gds, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(tile.TileError, match="no KLayout deck"):
        tile.violations(slice_gds, SLICE, tmp_path / "run")


def test_garbled_report_fails(tmp_path):
    report = tmp_path / "garbled.lyrdb"
    report.write_text("<report-database><items><item>")
    with pytest.raises(tile.TileError):
        tile.read_report(report)


def test_report_without_items_fails(tmp_path):
    report = tmp_path / "empty.lyrdb"
    report.write_text("<report-database></report-database>")
    with pytest.raises(tile.TileError, match="not a KLayout report"):
        tile.read_report(report)


def test_report_counts_each_rule(tmp_path):
    report = tmp_path / "two.lyrdb"
    report.write_text("<report-database><items>"
                      "<item><category>'li.3'</category></item>"
                      "<item><category>'m1.2'</category></item>"
                      "<item><category>'li.3'</category></item>"
                      "</items></report-database>")
    assert tile.read_report(report) == {"li.3": 2, "m1.2": 1}


# the datapath tiler

DATAPATH = ROOT / "datapaths" / "es_dp8_ripple"
SLICE_DIR = ROOT / "cells" / SLICE
HEAD = tile.Tile("es_slice_head_1", DATAPATH / "es_slice_head_1.py", DATAPATH / "es_slice_head_1.cdl", {"CI": "CI"})


def slice_tile(pins=None):
    return tile.Tile(SLICE, SLICE_DIR / "layout.py", SLICE_DIR / f"{SLICE}.cdl", pins or {})


@pytest.fixture(scope="module")
def macro(tmp_path_factory):
    path = tmp_path_factory.mktemp("macro") / "es_dp8_ripple.gds"
    size = tile.datapath(tile.load_tiles(DATAPATH), path, "es_dp8_ripple")
    return path, size


def top_cell(path, name):
    return next(cell for cell in gdstk.read_gds(str(path)).cells if cell.name == name)


def side_tracks(cell, x):
    """The y spans of li1 that reaches the vertical line at x, rails left out."""
    li = cell.get_polygons(layer=67, datatype=20)
    slab = gdstk.rectangle((x - 0.001, -1), (x + 0.001, 7))
    spans = set()
    for piece in gdstk.boolean(li, slab, "and"):
        (_, y0), (_, y1) = piece.bounding_box()
        if not any(y0 < rail < y1 for rail in (0.0, 2.72, 5.44)):
            spans.add((round(y0, 3), round(y1, 3)))
    return spans


def test_macro_size(macro):
    assert macro[1] == (pytest.approx(75.44), pytest.approx(5.44))


def test_macro_places_the_head_and_eight_slices_by_abutment(macro):
    references = top_cell(macro[0], "es_dp8_ripple").references
    names = [reference.cell.name for reference in references]
    assert names == ["es_slice_head_1"] + [SLICE] * 8
    assert [round(reference.origin[0], 3) for reference in references] == [0.0] + [round(1.84 + 9.2 * bit, 3)
                                                                              for bit in range(8)]


def test_macro_labels_every_port_once(macro):
    labels = {label.text: label for label in top_cell(macro[0], "es_dp8_ripple").labels}
    expected = {f"{bus}[{bit}]" for bus in "ABS" for bit in range(8)} | {"CI", "CO", "VGND", "VPWR"}
    assert set(labels) == expected
    assert tuple(labels["CI"].origin) == pytest.approx((0.80, 1.16))
    assert tuple(labels["CO"].origin) == pytest.approx((75.44 - 0.17, 0.445))
    assert tuple(labels["A[3]"].origin) == pytest.approx((1.84 + 3 * 9.2 + 3.72, 5.44 - 2.225))


def test_macro_is_clean(macro, tmp_path):
    assert tile.violations(macro[0], "es_dp8_ripple", tmp_path / "run") == {}


def test_head_tracks_meet_the_slice(macro):
    library = {cell.name: cell for cell in gdstk.read_gds(str(macro[0])).cells}
    head, first = library["es_slice_head_1"], library[SLICE]
    assert side_tracks(head, 1.84) == side_tracks(first, 0.0) == {(0.36, 0.53), (1.075, 1.245)}


def test_last_slice_ends_on_its_carry_tracks(macro):
    assert side_tracks(top_cell(macro[0], SLICE), 9.2) == {(0.36, 0.53), (1.075, 1.245)}


def test_one_slice_after_the_head(tmp_path):
    size = tile.datapath([HEAD, slice_tile({"S": "S[0]"})], tmp_path / "one.gds", "one")
    assert size == (pytest.approx(11.04), pytest.approx(5.44))


def test_no_tiles_fail(tmp_path):
    with pytest.raises(tile.TileError, match="no tiles"):
        tile.datapath([], tmp_path / "none.gds", "none")


def test_row_cell_among_slices_fails(tmp_path):
    row_cell = tile.Tile("es_xor2m_1", ROOT / "cells/es_xor2m_1/layout.py", ROOT / "cells/es_xor2m_1/es_xor2m_1.cdl")
    with pytest.raises(tile.TileError, match="es_xor2m_1 is 2.72 um tall"):
        tile.datapath([HEAD, row_cell], tmp_path / "mixed.gds", "mixed")


def test_pin_the_tile_lacks_fails(tmp_path):
    with pytest.raises(tile.TileError, match="has no pin CON_X"):
        tile.datapath([HEAD, slice_tile({"CON_X": "S[0]"})], tmp_path / "pin.gds", "pin")


def test_port_on_two_pins_fails(tmp_path):
    with pytest.raises(tile.TileError, match=r"port S\[0\] on two pins"):
        tile.datapath([slice_tile({"S": "S[0]"}), slice_tile({"S": "S[0]"})], tmp_path / "twice.gds", "twice")


def test_one_cell_name_from_two_sources_fails(tmp_path):
    other = tile.Tile(SLICE, DATAPATH / "es_slice_head_1.py", SLICE_DIR / f"{SLICE}.cdl")
    with pytest.raises(tile.TileError, match="two layout sources"):
        tile.datapath([slice_tile(), other], tmp_path / "two.gds", "two")


def test_missing_layout_source_fails(tmp_path):
    missing = tile.Tile("nokit_head", tmp_path / "nokit_head.py", DATAPATH / "es_slice_head_1.cdl")
    with pytest.raises(tile.TileError, match="no layout source"):
        tile.datapath([missing], tmp_path / "missing.gds", "missing")


def test_garbled_schematic_fails(tmp_path):
    schematic = tmp_path / "garbled.cdl"
    schematic.write_text((DATAPATH / "es_slice_head_1.cdl").read_text().replace("sky130_fd_pr__nfet_01v8", "nokit_nfet"))
    garbled = tile.Tile("es_slice_head_1", DATAPATH / "es_slice_head_1.py", schematic)
    with pytest.raises(tile.TileError, match="not a device"):
        tile.datapath([garbled], tmp_path / "garbled.gds", "garbled")


def test_folder_without_a_layout_source_fails(tmp_path):
    with pytest.raises(tile.TileError, match="no layout source"):
        tile.load_tiles(tmp_path)


def test_garbled_layout_source_fails(tmp_path):
    (tmp_path / "layout.py").write_text("def tiles(:\n")
    with pytest.raises(tile.TileError, match="SyntaxError"):
        tile.load_tiles(tmp_path)


def test_tiles_of_another_kind_fail(tmp_path):
    (tmp_path / "layout.py").write_text("def tiles():\n    return ['es_slice_ripple_1']\n")
    with pytest.raises(tile.TileError, match="list of Tile"):
        tile.load_tiles(tmp_path)


def test_command_line_reports_a_failure(tmp_path, capsys):
    assert tile.main([str(tmp_path), str(tmp_path / "out.gds")]) == 1
    assert "no layout source" in capsys.readouterr().err
    assert tile.main([str(tmp_path)]) == 2
