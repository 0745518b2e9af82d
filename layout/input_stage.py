#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# input_stage.py  layout of the op-amp input stage
# ----------------------------------------------------------------------------

import math
import os
import sys
import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pcells  # noqa: E402
from draw import (bar, box, column, hwire, implant, join, place, poly_contact, square,  # noqa: E402
                  stack, strip_to, via1, via2, vwire)
from draw import METAL1, METAL2, METAL3, VIA1, VIA2  # noqa: E402

NWELL   = pcells.NWELL
TEXT    = {METAL1: pcells.METAL1_TEXT, METAL2: pcells.METAL2_TEXT, METAL3: pcells.METAL3_TEXT}

# ============================================================================
# Floorplan
# ============================================================================
# Rows are given by the y of the active edge next to local y = 0 of the
# PCell (the lower edge, or the upper edge of a row drawn mirrored).

WIDTH   = 64.5      # cell right edge, where the core joins out1, rise, vbp, vdd and vss
HEIGHT  = 32.2

Y_L4    = 2.5       # long NMOS rows: xmc2b and xmt2
Y_L3    = 4.6       # xmc1b and xmt1
Y_L2    = 6.7       # xmc2a and xmn2
Y_L1    = 8.8       # xmc1a and xmn1
Y_M2    = 11.0      # mirror load, lower row
Y_M1    = 13.62     # mirror load, upper row, sharing the gate bar of the lower row
Y_WELL  = 15.6      # lower edge of the n-well
Y_P2    = 17.0      # pair, lower row
Y_P1    = 21.4      # pair, upper row
Y_D     = 17.0      # PMOS copies xmd1 and xmd2
Y_U     = 19.7      # tail, limiter, replicas, xmp1 and xmp2, power-down switches
Y_B2    = 27.0      # boost units of rise, mirrored
Y_B1    = 29.45     # boost units of fall
Y_TOP   = 30.95     # n-well tie along the top

X_L     = 1.6       # long NMOS rows and mirror load
X_P     = 3.8       # pair rows
X_B     = 2.4       # boost rows
X_TL    = 23.0      # tail and limiter
X_RP    = 33.3      # limiter replicas
X_XMD   = 28.9      # PMOS copies; xmp1 and xmp2 sit over their gates
X_XMP   = 38.9
X_PD    = 52.4
X_NTAP  = (2.2, 21.3)   # n-well ties beside the pair rows, from Y_NTAP
Y_NTAP  = 16.15

X_INP, X_INN, X_VDD_LEFT = 0.45, 1.05, 1.65     # Metal3 columns at the left edge
X_VDD_RIGHT = 62.9
X_VBP, Y_VBP = 23.6, 25.4                        # vbp column and its track to the right edge

# substrate ties of the stage, (x, y) of each 1 um ptap1
PTAPS = [(2.0, 0.3), (14.0, 0.3), (26.0, 0.3), (38.0, 0.3), (50.0, 0.3), (61.5, 0.3)]

# ============================================================================
# Stage
# ============================================================================


