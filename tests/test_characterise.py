import itertools
from pathlib import Path

import numpy as np
import pytest

from eslice import characterise, library
from eslice.characterise import CharacteriseError, Corner, Plan

VDD = 1.8
NS = 1e-9
PS = 1e-12
FF = 1e-15
TT = Corner("tt", "tt", 1.8, 25)


# helpers

def ramp(times, start, duration, low, high):
    """A straight edge from low to high that starts at start."""
    share = np.clip((np.asarray(times) - start) / duration, 0, 1)
    return low + share * (high - low)


def write_raw(path, vectors, points=None, flags="real", cut=0):
    """An ngspice binary raw file of {name: values}, the time vector first."""
    names = list(vectors)
    count = len(next(iter(vectors.values())))
    lines = ["Title: test", "Date: none", "Plotname: Transient Analysis", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {count if points is None else points}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    data = np.column_stack([np.asarray(vectors[name], float) for name in names]).astype("<f8").tobytes()
    Path(path).write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + data[:len(data) - cut])
    return path


# crossings and edges

TIMES = np.linspace(0, 2 * NS, 2001)


@pytest.mark.parametrize("rising", [1, 0])
def test_crossing_just_past_the_threshold_is_found(rising):
    peak = 0.5 * VDD + 1e-3
    values = ramp(TIMES, 0.5 * NS, 0.5 * NS, 0, peak) if rising else ramp(TIMES, 0.5 * NS, 0.5 * NS, VDD, VDD - peak)
    found = characterise.crossings(TIMES, values, 0.5 * VDD, rising)
    assert len(found) == 1
    assert found[0] == pytest.approx(0.5 * NS + 0.5 * NS * (0.5 * VDD) / peak, abs=1e-15)


@pytest.mark.parametrize("rising", [1, 0])
def test_crossing_just_short_of_the_threshold_is_not_found(rising):
    peak = 0.5 * VDD - 1e-3
    values = ramp(TIMES, 0.5 * NS, 0.5 * NS, 0, peak) if rising else ramp(TIMES, 0.5 * NS, 0.5 * NS, VDD, VDD - peak)
    assert len(characterise.crossings(TIMES, values, 0.5 * VDD, rising)) == 0


@pytest.mark.parametrize("rising", [1, 0])
def test_edge_delay_and_slew_of_a_straight_edge(rising):
    low, high = (0, VDD) if rising else (VDD, 0)
    values = ramp(TIMES, 0.6 * NS, 0.5 * NS, low, high)
    delay, slew = characterise.edge_timing(TIMES, values, 0.2 * NS, 0, VDD, rising)
    assert delay == pytest.approx(0.85 * NS - 0.2 * NS, abs=1e-14)
    assert slew == pytest.approx(0.6 * 0.5 * NS, abs=1e-14)


def test_edge_with_no_crossing_fails():
    values = np.full_like(TIMES, 0.3 * VDD)
    with pytest.raises(CharacteriseError, match="never rises through 50%"):
        characterise.edge_timing(TIMES, values, 0, 0, VDD, 1)


def test_edge_that_stops_short_of_its_far_threshold_fails():
    values = ramp(TIMES, 0.5 * NS, 0.5 * NS, 0, 0.9 * VDD) - ramp(TIMES, 1.2 * NS, 0.2 * NS, 0, 0.2 * VDD)
    with pytest.raises(CharacteriseError, match="short of"):
        characterise.edge_timing(TIMES, values, 0, 0, VDD, 1)


def test_glitch_before_the_edge_is_not_timed():
    values = ramp(TIMES, 1.0 * NS, 0.4 * NS, 0, VDD)
    values[(TIMES > 0.2 * NS) & (TIMES < 0.3 * NS)] = 0.7 * VDD
    delay, _ = characterise.edge_timing(TIMES, values, 0, 0, VDD, 1)
    assert delay == pytest.approx(1.2 * NS, abs=1e-14)


@pytest.mark.parametrize("rising", [1, 0])
def test_reduced_swing_edge_is_timed_on_its_own_levels(rising):
    """An output that moves between 40% and 55% of VDD is timed at its own 50% and slewed at its own 20% and 80%."""
    low, high = 0.40 * VDD, 0.55 * VDD
    values = ramp(TIMES, 0.6 * NS, 0.5 * NS, *((low, high) if rising else (high, low)))
    levels = sorted((values[0], values[-1]))
    delay, slew = characterise.edge_timing(TIMES, values, 0.2 * NS, *levels, rising)
    assert np.isfinite(slew) and slew == pytest.approx(0.3 * NS, abs=1e-14)
    assert delay == pytest.approx(0.65 * NS, abs=1e-14)
    with pytest.raises(CharacteriseError):
        characterise.edge_timing(TIMES, values, 0.2 * NS, 0, VDD, rising)


