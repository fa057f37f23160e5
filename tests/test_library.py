import tomllib
from pathlib import Path

import pytest

from eslice import library

ROOT = Path(__file__).resolve().parents[1]
LIMITS = tomllib.loads((ROOT / "signoff/eslice.limits.toml").read_text())
# the project's own rows in signoff/eslice.toml gate as the specification's do
OWN_ROWS = tomllib.loads((ROOT / "signoff/eslice.toml").read_text()).get("spec", [])
ROWS = {"spec": [
    {"name": "rail_xor2m", "figure": "levels.xor2m_rail_pct"},
    {"name": "rail_fah10r_cold", "figure": "levels.fah10r_rail_pct"},
    {"name": "rail_fah10_cold", "figure": "levels.fah10_rail_pct"},
    {"name": "peer_delay_xor2m", "figure": "peers.xor2m_delay_ratio", "stretch": True},
]}


def test_dont_use_follows_the_pending_rows():
    rows = {"spec": LIMITS["spec"] + OWN_ROWS}
    missed = library.missed_rows((ROOT / "signoff/pending").read_text(), rows)
    assert set(missed) == set(library.DONT_USE)
    for cell, rows in missed.items():
        assert any(row in library.DONT_USE[cell] for row in rows), f"{cell}: the reason names none of {rows}"


def test_a_pending_rail_row_makes_a_cell_dont_use():
    assert library.missed_rows("eslice:spec:rail_xor2m    reads 2.1 %\n", ROWS) == {"es_xor2m_1": ["rail_xor2m"]}


def test_a_row_of_a_longer_key_belongs_to_that_cell():
    # fah10r and fah10 share a prefix; the longer key wins
    assert library.cell_of_figure("levels.fah10r_rail_pct") == "es_fah10r_1"
    assert library.cell_of_figure("levels.fah10_rail_pct") is None
    assert library.missed_rows("eslice:spec:rail_fah10_cold    not built yet\n", ROWS) == {}


def test_stretch_rows_and_other_checks_make_nothing_dont_use():
    pending = "eslice:spec:peer_delay_xor2m  1.2x\nplan:cell:es_or2m_1  not built yet\neslice:lvs:es_xor2m_1  open\n"
    assert library.missed_rows(pending, ROWS) == {}


def test_a_pending_row_of_no_specification_row_fails():
    with pytest.raises(ValueError, match="names no row"):
        library.missed_rows("eslice:spec:rail_xor2n    typo\n", ROWS)


def test_a_garbled_pending_row_fails():
    with pytest.raises(ValueError, match="no check"):
        library.missed_rows("eslice\n", ROWS)


def test_limits_without_rows_fail():
    with pytest.raises(ValueError, match="no \\[\\[spec\\]\\] row"):
        library.missed_rows("", {})


SLICE = "es_slice_ripple_1"


def test_slice_ports_and_legal_pair():
    assert library.ports(SLICE) == ("A", "B", "CI", "CIN", "VGND", "VPWR", "CO", "CON", "S")
    assert library.legal(SLICE) == "CI ^ CIN"
    assert library.legal("es_fatg_1") is None


def test_signoff_holds_the_library_legal_pairs():
    config = tomllib.loads((ROOT / "signoff/eslice.toml").read_text())
    legal = {entry["name"]: entry["legal"] for entry in config.get("cell", []) if "legal" in entry}
    assert legal == {cell: library.legal(cell) for cell in library.CELLS if library.legal(cell)}


def test_complement_moves_opposite_its_input():
    assert library.moved(SLICE, "CI", 1) == {"CI": 1, "CIN": 0}
    assert library.moved(SLICE, "CIN", 1) == {"CI": 0, "CIN": 1}
    assert library.moved("es_fatg_1", "CI", 1) == {"CI": 1}
    with pytest.raises(library.FunctionError, match="not an input"):
        library.moved(SLICE, "CO", 1)


def test_senses_through_the_complement():
    assert library.senses(SLICE, "CO", "CI") == {"positive_unate": [{"A": 0, "B": 1}, {"A": 1, "B": 0}]}
    assert library.senses(SLICE, "CO", "CIN") == {"negative_unate": [{"A": 0, "B": 1}, {"A": 1, "B": 0}]}
    assert library.senses(SLICE, "CON", "CIN") == {"positive_unate": [{"A": 0, "B": 1}, {"A": 1, "B": 0}]}
    assert set(library.senses(SLICE, "S", "CIN")) == {"positive_unate", "negative_unate"}


@pytest.mark.parametrize("levels", [{"A": 0, "B": 1, "CI": 0}, {"A": 1, "B": 1, "CI": 1}])
def test_con_is_the_complement_of_co(levels):
    full = library.complete(SLICE, levels)
    assert full["CIN"] == 1 - levels["CI"]
    assert library.output_value(SLICE, "CON", full) == 1 - library.output_value(SLICE, "CO", full)
