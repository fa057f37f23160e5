"""The es_ instances of es_block's netlist, and whether a database still holds them."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "block/es_block.v"
LISTER = ROOT / "block/instances.tcl"

_COMMENT = re.compile(r"//[^\n]*|/\*.*?\*/", re.S)
_STATEMENT = re.compile(r"^\s*(es_\w+)\s+([^;]*);", re.M)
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


def netlist_instances(path=NETLIST):
    """Instance name to master for every es_ cell of a structural netlist."""
    text = _COMMENT.sub("", Path(path).read_text())
    instances = {}
    for master, body in _STATEMENT.findall(text):
        for name in _names(body):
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

