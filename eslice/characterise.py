"""Liberty figures of the library's cells from ngspice runs on their extracted netlists."""

import argparse
import csv
import itertools
import multiprocessing
import os
import re
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from eslice import liberty, library, peers
from eslice.library import (DELAY_THRESHOLD, SLEW_LOWER, SLEW_UPPER, input_states, moved, senses, side_states, switching,
                            when)

COMMAND = "python3 -m eslice.characterise"
LIMITS = Path("signoff/eslice.limits.toml")
NETLISTS = Path("build/extracted")
RUNS = Path("build/characterise")
OUT = Path("build/lib")
KIT = "sky130_fd_sc_hd"
INDEX_CELL = "sky130_fd_sc_hd__xor2_1"

# Every input edge is a straight ramp, and its 20% to 80% time is the table's slew, so the whole
# ramp lasts slew / 0.6.
RAMP_PER_SLEW = 1 / (SLEW_UPPER - SLEW_LOWER)

# stimulus timing, s: the first ramp starts this long after the operating point, and the two
# input edges lie one window apart
LEAD = 0.5e-9
WINDOW = 40e-9

# A window closes this long before the next ramp starts, so that its standing current is read
# clear of the breakpoint.
GUARD = 0.2e-9

# The charge and energy of an edge are counted from the start of its input ramp until this long
# after the ramp has ended and every output that moves has passed its far slew threshold, less
# the current that the final state draws at its operating point. es_muxg2_1 and es_fah10r_1 leave
# weak nodes that creep for tens of ns after that and keep an inverter partly on. That current
# decays like a leakage of the new state, and the energy it draws after the window is left out.
ENERGY_AFTER = 1e-9

# Every output must settle within this share of VDD of its rail before the next edge.
SETTLED = 0.02

# Largest simulator step, s. The step is set by the truncation error near the edges. Against runs
# with 5 ps steps, reltol 1e-4 and trtol 0.1, these settings gave delays and slews within 0.15 %
# and energies within 0.13 % on es_fah10r_1 at tt, delays within 0.8 % and slews within 0.2 % on
# es_xor2m_1, es_and2m_1 and es_muxg2_1 at tt, and delays within 1.1 % and slews within 0.2 % on
# es_xor2m_1 and es_and2m_1 at ss, no entry further than 3.6 ps (doc/characterisation.md, Sessions).
MAX_STEP = 1e-9

# Pin capacitance is the charge over swing in the side state that draws the most, at the lightest
# load and at the input slew nearest this one, s.
CAPACITANCE_SLEW = 50e-12

# An input that drives diffusion carries part of the output's load, so its charge over swing grows
# with the load. An output's max_capacitance is the largest table load at which no input's charge
# over swing exceeds this many times its Liberty capacitance, so a driver sized from Liberty never
# sees more than twice the load it was sized for.
LOADED_CAPACITANCE_FACTOR = 2.0

SIMULATOR_OPTIONS = "klu method=gear reltol=3e-4 abstol=1e-12 chgtol=1e-16 trtol=0.1"


class CharacteriseError(Exception):
    pass


# corners

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"

    @property
    def label(self):
        """The kit's name for the corner, as in sky130_fd_sc_hd__tt_025C_1v80.lib."""
        temperature = f"n{-round(self.temp):02d}" if self.temp < 0 else f"{round(self.temp):03d}"
        volts = f"{self.vdd:.2f}".replace(".", "v")
        return f"{self.process}_{temperature}C_{volts}"

    @property
    def library_name(self):
        return f"eslice__{self.label}"


def corners(path=LIMITS):
    entries = tomllib.loads(Path(path).read_text()).get("corner", [])
    if not entries:
        raise CharacteriseError(f"{path}: no [[corner]]")
    return [
        Corner(entry["name"], entry.get("process", entry["name"]), float(entry["vdd"]), float(entry["temp"]),
               entry.get("res", "typ"), entry.get("cap", "typ"))
        for entry in entries
    ]


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, "sky130A").is_dir():
        raise CharacteriseError("PDK_ROOT does not hold sky130A")
    return Path(root)


def kit_liberty(corner):
    path = pdk_root() / f"sky130A/libs.ref/{KIT}/lib/{KIT}__{corner.label}.lib"
    if not path.is_file():
        raise CharacteriseError(f"{path}: no kit Liberty for corner {corner.name}")
    return path


