#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# lyntap_iso.py  layout of the isolation resistor and its clamp
# ----------------------------------------------------------------------------

import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import pcells                                       # noqa: E402
from input_stage import box                         # noqa: E402
from lyntap_core import vias                        # noqa: E402

METAL1  = pcells.METAL1
METAL2  = pcells.METAL2
VIA1    = pcells.VIA1
NWELL   = pcells.NWELL

# ============================================================================
# Placement
# ============================================================================
# Every device stands upright in one band, from the left: the substrate tie,
# the dantenna, R_iso, the dpantenna and the n-well tie. out runs on Metal2
# along the top and pad leaves R_iso's lower head on Metal2 to the bottom
# edge. Each entry is the lower left corner of the device's active area (of
# the resistor's body for R_iso), in um.

DIODE   = {"w": "1.26u", "l": "27.78u"}
TIE     = {"w": "1u", "l": "27.78u"}
RISO    = {"w": "2u", "l": "11.5u", "b": 0}

PLACES = [
    ("ptap1",     TIE,   0.3,  0.5),
    ("dantenna",  DIODE, 1.9,  0.5),
    ("rppd",      RISO,  4.2,  16.0),
    ("dpantenna", DIODE, 7.7,  0.5),
    ("ntap1",     TIE,   9.8,  0.5),
]

WELL      = (7.2, 0.0, 11.1, 28.78)    # one n-well over the dpantenna and its tie
OUT_BAR   = (1.9, 27.2, 9.0, 28.9)     # out on Metal2
PAD_DROP  = (4.2, 0.0, 6.2, 15.92)     # pad on Metal2, R_iso's lower head to the edge

# Metal1 of the diodes, their own strip grown by 0.05 um on every side, so
# that it encloses the end contacts (M1.c1)
DIODE_METAL = (0.16, 0.16, 1.10, 27.62)

# ============================================================================
# Layout
# ============================================================================


def draw():
    cell = gdstk.Cell("lyntap_iso")
    at = {}

    # devices
    for kind, params, x, y in PLACES:
        cell.add(gdstk.Reference(pcells.device(kind, **params), (x, y)))
        at[kind] = (x, y)
    box(cell, NWELL, *WELL)
    for kind in ("dantenna", "dpantenna"):
        x, y = at[kind]
        x0, y0, x1, y1 = DIODE_METAL
        box(cell, METAL1, x + x0, y + y0, x + x1, y + y1)

    # out: both diodes and R_iso's upper head
    box(cell, METAL2, *OUT_BAR)
    for kind in ("dantenna", "dpantenna"):
        x, y = at[kind]
        vias(cell, ((x + 0.21, OUT_BAR[1] + 0.1), (x + 1.05, y + 27.57)), VIA1)
    x, y = at["rppd"]
    vias(cell, ((x + 0.02, y + 11.63), (x + 1.98, y + 11.93)), VIA1)

    # pad: R_iso's lower head
    box(cell, METAL2, *PAD_DROP)
    vias(cell, ((x + 0.02, y - 0.43), (x + 1.98, y - 0.13)), VIA1)

    # port labels
    tie_x, tie_y = at["ptap1"]
    well_x, well_y = at["ntap1"]
    labels = {
        "out": (pcells.METAL2_TEXT, ((OUT_BAR[0] + OUT_BAR[2]) / 2, OUT_BAR[3] - 0.4)),
        "pad": (pcells.METAL2_TEXT, ((PAD_DROP[0] + PAD_DROP[2]) / 2, 1.0)),
        "vss": (pcells.METAL1_TEXT, (tie_x + 0.5, tie_y + 14.0)),
        "vdd": (pcells.METAL1_TEXT, (well_x + 0.5, well_y + 14.0)),
    }
    for net, (layer, origin) in labels.items():
        cell.add(gdstk.Label(net, origin, layer=layer[0], texttype=layer[1]))
    return cell


if __name__ == "__main__":
    pcells.write(draw(), sys.argv[1] if len(sys.argv) > 1 else "build/gds/lyntap_iso.gds")
