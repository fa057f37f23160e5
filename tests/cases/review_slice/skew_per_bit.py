"""Skew between the two carry rails at every bit boundary, from the chain data that `study/slice_ripple.py cell` leaves in build/."""

import sys

from common import ROOT, study
from eslice import chain, levels


def main():
    steps = study.directed() + study.adds()
    edges = [study.CHAIN_START + study.CHAIN_STEP * index for index in range(len(steps) - 1)]
    columns = [f"v({rail}{bit})" for rail in ("sc", "scn") for bit in range(study.BITS + 1)]
    print("| point | A B CI after the edge | CIN rail minus CI rail at bits 0 to 8 (ps) |")
    print("|---|---|---|")
    for process, temp in study.POINTS:
        path = ROOT / "build" / "study" / "slice_ripple" / f"cell_{process}_{temp}" / "chain" / "chain.txt"
        data = levels.read_data(path, columns)
        half = study.VDD[process] / 2
        for index, _ in study.propagate_edges(steps):
            edge = edges[index - 1] * 1e-9
            skews = []
            for bit in range(study.BITS + 1):
                times = [chain.settle_delay(data["time"], data[f"v({rail}{bit})"], half, edge,
                                            edge + study.CHAIN_READ * 1e-9) for rail in ("sc", "scn")]
                skews.append(f"{(times[1] - times[0]) * 1e12:+.0f}")
            a, b, ci = steps[index]
            print(f"| {process} {temp} C | {a:02X} {b:02X} {ci} | {' '.join(skews)} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
