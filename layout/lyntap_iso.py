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
# the lower clamp diode in a well of its own on out, a second substrate tie,
# R_iso, and the upper clamp diode in a well on vdd. out runs on Metal2
# along the top and pad leaves R_iso's lower head on Metal2 to the bottom
# edge.
#
# Both diodes are dpantenna. The lower one has its p+ on vss and its well on
# out, because the kit's dantenna model stalls an ngspice transient whenever
# out passes 3 n V_T of reverse bias (104 mV at 125 C), a level that the
# input range covers. Its well adds the unmodelled well-to-substrate diode in
# parallel, in the same direction.
#
# A pad driven below vss forward-biases that well into the substrate. The
# two ties and a strip along the bottom and the top edge close a ring of
# substrate ties around it, which collects the injected charge before it
# reaches the vdd well, and the strips run on under the upper diode.
#
# Each entry is the device, its parameters, its lower left corner (of the
# active area, or of the body for R_iso) in um, and the net of its Metal1.

RING    = 0.5       # width of a tie strip
LIFT    = 1.0       # wells and devices above the bottom strip
HEIGHT  = 30.78
RIGHT   = 14.8

DIODE   = {"w": "1.26u", "l": "27.78u"}
TIE     = {"w": "0.5u", "l": f"{HEIGHT}u"}
WELL_TIE = {"w": "1u", "l": "27.78u"}
RISO    = {"w": "2u", "l": "11.5u", "b": 0}
EDGE    = {"w": f"{RIGHT - 1.3:.2f}u", "l": f"{RING}u"}
INNER   = {"w": "0.5u", "l": f"{HEIGHT - 2 * RING:.2f}u"}

PLACES = [
    ("ptap1",     TIE,      0.8,   0.0,          "vss"),
    ("dpantenna", DIODE,    2.5,   0.5 + LIFT,   "vss"),
    ("ntap1",     WELL_TIE, 4.6,   0.5 + LIFT,   "out"),
    ("ptap1",     INNER,    6.6,   RING,         "vss"),
    ("rppd",      RISO,     7.8,   16.0 + LIFT,  None),
    ("dpantenna", DIODE,    11.4,  0.5 + LIFT,   "out"),
    ("ntap1",     WELL_TIE, 13.5,  0.5 + LIFT,   "vdd"),
]

# The edge strips abut the left tie, and the second tie stands between them.
STRIPS = [(1.3, 0.0), (1.3, HEIGHT - RING)]

WELLS     = [(2.0, LIFT, 5.9, 28.78 + LIFT), (10.9, LIFT, RIGHT, 28.78 + LIFT)]
OUT_BAR   = (4.6, 27.2 + LIFT, 12.7, 28.9 + LIFT)     # out on Metal2
PAD_DROP  = (7.8, 0.0, 9.8, 15.92 + LIFT)             # pad on Metal2, R_iso's lower head to the edge
VSS_RING  = [(0.97, 0.12, RIGHT - 0.12, 0.38),        # edge strips and both ties on Metal1
             (0.97, HEIGHT - 0.38, RIGHT - 0.12, HEIGHT - 0.12),
             (6.77, 0.12, 6.93, HEIGHT - 0.12)]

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
        if net == "vss" and kind == "dpantenna":
            box(cell, METAL1, x + 0.4, VSS_RING[0][1], x + 0.9, y + 0.3)
    for x, y in STRIPS:
        cell.add(gdstk.Reference(pcells.device("ptap1", **EDGE), (x, y)))
    for well in WELLS:
        box(cell, NWELL, *well)

    # out: both diodes and R_iso's upper head
    box(cell, METAL2, *OUT_BAR)
    vias(cell, heads["out"], VIA1)

    # pad: R_iso's lower head
    box(cell, METAL2, *PAD_DROP)
    vias(cell, heads["pad"], VIA1)

    # vss: ring of ties and lower diode
    for strip in VSS_RING:
        box(cell, METAL1, *strip)

    # port labels
    labels = {
        "out": (pcells.METAL2_TEXT, ((OUT_BAR[0] + OUT_BAR[2]) / 2, OUT_BAR[3] - 0.4)),
        "pad": (pcells.METAL2_TEXT, ((PAD_DROP[0] + PAD_DROP[2]) / 2, 1.0)),
        "vss": (pcells.METAL1_TEXT, (1.05, 14.0)),
        "vdd": (pcells.METAL1_TEXT, (PLACES[-1][2] + 0.5, 14.0)),
    }
    for net, (layer, origin) in labels.items():
        cell.add(gdstk.Label(net, origin, layer=layer[0], texttype=layer[1]))
    return cell


if __name__ == "__main__":
    pcells.write(draw(), sys.argv[1] if len(sys.argv) > 1 else "build/gds/lyntap_iso.gds")
