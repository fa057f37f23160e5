"""Our own gdstk generator for cells on the kit's unithd row and for double-height slices."""

import contextlib
import datetime
import itertools
import math
import re
from pathlib import Path

import gdstk

from eslice.layout import router as grid
from eslice.layout.kit import (
    NWELL, NWELL_LABEL, PWELL_LABEL, NWELL_PIN, PWELL_PIN, DIFF, DIFF_TAP,
    POLY, LICON, LI, LI_LABEL, LI_PIN, MCON,
    MET1, MET1_LABEL, MET1_PIN, NSDM, PSDM, NPC, HVTP, AREAID_SC, BOUNDARY,
)

# row template
HVTP_Y = (2.34, 2.72)
SITE_WIDTH = 0.46
ROW_HEIGHT = 2.72
RAIL_HALF = 0.24
LI_RAIL_HALF = 0.085
NWELL_Y = (1.305, 2.91)
NSDM_Y = (-0.19, 1.015)
PSDM_Y = (1.355, 2.91)
NPC_Y = (0.975, 1.345)

# ndiff stands on this bottom edge, pdiff hangs from this top edge, 0.18 under the hvtp band
NDIFF_BOTTOM = 0.235
PDIFF_TOP = HVTP_Y[0] - 0.18
NDIFF_MAX = 0.65
PDIFF_MAX = 0.675
FINGER_MIN = 0.42
# npc of another cell may reach our side, so our own npc tabs stay this far inside
NPC_SPACE = 0.27

# gate and contact slots alternate on this step
SLOT = 0.23
POLY_WIDTH = 0.15
POLY_ENDCAP = 0.13
CONTACT = 0.17
DIFF_CONTACT_END = 0.06
CONTACT_PITCH = 0.34
LI_WIDTH = 0.17
LI_CONTACT_END = 0.09
POLY_CONTACT_Y = 1.16
GRID = 0.005
# Double-height slices: VGND on both outer edges, VPWR in the middle, the top half drawn
# as the row template mirrored about the middle. The n-tap runs under the VPWR rail, 0.29
# clear of both pdiff rows; p-taps stand in the n rows where the kit's tap cell has them.
SLICE_ROWS = 2
NTAP_Y = (2.45, 2.99)
MIDDLE_NSDM_Y = (2.305, 3.135)
PTAP_Y = (0.32, 0.845)
PTAP_CONTACT_Y = 0.64
PTAP_WIDTH = 0.17
# psdm around a p-tap stays clear of the nsdm that a neighbour row brings 0.19 past the edge
PTAP_PSDM_Y = (0.19, 0.975)
PTAP_PSDM_HALF = 0.21
# 0.055 from poly (poly.5), and tap pieces either side of a 0.15 gate stay 0.27 apart
TAP_TO_POLY = 0.06
TAP_TO_SIDE = 0.135
TAP_CONTACT_END = 0.06
# li1 encloses a licon by 0.08 along the rail, which is only as tall as the licon
RAIL_CONTACT_ENCLOSURE = 0.08
LI_SPACE = 0.17
LI_AREA_MIN = 0.0561

# met1 pads of the kit's li1-to-met1 vias (L1M1_PR and L1M1_PR_R in the technology LEF), x by y
VIA_PADS = ((0.29, 0.23), (0.23, 0.29))

# licon to a standard-cell gate is 0.05 (licon.11), so 0.21 between centres
CONTACT_TO_GATE = CONTACT / 2 + 0.05 + POLY_WIDTH / 2
# a strip end may take licon.5a's 0.04 along the strip, as the contact keeps 0.06 across it
CONTACT_END_MIN = 0.04
# Where a strip changes width, the wider diff runs 0.25 past its gate (poly.7) and the
# narrower gate's end cap keeps 0.075 from it (poly.4), so such gates are 0.475 apart.
STEP_FROM_WIDE = POLY_WIDTH / 2 + 0.25
STEP_FROM_NARROW = POLY_WIDTH / 2 + 0.075

DEVICE = re.compile(r"^X(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_01v8)\s+(.*)$", re.I)


class LayoutError(Exception):
    pass


def read_devices(cdl_path):
    """Devices of the cell's CDL by name: drain, gate, source, body, model, w, l."""
    devices = {}
    for number, line in enumerate(Path(cdl_path).read_text().splitlines(), 1):
        text = line.strip()
        if not text.upper().startswith("X"):
            continue
        match = DEVICE.match(text)
        if not match:
            raise LayoutError(f"{cdl_path}:{number}: not a device this generator draws: {text}")
        name, drain, gate, source, body, model, rest = match.groups()
        params = dict(re.findall(r"(\w+)\s*=\s*([0-9.eE+-]+)", rest))
        try:
            width = float(params["w"])
            length = float(params["l"])
        except KeyError as missing:
            raise LayoutError(f"{cdl_path}:{number}: device {name} has no {missing.args[0]}") from None
        devices["X" + name] = dict(drain=drain, gate=gate, source=source, body=body,
                                   model=model, w=width, l=length)
    if not devices:
        raise LayoutError(f"{cdl_path}: no devices")
    return devices


