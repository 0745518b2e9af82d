#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# lyntap_mux.py  layout of the channel multiplexer
# ----------------------------------------------------------------------------

import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import pcells                                                   # noqa: E402
from draw import box, join, place, poly_contact, via1               # noqa: E402

GATPOLY = pcells.GATPOLY
METAL1  = pcells.METAL1
METAL2  = pcells.METAL2
NWELL   = pcells.NWELL
THICK   = (44, 0)

CHANNELS = 4

# ============================================================================
# Placement
# ============================================================================
# Each channel is a slice of PITCH um, and the slices are placed side by
# side under shared rails: vss along the bottom, the bus on Metal2 between
# the NMOS row and the channel's own well, vdd along the top over one vdd
# well for every channel. From the bottom, a slice holds the inverter NMOS
# and both thick-oxide NMOS, then the switch PMOS and the well's own PMOS in
# wellK, then the inverter PMOS and the well pull-up in the vdd well. ch and
# ch_n run up the left side on Metal1, the bus, in and well columns further
# right, each straight from row to row. Each entry is the lower left corner
# of the device's active area, in um.

PITCH   = 7.1
N_ROW   = 1.9
W_ROW   = 4.4
V_ROW   = 8.6

DEVICES = {
    "xminn": ("nmos",   0.70, N_ROW, {"w": "0.15u", "l": "0.13u"}),
    "xmh":   ("nmosHV", 2.42, N_ROW, {"w": "1u",    "l": "0.45u"}),
    "xmwh":  ("nmosHV", 3.80, N_ROW, {"w": "0.3u",  "l": "0.45u"}),
    "xmp":   ("pmos",   2.42, W_ROW, {"w": "1u",    "l": "1u"}),
    "xmwq":  ("pmos",   4.32, W_ROW, {"w": "0.15u", "l": "2u"}),
    "xminp": ("pmos",   1.27, V_ROW, {"w": "0.3u",  "l": "0.13u"}),
    "xmwp":  ("pmos",   4.32, V_ROW, {"w": "0.15u", "l": "2u"}),
}

PTAP       = (5.50, 0.00)      # substrate tie under the vss rail
WELL_TAP   = (6.10, 5.25)      # ntap1 of wellK, above xmwq
VDD_TAP    = (2.50, 9.85)      # ntap1 of the vdd well, under the vdd rail

X_CH       = 0.35              # ch column
X_IN_PIN   = 3.95              # in leaves the xmwh strip downwards on Metal2
Y_IN_VIA   = 0.85
THICK_BOX  = (2.15, 1.38, 5.20, 3.42)
WELL_BOX   = (2.11, 4.09, 7.35, 6.49)

VSS_RAIL   = (0.0, 0.5)
BUS_RAIL   = 3.35
VDD_RAIL   = (10.45, 10.95)
VDD_WELL   = (8.29, 11.09)
WIDTH      = CHANNELS * PITCH + 0.4
HEIGHT     = VDD_WELL[1]


# ============================================================================
# Helpers
# ============================================================================

def column(cell, x, y0, y1, width=0.16):
    box(cell, METAL1, x - width / 2, y0, x + width / 2, y1)


def gate_bar(cell, rows, side):
    """Poly bar below (side -1) or above (side +1) the rows, joined to every gate.

    Unlike the input stage's bar, each gate is drawn out to the bar from its
    own end, since the rows mix gate extensions of 0.105 and 0.18 um.
    """
    whole = join(*rows)
    y0, y1 = (whole.high + 0.40, whole.high + 0.72) if side > 0 else (whole.low - 0.72, whole.low - 0.40)
    for row in rows:
        end = row.poly_high - 0.01 if side > 0 else row.poly_low + 0.01
        for x0, x1 in row.gates:
            box(cell, GATPOLY, x0, end, x1, y0 if side > 0 else y1)
    box(cell, GATPOLY, whole.gates[0][0], y0, whole.gates[-1][1], y1)
    return (y0 + y1) / 2, whole


def gate_contact(cell, y_bar, x, row):
    """Poly contact at x on the level of a gate bar, the bar drawn out to reach it."""
    poly_contact(cell, x, y_bar)
    box(cell, GATPOLY, x, y_bar - 0.16, row.gates[0][0] + 0.1, y_bar + 0.16)


# ============================================================================
# Channel
# ============================================================================

