"""How much of the held-CI dip comes from the sum mux tying CI to CIN while P changes: the slice alone with its sum mux fed from copies of CI and CIN."""

import re
import sys
from concurrent.futures import ProcessPoolExecutor

from common import RUNS, study
from eslice import slices

POINTS = [("tt", 25), ("sf", -40)]
SPLIT = slices.Slice(("A", "B", "CI"), slices.DUAL.outputs,
                     {"CIN": lambda v: 1 - v["CI"], "CIS": lambda v: v["CI"], "CINS": lambda v: 1 - v["CI"]})


def split_cell():
    name, cell_ports, text = study.read_cdl()
    text = text.replace(name, "review_split_sum")
    text = re.sub(r"^(\.SUBCKT \S+ A B CI CIN)", r"\1 CIS CINS", text, flags=re.M)
    text = re.sub(r"^(XM[NP]SC SN \S+) CI ", r"\1 CIS ", text, flags=re.M)
    text = re.sub(r"^(XM[NP]SN SN \S+) CIN ", r"\1 CINS ", text, flags=re.M)
    return "review_split_sum", ("A", "B", "CI", "CIN", "CIS", "CINS") + cell_ports[4:], text


def one(task):
    process, temp, split = task
    if split:
        study.form_of = lambda cell_ports: SPLIT
        name, cell_ports, text = split_cell()
    else:
        name, cell_ports, text = study.read_cdl()
    folder = RUNS / "sum_mux_tie" / f"{'split' if split else 'cell'}_{process}_{temp}"
    return study.slice_alone(name, cell_ports, text, process, temp, folder)


def main():
    tasks = [(process, temp, split) for process, temp in POINTS for split in (False, True)]
    with ProcessPoolExecutor(2) as pool:
        results = list(pool.map(one, tasks))
    print("| point | sum mux fed from | CI held | CIN held | A held | BN held | worst output (% of VDD) |")
    print("|---|---|---|---|---|---|---|")
    for (process, temp, split), result in zip(tasks, results):
        glitch = result["glitch"]
        print(f"| {process} {temp} C | {'copies of CI and CIN' if split else 'CI and CIN (the cell)'} | "
              + " | ".join(f"{glitch[port][0]:.1f} % ({glitch[port][1]})" for port in ("CI", "CIN", "A", "BN"))
              + f" | {result['rail']:.2g} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
