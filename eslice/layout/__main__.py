"""python -m eslice.layout [--partial] CELL_DIR OUT.gds: draws a cell from its layout.py.

--partial writes what was routed even when a net failed, to look at.
"""

import importlib.util
import sys
from pathlib import Path

from eslice.layout import gdscell


def draw(source, schematic, name):
    """The Cell that the layout source draws for name, with the device sizes of the schematic."""
    source = Path(source)
    if not source.exists():
        raise gdscell.LayoutError(f"{source}: no layout source")
    spec = importlib.util.spec_from_file_location(f"layout_{name}", source)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    if not hasattr(module, "draw"):
        raise gdscell.LayoutError(f"{source}: no draw(name, devices)")
    return module.draw(name, gdscell.read_devices(schematic))


def build(cell_dir, out_path, partial=False):
    cell_dir = Path(cell_dir)
    name = cell_dir.name
    cell = draw(cell_dir / "layout.py", cell_dir / f"{name}.cdl", name)
    if cell.failures and partial:
        gdscell.write(cell.cell, out_path)
    gdscell.write(cell.finish(), out_path)


def main(argv):
    partial = "--partial" in argv
    argv = [arg for arg in argv if arg != "--partial"]
    if len(argv) != 2:
        print("usage: python -m eslice.layout [--partial] CELL_DIR OUT.gds", file=sys.stderr)
        return 2
    try:
        build(argv[0], argv[1], partial)
    except gdscell.LayoutError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
