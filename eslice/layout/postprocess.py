"""Finish an lclayout cell for the unithd row.

lclayout draws diffusion, poly, contacts, li1 and met1 only. This step pads
the cell by half a site on each side where lclayout's outer diffusion is
closer than 0.135 um to the edge (half of difftap.3), then adds the n-well,
implants, npc, li1 rails and rail contacts, the marker and boundary, and the
labels, in the kit's conventions.
"""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from eslice.layout.lclayout_netlist import NetlistError, parse_cdl
from eslice.layout.kit import (
    NWELL, NWELL_LABEL, NWELL_PIN, PWELL_LABEL, PWELL_PIN, DIFF,
    POLY, LICON, LI, LI_LABEL, LI_PIN, MCON,
    MET1, MET1_LABEL, MET1_PIN, NSDM, PSDM, NPC, AREAID_SC, BOUNDARY,
)

DRAWN = (DIFF, POLY, LICON, LI, MCON, MET1)
LAYER_NAMES = {POLY: "poly", LI: "li1", MET1: "met1"}

# row template, nm
SITE = 460
HEIGHT = 2720
PAD = SITE // 2
RAIL_HALF = 240
LI_RAIL_HALF = 85
CONTACT = 170
NWELL_Y = (1305, 2910)
NWELL_OVERHANG = 190
NSDM_Y = (-190, 1015)
PSDM_Y = (1355, 2910)
TRACK_X = (230, 460)
TRACK_Y = (170, 340)

# rules, nm
DIFF_EDGE = 135  # half of difftap.3, to the cell side
LI_SPACE = 170  # li.3
LI_CAP = 80  # li.5
MCON_SPACE = 190  # ct.2
MET1_SPACE = 140  # m1.2
POLY_SPACE = 210  # poly.2
POLY_DIFF = 75  # poly.4
IMPLANT_ENCLOSURE = 125  # nsd.5a, psd.5a
NWELL_PDIFF = 180  # difftap.8
NWELL_NDIFF = 340  # difftap.9
NPC_ENCLOSURE = 100  # licon.15
NPC_SPACE = 270  # npc.2
NPC_DIFF_CONTACT = 90  # licon.4


class PostprocessError(Exception):
    pass


def _region(cell, layout, layer, merged=True):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    return region.merged() if merged else region


