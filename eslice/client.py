"""Checks of a design that takes our cells through the flow, read from its final database."""

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

ROOT = Path(__file__).resolve().parents[1]
LISTER = ROOT / "client/connections.tcl"
LIBERTY = (ROOT / "lib/eslice__tt_025C_1v80.lib", ROOT / "lib/eslice__ss_100C_1v60.lib")

OUR_FULL_ADDER = re.compile(r"es_fa\w*$")
KIT_CARRY = re.compile(r"sky130_fd_sc_hd__(fa|ha)_\d+$")
# non-inverting single-input kit cells that the resizer puts on a net (input A, output X)
KIT_BUFFER = re.compile(r"sky130_fd_sc_hd__(buf|bufbuf|clkbuf|clkdlybuf4s\d+|dlygate4sd\d|dlymetal6s\d+s)_\d+$")


class ClientError(Exception):
    pass


@dataclass
class Design:
    masters: dict          # instance: master
    pins: dict             # (instance, pin): (direction, net)
    drc_markers: int | None


def read_database(odb):
    """Instances, signal connections and the count of route DRC markers of an OpenROAD database."""
    odb = Path(odb)
    if not odb.is_file():
        raise ClientError(f"{odb} does not exist")
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(LISTER)],
                            env={**os.environ, "ODB": str(odb)}, capture_output=True, text=True)
    if result.returncode != 0:
        raise ClientError(f"openroad could not list {odb}:\n{result.stdout}{result.stderr}")
    masters, pins, drc = {}, {}, []
    for line in result.stdout.splitlines():
        fields = line.split()
        if not fields or not fields[0].startswith("eslice-"):
            continue
        if fields[0] == "eslice-instance" and len(fields) == 3:
            masters[fields[1]] = fields[2]
        elif fields[0] == "eslice-pin" and len(fields) == 5 and fields[3] in ("input", "output"):
            pins[fields[1], fields[2]] = (fields[3], fields[4])
        elif fields[0] == "eslice-drc" and len(fields) == 2 and (fields[1] == "none" or fields[1].isdigit()):
            drc.append(None if fields[1] == "none" else int(fields[1]))
        else:
            raise ClientError(f"{odb}: cannot read the listing line {line!r}")
    if not masters:
        raise ClientError(f"{odb} holds no instance")
    if len(drc) != 1:
        raise ClientError(f"{odb}: the listing gave {len(drc)} DRC lines, not one")
    return Design(masters, pins, drc[0])


def dont_use_cells(paths=LIBERTY):
    """The cells that any of the Liberty files marks dont_use."""
    cells = set()
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise ClientError(f"{path} does not exist")
        try:
            library = parse_liberty(path.read_text())
        except Exception as error:
            raise ClientError(f"{path}: not readable as Liberty: {error}") from error
        groups = library.get_groups("cell")
        if not groups:
            raise ClientError(f"{path} defines no cell")
        for group in groups:
            if str(group.get("dont_use", "false")).strip('"').lower() == "true":
                cells.add(str(group.args[0]).strip('"'))
    return cells


def dont_use_chosen(design, dont_use):
    """One line for each instance of a cell marked dont_use."""
    return [f"{name} is {master}, which our Liberty marks dont_use"
            for name, master in sorted(design.masters.items()) if master in dont_use]


def _drivers(design):
    return {net: (instance, pin) for (instance, pin), (direction, net) in design.pins.items() if direction == "output"}


def _source(design, drivers, net):
    """The instance and pin that drive a net, looking through kit buffers."""
    seen = set()
    while net in drivers and net not in seen:
        seen.add(net)
        instance, pin = drivers[net]
        if not KIT_BUFFER.match(design.masters[instance]):
            return instance, pin
        direction_net = design.pins.get((instance, "A"))
        if direction_net is None:
            return instance, pin
        net = direction_net[1]
    return None


def _is_carry(design, source):
    if source is None:
        return False
    instance, pin = source
    master = design.masters[instance]
    return (OUR_FULL_ADDER.match(master) and pin == "CO") or (KIT_CARRY.match(master) and pin == "COUT")


def full_adders(design):
    return sorted(name for name, master in design.masters.items() if OUR_FULL_ADDER.match(master))


def carries_off_ci(design):
    """One line for each of our full adders that takes a carry on A or B while CI takes none."""
    drivers = _drivers(design)
    lines = []
    for name in full_adders(design):
        sources = {}
        for pin in ("A", "B", "CI"):
            connection = design.pins.get((name, pin))
            if connection is None:
                raise ClientError(f"{name} ({design.masters[name]}) has no net on {pin}")
            sources[pin] = _source(design, drivers, connection[1])
        if _is_carry(design, sources["CI"]):
            continue
        for pin in ("A", "B"):
            if _is_carry(design, sources[pin]):
                lines.append(f"{name} takes the carry from {'/'.join(sources[pin])} on {pin}, not on CI")
    return lines


def route_violations(design):
    """The route DRC markers that detailed routing left in the database; a database that holds none was never checked."""
    if design.drc_markers is None:
        raise ClientError("the database holds no route DRC result")
    return design.drc_markers


_VIOLATION = re.compile(r"^\s*violation type:", re.M)


def drc_report_violations(path):
    """The violations in detailed routing's DRC report, which is empty when the route is clean."""
    path = Path(path)
    if not path.is_file():
        raise ClientError(f"{path} does not exist")
    text = path.read_text()
    if not text.strip():
        return 0
    count = len(_VIOLATION.findall(text))
    if count == 0:
        raise ClientError(f"{path}: cannot read the report, it names no violation type")
    return count
