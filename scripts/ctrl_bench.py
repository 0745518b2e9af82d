#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# ctrl_bench.py  control testbench on the RTL and the gate netlist
# ----------------------------------------------------------------------------

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "lyntap_ctrl.sv"
SYNTH_SCRIPTS = {4: ROOT / "scripts" / "ctrl_synth.ys",
                 8: ROOT / "scripts" / "ctrl_synth8.ys"}
GATE_MODULES = {4: "lyntap_ctrl", 8: "lyntap_ctrl8"}
TESTBENCH = [ROOT / "benches" / "ctrl" / "lyntap_ctrl_tb.sv",
             ROOT / "benches" / "ctrl" / "lyntap_ctrl_model.sv"]
KIT_VERILOG = "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
TOP = "lyntap_ctrl_tb"
TOOLS = ("yosys", "iverilog", "vvp")

SEEDS  = (1, 2)
CYCLES = 20000

CHECKERS = ("model_mismatch", "one_hot", "break_before_make", "break_length",
            "power_down_order", "wake_up_order", "park_state", "reset_state")
COVERAGE = ("channel_changes", "changes_powered_down", "channels_closed", "power_downs",
            "wake_ups", "park_releases", "resets")
SUMMARY_KEYS = (("seed", "channels", "cycles", "fast_cycles") + CHECKERS
                + ("failures", "unknown_outputs") + COVERAGE)
SUMMARY_BEGIN = "ctrl_bench summary begin"
SUMMARY_END = "ctrl_bench summary end"
SUMMARY_LINE = re.compile(r"^(\w+)\s*=\s*(\d+)$")
FAIL_LINES_SHOWN = 5


class BenchError(Exception):
    pass


# run folder and tools

def run_folder():
    name = os.environ.get("SIGNOFF_DIR")
    if not name:
        raise BenchError("SIGNOFF_DIR is not set, so there is no run folder to work in")
    folder = Path(name)
    if not folder.is_dir():
        raise BenchError(f"the run folder {folder} does not exist")
    return folder.resolve()


def check_tools():
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise BenchError(f"{', '.join(missing)} not found on PATH")


def kit_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set, so the kit's cell models cannot be found")
    folder = Path(root) / KIT_VERILOG
    cells = folder / "sg13g2_stdcell.v"
    primitives = folder / "sg13g2_udp.v"
    for path in (cells, primitives):
        if not path.is_file():
            raise BenchError(f"the kit's cell model {path} is missing")
    return cells, primitives


def run_tool(command, cwd, log, what, env=None):
    result = subprocess.run(command, cwd=cwd, env=env, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-10:])
        raise BenchError(f"{what} failed with exit code {result.returncode} (log {log}):\n{tail}")
    return result.stdout


# cell models

def strip_specify(text):
    """Drop the specify blocks, which Icarus rejects, and drive their delayed nets.

    The kit's models read every input through a net that only a $setuphold
    drives. Without the specify block that net would float, so each one is
    tied to its own input, as the zero limits of the checks would leave it.
    """
    stripped = re.sub(r"\bspecify\b.*?\bendspecify\b", "", text, flags=re.S)
    if re.search(r"\b(end)?specify\b", stripped):
        raise BenchError("a specify block of the kit's cell models was left unmatched")

    modules = re.split(r"(?<=\bendmodule\b)", stripped)
    if len(modules) < 2:
        raise BenchError("no module found in the kit's cell models")
    for index, module in enumerate(modules):
        names = sorted(set(re.findall(r"\bdelayed_(\w+)", module)))
        if names:
            ties = "".join(f"\tassign delayed_{name} = {name};\n" for name in names)
            modules[index] = module.replace("endmodule", ties + "endmodule")
    return "".join(modules)


def write_models(folder):
    cells, primitives = kit_models()
    models = folder / "sg13g2_stdcell_nospecify.v"
    models.write_text(strip_specify(cells.read_text()))
    return [models, primitives]


# synthesis

