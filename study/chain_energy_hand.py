"""Energy per add of es_dp8_ripple by hand, from the extracted capacitance and the switching count.

Run from the project's root on a run folder of the chain bench at tt (extracted):
python3 study/chain_energy_hand.py build/signoff/eslice/spec/chain/tt
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from eslice import add_vectors, chain, levels  # noqa: E402

VDD = 1.8
EPSILON_OX = 3.9 * 8.854e-12

# Kit tt parameters as ngspice's showmod prints them for the bins in use; the thresholds are the
# effective ones of an op point at |Vgs| = |Vds| = 1.8 V, 27 C, for each width. Lengths in m.
MODELS = {
    "sky130_fd_pr__nfet_01v8": dict(
        toxe=4.148e-9, dlc=9.87908e-9, overlap=2.44907e-10 + 0 + 1.4067e-12,
        cj=1.35e-3, mj=0.44, pb=0.729, cjsw=3.67354e-11, mjsw=0.0009, pbsw=0.2,
        cjswg=2.38233e-10, mjswg=0.8, pbswg=0.95578,
        vth={0.42: 0.7833, 0.52: 0.7751, 0.65: 0.7711}, n_type=True),
    "sky130_fd_pr__pfet_01v8": dict(
        toxe=4.23e-9, dlc=-3e-9, overlap=5.24893e-11 + 9.54827e-12 + 1.2e-11,
        cj=7.408e-4, mj=0.34629, pb=0.6587, cjsw=9.92614e-11, mjsw=0.29781, pbsw=0.7418,
        cjswg=2.40056e-10, mjswg=0.9274, pbswg=1.4338,
        vth={0.42: 0.6763, 0.5: 0.6228, 0.675: 0.5673}, n_type=False),
    "sky130_fd_pr__pfet_01v8_hvt": dict(
        toxe=4.23e-9, dlc=-2.56e-9, overlap=5.93202e-11 + 7.51389e-12 + 1.2e-11,
        cj=7.461e-4, mj=0.34629, pb=0.6587, cjsw=9.27832e-11, mjsw=0.26859, pbsw=0.7418,
        cjswg=2.4794e-10, mjswg=0.70393, pbswg=1.3925,
        vth={0.79: 0.8189, 1.0: 0.8395}, n_type=False),
}

SUPPLY = "supply"
LOAD_SUPPLY = "vload"
GROUND = "0"


# netlist

def subcircuits(path):
    """{name: (ports, devices, capacitors)} of a netlist with ad, as, pd and ps in um and um²."""
    found, current = {}, None
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            current = words[1]
            found[current] = (words[2:], [], [])
        elif words[0].lower() == ".ends":
            current = None
        elif current and words[0].startswith("X"):
            values = dict(word.split("=") for word in words[6:])
            scale = {"ad": 1e-12, "as": 1e-12}
            device = dict(name=words[0], drain=words[1], gate=words[2], source=words[3], body=words[4], model=words[5],
                          **{key: float(value) * scale.get(key, 1e-6) for key, value in values.items()})
            found[current][1].append(device)
        elif current and words[0].startswith("C"):
            found[current][2].append((words[1], words[2], float(words[3])))
    return found


def place(cells, cell, instance, nets):
    """Devices and capacitors of one instance, its inner nets named instance.net."""
    ports, devices, capacitors = cells[cell]
    if sorted(nets) != sorted(ports):
        raise SystemExit(f"{cell}: ports {ports}, mapped {sorted(nets)}")

    def name(net):
        return nets.get(net, f"{instance}.{net}")

    placed = [dict(device, drain=name(device["drain"]), gate=name(device["gate"]), source=name(device["source"]),
                   body=name(device["body"]), owner=instance) for device in devices]
    return placed, [(name(first), name(second), value, instance) for first, second, value in capacitors]


def ripple_side(cells):
    """The datapath side of the bench: buffers, es_dp8_ripple and the loads on its outputs."""
    devices, capacitors = [], []

    def add(placed):
        devices.extend(placed[0])
        capacitors.extend(placed[1])

    supplies = {"VGND": GROUND, "VNB": GROUND, "VPB": SUPPLY, "VPWR": SUPPLY}
    for pin in chain.INPUTS:
        add(place(cells, chain.DRIVER, f"buf_{pin}", dict(supplies, A=f"{pin}_drive", X=f"ripple_{pin}")))
    ports = {"CI": "ripple_ci", "CO": "ripple_co", "VGND": GROUND, "VPWR": SUPPLY}
    for bit in range(chain.BITS):
        ports.update({f"A[{bit}]": f"ripple_a{bit}", f"B[{bit}]": f"ripple_b{bit}", f"S[{bit}]": f"ripple_s{bit}"})
    add(place(cells, chain.RIPPLE.cell, "dp", ports))
    loads = {"VGND": GROUND, "VNB": GROUND, "VPB": LOAD_SUPPLY, "VPWR": LOAD_SUPPLY}
    for pin in chain.OUTPUTS:
        add(place(cells, chain.LOAD, f"load_{pin}", dict(loads, A=f"ripple_{pin}", Y=f"load_{pin}.Y")))
    return devices, capacitors


# logic

def carries(a, b, ci):
    """Carry into each bit and out of the last, c0 = CI to c8 = CO."""
    found = [ci]
    for bit in range(chain.BITS):
        x, y = (a >> bit) & 1, (b >> bit) & 1
        found.append(found[-1] if x ^ y else x)
    return found


def node_values(a, b, ci, carry=None):
    """Every net of the datapath side at rest after (A, B, CI), 0 or 1.

    carry, when given, holds the carry rails c0 to c8 as they stand part way through a ripple;
    each slice then shows its muxes and sum on its own carry in and its carry out as given.
    """
    carry = carries(a, b, ci) if carry is None else carry
    values = {SUPPLY: 1, LOAD_SUPPLY: 1, GROUND: 0}
    for pin, value in chain.input_values(a, b, ci).items():
        values.update({f"{pin}_drive": value, f"buf_{pin}.a_27_47": 1 - value, f"ripple_{pin}": value})
    values["dp.cin0"] = 1 - ci
    for bit in range(chain.BITS):
        x, y = (a >> bit) & 1, (b >> bit) & 1
        propagate = x ^ y
        mux = carry[bit] if propagate else x
        values.update({f"dp.xbit{bit}_bn": 1 - y, f"dp.xbit{bit}_p": propagate, f"dp.xbit{bit}_pn": 1 - propagate,
                       f"dp.xbit{bit}_mco": 1 - mux, f"dp.xbit{bit}_mcon": mux,
                       f"dp.xbit{bit}_sn": 1 - (propagate ^ carry[bit]), f"dp.cin{bit + 1}": 1 - carry[bit + 1],
                       f"ripple_s{bit}": propagate ^ carry[bit], f"load_s{bit}.Y": 1 - (propagate ^ carry[bit])})
        if bit < chain.BITS - 1:
            values[f"dp.c{bit + 1}"] = carry[bit + 1]
    values["ripple_co"], values["load_co.Y"] = carry[chain.BITS], 1 - carry[chain.BITS]
    return values


def ripple_states(before, after):
    """The states an add passes through: new inputs on the old carries, then one carry rail after another."""
    carry = [after[2]] + carries(*before)[1:]
    final = carries(*after)
    states = [node_values(*before)]
    for bit in range(chain.BITS + 1):
        carry[bit] = final[bit]
        state = node_values(*after, carry=list(carry))
        if state != states[-1]:
            states.append(state)
    return states


# charge

def junction_charge(device, terminal, reverse):
    """Charge stored in one drain or source junction at a reverse bias, C."""
    model = MODELS[device["model"]]
    area, perimeter, width = device["a" + terminal[0]], device["p" + terminal[0]], device["w"]

    def stored(zero_bias, grading, built_in):
        return zero_bias * built_in / (1 - grading) * ((1 + reverse / built_in) ** (1 - grading) - 1)

    return (stored(model["cj"] * area, model["mj"], model["pb"])
            + stored(model["cjsw"] * max(perimeter - width, 0), model["mjsw"], model["pbsw"])
            + stored(model["cjswg"] * width, model["mjswg"], model["pbswg"]))


def channel_charge(device, volts):
    """Gate charge of an inverted channel at rest: its overdrive times Cox W Leff."""
    model = MODELS[device["model"]]
    gate = volts[device["gate"]]
    ends = (volts[device["drain"]], volts[device["source"]])
    threshold = model["vth"][round(device["w"] * 1e6, 3)]
    overdrive = gate - min(ends) - threshold if model["n_type"] else max(ends) - gate - threshold
    oxide = EPSILON_OX / model["toxe"] * device["w"] * (device["l"] - 2 * model["dlc"])
    return max(overdrive, 0) * oxide * (1 if model["n_type"] else -1)


def step_charge(devices, capacitors, before, after):
    """{part: charge from the supply, C} between two states at rest.

    Every net that is high afterwards is held to the supply, so the supply and those nets form one
    node, and its charge changes by what every capacitance between it and the other nets takes on
    its side. The ideal sources and the loads' own supply charge their nets themselves.
    """
    own = {net for net, value in after.items() if value and not net.endswith("_drive")
           and net != LOAD_SUPPLY and not net.startswith("load_")} | {SUPPLY}
    old = {net: value * VDD for net, value in before.items()}
    new = {net: value * VDD for net, value in after.items()}
    parts = {}

    def add(part, owner, charge):
        key = (part, owner.split("_")[0] if owner != "dp" else "datapath")
        parts[key] = parts.get(key, 0.0) + charge

    def step(net):
        return new[net] - old[net]

    for first, second, value, owner in capacitors:
        if (first in own) != (second in own):
            mine, other = (first, second) if first in own else (second, first)
            add("wiring", owner, value * (step(mine) - step(other)))

    for device in devices:
        model = MODELS[device["model"]]
        for terminal in ("drain", "source"):
            net, body = device[terminal], device["body"]
            if (net in own) != (body in own):
                sign = 1 if model["n_type"] else -1
                charges = [junction_charge(device, terminal, sign * (volts[net] - volts[body])) for volts in (old, new)]
                n_side_own = (net in own) if model["n_type"] else (body in own)
                add("junctions", device["owner"], (charges[1] - charges[0]) * (1 if n_side_own else -1))
            gate = device["gate"]
            if (net in own) != (gate in own):
                mine, other = (net, gate) if net in own else (gate, net)
                add("overlaps", device["owner"], model["overlap"] * device["w"] * (step(mine) - step(other)))
        charges = [channel_charge(device, volts) for volts in (old, new)]
        share = (device["gate"] in own) - 0.5 * (device["drain"] in own) - 0.5 * (device["source"] in own)
        if charges[1] != charges[0] and share:
            add("channels", device["owner"], (charges[1] - charges[0]) * share)
    return parts


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else "build/signoff/eslice/spec/chain/tt")
    cells = subcircuits(folder / "cells.spice")
    devices, capacitors = ripple_side(cells)
    adds = add_vectors.read()
    steps, edges = chain.schedule(adds)
    first = len(chain.DIRECTED)

    data = levels.read_data(folder / chain.STEPS_FILE, ["i(Vripple_vdd)"])
    simulated, hand, totals = [], [], {}
    rippled = []
    for index in range(first, len(steps)):
        parts = step_charge(devices, capacitors, node_values(*steps[index - 1]), node_values(*steps[index]))
        for part, charge in parts.items():
            totals[part] = totals.get(part, 0.0) + charge
        hand.append(parts)
        states = ripple_states(steps[index - 1], steps[index])
        rippled.append(sum(sum(step_charge(devices, capacitors, old, new).values())
                           for old, new in zip(states, states[1:])))
        edge = edges[index - 1]
        simulated.append(chain.charge(data["time"], data["i(Vripple_vdd)"], edge * 1e-9, (edge + chain.STEP) * 1e-9))

    count = len(hand)
    print(f"{count} adds, {len(devices)} devices and {len(capacitors)} capacitors on the datapath side")
    for index, title in ((0, "part"), (1, "cells")):
        grouped = {}
        for key, charge in totals.items():
            grouped[key[index]] = grouped.get(key[index], 0.0) + charge
        print(f"| {title} | charge per add (fC) | energy per add (fJ) |")
        print("|---|---|---|")
        for name, charge in sorted(grouped.items(), key=lambda item: -item[1]):
            print(f"| {name} | {charge / count * 1e15:.2f} | {charge / count * VDD * 1e15:.2f} |")
    by_hand = sum(totals.values()) / count * VDD
    by_simulation = sum(simulated) / count * VDD
    print(f"| total by hand | {by_hand / VDD * 1e15:.2f} | {by_hand * 1e15:.2f} |")
    print(f"| simulated, the same windows | {by_simulation / VDD * 1e15:.2f} | {by_simulation * 1e15:.2f} |")
    print(f"hand over simulated: {by_hand / by_simulation:.3f}")
    by_ripple = sum(rippled) / count * VDD
    print(f"with each carry rail settling in turn: {by_ripple * 1e15:.2f} fJ per add, "
          f"{by_ripple / by_simulation:.3f} of the simulated figure")

    ratios = sorted(sum(parts.values()) / charge for parts, charge in zip(hand, simulated) if charge > 0)
    print(f"add by add, hand over simulated: least {ratios[0]:.2f}, median {ratios[len(ratios) // 2]:.2f}, "
          f"greatest {ratios[-1]:.2f}")

    # the add that moves the fewest input bits, part by part
    def moved(index):
        before, after = steps[first + index - 1], steps[first + index]
        return sum(bin(old ^ new).count("1") for old, new in zip(before, after))

    quiet = min(range(count), key=moved)
    before, after = steps[first + quiet - 1], steps[first + quiet]
    print(f"add {quiet + 1}: {', '.join(f'{value:#04x}' for value in before)} to "
          f"{', '.join(f'{value:#04x}' for value in after)}, {moved(quiet)} input bits")
    for (part, cells_of), charge in sorted(hand[quiet].items(), key=lambda item: -item[1]):
        print(f"  {part}, {cells_of}: {charge * 1e15:.2f} fC")
    print(f"  by hand {sum(hand[quiet].values()) * 1e15:.2f} fC, simulated {simulated[quiet] * 1e15:.2f} fC")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
