"""Carry delay, energy and settled sums of 8-bit adders beside eight chained fa_1."""

import sys
from bisect import bisect_left, bisect_right
from dataclasses import dataclass
from pathlib import Path

from eslice import add_vectors, levels, peers
from eslice.levels import LevelsError, sample
from eslice.peers import last_crossing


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



# the chain bench

DECK = Path("benches/chain.sp")
COMMAND = "python3 -m eslice.chain deck"
BITS = 8

PEER = "sky130_fd_sc_hd__fa_1"
PEER_PORTS = ("A", "B", "CIN", "VGND", "VNB", "VPB", "VPWR", "COUT", "SUM")
DATAPATH_PORTS = (
    *(f"A[{bit}]" for bit in range(BITS)), *(f"B[{bit}]" for bit in range(BITS)), "CI",
    *(f"S[{bit}]" for bit in range(BITS)), "CO", "VGND", "VPWR",
)
INPUTS = (*(f"a{bit}" for bit in range(BITS)), *(f"b{bit}" for bit in range(BITS)), "ci")
OUTPUTS = (*(f"s{bit}" for bit in range(BITS)), "co")

DRIVER = levels.DRIVER
LOAD = levels.LOAD
LOAD_SUPPLY = "vload"

# stimulus timing, ns; each step is read STEP after its edge, as the next edge starts
START = 1.0
STEP = 20.0

# Largest simulator step, ps, and each run's options. The carry is timed in a run of its own
# with the peers bench's step and tolerances: with ngspice's default reltol of 1e-3, 50 ps moved
# the datapath's worst carry by 6 % against 10 ps, while the peers bench's reltol 1e-4, trtol 1 and
# 250 ps kept every delay of both sides within 0.05 % of the 10 ps run at tt (doc/spec.md, The
# chain bench). The run
# over every step only reads settled levels and integrates the supplies, so it takes 1 ns steps at
# the default tolerances, with Gear's method: the trapezoidal rule rings from point to point at
# such steps, by up to 2.5 % of VDD on a settled output.
TIMED_MAX_STEP = peers.MAX_STEP
TIMED_OPTIONS = peers.OPTIONS
SETTLED_MAX_STEP = 1000
SETTLED_OPTIONS = "method=gear reltol=1e-3 trtol=7"

# settled outputs, % of VDD from their rail; delays at this share of VDD
RAIL_LIMIT = 2.0
THRESHOLD = 0.5

# the current still drawn at the end of an add is averaged over this window, ns
END_WINDOW = 1.0

TIMED_FILE = "chain_timed.txt"
STEPS_FILE = "chain_steps.txt"

# (A, B, CI) from the operating point on: every bit propagates while CI rises and falls, for
# both operand patterns
TIMED = (
    (0xFF, 0x00, 0),
    (0xFF, 0x00, 1),
    (0xFF, 0x00, 0),
    (0x00, 0xFF, 0),
    (0x00, 0xFF, 1),
    (0x00, 0xFF, 0),
)

# then bit 0 kills and generates while bits 1 to 7 propagate, and holds through CI edges
DIRECTED = TIMED + (
    (0x00, 0xFE, 0),
    (0x00, 0xFE, 1),
    (0x01, 0xFF, 1),
    (0x01, 0xFF, 0),
    (0x01, 0xFF, 1),
    (0x00, 0xFE, 1),
    (0x00, 0xFE, 0),
    (0xFF, 0x01, 0),
    (0xFE, 0x00, 0),
    (0xFF, 0x01, 0),
)


