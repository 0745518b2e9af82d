#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# first_cut.py  first-cut sizes from the budgets and gm/ID tables
# ----------------------------------------------------------------------------

import argparse
import math
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent

# ============================================================================
# Budgets
# ============================================================================

I_B        = 1.0e-6    # tail at rest, one vbp unit
I_SIDE     = 0.4e-6    # main pair device at rest
I_DRIVER   = 8.0e-6    # second stage
GM1        = 11e-6     # pair transconductance for the GBW
GBW        = 270e3     # unity-gain frequency at 20 pF
SAT_UNIT   = 0.12      # V_SD where the unit PMOS saturates, slow_cold
PAIR_AREA  = 20.0      # um2, random offset budget
LOAD_AREA  = 32.0      # um2
VGS3_HOT   = 0.19      # V_GS3 in the middle of its window at fast_hot
DRIVER_UP  = 0.03      # V_GS6 above V_GS3 at typical
FINGER     = 1 / 8     # sense finger share of the main width
BOOST_GAIN = 7.5       # mirror gain m of the generator
R_ISO      = 1.5e3
C_LOAD_MAX = 50e-12    # largest pad load
BOOST_UNIT = 0.15 / 3  # W/L of one boost unit
BOOST_UNITS = 15       # boost units of one gate line
CMIM       = 1.5e-15   # F per um2, typical
RPPD_SHEET = 260.0     # ohm per square, typical
RPPD_HEAD  = 35e-6     # ohm m, contact resistance times width, each end
U_T        = 0.02585
N_SLOPE    = 1.3


# ============================================================================
# Tables
# ============================================================================

def load(folder, device, corner):
    path = folder / f"{device}_{corner}.csv"
    if not path.is_file():
        raise SystemExit(f"{path} is missing: run sizing/gmid_sweep.py first")
    return np.loadtxt(path, delimiter=",", skiprows=1)


def curve(table, length):
    rows = table[np.isclose(table[:, 0], length)]
    if not len(rows):
        raise SystemExit(f"no rows for L = {length} um")
    return rows[:, 1], rows[:, 2], rows[:, 3]


def density_at_gm_over_id(table, length, target):
    """I_D/W where gm/I_D falls to the target, on the strong side of the curve."""
    vgs, density, ratio = curve(table, length)
    peak = np.argmax(ratio)
    vgs, density, ratio = vgs[peak:], density[peak:], ratio[peak:]
    if not ratio[-1] <= target <= ratio[0]:
        raise SystemExit(f"gm/ID {target:g} is outside the table for L = {length} um")
    return float(np.interp(target, ratio[::-1], density[::-1]))


def at_vgs(table, length, volts):
    vgs, density, ratio = curve(table, length)
    return float(np.interp(volts, vgs, density)), float(np.interp(volts, vgs, ratio))


def vgs_at_density(table, length, density_value):
    vgs, density, _ = curve(table, length)
    return float(np.interp(math.log(density_value), np.log(density), vgs))


# ============================================================================
# Derivation
# ============================================================================