def test_reduced_swing_edge_with_no_crossing_fails():
    values = ramp(TIMES, 0.6 * NS, 0.5 * NS, 0.40 * VDD, 0.46 * VDD)
    with pytest.raises(CharacteriseError, match="never rises"):
        characterise.edge_timing(TIMES, values, 0, 0.40 * VDD, 0.55 * VDD, 1)


def test_flat_output_has_no_swing():
    with pytest.raises(CharacteriseError, match="no swing"):
        characterise.edge_timing(TIMES, np.full_like(TIMES, 0.4), 0, 0.4, 0.4, 1)


def test_settle_time():
    values = ramp(TIMES, 0.5 * NS, 1.0 * NS, 0, VDD)
    assert characterise.settle_time(TIMES, values, VDD, 0.02 * VDD) == pytest.approx(1.48 * NS, abs=1e-14)
    with pytest.raises(CharacteriseError, match="not within"):
        characterise.settle_time(TIMES, values * 0.9, VDD, 0.02 * VDD)


# charge, energy and leakage

def test_charge_over_swing_less_the_operating_point_current():
    times = np.linspace(0, 10 * NS, 10001)
    standing = 50e-9
    pulse = np.where((times > 1 * NS) & (times < 2 * NS), -5e-6, 0.0)
    current = pulse - standing
    delivered = -characterise.charge(times, current, 0.5 * NS, 9 * NS, -standing)
    assert delivered / VDD == pytest.approx(5e-6 * NS / VDD, rel=1e-3)


def test_creeping_node_counts_towards_the_edge():
    # after the pulse a weak node keeps 4 uA flowing, falling slowly, far above the 20 nA at rest;
    # that current belongs to the edge, so the energy is positive and takes the tail in
    times = np.linspace(0, 10 * NS, 10001)
    pulse = np.where((times > 1 * NS) & (times < 2 * NS), -5e-6, 0.0)
    tail = np.where(times >= 2 * NS, -4e-6 * np.exp(-(times - 2 * NS) / (40 * NS)), 0.0)
    current = pulse + tail - 20e-9
    delivered = -characterise.charge(times, current, 0.5 * NS, 9 * NS, -20e-9)
    tail_charge = 4e-6 * 40 * NS * (1 - np.exp(-7 / 40))
    assert delivered == pytest.approx(5e-6 * NS + tail_charge, rel=1e-3)
    assert delivered > 0


def test_charge_without_a_baseline_fails():
    with pytest.raises(CharacteriseError, match="operating-point current"):
        characterise.charge(TIMES, np.zeros_like(TIMES), TIMES[0], TIMES[-1], float("nan"))


def test_charge_window_outside_the_run_fails():
    with pytest.raises(CharacteriseError, match="outside the run"):
        characterise.charge(TIMES, np.zeros_like(TIMES), 0, 3 * NS, 0.0)


def test_state_power_counts_every_source():
    sources = {"supply": (VDD, -2e-9), "A": (VDD, -1e-9), "B": (0.0, 3e-9)}
    assert characterise.state_power(sources) == pytest.approx(3 * VDD * 1e-9)


def test_load_share():
    loads = np.array([1, 2, 4, 8]) * FF
    internal = np.array([[10], [12]]) * 1e-15
    assert characterise.load_share(internal + loads * VDD ** 2, loads, VDD) == pytest.approx(1)
    assert characterise.load_share(internal + 0.4 * loads * VDD ** 2, loads, VDD) == pytest.approx(0.4)
    assert characterise.load_share(internal - loads * VDD ** 2, loads, VDD) == 0
    assert characterise.load_share(internal + 3 * loads * VDD ** 2, loads, VDD, most=2) == 2


# choices

def test_slowest_side_state_in_both_orders():
    first = np.array([[1.0, 5.0], [3.0, 2.0]])
    second = np.array([[2.0, 4.0], [3.5, 1.0]])
    for tables in ({"!B": first, "B": second}, {"B": second, "!B": first}):
        assert characterise.slowest(tables).tolist() == [[2.0, 5.0], [3.5, 2.0]]


def test_slowest_of_nothing_or_a_missing_entry_fails():
    with pytest.raises(CharacteriseError):
        characterise.slowest({})
    with pytest.raises(CharacteriseError, match="missing"):
        characterise.slowest({"B": np.array([[1.0, np.nan]])})


