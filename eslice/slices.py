"""Settled levels of an adder slice over every ordered pair of its legal input vectors."""

from dataclasses import dataclass, field

from eslice.levels import INPUT_TOLERANCE, LevelsError, eulerian_walk, rail_distance_pct, sample


def carry(v):
    return (v["A"] & v["B"]) | (v["CI"] & (v["A"] ^ v["B"]))


def total(v):
    return v["A"] ^ v["B"] ^ v["CI"]


@dataclass(frozen=True)
class Slice:
    """free: the inputs that walk; derived: {input: function of the free ones}; outputs: {port: function}."""

    free: tuple
    outputs: dict
    derived: dict = field(default_factory=dict)

    @property
    def inputs(self):
        return self.free + tuple(self.derived)


SINGLE = Slice(("A", "B", "CI"), {"CO": carry, "S": total})
DUAL = Slice(("A", "B", "CI"), {"CO": carry, "CON": lambda v: 1 - carry(v), "S": total},
             {"CIN": lambda v: 1 - v["CI"]})


def legal_walk(form, allowed=None):
    """Every ordered pair of legal vectors once, as dicts of every input, the derived ones filled in.

    allowed(source, target) narrows the pairs as in eulerian_walk, for example to single-input edges.
    """
    walk = []
    for vector in eulerian_walk(len(form.free), allowed):
        values = dict(zip(form.free, vector))
        values.update({port: function(values) for port, function in form.derived.items()})
        walk.append(values)
    return walk


def readings(form, walk, times, data, net, supply):
    """One record per step k >= 1 of the walk, read at times[k - 1] (s).

    net(port) names the data column of a port and supply that of VDD. Every input must sit within
    INPUT_TOLERANCE of the rail the walk gives it, or the data does not belong to this walk.
    """
    if len(times) != len(walk) - 1:
        raise LevelsError(f"{len(times)} reading times for a walk of {len(walk) - 1} steps")
    missing = [name for name in ["time", supply, *(net(port) for port in (*form.inputs, *form.outputs))]
               if name not in data]
    if missing:
        raise LevelsError(f"no column {', '.join(missing)} in the data")
    records = []
    for values, at in zip(walk[1:], times):
        vdd = sample(data["time"], data[supply], at)
        if vdd <= 0:
            raise LevelsError(f"supply reads {vdd:g} V at {at * 1e9:g} ns")
        for port in form.inputs:
            level = sample(data["time"], data[net(port)], at)
            if abs(level - values[port] * vdd) > INPUT_TOLERANCE * vdd:
                raise LevelsError(f"input {port} reads {level:.3f} V at {at * 1e9:g} ns where the walk has {values[port]}")
        records.append({
            "inputs": values,
            "expected": {port: function(values) for port, function in form.outputs.items()},
            "vdd": vdd,
            "levels": {port: sample(data["time"], data[net(port)], at) for port in form.outputs},
        })
    return records


def worst_rail(records, ports):
    """(distance in % of VDD, port, record) of the level farthest from its rail."""
    if not records:
        raise LevelsError("no readings")
    worst = None
    for record in records:
        for port in ports:
            distance = rail_distance_pct(record["levels"][port], record["expected"][port], record["vdd"])
            if worst is None or distance > worst[0]:
                worst = (distance, port, record)
    return worst


def errors(records, ports):
    """Readings with any of ports on the wrong side of VDD/2; a level exactly at VDD/2 is wrong."""
    count = 0
    for record in records:
        half = record["vdd"] / 2
        for port in ports:
            level = record["levels"][port]
            if not (level > half if record["expected"][port] else level < half):
                count += 1
                break
    return count
