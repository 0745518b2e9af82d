#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# lyntap_bias.py  layout of the reference diode and vbp switch
# ----------------------------------------------------------------------------

import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import pcells                                                  # noqa: E402
from draw import box, hwire, place, poly_contact, via1         # noqa: E402

GATPOLY = pcells.GATPOLY
METAL1  = pcells.METAL1
METAL2  = pcells.METAL2
NWELL   = pcells.NWELL

# ============================================================================
# Placement
# ============================================================================
# The PMOS sit in one n-well along the top, the NMOS below them, each NMOS
# under the PMOS it pairs with, so that their strips join by straight Metal1
# columns. vdd runs along the top and vss along the bottom on Metal1, and
# the channel between the rows holds the ibias and vbp wires. pd_ana and
# pd_n cross on Metal2. Each entry is the lower left corner of the device's
# active area, in um.

P_ROW   = 4.6
N_ROW   = 1.6

DEVICES = {
    "xmref":   ("pmos", 2.0, P_ROW, {"w": "4u",   "l": "2u"}),
    "xmpass":  ("pmos", 5.6, P_ROW, {"w": "2u",   "l": "0.13u"}),
    "xmpull":  ("pmos", 7.4, P_ROW, {"w": "0.5u", "l": "0.13u"}),
    "xminvp":  ("pmos", 9.6, P_ROW, {"w": "0.6u", "l": "0.13u"}),
    "xmnpass": ("nmos", 5.6, N_ROW, {"w": "1u",   "l": "0.13u"}),
    "xminvn":  ("nmos", 9.6, N_ROW, {"w": "0.3u", "l": "0.13u"}),
}

NTAP      = (0.3, P_ROW, "4u")
PTAP      = (0.3, N_ROW, "1u")

WIDTH     = 11.0
VSS_RAIL  = (0.0, 0.5)
VDD_RAIL  = (9.0, 9.5)
WELL      = (0.0, 4.2, 10.8, 9.0)
CHANNEL   = 4.0     # ibias, vbp and the gate contacts below the PMOS
PD_N_LOW  = 3.15    # pd_n from xmpull's gate to the inverter
PD_N_M2   = 1.05    # pd_n on Metal2, from xmnpass's gate to the right edge
PD_ANA_M2 = 7.2     # pd_ana on Metal2, from xmpass's gate to the right edge


# ============================================================================
# Helpers
# ============================================================================

def column(cell, x, y0, y1, width=0.16):
    box(cell, METAL1, x - width / 2, y0, x + width / 2, y1)


def gate_pad(cell, gate, end, x, y):
    """Poly contact at (x, y), joined to a gate's end at the given y by a poly jog."""
    x0, x1 = gate
    poly_contact(cell, x, y)
    box(cell, GATPOLY, x0, y, x1, end)
    box(cell, GATPOLY, min(x0, x - 0.16), y - 0.16, max(x1, x + 0.16), y + 0.16)


# ============================================================================
# Layout
# ============================================================================

