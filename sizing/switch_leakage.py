#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# switch_leakage.py  off-state leakage and on-resistance of mux switches
# ----------------------------------------------------------------------------

import argparse
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
sys.path.insert(0, str(ROOT))

from measure.settle import largest  # noqa: E402

CORNERS = {
    "typical":   ("tt", 27, 1.2),
    "slow_cold": ("ss", -40, 1.08),
    "slow_hot":  ("ss", 125, 1.08),
    "fast_hot":  ("ff", 125, 1.32),
}
LEAK_CORNER = "fast_hot"
BOTTOM = 0.1
MIDDLE = 0.3
HEADROOM = 0.65            # top of the input range below vdd
SOURCE = 10e3              # node source impedance
DELTA = 1e-3               # bus step of the on-resistance probe
BEYOND = 0.4               # gate drive past its off level that kills the channel

# A branch is (model, W um, L um, devices in series), with "well" added for a
# PMOS whose well follows the bus while closed and sits at vdd while open; a
# switch is a list of branches in parallel between node and bus.
FIRST = [("lv_nmos", 0.15, 4, 1), ("lv_pmos", 0.15, 0.13, 1)]
LV_STACK = [("lv_nmos", 0.3, 10, 4), ("lv_pmos", 0.3, 1, 1)]
STACK = [("hv_nmos", 0.5, 0.45, 1), ("lv_nmos", 0.15, 10, 4), ("lv_pmos", 0.3, 1, 1)]
WIDE_STACK = [("hv_nmos", 1, 0.45, 1), ("lv_nmos", 0.3, 10, 4), ("lv_pmos", 0.3, 1, 1)]
CHOSEN = [("hv_nmos", 1, 0.45, 1), ("lv_pmos", 1, 1, 1, "well")]
SWITCHES = {"first": FIRST, "lv_stack": LV_STACK, "wide_stack": WIDE_STACK, "stack": STACK, "chosen": CHOSEN}
RANGE_STEPS = 12

# Gate levels of a closed lv NMOS whose channel sits at the bottom of the range
TUNNEL_DEVICE = ("lv_nmos", 0.15, 10, 1)
TUNNEL_GATES = (1.32, 1.0, 0.7, 0.5)

SINGLES = [
    ("lv_nmos", 0.15, 4, 1), ("lv_nmos", 0.15, 10, 1), ("lv_nmos", 0.15, 10, 2), ("lv_nmos", 0.15, 10, 3), ("lv_nmos", 0.15, 10, 4),
    ("lv_nmos", 0.3, 10, 1), ("lv_nmos", 0.3, 10, 3), ("lv_nmos", 0.3, 10, 4), ("lv_nmos", 1, 10, 1),
    ("lv_nmos", 1, 10, 5), ("lv_nmos", 2, 10, 1),
    ("lv_pmos", 0.15, 0.13, 1), ("lv_pmos", 0.15, 0.13, 2), ("lv_pmos", 0.15, 0.5, 1), ("lv_pmos", 0.15, 1, 1),
    ("lv_pmos", 0.3, 1, 1), ("lv_pmos", 0.15, 2, 1),
    ("hv_nmos", 0.3, 0.45, 1), ("hv_nmos", 0.5, 0.45, 1), ("hv_nmos", 1, 0.45, 1), ("hv_pmos", 0.3, 0.4, 1), ("hv_pmos", 0.3, 1, 1),
]


class SweepError(Exception):
    pass


# ============================================================================
# Figures
# ============================================================================

