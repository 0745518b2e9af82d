#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# gmid_sweep.py  gm/ID tables of the lv MOS devices from ngspice
# ----------------------------------------------------------------------------

import argparse
import os
import pathlib
import shutil
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"

CORNERS = {
    "typical":   ("tt", 27),
    "slow_cold": ("ss", -40),
    "slow_hot":  ("ss", 125),
    "fast_hot":  ("ff", 125),
}
DEVICES = ("nmos", "pmos")
LENGTHS = (0.13, 0.4, 0.5, 1.0, 2.0, 4.0, 12.0)
WIDTH = 4.0
DRAIN = (0.3, 0.4)


# ============================================================================
# Deck
# ============================================================================

def deck(device, process, temp):
    sign = 1 if device == "nmos" else -1
    lines = [f"* gm/ID sweep of sg13_lv_{device}, {process} {temp} C",
             f".lib cornerMOSlv.lib mos_{process}", f".temp {temp}",
             "vgs g 0 0", "vds d 0 0.3"]
    for index, length in enumerate(LENGTHS):
        # pmos: source and bulk at 0, gate and drain driven negative
        lines.append(f"vm{index} d d{index} 0")
        lines.append(f"xm{index} d{index} g 0 0 sg13_lv_{device} w={WIDTH}u l={length}u")
    names = " ".join(f"i(vm{index})" for index in range(len(LENGTHS)))
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
              f"dc vgs 0 {sign * 1.0} {sign * 0.005} vds {sign * DRAIN[0]} {sign * DRAIN[1]} {sign * (DRAIN[1] - DRAIN[0])}",
              f"wrdata sweep.txt {names}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sweep.sp").write_text(text)
    init = (KIT / "libs.tech/ngspice/.spiceinit").read_text() + "\nset num_threads=1\n"
    (folder / ".spiceinit").write_text(init)
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(KIT.parent))
    done = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, env=environment, capture_output=True, text=True, timeout=300)
    if done.returncode or "rror" in done.stdout + done.stderr.replace("Error opening osdi", ""):
        raise SystemExit(f"ngspice failed in {folder}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return np.loadtxt(folder / "sweep.txt", skiprows=1)


# ============================================================================
# Tables
# ============================================================================

def table(data, device):
    """Rows of L, V_GS, I_D/W, gm/I_D and gm/g_ds at the first drain level."""
    steps = int(round(1.0 / 0.005)) + 1
    if data.shape[0] != 2 * steps:
        raise SystemExit(f"expected {2 * steps} rows, found {data.shape[0]}")
    gate = np.abs(data[:steps, 0])
    rows = []
    for index, length in enumerate(LENGTHS):
        low = np.abs(data[:steps, 1 + index])
        high = np.abs(data[steps:, 1 + index])
        transconductance = np.gradient(low, gate)
        output = (high - low) / (DRAIN[1] - DRAIN[0])
        for vgs, current, gm, gds in zip(gate, low, transconductance, output):
            if current > 1e-13:
                rows.append((length, vgs, current / WIDTH, gm / current, gm / gds if gds > 0 else np.inf))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "gmid"))
    args = parser.parse_args(argv)
    if not shutil.which("ngspice"):
        raise SystemExit("ngspice is not on PATH")
    out = pathlib.Path(args.out)
    for corner, (process, temp) in CORNERS.items():
        for device in DEVICES:
            data = run(out / "runs" / f"{device}_{corner}", deck(device, process, temp))
            rows = table(data, device)
            path = out / f"{device}_{corner}.csv"
            with open(path, "w") as stream:
                stream.write("l_um,vgs,id_per_w_a_per_um,gm_over_id,intrinsic_gain\n")
                for row in rows:
                    stream.write(",".join(f"{value:.6g}" for value in row) + "\n")
            print(f"{path}: {len(rows)} rows")
    return 0


if __name__ == "__main__":
    sys.exit(main())
