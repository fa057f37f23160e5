"""Worst delay and energy per input edge of the central cells beside their kit peers."""

import bisect
import sys
from dataclasses import dataclass, field
from pathlib import Path

from eslice import levels
from eslice.levels import LevelsError

DECK = Path("benches/peers.sp")
COMMAND = "python3 -m eslice.peers deck"

# stimulus timing, ns (the ramp is levels.RAMP)
START = 1.0
STEP = 20.0

# The step is longer than the levels bench's 6 ns because es_muxg2_1 and es_fah10r_1 keep
# settling for tens of ns at ss. Their worst delays after a 6 ns step are 4 to 5% away from those
# after an 80 ns step, and 1 to 3% after 20 ns.

# the current still drawn at the end of a step is averaged over this window, ns
END_WINDOW = 1.0

# Largest simulator step, ps, and the tolerances of the transient. With ngspice's default reltol
# of 1e-3 the step must be held short: the levels bench's 50 ps moved worst delays by up to 5 %
# against a 2 ps run, and 10 ps kept within 0.2 % of it. With reltol 1e-4 and trtol 1 the
# truncation error sets short steps at the edges by itself, and 250 ps between them gave every
# delay, energy and ratio within 0.6 % of the 10 ps run at tt and at ss, in a tenth of its time
# (doc/spec.md, Kit peers).
MAX_STEP = 250
OPTIONS = "reltol=1e-4 trtol=1"

DRIVER = levels.DRIVER
LOAD = levels.LOAD
LOADS = 4
LOAD_SUPPLY = "vload"

# share of VDD at which input and output edges are timed
THRESHOLD = 0.5


class PeersError(LevelsError):
    pass


@dataclass(frozen=True)
class Side:
    """One cell of a pair, with its signal ports named by the function they carry in our cell.

    Both sides follow the walk of our cell, whose vectors give every pin of cell.pins.
    """

    label: str
    name: str
    ports: tuple
    pins: dict
    inputs: tuple
    outputs: dict
    cell: levels.Cell

    @property
    def supply(self):
        return f"{self.label}_vdd"

    @property
    def source(self):
        return f"V{self.supply}"

    def net(self, pin):
        return f"{self.label}_{pin.lower()}"

    def port_net(self, port):
        if port in ("VPWR", "VPB"):
            return self.supply
        if port in ("VGND", "VNB"):
            return "0"
        return self.net(self.pins[port])


@dataclass(frozen=True)
class Arc:
    """An arc reported apart. Its delay is the worst edge of pin that moves output, and its energy
    the mean over those edges or, with alone, over those of them that move no other output."""

    name: str
    pin: str
    output: str
    alone: bool = False


@dataclass(frozen=True)
class Pair:
    key: str
    peer: str
    peer_ports: tuple
    peer_pins: dict
    alike: dict = field(default_factory=dict)   # our output that the peer lacks: the output it is loaded like
    arcs: tuple = ()

    @property
    def cell(self):
        return next(cell for cell in levels.CELLS if cell.key == self.key)

    @property
    def ours(self):
        cell = self.cell
        pins = {port: port for port in (*cell.pins, *cell.outputs)}
        return Side(self.key, cell.name, cell.ports, pins, cell.pins, cell.outputs, cell)

    @property
    def theirs(self):
        cell = self.cell
        outputs = {port: function for port, function in cell.outputs.items() if port not in self.alike}
        if sorted(self.peer_pins.values()) != sorted((*cell.inputs, *outputs)):
            raise PeersError(f"{self.peer}: its pins {self.peer_pins} do not cover the ports of {cell.name}")
        return Side(f"{self.key}_peer", self.peer, self.peer_ports, self.peer_pins, cell.inputs, outputs, cell)

    @property
    def sides(self):
        return (self.ours, self.theirs)


