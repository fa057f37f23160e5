"""The study's slice-alone and eight-bit chain measurements at the skewed and fast corners, cold: do held rails stay clear of half VDD?"""

import sys
from concurrent.futures import ProcessPoolExecutor

from common import RUNS, study

POINTS = [("sf", -40), ("ff", -40)]


def one(point):
    process, temp = point
    name, cell_ports, text = study.read_cdl()
    folder = RUNS / "chain_corners" / f"{process}_{temp}"
    alone = study.slice_alone(name, cell_ports, text, process, temp, folder / "alone")
    chained = study.eight_bits(name, cell_ports, text, process, temp, folder / "chain")
    return alone, chained


def main():
    with ProcessPoolExecutor(2) as pool:
        results = list(pool.map(one, POINTS))
    worst = 0.0
    print("| point | CI held, alone | CIN held, alone | BN held, alone | A or B held, chain | BN held, chain | "
          "carry held while P moves, chain | settled failures slice / fa_1 | delay ratio | energy ratio |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    for (process, temp), (alone, chained) in zip(POINTS, results):
        glitch, held = alone["glitch"], chained["glitch"]
        ratio = (max(chained["slice_rise"][0], chained["slice_fall"][0])
                 / max(chained["peer_rise"][0], chained["peer_fall"][0]))
        print(f"| {process} {temp} C | " + " | ".join(f"{glitch[port][0]:.1f} % ({glitch[port][1]})"
                                                      for port in ("CI", "CIN", "BN"))
              + f" | {held['pin'][0]:.1f} % ({held['pin'][1]}) | {held['bn'][0]:.1f} % ({held['bn'][1]}) | "
              f"{held['carry'][0]:.1f} % ({held['carry'][1]}) | {len(chained['slice_failures'])} / "
              f"{len(chained['peer_failures'])} | {ratio:.2f} | "
              f"{chained['slice_energy'] / chained['peer_energy']:.2f} |")
        worst = max(worst, glitch["CI"][0], glitch["CIN"][0], glitch["BN"][0], held["pin"][0], held["bn"][0],
                    held["carry"][0])
    print("FAIL" if worst >= 50 else "PASS", f"worst held-net dip {worst:.1f} % of VDD against half VDD")
    return 1 if worst >= 50 else 0


if __name__ == "__main__":
    sys.exit(main())
