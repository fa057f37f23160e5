import klayout.db as db
import pytest

from eslice import lef_cuts

LEF_WITH_OBS = """VERSION 5.7 ;
MACRO tiny
  CLASS CORE ;
  PIN A
    PORT
      LAYER li1 ;
        RECT 0.000 0.000 0.170 0.500 ;
    END
  END A
  OBS
      LAYER li1 ;
        RECT 1.000 0.000 1.170 0.500 ;
  END
END tiny
END LIBRARY
"""

LEF_WITHOUT_OBS = LEF_WITH_OBS.replace("""  OBS
      LAYER li1 ;
        RECT 1.000 0.000 1.170 0.500 ;
  END
""", "")


def gds(tmp_path, boxes, cell="tiny", layer=lef_cuts.MCON):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    index = layout.layer(*layer)
    for box in boxes:
        top.shapes(index).insert(db.DBox(*box))
    path = tmp_path / "tiny.gds"
    layout.write(str(path))
    return path


def test_cuts_come_out_merged_and_sorted(tmp_path):
    # two squares that touch merge into one, as a router's via beside a cell's mcon would
    path = gds(tmp_path, [(0.5, 0.0, 0.67, 0.17), (0.0, 0.0, 0.17, 0.17), (0.0, 0.17, 0.17, 0.34)])
    assert lef_cuts.cuts(path, "tiny") == [(0.0, 0.0, 0.17, 0.34), (0.5, 0.0, 0.67, 0.17)]


def test_cuts_go_into_an_existing_obs():
    text = lef_cuts.add_cuts(LEF_WITH_OBS, "tiny", [(0.0, 0.0, 0.17, 0.17)])
    assert "  OBS\n      LAYER mcon ;\n        RECT 0.000 0.000 0.170 0.170 ;\n      LAYER li1 ;" in text
    assert text.count("  OBS\n") == 1


def test_a_macro_without_obs_gets_one():
    text = lef_cuts.add_cuts(LEF_WITHOUT_OBS, "tiny", [(0.0, 0.0, 0.17, 0.17)])
    assert text.endswith("  END A\n  OBS\n      LAYER mcon ;\n        RECT 0.000 0.000 0.170 0.170 ;\n"
                         "  END\nEND tiny\nEND LIBRARY\n")


def test_a_missing_gds_fails(tmp_path):
    with pytest.raises(lef_cuts.CutError, match="no such file"):
        lef_cuts.cuts(tmp_path / "none.gds", "tiny")


def test_a_gds_without_the_cell_fails(tmp_path):
    with pytest.raises(lef_cuts.CutError, match="no cell other"):
        lef_cuts.cuts(gds(tmp_path, [(0, 0, 0.17, 0.17)]), "other")


def test_a_cell_without_mcon_fails(tmp_path):
    # the shape is on li1 (67/20), not on mcon
    with pytest.raises(lef_cuts.CutError, match="no mcon"):
        lef_cuts.cuts(gds(tmp_path, [(0, 0, 0.17, 0.17)], layer=(67, 20)), "tiny")


def test_a_cut_that_is_no_rectangle_fails(tmp_path):
    with pytest.raises(lef_cuts.CutError, match="not a rectangle"):
        lef_cuts.cuts(gds(tmp_path, [(0, 0, 0.17, 0.34), (0.17, 0, 0.34, 0.17)]), "tiny")


def test_a_lef_without_the_macro_fails():
    with pytest.raises(lef_cuts.CutError, match="no single macro other"):
        lef_cuts.add_cuts(LEF_WITH_OBS, "other", [(0, 0, 0.17, 0.17)])


def test_a_garbled_lef_fails():
    with pytest.raises(lef_cuts.CutError, match="no single macro"):
        lef_cuts.add_cuts(LEF_WITH_OBS.replace("END tiny\n", ""), "tiny", [(0, 0, 0.17, 0.17)])


def test_cuts_are_not_added_twice():
    text = lef_cuts.add_cuts(LEF_WITH_OBS, "tiny", [(0.0, 0.0, 0.17, 0.17)])
    with pytest.raises(lef_cuts.CutError, match="already"):
        lef_cuts.add_cuts(text, "tiny", [(0.0, 0.0, 0.17, 0.17)])


def test_the_command_writes_nothing_on_a_fault(tmp_path):
    lef = tmp_path / "in.lef"
    lef.write_text(LEF_WITH_OBS)
    out = tmp_path / "out.lef"
    assert lef_cuts.main([str(tmp_path / "none.gds"), "tiny", str(lef), str(out)]) == 1
    assert not out.exists()
    assert lef_cuts.main([str(gds(tmp_path, [(0, 0, 0.17, 0.17)])), "tiny", str(lef), str(out)]) == 0
    assert "LAYER mcon" in out.read_text()
