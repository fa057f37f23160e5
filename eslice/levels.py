"""Settled output levels of the library cells over every ordered pair of input vectors."""

import argparse
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

from eslice import library

DECK = Path("benches/levels.sp")
COMMAND = "python3 -m eslice.levels deck"

# stimulus timing, ns
START = 1.0
STEP = 6.0
READ = 5.0
RAMP = 0.05

SUPPLY = "vdd"
DRIVER = "sky130_fd_sc_hd__buf_1"
LOAD = "sky130_fd_sc_hd__inv_1"

# time resolution of the data files, s
TIME_TOLERANCE = 1e-15

# an input must sit this close to a rail, as a share of VDD, for a reading to count
INPUT_TOLERANCE = 0.1


class LevelsError(Exception):
    pass


@dataclass(frozen=True)
class Figure:
    name: str
    kind: str
    outputs: tuple
    when: dict = field(default_factory=dict)
    threshold: float = 0.5     # errors: share of VDD that separates a 0 from a 1


@dataclass(frozen=True)
class Cell:
    """A cell of eslice.library with the expected value of each output and its figures."""

    key: str
    name: str
    outputs: dict
    figures: tuple
    like: str = ""      # a study circuit takes its ports from this library cell

    def __post_init__(self):
        if self.definition not in library.CELLS:
            raise LevelsError(f"{self.definition}: not a cell of eslice.library")
        if set(self.outputs) != set(library.CELLS[self.definition].outputs):
            raise LevelsError(f"{self.name}: outputs {sorted(self.outputs)} differ from eslice.library's")

    @property
    def definition(self):
        return self.like or self.name

    @property
    def ports(self):
        return library.ports(self.definition)

    @property
    def inputs(self):
        return library.CELLS[self.definition].inputs

    @property
    def pins(self):
        """Every driven pin: the inputs with their complements."""
        return library.pins(self.definition)

    @property
    def complements(self):
        return library.CELLS[self.definition].complements

    def net(self, port):
        if port == "VPWR" or port == "VPB":
            return SUPPLY
        if port == "VGND" or port == "VNB":
            return "0"
        return f"{self.key}_{port.lower()}"


def xor2(v):
    return v["A"] ^ v["B"]


def and2(v):
    return v["A"] & v["B"]


def muxg2(v):
    return 1 - (v["A1"] if v["S"] else v["A0"])


def full_sum(v):
    return v["A"] ^ v["B"] ^ v["CI"]


def full_carry(v):
    return (v["A"] & v["B"]) | (v["CI"] & (v["A"] ^ v["B"]))


def carry_complement(v):
    return 1 - full_carry(v)


CELLS = (
    Cell(
        key="xor2m",
        name="es_xor2m_1",
        outputs={"X": xor2},
        figures=(
            Figure("xor2m_rail_pct", "rail", ("X",)),
            Figure("xor2m_low00_pct", "rail", ("X",), {"A": 0, "B": 0}),
        ),
    ),
    Cell(
        key="and2m",
        name="es_and2m_1",
        outputs={"X": and2},
        figures=(Figure("and2m_rail_pct", "rail", ("X",)),),
    ),
    Cell(
        key="muxg2",
        name="es_muxg2_1",
        outputs={"Y": muxg2},
        figures=(Figure("muxg2_rail_pct", "rail", ("Y",)),),
    ),
    Cell(
        key="fah10r",
        name="es_fah10r_1",
        outputs={"CO": full_carry, "S": full_sum},
        figures=(Figure("fah10r_rail_pct", "rail", ("CO", "S")),),
    ),
    Cell(
        key="fatg",
        name="es_fatg_1",
        outputs={"CO": full_carry, "S": full_sum},
        figures=(Figure("fatg_rail_pct", "rail", ("CO", "S")),),
    ),
    Cell(
        key="slice_ripple",
        name="es_slice_ripple_1",
        outputs={"CO": full_carry, "CON": carry_complement, "S": full_sum},
        figures=(Figure("slice_ripple_rail_pct", "rail", ("CO", "CON", "S")),),
    ),
)


# vector sequences

def vectors(count):
    """Every input vector of `count` inputs, first input as the top bit."""
    return [tuple((index >> (count - 1 - bit)) & 1 for bit in range(count)) for index in range(2 ** count)]


def eulerian_walk(count, allowed=None):
    """A closed walk from the all-zero vector that takes every ordered pair of distinct vectors once.

    allowed(source, target) narrows the pairs to a graph that must still have such a walk, such as
    the single-input edges of the input cube.
    """
    nodes = vectors(count)
    unused = {
        node: [other for other in reversed(nodes) if other != node and (allowed is None or allowed(node, other))]
        for node in nodes
    }
    stack = [nodes[0]]
    walk = []
    while stack:
        node = stack[-1]
        if unused[node]:
            stack.append(unused[node].pop())
        else:
            walk.append(stack.pop())
    walk.reverse()
    return walk