def draw():
    cell = gdstk.Cell("lyntap_bias")

    # devices
    rows = {name: place(cell, kind, x, y, ng=1, **params) for name, (kind, x, y, params) in DEVICES.items()}
    ref, passp, pull, invp = (rows[name] for name in ("xmref", "xmpass", "xmpull", "xminvp"))
    passn, invn = rows["xmnpass"], rows["xminvn"]

    # well and ties
    x, y, length = NTAP
    cell.add(gdstk.Reference(pcells.device("ntap1", w="1u", l=length), (x, y)))
    box(cell, NWELL, *WELL)
    column(cell, x + 0.5, y + 0.2, VDD_RAIL[0], width=0.84)
    x, y, length = PTAP
    cell.add(gdstk.Reference(pcells.device("ptap1", w="1u", l=length), (x, y)))
    column(cell, x + 0.5, VSS_RAIL[1] - 0.1, y + 0.2, width=0.84)

    # rails
    box(cell, METAL1, 0.0, VSS_RAIL[0], WIDTH, VSS_RAIL[1])
    box(cell, METAL1, 0.0, VDD_RAIL[0], WIDTH, VDD_RAIL[1])
    for row, index in ((ref, 0), (pull, 1), (invp, 0)):
        column(cell, row.strips[index], row.high - 0.1, VDD_RAIL[0] + 0.1)
    column(cell, invn.strips[0], VSS_RAIL[1] - 0.1, invn.low + 0.1)

    # ibias: reference diode, both pass switches
    gate_pad(cell, ref.gates[0], ref.poly_low + 0.01, sum(ref.gates[0]) / 2, CHANNEL)
    column(cell, ref.strips[1], CHANNEL - 0.15, ref.low + 0.1)
    column(cell, passp.strips[0], passn.high - 0.1, passp.low + 0.1)
    hwire(cell, METAL1, CHANNEL, sum(ref.gates[0]) / 2, passp.strips[0] - 0.07)

    # vbp: pass switches and pull-up
    column(cell, passp.strips[1], passn.high - 0.1, passp.low + 0.1)
    column(cell, pull.strips[0], CHANNEL - 0.15, pull.low + 0.1)
    hwire(cell, METAL1, CHANNEL, passp.strips[1] + 0.07, pull.strips[0] - 0.07)

    # pd_n: inverter drains, pull-up gate, NMOS switch gate
    x_pull = pull.strips[1] + 0.2
    gate_pad(cell, pull.gates[0], pull.poly_low + 0.01, x_pull, CHANNEL)
    column(cell, x_pull, PD_N_LOW, CHANNEL)
    x_pd_n = invp.strips[1]
    hwire(cell, METAL1, PD_N_LOW, x_pull, x_pd_n - 0.07, width=0.3)
    column(cell, x_pd_n, PD_N_M2, invp.low + 0.1)
    via1(cell, x_pd_n, PD_N_M2)
    x_gate = sum(passn.gates[0]) / 2
    gate_pad(cell, passn.gates[0], passn.poly_low + 0.01, x_gate, PD_N_M2)
    via1(cell, x_gate, PD_N_M2)
    hwire(cell, METAL2, PD_N_M2, x_gate, WIDTH - 0.15)

    # pd_ana: inverter gates, PMOS switch gate
    x_inv = invp.strips[0] - 0.05
    box(cell, GATPOLY, invn.gates[0][0], invn.poly_high - 0.01, invn.gates[0][1], invp.poly_low + 0.01)
    gate_pad(cell, invp.gates[0], invp.poly_low + 0.01, x_inv, CHANNEL)
    via1(cell, x_inv, CHANNEL)
    x_gate = sum(passp.gates[0]) / 2
    gate_pad(cell, passp.gates[0], passp.poly_high - 0.01, x_gate, PD_ANA_M2)
    via1(cell, x_gate, PD_ANA_M2)
    hwire(cell, METAL2, PD_ANA_M2, x_gate, WIDTH - 0.15)
    box(cell, METAL2, x_inv - 0.15, CHANNEL - 0.15, x_inv + 0.15, PD_ANA_M2)

    # port labels
    labels = {
        "vdd":    (pcells.METAL1_TEXT, (WIDTH / 2, sum(VDD_RAIL) / 2)),
        "vss":    (pcells.METAL1_TEXT, (WIDTH / 2, sum(VSS_RAIL) / 2)),
        "ibias":  (pcells.METAL1_TEXT, (ref.strips[1], CHANNEL)),
        "vbp":    (pcells.METAL1_TEXT, (pull.strips[0], CHANNEL)),
        "pd_n":   (pcells.METAL2_TEXT, (WIDTH - 0.3, PD_N_M2)),
        "pd_ana": (pcells.METAL2_TEXT, (WIDTH - 0.3, PD_ANA_M2)),
    }
    for net, (layer, origin) in labels.items():
        cell.add(gdstk.Label(net, origin, layer=layer[0], texttype=layer[1]))
    return cell


if __name__ == "__main__":
    pcells.write(draw(), sys.argv[1] if len(sys.argv) > 1 else "build/gds/lyntap_bias.gds")