def test_max_capacitance_is_where_the_factor_is_reached():
    loads = np.array([0.5, 1.2, 2.7, 6.2]) * FF
    stated = {"A": 4 * FF, "B": 3 * FF}
    # A reaches 8 fF a tenth of the way from 2.7 to 6.2 fF
    loaded = {"A": np.array([4.0, 5.0, 7.6, 11.6]) * FF, "B": np.array([3.0, 3.0, 3.0, 3.0]) * FF}
    assert characterise.max_capacitance(loads, loaded, stated, 2.0) == pytest.approx(3.05 * FF)
    # just past the factor at a table load: the limit falls just short of that load
    loaded["A"][2] = 8.001 * FF
    limit = characterise.max_capacitance(loads, loaded, stated, 2.0)
    assert 2.69 * FF < limit < 2.7 * FF
    assert characterise.max_capacitance(loads, {"B": loaded["B"]}, stated, 2.0) == pytest.approx(6.2 * FF)


@pytest.mark.parametrize("order", [("A", "B"), ("B", "A")])
def test_max_capacitance_takes_the_tighter_input_in_either_order(order):
    loads = np.array([0.5, 1.2, 2.7, 6.2]) * FF
    stated = {"A": 4 * FF, "B": 3 * FF}
    curves = {"A": np.array([4.0, 5.0, 7.6, 11.6]) * FF, "B": np.array([3.0, 6.5, 7.0, 8.0]) * FF}
    loaded = {pin: curves[pin] for pin in order}
    # B reaches 6 fF between 0.5 and 1.2 fF
    assert characterise.max_capacitance(loads, loaded, stated, 2.0) == pytest.approx((0.5 + 0.7 * 3 / 3.5) * FF)


def test_max_capacitance_past_the_factor_at_the_lightest_load_fails():
    loads = np.array([0.5, 1.2]) * FF
    with pytest.raises(CharacteriseError, match="lightest load"):
        characterise.max_capacitance(loads, {"B": np.array([6.5, 7.0]) * FF}, {"B": 3 * FF}, 2.0)


def test_largest_slew_below_the_limit_reads_between_loads():
    loads = np.array([1.0, 2.0, 4.0]) * FF
    table = np.array([[0.1, 0.2, 0.4], [0.3, 0.5, 0.9]])
    assert characterise.largest_below(table, loads, 3.0 * FF) == pytest.approx(0.7)
    assert characterise.largest_below(table, loads, 4.0 * FF) == pytest.approx(0.9)


def test_side_states_and_senses():
    assert characterise.side_states("es_muxg2_1", "S") == [{"A0": 0, "A1": 0}, {"A0": 0, "A1": 1}, {"A0": 1, "A1": 0}, {"A0": 1, "A1": 1}]
    assert characterise.switching("es_muxg2_1", "S", {"A0": 1, "A1": 0}) == {"Y": 1}
    assert characterise.switching("es_muxg2_1", "S", {"A0": 0, "A1": 1}) == {"Y": 0}
    assert characterise.switching("es_muxg2_1", "S", {"A0": 1, "A1": 1}) == {}
    assert characterise.switching("es_fah10r_1", "A", {"B": 1, "CI": 0}) == {"CO": 1, "S": 0}
    assert characterise.when({"A": 1, "B": 0}) == "A&!B"


def test_corner_labels_follow_the_kit():
    assert TT.label == "tt_025C_1v80"
    assert Corner("ss", "ss", 1.6, 100, "high", "high").label == "ss_100C_1v60"
    assert Corner("cold", "ss", 1.6, -40).label == "ss_n40C_1v60"


def test_corners_come_from_the_limits_file():
    found = characterise.corners(Path(__file__).resolve().parents[1] / "signoff/eslice.limits.toml")
    assert [corner.label for corner in found] == ["tt_025C_1v80", "ss_100C_1v60"]
    assert found[1].res == "high" and found[1].cap == "high"


# ngspice output

def test_raw_file_round_trip(tmp_path):
    path = write_raw(tmp_path / "run.raw", {"time": [0, 1e-9, 2e-9], "v(x_0)": [0, 0.9, 1.8]})
    waves = characterise.read_raw(path)
    assert waves["v(x_0)"].tolist() == [0, 0.9, 1.8]


def test_truncated_raw_file_fails(tmp_path):
    path = write_raw(tmp_path / "run.raw", {"time": [0, 1e-9, 2e-9], "v(x_0)": [0, 0.9, 1.8]}, cut=4)
    with pytest.raises(CharacteriseError, match="bytes of data"):
        characterise.read_raw(path)


@pytest.mark.parametrize("points, flags, match", [
    (5, "real", "bytes of data"),
    ("many", "real", "point count"),
    (3, "complex", "only real"),
])
def test_garbled_raw_header_fails(tmp_path, points, flags, match):
    path = write_raw(tmp_path / "run.raw", {"time": [0, 1e-9, 2e-9], "v(x_0)": [0, 0.9, 1.8]}, points=points, flags=flags)
    with pytest.raises(CharacteriseError, match=match):
        characterise.read_raw(path)


