"""Slices joined by abutment in rows, and the kit's KLayout rules run over them."""

import os
import re
import subprocess
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import gdstk

DECK = "sky130A/libs.tech/klayout/drc/sky130A_mr.drc"


class TileError(Exception):
    pass


def lef_size(lef_path, cell_name):
    """(width, height) in um of MACRO cell_name."""
    text = Path(lef_path).read_text()
    macro = re.search(rf"^MACRO {re.escape(cell_name)}\s*$(.*?)^END {re.escape(cell_name)}\s*$", text, re.M | re.S)
    if not macro:
        raise TileError(f"{lef_path}: no MACRO {cell_name}")
    size = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", macro.group(1), re.M)
    if not size:
        raise TileError(f"{lef_path}: MACRO {cell_name} has no SIZE")
    return float(size.group(1)), float(size.group(2))


def tile(gds_path, cell_name, size, columns, rows, out_path, top="tiled", gap=0.0):
    """columns slices side by side in R0, rows stacked with every second row in MX so that rails meet.

    gap puts that much room between neighbours; only a test of the check itself asks for it.
    """
    if columns < 1 or rows < 1:
        raise TileError(f"{columns} x {rows} slices")
    library = gdstk.read_gds(str(gds_path))
    cells = {cell.name: cell for cell in library.cells}
    if cell_name not in cells:
        raise TileError(f"{gds_path}: no cell {cell_name}")
    width, height = size
    top_cell = gdstk.Cell(top)
    for row in range(rows):
        flipped = row % 2 == 1
        y = (row + 1) * height if flipped else row * height
        for column in range(columns):
            top_cell.add(gdstk.Reference(cells[cell_name], (column * (width + gap), y), x_reflection=flipped))
    out = gdstk.Library(unit=library.unit, precision=library.precision)
    out.add(top_cell, *top_cell.dependencies(True))
    out.write_gds(str(out_path))
    return out_path


def violations(gds_path, top, folder):
    """{rule: count} of the kit's KLayout deck over gds_path; an empty dict means clean."""
    deck = Path(os.environ.get("PDK_ROOT", "")) / DECK
    if not deck.exists():
        raise TileError(f"no KLayout deck at {deck}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    report = folder / "tiled.lyrdb"
    report.unlink(missing_ok=True)
    command = ["klayout", "-b", "-r", str(deck), "-rd", f"input={Path(gds_path).resolve()}",
               "-rd", f"report={report.resolve()}", "-rd", f"topcell={top}", "-rd", f"top_cell={top}",
               "-rd", "thr=1", "-rd", "threads=1", "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1"]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / "klayout.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not report.exists():
        raise TileError(f"KLayout stopped with status {result.returncode} and no report; see {folder / 'klayout.log'}")
    return read_report(report)


def read_report(report):
    try:
        root = ElementTree.parse(report).getroot()
    except ElementTree.ParseError as error:
        raise TileError(f"{report}: {error}") from error
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise TileError(f"{report}: not a KLayout report database")
    counts = {}
    for item in items.findall("item"):
        category = item.findtext("category")
        if not category:
            raise TileError(f"{report}: an item without a category")
        rule = category.strip("'")
        counts[rule] = counts.get(rule, 0) + 1
    return counts
