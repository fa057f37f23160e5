import itertools

import pytest

from eslice import levels, slices
from eslice.levels import LevelsError

VDD = 1.6


def net(port):
    return f"v({port.lower()})"


def run(form, level=None, stop=None):
    """Data that reads level(step, values, port) on every output at each reading time of the walk."""
    walk = slices.legal_walk(form)
    times = [float(step) for step in range(1, len(walk))]
    level = level or (lambda step, values, port: VDD * form.outputs[port](values))
    data = {"time": [0.0] + times, "v(vdd)": [VDD] * len(walk)}
    for port in form.inputs:
        data[net(port)] = [VDD * values[port] for values in walk]
    for port in form.outputs:
        data[net(port)] = [level(step, values, port) for step, values in enumerate(walk)]
    if stop is not None:
        data = {name: column[:stop] for name, column in data.items()}
    return walk, times, data


def records_of(form, level=None):
    walk, times, data = run(form, level)
    return slices.readings(form, walk, times, data, net, "v(vdd)")


def offset(step_wanted, port_wanted, pct):
    def level(step, values, port):
        value = slices.DUAL.outputs[port](values)
        shift = pct * VDD / 100 if (step, port) == (step_wanted, port_wanted) else 0.0
        return VDD - shift if value else shift
    return level


# walk

def test_dual_walk_keeps_the_rails_complementary():
    walk = slices.legal_walk(slices.DUAL)
    assert all(values["CIN"] == 1 - values["CI"] for values in walk)
    pairs = {(tuple(a[p] for p in "A B CI".split()), tuple(b[p] for p in "A B CI".split()))
             for a, b in zip(walk, walk[1:])}
    assert len(walk) - 1 == len(pairs) == 56
    assert pairs == set(itertools.permutations(levels.vectors(3), 2))


def test_functions_are_a_full_adder():
    for a, b, ci in levels.vectors(3):
        values = {"A": a, "B": b, "CI": ci}
        assert 2 * slices.carry(values) + slices.total(values) == a + b + ci


# figures

def test_ideal_levels_read_zero():
    records = records_of(slices.DUAL)
    assert len(records) == 56
    assert slices.worst_rail(records, ("CO", "CON", "S"))[0] == pytest.approx(0.0, abs=1e-12)
    assert slices.errors(records, ("CO", "CON", "S")) == 0


@pytest.mark.parametrize("pct", [1.99, 2.01])
def test_level_either_side_of_two_percent(pct):
    records = records_of(slices.DUAL, offset(7, "CON", pct))
    worst, port, record = slices.worst_rail(records, ("CO", "CON", "S"))
    assert worst == pytest.approx(pct)
    assert port == "CON"
    assert (worst <= 2) == (pct < 2)


@pytest.mark.parametrize("first, second", [(0.5, 1.5), (1.5, 0.5)])
def test_worst_in_either_order(first, second):
    def level(step, values, port):
        value = slices.DUAL.outputs[port](values)
        pct = {(3, "S"): first, (40, "CO"): second}.get((step, port), 0.0)
        return VDD - pct * VDD / 100 if value else pct * VDD / 100
    worst, port, _ = slices.worst_rail(records_of(slices.DUAL, level), ("CO", "CON", "S"))
    assert worst == pytest.approx(1.5)
    assert port == ("CO" if second > first else "S")


def test_wrong_output_is_an_error_and_far_from_its_rail():
    records = records_of(slices.DUAL, offset(9, "S", 99.0))
    assert slices.worst_rail(records, ("S",))[0] == pytest.approx(99.0)
    assert slices.errors(records, ("S",)) == 1


def test_level_at_half_vdd_is_wrong():
    records = records_of(slices.DUAL, offset(9, "S", 50.0))
    assert slices.errors(records, ("S",)) == 1
    records = records_of(slices.DUAL, offset(9, "S", 49.9))
    assert slices.errors(records, ("S",)) == 0


# bad data

def test_missing_column_fails():
    walk, times, data = run(slices.DUAL)
    del data["v(con)"]
    with pytest.raises(LevelsError, match="v\\(con\\)"):
        slices.readings(slices.DUAL, walk, times, data, net, "v(vdd)")


def test_input_off_its_rail_fails():
    walk, times, data = run(slices.DUAL)
    data["v(cin)"][5] = VDD / 2
    with pytest.raises(LevelsError, match="CIN"):
        slices.readings(slices.DUAL, walk, times, data, net, "v(vdd)")


def test_short_data_fails():
    walk, times, data = run(slices.DUAL, stop=30)
    with pytest.raises(LevelsError, match="outside the data"):
        slices.readings(slices.DUAL, walk, times, data, net, "v(vdd)")


def test_wrong_count_of_reading_times_fails():
    walk, times, data = run(slices.DUAL)
    with pytest.raises(LevelsError, match="reading times"):
        slices.readings(slices.DUAL, walk, times[:-1], data, net, "v(vdd)")


def test_no_readings_fail():
    with pytest.raises(LevelsError):
        slices.worst_rail([], ("S",))


def test_dual_walk_over_single_input_edges():
    walk = slices.legal_walk(slices.DUAL, lambda a, b: sum(x != y for x, y in zip(a, b)) == 1)
    assert len(walk) - 1 == 24
    assert all(values["CIN"] == 1 - values["CI"] for values in walk)
    assert all(sum(a[pin] != b[pin] for pin in ("A", "B", "CI")) == 1 for a, b in zip(walk, walk[1:]))
