"""The es_ instances of es_block's netlist, and whether a database still holds them."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "block/es_block.v"
LISTER = ROOT / "block/instances.tcl"

_COMMENT = re.compile(r"//[^\n]*|/\*.*?\*/", re.S)
_INSTANCE = re.compile(r"^\s*(es_\w+)\s+([A-Za-z_]\w*)\s*\(", re.M)


class BlockError(Exception):
    pass


def netlist_instances(path=NETLIST):
    """Instance name to master for every es_ cell of a structural netlist."""
    text = _COMMENT.sub("", Path(path).read_text())
    instances = {}
    for master, name in _INSTANCE.findall(text):
        if name in instances:
            raise BlockError(f"{path}: instance {name} is declared twice")
        instances[name] = master
    if not instances:
        raise BlockError(f"{path}: no es_ instance found")
    return instances


def database_instances(odb):
    """Instance name to master for every instance of an OpenROAD database."""
    odb = Path(odb)
    if not odb.is_file():
        raise BlockError(f"{odb} does not exist")
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(LISTER)],
                            env={**os.environ, "ODB": str(odb)}, capture_output=True, text=True)
    if result.returncode != 0:
        raise BlockError(f"openroad could not list {odb}:\n{result.stdout}{result.stderr}")
    instances = {}
    for line in result.stdout.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == "instance":
            instances[fields[1]] = fields[2]
    if not instances:
        raise BlockError(f"{odb} holds no instance")
    return instances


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

