"""Eight es_slice_ripple_1 from power-up with CIN = CI at bit 0 for some steps: what they read, and whether they recover."""

import sys
from concurrent.futures import ProcessPoolExecutor

from common import RUNS, header, ngspice, study
from eslice import levels

BITS = 8
STEP = 20.0
READ = 19.0
RAMP_SUPPLY = 1.0

# (A, B, CI, CIN at bit 0)
STEPS = [
    (0xFF, 0x00, 0, 0),
    (0xFF, 0x00, 0, 1),
    (0xFF, 0x00, 1, 1),
    (0xFF, 0x00, 1, 0),
    (0x0F, 0x00, 0, 0),
    (0x0F, 0x00, 0, 1),
    (0xA5, 0x5B, 1, 1),
    (0xA5, 0x5B, 1, 0),
]


def deck(process, temp):
    name, cell_ports, text = study.read_cdl()
    vdd = study.VDD[process]
    edges = [STEP * index for index in range(1, len(STEPS))]
    lines = header("eight slices from power-up, CIN at bit 0 driven on its own", process, temp,
                   "tests/cases/review_slice/illegal_cin.py") + [text, ""]

    # the supply ramps from 0 V, so nothing starts from an operating point of the final state
    lines.append(f"Vvdd vdd 0 pwl(0 0 {RAMP_SUPPLY}n {vdd})")
    sources = {f"a{bit}": [(a >> bit) & 1 for a, _, _, _ in STEPS] for bit in range(BITS)}
    sources.update({f"b{bit}": [(b >> bit) & 1 for _, b, _, _ in STEPS] for bit in range(BITS)})
    sources["c0"] = [ci for _, _, ci, _ in STEPS]
    sources["cn0"] = [cin for _, _, _, cin in STEPS]
    for net, values in sources.items():
        lines.append(f"V{net} {net}_drive 0 {levels.pwl(values, edges)}")
        lines.append(f"X{net}_buf {net}_drive 0 0 vdd vdd {net} {study.DRIVER}")
    for bit in range(BITS):
        nets = {"A": f"a{bit}", "B": f"b{bit}", "CI": f"c{bit}", "CIN": f"cn{bit}", "VGND": "0", "VNB": "0",
                "VPB": "vdd", "VPWR": "vdd", "CO": f"c{bit + 1}", "CON": f"cn{bit + 1}", "S": f"s{bit}"}
        lines.append(f"Xs{bit} {' '.join(nets[port] for port in cell_ports)} {name}")
    outputs = [f"s{bit}" for bit in range(BITS)] + [f"c{BITS}", f"cn{BITS}"]
    for net in outputs:
        lines.append(f"X{net}_load {net} 0 0 vdd vdd {net}_load {study.LOAD}")
    columns = ["v(vdd)"] + [f"v({net})" for net in outputs] + [f"v(c{bit})" for bit in range(BITS)]
    columns += [f"v(cn{bit})" for bit in range(BITS)]
    stop = edges[-1] + STEP
    return "\n".join(lines + study.control(stop, 10, "chain.txt", columns)), columns


def one(point):
    process, temp = point
    folder = RUNS / "illegal_cin" / f"{process}_{temp}"
    text, columns = deck(process, temp)
    ngspice(folder, text)
    data = levels.read_data(folder / "chain.txt", columns)
    rows = []
    for index, (a, b, ci, cin) in enumerate(STEPS):
        at = (STEP * index + READ) * 1e-9
        vdd = levels.sample(data["time"], data["v(vdd)"], at)
        total = a + b + ci
        expected = {f"s{bit}": (total >> bit) & 1 for bit in range(BITS)}
        expected[f"c{BITS}"] = (total >> BITS) & 1
        expected[f"cn{BITS}"] = 1 - expected[f"c{BITS}"]
        read = {net: levels.sample(data["time"], data[f"v({net})"], at) for net in expected}
        worst = max(100 * abs(read[net] - value * vdd) / vdd for net, value in expected.items())
        word = sum((read[f"s{bit}"] > vdd / 2) << bit for bit in range(BITS))
        rows.append((index, a, b, ci, cin, total & 0xFF, word, read[f"c{BITS}"] > vdd / 2, read[f"cn{BITS}"] > vdd / 2,
                     worst))
    return rows


def main():
    points = [("tt", 25), ("ss", -40)]
    with ProcessPoolExecutor(2) as pool:
        results = list(pool.map(one, points))
    failed = 0
    for (process, temp), rows in zip(points, results):
        print(f"\n{process} {temp} C, read {READ:g} ns after each edge (step 0 is power-up)")
        print("| step | A | B | CI | CIN | legal | S expected | S read | CO, CON read | worst output from its rail (%) |")
        print("|---|---|---|---|---|---|---|---|---|---|")
        for index, a, b, ci, cin, expected, word, co, con, worst in rows:
            legal = ci != cin
            print(f"| {index} | {a:02X} | {b:02X} | {ci} | {cin} | {'yes' if legal else 'no'} | {expected:02X} | "
                  f"{word:02X} | {int(co)}, {int(con)} | {worst:.3g} |")
            failed += legal and worst > 2
    print("FAIL" if failed else "PASS", f"{failed} legal readings miss 2 % after an illegal step")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
