"""Slices in abutted rows pass the kit's KLayout rules; a row pulled apart by one grid step does not."""

from pathlib import Path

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
