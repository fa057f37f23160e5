import itertools
import re
from pathlib import Path

import pytest

from eslice import levels, library, slices
from eslice.levels import CELLS, LevelsError

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.6
XOR = CELLS[0]
LOW00 = XOR.figures[1]


def cell(key):
    return next(item for item in CELLS if item.key == key)


def write_run(folder, cell, level, stop=None):
    """A wrdata file for `cell` whose output reads level(step, vector) at every step of the walk."""
    walk, _ = levels.schedule(cell)
    times = [0.0] + levels.read_times(cell)
    if stop is not None:
        times = times[:stop]
    names = levels.columns(cell)
    lines = [" ".join(["time", *names])]
    for step, time in enumerate(times):
        vector = walk[step]
        inputs = [value * VDD for value in vector]
        outputs = [level(step, vector, port) for port in cell.outputs]
        values = [time * 1e-9, VDD, *inputs, *outputs]
        lines.append(" ".join(f"{value:.7e}" for value in values))
    path = Path(folder) / levels.data_file(cell)
    path.write_text("\n".join(lines) + "\n")
    return path


def ideal(cell):
    def level(step, vector, port):
        return VDD * cell.outputs[port](dict(zip(cell.pins, vector)))
    return level


def with_offset(cell, offsets):
    """Ideal levels, moved away from the rail by offsets[step] % of VDD."""
    def level(step, vector, port):
        value = cell.outputs[port](dict(zip(cell.pins, vector)))
        shift = offsets.get(step, 0.0) * VDD / 100
        return VDD - shift if value else shift
    return level


def run_figures(tmp_path, level_of):
    for item in CELLS:
        write_run(tmp_path, item, level_of(item))
    return levels.post(tmp_path)


# vector sequences

@pytest.mark.parametrize("count", [1, 2, 3, 4])
def test_walk_takes_every_ordered_pair_once(count):
    walk = levels.eulerian_walk(count)
    pairs = list(zip(walk, walk[1:]))
    every = set(itertools.permutations(levels.vectors(count), 2))
    assert len(pairs) == len(every) == 2 ** count * (2 ** count - 1)
    assert set(pairs) == every
    assert walk[0] == walk[-1] == (0,) * count


def test_walk_sizes_of_the_brief():
    assert len(levels.eulerian_walk(2)) - 1 == 12
    assert len(levels.eulerian_walk(3)) - 1 == 56


# deck

def test_committed_deck_is_current():
    committed = (ROOT / levels.DECK).read_text()
    assert committed == levels.deck(), f"benches/levels.sp is stale: rerun {levels.COMMAND}"


def test_deck_title_names_its_command():
    title = levels.deck().splitlines()[0]
    assert title.startswith("*") and levels.COMMAND in title


def test_levels_deck_keeps_the_default_tolerances():
    lines = levels.deck().splitlines()
    assert not [line for line in lines if line.startswith("option ") and line != "option numdgt=15"]
    assert levels.control(10, 50, [], "reltol=1e-4")[5:7] == ["option reltol=1e-4", "tran 10p 10n 0 50p"]


@pytest.mark.parametrize("item", CELLS, ids=lambda item: item.name)
def test_ports_match_schematic(item):
    path = ROOT / "cells" / item.name / f"{item.name}.cdl"
    if not path.exists():
        pytest.skip(f"{path.name} is not written yet")
    line = next(line for line in path.read_text().splitlines() if line.upper().startswith(".SUBCKT"))
    assert tuple(line.split()[2:]) == item.ports


def test_every_edge_is_read_before_the_next():
    assert levels.READ < levels.STEP
    assert levels.RAMP < levels.STEP - levels.READ


# figures

def test_ideal_levels_read_zero(tmp_path):
    figures = run_figures(tmp_path, ideal)
    assert set(figures) == {
        "xor2m_rail_pct", "xor2m_low00_pct", "and2m_rail_pct", "muxg2_rail_pct", "fah10r_rail_pct", "fatg_rail_pct",
        "slice_ripple_rail_pct",
    }
    assert all(value == pytest.approx(0, abs=1e-9) for value in figures.values())


@pytest.mark.parametrize("offset, passes", [(2.01, False), (1.99, True)])
def test_level_either_side_of_two_percent(tmp_path, offset, passes):
    figures = run_figures(tmp_path, lambda item: with_offset(item, {5: offset}))
    assert figures["xor2m_rail_pct"] == pytest.approx(offset, abs=1e-4)
    assert (figures["xor2m_rail_pct"] <= 2) is passes


@pytest.mark.parametrize("first, second", [(0.5, 3.0), (3.0, 0.5)])
def test_worst_reading_in_either_order(tmp_path, first, second):
    figures = run_figures(tmp_path, lambda item: with_offset(item, {2: first, 7: second}))
    assert figures["xor2m_rail_pct"] == pytest.approx(3.0, abs=1e-4)