def test_garbled_variable_line_fails(tmp_path):
    path = write_raw(tmp_path / "run.raw", {"time": [0, 1e-9], "v(x_0)": [0, 1.8]})
    path.write_bytes(path.read_bytes().replace(b"\t1\tv(x_0)", b"\tone\tv(x_0)"))
    with pytest.raises(CharacteriseError, match="variable line"):
        characterise.read_raw(path)


def test_raw_file_without_data_fails(tmp_path):
    (tmp_path / "run.raw").write_text("Title: test\nNo. Variables: 2\n")
    with pytest.raises(CharacteriseError, match="no binary section"):
        characterise.read_raw(tmp_path / "run.raw")
    with pytest.raises(CharacteriseError, match="no such file"):
        characterise.read_raw(tmp_path / "missing.raw")


def test_non_finite_data_fails(tmp_path):
    path = write_raw(tmp_path / "run.raw", {"time": [0, 1e-9], "v(x_0)": [0, np.nan]})
    with pytest.raises(CharacteriseError, match="not finite"):
        characterise.read_raw(path)


@pytest.mark.parametrize("line", [
    "Error: no such vector v(x_3)",
    "Fatal error: matrix is singular",
    "Could not find a valid modelname for sky130_fd_pr__nfet_01v8",
    "doAnalyses: TRAN:  Timestep too small; time = 2.1e-09",
])
def test_ngspice_log_with_an_error_fails(line):
    with pytest.raises(CharacteriseError):
        characterise.check_log(f"Circuit: test\n{line}\nngspice-45 done\n")


def test_clean_ngspice_log_passes():
    characterise.check_log("Circuit: test\nNo. of Data Rows : 2884\nbinary raw file \"run0.raw\"\nngspice-45 done\n")


# models and kit indices

def fake_kit(root):
    combined = root / "sky130A/libs.tech/combined"
    combined.mkdir(parents=True)
    (combined / "sky130.lib.spice").write_text(
        ".lib ss\n.param mc=0\n.include continuous/parameters_fet_ss.spice\n.include continuous/parameters_res_nom.spice\n"
        ".include continuous/parameters_cap_nom.spice\n.lib extra.spice fets\n"
        ".include rescap/res_typical__cap_typical.spice\n.endl ss\n")
    (combined / "extra.spice").write_text(".lib fets\n.include fets/ss.spice\n.endl fets\n")
    return root


def test_model_lines_swap_in_the_passive_corner(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path)))
    folder = tmp_path / "sky130A/libs.tech/combined"
    lines = characterise.model_lines(Corner("ss", "ss", 1.6, 100, "high", "high"))
    assert lines == [".param mc=0", f".include {folder}/continuous/parameters_fet_ss.spice",
                     f".include {folder}/continuous/parameters_res_high.spice", f".include {folder}/continuous/parameters_cap_high.spice",
                     f".include {folder}/fets/ss.spice", f".include {folder}/rescap/res_high__cap_high.spice"]


def test_model_lines_of_a_missing_section_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path)))
    with pytest.raises(CharacteriseError, match="no section ff"):
        characterise.model_lines(Corner("ff", "ff", 1.95, -40))


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(CharacteriseError, match="PDK_ROOT"):
        characterise.kit_liberty(TT)
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path)))
    with pytest.raises(CharacteriseError, match="no kit Liberty"):
        characterise.kit_liberty(TT)


KIT_LIBERTY = """library ("nokit") {
    cell ("nokit__xor2_1") {
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("del_1_7_7") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.0005, 0.002");
                    values ("0.1, 0.2", "0.3, 0.4");
                }
            }
        }
    }
}
"""


def test_kit_indices(tmp_path):
    path = tmp_path / "nokit.lib"
    path.write_text(KIT_LIBERTY)
    found = characterise.kit_indices(path, {("nokit__xor2_1", "X")})
    slews, loads = found["nokit__xor2_1", "X"]
    assert slews == pytest.approx([10 * PS, 100 * PS])
    assert loads == pytest.approx([0.5 * FF, 2 * FF])
    with pytest.raises(CharacteriseError, match="no tables for nokit__fa_1 SUM"):
        characterise.kit_indices(path, {("nokit__xor2_1", "X"), ("nokit__fa_1", "SUM")})


def test_every_output_has_a_kit_peer_pin():
    found = characterise.peer_pins()
    assert set(found) == {(cell, output) for cell, definition in library.CELLS.items() for output in definition.outputs}


# the deck

SLEWS = np.array([10, 100]) * PS
LOADS = np.array([1, 4]) * FF


def small_plan(cell="es_and2m_1", corner=TT):
    loads = {output: LOADS for output in library.CELLS[cell].outputs}
    return Plan(cell, corner, SLEWS, loads, Path(f"build/extracted/{cell}.spice"))


