"""The study's chain of eight slices beside eight fa_1, with 1 fF only on nodes that are wired, not on fa_1's two-device stack nodes."""

import os
import re
import sys
from collections import Counter
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from common import RUNS, study

EVERY_NODE = study.peer_internal_nets


def wired_nodes():
    """fa_1's internal nets that reach a gate or more than two diffusions; the rest join two series devices only."""
    text = (Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice").read_text()
    body = re.search(rf"^\.subckt {study.PEER} .*?^\.ends", text, re.M | re.S).group(0)
    diffusions, gates = Counter(), set()
    for line in body.splitlines()[1:-1]:
        words = line.split()
        drain, gate, source = words[1:4]
        diffusions.update([drain, source])
        gates.add(gate)
    internal = set(EVERY_NODE())
    return sorted(net for net in internal if net in gates or diffusions[net] > 2)


def one(task):
    process, temp, quick, fair = task
    if fair:
        study.peer_internal_nets = wired_nodes
    name, cell_ports, text = study.read_cdl()
    folder = RUNS / "fair_wiring" / f"{'fair' if fair else 'study'}_{process}_{temp}{'_quick' if quick else ''}"
    return study.eight_bits(name, cell_ports, text, process, temp, folder, quick)


def main():
    every = EVERY_NODE()
    kept = wired_nodes()
    print(f"fa_1 internal nets {len(every)}, wired {len(kept)}: {' '.join(kept)}")
    print(f"left without wire: {' '.join(sorted(set(every) - set(kept)))}")
    tasks = [("tt", 25, False, True), ("ss", -40, True, True)]
    with ProcessPoolExecutor(2) as pool:
        results = list(pool.map(one, tasks))
    print("\n| point | wiring | slice delay (ps) | fa_1 delay (ps) | delay ratio | energy ratio |")
    print("|---|---|---|---|---|---|")
    worst = 0.0
    for (process, temp, quick, fair), result in zip(tasks, results):
        mine = max(result["slice_rise"][0], result["slice_fall"][0])
        theirs = max(result["peer_rise"][0], result["peer_fall"][0])
        energy = "" if quick else f"{result['slice_energy'] / result['peer_energy']:.2f}"
        print(f"| {process} {temp} C | wired nodes only | {mine * 1e12:.0f} | {theirs * 1e12:.0f} | "
              f"{mine / theirs:.2f} | {energy} |")
        worst = max(worst, mine / theirs)
    print("FAIL" if worst > 0.5 else "PASS", f"delay ratio {worst:.2f} against the stretch row's 0.5")
    return 1 if worst > 0.5 else 0


if __name__ == "__main__":
    sys.exit(main())
