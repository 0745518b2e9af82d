#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_bench.py  block runs, model fit and settling comparison
# ----------------------------------------------------------------------------

import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import model_fit  # noqa: E402
from measure.margin import phase_margin  # noqa: E402
from measure.settle import largest, settling_time  # noqa: E402
from measure.table import MeasureError, read  # noqa: E402

DECKS = ROOT / "benches" / "model"
KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
LEVEL = 0.4
LOADS = {"5p": 5e-12, "20p": 20e-12, "50p": 50e-12}
FIT_LOAD = "20p"
MARGIN_LOAD = "50p"
STEP_START = 14e-6
BAND = 1e-3
SETTLED_FOR = 2e-6
STEP_EDGES = (1e-6, 11e-6)
MODEL_PARAMETERS = ("ron", "cbus", "vos", "i1b", "vlin", "k", "xdz", "i1lim", "g1", "c1", "tm",
                    "tau_rise", "tau_fall", "standing", "knee", "tau_sense", "cc", "rz", "i7", "v1q", "vt6",
                    "isink", "g2", "m2", "imob_lim", "vdd", "vref", "riso")


class BenchError(Exception):
    pass


def side_by_side():
    """How many simulations run at once: half the cores, at most four."""
    return max(1, min(4, (os.cpu_count() or 1) // 2))


# ============================================================================
# Decks
# ============================================================================

def fill(text, fields):
    def field(match):
        name = match.group(1)
        if name not in fields:
            raise BenchError(f"no value for the field @{name}@")
        return str(fields[name])
    return re.sub(r"@(\w+)@", field, text)


def transistor_deck(template, fields, header, netlist):
    """A deck of benches/model: its title, then the corner and the cells."""
    lines = fill((DECKS / template).read_text(), fields).splitlines()
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + lines[1:]) + "\n"


# The tap of each channel count: its top cell, the folder of its settle
# bench and its mux.
TAPS = {
    4: {"top": "lyntap.spice", "benches": ROOT / "benches", "mux": "lyntap_mux"},
    8: {"top": "lyntap8.spice", "benches": ROOT / "benches" / "eight", "mux": "lyntap_mux8"},
}


def inlined(path):
    """A deck with its includes written out. A top cell under cells/ is
    taken without its own includes, since the run's netlist holds its blocks.
    Includes resolve against the folder of the file that holds them, as
    signoff resolves them, so a deck linked into benches/eight reads the
    eight-channel tap.inc."""
    lines = []
    for line in Path(path).read_text().splitlines():
        match = re.match(r"(?i)\.include\s+(\S+)", line)
        if not match:
            lines.append(line)
            continue
        other = Path(os.path.normpath(Path(path).parent / match.group(1)))
        if not other.is_file():
            raise BenchError(f"{path} includes {match.group(1)}, which is not there")
        if other.parent == ROOT / "cells":
            lines += [text for text in other.read_text().splitlines() if not text.lower().startswith(".include")]
        else:
            lines += inlined(other).splitlines()
    return "\n".join(lines)


def kit_cells(names, netlist):
    """The kit's subcircuits of names that the netlist does not define."""
    kit = Path(os.environ.get("PDK_ROOT", "")) / KIT_CELLS
    if not kit.is_file():
        raise BenchError(f"no kit cell netlist at {kit}")
    defined = set(re.findall(r"(?im)^\.subckt\s+(\S+)", Path(netlist).read_text()))
    found = {}
    for block in re.finditer(r"(?ims)^\.subckt\s+(\S+).*?^\.ends[^\n]*", kit.read_text()):
        found[block.group(1)] = block.group(0)
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"the kit has no {', '.join(missing)}")
    return "\n".join(found[name] for name in names if name not in defined)


def settle_deck(cload, header, netlist, channels):
    """The settle bench's deck with the tap inlined and the load of the run.

    The bench's drivers are kit buffers, which the cells of the run lack.
    """
    deck = inlined(TAPS[channels]["benches"] / "settle.sp")
    if not re.search(r"(?im)^xdut\s", deck):
        raise BenchError("the settle bench no longer holds the tap as xdut")
    deck, count = re.subn(r"(?m)^\.param vdd=\S+ cload=\S+$", f".param cload={cload}", deck)
    if count != 1:
        raise BenchError("the settle bench's .param line has changed")
    lines = deck.splitlines()
    drivers = kit_cells(["sg13g2_buf_1", "sg13g2_buf_2"], netlist)
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", drivers] + lines[1:]) + "\n"