def draw(labels=True):
    cell = gdstk.Cell("lyntap_input")
    pins = {}

    # ------------------------------------------------------------------
    # Long NMOS rows
    # ------------------------------------------------------------------
    # Every row has its gates on a bar above and its strips taken below.
    # The shared source strips line up at one x, joined by a vss spine.

    l1 = place(cell, "nmos", X_L, Y_L1, w="1u", l="20u", ng=2)
    l2 = place(cell, "nmos", X_L, Y_L2, w="1u", l="20u", ng=2)

    # xmt1 and xmt2 overlap the source diffusion of xmc1b and xmc2b exactly
    l3 = join(place(cell, "nmos", X_L, Y_L3, w="0.5u", l="20u", ng=1),
              place(cell, "nmos", X_L + 20.38, Y_L3, w="0.5u", l="40u", ng=1))
    l4 = join(place(cell, "nmos", X_L, Y_L4, w="0.5u", l="20u", ng=1),
              place(cell, "nmos", X_L + 20.38, Y_L4, w="0.5u", l="40u", ng=1))
    long_rows = [l1, l2, l3, l4]
    long_gate = {}
    for row in long_rows:
        long_gate[id(row)] = bar(cell, row, [0, 1], +1)
        for index in (0, 2):
            via1(cell, strip_to(cell, row, index, row.low - 0.45), row.low - 0.45)

    x_vss = l1.strips[1]
    assert all(row.strips[1] == x_vss for row in long_rows)

    # ------------------------------------------------------------------
    # Mirror load
    # ------------------------------------------------------------------
    # Two rows in common centroid: dummy, xm3, xm4, dummy over dummy, xm4,
    # xm3, dummy. In each row xm3 and xm4 share the vss strip, and both
    # rows take their four gates from one diode bar between them. Every
    # dummy shorts its strips to the neighbouring drain and holds its gate
    # at vss.

    m1 = place(cell, "nmos", X_L, Y_M1, w="6u", l="12u", ng=4)
    m2 = place(cell, "nmos", X_L, Y_M2, w="6u", l="12u", ng=4)
    assert m1.strips == m2.strips and m1.gates == m2.gates
    y_diode_bar = bar(cell, m2, [1, 2], +1)
    assert math.isclose(bar(cell, m1, [1, 2], -1), y_diode_bar)

    # dummy gates: a vss bar below the lower row and one above the upper row
    y_dummy_bars = []
    for row, side in ((m2, -1), (m1, +1)):
        for index in (0, 3):
            y_bar = bar(cell, row, [index], side)
            poly_contact(cell, sum(row.gates[index]) / 2, y_bar)
        hwire(cell, METAL1, y_bar, sum(row.gates[0]) / 2, sum(row.gates[3]) / 2, width=0.32)
        y_dummy_bars.append(y_bar)
    y_dummy_bar, y_dummy_top = y_dummy_bars
    vwire(cell, METAL1, m2.strips[2], y_dummy_bar, y_dummy_top, width=0.16)

    # drain tracks: out1 and diode over the lower row, diode and out1 over the upper
    y_m2_out1, y_m2_diode = Y_M2 + 0.4, Y_M2 + 1.1
    y_m1_diode, y_m1_out1 = Y_M1 + 0.4, Y_M1 + 1.1
    x_mirror_gate = sum(m2.gates[1]) / 2
    poly_contact(cell, x_mirror_gate, y_diode_bar)
    vwire(cell, METAL1, x_mirror_gate, y_m2_diode, y_m1_diode, width=0.16)
    for y in (y_m2_diode, y_m1_diode):
        via1(cell, x_mirror_gate, y)
    for index in (0, 1):
        via1(cell, m2.strips[index], y_m2_out1)
        via1(cell, m1.strips[index], y_m1_diode)
    for index in (3, 4):
        via1(cell, m2.strips[index], y_m2_diode)
        via1(cell, m1.strips[index], y_m1_out1)
    hwire(cell, METAL2, y_m2_diode, x_mirror_gate, m2.strips[4])

    # vss spine and bottom rail
    vwire(cell, METAL1, x_vss, 0.8, y_dummy_bar)
    box(cell, METAL1, 0.4, 0.3, WIDTH, 1.3)
    for x, y in PTAPS:
        cell.add(gdstk.Reference(pcells.device("ptap1", w="1u", l="1u"), (x, y)))

    # ------------------------------------------------------------------
    # Input pair
    # ------------------------------------------------------------------
    # Two rows of twelve 2.5/1 fingers on one diffusion each, in common
    # centroid: xm1 (A) and xm2 (B) as ABBA over BAAB, the sense fingers at
    # the inner ends and a dummy at each outer end. Each dummy shares both
    # strips with its sense finger and has its gate on vdd.

    p1 = place(cell, "pmos", X_P, Y_P1, w="30u", l="1u", ng=12)
    p2 = place(cell, "pmos", X_P, Y_P2, w="30u", l="1u", ng=12)
    pair_strips = {
        id(p1): ["sense1a", "sense1a", "tail", "out1", "tail", "diode", "tail",
                 "diode", "tail", "out1", "tail", "sense2a", "sense2a"],
        id(p2): ["sense2b", "sense2b", "tail", "diode", "tail", "out1", "tail",
                 "out1", "tail", "diode", "tail", "sense1b", "sense1b"],
    }
    pair_inp = {id(p1): [1, 2, 3, 8, 9], id(p2): [4, 5, 6, 7, 10]}
    pair_inn = {id(p1): [4, 5, 6, 7, 10], id(p2): [1, 2, 3, 8, 9]}
    pair_track = {"tail": 0.35, "diode": 0.95, "out1": 1.55, "sense": 2.15}
    pair_column = {"diode": 3.3, "sense1a": 4.3, "sense2b": 5.0, "sense2a": 19.7,
                   "sense1b": 20.4, "tail": 21.0, "out1": 21.6}

    for x in X_NTAP:
        cell.add(gdstk.Reference(pcells.device("ntap1", w="1u", l="8.6u"), (x, Y_NTAP)))

    gate_y = {}
    for row in (p1, p2):
        nets = pair_strips[id(row)]
        for index, net in enumerate(nets):
            key = "sense" if net.startswith("sense") else net
            via1(cell, row.strips[index], row.low + pair_track[key])

        # tracks over the active
        y = row.low + pair_track["sense"]
        hwire(cell, METAL2, y, row.strips[0], row.strips[1])
        hwire(cell, METAL2, y, row.strips[11], row.strips[12])
        for net in ("tail", "diode", "out1"):
            xs = [row.strips[i] for i, n in enumerate(nets) if n == net]
            xs.append(pair_column[net])
            hwire(cell, METAL2, row.low + pair_track[net], min(xs), max(xs))

        # gates: inp above, inn below; dummies to the n-well ties, on the outer side
        top = bar(cell, row, pair_inp[id(row)], +1)
        low = bar(cell, row, pair_inn[id(row)], -1)
        gate_y[id(row)] = (top, low)
        side = +1 if row is p1 else -1
        y_dummy = top if row is p1 else low
        for index, x_tap in ((0, X_NTAP[0] + 0.5), (11, X_NTAP[1] + 0.5)):
            bar(cell, row, [index], side)
            x = sum(row.gates[index]) / 2
            poly_contact(cell, x, y_dummy)
            hwire(cell, METAL1, y_dummy, x, x_tap, width=0.32)

    # gate contacts and the inp and inn columns
    inp_ys, inn_ys = [], []
    for row in (p1, p2):
        top, low = gate_y[id(row)]
        first_inp = row.gates[pair_inp[id(row)][0]]
        first_inn = row.gates[pair_inn[id(row)][0]]
        x_top, x_low = sum(first_inp) / 2, sum(first_inn) / 2
        for x, y, x_col, ys in ((x_top, top, X_INP, inp_ys), (x_low, low, X_INN, inn_ys)):
            poly_contact(cell, x, y)
            via1(cell, x, y)
            hwire(cell, METAL2, y, x, x_col)
            ys.append(y)
    column(cell, X_INP, inp_ys)
    column(cell, X_INN, inn_ys)

    # left n-well tie to the vdd column
    y_tap_link = 22.2
    hwire(cell, METAL1, y_tap_link, X_VDD_LEFT, X_NTAP[0] + 0.5)
    stack(cell, X_VDD_LEFT, y_tap_link)

    # ------------------------------------------------------------------
    # Mirror load and sense copies to the pair
    # ------------------------------------------------------------------

    hwire(cell, METAL2, y_m1_diode, m1.strips[0], x_mirror_gate)
    hwire(cell, METAL2, y_m1_out1, pair_column["out1"], m1.strips[4])
    hwire(cell, METAL2, y_m2_out1, m2.strips[0], WIDTH - 0.15)
    column(cell, pair_column["diode"], [y_m1_diode, p2.low + pair_track["diode"],
                                        p1.low + pair_track["diode"]])
    column(cell, pair_column["out1"], [y_m2_out1, y_m1_out1, p2.low + pair_track["out1"],
                                       p1.low + pair_track["out1"]])

    sense_rows = [("sense1a", l1, p1), ("sense2a", l2, p1), ("sense1b", l3, p2), ("sense2b", l4, p2)]
    for net, row, pair in sense_rows:
        x = pair_column[net]
        y_strip = row.low - 0.45
        y_gate = long_gate[id(row)]
        hwire(cell, METAL2, y_strip, row.strips[0], x)
        poly_contact(cell, x, y_gate)
        stack(cell, x, y_gate)
        column(cell, x, [y_strip, y_gate, pair.low + pair_track["sense"]])

    # ------------------------------------------------------------------
    # PMOS copies and the tail, limiter and replica row
    # ------------------------------------------------------------------
    # xmd1 and xmd2 share a vdd strip; xmp1 and xmp2 sit right above with
    # each gate over the gate of its own side, joined by Metal1.

    xmd = place(cell, "pmos", X_XMD, Y_D, w="2u", l="16u", ng=2)
    tl = place(cell, "pmos", X_TL, Y_U, w="16u", l="2u", ng=4)
    rp = place(cell, "pmos", X_RP, Y_U, w="3.2u", l="2u", ng=2)
    xmp = place(cell, "pmos", X_XMP, Y_U, w="2u", l="6u", ng=2)
    pd = place(cell, "pmos", X_PD, Y_U, w="1u", l="0.13u", ng=2)

    # xmd: diode ends on Metal1, copies taken down to the long rows
    bar(cell, xmd, [0], +1)
    y_copy_bar = bar(cell, xmd, [1], +1)
    x_copy1_gate = xmd.gates[0][0] + 0.51
    x_copy2_gate = xmd.gates[1][1] - 0.51
    for x_gate, index in ((x_copy1_gate, 0), (x_copy2_gate, 2)):
        poly_contact(cell, x_gate, y_copy_bar)
        strip_to(cell, xmd, index, y_copy_bar)
        hwire(cell, METAL1, y_copy_bar, xmd.strips[index], x_gate, width=0.32)
    y_xmd_vdd, y_xmd_copy = Y_D + 0.2, Y_D + 0.8
    via1(cell, xmd.strips[1], y_xmd_vdd)
    stack(cell, xmd.strips[0], y_xmd_vdd)
    stack(cell, xmd.strips[2], y_xmd_copy)

    # U row gates below: vbp for tail, limiter and replicas; copies for xmp; pd_n
    u_row = join(tl, rp)
    implant(cell, join(tl, rp, xmp, pd))
    y_vbp_bar = bar(cell, u_row, list(range(len(u_row.gates))), -1)
    for index in (0, 1):
        x_gate = sum(xmp.gates[index]) / 2
        bar(cell, xmp, [index], -1)
        poly_contact(cell, x_gate, y_vbp_bar)
        poly_contact(cell, x_gate, y_copy_bar)
        vwire(cell, METAL1, x_gate, y_copy_bar, y_vbp_bar, width=0.32)
    bar(cell, pd, [0, 1], -1)

    poly_contact(cell, X_VBP, y_vbp_bar)
    stack(cell, X_VBP, y_vbp_bar)
    x_pd_n = pd.strips[1]
    poly_contact(cell, x_pd_n, y_vbp_bar)
    stack(cell, x_pd_n, y_vbp_bar)

    # tracks over tl and rp: vdd, replicas and limit; the P1 tail track runs on to tl
    y_p1_tail = p1.low + pair_track["tail"]
    y_vdd_u, y_rep, y_limit = Y_U + 0.6, Y_U + 1.2, Y_U + 3.2
    for row, index in ((tl, 1), (tl, 3), (rp, 1), (xmp, 1)):
        via1(cell, row.strips[index], y_vdd_u)
    via1(cell, strip_to(cell, pd, 1, y_vdd_u), y_vdd_u)
    via1(cell, X_NTAP[1] + 0.5, y_vdd_u)
    via1(cell, tl.strips[0], y_p1_tail)
    hwire(cell, METAL2, y_p1_tail, p1.strips[2], tl.strips[0])
    for index in (2, 4):
        via1(cell, tl.strips[index], y_limit)
    hwire(cell, METAL2, y_limit, tl.strips[2], tl.strips[4])
    stack(cell, tl.strips[2], y_limit)
    stack(cell, rp.strips[0], y_rep)
    stack(cell, rp.strips[2], y_rep)

    # rise and fall from xmp and the power-down switches (pd strips: fall, vdd, rise)
    y_rise_u, y_fall_u = Y_U + 1.9, Y_U + 2.5
    via1(cell, strip_to(cell, xmp, 0, y_rise_u), y_rise_u)
    via1(cell, strip_to(cell, pd, 2, y_rise_u), y_rise_u)
    via1(cell, strip_to(cell, xmp, 2, y_fall_u), y_fall_u)
    strip_to(cell, pd, 0, y_fall_u)
    hwire(cell, METAL1, y_fall_u, xmp.strips[2], pd.strips[0], width=0.16)

    # ------------------------------------------------------------------
    # Boost rows
    # ------------------------------------------------------------------
    # B1 (fall) above, B2 (rise) mirrored below it, so that their tail and
    # limit strips line up and join straight across the channel. Each row:
    # eight boost units, the two excess diodes, seven boost units.

    def boost_row(y, flip):
        parts = [place(cell, "pmos", X_B, y, flip, w="1.2u", l="3u", ng=8),
                 place(cell, "pmos", X_B + 28.42, y, flip, w="0.3u", l="3u", ng=2),
                 place(cell, "pmos", X_B + 36.2, y, flip, w="1.05u", l="3u", ng=7)]
        return parts, join(*parts)

    (b1a, b1e, b1b), b1 = boost_row(Y_B1, False)
    (b2a, b2e, b2b), b2 = boost_row(Y_B2, True)
    implant(cell, b1)
    implant(cell, b2)
    y_fall_bar = bar(cell, b1, list(range(17)), +1)
    y_rise_bar = bar(cell, b2, list(range(17)), -1)

    y_rep2, y_limit_b, y_tail_b, y_rep1 = Y_B2 + 0.4, Y_B2 + 0.95, Y_B2 + 1.5, Y_B2 + 2.05
    for part_1, part_2 in ((b1a, b2a), (b1b, b2b)):
        for index, x in enumerate(part_1.strips):
            assert x == part_2.strips[index]
            vwire(cell, METAL1, x, b2.high - 0.1, b1.low + 0.1, width=0.16)
            via1(cell, x, y_limit_b if index % 2 == 0 else y_tail_b)
    hwire(cell, METAL2, y_limit_b, b1a.strips[0], b1b.strips[-2])
    hwire(cell, METAL2, y_tail_b, b1a.strips[1], b1b.strips[-1])
    for index in (0, 2):
        via1(cell, strip_to(cell, b1e, index, y_rep1), y_rep1)
        via1(cell, strip_to(cell, b2e, index, y_rep2), y_rep2)
    hwire(cell, METAL2, y_rep1, b1e.strips[0], b1e.strips[2])
    hwire(cell, METAL2, y_rep2, b2e.strips[0], max(b2e.strips[2], rp.strips[2]))

    # excess diodes: drain to the gate bar
    x_fall_col = b1e.strips[1] + 0.9
    x_rise_col = b2e.strips[1]
    strip_to(cell, b1e, 1, y_fall_bar)
    poly_contact(cell, b1e.strips[1], y_fall_bar)
    poly_contact(cell, x_fall_col, y_fall_bar)
    hwire(cell, METAL1, y_fall_bar, b1e.strips[1], x_fall_col, width=0.32)
    stack(cell, x_fall_col, y_fall_bar)
    strip_to(cell, b2e, 1, y_rise_bar)
    poly_contact(cell, x_rise_col, y_rise_bar)
    stack(cell, x_rise_col, y_rise_bar)

    # ------------------------------------------------------------------
    # Columns between the rows
    # ------------------------------------------------------------------

    column(cell, pair_column["tail"], [p2.low + pair_track["tail"], y_p1_tail, y_tail_b])
    column(cell, tl.strips[2], [y_limit, y_limit_b])
    column(cell, rp.strips[0], [y_rep, y_rep1])
    column(cell, rp.strips[2], [y_rep, y_rep2])
    hwire(cell, METAL2, y_rep1, b1e.strips[0], rp.strips[0])

    hwire(cell, METAL2, y_rise_u, x_rise_col, WIDTH - 0.15)
    hwire(cell, METAL2, y_fall_u, x_fall_col, xmp.strips[2])
    hwire(cell, METAL2, l2.low - 0.45, x_rise_col, l2.strips[2])
    hwire(cell, METAL2, l1.low - 0.45, x_fall_col, l1.strips[2])
    column(cell, x_rise_col, [l2.low - 0.45, y_rise_u, y_rise_bar])
    column(cell, x_fall_col, [l1.low - 0.45, y_fall_u, y_fall_bar])

    hwire(cell, METAL2, l3.low - 0.45, xmd.strips[0], l3.strips[2])
    hwire(cell, METAL2, l4.low - 0.45, xmd.strips[2], l4.strips[2])
    column(cell, xmd.strips[0], [l3.low - 0.45, y_xmd_vdd])
    column(cell, xmd.strips[2], [l4.low - 0.45, y_xmd_copy])

    hwire(cell, METAL2, Y_VBP, X_VBP, WIDTH - 0.15)
    column(cell, X_VBP, [y_vbp_bar, Y_VBP])
    box(cell, METAL3, x_pd_n - 0.15, 0.0, x_pd_n + 0.15, y_vbp_bar)

    # vdd: top tie, left and right columns
    top_tap = pcells.device("ntap1", w="1u", l="60u")
    cell.add(gdstk.Reference(top_tap, (62.0, Y_TOP), rotation=math.pi / 2))
    y_rail = Y_TOP + 0.5
    box(cell, METAL2, X_VDD_LEFT - 0.15, y_rail - 0.4, WIDTH, y_rail + 0.4)
    for x in (2.6, 20.0, 40.0, 61.6):
        via1(cell, x, y_rail)
    hwire(cell, METAL2, y_xmd_vdd, xmd.strips[1], X_VDD_RIGHT)
    hwire(cell, METAL2, y_vdd_u, X_NTAP[1] + 0.5, X_VDD_RIGHT)
    column(cell, X_VDD_LEFT, [y_tap_link, y_rail])
    column(cell, X_VDD_RIGHT, [y_xmd_vdd, y_vdd_u, y_rail])

    # n-well over every PMOS row
    box(cell, NWELL, 1.8, Y_WELL, 63.6, HEIGHT)

    # ------------------------------------------------------------------
    # Pins
    # ------------------------------------------------------------------

    def pin(net, layer, x0, y0, x1, y1):
        box(cell, layer, x0, y0, x1, y1)
        pins[net] = (layer, tuple(round(value, 3) for value in (x0, y0, x1, y1)))

    def right_pin(net, y, height):
        pin(net, METAL3, WIDTH - 1.2, y - height / 2, WIDTH, y + height / 2)

    right_pin("out1", y_m2_out1, 0.5)
    via2(cell, WIDTH - 0.6, y_m2_out1)
    right_pin("rise", y_rise_u, 0.5)
    via2(cell, WIDTH - 0.6, y_rise_u)
    right_pin("vbp", Y_VBP, 0.5)
    via2(cell, WIDTH - 0.6, Y_VBP)
    right_pin("vdd", y_rail, 1.0)
    right_pin("vss", 0.8, 1.0)
    box(cell, METAL2, WIDTH - 1.2, 0.3, WIDTH, 1.3)
    for x in (WIDTH - 0.9, WIDTH - 0.35):
        for y in (0.55, 1.05):
            square(cell, VIA1, x, y, 0.19)
            square(cell, VIA2, x, y, 0.19)
    for x in (WIDTH - 0.9, WIDTH - 0.35):
        square(cell, VIA2, x, y_rail, 0.19)

    for net, y, x in (("inp", inp_ys[0], X_INP), ("inn", inn_ys[-1], X_INN)):
        pin(net, METAL2, 0.0, y - 0.15, 0.6, y + 0.15)
        hwire(cell, METAL2, y, 0.15, x)
    pin("pd_n", METAL3, x_pd_n - 0.15, 0.0, x_pd_n + 0.15, 0.5)

    if labels:
        for net, (layer, (x0, y0, x1, y1)) in pins.items():
            cell.add(gdstk.Label(net, ((x0 + x1) / 2, (y0 + y1) / 2),
                                 layer=TEXT[layer][0], texttype=TEXT[layer][1]))
    return cell, pins


# ============================================================================
# Standalone build
# ============================================================================

if __name__ == "__main__":
    pcells.write(draw()[0], sys.argv[1] if len(sys.argv) > 1 else "build/gds/lyntap_input.gds")