def test_deck_steps_every_run_in_one_session(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path)))
    plan = small_plan("es_fah10r_1", Corner("ss", "ss", 1.6, 100, "high", "high"))
    text = characterise.deck(plan)
    assert len(plan.runs) == 12
    assert text.count("\ntran ") == 12 and text.count("\nop\n") == 8
    assert text.count(" es_fah10r_1\n") == 4
    assert text.count("alter @va_0[pwl]") == 12 + 8
    assert ".temp 100" in text and ".include" in text and ".control" in text
    assert text.splitlines()[0].startswith("* es_fah10r_1 at ss")


# figures from made-up runs

def fake_runs(folder, plan, delay=50 * PS, per_farad=1e3, pin_charge=3 * FF * VDD, supply_charge=10 * FF * VDD, standing=20e-9,
              complement_charge=None):
    """Waveforms that ngspice might write: each output a straight edge a set delay after its input.

    A complement draws complement_charge (default pin_charge) on its own edges, opposite its input's.
    """
    vdd = plan.corner.vdd
    times = np.unique(np.concatenate([np.linspace(0, plan.stop, 4001)] + [
        np.linspace(edge - 1 * NS, edge + 2 * NS, 6001) for edge in plan.edges]))
    for run, (moving, side) in enumerate(plan.runs):
        vectors = {"time": times}
        moved = characterise.switching(plan.cell, moving, side)
        driven = library.moved(plan.cell, moving, 1)
        for number, (row, column) in enumerate(plan.points):
            load = plan.loads[plan.outputs[0]][column]
            supply = np.full_like(times, -standing)
            pin = np.zeros_like(times)
            for rising, edge in zip((1, 0), plan.edges):
                ramp_time = plan.ramp(row)
                inside = (times >= edge - ramp_time / 2) & (times < edge + ramp_time / 2)
                pin[inside] -= (pin_charge if rising else -pin_charge) / ramp_time
                pulse = (times >= edge) & (times < edge + 100 * PS)
                supply[pulse] -= supply_charge / (100 * PS)
            vectors[f"i(vvdd_{number})"] = supply
            for driven_pin, level in driven.items():
                share = 1 if driven_pin == moving else -(complement_charge or pin_charge) / pin_charge
                vectors[f"i(v{driven_pin.lower()}_{number})"] = pin * share
            for output in plan.outputs:
                levels = [library.output_value(plan.cell, output, side | library.moved(plan.cell, moving, level)) * vdd
                          for level in (0, 1)]
                values = np.full_like(times, levels[0])
                if output in moved:
                    out_ramp = 2 * (delay + load * per_farad)
                    for rising, edge in zip((1, 0), plan.edges):
                        start = edge + delay + load * per_farad - out_ramp / 2
                        target = levels[rising]
                        values = np.where(times >= start, ramp(times, start, out_ramp, levels[1 - rising], target), values)
                vectors[f"v({plan.node(output, number)})"] = values
        write_raw(folder / f"run{run}.raw", vectors)
    for number, levels in enumerate(characterise.input_states(plan.cell)):
        vectors = {"i(vvdd_0)": [-1e-9 * (number + 1)]}
        vectors |= {f"i(v{pin.lower()}_0)": [0.0] for pin in plan.pins}
        vectors |= {f"v({plan.node(output, 0)})": [library.output_value(plan.cell, output, levels) * vdd] for output in plan.outputs}
        write_raw(folder / f"leakage{number}.raw", vectors)


def test_figures_of_made_up_runs(tmp_path):
    plan = small_plan()
    fake_runs(tmp_path, plan)
    found = characterise.figures(plan, [characterise.measure(plan, tmp_path)])

    assert [(arc.output, arc.related, arc.sense) for arc in found.arcs] == [("X", "A", "positive_unate"), ("X", "B", "positive_unate")]
    for arc in found.arcs:
        expected = 50 * PS + LOADS * 1e3
        for key in ("cell_rise", "cell_fall"):
            assert arc.tables[key] == pytest.approx(np.tile(expected, (2, 1)), abs=0.01 * PS)
        for key in ("rise_transition", "fall_transition"):
            assert arc.tables[key] == pytest.approx(np.tile(0.6 * 2 * expected, (2, 1)), abs=0.01 * PS)
    for pin in plan.inputs:
        assert found.capacitance[pin]["capacitance"] == pytest.approx(3 * FF, rel=1e-3)
        assert found.loaded[pin] == pytest.approx([3 * FF, 3 * FF], rel=1e-3)
    assert found.max_capacitance["X"] == pytest.approx(4 * FF)
    assert found.max_transition["X"] == pytest.approx(0.6 * 2 * (50 * PS + 4 * FF * 1e3), rel=1e-6)
    assert found.leakage == pytest.approx({"!A&!B": 1.8e-9, "!A&B": 3.6e-9, "A&!B": 5.4e-9, "A&B": 7.2e-9})
    assert found.power["X", "A"]["fall"] == pytest.approx(np.full((2, 2), 18 * FF * VDD), rel=1e-3)
    assert [(pin, condition) for pin, condition, _ in found.input_power] == [("A", "!B"), ("B", "!A")]


