#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# datasheet.py  runs, plots and text of the Lyntap datasheet
# ----------------------------------------------------------------------------

import argparse
import csv
import dataclasses
import json
import math
import os
import re
import shlex
import shutil
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.margin import phase_margin  # noqa: E402
from measure.table import MeasureError, read  # noqa: E402

OUT = ROOT / "build" / "datasheet"
MANIFEST = OUT / "runs.json"
DOC = ROOT / "doc" / "datasheet.md"
PLOTS = ROOT / "doc" / "datasheet"
CONFIG = "signoff/lyntap.toml"
CONFIG8 = "signoff/lyntap8.toml"
EXTRA_CONFIG = "doc/datasheet.toml"
CORNERS = ("typical", "slow_cold", "slow_hot", "fast_hot")
TYPICAL = "typical"
LOADS = ("5p", "20p", "50p")
CORES = 4
POLL_SECONDS = 5
DPI = 100
PLOT_LIMIT_BYTES = 60_000
ANALOG_BLOCKS = ("lyntap_mux", "lyntap_bias", "lyntap_core", "lyntap_iso")
# The blocks of each top cell; the eight-channel tap differs in its mux.
TAP_BLOCKS = {
    "lyntap": ANALOG_BLOCKS,
    "lyntap8": ("lyntap_mux8",) + ANALOG_BLOCKS[1:],
}
BUILT = {
    **{f"build/gds/{block}.gds": ["layout/*.py"] for block in ANALOG_BLOCKS + ("lyntap_mux8",)},
    "build/model/lyntap.osdi": ["model/lyntap.va"],
}
PICTURE = "lyntap_blocks.png"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class DatasheetError(Exception):
    pass


def shown(path):
    path = Path(path)
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


# ============================================================================
# Runs
# ============================================================================

@dataclasses.dataclass(frozen=True)
class Run:
    name: str
    config: str
    benches: tuple
    corners: bool
    cores: int
    held: int

    @property
    def folder(self):
        return OUT / self.name

    def words(self, cores=True):
        words = ["signoff", "sim", self.config, *self.benches]
        if self.corners:
            words += ["--corner", ",".join(CORNERS)]
        if cores:
            words += ["-j", str(self.cores)]
        return words + ["--out", str(self.folder.relative_to(ROOT))]

    @property
    def shown(self):
        return shlex.join(self.words(cores=False))


# The settle bench is not run. The model bench's transistor runs simulate
# its deck at the same corners and loads, and its own measurement is applied
# to their tables here, which saves twelve whole-circuit transients.
# The model and corner runs start together on two cores each and the short
# runs fill in behind them. ctrl_flow runs OpenROAD on two threads, so the
# control run counts two cores at -j 1.
RUNS = (
    Run("model", CONFIG, ("model",), True, 2, 2),
    Run("fit", CONFIG, ("model_fit",), True, 2, 2),
    Run("corners", CONFIG, ("route", "stability", "wakeup", "boost", "bad_input", "operating", "powerdown", "switch",
                            "selected", "change", "change_deadband", "hold"), True, 2, 2),
    Run("eight", CONFIG8, ("route", "stability", "wakeup", "bad_input", "leakage", "selected", "change"), True, 2, 2),
    Run("rows", CONFIG, ("quiescent", "leakage", "dc_error", "offset"), False, 2, 2),
    Run("ctrl", CONFIG, ("ctrl_bench", "ctrl_flow"), False, 1, 2),
    Run("ctrl8", CONFIG8, ("ctrl_bench", "ctrl_flow"), False, 1, 2),
    Run("extra", EXTRA_CONFIG, ("boost_sweep", "tail_op"), True, 2, 2),
)
RUN = {run.name: run for run in RUNS}


def check_inputs():
    for tool in ("signoff", "ngspice"):
        if shutil.which(tool) is None:
            raise DatasheetError(f"{tool} is not on PATH")
    if not os.environ.get("PDK_ROOT"):
        raise DatasheetError("PDK_ROOT is not set")
    for target, sources in BUILT.items():
        path = ROOT / target
        if not path.is_file():
            raise DatasheetError(f"{target} is missing: run 'make layout model' first")
        newest = max((source.stat().st_mtime for pattern in sources for source in ROOT.glob(pattern)), default=0)
        if path.stat().st_mtime < newest:
            raise DatasheetError(f"{target} is older than its sources: run 'make layout model' first")


def start(run):
    run.folder.parent.mkdir(parents=True, exist_ok=True)
    log = open(OUT / f"{run.name}.log", "w")
    process = subprocess.Popen(run.words(), cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    print(f"datasheet: started {run.name}: {shlex.join(run.words())}", flush=True)
    return process, log, time.monotonic()


def run_all(runs, budget=CORES):
    """Start the runs in order whenever their cores are free, and give {name: (exit code, seconds)}."""
    waiting, running, finished = list(runs), {}, {}
    while waiting or running:
        while waiting and waiting[0].held <= budget - sum(run.held for run in running):
            run = waiting.pop(0)
            running[run] = start(run)
        time.sleep(POLL_SECONDS)
        for run, (process, log, began) in list(running.items()):
            if process.poll() is None:
                continue
            log.close()
            seconds = time.monotonic() - began
            finished[run.name] = (process.returncode, seconds)
            del running[run]
            print(f"datasheet: {run.name} ended with exit {process.returncode} after {seconds / 60:.1f} minutes", flush=True)
    return finished


def commit():
    def git(*words):
        return subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    try:
        return git("rev-parse", "--short", "HEAD"), bool(git("status", "--porcelain"))
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"git cannot name the commit: {error}") from None


def simulate(cores=CORES):
    check_inputs()
    if OUT.exists():
        shutil.rmtree(OUT)
    OUT.mkdir(parents=True)
    head, dirty = commit()
    began = time.monotonic()
    finished = run_all(RUNS, cores)
    manifest = {
        "commit": head,
        "dirty": dirty,
        "cores": cores,
        "seconds": time.monotonic() - began,
        "runs": {name: {"command": RUN[name].shown, "exit": code, "seconds": seconds}
                 for name, (code, seconds) in finished.items()},
    }
    MANIFEST.write_text(json.dumps(manifest, indent=2) + "\n")
    return manifest


def load_manifest():
    if not MANIFEST.is_file():
        raise DatasheetError(f"{shown(MANIFEST)} is missing: no complete set of runs to re-plot from")
    manifest = json.loads(MANIFEST.read_text())
    missing = [run.name for run in RUNS if run.name not in manifest.get("runs", {})]
    if missing:
        raise DatasheetError(f"{shown(MANIFEST)} lacks the runs {', '.join(missing)}")
    for run in RUNS:
        if manifest["runs"][run.name]["command"] != run.shown:
            raise DatasheetError(f"the run {run.name} was made by another command than this script's: "
                                 f"{manifest['runs'][run.name]['command']}")
    return manifest


# ============================================================================
# Run logs
# ============================================================================

def check_output(text, benches, code):
    """The faults that the printed output of one signoff sim shows, as sentences."""
    faults = []
    if code not in (0, 1):
        faults.append(f"signoff exited with {code}")
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines or not lines[-1].startswith("Not a sign-off."):
        faults.append("the output does not end with signoff's closing line, so the run did not finish")
    seen = set()
    for line in lines:
        if line.startswith("row "):
            if re.match(r"row [\w.+-]+, not measured", line):
                faults.append(line)
            continue
        words = line.split(" ", 1)
        if words[0] not in benches or ": " not in line:
            continue
        seen.add(words[0])
        label, summary = line.split(": ", 1)
        if not re.match(r"\w+=", summary):
            faults.append(f"{label}: {summary}")
    faults += [f"bench {name} printed no result line" for name in benches if name not in seen]
    if code == 1 and not faults and not any(line.startswith("row ") and ", missed" in line for line in lines):
        faults.append("signoff exited with 1, but neither a fault nor a missed row is printed")
    return faults


def check_runs(manifest):
    for run in RUNS:
        log = OUT / f"{run.name}.log"
        if not log.is_file():
            raise DatasheetError(f"the output of run {run.name} is missing ({shown(log)})")
        faults = check_output(log.read_text(), run.benches, manifest["runs"][run.name]["exit"])
        if faults:
            listed = "\n  ".join(faults[:8])
            raise DatasheetError(f"run {run.name} failed ({run.shown}), see {shown(log)}:\n  {listed}")


def read_values(path):
    """{name: [values]} of the 'name = value' lines of a log. A value that is no number is kept as nan."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{shown(path)} is missing")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = VALUE_LINE.match(line)
        if match:
            word = match.group(2)
            found.setdefault(match.group(1).lower(), []).append(float(word) if re.fullmatch(NUMBER, word) else math.nan)
    return found


def pick(values, name, where):
    """The finite value printed under a name, or the largest where a bench prints it more than once."""
    if name not in values:
        raise DatasheetError(f"{where} printed no {name}")
    numbers = values[name]
    if not all(math.isfinite(number) for number in numbers):
        raise DatasheetError(f"{where} printed {name} without a finite number")
    return max(numbers)


def point_folder(run, bench, corner, load=None):
    name = corner + (f"_cload_{load}" if load else "")
    folder = RUN[run].folder / "spec" / bench / name
    if not folder.is_dir():
        raise DatasheetError(f"run {run} has no folder {shown(folder)}")
    return folder


def figure(run, bench, name, corner, load=None):
    folder = point_folder(run, bench, corner, load)
    values = {}
    for log in ("run.log", "post.log", "command.log"):
        if (folder / log).is_file():
            for key, numbers in read_values(folder / log).items():
                values.setdefault(key, []).extend(numbers)
    if not values:
        raise DatasheetError(f"{shown(folder)} holds no log with figures")
    return pick(values, name, f"bench {bench} at {corner}" + (f", {load}F" if load else ""))


def over_corners(run, bench, name, load=None):
    return {corner: figure(run, bench, name, corner, load) for corner in CORNERS}


def source(folder):
    """The view of the run's analog blocks, from the marks signoff writes into cells.spice."""
    cells = Path(folder) / "cells.spice"
    if not cells.is_file():
        raise DatasheetError(f"{shown(cells)} is missing, so the netlist of the run is unknown")
    text = cells.read_text(errors="replace")
    blocks = TAP_BLOCKS["lyntap8"] if "lyntap_mux8" in text else ANALOG_BLOCKS
    extracted = [block for block in blocks if f"{block}, extracted by Magic" in text]
    if not extracted:
        return "schematic"
    if len(extracted) == len(blocks):
        return "extracted eight-channel tap" if blocks != ANALOG_BLOCKS else "extracted tap"
    names = [block.removeprefix("lyntap_") for block in extracted]
    return "extracted " + (names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1])


