"""lclayout input netlist derived from a cell's CDL.

lclayout decides nfet or pfet from the first letter of the model name and
takes every port that is not a supply for a signal pin, so the CDL cannot be
fed to it as written. We rewrite each device as an M card with model nmos or
pmos, tie the bodies to VGND and VPWR and drop VPB and VNB from the ports.
Devices wider than one finger fits in the row are split into equal fingers,
which LVS merges back into one device.
"""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

MODELS = {
    "sky130_fd_pr__nfet_01v8": "nmos",
    "sky130_fd_pr__pfet_01v8": "pmos",
}
BODY_PORTS = {"nmos": ("VNB", "VGND"), "pmos": ("VPB", "VPWR")}

# Widest finger that fits the unithd row with lclayout's diffusion 0.30 um
# from the rails: an nfet must stay 0.34 um below the n-well at 1.305 um, a
# pfet 0.18 um inside it.
MAX_FINGER_UM = {"nmos": 0.665, "pmos": 0.935}


class NetlistError(Exception):
    pass


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    width_um: float
    length_um: float


@dataclass
class Subcircuit:
    name: str
    ports: list
    devices: list


def _logical_lines(text):
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
            continue
        lines.append((number, line))
    return lines


def _parse_value(text, number):
    match = re.fullmatch(r"([0-9.eE+-]+)(u|n)?", text.strip().lower())
    if not match:
        raise NetlistError(f"line {number}: cannot read the value '{text}'")
    value = float(match.group(1))
    if match.group(2) == "n":
        value *= 1e-3
    return value


def parse_cdl(text, cell):
    """Read subcircuit `cell` from CDL text. Widths and lengths are in um."""
    subcircuit = None
    for number, line in _logical_lines(text):
        fields = line.split()
        keyword = fields[0].lower()

        if keyword == ".subckt":
            if fields[1] == cell:
                subcircuit = Subcircuit(cell, fields[2:], [])
            continue
        if keyword == ".ends":
            if subcircuit is not None:
                return subcircuit
            continue
        if subcircuit is None:
            continue

        if keyword[0] not in "xm":
            raise NetlistError(f"line {number}: {cell}: unknown device '{fields[0]}', only MOS devices are drawn")
        positional = [f for f in fields[1:] if "=" not in f]
        params = dict(f.lower().split("=", 1) for f in fields[1:] if "=" in f)
        if len(positional) != 5:
            raise NetlistError(f"line {number}: {cell}: device '{fields[0]}' needs 4 terminals and a model")
        drain, gate, source, body, model = positional
        if model not in MODELS:
            raise NetlistError(f"line {number}: {cell}: device '{fields[0]}' has unknown model '{model}'")
        for key in ("w", "l"):
            if key not in params:
                raise NetlistError(f"line {number}: {cell}: device '{fields[0]}' has no {key}")
        multiplier = params.get("m", "1")
        if not multiplier.isdigit() or int(multiplier) < 1:
            raise NetlistError(f"line {number}: {cell}: device '{fields[0]}' has m={multiplier}")

        width = _parse_value(params["w"], number)
        length = _parse_value(params["l"], number)
        name = fields[0][1:]
        for index in range(int(multiplier)):
            suffix = f"M{index}" if int(multiplier) > 1 else ""
            subcircuit.devices.append(Device(name + suffix, drain, gate, source, body, model, width, length))

    if subcircuit is None:
        raise NetlistError(f"no subcircuit '{cell}' in the CDL")
    raise NetlistError(f"subcircuit '{cell}' has no .ENDS")


def convert(subcircuit):
    """Return the lclayout netlist text for one subcircuit."""
    for port in ("VPWR", "VGND", "VPB", "VNB"):
        if port not in subcircuit.ports:
            raise NetlistError(f"{subcircuit.name}: port {port} is missing")

    ports = [p for p in subcircuit.ports if p not in ("VPB", "VNB")]
    cards = []
    for device in subcircuit.devices:
        kind = MODELS[device.model]
        body_port, rail = BODY_PORTS[kind]
        if device.body != body_port:
            raise NetlistError(f"{subcircuit.name}: {device.name} ({kind}) has its body on {device.body}, not {body_port}")
        for net in (device.drain, device.gate, device.source):
            if net in ("VPB", "VNB"):
                raise NetlistError(f"{subcircuit.name}: {device.name} uses {net} outside its body")

        fingers = math.ceil(device.width_um / MAX_FINGER_UM[kind] - 1e-9)
        finger_width = round(device.width_um / fingers, 3)
        for finger in range(fingers):
            name = device.name + (f"F{finger}" if fingers > 1 else "")
            cards.append(
                f"M{name} {device.drain} {device.gate} {device.source} {rail} {kind} "
                f"W={finger_width:g}u L={device.length_um:g}u"
            )

    lines = [f".SUBCKT {subcircuit.name} {' '.join(ports)}", *cards, ".ENDS", ""]
    return "\n".join(lines)


def write(cdl_path, cell, out_path):
    subcircuit = parse_cdl(Path(cdl_path).read_text(), cell)
    text = f"* made by python3 -m eslice.layout.lclayout_netlist {cdl_path} {cell} {out_path}\n" + convert(subcircuit)
    Path(out_path).parent.mkdir(parents=True, exist_ok=True)
    Path(out_path).write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="derive lclayout's netlist from a cell's CDL")
    parser.add_argument("cdl")
    parser.add_argument("cell")
    parser.add_argument("out")
    args = parser.parse_args(argv)
    try:
        write(args.cdl, args.cell, args.out)
    except (NetlistError, OSError) as error:
        print(f"lclayout_netlist: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