def test_a_session_of_one_slew_row_keeps_the_whole_tables_edges(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path)))
    plan = small_plan(corner=Corner("ss", "ss", 1.6, 100, "high", "high"))
    sessions = plan.sessions()
    assert [session.rows for session in sessions] == [(0,), (1,)]
    assert sessions[1].points == [(1, 0), (1, 1)]
    assert all(session.edges == plan.edges and session.stop == plan.stop for session in sessions)
    text = characterise.deck(sessions[0])
    assert text.count(" es_and2m_1\n") == 2
    # every ramp of the session is the first row's: 10 ps over 0.6 of the swing
    rise = plan.edges[0]
    ramp = 10 * PS / 0.6
    assert f"{rise - ramp / 2:.6g} 0 {rise + ramp / 2:.6g} 1.6" in text
    assert f"{rise + 100 * PS / 0.6 / 2:.6g} 1.6" not in text


def measured_rows(folder, plan, delays):
    """Made-up runs of each slew row in a folder of its own, the row's delay from delays."""
    found = []
    for session, delay in zip(plan.sessions(), delays):
        (folder / f"row{session.rows[0]}").mkdir()
        fake_runs(folder / f"row{session.rows[0]}", session, delay=delay)
        found.append(characterise.measure(session, folder / f"row{session.rows[0]}"))
    return found


@pytest.mark.parametrize("order", [1, -1])
def test_row_sessions_fill_their_own_rows(tmp_path, order):
    plan = small_plan()
    measured = measured_rows(tmp_path, plan, (50 * PS, 80 * PS))
    found = characterise.figures(plan, measured[::order])
    for arc in found.arcs:
        assert arc.tables["cell_rise"] == pytest.approx(np.array([50 * PS + LOADS * 1e3, 80 * PS + LOADS * 1e3]), abs=0.01 * PS)


def test_row_sessions_give_the_one_sessions_figures(tmp_path):
    plan = small_plan()
    (tmp_path / "whole").mkdir()
    fake_runs(tmp_path / "whole", plan)
    whole = characterise.figures(plan, [characterise.measure(plan, tmp_path / "whole")])
    rows = characterise.figures(plan, measured_rows(tmp_path, plan, (50 * PS, 50 * PS)))
    for one, other in zip(whole.arcs, rows.arcs):
        for key, table in one.tables.items():
            assert other.tables[key] == pytest.approx(table, abs=0.01 * PS)
    assert rows.power["X", "A"]["rise"] == pytest.approx(whole.power["X", "A"]["rise"], rel=1e-6)
    for pin, figures in whole.capacitance.items():
        assert rows.capacitance[pin] == pytest.approx(figures)
    assert rows.max_capacitance == pytest.approx(whole.max_capacitance)


@pytest.mark.parametrize("order", [1, -1])
def test_leakage_comes_from_the_first_rows_session(tmp_path, order):
    plan = small_plan()
    for session in plan.sessions():
        (tmp_path / f"row{session.rows[0]}").mkdir()
        fake_runs(tmp_path / f"row{session.rows[0]}", session)
    write_raw(tmp_path / "row1" / "leakage0.raw", {"i(vvdd_0)": [-5e-9], "i(va_0)": [0.0], "i(vb_0)": [0.0], "v(x_0)": [0.0]})
    measured = [characterise.measure(session, tmp_path / f"row{session.rows[0]}") for session in plan.sessions()]
    found = characterise.figures(plan, measured[::order])
    assert found.leakage["!A&!B"] == pytest.approx(1.8e-9)


def test_a_missing_slew_row_fails(tmp_path):
    plan = small_plan()
    measured = measured_rows(tmp_path, plan, (50 * PS, 50 * PS))
    with pytest.raises(CharacteriseError, match=r"the sessions hold the slew rows \[0\]"):
        characterise.figures(plan, measured[:1])


def test_a_slew_row_held_twice_fails(tmp_path):
    plan = small_plan()
    measured = measured_rows(tmp_path, plan, (50 * PS, 50 * PS))
    with pytest.raises(CharacteriseError, match=r"the sessions hold the slew rows \[0, 0, 1\]"):
        characterise.figures(plan, [measured[0], *measured])


def test_sessions_that_ran_different_edges_fail(tmp_path):
    plan = small_plan()
    measured = measured_rows(tmp_path, plan, (50 * PS, 50 * PS))
    del measured[1].records[next(iter(measured[1].records))]
    with pytest.raises(CharacteriseError, match="ran different edges"):
        characterise.figures(plan, measured)


