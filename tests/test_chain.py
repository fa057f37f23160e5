import pytest

from eslice import chain
from eslice.levels import LevelsError

NS = 1e-9
VDD = 1.8


def ramp(times, start, stop, rising=True):
    values = []
    for time in times:
        share = min(max((time - start) / (stop - start), 0.0), 1.0)
        values.append(VDD * (share if rising else 1 - share))
    return values


TIMES = [step * 0.1 * NS for step in range(101)]


# crossings and delays

def test_crossing_is_interpolated():
    values = ramp(TIMES, 2 * NS, 4 * NS)
    assert chain.crossings(TIMES, values, VDD / 2, 0, 10 * NS) == [pytest.approx(3 * NS)]


def test_glitch_gives_the_last_crossing():
    values = [0.0] * 101
    for index in range(20, 30):
        values[index] = VDD
    for index in range(50, 101):
        values[index] = VDD
    found = chain.crossings(TIMES, values, VDD / 2, 0, 10 * NS)
    assert len(found) == 3
    assert chain.settle_delay(TIMES, values, VDD / 2, 1 * NS, 10 * NS) == pytest.approx(found[-1] - 1 * NS)


def test_output_that_never_crosses_fails():
    values = [0.4 * VDD] * 101
    with pytest.raises(LevelsError, match="no crossing"):
        chain.settle_delay(TIMES, values, VDD / 2, 0, 10 * NS)


def test_crossing_after_the_window_does_not_count():
    values = ramp(TIMES, 8 * NS, 9 * NS)
    with pytest.raises(LevelsError, match="no crossing"):
        chain.settle_delay(TIMES, values, VDD / 2, 0, 8.4 * NS)


@pytest.mark.parametrize("first, second", [(3, 5), (5, 3)])
def test_worst_delay_in_either_order(first, second):
    data = {"time": TIMES, "v(s0)": ramp(TIMES, first * NS, first * NS + 0.2 * NS),
            "v(s1)": ramp(TIMES, second * NS, second * NS + 0.2 * NS, rising=False)}
    delay, column = chain.worst_delay(data, ["v(s0)", "v(s1)"], VDD / 2, 1 * NS, 10 * NS)
    assert delay == pytest.approx(4.1 * NS)
    assert column == ("v(s1)" if second > first else "v(s0)")


def test_missing_output_fails():
    data = {"time": TIMES, "v(s0)": ramp(TIMES, 3 * NS, 4 * NS)}
    with pytest.raises(LevelsError, match="v\\(s1\\)"):
        chain.worst_delay(data, ["v(s0)", "v(s1)"], VDD / 2, 0, 10 * NS)
    with pytest.raises(LevelsError):
        chain.worst_delay(data, [], VDD / 2, 0, 10 * NS)


def test_window_outside_the_data_fails():
    with pytest.raises(LevelsError, match="outside"):
        chain.crossings(TIMES, ramp(TIMES, 2 * NS, 4 * NS), VDD / 2, 0, 11 * NS)


def test_garbled_columns_fail():
    with pytest.raises(LevelsError):
        chain.crossings(TIMES, [0.0] * 50, VDD / 2, 0, 5 * NS)


# charge

def test_charge_of_a_constant_current():
    currents = [-1e-3] * 101
    assert chain.charge(TIMES, currents, 2 * NS, 7 * NS) == pytest.approx(5e-12)


def test_charge_between_data_points():
    currents = [-1e-3 * time / NS for time in TIMES]
    # the integral of t mA from 0.25 to 0.75 ns
    assert chain.charge(TIMES, currents, 0.25 * NS, 0.75 * NS) == pytest.approx(0.25e-12)


def test_charge_outside_the_data_fails():
    with pytest.raises(LevelsError, match="outside"):
        chain.charge(TIMES, [0.0] * 101, 5 * NS, 12 * NS)
    with pytest.raises(LevelsError):
        chain.charge(TIMES, [0.0] * 100, 1 * NS, 2 * NS)


# settled levels

@pytest.mark.parametrize("pct, fails", [(1.99, False), (2.01, True)])
def test_settled_level_either_side_of_two_percent(pct, fails):
    data = {"time": TIMES, "v(s0)": [VDD * (1 - pct / 100)] * 101, "v(c8)": [VDD * pct / 100] * 101}
    failures = chain.settled_failures(data, {"v(s0)": 1, "v(c8)": 0}, VDD, 5 * NS, 2.0)
    assert [column for column, _ in failures] == (["v(s0)", "v(c8)"] if fails else [])


def test_wrong_value_fails():
    data = {"time": TIMES, "v(s0)": [0.0] * 101}
    assert chain.settled_failures(data, {"v(s0)": 1}, VDD, 5 * NS, 2.0) == [("v(s0)", pytest.approx(100.0))]


def test_settled_check_of_a_missing_column_fails():
    with pytest.raises(LevelsError, match="v\\(s3\\)"):
        chain.settled_failures({"time": TIMES}, {"v(s3)": 1}, VDD, 5 * NS, 2.0)
