"""The instances of es_block's netlist, and whether a database still holds them as the block asks."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "block/es_block.v"
LISTER = ROOT / "block/instances.tcl"

_COMMENT = re.compile(r"//[^\n]*|/\*.*?\*/", re.S)
OURS = "es_"
KIT = "sky130_fd_sc_hd__"
_NAME = re.compile(r"([A-Za-z_]\w*)\s*\(")


def _names(body):
    """The instance names of one statement's body, `a (...), b (...)`: identifiers before a top-level bracket."""
    names, depth, top = [], 0, []
    for character in body:
        if character == "(":
            if depth == 0:
                names += _NAME.findall("".join(top) + "(")[-1:]
                top = []
            depth += 1
        elif character == ")":
            depth -= 1
        elif depth == 0:
            top.append(character)
    return names


class BlockError(Exception):
    pass


def netlist_instances(path=NETLIST, prefix=OURS):
    """Instance name to master for every instance of a structural netlist whose master starts with prefix."""
    text = _COMMENT.sub("", Path(path).read_text())
    statement = re.compile(rf"^\s*({re.escape(prefix)}\w+)\s+([^;]*);", re.M)
    instances = {}
    for master, body in statement.findall(text):
        for name in _names(body):
            if name in instances:
                raise BlockError(f"{path}: instance {name} is declared twice")
            instances[name] = master
    if not instances:
        raise BlockError(f"{path}: no {prefix} instance found")
    return instances


def read_database(odb):
    """Instance name to (master, dont_touch) for every instance of an OpenROAD database."""
    odb = Path(odb)
    if not odb.is_file():
        raise BlockError(f"{odb} does not exist")
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(LISTER)],
                            env={**os.environ, "ODB": str(odb)}, capture_output=True, text=True)
    if result.returncode != 0:
        raise BlockError(f"openroad could not list {odb}:\n{result.stdout}{result.stderr}")
    return parse_listing(result.stdout, odb)


def parse_listing(text, odb):
    """The lines of block/instances.tcl as instance name to (master, dont_touch)."""
    instances = {}
    for line in text.splitlines():
        if not line.startswith("instance "):
            continue
        fields = line.split()
        if len(fields) != 4 or fields[3] not in ("0", "1"):
            raise BlockError(f"{odb}: cannot read {line!r}")
        instances[fields[1]] = (fields[2], fields[3] == "1")
    if not instances:
        raise BlockError(f"{odb} holds no instance")
    return instances


def database_instances(odb):
    """Instance name to master for every instance of an OpenROAD database."""
    return {name: master for name, (master, _) in read_database(odb).items()}


def missing(netlist, database):
    """One line for each es_ instance of the netlist that the database lacks or has changed."""
    lines = []
    for name, master in sorted(netlist.items()):
        found = database.get(name)
        if found is None:
            lines.append(f"{name} ({master}) is not in the database")
        elif found != master:
            lines.append(f"{name} is {found} in the database, {master} in the netlist")
    return lines


def lost(netlist, database):
    """One line for each kit instance of the netlist that the database lacks; the flow may resize a kit cell."""
    return [f"{name} ({master}) is not in the database" for name, master in sorted(netlist.items()) if name not in database]


def untouched(netlist, read):
    """One line for each es_ instance of the netlist that the database holds without dont_touch."""
    return [f"{name} ({master}) has lost dont_touch" for name, master in sorted(netlist.items())
            if name in read and not read[name][1]]
