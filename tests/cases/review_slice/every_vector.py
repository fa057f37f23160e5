"""es_slice_ripple_1 alone over every ordered pair of all 16 input vectors, CIN free, against the full adder of A, B and CI."""

import sys

from common import RUNS, study
from eslice import slices

EVERY = slices.Slice(("A", "B", "CI", "CIN"), {"CO": slices.carry, "CON": lambda v: 1 - slices.carry(v),
                                               "S": slices.total})


def main():
    study.form_of = lambda cell_ports: EVERY
    name, cell_ports, text = study.read_cdl()
    process, temp = "tt", 25
    result = study.slice_alone(name, cell_ports, text, process, temp, RUNS / "every_vector" / f"{process}_{temp}")

    # the readings again, split by whether the vector keeps CIN = !CI
    folder = RUNS / "every_vector" / f"{process}_{temp}"
    walk = slices.legal_walk(EVERY)
    edges = [study.levels.START + study.LEVEL_STEP * index for index in range(len(walk) - 1)]
    columns = ["v(vdd)"] + [f"v({port.lower()})" for port in (*EVERY.inputs, *EVERY.outputs)]
    data = study.levels.read_data(folder / "levels.txt", columns)
    times = [(edge + study.LEVEL_READ) * 1e-9 for edge in edges]
    records = slices.readings(EVERY, walk, times, data, lambda port: f"v({port.lower()})", "v(vdd)")
    legal = [record for record in records if record["inputs"]["CI"] != record["inputs"]["CIN"]]
    illegal = [record for record in records if record["inputs"]["CI"] == record["inputs"]["CIN"]]
    ports = tuple(EVERY.outputs)
    print(f"{process} {temp} C, {len(records)} readings 5 ns after each edge")
    print("| vectors | readings | worst output from the full adder's rail (% of VDD) | readings with a wrong output |")
    print("|---|---|---|---|")
    for label, group in (("legal, CIN = !CI", legal), ("illegal, CIN = CI", illegal), ("all", records)):
        worst = slices.worst_rail(group, ports)
        print(f"| {label} | {len(group)} | {worst[0]:.3g} ({worst[1]} at A B CI CIN = "
              f"{''.join(str(worst[2]['inputs'][port]) for port in EVERY.free)}) | {slices.errors(group, ports)} |")
    failed = result["rail"] > 2
    print("FAIL" if failed else "PASS", f"every ordered pair of input vectors, worst {result['rail']:.3g} % of VDD")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