def bench_source(run, bench, loads=(None,)):
    found = {source(point_folder(run, bench, corner, load)) for corner in CORNERS for load in loads}
    if len(found) != 1:
        raise DatasheetError(f"bench {bench} of run {run} simulated different netlists at different corners")
    return found.pop()


def read_csv_rows(path):
    """(row, where, value, unit) of a values.csv that signoff wrote."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{shown(path)} is missing")
    with open(path, newline="") as stream:
        table = list(csv.reader(stream))
    if not table or table[0][:4] != ["row", "where", "value", "unit"]:
        raise DatasheetError(f"{path.name}: the header is not signoff's row,where,value,unit")
    rows = []
    for entry in table[1:]:
        if len(entry) < 4:
            raise DatasheetError(f"{path.name}: short line {entry}")
        try:
            value = float(entry[2])
        except ValueError:
            raise DatasheetError(f"{path.name}: {entry[0]} at {entry[1]} has no number ({entry[2]!r})") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path.name}: {entry[0]} at {entry[1]} is not finite")
        rows.append((entry[0], entry[1], value, entry[3]))
    return rows


def config_entries(kind, config=ROOT / CONFIG):
    """The entries of one kind ([[spec]], [[bench]], ...) of a configuration,
    those of the files that it includes first."""
    config = Path(config)
    if not config.is_file():
        raise DatasheetError(f"{shown(config)} is missing")
    table = tomllib.loads(config.read_text())
    entries = config_entries(kind, ROOT / table["include"]) if "include" in table else []
    return entries + table.get(kind, [])


def bench_entry(name):
    for entry in config_entries("bench"):
        if entry.get("name") == name:
            return entry
    raise DatasheetError(f"{CONFIG} has no bench {name}")


def post_figures(post, folder, log):
    """Run a bench's post command on the tables of another run folder, as signoff runs it."""
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    done = subprocess.run(["bash", "-e", "-o", "pipefail", "-c", post], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    Path(log).write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise DatasheetError(f"the settle bench's measurement failed on {shown(folder)}: "
                             f"{(done.stderr.strip().splitlines() or ['exit ' + str(done.returncode)])[-1]}")
    return read_values(log)


def step_figures():
    """{(corner, load): {figure: value}} of the settle bench's post on the model bench's transistor runs."""
    post = bench_entry("settle").get("post")
    if not post or "$SIGNOFF_DIR/settle.txt" not in post:
        raise DatasheetError("the settle bench's post no longer reads $SIGNOFF_DIR/settle.txt")
    folder = OUT / "step"
    folder.mkdir(parents=True, exist_ok=True)
    found = {}
    for corner in CORNERS:
        for load in LOADS:
            table_folder = point_folder("model", "model", corner) / f"transistors_{load}"
            values = post_figures(post, table_folder, folder / f"{corner}_{load}.log")
            found[corner, load] = {name: pick(values, name, f"the settle measurement at {corner}, {load}F")
                                   for name in ("settle_us", "overshoot_mv", "slew_v_per_us")}
    return found


def step_rows(rows, steps):
    """(row, where, value) of the rows on settle figures, from the step figures.

    A row without loads of its own takes the deck's default load, as a run of
    the settle bench would.
    """
    default = re.search(r"(?m)^\.param\b.*\bcload=(\w+)", (ROOT / bench_entry("settle")["deck"]).read_text())
    if not default:
        raise DatasheetError("the settle bench's deck sets no default cload")
    measured = []
    for row in rows:
        bench, _, name = row.get("figure", "").partition(".")
        if bench != "settle":
            continue
        loads = row.get("at", {}).get("cload")
        for corner in CORNERS:
            for load in ([loads] if isinstance(loads, str) else loads) if loads else [default.group(1)]:
                if (corner, load) not in steps:
                    raise DatasheetError(f"the row {row['name']} needs the step at {load}F, which the model bench does not run")
                where = f"{corner} cload={load}" if loads else corner
                measured.append((row["name"], where, steps[corner, load][name]))
    return measured


def agree(what, first, second, share):
    if not abs(first - second) <= share * max(abs(first), abs(second)):
        raise DatasheetError(f"{what}: {first:.6g} against {second:.6g}, more than {share:.1%} apart")


# ============================================================================
# Rows of the specification
# ============================================================================

def row_on(rows, figure_name):
    found = [row for row in rows if row.get("figure") == figure_name]
    if len(found) != 1:
        raise DatasheetError(f"{len(found)} rows judge {figure_name}, not one")
    return found[0]


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None and low != 0:
        text = f"{low:g} to {high:g}{unit}"
    elif high is not None:
        text = f"at most {high:g}{unit}"
    elif low is not None:
        text = f"at least {low:g}{unit}"
    else:
        text = "stated"
    if row.get("corners") and set(row["corners"]) != set(CORNERS):
        text += " at " + " and ".join(row["corners"])
    return text + " (stretch)" * bool(row.get("stretch"))


def limits_of(rows, figure_name, load=None):
    """The limits of every row on a figure, for one load where the row sweeps the load."""
    found = []
    for row in rows:
        if row.get("figure") != figure_name:
            continue
        loads = row.get("at", {}).get("cload")
        if load is not None and loads is not None and load not in ([loads] if isinstance(loads, str) else loads):
            continue
        found.append(limit_text(row))
    plain = [text for text in found if " at " not in text]
    kept = [text for text in found if not any(text.startswith(other) and text != other for other in plain)]
    return "; ".join(dict.fromkeys(kept))


def corner_of(where):
    corner = where.split()[0].rstrip(",")
    if corner not in CORNERS:
        raise DatasheetError(f"values.csv names no known corner in {where!r}")
    return corner


def judge(rows, measured):
    """(row, where, value, met) for every value of every row, at the row's own corners only.

    measured holds (row name, where, value) from the runs' values.csv files
    and the step figures.
    Values at corners that a row leaves out are skipped, since the corner runs
    set every row to the four corners.
    """
    verdicts = []
    for row in rows:
        values = [(where, value) for name, where, value in measured if name == row["name"]]
        if row.get("corners"):
            values = [(where, value) for where, value in values if corner_of(where) in row["corners"]]
        if not values:
            raise DatasheetError(f"the row {row['name']} has no value in the runs")
        for where, value in values:
            met = (row.get("min") is None or value >= row["min"]) and (row.get("max") is None or value <= row["max"])
            verdicts.append((row, where, value, met))
    return verdicts


# ============================================================================
# Corners
# ============================================================================

def spread(values):
    """((least, corner), typical, (greatest, corner)) over the four corners."""
    missing = [corner for corner in CORNERS if corner not in values]
    if missing:
        raise DatasheetError(f"no value at {', '.join(missing)}")
    if not all(math.isfinite(values[corner]) for corner in CORNERS):
        raise DatasheetError("a value is not finite")
    low = min(CORNERS, key=lambda corner: values[corner])
    high = max(CORNERS, key=lambda corner: values[corner])
    return (values[low], low), values[TYPICAL], (values[high], high)


def largest(values):
    """(corner, value) of the largest value, the first corner in the locked order on a tie."""
    missing = [corner for corner in CORNERS if corner not in values]
    if missing:
        raise DatasheetError(f"no value at {', '.join(missing)}")
    corner = max(CORNERS, key=lambda corner: values[corner])
    return corner, values[corner]


# ============================================================================
# Formats
# ============================================================================

PREFIXES = {-15: "f", -12: "p", -9: "n", -6: "u", -3: "m", 0: "", 3: "k", 6: "M", 9: "G"}


def engineering(value, digits=4):
    """A value with a SPICE scale suffix, 132142 as 132.1k."""
    if not math.isfinite(value):
        raise DatasheetError(f"{value} is not a finite number")
    if value == 0:
        return "0"
    exponent = min(max(int(math.floor(math.log10(abs(value)) / 3) * 3), -15), 9)
    text = f"{value / 10 ** exponent:.{digits}g}"
    if abs(float(text)) >= 1000 and exponent < 9:
        exponent += 3
        text = f"{value / 10 ** exponent:.{digits}g}"
    return text + PREFIXES[exponent]


def picofarads(load):
    return f"{load[:-1]} pF"


def figure_text(value):
    """Four digits, with a scale suffix only where the value is far from one."""
    return engineering(value) if value != 0 and not 1e-2 <= abs(value) < 1e4 else f"{value:.4g}"


def fixed(value, digits):
    return f"{value:.{digits}f}"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    return "\n".join(lines + ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows])


def ends(low, low_corner, high, high_corner, digits):
    """The least and greatest cells of a spread. Equal ends name no corner."""
    if fixed(low, digits) == fixed(high, digits):
        return [f"{fixed(low, digits)} (every corner)"] * 2
    return [f"{fixed(low, digits)} ({low_corner})", f"{fixed(high, digits)} ({high_corner})"]


def run_line(*names):
    return "Run: " + ", then ".join(f"`{RUN[name].shown}`" for name in names) + "."


# ============================================================================
# Plots
# ============================================================================

def plotting():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    pyplot.rcParams.update({"font.size": 9, "axes.grid": True, "grid.alpha": 0.3})
    return pyplot


def save(handle, folder, name):
    """Write a plot to the run's plot folder. The document refers to its copy in doc/datasheet."""
    import io

    from PIL import Image
    path = folder / name
    buffer = io.BytesIO()
    handle.savefig(buffer, dpi=DPI, format="png")
    buffer.seek(0)
    # A palette of 128 colours keeps the antialiased lines and halves the file.
    Image.open(buffer).convert("RGB").quantize(colors=128).save(path, optimize=True)
    size = path.stat().st_size
    if size > PLOT_LIMIT_BYTES:
        raise DatasheetError(f"{shown(path)} is {size} bytes, more than {PLOT_LIMIT_BYTES}")
    return (PLOTS / name).relative_to(DOC.parent).as_posix()