def read_values(text, names):
    """Values of the 'name = number' lines that ngspice printed, by name."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$", line, re.IGNORECASE)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise SweepError(f"{match.group(1)}: '{match.group(2)}' is not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise SweepError(f"ngspice printed no value for {', '.join(missing)}")
    bad = [name for name in names if not math.isfinite(found[name])]
    if bad:
        raise SweepError(f"ngspice printed a non-finite value for {', '.join(bad)}")
    return found


def resistance(current_low, current_high, delta=2 * DELTA):
    """Resistance from the currents at two bus levels delta apart.

    Gate current of the closed switch is common to both and drops out."""
    step = abs(current_high - current_low)
    if step == 0:
        return math.inf
    return delta / step


def swing(current, current_beyond, step):
    """Subthreshold swing in V per decade from two gate levels step apart."""
    if current <= 0 or current_beyond <= 0 or current_beyond >= current:
        raise SweepError("the current must fall as the gate goes further off")
    return step / math.log10(current / current_beyond)


# ============================================================================
# Decks
# ============================================================================

def header(corner, title):
    process, temp, vdd = CORNERS[corner]
    return [f"* {title}, {corner}",
            f".lib cornerMOSlv.lib mos_{process}", f".lib cornerMOShv.lib mos_{process}",
            f".temp {temp}",
            # currents of a few fA at -40 C: tight tolerances keep the stack nodes exact
            ".options reltol=1e-6 vntol=1e-10 abstol=1e-17",
            f"vdd vdd 0 {vdd}"]


def branches(tag, switch, closed, node, bus, gates=None):
    """Device lines of a switch; gates maps 'n' and 'p' to gate nets."""
    lines = []
    for index, (model, width, length, count, *well) in enumerate(switch):
        channel = "n" if model.endswith("nmos") else "p"
        if gates:
            gate = gates[channel]
        elif channel == "n":
            gate = "vdd" if closed else "0"
        else:
            gate = "0" if closed else "vdd"
        bulk = gates[channel + "b"] if gates else ("0" if channel == "n" else "vdd")
        if well and closed:
            bulk = bus
        start = node
        for position in range(count):
            end = bus if position == count - 1 else f"{tag}_{index}_{position}"
            lines.append(f"x{tag}_{index}_{position} {end} {gate} {start} {bulk} sg13_{model} w={width}u l={length}u")
            start = end
    return lines


def control(analysis, lets):
    names = [name for name, _ in lets]
    return [".control", analysis] + [f"let {name} = {value}" for name, value in lets] + \
           [f"print {name}" for name in names] + [".endc", ".end"], names


def run(folder, name, lines, names):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text("\n".join(lines) + "\n")
    init = (KIT / "libs.tech/ngspice/.spiceinit").read_text() + "\nset num_threads=1\n"
    (folder / ".spiceinit").write_text(init)
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(KIT.parent))
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=300)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode or "rror" in done.stdout + done.stderr.replace("Error opening osdi", ""):
        raise SweepError(f"ngspice failed in {folder / name}.sp:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return read_values(done.stdout, names)


# ============================================================================
# Mechanism at each rail
# ============================================================================
# Each probe is one device of the first switch with its own gate and bulk
# sources, so the node current splits into channel, junction and gate.

def rail_probes(vdd):
    """Rail, device, bus level and gate level of each mechanism probe."""
    top = vdd - HEADROOM
    probes = []
    for rail, node in (("zero", 0.0), ("vdd", vdd)):
        near = node + (0.1 if node == 0 else -0.1)
        far = vdd - node
        for model, width, length, count in FIRST:
            nmos = model.endswith("nmos")
            off = 0.0 if nmos else vdd
            further = -1 if nmos else 1
            for bus in (near, top, far):
                probes.append((rail, model, bus, off))
            probes.append((rail, model, top, off + further * 0.1))
            probes.append((rail, model, top, off + further * BEYOND))
    return probes


def mechanism(out):
    vdd = CORNERS[LEAK_CORNER][2]
    lines = header(LEAK_CORNER, "first switch's devices off at each rail")
    lets = []
    probes = rail_probes(vdd)
    for index, (rail, model, bus, gate) in enumerate(probes):
        nmos = model.endswith("nmos")
        node = 0.0 if rail == "zero" else vdd
        device = [next(item for item in FIRST if item[0] == model)]
        nets = {"n": f"g{index}", "p": f"g{index}", "nb": f"k{index}", "pb": f"k{index}"}
        lines += [f"vn{index} n{index} 0 {node}", f"vb{index} b{index} 0 {bus}",
                  f"vg{index} g{index} 0 {gate}", f"vk{index} k{index} 0 {0 if nmos else vdd}"]
        lines += branches(f"m{index}", device, False, f"n{index}", f"b{index}", nets)
        lets += [(f"node{index}", f"abs(i(vn{index}))"), (f"gate{index}", f"abs(i(vg{index}))"),
                 (f"bulk{index}", f"abs(i(vk{index}))")]
    text, names = control("op", lets)
    values = run(out, "mechanism", lines + text, names)

    top = vdd - HEADROOM
    rows = []
    for rail in ("zero", "vdd"):
        for model, *_ in FIRST:
            nmos = model.endswith("nmos")
            off = 0.0 if nmos else vdd
            further = -1 if nmos else 1

            def find(bus, gate):
                index = next(i for i, probe in enumerate(probes)
                             if probe[0] == rail and probe[1] == model
                             and math.isclose(probe[2], bus) and math.isclose(probe[3], gate))
                return values[f"node{index}"], values[f"gate{index}"], values[f"bulk{index}"]

            rail_level = 0.0 if rail == "zero" else vdd
            node, gate, bulk = find(top, off)
            held, _, _ = find(top, off + further * BEYOND)
            deeper, _, _ = find(top, off + further * 0.1)
            low, _, _ = find(rail_level + (0.1 if rail == "zero" else -0.1), off)
            high, _, _ = find(vdd - rail_level, off)
            if node > 2 * held:
                rows.append((rail, model, node, node - held, held, gate, bulk, low, high, swing(node, deeper, 0.1)))
            else:
                rows.append((rail, model, node, node - held, held, gate, bulk, None, None, None))
    return rows


# ============================================================================
# Scaling and candidate switches
# ============================================================================

def single_figures(out):
    vdd = CORNERS[LEAK_CORNER][2]
    top = vdd - HEADROOM
    leak_lines = header(LEAK_CORNER, "single devices off at their rail")
    leak_lets = []
    for index, device in enumerate(SINGLES):
        nmos = device[0].endswith("nmos")
        node, bus = (0.0, top) if nmos else (vdd, BOTTOM)
        leak_lines += [f"vn{index} n{index} 0 {node}", f"vb{index} b{index} 0 {bus}"]
        leak_lines += branches(f"s{index}", [device], False, f"n{index}", f"b{index}")
        leak_lets.append((f"leak{index}", f"abs(i(vn{index}))"))
    text, names = control("op", leak_lets)
    leaks = run(out / "single", "leak", leak_lines + text, names)

    figures = {}
    for corner in ("slow_cold", "slow_hot"):
        figures[corner] = on_resistance(out / "single", corner, {str(i): [d] for i, d in enumerate(SINGLES)})
    gate = gate_current(out / "single", {str(i): [d] for i, d in enumerate(SINGLES)})
    rows = []
    for index, device in enumerate(SINGLES):
        rows.append((device, leaks[f"leak{index}"], figures["slow_cold"][(str(index), "top")],
                     figures["slow_hot"][(str(index), "top")], figures["slow_cold"][(str(index), "bottom")],
                     gate[str(index)]))
    return rows


def on_resistance(folder, corner, switches, levels=None, name="on"):
    """On-resistance of each switch at the bottom, middle and top of the range."""
    vdd = CORNERS[corner][2]
    levels = levels or {"bottom": BOTTOM, "middle": MIDDLE, "top": vdd - HEADROOM}
    lines = header(corner, "closed switches") + ["vdelta step 0 0"]
    lets = []
    for number, (key, switch) in enumerate(switches.items()):
        for position, level in enumerate(levels.values()):
            tag = f"c{number}l{position}"
            lines += [f"vn{tag} n{tag} 0 {level}", f"vb{tag} b{tag} step {level}"]
            lines += branches(tag, switch, True, f"n{tag}", f"b{tag}")
            lets.append((f"low{tag}", f"i(vn{tag})[0]"))
            lets.append((f"high{tag}", f"i(vn{tag})[1]"))
    text, names = control(f"dc vdelta {-DELTA} {DELTA} {2 * DELTA}", lets)
    values = run(folder, f"{name}_{corner}", lines + text, names)
    result = {}
    for number, key in enumerate(switches):
        for position, level_name in enumerate(levels):
            tag = f"c{number}l{position}"
            result[(key, level_name)] = resistance(values[f"low{tag}"], values[f"high{tag}"])
    return result


def range_worst(folder, corner, switches):
    """Largest on-resistance of each switch over the range and its level."""
    vdd = CORNERS[corner][2]
    top = vdd - HEADROOM
    levels = {round(BOTTOM + (top - BOTTOM) * step / RANGE_STEPS, 4): BOTTOM + (top - BOTTOM) * step / RANGE_STEPS
              for step in range(RANGE_STEPS + 1)}
    figures = on_resistance(folder, corner, switches, levels, name="range")
    return {key: largest({level: figures[(key, level)] for level in levels}) for key in switches}


def tunnelling(folder):
    """Gate current of a closed lv NMOS with its channel at the bottom of the range.

    Against the gate level at fast_hot, and with vdd on the gate at each corner."""
    model, width, length, _ = TUNNEL_DEVICE
    result = {}
    for corner in CORNERS:
        vdd = CORNERS[corner][2]
        gates = TUNNEL_GATES if corner == LEAK_CORNER else (vdd,)
        lines = header(corner, "gate current of a closed lv NMOS")
        lets = []
        for index, gate in enumerate(gates):
            lines += [f"vn{index} n{index} 0 {BOTTOM}", f"vg{index} g{index} 0 {gate}",
                      f"x{index} n{index} g{index} n{index} 0 sg13_{model} w={width}u l={length}u"]
            lets.append((f"gate{index}", f"abs(i(vg{index}))"))
        text, names = control("op", lets)
        values = run(folder, f"tunnel_{corner}", lines + text, names)
        for index, gate in enumerate(gates):
            result[(corner, gate)] = values[f"gate{index}"]
    return result


def gate_current(folder, switches):
    """Gate current of each closed switch with its node at the bottom, fast_hot."""
    vdd = CORNERS[LEAK_CORNER][2]
    lines = header(LEAK_CORNER, "gate current of closed switches")
    lets = []
    for number, (key, switch) in enumerate(switches.items()):
        tag = f"g{number}"
        nets = {"n": f"gn{tag}", "p": f"gp{tag}", "nb": "0", "pb": "vdd"}
        lines += [f"vn{tag} n{tag} 0 {BOTTOM}", f"vb{tag} b{tag} 0 {BOTTOM}",
                  f"vgn{tag} gn{tag} 0 {vdd}", f"vgp{tag} gp{tag} 0 0"]
        lines += branches(tag, switch, True, f"n{tag}", f"b{tag}", nets)
        lets.append((f"gate{tag}", f"abs(i(vgn{tag}) + i(vgp{tag}))"))
    text, names = control("op", lets)
    values = run(folder, "gate", lines + text, names)
    return {key: values[f"gateg{number}"] for number, key in enumerate(switches)}


def bus_error(folder, corner, switches):
    """Bus minus source for a closed switch fed from 10 kOhm, bus open."""
    vdd = CORNERS[corner][2]
    lines = header(corner, "bus shift from gate current")
    lets = []
    for number, (key, switch) in enumerate(switches.items()):
        tag = f"e{number}"
        lines += [f"vs{tag} s{tag} 0 {BOTTOM}", f"rs{tag} s{tag} n{tag} {SOURCE:g}"]
        lines += branches(tag, switch, True, f"n{tag}", f"b{tag}")
        lets.append((f"shift{tag}", f"v(b{tag}) - {BOTTOM}"))
    text, names = control("op", lets)
    values = run(folder, f"error_{corner}", lines + text, names)
    return {key: values[f"shifte{number}"] for number, key in enumerate(switches)}


def switch_figures(out):
    vdd = CORNERS[LEAK_CORNER][2]
    top = vdd - HEADROOM
    cases = {"zero": (0.0, top), "vdd_top": (vdd, top), "vdd_bottom": (vdd, BOTTOM),
             "range_low": (BOTTOM, top), "range_high": (top, BOTTOM)}
    lines = header(LEAK_CORNER, "switches off")
    lets = []
    for number, (key, switch) in enumerate(SWITCHES.items()):
        for case, (node, bus) in cases.items():
            tag = f"w{number}{case}"
            lines += [f"vn{tag} n{tag} 0 {node}", f"vb{tag} b{tag} 0 {bus}"]
            lines += branches(tag, switch, False, f"n{tag}", f"b{tag}")
            lets.append((f"leak{tag}", f"abs(i(vn{tag}))"))
    text, names = control("op", lets)
    values = run(out / "switch", "leak", lines + text, names)
    rows = {}
    for number, key in enumerate(SWITCHES):
        rows[key] = {case: values[f"leakw{number}{case}"] for case in cases}
        rows[key]["on"] = {}
    for corner in CORNERS:
        for (key, level), value in on_resistance(out / "switch", corner, SWITCHES).items():
            rows[key]["on"][(corner, level)] = value
    errors = bus_error(out / "switch", LEAK_CORNER, SWITCHES)
    gates = gate_current(out / "switch", SWITCHES)
    worst = range_worst(out / "switch", "slow_cold", SWITCHES)
    for key in SWITCHES:
        rows[key]["error"] = errors[key]
        rows[key]["gate"] = gates[key]
        rows[key]["range"] = worst[key]
    return rows


# ============================================================================
# Report
# ============================================================================

def name(device):
    model, width, length, count = device
    stack = f"{count} x " if count > 1 else ""
    return f"{model} {stack}{width:g}/{length:g}"


def kilo(ohm):
    return f"{ohm / 1e3:.0f}" if ohm < 1e9 else "> 1e6"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Off-state leakage and on-resistance of mux switches.")
    parser.add_argument("--out", default=str(ROOT / "build" / "switch_leakage"))
    args = parser.parse_args(argv)
    if not shutil.which("ngspice"):
        raise SystemExit("ngspice is not on PATH")
    out = pathlib.Path(args.out)
    try:
        rails = mechanism(out / "mechanism")
        singles = single_figures(out)
        tunnel = tunnelling(out / "tunnel")
        switches = switch_figures(out)
    except SweepError as error:
        raise SystemExit(str(error))

    print(f"Devices of the first switch off at each rail, {LEAK_CORNER}, bus at the top of the range, and node current"
          f" with 0.1 V and vdd across the switch (nA, swing in mV/dec)")
    print(f"{'rail':<5} {'device':<8} {'node':>7} {'channel':>8} {'held off':>9} {'gate':>7} {'bulk':>7}"
          f" {'at 0.1 V':>9} {'at vdd':>8} {'swing':>6}")
    for rail, model, node, channel, held, gate, bulk, low, high, slope in rails:
        # the voltage and gate scans mean something only where the channel carries the current
        scans = f" {low * 1e9:9.3f} {high * 1e9:8.3f} {slope * 1e3:6.0f}" if slope else f" {'-':>9} {'-':>8} {'-':>6}"
        print(f"{rail:<5} {model:<8} {node * 1e9:7.3f} {channel * 1e9:8.3f} {held * 1e9:9.4f} {gate * 1e9:7.4f}"
              f" {bulk * 1e9:7.4f}" + scans)

    print()
    print(f"Single devices off at their rail, {LEAK_CORNER} (NMOS at 0 V against a bus at the top, PMOS at vdd"
          f" against a bus at {BOTTOM} V, nA); on-resistance at the top of the range at slow_cold and slow_hot"
          f" and at the bottom at slow_cold (kOhm); gate current on at {BOTTOM} V, {LEAK_CORNER} (nA)")
    print(f"{'device':<24} {'leak':>7} {'top sc':>9} {'top sh':>9} {'bottom sc':>10} {'gate on':>8}")
    for device, leak, top_cold, top_hot, bottom_cold, gate in singles:
        print(f"{name(device):<24} {leak * 1e9:7.3f} {kilo(top_cold):>9} {kilo(top_hot):>9}"
              f" {kilo(bottom_cold):>10} {gate * 1e9:8.2f}")

    print()
    model, width, length, _ = TUNNEL_DEVICE
    print(f"Gate current of a closed {model} {width:g}/{length:g} with its channel at {BOTTOM} V (nA)")
    print(f"{'corner':<10} {'gate':>6} {'current':>8}")
    for (corner, gate), current in tunnel.items():
        print(f"{corner:<10} {gate:6.2f} {current * 1e9:8.3f}")

    print()
    print(f"Switches off, {LEAK_CORNER} (nA): node at 0 V and at vdd with the bus at the top or bottom, nodes in range")
    print(f"{'switch':<10} {'0 V':>7} {'vdd top':>8} {'vdd bot':>8} {'0.1 V':>7} {'top':>7}"
          f" {'worst on, kOhm':>24} {'bus error at 0.1 V, mV':>23}")
    for key, row in switches.items():
        (corner, level), value = largest(row["on"])
        print(f"{key:<10} {row['zero'] * 1e9:7.3f} {row['vdd_top'] * 1e9:8.3f} {row['vdd_bottom'] * 1e9:8.3f}"
              f" {row['range_low'] * 1e9:7.3f} {row['range_high'] * 1e9:7.3f}"
              f" {value / 1e3:7.0f} ({corner}, {level:>6})  {row['error'] * 1e3:22.3f}")
    print()
    print(f"Closed switches: gate current with the node at {BOTTOM} V, {LEAK_CORNER} (nA), and the largest"
          f" on-resistance over the range in {RANGE_STEPS} steps, slow_cold (kOhm)")
    for key, row in switches.items():
        level, value = row["range"]
        print(f"{key:<10} {row['gate'] * 1e9:8.3f} {value / 1e3:8.0f} at {level:.3f} V")
    print()
    print("On-resistance of the switches (kOhm)")
    levels = ("bottom", "middle", "top")
    print(f"{'switch':<10} {'corner':<10} " + " ".join(f"{level:>8}" for level in levels))
    for key, row in switches.items():
        for corner in CORNERS:
            print(f"{key:<10} {corner:<10} " + " ".join(f"{row['on'][(corner, level)] / 1e3:8.1f}" for level in levels))
    return 0


if __name__ == "__main__":
    sys.exit(main())
