"""The peers bench's carry and sum figures of es_slice_ripple_1 and fa_1, from a deck of our own.

Run from the project's root after a run of the peers bench, with the corner's run folder:
build/venv/bin/python study/slice_peers_second_opinion.py build/signoff/eslice/spec/peers/tt
"""

import re
import subprocess
import sys
from pathlib import Path

COMMAND = "build/venv/bin/python study/slice_peers_second_opinion.py"
RUNS = Path("build/study/slice_peers_second_opinion")

DRIVER = "sky130_fd_sc_hd__buf_1"
LOAD = "sky130_fd_sc_hd__inv_1"
LOADS = 4

# CI rises at the first edge and falls at the second, ns; each step lasts until the next edge
EDGES = (2.0, 22.0)
STEP = 20.0
RAMP = 0.05
MAX_STEP_PS = 2

CELLS = {
    "slice": ("es_slice_ripple_1", ("A", "B", "CI", "CIN", "VGND", "VPWR", "CO", "CON", "S")),
    "fa": ("sky130_fd_sc_hd__fa_1", ("A", "B", "CIN", "VGND", "VNB", "VPB", "VPWR", "COUT", "SUM")),
}
# our names for the kit's pins
SAME = {"CIN": "CI", "COUT": "CO", "SUM": "S"}

# (A, B) of each instance; with A != B the carry propagates, with A = B only S moves
SIDES = ((0, 0), (0, 1), (1, 0), (1, 1))


def header(folder):
    """The models, temperature and supply of signoff's own deck for this corner."""
    lines = []
    for line in (folder / "run.sp").read_text().splitlines():
        if line.startswith(".include cells.spice"):
            return lines
        if line.startswith((".lib", ".include", ".param", ".temp", ".option")):
            lines.append(line)
    raise SystemExit(f"{folder / 'run.sp'}: no .include of cells.spice")


def ramp(rising_first):
    low, high = ("0", "{vdd}") if rising_first else ("{vdd}", "0")
    first, second = EDGES
    return f"pwl(0n {low} {first}n {low} {first + RAMP}n {high} {second}n {high} {second + RAMP}n {low})"