def legal_walk(cell, allowed=None):
    """eulerian_walk over the cell's inputs, each vector over cell.pins with every complement opposite its input."""
    # slices imports this module
    from eslice import slices

    derived = {pin: (lambda values, opposed=opposed: 1 - values[opposed]) for pin, opposed in cell.complements.items()}
    form = slices.Slice(cell.inputs, {}, derived)
    return [tuple(values[pin] for pin in cell.pins) for values in slices.legal_walk(form, allowed)]


def schedule(cell):
    """Edge times of the walk's steps, ns: the walk starts settled at walk[0] and steps k >= 1 at edges[k - 1]."""
    walk = legal_walk(cell)
    edges = [START + STEP * index for index in range(len(walk) - 1)]
    return walk, edges


def read_times(cell):
    _, edges = schedule(cell)
    return [edge + READ for edge in edges]


# deck

def pwl(values, edges):
    points = [(0.0, values[0])]
    for previous, value, edge in zip(values, values[1:], edges):
        if value != previous:
            points.append((edge, previous))
            points.append((edge + RAMP, value))
    text = " ".join(f"{time:g}n {'{vdd}' if value else '0'}" for time, value in points)
    return f"pwl({text})"


def cell_lines(cell):
    walk, edges = schedule(cell)
    lines = [f"* {cell.name}"]
    for position, port in enumerate(cell.pins):
        net = cell.net(port)
        values = [vector[position] for vector in walk]
        lines.append(f"V{net} {net}_drive 0 {pwl(values, edges)}")
        lines.append(f"X{net}_buf {net}_drive 0 0 {SUPPLY} {SUPPLY} {net} {DRIVER}")
    nets = " ".join(cell.net(port) for port in cell.ports)
    lines.append(f"X{cell.key} {nets} {cell.name}")
    for port in cell.outputs:
        net = cell.net(port)
        lines.append(f"X{net}_load {net} 0 0 {SUPPLY} {SUPPLY} {net}_load {LOAD}")
    return lines


def data_file(cell):
    return f"levels_{cell.key}.txt"


def columns(cell):
    return [f"v({SUPPLY})"] + [f"v({cell.net(port)})" for port in (*cell.pins, *cell.outputs)]


def control(stop_ns, max_step_ps, files, options=""):
    """The deck's control block: one transient, then each (file, columns) written with wrdata.

    options are simulator options for the transient, as ngspice's option command takes them.
    """
    lines = [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        # 15 digits keep the time column rising through the short steps at breakpoints
        "option numdgt=15",
        *([f"option {options}"] if options else []),
        f"tran 10p {stop_ns:g}n 0 {max_step_ps:g}p",
    ]
    lines += [f"wrdata {name} {' '.join(names)}" for name, names in files]
    return lines + [".endc", ".end", ""]


def deck(cells=CELLS, what="levels", command=COMMAND):
    stop = max(read_times(cell)[-1] for cell in cells) + 0.5
    lines = [
        f"* {what} of {', '.join(cell.name for cell in cells)}, generated by {command}",
        "",
        f"V{SUPPLY} {SUPPLY} 0 {{vdd}}",
        "",
    ]
    for cell in cells:
        lines += cell_lines(cell)
        lines.append("")
    lines += control(stop, 50, [(data_file(cell), columns(cell)) for cell in cells])
    return "\n".join(lines)


# post-processing

def read_data(path, wanted):
    """Columns `wanted` of an ngspice wrdata file, with its time column, as lists of floats."""
    path = Path(path)
    if not path.is_file():
        raise LevelsError(f"{path}: no such file; the deck did not write it")
    lines = path.read_text().splitlines()
    if not lines:
        raise LevelsError(f"{path}: empty file")
    header = lines[0].split()
    missing = [name for name in ["time", *wanted] if name not in header]
    if missing:
        raise LevelsError(f"{path}: no column {', '.join(missing)} in the header line")
    data = {name: [] for name in header}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise LevelsError(f"{path}:{number}: {len(fields)} fields where the header has {len(header)}")
        try:
            values = [float(text) for text in fields]
        except ValueError:
            raise LevelsError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        for name, value in zip(header, values):
            data[name].append(value)
    if not data["time"]:
        raise LevelsError(f"{path}: no data rows")
    if any(later <= earlier for earlier, later in zip(data["time"], data["time"][1:])):
        raise LevelsError(f"{path}: time does not rise from row to row")
    return data


def sample(times, values, at):
    """Linear interpolation of values(times) at `at`; `at` must lie inside the data."""
    low, high = 0, len(times) - 1
    if not times[0] - TIME_TOLERANCE <= at <= times[-1] + TIME_TOLERANCE:
        raise LevelsError(f"reading at {at * 1e9:g} ns lies outside the data, {times[0] * 1e9:g} to {times[-1] * 1e9:g} ns")
    at = min(max(at, times[0]), times[-1])
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= at:
            low = middle
        else:
            high = middle
    if times[high] == times[low]:
        return values[low]
    share = (at - times[low]) / (times[high] - times[low])
    return values[low] + share * (values[high] - values[low])


