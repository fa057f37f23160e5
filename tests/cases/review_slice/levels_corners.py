"""es_slice_ripple_1 alone, every ordered pair of legal vectors read 5 ns after each edge, at corners the study skips."""

import sys
from concurrent.futures import ProcessPoolExecutor

from common import RUNS, study

POINTS = [("ff", -40), ("ff", 100), ("fs", -40), ("fs", 100), ("sf", -40), ("sf", 100), ("ss", 125), ("tt", 125)]


def one(point):
    process, temp = point
    name, cell_ports, text = study.read_cdl()
    return study.slice_alone(name, cell_ports, text, process, temp, RUNS / "levels_corners" / f"{process}_{temp}")


def main():
    with ProcessPoolExecutor(2) as pool:
        results = list(pool.map(one, POINTS))
    failed = 0
    print("| point | VDD | worst output (% of VDD) | at A B CI | wrong readings | worst internal node | held CI / CIN / BN, worst dip |")
    print("|---|---|---|---|---|---|---|")
    for (process, temp), result in zip(POINTS, results):
        glitch = result["glitch"]
        dips = " / ".join(f"{glitch[port][0]:.1f} %" for port in ("CI", "CIN", "BN"))
        print(f"| {process} {temp} C | {study.VDD[process]} | {result['rail']:.3g} ({result['rail_port']}) | "
              f"{result['rail_at']} | {result['errors']} | {result['inner']:.3g} % | {dips} |")
        failed += result["rail"] > 2 or result["errors"] > 0
    print("FAIL" if failed else "PASS", f"{failed} of {len(POINTS)} points miss 2 % or read a wrong output")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