CORNER_COLOURS = {"typical": "tab:blue", "slow_cold": "tab:cyan", "slow_hot": "tab:red", "fast_hot": "tab:orange"}
LOAD_COLOURS = {"5p": "tab:green", "20p": "tab:blue", "50p": "tab:purple"}


# ============================================================================
# Plots of the runs
# ============================================================================

def boost_plot(folder):
    pyplot = plotting()
    handle, axes = pyplot.subplots(figsize=(7, 3.6))
    for corner in CORNERS:
        data = read(point_folder("extra", "boost_sweep", corner) / "boost_sweep.txt", ["diff_mv", "tail_sweep_ua"], least_rows=100)
        axes.plot(data["diff_mv"], data["tail_sweep_ua"], color=CORNER_COLOURS[corner], label=corner)
    axes.set_xlabel("Input difference, inp - inn (mV)")
    axes.set_ylabel("Tail current (uA)")
    axes.set_xlim(-300, 300)
    axes.set_ylim(bottom=0)
    axes.legend(loc="upper center")
    handle.tight_layout()
    return save(handle, folder, "boost.png")


def bode_plot(folder, printed):
    """Loop gain at 0.3 V in at typical for each load. The margin found here must match the bench's."""
    pyplot = plotting()
    handle, (magnitude, phase) = pyplot.subplots(2, 1, sharex=True, figsize=(7, 5))
    for load in LOADS:
        data = read(point_folder("corners", "stability", TYPICAL, load) / "loop_mid.txt", ["frequency", "t_re", "t_im"], least_rows=50)
        loop = data["t_re"] + 1j * data["t_im"]
        margin, unity = phase_margin(data["frequency"], data["t_re"], data["t_im"])
        agree(f"phase margin at {load}F from loop_mid.txt and from the bench", margin, printed[load][0], 1e-4)
        agree(f"unity-gain frequency at {load}F from loop_mid.txt and from the bench", unity, printed[load][1], 1e-4)
        label = f"{picofarads(load)}: {margin:.1f} deg at {unity / 1e3:.0f} kHz"
        magnitude.semilogx(data["frequency"], 20 * np.log10(np.abs(loop)), color=LOAD_COLOURS[load], label=label)
        phase.semilogx(data["frequency"], np.degrees(np.unwrap(np.angle(loop))), color=LOAD_COLOURS[load])
        for axes in (magnitude, phase):
            axes.axvline(unity, color=LOAD_COLOURS[load], linestyle=":", linewidth=0.8)
    magnitude.axhline(0, color="grey", linewidth=0.8)
    phase.axhline(-180, color="grey", linewidth=0.8)
    magnitude.set_ylabel("Loop gain (dB)")
    phase.set_ylabel("Phase (deg)")
    phase.set_xlabel("Frequency (Hz)")
    phase.set_xlim(1, 1e8)
    magnitude.set_ylim(-60, 80)
    phase.set_ylim(-360, 10)
    phase.set_yticks([-360, -270, -180, -90, 0])
    magnitude.legend(loc="lower left")
    handle.tight_layout()
    return save(handle, folder, "bode.png")


def settle_plot(folder, corners):
    pyplot = plotting()
    handle, axes = pyplot.subplots(2, len(corners), sharex=True, figsize=(4 * len(corners), 5), squeeze=False)
    for column, corner in enumerate(corners):
        run_folder = point_folder("model", "model", corner)
        for part, style in (("transistors", "-"), ("model", "--")):
            data = read(run_folder / f"{part}_20p" / "settle.txt", ["time", "v(pad)"], least_rows=100)
            time_us, pad = data["time"] * 1e6, data["v(pad)"]
            label = "transistors, extracted tap" if part == "transistors" else "model"
            axes[0][column].plot(time_us, pad, style, label=label)
            axes[1][column].plot(time_us, (pad - pad[-1]) * 1e3, style, label=label)
        axes[0][column].set_title(f"{corner}, 20 pF")
        axes[0][column].set_ylabel("v(pad) (V)")
        axes[1][column].axhspan(-1, 1, color="grey", alpha=0.15)
        axes[1][column].set_ylim(-5, 5)
        axes[1][column].set_ylabel("v(pad) - final value (mV)")
        axes[1][column].set_xlabel("Time (us)")
        axes[1][column].set_xlim(19, 31)
    axes[0][0].legend(loc="lower right")
    handle.tight_layout()
    return save(handle, folder, "settle.png")


# ============================================================================
# Figures of the signal path over the corners
# ============================================================================

STEP = "0.1 to 0.4 V step"
WAKE_CASES = "0.1 V and VDD - 0.65 V, 5 to 50 pF"
WAKE_LEVELS = (("low", "0.1 V"), ("high", "VDD - 0.65 V"))
RANGE_ENDS = "0.1 V, 0.3 V and VDD - 0.65 V in"

# (figure, condition, bench, printed name, load of the run, unit, decimals, scale)
SIGNAL = [
    ("Channels routed to the pad within 8 mV", "0.1, 0.2, 0.3 V and VDD - 0.65 V, 20 pF", "route", "routed_channels", None, "", 0, 1),
    ("Largest routing error", "the same", "route", "worst_error_mv", None, "mV", 2, 1),
    *[("Phase margin, worst of three input levels", f"{RANGE_ENDS}, {picofarads(load)}", "stability", "phase_margin_deg", load, "deg", 1, 1)
      for load in LOADS],
    *[("Unity-gain frequency", f"0.3 V in, {picofarads(load)}", "stability", "gbw_mid_hz", load, "kHz", 0, 1e-3) for load in LOADS],
    ("Loop gain at DC", "0.1 V in", "stability", "a0_low_db", "20p", "dB", 1, 1),
    ("Loop gain at DC", "0.3 V in", "stability", "a0_mid_db", "20p", "dB", 1, 1),
    ("Loop gain at DC", "VDD - 0.65 V in", "stability", "a0_high_db", "20p", "dB", 1, 1),
    ("Supply current of bias and core", "0.3 V in, at rest", "stability", "idd_mid_ua", "20p", "uA", 2, 1),
    ("Wake-up to 1 mV at the pad", f"from the clock edge that registers pd released, worst of {WAKE_CASES}", "wakeup", "wake_us", None, "us", 2, 1),
    ("Start-up of vbp to 1 %", "the same", "wakeup", "bias_start_us", None, "us", 2, 1),
    ("Pad excursion on waking", "the same, both wakes", "wakeup", "glitch_mv", None, "mV", 1, 1),
    ("Pad excursion entering power-down", "first 0.2 us, the same cases", "wakeup", "entry_mv", None, "mV", 1, 1),
    ("Pad current in power-down", "larger of the pad at 0.1 V and at VDD - 0.65 V, sunk", "powerdown", "pad_leak_na", None, "nA", 2, 1),
    ("Pad current in power-down", "pad at vdd, sunk", "powerdown", "sunk_vdd_na", None, "nA", 2, 1),
    ("Current into the selected node", "node at 0.1 V and at VDD - 0.65 V, open nodes at 0 V, in the range and at vdd", "selected", "selected_na", None, "nA", 3, 1),
    ("Current into the selected node, powered down", "the same cases, the selected channel closed", "selected", "selected_pd_na", None, "nA", 3, 1),
    ("Charge into the selected node at power-down entry and wake", f"worst of {WAKE_CASES}, node 10 kOhm with 1 pF", "wakeup", "wake_charge_fc", None, "fC", 1, 1),
    ("Charge into the selected node at the first close after reset", "the same, the bus's own charge to the node's level", "wakeup", "reset_charge_fc", None, "fC", 1, 1),
    ("Hold time of C_c in power-down", "10 mV of droop, shorter of the two ends of the range, 5 pF", "hold", "hold_us", None, "us", 1, 1),
    ("Charge into a node at a change of channel", "released and selected node, nodes at one level, 10 kOhm with 1 pF, well junctions added", "change", "charge_fc", None, "fC", 2, 1),
    ("Charge into a node at a change of channel", "the same, nodes at 0.375 V", "change_deadband", "charge_fc", None, "fC", 2, 1),
    ("Charge into the selected node at a change", "from 0.1 V to VDD - 0.65 V, the bus's own charge", "change", "selected_step_fc", None, "fC", 1, 1),
    ("Lowest bus level in the break", "the same changes", "change", "bus_low_mv", None, "mV", 0, 1),
    ("Pad excursion at a change of channel", "nodes at one level", "change", "pad_kick_mv", None, "mV", 2, 1),
    ("Largest closed switch resistance", "over the input range", "switch", "r_max_kohm", None, "kOhm", 0, 1),
    ("Closed switch resistance", "node at 0.1 V", "switch", "r_low_kohm", None, "kOhm", 1, 1),
    ("Closed switch resistance", "node at 0.3 V", "switch", "r_mid_kohm", None, "kOhm", 1, 1),
    ("Closed switch resistance", "node at VDD - 0.65 V", "switch", "r_top_kohm", None, "kOhm", 1, 1),
    ("Tail current, selected node at 0 V", "below the input range", "bad_input", "tail_ua", None, "uA", 3, 1),
    ("Pad level, selected node at 0 V", "below the input range", "bad_input", "pad_mv", None, "mV", 1, 1),
]


STEPS = [
    *[("Settling to 1 mV", f"{STEP}, {picofarads(load)}", "settle_us", load, "us", 2) for load in LOADS],
    *[("Overshoot", f"{STEP}, {picofarads(load)}", "overshoot_mv", load, "mV", 1) for load in LOADS],
    *[("Slew rate, 20 to 80 %", f"{STEP}, {picofarads(load)}", "slew_v_per_us", load, "V/us", 3) for load in LOADS],
]


def step_table(rows, steps):
    netlist = source(point_folder("model", "model", TYPICAL))
    lines = []
    for label, condition, name, load, unit, decimals in STEPS:
        (low, low_corner), typical, (high, high_corner) = spread({corner: steps[corner, load][name] for corner in CORNERS})
        least, greatest = ends(low, low_corner, high, high_corner, decimals)
        lines.append([label, condition, least, fixed(typical, decimals), greatest, unit, limits_of(rows, f"settle.{name}", load), netlist])
    return table(["Figure", "Condition", "Least", "Typical", "Greatest", "Unit", "Limit", "Source"], lines)


