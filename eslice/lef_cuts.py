"""Adds a cell's mcon cuts to the OBS of its LEF abstract.

Magic's lef write gives the routing layers only. A block router that does not know where the
cell's own mcons are may drop an L1M1 via onto a pin's li1 right beside one, and the two cuts
then merge into one longer than mcon's 0.17 um (ct.1_b) or stand closer than 0.19 um (ct.2).
With the cuts in OBS the router keeps its own cuts clear of them.

python -m eslice.lef_cuts GDS CELL LEF_IN LEF_OUT
"""

import sys
from pathlib import Path

import klayout.db as db

from eslice.layout.kit import MCON


class CutError(Exception):
    pass


def cuts(gds, cell):
    """The merged mcon rectangles of cell in the GDS file, in um, sorted."""
    if not Path(gds).is_file():
        raise CutError(f"{gds}: no such file")
    layout = db.Layout()
    layout.read(str(gds))
    if not layout.has_cell(cell):
        raise CutError(f"{gds}: no cell {cell}")
    region = db.Region(layout.cell(cell).begin_shapes_rec(layout.layer(*MCON)))
    region.merge()
    found = []
    for polygon in region.each():
        if not polygon.is_box():
            raise CutError(f"{gds}: an mcon of {cell} is not a rectangle: {polygon.to_dtype(layout.dbu)}")
        box = polygon.bbox().to_dtype(layout.dbu)
        found.append((box.left, box.bottom, box.right, box.top))
    if not found:
        raise CutError(f"{gds}: {cell} has no mcon on layer {MCON[0]}/{MCON[1]}")
    return sorted(found)


def add_cuts(lef, cell, rectangles):
    """The LEF text with a LAYER mcon block of the rectangles at the top of the macro's OBS."""
    end = f"\nEND {cell}\n"
    if lef.count(end) != 1 or f"\nMACRO {cell}\n" not in lef:
        raise CutError(f"the LEF holds no single macro {cell}")
    if "LAYER mcon" in lef:
        raise CutError(f"the LEF of {cell} already holds mcon shapes")
    lines = ["      LAYER mcon ;"]
    lines += [f"        RECT {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f} ;" for x0, y0, x1, y1 in rectangles]
    block = "\n".join(lines) + "\n"
    macro_start = lef.index(f"\nMACRO {cell}\n")
    macro_end = lef.index(end)
    obs = lef.find("\n  OBS\n", macro_start, macro_end)
    if obs >= 0:
        at = obs + len("\n  OBS\n")
        return lef[:at] + block + lef[at:]
    return lef[:macro_end + 1] + "  OBS\n" + block + "  END\n" + lef[macro_end + 1:]


def main(argv):
    if len(argv) != 4:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    gds, cell, lef_in, lef_out = argv
    try:
        text = add_cuts(Path(lef_in).read_text(), cell, cuts(gds, cell))
    except (CutError, OSError) as error:
        print(f"lef_cuts: {error}", file=sys.stderr)
        return 1
    Path(lef_out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