@dataclass(frozen=True)
class Side:
    """One 8-bit adder with its input buffers, on a supply of its own."""

    label: str
    cell: str

    @property
    def supply(self):
        return f"{self.label}_vdd"

    @property
    def source(self):
        return f"V{self.supply}"

    def net(self, pin):
        return f"{self.label}_{pin}"

    def instances(self):
        if self.cell == PEER:
            lines = []
            for bit in range(BITS):
                nets = {
                    "A": self.net(f"a{bit}"), "B": self.net(f"b{bit}"),
                    "CIN": self.net("ci") if bit == 0 else self.net(f"c{bit}"),
                    "COUT": self.net("co") if bit == BITS - 1 else self.net(f"c{bit + 1}"),
                    "SUM": self.net(f"s{bit}"),
                    "VGND": "0", "VNB": "0", "VPB": self.supply, "VPWR": self.supply,
                }
                lines.append(f"X{self.label}{bit} {' '.join(nets[port] for port in PEER_PORTS)} {PEER}")
            return lines
        nets = {"CI": self.net("ci"), "CO": self.net("co"), "VGND": "0", "VPWR": self.supply}
        for bit in range(BITS):
            nets.update({f"A[{bit}]": self.net(f"a{bit}"), f"B[{bit}]": self.net(f"b{bit}"),
                         f"S[{bit}]": self.net(f"s{bit}")})
        return [f"X{self.label} {' '.join(nets[port] for port in DATAPATH_PORTS)} {self.cell}"]


RIPPLE = Side("ripple", "es_dp8_ripple")
FA = Side("fa", PEER)
DATAPATHS = (RIPPLE,)


def sides(datapaths=DATAPATHS):
    return (*datapaths, FA)


# steps

def schedule(adds):
    """Every step (A, B, CI), the directed ones first, and the edge of each step after the first, ns."""
    steps = list(DIRECTED) + list(adds)
    edges = [START + STEP * index for index in range(len(steps) - 1)]
    return steps, edges


def expected(a, b, ci):
    total = a + b + ci
    values = {f"s{bit}": (total >> bit) & 1 for bit in range(BITS)}
    values["co"] = (total >> BITS) & 1
    return values


def input_values(a, b, ci):
    values = {f"a{bit}": (a >> bit) & 1 for bit in range(BITS)}
    values.update({f"b{bit}": (b >> bit) & 1 for bit in range(BITS)})
    values["ci"] = ci
    return values


def timed_steps(steps=TIMED):
    """(step, CI rises) of the steps that move CI alone while every bit propagates."""
    found = []
    for index in range(1, len(steps)):
        (a, b, ci), before = steps[index], steps[index - 1]
        if (a, b) == before[:2] and ci != before[2] and a ^ b == (1 << BITS) - 1:
            found.append((index, ci == 1))
    return found


def stop_times(adds):
    """Ends of the timed run and of the run over every step, ns."""
    _, edges = schedule(adds)
    return edges[len(TIMED) - 1] + 0.5, edges[-1] + STEP + 0.5


# deck

def time_text(time):
    return f"{time:.3f}".rstrip("0").rstrip(".")


def source_lines(name, node, values, edges):
    """An ideal source through the values, with a ramp at each edge where the value changes."""
    points = [(0.0, values[0])]
    for previous, value, edge in zip(values, values[1:], edges):
        if value != previous:
            points += [(edge, previous), (edge + levels.RAMP, value)]
    pairs = [f"{time_text(time)}n {'{vdd}' if value else '0'}" for time, value in points]
    lines = [f"{name} {node} 0 pwl({' '.join(pairs[:8])}"]
    lines += [f"+ {' '.join(pairs[index:index + 8])}" for index in range(8, len(pairs), 8)]
    lines[-1] += ")"
    return lines


def side_lines(side):
    lines = [f"* {side.cell}" + (" chained COUT to CIN" if side.cell == PEER else ""),
             f"{side.source} {side.supply} 0 {{vdd}}"]
    for pin in INPUTS:
        net = side.net(pin)
        lines.append(f"X{net}_buf {pin}_drive 0 0 {side.supply} {side.supply} {net} {DRIVER}")
    lines += side.instances()
    for pin in OUTPUTS:
        net = side.net(pin)
        lines.append(f"X{net}_load {net} 0 0 {LOAD_SUPPLY} {LOAD_SUPPLY} {net}_load {LOAD}")
    return lines


def columns(side, currents=False):
    names = [f"v({side.supply})"] + [f"v({side.net(pin)})" for pin in (*INPUTS, *OUTPUTS)]
    return names + ([f"i({side.source})"] if currents else [])


