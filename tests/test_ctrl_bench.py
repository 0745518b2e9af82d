# ----------------------------------------------------------------------------
# test_ctrl_bench.py  control testbench runner and its summary reader
# ----------------------------------------------------------------------------

import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "ctrl_bench.py"
CASES = ROOT / "tests" / "cases" / "ctrl_bench"
FAULT = ROOT / "tests" / "faults" / "no_break_cycle.patch"
SHORT_CYCLES = 2000

spec = importlib.util.spec_from_file_location("ctrl_bench", SCRIPT)
ctrl_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ctrl_bench)


def read_case(name):
    return ctrl_bench.parse_summary((CASES / name).read_text(), name)


def figures(stdout):
    values = {}
    for line in stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\d+)", line)
        assert match, line
        values[match.group(1)] = int(match.group(2))
    return values


def run_on_copy(tmp_path, channels, patch=None):
    project = tmp_path / "project"
    for part in ("rtl", "scripts", "benches/ctrl"):
        shutil.copytree(ROOT / part, project / part)
    if patch:
        subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=project,
                       check=True, capture_output=True)
    run = tmp_path / "run"
    run.mkdir()
    env = dict(os.environ, SIGNOFF_DIR=str(run))
    return subprocess.run(
        [sys.executable, "scripts/ctrl_bench.py", "--channels", str(channels),
         "--cycles", str(SHORT_CYCLES)],
        cwd=project, env=env, capture_output=True, text=True)


# known summaries

def test_known_summary_is_read():
    summary = read_case("known_rtl.log")
    assert summary["seed"] == 1
    assert summary["channels"] == 4
    assert summary["cycles"] == 300
    assert summary["model_mismatch"] == 3
    assert summary["break_before_make"] == 3
    assert summary["break_length"] == 1
    assert summary["power_down_order"] == 1
    assert summary["park_state"] == 2
    assert summary["failures"] == 10
    assert summary["unknown_outputs"] == 2
    assert summary["park_releases"] == 5


def test_totals_add_each_netlist_and_both():
    rtl = read_case("known_rtl.log")
    gates = read_case("known_gates.log")
    result = ctrl_bench.totals({"rtl": [rtl], "gates": [gates]})
    assert result["failures"] == 14
    assert result["unknown_outputs"] == 7
    assert result["failures_rtl"] == 10
    assert result["failures_gates"] == 4
    assert result["park_state_rtl"] == 2
    assert result["park_state_gates"] == 0
    assert result["unknown_outputs_rtl"] == 2
    assert result["unknown_outputs_gates"] == 5
    assert result["wake_up_order_gates"] == 2
    assert result["reset_state_rtl"] == 0
    assert list(result)[:2] == ["failures", "unknown_outputs"]


def test_totals_add_the_seeds_of_a_netlist():
    rtl = read_case("known_rtl.log")
    gates = read_case("known_gates.log")
    result = ctrl_bench.totals({"rtl": [gates, rtl]})
    assert result["failures_rtl"] == 14
    assert result["cycles_rtl"] == 600
    assert result["unknown_outputs"] == 7


def test_run_with_other_cycles_is_rejected():
    summary = read_case("known_rtl.log")
    ctrl_bench.check_run(summary, 1, 300, 4, "known_rtl.log")
    with pytest.raises(ctrl_bench.BenchError, match="checked 300 cycles"):
        ctrl_bench.check_run(summary, 1, 400, 4, "known_rtl.log")
    with pytest.raises(ctrl_bench.BenchError, match="seed 1, not 2"):
        ctrl_bench.check_run(summary, 2, 300, 4, "known_rtl.log")


def test_run_of_the_other_count_is_rejected():
    four = read_case("known_rtl.log")
    eight = read_case("known_rtl8.log")
    ctrl_bench.check_run(eight, 3, 300, 8, "known_rtl8.log")
    with pytest.raises(ctrl_bench.BenchError, match="built for 4 channels, not 8"):
        ctrl_bench.check_run(four, 1, 300, 8, "known_rtl.log")
    with pytest.raises(ctrl_bench.BenchError, match="built for 8 channels, not 4"):
        ctrl_bench.check_run(eight, 3, 300, 4, "known_rtl8.log")


def test_run_without_channel_change_is_rejected():
    summary = read_case("no_channel_change.log")
    with pytest.raises(ctrl_bench.BenchError, match="no channel_changes"):
        ctrl_bench.check_run(summary, 1, 300, 4, "no_channel_change.log")


