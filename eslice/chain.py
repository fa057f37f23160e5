"""Carry delay, energy and settled sums of an adder chain, from its transient data."""

from bisect import bisect_left, bisect_right

from eslice.levels import LevelsError, sample


def crossings(times, values, level, start, stop):
    """Times in [start, stop] at which values pass through level, interpolated linearly."""
    if len(times) != len(values) or len(times) < 2:
        raise LevelsError("crossings need two or more points, as many values as times")
    if start < times[0] or stop > times[-1]:
        raise LevelsError(f"window {start * 1e9:g} to {stop * 1e9:g} ns lies outside the data")
    found = []
    first = max(bisect_left(times, start), 1)
    last = min(bisect_right(times, stop) + 1, len(times))
    for index in range(first, last):
        t0, t1 = times[index - 1], times[index]
        v0, v1 = values[index - 1] - level, values[index] - level
        if (v0 < 0 <= v1) or (v0 > 0 >= v1):
            at = t0 + (t1 - t0) * v0 / (v0 - v1)
            if start <= at <= stop:
                found.append(at)
    return found


def settle_delay(times, values, level, edge, stop):
    """Time from edge to the last crossing of level before stop; the output must cross."""
    found = crossings(times, values, level, edge, stop)
    if not found:
        raise LevelsError(f"no crossing of {level:g} V between {edge * 1e9:g} and {stop * 1e9:g} ns")
    return found[-1] - edge


def worst_delay(data, columns, level, edge, stop):
    """(delay, column) of the column that settles last after edge."""
    if not columns:
        raise LevelsError("no outputs to time")
    worst = None
    for column in columns:
        if column not in data:
            raise LevelsError(f"no column {column}")
        delay = settle_delay(data["time"], data[column], level, edge, stop)
        if worst is None or delay > worst[0]:
            worst = (delay, column)
    return worst


def charge(times, currents, start, stop):
    """Charge delivered between start and stop (C), trapezoids over the data points.

    currents is the current into the source's positive node, as ngspice reports it, so a supply
    that delivers charge gives a negative current and a positive result here.
    """
    if len(times) != len(currents) or len(times) < 2:
        raise LevelsError("charge needs two or more points, as many currents as times")
    if not times[0] <= start < stop <= times[-1]:
        raise LevelsError(f"window {start * 1e9:g} to {stop * 1e9:g} ns lies outside the data")
    total = 0.0
    first = max(bisect_left(times, start), 1)
    last = min(bisect_right(times, stop) + 1, len(times))
    for index in range(first, last):
        t0, t1 = max(times[index - 1], start), min(times[index], stop)
        if t1 <= t0:
            continue
        i0 = sample(times, currents, t0)
        i1 = sample(times, currents, t1)
        total += (t1 - t0) * (i0 + i1) / 2
    return -total


def settled_failures(data, expected, vdd, at, limit_pct):
    """Columns that at time at are not within limit_pct of VDD from the rail that expected gives them.

    expected: {column: 0 or 1}. A level beyond the limit on the right side counts as a failure too.
    """
    failures = []
    for column, value in expected.items():
        if column not in data:
            raise LevelsError(f"no column {column}")
        level = sample(data["time"], data[column], at)
        distance = 100 * abs(level - value * vdd) / vdd
        if distance > limit_pct:
            failures.append((column, distance))
    return failures