# kit port order as in sky130_fd_sc_hd.spice, and each signal port's function in our cell
PAIRS = (
    Pair(
        "fah10r", "sky130_fd_sc_hd__fa_1",
        ("A", "B", "CIN", "VGND", "VNB", "VPB", "VPWR", "COUT", "SUM"),
        {"A": "A", "B": "B", "CIN": "CI", "COUT": "CO", "SUM": "S"},
    ),
    Pair(
        "fatg", "sky130_fd_sc_hd__fa_1",
        ("A", "B", "CIN", "VGND", "VNB", "VPB", "VPWR", "COUT", "SUM"),
        {"A": "A", "B": "B", "CIN": "CI", "COUT": "CO", "SUM": "S"},
    ),
    Pair(
        "xor2m", "sky130_fd_sc_hd__xor2_1",
        ("A", "B", "VGND", "VNB", "VPB", "VPWR", "X"),
        {"A": "A", "B": "B", "X": "X"},
    ),
    Pair(
        "muxg2", "sky130_fd_sc_hd__mux2i_1",
        ("A0", "A1", "S", "VGND", "VNB", "VPB", "VPWR", "Y"),
        {"A0": "A0", "A1": "A1", "S": "S", "Y": "Y"},
    ),
    Pair(
        "and2m", "sky130_fd_sc_hd__and2_1",
        ("A", "B", "VGND", "VNB", "VPB", "VPWR", "X"),
        {"A": "A", "B": "B", "X": "X"},
    ),
    # CIN moves with CI, so the carry arc is the pair's. The sum arc's energy is taken on the CI
    # edges that move S alone, because those that move CO are the carry arc's.
    Pair(
        "slice_ripple", "sky130_fd_sc_hd__fa_1",
        ("A", "B", "CIN", "VGND", "VNB", "VPB", "VPWR", "COUT", "SUM"),
        {"A": "A", "B": "B", "CIN": "CI", "COUT": "CO", "SUM": "S"},
        alike={"CON": "CO"},
        arcs=(Arc("carry", "CI", "CO"), Arc("sum", "CI", "S", alone=True)),
    ),
)


# vector sequences

def one_input_apart(source, target):
    return sum(a != b for a, b in zip(source, target)) == 1


def schedule(cell):
    """A walk over every single-input edge of the cell's inputs, each vector over cell.pins, and the time of each edge, ns."""
    walk = levels.legal_walk(cell, one_input_apart)
    edges = [START + STEP * index for index in range(len(walk) - 1)]
    return walk, edges


def stop_time(cell):
    _, edges = schedule(cell)
    return edges[-1] + STEP


# deck

def side_lines(pair, side):
    lines = [f"{side.source} {side.supply} 0 {{vdd}}"]
    for port in side.inputs:
        net = side.net(port)
        lines.append(f"X{net}_buf {pair.key}_{port.lower()}_drive 0 0 {side.supply} {side.supply} {net} {DRIVER}")
    nets = " ".join(side.port_net(port) for port in side.ports)
    lines.append(f"X{side.label} {nets} {side.name}")
    for port in side.outputs:
        net = side.net(port)
        for index in range(1, LOADS + 1):
            lines.append(f"X{net}_load{index} {net} 0 0 {LOAD_SUPPLY} {LOAD_SUPPLY} {net}_load{index} {LOAD}")
    return lines


def pair_lines(pair):
    cell = pair.cell
    walk, edges = schedule(cell)
    lines = [f"* {cell.name} beside {pair.peer}"]
    for position, port in enumerate(cell.pins):
        drive = f"{pair.key}_{port.lower()}_drive"
        values = [vector[position] for vector in walk]
        lines.append(f"V{drive} {drive} 0 {levels.pwl(values, edges)}")
    for side in pair.sides:
        lines += side_lines(pair, side)
    return lines


def data_file(side):
    return f"peers_{side.label}.txt"


def columns(side):
    nets = [side.supply] + [side.net(port) for port in (*side.inputs, *side.outputs)]
    return [f"v({net})" for net in nets] + [f"i({side.source})"]


def deck(pairs=PAIRS):
    stop = max(stop_time(pair.cell) for pair in pairs) + 0.5
    lines = [
        f"* {', '.join(pair.cell.name for pair in pairs)} beside their kit peers, generated by {COMMAND}",
        "",
        f"V{LOAD_SUPPLY} {LOAD_SUPPLY} 0 {{vdd}}",
        "",
    ]
    for pair in pairs:
        lines += pair_lines(pair)
        lines.append("")
    lines += levels.control(stop, MAX_STEP, [(data_file(side), columns(side)) for pair in pairs for side in pair.sides], OPTIONS)
    return "\n".join(lines)