def test_run_that_misses_a_channel_is_rejected():
    summary = read_case("few_channels.log")
    with pytest.raises(ctrl_bench.BenchError, match="only 7 of 8 channels"):
        ctrl_bench.check_run(summary, 3, 300, 8, "few_channels.log")


# garbled and missing summaries

@pytest.mark.parametrize("case, message", [
    ("garbled_value.log", "unreadable summary line 'one_hot"),
    ("garbled_sum.log", "checkers add up to 10"),
    ("garbled_duplicate.log", "'power_down_order' appears twice"),
    ("garbled_missing_figure.log", "lacks wake_up_order"),
    ("garbled_unknown_figure.log", "unknown figures resets_late"),
    ("garbled_truncated.log", "no single testbench summary"),
    ("missing.log", "no single testbench summary"),
])
def test_bad_summary_fails(case, message):
    with pytest.raises(ctrl_bench.BenchError, match=re.escape(message)):
        read_case(case)


# cell models

def test_specify_blocks_are_stripped_and_delayed_nets_driven(tmp_path):
    text = ctrl_bench.strip_specify((CASES / "cell_model.v").read_text())
    assert "specify" not in text
    inverter, gate = text.split("endmodule")[:2]
    assert "assign" not in inverter
    assert "\tassign delayed_D = D;\n" in gate
    assert "\tassign delayed_EN = EN;\n" in gate

    (tmp_path / "models.v").write_text(text)
    result = subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "models.vvp"),
                             str(tmp_path / "models.v")], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


def test_unmatched_specify_fails():
    with pytest.raises(ctrl_bench.BenchError, match="left unmatched"):
        ctrl_bench.strip_specify((CASES / "cell_model_unmatched.v").read_text())


# flip-flops

def test_flip_flops_are_counted_from_liberty():
    cells = ctrl_bench.flip_flop_cells((CASES / "cells.lib").read_text())
    assert cells == {"dff_reset", "dff_scan"}
    netlist = (CASES / "gates.json").read_text()
    assert ctrl_bench.count_flip_flops(netlist, cells) == 3


@pytest.mark.parametrize("text, message", [
    ("library (x) { }", "holds no cell"),
    ('library (x) {\n  cell (inv) {\n    area : 1;\n  }\n}', "holds no flip-flop cell"),
])
def test_liberty_without_flip_flops_fails(text, message):
    with pytest.raises(ctrl_bench.BenchError, match=message):
        ctrl_bench.flip_flop_cells(text)


@pytest.mark.parametrize("text, message", [
    ('{"modules": {"top": {"attributes": {"top": "1"}, "cells": {', "cannot be read"),
    ('{"modules": {"top": {"cells": {}}}}', "0 top modules"),
    ('{"modules": {"top": {"attributes": {"top": "1"}, "cells": {"x1": {"type": "inv"}}}}}',
     "holds no flip-flop"),
])
def test_bad_gate_netlist_fails(text, message):
    with pytest.raises(ctrl_bench.BenchError, match=message):
        ctrl_bench.count_flip_flops(text, {"dff_reset"})


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(ctrl_bench.BenchError, match="cannot read the Liberty"):
        ctrl_bench.read_text(tmp_path / "stdcell_typ.lib", "the Liberty")


# command line

def test_missing_run_folder_fails():
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "SIGNOFF_DIR is not set" in result.stderr
    assert result.stdout == ""


def test_other_channel_count_is_refused(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(SCRIPT), "--channels", "6"], cwd=ROOT,
                            env=env, capture_output=True, text=True)
    assert result.returncode == 2
    assert "invalid choice: 6" in result.stderr
    assert result.stdout == ""


def test_missing_tool_fails(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), PATH=str(tmp_path))
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "yosys, iverilog, vvp not found on PATH" in result.stderr
    assert result.stdout == ""


# whole runs on a copy of the project

@pytest.mark.parametrize("channels, flip_flops", [(4, 5), (8, 6)])
def test_clean_rtl_passes(tmp_path, channels, flip_flops):
    result = run_on_copy(tmp_path, channels)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["failures"] == 0
    assert values["unknown_outputs"] == 0
    cycles = len(ctrl_bench.SEEDS) * SHORT_CYCLES
    assert values["cycles_rtl"] == values["cycles_gates"] == cycles
    assert values["flip_flops"] == flip_flops


@pytest.mark.parametrize("channels", [4, 8])
def test_planted_fault_fails_on_both_netlists(tmp_path, channels):
    result = run_on_copy(tmp_path, channels, FAULT)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["failures"] > 0
    assert values["break_before_make_rtl"] > 0
    assert values["break_before_make_gates"] > 0
