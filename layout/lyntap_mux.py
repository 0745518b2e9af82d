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

# ============================================================================
# Placement
# ============================================================================
# Each channel is a slice of PITCH um, and the slices are placed side by
# side under shared rails. Metal1 runs vertically and Metal2 horizontally.
# From the bottom, a slice holds the vss rail, the NMOS row (the inverter
# NMOS and the thick-oxide devices), the bus, guard and pd_ana rails, the
# node-side well and the bus-side well side by side, and the inverter PMOS
# and the well pull-up in one vdd well for every channel. The nets that run
# between the rows keep their order from left to right in both rows. Each
# entry is the lower left corner of the device's active area, in um.
#
# The pitch leaves 1.8 um (NW.b1) between one slice's bus-side well and the
# next slice's node-side well, which sit on different nets.

PITCH   = 16.9
N_ROW   = 1.9
W_ROW   = 7.6
V_ROW   = 12.05

DEVICES = {
    "xminn": ("nmos",   0.60,  N_ROW,       {"w": "0.15u", "l": "0.13u"}),
    "xmwh":  ("nmosHV", 2.30,  N_ROW,       {"w": "0.3u",  "l": "0.45u"}),
    "xmh":   ("nmosHV", 3.70,  N_ROW,       {"w": "3u",    "l": "0.45u"}),
    "xmb":   ("nmosHV", 10.40, N_ROW,       {"w": "3u",    "l": "0.9u"}),
    "xmt":   ("nmosHV", 12.20, N_ROW + 2.7, {"w": "0.3u",  "l": "0.9u"}),
    "xmwq":  ("pmos",   2.30,  W_ROW,       {"w": "0.15u", "l": "2u"}),
    "xmp":   ("pmos",   5.30,  W_ROW,       {"w": "2u",    "l": "2u"}),
    "xmq":   ("pmos",   10.40, W_ROW,       {"w": "1u",    "l": "0.5u"}),
    "xmsb":  ("pmos",   11.90, W_ROW,       {"w": "0.15u", "l": "1u"}),
    "xmsm":  ("pmos",   13.90, W_ROW,       {"w": "0.5u",  "l": "0.5u"}),
    "xmsd":  ("pmos",   15.35, W_ROW,       {"w": "0.5u",  "l": "0.5u"}),
    "xminp": ("pmos",   1.17,  V_ROW,       {"w": "0.3u",  "l": "0.13u"}),
    "xmwp":  ("pmos",   2.30,  V_ROW,       {"w": "0.15u", "l": "4u"}),
}

PTAP       = (5.50, 0.00)      # substrate tie under the vss rail
WELL_TAP   = (2.00, W_ROW + 0.9)
BWELL_TAP  = (13.10, W_ROW + 0.9)
VDD_TAP    = (7.30, 12.95)

X_CH       = 0.30              # ch column
Y_IN_VIA   = 0.85              # in leaves the xmwh strip downwards on Metal2
Y_IN_JOG   = 5.25              # in steps right from xmh to xmwq
Y_MID      = N_ROW + 2.85      # Metal2 that joins the middle node along the slice
THICK_BOX  = (2.03, 1.38, 14.05, 5.42)
WELL_BOX   = (1.76, W_ROW - 0.31, 8.29, W_ROW + 2.31)
BWELL_BOX  = (9.99, W_ROW - 0.31, 16.84, W_ROW + 2.14)

VSS_RAIL   = (0.0, 0.5)
BUS_RAIL   = 5.45
GUARD_RAIL = 6.0
PD_RAIL    = 6.55
VDD_RAIL   = (13.4, 13.9)
VDD_WELL   = (V_ROW - 0.31, 14.2)
HEIGHT     = VDD_WELL[1]

# Guard drivers and the bus park, once for the cell, right of the slices
END = {
    "xmpark": ("nmosHV", 0.50, N_ROW, {"w": "0.3u", "l": "0.9u"}),
    "xmgs":   ("nmosHV", 2.60, N_ROW, {"w": "0.3u", "l": "0.9u"}),
    "xmgo":   ("nmosHV", 4.90, N_ROW, {"w": "0.3u", "l": "0.9u"}),
}
END_WIDTH  = 7.0
END_THICK  = (0.23, 1.38, 6.76, 2.72)
END_PTAP   = (2.50, 0.00)


def width(channels):
    return channels * PITCH + END_WIDTH


# ============================================================================
# Helpers
# ============================================================================

def column(cell, x, y0, y1, width=0.16):
    box(cell, METAL1, x - width / 2, y0, x + width / 2, y1)


def jog(cell, layer, x0, x1, y, width=0.16):
    box(cell, layer, x0 - width / 2, y - width / 2, x1 + width / 2, y + width / 2)


