#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# draw.py  drawing helpers shared by every layout script
# ----------------------------------------------------------------------------

import os
import sys
from types import SimpleNamespace

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pcells  # noqa: E402

ACTIV   = pcells.ACTIV
PSD     = pcells.PSD
GATPOLY = pcells.GATPOLY
CONT    = pcells.CONT
METAL1  = pcells.METAL1
VIA1    = pcells.VIA1
METAL2  = pcells.METAL2
VIA2    = pcells.VIA2
METAL3  = pcells.METAL3

# ============================================================================
# Shapes and PCells
# ============================================================================


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def hwire(cell, layer, y, x0, x1, width=0.3):
    box(cell, layer, min(x0, x1) - width / 2, y - width / 2, max(x0, x1) + width / 2, y + width / 2)


def vwire(cell, layer, x, y0, y1, width=0.3):
    box(cell, layer, x - width / 2, min(y0, y1) - width / 2, x + width / 2, max(y0, y1) + width / 2)


def via1(cell, x, y):
    square(cell, METAL1, x, y, 0.3)
    square(cell, VIA1, x, y, 0.19)
    square(cell, METAL2, x, y, 0.3)


def via2(cell, x, y):
    square(cell, METAL2, x, y, 0.3)
    square(cell, VIA2, x, y, 0.19)
    square(cell, METAL3, x, y, 0.3)


def stack(cell, x, y):
    via1(cell, x, y)
    via2(cell, x, y)
    square(cell, METAL2, x, y, 0.4)


def poly_contact(cell, x, y):
    square(cell, GATPOLY, x, y, 0.32)
    square(cell, CONT, x, y, 0.16)
    square(cell, METAL1, x, y, 0.32)


def place(cell, kind, x, y, flip=False, **params):
    """Place a PCell; returns its strips (x of each source or drain) and gates."""
    device = pcells.device(kind, **params)
    cell.add(gdstk.Reference(device, (x, y), x_reflection=flip))

    def extent(layer):
        shapes = [item.bounding_box() for item in device.polygons
                  if (item.layer, item.datatype) == layer]
        return shapes, max(shape[1][1] for shape in shapes), min(shape[0][1] for shape in shapes)

    strips, _, _ = extent(METAL1)
    gates, poly_high, poly_low = extent(GATPOLY)
    _, active_high, _ = extent(ACTIV)
    sign = -1 if flip else 1
    ys = sorted((y, y + sign * active_high))
    poly = sorted((y + sign * poly_low, y + sign * poly_high))
    return SimpleNamespace(
        strips=sorted({round(x + (s[0][0] + s[1][0]) / 2, 4) for s in strips}),
        gates=sorted({(round(x + g[0][0], 4), round(x + g[1][0], 4)) for g in gates}),
        low=ys[0], high=ys[1], poly_low=poly[0], poly_high=poly[1])


def join(*rows):
    """Several PCells of one row as one row."""
    return SimpleNamespace(
        strips=sorted({s for row in rows for s in row.strips}),
        gates=sorted({g for row in rows for g in row.gates}),
        low=min(row.low for row in rows), high=max(row.high for row in rows),
        poly_low=min(row.poly_low for row in rows), poly_high=max(row.poly_high for row in rows))


def implant(cell, row):
    """One pSD over a row of PMOS PCells, closing the gaps between their own."""
    box(cell, PSD, row.strips[0] - 0.33, row.low - 0.31, row.strips[-1] + 0.33, row.high + 0.31)


def bar(cell, row, fingers, side):
    """Poly bar above (side +1) or below (side -1) a row, joined to the given gates.

    The bar clears the ends of the other gates by 0.22 um. Returns the y of
    its centre line, where contacts go.
    """
    gates = [row.gates[index] for index in fingers]
    if side > 0:
        y0, y1 = row.high + 0.40, row.high + 0.72
        for x0, x1 in gates:
            box(cell, GATPOLY, x0, row.poly_high - 0.01, x1, y0)
    else:
        y0, y1 = row.low - 0.72, row.low - 0.40
        for x0, x1 in gates:
            box(cell, GATPOLY, x0, y1, x1, row.poly_low + 0.01)
    box(cell, GATPOLY, min(g[0] for g in gates), y0, max(g[1] for g in gates), y1)
    return (y0 + y1) / 2


def strip_to(cell, row, index, y, layer=METAL1):
    """Extend the Metal1 of a source or drain strip to y."""
    x = row.strips[index]
    vwire(cell, layer, x, (row.low + row.high) / 2, y, width=0.16)
    return x


def column(cell, x, ys):
    """Metal3 column with a Via2 at each y, onto Metal2 already drawn there."""
    vwire(cell, METAL3, x, min(ys), max(ys))
    for y in ys:
        via2(cell, x, y)


# ============================================================================
# Via arrays
# ============================================================================

VIA_SIZE  = 0.19
VIA_PITCH = 0.48
VIA_EDGE  = 0.06


def vias(cell, box, layer):
    """An array of vias filling box, with the metal enclosure kept inside it."""
    (x0, y0), (x1, y1) = box
    columns = max(1, int((x1 - x0 - 2 * VIA_EDGE - VIA_SIZE) // VIA_PITCH) + 1)
    rows = max(1, int((y1 - y0 - 2 * VIA_EDGE - VIA_SIZE) // VIA_PITCH) + 1)
    left = (x0 + x1 - (columns - 1) * VIA_PITCH - VIA_SIZE) / 2
    bottom = (y0 + y1 - (rows - 1) * VIA_PITCH - VIA_SIZE) / 2
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * VIA_PITCH, bottom + row * VIA_PITCH
            cell.add(gdstk.rectangle((x, y), (x + VIA_SIZE, y + VIA_SIZE), layer=layer[0], datatype=layer[1]))