@pytest.mark.parametrize("first, second", [(0.5, 3.0), (3.0, 0.5)])
def test_low00_worst_of_its_own_vector(tmp_path, first, second):
    walk, _ = levels.schedule(XOR)
    steps = [step for step, vector in enumerate(walk) if step and vector == (0, 0)]
    offsets = {steps[0]: first, steps[1]: second, 6: 9.0}
    assert walk[6] != (0, 0)
    figures = run_figures(tmp_path, lambda item: with_offset(item, offsets))
    assert figures["xor2m_low00_pct"] == pytest.approx(3.0, abs=1e-4)
    assert figures["xor2m_rail_pct"] == pytest.approx(9.0, abs=1e-4)


def test_wrong_output_reads_far_from_its_rail(tmp_path):
    def inverted(item):
        def level(step, vector, port):
            return VDD * (1 - item.outputs[port](dict(zip(item.inputs, vector))))
        return level
    figures = run_figures(tmp_path, inverted)
    assert figures["xor2m_rail_pct"] == pytest.approx(100)
    assert figures["muxg2_rail_pct"] == pytest.approx(100)


@pytest.mark.parametrize("kind, level, expected", [("high", 0.56, 56.0), ("low", 0.39, 39.0)])
def test_swing_figures_pick_the_worst(kind, level, expected):
    figure = levels.Figure("swing", kind, ("X",))
    records = []
    for value, offset in [(1, 0.0), (1, 1 - level), (0, level), (0, 0.0)]:
        reading = VDD * (1 - offset) if value else VDD * offset
        records.append({"inputs": {"A": 0}, "expected": {"X": value}, "vdd": VDD, "levels": {"X": reading}})
    assert levels.figure_value(figure, records) == pytest.approx(expected)
    assert levels.figure_value(figure, records[::-1]) == pytest.approx(expected)


# broken inputs

def test_missing_file_fails(tmp_path):
    with pytest.raises(LevelsError, match="no such file"):
        levels.post(tmp_path)


def test_garbled_line_fails(tmp_path):
    path = write_run(tmp_path, XOR, ideal(XOR))
    lines = path.read_text().splitlines()
    lines[4] = lines[4].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(LevelsError, match=r":5: not a number"):
        levels.post(tmp_path, cells=(XOR,))


