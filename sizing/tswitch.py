#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# tswitch.py  single-device sizing of the T-switch channel
# ----------------------------------------------------------------------------

import argparse
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from switch_leakage import CORNERS, HEADROOM, SweepError, header, resistance, run  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
STEPS = 12
DELTA = 1e-3

# A half is (hv NMOS W, L, lv PMOS W, L) in um.
CANDIDATES = {
    "released":   ((1, 0.45, 1, 1),    (1, 0.45, 1, 1)),
    "plan":       ((2, 0.45, 2, 2),    (2, 0.45, 2, 2)),
    "long_bus":   ((2, 0.45, 2, 2),    (2, 0.9, 2, 2)),
    "short_bus":  ((2, 0.45, 2, 2),    (2, 0.9, 2, 1)),
    "half_bus":   ((2, 0.45, 2, 2),    (2, 0.9, 1, 0.5)),
    "third_bus":  ((2, 0.45, 2, 2),    (2, 0.9, 0.6, 0.3)),
    "wide_node":  ((3, 0.45, 2, 2),    (2, 0.9, 1, 0.5)),
    "wide_both":  ((3, 0.45, 2, 2),    (3, 0.9, 1, 0.5)),
}

# Small devices: (model, W, L)
PULL_UP  = ("lv_pmos", 0.15, 2)
TIE      = ("hv_nmos", 0.3, 0.45)
TIE_LONG = ("hv_nmos", 0.3, 0.9)
SELECT   = ("lv_pmos", 0.15, 2)
WELL     = (12.0, 14.0)        # area um2 and perimeter um of a bus-side well


def mos(name, drain, gate, source, bulk, model, width, length):
    return f"x{name} {drain} {gate} {source} {bulk} sg13_{model} w={width}u l={length}u"


def half(tag, node, bus, size, closed, bulk):
    """One switch of the pair: hv NMOS beside an lv PMOS in its own well."""
    nw, nl, pw, pl = size
    return [mos(f"{tag}n", bus, "vdd" if closed else "0", node, "0", "hv_nmos", nw, nl),
            mos(f"{tag}p", bus, "0" if closed else "vdd", node, bulk, "lv_pmos", pw, pl)]


# ============================================================================
# Closed pair over the range
# ============================================================================

def series(folder, corner):
    vdd = CORNERS[corner][2]
    top = vdd - HEADROOM
    lines = header(corner, "closed T-switches in series") + ["vdelta step 0 0"]
    lets = []
    for number, (node_half, bus_half) in enumerate(CANDIDATES.values()):
        for step in range(STEPS + 1):
            level = 0.1 + (top - 0.1) * step / STEPS
            tag = f"c{number}s{step}"
            lines += [f"vn{tag} n{tag} 0 {level}", f"vb{tag} b{tag} step {level}"]
            lines += half(f"{tag}a", f"n{tag}", f"m{tag}", node_half, True, f"n{tag}")
            lines += half(f"{tag}b", f"m{tag}", f"b{tag}", bus_half, True, f"m{tag}")
            lets += [(f"lo{tag}", f"i(vn{tag})[0]"), (f"hi{tag}", f"i(vn{tag})[1]")]
    text = [".control", f"dc vdelta {-DELTA} {DELTA} {2 * DELTA}"] + [f"let {n} = {v}" for n, v in lets] + \
           [f"print {n}" for n, _ in lets] + [".endc", ".end"]
    values = run(folder, f"series_{corner}", lines[:4] + [".options reltol=1e-6 vntol=1e-10 abstol=1e-15"]
                 + lines[5:] + text, [n for n, _ in lets])
    result = {}
    for number, key in enumerate(CANDIDATES):
        worst = (0.0, 0.0)
        for step in range(STEPS + 1):
            tag = f"c{number}s{step}"
            value = resistance(values[f"lo{tag}"], values[f"hi{tag}"], 2 * DELTA)
            worst = max(worst, (value, 0.1 + (top - 0.1) * step / STEPS))
        result[key] = worst
    return result


# ============================================================================
# Open channels and small devices at fast_hot
# ============================================================================