def run(folder, name, text, outputs):
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                                stdout=handle, stderr=subprocess.STDOUT)
    output = log.read_text()
    errors = [line for line in output.splitlines()
              if re.search(r"\berror\b|too small|singular|aborted", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        raise BenchError(f"{name}: ngspice failed ({errors[0] if errors else 'exit ' + str(result.returncode)}), see {log}")
    for table in outputs:
        if not (folder / table).is_file():
            raise BenchError(f"{name}: ngspice wrote no {table}, see {log}")
    return output


def printed(output, name):
    values = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", output)
    if not values:
        raise BenchError(f"the run printed no {name}")
    try:
        return float(values[-1])
    except ValueError:
        raise BenchError(f"{name} = {values[-1]} is not a number") from None


# ============================================================================
# Block runs and fit
# ============================================================================

def fit(folder, header, netlist, vdd, pool, channels):
    others = " ".join(["node"] * (channels - 1))
    fields = {"level": LEVEL, "vdd": vdd, "cload": LOADS[FIT_LOAD], "mux": TAPS[channels]["mux"],
              "others": others, "open": " ".join(["open"] * (channels - 1))}

    # closed loop, switch and input load
    output = run(folder, "closed", transistor_deck("closed.sp", fields, header, netlist),
                 ["closed.txt", "switch.txt"])
    closed = read(folder / "closed.txt", ["v-sweep", "v(out)", "v(pad)"], least_rows=20)
    a0, vos = model_fit.dc_gain(closed["v-sweep"], closed["v(out)"], LEVEL)
    riso = model_fit.isolation_resistance(closed["v(out)"], closed["v(pad)"])
    switch = read(folder / "switch.txt", ["v-sweep", "ron"], least_rows=10)
    ron = model_fit.switch_resistance(switch["v-sweep"], switch["ron"], LEVEL)
    v1q_closed = printed(output, "v1q_op")
    cbus = printed(output, "cin")

    # The forced, step and loop runs all take the quiescent out1 of the
    # closed run and nothing else from each other, so they run side by side.
    fields.update(v1q=f"{v1q_closed:.6f}", out_low=f"{LEVEL - 0.05:.3f}", out_high=f"{LEVEL + 0.05:.3f}")
    runs = [pool.submit(run, folder, name, transistor_deck(f"{name}.sp", fields, header, netlist), outputs)
            for name, outputs in (("forced", ["difference.txt", "driver.txt", "output.txt", "passives.txt"]),
                                  ("stage_step", ["stage_step.txt"]),
                                  ("loop", ["loop.txt"]))]
    for future in runs:
        future.result()

    # stage currents with out1 and out held
    difference = read(folder / "difference.txt", ["v-sweep", "stage1", "stage2", "v(xcore.rise)"], least_rows=100)
    drive = read(folder / "driver.txt", ["v-sweep", "stage2"], least_rows=100)
    i7, v1q, vt6, isink = model_fit.driver(drive["v-sweep"], drive["stage2"])
    out = read(folder / "output.txt", ["v-sweep", "stage2"], least_rows=5)
    g2 = model_fit.output_conductance(out["v-sweep"], out["stage2"])
    ac = read(folder / "passives.txt", ["frequency", "y1_re", "y1_im", "yo_re", "yo_im"], least_rows=20)
    cc, c1, rz, g1 = model_fit.passives(ac["frequency"], ac["y1_re"], ac["y1_im"], ac["yo_re"], ac["yo_im"])

    # rest current of the first stage from its slew before the boost builds,
    # and the output share along both steps
    step = read(folder / "stage_step.txt", ["time", "v(inp)", "v(out)", "v(xcore.out1)", "v(xcore.rise)"], least_rows=100)
    trace = (step["time"], step["v(inp)"], step["v(out)"], step["v(xcore.out1)"])
    i1b = min(model_fit.rest_current(*trace, cc, c1, edge) for edge in STEP_EDGES)
    share = model_fit.share_of_line(difference["v-sweep"], difference["v(xcore.rise)"], difference["stage2"],
                                    step["v(xcore.rise)"])
    gm1 = model_fit.slope_at_zero(difference["v-sweep"], difference["stage1"])

    p = dict(ron=ron, cbus=cbus, vos=vos, i1b=i1b, vlin=i1b / gm1, g1=g1, c1=c1, tm=0.0, cc=cc, rz=rz,
             i7=i7, v1q=v1q, vt6=vt6, isink=isink, g2=g2, vdd=vdd, vref=LEVEL, riso=riso)
    second = model_fit.driver_gm(p) / (g2 + 1 / (riso + model_fit.RPAD))
    p["g1"] = gm1 * second / a0

    # loop gain: gm1 and the out1 node place the unity-gain frequency and margin
    loop = read(folder / "loop.txt", ["frequency", "t_re", "t_im"], least_rows=50)
    margin, unity = phase_margin(loop["frequency"], loop["t_re"], loop["t_im"])
    p, model_margin, model_unity = model_fit.fit_loop(p, LOADS[FIT_LOAD], unity, margin, phase_margin)

    # boost and output share at rest of the lines, then the DC gain
    p.update(model_fit.first_stage(difference["v-sweep"], difference["stage1"], difference["stage2"],
                                   p["i1b"], p["vlin"]))
    p["g1"] = p["i1b"] / p["vlin"] * second / a0

    # onset and release of the boost lines over both steps
    windows = [(edge - 0.1e-6, edge + 0.02e-6, edge + 4e-6) for edge in STEP_EDGES]
    lines, lag_rms = model_fit.fit_lags(trace + (share,), windows, p)
    p.update(lines, standing=model_fit.STANDING)

    figures = {
        "a0_db": 20 * math.log10(a0),
        "vos_mv": vos * 1e3,
        "gbw_hz": unity,
        "fp2_hz": model_fit.second_pole(p, LOADS[FIT_LOAD]),
        "pm_transistors_deg": margin,
        "pm_model_deg": model_margin,
        "fu_model_hz": model_unity,
        "sr1_rest_v_per_us": p["i1b"] / p["cc"] * 1e-6,
        "sr1_max_v_per_us": p["i1lim"] / p["cc"] * 1e-6,
        "sr2_rest_v_per_us": p["i7"] / (p["cc"] + LOADS[FIT_LOAD]) * 1e-6,
        "sr2_max_v_per_us": (p["i7"] + p["imob_lim"]) / (p["cc"] + LOADS[FIT_LOAD]) * 1e-6,
        "fit_rms": p.pop("fit_rms"),
        "lag_rms": lag_rms,
    }
    return p, figures


# ============================================================================
# Settling of the model and of the transistors
# ============================================================================

def model_card(p):
    values = " ".join(f"{name}={p[name]:.6g}" for name in MODEL_PARAMETERS)
    return f".model lyntap lyntap_buffer {values}\n"


def settle_time(table):
    data = read(table, ["time", "v(pad)"], least_rows=100)
    return settling_time(data["time"], data["v(pad)"], STEP_START, band=BAND, settled_for=SETTLED_FOR)


def agreement(model, transistors):
    """Settling-time error of the model, in percent of the transistors'."""
    if not (model > 0 and transistors > 0):
        raise BenchError(f"settling times {model:g} and {transistors:g} s must both be positive")
    return abs(model - transistors) / transistors * 100


def model_folder(folder, name, p):
    path = folder / f"model_{name}"
    path.mkdir(parents=True, exist_ok=True)
    (path / "model.inc").write_text(model_card(p))
    return path


def transistor_steps(folder, header, netlist, pool, channels):
    """The settle bench at each load, started at once, since it needs no fit."""
    return {name: pool.submit(run, folder / f"transistors_{name}", "settle", settle_deck(cload, header, netlist, channels),
                              ["settle.txt"])
            for name, cload in LOADS.items()}


def compare(folder, p, transistors, pool):
    models = {name: pool.submit(run, model_folder(folder, name, p), "model_step",
                                fill((DECKS / "model_step.sp").read_text(), {"cload": cload}), ["settle.txt"])
              for name, cload in LOADS.items()}
    results = {}
    for name in LOADS:
        models[name].result()
        transistors[name].result()
        results[name] = (settle_time(folder / f"model_{name}" / "settle.txt"),
                         settle_time(folder / f"transistors_{name}" / "settle.txt"))
    return results


def fitted_margin(folder, p):
    """(phase margin, unity-gain frequency) of the fitted model's own loop at
    MARGIN_LOAD, from an .ac of the compiled model."""
    model = model_folder(folder, f"loop_{MARGIN_LOAD}", p)
    fields = {"level": LEVEL, "cload": LOADS[MARGIN_LOAD]}
    run(model, "model_loop", fill((DECKS / "model_loop.sp").read_text(), fields), ["model_loop.txt"])
    return loop_margin(model / "model_loop.txt")


def loop_margin(table):
    loop = read(table, ["frequency", "t_re", "t_im"], least_rows=50)
    return phase_margin(loop["frequency"], loop["t_re"], loop["t_im"])


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Fit the model from block runs and compare its settling.")
    parser.add_argument("--fit-only", action="store_true",
                        help="fit the model and close its own loop, without the settling comparison")
    parser.add_argument("--channels", type=int, choices=sorted(TAPS), default=4,
                        help="channel count of the tap whose mux and settle bench are run")
    options = parser.parse_args(arguments)

    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not (folder and header and netlist and vdd):
        print("error: SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD must be set", file=sys.stderr)
        return 1
    folder = Path(folder)
    if not folder.is_dir():
        print(f"error: run folder {folder} does not exist", file=sys.stderr)
        return 1
    results = {}
    try:
        with ThreadPoolExecutor(max_workers=side_by_side()) as pool:
            transistors = {} if options.fit_only else transistor_steps(folder, header, netlist, pool, options.channels)
            try:
                p, figures = fit(folder, header, netlist, float(vdd), pool, options.channels)
                if not options.fit_only:
                    results = compare(folder, p, transistors, pool)
                figures[f"pm_model_{MARGIN_LOAD}_deg"], figures[f"fu_model_{MARGIN_LOAD}_hz"] = fitted_margin(folder, p)
            finally:
                for future in transistors.values():
                    future.cancel()
        errors = {name: agreement(*pair) for name, pair in results.items()}
    except (BenchError, MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name in MODEL_PARAMETERS:
        print(f"{name} = {p[name]:.6g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for name, (model, transistors) in results.items():
        print(f"settle_model_{name}_us = {model * 1e6:.6g}")
        print(f"settle_transistors_{name}_us = {transistors * 1e6:.6g}")
        print(f"settle_error_{name}_pct = {errors[name]:.6g}")
    if results:
        print(f"settle_error_pct = {largest(errors)[1]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