def deck(adds=None, datapaths=DATAPATHS):
    adds = add_vectors.read() if adds is None else adds
    steps, edges = schedule(adds)
    timed_stop, stop = stop_times(adds)
    lines = [
        f"* {', '.join(side.cell for side in datapaths)} beside eight chained {PEER}, generated by {COMMAND}",
        "",
        f"V{LOAD_SUPPLY} {LOAD_SUPPLY} 0 {{vdd}}",
        "",
        "* inputs, shared by every side",
    ]
    for pin in INPUTS:
        values = [input_values(*step)[pin] for step in steps]
        lines += source_lines(f"V{pin}_drive", f"{pin}_drive", values, edges)
    lines.append("")
    for side in sides(datapaths):
        lines += side_lines(side)
        lines.append("")
    timed = [name for side in sides(datapaths) for name in columns(side)]
    settled = [name for side in sides(datapaths) for name in columns(side, currents=True)]
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=15",
        f"option {TIMED_OPTIONS}",
        f"tran 10p {time_text(timed_stop)}n 0 {TIMED_MAX_STEP}p",
        f"wrdata {TIMED_FILE} {' '.join(timed)}",
        f"option {SETTLED_OPTIONS}",
        f"tran 10p {time_text(stop)}n 0 {SETTLED_MAX_STEP}p",
        f"wrdata {STEPS_FILE} {' '.join(settled)}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# post-processing

def supply_level(side, data, source):
    vdd = sample(data["time"], data[f"v({side.supply})"], data["time"][0])
    if vdd <= 0:
        raise LevelsError(f"{source}: supply of {side.cell} reads {vdd:g} V")
    return vdd


def check_span(data, stop, source):
    if data["time"][-1] + levels.TIME_TOLERANCE < stop * 1e-9:
        raise LevelsError(f"{source}: the run ends at {data['time'][-1] * 1e9:g} ns, before {stop:g} ns")


def check_inputs(side, data, step, at, vdd, source):
    values = input_values(*step)
    for pin in INPUTS:
        level = sample(data["time"], data[f"v({side.net(pin)})"], at)
        if abs(level - values[pin] * vdd) > levels.INPUT_TOLERANCE * vdd:
            raise LevelsError(
                f"{source}: input {pin} of {side.cell} reads {level:.3f} V at {at * 1e9:g} ns where the step "
                f"has {values[pin]}; the deck does not match the vectors, rerun {COMMAND}"
            )


def rail_distances(side, data, steps, edges, indices, vdd, source):
    """{step: worst distance of an S bit or CO from the rail it should be on, % of VDD}, read STEP after the edge."""
    worst = {}
    for index in indices:
        at = (edges[index - 1] + STEP) * 1e-9
        check_inputs(side, data, steps[index], at, vdd, source)
        values = expected(*steps[index])
        worst[index] = max(
            levels.rail_distance_pct(sample(data["time"], data[f"v({side.net(pin)})"], at), values[pin], vdd)
            for pin in OUTPUTS
        )
    return worst


def carry_delays(side, data, steps, edges, vdd, source):
    """{CI rises: worst delay, s} from the CI ramp at half VDD to the last crossing of any S bit or CO."""
    times = data["time"]
    worst = {}
    for index, rising in timed_steps(steps):
        edge = edges[index - 1]
        start, stop = edge * 1e-9, (edge + STEP) * 1e-9
        check_inputs(side, data, steps[index], stop, vdd, source)
        old, new = expected(*steps[index - 1]), expected(*steps[index])
        for pin in OUTPUTS:
            values = data[f"v({side.net(pin)})"]
            up = new[pin] == 1
            crossing = last_crossing(times, values, THRESHOLD * vdd, up, start, stop)
            final = sample(times, values, stop)
            if old[pin] == new[pin] or crossing is None or (final > THRESHOLD * vdd) != up:
                raise LevelsError(
                    f"{source}: CI {'rises' if rising else 'falls'} at {edge:g} ns and should move {pin} of "
                    f"{side.cell} to {new[pin]}, but {pin} does not cross {THRESHOLD:.0%} of VDD and stay there "
                    f"by {stop * 1e9:g} ns"
                )
            delay = crossing - (edge + levels.RAMP * THRESHOLD) * 1e-9
            worst[rising] = max(worst.get(rising, delay), delay)
    return worst