def _texts(cell, layout, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return []
    found = []
    iterator = cell.begin_shapes_rec(index)
    while not iterator.at_end():
        shape = iterator.shape()
        if shape.is_text():
            text = shape.text.transformed(iterator.trans())
            found.append((text.string, text.x, text.y))
        iterator.next()
    return found


def _box(x0, y0, x1, y1):
    return db.Region(db.Box(x0, y0, x1, y1))


def _where(region):
    box = region.bbox()
    return f"({box.left / 1000:.3f}, {box.bottom / 1000:.3f}) um"


def _pieces(shapes, mcon):
    """Union-find over the poly, li1 and met1 pieces joined by licon on poly and by mcon."""
    nodes = []
    for layer in (POLY, LI, MET1):
        nodes += [(layer, db.Region(polygon)) for polygon in shapes[layer].merged().each()]
    parent = list(range(len(nodes)))

    def find(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    def join(cut, lower, upper):
        for contact in cut.each():
            touching = [
                i for i, (layer, region) in enumerate(nodes)
                if layer in (lower, upper) and region.interacting(db.Region(contact)).count()
            ]
            for other in touching[1:]:
                parent[find(other)] = find(touching[0])

    poly_contacts = shapes[LICON].interacting(shapes[POLY]).not_interacting(shapes[DIFF])
    join(poly_contacts, POLY, LI)
    join(mcon, LI, MET1)
    return nodes, find


def _net_of(nodes, find, layer, region):
    return {find(i) for i, (piece_layer, piece) in enumerate(nodes) if piece_layer == layer and piece.interacting(region).count()}


def _facing(box, piece):
    """True when a piece overlaps the box in x or in y, so closing can join them."""
    other = piece.bbox()
    return (other.left < box.right and box.left < other.right) or (other.bottom < box.top and box.bottom < other.top)


def _same_net(shapes, layer, first, second):
    nodes, find = _pieces(shapes, shapes[MCON])
    a = _net_of(nodes, find, layer, first)
    b = _net_of(nodes, find, layer, second)
    return len(a) == 1 and a == b


def _joined_without(shapes, remaining, contact):
    nodes, find = _pieces(shapes, remaining)
    li_net = _net_of(nodes, find, LI, contact)
    met1_net = _net_of(nodes, find, MET1, contact)
    return len(li_net) == 1 and li_net == met1_net


def _pin_point(li, x, y):
    """Move a pin label onto the kit's li1 track grid when its li1 piece reaches one."""
    piece = li.interacting(_box(x - 1, y - 1, x + 1, y + 1))
    inner = piece.sized(-LI_SPACE // 2 + 1)
    candidates = []
    for polygon in piece.each():
        box = polygon.bbox()
        first = TRACK_X[0] + max(0, -(-(box.left - TRACK_X[0]) // TRACK_X[1])) * TRACK_X[1]
        for gx in range(first, box.right + 1, TRACK_X[1]):
            lowest = TRACK_Y[0] + max(0, -(-(box.bottom - TRACK_Y[0]) // TRACK_Y[1])) * TRACK_Y[1]
            for gy in range(lowest, box.top + 1, TRACK_Y[1]):
                if inner.interacting(_box(gx - 1, gy - 1, gx + 1, gy + 1)).count():
                    candidates.append(((gx - x) ** 2 + (gy - y) ** 2, gx, gy))
    if not candidates:
        return x, y, False
    _, gx, gy = min(candidates)
    return gx, gy, True


def finish(raw_gds, cdl, cell_name):
    """Return (layout, notes) for the finished cell."""
    try:
        ports = parse_cdl(Path(cdl).read_text(), cell_name).ports
    except (NetlistError, OSError) as error:
        raise PostprocessError(str(error)) from error

    source = db.Layout()
    try:
        source.read(str(raw_gds))
    except RuntimeError as error:
        raise PostprocessError(f"{raw_gds}: cannot read GDS ({error})") from error
    raw = source.cell(cell_name)
    if raw is None:
        raise PostprocessError(f"{raw_gds}: no cell {cell_name}")
    if abs(source.dbu - 0.001) > 1e-9:
        raise PostprocessError(f"{raw_gds}: database unit {source.dbu} um, expected 0.001")

    boundary = _region(raw, source, BOUNDARY).bbox()
    if boundary.empty() or boundary.bottom != 0 or boundary.top != HEIGHT or boundary.left != 0:
        raise PostprocessError(f"{raw_gds}: boundary {boundary} is not a unithd row from the origin")
    raw_diff = _region(raw, source, DIFF).bbox()
    pad = 0
    if not raw_diff.empty() and min(raw_diff.left, boundary.right - raw_diff.right) < DIFF_EDGE:
        pad = PAD
    width = boundary.width() + 2 * pad
    if width % SITE:
        raise PostprocessError(f"{raw_gds}: width {width} nm is not a multiple of the site")
    shift = db.Trans(pad, 0)

    # Cuts stay single: merged, two touching mcons would read as one long one.
    shapes = {
        layer: _region(raw, source, layer, merged=layer not in (LICON, MCON)).transformed(shift)
        for layer in DRAWN
    }
    raw_labels = {name: (x + pad, y) for name, x, y in _texts(raw, source, LI_LABEL)}
    notes = []

    # ports
    signals = [p for p in ports if p not in ("VPWR", "VGND", "VPB", "VNB")]
    missing = [p for p in signals if p not in raw_labels]
    if missing:
        raise PostprocessError(f"{raw_gds}: no li1 label for port {', '.join(missing)}")

    # li1 end caps: lclayout encloses a licon with li1 equally on all sides,
    # which cannot meet li.5 at a 0.46 um gate pitch, so it draws none and
    # each licon gets 0.08 um of li1 on two opposite sides here, vertically
    # where that keeps li.3, else horizontally. A cap may come close to li1
    # of its own net only face to face, where the closing below fills the gap.
    for contact in shapes[LICON].each():
        box = contact.bbox()
        for cap in (
            db.Box(box.left, box.bottom - LI_CAP, box.right, box.top + LI_CAP),
            db.Box(box.left - LI_CAP, box.bottom, box.right + LI_CAP, box.top),
        ):
            own = shapes[LI].interacting(db.Region(contact))
            near = (shapes[LI] - own).interacting(db.Region(cap).sized(LI_SPACE - 1))
            if all(_facing(cap, piece) and _same_net(shapes, LI, own, db.Region(piece)) for piece in near.each()):
                shapes[LI] = (shapes[LI] + db.Region(cap)).merged()
                break
        else:
            raise PostprocessError(f"{cell_name}: no room for the li1 end caps of the licon at {_where(db.Region(contact))}")

    # lclayout keeps spacing only between different nets, so two cuts or two
    # pieces of one net can come closer than the kit allows. Each net's poly,
    # li1 and met1 is closed over gaps narrower than the spacing rule (poly
    # only away from diffusion), and an mcon whose li1 and met1 stay joined
    # without it goes.
    for layer, space in ((POLY, POLY_SPACE), (LI, LI_SPACE), (MET1, MET1_SPACE)):
        nodes, find = _pieces(shapes, shapes[MCON])
        nets = {}
        for index, (piece_layer, piece) in enumerate(nodes):
            if piece_layer == layer:
                nets.setdefault(find(index), db.Region())
                nets[find(index)] += piece
        for net in nets.values():
            half = (space - 1) // 2
            fill = net.sized(half).sized(-half) - net
            if layer == POLY and fill.interacting(shapes[DIFF].sized(POLY_DIFF - 1)).count():
                continue
            for bridge in fill.merged().each():
                notes.append(f"bridged {LAYER_NAMES[layer]} of one net at {_where(db.Region(bridge))}")
            shapes[layer] = (shapes[layer] + fill).merged()
    li = shapes[LI]

    for contact in sorted(shapes[MCON].each(), key=lambda p: (p.bbox().left, p.bbox().bottom)):
        single = db.Region(contact)
        others = shapes[MCON] - single
        if others.interacting(single.sized(MCON_SPACE - 1)).count() and _joined_without(shapes, others, single):
            notes.append(f"dropped the mcon at {_where(single)}, its li1 and met1 stay joined")
            shapes[MCON] = others

    rails = {}
    for net, y in (("VGND", 0), ("VPWR", HEIGHT)):
        rail = _box(0, y - LI_RAIL_HALF, width, y + LI_RAIL_HALF)
        near = li.interacting(rail.sized(LI_SPACE - 1)).not_interacting(rail)
        if near.count():
            raise PostprocessError(f"{cell_name}: li1 at {_where(near)} is within {LI_SPACE} nm of the {net} li1 rail")
        rails[net] = (y, rail)

    mcon = shapes[MCON]
    for net, (y, rail) in rails.items():
        shapes[LI] += rail
        shapes[MET1] += _box(0, y - RAIL_HALF, width, y + RAIL_HALF)
        placed = 0
        for x in range(SITE // 2, width, SITE):
            square = _box(x - CONTACT // 2, y - CONTACT // 2, x + CONTACT // 2, y + CONTACT // 2)
            if mcon.interacting(square.sized(MCON_SPACE - 1)).count():
                continue
            shapes[MCON] += square
            placed += 1
        if not placed:
            raise PostprocessError(f"{cell_name}: no room for an mcon on the {net} rail")

    # wells and implants
    nwell = _box(-NWELL_OVERHANG, NWELL_Y[0], width + NWELL_OVERHANG, NWELL_Y[1])
    diff = shapes[DIFF]
    crossing = diff.interacting(nwell).not_inside(nwell)
    if crossing.count():
        raise PostprocessError(f"{cell_name}: diffusion at {_where(crossing)} crosses the n-well edge")
    pdiff = diff.inside(nwell)
    ndiff = diff.outside(nwell)
    if pdiff.count() and pdiff.bbox().bottom - NWELL_Y[0] < NWELL_PDIFF:
        raise PostprocessError(f"{cell_name}: p diffusion at {_where(pdiff)} is less than {NWELL_PDIFF} nm inside the n-well")
    if ndiff.count() and NWELL_Y[0] - ndiff.bbox().top < NWELL_NDIFF:
        raise PostprocessError(f"{cell_name}: n diffusion at {_where(ndiff)} is less than {NWELL_NDIFF} nm from the n-well")

    nsdm_top = max(NSDM_Y[1], ndiff.bbox().top + IMPLANT_ENCLOSURE) if ndiff.count() else NSDM_Y[1]
    psdm_bottom = min(PSDM_Y[0], pdiff.bbox().bottom - IMPLANT_ENCLOSURE) if pdiff.count() else PSDM_Y[0]
    if nsdm_top > psdm_bottom:
        raise PostprocessError(f"{cell_name}: nsdm up to {nsdm_top} nm and psdm from {psdm_bottom} nm overlap")
    nsdm = _box(0, NSDM_Y[0], width, nsdm_top)
    psdm = _box(0, psdm_bottom, width, PSDM_Y[1])

    # npc over poly contacts, merged across gaps narrower than npc.2
    licon = shapes[LICON]
    poly_contacts = licon.interacting(shapes[POLY]).not_interacting(diff)
    diff_contacts = licon.interacting(diff)
    npc = poly_contacts.sized(NPC_ENCLOSURE)
    npc = npc.sized(NPC_SPACE // 2).sized(-(NPC_SPACE // 2))
    close = diff_contacts.interacting(npc.sized(NPC_DIFF_CONTACT - 1))
    if close.count():
        raise PostprocessError(f"{cell_name}: diffusion contact at {_where(close)} is within {NPC_DIFF_CONTACT} nm of npc")

    # output
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell_name)

    def put(layer, region):
        top.shapes(layout.layer(*layer)).insert(region)

    for layer in DRAWN:
        put(layer, shapes[layer] if layer in (LICON, MCON) else shapes[layer].merged())
    put(NWELL, nwell)
    put(NSDM, nsdm)
    put(PSDM, psdm)
    put(NPC, npc.merged())
    put(AREAID_SC, _box(0, 0, width, HEIGHT))
    put(BOUNDARY, _box(0, 0, width, HEIGHT))

    # labels and pins
    def label(layer, text, x, y):
        top.shapes(layout.layer(*layer)).insert(db.Text(text, db.Trans(x, y)))

    for net, (y, _) in rails.items():
        put(MET1_PIN, _box(0, y - RAIL_HALF, width, y + RAIL_HALF))
        label(MET1_LABEL, net, SITE // 2, y)
    half = CONTACT // 2
    put(NWELL_PIN, _box(SITE // 2 - half, HEIGHT - half, SITE // 2 + half, HEIGHT + half))
    label(NWELL_LABEL, "VPB", SITE // 2, HEIGHT)
    put(PWELL_PIN, _box(SITE // 2 - half, -half, SITE // 2 + half, half))
    label(PWELL_LABEL, "VNB", SITE // 2, 0)

    li = shapes[LI].merged()
    for name in signals:
        x, y = raw_labels[name]
        piece = li.interacting(_box(x - 1, y - 1, x + 1, y + 1))
        if not piece.count():
            raise PostprocessError(f"{cell_name}: label {name} at ({x / 1000:.3f}, {y / 1000:.3f}) um is on no li1")
        gx, gy, on_grid = _pin_point(li, x, y)
        if not on_grid:
            notes.append(f"{name}: no li1 track crossing on its piece, label left at ({x / 1000:.3f}, {y / 1000:.3f}) um")
        put(LI_PIN, piece)
        label(LI_LABEL, name, gx, gy)

    return layout, notes


def check_labels(gds, cdl, cell_name):
    """Raise unless every port of the CDL has its label in the GDS."""
    ports = parse_cdl(Path(cdl).read_text(), cell_name).ports
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(cell_name)
    if cell is None:
        raise PostprocessError(f"{gds}: no cell {cell_name}")
    found = set()
    for layer in (LI_LABEL, MET1_LABEL, NWELL_LABEL, PWELL_LABEL):
        found |= {name for name, _, _ in _texts(cell, layout, layer)}
    missing = [p for p in ports if p not in found]
    if missing:
        raise PostprocessError(f"{gds}: no label for port {', '.join(missing)}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="finish an lclayout cell for the unithd row")
    parser.add_argument("raw_gds")
    parser.add_argument("cdl")
    parser.add_argument("cell")
    parser.add_argument("out")
    args = parser.parse_args(argv)
    try:
        layout, notes = finish(args.raw_gds, args.cdl, args.cell)
        Path(args.out).parent.mkdir(parents=True, exist_ok=True)
        layout.write(args.out)
        check_labels(args.out, args.cdl, args.cell)
    except (PostprocessError, NetlistError) as error:
        print(f"postprocess: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"postprocess: note: {note}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