def synthesise(folder, channels):
    """Run the project's Yosys script on a copy of the RTL in the run folder.

    The scripts read rtl/ and scripts/ and write build/ctrl/ relative to
    where Yosys starts, so starting it in a folder of the run keeps every
    file there.
    """
    work = folder / "synth"
    if work.exists():
        shutil.rmtree(work)
    (work / "rtl").mkdir(parents=True)
    (work / "scripts").mkdir()
    shutil.copy(RTL, work / "rtl" / RTL.name)
    for script in SYNTH_SCRIPTS.values():
        shutil.copy(script, work / "scripts" / script.name)

    env = dict(os.environ, TMPDIR="/tmp")
    script = Path("scripts") / SYNTH_SCRIPTS[channels].name
    run_tool(["yosys", "-s", str(script)], work, folder / "synth.log",
             "Yosys synthesis", env)
    module = GATE_MODULES[channels]
    netlist = work / "build" / "ctrl" / f"{module}.v"
    json_netlist = work / "build" / "ctrl" / f"{module}.json"
    for path in (netlist, json_netlist):
        if not path.is_file():
            raise BenchError(f"Yosys left no gate netlist at {path}")
    return work / "rtl" / RTL.name, netlist, json_netlist


# flip-flops

LIBERTY_CELL = re.compile(r'^\s*cell\s*\(\s*"?(\w+)"?\s*\)\s*\{', re.M)
LIBERTY_FF = re.compile(r"^\s*ff\s*\(", re.M)


def flip_flop_cells(liberty):
    """Names of the Liberty cells that hold an ff group (latches are not counted)."""
    starts = list(LIBERTY_CELL.finditer(liberty))
    if not starts:
        raise BenchError("the Liberty holds no cell")
    ends = [match.start() for match in starts[1:]] + [len(liberty)]
    names = {match.group(1) for match, end in zip(starts, ends)
             if LIBERTY_FF.search(liberty, match.end(), end)}
    if not names:
        raise BenchError("the Liberty holds no flip-flop cell")
    return names


def count_flip_flops(json_text, cells):
    """Flip-flop instances in the top module of a Yosys JSON gate netlist."""
    try:
        modules = json.loads(json_text)["modules"]
        tops = [module for module in modules.values()
                if str(module.get("attributes", {}).get("top", "0")).strip("0")]
        if len(tops) != 1:
            raise BenchError(f"the gate netlist has {len(tops)} top modules, not one")
        kinds = [cell["type"] for cell in tops[0]["cells"].values()]
    except (json.JSONDecodeError, KeyError, TypeError, AttributeError) as error:
        raise BenchError(f"the gate netlist cannot be read as Yosys JSON: {error!r}")
    count = sum(kind in cells for kind in kinds)
    if count == 0:
        raise BenchError("the gate netlist holds no flip-flop")
    return count


