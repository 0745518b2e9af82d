#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# output_stage.py  layout of the op-amp output stage
# ----------------------------------------------------------------------------

import math
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import pcells  # noqa: E402
from draw import box  # noqa: E402

# ============================================================================
# Layers
# ============================================================================

POLY      = pcells.GATPOLY
CONT      = pcells.CONT
NWELL     = pcells.NWELL
METAL     = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
VIA       = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
TOPMETAL1 = (126, 0)
TEXT      = 25

# ============================================================================
# Placement
# ============================================================================
# Devices sit in one band along the bottom, the PMOS on the left and the
# NMOS on the right, under the two C_c units. R_z, the C_c switch and the
# PMOS of the local inverter sit above the band. The top plates are tapped
# in the gap between the units. Every length is in um, from the lower left
# corner of the cell.

# C_c units: MIM corner x, out riser x
CAPS = [
    (0.60,  20.0),
    (49.50, 72.3),
]

# substrate ties: x, y, length
PTAPS = [
    (72.8, 0.3, 22.7),
]

# mirror row, left to right, one entry a finger
ROW = ["dummy"] + ["xmol"] * 16 + ["load"] * 8 + ["dummy"]
DRAIN = {"xmol": "olim", "load": "out"}

NTAP      = (1.0, 0.3, 70.5)
ROW_X     = 9.32
ROW_Y     = 1.7
ROW_PITCH = 2.38
MOB_X     = 2.5
MOB_Y     = 4.2
MOB_PITCH = 1.38
M6_X      = 73.0
M6_Y      = 1.75
FOOT_X    = 80.7
PD_X      = 87.0
INV_X     = 89.5
CS_X      = 80.85
CS_Y      = 8.0
INVP_X    = 70.3
INVP_Y    = 7.2
RZ_X      = 95.4
RZ_Y      = 8.8
CAP_Y     = 0.66
TAP_X     = 48.3
TAP_Y     = 7.1
RISERS    = (20.0, 72.3)
RISER_TOP = 6.5
PLATE_Y   = 4.0

WIDTH     = 96.6
RAIL_TOP  = 1.2
VSS_RAIL  = (72.88, 95.42)
VSS_DROP  = 95.1
VDD_DROP  = 1.8
OUT_Y     = 2.5
OLIM_Y    = 3.5
BAR_Y     = 6.05
OUT1_X    = 79.45
PDN_X     = 80.32
PDN_Y     = 10.39
PD_ANA_Y  = 2.6
PD_ANA_UP = 8.3
PD_ANA_X  = 96.2

# pin stubs on Metal3, bottom to top
STUBS = {
    "vss":  (0.3, 1.3),
    "vdd":  (3.3, 4.3),
    "rise": (6.3, 6.8),
    "vbp":  (8.8, 9.3),
    "out1": (11.3, 11.8),
}

CUT = 0.19
PAD = 0.39


# ============================================================================
# Helpers
# ============================================================================

def place(cell, device, x, y, turned=False):
    cell.add(gdstk.Reference(device, (x, y), rotation=math.pi / 2 if turned else 0))


def via(cell, level, x, y):
    """One cut between Metal(level) and Metal(level + 1), with square pads."""
    half, pad = CUT / 2, PAD / 2
    box(cell, VIA[level], x - half, y - half, x + half, y + half)
    box(cell, METAL[level], x - pad, y - pad, x + pad, y + pad)
    box(cell, METAL[level + 1], x - pad, y - pad, x + pad, y + pad)


def stack(cell, bottom, top, x, y):
    for level in range(bottom, top):
        via(cell, level, x, y)


def gate_contact(cell, x, y):
    box(cell, CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)


def bar(cell, x0, x1, gates):
    """Poly bar over the top ends of a row of gates, one contact a gate."""
    box(cell, POLY, x0, BAR_Y - 0.25, x1, BAR_Y + 0.25)
    box(cell, METAL[1], x0, BAR_Y - 0.11, x1, BAR_Y + 0.11)
    for x in gates:
        gate_contact(cell, x, BAR_Y)


