"""Sizing attempts of es_fah10r_1 on the schematic, through the levels walk of all 56 transitions.

Run from the project's root with PDK_ROOT set:
python3 study/fah10r_attempts.py [probe|sweep|polarity|skew|keeper|range|mismatch ...] [--workers N]
Each variant is a copy of the cell's circuit with its own widths, in its own run folder under
build/study/fah10r. The tables print rail_pct (worst distance of S or CO from its rail, % of VDD)
and errors (readings of 56 with S or CO on the wrong side of VDD/2). The mismatch table needs
build/extracted/es_fah10r_1.spice (make) for the wiring capacitance that it adds to each copy.
"""

import argparse
import itertools
import os
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from eslice import levels  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "study" / "fah10r"
POINTS = (("tt", 25), ("ss", 100), ("tt", -40), ("ss", -40))
VDD = {"tt": 1.8, "ss": 1.6}

# the widths in cells/es_fah10r_1/es_fah10r_1.cdl; pr and nr are the carry's restoring inverter
CELL = dict(pi=0.42, ni=0.65, pg=1.35, ng=1.3, px=0.675, nx=1.3, ps=1.35, ns=1.3,
            pc=1.35, nc=1.3, p1=0.675, n1=0.55, pr=0.42, nr=0.42, p2=0.675, n2=0.65)

# the cell's first widths, on which the tables probe to range were run
FIRST = dict(pi=0.42, ni=0.65, pg=0.675, ng=0.65, px=0.42, nx=0.65, ps=0.675, ns=0.65,
             pc=0.675, nc=0.65, p1=0.55, n1=0.42, p2=0.675, n2=0.65)
LEAST = {name: 0.42 for name in FIRST}

EXTRACTED = ROOT / "build" / "extracted" / "es_fah10r_1.spice"
# as many seeds as the samples of the mismatch rows in signoff/eslice.toml
SEEDS = range(1, 17)


def wiring():
    """The wiring capacitors of the extracted cell, whose node names the copies share."""
    if not EXTRACTED.is_file():
        sys.exit(f"{EXTRACTED}: no such file; run make first")
    capacitors = [line for line in EXTRACTED.read_text().splitlines() if line.startswith("Cw")]
    if not capacitors:
        sys.exit(f"{EXTRACTED}: no wiring capacitors")
    return capacitors


def circuit(name, widths, gate="XN", keeper="", keeper_length=0.15, inverted_sum=False, wired=False):
    """The core, sum and carry pass pairs and two restoring inverters on each output.

    gate: the node on the carry pass pair's gates, XN (the restored XNOR) or X (the GDI node).
    keeper: "n", "p" or "np" adds feedback devices from each first inverter's output to its input.
    inverted_sum: the sum pair passes the complement of S, and one inverter (p1, n1) restores it.
    wired: the inner nodes take the extracted cell's names and wiring capacitors.
    """
    w = dict(widths)
    w.setdefault("pr", w["p1"])
    w.setdefault("nr", w["n1"])
    lines = [
        f".subckt {name} A B CI VGND VNB VPB VPWR CO S",
        f"XMPI BN B VPWR VPB sky130_fd_pr__pfet_01v8 w={w['pi']} l=0.15",
        f"XMNI BN B VGND VNB sky130_fd_pr__nfet_01v8 w={w['ni']} l=0.15",
        f"XMPG X A B VPB sky130_fd_pr__pfet_01v8 w={w['pg']} l=0.15",
        f"XMNG X A BN VNB sky130_fd_pr__nfet_01v8 w={w['ng']} l=0.15",
        f"XMPX XN X VPWR VPB sky130_fd_pr__pfet_01v8 w={w['px']} l=0.15",
        f"XMNX XN X VGND VNB sky130_fd_pr__nfet_01v8 w={w['nx']} l=0.15",
        f"XMPS SM CI {'XN' if inverted_sum else 'X'} VPB sky130_fd_pr__pfet_01v8 w={w['ps']} l=0.15",
        f"XMNS SM CI {'X' if inverted_sum else 'XN'} VNB sky130_fd_pr__nfet_01v8 w={w['ns']} l=0.15",
    ]
    if gate == "XN":
        lines += [f"XMPC CM XN CI VPB sky130_fd_pr__pfet_01v8 w={w['pc']} l=0.15",
                  f"XMNC CM XN A VNB sky130_fd_pr__nfet_01v8 w={w['nc']} l=0.15"]
    else:
        lines += [f"XMPC CM X A VPB sky130_fd_pr__pfet_01v8 w={w['pc']} l=0.15",
                  f"XMNC CM X CI VNB sky130_fd_pr__nfet_01v8 w={w['nc']} l=0.15"]
    for node, inverted, out, restore in (("SM", "SN", "S", "1"), ("CM", "CN", "CO", "r")):
        if out == "S" and inverted_sum:
            lines += [f"XMPSR S SM VPWR VPB sky130_fd_pr__pfet_01v8 w={w['p1']} l=0.15",
                      f"XMNSR S SM VGND VNB sky130_fd_pr__nfet_01v8 w={w['n1']} l=0.15"]
            continue
        lines += [
            f"XMP{out}R {inverted} {node} VPWR VPB sky130_fd_pr__pfet_01v8 w={w['p' + restore]} l=0.15",
            f"XMN{out}R {inverted} {node} VGND VNB sky130_fd_pr__nfet_01v8 w={w['n' + restore]} l=0.15",
            f"XMP{out}O {out} {inverted} VPWR VPB sky130_fd_pr__pfet_01v8 w={w['p2']} l=0.15",
            f"XMN{out}O {out} {inverted} VGND VNB sky130_fd_pr__nfet_01v8 w={w['n2']} l=0.15",
        ]
        if "n" in keeper:
            lines.append(f"XMK{out}N {node} {inverted} VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l={keeper_length}")
        if "p" in keeper:
            lines.append(f"XMK{out}P {node} {inverted} VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l={keeper_length}")
    if wired:
        inner = ("BN", "XN", "X", "SM", "SN", "CM", "CN")
        lines = [" ".join(word.lower() if word in inner else word for word in line.split()) for line in lines]
        lines += wiring()
    lines.append(f".ends {name}")
    return "\n".join(lines)