def model_lines(corner):
    """The kit's combined models for the corner, as signoff includes them, with the passive corner swapped in."""
    library_file = pdk_root() / "sky130A/libs.tech/combined/sky130.lib.spice"
    text = "\n".join(_section(library_file, corner.process))
    if corner.res != "typ" or corner.cap != "typ":
        if "res_nom" not in text:
            raise CharacteriseError(f"section {corner.process} of {library_file} names no passive corner")
        text = text.replace("res_nom", f"res_{corner.res}").replace("cap_nom", f"cap_{corner.cap}")
        text = text.replace("res_typical__cap_typical", f"res_{corner.res}__cap_{corner.cap}")
    return text.split("\n")


def _section(path, name):
    match = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", path.read_text(), re.S | re.M)
    if not match:
        raise CharacteriseError(f"{path}: no section {name}")
    for line in match[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from _section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


# table indices

def kit_indices(path, wanted):
    """{(kit cell, pin): (slews, loads)} in s and F, from the first timing table of each pin."""
    from liberty.parser import parse_liberty

    library_group = parse_liberty(Path(path).read_text())
    found = {}
    for cell in library_group.get_groups("cell"):
        name = str(cell.args[0]).strip('"')
        for pin in cell.get_groups("pin") if name in {cell for cell, _ in wanted} else ():
            pin_name = str(pin.args[0]).strip('"')
            if (name, pin_name) not in wanted:
                continue
            tables = [table for timing in pin.get_groups("timing") for table in timing.get_groups("cell_rise")]
            if not tables:
                raise CharacteriseError(f"{path}: {name} pin {pin_name} has no cell_rise table")
            slews = np.array(tables[0].get_array("index_1")[0], float) * 1e-9
            loads = np.array(tables[0].get_array("index_2")[0], float) * 1e-12
            found[name, pin_name] = (slews, loads)
    if missing := set(wanted) - set(found):
        raise CharacteriseError(f"{path}: no tables for {', '.join(f'{cell} {pin}' for cell, pin in sorted(missing))}")
    return found


def peer_pins():
    """{(our cell, our output): (kit cell, kit pin)} from the peers bench's pairs.

    An output that the peer lacks (CON of the slice) takes the pin of the output it is like.
    """
    found = {}
    for pair in peers.PAIRS:
        ours = {mine: theirs for theirs, mine in pair.peer_pins.items()}
        for output in library.CELLS[pair.cell.name].outputs:
            found[pair.cell.name, output] = (pair.peer, ours[pair.alike.get(output, output)])
    return found


def indices(corner, cells):
    """{cell: {output: (slews, loads)}}: the slews of the kit's xor2_1 and, for each output, the loads of its kit peer's pin."""
    peer = peer_pins()
    wanted = {peer[cell, output] for cell in cells for output in library.CELLS[cell].outputs}
    kit = kit_indices(kit_liberty(corner), wanted | {(INDEX_CELL, "X")})
    slews = kit[INDEX_CELL, "X"][0]
    found = {}
    for cell in cells:
        found[cell] = {output: (slews, kit[peer[cell, output]][1]) for output in library.CELLS[cell].outputs}
    return found


# measurements

def crossings(times, values, level, rising):
    """Times at which values cross level in the given direction, by linear interpolation."""
    over = (np.asarray(values, float) - level) * (1 if rising else -1)
    at = np.flatnonzero((over[:-1] < 0) & (over[1:] >= 0))
    times = np.asarray(times, float)
    return times[at] + (times[at + 1] - times[at]) * over[at] / (over[at] - over[at + 1])


def edge_timing(times, values, reference, low, high, rising, what="edge"):
    """(delay from reference, slew) of an output edge between the levels low and high.

    The edge is timed at the last crossing of each threshold, so a glitch before the edge does not
    count. The output must end past the far slew threshold, or the edge is not complete.
    """
    if not high > low:
        raise CharacteriseError(f"{what}: levels {low:.4g} V and {high:.4g} V leave no swing")
    swing = high - low
    marks = {}
    for name, share in (("delay", DELAY_THRESHOLD), ("lower", SLEW_LOWER), ("upper", SLEW_UPPER)):
        found = crossings(times, values, low + share * swing, rising)
        if not len(found):
            raise CharacteriseError(
                f"{what}: the output never {'rises' if rising else 'falls'} through {100 * share:g}% "
                f"({low + share * swing:.4g} V); it ends at {values[-1]:.4g} V")
        marks[name] = found[-1]
    far = low + (SLEW_UPPER if rising else SLEW_LOWER) * swing
    if (values[-1] < far) if rising else (values[-1] > far):
        raise CharacteriseError(f"{what}: the output ends at {values[-1]:.4g} V, short of {far:.4g} V")
    slew = (marks["upper"] - marks["lower"]) * (1 if rising else -1)
    if slew <= 0:
        raise CharacteriseError(f"{what}: the {100 * SLEW_LOWER:g}% and {100 * SLEW_UPPER:g}% crossings are out of order")
    return marks["delay"] - reference, slew


def settle_time(times, values, final, tolerance, what="output"):
    """When values enter the band final +- tolerance for good."""
    outside = np.flatnonzero(np.abs(np.asarray(values, float) - final) > tolerance)
    if not len(outside):
        return float(times[0])
    last = outside[-1]
    if last == len(values) - 1:
        raise CharacteriseError(f"{what}: ends at {values[-1]:.4g} V, not within {tolerance:.4g} V of {final:.4g} V")
    before, after = abs(values[last] - final) - tolerance, abs(values[last + 1] - final) - tolerance
    return float(times[last] + (times[last + 1] - times[last]) * before / (before - after))


def charge(times, current, start, end, rest):
    """Charge delivered between start and end, less the current `rest` that the final state draws at its operating point.

    The current at the window's close is not used as the baseline, because a node that still
    creeps then keeps an inverter partly on, and that current belongs to the edge.
    """
    times = np.asarray(times, float)
    current = np.asarray(current, float)
    if start < times[0] or end > times[-1] or end <= start:
        raise CharacteriseError(f"charge window {start:.4g} to {end:.4g} s lies outside the run, {times[0]:.4g} to {times[-1]:.4g} s")
    if not np.isfinite(rest):
        raise CharacteriseError("no operating-point current to take as the baseline")
    inside = (times > start) & (times < end)
    grid = np.concatenate([[start], times[inside], [end]])
    values = np.interp(grid, times, current) - rest
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(grid)))