def read_text(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise BenchError(f"cannot read {what} {path}: {error.strerror}")


# simulation

def compile_bench(folder, name, design, models, channels, gate_module=None):
    sources = [str(path) for path in TESTBENCH + [design] + models]
    program = folder / f"{name}.vvp"
    options = ["-P", f"{TOP}.CHANNELS={channels}"]
    if gate_module:
        options += [f"-DGATE_NETLIST={gate_module}"]
    run_tool(["iverilog", "-g2012", "-s", TOP, "-o", str(program)] + options + sources,
             folder, folder / f"{name}_compile.log", f"Icarus compile of the {name} bench")
    return program


def simulate(folder, name, program, seed, cycles, channels):
    log = folder / f"{name}_seed{seed}.log"
    command = ["vvp", "-n", str(program), f"+seed={seed}", f"+cycles={cycles}",
               f"+fast_cycles={cycles // 2}"]
    text = run_tool(command, folder, log, f"Icarus run of the {name} bench, seed {seed}")
    summary = parse_summary(text, log)
    check_run(summary, seed, cycles, channels, log)
    return summary, [line for line in text.splitlines() if line.startswith("FAIL ")]


# summary

def parse_summary(text, source):
    """Read the one summary block that the testbench prints at the end of a run."""
    lines = [line.strip() for line in text.splitlines()]
    if lines.count(SUMMARY_BEGIN) != 1 or lines.count(SUMMARY_END) != 1:
        raise BenchError(f"{source}: no single testbench summary (the run ended early or printed two)")
    begin = lines.index(SUMMARY_BEGIN)
    end = lines.index(SUMMARY_END)
    if end < begin:
        raise BenchError(f"{source}: the testbench summary ends before it begins")

    summary = {}
    for line in lines[begin + 1:end]:
        match = SUMMARY_LINE.match(line)
        if not match:
            raise BenchError(f"{source}: unreadable summary line '{line}'")
        key, value = match.groups()
        if key in summary:
            raise BenchError(f"{source}: '{key}' appears twice in the summary")
        summary[key] = int(value)

    missing = [key for key in SUMMARY_KEYS if key not in summary]
    unknown = [key for key in summary if key not in SUMMARY_KEYS]
    if missing:
        raise BenchError(f"{source}: the summary lacks {', '.join(missing)}")
    if unknown:
        raise BenchError(f"{source}: the summary holds unknown figures {', '.join(unknown)}")

    total = sum(summary[key] for key in CHECKERS)
    if summary["failures"] != total:
        raise BenchError(f"{source}: the summary gives failures = {summary['failures']}, "
                         f"but its checkers add up to {total}")
    return summary


def check_run(summary, seed, cycles, channels, source):
    if summary["seed"] != seed:
        raise BenchError(f"{source}: the run used seed {summary['seed']}, not {seed}")
    if summary["channels"] != channels:
        raise BenchError(f"{source}: the run was built for {summary['channels']} channels, "
                         f"not {channels}")
    if summary["cycles"] != cycles or summary["fast_cycles"] != cycles // 2:
        raise BenchError(f"{source}: the run checked {summary['cycles']} cycles "
                         f"({summary['fast_cycles']} at clock speed), not {cycles} "
                         f"({cycles // 2})")
    idle = [key for key in COVERAGE if summary[key] == 0]
    if idle:
        raise BenchError(f"{source}: the random sequence gave no {', '.join(idle)}, "
                         "so some checkers never ran")
    if summary["channels_closed"] != channels:
        raise BenchError(f"{source}: only {summary['channels_closed']} of {channels} "
                         "channels were ever closed")


def totals(runs):
    """Add up the summaries of each netlist and of both, as figure lines."""
    figures = {"failures": 0, "unknown_outputs": 0}
    parts = {}
    for name, summaries in runs.items():
        for key in ("failures", "unknown_outputs", "cycles") + CHECKERS:
            parts[f"{key}_{name}"] = sum(summary[key] for summary in summaries)
        figures["failures"] += parts[f"failures_{name}"]
        figures["unknown_outputs"] += parts[f"unknown_outputs_{name}"]
    figures.update(parts)
    return figures


# main

def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Run the control testbench on the RTL and the gate netlist in $SIGNOFF_DIR.")
    parser.add_argument("--channels", type=int, choices=sorted(SYNTH_SCRIPTS), default=4,
                        help="channel count of the control (default 4)")
    parser.add_argument("--cycles", type=int, default=CYCLES,
                        help=f"cycles checked in each run (default {CYCLES})")
    arguments = parser.parse_args(argv)
    if arguments.cycles < 2:
        parser.error("--cycles must be 2 or more")
    channels = arguments.channels

    try:
        folder = run_folder()
        check_tools()
        models = write_models(folder)
        rtl, netlist, json_netlist = synthesise(folder, channels)
        liberty = json_netlist.parent / "stdcell_typ.lib"
        flip_flops = count_flip_flops(read_text(json_netlist, "the gate netlist"),
                                      flip_flop_cells(read_text(liberty, "the Liberty")))

        runs = {}
        failures_seen = []
        for name, design, module in (("rtl", rtl, None),
                                     ("gates", netlist, GATE_MODULES[channels])):
            program = compile_bench(folder, name, design, models, channels, module)
            runs[name] = []
            for seed in SEEDS:
                summary, fail_lines = simulate(folder, name, program, seed,
                                               arguments.cycles, channels)
                runs[name].append(summary)
                failures_seen += [f"{name} seed {seed}: {line}"
                                  for line in fail_lines[:FAIL_LINES_SHOWN]]
    except BenchError as error:
        print(f"ctrl_bench: {error}", file=sys.stderr)
        return 1

    for line in failures_seen:
        print(line, file=sys.stderr)
    for key, value in totals(runs).items():
        print(f"{key} = {value}")
    print(f"flip_flops = {flip_flops}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
