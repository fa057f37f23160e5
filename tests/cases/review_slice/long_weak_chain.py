"""32 es_slice_ripple_1 in a row, every input through clkinvlp_2 and 10 fF, CIN made from CI by a second clkinvlp_2."""

import random
import sys
from concurrent.futures import ProcessPoolExecutor

from common import RUNS, header, ngspice, study
from eslice import chain, levels

BITS = 32
MASK = (1 << BITS) - 1
STEP = 20.0
READ = 19.95
DRIVER = "sky130_fd_sc_hd__clkinvlp_2"
WIRE = 10e-15
SEED = 20261221


def steps():
    generator = random.Random(SEED)
    directed = [(MASK, 0, 0), (MASK, 0, 1), (MASK, 0, 0), (0, MASK, 0), (0, MASK, 1), (0, MASK, 0)]
    return directed + [(generator.getrandbits(BITS), generator.getrandbits(BITS), generator.randrange(2))
                       for _ in range(16)]


def deck(process, temp, sequence):
    name, cell_ports, text = study.read_cdl()
    edges = [study.CHAIN_START + STEP * index for index in range(len(sequence) - 1)]
    lines = header(f"{BITS} slices driven by {DRIVER}", process, temp,
                   "tests/cases/review_slice/long_weak_chain.py") + [text, "", "Vvdd vdd 0 {vdd}"]

    # the driver inverts, so each source carries the complement
    sources = {f"a{bit}": [1 - ((a >> bit) & 1) for a, _, _ in sequence] for bit in range(BITS)}
    sources.update({f"b{bit}": [1 - ((b >> bit) & 1) for _, b, _ in sequence] for bit in range(BITS)})
    sources["c0"] = [1 - ci for _, _, ci in sequence]
    inputs, wires = [], []
    for net, values in sources.items():
        lines.append(f"V{net} {net}_drive 0 {levels.pwl(values, edges)}")
        lines.append(f"X{net}_drv {net}_drive 0 0 vdd vdd {net} {DRIVER}")
        inputs.append(net)
    lines.append(f"Xcn0_drv c0 0 0 vdd vdd cn0 {DRIVER}")
    inputs.append("cn0")
    for bit in range(BITS):
        nets = {"A": f"a{bit}", "B": f"b{bit}", "CI": f"c{bit}", "CIN": f"cn{bit}", "VGND": "0", "VNB": "0",
                "VPB": "vdd", "VPWR": "vdd", "CO": f"c{bit + 1}", "CON": f"cn{bit + 1}", "S": f"s{bit}"}
        lines.append(f"Xs{bit} {' '.join(nets[port] for port in cell_ports)} {name}")
        wires += [f"xs{bit}.{net.lower()}" for net in study.internal_nets(text, cell_ports)]
        if bit < BITS - 1:
            wires += [f"c{bit + 1}", f"cn{bit + 1}"]
    outputs = [f"s{bit}" for bit in range(BITS)] + [f"c{BITS}"]
    wires.append(f"cn{BITS}")
    for net in outputs:
        lines.append(f"X{net}_load {net} 0 0 vdd vdd {net}_load {study.LOAD}")
    for index, net in enumerate(inputs):
        lines.append(f"Ci{index} {net} 0 {WIRE:g}")
    for index, net in enumerate(wires):
        lines.append(f"Cw{index} {net} 0 {study.NODE_WIRE:g}")
    for index, net in enumerate(outputs):
        lines.append(f"Co{index} {net} 0 {study.OUTPUT_WIRE:g}")
    columns = ["v(vdd)"] + [f"v({net})" for net in outputs]
    columns += [f"v(c{bit})" for bit in range(BITS)] + [f"v(cn{bit})" for bit in range(BITS + 1)]
    stop = edges[-1] + STEP
    return "\n".join(lines + study.control(stop, 10, "chain.txt", columns)), edges, columns


def one(point):
    process, temp = point
    sequence = steps()
    text, edges, columns = deck(process, temp, sequence)
    folder = RUNS / "long_weak_chain" / f"{process}_{temp}"
    ngspice(folder, text)
    data = levels.read_data(folder / "chain.txt", columns)
    vdd = study.VDD[process]
    outputs = [f"v(s{bit})" for bit in range(BITS)] + [f"v(c{BITS})"]

    # carry delay with every bit propagating, from the CI source's edge
    delay = (0.0, "")
    for index in range(1, len(sequence)):
        (a, b, ci), before = sequence[index], sequence[index - 1]
        if (a, b) == before[:2] and ci != before[2] and a ^ b == MASK:
            edge = edges[index - 1] * 1e-9
            found = chain.worst_delay(data, outputs, vdd / 2, edge + levels.RAMP * 0.5e-9, edge + READ * 1e-9)
            delay = max(delay, found)

    # every output right and within 2 % before the next edge
    failures = []
    for index in range(1, len(sequence)):
        a, b, ci = sequence[index]
        total = a + b + ci
        expected = {f"v(s{bit})": (total >> bit) & 1 for bit in range(BITS)}
        expected[f"v(c{BITS})"] = (total >> BITS) & 1
        at = (edges[index - 1] + READ) * 1e-9
        failures += [(index, column, distance)
                     for column, distance in chain.settled_failures(data, expected, vdd, at, 2.0)]
    return delay, failures, len(sequence) - 1


def main():
    points = [("tt", 25), ("ss", -40)]
    with ProcessPoolExecutor(2) as pool:
        results = list(pool.map(one, points))
    failed = 0
    print(f"| point | worst carry delay through {BITS} bits | last output | steps | readings off by more than 2 % |")
    print("|---|---|---|---|---|")
    for (process, temp), (delay, failures, count) in zip(points, results):
        print(f"| {process} {temp} C | {delay[0] * 1e9:.2f} ns | {delay[1]} | {count} | {len(failures)} "
              f"{failures[:3] if failures else ''} |")
        failed += bool(failures)
    print("FAIL" if failed else "PASS", f"{failed} points read an output off its rail {READ:g} ns after an edge")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