def slowest(tables):
    """The elementwise largest of {side state: table}."""
    if not tables:
        raise CharacteriseError("no side state to choose from")
    stack = np.array(list(tables.values()), float)
    if not np.isfinite(stack).all():
        raise CharacteriseError("a table entry is missing")
    return stack.max(axis=0)


def load_share(energy, loads, vdd, most=1):
    """How much of C V^2 the supply gives the rising outputs, from the growth of its energy with the load.

    energy is (slews, loads). The share is 1 for each output that the supply charges through the
    cell and near 0 where an input charges the load through a pass device.
    """
    energy = np.asarray(energy, float)
    loads = np.asarray(loads, float)
    centred = loads - loads.mean()
    slopes = (energy - energy.mean(axis=1, keepdims=True)) @ centred / (centred @ centred)
    return float(np.clip(slopes.mean() / vdd ** 2, 0, most))


def state_power(sources):
    """Power that the sources {name: (volts, current into the + terminal)} give the cell."""
    return float(sum(-volts * current for volts, current in sources.values()))


def max_capacitance(loads, loaded, stated, factor=LOADED_CAPACITANCE_FACTOR, what="output"):
    """The largest load up to which every input's loaded capacitance stays within factor of its Liberty figure.

    loaded is {input: capacitance at each load}, stated {input: Liberty capacitance}. Between two
    table loads the capacitance is taken as linear in the load, so the limit is where it crosses.
    """
    loads = np.asarray(loads, float)
    limit = float(loads[-1])
    for pin, values in loaded.items():
        excess = np.asarray(values, float) - factor * stated[pin]
        if excess[0] > 0:
            raise CharacteriseError(f"{what}: the capacitance of {pin} exceeds {factor:g} times its Liberty figure at the lightest load")
        over = np.nonzero(excess > 0)[0]
        if len(over):
            high = int(over[0])
            share = -excess[high - 1] / (excess[high] - excess[high - 1])
            limit = min(limit, float(loads[high - 1] + share * (loads[high] - loads[high - 1])))
    return limit


def largest_below(table, loads, limit):
    """The largest entry of a (slews, loads) table at loads up to limit, read linearly between loads."""
    table, loads = np.asarray(table, float), np.asarray(loads, float)
    allowed = loads <= limit * (1 + 1e-9)
    at_limit = [np.interp(limit, loads, row) for row in table]
    return float(max(table[:, allowed].max(), max(at_limit)))


# ngspice raw files

def read_raw(path):
    """{vector: values} of an ngspice binary raw file holding one real plot."""
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"{path}: no such file; ngspice did not write it")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise CharacteriseError(f"{path}: no binary section")
    header = data[:marker].decode(errors="replace").splitlines()
    fields = {}
    names = []
    listing = False
    for line in header:
        if listing:
            words = line.split()
            if len(words) < 3 or not words[0].isdigit() or int(words[0]) != len(names):
                raise CharacteriseError(f"{path}: cannot read the variable line {line!r}")
            names.append(words[1])
        elif line.startswith("Variables:"):
            listing = True
        elif ":" in line:
            key, _, value = line.partition(":")
            fields[key.strip()] = value.strip()
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise CharacteriseError(f"{path}: no readable variable or point count") from None
    if fields.get("Flags") != "real":
        raise CharacteriseError(f"{path}: flags {fields.get('Flags')!r}; only real data is read")
    if len(names) != count:
        raise CharacteriseError(f"{path}: {len(names)} variables listed where the header says {count}")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points or points == 0:
        raise CharacteriseError(f"{path}: {len(body)} bytes of data where {count} variables at {points} points need {8 * count * points}")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.isfinite(values).all():
        raise CharacteriseError(f"{path}: data that are not finite")
    return {name.lower(): values[:, column] for column, name in enumerate(names)}