def signal_table(rows, entries=None, run="corners"):
    lines = []
    for label, condition, bench, name, load, unit, decimals, scale in entries or SIGNAL:
        values = {corner: value * scale for corner, value in over_corners(run, bench, name, load).items()}
        (low, low_corner), typical, (high, high_corner) = spread(values)
        least, greatest = ends(low, low_corner, high, high_corner, decimals)
        lines.append([label, condition, least, fixed(typical, decimals), greatest, unit, limits_of(rows, f"{bench}.{name}", load),
                      bench_source(run, bench, (load,))])
    return table(["Figure", "Condition", "Least", "Typical", "Greatest", "Unit", "Limit", "Source"], lines)


EIGHT = [
    ("Channels routed to the pad within 8 mV", "eight nodes 50 mV apart, 0.1 V to VDD - 0.65 V, 20 pF", "route", "routed_channels", None, "", 0, 1),
    ("Largest routing error", "the same", "route", "worst_error_mv", None, "mV", 2, 1),
    *[("Phase margin through the mux, worst of three input levels", f"{RANGE_ENDS}, {picofarads(load)}", "stability", "phase_margin_deg", load, "deg", 1, 1)
      for load in LOADS],
    ("Wake-up to 1 mV at the pad", f"from the clock edge that registers pd released, worst of {WAKE_CASES}", "wakeup", "wake_us", None, "us", 2, 1),
    ("Pad excursion on waking", "the same, both wakes", "wakeup", "glitch_mv", None, "mV", 1, 1),
    ("Charge into the selected node at power-down entry and wake", "the same", "wakeup", "wake_charge_fc", None, "fC", 1, 1),
    ("Current into the selected node", "node at 0.1 V and at VDD - 0.65 V, seven open nodes at 0 V, in the range and at vdd", "selected", "selected_na", None, "nA", 3, 1),
    ("Current into the selected node, powered down", "the same cases, the selected channel closed", "selected", "selected_pd_na", None, "nA", 3, 1),
    ("Leakage into a deselected node", "far end of the range", "leakage", "leak_na", None, "nA", 3, 1),
    ("Leakage into a deselected node at 0 V or at vdd", "each node in turn", "bad_input", "leak_bad_na", None, "nA", 3, 1),
    ("Charge into a node at a change of channel", "nodes at one level, 10 kOhm with 1 pF, well junctions added", "change", "charge_fc", None, "fC", 2, 1),
]


def eight_section():
    rows = config_entries("spec", ROOT / CONFIG8)
    failures = figure("ctrl8", "ctrl_bench", "failures", TYPICAL)
    unknown = figure("ctrl8", "ctrl_bench", "unknown_outputs", TYPICAL)
    setup = min(figure("ctrl8", "ctrl_flow", f"setup_slack_{side}_ns", TYPICAL) for side in ("slow", "fast"))
    hold = min(figure("ctrl8", "ctrl_flow", f"hold_slack_{side}_ns", TYPICAL) for side in ("slow", "fast"))
    violations = figure("ctrl8", "ctrl_flow", "route_violations", TYPICAL)
    return f"""\
The eight-channel tap, top cell lyntap8, holds the same bias, core and isolation resistor as the four-channel tap, with a control and a mux made for eight channels from the same RTL (CHANNELS = 8, a select of three bits) and the same netlist generator and layout script (eight channel slices). It has its own configuration, signoff/lyntap8.toml, which includes the same locked limits, so every row of the specification holds for it as well. Its whole-circuit benches run the four-channel decks with nodes 4 to 7 at the rails, two at vdd and two at 0 V, as a host's unobserved nodes may sit, except the routing bench, which routes all eight nodes in turn, and its stability bench closes the loop through the mux, whose guarded middle nodes couple out back onto the bus.

The table below gives the figures of the eight-channel tap over the four corners.

{signal_table(rows, EIGHT, "eight")}

{run_line("eight")}

The eight-channel control's testbench ran its random cycles on the RTL and the gate netlist with {failures:.0f} failures and {unknown:.0f} unknown outputs after reset, and its flow routed it with {violations:.0f} violations, a worst setup slack of {setup:.2f} ns and a worst hold slack of {hold:.3f} ns at 50 MHz ({run_line("ctrl8")[5:-1]})."""


WAKE_EVENTS = (("first", "", "Wake-up after power-up, a long power-down or a long reset"), ("again", "again_", "Wake-up after 3 us of power-down"))


def wakeup_section():
    header = ["Corner", "Node"] + [f"{heading}, {picofarads(load)}" for load in LOADS for heading in ("Time (us)", "Excursion (mV)")]
    tables = []
    for _, prefix, title in WAKE_EVENTS:
        lines = []
        for corner in CORNERS:
            for level, shown_level in WAKE_LEVELS:
                cells = []
                for load in LOADS:
                    case = f"{prefix}{level}_{load}"
                    cells += [fixed(figure("corners", "wakeup", f"wake_{case}_us", corner), 2),
                              fixed(figure("corners", "wakeup", f"glitch_{case}_mv", corner), 1)]
                lines.append([corner, shown_level, *cells])
        tables.append(f"{title}:\n\n{table(header, lines)}")
    entry = [[corner, shown_level, *(fixed(figure("corners", "wakeup", f"entry_{level}_{load}_mv", corner), 1) for load in LOADS)]
             for corner in CORNERS for level, shown_level in WAKE_LEVELS]
    first = {corner: max(figure("corners", "wakeup", f"glitch_{level}_{load}_mv", corner)
                         for level, _ in WAKE_LEVELS for load in LOADS) for corner in CORNERS}
    again = {corner: max(figure("corners", "wakeup", f"glitch_again_{level}_{load}_mv", corner)
                         for level, _ in WAKE_LEVELS for load in LOADS) for corner in CORNERS}
    entries = {corner: figure("corners", "wakeup", "entry_mv", corner) for corner in CORNERS}
    first_corner, first_worst = largest(first)
    again_corner, again_worst = largest(again)
    entry_corner, entry_worst = largest(entries)
    pad = {corner: figure("corners", "powerdown", "pad_leak_na", corner) for corner in CORNERS}
    pad_corner, pad_worst = largest(pad)
    sunk = [[corner, *(fixed(figure("corners", "powerdown", name, corner), 3) for name in ("sunk_low_na", "sunk_high_na", "sunk_vdd_na"))]
            for corner in CORNERS]
    hold = [[corner, *(fixed(figure("corners", "hold", name, corner), 1) for name in ("hold_low_us", "hold_high_us", "hold_us"))]
            for corner in CORNERS]
    hold_corner, hold_least = min(((corner, figure("corners", "hold", "hold_us", corner)) for corner in CORNERS), key=lambda pair: pair[1])
    charges = [[corner, *(fixed(figure("corners", "wakeup", f"charge_{event}_{level}_{load}_fc", corner), 1)
                          for event in ("first", "entry", "again") for level, _ in WAKE_LEVELS for load in ("5p", "50p"))]
               for corner in CORNERS]
    charge_header = ["Corner"] + [f"{title}, {shown_level}, {picofarads(load)}" for title in ("First close", "Entry", "Wake")
                                  for _, shown_level in WAKE_LEVELS for load in ("5p", "50p")]
    return f"""\
The wakeup bench releases reset with pd asserted, so every channel is open and the bus is parked at vss, then clears pd at 3 us. The first clock edge closes channel 0 and clears pd_ana, so the first wake is also the first close after reset, and since the park holds the bus at vss however long reset lasts, it stands for a wake after a long reset. The running tap is powered down by the clock burst at 11.6 us, with channel 0 left closed, and woken again by the burst at 14.6 us. The bench runs this sequence six times at each corner, with a node at each end of the input range and each of three pad loads. Each wake-up time runs from its burst until the pad last enters the 1 mV band around its final value, and the excursion is the largest departure of the pad from the span between its level at the burst and its final value. The wakeup row judges the worst wake-up time of both wakes in the six cases. The tables below give every case, {bench_source("corners", "wakeup")}.

{tables[0]}

{tables[1]}

Waking after power-up to a node at 0.1 V, the pad first climbs towards the driver's V_GS and then falls back, by up to {first_worst:.0f} mV at {first_corner}. After power-up C_c holds no charge, and out1 follows out up until the driver turns on. In power-down a switch in series with C_c opens, so C_c keeps the charge of the running tap, and waking after 3 us of power-down moves the pad by at most {again_worst:.0f} mV ({again_corner}) with 1 pF on ibias. With less capacitance on ibias the wake moves the pad further, because the charge that the vbp line dumps on the pin then moves the pin further. A tester must read the pad no earlier than the wake-up time after the clock edge that registers pd released.

C_c keeps its charge only as long as the off devices around its plates allow. The hold bench powers the running tap down with 5 pF at the pad and gives the time for the voltage across C_c to move by 10 mV, with the node at each end of the range, extrapolated from the droop of its last 5 us where its 20 us run does not get there. With a node at the top of the range the held voltage is negative, so C_c's top plate follows the pad below vss as the pad decays, until the C_c switch's drain junction conducts. The table below gives the hold time in us, {bench_source("corners", "hold")}. The shortest is {hold_least:.1f} us at {hold_corner}. After a power-down longer than the hold time the tap is in its power-up state, so the first wake's excursion above stands for every long power-down, and the figures of the second wake hold only for power-downs shorter than the hold time.

{table(["Corner", "Node at 0.1 V", "Node at VDD - 0.65 V", "Shorter"], hold)}

Node 0 of the wakeup bench is a host node, 10 kOhm with 1 pF. The table below gives the charge moved through it in fC, positive where the node's source supplies it, over 1.5 us from the first close after reset, from the power-down entry and from the wake after 3 us of power-down, {bench_source("corners", "wakeup")}. The first close charges the bus to the node's level. Entry and wake move only what the buffer's input moves, because the selected channel stays closed in power-down, and the larger of the two is the stated row wake_charge, with 20 fC as its aim.

{table(charge_header, charges)}

Entering power-down, the pad only starts to fall into its 1 MOhm load, because C_c is cut off before out1 is pulled to vss. The table below gives the pad's largest step from its level in the first 0.2 us of power-down, in mV, {bench_source("corners", "wakeup")}. The largest is {entry_worst:.1f} mV at {entry_corner}.

{table(["Corner", "Node", *(picofarads(load) for load in LOADS)], entry)}

In power-down the selected channel stays closed and the output stage is off, with a foot switch under its driver. The powerdown bench holds the pad of the powered-down tap at 0.1 V, at VDD - 0.65 V and at vdd. The table below gives the current that the tap sinks from the pad in nA, {bench_source("corners", "powerdown")}. The row powerdown_pad holds the larger of the first two to {limit_text(row_on(config_entries("spec"), "powerdown.pad_leak_na"))}, and it reaches {pad_worst:.1f} nA at {pad_corner}. At slow_cold the operating point of the powered-down tap converges only through ngspice's transient fallback, because its nodes hang on femtoampere leakage at -40 C, so the figures there are estimates.

{table(["Corner", "Pad at 0.1 V", "Pad at VDD - 0.65 V", "Pad at vdd"], sunk)}"""


