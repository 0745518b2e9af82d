#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# lyntap_iso.py  layout of the isolation resistor and its clamp
# ----------------------------------------------------------------------------

import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import pcells                                       # noqa: E402
from draw import box, vias                          # noqa: E402

METAL1  = pcells.METAL1
METAL2  = pcells.METAL2
VIA1    = pcells.VIA1
NWELL   = pcells.NWELL

# ============================================================================
# Placement
# ============================================================================
# Every device stands upright in one band, from the left: the substrate tie,
# the lower clamp diode in a well of its own on out, R_iso, and the upper
# clamp diode in a well on vdd. out runs on Metal2 along the top and pad
# leaves R_iso's lower head on Metal2 to the bottom edge.
#
# Both diodes are dpantenna. The lower one has its p+ on vss and its well on
# out, because the kit's dantenna model stalls an ngspice transient whenever
# out passes 3 n V_T of reverse bias (104 mV at 125 C), a level that the
# input range covers. Its well adds the unmodelled well-to-substrate diode in
# parallel, in the same direction.
#
# Each entry is the device, its parameters, its lower left corner (of the
# active area, or of the body for R_iso) in um, and the net of its Metal1.

DIODE   = {"w": "1.26u", "l": "27.78u"}
TIE     = {"w": "1u", "l": "27.78u"}
RISO    = {"w": "2u", "l": "11.5u", "b": 0}

PLACES = [
    ("ptap1",     TIE,   0.3,   0.5,  "vss"),
    ("dpantenna", DIODE, 2.5,   0.5,  "vss"),
    ("ntap1",     TIE,   4.6,   0.5,  "out"),
    ("rppd",      RISO,  7.0,   16.0, None),
    ("dpantenna", DIODE, 10.6,  0.5,  "out"),
    ("ntap1",     TIE,   12.7,  0.5,  "vdd"),
]

WELLS     = [(2.0, 0.0, 5.9, 28.78), (10.1, 0.0, 14.0, 28.78)]
OUT_BAR   = (4.6, 27.2, 11.9, 28.9)    # out on Metal2
PAD_DROP  = (7.0, 0.0, 9.0, 15.92)     # pad on Metal2, R_iso's lower head to the edge
VSS_LINK  = (0.38, 0.0, 3.6, 0.4)      # tie and lower diode on Metal1

# Metal1 of a diode, its own strip grown by 0.05 um on every side, so that
# it encloses the end contacts (M1.c1)
DIODE_METAL = (0.16, 0.16, 1.10, 27.62)

# ============================================================================
# Layout
# ============================================================================


def draw():
    cell = gdstk.Cell("lyntap_iso")
    heads = {}

    # devices and wells
    for kind, params, x, y, net in PLACES:
        cell.add(gdstk.Reference(pcells.device(kind, **params), (x, y)))
        if kind == "dpantenna":
            x0, y0, x1, y1 = DIODE_METAL
            box(cell, METAL1, x + x0, y + y0, x + x1, y + y1)
        if kind == "rppd":
            heads["pad"] = ((x + 0.02, y - 0.43), (x + 1.98, y - 0.13))
            heads["out"] = ((x + 0.02, y + 11.63), (x + 1.98, y + 11.93))
        if net == "out":
            vias(cell, ((x + 0.21, OUT_BAR[1] + 0.1), (x + 0.79 if kind == "ntap1" else x + 1.05, y + 27.57)), VIA1)
        if net == "vss":
            box(cell, METAL1, x + 0.4, VSS_LINK[1], x + 0.9, y + 0.3)
    for well in WELLS:
        box(cell, NWELL, *well)

    # out: both diodes and R_iso's upper head
    box(cell, METAL2, *OUT_BAR)
    vias(cell, heads["out"], VIA1)

    # pad: R_iso's lower head
    box(cell, METAL2, *PAD_DROP)
    vias(cell, heads["pad"], VIA1)

    # vss: tie and lower diode
    box(cell, METAL1, *VSS_LINK)

    # port labels
    labels = {
        "out": (pcells.METAL2_TEXT, ((OUT_BAR[0] + OUT_BAR[2]) / 2, OUT_BAR[3] - 0.4)),
        "pad": (pcells.METAL2_TEXT, ((PAD_DROP[0] + PAD_DROP[2]) / 2, 1.0)),
        "vss": (pcells.METAL1_TEXT, (0.8, 14.0)),
        "vdd": (pcells.METAL1_TEXT, (PLACES[-1][2] + 0.5, 14.0)),
    }
    for net, (layer, origin) in labels.items():
        cell.add(gdstk.Label(net, origin, layer=layer[0], texttype=layer[1]))
    return cell


if __name__ == "__main__":
    pcells.write(draw(), sys.argv[1] if len(sys.argv) > 1 else "build/gds/lyntap_iso.gds")
