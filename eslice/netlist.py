"""python3 -m eslice.netlist TOP OUT.v CDL...: structural Verilog of a hand-written CDL of subcircuit instances."""

import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

COMMAND = "python3 -m eslice.netlist"

# supplies and their levels at switch level
RAILS = {"VPWR": 1, "VPB": 1, "VGND": 0, "VNB": 0}

NET = re.compile(r"[A-Za-z_][A-Za-z0-9_]*(\[[0-9]+\])?")
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
TRANSISTOR = re.compile(r"sky130_fd_pr__([np])fet_\w+")
DIRECTIONS = {"I": "input", "O": "output", "B": "inout"}


class NetlistError(Exception):
    pass


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    polarity: str          # "n" or "p"


@dataclass
class Instance:
    name: str
    nets: list
    cell: str
    where: str


@dataclass
class Subcircuit:
    name: str
    ports: list
    where: str
    directions: dict = field(default_factory=dict)     # from *.PININFO: port -> I, O or B
    instances: list = field(default_factory=list)
    devices: list = field(default_factory=list)


def logical_lines(text, source):
    """(where, line) of every card with its continuations joined. *.PININFO is kept, other comments are dropped."""
    cards = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        where = f"{source}:{number}"
        if not line or (line.startswith("*") and not line.upper().startswith("*.PININFO")):
            continue
        if line.startswith("+"):
            if not cards:
                raise NetlistError(f"{where}: continuation with nothing before it")
            cards[-1] = (cards[-1][0], cards[-1][1] + " " + line[1:].strip())
            continue
        cards.append((where, line))
    return cards


def net_name(token, where):
    if not NET.fullmatch(token):
        raise NetlistError(f"{where}: cannot read the net name {token!r}")
    return token


def read_text(text, source, found=None):
    """Every subcircuit of CDL text, added to found: {name: Subcircuit}."""
    found = {} if found is None else found
    current = None
    for where, line in logical_lines(text, source):
        fields = line.split()
        keyword = fields[0].upper()

        if keyword == ".SUBCKT":
            if current is not None:
                raise NetlistError(f"{where}: .SUBCKT inside {current.name}, which has no .ENDS")
            if len(fields) < 2 or not NAME.fullmatch(fields[1]):
                raise NetlistError(f"{where}: .SUBCKT needs a name")
            if fields[1] in found:
                raise NetlistError(f"{where}: {fields[1]} is defined again (first at {found[fields[1]].where})")
            ports = [net_name(token, where) for token in fields[2:]]
            if len(set(ports)) != len(ports):
                raise NetlistError(f"{where}: {fields[1]} names a port twice")
            current = Subcircuit(fields[1], ports, where)
            continue
        if keyword == ".ENDS":
            if current is None:
                raise NetlistError(f"{where}: .ENDS outside a subcircuit")
            found[current.name] = current
            current = None
            continue
        if current is None:
            raise NetlistError(f"{where}: {fields[0]!r} outside a subcircuit")

        if keyword == "*.PININFO":
            for token in fields[1:]:
                port, _, direction = token.rpartition(":")
                if port not in current.ports or direction.upper() not in DIRECTIONS:
                    raise NetlistError(f"{where}: cannot read the pin {token!r} of {current.name}")
                current.directions[port] = direction.upper()
            continue

        if keyword[0] not in "XM" or not NAME.fullmatch(fields[0]):
            raise NetlistError(f"{where}: cannot read the card {fields[0]!r} in {current.name}")
        positional = [token for token in fields[1:] if "=" not in token]
        if any("=" in token for token in fields[1:len(positional) + 1]):
            raise NetlistError(f"{where}: {fields[0]} has a parameter among its nets")
        if not positional:
            raise NetlistError(f"{where}: {fields[0]} names no cell")
        *nets, cell = positional
        nets = [net_name(token, where) for token in nets]
        if not NAME.fullmatch(cell):
            raise NetlistError(f"{where}: cannot read the cell name {cell!r} of {fields[0]}")
        if any(other.name == fields[0] for other in current.instances + current.devices):
            raise NetlistError(f"{where}: {fields[0]} appears twice in {current.name}")

        transistor = TRANSISTOR.fullmatch(cell)
        if transistor:
            if len(nets) != 4:
                raise NetlistError(f"{where}: transistor {fields[0]} has {len(nets)} terminals, not 4")
            current.devices.append(Device(fields[0], nets[0], nets[1], nets[2], transistor.group(1)))
        elif keyword[0] == "M":
            raise NetlistError(f"{where}: {fields[0]} has the model {cell!r}, which is no transistor of the kit")
        else:
            current.instances.append(Instance(fields[0], nets, cell, where))

    if current is not None:
        raise NetlistError(f"{source}: {current.name} has no .ENDS")
    return found


def read(paths):
    found = {}
    for path in paths:
        try:
            text = Path(path).read_text()
        except OSError as error:
            raise NetlistError(f"cannot read {path}: {error.strerror}") from None
        read_text(text, str(path), found)
    return found