# ============================================================================
# Document
# ============================================================================

BLOCK_DIAGRAM = """\
```
 in0 ───┐                       ┌──────────────── lyntap_core ────────────────┐            lyntap_iso
 in1 ───┤      lyntap_mux       │                                             │        ┌──────────────────────┐
  ..    ├── N x T-switch ─ bus ─┼─► inp  lyntap_input ── out1 ─► lyntap_output├─ out ─┬┼─┬─[ R_iso ]──────────┼── pad
 inN-1 ─┘     ▲    ▲    ▲       │   inn ◄────────────────────────────────────┐│       ││ ├─|>|─ vdd           │
              │    │    │       └──────────▲─────────────────────────────────┘┴───────┤│ └─|<|─ vss           │
              │    │    │                  │ vbp, pd_ana, pd_n                        │└──────────────────────┘
              │    │    └── guard ─────────┼──────────────────────────────────────────┘
              │    │ park                  │
 sel ───────┐ │    │                       │
 pd ────────┼─► lyntap_ctrl ── pd_ana ─────► lyntap_bias ◄── ibias (1 uA drawn out of the pin)
 clk ───────┤   ch[N-1:0]
 rst_n ─────┘
```"""


PIN_ROWS = [
    ("in0 .. inN-1", "analog input", "Internal nodes, one of which is routed to the pad. In use 0.1 V to VDD - 0.65 V; an unobserved node may sit anywhere from 0 V to vdd"),
    ("pad", "analog output", "Buffered node, through the isolation resistor to the test pad. High impedance in power-down"),
    ("ibias", "bias", "Reference of the bias block. An external sink draws 1 uA out of the pin"),
    ("sel0 .. sel(log2 N - 1)", "digital input", "Channel select, registered on clk. A change opens every channel for two clock cycles before the new one closes"),
    ("pd", "digital input", "Power-down, registered on clk. High turns the buffer off and leaves the selected channel closed, so the bus follows its node. From the pin, the wake-up time is longer by up to one clock period, so with a slow clock it exceeds the specification's 30 us"),
    ("clk", "digital input", "Control clock, up to 50 MHz"),
    ("rst_n", "digital input", "Asynchronous reset, active low. Opens every channel, parks the bus at vss until the first channel closes, and turns the buffer off"),
    ("vdd", "supply", "1.08 to 1.32 V"),
    ("vss", "ground", ""),
]

# Pins of the top cell of each channel count, in subcircuit order.
PINS = {
    "lyntap": ("in0", "in1", "in2", "in3", "pad", "ibias", "sel0", "sel1", "pd", "clk", "rst_n", "vdd", "vss"),
    "lyntap8": ("in0", "in1", "in2", "in3", "in4", "in5", "in6", "in7", "pad", "ibias", "sel0", "sel1", "sel2",
                "pd", "clk", "rst_n", "vdd", "vss"),
}


def check_pins():
    for top, pins in PINS.items():
        text = (ROOT / "cells" / f"{top}.spice").read_text()
        match = re.search(rf"(?im)^\.subckt\s+{top}\s+(.*)$", text)
        if not match:
            raise DatasheetError(f"cells/{top}.spice has no .subckt {top} line")
        ports = tuple(match.group(1).split())
        if ports != pins:
            raise DatasheetError(f"{top} has the pins {' '.join(ports)}, but the datasheet lists {' '.join(pins)}")


def passives(corner):
    kinds = {corner.get(part, "typ") for part in ("res", "cap", "hbt")}
    return kinds.pop() if len(kinds) == 1 else ", ".join(f"{part} {corner.get(part, 'typ')}" for part in ("res", "cap", "hbt"))


def corners_section():
    corners = {corner["name"]: corner for corner in config_entries("corner")}
    missing = [name for name in CORNERS if name not in corners]
    if missing:
        raise DatasheetError(f"the configuration has no corner {', '.join(missing)}")
    return table(["Corner", "Process", "Supply", "Temperature", "Passives"],
                 [[name, corners[name]["process"], f"{corners[name]['vdd']:g} V", f"{corners[name]['temp']:g} C",
                   passives(corners[name]).replace("typ", "typical")] for name in CORNERS])


def at_own_corner(rows, figure_name):
    """The limits of a figure without the corner, which the table gives beside them."""
    text = limits_of(rows, figure_name)
    for corner in CORNERS:
        text = text.replace(f" at {corner}", "")
    return text


def samples_of(bench):
    """The sample folders of a bench in the rows run, all on one netlist."""
    folders = sorted((RUN["rows"].folder / "spec" / bench).iterdir())
    netlists = {source(folder) for folder in folders}
    if not folders or len(netlists) != 1:
        raise DatasheetError(f"the samples of {bench} are missing or simulated different netlists")
    return folders, netlists.pop()


def fixed_section(rows, measured):
    quiescent = point_folder("rows", "quiescent", TYPICAL)
    leakage = point_folder("rows", "leakage", "fast_hot")
    lines = [
        ["Enabled supply current of the tap", "typical, clk at 50 MHz", fixed(figure("rows", "quiescent", "idd_ua", TYPICAL), 2), "uA",
         at_own_corner(rows, "quiescent.idd_ua"), source(quiescent)],
        ["Control's share of it", "the same", fixed(figure("rows", "quiescent", "ctrl_ua", TYPICAL), 2), "uA", "", source(quiescent)],
        ["Leakage into a deselected node, worst of two runs", "fast_hot", fixed(figure("rows", "leakage", "leak_na", "fast_hot"), 2), "nA",
         at_own_corner(rows, "leakage.leak_na"), source(leakage)],
    ]

    # DC error yield, one value a temperature
    folders, netlist = samples_of("dc_error")
    yields = [(where, value) for name, where, value in measured if name == "dc_error"]
    if len(yields) != 2:
        raise DatasheetError(f"the dc_error row has {len(yields)} values in the rows run, not one at each of two temperatures")
    for where, value in yields:
        match = re.fullmatch(r"(\w+) temp=(\S+), (.*)", where)
        if not match:
            raise DatasheetError(f"the dc_error row's value is at {where!r}, not at a corner and temperature")
        lines.append(["DC error yield within 8 mV at 0.1, 0.3 and 0.43 V", f"{match[1]}, {match[2]} C, {match[3]}",
                      fixed(value, 2), "", at_own_corner(rows, "dc_error.within_8mv"), netlist])
    errors = [abs(pick(read_values(folder / "post.log"), "error_mv", f"dc_error sample {folder.name}")) for folder in folders]
    lines.append(["Largest DC error of every sample", f"slow_cold, -40 and 125 C, {len(errors)} runs", fixed(max(errors), 2), "mV", "", netlist])

    # offset
    _, netlist = samples_of("offset")
    sigma = [(where, value) for name, where, value in measured if name == "offset_sigma"]
    if len(sigma) != 1:
        raise DatasheetError("the offset_sigma row has no single value in the rows run")
    lines.append(["Untrimmed offset sigma", sigma[0][0], fixed(sigma[0][1], 2), "mV", at_own_corner(rows, "offset.offset_mv"), netlist])
    return table(["Figure", "Corner and condition", "Value", "Unit", "Limit", "Source"], lines)


def boost_section(rows, plots):
    lines = []
    for corner in CORNERS:
        values = {name: figure("corners", "boost", name, corner) for name in ("k", "tail_ratio", "doubling_mv", "tail_ua", "boost_rest_na")}
        agree(f"rest tail current of boost_sweep and boost at {corner}", figure("extra", "boost_sweep", "tail_ua", corner), values["tail_ua"], 1e-3)
        lines.append([corner, fixed(values["k"], 3), fixed(values["tail_ratio"], 2), fixed(values["doubling_mv"], 1),
                      fixed(values["tail_ua"], 3), fixed(values["boost_rest_na"], 2)])
    header = ["Corner", "k", "Largest over rest tail", "Difference that doubles the tail (mV)", "Tail at rest (uA)", "Boost at rest (nA)"]
    k = {corner: figure("corners", "boost", "k", corner) for corner in CORNERS}
    doubling = {corner: figure("corners", "boost", "doubling_mv", corner) for corner in CORNERS}
    (k_low, k_low_corner), k_typical, (k_high, k_high_corner) = spread(k)
    (d_low, d_low_corner), d_typical, (d_high, d_high_corner) = spread(doubling)
    k_row = row_on(rows, "boost.k")
    ratio_rows = {row["name"]: row for row in rows if row.get("figure") == "boost.tail_ratio"}
    if set(ratio_rows) != {"boost_doubles", "boost_ceiling"}:
        raise DatasheetError(f"the rows on boost.tail_ratio are {', '.join(sorted(ratio_rows))}, not boost_doubles and boost_ceiling")
    ratio = {corner: figure("corners", "boost", "tail_ratio", corner) for corner in CORNERS}
    (r_low, r_low_corner), _, (r_high, r_high_corner) = spread(ratio)
    return f"""\
The boost bench simulates the input stage with the bias block on their schematics. It holds out1 at its closed-loop level of 0.26 V and sweeps the input difference by 300 mV each way around 0.3 V. k is the slope of the boost against the difference of the two side currents, between 0.1 I_B and 0.5 I_B above rest, taken on each side and averaged. The specification sets k between {k_row["min"]:g} and {k_row["max"]:g}, and the largest tail at {ratio_rows["boost_doubles"]["min"]:g} times its rest value or more. An own row, boost_ceiling, holds it at {ratio_rows["boost_ceiling"]["max"]:g} times at most, the rest current and the 3 I_B that the limiter allows. The largest tail runs from {r_low:.2f} ({r_low_corner}) to {r_high:.2f} ({r_high_corner}) times its rest value.

At typical k is {k_typical:.3f} and the tail doubles at {d_typical:.1f} mV of input difference. Over the corners k runs from {k_low:.3f} ({k_low_corner}) to {k_high:.3f} ({k_high_corner}), and the doubling difference from {d_low:.1f} mV ({d_low_corner}) to {d_high:.1f} mV ({d_high_corner}). The table below gives the figures at each corner, schematic.

{table(header, lines)}

{run_line("corners")}

The plot below gives the tail current against the input difference at the four corners. It is drawn from a copy of the boost bench that writes its sweep (benches/datasheet/boost_sweep.sp), whose rest current matches the boost bench's within 0.1 % at every corner, schematic.

![Tail current against input difference]({plots["boost"]})

{run_line("extra")}"""


