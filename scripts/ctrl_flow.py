#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# ctrl_flow.py  control logic to GDS, timed at two corners
# ----------------------------------------------------------------------------

import argparse
import math
import os
import re
import shutil
import signal
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SDC = ROOT / "flow" / "constraint.sdc"
KIT_LIB = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
PLATFORM = "ihp-sg13g2"
VARIANT = "base"

# channel count: flow settings and the design's nickname in the flow
DESIGNS = {
    4: (ROOT / "flow" / "config.mk",  "lyntap_ctrl"),
    8: (ROOT / "flow" / "config8.mk", "lyntap_ctrl8"),
}

DERATE_PCT = 5
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

# Each step of the flow and the timing runs has its own time-out, so a hang
# is reported by name well inside the bench's own limit of 20 minutes.
STEPS = [
    ("synth",     2),
    ("floorplan", 2),
    ("place",     2),
    ("cts",       3),
    ("route",     4),
    ("finish",    3),
]
TIMING_MINUTES = 1
THREADS = 2

# Master types that are no logic (fill and tap cells)
PHYSICAL_ONLY = ("CORE_SPACER", "CORE_WELLTAP", "ENDCAP")

NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


# ============================================================================
# Report parsers
# ============================================================================

SECTION = re.compile(r"^(max|min)_delay/(setup|hold) group (\S+)$")
ENDPOINT = re.compile(rf"^(\S+)(?: \(\S+\))?\s+({NUMBER})\s+({NUMBER})\s+({NUMBER}) \((MET|VIOLATED)\)$")
TABLE_HEAD = re.compile(r"^(Required\s+Actual|Endpoint\s+Delay\s+Delay\s+Slack|-+)$")
WORST = re.compile(r"^worst slack (max|min) (\S+)$")
DESIGN_LINE = re.compile(r"^design (cells|area_um2) (\S+)$")


def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what} is '{text}', not a number")
    if not math.isfinite(value):
        raise FlowError(f"{what} is '{text}', not a finite number")
    return value


def parse_timing_report(text):
    """Worst setup and hold slack (ns) and the design's size from one corner's report.

    The endpoint tables and OpenSTA's own worst slack must agree, so a table
    cut short does not pass as a better slack.
    """
    rows = {"max": [], "min": []}
    worst = {}
    design = {}
    kind = None

    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        section = SECTION.match(line)
        if section:
            kind = section.group(1)
            continue
        found = WORST.match(line)
        if found:
            if found.group(1) in worst:
                raise FlowError(f"line {number}: a second worst {found.group(1)} slack")
            worst[found.group(1)] = _number(found.group(2), f"line {number}: worst {found.group(1)} slack")
            kind = None
            continue
        found = DESIGN_LINE.match(line)
        if found:
            design[found.group(1)] = _number(found.group(2), f"line {number}: design {found.group(1)}")
            kind = None
            continue
        if kind and TABLE_HEAD.match(line):
            continue
        found = ENDPOINT.match(line)
        if kind and found:
            rows[kind].append((_number(found.group(4), f"line {number}: slack"), found.group(1)))
            continue
        raise FlowError(f"line {number} cannot be read: {line[:80]}")

    slacks = {}
    for kind, check in (("max", "setup"), ("min", "hold")):
        if not rows[kind]:
            raise FlowError(f"no {check} endpoints in the report")
        if kind not in worst:
            raise FlowError(f"no worst {kind} slack in the report")
        table = min(rows[kind])[0]
        if abs(table - worst[kind]) > 1e-3:
            raise FlowError(f"worst {check} slack {worst[kind]} disagrees with the endpoint table's {table}")
        slacks[check] = table

    for key in ("cells", "area_um2"):
        if key not in design:
            raise FlowError(f"no design {key} in the report")
    if design["cells"] < 1 or design["cells"] != int(design["cells"]):
        raise FlowError(f"design cells {design['cells']} is not a positive count")
    if design["area_um2"] <= 0:
        raise FlowError(f"design area {design['area_um2']} um2 is not positive")

    return {
        "setup": slacks["setup"],
        "hold": slacks["hold"],
        "cells": int(design["cells"]),
        "area_um2": design["area_um2"],
    }


VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$")
ROUTED = "[INFO DRT-0198] Complete detail routing."


def parse_route_log(log, drc_report):
    """Violations left by the detailed router: its last count, checked against its DRC report."""
    counts = [int(found.group(1)) for found in
              (VIOLATIONS.match(line.strip()) for line in log.splitlines()) if found]
    if not counts:
        raise FlowError("the detailed router's log gives no count of violations")
    if ROUTED not in log:
        raise FlowError("the detailed router's log does not reach the end of routing")

    listed = sum(1 for line in drc_report.splitlines() if line.strip().startswith("violation type:"))
    if listed != counts[-1]:
        raise FlowError(f"the router's log ends with {counts[-1]} violations "
                        f"but its DRC report lists {listed}")
    return counts[-1]


# ============================================================================
# Runs
# ============================================================================

running = None


def stop_running(signum, frame):
    if running is not None and running.poll() is None:
        end_group(running)
    raise FlowError(f"stopped by signal {signum} before the flow was done")


