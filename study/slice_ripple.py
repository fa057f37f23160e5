"""Sizing and choice of es_slice_ripple_1 on its schematic, beside eight chained fa_1.

Run from the project's root with PDK_ROOT set:
python3 study/slice_ripple.py [cell|forms|carry|data|pins ...] [--workers N] [--quick]
"""

import argparse
import bisect
import datetime
import json
import os
import random
import re
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from eslice import chain, levels, slices  # noqa: E402
from eslice.levels import LevelsError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "study" / "slice_ripple"
CDL = ROOT / "cells" / "es_slice_ripple_1" / "es_slice_ripple_1.cdl"
POINTS = (("tt", 25), ("ss", 100), ("tt", -40), ("ss", -40))
VDD = {"tt": 1.8, "ss": 1.6}
DRIVER = "sky130_fd_sc_hd__buf_1"
LOAD = "sky130_fd_sc_hd__inv_1"
PEER = "sky130_fd_sc_hd__fa_1"
PEER_PORTS = ("A", "B", "CIN", "VGND", "VNB", "VPB", "VPWR", "COUT", "SUM")
SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")
BITS = 8
SEED = 20261220
ADDS = 32

# wiring, F
NODE_WIRE = 1e-15
OUTPUT_WIRE = 2e-15

# slice alone: the levels bench's walk, 6 ns steps read 5 ns after each edge
LEVEL_STEP = 6.0
LEVEL_READ = 5.0

# chain: 20 ns steps, read just before the next edge
CHAIN_START = 2.0
CHAIN_STEP = 20.0
CHAIN_READ = 19.95
RAMP = levels.RAMP
RAIL_LIMIT = 2.0


# circuits

# (device, drain, gate, source, group); the kind comes from the third letter, P or N
XOR = [
    ("XMPI", "BN", "B", "VPWR", "b"), ("XMNI", "BN", "B", "VGND", "b"),
    ("XMPG", "P", "A", "B", "x"), ("XMNG", "P", "A", "BN", "x"),
    ("XMPR", "P", "B", "A", "x"), ("XMNR", "P", "BN", "A", "x"),
    ("XMPP", "PN", "P", "VPWR", "p"), ("XMNP", "PN", "P", "VGND", "p"),
]

SUM = [
    ("XMNSC", "SN", "P", "CI", "t"), ("XMPSC", "SN", "PN", "CI", "t"),
    ("XMNSN", "SN", "PN", "CIN", "t"), ("XMPSN", "SN", "P", "CIN", "t"),
    ("XMPS", "S", "SN", "VPWR", "s"), ("XMNS", "S", "SN", "VGND", "s"),
]


def mux(node, on_p, on_pn, name, carry_group, data_group):
    """node = P ? on_p : on_pn through two transmission gates."""
    return [
        (f"XMN{name}C", node, "P", on_p, carry_group), (f"XMP{name}C", node, "PN", on_p, carry_group),
        (f"XMN{name}D", node, "PN", on_pn, data_group), (f"XMP{name}D", node, "P", on_pn, data_group),
    ]


def inverter(output, gate, name, group):
    return [(f"XMP{name}", output, gate, "VPWR", group), (f"XMN{name}", output, gate, "VGND", group)]


def devices(form, data="pins"):
    """Device list of a form. data: what the dual-rail carry muxes pass while P is low.

    pins: A and the XOR's own BN. own: BD = !B and AD = !!A from inverters of their own, so
    neither an input pin nor the XOR is tied to a carry rail while both gates of a mux conduct.
    """
    if form == "single":
        return (XOR + mux("MC", "CI", "A", "K", "k", "d") + inverter("MCN", "MC", "M", "m")
                + inverter("CO", "MCN", "O", "o") + inverter("CIN", "CI", "C", "c") + SUM)
    if form == "dual":
        low_n, low_t = ("BN", "A") if data == "pins" else ("BD", "AD")
        extra = []
        if data == "own":
            extra = inverter("BD", "B", "D", "e") + inverter("ADN", "A", "E", "e") + inverter("AD", "ADN", "F", "e")
        return (XOR + extra + mux("MCO", "CIN", low_n, "K", "k", "d") + mux("MCON", "CI", low_t, "L", "k", "d")
                + inverter("CO", "MCO", "O", "o") + inverter("CON", "MCON", "ON", "o") + SUM)
    raise ValueError(form)


def ports(form):
    if form == "single":
        return ("A", "B", "CI") + SUPPLIES + ("CO", "S")
    return ("A", "B", "CI", "CIN") + SUPPLIES + ("CO", "CON", "S")


def subckt(name, form, widths, data="pins"):
    lines = [f".subckt {name} {' '.join(ports(form))}"]
    for device, drain, gate, source, group in devices(form, data):
        kind, body, index = ("pfet", "VPB", 0) if device[2] == "P" else ("nfet", "VNB", 1)
        lines.append(f"{device} {drain} {gate} {source} {body} sky130_fd_pr__{kind}_01v8 "
                     f"w={widths[group][index]:g} l=0.15")
    lines.append(f".ends {name}")
    return "\n".join(lines)