# the deck

@dataclass
class Plan:
    """One cell at one corner: the table points and the runs of an ngspice session.

    A session simulates the slew rows in rows, every load of each; by default that is the whole table.
    """

    cell: str
    corner: Corner
    slews: np.ndarray
    loads: dict           # output: loads
    netlist: Path
    runs: list = field(default_factory=list)  # (input pin, side state)
    rows: tuple = ()

    def __post_init__(self):
        if not self.runs:
            self.runs = [(pin, side) for pin in self.inputs for side in side_states(self.cell, pin)]
        if not self.rows:
            self.rows = tuple(range(len(self.slews)))

    def sessions(self):
        """One plan for each slew row. The edges of the whole table's time line stay where they are."""
        return [replace(self, rows=(row,)) for row in range(len(self.slews))]

    @property
    def inputs(self):
        return library.CELLS[self.cell].inputs

    @property
    def pins(self):
        """Every driven pin, complements too."""
        return library.pins(self.cell)

    @property
    def outputs(self):
        return tuple(library.CELLS[self.cell].outputs)

    @property
    def points(self):
        return [(row, column) for row in self.rows for column in range(len(self.loads[self.outputs[0]]))]

    def ramp(self, row):
        return self.slews[row] * RAMP_PER_SLEW

    @property
    def edges(self):
        first = LEAD + self.ramp(len(self.slews) - 1) / 2
        return first, first + WINDOW

    @property
    def stop(self):
        return self.edges[1] + WINDOW

    def node(self, port, instance):
        if port in ("VPWR", "VPB"):
            return f"vdd_{instance}"
        if port in ("VGND", "VNB"):
            return "0"
        return f"{port.lower()}_{instance}"


def pwl(points):
    return " ".join(f"{time:.6g} {volts:.6g}" for time, volts in points)


def stimulus(plan, row, pin_levels, moving):
    """{input: PWL points} of one instance: moving rises at the first edge and falls at the second.

    A complement of moving gets the mirrored ramp at the same times, so the pair never sits at one level.
    """
    vdd = plan.corner.vdd
    ramp = plan.ramp(row)
    rise, fall = plan.edges
    complements = library.CELLS[plan.cell].complements
    found = {}
    for pin, level in pin_levels.items():
        if pin == moving or (moving and complements.get(pin) == moving):
            low, high = (0, vdd) if pin == moving else (vdd, 0)
            found[pin] = [(0, low), (rise - ramp / 2, low), (rise + ramp / 2, high), (fall - ramp / 2, high), (fall + ramp / 2, low)]
        else:
            found[pin] = [(0, level * vdd), (1e-9, level * vdd)]
    return found