def run(command, workdir, env, log, minutes, what):
    """Run one command in its own process group, ended if it outlasts its time-out."""
    global running
    with open(log, "w") as out:
        running = subprocess.Popen(command, cwd=workdir, env=env, stdout=out,
                                   stderr=subprocess.STDOUT, start_new_session=True)
        try:
            code = running.wait(timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            end_group(running)
            raise FlowError(f"{what} passed its time-out of {minutes} minutes (log {log})")
        finally:
            running = None
    if code != 0:
        tail = "\n".join(Path(log).read_text(errors="replace").splitlines()[-15:])
        raise FlowError(f"{what} failed with exit code {code} (log {log}):\n{tail}")


def end_group(process):
    for stop in (signal.SIGTERM, signal.SIGKILL):
        try:
            os.killpg(process.pid, stop)
        except ProcessLookupError:
            break
        try:
            process.wait(timeout=30)
            break
        except subprocess.TimeoutExpired:
            continue


def read_report(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {what} {path}: {error.strerror}")


def required_dir(name):
    value = os.environ.get(name)
    if not value:
        raise FlowError(f"{name} is not set")
    path = Path(value)
    if not path.is_dir():
        raise FlowError(f"{name} is {value}, which is no folder")
    return path.resolve()


# flow

def run_flow(run_dir, flow_home, config):
    work = run_dir / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir()

    env = dict(os.environ, TMPDIR="/tmp")
    for target, minutes in STEPS:
        command = ["make", "-f", str(flow_home / "Makefile"),
                   f"DESIGN_CONFIG={config}", f"WORK_HOME={work}", target]
        run(command, run_dir, env, run_dir / f"flow_{target}.log", minutes, f"flow step {target}")
    return work


# timing

TIMING_TCL = """\
read_db {odb}
read_liberty {liberty}
read_spef {spef}

# constraints on the built tree
set ::clock_tree_built 1
source {sdc}
read_spef {spef}

# on-chip variation
set_timing_derate -early -cell_delay {early}
set_timing_derate -late  -cell_delay {late}
set_timing_derate -early -net_delay  {early}
set_timing_derate -late  -net_delay  {late}

# slack
report_checks -path_delay max -format end -group_path_count 1000 -endpoint_path_count 1 -digits 4 > {report}
report_checks -path_delay min -format end -group_path_count 1000 -endpoint_path_count 1 -digits 4 >> {report}
report_worst_slack -max -digits 4 >> {report}
report_worst_slack -min -digits 4 >> {report}
report_checks -path_delay max -digits 4 > {paths}
report_checks -path_delay min -digits 4 >> {paths}

# cells without fill and taps
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set cells 0
set area 0.0
foreach inst [$block getInsts] {{
    set master [$inst getMaster]
    if {{[$master getType] in {{{physical}}}}} continue
    incr cells
    set area [expr {{$area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}}]
}}
set out [open {report} a]
puts $out "design cells $cells"
puts $out [format "design area_um2 %.4f" $area]
close $out
"""


def time_corner(run_dir, results, corner, liberty):
    report = run_dir / f"timing_{corner}.rpt"
    paths = run_dir / f"timing_{corner}_paths.rpt"
    script = run_dir / f"timing_{corner}.tcl"
    for stale in (report, paths):
        stale.unlink(missing_ok=True)

    script.write_text(TIMING_TCL.format(
        odb=results / "6_final.odb", spef=results / "6_final.spef", liberty=liberty,
        sdc=SDC, report=report, paths=paths, physical=" ".join(PHYSICAL_ONLY),
        early=f"{1 - DERATE_PCT / 100:.4f}", late=f"{1 + DERATE_PCT / 100:.4f}"))
    command = ["openroad", "-no_init", "-no_splash", "-exit", "-threads", str(THREADS), str(script)]
    run(command, run_dir, dict(os.environ), run_dir / f"timing_{corner}.log",
        TIMING_MINUTES, f"timing at the {corner} corner")

    try:
        return parse_timing_report(read_report(report, f"the {corner} timing report"))
    except FlowError as error:
        raise FlowError(f"{report}: {error}")


# ============================================================================
# Main
# ============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Run the kit's OpenROAD flow on the control in $SIGNOFF_DIR and time it.")
    parser.add_argument("--channels", type=int, choices=sorted(DESIGNS), default=4,
                        help="channel count of the control (default 4)")
    config, design = DESIGNS[parser.parse_args(argv).channels]

    signal.signal(signal.SIGTERM, stop_running)
    try:
        run_dir = required_dir("SIGNOFF_DIR")
        flow_home = required_dir("FLOW_HOME")
        kit = required_dir("PDK_ROOT") / KIT_LIB
        for corner, name in CORNERS.items():
            if not (kit / name).is_file():
                raise FlowError(f"the kit's {corner} Liberty {kit / name} is missing")

        work = run_flow(run_dir, flow_home, config)
        results = work / "results" / PLATFORM / design / VARIANT
        logs = work / "logs" / PLATFORM / design / VARIANT
        reports = work / "reports" / PLATFORM / design / VARIANT
        for name in ("6_final.odb", "6_final.spef"):
            if not (results / name).is_file():
                raise FlowError(f"the flow left no {results / name}")

        try:
            violations = parse_route_log(read_report(logs / "5_2_route.log", "the router's log"),
                                         read_report(reports / "5_route_drc.rpt", "the router's DRC report"))
        except FlowError as error:
            raise FlowError(f"detailed routing: {error}")

        timing = {corner: time_corner(run_dir, results, corner, kit / name)
                  for corner, name in CORNERS.items()}
    except FlowError as error:
        print(f"ctrl_flow: {error}", file=sys.stderr)
        return 1

    slow = timing["slow"]
    print(f"derate_pct = {DERATE_PCT}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {timing[corner]['setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {timing[corner]['hold']:.4f}")
    print(f"route_violations = {violations}")
    print(f"area_um2 = {slow['area_um2']:.1f}")
    print(f"cells = {slow['cells']}")
    print("ctrl_flow: cells and area_um2 count every instance but fill and tap cells", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
