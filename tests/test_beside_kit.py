import pytest
from liberty.parser import parse_liberty

from eslice import beside_kit
from eslice.beside_kit import BesideError
from eslice.peers import PAIRS

AND = next(pair for pair in PAIRS if pair.key == "and2m")
SLEWS = "0.01, 0.02, 0.05, 0.12, 0.28, 0.65, 1.5"
LOADS = "0.0005, 0.0012, 0.0027, 0.0062, 0.0144, 0.0332, 0.0769"


def table(kind, middle, slews=SLEWS):
    rows = ", ".join('"' + ", ".join(f"{middle if (row, column) == (3, 3) else 0.5:g}" for column in range(7)) + '"'
                     for row in range(7))
    return f'{kind} ("t") {{ index_1("{slews}"); index_2("{LOADS}"); values({rows}); }}'


def timing(pin, rise, fall, slews=SLEWS):
    return f'timing () {{ related_pin : "{pin}"; {table("cell_rise", rise, slews)} {table("cell_fall", fall, slews)} }}'


def library(cell, timings, capacitance=0.002):
    inputs = " ".join(f'pin ("{pin}") {{ direction : "input"; capacitance : {capacitance}; }}' for pin in ("A", "B"))
    return parse_liberty(f'library (x) {{ cell ("{cell}") {{ {inputs} pin ("X") {{ direction : "output"; '
                         f'{" ".join(timings)} }} }} }}')


def kit(rise=0.2, fall=0.25):
    return library("sky130_fd_sc_hd__and2_1", [timing("A", rise, fall), timing("B", rise, fall)], 0.0015)


@pytest.mark.parametrize("first, second", [(0.3, 0.4), (0.4, 0.3)])
def test_worst_of_two_groups_in_either_order(first, second):
    ours = library("es_and2m_1", [timing("A", first, 0.1), timing("A", second, 0.2), timing("B", 0.1, 0.1)])
    lines = beside_kit.rows(ours, kit(), "tt", pairs=(AND,))
    assert lines[0] == "| tt | es_and2m_1 | A to X | 120.0 | 6.20 | 400 / 200 | 200 / 250 | 2.00 / 1.50 |"


def test_missing_cell_fails():
    with pytest.raises(BesideError, match="no cell es_and2m_1"):
        beside_kit.rows(kit(), kit(), "tt", pairs=(AND,))


def test_missing_arc_fails():
    ours = library("es_and2m_1", [timing("A", 0.3, 0.1)])
    with pytest.raises(BesideError, match="different arcs"):
        beside_kit.rows(ours, kit(), "tt", pairs=(AND,))


def test_tables_on_other_indices_fail():
    other = "0.01, 0.02, 0.05, 0.13, 0.28, 0.65, 1.5"
    ours = library("es_and2m_1", [timing("A", 0.3, 0.1, other), timing("B", 0.1, 0.1, other)])
    with pytest.raises(BesideError, match="different indices"):
        beside_kit.rows(ours, kit(), "tt", pairs=(AND,))


def test_command_needs_the_kit(monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert beside_kit.main([]) == 2
    assert "PDK_ROOT" in capsys.readouterr().err


def test_command_fails_without_our_liberty(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert beside_kit.main([str(tmp_path)]) == 1
    assert "beside_kit:" in capsys.readouterr().err


SLICE = next(pair for pair in PAIRS if pair.key == "slice_ripple")


def adder(cell, inputs, outputs, extra=()):
    pins = " ".join(f'pin ("{pin}") {{ direction : "input"; capacitance : 0.003; }}' for pin in inputs)
    groups = " ".join(f'pin ("{output}") {{ direction : "output"; '
                      f'{" ".join(timing(pin, 0.3, 0.3) for pin in (*inputs[:3], *extra))} }}' for output in outputs)
    return parse_liberty(f'library (x) {{ cell ("{cell}") {{ {pins} {groups} }} }}')


def test_slice_stands_beside_fa_1_on_the_arcs_they_share():
    ours = adder("es_slice_ripple_1", ("A", "B", "CI", "CIN"), ("CO", "CON", "S"), extra=("CIN",))
    kit_fa = adder("sky130_fd_sc_hd__fa_1", ("A", "B", "CIN"), ("COUT", "SUM"))
    lines = beside_kit.rows(ours, kit_fa, "tt", pairs=(SLICE,))
    assert [line.split(" | ")[2] for line in lines] == [
        "A to CO", "B to CO", "CI to CO", "A to S", "B to S", "CI to S"]