def readings(cell, data, source="data"):
    """One record per step of the walk: input vector, expected outputs, VDD and output levels."""
    walk, _ = schedule(cell)
    times = data["time"]
    wanted = [time * 1e-9 for time in read_times(cell)]
    inside = sum(1 for at in wanted if at <= times[-1] + TIME_TOLERANCE)
    if inside != len(wanted):
        raise LevelsError(
            f"{source}: holds {inside} of {len(wanted)} readings of {cell.name}; the run ends at {times[-1] * 1e9:g} ns"
        )
    records = []
    for vector, at in zip(walk[1:], wanted):
        vdd = sample(times, data[f"v({SUPPLY})"], at)
        if vdd <= 0:
            raise LevelsError(f"{source}: supply reads {vdd:g} V at {at * 1e9:g} ns")
        inputs = dict(zip(cell.pins, vector))
        for port, value in inputs.items():
            level = sample(times, data[f"v({cell.net(port)})"], at)
            if abs(level - value * vdd) > INPUT_TOLERANCE * vdd:
                raise LevelsError(
                    f"{source}: input {port} of {cell.name} reads {level:.3f} V at {at * 1e9:g} ns where the walk "
                    f"has {value}; the deck does not match this table, regenerate the bench deck"
                )
        levels = {port: sample(times, data[f"v({cell.net(port)})"], at) for port in cell.outputs}
        expected = {port: function(inputs) for port, function in cell.outputs.items()}
        records.append({"inputs": inputs, "expected": expected, "vdd": vdd, "levels": levels})
    return records


def rail_distance_pct(level, expected, vdd):
    """Distance of a level from the rail it should sit on, % of VDD."""
    return 100 * abs(level - expected * vdd) / vdd


def wrong_side(record, port, threshold):
    """A 1 must read above threshold * VDD and a 0 below it."""
    level = record["levels"][port]
    limit = threshold * record["vdd"]
    return not (level > limit if record["expected"][port] else level < limit)


def figure_value(figure, records):
    chosen = [
        record for record in records
        if all(record["inputs"][port] == value for port, value in figure.when.items())
    ]
    if not chosen:
        raise LevelsError(f"{figure.name}: no reading with {figure.when}")
    if figure.kind == "rail":
        return max(
            rail_distance_pct(record["levels"][port], record["expected"][port], record["vdd"])
            for record in chosen for port in figure.outputs
        )
    if figure.kind == "high":
        highs = [
            100 * record["levels"][port] / record["vdd"]
            for record in chosen for port in figure.outputs if record["expected"][port]
        ]
        if not highs:
            raise LevelsError(f"{figure.name}: no reading where an output should be high")
        return min(highs)
    if figure.kind == "low":
        lows = [
            100 * record["levels"][port] / record["vdd"]
            for record in chosen for port in figure.outputs if not record["expected"][port]
        ]
        if not lows:
            raise LevelsError(f"{figure.name}: no reading where an output should be low")
        return max(lows)
    if figure.kind == "errors":
        return sum(1 for record in chosen if any(wrong_side(record, port, figure.threshold) for port in figure.outputs))
    raise LevelsError(f"{figure.name}: unknown kind {figure.kind!r}")


def post(folder, cells=CELLS):
    folder = Path(folder)
    figures = {}
    for cell in cells:
        path = folder / data_file(cell)
        data = read_data(path, columns(cell))
        records = readings(cell, data, source=str(path))
        for figure in cell.figures:
            figures[figure.name] = figure_value(figure, records)
    return figures


def command_line(prog, write_deck, read_figures, default_deck, argv=None):
    """`deck [PATH]` writes the bench deck, `post [FOLDER]` prints the figures of a run."""
    parser = argparse.ArgumentParser(prog=f"python3 -m {prog}")
    actions = parser.add_subparsers(dest="action", required=True)
    write = actions.add_parser("deck", help="write the signoff deck")
    write.add_argument("path", nargs="?", default=str(default_deck))
    read = actions.add_parser("post", help="print the figures of a run")
    read.add_argument("folder", nargs="?", help="run folder (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    name = prog.rsplit(".", 1)[-1]

    if arguments.action == "deck":
        Path(arguments.path).write_text(write_deck())
        return 0

    folder = arguments.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{name} post: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = read_figures(folder)
    except LevelsError as error:
        print(f"{name} post: {error}", file=sys.stderr)
        return 1
    for figure, value in figures.items():
        print(f"{figure} = {value:.4f}" if isinstance(value, float) else f"{figure} = {value}")
    return 0


def main(argv=None):
    return command_line("eslice.levels", deck, post, DECK, argv)


if __name__ == "__main__":
    sys.exit(main())
