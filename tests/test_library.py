import tomllib
from pathlib import Path

import pytest

from eslice import library

ROOT = Path(__file__).resolve().parents[1]
LIMITS = tomllib.loads((ROOT / "signoff/eslice.limits.toml").read_text())
ROWS = {"spec": [
    {"name": "rail_xor2m", "figure": "levels.xor2m_rail_pct"},
    {"name": "rail_fah10r_cold", "figure": "levels.fah10r_rail_pct"},
    {"name": "rail_fah10_cold", "figure": "levels.fah10_rail_pct"},
    {"name": "peer_delay_xor2m", "figure": "peers.xor2m_delay_ratio", "stretch": True},
]}


def test_dont_use_follows_the_pending_rows():
    missed = library.missed_rows((ROOT / "signoff/pending").read_text(), LIMITS)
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