def deck(plan):
    cell, corner = plan.cell, plan.corner
    ports = library.ports(cell)
    lines = [
        f"* {cell} at {corner.name}, {corner.vdd:g} V, {corner.temp:g} C, written by {COMMAND}",
        *model_lines(corner),
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
        f".include {plan.netlist.resolve()}",
        "",
    ]
    for number, (row, column) in enumerate(plan.points):
        lines.append(f"vvdd_{number} vdd_{number} 0 {corner.vdd:g}")
        for pin in plan.pins:
            lines.append(f"v{pin.lower()}_{number} {plan.node(pin, number)} 0 pwl(0 0 1n 0)")
        lines.append(f"x{number} {' '.join(plan.node(port, number) for port in ports)} {cell}")
        for output in plan.outputs:
            lines.append(f"c{output.lower()}_{number} {plan.node(output, number)} 0 {plan.loads[output][column]:.6g}")
    lines += ["", f".option {SIMULATOR_OPTIONS}", ".control", "set filetype=binary"]

    for run, (moving, side) in enumerate(plan.runs):
        saved = []
        for number, (row, _) in enumerate(plan.points):
            for pin, points in stimulus(plan, row, side | moved(cell, moving, 0), moving).items():
                lines.append(f"alter @v{pin.lower()}_{number}[pwl] = [ {pwl(points)} ]")
            saved += [f"i(vvdd_{number})", *(f"i(v{pin.lower()}_{number})" for pin in moved(cell, moving, 0))]
            saved += [f"v({plan.node(output, number)})" for output in plan.outputs]
        lines += ["delete all", f"save {' '.join(saved)}", f"tran {MAX_STEP / 100:.4g} {plan.stop:.6g} 0 {MAX_STEP:.4g}",
                  f"write run{run}.raw", "destroy all"]

    # leakage: every instance held in each input state in turn, and instance 0 read
    for number, levels in enumerate(input_states(cell)):
        for instance, (row, _) in enumerate(plan.points):
            for pin, points in stimulus(plan, row, levels, None).items():
                lines.append(f"alter @v{pin.lower()}_{instance}[pwl] = [ {pwl(points)} ]")
        saved = ["i(vvdd_0)", *(f"i(v{pin.lower()}_0)" for pin in plan.pins), *(f"v({plan.node(output, 0)})" for output in plan.outputs)]
        lines += ["delete all", f"save {' '.join(saved)}", "op", f"write leakage{number}.raw", "destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


SPICEINIT = "\n".join(["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa", ""])


def simulate(plan, folder):
    """Runs the plan's deck in its own folder; the log must end cleanly and name no error."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.raw"):
        old.unlink()
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(deck(plan))
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder.resolve()), OMP_NUM_THREADS="1")
    with open(folder / "ngspice.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT, env=environment)
    text = (folder / "ngspice.log").read_text(errors="replace")
    check_log(text, folder / "ngspice.log")
    if done.returncode:
        raise CharacteriseError(f"ngspice exited with {done.returncode}; see {folder / 'ngspice.log'}")


def check_log(text, where="ngspice log"):
    errors = [line.strip() for line in text.splitlines()
              if re.match(r"\s*(error|fatal)\b", line, re.I) or re.search(r"could not find a valid modelname|timestep too small", line, re.I)]
    if errors:
        raise CharacteriseError(f"{where}: {errors[0]}")


# figures

@dataclass
class Arc:
    output: str
    related: str
    sense: str
    tables: dict       # cell_rise, cell_fall, rise_transition and fall_transition over (slews, loads), s


@dataclass
class Figures:
    """One cell at one corner, in SI units."""

    cell: str
    corner: Corner
    slews: np.ndarray
    loads: dict
    arcs: list
    power: dict             # (output, related): {"rise": table, "fall": table} in J
    input_power: list       # (pin, when, {"rise": row, "fall": row}) in J, for states where no output moves
    capacitance: dict       # pin: {"capacitance", "rise_capacitance", "fall_capacitance"} in F
    loaded: dict            # pin: capacitance at each load, F
    max_capacitance: dict   # output: F
    max_transition: dict    # output: s
    leakage: dict           # when: W


@dataclass
class Measured:
    """What one session's runs gave: records filled at the session's rows only, and the rest currents."""

    rows: tuple
    records: dict       # (moving, side, rising): {"delay", "slew", "charge", "energy"} over the whole table
    currents: dict      # as from rest_currents


def measure(plan, folder):
    """Delays, slews, pin charge and supply energy at each point of the session's rows, from its run folder."""
    folder = Path(folder)
    cell, corner, vdd = plan.cell, plan.corner, plan.corner.vdd
    rows, columns = len(plan.slews), len(plan.loads[plan.outputs[0]])
    currents = rest_currents(plan, folder)

    # one record for each run and input edge
    records = {}
    for run, (moving, side) in enumerate(plan.runs):
        waves = read_raw(folder / f"run{run}.raw")
        times = waves.get("time")
        if times is None:
            raise CharacteriseError(f"{folder / f'run{run}.raw'}: no time vector")
        switched = switching(cell, moving, side)
        driven = moved(cell, moving, 0)
        for rising in (1, 0):
            record = {"delay": {}, "slew": {}, "charge": {pin: np.zeros((rows, columns)) for pin in driven},
                      "energy": np.zeros((rows, columns))}
            for output in switched:
                record["delay"][output] = np.zeros((rows, columns))
                record["slew"][output] = np.zeros((rows, columns))
            for number, (row, column) in enumerate(plan.points):
                ramp = plan.ramp(row)
                edge = plan.edges[0] if rising else plan.edges[1]
                start = edge - ramp / 2
                end = plan.edges[1] - ramp / 2 - GUARD if rising else plan.stop
                inside = (times >= start) & (times <= end)
                what = f"{cell} {corner.name}, {moving} {'rising' if rising else 'falling'} with {side or 'no other input'}, slew {plan.slews[row] * 1e12:.4g} ps, load {plan.loads[plan.outputs[0]][column] * 1e15:.4g} fF"
                close = start + ramp
                settled = start
                for output in plan.outputs:
                    volts = vector(waves, f"v({plan.node(output, number)})")[inside]
                    final = library.output_value(cell, output, side | moved(cell, moving, rising)) * vdd
                    if abs(volts[-1] - final) > (1 - SLEW_UPPER) * vdd:
                        raise CharacteriseError(f"{what}: {output} ends at {volts[-1]:.4g} V where the function gives {final / vdd:g}")
                    if output in switched:
                        delay, slew = edge_timing(times[inside], volts, edge, 0.0, vdd, switched[output] == rising, f"{what}, {output}")
                        record["delay"][output][row, column] = delay
                        record["slew"][output][row, column] = slew
                        # the far slew threshold lies half a slew after the 50% point
                        close = max(close, edge + delay + slew / 2)
                        settled = max(settled, settle_time(times[inside], volts, final, SETTLED * vdd, f"{what}, {output}"))
                close += ENERGY_AFTER
                if max(close, settled) > end:
                    raise CharacteriseError(f"{what}: the outputs settle {(max(close, settled) - end) * 1e9:.3g} ns after the window closes")
                supply_current = vector(waves, f"i(vvdd_{number})")
                final_state = side | moved(cell, moving, rising)
                rest = currents[when({pin: final_state[pin] for pin in plan.pins})]
                for pin in driven:
                    pin_current = vector(waves, f"i(v{pin.lower()}_{number})")
                    record["charge"][pin][row, column] = -charge(times, pin_current, start, close, rest[pin])
                record["energy"][row, column] = -vdd * charge(times, supply_current, start, close, rest["supply"])
            records[moving, tuple(side.items()), rising] = record
    return Measured(plan.rows, records, currents)


def join(plan, measured):
    """The whole table's records from its sessions, which must hold every slew row exactly once."""
    held = sorted(row for part in measured for row in part.rows)
    if held != list(range(len(plan.slews))):
        raise CharacteriseError(f"{plan.cell} {plan.corner.name}: the sessions hold the slew rows {held}, not each of 0 to {len(plan.slews) - 1} once")
    keys = set(measured[0].records)
    if any(set(part.records) != keys for part in measured):
        raise CharacteriseError(f"{plan.cell} {plan.corner.name}: the sessions ran different edges")
    rows = [list(part.rows) for part in measured]
    return {key: _rows_joined([part.records[key] for part in measured], rows) for key in measured[0].records}


def _rows_joined(tables, rows):
    """One table, or a dict of them, taking each session's rows from that session's table."""
    if isinstance(tables[0], dict):
        return {name: _rows_joined([table[name] for table in tables], rows) for name in tables[0]}
    joined = np.zeros_like(tables[0])
    for table, held in zip(tables, rows):
        joined[held] = table[held]
    return joined


def figures(plan, measured):
    """One cell at one corner from the measurements of its sessions. The leakage is read in the session of the first slew row."""
    cell, corner = plan.cell, plan.corner
    records = join(plan, measured)
    first = next(part for part in measured if 0 in part.rows)
    leakage = {state: state_power(sources) for state, sources in rest_sources(plan, first.currents).items()}

    arcs = timing_arcs(plan, records)
    power, input_power = energy_figures(plan, records)
    capacitance, loaded = capacitance_figures(plan, records)
    limits = {}
    for output in plan.outputs:
        stated = {pin: capacitance[pin]["capacitance"] for pin in plan.pins}
        limits[output] = max_capacitance(plan.loads[output], loaded, stated, what=f"{cell} {corner.name} {output}")
    transitions = {}
    for output in plan.outputs:
        transitions[output] = max(largest_below(arc.tables[key], plan.loads[output], limits[output])
                                  for arc in arcs if arc.output == output for key in ("rise_transition", "fall_transition"))
    return Figures(cell, corner, plan.slews, plan.loads, arcs, power, input_power, capacitance, loaded, limits, transitions, leakage)


def vector(waves, name):
    if name not in waves:
        raise CharacteriseError(f"no vector {name} in the run")
    return waves[name]


def edge_of(plan, records, pin, side, rising):
    """The record of pin's edge in a side state. A complement's rising edge is its input's falling edge,
    simulated in the same run, and the two ramps cross 50% together."""
    opposed = library.CELLS[plan.cell].complements.get(pin)
    if opposed:
        return records[opposed, tuple(side.items()), 1 - rising]
    return records[pin, tuple(side.items()), rising]


def timing_arcs(plan, records):
    arcs = []
    for output, related in itertools.product(plan.outputs, library.related_pins(plan.cell)):
        for sense, sides in senses(plan.cell, output, related).items():
            tables = {}
            # input edge that makes the output rise
            rising_input = 1 if sense == "positive_unate" else 0
            for key, kind, rising in (("cell_rise", "delay", rising_input), ("cell_fall", "delay", 1 - rising_input),
                                      ("rise_transition", "slew", rising_input), ("fall_transition", "slew", 1 - rising_input)):
                tables[key] = slowest({when(side): edge_of(plan, records, related, side, rising)[kind][output] for side in sides})
            arcs.append(Arc(output, related, sense, tables))
    return arcs


def energy_figures(plan, records):
    """Internal energy of each output arc and of each input in the states where it moves no output."""
    vdd = plan.corner.vdd
    events = {}
    for (moving, side, rising), record in records.items():
        switched = switching(plan.cell, moving, dict(side))
        edges = {output: int(switched[output] == rising) for output in switched}
        energy = record["energy"]
        rising_outputs = [output for output, edge in edges.items() if edge]
        if rising_outputs:
            loads = np.mean([plan.loads[output] for output in rising_outputs], axis=0)
            share = load_share(energy, loads, vdd, len(rising_outputs))
            energy = energy - share * loads[np.newaxis, :] * vdd ** 2
        events[moving, side, rising] = (edges, energy)

    power = {}
    complements = library.CELLS[plan.cell].complements
    for output, related in itertools.product(plan.outputs, library.related_pins(plan.cell)):
        tables = {"rise": [], "fall": []}
        for (moving, side, rising), (edges, energy) in events.items():
            # a complement's edges are its input's, and the output moves the same way on each
            if moving == complements.get(related, related) and output in edges:
                # Outputs that switch together share the event's energy.
                tables["rise" if edges[output] else "fall"].append(energy / len(edges))
        if tables["rise"] and tables["fall"]:
            power[output, related] = {edge: np.mean(found, axis=0) for edge, found in tables.items()}
        elif tables["rise"] or tables["fall"]:
            raise CharacteriseError(f"{plan.cell}: {related} moves {output} one way only")

    input_power = []
    for pin in library.related_pins(plan.cell):
        for side in side_states(plan.cell, pin):
            if not switching(plan.cell, pin, side):
                opposed = complements.get(pin)
                key = (opposed or pin, tuple(side.items()))
                rise, fall = (0, 1) if opposed else (1, 0)
                input_power.append((pin, when(side), {
                    "rise": events[(*key, rise)][1][:, 0], "fall": events[(*key, fall)][1][:, 0]}))
    return power, input_power


def capacitance_row(plan):
    return int(np.argmin(np.abs(np.log(plan.slews / CAPACITANCE_SLEW))))


def capacitance_figures(plan, records):
    """Charge over swing of each input: the largest over the side states at the lightest load, and at every load."""
    row, vdd = capacitance_row(plan), plan.corner.vdd
    stated, loaded = {}, {}
    for pin in plan.pins:
        edges = {1: [], 0: []}
        for side in side_states(plan.cell, pin):
            for rising in (1, 0):
                edges[rising].append(np.abs(edge_of(plan, records, pin, side, rising)["charge"][pin][row]) / vdd)
        rise, fall = np.max(edges[1], axis=0), np.max(edges[0], axis=0)
        stated[pin] = {"capacitance": float(max(rise[0], fall[0])), "rise_capacitance": float(rise[0]), "fall_capacitance": float(fall[0])}
        loaded[pin] = np.maximum(rise, fall)
    return stated, loaded


def rest_currents(plan, folder):
    """{state: {source: current}} at the operating point of each input state, read on instance 0.

    These serve as the leakage and as the baseline of every edge that ends in that state, because
    no weak node is still creeping at an operating point.
    """
    vdd = plan.corner.vdd
    found = {}
    for number, levels in enumerate(input_states(plan.cell)):
        waves = read_raw(Path(folder) / f"leakage{number}.raw")
        for output in plan.outputs:
            volts = float(vector(waves, f"v({plan.node(output, 0)})")[0])
            level = library.output_value(plan.cell, output, levels)
            if abs(volts - level * vdd) > (1 - SLEW_UPPER) * vdd:
                raise CharacteriseError(f"{plan.cell} {plan.corner.name}: {output} reads {volts:.4g} V at rest in {when(levels)}, where the function gives {level}")
        found[when(levels)] = {"supply": float(vector(waves, "i(vvdd_0)")[0])}
        found[when(levels)] |= {pin: float(vector(waves, f"i(v{pin.lower()}_0)")[0]) for pin in levels}
    return found


def rest_sources(plan, currents):
    """{state: {source: (volts, current)}} for the leakage of each input state."""
    vdd = plan.corner.vdd
    sources = {}
    for levels in input_states(plan.cell):
        state = currents[when(levels)]
        sources[when(levels)] = {"supply": (vdd, state["supply"])} | {pin: (level * vdd, state[pin]) for pin, level in levels.items()}
    return sources


# the whole library

def characterise(job):
    """Worker: one session, in its own run folder."""
    plan, folder = job
    started = time.monotonic()
    simulate(plan, folder)
    return measure(plan, folder), time.monotonic() - started


def default_jobs():
    return len(os.sched_getaffinity(0))


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description=__doc__)
    parser.add_argument("--cells", nargs="+", default=list(library.CELLS))
    parser.add_argument("--corners", nargs="+", help="corner names (default: every corner of the limits file)")
    parser.add_argument("--netlists", default=str(NETLISTS))
    parser.add_argument("--runs", default=str(RUNS))
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--jobs", type=int, default=0, help="worker processes (default: the cores this process may use)")
    arguments = parser.parse_args(argv)

    started = time.monotonic()
    jobs = arguments.jobs or default_jobs()
    try:
        chosen = [corner for corner in corners() if not arguments.corners or corner.name in arguments.corners]
        if arguments.corners and len(chosen) != len(set(arguments.corners)):
            raise CharacteriseError(f"unknown corner among {' '.join(arguments.corners)}")
        for cell in arguments.cells:
            if cell not in library.CELLS:
                raise CharacteriseError(f"{cell}: not a cell of eslice.library")
            if not (Path(arguments.netlists) / f"{cell}.spice").is_file():
                raise CharacteriseError(f"{Path(arguments.netlists) / f'{cell}.spice'}: no extracted netlist; run signoff extract")
        with multiprocessing.get_context("fork").Pool(jobs) as pool:
            # the kit's files are read once, side by side
            tables = dict(zip(chosen, pool.starmap(indices, [(corner, arguments.cells) for corner in chosen])))
            plans, work = [], []
            for corner in chosen:
                for cell in arguments.cells:
                    found = tables[corner][cell]
                    plan = Plan(cell, corner, next(iter(found.values()))[0], {output: loads for output, (_, loads) in found.items()},
                                Path(arguments.netlists) / f"{cell}.spice")
                    plans.append(plan)
                    work += [(session, Path(arguments.runs) / corner.name / cell / f"row{session.rows[0]}") for session in plan.sessions()]
            # the longest sessions first, so that no core waits on one at the end
            work.sort(key=lambda job: -len(job[0].runs) * len(job[0].outputs))
            done = pool.map(characterise, work, chunksize=1)
            results = []
            for plan in plans:
                parts = [(measured, seconds) for (session, _), (measured, seconds) in zip(work, done)
                         if (session.cell, session.corner) == (plan.cell, plan.corner)]
                results.append((figures(plan, [measured for measured, _ in parts]), sum(seconds for _, seconds in parts)))
    except CharacteriseError as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1

    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    command = " ".join([COMMAND, *(["--cells", *arguments.cells] if arguments.cells != list(library.CELLS) else [])])
    for corner in chosen:
        cells = sorted((result for result, _ in results if result.corner == corner), key=lambda result: arguments.cells.index(result.cell))
        (out / f"{corner.library_name}.lib").write_text(liberty.library_text(corner, cells, command))
    write_loaded(out / "loaded_capacitance.csv", [result for result, _ in results], command)
    for result, seconds in results:
        print(f"characterise: {result.cell} at {result.corner.name}, {seconds:.1f} s in {len(result.slews)} sessions")
    print(f"characterise: {len(results)} cells and corners in {len(work)} sessions, {time.monotonic() - started:.1f} s with {jobs} workers")
    return 0


def write_loaded(path, results, command):
    """Charge over swing of each input with every output at each table load, for the datasheets."""
    with open(path, "w", newline="") as stream:
        stream.write(f"# Generated by {command}\n")
        writer = csv.writer(stream)
        writer.writerow(["cell", "corner", "pin", "liberty_ff", "load_ff", "charge_over_swing_ff", "max_capacitance_ff"])
        for result in results:
            loads = next(iter(result.loads.values()))
            limit = min(result.max_capacitance.values())
            for pin, values in result.loaded.items():
                for load, value in zip(loads, values):
                    writer.writerow([result.cell, result.corner.name, pin, f"{result.capacitance[pin]['capacitance'] * 1e15:.4g}",
                                     f"{load * 1e15:.4g}", f"{value * 1e15:.4g}", f"{limit * 1e15:.4g}"])


if __name__ == "__main__":
    sys.exit(main())