def operating_section():
    lines = []
    for corner in CORNERS:
        for end, level in (("low", "0.10 V"), ("high", "0.43 V")):
            value = {name: figure("corners", "operating", f"{name}_{end}_{unit}", corner)
                     for name, unit in (("vsd1", "mv"), ("vsd2", "mv"), ("vgs3", "mv"), ("out1", "mv"), ("vsd_tail", "mv"), ("idd", "ua"))}
            agree(f"supply current of tail_op and operating at {corner}, {level}",
                  figure("extra", "tail_op", f"idd_{end}_ua", corner), value["idd"], 0.01)
            tail = figure("extra", "tail_op", f"tail_{end}_ua", corner)
            lines.append([corner, level, *(f"{value[name]:.0f} mV" for name in ("vsd1", "vsd2", "vgs3", "out1", "vsd_tail")),
                          f"{tail:.3f} uA", f"{value['idd']:.2f} uA"])
    header = ["Corner", "Input", "V_SD xm1", "V_SD xm2", "V_GS3", "out1", "V_SD tail", "Tail current", "Supply current"]
    voltage_source = bench_source("corners", "operating")
    tail_source = bench_source("extra", "tail_op")
    return f"""\
The operating bench holds the buffer in unity gain with 20 pF on out, at 0.1 V in and at 0.43 V in, the top of the input range at 1.08 V. The table below gives the pair's V_SD on each side (xm1 drives out1, xm2 the diode), V_GS3 of the mirror load, the out1 level, the tail's V_SD, the tail current and the supply current of the bias block and core. The voltages and the supply current come from the {voltage_source}. The tail current is read from device probes, which only the schematic keeps, so it comes from a copy of the bench on the two stages' {tail_source}s (benches/datasheet/tail_op.sp), whose supply current matches the operating bench's within 1 %.

{table(header, lines)}

{run_line("corners", "extra")}"""


def stability_section(plots_folder, plots):
    printed, lines = {}, []
    for load in LOADS:
        margin = figure("corners", "stability", "phase_margin_mid_deg", TYPICAL, load)
        unity = figure("corners", "stability", "gbw_mid_hz", TYPICAL, load)
        printed[load] = (margin, unity)
        lines.append([picofarads(load), f"{figure('corners', 'stability', 'a0_mid_db', TYPICAL, load):.1f} dB", f"{unity / 1e3:.0f} kHz",
                      f"{margin:.1f} deg", f"{figure('corners', 'stability', 'phase_margin_deg', TYPICAL, load):.1f} deg"])
    plots["bode"] = bode_plot(plots_folder, printed)
    header = ["Load", "Loop gain at DC", "Unity-gain frequency", "Phase margin", "Worst margin of the three input levels"]
    return f"""\
The stability bench breaks the unity-gain wire with a series source between out and inn, which gives the loop gain exactly because inn is a gate. It measures the loop with the pad load at 0.1 V, 0.3 V and VDD - 0.65 V in. The table below gives the loop at 0.3 V in at typical, {bench_source("corners", "stability", LOADS)}, and the worst phase margin of the three input levels. Section 5 gives the spread over the corners.

{table(header, lines)}

The plot below gives the loop gain and its phase at 0.3 V in at typical for each load. The dotted lines mark the unity-gain frequencies.

![Loop gain at typical, 5, 20 and 50 pF]({plots["bode"]})

{run_line("corners")}"""


def model_name(kind, load):
    return f"settle_{kind}_{load}_{'pct' if kind == 'error' else 'us'}"


def settling_section(steps, verdicts, plots_folder, plots):
    lines, transistors = [], {}
    for corner in CORNERS:
        for load in LOADS:
            values = {kind: figure("model", "model", model_name(kind, load), corner) for kind in ("transistors", "model", "error")}
            agree(f"settling of the transistors at {corner}, {load}F, printed by the model bench and measured by the settle bench's post",
                  values["transistors"], steps[corner, load]["settle_us"], 1e-4)
            if load == "20p":
                transistors[corner] = values["transistors"]
            lines.append([corner, picofarads(load), fixed(values["transistors"], 2), fixed(values["model"], 2), fixed(values["error"], 1)])
    worst, worst_value = largest(transistors)
    shown = [TYPICAL] + [worst] * (worst != TYPICAL)
    plots["settle"] = settle_plot(plots_folder, shown)
    agreement = [verdict for verdict in verdicts if verdict[0]["name"] == "model_agreement"]
    if len(agreement) != 1:
        raise DatasheetError("the model_agreement row has no single value at its corner")
    row, where, error, met = agreement[0]
    core = source(point_folder("model", "model", TYPICAL))
    header = ["Corner", "Load", "Transistors (us)", "Model (us)", "Model error (%)"]
    return f"""\
The model bench fits the behavioural model at each corner from block runs of the transistors, then steps the node from 0.1 to 0.4 V at 14 us through the mux, once on the transistors and once on the model. The transistor run is the settle bench's deck on the {core}. The table below gives the settling time to 1 mV after the step and the model's error against the transistors.

{table(header, lines)}

The model_agreement row holds the largest error of the three loads to {limit_text(row)}, which contains the 20 pF case and is stricter. The model is {error:.1f} % off at {where}, so the row is {"met" if met else "not met"}. The other corners are recorded here against an aim of {MODEL_AIM_PCT} %, and no row judges them.

{margin_text(config_entries("spec"))}

The plot below gives the step at 20 pF at typical{"" if worst == TYPICAL else f" and at {worst}, where the transistors settle slowest ({worst_value:.2f} us)"}, transistors and model together. The lower panels show the distance from the final value, with the 1 mV band shaded.

![Settling of the step, transistors and model]({plots["settle"]})

{run_line("model")}"""


def margin_text(rows):
    """A paragraph on the fitted model's own phase margin at 50 pF, which an own row judges."""
    row = row_on(rows, "model_fit.pm_model_50p_deg")
    margins = {corner: figure("model", "model", "pm_model_50p_deg", corner) for corner in CORNERS}
    (low, low_corner), typical, (high, high_corner) = spread(margins)
    return (f"The bench also closes the fitted model's own loop with 50 pF at the pad, in an .ac of the model alone. Its phase margin is "
            f"{typical:.1f} deg at typical and runs from {low:.1f} deg ({low_corner}) to {high:.1f} deg ({high_corner}). The row "
            f"{row['name']} holds it to {limit_text(row)} at every corner. Because the figure comes from the fitted card alone, a fault "
            f"in the circuit that this row catches shows that the model's parameters are taken from the circuit.")


def layout_area(block):
    """Width and height in um of a drawn block's top cell, from its GDS."""
    import gdstk
    path = ROOT / "build" / "gds" / f"{block}.gds"
    if not path.is_file():
        raise DatasheetError(f"{shown(path)} is missing: run 'make layout'")
    library = gdstk.read_gds(str(path))
    cells = [cell for cell in library.top_level() if cell.name == block]
    if len(cells) != 1:
        raise DatasheetError(f"{shown(path)} has no single top cell {block}")
    box = cells[0].bounding_box()
    if box is None:
        raise DatasheetError(f"the cell {block} of {shown(path)} is empty")
    scale = library.unit / 1e-6
    (left, bottom), (right, top) = box
    return (right - left) * scale, (top - bottom) * scale


BLOCK_ROLES = {
    "lyntap_mux": "four T-switch channels, guard and bus park",
    "lyntap_bias": "reference diode, vbp switch and pd_n",
    "lyntap_core": "both op-amp stages, difference generator and compensation",
    "lyntap_iso": "isolation resistor and secondary clamp in a ring of substrate ties",
}


def block_goal(block):
    """The area goal of a drawn block's own sign-off configuration, or None."""
    path = ROOT / "signoff" / f"{block}.toml"
    if not path.is_file():
        return None
    goals = [entry for entry in config_entries("goal", path)
             if entry.get("figure") == f"{block}.area_um2" and "max" in entry]
    return goals[0]["max"] if goals else None