# ============================================================================
# Layout
# ============================================================================

def draw(labels=True):
    cell = gdstk.Cell("lyntap_output")
    m1, m2, m3, m4 = METAL[1], METAL[2], METAL[3], METAL[4]

    # The supply rails are drawn apart from the ties, so that the wiring
    # still holds when a tie is left out.

    # n-well and its tie
    x, y, length = NTAP
    place(cell, pcells.device("ntap1", w="1u", l=f"{length}u"), x + length, y, turned=True)
    box(cell, m1, x + 0.08, y + 0.03, x + length - 0.08, y + 0.97)
    box(cell, NWELL, x - 0.24, y - 0.24, ROW_X + ROW_PITCH * len(ROW) + 0.61, ROW_Y + 4.31)

    # substrate ties
    for x, y, length in PTAPS:
        place(cell, pcells.device("ptap1", w="1u", l=f"{length}u"), x + length, y, turned=True)
    box(cell, m1, VSS_RAIL[0], 0.33, VSS_RAIL[1], 1.27)

    # mirror row: load, xmol and end dummies
    place(cell, pcells.device("pmos", w=f"{4 * len(ROW)}u", l="2u", ng=len(ROW)), ROW_X, ROW_Y)
    strip = [ROW_X + 0.07 + ROW_PITCH * index for index in range(len(ROW) + 1)]
    gate = [ROW_X + 1.34 + ROW_PITCH * index for index in range(len(ROW))]
    for index, x in enumerate(strip):
        inner = 0 < index < len(ROW)
        net = DRAIN[ROW[index - 1]] if inner and index % 2 == 0 else "vdd"
        if net == "vdd":
            box(cell, m1, x, RAIL_TOP, x + 0.16, ROW_Y)
        else:
            via(cell, 1, x + 0.08, OUT_Y if net == "out" else OLIM_Y)
    active = [index for index, role in enumerate(ROW) if role != "dummy"]
    bar(cell, gate[active[0]] - 1.0, gate[active[-1]] + 1.0, [gate[index] for index in active])
    for index, role in enumerate(ROW):
        if role != "dummy":
            continue
        side = strip[index] if index == 0 else strip[index + 1]
        box(cell, POLY, gate[index] - 1.0, BAR_Y - 0.25, gate[index] + 1.0, BAR_Y + 0.25)
        gate_contact(cell, gate[index], BAR_Y)
        box(cell, m1, min(side, gate[index] - 0.15), BAR_Y - 0.11, max(side + 0.16, gate[index] + 0.15), BAR_Y + 0.11)
        box(cell, m1, side, ROW_Y + 4.0, side + 0.16, BAR_Y + 0.11)

    # boost share: xmob, source on olim
    place(cell, pcells.device("pmos", w="6u", l="1u", ng=4), MOB_X, MOB_Y)
    for index in range(5):
        x = MOB_X + 0.07 + MOB_PITCH * index
        level = OLIM_Y if index % 2 == 0 else OUT_Y
        box(cell, m1, x, level, x + 0.16, MOB_Y)
        via(cell, 1, x + 0.08, level)
    gates = [MOB_X + 0.84 + MOB_PITCH * index for index in range(4)]
    bar(cell, gates[0] - 0.5, gates[-1] + 0.5, gates)

    # driver xm6, two 5 um fingers turned to lie along the band: source,
    # drain and source strips from the bottom, both sources joined at the
    # left end and taken to the foot switch on Metal2, both gates joined at
    # the right end
    place(cell, pcells.device("nmos", w="10u", l="0.4u", ng=2), M6_X + 5.0, M6_Y, turned=True)
    for x in (M6_X + 0.5, M6_X + 2.5, M6_X + 4.5):
        via(cell, 1, x, M6_Y + 0.93)
        via(cell, 1, x + 0.3, M6_Y + 1.71)
    box(cell, m1, M6_X - 0.6, M6_Y + 0.07, M6_X - 0.3, M6_Y + 1.79)
    box(cell, m1, M6_X - 0.6, M6_Y + 0.07, M6_X + 0.5, M6_Y + 0.23)
    box(cell, m1, M6_X - 0.6, M6_Y + 1.63, M6_X + 0.5, M6_Y + 1.79)
    box(cell, POLY, M6_X + 5.1, M6_Y + 0.34, M6_X + 5.5, M6_Y + 1.52)
    box(cell, POLY, M6_X + 5.1, M6_Y + 0.34, OUT1_X + 0.22, M6_Y + 0.74)
    gate_contact(cell, OUT1_X, M6_Y + 0.54)

    # foot switch, four 5 um fingers turned like xm6: sources on the first,
    # third and fifth strip, the first on the rail and the other two joined
    # at the right end, drains on Metal2, gates joined at the left end
    place(cell, pcells.device("nmos", w="20u", l="0.13u", ng=4), FOOT_X + 5.0, M6_Y, turned=True)
    box(cell, m1, FOOT_X + 0.3, RAIL_TOP, FOOT_X + 4.7, M6_Y + 0.23)
    for offset in (0.07, 1.09, 2.11):
        box(cell, m1, FOOT_X + 4.8, M6_Y + offset, FOOT_X + 5.6, M6_Y + offset + 0.16)
    box(cell, m1, FOOT_X + 5.3, RAIL_TOP, FOOT_X + 5.6, M6_Y + 2.27)
    for offset in (0.66, 1.68):
        for x in (0.5, 1.7, 2.9, 4.1):
            via(cell, 1, FOOT_X + x, M6_Y + offset)
    box(cell, m2, FOOT_X + 0.25, M6_Y + 0.45, FOOT_X + 4.35, M6_Y + 1.9)
    box(cell, m2, M6_X + 0.4, M6_Y + 1.52, FOOT_X + 0.4, M6_Y + 1.9)
    box(cell, POLY, FOOT_X - 0.58, M6_Y + 0.34, FOOT_X - 0.1, M6_Y + 2.0)
    gate_contact(cell, PDN_X, M6_Y + 1.17)

    # power-down clamp xmpd, drain on the left
    place(cell, pcells.device("nmos", w="0.3u", l="0.5u", ng=1), PD_X, M6_Y)
    box(cell, m1, PD_X + 0.95, RAIL_TOP, PD_X + 1.11, M6_Y)
    box(cell, POLY, PD_X + 0.34, M6_Y + 0.45, PD_X + 0.9, PD_ANA_Y + 0.2)
    gate_contact(cell, PD_X + 0.75, PD_ANA_Y)
    via(cell, 1, PD_X + 0.75, PD_ANA_Y)

    # local pd_n: the NMOS of the inverter in the band, its source on the
    # left, and the PMOS above the mirror row in an extension of its n-well
    place(cell, pcells.device("nmos", w="0.3u", l="0.13u", ng=1), INV_X, M6_Y)
    box(cell, m1, INV_X + 0.07, RAIL_TOP, INV_X + 0.23, M6_Y)
    box(cell, POLY, INV_X + 0.01, M6_Y + 0.45, INV_X + 0.47, PD_ANA_Y + 0.2)
    gate_contact(cell, INV_X + 0.16, PD_ANA_Y)
    via(cell, 1, INV_X + 0.16, PD_ANA_Y)
    box(cell, m1, INV_X + 0.58, M6_Y + 0.3, INV_X + 0.74, 6.0)
    via(cell, 1, INV_X + 0.66, 6.0)
    box(cell, m2, INV_X + 0.46, 5.8, INV_X + 0.86, PDN_Y + 0.2)

    place(cell, pcells.device("pmos", w="0.6u", l="0.13u", ng=1), INVP_X, INVP_Y)
    box(cell, NWELL, INVP_X - 0.4, ROW_Y + 4.2, INVP_X + 1.3, INVP_Y + 1.0)
    box(cell, m1, ROW_X + 0.07 + ROW_PITCH * len(ROW), ROW_Y + 4.0, ROW_X + 0.23 + ROW_PITCH * len(ROW), INVP_Y + 0.6)
    box(cell, m1, INVP_X + 0.58, INVP_Y + 0.4, ROW_X + 0.23 + ROW_PITCH * len(ROW), INVP_Y + 0.6)
    box(cell, POLY, INVP_X + 0.34, INVP_Y + 0.78, INVP_X + 0.47, PD_ANA_UP + 0.15)
    box(cell, POLY, INVP_X + 0.34, PD_ANA_UP - 0.15, INVP_X + 0.85, PD_ANA_UP + 0.15)
    gate_contact(cell, INVP_X + 0.7, PD_ANA_UP)
    stack(cell, 1, 4, INVP_X + 0.7, PD_ANA_UP)
    box(cell, m1, INVP_X + 0.07, INVP_Y + 0.6, INVP_X + 0.23, PDN_Y)
    via(cell, 1, INVP_X + 0.15, PDN_Y)

    # pd_ana: band line on Metal2, up at the right edge and back on Metal4
    box(cell, m2, PD_X + 0.35, PD_ANA_Y - 0.2, WIDTH, PD_ANA_Y + 0.2)
    stack(cell, 2, 4, PD_ANA_X, PD_ANA_Y)
    box(cell, m4, PD_ANA_X - 0.2, PD_ANA_Y - 0.2, PD_ANA_X + 0.2, PD_ANA_UP + 0.2)
    box(cell, m4, INVP_X + 0.5, PD_ANA_UP - 0.2, PD_ANA_X + 0.2, PD_ANA_UP + 0.2)

    # pd_n: foot gate column on Metal1, line on Metal2 to the inverter and
    # the C_c switch
    box(cell, m1, PDN_X - 0.15, M6_Y + 1.02, PDN_X + 0.15, PDN_Y)
    via(cell, 1, PDN_X, PDN_Y)
    box(cell, m2, INVP_X - 0.05, PDN_Y - 0.2, INV_X + 0.86, PDN_Y + 0.2)

    # C_c switch, out1 on the left strip and zin on the right
    place(cell, pcells.device("nmos", w="2u", l="0.13u", ng=1), CS_X, CS_Y)
    box(cell, POLY, CS_X + 0.25, CS_Y + 2.1, CS_X + 0.56, PDN_Y + 0.15)
    gate_contact(cell, CS_X + 0.405, PDN_Y)
    via(cell, 1, CS_X + 0.405, PDN_Y)
    via(cell, 1, CS_X + 0.15, CS_Y + 0.4)
    box(cell, m1, CS_X + 0.58, RZ_Y + 0.02, RZ_X - 12.63, RZ_Y + 0.48)

    # nulling resistor R_z, straight, zin at its left head
    place(cell, pcells.device("rppd", w="0.5u", l="12.5u", b=0), RZ_X, RZ_Y, turned=True)

    # out1: gate of xm6, drain of xmpd, C_c switch
    box(cell, m1, OUT1_X - 0.15, M6_Y + 0.39, OUT1_X + 0.15, 5.15)
    stack(cell, 1, 3, OUT1_X, 4.95)
    box(cell, m2, OUT1_X - 0.2, 4.755, PD_X + 0.35, 5.145)
    box(cell, m1, PD_X + 0.07, M6_Y + 0.3, PD_X + 0.23, 4.95)
    via(cell, 1, PD_X + 0.15, 4.95)
    box(cell, m2, CS_X - 0.05, 4.755, CS_X + 0.35, CS_Y + 0.6)
    box(cell, m3, 1.0, 4.7, OUT1_X, 5.2)
    via(cell, 2, 1.2, 4.95)
    box(cell, m2, 1.0, 4.7, 1.4, 11.8)
    via(cell, 2, 1.2, 11.55)

    # out: tracks, risers to the bottom plates and the pin line
    box(cell, m2, MOB_X, OUT_Y - 0.3, M6_X + 5.85, OUT_Y + 0.3)
    for x in RISERS:
        stack(cell, 2, 4, x, OUT_Y)
        box(cell, m4, x - 0.6, OUT_Y - 0.3, x + 0.6, RISER_TOP)
    via(cell, 3, RISERS[-1], 6.0)
    box(cell, m3, RISERS[-1] - 0.6, 5.5, WIDTH, 6.5)

    # olim: xmob sources and xmol drains
    box(cell, m2, MOB_X, OLIM_Y - 0.2, strip[16] + 0.3, OLIM_Y + 0.2)

    # comp: R_z right head to the top-plate tap
    rz_head = RZ_X + 0.28
    via(cell, 1, rz_head, RZ_Y + 0.25)
    box(cell, m2, rz_head - 0.2, TAP_Y - 0.3, rz_head + 0.2, RZ_Y + 0.45)
    via(cell, 2, rz_head, TAP_Y)
    box(cell, m3, TAP_X - 0.35, TAP_Y - 0.3, rz_head + 0.35, TAP_Y + 0.3)
    place(cell, pcells.device("via_stack", b_layer="Metal3", t_layer="TopMetal1", vn_columns=2, vn_rows=2), TAP_X, TAP_Y)

    # Miller capacitors, bottom plate on out, top plate on comp
    for corner, riser in CAPS:
        place(cell, pcells.device("cmim", w="46.5u", l="46.5u"), corner, CAP_Y)
        for offset in (-0.41, 0.0, 0.41):
            box(cell, VIA[4], riser + offset - CUT / 2, PLATE_Y - CUT / 2, riser + offset + CUT / 2, PLATE_Y + CUT / 2)
        edge = corner + 46.5 if corner < TAP_X else corner
        box(cell, TOPMETAL1, min(edge, TAP_X), TAP_Y - 0.82, max(edge, TAP_X), TAP_Y + 0.82)

    # supplies to their stubs
    via(cell, 1, VDD_DROP, 0.8)
    box(cell, m2, VDD_DROP - 0.2, 0.8, VDD_DROP + 0.2, 4.0)
    via(cell, 2, VDD_DROP, 3.8)
    stack(cell, 1, 3, VSS_DROP, 0.8)
    box(cell, m3, 0.0, STUBS["vss"][0], VSS_DROP + 0.5, STUBS["vss"][1])

    # bias and boost gates to their stubs
    stack(cell, 1, 3, gates[0], BAR_Y)
    box(cell, m3, gates[0] - PAD / 2, BAR_Y - PAD / 2, gates[0] + PAD / 2, STUBS["rise"][1])
    vbp = gate[active[0]]
    via(cell, 1, vbp, BAR_Y)
    box(cell, m2, vbp - 0.2, BAR_Y - 0.2, vbp + 0.2, STUBS["vbp"][1])
    via(cell, 2, vbp, sum(STUBS["vbp"]) / 2)

    # pins, the Metal3 stubs among them
    ends = {"vdd": VDD_DROP + 0.5, "vss": VDD_DROP + 0.5, "rise": gates[0] + PAD / 2, "vbp": vbp + 0.2, "out1": 1.4}
    pins = {net: (m3, (0.0, y0, ends[net], y1)) for net, (y0, y1) in STUBS.items()}
    pins["out"] = (m3, (RISERS[-1] + 2.0, 5.5, WIDTH, 6.5))
    pins["pd_ana"] = (m2, (PD_X + 0.35, PD_ANA_Y - 0.2, WIDTH, PD_ANA_Y + 0.2))
    for layer, (x0, y0, x1, y1) in pins.values():
        box(cell, layer, x0, y0, x1, y1)
    if labels:
        for net, (layer, (x0, y0, x1, y1)) in pins.items():
            cell.add(gdstk.Label(net, ((x0 + x1) / 2, (y0 + y1) / 2), layer=layer[0], texttype=TEXT))
    return cell, pins


if __name__ == "__main__":
    pcells.write(draw()[0], sys.argv[1] if len(sys.argv) > 1 else "build/gds/lyntap_output.gds")