def test_output_that_ends_on_the_wrong_level_fails(tmp_path):
    plan = small_plan()
    fake_runs(tmp_path, plan)
    waves = characterise.read_raw(tmp_path / "run1.raw")
    waves["v(x_0)"] = np.zeros_like(waves["time"])
    write_raw(tmp_path / "run1.raw", waves)
    with pytest.raises(CharacteriseError, match="where the function gives 1"):
        characterise.figures(plan, [characterise.measure(plan, tmp_path)])


def test_missing_run_fails(tmp_path):
    plan = small_plan()
    fake_runs(tmp_path, plan)
    (tmp_path / "run2.raw").unlink()
    with pytest.raises(CharacteriseError, match="run2.raw: no such file"):
        characterise.figures(plan, [characterise.measure(plan, tmp_path)])


def test_missing_vector_fails(tmp_path):
    plan = small_plan()
    fake_runs(tmp_path, plan)
    waves = characterise.read_raw(tmp_path / "run0.raw")
    del waves["i(vvdd_3)"]
    write_raw(tmp_path / "run0.raw", waves)
    with pytest.raises(CharacteriseError, match="no vector i\\(vvdd_3\\)"):
        characterise.figures(plan, [characterise.measure(plan, tmp_path)])


def test_leakage_state_that_is_lost_fails(tmp_path):
    plan = small_plan()
    fake_runs(tmp_path, plan)
    write_raw(tmp_path / "leakage3.raw", {"i(vvdd_0)": [-1e-9], "i(va_0)": [0.0], "i(vb_0)": [0.0], "v(x_0)": [0.9]})
    with pytest.raises(CharacteriseError, match="at rest in A&B"):
        characterise.figures(plan, [characterise.measure(plan, tmp_path)])


def test_every_input_state_is_a_leakage_state():
    states = characterise.input_states("es_fah10r_1")
    assert len(states) == 8 and len({tuple(state.values()) for state in states}) == 8
    assert all(list(state) == ["A", "B", "CI"] for state in states)
    assert list(itertools.chain(*(state.values() for state in states[:2]))) == [0, 0, 0, 0, 0, 1]


def test_timing_group_takes_the_slowest_side_state_it_allows():
    """A to S of es_fah10r_1 is positive_unate with B = CI; each entry is the slower of those two states, and never a state of the other group."""
    plan = small_plan("es_fah10r_1")
    special = {(0, 0): np.array([[9.0, 1.0], [1.0, 1.0]]), (1, 1): np.array([[1.0, 8.0], [1.0, 1.0]]),
               (0, 1): np.full((2, 2), 50.0), (1, 0): np.full((2, 2), 40.0)}
    records = {}
    for moving, side in plan.runs:
        for rising in (1, 0):
            delay = special[side["B"], side["CI"]] if moving == "A" else np.ones((2, 2))
            tables = {output: delay * (1 if rising else 2) for output in characterise.switching(plan.cell, moving, side)}
            records[moving, tuple(side.items()), rising] = {"delay": tables, "slew": tables}
    arcs = {(arc.output, arc.related, arc.sense): arc for arc in characterise.timing_arcs(plan, records)}
    positive = arcs["S", "A", "positive_unate"]
    assert positive.tables["cell_rise"].tolist() == [[9.0, 8.0], [1.0, 1.0]]
    assert positive.tables["cell_fall"].tolist() == [[18.0, 16.0], [2.0, 2.0]]
    negative = arcs["S", "A", "negative_unate"]
    assert negative.tables["cell_rise"].tolist() == [[100.0, 100.0], [100.0, 100.0]]
    assert ("CO", "A", "negative_unate") not in arcs
    assert arcs["CO", "A", "positive_unate"].tables["cell_rise"].tolist() == [[50.0, 50.0], [50.0, 50.0]]


# complementary pins

SLICE = "es_slice_ripple_1"


def pwl_levels(points, at):
    times, volts = points[0::2], points[1::2]
    return np.interp(at, times, volts)


def test_slice_deck_never_holds_ci_at_cin(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path)))
    plan = small_plan(SLICE, Corner("ss", "ss", VDD, 100, "high", "high"))
    text = characterise.deck(plan)
    assert len(plan.runs) == 12 and text.count("\ntran ") == 12 and text.count("\nop\n") == 8
    checked = 0
    sources = {}
    for line in text.splitlines():
        if line.startswith("alter @vci") or line.startswith("alter @vcin"):
            name = line.split("[")[0].removeprefix("alter @")
            sources[name] = [float(word) for word in line.split("[ ")[1].split(" ]")[0].split()]
        elif line.startswith(("tran ", "op")):
            for number in range(len(plan.points)):
                ci, cin = sources[f"vci_{number}"], sources[f"vcin_{number}"]
                at = np.union1d(ci[0::2], cin[0::2])
                assert pwl_levels(ci, at) + pwl_levels(cin, at) == pytest.approx(np.full(len(at), VDD), abs=1e-9)
                checked += 1
    assert checked == 20 * len(plan.points)