def gate_bar(cell, rows, side):
    """Poly bar below (side -1) or above (side +1) the rows, joined to every gate.

    Each gate is drawn out to the bar from its own end, since the rows mix
    gate extensions of 0.105 and 0.18 um.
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


def own_gate(cell, row, y):
    """Poly contact at y above or below a single gate, on its centre line."""
    x0, x1 = row.gates[0]
    x = (x0 + x1) / 2
    end = row.poly_high - 0.01 if y > row.high else row.poly_low + 0.01
    box(cell, GATPOLY, x - 0.16, end, x + 0.16, y)
    poly_contact(cell, x, y)
    return x


def well_figures(shape):
    """Area in um2 and perimeter in um of a drawn well box."""
    x0, y0, x1, y1 = shape
    return (x1 - x0) * (y1 - y0), 2 * (x1 - x0 + y1 - y0)


# ============================================================================
# Channel
# ============================================================================

def channel():
    cell = gdstk.Cell("lyntap_mux_channel")
    rows = {key: place(cell, kind, x, y, ng=1, **params) for key, (kind, x, y, params) in DEVICES.items()}
    minn, mwh, mh, mb, mt = (rows[key] for key in ("xminn", "xmwh", "xmh", "xmb", "xmt"))
    mwq, mp, mq = rows["xmwq"], rows["xmp"], rows["xmq"]
    msb, msm, msd = rows["xmsb"], rows["xmsm"], rows["xmsd"]
    minp, mwp = rows["xminp"], rows["xmwp"]

    # ties, wells and the thick-oxide region
    cell.add(gdstk.Reference(pcells.device("ptap1", w="1u", l="1u"), PTAP))
    for origin in (WELL_TAP, BWELL_TAP, VDD_TAP):
        cell.add(gdstk.Reference(pcells.device("ntap1", w="1u", l="1u"), origin))
    box(cell, THICK, *THICK_BOX)
    box(cell, NWELL, *WELL_BOX)
    box(cell, NWELL, *BWELL_BOX)

    # ch: the NMOS row's bar below, the vdd row's bar above
    y_low_bar, low_row = gate_bar(cell, (minn, mwh, mh, mb), -1)
    y_top_bar, top_row = gate_bar(cell, (minp, mwp), +1)
    for y_bar, row in ((y_low_bar, low_row), (y_top_bar, top_row)):
        gate_contact(cell, y_bar, X_CH, row)
    column(cell, X_CH, y_low_bar, y_top_bar)

    # ch_n: inverter drains up the left side, the PMOS bar below both wells,
    # drawn out to the right and down to the tie's gate
    x_ch_n = minn.strips[1]
    assert x_ch_n == minp.strips[0]
    column(cell, x_ch_n, minn.low + 0.02, minp.high - 0.02)
    y_mid_bar, mid_row = gate_bar(cell, (mwq, mp, mq), -1)
    gate_contact(cell, y_mid_bar, x_ch_n, mid_row)
    tie_gate = mt.gates[0]
    box(cell, GATPOLY, mid_row.gates[-1][1] - 0.1, y_mid_bar - 0.16, tie_gate[1], y_mid_bar + 0.16)
    box(cell, GATPOLY, tie_gate[0], mt.poly_high - 0.01, tie_gate[1], y_mid_bar)

    # vss and vdd strips to the rails
    column(cell, minn.strips[0], VSS_RAIL[1] - 0.1, minn.low + 0.1)
    for strip in (minp.strips[1], mwp.strips[1]):
        column(cell, strip, minp.high - 0.1, VDD_RAIL[0] + 0.1)

    # in: xmwh and xmh, down to the pin, up and across to xmwq and xmp
    x_in_low, x_in_up = mwh.strips[1], mh.strips[0]
    x_in_well = mwq.strips[1]
    y_n = mwh.low + 0.15
    jog(cell, METAL1, x_in_low, x_in_up, y_n)
    column(cell, x_in_low, Y_IN_VIA, y_n)
    via1(cell, x_in_low, Y_IN_VIA)
    column(cell, x_in_up, mh.high - 0.1, Y_IN_JOG)
    jog(cell, METAL1, x_in_up, x_in_well, Y_IN_JOG)
    column(cell, x_in_well, Y_IN_JOG, mwq.low + 0.1)
    jog(cell, METAL1, x_in_well, mp.strips[0], mwq.low + 0.15)

    # wellK: xmwh, xmwq, its tap and the pull-up on one column
    x_well = mwh.strips[0]
    assert x_well == mwq.strips[0] == mwp.strips[0]
    column(cell, x_well, mwh.high - 0.1, mwp.low + 0.1)

    # middle node: one Metal2 line along the NMOS row, xmb up to xmq, xmp
    # across the gap between the wells, and xmsd down to the line
    x_mid = mb.strips[0]
    assert x_mid == mq.strips[0]
    for x in (mh.strips[1], x_mid, mt.strips[0], msd.strips[1]):
        via1(cell, x, Y_MID)
    jog(cell, METAL2, mh.strips[1], msd.strips[1], Y_MID, width=0.3)
    column(cell, x_mid, mb.high - 0.1, mq.low + 0.1)
    jog(cell, METAL1, mp.strips[1], x_mid, mq.low + 0.5)
    column(cell, msd.strips[1], Y_MID, msd.low + 1.6)

    # bus: xmb and xmq meet at the rail, xmq and xmsb join in the well
    x_bus_low, x_bus_up = mb.strips[1], mq.strips[1]
    column(cell, x_bus_low, mb.high - 0.1, BUS_RAIL)
    column(cell, x_bus_up, BUS_RAIL, mq.low + 0.1)
    jog(cell, METAL1, x_bus_up, x_bus_low, BUS_RAIL, width=0.3)
    via1(cell, (x_bus_up + x_bus_low) / 2, BUS_RAIL)
    jog(cell, METAL1, x_bus_up, msb.strips[0], mq.low + 0.15)

    # guard: the tie up to its rail
    column(cell, mt.strips[1], mt.high - 0.1, GUARD_RAIL)
    via1(cell, mt.strips[1], GUARD_RAIL)

    # bwellK and the selector's inner node
    jog(cell, METAL1, msb.strips[1], msm.strips[0], msb.low + 0.15)
    jog(cell, METAL1, msm.strips[1], msd.strips[0], msm.low + 0.15)
    column(cell, msb.strips[1], msb.high - 0.1, BWELL_TAP[1] + 0.5)

    # selector gates: xmsb on the middle node, xmsm on the bus, xmsd on pd_ana
    y_bus_gate, y_mid_gate = msb.low + 1.0, msb.low + 1.6
    x_gate = own_gate(cell, msb, y_mid_gate)
    via1(cell, x_gate, y_mid_gate)
    via1(cell, msd.strips[1], y_mid_gate)
    jog(cell, METAL2, x_gate, msd.strips[1], y_mid_gate, width=0.3)
    x_gate = own_gate(cell, msm, y_bus_gate)
    via1(cell, x_gate, y_bus_gate)
    column(cell, msb.strips[0], msb.high - 0.1, y_bus_gate)
    via1(cell, msb.strips[0], y_bus_gate)
    jog(cell, METAL2, msb.strips[0], x_gate, y_bus_gate, width=0.3)
    x_gate = own_gate(cell, msd, msd.low - 0.45)
    column(cell, x_gate, PD_RAIL, msd.low - 0.45)
    via1(cell, x_gate, PD_RAIL)
    return cell, y_top_bar


# ============================================================================
# Guard drivers and bus park
# ============================================================================

def end_devices(cell, x0):
    rows = {key: place(cell, kind, x0 + x, y, ng=1, **params) for key, (kind, x, y, params) in END.items()}
    park, low, high = rows["xmpark"], rows["xmgs"], rows["xmgo"]
    cell.add(gdstk.Reference(pcells.device("ptap1", w="1u", l="1u"), (x0 + END_PTAP[0], END_PTAP[1])))
    box(cell, THICK, x0 + END_THICK[0], END_THICK[1], x0 + END_THICK[2], END_THICK[3])

    # park: bus strip up to its rail, gate above
    column(cell, park.strips[0], park.high - 0.1, BUS_RAIL)
    via1(cell, park.strips[0], BUS_RAIL)
    column(cell, park.strips[1], VSS_RAIL[1] - 0.1, park.low + 0.1)
    x_park = own_gate(cell, park, park.high + 0.6)

    # guard to vss on pd_ana, gate up to its rail
    column(cell, low.strips[0], VSS_RAIL[1] - 0.1, low.low + 0.1)
    column(cell, low.strips[1], low.high - 0.1, GUARD_RAIL)
    via1(cell, low.strips[1], GUARD_RAIL)
    x_pd = own_gate(cell, low, low.high + 0.6)
    column(cell, x_pd, low.high + 0.6, PD_RAIL)
    via1(cell, x_pd, PD_RAIL)

    # guard to out on pd_n, gate below
    column(cell, high.strips[0], high.high - 0.1, GUARD_RAIL)
    via1(cell, high.strips[0], GUARD_RAIL)
    column(cell, high.strips[1], high.high - 0.1, high.high + 0.9)
    x_pd_n = own_gate(cell, high, high.low - 0.5)
    return {
        "park": (pcells.METAL1_TEXT, (x_park, park.high + 0.6)),
        "pd_n": (pcells.METAL1_TEXT, (x_pd_n, high.low - 0.5)),
        "out":  (pcells.METAL1_TEXT, (high.strips[1], high.high + 0.8)),
    }


# ============================================================================
# Layout
# ============================================================================

def draw(channels=4):
    name = "lyntap_mux" if channels == 4 else f"lyntap_mux{channels}"
    cell = gdstk.Cell(name)
    slice_cell, y_ch = channel()
    for index in range(channels):
        cell.add(gdstk.Reference(slice_cell, (index * PITCH, 0.0)))
    labels = end_devices(cell, channels * PITCH)
    total = width(channels)

    # rails and the vdd well
    box(cell, METAL1, 0.0, VSS_RAIL[0], total, VSS_RAIL[1])
    box(cell, METAL1, 0.0, VDD_RAIL[0], total, VDD_RAIL[1])
    for y in (BUS_RAIL, GUARD_RAIL, PD_RAIL):
        box(cell, METAL2, 0.0, y - 0.15, total, y + 0.15)
    box(cell, NWELL, 0.0, VDD_WELL[0], total, VDD_WELL[1])

    # in pins at the bottom edge, ch pins at the top, on Metal2
    x_in = DEVICES["xmwh"][1] + 0.98
    labels.update({
        "bus":    (pcells.METAL2_TEXT, (total - 0.3, BUS_RAIL)),
        "pd_ana": (pcells.METAL2_TEXT, (total - 0.3, PD_RAIL)),
        "vdd":    (pcells.METAL1_TEXT, (total / 2, sum(VDD_RAIL) / 2)),
        "vss":    (pcells.METAL1_TEXT, (total / 2, sum(VSS_RAIL) / 2)),
    })
    for index in range(channels):
        x0 = index * PITCH
        box(cell, METAL2, x0 + x_in - 0.15, 0.0, x0 + x_in + 0.15, Y_IN_VIA)
        via1(cell, x0 + X_CH, y_ch)
        box(cell, METAL2, x0 + X_CH - 0.15, y_ch, x0 + X_CH + 0.15, HEIGHT)
        labels[f"in{index}"] = (pcells.METAL2_TEXT, (x0 + x_in, 0.2))
        labels[f"ch{index}"] = (pcells.METAL2_TEXT, (x0 + X_CH, HEIGHT - 0.2))
    for net, (layer, origin) in labels.items():
        cell.add(gdstk.Label(net, origin, layer=layer[0], texttype=layer[1]))
    return cell


# ============================================================================
# Well junctions
# ============================================================================
# Signoff's extraction gives no n-well to substrate junction, so the
# change bench adds each well's junction, sized from the boxes drawn here,
# as a linear capacitor of the kit's zero-bias n-well capacitance: the area,
# perimeter and corner terms of the capacitance diodes (doutcaparea and
# doutcapcorner) of ddnwpsub in the kit's diodes.lib. That is the largest
# value the junction takes under reverse bias, so the charges come out on
# the high side. The kit's diode itself stops ngspice transients when a well
# sits near 0.1 V of reverse bias, as the bus-side wells of a parked bus and
# the node-side well of a node at 0.1 V do.

ZERO_BIAS_AREA      = 70.13e-18      # F/um2
ZERO_BIAS_PERIMETER = 471.30e-18     # F/um
ZERO_BIAS_CORNER    = 14.4 * 389.84e-18


def junction(shape):
    area, perimeter = well_figures(shape)
    return ZERO_BIAS_AREA * area + ZERO_BIAS_PERIMETER * perimeter + ZERO_BIAS_CORNER


def wells_include(channels, path):
    cell = "lyntap_mux" if channels == 4 else f"lyntap_mux{channels}"
    rule = "* " + "-" * 76
    lines = [rule, f"* {os.path.basename(path)}  n-well junctions of {cell}, written by layout/lyntap_mux.py", rule,
             "* Generated by: $PYTHON_EXE layout/lyntap_mux.py PATH COUNT. The zero-bias",
             "* junction capacitance of each channel's node-side well (wellK) and",
             "* bus-side well (bwellK), on the nets of the mux inside the top cell,",
             "* from the drawn well boxes and the kit's n-well capacitance.", ""]
    for index in range(channels):
        for well, shape in (("well", WELL_BOX), ("bwell", BWELL_BOX)):
            lines.append(f"c{well}{index:<2} xdut.xmux.{well}{index:<2} 0 {junction(shape) * 1e15:.2f}f")
    path_dir = os.path.dirname(path)
    if path_dir:
        os.makedirs(path_dir, exist_ok=True)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    target = sys.argv[1] if len(sys.argv) > 1 else "build/gds/lyntap_mux.gds"
    count = int(sys.argv[2]) if len(sys.argv) > 2 else 4
    if target.endswith(".inc"):
        wells_include(count, target)
    else:
        pcells.write(draw(count), target)