def area_section():
    if not (DOC.parent / PICTURE).is_file():
        raise DatasheetError(f"doc/{PICTURE} is missing: run 'make layout-png'")
    tap = tomllib.loads((ROOT / CONFIG).read_text())
    drawn = [cell["name"] for cell in tap.get("cell", []) if cell.get("layout")]
    missing = [block for block in ANALOG_BLOCKS if block not in drawn]
    if missing:
        raise DatasheetError(f"{', '.join(missing)} not drawn: the area of the tap is not known")
    control = figure("ctrl", "ctrl_flow", "area_um2", TYPICAL)
    cells = figure("ctrl", "ctrl_flow", "cells", TYPICAL)
    lines, total = [], control
    for block in ANALOG_BLOCKS:
        width, height = layout_area(block)
        goal = block_goal(block)
        total += width * height
        lines.append([block, BLOCK_ROLES[block], f"{width:.2f} x {height:.2f}", f"{width * height:.0f}",
                      f"{goal:g}" if goal else "", "layout"])
    lines.append(["lyntap_ctrl", "control, placed and routed", "", f"{control:.0f}", "", "OpenROAD flow"])
    lines.append(["Tap", "sum of the blocks, without the wiring between them", "", f"{total:.0f}", "", "layout and flow"])
    width, height = layout_area("lyntap_mux8")
    control8 = figure("ctrl8", "ctrl_flow", "area_um2", TYPICAL)
    four_width, four_height = layout_area("lyntap_mux")
    total8 = total - control - four_width * four_height + width * height + control8
    goal = block_goal("lyntap_mux8")
    lines.append(["lyntap_mux8", "eight T-switch channels, guard and bus park", f"{width:.2f} x {height:.2f}", f"{width * height:.0f}",
                  f"{goal:g}" if goal else "", "layout"])
    lines.append(["lyntap_ctrl8", "eight-channel control, placed and routed", "", f"{control8:.0f}", "", "OpenROAD flow"])
    lines.append(["Eight-channel tap", "the same sum with lyntap_mux8 and lyntap_ctrl8", "", f"{total8:.0f}", "", "layout and flow"])
    return f"""\
Every analog block is drawn by a gdstk script of its own and signed off on its own configuration (drc, lvs and extraction). The table below gives each block's bounding box from the GDS that `make layout` writes, the area goal of its configuration, and the control's area from the kit's OpenROAD flow, counting every instance but fill and tap cells ({cells:.0f} cells, `{RUN["ctrl"].shown}`, and `{RUN["ctrl8"].shown}` for eight channels). Each tap's figure adds its blocks and leaves out the wiring between them, since the top level is not drawn.

{table(["Block", "Contents", "Size (um)", "Area (um2)", "Goal (um2)", "Source"], lines)}

The drawn blocks are shown below in the order of the signal: mux, bias, core and isolation resistor.

![Layout of the drawn blocks]({PICTURE})

The picture is made by `make layout-png` from the same GDS files."""


def model_section():
    cards, printed = {}, {}
    for corner in CORNERS:
        folder = point_folder("model", "model", corner)
        cards[corner] = model_card(folder / "model_20p" / "model.inc")
        printed[corner] = read_values(folder / "command.log")
        for name, value in cards[corner].items():
            agree(f"model parameter {name} at {corner}, card and log", value, pick(printed[corner], name, f"model bench at {corner}"), 1e-5)
    names = list(cards[TYPICAL])
    if any(list(cards[corner]) != names for corner in CORNERS):
        raise DatasheetError("the model cards of the corners name different parameters")
    parameters = table(["Parameter", *CORNERS], [[f"`{name}`", *(engineering(cards[corner][name]) for corner in CORNERS)] for name in names])
    others = [name for name in printed[TYPICAL] if name not in names and not name.startswith("settle_")]
    figures = table(["Figure", *CORNERS], [[f"`{name}`", *(figure_text(pick(printed[corner], name, f"model bench at {corner}")) for corner in CORNERS)]
                                           for name in others])
    return f"""\
The behavioural model (model/lyntap.va, compiled by OpenVAF) is fitted at each corner by the model bench. The table below gives the parameters of each fit as the model card passes them, in SI units with SPICE scale suffixes (132.1k is 132.1e3).

{parameters}

The table below gives the other figures that the bench prints, from the transistor runs and from the fit.

{figures}

{run_line("model")}"""


def model_card(path):
    """{name: value} of the one .model line of a card."""
    if not path.is_file():
        raise DatasheetError(f"{shown(path)} is missing")
    lines = [line for line in path.read_text().splitlines() if line.lower().startswith(".model")]
    if len(lines) != 1:
        raise DatasheetError(f"{path.name} holds {len(lines)} .model lines, not one")
    words = lines[0].split()[3:]
    card = {}
    for word in words:
        name, _, value = word.partition("=")
        if not re.fullmatch(r"[A-Za-z_]\w*", name) or not re.fullmatch(NUMBER, value):
            raise DatasheetError(f"{path.name}: unreadable parameter {word!r}")
        card[name.lower()] = float(value)
    if not card:
        raise DatasheetError(f"{path.name} gives no parameter")
    return card


def control_section(rows):
    values = read_values(point_folder("ctrl", "ctrl_bench", TYPICAL) / "command.log")
    bench = {name: pick(values, name, "ctrl_bench") for name in values}
    checks = [name[:-4] for name in bench if name.endswith("_rtl")]
    if not checks or any(f"{name}_gates" not in bench for name in checks):
        raise DatasheetError("ctrl_bench printed no pair of _rtl and _gates figures")
    bench_rows = [[f"`{name}`", f"{bench[name + '_rtl']:.0f}", f"{bench[name + '_gates']:.0f}"] for name in checks]
    totals = [[f"`{name}`", f"{pick(values, name, 'ctrl_bench'):.0f}", at_own_corner(rows, f"ctrl_bench.{name}")]
              for name in ("failures", "unknown_outputs")]
    flow_names = ("derate_pct", "setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_fast_ns", "route_violations")
    flow = [[f"`{name}`", f"{figure('ctrl', 'ctrl_flow', name, TYPICAL):g}", at_own_corner(rows, f"ctrl_flow.{name}")]
            for name in flow_names]
    timing = table(["Event", "Edge of clk", "Outputs"], [
        ["Select changes while a channel is closed", "first", "every channel opens"],
        ["", "second", "the new code is loaded, every channel stays open"],
        ["", "third", "the new channel closes"],
        ["pd asserted", "first", "pd_ana is set, the selected channel stays closed"],
        ["pd released", "first", "pd_ana is cleared, the selected channel stays closed"],
        ["rst_n low", "none, asynchronous", "every channel open, pd_ana and park set, code 0"],
        ["rst_n released, select 0", "first", "channel 0 closes, park is cleared"],
        ["rst_n released, another select", "first", "the code is loaded"],
        ["", "second", "the selected channel closes, park is cleared"],
    ])
    return f"""\
The control registers the select and pd on the rising edge of clk, with the channel count as the RTL's one parameter (a select of two bits for four channels and three for eight). A clock gate passes an edge to the registers only while the next state differs from the present one, so a static control draws the gate's own clock load only. The code loads only at an edge where the registered enable is already low, and the enable rises only once the code equals the select, so a change of channel never closes two switches at once. The bus is then open for two clock periods, and a node is routed from the third edge on, in power-down too. Power-down leaves the selected channel closed, and only reset opens every channel for longer than a break, with park holding the bus at vss until the first channel closes. The table below gives the outputs edge by edge. The buffer's wake-up time after pd_ana clears is given in section 5.

{timing}

The control testbench drives random sequences of select, power-down and reset into the RTL and into the gate netlist from Yosys, in Icarus, and compares every output after each edge with a cycle-level reference model. The table below gives its counts on each netlist.

{table(["Check", "RTL", "Gate netlist"], bench_rows)}

The two rows judge the totals of both netlists.

{table(["Figure", "Value", "Limit"], totals)}

The kit's OpenROAD flow places and routes the control and times it at the slow and fast corners of the kit's cell library, with an on-chip derate, for the 50 MHz clock. The table below gives its figures, with the slacks in ns.

{table(["Figure", "Value", "Limit"], flow)}

{run_line("ctrl")}"""


def pending_rows(kind="spec"):
    """{name: reason} of the rows of signoff/pending under lyntap:<kind>:."""
    path = ROOT / "signoff" / "pending"
    if not path.is_file():
        raise DatasheetError("signoff/pending is missing")
    found = {}
    for line in path.read_text().splitlines():
        match = re.match(rf"^lyntap:{kind}:([\w.+-]+)\s+(.*)$", line.strip())
        if match:
            found[match.group(1)] = match.group(2)
    return found


MODEL_AIM_PCT = 5
RAIL_CASES = ("leak_zero_na", "leak_vdd_na", "leak_vdd_low_na")


def model_use():
    """A paragraph on where the model settles within its aim of the transistors."""
    errors = {(corner, load): figure("model", "model", model_name("error", load), corner)
              for corner in CORNERS for load in LOADS}
    outside = [(where, value) for where, value in errors.items() if not value <= MODEL_AIM_PCT]
    if not outside:
        return (f"The behavioural model settles within {MODEL_AIM_PCT} % of the transistors at every corner and load "
                f"of section 9.")
    places = "; ".join(f"{corner} at {picofarads(load)} ({value:.1f} %)" for (corner, load), value in outside)
    (corner, load), value = max(outside, key=lambda item: item[1])
    return (f"The behavioural model aims to settle within {MODEL_AIM_PCT} % of the transistors. Section 9 shows it "
            f"outside that aim at {len(outside)} of {len(errors)} points: {places}. The largest error is "
            f"{value:.1f} % at {corner}, {picofarads(load)}. "
            f"A settling time taken from the model at those corners and loads is an estimate only.")


def faults_text():
    """A paragraph for each planted fault that signoff/pending lists as not caught."""
    return "".join(f"\n\nThe planted fault {name} is not caught, and stays in signoff/pending: "
                   f"{reason.removeprefix('listed miss: ')}."
                   for name, reason in pending_rows("faults").items())