def test_a_moving_ci_takes_cin_the_other_way_at_the_same_times():
    plan = small_plan(SLICE)
    found = characterise.stimulus(plan, 1, {"A": 1, "B": 0} | library.moved(SLICE, "CI", 0), "CI")
    assert [time for time, _ in found["CI"]] == [time for time, _ in found["CIN"]]
    assert [volts for _, volts in found["CI"]] == [0, 0, VDD, VDD, 0]
    assert [volts for _, volts in found["CIN"]] == [VDD, VDD, 0, 0, VDD]
    assert found["A"] == [(0, VDD), (1e-9, VDD)]


def test_no_side_or_leakage_state_has_ci_equal_to_cin():
    states = list(characterise.input_states(SLICE))
    for pin in library.pins(SLICE):
        for side in characterise.side_states(SLICE, pin):
            states.append(side | library.moved(SLICE, pin, 0))
            states.append(side | library.moved(SLICE, pin, 1))
    assert len(states) == 8 + 4 * 4 * 2
    assert all(state["CI"] != state["CIN"] for state in states)
    assert all(set(state) == {"A", "B", "CI", "CIN"} for state in states)


def test_a_state_with_ci_equal_to_cin_fails():
    with pytest.raises(library.FunctionError, match="no legal state"):
        library.complete(SLICE, {"A": 0, "CI": 1, "CIN": 1})
    with pytest.raises(library.FunctionError, match="not among its input pins"):
        library.complete(SLICE, {"A": 0, "CN": 1})


@pytest.mark.parametrize("rise, fall", [(1.0, 2.0), (2.0, 1.0)])
def test_cin_edge_is_the_opposite_edge_of_ci(rise, fall):
    plan = small_plan(SLICE)
    side = {"A": 0, "B": 1}
    records = {("CI", tuple(side.items()), 1): {"delay": rise}, ("CI", tuple(side.items()), 0): {"delay": fall}}
    assert characterise.edge_of(plan, records, "CIN", side, 1)["delay"] == fall
    assert characterise.edge_of(plan, records, "CIN", side, 0)["delay"] == rise
    assert characterise.edge_of(plan, records, "CI", side, 1)["delay"] == rise


def test_figures_of_made_up_slice_runs(tmp_path):
    plan = small_plan(SLICE)
    fake_runs(tmp_path, plan, complement_charge=5 * FF * VDD)
    found = characterise.figures(plan, [characterise.measure(plan, tmp_path)])

    arcs = {(arc.output, arc.related, arc.sense): arc for arc in found.arcs}
    related = library.related_pins(SLICE)
    assert {key for key in arcs if key[0] == "CO"} == (
        {("CO", pin, "positive_unate") for pin in ("A", "B", "CI")} | ({("CO", "CIN", "negative_unate")} if "CIN" in related else set()))
    if "CIN" in related:
        assert arcs["CON", "CIN", "positive_unate"].tables["cell_rise"] == pytest.approx(arcs["CON", "CI", "negative_unate"].tables["cell_rise"])
        assert found.power["CO", "CIN"]["rise"] == pytest.approx(found.power["CO", "CI"]["rise"])
    assert found.capacitance["CI"]["capacitance"] == pytest.approx(3 * FF, rel=1e-3)
    assert found.capacitance["CIN"]["capacitance"] == pytest.approx(5 * FF, rel=1e-3)
    assert found.capacitance["A"]["capacitance"] == pytest.approx(3 * FF, rel=1e-3)
    assert set(found.leakage) == {"!A&!B&!CI&CIN", "!A&!B&CI&!CIN", "!A&B&!CI&CIN", "!A&B&CI&!CIN",
                                  "A&!B&!CI&CIN", "A&!B&CI&!CIN", "A&B&!CI&CIN", "A&B&CI&!CIN"}
    assert found.input_power == []


def test_missing_cin_current_fails(tmp_path):
    plan = small_plan(SLICE)
    fake_runs(tmp_path, plan)
    run = next(number for number, (moving, _) in enumerate(plan.runs) if moving == "CI")
    waves = characterise.read_raw(tmp_path / f"run{run}.raw")
    del waves["i(vcin_1)"]
    write_raw(tmp_path / f"run{run}.raw", waves)
    with pytest.raises(CharacteriseError, match="no vector i\\(vcin_1\\)"):
        characterise.figures(plan, [characterise.measure(plan, tmp_path)])