# post-processing

def last_crossing(times, values, level, rising, start, stop):
    """Time of the last crossing of `level` in the given direction within (start, stop], or None."""
    first = bisect.bisect_right(times, start)
    last = bisect.bisect_right(times, stop)
    points = [(start, levels.sample(times, values, start))]
    points += [(times[index], values[index]) for index in range(first, last)]
    points.append((stop, levels.sample(times, values, stop)))
    for (early, low), (late, high) in reversed(list(zip(points, points[1:]))):
        if late <= early:
            continue
        crosses = low < level <= high if rising else low > level >= high
        if crosses:
            return early + (level - low) / (high - low) * (late - early)
    return None


def charge(times, current, start, stop):
    """Integral of `current` by the trapezoidal rule over the data points inside [start, stop], and their span.

    The window ends on data points, never between them. ngspice's trapezoidal method leaves a
    supply current ringing from point to point about its mean (a few uA here), which the rule
    integrates to nothing between points but which an interpolated end would pick up.
    """
    first = bisect.bisect_left(times, start - levels.TIME_TOLERANCE)
    last = bisect.bisect_right(times, stop + levels.TIME_TOLERANCE) - 1
    if last <= first:
        raise PeersError(f"no two data points between {start * 1e9:g} and {stop * 1e9:g} ns")
    total = sum(
        (times[index + 1] - times[index]) * (current[index] + current[index + 1]) / 2 for index in range(first, last)
    )
    return total, times[last] - times[first]


@dataclass(frozen=True)
class Step:
    before: dict      # every pin of the walk
    after: dict
    delays: dict      # output: delay, s, for each output that the step moves
    energy: float     # drawn from the side's supply over the step, J

    @property
    def moved(self):
        return [pin for pin in self.before if self.before[pin] != self.after[pin]]


@dataclass(frozen=True)
class Measured:
    delay: float
    energy: float
    end_current: float
    steps: tuple


def check_inputs(side, data, vdd, vector, at, source):
    values = dict(zip(side.cell.pins, vector))
    for port in side.inputs:
        level = levels.sample(data["time"], data[f"v({side.net(port)})"], at)
        if abs(level - values[port] * vdd) > levels.INPUT_TOLERANCE * vdd:
            raise PeersError(
                f"{source}: input {port} of {side.name} reads {level:.3f} V at {at * 1e9:g} ns where the walk "
                f"has {values[port]}; the deck does not match this table, rerun {COMMAND}"
            )


def edge_delays(side, data, vdd, source):
    """{output: delay, s} of each step of the walk, for the outputs that it moves."""
    walk, edges = schedule(side.cell)
    times = data["time"]
    found = []
    for before, after, edge in zip(walk, walk[1:], edges):
        start, stop = edge * 1e-9, (edge + STEP) * 1e-9
        check_inputs(side, data, vdd, after, stop, source)
        old, new = dict(zip(side.cell.pins, before)), dict(zip(side.cell.pins, after))
        moved = next(port for port in side.inputs if old[port] != new[port])
        delays = {}
        for port, function in side.outputs.items():
            if function(old) == function(new):
                continue
            rising = function(new) == 1
            values = data[f"v({side.net(port)})"]
            crossing = last_crossing(times, values, THRESHOLD * vdd, rising, start, stop)
            final = levels.sample(times, values, stop)
            if crossing is None or (final > THRESHOLD * vdd) != rising:
                raise PeersError(
                    f"{source}: {moved} {'rises' if new[moved] else 'falls'} at {edge:g} ns from {before} and should "
                    f"move {port} of {side.name} to {function(new)}, but {port} does not cross {THRESHOLD:.0%} of VDD "
                    f"and stay there by {stop * 1e9:g} ns"
                )
            delays[port] = crossing - (edge + levels.RAMP * THRESHOLD) * 1e-9
        found.append((old, new, delays))
    return found