def variant_cell(key):
    return levels.Cell(
        key="fa", name=f"study_{key}", like="es_fah10r_1",
        outputs={"CO": levels.full_carry, "S": levels.full_sum},
        figures=(levels.Figure("rail_pct", "rail", ("CO", "S")),
                 levels.Figure("errors", "errors", ("CO", "S"))),
    )


def simulate(job):
    """One variant at one corner and temperature: (rail_pct, errors), or the reason it gave none.

    A seed above 0 takes one sample of the kit's mismatch models (the corner's _mm section).
    """
    key, options, process, temp, *rest = job
    seed = rest[0] if rest else 0
    cell = variant_cell(key)
    folder = RUNS / (f"{key}_{process}_{temp}" + (f"_{seed}" if seed else ""))
    folder.mkdir(parents=True, exist_ok=True)
    pdk = os.environ["PDK_ROOT"]
    lines = [
        f"* es_fah10r_1 study variant {key} at {process}, {temp} C, generated by study/fah10r_attempts.py",
        f".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice {process}{'_mm' if seed else ''}",
        f".option seed={seed}" if seed else "",
        f".temp {temp}",
        f".param vdd={VDD[process]}",
        f".include {pdk}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
        circuit(cell.name, **options),
        *levels.deck((cell,)).splitlines()[1:],
    ]
    (folder / "deck.sp").write_text("\n".join(lines))
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        return "ngspice failed"
    try:
        figures = levels.post(folder, (cell,))
    except levels.LevelsError as error:
        # a strong keeper pulls an input's buffer off its rail, for one
        return "input off its rail" if "reads" in str(error) else "no figures"
    return figures["rail_pct"], figures["errors"]


def run_table(table, title, variants, points, workers):
    keys = {label: f"{table}{index}" for index, label in enumerate(variants)}
    jobs = [(keys[label], options, process, temp) for label, options in variants.items() for process, temp in points]
    with ProcessPoolExecutor(workers) as pool:
        results = dict(zip([(job[0], job[2], job[3]) for job in jobs], pool.map(simulate, jobs)))
    print(f"\n{title}")
    print("| variant | " + " | ".join(f"{process} {temp} C" for process, temp in points) + " |")
    print("|---" * (len(points) + 1) + "|")
    for label, key in keys.items():
        cells = []
        for process, temp in points:
            result = results[(key, process, temp)]
            cells.append(result if isinstance(result, str) else f"{result[0]:.3g} % / {result[1]}")
        print(f"| {label} | " + " | ".join(cells) + " |")
    sys.stdout.flush()
    return results


def probe():
    """Which node gates the carry pass pair."""
    return {
        "X gates carry, least widths": dict(widths=LEAST, gate="X"),
        "XN gates carry, least widths": dict(widths=LEAST, gate="XN"),
        "XN gates carry, 0.84 pass devices": dict(widths=dict(LEAST, ps=0.84, ns=0.84, pc=0.84, nc=0.84), gate="XN"),
        "first sizing": dict(widths=FIRST),
    }


def sweep():
    """108 sizings in which the devices that share a diffusion strip share a width."""
    variants = {}
    for n, p, restore_p, restore_n, gdi_p in itertools.product(
            [0.42, 0.53, 0.65], [0.42, 0.55, 0.675], [0.55, 0.675], [0.42, 0.53, 0.65], [0.42, 0.675]):
        widths = dict(pi=p, ni=n, pg=gdi_p, ng=n, px=p, nx=n, ps=gdi_p, ns=n, pc=0.675, nc=0.65,
                      p1=restore_p, n1=restore_n, p2=restore_p, n2=restore_n)
        variants[f"n{n} p{p} r{restore_p}/{restore_n} g{gdi_p}"] = dict(widths=widths)
    return variants