def add_energy(side, data, edges, first, vdd, source):
    """(energy per add, J, mean current over the end of each add, A) drawn from the side's supply."""
    current = data[f"i({side.source})"]
    start, stop = edges[first - 1] * 1e-9, (edges[-1] + STEP) * 1e-9
    delivered = charge(data["time"], current, start, stop)
    if delivered <= 0:
        raise LevelsError(f"{source}: {side.cell} gives {-delivered:g} C back to its supply over the adds")
    ends = [
        charge(data["time"], current, (edge + STEP - END_WINDOW) * 1e-9, (edge + STEP) * 1e-9) / (END_WINDOW * 1e-9)
        for edge in edges[first - 1:]
    ]
    return delivered * vdd / len(ends), sum(ends) / len(ends)


def measure(side, timed, settled, adds, sources):
    """The side's figures from the timed run and the run over every step."""
    timed_source, settled_source = sources
    steps, edges = schedule(adds)
    timed_stop, stop = stop_times(adds)
    check_span(timed, timed_stop - 0.5, timed_source)
    check_span(settled, stop - 0.5, settled_source)

    vdd = supply_level(side, timed, timed_source)
    rise_fall = carry_delays(side, timed, TIMED, edges, vdd, timed_source)

    vdd = supply_level(side, settled, settled_source)
    first = len(DIRECTED)
    directed = rail_distances(side, settled, steps, edges, range(1, first), vdd, settled_source)
    added = rail_distances(side, settled, steps, edges, range(first, len(steps)), vdd, settled_source)
    energy, end_current = add_energy(side, settled, edges, first, vdd, settled_source)
    return {
        "rail_pct": max(directed.values()),
        "rise_delay": rise_fall[True],
        "fall_delay": rise_fall[False],
        "energy": energy,
        "end_current": end_current,
        "add_failures": sum(1 for distance in added.values() if distance > RAIL_LIMIT),
    }


def post(folder, adds=None, datapaths=DATAPATHS):
    folder = Path(folder)
    adds = add_vectors.read() if adds is None else adds
    every = sides(datapaths)
    timed = levels.read_data(folder / TIMED_FILE, [name for side in every for name in columns(side)])
    settled = levels.read_data(folder / STEPS_FILE, [name for side in every for name in columns(side, True)])
    sources = (str(folder / TIMED_FILE), str(folder / STEPS_FILE))
    measured = {side.label: measure(side, timed, settled, adds, sources) for side in every}

    peer = measured[FA.label]
    peer_delay = max(peer["rise_delay"], peer["fall_delay"])
    figures = {}
    for side in every:
        found, name = measured[side.label], side.label
        delay = max(found["rise_delay"], found["fall_delay"])
        figures[f"{name}_ok"] = int(found["rail_pct"] <= RAIL_LIMIT)
        figures[f"{name}_rail_pct"] = found["rail_pct"]
        figures[f"{name}_rise_delay_ps"] = found["rise_delay"] * 1e12
        figures[f"{name}_fall_delay_ps"] = found["fall_delay"] * 1e12
        figures[f"{name}_delay_ps"] = delay * 1e12
        if side is not FA:
            figures[f"{name}_delay_ratio"] = delay / peer_delay
        figures[f"{name}_energy_fj"] = found["energy"] * 1e15
        if side is not FA:
            figures[f"{name}_energy_ratio"] = found["energy"] / peer["energy"]
        figures[f"{name}_end_current_na"] = found["end_current"] * 1e9
        figures[f"{name}_add_failures"] = found["add_failures"]
    return figures


def main(argv=None):
    return levels.command_line("eslice.chain", deck, post, DECK, argv)


if __name__ == "__main__":
    sys.exit(main())