def limits_section(verdicts):
    pending = pending_rows()
    leak = {corner: figure("corners", "bad_input", "leak_bad_na", corner) for corner in CORNERS}
    tail = {corner: figure("corners", "bad_input", "tail_ua", corner) for corner in CORNERS}
    pad = {corner: figure("corners", "bad_input", "pad_mv", corner) for corner in CORNERS}
    rails = [[corner, *(fixed(figure("corners", "bad_input", name, corner), 3) for name in RAIL_CASES)] for corner in CORNERS]
    leak_row = [verdict for verdict in verdicts if verdict[0]["name"] == "bad_input_leak"]
    if len(leak_row) != 1:
        raise DatasheetError("the bad_input_leak row has no single value at its corner")
    row, _, value, met = leak_row[0]
    status = "met" if met else "a listed miss, kept in signoff/pending" if row["name"] in pending else "missed"
    worst_leak = largest(leak)
    missed = {}
    for row_entry, where, number, is_met in verdicts:
        if not is_met:
            missed.setdefault(row_entry["name"], []).append((row_entry, where, number))
    lines = []
    for name, entries in missed.items():
        row_entry = entries[0][0]
        unit = f" {row_entry['unit']}" if row_entry.get("unit") else ""
        places = "; ".join(f"{number:.3g}{unit} at {where}" for _, where, number in entries)
        lines.append([f"`{name}`", row_entry.get("about", ""), places, limit_text(row_entry), "yes" if name in pending else "no"])
    summary = (f"The table below lists every value of a row of the specification that these runs do not meet, at the row's own corners.\n\n"
               + table(["Row", "Figure", "Value", "Limit", "Listed in signoff/pending"], lines)) if lines else \
        "Every row of the specification is met in these runs, at the rows' own corners."
    return f"""\
The input range is 0.1 V to VDD - 0.65 V, for a node behind at most 10 kOhm, with 5 to 50 pF parallel with 1 MOhm at the pad. The figures of this datasheet are simulated inside these conditions only, apart from the cases below.

The pad is protected by the host's primary clamp in its pad cell. Behind R_iso, lyntap_iso holds a secondary clamp for the pair's gate at inn: a dpantenna from out to vdd, and a second dpantenna with its p+ on vss and its well on out, each 1.26 by 27.78 um, the size of one of the kit's own secondary diodes. The kit's dantenna, which its own secondary protection uses on the vss side, stops ngspice transients when its reverse voltage passes 3 n V_T, a level that out crosses inside the input range, so the well diode takes its place (Design failures, section 27). The well-to-substrate junction of the lower diode is a second diode in the same direction, which the extraction does not give. R_iso (rppd, 2 um wide) is the series element: it carries about 0.7 mA for each volt between the pad and out. The kit's process specification (section Rppd) rates rppd at 1.2 mA for each um of width for 11 years at 105 C, 2.4 mA for R_iso. At bcs R_iso is 1.39 kOhm at 105 C, so 2.4 mA drops 3.34 V, and the upper clamp diode's ideal junction drops at least 0.79 V at that current (from the saturation currents of the kit's diode model, whose series resistance is fitted for reverse bias only). The pad may therefore stand at most vdd + 4.1 V continuously, 5.2 V at the lowest supply, and a pad held at 5 V by the host's primary clamp drives 2.25 mA, inside the rating. With the chip unpowered the pad may stand at about 4.1 V only, and above 105 C the rating does not apply as stated. The clamping itself is not simulated, because the diode models are for reverse bias only.

A selected node below the range is followed down as far as the output goes. At 0 V the pad sits at {max(pad.values()):.1f} mV or less, and the tail stays at {max(tail.values()):.3f} uA or less over the corners, because the loop stays closed and no boost flows (bad_input bench, schematic). The limiter that caps the boost is held by the boost_ceiling row of section 6, not by this case.

A deselected node may sit at either rail. The bad_input bench takes every deselected node in turn to 0 V and to vdd, with channel 0 selected at the top of the range (channel 1 for node 0), and once more to vdd with the selected node at the bottom, where the off PMOS sees the most drain voltage. The table below gives the largest current into a node in each case in nA, {bench_source("corners", "bad_input")}.

{table(["Corner", "Node at 0 V", "Node at vdd", "Node at vdd, selected at the bottom"], rails)}

The largest is {value:.2f} nA at fast_hot, against the limit of {row["max"]:g} {row["unit"]}, so the row bad_input_leak is {status}. The largest over the corners is at {worst_leak[0]}.

{run_line("corners")}

{model_use()}{faults_text()}

{summary}"""


def write(manifest):
    check_pins()
    rows = config_entries("spec")
    measured = []
    for name in ("model", "fit", "corners", "rows", "ctrl"):
        measured += [(row, where, value) for row, where, value, _ in read_csv_rows(RUN[name].folder / "spec" / "values.csv")]
    steps = step_figures()
    verdicts = judge(rows, measured + step_rows(rows, steps))

    plots_folder = OUT / "plots"
    if plots_folder.exists():
        shutil.rmtree(plots_folder)
    plots_folder.mkdir(parents=True)
    plots = {"boost": boost_plot(plots_folder)}

    head = manifest["commit"] + (" (with changes not yet committed)" if manifest["dirty"] else "")
    minutes = manifest["seconds"] / 60
    cores = manifest.get("cores", CORES)
    text = f"""\
# Lyntap analog test-bus tap

## 1. Description

Lyntap connects one of four internal nodes of a sensor-interface chip in IHP SG13G2 to an analog test pad, for production test and field diagnostics, and its eight-channel variant one of eight. A multiplexer of T-switches selects the node, and a micropower two-stage Miller op-amp in unity gain buffers it. A series rppd resistor isolates the buffer from the pad load of 20 pF parallel with 1 MOhm.

Each channel is a node-side switch and a bus-side switch in series, each a thick-oxide NMOS beside an lv PMOS, with a middle node that a tie holds at a guard while the channel is open. The guard is the buffer output while the tap runs and vss in power-down, so an open channel has almost no voltage across its bus-side switch, and a node at either rail cannot push its leakage into the selected node. The bus-side PMOS's well follows the higher of the bus and the middle node. In power-down the selected channel stays closed, so the bus follows its node, and reset opens every channel and parks the bus at vss.

The first stage of the op-amp carries dynamic biasing of its 1 uA tail. A current-difference generator adds k times the difference of the pair currents to the tail, so the tail grows only while the buffer slews, and the output stage's pull-up shares that boost on a rising step. A small clock-gated control registers the select and power-down pins. Every analog block is drawn and extracted (the mux, the bias block, the op-amp core, and the isolation resistor with its secondary ESD clamp), and the control is simulated as its gate netlist of the kit's standard cells.

This datasheet is generated by `python3 scripts/datasheet.py`, which runs every bench named below afresh and writes sections 5 to 14 and the plots. Each figure names its run and whether it comes from the extracted blocks, a schematic or the behavioural model. The runs were made on commit {head} and took {minutes:.1f} minutes on {cores} cores.

## 2. Pins

The table below lists the pins of the top cell lyntap in the order of its subcircuit.

{table(["Pin", "Type", "Function"], [list(row) for row in PIN_ROWS])}

## 3. Block diagram

The signal path runs from left to right. The unity-gain wire from out to inn is made in the top cell, outside the core.

{BLOCK_DIAGRAM}

## 4. Operating conditions

The tap is specified over the conditions below.

{table(["Condition", "Min", "Typical", "Max", "Unit"], [
        ["Supply, vdd", "1.08", "1.2", "1.32", "V"],
        ["Temperature", "-40", "27", "125", "C"],
        ["Level of the selected node", "0.1", "", "VDD - 0.65", "V"],
        ["Source impedance of a node", "", "", "10", "kOhm"],
        ["Pad load, parallel with 1 MOhm", "5", "20", "50", "pF"],
        ["Bias current drawn out of ibias", "", "1", "", "uA"],
        ["Clock frequency", "", "", "50", "MHz"],
    ])}

The figures of this datasheet are simulated at the four locked corners below.

{corners_section()}

## 5. Electrical characteristics

The extracted tap is every analog block as extracted from its layout (wiring capacitance), with the control as its gate netlist. A source that names some blocks as extracted had the others on their schematics, and schematic figures come from benches that instantiate the two stages on their own.

The tables of sections 5.1 and 5.2 give the least, typical and greatest value of each figure over the four corners, with the corner of each end. The input is driven through 10 kOhm, the pad carries its load parallel with 1 MOhm, and ibias carries 1 pF, the host's mirror drain and wire.

### 5.1 Step response

The model bench simulates the settle bench's deck on the transistors at each corner and load (section 9). The table below gives the step figures, measured on its tables by the settle bench's own measurement, to 1 mV after the step at 14 us.

{step_table(rows, steps)}

{run_line("model")}

### 5.2 Loop, wake-up and routing

The table below gives the figures of the loop, of the wake-up from power-down, of the pad in power-down, of the routing of each channel and its closed switch, and those of a selected node below the input range.

{signal_table(rows)}

{run_line("corners")}

### 5.3 Figures at set corners

The table below gives the figures that the specification sets at one corner, or over mismatch samples.

{fixed_section(rows, measured)}

{run_line("rows")}

### 5.4 Wake-up and power-down

{wakeup_section()}

{run_line("corners")}

## 6. Tail boost

{boost_section(rows, plots)}

## 7. Operating points

{operating_section()}

## 8. Stability

{stability_section(plots_folder, plots)}

## 9. Settling of the transistors and the model

{settling_section(steps, verdicts, plots_folder, plots)}

## 10. Area

{area_section()}

## 11. Model parameters

{model_section()}

## 12. Control timing

{control_section(rows)}

## 13. Eight channels

{eight_section()}

## 14. Limits of use

{limits_section(verdicts)}
"""
    PLOTS.mkdir(parents=True, exist_ok=True)
    for name in plots.values():
        shutil.copy(plots_folder / Path(name).name, PLOTS / Path(name).name)
    DOC.write_text(text)
    return plots, verdicts


# ============================================================================
# Main
# ============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the benches of the Lyntap datasheet and write doc/datasheet.md and its plots.")
    parser.add_argument("--replot", action="store_true",
                        help="write the datasheet from the runs already in build/datasheet, without simulating")
    parser.add_argument("--cores", type=int, default=CORES,
                        help="cores that the runs may hold at once (default %(default)s)")
    args = parser.parse_args(argv)
    try:
        if args.replot:
            manifest = load_manifest()
            print("datasheet: RE-PLOT ONLY, from the runs already in build/datasheet; nothing is simulated", file=sys.stderr)
        else:
            manifest = simulate(args.cores)
        check_runs(manifest)
        plots, verdicts = write(manifest)
    except (DatasheetError, MeasureError) as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        return 1
    for row, where, value, met in verdicts:
        if not met:
            print(f"datasheet: row {row['name']} not met: {value:.4g} at {where} ({limit_text(row)})")
    print(f"datasheet: wrote {shown(DOC)} and {len(plots)} plots in {shown(PLOTS)}"
          f" from runs of {manifest['seconds'] / 60:.1f} minutes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