def test_short_line_fails(tmp_path):
    path = write_run(tmp_path, XOR, ideal(XOR))
    lines = path.read_text().splitlines()
    lines[3] = " ".join(lines[3].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(LevelsError, match=r":4: 4 fields where the header has 5"):
        levels.post(tmp_path, cells=(XOR,))


def test_missing_column_fails(tmp_path):
    path = write_run(tmp_path, XOR, ideal(XOR))
    text = path.read_text().replace("v(xor2m_x)", "v(xor2m_y)", 1)
    path.write_text(text)
    with pytest.raises(LevelsError, match=r"no column v\(xor2m_x\)"):
        levels.post(tmp_path, cells=(XOR,))


def test_empty_file_fails(tmp_path):
    (tmp_path / levels.data_file(XOR)).write_text("")
    with pytest.raises(LevelsError, match="empty file"):
        levels.post(tmp_path, cells=(XOR,))


def test_too_few_readings_fail(tmp_path):
    write_run(tmp_path, XOR, ideal(XOR), stop=8)
    with pytest.raises(LevelsError, match="holds 7 of 12 readings of es_xor2m_1"):
        levels.post(tmp_path, cells=(XOR,))


def test_deck_out_of_step_with_table_fails(tmp_path):
    path = write_run(tmp_path, XOR, ideal(XOR))
    lines = path.read_text().splitlines()
    header = lines[0].split()
    column = header.index("v(xor2m_a)")
    fields = lines[3].split()
    fields[column] = f"{VDD - float(fields[column]):.7e}"
    lines[3] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(LevelsError, match="input A of es_xor2m_1 reads"):
        levels.post(tmp_path, cells=(XOR,))


def test_post_command_fails_loudly(tmp_path, capsys):
    assert levels.main(["post", str(tmp_path)]) == 1
    assert "no such file" in capsys.readouterr().err


def test_post_command_needs_a_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert levels.main(["post"]) == 2
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_post_command_prints_every_figure(tmp_path, capsys):
    for item in CELLS:
        write_run(tmp_path, item, ideal(item))
    assert levels.main(["post", str(tmp_path)]) == 0
    printed = capsys.readouterr().out.splitlines()
    names = [figure.name for item in CELLS for figure in item.figures]
    assert [line.split(" = ")[0] for line in printed] == names
    assert all(re.fullmatch(r"\w+ = -?\d+\.\d+", line) for line in printed)


def test_outputs_must_match_the_library():
    with pytest.raises(levels.LevelsError, match="differ from eslice.library"):
        levels.Cell(key="xor2m", name="es_xor2m_1", outputs={"Y": levels.xor2}, figures=())


def test_study_circuit_takes_ports_of_a_library_cell():
    study = levels.Cell(key="study", name="study_xor", outputs={"X": levels.xor2}, figures=(), like="es_xor2m_1")
    assert study.ports == library.ports("es_xor2m_1")
    assert f"X{study.key} " in "\n".join(levels.cell_lines(study))
    assert "study_xor" in levels.cell_lines(study)[-2]


def test_cell_outside_the_library_fails():
    with pytest.raises(levels.LevelsError, match="nokit_xor: not a cell of eslice.library"):
        levels.Cell(key="x", name="nokit_xor", outputs={"X": levels.xor2}, figures=())


# the ripple slice and its complementary carry

SLICE = cell("slice_ripple")


def test_slice_walks_every_ordered_pair_of_legal_vectors():
    walk, _ = levels.schedule(SLICE)
    assert SLICE.pins == ("A", "B", "CI", "CIN")
    assert walk == [tuple(values[pin] for pin in SLICE.pins) for values in slices.legal_walk(slices.DUAL)]
    assert all(vector[3] == 1 - vector[2] for vector in walk)
    assert len(set(zip(walk, walk[1:]))) == len(walk) - 1 == 56


def test_slice_deck_drives_cin_from_its_own_complementary_source():
    lines = levels.cell_lines(SLICE)
    sources = {line.split()[0]: line for line in lines if line.startswith("V")}
    ci, cin = sources["Vslice_ripple_ci"], sources["Vslice_ripple_cin"]
    flip = {"0": "{vdd}", "{vdd}": "0"}
    ci_points, cin_points = ci.split("pwl(")[1].rstrip(")").split(), cin.split("pwl(")[1].rstrip(")").split()
    assert ci_points[0::2] == cin_points[0::2]
    assert [flip[value] for value in ci_points[1::2]] == cin_points[1::2]
    assert f"Xslice_ripple_cin_buf slice_ripple_cin_drive 0 0 vdd vdd slice_ripple_cin {levels.DRIVER}" in lines
    loads = [line for line in lines if line.endswith(levels.LOAD)]
    assert [line.split()[1] for line in loads] == ["slice_ripple_co", "slice_ripple_con", "slice_ripple_s"]


@pytest.mark.parametrize("port", ["CO", "CON", "S"])
@pytest.mark.parametrize("offset, passes", [(2.01, False), (1.99, True)])
def test_slice_output_either_side_of_two_percent(tmp_path, port, offset, passes):
    def level(step, vector, name):
        value = SLICE.outputs[name](dict(zip(SLICE.pins, vector)))
        shift = offset * VDD / 100 if (step, name) == (17, port) else 0.0
        return VDD - shift if value else shift
    write_run(tmp_path, SLICE, level)
    figures = levels.post(tmp_path, cells=(SLICE,))
    assert figures["slice_ripple_rail_pct"] == pytest.approx(offset, abs=1e-4)
    assert (figures["slice_ripple_rail_pct"] <= 2) is passes


@pytest.mark.parametrize("first, second", [("CO", "CON"), ("CON", "CO")])
def test_slice_worst_output_in_either_order(tmp_path, first, second):
    shifts = {(3, first): 0.7, (40, second): 1.3}

    def level(step, vector, name):
        value = SLICE.outputs[name](dict(zip(SLICE.pins, vector)))
        shift = shifts.get((step, name), 0.0) * VDD / 100
        return VDD - shift if value else shift
    write_run(tmp_path, SLICE, level)
    assert levels.post(tmp_path, cells=(SLICE,))["slice_ripple_rail_pct"] == pytest.approx(1.3, abs=1e-4)


def test_slice_cin_out_of_step_fails(tmp_path):
    path = write_run(tmp_path, SLICE, ideal(SLICE))
    lines = path.read_text().splitlines()
    column = lines[0].split().index("v(slice_ripple_cin)")
    fields = lines[5].split()
    fields[column] = f"{VDD - float(fields[column]):.7e}"
    lines[5] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(LevelsError, match="input CIN of es_slice_ripple_1 reads"):
        levels.post(tmp_path, cells=(SLICE,))


def test_slice_without_its_con_column_fails(tmp_path):
    path = write_run(tmp_path, SLICE, ideal(SLICE))
    path.write_text(path.read_text().replace("v(slice_ripple_con)", "v(slice_ripple_cn)", 1))
    with pytest.raises(LevelsError, match=r"no column v\(slice_ripple_con\)"):
        levels.post(tmp_path, cells=(SLICE,))