def snap(value):
    return round(value / 0.005) * 0.005


class Cell:
    """A cell drawn on the kit's grid, one row tall or a double-height slice."""

    def __init__(self, name, sites, devices, fingers=None, unit=SLOT, contact_end=DIFF_CONTACT_END, rows=1):
        """fingers: {device: count} for devices drawn as parallel gates of equal width.

        unit: the step of strip and gate positions in um; contact_end: diff past the
        licon at the ends of a strip; rows: 1, or 2 for a slice.
        """
        if not contact_end >= CONTACT_END_MIN - 1e-9:
            raise LayoutError(f"{name}: diff end {contact_end} past the licon, under {CONTACT_END_MIN}")
        if rows not in (1, SLICE_ROWS):
            raise LayoutError(f"{name}: a cell is 1 or {SLICE_ROWS} rows tall, not {rows}")
        self.name = name
        self.rows = rows
        self.height = rows * ROW_HEIGHT
        self.flipped = False
        self.polys = []
        self.ptaps = []
        self.middle_drawn = False
        self.unit = unit
        self.contact_end = contact_end
        self.fingers = dict(fingers or {})
        self.drawn = {}
        self.width = sites * SITE_WIDTH
        self.devices = devices
        self.cell = gdstk.Cell(name)
        self.used_devices = set()
        self.pieces = {}
        self.metal = {}
        self.cuts = []
        self.hand = set()
        self.pins = []
        self.failures = []
        self._frame()

    @contextlib.contextmanager
    def top(self):
        """Draws in the top half of a slice, in the coordinates of a single row.

        Everything drawn inside is mirrored about the middle rail, so the layout source
        writes the top half as if it were a row of its own.
        """
        if self.rows != SLICE_ROWS:
            raise LayoutError(f"{self.name}: only a slice has a top half")
        self.flipped = True
        try:
            yield self
        finally:
            self.flipped = False

    def placed(self, rect):
        """A rectangle given in the current half's coordinates, in the cell's own."""
        if not self.flipped:
            return rect
        x0, y0, x1, y1 = rect
        y0, y1 = self.height - y1, self.height - y0
        return (snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))

    def rect(self, layer, x0, y0, x1, y1):
        x0, y0, x1, y1 = self.placed((x0, y0, x1, y1))
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 - x0 <= 0 or y1 - y0 <= 0:
            raise LayoutError(f"{self.name}: empty rectangle on {layer}")
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
        if layer == POLY:
            self.polys.append((x0, y0, x1, y1))

    def label(self, layer, text, x, y):
        if self.flipped:
            y = self.height - y
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=layer[1]))

    def _rail_mcons(self, y):
        """The rail's mcons, one in the middle of every site."""
        half = CONTACT / 2
        return [(x - half, y - half, x + half, y + half)
                for x in (SITE_WIDTH / 2 + index * SITE_WIDTH for index in range(int(round(self.width / SITE_WIDTH))))]

    def _frame(self):
        if self.rows == SLICE_ROWS:
            self._slice_frame()
            return
        width = self.width
        for y, net in ((0.0, "VGND"), (ROW_HEIGHT, "VPWR")):
            self.rect(MET1, 0, y - RAIL_HALF, width, y + RAIL_HALF)
            self.rect(MET1_PIN, 0, y - RAIL_HALF, width, y + RAIL_HALF)
            self.rect(LI, 0, y - LI_RAIL_HALF, width, y + LI_RAIL_HALF)
            self.piece(net, (0, y - LI_RAIL_HALF, width, y + LI_RAIL_HALF))
            for cut in self._rail_mcons(y):
                self.rect(MCON, *cut)
            self.label(MET1_LABEL, net, SITE_WIDTH / 2, y)
        self.rect(NWELL, -0.19, NWELL_Y[0], width + 0.19, NWELL_Y[1])
        half = CONTACT / 2
        x = SITE_WIDTH / 2
        self.rect(NWELL_PIN, x - half, ROW_HEIGHT - half, x + half, ROW_HEIGHT + half)
        self.label(NWELL_LABEL, "VPB", x, ROW_HEIGHT)
        self.rect(PWELL_PIN, x - half, -half, x + half, half)
        self.label(PWELL_LABEL, "VNB", x, 0)
        self.rect(NSDM, 0, NSDM_Y[0], width, NSDM_Y[1])
        self.rect(PSDM, 0, PSDM_Y[0], width, PSDM_Y[1])
        # Every kit cell carries hvtp over its pfet half up to the VPWR edge. Our pfets are
        # plain, so we carry only a full-width band along that edge, 0.18 above our gates
        # (hvtp.4). The row's hvtp then stays joined along the rail, with no corner contacts.
        self.rect(HVTP, 0, HVTP_Y[0], width, HVTP_Y[1])
        self.rect(AREAID_SC, 0, 0, width, ROW_HEIGHT)
        self.rect(BOUNDARY, 0, 0, width, ROW_HEIGHT)

    def _slice_frame(self):
        width, height = self.width, self.height
        middle = ROW_HEIGHT
        for y, net in ((0.0, "VGND"), (middle, "VPWR"), (height, "VGND")):
            self.rect(MET1, 0, y - RAIL_HALF, width, y + RAIL_HALF)
            self.rect(MET1_PIN, 0, y - RAIL_HALF, width, y + RAIL_HALF)
            self.label(MET1_LABEL, net, SITE_WIDTH / 2, y)
        for y in (0.0, height):
            self.rect(LI, 0, y - LI_RAIL_HALF, width, y + LI_RAIL_HALF)
            self.piece("VGND", (0, y - LI_RAIL_HALF, width, y + LI_RAIL_HALF))
            for cut in self._rail_mcons(y):
                self.rect(MCON, *cut)
        # One n-well under both pfet rows and the middle rail. The slice's own taps tie the
        # wells to the rails, so the wells carry no VPB or VNB label of their own.
        self.rect(NWELL, -0.19, NWELL_Y[0], width + 0.19, height - NWELL_Y[0])
        self.rect(PSDM, 0, PSDM_Y[0], width, MIDDLE_NSDM_Y[0])
        self.rect(PSDM, 0, MIDDLE_NSDM_Y[1], width, height - PSDM_Y[0])
        self.rect(NSDM, 0, MIDDLE_NSDM_Y[0], width, MIDDLE_NSDM_Y[1])
        # the hvtp bands of both halves meet along the VPWR rail as one band 0.76 tall
        self.rect(HVTP, 0, HVTP_Y[0], width, height - HVTP_Y[0])
        self.rect(AREAID_SC, 0, 0, width, height)
        self.rect(BOUNDARY, 0, 0, width, height)

    def ptap(self, x):
        """A p-tap in the n row of the current half, tied to its VGND rail, as the kit's tap cell has it.

        Its psdm cuts a notch into the nsdm band, so it needs PTAP_PSDM_HALF clear of any ndiff.
        """
        if self.rows != SLICE_ROWS:
            raise LayoutError(f"{self.name}: a row cell leaves its taps to the kit's tap cells")
        half = PTAP_WIDTH / 2
        if not math.isfinite(x) or x - PTAP_PSDM_HALF < -1e-9 or x + PTAP_PSDM_HALF > self.width + 1e-9:
            raise LayoutError(f"{self.name}: p-tap at x = {x} reaches past the cell's side")
        self.rect(DIFF_TAP, x - half, PTAP_Y[0], x + half, PTAP_Y[1])
        contact = CONTACT / 2
        self.rect(LICON, x - contact, PTAP_CONTACT_Y - contact, x + contact, PTAP_CONTACT_Y + contact)
        rect = (x - LI_WIDTH / 2, 0, x + LI_WIDTH / 2, PTAP_CONTACT_Y + contact + LI_CONTACT_END)
        self.rect(LI, *rect)
        self.piece("VGND", rect)
        box = (x - PTAP_PSDM_HALF, PTAP_PSDM_Y[0], x + PTAP_PSDM_HALF, PTAP_PSDM_Y[1])
        self.rect(PSDM, *box)
        self.ptaps.append(self.placed(box))

    def _draw_middle(self):
        """The VPWR li1 rail, its mcons and the n-tap under it, around what crosses the middle.

        The li1 rail opens wherever another net's li1 comes within the spacing rule, and the
        n-tap wherever poly crosses it. Each n-tap piece takes licons only under the rail.
        """
        if self.rows != SLICE_ROWS or self.middle_drawn:
            return
        self.middle_drawn = True
        width, middle = self.width, ROW_HEIGHT
        rail = (middle - LI_RAIL_HALF, middle + LI_RAIL_HALF)
        li_gaps = [(rect[0] - LI_SPACE, rect[2] + LI_SPACE)
                   for net, rects in self.pieces.items() if net != "VPWR" for rect in rects
                   if rect[1] < rail[1] + LI_SPACE - 1e-9 and rect[3] > rail[0] - LI_SPACE + 1e-9]
        tap_gaps = [(rect[0] - TAP_TO_POLY, rect[2] + TAP_TO_POLY) for rect in self.polys
                    if rect[1] < NTAP_Y[1] + TAP_TO_POLY - 1e-9 and rect[3] > NTAP_Y[0] - TAP_TO_POLY + 1e-9]
        # a sliver left at the cell's side is dropped; the neighbour's rail ends there anyway
        rails = []
        for x0, x1 in _open(0.0, width, li_gaps):
            if (x1 - x0) * (rail[1] - rail[0]) >= LI_AREA_MIN - 1e-9:
                rails.append((x0, x1))
            elif x0 > 1e-9 and x1 < width - 1e-9:
                raise LayoutError(f"{self.name}: VPWR li1 rail piece from {x0:.3f} to {x1:.3f} under the least area")
        for x0, x1 in rails:
            self.rect(LI, x0, rail[0], x1, rail[1])
            self.piece("VPWR", (x0, rail[0], x1, rail[1]))
        self.rail_mcons = [cut for cut in self._rail_mcons(middle) if any(_inside(cut, (x0, rail[0], x1, rail[1]))
                                                                          for x0, x1 in rails)]
        for cut in self.rail_mcons:
            self.rect(MCON, *cut)
        contact = CONTACT / 2
        taps = 0
        for x0, x1 in _open(TAP_TO_SIDE, width - TAP_TO_SIDE, tap_gaps):
            licons = [x for x in (SITE_WIDTH / 2 + index * SITE_WIDTH for index in range(int(round(width / SITE_WIDTH))))
                      if x0 + contact + TAP_CONTACT_END <= x + 1e-9 and x <= x1 - contact - TAP_CONTACT_END + 1e-9
                      and any(a + RAIL_CONTACT_ENCLOSURE + contact <= x + 1e-9 and x <= b - RAIL_CONTACT_ENCLOSURE - contact + 1e-9
                              for a, b in rails)]
            if not licons:
                continue
            self.rect(DIFF_TAP, x0, NTAP_Y[0], x1, NTAP_Y[1])
            for x in licons:
                self.rect(LICON, x - contact, middle - contact, x + contact, middle + contact)
            taps += 1
        if not taps:
            raise LayoutError(f"{self.name}: no room for a contacted n-tap under the VPWR rail")

    def _cut_nsdm(self):
        """The nsdm bands of the n rows, with a notch over each p-tap's psdm."""
        if self.rows != SLICE_ROWS:
            return
        width, height = self.width, self.height
        bands = [gdstk.rectangle((0, NSDM_Y[0]), (width, NSDM_Y[1])),
                 gdstk.rectangle((0, height - NSDM_Y[1]), (width, height - NSDM_Y[0]))]
        notches = []
        for x0, y0, x1, y1 in self.ptaps:
            low = y0 < height / 2
            notches.append(gdstk.rectangle((x0, y0 if low else height - NSDM_Y[1]),
                                           (x1, NSDM_Y[1] if low else y1)))
        for polygon in gdstk.boolean(bands, notches, "not", layer=NSDM[0], datatype=NSDM[1]):
            self.cell.add(polygon)

    # devices

    def piece(self, net, rect):
        self.pieces.setdefault(net, []).append(self.placed(rect))

    def strip(self, kind, items, contacts=None):
        """A diffusion strip: items are (position, name) pairs that alternate terminal and gate.

        A terminal is a net; (position, net, False) leaves it without contacts. A gate is a
        device of the CDL, drawn at the CDL's width. Where the width changes, the wider
        diff steps down STEP_FROM_WIDE past its gate.
        """
        if len(items) % 2 == 0:
            raise LayoutError(f"{self.name}: a strip must start and end on a terminal")
        slots = [item[0] for item in items]
        if slots != sorted(set(slots)):
            raise LayoutError(f"{self.name}: strip slots must increase: {slots}")
        off_grid = [slot for slot in slots if not math.isfinite(slot * self.unit)
                    or abs(slot * self.unit / GRID - round(slot * self.unit / GRID)) > 1e-6]
        if off_grid:
            raise LayoutError(f"{self.name}: strip positions {off_grid} off the {GRID} um grid")
        terminals = items[0::2]
        gates = items[1::2]
        names = [gate for _, gate in gates]
        widths = []
        for _, gate in gates:
            device = self.device(gate)
            if ("nfet" in device["model"]) != (kind == "n"):
                raise LayoutError(f"{self.name}: {gate} is not a {kind}fet")
            widths.append(round(device["w"] / self.fingers.get(gate, 1), 4))
        limit = NDIFF_MAX if kind == "n" else PDIFF_MAX
        for width in sorted(set(widths)):
            if width > limit + 1e-9:
                raise LayoutError(f"{self.name}: {kind}fet width {width} over {limit}")
            if width < FINGER_MIN - 1e-9:
                raise LayoutError(f"{self.name}: {kind}fet finger {width} under {FINGER_MIN}")
        for index, terminal in enumerate(terminals):
            if len(terminal) > 2 and not terminal[2]:
                continue
            for side in (index - 1, index):
                if 0 <= side < len(gates):
                    gap = abs(terminal[0] - gates[side][0]) * self.unit
                    if gap < CONTACT_TO_GATE - 1e-9:
                        raise LayoutError(f"{self.name}: contact on {terminal[1]} {gap:.3f} from gate "
                                          f"{gates[side][1]}, under {CONTACT_TO_GATE:.2f}")
        for index in range(len(gates) - 1):
            if widths[index] != widths[index + 1]:
                gap = (gates[index + 1][0] - gates[index][0]) * self.unit
                if gap < STEP_FROM_WIDE + STEP_FROM_NARROW - 1e-9:
                    raise LayoutError(f"{self.name}: strip of {names} mixes widths {sorted(set(widths))} "
                                      f"with gates {gap:.3f} apart, under {STEP_FROM_WIDE + STEP_FROM_NARROW:.3f}")

        def span(width):
            if kind == "n":
                return NDIFF_BOTTOM, NDIFF_BOTTOM + width
            return PDIFF_TOP - width, PDIFF_TOP

        half = CONTACT / 2 + self.contact_end
        left = slots[0] * self.unit - half
        if len(set(widths)) == 1:
            y0, y1 = span(widths[0])
            self.rect(DIFF, left, y0, slots[-1] * self.unit + half, y1)
        else:
            for index, width in enumerate(widths):
                if index == len(widths) - 1:
                    right = slots[-1] * self.unit + half
                elif width == widths[index + 1]:
                    continue
                elif width > widths[index + 1]:
                    right = gates[index][0] * self.unit + STEP_FROM_WIDE
                else:
                    right = gates[index + 1][0] * self.unit - STEP_FROM_WIDE
                self.rect(DIFF, left, span(width)[0], right, span(width)[1])
                left = right
        for index, (slot, gate) in enumerate(gates):
            x = slot * self.unit
            device = self.device(gate)
            left_net, right_net = terminals[index][1], terminals[index + 1][1]
            if {left_net, right_net} != {device["drain"], device["source"]}:
                raise LayoutError(f"{self.name}: {gate} sits between {left_net} and {right_net}, "
                                  f"not {device['drain']} and {device['source']}")
            self.drawn[gate] = self.drawn.get(gate, 0) + 1
            if self.drawn[gate] > self.fingers.get(gate, 1):
                raise LayoutError(f"{self.name}: {gate} drawn more often than its {self.fingers.get(gate, 1)} fingers")
            y0, y1 = span(widths[index])
            self.rect(POLY, x - POLY_WIDTH / 2, y0 - POLY_ENDCAP, x + POLY_WIDTH / 2, y1 + POLY_ENDCAP)
            self.used_devices.add(gate)
        for index, terminal in enumerate(terminals):
            if len(terminal) > 2 and not terminal[2]:
                continue
            # contacts stay inside the narrower of the terminal's two devices
            y0, y1 = span(min(widths[max(index - 1, 0):index + 1]))
            self.diff_contacts(terminal[1], terminal[0] * self.unit, y0, y1, contacts)
        return span(min(widths))

    def device(self, name):
        if name not in self.devices:
            raise LayoutError(f"{self.name}: no device {name} in the schematic")
        return self.devices[name]

    def diff_contacts(self, net, x, y0, y1, count=None):
        most = max(1, int((y1 - y0 - 2 * DIFF_CONTACT_END + (CONTACT_PITCH - CONTACT)) // CONTACT_PITCH))
        count = most if count is None else min(count, most)
        span = count * CONTACT + (count - 1) * (CONTACT_PITCH - CONTACT)
        bottom = snap((y0 + y1) / 2 - span / 2)
        for index in range(count):
            yc = bottom + index * CONTACT_PITCH
            self.rect(LICON, x - CONTACT / 2, yc, x + CONTACT / 2, yc + CONTACT)
        rect = (x - LI_WIDTH / 2, bottom - LI_CONTACT_END, x + LI_WIDTH / 2, bottom + span + LI_CONTACT_END)
        self.rect(LI, *rect)
        self.piece(net, rect)

    def poly(self, x0, y0, x1, y1):
        self.rect(POLY, x0, y0, x1, y1)

    def wire(self, net, layer, x0, y0, x1, y1):
        """A piece of li1 or met1 drawn by hand; the router joins it to the rest of its net."""
        rect = (snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        if layer == LI:
            if rect[2] - rect[0] < LI_WIDTH - 1e-9 or rect[3] - rect[1] < LI_WIDTH - 1e-9:
                raise LayoutError(f"{self.name}: li1 piece of {net} at {rect} narrower than {LI_WIDTH}")
            self.rect(LI, *rect)
            self.piece(net, rect)
            self.hand.add((grid.LI, self.placed(rect)))
        elif layer == MET1:
            width = grid.WIDTH[grid.MET1]
            if rect[2] - rect[0] < width - 1e-9 or rect[3] - rect[1] < width - 1e-9:
                raise LayoutError(f"{self.name}: met1 piece of {net} at {rect} narrower than {width}")
            self.rect(MET1, *rect)
            self.metal.setdefault(net, []).append(self.placed(rect))
            self.hand.add((grid.MET1, self.placed(rect)))
        else:
            raise LayoutError(f"{self.name}: a wire is li1 or met1, not {layer}")

    def via(self, net, x, y, turned=False):
        """An mcon drawn by hand, with its li1 square and one of the kit's met1 pads.

        The pad is 0.23 wide and 0.29 tall, or 0.29 wide and 0.23 tall when turned.
        """
        half = CONTACT / 2
        cut = (snap(x - half), snap(y - half), snap(x + half), snap(y + half))
        self.rect(MCON, *cut)
        self.cuts.append((net, self.placed(cut)))
        self.wire(net, LI, *cut)
        pad_x, pad_y = VIA_PADS[0] if turned else VIA_PADS[1]
        self.wire(net, MET1, x - pad_x / 2, y - pad_y / 2, x + pad_x / 2, y + pad_y / 2)

    def gate_to(self, slot, y0, y1):
        """Runs a gate's poly, POLY_WIDTH wide at its slot, from y0 to y1."""
        x = slot * self.unit
        self.rect(POLY, x - POLY_WIDTH / 2, y0, x + POLY_WIDTH / 2, y1)

    def poly_contact(self, net, x, y=POLY_CONTACT_Y, gate_slot=None, poly_long="y", li_long="y"):
        """Licon on a poly pad with li over it, joined by poly to the gate at gate_slot.

        The pad and the li each reach 0.08 past the licon along their long axis.
        """
        half = CONTACT / 2
        self.rect(LICON, x - half, y - half, x + half, y + half)
        ex, ey = (0.05, 0.08) if poly_long == "y" else (0.08, 0.05)
        pad = (x - half - ex, y - half - ey, x + half + ex, y + half + ey)
        self.rect(POLY, *pad)
        if gate_slot is not None:
            gx = gate_slot * self.unit
            self.rect(POLY, min(gx - POLY_WIDTH / 2, pad[0]), pad[1],
                      max(gx + POLY_WIDTH / 2, pad[2]), pad[3])
        lx, ly = (0, 0.08) if li_long == "y" else (0.08, 0)
        rect = (x - half - lx, y - half - ly, x + half + lx, y + half + ly)
        self.rect(LI, *rect)
        self.piece(net, rect)
        if not (NPC_Y[0] + 0.1 - 1e-9 <= y - half and y + half <= NPC_Y[1] - 0.1 + 1e-9):
            box = (x - half - 0.1, y - half - 0.1, x + half + 0.1, y + half + 0.1)
            if box[0] < NPC_SPACE - 1e-9 or box[2] > self.width - NPC_SPACE + 1e-9:
                raise LayoutError(f"{self.name}: npc around the contact at ({x}, {y}) comes within "
                                  f"{NPC_SPACE} of the cell's side")
            self.rect(NPC, *box)

    def npc_band(self):
        self.rect(NPC, 0, NPC_Y[0], self.width, NPC_Y[1])

    def pin(self, net, x, y):
        """Li pin square on a piece of the net; met1 keeps off it so the block router can reach it."""
        half = CONTACT / 2
        local = (x - half, y - half, x + half, y + half)
        square = self.placed(local)
        pieces = [rect for rect in self.pieces.get(net, []) if _inside(square, rect)]
        if not pieces:
            raise LayoutError(f"{self.name}: pin {net} at ({x}, {y}) is not on a piece of {net}")
        self.rect(LI_PIN, *local)
        self.label(LI_LABEL, net, x, y)
        self.pins.append((net, square, pieces[0]))

    # wiring

    def route(self, order, tries=120, halves=()):
        """Joins the pieces of each net with li1 and met1.

        Nets are routed one by one in `order`; when one fails, the next permutation is
        tried, up to `tries` orders, so a cell always gets the same wiring. In a slice, the
        nets in `halves` are joined across the middle by poly, so each half is routed alone.
        """
        unknown = [net for net in halves if self.rows != SLICE_ROWS or net in ("VGND", "VPWR")]
        if unknown:
            raise LayoutError(f"{self.name}: only a slice's signal nets route by halves, not {unknown}")
        self.halves = set(halves)
        self._draw_middle()
        self._cut_nsdm()
        missing = [net for net in {**self.pieces, **self.metal} if net not in order]
        if missing:
            raise LayoutError(f"{self.name}: nets left out of the routing order: {missing}")
        # A pin that the cell's own met1 leaves no via on gets a keep-out around its square,
        # and the search starts again; the cells whose pins are all reachable keep their wiring.
        keepouts = set()
        while True:
            failures = []
            for attempt, permutation in enumerate(itertools.permutations(order)):
                if attempt >= tries:
                    break
                router, failures = self._route_once(list(permutation), keepouts)
                if not failures:
                    break
            blocked = [] if failures else self.unreachable_pins(router)
            if not blocked or set(blocked) <= keepouts:
                failures += [f"pin {net} has no via position clear of other nets' met1" for net in blocked]
                break
            keepouts |= set(blocked)
        self.failures = failures
        self._draw_routes(router)
        return router

    def unreachable_pins(self, router):
        """Pins on whose li piece no mcon fits with a met1 pad, either way round, clear of other nets."""
        blocked = []
        half = CONTACT / 2
        for net, _, piece in self.pins:
            metal = [shape for other, shape in router.shapes[grid.MET1] if other != net]
            cuts = [cut for other, cut in router.mcons if other != net]
            li = _joined(piece, [shape for other, shape in router.shapes[grid.LI] if other == net])
            reachable = False
            for x, y in (position for rect in li for position in _positions(rect, half)):
                cut = (x - half, y - half, x + half, y + half)
                if any(grid._gap(cut, other) < grid.MCON_SPACE - 1e-9 for other in cuts):
                    continue
                for pad_x, pad_y in VIA_PADS:
                    pad = (x - pad_x / 2, y - pad_y / 2, x + pad_x / 2, y + pad_y / 2)
                    if all(grid._gap(pad, shape) >= grid.SPACE[grid.MET1] - 1e-9 for shape in metal):
                        reachable = True
                        break
                if reachable:
                    break
            if not reachable:
                blocked.append(net)
        return blocked

    def _rails(self):
        """(net, y, mcons) of each met1 rail."""
        if self.rows == 1:
            return [("VGND", 0.0, self._rail_mcons(0.0)), ("VPWR", ROW_HEIGHT, self._rail_mcons(ROW_HEIGHT))]
        return [("VGND", 0.0, self._rail_mcons(0.0)), ("VPWR", ROW_HEIGHT, self.rail_mcons),
                ("VGND", self.height, self._rail_mcons(self.height))]

    def _route_once(self, order, keepouts=frozenset()):
        xs = {snap(0.0575 * i) for i in range(int(self.width / 0.0575) + 1)}
        ys = {snap(0.04 * j) for j in range(int(self.height / 0.04) + 1)}
        for rects in self.pieces.values():
            for rect in rects:
                xs.add(snap((rect[0] + rect[2]) / 2))
                ys.add(snap((rect[1] + rect[3]) / 2))
        # wires keep half a spacing from the sides, where a neighbour's may come as close
        area = {grid.LI: (0.085, -LI_RAIL_HALF, self.width - 0.085, self.height + LI_RAIL_HALF),
                grid.MET1: (0.07, -RAIL_HALF, self.width - 0.07, self.height + RAIL_HALF)}
        router = grid.Router(sorted(xs), sorted(ys), area)
        for net, rects in self.pieces.items():
            for rect in rects:
                router.add_shape(grid.LI, net, rect)
        for net, rects in self.metal.items():
            for rect in rects:
                router.add_shape(grid.MET1, net, rect)
        for net, cut in self.cuts:
            router.add_mcon(net, cut)
        for net, y, cuts in self._rails():
            router.add_shape(grid.MET1, net, (0, y - RAIL_HALF, self.width, y + RAIL_HALF))
            for cut in cuts:
                router.add_mcon(net, cut)
        for net, square, _ in self.pins:
            router.block(grid.MET1, square)
            if net in keepouts:
                x, y = (square[0] + square[2]) / 2, (square[1] + square[3]) / 2
                reach_x, reach_y = (size / 2 + grid.SPACE[grid.MET1] for size in VIA_PADS[0])
                router.block(grid.MET1, (x - reach_x, y - reach_y, x + reach_x, y + reach_y))
        failures = []
        for net in order:
            for group in self._groups(net):
                try:
                    router.route(net, group)
                except grid.RoutingError as error:
                    failures.append(str(error))
        return router, failures

    def _groups(self, net):
        """The net's terminals in the groups that the router joins, one group in a row cell.

        In a slice the pieces on one rail are joined through the rail's met1 and mcons, so
        they form one terminal, and the two VGND rails are joined by the grid above, so each
        half's VGND is routed on its own.
        """
        terminals = self.terminals(net)
        if self.rows == 1 or net not in ("VGND", "VPWR", *getattr(self, "halves", ())):
            return [terminals]

        def parts(terminal):
            return terminal if isinstance(terminal, list) else [terminal]

        def rail_of(terminal):
            for layer, rect in parts(terminal):
                for _, y, _ in self._rails():
                    if layer == grid.LI and abs(rect[1] - (y - LI_RAIL_HALF)) < 1e-6 \
                            and abs(rect[3] - (y + LI_RAIL_HALF)) < 1e-6:
                        return y
            return None

        groups = {}
        for terminal in terminals:
            centre = sum((rect[1] + rect[3]) / 2 for _, rect in parts(terminal)) / len(parts(terminal))
            key = "middle" if net == "VPWR" else ("bottom" if centre < self.height / 2 else "top")
            groups.setdefault(key, {"rails": {}, "other": []})
            rail = rail_of(terminal)
            if rail is None:
                groups[key]["other"].append(terminal)
            else:
                groups[key]["rails"].setdefault(rail, []).extend(parts(terminal))
        result = []
        for key in sorted(groups):
            rails = [members for _, members in sorted(groups[key]["rails"].items())]
            result.append(rails + groups[key]["other"])
        return result

    def terminals(self, net):
        """The net's pieces for the router, with those that hand wiring already joins as one list.

        Pieces join where they touch and one of them is drawn by hand, and an li piece and a
        met1 piece join where a hand-drawn mcon lies in both. Cells without hand wiring keep
        one terminal per piece.
        """
        items = [(grid.LI, rect) for rect in self.pieces.get(net, [])]
        items += [(grid.MET1, rect) for rect in self.metal.get(net, [])]
        cuts = [cut for other, cut in self.cuts if other == net]
        group = list(range(len(items)))

        def find(index):
            while group[index] != index:
                group[index] = group[group[index]]
                index = group[index]
            return index

        for first, second in itertools.combinations(range(len(items)), 2):
            (layer_a, a), (layer_b, b) = items[first], items[second]
            if layer_a == layer_b:
                joined = grid._gap(a, b) <= 1e-9 and (items[first] in self.hand or items[second] in self.hand)
            else:
                joined = any(_inside(cut, a) and _inside(cut, b) for cut in cuts)
            if joined:
                group[find(first)] = find(second)
        found = {}
        for index, item in enumerate(items):
            found.setdefault(find(index), []).append(item)
        return [members if len(members) > 1 else members[0] for members in found.values()]

    def _draw_routes(self, router):
        merged = {}
        for layer, net, rect in router.result:
            if layer == "mcon":
                self.rect(MCON, *rect)
                continue
            target = LI if layer == grid.LI else MET1
            merged.setdefault((target, net), []).append(gdstk.rectangle(rect[:2], rect[2:]))
        for layer, rect in self.hand:
            net = next(net for net, rects in (self.pieces if layer == grid.LI else self.metal).items() if rect in rects)
            merged.setdefault((LI if layer == grid.LI else MET1, net), [])
        # close each net's notches narrower than the spacing rule, which a same-net wire
        # beside a via pad leaves and which the decks flag like any spacing
        for (layer, net), shapes in sorted(merged.items()):
            hand = self.pieces if layer == LI else self.metal
            shapes += [gdstk.rectangle(rect[:2], rect[2:]) for rect in hand.get(net, [])]
            gap = grid.SPACE[grid.LI if layer == LI else grid.MET1] / 2
            grown = gdstk.offset(shapes, gap, join="miter", precision=1e-4)
            for polygon in gdstk.offset(grown, -gap, join="miter", precision=1e-4,
                                        layer=layer[0], datatype=layer[1]):
                self.cell.add(polygon)

    def finish(self):
        if self.failures:
            raise LayoutError(f"{self.name}: " + "; ".join(self.failures))
        short = [gate for gate, count in self.fingers.items() if self.drawn.get(gate, 0) != count]
        if short:
            raise LayoutError(f"{self.name}: fingers not all drawn for {short}")
        missing = set(self.devices) - self.used_devices
        if missing:
            raise LayoutError(f"{self.name}: devices of the schematic not drawn: {sorted(missing)}")
        return self.cell


def _open(start, end, gaps):
    """The stretches of [start, end] that no gap covers."""
    stretches, at = [], start
    for gap_start, gap_end in sorted(gaps):
        if gap_start > at + 1e-9:
            stretches.append((at, min(gap_start, end)))
        at = max(at, gap_end)
        if at >= end - 1e-9:
            break
    if at < end - 1e-9:
        stretches.append((at, end))
    return [(snap(a), snap(b)) for a, b in stretches if b - a > 1e-9]


def _joined(start, rects):
    """The rects that touch `start`, directly or through one another."""
    joined, left = [start], list(rects)
    grown = True
    while grown:
        grown = False
        for rect in list(left):
            if any(grid._gap(rect, other) <= 1e-9 for other in joined):
                joined.append(rect)
                left.remove(rect)
                grown = True
    return joined


def _positions(piece, half, step=GRID):
    """Centres of an mcon that lies wholly on the li piece, on the 5 nm grid."""
    x0, y0, x1, y1 = piece
    xs = [x0 + half + index * step for index in range(int(round((x1 - x0 - 2 * half) / step)) + 1)]
    ys = [y0 + half + index * step for index in range(int(round((y1 - y0 - 2 * half) / step)) + 1)]
    return [(x, y) for x in xs for y in ys]


def _inside(inner, outer):
    return (outer[0] - 1e-9 <= inner[0] and outer[1] - 1e-9 <= inner[1]
            and inner[2] <= outer[2] + 1e-9 and inner[3] <= outer[3] + 1e-9)


def write(cell, path):
    library = gdstk.Library("eslice", unit=1e-6, precision=1e-9)
    library.add(cell)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    # a fixed date keeps the file identical from build to build
    library.write_gds(path, timestamp=datetime.datetime(2026, 1, 1))