def leakage(folder):
    corner = "fast_hot"
    vdd = CORNERS[corner][2]
    top = vdd - HEADROOM
    lines = header(corner, "open halves and small devices")
    lets = []

    def probe(name, nets, devices):
        for net, level in nets.items():
            lines.append(f"v{name}{net} {name}{net} 0 {level}")
        for device in devices:
            lines.append(device.format(p=name))
        lets.append((name, f"abs(i(v{name}{next(iter(nets))}))"))

    for number, (key, (node_half, bus_half)) in enumerate(CANDIDATES.items()):
        for case, (node, mid) in {"vdd_low": (vdd, 0.1), "vdd_top": (vdd, top), "zero": (0.0, top)}.items():
            probe(f"ns{number}{case}", {"n": node, "m": mid, "w": vdd},
                  [line.replace("wnet", "{p}w") for line in half("{p}", "{p}n", "{p}m", node_half, False, "wnet")])
        for case, bus in {"pd_low": 0.1, "pd_top": top}.items():
            probe(f"bp{number}{case}", {"b": bus, "m": 0.0},
                  half("{p}", "{p}m", "{p}b", bus_half, False, "{p}b"))
        for case, (bus, mid) in {"run_above": (top, top - 0.01), "run_below": (0.1, 0.11)}.items():
            probe(f"br{number}{case}", {"b": bus, "m": mid},
                  half("{p}", "{p}m", "{p}b", bus_half, False, "{p}b"))

    # closed well's pull-up, ties and park off, the selector idle
    probe("pullup", {"w": 0.1, "s": vdd}, [mos("{p}", "{p}w", "{p}s", "{p}s", "{p}s", *PULL_UP)])
    for name, device in (("tie", TIE), ("tielong", TIE_LONG)):
        probe(name, {"n": top, "s": 0.0}, [mos("{p}", "{p}n", "{p}s", "{p}s", "0", *device)])
    probe("select", {"b": top, "m": 0.0},
          [mos("{p}a", "{p}w", "{p}m", "{p}b", "{p}w", *SELECT),
           mos("{p}b", "{p}w", "{p}b", "{p}m", "{p}w", *SELECT),
           f"x{{p}}d {{p}}w 0 ddnwpsub ab={WELL[0]}p pb={WELL[1]}u"])
    for case, level in {"low": 0.1, "top": top, "vdd": vdd}.items():
        probe(f"junction{case}", {"w": level}, [f"x{{p}} {{p}}w 0 ddnwpsub ab={WELL[0]}p pb={WELL[1]}u"])
    lines.insert(1, ".include diodes.lib")
    text = [".control", "op"] + [f"let {n} = {v}" for n, v in lets] + [f"print {n}" for n, _ in lets] + [".endc", ".end"]
    return run(folder, "leakage", lines + text, [n for n, _ in lets])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Single-device sizing of the T-switch channel.")
    parser.add_argument("--out", default=str(ROOT / "build" / "tswitch"))
    args = parser.parse_args(argv)
    out = pathlib.Path(args.out)
    try:
        worst = {corner: series(out, corner) for corner in CORNERS}
        leak = leakage(out)
    except SweepError as error:
        raise SystemExit(str(error))

    print("Largest series resistance of a closed pair over the range (kOhm at V)")
    print(f"{'pair':<11}" + "".join(f"{corner:>20}" for corner in CORNERS))
    for key in CANDIDATES:
        print(f"{key:<11}" + "".join(f"{worst[c][key][0] / 1e3:12.0f} at {worst[c][key][1]:.2f}" for c in CORNERS))

    print()
    print("Open halves at fast_hot (nA): node side from the node, bus side from the bus")
    cases = ("vdd_low", "vdd_top", "zero")
    print(f"{'pair':<11}" + "".join(f"{case:>10}" for case in cases + ("pd_low", "pd_top", "run_above", "run_below")))
    for number, key in enumerate(CANDIDATES):
        row = [leak[f"ns{number}{case}"] for case in cases]
        row += [leak[f"bp{number}{case}"] for case in ("pd_low", "pd_top")]
        row += [leak[f"br{number}{case}"] for case in ("run_above", "run_below")]
        print(f"{key:<11}" + "".join(f"{value * 1e9:10.4f}" for value in row))

    print()
    print("Small devices at fast_hot (nA)")
    for name in ("pullup", "tie", "tielong", "select", "junctionlow", "junctiontop", "junctionvdd"):
        print(f"{name:<12} {leak[name] * 1e9:8.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