def read_cdl(path=CDL):
    """(name, ports, subckt text) of the cell's CDL."""
    text = Path(path).read_text()
    match = re.search(r"^\.SUBCKT\s+(\S+)\s+(.*)$", text, re.M | re.I)
    if not match:
        raise SystemExit(f"{path}: no .SUBCKT line")
    return match.group(1), tuple(match.group(2).split()), text


def internal_nets(text, ports_of):
    """Nets of a subckt's devices that are not its ports."""
    nets = set()
    inside = False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = True
            continue
        if head == ".ends":
            inside = False
            continue
        if inside and head[0] in "xm" and len(words) > 5:
            nets.update(words[1:5])
    return sorted(nets - set(ports_of))


def peer_internal_nets():
    text = (Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice").read_text()
    match = re.search(rf"^\.subckt {PEER} .*?^\.ends", text, re.M | re.S)
    return internal_nets(match.group(0), PEER_PORTS)


# deck pieces

def header(title, process, temp):
    pdk = os.environ["PDK_ROOT"]
    return [
        f"* {title} at {process}, {temp} C, generated by study/slice_ripple.py",
        f".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice {process}",
        f".temp {temp}",
        f".param vdd={VDD[process]}",
        f".include {pdk}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
    ]


def control(stop_ns, max_step_ps, data_file, columns):
    return [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=15",
        f"tran 10p {stop_ns:g}n 0 {max_step_ps:g}p",
        f"wrdata {data_file} {' '.join(columns)}",
        ".endc",
        ".end",
        "",
    ]


def run(folder, text):
    """ngspice on the deck in its own folder; a folder that already ran this exact deck is kept."""
    folder.mkdir(parents=True, exist_ok=True)
    deck, done = folder / "deck.sp", folder / "done"
    if done.exists() and deck.exists() and deck.read_text() == text:
        return
    done.unlink(missing_ok=True)
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "aborted" in result.stdout + result.stderr:
        raise LevelsError(f"ngspice failed in {folder}, see run.log")
    done.write_text("")


# measurement 1: the slice alone

def form_of(cell_ports):
    return slices.DUAL if "CIN" in cell_ports else slices.SINGLE


def levels_deck(name, cell_ports, text, process, temp, probes):
    form = form_of(cell_ports)
    walk = slices.legal_walk(form)
    edges = [levels.START + LEVEL_STEP * index for index in range(len(walk) - 1)]
    lines = header(f"{name} alone, every ordered pair of legal vectors", process, temp) + [text, "", "Vvdd vdd 0 {vdd}"]

    # CIN is driven from its own source, the complement of CI's, through its own buf_1
    for port in form.inputs:
        net = port.lower()
        lines.append(f"V{net} {net}_drive 0 {levels.pwl([values[port] for values in walk], edges)}")
        lines.append(f"X{net}_buf {net}_drive 0 0 vdd vdd {net} {DRIVER}")
    nets = [port.lower() if port not in SUPPLIES else ("vdd" if port in ("VPWR", "VPB") else "0") for port in cell_ports]
    lines.append(f"Xcell {' '.join(nets)} {name}")
    for port in form.outputs:
        lines.append(f"X{port.lower()}_load {port.lower()} 0 0 vdd vdd {port.lower()}_load {LOAD}")
    columns = ["v(vdd)"] + [f"v({port.lower()})" for port in (*form.inputs, *form.outputs)]
    columns += [f"v(xcell.{net.lower()})" for net in probes]
    stop = edges[-1] + LEVEL_STEP
    return "\n".join(lines + control(stop, 10, "levels.txt", columns)), walk, edges


# internal nodes and their value, for the full-swing check inside the cell
PROBES = {
    "BN": lambda v: 1 - v["B"],
    "P": lambda v: v["A"] ^ v["B"],
    "PN": lambda v: 1 - (v["A"] ^ v["B"]),
    "SN": lambda v: 1 - slices.total(v),
    "MCO": lambda v: 1 - slices.carry(v),
    "MCON": lambda v: slices.carry(v),
    "MC": lambda v: slices.carry(v),
    "MCN": lambda v: 1 - slices.carry(v),
}


def slice_alone(name, cell_ports, text, process, temp, folder):
    nets = internal_nets(text, cell_ports)
    probes = [net for net in PROBES if net in nets]
    deck, walk, edges = levels_deck(name, cell_ports, text, process, temp, probes)
    run(folder, deck)
    form = form_of(cell_ports)
    columns = ["v(vdd)"] + [f"v({port.lower()})" for port in (*form.inputs, *form.outputs)]
    columns += [f"v(xcell.{net.lower()})" for net in probes]
    data = levels.read_data(folder / "levels.txt", columns)
    times = [(edge + LEVEL_READ) * 1e-9 for edge in edges]
    records = slices.readings(form, walk, times, data, lambda port: f"v({port.lower()})", "v(vdd)")
    rail, rail_port, record = slices.worst_rail(records, tuple(form.outputs))
    wrong = slices.errors(records, tuple(form.outputs))

    inner = slices.Slice(form.free, {net: PROBES[net] for net in probes}, form.derived)
    inner_records = slices.readings(inner, walk, times, data,
                                    lambda net: f"v(xcell.{net.lower()})" if net in probes else f"v({net.lower()})",
                                    "v(vdd)")
    inner_rail = slices.worst_rail(inner_records, tuple(probes))[0] if probes else 0.0
    worst_at = "".join(str(record["inputs"][port_name]) for port_name in form.free)

    # inputs and BN through the steps in which they keep their value: a pass gate that ties them
    # to a carry rail while P changes shows here
    vdd = VDD[process]
    glitch = {}
    held = {port: (f"v({port.lower()})", lambda values, port=port: values[port]) for port in form.inputs}
    if "BN" in probes:
        held["BN"] = ("v(xcell.bn)", PROBES["BN"])
    for port, (column, value_of) in held.items():
        worst = (0.0, "")
        for index in range(1, len(walk)):
            value = value_of(walk[index])
            if value != value_of(walk[index - 1]):
                continue
            start = edges[index - 1] * 1e-9
            level = unchanged_glitch(data, column, start, start + LEVEL_STEP * 1e-9, value, vdd)
            if level > worst[0]:
                before = "".join(str(walk[index - 1][name]) for name in form.free)
                after = "".join(str(walk[index][name]) for name in form.free)
                worst = (level, f"{before} to {after}")
        glitch[port] = worst
    return {"rail": rail, "rail_port": rail_port, "rail_at": worst_at, "errors": wrong, "inner": inner_rail,
            "glitch": glitch}


# measurement 2: eight slices beside eight fa_1

def adds(count=ADDS, seed=SEED):
    generator = random.Random(seed)
    return [(generator.randrange(256), generator.randrange(256), generator.randrange(2)) for _ in range(count)]


def directed():
    """(A, B, CI) steps with every bit propagating, CI rising and falling, then carries generated and killed."""
    return [(0xFF, 0x00, 0), (0xFF, 0x00, 1), (0xFF, 0x00, 0),
            (0x00, 0xFF, 0), (0x00, 0xFF, 1), (0x00, 0xFF, 0),
            (0x01, 0xFF, 0), (0x00, 0xFF, 0), (0x80, 0x80, 1), (0x00, 0x00, 0)]


def propagate_edges(steps):
    """Step indices whose only change is CI, with A ^ B = 0xFF: (index, CI after)."""
    found = []
    for index in range(1, len(steps)):
        a, b, ci = steps[index]
        before = steps[index - 1]
        if (a, b) == before[:2] and ci != before[2] and a ^ b == 0xFF:
            found.append((index, ci))
    return found


def bit_pwl(values, edges):
    return levels.pwl(values, edges)


def chain_deck(name, cell_ports, text, process, temp, steps, cin_widths):
    """Both chains in one deck, each with its input buffers on a supply of its own."""
    dual = "CIN" in cell_ports
    edges = [CHAIN_START + CHAIN_STEP * index for index in range(len(steps) - 1)]
    lines = header(f"eight {name} beside eight {PEER}", process, temp) + [text, ""]
    lines += ["Vslice vslice 0 {vdd}", "Vpeer vpeer 0 {vdd}", "Vload vload 0 {vdd}", ""]

    # ideal sources, shared by both chains' buffers
    for bit in range(BITS):
        lines.append(f"Va{bit} a{bit}_drive 0 {bit_pwl([(a >> bit) & 1 for a, _, _ in steps], edges)}")
        lines.append(f"Vb{bit} b{bit}_drive 0 {bit_pwl([(b >> bit) & 1 for _, b, _ in steps], edges)}")
    lines.append(f"Vci ci_drive 0 {bit_pwl([ci for _, _, ci in steps], edges)}")
    lines.append("")

    wires = []
    outputs = []
    # the drivers hang from their chain's supply through a 0 V source, which tells their share
    lines += ["Vslice_drivers vslice_drivers vslice 0", "Vpeer_drivers vpeer_drivers vpeer 0"]
    for chain_name, supply in (("s", "vslice_drivers"), ("f", "vpeer_drivers")):
        for bit in range(BITS):
            for port in ("a", "b"):
                lines.append(f"X{chain_name}{port}{bit}_buf {port}{bit}_drive 0 0 {supply} {supply} "
                             f"{chain_name}{port}{bit} {DRIVER}")
                wires.append(f"{chain_name}{port}{bit}")
        lines.append(f"X{chain_name}ci_buf ci_drive 0 0 {supply} {supply} {chain_name}c0 {DRIVER}")
        wires.append(f"{chain_name}c0")

    # the datapath makes bit 0's CIN from CI with an inverter of its own
    if dual:
        p, n = cin_widths
        lines.append(f"XMPCIN scn0 sc0 vslice vslice sky130_fd_pr__pfet_01v8 w={p:g} l=0.15")
        lines.append(f"XMNCIN scn0 sc0 0 0 sky130_fd_pr__nfet_01v8 w={n:g} l=0.15")
        wires.append("scn0")

    slice_nets = internal_nets(text, cell_ports)
    for bit in range(BITS):
        nets = {"A": f"sa{bit}", "B": f"sb{bit}", "CI": f"sc{bit}", "CIN": f"scn{bit}", "VGND": "0", "VNB": "0",
                "VPB": "vslice", "VPWR": "vslice", "CO": f"sc{bit + 1}", "CON": f"scn{bit + 1}", "S": f"ss{bit}"}
        lines.append(f"Xs{bit} {' '.join(nets[port] for port in cell_ports)} {name}")
        wires += [f"xs{bit}.{net.lower()}" for net in slice_nets]
        peer = {"A": f"fa{bit}", "B": f"fb{bit}", "CIN": f"fc{bit}", "VGND": "0", "VNB": "0", "VPB": "vpeer",
                "VPWR": "vpeer", "COUT": f"fc{bit + 1}", "SUM": f"fs{bit}"}
        lines.append(f"Xf{bit} {' '.join(peer[port] for port in PEER_PORTS)} {PEER}")
        wires += [f"xf{bit}.{net.lower()}" for net in peer_internal_nets()]
        if bit < BITS - 1:
            wires += [f"sc{bit + 1}", f"fc{bit + 1}"] + ([f"scn{bit + 1}"] if dual else [])
        outputs += [f"ss{bit}", f"fs{bit}"]
    outputs += [f"sc{BITS}", f"fc{BITS}"]
    if dual:
        wires.append(f"scn{BITS}")

    lines.append("")
    for net in outputs:
        lines.append(f"X{net}_load {net} 0 0 vload vload {net}_load {LOAD}")
    for index, net in enumerate(wires):
        lines.append(f"Cw{index} {net} 0 {NODE_WIRE:g}")
    for index, net in enumerate(outputs):
        lines.append(f"Co{index} {net} 0 {OUTPUT_WIRE:g}")

    columns = ["v(ci_drive)", "i(vslice)", "i(vpeer)", "i(vslice_drivers)", "i(vpeer_drivers)", "v(vslice)"]
    columns += [f"v({net})" for net in outputs]
    columns += [f"v(sc{bit})" for bit in range(BITS)] + ([f"v(scn{bit})" for bit in range(BITS + 1)] if dual else [])
    columns += [f"v(sa{bit})" for bit in range(BITS)] + [f"v(sb{bit})" for bit in range(BITS)]
    if "BN" in slice_nets:
        columns += [f"v(xs{bit}.bn)" for bit in range(BITS)]
    stop = edges[-1] + CHAIN_STEP
    return "\n".join(lines + control(stop, 10, "chain.txt", columns)), edges, columns


def expected_outputs(a, b, ci, prefix):
    total = a + b + ci
    values = {f"v({prefix}s{bit})": (total >> bit) & 1 for bit in range(BITS)}
    values[f"v({prefix}c{BITS})"] = (total >> BITS) & 1
    return values


def carry_into(a, b, ci, bit):
    mask = (1 << bit) - 1
    return ((a & mask) + (b & mask) + ci) >> bit


def unchanged_glitch(data, column, start, stop, value, vdd):
    """Largest distance of a net from the rail it holds through a step, % of VDD."""
    times = data["time"]
    low = bisect.bisect_left(times, start)
    worst = 0.0
    for index in range(low, len(times)):
        if times[index] > stop:
            break
        worst = max(worst, 100 * abs(data[column][index] - value * vdd) / vdd)
    return worst


def eight_bits(name, cell_ports, text, process, temp, folder, quick=False, cin_widths=(1.0, 0.65)):
    steps = directed() if quick else directed() + adds()
    deck, edges, columns = chain_deck(name, cell_ports, text, process, temp, steps, cin_widths)
    run(folder, deck)
    data = levels.read_data(folder / "chain.txt", columns)
    vdd = VDD[process]
    half = vdd / 2
    dual = "CIN" in cell_ports
    result = {}

    # carry delay, every bit propagating, from the ideal CI ramp at 50 %
    for prefix, key in (("s", "slice"), ("f", "peer")):
        outputs = [f"v({prefix}s{bit})" for bit in range(BITS)] + [f"v({prefix}c{BITS})"]
        for index, ci in propagate_edges(steps):
            edge = edges[index - 1] * 1e-9
            delay, column = chain.worst_delay(data, outputs, half, edge + RAMP * 0.5e-9, edge + CHAIN_READ * 1e-9)
            sense = "rise" if ci else "fall"
            if delay > result.get(f"{key}_{sense}", (0, ""))[0]:
                result[f"{key}_{sense}"] = (delay, column)

    # skew between the two carry rails at each bit boundary
    if dual:
        skew = (0.0, "")
        for index, ci in propagate_edges(steps):
            edge = edges[index - 1] * 1e-9
            for bit in range(BITS + 1):
                times = [chain.settle_delay(data["time"], data[f"v({rail}{bit})"], half, edge, edge + CHAIN_READ * 1e-9)
                         for rail in ("sc", "scn")]
                if abs(times[0] - times[1]) > skew[0]:
                    skew = (abs(times[0] - times[1]), f"bit {bit}, CI {'rising' if ci else 'falling'}")
        result["skew"] = skew

    # every S and CO right and settled before the next edge
    for prefix, key in (("s", "slice"), ("f", "peer")):
        failures = []
        for index in range(1, len(steps)):
            at = (edges[index - 1] + CHAIN_READ) * 1e-9
            expected = expected_outputs(*steps[index], prefix)
            failures += chain.settled_failures(data, expected, vdd, at, RAIL_LIMIT)
        result[f"{key}_failures"] = failures

    # energy per add over the random adds
    if not quick:
        first = len(directed())
        start = edges[first - 1] * 1e-9
        stop = (edges[-1] + CHAIN_STEP) * 1e-9
        for key, column in (("slice", "i(vslice)"), ("peer", "i(vpeer)")):
            result[f"{key}_energy"] = chain.charge(data["time"], data[column], start, stop) * vdd / ADDS
            result[f"{key}_driver_energy"] = chain.charge(data["time"], data[column[:-1] + "_drivers)"], start,
                                                          stop) * vdd / ADDS

        # glitches: A, B and BN of a bit through a step in which they do not change, and the sum's
        # crossings beyond the one that its change needs
        glitch = {"pin": (0.0, ""), "bn": (0.0, ""), "carry": (0.0, "")}
        extra = {"slice": 0, "peer": 0}
        for index in range(first, len(steps)):
            t0, t1 = edges[index - 1] * 1e-9, (edges[index - 1] + CHAIN_STEP) * 1e-9
            before, after = steps[index - 1], steps[index]
            for bit in range(BITS):
                for position, port in ((0, "a"), (1, "b")):
                    value = (after[position] >> bit) & 1
                    if value == (before[position] >> bit) & 1:
                        level = unchanged_glitch(data, f"v(s{port}{bit})", t0, t1, value, vdd)
                        if level > glitch["pin"][0]:
                            glitch["pin"] = (level, f"{port}{bit} at add {index - first}")
                # a carry rail whose whole fan-in holds still, while this bit's P changes, can only
                # move because this bit's muxes tie it to A or BN
                mask = (1 << bit) - 1
                fan_in_held = (before[0] & mask, before[1] & mask, before[2]) == (after[0] & mask, after[1] & mask,
                                                                                  after[2])
                p_moves = ((before[0] ^ before[1]) >> bit) & 1 != ((after[0] ^ after[1]) >> bit) & 1
                carries = [carry_into(*step, bit) for step in (before, after)]
                if fan_in_held and p_moves:
                    rails = [(f"v(sc{bit})", carries[1])] + ([(f"v(scn{bit})", 1 - carries[1])] if dual else [])
                    for column, value in rails:
                        level = unchanged_glitch(data, column, t0, t1, value, vdd)
                        if level > glitch["carry"][0]:
                            glitch["carry"] = (level, f"{column[2:-1]} at add {index - first}")
                b = (after[1] >> bit) & 1
                if f"v(xs{bit}.bn)" in data and b == (before[1] >> bit) & 1:
                    level = unchanged_glitch(data, f"v(xs{bit}.bn)", t0, t1, 1 - b, vdd)
                    if level > glitch["bn"][0]:
                        glitch["bn"] = (level, f"bit {bit} at add {index - first}")
            for prefix, key in (("s", "slice"), ("f", "peer")):
                old = expected_outputs(*before, prefix)
                new = expected_outputs(*after, prefix)
                for column in new:
                    count = len(chain.crossings(data["time"], data[column], half, t0, t1))
                    extra[key] += count - (old[column] != new[column])
        result["glitch"] = glitch
        result["extra_crossings"] = extra
    return result


# pin loads: charge that an ideal source delivers on each single-input edge, over the swing

def single_bit(source, target):
    return sum(a != b for a, b in zip(source, target)) == 1


def pins_deck(name, cell_ports, text, process, temp):
    form = form_of(cell_ports)
    walk = levels.eulerian_walk(3, single_bit)
    edges = [levels.START + LEVEL_STEP * index for index in range(len(walk) - 1)]
    lines = header(f"input charge of {name} and {PEER}", process, temp) + [text, "", "Vvdd vdd 0 {vdd}"]
    columns = []
    for key, inputs in (("s", form.inputs), ("f", ("A", "B", "CIN"))):
        for position, port in enumerate(inputs):
            if key == "s" and port == "CIN":
                values = [1 - vector[2] for vector in walk]
            else:
                values = [vector[position] for vector in walk]
            lines.append(f"V{key}{port.lower()} {key}{port.lower()} 0 {levels.pwl(values, edges)}")
            columns.append(f"i(v{key}{port.lower()})")
    nets = {port: f"s{port.lower()}" for port in cell_ports}
    nets.update(VGND="0", VNB="0", VPB="vdd", VPWR="vdd")
    lines.append(f"Xcell {' '.join(nets[port] for port in cell_ports)} {name}")
    peer = {"A": "fa", "B": "fb", "CIN": "fcin", "VGND": "0", "VNB": "0", "VPB": "vdd", "VPWR": "vdd",
            "COUT": "fcout", "SUM": "fsum"}
    lines.append(f"Xpeer {' '.join(peer[port] for port in PEER_PORTS)} {PEER}")
    for net in [nets[port] for port in form.outputs] + ["fcout", "fsum"]:
        lines.append(f"X{net}_load {net} 0 0 vdd vdd {net}_load {LOAD}")
    stop = edges[-1] + LEVEL_STEP
    return "\n".join(lines + control(stop, 10, "pins.txt", columns)), walk, edges, columns


def pin_loads(name, cell_ports, text, process, temp, folder):
    """{pin: (least, greatest) charge over swing, fF} for the slice and the peer."""
    deck, walk, edges, columns = pins_deck(name, cell_ports, text, process, temp)
    run(folder, deck)
    data = levels.read_data(folder / "pins.txt", columns)
    vdd = VDD[process]
    form = form_of(cell_ports)
    loads = {}
    for key, inputs in (("s", form.inputs), ("f", ("A", "B", "CIN"))):
        for position, port in enumerate(inputs):
            found = []
            for index in range(1, len(walk)):
                moved = 2 if port == "CIN" and key == "s" else position
                if walk[index][moved] == walk[index - 1][moved]:
                    continue
                start = edges[index - 1] * 1e-9
                delivered = chain.charge(data["time"], data[f"i(v{key}{port.lower()})"], start,
                                         start + LEVEL_READ * 1e-9)
                found.append(abs(delivered) / vdd * 1e15)
            loads[("slice" if key == "s" else "peer", port)] = (min(found), max(found))
    return loads


# variants

def job(task):
    """One variant at one point: its figures, or why there are none."""
    key, (name, cell_ports, text), process, temp, quick = task
    folder = RUNS / f"{key}_{process}_{temp}"
    try:
        alone = slice_alone(name, cell_ports, text, process, temp, folder / "alone")
        chained = eight_bits(name, cell_ports, text, process, temp, folder / "chain", quick)
    except (LevelsError, StopIteration) as error:
        return str(error)
    result = {"alone": alone, "chain": chained}
    (folder / "result.json").write_text(json.dumps(result, indent=1, default=str))
    return result


def variant(label, form, widths, data="pins"):
    name = "study_" + re.sub(r"\W+", "_", label).strip("_")
    return name, ports(form), subckt(name, form, widths, data)


def cell_variant():
    return read_cdl()


def describe(result, quick):
    if isinstance(result, str):
        return result
    alone, chained = result["alone"], result["chain"]
    rise = chained["slice_rise"][0] / chained["peer_rise"][0]
    fall = chained["slice_fall"][0] / chained["peer_fall"][0]
    text = (f"{alone['rail']:.3g} % / {alone['errors']} / in {alone['inner']:.3g} % | "
            f"{chained['slice_rise'][0] * 1e12:.0f}, {chained['slice_fall'][0] * 1e12:.0f} ps "
            f"({rise:.2f}, {fall:.2f})")
    if chained["slice_failures"] or chained["peer_failures"]:
        text += f" | failures {len(chained['slice_failures'])} / {len(chained['peer_failures'])}"
    if not quick:
        text += (f" | {chained['slice_energy'] * 1e15:.1f} fJ ({chained['slice_energy'] / chained['peer_energy']:.2f}),"
                 f" drivers {chained['slice_driver_energy'] * 1e15:.1f} / {chained['peer_driver_energy'] * 1e15:.1f}")
        if "skew" in chained:
            text += f" | skew {chained['skew'][0] * 1e12:.0f} ps"
        glitch = chained["glitch"]
        text += (f" | pins {glitch['pin'][0]:.1f} %, BN {glitch['bn'][0]:.1f} %, extra crossings "
                 f"{chained['extra_crossings']['slice']} / {chained['extra_crossings']['peer']}")
    return text


def run_table(title, variants, points, workers, quick=False):
    tasks = [(key, circuit, process, temp, quick) for key, (label, circuit) in variants.items() for process, temp in points]
    started = datetime.datetime.now(datetime.timezone.utc)
    with ProcessPoolExecutor(workers) as pool:
        results = dict(zip([(task[0], task[2], task[3]) for task in tasks], pool.map(job, tasks)))
    print(f"\n{title} (started {started:%Y-%m-%d %H:%M} UTC)")
    print("| variant | " + " | ".join(f"{process} {temp} C" for process, temp in points) + " |")
    print("|---" * (len(points) + 1) + "|")
    for key, (label, _) in variants.items():
        print(f"| {label} | " + " | ".join(describe(results[(key, process, temp)], quick) for process, temp in points) + " |")
    sys.stdout.flush()
    return results


LEAST = {group: (0.42, 0.42) for group in "bxpkdtsmoce"}
STEPS = {"least": (0.42, 0.42), "one": (0.675, 0.65), "two": (1.35, 1.3)}


def carry_sweep():
    """Carry pass gates k and carry inverters o of the dual-rail form, the rest at least widths."""
    variants = {}
    for k in [(0.42, 0.42), (0.675, 0.65), (1.35, 1.3)]:
        for o in [(0.675, 0.42), (0.675, 0.65), (1.35, 0.65), (1.35, 1.3)]:
            label = f"k {k[0]}/{k[1]}, o {o[0]}/{o[1]}"
            key = f"k{k[0]}_{k[1]}_o{o[0]}_{o[1]}".replace(".", "")
            variants[key] = (label, variant("dual " + label, "dual", dict(LEAST, k=k, o=o)))
    return variants


def forms():
    return {
        "single": ("single-rail, least widths", variant("single least", "single", LEAST)),
        "dual": ("dual-rail, least widths", variant("dual least", "dual", LEAST)),
        "own": ("dual-rail, least widths, carry data from inverters of its own",
                variant("dual least own", "dual", LEAST, data="own")),
    }


def pins_job(task):
    key, (name, cell_ports, text), process, temp = task
    try:
        return pin_loads(name, cell_ports, text, process, temp, RUNS / f"{key}_{process}_{temp}" / "pins")
    except LevelsError as error:
        return str(error)


def run_pins(title, variants, points, workers):
    tasks = [(key, circuit, process, temp) for key, (label, circuit) in variants.items() for process, temp in points]
    started = datetime.datetime.now(datetime.timezone.utc)
    with ProcessPoolExecutor(workers) as pool:
        results = dict(zip([(task[0], task[2], task[3]) for task in tasks], pool.map(pins_job, tasks)))
    print(f"\n{title}, least and greatest charge over swing in fF (started {started:%Y-%m-%d %H:%M} UTC)")
    print("| variant | point | " + " | ".join(["A", "B", "CI", "CIN", f"{PEER} A", "B", "CIN"]) + " |")
    print("|---" * 9 + "|")
    for key, (label, _) in variants.items():
        for process, temp in points:
            result = results[(key, process, temp)]
            if isinstance(result, str):
                print(f"| {label} | {process} {temp} C | {result} |")
                continue
            cells = []
            for owner, port in [("slice", "A"), ("slice", "B"), ("slice", "CI"), ("slice", "CIN"),
                                ("peer", "A"), ("peer", "B"), ("peer", "CIN")]:
                low, high = result.get((owner, port), (float("nan"), float("nan")))
                cells.append(f"{low:.2f} to {high:.2f}")
            print(f"| {label} | {process} {temp} C | " + " | ".join(cells) + " |")
    sys.stdout.flush()


def cell_tables(points, workers):
    """The committed CDL at every point: the slice alone, the chain and the hazards, as markdown tables."""
    name, cell_ports, text = read_cdl()
    tasks = [("cell", (name, cell_ports, text), process, temp, False) for process, temp in points]
    started = datetime.datetime.now(datetime.timezone.utc)
    with ProcessPoolExecutor(workers) as pool:
        results = list(pool.map(job, tasks))
    ended = datetime.datetime.now(datetime.timezone.utc)
    print(f"\n{name}, run {started:%Y-%m-%d %H:%M} to {ended:%H:%M} UTC")
    failed = [(point, result) for point, result in zip(points, results) if isinstance(result, str)]
    for point, result in failed:
        print(f"{point[0]} {point[1]} C: {result}")
    if failed:
        return 1
    label = [f"{process} {temp} C" for process, temp in points]

    print("\n| point | worst output (% of VDD) | at A B CI | wrong readings | worst internal node (% of VDD) |")
    print("|---|---|---|---|---|")
    for point, result in zip(label, results):
        alone = result["alone"]
        print(f"| {point} | {alone['rail']:.2g} ({alone['rail_port']}) | {alone['rail_at']} | {alone['errors']} | "
              f"{alone['inner']:.2g} |")

    print("\n| point | slice, CI rising / falling (ps) | fa_1, CI rising / falling (ps) | delay ratio | "
          "slice energy (fJ per add) | fa_1 energy | energy ratio | settled S and CO, slice / fa_1 |")
    print("|---|---|---|---|---|---|---|---|")
    for point, result in zip(label, results):
        c = result["chain"]
        mine = max(c["slice_rise"][0], c["slice_fall"][0])
        theirs = max(c["peer_rise"][0], c["peer_fall"][0])
        readings = (len(directed()) + ADDS - 1) * (BITS + 1)
        settled = f"{readings - len(c['slice_failures'])} / {readings - len(c['peer_failures'])} of {readings}"
        print(f"| {point} | {c['slice_rise'][0] * 1e12:.0f} / {c['slice_fall'][0] * 1e12:.0f} | "
              f"{c['peer_rise'][0] * 1e12:.0f} / {c['peer_fall'][0] * 1e12:.0f} | {mine / theirs:.2f} | "
              f"{c['slice_energy'] * 1e15:.1f} | {c['peer_energy'] * 1e15:.1f} | "
              f"{c['slice_energy'] / c['peer_energy']:.2f} | {settled} |")

    ports_held = list(results[0]["alone"]["glitch"])
    print("\n| point | " + " | ".join(f"{port} held, alone" for port in ports_held)
          + " | A or B held, chain | BN held, chain | carry held while P moves, chain | rail skew | extra sum crossings, slice / fa_1 |")
    print("|---" * (len(ports_held) + 6) + "|")
    for point, result in zip(label, results):
        glitch = result["alone"]["glitch"]
        c = result["chain"]
        skew = c.get("skew", (0.0, ""))
        print(f"| {point} | " + " | ".join(f"{glitch[port][0]:.1f} % ({glitch[port][1]})" for port in ports_held)
              + f" | {c['glitch']['pin'][0]:.1f} % ({c['glitch']['pin'][1]}) | {c['glitch']['bn'][0]:.1f} % "
              f"({c['glitch']['bn'][1]}) | {c['glitch']['carry'][0]:.1f} % ({c['glitch']['carry'][1]}) | "
              f"{skew[0] * 1e12:.0f} ps ({skew[1]}) | "
              f"{c['extra_crossings']['slice']} / {c['extra_crossings']['peer']} |")
    sys.stdout.flush()
    return 0


def single_sweep():
    """Carry pass gates k and the two carry inverters m and o of the single-rail form."""
    variants = {}
    for k in [(0.42, 0.42), (0.675, 0.65)]:
        for m in [(0.42, 0.42), (0.675, 0.65), (1.35, 1.3)]:
            for o in [(0.675, 0.65), (1.35, 1.3)]:
                label = f"k {k[0]}/{k[1]}, m {m[0]}/{m[1]}, o {o[0]}/{o[1]}"
                key = "single_" + re.sub(r"\W+", "_", label).replace(".", "")
                variants[key] = (label, variant("single " + label, "single", dict(LEAST, k=k, m=m, o=o)))
    return variants


def energy_candidates():
    wide = dict(LEAST, k=(0.675, 0.65), o=(1.35, 1.3))
    return {
        "e_dual_wide": ("dual-rail, k 0.675/0.65, o 1.35/1.3", variant("dual wide", "dual", wide)),
        "e_dual_wide_n": ("dual-rail, k 0.675/0.65, o 1.35/0.65",
                          variant("dual wide n", "dual", dict(wide, o=(1.35, 0.65)))),
        "e_dual_o": ("dual-rail, k 0.42/0.42, o 1.35/0.65",
                     variant("dual o", "dual", dict(LEAST, o=(1.35, 0.65)))),
        "e_single_wide": ("single-rail, k 0.675/0.65, m 0.675/0.65, o 1.35/1.3",
                          variant("single wide", "single", dict(wide, m=(0.675, 0.65)))),
    }


def trim():
    """Energy against delay around least widths."""
    one = (0.675, 0.65)
    return {
        "t_least": ("dual-rail, least widths", variant("dual least", "dual", LEAST)),
        "t_o_p": ("dual-rail, o 0.675/0.42", variant("dual o p", "dual", dict(LEAST, o=(0.675, 0.42)))),
        "t_o": ("dual-rail, o 0.675/0.65", variant("dual o one", "dual", dict(LEAST, o=one))),
        "t_o_s": ("dual-rail, o and s 0.675/0.65", variant("dual o s", "dual", dict(LEAST, o=one, s=one))),
        "t_single": ("single-rail, least widths", variant("single least", "single", LEAST)),
        "t_own": ("dual-rail, least widths, carry data from inverters of its own",
                  variant("dual least own", "dual", LEAST, data="own")),
    }


def xor_widths():
    """The cell's CDL with the XOR at es_xor2m_1's widths (0.60 um pfets) instead of least widths."""
    name, cell_ports, text = read_cdl()
    for device in ("XMPI", "XMPG", "XMPR"):
        text = re.sub(rf"^({device} .* w=)[0-9.]+", r"\g<1>0.60", text, flags=re.M)
    text = text.replace(name, "study_xor2m_widths")
    return {"xor2m": ("the cell with the XOR at es_xor2m_1's widths", ("study_xor2m_widths", cell_ports, text))}


def choice():
    """The forms side by side, each at least widths and the single-rail one also at its best sizing."""
    wide = dict(LEAST, k=(0.675, 0.65), m=(0.675, 0.65), o=(1.35, 1.3))
    return {
        "t_single": ("single-rail, least widths", variant("single least", "single", LEAST)),
        "e_single_wide": ("single-rail, k 0.675/0.65, m 0.675/0.65, o 1.35/1.3",
                          variant("single wide", "single", wide)),
        "t_least": ("dual-rail, least widths", variant("dual least", "dual", LEAST)),
        "t_own": ("dual-rail, least widths, carry data from inverters of its own",
                  variant("dual least own", "dual", LEAST, data="own")),
        "cell": ("es_slice_ripple_1 (dual-rail, carry inverters 0.675/0.42)", cell_variant()),
    }


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 study/slice_ripple.py")
    parser.add_argument("tables", nargs="*", default=["cell"])
    parser.add_argument("--workers", type=int, default=3)
    parser.add_argument("--quick", action="store_true", help="directed chain steps only, no energy")
    parser.add_argument("--points", default="all", help="all, or indices into tt 25, ss 100, tt -40, ss -40")
    arguments = parser.parse_args(argv)
    points = POINTS if arguments.points == "all" else [POINTS[int(index)] for index in arguments.points.split(",")]
    tables = {
        "forms": ("Carry forms", forms),
        "carry": ("Dual-rail carry path", carry_sweep),
        "single": ("Single-rail carry path", single_sweep),
        "energy": ("Energy of the candidates", energy_candidates),
        "trim": ("Energy and delay near least widths", trim),
        "xor": ("XOR widths", xor_widths),
        "choice": ("Carry forms", choice),
    }
    for table in arguments.tables:
        if table == "cell":
            status = cell_tables(points, arguments.workers)
            if status:
                return status
            continue
        if table == "pins":
            run_pins("Input pins", {**forms(), "cell": ("es_slice_ripple_1", cell_variant())} if CDL.exists() else forms(),
                     points, arguments.workers)
            continue
        title, variants = tables[table]
        run_table(title, variants(), points, arguments.workers, arguments.quick)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