def skew():
    """First restoring inverters and the XNOR inverter skewed high, pfets up to 3.4 um."""
    return {f"XNOR inverter p {px}, first inverters p {p1} n 0.42": dict(widths=dict(FIRST, px=px, nx=0.42, p1=p1, n1=0.42))
            for px, p1 in itertools.product([0.675, 1.35, 2.0], [1.35, 2.0, 2.7, 3.4])}


def polarity():
    """The sum pair passes !S and one inverter restores it."""
    return {f"one sum inverter {p} / {n}": dict(widths=dict(FIRST, p1=p, n1=n), inverted_sum=True)
            for p, n in itertools.product([0.42, 0.55, 0.675, 1.0], [0.42, 0.53, 0.65])}


def keeper():
    """Feedback devices from each first inverter's output to its input, 0.42 um wide."""
    return {f"{kind} keeper, l = {length}": dict(widths=FIRST, keeper=kind, keeper_length=length)
            for kind, length in itertools.product(["n", "p", "np"], [0.15, 0.5, 1.0, 2.0])}


def mismatch():
    """The first sizing, the cell and single changes from the cell, with the extracted wiring."""
    changes = {
        "cell": {},
        "GDI nfet 1.0": dict(ng=1.0),
        "GDI pfet 0.675": dict(pg=0.675),
        "sum and carry pfets 0.675": dict(ps=0.675, pc=0.675),
        "carry pass nfet 0.65": dict(nc=0.65),
        "sum restoring inverter 1.35 / 1.1": dict(p1=1.35, n1=1.1),
        "sum restoring inverter 0.675 / 0.42": dict(n1=0.42),
        "sum restoring inverter 0.55 / 0.42": dict(p1=0.55, n1=0.42),
        "XNOR inverter nfet 0.65": dict(nx=0.65),
        "XNOR inverter 0.42 / 0.65": dict(px=0.42, nx=0.65),
        "XNOR inverter 1.35 / 1.3": dict(px=1.35),
    }
    variants = {"first sizing": dict(widths=FIRST, wired=True)}
    variants.update({label: dict(widths=dict(CELL, **change), wired=True) for label, change in changes.items()})
    return variants


def run_mismatch(variants, points, seeds, workers):
    """Each variant over mismatch samples: samples over 2 %, samples with a wrong reading, worst rail_pct."""
    keys = {label: f"mismatch{index}" for index, label in enumerate(variants)}
    jobs = [(keys[label], options, process, temp, seed)
            for label, options in variants.items() for process, temp in points for seed in seeds]
    with ProcessPoolExecutor(workers) as pool:
        results = list(pool.map(simulate, jobs))
    print(f"\nMismatch samples, seeds {seeds[0]} to {seeds[-1]}: over 2 % / with a wrong reading / worst rail_pct")
    print("| variant | " + " | ".join(f"{process} {temp} C" for process, temp in points) + " |")
    print("|---" * (len(points) + 1) + "|")
    for label, key in keys.items():
        cells = []
        for process, temp in points:
            chosen = [result for job, result in zip(jobs, results) if job[0] == key and job[2:4] == (process, temp)]
            failed = sum(1 for result in chosen if isinstance(result, str))
            over = failed + sum(1 for result in chosen if not isinstance(result, str) and result[0] > 2)
            wrong = failed + sum(1 for result in chosen if not isinstance(result, str) and result[1] > 0)
            worst = max((result[0] for result in chosen if not isinstance(result, str)), default=float("nan"))
            cells.append(f"{over} / {wrong} / {worst:.3g} %" + (f" ({failed} runs gave no figures)" if failed else ""))
        print(f"| {label} | " + " | ".join(cells) + " |")
    sys.stdout.flush()


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 study/fah10r_attempts.py")
    parser.add_argument("tables", nargs="*", default=["probe", "skew", "keeper", "range"])
    parser.add_argument("--workers", type=int, default=4)
    arguments = parser.parse_args(argv)
    temperatures = [-40, -20, 0, 25, 40, 55, 70, 85, 100]
    for table in arguments.tables:
        if table == "probe":
            run_table(table, "Carry gate and the cell, rail_pct / errors", probe(), POINTS, arguments.workers)
        elif table == "sweep":
            run_table(table, "Attempt 1, sizing sweep", sweep(), (("ss", 55), ("tt", -20)), arguments.workers)
        elif table == "polarity":
            run_table(table, "Sum of the other polarity", polarity(), (("ss", 55), ("tt", -20)), arguments.workers)
        elif table == "skew":
            run_table(table, "Attempt 2, skewed restoring inverters", skew(), POINTS, arguments.workers)
        elif table == "keeper":
            run_table(table, "Attempt 3, keepers", keeper(), POINTS, arguments.workers)
        elif table == "range":
            points = [(process, temp) for process in ("tt", "ss") for temp in temperatures]
            run_table(table, "The cell over temperature", {"cell": dict(widths=CELL)}, points, arguments.workers)
        elif table == "mismatch":
            run_mismatch(mismatch(), (("tt", 25), ("ss", 100), ("tt", 0)), list(SEEDS), arguments.workers)
        else:
            parser.error(f"unknown table {table}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
