"""Slices joined by abutment: arrays for the kit's KLayout rules, and the datapath macros."""

import datetime
import importlib.util
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from eslice.layout import gdscell
from eslice.layout.__main__ import draw
from eslice.layout.kit import BOUNDARY, LI_LABEL, LI_PIN, MET1_LABEL, MET1_PIN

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


@dataclass
class Tile:
    """One cell of a datapath: its GDS name, layout source, schematic, and {its pin: the macro's port}."""

    cell: str
    source: Path
    schematic: Path
    pins: dict = field(default_factory=dict)


def datapath(tiles, out_path, top):
    """Places the tiles from x = 0 by abutment, labels the macro's ports on their pins, and writes the GDS.

    Every tile is a double-height cell drawn from its own source. The rails are labelled
    over the whole width: VGND on both outer edges, VPWR along the middle.
    """
    if not tiles:
        raise TileError(f"{top}: no tiles")
    drawn = {}
    for tile in tiles:
        origin = (Path(tile.source), Path(tile.schematic))
        if tile.cell in drawn:
            if drawn[tile.cell][0] != origin:
                raise TileError(f"{top}: {tile.cell} comes from two layout sources")
            continue
        try:
            cell = draw(tile.source, tile.schematic, tile.cell)
            drawn[tile.cell] = (origin, cell, cell.finish())
        except gdscell.LayoutError as error:
            raise TileError(f"{top}: {error}") from error

    # every tile on the slice site
    for name, (_, cell, _) in drawn.items():
        if cell.rows != gdscell.SLICE_ROWS:
            raise TileError(f"{top}: {name} is {cell.height:.2f} um tall, not a double-height slice")

    top_cell = gdstk.Cell(top)
    ports = {}
    x = 0.0
    for tile in tiles:
        _, cell, gds_cell = drawn[tile.cell]
        top_cell.add(gdstk.Reference(gds_cell, (x, 0)))
        pins = {net: square for net, square, _ in cell.pins}
        for pin, port in tile.pins.items():
            if pin not in pins:
                raise TileError(f"{top}: {tile.cell} has no pin {pin} for {port}")
            if port in ports:
                raise TileError(f"{top}: port {port} on two pins")
            x0, y0, x1, y1 = pins[pin]
            ports[port] = (x + x0, y0, x + x1, y1)
        x = gdscell.snap(x + cell.width)
    width, height = x, gdscell.SLICE_ROWS * gdscell.ROW_HEIGHT

    for port, (x0, y0, x1, y1) in ports.items():
        top_cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=LI_PIN[0], datatype=LI_PIN[1]))
        top_cell.add(gdstk.Label(port, ((x0 + x1) / 2, (y0 + y1) / 2), layer=LI_LABEL[0], texttype=LI_LABEL[1]))
    for net, y in (("VGND", 0.0), ("VPWR", gdscell.ROW_HEIGHT), ("VGND", height)):
        top_cell.add(gdstk.rectangle((0, y - gdscell.RAIL_HALF), (width, y + gdscell.RAIL_HALF),
                                     layer=MET1_PIN[0], datatype=MET1_PIN[1]))
        top_cell.add(gdstk.Label(net, (gdscell.SITE_WIDTH / 2, y), layer=MET1_LABEL[0], texttype=MET1_LABEL[1]))
    top_cell.add(gdstk.rectangle((0, 0), (width, height), layer=BOUNDARY[0], datatype=BOUNDARY[1]))

    library = gdstk.Library("eslice", unit=1e-6, precision=1e-9)
    library.add(top_cell, *(gds_cell for _, _, gds_cell in drawn.values()))
    Path(out_path).parent.mkdir(parents=True, exist_ok=True)
    # a fixed date keeps the file identical from build to build
    library.write_gds(str(out_path), timestamp=datetime.datetime(2026, 1, 1))
    return width, height


def load_tiles(folder):
    """The tiles that folder/layout.py lists in its tiles()."""
    source = Path(folder) / "layout.py"
    if not source.exists():
        raise TileError(f"{source}: no layout source")
    spec = importlib.util.spec_from_file_location(f"datapath_{Path(folder).name}", source)
    module = importlib.util.module_from_spec(spec)
    try:
        spec.loader.exec_module(module)
        tiles = module.tiles()
    except Exception as error:
        raise TileError(f"{source}: {type(error).__name__}: {error}") from error
    if not isinstance(tiles, list) or not all(isinstance(tile, Tile) for tile in tiles):
        raise TileError(f"{source}: tiles() must return a list of Tile")
    return tiles


def main(argv):
    if len(argv) != 2:
        print("usage: python -m eslice.layout.tile DATAPATH_DIR OUT.gds", file=sys.stderr)
        return 2
    folder = Path(argv[0])
    try:
        width, height = datapath(load_tiles(folder), argv[1], folder.name)
    except TileError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{folder.name}: {width:.2f} x {height:.2f} um")
    return 0


if __name__ == "__main__":
    # run from the imported module, whose Tile is the one that the layout sources import
    from eslice.layout import tile as module
    sys.exit(module.main(sys.argv[1:]))
