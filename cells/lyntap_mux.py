#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# lyntap_mux.py  writes the channel multiplexer netlists
# ----------------------------------------------------------------------------

import argparse
import pathlib

FOLDER = pathlib.Path(__file__).resolve().parent
COUNTS = (4, 8)
WORDS  = {4: "four", 8: "eight"}

# ============================================================================
# Devices of one channel
# ============================================================================
# Each entry is (name, drain, gate, source, bulk, model, W, L, reason), with
# K standing for the channel number. Channel 0 carries the reasons, and the
# others refer back to it.

CHANNEL = [
    ("# node-side switch",),
    ("xmh",   "inK",    "chK",   "midK",   "vss",    "hv_nmos", "3u",    "0.45u",
     "thick oxide, no gate current into the node; the pair is 1.42 MOhm at 0.375 V at slow_cold, and it leaks 0.17 nA off at 0 V"),
    ("xmp",   "inK",    "chK_n", "midK",   "wellK",  "lv_pmos", "2u",    "2u",
     "carries the top at slow_cold with its well on the node; L = 2 holds a node at vdd to 0.77 nA at fast_hot"),
    ("# node-side well, on the node while closed and on vdd while open",),
    ("xmwq",  "inK",    "chK_n", "wellK",  "wellK",  "lv_pmos", "0.15u", "2u",
     "well to node near the top; long, so the open well leaks little into a node at 0 V"),
    ("xmwh",  "inK",    "chK",   "wellK",  "vss",    "hv_nmos", "0.3u",  "0.45u",
     "well to node at the bottom and middle, where the PMOS beside it is off"),
    ("xmwp",  "wellK",  "chK",   "vdd",    "vdd",    "lv_pmos", "0.15u", "4u",
     "well to vdd when open; its off current enters the selected node, 0.07 nA at fast_hot"),
    ("# bus-side switch",),
    ("xmb",   "midK",   "chK",   "bus",    "vss",    "hv_nmos", "3u",    "0.9u",
     "thick oxide on the bus; L = 0.9 cuts its power-down leakage from 0.18 to 0.04 nA, and W = 3 wins back the resistance"),
    ("xmq",   "midK",   "chK_n", "bus",    "bwellK", "lv_pmos", "1u",    "0.5u",
     "its drain junction and GIDL set the power-down leakage, so it is narrow and short: 0.11 nA for the half at fast_hot"),
    ("# bus-side well selector, the higher of bus and middle node",),
    ("xmsb",  "bwellK", "midK",  "bus",    "bwellK", "lv_pmos", "0.15u", "1u",
     "from the bus; a seventh of xmsm's W/L, so the bus supplies little of the well's junction current while the tap runs"),
    ("xmsm",  "bwellK", "bus",   "selK",   "bwellK", "lv_pmos", "0.5u",  "0.5u",
     "from the middle node; wide, so the middle node, on the guard, carries the well's junction current while the tap runs"),
    ("xmsd",  "selK",   "pd_ana", "midK",  "bwellK", "lv_pmos", "0.5u",  "0.5u",
     "opens in power-down, where the middle node sits at vss and xmsm at V_SG = 0 would leak 0.13 nA from the bus"),
    ("# middle node tie to the guard",),
    ("xmt",   "midK",   "chK_n", "guard",  "vss",    "hv_nmos", "0.3u",  "0.9u",
     "carries leakage only; thick oxide and long, since the closed channel's tie has the node across it in power-down"),
    ("# control inverter",),
    ("xminn", "chK_n",  "chK",   "vss",    "vss",    "lv_nmos", "0.15u", "0.13u",
     "minimum inverter, drives three PMOS gates and the tie"),
    ("xminp", "chK_n",  "chK",   "vdd",    "vdd",    "lv_pmos", "0.3u",  "0.13u",
     "twice the NMOS width for even edges"),
]

SHARED = [
    ("# guard: out while the tap runs, vss in power-down",),
    ("xmgo",  "guard",  "pd_n",  "out",    "vss",    "hv_nmos", "0.3u",  "0.9u",
     "carries every open channel's leakage into out, under 6 nA at fast_hot; L = 0.9 leaves room for its gate contact"),
    ("xmgs",  "guard",  "pd_ana", "vss",   "vss",    "hv_nmos", "0.3u",  "0.9u",
     "pulls the open middle nodes to vss in power-down; same size as xmgo"),
    ("# bus park in reset",),
    ("xmpark", "bus",   "park",  "vss",    "vss",    "hv_nmos", "0.3u",  "0.9u",
     "thick oxide and long: off, it has the selected node across it, 0.005 nA at fast_hot"),
]

INTRO = """\
* Each channel is a T-switch. The node-side switch is a thick-oxide NMOS
* beside an lv PMOS in a well of its own, the well on the node while the
* channel is closed and on vdd while it is open. The bus-side switch has
* its PMOS in a second well, which a selector holds at the higher of the bus
* and the middle node, so that no p+ region of it stands above its well.
* While a channel is open its middle node is tied to the guard, which is
* out while the tap runs, so the open bus-side switch has almost no voltage
* across it, and vss in power-down. No thin-oxide NMOS touches a node or
* the bus."""


# ============================================================================
# Netlist
# ============================================================================

def device_line(entry, channel, first):
    name, drain, gate, source, bulk, model, width, length, reason = entry
    nets = [net.replace("K", str(channel)) for net in (drain, gate, source, bulk)]
    if not first:
        reason = "as channel 0"
    return (f"{name + str(channel):<8}" + "".join(f"{net:<8}" for net in nets)
            + f"sg13_{model} w={width:<6} l={length:<6}$ {reason}")


def shared_line(entry):
    name, drain, gate, source, bulk, model, width, length, reason = entry
    return (f"{name:<8}" + "".join(f"{net:<8}" for net in (drain, gate, source, bulk))
            + f"sg13_{model} w={width:<6} l={length:<6}$ {reason}")


def netlist(count):
    cell = "lyntap_mux" if count == 4 else f"lyntap_mux{count}"
    ports = [f"in{k}" for k in range(count)] + [f"ch{k}" for k in range(count)]
    ports += ["pd_ana", "pd_n", "park", "out", "bus", "vdd", "vss"]
    rule = "* " + "-" * 76
    lines = [rule, f"* {cell}.spice  {WORDS[count]} T-switch channels, written by cells/lyntap_mux.py", rule,
             INTRO, "", f".subckt {cell} {' '.join(ports)}"]
    for channel in range(count):
        for entry in CHANNEL:
            if len(entry) == 1:
                lines += ["", f"* channel {channel}, {entry[0][2:]}"]
            else:
                lines.append(device_line(entry, channel, channel == 0))
    for entry in SHARED:
        lines.append("" if len(entry) == 1 else shared_line(entry))
        if len(entry) == 1:
            lines.append(entry[0].replace("#", "*"))
    lines += ["", f".ends {cell}", ""]
    return cell, "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the channel multiplexer netlists.")
    parser.add_argument("channels", nargs="?", type=int, choices=COUNTS,
                        help="channel count; both counts when left out")
    args = parser.parse_args(argv)
    for count in [args.channels] if args.channels else COUNTS:
        cell, text = netlist(count)
        (FOLDER / f"{cell}.spice").write_text(text)
        print(f"cells/{cell}.spice")


if __name__ == "__main__":
    main()