def measure(side, data, source="data"):
    """Worst delay over the edges that move an output (s), energy per input edge (J), mean current at step ends (A)
    and each step's delays and energy."""
    _, edges = schedule(side.cell)
    times = data["time"]
    end = (edges[-1] + STEP) * 1e-9
    if times[-1] + levels.TIME_TOLERANCE < end:
        raise PeersError(
            f"{source}: the run ends at {times[-1] * 1e9:g} ns, before the last step of {side.name} at {end * 1e9:g} ns"
        )
    vdd = levels.sample(times, data[f"v({side.supply})"], START * 1e-9)
    if vdd <= 0:
        raise PeersError(f"{source}: supply of {side.name} reads {vdd:g} V")

    found = edge_delays(side, data, vdd, source)
    delays = [delay for _, _, moved in found for delay in moved.values()]
    if not delays:
        raise PeersError(f"{source}: no edge of the walk moves an output of {side.name}")

    current = data[f"i({side.source})"]
    drawn, _ = charge(times, current, edges[0] * 1e-9, end)
    if drawn >= 0:
        raise PeersError(f"{source}: {side.name} draws {-drawn:g} C from its supply over the walk")
    ends, steps = [], []
    for edge, (old, new, moved) in zip(edges, found):
        settled, span = charge(times, current, (edge + STEP - END_WINDOW) * 1e-9, (edge + STEP) * 1e-9)
        ends.append(-settled / span)
        step_charge, _ = charge(times, current, edge * 1e-9, (edge + STEP) * 1e-9)
        steps.append(Step(old, new, moved, -step_charge * vdd))
    return Measured(max(delays), -drawn * vdd / len(edges), sum(ends) / len(ends), tuple(steps))


def arc_figures(arc, measured, side):
    """(worst delay, s, of arc.output and of each of its alike outputs, mean energy, J) over the arc's steps."""
    timed = [step for step in measured.steps if arc.pin in step.moved and arc.output in step.delays]
    if not timed:
        raise PeersError(f"{side.name}: no edge of {arc.pin} moves {arc.output}")
    charged = [step for step in timed if not arc.alone or set(step.delays) == {arc.output}]
    if not charged:
        raise PeersError(f"{side.name}: no edge of {arc.pin} moves {arc.output} alone")
    worst = {output: max(step.delays[output] for step in timed) for output in timed[0].delays}
    return worst, sum(step.energy for step in charged) / len(charged)


def post(folder, pairs=PAIRS):
    folder = Path(folder)
    figures = {}
    for pair in pairs:
        measured = []
        for side in pair.sides:
            path = folder / data_file(side)
            data = levels.read_data(path, columns(side))
            measured.append(measure(side, data, source=str(path)))
        ours, theirs = measured
        figures[f"{pair.key}_delay_ps"] = ours.delay * 1e12
        figures[f"{pair.key}_peer_delay_ps"] = theirs.delay * 1e12
        figures[f"{pair.key}_delay_ratio"] = ours.delay / theirs.delay
        figures[f"{pair.key}_energy_fj"] = ours.energy * 1e15
        figures[f"{pair.key}_peer_energy_fj"] = theirs.energy * 1e15
        figures[f"{pair.key}_energy_ratio"] = ours.energy / theirs.energy
        figures[f"{pair.key}_end_current_na"] = ours.end_current * 1e9
        figures[f"{pair.key}_peer_end_current_na"] = theirs.end_current * 1e9
        for arc in pair.arcs:
            (our_delays, our_energy), (their_delays, their_energy) = (
                arc_figures(arc, found, side) for found, side in zip(measured, pair.sides))
            name = f"{pair.key}_{arc.name}"
            figures[f"{name}_delay_ps"] = our_delays[arc.output] * 1e12
            figures[f"{name}_peer_delay_ps"] = their_delays[arc.output] * 1e12
            figures[f"{name}_delay_ratio"] = our_delays[arc.output] / their_delays[arc.output]
            for output, like in pair.alike.items():
                if like == arc.output:
                    figures[f"{name}_{output.lower()}_delay_ps"] = our_delays[output] * 1e12
            figures[f"{name}_energy_fj"] = our_energy * 1e15
            figures[f"{name}_peer_energy_fj"] = their_energy * 1e15
            figures[f"{name}_energy_ratio"] = our_energy / their_energy
    return figures


def main(argv=None):
    return levels.command_line("eslice.peers", deck, post, DECK, argv)


if __name__ == "__main__":
    sys.exit(main())