def channel():
    cell = gdstk.Cell("lyntap_mux_channel")
    rows = {name: place(cell, kind, x, y, ng=1, **params) for name, (kind, x, y, params) in DEVICES.items()}
    minn, mh, mwh = rows["xminn"], rows["xmh"], rows["xmwh"]
    mp, mwq = rows["xmp"], rows["xmwq"]
    minp, mwp = rows["xminp"], rows["xmwp"]

    # ties and wells
    cell.add(gdstk.Reference(pcells.device("ptap1", w="1u", l="1u"), PTAP))
    cell.add(gdstk.Reference(pcells.device("ntap1", w="1u", l="1u"), WELL_TAP))
    cell.add(gdstk.Reference(pcells.device("ntap1", w="1u", l="1u"), VDD_TAP))
    box(cell, THICK, *THICK_BOX)
    box(cell, NWELL, *WELL_BOX)

    # ch: gates of the NMOS row below it, of the inverter PMOS and pull-up above
    y_low_bar, low_row = gate_bar(cell, (minn, mh, mwh), -1)
    y_top_bar, top_row = gate_bar(cell, (minp, mwp), +1)
    for y_bar, row in ((y_low_bar, low_row), (y_top_bar, top_row)):
        gate_contact(cell, y_bar, X_CH, row)
    column(cell, X_CH, y_low_bar, y_top_bar)

    # ch_n: inverter drains up the left side, switch and well PMOS gates below wellK
    x_ch_n = minn.strips[1]
    assert x_ch_n == minp.strips[0]
    column(cell, x_ch_n, minn.low + 0.02, minp.high - 0.02)
    y_mid_bar, mid_row = gate_bar(cell, (mp, mwq), -1)
    gate_contact(cell, y_mid_bar, x_ch_n, mid_row)

    # vss and vdd strips to the rails
    column(cell, minn.strips[0], VSS_RAIL[1] - 0.1, minn.low + 0.1)
    for strip in (minp.strips[1], mwp.strips[0]):
        column(cell, strip, minp.high - 0.1, VDD_RAIL[0] + 0.1)

    # bus: thick-oxide NMOS and switch PMOS on one column through the rail
    x_bus = mh.strips[0]
    assert x_bus == mp.strips[0]
    column(cell, x_bus, mh.low + 0.1, mp.low + 0.1)
    via1(cell, x_bus, BUS_RAIL)

    # in: both NMOS strips, up to both PMOS strips, down to the pin
    y_n = (mwh.low + mwh.high) / 2
    y_w = (mwq.low + mwq.high) / 2
    x_in = mwh.strips[0]
    assert x_in == mp.strips[1]
    box(cell, METAL1, mh.strips[1] - 0.08, y_n - 0.08, x_in, y_n + 0.08)
    box(cell, METAL1, x_in, y_w - 0.08, mwq.strips[0] + 0.08, y_w + 0.08)
    column(cell, x_in, Y_IN_VIA, mp.low + 0.1)
    via1(cell, x_in, Y_IN_VIA)

    # wellK: xmwh, xmwq, the well tap and the pull-up on one column
    x_well = mwq.strips[1]
    assert x_well == mwp.strips[1]
    box(cell, METAL1, mwh.strips[1] - 0.08, y_n - 0.08, x_well, y_n + 0.08)
    column(cell, x_well, y_n - 0.08, mwp.low + 0.1)
    return cell, y_top_bar


# ============================================================================
# Layout
# ============================================================================

def draw():
    cell = gdstk.Cell("lyntap_mux")
    slice_cell, y_ch = channel()
    for index in range(CHANNELS):
        cell.add(gdstk.Reference(slice_cell, (index * PITCH, 0.0)))

    # rails and the vdd well
    box(cell, METAL1, 0.0, VSS_RAIL[0], WIDTH, VSS_RAIL[1])
    box(cell, METAL1, 0.0, VDD_RAIL[0], WIDTH, VDD_RAIL[1])
    box(cell, METAL2, 0.0, BUS_RAIL - 0.15, WIDTH, BUS_RAIL + 0.15)
    box(cell, NWELL, 0.0, VDD_WELL[0], WIDTH, VDD_WELL[1])

    # in and ch pins on Metal2, at the bottom and top edges
    labels = {
        "bus": (pcells.METAL2_TEXT, (WIDTH - 0.3, BUS_RAIL)),
        "vdd": (pcells.METAL1_TEXT, (WIDTH / 2, sum(VDD_RAIL) / 2)),
        "vss": (pcells.METAL1_TEXT, (WIDTH / 2, sum(VSS_RAIL) / 2)),
    }
    for index in range(CHANNELS):
        x0 = index * PITCH
        box(cell, METAL2, x0 + X_IN_PIN - 0.15, 0.0, x0 + X_IN_PIN + 0.15, Y_IN_VIA)
        via1(cell, x0 + X_CH, y_ch)
        box(cell, METAL2, x0 + X_CH - 0.15, y_ch, x0 + X_CH + 0.15, HEIGHT)
        labels[f"in{index}"] = (pcells.METAL2_TEXT, (x0 + X_IN_PIN, 0.2))
        labels[f"ch{index}"] = (pcells.METAL2_TEXT, (x0 + X_CH, HEIGHT - 0.2))
    for net, (layer, origin) in labels.items():
        cell.add(gdstk.Label(net, origin, layer=layer[0], texttype=layer[1]))
    return cell


if __name__ == "__main__":
    pcells.write(draw(), sys.argv[1] if len(sys.argv) > 1 else "build/gds/lyntap_mux.gds")