def check_instances(subcircuits, top):
    """Every instance of top names a known leaf with as many nets as the leaf has ports."""
    if top not in subcircuits:
        raise NetlistError(f"no subcircuit {top} in the netlist")
    parent = subcircuits[top]
    if parent.devices:
        raise NetlistError(f"{top} holds transistors ({parent.devices[0].name}), not only subcircuit instances")
    if not parent.instances:
        raise NetlistError(f"{top} holds no instances")
    for instance in parent.instances:
        if instance.cell not in subcircuits:
            raise NetlistError(f"{instance.where}: {instance.name} instantiates {instance.cell}, "
                               "which no file read defines")
        leaf = subcircuits[instance.cell]
        if len(instance.nets) != len(leaf.ports):
            raise NetlistError(f"{instance.where}: {instance.name} connects {len(instance.nets)} nets "
                               f"to the {len(leaf.ports)} ports of {leaf.name}")
        missing = [port for port in leaf.ports if port not in leaf.directions and port not in RAILS]
        if missing:
            raise NetlistError(f"{leaf.where}: {leaf.name} gives no direction for {', '.join(missing)} (*.PININFO)")


def direction(port, leaf):
    if port in RAILS:
        return "B"
    return leaf.directions[port]


def buses(nets, where):
    """{base: (high, low) or None} of the nets, bits of one bus grouped."""
    found = {}
    for net in nets:
        base, _, index = net.partition("[")
        if index:
            if base in found and found[base] is None:
                raise NetlistError(f"{where}: {base} is both a bus and a single net")
            found.setdefault(base, set()).add(int(index[:-1]))
        elif isinstance(found.get(base), set):
            raise NetlistError(f"{where}: {base} is both a bus and a single net")
        else:
            found[base] = None
    ranges = {}
    for base, indices in found.items():
        if indices is None:
            ranges[base] = None
            continue
        if len(indices) != max(indices) - min(indices) + 1:
            gaps = sorted(set(range(min(indices), max(indices) + 1)) - indices)
            raise NetlistError(f"{where}: bus {base} has no bit {', '.join(map(str, gaps))}")
        ranges[base] = (max(indices), min(indices))
    return ranges


def interface(subcircuits, top):
    """[(name, direction, (high, low) or None)] of top's ports, bits of one bus joined.

    The directions come from top's *.PININFO, or else from what the leaves make of each net.
    """
    check_instances(subcircuits, top)
    parent = subcircuits[top]
    driven = set()
    for instance in parent.instances:
        leaf = subcircuits[instance.cell]
        driven.update(net for port, net in zip(leaf.ports, instance.nets) if direction(port, leaf) == "O")
    kinds = {}
    for port in parent.ports:
        # a rail is a supply even where *.PININFO calls it an input, as the kit's netlists do
        if port in RAILS:
            kinds[port] = "inout"
        elif port in parent.directions:
            kinds[port] = DIRECTIONS[parent.directions[port]]
        else:
            kinds[port] = "output" if port in driven else "input"

    found = []
    for base, span in buses(parent.ports, parent.where).items():
        bits = {kinds[port] for port in parent.ports if port.partition("[")[0] == base}
        if len(bits) > 1:
            raise NetlistError(f"{parent.where}: the bits of {base} are not all of one direction")
        found.append((base, bits.pop(), span))
    return found


def width(span):
    return f"[{span[0]}:{span[1]}] " if span else ""


def structural(subcircuits, top, command=COMMAND):
    """Verilog text of top with one instance per subcircuit instance, connected by name."""
    ports = interface(subcircuits, top)
    parent = subcircuits[top]
    inner = [net for instance in parent.instances for net in instance.nets if net not in parent.ports]
    wires = buses(dict.fromkeys(inner), parent.where)
    if clash := {name for name, _, _ in ports} & set(wires):
        raise NetlistError(f"{parent.where}: {', '.join(sorted(clash))} is both a port and an inner net")

    lines = [
        f"// Generated by {command} from the hand-written CDL of {top}",
        "`default_nettype none",
        "",
        f"module {top} ({', '.join(name for name, _, _ in ports)});",
    ]
    lines += [f"    {kind} wire {width(span)}{name};" for name, kind, span in ports]
    lines.append("")
    if single := [name for name, span in wires.items() if span is None]:
        lines.append(f"    wire {', '.join(single)};")
    lines += [f"    wire {width(span)}{name};" for name, span in wires.items() if span]
    lines.append("")
    for instance in parent.instances:
        leaf = subcircuits[instance.cell]
        pins = ", ".join(f".{port}({net})" for port, net in zip(leaf.ports, instance.nets))
        lines.append(f"    {leaf.name} {instance.name} ({pins});")
    lines += ["", "endmodule", "", "`default_nettype wire", ""]
    return "\n".join(lines)


def main(argv):
    if len(argv) < 3:
        print(f"usage: {COMMAND} TOP OUT.v CDL...", file=sys.stderr)
        return 2
    top, out, *paths = argv
    try:
        text = structural(read(paths), top, f"{COMMAND} {top} {out} {' '.join(paths)}")
    except NetlistError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
