#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# lyntap_core.py  layout of the op-amp core, both stages
# ----------------------------------------------------------------------------

import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import input_stage     # noqa: E402
import output_stage    # noqa: E402
import pcells          # noqa: E402
from draw import vias   # noqa: E402

# ============================================================================
# Placement
# ============================================================================
# The input stage sits at the origin and the output stage to its right. The
# nets that both stages use cross the gap on Metal4 tracks, one a net.

GAP    = 12.0
SHARED = ["vdd", "vss", "vbp", "out1", "rise"]
WIDE   = {"vdd": 2.0, "vss": 2.0}
TRACK  = 0.6
SPACE  = 0.6

PORTS = {
    "inp":    input_stage,
    "inn":    input_stage,
    "pd_n":   input_stage,
    "vbp":    input_stage,
    "vdd":    input_stage,
    "vss":    input_stage,
    "out":    output_stage,
    "pd_ana": output_stage,
}

def moved(pin, dx, dy):
    layer, (x0, y0, x1, y1) = pin
    return layer, (x0 + dx, y0 + dy, x1 + dx, y1 + dy)


def draw():
    core = gdstk.Cell("lyntap_core")
    first, first_pins = input_stage.draw(labels=False)
    second, second_pins = output_stage.draw(labels=False)

    # stages
    (ax0, ay0), (ax1, _) = first.bounding_box()
    (bx0, by0), _ = second.bounding_box()
    core.add(gdstk.Reference(first, (-ax0, -ay0)))
    shift = ax1 - ax0 + GAP - bx0
    core.add(gdstk.Reference(second, (shift, -by0)))
    left = {net: moved(pin, -ax0, -ay0) for net, pin in first_pins.items()}
    right = {net: moved(pin, shift, -by0) for net, pin in second_pins.items()}

    # shared nets across the gap
    edge = ax1 - ax0
    x = edge + SPACE
    stubs = []
    for net in SHARED:
        width = WIDE.get(net, TRACK)
        _, (_, ly0, lx1, ly1) = left[net]
        _, (rx0, ry0, _, ry1) = right[net]
        track = (x, x + width)
        low, high = min(ly0, ry0), max(ly1, ry1)
        core.add(gdstk.rectangle((track[0], low), (track[1], high), layer=pcells.METAL4[0], datatype=pcells.METAL4[1]))
        for stub in (((lx1, ly0), (track[1], ly1)), ((track[0], ry0), (rx0, ry1))):
            core.add(gdstk.rectangle(*stub, layer=pcells.METAL3[0], datatype=pcells.METAL3[1]))
            stubs.append((net, stub))
        # Stubs that overlap on the track share one via array, because two
        # arrays there would merge into cuts of odd size.
        if ly0 < ry1 and ry0 < ly1:
            joint = ((track[0], min(ly0, ry0)), (track[1], max(ly1, ry1)))
            core.add(gdstk.rectangle(*joint, layer=pcells.METAL3[0], datatype=pcells.METAL3[1]))
            vias(core, joint, pcells.VIA3)
        else:
            vias(core, ((track[0], ly0), (track[1], ly1)), pcells.VIA3)
            vias(core, ((track[0], ry0), (track[1], ry1)), pcells.VIA3)
        x += width + SPACE
    if x > edge + GAP:
        raise SystemExit(f"the shared tracks need {x - edge:.2f} um, more than the gap of {GAP} um")
    for net, ((x0, y0), (x1, y1)) in stubs:
        for other, ((u0, v0), (u1, v1)) in stubs:
            if other != net and u0 < x1 + SPACE and x0 < u1 + SPACE and v0 < y1 + SPACE and y0 < v1 + SPACE:
                raise SystemExit(f"the Metal3 stubs of {net} and {other} cross in the gap: change the order of SHARED")

    # port labels
    for net, stage in PORTS.items():
        layer, (x0, y0, x1, y1) = (left if stage is input_stage else right)[net]
        core.add(gdstk.Label(net, ((x0 + x1) / 2, (y0 + y1) / 2), layer=layer[0], texttype=25))
    return core


if __name__ == "__main__":
    pcells.write(draw(), sys.argv[1] if len(sys.argv) > 1 else "build/gds/lyntap_core.gds")
