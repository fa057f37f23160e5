"""es_dp8_ripple layout: es_slice_head_1 at x = 0, then eight es_slice_ripple_1 by abutment, bit 0 first."""

from pathlib import Path

from eslice.layout.tile import Tile

HERE = Path(__file__).resolve().parent
SLICE = HERE.parents[1] / "cells" / "es_slice_ripple_1"
BITS = 8


def tiles():
    head = Tile("es_slice_head_1", HERE / "es_slice_head_1.py", HERE / "es_slice_head_1.cdl", {"CI": "CI"})
    bits = []
    for bit in range(BITS):
        pins = {"A": f"A[{bit}]", "B": f"B[{bit}]", "S": f"S[{bit}]"}
        if bit == BITS - 1:
            pins["CO"] = "CO"
        bits.append(Tile("es_slice_ripple_1", SLICE / "layout.py", SLICE / "es_slice_ripple_1.cdl", pins))
    return [head, *bits]