def deck(folder):
    lines = [f"* carry and sum arcs of es_slice_ripple_1 and sky130_fd_sc_hd__fa_1, written by {COMMAND}"]
    lines += header(folder)
    lines += [f".include {(folder / 'cells.spice').resolve()}", "", "Vload vload 0 {vdd}",
              f"Vci ci_drive 0 {ramp(True)}", f"Vcin cin_drive 0 {ramp(False)}", ""]
    measures = []
    for a, b in SIDES:
        for key, (cell, ports) in CELLS.items():
            tag = f"{key}{a}{b}"
            lines.append(f"V{tag} {tag}_vdd 0 {{vdd}}")
            lines.append(f"V{tag}_a {tag}_a_drive 0 {'{vdd}' if a else '0'}")
            lines.append(f"V{tag}_b {tag}_b_drive 0 {'{vdd}' if b else '0'}")
            nets = []
            for port in ports:
                name = SAME.get(port, port) if key == "fa" else port
                if port in ("VGND", "VNB"):
                    nets.append("0")
                elif port in ("VPB", "VPWR"):
                    nets.append(f"{tag}_vdd")
                else:
                    nets.append(f"{tag}_{name.lower()}")
                if name in ("A", "B", "CI", "CIN"):
                    drive = f"{tag}_{name.lower()}_drive" if name in ("A", "B") else f"{name.lower()}_drive"
                    lines.append(f"X{tag}_{name.lower()}_buf {drive} 0 0 {tag}_vdd {tag}_vdd {tag}_{name.lower()} {DRIVER}")
                elif name in ("CO", "CON", "S"):
                    for index in range(LOADS):
                        lines.append(f"X{tag}_{name.lower()}_load{index} {tag}_{name.lower()} 0 0 vload vload "
                                     f"{tag}_{name.lower()}_load{index} {LOAD}")
            lines.append(f"X{tag} {' '.join(nets)} {cell}")

            # the output's direction after each CI edge follows from the adder's function
            for edge, ci in zip(EDGES, (1, 0)):
                carry = (a & b) | (ci & (a ^ b))
                total = a ^ b ^ ci
                rising = "RISE" if ci else "FALL"
                outputs = [("s", total)] + ([("co", carry)] if a != b else [])
                for output, value in outputs:
                    measures.append(f".meas tran {tag}_{output}_{ci} TRIG v(ci_drive) VAL={{vdd/2}} {rising}=1 "
                                    f"TARG v({tag}_{output}) VAL={{vdd/2}} {'RISE' if value else 'FALL'}=1")
                measures.append(f".meas tran {tag}_q_{ci} INTEG i(V{tag}) FROM={edge}n TO={edge + STEP}n")
            lines.append("")
    lines += measures
    lines += ["", ".option method=gear reltol=1e-4", ".control", "set num_threads=1",
              f"tran 10p {EDGES[1] + STEP}n 0 {MAX_STEP_PS}p", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def measured(log):
    values = {}
    for line in log.splitlines():
        match = re.match(r"^(\w+)\s*=\s*([-+\d.eE]+)", line.strip())
        if match:
            values[match[1]] = float(match[2])
    return values


def figures(values, vdd):
    """Worst carry and sum delays (ps) and mean energies (fJ) of each cell, as the peers bench defines them."""
    found = {}
    for key in CELLS:
        wanted = [f"{key}{a}{b}_co_{ci}" for a, b in SIDES if a != b for ci in (1, 0)]
        summed = [f"{key}{a}{b}_s_{ci}" for a, b in SIDES for ci in (1, 0)]
        missing = [name for name in wanted + summed if name not in values]
        if missing:
            raise SystemExit(f"ngspice printed no {', '.join(missing)}")
        found[key, "carry_delay_ps"] = max(values[name] for name in wanted) * 1e12
        found[key, "sum_delay_ps"] = max(values[name] for name in summed) * 1e12
        for arc, sides in (("carry", [side for side in SIDES if side[0] != side[1]]),
                           ("sum", [side for side in SIDES if side[0] == side[1]])):
            charges = [values[f"{key}{a}{b}_q_{ci}"] for a, b in sides for ci in (1, 0)]
            found[key, f"{arc}_energy_fj"] = -sum(charges) / len(charges) * vdd * 1e15
    return found


def bench(folder):
    """The figures that the peers bench printed in this run folder."""
    values = measured((folder / "post.log").read_text())
    return {name.removeprefix("slice_ripple_"): value for name, value in values.items() if name.startswith("slice_ripple_")}


def main(argv):
    if len(argv) != 1:
        print(f"usage: {COMMAND} PEERS_RUN_FOLDER", file=sys.stderr)
        return 2
    folder = Path(argv[0])
    corner = folder.name
    vdd = next(float(line.split("=")[1]) for line in header(folder) if line.startswith(".param vdd="))
    runs = RUNS / corner
    runs.mkdir(parents=True, exist_ok=True)
    (runs / "deck.sp").write_text(deck(folder))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=runs, capture_output=True, text=True)
    (runs / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise SystemExit(f"ngspice failed, see {runs / 'run.log'}")
    ours = figures(measured(done.stdout), vdd)
    printed = bench(folder)

    print(f"| {corner} | bench | deck | bench over deck |")
    print("|---|---|---|---|")
    for name in ("carry_delay_ps", "sum_delay_ps", "carry_energy_fj", "sum_energy_fj"):
        for key, prefix in (("slice", ""), ("fa", "peer_")):
            arc, unit = name.split("_", 1)
            printed_name = f"{arc}_{prefix}{unit}"
            print(f"| {key} {name} | {printed[printed_name]:.4g} | {ours[key, name]:.4g} | "
                  f"{printed[printed_name] / ours[key, name]:.4f} |")
    for name in ("carry_delay", "sum_delay", "carry_energy", "sum_energy"):
        unit = "ps" if name.endswith("delay") else "fj"
        ratio = ours["slice", f"{name}_{unit}"] / ours["fa", f"{name}_{unit}"]
        print(f"| {name}_ratio | {printed[f'{name}_ratio']:.4f} | {ratio:.4f} | {printed[f'{name}_ratio'] / ratio:.4f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