def derive(folder):
    sizes = {}

    # unit PMOS: saturated at SAT_UNIT means gm/ID of about 2/SAT_UNIT
    pmos_cold = load(folder, "pmos", "slow_cold")
    length = 2.0
    sizes["xmref"] = (I_B / density_at_gm_over_id(pmos_cold, length, 2 / SAT_UNIT), length, "unit PMOS, saturated at 0.12 V, slow_cold")

    # pair: weak inversion for GM1, area for offset
    pmos = load(folder, "pmos", "typical")
    length = 1.0
    ratio = GM1 / I_SIDE
    width = max(I_SIDE / density_at_gm_over_id(pmos, length, min(ratio, 30.0)), PAIR_AREA / length)
    sizes["xm1"] = (width, length, f"gm/ID {ratio:.1f} and {PAIR_AREA:g} um2")
    sizes["xm1a"] = (width * FINGER, length, "sense finger, 1/8 of the main width")

    # load: V_GS3 mid-window at fast_hot, area for offset
    nmos_hot = load(folder, "nmos", "fast_hot")
    length = 12.0
    density, _ = at_vgs(nmos_hot, length, VGS3_HOT)
    width = max(I_SIDE / density, LOAD_AREA / length)
    sizes["xm3"] = (width, length, f"V_GS3 {VGS3_HOT:g} V at fast_hot, {LOAD_AREA:g} um2")

    # driver: V_GS6 a little above V_GS3 at typical. The cell's driver is
    # wider, because the crossings at sf, 125 C, 1.08 V left the pair too
    # little V_SD with this first cut.
    nmos = load(folder, "nmos", "typical")
    vgs3 = vgs_at_density(nmos, 12.0, I_SIDE / sizes["xm3"][0])
    length = 0.4
    density, gm_over_id = at_vgs(nmos, length, vgs3 + DRIVER_UP)
    sizes["xm6"] = (I_DRIVER / density, length, f"V_GS6 {1e3 * (vgs3 + DRIVER_UP):.0f} mV, V_GS3 + {1e3 * DRIVER_UP:.0f} mV")
    gm6 = gm_over_id * I_DRIVER

    # compensation and resistors
    compensation = GM1 / (2 * math.pi * GBW)
    side = math.sqrt(compensation / 2 / CMIM)
    sizes["xcc1"] = (side, side, f"C_c {compensation * 1e12:.2f} pF as two units")
    sizes["xrz"] = (0.5, rppd_length(1 / gm6, 0.5), f"R_z = 1/g_m6 = {1e-3 / gm6:.2f} kOhm")
    sizes["xriso"] = (2.0, rppd_length(R_ISO, 2.0), f"R_iso {R_ISO / 1e3:g} kOhm")

    # Boost share of the pull-up. Keeping the driver on while the first
    # stage slews at 4 I_B into 50 pF takes (C_L + C_c)/C_c times 4 I_B less
    # I_7. Half of that was enough in transient runs, because the boost falls
    # before the slew ends. W/L ignores the narrow-width gain of the 0.15 um
    # boost units, so the cell's xmob is wider than this first cut.
    share = 0.5 * ((C_LOAD_MAX + compensation) / compensation * 4 * I_B - I_DRIVER)
    units = math.ceil(share / I_B)
    sizes["xmol"] = (4.0 * units, 2.0, f"{units} vbp units cap the share at {units} uA")
    unit_current = 3 * I_B / BOOST_UNITS
    sizes["xmob"] = (share / unit_current * BOOST_UNIT, 1.0, f"{share * 1e6:.1f} uA at full boost, W/L against the boost units")

    # boost
    k = BOOST_GAIN * FINGER / (1 + 2 * FINGER)
    doubling = 2 * N_SLOPE * U_T * math.atanh(0.5 / k) if k > 0.5 else math.inf
    return sizes, k, doubling


def rppd_length(ohms, width_um):
    squares = (ohms - 2 * RPPD_HEAD / (width_um * 1e-6)) / RPPD_SHEET
    return squares * width_um


# ============================================================================
# Cells
# ============================================================================

DEVICE = re.compile(r"^(x\w+)\s.*?\s(sg13_lv_nmos|sg13_lv_pmos|rppd|cap_cmim)\s+w=([\d.]+)u\s+l=([\d.]+)u", re.I)


def drawn(cells):
    found = {}
    for path in sorted(cells.glob("lyntap_*.spice")):
        for line in path.read_text().splitlines():
            match = DEVICE.match(line)
            if match:
                found.setdefault(match[1].lower(), (float(match[3]), float(match[4]), path.stem))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tables", default=str(ROOT / "build" / "gmid"))
    parser.add_argument("--cells", default=str(ROOT / "cells"))
    args = parser.parse_args(argv)
    sizes, k, doubling = derive(pathlib.Path(args.tables))
    cells = drawn(pathlib.Path(args.cells))
    print(f"{'device':<8} {'first cut W/L (um)':>20} {'in the cell':>16}  basis")
    for name, (width, length, basis) in sizes.items():
        if name not in cells:
            raise SystemExit(f"{name} is in no cell")
        cell_width, cell_length, cell = cells[name]
        print(f"{name:<8} {width:>9.2f} / {length:<8.2f} {cell_width:>7.2f} / {cell_length:<6.2f}  {basis} ({cell})")
    print(f"k = m s/(1+2s) = {k:.3f} with m = {BOOST_GAIN:g}, s = 1/8")
    print(f"tail doubles at {1e3 * doubling:.0f} mV of input difference in weak inversion (before any dead zone)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
